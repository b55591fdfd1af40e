# jetbias

Body-biased standard cells for IHP SG13G2 (130 nm, 1.2 V), generated from the kit's own
rule values by a constraint-solving Rust generator and signed off with the kit's DRC and LVS.
Every NMOS sits in an isolated p-well (NWell ring + nBuLay) whose body is the net **VBN**;
every PMOS body is the N-well net **VNW**. Neither is tied to VDD/VSS.

## Two commands

```
make          # build every cell (GDS in build/, LEF in lib/), kit DRC + LVS on each cell and its abutment structure, print a table
make test     # every test: cargo tests, then pytest (sign-off, damaged copies, OpenROAD read_lef, KLayout PCells, Verilog)
```

Both install what they need: cargo fetches the crates into `build/cargo` (`CARGO_HOME`), `make test`
makes `build/venv` from the pinned `requirements.txt` (pytest; matplotlib for `make tempmap`).
Nothing is read from or written to HOME. CI is `.ci/run`: it installs the Debian packages it needs
when missing (python3-venv, z3, iverilog, and Debian's cargo and rustc when no working cargo is on
PATH: a rustup proxy runs only with a toolchain in its home), then runs `make test` under an empty
HOME that it makes, so every CI run proves the point; try `HOME=$(mktemp -d) CI=true bash .ci/run`
on a fresh clone. The workspace builds with Rust 1.85 or newer (Debian 13's; `rust-version` in
`Cargo.toml`). The tools no registry serves here are used where they lie, and `make check-tools`
names in one line each one missing: the kit in `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`),
`$PYTHON_EXE` with the `klayout` module for the kit's `run_drc.py` and `run_lvs.py` (default
`/opt/eda/bin/python3`), ngspice 45, Magic, Netgen, OpenSTA, OpenROAD, Yosys, KLayout, Icarus
Verilog (iverilog, vvp), z3 and OR-Tools `sat_runner` (`$ORTOOLS/bin` or `/opt/or-tools/bin`). The
Makefile exports `PDK=ihp-sg13g2` itself (this machine defaults to another kit).

`make` leaves the git tree clean: committed reports hold no times (solve times are `make bench`,
`build/bench.txt`), so they regenerate byte-identically (`tests/test_signoff.py` checks it).

**Unmet figures.** [`UNMET.md`](UNMET.md) is the one list of figures not met yet (goal, measured
now, the test that measures it). Each row's test fails if the figure regresses, moves, or is met
(then the row goes); nothing else is skipped or expected to fail (`tests/test_hygiene.py`). CI
prints the list before pytest's closing line; `make release` refuses while it holds a row.

**Runs.** Each pytest run works in its own folder, `build/test/run-<pid>`; each ngspice run
has one thread (`set num_threads=1` in the run folder's `.spiceinit`); seeds are fixed (CP-SAT
`random_seed:1` with one worker, z3, ngspice's Monte Carlo seeds, OpenROAD's `-or_seed 1`);
limits are counts, never seconds (CP-SAT deterministic work, the router's iteration count).
`tests/cases/` holds the inputs we write; `tests/fixtures/<case>/` the ones taken from elsewhere,
each with its README (`c-aborted-run`, used by `tests/test_aborted_run.py` and `tests/test_tempmap.py`;
`c-pcell-bad-value`, used by `tests/test_pcell_layout.py`; `c-lvs-port-order`, used by `tests/test_port_order.py`;
`c-liberty-entry-types` and `c-liberty-function`, used by `tests/test_libcheck.py`; `c-reported-figures`,
used by `tests/test_figures_cells.py` and `tests/test_figures.py`).

## CI: what it runs and what it costs

`.ci/run` (= `make test`) on a fresh clone with an empty HOME, limited to 2 cores (`taskset -c 0,1`),
nothing else running on the machine, on this host: **52 min 41 s** at 817baa7 (pytest 48 min 44 s, 823 tests).
**The 45-minute budget is not met** (the specification allows 60; `UNMET.md` says so below its table).
This host runs one ngspice job about twice as slowly as the host of the earlier figures (jb_dff_neg's TT
characterization 115 s here, about 57 s there; 30 min 17 s and 512 tests at 335364b there). On this host:
540c26d took 73 min 27 s (821 tests: every Liberty corner regenerated, each chain band run by the study's own
bench as well as by the independent check, the block at three densities); 854f8fa 59 min 8 s (the Liberty
regenerated as a seeded sample, the chain bands by the independent check only); 817baa7 52 min 41 s (the block
at 0.30 and 0.40; `make block-density` adds 0.35). The largest families at 817baa7 (wall s): test_figures.py 610, test_chain.py 571, test_libcheck.py 432, test_liberty.py 324, test_verify.py 299, test_tempmap.py 237, test_mc.py 97; the tool lane beside them (one job at a time): abut_planted 38 s, block 69 s, block_d0.40 102 s, lef_pin 77 s, refdiv 90 s, macro:jb_div45 69 s, macro:jb_div89 72 s, faults 485 s, cellreports-lvs 7 s, port_order 16 s, signoff 491 s. The run prints, after pytest's slowest tests, the cells x checks table, the planted faults
with the check that caught each, the **time per test family** (wall and CPU, this run only: times are
never committed) and the unmet list.

How it fits in 2 cores:
- **One of each.** The library is generated once (`build/test-lib`) for the cargo tests and pytest; a
  cell's layout is extracted once per run and layout (`sim/divbench.py extract`: Magic's netlist made
  canonical, kept in `build/extract-cache` under a key of the GDS content and the extraction deck).
- **A tool lane.** The simulation tests keep both CPUs busy with their ngspice pools (one thread each);
  the long single-process tool runs (the sign-off's kit DRC and LVS, the OpenROAD blocks and macros, the
  planted faults, the planted abutment run) run one at a time in a background lane started with the
  session; their tests run last and wait for their job (`tests/conftest.py`, `LANE` in a test module).
- **Sampled sweeps.** CI checks a band at its edges (the edge passes, one step beyond fails) and at
  seeded points inside; an unmet row's figure at the edges that set it; Monte Carlo by one die. The full
  sweeps are make targets that regenerate the committed reports:

