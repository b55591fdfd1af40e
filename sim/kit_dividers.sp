* Comparison anchors built from the kit's own standard cells (their schematic netlists,
* included by the bench from libs.ref/sg13g2_stdcell/spice). Simulated beside ours in the
* same bench; never part of our layout.
* kit_div2:  sg13g2_dfrbp_1 with Q_N fed back to D.
* kit_div23: two sg13g2_dfrbp_1 and one sg13g2_a21oi_1, D1 = NOT(Q1 OR (Q2 AND MODE)), D2 = Q1;
*            MODE = 0 divides by 2, MODE = 1 by 3. Output Q1.
.SUBCKT kit_div2 CK Q VDD VSS
XFF qint Q CK Q VDD VDD VSS sg13g2_dfrbp_1
.ENDS
.SUBCKT kit_div23 CK Q MODE VDD VSS
XFF1 Q q1n CK d1 VDD VDD VSS sg13g2_dfrbp_1
XFF2 q2 q2n CK Q VDD VDD VSS sg13g2_dfrbp_1
XG d1 q2 MODE Q VDD VSS sg13g2_a21oi_1
.ENDS
* (ngspice node names are case-insensitive: no internal node is called q)
