"""Temperature map of jb_prescaler23 (extracted with Magic): fmin and fmax of each mode at
-40, 27, 125 and 150 C, at TT and SS, with VBN at 0 V and with forward body bias.

The clock offset comes from an ideal source (the mode cell is not in this bench): 0.60 V for
divide-by-2, 0.40 V for divide-by-3, amplitude 0.6 V (the levels of reports/prescaler23.md).
Bands by the band method of sim/prescaler.py (judged on Q with hysteresis and through the load
inverter; every point of a 0.25 GHz grid from 1 to 16 GHz, edges on a 0.05 GHz grid) with both
loads: one kit sg13g2_inv_1, and the next jb_prescaler23 of a chain. The reported band holds with
both; the per-load bands show how far the edges move. All grid points of every band run as one
parallel batch, then every edge point.

  python3 sim/tempmap.py PEX SUBCKT [--temps -40,27,125,150] [--corners tt,ss] [--vbn 0,0.3]
                         [--jobs N] [--out reports/tempmap.md] [--png reports/tempmap.png]
                         [--subset-dir build/tempmap-subset]
        --out/--png are the full map's report and picture: only a run of every temperature, corner
        and bias (TEMPS_KNOWN, CORNER_OF, VBN_FULL) writes them. A subset run writes tempmap.md and
        tempmap.png into --subset-dir instead, leaves the full map as it is, names the corners,
        temperatures and biases it covers, and states a guaranteed range only at temperatures where
        every corner of the map (TT and SS) was run (`guaranteed`).
  python3 sim/tempmap.py PEX SUBCKT --check reports/tempmap.md [--temps 150 --corners tt]
        regenerate the stated subset and compare it with the committed table (tolerance below)
"""
import argparse
import concurrent.futures as cf
import os
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import prescaler as ps  # noqa: E402
from corners import label as corner_label  # noqa: E402

TEMPS_KNOWN = (-40, 27, 125, 150)
VBN_FULL = (-0.3, 0.0, 0.15, 0.3)   # the full map's biases (V)
SUBSET_DIR = os.path.join(os.path.dirname(HERE), "build", "tempmap-subset")
# The map's corners as the corner table of sim/corners.py names them (SS: 1.08 V), judged as
# sim/prescaler.py judges (SFX "": the strict judgment; "_loose" would select the looser one).
CORNER_OF = {"tt": "tt", "ss": "ss"}
SFX = ""
AMP = 0.6
F_LO, F_HI = 1e9, 16e9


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
    if w not in CORNER_OF:
        raise ValueError(w)
    return w


CACHE = {"dir": None}


def cache_key(job):
    """The point cache's key of a map job (net, sub, corner, temp, vbn, ratio, f): cached under the
    corner simulated and its clock offset (the map's SS row may stand for ss or ss120)."""
    net, sub, corner, temp, vbn, ratio, f = job
    return (net, sub, CORNER_OF[corner], ps.mode_offset(ratio, CORNER_OF[corner]), temp, vbn, ratio, f)


def one(job):
    net, sub, corner, temp, vbn, ratio, f = job

    def compute():
        r = ps.bench(net, sub, f, ps.mode_offset(ratio, CORNER_OF[corner]), ratio, amp=AMP, corner=CORNER_OF[corner],
                     temp=temp, vbn=vbn)
        r.pop("stdout")
        return r
    return job, ps.point_cache(CACHE["dir"], cache_key(job), compute)


def set_cache(d):
    CACHE["dir"] = d


class Pool:
    def __init__(self, jobs, cache=None):
        if cache:
            os.makedirs(cache, exist_ok=True)
        self.ex = cf.ProcessPoolExecutor(max_workers=jobs, initializer=set_cache, initargs=(cache,))
        self.done = 0
        self.t0 = time.time()

    def run(self, jobs, label):
        """{job: bench result}. A run ngspice aborted or cut short is a divbench.SimulationError:
        the pool drops the jobs not started and the error goes on (no point is judged from it)."""
        out = {}
        try:
            for j, r in self.ex.map(one, jobs):
                out[j] = r
                self.done += 1
                print(f"\r{label}: {self.done} simulations ({time.time() - self.t0:.0f} s)", end="", file=sys.stderr,
                      flush=True)
        except ps.divbench.SimulationError:
            print(file=sys.stderr)
            self.ex.shutdown(wait=False, cancel_futures=True)
            raise
        return out


