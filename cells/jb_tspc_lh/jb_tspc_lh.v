// jb_tspc_lh: latch, transparent while CK is high.
`timescale 1ns/1ps
module jb_tspc_lh (
`ifdef USE_POWER_PINS
    inout VDD, inout VSS, inout VBN, inout VNW,
`endif
    input  D,
    input  CK,
    output reg Q
);
    always @* if (CK) Q = D;
endmodule
