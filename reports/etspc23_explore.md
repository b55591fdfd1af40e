# Three-stage ETSPC loop: division ratio against the clock's DC offset

Schematic level (no parasitics), TT 27 C (mos_tt), 1.2 V, VBN 0 V, VNW = VDD. The loop: three stages B -> X -> A -> B in the order the row gives (n: data PMOS pull-up of width 1.5 wd and clocked NMOS pull-down of width wck; p: clocked PMOS pull-up of width 1.5 wck and data NMOS pull-down of width wd; every L = 0.13 um), clocked by a sine of the row's amplitude around the column's DC offset, 2 fF from B to ground and no other load; 60 input periods, time step at most T/50. A ratio N (2, 3, 4) holds when B's rises through VDD/2 after 20 input periods have a mean period within 1 % of N input periods, the longest within 5 % of the shortest, and number at least 19, 12, 9 periods (N = 2, 3, 4); '-': none of them. The decks of one point are in the last section.

| stages | wck um | wd um | f GHz | amplitude V | offset 0.45 V | offset 0.38 V | offset 0.32 V | offset 0.27 V | offset 0.22 V | offset 0.17 V |
|---|---|---|---|---|---|---|---|---|---|---|
| npn | 0.4 | 0.6 | 3 | 0.6 | 2 | 2 | 2 | 2 | 3 | 3 |
| npn | 0.4 | 0.6 | 3 | 0.4 | 2 | 3 | - | - | - | - |
| npn | 0.4 | 0.6 | 8 | 0.6 | - | 3 | 3 | - | - | - |
| npn | 0.4 | 0.6 | 8 | 0.4 | - | - | - | - | - | - |
| npn | 0.8 | 1.0 | 3 | 0.6 | 2 | 2 | 2 | 2 | 2 | - |
| npn | 0.8 | 1.0 | 3 | 0.4 | 2 | 2 | 3 | 4 | - | - |
| npn | 0.8 | 1.0 | 8 | 0.6 | 2 | 3 | 3 | 3 | - | - |
| npn | 0.8 | 1.0 | 8 | 0.4 | 3 | - | - | - | - | - |
| pnn | 0.4 | 0.6 | 3 | 0.6 | 2 | 2 | 2 | 2 | 3 | 3 |
| pnn | 0.4 | 0.6 | 3 | 0.4 | 2 | 3 | - | - | - | - |
| pnn | 0.4 | 0.6 | 8 | 0.6 | - | - | - | - | - | - |
| pnn | 0.4 | 0.6 | 8 | 0.4 | - | - | - | - | - | - |
| pnn | 0.8 | 1.0 | 3 | 0.6 | 2 | 2 | 2 | 2 | 2 | - |
| pnn | 0.8 | 1.0 | 3 | 0.4 | 2 | 2 | 3 | 4 | - | - |
| pnn | 0.8 | 1.0 | 8 | 0.6 | 2 | - | - | 4 | - | - |
| pnn | 0.8 | 1.0 | 8 | 0.4 | - | - | - | - | - | - |

## Bench: the decks of one point

The loop npn, wck 0.8 um, wd 1.0 um (loop.sp), and its deck at 8 GHz, amplitude 0.6 V, offset 0.38 V; the other rows differ in the loop's stages and widths and in these three values.

loop.sp:

```spice
.SUBCKT loop CK B VDD VSS VBN VNW
XM0d X B VDD VNW sg13_lv_pmos l=0.13u ng=1 m=1 w=1.50u
XM0c X CK VSS VBN sg13_lv_nmos l=0.13u ng=1 m=1 w=0.80u
XM1c A CK VDD VNW sg13_lv_pmos l=0.13u ng=1 m=1 w=1.20u
XM1d A X VSS VBN sg13_lv_nmos l=0.13u ng=1 m=1 w=1.00u
XM2d B A VDD VNW sg13_lv_pmos l=0.13u ng=1 m=1 w=1.50u
XM2c B CK VSS VBN sg13_lv_nmos l=0.13u ng=1 m=1 w=0.80u
.ENDS
```

The deck:

```spice
* divider point
.lib cornerMOSlv.lib mos_tt
.temp 27
.include loop.sp
VDD vdd 0 1.2
VBN vbn 0 0.0
VCK ck 0 SIN(0.38 0.6 8000000000.0)
XDUT ck b vdd 0 vbn vdd loop
CL b 0 2f
.tran 2.5000000000000003e-12 7.500000000000001e-09
.control
run
meas tran iavg avg i(VDD) from=2.5e-09 to=7.500000000000001e-09
wrdata out.txt v(b)
.endc
.end
```

