* jb_clkmode small-signal transfer CKP/CKIN with a capacitor on CKP, MODE 0 (tests/verify/cellreports.py)
.lib cornerMOSlv.lib {mos}
.lib cornerRES.lib {res}
.lib cornerCAP.lib {cap}
.temp {temp}
.include {net}
Vdd vdd 0 {vdd}
Vmode mode 0 0
Vckin ckin 0 DC 0 AC 1
{xdut}
Cload ckp 0 {cload}
.control
ac dec 400 1e5 1e11
wrdata ac.txt db(v(ckp)/v(ckin))
.endc
.end
