"""reports/rowcells.md: our INV/BUF (extracted with Magic from the sign-off wrappers) beside
the kit's cells of the same drive (kit netlists): delay at a stated load and input slew,
leakage, area. python3 sim/rowcells_compare.py SIGNOFF_DIR OUT.md"""
import concurrent.futures as cf
import os
import re
import shutil
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import divbench  # noqa: E402

KITSP = os.path.join(divbench.KIT, "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
KITLEF = os.path.join(divbench.KIT, "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")
OURLEF = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "lib", "jetbias.lef")
# (ours, kit, output pin, other pins of ours, other pins of the kit's): the switching input is
# A (A1 for the AOI21, with A2 high and B low so that Y = NOT A1)
AOI_OURS, AOI_KIT = {"A1": "a", "A2": "vdd", "B": "0"}, {"A1": "a", "A2": "vdd", "B1": "0"}
PAIRS = [("jb_inv_x1", "sg13g2_inv_1", "Y", {}, {}), ("jb_inv_x2", "sg13g2_inv_2", "Y", {}, {}),
         ("jb_inv_x4", "sg13g2_inv_4", "Y", {}, {}), ("jb_buf_x2", "sg13g2_buf_2", "X", {}, {}),
         ("jb_buf_x8", "sg13g2_buf_8", "X", {}, {}), ("jb_aoi21_x1", "sg13g2_a21oi_1", "Y", AOI_OURS, AOI_KIT)]
LOAD, SLEW = "10f", 50e-12


def sizes(path):
    return {m: float(w) * float(h) for m, w, h in re.findall(r"MACRO (\S+).*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", open(path).read(), re.S)}


def measure(netlist, sub, outpin, other=None):
    deck = deck_of(netlist, sub, outpin, other)
    d = tempfile.mkdtemp(prefix="rowcmp-")
    divbench.spiceinit(d)
    what = f"delay and leakage of {sub} ({os.path.basename(netlist)})"
    try:
        p = divbench.run_ngspice(d, deck, what)
    finally:
        shutil.rmtree(d, ignore_errors=True)

    def g(k):
        m = re.search(rf"^{k}\s*=\s*([-\d.eE+]+)", p.stdout, re.M)
        if not m:
            raise divbench.SimulationError(f"{what}: ngspice printed no {k} (its meas failed)")
        return float(m.group(1))
    return g("tr"), g("tf"), (abs(g("i0")) + abs(g("i1"))) / 2 * 1.2


def deck_of(netlist, sub, outpin, other=None):
    """The deck of measure: a 0-100 % ramp of SLEW / 0.8 (SLEW between 10 and 90 %) on A, LOAD on
    the output; delays at VDD/2, leakage as the mean supply current in a window with A low and one
    with A high."""
    pins = divbench.subckt_pins(netlist, sub)
    nodes = {"VDD": "vdd", "VSS": "0", "SUB": "0", "VBN": "0", "VNW": "vdd", "A": "a", outpin: "y", **(other or {})}
    inst = " ".join(nodes.get(p, p.lower()) for p in pins)
    tr = SLEW / 0.8
    return f"""* delay and leakage
.lib cornerMOSlv.lib mos_tt
.temp 27
.include {os.path.abspath(netlist)}
VDD vdd 0 1.2
VA a 0 PULSE(0 1.2 1n {tr} {tr} 2n 4n)
X1 {inst} {sub}
CL y 0 {LOAD}
.tran 1p 9n
.control
run
meas tran tr trig v(a) val=0.6 rise=1 targ v(y) val=0.6 cross=1
meas tran tf trig v(a) val=0.6 fall=1 targ v(y) val=0.6 cross=2
meas tran i0 avg i(VDD) from=0.2n to=0.9n
meas tran i1 avg i(VDD) from=2.5n to=2.9n
.endc
.end
"""


def extracted(ours, signoff):
    top = f"chk_{ours}"
    return divbench.extract(os.path.join(signoff, ours, top + ".gds"), top, os.path.join(signoff, ours, "pex")), top


def job(args):
    pair, signoff = args
    ours, kit, o, oo, ok = pair
    net, top = extracted(ours, signoff)
    return pair, measure(net, top, o, oo), measure(KITSP, kit, o, ok)


def bench_lines(signoff):
    """The last section: the decks of the first pair (ours extracted, the kit's schematic)."""
    ours, kit, o, oo, ok = PAIRS[0]
    net, top = extracted(ours, signoff)
    return divbench.bench_section("Bench: the decks of one point", f"{ours} and {kit}; the other rows differ in the "
                                  "cell (X1) and its netlist only, the AOI21's other inputs tied as stated above.",
                                  [(f"{ours}:", deck_of(net, top, o, oo)), (f"{kit}:", deck_of(KITSP, kit, o, ok))])


def main():
    signoff, out = sys.argv[1:3]
    with cf.ProcessPoolExecutor(max_workers=min(3, len(os.sched_getaffinity(0)))) as ex:
        res = list(ex.map(job, [(p, signoff) for p in PAIRS]))
    so, sk = sizes(OURLEF), sizes(KITLEF)
    lines = ["# Row cells beside the kit's", "",
             f"TT, 27 C, 1.2 V; input slew {SLEW * 1e12:.0f} ps (10-90 %), load {LOAD}F; delay 50 %-50 %, the mean of rise and fall.",
             "Ours extracted with Magic from the sign-off row (coupling caps, the row's taps and endcaps included);",
             "the kit's from its schematic netlist (no parasitics), so the comparison favours the kit.",
             "Leakage: supply power with the input held low and high, averaged. Bodies: VBN = 0 V, VNW = VDD.",
             "AOI21: A1 switches with A2 high and B low (Y = NOT A1). No leakage figure: 1.4 ns after Y falls its",
             "inner pull-up node is still charging (tens of nA in ours and the kit's), which this bench cannot tell from leakage.", "",
             "| ours | delay ps | leakage nW | area um2 | kit | delay ps | leakage nW | area um2 |", "|---|---|---|---|---|---|---|---|"]
    for (ours, kit, _, oo, _), (tr, tf, lk), (ktr, ktf, klk) in res:
        # a stacked cell's inner node is still settling 1.4 ns after its output falls: what the window
        # reads is that node charging (tens of nA, ours and the kit's alike), not leakage
        lk_s, klk_s = ("-", "-") if oo else (f"{lk * 1e9:.2f}", f"{klk * 1e9:.2f}")
        lines.append(f"| {ours} | {(tr + tf) / 2 * 1e12:.1f} | {lk_s} | {so[ours]:.2f} | {kit} | "
                     f"{(ktr + ktf) / 2 * 1e12:.1f} | {klk_s} | {sk[kit]:.2f} |")
    lines += [""] + bench_lines(signoff)
    open(out, "w").write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(divbench.guard("rowcells_compare", main))
