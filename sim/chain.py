"""Dual-modulus chains (divide-by-4/5, 8/9) around the IMP prescaler: a design study in ngspice
on Magic-extracted cells, before any chain layout.

In jb_prescaler23 the modulus is the clock's DC offset, so a chain must move the offset of CKP
once per output cycle, in step with the prescaler. This bench measures what that takes.

Chain (every cell extracted from the signed-off GDS in build/signoff):
  P  = jb_prescaler23 on CKP (the offset clock)              -> q   (f/2 or f/3)
  D1 = jb_prescaler23 on q (full swing: its divide-by-2 mode, an ETSPC Moebius stage) -> q2
       (the TSPC jb_mobius_div2 is too slow here: 4.5 GHz fmax, so D1 cannot be it at 8 GHz in)
  D2 = jb_mobius_div2 on q2b (8/9 only)                      -> q3
  mode logic: q2b = inv(q2); mc3 = MC (4/5) or MC AND q3 (8/9, aoi21 + inv);
              mb0 = aoi21(mc3, q2b); DLY inverter pairs; MODE = inv(mb0); MB = inv_x4(MODE)
  offset shifter, one of
    ideal: CKP = k * CKIN + lo + (hi - lo) * V(MB) / VDD   (a behavioural source, k = 0.79)
    cell:  jb_clkmode's schematic values (C0 152 fF CKIN-CKP, four 10.4 kOhm resistors, the
           4 um MODE switch) plus CM from MB to CKP, sized so that the step through CM equals
           the DC step of the divider (a compensated divider: no RC settling).
The output (q2 or q3) carries one kit sg13g2_inv_1 and is judged as sim/prescaler.py judges
(`prescaler.judge`): every one of COUNT output periods after BAND_SETTLE input periods lasts N
input periods within PERIOD_TOL, on the output with hysteresis and at the inverter's output,
which must swing past 0.1 and 0.9 VDD. Corners, supplies and mode levels are the corner table's
(sim/corners.py; the shifter's levels are VDD/2 and VDD/3, as jb_clkmode's divider sets them).
The study finds, per chain and corner, the band where it divides N with MC = 0 and N + 1 with
MC = 1 by the band method (`prescaler.bands`).

  python3 sim/chain.py extract                       cells -> build/chain/pex
  python3 sim/chain.py point GHZ N MC [--corner tt|ss] [--shifter ideal|cell] ...
  python3 sim/chain.py window GHZ [--corner tt|ss]   offset-pulse timing window of P alone
  python3 sim/chain.py macro NETLIST CELL            an extracted macro against its model at its points
  python3 sim/chain.py sweep NETLIST CELL [--corner ss] [--ghz 3:6:0.25]   the same over a frequency grid
  python3 sim/chain.py study OUT.md [--jobs 3] [--cache DIR]   the tables of reports/chain.md
"""
import argparse
import itertools
import os
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import prescaler  # noqa: E402
import divbench  # noqa: E402
import corners  # noqa: E402

PEX = os.path.join(REPO, "build/chain/pex")
CELLS = ["jb_prescaler23", "jb_mobius_div2", "jb_aoi21_x1", "jb_inv_x1", "jb_inv_x4"]
CORNERS = ("tt", "ss")   # rows of the corner table (sim/corners.py): TT 1.20 V 27 C, SS 1.08 V 125 C
SETTLE = prescaler.BAND_SETTLE
F_LO, F_HI = 3e9, 9e9    # the study's frequency grid
AMP = 0.8                # CKIN's amplitude, V
K_IDEAL = 0.79           # the ideal shifter's gain from CKIN to CKP
DLY = 1                  # inverter pairs of delay in the mode path
WINDOW_AMP = 0.63        # the window's runs: CKP's amplitude (K_IDEAL x AMP)
WINDOW_PERIODS = 40


def extract(signoff=os.path.join(REPO, "build/signoff")):
    os.makedirs(PEX, exist_ok=True)
    for c in CELLS:
        gds = os.path.join(signoff, c, f"chk_{c}.gds")
        if not os.path.exists(gds):
            sys.exit(f"chain: no {gds}; run `make signoff` first")
        divbench.extract(gds, f"chk_{c}", PEX)
    return PEX


def x(inst, cell, *pins):
    """An extracted row cell: SUB VDD VSS <pins> VBN VNW."""
    return f"X{inst} 0 vdd 0 {' '.join(pins)} vbn vdd chk_{cell}"


