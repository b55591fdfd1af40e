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

AMP = 0.6
NOMINAL = 0.6                       # VDD / 2: the clock as a CMOS buffer gives it
F_MAP = (3e9, 5e9, 8e9, 10e9, 12e9, 16e9)
OFFSETS = tuple(round(0.05 * i, 2) for i in range(14))     # 0.00 .. 0.65 V
GRID_OURS = tuple(1e9 * 1.3 ** i for i in range(13))       # 1 .. 23 GHz
GRID_KIT = tuple(0.5e9 * 1.3 ** i for i in range(10))      # 0.5 .. 5.3 GHz
CORNERS = (("tt", 27), ("ss", 125))
KIT_NET = os.path.join(HERE, "kit_dividers.sp")
FIXED_F = 8e9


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


def task(job):
    kind, args = job
    if kind == "map":
        net, sub, corner, temp, f, off = args
        n, pw, _ = ps.point(net, sub, f, off, amp=AMP, corner=corner, temp=temp)
        return job, (n, pw)
    if kind == "band":
        net, sub, conn, corner, temp, off, want, grid = args
        b = ps.band(net, sub, off, want, grid, corner=corner, temp=temp, amp=AMP, conn=dict(conn))
        if not b:
            return job, None
        lo, hi, _, _ = b
        _, p_hi, _ = ps.point(net, sub, hi, off, amp=AMP, corner=corner, temp=temp, conn=dict(conn), ratio_hint=want)
        return job, (lo, hi, p_hi)
    if kind == "power":
        net, sub, conn, corner, temp, off, f = args
        return job, ps.point(net, sub, f, off, amp=AMP, corner=corner, temp=temp, conn=dict(conn))[:2]
    if kind == "sens":
        net, sub, corner, temp, off, want, f = args
        return job, ps.min_amplitude(net, sub, f, off, want, hi=AMP, corner=corner, temp=temp)
    raise ValueError(kind)


def run_all(jobs, n, label):
    out, t0 = {}, time.time()
    with cf.ProcessPoolExecutor(max_workers=n) as ex:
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


