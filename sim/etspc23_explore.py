"""Mode map of a three-stage ETSPC loop (schematic level, kit models): the division ratio
against the clock's DC offset, for a few stage orders and sizes. This is the first step of
the divide-by-2/3 prescaler: the paper selects the mode by shifting the clock's DC level down.

Stages: n = data PMOS pull-up + clocked NMOS pull-down; p = clocked PMOS pull-up + data NMOS
pull-down. The loop is B -> X -> A -> B (stage k drives the next; the last feeds the first).
Clocked NMOS width wck, data PMOS 1.5 wd in an n-stage; clocked PMOS 1.5 wck, data NMOS wd
in a p-stage. Ratio counted on B over 20+ output periods after 20 input periods (divbench).

python3 sim/etspc23_explore.py OUT.md"""
import concurrent.futures as cf
import os
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import divbench  # noqa: E402

OFFSETS = (0.45, 0.38, 0.32, 0.27, 0.22, 0.17)
PERIODS = 60      # input periods simulated
LOAD = "2f"       # on B, the node read
RATIOS = (2, 3, 4)
CASES = [(t, wck, wd, f, amp) for t in ("npn", "pnn") for (wck, wd) in ((0.4, 0.6), (0.8, 1.0))
         for f in (3e9, 8e9) for amp in (0.6, 0.4)]


def netlist(topo, wck, wd, path):
    n = "sg13_lv_nmos l=0.13u ng=1 m=1"
    p = "sg13_lv_pmos l=0.13u ng=1 m=1"
    nodes = ["B", "X", "A", "B"]
    s = ".SUBCKT loop CK B VDD VSS VBN VNW\n"
    for i, k in enumerate(topo):
        din, out = nodes[i], nodes[i + 1]
        if k == "n":
            s += f"XM{i}d {out} {din} VDD VNW {p} w={1.5 * wd:.2f}u\nXM{i}c {out} CK VSS VBN {n} w={wck:.2f}u\n"
        else:
            s += f"XM{i}c {out} CK VDD VNW {p} w={1.5 * wck:.2f}u\nXM{i}d {out} {din} VSS VBN {n} w={wd:.2f}u\n"
    open(path, "w").write(s + ".ENDS\n")


def setup_text():
    """What the report's figures come from: the loop, its clock and load, the run and the judgment
    (`netlist`, `divbench.run_point` and its deck)."""
    need = ", ".join(f"{min(20, (PERIODS - 22) // r)}" for r in RATIOS)
    return ("Schematic level (no parasitics), TT 27 C (mos_tt), 1.2 V, VBN 0 V, VNW = VDD. The loop: three stages "
            "B -> X -> A -> B in the order the row gives (n: data PMOS pull-up of width 1.5 wd and clocked NMOS "
            "pull-down of width wck; p: clocked PMOS pull-up of width 1.5 wck and data NMOS pull-down of width wd; "
            "every L = 0.13 um), clocked by a sine of the row's amplitude around the column's DC offset, "
            f"{LOAD[:-1]} fF from B to ground and no other load; {PERIODS} input periods, time step at most T/50. "
            f"A ratio N ({', '.join(map(str, RATIOS))}) holds when B's rises through VDD/2 after 20 input periods "
            "have a mean period within 1 % of N input periods, the longest within 5 % of the shortest, and number at "
            f"least {need} periods (N = {', '.join(map(str, RATIOS))}); '-': none of them. The decks of one point are "
            "in the last section.")


def bench_lines():
    """The last section: the loop's netlist and the deck of one point (npn, wck 0.8 um, wd 1.0 um,
    8 GHz, amplitude 0.6 V, offset 0.38 V, read as divide-by-3)."""
    d = tempfile.mkdtemp(prefix="etspc23-bench-")
    path = os.path.join(d, "loop.sp")
    netlist("npn", 0.8, 1.0, path)
    text = open(path).read()
    deck = divbench.run_point_deck(path, "loop", {}, 8e9, offset=0.38, amp=0.6, out="B", periods=PERIODS, load=LOAD)
    return divbench.bench_section("Bench: the decks of one point", "The loop npn, wck 0.8 um, wd 1.0 um (loop.sp), "
                                  "and its deck at 8 GHz, amplitude 0.6 V, offset 0.38 V; the other rows differ in "
                                  "the loop's stages and widths and in these three values.",
                                  [("loop.sp:", text), ("The deck:", deck)])


def job(case):
    topo, wck, wd, f, amp = case
    d = tempfile.mkdtemp(prefix="etspc23-")
    path = os.path.join(d, "loop.sp")
    netlist(topo, wck, wd, path)
    row = []
    for off in OFFSETS:
        got = None
        for ratio in (2, 3, 4):
            r, _, _ = divbench.run_point(path, "loop", {}, f, ratio, offset=off, amp=amp, out="B", periods=PERIODS,
                                         load=LOAD)
            if r and r > 0:
                got = ratio
        row.append(got)
    return case, row


if __name__ == "__main__":
    out = sys.argv[1]
    # more than about 4 ngspice runs at once slow each one down
    with cf.ProcessPoolExecutor(max_workers=min(4, os.cpu_count() or 2)) as ex:
        res = list(ex.map(job, CASES))
    lines = ["# Three-stage ETSPC loop: division ratio against the clock's DC offset", "",
             setup_text(), "",
             "| stages | wck um | wd um | f GHz | amplitude V | " + " | ".join(f"offset {o} V" for o in OFFSETS) + " |",
             "|---|---|---|---|---|" + "---|" * len(OFFSETS)]
    for (topo, wck, wd, f, amp), row in res:
        lines.append(f"| {topo} | {wck} | {wd} | {f / 1e9:g} | {amp} | " + " | ".join(str(r) if r else "-" for r in row) + " |")
    lines += [""] + bench_lines()
    open(out, "w").write("\n".join(lines) + "\n")
    print("\n".join(lines))
