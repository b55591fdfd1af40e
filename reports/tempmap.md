# Temperature map: jb_prescaler23, fmin and fmax with and without forward body bias

Extracted cell (Magic, coupling C), ngspice 45, kit `cornerMOSlv.lib`. Corners of the table (`sim/corners.py`): TT 1.20 V 27 C, SS 1.08 V 125 C; the map runs each corner's models and supply (TT 1.20 V, SS 1.08 V) at every temperature it lists. Clock: ideal sine, amplitude 0.6 V, offset VDD/2 for /2 and VDD/3 for /3 (jb_clkmode's levels; no mode cell in this bench): TT 0.60 / 0.40 V, SS 0.54 / 0.36 V. VBN is the NMOS body (isolated p-well); positive = forward bias. VNW = VDD.
A point passes when each of 40 output periods after 100 input periods lasts N input periods within 1%, judged on Q with hysteresis (low below 0.25 VDD, high above 0.75 VDD; a level in between is no transition) and at the output of the load inverter (a kit sg13g2_inv_1 on Q, no added capacitance), which must pass 0.1 VDD and 0.9 VDD in every output period. Two loads: the inverter, and the next jb_prescaler23 of a chain clocked by Q (judged on Q). fmin/fmax: the band with both loads. A band is the longest run of passing points on a 0.05 GHz grid from 1 to 16 GHz with every point inside simulated (a 0.25 GHz grid finds the passing runs, then every 0.05 GHz point from one coarse step below to one above each run); `*`: the band reaches the grid's end. The per-load columns show how far the edges move between the loads; islands: other passing runs (not part of the band). P: supply power of the cell and its inverter load at the /2 fmax. I(VBN): current drawn from the bias source there.

