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
The output (q2 or q3) is counted like every divider here: after 20 input periods, every
output period must be the same whole number of input periods (0.1 T).

  python3 sim/chain.py extract                       cells -> build/chain/pex
  python3 sim/chain.py point GHZ N MC [--corner tt] [--temp 27] [--shifter ideal|cell] ...
  python3 sim/chain.py window GHZ [--corner tt] [--temp 27]   offset-pulse timing window of P alone
  python3 sim/chain.py study OUT.md [--jobs 3]       the tables of reports/chain.md
"""
import argparse
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import prescaler  # noqa: E402
import divbench  # noqa: E402

PEX = os.path.join(REPO, "build/chain/pex")
CELLS = ["jb_prescaler23", "jb_mobius_div2", "jb_aoi21_x1", "jb_inv_x1", "jb_inv_x4"]
CORNERS = {"tt": ("mos_tt", 27), "ss": ("mos_ss", 125)}
# reports/chain.md and the chain macros' checks are not regenerated yet under the corner table of
# sim/corners.py: their decks run at 1.20 V, so their SS is SS 1.20 V 125 C (ss120), named so here.
SIM_CORNER = {"tt": "tt", "ss": "ss120"}
SETTLE = 20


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


def deck(f, n, mc, corner="mos_tt", temp=27, shifter="cell", amp=0.8, dly=1, cm=32e-15, lo=0.40, hi=0.60,
         k_ideal=0.79, vbn=0.0, cycles=None, out=None, macro=None):
    """The chain deck. macro: (netlist, subckt) of an extracted chain macro (CKP MC -> Q MODE MB)
    used instead of the chain built here from extracted cells."""
    T = 1.0 / f
    cycles = cycles or SETTLE + 30 * (n + 1)
    if macro:
        return macro_deck(f, n, mc, T, cycles, corner, temp, shifter, amp, cm, lo, hi, k_ideal, vbn, out, *macro)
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
    lines += shifter_lines(shifter, mc, cm, lo, hi, k_ideal)
    inc = [f"{PEX}/chk_{c}.pex.spice" for c in CELLS]
    return spice(f"chain {n}/{n + 1} MC={mc}", corner, temp, inc, vbn, mc, amp, f, lines, T, cycles, out or outn), T


def spice(title, corner, temp, includes, vbn, mc, amp, f, lines, T, cycles, probe):
    """The bench around a chain: supplies, MC, the input sine on CKIN, a transient, Q written out."""
    inc = "\n".join(f".include {os.path.abspath(x)}" for x in includes)
    return f"""* {title}
