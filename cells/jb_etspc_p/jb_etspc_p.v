// jb_etspc_p: ETSPC p-stage. CK low: Y high (the clocked PMOS wins the ratio).
// CK high: Y low if D high, else Y keeps its value (dynamic node).
`timescale 1ns/1ps
module jb_etspc_p (
`ifdef USE_POWER_PINS
    inout VDD, inout VSS, inout VBN, inout VNW,
`endif
    input  D,
    input  CK,
    output reg Y
);
    initial Y = 1'b1;
    always @* begin
        if (!CK) Y = 1'b1;
        else if (D) Y = 1'b0;
    end
endmodule
