// Drives the row-cell models through every input value; prints ROWCELLS PASS or the failures.
`timescale 1ns/1ps
module tb_rowcells;
    reg a;
    reg [2:0] v;
    wire ao;
    wire y1, y2, y4, x2, x8, hi, lo;
    integer errors = 0, i;
    jb_inv_x1 u1 (.A(a), .Y(y1));
    jb_inv_x2 u2 (.A(a), .Y(y2));
    jb_inv_x4 u4 (.A(a), .Y(y4));
    jb_buf_x2 b2 (.A(a), .X(x2));
    jb_buf_x8 b8 (.A(a), .X(x8));
    jb_tiehi  th (.HI(hi));
    jb_tielo  tl (.LO(lo));
    jb_aoi21_x1 ag (.A1(v[0]), .A2(v[1]), .B(v[2]), .Y(ao));
    jb_tap t0 (); jb_endcap e0 (); jb_fill_x1 f1 (); jb_fill_x2 f2 (); jb_fill_x4 f4 ();
    initial begin
        for (i = 0; i < 2; i = i + 1) begin
            a = i[0]; #1;
            if (y1 !== ~a || y2 !== ~a || y4 !== ~a) begin errors = errors + 1; $display("INV FAIL a=%b", a); end
            if (x2 !== a || x8 !== a) begin errors = errors + 1; $display("BUF FAIL a=%b", a); end
            if (hi !== 1'b1 || lo !== 1'b0) begin errors = errors + 1; $display("TIE FAIL"); end
        end
        for (i = 0; i < 8; i = i + 1) begin
            v = i; #1;
            if (ao !== ~((v[0] & v[1]) | v[2])) begin errors = errors + 1; $display("AOI21 FAIL v=%b", v); end
        end
        if (errors == 0) $display("ROWCELLS PASS"); else $display("ROWCELLS FAIL %0d", errors);
        $finish;
    end
endmodule
