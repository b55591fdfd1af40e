# Temperature map: jb_prescaler23, fmin and fmax with and without forward body bias

Extracted cell (Magic, coupling C), ngspice 45, kit `cornerMOSlv.lib`, 1.2 V. Clock: ideal sine, amplitude 0.6 V, offset 0.60 V for /2 and 0.40 V for /3 (no mode cell in this bench). VBN is the NMOS body (isolated p-well); positive = forward bias. VNW = VDD. Load: one kit sg13g2_inv_1.
A band is the contiguous range where the counted ratio is exact; grid 1 to 23 GHz, 5 bisection steps per edge. `*` = the band reaches the grid's end (the true edge lies beyond). P: supply power including the load inverter. I(VBN): current drawn from the bias source.

| corner | T C | VBN V | /2 fmin | /2 fmax | /3 fmin | /3 fmax | both modes GHz | P at /2 fmax uW | I(VBN) at /2 fmax uA |
|---|---|---|---|---|---|---|---|---|---|
| TT | -40 | -0.30 | 1.08 | 9.15 | 4.60 | 8.71 | 4.60-8.71 | 204 | 0.007 |
| TT | -40 | 0.00 | 1.09 | 11.32 | 5.41 | 11.80 | 5.41-11.32 | 241 | 0.004 |
| TT | -40 | 0.15 | 1.07 | 11.99 | 5.92 | 10.43 | 5.92-10.43 | 255 | 0.002 |
| TT | -40 | 0.30 | 1.08 | 6.22 | 6.54 | 13.02 | - | 229 | 0.003 |
| TT | 27 | -0.30 | 1.11 | 10.18 | 5.20 | 10.35 | 5.20-10.18 | 220 | 0.001 |
| TT | 27 | 0.00 | 1.10 | 12.09 | 6.02 | 11.99 | 6.02-11.99 | 247 | 0.000 |
| TT | 27 | 0.15 | 1.13 | 12.91 | 6.59 | 11.99 | 6.59-11.99 | 257 | -0.004 |
| TT | 27 | 0.30 | 1.37 | 13.67 | - | - | - | 266 | 0.001 |
| TT | 125 | -0.30 | 1.35 | 11.70 | 6.12 | 11.14 | 6.12-11.14 | 234 | 0.001 |
| TT | 125 | 0.00 | 1.34 | 12.39 | 9.53 | 11.70 | 9.53-11.70 | 248 | 0.003 |
| TT | 125 | 0.15 | 1.42 | 12.60 | 10.26 | 11.89 | 10.26-11.89 | 256 | 0.001 |
| TT | 125 | 0.30 | 1.64 | 12.81 | 9.93 | 11.89 | 9.93-11.89 | 264 | 0.001 |
| TT | 150 | -0.30 | 1.43 | 11.42 | 6.27 | 11.23 | 6.27-11.23 | 235 | -0.000 |
| TT | 150 | 0.00 | 1.43 | 12.09 | 7.89 | 11.70 | 7.89-11.70 | 249 | 0.000 |
| TT | 150 | 0.15 | 1.52 | 12.39 | 9.69 | 11.23 | 9.69-11.23 | 256 | 0.003 |
| TT | 150 | 0.30 | 1.72 | 12.60 | - | - | - | 265 | 0.003 |
| SS | -40 | -0.30 | 1.00* | 6.81 | 3.26 | 5.92 | 3.26-5.92 | 153 | 0.001 |
| SS | -40 | 0.00 | 1.00* | 8.02 | 3.87 | 7.52 | 3.87-7.52 | 179 | 0.007 |
| SS | -40 | 0.15 | 1.00* | 8.85 | 4.23 | 8.71 | 4.23-8.71 | 194 | 0.009 |
| SS | -40 | 0.30 | 1.00* | 9.77 | 4.67 | 10.35 | 4.67-9.77 | 210 | 0.004 |
| SS | 27 | -0.30 | 1.00* | 7.27 | 3.65 | 7.04 | 3.65-7.04 | 161 | 0.006 |
| SS | 27 | 0.00 | 1.00* | 8.57 | 4.27 | 9.30 | 4.27-8.57 | 186 | 0.003 |
| SS | 27 | 0.15 | 1.00* | 9.38 | 4.63 | 6.17 | 4.63-6.17 | 199 | 0.006 |
| SS | 27 | 0.30 | 1.00* | 10.18 | 5.07 | 10.10 | 5.07-10.10 | 208 | 0.001 |
| SS | 125 | -0.30 | 1.00* | 7.96 | 4.99 | 8.71 | 4.99-7.96 | 173 | 0.000 |
| SS | 125 | 0.00 | 1.00* | 10.01 | 4.83 | 9.22 | 4.83-9.22 | 192 | 0.003 |
| SS | 125 | 0.15 | 1.00* | 10.26 | 6.70 | 9.45 | 6.70-9.45 | 199 | 0.003 |
| SS | 125 | 0.30 | 1.02 | 10.43 | - | - | - | 206 | 0.004 |
| SS | 150 | -0.30 | 1.03 | 8.78 | 5.41 | 8.71 | 5.41-8.71 | 181 | 0.001 |
| SS | 150 | 0.00 | 1.02 | 9.85 | 4.99 | 9.22 | 4.99-9.22 | 193 | 0.001 |
| SS | 150 | 0.15 | 1.02 | 10.10 | 7.83 | 9.38 | 7.83-9.38 | 199 | 0.000 |
| SS | 150 | 0.30 | 1.09 | 10.26 | 6.17 | 6.43 | 6.17-6.43 | 206 | 0.006 |

## Guaranteed division range per temperature

Both modes must divide. Without bias (VBN = 0 V) the band is the intersection over the corners. With bias, each corner (a property of the die, so trimmed once per die and temperature) takes the VBN that gives it the widest both-modes band, and the guaranteed band is the intersection of those.

| T C | all corners, VBN 0 V | TT: bias, band GHz | SS: bias, band GHz | guaranteed with bias GHz |
|---|---|---|---|---|
| -40 | 5.41-7.52 | +0.00 V, 5.41-11.32 | +0.30 V, 4.67-9.77 | 5.41-9.77 |
| 27 | 6.02-8.57 | +0.00 V, 6.02-11.99 | +0.00 V, 4.27-8.57 | 6.02-8.57 |
| 125 | none | -0.30 V, 6.12-11.14 | +0.00 V, 4.83-9.22 | 6.12-9.22 |
| 150 | 7.89-9.22 | -0.30 V, 6.27-11.23 | +0.00 V, 4.99-9.22 | 6.27-9.22 |

Regenerate: `make tempmap` (381 s, 1448 simulations, 3 jobs here). CI regenerates TT at 150 C (every bias, both modes) and compares each band edge with this table within 2% (`make tempmap-check`).

![fmin and fmax against temperature](tempmap.png)
