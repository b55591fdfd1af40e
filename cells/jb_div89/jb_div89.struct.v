// jb_div89, structural: the digital part of the divide-by-8/9 around the IMP prescaler, placed
// and routed by OpenROAD from our cells (make div89). The clock-offset shifter is outside:
// CKP is the offset clock, MODE drives the shifter's switch and MB its step capacitor.
//   P  (jb_prescaler23 on CKP)  -> pq  divides by 2, or by 3 while the offset is low
//   D1 (jb_prescaler23 on pq: full swing, so its divide-by-2 mode: an ETSPC Moebius stage) -> q2
//   D2 (jb_mobius_div2 on q2k = NOT q2, its own inverter: toggles as q2 rises) -> Q
//   (D2's clock input on q2b, the mode path's node, slowed and narrowed the low-offset pulse:
//   the extracted macro never divided by 9 at SS; a jb_inv_x2 for q2b made it divide by 10)
//   modulus: MC3 = MC AND Q (aoi21 with a tie-low, inv), so that only one of the two /4-/5 cycles
//   of each output cycle can take the extra input period;
//   mode path as in jb_div45: MB0 = NOT(MC3 AND q2b); two inverters of delay; MODE = NOT MB0d;
//   MB = NOT MODE (x4, drives the step capacitor). One low-offset pulse per output cycle when MC = 1.
module jb_div89 (input CKP, input MC, output Q, output MODE, output MB);
    wire pq, q2, q2b, q2k, lo, nb, mc3, mb0, de, dd;
    jb_prescaler23 u_p (.CK(CKP), .Q(pq));
    jb_prescaler23 u_d1 (.CK(pq), .Q(q2));
    jb_inv_x1 u_iq (.A(q2), .Y(q2b));
    jb_inv_x1 u_ik (.A(q2), .Y(q2k));
    jb_mobius_div2 u_d2 (.CK(q2k), .QN(Q));
    jb_tielo u_lo (.LO(lo));
    jb_aoi21_x1 u_a0 (.A1(MC), .A2(Q), .B(lo), .Y(nb));
    jb_inv_x1 u_i0 (.A(nb), .Y(mc3));
    jb_aoi21_x1 u_a (.A1(mc3), .A2(q2b), .B(lo), .Y(mb0));
    jb_inv_x1 u_da (.A(mb0), .Y(de));
    jb_inv_x1 u_db (.A(de), .Y(dd));
    jb_inv_x1 u_i1 (.A(dd), .Y(MODE));
    jb_inv_x4 u_i2 (.A(MODE), .Y(MB));
endmodule
