"""Temperature map of jb_prescaler23 (extracted with Magic): fmin and fmax of each mode at
-40, 27, 125 and 150 C, at TT and SS, with VBN at 0 V and with forward body bias.

The clock offset comes from an ideal source (the mode cell is not in this bench): 0.60 V for
divide-by-2, 0.40 V for divide-by-3, amplitude 0.6 V (the levels of reports/prescaler23.md).
fmin/fmax are the edges of the contiguous band where the counted ratio is exact (prescaler.py):
a coarse grid from 1 to 23 GHz, then 5 bisection steps per edge. All grid points, then each
bisection step of every band, run as one parallel batch.

  python3 sim/tempmap.py PEX SUBCKT [--temps -40,27,125,150] [--corners tt,ss] [--vbn 0,0.3]
                         [--jobs N] [--out reports/tempmap.md] [--png reports/tempmap.png]
  python3 sim/tempmap.py PEX SUBCKT --check reports/tempmap.md [--temps 150 --corners tt]
        regenerate the stated subset and compare it with the committed table (tolerance below)
"""
import argparse
import concurrent.futures as cf
import math
import os
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import prescaler as ps  # noqa: E402

TEMPS_KNOWN = (-40, 27, 125, 150)
OFFSET = {2: 0.60, 3: 0.40}
AMP = 0.6
GRID = tuple(1e9 * 1.3 ** i for i in range(13))
STEPS = 5
# a regenerated edge agrees when within one bisection step of the committed one: the last
# step's ratio is 1.3 ** (1 / 2 ** STEPS) = 0.8 %; 2 % leaves room for ngspice's round-off
TOLERANCE = 0.02


def parse_list(text, what, conv, known=None):
    out = []
    for w in text.split(","):
        w = w.strip()
        try:
            v = conv(w)
        except ValueError:
            raise SystemExit(f"tempmap: unknown {what} {w!r} (known: {', '.join(map(str, known))})" if known
                             else f"tempmap: {what} {w!r} is not a number")
        if known is not None and v not in known:
            raise SystemExit(f"tempmap: unknown {what} {w!r} (known: {', '.join(map(str, known))})")
        out.append(v)
    return out


def corner_name(w):
    if w not in ps.CORNERS:
        raise ValueError(w)
    return w


def one(job):
    net, sub, corner, temp, vbn, ratio, f = job
    n, pw, ibn = ps.point(net, sub, f, OFFSET[ratio], amp=AMP, corner=corner, temp=temp, vbn=vbn, ratio_hint=ratio)
    return job, (n == ratio, pw, ibn)


class Pool:
    def __init__(self, jobs):
        self.ex = cf.ProcessPoolExecutor(max_workers=jobs)
        self.done = 0
        self.t0 = time.time()

    def run(self, jobs, label):
        out = {}
        for j, r in self.ex.map(one, jobs):
            out[j] = r
            self.done += 1
            print(f"\r{label}: {self.done} simulations ({time.time() - self.t0:.0f} s)", end="", file=sys.stderr, flush=True)
        return out


def bands(net, sub, keys, pool):
    """keys: (corner, temp, vbn, ratio). Returns {key: (fmin, fmax, power at fmax, VBN current) or None}."""
    res = pool.run([(net, sub, *k, f) for k in keys for f in GRID], "grid")
    edge = {}
    for k in keys:
        ok = [res[(net, sub, *k, f)][0] for f in GRID]
        if not any(ok):
            edge[k] = None
            continue
        best, cur, start = (0, 0), 0, 0
        for i, o in enumerate(ok):
            if o:
                start = i if cur == 0 else start
                cur += 1
                if cur > best[1] - best[0]:
                    best = (start, i + 1)
            else:
                cur = 0
        i0, i1 = best
        edge[k] = [GRID[i0], GRID[i0 - 1] if i0 > 0 else None, GRID[i1 - 1], GRID[i1] if i1 < len(GRID) else None]
    for step in range(STEPS):
        jobs = []
        for k, e in edge.items():
            if e is None:
                continue
            if e[1] is not None:
                jobs.append((net, sub, *k, math.sqrt(e[0] * e[1])))
            if e[3] is not None:
                jobs.append((net, sub, *k, math.sqrt(e[2] * e[3])))
        r = pool.run(jobs, f"bisection {step + 1}/{STEPS}")
        for k, e in edge.items():
            if e is None:
                continue
            if e[1] is not None:
                m = math.sqrt(e[0] * e[1])
                if r[(net, sub, *k, m)][0]:
                    e[0] = m
                else:
                    e[1] = m
            if e[3] is not None:
                m = math.sqrt(e[2] * e[3])
                if r[(net, sub, *k, m)][0]:
                    e[2] = m
                else:
                    e[3] = m
    at_max = pool.run([(net, sub, *k, e[2]) for k, e in edge.items() if e], "at fmax")
    out = {}
    for k, e in edge.items():
        if e is None:
            out[k] = None
        else:
            _, pw, ibn = at_max[(net, sub, *k, e[2])]
            out[k] = (e[0], e[2], pw, ibn, e[1] is None, e[3] is None)
    print(file=sys.stderr)
    return out


