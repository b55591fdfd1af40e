* jb_prescaler23 (extracted) at one clock point with the chain load, filled by tests/verify/verify.py.
* Sine clock on CK of the cell (XDUT); its Q clocks the next jb_prescaler23 of a chain (XNEXT: the same
* netlist and subckt), whose output q2 drives one kit sg13g2_inv_1 (output y2). Nothing else on q.
* XDUT draws from VDD; XNEXT and its inverter from their own source VDD2 (same voltage), so that
* VDD's current is the cell's own. VBN = the bias filled in (0 V unless a claim states one; positive =
* forward), the same source on both cells (one die); VNW = the instance's VDD, SUB and VSS = 0.
* Written: v(q), v(q2) and the VDD source's current at every time point of the run.
.lib cornerMOSlv.lib {lib}
.temp {temp}
.include {netlist}
.include {kit_cells}
VDD vdd 0 {vdd}
VDD2 vdd2 0 {vdd}
VBN vbn 0 {vbn}
VCK ck 0 SIN({offset} {amp} {freq})
XDUT {pins} {subckt}
XNEXT {pins_next} {subckt}
XLOAD y2 q2 vdd2 0 sg13g2_inv_1
.tran {tstep} {tstop} 0 {tstep}
.control
run
wrdata wave.txt v(q) v(q2) i(VDD)
.endc
.end
