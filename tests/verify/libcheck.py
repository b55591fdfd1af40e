"""Independent re-measurement of the Liberty files (lib/jetbias_*.lib): every entry type of every
cell against a simulation that shares no code with the characterizer (sim/charlib.py) and none
with sim/ at all: its own Liberty reader, its own stimulus for each cell (written here from each
cell's function in the README and its hand CDL), its own decks, waveform reading and measurement.

  python3 tests/verify/libcheck.py check LIB PEXDIR --models mos_tt [--cells a,b] [--sample]
                                         [--out DIR] [--jobs N] [--save results.json]
  python3 tests/verify/libcheck.py judge LIB results.json      judge a Liberty against saved results

PEXDIR holds the extracted netlist of each cell in its sign-off row, chk_<cell>.pex.spice with the
subcircuit chk_<cell> (for jb_clkmode: jb_clkmode.pex.spice, jb_clkmode); pins are read from the
.subckt line by name (SUB VSS -> 0, VDD VNW -> the supply, VBN -> 0 V). --models is the kit's
section of cornerMOSlv.lib for the corner; the supply and temperature are the checker's own for that
corner (CORNERS), and the header must state them.

Conventions: those the Liberty header states (the project's: delays 50 % to 50 %, transitions
20-80 % of VDD); an input slew s is a linear ramp of s / (upper - lower threshold) from rail to rail; edges that set a state have a 0.05 ns
slew and come 1.5 ns apart. Internal energy of an arc: supply energy from the start of the input
ramp over 1.5 ns after its end, less the power of the last 0.3 ns of that window times its length,
less C_load x VDD^2 for a rising output. Input pin energy likewise for an edge that changes no
output. Input capacitance: the charge the pin's source delivers from the start of its ramp to
1.0 ns after its end, divided by VDD, on the smallest load at 0.05 ns. Leakage: .op at each input
vector for static cells; for cells that hold state on floating nodes the mean supply power 1 to
2 ns after the last edge that set the state (dividers: 0.5 to 1 ns), the pin levels read there.
Setup and hold: the data edge at the claimed offset +/- a margin: at claim + margin the latch or
flip-flop must capture (setup) or keep (hold) the right value, at claim - margin it must not;
capture = the output at the right rail (10 %) 1.5 ns after the clock edge and never across 50 %
the other way after it, and for the flip-flop a clock-to-output delay at most 1.1 x its delay with
the data 0.5 ns away from the edge.

What is compared (each a row of the table; a row that can't be measured is an error, never a pass):
  delay, transition (cell_rise/fall, rise/fall_transition): every timing arc of every output at
    three grid points of its table (the nominal 0.05 ns slew x smallest load, smallest slew x largest
    load, largest slew x second load), in every state this file knows that makes the arc (a clock's
    earlier edges at the measured slew); the table must hold the slowest state (min for max is
    caught where the states differ); within 5 % + 2 ps.
    A Liberty arc this file has no stimulus for, or an arc the cell makes that the Liberty lacks,
    is a failure; so is a timing_sense or timing_type that the simulated edges contradict.
  internal power of each arc: at the two points with the smaller loads, the energy of the
    slowest state's edge, within 8 % + 0.2 fJ.
  input capacitance (capacitance, rise_capacitance, fall_capacitance): the largest over every edge
    of that pin in this file's stimuli at 0.05 ns on the smallest load, within 10 %.
  input pin energy (internal_power of an input pin): the largest over the pin's edges that change
    no output (chains of such edges per cell; a divider's clock edges without an output swing,
    supply energy up to the next edge) at 0.05 ns, within 10 % + 0.2 fJ.
  leakage_power of each state (`when`) and cell_leakage_power (their mean): within 5 % + 1 pW
    (static cells), 5 % + 5 pW (states held on floating nodes, 1 ps transient step).
  setup and hold of every constraint: margin 10 ps.
  max_transition and max_capacitance: equal to the largest index of the cell's tables.
  jb_clkmode (an analog macro, no arcs): leakage per MODE (.op, the kit's resistor and capacitor
    corners with the MOS corner), CKIN and MODE capacitance with CKP loaded by the Liberty's own
    jb_prescaler23 CK capacitance, the charge over the 0.05 ns edge and 0.1 ns after it.
  what each cell does (judge_function): every `function` of an output pin, and of a `latch` group
    `enable` and `data_in`, of an `ff` group `clocked_on` and `next_state`, read by this file's own
    expression parser (! ' ^ & * space | + ( ) 0 1) and evaluated in three values, against the
    simulated cell: combinational cells by .op at every input vector (the leakage run), latches and
    the flip-flop by a transient from each clock level and data vector, clock toggled, data moved to
    every vector, clock back (edges 0.05 ns, 1.5 ns apart: no dynamic node holds longer than
    4.5 ns), the dividers by their free-running clock (the arcs' run); outputs sampled just before
    each next edge, 1 above 0.7 VDD, 0 below 0.3 VDD, between is no level (a failure where the
    Liberty gives one). A disagreement where the Liberty says the state holds names enable /
    clocked_on; loaded states that disagree the same way at each data vector name data_in /
    next_state (or the output's function: an inverted output and an inverted data_in are the same
    cell). Each must be seen at every data vector, with a change of state to 0 and to 1 and a hold
    of each state, else "not checked: <cell> <attribute>"; so is any other attribute of a cell or
    pin (statetable, clear, preset, three_state, ...) and a function on a cell without a stimulus
    here. `clock : true` must be on the pins of enable / clocked_on and only there.
  the header (judge_header): every unit read ('1ns', (1, pf), ...; unknown, missing or unparsable
    is an error) and every number of the tables read by it; stimuli made and delays and
    transitions measured at the header's thresholds (a ramp of the index slew between the slew
    thresholds, delays from the input threshold to the output threshold; judge recomputes them from
    every whole-percent crossing of each output edge, so a header judged against saved results is
    measured at its own thresholds); the tables' input slew and load at the header's thresholds
    and units must be the stimulus simulated; the median of simulated / Liberty over the delays,
    capacitances, static leakages and internal energies (capacitive_load_unit x voltage_unit^2)
    within 0.8-1.25; the thresholds equal to the convention the project states (20-80 %, 50 %;
    slew_derate_from_library 1), so a move too small for the tolerances (21/79 %) fails too;
    current_unit and pulling_resistance_unit (no table uses them) equal to the convention (1uA,
    1kohm); nom_voltage, voltage_map, operating_conditions and nom_temperature against the corner
    simulated (CORNERS: the README's TT 1.20 V 27 C, SS 1.08 V 125 C, FF 1.32 V -40 C, by --models).
A factor of 2 in any of these, a rise swapped with a fall, a sense or edge type swapped, or the
fastest state for the slowest is outside these limits wherever the two differ by more than the
tolerance (tests/test_libcheck.py plants each).
"""
import argparse
import bisect
import concurrent.futures as cf
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")

NOM = 0.05          # ns: slew of every edge that sets a state
GAP = 1.5           # ns between edges (after the ramp)
TAIL = 0.3          # ns: the window's last part, whose power is the static part
CAP_AFTER = 1.0     # ns after the ramp: end of the input charge window
SETTLE = 1.5        # ns after the clock edge: the captured value is read
MARGIN = 0.010      # ns: setup/hold margin
TMAX = os.environ.get("LIBCHECK_TMAX", "5p")   # the transient's largest step (2 ps gave the same verdicts)
TOL = {"delay": (0.05, 0.002), "transition": (0.05, 0.002), "power": (0.08, 0.0002),
       "pin_power": (0.10, 0.0002), "capacitance": (0.10, 0.0), "leak_static": (0.05, 1.0),
       "leak_dynamic": (0.05, 5.0)}


class CheckError(Exception):
    """The check could not be made (a missing section, an unparsed value, a run that failed)."""


# ----------------------------------------------------------------------------------------
# Liberty reader (its own: groups, simple and complex attributes)
# ----------------------------------------------------------------------------------------

class Group:
    def __init__(self, kind, args):
        self.kind, self.args, self.attrs, self.groups = kind, args, {}, []

    def sub(self, kind, arg=None):
        return [g for g in self.groups if g.kind == kind and (arg is None or (g.args and g.args[0] == arg))]

    def one(self, kind, arg=None):
        gs = self.sub(kind, arg)
        if len(gs) != 1:
            raise CheckError(f"{self.kind}({','.join(self.args)}): {len(gs)} groups {kind}({arg or ''})")
        return gs[0]

    def num(self, key):
        if key not in self.attrs:
            raise CheckError(f"{self.kind}({','.join(self.args)}): no attribute {key}")
        try:
            return float(self.attrs[key])
        except ValueError:
            raise CheckError(f"{self.kind}({','.join(self.args)}): {key} = {self.attrs[key]!r} is not a number")


TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)


def read_liberty(text):
    """The library group; a Liberty whose groups do not close, or that holds anything the reader
    does not know, is an error."""
    toks = [t for t in TOKEN.findall(text) if t.strip() and not t.startswith("/*") and t != "\\\n"]
    if sum(len(t) for t in TOKEN.findall(text)) != len(text):
        raise CheckError("Liberty: characters the reader does not know")
    pos = 0

    def val(t):
        return t[1:-1] if t.startswith('"') else t

    def body(g):
        nonlocal pos
        while True:
            if pos >= len(toks):
                raise CheckError(f"Liberty: the file ends inside {g.kind}({','.join(g.args)})")
            t = toks[pos]
            if t == "}":
                pos += 1
                return g
            name = t
            pos += 1
            nxt = toks[pos] if pos < len(toks) else None
            if nxt is None:
                raise CheckError(f"Liberty: the file ends inside {g.kind}({','.join(g.args)})")
            if nxt == ":":
                pos += 1
                v = []
                while pos < len(toks) and toks[pos] != ";":
                    v.append(val(toks[pos]))
                    pos += 1
                if pos >= len(toks):
                    raise CheckError(f"Liberty: attribute {name} without ';'")
                pos += 1
                g.attrs[name] = " ".join(v)
            elif nxt == "(":
                pos += 1
                args = []
                while pos < len(toks) and toks[pos] != ")":
                    if toks[pos] != ",":
                        args.append(val(toks[pos]))
                    pos += 1
                pos += 1
                nxt = toks[pos] if pos < len(toks) else None
                if nxt == "{":
                    pos += 1
                    g.groups.append(body(Group(name, args)))
                elif nxt == ";":
                    pos += 1
                    g.attrs.setdefault(name + "()", []).append(args)
                else:
                    raise CheckError(f"Liberty: after {name}(...) neither '{{' nor ';'")
            else:
                raise CheckError(f"Liberty: unexpected token {nxt!r} after {name!r}")

    if len(toks) < 4 or toks[0] != "library" or toks[1] != "(":
        raise CheckError("Liberty: no library group")
    pos = 0
    name = toks[0]
    pos = 1
    pos += 1
    args = []
    while toks[pos] != ")":
        args.append(val(toks[pos]))
        pos += 1
    pos += 1
    if toks[pos] != "{":
        raise CheckError("Liberty: library without a body")
    pos += 1
    lib = body(Group(name, args))
    if pos != len(toks):
        raise CheckError("Liberty: text after the library group")
    return lib


def table(g):
    """(index_1, index_2 or None, rows) of a table group."""
    def nums(s):
        try:
            return [float(x) for x in s.replace("\\", " ").replace(",", " ").split()]
        except ValueError:
            raise CheckError(f"{g.kind}: unparsed numbers {s!r}")
    idx = g.attrs.get("index_1()")
    vals = g.attrs.get("values()")
    if vals is None:
        raise CheckError(f"{g.kind}: no values")
    i1 = nums(idx[0][0]) if idx else None
    i2 = nums(g.attrs["index_2()"][0][0]) if "index_2()" in g.attrs else None
    rows = [nums(r) for r in vals[0]]
    if i1 and i2 and (len(rows) != len(i1) or any(len(r) != len(i2) for r in rows)):
        raise CheckError(f"{g.kind}: table shape does not match its indices")
    return i1, i2, rows


def cells_of(lib):
    return {c.args[0]: c for c in lib.sub("cell")}


# ----------------------------------------------------------------------------------------
# What each cell does: the stimuli, written here from each cell's function
# ----------------------------------------------------------------------------------------
# An arc context: the related pin's edge (rel, rdir), the output's edge it must cause (out, odir),
# the edge type (combinational / rising_edge / falling_edge), the initial levels and the edges that
# set the state before it (each NOM slew, GAP apart).

def ctx(rel, rdir, out, odir, ttype, init, pre=()):
    return dict(rel=rel, rdir=rdir, out=out, odir=odir, ttype=ttype, init=dict(init), pre=list(pre))


def _comb_arcs(inp, out, invert, others=({},)):
    res = []
    for o in others:
        res.append(ctx(inp, "rise", out, "fall" if invert else "rise", "combinational", dict(o, **{inp: 0})))
        res.append(ctx(inp, "fall", out, "rise" if invert else "fall", "combinational", dict(o, **{inp: 1})))
    return res