def fmt(f):
    return f"{f / 1e9:.2f}"


def table(res, temps, corners, vbns):
    L = ["| corner | T C | VBN V | /2 fmin | /2 fmax | /3 fmin | /3 fmax | both modes GHz | P at /2 fmax uW | I(VBN) at /2 fmax uA |",
         "|---|---|---|---|---|---|---|---|---|---|"]
    for c in corners:
        for t in temps:
            for v in vbns:
                b2, b3 = res.get((c, t, v, 2)), res.get((c, t, v, 3))
                cells = []
                for b in (b2, b3):
                    cells += [fmt(b[0]) + ("*" if b[4] else ""), fmt(b[1]) + ("*" if b[5] else "")] if b else ["-", "-"]
                both = "-"
                if b2 and b3 and max(b2[0], b3[0]) < min(b2[1], b3[1]):
                    both = f"{fmt(max(b2[0], b3[0]))}-{fmt(min(b2[1], b3[1]))}"
                pw = f"{b2[2] * 1e6:.0f}" if b2 else "-"
                ib = f"{-b2[3] * 1e6:.3f}" if b2 else "-"
                L.append(f"| {c.upper()} | {t} | {v:.2f} | " + " | ".join(cells) + f" | {both} | {pw} | {ib} |")
    return L


def read_table(path):
    """{(corner, temp, vbn, ratio): (fmin, fmax)} from a committed report (GHz)."""
    out = {}
    for line in open(path):
        w = [x.strip() for x in line.strip().strip("|").split("|")]
        if len(w) < 7 or w[0].lower() not in ps.CORNERS:
            continue
        key = (w[0].lower(), int(w[1]), float(w[2]))

        def num(x):
            return None if x == "-" else float(x.rstrip("*")) * 1e9
        out[key + (2,)] = (num(w[3]), num(w[4]))
        out[key + (3,)] = (num(w[5]), num(w[6]))
    return out


def check(res, committed):
    """Band edges of `res` that disagree with the committed table by more than TOLERANCE."""
    bad = []
    for k, b in sorted(res.items(), key=str):
        want = committed.get(k)
        if want is None:
            bad.append(f"{k} not in the committed table")
            continue
        got = (b[0], b[1]) if b else (None, None)
        for name, g, w in (("fmin", got[0], want[0]), ("fmax", got[1], want[1])):
            ok = (g is None and w is None) or (g is not None and w is not None and abs(g / w - 1) <= TOLERANCE)
            if not ok:
                bad.append(f"{k} {name}: regenerated {g}, committed {w}")
    return bad


def both_modes(res, c, t, v):
    b2, b3 = res.get((c, t, v, 2)), res.get((c, t, v, 3))
    if b2 and b3 and max(b2[0], b3[0]) < min(b2[1], b3[1]):
        return max(b2[0], b3[0]), min(b2[1], b3[1])
    return None


def intersect(ranges):
    if not ranges or any(r is None for r in ranges):
        return None
    lo, hi = max(r[0] for r in ranges), min(r[1] for r in ranges)
    return (lo, hi) if lo < hi else None


def guaranteed(res, temps, corners, vbns):
    """Per temperature: the band where both modes divide at every corner with VBN = 0, and
    with the bias set per corner (a die's corner is fixed, so its bias is trimmed once):
    each corner takes the bias that gives it the widest both-modes band (ratio fmax/fmin),
    and the guaranteed band is the intersection of those."""
    def width(r):
        return r[1] / r[0] if r else 0.0
    L = ["| T C | all corners, VBN 0 V | " + " | ".join(f"{c.upper()}: bias, band GHz" for c in corners)
         + " | guaranteed with bias GHz |", "|---|---|" + "---|" * len(corners) + "---|"]
    summary = {}
    for t in temps:
        zero = intersect([both_modes(res, c, t, 0.0) for c in corners]) if 0.0 in vbns else None
        chosen = {}
        for c in corners:
            v = max(vbns, key=lambda v: (width(both_modes(res, c, t, v)), -abs(v)))
            chosen[c] = (v, both_modes(res, c, t, v))
        g = intersect([r for _, r in chosen.values()])
        summary[t] = (chosen, g)

        def f(r):
            return f"{fmt(r[0])}-{fmt(r[1])}" if r else "none"
        L.append(f"| {t} | {f(zero)} | " + " | ".join(f"{chosen[c][0]:+.2f} V, {f(chosen[c][1])}" for c in corners)
                 + f" | {f(g)} |")
    return L, summary


