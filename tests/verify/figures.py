"""Independent re-measurement of the figures of reports/refdiv.md and reports/div2.md, and of the
README's kit-divider figures (the kit's dfrbp_1 divide-by-2 at TT and SS, which the README takes
from reports/prescaler23.md). It shares no code with sim/: the decks are the plain files beside
this one (figure_cell_point.sp, figure_kit_div2_point.sp, figure_kit_div23_point.sp), filled here
and run by ngspice, one folder per clock point; the waveform edges and means are verify.py's.

The bench is read from each report's own text, and what it does not state in a form read here is
an error naming the file:
  the judgment: "each of C output periods after S input periods lasts N input periods within P%",
  Q's hysteresis "low below L VDD, high above H VDD", the load inverter's swing "pass A VDD and B
  VDD in every output period", the load "a kit sg13g2_inv_1 on Q, no added capacitance" (no added
  capacitance is the only load read); the clock "sine clock [of] A V amplitude on VDD/k" (k = 2)
  and, in reports/refdiv.md, "(VDD/k3 for the IMP prescaler's /3" with the levels "X / Y V at V1 V,
  ..."; in reports/div2.md the level "X V at V1 V, ..." (each stated level must be VDD/k to 0.005 V
  and is the clock's DC offset); "VBN = 0 V"; the corners stated with their supplies (TT 1.20 V 27 C,
  SS 1.08 V 125 C); the band grid "on a 0.05 GHz grid from A to B GHz" (and "The kit's grid: A-B
  GHz."); the power "supply, including the load inverter" / "Supply power of the cell and the load
  inverter"; C(CK) "effective clock-input capacitance from the mean clock current at F GHz in /N (2 C
  w A / pi)": the mean of |i| of the clock source over the counted window, C = pi mean|i| / (2 w A).
What the text does not state and the suite takes (each named in its report as not stated): VNW =
VDD, SUB = VSS = 0; jb_tspc23_ref's MODE: 0 V for /2, VDD for /3 (its Verilog model); the kit's 2/3
wired as the usual one-AOI 2/3, D1 = NOT(Q1 OR (Q2 AND MODE)), D2 = Q1, output Q1 (MODE 0 V /2, VDD
/3), at VDD/2 in both modes; the offset of every divider but the IMP prescaler's /3 is VDD/2; a
time step of at most one 50th of an input period.

Circuits (each row's first cell, an unknown one is an error): "jb_prescaler23 ..., extracted"
(--ps-pex), "jb_tspc23_ref ..., extracted" (--ref-pex), "jb_tspc23_ref, hand CDL ..." (--ref-cdl:
the hand CDL, its MOS lines made subcircuit instances of the kit's models), "kit 2 x sg13g2_dfrbp_1 +
sg13g2_a21oi_1, schematic" and "kit sg13g2_dfrbp_1, Q_N to D ..." (the kit's spice), "jb_mobius_div2,
extracted ..." (--mobius-pex) and "jb_mobius_div2, hand CDL ..." (--mobius-cdl, as the ref's).
Each report must hold one row per circuit it covers (REPORT_CIRCUITS) and per corner its text
states; a row with a cell count other than the header's, a figure not read, a missing column is
an error.

A point (one Spec): the circuit at the corner's models, temperature and supply, the clock at the
mode's offset and frequency, run for S + (C + 2) N input periods. It divides by N when C counted
periods after S input periods each lie within P % of N input periods on Q (rises with the
hysteresis) and through the load (the inverter's falls from above B VDD to below A VDD). Power:
VDD x the mean VDD current (cell and load inverter) over [S T, (S + C N) T] (C whole output
periods when it divides); C(CK) over the same window.

Figures and their limits:
  fmax (band top): on the 0.05 GHz grid, not above its grid's end; fmax divides and fmax + 0.05 GHz
  does not (a `*` claims the grid's end: only there, no outside point). fmin (div2) the same at the
  bottom: `*` only at the grid's bottom; an fmin without `*` must be above it, divide, and fmin -
  0.05 fail. Inside (div2, where fmin is stated): every 0.05 GHz point divides (`check`), or K
  seeded ones (`check --sample K`, which also checks every band-top figure and K seeded figures of
  the others per file; tests/test_figures.py takes K = SAMPLE). The refdiv table states no fmin: the run below fmax is not
  checked to be the longest on the grid.
  power at fmax: the fmax point divides and its power lies within POWER_TOL (3 %) of the claim.
  power at a fixed frequency (1 GHz /2 and /3 in refdiv, 2 GHz in div2): within 3 %; the point
  must divide unless the figure is marked "(no exact ratio)" / "(does not divide)", and then must
  not.
  GHz/mW: from the claimed fmax and the claimed power: within the interval that the claimed power's
  rounding (half a unit of its last digit) and its own rounding allow.
  C(CK): within CIN_TOL (3 %) of the re-measured one at the point the text states (1 GHz /2), plus
  half a unit of the claim's last digit (a figure printed to 0.1 fF claims no more).
  area: against the LEF: within half a unit of the claim's last digit: jb_prescaler23's SIZE in
  --lef; "A (cells; macro B)": A the cells of the macro's structural netlist (--struct) by --lef,
  B the macro's SIZE in --ref-lef; the kit's rows: the kit's LEF, 2 x sg13g2_dfrbp_1 +
  sg13g2_a21oi_1 and sg13g2_dfrbp_1; '-' only on a hand-CDL row. The row heights the text states
  ("4.62 um row", "3.78 um row") against the LEFs.
  text (refdiv, the section "Where we win and where we lose (TT 27 C)"): each figure against the
  table's TT 27 C rows: the IMP prescaler's /2 and /3 fmax, its fmax over the kit 2/3's and over the
  TSPC reference's (the ratio to the claim's digits), its area; the reference's /2 fmax against
  the kit 2/3's ("loses": lower), its hand CDL's; C(CK) of the macro and of the hand CDL ("about
  14 fF against 8 fF": to the unit); "cost about a third": 1 - extracted / hand-CDL fmax nearest
  to 1/3 of 1/4, 1/3, 1/2; the four cells' area against the kit's, the macro's ("84 um2 against
  114 um2", "1242 um2": to the unit); "about twice the kit's": the macro's C(CK) over the kit
  2/3's rounds to 2; "draws less than the kit's static DFFs at 1 GHz": the reference's (extracted
  and hand CDL) power at 1 GHz below the kit 2/3's in both modes at both corners; "(below its fmin
  at 1 GHz it does not divide)" and "(marked)": the IMP prescaler's 1 GHz figures marked where
  the text says so. div2's paper line: its GHz/mW from its GHz and uW (not re-measurable).
  README (`--readme` with `--prescaler-report`): "the kit's dfrbp_1 divide-by-2 reaches F GHz in
  the same bench" (the paragraph's TT corner) and "the kit's divider F GHz" (its SS corner) each
  equal to the fmax of reports/prescaler23.md's row 'kit dfrbp_1, Q_N to D' at that corner (read by
  verify.py's reader) and re-measured as a band top in that report's bench (its judgment read
  from its text the same way) at the row's offset: F divides, F + 0.05 fails.

  python3 tests/verify/figures.py check [--refdiv R] [--div2 R] [--readme README --prescaler-report R]
      [--ps-pex P] [--ref-pex P] [--ref-cdl CDL] [--mobius-pex P] [--mobius-cdl CDL] [--lef L]
      [--ref-lef L] [--struct V] [--sample K] [--out DIR] [--jobs N]
It prints a table of file, row, figure, claimed, measured, verdict, then one FAIL line per figure
that does not hold (naming the file, the row and the figure) and the ngspice runs made; exit 1 when
one fails, 2 (one line) when a file is not read.
"""
import argparse
import concurrent.futures as cf
import dataclasses
import math
import os
import random
import re
import shutil
import subprocess
import sys
import threading

