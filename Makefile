# jetbias: one target per job. `make` builds every cell and its views and signs them off;
# `make test` runs every test. Both install what they need (crates through cargo into build/,
# a venv with the pinned requirements.txt); `make check-tools` names any machine tool missing.

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export PYTHON_EXE ?= /opt/eda/bin/python3
export OMP_NUM_THREADS := 1
# (not nproc: it obeys OMP_NUM_THREADS, exported below)
JOBS ?= $(shell python3 -c 'import os; print(len(os.sched_getaffinity(0)))' 2>/dev/null || echo 2)
JETBIAS := target/release/jetbias
VENV := build/venv
PEX_PS := build/pex/chk_jb_prescaler23.pex.spice

# Rust: crates live in build/ (nothing read from or written to HOME). The cargo on PATH when it
# runs (a rustup proxy runs only with a toolchain in its home), else Debian's cargo and rustc
# (.ci/run installs them). The workspace builds with Rust 1.85 (Cargo.toml rust-version).
export CARGO_HOME := $(CURDIR)/build/cargo
ifeq ($(shell cargo --version >/dev/null 2>&1 && rustc --version >/dev/null 2>&1 && echo ok),ok)
CARGO := cargo
else
CARGO := /usr/bin/cargo
export RUSTC := /usr/bin/rustc
export RUSTDOC := /usr/bin/rustdoc
endif
SAT_RUNNER := $(firstword $(wildcard $(ORTOOLS)/bin/sat_runner /opt/or-tools/bin/sat_runner) $(shell command -v sat_runner))

.PHONY: abut-array abut-compare div45 div89 chain verify-chain verify-figures block-density mc mc-check sta lib-char refdiv block faults port-pairs sim verify modecell tempmap tempmap-check etspc23 rowcells div2 report all cells lib drc lvs signoff bench test test-rust test-py pictures venv clean check-tools xor release

all: signoff report

# Every machine tool a target calls, with a one-line error naming each one missing.
TOOLS := ngspice magic netgen sta openroad yosys klayout iverilog vvp z3 python3
check-tools:
	@miss=""; \
	for t in $(TOOLS); do command -v $$t >/dev/null 2>&1 || miss="$$miss $$t"; done; \
	command -v ngspice >/dev/null 2>&1 && { ngspice --version 2>&1 | grep -q "ngspice-45" || miss="$$miss ngspice-45(found:$$(ngspice --version 2>&1 | grep -o 'ngspice-[0-9]*' | head -1))"; }; \
	$(CARGO) --version >/dev/null 2>&1 || miss="$$miss cargo(working)"; \
	test -n "$(SAT_RUNNER)" || miss="$$miss sat_runner(OR-Tools:\$$ORTOOLS/bin)"; \
	$(PYTHON_EXE) -c "import klayout.db" >/dev/null 2>&1 || miss="$$miss PYTHON_EXE=$(PYTHON_EXE)(with-klayout)"; \
	python3 -c "import venv, ensurepip" >/dev/null 2>&1 || miss="$$miss python3-venv"; \
	test -d $(PDK_ROOT)/ihp-sg13g2 || miss="$$miss kit:ihp-sg13g2-under-PDK_ROOT=$(PDK_ROOT)"; \
	test -z "$$miss" || { echo "check-tools: missing:$$miss"; exit 1; }

$(JETBIAS): Cargo.toml $(shell find crates tech -type f 2>/dev/null)
	$(CARGO) build --release --locked

# Every library cell: GDS (build/lib, never committed) and the committed LEF (lib/).
cells lib: check-tools $(JETBIAS)
	$(JETBIAS) lib -o build/lib
	mkdir -p lib && cp build/lib/jetbias.lef lib/jetbias.lef

# Kit DRC (full deck, no density) and LVS (deep, strict ports) on every cell; abutment by construction:
# each row cell beside synthetic worst-case neighbours, itself and its mirror (klayout/abutment.py).
signoff drc lvs: lib
	$(PYTHON_EXE) klayout/signoff.py all build/lib build/signoff --jobs $(JOBS) --param-sets tests/cases/param_sets.txt | tee build/signoff.txt

