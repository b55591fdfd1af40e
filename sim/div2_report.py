"""reports/div2.md: the Moebius divide-by-2 (extracted from our layout with Magic) beside a
divide-by-2 made of the kit's sg13g2_dfrbp_1 (its schematic netlist, Q_N to D), in one bench.
python3 sim/div2_report.py PEX_NETLIST SCHEMATIC_NETLIST OUT.md"""
import concurrent.futures as cf
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import divbench  # noqa: E402

pex, sch, out = sys.argv[1:4]
kit = os.path.join(divbench.KIT, "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
CASES = [
    ("jb_mobius_div2, extracted (Magic, coupling C)", pex, "chk_jb_mobius_div2", {}, "QN"),
    ("jb_mobius_div2, hand CDL (no parasitics)", sch, "jb_mobius_div2", {}, "QN"),
    ("kit sg13g2_dfrbp_1, Q_N to D (kit netlist, no parasitics)", kit, "sg13g2_dfrbp_1", {"D": "q_n", "RESET_B": "vdd", "Q": "q"}, "Q_N"),
]
CORNERS = [("mos_tt", 27), ("mos_ss", 125)]


def one(args):
    (label, net, sub, conn, o), (corner, temp) = args
    f = divbench.fmax(net, sub, conn, 2, 0.5e9, 20e9, corner=corner, temp=temp, out=o)
    if f is None:
        return label, corner, temp, None, None, None
    _, _, pw = divbench.run_point(net, sub, conn, f, 2, corner=corner, temp=temp, out=o)
    _, _, p2 = divbench.run_point(net, sub, conn, 2e9, 2, corner=corner, temp=temp, out=o)
    return label, corner, temp, f, pw, p2


jobs = [(c, k) for c in CASES for k in CORNERS]
with cf.ProcessPoolExecutor(max_workers=min(4, os.cpu_count() or 2)) as ex:
    res = list(ex.map(one, jobs))
lines = ["# Divide-by-2: our Moebius cell beside the kit's flip-flop", "",
         "Sine clock 0.6 V +- 0.6 V, 1.2 V supply, 2 fF on the output; a point passes when 20+ output periods",
         "are exactly 2 input periods (1 %) with under 5 % spread. fmax by bisection (7 steps) from 0.5 to 20 GHz.",
         "Supply power only: the clock source's power is not included. VBN = 0 V (no body bias).", "",
         "| circuit | corner | fmax GHz | power at fmax uW | GHz/mW | power at 2 GHz uW |", "|---|---|---|---|---|---|"]
for label, corner, temp, f, pw, p2 in res:
    if f is None:
        lines.append(f"| {label} | {corner} {temp:g} C | does not divide | | | |")
    else:
        lines.append(f"| {label} | {corner} {temp:g} C | {f / 1e9:.2f} | {pw * 1e6:.1f} | {f / 1e9 / (pw * 1e3):.1f} | {p2 * 1e6:.1f} |")
lines += ["", "Paper (0.13 um, measured, ETSPC prescaler in divide-by-2): 17.1 GHz, 471 uW, 36.3 GHz/mW.",
          "Our figure is a simulation of a plain TSPC divide-by-2 cell, not yet the paper's prescaler."]
open(out, "w").write("\n".join(lines) + "\n")
print("\n".join(lines))
