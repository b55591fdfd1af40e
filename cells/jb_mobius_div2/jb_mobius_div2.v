// jb_mobius_div2: divide-by-2; QN toggles at every falling edge of CK.
`timescale 1ns/1ps
module jb_mobius_div2 (
`ifdef USE_POWER_PINS
    inout VDD, inout VSS, inout VBN, inout VNW,
`endif
    input  CK,
    output reg QN
);
    initial QN = 1'b0;
    always @(negedge CK) QN <= ~QN;
endmodule
