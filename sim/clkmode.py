"""jb_clkmode (clock-offset mode cell) on its extracted netlist: the stated DC test over
corners and temperatures, the high-pass corner, and a transient with the extracted prescaler
whose division ratio must follow MODE.

The extracted netlist is the kit LVS deck's (`run_lvs.py` writes CELL_extracted.cir with the
devices it recognised, their w/l, and the nets as drawn); the devices are the kit's rppd,
cap_cmim and sg13_lv_nmos subcircuits (`cornerRES.lib`, `cornerCAP.lib`, `cornerMOSlv.lib`).

  python3 sim/clkmode.py dc EXTRACTED.cir [--report OUT.md]
  python3 sim/clkmode.py tran EXTRACTED.cir PRESCALER_PEX PRESCALER_SUBCKT [--ghz 10]
"""
import argparse
import os
import re
import shutil
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import prescaler as ps  # noqa: E402
import divbench  # noqa: E402

VDD = 1.2
TARGET = {0: 0.60, 1: 0.40}
# The stated tolerance of the DC test: each mode's CKP level within 15 mV of its target at
# every corner and temperature below. The /3 window of the prescaler is 0.05-0.10 V wide
# at 8 GHz (reports/prescaler23.md); 15 mV keeps the level inside it with room for the clock.
TOL = 0.015
# process corners: MOS, resistor and capacitor libraries taken together
CORNERS = {"tt": ("mos_tt", "res_typ", "cap_typ"), "ss": ("mos_ss", "res_wcs", "cap_wcs"),
           "ff": ("mos_ff", "res_bcs", "cap_bcs")}
TEMPS = (-40, 27, 125, 150)


def to_ngspice(cir, out):
    """KLayout's extracted netlist -> ngspice: devices become subcircuit calls (the kit's models
    are subcircuits), '$' and '\\' leave the names, parameters ngspice's subcircuits do not take
    (cap_cmim A/P) are dropped."""
    lines = []
    for raw in open(cir).read().replace("\n+", " ").splitlines():
        line = raw.replace("\\$", "n").replace("$", "")
        w = line.split()
        if not w or line.startswith("*"):
            continue
        if w[0][0] in "MRC" and not w[0].upper().startswith(".") and len(w) > 3:
            line = "X" + line
            line = re.sub(r"\s+(A|P)=\S+", "", line) if "cap_cmim" in line else line
        elif w[0].upper() == ".ENDS":
            line = ".ENDS"
        lines.append(line)
    open(out, "w").write("\n".join(lines) + "\n")
    return out


def run_deck(deck, what, files=()):
    """Run a deck (`what` names it in errors): ({printed or measured name: value}, {file: rows}).
    A run ngspice aborted or exited nonzero on, or a waveform short of the .tran stop time, is a
    divbench.SimulationError (divbench.run_ngspice, read_wave); so is a run that printed nothing."""
    d = tempfile.mkdtemp(prefix="clkmode-")
    try:
        divbench.spiceinit(d)
        p = divbench.run_ngspice(d, deck, what)
        out = {}
        for k, v in re.findall(r"^([\w()]+)\s*=\s*([-\d.eE+]+)", p.stdout, re.M):
            out[k.lower()] = float(v)
        waves = {f: divbench.read_wave(d, f, what, divbench.tran_stop(deck), p) for f in files}
    finally:
        shutil.rmtree(d, ignore_errors=True)
    if not out and not waves:
        raise divbench.SimulationError(f"{what}: ngspice printed no value")
    return out, waves


def libs(corner):
    m, r, c = CORNERS[corner]
    return f".lib cornerMOSlv.lib {m}\n.lib cornerRES.lib {r}\n.lib cornerCAP.lib {c}\n"


def dc_point(net, corner, temp, mode):
    """Operating point: CKP level, VDD current."""
    deck = dc_deck(net, corner, temp, mode)
    out, _ = run_deck(deck, f"jb_clkmode DC {corner} {temp} C MODE {mode}")
    return out.get("v(ckp)", out.get("ckp")), abs(out.get("i(vdd)", float("nan")))


def dc_deck(net, corner, temp, mode):
    """The deck of `dc_point`: the cell on VDD, MODE a DC level, CKIN at 0 V, nothing on CKP."""
    return f"""* jb_clkmode DC
{libs(corner)}.temp {temp}
.include {os.path.abspath(net)}
VDD vdd 0 {VDD}
VMODE mode 0 {VDD if mode else 0}
VIN ckin 0 0
{dut(net)}
.control
op
print v(ckp) i(VDD)
.endc
.end
"""