def _latch(d, ck, q, open_lvl, fixed=None, invert=False):
    """A latch transparent while ck = open_lvl: D -> Q while open; the opening edge of ck after
    D changed while closed."""
    fixed = fixed or {}
    closed = 1 - open_lvl
    edge = "rise" if open_lvl else "fall"
    ttype = "rising_edge" if open_lvl else "falling_edge"
    res = []
    for d0 in (0, 1):
        qn = (1 - d0) ^ invert
        res.append(ctx(d, "rise" if d0 == 0 else "fall", q, "rise" if qn else "fall", "combinational",
                       dict(fixed, **{ck: open_lvl, d: d0})))
        res.append(ctx(ck, edge, q, "rise" if qn else "fall", ttype, dict(fixed, **{ck: open_lvl, d: d0}),
                       [(ck, closed), (d, 1 - d0)]))
    return res


CELLS = {
    "jb_inv_x1": dict(ins=["A"], outs=["Y"], static=True, arcs=_comb_arcs("A", "Y", True)),
    "jb_inv_x2": dict(ins=["A"], outs=["Y"], static=True, arcs=_comb_arcs("A", "Y", True)),
    "jb_inv_x4": dict(ins=["A"], outs=["Y"], static=True, arcs=_comb_arcs("A", "Y", True)),
    "jb_buf_x2": dict(ins=["A"], outs=["X"], static=True, arcs=_comb_arcs("A", "X", False)),
    "jb_buf_x8": dict(ins=["A"], outs=["X"], static=True, arcs=_comb_arcs("A", "X", False)),
    "jb_tiehi": dict(ins=[], outs=["HI"], static=True, arcs=[], level={"HI": 1}),
    "jb_tielo": dict(ins=[], outs=["LO"], static=True, arcs=[], level={"LO": 0}),
    # Y = !((A1 & A2) | B): each input with the others at every setting that lets it decide Y
    "jb_aoi21_x1": dict(ins=["A1", "A2", "B"], outs=["Y"], static=True, arcs=(
        _comb_arcs("A1", "Y", True, [{"A2": 1, "B": 0}]) + _comb_arcs("A2", "Y", True, [{"A1": 1, "B": 0}])
        + _comb_arcs("B", "Y", True, [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]))),
    # ETSPC n: Y = 0 while CK = 1; Y = 1 while CK = 0 and D = 0; else Y holds
    "jb_etspc_n": dict(ins=["CK", "D"], outs=["Y"], arcs=[
        ctx("CK", "rise", "Y", "fall", "combinational", {"CK": 0, "D": 0}),
        ctx("CK", "rise", "Y", "fall", "combinational", {"CK": 0, "D": 0}, [("D", 1)]),
        ctx("CK", "fall", "Y", "rise", "combinational", {"CK": 1, "D": 0}),
        ctx("D", "fall", "Y", "rise", "combinational", {"CK": 1, "D": 1}, [("CK", 0)]),
    ], quiet=[({"CK": 0, "D": 0}, "D+* D-* CK+ D+* D-* D+ CK-* CK+*")],
        states=[({"CK": 0, "D": 0}, []), ({"CK": 0, "D": 0}, [("D", 1)]), ({"CK": 1, "D": 0}, []),
                ({"CK": 1, "D": 1}, []), ({"CK": 1, "D": 1}, [("CK", 0)])]),
    # ETSPC p: Y = 1 while CK = 0 and D = 0; Y = 0 while CK = 1 and D = 1; else Y holds
    "jb_etspc_p": dict(ins=["CK", "D"], outs=["Y"], arcs=[
        ctx("CK", "fall", "Y", "rise", "combinational", {"CK": 1, "D": 1}, [("D", 0)]),
        ctx("D", "rise", "Y", "fall", "combinational", {"CK": 0, "D": 0}, [("CK", 1)]),
    ], quiet=[({"CK": 1, "D": 1}, "D-* D+* D- CK- CK+* CK-*")],
        states=[({"CK": 1, "D": 1}, []), ({"CK": 1, "D": 1}, [("D", 0)]), ({"CK": 0, "D": 1}, []),
                ({"CK": 0, "D": 0}, []), ({"CK": 0, "D": 0}, [("CK", 1)])]),
    "jb_tspc_lh": dict(ins=["CK", "D"], outs=["Q"], arcs=_latch("D", "CK", "Q", 1),
                       quiet=[({"CK": 1, "D": 0}, "CK-* D+* D-* CK+* D+ CK-* D-* D+*")],
                       states=[({"CK": 1, "D": 0}, []), ({"CK": 1, "D": 1}, []), ({"CK": 1, "D": 0}, [("CK", 0)]),
                               ({"CK": 1, "D": 0}, [("CK", 0), ("D", 1)]), ({"CK": 1, "D": 1}, [("CK", 0)]),
                               ({"CK": 1, "D": 1}, [("CK", 0), ("D", 0)])],
                       checks=dict(ck="CK", close="fall", data={"D": ({}, False)}, ff=False)),
    "jb_tspc_ll": dict(ins=["CK", "D"], outs=["Q"], arcs=_latch("D", "CK", "Q", 0),
                       quiet=[({"CK": 0, "D": 0}, "CK+* CK-* CK+* D+* D-* CK- D+ CK+* D-* D+*")],
                       states=[({"CK": 0, "D": 0}, []), ({"CK": 0, "D": 1}, []), ({"CK": 0, "D": 0}, [("CK", 1)]),
                               ({"CK": 0, "D": 0}, [("CK", 1), ("D", 1)]), ({"CK": 0, "D": 1}, [("CK", 1)]),
                               ({"CK": 0, "D": 1}, [("CK", 1), ("D", 0)])],
                       checks=dict(ck="CK", close="rise", data={"D": ({}, False)}, ff=False)),
    # Q = !A | B while CK = 0; holds while CK = 1
    "jb_imp_latch": dict(ins=["A", "B", "CK"], outs=["Q"], arcs=(
        _latch("A", "CK", "Q", 0, fixed={"B": 0}, invert=True) + _latch("B", "CK", "Q", 0, fixed={"A": 1})),
        quiet=[({"CK": 0, "A": 0, "B": 0}, "B+* B-* CK+* A+* A-* B+* B-* CK-* B+ A+* A-* B- A+ CK+* CK-*"),
               ({"CK": 0, "A": 1, "B": 1}, "CK+ B-* CK- CK+ B+*")],
        states=[({"CK": 0, "A": a, "B": b}, []) for a in (0, 1) for b in (0, 1)]
        + [({"CK": 0, "A": 0, "B": 0}, [("CK", 1)]), ({"CK": 0, "A": 1, "B": 0}, [("CK", 1)])],
        checks=dict(ck="CK", close="rise", data={"A": ({"B": 0}, True), "B": ({"A": 1}, False)}, ff=False)),
    # QN = NOT D captured at CK falling
    "jb_dff_neg": dict(ins=["CK", "D"], outs=["QN"], arcs=[
        ctx("CK", "fall", "QN", "fall", "falling_edge", {"CK": 1, "D": 0}, [("CK", 0), ("CK", 1), ("D", 1)]),
        ctx("CK", "fall", "QN", "fall", "falling_edge", {"CK": 1, "D": 0}, [("CK", 0), ("D", 1), ("CK", 1)]),
        ctx("CK", "fall", "QN", "rise", "falling_edge", {"CK": 1, "D": 1}, [("CK", 0), ("CK", 1), ("D", 0)]),
        ctx("CK", "fall", "QN", "rise", "falling_edge", {"CK": 1, "D": 1}, [("CK", 0), ("D", 0), ("CK", 1)]),
    ], quiet=[({"CK": 1, "D": 0}, "CK- D+* D-* CK+* D+* D-* CK-* CK+ D+ CK- CK+*")],
        states=[({"CK": 1, "D": d0}, [("CK", 0)] + ([("D", 1 - d0)] if f else []) + ([("CK", 1)] if h else []))
                for d0 in (0, 1) for f in (0, 1) for h in (0, 1)],
        checks=dict(ck="CK", close="fall", data={"D": ({}, True)}, ff=True)),
    # dividers: a free-running clock (half period: the Moebius cell 1.5 ns + the ramp, the
    # prescaler 0.4 ns), output edges after the clock edges
    "jb_mobius_div2": dict(ins=["CK"], outs=["QN"], divider=lambda r: 1.5 + r, leak_win=(0.5, 1.0)),
    "jb_prescaler23": dict(ins=["CK"], outs=["Q"], divider=lambda r: 0.4, leak_win=(0.5, 1.0)),
}
# the clock-offset mode cell: an rppd divider sets CKP, MODE switches it, CKIN is coupled by cap_cmim;
# leakage per MODE by .op, input capacitance with CKP loaded by the Liberty's own jb_prescaler23 CK
# pin capacitance, the charge over the 0.05 ns edge and 0.1 ns after it
CELLS["jb_clkmode"] = dict(ins=["CKIN", "MODE"], outs=["CKP"], static=True, macro=True)
PASSIVES = {"mos_tt": ("res_typ", "cap_typ"), "mos_ss": ("res_wcs", "cap_wcs"), "mos_ff": ("res_bcs", "cap_bcs")}
PHYSICAL = ("jb_tap", "jb_endcap", "jb_fill_x1", "jb_fill_x2", "jb_fill_x4")


# ----------------------------------------------------------------------------------------
# decks and waveforms
# ----------------------------------------------------------------------------------------

