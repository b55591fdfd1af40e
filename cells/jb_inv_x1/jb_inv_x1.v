// jb_inv_x1: inverter. VBN is the NMOS body (isolated p-well), VNW the PMOS body.
`timescale 1ns/1ps
module jb_inv_x1 (
`ifdef USE_POWER_PINS
    inout VDD, inout VSS, inout VBN, inout VNW,
`endif
    input  A,
    output Y
);
    assign Y = ~A;
endmodule
