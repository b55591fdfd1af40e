# Row cells beside the kit's

TT, 27 C, 1.2 V; input slew 50 ps (10-90 %), load 10fF; delay 50 %-50 %, the mean of rise and fall.
Ours extracted with Magic from the sign-off row (coupling caps, the row's taps and endcaps included);
the kit's from its schematic netlist (no parasitics), so the comparison favours the kit.
Leakage: supply power with the input held low and high, averaged. Bodies: VBN = 0 V, VNW = VDD.
AOI21: A1 switches with A2 high and B low (Y = NOT A1). No leakage figure: 1.4 ns after Y falls its
inner pull-up node is still charging (tens of nA in ours and the kit's), which this bench cannot tell from leakage.

| ours | delay ps | leakage nW | area um2 | kit | delay ps | leakage nW | area um2 |
|---|---|---|---|---|---|---|---|
| jb_inv_x1 | 53.6 | 0.05 | 6.65 | sg13g2_inv_1 | 50.2 | 0.05 | 5.44 |
| jb_inv_x2 | 38.7 | 0.10 | 11.09 | sg13g2_inv_2 | 36.0 | 0.10 | 7.26 |
| jb_inv_x4 | 32.6 | 0.20 | 17.74 | sg13g2_inv_4 | 28.8 | 0.20 | 10.89 |
| jb_buf_x2 | 84.2 | 0.17 | 13.31 | sg13g2_buf_2 | 75.0 | 0.17 | 9.07 |
| jb_buf_x8 | 92.5 | 0.60 | 35.48 | sg13g2_buf_8 | 61.5 | 0.67 | 23.59 |
| jb_aoi21_x1 | 103.5 | - | 15.52 | sg13g2_a21oi_1 | 95.4 | - | 9.07 |

## Bench: the decks of one point

jb_inv_x1 and sg13g2_inv_1; the other rows differ in the cell (X1) and its netlist only, the AOI21's other inputs tied as stated above.

jb_inv_x1:

```spice
* delay and leakage
.lib cornerMOSlv.lib mos_tt
.temp 27
.include chk_jb_inv_x1.pex.spice
VDD vdd 0 1.2
VA a 0 PULSE(0 1.2 1n 6.25e-11 6.25e-11 2n 4n)
X1 0 vdd 0 a y 0 vdd chk_jb_inv_x1
CL y 0 10f
.tran 1p 9n
.control
run
meas tran tr trig v(a) val=0.6 rise=1 targ v(y) val=0.6 cross=1
meas tran tf trig v(a) val=0.6 fall=1 targ v(y) val=0.6 cross=2
meas tran i0 avg i(VDD) from=0.2n to=0.9n
meas tran i1 avg i(VDD) from=2.5n to=2.9n
.endc
.end
```

sg13g2_inv_1:

```spice
* delay and leakage
.lib cornerMOSlv.lib mos_tt
.temp 27
.include sg13g2_stdcell.spice
VDD vdd 0 1.2
VA a 0 PULSE(0 1.2 1n 6.25e-11 6.25e-11 2n 4n)
X1 y a vdd 0 sg13g2_inv_1
CL y 0 10f
.tran 1p 9n
.control
run
meas tran tr trig v(a) val=0.6 rise=1 targ v(y) val=0.6 cross=1
meas tran tf trig v(a) val=0.6 fall=1 targ v(y) val=0.6 cross=2
meas tran i0 avg i(VDD) from=0.2n to=0.9n
meas tran i1 avg i(VDD) from=2.5n to=2.9n
.endc
.end
```