# the slew thresholds the stimuli are made for (the measured Liberty's header, set by measure())
THR = {"slew_lower_threshold_pct_rise": 20.0, "slew_upper_threshold_pct_rise": 80.0,
       "slew_lower_threshold_pct_fall": 20.0, "slew_upper_threshold_pct_fall": 80.0,
       "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
       "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0}


def at_thresholds(rec, thr):
    """(delay, transition) of a recorded edge at the thresholds thr: the input's crossing at its
    input threshold to the output's at its output threshold; the output between its slew thresholds.
    None where the output did not pass a level (or a threshold is not a whole percent)."""
    def x(p):
        if abs(p - round(p)) > 1e-9:
            return None
        return rec["xs"].get(str(int(round(p))))
    o = rec["odir"]
    xo = x(thr[f"output_threshold_pct_{o}"])
    xl, xh = x(thr[f"slew_lower_threshold_pct_{o}"]), x(thr[f"slew_upper_threshold_pct_{o}"])
    dl = None if xo is None else xo - in_cross(rec["a"], rec["b"], rec["rdir"], thr[f"input_threshold_pct_{rec['rdir']}"])
    tr = None if xl is None or xh is None else abs(xh - xl)
    return dl, tr


def ramp(s, d="rise"):
    """A linear rail-to-rail ramp whose time between the header's slew thresholds is s."""
    return s / ((THR[f"slew_upper_threshold_pct_{d}"] - THR[f"slew_lower_threshold_pct_{d}"]) / 100.0)


def edge_at(t, r, d):
    """(start, end) of a ramp of length r that passes the header's input threshold at t."""
    p = THR[f"input_threshold_pct_{d}"] / 100.0
    a = t - r * (p if d == "rise" else 1 - p)
    return a, a + r


def in_cross(a, b, d, pct):
    """When a linear rail-to-rail ramp over [a, b] in direction d passes pct % of VDD."""
    return a + (b - a) * (pct / 100.0 if d == "rise" else 1 - pct / 100.0)


def out_levels(t, v, vdd, x50, a, b, s):
    """Crossings of an output edge (s = +1 rising, -1 falling) at every whole percent of VDD: the
    levels before 50 % on its way, the last crossing in [a, x50]; those after, the first in [x50, b]."""
    xs = {"50": x50}
    for p in range(1, 100):
        if p == 50:
            continue
        lvl = p / 100.0 * vdd
        if (p < 50) == (s > 0):
            c = cross(t, v, lvl, a, x50, s)
            if c:
                xs[str(p)] = c[-1]
        else:
            c = first_cross(t, v, lvl, x50, b, s)
            if c is not None:
                xs[str(p)] = c
    return xs


def subckt_pins(net, sub):
    for line in open(net):
        w = line.split()
        if len(w) > 2 and w[0].lower() == ".subckt" and w[1] == sub:
            return w[2:]
    raise CheckError(f"{net}: no .subckt {sub}")


class Deck:
    """Instances of one cell, each with its own supply and input sources."""

    def __init__(self, net, sub, models, temp, vdd):
        self.net, self.sub, self.vdd = net, sub, vdd
        self.pins = subckt_pins(net, sub)
        self.lines = [f"* libcheck {sub}", f".lib cornerMOSlv.lib {models}", f".temp {temp:g}",
                      f".include {os.path.abspath(net)}", "vbn vbn 0 0"]
        self.n = 0
        self.t_end = 0.0
        self.vecs = []

    def add(self, sources, load):
        """sources: {pin: [(t_start, t_end, level)] with the initial level first as (0, 0, lvl)};
        returns the instance number."""
        k = self.n
        self.n += 1
        self.lines.append(f"vdd{k} vdd{k} 0 {self.vdd}")
        for p, ev in sources.items():
            pts = [(0.0, ev[0][2] * self.vdd)]
            cur = ev[0][2]
            for a, b, lvl in ev[1:]:
                if a <= pts[-1][0]:
                    raise CheckError(f"overlapping edges on {p} at {a} ns")
                pts += [(a, cur * self.vdd), (b, lvl * self.vdd)]
                cur = lvl
                self.t_end = max(self.t_end, b)
            self.lines.append(f"v{p.lower()}{k} {p.lower()}{k} 0 PWL(" + " ".join(f"{t:.6f}n {v:.6f}" for t, v in pts) + ")")
            self.vecs.append(f"i(v{p.lower()}{k})")
        nodes = []
        for p in self.pins:
            nodes.append({"SUB": "0", "VSS": "0", "VDD": f"vdd{k}", "VNW": f"vdd{k}", "VBN": "vbn"}.get(p, f"{p.lower()}{k}"))
        self.lines.append(f"x{k} {' '.join(nodes)} {self.sub}")
        for p in self.pins:
            if p not in ("SUB", "VSS", "VDD", "VNW", "VBN") and p not in sources:
                if load:
                    self.lines.append(f"cl{p.lower()}{k} {p.lower()}{k} 0 {load}p")
                self.vecs.append(f"v({p.lower()}{k})")
        self.vecs.append(f"i(vdd{k})")
        return k

    def run(self, t_stop, folder, op=False, tmax=None):
        t_stop = round(t_stop, 4)
        os.makedirs(folder, exist_ok=True)
        shutil.copy(os.path.join(KIT, "libs.tech/ngspice/.spiceinit"), os.path.join(folder, ".spiceinit"))
        with open(os.path.join(folder, ".spiceinit"), "a") as f:
            f.write("\nset num_threads=1\n")
        if op:
            ctl = "op\nprint all\n"
            an = ""
        else:
            ctl = f"set wr_singlescale\nset wr_vecnames\noption numdgt=9\nrun\nwrdata out.txt {' '.join(self.vecs)}\n"
            an = f".tran 1p {t_stop:.4f}n 0 {tmax or TMAX}\n"
        deck = "\n".join(self.lines) + f"\n{an}.control\n{ctl}.endc\n.end\n"
        open(os.path.join(folder, "d.sp"), "w").write(deck)
        p = subprocess.run(["ngspice", "-b", "d.sp"], cwd=folder, capture_output=True, text=True,
                           env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
        log = p.stdout + p.stderr
        if p.returncode != 0 or re.search(r"aborted|Timestep too small", log, re.I):
            raise CheckError(f"ngspice failed in {folder}: {log[-1500:]}")
        if op:
            vals = {k.lower(): float(v) for k, v in re.findall(r"^\s*([\w#()\[\]:.]+)\s*=\s*([-+\d.eE]+)\s*$", p.stdout, re.M)}
            if not vals:
                raise CheckError(f"ngspice printed no operating point in {folder}")
            return vals
        path = os.path.join(folder, "out.txt")
        if not os.path.exists(path):
            raise CheckError(f"ngspice wrote no waveform in {folder}")
        with open(path) as f:
            head = [h.lower() for h in f.readline().split()]
            cols = [[] for _ in head]
            for line in f:
                w = line.split()
                if len(w) != len(head):
                    raise CheckError(f"{path}: a line of {len(w)} columns, {len(head)} expected")
                for c, x in zip(cols, w):
                    c.append(float(x))
        w = dict(zip(head, cols))
        t = w.get("time")
        if not t or t[-1] < t_stop * 1e-9 * (1 - 1e-6):
            raise CheckError(f"{folder}: the transient stopped at {t[-1] if t else 0:.4g} s, before {t_stop} ns")
        w["time"] = [x * 1e9 for x in t]
        return w


def interp(t, v, x):
    lo, hi = 0, len(t) - 1
    if x <= t[0]:
        return v[0]
    if x >= t[-1]:
        return v[-1]
    while hi - lo > 1:
        m = (lo + hi) // 2
        if t[m] <= x:
            lo = m
        else:
            hi = m
    return v[lo] + (v[hi] - v[lo]) * (x - t[lo]) / (t[hi] - t[lo])


def cross(t, v, lvl, a, b, sense):
    """Times v passes lvl going up (sense +1) or down (-1) within [a, b]."""
    out = []
    for i in range(max(1, bisect.bisect_left(t, a) - 1), len(t)):
        if t[i] < a:
            continue
        if t[i - 1] > b:
            break
        if (v[i - 1] - lvl) * sense < 0 <= (v[i] - lvl) * sense:
            x = t[i - 1] + (lvl - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1])
            if a <= x <= b:
                out.append(x)
    return out


def first_cross(t, v, lvl, a, b, sense):
    for i in range(max(1, bisect.bisect_left(t, a) - 1), len(t)):
        if t[i - 1] > b:
            return None
        if t[i] < a:
            continue
        if (v[i - 1] - lvl) * sense < 0 <= (v[i] - lvl) * sense:
            x = t[i - 1] + (lvl - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1])
            if a <= x <= b:
                return x
    return None


def area(t, v, a, b):
    s, prev_t, prev_v = 0.0, a, interp(t, v, a)
    for i in range(len(t)):
        if t[i] <= a:
            continue
        if t[i] >= b:
            break
        s += (t[i] - prev_t) * (v[i] + prev_v) / 2
        prev_t, prev_v = t[i], v[i]
    vb = interp(t, v, b)
    return s + (b - prev_t) * (vb + prev_v) / 2


# ----------------------------------------------------------------------------------------
# measurements
# ----------------------------------------------------------------------------------------

def program(c, slew):
    """Edges of one arc context: the state-setting edges at NOM, then the measured edge at slew.
    Returns (sources, (t_start, t_end) of the measured ramp, [(pin, dir, t_start, t_end)] of every edge)."""
    cur = dict(c["init"])
    src = {p: [(0, 0, v)] for p, v in cur.items()}
    t = 0.6
    edges = []
    for pin, lvl in c["pre"]:
        # a clock's edges all have the slew of the measured one (a clock net has one slew)
        a, b = t, t + ramp(slew if (pin == c["rel"] and c["ttype"] != "combinational") else NOM,
                           "rise" if lvl else "fall")
        src[pin].append((a, b, lvl))
        edges.append((pin, "rise" if lvl else "fall", a, b))
        cur[pin] = lvl
        t = b + GAP
    lvl = 1 if c["rdir"] == "rise" else 0
    if cur[c["rel"]] == lvl:
        raise CheckError(f"context {c}: the measured edge changes nothing")
    a, b = t, t + ramp(slew, c["rdir"])
    src[c["rel"]].append((a, b, lvl))
    edges.append((c["rel"], c["rdir"], a, b))
    return src, (a, b), edges


def chain(init, seq):
    """A sequence of edges at NOM, GAP apart: 'D+' raises D, 'CK-' lowers CK; a '*' marks an edge
    that must change no output and whose energy and charge are measured."""
    cur = dict(init)
    src = {p_: [(0, 0, v)] for p_, v in cur.items()}
    t, edges = 0.6, []
    for tok in seq.split():
        m = re.match(r"(\w+)([+-])(\*?)$", tok)
        if not m:
            raise CheckError(f"chain step {tok!r}")
        pin, lvl, flag = m.group(1), 1 if m.group(2) == "+" else 0, bool(m.group(3))
        if cur[pin] == lvl:
            raise CheckError(f"chain {seq!r}: {tok} changes nothing")
        a, b = t, t + ramp(NOM, "rise" if lvl else "fall")
        src[pin].append((a, b, lvl))
        edges.append((pin, "rise" if lvl else "fall", a, b, flag))
        cur[pin] = lvl
        t = b + GAP
    return src, edges


def points(i1, i2):
    """The grid points compared: (the nominal slew, smallest load), (smallest slew, largest load),
    (largest slew, second load)."""
    if NOM not in i1:
        raise CheckError(f"the table's input slews {i1} do not hold the nominal {NOM} ns")
    return [(i1.index(NOM), 0), (0, len(i2) - 1), (len(i1) - 1, 1)]


def measure_arcs(cell, spec, net, sub, models, temp, vdd, slews, loads, folder):
    """Every arc context at every compared point: delay, transition, energy; input charges of
    every edge at NOM on the smallest load; the quiet edges' energies."""
    deck = Deck(net, sub, models, temp, vdd)
    inst = []
    pts = sorted(set(points(slews, loads)))
    for ci, c in enumerate(spec["arcs"]):
        for (si, li) in pts:
            src, win, edges = program(c, slews[si])
            k = deck.add(src, loads[li])
            inst.append((k, ci, si, li, win, edges))
    quiet = []
    for init, seq in spec.get("quiet", []):
        src, edges = chain(init, seq)
        k = deck.add(src, loads[0])
        quiet.append((k, edges))
    t_stop = deck.t_end + GAP + 0.2
    w = deck.run(t_stop, folder)
    t = w["time"]
    res = {"arcs": [], "charge": {}, "quiet": []}
    for k, ci, si, li, (a, b), edges in inst:
        c = spec["arcs"][ci]
        v = w[f"v({c['out'].lower()}{k})"]
        end = b + GAP
        s = 1 if c["odir"] == "rise" else -1
        x50 = cross(t, v, vdd / 2, a, end, s)
        back = cross(t, v, vdd / 2, a, end, -s)
        if not x50:
            raise CheckError(f"{cell}: {c['rel']} {c['rdir']} -> {c['out']} {c['odir']} (state {c['init']} "
                             f"after {c['pre']}): no {c['odir']} of {c['out']} at slew {slews[si]} load {loads[li]}")
        xs = out_levels(t, v, vdd, x50[0], a - 0.5, end, s)
        rec = dict(a=a, b=b, rdir=c["rdir"], odir=c["odir"], xs=xs)
        dl, tr = at_thresholds(rec, THR)
        if dl is None or tr is None:
            raise CheckError(f"{cell}: {c['out']} does not swing between the header's thresholds "
                             f"(slew {slews[si]}, load {loads[li]})")
        p = [-i * vdd for i in w[f"i(vdd{k})"]]
        p_tail = area(t, p, end - TAIL, end) / TAIL
        e = (area(t, p, a, end) - p_tail * (end - a)) * 1e-9 * 1e12      # pJ
        if s > 0:
            e -= loads[li] * vdd * vdd
        res["arcs"].append(dict(ctx=ci, si=si, li=li, delay=dl, transition=tr, energy=e, spurious=len(back),
                                slew=slews[si], load=loads[li], raw=rec))
        if li == 0:
            for pin, d, ea, eb in (edges if slews[si] == NOM else edges[:-1]):
                q = -area(t, w[f"i(v{pin.lower()}{k})"], ea, eb + CAP_AFTER) * 1e-9 * 1e12 / vdd  # pF
                res["charge"].setdefault(f"{pin} {d}", []).append(abs(q))
    for k, edges in quiet:
        p = [-i * vdd for i in w[f"i(vdd{k})"]]
        for pin, d, a, b, flag in edges:
            if not flag:
                continue
            end = b + GAP
            p_tail = area(t, p, end - TAIL, end) / TAIL
            e = (area(t, p, a, end) - p_tail * (end - a)) * 1e-9 * 1e12
            for o in spec["outs"]:
                v = w[f"v({o.lower()}{k})"]
                if cross(t, v, vdd / 2, a, end, 1) or cross(t, v, vdd / 2, a, end, -1):
                    raise CheckError(f"{cell}: the quiet edge {pin} {d} at {a:.2f} ns moves {o}")
            q = -area(t, w[f"i(v{pin.lower()}{k})"], a, b + CAP_AFTER) * 1e-9 * 1e12 / vdd
            res["charge"].setdefault(f"{pin} {d}", []).append(abs(q))
            res["quiet"].append(dict(pin=pin, dir=d, energy=e))
    return res


