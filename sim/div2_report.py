"""reports/div2.md: the Moebius divide-by-2 (extracted from our layout with Magic) beside a
divide-by-2 made of the kit's sg13g2_dfrbp_1 (its schematic netlist, Q_N to D), in the band
method of sim/prescaler.py with the inverter load.
python3 sim/div2_report.py PEX_NETLIST SCHEMATIC_NETLIST OUT.md [--jobs N]"""
import argparse
import concurrent.futures as cf
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import prescaler as ps  # noqa: E402
from corners import label as corner_label  # noqa: E402

CORNERS = [("tt", 27), ("ss", 125)]    # sim/corners.py: TT 1.20 V, SS 1.08 V
RANGE = (0.5e9, 8e9)


def cases(pex, sch):
    """(label, netlist, subckt, conn): the observed output is node q."""
    kit = ps.KIT_CELLS
    return [("jb_mobius_div2, extracted (Magic, coupling C)", pex, "chk_jb_mobius_div2", (("QN", "q"),)),
            ("jb_mobius_div2, hand CDL (no parasitics)", sch, "jb_mobius_div2", (("QN", "q"),)),
            ("kit sg13g2_dfrbp_1, Q_N to D (kit netlist, no parasitics)", kit, "sg13g2_dfrbp_1",
             (("D", "q"), ("Q_N", "q"), ("Q", "qx"), ("RESET_B", "vdd")))]


def point(job):
    net, sub, conn, corner, temp, f = job
    r = ps.bench(net, sub, f, ps.mode_offset(2, corner), 2, corner=corner, temp=temp, conn=dict(conn), loads=("inv",))
    r.pop("stdout")
    return job, r


BENCH_POINT = ("tt", 27, 2e9)   # the deck the report shows (its last section): the extracted row, TT 27 C, 2 GHz


def bench_lines(pex):
    """The last section of reports/div2.md: every line of the deck of one point of the row
    'jb_mobius_div2, extracted' (BENCH_POINT), built by `ps.bench_deck` as `point` runs it."""
    label, net, sub, conn = cases(pex, None)[0]
    c, t, f = BENCH_POINT
    deck = ps.bench_deck(net, sub, f, ps.mode_offset(2, c), 2, corner=c, temp=t, conn=dict(conn), loads=("inv",))
    return ps.divbench.bench_section(
        "Bench: the decks of one point",
        f"Every line of the deck ngspice runs for the row '{label}', the netlists' folders left out. The other rows "
        "differ in the XDUT1 line and its netlist (the hand CDL; the kit's sg13g2_dfrbp_1 with D and Q_N on q, Q on "
        "qx, RESET_B on VDD); the other points in the frequency (VCK, .tran, the meas windows); SS in the corner's models, "
        "temperature, supply and offset (VOFF).",
        [(f"{corner_label(c, t)}, {f / 1e9:g} GHz (the run of the power at {f / 1e9:g} GHz):", deck)])


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("pex"); ap.add_argument("sch"); ap.add_argument("out")
    ap.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    a = ap.parse_args()
    C = cases(a.pex, a.sch)
    ex = cf.ProcessPoolExecutor(max_workers=a.jobs)

    def run_batch(pts):
        return {(j[:5], j[5]): r for j, r in ex.map(point, [k + (f,) for k, f in pts])}
    keys = [(net, sub, conn, c, t) for _, net, sub, conn in C for c, t in CORNERS]
    bands, res = ps.bands(keys, run_batch, *RANGE, criteria=("inv",))
    p2 = {k: r for k, r in ex.map(point, [k + (2e9,) for k in keys])}
    ex.shutdown()
    lines = ["# Divide-by-2: our Moebius cell beside the kit's flip-flop", "",
             "Band method of `sim/prescaler.py`: sine clock of 0.6 V amplitude on VDD/2 (0.60 V at 1.20 V, 0.54 V at "
             "1.08 V), the corner's supply (`sim/corners.py`: TT 1.20 V 27 C, SS 1.08 V 125 C). " + ps.judgment_text() + " " + ps.band_text(*RANGE) + " "
             "Supply power of the cell and the load inverter; the clock source's power is not included. "
             "VBN = 0 V (no body bias).", "",
             "| circuit | corner | fmin GHz | fmax GHz | power at fmax uW | GHz/mW | power at 2 GHz uW |",
             "|---|---|---|---|---|---|---|"]
    for label, net, sub, conn in C:
        for c, t in CORNERS:
            k = (net, sub, conn, c, t)
            b = bands[(k, "inv")]
            x2 = p2[k + (2e9,)]
            at2 = f"{x2['power'] * 1e6:.1f}" + ("" if x2["inv"] else " (does not divide)")
            if b is None:
                lines.append(f"| {label} | {corner_label(c, t)} | does not divide | | | | {at2} |")
                continue
            pw = res[(k, b[1])]["power"]
            lines.append(f"| {label} | {corner_label(c, t)} | {b[0] / 1e9:.2f}{'*' if b.lo_open else ''} | "
                         f"{b[1] / 1e9:.2f}{'*' if b.hi_open else ''} | {pw * 1e6:.1f} | "
                         f"{b[1] / 1e9 / (pw * 1e3):.1f} | {at2} |")
    lines += ["", "Paper (0.13 um, measured, ETSPC prescaler in divide-by-2): 17.1 GHz, 471 uW, 36.3 GHz/mW.",
              "Our figure is a simulation of a plain TSPC divide-by-2 cell; the paper's prescaler is jb_prescaler23 "
              "(`reports/prescaler23.md`).", ""] + bench_lines(a.pex) + ["Regenerate with `make div2`."]
    open(a.out, "w").write("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    sys.exit(ps.divbench.guard("div2_report", main))