def levels(corner, lo=None, hi=None):
    """The shifter's offsets (divide-by-3, divide-by-2) at a corner: jb_clkmode's VDD/3 and VDD/2."""
    return (prescaler.mode_offset(3, corner) if lo is None else lo,
            prescaler.mode_offset(2, corner) if hi is None else hi)


def deck(f, n, mc, corner="tt", temp=None, shifter="cell", amp=AMP, dly=DLY, cm=40e-15, lo=None, hi=None,
         k_ideal=K_IDEAL, vbn=0.0, cycles=None, out=None, mode_loads=True):
    """The chain deck at a corner of the table (its models, supply and, unless `temp` is given,
    temperature). The output carries one kit sg13g2_inv_1 (node y) by which it is judged."""
    T = 1.0 / f
    row = corners.corner(corner)
    temp = row.temp if temp is None else temp
    lo, hi = levels(corner, lo, hi)
    cycles = cycles or SETTLE + (prescaler.COUNT + 3) * (n + 1)
    lines = [x("P", "jb_prescaler23", "ckp", "q"), x("D1", "jb_prescaler23", "q", "q2"), x("IQ", "jb_inv_x1", "q2", "q2b")]
    if n == 4:
        mc3, outn = "mc", "q2"
    elif n == 8:
        lines += [x("D2", "jb_mobius_div2", "q2b", "q3"), x("A0", "jb_aoi21_x1", "mc", "q3", "0", "nb"),
                  x("I0", "jb_inv_x1", "nb", "mc3")]
        mc3, outn = "mc3", "q3"
    else:
        raise ValueError("n is 4 (divide-by-4/5) or 8 (divide-by-8/9)")
    lines.append(x("A", "jb_aoi21_x1", mc3, "q2b", "0", "mb0"))
    prev = "mb0"
    for i in range(dly):
        lines += [x(f"D{i}a", "jb_inv_x1", prev, f"de{i}"), x(f"D{i}b", "jb_inv_x1", f"de{i}", f"dd{i}")]
        prev = f"dd{i}"
    lines += [x("I1", "jb_inv_x1", prev, "mode"), x("I2", "jb_inv_x4", "mode", "mb")]
    lines += shifter_lines(shifter, mc, cm, lo, hi, k_ideal, row.vdd, mode_loads)
    lines.append(f"XLOAD y {out or outn} vdd 0 sg13g2_inv_1")
    inc = [f"{PEX}/chk_{c}.pex.spice" for c in CELLS] + [prescaler.KIT_CELLS]
    return f"""* chain {n}/{n + 1} MC={mc}, {corners.label(corner, temp)}
.lib cornerMOSlv.lib {row.mos}
.temp {temp}
{chr(10).join(f".include {os.path.abspath(x)}" for x in inc)}
VDD vdd 0 {row.vdd}
VBN vbn 0 {vbn}
VMC mc 0 {row.vdd if mc else 0}
VCK ckin 0 SIN(0 {amp} {f})
{chr(10).join(lines)}
.tran {T / 50} {cycles * T}
.control
run
wrdata out.txt v({out or outn}) v(y)
.endc
.end
""", T


# The ideal shifter's loads on the mode path, (element, node, fF): MB and MODE would each drive
# a real shifter's input. They move the 4/5 band at TT (5.45-7.50 GHz with them, 5.50-8.25 GHz
# without), so every report of a band they set states them (setup_text).
MODE_LOADS = (("CMB", "mb", 10), ("CMO", "mode", 6))


def shifter_lines(shifter, mc, cm, lo, hi, k_ideal, vdd, mode_loads=True):
    if shifter == "ideal":
        return [f"BCK ckp 0 V = v(ckin)*{k_ideal} + {lo} + {hi - lo}*v(mb)/{vdd}"] + \
            ([f"{e} {n} 0 {c}f" for e, n, c in MODE_LOADS] if mode_loads else [])
    elif shifter == "cell":
        return ["C0 ckin ckp 152f", f"CM mb ckp {cm}", "RT vdd vb 10.4k", "RD vb 0 10.4k", "RX vb nx 10.4k",
                  "RB vb ckp 10.4k", "XN0 nx mode 0 0 sg13_lv_nmos w=4u l=0.13u",
                f".ic v(ckp)={lo if mc else hi} v(vb)={lo if mc else hi}"]
    raise ValueError(f"unknown shifter '{shifter}'")