def measure_divider(cell, spec, net, sub, models, temp, vdd, slews, loads, folder):
    """A free-running clock at each compared point: each output swing (20 -> 80 % or back)
    after a clock edge, its delay from that edge and its 20-80 % time; the slowest of 8 periods
    per edge type and direction; the clock pin's charge per edge at NOM."""
    deck = Deck(net, sub, models, temp, vdd)
    pts = sorted(set(points(slews, loads)))
    inst = []
    for si, li in pts:
        r = ramp(slews[si])
        if abs(ramp(slews[si], "fall") - r) > 1e-12:
            raise CheckError(f"{cell}: the header's rise and fall slew thresholds differ: one clock ramp cannot hold both")
        half = spec["divider"](r)
        ev, lvl, t = [(0, 0, 1)], 1, 0.6
        edges = []
        for i in range(24):
            lvl = 1 - lvl
            ev.append((t, t + r, lvl))
            edges.append(("rise" if lvl else "fall", t, t + r))
            t += half
        k = deck.add({"CK": ev}, loads[li])
        inst.append((k, si, li, edges))
    w = deck.run(deck.t_end + 1.0, folder)
    t = w["time"]
    res = {"arcs": [], "charge": {}, "quiet": []}
    out = spec["outs"][0]
    for k, si, li, edges in inst:
        v = w[f"v({out.lower()}{k})"]
        p = [-i * vdd for i in w[f"i(vdd{k})"]]
        if li == 0 and slews[si] == NOM:
            # what the cell does: the clock level after each edge, the output just before the next
            vecs, vs = [], []
            for j, (d, a, b) in enumerate(edges[8:-1], start=8):
                vecs.append({"CK": 1 if d == "rise" else 0})
                vs.append({out: interp(t, v, edges[j + 1][1] - 0.01)})
            res["func"] = [dict(vecs=vecs, v=vs)]
        for j, (d, a, b) in enumerate(edges[8:-1], start=8):
            nxt = edges[j + 1][1]
            for s, odir in ((1, "rise"), (-1, "fall")):
                lo, hi = (0.2 * vdd, 0.8 * vdd) if s > 0 else (0.8 * vdd, 0.2 * vdd)
                for x in cross(t, v, vdd / 2, a, nxt, s):
                    # a full swing: it left the far band (its last crossing before x) and reaches
                    # the near one (first crossing after x) without crossing 50 % back between
                    t_lo = cross(t, v, lo, a - 1.0, x, s)
                    t_hi = cross(t, v, hi, x, t[-1], s)
                    if not t_lo or not t_hi:
                        continue
                    if cross(t, v, vdd / 2, t_lo[-1], x - 1e-9, -s) or cross(t, v, vdd / 2, x + 1e-9, t_hi[0], -s):
                        continue
                    if cross(t, v, vdd / 2, t_lo[-1], x - 1e-9, s):
                        continue
                    e = area(t, p, a, nxt) * 1e-9 * 1e12 - (loads[li] * vdd * vdd if s > 0 else 0.0)
                    rec = dict(a=a, b=b, rdir=d, odir=odir, xs=out_levels(t, v, vdd, x, a - 1.0, t[-1], s))
                    dl, tr = at_thresholds(rec, THR)
                    if dl is None or tr is None:
                        continue
                    res["arcs"].append(dict(edge=d, odir=odir, si=si, li=li, delay=dl, transition=tr, energy=e, j=j,
                                            slew=slews[si], load=loads[li], raw=rec))
            if li == 0 and slews[si] == NOM and not any(x.get("j") == j and x["si"] == si and x["li"] == li
                                                         for x in res["arcs"]):
                # an edge after which the output makes no full swing: its energy (a divider never
                # rests, so the whole supply energy up to the next edge)
                res["quiet"].append(dict(pin="CK", dir=d, energy=area(t, p, a, nxt) * 1e-9 * 1e12))
            if li == 0 and slews[si] == NOM:
                q = -area(t, w[f"i(vck{k})"], a, min(b + CAP_AFTER, nxt)) * 1e-9 * 1e12 / vdd
                res["charge"].setdefault(f"CK {d}", []).append(abs(q))
    return res


def measure_leakage(cell, spec, net, sub, models, temp, vdd, ins, folder, func_out=None):
    """Static cells: .op at every input vector.  Others: each state-setting sequence, the mean
    supply power and pin levels 1-2 ns (dividers 0.5-1 ns) after its last edge."""
    deck = Deck(net, sub, models, temp, vdd)
    out = []
    if spec.get("static"):
        vecs = [dict(zip(ins, bits)) for bits in
                ([[(n >> (len(ins) - 1 - i)) & 1 for i in range(len(ins))] for n in range(2 ** len(ins))])]
        for k, vec in enumerate(vecs):
            deck.lines.append(f"vdd{k} vdd{k} 0 {vdd}")
            for p in ins:
                deck.lines.append(f"v{p.lower()}{k} {p.lower()}{k} 0 {vec[p] * vdd}")
            nodes = [{"SUB": "0", "VSS": "0", "VDD": f"vdd{k}", "VNW": f"vdd{k}", "VBN": "vbn"}.get(p, f"{p.lower()}{k}")
                     for p in deck.pins]
            deck.lines.append(f"x{k} {' '.join(nodes)} {deck.sub}")
        vals = deck.run(0, folder, op=True)
        func = []
        for k, vec in enumerate(vecs):
            func.append(dict(vecs=[dict(vec)], v=[{o: vals.get(f"{o.lower()}{k}") for o in spec["outs"]}]))
        if func_out is not None:
            func_out.extend(func)
        for k, vec in enumerate(vecs):
            i = vals.get(f"vdd{k}#branch")
            if i is None:
                raise CheckError(f"{cell}: no current of vdd{k} in the operating point")
            lv = dict(vec)
            for o in spec["outs"]:
                x = vals.get(f"{o.lower()}{k}")
                if x is None:
                    raise CheckError(f"{cell}: no level of {o} in the operating point")
                lv[o] = 1 if x > vdd / 2 else 0
                if "level" in spec and abs(x - spec["level"][o] * vdd) > 0.1 * vdd:
                    raise CheckError(f"{cell}: {o} at {x:.3f} V, not {spec['level'][o]}")
            out.append((lv, -i * vdd * 1e12))
        return out
    seqs = []
    if "divider" in spec:
        for n in (9, 10, 11, 12):
            lvl, pre = 1, []
            for _ in range(n):
                lvl = 1 - lvl
                pre.append(("CK", lvl))
            seqs.append(({"CK": 1}, pre))
    else:
        seqs = spec["states"]
    a0, a1 = spec.get("leak_win", (1.0, 2.0))
    inst = []
    for init, pre in seqs:
        cur = dict(init)
        src = {p: [(0, 0, v)] for p, v in cur.items()}
        t = 0.6
        half = spec["divider"](ramp(NOM)) if "divider" in spec else None
        t_last = 0.0
        for pin, lvl in pre:
            a, b = t, t + ramp(NOM)
            src[pin].append((a, b, lvl))
            cur[pin] = lvl
            t_last = (a + b) / 2
            t = (a + half) if half else (b + GAP)
        k = deck.add(src, None)          # outputs unloaded
        inst.append((k, dict(cur), t_last))
    # floating nodes decay by currents of tens of pW: a 1 ps step (2 ps moved them by 8 pW)
    w = deck.run(max(x[2] for x in inst) + a1 + 0.1, folder, tmax="1p")
    t = w["time"]
    for k, lv, t_last in inst:
        a, b = t_last + a0, t_last + a1
        p = -area(t, w[f"i(vdd{k})"], a, b) / (b - a) * vdd
        for o in spec["outs"]:
            lv[o] = 1 if area(t, w[f"v({o.lower()}{k})"], a, b) / (b - a) > vdd / 2 else 0
        out.append((lv, p * 1e12))
    return out


def measure_function(cell, spec, net, sub, models, temp, vdd, load, folder):
    """What a latch or flip-flop does, whatever its Liberty says: from each clock level c0 and each
    data vector v1, the clock toggled (a flip-flop: twice), the data moved to each v2, the clock
    toggled back (twice); every edge NOM, GAP apart, so no dynamic node holds longer than 3 GAPs.
    The output is sampled just before each next edge (and before the first)."""
    chk = spec["checks"]
    ck, data = chk["ck"], sorted(chk["data"])
    vecs = [dict(zip(data, bits)) for bits in
            ([(n >> (len(data) - 1 - i)) & 1 for i in range(len(data))] for n in range(2 ** len(data)))]
    deck = Deck(net, sub, models, temp, vdd)
    plan = []
    for c0 in (0, 1):
        for v1 in vecs:
            for v2 in vecs:
                cur = dict(v1, **{ck: c0})
                steps = [{ck: 1 - c0}] + ([{ck: c0}] if chk["ff"] else [])
                steps += [dict(v2)] if v2 != v1 else []
                steps += [{ck: 1 - c0}] if chk["ff"] else []
                steps += [{ck: c0}]
                src = {p: [(0, 0, x)] for p, x in cur.items()}
                t, samples, seq = 0.6, [(0.55, dict(cur))], []
                for st in steps:
                    b_max = t
                    for p, x in st.items():
                        if cur[p] != x:
                            d = "rise" if x else "fall"
                            src[p].append((t, t + ramp(NOM, d), x))
                            b_max = max(b_max, t + ramp(NOM, d))
                            cur[p] = x
                    t = b_max + GAP
                    samples.append((t - 0.05, dict(cur)))
                k = deck.add(src, load)
                plan.append((k, samples))
    w = deck.run(max(s_[-1][0] for _, s_ in plan) + 0.2, folder)
    t = w["time"]
    out = []
    for k, samples in plan:
        out.append(dict(vecs=[v for _, v in samples],
                        v=[{o: interp(t, w[f"v({o.lower()}{k})"], ts) for o in spec["outs"]} for ts, _ in samples]))
    return out


def measure_checks(cell, spec, net, sub, models, temp, vdd, claims, load, folder):
    """claims: [(data pin, 'setup'|'hold', 'rise'|'fall', value ns)].  Two instances per claim,
    the data edge at value + MARGIN and value - MARGIN; a flip-flop's reference instance with
    the data 0.5 ns away.  Returns [(claim, captured at +margin, captured at -margin)]."""
    chk = spec["checks"]
    ck = chk["ck"]
    clk_lvl = 0 if chk["close"] == "fall" else 1
    deck = Deck(net, sub, models, temp, vdd)
    plan = []
    for pin, kind, ddir, val in claims:
        fixed, invert = chk["data"][pin]
        d0 = 0 if ddir == "rise" else 1
        for tau in ((val + MARGIN, val - MARGIN, 0.5) if chk["ff"] else (val + MARGIN, val - MARGIN)):
            if chk["ff"]:
                # setup: D = d0 captured one cycle before (QN = !d0), D -> !d0 at t_c - tau: QN -> d0
                # hold: D = !d0 captured (QN = d0), D -> d0 before the edge (captured: QN -> !d0),
                # D -> !d0 at t_c + tau: QN must stay !d0
                init = {ck: 1, pin: d0 if kind == "setup" else 1 - d0}
                pre = [(ck, 0), (ck, 1)] + ([] if kind == "setup" else [(pin, d0)])
                expect = d0 if kind == "setup" else 1 - d0
            else:
                init = dict(fixed, **{ck: 1 - clk_lvl, pin: d0})
                pre = []
                new_q = (1 - d0) ^ invert
                expect = new_q if kind == "setup" else 1 - new_q
            src = {p: [(0, 0, v)] for p, v in init.items()}
            t = 0.6
            for p_, lvl in pre:
                src[p_].append((t, t + ramp(NOM, "rise" if lvl else "fall"), lvl))
                t += ramp(NOM, "rise" if lvl else "fall") + GAP
            t_c = t + 0.6
            t_d = t_c - tau if kind == "setup" else t_c + tau
            cd, dd = ("rise" if clk_lvl else "fall"), ("rise" if d0 == 0 else "fall")
            rc, rd = ramp(NOM, cd), ramp(NOM, dd)
            evs = sorted([(edge_at(t_c, rc, cd) + (clk_lvl,), ck), (edge_at(t_d, rd, dd) + (1 - d0,), pin)],
                         key=lambda x: x[0][0])
            for e, p_ in evs:
                if src[p_][-1][1] >= e[0] and len(src[p_]) > 1:
                    raise CheckError(f"{cell}: check edges overlap on {p_}")
                src[p_].append(e)
            k = deck.add(src, load)
            plan.append((k, (pin, kind, ddir, val), tau, t_c, expect))
    w = deck.run(max(x[3] for x in plan) + SETTLE + 0.3, folder)
    t = w["time"]
    out_pin = spec["outs"][0]
    results = {}
    ref = {}
    for k, claim, tau, t_c, expect in plan:
        v = w[f"v({out_pin.lower()}{k})"]
        vc = interp(t, v, t_c + SETTLE)
        ok = vc >= 0.9 * vdd if expect else vc <= 0.1 * vdd
        s = 1 if expect else -1
        toward = cross(t, v, vdd / 2, t_c, t_c + SETTLE, s)
        away = cross(t, v, vdd / 2, t_c, t_c + SETTLE, -s)
        if any(a > (toward[-1] if toward else -1) for a in away) or (claim[1] == "hold" and away):
            ok = False
        d = (toward[0] - t_c) if toward else None
        results.setdefault(claim, {})[tau] = (ok, d)
    outv = []
    for claim, r in results.items():
        val = claim[3]
        plus, minus = r[val + MARGIN], r[val - MARGIN]
        if spec["checks"]["ff"]:
            ok_ref, d_ref = r[0.5]
            if not ok_ref or d_ref is None:
                raise CheckError(f"{cell}: {claim}: no capture with the data 0.5 ns away")
            plus = (plus[0] and plus[1] is not None and plus[1] <= 1.1 * d_ref, plus[1])
            minus = (minus[0] and minus[1] is not None and minus[1] <= 1.1 * d_ref, minus[1])
        outv.append(dict(claim=list(claim), plus=plus[0], minus=minus[0]))
    return outv


