// jb_clkmode: clock-offset mode cell for jb_prescaler23. Documented stub, no logic.
//
// The cell is analog: CKIN is AC-coupled into CKP through a cap_cmim (10 x 10 um),
// and CKP is biased through an rppd resistor RB from a ratiometric rppd divider
// (RT, RD, RX, each w=0.5 l=20 um) whose node VB is VDD/2 = 0.60 V with MODE=0
// (divide-by-2 offset) and about VDD/3 = 0.40 V with MODE=1 (divide-by-3 offset).
// A digital model cannot represent a DC offset on a sine clock, so CKP is left
// undriven here: simulate the cell at transistor level (cells/jb_clkmode/jb_clkmode.cdl).
`timescale 1ns/1ps
module jb_clkmode (
`ifdef USE_POWER_PINS
    inout VDD, inout VSS,
`endif
    input  CKIN,
    output CKP,
    input  MODE
);
    // no logic: stub for netlisting and connectivity only
endmodule
