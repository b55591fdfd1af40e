# Reference dividers: IMP prescaler, conventional TSPC divide-by-2/3, the kit's D flip-flop

Band method of `sim/prescaler.py` with one load for every divider, a kit sg13g2_inv_1 (no added capacitance): sine clock 0.6 V amplitude on VDD/2 (VDD/3 for the IMP prescaler's /3: jb_clkmode's levels, 0.60 / 0.40 V at 1.20 V, 0.54 / 0.36 V at 1.08 V), the corner's supply (`sim/corners.py`: TT 1.20 V 27 C, SS 1.08 V 125 C), VBN = 0 V. A point passes when each of 40 output periods after 100 input periods lasts N input periods within 1%, judged on Q with hysteresis (low below 0.25 VDD, high above 0.75 VDD; a level in between is no transition) and at the output of the load inverter (a kit sg13g2_inv_1 on Q, no added capacitance), which must pass 0.1 VDD and 0.9 VDD in every output period. Ours are extracted with Magic (coupling C); the kit's are its schematic netlists (no parasitics, which favours them). fmax: the top of the band (A band is the longest run of passing points on a 0.05 GHz grid from 0.5 to 20 GHz with every point inside simulated (a 0.25 GHz grid finds the passing runs, then every 0.05 GHz point from one coarse step below to one above each run); `*`: the band reaches the grid's end. The kit's grid: 0.5-6 GHz.) The IMP prescaler with the next stage of a chain as its load: `reports/prescaler23.md`. Power: supply, including the load inverter. C(CK): effective clock-input capacitance from the mean clock current at 1 GHz in /2 (2 C w A / pi), in a run of its own whose load inverter carries 2 fF on its output, its mean over input periods 20 to 64 (the deck of `simulate`, last section). The IMP prescaler's /3 has its fmin near 6 GHz, so it cannot divide at 1 GHz (marked).

| divider | corner | /2 fmax GHz | /3 fmax GHz | P at /2 fmax uW | P at /3 fmax uW | GHz/mW (/2) | P at 1 GHz /2 uW | P at 1 GHz /3 uW | C(CK) fF | area um2 | loop |
|---|---|---|---|---|---|---|---|---|---|---|---|
| jb_prescaler23 (IMP, mode by clock offset), extracted | TT 1.20 V 27 C | 11.10 | 11.30 | 226 | 171 | 49.1 | 141 (no exact ratio) | 72 (no exact ratio) | 5.9 | 22.2 | 3 stages (n, p, n ETSPC), 1 transistor in series per stage, no gate |
| jb_prescaler23 (IMP, mode by clock offset), extracted | SS 1.08 V 125 C | 6.95 | 7.15 | 118 | 97 | 58.7 | 87 | 70 (no exact ratio) | 5.4 | 22.2 | 3 stages (n, p, n ETSPC), 1 transistor in series per stage, no gate |
| jb_tspc23_ref (TSPC, AOI21 + inverter in the loop), extracted | TT 1.20 V 27 C | 1.40 | 1.85 | 64 | 74 | 22.0 | 47 | 38 | 14.1 | 84.3 (cells; macro 1242) | 3 DFF stages + inverter + AOI21 = 5 stages, up to 2 transistors in series |
| jb_tspc23_ref (TSPC, AOI21 + inverter in the loop), extracted | SS 1.08 V 125 C | 1.00 | 1.75 | 37 | 50 | 27.3 | 37 | 31 | 13.5 | 84.3 (cells; macro 1242) | 3 DFF stages + inverter + AOI21 = 5 stages, up to 2 transistors in series |
| jb_tspc23_ref, hand CDL (no wiring, no junction parasitics) | TT 1.20 V 27 C | 2.30 | 2.45 | 73 | 69 | 31.3 | 32 | 27 | 8.0 | - | the same devices without the macro's wires |
| jb_tspc23_ref, hand CDL (no wiring, no junction parasitics) | SS 1.08 V 125 C | 1.65 | 1.75 | 41 | 38 | 40.5 | 25 | 21 | 7.3 | - | the same devices without the macro's wires |
| kit 2 x sg13g2_dfrbp_1 + sg13g2_a21oi_1, schematic | TT 1.20 V 27 C | 2.70 | 2.75 | 286 | 233 | 9.4 | 108 | 86 | 7.6 | 114.3 | master-slave DFF with internal clock buffers + a21oi_1 |
| kit 2 x sg13g2_dfrbp_1 + sg13g2_a21oi_1, schematic | SS 1.08 V 125 C | 1.65 | 1.70 | 139 | 115 | 11.9 | 85 | 68 | 7.3 | 114.3 | master-slave DFF with internal clock buffers + a21oi_1 |
| kit sg13g2_dfrbp_1, Q_N to D (divide-by-2 only), schematic | TT 1.20 V 27 C | 3.20 | - | 164 | - | 19.5 | 53 | - | 3.8 | 52.6 | master-slave DFF with internal clock buffers |
| kit sg13g2_dfrbp_1, Q_N to D (divide-by-2 only), schematic | SS 1.08 V 125 C | 2.00 | - | 82 | - | 24.5 | 41 | - | 3.7 | 52.6 | master-slave DFF with internal clock buffers |

