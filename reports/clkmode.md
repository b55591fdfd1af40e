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

CKIN: ideal sine around 0 V, 0.6 V amplitude; MODE 0 for 80 input periods, 1 for 200, 0 for 200; the first 120 periods after a change are not counted (CKP follows VB with a time constant of about 1.6 ns). Ratio counted on the load inverter (exact to 1 %, spread under 5 %).

| input | corner | MODE 0 | MODE 1 | MODE 0 |
|---|---|---|---|---|
| 8 GHz | TT 27 C | /2 (19 periods) | /3 (33 periods) | /2 (49 periods) |
| 8 GHz | SS 125 C | /2 (19 periods) | /3 (32 periods) | /2 (49 periods) |
| 10 GHz | TT 27 C | /2 (19 periods) | /3 (32 periods) | /2 (49 periods) |
| 10 GHz | SS 125 C | no exact ratio (12 periods) | /4 (24 periods) | no exact ratio (32 periods) |
| 12 GHz | TT 27 C | no exact ratio (13 periods) | no exact ratio (24 periods) | /3 (33 periods) |
| 12 GHz | SS 125 C | no exact ratio (11 periods) | /5 (19 periods) | no exact ratio (27 periods) |

Regenerate with `make modecell`.
