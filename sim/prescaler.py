"""Prescaler bench: the divide-by-2/3 (mode by the clock's DC offset) on an extracted or
schematic netlist, with the kit's models, in ngspice.

One bench for every divider we compare: a sine clock (offset and amplitude are parameters,
reported with every figure), the corner's supply (sim/corners.py: TT 1.20 V, SS 1.08 V, FF 1.32 V),
VBN and VNW as stated.

The judgment (`judge`, stated here once and used by every band, map and walk): a point passes when,
after BAND_SETTLE input periods, each of COUNT output periods lasts N input periods within PERIOD_TOL
(1 %), judged
  - on Q itself with hysteresis HYST: Q is low below 0.25 VDD and high above 0.75 VDD and a level
    in between is no transition (a digital output resting at mid-rail is not a logic level), and
  - through the load: the output of one kit sg13g2_inv_1 on Q (no added capacitance), which must
    swing past 0.1 VDD and 0.9 VDD in every output period (SWING; its falls counted at 0.1 VDD);
  - and, with the chain load, on the Q of a second cell whose Q drives the clock input of a
    further jb_prescaler23 (the next stage jb_div45 presents), with hysteresis HYST.
Each point is also judged the looser way LOOSE (0.3/0.7 VDD hysteresis, periods within 5 %, the
load's output at VDD/2): reports show how far an edge moves between the two. Q's lowest high
level and highest low level over the counted cycles come on request (`q_levels`).
The clock's DC offset of each mode is a fixed fraction of the supply (`mode_offset`), as jb_clkmode
sets it with a resistor divider: 0.60 / 0.40 V at 1.20 V, 0.54 / 0.36 V at 1.08 V.
A band is the longest run of passing points on the 0.05 GHz grid: a 0.25 GHz grid finds the
passing runs, then every 0.05 GHz point from one grid step below each run to one grid step above
it is checked, so a band has no failing point inside; other passing runs are islands. Power: the
supply of the cell and its inverter load, as the paper counts its first buffer; the clock
source's power is not included.

A run that ngspice aborts or cuts short (a nonzero exit, "Timestep too small", "simulation(s)
aborted", a waveform that ends before the .tran stop time) is a divbench.SimulationError naming the
point and the cause (`run_waves`): never a point that fails to divide, and no power or level is taken
from it; `point_cache` stores no such run.

The older judgment (`ratio_of`: through the inverter with 2 fF at VDD/2, 20 settling periods,
mean within 1 %) remains only where a test reads one simulation's ratio beside its edge-by-edge
model comparison (the reference divider in tests/test_block.py). The Monte Carlo (sim/mc.py)
uses `bench` with the inverter load.

  python3 sim/prescaler.py point NETLIST SUBCKT GHZ --offset V [--amp V] [--corner tt] [--temp 27]
  python3 sim/prescaler.py compare NETLIST SUBCKT OUTDIR      ngspice vs the Verilog model, edge by edge
"""
import argparse
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import divbench  # noqa: E402
from corners import CORNERS as CORNER_TABLE, corner as corner_row  # noqa: E402
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
KIT_CELLS = os.path.join(KIT, "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
CORNERS = {k: c.mos for k, c in CORNER_TABLE.items()}
VDD = CORNER_TABLE["tt"].vdd    # the typical supply (a bench at another corner takes the corner's)
SETTLE = 20          # input periods before counting (the older judgment, ratio_of)
MIN_OUT = 20         # output periods counted at least (ratio_of)
MAX_RATIO = 9
# the judgment
BAND_SETTLE = 100    # input periods before counting; the report shows the edges with twice as many
COUNT = 40           # output periods counted, each one judged
HYST = (0.25, 0.75)  # Q low below 0.25 VDD, high above 0.75 VDD
PERIOD_TOL = 0.01    # every counted output period within 1 % of N input periods
SWING = (0.1, 0.9)   # the load's output passes both in every output period
LOOSE = dict(hyst=(0.3, 0.7), tol=0.05)   # the looser judgment reports compare with
COARSE = 0.25e9      # grid that finds the passing runs
FINE = 0.05e9        # band grid: every point inside a band is checked
BENCH_VERSION = 3    # in every cached point's key: a changed judgment never reuses a point (3: a run that
                     # ngspice aborted or cut short is an error, never a cached failing point)
MODE_LEVEL = {2: 0.5, 3: 1 / 3}   # the clock's DC offset per mode, a fraction of VDD (mode_offset)
LOADS = ("inv", "chain")
SIM_OUT_FF = 2       # fF on the load inverter's output in `simulate` (not in `bench`)


def corner_lib(corner):
    return corner_row(corner).mos


def corner_vdd(corner, vdd=None):
    """The supply of a bench: `vdd` when given, else the corner's."""
    return corner_row(corner).vdd if vdd is None else vdd


def subckt_pins(path, name):
    for line in open(path):
        w = line.split()
        if len(w) > 1 and w[0].lower() == ".subckt" and w[1].lower() == name.lower():
            return [x for x in w[2:] if "=" not in x]
    raise ValueError(f"no .subckt {name} in {path}")


def dut_line(netlist, subckt, conn):
    nodes = {"VDD": "vdd", "VSS": "0", "SUB": "0", "VBN": "vbn", "VNW": "vdd", "CK": "ck", "CLK": "ck",
             "Q": "q"}
    nodes.update(conn)
    return "XDUT " + " ".join(nodes.get(p, p.lower()) for p in subckt_pins(netlist, subckt)) + " " + subckt


def simulate(netlist, subckt, f, offset, amp=0.6, corner="tt", temp=27, vbn=0.0, conn=None, out="q", probe="qb",
             periods=None, ratio_hint=3, offset_pwl=None, save_ck=False, vdd=None, extra=""):
    """One transient. Returns dict(t, v, ck, power, T). offset_pwl: list of (time, volts) for a
    clock offset that changes during the run (mode sequence); otherwise the offset is fixed.
    The deck is simulate_deck's."""
    T = 1.0 / f
    vdd = corner_vdd(corner, vdd)
    deck = simulate_deck(netlist, subckt, f, offset, amp=amp, corner=corner, temp=temp, vbn=vbn, conn=conn, out=out,
                         probe=probe, periods=periods, ratio_hint=ratio_hint, offset_pwl=offset_pwl, save_ck=save_ck,
                         vdd=vdd, extra=extra)
    d = tempfile.mkdtemp(prefix="prescaler-")
    divbench.spiceinit(d)
    what = (f"prescaler run {f / 1e9:g} GHz offset {'PWL' if offset_pwl else offset} V amp {amp} V {corner} {temp:g} C "
            f"VBN {vbn} V ({os.path.basename(netlist)} {subckt})")
    p, cols = run_waves(d, deck, what, 1 + save_ck)
    t, v, ck = cols[0], cols[1], (cols[2] if save_ck else [])
    m, mb = measured(p, "iavg", what), measured(p, "ibn", what)
    mc = re.search(r"^ick\s*=\s*([-\d.eE+]+)", p.stdout, re.M)
    return {"t": t, "v": v, "ck": ck, "T": T, "vdd": vdd, "power": abs(m) * vdd, "ibn": mb,
            # effective clock-input capacitance: a sine of amplitude A into C draws a mean
            # |i| of 2 C w A / pi
            "cin": (math.pi * float(mc.group(1)) / (2 * 2 * math.pi * f * amp)) if mc else float("nan")}


def simulate_deck(netlist, subckt, f, offset, amp=0.6, corner="tt", temp=27, vbn=0.0, conn=None, out="q", probe="qb",
                  periods=None, ratio_hint=3, offset_pwl=None, save_ck=False, vdd=None, extra=""):
    """The deck of `simulate`: the cell (XDUT) on the offset sine clock, one kit sg13g2_inv_1 on
    `out` (XLOAD) with SIM_OUT_FF (2 fF) on that inverter's output (CLOAD)."""
    T = 1.0 / f
    vdd = corner_vdd(corner, vdd)
    if periods is None:
        periods = SETTLE + (MIN_OUT + 2) * ratio_hint
    lib = corner_lib(corner)
    if offset_pwl:
        off_src = "VOFF ckoff 0 PWL(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in offset_pwl) + ")"
    else:
        off_src = f"VOFF ckoff 0 {offset}"
    return f"""* prescaler bench point
.lib cornerMOSlv.lib {lib}
.temp {temp}
.include {os.path.abspath(netlist)}
.include {KIT_CELLS}
VDD vdd 0 {vdd}
VBN vbn 0 {vbn}
{off_src}
VCK ck ckoff SIN(0 {amp} {f})
{dut_line(netlist, subckt, conn or {})}
XLOAD qb {out} vdd 0 sg13g2_inv_1
CLOAD qb 0 {SIM_OUT_FF}f
{extra}
.tran {T / 50} {periods * T}
.control
run
meas tran iavg avg i(VDD) from={SETTLE * T} to={periods * T}
meas tran ibn avg i(VBN) from={SETTLE * T} to={periods * T}
let ickabs = abs(i(VCK))
meas tran ick avg ickabs from={SETTLE * T} to={periods * T}
wrdata out.txt v({probe}) {"v(ck)" if save_ck else ""}
.endc
.end
"""