import importlib.util

HERE = os.path.dirname(os.path.abspath(__file__))
# the suite's own edges, means and report reader (tests/verify/verify.py, by its file: no search-path
# edit); nothing from sim/
_spec = importlib.util.spec_from_file_location("verify", os.path.join(HERE, "verify.py"))
verify = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(verify)

REPO = os.path.dirname(os.path.dirname(HERE))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = os.path.join(PDK_ROOT, "ihp-sg13g2")
KIT_CELLS = os.path.join(KIT, "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
KIT_LEF = os.path.join(KIT, "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")
STEPS = 50              # largest time step: one 50th of an input period
GRID = 0.05             # GHz
POWER_TOL = 0.03
CIN_TOL = 0.03
SAMPLE = 1              # CI: seeded points inside each div2 band (besides its edges)
SEED = 1
LIBS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}
# circuits: deck, netlist option (None: the kit's spice), output pin, MODE pin levels per ratio
# (fractions of VDD; None: no MODE pin), the ratios it has
CIRCUITS = {
    "ps": ("figure_cell_point.sp", "ps_pex", "Q", None, (2, 3)),
    "ref": ("figure_cell_point.sp", "ref_pex", "Q", {2: 0.0, 3: 1.0}, (2, 3)),
    "ref_cdl": ("figure_cell_point.sp", "ref_cdl", "Q", {2: 0.0, 3: 1.0}, (2, 3)),
    "kit23": ("figure_kit_div23_point.sp", None, None, {2: 0.0, 3: 1.0}, (2, 3)),
    "kit2": ("figure_kit_div2_point.sp", None, None, None, (2,)),
    "mobius": ("figure_cell_point.sp", "mobius_pex", "QN", None, (2,)),
    "mobius_cdl": ("figure_cell_point.sp", "mobius_cdl", "QN", None, (2,)),
}
CIRCUIT_NAMES = (   # (pattern on a row's first cell, circuit)
    (r"jb_prescaler23 \(.*\), extracted", "ps"),
    (r"jb_tspc23_ref \(.*\), extracted", "ref"),
    (r"jb_tspc23_ref, hand CDL\b.*", "ref_cdl"),
    (r"kit 2 x sg13g2_dfrbp_1 \+ sg13g2_a21oi_1, schematic", "kit23"),
    (r"kit sg13g2_dfrbp_1, Q_N to D\b.*", "kit2"),
    (r"jb_mobius_div2, extracted\b.*", "mobius"),
    (r"jb_mobius_div2, hand CDL\b.*", "mobius_cdl"),
)
REPORT_CIRCUITS = {"refdiv": ("ps", "ref", "ref_cdl", "kit23", "kit2"), "div2": ("mobius", "mobius_cdl", "kit2")}
KIT_AREA = {"kit23": ("sg13g2_dfrbp_1", "sg13g2_dfrbp_1", "sg13g2_a21oi_1"), "kit2": ("sg13g2_dfrbp_1",)}
REFDIV_COLUMNS = ("divider", "corner", "/2 fmax GHz", "/3 fmax GHz", "P at /2 fmax uW", "P at /3 fmax uW",
                  "GHz/mW (/2)", "P at 1 GHz /2 uW", "P at 1 GHz /3 uW", "C(CK) fF", "area um2", "loop")
DIV2_COLUMNS = ("circuit", "corner", "fmin GHz", "fmax GHz", "power at fmax uW", "GHz/mW", "power at 2 GHz uW")
NUM = r"\d+(?:\.\d+)?"
NO_RATIO = ("no exact ratio", "does not divide")


class FigureError(ValueError):
    """A file, table, row or figure not read (or a netlist not given): the check cannot run."""


# ---------------------------------------------------------------- one clock point

@dataclasses.dataclass(frozen=True)
class Judgment:
    count: int      # output periods counted
    settle: int     # input periods before counting
    tol: float      # each period within this fraction of N input periods
    low: float      # Q's hysteresis, fractions of VDD
    high: float
    swing: tuple    # the load inverter's output passes both (fractions of VDD)
    amp: float      # the clock's amplitude, V


@dataclasses.dataclass(frozen=True)
class Spec:
    circuit: str
    corner: str
    temp: float
    vdd: float
    offset: float
    ghz: float
    n: int          # the ratio: the MODE level, and the run holds count periods of it
    settle: int
    count: int
    amp: float
    levels: tuple   # (Q low, Q high, load swing low, load swing high), fractions of VDD
    cload: float = 0.0   # fF on the load inverter's output
    window: tuple = ()   # (a, b): the run ends at input period b; C(CK) and power averaged over a..b

    def folder(self):
        return (f"{self.circuit}_{self.corner}{self.temp:g}_v{self.vdd:.3f}_o{self.offset:.3f}_f{self.ghz:.4f}"
                f"_n{self.n}_s{self.settle}_c{self.count}_a{self.amp:g}_h" + "_".join(f"{x:g}" for x in self.levels)
                + (f"_cl{self.cload:g}" if self.cload else "") + ("_w{}-{}".format(*self.window) if self.window else ""))

    def stop_periods(self):
        return self.window[1] if self.window else self.settle + (self.count + 2) * self.n


@dataclasses.dataclass
class Point:
    q: list         # periods on Q (input periods), after the settling
    y: list         # periods through the load inverter
    power: float    # W
    cin: float      # F

    def divides(self, n, j):
        ok = lambda per: len(per) == j.count and all(abs(p - n) <= j.tol * n * (1 + 1e-9) for p in per)
        return ok(self.q) and ok(self.y)

    def describe(self):
        span = lambda per: f"{len(per)} periods" + (f" {min(per):.3f}-{max(per):.3f} T" if per else "")
        return f"Q {span(self.q)}, load {span(self.y)}"


def counted(edges, T, j):
    e = [x for x in edges if x > j.settle * T][:j.count + 1]
    return [(b - a) / T for a, b in zip(e, e[1:])]


def measure(t, vq, vy, idd, ick, spec):
    j = Judgment(spec.count, spec.settle, None, spec.levels[0], spec.levels[1], spec.levels[2:], spec.amp)
    T, vdd = 1e-9 / spec.ghz, spec.vdd
    q = counted(verify.rises_with_hysteresis(t, vq, j.low * vdd, j.high * vdd), T, j)
    y = counted(verify.falls_with_hysteresis(t, vy, j.swing[0] * vdd, j.swing[1] * vdd), T, j)
    a, b = ((spec.window[0] * T, spec.window[1] * T) if spec.window else
            (j.settle * T, (j.settle + j.count * spec.n) * T))
    power = -vdd * verify.mean_between(t, idd, a, b)
    cin = math.pi * verify.mean_between(t, [abs(x) for x in ick], a, b) / (2 * 2 * math.pi * spec.ghz * 1e9 * spec.amp)
    return Point(q, y, power, cin)


def cdl_as_spice(cdl, out_dir):
    """A hand CDL with its MOS lines (M...) made subcircuit instances (XM...) of the kit's models."""
    os.makedirs(out_dir, exist_ok=True)
    path = os.path.join(out_dir, os.path.basename(cdl) + ".sp")
    lines = open(cdl).read().splitlines()
    open(path, "w").write("\n".join(("X" + x) if x[:1] in "Mm" else x for x in lines) + "\n")
    return path


