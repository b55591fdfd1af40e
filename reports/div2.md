# Divide-by-2: our Moebius cell beside the kit's flip-flop

Sine clock 0.6 V +- 0.6 V, 1.2 V supply, 2 fF on the output; a point passes when 20+ output periods
are exactly 2 input periods (1 %) with under 5 % spread. fmax by bisection (7 steps) from 0.5 to 20 GHz.
Supply power only: the clock source's power is not included. VBN = 0 V (no body bias).

| circuit | corner | fmax GHz | power at fmax uW | GHz/mW | power at 2 GHz uW |
|---|---|---|---|---|---|
| jb_mobius_div2, extracted (Magic, coupling C) | mos_tt 27 C | 4.60 | 44.3 | 103.8 | 27.1 |
| jb_mobius_div2, extracted (Magic, coupling C) | mos_ss 125 C | 3.55 | 34.6 | 102.6 | 26.3 |
| jb_mobius_div2, hand CDL (no parasitics) | mos_tt 27 C | 5.16 | 36.9 | 139.8 | 19.6 |
| jb_mobius_div2, hand CDL (no parasitics) | mos_ss 125 C | 4.34 | 31.2 | 139.3 | 19.4 |
| kit sg13g2_dfrbp_1, Q_N to D (kit netlist, no parasitics) | mos_tt 27 C | 3.35 | 162.7 | 20.6 | 98.6 |
| kit sg13g2_dfrbp_1, Q_N to D (kit netlist, no parasitics) | mos_ss 125 C | 2.66 | 128.0 | 20.8 | 97.3 |

Paper (0.13 um, measured, ETSPC prescaler in divide-by-2): 17.1 GHz, 471 uW, 36.3 GHz/mW.
Our figure is a simulation of a plain TSPC divide-by-2 cell; the paper's prescaler is jb_prescaler23 (`reports/prescaler23.md`).
