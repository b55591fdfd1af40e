* a row cell (or the kit's cell) switching: ramp input, capacitor on the output (tests/verify/cellreports.py)
.lib cornerMOSlv.lib mos_tt
.temp {temp}
.include {net}
Vdd vdd 0 {vdd}
Va a 0 PULSE(0 {vdd} 1n {ramp} {ramp} 2n 4n)
{xdut}
Cload y 0 {cload}
.tran 1p 5n
.control
run
wrdata delay.txt v(a) v(y)
.endc
.end