def subckt_of(netlist, want_pins):
    """(name, pins) of the netlist's .subckt that has the pins `want_pins`; exactly one."""
    found = []
    for line in open(netlist):
        w = line.split()
        if len(w) > 2 and w[0].lower() == ".subckt" and set(want_pins) <= set(w[2:]):
            found.append((w[1], w[2:]))
    if len(found) != 1:
        raise FigureError(f"figures: {netlist}: {len(found)} .subckt with pins {' '.join(want_pins)} (one expected)")
    return found[0]


PIN_NETS = {"SUB": "0", "VSS": "0", "VDD": "vdd", "VNW": "vdd", "VBN": "vbn", "CK": "ck", "MODE": "mode"}


def deck(spec, netlists):
    name, net_opt, out_pin, mode, _ = CIRCUITS[spec.circuit]
    T = 1e-9 / spec.ghz
    fill = {"lib": LIBS[spec.corner], "temp": f"{spec.temp:g}", "kit_cells": KIT_CELLS, "vdd": f"{spec.vdd:.4f}",
            "offset": f"{spec.offset:.4f}", "amp": f"{spec.amp:g}", "freq": f"{spec.ghz:.6g}g",
            "tstep": f"{T / STEPS:.6e}", "tstop": f"{spec.stop_periods() * T:.6e}",
            "cload": (f"CLOAD y 0 {spec.cload:g}f" if spec.cload else "* no capacitance added on y"),
            "vmode": f"{(mode or {}).get(spec.n, 0.0) * spec.vdd:.4f}", "out_pin": out_pin}
    if net_opt:
        if not netlists.get(net_opt):
            raise FigureError(f"figures: no netlist given for {spec.circuit} (--{net_opt.replace('_', '-')})")
        net = netlists[net_opt]
        want = ["CK", out_pin] + (["MODE"] if mode else [])
        sub, pins = subckt_of(net, want)
        nets = dict(PIN_NETS, **{out_pin: "q"})
        unknown = [p for p in pins if p not in nets]
        if unknown:
            raise FigureError(f"figures: {sub} in {net} has pins the bench does not know: {' '.join(unknown)}")
        fill.update(netlist=os.path.abspath(net), subckt=sub, pins=" ".join(nets[p] for p in pins))
    return open(os.path.join(HERE, name)).read().format(**fill)


def simulate(spec, root, netlists):
    text = deck(spec, netlists)
    d = os.path.join(root, spec.folder())
    shutil.rmtree(d, ignore_errors=True)
    os.makedirs(d)
    with open(os.path.join(d, ".spiceinit"), "w") as f:
        f.write(open(os.path.join(KIT, "libs.tech/ngspice/.spiceinit")).read() + "\nset num_threads=1\n")
    open(os.path.join(d, "point.sp"), "w").write(text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT, OMP_NUM_THREADS="1")
    p = subprocess.run(["ngspice", "-b", "-o", "ngspice.log", "point.sp"], cwd=d, env=env, capture_output=True,
                       text=True)
    wave = os.path.join(d, "wave.txt")
    log = open(os.path.join(d, "ngspice.log")).read() if os.path.exists(os.path.join(d, "ngspice.log")) else ""
    if p.returncode or not os.path.exists(wave) or re.search(r"simulation\(s\) aborted|Timestep too small", log):
        raise RuntimeError(f"figures: ngspice failed in {d}\n{log[-1500:]}{p.stderr[-500:]}")
    cols = [[float(x) for x in line.split()] for line in open(wave)]
    os.remove(wave)
    stop = spec.stop_periods() * 1e-9 / spec.ghz
    if not cols or cols[-1][0] < stop * (1 - 1e-6):
        raise RuntimeError(f"figures: ngspice's waveform in {d} ends before the run's stop time {stop:.4e} s")
    t = [c[0] for c in cols]
    return measure(t, [c[1] for c in cols], [c[3] for c in cols], [c[5] for c in cols], [c[7] for c in cols],
                   spec)


class Store:
    """Each Spec simulated once per store (the checks of several files and their damaged copies share
    it); `runs`: the ngspice runs made."""

    def __init__(self, root, netlists, jobs):
        self.root, self.netlists, self.jobs = root, netlists, jobs
        self.points, self.runs, self.lock = {}, 0, threading.Lock()

    def need(self, specs):
        todo = sorted({s for s in specs if s not in self.points}, key=Spec.folder)
        if not todo:
            return
        for s in todo:      # every deck filled first: a netlist not given stops the check before any run
            deck(s, self.netlists)
        os.makedirs(self.root, exist_ok=True)
        with cf.ThreadPoolExecutor(max_workers=self.jobs) as ex:
            futs = {s: ex.submit(simulate, s, self.root, self.netlists) for s in todo}
            got = {s: f.result() for s, f in futs.items()}
        with self.lock:
            self.points.update(got)
            self.runs += len(got)


# ---------------------------------------------------------------- reading the reports

def need_one(pattern, text, what, path, flags=0):
    m = list(re.finditer(pattern, text, flags))
    if len(m) != 1:
        raise FigureError(f"figures: {path}: {what} not read ({len(m)} matches of the form the suite reads)")
    return m[0]


def judgment_of(text, path):
    """The judgment and the clock amplitude the text states."""
    m = need_one(rf"each of (\d+) output periods after (\d+) input periods lasts N input periods within ({NUM}) ?%",
                 text, "the judgment (count, settling, tolerance)", path)
    h = need_one(rf"low below ({NUM}) VDD, high above ({NUM}) VDD", text, "Q's hysteresis", path)
    s = need_one(rf"pass ({NUM}) VDD and ({NUM}) VDD in every output period", text, "the load's swing", path)
    need_one(r"sg13g2_inv_1 on Q(?:, | \()no added capacitance", text, "the load (one kit sg13g2_inv_1 on Q, "
             "no added capacitance)", path)
    a = need_one(rf"[Ss]ine clock (?:of )?({NUM}) V amplitude|Clock: sine, amplitude ({NUM}) V", text,
                 "the clock amplitude", path)
    return Judgment(int(m.group(1)), int(m.group(2)), float(m.group(3)) / 100, float(h.group(1)), float(h.group(2)),
                    (float(s.group(1)), float(s.group(2))), float(a.group(1) or a.group(2)))


def corner_of(cell, path):
    m = re.fullmatch(rf"(TT|SS|FF) ({NUM}) V (-?{NUM}) C", cell.strip())
    if not m:
        raise FigureError(f"figures: {path}: corner '{cell}' not read (read like 'TT 1.20 V 27 C')")
    return m.group(1).lower(), float(m.group(3)), float(m.group(2))


def circuit_of(cell, path):
    hits = [c for p, c in CIRCUIT_NAMES if re.fullmatch(p, cell.strip())]
    if len(hits) != 1:
        raise FigureError(f"figures: {path}: unknown circuit '{cell}'")
    return hits[0]


def table_of(text, first, columns, path):
    """Rows (dicts) of the table whose header's first cell is `first`; each row must have the header's
    cells and the header every column of `columns`."""
    lines = text.splitlines()
    heads = [i for i, x in enumerate(lines) if re.match(rf"\|\s*{re.escape(first)}\s*\|", x)]
    if len(heads) != 1:
        raise FigureError(f"figures: {path}: the table with column '{first}' not read ({len(heads)} found)")
    i = heads[0]
    cells = lambda x: [c.strip() for c in x.strip().strip("|").split("|")]
    head = cells(lines[i])
    missing = [c for c in columns if c not in head]
    if missing:
        raise FigureError(f"figures: {path}: the table has no column {', '.join(repr(c) for c in missing)}")
    if i + 1 >= len(lines) or not re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", lines[i + 1].strip()):
        raise FigureError(f"figures: {path}: the table's header has no separator line")
    rows = []
    for x in lines[i + 2:]:
        if not x.startswith("|"):
            break
        c = cells(x)
        if len(c) != len(head):
            raise FigureError(f"figures: {path}: row '{x[:60]}' has {len(c)} cells, the header {len(head)}")
        rows.append(dict(zip(head, c)))
    if not rows:
        raise FigureError(f"figures: {path}: the table has no row")
    return rows