| what | CI | in full |
|---|---|---|
| Liberty, TT/SS/FF, every cell | each cell regenerated at one corner of a fixed seeded sample (every cell once, jb_clkmode with jb_prescaler23) and compared byte for byte with the committed groups and header; every entry type of every cell, every function, latch and ff attribute and the header's thresholds, units, supply and temperature against the independent check (tests/verify/libcheck.py) | `make lib-char` (every cell at every corner) |
| abutment | each cell beside worst-case neighbours, itself and its mirror (linear) | `make abut-array` (every pair) |
| temperature map | four TT 150 C bands: edges, one step beyond, two seeded points inside; each unmet figure at its two setting edges; the README's guaranteed range by `tests/verify/` (one row) | `make tempmap`, `make tempmap-check`, `make verify` |
| Monte Carlo | die 0 at VBN 0 and +0.3 V, both modes | `make mc`, `make mc-check` (5 dies) |
| chain study | each committed band re-measured from the report's set-up paragraph by tests/verify/chain_check.py (edges, one step beyond), a copy silent on the mode-path loads or with an edge moved rejected; the corner without a band at the other's seeded point (the study's own bench) | `make chain`, `make verify-chain` |
| reference dividers, divide-by-2 cells (reports/refdiv.md, div2.md) and the README's kit-divider figures | every row's band top (fmax and one step above), the figures that need no run, one seeded inside point per div2 band, one seeded other figure per file (tests/verify/figures.py) | `make verify-figures` |
| mode cell, row cells, ETSPC loop map (reports/clkmode.md, rowcells.md, etspc23_explore.md) | all 24 DC points, the summary, the high-pass corner, the time constant, 2 of the 6 driving rows; every rowcells row; 12 seeded of the 96 map cells; planted copies of each kind of figure (tests/verify/cellreports.py) | `make figures-cells` |
| the benches the reports state | each report's last section equals the decks its code builds (no ngspice) | - |
| prescaler report | both modes' bands at TT and SS under both loads (edges, one step beyond, 2 seeded points inside), the 8 GHz power, one band's levels of Q, the /2 top with wire resistance, damaged copies | `make verify` (every 0.05 GHz point inside) |

**Cost model** (2-core CI, measured; CPU seconds are of one core):

| one more | adds to CI |
|---|---|
| combinational row cell | sign-off: its wrapper's LVS (about 10 s in the lane) and its wrapper and abutment structure in the one DRC run (a few s); its Liberty regenerated at the one corner the CI sample deals it (about 3-30 CPU-s on the earlier host: inverter 8, AOI21 79 for all three corners with `make lib-char`) and its independent check at all three (a few CPU-s a corner); model comparison at TT and SS (1-2 s) |
| latch or flip-flop row cell | the same, with Liberty at 90-300 CPU-s for three corners on the earlier host (the setup/hold sweeps: jb_tspc_lh 92, jb_tspc_ll 131, jb_dff_neg 172, jb_imp_latch 301; about twice that on this one: jb_dff_neg's TT alone 115 s) |
| parameter set of a primitive | its LVS and DRC share, its abutment structure: about 12 s in the lane |
| hard macro | OpenROAD, kit DRC and LVS, extraction: 80-160 s in the lane; its model comparison, 10-25 s per corner |
| band figure of the prescaler | 4 simulations under both loads (an edge and one step beyond at each end): about 10-15 CPU-s; of a chain, 4-8 times that |
| block density figure | one OpenROAD run in the lane: 200-370 s (its stubborn-tile iterations on the last violation) |

## Generator

```
target/release/jetbias list
target/release/jetbias gen jb_inv_x2 -o build/x                     # GDS + LEF
target/release/jetbias gen inv --param nf=3 --param wn=0.5 -o build/x
target/release/jetbias gen jb_inv_x1 --rule M1_b=1.0 -o build/x     # -> unsat: rules in conflict: ... M1_b ... ; nothing written
target/release/jetbias dims                                          # the solved template cross-section
target/release/jetbias bench                                         # solve times, CP-SAT and z3 side by side (make bench)
```

- `crates/jb-solver`: solver-neutral model (integers, booleans, linear constraints, clauses,
  exactly-one, objective, named guards) with a CP-SAT back end (`sat_runner` on text proto,
  one worker, fixed seed) and an SMT-LIB2 back end (`z3`). Infeasible models report a minimal
  set of guards in conflict; guards are the kit's rule names. Solves run to proof; CP-SAT's only
  limit is deterministic work (`GUARD_WORK`, an error when reached), except the placement's first
  try, whose small work budget (`PLACE_WORK`) ends with the best complete placement found.
- `crates/jb-gen`: rules read at run time from the kit's
  `libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json`, Metal1 pitch and site width
  from the kit's LEF; the template's cross-section (`dims`), transistor order / flips / diffusion
  sharing (`place`) and channel track assignment (`route`) are solved; geometry, GDS (gds21) and
  LEF (lef21 with a tested fix-up for its writer faults).
- `tech/`: the template choices the kit does not hold, and its explanation (`tech/README.md`).
- `cells/<cell>/`: hand-written CDL (never extracted) and Verilog model.
- `klayout/`: PCell library (`jetbias_pcells.py`), sign-off harness (`signoff.py`), pictures.
  A PCell parameter set the generator refuses (not a number, empty, out of range, an unknown unit,
  an impossible combination such as a MIM area outside the kit's range) or cannot make (generator
  missing or crashing) becomes an error placeholder, not a cell that looks right: no kit-layer
  shape, a box and the message (every parameter with its value and the generator's refusal naming
  the parameter) as a text on layer 255/0 (no kit deck reads it), an `ERROR` in the cell's title and
  in KLayout's log. Its cell keeps a valid name, so the saved GDS reads back in KLayout and in the
  kit's `run_drc.py`, which does not flag the placeholder: look for 255/0 texts
  (`jetbias_pcells.refusal(cell)`). produce() does not raise because KLayout 0.30.8 names a failed
  variant's cell with an empty name and then cannot read its own GDS (`tests/test_pcell_layout.py`).
- `lib/jetbias.lef`: committed LEF (a test checks it is current). Every drawn Metal1/Metal2/Via1 shape of a
  cell is in its LEF, as a pin port (supply straps in the VDD/VSS ports) or OBS (`klayout/lef_cover.py`, tested).

## Cells

| cell | what | pins |
|---|---|---|
| jb_inv_x1/x2/x4, jb_buf_x2/x8 | inverters, buffers | A, Y / X |
| jb_tiehi, jb_tielo | constant 1 / 0 | HI / LO |
| jb_tap | VBN ptap in the isolated p-well, VNW ntap in the NWell | bias only |
| jb_endcap | closes the NWell ring at a row end (right end mirrored) | |
| jb_fill_x1/x2/x4 | rails, bias stripes, wells | |
| jb_etspc_n, jb_etspc_p | ETSPC stages: data device + clocked device (wck, nfck) | D, CK, Y |
| jb_tspc_lh, jb_tspc_ll | TSPC latches, transparent while CK high / low | D, CK, Q |
| jb_dff_neg | negative-edge DFF (high-active stage, pre-discharged stage, low-active stage) | D, CK, QN |
| jb_mobius_div2 | divide-by-2: jb_dff_neg with QN fed back | CK, QN |
| jb_imp_latch | latch computing Q = A IMP B = (NOT A) OR B while CK is low | A, B, CK, Q |
| jb_prescaler23 | three ETSPC stages in a loop (clock on 2 NMOS + 1 PMOS): divides by 2 at the nominal clock offset (0.60 V), by 3 with it shifted down (0.40 V); latch 2 (stages 2-3) is the IMP latch; `reports/prescaler23.md` | CK, Q |
| jb_clkmode | clock-offset mode cell (free-form macro, 12.00 x 23.10 um): cap_cmim couples CKIN into CKP, four rppd set CKP to 0.60 V (MODE 0) or 0.40 V (MODE 1) through an NMOS switch; `reports/clkmode.md` | CKIN, CKP, MODE |

Every cell has VDD, VSS (Metal1 rails) and VBN, VNW (Metal2 stripes). Each cell's folder holds its
hand CDL (parametrised where the PCell is), Verilog model, picture and `report.md`.
`reports/signoff.md` has the latest sign-off table (every cell, two more parameter sets per
primitive, each row cell's abutment structure), area beside the kit's cells, and solve times.

## Status

All cells above are DRC-clean (kit full deck, no density) and LVS-clean (deep, strict ports)
with the NMOS body extracted as VBN, alone in a row and beside synthetic worst-case neighbours,
itself and its mirror (abutment by construction: `tech/README.md`, side boundary; the all-pairs
array is `make abut-array`, and `reports/abutment.md` shows both catch the same planted faults).
LVS also checks each cell's port order: every schematic the sign-off builds (a cell's row, a block,
a macro or jb_clkmode checked alone) instances the cell in its documented pin order, the port order
of its Verilog model (`cells/<cell>/<cell>.v`) restricted to its LEF pins, signal pins first, then
VDD VSS VBN VNW, never in its CDL's `.SUBCKT` order (`signoff.documented_pins`). `make port-pairs`
runs every pair of two ports swapped on the `.SUBCKT` line of each of the 21 cells of the sign-off
table (parameter sets aside) through the sign-off LVS (316 runs, 11 min on 2 cores): 284 fail. The other 32 pass and cannot
fail LVS: the 30 pairs of the cells without devices (tap, endcap, fills; no
device is on any of their ports), and HI/VDD of jb_tiehi and LO/VSS of jb_tielo (one MOS between the
two ports, and LVS treats source and drain alike, so both orders are the same circuit).
`tests/test_port_order.py` checks that every committed `.SUBCKT` line is in the documented order,
which catches these 32 swaps too, and runs case `c-lvs-port-order` (jb_imp_latch with A and B swapped:
LVS FAIL; committed: PASS).
`make xor` XORs Activ, GatPoly and Metal1 of each cell against every kit cell of the same width: none is equal.

## Prescaler and temperature map

```
make sim        # jb_prescaler23: generate, wrap, Magic extraction (C; and C+R for comparison), benches -> reports/prescaler23.md
make tempmap    # -40/27/125/150 C x TT/SS x VBN -0.3/0/+0.15/+0.3 V x both modes -> reports/tempmap.md, tempmap.png
make tempmap TEMPS=27,150 CORNERS=tt    # a subset -> build/tempmap-subset/ (reports/ left as they are); an unknown corner or temperature is an error
make modecell   # jb_clkmode: kit DRC/LVS, DC test over TT/SS/FF x -40..150 C, high-pass corner, driving the prescaler -> reports/clkmode.md
make verify     # every claim of reports/prescaler23.md and the README's guaranteed-range table re-measured by tests/verify/ (no code from sim/)
make figures-cells  # every figure of reports/clkmode.md, rowcells.md and etspc23_explore.md re-measured by tests/verify/cellreports.py (no code from sim/)
make verify-chain   # every band of reports/chain.md re-measured by tests/verify/chain_check.py from the report's set-up paragraph (no code from sim/)
make verify-figures # every figure of reports/refdiv.md, reports/div2.md and the README's kit-divider figures re-measured by tests/verify/figures.py (no code from sim/)
```

Benches (`sim/prescaler.py`): sine clock with its DC offset as a parameter (an ideal source; `make modecell`
runs the prescaler from jb_clkmode instead). Magic (`ext2spice`, coupling C) is the default extraction:
klayout-pex needs Python 3.12 and a venv; Magic is on the machine and handles the kit's devices. The
report's "with R" rows add Magic's `extresist` wire resistance to show what it changes.

**Corners** (`sim/corners.py`, read by every bench and report, as by the Liberty): TT 1.20 V 27 C,
SS 1.08 V 125 C (the kit's slow corner), FF 1.32 V -40 C; an SS 1.20 V row is labelled as such.

**Band method** (prescaler, temperature map, Monte Carlo, reference divider, divide-by-2): a point
divides by N when each of 40 output periods after 100 input periods lasts N input periods within 1 %,
judged on Q itself with hysteresis (low below 0.25 VDD, high above 0.75 VDD: a mid-rail level is no
transition) and at the output of the load inverter (one kit sg13g2_inv_1, no added capacitance), which
must pass 0.1 VDD and 0.9 VDD in every output period (`sim/prescaler.py`, `judge`). The prescaler's
bands hold with two loads: that inverter, and the next jb_prescaler23 of a chain clocked by Q (the load
jb_div45 presents); a band that flips ratio between them is not a band. A band is the longest run of
passing points on a 0.05 GHz grid with every point inside simulated (a 0.25 GHz grid finds the passing
runs; every 0.05 GHz point from one coarse step below to one above each run is then simulated); other
passing runs are islands. Each point is also judged the looser way (0.3/0.7 VDD, 5 %, the load's output
at VDD/2); `reports/prescaler23.md` shows how far each band moves between the two and the levels Q
reaches inside it. Power: the supply of the cell and its inverter load. A run that ngspice aborts or
cuts short (a nonzero exit, "Timestep too small", "simulation(s) aborted", or a waveform whose last
point falls short of the `.tran` stop time) is an error naming the point and the cause, never a point
that fails to divide, and nothing is taken from it; a point cache stores no such run (every bench of
`sim/` runs ngspice through `sim/divbench.py` `run_ngspice` and `read_wave`; `tests/test_aborted_run.py`
runs case c-aborted-run). Not yet regenerated under this
judgment: `reports/mc.md` (TT only, judged the looser way): unmet row `spec_reports_slow_corner`.

`make verify` re-measures every claim of `reports/prescaler23.md` with `tests/verify/`: plain decks and
its own judgment (100 settling and 60 counted periods, Q with 0.25/0.75 VDD hysteresis, periods within
1 %, the inverter's output past 0.1 and 0.9 VDD in every period, the chain load where the report names
it, each corner's supply read from the report's label), no code from `sim/`. A band holds when every
0.05 GHz point from fmin to fmax divides under every load and fmin - 0.05 and fmax + 0.05 GHz each fail
under at least one; power within 3 %; Q's levels within 0.03 V; a damaged copy of each claim just past
its limit, on each side, must fail. `tests/test_verify.py` is its CI sample (both modes' bands at TT
and SS: the edges, one step beyond each and two seeded points inside; the 8 GHz /2 TT power; the levels
of one band; the damaged copies). `verify.py readme` re-measures the README's guaranteed-range table
the same way (both modes at TT 1.20 V and SS 1.08 V at the row's temperature and biases, under both
loads; every 0.05 GHz point in `make verify`); CI samples its first row with a band under bias (the
edges, one step beyond each, two seeded points inside, each edge moved one step each way).

**Re-measured figures of the mode cell, the row-cell comparison and the ETSPC loop map.**
`tests/verify/cellreports.py` reads `reports/clkmode.md`, `rowcells.md` and `etspc23_explore.md` with
its own reader and re-measures every figure with its own decks (`tests/verify/clkmode_*.sp`,
`rowcell_*.sp`, `etspc23_loop.sp`), its own Magic run and its own judgment; it shares no code with
`sim/`. It prints one line per figure and exits 1 when one does not hold, 2 when it cannot check one
(a missing file, section or run, an unparsed table line). clkmode: each of the 24 DC rows (CKP, error
and VDD current by `.op` on the kit LVS deck's extraction with the models the report names, within
0.1 mV, 0.1 mV and 0.1 uA), the summary line read against the table and the re-measured points (PASS,
N of M, the largest error to its 0.1 mV), the high-pass corner by its own AC run (1 % + 0.5 MHz,
0.015 dB), the time constant (within 20 % of both directions), the driving table (ratio and period
count equal) and the set-up its text states. rowcells: delay (1 % + 0.05 ps), leakage (2 % + 0.005 nW)
and area (0.005 um2) of every row. etspc23_explore: each ratio exactly, and the set-up paragraph must
state the load on B, the run and the judgment the check uses. CI (`tests/test_figures_cells.py`, about
60-80 CPU-s) runs all 24 DC rows, the summary, the high-pass corner, the time constant, 2 of the 6
driving rows, every rowcells row and 12 seeded of the 96 map cells; `make figures-cells` all of them.
Planted copies must be rejected, nothing else newly: each kind of figure in one row at x2, x0.5, its
sign flipped and just past its tolerance each side (just inside accepted), a summary that disagrees
with its table, a missing or repeated row, a set-up sentence left out. Case `c-reported-figures`'s
clkmode copy ("largest error 0.3 mV" beside a +2.8 mV row) is rejected naming the file and that
figure. Run at 2 cores (`make figures-cells JOBS=2`): clkmode 136 figures hold, rowcells 38,
etspc23_explore 96. The check found two committed figures that did not hold, now corrected:
`reports/rowcells.md` stated "input slew 50 ps (20-80 %)" for a ramp that is 50 ps between 10 and 90 %
(at a true 50 ps 20-80 % every delay is 4-5 ps longer: jb_inv_x1 58.98 against 53.6 ps), and
`reports/clkmode.md` a time constant of about 1.6 ns (RB x C alone) where MODE steps settle with 2.12
(0 -> 1) and 2.53 ns (1 -> 0). What it cannot tell: the 4 other driving rows and 84 map cells in CI
(only `make figures-cells`); the time constant with the prescaler's clock input (measured on the cell
alone); a report with another grid of rows, which fails as a changed set-up until the check learns it.

**Re-measured figures of the reference dividers and the divide-by-2 cells.** `tests/verify/figures.py`
re-measures the figures of `reports/refdiv.md` and `reports/div2.md` and the README's kit-divider
figures (the kit's dfrbp_1 divide-by-2 "3.20 GHz in the same bench" at TT, "2.00 GHz" at SS). It
shares no code with `sim/`: its own decks (`tests/verify/figure_cell_point.sp`,
`figure_kit_div2_point.sp`, `figure_kit_div23_point.sp`) and its own reading of each report's text for
the bench (the judgment's count, settling and tolerance, Q's hysteresis, the load inverter's swing,
the clock's amplitude and offsets, VBN, the corners with their supplies, the band grids, the power
definition, and C(CK)'s run: 1 GHz /2, 2 fF on the load inverter's output, the mean over input periods
20 to 64); a sentence it cannot read, a missing row, an unknown circuit or a garbled figure is an error
naming the file. A band top holds when fmax divides and fmax + 0.05 GHz does not (`*` only at the grid's
end the text states); div2's fmin the same, and every 0.05 GHz point inside divides; powers within 3 %
(a point marked "(no exact ratio)" must not divide, an unmarked one must); C(CK) within 3 % plus half a
unit of its last digit; GHz/mW against the claimed fmax and power; areas against `lib/jetbias.lef`, the
macro's LEF and the kit's LEF; the text's figures against the table ("1.40 against 2.70 GHz", "2.30
GHz", "4.1x", "7.9x", "about 14 fF against 8 fF", "84 um2 against 114 um2", "1242 um2", "about twice",
"loses", "cost about a third", "draws less"); the README's kit figures against the row 'kit dfrbp_1,
Q_N to D' of `reports/prescaler23.md` and re-measured as a band top in that report's bench.
`tests/test_figures.py` (CI, about 300 s wall and 540 CPU-s on 2 cores: every row's band top alone is
44 runs, the kit's 2/3 18 s a run) checks every row's band top (fmax and one step above, the power at
fmax on the same point), every figure that needs no simulation, one seeded inside point per div2 band
and one seeded figure of the others per file; `make verify-figures` every figure and every inside
point. It rejects each file of case `c-reported-figures` naming the file and the figure (refdiv's
jb_tspc23_ref /2 and /3 fmax doubled: 2.80 and 3.70 GHz do not divide; div2's jb_mobius_div2 TT fmax
5.60; the README's 6.40 GHz: not its report's 3.20 and above the kit's 6 GHz grid), and copies with one
figure of one row moved just past its limit on each side while every other row holds (band tops one
step; fmin 0.55 or `0.55*`; powers and C(CK) x1.031 / x0.969 rejected, x1.029 / x0.971 accepted;
GHz/mW, areas and the text's figures one unit of their last digit; a mark added or removed; each README
kit figure one step each way). Measured (`python3 tests/verify/figures.py check ... --sample 1`): all
36 fmax edges reproduce exactly (jb_prescaler23 TT /2 11.10 passes, 11.15 fails; jb_tspc23_ref
extracted 1.40 / 1.45; kit 2/3 2.70 / 2.75; kit dfrbp_1 3.20 / 3.25, SS 2.00 / 2.05; jb_mobius_div2
2.80 / 2.85), powers within 1.7 %. What it cannot tell: that refdiv's fmax tops the longest passing
run (the table states no fmin); the "loop" column (a description); div2's paper line (its GHz/mW is
checked against its GHz and uW only).

**Worst, least and greatest values.** Each choice of a worst, least or greatest value that a report
states, a check judges or a Liberty file holds is a named function tested on unequal inputs given in
both orders, in `tests/test_worst_values.py` (pure Python, about 2 s): the lowest high level and
highest low level of Q over a band and the band where both modes divide (`prescaler_report.band_levels`,
`both_modes`), the largest DC error of jb_clkmode (`clkmode.largest_error`), the period spread of the
older judgments (`divbench.period_spread`), the band as the longest passing run, Q's levels per point,
the least dividing amplitude and the model's matching start state (`prescaler.longest_run`, `bands`,
`q_levels`, `min_amplitude`, `compare_edges`), each corner's bias with the widest band and the
intersections (`tempmap.widest_bias`, `both_modes`, `intersect`), the Monte Carlo's min/max columns,
slowest die, slowest tenth, 5th percentile and best biases (`mc.low_high`, `slowest`, `slowest_tenth`,
`quantile`, `best_bias`, `both_modes`, `best_common`), the independent checks' levels of Q
(`verify.levels`, `measured_level`) and Liberty limits (`libcheck.table_limits`), and, under
`$PYTHON_EXE`, the smallest kit XOR (`xor_kit.smallest`) and the nearest shape to a cell side
(`abutment.nearest`, `too_close`). The chains' common band is `chain.common_band`
(`tests/test_chain.py`); the characterizer's slowest record and the Liberty check's slowest state and
largest values are in `tests/test_libcheck.py`; the Monte Carlo walk in `tests/test_mc.py`. Seven
deliberate test-bug patches (`tests/cases/worst_*.patch`: min and max exchanged in prescaler_report
twice, clkmode, prescaler, tempmap, mc and xor_kit) are applied to copies of the modules, and each copy
must fail the same checks. The OpenSTA slacks `tests/test_block.py` reads (setup from `report_worst_slack
-max`, hold from `-min`) are `worst_slacks`, tested on unequal lines in both orders. Not tested this
way: the in-band gain of jb_clkmode (a `meas ... max` in an ngspice deck).

**The benches as the reports state them.** Each report whose figures come from ngspice decks ends with a
section "Bench: the decks of one point" that shows every line of the decks of one representative point,
built by the deck functions its generator runs (`prescaler.bench_deck`, `prescaler.simulate_deck`,
`chain.deck`, `clkmode.dc_deck` / `ac_deck` / `tran_deck`, `mc.die_lines`, `divbench.run_point_deck`,
`rowcells_compare.deck_of`), never copied, with the text around it saying what differs for the other
rows: `reports/chain.md`, `prescaler23.md`, `refdiv.md`, `div2.md`, `tempmap.md` (and a subset's report),
`mc.md`, `clkmode.md`, `rowcells.md` and `etspc23_explore.md`. Loads the text had not stated are now
stated: the ideal shifter's 10 fF on MB and 6 fF on MODE in the chain study (below), 2 fF on the load
inverter's output in the runs of `prescaler.simulate` (refdiv.md's C(CK) column, prescaler23.md's model
comparison, the chain study's window and the chain macros' reports) and in clkmode.md's driving run,
2 fF on B in the ETSPC loop map (whose set-up paragraph now states its loop, run and judgment), and
clkmode.md's driving sentence now says how much of each segment is left out (at most half of it:
40 and 100 periods, not 120). `tests/test_bench_sections.py` and `tests/test_chain.py` (no ngspice
run; about 15 CPU-s) check that each committed report holds exactly the section its code builds from
this run's netlists, and that a 1 fF capacitor planted in any one deck function, a deck line changed
or left out, and a section removed, doubled or moved each fail. What this cannot tell: a section shows
one point per kind of run, so a load added only at another corner or frequency would get past it.

At TT 1.20 V 27 C (extracted, both loads, `reports/prescaler23.md`, the judgment above): /2 from 5.20 to
9.70 GHz at 0.60 V offset (the inverter alone: 1.15-11.10; with the next prescaler as load it fails at
4.55-5.15 GHz, so 1.15-4.50 GHz is an island), /3 from 5.70 to 10.20 GHz at 0.40 V (the level jb_clkmode
sets), 216 uW at /2 fmax (45.0 GHz/mW, load inverter included); the kit's dfrbp_1 divide-by-2 reaches
3.20 GHz in the same bench. At SS 1.08 V 125 C (offsets 0.54 / 0.36 V, jb_clkmode's levels at that
supply): /2 3.05-6.05 GHz, /3 4.10-6.30 GHz, both modes 4.10-6.05 GHz; the kit's divider 2.00 GHz. Under
the looser judgment of the previous reports (0.3/0.7 VDD, 5 %, SS at 1.20 V with 0.60 / 0.40 V) the
same cell gave TT /2 1.15-10.55 and SS /2 4.20-8.05 GHz: the report shows per band how far the edges
move and the levels Q reaches (TT /2: Q's lowest high level 0.89 VDD, highest low level 0.15 VDD).
Unmet (`UNMET.md`): /2 fmax at TT 9.70 GHz (aim 13), with wire resistance 9.15 GHz (aim 11), the SS
both-mode band 1.95 GHz wide (aim 2). In /3, Q rests near mid-rail for about one input period in three
(`UNMET.md` prescaler_div3_midrail): the Verilog model promises only the rising edges.

Guaranteed division range per temperature (both modes must divide at TT 1.20 V and at SS 1.08 V, with both loads; extracted prescaler, ideal offset source at VDD/2 for /2 and VDD/3 for /3: TT 0.60 / 0.40 V, SS 0.54 / 0.36 V; `reports/tempmap.md`). Each corner takes the VBN that widens its band most:

| T C | no bias (VBN 0 V), GHz | bias taken: TT / SS | guaranteed with that bias, GHz |
|---|---|---|---|
| -40 | none | +0.30 V / +0.30 V | 6.20-6.55 |
| 27 | 5.70-5.85 | 0 / 0 | 5.70-5.85 |
| 125 | none | -0.30 V / -0.30 V | none |
| 150 | none | -0.30 V / -0.30 V | none |

At the kit's slow corner the prescaler's bands sit about 3 GHz below TT's (SS 27 C, VBN 0: /2 3.30-5.85,
/3 3.40-6.20 GHz; TT: /2 5.20-9.70, /3 5.70-10.20), so the common band is at most a sliver; at 125 and
150 C TT's /3 band without bias shrinks to 9.05-9.75 and 9.15-9.65 GHz. Forward bias at -40 C widens
both corners' bands (TT +0.30 V: 6.20-10.65 GHz both modes) and reverse bias at 125-150 C brings TT's /3
back down (5.65-9.20 GHz), but neither closes the gap to SS. Unmet (`UNMET.md`,
tempmap_*): every temperature, with and without bias. A subset of the map (any of TEMPS, CORNERS, VBN
narrower than the full map) leaves `reports/tempmap.md` and `tempmap.png` as they are and writes
`build/tempmap-subset/tempmap.md` and `.png`: they name the corners, temperatures and biases run, and
state a guaranteed range only where both TT and SS ran (else "None stated", naming the corner missing);
`tests/test_tempmap.py` runs the Makefile's command for `TEMPS=150 CORNERS=tt` on cached points.

## Blocks, the reference divider, Liberty, timing, planted faults

```
make block      # OpenROAD block of every row cell (flow/block.v) -> merged GDS, kit DRC + LVS
make block-density  # the same block placed at 0.35 and 0.40 (CI: 0.40)
make refdiv     # jb_tspc23_ref: TSPC 2/3 with the AOI21 mode gate, a hard macro of our cells -> reports/refdiv.md
make lib-char   # Liberty (TT 1.20 V 27 C, SS 1.08 V 125 C, FF 1.32 V -40 C) from extracted rows -> lib/*.lib, reports/liberty.md
make sta        # OpenSTA: the three Liberty corners on the block, generated clocks on the dividers
make faults     # planted faults on damaged copies; which check catches each -> reports/faults.md
```

- `flow/block.py` runs `flow/block.tcl` (OpenROAD, plain Tcl): floorplan on JbSite, endcaps, taps by
  our policy (each row starts and ends with a jb_tap, one at most every `tap_pitch`), VBN/VNW routed as
  ordinary nets from ports to the first tap of each row (the rows' Metal2 stripes carry them on), PDN
  from the Metal1 rails straight to TopMetal1 stripes, placement, routing on Metal3-Metal5 (Metal2 holds
  the cells' bias stripes, so a vertical Metal2 wire would cross them), fill. KLayout merges the DEF with
  our GDS (the kit's layer map), adds a substrate tie (SUB) and supply labels; the kit's `run_drc.py`
  (full deck, no density) and `run_lvs.py` (against a CDL from OpenROAD's netlist and our hand CDLs)
  must pass. `reports/block.png` is the routed block. Placement density is 0.30; at 0.35 and 0.40 it
  routes with no violation and passes DRC and LVS too (CI places it at 0.40, `make block-density` at
  both; last run of 0.35 in the CI of 540c26d: route 0 violations, DRC 0, LVS PASS), since the pin ports keep only points
  whose Via1 and Metal2 patch clear the bias stripes (`tech/README.md`, pin access). Its timing
  (`make sta`, no wire parasitics yet) is not met: rows block_setup_slack_ss and block_hold_slack_ff.
- The reference divider is built the same way from jb_dff_neg x2, jb_inv_x1 and jb_aoi21_x1; its LVS
  is against the flat hand CDL `cells/jb_tspc23_ref/jb_tspc23_ref.cdl`. The generator could not place
  30 devices in one row model (the three-track channel), so the reference is a placed-and-routed macro.
- Liberty: `sim/charlib.py`, our own characterizer (body pins VBN/VNW as `pwell`/`nwell` pg_pins, and
  dynamic cells whose states need programmed input sequences), at most 3 ngspice at once: 5.9 min with
  3 jobs on an 8-core machine (17.3 min of CPU, 603 ngspice runs; `make lib-char`, build/char/runtime.txt).
  5x5 NLDM delay/transition, input capacitance, internal power, leakage per state, setup/hold (one value)
  for latches and the flip-flop. A table point that several states make (an arc reached from different
  internal states, a divider's periods) holds the slowest state, with that state's transition and
  energy; input capacitance and input-pin energy are the largest over the pin's edges; an arc's output
  must have settled (within 2 % of its rail, or at rest) before its edge, else the run stops
  (jb_aoi21_x1 and jb_tspc_ll take 3 ns between edges: at SS with their largest load 1.5 ns left them
  3-6 % short).
  CI regenerates every cell at one corner, dealt by a fixed seeded shuffle over TT, SS and FF
  (jb_clkmode goes with jb_prescaler23, its CKP load), and compares each regenerated
  cell group and the header with `lib/` byte for byte (`tests/test_liberty.py`; `make lib-char`
  regenerates every cell at every corner); that shows only that the characterizer is deterministic. Whether the values
  are right is `tests/verify/libcheck.py`, which shares no code with `sim/`: its own Liberty reader,
  stimuli written from each cell's function, its own decks and measurements (the netlists are the same
  Magic extraction of each cell's sign-off row). `tests/test_libcheck.py` runs it in CI on all three
  corners (561 entries each, jb_clkmode included; about 250 CPU-s): every timing arc at three points of its tables in every
  state it knows (the table must hold the slowest) within 5 % + 2 ps, transitions the same, the arcs'
  internal power within 8 % + 0.2 fJ, input capacitance within 10 %, input-pin energy within 10 % +
  0.2 fJ, leakage per state within 5 % + 1 pW (static) or 5 % + 5 pW (floating nodes) and its mean,
  setup and hold (the cell captures at the claim + 10 ps and not at - 10 ps), timing_sense and
  timing_type against the simulated edges, max_transition/max_capacitance against the tables.
  **What each cell does, and the header.** The checker also judges every attribute that says what a
  cell does against the simulated cell: each output pin's `function`, a `latch` group's `enable` and
  `data_in`, an `ff` group's `clocked_on` and `next_state`, read by its own Liberty-expression parser
  (`!` `'` `^` `&` `*` space `|` `+`, parentheses, 0/1; three-valued, so a state not yet set stays
  unknown). Combinational and tie cells: `.op` at every input vector. Latches and jb_dff_neg: a
  transient from each clock level and data vector, the clock toggled, the data moved to every vector,
  the clock toggled back (edges 1.5 ns apart; 8 runs for the TSPC latches and jb_dff_neg, 32 for
  jb_imp_latch, one deck per cell). The dividers: their free-running characterization clock. Outputs
  are sampled just before each next edge: 1 above 0.7 VDD, 0 below 0.3 VDD, between is no logic level
  and fails where the Liberty gives one. The Liberty's own latch / flip-flop model runs the same
  sequence: a move where it says the state holds names `enable` / `clocked_on`; loaded states that
  disagree name `data_in` / `next_state` ("or the output's function": an inverted output and an
  inverted data_in are the same cell). Each attribute must be seen at every data vector, with a change
  to 0 and to 1 and a hold of each state, or it fails as "not checked: CELL ATTRIBUTE"; so does any
  other attribute of a cell or pin (statetable, clear, preset, three_state, internal_node, ...) and a
  `function` on a cell with no functional stimulus (the ETSPC stages state none). `clock : true` must
  sit on the enable / clocked_on pins and only there. The header is read, never assumed: every unit
  (`time_unit`, `capacitive_load_unit`, `voltage_unit`, `current_unit`, `leakage_power_unit`,
  `pulling_resistance_unit`; energy = capacitive_load_unit x voltage_unit^2) converts the tables'
  numbers; the stimuli are ramps at the header's slew thresholds and delays run from its input to its
  output threshold (every whole-percent crossing of each output edge is kept, so saved results are
  judged at any header's thresholds). A header that lies fails the comparison: each table's slew and
  load read at its units must be what was simulated, and the median of simulated / Liberty over the
  delays, capacitances, static leakages and energies must lie within 0.8-1.25 (a unit off by 10 or
  1000 is named). A move too small for the tolerances (a 21/79 % or 49/51 % threshold) is caught by
  comparing each threshold with the convention the project states (transitions 20-80 %, delays 50 %,
  `slew_derate_from_library` 1); `current_unit` (1uA) and `pulling_resistance_unit` (1kohm), which no
  table uses, are compared with that convention only. `nom_voltage`, `voltage_map` (VDD, VNW = the
  supply, VSS, VBN = 0 V), `operating_conditions` and `nom_temperature` are compared with the corner
  the deck simulates, which is the checker's own (chosen by `--models`), not the header's. A missing,
  unknown or unparsable header attribute, unit, template variable or expression is an error. Case
  `c-liberty-function` (`tests/fixtures/`: jb_aoi21_x1 with an OAI21 function, jb_imp_latch with A and
  B swapped in `data_in`, a 10/90 % header) has each copy rejected on its own, naming the cell or the
  header and the attribute (the 10/90 copy is also re-simulated for jb_inv_x1 at its own thresholds,
  whose transitions then disagree); so are damaged copies of one attribute of one cell (an input
  swapped, an output inverted, AND/OR, a latch's enable inverted, data_in changed, an ff's clocked_on
  inverted, next_state changed, an unknown attribute, a function with no stimulus, a missing `clock`),
  each of the eight thresholds moved 1 % each way, each unit changed, nom_voltage / nom_temperature /
  voltage_map / the operating temperature changed, and garbled input. What this cannot tell: an
  inverted output from an inverted data_in (above); a divider's `IQ` from `IQN`; behaviour beyond
  these stimuli (dynamic nodes are held at most 4.5 ns). **Not met** (`UNMET.md`
  liberty_prescaler23_ff): jb_prescaler23's `ff` group (clocked_on "!CK", next_state "IQN") and Q's
  function "IQ" at all three corners. At its characterization clock (full-swing ramp, half period
  0.4 ns) Q divides by 2 but, sampled before each clock edge, reads high, low, high, then 0.62-0.65 V:
  Q falls fully after one rising edge and only to mid-rail after the next, so no edge of CK toggles a
  clean state and a Liberty `ff` cannot describe it. Its timing tables are as measured; its logic
  description is not the cell's. The damaged-copy tests count only failures beyond this one. Damaged
  copies must each be rejected naming the cell and entry, while the other cells pass: each entry type
  x 2 and x 0.5, a rise table swapped with its fall table, a sense or edge type swapped, setup/hold x 2
  and x 0.5, the case c-liberty-entry-types (jb_buf_x8's transitions halved, jb_inv_x1's capacitance
  doubled), and a copy of `sim/charlib.py` with a deliberate test bug (`tests/cases/charlib_fastest_record.patch`,
  the fastest record kept) regenerating jb_etspc_n. What this cannot tell: a factor of 2 on a setup or
  hold value within about 20 ps of zero, on a leakage state under about 10 pW or an energy under about
  0.4 fJ (the absolute parts of the limits), and a rise/fall swap where the two tables lie within the
  tolerance of each other at all three points (jb_buf_x8's delays differ by 5-13 %).
  The files before this check (79feffc) failed it on: jb_aoi21_x1's B -> Y rise (A1 = A2 = 0 only; with
  one of them high it is 38 % slower), jb_imp_latch's CK -> Q rise (the A path only; the B path 10 %
  slower), jb_dff_neg's CK -> QN (D set while CK was high only; set while CK was low 9 % slower at
  0.7 ns), input-pin energy (averaged, missing for jb_mobius_div2's CK, jb_etspc_p, jb_imp_latch's B;
  jb_prescaler23's last clock edge counted to the end of the run, 4 x), dynamic-state leakage (a 5 ps
  step: up to 100 pW off), and jb_aoi21_x1 / jb_tspc_ll at SS (an edge before the previous output had
  settled: A1 -> Y rise 7 % fast). The characterizer now covers those states and the files are
  regenerated; the block's worst SS setup slack (OpenSTA, `UNMET.md` block_setup_slack_ss) moved from -0.329 to
  -0.332 ns, its FF hold slack stayed at -0.008 ns. `jb_prescaler23` is CK->Q in its divide-by-2 mode only (MODE is the clock
  level); `jb_etspc_p` does not win its ratio at its default sizes (stated in `reports/liberty.md`).
- `make faults` damages copies of a cell's sign-off row (Metal1 and GatPoly spacing one 5 nm grid step
  below M1.b/Gat.b, the only contact of a node, IMP A/B swapped, an internal net cut, the only VBN via,
  a ring gap, nBuLay, one device's W or L one 0.001 um CDL step up or down (the kit's LVS compares MOS
  W and L exactly), a CDL net, two ports swapped on a `.SUBCKT` line (VBN/VNW, CK/Q), a broken rule
  value) and records which check caught each; `tests/test_faults.py` fails if one is missed. The
  damage is done by test harnesses on copies (`tests/faults.py` on a sign-off row built by
  `signoff.wrapper`, `tests/abutment_plants.py` on a copy of the library in memory, a kit cell copied
  into a scratch library in `tests/test_xor_kit.py`): the product's scripts have no damage switch. The
  partners, which must pass: the same edge moved to exactly the rule (DRC clean), W and L rewritten at
  their exact values, and the committed `.SUBCKT` lines (LVS PASS).
  A LEF pin moved off its shape is caught by OpenROAD's detailed router (a short between the moved
  pin's net and the cell's own output, `tests/test_block.py`); a Liberty entry off by 2, a swapped edge
  or sense, or the fastest state kept by the independent Liberty check (`tests/test_libcheck.py`).
- Tools: Magic for extraction (klayout-pex needs Python 3.12 and a venv), OpenROAD's own `tapcell` only
  for endcaps (its tap pattern is a checkerboard across rows, which our isolated rows cannot use).
- ngspice on this machine is built with OpenMP and runs two threads per process whatever
  `OMP_NUM_THREADS` says. With more threads than cores the waiting threads spin: two 1 s prescaler runs
  at once on two cores took 2.6 min. Every bench writes the kit's `.spiceinit` plus `set num_threads=1`
  into its run folder (`sim/divbench.py` `spiceinit`); three such runs at once on two cores take 1.6 s.


**Monte Carlo.** `make mc` runs 100 dies of the extracted prescaler at TT 27 C (die i uses ngspice
seed 1000+i) with the kit's process statistics (`mos_tt_stat`) and device mismatch combined, each die at
VBN -0.3, 0, +0.15 and +0.3 V (every run checked to have drawn the same die), judged by the band method
with the inverter load, fmax by a walk up from 8 GHz: `reports/mc.md`, `mc.png`, `mc_samples.csv`; one
ngspice process per CPU at most (`MC_JOBS`, `MC_CPUS`). `make mc-check` regenerates the first 5 dies and
`tests/test_mc.py` (CI) the first one at VBN 0 and +0.3 V; `tests/test_tempmap.py` (CI) re-checks the four TT 150 C
/2 bands (each edge passes, one 0.05 GHz step beyond fails, two seeded points inside pass; `make tempmap-check`
checks every 0.05 GHz point inside) and, for each unmet row, the two edges that set its figure. At VBN 0 the mean /2 fmax is 11.14 GHz (sigma 1.28; 4 % of the
dies do not divide at 8 GHz), 12.05 GHz at +0.3 V; /3 fails at 8 GHz on 28 % of the dies at VBN 0.

**Dual-modulus chains.** In our prescaler the modulus is the clock's DC offset, so a
divide-by-4/5 or 8/9 must lower CKP's offset for one prescaler cycle per output cycle, at the right
moment: `python3 sim/chain.py window` shows that the low-offset pulse must start within about one input
period of a rising edge of the prescaler's Q, a window fixed in time by gate delays. `make chain`
(`sim/chain.py study`, `reports/chain.md`, 484 simulations, about 2 h with 2 ngspice jobs) finds by the
band method and the judgment above where both chains built from the extracted cells divide N with MC = 0
and N + 1 with MC = 1, at TT 1.20 V 27 C and SS 1.08 V 125 C, over 3-9 GHz: with an ideal shifter (a
behavioural source, with 10 fF from MB and 6 fF from MODE to ground, the only loads on the mode path
besides its cells) 4/5 at TT 5.45-7.50 GHz and 8/9 at TT 5.60-7.00 GHz; with jb_clkmode plus a 40 fF
step capacitor 4/5 at TT 5.40-6.55 GHz; at SS none of them anywhere (MC = 1 leaves the ratio at N),
although the prescaler alone still answers a low-offset pulse there: the mode path's delay misses the
window. The two loads set the 4/5 band's edges: without them (`python3 sim/chain.py point GHZ 4 MC
--shifter ideal --no-mode-loads`) the chain works at 5.50 and 8.25 GHz and not at 5.45 and 8.50 GHz
(MC = 1 divides by 4 at 5.45, by nothing clean at 8.50), so the top would read about 0.75 GHz higher.
`reports/chain.md` states every cell, source and load of its decks in its set-up paragraph
(`chain.setup_text`, written from the decks' constants) and shows every line of the decks of one point
in its last section (`chain.bench_lines`); `tests/test_chain.py` fails when the code's decks differ
from what the committed report shows. `tests/verify/chain_check.py` (no code from `sim/`) builds the
chain from that paragraph alone and re-measures a band: CI checks every band of the report (both edges
work, one step beyond each does not), and that the same report without its sentence on the two loads,
or with the 4/5 band's edge moved one step either way, is rejected (`make verify-chain`: every band,
every 0.05 GHz point inside). The timing window's runs now take each corner's temperature:
its SS table was run at 27 C under an SS 125 C label before; re-run at 125 C it still shows single /3
periods after a pulse (and some /4 and /5), so the conclusion stands. `make div45` builds
`jb_div45` (`cells/jb_div45/`), the digital part of the 4/5 as an OpenROAD macro from our cells: kit DRC
0, LVS PASS against its hand CDL, and its extracted netlist with an ideal shifter follows MC (4, 5, 4)
and its Verilog model edge by edge at TT 6 GHz. `make div89` builds `jb_div89` (`cells/jb_div89/`) the
same way: the 4/5 chain, a jb_mobius_div2 on its output, MC gated by that output; kit DRC 0, LVS PASS,
and extracted it follows MC (8, 9, 8) and its model edge by edge at TT 6.125 GHz (clean at TT 5.75-6.5
GHz on a 0.125 GHz grid). At SS 1.08 V 125 C neither macro divides by N + 1 at any frequency of 3-6 GHz
(`python3 sim/chain.py sweep NETLIST CELL --corner ss`). Unmet (`UNMET.md`): a band common to TT and SS
for each chain (none: no SS band), the macros at SS (div45_macro_ss, div89_macro_ss). CI re-measures
each committed band with the independent check (its edges work, one 0.05 GHz step beyond each does
not) and checks with the study's own bench that SS does not work at the TT band's seeded point.

**Cells against their models.** `tests/test_models.py` extracts every logic row cell in its sign-off
row (Magic, coupling C) and drives it in ngspice at TT (1.20 V, 27 C) and SS (1.08 V, 125 C) with
vectors that walk every input combination and every single-input change from each (one every 2 ns,
50 ps edges); outputs read 0.5 ns after each step are compared bit by bit with Icarus running the
cell's Verilog model (1 above 0.7 VDD, 0 below 0.3 VDD, anything between matches nothing). Models with
an inverted output, a wrong clock edge or swapped inputs must fail. One known disagreement is kept
visible as two rows of `UNMET.md`: `jb_etspc_p` with CK = 0 and D = 1 is a ratio fight its clocked PMOS
loses (Y at 0.44 V TT / 0.45 V SS where the model says 1). About 40 s. At the end of `make test` a table
lists each cell's DRC, LVS and model checks and each planted fault with the check that caught it.
