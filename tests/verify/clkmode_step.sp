* jb_clkmode: MODE stepped at 1 ns with CKIN held at 0 V; CKP settles to the other level (tests/verify/cellreports.py)
.lib cornerMOSlv.lib {mos}
.lib cornerRES.lib {res}
.lib cornerCAP.lib {cap}
.temp {temp}
.include {net}
Vdd vdd 0 {vdd}
Vmode mode 0 PWL(0 {m0} 1n {m0} 1.001n {m1})
Vckin ckin 0 0
{xdut}
.tran 1p 40n
.control
run
wrdata step.txt v(ckp)
.endc
.end