def value_of(cell, path, where, marks=(), star=False):
    """(value, decimals, star, mark) of a figure like '2.80', '0.50*', '141 (no exact ratio)'."""
    m = re.fullmatch(rf"({NUM})(\*)?(?: \(([^)]*)\))?", cell.strip())
    if not m or (m.group(2) and not star) or (m.group(3) and m.group(3) not in marks):
        raise FigureError(f"figures: {path}: {where}: figure '{cell}' not read")
    dec = len(m.group(1).split(".")[1]) if "." in m.group(1) else 0
    return float(m.group(1)), dec, bool(m.group(2)), m.group(3)


@dataclasses.dataclass(frozen=True)
class Bench:
    """What a report's text states of its bench."""
    judgment: Judgment
    offsets: dict       # {(vdd, k): volts}
    k2: int             # offset VDD/k2 (every divider's /2, and the /3 of all but the IMP prescaler)
    k3_imp: int         # the IMP prescaler's /3 offset VDD/k3_imp
    corners: tuple      # ((corner, temp, vdd), ...)
    grids: dict         # {'ours': (lo, hi), 'kit': (lo, hi)} GHz
    cin_at: tuple       # (GHz, N, fF on the load inverter's output, (first, last input period averaged)) of C(CK), or None


def bench_of(text, path, kind):
    j = judgment_of(text, path)
    k2 = int(need_one(r"amplitude on VDD/(\d)", text, "the clock's offset (VDD/k)", path).group(1))
    offsets = {}
    if kind == "refdiv":
        k3 = int(need_one(r"\(VDD/(\d) for the IMP prescaler's /3", text, "the IMP prescaler's /3 offset", path).group(1))
        for a, b, v in re.findall(rf"({NUM}) / ({NUM}) V at ({NUM}) V", text):
            offsets[(float(v), k2)], offsets[(float(v), k3)] = float(a), float(b)
    else:
        k3 = None
        lv = need_one(rf"on VDD/\d \((({NUM}) V at ({NUM}) V(?:, )?)+\)", text, "the clock's levels", path).group(0)
        for a, v in re.findall(rf"({NUM}) V at ({NUM}) V", lv):
            offsets[(float(v), k2)] = float(a)
    for (v, k), x in offsets.items():
        if abs(x - v / k) > 0.005 + 1e-9:
            raise FigureError(f"figures: {path}: the level {x:.2f} V at {v:.2f} V is not VDD/{k}")
    need_one(r"VBN = 0 V", text, "VBN = 0 V", path)
    sup = need_one(rf"\(`sim/corners\.py`: ((?:(?:TT|SS|FF) {NUM} V -?{NUM} C(?:, )?)+)\)", text,
                   "the corners with their supplies", path).group(1)
    corners = tuple(corner_of(c, path) for c in sup.split(", "))
    for c, t, v in corners:
        need = [(v, k2)] + ([(v, k3)] if k3 else [])
        if any(x not in offsets for x in need):
            raise FigureError(f"figures: {path}: no clock level stated at {v:.2f} V")
    g = need_one(rf"on a ({NUM}) GHz grid from ({NUM}) to ({NUM}) GHz", text, "the band grid", path)
    if abs(float(g.group(1)) - GRID) > 1e-9:
        raise FigureError(f"figures: {path}: the band grid is {g.group(1)} GHz, the suite's {GRID:g}")
    grids = {"ours": (float(g.group(2)), float(g.group(3)))}
    if kind == "refdiv":
        kg = need_one(rf"The kit's grid: ({NUM})-({NUM}) GHz", text, "the kit's grid", path)
        grids["kit"] = (float(kg.group(1)), float(kg.group(2)))
    else:
        grids["kit"] = grids["ours"]
    need_one(r"Power: supply, including the load inverter|Supply power of the cell and the load inverter", text,
             "the power (supply of the cell and the load inverter)", path)
    cin = None
    if kind == "refdiv":
        need_one(rf"C\(CK\): effective clock-input capacitance from the mean clock current at ({NUM}) GHz in "
                 rf"/(\d) \(2 C w A / pi\)", text, "C(CK)'s definition", path)
        c = re.findall(rf"C\(CK\): effective clock-input capacitance from the mean clock current at ({NUM}) GHz in "
                       rf"/(\d) \(2 C w A / pi\), in a run of its own whose load inverter carries ({NUM}) fF on its "
                       rf"output, its mean over input periods (\d+) to (\d+)", text)
        # a definition without its run (its load and window): the C(CK) figures are rejected, the
        # rest of the report is still checked
        cin = (float(c[0][0]), int(c[0][1]), float(c[0][2]), (int(c[0][3]), int(c[0][4]))) if len(c) == 1 else None
    return Bench(j, offsets, k2, k3, corners, grids, cin)


def spec(b, circuit, corner, n, ghz, cload=0.0, window=()):
    c, t, v = corner
    k = b.k3_imp if circuit == "ps" and n == 3 else b.k2
    j = b.judgment
    return Spec(circuit, c, t, v, b.offsets[(v, k)], round(ghz, 4), n, j.settle, j.count, j.amp,
                (j.low, j.high) + tuple(j.swing), cload, tuple(window))


# ---------------------------------------------------------------- figures

@dataclasses.dataclass
class Verdict:
    file: str
    row: str
    figure: str
    claimed: str
    measured: str
    ok: bool
    message: str


def on_grid(x):
    return abs(x / GRID - round(x / GRID)) < 1e-6


def half_unit(dec):
    return 0.5 * 10 ** -dec + 1e-9


class Figures:
    """The figures of one file: each a function of the points, and the points it needs."""

    def __init__(self, path, bench=None, kind="readme"):
        self.path, self.bench, self.items, self.tops, self.kind = path, bench, [], set(), kind

    def add(self, row, figure, claimed, specs, judge, top=False):
        self.items.append((row, figure, claimed, list(specs), judge))
        if top:
            self.tops.update(specs)

    def select(self, k):
        """With k None every figure; else every figure that needs no point or only band-top points
        (each fmax and one step above it: the power at fmax too), and k of the others drawn by a
        generator seeded with SEED and the kind of file (refdiv, div2, readme: a copy of a report
        draws the same). Returns (items, items not sampled)."""
        if k is None:
            return list(self.items), []
        base = [it for it in self.items if set(it[3]) <= self.tops]
        rest = [it for it in self.items if it not in base]
        rng = random.Random(f"{SEED}:{self.kind}")
        pick = rng.sample(range(len(rest)), min(k, len(rest)))
        return base + [rest[i] for i in sorted(pick)], [it for i, it in enumerate(rest) if i not in pick]

    def specs(self, items=None):
        return [s for *_, ss, _ in (self.items if items is None else items) for s in ss]

    def verdicts(self, store, items=None):
        out = []
        for row, figure, claimed, _, judge in (self.items if items is None else items):
            ok, measured, why = judge(store.points)
            out.append(Verdict(self.path, row, figure, claimed, measured, ok,
                               f"{self.path}: {row}: {figure} {claimed}: {why}"))
        return out


