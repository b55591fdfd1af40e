// jb_div45, structural: the digital part of the divide-by-4/5 around the IMP prescaler, placed
// and routed by OpenROAD from our cells (make div45). The clock-offset shifter is outside:
// CKP is the offset clock, MODE drives the shifter's switch and MB its step capacitor.
//   P  (jb_prescaler23 on CKP)  -> pq  divides by 2, or by 3 while the offset is low
//   D1 (jb_prescaler23 on pq: full swing, so its divide-by-2 mode: an ETSPC Moebius stage) -> Q
//   mode path: QB = NOT Q; MB0 = NOT(MC AND QB); two inverters of delay; MODE = NOT MB0d;
//   MB = NOT MODE (x4, drives the step capacitor). One low-offset pulse per output cycle when MC = 1.
module jb_div45 (input CKP, input MC, output Q, output MODE, output MB);
    wire pq, qb, lo, mb0, de, dd;
    jb_prescaler23 u_p (.CK(CKP), .Q(pq));
    jb_prescaler23 u_d1 (.CK(pq), .Q(Q));
    jb_inv_x1 u_iq (.A(Q), .Y(qb));
    jb_tielo u_lo (.LO(lo));
    jb_aoi21_x1 u_a (.A1(MC), .A2(qb), .B(lo), .Y(mb0));
    jb_inv_x1 u_da (.A(mb0), .Y(de));
    jb_inv_x1 u_db (.A(de), .Y(dd));
    jb_inv_x1 u_i1 (.A(dd), .Y(MODE));
    jb_inv_x4 u_i2 (.A(MODE), .Y(MB));
endmodule