def run_waves(d, deck, what, n, cpus=None):
    """Run `deck` with ngspice in the scratch folder `d` (removed afterwards) and return (finished
    process, [t, v1, .., vn]) from its `wrdata out.txt` (a time and a value column per vector).
    A run that ngspice aborted, that exited nonzero or whose waveform stops short of the .tran stop
    time is a divbench.SimulationError naming `what` (the point) and the cause: never a waveform
    to judge, so never a point that fails to divide (divbench.run_ngspice, read_wave)."""
    try:
        p = divbench.run_ngspice(d, deck, what, cpus)
        rows = divbench.read_wave(d, "out.txt", what, divbench.tran_stop(deck), p)
    finally:
        shutil.rmtree(d, ignore_errors=True)
    if any(len(r) < 2 * n for r in rows):
        raise divbench.SimulationError(f"{what}: ngspice's out.txt has fewer than the {2 * n} columns of {n} vectors")
    return p, [[r[0] for r in rows]] + [[r[2 * k + 1] for r in rows] for k in range(n)]


def measured(p, name, what):
    """The value of ngspice's `meas` result `name` in a finished run; none is an error naming `what`."""
    m = re.search(rf"^{name}\s*=\s*([-\d.eE+]+)", p.stdout, re.M)
    if not m:
        raise divbench.SimulationError(f"{what}: ngspice printed no {name} (its meas failed)")
    return float(m.group(1))


