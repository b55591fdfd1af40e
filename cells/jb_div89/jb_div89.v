// jb_div89: divide-by-8/9 around the IMP prescaler (the digital macro; the clock-offset shifter
// is outside). CKP stands for the input clock; MC = 0 divides by 8, MC = 1 by 9.
// As in the layout, the core is jb_div45 (its model, cells/jb_div45/jb_div45.v) and Q its
// Moebius divide-by-2, toggling as the core's output q2 rises. The core's MC is MC AND Q, so of
// the two core cycles of an output cycle only the one that starts as Q rises can take the fifth
// input period: Q rises once every 8 (MC = 0) or 9 (MC = 1) input periods, at a falling edge of
// CKP (tests/test_chain.py compares the rising edges cycle by cycle with the extracted macro
// through MC changes). MODE and MB are the core's; only Q is compared with the extracted macro.
`timescale 1ns/1ps
module jb_div89 (
`ifdef USE_POWER_PINS
    inout VDD, inout VSS, inout VBN, inout VNW,
`endif
    input  CKP,
    input  MC,
    output Q,
    output MODE,
    output MB
);
    reg q = 1'b0;
    wire q2;
    jb_div45 core (.CKP(CKP), .MC(MC && q), .Q(q2), .MODE(MODE), .MB(MB));
    assign Q = q;
    always @(posedge q2) q <= !q;
endmodule