def band_edge(figs, b, row, figure, circuit, corner, n, v, star, which, grid, inside_from=None, sample=None):
    """An fmax (which='top') or fmin ('bottom') claim: the edge divides, one step beyond fails."""
    j = b.judgment
    lo, hi = grid
    err = None
    if not on_grid(v):
        err = f"{v:g} GHz is off the {GRID:g} GHz grid"
    elif v > hi + 1e-9 or v < lo - 1e-9:
        err = f"{v:.2f} GHz lies outside the grid {lo:g}-{hi:g} GHz the text states"
    elif star and abs(v - (hi if which == "top" else lo)) > 1e-9:
        err = f"{v:.2f}* is marked as the grid's end; the grid ends at {lo:g} and {hi:g} GHz"
    elif not star and abs(v - (hi if which == "top" else lo)) < 1e-9:
        err = f"{v:.2f} is the grid's end but not marked `*`: its outside point lies off the grid"
    claimed = f"{v:.2f}{'*' if star else ''} GHz"
    if err:
        figs.add(row, figure, claimed, [], lambda pts, e=err: (False, "-", f"{e}"))
        return
    step = GRID if which == "top" else -GRID
    pts = [(v, True)] + ([] if star else [(round(v + step, 4), False)])
    specs = [spec(b, circuit, corner, n, f) for f, _ in pts]

    def judge(points):
        bad = []
        seen = []
        for (f, must), s in zip(pts, specs):
            p = points[s]
            d = p.divides(n, j)
            seen.append(f"{f:.2f} {'/' + str(n) if d else 'no'}")
            if d != must:
                bad.append(f"at {f:.2f} GHz {'does not divide' if must else 'divides'} by {n} ({p.describe()})")
        limit = (f"limit: /{n} at {v:.2f} GHz" + ("" if star else f", not /{n} at {v + step:.2f} GHz")
                 + f" ({j.count} periods after {j.settle} within {j.tol:.0%})")
        return not bad, ", ".join(seen), ("; ".join(bad) or "holds") + "; " + limit
    figs.add(row, figure, claimed, specs, judge, top=which == "top")


def band_inside(figs, b, row, circuit, corner, n, fmin, fmax, sample):
    """Every grid point strictly between fmin and fmax divides (or `sample` seeded ones)."""
    j = b.judgment
    k = int(round((fmax - fmin) / GRID))
    inner = [round(fmin + i * GRID, 4) for i in range(1, k)]
    if sample is not None:
        rng = random.Random(f"{SEED}:{row}:{fmin:.2f}-{fmax:.2f}")
        inner = sorted(rng.sample(inner, min(sample, len(inner))))
    specs = [spec(b, circuit, corner, n, f) for f in inner]

    def judge(points):
        bad = [f"{s.ghz:.2f}" for s in specs if not points[s].divides(n, j)]
        return (not bad, f"{len(specs) - len(bad)} of {len(specs)} divide",
                (f"no /{n} at {', '.join(bad)} GHz" if bad else "holds") + f"; limit: /{n} at every point checked")
    figs.add(row, f"inside {fmin:.2f}-{fmax:.2f} GHz" + (f" ({sample} seeded)" if sample is not None else ""),
             f"{len(inner)} points", specs, judge)


def power_figure(figs, b, row, figure, s, n, value, mark, tol=POWER_TOL, attr="power", unit="uW", scale=1e6, dec=None):
    """A power (or C(CK)) figure of point s, within tol (and, with `dec`, half a unit of the claim's
    last digit more); the point divides by n unless marked."""
    j = b.judgment

    def judge(points):
        p = points[s]
        d = p.divides(n, j)
        got = getattr(p, attr) * scale
        dev = value / got - 1 if got else float("inf")
        slack = half_unit(dec) / got if (dec is not None and got) else 0.0
        why = []
        if mark is None and not d and attr == "power":
            why.append(f"at {s.ghz:g} GHz not /{n} ({p.describe()})")
        if mark is not None and d:
            why.append(f"marked '{mark}' but divides by {n} at {s.ghz:g} GHz")
        if abs(dev) > tol * (1 + 1e-9) + slack:
            why.append(f"claim {dev:+.1%} off")
        msg = (f"measured {got:.4g} {unit} at {s.ghz:g} GHz ({'/' + str(n) if d else 'no /' + str(n)}), claim "
               f"{dev:+.1%} off" + (f"; {'; '.join(why)}" if why else "") + f"; limit {tol:.0%}"
               + (f" + half a unit of the claim's last digit ({half_unit(dec):.2g} {unit})" if dec is not None else "")
               + ("" if attr != "power" else f", /{n} unless marked"))
        return not why, f"{got:.4g} {unit} ({dev:+.1%})", msg
    figs.add(row, figure, f"{value:g} {unit}" + (f" ({mark})" if mark else ""), [s], judge)


def derived_eff(figs, row, figure, eff, eff_dec, fmax, p_uw, p_dec):
    """GHz/mW from the claimed fmax and power: within what the power's and its own rounding allow."""
    lo = fmax / ((p_uw + half_unit(p_dec)) * 1e-3) - half_unit(eff_dec)
    hi = fmax / ((p_uw - half_unit(p_dec)) * 1e-3) + half_unit(eff_dec)
    ok = lo <= eff <= hi
    figs.add(row, figure, f"{eff:g} GHz/mW", [], lambda pts: (
        ok, f"{fmax / (p_uw * 1e-3):.2f} from the claims",
        f"{fmax:.2f} GHz / {p_uw:g} uW = {fmax / (p_uw * 1e-3):.2f} GHz/mW; limit {lo:.3f}-{hi:.3f} (the rounding)"))


def exact_figure(figs, row, figure, claimed, dec, truth, what):
    """A figure against a value the suite computes: within half a unit of the claim's last digit."""
    ok = abs(claimed - truth) <= half_unit(dec)
    figs.add(row, figure, f"{claimed:.{dec}f}", [], lambda pts: (
        ok, f"{truth:.4g}", f"{what} {truth:.4f}; limit: half a unit of the claim's last digit ({half_unit(dec):.2g})"))


def lef_sizes(path):
    sizes, name = {}, None
    for line in open(path):
        w = line.split()
        if len(w) >= 2 and w[0] == "MACRO":
            name = w[1]
        elif len(w) >= 4 and w[0] == "SIZE" and w[2] == "BY" and name:
            sizes[name] = (float(w[1]), float(w[3].rstrip(";")))
    return sizes


def struct_cells(path):
    """Instances of the macro's structural Verilog: [cell name]."""
    text = re.sub(r"//.*", "", open(path).read())
    return [c for c in re.findall(r"^\s*(\w+)\s+\w+\s*\(", text, re.M) if c not in ("module", "macromodule")]


# ---------------------------------------------------------------- the files

def rows_by_circuit(rows, first, kind, b, path):
    """{(circuit, corner): row}: one row per circuit of the report and per corner its text states."""
    out = {}
    for r in rows:
        c, k = circuit_of(r[first], path), corner_of(r["corner"], path)
        if c not in REPORT_CIRCUITS[kind]:
            raise FigureError(f"figures: {path}: circuit '{r[first]}' is not one this report covers")
        if (c, k) in out:
            raise FigureError(f"figures: {path}: two rows for {r[first]} at {r['corner']}")
        if k not in b.corners:
            raise FigureError(f"figures: {path}: row {r[first]} at {r['corner']}, a corner the text does not state")
        out[(c, k)] = r
    missing = [f"{c} at {k[0].upper()} {k[2]:.2f} V {k[1]:g} C" for c in REPORT_CIRCUITS[kind] for k in b.corners
               if (c, k) not in out]
    if missing:
        raise FigureError(f"figures: {path}: no row for {', '.join(missing)}")
    return out


