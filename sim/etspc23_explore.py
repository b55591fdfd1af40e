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


def job(case):
    topo, wck, wd, f, amp = case
    d = tempfile.mkdtemp(prefix="etspc23-")
    path = os.path.join(d, "loop.sp")
    netlist(topo, wck, wd, path)
    row = []
    for off in OFFSETS:
        got = None
        for ratio in (2, 3, 4):
            r, _, _ = divbench.run_point(path, "loop", {}, f, ratio, offset=off, amp=amp, out="B", periods=60)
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
             "Schematic level (no parasitics), TT 27 C, 1.2 V, sine clock; '-' = no exact ratio 2, 3 or 4.", "",
             "| stages | wck um | wd um | f GHz | amplitude V | " + " | ".join(f"offset {o} V" for o in OFFSETS) + " |",
             "|---|---|---|---|---|" + "---|" * len(OFFSETS)]
    for (topo, wck, wd, f, amp), row in res:
        lines.append(f"| {topo} | {wck} | {wd} | {f / 1e9:g} | {amp} | " + " | ".join(str(r) if r else "-" for r in row) + " |")
    open(out, "w").write("\n".join(lines) + "\n")
    print("\n".join(lines))