.lib cornerMOSlv.lib {corner}
.temp {temp}
{inc}
VDD vdd 0 1.2
VBN vbn 0 {vbn}
VMC mc 0 {1.2 if mc else 0}
VCK ckin 0 SIN(0 {amp} {f})
{chr(10).join(lines)}
.tran {T / 40} {cycles * T}
.control
run
wrdata out.txt v({probe})
.endc
.end
"""


def macro_deck(f, n, mc, T, cycles, corner, temp, shifter, amp, cm, lo, hi, k_ideal, vbn, out, netlist, subckt):
    nodes = {"VDD": "vdd", "VSS": "0", "SUB": "0", "VBN": "vbn", "VNW": "vdd", "CKP": "ckp", "MC": "mc",
             "Q": "qo", "MODE": "mode", "MB": "mb"}
    pins = divbench.subckt_pins(netlist, subckt)
    lines = ["XDUT " + " ".join(nodes[p] for p in pins) + f" {subckt}", "CQO qo 0 2f"]
    lines += shifter_lines(shifter, mc, cm, lo, hi, k_ideal)
    return spice(f"chain macro {subckt} MC={mc}", corner, temp, [netlist], vbn, mc, amp, f, lines, T, cycles,
                 out or "qo"), T


def shifter_lines(shifter, mc, cm, lo, hi, k_ideal):
    if shifter == "ideal":
        return [f"BCK ckp 0 V = v(ckin)*{k_ideal} + {lo} + {hi - lo}*v(mb)/1.2", "CMB mb 0 10f", "CMO mode 0 6f"]
    elif shifter == "cell":
        return ["C0 ckin ckp 152f", f"CM mb ckp {cm}", "RT vdd vb 10.4k", "RD vb 0 10.4k", "RX vb nx 10.4k",
                  "RB vb ckp 10.4k", "XN0 nx mode 0 0 sg13_lv_nmos w=4u l=0.13u",
                f".ic v(ckp)={lo if mc else hi} v(vb)={lo if mc else hi}"]
    raise ValueError(f"unknown shifter '{shifter}'")


def run(f, n, mc, **kw):
    """Output periods in input periods (after SETTLE), or [] if the run gave none."""
    text, T = deck(f, n, mc, **kw)
    d = tempfile.mkdtemp(prefix="chain-")
    divbench.spiceinit(d)
    open(os.path.join(d, "b.sp"), "w").write(text)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    p = subprocess.run(["ngspice", "-b", "b.sp"], cwd=d, capture_output=True, text=True, env=env)
    t, v, _ = prescaler.read_wrdata(d, p)
    r = [t[i] for i in range(1, len(v)) if v[i - 1] < 0.6 <= v[i] and t[i] > SETTLE * T]
    return [(b - a) / T for a, b in zip(r, r[1:])]


def ratio(per):
    """The whole ratio if every period equals it (0.1 T) over 10+ periods, else None."""
    if len(per) < 10:
        return None
    r = round(per[-1])
    return r if all(abs(p - r) < 0.1 for p in per) else None


def window(f, corner="tt", temp=27, amp=0.63, lo=0.40, widths=(1, 2, 3), jobs=3):
    """P alone with a fixed 0.60 V offset and one low-offset pulse (lo, given width, 20 ps
    edges) starting at s input periods after a Q rising edge: the output periods that follow."""
    net = os.path.join(PEX, "chk_jb_prescaler23.pex.spice")
    T = 1.0 / f

    def edges(res):
        """Rising edges with hysteresis (below 0.3 V, then above 0.9 V): Q's glitches that never
        reach the far rail are not counted."""
        t, v = res["t"], res["v"]
        out, low = [], False
        for ti, vi in zip(t, v):
            if vi < 0.3:
                low = True
            elif vi > 0.9 and low:
                out.append(ti)
                low = False
        return out
    base = prescaler.simulate(net, "chk_jb_prescaler23", f, 0.6, amp=amp, corner=SIM_CORNER.get(corner, corner), temp=temp,
                              probe="q", periods=40)
    t0 = [e for e in edges(base) if e > SETTLE * T][0]

    def one(sw):
        s, w = sw
        a = t0 + s * T
        pwl = [(0, 0.6), (a, 0.6), (a + 20e-12, lo), (a + w * T, lo), (a + w * T + 20e-12, 0.6), (60 * T, 0.6)]
        res = prescaler.simulate(net, "chk_jb_prescaler23", f, 0.6, amp=amp, corner=SIM_CORNER.get(corner, corner), temp=temp, probe="q",
                                 periods=40, offset_pwl=pwl)
        e = [y for y in edges(res) if y > t0 - 0.5 * T]
        return s, w, [round((b - a2) / T, 2) for a2, b in zip(e, e[1:])][:4]
    grid = [(s / 4, w) for w in widths for s in range(-6, 7)]
    with ThreadPoolExecutor(jobs) as ex:
        return list(ex.map(one, grid))


STUDY = [  # (label, n, keyword arguments of run)
    ("4/5, ideal shifter", 4, dict(shifter="ideal")),
    ("8/9, ideal shifter", 8, dict(shifter="ideal")),
    ("4/5, jb_clkmode + CM 32 fF", 4, dict(shifter="cell", cm=32e-15)),
    ("4/5, jb_clkmode + CM 40 fF", 4, dict(shifter="cell", cm=40e-15)),
]
FREQS = [5.0 + 0.25 * i for i in range(13)]


def study(out, jobs):
    import time
    t_start = time.time()
    grid = [(ci, ghz, c, mc) for ci in range(len(STUDY)) for ghz in FREQS for c in CORNERS for mc in (0, 1)]
    res = {}

    def one(g):
        ci, ghz, c, mc = g
        lib, temp = CORNERS[c]
        return g, ratio(run(ghz * 1e9, STUDY[ci][1], mc, corner=lib, temp=temp, **STUDY[ci][2]))
    with ThreadPoolExecutor(jobs) as ex:
        for i, (g, r) in enumerate(ex.map(one, grid)):
            res[g] = r
            if (i + 1) % 20 == 0 or i + 1 == len(grid):
                print(f"chain: {i + 1}/{len(grid)} points", file=sys.stderr, flush=True)
    print(file=sys.stderr)
    wins = {c: window(8e9, c, CORNERS[c][1], jobs=jobs) for c in CORNERS}
    print(f"chain: study took {time.time() - t_start:.0f} s", file=sys.stderr)
    L = ["# Divide-by-4/5 and 8/9 around the IMP prescaler: where the clock-offset modulus holds", "",
         "Regenerate: `make chain` (`sim/chain.py study`; cells Magic-extracted from the signed-off GDS, "
         "ngspice with the kit's models). Input sine 0.8 V amplitude into the shifter (0.63 V at CKP); "
         "one inverter pair of delay in the mode path. Each entry is the counted ratio (every output "
         "period equal to it within 0.1 input period after 20 input periods), '-' when the output does not "
         "divide cleanly. A chain works at a frequency when its row shows N with MC=0 and N+1 with MC=1. "
         "This is the older judgment (Q read at VDD/2, 20 settling periods, a 0.25 GHz grid without finer "
         "edges), not yet the band method of `reports/prescaler23.md`.", ""]
    for ci, (label, n, _) in enumerate(STUDY):
        L += [f"## {label}", "", "| GHz | " + " | ".join(f"{c.upper()} MC=0 | {c.upper()} MC=1" for c in CORNERS) + " | works |",
              "|---|" + "---|" * (2 * len(CORNERS) + 1)]
        for ghz in FREQS:
            cells, ok = [], []
            for c in CORNERS:
                r0, r1 = res[(ci, ghz, c, 0)], res[(ci, ghz, c, 1)]
                cells += [str(r0 or "-"), str(r1 or "-")]
                if r0 == n and r1 == n + 1:
                    ok.append(c.upper())
            L.append(f"| {ghz:.2f} | " + " | ".join(cells) + f" | {' '.join(ok) or '-'} |")
        L.append("")
    L += ["## The prescaler's timing window (8 GHz, P alone, offset 0.60 V with one pulse to 0.40 V)", "",
          "Output periods (in input periods) after a low-offset pulse of the given width that starts s input "
          "periods after a rising edge of Q (edges with hysteresis, 0.3/0.9 V); a clean single divide-by-3 reads 3, 2, 2, 2.", ""]
    for c, rows in wins.items():
        L += [f"{c.upper()} {CORNERS[c][1]} C:", "", "| start s (T) | " + " | ".join(f"width {w} T" for w in (1, 2, 3)) + " |",
              "|---|---|---|---|"]
        by = {(s, w): per for s, w, per in rows}
        for s in sorted({s for s, _, _ in rows}):
            L.append(f"| {s:+.2f} | " + " | ".join(", ".join(f"{v:g}" for v in by[(s, w)]) for w in (1, 2, 3)) + " |")
        L.append("")
    L.append(f"Run time {time.time() - t_start:.0f} s with {jobs} ngspice jobs.")
    open(out, "w").write("\n".join(L) + "\n")
    print(f"chain: wrote {out}")
    return 0


# The chain macros (cells/<name>/, make div45 / div89): N, the working point per corner (GHz), the
# MC sequence (MC per input cycle: /N, /N+1, /N) and the model (testbench, source, number of
# start states, define) that tests/cases/tb_divider_seq.v drives.
MACROS = {
    "jb_div45": dict(n=4, points=(("tt", 6.0), ("ss", 5.0)), segments=[(0, 60), (1, 60), (0, 60)],
                     model=("tests/cases/tb_divider_seq.v", "cells/jb_div45/jb_div45.v", 5, "DUT_DIV45")),
    "jb_div89": dict(n=8, points=(("tt", 6.125), ("ss", 4.75)), segments=[(0, 80), (1, 90), (0, 80)],
                     model=("tests/cases/tb_divider_seq.v", "cells/jb_div89/jb_div89.v cells/jb_div45/jb_div45.v", 10,
                            "DUT_DIV89")),
}


def simulate_macro(netlist, subckt, f, segments, corner="tt", temp=27, amp=0.8, k_ideal=0.79, lo=0.40, hi=0.60):
    """The extracted macro with the ideal shifter through a per-cycle MC sequence (prescaler.compare's
    method: MC changes a quarter period after a falling clock edge). Returns (simulation, MC sequence)."""
    modes = prescaler.mode_sequence(segments)
    T = 1.0 / f
    # the bench's clock is ck = hi + amp sin; the shifter scales it to CKP = k amp sin + level
    extra = "\n".join([prescaler.mode_pin_pwl(modes, T),
                       f"BCK ckp 0 V = (v(ck)-{hi})*{k_ideal} + {lo} + {hi - lo}*v(mb)/1.2", "CMB mb 0 10f"])
    sim = prescaler.simulate(netlist, subckt, f, hi, amp=amp, corner=SIM_CORNER.get(corner, corner), temp=temp, periods=len(modes),
                             conn={"CKP": "ckp", "MC": "mode", "MODE": "smode", "MB": "mb"}, extra=extra)
    return sim, modes


def compare_sim(sim, modes, subckt, workdir, model=None, skip=SETTLE):
    """A finished macro simulation against the Verilog model, rising edge by rising edge (the model's
    start state fitted to the first settled edges). Returns (mismatching cycles, cycles compared,
    cell edges, model edges)."""
    return prescaler.compare_edges(sim, modes, skip, workdir, model or MACROS[subckt]["model"],
                                   head=2 * MACROS[subckt]["n"] + 2)


def compare_macro(netlist, subckt, f, segments, workdir, corner="tt", temp=27, model=None, **kw):
    """simulate_macro, then compare_sim."""
    sim, modes = simulate_macro(netlist, subckt, f, segments, corner=corner, temp=temp, **kw)
    return compare_sim(sim, modes, subckt, workdir, model)


def main():
    ap = argparse.ArgumentParser()
    sp = ap.add_subparsers(dest="cmd", required=True)
    sp.add_parser("extract")
    p = sp.add_parser("point")
    p.add_argument("ghz", type=float); p.add_argument("n", type=int); p.add_argument("mc", type=int)
    p.add_argument("--corner", default="tt"); p.add_argument("--shifter", default="cell")
    p.add_argument("--amp", type=float, default=0.8); p.add_argument("--dly", type=int, default=1)
    p.add_argument("--cm", type=float, default=32, help="fF")
    p = sp.add_parser("window")
    p.add_argument("ghz", type=float); p.add_argument("--corner", default="tt"); p.add_argument("--jobs", type=int, default=3)
    p = sp.add_parser("macro", help="an extracted chain macro (jb_div45, jb_div89) against its model at its MACROS points")
    p.add_argument("netlist"); p.add_argument("subckt")
    p = sp.add_parser("study")
    p.add_argument("out"); p.add_argument("--jobs", type=int, default=3)
    a = ap.parse_args()
    if a.cmd == "macro":
        fails = 0
        mac = MACROS[a.subckt]
        for c, ghz in mac["points"]:
            lib, temp = CORNERS[c]
            bad, n, cell, _ = compare_macro(a.netlist, a.subckt, ghz * 1e9, mac["segments"],
                                            os.path.join(REPO, "build/chain/model", a.subckt, c), corner=c, temp=temp)
            per = [b - x for x, b in zip(cell, cell[1:])]
            print(f"{a.subckt} {c.upper()} {temp} C {ghz} GHz: output periods {' '.join(map(str, per))}; "
                  f"{len(bad)} mismatching edges against the model in {n} cycles")
            fails += bool(bad) or not per
        return 1 if fails else 0
    if a.cmd == "study":
        return study(a.out, a.jobs)
    if a.cmd == "extract":
        print(extract())
        return 0
    if a.cmd == "point":
        lib, temp = CORNERS[a.corner]
        per = run(a.ghz * 1e9, a.n, a.mc, corner=lib, temp=temp, shifter=a.shifter, amp=a.amp, dly=a.dly, cm=a.cm * 1e-15)
        r = ratio(per)
        print(f"{a.ghz} GHz {a.n}/{a.n + 1} MC={a.mc} {a.corner}: ratio {r}  periods {' '.join(f'{x:.2f}' for x in per[-8:])}")
        return 0 if r else 1
    if a.cmd == "window":
        lib, temp = CORNERS[a.corner]
        for s, w, per in window(a.ghz * 1e9, lib[4:], temp, jobs=a.jobs):
            print(f"start {s:+.2f} T  width {w} T: {per}")
        return 0


if __name__ == "__main__":
    sys.exit(main())
