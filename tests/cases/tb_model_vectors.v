// Generic vector bench for a cell's Verilog model (tests/test_models.py).
// tb_defs.vh (written by the test) defines CELL, PORTS (in[k] / out[k]), NI, NO, NV, VEC,
// STEP and SAMPLE (ns), and optionally INIT (statements run at 1 ps, e.g. a divider's phase)
// and INVERT (every output printed inverted: the damaged-model control).
// Vector i is applied at i*STEP and the outputs are printed at i*STEP + SAMPLE:
//   S <i> <out[NO-1]..out[0]>
`timescale 1ns/1ps
`include "tb_defs.vh"
module tb_model_vectors;
    reg  [`NI-1:0] in;
    wire [`NO-1:0] out;
    reg  [`NI-1:0] vec [0:`NV-1];
    integer i;
    `CELL dut (`PORTS);
    initial begin
        $readmemb(`VEC, vec);
        in = vec[0];
`ifdef INIT
        #0.001 `INIT
        #(`SAMPLE - 0.001);
`else
        #(`SAMPLE);
`endif
        for (i = 0; i < `NV; i = i + 1) begin
            if (i > 0) begin
                in = vec[i];
                #(`SAMPLE);
            end
`ifdef INVERT
            $display("S %0d %b", i, ~out);
`else
            $display("S %0d %b", i, out);
`endif
            #(`STEP - `SAMPLE);
        end
        $finish;
    end
endmodule