def refdiv_figures(path, lefs, sample=None):
    text = open(path).read()
    b = bench_of(text, path, "refdiv")
    rows = rows_by_circuit(table_of(text, "divider", REFDIV_COLUMNS, path), "divider", "refdiv", b, path)
    figs = Figures(path, b, "refdiv")
    fixed_cols = {}
    for col in REFDIV_COLUMNS:
        m = re.fullmatch(rf"P at ({NUM}) GHz /(\d) uW", col)
        if m:
            fixed_cols[col] = (float(m.group(1)), int(m.group(2)))
    table = {}      # (circuit, corner) -> {figure: (value, dec, mark)} for the text checks
    sizes, kit = lefs["ours"], lefs["kit"]
    for (c, k), r in rows.items():
        row = f"{r['divider']} {r['corner']}"
        ratios = CIRCUITS[c][4]
        grid = b.grids["kit" if c.startswith("kit") else "ours"]
        got = table[(c, k)] = {}
        for n in (2, 3):
            fcol, pcol = f"/{n} fmax GHz", f"P at /{n} fmax uW"
            if n not in ratios:
                if r[fcol] != "-" or r[pcol] != "-":
                    raise FigureError(f"figures: {path}: {row}: '{fcol}' / '{pcol}' claimed for a divider without /{n}")
                continue
            v, dec, star, _ = value_of(r[fcol], path, f"{row} '{fcol}'", star=True)
            p, pdec, _, _ = value_of(r[pcol], path, f"{row} '{pcol}'")
            got[f"/{n} fmax"] = (v, dec, None)
            got[f"P /{n} fmax"] = (p, pdec, None)
            band_edge(figs, b, row, f"/{n} fmax", c, k, n, v, star, "top", grid)
            if not star and on_grid(v) and grid[0] <= v <= grid[1]:
                power_figure(figs, b, row, f"P at /{n} fmax", spec(b, c, k, n, v), n, p, None)
            else:
                figs.add(row, f"P at /{n} fmax", f"{p:g} uW", [], lambda pts: (False, "-", "no fmax to measure it at"))
        e, edec, _, _ = value_of(r["GHz/mW (/2)"], path, f"{row} 'GHz/mW (/2)'")
        derived_eff(figs, row, "GHz/mW (/2)", e, edec, got["/2 fmax"][0], got["P /2 fmax"][0], got["P /2 fmax"][1])
        for col, (f, n) in fixed_cols.items():
            if n not in ratios:
                if r[col] != "-":
                    raise FigureError(f"figures: {path}: {row}: '{col}' claimed for a divider without /{n}")
                continue
            p, pdec, _, mark = value_of(r[col], path, f"{row} '{col}'", marks=NO_RATIO)
            got[f"P {f:g} GHz /{n}"] = (p, pdec, mark)
            power_figure(figs, b, row, col.replace(" uW", ""), spec(b, c, k, n, f), n, p, mark)
        cv, cdec, _, _ = value_of(r["C(CK) fF"], path, f"{row} 'C(CK) fF'")
        got["C(CK)"] = (cv, cdec, None)
        if b.cin_at is None:
            figs.add(row, "C(CK)", f"{cv:g} fF", [],
                     lambda pts: (False, "-", "the text does not state C(CK)'s run (its load and averaging window)"))
        else:
            ghz_c, n_c, cl_c, win_c = b.cin_at
            power_figure(figs, b, row, "C(CK)", spec(b, c, k, n_c, ghz_c, cl_c, win_c), n_c, cv, None,
                         tol=CIN_TOL, attr="cin", unit="fF", scale=1e15, dec=cdec)
        area = r["area um2"]
        if c == "ref_cdl":
            if area != "-":
                raise FigureError(f"figures: {path}: {row}: an area claimed for a hand CDL ('{area}')")
            continue
        if c == "ref":
            m = re.fullmatch(rf"({NUM}) \(cells; macro ({NUM})\)", area)
            if not m:
                raise FigureError(f"figures: {path}: {row}: area '{area}' not read (read like '84.3 (cells; macro 1242)')")
            cells = struct_cells(lefs["struct"])
            miss = [x for x in cells if x not in sizes]
            if not cells or miss:
                raise FigureError(f"figures: {path}: cells of {lefs['struct']} not in the LEF: {miss or 'none found'}")
            truth = sum(sizes[x][0] * sizes[x][1] for x in cells)
            a, adec, _, _ = value_of(m.group(1), path, f"{row} area")
            got["area"] = (a, adec, None)
            exact_figure(figs, row, "area (cells)", a, adec, truth, f"{' + '.join(cells)} in the LEF:")
            if "jb_tspc23_ref" not in lefs["macro"]:
                raise FigureError(f"figures: the macro's LEF has no jb_tspc23_ref")
            w, h = lefs["macro"]["jb_tspc23_ref"]
            a, adec, _, _ = value_of(m.group(2), path, f"{row} macro area")
            got["macro"] = (a, adec, None)
            exact_figure(figs, row, "area (macro)", a, adec, w * h, f"the macro's SIZE {w:g} x {h:g}:")
            continue
        a, adec, _, _ = value_of(area, path, f"{row} 'area um2'")
        got["area"] = (a, adec, None)
        if c in KIT_AREA:
            truth = sum(kit[x][0] * kit[x][1] for x in KIT_AREA[c])
            exact_figure(figs, row, "area", a, adec, truth, f"{' + '.join(KIT_AREA[c])} in the kit's LEF:")
        else:
            w, h = sizes["jb_prescaler23"]
            exact_figure(figs, row, "area", a, adec, w * h, f"jb_prescaler23's SIZE {w:g} x {h:g}:")
    refdiv_text(figs, text, path, table, b, lefs)
    return figs