def plot(res, temps, corners, vbns, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, len(corners), figsize=(5.5 * len(corners), 4.6), squeeze=False)
    for ax, c in zip(axes[0], corners):
        for v, ls in zip(vbns, ("-", "--", ":", "-.", (0, (1, 4)))):
            for r, col in ((2, "tab:blue"), (3, "tab:red")):
                xs = [t for t in temps if res.get((c, t, v, r))]
                if not xs:
                    continue
                ax.plot(xs, [res[(c, t, v, r)][1] / 1e9 for t in xs], ls, color=col, marker="o",
                        label=f"/{r} fmax, VBN {v:+.2f} V")
                ax.plot(xs, [res[(c, t, v, r)][0] / 1e9 for t in xs], ls, color=col, marker="v", alpha=0.6,
                        label=f"/{r} fmin, VBN {v:+.2f} V")
        ax.set_title(f"jb_prescaler23, {c.upper()}, extracted")
        ax.set_xlabel("temperature (C)")
        ax.set_ylabel("input frequency (GHz)")
        ax.grid(alpha=0.3)
    handles, labels = axes[0][0].get_legend_handles_labels()
    fig.legend(handles, labels, fontsize=7, loc="lower center", ncol=4)
    fig.subplots_adjust(bottom=0.32)
    fig.savefig(png, dpi=90)


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("pex"); ap.add_argument("subckt")
    ap.add_argument("--temps", default="-40,27,125,150")
    ap.add_argument("--corners", default="tt,ss")
    ap.add_argument("--vbn", default="-0.3,0,0.15,0.3", help="body bias values of VBN (V, forward > 0)")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--out"); ap.add_argument("--png")
    ap.add_argument("--check", help="committed report to compare the regenerated subset with")
    ap.add_argument("--replot", help="only redraw --png from this committed report's table")
    a = ap.parse_args()
    temps = parse_list(a.temps, "temperature", int, TEMPS_KNOWN)
    corners = parse_list(a.corners, "corner", corner_name, tuple(ps.CORNERS))
    vbns = parse_list(a.vbn, "VBN bias", float)
    for v in vbns:
        if not -0.6 <= v <= 0.6:
            raise SystemExit(f"tempmap: VBN {v} V is outside -0.6..0.6 V (the p-well junction would conduct)")
    if a.replot:
        t = read_table(a.replot)
        res = {k: (v[0], v[1]) if v[0] else None for k, v in t.items()}
        plot(res, temps, corners, vbns, a.png)
        return 0
    if not os.path.exists(a.pex):
        raise SystemExit(f"tempmap: no netlist {a.pex}")
    committed = read_table(a.check) if a.check else None
    t0 = time.time()
    pool = Pool(a.jobs)
    keys = [(c, t, v, r) for c in corners for t in temps for v in vbns for r in (2, 3)]
    res = bands(a.pex, a.subckt, keys, pool)
    L = table(res, temps, corners, vbns)
    print("\n".join(L))
    if committed is not None:
        bad = check(res, committed)
        for line in bad:
            print("check: " + line)
        print(f"check: {len(res) * 2 - len(bad)} of {len(res) * 2} band edges within {TOLERANCE:.0%} of {a.check}")
        return 1 if bad else 0
    G, summary = guaranteed(res, temps, corners, vbns)
    R = ["# Temperature map: jb_prescaler23, fmin and fmax with and without forward body bias", "",
         f"Extracted cell (Magic, coupling C), ngspice 45, kit `cornerMOSlv.lib`, 1.2 V. Clock: ideal sine, amplitude {AMP} V, "
         f"offset {OFFSET[2]:.2f} V for /2 and {OFFSET[3]:.2f} V for /3 (no mode cell in this bench). VBN is the "
         "NMOS body (isolated p-well); positive = forward bias. VNW = VDD. Load: one kit sg13g2_inv_1.",
         "A band is the contiguous range where the counted ratio is exact; grid 1 to 23 GHz, 5 bisection steps "
         "per edge. `*` = the band reaches the grid's end (the true edge lies beyond). P: supply power including "
         "the load inverter. I(VBN): current drawn from the bias source.", ""] + L + [
         "", "## Guaranteed division range per temperature", "",
         "Both modes must divide. Without bias (VBN = 0 V) the band is the intersection over the corners. With "
         "bias, each corner (a property of the die, so trimmed once per die and temperature) takes the VBN that "
         "gives it the widest both-modes band, and the guaranteed band is the intersection of those.", ""] + G + [
         "", f"Regenerate: `make tempmap` ({time.time() - t0:.0f} s, {pool.done} simulations, {a.jobs} jobs here). "
         "CI regenerates TT at 150 C (every bias, both modes) and compares each band edge with this table "
         f"within {TOLERANCE:.0%} (`make tempmap-check`).", ""]
    if a.out:
        open(a.out, "w").write("\n".join(R))
    if a.png:
        plot(res, temps, corners, vbns, a.png)
        R.append(f"![fmin and fmax against temperature]({os.path.basename(a.png)})")
        if a.out:
            open(a.out, "w").write("\n".join(R) + "\n")
    print("\n".join(G))
    return 0


if __name__ == "__main__":
    sys.exit(main())
