// Flags CKOUT as valid once it has run 32 cycles with EN and bias_ok high.
`timescale 1ns/1ps

module vco_ready (
    input  logic ckout,
    input  logic en,
    input  logic bias_ok,
    output logic ready
);

    logic       clear_n;        // asserted low at once, without a clock
    logic [1:0] release_sync;   // reset synchroniser
    logic       run;            // reset released on CKOUT
    logic       half;           // CKOUT divided by two
    logic       count_clock;
    logic [4:0] count;          // count[4] is READY

    // CKOUT stops when EN falls, so the reset must clear every flop without a clock edge.
    assign clear_n = en & bias_ok;

    // RESET SYNCHRONISER
    always_ff @(posedge ckout or negedge clear_n)
        if (!clear_n)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};

    assign run = release_sync[1];

    // DIVIDE BY TWO
    // Held high until run rises, so the counter clock has no edge near the release.
    always_ff @(posedge ckout or negedge clear_n)
        if (!clear_n)
            half <= 1'b1;
        else
            half <= ~(run & half);

    // The gate gives the divided clock a driver of its own, on which the constraints define it.
    assign count_clock = half & clear_n;

    // COUNTER
    always_ff @(posedge count_clock or negedge run)
        if (!run)
            count <= '0;
        else if (!count[4])
            count <= count + 5'd1;

    assign ready = count[4];

endmodule
