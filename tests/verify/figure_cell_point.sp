* One of our dividers (an extracted netlist or a hand CDL whose devices are subcircuit instances of
* the kit's models) at one clock point, filled by tests/verify/figures.py.
* Sine clock on CK from one source (VCK: its current is the clock-input current); the divider's
* output ({out_pin}) is node q, loaded by one kit sg13g2_inv_1 (output y; the capacitance on y the figure's bench states, none for the bands) on the
* same VDD source as the cell. MODE (where the cell has it) = {vmode} V; VBN = 0 V; VNW = VDD;
* SUB and VSS = 0.
* Written: v(q), v(y), the VDD source's current and the clock source's current at every time point.
.lib cornerMOSlv.lib {lib}
.temp {temp}
.include {netlist}
.include {kit_cells}
VDD vdd 0 {vdd}
VBN vbn 0 0
VMODE mode 0 {vmode}
VCK ck 0 SIN({offset} {amp} {freq})
XDUT {pins} {subckt}
XLOAD y q vdd 0 sg13g2_inv_1
{cload}
.tran {tstep} {tstop} 0 {tstep}
.control
run
wrdata wave.txt v(q) v(y) i(VDD) i(VCK)
.endc
.end
