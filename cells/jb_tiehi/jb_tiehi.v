// jb_tiehi: constant 1.
`timescale 1ns/1ps
module jb_tiehi (
`ifdef USE_POWER_PINS
    inout VDD, inout VSS, inout VBN, inout VNW,
`endif
    output HI
);
    assign HI = 1'b1;
endmodule
