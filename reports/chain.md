# Divide-by-4/5 and 8/9 around the IMP prescaler: where the clock-offset modulus holds

Regenerate: `make chain` (`sim/chain.py study`; ngspice with the kit's models). Corners of the table (sim/corners.py): TT 1.20 V 27 C, SS 1.08 V 125 C. Cells: jb_prescaler23, jb_mobius_div2, jb_aoi21_x1, jb_inv_x1, jb_inv_x4, each Magic-extracted (coupling C) in its sign-off row from the signed-off GDS; every cell on one VDD source at the corner's supply, VBN 0 V, VNW = VDD, SUB = VSS = 0. The chain: P = jb_prescaler23 on CKP (output q); D1 = jb_prescaler23 on q (output q2); q2b = jb_inv_x1 of q2; for 8/9 also D2 = jb_mobius_div2 on q2b (output q3) and MC gated by jb_aoi21_x1 (MC, q3, 0) and a jb_inv_x1; mb0 = jb_aoi21_x1 (MC, or the gated MC, q2b, 0); one inverter pair (jb_inv_x1) of delay; MODE = jb_inv_x1 of that; MB = jb_inv_x4 of MODE. MC is a DC level (0 or VDD). Input CKIN: a sine of 0.8 V amplitude around 0 V. Ideal shifter: a behavioural source CKP = 0.79 V(CKIN) + VDD/3 + (VDD/2 - VDD/3) V(MB)/VDD (0.63 V amplitude at CKP; VDD/2 with MB high, the MC = 0 path, and VDD/3, as jb_clkmode's divider sets them: TT 0.60 / 0.40 V, SS 0.54 / 0.36 V), with 10 fF from MB to ground and 6 fF from MODE to ground: the only loads on the mode path besides its cells, and they move the band edges (README, Dual-modulus chains). jb_clkmode shifter: its schematic values, 152 fF from CKIN to CKP, 10.4 kOhm resistors RT from VDD to VB, RD from VB to VSS, RX from VB to the switch and RB from VB to CKP, the switch an sg13_lv_nmos (w = 4 um, l = 0.13 um) from RX to VSS with MODE on its gate, and CM from MB to CKP; CKP and VB started at the MC level. The chain's output (q2 for 4/5, which also drives the chain's q2b inverter; q3 for 8/9) carries one kit sg13g2_inv_1 and no other load. Transient: time step at most T/50 (T the input period), 100 + 43 (N + 1) input periods. The decks of one point are in the last section. A point passes when each of 40 output periods after 100 input periods lasts N input periods within 1%, judged on the chain's output with hysteresis (low below 0.25 VDD, high above 0.75 VDD; a level in between is no transition) and at the output of that inverter, which must pass 0.1 VDD and 0.9 VDD in every output period. A chain works at a frequency when it divides N with MC = 0 and N + 1 with MC = 1. A band is the longest run of points where the chain works on a 0.05 GHz grid from 3 to 9 GHz with every point inside simulated (a 0.25 GHz grid finds the passing runs, then every 0.05 GHz point from one coarse step below to one above each run); `*`: the band reaches the grid's end. The tables give the counted ratios on the coarse grid ('-': no clean ratio).

## 4/5, ideal shifter

| corner | works GHz |
|---|---|
| TT 1.20 V 27 C | 5.45-7.50 |
| SS 1.08 V 125 C | - |

Common band (both corners): none (no band at SS 1.08 V 125 C).

| GHz | TT MC=0 | TT MC=1 | SS MC=0 | SS MC=1 | works |
|---|---|---|---|---|---|
| 3.00 | - | 2 | 4 | 4 | - |
| 3.25 | 2 | 2 | 4 | 4 | - |
| 3.50 | 2 | - | 4 | 4 | - |
| 3.75 | 2 | - | 4 | 4 | - |
| 4.00 | 2 | - | 4 | - | - |
| 4.25 | - | 4 | 4 | - | - |
| 4.50 | - | 4 | 4 | - | - |
| 4.75 | - | 4 | 4 | 4 | - |
| 5.00 | - | 4 | 4 | 4 | - |
| 5.25 | - | - | 4 | 4 | - |
| 5.50 | 4 | 5 | - | 4 | TT |
| 5.75 | 4 | 5 | - | - | TT |
| 6.00 | 4 | 5 | - | - | TT |
| 6.25 | 4 | 5 | - | - | TT |
| 6.50 | 4 | 5 | - | - | TT |
| 6.75 | 4 | 5 | - | - | TT |
| 7.00 | 4 | 5 | - | - | TT |
| 7.25 | 4 | 5 | - | - | TT |
| 7.50 | 4 | 5 | - | - | TT |
| 7.75 | 4 | 4 | - | - | - |
| 8.00 | 4 | 4 | - | - | - |
| 8.25 | 4 | 4 | - | - | - |
| 8.50 | 4 | 4 | - | - | - |
| 8.75 | 4 | 4 | - | - | - |
| 9.00 | - | 4 | - | - | - |

## 8/9, ideal shifter

| corner | works GHz |
|---|---|
| TT 1.20 V 27 C | 5.60-7.00 |
| SS 1.08 V 125 C | - |

Common band (both corners): none (no band at SS 1.08 V 125 C).

| GHz | TT MC=0 | TT MC=1 | SS MC=0 | SS MC=1 | works |
|---|---|---|---|---|---|
| 3.00 | 4 | 4 | 8 | 8 | - |
| 3.25 | 4 | 4 | 8 | 8 | - |
| 3.50 | 4 | 4 | 8 | 8 | - |
| 3.75 | 4 | 4 | 8 | 8 | - |
| 4.00 | 4 | 6 | 8 | 8 | - |
| 4.25 | 4 | 6 | 8 | 8 | - |
| 4.50 | 8 | 8 | 8 | 8 | - |
| 4.75 | 8 | 8 | 8 | 8 | - |
| 5.00 | 8 | 8 | 8 | 8 | - |
| 5.25 | 8 | 8 | 8 | 8 | - |
| 5.50 | 8 | - | 8 | 8 | - |
| 5.75 | 8 | 9 | - | - | TT |
| 6.00 | 8 | 9 | - | - | TT |
| 6.25 | 8 | 9 | - | - | TT |
| 6.50 | 8 | 9 | - | - | TT |
| 6.75 | 8 | 9 | - | - | TT |
| 7.00 | 8 | 9 | - | - | TT |
| 7.25 | 8 | 8 | - | - | - |
| 7.50 | 8 | 8 | - | - | - |
| 7.75 | 8 | 8 | - | - | - |
| 8.00 | 8 | 8 | - | - | - |
| 8.25 | 8 | 8 | - | - | - |
| 8.50 | 8 | 8 | - | - | - |
| 8.75 | 8 | 8 | - | - | - |
| 9.00 | 8 | 8 | - | - | - |

## 4/5, jb_clkmode + CM 40 fF

| corner | works GHz |
|---|---|
| TT 1.20 V 27 C | 5.40-6.55 |
| SS 1.08 V 125 C | - |

Common band (both corners): none (no band at SS 1.08 V 125 C).

| GHz | TT MC=0 | TT MC=1 | SS MC=0 | SS MC=1 | works |
|---|---|---|---|---|---|
| 3.00 | - | - | 4 | 4 | - |
| 3.25 | 2 | - | 4 | 4 | - |
| 3.50 | 2 | - | 4 | 4 | - |
| 3.75 | 2 | - | 4 | 4 | - |
| 4.00 | 2 | 4 | 4 | 4 | - |
| 4.25 | - | 4 | 4 | 4 | - |
| 4.50 | - | 4 | 4 | 4 | - |
| 4.75 | - | - | 4 | 4 | - |
| 5.00 | - | - | 4 | 4 | - |
| 5.25 | 4 | 4 | - | - | - |
| 5.50 | 4 | 5 | - | - | TT |
| 5.75 | 4 | 5 | - | - | TT |
| 6.00 | 4 | 5 | - | - | TT |
| 6.25 | 4 | 5 | - | - | TT |
| 6.50 | 4 | 5 | - | - | TT |
| 6.75 | 4 | 4 | - | - | - |
| 7.00 | 4 | 4 | - | - | - |
| 7.25 | 4 | 4 | - | - | - |
| 7.50 | 4 | 4 | - | - | - |
| 7.75 | 4 | 4 | - | - | - |
| 8.00 | 4 | 4 | - | - | - |
| 8.25 | 4 | 4 | - | - | - |
| 8.50 | - | 4 | - | - | - |
| 8.75 | - | - | - | - | - |
| 9.00 | - | - | - | - | - |

## The prescaler's timing window (P alone, divide-by-2 offset with one pulse to the divide-by-3 offset)

Output periods (in input periods) after a divide-by-3 offset pulse of the given width that starts s input periods after a rising edge of Q (edges with the judgment's hysteresis); a clean single divide-by-3 reads 3, 2, 2, 2.

TT 1.20 V 27 C, 8 GHz:

| start s (T) | width 1 T | width 2 T | width 3 T |
|---|---|---|---|
| -1.50 | 2, 2, 2, 2 | 2, 2, 2, 2 | 1.99, 2, 2, 2 |
| -1.25 | 2.02, 2, 2, 2 | 3.05, 2.02, 2, 2 | 3.04, 2.02, 2, 2 |
| -1.00 | 2.06, 2, 2, 2 | 3.04, 2.02, 2, 2 | 3.03, 2.03, 2, 2 |
| -0.75 | 2.07, 2, 2, 2 | 3.06, 2.01, 2, 2 | 3.07, 2, 2, 2 |
| -0.50 | 2.07, 2, 2, 2 | 3.06, 2.01, 2, 2 | 3.08, 2, 2, 2 |
| -0.25 | 6.03, 2, 2, 2 | 3, 2.03, 2, 2 | 2.99, 2.05, 2, 2 |
| +0.00 | 2.99, 2.01, 2, 2 | 2.98, 2.02, 2, 2 | 2.92, 2.08, 2, 2 |
| +0.25 | 2.99, 2.01, 2, 2 | 3, 2, 2, 2 | 2.93, 2.07, 2, 2 |
| +0.50 | 4, 2, 2, 2 | 4, 2, 2, 2 | 4.01, 1.99, 2, 2 |
| +0.75 | 1.97, 2.02, 2, 2 | 1.94, 3.05, 2.02, 2 | 1.94, 3.04, 2.02, 2 |
| +1.00 | 1.94, 2.06, 2, 2 | 1.94, 3.04, 2.02, 2 | 1.94, 3.03, 2.03, 2 |
| +1.25 | 1.93, 2.07, 2, 2 | 1.93, 3.06, 2.01, 2 | 1.93, 3.07, 2, 2 |
| +1.50 | 1.93, 2.07, 2, 2 | 1.93, 3.06, 2.01, 2 | 1.93, 3.08, 2, 2 |

SS 1.08 V 125 C, 5 GHz:

| start s (T) | width 1 T | width 2 T | width 3 T |
|---|---|---|---|
| -1.50 | 2, 2, 2, 2 | 2.01, 2, 2, 2 | 2.07, 1.94, 2, 2 |
| -1.25 | 2.01, 2, 2, 2 | 2.09, 1.97, 2, 2 | 5.04, 2.02, 2, 2 |
| -1.00 | 2.05, 2, 2, 2 | 3.04, 2.01, 2, 2 | 4.05, 2, 2, 2 |
| -0.75 | 2.06, 2, 2, 2 | 3.04, 2.02, 2, 2 | 4.04, 2.02, 2, 2 |
| -0.50 | 2.07, 2, 2, 2 | 3.05, 2.02, 2, 2 | 3.06, 2.01, 2, 2 |
| -0.25 | 2.06, 1.98, 2, 2 | 4.04, 2, 2, 2 | 4.03, 2, 2, 2 |
| +0.00 | 2.98, 2.02, 2, 2 | 3.99, 2.01, 2, 2 | 3.99, 2.01, 2, 2 |
| +0.25 | 2.98, 2.02, 2, 2 | 3.07, 1.93, 2, 2 | 2.96, 2.04, 2, 2 |
| +0.50 | 4, 2, 2, 2 | 1.99, 2.01, 2, 2 | 1.99, 2.07, 1.94, 2 |
| +0.75 | 1.99, 2.01, 2, 2 | 1.94, 2.09, 1.97, 2 | 1.94, 5.04, 2.02, 2 |
| +1.00 | 1.95, 2.05, 2, 2 | 1.95, 3.04, 2.01, 2 | 1.95, 4.05, 2, 2 |
| +1.25 | 1.94, 2.06, 2, 2 | 1.94, 3.04, 2.02, 2 | 1.94, 4.04, 2.02, 2 |
| +1.50 | 1.93, 2.07, 2, 2 | 1.93, 3.05, 2.02, 2 | 1.93, 3.06, 2.01, 2 |

## Bench: the decks of one point

Every line of each deck ngspice runs, the netlists' folders left out (SS: the same with the corner's models, temperature and supply).

4/5, ideal shifter, TT 1.20 V 27 C, 6 GHz, MC = 1:

```spice
* chain 4/5 MC=1, TT 1.20 V 27 C
.lib cornerMOSlv.lib mos_tt
.temp 27.0
.include chk_jb_prescaler23.pex.spice
.include chk_jb_mobius_div2.pex.spice
.include chk_jb_aoi21_x1.pex.spice
.include chk_jb_inv_x1.pex.spice
.include chk_jb_inv_x4.pex.spice
.include sg13g2_stdcell.spice
VDD vdd 0 1.2
VBN vbn 0 0.0
VMC mc 0 1.2
VCK ckin 0 SIN(0 0.8 6000000000.0)
XP 0 vdd 0 ckp q vbn vdd chk_jb_prescaler23
XD1 0 vdd 0 q q2 vbn vdd chk_jb_prescaler23
XIQ 0 vdd 0 q2 q2b vbn vdd chk_jb_inv_x1
XA 0 vdd 0 mc q2b 0 mb0 vbn vdd chk_jb_aoi21_x1
XD0a 0 vdd 0 mb0 de0 vbn vdd chk_jb_inv_x1
XD0b 0 vdd 0 de0 dd0 vbn vdd chk_jb_inv_x1
XI1 0 vdd 0 dd0 mode vbn vdd chk_jb_inv_x1
XI2 0 vdd 0 mode mb vbn vdd chk_jb_inv_x4
BCK ckp 0 V = v(ckin)*0.79 + 0.4 + 0.19999999999999996*v(mb)/1.2
CMB mb 0 10f
CMO mode 0 6f
XLOAD y q2 vdd 0 sg13g2_inv_1
.tran 3.333333333333333e-12 5.25e-08
.control
run
wrdata out.txt v(q2) v(y)
.endc
.end
```

8/9, ideal shifter, TT 1.20 V 27 C, 6 GHz, MC = 1:

```spice
* chain 8/9 MC=1, TT 1.20 V 27 C
.lib cornerMOSlv.lib mos_tt
.temp 27.0
.include chk_jb_prescaler23.pex.spice
.include chk_jb_mobius_div2.pex.spice
.include chk_jb_aoi21_x1.pex.spice
.include chk_jb_inv_x1.pex.spice
.include chk_jb_inv_x4.pex.spice
.include sg13g2_stdcell.spice
VDD vdd 0 1.2
VBN vbn 0 0.0
VMC mc 0 1.2
VCK ckin 0 SIN(0 0.8 6000000000.0)
XP 0 vdd 0 ckp q vbn vdd chk_jb_prescaler23
XD1 0 vdd 0 q q2 vbn vdd chk_jb_prescaler23
XIQ 0 vdd 0 q2 q2b vbn vdd chk_jb_inv_x1
XD2 0 vdd 0 q2b q3 vbn vdd chk_jb_mobius_div2
XA0 0 vdd 0 mc q3 0 nb vbn vdd chk_jb_aoi21_x1
XI0 0 vdd 0 nb mc3 vbn vdd chk_jb_inv_x1
XA 0 vdd 0 mc3 q2b 0 mb0 vbn vdd chk_jb_aoi21_x1
XD0a 0 vdd 0 mb0 de0 vbn vdd chk_jb_inv_x1
XD0b 0 vdd 0 de0 dd0 vbn vdd chk_jb_inv_x1
XI1 0 vdd 0 dd0 mode vbn vdd chk_jb_inv_x1
XI2 0 vdd 0 mode mb vbn vdd chk_jb_inv_x4
BCK ckp 0 V = v(ckin)*0.79 + 0.4 + 0.19999999999999996*v(mb)/1.2
CMB mb 0 10f
CMO mode 0 6f
XLOAD y q3 vdd 0 sg13g2_inv_1
.tran 3.333333333333333e-12 8.116666666666666e-08
.control
run
wrdata out.txt v(q3) v(y)
.endc
.end
```

4/5, jb_clkmode + CM 40 fF, TT 1.20 V 27 C, 6 GHz, MC = 1:

```spice
* chain 4/5 MC=1, TT 1.20 V 27 C
.lib cornerMOSlv.lib mos_tt
.temp 27.0
.include chk_jb_prescaler23.pex.spice
.include chk_jb_mobius_div2.pex.spice
.include chk_jb_aoi21_x1.pex.spice
.include chk_jb_inv_x1.pex.spice
.include chk_jb_inv_x4.pex.spice
.include sg13g2_stdcell.spice
VDD vdd 0 1.2
VBN vbn 0 0.0
VMC mc 0 1.2
VCK ckin 0 SIN(0 0.8 6000000000.0)
XP 0 vdd 0 ckp q vbn vdd chk_jb_prescaler23
XD1 0 vdd 0 q q2 vbn vdd chk_jb_prescaler23
XIQ 0 vdd 0 q2 q2b vbn vdd chk_jb_inv_x1
XA 0 vdd 0 mc q2b 0 mb0 vbn vdd chk_jb_aoi21_x1
XD0a 0 vdd 0 mb0 de0 vbn vdd chk_jb_inv_x1
XD0b 0 vdd 0 de0 dd0 vbn vdd chk_jb_inv_x1
XI1 0 vdd 0 dd0 mode vbn vdd chk_jb_inv_x1
XI2 0 vdd 0 mode mb vbn vdd chk_jb_inv_x4
C0 ckin ckp 152f
CM mb ckp 4e-14
RT vdd vb 10.4k
RD vb 0 10.4k
RX vb nx 10.4k
RB vb ckp 10.4k
XN0 nx mode 0 0 sg13_lv_nmos w=4u l=0.13u
.ic v(ckp)=0.4 v(vb)=0.4
XLOAD y q2 vdd 0 sg13g2_inv_1
.tran 3.333333333333333e-12 5.25e-08
.control
run
wrdata out.txt v(q2) v(y)
.endc
.end
```

The timing window's runs (TT 1.20 V 27 C, 8 GHz): P alone, the fixed divide-by-2 offset; a pulse run replaces VOFF by a PWL source stepping to the divide-by-3 offset and back (20 ps edges):

```spice
* prescaler bench point
.lib cornerMOSlv.lib mos_tt
.temp 27.0
.include chk_jb_prescaler23.pex.spice
.include sg13g2_stdcell.spice
VDD vdd 0 1.2
VBN vbn 0 0.0
VOFF ckoff 0 0.6
VCK ck ckoff SIN(0 0.63 8000000000.0)
XDUT 0 vdd 0 ck q vbn vdd chk_jb_prescaler23
XLOAD qb q vdd 0 sg13g2_inv_1
CLOAD qb 0 2f
.tran 2.5000000000000003e-12 5e-09
.control
run
meas tran iavg avg i(VDD) from=2.5e-09 to=5e-09
meas tran ibn avg i(VBN) from=2.5e-09 to=5e-09
let ickabs = abs(i(VCK))
meas tran ick avg ickabs from=2.5e-09 to=5e-09
wrdata out.txt v(q)
.endc
.end
```

484 chain simulations; run time 6988 s with 2 ngspice jobs.