# The all-pairs abutment array (every ordered pair of row cells, R0/MX rows, half mirrored): kit DRC.
# Its cost grows with the square of the cell count; CI runs the linear check of `signoff` instead.
abut-array: lib
	$(PYTHON_EXE) klayout/signoff.py array build/lib build/abut-array

# The same planted boundary faults in the linear check and in the all-pairs array: reports/abutment.md.
ABUT_PLANTS := jb_dff_neg:right:P+_Activ:1 jb_inv_x4:right:Activ:16 jb_tspc_ll:right:Activ:16 jb_inv_x2:left:Metal1:1
abut-compare: lib
	$(PYTHON_EXE) tests/abutment_plants.py compare build/lib build/abut-compare $(addprefix --plant ,$(ABUT_PLANTS)) \
	  --out reports/abutment.md

bench: $(JETBIAS)
	@mkdir -p build
	$(JETBIAS) bench | tee build/bench.txt

pictures: lib
	klayout -zz -r klayout/row_picture.py -rd lib=build/lib -rd png=tech/row.png
	klayout -zz -r klayout/cell_pictures.py -rd lib=build/lib

venv: $(VENV)/.installed
$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# One library generation for the whole test run (build/test-lib, never copied into lib/: the
# committed LEF is compared with it), shared by the cargo tests and pytest.
# The library generation (one solver thread) runs while cargo compiles the tests.
test: check-tools $(JETBIAS) venv
	@mkdir -p build
	rm -rf build/test-lib
	@( $(JETBIAS) lib -o build/test-lib > build/test-lib.log 2>&1; echo $$? > build/test-lib.rc ) & \
	  $(CARGO) test --release --locked --no-run > build/cargo-test.log 2>&1; rc=$$?; wait; \
	  cat build/test-lib.log; test "$$(cat build/test-lib.rc)" = 0 || { echo "test: library generation failed"; exit 1; }; \
	  test $$rc = 0 || { cat build/cargo-test.log; exit 1; }
	JETBIAS_SHARED_LIB=$(CURDIR)/build/test-lib $(CARGO) test --release --locked > build/cargo-test.log 2>&1 \
	  || { cat build/cargo-test.log; exit 1; }
	@grep -E "^test result" build/cargo-test.log
	JETBIAS_LIB=$(CURDIR)/build/test-lib $(VENV)/bin/pytest -q --durations=12 tests

clean:
	rm -rf build target

# A release: refused while UNMET.md holds a row or the tree is not clean; then the views of
# every cell (LEF, Liberty, hand CDL, Verilog model) and their GDS in build/release/.
release:
	@python3 tests/unmet.py rows >/dev/null || { python3 tests/unmet.py rows | tail -1; echo "release: refused while UNMET.md holds a row"; exit 1; }
	@test -z "$$(git status --porcelain)" || { echo "release: refused: the git tree is not clean"; exit 1; }
	$(MAKE) all
	@test -z "$$(git status --porcelain)" || { echo "release: refused: make changed committed files"; exit 1; }
	mkdir -p build/release
	tar czf build/release/jetbias-$$(git describe --always).tar.gz lib cells/*/*.cdl cells/*/*.v -C build lib

# Short committed report: the sign-off table and the area beside the kit's cells. Nothing that
# varies from run to run goes into a committed file: the solve times are `make bench`
# (build/bench.txt), the sign-off wall time stays in build/signoff.txt.
report: signoff
	@python3 klayout/cell_reports.py lib/jetbias.lef build/signoff.txt
	@cat reports/signoff.md

