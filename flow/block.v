// A small block of jetbias cells: a divide-by-2 driving a buffer tree, a latch pair,
// an IMP latch, ETSPC stages and ties.
module jb_block (input clk, input d, output q0, output q1, output q2, output q3, output y);
    wire qn, b1, b2, x1, x2, lo, hi, m1, m2, e1, e2;
    jb_mobius_div2 u_div (.CK(clk), .QN(qn));
    jb_buf_x2 u_b1 (.A(qn), .X(b1));
    jb_buf_x8 u_b2 (.A(b1), .X(b2));
    jb_inv_x4 u_i4 (.A(b2), .Y(q0));
    jb_inv_x1 u_i1 (.A(d), .Y(x1));
    jb_inv_x2 u_i2 (.A(x1), .Y(x2));
    jb_tspc_lh u_lh (.D(x2), .CK(clk), .Q(m1));
    jb_tspc_ll u_ll (.D(m1), .CK(clk), .Q(q1));
    jb_dff_neg u_ff (.D(m1), .CK(clk), .QN(q2));
    jb_tielo u_lo (.LO(lo));
    jb_tiehi u_hi (.HI(hi));
    jb_imp_latch u_imp (.A(q2), .B(lo), .CK(clk), .Q(m2));
    jb_etspc_n u_en (.D(m2), .CK(clk), .Y(e1));
    jb_etspc_p u_ep (.D(e1), .CK(clk), .Y(e2));
    jb_inv_x1 u_o (.A(e2), .Y(q3));
    jb_buf_x2 u_y (.A(hi), .X(y));
endmodule
