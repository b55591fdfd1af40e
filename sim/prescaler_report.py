"""reports/prescaler23.md: the divide-by-2/3 prescaler (extracted with Magic) in the prescaler
bench: offset windows of each mode, fmin/fmax per mode, power and efficiency, input
sensitivity, area, beside the paper's Table III and beside dividers made of the kit's own
D flip-flop in the same bench.

  python3 sim/prescaler_report.py PEX_NETLIST SUBCKT OUT.md [--jobs N] [--lef lib/jetbias.lef]
"""
import argparse
import concurrent.futures as cf
import math
import os
import sys
import tempfile
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import prescaler as ps  # noqa: E402
from corners import label as corner_label  # noqa: E402

AMP = 0.6
F_MAP = (3e9, 5e9, 8e9, 10e9, 12e9, 16e9)
OFFSETS = tuple(round(0.05 * i, 2) for i in range(14))     # 0.00 .. 0.65 V
RANGE_OURS = (1e9, 16e9)           # band grids (sim/prescaler.py: 0.25 GHz, edges 0.05 GHz)
RANGE_KIT = (0.5e9, 6e9)
CORNERS = (("tt", 27), ("ss", 125))   # sim/corners.py: TT 1.20 V, SS 1.08 V (the kit's slow corner)
KIT_NET = os.path.join(HERE, "kit_dividers.sp")
FIXED_F = {"tt": 8e9, "ss": 5e9}   # the power and model-comparison frequency: inside both modes' bands
MODEL_SEQ = [(0, 40), (1, 45), (0, 30), (1, 30)]   # the model comparison's modes: (mode, input cycles)
BENCH_POINT = ("tt", 27)   # the corner of the decks the report shows (its last section), at FIXED_F


def cell_area(lef, cell):
    w = h = None
    inside = False
    for line in open(lef):
        s = line.split()
        if s[:2] == ["MACRO", cell]:
            inside = True
        elif inside and s[:1] == ["SIZE"]:
            w, h = float(s[1]), float(s[3])
            break
    return w, h


CACHE = {"dir": None}


def task(job):
    """One job, from the point cache when the same netlists already gave it."""
    return job, ps.point_cache(CACHE["dir"], job, lambda: compute(job)[1])


def set_cache(d):
    CACHE["dir"] = d


def compute(job):
    kind, args = job
    if kind == "map":
        net, sub, corner, temp, f, off = args
        n, pw, _ = ps.point(net, sub, f, off, amp=AMP, corner=corner, temp=temp)
        return job, (n, pw)
    if kind == "pt":
        net, sub, conn, corner, temp, off, want, loads, settle, f = args
        x = ps.bench(net, sub, f, off, want, amp=AMP, corner=corner, temp=temp, conn=dict(conn),
                     loads=loads, settle=settle)
        x.pop("stdout")
        return job, x
    if kind == "power":
        net, sub, conn, corner, temp, off, f = args
        return job, ps.point(net, sub, f, off, amp=AMP, corner=corner, temp=temp, conn=dict(conn))[:2]
    if kind == "levels":
        net, sub, corner, temp, off, want, f = args
        x = ps.bench(net, sub, f, off, want, amp=AMP, corner=corner, temp=temp, loads=("inv",), levels=True)
        return job, (x["q_hi_min"], x["q_lo_max"])
    if kind == "sens":
        net, sub, corner, temp, off, want, f = args
        return job, ps.min_amplitude(net, sub, f, off, want, hi=AMP, corner=corner, temp=temp)
    raise ValueError(kind)


def run_all(jobs, n, label):
    out, t0 = {}, time.time()
    with cf.ProcessPoolExecutor(max_workers=n, initializer=set_cache, initargs=(CACHE["dir"],)) as ex:
        futs = [ex.submit(task, j) for j in jobs]
        for i, fu in enumerate(cf.as_completed(futs), 1):
            j, r = fu.result()
            out[j] = r
            print(f"\r{label}: {i}/{len(jobs)} ({time.time() - t0:.0f} s)", end="", file=sys.stderr, flush=True)
    print(file=sys.stderr)
    return out


