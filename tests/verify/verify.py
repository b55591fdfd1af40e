"""Independent re-measurement of what reports/prescaler23.md claims for jb_prescaler23 (extracted)
and for the kit's dfrbp_1 divide-by-2 beside it: frequency bands (under each load the report names
for them), power at fmax, GHz/mW, power at a fixed frequency, and the levels Q reaches inside a
band; and of the README's table 'Guaranteed division range per temperature' (below). It shares no
code with sim/: the decks are the plain files beside this one
(prescaler_point.sp, prescaler_chain_point.sp, kit_div2_point.sp), filled here and run by ngspice,
one folder per clock point.

Corners: every corner label states its supply, 'TT 1.20 V 27 C', 'SS 1.08 V 125 C', 'FF 1.32 V -40 C';
the bench's VDD is that voltage (VNW = VDD, VBN = 0 V unless a README row states a bias). A label
without a voltage is an error.
Benches: sine clock of amplitude 0.6 V at the claim's DC offset, whatever the supply.
  inverter load: Q loaded by one kit sg13g2_inv_1, on the cell's VDD source, and the extra
  capacitance the report states, where it states it: "(+2 fF on Q)" or "(+2 fF on its output)"
  (the inverter's), none if it states none ("(no added capacitance"); a capacitance whose node is
  not stated is an error.
  chain load: Q clocks the next jb_prescaler23 of a chain (the same netlist and subckt), whose Q
  drives one kit sg13g2_inv_1; the next cell and its inverter draw from their own VDD source.
  Used for the bands of jb_prescaler23 where the report states it ("for the bands, also the next
  jb_prescaler23 of a chain clocked by Q"); kit dividers and fixed-frequency powers: inverter only.
The judgment (the suite's own): a point divides by N when, after 100 input periods of settling,
each of the next 60 output periods lies within 1 % of N input periods, judged
  on Q itself with hysteresis: low below 0.25 VDD, high above 0.75 VDD (a level in between is no
  transition); a period runs from one low->high transition to the next (at 0.75 VDD); and, under
  the inverter load, also through the load: the inverter's output must pass 0.1 VDD and 0.9 VDD in
  every output period; its falls from above 0.9 VDD to below 0.1 VDD are counted (hysteresis; at
  0.1 VDD) and a period runs from one such fall to the next (both must hold). Under the chain load
  Q itself is judged. Time step at most 1/50 of an input period.
Supply power: mean VDD current x VDD over the 60 counted periods of Q, inverter load (on the same
source) included. Levels of Q at a point (inverter load): in each counted output period (from one
counted rise of Q to the next) Q's maximum and minimum; the point's high level is the lowest of
the maxima, its low level the highest of the minima.

Bands lie on a 0.05 GHz grid. A band [fmin, fmax] under a set of loads holds when fmin, fmax and
every 0.05 GHz point between them divide under every load of the set, and fmin - 0.05 GHz and
fmax + 0.05 GHz (one grid step beyond) each fail under at least one of them; an edge off the grid
fails the claim. An edge marked as the grid's end (a `*` after the value, or for fmin the note
"fmin = grid bottom" with fmin equal to a grid's bottom) claims no edge: its outside point is not
simulated, and a `*` value must be an end of a grid the table's text states ("from A to B GHz").
`check` simulates every grid point of each band; `check --sample K` only the edges, one step beyond
each and K points inside drawn by a generator seeded with SEED and the band's name (tests/test_verify.py
takes the same sample, K = SAMPLE = 2). A level claim is measured over every grid point of its band
either way.
Rows of the table 'Frequency range, power and efficiency' of jb_prescaler23 are bands under both
loads (where the report names the chain); the columns "inverter load GHz" and "chain load GHz" of its
sub-table "How the bands depend on the load and on settling" are bands under that one load, each
island of "islands (both loads)" a band under both loads, the column "both, settling doubled GHz" a
band under both loads after 200 input periods ('none' or '-': nothing claimed that a band check
could test; listed as not checked). The sub-table "How the bands depend on the judgment": its
"band GHz" is checked as a band under both loads where it is not the main table's band (which is
checked there); its "looser judgment GHz" is not the suite's judgment (listed as not checked); its
levels "lowest high level of Q V (VDD)" and "highest low level of Q V (VDD)" hold when the lowest
high level (highest low level) of Q over every grid point of the band, inverter load, is within
0.03 V of the claimed volts, and the fraction in parentheses within 0.01 of claimed volts / VDD (the
rounding of both to two decimals). A power figure (and GHz/mW, figured from the claimed fmax) holds
within 3 % of the re-measured one (inverter load).
Damaged copies, each of which must be rejected: every band with an edge moved one 0.05 GHz step
(outward: rejected where the moved edge does not divide; inward: where the old edge, now one step
outside, divides under every load; an edge marked as the grid's end is not moved); every
power figure at measured x 1.031 and x 0.969 (and accepted at x 1.029 and x 0.971); every level at
measured +-0.031 V (accepted at +-0.029 V) and its fraction +-0.011 off (accepted at +-0.009).

The README's table 'Guaranteed division range per temperature' (`readme`): the paragraph that begins
with that title states the conditions: "both modes must divide at TT 1.20 V and at SS 1.08 V, with
both loads; extracted prescaler, ideal offset source at VDD/2 for /2 and VDD/3 for /3: TT 0.60 /
0.40 V, SS 0.54 / 0.36 V". Each corner named with its supply (one the suite knows, LIBS); each corner's
/2 and /3 offsets, which must be VDD/2 and VDD/3 to 0.005 V. The table's columns "T C", "no bias
(VBN 0 V), GHz", "bias taken: TT / SS" (one VBN per corner, in the header's order: '0', '+0.30 V',
'-0.30 V'; positive = forward) and "guaranteed with that bias, GHz". An entry "A-B" is a band under
the suite's judgment above whose legs at a grid point are: /2 at the corner's /2 offset and /3 at its
/3 offset, at every corner of the paragraph (its VDD, its models), all at the row's temperature (not
the corner's own), VNW = VDD, VBN 0 V at every corner ("no bias") or the row's VBN per corner ("with
that bias", the same source on the next cell of the chain load), under both loads: the inverter
with no added capacitance, and the chain load. A band holds when every grid point from A to B has
every leg dividing, and A - 0.05 GHz and B + 0.05 GHz each have at least one leg that does not
(no `*`, no grid end: both edges are claimed). 'none' claims no band (listed as not checked). A
point's legs run one after another in a fixed order (the paragraph's corners, /2 then /3, inverter
then chain) until one does not divide: that leg decides the point either way (an inside point
fails, an outside point fails as it must), the legs after it are not simulated; a leg not simulated
never passes. Anything the paragraph or table does not state, or states in another shape (a corner
without a supply, a corner the suite does not know, offsets not at VDD/2 and VDD/3, a bias or a
temperature that is not a number, a band not 'A-B' or 'none'), is an error of one line; nothing
is simulated then. Damaged copies: each band's edges moved one 0.05 GHz step outward and inward as
above (each judged at the one point that sees the move, one of the band's own points), each must be
rejected; and, in the full run, the bias damaged: the corners' VBNs swapped (TT's taken by SS and
SS's by TT; not where they are equal), judged at the band's own points: rejected where a point then
breaks its rule (the swap changes a verdict), accepted where none does; either is printed as what
the swap showed, neither fails the run (the bias may not matter at those points). `readme` simulates
every grid point of each band; `readme --sample K` the edges, one step beyond each and K seeded
points inside (the seeding of `check`), without the swap (tests/test_verify.py takes K = SAMPLE on
the first row whose "with that bias" band is not 'none'). It prints the ngspice runs it made.

  python3 tests/verify/verify.py check REPORT PEX SUBCKT [--rc RC_PEX] [--load WORDS] [--sample K] [--out DIR] [--jobs N]
  python3 tests/verify/verify.py readme README PEX SUBCKT [--sample K] [--out DIR] [--jobs N]
  python3 tests/verify/verify.py scan PEX SUBCKT --corner tt [--vdd V] [--temp C] --offset 0.6 [--vbn V] --n 2 --ghz 10.5:12.5:0.05 [--with chain]
(--load replaces the report's capacitance beside the inverter: 'none', '2 fF on Q' or
'2 fF on its output'; the chain load stays as the report states it. scan takes the supply and
temperature of the kit's corner, TT 1.20 V 27 C, SS 1.08 V 125 C, FF 1.32 V -40 C, unless given.)
"""
import argparse
import bisect
import concurrent.futures as cf
import dataclasses
import os
import random
import re
import shutil
import subprocess
import sys
import threading