def run(f, n, mc, corner="tt", **kw):
    """The chain's ratio by the judgment of sim/prescaler.py (output with hysteresis and its
    inverter's swing agree), or None."""
    text, T = deck(f, n, mc, corner=corner, **kw)
    d = tempfile.mkdtemp(prefix="chain-")
    divbench.spiceinit(d)
    what = f"chain {n}/{n + 1} point {f / 1e9:g} GHz MC={mc} {corner} " + " ".join(f"{k}={v}" for k, v in sorted(kw.items()))
    _, (t, q, y) = prescaler.run_waves(d, text, what.strip(), 2)
    on_q, on_y = prescaler.judge(t, q, y, T, corners.corner(corner).vdd, SETTLE)
    return on_q if on_q == on_y else None


def window(f, corner="tt", amp=WINDOW_AMP, widths=(1, 2, 3), jobs=3):
    """P alone at a corner of the table with a fixed divide-by-2 offset (VDD/2) and one pulse to
    the divide-by-3 offset (VDD/3, given width, 20 ps edges) starting at s input periods after a Q
    rising edge: the output periods that follow."""
    net = os.path.join(PEX, "chk_jb_prescaler23.pex.spice")
    T = 1.0 / f
    lo, hi = levels(corner)
    vdd = corners.corner(corner).vdd
    settle = 20

    def edges(res):
        """Rising edges with the judgment's hysteresis: Q's glitches that never reach the far
        level are not counted."""
        return prescaler.hyst_rises(res["t"], res["v"], prescaler.HYST[0] * vdd, prescaler.HYST[1] * vdd, 0.0)
    temp = corners.corner(corner).temp
    base = prescaler.simulate(net, "chk_jb_prescaler23", f, hi, amp=amp, corner=corner, temp=temp, probe="q",
                              periods=WINDOW_PERIODS)
    t0 = [e for e in edges(base) if e > settle * T][0]

    def one(sw):
        s, w = sw
        a = t0 + s * T
        pwl = [(0, hi), (a, hi), (a + 20e-12, lo), (a + w * T, lo), (a + w * T + 20e-12, hi), (60 * T, hi)]
        res = prescaler.simulate(net, "chk_jb_prescaler23", f, hi, amp=amp, corner=corner, temp=temp, probe="q",
                                 periods=WINDOW_PERIODS, offset_pwl=pwl)
        e = [y for y in edges(res) if y > t0 - 0.5 * T]
        return s, w, [round((b - a2) / T, 2) for a2, b in zip(e, e[1:])][:4]
    grid = [(s / 4, w) for w in widths for s in range(-6, 7)]
    with ThreadPoolExecutor(jobs) as ex:
        return list(ex.map(one, grid))


STUDY = [  # (label, n, keyword arguments of run)
    ("4/5, ideal shifter", 4, dict(shifter="ideal")),
    ("8/9, ideal shifter", 8, dict(shifter="ideal")),
    ("4/5, jb_clkmode + CM 40 fF", 4, dict(shifter="cell", cm=40e-15)),
]


def works(r, n):
    return r["r0"] == n and r["r1"] == n + 1


def study_bands(jobs, cache=None):
    """The band method over the study's chains: keys (config index, corner); a point runs MC = 0
    and MC = 1. Returns ({key: Band or None}, {(key, f): {"n", "r0", "r1"}}, simulations run)."""
    keys = [(ci, c) for ci in range(len(STUDY)) for c in CORNERS]

    def one(job):
        ci, c, f, mc = job
        _, n, kw = STUDY[ci]
        return job, prescaler.point_cache(cache, ("chain", [os.path.join(PEX, f"chk_{x}.pex.spice") for x in CELLS],
                                                  prescaler.KIT_CELLS, n, mc, c, f, sorted(kw.items())),
                                          lambda: run(f, n, mc, corner=c, **kw))
    done = [0]

    def run_batch(pts):
        jobs_ = [(ci, c, f, mc) for (ci, c), f in pts for mc in (0, 1)]
        out = {}
        with ThreadPoolExecutor(jobs) as ex:
            for job, r in ex.map(one, jobs_):
                out[job] = r
                done[0] += 1
                print(f"\rchain: {done[0]} simulations", end="", file=sys.stderr, flush=True)
        return {((ci, c), f): {"n": STUDY[ci][1], "r0": out[(ci, c, f, 0)], "r1": out[(ci, c, f, 1)]}
                for (ci, c), f in pts}
    b, res = prescaler.bands(keys, run_batch, F_LO, F_HI, criteria=("works",), ok=lambda r, _c: works(r, r["n"]))
    return b, res, done[0]


