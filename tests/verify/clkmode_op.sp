* jb_clkmode operating point: CKP level and VDD current (tests/verify/cellreports.py fills the braces)
.lib cornerMOSlv.lib {mos}
.lib cornerRES.lib {res}
.lib cornerCAP.lib {cap}
.temp {temp}
.include {net}
Vdd vdd 0 {vdd}
Vmode mode 0 {vmode}
Vckin ckin 0 0
{xdut}
.control
op
echo "OP_RESULT $&v(ckp) $&i(vdd)"
.endc
.end