HERE = os.path.dirname(os.path.abspath(__file__))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = os.path.join(PDK_ROOT, "ihp-sg13g2")
KIT_CELLS = os.path.join(KIT, "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
AMP = 0.6
SETTLE = 100            # input periods before counting
COUNT = 60              # output periods counted
PERIOD_TOL = 0.01       # each counted period within 1 % of N input periods
HIGH, LOW = 0.75, 0.25  # hysteresis levels on Q, fractions of VDD
SWING = (0.1, 0.9)      # the inverter's output passes both in every output period (fractions of VDD)
STEPS = 50              # largest time step: one 50th of an input period
GRID = 0.05             # GHz: the band grid; a band's outside points lie one step beyond its edges
SAMPLE = 2              # CI: seeded points inside each band (besides its edges)
SEED = 1
POWER_TOL = 0.03
LEVEL_TOL = 0.03        # V: a level of Q against its claim
FRACTION_TOL = 0.01     # a level's fraction of VDD against claimed volts / VDD
# the kit's corners (scan's defaults): temperature C, supply V
KIT_CORNERS = {"tt": (27.0, 1.20), "ss": (125.0, 1.08), "ff": (-40.0, 1.32)}
LIBS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
LOAD_WORDS = {"inv": "inverter load", "chain": "chain load"}
# deck of each (bench kind, load); the extracted cell's benches 'pex' and 'rc' are of kind 'cell'
DECKS = {("cell", "inv"): "prescaler_point.sp", ("cell", "chain"): "prescaler_chain_point.sp",
         ("kit_div2", "inv"): "kit_div2_point.sp"}
BENCHES = ("pex", "rc", "kit_div2")
# nets of the extracted cell's pins in the bench (read from its .subckt line): the cell, and the
# next cell of the chain (clocked by q, its own supply vdd2)
PIN_NETS = {"SUB": "0", "VSS": "0", "VDD": "vdd", "VNW": "vdd", "VBN": "vbn", "CK": "ck", "Q": "q"}
PIN_NETS_NEXT = {"SUB": "0", "VSS": "0", "VDD": "vdd2", "VNW": "vdd2", "VBN": "vbn", "CK": "q", "Q": "q2"}


# ---------------------------------------------------------------- one clock point

@dataclasses.dataclass(frozen=True)
class Spec:
    """One simulation: bench ('pex', 'rc' or 'kit_div2'), load ('inv' or 'chain'), corner,
    temperature, supply (V), clock offset (V), clock frequency (GHz), the ratio N whose 60 periods
    the run is long enough to hold, the settling in input periods, and VBN (V, positive = forward;
    on both cells of the chain load)."""
    bench: str
    load: str
    corner: str
    temp: float
    vdd: float
    offset: float
    ghz: float
    n: int
    settle: int = SETTLE
    vbn: float = 0.0

    def folder(self):
        return (f"{self.bench}_{self.load}_{self.corner}{self.temp:g}_v{self.vdd:.3f}_o{self.offset:.3f}"
                f"_f{self.ghz:.4f}_n{self.n}_s{self.settle}" + (f"_b{self.vbn:+.3f}" if self.vbn else ""))


@dataclasses.dataclass
class Point:
    """What one run measured: counted output periods in input periods, on Q (hysteresis) and
    through the inverter load (None under the chain load, where Q alone is judged); supply power
    in W over Q's counted periods (None with under two); Q's (high, low) levels over its counted
    periods in V (None without a counted period)."""
    q: list
    load: list
    power: float
    levels: tuple = None

    def divides(self, n):
        return judge(self.q, n) and (self.load is None or judge(self.load, n))

    def describe(self):
        return f"Q {span(self.q)}" + ("" if self.load is None else f", load {span(self.load)}")


def judge(periods, n):
    """COUNT periods, each within PERIOD_TOL of n (a period exactly 1 % off, as floating point
    gives it, passes)."""
    return len(periods) == COUNT and all(abs(p - n) <= PERIOD_TOL * n * (1 + 1e-9) for p in periods)


def span(periods):
    if not periods:
        return "0 periods"
    return f"{len(periods)} periods {min(periods):.3f}-{max(periods):.3f} T"


def rises_with_hysteresis(t, v, low, high):
    """Times where v, last seen below `low`, rises above `high` (linear between time points)."""
    out, was_low = [], False
    for i, x in enumerate(v):
        if x < low:
            was_low = True
        elif x > high:
            if was_low:
                out.append(t[i - 1] + (high - v[i - 1]) / (x - v[i - 1]) * (t[i] - t[i - 1]))
            was_low = False
    return out


def falls_with_hysteresis(t, v, low, high):
    """Times where v, last seen above `high`, falls below `low` (linear between time points)."""
    out, was_high = [], False
    for i, x in enumerate(v):
        if x > high:
            was_high = True
        elif x < low:
            if was_high:
                out.append(t[i - 1] + (v[i - 1] - low) / (v[i - 1] - x) * (t[i] - t[i - 1]))
            was_high = False
    return out


def counted_periods(edges, T, settle=SETTLE):
    """The first COUNT periods (in input periods) after `settle` input periods, and their edges."""
    e = [x for x in edges if x > settle * T][:COUNT + 1]
    return [(b - a) / T for a, b in zip(e, e[1:])], e


def levels(t, v, edges):
    """(lowest maximum, highest minimum) of v over the periods between successive edges (the time
    points inside each), or None without a period."""
    if len(edges) < 2:
        return None
    his, los = [], []
    for a, b in zip(edges, edges[1:]):
        seg = v[bisect.bisect_left(t, a):bisect.bisect_right(t, b)]
        if seg:
            his.append(max(seg))
            los.append(min(seg))
    return (min(his), max(los)) if his else None


def mean_between(t, y, a, b):
    """Mean of y (linear between time points) from a to b."""
    area = 0.0
    for i in range(len(t)):
        if t[i] <= a:
            continue
        x0 = max(t[i - 1], a)
        x1 = min(t[i], b)
        y0 = y[i - 1] + (y[i] - y[i - 1]) * (x0 - t[i - 1]) / (t[i] - t[i - 1])
        y1 = y[i - 1] + (y[i] - y[i - 1]) * (x1 - t[i - 1]) / (t[i] - t[i - 1])
        area += (y0 + y1) / 2 * (x1 - x0)
        if t[i] >= b:
            break
    return area / (b - a)


def subckt_pins(netlist, name):
    for line in open(netlist):
        w = line.split()
        if len(w) > 2 and w[0].lower() == ".subckt" and w[1] == name:
            return w[2:]
    raise ValueError(f"verify: no .subckt {name} in {netlist}")


def pin_nets(pins, nets, sub):
    unknown = [p for p in pins if p not in nets]
    if unknown:
        raise ValueError(f"verify: {sub} has pins the bench does not know: {' '.join(unknown)}")
    return " ".join(nets[p] for p in pins)


def measure(t, vq, vy, idd, spec):
    """The Point of one run's waveforms: v(q), the inverter's output v(y) (ignored under the
    chain load) and the VDD source's current."""
    T, vdd = 1e-9 / spec.ghz, spec.vdd
    q, qe = counted_periods(rises_with_hysteresis(t, vq, LOW * vdd, HIGH * vdd), T, spec.settle)
    through_load = (counted_periods(falls_with_hysteresis(t, vy, SWING[0] * vdd, SWING[1] * vdd), T, spec.settle)[0]
                    if spec.load == "inv" else None)
    power = -vdd * mean_between(t, idd, qe[0], qe[-1]) if len(qe) > 1 else None
    return Point(q, through_load, power, levels(t, vq, qe))


def deck(spec, netlists, cap):
    """The bench's deck for one clock point, filled. `cap` is the (fF, node) of the capacitance
    beside the inverter load."""
    kind = "kit_div2" if spec.bench == "kit_div2" else "cell"
    if (kind, spec.load) not in DECKS:
        raise ValueError(f"verify: no {LOAD_WORDS[spec.load]} bench for {spec.bench}")
    if kind == "kit_div2" and spec.vbn:
        raise ValueError(f"verify: the kit's divider has no VBN pin (a bench at VBN {spec.vbn:+.2f} V)")
    T = 1e-9 / spec.ghz
    fill = {"lib": LIBS[spec.corner], "temp": f"{spec.temp:g}", "kit_cells": KIT_CELLS, "vdd": f"{spec.vdd:.4f}",
            "vbn": f"{spec.vbn:.4f}",
            "offset": f"{spec.offset:.4f}", "amp": AMP, "freq": f"{spec.ghz:.6g}g",
            "cload": f"{cap[0]:g}f", "cnode": cap[1], "tstep": f"{T / STEPS:.6e}",
            # long enough for the 61st counted edge of a divide-by-N, one output period to spare
            "tstop": f"{(spec.settle + (COUNT + 2) * spec.n) * T:.6e}"}
    if kind == "cell":
        net, sub = netlists[spec.bench]
        pins = subckt_pins(net, sub)
        fill.update(netlist=os.path.abspath(net), subckt=sub, pins=pin_nets(pins, PIN_NETS, sub),
                    pins_next=pin_nets(pins, PIN_NETS_NEXT, sub))
    return open(os.path.join(HERE, DECKS[(kind, spec.load)])).read().format(**fill)


def simulate(spec, root, netlists, cap):
    """Fill the bench's deck for one clock point, run ngspice in a fresh folder, measure."""
    text = deck(spec, netlists, cap)
    d = os.path.join(root, spec.folder())
    shutil.rmtree(d, ignore_errors=True)
    os.makedirs(d)
    with open(os.path.join(d, ".spiceinit"), "w") as f:
        f.write(open(os.path.join(KIT, "libs.tech/ngspice/.spiceinit")).read() + "\nset num_threads=1\n")
    open(os.path.join(d, "point.sp"), "w").write(text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT, OMP_NUM_THREADS="1")
    p = subprocess.run(["ngspice", "-b", "-o", "ngspice.log", "point.sp"], cwd=d, env=env,
                       capture_output=True, text=True)
    wave = os.path.join(d, "wave.txt")
    if p.returncode or not os.path.exists(wave):
        log = open(os.path.join(d, "ngspice.log")).read() if os.path.exists(os.path.join(d, "ngspice.log")) else ""
        raise RuntimeError(f"verify: ngspice failed in {d}\n{log[-1500:]}{p.stderr[-500:]}")
    t, vq, vy, idd = [], [], [], []
    for line in open(wave):
        w = line.split()
        t.append(float(w[0]))
        vq.append(float(w[1]))
        vy.append(float(w[3]))
        idd.append(float(w[5]))
    os.remove(wave)
    return measure(t, vq, vy, idd, spec)


def run_points(specs, root, netlists, cap, jobs):
    """{spec: Point} for every spec, at most `jobs` ngspice runs at once."""
    os.makedirs(root, exist_ok=True)
    with cf.ThreadPoolExecutor(max_workers=jobs) as ex:
        futs = {s: ex.submit(simulate, s, root, netlists, cap) for s in sorted(set(specs), key=Spec.folder)}
        return {s: f.result() for s, f in futs.items()}


def default_jobs():
    """At most 3 ngspice runs at once, no more than $JOBS (when set) or the CPUs this process may use."""
    return max(1, min(3, int(os.environ.get("JOBS") or 3), len(os.sched_getaffinity(0))))


# ---------------------------------------------------------------- the report's claims

@dataclasses.dataclass(frozen=True)
class Band:
    """One band claim (frequencies in GHz): a row of the table 'Frequency range, power and
    efficiency', or one entry of a sub-table. `loads`: the loads under which it must hold;
    `bottom`/`top`: the edge is the grid's end (no outside point); `grid_error`: a `*` on a value
    that no stated grid ends at."""
    divider: str
    bench: str
    loads: tuple
    corner: str
    temp: float
    vdd: float
    n: int
    offset: float
    fmin: float
    fmax: float
    bottom: bool
    top: bool
    power_uw: float = None
    ghz_per_mw: float = None
    settle: int = SETTLE
    grid_error: str = None
    what: str = "band"     # 'band', or 'island' (a passing run beside the band)

    def corner_label(self):
        return f"{self.corner.upper()} {self.vdd:.2f} V {self.temp:g} C"

    def name(self):
        loads = "both loads" if len(self.loads) == 2 else LOAD_WORDS[self.loads[0]]
        settle = "" if self.settle == SETTLE else f", settling {self.settle} T"
        return f"{self.divider} {self.corner_label()} /{self.n} at {self.offset:.2f} V, {loads}{settle}"

    def edges(self):
        return (f"{self.fmin:.2f}{'*' if self.bottom else ''}-{self.fmax:.2f}{'*' if self.top else ''} GHz")

    # what check_band needs of a band: its legs at a point (word, Spec, N), their heading, the
    # limit a point's legs are held to, and how a point's legs are shown
    def legs(self, ghz):
        return [(LOAD_WORDS[load], spec_at(self, ghz, load), self.n) for load in self.loads]

    def head(self):
        return "/".join(self.loads)

    def limit(self, inside):
        return (f"each of {COUNT} periods within {PERIOD_TOL:.0%} of {self.n} T under every load" if inside else
                f"not each of {COUNT} periods within {PERIOD_TOL:.0%} of {self.n} T under at least one load")

    def seen(self, oks):
        return "/".join("-" if o is None else "ok" if o else "no" for o in oks)


@dataclasses.dataclass(frozen=True)
class Power:
    """One row of the table 'Power at a fixed frequency' (inverter load)."""
    divider: str
    bench: str
    corner: str
    temp: float
    vdd: float
    ghz: float
    offset: float
    n: int
    uw: float
    loads: tuple = ("inv",)
    settle: int = SETTLE

    def name(self):
        return (f"{self.divider} {self.corner.upper()} {self.vdd:.2f} V {self.temp:g} C {self.ghz:g} GHz "
                f"/{self.n} at {self.offset:.2f} V power")


@dataclasses.dataclass(frozen=True)
class Levels:
    """The levels of Q a row of the sub-table 'How the bands depend on the judgment' claims over
    the points of its band (inverter load): the lowest high level and the highest low level, each
    in V and as a fraction of VDD."""
    band: Band
    hi: float
    hi_frac: float
    lo: float
    lo_frac: float

    def name(self, which):
        b = self.band
        word = "lowest high level" if which == "hi" else "highest low level"
        return f"{b.divider} {b.corner_label()} /{b.n} at {b.offset:.2f} V {word} of Q over {b.edges()}"


@dataclasses.dataclass
class Claims:
    bands: list       # of the main table
    subbands: list    # of the sub-tables
    powers: list
    load: tuple       # (fF, node) of the extra capacitance beside the inverter load
    chain: bool       # the report's bands of jb_prescaler23 hold under the chain load too
    unread: list      # rows (or entries) read but not checked, with the reason
    levels: list = dataclasses.field(default_factory=list)   # of the sub-table on the judgment


SUBTABLE = "How the bands depend on the load and on settling"
# columns of the sub-table, each entry checked as a band: (header, loads, settling, what); the
# islands column holds a list of bands ('-' or 'none': no island)
SUB_COLUMNS = (("inverter load GHz", ("inv",), SETTLE, "band"), ("chain load GHz", ("chain",), SETTLE, "band"),
               ("islands (both loads)", ("inv", "chain"), SETTLE, "island"),
               ("both, settling doubled GHz", ("inv", "chain"), 2 * SETTLE, "band"))
JUDGMENT = "How the bands depend on the judgment"
JUDGMENT_COLUMNS = ("corner", "mode", "band GHz", "looser judgment GHz", "lowest high level of Q V (VDD)",
                    "highest low level of Q V (VDD)")
NO_BAND = ("none", "-")
BAND_ENTRY = r"(\d+(?:\.\d+)?\*?)(?:\s*-\s*(\d+(?:\.\d+)?\*?))?"


def section(text, heading):
    m = re.search(rf"^## {re.escape(heading)}\s*$(.*?)(?=^## |\Z)", text, re.S | re.M)
    if not m:
        raise ValueError(f"verify: the report has no section '## {heading}'")
    return m.group(1)


def subsection(body, heading):
    """The text under '### heading' inside a section, or None."""
    m = re.search(rf"^### {re.escape(heading)}\s*$(.*?)(?=^##|\Z)", body, re.S | re.M)
    return m.group(1) if m else None


def table(body):
    """(text before the table, [row dict keyed by header]) of the first table in a text."""
    lines = body.splitlines()
    i = next((k for k, x in enumerate(lines) if x.startswith("|")), None)
    if i is None:
        raise ValueError("verify: a section of the report has no table")
    cells = lambda x: [c.strip() for c in x.strip().strip("|").split("|")]
    head = cells(lines[i])
    rows = []
    for x in lines[i + 2:]:
        if not x.startswith("|"):
            break
        rows.append(dict(zip(head, cells(x))))
    return "\n".join(lines[:i]), rows


def bench_of(divider):
    if divider.startswith("jb_prescaler23"):
        return "rc" if "with R" in divider else "pex"
    if re.match(r"kit dfrbp_1\b", divider):
        return "kit_div2"
    return None


def corner_of(text):
    """(corner, temperature C, supply V) of 'TT 1.20 V 27 C'; None when not read. A label that
    states no supply voltage ('TT 27 C') is an error: the bench's VDD is read from it."""
    m = re.fullmatch(r"(TT|SS|FF|SF|FS) (\d+(?:\.\d+)?) V (-?\d+(?:\.\d+)?) C", text.strip())
    if m:
        return m.group(1).lower(), float(m.group(3)), float(m.group(2))
    if not re.search(r"\d V\b", text):
        raise ValueError(f"verify: the corner '{text.strip()}' states no supply voltage "
                         "(read like 'TT 1.20 V 27 C'; the bench's VDD is that voltage)")
    return None


def why_unread(bench, corner, mode, what):
    """Why a row is not checked (None when it is read)."""
    if bench is None:
        return "no bench for this divider"
    if corner is None:
        return "corner not read"
    if mode is None:
        return "mode not read"
    return what


INV_LOAD = (r"one kit sg13g2_inv_1(?: on Q)?"
            r"(?: \(\+(\d+(?:\.\d+)?) fF( on Q| on its output)?\)| \(no added capacitance[;,)])?")
CHAIN_LOAD = r"for the bands, also the next jb_prescaler23 of a chain clocked by Q\b(?: \(([^)]*)\))?"


def load_of(text):
    """(fF, node) of the extra capacitance beside the one kit sg13g2_inv_1 that loads Q:
    "(+2 fF on Q)" -> (2, 'q'), "(+2 fF on its output)" -> (2, 'y'), "(no added capacitance" or
    nothing -> (0, 'y')."""
    m = re.search(INV_LOAD, text)
    if not m:
        raise ValueError("verify: the report does not state its load as one kit sg13g2_inv_1")
    rest = text[m.end():].split(". ")[0]
    if m.group(1) is None and "fF" in rest:
        raise ValueError(f"verify: a load capacitance is stated in a form not read: '{m.group(0)}{rest}'")
    if m.group(1) is not None and m.group(2) is None:
        raise ValueError(f"verify: the load '{m.group(0)}' does not say where its {m.group(1)} fF sit "
                         "('on Q' or 'on its output')")
    return (float(m.group(1)), "q" if m.group(2) == " on Q" else "y") if m.group(1) else (0.0, "y")


def chain_of(text):
    """Whether the sentence that states the inverter load also names the chain load for the
    bands ("for the bands, also the next jb_prescaler23 of a chain clocked by Q", Q judged)."""
    m = re.search(INV_LOAD, text)
    if not m:
        raise ValueError("verify: the report does not state its load as one kit sg13g2_inv_1")
    line = text[text.rfind("\n", 0, m.start()) + 1:]
    line = line[:line.find("\n")] if "\n" in line else line
    c = re.search(CHAIN_LOAD, line)
    if c is None:
        if "chain" in line:
            raise ValueError(f"verify: a chain load is stated in a form not read: '{line.strip()}'")
        return False
    judged = re.search(r"judged (on|at) ([^;,)]*)", c.group(1) or "")
    if judged and judged.group(2).strip() != "Q":
        raise ValueError(f"verify: the chain load is judged on '{judged.group(2).strip()}', not read (Q is)")
    return True


def load_arg(text):
    """A capacitance given on the command line: 'none', '2 fF on Q' or '2 fF on its output'."""
    return load_of("one kit sg13g2_inv_1" + ("" if text == "none" else f" (+{text})"))


def load_words(cap, chain):
    ff, node = cap
    inv = "one kit sg13g2_inv_1" + (f" + {ff:g} fF on {'Q' if node == 'q' else 'its output'}" if ff else "")
    return inv + ("; for jb_prescaler23's bands also the next jb_prescaler23 clocked by Q (Q judged)"
                  if chain else "")


def number(cell):
    try:
        return float(cell)
    except ValueError:
        return None


def edge_of(cell):
    """(GHz, marked as the grid's end) of a table value like '1.00*', or None."""
    v = number(cell.rstrip("*").strip())
    return None if v is None else (v, cell.strip().endswith("*"))


def level_of(cell):
    """(V, fraction of VDD) of a level cell like '0.98 (0.82)', or None."""
    m = re.fullmatch(r"(\d+(?:\.\d+)?) \((\d+(?:\.\d+)?)\)", cell.strip())
    return (float(m.group(1)), float(m.group(2))) if m else None


def grid_error(fmin, bottom_star, fmax, top_star, grids):
    """Why a `*` is not at an end of a stated grid (None when every `*` is)."""
    if not grids:
        return None
    bad = []
    if bottom_star and not any(abs(fmin - a) < 1e-6 for a, _ in grids):
        bad.append(f"fmin {fmin:.2f}*")
    if top_star and not any(abs(fmax - b) < 1e-6 for _, b in grids):
        bad.append(f"fmax {fmax:.2f}*")
    if not bad:
        return None
    ends = ", ".join(f"{a:g}-{b:g}" for a, b in grids)
    return f"{' and '.join(bad)} marked as the grid's end; the grids stated are {ends} GHz"


def columns_of(rows, want, heading):
    missing = [c for c in want if rows and c not in rows[0]]
    if missing:
        raise ValueError(f"verify: the table '{heading}' has no column {', '.join(repr(c) for c in missing)}")


def read_claims(path, load=None):
    """The report's claims; `load` (command-line words, see load_arg) replaces its capacitance."""
    text = open(path).read()
    claims = Claims([], [], [], load_arg(load) if load else load_of(text), chain_of(text), [])
    body = section(text, "Frequency range, power and efficiency")
    prose, rows = table(re.split(r"^###", body, flags=re.M)[0])
    grids = [(float(a), float(b)) for a, b in re.findall(r"from (\d+(?:\.\d+)?) to (\d+(?:\.\d+)?) GHz", prose)]
    noted = {a for a, _ in grids} if "fmin = grid bottom" in prose else set()

    def band(divider, bench, loads, corner, mode, lo, hi, settle=SETTLE, power=None, eff=None, what="band"):
        bottom = lo[1] or any(abs(lo[0] - a) < 1e-6 for a in noted)
        return Band(divider, bench, loads, corner[0], corner[1], corner[2], int(mode.group(1)), float(mode.group(2)),
                    lo[0], hi[0], bottom, hi[1], power, eff, settle, grid_error(lo[0], lo[1], hi[0], hi[1], grids),
                    what)

    def loads_of(bench):
        return ("inv", "chain") if claims.chain and bench != "kit_div2" else ("inv",)

    def mode_of(cell):
        return re.fullmatch(r"/(\d) at (\d+(?:\.\d+)?) V", cell)

    for r in rows:
        label = f"{r['divider']} {r['corner']} {r['mode']}"
        bench, mode = bench_of(r["divider"]), mode_of(r["mode"])
        corner, lo, hi = corner_of(r["corner"]), edge_of(r["fmin GHz"]), edge_of(r["fmax GHz"])
        why = why_unread(bench, corner, mode, None if lo and hi else "no band read")
        if why:
            claims.unread.append((label, why))
            continue
        claims.bands.append(band(r["divider"], bench, loads_of(bench), corner, mode, lo, hi,
                                 power=number(r["power at fmax uW"]), eff=number(r["GHz/mW"])))
    sub = subsection(body, SUBTABLE)
    if sub is not None:
        _, rows = table(sub)
        columns_of(rows, ["corner", "mode"] + [c for c, _, _, _ in SUB_COLUMNS], SUBTABLE)
        for r in rows:
            divider = r.get("divider", "jb_prescaler23 (extracted)")
            bench, mode = bench_of(divider), mode_of(r["mode"])
            corner = corner_of(r["corner"])
            for col, loads, settle, what in SUB_COLUMNS:
                for entry in (r[col].split(",") if what == "island" else [r[col]]):
                    label = f"{divider} {r['corner']} {r['mode']} {col} '{entry.strip()}'"
                    m = re.fullmatch(BAND_ENTRY, entry.strip())
                    why = why_unread(bench, corner, mode, None if m else
                                     f"no {what} claimed: only a scan of the whole grid could check it"
                                     if entry.strip() in NO_BAND else f"no {what} read")
                    if why:
                        claims.unread.append((label, why))
                        continue
                    claims.subbands.append(band(divider, bench, loads, corner, mode, edge_of(m.group(1)),
                                                edge_of(m.group(2) or m.group(1)), settle, what=what))
    sub = subsection(body, JUDGMENT)
    if sub is not None:
        _, rows = table(sub)
        columns_of(rows, JUDGMENT_COLUMNS, JUDGMENT)
        main = {(b.bench, b.corner, b.temp, b.vdd, b.n, b.offset): b for b in claims.bands}
        for r in rows:
            divider = r.get("divider", "jb_prescaler23 (extracted)")
            bench, mode = bench_of(divider), mode_of(r["mode"])
            corner = corner_of(r["corner"])
            label = f"{divider} {r['corner']} {r['mode']}"
            claims.unread.append((f"{label} looser judgment GHz '{r['looser judgment GHz']}'",
                                  "the looser judgment is not the suite's"))
            m = re.fullmatch(BAND_ENTRY, r["band GHz"].strip())
            why = why_unread(bench, corner, mode, None if m else "no band claimed" if r["band GHz"].strip() in NO_BAND
                             else "no band read")
            if why:
                claims.unread.append((f"{label} band GHz '{r['band GHz']}'", why))
                for col in JUDGMENT_COLUMNS[4:]:
                    claims.unread.append((f"{label} {col} '{r[col]}'", "no band to measure it over"))
                continue
            b = band(divider, bench, loads_of(bench), corner, mode, edge_of(m.group(1)),
                     edge_of(m.group(2) or m.group(1)))
            same = main.get((b.bench, b.corner, b.temp, b.vdd, b.n, b.offset))
            if same and (same.fmin, same.fmax, same.bottom, same.top) == (b.fmin, b.fmax, b.bottom, b.top):
                claims.unread.append((f"{label} band GHz '{r['band GHz']}'",
                                      "the band of the table 'Frequency range, power and efficiency' (checked there)"))
            else:
                claims.subbands.append(b)
            hi, lo = (level_of(r[col]) for col in JUDGMENT_COLUMNS[4:])
            if hi and lo:
                claims.levels.append(Levels(b, hi[0], hi[1], lo[0], lo[1]))
            else:
                for col, v in zip(JUDGMENT_COLUMNS[4:], (hi, lo)):
                    claims.unread.append((f"{label} {col} '{r[col]}'", "no level claimed" if r[col].strip() in NO_BAND
                                          else "no level read" if v is None else "its other level not read"))
    _, rows = table(section(text, "Power at a fixed frequency"))
    for r in rows:
        label = f"{r['divider']} {r['corner']} {r['input']} {r['offset V']} V"
        bench, corner = bench_of(r["divider"]), corner_of(r["corner"])
        f = re.fullmatch(r"(\d+(?:\.\d+)?) GHz", r["input"])
        why = why_unread(bench, corner, True, None if f and r["ratio"].isdigit() and number(r["supply uW"]) is not None
                         and number(r["offset V"]) is not None else "no figure read")
        if why:
            claims.unread.append((label, why))
            continue
        claims.powers.append(Power(r["divider"], bench, *corner, float(f.group(1)), float(r["offset V"]),
                                   int(r["ratio"]), float(r["supply uW"])))
    return claims


# ---------------------------------------------------------------- checks

@dataclasses.dataclass
class Verdict:
    claim: str
    claimed: str
    measured: str
    ok: bool            # the claim holds; for a damaged claim: the check treats it as it must
    word: str           # the verdict as printed
    message: str        # one line: the claim, the measured value, the limit
    failed: tuple = ()  # band: the points (roles) where the cell did not do what the claim says


def spec_at(c, ghz, load="inv"):
    return Spec(c.bench, load, c.corner, c.temp, c.vdd, c.offset, round(ghz, 4), c.n, c.settle)


def on_grid(x):
    return abs(x / GRID - round(x / GRID)) < 1e-6


def grid_of(b):
    """Every 0.05 GHz point from fmin to fmax (none when fmax is below fmin)."""
    k = int(round((b.fmax - b.fmin) / GRID))
    return [round(b.fmin + i * GRID, 4) for i in range(k + 1)]


def off_grid(b):
    """Why a band's edges are no band on the grid (None when they are)."""
    if b.fmax < b.fmin - 1e-9:
        return f"fmax {b.fmax:.2f} below fmin {b.fmin:.2f}"
    bad = [f"{w} {x:g}" for w, x in (("fmin", b.fmin), ("fmax", b.fmax)) if not on_grid(x)]
    return f"{' and '.join(bad)} off the {GRID:g} GHz grid" if bad else None


def inside_sample(b, k):
    """k grid points strictly inside the band, drawn by a generator seeded with SEED and the band."""
    inner = grid_of(b)[1:-1]
    rng = random.Random(f"{SEED}:{b.name()}:{b.what}:{b.fmin:.2f}-{b.fmax:.2f}")
    return sorted(rng.sample(inner, min(k, len(inner))))


def band_points(b, sample=None):
    """(role, GHz, must divide) of a band claim: one step beyond each claimed edge (must fail), fmin,
    fmax and the points inside (must divide): every grid point, or with `sample` K the K seeded ones."""
    step = f"{GRID:g}"
    inner = grid_of(b)[1:-1] if sample is None else inside_sample(b, sample)
    pts = [("fmin", b.fmin, True)] + [("inside", f, True) for f in inner] + [("fmax", b.fmax, True)]
    if not b.bottom:
        pts.insert(0, (f"fmin - {step}", b.fmin - GRID, False))
    if not b.top:
        pts.append((f"fmax + {step}", b.fmax + GRID, False))
    return pts


def band_specs(b, sample=None):
    return [s for _, f, _ in band_points(b, sample) for _, s, _ in b.legs(f)]


def leg_results(b, f, res):
    """[(word, Point or None, divides or None)] of every leg of b at f (None: not simulated)."""
    out = []
    for word, s, n in b.legs(f):
        p = res.get(s)
        out.append((word, p, None if p is None else p.divides(n)))
    return out


def point_ok(oks, inside):
    """A point inside a band: every leg simulated and dividing; outside: at least one leg simulated
    and not dividing. A leg not simulated never passes, either way."""
    return all(o is True for o in oks) if inside else any(o is False for o in oks)


def check_band(b, res, sample=None):
    """Inside points divide under every leg of the claim (every load; for a README band also every
    corner and mode); outside points fail under at least one."""
    failed, shown, why = [], [], None
    for reason, error in (("grid end", b.grid_error), ("off grid", off_grid(b))):
        if error:
            failed.append(reason)
            why = why or error
    inside_ok = inside_all = 0
    for role, f, inside in band_points(b, sample):
        legs = leg_results(b, f, res)
        oks = [o for _, _, o in legs]
        ok = point_ok(oks, inside)
        word = f"{f:.2f} {b.seen(oks)}{'' if ok else '!'}"
        if role == "inside":
            inside_all += 1
            inside_ok += ok
        if role != "inside" or not ok:
            shown.append(word)
        if role == "fmin" and b.fmax > b.fmin:
            shown.append("<inside>")
        if not ok:
            failed.append(role if role != "inside" else f"inside {f:.2f}")
            seen = "; ".join(f"{w}: {p.describe()}" for w, p, o in legs if o is not None and o != inside)
            unrun = sum(o is None for o in oks)
            seen += f"{'; ' if seen else ''}{unrun} leg(s) not simulated" if unrun else ""
            why = why or f"at {f:.2f} GHz ({role}) {seen}; limit: {b.limit(inside)}"
    shown = [f"[{inside_ok} of {inside_all} inside ok]" if x == "<inside>" else x for x in shown
             if x != "<inside>" or inside_all]
    head = b.head()
    bad = [x for x in failed if x.startswith("inside ")]
    fails = tuple(x for x in failed if not x.startswith("inside ")) + ((f"{len(bad)} inside",) if len(bad) > 3 else tuple(bad))
    return Verdict(f"{b.name()} {b.what}", b.edges(), f"({head}) " + " ".join(shown), not failed,
                   "holds" if not failed else "DOES NOT HOLD",
                   f"{b.name()} {b.what} {b.edges()}: " + (why or "holds") + ("" if len(bad) < 2 else
                   f" ({len(bad)} inside points fail: {', '.join(x[7:] for x in bad[:8])}{' ...' if len(bad) > 8 else ''})"),
                   fails)


def check_figure(name, claimed, unit, p, n, where, value, fmt):
    """A power-like figure of point p (dividing by n) against its claim, within POWER_TOL."""
    if not p.divides(n):
        return Verdict(name, f"{claimed:{fmt}} {unit}", f"no /{n}", False, "DOES NOT HOLD",
                       f"{name} {claimed:{fmt}} {unit}: at {where} not /{n} ({p.describe()}); "
                       f"limit: /{n} and within {POWER_TOL:.0%}")
    dev = claimed / value - 1
    holds = abs(dev) <= POWER_TOL * (1 + 1e-9)     # exactly 3 % off, as floating point gives it, holds
    return Verdict(name, f"{claimed:{fmt}} {unit}", f"{value:{fmt}} {unit} ({dev:+.1%})", holds,
                   "holds" if holds else "DOES NOT HOLD",
                   f"{name} {claimed:{fmt}} {unit}: measured {value:.4g} {unit} at {where}, "
                   f"claim {dev:+.1%} off; limit {POWER_TOL:.0%}")


def check_power(c, res):
    p = res[spec_at(c, c.ghz)]
    return check_figure(c.name(), c.uw, "uW", p, c.n, f"{c.ghz:g} GHz", (p.power or 0) * 1e6, ".0f")


def check_power_at_fmax(b, res):
    """The cell's supply at fmax with the inverter load."""
    p = res[spec_at(b, b.fmax)]
    return check_figure(f"{b.name()} power at fmax", b.power_uw, "uW", p, b.n, f"{b.fmax:.2f} GHz, inverter load",
                        (p.power or 0) * 1e6, ".0f")


def check_efficiency(b, res):
    p = res[spec_at(b, b.fmax)]
    return check_figure(f"{b.name()} GHz/mW", b.ghz_per_mw, "GHz/mW", p, b.n, f"{b.fmax:.2f} GHz, inverter load",
                        b.fmax / (p.power * 1e3) if p.power else 0, ".1f")


def fmax_specs(b):
    """The points a band's power figures need (the inverter load at fmax)."""
    return [spec_at(b, b.fmax)] if b.power_uw is not None or b.ghz_per_mw is not None else []


def level_specs(lv):
    """The points a level claim is measured over: every grid point of its band, inverter load."""
    return [spec_at(lv.band, f) for f in grid_of(lv.band)]


def measured_level(lv, which, res):
    """(V, GHz where it is reached) of Q's lowest high level ('hi') or highest low level ('lo') over
    the band's grid points, inverter load; (None, GHz) at the first point without a counted period."""
    got = []
    for f in grid_of(lv.band):
        p = res[spec_at(lv.band, f)]
        if p.levels is None:
            return None, f
        got.append((p.levels[0] if which == "hi" else p.levels[1], f))
    if not got:
        return None, lv.band.fmin
    return min(got) if which == "hi" else max(got)


def check_level(lv, which, res):
    """A level of Q against its claim: the volts within LEVEL_TOL of the measured level, the
    fraction within FRACTION_TOL of claimed volts / VDD."""
    b = lv.band
    v, frac = (lv.hi, lv.hi_frac) if which == "hi" else (lv.lo, lv.lo_frac)
    name = lv.name(which)
    claimed = f"{v:.3f} V ({frac:.3f})"
    limit = f"limit {LEVEL_TOL:g} V, fraction within {FRACTION_TOL:g} of {v:.3f} V / {b.vdd:.2f} V"
    m, f = measured_level(lv, which, res)
    if m is None:
        return Verdict(name, claimed, "no period", False, "DOES NOT HOLD",
                       f"{name} {claimed}: at {f:.2f} GHz Q has no counted output period; {limit}")
    dev, fdev = v - m, frac - v / b.vdd
    holds = abs(dev) <= LEVEL_TOL + 1e-12 and abs(fdev) <= FRACTION_TOL + 1e-12
    return Verdict(name, claimed, f"{m:.3f} V at {f:.2f} GHz ({dev:+.3f} V)", holds,
                   "holds" if holds else "DOES NOT HOLD",
                   f"{name} {claimed}: measured {m:.3f} V at {f:.2f} GHz (inverter load), claim {dev:+.3f} V off, "
                   f"fraction {fdev:+.3f} off claimed V / VDD; {limit}")


# damaged band claims: (edge, shift GHz, the point that must reject it); outward: the moved edge
# must divide; inward: the old edge, now one step outside, must fail
BAND_DAMAGE = (("fmax", +GRID, "fmax"), ("fmax", -GRID, f"fmax + {GRID:g}"),
               ("fmin", -GRID, "fmin"), ("fmin", +GRID, f"fmin - {GRID:g}"))
# damaged power claims: (factor on the measured value, must hold)
POWER_DAMAGE = ((1.031, False), (0.969, False), (1.029, True), (0.971, True))
# damaged level claims: (what, offset from the measured value, must hold); 'V': the volts (the
# fraction moved with them), 'fraction': the fraction (the volts as measured)
LEVEL_DAMAGE = (("V", +0.031, False), ("V", -0.031, False), ("V", +0.029, True), ("V", -0.029, True),
                ("fraction", +0.011, False), ("fraction", -0.011, False),
                ("fraction", +0.009, True), ("fraction", -0.009, True))


def damaged_band(b, edge, shift):
    return dataclasses.replace(b, **{edge: round(getattr(b, edge) + shift, 4)})


def band_damages(b):
    """The damaged copies of a band that its checks can reject: no damage to an edge marked as
    the grid's end (the report claims no edge there), no inward move of a one-point band."""
    return [d for d in BAND_DAMAGE if not (b.bottom and d[0] == "fmin") and not (b.top and d[0] == "fmax")
            and not (d[1] * (1 if d[0] == "fmin" else -1) > 0 and b.fmax - b.fmin < GRID / 2)]


def damage_specs(b):
    """The points that judge each damaged copy of b: the one point that must reject it."""
    out = []
    for e, sh, expect in band_damages(b):
        d = damaged_band(b, e, sh)
        out += [s for role, f, _ in band_points(d, 0) if role == expect for _, s, _ in d.legs(f)]
    return out


def check_damaged_band(b, edge, shift, expect, res):
    """The band b with one edge moved must be rejected, by the point `expect` (the one that sees
    the damage when b itself holds): inside points must divide under every load, outside points
    fail under at least one; the damaged claim is rejected when that point breaks its rule (seen:
    a leg simulated that does not divide, or every leg simulated and dividing)."""
    d = damaged_band(b, edge, shift)
    role, f, inside = next(x for x in band_points(d, 0) if x[0] == expect)
    oks = [o for _, _, o in leg_results(d, f, res)]
    caught = any(o is False for o in oks) if inside else all(o is True for o in oks)
    claimed = d.edges()
    what = f"{b.name()} {b.what} {edge} {shift:+.2f} GHz (damaged)"
    seen = (f"rejected at {expect}" if caught else "accepted") + f" ({f:.2f} {d.seen(oks)})"
    undamaged = "hold" if check_band(b, res, 0).ok else "do not hold"
    return Verdict(what, claimed, seen, caught, "rejected as it must" if caught else f"NOT REJECTED at {expect}",
                   f"{what} {claimed}: {seen}; limit: rejected at {expect} (the undamaged claim's edges {undamaged})")


def check_damaged_power(c, factor, must_hold, res):
    """The power claim c replaced by `factor` x the value measured for it, checked again."""
    p = res[spec_at(c, c.ghz)]
    what = f"{c.name()} x{factor:g} of measured (damaged)"
    must = "accepted" if must_hold else "rejected"
    if not p.divides(c.n):
        return Verdict(what, "-", f"no /{c.n}", False, f"NOT {must.upper()}",
                       f"{what}: no measured value ({p.describe()}); limit: /{c.n}")
    v = check_power(dataclasses.replace(c, uw=p.power * 1e6 * factor), res)
    seen = "accepted" if v.ok else "rejected"
    return Verdict(what, v.claimed, seen, v.ok == must_hold,
                   f"{seen} as it must" if v.ok == must_hold else seen.upper(),
                   f"{what}: {seen}, must be {must} ({v.message})")


def check_damaged_level(lv, which, kind, shift, must_hold, res):
    """A level claim of lv replaced by the measured level with its volts (kind 'V') or its fraction
    ('fraction') moved by `shift`, checked again."""
    what = f"{lv.name(which)} {kind} {shift:+.3f} off measured (damaged)"
    must = "accepted" if must_hold else "rejected"
    m, f = measured_level(lv, which, res)
    if m is None:
        return Verdict(what, "-", "no period", False, f"NOT {must.upper()}",
                       f"{what}: no measured level (no counted period at {f:.2f} GHz)")
    v = m + shift if kind == "V" else m
    frac = v / lv.band.vdd + (shift if kind == "fraction" else 0.0)
    d = dataclasses.replace(lv, **({"hi": v, "hi_frac": frac} if which == "hi" else {"lo": v, "lo_frac": frac}))
    r = check_level(d, which, res)
    seen = "accepted" if r.ok else "rejected"
    return Verdict(what, r.claimed, seen, r.ok == must_hold,
                   f"{seen} as it must" if r.ok == must_hold else seen.upper(),
                   f"{what}: {seen}, must be {must} ({r.message})")


# ---------------------------------------------------------------- the README's guaranteed range

README_TABLE = "Guaranteed division range per temperature"
README_COLUMNS = ("T C", "no bias (VBN 0 V), GHz", "guaranteed with that bias, GHz")
BIAS_COLUMN = "bias taken:"
NO_BIAS, WITH_BIAS = "no bias", "with that bias"
README_LOAD = (0.0, "y")    # the inverter load with no added capacitance
README_MODES = (2, 3)
README_BAND = r"(\d+(?:\.\d+)?)\s*-\s*(\d+(?:\.\d+)?)"


@dataclasses.dataclass(frozen=True)
class Guaranteed:
    """One band of the README's table 'Guaranteed division range per temperature' (GHz). Its legs
    at a grid point: both modes (/2 and /3 at the corner's offsets) at every corner (corner, VDD V,
    /2 offset V, /3 offset V, VBN V), all at the row's temperature, under both loads. `column`:
    NO_BIAS (VBN 0 V at every corner) or WITH_BIAS (the row's VBN per corner)."""
    temp: float
    corners: tuple
    column: str
    fmin: float
    fmax: float
    bench: str = "pex"
    loads: tuple = ("inv", "chain")
    bottom: bool = False
    top: bool = False
    settle: int = SETTLE
    grid_error: str = None
    what: str = "band"

    def name(self):
        at = ", ".join(f"{c.upper()} {vdd:.2f} V VBN {vbn:+.2f} V" for c, vdd, _, _, vbn in self.corners)
        return f"README {self.temp:g} C {self.column} ({at}; /2 and /3, both loads)"

    def edges(self):
        return f"{self.fmin:.2f}-{self.fmax:.2f} GHz"

    def legs(self, ghz):
        """Fixed order: the corners as the paragraph lists them, /2 then /3, inverter then chain."""
        return [(f"{c.upper()} /{n} {LOAD_WORDS[load]}",
                 Spec(self.bench, load, c, self.temp, vdd, off, round(ghz, 4), n, self.settle, vbn), n)
                for c, vdd, o2, o3, vbn in self.corners for n, off in zip(README_MODES, (o2, o3))
                for load in self.loads]

    def short(self):
        return [f"{c.upper()}/{n}{load[0]}" for c, *_ in self.corners for n in README_MODES for load in self.loads]

    def head(self):
        return f"{'/'.join(c.upper() for c, *_ in self.corners)} x /2,/3 x {'/'.join(self.loads)}"

    def limit(self, inside):
        word = f"each of {COUNT} periods within {PERIOD_TOL:.0%} of N T"
        return (f"{word} for /2 and /3 at every corner under every load" if inside else
                f"not {word} for at least one corner and mode under at least one load")

    def seen(self, oks):
        """'ok' when every leg divides, else the legs that do not ('no' ...) and how many were
        not simulated (a point's legs stop at the first that does not divide)."""
        if all(o is True for o in oks):
            return "ok"
        bad = [w for w, o in zip(self.short(), oks) if o is False]
        unrun = sum(o is None for o in oks)
        return (f"no:{','.join(bad)}" if bad else "?") + (f"(+{unrun} not run)" if unrun else "")


@dataclasses.dataclass
class Guarantees:
    bands: list       # Guaranteed, in the table's order (per row: no bias, then with that bias)
    unread: list      # entries read but not checked, with the reason
    corners: tuple    # the paragraph's (corner, VDD V, /2 offset V, /3 offset V)


def readme_error(what):
    return ValueError(f"verify: README '{README_TABLE}': {what}")


def readme_corner(item, known):
    """(corner, VDD V) of one corner the paragraph names, 'TT 1.20 V'."""
    word = item.split()[0] if item.split() else item
    if word not in known:
        raise readme_error(f"the corner '{item}' is not one the suite knows ({', '.join(known)})")
    m = re.fullmatch(r"(\S+) (\d+(?:\.\d+)?) V", item)
    if m:
        return word.lower(), float(m.group(2))
    if not re.search(r"\d V\b", item):
        raise readme_error(f"the corner '{item}' states no supply voltage (read like 'TT 1.20 V')")
    raise readme_error(f"the corner '{item}' is not read (read like 'TT 1.20 V')")


def read_readme(path):
    """The bands of the README's table 'Guaranteed division range per temperature' and the
    conditions its paragraph states; anything not stated, or stated in another shape, is a
    ValueError of one line."""
    text = open(path).read()
    m = re.search(rf"^{re.escape(README_TABLE)}\b", text, re.M)
    if not m:
        raise readme_error(f"{path} has no paragraph that begins '{README_TABLE}'")
    body = re.split(r"^#{1,6} ", text[m.start():], flags=re.M)[0]
    if not re.search(r"^\|", body, re.M):
        raise readme_error("no table follows the paragraph")
    prose, rows = table(body)
    para = " ".join(prose.split())
    known = [k.upper() for k in LIBS]
    cond = re.search(r"both modes must divide at (.+?), with both loads\b", para)
    if not cond:
        raise readme_error("the paragraph does not state where both modes must divide, with both loads "
                           "(read like 'both modes must divide at TT 1.20 V and at SS 1.08 V, with both loads')")
    supplies = {}
    for item in re.split(r"\s*,?\s+and(?:\s+at)?\s+|\s*,\s*(?:at\s+)?", cond.group(1).strip()):
        c, vdd = readme_corner(item.strip(), known)
        if c in supplies:
            raise readme_error(f"the corner {c.upper()} is named twice")
        supplies[c] = vdd
    if "extracted prescaler" not in para:
        raise readme_error("the paragraph does not name the extracted prescaler (the netlist the suite simulates)")
    off = re.search(r"offset source at VDD/(\d) for /(\d) and VDD/(\d) for /(\d): ([^;)]*)", para)
    if not off:
        raise readme_error("the paragraph states no clock offsets (read like 'ideal offset source at VDD/2 for /2 "
                           "and VDD/3 for /3: TT 0.60 / 0.40 V, SS 0.54 / 0.36 V')")
    k2, n2, k3, n3 = (int(off.group(i)) for i in range(1, 5))
    if (n2, n3) != README_MODES:
        raise readme_error(f"the offsets are stated for /{n2} and /{n3}, not for /2 and /3")
    offsets = {}
    for item in off.group(5).split(","):
        o = re.fullmatch(r"(\S+) (\d+(?:\.\d+)?) / (\d+(?:\.\d+)?) V", item.strip())
        if not o:
            raise readme_error(f"the offsets '{item.strip()}' are not read (read like 'TT 0.60 / 0.40 V')")
        c = o.group(1).lower()
        if c not in supplies:
            raise readme_error(f"offsets for '{o.group(1)}', a corner the paragraph does not make both modes divide at")
        offsets[c] = (float(o.group(2)), float(o.group(3)))
    for c, vdd in supplies.items():
        if c not in offsets:
            raise readme_error(f"the paragraph states no offsets for {c.upper()}")
        for n, k, v in zip(README_MODES, (k2, k3), offsets[c]):
            if abs(v - vdd / k) > 0.005 + 1e-9:
                raise readme_error(f"the /{n} offset {v:.2f} V of {c.upper()} {vdd:.2f} V is not VDD/{k} "
                                   f"({vdd / k:.3f} V) as the paragraph states")
    if not rows:
        raise readme_error("the table has no row")
    columns_of(rows, README_COLUMNS, README_TABLE)
    bias_cols = [h for h in rows[0] if h.startswith(BIAS_COLUMN)]
    if len(bias_cols) != 1:
        raise readme_error(f"the table has {len(bias_cols)} columns '{BIAS_COLUMN} ...' (one, like "
                           "'bias taken: TT / SS')")
    bias_col = bias_cols[0]
    order = [w.strip() for w in bias_col[len(BIAS_COLUMN):].split("/")]
    if sorted(w.lower() for w in order) != sorted(supplies) or any(w not in known for w in order):
        raise readme_error(f"the column '{bias_col}' names other corners than the paragraph "
                           f"({' / '.join(c.upper() for c in supplies)})")
    corners = tuple((c, vdd) + offsets[c] for c, vdd in supplies.items())
    out = Guarantees([], [], corners)
    for r in rows:
        t = r["T C"].strip()
        if not re.fullmatch(r"-?\d+(?:\.\d+)?", t):
            raise readme_error(f"the temperature '{t}' is not a number of C")
        parts = r[bias_col].split("/")
        if len(parts) != len(order):
            raise readme_error(f"the bias '{r[bias_col].strip()}' at {t} C does not give one VBN per corner "
                               f"({' / '.join(order)})")
        vbn = {}
        for w, p in zip(order, parts):
            v = re.fullmatch(r"([+-]?\d+(?:\.\d+)?)(?: V)?", p.strip())
            if not v:
                raise readme_error(f"the {w} bias '{p.strip()}' at {t} C is not a number (read like '+0.30 V' or '0')")
            vbn[w.lower()] = float(v.group(1))
        for column, col, bias in ((NO_BIAS, README_COLUMNS[1], {c: 0.0 for c in supplies}),
                                  (WITH_BIAS, README_COLUMNS[2], vbn)):
            entry = r[col].strip()
            if entry in NO_BAND:
                out.unread.append((f"README {t} C {column} '{entry}'",
                                   "no band claimed: only a scan of the whole grid could check it"))
                continue
            b = re.fullmatch(README_BAND, entry)
            if not b:
                raise readme_error(f"the band '{entry}' at {t} C ({column}) is not read (read like '5.85-8.35' or 'none')")
            out.bands.append(Guaranteed(float(t), tuple(x + (bias[x[0]],) for x in corners), column,
                                        float(b.group(1)), float(b.group(2))))
    return out


def swapped(b):
    """The damaged bias of a band: its corners' VBNs in reverse order (TT's taken by SS and SS's by
    TT); None where that changes nothing."""
    vbns = [x[4] for x in b.corners][::-1]
    if vbns == [x[4] for x in b.corners]:
        return None
    return dataclasses.replace(b, corners=tuple(x[:4] + (v,) for x, v in zip(b.corners, vbns)))


def readme_chains(bands, sample=None, swaps=True):
    """The points of the README's bands and their damaged copies, each the (Spec, N) of its legs in
    their fixed order: every point of band_points (edges, outside, inside: every grid point, or the
    K seeded ones), the one point that judges each damaged edge (which is one of those), and with
    `swaps` the same points with the biases swapped."""
    out = []
    for b in bands:
        out += [tuple((s, n) for _, s, n in b.legs(f)) for _, f, _ in band_points(b, sample)]
        for e, sh, expect in band_damages(b):
            d = damaged_band(b, e, sh)
            out += [tuple((s, n) for _, s, n in d.legs(f)) for role, f, _ in band_points(d, 0) if role == expect]
        s = swapped(b) if swaps else None
        if s is not None:
            out += [tuple((x, n) for _, x, n in s.legs(f)) for _, f, _ in band_points(b, sample)]
    return sorted(set(out), key=lambda legs: [s.folder() for s, _ in legs])


class Runs:
    """Each Spec simulated at most once, from any thread; `count`: the ngspice runs made."""

    def __init__(self, root, netlists, cap):
        self.root, self.netlists, self.cap = root, netlists, cap
        self.lock, self.futs, self.count = threading.Lock(), {}, 0

    def get(self, spec):
        with self.lock:
            fut = self.futs.get(spec)
            mine = fut is None
            if mine:
                fut = self.futs[spec] = cf.Future()
                self.count += 1
        if mine:
            try:
                fut.set_result(simulate(spec, self.root, self.netlists, self.cap))
            except BaseException as e:  # noqa: BLE001 (handed to every thread that waits for it)
                fut.set_exception(e)
        return fut.result()

    def results(self):
        return {s: f.result() for s, f in self.futs.items() if f.done() and not f.exception()}


def run_chains(chains, root, netlists, jobs):
    """({Spec: Point}, ngspice runs) of the README's points: the legs of each point one after the
    other, in their fixed order, until one does not divide (that decides the point either way: an
    inside point fails, an outside point fails as it must); at most `jobs` runs at once, each
    Spec once."""
    os.makedirs(root, exist_ok=True)
    runs = Runs(root, netlists, README_LOAD)

    def point(legs):
        for s, n in legs:
            if not runs.get(s).divides(n):
                return

    with cf.ThreadPoolExecutor(max_workers=jobs) as ex:
        for f in [ex.submit(point, legs) for legs in chains]:
            f.result()
    return runs.results(), runs.count


def check_swapped_bias(b, res, sample=None):
    """The band with its biases swapped (swapped()), judged at the band's own points: rejected where
    the swap changes a verdict, a point where the band holds its rule and the swapped copy does not;
    accepted where it changes none. Either is what the swap showed, not a failure of the suite: the
    bias may not matter at those points (nor where the band itself does not hold)."""
    s = swapped(b)
    changed, broken = [], []
    for role, f, inside in band_points(b, sample):
        was = point_ok([o for _, _, o in leg_results(b, f, res)], inside)
        oks = [o for _, _, o in leg_results(s, f, res)]
        now = point_ok(oks, inside)
        if was and not now:
            broken.append(f"{f:.2f} {s.seen(oks)}")
        if was != now:
            changed.append(f"{f:.2f} ({role}) {'holds' if was else 'fails'} -> {'holds' if now else 'fails'}")
    claim = f"{b.name()} {b.what}, VBN swapped (damaged)"
    seen = (f"rejected at {'; '.join(broken[:4])}{' ...' if len(broken) > 4 else ''}" if broken
            else "accepted: the swap breaks no point the band holds")
    moved = f"{len(changed)} verdict(s) changed" + (f": {'; '.join(changed[:6])}" if changed else "")
    return Verdict(claim, f"{s.edges()} at {', '.join(f'{c.upper()} {v:+.2f} V' for c, *_, v in s.corners)}",
                   f"{seen} ({moved})", True,
                   "rejected (the bias matters)" if broken else "accepted (the swap changes no verdict)",
                   f"{claim}: {seen}; {moved}")


def readme_checks(bands, res, sample=None, swaps=True):
    """Every README band, its damaged edges and (with `swaps`) its swapped bias, judged."""
    out = []
    for b in bands:
        out.append(check_band(b, res, sample))
        out += [check_damaged_band(b, e, sh, x, res) for e, sh, x in band_damages(b)]
        if swaps and swapped(b) is not None:
            out.append(check_swapped_bias(b, res, sample))
    return out


# ---------------------------------------------------------------- command line

def check_all(claims, netlists, root, jobs, sample=None):
    """Every check on every claim whose bench is at hand: verdicts, and rows not checked. Bands:
    every grid point inside, or with `sample` K the edges and K seeded points inside."""
    have = lambda c: c.bench in netlists or c.bench == "kit_div2"
    bands = [b for b in claims.bands + claims.subbands if have(b)]
    powers = [c for c in claims.powers if have(c)]
    levels_ = [lv for lv in claims.levels if have(lv.band)]
    unread = claims.unread + [(b.name(), "no netlist given for this bench")
                              for b in claims.bands + claims.subbands if not have(b)]
    unread += [(c.name(), "no netlist given for this bench") for c in claims.powers if not have(c)]
    unread += [(lv.name(w), "no netlist given for this bench") for lv in claims.levels if not have(lv.band)
               for w in ("hi", "lo")]
    specs = [s for b in bands for s in band_specs(b, sample) + damage_specs(b) + fmax_specs(b)]
    specs += [spec_at(c, c.ghz) for c in powers]
    specs += [s for lv in levels_ for s in level_specs(lv)]
    res = run_points(specs, root, netlists, claims.load, jobs)
    out = []
    for b in bands:
        out.append(check_band(b, res, sample))
        out += [check_damaged_band(b, e, sh, x, res) for e, sh, x in band_damages(b)]
        if b.power_uw is not None:
            out.append(check_power_at_fmax(b, res))
        if b.ghz_per_mw is not None:
            out.append(check_efficiency(b, res))
    for c in powers:
        out.append(check_power(c, res))
        out += [check_damaged_power(c, k, h, res) for k, h in POWER_DAMAGE]
    for lv in levels_:
        for which in ("hi", "lo"):
            out.append(check_level(lv, which, res))
            out += [check_damaged_level(lv, which, k, sh, h, res) for k, sh, h in LEVEL_DAMAGE]
    return out, unread


def print_table(verdicts, unread):
    rows = [("claim", "claimed", "measured", "verdict")]
    rows += [(v.claim, v.claimed, v.measured, v.word) for v in verdicts]
    wid = [max(len(r[i]) for r in rows) for i in range(4)]
    for i, r in enumerate(rows):
        print("  ".join(x.ljust(w) for x, w in zip(r, wid)).rstrip())
        if i == 0:
            print("  ".join("-" * w for w in wid))
    for label, why in unread:
        print(f"not checked: {label}: {why}")
    bad = [v for v in verdicts if not v.ok]
    for v in bad:
        print("FAIL " + v.message)
    print(f"{len(verdicts) - len(bad)} of {len(verdicts)} checks hold; {len(unread)} row(s) not checked")


def parse_range(text):
    a, b, s = (float(x) for x in text.split(":"))
    return [round(a + i * s, 4) for i in range(int(round((b - a) / s)) + 1)]


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sp = ap.add_subparsers(dest="cmd", required=True)
    c = sp.add_parser("check", help="every claim of the report re-measured")
    c.add_argument("report"); c.add_argument("pex"); c.add_argument("subckt")
    c.add_argument("--rc", help="the cell extracted with wire resistance, for the rows 'with R'")
    c.add_argument("--load", help="the capacitance beside the inverter instead of the report's: "
                                  "'none', '2 fF on Q', '2 fF on its output'")
    c.add_argument("--sample", type=int, help="K: per band only its edges, one step beyond each and K seeded "
                                              "points inside (default: every grid point inside)")
    c.add_argument("--out", default=os.path.join("build", "verify"))
    c.add_argument("--jobs", type=int, default=default_jobs())
    r = sp.add_parser("readme", help="the README's table 'Guaranteed division range per temperature' re-measured")
    r.add_argument("readme"); r.add_argument("pex"); r.add_argument("subckt")
    r.add_argument("--sample", type=int, help="K: per band only its edges, one step beyond each and K seeded "
                                              "points inside, no bias swap (default: every grid point inside)")
    r.add_argument("--out", default=os.path.join("build", "verify-readme"))
    r.add_argument("--jobs", type=int, default=default_jobs())
    s = sp.add_parser("scan", help="one bench over a frequency grid, point by point")
    s.add_argument("pex"); s.add_argument("subckt")
    s.add_argument("--report", default=os.path.join(HERE, "..", "..", "reports", "prescaler23.md"),
                   help="the report whose capacitance beside the inverter is used")
    s.add_argument("--load", help="the capacitance beside the inverter instead of the report's: "
                                  "'none', '2 fF on Q', '2 fF on its output'")
    s.add_argument("--bench", default="pex", choices=BENCHES)
    s.add_argument("--with", dest="with_load", default="inv", choices=sorted(LOAD_WORDS),
                   help="inv: the inverter on Q; chain: the next jb_prescaler23 on Q")
    s.add_argument("--settle", type=int, default=SETTLE, help="input periods before counting")
    s.add_argument("--corner", default="tt", choices=sorted(LIBS))
    s.add_argument("--temp", type=float, help="C (default: the kit corner's)")
    s.add_argument("--vdd", type=float, help="V (default: the kit corner's)")
    s.add_argument("--offset", type=float, required=True)
    s.add_argument("--vbn", type=float, default=0.0, help="V, positive = forward (default 0)")
    s.add_argument("--n", type=int, required=True)
    s.add_argument("--ghz", required=True, help="FROM:TO:STEP")
    s.add_argument("--out", default=os.path.join("build", "verify-scan"))
    s.add_argument("--jobs", type=int, default=default_jobs())
    a = ap.parse_args()
    try:
        return run(a)
    except ValueError as e:
        sys.exit(str(e))


def run(a):
    netlists = {"pex": (a.pex, a.subckt)}
    if a.cmd == "check":
        if a.rc:
            netlists["rc"] = (a.rc, a.subckt)
        claims = read_claims(a.report, a.load)
        print(f"bench: sine {AMP} V at the stated offset, VDD from each corner label, VNW = VDD, VBN 0 V; "
              f"loads: {load_words(claims.load, claims.chain)} "
              f"({'capacitance given' if a.load else 'as the report states'}); bands: "
              + ("every grid point" if a.sample is None else f"edges and {a.sample} seeded points inside"))
        verdicts, unread = check_all(claims, netlists, a.out, a.jobs, a.sample)
        print_table(verdicts, unread)
        return 0 if all(v.ok for v in verdicts) else 1
    if a.cmd == "readme":
        g = read_readme(a.readme)
        if not os.path.exists(a.pex):
            raise ValueError(f"verify: no netlist {a.pex}")
        subckt_pins(a.pex, a.subckt)
        at = "; ".join(f"{c.upper()} {vdd:.2f} V, offsets {o2:.2f} / {o3:.2f} V" for c, vdd, o2, o3 in g.corners)
        print(f"bench: extracted {a.subckt}, sine {AMP} V at each corner's offset for /2 and /3 ({at}), the row's "
              f"temperature, VNW = VDD, VBN as the column states; loads: {load_words(README_LOAD, False)} and the "
              f"next jb_prescaler23 clocked by Q (Q judged); bands: "
              + ("every grid point, and the biases swapped" if a.sample is None else
                 f"edges and {a.sample} seeded points inside"))
        swaps = a.sample is None
        res, count = run_chains(readme_chains(g.bands, a.sample, swaps), a.out, netlists, a.jobs)
        verdicts = readme_checks(g.bands, res, a.sample, swaps)
        print_table(verdicts, g.unread)
        print(f"ngspice runs: {count}")
        return 0 if all(v.ok for v in verdicts) else 1
    if a.bench == "rc":
        netlists["rc"] = (a.pex, a.subckt)
    kit = KIT_CORNERS.get(a.corner)
    if kit is None and (a.temp is None or a.vdd is None):
        raise ValueError(f"verify: the corner '{a.corner}' needs --temp and --vdd (the kit's corners: "
                         f"{', '.join(KIT_CORNERS)})")
    temp = a.temp if a.temp is not None else kit[0]
    vdd = a.vdd if a.vdd is not None else kit[1]
    cap = load_arg(a.load) if a.load else load_of(open(a.report).read())
    specs = [Spec(a.bench, a.with_load, a.corner, temp, vdd, a.offset, f, a.n, a.settle, a.vbn)
             for f in parse_range(a.ghz)]
    res = run_points(specs, a.out, netlists, cap, a.jobs)
    print(f"{a.bench} {a.corner.upper()} {vdd:.2f} V {temp:g} C offset {a.offset:.2f} V, VBN {a.vbn:+.2f} V, /{a.n}, "
          + (load_words(cap, False) if a.with_load == "inv" else "chain load (next jb_prescaler23 on Q)")
          + f", settling {a.settle} T")
    for spec in specs:
        p = res[spec]
        pw = f"{p.power * 1e6:.1f} uW" if p.power else "-"
        lv = f"Q {p.levels[0]:.3f}/{p.levels[1]:.3f} V" if p.levels else "Q no period"
        print(f"{spec.ghz:8.2f} GHz  {'/' + str(a.n) if p.divides(a.n) else 'no':3}  {p.describe()}  {lv}  {pw}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