def rises(t, v, level, after=0.0):
    return [t[i] for i in range(1, len(v)) if v[i - 1] < level <= v[i] and t[i] > after]


def ratio_of(sim):
    """The exact division ratio (int) or None, and the period spread."""
    T = sim["T"]
    r = rises(sim["t"], sim["v"], sim["vdd"] / 2, SETTLE * T)
    if len(r) < 3:
        return None, None
    per = [b - a for a, b in zip(r, r[1:])]
    mean = (r[-1] - r[0]) / (len(r) - 1) / T
    spread = divbench.period_spread(per)
    n = round(mean)
    ok = 2 <= n <= MAX_RATIO and abs(mean - n) < 0.01 * n and spread < 0.05 and len(per) >= MIN_OUT
    return (n if ok else None), spread


def point(netlist, subckt, f, offset, ratio_hint=3, **kw):
    """(ratio or None, supply power W, VBN current A) by the band method's judgment with the
    inverter load: the ratio when Q (with hysteresis) and the inverter's output agree. The run is
    long enough to count COUNT periods of ratio_hint (default 3: either ratio is seen)."""
    r = bench(netlist, subckt, f, offset, ratio_hint, loads=("inv",), **kw)
    return (r["q"] if r["q"] == r["y"] else None), r["power"], r["ibn"]


def divides(netlist, subckt, f, offset, want, **kw):
    n, pw, _ = point(netlist, subckt, f, offset, ratio_hint=want, **kw)
    return n == want, pw


# ---------------------------------------------------------------- the band method

def hyst_rises(t, v, lo, hi, after):
    """Low-to-high transitions of v with hysteresis (below lo, then above hi), at the time v
    crosses hi, after `after`."""
    out, low = [], False
    for i in range(1, len(v)):
        if v[i] <= lo:
            low = True
        elif low and v[i] >= hi:
            low = False
            if t[i] > after:
                x = t[i - 1] + (hi - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1])
                out.append(x)
    return out


def hyst_falls(t, v, lo, hi, after):
    """High-to-low transitions of v with hysteresis (above hi, then below lo), at the time v
    crosses lo, after `after`."""
    out, high = [], False
    for i in range(1, len(v)):
        if v[i] >= hi:
            high = True
        elif high and v[i] <= lo:
            high = False
            if t[i] > after:
                out.append(t[i - 1] + (lo - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1]))
    return out


def level_falls(t, v, level, after):
    return [t[i] for i in range(1, len(v)) if v[i - 1] > level >= v[i] and t[i] > after]


