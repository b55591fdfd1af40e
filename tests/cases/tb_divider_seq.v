// Drives a divider's Verilog model with a per-cycle mode sequence (+modes=FILE, one bit a line)
// from a given start state (+s0=N) and prints Q once per input period, read a quarter period
// after the rising clock edge: the instants at which the ngspice bench reads the cell.
// The divider is chosen at compile time (sim/prescaler.py model_bits passes -D):
//   (none)           jb_prescaler23, mode = MODE (the clock offset), s0 = its state s
//   DUT_TSPC23_REF   jb_tspc23_ref,  mode = MODE pin, s0: Q = bit 0, QB = bit 1
//   DUT_DIV45        jb_div45,       mode = MC pin, s0 = its state s
//   DUT_DIV89        jb_div89,       mode = MC pin, s0 = s + 5 q (its jb_div45 core's state, its output)
`timescale 1ns/1ps
module tb_divider_seq;
    reg ck = 0, mode = 0;
    wire q;
    reg [0:0] modes [0:4095];
    integer n, k, s0;
    reg [1023:0] file;
`ifdef DUT_TSPC23_REF
    jb_tspc23_ref dut (.CK(ck), .MODE(mode), .Q(q));
`elsif DUT_DIV45
    jb_div45 dut (.CKP(ck), .MC(mode), .Q(q), .MODE(), .MB());
`elsif DUT_DIV89
    jb_div89 dut (.CKP(ck), .MC(mode), .Q(q), .MODE(), .MB());
`else
    jb_prescaler23 dut (.CK(ck), .MODE(mode), .Q(q));
`endif
    initial begin
        if (!$value$plusargs("modes=%s", file)) $fatal(1, "+modes=FILE missing");
        if (!$value$plusargs("n=%d", n)) $fatal(1, "+n=N missing");
        if (!$value$plusargs("s0=%d", s0)) s0 = 0;
        $readmemb(file, modes);
`ifdef DUT_TSPC23_REF
        #0 dut.Q = s0[0]; dut.qb = s0[1];
`elsif DUT_DIV89
        dut.core.s = s0 % 5; dut.q = s0 / 5;
`else
        dut.s = s0;
`endif
        for (k = 0; k < n; k = k + 1) begin
            mode = modes[k];
            ck = 1; #0.25;
            if (k > 0) $display("%0d", q);
            #0.25 ck = 0; #0.5;
        end
        $finish;
    end
endmodule
