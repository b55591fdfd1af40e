# jb_prescaler23: divide-by-2/3 by clock offset, extracted

Magic extraction (`ext2spice`, coupling capacitances; the default, no resistance: the rows 'with R' add Magic's `extresist` wire resistances and show what they change) of the cell in its sign-off row; ngspice 45 with the kit's `.spiceinit` and `cornerMOSlv.lib`; VBN = 0 V, VNW = VDD, the corner's supply (`sim/corners.py`: TT 1.20 V 27 C, SS 1.08 V 125 C, the kit's slow corner).
Clock: sine, amplitude 0.6 V, DC offset as stated. A point passes when each of 40 output periods after 100 input periods lasts N input periods within 1%, judged on Q itself with hysteresis (low below 0.25 VDD, high above 0.75 VDD; a mid-rail level is no transition) and through the load. Loads: one kit sg13g2_inv_1 on Q (no added capacitance; its output must pass 0.1 VDD and 0.9 VDD in every output period), and, for the bands, also the next jb_prescaler23 of a chain clocked by Q (the load jb_div45 presents; judged on Q). Power: supply (VDD) current of the cell and its inverter load, as the paper includes its first buffer; the clock source's power is not included.

## Offset windows (ratio against clock DC offset)

| corner | f GHz | 0.00 0.05 0.10 0.15 0.20 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 | /2 window V | /3 window V |
|---|---|---|---|---|
| TT 1.20 V 27 C | 3 | `.......2222222` | 0.35-0.65 | none |
| TT 1.20 V 27 C | 5 | `......33.22222` | 0.45-0.65 | 0.30-0.35 |
| TT 1.20 V 27 C | 8 | `.......3333222` | 0.55-0.65 | 0.35-0.50 |
| TT 1.20 V 27 C | 10 | `........33..22` | 0.60-0.65 | 0.40-0.45 |
| TT 1.20 V 27 C | 12 | `..............` | none | none |
| TT 1.20 V 27 C | 16 | `..............` | none | none |
| SS 1.08 V 125 C | 3 | `.....3.2222222` | 0.35-0.65 | 0.25 |
| SS 1.08 V 125 C | 5 | `......33.22222` | 0.45-0.65 | 0.30-0.35 |
| SS 1.08 V 125 C | 8 | `..............` | none | none |
| SS 1.08 V 125 C | 10 | `..............` | none | none |
| SS 1.08 V 125 C | 12 | `..............` | none | none |
| SS 1.08 V 125 C | 16 | `..............` | none | none |

Each character is one offset from 0.00 V (left) to 0.65 V (right) in 0.05 V steps; `.` = no exact ratio (a false or irregular division).

## Frequency range, power and efficiency

