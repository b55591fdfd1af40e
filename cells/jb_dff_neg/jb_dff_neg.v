// jb_dff_neg: negative-edge D flip-flop with inverted output: QN takes NOT D at the falling edge of CK.
`timescale 1ns/1ps
module jb_dff_neg (
`ifdef USE_POWER_PINS
    inout VDD, inout VSS, inout VBN, inout VNW,
`endif
    input  D,
    input  CK,
    output reg QN
);
    always @(negedge CK) QN <= ~D;
endmodule
