# Divide-by-2: our Moebius cell beside the kit's flip-flop

Band method of `sim/prescaler.py`: sine clock 0.6 V +- 0.6 V, 1.2 V supply, one kit sg13g2_inv_1 on the output (no added capacitance); a point passes when each of 40 output periods after 100 input periods lasts 2 input periods within 5%, on the output with hysteresis and at the inverter's output. fmin/fmax: the longest passing run on a 0.25 GHz grid from 0.5 to 8 GHz, every point checked, edges on a 0.05 GHz grid (`*`: the grid's end). Supply power of the cell and the load inverter; the clock source's power is not included. VBN = 0 V (no body bias).

| circuit | corner | fmin GHz | fmax GHz | power at fmax uW | GHz/mW | power at 2 GHz uW |
|---|---|---|---|---|---|---|
| jb_mobius_div2, extracted (Magic, coupling C) | TT 27 C | 0.50* | 2.80 | 42.0 | 66.6 | 31.7 |
| jb_mobius_div2, extracted (Magic, coupling C) | SS 125 C | 0.50* | 2.80 | 37.0 | 75.7 | 30.8 |
| jb_mobius_div2, hand CDL (no parasitics) | TT 27 C | 0.50* | 4.25 | 42.6 | 99.7 | 24.8 |
| jb_mobius_div2, hand CDL (no parasitics) | SS 125 C | 0.50* | 3.40 | 34.4 | 98.9 | 24.2 |
| kit sg13g2_dfrbp_1, Q_N to D (kit netlist, no parasitics) | TT 27 C | 0.50* | 3.20 | 164.4 | 19.5 | 103.9 |
| kit sg13g2_dfrbp_1, Q_N to D (kit netlist, no parasitics) | SS 125 C | 0.50* | 2.55 | 129.6 | 19.7 | 102.5 |

Paper (0.13 um, measured, ETSPC prescaler in divide-by-2): 17.1 GHz, 471 uW, 36.3 GHz/mW.
Our figure is a simulation of a plain TSPC divide-by-2 cell; the paper's prescaler is jb_prescaler23 (`reports/prescaler23.md`).

Regenerate with `make div2`.