# Divide-by-2 from our extracted Moebius cell beside the kit's DFF (reports/div2.md).
div2: signoff
	python3 sim/divbench.py extract build/signoff/jb_mobius_div2/chk_jb_mobius_div2.gds chk_jb_mobius_div2 build/pex
	$(PYTHON_EXE) klayout/signoff.py cdl jb_mobius_div2 | sed 's/^M/XM/' > build/pex/jb_mobius_div2.sch.sp
	python3 sim/div2_report.py build/pex/chk_jb_mobius_div2.pex.spice build/pex/jb_mobius_div2.sch.sp reports/div2.md --jobs $(SIMJOBS)

# Our INV/BUF (extracted) beside the kit's: delay, leakage, area (reports/rowcells.md).
rowcells: signoff
	python3 sim/rowcells_compare.py build/signoff reports/rowcells.md

# Mode map of the three-stage ETSPC loop against the clock offset (reports/etspc23_explore.md).
etspc23:
	python3 sim/etspc23_explore.py reports/etspc23_explore.md

# The divide-by-2/3 prescaler from source: generation, its sign-off row, Magic extraction,
# ngspice benches (offset windows, fmin/fmax, power, sensitivity, kit-DFF anchors): reports/prescaler23.md.
SIMJOBS ?= $(JOBS)
sim: $(PEX_PS)
	python3 sim/divbench.py extract build/sim/jb_prescaler23/chk_jb_prescaler23.gds chk_jb_prescaler23 build/pex --resistance
	python3 sim/prescaler_report.py $(PEX_PS) chk_jb_prescaler23 reports/prescaler23.md --jobs $(SIMJOBS) \
	  --rc build/pex/chk_jb_prescaler23.rc.spice --cache build/sim_cache

# Every claim of reports/prescaler23.md the independent suite reads (tests/verify/: its own decks
# and judgment, nothing from sim/), re-measured on the same extracted netlists, with damaged copies
# of each: a table of claim, claimed, measured, verdict; fails if one does not hold. jb_prescaler23's
# bands under both loads the report names (the inverter; the next jb_prescaler23 clocked by Q), every
# 0.05 GHz point inside each, the sub-table's bands under each load alone and with settling doubled,
# the levels of Q. VERIFY_LOAD ('none', '2 fF on Q',
# '2 fF on its output') replaces the report's capacitance beside the inverter.
# Then the README's table 'Guaranteed division range per temperature' (verify.py readme): each band,
# every 0.05 GHz point inside and one step beyond each edge, both modes at TT and SS at the row's
# temperature and bias, under both loads (up to 8 runs a point), its edges moved one step each way,
# and the biases swapped; build/verify-readme. Both run; the target fails if either does not hold.
RC_PS := build/pex/chk_jb_prescaler23.rc.spice
$(RC_PS): $(PEX_PS)
	python3 sim/divbench.py extract build/sim/jb_prescaler23/chk_jb_prescaler23.gds chk_jb_prescaler23 build/pex --resistance
verify: $(PEX_PS) $(RC_PS)
	rm -rf build/verify build/verify-readme
	status=0; \
	python3 tests/verify/verify.py check reports/prescaler23.md $(PEX_PS) chk_jb_prescaler23 --rc $(RC_PS) \
	  --out build/verify $(if $(VERIFY_LOAD),--load "$(VERIFY_LOAD)") || status=1; \
	python3 tests/verify/verify.py readme README.md $(PEX_PS) chk_jb_prescaler23 --out build/verify-readme || status=1; \
	exit $$status

# Every figure of reports/refdiv.md and reports/div2.md and the README's kit-divider figures (TT, SS)
# re-measured by tests/verify/figures.py (its own decks and reading of each report's bench, nothing
# from sim/): each row's band top (fmax divides, fmax + 0.05 GHz does not), div2's every 0.05 GHz
# point inside, powers within 3 %, C(CK) within 3 % (+ half a unit of its last digit), GHz/mW from
# the claims, areas against the LEFs, the text's figures against the table; a table of file, row,
# figure, claimed, measured, verdict in build/verify-figures; fails if one does not hold.
# Netlists: the prescaler's and the Moebius cell's Magic extraction in their sign-off rows, the
# reference macro's (make refdiv), the two hand CDLs.
MOB_PEX := build/pex/chk_jb_mobius_div2.pex.spice
$(MOB_PEX): signoff
	python3 sim/divbench.py extract build/signoff/jb_mobius_div2/chk_jb_mobius_div2.gds chk_jb_mobius_div2 build/pex
