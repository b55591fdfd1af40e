"""Independent re-measurement of the figures of three committed reports: `reports/clkmode.md`
(jb_clkmode, the kit LVS deck's extraction), `reports/rowcells.md` (row cells beside the kit's) and
`reports/etspc23_explore.md` (three-stage ETSPC loop, schematic level). It shares no code with sim/:
its own report reader, its own netlist reader, the plain decks beside this file (clkmode_*.sp,
rowcell_*.sp, etspc23_loop.sp) filled here, its own Magic extraction script, its own measurements
and judgment. Each ngspice run has its own folder and one thread.

  python3 tests/verify/cellreports.py clkmode REPORT EXTRACTED.cir PRESCALER_PEX SUBCKT [--drive all|sample] [--out DIR]
  python3 tests/verify/cellreports.py rowcells REPORT LIBDIR ROWDIR [--out DIR]
  python3 tests/verify/cellreports.py etspc23 REPORT [--sample K | --all] [--out DIR]

Each prints a table (figure, claimed, re-measured, verdict) and exits 0 when every figure read holds,
1 when one does not, 2 when the check cannot run (a missing file or report section, an unparsed table
line, a failed simulation): that is never a pass.

reports/clkmode.md (the check's own setup; a report stating another fails, naming the figure):
  devices: the report's "cap_cmim (W x L um)" and "all rppd w = W um, l = L um" against every such
  device of the extracted netlist (exact). Models: cornerMOSlv/RES/CAP, TT = mos_tt/res_typ/cap_typ,
  SS = mos_ss/res_wcs/cap_wcs, FF = mos_ff/res_bcs/cap_bcs; VDD = 1.2 V; VSS = 0 V.
  DC test: every row of {TT, SS, FF} x {-40, 27, 125, 150 C} x MODE {0, 1} once, by .op (CKIN at
  0 V): CKP within TOL_CKP_V of the re-measured level, "error mV" (CKP - 0.60 V or 0.40 V) within
  TOL_ERR_MV, "VDD current uA" within TOL_I_UA, "within" equal to the re-measured |error| <= 15 mV and
  to the row's own error. Summary "DC test PASS|FAIL: N of M within 15 mV; largest error X mV": PASS
  iff every row of the table says yes and every re-measured row is within; N = the table's yes rows
  = the re-measured rows within; M = the table's rows = 24; X = the table's largest |error| (to its
  0.1 mV print) and within TOL_ERR_MV of the re-measured largest |error|.
  High-pass corner: CKP/CKIN with 10 fF on CKP, MODE 0, TT 27 C, AC 400 points a decade from
  100 kHz to 100 GHz: in-band gain = the largest gain of the sweep, -3 dB = the first frequency
  where the gain rises through (in-band gain - 3 dB) (log-linear interpolation), gain at 1 GHz;
  -3 dB within TOL_F3_REL of the re-measured frequency plus half its printed 1 MHz; gains within
  TOL_DB.
  Time constant "about X ns" of CKP following VB: MODE stepped 0 -> 1 and 1 -> 0 at TT 27 C with
  CKIN at 0 V and nothing else on CKP; tau = the time CKP takes to cover 1 - 1/e of its change; X
  within TOL_TAU_REL of each direction's tau.
  Driving the extracted prescaler: CKIN a sine around 0 V of 0.6 V amplitude; MODE 0 for 80 input
  periods, 1 for 200, 0 for 200 (each change a ramp over the last quarter period before it); the
  prescaler (VBN = 0 V, VNW = VDD) clocked by CKP, its Q loaded by one kit sg13g2_inv_1 with 2 fF
  on the inverter's output; time step 1/50 of an input period. Per segment the output periods are
  those between the inverter output's falls through VDD/2 inside [segment start + min(120, half the
  segment) input periods, segment end); the segment divides by N when it has at least 5 periods,
  their mean is N input periods within 1 % and the longest is under 5 % longer than the shortest;
  else "no exact ratio". Each cell's ratio and its number of periods must be equal. Where the report
  is silent the check takes: 2 fF on the inverter's output, the falls of its output at VDD/2, the
  opening segment (80 periods, no change before it) counted from its 40th period.

reports/rowcells.md: TT, 27 C, 1.2 V; the input ramp whose 20-80 % (or 10-90 %, as the text states)
time is the stated slew, the stated load on the output; delay 50 %-50 % from the input's crossing to
the output's next crossing, the mean of the input's rise and fall, within TOL_DELAY_REL plus half the
printed 0.1 ps. Ours: the sign-off row of the cell (ROWDIR/<cell>/chk_<cell>.gds), extracted here with
Magic (coupling capacitances, ext2spice lvs, cthresh 0); the kit's: its schematic netlist. Bodies VBN
= 0 V, VNW = VDD (on the VDD source). Leakage: VDD x the VDD source's current by .op with the input
low and with it high, the mean, within TOL_LEAK_REL plus half the printed 0.01 nW; '-' only where the
text says a cell has no leakage figure. AOI21: A1 switches with A2 high and B (the kit's B1) low.
Area: the prBoundary (189/4) of the cell's own GDS (LIBDIR/<cell>.gds; the kit's library GDS), to its
printed 0.01 um2. Rows: exactly ROWCELL_PAIRS.

reports/etspc23_explore.md: each cell of the table (stages, wck, wd, f, amplitude, offset): three
stages in a loop B -> X -> A -> B, stage k from the k-th letter: n = data PMOS (w = 1.5 wd) pull-up
and clocked NMOS (w = wck) pull-down, p = clocked PMOS (w = 1.5 wck) pull-up and data NMOS (w = wd)
pull-down, l = 0.13 um, NMOS bodies 0 V, PMOS bodies VDD; TT 27 C, 1.2 V; clock a sine of the row's
amplitude around the column's offset; 2 fF on B; 60 input periods, time step 1/50 of one. B's rises
through VDD/2 after the first 20 input periods (interpolated): the cell divides by N in (2, 3, 4)
when their periods' mean is N input periods within 1 %, the longest is under 5 % longer than the
shortest and there are at least min(20, (60 - 22) // N) periods; '-' when none does. Each ratio
exact. `--sample K` re-measures K cells drawn by random.Random(ETSPC_SEED) (the CI sample); `--all`
every cell. The report's text states none of the loop, its devices, the load, the run length or
the judgment: they are taken from the bench that made it.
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
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = os.path.join(PDK_ROOT, "ihp-sg13g2")
KIT_CELLS = os.path.join(KIT, "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
KIT_GDS = os.path.join(KIT, "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

# ---------------------------------------------------------------- tolerances (the check's own)
TOL_CKP_V = 0.1e-3        # CKP level, V: half the printed 0.1 mV plus 0.05 mV
TOL_ERR_MV = 0.1          # error, mV: half the printed 0.1 mV plus 0.05 mV
TOL_I_UA = 0.1            # VDD current, uA: half the printed 0.1 uA plus 0.05 uA
TOL_F3_REL = 0.01         # -3 dB frequency: 1 % of the re-measured one ...
TOL_F3_PRINT = 0.5e6      # ... plus half its printed 1 MHz
TOL_DB = 0.015            # gains, dB: half the printed 0.01 dB plus 0.01 dB
TOL_TAU_REL = 0.20        # "about X ns": within 20 % of each direction's time constant
TOL_DELAY_REL = 0.01      # delay: 1 % ...
TOL_DELAY_PRINT = 0.05e-12   # ... plus half the printed 0.1 ps
TOL_LEAK_REL = 0.02       # leakage: 2 % ...
TOL_LEAK_PRINT = 0.005e-9    # ... plus half the printed 0.01 nW
TOL_AREA = 0.005          # area, um2: half the printed 0.01 um2

# ---------------------------------------------------------------- the setup the check measures
VDD = 1.2
TARGET = {0: 0.60, 1: 0.40}
DC_TOL_MV = 15
MODELS = {"TT": ("mos_tt", "res_typ", "cap_typ"), "SS": ("mos_ss", "res_wcs", "cap_wcs"),
          "FF": ("mos_ff", "res_bcs", "cap_bcs")}
DC_TEMPS = (-40, 27, 125, 150)
HP = {"cload": 10e-15, "corner": "TT", "temp": 27}
DRIVE = {"amp": 0.6, "segments": ((0, 80), (1, 200), (0, 200)), "settle": 120, "exact": 0.01, "spread": 0.05,
         "cqb": "2f", "min_periods": 5}
DRIVE_ROWS = tuple((g, c, t) for g in (8.0, 10.0, 12.0) for c, t in (("TT", 27), ("SS", 125)))   # the table's rows
DRIVE_SAMPLE = ((10.0, "TT", 27), (12.0, "SS", 125))     # the rows CI re-measures: (GHz, corner, T C)
ROWCELL_PAIRS = (("jb_inv_x1", "sg13g2_inv_1"), ("jb_inv_x2", "sg13g2_inv_2"), ("jb_inv_x4", "sg13g2_inv_4"),
                 ("jb_buf_x2", "sg13g2_buf_2"), ("jb_buf_x8", "sg13g2_buf_8"), ("jb_aoi21_x1", "sg13g2_a21oi_1"))
ETSPC_ROWS = tuple((t, wck, wd, f, amp) for t in ("npn", "pnn") for wck, wd in ((0.4, 0.6), (0.8, 1.0))
                   for f in (3.0, 8.0) for amp in (0.6, 0.4))      # the map's rows and columns
ETSPC_OFFSETS = (0.45, 0.38, 0.32, 0.27, 0.22, 0.17)
ETSPC_SEED = 59
ETSPC_SAMPLE = 12
ETSPC_PERIODS, ETSPC_SETTLE = 60, 20


class CheckError(RuntimeError):
    """The check could not run: a missing file or section, an unparsed line, a failed simulation."""


@dataclasses.dataclass
class Result:
    file: str
    figure: str
    claimed: str
    measured: str
    ok: bool
    why: str = ""

    def line(self):
        return (f"| {self.figure} | {self.claimed} | {self.measured} | "
                f"{'holds' if self.ok else 'REJECTED: ' + self.why} |")


def default_jobs():
    return max(1, min(3, int(os.environ.get("JOBS") or 3), len(os.sched_getaffinity(0))))


# ---------------------------------------------------------------- ngspice

ABORTS = ("timestep too small", "simulation(s) aborted", "simulation aborted")


def ngspice(folder, deck, what, waves=()):
    """Run `deck` in its own folder with the kit's .spiceinit and one thread; returns (stdout,
    {wave file: rows}). Anything short of a finished run is a CheckError."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write(open(os.path.join(KIT, "libs.tech/ngspice/.spiceinit")).read() + "\nset num_threads=1\n")
    with open(os.path.join(folder, "deck.sp"), "w") as f:
        f.write(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT, OMP_NUM_THREADS="1")
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True)
    low = (p.stdout + p.stderr).lower()
    if p.returncode or any(a in low for a in ABORTS):
        last = (p.stdout + p.stderr).strip().splitlines()[-1:] or [""]
        raise CheckError(f"{what}: ngspice did not finish (exit {p.returncode}): {last[0][:160]}")
    out = {}
    for name in waves:
        path = os.path.join(folder, name)
        if not os.path.exists(path):
            raise CheckError(f"{what}: ngspice wrote no {name}")
        rows = []
        for line in open(path):
            if line.strip():
                try:
                    rows.append([float(x) for x in line.split()])
                except ValueError:
                    raise CheckError(f"{what}: unparsed line in {name}: {line.strip()[:60]!r}")
        if not rows:
            raise CheckError(f"{what}: empty {name}")
        out[name] = rows
    return p.stdout, out


