// jb_etspc_n: ETSPC n-stage. CK high: Y low (the clocked NMOS wins the ratio).
// CK low: Y high if D low, else Y keeps its value (dynamic node).
`timescale 1ns/1ps
module jb_etspc_n (
`ifdef USE_POWER_PINS
    inout VDD, inout VSS, inout VBN, inout VNW,
`endif
    input  D,
    input  CK,
    output reg Y
);
    initial Y = 1'b0;
    always @* begin
        if (CK) Y = 1'b0;
        else if (!D) Y = 1'b1;
    end
endmodule
