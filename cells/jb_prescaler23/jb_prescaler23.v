// jb_prescaler23: divide-by-2/3. MODE stands for the clock's DC offset:
// MODE = 0 (nominal offset) divides by 2, MODE = 1 (offset shifted down) divides by 3.
// Q changes on the falling edge of CK.
`timescale 1ns/1ps
module jb_prescaler23 (
`ifdef USE_POWER_PINS
    inout VDD, inout VSS, inout VBN, inout VNW,
`endif
    input  CK,
    input  MODE,
    output reg Q
);
    reg [1:0] n = 2'd0;
    initial Q = 1'b0;
    always @(negedge CK) begin
        if (MODE ? (n >= 2'd2) : (n >= 2'd1)) begin
            n <= 2'd0;
            Q <= 1'b0;
        end else begin
            n <= n + 2'd1;
            Q <= (n == 2'd0);
        end
    end
endmodule
