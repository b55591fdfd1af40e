// Checks the primitive models: latch transparency and hold, negative-edge capture,
// divide-by-2, the IMP truth table (paper Table I) and the prescaler's two ratios.
// Prints PRIMITIVES PASS.
`timescale 1ns/1ps
module tb_primitives;
    reg d = 0, ck = 0, a = 0, b = 0;
    wire qh, ql, qn, qm, qi, yn, yp;
    integer errors = 0, i;
    jb_tspc_lh lh (.D(d), .CK(ck), .Q(qh));
    jb_tspc_ll ll (.D(d), .CK(ck), .Q(ql));
    jb_dff_neg ff (.D(d), .CK(ck), .QN(qn));
    jb_mobius_div2 mb (.CK(ck), .QN(qm));
    jb_imp_latch il (.A(a), .B(b), .CK(ck), .Q(qi));
    jb_etspc_n en (.D(d), .CK(ck), .Y(yn));
    jb_etspc_p ep (.D(d), .CK(ck), .Y(yp));
    reg mode = 0;
    wire qp;
    integer k, rises, last;
    jb_prescaler23 ps (.CK(ck), .MODE(mode), .Q(qp));
    task check(input cond, input [127:0] what); if (!cond) begin errors = errors + 1; $display("FAIL %0s at %0t", what, $time); end endtask
    reg prev;
    initial begin
        // latches
        ck = 1; d = 1; #1 check(qh === 1, "lh transparent");
        ck = 0; d = 0; #1 check(qh === 1, "lh holds"); check(ql === 0, "ll transparent");
        ck = 1; d = 1; #1 check(ql === 0, "ll holds");
        // DFF: falling edge captures NOT D
        d = 1; #1 ck = 0; #1 check(qn === 0, "dff captures ~1");
        d = 0; #1 check(qn === 0, "dff holds while low");
        ck = 1; #1 check(qn === 0, "dff holds at rising edge");
        ck = 0; #1 check(qn === 1, "dff captures ~0");
        // divide-by-2: toggles once per falling edge
        for (i = 0; i < 6; i = i + 1) begin prev = qm; ck = 1; #1 ck = 0; #1 check(qm === ~prev, "mobius toggles"); end
        // IMP truth table while transparent, and hold
        ck = 0;
        a = 0; b = 0; #1 check(qi === 1, "imp 00");
        a = 0; b = 1; #1 check(qi === 1, "imp 01");
        a = 1; b = 0; #1 check(qi === 0, "imp 10");
        a = 1; b = 1; #1 check(qi === 1, "imp 11");
        a = 1; b = 0; #1 ck = 1; a = 0; #1 check(qi === 0, "imp holds");
        // ETSPC stages
        ck = 1; #1 check(yn === 0, "n-stage evaluates low"); check(yp === 1 || yp === 0, "p-stage defined");
        ck = 0; d = 0; #1 check(yn === 1, "n-stage pulls up"); check(yp === 1, "p-stage precharges");
        ck = 1; d = 1; #1 check(yp === 0, "p-stage pulls down");
        // prescaler model: period 2 input cycles with MODE=0, 3 with MODE=1
        for (k = 0; k < 2; k = k + 1) begin
            mode = k[0]; rises = 0; last = 0;
            repeat (12) begin ck = 1; #1 ck = 0; #1 if (qp === 1 && last === 0) rises = rises + 1; last = qp; end
            check(rises == (k == 0 ? 6 : 4), "prescaler period");
        end
        if (errors == 0) $display("PRIMITIVES PASS"); else $display("PRIMITIVES FAIL %0d", errors);
        $finish;
    end
endmodule