def bands(net, sub, keys, pool):
    """keys: (corner, temp, vbn, ratio). Returns {key: (fmin, fmax, power at fmax, VBN current at
    fmax, fmin open, fmax open, {criterion: Band})} for the band that holds with both loads
    (None where there is none; the per-load bands are there all the same)."""
    def run_batch(pts):
        r = pool.run([(net, sub, *k, f) for k, f in pts], "band points")
        return {(j[2:6], j[6]): v for j, v in r.items()}
    b, res = ps.bands(keys, run_batch, F_LO, F_HI, criteria=tuple(c + SFX for c in ("inv", "chain", "both")))
    print(file=sys.stderr)
    out = {}
    for k in keys:
        per = {c: b[(k, c + SFX)] for c in ("inv", "chain", "both")}
        x = per["both"]
        out[k] = (x[0], x[1], res[(k, x[1])]["power"], res[(k, x[1])]["ibn"], x.lo_open, x.hi_open, per) if x \
            else (None, None, None, None, False, False, per)
    return out


EVERY = 10 ** 6   # inside=EVERY: every 0.05 GHz point inside a band


def verify(net, sub, claims, pool, inside=0, edges=None, seed=1):
    """Re-check committed bands (the CI sample): {key: (fmin, fmax) or (None, None)} in Hz. A band
    holds when its edges pass with both loads and one edge step (0.05 GHz) beyond each edge fails
    (unless the edge is the grid's end), and `inside` points strictly inside it, drawn on the
    0.05 GHz grid with a fixed seed, pass too; no band holds when every 1 GHz point of the grid
    fails. `edges` ({key: "lo", "hi" or "both"}) limits a band's check to one edge and its step
    beyond. Returns the list of disagreements."""
    import random
    rng = random.Random(seed)
    pts = {}
    for k, (lo, hi) in sorted(claims.items(), key=str):
        lo, hi = (None, None) if lo is None else (round(lo), round(hi))
        if lo is None:
            pts[k] = [(f, False) for f in ps.grid(F_LO, F_HI, 1e9)]
            continue
        which = (edges or {}).get(k, "both")
        grid = [f for f in ps.grid(lo, hi, ps.FINE) if lo < f < hi]
        mid = sorted(rng.sample(grid, min(inside, len(grid))))
        pts[k] = [(f, True) for f in ([lo] if which != "hi" else []) + ([hi] if which != "lo" else []) + mid]
        if lo > F_LO and which != "hi":
            pts[k].append((round(lo - ps.FINE), False))
        if hi < F_HI and which != "lo":
            pts[k].append((round(hi + ps.FINE), False))
    r = pool.run([(net, sub, *k, f) for k, ps_ in pts.items() for f, _ in ps_], "verify")
    bad = []
    for k, ps_ in pts.items():
        for f, want in ps_:
            x = r[(net, sub, *k, f)]
            got = ps.ok_by(x, "both" + SFX)
            if got != want:
                bad.append(f"{k} at {f / 1e9:.2f} GHz: {'divides' if got else 'does not divide'} by {k[3]} "
                           f"(Q {x['q' + SFX]}, inverter {x['y' + SFX]}, chain {x['qc' + SFX]}); the committed band "
                           f"{'includes' if want else 'excludes'} it")
    print(file=sys.stderr)
    return bad


def fmt(f):
    return f"{f / 1e9:.2f}"


def span(b):
    return f"{fmt(b[0])}-{fmt(b[1])}" if b else "-"


