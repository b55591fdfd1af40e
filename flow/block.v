// jb_block: a small block that uses every jetbias row cell (taps, endcaps and fill are added
// by the flow). A divide-by-2/3 front end (the IMP prescaler), the conventional TSPC
// divide-by-2/3 reference (two DFFs, an inverter and the AOI21 mode gate in the loop),
// a Moebius divide-by-2 driving a buffer tree, a latch pair, an IMP latch, ETSPC stages, ties.
module jb_block (input clk, input mode, input d, output q0, output q1, output q2, output q3,
                 output y, output yp, output yr);
    wire qn, b1, b2, x1, x2, lo, hi, m1, m2, e1, e2, ps, rq, rqb, rna, rd1;
    // IMP prescaler (mode by clock offset: MODE is not a pin of the cell)
    jb_prescaler23 u_ps (.CK(clk), .Q(ps));
    jb_buf_x2 u_psb (.A(ps), .X(yp));
    // conventional TSPC divide-by-2/3 with the mode gate in the loop
    jb_dff_neg u_r1 (.D(rd1), .CK(clk), .QN(rq));
    jb_dff_neg u_r2 (.D(rq), .CK(clk), .QN(rqb));
    jb_inv_x1 u_rn (.A(rq), .Y(rna));
    jb_aoi21_x1 u_rg (.A1(mode), .A2(rqb), .B(rna), .Y(rd1));
    jb_inv_x2 u_rb (.A(rqb), .Y(yr));
    // divide-by-2 and buffer tree
    jb_mobius_div2 u_div (.CK(clk), .QN(qn));
    jb_buf_x2 u_b1 (.A(qn), .X(b1));
    jb_buf_x8 u_b2 (.A(b1), .X(b2));
    jb_inv_x4 u_i4 (.A(b2), .Y(q0));
    // latch pair, IMP latch, ETSPC stages
    jb_inv_x1 u_i1 (.A(d), .Y(x1));
    jb_inv_x2 u_i2 (.A(x1), .Y(x2));
    jb_tspc_lh u_lh (.D(x2), .CK(clk), .Q(m1));
    jb_tspc_ll u_ll (.D(m1), .CK(clk), .Q(q1));
    jb_imp_latch u_imp (.A(m1), .B(d), .CK(clk), .Q(m2));
    jb_etspc_n u_en (.D(m2), .CK(clk), .Y(e1));
    jb_etspc_p u_ep (.D(e1), .CK(clk), .Y(e2));
    jb_inv_x1 u_o (.A(e2), .Y(q3));
    jb_dff_neg u_ff (.D(e2), .CK(clk), .QN(q2));
    // ties
    jb_tielo u_lo (.LO(lo));
    jb_tiehi u_hi (.HI(hi));
    jb_aoi21_x1 u_y (.A1(hi), .A2(q1), .B(lo), .Y(y));
endmodule
