// jb_aoi21_x1: Y = NOT((A1 AND A2) OR B). VBN is the NMOS body (isolated p-well), VNW the PMOS body.
`timescale 1ns/1ps
module jb_aoi21_x1 (
`ifdef USE_POWER_PINS
    inout VDD, inout VSS, inout VBN, inout VNW,
`endif
    input  A1,
    input  A2,
    input  B,
    output Y
);
    assign Y = ~((A1 & A2) | B);
endmodule