verify-figures: $(PEX_PS) $(REF_PEX) $(MOB_PEX)
	rm -rf build/verify-figures && mkdir -p build/verify-figures
	$(PYTHON_EXE) klayout/signoff.py cdl jb_mobius_div2 > build/verify-figures/jb_mobius_div2.cdl
	python3 tests/verify/figures.py check --refdiv reports/refdiv.md --div2 reports/div2.md \
	  --readme README.md --prescaler-report reports/prescaler23.md \
	  --ps-pex $(PEX_PS) --ref-pex $(REF_PEX) --ref-cdl cells/jb_tspc23_ref/jb_tspc23_ref.cdl \
	  --mobius-pex $(MOB_PEX) --mobius-cdl build/verify-figures/jb_mobius_div2.cdl \
	  --out build/verify-figures > build/verify-figures/table.txt; rc=$$?; cat build/verify-figures/table.txt; exit $$rc

# XOR (Activ, GatPoly, Metal1) of every cell against every kit cell of the same width: none may be equal.
xor: lib
	$(PYTHON_EXE) klayout/xor_kit.py build/lib --out build/xor.txt

# Temperature map (-40, 27, 125, 150 C; TT and SS; VBN 0 and +0.3 V; both modes) on the extracted
# prescaler: reports/tempmap.md and .png. TEMPS/CORNERS/VBN select a subset; a bad value is an error.
# A subset (any list narrower than the full map) leaves reports/ as it is and writes
# build/tempmap-subset/tempmap.md and .png, which name the corners, temperatures and biases run
# and state a guaranteed range only where both TT and SS were run.
TEMPS ?= -40,27,125,150
CORNERS ?= tt,ss
VBN ?= -0.3,0,0.15,0.3
$(PEX_PS): lib
	$(PYTHON_EXE) klayout/signoff.py wrap build/lib build/sim --cell jb_prescaler23 >/dev/null
	python3 sim/divbench.py extract build/sim/jb_prescaler23/chk_jb_prescaler23.gds chk_jb_prescaler23 build/pex
tempmap: $(PEX_PS) venv
	$(VENV)/bin/python sim/tempmap.py $(PEX_PS) chk_jb_prescaler23 --temps=$(TEMPS) --corners=$(CORNERS) --vbn=$(VBN) \
	  --jobs $(SIMJOBS) --cache build/tempmap_cache --out reports/tempmap.md --png reports/tempmap.png \
	  --subset-dir build/tempmap-subset
# The TT 150 C bands of the committed table re-checked (edges, 1 GHz points inside, one step beyond).
tempmap-check: $(PEX_PS)
	python3 sim/tempmap.py $(PEX_PS) chk_jb_prescaler23 --temps=150 --corners=tt --vbn=$(VBN) --jobs $(SIMJOBS) --check reports/tempmap.md

# The clock-offset mode cell: kit LVS (its extracted netlist), the DC test over corners and
# temperatures, the high-pass corner, and the cell driving the extracted prescaler: reports/clkmode.md.
modecell: $(PEX_PS)
	$(PYTHON_EXE) klayout/signoff.py drc build/lib/jb_clkmode.gds jb_clkmode build/modecell/drc
	$(PYTHON_EXE) klayout/signoff.py lvs build/lib/jb_clkmode.gds jb_clkmode cells/jb_clkmode/jb_clkmode.cdl build/modecell/lvs
	python3 sim/clkmode.py report build/modecell/lvs/jb_clkmode_extracted.cir $(PEX_PS) chk_jb_prescaler23 reports/clkmode.md

