// sar_out for ngspice d_cosim
`timescale 1ns / 1ps

// One input and one output vector, so that the XSPICE port order is fixed.
module sar_out_cosim (
    input  logic [13:0] inputs,
    output logic [7:0]  outputs
);

    sar_out register (
        .clk   (inputs[12]),
        .rst_n (inputs[13]),
        .d     (inputs[5:0]),
        .dec   (inputs[11:6]),
        .code  (outputs[5:0]),
        .valid (outputs[6]),
        .meta  (outputs[7])
    );

endmodule