def refdiv_text(figs, text, path, table, b, lefs):
    """The figures of the text, each against the table (itself re-measured)."""
    tt = next((k for k in b.corners if k[0] == "tt" and k[1] == 27.0), None)
    if tt is None:
        raise FigureError(f"figures: {path}: no TT 27 C corner for the text's figures")
    sec = need_one(r"^Where we win and where we lose \(TT 27 C\):\s*$(.*?)(?=^Regenerate|\Z)", text,
                   "the section 'Where we win and where we lose (TT 27 C)'", path, re.S | re.M).group(1)
    T = lambda c, f: table[(c, tt)][f]
    row = "text 'Where we win and where we lose'"

    def num(s, where):
        v, dec, _, _ = value_of(s, path, f"{row}: {where}")
        return v, dec

    m = need_one(rf"The IMP prescaler divides to ({NUM}) GHz \(/2\) and ({NUM}) GHz \(/3\): ({NUM})x the kit's DFF "
                 rf"divide-by-2/3 and ({NUM})x our own TSPC reference, in ({NUM}) um2", sec,
                 "the IMP prescaler's sentence", path)
    for i, (what, truth) in enumerate((("IMP /2 fmax", T("ps", "/2 fmax")[0]), ("IMP /3 fmax", T("ps", "/3 fmax")[0]),
                                       ("IMP /2 fmax over the kit 2/3's", T("ps", "/2 fmax")[0] / T("kit23", "/2 fmax")[0]),
                                       ("IMP /2 fmax over the TSPC reference's",
                                        T("ps", "/2 fmax")[0] / T("ref", "/2 fmax")[0]),
                                       ("IMP area", T("ps", "area")[0])), 1):
        v, dec = num(m.group(i), what)
        exact_figure(figs, row, f"'{m.group(0)[:40]}...': {what}", v, dec, truth, "the table gives")
    m = need_one(rf"Our TSPC reference loses to the kit's divider once placed and routed: ({NUM}) against ({NUM}) GHz\. "
                 rf"Its hand CDL alone reaches ({NUM}) GHz: the macro's wires \(clock input about ({NUM}) fF against "
                 rf"({NUM}) fF\) and the extracted junctions cost about a third\.", sec, "the TSPC reference's sentence",
                 path)
    ref, kit, cdl = T("ref", "/2 fmax")[0], T("kit23", "/2 fmax")[0], T("ref_cdl", "/2 fmax")[0]
    for i, (what, truth) in enumerate((("reference /2 fmax", ref), ("kit 2/3 /2 fmax", kit),
                                       ("hand CDL /2 fmax", cdl), ("macro C(CK)", T("ref", "C(CK)")[0]),
                                       ("hand CDL C(CK)", T("ref_cdl", "C(CK)")[0])), 1):
        v, dec = num(m.group(i), what)
        exact_figure(figs, row, f"'...{m.group(i)}...': {what}", v, dec, truth, "the table gives")
    figs.add(row, "'loses to the kit's divider'", f"{ref:.2f} < {kit:.2f} GHz", [],
             lambda pts: (ref < kit, f"{ref:.2f} against {kit:.2f}", f"the table's reference /2 fmax {ref:.2f} GHz, "
                          f"the kit 2/3's {kit:.2f} GHz; limit: lower"))
    cost = 1 - ref / cdl
    near = min((1 / 4, 1 / 3, 1 / 2), key=lambda x: abs(cost - x))
    figs.add(row, "'cost about a third'", "1/3", [], lambda pts: (
        abs(near - 1 / 3) < 1e-9, f"{cost:.3f}", f"1 - {ref:.2f}/{cdl:.2f} = {cost:.3f}, nearest of 1/4, 1/3, 1/2: "
        f"{near:.3f}; limit: 1/3 nearest"))
    m = need_one(rf"the reference's four cells take ({NUM}) um2 against the kit's ({NUM}) um2, but the hard macro "
                 rf"[^.]* is ({NUM}) um2", sec, "the area sentence", path)
    for i, (what, truth) in enumerate((("reference cells' area", T("ref", "area")[0]),
                                       ("kit 2/3's area", T("kit23", "area")[0]),
                                       ("macro area", T("ref", "macro")[0])), 1):
        v, dec = num(m.group(i), what)
        exact_figure(figs, row, f"'...{m.group(i)} um2...': {what}", v, dec, truth, "the table gives")
    need_one(r"Its clock input capacitance is about twice the kit's\.", sec, "'about twice the kit's'", path)
    ratio = T("ref", "C(CK)")[0] / T("kit23", "C(CK)")[0]
    figs.add(row, "'clock input capacitance about twice the kit's'", "2x", [], lambda pts: (
        round(ratio) == 2, f"{ratio:.2f}x", f"the table's C(CK) {T('ref', 'C(CK)')[0]:g} / {T('kit23', 'C(CK)')[0]:g} "
        f"fF = {ratio:.2f}; limit: rounds to 2"))
    need_one(r"the TSPC reference draws less than the kit's static DFFs at 1 GHz", sec, "the power sentence", path)
    worse = []
    for c in ("ref", "ref_cdl"):
        for k in b.corners:
            for n in (2, 3):
                a, z = table[(c, k)].get(f"P 1 GHz /{n}"), table[("kit23", k)].get(f"P 1 GHz /{n}")
                if a is None or z is None:
                    raise FigureError(f"figures: {path}: no 1 GHz /{n} power of {c} or the kit 2/3 at {k[0].upper()}")
                if not a[0] < z[0]:
                    worse.append(f"{c} {k[0].upper()} /{n} {a[0]:g} against {z[0]:g} uW")
    figs.add(row, "'draws less than the kit's static DFFs at 1 GHz'", "less", [], lambda pts: (
        not worse, "; ".join(worse) or "less everywhere", "the table's 1 GHz powers of the reference (extracted, hand "
        "CDL) against the kit 2/3's, both modes and corners" + (f": not less: {'; '.join(worse)}" if worse else "")))
    need_one(r"\(below its fmin at 1 GHz it does not divide\)", sec, "'below its fmin at 1 GHz it does not divide'", path)
    need_one(r"The IMP prescaler's /3 has its fmin near \d+ GHz, so it cannot divide at 1 GHz \(marked\)\.", text,
             "'The IMP prescaler's /3 ... cannot divide at 1 GHz (marked)'", path)
    unmarked = [f"{k[0].upper()} /{n}" for k in b.corners for n in (2, 3)
                if (k == tt or n == 3) and table[("ps", k)][f"P 1 GHz /{n}"][2] is None]
    figs.add(row, "'does not divide at 1 GHz' (marked)", "marked", [], lambda pts: (
        not unmarked, "unmarked: " + ", ".join(unmarked) if unmarked else "marked",
        "the IMP prescaler's 1 GHz figures TT /2 and /3 at every corner must carry the mark (each mark is "
        "re-measured in its row)"))
    for word, key, h in (("ours", "jb_prescaler23", "4.62"), ("the kit's", "sg13g2_dfrbp_1", "3.78")):
        m = need_one(rf"{re.escape(word)} from [^(]*\(({NUM}) um row", text, f"the row height of {word} areas", path)
        v, dec = num(m.group(1), f"row height ({word})")
        truth = (lefs["ours"] if key.startswith("jb_") else lefs["kit"])[key][1]
        exact_figure(figs, "text 'Areas'", f"row height ({word})", v, dec, truth, f"{key}'s height in its LEF:")


def div2_figures(path, lefs, sample=None):
    text = open(path).read()
    b = bench_of(text, path, "div2")
    rows = rows_by_circuit(table_of(text, "circuit", DIV2_COLUMNS, path), "circuit", "div2", b, path)
    figs = Figures(path, b, "div2")
    fixed = {}
    for col in DIV2_COLUMNS:
        m = re.fullmatch(rf"power at ({NUM}) GHz uW", col)
        if m:
            fixed[col] = float(m.group(1))
    grid = b.grids["ours"]
    for (c, k), r in rows.items():
        row = f"{r['circuit']} {r['corner']}"
        lo, ldec, lstar, _ = value_of(r["fmin GHz"], path, f"{row} 'fmin GHz'", star=True)
        hi, hdec, hstar, _ = value_of(r["fmax GHz"], path, f"{row} 'fmax GHz'", star=True)
        band_edge(figs, b, row, "fmin", c, k, 2, lo, lstar, "bottom", grid)
        band_edge(figs, b, row, "fmax", c, k, 2, hi, hstar, "top", grid)
        if on_grid(lo) and on_grid(hi) and grid[0] <= lo < hi <= grid[1]:
            band_inside(figs, b, row, c, k, 2, lo, hi, sample)
        p, pdec, _, _ = value_of(r["power at fmax uW"], path, f"{row} 'power at fmax uW'")
        if on_grid(hi) and grid[0] <= hi <= grid[1]:
            power_figure(figs, b, row, "power at fmax", spec(b, c, k, 2, hi), 2, p, None)
        else:
            figs.add(row, "power at fmax", f"{p:g} uW", [], lambda pts: (False, "-", "no fmax to measure it at"))
        e, edec, _, _ = value_of(r["GHz/mW"], path, f"{row} 'GHz/mW'")
        derived_eff(figs, row, "GHz/mW", e, edec, hi, p, pdec)
        for col, f in fixed.items():
            v, dec, _, mark = value_of(r[col], path, f"{row} '{col}'", marks=NO_RATIO)
            power_figure(figs, b, row, col.replace(" uW", ""), spec(b, c, k, 2, f), 2, v, mark)
    m = need_one(rf"Paper [^:]*: ({NUM}) GHz, ({NUM}) uW, ({NUM}) GHz/mW\.", text, "the paper's line", path)
    derived_eff(figs, "text 'Paper'", "GHz/mW (from its GHz and uW)", float(m.group(3)),
                len(m.group(3).split(".")[1]) if "." in m.group(3) else 0, float(m.group(1)), float(m.group(2)),
                len(m.group(2).split(".")[1]) if "." in m.group(2) else 0)
    return figs