fmin and fmax: the longest run of passing points at a fixed offset on a 0.05 GHz grid with every point inside checked (a 0.25 GHz grid finds the passing runs; every 0.05 GHz point from one step below to one step above each run is then simulated; no bisection). Ours with both loads from 1 to 16 GHz; the kit dividers are the kit's schematic netlists (no parasitics, which favours them) with the inverter, from 0.5 to 6 GHz. `*` = the band reaches the grid's end (it divides there too). Clock offsets: VDD/2 for /2 and VDD/3 for /3 (and VDD/2 for the kit's dividers), the levels jb_clkmode's resistor divider sets: 0.60 / 0.40 V at 1.20 V, 0.54 / 0.36 V at 1.08 V.

| divider | corner | mode | fmin GHz | fmax GHz | power at fmax uW | GHz/mW |
|---|---|---|---|---|---|---|
| jb_prescaler23 (extracted) | TT 1.20 V 27 C | /2 at 0.60 V | 5.20 | 9.70 | 216 | 45.0 |
| jb_prescaler23 (extracted) | TT 1.20 V 27 C | /3 at 0.40 V | 5.70 | 10.20 | 164 | 62.4 |
| jb_prescaler23 (extracted with R) | TT 1.20 V 27 C | /2 at 0.60 V | 4.95 | 9.15 | 209 | 43.7 |
| jb_prescaler23 (extracted with R) | TT 1.20 V 27 C | /3 at 0.40 V | 5.60 | 9.50 | 148 | 64.0 |
| kit dfrbp_1, Q_N to D | TT 1.20 V 27 C | /2 at 0.60 V | 0.50* | 3.20 | 164 | 19.5 |
| kit 2 x dfrbp_1 + a21oi_1, MODE 0 | TT 1.20 V 27 C | /2 at 0.60 V | 0.50* | 2.70 | 286 | 9.4 |
| kit 2 x dfrbp_1 + a21oi_1, MODE 1 | TT 1.20 V 27 C | /3 at 0.60 V | 0.50* | 2.75 | 233 | 11.8 |
| jb_prescaler23 (extracted) | SS 1.08 V 125 C | /2 at 0.54 V | 3.05 | 6.05 | 114 | 53.0 |
| jb_prescaler23 (extracted) | SS 1.08 V 125 C | /3 at 0.36 V | 4.10 | 6.30 | 91 | 69.5 |
| kit dfrbp_1, Q_N to D | SS 1.08 V 125 C | /2 at 0.54 V | 0.50* | 2.00 | 82 | 24.5 |
| kit 2 x dfrbp_1 + a21oi_1, MODE 0 | SS 1.08 V 125 C | /2 at 0.54 V | 0.50* | 1.65 | 139 | 11.9 |
| kit 2 x dfrbp_1 + a21oi_1, MODE 1 | SS 1.08 V 125 C | /3 at 0.54 V | 0.50* | 1.70 | 115 | 14.8 |

Paper, Table III (0.13 um, measured, 12 dBm input): 6 to 17.1 GHz, 471 uW in /2, 444 uW in /3, 36.3 GHz/mW. Compared, never a threshold.

### How the bands depend on the load and on settling

The band above holds with both loads; here each load alone, the islands (other passing runs, not part of the band) and the band with the settling doubled (200 input periods).

| corner | mode | inverter load GHz | chain load GHz | islands (both loads) | both, settling doubled GHz |
|---|---|---|---|---|---|
| TT 1.20 V 27 C | /2 at 0.60 V | 1.15-11.10 | 5.20-9.70 | 1.15-4.50 | 5.20-9.70 |
| TT 1.20 V 27 C | /3 at 0.40 V | 5.70-11.30 | 5.70-10.20 | - | 5.70-10.20 |
| SS 1.08 V 125 C | /2 at 0.54 V | 1.00-6.95 | 3.05-6.05 | 1.00-2.60 | 3.05-6.05 |
| SS 1.08 V 125 C | /3 at 0.36 V | 3.90-7.15 | 4.10-6.30 | - | 4.10-6.30 |

### How the bands depend on the judgment

Each headline band (both loads) under this judgment and under a looser one (0.3/0.7 VDD hysteresis, periods within 5%, the load's output at VDD/2), and the levels Q reaches inside the band: the lowest high level and the highest low level of any output cycle (from one counted rise of Q to the next) at any point of the band (the inverter-load instance).

| corner | mode | band GHz | looser judgment GHz | lowest high level of Q V (VDD) | highest low level of Q V (VDD) |
|---|---|---|---|---|---|
| TT 1.20 V 27 C | /2 at 0.60 V | 5.20-9.70 | 6.20-10.55 | 1.07 (0.89) | 0.18 (0.15) |
| TT 1.20 V 27 C | /3 at 0.40 V | 5.70-10.20 | 5.85-10.30 | 1.02 (0.85) | 0.19 (0.16) |
| SS 1.08 V 125 C | /2 at 0.54 V | 3.05-6.05 | 3.55-6.65 | 0.97 (0.90) | 0.12 (0.11) |
| SS 1.08 V 125 C | /3 at 0.36 V | 4.10-6.30 | 3.90-7.00 | 0.91 (0.84) | 0.08 (0.07) |

## Power at a fixed frequency

| divider | corner | input | offset V | ratio | supply uW |
|---|---|---|---|---|---|
| jb_prescaler23 | TT 1.20 V 27 C | 8 GHz | 0.60 | 2 | 208 |
| jb_prescaler23 | TT 1.20 V 27 C | 8 GHz | 0.40 | 3 | 147 |
| jb_prescaler23 | TT 1.20 V 27 C | 2 GHz | 0.60 | 2 | 165 |
| kit dfrbp_1 divide-by-2 | TT 1.20 V 27 C | 2 GHz | 0.60 | 2 | 104 |
| jb_prescaler23 | SS 1.08 V 125 C | 5 GHz | 0.54 | 2 | 111 |
| jb_prescaler23 | SS 1.08 V 125 C | 5 GHz | 0.36 | 3 | 82 |
| jb_prescaler23 | SS 1.08 V 125 C | 2 GHz | 0.54 | 2 | 95 |
| kit dfrbp_1 divide-by-2 | SS 1.08 V 125 C | 2 GHz | 0.54 | 2 | 82 |

## Input sensitivity (TT 27 C)

Smallest clock amplitude that still divides (inverter load), offset held, at the middle of each mode's band, by bisection (6 steps) from 0.02 to 0.6 V.

| mode | offset V | input GHz | minimum amplitude V |
|---|---|---|---|
| /2 | 0.60 | 7.10 | 0.464 |
| /3 | 0.40 | 7.62 | 0.537 |

## Verilog model against the extracted cell

Same clock and mode sequence (/2 40 cycles, /3 45, /2 30, /3 30; the offset steps between the two levels in a quarter period), the model (`cells/jb_prescaler23/jb_prescaler23.v`, Icarus) started in the state that matches the first settled edges; rising edges of Q compared cycle by cycle after 20 settling cycles. The cell's run is the deck of `simulate` (last section): its load inverter carries 2 fF on its output, which the bench's does not.

| corner | clock | offsets /2 / /3 | cycles compared | rising edges | mismatches |
|---|---|---|---|---|---|
| TT 1.20 V 27 C | 8 GHz | 0.60 / 0.40 V | 124 | 49 | 0 |
| SS 1.08 V 125 C | 5 GHz | 0.54 / 0.36 V | 124 | 49 | 0 |

## Area

jb_prescaler23: 4.80 x 4.62 um = 22.2 um2 (cell boundary, 6 transistors, on our 4.62 um row with the isolated p-well). Paper: 10 x 7 um = 70 um2 active area. Kit divide-by-2 anchor: one sg13g2_dfrbp_1.

## Sizes

Clocked NMOS 0.80 um, clocked PMOS 1.20 um, data NMOS 0.80 um, data PMOS 1.20 um, all L = 0.13 um (the cell's defaults; `jetbias gen prescaler --param wckn=...` for others). The PMOS are 1.5x the NMOS so that the ratioed stages (data pull-up against clocked pull-down, and the dual) resolve either way as the clock level moves. A partial schematic sweep (9 width sets from 0.5 to 1.5 um, 2 fF load, 0.6 V amplitude, 4/8/12 GHz x 0.15-0.60 V) moved the /3 window but in none did one offset divide by 3 at all three frequencies; the defaults were kept. At 1.0 V clock amplitude the /2 window widens and the /3 window moves below 0 V offset (schematic, not tabulated here).

## Against the aims

- Extracted /2 fmax at TT 27 C: 9.70 GHz, 3.03x the kit-DFF divider's 3.20 GHz in the same bench (aim: 1.5x).
- Efficiency at /2 fmax: 45.0 GHz/mW (paper: 36.3 GHz/mW).
- TT 1.20 V 27 C: both modes divide from 5.70 to 9.70 GHz with the clock offset at 0.60 V (/2) or 0.40 V (/3).
- SS 1.08 V 125 C: both modes divide from 4.10 to 6.05 GHz with the clock offset at 0.54 V (/2) or 0.36 V (/3).
- The /3 window moves with frequency (see the map): a fixed shifted offset divides by 3 over one band only; the mode cell must set the shifted level for the band in use.

## Bench: the decks of one point

Every line of each deck ngspice runs, the netlists' folders left out. The two loads sit on two copies of the cell on one clock: XDUT1, whose Q drives the inverter XLOAD, and XDUT2, whose Q clocks XNEXT (the next jb_prescaler23 of a chain; its Q drives the inverter XLOADN), XDUT2 and XNEXT on their own supply and bias sources (VDD2, VBN2); a band holds with both loads when both copies pass. Other points differ in the frequency (VCK, .tran, the meas windows), the offset (VOFF), the mode N and the settling (the run's length: .tran and the meas windows); SS in the corner's models, temperature and supply; the sensitivity's runs in VCK's amplitude; the kit dividers' rows in the XDUT1 line and its netlist (kit_dividers.sp, MODE tied as the row states; the inverter load alone); the rows 'with R' in the netlist only (the same cell extracted with wire resistance).

A band point (TT 1.20 V 27 C, 8 GHz, /2 at 0.60 V), both loads:

```spice
* band method point
.lib cornerMOSlv.lib mos_tt
.temp 27
.include chk_jb_prescaler23.pex.spice
.include sg13g2_stdcell.spice
VDD vdd 0 1.2
VBN vbn 0 0.0
VOFF ckoff 0 0.6
VCK ck ckoff SIN(0 0.6 8000000000.0)
XDUT1 0 vdd 0 ck q vbn vdd chk_jb_prescaler23
XLOAD y q vdd 0 sg13g2_inv_1
XDUT2 0 vdd2 0 ck qc vbn2 vdd2 chk_jb_prescaler23
XNEXT 0 vdd2 0 qc qn vbn2 vdd2 chk_jb_prescaler23
XLOADN yn qn vdd2 0 sg13g2_inv_1
VDD2 vdd2 0 1.2
VBN2 vbn2 0 0.0
.tran 2.5000000000000003e-12 2.3250000000000003e-08
.control
run
meas tran iavg avg i(VDD) from=1.2500000000000001e-08 to=2.3250000000000003e-08
meas tran ibn avg i(VBN) from=1.2500000000000001e-08 to=2.3250000000000003e-08
wrdata out.txt v(q) v(y) v(qc)
.endc
.end
```

A point of the offset map and of the power table (TT 1.20 V 27 C, 8 GHz, 0.60 V; the inverter load alone, long enough for either ratio):

```spice
* band method point
.lib cornerMOSlv.lib mos_tt
.temp 27
.include chk_jb_prescaler23.pex.spice
.include sg13g2_stdcell.spice
VDD vdd 0 1.2
VBN vbn 0 0.0
VOFF ckoff 0 0.6
VCK ck ckoff SIN(0 0.6 8000000000.0)
XDUT1 0 vdd 0 ck q vbn vdd chk_jb_prescaler23
XLOAD y q vdd 0 sg13g2_inv_1
.tran 2.5000000000000003e-12 2.8625000000000003e-08
.control
run
meas tran iavg avg i(VDD) from=1.2500000000000001e-08 to=2.8625000000000003e-08
meas tran ibn avg i(VBN) from=1.2500000000000001e-08 to=2.8625000000000003e-08
wrdata out.txt v(q) v(y)
.endc
.end
```

The model comparison's run (TT 1.20 V 27 C, 8 GHz; the offset steps between 0.60 and 0.40 V):

```spice
* prescaler bench point
.lib cornerMOSlv.lib mos_tt
.temp 27
.include chk_jb_prescaler23.pex.spice
.include sg13g2_stdcell.spice
VDD vdd 0 1.2
VBN vbn 0 0.0
VOFF ckoff 0 PWL(0.000000e+00 0.6000 4.968750e-09 0.6000 5.000000e-09 0.4000 1.059375e-08 0.4000 1.062500e-08 0.6000 1.434375e-08 0.6000 1.437500e-08 0.4000 1.812500e-08 0.4000)
VCK ck ckoff SIN(0 0.6 8000000000.0)
XDUT 0 vdd 0 ck q vbn vdd chk_jb_prescaler23
XLOAD qb q vdd 0 sg13g2_inv_1
CLOAD qb 0 2f
.tran 2.5000000000000003e-12 1.8125000000000002e-08
.control
run
meas tran iavg avg i(VDD) from=2.5e-09 to=1.8125000000000002e-08
meas tran ibn avg i(VBN) from=2.5e-09 to=1.8125000000000002e-08
let ickabs = abs(i(VCK))
meas tran ick avg ickabs from=2.5e-09 to=1.8125000000000002e-08
wrdata out.txt v(qb)
.endc
.end
```

Regenerate with `make sim`.
