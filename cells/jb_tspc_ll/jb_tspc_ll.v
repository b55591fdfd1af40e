// jb_tspc_ll: latch, transparent while CK is low.
`timescale 1ns/1ps
module jb_tspc_ll (
`ifdef USE_POWER_PINS
    inout VDD, inout VSS, inout VBN, inout VNW,
`endif
    input  D,
    input  CK,
    output reg Q
);
    always @* if (!CK) Q = D;
endmodule
