`timescale 1ns/1ps

module reset_tb;

    integer samples = 0;
    integer unknown = 0;

    reg clock = 1'bx;
    reg clock_running = 1'b0;
    reg stopped_en = 1'bx, stopped_bias = 1'bx;
    reg running_en = 1'bx, running_bias = 1'bx;
    reg unknown_en = 1'bx, unknown_bias = 1'bx;
    wire stopped_ready, running_ready, unknown_ready;

    // Each copy starts with every flop unknown. The first is reset with its clock stopped low,
    // the second while its clock runs, the third while its clock is unknown.
    vco_ready stopped (.ckout(1'b0), .en(stopped_en), .bias_ok(stopped_bias), .ready(stopped_ready));
    vco_ready running (.ckout(clock_running), .en(running_en), .bias_ok(running_bias), .ready(running_ready));
    vco_ready unknown_clock (.ckout(clock), .en(unknown_en), .bias_ok(unknown_bias), .ready(unknown_ready));

    task automatic sample(input logic ready, input string name);
        samples = samples + 1;
        if (ready !== 1'b0 && ready !== 1'b1) begin
            unknown = unknown + 1;
            $display("UNKNOWN at %0.3f ns: %s READY is %b", $realtime, name, ready);
        end
    endtask

    // CLOCKS
    // 500 MHz, toggled by count so that the run has a fixed length
    initial begin
        #1 running_en = 1'b1;
        repeat (200) #1 clock_running = ~clock_running;
    end

    initial begin
        #30 clock = 1'b0;
        repeat (100) #1 clock = ~clock;
    end

    // RESET WITH THE CLOCK STOPPED
    initial begin
        #2 stopped_en = 1'b0;
        #0.01 sample(stopped_ready, "stopped");
        #10 sample(stopped_ready, "stopped");
        stopped_bias = 1'b0;
        #10 stopped_en = 1'b1;
        #0.01 sample(stopped_ready, "stopped");
    end

    // RESET WITH THE CLOCK RUNNING
    initial begin
        #20.5 running_bias = 1'b0;
        #0.01 sample(running_ready, "running");
        repeat (10) @(negedge clock_running) sample(running_ready, "running");
        running_bias = 1'b1;
        repeat (40) @(negedge clock_running) sample(running_ready, "running");
    end

    // RESET WITH AN UNKNOWN CLOCK
    initial begin
        #2 unknown_en = 1'b1;
        unknown_bias = 1'b0;
        #0.01 sample(unknown_ready, "unknown clock");
        #20 sample(unknown_ready, "unknown clock");
        repeat (10) @(negedge clock) sample(unknown_ready, "unknown clock");
    end

    initial begin
        #250;
        $display("reset_samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