def deck(name, **kw):
    return open(os.path.join(HERE, name)).read().format(**kw)


def tran_end(rows, stop, what):
    if rows[-1][0] < stop * (1 - 1e-6):
        raise CheckError(f"{what}: the waveform stops at {rows[-1][0]:.4g} s of {stop:.4g} s")


def crossings(t, v, level, rising):
    """Interpolated times where v passes `level` upward (rising) or downward."""
    out = []
    for i in range(1, len(v)):
        a, b = v[i - 1], v[i]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            out.append(t[i - 1] + (t[i] - t[i - 1]) * (level - a) / (b - a))
    return out


# ---------------------------------------------------------------- extracted netlists

def read_subckts(path):
    """{name: (pins, [device lines as word lists])} of a SPICE file, continuation lines joined."""
    if not os.path.exists(path):
        raise CheckError(f"no netlist {path}")
    lines = []
    for raw in open(path):
        raw = raw.rstrip("\n")
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    subs, cur = {}, None
    for line in lines:
        w = line.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0].lower() == ".subckt":
            cur = w[1]
            subs[cur] = (w[2:], [])
        elif w[0].lower() == ".ends":
            cur = None
        elif cur is not None:
            subs[cur][1].append(w)
    return subs


NODE_RE = re.compile(r"[^A-Za-z0-9_]")
# the parameters each kit device subcircuit takes (their .subckt lines in the kit's model files)
DEVICE_PARAMS = {"sg13_lv_nmos": {"w", "l", "as", "ad", "ps", "pd", "m", "ng", "rfmode"},
                 "sg13_lv_pmos": {"w", "l", "as", "ad", "ps", "pd", "m", "ng", "rfmode"},
                 "rppd": {"w", "l", "ps", "b", "m"}, "cap_cmim": {"w", "l", "m"}}
DEVICE_NODES = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rppd": 3, "cap_cmim": 2}


def klayout_to_ngspice(cir, cell, out):
    """The kit LVS deck's extracted netlist (KLayout) as an ngspice subcircuit: each device a call of
    the kit's device subcircuit with the parameters that subcircuit takes; node names made plain.
    Returns (path, pins, devices [(model, {param: value string})])."""
    subs = read_subckts(cir)
    if cell not in subs:
        raise CheckError(f"{cir}: no .SUBCKT {cell}")
    pins, devs = subs[cell]
    names = {}

    def node(n):
        m = NODE_RE.sub("_", n)
        if names.setdefault(m, n) != n:
            raise CheckError(f"{cir}: nodes {names[m]} and {n} would share the name {m}")
        return m
    body, found = [], []
    for w in devs:
        model = next((x for x in w[1:] if x in DEVICE_PARAMS), None)
        if model is None:
            raise CheckError(f"{cir}: a device of no kit model the check knows: {' '.join(w)[:80]}")
        i = w.index(model)
        nodes = w[1:i]
        if len(nodes) != DEVICE_NODES[model]:
            raise CheckError(f"{cir}: {w[0]} has {len(nodes)} nodes, {model} takes {DEVICE_NODES[model]}")
        params = {}
        for kv in w[i + 1:]:
            k, _, v = kv.partition("=")
            if k.lower() in DEVICE_PARAMS[model]:
                params[k.lower()] = v
        found.append((model, params))
        body.append("X" + NODE_RE.sub("_", w[0]) + " " + " ".join(node(n) for n in nodes) + " " + model + " "
                    + " ".join(f"{k}={v}" for k, v in params.items()))
    text = f".subckt {cell} {' '.join(node(p) for p in pins)}\n" + "\n".join(body) + "\n.ends\n"
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    open(out, "w").write(text)
    return out, [node(p) for p in pins], found