# Every figure of reports/clkmode.md (every row of its tables), reports/rowcells.md and
# reports/etspc23_explore.md (every cell) re-measured by tests/verify/cellreports.py (its own decks,
# netlist reader and judgment; nothing from sim/): figure, claimed, re-measured, verdict; fails if one
# does not hold (exit 1) or cannot be checked (exit 2). About 2 min on 2 cores.
.PHONY: figures-cells
figures-cells: $(PEX_PS)
	rm -rf build/figures-cells
	$(PYTHON_EXE) klayout/signoff.py lvs build/lib/jb_clkmode.gds jb_clkmode cells/jb_clkmode/jb_clkmode.cdl build/figures-cells/lvs
	$(PYTHON_EXE) klayout/signoff.py wrap build/lib build/figures-cells/wrap >/dev/null
	status=0; \
	python3 tests/verify/cellreports.py clkmode reports/clkmode.md build/figures-cells/lvs/jb_clkmode_extracted.cir \
	  $(PEX_PS) chk_jb_prescaler23 --drive all --out build/figures-cells/clkmode || status=1; \
	python3 tests/verify/cellreports.py rowcells reports/rowcells.md build/lib build/figures-cells/wrap \
	  --out build/figures-cells/rowcells || status=1; \
	python3 tests/verify/cellreports.py etspc23 reports/etspc23_explore.md --all --out build/figures-cells/etspc23 || status=1; \
	exit $$status

# Planted faults: damaged copies the kit's DRC/LVS (or the generator) must catch, beside an
# undamaged control (reports/faults.md).
faults: lib
	$(PYTHON_EXE) tests/faults.py run build/lib build/faults --jobs 3 --report reports/faults.md

# Every pair of two ports swapped on the .SUBCKT line of every cell of the sign-off table, each
# through the sign-off LVS of its wrapper (316 runs, about 11 min on 2 cores; not in CI).
port-pairs: lib
	$(PYTHON_EXE) tests/faults.py pairs build/lib build/port-pairs --jobs 2

# OpenROAD block of every row cell (flow/block.v): floorplan on JbSite, taps/endcaps, bias nets
# to the taps, PDN, place, route, fill; merged GDS; kit DRC (no density) and LVS.
block: lib
	$(PYTHON_EXE) flow/block.py flow/block.v jb_block build/block

# The same block placed denser, 0.35 and 0.40 (CI places it at 0.40 only): each must route with no
# violation and pass the kit's DRC and LVS.
block-density: lib
	$(PYTHON_EXE) flow/block.py flow/block.v jb_block build/block_d0.35 --density 0.35
	$(PYTHON_EXE) flow/block.py flow/block.v jb_block build/block_d0.40 --density 0.40

# The conventional TSPC divide-by-2/3 reference as a hard macro from our cells (OpenROAD),
# kit DRC and LVS against its flat hand CDL, Magic extraction, and the comparison table with
# the IMP prescaler and the kit's DFF dividers (reports/refdiv.md).
# A hard macro from our cells: $(call macro,CELL,BUILD_DIR) places and routes cells/CELL/CELL.struct.v,
# signs it off against cells/CELL/CELL.cdl, commits its LEF and extracts it (BUILD_DIR/CELL.pex.spice).
define macro
	$(PYTHON_EXE) flow/block.py cells/$(1)/$(1).struct.v $(1) $(2) \
	  --die "33.6 36.96" --pdn "10 4" --density 0.5 --cdl cells/$(1)/$(1).cdl
	cp $(2)/$(1).lef lib/$(1).lef
	python3 sim/divbench.py extract $(2)/$(1).flat.gds $(1) $(2)
endef
REF_PEX := build/refdiv/jb_tspc23_ref.pex.spice
$(REF_PEX): lib
	$(call macro,jb_tspc23_ref,build/refdiv)
refdiv: $(REF_PEX) $(PEX_PS)
	python3 sim/refdiv_report.py $(PEX_PS) $(REF_PEX) reports/refdiv.md --jobs $(SIMJOBS) --cache build/refdiv/results.json