def measure_clkmode(cell, net, sub, models, temp, vdd, ck_cap, folder):
    if models not in PASSIVES:
        raise CheckError(f"{cell}: no resistor/capacitor corner known for {models}")
    res_c, cap_c = PASSIVES[models]
    out = {"order": ["MODE"], "leak": [], "charge": {}, "quiet": [], "arcs": []}
    deck = Deck(net, sub, models, temp, vdd)
    deck.lines[1:1] = [f".lib cornerRES.lib {res_c}", f".lib cornerCAP.lib {cap_c}"]
    for k, mode in enumerate((0, 1)):
        deck.lines += [f"vdd{k} vdd{k} 0 {vdd}", f"vmode{k} mode{k} 0 {mode * vdd}", f"vckin{k} ckin{k} 0 0"]
        nodes = [{"VSS": "0", "SUB": "0", "VDD": f"vdd{k}"}.get(p, f"{p.lower()}{k}") for p in deck.pins]
        deck.lines.append(f"x{k} {' '.join(nodes)} {sub}")
    vals = deck.run(0, os.path.join(folder, "op"), op=True)
    for k, mode in enumerate((0, 1)):
        i = vals.get(f"vdd{k}#branch")
        if i is None:
            raise CheckError(f"{cell}: no current of vdd{k} in the operating point")
        out["leak"].append(({"MODE": mode}, -i * vdd * 1e12))
    deck = Deck(net, sub, models, temp, vdd)
    deck.lines[1:1] = [f".lib cornerRES.lib {res_c}", f".lib cornerCAP.lib {cap_c}"]
    r = ramp(NOM)
    edges = [(1.0, 1.0 + r, 1), (3.0, 3.0 + r, 0)]
    k0 = deck.add({"MODE": [(0, 0, 0)] + edges, "CKIN": [(0, 0, 0)]}, ck_cap)
    k1 = deck.add({"CKIN": [(0, 0, 0)] + edges, "MODE": [(0, 0, 0)]}, ck_cap)
    w = deck.run(5.0, os.path.join(folder, "cap"))
    t = w["time"]
    for pin, k in (("MODE", k0), ("CKIN", k1)):
        for a, b, lvl in edges:
            q = -area(t, w[f"i(v{pin.lower()}{k})"], a, b + 0.1) * 1e-9 * 1e12 / vdd
            out["charge"].setdefault(f"{pin} {'rise' if lvl else 'fall'}", []).append(abs(q))
    return out


# ----------------------------------------------------------------------------------------
# what the Liberty says, and the judgment
# ----------------------------------------------------------------------------------------

UNITS = {"t": 1.0, "c": 1.0, "e": 1.0, "p": 1.0}    # header unit / the checker's (ns, pF, pJ, pW)


def set_units(h):
    UNITS.update(t=h["unit"]["time_unit"] / 1e-9, c=h["unit"]["capacitive_load_unit"] / 1e-12,
                 e=h["unit"]["capacitive_load_unit"] * h["unit"]["voltage_unit"] ** 2 / 1e-12,
                 p=h["unit"]["leakage_power_unit"] / 1e-12)


def _scaled(tb, kx, ky, kv):
    i1, i2, rows = tb
    return ([x * UNITS[kx] for x in i1] if i1 else i1, [x * UNITS[ky] for x in i2] if i2 else i2,
            [[x * UNITS[kv] for x in r] for r in rows])


def lib_view(cellg):
    """The cell's entries: pins, arcs, power, leakage, constraints; numbers in ns, pF, pJ, pW
    (read by the header's units: set_units)."""
    v = dict(pins={}, arcs=[], power=[], leak=[], checks=[], limits=[])
    v["cell_leakage"] = cellg.num("cell_leakage_power") * UNITS["p"]
    for lg in cellg.sub("leakage_power"):
        v["leak"].append((lg.attrs.get("when", ""), lg.num("value") * UNITS["p"]))
    for pg in cellg.sub("pin"):
        name = pg.args[0]
        d = pg.attrs.get("direction")
        pv = dict(direction=d)
        if d == "input":
            for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
                pv[key] = pg.num(key) * UNITS["c"]
            pv["max_transition"] = pg.num("max_transition") * UNITS["t"] if "max_transition" in pg.attrs else None
            for ip in pg.sub("internal_power"):
                for kind in ("rise_power", "fall_power"):
                    for tg in ip.sub(kind):
                        pv.setdefault("pin_power", {})[kind[:4]] = _scaled(table(tg), "t", "c", "e")
            for tg in pg.sub("timing"):
                tt = tg.attrs.get("timing_type", "")
                m = re.match(r"(setup|hold)_(rising|falling)$", tt)
                if not m:
                    raise CheckError(f"input pin {name}: timing_type {tt!r}")
                for cons in ("rise_constraint", "fall_constraint"):
                    _, _, rows = table(tg.one(cons))
                    v["checks"].append(dict(pin=name, kind=m.group(1), edge=m.group(2), related=tg.attrs.get("related_pin"),
                                            ddir=cons[:4], value=rows[0][0] * UNITS["t"]))
        elif d == "output":
            pv["max_capacitance"] = pg.num("max_capacitance") * UNITS["c"] if "max_capacitance" in pg.attrs else None
            for tg in pg.sub("timing"):
                arc = dict(out=name, rel=tg.attrs.get("related_pin"), ttype=tg.attrs.get("timing_type"),
                           sense=tg.attrs.get("timing_sense"), tables={})
                for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    for t_ in tg.sub(kind):
                        arc["tables"][kind] = _scaled(table(t_), "t", "c", "t")
                v["arcs"].append(arc)
            for ip in pg.sub("internal_power"):
                for kind in ("rise_power", "fall_power"):
                    for t_ in ip.sub(kind):
                        v["power"].append(dict(out=name, rel=ip.attrs.get("related_pin"), kind=kind,
                                               table=_scaled(table(t_), "t", "c", "e")))
        v["pins"][name] = pv
    return v


def within(lib, sim, kind):
    rel, ab = TOL[kind]
    return abs(lib - sim) <= rel * abs(sim) + ab


def table_limits(i1, i2):
    """(max_transition, max_capacitance) a timing table allows: the largest of its input
    transitions (index_1) and of its output loads (index_2)."""
    return max(i1), max(i2)


def judge(lib_text, results, cells=None):
    """Rows (cell, entry, where, liberty value, simulated value, verdict) and the failures."""
    lib = read_liberty(lib_text)
    cg = cells_of(lib)
    rows, fails = [], []

    def row(cell, entry, where, lv, sv, ok, why=""):
        rows.append((cell, entry, where, lv, sv, "ok" if ok else "FAIL " + why))
        if not ok:
            fails.append(f"{cell}: {entry} {where}: Liberty {lv} simulated {sv} {why}".strip())

    h = header(lib)
    set_units(h)
    thr = h["thr"]
    vdd = results.get("_vdd") or lib.num("nom_voltage") * h["unit"]["voltage_unit"]
    stim_bad = {}
    for cell in (cells or sorted(c for c in results if not c.startswith("_"))):
        if cell not in cg:
            fails.append(f"{cell}: not in the Liberty")
            continue
        res = results[cell]
        judge_function(cell, cg[cell], res, vdd, row)
        v = lib_view(cg[cell])
        # delays and transitions at this header's thresholds, from the recorded crossings; the
        # stimulus each was simulated with, read at this header's thresholds and units, must be the
        # table point it is compared with
        if v["arcs"] and res.get("arcs"):
            i1, i2, _ = next(iter(v["arcs"][0]["tables"].values()))
            res = dict(res, arcs=[dict(a) for a in res["arcs"]])
            for a in res["arcs"]:
                raw = a.get("raw")
                if raw is None:
                    continue
                a["delay"], a["transition"] = at_thresholds(raw, thr)
                if a["delay"] is None or a["transition"] is None:
                    row(cell, "cell_" + raw["odir"], "output edge", "-", "-", False,
                        "(the output does not pass the header's thresholds)")
                    a["delay"] = a["transition"] = float("nan")
                d = raw["rdir"]
                s_in = (raw["b"] - raw["a"]) * (thr[f"slew_upper_threshold_pct_{d}"] - thr[f"slew_lower_threshold_pct_{d}"]) / 100
                if a["si"] < len(i1) and abs(s_in - i1[a["si"]]) > 1e-6 * max(1.0, abs(s_in)):
                    stim_bad.setdefault(f"slew_lower_threshold_pct_{d} / slew_upper_threshold_pct_{d} / time_unit",
                                        (cell, i1[a["si"]], round(s_in, 6)))
                if a["li"] < len(i2) and "load" in a and abs(a["load"] - i2[a["li"]]) > 1e-6 * max(1.0, abs(a["load"])):
                    stim_bad.setdefault("capacitive_load_unit", (cell, i2[a["li"]], a["load"]))
        spec = CELLS.get(cell)
        # leakage per state and its mean
        kind = "leak_static" if spec and spec.get("static") else "leak_dynamic"
        sim_states = {}
        for lv, p in res["leak"]:
            key = "&".join((x if lv[x] else "!" + x) for x in (res.get("order") or list(lv)))
            sim_states.setdefault(key, []).append(p)
        for when, val in v["leak"]:
            key = canon_when(when, res.get("order"))
            if key not in sim_states:
                row(cell, "leakage_power", f"when {when}", val, "-", False, "(state not reached by the checker)")
                continue
            s = sum(sim_states[key]) / len(sim_states[key])
            row(cell, "leakage_power", f"when {when}", val, round(s, 3), within(val, s, kind))
        if v["leak"]:
            mean = sum(x for _, x in v["leak"]) / len(v["leak"])
            row(cell, "cell_leakage_power", "mean of the states", v["cell_leakage"], round(mean, 3),
                abs(mean - v["cell_leakage"]) <= 1e-3 * abs(mean) + 0.002)
        elif res["leak"]:
            s = sum(p for _, p in res["leak"]) / len(res["leak"])
            row(cell, "cell_leakage_power", "mean over input vectors", v["cell_leakage"], round(s, 3),
                within(v["cell_leakage"], s, kind))
        if cell in PHYSICAL or not spec or not spec["ins"]:
            continue
        # input capacitance and pin energy
        for pin in spec["ins"]:
            pv = v["pins"].get(pin)
            if not pv or pv["direction"] != "input":
                row(cell, "pin", pin, "missing", "input", False)
                continue
            qs = {d: res["charge"].get(f"{pin} {d}") for d in ("rise", "fall")}
            if not qs["rise"] or not qs["fall"]:
                row(cell, "capacitance", pin, pv["capacitance"], "-", False, "(no edge of the pin measured)")
                continue
            r, f = max(qs["rise"]), max(qs["fall"])
            for key, s in (("rise_capacitance", r), ("fall_capacitance", f), ("capacitance", (r + f) / 2)):
                row(cell, key, f"pin {pin}", pv[key], round(s, 6), within(pv[key], s, "capacitance"))
            for d in ("rise", "fall"):
                q = [x for x in res.get("quiet", []) if x["pin"] == pin and x["dir"] == d]
                pp = pv.get("pin_power", {}).get(d)
                if q and pp:
                    i1, _, rows_ = pp
                    lvv = rows_[0][i1.index(NOM)] if i1 and NOM in i1 else rows_[0][0]
                    s = max(x["energy"] for x in q)
                    row(cell, f"{d}_power", f"pin {pin} (edges that change no output: the largest of {len(q)})",
                        lvv, round(s, 7), within(lvv, s, "pin_power"))
                elif q and not pp:
                    row(cell, f"{d}_power", f"pin {pin}", "missing", round(q[0]["energy"], 7), False)
        if spec.get("macro"):
            if any(p_["direction"] == "output" and v["arcs"] for p_ in v["pins"].values()):
                row(cell, "timing arc", "any", "present", "none (an analog macro)", False)
            continue
        # timing arcs
        sim_arcs = arc_results(cell, spec, res)
        lib_keys = set()
        for arc in v["arcs"]:
            for kind in ("cell_rise", "cell_fall"):
                if kind in arc["tables"]:
                    lib_keys.add((arc["rel"], arc["out"], arc["ttype"], kind[5:]))
        for key in sorted(set(sim_arcs) - lib_keys):
            row(cell, "timing arc", f"{key[0]}->{key[1]} {key[2]} output {key[3]}", "missing", "made by the cell", False)
        for arc in v["arcs"]:
            for kind in ("cell_rise", "cell_fall"):
                if kind not in arc["tables"]:
                    continue
                odir = kind[5:]
                key = (arc["rel"], arc["out"], arc["ttype"], odir)
                where = f"{arc['rel']}->{arc['out']} {arc['ttype']}"
                if key not in sim_arcs:
                    row(cell, kind, where, "table", "-", False, "(no stimulus in the checker makes this arc)")
                    continue
                sa = sim_arcs[key]
                # sense: the related edges that make this output edge
                dirs = sa["rdirs"]
                if arc["sense"]:
                    want = {"negative_unate": {"rise" if odir == "fall" else "fall"},
                            "positive_unate": {odir}}.get(arc["sense"])
                    ok = want is None or dirs <= want
                    row(cell, "timing_sense", f"{where} output {odir}", arc["sense"], "/".join(sorted(dirs)) + " input", ok)
                for kd, kt in ((kind, f"{odir}_transition"),):
                    i1, i2, vals = arc["tables"][kd]
                    _, _, tvals = arc["tables"][kt]
                    for (si, li), m in sorted(sa["points"].items()):
                        if si >= len(i1) or li >= len(i2):
                            row(cell, kd, where, "index", "-", False, "(point outside the table)")
                            continue
                        at_ = f"{where} at {i1[si]:g} ns, {i2[li]:g} pF ({m['states']} states)"
                        row(cell, kd, at_, vals[si][li], round(m["delay"], 5), within(vals[si][li], m["delay"], "delay"))
                        row(cell, kt, at_, tvals[si][li], round(m["transition"], 5),
                            within(tvals[si][li], m["transition"], "transition"))
                # internal power of the arc
                pw = [p for p in v["power"] if p["out"] == arc["out"] and p["rel"] == arc["rel"] and p["kind"] == f"{odir}_power"]
                if len(pw) != 1:
                    row(cell, f"{odir}_power", where, f"{len(pw)} tables", "1", False)
                    continue
                i1, i2, pvals = pw[0]["table"]
                for (si, li), m in sorted(sa["points"].items()):
                    if li <= 1:
                        at_ = f"{where} at {i1[si]:g} ns, {i2[li]:g} pF"
                        row(cell, f"{odir}_power", at_, pvals[si][li], round(m["energy"], 7),
                            within(pvals[si][li], m["energy"], "power"))
        # setup and hold
        for r_ in res.get("checks", []):
            pin, kind, ddir, val = r_["claim"]
            ok = r_["plus"] and not r_["minus"]
            why = "" if ok else ("(does not capture at claim + 10 ps)" if not r_["plus"] else "(still captures at claim - 10 ps)")
            row(cell, f"{kind} {ddir}_constraint", f"pin {pin}", val, "claim +/- 10 ps", ok, why)
        claimed = {(c_["pin"], c_["kind"], c_["ddir"], c_["value"]) for c_ in v["checks"]}
        checked = {tuple(r_["claim"]) for r_ in res.get("checks", [])}
        for c_ in sorted(claimed - checked):
            row(cell, f"{c_[1]} {c_[2]}_constraint", f"pin {c_[0]}", c_[3], "-", False, "(not simulated at this value)")
        if spec.get("checks"):
            edge = "falling" if spec["checks"]["close"] == "fall" else "rising"
            for c_ in v["checks"]:
                if c_["edge"] != edge or c_["related"] != spec["checks"]["ck"]:
                    row(cell, f"{c_['kind']}_{c_['edge']}", f"pin {c_['pin']}", c_["edge"], edge, False)
            for pin in spec["checks"]["data"]:
                for kind in ("setup", "hold"):
                    for d in ("rise", "fall"):
                        if not any(c_["pin"] == pin and c_["kind"] == kind and c_["ddir"] == d for c_ in v["checks"]):
                            row(cell, f"{kind} {d}_constraint", f"pin {pin}", "missing", "a latch/flip-flop input", False)
        # limits: the largest index of the tables
        for arc in v["arcs"]:
            for kind, (i1, i2, _) in arc["tables"].items():
                if v["pins"].get(arc["rel"], {}).get("direction") != "input":
                    row(cell, "related_pin", f"{arc['rel']}->{arc['out']}", arc["rel"], "an input pin", False)
                    break
                mt = v["pins"][arc["rel"]]["max_transition"]
                mc = v["pins"][arc["out"]]["max_capacitance"]
                t_lim, c_lim = table_limits(i1, i2)
                if abs(mt - t_lim) > 1e-9 or mc is None or abs(mc - c_lim) > 1e-9:
                    row(cell, "max_transition/max_capacitance", f"{arc['rel']}->{arc['out']} {kind}",
                        f"{mt}/{mc}", f"{t_lim}/{c_lim}", False)
                break
    for attr, (cell, lv, sv) in sorted(stim_bad.items()):
        row("header", attr, f"input slew / load of the tables ({cell} first)", lv, sv, False,
            "(the table's index read by the header is not the stimulus simulated)")
    judge_header(lib_text, results, list(rows), row, cells)
    return rows, fails


