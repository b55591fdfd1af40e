# Divide-by-4/5 and 8/9 around the IMP prescaler: where the clock-offset modulus holds

Regenerate: `make chain` (`sim/chain.py study`; cells Magic-extracted from the signed-off GDS, ngspice with the kit's models). Corners of the table (sim/corners.py): TT 1.20 V 27 C, SS 1.08 V 125 C. Input sine 0.8 V amplitude into the shifter (0.63 V at CKP); the shifter's levels VDD/2 (MC = 0 path) and VDD/3, as jb_clkmode's divider sets them (TT 0.60 / 0.40 V, SS 0.54 / 0.36 V); one inverter pair of delay in the mode path. The chain's output carries one kit sg13g2_inv_1. A point passes when each of 40 output periods after 100 input periods lasts N input periods within 1%, judged on the chain's output with hysteresis (low below 0.25 VDD, high above 0.75 VDD; a level in between is no transition) and at the output of that inverter, which must pass 0.1 VDD and 0.9 VDD in every output period. A chain works at a frequency when it divides N with MC = 0 and N + 1 with MC = 1. A band is the longest run of points where the chain works on a 0.05 GHz grid from 3 to 9 GHz with every point inside simulated (a 0.25 GHz grid finds the passing runs, then every 0.05 GHz point from one coarse step below to one above each run); `*`: the band reaches the grid's end. The tables give the counted ratios on the coarse grid ('-': no clean ratio).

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
| -1.50 | 2, 2, 2, 2 | 1.99, 2, 2, 2 | 2.05, 2, 2, 2 |
| -1.25 | 2.01, 2, 2, 2 | 2.26, 1.8, 2, 2 | 3.06, 2, 2, 2 |
| -1.00 | 2.06, 2, 2, 2 | 3.06, 2, 2, 2 | 3.05, 2.01, 2, 2 |
| -0.75 | 2.06, 2, 2, 2 | 3.06, 2, 2, 2 | 3.06, 2, 2, 2 |
| -0.50 | 2.08, 2, 2, 2 | 3.08, 2, 2, 2 | 3.09, 1.98, 2, 2 |
| -0.25 | 2.14, 1.91, 2, 2 | 3.04, 2, 2, 2 | 3.04, 2, 2, 2 |
| +0.00 | 3, 2, 2, 2 | 2.99, 2.01, 2, 2 | 2.95, 2.05, 2, 2 |
| +0.25 | 3, 2, 2, 2 | 3, 2, 2, 2 | 2.95, 2.05, 2, 2 |
| +0.50 | 3, 2, 2, 2 | 3.01, 1.99, 2, 2 | 2.95, 2.05, 2, 2 |
| +0.75 | 1.99, 2.01, 2, 2 | 1.94, 2.26, 1.8, 2 | 1.94, 3.06, 2, 2 |
| +1.00 | 1.94, 2.06, 2, 2 | 1.94, 3.06, 2, 2 | 1.94, 3.05, 2.01, 2 |
| +1.25 | 1.94, 2.06, 2, 2 | 1.94, 3.06, 2, 2 | 1.94, 3.06, 2, 2 |
| +1.50 | 1.92, 2.08, 2, 2 | 1.92, 3.08, 2, 2 | 1.92, 3.09, 1.98, 2 |

484 chain simulations; run time 6988 s with 2 ngspice jobs.
