* three ETSPC stages in a loop, schematic level, sine clock (tests/verify/cellreports.py)
.lib cornerMOSlv.lib mos_tt
.temp 27
Vdd vdd 0 {vdd}
Vck ck 0 SIN({offset} {amp} {freq})
{stages}
Cb b 0 2f
.tran {tstep} {tstop}
.control
run
wrdata loop.txt v(b)
.endc
.end
