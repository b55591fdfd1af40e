// jb_tspc23_ref, structural: what OpenROAD places and routes into the hard macro
// (make refdiv). Two negative-edge TSPC DFFs, an inverter and the AOI21 mode gate in the loop.
module jb_tspc23_ref (input CK, input MODE, output Q);
    wire qb, na, d1;
    jb_dff_neg u_ff1 (.D(d1), .CK(CK), .QN(Q));
    jb_dff_neg u_ff2 (.D(Q), .CK(CK), .QN(qb));
    jb_inv_x1 u_na (.A(Q), .Y(na));
    jb_aoi21_x1 u_g (.A1(MODE), .A2(qb), .B(na), .Y(d1));
endmodule