README_KIT = (("tt", r"the kit's dfrbp_1 divide-by-2 reaches\s+({NUM}) GHz\s+in the same bench"),
              ("ss", r"the kit's divider\s+({NUM}) GHz"))


def readme_figures(path, report):
    """The README's kit-divider figures against reports/prescaler23.md's kit rows, re-measured."""
    text = open(path).read()
    rtext = open(report).read()
    j = judgment_of(rtext, report)
    try:
        kit = [x for x in verify.read_claims(report).bands if x.bench == "kit_div2"]
    except ValueError as e:
        raise FigureError(f"figures: {report}: {e}") from None
    g = need_one(rf"the kit dividers are [^\n]*? from ({NUM}) to ({NUM}) GHz", rtext, "the kit dividers' grid", report)
    grid = (float(g.group(1)), float(g.group(2)))
    figs = Figures(path)
    for corner, pat in README_KIT:
        m = need_one(pat.format(NUM=NUM), text, f"the kit divider's figure ('{pat.split('(')[0].strip()} ...')", path)
        at = [x for x in re.finditer(rf"At (TT|SS) ({NUM}) V (-?{NUM}) C", text[:m.start()])]
        if not at or at[-1].group(1).lower() != corner:
            raise FigureError(f"figures: {path}: the kit divider's figure '{m.group(0)}' is not in a paragraph "
                              f"'At {corner.upper()} ...'")
        c, v, t = corner, float(at[-1].group(2)), float(at[-1].group(3))
        rows = [x for x in kit if (x.corner, x.temp, x.vdd, x.n) == (c, t, v, 2)]
        if len(rows) != 1:
            raise FigureError(f"figures: {report}: {len(rows)} rows 'kit dfrbp_1, Q_N to D' at {c.upper()} {v:.2f} V "
                              f"{t:g} C /2 (one expected)")
        r = rows[0]
        claim = float(m.group(1))
        row = f"README '{' '.join(m.group(0).split())}' ({c.upper()} {v:.2f} V {t:g} C)"
        figs.add(row, "against its report", f"{claim:.2f} GHz", [], lambda pts, r=r, claim=claim: (
            abs(claim - r.fmax) < 1e-9, f"{r.fmax:.2f} GHz",
            f"{report}'s row 'kit dfrbp_1, Q_N to D' {r.corner_label()} gives fmax {r.fmax:.2f} GHz; limit: equal"))
        b = Bench(j, {(v, 2): r.offset}, 2, None, ((c, t, v),), {}, None)
        band_edge(figs, b, row, "re-measured as the band top", "kit2", (c, t, v), 2, claim, False, "top", grid)
    return figs


# ---------------------------------------------------------------- running

def lefs_of(a):
    need = [("--lef", a.lef), ("--ref-lef", a.ref_lef), ("--struct", a.struct), ("the kit's LEF", KIT_LEF)]
    miss = [w for w, p in need if not p or not os.path.exists(p)]
    if miss:
        raise FigureError(f"figures: missing {', '.join(miss)}")
    return {"ours": lef_sizes(a.lef), "macro": lef_sizes(a.ref_lef), "kit": lef_sizes(KIT_LEF), "struct": a.struct}


def netlists_of(a, out):
    nets = {"ps_pex": a.ps_pex, "ref_pex": a.ref_pex, "mobius_pex": a.mobius_pex}
    for key, cdl in (("ref_cdl", a.ref_cdl), ("mobius_cdl", a.mobius_cdl)):
        nets[key] = cdl_as_spice(cdl, os.path.join(out, "cdl")) if cdl else None
    for k, p in nets.items():
        if p and not os.path.exists(p):
            raise FigureError(f"figures: no netlist {p} (--{k.replace('_', '-')})")
    return nets


def check(figs_list, store, sample=None):
    """(verdicts, [(file, row, figure) not sampled]) of every file: every figure, or with `sample` K
    the selection of Figures.select."""
    chosen = [(figs,) + tuple(figs.select(sample)) for figs in figs_list]
    store.need([s for figs, items, _ in chosen for s in figs.specs(items)])
    verdicts = [v for figs, items, _ in chosen for v in figs.verdicts(store, items)]
    skipped = [(figs.path, it[0], it[1]) for figs, _, rest in chosen for it in rest]
    return verdicts, skipped


def print_table(verdicts, runs, skipped=()):
    rows = [("file", "row", "figure", "claimed", "measured", "verdict")]
    rows += [(os.path.basename(v.file), v.row[:70], v.figure[:60], v.claimed, v.measured,
              "holds" if v.ok else "DOES NOT HOLD") for v in verdicts]
    wid = [max(len(r[i]) for r in rows) for i in range(6)]
    for i, r in enumerate(rows):
        print("  ".join(x.ljust(w) for x, w in zip(r, wid)).rstrip())
        if i == 0:
            print("  ".join("-" * w for w in wid))
    bad = [v for v in verdicts if not v.ok]
    for v in bad:
        print("FAIL " + v.message)
    for path, row, figure in skipped:
        print(f"not sampled: {path}: {row}: {figure}")
    print(f"{len(verdicts) - len(bad)} of {len(verdicts)} figures hold" + (f", {len(skipped)} not sampled" if skipped
          else "") + f"; ngspice runs: {runs}")


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sp = ap.add_subparsers(dest="cmd", required=True)
    c = sp.add_parser("check")
    c.add_argument("--refdiv"); c.add_argument("--div2")
    c.add_argument("--readme"); c.add_argument("--prescaler-report")
    for k in ("ps-pex", "ref-pex", "ref-cdl", "mobius-pex", "mobius-cdl"):
        c.add_argument("--" + k)
    c.add_argument("--lef", default=os.path.join(REPO, "lib", "jetbias.lef"))
    c.add_argument("--ref-lef", default=os.path.join(REPO, "lib", "jb_tspc23_ref.lef"))
    c.add_argument("--struct", default=os.path.join(REPO, "cells", "jb_tspc23_ref", "jb_tspc23_ref.struct.v"))
    c.add_argument("--sample", type=int, help="K: each div2 band's inside at K seeded points, every band-top figure, "
                   "and K seeded figures of the others per file (default: every figure, every point)")
    c.add_argument("--out", default=os.path.join("build", "verify-figures"))
    c.add_argument("--jobs", type=int, default=verify.default_jobs())
    a = ap.parse_args()
    try:
        if a.readme and not a.prescaler_report:
            raise FigureError("figures: --readme needs --prescaler-report (the report its kit figures come from)")
        if not (a.refdiv or a.div2 or a.readme):
            raise FigureError("figures: nothing to check (--refdiv, --div2, --readme)")
        lefs = lefs_of(a) if a.refdiv else None
        figs = []
        if a.refdiv:
            figs.append(refdiv_figures(a.refdiv, lefs, a.sample))
        if a.div2:
            figs.append(div2_figures(a.div2, None, a.sample))
        if a.readme:
            figs.append(readme_figures(a.readme, a.prescaler_report))
        store = Store(a.out, netlists_of(a, a.out), a.jobs)
        verdicts, skipped = check(figs, store, a.sample)
    except FigureError as e:
        print(str(e))
        return 2
    print_table(verdicts, store.runs, skipped)
    return 0 if all(v.ok for v in verdicts) else 1


if __name__ == "__main__":
    sys.exit(main())