| corner | T C | VBN V | /2 fmin | /2 fmax | /3 fmin | /3 fmax | both modes GHz | /2 inv / chain load | /3 inv / chain load | islands | P at /2 fmax uW | I(VBN) at /2 fmax uA |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| TT | -40 | -0.30 | 1.10 | 4.20 | 4.60 | 6.10 | - | 1.10-8.40 / 1.05-4.20 | 4.35-7.10 / 4.60-6.10 | /2 5.20-7.40 | 174 | 0.001 |
| TT | -40 | 0.00 | 1.10 | 4.60 | 5.25 | 9.25 | - | 1.10-10.15 / 1.00-4.60 | 5.15-10.95 / 5.25-9.25 | /2 5.55-8.60 | 190 | 0.001 |
| TT | -40 | 0.15 | 5.70 | 9.60 | 5.65 | 10.50 | 5.70-9.60 | 1.10-11.30 / 5.70-9.60 | 5.60-11.90 / 5.65-10.50 | /2 1.10-4.80 | 222 | 0.001 |
| TT | -40 | 0.30 | 5.85 | 10.65 | 6.20 | 11.25 | 6.20-10.65 | 1.10-12.25 / 5.85-10.65 | 6.15-12.30 / 6.20-11.25 | /2 1.10-5.00 | 240 | 0.001 |
| TT | 27 | -0.30 | 1.15 | 4.20 | 4.95 | 8.80 | - | 1.15-9.30 / 1.05-4.20 | 4.90-9.90 / 4.95-8.80 | /2 5.00-7.90 | 175 | 0.001 |
| TT | 27 | 0.00 | 5.20 | 9.70 | 5.70 | 10.20 | 5.70-9.70 | 1.15-11.10 / 5.20-9.70 | 5.70-11.30 / 5.70-10.20 | /2 1.15-4.50 | 216 | 0.001 |
| TT | 27 | 0.15 | 5.35 | 10.15 | 6.15 | 10.35 | 6.15-10.15 | 1.15-11.40 / 5.35-10.15 | 6.15-11.55 / 5.85-10.35 | /2 1.15-4.70 | 228 | 0.004 |
| TT | 27 | 0.30 | 5.40 | 10.40 | 7.55 | 9.35 | 7.55-9.35 | 1.25-11.60 / 5.40-10.40 | 6.75-11.65 / 7.55-9.35 | /2 1.25-4.85; /3 6.75-6.95; /3 10.55-10.55 | 241 | 0.001 |
| TT | 125 | -0.30 | 4.50 | 9.15 | 5.65 | 9.20 | 5.65-9.15 | 1.35-10.10 / 4.50-9.15 | 5.65-10.30 / 5.40-9.20 | /2 1.35-4.10 | 201 | 0.001 |
| TT | 125 | 0.00 | 4.65 | 9.50 | 9.05 | 9.75 | 9.05-9.50 | 1.35-10.40 / 4.65-9.50 | 8.35-10.80 / 9.05-9.75 | /2 1.35-4.35; /3 6.45-7.00 | 218 | 0.001 |
| TT | 125 | 0.15 | 4.65 | 9.60 | 10.00 | 10.05 | - | 1.40-10.50 / 4.65-9.60 | 9.75-10.85 / 10.00-10.05 | /2 1.40-4.40 | 227 | 0.001 |
| TT | 125 | 0.30 | 4.60 | 9.45 | - | - | - | 1.50-10.55 / 4.60-9.45 | 10.70-11.15 / 10.60-10.65 | /2 1.50-4.50 | 236 | 0.001 |
| TT | 150 | -0.30 | 4.35 | 9.20 | 5.90 | 9.10 | 5.90-9.10 | 1.45-9.95 / 4.35-9.20 | 5.90-10.05 / 5.80-9.10 | /2 1.45-4.05 | 204 | 0.002 |
| TT | 150 | 0.00 | 4.40 | 9.40 | 9.15 | 9.65 | 9.15-9.40 | 1.45-10.25 / 4.40-9.40 | 8.90-10.65 / 9.15-9.65 | /2 1.45-4.15 | 219 | 0.002 |
| TT | 150 | 0.15 | 4.40 | 9.40 | 9.95 | 10.00 | - | 1.50-10.30 / 4.40-9.40 | 9.75-10.75 / 9.95-10.00 | /2 1.50-4.30 | 227 | 0.002 |
| TT | 150 | 0.30 | 1.60 | 9.15 | - | - | - | 1.60-10.30 / 1.35-9.15 | 10.60-11.05 / 10.55-10.55 | - | 235 | 0.005 |
| SS | -40 | -0.30 | 3.10 | 4.60 | 2.70 | 3.95 | 3.10-3.95 | 1.00-5.20 / 3.10-4.60 | 2.50-4.45 / 2.70-3.95 | /2 1.00-2.35; /3 2.50-2.60 | 92 | 0.002 |
| SS | -40 | 0.00 | 3.40 | 5.35 | 3.05 | 5.05 | 3.40-5.05 | 1.00-6.20 / 3.40-5.35 | 3.00-5.95 / 3.05-5.05 | /2 1.00-2.60 | 106 | 0.001 |
| SS | -40 | 0.15 | 3.55 | 5.95 | 3.35 | 5.95 | 3.55-5.95 | 1.00-6.85 / 3.55-5.95 | 3.35-7.90 / 3.30-5.95 | /2 1.00-2.75 | 115 | 0.003 |
| SS | -40 | 0.30 | 3.70 | 6.55 | 3.70 | 6.90 | 3.70-6.55 | 1.00-7.60 / 3.70-6.55 | 3.70-8.20 / 3.65-6.90 | /2 1.00-2.90; /3 7.10-7.20 | 124 | 0.001 |
| SS | 27 | -0.30 | 3.05 | 4.90 | 2.90 | 4.80 | 3.05-4.80 | 1.00-5.65 / 3.05-4.90 | 2.85-5.55 / 2.90-4.80 | /2 1.00-2.40 | 97 | 0.002 |
| SS | 27 | 0.00 | 3.30 | 5.85 | 3.40 | 6.20 | 3.40-5.85 | 1.00-6.75 / 3.30-5.85 | 3.40-7.40 / 3.35-6.20 | /2 1.00-2.60; /3 6.35-6.35; /3 6.55-6.60 | 110 | 0.002 |
| SS | 27 | 0.15 | 3.45 | 6.25 | 3.70 | 6.60 | 3.70-6.25 | 1.00-7.35 / 3.45-6.25 | 3.70-7.55 / 3.65-6.60 | /2 1.00-2.75 | 118 | 0.001 |
| SS | 27 | 0.30 | 3.55 | 6.55 | 4.25 | 6.70 | 4.25-6.55 | 1.00-7.80 / 3.55-6.55 | 4.10-7.60 / 4.25-6.70 | /2 1.00-2.90; /3 7.10-7.15 | 125 | 0.001 |
| SS | 125 | -0.30 | 2.90 | 5.45 | 3.35 | 6.10 | 3.35-5.45 | 1.00-6.40 / 2.90-5.45 | 3.35-6.90 / 3.35-6.10 | /2 1.00-2.40 | 102 | 0.002 |
| SS | 125 | 0.00 | 3.05 | 6.05 | 4.10 | 6.30 | 4.10-6.05 | 1.00-6.95 / 3.05-6.05 | 3.90-7.15 / 4.10-6.30 | /2 1.00-2.60 | 114 | 0.002 |
| SS | 125 | 0.15 | 3.15 | 6.20 | 4.90 | 6.30 | 4.90-6.20 | 1.00-7.15 / 3.15-6.20 | 4.80-7.20 / 4.90-6.30 | /2 1.00-2.75 | 120 | 0.001 |
| SS | 125 | 0.30 | 3.20 | 6.35 | - | - | - | 1.00-7.25 / 3.20-6.35 | - / - | /2 1.00-2.90 | 126 | 0.001 |
| SS | 150 | -0.30 | 2.80 | 5.60 | 3.55 | 6.15 | 3.55-5.60 | 1.00-6.55 / 2.80-5.60 | 3.50-6.85 / 3.55-6.15 | /2 1.00-2.40 | 104 | 0.001 |
| SS | 150 | 0.00 | 3.00 | 6.05 | 4.45 | 6.20 | 4.45-6.05 | 1.00-6.90 / 3.00-6.05 | 4.05-7.10 / 4.45-6.20 | /2 1.00-2.60; /3 4.10-4.10 | 115 | 0.002 |
| SS | 150 | 0.15 | 3.05 | 6.20 | - | - | - | 1.00-7.05 / 3.05-6.20 | 6.85-7.25 / - | /2 1.00-2.75 | 121 | 0.001 |
| SS | 150 | 0.30 | 3.15 | 6.35 | - | - | - | 1.00-7.15 / 3.15-6.35 | 5.00-5.00 / - | /2 1.00-2.90 | 127 | 0.006 |

