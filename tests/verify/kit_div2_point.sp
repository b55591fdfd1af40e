* The kit's divide-by-2 (one sg13g2_dfrbp_1, schematic netlist, Q_N fed back to D, RESET_B
* high) at one clock point, filled by tests/verify/verify.py. Its output is the Q_N/D net q,
* loaded as the prescaler's Q: one kit sg13g2_inv_1 (output y) and CLOAD (on q or y), on the same VDD.
* Written: v(q), v(y) and the VDD source's current at every time point of the run.
.lib cornerMOSlv.lib {lib}
.temp {temp}
.include {kit_cells}
VDD vdd 0 {vdd}
VCK ck 0 SIN({offset} {amp} {freq})
XFF qff q ck q vdd vdd 0 sg13g2_dfrbp_1
XLOAD y q vdd 0 sg13g2_inv_1
CLOAD {cnode} 0 {cload}
.tran {tstep} {tstop} 0 {tstep}
.control
run
wrdata wave.txt v(q) v(y) i(VDD)
.endc
.end