def si(text):
    m = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([a-z]*)", text.strip().lower())
    if not m:
        raise CheckError(f"not a number: {text!r}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    if m.group(2) not in scale:
        raise CheckError(f"unknown scale in {text!r}")
    return float(m.group(1)) * scale[m.group(2)]


# ---------------------------------------------------------------- reading a report

def read_text(path):
    if not os.path.exists(path):
        raise CheckError(f"no report {path}")
    return open(path).read()


def section(text, path, title):
    """The text under '## title' (to the next '## ')."""
    m = re.search(rf"^## {re.escape(title)}.*?$(.*?)(?=^## |\Z)", text, re.S | re.M)
    if not m:
        raise CheckError(f"{path}: no section '## {title}'")
    return m.group(0)


def table(block, path, header, what):
    """The rows (cell lists) of the table whose header row is `header` in `block`; every line of the
    table must have that many cells."""
    lines = block.splitlines()
    for i, line in enumerate(lines):
        if line.strip() == header:
            n = header.count("|") - 1
            if i + 1 >= len(lines) or not re.fullmatch(r"\|(-+\|)+", lines[i + 1].strip()):
                raise CheckError(f"{path}: {what}: no separator line under the header")
            rows = []
            for line2 in lines[i + 2:]:
                if not line2.strip().startswith("|"):
                    break
                cells = [c.strip() for c in line2.strip().strip("|").split("|")]
                if len(cells) != n:
                    raise CheckError(f"{path}: {what}: unparsed table line {line2.strip()!r}")
                rows.append(cells)
            if not rows:
                raise CheckError(f"{path}: {what}: the table has no row")
            return rows
    raise CheckError(f"{path}: {what}: no table with the header {header!r}")


def num(cell, path, what, pattern=r"[-+]?\d+(?:\.\d+)?"):
    if not re.fullmatch(pattern, cell):
        raise CheckError(f"{path}: {what}: not a number: {cell!r}")
    return float(cell)


def need(pattern, text, path, what, flags=0):
    m = re.search(pattern, text, flags)
    if not m:
        raise CheckError(f"{path}: {what} not found")
    return m


def setup_result(res, path, figure, claimed, expected, same):
    res.append(Result(path, figure, str(claimed), f"{expected} (the setup measured)", same,
                      "" if same else "the report states a setup other than the one re-measured"))


def within(res, path, figure, claimed_text, claimed, measured, tol, unit, fmt):
    ok = claimed is not None and abs(claimed - measured) <= tol + 1e-12
    res.append(Result(path, figure, claimed_text, f"{fmt.format(measured)} {unit}".strip(), ok,
                      "" if ok else f"differs from the re-measured value by more than {fmt.format(tol)} {unit}"))


# ================================================================ jb_clkmode

@dataclasses.dataclass
class Clkmode:
    rows: list          # (corner, temp, mode, v, err_mv, i_ua, within, line)
    summary: tuple      # (verdict, n, m, tol_mv, largest_mv, text)
    hp: tuple           # (cload_ff, corner, temp, f3_mhz, gin_db, g1_db)
    tau_ns: float
    drive: list         # (ghz, corner, temp, [(ratio|None, periods)] x 3, label)
    setup: dict         # stated setup values


def read_clkmode(path, text=None):
    text = read_text(path) if text is None else text
    st = {}
    m = need(r"cap_cmim \((\d+(?:\.\d+)?) x (\d+(?:\.\d+)?) um\)", text, path, "the cap_cmim size 'cap_cmim (W x L um)'")
    st["cap"] = (float(m.group(1)), float(m.group(2)))
    m = need(r"all rppd w = (\d+(?:\.\d+)?) um, l = (\d+(?:\.\d+)?) um", text, path, "the rppd size 'all rppd w = .. um, l = .. um'")
    st["rppd"] = (float(m.group(1)), float(m.group(2)))
    m = need(r"\(TT = (\w+)/(\w+)/(\w+), SS = (\w+)/(\w+)/(\w+), FF = (\w+)/(\w+)/(\w+)\)", text, path,
             "the models per corner '(TT = mos/res/cap, SS = ..., FF = ...)'")
    st["models"] = {"TT": m.groups()[0:3], "SS": m.groups()[3:6], "FF": m.groups()[6:9]}
    need(r"`cornerMOSlv\.lib`, `cornerRES\.lib`, `cornerCAP\.lib`", text, path, "the model files")
    st["vdd"] = float(need(r"VDD = (\d+(?:\.\d+)?) V\.", text, path, "'VDD = .. V.'").group(1))
    dc = section(text, path, "DC test")
    m = need(r"^## DC test: CKP level within (\d+(?:\.\d+)?) mV of (\d\.\d+) V \(MODE 0\) and (\d\.\d+) V \(MODE 1\)",
             dc, path, "the DC test's heading", re.M)
    st["dc"] = (float(m.group(1)), float(m.group(2)), float(m.group(3)))
    rows = []
    for c in table(dc, path, "| corner | T C | MODE | CKP V | error mV | VDD current uA | within |", "DC test"):
        if c[0] not in MODELS or c[2] not in ("0", "1") or c[6].lower() not in ("yes", "no"):
            raise CheckError(f"{path}: DC test: unparsed row {'|'.join(c)!r}")
        rows.append((c[0], int(num(c[1], path, "T C", r"-?\d+")), int(c[2]), num(c[3], path, "CKP V"),
                     num(c[4], path, "error mV"), num(c[5], path, "VDD current uA"), c[6].lower() == "yes",
                     "| " + " | ".join(c) + " |"))
    m = need(r"DC test (PASS|FAIL): (\d+) of (\d+) within (\d+(?:\.\d+)?) mV; largest error (-?\d+(?:\.\d+)?) mV\.",
             dc, path, "the DC test's summary 'DC test PASS|FAIL: N of M within .. mV; largest error .. mV.'")
    summary = (m.group(1), int(m.group(2)), int(m.group(3)), float(m.group(4)), float(m.group(5)), m.group(0))
    hp_s = section(text, path, "High-pass corner")
    m = need(r"CKP/CKIN with (\d+(?:\.\d+)?) fF on CKP \((\w\w) (-?\d+) C\): -3 dB at (\d+(?:\.\d+)?) MHz; "
             r"in-band gain (-?\d+(?:\.\d+)?) dB [^,]*, (-?\d+(?:\.\d+)?) dB at 1 GHz\.", hp_s, path,
             "the high-pass sentence 'CKP/CKIN with .. fF on CKP (TT 27 C): -3 dB at .. MHz; in-band gain .. dB (..), .. dB at 1 GHz.'")
    hp = (float(m.group(1)), m.group(2), int(m.group(3)), float(m.group(4)), float(m.group(5)), float(m.group(6)))
    dr = section(text, path, "Driving the extracted prescaler")
    m = re.search(r"CKIN: ideal sine around 0 V, (\d+(?:\.\d+)?) V amplitude; MODE (\d) for (\d+) input periods, (\d) for (\d+), "
             r"(\d) for (\d+); the first (\d+) periods after a change, and at most half of any segment, are not "
             r"counted \((\d+) of the first segment, (\d+) of the others; CKP follows VB with a time "
             r"constant of about (\d+(?:\.\d+)?) ns\)\. Ratio counted on the load inverter \(exact to (\d+(?:\.\d+)?) %, "
             r"spread under (\d+(?:\.\d+)?) %\)\. A ratio is the mean period between the falls of the load inverter's "
             r"output through VDD/2 \(Q's rises\), over at least (\d+) periods\.", dr)
    # a driving set-up sentence in another shape: the report does not state the set-up this check
    # measures (a failing row of its own, judge_clkmode), the rest of the report is still judged
    g = m.groups() if m else (None,) * 14
    st["unread"] = None if m else "the driving set-up sentence is not in the shape this check reads"
    if not m:
        g = (None, 0, 0, 0, 0, 0, 0, None, 0, 0, None, None, None, None)
    num_ = (lambda x, f=float: None if x is None else f(x))
    st["amp"] = num_(g[0])
    st["segments"] = ((int(g[1]), int(g[2])), (int(g[3]), int(g[4])), (int(g[5]), int(g[6])))
    st["settle"] = num_(g[7], int)
    st["skipped"] = (int(g[8]), int(g[9]))
    tau = num_(g[10])
    st["exact"], st["spread"] = num_(g[11] and float(g[11]) / 100), num_(g[12] and float(g[12]) / 100)
    st["least"] = num_(g[13], int)
    drive = []
    for c in table(dr, path, "| input | corner | MODE 0 | MODE 1 | MODE 0 |", "driving table"):
        mf = re.fullmatch(r"(\d+(?:\.\d+)?) GHz", c[0])
        mc = re.fullmatch(r"(TT|SS|FF) (-?\d+) C", c[1])
        segs = []
        for x in c[2:]:
            ms = re.fullmatch(r"/(\d+) \((\d+) periods\)", x) or re.fullmatch(r"no exact ratio \((\d+) periods\)", x)
            if not ms:
                segs = None
                break
            segs.append((int(ms.group(1)), int(ms.group(2))) if x.startswith("/") else (None, int(ms.group(1))))
        if not (mf and mc and segs):
            raise CheckError(f"{path}: driving table: unparsed row {'|'.join(c)!r}")
        drive.append((float(mf.group(1)), mc.group(1), int(mc.group(2)), segs, f"{c[0]} {c[1]}"))
    return Clkmode(rows, summary, hp, tau, drive, st)


def xdut(pins, ckp="ckp"):
    m = {"VSS": "0", "CKP": ckp, "CKIN": "ckin", "MODE": "mode", "VDD": "vdd"}
    if sorted(p.upper() for p in pins) != sorted(m):
        raise CheckError(f"jb_clkmode's pins {pins} are not {sorted(m)}")
    return "Xdut " + " ".join(m[p.upper()] for p in pins) + " jb_clkmode"


def libs_of(corner):
    mos, res, cap = MODELS[corner]
    return dict(mos=mos, res=res, cap=cap)


def _clk_dc(args):
    net, pins, corner, temp, mode, folder = args
    out, _ = ngspice(folder, deck("clkmode_op.sp", net=net, vdd=VDD, vmode=VDD if mode else 0, temp=temp,
                                  xdut=xdut(pins), **libs_of(corner)), f"jb_clkmode .op {corner} {temp} C MODE {mode}")
    m = re.search(r"^OP_RESULT\s+(\S+)\s+(\S+)", out, re.M)
    if not m:
        raise CheckError(f"jb_clkmode .op {corner} {temp} C MODE {mode}: no result printed")
    return (corner, temp, mode), (float(m.group(1)), abs(float(m.group(2))))


def _clk_ac(args):
    net, pins, folder = args
    _, w = ngspice(folder, deck("clkmode_ac.sp", net=net, vdd=VDD, temp=HP["temp"], xdut=xdut(pins),
                                cload=HP["cload"], **libs_of(HP["corner"])), "jb_clkmode AC", ("ac.txt",))
    rows = w["ac.txt"]
    f, g = [r[0] for r in rows], [r[1] for r in rows]
    if f[-1] < 1e11 * (1 - 1e-6):
        raise CheckError("jb_clkmode AC: the sweep stops short of 100 GHz")
    gmax = max(g)
    f3 = None
    for k in range(1, len(g)):
        if g[k - 1] < gmax - 3 <= g[k]:
            a = (gmax - 3 - g[k - 1]) / (g[k] - g[k - 1])
            f3 = math.exp(math.log(f[k - 1]) + a * (math.log(f[k]) - math.log(f[k - 1])))
            break
    if f3 is None:
        raise CheckError("jb_clkmode AC: the gain never rises through in-band - 3 dB")
    k = next(i for i in range(1, len(f)) if f[i] >= 1e9)
    a = (math.log(1e9) - math.log(f[k - 1])) / (math.log(f[k]) - math.log(f[k - 1]))
    return "hp", (f3, gmax, g[k - 1] + a * (g[k] - g[k - 1]))


def _clk_tau(args):
    net, pins, m0, m1, folder = args
    _, w = ngspice(folder, deck("clkmode_step.sp", net=net, vdd=VDD, temp=27, xdut=xdut(pins), m0=m0 * VDD,
                                m1=m1 * VDD, **libs_of("TT")), f"jb_clkmode MODE step {m0}->{m1}", ("step.txt",))
    rows = w["step.txt"]
    tran_end(rows, 40e-9, "jb_clkmode MODE step")
    t, v = [r[0] for r in rows], [r[1] for r in rows]
    v0, v1 = v[0], v[-1]
    if abs(v1 - v0) < 0.05:
        raise CheckError(f"jb_clkmode MODE step {m0}->{m1}: CKP moved only {abs(v1 - v0) * 1e3:.1f} mV")
    if abs(v[-1] - v[int(len(v) * 0.95)]) > 0.002 * abs(v1 - v0):
        raise CheckError(f"jb_clkmode MODE step {m0}->{m1}: CKP has not settled in 40 ns")
    level = v0 + (v1 - v0) * (1 - math.exp(-1))
    x = [c for c in crossings(t, v, level, v1 > v0) if c > 1e-9]
    if not x:
        raise CheckError(f"jb_clkmode MODE step {m0}->{m1}: no crossing")
    return f"tau{m0}{m1}", x[0] - 1.001e-9


def drive_pwl(T):
    pts, t0 = [f"0 {VDD * DRIVE['segments'][0][0]}"], 0.0
    segs = DRIVE["segments"]
    for (m0, k), (m1, _) in zip(segs, segs[1:]):
        t0 += k * T
        pts += [f"{t0 - T / 4:.6e} {VDD * m0}", f"{t0:.6e} {VDD * m1}"]
    return " ".join(pts)


def judge_segments(t, qb, T):
    """[(ratio or None, periods)] per segment of DRIVE (see the module's text)."""
    falls = crossings(t, qb, VDD / 2, False)
    out, start = [], 0.0
    for _, k in DRIVE["segments"]:
        lo, hi = start + min(DRIVE["settle"], k // 2) * T, start + k * T
        e = [x for x in falls if lo <= x < hi]
        per = [b - a for a, b in zip(e, e[1:])]
        r = None
        if len(per) >= DRIVE["min_periods"]:
            mean = (e[-1] - e[0]) / len(per) / T
            n = round(mean)
            if n >= 1 and abs(mean - n) < DRIVE["exact"] * n and max(per) / min(per) - 1 < DRIVE["spread"]:
                r = n
        out.append((r, len(per)))
        start += k * T
    return out


def _clk_drive(args):
    net, pins, pex, sub, ghz, corner, temp, folder = args
    f = ghz * 1e9
    T = 1 / f
    n = sum(k for _, k in DRIVE["segments"])
    ppins = read_subckts(pex).get(sub, (None,))[0]
    if ppins is None:
        raise CheckError(f"{pex}: no .subckt {sub}")
    pm = {"SUB": "0", "VSS": "0", "VBN": "0", "VDD": "vdd", "VNW": "vdd", "CK": "ckp", "Q": "q"}
    if any(p.upper() not in pm for p in ppins):
        raise CheckError(f"{sub}: unknown pins {ppins}")
    xps = "Xps " + " ".join(pm[p.upper()] for p in ppins) + " " + sub
    stop = n * T
    _, w = ngspice(folder, deck("clkmode_drive.sp", net=net, pex=os.path.abspath(pex), kitcells=KIT_CELLS, vdd=VDD,
                                temp=temp, pwl=drive_pwl(T), amp=DRIVE["amp"], freq=f, xdut=xdut(pins), xps=xps,
                                cqb=DRIVE["cqb"], tstep=repr(T / 50), tstop=repr(stop), **libs_of(corner)),
                   f"jb_clkmode driving {sub} {ghz:g} GHz {corner} {temp} C", ("drive.txt",))
    rows = w["drive.txt"]
    tran_end(rows, stop, f"jb_clkmode driving {sub} {ghz:g} GHz")
    return (ghz, corner, temp), judge_segments([r[0] for r in rows], [r[1] for r in rows], T)


def measure_clkmode(cir, pex, sub, out, drive_rows, jobs=None):
    """Everything the report's figures need: {'devices', 'dc', 'hp', 'tau01', 'tau10', 'drive'}.
    drive_rows: [(GHz, corner, T C)] to simulate."""
    os.makedirs(out, exist_ok=True)
    net, pins, devices = klayout_to_ngspice(cir, "jb_clkmode", os.path.join(out, "jb_clkmode.sp"))
    net = os.path.abspath(net)
    jobs_ = [( _clk_dc, (net, pins, c, t, m, os.path.join(out, f"dc_{c}_{t}_{m}")))
             for c in MODELS for t in DC_TEMPS for m in (0, 1)]
    jobs_ += [(_clk_ac, (net, pins, os.path.join(out, "ac"))),
              (_clk_tau, (net, pins, 0, 1, os.path.join(out, "tau01"))),
              (_clk_tau, (net, pins, 1, 0, os.path.join(out, "tau10")))]
    jobs_ += [(_clk_drive, (net, pins, pex, sub, g, c, t, os.path.join(out, f"drive_{g:g}_{c}_{t}")))
              for g, c, t in drive_rows]
    meas = {"devices": devices, "dc": {}, "drive": {}}
    with cf.ThreadPoolExecutor(max_workers=jobs or default_jobs()) as ex:
        for key, val in ex.map(_call, jobs_):
            if isinstance(key, tuple) and len(key) == 3 and isinstance(key[0], str):
                meas["dc"][key] = val
            elif isinstance(key, tuple):
                meas["drive"][key] = val
            else:
                meas[key] = val
    return meas


def _call(job):
    fn, args = job
    return fn(args)


def judge_clkmode(path, meas, text=None):
    """[Result] for every figure of reports/clkmode.md; a CheckError when it cannot be read."""
    c = read_clkmode(path, text)
    res, st = [], c.setup
    # devices, against the extraction
    caps = [(si(p["w"]) * 1e6, si(p["l"]) * 1e6) for m, p in meas["devices"] if m == "cap_cmim"]
    rs = [(si(p["w"]) * 1e6, si(p["l"]) * 1e6) for m, p in meas["devices"] if m == "rppd"]
    for what, claimed, got in (("cap_cmim W x L um", st["cap"], caps), ("rppd w, l um", st["rppd"], rs)):
        ok = bool(got) and all(abs(a - claimed[0]) < 1e-6 and abs(b - claimed[1]) < 1e-6 for a, b in got)
        res.append(Result(path, what, f"{claimed[0]:g}, {claimed[1]:g}", ", ".join(f"{a:g}, {b:g}" for a, b in got) +
                          " (extracted)", ok, "" if ok else "not the extracted devices' size"))
    setup_result(res, path, "models per corner", st["models"], {k: v for k, v in MODELS.items()},
                 {k: tuple(v) for k, v in st["models"].items()} == MODELS)
    setup_result(res, path, "VDD V", st["vdd"], VDD, st["vdd"] == VDD)
    setup_result(res, path, "DC test limit mV and targets V", st["dc"], (DC_TOL_MV, TARGET[0], TARGET[1]),
                 st["dc"] == (DC_TOL_MV, TARGET[0], TARGET[1]))
    # DC table: every row once
    keys = [(r[0], r[1], r[2]) for r in c.rows]
    want = [(k, t, m) for k in MODELS for t in DC_TEMPS for m in (0, 1)]
    missing = [k for k in want if k not in keys]
    extra = sorted({k for k in keys if k not in want or keys.count(k) > 1})
    ok = not missing and not extra
    res.append(Result(path, "DC test rows", f"{len(keys)} rows", f"{len(want)} points", ok,
                      "" if ok else f"missing {missing} extra or repeated {extra}"))
    for corner, temp, mode, v, err, i, yes, _ in c.rows:
        if (corner, temp, mode) not in meas["dc"]:
            continue
        mv, mi = meas["dc"][(corner, temp, mode)]
        merr = (mv - TARGET[mode]) * 1e3
        tag = f"DC {corner} {temp} C MODE {mode}"
        within(res, path, f"{tag} CKP V", f"{v:g}", v, mv, TOL_CKP_V, "V", "{:.5f}")
        within(res, path, f"{tag} error mV", f"{err:+g}", err, merr, TOL_ERR_MV, "mV", "{:+.2f}")
        within(res, path, f"{tag} VDD current uA", f"{i:g}", i, mi * 1e6, TOL_I_UA, "uA", "{:.2f}")
        good = abs(merr) <= DC_TOL_MV
        ok = yes == good and yes == (abs(err) <= DC_TOL_MV)
        res.append(Result(path, f"{tag} within", "yes" if yes else "no", "yes" if good else "no", ok,
                          "" if ok else "not what the re-measured level (or the row's own error) gives"))
    # the summary against its table and against the re-measured DC test
    verdict, n, m, tol, largest, sline = c.summary
    t_yes = sum(r[6] for r in c.rows)
    m_in = sum(abs((v - TARGET[k[2]]) * 1e3) <= DC_TOL_MV for k, (v, _) in meas["dc"].items())
    all_in = m_in == len(want) and all(k in meas["dc"] for k in want)
    ok = (verdict == "PASS") == (t_yes == len(c.rows) and all_in)
    res.append(Result(path, "DC test verdict", verdict, "PASS" if all_in else "FAIL", ok,
                      "" if ok else f"the table has {t_yes} of {len(c.rows)} yes; re-measured {m_in} of {len(want)} within"))
    ok = n == t_yes == m_in
    res.append(Result(path, "DC test 'N of M within': N", str(n), f"{t_yes} in the table, {m_in} re-measured", ok,
                      "" if ok else "disagrees with the table or the re-measured DC test"))
    ok = m == len(c.rows) == len(want)
    res.append(Result(path, "DC test 'N of M within': M", str(m), f"{len(c.rows)} rows, {len(want)} points", ok,
                      "" if ok else "disagrees with the table or the DC test's points"))
    setup_result(res, path, "DC summary limit mV", tol, DC_TOL_MV, tol == DC_TOL_MV)
    t_max = max(abs(r[4]) for r in c.rows)
    m_max = max(abs((v - TARGET[k[2]]) * 1e3) for k, (v, _) in meas["dc"].items())
    ok = abs(largest - t_max) <= 0.05 + 1e-9 and abs(largest - m_max) <= TOL_ERR_MV + 1e-9
    res.append(Result(path, "DC test 'largest error' mV", f"{largest:g}",
                      f"{t_max:g} (largest |error| of the table), {m_max:.2f} (re-measured)", ok,
                      "" if ok else "not the largest error of the table it summarises and of the re-measured DC test"))
    # high-pass corner
    cl, hc, ht, f3, gin, g1 = c.hp
    setup_result(res, path, "high-pass load fF, corner", (cl, hc, ht), (HP["cload"] * 1e15, HP["corner"], HP["temp"]),
                 (cl, hc, ht) == (round(HP["cload"] * 1e15, 6), HP["corner"], HP["temp"]))
    mf3, mgin, mg1 = meas["hp"]
    within(res, path, "high-pass -3 dB MHz", f"{f3:g}", f3, mf3 / 1e6, (TOL_F3_REL * mf3 + TOL_F3_PRINT) / 1e6, "MHz", "{:.2f}")
    within(res, path, "high-pass in-band gain dB", f"{gin:g}", gin, mgin, TOL_DB, "dB", "{:.3f}")
    within(res, path, "high-pass gain at 1 GHz dB", f"{g1:g}", g1, mg1, TOL_DB, "dB", "{:.3f}")
    # time constant
    t01, t10 = meas["tau01"] * 1e9, meas["tau10"] * 1e9
    ok = c.tau_ns is not None and all(abs(c.tau_ns - t) <= TOL_TAU_REL * t for t in (t01, t10))
    res.append(Result(path, "time constant 'about .. ns'", "(unread)" if c.tau_ns is None else f"{c.tau_ns:g}",
                      f"{t01:.2f} (MODE 0->1), {t10:.2f} (1->0) ns",
                      ok, "" if ok else f"not within {TOL_TAU_REL:.0%} of each direction's time constant"))
    # driving the prescaler
    segs = DRIVE["segments"]
    exp = {"amp": DRIVE["amp"], "segments": segs, "settle": DRIVE["settle"], "exact": DRIVE["exact"],
           "spread": DRIVE["spread"], "least": DRIVE["min_periods"],
           # what the first segment and the others leave out (judge_segments: min(settle, half the segment))
           "skipped": (min(DRIVE["settle"], segs[0][1] // 2),
                       min(DRIVE["settle"], segs[1][1] // 2) if segs[1][1] == segs[2][1] else None)}
    if st["unread"]:
        res.append(Result(path, "driving set-up sentence", "(unread)", "the set-up this check measures", False,
                          st["unread"]))
    else:
        for k, v in exp.items():
            setup_result(res, path, f"driving set-up: {k}", st[k], v, st[k] == v)
    keys = [(g, k, t) for g, k, t, _, _ in c.drive]
    ok = sorted(keys) == sorted(DRIVE_ROWS)
    res.append(Result(path, "driving table rows", ", ".join(x[4] for x in c.drive),
                      f"each of {len(DRIVE_ROWS)} rows (8, 10, 12 GHz x TT 27 C, SS 125 C) once", ok,
                      "" if ok else "not the rows the set-up names, each once"))
    for key in meas["drive"]:
        if key not in keys:
            res.append(Result(path, f"drive {key[0]:g} GHz {key[1]} {key[2]} C", "(no row)", "re-measured", False,
                              "a row re-measured is missing from the table"))
    for ghz, corner, temp, segs, label in c.drive:
        if corner not in MODELS:
            raise CheckError(f"{path}: driving table: unknown corner in {label!r}")
        got = meas["drive"].get((ghz, corner, temp))
        if got is None:
            res.append(Result(path, f"drive {label}", "; ".join(fmt_seg(s) for s in segs), "not re-measured (not in this run's sample)",
                              True, ""))
            continue
        for j, (s, g) in enumerate(zip(segs, got)):
            ok = s == g
            res.append(Result(path, f"drive {label} segment {j + 1} (MODE {DRIVE['segments'][j][0]})", fmt_seg(s),
                              fmt_seg(g), ok, "" if ok else "ratio or number of periods differs"))
    return res


def fmt_seg(s):
    r, n = s
    return f"/{r} ({n} periods)" if r else f"no exact ratio ({n} periods)"


# ================================================================ row cells

def magic_extract(gds, top, out):
    """Magic extraction of `top` with coupling capacitances: out/top.spice."""
    os.makedirs(out, exist_ok=True)
    rc = os.path.join(KIT, "libs.tech/magic/ihp-sg13g2.magicrc")
    script = (f"gds read {os.path.abspath(gds)}\nload {top}\nselect top cell\nextract do capacitance\n"
              f"extract do coupling\nextract all\next2spice lvs\next2spice cthresh 0\next2spice -o {top}.spice\nquit -noprompt\n")
    if not os.path.exists(gds):
        raise CheckError(f"no layout {gds}")
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc], input=script, text=True, capture_output=True,
                       cwd=out, env=dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT))
    path = os.path.join(out, top + ".spice")
    if not os.path.exists(path) or f".subckt {top}" not in open(path).read():
        raise CheckError(f"Magic wrote no netlist of {top} ({p.returncode}): {p.stdout[-300:]}")
    return path


def cell_instance(net, sub, aoi_b):
    pins = read_subckts(net).get(sub, (None,))[0]
    if pins is None:
        raise CheckError(f"{net}: no .subckt {sub}")
    m = {"VDD": "vdd", "VSS": "0", "SUB": "0", "VBN": "0", "VNW": "vdd", "Y": "y", "X": "y"}
    ins = [p for p in pins if p.upper() not in m]
    if ins == ["A"]:
        m["A"] = "a"
    elif sorted(ins) == sorted(["A1", "A2", aoi_b]):
        m.update({"A1": "a", "A2": "vdd", aoi_b: "0"})
    else:
        raise CheckError(f"{sub}: inputs {ins}: neither one input A nor A1, A2, {aoi_b}")
    return "Xdut " + " ".join(m[p.upper()] for p in pins) + " " + sub


def _row_measure(args):
    net, sub, aoi_b, ramp, cload, folder = args
    x = cell_instance(net, sub, aoi_b)
    _, w = ngspice(os.path.join(folder, "delay"), deck("rowcell_delay.sp", net=os.path.abspath(net), vdd=VDD, temp=27,
                                                      ramp=f"{ramp:.6e}", xdut=x, cload=f"{cload:.6e}"),
                   f"delay of {sub}", ("delay.txt",))
    rows = w["delay.txt"]
    tran_end(rows, 5e-9, f"delay of {sub}")
    t, a, y = [r[0] for r in rows], [r[1] for r in rows], [r[3] for r in rows]
    d = []
    for rising in (True, False):
        ta = crossings(t, a, VDD / 2, rising)
        if not ta:
            raise CheckError(f"delay of {sub}: the input does not cross")
        ty = [c for c in crossings(t, y, VDD / 2, True) + crossings(t, y, VDD / 2, False) if c > ta[0]]
        if not ty:
            raise CheckError(f"delay of {sub}: the output does not switch")
        d.append(min(ty) - ta[0])
    out, _ = ngspice(os.path.join(folder, "op"), deck("rowcell_op.sp", net=os.path.abspath(net), vdd=VDD, temp=27, xdut=x),
                     f"leakage of {sub}")
    lo = re.search(r"^OP_LOW\s+(\S+)", out, re.M)
    hi = re.search(r"^OP_HIGH\s+(\S+)", out, re.M)
    if not (lo and hi):
        raise CheckError(f"leakage of {sub}: no current printed")
    return sub, (d[0], d[1], (abs(float(lo.group(1))) + abs(float(hi.group(1)))) / 2 * VDD)


def boundary_areas(items):
    """{cell: prBoundary (189/4) area um2} for [(gds, cell)], read by KLayout."""
    script = ("import json, sys, klayout.db as db\nout = {}\nfor gds, cell in json.loads(sys.argv[1]):\n"
              "    ly = db.Layout(); ly.read(gds); c = ly.cell(cell)\n"
              "    if c is None: continue\n"
              "    r = db.Region(c.begin_shapes_rec(ly.layer(189, 4))).merged()\n"
              "    out[cell] = r.area() * ly.dbu ** 2 if not r.is_empty() else None\n"
              "print(json.dumps(out))\n")
    import json
    for gds, _ in items:
        if not os.path.exists(gds):
            raise CheckError(f"no layout {gds}")
    p = subprocess.run([PYTHON_EXE, "-c", script, json.dumps(items)], capture_output=True, text=True)
    if p.returncode:
        raise CheckError(f"KLayout could not read the boundaries: {p.stderr[-300:]}")
    got = json.loads(p.stdout.strip().splitlines()[-1])
    for _, cell in items:
        if got.get(cell) is None:
            raise CheckError(f"no prBoundary (189/4) in {cell}")
    return got


ROW_HEADER = "| ours | delay ps | leakage nW | area um2 | kit | delay ps | leakage nW | area um2 |"


def read_rowcells(path, text=None):
    text = read_text(path) if text is None else text
    m = need(r"TT, 27 C, 1\.2 V; input slew (\d+(?:\.\d+)?) ps \((20-80|10-90) %\), load (\d+(?:\.\d+)?) ?fF; "
             r"delay 50 %-50 %, the mean of rise and fall\.", text, path, "the set-up line 'TT, 27 C, 1.2 V; input slew ..'")
    setup = {"slew": float(m.group(1)) * 1e-12, "band": m.group(2), "load": float(m.group(3)) * 1e-15}
    need(r"Ours extracted with Magic from the sign-off row", text, path, "'Ours extracted with Magic from the sign-off row'")
    need(r"the kit's from its schematic netlist", text, path, "'the kit's from its schematic netlist'")
    need(r"Leakage: supply power with the input held low and high, averaged\. Bodies: VBN = 0 V, VNW = VDD\.", text, path,
         "the leakage and bodies sentence")
    need(r"AOI21: A1 switches with A2 high and B low \(Y = NOT A1\)\.", text, path, "the AOI21 input sentence")
    no_leak = {"jb_aoi21_x1"} if re.search(r"AOI21: [^|]*No leakage figure", text) else set()
    rows = []
    for c in table(text, path, ROW_HEADER, "row cells"):
        vals = []
        for j in (1, 2, 3, 5, 6, 7):
            if c[j] == "-" and j in (2, 6):
                vals.append(None)
            else:
                vals.append(num(c[j], path, f"{c[0]} column {j + 1}"))
        rows.append((c[0], c[4], vals, c))
    return setup, no_leak, rows


def measure_rowcells(lib, rowdir, out, setup, jobs=None):
    """{'ours': {cell: (rise, fall, leak W)}, 'kit': {...}, 'area': {cell: um2}} at the stated slew and load."""
    ramp = setup["slew"] / (0.6 if setup["band"] == "20-80" else 0.8)
    work = []
    for ours, kit in ROWCELL_PAIRS:
        top = f"chk_{ours}"
        net = magic_extract(os.path.join(rowdir, ours, top + ".gds"), top, os.path.join(out, ours, "magic"))
        work.append((net, top, "B", ramp, setup["load"], os.path.join(out, ours)))
        work.append((KIT_CELLS, kit, "B1", ramp, setup["load"], os.path.join(out, kit)))
    with cf.ThreadPoolExecutor(max_workers=jobs or default_jobs()) as ex:
        got = dict(ex.map(_row_measure, work))
    area = boundary_areas([(os.path.join(lib, o + ".gds"), o) for o, _ in ROWCELL_PAIRS] +
                          [(KIT_GDS, k) for _, k in ROWCELL_PAIRS])
    return {"ours": {o: got[f"chk_{o}"] for o, _ in ROWCELL_PAIRS}, "kit": {k: got[k] for _, k in ROWCELL_PAIRS},
            "area": area, "setup": setup}


def judge_rowcells(path, meas, text=None):
    setup, no_leak, rows = read_rowcells(path, text)
    res = []
    same = setup == meas["setup"]
    setup_result(res, path, "slew and load", f"{setup['slew'] * 1e12:g} ps ({setup['band']} %), {setup['load'] * 1e15:g} fF",
                 f"{meas['setup']['slew'] * 1e12:g} ps ({meas['setup']['band']} %), {meas['setup']['load'] * 1e15:g} fF", same)
    pairs = [(r[0], r[1]) for r in rows]
    ok = sorted(pairs) == sorted(ROWCELL_PAIRS) and len(pairs) == len(set(pairs))
    res.append(Result(path, "rows", ", ".join(f"{a}/{b}" for a, b in pairs), ", ".join(f"{a}/{b}" for a, b in ROWCELL_PAIRS),
                      ok, "" if ok else "not each pair of the comparison once"))
    for ours, kit, vals, _ in rows:
        if (ours, kit) not in ROWCELL_PAIRS:
            continue
        for side, cell, (d, lk, ar) in (("ours", ours, vals[0:3]), ("kit", kit, vals[3:6])):
            rise, fall, leak = meas[side][cell]
            delay = (rise + fall) / 2
            within(res, path, f"{cell} delay ps", f"{d:g}", d, delay * 1e12,
                   (TOL_DELAY_REL * delay + TOL_DELAY_PRINT) * 1e12, "ps", "{:.2f}")
            if ours in no_leak:
                ok = lk is None
                res.append(Result(path, f"{cell} leakage nW", "-" if lk is None else f"{lk:g}", "- (no figure, as the text says)",
                                  ok, "" if ok else "the text says this cell has no leakage figure"))
            elif lk is None:
                res.append(Result(path, f"{cell} leakage nW", "-", f"{leak * 1e9:.4f} nW", False,
                                  "a figure missing where the text names none missing"))
            else:
                within(res, path, f"{cell} leakage nW", f"{lk:g}", lk, leak * 1e9, (TOL_LEAK_REL * leak + TOL_LEAK_PRINT) * 1e9,
                       "nW", "{:.4f}")
            within(res, path, f"{cell} area um2", f"{ar:g}", ar, meas["area"][cell], TOL_AREA, "um2", "{:.4f}")
    return res


# ================================================================ three-stage ETSPC loop

ETSPC_INTRO = "Schematic level (no parasitics), TT 27 C (mos_tt), 1.2 V, VBN 0 V, VNW = VDD."
# what the set-up paragraph must state for this check's bench (etspc23_loop.sp) and judgment
# (etspc_ratio) to be the report's: the load on B, the run, the judgment's counts and limits
ETSPC_SETUP = ("2 fF from B to ground and no other load", "60 input periods, time step at most T/50",
               "B's rises through VDD/2 after 20 input periods", "within 1 % of N input periods",
               "the longest within 5 % of the shortest", "at least 19, 12, 9 periods (N = 2, 3, 4)")


def etspc23_setup(text):
    """The set-up phrases of ETSPC_SETUP the report's paragraph does not state."""
    para = next((p for p in text.split("\n\n") if p.startswith(ETSPC_INTRO)), "")
    return [x for x in ETSPC_SETUP if x not in para]


def read_etspc23(path, text=None):
    text = read_text(path) if text is None else text
    if ETSPC_INTRO not in text:
        raise CheckError(f"{path}: the set-up line {ETSPC_INTRO!r} not found")
    m = need(r"^\| stages \| wck um \| wd um \| f GHz \| amplitude V \|((?: offset \d+(?:\.\d+)? V \|)+)$", text, path,
             "the ratio table's header", re.M)
    offsets = [float(x) for x in re.findall(r"offset (\d+(?:\.\d+)?) V", m.group(1))]
    cells = []
    for c in table(text, path, m.group(0).strip(), "ratio table"):
        if not re.fullmatch(r"[np]{3}", c[0]):
            raise CheckError(f"{path}: ratio table: unparsed stages {c[0]!r}")
        wck, wd, f, amp = (num(x, path, "ratio table") for x in c[1:5])
        for off, r in zip(offsets, c[5:]):
            if r not in ("2", "3", "4", "-"):
                raise CheckError(f"{path}: ratio table: unparsed ratio {r!r} in {'|'.join(c)!r}")
            cells.append(((c[0], wck, wd, f, amp, off), None if r == "-" else int(r)))
    keys = [k for k, _ in cells]
    if len(set(keys)) != len(keys):
        raise CheckError(f"{path}: ratio table: a cell repeated")
    return cells


def loop_stages(topo, wck, wd):
    nodes = ["b", "x", "a", "b"]
    n, p = "sg13_lv_nmos l=0.13u ng=1 m=1", "sg13_lv_pmos l=0.13u ng=1 m=1"
    out = []
    for i, k in enumerate(topo):
        din, o = nodes[i], nodes[i + 1]
        if k == "n":
            out += [f"Xd{i} {o} {din} vdd vdd {p} w={1.5 * wd:.4f}u", f"Xc{i} {o} ck 0 0 {n} w={wck:.4f}u"]
        else:
            out += [f"Xc{i} {o} ck vdd vdd {p} w={1.5 * wck:.4f}u", f"Xd{i} {o} {din} 0 0 {n} w={wd:.4f}u"]
    return "\n".join(out)


def etspc_ratio(t, v, T):
    rises = [x for x in crossings(t, v, VDD / 2, True) if x > ETSPC_SETTLE * T]
    if len(rises) < 3:
        return None
    per = [b - a for a, b in zip(rises, rises[1:])]
    mean = (rises[-1] - rises[0]) / len(per) / T
    spread = max(per) / min(per) - 1
    for n in (2, 3, 4):
        if abs(mean - n) < 0.01 * n and spread < 0.05 and len(per) >= min(20, (ETSPC_PERIODS - 22) // n):
            return n
    return None


def _etspc(args):
    key, folder = args
    topo, wck, wd, ghz, amp, off = key
    T = 1 / (ghz * 1e9)
    stop = ETSPC_PERIODS * T
    _, w = ngspice(folder, deck("etspc23_loop.sp", vdd=VDD, offset=off, amp=amp, freq=ghz * 1e9,
                                stages=loop_stages(topo, wck, wd), tstep=repr(T / 50), tstop=repr(stop)),
                   f"ETSPC loop {key}", ("loop.txt",))
    rows = w["loop.txt"]
    tran_end(rows, stop, f"ETSPC loop {key}")
    return key, etspc_ratio([r[0] for r in rows], [r[1] for r in rows], T)


def etspc_sample(cells, k):
    """The fixed seeded sample of the table's cells (keys), in table order."""
    keys = [c for c, _ in cells]
    pick = set(random.Random(ETSPC_SEED).sample(range(len(keys)), min(k, len(keys))))
    return [keys[i] for i in sorted(pick)]


def measure_etspc23(keys, out, jobs=None):
    work = [(k, os.path.join(out, "_".join(f"{x:g}" if isinstance(x, float) else str(x) for x in k))) for k in keys]
    with cf.ThreadPoolExecutor(max_workers=jobs or default_jobs()) as ex:
        return dict(ex.map(_etspc, work))


def judge_etspc23(path, meas, text=None):
    cells = read_etspc23(path, text)
    res = []
    missing = etspc23_setup(read_text(path) if text is None else text)
    setup_result(res, path, "set-up (load on B, run, judgment)", "; ".join(missing) + " not stated" if missing
                 else "as this check's bench", "; ".join(ETSPC_SETUP), not missing)
    rows = sorted({k[:5] for k, _ in cells})
    offs = sorted({k[5] for k, _ in cells}, reverse=True)
    ok = rows == sorted(ETSPC_ROWS) and offs == sorted(ETSPC_OFFSETS, reverse=True) and \
        len(cells) == len(ETSPC_ROWS) * len(ETSPC_OFFSETS)
    res.append(Result(path, "map rows and offsets", f"{len(rows)} rows, offsets {offs}",
                      f"{len(ETSPC_ROWS)} rows (npn, pnn x wck/wd 0.4/0.6, 0.8/1.0 x 3, 8 GHz x 0.6, 0.4 V), "
                      f"offsets {list(ETSPC_OFFSETS)}", ok, "" if ok else "not the map the set-up names"))
    for key in meas:
        if key not in dict(cells):
            res.append(Result(path, "cell " + " ".join(f"{x:g}" if isinstance(x, float) else x for x in key), "(no cell)",
                              "re-measured", False, "a cell re-measured is missing from the table"))
    for key, r in cells:
        topo, wck, wd, ghz, amp, off = key
        fig = f"{topo} wck {wck:g} wd {wd:g} {ghz:g} GHz amplitude {amp:g} V offset {off:g} V"
        if key not in meas:
            res.append(Result(path, fig, "-" if r is None else str(r), "not re-measured (not in this run's sample)", True))
            continue
        g = meas[key]
        ok = g == r
        res.append(Result(path, fig, "-" if r is None else str(r), "-" if g is None else str(g), ok,
                          "" if ok else "the re-measured division ratio differs"))
    return res


# ================================================================ command line

def show(title, res):
    print(f"## {title}\n\n| figure | claimed | re-measured | verdict |\n|---|---|---|---|")
    for r in res:
        print(r.line())
    bad = [r for r in res if not r.ok]
    skipped = [r for r in res if r.measured.startswith("not re-measured")]
    print(f"\n{len(res) - len(bad) - len(skipped)} figures hold, {len(bad)} rejected, {len(skipped)} not re-measured in this run")
    for r in bad:
        print(f"REJECTED {r.file}: {r.figure}: claimed {r.claimed}, re-measured {r.measured}: {r.why}")
    return 1 if bad else 0


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sp = ap.add_subparsers(dest="cmd", required=True)
    p = sp.add_parser("clkmode")
    for a in ("report", "cir", "pex", "subckt"):
        p.add_argument(a)
    p.add_argument("--drive", choices=("all", "sample"), default="all")
    p.add_argument("--out", default=None)
    p = sp.add_parser("rowcells")
    for a in ("report", "lib", "rowdir"):
        p.add_argument(a)
    p.add_argument("--out", default=None)
    p = sp.add_parser("etspc23")
    p.add_argument("report")
    p.add_argument("--sample", type=int, default=None)
    p.add_argument("--all", action="store_true")
    p.add_argument("--out", default=None)
    p.add_argument("--jobs", type=int, default=None)
    a = ap.parse_args(argv)
    out = a.out or tempfile.mkdtemp(prefix=f"cellreports-{a.cmd}-")
    try:
        if a.cmd == "clkmode":
            c = read_clkmode(a.report)
            rows = [(g, k, t) for g, k, t, _, _ in c.drive] if a.drive == "all" else list(DRIVE_SAMPLE)
            meas = measure_clkmode(a.cir, a.pex, a.subckt, out, rows)
            return show(a.report, judge_clkmode(a.report, meas))
        if a.cmd == "rowcells":
            setup, _, _ = read_rowcells(a.report)
            meas = measure_rowcells(a.lib, a.rowdir, out, setup)
            return show(a.report, judge_rowcells(a.report, meas))
        cells = read_etspc23(a.report)
        if a.all == (a.sample is not None):
            raise CheckError("etspc23: give --sample K or --all")
        keys = [k for k, _ in cells] if a.all else etspc_sample(cells, a.sample)
        return show(a.report, judge_etspc23(a.report, measure_etspc23(keys, out, a.jobs)))
    except CheckError as e:
        print(f"cellreports: error: {e}", file=sys.stderr)
        return 2
    finally:
        if a.out is None:
            shutil.rmtree(out, ignore_errors=True)


if __name__ == "__main__":
    sys.exit(main())