## Guaranteed division range per temperature

Both modes must divide. Without bias (VBN = 0 V) the band is the intersection over the corners. With bias, each corner (a property of the die, so trimmed once per die and temperature) takes the VBN that gives it the widest both-modes band, and the guaranteed band is the intersection of those.

| T C | all corners, VBN 0 V | TT: bias, band GHz | SS: bias, band GHz | guaranteed with bias GHz |
|---|---|---|---|---|
| -40 | none | +0.30 V, 6.20-10.65 | +0.30 V, 3.70-6.55 | 6.20-6.55 |
| 27 | 5.70-5.85 | +0.00 V, 5.70-9.70 | +0.00 V, 3.40-5.85 | 5.70-5.85 |
| 125 | none | -0.30 V, 5.65-9.15 | -0.30 V, 3.35-5.45 | none |
| 150 | none | -0.30 V, 5.90-9.10 | -0.30 V, 3.55-5.60 | none |

## Bench: the decks of one point

Every line of the deck ngspice runs, the netlist's folder left out. The two loads sit on two copies of the cell on one clock: XDUT1, whose Q drives the inverter XLOAD, and XDUT2, whose Q clocks XNEXT (the next jb_prescaler23 of a chain; its Q drives the inverter XLOADN), XDUT2 and XNEXT on their own supply and bias sources (VDD2, VBN2, at VDD's and VBN's values); a band holds with both loads when both copies pass. The other points differ in the temperature (.temp), the bias (VBN, VBN2), the frequency (VCK, .tran, the meas windows), the mode (VOFF, the run's length: .tran and the meas windows); SS in the corner's models and supply (VDD, VDD2) and its offsets.

TT 1.20 V 27 C, VBN +0.30 V, /2 at 0.60 V, 8 GHz:

```spice
* band method point
.lib cornerMOSlv.lib mos_tt
.temp 27
.include chk_jb_prescaler23.pex.spice
.include sg13g2_stdcell.spice
VDD vdd 0 1.2
VBN vbn 0 0.3
VOFF ckoff 0 0.6
VCK ck ckoff SIN(0 0.6 8000000000.0)
XDUT1 0 vdd 0 ck q vbn vdd chk_jb_prescaler23
XLOAD y q vdd 0 sg13g2_inv_1
XDUT2 0 vdd2 0 ck qc vbn2 vdd2 chk_jb_prescaler23
XNEXT 0 vdd2 0 qc qn vbn2 vdd2 chk_jb_prescaler23
XLOADN yn qn vdd2 0 sg13g2_inv_1
VDD2 vdd2 0 1.2
VBN2 vbn2 0 0.3
.tran 2.5000000000000003e-12 2.3250000000000003e-08
.control
run
meas tran iavg avg i(VDD) from=1.2500000000000001e-08 to=2.3250000000000003e-08
meas tran ibn avg i(VBN) from=1.2500000000000001e-08 to=2.3250000000000003e-08
wrdata out.txt v(q) v(y) v(qc)
.endc
.end
```

Regenerate: `make tempmap` (9760 simulations). `make tempmap-check` re-checks the TT 150 C bands (every bias, both modes: the edges and every 0.05 GHz point inside pass, one edge step beyond each edge fails); CI checks the /2 bands there (edges, one step beyond, two seeded points inside) and the edges that set each unmet figure.

![fmin and fmax against temperature](tempmap.png)
