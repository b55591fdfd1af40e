# Liberty characterization of the row cells

`lib/jetbias_<corner>.lib`, written by `sim/charlib.py` (method and limits in its docstring):
ngspice 45 with the kit's `cornerMOSlv.lib` on Magic-extracted netlists (coupling C) of each cell in
its sign-off row; VBN = 0 V, VNW = VDD. Corners: TT 1.20 V 27 C, SS 1.08 V 125 C, FF 1.32 V -40 C.
NLDM tables 5 x 5 (input slew 20-80 % x load; index per cell), 50 % delays, input capacitance,
internal power, state leakage; scalar setup/hold for the latches and the flip-flop.

Run time (`charlib.py gen`, every cell and corner here, at most 3 ngspice at once): 5.9 min wall, 17 min CPU, for 22 cells x tt,ss,ff (603 ngspice runs, 3 at once, 8 cores, a shared machine).

Representative delay: the cell's first arc, mean of rise and fall (or the one it has), interpolated at 50 ps input slew and 5 fF; the kit's (`libs.ref/sg13g2_stdcell/lib`, TT: sg13g2_stdcell_typ_1p20V_25C.lib, SS: sg13g2_stdcell_slow_1p08V_125C.lib, FF: sg13g2_stdcell_fast_1p32V_m40C.lib) interpolated at the same point. Cap: the input pin's capacitance at TT. Leakage: cell_leakage_power (mean over states), nW.

| cell | arc | delay TT ps | delay SS ps | delay FF ps | cap fF | leak TT nW | leak SS nW | leak FF nW | kit cell | kit delay TT ps | kit delay SS ps | kit delay FF ps | kit cap fF | kit leak TT nW | kit leak SS nW | kit leak FF nW |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| jb_inv_x1 | A -> Y (combinational) | 45.7 | 61.3 | 34.8 | A 4.27 | 0.050 | 0.293 | 0.051 | sg13g2_inv_1 | 40.3 | 56.8 | 28.9 | 2.87 | 0.063 | 0.307 | 0.118 |
| jb_inv_x2 | A -> Y (combinational) | 36.0 | 47.5 | 26.9 | A 8.16 | 0.100 | 0.586 | 0.103 | sg13g2_inv_2 | 30.4 | 42.5 | 21.7 | 5.67 | 0.126 | 0.613 | 0.237 |
| jb_inv_x4 | A -> Y (combinational) | 32.5 | 43.1 | 23.8 | A 16.17 | 0.200 | 1.172 | 0.205 | sg13g2_inv_4 | 25.7 | 35.9 | 18.2 | 11.22 | 0.252 | 1.226 | 0.474 |
| jb_buf_x2 | A -> X (combinational) | 81.0 | 117.2 | 59.2 | A 4.38 | 0.174 | 0.883 | 0.270 | sg13g2_buf_2 | 79.2 | 113.6 | 56.9 | 2.62 | 0.182 | 0.882 | 0.339 |
| jb_buf_x8 | A -> X (combinational) | 95.0 | 138.8 | 68.6 | A 8.23 | 0.595 | 2.947 | 0.979 | sg13g2_buf_8 | 76.0 | 107.8 | 55.2 | 8.57 | 0.693 | 3.371 | 1.303 |
| jb_tiehi | - | - | - | - | - | 0.007 | 0.002 | 0.020 | - | - | - | - | - | - | - | - |
| jb_tielo | - | - | - | - | - | 0.012 | 0.002 | 0.047 | - | - | - | - | - | - | - | - |
| jb_aoi21_x1 | A1 -> Y (combinational) | 81.6 | 121.4 | 58.3 | A1 3.96, A2 3.80, B 4.27 | 0.079 | 0.417 | 0.114 | - | - | - | - | - | - | - | - |
| jb_tap | - | - | - | - | - | 0.000 | 0.000 | 0.000 | - | - | - | - | - | - | - | - |
| jb_endcap | - | - | - | - | - | 0.000 | 0.000 | 0.000 | - | - | - | - | - | - | - | - |
| jb_fill_x1 | - | - | - | - | - | 0.000 | 0.000 | 0.000 | - | - | - | - | - | - | - | - |
| jb_fill_x2 | - | - | - | - | - | 0.000 | 0.000 | 0.000 | - | - | - | - | - | - | - | - |
| jb_fill_x4 | - | - | - | - | - | 0.000 | 0.000 | 0.000 | - | - | - | - | - | - | - | - |
| jb_etspc_n | CK -> Y (combinational) | 35.8 | 54.5 | 24.8 | D 1.44, CK 2.30 | 24949.288 | 12792.820 | 47797.301 | - | - | - | - | - | - | - | - |
| jb_etspc_p | CK -> Y (combinational) | 54.5 | 74.4 | 40.5 | D 1.45, CK 1.67 | 36216.121 | 18314.841 | 67309.269 | - | - | - | - | - | - | - | - |
| jb_tspc_lh | CK -> Q (rising_edge) | 87.1 | 131.1 | 63.2 | D 3.58, CK 2.48 | -0.183 | -0.119 | -0.423 | - | - | - | - | - | - | - | - |
| jb_tspc_ll | CK -> Q (falling_edge) | 114.9 | 173.2 | 77.9 | D 3.54, CK 2.35 | -1.059 | -1.753 | -0.856 | - | - | - | - | - | - | - | - |
| jb_imp_latch | A -> Q (combinational) | 186.0 | 289.6 | 124.7 | A 3.54, B 3.51, CK 4.17 | 1.542 | 2.691 | 1.866 | - | - | - | - | - | - | - | - |
| jb_dff_neg | CK -> QN (falling_edge) | 119.3 | 177.6 | 81.1 | D 3.32, CK 6.00 | 11.610 | 13.461 | 10.614 | - | - | - | - | - | - | - | - |
| jb_mobius_div2 | CK -> QN (falling_edge) | 140.6 | 210.1 | 95.3 | CK 6.30 | 37.181 | 47.876 | 33.660 | - | - | - | - | - | - | - | - |
| jb_prescaler23 | CK -> Q (falling_edge) | 64.1 | 198.5 | 19.5 | CK 5.96 | 258679.240 | 128775.386 | 486748.790 | - | - | - | - | - | - | - | - |
| jb_clkmode | - | - | - | - | CKIN 16.84, MODE 8.03 | 81490.200 | 58928.418 | 110343.024 | - | - | - | - | - | - | - | - |

