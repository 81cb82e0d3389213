// Presents vco_ready to ngspice's d_cosim as one input and one output vector.
`timescale 1ns/1ps

// vlnggen can reorder separate ports, so there is one vector each way. The first node of the
// instance's input list reaches the top bit.
module vco_ready_cosim (
    input  logic [2:0] inputs,      // CKOUT, EN, bias_ok
    output logic [0:0] outputs      // READY
);

    vco_ready logic_core (
        .ckout   (inputs[2]),
        .en      (inputs[1]),
        .bias_ok (inputs[0]),
        .ready   (outputs[0])
    );

endmodule
