// jb_imp_latch: transparent while CK is low, Q = A IMP B = (NOT A) OR B (Table I of the paper):
//   A B | Q
//   0 0 | 1
//   0 1 | 1
//   1 0 | 0
//   1 1 | 1
// Holds while CK is high. A and B are not interchangeable.
`timescale 1ns/1ps
module jb_imp_latch (
`ifdef USE_POWER_PINS
    inout VDD, inout VSS, inout VBN, inout VNW,
`endif
    input  A,
    input  B,
    input  CK,
    output reg Q
);
    always @* if (!CK) Q = ~A | B;
endmodule