Areas: ours from `lib/jetbias.lef` (4.62 um row with the isolated p-well), the macro's from its abstract LEF, the kit's from its LEF (3.78 um row).

Where we win and where we lose (TT 27 C):

- The IMP prescaler divides to 11.10 GHz (/2) and 11.30 GHz (/3): 4.1x the kit's DFF divide-by-2/3 and 7.9x our own TSPC reference, in 22 um2, with no gate in the loop.
- Our TSPC reference loses to the kit's divider once placed and routed: 1.40 against 2.70 GHz. Its hand CDL alone reaches 2.30 GHz: the macro's wires (clock input about 14 fF against 8 fF) and the extracted junctions cost about a third. The kit's rows here are schematics without any parasitics, which favours the kit.
- Area: the reference's four cells take 84 um2 against the kit's 114 um2, but the hard macro with its endcaps, taps, rails, PDN and margins is 1242 um2: a macro this small is mostly overhead. Its clock input capacitance is about twice the kit's.
- Power: the TSPC reference draws less than the kit's static DFFs at 1 GHz; the IMP prescaler's ETSPC stages are ratioed and draw static current (below its fmin at 1 GHz it does not divide).

## Bench: the decks of one point

Every line of each deck ngspice runs for the row 'jb_prescaler23 (IMP, mode by clock offset), extracted', the netlists' folders left out. The other rows differ in the XDUT1 (XDUT) line and its netlist (jb_tspc23_ref and the kit's 2/3 with MODE tied low for /2 and high for /3, the kit's divide-by-2 with its own pins); /3 and the other points in the offset (VOFF), the frequency (VCK, .tran, the meas windows) and the run's length; SS in the corner's models, temperature and supply.

A band point (TT 1.20 V 27 C, /2 at 0.60 V, 1 GHz: the run of the power at 1 GHz; a band point at another frequency differs in VCK, .tran and the meas windows only):

```spice
* band method point
.lib cornerMOSlv.lib mos_tt
.temp 27
.include chk_jb_prescaler23.pex.spice
.include sg13g2_stdcell.spice
VDD vdd 0 1.2
VBN vbn 0 0.0
VOFF ckoff 0 0.6
VCK ck ckoff SIN(0 0.6 1000000000.0)
XDUT1 0 vdd 0 ck q vbn vdd chk_jb_prescaler23
XLOAD y q vdd 0 sg13g2_inv_1
.tran 2.0000000000000002e-11 1.8600000000000002e-07
.control
run
meas tran iavg avg i(VDD) from=1.0000000000000001e-07 to=1.8600000000000002e-07
meas tran ibn avg i(VBN) from=1.0000000000000001e-07 to=1.8600000000000002e-07
wrdata out.txt v(q) v(y)
.endc
.end
```

C(CK)'s run (TT 1.20 V 27 C, /2 at 0.60 V, 1 GHz), the deck of `simulate`, with 2 fF on the load inverter's output (CLOAD):

```spice
* prescaler bench point
.lib cornerMOSlv.lib mos_tt
.temp 27
.include chk_jb_prescaler23.pex.spice
.include sg13g2_stdcell.spice
VDD vdd 0 1.2
VBN vbn 0 0.0
VOFF ckoff 0 0.6
VCK ck ckoff SIN(0 0.6 1000000000.0)
XDUT 0 vdd 0 ck q vbn vdd chk_jb_prescaler23
XLOAD qb q vdd 0 sg13g2_inv_1
CLOAD qb 0 2f
.tran 2.0000000000000002e-11 6.4e-08
.control
run
meas tran iavg avg i(VDD) from=2e-08 to=6.4e-08
meas tran ibn avg i(VBN) from=2e-08 to=6.4e-08
let ickabs = abs(i(VCK))
meas tran ick avg ickabs from=2e-08 to=6.4e-08
wrdata out.txt v(qb)
.endc
.end
```

Regenerate with `make refdiv` (points already in build/refdiv/results.json for the same netlists are reused).