def dut(net, ckp="ckp"):
    """The instance line in the extracted netlist's pin order (KLayout orders pins as it likes)."""
    pins = ps.subckt_pins(net, "jb_clkmode")
    m = {"VSS": "0", "CKP": ckp, "CKIN": "ckin", "MODE": "mode", "VDD": "vdd"}
    return "XDUT " + " ".join(m[p.upper()] for p in pins) + " jb_clkmode"


def dc_test(net, corners=tuple(CORNERS), temps=TEMPS):
    """Rows (corner, temp, mode, level, error, current) and whether all are within TOL."""
    rows, ok = [], True
    for c in corners:
        for t in temps:
            for mode in (0, 1):
                v, i = dc_point(net, c, t, mode)
                err = None if v is None else v - TARGET[mode]
                good = err is not None and abs(err) <= TOL
                ok &= good
                rows.append((c, t, mode, v, err, i, good))
    return rows, ok


def largest_error(rows):
    """The DC test's largest error: the largest |CKP level - target| (V) of its rows."""
    return max(abs(r[4]) for r in rows)


def highpass(net, corner="tt", temp=27, cload=10e-15):
    """-3 dB frequency of CKP/CKIN with `cload` on CKP (the prescaler's clock input is a few fF)."""
    out, _ = run_deck(ac_deck(net, corner, temp, cload), f"jb_clkmode AC {corner} {temp} C")
    return out.get("f3db"), out.get("gmax"), out.get("g1g")


def ac_deck(net, corner="tt", temp=27, cload=10e-15):
    """The deck of `highpass`: MODE 0, CKIN an AC source, `cload` on CKP (CL)."""
    return f"""* jb_clkmode AC
{libs(corner)}.temp {temp}
.include {os.path.abspath(net)}
VDD vdd 0 {VDD}
VMODE mode 0 0
VIN ckin 0 DC 0 AC 1
{dut(net)}
CL ckp 0 {cload}
.control
ac dec 40 1e5 1e11
let g = db(v(ckp))
meas ac gmax max g
let g3 = gmax - 3
meas ac f3db when g=g3 cross=1
meas ac g1g find g at=1e9
.endc
.end
"""


SEGMENTS = ((0, 80), (1, 200), (0, 200))   # the driving run's MODE per segment: (mode, input periods)


def tran(net, pex, sub, f, amp=0.6, corner="tt", temp=27, segments=SEGMENTS, settle=120):
    """The mode cell driving the extracted prescaler: a sine CKIN around 0 V, MODE stepped per
    segment; returns [(mode, measured ratio or None, output periods)] per segment. The first
    `settle` input periods after a change are not counted: CKP's DC level follows VB through
    RB and the coupling capacitor (time constant 2.1 ns for MODE 0 -> 1 and 2.5 ns for 1 -> 0 at
    TT 27 C, the cell alone: tests/verify/cellreports.py; 120 periods at 10 GHz are about 5 of them)."""
    T = 1.0 / f
    deck = tran_deck(net, pex, sub, f, amp, corner, temp, segments)
    _, waves = run_deck(deck, f"jb_clkmode driving {sub} {f / 1e9:g} GHz {corner} {temp} C", files=("w.txt",))
    return tran_ratios(waves["w.txt"], T, segments, settle)


# fF on the output of the inverter that loads the prescaler's Q in the driving deck (CLQ)
LOAD_OUT_FF = 2


def tran_deck(net, pex, sub, f, amp=0.6, corner="tt", temp=27, segments=SEGMENTS):
    """The deck of `tran`: CKIN a sine around 0 V, MODE a PWL stepping per segment (each change a
    ramp over the last quarter period before it), the cell's CKP clocking the prescaler (XPS,
    VBN 0 V, VNW = VDD), whose Q drives one kit sg13g2_inv_1 (XLOAD) with LOAD_OUT_FF on that
    inverter's output (CLQ)."""
    T = 1.0 / f
    n = sum(k for _, k in segments)
    pwl, t0 = ["0 " + str(VDD * segments[0][0])], 0.0
    for (m0, k), (m1, _) in zip(segments, segments[1:]):
        t0 += k * T
        pwl += [f"{t0 - T / 4:.6e} {VDD * m0}", f"{t0:.6e} {VDD * m1}"]
    m = {"VSS": "0", "SUB": "0", "VDD": "vdd", "VBN": "0", "VNW": "vdd", "CK": "ckp", "Q": "q"}
    xps = "XPS " + " ".join(m.get(p.upper(), p.lower()) for p in ps.subckt_pins(pex, sub)) + " " + sub
    return f"""* jb_clkmode + prescaler
{libs(corner)}.temp {temp}
.include {os.path.abspath(net)}
.include {os.path.abspath(pex)}
.include {ps.KIT_CELLS}
VDD vdd 0 {VDD}
VMODE mode 0 PWL({' '.join(pwl)})
VIN ckin 0 SIN(0 {amp} {f})
{dut(net)}
{xps}
XLOAD qb q vdd 0 sg13g2_inv_1
CLQ qb 0 {LOAD_OUT_FF}f
.tran {T / 50} {n * T}
.control
run
wrdata w.txt v(qb) v(ckp)
.endc
.end
"""


