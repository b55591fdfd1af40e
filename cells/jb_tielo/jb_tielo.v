// jb_tielo: constant 0.
`timescale 1ns/1ps
module jb_tielo (
`ifdef USE_POWER_PINS
    inout VDD, inout VSS, inout VBN, inout VNW,
`endif
    output LO
);
    assign LO = 1'b0;
endmodule