def ratio_from(edges, T, count=COUNT, tol=PERIOD_TOL):
    """N when each of the first `count` periods between `edges` lasts N input periods within
    `tol`, else None."""
    per = [(b - a) / T for a, b in zip(edges, edges[1:])][:count]
    if len(per) < count:
        return None
    n = round(per[0])
    if not 1 <= n <= MAX_RATIO:
        return None
    return n if all(abs(p - n) <= tol * n for p in per) else None


def judge(t, q, y, T, vdd, settle=BAND_SETTLE, hyst=HYST, tol=PERIOD_TOL, swing=SWING):
    """(ratio on Q with hysteresis, ratio through the load inverter) after `settle` periods.
    The load's output is counted where it falls past swing[0] VDD having been above swing[1] VDD
    (swing None: where it falls through VDD/2, the looser judgment)."""
    after = settle * T
    on_q = ratio_from(hyst_rises(t, q, hyst[0] * vdd, hyst[1] * vdd, after), T, tol=tol)
    ys = hyst_falls(t, y, swing[0] * vdd, swing[1] * vdd, after) if swing else level_falls(t, y, vdd / 2, after)
    on_y = ratio_from(ys, T, tol=tol)    # Q rises where the inverter's output falls
    return on_q, on_y


def judge_loose(t, q, y, T, vdd, settle=BAND_SETTLE):
    """The looser judgment (LOOSE) on the same waveforms."""
    return judge(t, q, y, T, vdd, settle, hyst=LOOSE["hyst"], tol=LOOSE["tol"], swing=None)


def q_levels(t, q, T, vdd, settle):
    """(lowest high level, highest low level) of Q in volts over the counted output cycles: each
    cycle from one counted rise of Q (hysteresis HYST) to the next gives its maximum and minimum;
    the lowest maximum and the highest minimum are returned (None without two counted rises)."""
    rises = hyst_rises(t, q, HYST[0] * vdd, HYST[1] * vdd, settle * T)[:COUNT + 1]
    if len(rises) < 2:
        return None, None
    his, los, j = [], [], 0
    for a, b in zip(rises, rises[1:]):
        while t[j] < a:
            j += 1
        seg = []
        while j < len(t) and t[j] < b:
            seg.append(q[j])
            j += 1
        his.append(max(seg))
        los.append(min(seg))
    return min(his), max(los)


def mode_offset(ratio, corner):
    """The clock's DC offset of a mode at a corner: jb_clkmode sets it by a resistor divider of
    VDD, so it is a fixed fraction of the supply (MODE_LEVEL: 0.60 and 0.40 V at 1.20 V)."""
    return round(MODE_LEVEL[ratio] * corner_vdd(corner), 2)


def bench(netlist, subckt, f, offset, want, amp=0.6, corner="tt", temp=27, vbn=0.0, conn=None,
          settle=BAND_SETTLE, loads=LOADS, vdd=None, chain_net=None, chain_sub=None, models=None, control="",
          cpus=None, levels=False):
    """One point of the band method. The cell with one kit sg13g2_inv_1 on Q (supply VDD, whose
    power is reported); with `chain` in loads a second cell on the same clock whose Q clocks a
    further jb_prescaler23 (chain_net/chain_sub, default the cell itself; own supply).
    models: deck lines that load the device models (default the kit's corner `corner`);
    control: more lines for the .control block; cpus: a taskset list for ngspice.
    Returns dict(inv=bool, chain=bool or None, q=ratio, y=ratio, qc=ratio; the same with `_loose`
    (the looser judgment); power W, ibn A, stdout; with `levels`, q_hi_min and q_lo_max V (q_levels))."""
    T = 1.0 / f
    vdd = corner_vdd(corner, vdd)
    deck = bench_deck(netlist, subckt, f, offset, want, amp=amp, corner=corner, temp=temp, vbn=vbn, conn=conn,
                      settle=settle, loads=loads, vdd=vdd, chain_net=chain_net, chain_sub=chain_sub, models=models,
                      control=control)
    d = tempfile.mkdtemp(prefix="band-")
    divbench.spiceinit(d)
    what = (f"band point {f / 1e9:g} GHz /{want} offset {offset} V amp {amp} V {corner} {temp:g} C VBN {vbn} V "
            f"({os.path.basename(netlist)} {subckt})")
    p, cols = run_waves(d, deck, what, 2 + ("chain" in loads), cpus)
    return bench_result(p, cols, what, T, vdd, settle, want, loads, levels)