def common_band(bands):
    """(bottom, top) of what several bands (fmin, fmax) share: the highest bottom and the lowest
    top (top < bottom: they share nothing, a gap)."""
    bands = list(bands)
    return max(b[0] for b in bands), min(b[1] for b in bands)


def fmt_band(b):
    if not b:
        return "-"
    t = f"{b[0] / 1e9:.2f}{'*' if b.lo_open else ''}-{b[1] / 1e9:.2f}{'*' if b.hi_open else ''}"
    return t + (" (islands " + ", ".join(f"{x / 1e9:.2f}-{y / 1e9:.2f}" for x, y in b.islands) + ")" if b.islands else "")


def setup_text():
    """The study's set-up as reports/chain.md states it: every cell, source and load of the decks
    (`deck`, `shifter_lines`), the transient, the judgment and the band method."""
    n_lo, n_hi = levels("tt")
    return ("Regenerate: `make chain` (`sim/chain.py study`; ngspice with the kit's models). Corners of the table "
            "(sim/corners.py): " + ", ".join(corners.label(c) for c in CORNERS) + ". "
            "Cells: " + ", ".join(CELLS) + ", each Magic-extracted (coupling C) in its sign-off row from the signed-off "
            "GDS; every cell on one VDD source at the corner's supply, VBN 0 V, VNW = VDD, SUB = VSS = 0. "
            "The chain: P = jb_prescaler23 on CKP (output q); D1 = jb_prescaler23 on q (output q2); q2b = jb_inv_x1 of "
            "q2; for 8/9 also D2 = jb_mobius_div2 on q2b (output q3) and MC gated by jb_aoi21_x1 (MC, q3, 0) and a "
            "jb_inv_x1; mb0 = jb_aoi21_x1 (MC, or the gated MC, q2b, 0); "
            f"{'one inverter pair' if DLY == 1 else f'{DLY} inverter pairs'} (jb_inv_x1) of delay; MODE = jb_inv_x1 "
            "of that; MB = jb_inv_x4 of MODE. MC is a DC level (0 or VDD). Input CKIN: a sine of "
            f"{AMP:g} V amplitude around 0 V. Ideal shifter: a behavioural source CKP = {K_IDEAL:g} V(CKIN) + VDD/3 + "
            f"(VDD/2 - VDD/3) V(MB)/VDD ({K_IDEAL * AMP:.2f} V amplitude at CKP; VDD/2 with MB high, the MC = 0 path, "
            "and VDD/3, as jb_clkmode's divider sets them: "
            + ", ".join(f"{c.upper()} {levels(c)[1]:.2f} / {levels(c)[0]:.2f} V" for c in CORNERS) + "), with "
            + " and ".join(f"{c} fF from {n.upper()} to ground" for _, n, c in MODE_LOADS)
            + ": the only loads on the mode path besides its cells, and they move the band edges (README, "
            "Dual-modulus chains). jb_clkmode shifter: its schematic values, 152 fF from CKIN to CKP, 10.4 kOhm "
            "resistors RT from VDD to VB, RD from VB to VSS, RX from VB to the switch and RB from VB to CKP, the switch "
            "an sg13_lv_nmos (w = 4 um, l = 0.13 um) from RX to VSS with MODE on its gate, and CM from MB to CKP; CKP "
            "and VB started at the MC level. The chain's "
            "output (q2 for 4/5, which also drives the chain's q2b inverter; q3 for 8/9) carries one kit sg13g2_inv_1 "
            "and no other load. Transient: time step at "
            f"most T/50 (T the input period), {SETTLE} + {prescaler.COUNT + 3} (N + 1) input periods. The decks of one "
            "point are in the last section. "
            + prescaler.judgment_text().replace("judged on Q", "judged on the chain's output").replace(
                "the load inverter (a kit sg13g2_inv_1 on Q, no added capacitance)", "that inverter")
            + " A chain works at a frequency when it divides N with MC = 0 and N + 1 with MC = 1. "
            + prescaler.band_text(F_LO, F_HI).replace("passing points", "points where the chain works")
            + " The tables give the counted ratios on the coarse grid ('-': no clean ratio).")


