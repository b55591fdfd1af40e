* jb_prescaler23 (extracted) at one clock point, filled by tests/verify/verify.py.
* Sine clock on CK; Q loaded by one kit sg13g2_inv_1 (output y) and CLOAD (on q or y); the load inverter
* draws from the same VDD source as the cell. VBN = the bias filled in (0 V unless a claim states one;
* positive = forward), VNW = VDD, SUB and VSS = 0.
* Written: v(q), v(y) and the VDD source's current at every time point of the run.
.lib cornerMOSlv.lib {lib}
.temp {temp}
.include {netlist}
.include {kit_cells}
VDD vdd 0 {vdd}
VBN vbn 0 {vbn}
VCK ck 0 SIN({offset} {amp} {freq})
XDUT {pins} {subckt}
XLOAD y q vdd 0 sg13g2_inv_1
CLOAD {cnode} 0 {cload}
.tran {tstep} {tstop} 0 {tstep}
.control
run
wrdata wave.txt v(q) v(y) i(VDD)
.endc
.end