def bench_deck(netlist, subckt, f, offset, want, amp=0.6, corner="tt", temp=27, vbn=0.0, conn=None,
               settle=BAND_SETTLE, loads=LOADS, vdd=None, chain_net=None, chain_sub=None, models=None, control=""):
    """The deck of `bench`: the cell (XDUT1) on the offset sine clock with one kit sg13g2_inv_1 on
    Q (XLOAD); with `chain` in loads XDUT2 on the same clock, its Q clocking XNEXT, whose Q drives
    XLOADN, all on VDD2 and VBN2."""
    T = 1.0 / f
    vdd = corner_vdd(corner, vdd)
    periods = settle + (COUNT + 3) * want
    head = "\n".join(models) if models else f".lib cornerMOSlv.lib {corner_lib(corner)}"
    conn = dict(conn or {})
    lines = [dut_line(netlist, subckt, dict({"Q": "q"}, **conn)).replace("XDUT", "XDUT1", 1),
             "XLOAD y q vdd 0 sg13g2_inv_1"]
    probes = "v(q) v(y)"
    if "chain" in loads:
        cn, cs = chain_net or netlist, chain_sub or subckt
        inc2 = f".include {os.path.abspath(cn)}" if cn != netlist else ""
        lines += [inc2,
                  dut_line(netlist, subckt, dict(conn, Q="qc", VDD="vdd2", VNW="vdd2", VBN="vbn2"))
                  .replace("XDUT", "XDUT2", 1),
                  dut_line(cn, cs, {"CK": "qc", "CLK": "qc", "Q": "qn", "VDD": "vdd2", "VNW": "vdd2", "VBN": "vbn2"})
                  .replace("XDUT", "XNEXT", 1),
                  "XLOADN yn qn vdd2 0 sg13g2_inv_1",
                  f"VDD2 vdd2 0 {vdd}", f"VBN2 vbn2 0 {vbn}"]
        probes += " v(qc)"
    return f"""* band method point
{head}
.temp {temp}
.include {os.path.abspath(netlist)}
.include {KIT_CELLS}
VDD vdd 0 {vdd}
VBN vbn 0 {vbn}
VOFF ckoff 0 {offset}
VCK ck ckoff SIN(0 {amp} {f})
{chr(10).join(lines)}
.tran {T / 50} {periods * T}
.control
run
meas tran iavg avg i(VDD) from={settle * T} to={periods * T}
meas tran ibn avg i(VBN) from={settle * T} to={periods * T}
wrdata out.txt {probes}
{control}
.endc
.end
"""


def bench_result(p, cols, what, T, vdd, settle, want, loads, levels):
    """bench's result from its finished run."""
    m, mb = measured(p, "iavg", what), measured(p, "ibn", what)
    t, q, y = cols[0], cols[1], cols[2]
    on_q, on_y = judge(t, q, y, T, vdd, settle)
    lq, ly = judge_loose(t, q, y, T, vdd, settle)
    out = {"q": on_q, "y": on_y, "inv": on_q == want and on_y == want, "chain": None, "qc": None,
           "q_loose": lq, "y_loose": ly, "inv_loose": lq == want and ly == want, "chain_loose": None,
           "qc_loose": None,
           "power": abs(m) * vdd, "ibn": mb, "stdout": p.stdout}
    if levels:
        out["q_hi_min"], out["q_lo_max"] = q_levels(t, q, T, vdd, settle)
    if "chain" in loads:
        qc = ratio_from(hyst_rises(t, cols[3], HYST[0] * vdd, HYST[1] * vdd, settle * T), T)
        qcl = ratio_from(hyst_rises(t, cols[3], LOOSE["hyst"][0] * vdd, LOOSE["hyst"][1] * vdd, settle * T), T,
                         tol=LOOSE["tol"])
        out["qc"], out["chain"], out["qc_loose"], out["chain_loose"] = qc, qc == want, qcl, qcl == want
    return out


def point_cache(folder, job, compute):
    """compute(), stored as JSON in `folder` under a key made of the job, with every file it names
    replaced by a hash of its content: a rerun on the same netlists reuses the point, and runs over
    parts of a batch (e.g. one corner per group of CPUs) add up. folder None: no cache."""
    if not folder:
        return compute()

    def norm(x):
        if isinstance(x, (tuple, list)):
            return [norm(y) for y in x]
        if isinstance(x, str) and os.path.isfile(x):
            return "file " + hashlib.sha256(open(x, "rb").read()).hexdigest()[:16]
        return x
    key = json.dumps([BENCH_VERSION, norm(job)])
    path = os.path.join(folder, hashlib.sha256(key.encode()).hexdigest()[:24] + ".json")
    if os.path.exists(path):
        return json.load(open(path))
    r = compute()
    json.dump(r, open(path + f".{os.getpid()}.tmp", "w"))
    os.replace(path + f".{os.getpid()}.tmp", path)
    return r


