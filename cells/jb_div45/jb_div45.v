// jb_div45: divide-by-4/5 around the IMP prescaler (the digital macro; the clock-offset shifter
// is outside). CKP stands for the input clock; MC = 0 divides by 4, MC = 1 by 5.
// Q rises once every 4 (MC = 0) or 5 (MC = 1) input periods, at a falling edge of CKP, as the
// extracted macro's Q does (tests/test_chain.py compares the rising edges cycle by cycle through
// MC changes). MC is sampled once per output cycle, at the falling edge after Q rises (state 1):
// the macro turns MC into one low-offset pulse per output cycle from Q's short low pulse, so
// MC must be steady around that edge. MODE and MB are the shifter's drive, modelled as one
// input period high (MB low) per output cycle when MC = 1; only Q is compared with the
// extracted macro, not their timing.
// Q's duty cycle is not modelled (the cell holds Q high most of the cycle).
`timescale 1ns/1ps
module jb_div45 (
`ifdef USE_POWER_PINS
    inout VDD, inout VSS, inout VBN, inout VNW,
`endif
    input  CKP,
    input  MC,
    output Q,
    output MODE,
    output MB
);
    reg [2:0] s = 3'd0;   // input periods since Q rose
    reg m = 1'b0;         // MC as sampled for this output cycle
    assign Q = (s == 3'd0);
    assign MODE = m && (s == 3'd2);
    assign MB = !MODE;
    always @(negedge CKP) begin
        if (s == 3'd0) m <= MC;
        s <= (s == (m ? 3'd4 : 3'd3)) ? 3'd0 : s + 3'd1;
    end
endmodule