def canon_when(when, order):
    lits = {}
    for lit in when.split("&"):
        lit = lit.strip()
        if lit:
            lits[lit.lstrip("!")] = 0 if lit.startswith("!") else 1
    keys = order or list(lits)
    if set(lits) != set(keys):
        return "?" + when
    return "&".join((x if lits[x] else "!" + x) for x in keys)


def arc_results(cell, spec, res):
    """{(rel, out, ttype, odir): {rdirs, points: {(si, li): {delay, transition, energy, states}}}}:
    the slowest state at each point (its transition and energy with it)."""
    out = {}
    for a in res["arcs"]:
        if "divider" in spec:
            key = ("CK", spec["outs"][0], "falling_edge" if a["edge"] == "fall" else "rising_edge", a["odir"])
            rdir = a["edge"]
        else:
            c = spec["arcs"][a["ctx"]]
            key, rdir = (c["rel"], c["out"], c["ttype"], c["odir"]), c["rdir"]
        e = out.setdefault(key, dict(rdirs=set(), points={}))
        e["rdirs"].add(rdir)
        p = e["points"].get((a["si"], a["li"]))
        if p is None or a["delay"] > p["delay"]:
            e["points"][(a["si"], a["li"])] = dict(delay=a["delay"], transition=a["transition"],
                                                   energy=a["energy"], states=(p["states"] + 1) if p else 1)
        else:
            p["states"] += 1
    return out


# ----------------------------------------------------------------------------------------
# Liberty's Boolean expressions (its own parser): ! and ' (NOT), ^ (XOR), & * and a space (AND),
# | and + (OR), in that order of precedence, parentheses, 0 and 1; evaluated in three values
# (0, 1, None = unknown) so that a state not yet set stays unknown
# ----------------------------------------------------------------------------------------

