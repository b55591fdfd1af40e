# jb_clkmode: clock-offset mode cell, extracted

CKIN is coupled into CKP by a cap_cmim (10 x 10 um); CKP takes its DC level through RB from VB, set by RT (VDD-VB), RD (VB-VSS) and RX (VB-switch) with MODE on the NMOS switch; all rppd w = 0.5 um, l = 20 um (`cells/jb_clkmode/jb_clkmode.cdl`). Netlist: the kit LVS deck's extraction of our layout (devices and their w/l as drawn; no wire parasitics). Models: `cornerMOSlv.lib`, `cornerRES.lib`, `cornerCAP.lib` (TT = mos_tt/res_typ/cap_typ, SS = mos_ss/res_wcs/cap_wcs, FF = mos_ff/res_bcs/cap_bcs). VDD = 1.2 V.

## DC test: CKP level within 15 mV of 0.60 V (MODE 0) and 0.40 V (MODE 1)

| corner | T C | MODE | CKP V | error mV | VDD current uA | within |
|---|---|---|---|---|---|---|
| TT | -40 | 0 | 0.6000 | -0.0 | 58.8 | yes |
| TT | -40 | 1 | 0.4019 | +1.9 | 78.2 | yes |
| TT | 27 | 0 | 0.6000 | -0.0 | 58.3 | yes |
| TT | 27 | 1 | 0.4020 | +2.0 | 77.5 | yes |
| TT | 125 | 0 | 0.6000 | -0.0 | 57.2 | yes |
| TT | 125 | 1 | 0.4024 | +2.4 | 76.0 | yes |
| TT | 150 | 0 | 0.5999 | -0.1 | 56.9 | yes |
| TT | 150 | 1 | 0.4025 | +2.5 | 75.6 | yes |
| SS | -40 | 0 | 0.6000 | -0.0 | 53.5 | yes |
| SS | -40 | 1 | 0.4018 | +1.8 | 71.2 | yes |
| SS | 27 | 0 | 0.6000 | -0.0 | 53.0 | yes |
| SS | 27 | 1 | 0.4019 | +1.9 | 70.6 | yes |
| SS | 125 | 0 | 0.6000 | -0.0 | 52.0 | yes |
| SS | 125 | 1 | 0.4023 | +2.3 | 69.2 | yes |
| SS | 150 | 0 | 0.6000 | -0.0 | 51.7 | yes |
| SS | 150 | 1 | 0.4024 | +2.4 | 68.8 | yes |
| FF | -40 | 0 | 0.6000 | -0.0 | 65.2 | yes |
| FF | -40 | 1 | 0.4020 | +2.0 | 86.7 | yes |
| FF | 27 | 0 | 0.6000 | -0.0 | 64.7 | yes |
| FF | 27 | 1 | 0.4022 | +2.2 | 86.0 | yes |
| FF | 125 | 0 | 0.5999 | -0.1 | 63.5 | yes |
| FF | 125 | 1 | 0.4027 | +2.7 | 84.3 | yes |
| FF | 150 | 0 | 0.5998 | -0.2 | 63.1 | yes |
| FF | 150 | 1 | 0.4028 | +2.8 | 83.8 | yes |

DC test PASS: 24 of 24 within 15 mV; largest error 2.8 mV. The divider is ratiometric (equal rppd), so resistor corners cancel; what remains is the switch's on-resistance in series with RX. The levels scale with VDD.

## High-pass corner

CKP/CKIN with 10 fF on CKP (TT 27 C): -3 dB at 64 MHz; in-band gain -0.61 dB (the coupling capacitor against the load), -0.67 dB at 1 GHz.

## Driving the extracted prescaler

CKIN: ideal sine around 0 V, 0.6 V amplitude; MODE 0 for 80 input periods, 1 for 200, 0 for 200; the first 120 periods after a change, and at most half of any segment, are not counted (40 of the first segment, 100 of the others; CKP follows VB with a time constant of about 2.3 ns). Ratio counted on the load inverter (exact to 1 %, spread under 5 %). A ratio is the mean period between the falls of the load inverter's output through VDD/2 (Q's rises), over at least 5 periods. The prescaler's Q drives one kit sg13g2_inv_1 with 2 fF on that inverter's output (CLQ); VBN = 0 V, VNW = VDD.

| input | corner | MODE 0 | MODE 1 | MODE 0 |
|---|---|---|---|---|
| 8 GHz | TT 27 C | /2 (19 periods) | /3 (33 periods) | /2 (49 periods) |
| 8 GHz | SS 125 C | /2 (19 periods) | /3 (32 periods) | /2 (49 periods) |
| 10 GHz | TT 27 C | /2 (19 periods) | /3 (32 periods) | /2 (49 periods) |
| 10 GHz | SS 125 C | no exact ratio (12 periods) | /4 (24 periods) | no exact ratio (32 periods) |
| 12 GHz | TT 27 C | no exact ratio (13 periods) | no exact ratio (24 periods) | /3 (33 periods) |
| 12 GHz | SS 125 C | no exact ratio (11 periods) | /5 (19 periods) | no exact ratio (27 periods) |

## Bench: the decks of one point

Every line of each deck ngspice runs, the netlists' folders left out (clkmode.sp: the kit LVS deck's extraction as ngspice reads it). The other rows differ in the corner's three model sections (.lib), the temperature (.temp), MODE's level (VMODE) and, for the driving runs, the frequency (VIN, the PWL's times, .tran); VDD is 1.2 V at every corner.

The DC test (TT 27 C, MODE 1):

```spice
* jb_clkmode DC
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.include clkmode.sp
VDD vdd 0 1.2
VMODE mode 0 1.2
VIN ckin 0 0
XDUT 0 ckp ckin mode vdd jb_clkmode
.control
op
print v(ckp) i(VDD)
.endc
.end
```

The high-pass corner (TT 27 C, 10 fF on CKP):

```spice
* jb_clkmode AC
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.include clkmode.sp
VDD vdd 0 1.2
VMODE mode 0 0
VIN ckin 0 DC 0 AC 1
XDUT 0 ckp ckin mode vdd jb_clkmode
CL ckp 0 1e-14
.control
ac dec 40 1e5 1e11
let g = db(v(ckp))
meas ac gmax max g
let g3 = gmax - 3
meas ac f3db when g=g3 cross=1
meas ac g1g find g at=1e9
.endc
.end
```

Driving the extracted prescaler (TT 27 C, 10 GHz; 2 fF on the load inverter's output, CLQ):

```spice
* jb_clkmode + prescaler
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.include clkmode.sp
.include chk_jb_prescaler23.pex.spice
.include sg13g2_stdcell.spice
VDD vdd 0 1.2
VMODE mode 0 PWL(0 0.0 7.975000e-09 0.0 8.000000e-09 1.2 2.797500e-08 1.2 2.800000e-08 0.0)
VIN ckin 0 SIN(0 0.6 10000000000.0)
XDUT 0 ckp ckin mode vdd jb_clkmode
XPS 0 vdd 0 ckp q 0 vdd chk_jb_prescaler23
XLOAD qb q vdd 0 sg13g2_inv_1
CLQ qb 0 2f
.tran 2e-12 4.8e-08
.control
run
wrdata w.txt v(qb) v(ckp)
.endc
.end
```

Regenerate with `make modecell`.