def grid(lo, hi, step=COARSE):
    n = int(round((hi - lo) / step))
    return [round(lo + i * step) for i in range(n + 1)]


def runs(points):
    """Passing runs [(i0, i1)] (i1 exclusive) of a list of booleans."""
    out, start = [], None
    for i, ok in enumerate(points + [False]):
        if ok and start is None:
            start = i
        elif not ok and start is not None:
            out.append((start, i))
            start = None
    return out


def longest_run(rr):
    """The band among passing runs [(i0, i1)] (i1 exclusive): the longest, the lowest of equally
    long ones."""
    return max(rr, key=lambda r: (r[1] - r[0], -r[0]))


class Band(tuple):
    """(fmin, fmax) in Hz of the longest passing run, with `lo_open`/`hi_open` when the run
    reaches the grid's end (the true edge lies beyond) and `islands`: other passing runs."""
    def __new__(cls, lo, hi, lo_open, hi_open, islands):
        b = super().__new__(cls, (lo, hi))
        b.lo_open, b.hi_open, b.islands = lo_open, hi_open, islands
        return b


def judgment_text(sfx=""):
    """The judgment in one sentence, for every report that uses it (sfx "_loose": the looser one)."""
    if sfx:
        return (f"A point passes when each of {COUNT} output periods after {BAND_SETTLE} input periods lasts N "
                f"input periods within {LOOSE['tol']:.0%}, judged on Q with hysteresis ({LOOSE['hyst'][0]:g}/"
                f"{LOOSE['hyst'][1]:g} VDD) and at the output of the load inverter (a kit sg13g2_inv_1 on Q, no "
                "added capacitance) at VDD/2: the looser judgment of `sim/prescaler.py`.")
    return (f"A point passes when each of {COUNT} output periods after {BAND_SETTLE} input periods lasts N input "
            f"periods within {PERIOD_TOL:.0%}, judged on Q with hysteresis (low below {HYST[0]:g} VDD, high above "
            f"{HYST[1]:g} VDD; a level in between is no transition) and at the output of the load inverter (a kit "
            f"sg13g2_inv_1 on Q, no added capacitance), which must pass {SWING[0]:g} VDD and {SWING[1]:g} VDD in "
            "every output period.")


def band_text(lo, hi):
    """How a band is found, for every report that uses `bands`."""
    return (f"A band is the longest run of passing points on a {FINE / 1e9:g} GHz grid from {lo / 1e9:g} to "
            f"{hi / 1e9:g} GHz with every point inside simulated (a {COARSE / 1e9:g} GHz grid finds the passing "
            f"runs, then every {FINE / 1e9:g} GHz point from one coarse step below to one above each run); `*`: the "
            "band reaches the grid's end.")


def ok_by(r, c):
    """Does bench result r pass criterion c: inv, chain, both (inv and, where run, chain), or one
    of those with `_loose` (the looser judgment)?"""
    sfx = "_loose" if c.endswith("_loose") else ""
    base = c[:-len(sfx)] if sfx else c
    if base == "both":
        return bool(r["inv" + sfx]) and r["chain" + sfx] is not False
    return bool(r[base + sfx])


def bands(keys, run_batch, lo=1e9, hi=16e9, criteria=("inv", "chain", "both"), ok=None):
    """Bands for each key and criterion: every point of the coarse grid, then every point of the
    fine grid from one coarse step below to one coarse step above each passing run of any
    criterion; the band is the longest run of passing fine points (a point never simulated does
    not pass), the other runs are islands. run_batch(list of (key, f)) -> {(key, f): result of
    `bench`}; ok(result, criterion) says whether a point passes (default `ok_by`).
    Returns ({(key, criterion): Band or None}, {(key, f): result})."""
    ok = ok or ok_by
    g = grid(lo, hi)
    fg = grid(lo, hi, FINE)
    res = dict(run_batch([(k, f) for k in keys for f in g]))
    fine = set()
    for k in keys:
        for c in criteria:
            for i0, i1 in runs([ok(res[(k, f)], c) for f in g]):
                a, b = g[max(i0 - 1, 0)], g[min(i1, len(g) - 1)]
                fine |= {(k, f) for f in fg if a <= f <= b}
    res.update(run_batch(sorted(fine - set(res))))
    out = {}
    for k in keys:
        for c in criteria:
            rr = runs([(k, f) in res and ok(res[(k, f)], c) for f in fg])
            if not rr:
                out[(k, c)] = None
                continue
            i0, i1 = longest_run(rr)
            out[(k, c)] = Band(fg[i0], fg[i1 - 1], i0 == 0, i1 == len(fg),
                               [(fg[a], fg[b - 1]) for a, b in rr if (a, b) != (i0, i1)])
    return out, res


