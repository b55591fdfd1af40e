* The kit's divide-by-2/3 (two sg13g2_dfrbp_1 and one sg13g2_a21oi_1, schematic netlists, RESET_B
* high) at one clock point, filled by tests/verify/figures.py: the usual 2/3 with one AOI,
* D1 = NOT(Q1 OR (Q2 AND MODE)), D2 = Q1; MODE = 0 divides by 2, MODE = VDD by 3 (Q1 high for one
* input period in N). Its output is Q1 (node q), loaded by one kit sg13g2_inv_1 (output y; the capacitance on y the figure's bench
* states, none for the bands) on the same VDD source. MODE = {vmode} V.
* Sine clock on both CLK pins from one source (VCK: its current is the clock-input current).
* Written: v(q), v(y), the VDD source's current and the clock source's current at every time point.
.lib cornerMOSlv.lib {lib}
.temp {temp}
.include {kit_cells}
VDD vdd 0 {vdd}
VMODE mode 0 {vmode}
VCK ck 0 SIN({offset} {amp} {freq})
XFF1 q q1n ck d1 vdd vdd 0 sg13g2_dfrbp_1
XFF2 q2 q2n ck q vdd vdd 0 sg13g2_dfrbp_1
XG d1 q2 mode q vdd 0 sg13g2_a21oi_1
XLOAD y q vdd 0 sg13g2_inv_1
{cload}
.tran {tstep} {tstop} 0 {tstep}
.control
run
wrdata wave.txt v(q) v(y) i(VDD) i(VCK)
.endc
.end
