* The kit's divide-by-2 (one sg13g2_dfrbp_1, its schematic netlist, Q_N fed back to D, RESET_B
* high) at one clock point, filled by tests/verify/figures.py. Its output is the Q_N/D net q,
* loaded by one kit sg13g2_inv_1 (output y; the capacitance on y the figure's bench states, none for the bands) on the same VDD source.
* Sine clock on CLK from one source (VCK: its current is the clock-input current).
* Written: v(q), v(y), the VDD source's current and the clock source's current at every time point.
.lib cornerMOSlv.lib {lib}
.temp {temp}
.include {kit_cells}
VDD vdd 0 {vdd}
VCK ck 0 SIN({offset} {amp} {freq})
XFF qff q ck q vdd vdd 0 sg13g2_dfrbp_1
XLOAD y q vdd 0 sg13g2_inv_1
{cload}
.tran {tstep} {tstop} 0 {tstep}
.control
run
wrdata wave.txt v(q) v(y) i(VDD) i(VCK)
.endc
.end
