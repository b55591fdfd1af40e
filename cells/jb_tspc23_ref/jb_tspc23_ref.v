// jb_tspc23_ref: conventional divide-by-2/3 (two negative-edge DFFs, inverter and AOI21 in the
// loop). Q and QB change on the falling edge of CK: Q' = ~Q | (MODE & QB), QB' = ~Q.
// MODE = 0 divides by 2, MODE = 1 by 3 (Q high for 2 input periods of 3).
`timescale 1ns/1ps
module jb_tspc23_ref (
`ifdef USE_POWER_PINS
    inout VDD, inout VSS, inout VBN, inout VNW,
`endif
    input  CK,
    input  MODE,
    output reg Q
);
    reg qb = 1'b0;
    initial Q = 1'b0;
    always @(negedge CK) begin
        Q  <= ~Q | (MODE & qb);
        qb <= ~Q;
    end
endmodule
