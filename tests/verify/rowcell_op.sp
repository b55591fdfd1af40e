* a row cell (or the kit's cell) at rest, input low then high: supply current (tests/verify/cellreports.py)
.lib cornerMOSlv.lib mos_tt
.temp {temp}
.include {net}
Vdd vdd 0 {vdd}
Va a 0 0
{xdut}
.control
op
echo "OP_LOW $&i(vdd)"
alter va dc={vdd}
op
echo "OP_HIGH $&i(vdd)"
.endc
.end