def tran_ratios(w, T, segments, settle):
    """[(mode, measured ratio or None, output periods)] per segment from the driving run's
    waveform rows (t, qb, ckp)."""
    t = [r[0] for r in w]
    qb = [r[1] for r in w]
    falls = [t[i] for i in range(1, len(qb)) if qb[i - 1] > VDD / 2 >= qb[i]]   # Q rises
    res, start = [], 0.0
    for mode, k in segments:
        lo, hi = start + min(settle, k // 2) * T, start + k * T
        e = [x for x in falls if lo <= x < hi]
        per = [b - a for a, b in zip(e, e[1:])]
        r = None
        if len(per) >= 5:
            mean = (e[-1] - e[0]) / len(per) / T
            if abs(mean - round(mean)) < 0.01 * round(mean) and divbench.period_spread(per) < 0.05:
                r = round(mean)
        res.append((mode, r, len(per)))
        start += k * T
    return res


BENCH_POINT = ("tt", 27, 10e9)   # the decks the report shows (its last section): corner, C, driving frequency


def bench_lines(net, pex, sub):
    """The last section of reports/clkmode.md: every line of the decks of one point of each run
    (BENCH_POINT), built by the deck functions the report's runs use: `dc_deck` (MODE 1),
    `ac_deck` and `tran_deck`."""
    c, t, f = BENCH_POINT
    where = f"{c.upper()} {t} C"
    return divbench.bench_section(
        "Bench: the decks of one point",
        "Every line of each deck ngspice runs, the netlists' folders left out (clkmode.sp: the kit LVS deck's "
        "extraction as ngspice reads it). The other rows differ in the corner's three model sections (.lib), the "
        "temperature (.temp), MODE's level (VMODE) and, for the driving runs, the frequency (VIN, the PWL's times, "
        ".tran); VDD is 1.2 V at every corner.",
        [(f"The DC test ({where}, MODE 1):", dc_deck(net, c, t, 1)),
         (f"The high-pass corner ({where}, 10 fF on CKP):", ac_deck(net, c, t)),
         (f"Driving the extracted prescaler ({where}, {f / 1e9:g} GHz; {LOAD_OUT_FF} fF on the load inverter's "
          "output, CLQ):", tran_deck(net, pex, sub, f, corner=c, temp=t))])


def report(net, pex, sub, out):
    rows, ok = dc_test(net)
    L = ["# jb_clkmode: clock-offset mode cell, extracted", "",
         "CKIN is coupled into CKP by a cap_cmim (10 x 10 um); CKP takes its DC level through RB from VB, set by "
         "RT (VDD-VB), RD (VB-VSS) and RX (VB-switch) with MODE on the NMOS switch; all rppd w = 0.5 um, l = 20 um "
         "(`cells/jb_clkmode/jb_clkmode.cdl`). Netlist: the kit LVS deck's extraction of our layout (devices "
         "and their w/l as drawn; no wire parasitics). Models: `cornerMOSlv.lib`, `cornerRES.lib`, "
         "`cornerCAP.lib` (TT = mos_tt/res_typ/cap_typ, SS = mos_ss/res_wcs/cap_wcs, FF = mos_ff/res_bcs/cap_bcs). "
         "VDD = 1.2 V.", "",
         f"## DC test: CKP level within {TOL * 1e3:.0f} mV of 0.60 V (MODE 0) and 0.40 V (MODE 1)", "",
         "| corner | T C | MODE | CKP V | error mV | VDD current uA | within |", "|---|---|---|---|---|---|---|"]
    for c, t, mode, v, err, i, good in rows:
        L.append(f"| {c.upper()} | {t} | {mode} | {v:.4f} | {err * 1e3:+.1f} | {i * 1e6:.1f} | {'yes' if good else 'NO'} |")
    L += ["", f"DC test {'PASS' if ok else 'FAIL'}: {sum(r[6] for r in rows)} of {len(rows)} within {TOL * 1e3:.0f} mV; "
          f"largest error {largest_error(rows) * 1e3:.1f} mV. The divider is ratiometric (equal rppd), so resistor corners "
          "cancel; what remains is the switch's on-resistance in series with RX. The levels scale with VDD.", ""]
    f3, gmax, g1 = highpass(net)
    L += ["## High-pass corner", "", f"CKP/CKIN with 10 fF on CKP (TT 27 C): -3 dB at {f3 / 1e6:.0f} MHz; "
          f"in-band gain {gmax:.2f} dB (the coupling capacitor against the load), {g1:.2f} dB at 1 GHz.", "",
          "## Driving the extracted prescaler", "",
          "CKIN: ideal sine around 0 V, 0.6 V amplitude; MODE 0 for 80 input periods, 1 for 200, 0 for 200; the "
          "first 120 periods after a change, and at most half of any segment, are not counted (40 of the first segment, "
          "100 of the others; CKP follows VB with a time constant of about 2.3 ns). "
          "Ratio counted on the load inverter (exact to 1 %, spread under 5 %). A ratio is the mean period between the "
          "falls of the load inverter's output through VDD/2 (Q's rises), over at least 5 periods. The prescaler's Q "
          "drives one kit "
          f"sg13g2_inv_1 with {LOAD_OUT_FF} fF on that inverter's output (CLQ); VBN = 0 V, VNW = VDD.", "",
          "| input | corner | MODE 0 | MODE 1 | MODE 0 |", "|---|---|---|---|---|"]
    for f in (8e9, 10e9, 12e9):
        for c, t in (("tt", 27), ("ss", 125)):
            res = tran(net, pex, sub, f, corner=c, temp=t)
            L.append(f"| {f / 1e9:g} GHz | {c.upper()} {t} C | " + " | ".join(
                f"/{r} ({n} periods)" if r else f"no exact ratio ({n} periods)" for _, r, n in res) + " |")
    L += [""] + bench_lines(net, pex, sub) + ["Regenerate with `make modecell`."]
    open(out, "w").write("\n".join(L) + "\n")
    print("\n".join(L))
    return 0 if ok else 1


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sp = ap.add_subparsers(dest="cmd", required=True)
    p = sp.add_parser("dc"); p.add_argument("cir"); p.add_argument("--report")
    p = sp.add_parser("report"); p.add_argument("cir"); p.add_argument("pex"); p.add_argument("subckt"); p.add_argument("out")
    p = sp.add_parser("tran"); p.add_argument("cir"); p.add_argument("pex"); p.add_argument("subckt")
    p.add_argument("--ghz", type=float, default=10); p.add_argument("--amp", type=float, default=0.6)
    p.add_argument("--corner", default="tt"); p.add_argument("--temp", type=float, default=27)
    a = ap.parse_args()
    net = to_ngspice(a.cir, os.path.join(tempfile.mkdtemp(prefix="clkmode-net-"), "clkmode.sp"))
    if a.cmd == "dc":
        rows, ok = dc_test(net)
        L = ["| corner | T C | MODE | CKP V | error mV | VDD current uA | within 15 mV |", "|---|---|---|---|---|---|---|"]
        for c, t, mode, v, err, i, good in rows:
            L.append(f"| {c.upper()} | {t} | {mode} | {v:.4f} | {err * 1e3:+.1f} | {i * 1e6:.1f} | {'yes' if good else 'NO'} |")
        print("\n".join(L))
        print(f"dc test: {'PASS' if ok else 'FAIL'} ({sum(r[6] for r in rows)} of {len(rows)} within {TOL * 1e3:.0f} mV)")
        return 0 if ok else 1
    if a.cmd == "report":
        return report(net, a.pex, a.subckt, a.out)
    res = tran(net, a.pex, a.subckt, a.ghz * 1e9, amp=a.amp, corner=a.corner, temp=a.temp)
    for mode, r, n in res:
        print(f"MODE {mode}: ratio {r if r else '-'} over {n} output periods")
    return 0 if all(r == (3 if m else 2) for m, r, _ in res) else 1


if __name__ == "__main__":
    sys.exit(divbench.guard("clkmode", main))
