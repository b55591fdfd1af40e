// jb_fill_x2: no logic (physical cell). Bias and supply pins only.
`timescale 1ns/1ps
module jb_fill_x2 (
`ifdef USE_POWER_PINS
    inout VDD, inout VSS, inout VBN, inout VNW
`endif
);
endmodule