def min_amplitude(netlist, subckt, f, offset, want, lo=0.02, hi=0.6, steps=6, **kw):
    """Smallest clock amplitude (V) that still divides by `want`, by bisection; None when
    even `hi` fails."""
    if not divides(netlist, subckt, f, offset, want, amp=hi, **kw)[0]:
        return None
    if divides(netlist, subckt, f, offset, want, amp=lo, **kw)[0]:
        return lo
    for _ in range(steps):
        mid = (lo + hi) / 2
        if divides(netlist, subckt, f, offset, want, amp=mid, **kw)[0]:
            hi = mid
        else:
            lo = mid
    return hi


# ---------------------------------------------------------------- edge-by-edge check

def sample_per_cycle(sim, phase=0.0):
    """Q as one bit per input period, read at the clock's rising zero crossing (sine phase 0)
    plus `phase` periods; the model's Q is read at the same instants."""
    T = sim["T"]
    t, v = sim["t"], sim["v"]
    bits, k, j = [], 1, 0
    while True:
        ts = (k + phase) * T
        if ts > t[-1]:
            break
        while j + 1 < len(t) and t[j + 1] < ts:
            j += 1
        bits.append(1 if v[j] > sim["vdd"] / 2 else 0)
        k += 1
    return bits


def mode_sequence(segments):
    """[(mode, cycles), ...] -> per-cycle modes."""
    return [m for m, n in segments for _ in range(n)]


def offset_pwl(modes, T, o2, o3):
    """The clock offset for a per-cycle mode sequence: each change ramps over the last
    quarter period before the cycle that takes the new mode."""
    pts = [(0.0, o3 if modes[0] else o2)]
    for k in range(1, len(modes)):
        if modes[k] != modes[k - 1]:
            pts.append(((k - 0.25) * T, o3 if modes[k - 1] else o2))
            pts.append((k * T, o3 if modes[k] else o2))
    pts.append((len(modes) * T, o3 if modes[-1] else o2))
    return pts


# (testbench, model source, number of start states, testbench define choosing the divider)
PRESCALER_MODEL = ("tests/cases/tb_divider_seq.v", "cells/jb_prescaler23/jb_prescaler23.v", 3, None)
REFDIV_MODEL = ("tests/cases/tb_divider_seq.v", "cells/jb_tspc23_ref/jb_tspc23_ref.v", 4, "DUT_TSPC23_REF")


def model_bits(modes, s0, workdir, model=PRESCALER_MODEL):
    """Q of the Verilog model, one bit per input period (cycles 1..), from start state s0.
    model: (testbench, model source(s), number of start states, define choosing the divider)."""
    os.makedirs(workdir, exist_ok=True)
    mf = os.path.join(workdir, "modes.txt")
    open(mf, "w").write("\n".join(str(m) for m in modes) + "\n")
    vvp = os.path.join(workdir, "tb.vvp")
    # model[1]: the model's source, or several separated by spaces (a model built on another's)
    srcs = [os.path.join(REPO, model[0])] + [os.path.join(REPO, m) for m in model[1].split()]
    define = [f"-D{model[3]}"] if len(model) > 3 and model[3] else []
    p = subprocess.run(["iverilog", "-o", vvp] + define + srcs, capture_output=True, text=True)
    if p.returncode:
        raise RuntimeError(p.stderr)
    p = subprocess.run(["vvp", "-n", vvp, f"+modes={mf}", f"+n={len(modes)}", f"+s0={s0}"],
                       capture_output=True, text=True)
    return [int(x) for x in p.stdout.split() if x in ("0", "1")]


def cell_rise_cycles(sim):
    """Input cycles k (falling clock edge at (k - 0.5) T, as the model's) in which the cell's Q
    rises. Q = NOT qb: Q rises where the load inverter's output falls. An edge counts for the
    falling clock edge from a quarter period before it to three quarters after it."""
    T, t, v = sim["T"], sim["t"], sim["v"]
    half = sim["vdd"] / 2
    falls = [t[i] for i in range(1, len(v)) if v[i - 1] > half >= v[i]]
    return sorted({math.floor(x / T + 0.75) for x in falls})


