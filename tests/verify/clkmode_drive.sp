* jb_clkmode driving the extracted jb_prescaler23; Q loaded by one kit sg13g2_inv_1 (tests/verify/cellreports.py)
.lib cornerMOSlv.lib {mos}
.lib cornerRES.lib {res}
.lib cornerCAP.lib {cap}
.temp {temp}
.include {net}
.include {pex}
.include {kitcells}
Vdd vdd 0 {vdd}
Vmode mode 0 PWL({pwl})
Vckin ckin 0 SIN(0 {amp} {freq})
{xdut}
{xps}
Xload qb q vdd 0 sg13g2_inv_1
Cqb qb 0 {cqb}
.tran {tstep} {tstop}
.control
run
wrdata drive.txt v(qb)
.endc
.end