BENCH_POINT = ("tt", 6e9)   # the point whose decks reports/chain.md shows


def bench_lines():
    """The last section of reports/chain.md: the decks of one point (BENCH_POINT, MC = 1) of each
    chain of the study, and of the window's runs."""
    c, f = BENCH_POINT
    decks = [(f"{label}, {corners.label(c)}, {f / 1e9:g} GHz, MC = 1:", deck(f, n, 1, corner=c, **kw)[0])
             for label, n, kw in STUDY]
    lo, hi = levels(c)
    decks.append((f"The timing window's runs ({corners.label(c)}, 8 GHz): P alone, the fixed divide-by-2 offset; a pulse "
                  "run replaces VOFF by a PWL source stepping to the divide-by-3 offset and back (20 ps edges):",
                  prescaler.simulate_deck(os.path.join(PEX, "chk_jb_prescaler23.pex.spice"), "chk_jb_prescaler23",
                                          8e9, hi, amp=WINDOW_AMP, corner=c, temp=corners.corner(c).temp, probe="q",
                                          periods=WINDOW_PERIODS)))
    return divbench.bench_section("Bench: the decks of one point", "Every line of each deck ngspice runs, the "
                                  "netlists' folders left out (SS: the same with the corner's models, temperature "
                                  "and supply).", decks)


WINDOW_GHZ = {"tt": 8, "ss": 5}   # the window table's input frequency per corner


def window_lines(wins):
    """The window section of reports/chain.md from {corner: window(...) rows}."""
    L = ["## The prescaler's timing window (P alone, divide-by-2 offset with one pulse to the divide-by-3 offset)", "",
         "Output periods (in input periods) after a divide-by-3 offset pulse of the given width that starts s "
         "input periods after a rising edge of Q (edges with the judgment's hysteresis); a clean single "
         "divide-by-3 reads 3, 2, 2, 2.", ""]
    for c, rows in wins.items():
        L += [f"{corners.label(c)}, {WINDOW_GHZ[c]} GHz:", "",
              "| start s (T) | " + " | ".join(f"width {w} T" for w in (1, 2, 3)) + " |", "|---|---|---|---|"]
        by = {(s, w): per for s, w, per in rows}
        for s in sorted({s for s, _, _ in rows}):
            L.append(f"| {s:+.2f} | " + " | ".join(", ".join(f"{v:g}" for v in by[(s, w)]) for w in (1, 2, 3)) + " |")
        L.append("")
    return L


def study(out, jobs, cache=None):
    import time
    t_start = time.time()
    b, res, nsim = study_bands(jobs, cache)
    print(file=sys.stderr)
    wins = {c: window(WINDOW_GHZ[c] * 1e9, c, jobs=jobs) for c in CORNERS}
    L = ["# Divide-by-4/5 and 8/9 around the IMP prescaler: where the clock-offset modulus holds", "",
         setup_text(), ""]
    for ci, (label, n, _) in enumerate(STUDY):
        bb = {c: b[((ci, c), "works")] for c in CORNERS}
        common = "none (no band at " + ", ".join(corners.label(c) for c in CORNERS if not bb[c]) + ")"
        if all(bb.values()):
            lo_, hi_ = common_band(bb.values())
            common = f"{lo_ / 1e9:.2f}-{hi_ / 1e9:.2f} GHz" if hi_ >= lo_ else \
                f"none (a gap of {(lo_ - hi_) / 1e9:.2f} GHz)"
        L += [f"## {label}", "", "| corner | works GHz |", "|---|---|"]
        L += [f"| {corners.label(c)} | {fmt_band(bb[c])} |" for c in CORNERS]
        L += ["", f"Common band (both corners): {common}.", "",
              "| GHz | " + " | ".join(f"{c.upper()} MC=0 | {c.upper()} MC=1" for c in CORNERS) + " | works |",
              "|---|" + "---|" * (2 * len(CORNERS) + 1)]
        for f in prescaler.grid(F_LO, F_HI):
            cells, ok = [], []
            for c in CORNERS:
                r = res[((ci, c), f)]
                cells += [str(r["r0"] or "-"), str(r["r1"] or "-")]
                if works(r, n):
                    ok.append(c.upper())
            L.append(f"| {f / 1e9:.2f} | " + " | ".join(cells) + f" | {' '.join(ok) or '-'} |")
        L.append("")
    L += window_lines(wins)
    L += bench_lines()
    L.append(f"{nsim} chain simulations; run time {time.time() - t_start:.0f} s with {jobs} ngspice jobs.")
    open(out, "w").write("\n".join(L) + "\n")
    print(f"chain: wrote {out}")
    return 0