EXPR_TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w.\[\]]*)|([01])|([!'^&*|+()]))")


def parse_expr(text):
    """The expression tree: ('var', name) | ('const', 0/1) | ('not', e) | (op, e1, e2), op in
    and/or/xor.  Anything it does not read is a CheckError."""
    toks, pos = [], 0
    s = text.strip()
    while pos < len(s):
        m = EXPR_TOKEN.match(s, pos)
        if not m or m.end() == pos:
            raise CheckError(f"expression {text!r}: cannot read {s[pos:]!r}")
        if m.group(1):
            toks.append(("var", m.group(1)))
        elif m.group(2):
            toks.append(("const", int(m.group(2))))
        else:
            toks.append(("op", m.group(3)))
        pos = m.end()
        while pos < len(s) and s[pos].isspace():
            pos += 1
    if not toks:
        raise CheckError(f"expression {text!r}: empty")
    i = 0

    def peek():
        return toks[i] if i < len(toks) else None

    def starts_operand(t):
        return t is not None and (t[0] in ("var", "const") or t[1] in ("!", "("))

    def unary():
        nonlocal i
        t = peek()
        if t is None:
            raise CheckError(f"expression {text!r}: ends where an operand is expected")
        if t == ("op", "!"):
            i += 1
            e = ("not", unary())
        elif t == ("op", "("):
            i += 1
            e = disj()
            if peek() != ("op", ")"):
                raise CheckError(f"expression {text!r}: '(' without ')'")
            i += 1
        elif t[0] == "var":
            i += 1
            e = t
        elif t[0] == "const":
            i += 1
            e = t
        else:
            raise CheckError(f"expression {text!r}: {t[1]!r} where an operand is expected")
        while peek() == ("op", "'"):
            i += 1
            e = ("not", e)
        return e

    def xor():
        nonlocal i
        e = unary()
        while peek() == ("op", "^"):
            i += 1
            e = ("xor", e, unary())
        return e

    def conj():
        nonlocal i
        e = xor()
        while True:
            t = peek()
            if t in (("op", "&"), ("op", "*")):
                i += 1
                e = ("and", e, xor())
            elif starts_operand(t):          # juxtaposition (a space) is AND
                e = ("and", e, xor())
            else:
                return e

    def disj():
        nonlocal i
        e = conj()
        while peek() in (("op", "|"), ("op", "+")):
            i += 1
            e = ("or", e, conj())
        return e

    tree = disj()
    if i != len(toks):
        raise CheckError(f"expression {text!r}: {toks[i][1]!r} left over")
    return tree


def expr_vars(e):
    if e[0] == "var":
        return {e[1]}
    if e[0] == "const":
        return set()
    return set().union(*(expr_vars(x) for x in e[1:]))


def eval_expr(e, env):
    """env: {name: 0/1/None}; a name missing from env is an error."""
    k = e[0]
    if k == "const":
        return e[1]
    if k == "var":
        if e[1] not in env:
            raise CheckError(f"expression: unknown name {e[1]!r}")
        return env[e[1]]
    if k == "not":
        x = eval_expr(e[1], env)
        return None if x is None else 1 - x
    a, b = eval_expr(e[1], env), eval_expr(e[2], env)
    if k == "and":
        if a == 0 or b == 0:
            return 0
        return None if a is None or b is None else 1
    if k == "or":
        if a == 1 or b == 1:
            return 1
        return None if a is None or b is None else 0
    if k == "xor":
        return None if a is None or b is None else a ^ b
    raise CheckError(f"expression node {k!r}")


# ----------------------------------------------------------------------------------------
# the header: units, thresholds, supply and temperature, read and judged
# ----------------------------------------------------------------------------------------

# the measuring convention the project states (README, Liberty; reports/liberty.md): transitions
# 20-80 % of VDD, delays 50 % to 50 %; the slews of the tables are not derated
CONVENTION = {"slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
              "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0,
              "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
              "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
              "slew_derate_from_library": 1.0, "nom_process": 1.0}
# units no table of ours uses: held to the convention the project states (no measurement shows them)
UNIT_CONVENTION = {"current_unit": 1e-6, "pulling_resistance_unit": 1e3}
# the corners the checker simulates (README, Corners): kit MOS section -> (VDD V, temperature C)
CORNERS = {"mos_tt": (1.20, 27.0), "mos_ss": (1.08, 125.0), "mos_ff": (1.32, -40.0)}
PREFIX = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "k": 1e3, "M": 1e6}
UNIT_BASE = {"time_unit": "s", "voltage_unit": "V", "current_unit": "A", "leakage_power_unit": "W",
             "pulling_resistance_unit": "ohm", "capacitive_load_unit": "f"}
# the header attributes the checker knows: judged (the above), or descriptive defaults for pins or
# cells that give their own value (every pin and cell of ours does: not compared)
HEADER_KNOWN = set(CONVENTION) | set(UNIT_BASE) | {
    "comment", "delay_model", "technology()", "capacitive_load_unit()", "nom_temperature", "nom_voltage",
    "voltage_map()", "default_operating_conditions", "default_cell_leakage_power", "default_fanout_load",
    "default_inout_pin_cap", "default_input_pin_cap", "default_output_pin_cap", "default_max_transition"}
HEADER_GROUPS = {"operating_conditions", "lu_table_template", "power_lut_template", "cell"}
TEMPLATE_VARS = {"variable_1": ("input_net_transition", "input_transition_time"),
                 "variable_2": ("total_output_net_capacitance",)}


def unit_value(attr, text):
    """SI value of a unit string ('1ns', '100ps', '1kohm'); anything else is a CheckError."""
    base = UNIT_BASE[attr]
    if attr == "capacitive_load_unit":
        m = re.fullmatch(r"\s*([\d.]+)\s+(pf|ff|nf)\s*", text.lower())
        if not m:
            raise CheckError(f"header: capacitive_load_unit ({text}) is not (number, pf|ff|nf)")
        return float(m.group(1)) * {"pf": 1e-12, "ff": 1e-15, "nf": 1e-9}[m.group(2)]
    m = re.fullmatch(r"\s*(1|10|100)\s*([munpfkM]?)" + re.escape(base) + r"\s*", text)
    if not m or (attr != "pulling_resistance_unit" and m.group(2) in ("k", "M")):
        raise CheckError(f"header: {attr} {text!r} is not a unit of {base}")
    return float(m.group(1)) * PREFIX[m.group(2)]


def header(lib):
    """What the header says: {'unit': {attr: SI}, 'thr': {attr: pct}, 'num': {...}, 'vmap': {...},
    'oc': {...}}.  A missing, unknown or unparsable attribute is a CheckError naming it."""
    h = {"unit": {}, "thr": {}, "num": {}}
    for k in lib.attrs:
        if k not in HEADER_KNOWN:
            raise CheckError(f"header: unknown attribute {k!r}")
    for g in lib.groups:
        if g.kind not in HEADER_GROUPS:
            raise CheckError(f"header: unknown group {g.kind}")
    for attr in UNIT_BASE:
        if attr == "capacitive_load_unit":
            v = lib.attrs.get("capacitive_load_unit()")
            if not v or len(v) != 1 or len(v[0]) != 2:
                raise CheckError("header: no capacitive_load_unit (number, unit)")
            h["unit"][attr] = unit_value(attr, " ".join(v[0]))
        else:
            if attr not in lib.attrs:
                raise CheckError(f"header: no {attr}")
            h["unit"][attr] = unit_value(attr, lib.attrs[attr])
    for attr in list(CONVENTION) + ["nom_voltage", "nom_temperature"]:
        if attr not in lib.attrs:
            raise CheckError(f"header: no {attr}")
        try:
            h["num"][attr] = float(lib.attrs[attr])
        except ValueError:
            raise CheckError(f"header: {attr} = {lib.attrs[attr]!r} is not a number")
    for attr in CONVENTION:
        if "threshold" in attr:
            if not 0 < h["num"][attr] < 100:
                raise CheckError(f"header: {attr} = {h['num'][attr]} is not a percentage")
            h["thr"][attr] = h["num"][attr]
    for d in ("rise", "fall"):
        if h["thr"][f"slew_lower_threshold_pct_{d}"] >= h["thr"][f"slew_upper_threshold_pct_{d}"]:
            raise CheckError(f"header: slew_lower_threshold_pct_{d} not below slew_upper_threshold_pct_{d}")
    h["vmap"] = {}
    for args in lib.attrs.get("voltage_map()", []):
        if len(args) != 2:
            raise CheckError(f"header: voltage_map {args}")
        try:
            h["vmap"][args[0]] = float(args[1])
        except ValueError:
            raise CheckError(f"header: voltage_map ({', '.join(args)}): not a number")
    if set(h["vmap"]) != {"VDD", "VSS", "VBN", "VNW"}:
        raise CheckError(f"header: voltage_map names {sorted(h['vmap'])}, not VDD VSS VBN VNW")
    ocs = lib.sub("operating_conditions")
    if len(ocs) != 1:
        raise CheckError(f"header: {len(ocs)} operating_conditions groups")
    h["oc"] = {"name": ocs[0].args[0] if ocs[0].args else ""}
    for k in ("process", "temperature", "voltage"):
        h["oc"][k] = ocs[0].num(k)
    if set(ocs[0].attrs) != {"process", "temperature", "voltage"} or ocs[0].groups:
        raise CheckError(f"header: operating_conditions holds {sorted(ocs[0].attrs)}")
    h["default_oc"] = lib.attrs.get("default_operating_conditions")
    for kind in ("lu_table_template", "power_lut_template"):
        for g in lib.sub(kind):
            for var, val in g.attrs.items():
                if var not in TEMPLATE_VARS or val not in TEMPLATE_VARS[var]:
                    raise CheckError(f"header: {kind}({g.args[0]}) {var} : {val} (the checker reads "
                                     "variable_1 as the input transition, variable_2 as the load)")
    return h


def judge_header(lib_text, results, rows_so_far, row, cells):
    """Rows of the header: thresholds and the stated convention, units against what the tables'
    numbers give beside the simulation, supply and temperature against the corner simulated."""
    lib = read_liberty(lib_text)
    h = header(lib)
    for attr, want in CONVENTION.items():
        got = h["num"][attr]
        row("header", attr, "library", f"{got:g}", f"{want:g} (the project's measuring convention)",
            abs(got - want) < 1e-9)
    for attr, want in UNIT_CONVENTION.items():
        got = h["unit"][attr]
        row("header", attr, "library (no table uses it)", f"{got:g}", f"{want:g} (the project's convention)",
            abs(got / want - 1) < 1e-9)
    # supply and temperature: the corner the deck simulated
    vdd_s, temp_s = results.get("_vdd"), results.get("_temp")
    vu = h["unit"]["voltage_unit"]
    if vdd_s is None or temp_s is None:
        row("header", "nom_voltage", "library", h["num"]["nom_voltage"], "-", False, "(no simulated corner in the results)")
    else:
        for attr, lv, sv in (("nom_voltage", h["num"]["nom_voltage"] * vu, vdd_s),
                             ("voltage_map", h["vmap"]["VDD"] * vu, vdd_s),
                             ("voltage_map", h["vmap"]["VNW"] * vu, vdd_s),
                             ("voltage_map", h["vmap"]["VSS"] * vu, 0.0),
                             ("voltage_map", h["vmap"]["VBN"] * vu, 0.0),
                             ("operating_conditions", h["oc"]["voltage"] * vu, vdd_s)):
            row("header", attr, "supply (V, by voltage_unit)", round(lv, 6), sv, abs(lv - sv) < 1e-6)
        for attr, lv in (("nom_temperature", h["num"]["nom_temperature"]), ("operating_conditions", h["oc"]["temperature"])):
            row("header", attr, "temperature (C)", lv, temp_s, abs(lv - temp_s) < 1e-6)
        row("header", "operating_conditions", "process", h["oc"]["process"], h["num"]["nom_process"],
            abs(h["oc"]["process"] - h["num"]["nom_process"]) < 1e-9)
    row("header", "default_operating_conditions", "library", h["default_oc"], h["oc"]["name"],
        h["default_oc"] == h["oc"]["name"])
    # units that tables use: the factor between the simulation and the tables' numbers read in the
    # header's units (the median over the rows of that kind): 1 where the unit is right
    kinds = {"time_unit": ("cell_rise", "cell_fall"), "capacitive_load_unit": ("capacitance",),
             "leakage_power_unit": ("leakage_power",), "internal power (capacitive_load_unit x voltage_unit^2)":
             ("rise_power", "fall_power")}
    for attr, entries in kinds.items():
        ratios = []
        for r in rows_so_far:
            if r[0] == "header" or r[1] not in entries or "state not" in r[5]:
                continue
            try:
                lv, sv = float(r[3]), float(r[4])
            except (TypeError, ValueError):
                continue
            if r[1] == "leakage_power" and not (CELLS.get(r[0]) or {}).get("static"):
                continue
            if abs(lv) > 1e-9 and abs(sv) > 1e-9 and lv * sv > 0:
                ratios.append(sv / lv)
        if not ratios:
            if cells is None or any(c in (results or {}) for c in cells):
                row("header", attr, "the tables' numbers", "-", "-", False, "(no row of this kind to judge it)")
            continue
        ratios.sort()
        med = ratios[len(ratios) // 2]
        row("header", attr, f"simulated / Liberty, median of {len(ratios)} rows", 1, round(med, 4),
            0.8 <= med <= 1.25)
    return h


# ----------------------------------------------------------------------------------------
# what a cell does: function, latch, ff against the simulated cell
# ----------------------------------------------------------------------------------------

# attributes (of a cell or pin) that say what a cell does; those not judged here fail as "not checked"
FUNC_CHECKED = {"function", "latch", "ff", "enable", "data_in", "clocked_on", "next_state", "clock"}
CELL_KNOWN = {"area", "cell_leakage_power", "dont_touch", "dont_use", "leakage_power", "pg_pin", "pin",
              "latch", "ff"}
PIN_KNOWN = {"direction", "capacitance", "rise_capacitance", "fall_capacitance", "max_transition",
             "max_capacitance", "related_power_pin", "related_ground_pin", "related_bias_pin",
             "internal_power", "timing", "function", "clock"}


def func_attrs(cellg):
    """[(attribute, where, expression text)] of every attribute of the cell that says what it does;
    'unknown' entries for anything the checker does not know."""
    out, unknown = [], []
    for k in cellg.attrs:
        if k not in CELL_KNOWN:
            unknown.append((k, "cell"))
    for g in cellg.groups:
        if g.kind not in CELL_KNOWN:
            unknown.append((g.kind, f"group {g.kind}({','.join(g.args)})"))
    for g in cellg.sub("latch") + cellg.sub("ff"):
        where = f"{g.kind} ({', '.join(g.args)})"
        want = ("enable", "data_in") if g.kind == "latch" else ("clocked_on", "next_state")
        for k in g.attrs:
            if k not in want:
                unknown.append((k, where))
        for k in want:
            if k not in g.attrs:
                raise CheckError(f"{cellg.args[0]}: {where} without {k}")
            out.append((k, where, g.attrs[k]))
        if g.groups:
            unknown.append((g.groups[0].kind, where))
    for pg in cellg.sub("pin"):
        for k in pg.attrs:
            if k not in PIN_KNOWN:
                unknown.append((k, f"pin {pg.args[0]}"))
        for g in pg.groups:
            if g.kind not in PIN_KNOWN:
                unknown.append((g.kind, f"pin {pg.args[0]}"))
        if "function" in pg.attrs:
            out.append(("function", f"pin {pg.args[0]}", pg.attrs["function"]))
        if "clock" in pg.attrs:
            out.append(("clock", f"pin {pg.args[0]}", pg.attrs["clock"]))
    return out, unknown


def level(v, vdd):
    """A sampled output: 1 above 0.7 VDD, 0 below 0.3 VDD, None between (no logic level)."""
    return 1 if v > 0.7 * vdd else 0 if v < 0.3 * vdd else None


def judge_function(cell, cellg, res, vdd, row):
    attrs, unknown = func_attrs(cellg)
    for k, where in unknown:
        row(cell, k, where, "present", "-", False, f"(not checked: {cell} {k})")
    if not attrs:
        return
    seqs = res.get("func") if res else None
    if not seqs:
        for k, where, txt in attrs:
            row(cell, k, where, txt, "-", False, f"(not checked: {cell} {k}: no functional stimulus)")
        return
    pins = {pg.args[0]: pg.attrs.get("direction") for pg in cellg.sub("pin")}
    ins = [p for p, d in pins.items() if d == "input"]
    groups = cellg.sub("latch") + cellg.sub("ff")
    if len(groups) > 1:
        for g in groups:
            row(cell, g.kind, f"{g.kind} ({', '.join(g.args)})", "present", "-", False,
                f"(not checked: {cell} {g.kind}: more than one state group)")
        return
    grp = groups[0] if groups else None
    names = set(ins) | (set(grp.args) if grp else set())
    if grp and len(grp.args) != 2:
        raise CheckError(f"{cell}: {grp.kind} ({', '.join(grp.args)}): two state names expected")
    trees = {}
    for k, where, txt in attrs:
        if k == "clock":
            continue
        try:
            e = parse_expr(txt)
        except CheckError as ex:
            raise CheckError(f"{cell}: {k} {where}: {ex}")
        bad = expr_vars(e) - names
        if bad:
            raise CheckError(f"{cell}: {k} {where}: {txt!r} names {sorted(bad)}, not pins or state of the cell")
        trees[(k, where)] = e
    outs = {where[4:]: e for (k, where), e in trees.items() if k == "function"}
    for o in outs:
        if pins.get(o) != "output":
            raise CheckError(f"{cell}: function on pin {o}, not an output")
    # clock pins: the pins of enable / clocked_on and no others
    gwhere = f"{grp.kind} ({', '.join(grp.args)})" if grp else None
    ck_pins = expr_vars(trees[("enable" if grp.kind == "latch" else "clocked_on", gwhere)]) & set(ins) if grp else set()
    for k, where, txt in attrs:
        if k == "clock":
            p = where[4:]
            ok = txt == "true" and p in ck_pins
            row(cell, "clock", where, txt, "a pin of enable/clocked_on" if ok else f"clock pins {sorted(ck_pins) or 'none'}", ok)
    for p in sorted(ck_pins):
        if not any(k == "clock" and where == f"pin {p}" for k, where, _ in attrs):
            row(cell, "clock", f"pin {p}", "missing", "clock : true (it is in enable/clocked_on)", False)

    q, qn = (grp.args if grp else (None, None))

    def env(vec, st):
        e = dict(vec)
        if grp:
            e[q] = st
            e[qn] = None if st is None else 1 - st
        return e

    stats = {}          # per attribute: compared, failures (examples), coverage
    def note(key, ok, ex):
        s = stats.setdefault(key, dict(n=0, bad=[]))
        s["n"] += 1
        if not ok and len(s["bad"]) < 4:
            s["bad"].append(ex)
        elif not ok:
            s["bad"].append(None)

    cover = {"load": set(), "hold": set(), "cap": set(), "other": set(), "out": {o: set() for o in outs}}
    implied = {}        # (vector key) -> set of loaded states the outputs show
    load_bad, hold_bad = [], []
    for seq in seqs:
        st = None
        prev = None
        for j, (vec, volts) in enumerate(zip(seq["vecs"], seq["v"])):
            for p in ins:
                if p not in vec:
                    raise CheckError(f"{cell}: the stimulus does not drive pin {p}")
            obs = {o: level(volts[o], vdd) for o in outs if o in volts}
            for o in outs:
                if o not in volts:
                    raise CheckError(f"{cell}: output {o} not sampled")
            kind = None
            if grp and grp.kind == "latch":
                en = eval_expr(trees[("enable", gwhere)], env(vec, st))
                if en == 1:
                    new = eval_expr(trees[("data_in", gwhere)], env(vec, st))
                    kind = ("load", tuple(sorted((k, vec[k]) for k in expr_vars(trees[("data_in", gwhere)]) if k in vec)), st, new)
                    st = new
                elif en == 0:
                    kind = ("hold", None, st, st)
                else:
                    st = None
            elif grp:
                if prev is not None:
                    c0 = eval_expr(trees[("clocked_on", gwhere)], env(prev, st))
                    c1 = eval_expr(trees[("clocked_on", gwhere)], env(vec, st))
                    if c0 == 0 and c1 == 1:
                        new = eval_expr(trees[("next_state", gwhere)], env(prev, st))
                        kind = ("load", tuple(sorted((k, prev[k]) for k in expr_vars(trees[("next_state", gwhere)]) if k in prev))
                                + ((("state", st),) if expr_vars(trees[("next_state", gwhere)]) & {q, qn} else ()), st, new)
                        st = new
                    elif c0 is None or c1 is None:
                        st = None
                    else:
                        kind = ("hold" if c0 != c1 else "other", None, st, st)
            # the state not known yet: taken from the outputs where they tell it
            if grp and st is None:
                fits = [s for s in (0, 1) if all(obs[o] is not None and eval_expr(e, env(vec, s)) == obs[o]
                                                  for o, e in outs.items())]
                if len(fits) == 1:
                    st = fits[0]
                    prev = vec
                    continue
            where_s = f"step {j} {''.join(f'{k}={v}' for k, v in sorted(vec.items()))}"
            mism = False
            for o, e in outs.items():
                pred = eval_expr(e, env(vec, st))
                if pred is None:
                    continue
                ok = obs[o] == pred
                mism |= not ok
                cover["out"][o].add(pred)
                if not grp:
                    note(("function", f"pin {o}"), ok, f"{where_s}: {o}={obs[o] if obs[o] is not None else 'mid-rail'} "
                         f"({volts[o]:.2f} V), the function gives {pred}")
            if grp and kind:
                fits = [s for s in (0, 1) if all(obs[o] is not None and eval_expr(e, env(vec, s)) == obs[o]
                                                  for o, e in outs.items())]
                shown = fits[0] if len(fits) == 1 else None
                if kind[0] == "load":
                    if shown is not None:          # coverage by what the cell did
                        cover["load"].add((kind[1], shown, kind[2]))
                    implied.setdefault(kind[1], set()).add(shown)
                    if mism:
                        load_bad.append(f"{where_s}: the outputs show state {shown if shown is not None else '?'}, "
                                        f"{grp.kind} gives {kind[3]}")
                elif kind[0] in ("hold", "other"):
                    if kind[2] is not None:
                        cover[kind[0]].add(kind[2])
                    if mism:
                        hold_bad.append(f"{where_s}: the outputs show state {shown if shown is not None else '?'}, "
                                        f"{grp.kind} holds {kind[2]}")
                if mism and shown is not None:
                    st = shown           # follow the cell: one wrong attribute is not counted again
                elif mism:
                    st = None
            prev = vec
    if not grp:
        for (k, where), e in trees.items():
            s = stats.get((k, where), dict(n=0, bad=[]))
            n_in = len([p for p in ins])
            vecs_seen = {tuple(sorted(v.items())) for sq in seqs for v in sq["vecs"]}
            if len(vecs_seen) < 2 ** n_in:
                row(cell, k, where, trees and [t for kk, w, t in attrs if (kk, w) == (k, where)][0], "-", False,
                    f"(not checked: {cell} {k}: {len(vecs_seen)} of {2 ** n_in} input vectors simulated)")
                continue
            txt = [t for kk, w, t in attrs if (kk, w) == (k, where)][0]
            bad = [b for b in s["bad"] if b]
            row(cell, k, where, txt, f"{s['n'] - len(s['bad'])} of {s['n']} vectors agree" + (": " + "; ".join(bad) if bad else ""),
                not s["bad"])
        return
    # sequential: which attribute the disagreements point at
    g_attrs = ("enable", "data_in") if grp.kind == "latch" else ("clocked_on", "next_state")
    txt = {k: [t for kk, w, t in attrs if kk == k and w == gwhere][0] for k in g_attrs}
    consistent = all(len(v - {None}) <= 1 for v in implied.values())
    ctl_bad = hold_bad + ([] if consistent else load_bad)
    data_bad = [] if not consistent else load_bad
    if hold_bad and data_bad:
        # the state moves where the Liberty says it holds: the loads can't be judged apart from that
        data_bad = [f"not judged apart from {g_attrs[0]}, which disagrees"]
    out_names = ", ".join(f"function of pin {o}" for o in outs)
    row(cell, g_attrs[0], gwhere, txt[g_attrs[0]],
        f"{'holds' if not ctl_bad else 'moves'} where it says hold" + (": " + "; ".join(ctl_bad[:3]) if ctl_bad else ""),
        not ctl_bad)
    row(cell, g_attrs[1], gwhere, txt[g_attrs[1]],
        "the loaded states agree" if not data_bad else f"(or {out_names}): " + "; ".join(data_bad[:3]),
        not data_bad)
    # coverage: every data vector loaded (with the state changing where the attribute names it),
    # a hold (the other edge, or enable false) with each state
    data_vars = expr_vars(trees[(g_attrs[1], gwhere)]) & set(ins)
    loaded = {(dict(key).get("state"), tuple(sorted((k, v) for k, v in key if k in data_vars)), new) for key, new, _ in cover["load"]}
    nvec = 2 ** len(data_vars)
    vec_loaded = {x[1] for x in loaded}
    new_vals = {x[2] for x in loaded}
    missing = []
    if len(vec_loaded) < nvec:
        missing.append(f"{len(vec_loaded)} of {nvec} data vectors loaded")
    if new_vals != {0, 1}:
        missing.append(f"loaded states {sorted(new_vals)}")
    changed = {new for key, new, old in cover["load"] if old is not None and old != new}
    if changed != {0, 1}:
        missing.append(f"loads that change the state to {sorted({0, 1} - changed)} not seen")
    if cover["hold"] != {0, 1}:
        missing.append(f"holds of state {sorted({0, 1} - cover['hold'])} not seen")
    for k in g_attrs:
        if missing:
            row(cell, k, gwhere, txt[k], "-", False, f"(not checked: {cell} {k}: {'; '.join(missing)})")
    for o in outs:
        if cover["out"][o] != {0, 1}:
            row(cell, "function", f"pin {o}", "-", "-", False, f"(not checked: {cell} function: pin {o} seen at {sorted(cover['out'][o])})")
        else:
            row(cell, "function", f"pin {o}", [t for kk, w, t in attrs if kk == "function" and w == f"pin {o}"][0],
                f"seen at 0 and 1 (judged with {g_attrs[1]})", True)


# ----------------------------------------------------------------------------------------
# driver
# ----------------------------------------------------------------------------------------

def netlist(pexdir, cell):
    for name in (f"chk_{cell}", cell):
        p = os.path.join(pexdir, name + ".pex.spice")
        if os.path.exists(p):
            return p, name
    raise CheckError(f"{cell}: no extracted netlist in {pexdir}")


def measure(lib_text, pexdir, models, cells, folder, jobs=2, checks_only=False):
    """Simulate what the Liberty claims for each cell; returns the results (JSON-able). checks_only:
    only the setup/hold claims of the cells (results with "checks" alone, to merge into a full
    measurement of the same cells)."""
    lib = read_liberty(lib_text)
    if models not in CORNERS:
        raise CheckError(f"no corner known for the kit section {models}")
    vdd, temp = CORNERS[models]
    h = header(lib)
    THR.update(h["thr"])
    cg = cells_of(lib)
    tasks = []
    for cell in cells:
        if cell not in cg:
            raise CheckError(f"{cell}: not in the Liberty")
        spec = CELLS.get(cell)
        if spec is None and cell not in PHYSICAL:
            raise CheckError(f"{cell}: the checker has no stimulus for this cell")
        tasks.append(cell)

    def one(cell):
        d = os.path.join(folder, cell)
        shutil.rmtree(d, ignore_errors=True)
        if cell in PHYSICAL:
            net, sub = netlist(pexdir, cell)
            if re.search(r"^\s*[xXmM]", open(net).read(), re.M):
                raise CheckError(f"{cell}: the netlist holds a device")
            return cell, dict(leak=[], arcs=[], charge={}, order=[])
        spec = CELLS[cell]
        net, sub = netlist(pexdir, cell)
        if spec.get("macro"):
            if "jb_prescaler23" not in cg:
                raise CheckError(f"{cell}: its CKP load is jb_prescaler23's CK pin, not in the Liberty")
            ck_cap = lib_view(cg["jb_prescaler23"])["pins"]["CK"]["capacitance"]
            return cell, measure_clkmode(cell, net, sub, models, temp, vdd, ck_cap, d)
        v = lib_view(cg[cell])
        if checks_only:
            arcs = v["arcs"]
            if not (spec.get("checks") and arcs):
                raise CheckError(f"{cell}: no setup/hold claim to measure")
            _, i2, _ = next(iter(arcs[0]["tables"].values()))
            claims = [(c["pin"], c["kind"], c["ddir"], c["value"]) for c in v["checks"]]
            return cell, {"checks": measure_checks(cell, spec, net, sub, models, temp, vdd, claims, i2[1],
                                                   os.path.join(d, "checks"))}
        r = {"order": spec["ins"] + spec["outs"]}
        func = []
        r["leak"] = measure_leakage(cell, spec, net, sub, models, temp, vdd, spec["ins"], os.path.join(d, "leak"), func)
        if func:
            r["func"] = func
        if not spec["ins"]:
            r.update(arcs=[], charge={})
            return cell, r
        arcs = v["arcs"]
        if not arcs:
            raise CheckError(f"{cell}: no timing arc in the Liberty")
        i1, i2, _ = next(iter(arcs[0]["tables"].values()))
        m = (measure_divider if "divider" in spec else measure_arcs)(
            cell, spec, net, sub, models, temp, vdd, i1, i2, os.path.join(d, "arcs"))
        r.update(m)
        if spec.get("checks"):
            r["func"] = measure_function(cell, spec, net, sub, models, temp, vdd, i2[1], os.path.join(d, "func"))
            claims = [(c["pin"], c["kind"], c["ddir"], c["value"]) for c in v["checks"]]
            if claims:
                r["checks"] = measure_checks(cell, spec, net, sub, models, temp, vdd, claims, i2[1], os.path.join(d, "checks"))
        return cell, r

    out = {"_vdd": vdd, "_temp": temp, "_models": models, "_thr": dict(THR)}
    with cf.ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        for cell, r in ex.map(one, tasks):
            out[cell] = r
            print(f"libcheck: {cell} measured", file=sys.stderr, flush=True)
    return out


def fmt_rows(rows):
    lines = ["| cell | entry | where | Liberty | simulated | verdict |", "|---|---|---|---|---|---|"]
    for r in rows:
        lines.append("| " + " | ".join(str(x) for x in r) + " |")
    return "\n".join(lines)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sp = ap.add_subparsers(dest="cmd", required=True)
    c = sp.add_parser("check")
    c.add_argument("lib")
    c.add_argument("pexdir")
    c.add_argument("--models", required=True)
    c.add_argument("--cells")
    c.add_argument("--out", default="build/libcheck")
    c.add_argument("--jobs", type=int, default=2)
    c.add_argument("--save")
    j = sp.add_parser("judge")
    j.add_argument("lib")
    j.add_argument("results")
    a = ap.parse_args()
    try:
        if a.cmd == "check":
            text = open(a.lib).read()
            lib = read_liberty(text)
            cells = a.cells.split(",") if a.cells else list(cells_of(lib))
            res = measure(text, a.pexdir, a.models, cells, os.path.abspath(a.out), a.jobs)
            if a.save:
                json.dump(res, open(a.save, "w"), indent=0, sort_keys=True, default=list)
        else:
            text = open(a.lib).read()
            res = json.load(open(a.results))
        rows, fails = judge(text, res, [c_ for c_ in res if not c_.startswith("_")])
    except (CheckError, OSError) as e:
        sys.exit(f"libcheck: {e}")
    print(fmt_rows(rows))
    if fails:
        print(f"libcheck: {len(fails)} entries do not hold:", file=sys.stderr)
        for f in fails:
            print("  " + f, file=sys.stderr)
        sys.exit(1)
    print(f"libcheck: {len(rows)} entries hold", file=sys.stderr)


if __name__ == "__main__":
    main()
