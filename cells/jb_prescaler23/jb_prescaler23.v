// jb_prescaler23: divide-by-2/3. MODE stands for the clock's DC offset:
// MODE = 0 (nominal offset) divides by 2, MODE = 1 (offset shifted down) divides by 3.
// Q changes on the falling edge of CK and rises once every 2 (MODE = 0) or 3 (MODE = 1)
// input periods, at the same falling edges as the extracted cell (tests/test_prescaler.py
// compares the rising edges cycle by cycle through mode changes). The model holds Q high
// for 1 period of 2 and 2 of 3; the cell's falling edge of Q moves with the clock offset
// (at 0.40 V it is high for about 1.3 periods of 3), so the duty cycle is not modelled.
// Not a full logic level in divide-by-3: after its high phase Q rests near mid-rail (about
// 0.45-0.6 V) for about one input period before it falls (UNMET.md prescaler_div3_midrail);
// only the rising edges, read with hysteresis, are what this model promises.
// State s counts 0, 1 (divide-by-2) or 0, 1, 2 (divide-by-3); Q = (s != 0).
`timescale 1ns/1ps
module jb_prescaler23 (
`ifdef USE_POWER_PINS
    inout VDD, inout VSS, inout VBN, inout VNW,
`endif
    input  CK,
    input  MODE,
    output Q
);
    reg [1:0] s = 2'd0;
    assign Q = (s != 2'd0);
    always @(negedge CK)
        s <= (s == 2'd0) ? 2'd1 : (MODE && s == 2'd1) ? 2'd2 : 2'd0;
endmodule