def windows(row):
    """Offset windows of one mode along a row of ratios: list of (lo, hi) offsets."""
    out = []
    for want in (2, 3):
        w, cur = [], None
        for off, n in zip(OFFSETS, row):
            if n == want:
                cur = (cur[0], off) if cur else (off, off)
            elif cur:
                w.append(cur)
                cur = None
        if cur:
            w.append(cur)
        out.append(w)
    return out


def fmt_w(ws):
    return ", ".join(f"{a:.2f}" if a == b else f"{a:.2f}-{b:.2f}" for a, b in ws) or "none"


def band_levels(pts):
    """Q's levels over the points of a band, from each point's (lowest high level, highest low
    level): the lowest of the high levels and the highest of the low levels."""
    return min(p[0] for p in pts), max(p[1] for p in pts)


def both_modes(x2, x3):
    """Where both modes divide, from the /2 and /3 bands ((fmin, fmax, ...) or None): the higher
    fmin to the lower fmax; None when a band is missing or the two do not overlap."""
    if x2 and x3 and max(x2[0], x3[0]) < min(x2[1], x3[1]):
        return max(x2[0], x3[0]), min(x2[1], x3[1])
    return None


def ghz(f):
    return f"{f / 1e9:.2f}"


def bench_lines(net, sub):
    """The last section of reports/prescaler23.md: every line of the decks of one point
    (BENCH_POINT at FIXED_F, the /2 offset), built by the deck functions the report's runs use:
    `ps.bench_deck` as `compute` calls it for a band point (both loads) and for a point of the map,
    the power table, the sensitivity and the levels (inverter load), and `ps.simulate_deck` as
    `ps.compare` calls it for the model comparison."""
    c, t = BENCH_POINT
    f, o2, o3 = FIXED_F[c], ps.mode_offset(2, c), ps.mode_offset(3, c)
    modes = ps.mode_sequence(MODEL_SEQ)
    decks = [
        (f"A band point ({corner_label(c, t)}, {f / 1e9:g} GHz, /2 at {o2:.2f} V), both loads:",
         ps.bench_deck(net, sub, f, o2, 2, amp=AMP, corner=c, temp=t, conn={}, loads=ps.LOADS,
                       settle=ps.BAND_SETTLE)),
        (f"A point of the offset map and of the power table ({corner_label(c, t)}, {f / 1e9:g} GHz, {o2:.2f} V; "
         "the inverter load alone, long enough for either ratio):",
         ps.bench_deck(net, sub, f, o2, 3, amp=AMP, corner=c, temp=t, conn={}, loads=("inv",))),
        (f"The model comparison's run ({corner_label(c, t)}, {f / 1e9:g} GHz; the offset steps between "
         f"{o2:.2f} and {o3:.2f} V):",
         ps.simulate_deck(net, sub, f, None, amp=AMP, corner=c, temp=t, offset_pwl=ps.offset_pwl(modes, 1 / f, o2, o3),
                          periods=len(modes))),
    ]
    return ps.divbench.bench_section(
        "Bench: the decks of one point",
        "Every line of each deck ngspice runs, the netlists' folders left out. The two loads sit on two copies of "
        "the cell on one clock: XDUT1, whose Q drives the inverter XLOAD, and XDUT2, whose Q clocks XNEXT (the next "
        "jb_prescaler23 of a chain; its Q drives the inverter XLOADN), XDUT2 and XNEXT on their own supply and bias "
        "sources (VDD2, VBN2); a band holds with both loads when both copies pass. Other points differ in the "
        "frequency (VCK, .tran, the meas windows), the offset (VOFF), the mode N and the settling (the run's length: .tran and the "
        "meas windows); SS in the corner's models, temperature and supply; the sensitivity's runs in VCK's "
        "amplitude; the kit dividers' rows in the XDUT1 line and its netlist (kit_dividers.sp, MODE tied as the "
        "row states; the inverter load alone); the rows 'with R' in the netlist only (the same cell extracted "
        "with wire resistance).", decks)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("pex"); ap.add_argument("subckt"); ap.add_argument("out")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--rc", help="the same cell extracted with wire resistance (Magic extresist), compared at TT")
    ap.add_argument("--lef", default=os.path.join(os.path.dirname(HERE), "lib", "jetbias.lef"))
    ap.add_argument("--cache", help="folder of point results reused across runs (same netlists, same point)")
    a = ap.parse_args()
    if a.cache:
        os.makedirs(a.cache, exist_ok=True)
        CACHE["dir"] = a.cache
    net, sub = a.pex, a.subckt

    # 1. the mode map: ratio against offset and frequency, both corners
    mjobs = [("map", (net, sub, c, t, f, o)) for c, t in CORNERS for f in F_MAP for o in OFFSETS]
    m = run_all(mjobs, a.jobs, "offset map")
    grid = {(c, f): [m[("map", (net, sub, c, t, f, o))][0] for o in OFFSETS] for c, t in CORNERS for f in F_MAP}

    # the /3 offset: the level jb_clkmode sets in MODE 1 (0.40 V), at both corners, for the bands,
    # the power and the model comparison alike (the map shows where else /3 holds)
    o2 = {c: ps.mode_offset(2, c) for c, _ in CORNERS}
    o3 = {c: ps.mode_offset(3, c) for c, _ in CORNERS}

    # 2. bands (fmin, fmax) per mode by the band method, ours with both loads (and with the
    # settling doubled), the kit's dividers with the inverter; power at fmax and at FIXED_F
    ours, kit = [], []
    for c, t in CORNERS:
        for settle in (ps.BAND_SETTLE, 2 * ps.BAND_SETTLE):
            ours += [(net, sub, (), c, t, o2[c], 2, ps.LOADS, settle), (net, sub, (), c, t, o3[c], 3, ps.LOADS, settle)]
        kit += [(KIT_NET, "kit_div2", (), c, t, o2[c], 2, ("inv",), ps.BAND_SETTLE),
                (KIT_NET, "kit_div23", (("MODE", "0"),), c, t, o2[c], 2, ("inv",), ps.BAND_SETTLE),
                (KIT_NET, "kit_div23", (("MODE", "vdd"),), c, t, o2[c], 3, ("inv",), ps.BAND_SETTLE)]
        if a.rc and c == "tt":
            ours += [(a.rc, sub, (), c, t, o2[c], 2, ps.LOADS, ps.BAND_SETTLE),
                     (a.rc, sub, (), c, t, o3[c], 3, ps.LOADS, ps.BAND_SETTLE)]

    def run_batch(pts):
        r = run_all([("pt", k + (f,)) for k, f in pts], a.jobs, "band points")
        return {(j[1][:9], j[1][9]): v for j, v in r.items()}
    bo, ro = ps.bands(ours, run_batch, *RANGE_OURS, criteria=("inv", "chain", "both", "both_loose"))
    bk, rk = ps.bands(kit, run_batch, *RANGE_KIT, criteria=("inv",))
    pjobs = []
    for c, t in CORNERS:
        pjobs += [("power", (net, sub, (), c, t, o2[c], FIXED_F[c])),
                  ("power", (net, sub, (), c, t, o3[c], FIXED_F[c])),
                  ("power", (KIT_NET, "kit_div2", (), c, t, o2[c], 2e9)),
                  ("power", (net, sub, (), c, t, o2[c], 2e9))]
    # (conn is a tuple of pairs so that a job is hashable)
    res = run_all(pjobs, a.jobs, "power")

    def B(netl, s, conn, c, t, off, want, settle=ps.BAND_SETTLE, crit="both"):
        """(fmin, fmax, power at fmax, Band) or None: ours by `crit`, the kit's with the inverter."""
        if netl == KIT_NET:
            k = (netl, s, conn, c, t, off, want, ("inv",), settle)
            b, r = bk[(k, "inv")], rk
        else:
            k = (netl, s, conn, c, t, off, want, ps.LOADS, settle)
            b, r = bo[(k, crit)], ro
        return (b[0], b[1], r[(k, b[1])]["power"], b) if b else None

    def P(netl, s, conn, c, t, off, f):
        return res[("power", (netl, s, conn, c, t, off, f))]

    # Q's levels over every point of each headline band (inverter-load instance)
    ljobs = []
    for c, t in CORNERS:
        for off, want in ((o2[c], 2), (o3[c], 3)):
            bb = B(net, sub, (), c, t, off, want)
            if bb:
                ljobs += [("levels", (net, sub, c, t, off, want, f)) for f in ps.grid(bb[0], bb[1], ps.FINE)]
    lres = run_all(ljobs, a.jobs, "levels")

    # 3. sensitivity (TT 27 C): smallest amplitude at 10 GHz and at fmax/2 of each mode
    sjobs = []
    band2 = B(net, sub, (), "tt", 27, o2["tt"], 2)
    band3 = B(net, sub, (), "tt", 27, o3["tt"], 3)
    # at the middle of each mode's band (log scale), offset held
    sens_pts = []
    if band2:
        sens_pts.append(("/2", o2["tt"], 2, round(math.sqrt(band2[0] * band2[1]), -7)))
    if band3:
        sens_pts.append(("/3", o3["tt"], 3, round(math.sqrt(band3[0] * band3[1]), -7)))
    sjobs = [("sens", (net, sub, "tt", 27, off, want, f)) for _, off, want, f in sens_pts]
    sres = run_all(sjobs, a.jobs, "sensitivity")

    # 4. the Verilog model against the extracted cell, rising edge by rising edge, through mode changes
    seq = MODEL_SEQ
    cmp_rows = []
    for c, t in CORNERS:
        bad, ncyc, cell, _ = ps.compare(net, sub, FIXED_F[c], o2[c], o3[c], seq, tempfile.mkdtemp(prefix="prescaler-cmp-"),
                                        corner=c, temp=t)
        cmp_rows.append(f"| {corner_label(c, t)} | {FIXED_F[c] / 1e9:g} GHz | {o2[c]:.2f} / {o3[c]:.2f} V | {ncyc} | {len(cell)} | {len(bad)} |")

    # ---- the report
    w, h = cell_area(a.lef, "jb_prescaler23")
    L = ["# jb_prescaler23: divide-by-2/3 by clock offset, extracted", "",
         f"Magic extraction (`ext2spice`, coupling capacitances; the default, no resistance: the rows 'with R' add "
         f"Magic's `extresist` wire resistances and show what they change) of the cell in its sign-off row; "
         f"ngspice 45 with the kit's `.spiceinit` and `cornerMOSlv.lib`; VBN = 0 V, VNW = VDD, the corner's supply "
         f"(`sim/corners.py`: TT 1.20 V 27 C, SS 1.08 V 125 C, the kit's slow corner).",
         f"Clock: sine, amplitude {AMP} V, DC offset as stated. A point passes when each of {ps.COUNT} output "
         f"periods after {ps.BAND_SETTLE} input periods lasts N input periods within {ps.PERIOD_TOL:.0%}, judged "
         f"on Q itself with hysteresis (low below {ps.HYST[0]:g} VDD, high above {ps.HYST[1]:g} VDD; a mid-rail "
         "level is no transition) and through the load. Loads: one kit sg13g2_inv_1 on Q (no added capacitance; "
         f"its output must pass {ps.SWING[0]:g} VDD and {ps.SWING[1]:g} VDD in every output period), and, for the "
         "bands, also the next jb_prescaler23 of a chain clocked by Q "
         "(the load jb_div45 presents; judged on Q). Power: supply (VDD) current of the cell and its inverter "
         "load, as the paper includes its first buffer; the clock source's power is not included.", "",
         "## Offset windows (ratio against clock DC offset)", "",
         "| corner | f GHz | " + " ".join(f"{o:.2f}" for o in OFFSETS) + " | /2 window V | /3 window V |",
         "|---|---|" + "---|" * 1 + "---|---|"]
    for c, t in CORNERS:
        for f in F_MAP:
            row = grid[(c, f)]
            w2, w3 = windows(row)
            L.append(f"| {corner_label(c, t)} | {f / 1e9:g} | `{''.join(str(n) if n else '.' for n in row)}` | "
                     f"{fmt_w(w2)} | {fmt_w(w3)} |")
    L += ["", "Each character is one offset from 0.00 V (left) to 0.65 V (right) in 0.05 V steps; "
          "`.` = no exact ratio (a false or irregular division).", ""]

    def band_row(label, c, t, bb, off, ratio):
        if not bb:
            return f"| {label} | {corner_label(c, t)} | /{ratio} at {off:.2f} V | does not divide on the grid | | | |"
        lo, hi, phi, b = bb
        return (f"| {label} | {corner_label(c, t)} | /{ratio} at {off:.2f} V | {ghz(lo)}{'*' if b.lo_open else ''} | "
                f"{ghz(hi)}{'*' if b.hi_open else ''} | {phi * 1e6:.0f} | {hi / 1e9 / (phi * 1e3):.1f} |")

    L += ["## Frequency range, power and efficiency", "",
          "fmin and fmax: the longest run of passing points at a fixed offset on a 0.05 GHz grid with every point "
          "inside checked (a 0.25 GHz grid finds the passing runs; every 0.05 GHz point from one step below to one "
          "step above each run is then simulated; no bisection). Ours with both loads "
          "from 1 to 16 GHz; the kit dividers are the kit's schematic netlists (no parasitics, which favours "
          "them) with the inverter, from 0.5 to 6 GHz. `*` = the band reaches the grid's end (it divides there "
          "too). Clock offsets: VDD/2 for /2 and VDD/3 for /3 (and VDD/2 for the kit's dividers), the levels "
          "jb_clkmode's resistor divider sets: 0.60 / 0.40 V at 1.20 V, 0.54 / 0.36 V at 1.08 V.", "",
          "| divider | corner | mode | fmin GHz | fmax GHz | power at fmax uW | GHz/mW |", "|---|---|---|---|---|---|---|"]
    for c, t in CORNERS:
        L.append(band_row("jb_prescaler23 (extracted)", c, t, B(net, sub, (), c, t, o2[c], 2), o2[c], 2))
        L.append(band_row("jb_prescaler23 (extracted)", c, t, B(net, sub, (), c, t, o3[c], 3), o3[c], 3))
        if a.rc and c == "tt":
            L.append(band_row("jb_prescaler23 (extracted with R)", c, t, B(a.rc, sub, (), c, t, o2[c], 2), o2[c], 2))
            L.append(band_row("jb_prescaler23 (extracted with R)", c, t, B(a.rc, sub, (), c, t, o3[c], 3), o3[c], 3))
        L.append(band_row("kit dfrbp_1, Q_N to D", c, t, B(KIT_NET, "kit_div2", (), c, t, o2[c], 2), o2[c], 2))
        L.append(band_row("kit 2 x dfrbp_1 + a21oi_1, MODE 0", c, t,
                          B(KIT_NET, "kit_div23", (("MODE", "0"),), c, t, o2[c], 2), o2[c], 2))
        L.append(band_row("kit 2 x dfrbp_1 + a21oi_1, MODE 1", c, t,
                          B(KIT_NET, "kit_div23", (("MODE", "vdd"),), c, t, o2[c], 3), o2[c], 3))
    L += ["", f"Paper, Table III (0.13 um, measured, 12 dBm input): 6 to 17.1 GHz, 471 uW in /2, 444 uW in /3, "
          "36.3 GHz/mW. Compared, never a threshold.", "",
          "### How the bands depend on the load and on settling", "",
          "The band above holds with both loads; here each load alone, the islands (other passing runs, not part of "
          f"the band) and the band with the settling doubled ({2 * ps.BAND_SETTLE} input periods).", "",
          "| corner | mode | inverter load GHz | chain load GHz | islands (both loads) | both, settling doubled GHz |",
          "|---|---|---|---|---|---|"]

    def sp(x):
        return f"{ghz(x[0])}-{ghz(x[1])}" if x else "none"
    for c, t in CORNERS:
        for off, want in ((o2[c], 2), (o3[c], 3)):
            bi, bc, bb = (B(net, sub, (), c, t, off, want, crit=k) for k in ("inv", "chain", "both"))
            b2x = B(net, sub, (), c, t, off, want, settle=2 * ps.BAND_SETTLE)
            isl = ", ".join(sp(i) for i in bb[3].islands) if bb else ""
            L.append(f"| {corner_label(c, t)} | /{want} at {off:.2f} V | {sp(bi)} | {sp(bc)} | {isl or '-'} | {sp(b2x)} |")
    L.append("")

    L += ["### How the bands depend on the judgment", "",
          f"Each headline band (both loads) under this judgment and under a looser one ({ps.LOOSE['hyst'][0]:g}/"
          f"{ps.LOOSE['hyst'][1]:g} VDD hysteresis, periods within {ps.LOOSE['tol']:.0%}, the load's output at "
          "VDD/2), and the levels Q reaches inside the band: the lowest high level and the highest low level of "
          "any output cycle (from one counted rise of Q to the next) at any point of the band (the inverter-load "
          "instance).", "",
          "| corner | mode | band GHz | looser judgment GHz | lowest high level of Q V (VDD) | highest low level of Q V (VDD) |",
          "|---|---|---|---|---|---|"]
    for c, t in CORNERS:
        for off, want in ((o2[c], 2), (o3[c], 3)):
            bb = B(net, sub, (), c, t, off, want)
            bl = B(net, sub, (), c, t, off, want, crit="both_loose")
            if bb:
                pts = [lres[("levels", (net, sub, c, t, off, want, f))] for f in ps.grid(bb[0], bb[1], ps.FINE)]
                hi, lo = band_levels(pts)
                vdd = ps.corner_vdd(c)
                lv = f"{hi:.2f} ({hi / vdd:.2f}) | {lo:.2f} ({lo / vdd:.2f})"
            else:
                lv = "- | -"
            L.append(f"| {corner_label(c, t)} | /{want} at {off:.2f} V | {sp(bb[3]) if bb else 'none'} | "
                     f"{sp(bl[3]) if bl else 'none'} | {lv} |")
    L.append("")

    L += ["## Power at a fixed frequency", "", "| divider | corner | input | offset V | ratio | supply uW |",
          "|---|---|---|---|---|---|"]
    for c, t in CORNERS:
        for off in (o2[c], o3[c]):
            n, pw = P(net, sub, (), c, t, off, FIXED_F[c])
            L.append(f"| jb_prescaler23 | {corner_label(c, t)} | {FIXED_F[c] / 1e9:g} GHz | {off:.2f} | {n or '-'} | {pw * 1e6:.0f} |")
        n, pw = P(net, sub, (), c, t, o2[c], 2e9)
        L.append(f"| jb_prescaler23 | {corner_label(c, t)} | 2 GHz | {o2[c]:.2f} | {n or '-'} | {pw * 1e6:.0f} |")
        n, pw = P(KIT_NET, "kit_div2", (), c, t, o2[c], 2e9)
        L.append(f"| kit dfrbp_1 divide-by-2 | {corner_label(c, t)} | 2 GHz | {o2[c]:.2f} | {n or '-'} | {pw * 1e6:.0f} |")

    L += ["", "## Input sensitivity (TT 27 C)", "",
          "Smallest clock amplitude that still divides (inverter load), offset held, at the middle of each mode's "
          "band, by bisection (6 steps) from 0.02 to 0.6 V.", "",
          "| mode | offset V | input GHz | minimum amplitude V |", "|---|---|---|---|"]
    for (lab, off, want, f), j in zip(sens_pts, sjobs):
        r = sres[j]
        L.append(f"| {lab} | {off:.2f} | {f / 1e9:.2f} | {('%.3f' % r) if r else 'fails at 0.6 V'} |")

    L += ["", "## Verilog model against the extracted cell", "",
          "Same clock and mode sequence (/2 40 cycles, /3 45, /2 30, /3 30; the offset steps between the two "
          "levels in a quarter period), the model (`cells/jb_prescaler23/jb_prescaler23.v`, Icarus) started in "
          "the state that matches the first settled edges; rising edges of Q compared cycle by cycle after 20 "
          "settling cycles. The cell's run is the deck of `simulate` (last section): its load inverter carries "
          f"{ps.SIM_OUT_FF} fF on its output, which the bench's does not.", "",
          "| corner | clock | offsets /2 / /3 | cycles compared | rising edges | mismatches |", "|---|---|---|---|---|---|"] + cmp_rows
    b2 = B(net, sub, (), "tt", 27, o2["tt"], 2)
    k2 = B(KIT_NET, "kit_div2", (), "tt", 27, o2["tt"], 2)
    L += ["", "## Area", "",
          f"jb_prescaler23: {w:.2f} x {h:.2f} um = {w * h:.1f} um2 (cell boundary, 6 transistors, on our 4.62 um "
          f"row with the isolated p-well). Paper: 10 x 7 um = 70 um2 active area. "
          f"Kit divide-by-2 anchor: one sg13g2_dfrbp_1.", "",
          "## Sizes", "",
          "Clocked NMOS 0.80 um, clocked PMOS 1.20 um, data NMOS 0.80 um, data PMOS 1.20 um, all L = 0.13 um "
          "(the cell's defaults; `jetbias gen prescaler --param wckn=...` for others). The PMOS are 1.5x the NMOS "
          "so that the ratioed stages (data pull-up against clocked pull-down, and the dual) resolve either way "
          "as the clock level moves. A partial schematic sweep (9 width sets from 0.5 to 1.5 um, 2 fF load, "
          "0.6 V amplitude, 4/8/12 GHz x 0.15-0.60 V) moved the /3 window but in none did one offset divide "
          "by 3 at all three frequencies; the defaults were kept. At 1.0 V clock amplitude the /2 window widens "
          "and the /3 window moves below 0 V offset (schematic, not tabulated here).", "",
          "## Against the aims", ""]
    if b2 and k2:
        L.append(f"- Extracted /2 fmax at TT 27 C: {ghz(b2[1])} GHz, {b2[1] / k2[1]:.2f}x the kit-DFF divider's "
                 f"{ghz(k2[1])} GHz in the same bench (aim: 1.5x).")
        L.append(f"- Efficiency at /2 fmax: {b2[1] / 1e9 / (b2[2] * 1e3):.1f} GHz/mW (paper: 36.3 GHz/mW).")
    for c, t in CORNERS:
        x2 = B(net, sub, (), c, t, o2[c], 2)
        x3 = B(net, sub, (), c, t, o3[c], 3)
        both = both_modes(x2, x3)
        if both:
            L.append(f"- {corner_label(c, t)}: both modes divide from {ghz(both[0])} to {ghz(both[1])} GHz "
                     f"with the clock offset at {o2[c]:.2f} V (/2) or {o3[c]:.2f} V (/3).")
    L.append(f"- The /3 window moves with frequency (see the map): a fixed shifted offset divides by 3 over one "
             f"band only; the mode cell must set the shifted level for the band in use.")
    L += [""] + bench_lines(net, sub) + ["Regenerate with `make sim`."]
    open(a.out, "w").write("\n".join(L) + "\n")
    print("\n".join(L))


if __name__ == "__main__":
    sys.exit(ps.divbench.guard("prescaler_report", main))
