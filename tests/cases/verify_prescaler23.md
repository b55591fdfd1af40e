# jb_prescaler23: divide-by-2/3 by clock offset, extracted (made-up figures)

Made-up figures in the format of reports/prescaler23.md, for the reading tests of tests/verify/verify.py (tests/test_verify.py); no figure here was measured.
VBN = 0 V, VNW = VDD, the corner's supply (TT 1.20 V 27 C, SS 1.08 V 125 C).
Clock: sine, amplitude 0.6 V, DC offset as stated. A point passes when each of 40 output periods after 100 input periods lasts N input periods within 1%, judged on Q itself with hysteresis (low below 0.25 VDD, high above 0.75 VDD; a mid-rail level is no transition) and through the load. Loads: one kit sg13g2_inv_1 on Q (no added capacitance; its output must pass 0.1 VDD and 0.9 VDD in every output period), and, for the bands, also the next jb_prescaler23 of a chain clocked by Q (the load jb_div45 presents; judged on Q). Power: supply (VDD) current of the cell and its inverter load.

## Frequency range, power and efficiency

fmin and fmax: the longest run of passing points at a fixed offset on a 0.05 GHz grid with every point inside checked. Ours with both loads from 1 to 16 GHz; the kit dividers with the inverter, from 0.5 to 6 GHz. `*` = the band reaches the grid's end (it divides there too).

| divider | corner | mode | fmin GHz | fmax GHz | power at fmax uW | GHz/mW |
|---|---|---|---|---|---|---|
| jb_prescaler23 (extracted) | TT 1.20 V 27 C | /2 at 0.60 V | 1.15 | 10.55 | 222 | 47.6 |
| jb_prescaler23 (extracted) | TT 1.20 V 27 C | /3 at 0.40 V | 5.85 | 10.30 | 164 | 62.7 |
| jb_prescaler23 (extracted with R) | TT 1.20 V 27 C | /2 at 0.60 V | 1.25 | 5.95 | 199 | 30.0 |
| kit dfrbp_1, Q_N to D | TT 1.20 V 27 C | /2 at 0.60 V | 0.50* | 3.20 | 164 | 19.5 |
| kit 2 x dfrbp_1 + a21oi_1, MODE 0 | TT 1.20 V 27 C | /2 at 0.60 V | 0.50* | 2.70 | 286 | 9.4 |
| jb_prescaler23 (extracted) | SS 1.08 V 125 C | /2 at 0.60 V | 4.20 | 7.50 | 150 | 50.0 |
| jb_prescaler23 (extracted) | SS 1.08 V 125 C | /3 at 0.35 V | 4.65 | 7.05 | 120 | 58.8 |
| kit dfrbp_1, Q_N to D | SS 1.08 V 125 C | /2 at 0.60 V | 0.50* | 2.20 | 110 | 20.0 |

### How the bands depend on the load and on settling

The band above holds with both loads; here each load alone, the islands and the band with the settling doubled (200 input periods).

| corner | mode | inverter load GHz | chain load GHz | islands (both loads) | both, settling doubled GHz |
|---|---|---|---|---|---|
| TT 1.20 V 27 C | /2 at 0.60 V | 1.15-11.30 | 1.05-10.55 | 5.00 | 1.15-10.55 |
| TT 1.20 V 27 C | /3 at 0.40 V | 5.70-11.60 | 5.85-10.30 | - | 5.85-10.30 |
| SS 1.08 V 125 C | /2 at 0.60 V | 1.00-8.25 | 4.20-7.50 | 1.00-3.50 | 4.20-7.50 |
| SS 1.08 V 125 C | /3 at 0.35 V | 4.55-7.70 | 4.65-7.05 | - | 4.65-7.05 |

### How the bands depend on the judgment

Each headline band (both loads) under this judgment and under a looser one, and the levels Q reaches inside the band.

| corner | mode | band GHz | looser judgment GHz | lowest high level of Q V (VDD) | highest low level of Q V (VDD) |
|---|---|---|---|---|---|
| TT 1.20 V 27 C | /2 at 0.60 V | 1.15-10.55 | 1.15-10.70 | 0.98 (0.82) | 0.17 (0.14) |
| TT 1.20 V 27 C | /3 at 0.40 V | 5.85-10.30 | 5.80-10.40 | 1.01 (0.84) | 0.21 (0.18) |
| SS 1.08 V 125 C | /2 at 0.60 V | 4.20-7.50 | 4.10-7.60 | 0.88 (0.81) | 0.16 (0.15) |
| SS 1.08 V 125 C | /3 at 0.35 V | 4.65-7.05 | 4.60-7.15 | 0.90 (0.83) | 0.19 (0.18) |

## Power at a fixed frequency

| divider | corner | input | offset V | ratio | supply uW |
|---|---|---|---|---|---|
| jb_prescaler23 | TT 1.20 V 27 C | 8 GHz | 0.60 | 2 | 208 |
| jb_prescaler23 | TT 1.20 V 27 C | 8 GHz | 0.40 | 3 | 147 |
| kit dfrbp_1 divide-by-2 | TT 1.20 V 27 C | 2 GHz | 0.60 | 2 | 104 |
| jb_prescaler23 | SS 1.08 V 125 C | 8 GHz | 0.60 | 2 | 140 |