# The chain macros (cells/<name>/, make div45 / div89): N, the working points (corner, GHz), the
# MC sequence (MC per input cycle: /N, /N+1, /N), the model (testbench, source, number of start
# states, define) that tests/cases/tb_divider_seq.v drives. At SS 1.08 V 125 C neither follows MC
# at any frequency (`sweep`; tests/test_chain.py measures it as unmet rows).
MACROS = {
    "jb_div45": dict(n=4, points=(("tt", 6.0),), segments=[(0, 60), (1, 60), (0, 60)],
                     model=("tests/cases/tb_divider_seq.v", "cells/jb_div45/jb_div45.v", 5, "DUT_DIV45")),
    "jb_div89": dict(n=8, points=(("tt", 6.125),), segments=[(0, 80), (1, 90), (0, 80)],
                     model=("tests/cases/tb_divider_seq.v", "cells/jb_div89/jb_div89.v cells/jb_div45/jb_div45.v", 10,
                            "DUT_DIV89")),
}


def simulate_macro(netlist, subckt, f, segments, corner="tt", amp=0.8, k_ideal=0.79):
    """The extracted macro with the ideal shifter (the corner's VDD/2 and VDD/3 levels) through a
    per-cycle MC sequence (prescaler.compare's method: MC changes a quarter period after a falling
    clock edge), at a corner of the table. Returns (simulation, MC sequence)."""
    modes = prescaler.mode_sequence(segments)
    T = 1.0 / f
    vdd = corners.corner(corner).vdd
    lo, hi = levels(corner)
    # the bench's clock is ck = hi + amp sin; the shifter scales it to CKP = k amp sin + level
    extra = "\n".join([prescaler.mode_pin_pwl(modes, T, vdd),
                       f"BCK ckp 0 V = (v(ck)-{hi})*{k_ideal} + {lo} + {hi - lo}*v(mb)/{vdd}",
                       f"CMB mb 0 {MACRO_MB_FF}f"])
    sim = prescaler.simulate(netlist, subckt, f, hi, amp=amp, corner=corner, temp=corners.corner(corner).temp,
                             periods=len(modes), conn={"CKP": "ckp", "MC": "mode", "MODE": "smode", "MB": "mb"},
                             extra=extra)
    return sim, modes


MACRO_MB_FF = 10  # fF from MB to ground in the macros' bench (cells/jb_div45/report.md and jb_div89's state it)
MODEL_SKIP = 20   # input cycles of a macro's MC sequence before its edges are compared with the model


def compare_sim(sim, modes, subckt, workdir, model=None, skip=MODEL_SKIP):
    """A finished macro simulation against the Verilog model, rising edge by rising edge (the model's
    start state fitted to the first settled edges). Returns (mismatching cycles, cycles compared,
    cell edges, model edges)."""
    return prescaler.compare_edges(sim, modes, skip, workdir, model or MACROS[subckt]["model"],
                                   head=2 * MACROS[subckt]["n"] + 2)


def compare_macro(netlist, subckt, f, segments, workdir, corner="tt", model=None, **kw):
    """simulate_macro, then compare_sim."""
    sim, modes = simulate_macro(netlist, subckt, f, segments, corner=corner, **kw)
    return compare_sim(sim, modes, subckt, workdir, model)


