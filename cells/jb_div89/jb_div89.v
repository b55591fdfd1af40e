// jb_div89: divide-by-8/9 around the IMP prescaler (the digital macro; the clock-offset shifter
// is outside). CKP stands for the input clock; MC = 0 divides by 8, MC = 1 by 9.
// The core is jb_div45's divide-by-4/5 (state s: input periods since its output q2 rose); Q is
// the Moebius divide-by-2 of the core, toggling as q2 rises. MC is gated by Q (MC3 = MC AND Q),
// so of the two core cycles of an output cycle only the one that starts as Q rises can take the
// fifth input period: Q rises once every 8 (MC = 0) or 9 (MC = 1) input periods, at a falling
// edge of CKP (tests/test_chain.py compares the rising edges cycle by cycle with the extracted
// macro through MC changes). MC3 is sampled once per core cycle, at the falling edge after q2
// rises, as in jb_div45. MODE and MB are the shifter's drive, modelled as one input period high
// (MB low) per output cycle when MC = 1; only Q is compared with the extracted macro.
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
    reg [2:0] s = 3'd0;   // input periods since q2 rose
    reg m = 1'b0;         // MC3 as sampled for this core cycle
    reg q = 1'b0;         // the divide-by-2 of the core
    wire [2:0] next = (s == (m ? 3'd4 : 3'd3)) ? 3'd0 : s + 3'd1;
    assign Q = q;
    assign MODE = m && (s == 3'd2);
    assign MB = !MODE;
    always @(negedge CKP) begin
        if (s == 3'd0) m <= MC && q;
        if (next == 3'd0) q <= !q;
        s <= next;
    end
endmodule
