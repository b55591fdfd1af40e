# jb_prescaler23: divide-by-2/3 by clock offset, extracted

Magic extraction (`ext2spice`, coupling capacitances; the default, no resistance: the rows 'with R' add Magic's `extresist` wire resistances and show what they change) of the cell in its sign-off row; ngspice 45 with the kit's `.spiceinit` and `cornerMOSlv.lib`; VBN = 0 V, VNW = VDD = 1.2 V.
Clock: sine, amplitude 0.6 V, DC offset as stated. Output loaded by one kit sg13g2_inv_1 (+2 fF); the ratio is counted on the inverter's output over 20+ output periods after 20 input periods (exact to 1 %, period spread < 5 %). Power: supply (VDD) current including the load inverter, as the paper includes its first buffer; the clock source's power is not included.

## Offset windows (ratio against clock DC offset)

| corner | f GHz | 0.00 0.05 0.10 0.15 0.20 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 | /2 window V | /3 window V |
|---|---|---|---|---|
| TT 27 C | 3 | `...33222222222` | 0.25-0.65 | 0.15-0.20 |
| TT 27 C | 5 | `.....33.222222` | 0.40-0.65 | 0.25-0.30 |
| TT 27 C | 8 | `.......33.2222` | 0.50-0.65 | 0.35-0.40 |
| TT 27 C | 10 | `........3..222` | 0.55-0.65 | 0.40 |
| TT 27 C | 12 | `........33..22` | 0.60-0.65 | 0.40-0.45 |
| TT 27 C | 16 | `..............` | none | none |
| SS 125 C | 3 | `...33322222222` | 0.30-0.65 | 0.15-0.25 |
| SS 125 C | 5 | `......33322222` | 0.45-0.65 | 0.30-0.40 |
| SS 125 C | 8 | `........3..222` | 0.55-0.65 | 0.40 |
| SS 125 C | 10 | `..........3.2.` | 0.60 | 0.50 |
| SS 125 C | 12 | `..............` | none | none |
| SS 125 C | 16 | `..............` | none | none |

Each character is one offset from 0.00 V (left) to 0.65 V (right) in 0.05 V steps; `.` = no exact ratio (a false or irregular division).

## Frequency range, power and efficiency

fmin and fmax: the contiguous band at a fixed offset, coarse grid then 5 bisection steps per edge. Ours from 1 to 23 GHz; the kit dividers are the kit's schematic netlists (no parasitics, which favours them), the kit's from 0.5 to 5.3 GHz (fmin = grid bottom means it divides there too). The /3 offset is the one that divides by 3 at the most map frequencies.

| divider | corner | mode | fmin GHz | fmax GHz | power at fmax uW | GHz/mW |
|---|---|---|---|---|---|---|
| jb_prescaler23 (extracted) | TT 27 C | /2 at 0.60 V | 1.10 | 12.09 | 247 | 48.9 |
| jb_prescaler23 (extracted) | TT 27 C | /3 at 0.40 V | 6.02 | 11.99 | 188 | 63.7 |
| jb_prescaler23 (extracted with R) | TT 27 C | /2 at 0.60 V | 1.20 | 12.19 | 236 | 51.7 |
| jb_prescaler23 (extracted with R) | TT 27 C | /3 at 0.40 V | 5.92 | 12.60 | 185 | 68.1 |
| kit dfrbp_1, Q_N to D | TT 27 C | /2 at 0.60 V | 0.50 | 3.24 | 171 | 19.0 |
| kit 2 x dfrbp_1 + a21oi_1, MODE 0 | TT 27 C | /2 at 0.60 V | 0.50 | 2.71 | 291 | 9.3 |
| kit 2 x dfrbp_1 + a21oi_1, MODE 1 | TT 27 C | /3 at 0.60 V | 0.50 | 2.77 | 238 | 11.6 |
| jb_prescaler23 (extracted) | SS 125 C | /2 at 0.60 V | 1.00 | 10.01 | 192 | 52.0 |
| jb_prescaler23 (extracted) | SS 125 C | /3 at 0.40 V | 4.83 | 9.22 | 148 | 62.2 |
| kit dfrbp_1, Q_N to D | SS 125 C | /2 at 0.60 V | 0.50 | 2.58 | 135 | 19.1 |
| kit 2 x dfrbp_1 + a21oi_1, MODE 0 | SS 125 C | /2 at 0.60 V | 0.50 | 2.15 | 229 | 9.4 |
| kit 2 x dfrbp_1 + a21oi_1, MODE 1 | SS 125 C | /3 at 0.60 V | 0.50 | 2.19 | 186 | 11.8 |

Paper, Table III (0.13 um, measured, 12 dBm input): 6 to 17.1 GHz, 471 uW in /2, 444 uW in /3, 36.3 GHz/mW. Compared, never a threshold.

## Power at a fixed frequency

| divider | corner | input | offset V | ratio | supply uW |
|---|---|---|---|---|---|
| jb_prescaler23 | TT 27 C | 8 GHz | 0.60 | 2 | 221 |
| jb_prescaler23 | TT 27 C | 8 GHz | 0.40 | 3 | 160 |
| jb_prescaler23 | TT 27 C | 2 GHz | 0.60 | 2 | 168 |
| kit dfrbp_1 divide-by-2 | TT 27 C | 2 GHz | 0.60 | 2 | 107 |
| jb_prescaler23 | SS 125 C | 8 GHz | 0.60 | 2 | 183 |
| jb_prescaler23 | SS 125 C | 8 GHz | 0.40 | 3 | 142 |
| jb_prescaler23 | SS 125 C | 2 GHz | 0.60 | 2 | 134 |
| kit dfrbp_1 divide-by-2 | SS 125 C | 2 GHz | 0.60 | 2 | 106 |

## Input sensitivity (TT 27 C)

Smallest clock amplitude that still divides, offset held, by bisection (6 steps) from 0.02 to 0.6 V.

| mode | offset V | input GHz | minimum amplitude V |
|---|---|---|---|
| /2 | 0.60 | 10.00 | 0.546 |
| /3 | 0.40 | 10.00 | 0.555 |
| /2 | 0.60 | 6.05 | 0.364 |
| /3 | 0.40 | 6.00 | 0.437 |

## Verilog model against the extracted cell

Same clock and mode sequence (/2 40 cycles, /3 45, /2 30, /3 30; the offset steps between the two levels in a quarter period), the model (`cells/jb_prescaler23/jb_prescaler23.v`, Icarus) started in the state that matches the first settled edges; rising edges of Q compared cycle by cycle after 20 settling cycles.

| corner | clock | offsets /2 / /3 | cycles compared | rising edges | mismatches |
|---|---|---|---|---|---|
| TT 27 C | 8 GHz | 0.60 / 0.40 V | 124 | 49 | 0 |
| SS 125 C | 8 GHz | 0.60 / 0.40 V | 124 | 49 | 0 |

## Area

jb_prescaler23: 4.80 x 4.62 um = 22.2 um2 (cell boundary, 6 transistors, on our 4.62 um row with the isolated p-well). Paper: 10 x 7 um = 70 um2 active area. Kit divide-by-2 anchor: one sg13g2_dfrbp_1.

## Sizes

Clocked NMOS 0.80 um, clocked PMOS 1.20 um, data NMOS 0.80 um, data PMOS 1.20 um, all L = 0.13 um (the cell's defaults; `jetbias gen prescaler --param wckn=...` for others). The PMOS are 1.5x the NMOS so that the ratioed stages (data pull-up against clocked pull-down, and the dual) resolve either way as the clock level moves. A partial schematic sweep (9 width sets from 0.5 to 1.5 um, 2 fF load, 0.6 V amplitude, 4/8/12 GHz x 0.15-0.60 V) moved the /3 window but in none did one offset divide by 3 at all three frequencies; the defaults were kept. At 1.0 V clock amplitude the /2 window widens and the /3 window moves below 0 V offset (schematic, not tabulated here).

## Against the aims

- Extracted /2 fmax at TT 27 C: 12.09 GHz, 3.73x the kit-DFF divider's 3.24 GHz in the same bench (aim: 1.5x).
- Efficiency at /2 fmax: 48.9 GHz/mW (paper: 36.3 GHz/mW).
- TT 27 C: both modes divide from 6.02 to 11.99 GHz with the clock offset at 0.60 V (/2) or 0.40 V (/3).
- SS 125 C: both modes divide from 4.83 to 9.22 GHz with the clock offset at 0.60 V (/2) or 0.40 V (/3).
- The /3 window moves with frequency (see the map): a fixed shifted offset divides by 3 over one band only; the mode cell must set the shifted level for the band in use.

Regenerate with `make sim` (304 s here with 3 jobs).