def main():
    ap = argparse.ArgumentParser()
    sp = ap.add_subparsers(dest="cmd", required=True)
    sp.add_parser("extract")
    p = sp.add_parser("point")
    p.add_argument("ghz", type=float); p.add_argument("n", type=int); p.add_argument("mc", type=int)
    p.add_argument("--corner", default="tt", choices=CORNERS); p.add_argument("--shifter", default="cell")
    p.add_argument("--amp", type=float, default=0.8); p.add_argument("--dly", type=int, default=1)
    p.add_argument("--cm", type=float, default=40, help="fF")
    p.add_argument("--no-mode-loads", action="store_true",
                   help="the ideal shifter without its loads on MB and MODE (MODE_LOADS)")
    p = sp.add_parser("window")
    p.add_argument("ghz", type=float); p.add_argument("--corner", default="tt", choices=CORNERS)
    p.add_argument("--jobs", type=int, default=3)
    p = sp.add_parser("macro", help="an extracted chain macro (jb_div45, jb_div89) against its model at its MACROS points")
    p.add_argument("netlist"); p.add_argument("subckt", choices=sorted(MACROS))
    p = sp.add_parser("sweep", help="an extracted chain macro against its model at a corner over a frequency grid")
    p.add_argument("netlist"); p.add_argument("subckt", choices=sorted(MACROS))
    p.add_argument("--corner", default="tt", choices=CORNERS)
    p.add_argument("--ghz", default="3:6:0.25", help="first:last:step, GHz")
    p.add_argument("--jobs", type=int, default=2)
    p = sp.add_parser("study")
    p.add_argument("out"); p.add_argument("--jobs", type=int, default=3)
    p.add_argument("--cache", help="folder of point results reused across runs (same netlists, same point)")
    a = ap.parse_args()
    if a.cmd == "macro":
        fails = 0
        mac = MACROS[a.subckt]
        for c, ghz in mac["points"]:
            bad, n, cell, _ = compare_macro(a.netlist, a.subckt, ghz * 1e9, mac["segments"],
                                            os.path.join(REPO, "build/chain/model", a.subckt, c), corner=c)
            per = [b - x for x, b in zip(cell, cell[1:])]
            print(f"{a.subckt} {corners.label(c)} {ghz} GHz: output periods {' '.join(map(str, per))}; "
                  f"{len(bad)} mismatching edges against the model in {n} cycles")
            fails += bool(bad) or not per
        return 1 if fails else 0
    if a.cmd == "sweep":
        try:
            lo, hi, st = (float(x) for x in a.ghz.split(":"))
        except ValueError:
            raise SystemExit(f"chain: --ghz {a.ghz!r} is not first:last:step in GHz")
        if not (0 < lo <= hi and st > 0):
            raise SystemExit(f"chain: --ghz {a.ghz!r}: need 0 < first <= last and step > 0")
        freqs = [round(lo + i * st, 3) for i in range(int(round((hi - lo) / st)) + 1)]
        mac = MACROS[a.subckt]

        def one(ghz):
            bad, n, cell, _ = compare_macro(a.netlist, a.subckt, ghz * 1e9, mac["segments"],
                                            os.path.join(REPO, "build/chain/sweep", a.subckt, a.corner, str(ghz)),
                                            corner=a.corner)
            return ghz, [b - x for x, b in zip(cell, cell[1:])], len(bad), n
        print(f"{a.subckt}, {corners.label(a.corner)}: output periods (input periods) as MC steps "
              + ", ".join(f"{m} x{k}" for m, k in mac["segments"]) + "; mismatching rising edges against the model")
        with ThreadPoolExecutor(a.jobs) as ex:
            for ghz, per, nbad, n in ex.map(one, freqs):
                runs_ = ", ".join(f"{x:g} x{len(list(g))}" for x, g in itertools.groupby(per))
                print(f"{ghz:.3f} GHz: {runs_ or 'no output'}; {nbad} mismatching in {n} cycles")
        return 0
    if a.cmd == "study":
        if a.cache:
            os.makedirs(a.cache, exist_ok=True)
        return study(a.out, a.jobs, a.cache)
    if a.cmd == "extract":
        print(extract())
        return 0
    if a.cmd == "point":
        r = run(a.ghz * 1e9, a.n, a.mc, corner=a.corner, shifter=a.shifter, amp=a.amp, dly=a.dly, cm=a.cm * 1e-15,
                mode_loads=not a.no_mode_loads)
        print(f"{a.ghz} GHz {a.n}/{a.n + 1} MC={a.mc} {corners.label(a.corner)}: ratio {r or '-'}")
        return 0 if r else 1
    if a.cmd == "window":
        for s, w, per in window(a.ghz * 1e9, a.corner, jobs=a.jobs):
            print(f"start {s:+.2f} T  width {w} T: {per}")
        return 0


if __name__ == "__main__":
    sys.exit(divbench.guard("chain", main))