def table(res, temps, corners, vbns):
    L = ["| corner | T C | VBN V | /2 fmin | /2 fmax | /3 fmin | /3 fmax | both modes GHz | /2 inv / chain load "
         "| /3 inv / chain load | islands | P at /2 fmax uW | I(VBN) at /2 fmax uA |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for c in corners:
        for t in temps:
            for v in vbns:
                b2, b3 = res.get((c, t, v, 2)), res.get((c, t, v, 3))
                cells = []
                for b in (b2, b3):
                    cells += [fmt(b[0]) + ("*" if b[4] else ""), fmt(b[1]) + ("*" if b[5] else "")] if b[0] else ["-", "-"]
                both = both_modes(res, c, t, v)
                loads = [f"{span(b[6]['inv'])} / {span(b[6]['chain'])}" for b in (b2, b3)]
                isl = "; ".join(f"/{r} {span(i)}" for r, b in ((2, b2), (3, b3)) for i in (b[6]["both"].islands
                                                                                         if b[6]["both"] else []))
                pw = f"{b2[2] * 1e6:.0f}" if b2[0] else "-"
                ib = f"{-b2[3] * 1e6:.3f}" if b2[0] else "-"
                L.append(f"| {c.upper()} | {t} | {v:.2f} | " + " | ".join(cells) + f" | {span(both)} | "
                         + " | ".join(loads) + f" | {isl or '-'} | {pw} | {ib} |")
    return L


def read_table(path):
    """{(corner, temp, vbn, ratio): (fmin, fmax)} from a committed report (GHz)."""
    out = {}
    for line in open(path):
        w = [x.strip() for x in line.strip().strip("|").split("|")]
        if len(w) < 7 or w[0].lower() not in CORNER_OF:
            continue
        key = (w[0].lower(), int(w[1]), float(w[2]))

        def num(x):
            return None if x == "-" else float(x.rstrip("*")) * 1e9
        out[key + (2,)] = (num(w[3]), num(w[4]))
        out[key + (3,)] = (num(w[5]), num(w[6]))
    return out


def both_modes(res, c, t, v):
    b2, b3 = res.get((c, t, v, 2)), res.get((c, t, v, 3))
    if b2 and b3 and b2[0] and b3[0] and max(b2[0], b3[0]) < min(b2[1], b3[1]):
        return max(b2[0], b3[0]), min(b2[1], b3[1])
    return None


def intersect(ranges):
    if not ranges or any(r is None for r in ranges):
        return None
    lo, hi = max(r[0] for r in ranges), min(r[1] for r in ranges)
    return (lo, hi) if lo < hi else None


def widest_bias(res, c, t, vbns):
    """The bias among `vbns` that gives corner c at temperature t the widest both-modes band
    (ratio fmax/fmin; none is width 0), the smallest |VBN| of equally wide ones."""
    def width(r):
        return r[1] / r[0] if r else 0.0
    return max(vbns, key=lambda v: (width(both_modes(res, c, t, v)), -abs(v)))


class NotGuaranteed(ValueError):
    """A guaranteed range asked of a run that lacks a corner (or a point) it needs."""


def guaranteed(res, temps, corners, vbns):
    """Per temperature: the band where both modes divide at every corner of the map (CORNER_OF: TT
    and SS) with VBN = 0, and with the bias set per corner (a die's corner is fixed, so its bias is
    trimmed once): each corner takes the bias among `vbns` that gives it the widest both-modes band
    (ratio fmax/fmin), and the guaranteed band is the intersection of those (the highest bottom to
    the lowest top; none when they do not overlap). A run without every corner of the map, or
    without a band result for each corner, temperature, bias and mode, raises NotGuaranteed naming
    what is missing: a range from fewer corners is never called guaranteed.
    Returns (table lines, {temp: {"zero": band or None (None also when VBN 0 was not run),
    "chosen": {corner: (vbn, band)}, "g": band or None}})."""
    missing = [c for c in CORNER_OF if c not in corners]
    if missing:
        raise NotGuaranteed("a guaranteed range needs every corner of the map ("
                            + " and ".join(c.upper() for c in CORNER_OF) + "); this run covers "
                            + ", ".join(c.upper() for c in corners) + " only (missing: "
                            + ", ".join(c.upper() for c in missing) + ")")
    lack = [k for k in ((c, t, v, r) for c in CORNER_OF for t in temps for v in vbns for r in (2, 3)) if k not in res]
    if lack:
        raise NotGuaranteed(f"a guaranteed range needs the band of every corner at each temperature; {lack[0][0].upper()} "
                            f"{lack[0][1]} C VBN {lack[0][2]:+.2f} V /{lack[0][3]} is missing")

    cs = list(CORNER_OF)
    L = ["| T C | " + ("all corners, VBN 0 V" if 0.0 in vbns else "all corners, VBN 0 V (not run)") + " | "
         + " | ".join(f"{c.upper()}: bias, band GHz" for c in cs) + " | guaranteed with bias GHz |",
         "|---|---|" + "---|" * len(cs) + "---|"]
    summary = {}
    for t in temps:
        zero = intersect([both_modes(res, c, t, 0.0) for c in cs]) if 0.0 in vbns else None
        chosen = {}
        for c in cs:
            v = widest_bias(res, c, t, vbns)
            chosen[c] = (v, both_modes(res, c, t, v))
        g = intersect([r for _, r in chosen.values()])
        summary[t] = {"zero": zero, "chosen": chosen, "g": g}

        def f(r):
            return f"{fmt(r[0])}-{fmt(r[1])}" if r else "none"
        L.append(f"| {t} | {f(zero) if 0.0 in vbns else '-'} | "
                 + " | ".join(f"{chosen[c][0]:+.2f} V, {f(chosen[c][1])}" for c in cs) + f" | {f(g)} |")
    return L, summary


def is_full(temps, corners, vbns):
    """Is the run the full map (every temperature, corner and bias of the committed report)?"""
    return set(temps) == set(TEMPS_KNOWN) and set(corners) == set(CORNER_OF) and set(vbns) == set(VBN_FULL)


def coverage(temps, corners, vbns):
    """The corners, temperatures and biases a run covers, in words."""
    return (f"corners {', '.join(c.upper() for c in corners)}; temperatures {', '.join(f'{t} C' for t in temps)}; "
            f"VBN {', '.join(f'{v:+.2f}' for v in vbns)} V")


def plot(res, temps, corners, vbns, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, len(corners), figsize=(5.5 * len(corners), 4.6), squeeze=False)
    for ax, c in zip(axes[0], corners):
        for v, ls in zip(vbns, ("-", "--", ":", "-.", (0, (1, 4)))):
            for r, col in ((2, "tab:blue"), (3, "tab:red")):
                xs = [t for t in temps if res.get((c, t, v, r)) and res[(c, t, v, r)][0]]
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


BENCH_POINT = ("tt", 27, 0.3, 2, 8e9)   # the deck the report shows (its last section): corner, C, VBN, mode, Hz


def bench_lines(net, sub):
    """The last section of reports/tempmap.md (and of a subset's report): every line of the deck of
    one point (BENCH_POINT), built by `ps.bench_deck` as `one` runs it (both loads)."""
    c, t, v, r, f = BENCH_POINT
    off = ps.mode_offset(r, CORNER_OF[c])
    deck = ps.bench_deck(net, sub, f, off, r, amp=AMP, corner=CORNER_OF[c], temp=t, vbn=v)
    return ps.divbench.bench_section(
        "Bench: the decks of one point",
        "Every line of the deck ngspice runs, the netlist's folder left out. The two loads sit on two copies of the "
        "cell on one clock: XDUT1, whose Q drives the inverter XLOAD, and XDUT2, whose Q clocks XNEXT (the next "
        "jb_prescaler23 of a chain; its Q drives the inverter XLOADN), XDUT2 and XNEXT on their own supply and bias "
        "sources (VDD2, VBN2, at VDD's and VBN's values); a band holds with both loads when both copies pass. The "
        "other points differ in the temperature (.temp), the bias (VBN, VBN2), the frequency (VCK, .tran, the meas windows), the "
        "mode (VOFF, the run's length: .tran and the meas windows); SS in the corner's models and supply (VDD, VDD2) "
        "and its offsets.",
        [(f"{corner_label(CORNER_OF[c], t)}, VBN {v:+.2f} V, /{r} at {off:.2f} V, {f / 1e9:g} GHz:", deck)])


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
    ap.add_argument("--cache", help="folder of point results reused across runs (same netlist, same point)")
    ap.add_argument("--subset-dir", default=SUBSET_DIR,
                    help="where a subset run writes tempmap.md / tempmap.png instead of --out / --png")
    a = ap.parse_args()
    temps = parse_list(a.temps, "temperature", int, TEMPS_KNOWN)
    corners = parse_list(a.corners, "corner", corner_name, tuple(CORNER_OF))
    vbns = parse_list(a.vbn, "VBN bias", float)
    for v in vbns:
        if not -0.6 <= v <= 0.6:
            raise SystemExit(f"tempmap: VBN {v} V is outside -0.6..0.6 V (the p-well junction would conduct)")
    full = is_full(temps, corners, vbns)
    if full:   # the full map in the committed report's order, whatever order the lists came in
        temps, corners, vbns = list(TEMPS_KNOWN), list(CORNER_OF), list(VBN_FULL)
    out, png = a.out, a.png
    if not full and not a.check:
        # a subset never writes the full map's report or picture
        if out or png:
            os.makedirs(a.subset_dir, exist_ok=True)
        out = os.path.join(a.subset_dir, "tempmap.md") if out else None
        png = os.path.join(a.subset_dir, "tempmap.png") if png else None
    if a.replot:
        res = dict(read_table(a.replot))
        plot(res, temps, corners, vbns, png)
        return 0
    if not os.path.exists(a.pex):
        raise SystemExit(f"tempmap: no netlist {a.pex}")
    pool = Pool(a.jobs, a.cache)
    keys = [(c, t, v, r) for c in corners for t in temps for v in vbns for r in (2, 3)]
    if a.check:
        committed = read_table(a.check)
        missing = [k for k in keys if k not in committed]
        if missing:
            raise SystemExit(f"tempmap: {missing[0]} is not in {a.check}")
        bad = verify(a.pex, a.subckt, {k: committed[k] for k in keys}, pool, inside=EVERY)
        for line in bad:
            print("check: " + line)
        print(f"check: {len(keys) - len({b.split(' at ')[0] for b in bad})} of {len(keys)} bands of {a.check} hold")
        return 1 if bad else 0
    res = bands(a.pex, a.subckt, keys, pool)
    L = table(res, temps, corners, vbns)
    print("\n".join(L))
    try:
        G, _ = guaranteed(res, temps, corners, vbns)
        why = None
    except NotGuaranteed as e:
        G, why = [f"None stated: {e}. The bands above hold for the corners named only; they guarantee nothing "
                  "over the corners."], str(e)
    head = "# Temperature map: jb_prescaler23, fmin and fmax with and without forward body bias"
    cover = []
    if not full:
        head += " (a subset)"
        cover = [f"**A subset of the map**: {coverage(temps, corners, vbns)}. The full map (every corner, "
                 f"temperature and bias) is `reports/tempmap.md`, which this run leaves as it is.", ""]
    R = [head, ""] + cover + [
         "Extracted cell (Magic, coupling C), ngspice 45, kit `cornerMOSlv.lib`. Corners of the table "
         "(`sim/corners.py`): " + ", ".join(corner_label(CORNER_OF[c]) for c in corners) + "; the map runs each "
         "corner's models and supply (" + ", ".join(f"{c.upper()} {ps.corner_vdd(CORNER_OF[c]):.2f} V" for c in corners)
         + ") at every temperature it lists. "
         f"Clock: ideal sine, amplitude {AMP} V, offset VDD/2 for /2 and VDD/3 for /3 (jb_clkmode's levels; "
         "no mode cell in this bench): " + ", ".join(f"{c.upper()} {ps.mode_offset(2, CORNER_OF[c]):.2f} / "
                                                     f"{ps.mode_offset(3, CORNER_OF[c]):.2f} V" for c in corners)
         + ". VBN is the "
         "NMOS body (isolated p-well); positive = forward bias. VNW = VDD.",
         ps.judgment_text(SFX) + " Two loads: the inverter, and the next jb_prescaler23 of a chain clocked by Q "
         "(judged on Q). fmin/fmax: the band with both loads. " + ps.band_text(F_LO, F_HI) + " The per-load "
         "columns show how far the edges move between the loads; islands: other passing runs (not part of the "
         "band). "
         "P: supply power of the cell and its inverter load at the /2 fmax. I(VBN): current drawn from the bias "
         "source there.", ""] + L + [
         "", "## Guaranteed division range per temperature", ""]
    if why is None:
        R += ["Both modes must divide. Without bias (VBN = 0 V) the band is the intersection over the corners. With "
              "bias, each corner (a property of the die, so trimmed once per die and temperature) takes the VBN that "
              "gives it the widest both-modes band, and the guaranteed band is the intersection of those."
              + ("" if full else f" This subset chooses among the biases it ran ({', '.join(f'{v:+.2f}' for v in vbns)}"
                                 " V) only."), ""]
    R += G
    R += [""] + bench_lines(a.pex, a.subckt)[:-1]   # (the paragraph below opens with its blank line)
    if full:
        R += ["", f"Regenerate: `make tempmap` ({pool.done} simulations). `make tempmap-check` re-checks the TT 150 C "
              "bands (every bias, both modes: the edges and every 0.05 GHz point inside pass, one edge step beyond "
              "each edge fails); CI checks the /2 bands there (edges, one step beyond, two seeded points inside) and "
              "the edges that set each unmet figure.", ""]
    else:
        R += ["", f"Made by `make tempmap TEMPS={','.join(map(str, temps))} CORNERS={','.join(corners)} "
              f"VBN={','.join(f'{v:g}' for v in vbns)}` ({pool.done} simulations); `make tempmap` makes the full map.", ""]
    if png:
        plot(res, temps, corners, vbns, png)
        R.append(f"![fmin and fmax against temperature]({os.path.basename(png)})")
    if out:
        open(out, "w").write("\n".join(R) + ("\n" if png else ""))
    print("\n".join(G))
    if not full and (out or png):
        print(f"tempmap: a subset ({coverage(temps, corners, vbns)}): written to "
              f"{', '.join(x for x in (out, png) if x)}; {' and '.join(x for x in (a.out, a.png) if x)} left as "
              f"{'they are' if a.out and a.png else 'it is'}",
              file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(ps.divbench.guard("tempmap", main))