def ghz(f):
    return f"{f / 1e9:.2f}"


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("pex"); ap.add_argument("subckt"); ap.add_argument("out")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--rc", help="the same cell extracted with wire resistance (Magic extresist), compared at TT")
    ap.add_argument("--lef", default=os.path.join(os.path.dirname(HERE), "lib", "jetbias.lef"))
    a = ap.parse_args()
    t_start = time.time()
    net, sub = a.pex, a.subckt

    # 1. the mode map: ratio against offset and frequency, both corners
    mjobs = [("map", (net, sub, c, t, f, o)) for c, t in CORNERS for f in F_MAP for o in OFFSETS]
    m = run_all(mjobs, a.jobs, "offset map")
    grid = {(c, f): [m[("map", (net, sub, c, t, f, o))][0] for o in OFFSETS] for c, t in CORNERS for f in F_MAP}

    # the /3 offset for a fixed-offset band: the one that divides by 3 at most map frequencies
    # (ties: the higher offset, nearer the nominal level)
    o3 = {}
    for c, t in CORNERS:
        score = {o: sum(1 for f in F_MAP if grid[(c, f)][i] == 3) for i, o in enumerate(OFFSETS)}
        o3[c] = max(OFFSETS, key=lambda o: (score[o], o))
    # the /3 offset at the fixed frequency: middle of the widest /3 window there
    o3f = {}
    for c, t in CORNERS:
        ws = windows(grid[(c, FIXED_F)])[1]
        ws = sorted(ws, key=lambda w: w[1] - w[0])
        o3f[c] = round((ws[-1][0] + ws[-1][1]) / 2 / 0.05) * 0.05 if ws else o3[c]
        o3f[c] = round(o3f[c], 2)

    # 2. bands (fmin, fmax) per mode, ours and the kit's; power at fmax and at FIXED_F
    bjobs, pjobs = [], []
    for c, t in CORNERS:
        bjobs += [("band", (net, sub, (), c, t, NOMINAL, 2, GRID_OURS)),
                  ("band", (net, sub, (), c, t, o3[c], 3, GRID_OURS)),
                  ("band", (KIT_NET, "kit_div2", (), c, t, NOMINAL, 2, GRID_KIT)),
                  ("band", (KIT_NET, "kit_div23", (("MODE", "0"),), c, t, NOMINAL, 2, GRID_KIT)),
                  ("band", (KIT_NET, "kit_div23", (("MODE", "vdd"),), c, t, NOMINAL, 3, GRID_KIT))]
        pjobs += [("power", (net, sub, (), c, t, NOMINAL, FIXED_F)),
                  ("power", (net, sub, (), c, t, o3f[c], FIXED_F)),
                  ("power", (KIT_NET, "kit_div2", (), c, t, NOMINAL, 2e9)),
                  ("power", (net, sub, (), c, t, NOMINAL, 2e9))]
        if a.rc and c == "tt":
            bjobs += [("band", (a.rc, sub, (), c, t, NOMINAL, 2, GRID_OURS)),
                      ("band", (a.rc, sub, (), c, t, o3[c], 3, GRID_OURS))]
    # (conn is a tuple of pairs so that a job is hashable)
    res = run_all(bjobs + pjobs, a.jobs, "bands and power")

    def B(netl, s, conn, c, t, off, want, g):
        return res[("band", (netl, s, conn, c, t, off, want, g))]

    def P(netl, s, conn, c, t, off, f):
        return res[("power", (netl, s, conn, c, t, off, f))]

    # 3. sensitivity (TT 27 C): smallest amplitude at 10 GHz and at fmax/2 of each mode
    sjobs = []
    band2 = B(net, sub, (), "tt", 27, NOMINAL, 2, GRID_OURS)
    band3 = B(net, sub, (), "tt", 27, o3["tt"], 3, GRID_OURS)
    o3_10 = windows(grid[("tt", 10e9)])[1]
    o3_10 = round((o3_10[0][0] + o3_10[0][1]) / 2, 3) if o3_10 else o3["tt"]
    sens_pts = [("/2", NOMINAL, 2, 10e9)]
    sens_pts.append(("/3", o3_10, 3, 10e9))
    if band2:
        sens_pts.append(("/2", NOMINAL, 2, band2[1] / 2))
    if band3:
        sens_pts.append(("/3", o3["tt"], 3, band3[1] / 2))
    sjobs = [("sens", (net, sub, "tt", 27, off, want, f)) for _, off, want, f in sens_pts]
    sres = run_all(sjobs, a.jobs, "sensitivity")

    # 4. the Verilog model against the extracted cell, rising edge by rising edge, through mode changes
    seq = [(0, 40), (1, 45), (0, 30), (1, 30)]
    cmp_rows = []
    for c, t in CORNERS:
        bad, ncyc, cell, _ = ps.compare(net, sub, FIXED_F, NOMINAL, o3[c], seq, tempfile.mkdtemp(prefix="prescaler-cmp-"),
                                        corner=c, temp=t)
        cmp_rows.append(f"| {c.upper()} {t} C | {FIXED_F / 1e9:g} GHz | {NOMINAL:.2f} / {o3[c]:.2f} V | {ncyc} | {len(cell)} | {len(bad)} |")

    # ---- the report
    w, h = cell_area(a.lef, "jb_prescaler23")
    L = ["# jb_prescaler23: divide-by-2/3 by clock offset, extracted", "",
         f"Magic extraction (`ext2spice`, coupling capacitances; the default, no resistance: the rows 'with R' add "
         f"Magic's `extresist` wire resistances and show what they change) of the cell in its sign-off row; "
         f"ngspice 45 with the kit's `.spiceinit` and `cornerMOSlv.lib`; VBN = 0 V, VNW = VDD = 1.2 V.",
         f"Clock: sine, amplitude {AMP} V, DC offset as stated. Output loaded by one kit sg13g2_inv_1 (+2 fF); "
         "the ratio is counted on the inverter's output over 20+ output periods after 20 input periods "
         "(exact to 1 %, period spread < 5 %). Power: supply (VDD) current including the load inverter, as the "
         "paper includes its first buffer; the clock source's power is not included.", "",
         "## Offset windows (ratio against clock DC offset)", "",
         "| corner | f GHz | " + " ".join(f"{o:.2f}" for o in OFFSETS) + " | /2 window V | /3 window V |",
         "|---|---|" + "---|" * 1 + "---|---|"]
    for c, t in CORNERS:
        for f in F_MAP:
            row = grid[(c, f)]
            w2, w3 = windows(row)
            L.append(f"| {c.upper()} {t} C | {f / 1e9:g} | `{''.join(str(n) if n else '.' for n in row)}` | "
                     f"{fmt_w(w2)} | {fmt_w(w3)} |")
    L += ["", "Each character is one offset from 0.00 V (left) to 0.65 V (right) in 0.05 V steps; "
          "`.` = no exact ratio (a false or irregular division).", ""]

    def band_row(label, c, t, bb, off, ratio):
        if not bb:
            return f"| {label} | {c.upper()} {t} C | /{ratio} at {off:.2f} V | does not divide on the grid | | | |"
        lo, hi, phi = bb
        return (f"| {label} | {c.upper()} {t} C | /{ratio} at {off:.2f} V | {ghz(lo)} | {ghz(hi)} | "
                f"{phi * 1e6:.0f} | {hi / 1e9 / (phi * 1e3):.1f} |")

    L += ["## Frequency range, power and efficiency", "",
          "fmin and fmax: the contiguous band at a fixed offset, coarse grid then 5 bisection steps per edge. "
          "Ours from 1 to 23 GHz; the kit dividers are the kit's schematic netlists (no parasitics, which favours them), the kit's from 0.5 to 5.3 GHz (fmin = grid bottom means it divides there too). "
          "The /3 offset is the one that divides by 3 at the most map frequencies.", "",
          "| divider | corner | mode | fmin GHz | fmax GHz | power at fmax uW | GHz/mW |", "|---|---|---|---|---|---|---|"]
    for c, t in CORNERS:
        L.append(band_row("jb_prescaler23 (extracted)", c, t, B(net, sub, (), c, t, NOMINAL, 2, GRID_OURS), NOMINAL, 2))
        L.append(band_row("jb_prescaler23 (extracted)", c, t, B(net, sub, (), c, t, o3[c], 3, GRID_OURS), o3[c], 3))
        if a.rc and c == "tt":
            L.append(band_row("jb_prescaler23 (extracted with R)", c, t, B(a.rc, sub, (), c, t, NOMINAL, 2, GRID_OURS), NOMINAL, 2))
            L.append(band_row("jb_prescaler23 (extracted with R)", c, t, B(a.rc, sub, (), c, t, o3[c], 3, GRID_OURS), o3[c], 3))
        L.append(band_row("kit dfrbp_1, Q_N to D", c, t, B(KIT_NET, "kit_div2", (), c, t, NOMINAL, 2, GRID_KIT), NOMINAL, 2))
        L.append(band_row("kit 2 x dfrbp_1 + a21oi_1, MODE 0", c, t,
                          B(KIT_NET, "kit_div23", (("MODE", "0"),), c, t, NOMINAL, 2, GRID_KIT), NOMINAL, 2))
        L.append(band_row("kit 2 x dfrbp_1 + a21oi_1, MODE 1", c, t,
                          B(KIT_NET, "kit_div23", (("MODE", "vdd"),), c, t, NOMINAL, 3, GRID_KIT), NOMINAL, 3))
    L += ["", f"Paper, Table III (0.13 um, measured, 12 dBm input): 6 to 17.1 GHz, 471 uW in /2, 444 uW in /3, "
          "36.3 GHz/mW. Compared, never a threshold.", ""]

    L += ["## Power at a fixed frequency", "", "| divider | corner | input | offset V | ratio | supply uW |",
          "|---|---|---|---|---|---|"]
    for c, t in CORNERS:
        for off in (NOMINAL, o3f[c]):
            n, pw = P(net, sub, (), c, t, off, FIXED_F)
            L.append(f"| jb_prescaler23 | {c.upper()} {t} C | {FIXED_F / 1e9:g} GHz | {off:.2f} | {n or '-'} | {pw * 1e6:.0f} |")
        n, pw = P(net, sub, (), c, t, NOMINAL, 2e9)
        L.append(f"| jb_prescaler23 | {c.upper()} {t} C | 2 GHz | {NOMINAL:.2f} | {n or '-'} | {pw * 1e6:.0f} |")
        n, pw = P(KIT_NET, "kit_div2", (), c, t, NOMINAL, 2e9)
        L.append(f"| kit dfrbp_1 divide-by-2 | {c.upper()} {t} C | 2 GHz | {NOMINAL:.2f} | {n or '-'} | {pw * 1e6:.0f} |")

    L += ["", "## Input sensitivity (TT 27 C)", "",
          "Smallest clock amplitude that still divides, offset held, by bisection (6 steps) from 0.02 to 0.6 V.", "",
          "| mode | offset V | input GHz | minimum amplitude V |", "|---|---|---|---|"]
    for (lab, off, want, f), j in zip(sens_pts, sjobs):
        r = sres[j]
        L.append(f"| {lab} | {off:.2f} | {f / 1e9:.2f} | {('%.3f' % r) if r else 'fails at 0.6 V'} |")

    L += ["", "## Verilog model against the extracted cell", "",
          "Same clock and mode sequence (/2 40 cycles, /3 45, /2 30, /3 30; the offset steps between the two "
          "levels in a quarter period), the model (`cells/jb_prescaler23/jb_prescaler23.v`, Icarus) started in "
          "the state that matches the first settled edges; rising edges of Q compared cycle by cycle after 20 "
          "settling cycles.", "",
          "| corner | clock | offsets /2 / /3 | cycles compared | rising edges | mismatches |", "|---|---|---|---|---|---|"] + cmp_rows
    b2 = B(net, sub, (), "tt", 27, NOMINAL, 2, GRID_OURS)
    k2 = B(KIT_NET, "kit_div2", (), "tt", 27, NOMINAL, 2, GRID_KIT)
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
        x2 = B(net, sub, (), c, t, NOMINAL, 2, GRID_OURS)
        x3 = B(net, sub, (), c, t, o3[c], 3, GRID_OURS)
        if x2 and x3 and max(x2[0], x3[0]) < min(x2[1], x3[1]):
            L.append(f"- {c.upper()} {t} C: both modes divide from {ghz(max(x2[0], x3[0]))} to {ghz(min(x2[1], x3[1]))} GHz "
                     f"with the clock offset at {NOMINAL:.2f} V (/2) or {o3[c]:.2f} V (/3).")
    L.append(f"- The /3 window moves with frequency (see the map): a fixed shifted offset divides by 3 over one "
             f"band only; the mode cell must set the shifted level for the band in use.")
    L += ["", f"Regenerate with `make sim` ({time.time() - t_start:.0f} s here with {a.jobs} jobs)."]
    open(a.out, "w").write("\n".join(L) + "\n")
    print("\n".join(L))


if __name__ == "__main__":
    main()
