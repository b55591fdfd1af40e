// jb_buf_x2: buffer.
`timescale 1ns/1ps
module jb_buf_x2 (
`ifdef USE_POWER_PINS
    inout VDD, inout VSS, inout VBN, inout VNW,
`endif
    input  A,
    output X
);
    assign X = A;
endmodule