def model_rise_cycles(bits):
    """Cycles k whose falling clock edge makes the model's Q rise (bits[k - 1] is Q read a
    quarter period into cycle k, i.e. after the falling edge at (k - 0.5) T)."""
    return [k + 1 for k in range(1, len(bits)) if bits[k] and not bits[k - 1]]


def mode_pin_pwl(modes, T, vdd=VDD):
    """A MODE pin source for a per-cycle mode sequence: each change ramps over the quarter
    period after the falling clock edge of the cycle before (the output has just changed)."""
    pts = [(0.0, vdd if modes[0] else 0.0)]
    for k in range(1, len(modes)):
        if modes[k] != modes[k - 1]:
            pts.append(((k - 0.5) * T, vdd if modes[k - 1] else 0.0))
            pts.append(((k - 0.25) * T, vdd if modes[k] else 0.0))
    pts.append((len(modes) * T, vdd if modes[-1] else 0.0))
    return "VMODE mode 0 PWL(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in pts) + ")"


def compare(netlist, subckt, f, o2, o3, segments, workdir, skip=SETTLE, model_modes=None,
            mode_pin=None, model=PRESCALER_MODEL, **kw):
    """Drive the netlist and the Verilog model with the same clock and mode sequence and
    compare the rising edges of Q, edge by edge, after `skip` settling cycles. The model's
    start state is the one that matches the first settled edges (the cell powers up in an
    arbitrary state). Returns (mismatching cycles, cycles compared, cell edges, model edges).
    The falling edge (duty cycle) is not compared: it moves with the clock offset."""
    modes = mode_sequence(segments)
    T = 1.0 / f
    if mode_pin:
        # the mode is a pin (the reference divider): the clock offset stays at o2
        conn = dict(kw.pop("conn", None) or {}, **{mode_pin: "mode"})
        s = simulate(netlist, subckt, f, o2, periods=len(modes), conn=conn,
                     extra=mode_pin_pwl(modes, T, corner_vdd(kw.get("corner", "tt"), kw.get("vdd"))), **kw)
    else:
        s = simulate(netlist, subckt, f, None, offset_pwl=offset_pwl(modes, T, o2, o3), periods=len(modes), **kw)
    return compare_edges(s, model_modes or modes, skip, workdir, model)


def compare_edges(sim, modes, skip, workdir, model, head=6):
    """The rising edges of a finished simulation against the model driven with `modes`, after
    `skip` cycles. The model's start state is the one that matches the cell's edges in the first
    `head` cycles. Returns (mismatching cycles, cycles compared, cell edges, model edges)."""
    n = len(modes) - 1
    cell = [k for k in cell_rise_cycles(sim) if skip < k <= n]
    best = None
    for s0 in range(model[2]):
        mdl = [k for k in model_rise_cycles(model_bits(modes, s0, workdir, model)) if skip < k <= n]
        miss = len(set(x for x in cell if x <= skip + head) ^ set(x for x in mdl if x <= skip + head))
        if best is None or miss < best[0]:
            best = (miss, mdl)
    mdl = best[1]
    return sorted(set(cell) ^ set(mdl)), n - skip, cell, mdl

def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sp = ap.add_subparsers(dest="cmd", required=True)
    p = sp.add_parser("point")
    p.add_argument("netlist"); p.add_argument("subckt"); p.add_argument("ghz", type=float)
    p.add_argument("--offset", type=float, default=0.6); p.add_argument("--amp", type=float, default=0.6)
    p.add_argument("--corner", default="tt"); p.add_argument("--temp", type=float, default=27)
    p.add_argument("--vbn", type=float, default=0.0)
    a = ap.parse_args()
    if a.cmd == "point":
        n, pw, ibn = point(a.netlist, a.subckt, a.ghz * 1e9, a.offset, amp=a.amp, corner=a.corner,
                           temp=a.temp, vbn=a.vbn)
        print(f"{a.ghz:g} GHz offset {a.offset} V amp {a.amp} V {a.corner} {a.temp:g} C: "
              f"ratio {n if n else '-'}  supply {pw * 1e6:.1f} uW  VBN {ibn * 1e6:.3f} uA")
        return 0 if n else 1
    return 0


if __name__ == "__main__":
    sys.exit(divbench.guard("prescaler", main))