## Setup and hold (scalar, ns; data and clock slew 50 ps)

| cell | data pin | check | TT rise / fall | SS rise / fall | FF rise / fall |
|---|---|---|---|---|---|
| jb_tspc_lh | D | hold_falling | -0.060 / -0.085 | -0.080 / -0.120 | -0.040 / -0.060 |
| jb_tspc_lh | D | setup_falling | 0.070 / 0.135 | 0.095 / 0.190 | 0.055 / 0.100 |
| jb_tspc_ll | D | hold_rising | -0.080 / -0.070 | -0.115 / -0.100 | -0.060 / -0.050 |
| jb_tspc_ll | D | setup_rising | 0.150 / 0.090 | 0.215 / 0.125 | 0.105 / 0.065 |
| jb_imp_latch | A | hold_rising | -0.140 / -0.065 | -0.205 / -0.095 | -0.100 / -0.040 |
| jb_imp_latch | A | setup_rising | 0.160 / 0.070 | 0.240 / 0.105 | 0.120 / 0.050 |
| jb_imp_latch | B | hold_rising | -0.105 / -0.185 | -0.155 / -0.275 | -0.070 / -0.130 |
| jb_imp_latch | B | setup_rising | 0.115 / 0.210 | 0.170 / 0.310 | 0.080 / 0.145 |
| jb_dff_neg | D | hold_falling | -0.055 / 0.065 | -0.075 / 0.100 | -0.040 / 0.045 |
| jb_dff_neg | D | setup_falling | 0.080 / -0.030 | 0.110 / -0.040 | 0.065 / -0.020 |

## What is reduced, and what the characterization found

- **Setup/hold** (latches, flip-flop) are scalar, at 50 ps data and clock slews and the cell's second
  load: a sweep of the data offset (50 ps steps, then 5 ps). Pass: the output at the right rail
  (within 10 % of VDD) 1.5 ns after the clock edge; for hold, no 50 % crossing away from the held
  value; for the flip-flop also clock-to-output at most 1.1 x its value with the data far from the
  edge. No slew dependence, no minimum pulse width, no recovery/removal (there is no reset).
- **TSPC latches, IMP latch, DFF, ETSPC stages** drive through series devices: their load index is half
  the inverter's (up to 37.5 fF). At SS with 75 fF the P-C2MOS outputs did not swing 20-80 % within 1.5 ns.
