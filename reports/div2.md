# Divide-by-2: our Moebius cell beside the kit's flip-flop

Band method of `sim/prescaler.py`: sine clock of 0.6 V amplitude on VDD/2 (0.60 V at 1.20 V, 0.54 V at 1.08 V), the corner's supply (`sim/corners.py`: TT 1.20 V 27 C, SS 1.08 V 125 C). A point passes when each of 40 output periods after 100 input periods lasts N input periods within 1%, judged on Q with hysteresis (low below 0.25 VDD, high above 0.75 VDD; a level in between is no transition) and at the output of the load inverter (a kit sg13g2_inv_1 on Q, no added capacitance), which must pass 0.1 VDD and 0.9 VDD in every output period. A band is the longest run of passing points on a 0.05 GHz grid from 0.5 to 8 GHz with every point inside simulated (a 0.25 GHz grid finds the passing runs, then every 0.05 GHz point from one coarse step below to one above each run); `*`: the band reaches the grid's end. Supply power of the cell and the load inverter; the clock source's power is not included. VBN = 0 V (no body bias).

| circuit | corner | fmin GHz | fmax GHz | power at fmax uW | GHz/mW | power at 2 GHz uW |
|---|---|---|---|---|---|---|
| jb_mobius_div2, extracted (Magic, coupling C) | TT 1.20 V 27 C | 0.50* | 2.80 | 42.0 | 66.6 | 31.7 |
| jb_mobius_div2, extracted (Magic, coupling C) | SS 1.08 V 125 C | 0.50* | 2.30 | 24.9 | 92.3 | 23.4 |
| jb_mobius_div2, hand CDL (no parasitics) | TT 1.20 V 27 C | 0.50* | 4.05 | 41.8 | 96.9 | 24.8 |
| jb_mobius_div2, hand CDL (no parasitics) | SS 1.08 V 125 C | 0.50* | 2.70 | 22.5 | 119.8 | 19.0 |
| kit sg13g2_dfrbp_1, Q_N to D (kit netlist, no parasitics) | TT 1.20 V 27 C | 0.50* | 3.20 | 164.4 | 19.5 | 103.9 |
| kit sg13g2_dfrbp_1, Q_N to D (kit netlist, no parasitics) | SS 1.08 V 125 C | 0.50* | 2.00 | 81.8 | 24.5 | 81.8 |

Paper (0.13 um, measured, ETSPC prescaler in divide-by-2): 17.1 GHz, 471 uW, 36.3 GHz/mW.
Our figure is a simulation of a plain TSPC divide-by-2 cell; the paper's prescaler is jb_prescaler23 (`reports/prescaler23.md`).

## Bench: the decks of one point

Every line of the deck ngspice runs for the row 'jb_mobius_div2, extracted (Magic, coupling C)', the netlists' folders left out. The other rows differ in the XDUT1 line and its netlist (the hand CDL; the kit's sg13g2_dfrbp_1 with D and Q_N on q, Q on qx, RESET_B on VDD); the other points in the frequency (VCK, .tran, the meas windows); SS in the corner's models, temperature, supply and offset (VOFF).

TT 1.20 V 27 C, 2 GHz (the run of the power at 2 GHz):

```spice
* band method point
.lib cornerMOSlv.lib mos_tt
.temp 27
.include chk_jb_mobius_div2.pex.spice
.include sg13g2_stdcell.spice
VDD vdd 0 1.2
VBN vbn 0 0.0
VOFF ckoff 0 0.6
VCK ck ckoff SIN(0 0.6 2000000000.0)
XDUT1 0 vdd 0 ck q vbn vdd chk_jb_mobius_div2
XLOAD y q vdd 0 sg13g2_inv_1
.tran 1.0000000000000001e-11 9.300000000000001e-08
.control
run
meas tran iavg avg i(VDD) from=5.0000000000000004e-08 to=9.300000000000001e-08
meas tran ibn avg i(VBN) from=5.0000000000000004e-08 to=9.300000000000001e-08
wrdata out.txt v(q) v(y)
.endc
.end
```

Regenerate with `make div2`.
