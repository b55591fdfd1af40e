// Drives the jb_div45 model with a per-cycle MC sequence (+modes=FILE, one bit a line)
// from a given start state (+s0=N) and prints Q once per input period, read a quarter
// period after the rising clock edge: the instants at which the ngspice bench reads the cell.
`timescale 1ns/1ps
module tb_div45_seq;
    reg ck = 0, mode = 0;
    wire q;
    reg [0:0] modes [0:4095];
    integer n, k, s0;
    reg [1023:0] file;
    jb_div45 dut (.CKP(ck), .MC(mode), .Q(q), .MODE(), .MB());
    initial begin
        if (!$value$plusargs("modes=%s", file)) $fatal(1, "+modes=FILE missing");
        if (!$value$plusargs("n=%d", n)) $fatal(1, "+n=N missing");
        if (!$value$plusargs("s0=%d", s0)) s0 = 0;
        $readmemb(file, modes);
        dut.s = s0;
        for (k = 0; k < n; k = k + 1) begin
            mode = modes[k];
            ck = 1; #0.25;
            if (k > 0) $display("%0d", q);
            #0.25 ck = 0; #0.5;
        end
        $finish;
    end
endmodule