# Liberty characterization of every row cell (ngspice on Magic-extracted rows):
# lib/jetbias_{tt,ss,ff}_*.lib and reports/liberty.md.
CHARJOBS ?= 3
lib-char: lib
	python3 sim/charlib.py gen build/lib build/char lib --corners tt,ss,ff --jobs $(CHARJOBS)
	python3 sim/charlib.py report lib reports/liberty.md --runtime build/char/runtime.txt

# OpenSTA: the three Liberty corners on the block of every cell, generated clocks on the dividers.
sta:
	sta -no_init -exit flow/sta.tcl | tee build/sta.txt

# Monte Carlo (kit process + mismatch statistics) of the extracted prescaler, TT 27 C, judged by the band
# method (inverter load): fmax per mode at VBN -0.3/0/+0.15/+0.3 V by a walk from 8 GHz, die i = seed 1000+i:
# reports/mc.md, mc.png, mc_samples.csv. One ngspice thread per process, at most one process per CPU
# (MC_CPUS: a taskset list, default every CPU make may use). 100 dies with 6 processes: about 40 to 80 min.
MC_SAMPLES ?= 100
MC_JOBS ?= $(JOBS)
MC_CPUS ?=
MC_OPTS = --jobs $(MC_JOBS) $(if $(MC_CPUS),--cpus $(MC_CPUS))
mc: $(PEX_PS)
	python3 sim/mc.py $(PEX_PS) chk_jb_prescaler23 --samples $(MC_SAMPLES) $(MC_OPTS) \
	  --csv reports/mc_samples.csv --out reports/mc.md --png reports/mc.png --save build/mc/results.json
# The first 5 dies regenerated (every bias) and compared with the committed rows (exact from the same
# netlist; a fresh extraction: fmax within one 0.05 GHz step, the 0.25 GHz walk exact).
mc-check: $(PEX_PS)
	python3 sim/mc.py $(PEX_PS) chk_jb_prescaler23 --check reports/mc_samples.csv --samples 5 $(MC_OPTS)

# Divide-by-4/5 and 8/9 around the IMP prescaler: a study on extracted cells of where the
# clock-offset modulus holds, by the band method at TT 1.20 V 27 C and SS 1.08 V 125 C
# (reports/chain.md; its run time is the report's last line).
chain: signoff
	python3 sim/chain.py extract
	python3 sim/chain.py study reports/chain.md --jobs $(SIMJOBS) --cache build/chain_cache

# Every band of reports/chain.md re-measured by tests/verify/chain_check.py (no code from sim/): the
# chain built from what the report's set-up paragraph states, every 0.05 GHz point of each band and
# one step beyond each edge.
verify-chain: signoff
	python3 sim/chain.py extract
	python3 tests/verify/chain_check.py reports/chain.md build/chain/pex --full --jobs $(SIMJOBS) \
	  --out build/verify-chain --cache build/verify-chain-cache

# The divide-by-4/5 macro (digital part; the offset shifter is outside): OpenROAD from our cells,
# kit DRC and LVS against its hand CDL, Magic extraction, and the extracted macro against its
# Verilog model at TT 27 C / 6 GHz and SS 125 C / 5 GHz (ideal shifter).
DIV45_PEX := build/div45/jb_div45.pex.spice
$(DIV45_PEX): lib
	$(call macro,jb_div45,build/div45)
div45: $(DIV45_PEX)
	python3 sim/chain.py macro $(DIV45_PEX) jb_div45

# The divide-by-8/9 macro (jb_div45's chain with a Moebius divide-by-2 after it and MC gated by
# its output), built and checked the same way at its working points.
DIV89_PEX := build/div89/jb_div89.pex.spice
$(DIV89_PEX): lib
	$(call macro,jb_div89,build/div89)
div89: $(DIV89_PEX)
	python3 sim/chain.py macro $(DIV89_PEX) jb_div89