- **jb_etspc_p** with its default sizes (clocked PMOS 0.80 um, data NMOS 0.50 um) does not win the
  ratio: CK = 0, D = 1 leaves Y at 0.44 V (TT), 0.45 V (SS), 0.55 V (FF) (.op on the extracted netlist;
  rows etspc_p_ck0_d1_tt/ss of `UNMET.md`).
  So it has no CK -> Y fall arc (that edge starts from this non-logic level); arcs: CK -> Y rise with
  D low, D -> Y fall with CK high. That state draws 0.18 mW (TT). jb_etspc_n wins its ratio (Y = 0.10 V with CK = 1, D = 0) but draws
  104 uA there (125 uW at TT); its CK -> Y fall is the slower of D low (fight) and D high.
  Neither ETSPC stage has a Liberty `function` (its output holds on a floating node).
- **jb_prescaler23** is characterized in its divide-by-2 mode with a full-swing ramp clock of
  half period 0.4 ns (1.25 GHz; it divides only above about 1 GHz): its tables hold for that clock.
  MODE is the clock's DC level, not a pin; only CK -> Q is written, as an `ff` toggling on the CK
  falling edge; Q rises after a falling CK edge (`falling_edge`) and falls after a rising one
  (`rising_edge`). Q is a ratioed node that can dip once per output period (at 0.12 ns clock slew, TT,
  0.5 fF the dip crosses 50 % for 0.15 ns: a glitch for the next gate): the arcs are the swings that
  go all the way from 20 to 80 % (or back), loads up to 5 fF (one inverter).
  Its "leakage" states are the clock stopped: stage fights draw 0.14 to 0.35 mW at TT (up to 0.65 mW at FF).
- **jb_mobius_div2** runs from a free clock of half period 1.5 ns + the ramp; loads up to 40 fF.
- **Leakage of the dynamic cells** is the supply power 1 to 2 ns after the edges that set each state
  (0.5 to 1 ns for the dividers). A floating node coupled past a rail returns charge to VDD for tens of
  ns, so some hold states read negative (down to -7.4 nW at SS), and the TSPC latches' mean is negative
  (-0.1 to -1.8 nW); the TSPC flip-flop's states read up to 39 nW (half-on stages on floating nodes).
- **Internal power**: supply energy over the step's window minus the window's tail power times its
  length, minus C_load VDD^2 for a rising output (the dividers keep their DC part, over half a clock
  period). A table point that several states make holds the slowest state's delay, transition and
  energy; an input pin's energy (an edge that changes no output) is the largest over its states. Falling-output
  values of the inverters are slightly negative (the input couples charge back into VDD).
- **Input capacitance** is the largest charge the pin's source delivers over one of its edges (plus
  0.5 ns) among the states the programs reach, so it
  includes the Miller part and the extracted wiring: ours read 1.4 to 1.5 x the kit's for the inverters,
  whose Liberty values are the kit's own.
- **Fill, tap, endcap**: no device (Magic extraction of the cell alone), leakage 0; well and nBuLay
  junction leakage is not in the extraction.
- **jb_clkmode**: Magic extraction of the macro (cap_cmim, four rppd, the NMOS); pins, area, no arcs;
  leakage per MODE is the rppd divider's DC current; CKIN's capacitance is measured with CKP loaded by
  one jb_prescaler23 CK pin (its coupling cap is in series with that load), MODE's and CKIN's as the
  charge over the 0.05 ns edge and 0.1 ns after it.
- **Regenerate**: `python3 sim/charlib.py gen build/lib build/char lib --corners tt,ss,ff`, then
  `python3 sim/charlib.py report lib reports/liberty.md --runtime build/char/runtime.txt`
  (`build/lib` from `jetbias lib`; `$PYTHON_EXE` with klayout wraps the cells). The output is
  byte-identical from run to run (checked: two full runs, `cmp`).
- **Kit values** are the kit's own Liberty files (its characterization); ours come from the extracted
  layout, which includes wiring capacitance, so the comparison favours the kit.
- **CI**: tests/test_liberty.py regenerates every cell at all three corners and compares the files byte
  for byte with the committed ones (that shows only that the characterizer is deterministic);
  tests/test_libcheck.py compares every entry type of every cell at all three corners with an
  independent simulation (tests/verify/libcheck.py, no code of sim/), and rejects damaged copies.
