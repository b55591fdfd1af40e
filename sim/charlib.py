"""Liberty characterization of the jetbias row cells: ngspice on Magic-extracted netlists.

  python3 sim/charlib.py gen LIBDIR WORKDIR OUTDIR [--corners tt,ss] [--cells a,b] [--jobs 3]
      LIBDIR  : `jetbias lib` output (GDS of every cell and jetbias.lef)
      WORKDIR : wrappers (klayout/signoff.py wrap, run with $PYTHON_EXE), Magic netlists, decks
      OUTDIR  : writes OUTDIR/jetbias_<corner>.lib (names below)
  python3 sim/charlib.py report LIBDIR OUT.md [--runtime WORKDIR/runtime.txt]
      reports/liberty.md: a representative delay, input capacitance and leakage per cell and
      corner beside the kit's inverters and buffers; setup/hold; what is reduced (NOTES)
  python3 sim/charlib.py cellgroup LIBFILE CELL      print one cell group of a Liberty file

Why a characterizer of our own and not CharLib (stineje/CharLib) or lctime (librecell-lib):
  * Bodies.  Every cell has four supply pins: VDD, VSS and the bias pins VBN (the isolated
    p-well, NMOS body) and VNW (the N-well, PMOS body).  Liberty needs them as pg_pin groups of
    pg_type pwell / nwell with related_bias_pin on the signal pins, and the benches must drive
    them (VBN = 0, VNW = VDD here).  Neither tool writes body pg_pins, and both assume the
    netlist's bulk pins are the rails.
  * Dynamic cells.  The ETSPC stages, the TSPC latches, the TSPC flip-flop and the dividers hold
    state on floating nodes and the ETSPC stages are ratioed (a clocked device fights a data
    device).  lctime recognises a cell's function from its transistor graph (static CMOS only)
    and CharLib drives fixed stimulus families; neither knows that a node must be set by a clock
    edge shortly before it is measured, that a prescaler divides only above about 1 GHz, or that
    a ratioed stage draws a DC current in one clock phase.  Here each cell has hand-written
    stimulus programs (below, CELLS) taken from its hand CDL and Verilog model.
  * Extraction.  The netlists are Magic's (coupling C) of the cell in its sign-off row
    (endcap, tap, cell, tap, endcap), the same as sim/divbench.py and sim/rowcells_compare.py.

Method (all corners: VBN = 0 V, VNW = VDD, VSS = SUB = 0 V):
  * Input ramps are linear; a slew s (20-80 %) is a full 0-100 % ramp of s / 0.6.  Delays are
    50 %-50 %, transitions 20-80 % of VDD.  One ngspice run holds one program at one input
    slew and five instances of the cell, one per output load, each with its own supply and
    input sources (so that energies and pin charges are separated).
  * A program is a sequence of input steps from hand-chosen initial levels.  Steps marked as
    arcs are measured (delay, transition, internal energy); others set the state.  Internal
    energy of an arc = supply energy over the step's window - the window's tail power x its
    length (leakage or a ratioed DC current) - C_load x VDD^2 for a rising output.  Input
    pin energy (a clock edge that changes no output) is recorded the same way.
  * Input capacitance: the charge the pin's source delivers over its edge at the nominal slew
    (0.05 ns) on the smallest load, divided by VDD; rise and fall separately, the largest over
    every edge of that pin in the programs (the state that loads its driver most).
  * Several records of one table point (states that make the same arc, a divider's periods):
    the slowest is kept (`worst`), its transition and energy with it.  Input-pin energy (an edge
    that changes no output): the largest over the states the programs reach ('q' programs walk
    each pin through its quiet edges), per input slew.
  * Leakage: static cells from .op at every input vector; dynamic cells from a transient that
    sets each state by clock edges, averaged 1 to 2 ns after the last edge (the state of a
    dynamic node decays; a ratioed ETSPC phase draws DC current, counted here).  `when` is
    written from the pin levels read in that window.
  * Setup and hold (latches, flip-flop): scalar, at 0.05 ns data and clock slews and the second
    load, a reduced check: a sweep of 17 data offsets (-0.3..0.5 ns, 50 ps), then 11 at
    5 ps across the boundary, one instance per offset in one deck.  The 50 ps sweep runs every
    fourth offset first; where those fail below and pass above one boundary only the three
    offsets between are added (any other pattern adds all twelve); the 5 ps sweep likewise runs
    every second offset first.  The clock edge comes 1.2 ns
    after the start (the DC state) or 1.5 ns after the last set-up step.  Pass = output at the
    right rail (10 %) 1.5 ns after the clock edge, never crossing 50 % away from it after the
    edge, and (flip-flop) clock-to-output delay at most 1.1 x the delay with the largest offset.
  * Cost (measured): the ngspice time is the simulated time x instances at the 5 ps step; a
    deck's fixed cost is about 0.2 s.  Putting all five slews of a program into one deck (one
    instance per slew and load) cost more, not less: every instance then runs as long as the
    slowest slew's program.  Decks stay one per program and slew.
  * Dividers (jb_mobius_div2, jb_prescaler23) run from a free-running ramp clock: the Moebius
    cell's half period is 1.5 ns + the ramp; the prescaler's is 0.4 ns whatever the slew (it
    divides only above about 1 GHz: reports/prescaler23.md), so its slew index stops at
    0.12 ns and its loads at 5 fF.  An arc of a divider is an output swing that goes all the
    way from 20 to 80 % (or back) after a clock edge; runt dips are not arcs.  The prescaler is
    characterized in its divide-by-2 mode at a full-swing clock (MODE is the clock's DC level,
    not a pin: only the CK -> Q arcs are written).

Deterministic: no timestamps, fixed formats, cells and corners in a fixed order; regenerating
gives byte-identical files on the same kit, tools and layout.  At most 3 ngspice at once.
"""
import argparse
import concurrent.futures as cf
import os
import re
import shutil
import subprocess
import sys
import tempfile
import threading
import time

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import divbench  # noqa: E402

KIT = divbench.KIT
MAX_NGSPICE = 3

# name, MOS corner, resistor and capacitor corners (jb_clkmode), temperature, VDD
CORNERS = {
    "tt": ("jetbias_tt_1p20V_27C", "mos_tt", "res_typ", "cap_typ", 27.0, 1.20),
    "ss": ("jetbias_ss_1p08V_125C", "mos_ss", "res_wcs", "cap_wcs", 125.0, 1.08),
    "ff": ("jetbias_ff_1p32V_m40C", "mos_ff", "res_bcs", "cap_bcs", -40.0, 1.32),
}

NOM = 0.05                                   # ns: slew of every non-swept edge; cap/checks
SLEWS = (0.02, 0.05, 0.12, 0.30, 0.70)       # ns, 20-80 %
FAST_SLEWS = (0.02, 0.035, 0.05, 0.08, 0.12)  # the prescaler (clock of 1.25 GHz or more)
LOADS = (0.001, 0.004, 0.012, 0.030, 0.075)  # pF, times the cell's drive
GAP = 1.5                                    # ns between steps (+ half of each ramp); a cell may set more
SETTLED = 0.02                               # x VDD: an arc's output must be this near its rail (or at rest) when its edge starts
TSTEP = float(os.environ.get("CHARLIB_TSTEP", "5e-3"))  # ns, transient step and output interval
TAU_COARSE = [round(-0.3 + 0.05 * i, 4) for i in range(17)]
TAU_FINE = [round(0.005 * j, 4) for j in range(11)]
COARSE_EVERY = 4                             # the coarse sweep's first pass: -0.3, -0.1, 0.1, 0.3, 0.5 ns
FINE_EVERY = 2                               # the fine sweep's first pass: every 10 ps
LEAK_WIN = (1.0, 2.0)                        # ns after the last edge: dynamic-state leakage
LEAK_WIN_DIV = (0.5, 1.0)                    # the same for the dividers (they lose state sooner)
LEAK_TMAX = 1e-3                             # ns: largest transient step of the leakage runs
T_CHECK = 1.5                                # ns after the clock edge
T_SETTLE = 1.2                               # ns: the clock edge of a check without set-up steps (its
                                             # data edges start 0.5 ns before it, from the DC state)


def ramp(slew):
    return slew / 0.6


# ----------------------------------------------------------------------------------------
# Cell descriptions.  A step: (pin, level, flags); flags: "s" swept slew, "a" measured arc,
# "p" input-pin energy (no output change expected), "e" either (arc if the output moves,
# else pin energy; dividers), "w" warm-up (no measurement).  An arc step carries
# (related, out, timing_type, sense, out_dir) through ARC below.
# ----------------------------------------------------------------------------------------

def A(pin, lvl, out, ttype, sense, odir, swept=True):
    return dict(pin=pin, lvl=lvl, swept=swept, kind="arc", arc=(pin, out, ttype, sense), odir=odir)


def S(pin, lvl, kind=None, swept=False):
    return dict(pin=pin, lvl=lvl, swept=swept, kind=kind)


class Cell:
    def __init__(self, name, ins=(), outs=(), drive=1, slews=SLEWS, programs=(), checks=(),
                 leak_op=None, leak_tran=(), func=None, seq=None, clocks=(), note=None, periodic=None,
                 loads=None, gap=GAP):
        self.name, self.ins, self.outs, self.drive = name, list(ins), list(outs), drive
        self.slews, self.programs, self.checks = slews, list(programs), list(checks)
        self.leak_op, self.leak_tran = leak_op, list(leak_tran)
        self.func, self.seq, self.clocks, self.note = func or {}, seq, clocks, note
        self.periodic = periodic
        self._loads = loads
        self.gap = gap

    @property
    def loads(self):
        if self._loads:
            return self._loads
        return tuple(round(c * self.drive, 6) for c in LOADS)

    @property
    def physical(self):
        return not self.ins and not self.outs


def comb(name, inp, out, func, sense, drive):
    other = "fall" if sense == "negative_unate" else "rise"
    back = "rise" if other == "fall" else "fall"
    prog = ("a", {inp: 0}, [A(inp, 1, out, "combinational", sense, other),
                            A(inp, 0, out, "combinational", sense, back)])
    return Cell(name, [inp], [out], drive, programs=[prog], func={out: func},
                leak_op=[{inp: 0}, {inp: 1}])


def Q(init, seq):
    """A program of edges at the nominal slew: 'D+' raises D, 'CK-' lowers CK; an edge marked '*'
    must change no output and is measured at every slew as input-pin energy (and charge)."""
    steps, cur = [], dict(init)
    for tok in seq.split():
        m = re.match(r"(\w+)([+-])(\*?)$", tok)
        lvl = 1 if m.group(2) == "+" else 0
        assert cur[m.group(1)] != lvl, (seq, tok)
        cur[m.group(1)] = lvl
        steps.append(S(m.group(1), lvl, "p", swept=True) if m.group(3) else S(m.group(1), lvl))
    return ("q", dict(init), steps)


def worst(recs):
    """The record a table point keeps among those of several states or periods: the slowest
    (largest delay); its transition and energy go with it."""
    return max(recs, key=lambda r: r[0])


def divider_program(edges_warm=8, edges_meas=8):
    steps = []
    lvl = 0
    for i in range(edges_warm + edges_meas):
        steps.append(dict(pin="CK", lvl=lvl, swept=True, kind=("w" if i < edges_warm else "e")))
        lvl = 1 - lvl
    return steps


def _latch_checks(d, ck, out, close_lvl, open_lvl, invert=False, fixed=None):
    """setup/hold sweeps for a latch closing at CK -> close_lvl; Q follows f(D) (invert: Q = NOT D)."""
    fixed = fixed or {}
    ttype = ("setup_falling", "hold_falling") if close_lvl == 0 else ("setup_rising", "hold_rising")
    res = []
    for ddir in ("rise", "fall"):
        d0 = 0 if ddir == "rise" else 1
        q_new = (1 - d0) ^ invert
        q_old = d0 ^ invert
        init = dict(fixed, **{ck: open_lvl, d: d0})
        res.append(dict(type=ttype[0], pin=d, ddir=ddir, ck=ck, init=init, pre=[], var=(d, 1 - d0),
                        clk=(ck, close_lvl), expect=q_new, ff=False, out=out))
        res.append(dict(type=ttype[1], pin=d, ddir=ddir, ck=ck, init=init, pre=[], var=(d, 1 - d0),
                        clk=(ck, close_lvl), expect=q_old, ff=False, out=out))
    return res


def _ff_checks(d, ck, out):
    """jb_dff_neg: captures at CK falling; QN = NOT D."""
    res = []
    for ddir in ("rise", "fall"):
        d0 = 0 if ddir == "rise" else 1
        # setup: previous capture d0 (QN = !d0), D -> !d0 at t_c - tau, expect QN = d0
        res.append(dict(type="setup_falling", pin=d, ddir=ddir, ck=ck, init={ck: 1, d: d0},
                        pre=[S(ck, 0), S(ck, 1)], var=(d, 1 - d0), clk=(ck, 0), expect=d0, ff=True, out=out))
        # hold: previous capture !d0 (QN = d0), D -> d0 early, edge captures d0 (QN -> !d0),
        # D -> !d0 at t_c + tau
        res.append(dict(type="hold_falling", pin=d, ddir=ddir, ck=ck, init={ck: 1, d: 1 - d0},
                        pre=[S(ck, 0), S(ck, 1), S(d, d0)], var=(d, 1 - d0), clk=(ck, 0), expect=1 - d0,
                        ff=True, out=out))
    return res


CELLS = [
    comb("jb_inv_x1", "A", "Y", "!A", "negative_unate", 1),
    comb("jb_inv_x2", "A", "Y", "!A", "negative_unate", 2),
    comb("jb_inv_x4", "A", "Y", "!A", "negative_unate", 4),
    comb("jb_buf_x2", "A", "X", "A", "positive_unate", 2),
    comb("jb_buf_x8", "A", "X", "A", "positive_unate", 8),
    Cell("jb_tiehi", [], ["HI"], func={"HI": "1"}, leak_op=[{}]),
    Cell("jb_tielo", [], ["LO"], func={"LO": "0"}, leak_op=[{}]),
    # AOI21: each input switched with the others at the values that let it decide Y
    # the two series NMOS at SS with 75 fF leave Y 3 % above VSS 1.5 ns after a fall: 3 ns between edges
    Cell("jb_aoi21_x1", ["A1", "A2", "B"], ["Y"], drive=1, func={"Y": "!((A1&A2)|B)"}, gap=3.0, programs=[
        ("a1", {"A1": 0, "A2": 1, "B": 0}, [A("A1", 1, "Y", "combinational", "negative_unate", "fall"),
                                            A("A1", 0, "Y", "combinational", "negative_unate", "rise")]),
        ("a2", {"A1": 1, "A2": 0, "B": 0}, [A("A2", 1, "Y", "combinational", "negative_unate", "fall"),
                                            A("A2", 0, "Y", "combinational", "negative_unate", "rise")]),
        ("b", {"A1": 0, "A2": 0, "B": 0}, [A("B", 1, "Y", "combinational", "negative_unate", "fall"),
                                           A("B", 0, "Y", "combinational", "negative_unate", "rise")]),
        ("b01", {"A1": 0, "A2": 1, "B": 0}, [A("B", 1, "Y", "combinational", "negative_unate", "fall"),
                                             A("B", 0, "Y", "combinational", "negative_unate", "rise")]),
        ("b10", {"A1": 1, "A2": 0, "B": 0}, [A("B", 1, "Y", "combinational", "negative_unate", "fall"),
                                             A("B", 0, "Y", "combinational", "negative_unate", "rise")]),
    ], leak_op=[{"A1": a, "A2": b, "B": c} for a in (0, 1) for b in (0, 1) for c in (0, 1)]),
    Cell("jb_tap"), Cell("jb_endcap"), Cell("jb_fill_x1"), Cell("jb_fill_x2"), Cell("jb_fill_x4"),
    # ETSPC n-stage: CK high pulls Y low (ratioed against the data PMOS when D is low);
    # CK low: Y high if D low, else Y holds.  CK -> Y fall is taken as the worse of D low / high.
    Cell("jb_etspc_n", ["D", "CK"], ["Y"], drive=0.5, programs=[
        ("ck_d0", {"CK": 0, "D": 0}, [A("CK", 1, "Y", "combinational", "negative_unate", "fall"),
                                      A("CK", 0, "Y", "combinational", "negative_unate", "rise"),
                                      S("D", 1, "p"), S("D", 0, "p")]),
        ("ck_d1", {"CK": 0, "D": 0}, [S("D", 1, "p"),
                                      A("CK", 1, "Y", "combinational", "negative_unate", "fall"),
                                      S("CK", 0, "p", swept=True)]),
        ("d", {"CK": 1, "D": 1}, [S("CK", 0), A("D", 0, "Y", "combinational", "negative_unate", "rise"),
                                  S("D", 1, "p"), S("CK", 1)]),
        Q({"CK": 0, "D": 0}, "D+* D-* CK+ D+* D-* D+ CK-* CK+*"),
    ], leak_tran=[
        ({"CK": 0, "D": 0}, []), ({"CK": 0, "D": 0}, [S("D", 1)]),
        ({"CK": 1, "D": 0}, []), ({"CK": 1, "D": 1}, []),
        ({"CK": 1, "D": 1}, [S("CK", 0)]),
    ], note="ETSPC n-stage: Y = 0 while CK = 1 (ratioed), Y = 1 while CK = 0 and D = 0, else holds (dynamic); no Liberty function."),
    # ETSPC p-stage: CK low pulls Y up through the clocked PMOS, CK high with D high pulls Y low
    # through the data NMOS, else Y holds.  With the default sizes (clocked PMOS 0.80 um, data
    # NMOS 0.50 um) the PMOS does not win against a high D: CK = 0, D = 1 leaves Y near 0.44 V at
    # TT (measured), not a logic level.  So the only arcs are CK -> Y rise with D low and
    # D -> Y fall with CK high; CK -> Y fall exists only from that invalid state.
    Cell("jb_etspc_p", ["D", "CK"], ["Y"], drive=0.5, programs=[
        ("ck_d0", {"CK": 1, "D": 1}, [S("D", 0, "p"),
                                      A("CK", 0, "Y", "combinational", "negative_unate", "rise"),
                                      S("CK", 1, "p", swept=True)]),
        ("d", {"CK": 0, "D": 0}, [S("CK", 1), A("D", 1, "Y", "combinational", "negative_unate", "fall"),
                                  S("D", 0, "p"), S("CK", 0)]),
        Q({"CK": 1, "D": 1}, "D-* D+* D- CK- CK+* CK-*"),
    ], leak_tran=[
        ({"CK": 1, "D": 1}, []), ({"CK": 1, "D": 1}, [S("D", 0)]),
        ({"CK": 0, "D": 1}, []), ({"CK": 0, "D": 0}, []),
        ({"CK": 0, "D": 0}, [S("CK", 1)]),
    ], note="ETSPC p-stage: Y = 1 while CK = 0 and D = 0, Y = 0 while CK = 1 and D = 1, else holds (dynamic); CK = 0 with D = 1 is a ratio fight the clocked PMOS loses (Y near 0.44 V at TT); no Liberty function."),
    Cell("jb_tspc_lh", ["D", "CK"], ["Q"], clocks=("CK",), seq=("latch", "CK", "D"), func={"Q": "IQ"}, drive=0.5, programs=[
        ("d", {"CK": 1, "D": 0}, [A("D", 1, "Q", "combinational", "positive_unate", "rise"),
                                  A("D", 0, "Q", "combinational", "positive_unate", "fall")]),
        ("ck", {"CK": 1, "D": 0}, [S("CK", 0, "p", swept=True), S("D", 1, "p"),
                                   A("CK", 1, "Q", "rising_edge", None, "rise"), S("CK", 0, "p", swept=True),
                                   S("D", 0, "p"), A("CK", 1, "Q", "rising_edge", None, "fall"),
                                   S("CK", 0, "p", swept=True), S("CK", 1, "p", swept=True)]),
        Q({"CK": 1, "D": 0}, "CK-* D+* D-* CK+* D+ CK-* D-* D+*"),
    ], checks=_latch_checks("D", "CK", "Q", 0, 1), leak_tran=[
        ({"CK": 1, "D": 0}, []), ({"CK": 1, "D": 1}, []),
        ({"CK": 1, "D": 0}, [S("CK", 0)]), ({"CK": 1, "D": 0}, [S("CK", 0), S("D", 1)]),
        ({"CK": 1, "D": 1}, [S("CK", 0)]), ({"CK": 1, "D": 1}, [S("CK", 0), S("D", 0)]),
    ]),
    # its output stage at SS with 37.5 fF is 6 % short of VDD 1.5 ns after a rise: 3 ns between edges
    Cell("jb_tspc_ll", ["D", "CK"], ["Q"], clocks=("CK",), seq=("latch", "!CK", "D"), func={"Q": "IQ"}, drive=0.5, gap=3.0, programs=[
        ("d", {"CK": 0, "D": 0}, [A("D", 1, "Q", "combinational", "positive_unate", "rise"),
                                  A("D", 0, "Q", "combinational", "positive_unate", "fall")]),
        ("ck", {"CK": 0, "D": 0}, [S("CK", 1, "p", swept=True), S("D", 1, "p"),
                                   A("CK", 0, "Q", "falling_edge", None, "rise"), S("CK", 1, "p", swept=True),
                                   S("D", 0, "p"), A("CK", 0, "Q", "falling_edge", None, "fall"),
                                   S("CK", 1, "p", swept=True), S("CK", 0, "p", swept=True)]),
        Q({"CK": 0, "D": 0}, "CK+* CK-* CK+* D+* D-* CK- D+ CK+* D-* D+*"),
    ], checks=_latch_checks("D", "CK", "Q", 1, 0), leak_tran=[
        ({"CK": 0, "D": 0}, []), ({"CK": 0, "D": 1}, []),
        ({"CK": 0, "D": 0}, [S("CK", 1)]), ({"CK": 0, "D": 0}, [S("CK", 1), S("D", 1)]),
        ({"CK": 0, "D": 1}, [S("CK", 1)]), ({"CK": 0, "D": 1}, [S("CK", 1), S("D", 0)]),
    ]),
    Cell("jb_imp_latch", ["A", "B", "CK"], ["Q"], clocks=("CK",), seq=("latch", "!CK", "!A | B"),
         func={"Q": "IQ"}, drive=0.5, programs=[
        ("a", {"CK": 0, "A": 0, "B": 0}, [A("A", 1, "Q", "combinational", "negative_unate", "fall"),
                                          A("A", 0, "Q", "combinational", "negative_unate", "rise")]),
        ("b", {"CK": 0, "A": 1, "B": 0}, [A("B", 1, "Q", "combinational", "positive_unate", "rise"),
                                          A("B", 0, "Q", "combinational", "positive_unate", "fall")]),
        ("ck", {"CK": 0, "A": 0, "B": 0}, [S("CK", 1, "p", swept=True), S("A", 1, "p"),
                                           A("CK", 0, "Q", "falling_edge", None, "fall"),
                                           S("CK", 1, "p", swept=True), S("A", 0, "p"),
                                           A("CK", 0, "Q", "falling_edge", None, "rise"),
                                           S("CK", 1, "p", swept=True), S("CK", 0, "p", swept=True)]),
        ("ckb", {"CK": 0, "A": 1, "B": 1}, [S("CK", 1, "p", swept=True), S("B", 0, "p"),
                                            A("CK", 0, "Q", "falling_edge", None, "fall"),
                                            S("CK", 1, "p", swept=True), S("B", 1, "p"),
                                            A("CK", 0, "Q", "falling_edge", None, "rise")]),
        Q({"CK": 0, "A": 0, "B": 0}, "B+* B-* CK+* A+* A-* B+* B-* CK-* B+ A+* A-* B- A+ CK+* CK-*"),
    ], checks=_latch_checks("A", "CK", "Q", 1, 0, invert=True, fixed={"B": 0})
        + _latch_checks("B", "CK", "Q", 1, 0, fixed={"A": 1}),
        leak_tran=[({"CK": 0, "A": a, "B": b}, []) for a in (0, 1) for b in (0, 1)]
        + [({"CK": 0, "A": 0, "B": 0}, [S("CK", 1)]), ({"CK": 0, "A": 1, "B": 0}, [S("CK", 1)])]),
    Cell("jb_dff_neg", ["D", "CK"], ["QN"], clocks=("CK",), seq=("ff", "!CK", "D"), func={"QN": "IQN"}, drive=0.5, programs=[
        ("ck", {"CK": 1, "D": 0}, [S("CK", 0, swept=True), S("CK", 1, swept=True), S("D", 1, "p"),
                                   A("CK", 0, "QN", "falling_edge", None, "fall"), S("CK", 1, "p", swept=True),
                                   S("D", 0, "p"), A("CK", 0, "QN", "falling_edge", None, "rise"),
                                   S("CK", 1, "p", swept=True), S("CK", 0, "p", swept=True)]),
        ("ckl", {"CK": 1, "D": 0}, [S("CK", 0, swept=True), S("D", 1, "p"), S("CK", 1, "p", swept=True),
                                    A("CK", 0, "QN", "falling_edge", None, "fall"), S("D", 0, "p"),
                                    S("CK", 1, "p", swept=True), A("CK", 0, "QN", "falling_edge", None, "rise")]),
        Q({"CK": 1, "D": 0}, "CK- D+* D-* CK+* D+* D-* CK-* CK+ D+ CK- CK+*"),
    ], checks=_ff_checks("D", "CK", "QN"), leak_tran=[
        ({"CK": 1, "D": d0}, [S("CK", 0)] + ([S("D", 1 - d0)] if flip else []) + ([S("CK", 1)] if hi else []))
        for d0 in (0, 1) for flip in (0, 1) for hi in (0, 1)]),
    Cell("jb_mobius_div2", ["CK"], ["QN"], clocks=("CK",), seq=("ff", "!CK", "IQN"), func={"QN": "IQ"},
         periodic=lambda r: 1.5 + r, loads=(0.001, 0.003, 0.008, 0.020, 0.040), programs=[("ck", {"CK": 1}, divider_program())],
         leak_tran=[({"CK": 1}, [S("CK", l) for l in (0, 1, 0, 1, 0)]),
                    ({"CK": 1}, [S("CK", l) for l in (0, 1, 0, 1, 0, 1)]),
                    ({"CK": 1}, [S("CK", l) for l in (0, 1, 0, 1, 0, 1, 0)]),
                    ({"CK": 1}, [S("CK", l) for l in (0, 1, 0, 1, 0, 1, 0, 1)])]),
    Cell("jb_prescaler23", ["CK"], ["Q"], clocks=("CK",), slews=FAST_SLEWS, seq=("ff", "!CK", "IQN"),
         func={"Q": "IQ"}, periodic=lambda r: 0.4, loads=(0.0005, 0.001, 0.002, 0.0035, 0.005), programs=[("ck", {"CK": 1}, divider_program())],
         leak_tran=[({"CK": 1}, [S("CK", l) for l in (0, 1) * 4 + (0,)]),
                    ({"CK": 1}, [S("CK", l) for l in (0, 1) * 5]),
                    ({"CK": 1}, [S("CK", l) for l in (0, 1) * 5 + (0,)]),
                    ({"CK": 1}, [S("CK", l) for l in (0, 1) * 6])],
         note="divide-by-2 mode at a full-swing ramp clock: Q rises after a CK falling edge and falls after the next-but-one CK rising edge; MODE is the clock DC level, not a pin."),
]
ORDER = [c.name for c in CELLS] + ["jb_clkmode"]
BYNAME = {c.name: c for c in CELLS}


# ----------------------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------------------

SLOTS = threading.BoundedSemaphore(MAX_NGSPICE)
_progress = {"done": 0, "total": 0, "t0": time.time()}
_plock = threading.Lock()


def progress(msg):
    with _plock:
        _progress["done"] += 1
        el = time.time() - _progress["t0"]
        print(f"[{_progress['done']:4d}/{_progress['total']:4d} {el:7.1f} s] {msg}", file=sys.stderr, flush=True)


def ngspice(deck, vecs=None, op=False, what="charlib run"):
    """Run a deck; returns (columns: {vec: list} for a transient, or {name: value} for .op). A run
    ngspice aborted or exited nonzero on, or whose waveform stops short of the .tran stop time, is a
    divbench.SimulationError naming `what` (divbench.run_ngspice, read_wave)."""
    d = tempfile.mkdtemp(prefix="charlib-")
    try:
        divbench.spiceinit(d)
        if vecs:
            ctl = ("set wr_singlescale\nset wr_vecnames\noption numdgt=9\nrun\n"
                   f"wrdata out.txt {' '.join(vecs)}\n")
        else:
            ctl = "op\nprint all\n" if op else "run\n"
        deck = deck.replace("@CONTROL@", ctl)
        with SLOTS:
            p = divbench.run_ngspice(d, deck, what)
        if vecs:
            head, rows = divbench.read_wave(d, "out.txt", what, divbench.tran_stop(deck), p, header=True)
            if any(len(r) != len(head) for r in rows):
                raise divbench.SimulationError(f"{what}: a line of ngspice's out.txt has not the {len(head)} columns "
                                               "of its header")
            return {h.lower(): [r[i] for r in rows] for i, h in enumerate(head)}
        vals = {}
        for k, v in re.findall(r"^\s*([\w#()\[\]:.]+)\s*=\s*([-+\d.eE]+)\s*$", p.stdout, re.M):
            vals[k.lower()] = float(v)
        if not vals:
            raise RuntimeError("ngspice printed nothing:\n" + p.stdout[-3000:] + p.stderr[-3000:])
        return vals
    finally:
        shutil.rmtree(d, ignore_errors=True)


def header(corner, nets, passives=False):
    name, mos, res, cap, temp, vdd = CORNERS[corner]
    inc = "".join(f".include {os.path.abspath(n)}\n" for n in nets)
    pas = f".lib cornerRES.lib {res}\n.lib cornerCAP.lib {cap}\n" if passives else ""
    return (f"* jetbias charlib\n.lib cornerMOSlv.lib {mos}\n{pas}"
            f".temp {temp:g}\n{inc}VBN vbn 0 0\n")


def pwl(init, events, vdd):
    """events: [(t50 ns, level, slew ns)], sorted.  A linear ramp centred on t50."""
    pts = [(0.0, init * vdd)]
    cur = init
    for t50, lvl, slew in events:
        r = ramp(slew)
        a, b = t50 - r / 2, t50 + r / 2
        if a <= pts[-1][0]:
            raise ValueError(f"overlapping edges at {t50} ns")
        pts += [(a, cur * vdd), (b, lvl * vdd)]
        cur = lvl
    return "PWL(" + " ".join(f"{t:.6f}n {v:.6f}" for t, v in pts) + ")"


def instance(sub, pins, k, conn):
    nodes = []
    for p in pins:
        if p in ("VSS", "SUB"):
            nodes.append("0")
        elif p in ("VDD", "VNW"):
            nodes.append(f"vdd{k}")
        elif p == "VBN":
            nodes.append("vbn")
        else:
            nodes.append(conn.get(p, f"{p.lower()}{k}"))
    return f"X{k} {' '.join(nodes)} {sub}\n"


# ----------------------------------------------------------------------------------------
# waveform helpers (pure Python)
# ----------------------------------------------------------------------------------------

def at(t, v, x):
    import bisect
    i = bisect.bisect_left(t, x)
    if i <= 0:
        return v[0]
    if i >= len(t):
        return v[-1]
    t0, t1 = t[i - 1], t[i]
    return v[i - 1] + (v[i] - v[i - 1]) * (x - t0) / (t1 - t0) if t1 > t0 else v[i]


def crossings(t, v, lvl, a, b):
    """[(time, +1 rising / -1 falling)] of v through lvl within [a, b]."""
    import bisect
    i0 = max(1, bisect.bisect_left(t, a))
    out = []
    for i in range(i0, len(t)):
        if t[i - 1] > b:
            break
        d0, d1 = v[i - 1] - lvl, v[i] - lvl
        if (d0 < 0 <= d1) or (d0 >= 0 > d1):
            tc = t[i - 1] + (lvl - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1])
            if a <= tc <= b:
                out.append((tc, 1 if d1 > d0 else -1))
    return out


def integral(t, y, a, b):
    import bisect
    i0, i1 = bisect.bisect_right(t, a), bisect.bisect_left(t, b)
    xs = [a] + t[i0:i1] + [b]
    ys = [at(t, y, a)] + y[i0:i1] + [at(t, y, b)]
    return sum((xs[i + 1] - xs[i]) * (ys[i + 1] + ys[i]) / 2 for i in range(len(xs) - 1))


def full_swings(t, v, vdd, t_from):
    """[(t50, 'rise'|'fall', t20-80)] of the transitions that go all the way from below 20 %
    to above 80 % of VDD (or back) after t_from."""
    ev = sorted([(x, d, "lo") for x, d in crossings(t, v, 0.2 * vdd, t_from, t[-1])]
                + [(x, d, "hi") for x, d in crossings(t, v, 0.8 * vdd, t_from, t[-1])])
    out = []
    start = None                   # (time, dir) of leaving a rail band
    for x, d, which in ev:
        if (which == "lo" and d > 0) or (which == "hi" and d < 0):
            start = (x, d)         # left the low band going up / the high band going down
        elif start and start[1] == d:
            a = start[0]
            mid = [c for c, dd in crossings(t, v, 0.5 * vdd, a, x) if dd == d]
            out.append((mid[-1], "rise" if d > 0 else "fall", x - a))
            start = None
        else:
            start = None           # came back to the band it left: a runt
    return out


# ----------------------------------------------------------------------------------------
# benches
# ----------------------------------------------------------------------------------------

def schedule(steps, slew, init, periodic=None, t0=0.6, gap=GAP):
    """Times (t50) of the steps: each GAP + half ramps after the previous (or the divider's
    half period).  Returns [(t50, step, slew_used)]."""
    out = []
    t = t0
    prev_r = 0.0
    for s in steps:
        sl = slew if s.get("swept") else NOM
        r = ramp(sl)
        if periodic:
            t = t + (periodic(ramp(slew)) if out else 0.5)
        else:
            t = t + (gap + prev_r / 2 + r / 2 if out else 0.3 + r / 2)
        out.append((t, s, sl))
        prev_r = r
    return out


def run_program(cell, corner, net, sub, pins, prog, si):
    """One program at slew index si, one instance per load.  Returns measurement records."""
    name, mos, res, capc, temp, vdd = CORNERS[corner]
    pname, init, steps = prog
    slew = cell.slews[si]
    sched = schedule(steps, slew, init, cell.periodic, gap=cell.gap)
    t_end = sched[-1][0] + cell.gap + ramp(max(cell.slews)) + 1.0
    per_pin = {p: [] for p in cell.ins}
    for t50, s, sl in sched:
        per_pin[s["pin"]].append((t50, s["lvl"], sl))
    deck = header(corner, [net])
    vecs = []
    for k, c in enumerate(cell.loads):
        deck += f"VDD{k} vdd{k} 0 {vdd}\n"
        for p in cell.ins:
            deck += f"V{p}{k} {p.lower()}{k} 0 {pwl(init[p], per_pin[p], vdd)}\n"
            vecs.append(f"i(v{p.lower()}{k})")
        deck += instance(sub, pins, k, {})
        for o in cell.outs:
            deck += f"CL{o}{k} {o.lower()}{k} 0 {c}p\n"
            vecs.append(f"v({o.lower()}{k})")
        vecs.append(f"i(vdd{k})")
    deck += f".tran {TSTEP}n {t_end:.4f}n\n.control\n@CONTROL@.endc\n.end\n"
    w = ngspice(deck, vecs, what=f"charlib {cell.name} {corner} {pname} slew {slew}")
    t = [x * 1e9 for x in w["time"]]
    recs = []
    starts = [t50 - ramp(sl) / 2 for t50, s, sl in sched]
    # a window ends where the next step's ramp starts; the last one GAP after its ramp (a divider's
    # half a clock period after its start: it never rests, so a longer window would count DC)
    starts.append(starts[-1] + (cell.periodic(ramp(slew)) if cell.periodic else ramp(sched[-1][2]) + cell.gap))
    for k, c in enumerate(cell.loads):
        pwr = [-i * vdd for i in w[f"i(vdd{k})"]]
        out = cell.outs[0]
        vo = w[f"v({out.lower()}{k})"]
        if cell.periodic and k == 0:
            full = [full_swings(t, w[f"v({out.lower()}{kk})"], vdd, starts[0]) for kk in range(len(cell.loads))]
        for j, (t50, s, sl) in enumerate(sched):
            a, b = starts[j], starts[j + 1]
            b2 = starts[j + 2] if j + 2 < len(starts) else b
            if k == 0 and abs(slew - NOM) < 1e-12:
                # input charge over the edge (plus 0.5 ns for the Miller part), smallest load
                q = integral(t, w[f"i(v{s['pin'].lower()}{k})"], a, min(b, t50 + ramp(sl) / 2 + 0.5)) * 1e-9
                recs.append(("cap", s["pin"], "rise" if s["lvl"] else "fall", abs(q) / vdd * 1e12))
            if s["kind"] in (None, "w"):
                continue
            if cell.periodic:
                p_tail = 0.0     # a divider never rests: its energy per edge keeps its DC part
            else:
                tail_a = b - max(0.2, 0.2 * (b - a))
                p_tail = integral(t, pwr, tail_a, b) / (b - tail_a)
            e_tot = (integral(t, pwr, a, b) - p_tail * (b - a)) * 1e-9  # J
            xs = crossings(t, vo, vdd / 2, a, b)
            kind, odir = s["kind"], s.get("odir")
            if kind == "e":
                # divider: the full swings (20 -> 80 %) whose 50 % point falls after this edge's
                # ramp began and before the next one's; runt dips that stay inside are no arcs
                mine = [f for f in full[k] if a <= f[0] < b]
                if len(mine) > 1:
                    raise RuntimeError(f"{cell.name} {corner} {pname} slew {slew}: two output swings after "
                                       f"one edge at {t50:.3f} ns (load {c} pF)")
                if mine:
                    t_out, odir, tr = mine[0]
                    ttype = "falling_edge" if s["lvl"] == 0 else "rising_edge"
                    e_int = e_tot - (c * 1e-12 * vdd * vdd if odir == "rise" else 0.0)
                    recs.append(("arc", (s["pin"], out, ttype, None), odir, si, k, t_out - t50, tr, e_int * 1e12))
                elif k == 0:
                    recs.append(("pin", s["pin"], "rise" if s["lvl"] else "fall", sl, e_tot * 1e12))
                continue
            if kind == "arc":
                want = 1 if odir == "rise" else -1
                v0 = at(t, vo, a)
                # at its rail or past it (a floating node can be coupled past a rail), or at rest
                # (a ratioed level: it moved less than SETTLED / 4 x VDD in the last 0.2 ns)
                off = (v0 > SETTLED * vdd) if want > 0 else (v0 < (1 - SETTLED) * vdd)
                if off and abs(v0 - at(t, vo, a - 0.2)) > SETTLED / 4 * vdd:
                    raise RuntimeError(f"{cell.name} {corner} {pname} slew {slew}: {out} at {v0:.3f} V when "
                                       f"{s['pin']} -> {s['lvl']} starts at {a:.3f} ns (load {c} pF): the previous "
                                       f"edge has not settled; the cell's gap ({cell.gap} ns) is too short")
                hit = [x for x in xs if x[1] == want]
                if not hit:
                    raise RuntimeError(f"{cell.name} {corner} {pname} slew {slew}: no {odir} of {out} after "
                                       f"{s['pin']} -> {s['lvl']} at {t50:.3f} ns (load {c} pF)")
                t_out = hit[0][0]
                lo, hi = (0.2 * vdd, 0.8 * vdd)
                before = crossings(t, vo, lo if want > 0 else hi, a, t_out)
                after = crossings(t, vo, hi if want > 0 else lo, t_out, b2)
                if not before or not after:
                    raise RuntimeError(f"{cell.name} {corner} {pname} slew {slew}: {out} does not swing 20-80 % "
                                       f"at {t50:.3f} ns (load {c} pF)")
                tr = after[0][0] - before[-1][0]
                e_int = e_tot - (c * 1e-12 * vdd * vdd if want > 0 else 0.0)
                recs.append(("arc", s["arc"], odir, si, k, t_out - t50, tr, e_int * 1e12))
            elif kind == "p" and k == 0:
                # input-pin energy, keyed by the slew the edge had (swept or nominal)
                recs.append(("pin", s["pin"], "rise" if s["lvl"] else "fall", sl, e_tot * 1e12))
    return recs


def run_check(cell, corner, net, sub, pins, chk):
    """Setup or hold of one data edge: coarse then fine sweep of the data offset.  Returns ns."""
    name, mos, res, capc, temp, vdd = CORNERS[corner]
    load = cell.loads[1]
    setup = chk["type"].startswith("setup")

    def sweep(taus):
        sched = schedule(chk["pre"], NOM, chk["init"])
        t_c = sched[-1][0] + GAP if sched else T_SETTLE
        t_end = t_c + T_CHECK + 0.2
        deck = header(corner, [net])
        vecs = []
        out = chk["out"]
        for k, tau in enumerate(taus):
            per_pin = {p: [] for p in cell.ins}
            for t50, s, sl in sched:
                per_pin[s["pin"]].append((t50, s["lvl"], sl))
            per_pin[chk["clk"][0]].append((t_c, chk["clk"][1], NOM))
            per_pin[chk["var"][0]].append((t_c - tau if setup else t_c + tau, chk["var"][1], NOM))
            deck += f"VDD{k} vdd{k} 0 {vdd}\n"
            for p in cell.ins:
                ev = sorted(per_pin[p])
                deck += f"V{p}{k} {p.lower()}{k} 0 {pwl(chk['init'][p], ev, vdd)}\n"
            deck += instance(sub, pins, k, {})
            deck += f"CL{k} {out.lower()}{k} 0 {load}p\n"
            vecs.append(f"v({out.lower()}{k})")
        deck += f".tran {TSTEP}n {t_end:.4f}n\n.control\n@CONTROL@.endc\n.end\n"
        w = ngspice(deck, vecs, what=f"charlib {cell.name} {corner} {chk['type']} sweep")
        t = [x * 1e9 for x in w["time"]]
        e = chk["expect"]
        res_ = []
        for k, tau in enumerate(taus):
            v = w[f"v({out.lower()}{k})"]
            vc = at(t, v, t_c + T_CHECK)
            ok = vc >= 0.9 * vdd if e else vc <= 0.1 * vdd     # a floating node may be coupled past the rail
            xs = crossings(t, v, vdd / 2, t_c - 0.0, t_c + T_CHECK)
            away = -1 if e else 1
            last_toward = max([x[0] for x in xs if x[1] == -away], default=None)
            if any(x[1] == away and (not setup or last_toward is None or x[0] > last_toward) for x in xs):
                ok = False      # hold: never away from the held value; setup: not after arriving
            d = None
            if chk["ff"]:
                tow = [x[0] for x in xs if x[1] == -away]
                d = (tow[0] - t_c) if tow else None
                if d is None:
                    ok = False
            res_.append((tau, ok, d))
        return res_

    def boundary(r, ref):
        if chk["ff"]:
            r = [(tau, ok and d is not None and d <= 1.1 * ref, d) for tau, ok, d in r]
        return r, last_failing(r)

    # the coarse sweep: every COARSE_EVERY-th offset first; where those fail below and pass above
    # one boundary, only the offsets between the last failing and the first passing one are added;
    # any other pattern adds every offset
    sampled = sweep(TAU_COARSE[::COARSE_EVERY])
    ref = sampled[-1][2] if chk["ff"] else None
    if not sampled[-1][1] or (chk["ff"] and ref is None):
        raise RuntimeError(f"{cell.name} {corner} {chk['type']} {chk['pin']} {chk['ddir']}: fails at the "
                           f"largest offset {TAU_COARSE[-1]} ns")
    oks = [ok for _, ok, _ in boundary(sampled, ref)[0]]
    if not oks[0] and oks == sorted(oks):
        j = oks.index(True)
        rest = TAU_COARSE[(j - 1) * COARSE_EVERY + 1:j * COARSE_EVERY]
    else:
        rest = [t for t in TAU_COARSE if t not in TAU_COARSE[::COARSE_EVERY]]
    coarse = sorted(sampled + (sweep(rest) if rest else []))
    coarse, bfail = boundary(coarse, ref)
    if bfail is None:
        raise RuntimeError(f"{cell.name} {corner} {chk['type']} {chk['pin']} {chk['ddir']}: passes at every "
                           f"offset down to {TAU_COARSE[0]} ns")
    # the fine sweep the same way: every FINE_EVERY-th offset, then those inside the bracket
    taus = [round(bfail + x, 4) for x in TAU_FINE]
    sampled = sweep(taus[::FINE_EVERY])
    oks = [ok for _, ok, _ in boundary(sampled, ref)[0]]
    if True in oks and oks == sorted(oks):
        j = oks.index(True)
        rest = taus[(j - 1) * FINE_EVERY + 1:j * FINE_EVERY] if j > 0 else []
    else:
        rest = [t for t in taus if t not in taus[::FINE_EVERY]]
    fine, bf2 = boundary(sorted(sampled + (sweep(rest) if rest else [])), ref)
    return constraint(fine + coarse, bfail if bf2 is None else max(bf2, bfail))


def last_failing(results):
    """The largest data offset that fails, None when none does (results: [(offset, passes, delay)])."""
    fails = [tau for tau, ok, _ in results if not ok]
    return max(fails) if fails else None


def constraint(results, last_fail):
    """The setup or hold value: the smallest passing data offset above the largest failing one
    (results: [(offset, passes, delay)])."""
    passing = [tau for tau, ok, _ in results if ok and tau > last_fail]
    if not passing:
        raise RuntimeError(f"no passing offset above {last_fail} ns")
    return min(passing)


def leak_op(cell, corner, net, sub, pins):
    name, mos, res, capc, temp, vdd = CORNERS[corner]
    deck = header(corner, [net])
    for k, vec in enumerate(cell.leak_op):
        deck += f"VDD{k} vdd{k} 0 {vdd}\n"
        for p in cell.ins:
            deck += f"V{p}{k} {p.lower()}{k} 0 {vec[p] * vdd}\n"
        deck += instance(sub, pins, k, {})
    deck += ".control\n@CONTROL@.endc\n.end\n"
    vals = ngspice(deck, op=True, what=f"charlib {cell.name} {corner} leakage .op")
    out = []
    for k, vec in enumerate(cell.leak_op):
        i = vals.get(f"vdd{k}#branch", vals.get(f"i(vdd{k})"))
        if i is None:
            raise RuntimeError(f"{cell.name}: no current of vdd{k} in .op output")
        when = "&".join((p if vec[p] else "!" + p) for p in cell.ins)
        for o in cell.outs:
            lvl = vals.get(f"{o.lower()}{k}", vals.get(f"v({o.lower()}{k})"))
            if lvl is not None and cell.ins:
                when += "&" + (o if lvl > vdd / 2 else "!" + o)
        out.append((when, -i * vdd * 1e12))
    return out


def leak_tran(cell, corner, net, sub, pins):
    name, mos, res, capc, temp, vdd = CORNERS[corner]
    deck = header(corner, [net])
    vecs, ends, finals = [], [], []
    for k, (init, steps) in enumerate(cell.leak_tran):
        sched = schedule(steps, NOM, init, cell.periodic)
        t_last = sched[-1][0] if sched else 0.0
        per_pin = {p: [] for p in cell.ins}
        lv = dict(init)
        for t50, s, sl in sched:
            per_pin[s["pin"]].append((t50, s["lvl"], sl))
            lv[s["pin"]] = s["lvl"]
        ends.append(t_last)
        finals.append(lv)
        deck += f"VDD{k} vdd{k} 0 {vdd}\n"
        for p in cell.ins:
            deck += f"V{p}{k} {p.lower()}{k} 0 {pwl(init[p], per_pin[p], vdd)}\n"
        deck += instance(sub, pins, k, {})
        vecs += [f"i(vdd{k})"] + [f"v({o.lower()}{k})" for o in cell.outs]
    # dividers lose their state within about a nanosecond without a clock: measure sooner
    a0, a1 = LEAK_WIN_DIV if cell.periodic else LEAK_WIN
    t_end = max(ends) + a1 + 0.1
    # floating nodes decay by currents of tens of pW: the transient's step is held to 1 ps (at the
    # 5 ps of the timing runs such a state read up to 100 pW off)
    deck += f".tran {TSTEP}n {t_end:.4f}n 0 {LEAK_TMAX}n\n.control\n@CONTROL@.endc\n.end\n"
    w = ngspice(deck, vecs, what=f"charlib {cell.name} {corner} leakage transient")
    t = [x * 1e9 for x in w["time"]]
    out = []
    for k in range(len(cell.leak_tran)):
        a, b = ends[k] + a0, ends[k] + a1
        p = -integral(t, w[f"i(vdd{k})"], a, b) / (b - a) * vdd
        when = "&".join((p_ if finals[k][p_] else "!" + p_) for p_ in cell.ins)
        for o in cell.outs:
            lvl = integral(t, w[f"v({o.lower()}{k})"], a, b) / (b - a)
            when += "&" + (o if lvl > vdd / 2 else "!" + o)
        out.append((when, p * 1e12))
    return out


# ----------------------------------------------------------------------------------------
# jb_clkmode (analog macro): pins, area, leakage per MODE, input capacitances
# ----------------------------------------------------------------------------------------

def clkmode(corner, net, ck_cap_pf):
    name, mos, res, capc, temp, vdd = CORNERS[corner]
    pins = divbench.subckt_pins(net, "jb_clkmode")

    def inst(k):
        m = {"VDD": f"vdd{k}", "VSS": "0", "MODE": f"mode{k}", "CKIN": f"ckin{k}", "CKP": f"ckp{k}"}
        return f"X{k} {' '.join(m[p] for p in pins)} jb_clkmode\n"
    deck = header(corner, [net], passives=True)
    for k in (0, 1):
        deck += f"VDD{k} vdd{k} 0 {vdd}\nVMODE{k} mode{k} 0 {k * vdd}\nVCKIN{k} ckin{k} 0 0\n" + inst(k)
    deck += ".control\n@CONTROL@.endc\n.end\n"
    vals = ngspice(deck, op=True, what=f"charlib jb_clkmode {corner} leakage .op")
    leak = [("!MODE" if k == 0 else "MODE", -vals[f"vdd{k}#branch"] * vdd * 1e12) for k in (0, 1)]
    # capacitances: a NOM ramp on MODE (CKIN still) and on CKIN (MODE low) with CKP loaded by
    # the prescaler's CK pin capacitance (the load it is made for)
    ev = [(1.0, 1, NOM), (3.0, 0, NOM)]
    deck = header(corner, [net], passives=True)
    deck += (f"VDD0 vdd0 0 {vdd}\nVMODE0 mode0 0 {pwl(0, ev, vdd)}\nVCKIN0 ckin0 0 0\n" + inst(0)
             + f"VDD1 vdd1 0 {vdd}\nVMODE1 mode1 0 0\nVCKIN1 ckin1 0 {pwl(0, ev, vdd)}\n" + inst(1)
             + f"CP1 ckp1 0 {ck_cap_pf}p\nCP0 ckp0 0 {ck_cap_pf}p\n"
             + f".tran {TSTEP}n 5n\n.control\n@CONTROL@.endc\n.end\n")
    w = ngspice(deck, ["i(vmode0)", "i(vckin1)"], what=f"charlib jb_clkmode {corner} input capacitance")
    t = [x * 1e9 for x in w["time"]]
    caps = {}
    for pin, vec in (("MODE", "i(vmode0)"), ("CKIN", "i(vckin1)")):
        r = ramp(NOM)
        qr = integral(t, w[vec], 1.0 - r / 2, 1.0 + r / 2 + 0.1) * 1e-9
        qf = integral(t, w[vec], 3.0 - r / 2, 3.0 + r / 2 + 0.1) * 1e-9
        caps[pin] = (abs(qr) / vdd * 1e12, abs(qf) / vdd * 1e12)
    return leak, caps


# ----------------------------------------------------------------------------------------
# driver
# ----------------------------------------------------------------------------------------

def areas(lef):
    return {m: float(w) * float(h) for m, w, h in
            re.findall(r"MACRO (\S+).*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", open(lef).read(), re.S)}


def prepare(libdir, work, cells):
    """Wrap (sign-off rows) and extract every cell asked for; device-free cells are also
    extracted alone to show they hold no device."""
    py = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    wrap = os.path.join(work, "wrap")
    need = [c for c in cells if c != "jb_clkmode"]
    for c in need:
        p = subprocess.run([py, os.path.join(REPO, "klayout", "signoff.py"), "wrap", libdir, wrap, "--cell", c],
                           capture_output=True, text=True)
        if p.returncode != 0:
            sys.exit(f"charlib: wrap {c} failed\n{p.stdout[-2000:]}{p.stderr[-2000:]}")
    nets = {}
    pex = os.path.join(work, "pex")
    for c in need:
        cell = BYNAME[c]
        if cell.physical:
            n = divbench.extract(os.path.join(libdir, c + ".gds"), c, pex)
            if re.search(r"^X", open(n).read(), re.M):
                sys.exit(f"charlib: {c} is expected to hold no device")
            nets[c] = (n, c)
        else:
            top = "chk_" + c
            nets[c] = (divbench.extract(os.path.join(wrap, c, top + ".gds"), top, pex), top)
    if "jb_clkmode" in cells:
        nets["jb_clkmode"] = (divbench.extract(os.path.join(libdir, "jb_clkmode.gds"), "jb_clkmode", pex), "jb_clkmode")
    return nets


def characterize(cells, corners, nets, jobs):
    tasks = []
    for corner in corners:
        for c in cells:
            if c == "jb_clkmode" or BYNAME[c].physical:
                continue
            cell = BYNAME[c]
            net, sub = nets[c]
            pins = divbench.subckt_pins(net, sub)
            for prog in cell.programs:
                for si in range(len(cell.slews)):
                    tasks.append(((c, corner, "prog", prog[0], si),
                                  (run_program, (cell, corner, net, sub, pins, prog, si))))
            for i, chk in enumerate(cell.checks):
                tasks.append(((c, corner, "check", i), (run_check, (cell, corner, net, sub, pins, chk))))
            if cell.leak_op is not None:
                tasks.append(((c, corner, "leak"), (leak_op, (cell, corner, net, sub, pins))))
            if cell.leak_tran:
                tasks.append(((c, corner, "leak"), (leak_tran, (cell, corner, net, sub, pins))))
    _progress["total"] = len(tasks)
    _progress["done"] = 0
    _progress["t0"] = time.time()
    res = {}

    errors = []

    def go(key, fn, args):
        t0 = time.time()
        try:
            r = fn(*args)
        except RuntimeError as e:
            progress(f"{' '.join(str(x) for x in key)} FAILED: {e}")
            return key, e
        progress(f"{' '.join(str(x) for x in key)} ({time.time() - t0:.1f} s)")
        return key, r

    with cf.ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        futs = [ex.submit(go, k, fn, a) for k, (fn, a) in tasks]
        for f in futs:
            k, r = f.result()
            if isinstance(r, Exception):
                errors.append(str(r))
            res[k] = r
    if errors:
        sys.exit("charlib: characterization failed:\n  " + "\n  ".join(errors))
    return res


# ----------------------------------------------------------------------------------------
# Liberty writer
# ----------------------------------------------------------------------------------------

def f5(x):
    s = f"{x:.5f}"
    return "0.00000" if s == "-0.00000" else s


def f7(x):
    s = f"{x:.7f}"
    return "0.0000000" if s == "-0.0000000" else s


def fmt_idx(xs):
    return ", ".join(f"{x:.4f}" for x in xs)


def table(kind, tmpl, i1, i2, vals, fmt, ind):
    p = " " * ind
    rows = ", \\\n".join(f'{p}    "' + ", ".join(fmt(v) for v in row) + '"' for row in vals)
    s = f"{p}{kind} ({tmpl}) {{\n{p}  index_1 (\"{fmt_idx(i1)}\");\n"
    if i2 is not None:
        s += f"{p}  index_2 (\"{fmt_idx(i2)}\");\n"
    return s + f"{p}  values ( \\\n{rows} \\\n{p}  );\n{p}}}\n"


PG = ('    pg_pin (VDD) {\n      voltage_name : VDD;\n      pg_type : primary_power;\n    }\n'
      '    pg_pin (VSS) {\n      voltage_name : VSS;\n      pg_type : primary_ground;\n    }\n')
PG_BODY = ('    pg_pin (VBN) {\n      voltage_name : VBN;\n      pg_type : pwell;\n      physical_connection : device_layer;\n    }\n'
           '    pg_pin (VNW) {\n      voltage_name : VNW;\n      pg_type : nwell;\n      physical_connection : device_layer;\n    }\n')
REL = '      related_power_pin : VDD;\n      related_ground_pin : VSS;\n      related_bias_pin : "VBN VNW";\n'


def merge_states(leaks):
    """One value per `when`: states reached by different sequences with the same pin levels
    (the dividers) are averaged, in the order first met."""
    order, vals = [], {}
    for when, v in leaks:
        if when not in vals:
            order.append(when)
            vals[when] = []
        vals[when].append(v)
    return [(w, sum(vals[w]) / len(vals[w])) for w in order]


def cell_group(c, corner, res, area):
    """One `cell (...) { }` group, text."""
    vdd = CORNERS[corner][5]
    if c == "jb_clkmode":
        leak, caps = res[(c, corner, "clkmode")]
        s = f"  cell ({c}) {{\n    area : {area:.4f};\n    dont_touch : true;\n    dont_use : true;\n"
        s += ("    /* analog macro: CKIN is AC-coupled (cap_cmim) into CKP, which is biased to 0.60 V (MODE 0) or\n"
              "       0.40 V (MODE 1) by an rppd divider; no timing arcs.  CKIN capacitance with CKP loaded by one\n"
              "       jb_prescaler23 CK pin; leakage is the divider's DC current. */\n")
        s += f"    cell_leakage_power : {sum(v for _, v in leak) / len(leak):.3f};\n"
        for when, v in leak:
            s += f"    leakage_power () {{\n      value : {v:.3f};\n      when : \"{when}\";\n      related_pg_pin : VDD;\n    }}\n"
        s += PG
        for pin in ("CKIN", "MODE"):
            r, f = caps[pin]
            s += (f"    pin ({pin}) {{\n      direction : input;\n      capacitance : {(r + f) / 2:.6f};\n"
                  f"      rise_capacitance : {r:.6f};\n      fall_capacitance : {f:.6f};\n"
                  "      related_power_pin : VDD;\n      related_ground_pin : VSS;\n    }\n")
        s += "    pin (CKP) {\n      direction : output;\n      related_power_pin : VDD;\n      related_ground_pin : VSS;\n    }\n"
        return s + "  }\n"
    cell = BYNAME[c]
    s = f"  cell ({c}) {{\n    area : {area:.4f};\n"
    if cell.note:
        s += f"    /* {cell.note} */\n"
    if cell.physical:
        s += ("    /* no device (Magic extraction of the cell alone): no arcs, no leakage of its own */\n"
              "    dont_touch : true;\n    dont_use : true;\n    cell_leakage_power : 0.000;\n")
        return s + PG + PG_BODY + "  }\n"
    leaks = merge_states(res[(c, corner, "leak")])
    if cell.leak_tran:
        win = LEAK_WIN_DIV if cell.periodic else LEAK_WIN
        s += (f"    /* leakage: supply power {win[0]:g} to {win[1]:g} ns after the edges that set each state (dynamic nodes);\n"
              "       a floating node coupled past a rail returns charge to VDD, so a hold state may read\n"
              "       negative; cell_leakage_power is the mean over the states listed */\n")
    s += f"    cell_leakage_power : {sum(v for _, v in leaks) / len(leaks):.3f};\n"
    for when, v in leaks:
        if when:
            s += f"    leakage_power () {{\n      value : {v:.3f};\n      when : \"{when}\";\n      related_pg_pin : VDD;\n    }}\n"
    s += PG + PG_BODY
    if cell.seq:
        kind, clk, data = cell.seq
        if kind == "latch":
            s += f"    latch (IQ, IQN) {{\n      enable : \"{clk}\";\n      data_in : \"{data}\";\n    }}\n"
        else:
            s += f"    ff (IQ, IQN) {{\n      clocked_on : \"{clk}\";\n      next_state : \"{data}\";\n    }}\n"
    if not cell.ins:
        for o in cell.outs:
            s += f"    pin ({o}) {{\n      direction : output;\n      function : \"{cell.func[o]}\";\n" + REL + "    }\n"
        return s + "  }\n"
    # gather records
    arcs, pinp, caps = {}, {}, {}
    for prog in cell.programs:
        for si in range(len(cell.slews)):
            for r in res[(c, corner, "prog", prog[0], si)]:
                if r[0] == "arc":
                    _, arc, odir, si_, k, d, tr, e = r
                    key = (arc, odir, si_, k)
                    arcs.setdefault(key, []).append((d, tr, e))
                elif r[0] == "pin":
                    pinp.setdefault((r[1], r[2], round(r[3], 6)), []).append(r[4])
                else:
                    caps.setdefault((r[1], r[2]), []).append(r[3])
    nS, nL = len(cell.slews), len(cell.loads)
    checks = {}
    for i, chk in enumerate(cell.checks):
        checks.setdefault((chk["pin"], chk["type"]), {})[chk["ddir"]] = res[(c, corner, "check", i)]
    for p in cell.ins:
        s += f"    pin ({p}) {{\n      direction : input;\n"
        if p in cell.clocks:
            s += "      clock : true;\n"
        cr = caps.get((p, "rise"))
        cf_ = caps.get((p, "fall"))
        if not cr or not cf_:
            raise RuntimeError(f"{c}: no capacitance record for {p}")
        r, f = max(cr), max(cf_)         # the largest over the pin's edges (states)
        s += (f"      capacitance : {(r + f) / 2:.6f};\n      rise_capacitance : {r:.6f};\n"
              f"      fall_capacitance : {f:.6f};\n      max_transition : {max(cell.slews):.4f};\n") + REL
        # input-pin energy (edges that change no output): the largest over the states, a table over
        # the input slew where every slew has a record, else the nominal slew's value alone
        pw = {}
        for d in ("rise", "fall"):
            recs = [pinp.get((p, d, round(x, 6))) for x in cell.slews]
            if all(recs):
                pw[d] = table(f"{d}_power", "power_template_5", cell.slews, None, [[max(x) for x in recs]], f7, 8)
            elif pinp.get((p, d, NOM)):
                pw[d] = f"        {d}_power (scalar) {{\n          values (\"{f7(max(pinp[(p, d, NOM)]))}\");\n        }}\n"
        if pw:
            s += "      internal_power () {\n" + "".join(pw[d] for d in ("rise", "fall") if d in pw) + "      }\n"
        for (pin_, ttype), d in sorted(checks.items()):
            if pin_ != p:
                continue
            s += (f"      timing () {{\n        related_pin : \"{cell.checks[0]['ck']}\";\n        timing_type : {ttype};\n"
                  f"        rise_constraint (scalar) {{\n          values (\"{d['rise']:.4f}\");\n        }}\n"
                  f"        fall_constraint (scalar) {{\n          values (\"{d['fall']:.4f}\");\n        }}\n      }}\n")
        s += "    }\n"
    for o in cell.outs:
        s += f"    pin ({o}) {{\n      direction : output;\n"
        if o in cell.func:
            s += f"      function : \"{cell.func[o]}\";\n"
        s += f"      max_capacitance : {max(cell.loads):.4f};\n" + REL
        groups = {}
        for (arc, odir, si, k), v in arcs.items():
            if arc[1] != o:
                continue
            groups.setdefault(arc, {}).setdefault(odir, {})[(si, k)] = v
        power = {}
        for arc in sorted(groups, key=lambda a: (a[0], a[2], a[3] or "")):
            rel, _, ttype, sense = arc
            s += f"      timing () {{\n        related_pin : \"{rel}\";\n"
            if sense:
                s += f"        timing_sense : {sense};\n"
            s += f"        timing_type : {ttype};\n"
            for odir in ("rise", "fall"):
                if odir not in groups[arc]:
                    continue
                g = groups[arc][odir]
                grid = [[None] * nL for _ in range(nS)]
                for (si, k), recs in g.items():
                    grid[si][k] = worst(recs)    # the slowest of the records (states, periods)
                miss = [(cell.slews[i], cell.loads[j]) for i in range(nS) for j in range(nL) if grid[i][j] is None]
                if miss:
                    raise RuntimeError(f"{c} {corner}: {arc} {odir}: no full output swing at (slew ns, load pF) "
                                       + ", ".join(f"({x}, {y})" for x, y in miss))
                s += table(f"cell_{odir}", "delay_template_5x5", cell.slews, cell.loads,
                           [[x[0] for x in row] for row in grid], f5, 8)
                s += table(f"{odir}_transition", "delay_template_5x5", cell.slews, cell.loads,
                           [[x[1] for x in row] for row in grid], f5, 8)
                power.setdefault(rel, {})[odir] = [[x[2] for x in row] for row in grid]
            s += "      }\n"
        for rel in sorted(power):
            s += f"      internal_power () {{\n        related_pin : \"{rel}\";\n"
            for odir in ("rise", "fall"):
                if odir in power[rel]:
                    s += table(f"{odir}_power", "power_template_5x5", cell.slews, cell.loads, power[rel][odir], f7, 8)
            s += "      }\n"
        s += "    }\n"
    return s + "  }\n"


def library(corner, cells, res, area):
    name, mos, resc, capc, temp, vdd = CORNERS[corner]
    s = f"""/* {name}: jetbias body-biased cells for IHP SG13G2, characterized by sim/charlib.py
   (ngspice on Magic-extracted netlists of each cell in its sign-off row; kit models {mos},
   {temp:g} C, VDD {vdd:.2f} V, VBN 0 V, VNW = VDD).  Method and limits: sim/charlib.py,
   reports/liberty.md.  Generated; do not edit. */
library ({name}) {{
  comment : "jetbias, sim/charlib.py";
  delay_model : table_lookup;
  technology (cmos);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  nom_process : 1;
  nom_temperature : {temp:g};
  nom_voltage : {vdd:.2f};
  voltage_map (VDD, {vdd:.2f});
  voltage_map (VSS, 0.00);
  voltage_map (VBN, 0.00);
  voltage_map (VNW, {vdd:.2f});
  operating_conditions ({name}) {{
    process : 1;
    temperature : {temp:g};
    voltage : {vdd:.2f};
  }}
  default_operating_conditions : {name};
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.002;
  default_input_pin_cap : 0.002;
  default_output_pin_cap : 0;
  default_max_transition : {max(SLEWS):.4f};
  lu_table_template (delay_template_5x5) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }}
  power_lut_template (power_template_5x5) {{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
  }}
  power_lut_template (power_template_5) {{
    variable_1 : input_transition_time;
  }}
"""
    for c in [x for x in ORDER if x in cells]:
        s += cell_group(c, corner, res, area[c])
    return s + "}\n"


def lib_name(corner):
    return CORNERS[corner][0] + ".lib"


def extract_cell_group(text, cell):
    m = re.search(r"^  cell \(" + re.escape(cell) + r"\) \{\n.*?^  \}\n", text, re.M | re.S)
    return m.group(0) if m else None


# ----------------------------------------------------------------------------------------
# reports/liberty.md: one representative delay, input capacitance and leakage per cell at each
# corner, beside the kit's cells where comparable
# ----------------------------------------------------------------------------------------

NOTES = """
## What is reduced, and what the characterization found

- **Setup/hold** (latches, flip-flop) are scalar, at 50 ps data and clock slews and the cell's second
  load: a sweep of the data offset (50 ps steps, then 5 ps). Pass: the output at the right rail
  (within 10 % of VDD) 1.5 ns after the clock edge; for hold, no 50 % crossing away from the held
  value; for the flip-flop also clock-to-output at most 1.1 x its value with the data far from the
  edge. No slew dependence, no minimum pulse width, no recovery/removal (there is no reset).
- **TSPC latches, IMP latch, DFF, ETSPC stages** drive through series devices: their load index is half
  the inverter's (up to 37.5 fF). At SS with 75 fF the P-C2MOS outputs did not swing 20-80 % within 1.5 ns.
- **jb_etspc_p** with its default sizes (clocked PMOS 0.80 um, data NMOS 0.50 um) does not win the
  ratio: CK = 0, D = 1 leaves Y at 0.44 V (TT), 0.45 V (SS), 0.55 V (FF) (.op on the extracted netlist;
  rows etspc_p_ck0_d1_tt/ss of `UNMET.md`).
  So it has no CK -> Y fall arc (that edge starts from this non-logic level); arcs: CK -> Y rise with
  D low, D -> Y fall with CK high. That state draws 0.18 mW (TT). jb_etspc_n wins its ratio (Y = 0.10 V with CK = 1, D = 0) but draws
  104 uA there (125 uW at TT); its CK -> Y fall is the slower of D low (fight) and D high.
  Neither ETSPC stage has a Liberty `function` (its output holds on a floating node).
- **jb_prescaler23** is characterized in its divide-by-2 mode with a full-swing ramp clock of
  half period 0.4 ns (1.25 GHz; it divides only above about 1 GHz): its tables hold for that clock.
  MODE is the clock's DC level, not a pin; only CK -> Q is written, as an `ff` toggling on the CK
  falling edge; Q rises after a falling CK edge (`falling_edge`) and falls after a rising one
  (`rising_edge`). Q is a ratioed node that can dip once per output period (at 0.12 ns clock slew, TT,
  0.5 fF the dip crosses 50 % for 0.15 ns: a glitch for the next gate): the arcs are the swings that
  go all the way from 20 to 80 % (or back), loads up to 5 fF (one inverter).
  Its "leakage" states are the clock stopped: stage fights draw 0.14 to 0.35 mW at TT (up to 0.65 mW at FF).
- **jb_mobius_div2** runs from a free clock of half period 1.5 ns + the ramp; loads up to 40 fF.
- **Leakage of the dynamic cells** is the supply power 1 to 2 ns after the edges that set each state
  (0.5 to 1 ns for the dividers). A floating node coupled past a rail returns charge to VDD for tens of
  ns, so some hold states read negative (down to -7.4 nW at SS), and the TSPC latches' mean is negative
  (-0.1 to -1.8 nW); the TSPC flip-flop's states read up to 39 nW (half-on stages on floating nodes).
- **Internal power**: supply energy over the step's window minus the window's tail power times its
  length, minus C_load VDD^2 for a rising output (the dividers keep their DC part, over half a clock
  period). A table point that several states make holds the slowest state's delay, transition and
  energy; an input pin's energy (an edge that changes no output) is the largest over its states. Falling-output
  values of the inverters are slightly negative (the input couples charge back into VDD).
- **Input capacitance** is the largest charge the pin's source delivers over one of its edges (plus
  0.5 ns) among the states the programs reach, so it
  includes the Miller part and the extracted wiring: ours read 1.4 to 1.5 x the kit's for the inverters,
  whose Liberty values are the kit's own.
- **Fill, tap, endcap**: no device (Magic extraction of the cell alone), leakage 0; well and nBuLay
  junction leakage is not in the extraction.
- **jb_clkmode**: Magic extraction of the macro (cap_cmim, four rppd, the NMOS); pins, area, no arcs;
  leakage per MODE is the rppd divider's DC current; CKIN's capacitance is measured with CKP loaded by
  one jb_prescaler23 CK pin (its coupling cap is in series with that load), MODE's and CKIN's as the
  charge over the 0.05 ns edge and 0.1 ns after it.
- **Regenerate**: `python3 sim/charlib.py gen build/lib build/char lib --corners tt,ss,ff`, then
  `python3 sim/charlib.py report lib reports/liberty.md --runtime build/char/runtime.txt`
  (`build/lib` from `jetbias lib`; `$PYTHON_EXE` with klayout wraps the cells). The output is
  byte-identical from run to run (checked: two full runs, `cmp`).
- **Kit values** are the kit's own Liberty files (its characterization); ours come from the extracted
  layout, which includes wiring capacitance, so the comparison favours the kit.
- **CI**: tests/test_liberty.py regenerates every cell at all three corners and compares the files byte
  for byte with the committed ones (that shows only that the characterizer is deterministic);
  tests/test_libcheck.py compares every entry type of every cell at all three corners with an
  independent simulation (tests/verify/libcheck.py, no code of sim/), and rejects damaged copies.
"""

KIT_LIB = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib",
           "ff": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
KIT_PAIR = {"jb_inv_x1": "sg13g2_inv_1", "jb_inv_x2": "sg13g2_inv_2", "jb_inv_x4": "sg13g2_inv_4",
            "jb_buf_x2": "sg13g2_buf_2", "jb_buf_x8": "sg13g2_buf_8"}
REP_SLEW, REP_LOAD = 0.05, 0.005


def parse_cell(text, cell):
    """area, leakage, {pin: cap}, [(related, out, timing_type, {'cell_rise': (i1, i2, vals), ...})],
    {(pin, type): (rise, fall)} from one cell group (ours or the kit's)."""
    g = re.search(r"^\s*cell \(\"?" + re.escape(cell) + r"\"?\) \{\n(.*?)^  \}\n", text, re.M | re.S)
    if not g:
        return None
    g = g.group(1)
    area = float(re.search(r"area : ([-\d.eE+]+)", g).group(1))
    leak = float(re.search(r"cell_leakage_power : ([-\d.eE+]+)", g).group(1))
    caps, arcs, cons = {}, [], {}
    for m in re.finditer(r"^    pin \(\"?(\w+)\"?\) \{\n(.*?)^    \}\n", g, re.M | re.S):
        pin, body = m.group(1), m.group(2)
        cm = re.search(r"^      capacitance : ([-\d.eE+]+)", body, re.M)
        if cm and re.search(r"direction : \"?input", body):
            caps[pin] = float(cm.group(1))
        for t in re.finditer(r"^      timing \(\) \{\n(.*?)^      \}\n", body, re.M | re.S):
            tb = t.group(1)
            rel = re.search(r'related_pin : "(\w+)"', tb).group(1)
            tt = re.search(r"timing_type : \"?(\w+)", tb)
            tt = tt.group(1) if tt else "combinational"
            if tt.startswith(("setup", "hold")):
                r = re.search(r'rise_constraint \(\w+\) \{.*?values \("([-\d.]+)"', tb, re.S)
                f = re.search(r'fall_constraint \(\w+\) \{.*?values \("([-\d.]+)"', tb, re.S)
                cons[(pin, tt)] = (float(r.group(1)), float(f.group(1)))
                continue
            tabs = {}
            for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                x = re.search(k + r" \(\w+\) \{\s*index_1 \(\"([^\"]+)\"\);\s*index_2 \(\"([^\"]+)\"\);\s*"
                              r"values \((.*?)\);", tb, re.S)
                if x:
                    i1 = [float(v) for v in x.group(1).split(",")]
                    i2 = [float(v) for v in x.group(2).split(",")]
                    rows = [[float(v) for v in r.split(",")] for r in re.findall(r'"([^"]+)"', x.group(3))]
                    tabs[k] = (i1, i2, rows)
            arcs.append((rel, pin, tt, tabs))
    return area, leak, caps, arcs, cons


def interp(tab, x, y):
    i1, i2, v = tab

    def seg(idx, z):
        for i in range(len(idx) - 1):
            if z <= idx[i + 1] or i == len(idx) - 2:
                return i, (z - idx[i]) / (idx[i + 1] - idx[i])
    i, fx = seg(i1, x)
    j, fy = seg(i2, y)
    a = v[i][j] + (v[i][j + 1] - v[i][j]) * fy
    b = v[i + 1][j] + (v[i + 1][j + 1] - v[i + 1][j]) * fy
    return a + (b - a) * fx


def report(libdir, out, runtime=None):
    kitdir = os.path.join(KIT, "libs.ref/sg13g2_stdcell/lib")
    corners = [c for c in CORNERS if os.path.exists(os.path.join(libdir, lib_name(c)))]
    ours = {c: open(os.path.join(libdir, lib_name(c))).read() for c in corners}
    kit = {c: open(os.path.join(kitdir, KIT_LIB[c])).read() for c in corners}
    L = ["# Liberty characterization of the row cells", "",
         "`lib/jetbias_<corner>.lib`, written by `sim/charlib.py` (method and limits in its docstring):",
         "ngspice 45 with the kit's `cornerMOSlv.lib` on Magic-extracted netlists (coupling C) of each cell in",
         "its sign-off row; VBN = 0 V, VNW = VDD. Corners: " + ", ".join(
             f"{c.upper()} {CORNERS[c][5]:.2f} V {CORNERS[c][4]:g} C" for c in corners) + ".",
         "NLDM tables 5 x 5 (input slew 20-80 % x load; index per cell), 50 % delays, input capacitance,",
         "internal power, state leakage; scalar setup/hold for the latches and the flip-flop.", ""]
    if runtime:
        L += [f"Run time (`charlib.py gen`, every cell and corner here, at most 3 ngspice at once): {runtime}.", ""]
    L += [f"Representative delay: the cell's first arc, mean of rise and fall (or the one it has), "
          f"interpolated at {REP_SLEW * 1e3:.0f} ps input slew and {REP_LOAD * 1e3:.0f} fF; "
          "the kit's (`libs.ref/sg13g2_stdcell/lib`, "
          + ", ".join(f"{c.upper()}: {KIT_LIB[c]}" for c in corners)
          + ") interpolated at the same point. Cap: the input pin's capacitance at TT. Leakage: "
          "cell_leakage_power (mean over states), nW.", ""]
    hdr = "| cell | arc | " + " | ".join(f"delay {c.upper()} ps" for c in corners) + " | cap fF | " + \
        " | ".join(f"leak {c.upper()} nW" for c in corners) + " | kit cell | " + \
        " | ".join(f"kit delay {c.upper()} ps" for c in corners) + " | kit cap fF | " + \
        " | ".join(f"kit leak {c.upper()} nW" for c in corners) + " |"
    L += [hdr, "|" + "---|" * (hdr.count("|") - 1)]

    def rep_delay(arc):
        vals = [interp(arc[3][k], REP_SLEW, REP_LOAD) for k in ("cell_rise", "cell_fall") if k in arc[3]]
        return sum(vals) / len(vals)
    for cell in ORDER:
        P = {c: parse_cell(ours[c], cell) for c in corners}
        if not P[corners[0]]:
            continue
        arcs = P[corners[0]][3]
        arcname = f"{arcs[0][0]} -> {arcs[0][1]} ({arcs[0][2]})" if arcs else "-"
        d = [f"{rep_delay(P[c][3][0]) * 1e3:.1f}" if arcs else "-" for c in corners]
        caps = P[corners[0]][2]
        cap = ", ".join(f"{p} {v * 1e3:.2f}" for p, v in caps.items()) or "-"
        lk = [f"{P[c][1] / 1e3:.3f}" for c in corners]
        k = KIT_PAIR.get(cell)
        if k:
            K = {c: parse_cell(kit[c], k) for c in corners}
            kd = [f"{rep_delay(K[c][3][0]) * 1e3:.1f}" for c in corners]
            kc = f"{list(K[corners[0]][2].values())[0] * 1e3:.2f}"
            kl = [f"{K[c][1] / 1e3:.3f}" for c in corners]
        else:
            kd, kc, kl = ["-"] * len(corners), "-", ["-"] * len(corners)
        L.append(f"| {cell} | {arcname} | " + " | ".join(d) + f" | {cap} | " + " | ".join(lk)
                 + f" | {k or '-'} | " + " | ".join(kd) + f" | {kc} | " + " | ".join(kl) + " |")
    L += ["", "## Setup and hold (scalar, ns; data and clock slew 50 ps)", "",
          "| cell | data pin | check | " + " | ".join(f"{c.upper()} rise / fall" for c in corners) + " |",
          "|---|---|---|" + "---|" * len(corners)]
    for cell in ORDER:
        P = {c: parse_cell(ours[c], cell) for c in corners}
        if not P[corners[0]]:
            continue
        for key in sorted(P[corners[0]][4]):
            L.append(f"| {cell} | {key[0]} | {key[1]} | " + " | ".join(
                f"{P[c][4][key][0]:.3f} / {P[c][4][key][1]:.3f}" for c in corners) + " |")
    L += ["", NOTES.strip()]
    open(out, "w").write("\n".join(L) + "\n")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    sp = ap.add_subparsers(dest="cmd", required=True)
    g = sp.add_parser("gen")
    g.add_argument("libdir")
    g.add_argument("work")
    g.add_argument("outdir")
    g.add_argument("--corners", default="tt,ss")
    g.add_argument("--cells", default="all")
    g.add_argument("--jobs", type=int, default=min(MAX_NGSPICE, os.cpu_count() or 1))
    r = sp.add_parser("report")
    r.add_argument("libdir")
    r.add_argument("out")
    r.add_argument("--runtime", help="the runtime.txt that gen wrote")
    c = sp.add_parser("cellgroup")
    c.add_argument("lib")
    c.add_argument("cell")
    a = ap.parse_args()
    if a.cmd == "report":
        rt = None
        if a.runtime:
            w = open(a.runtime).read().split()
            kv = dict(zip(w[0::2], w[1::2]))
            rt = (f"{int(kv['seconds']) / 60:.1f} min wall, {int(kv['cpu_seconds']) / 60:.0f} min CPU, for "
                  f"{kv['cells']} cells x {kv['corners']} ({kv['ngspice_runs']} ngspice runs, {kv['jobs']} at once, "
                  f"{kv['cpus']} cores, a shared machine)")
        report(a.libdir, a.out, rt)
        return 0
    if a.cmd == "cellgroup":
        g = extract_cell_group(open(a.lib).read(), a.cell)
        if g is None:
            sys.exit(f"charlib: no cell {a.cell} in {a.lib}")
        sys.stdout.write(g)
        return 0
    corners = a.corners.split(",")
    for x in corners:
        if x not in CORNERS:
            sys.exit(f"charlib: unknown corner '{x}' (known: {', '.join(CORNERS)})")
    cells = ORDER if a.cells == "all" else a.cells.split(",")
    for x in cells:
        if x not in ORDER:
            sys.exit(f"charlib: unknown cell '{x}'")
    if "jb_clkmode" in cells and "jb_prescaler23" not in cells:
        sys.exit("charlib: jb_clkmode needs jb_prescaler23 (its CKP load is the prescaler's CK pin)")
    jobs = max(1, min(a.jobs, MAX_NGSPICE))
    os.environ["PDK"] = "ihp-sg13g2"
    t0 = time.time()
    nets = prepare(a.libdir, a.work, cells)
    print(f"charlib: wrapped and extracted {len(nets)} cells in {time.time() - t0:.1f} s", file=sys.stderr)
    res = characterize(cells, corners, nets, jobs)
    if "jb_clkmode" in cells:
        for corner in corners:
            ps = extract_cell_group(cell_group("jb_prescaler23", corner, res, 0.0), "jb_prescaler23")
            cap = float(re.search(r"pin \(CK\) \{\n.*?capacitance : ([\d.]+);", ps, re.S).group(1))
            res[("jb_clkmode", corner, "clkmode")] = clkmode(corner, nets["jb_clkmode"][0], cap)
    area = areas(os.path.join(a.libdir, "jetbias.lef"))
    os.makedirs(a.outdir, exist_ok=True)
    for corner in corners:
        path = os.path.join(a.outdir, lib_name(corner))
        with open(path, "w") as f:
            f.write(library(corner, cells, res, area))
        print(f"charlib: wrote {path}", file=sys.stderr)
    el = time.time() - t0
    print(f"charlib: {len(cells)} cells x {len(corners)} corners in {el:.1f} s "
          f"({jobs} ngspice at most)", file=sys.stderr)
    import resource
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = ru.ru_utime + ru.ru_stime + time.process_time()
    with open(os.path.join(a.work, "runtime.txt"), "w") as f:
        f.write(f"cells {len(cells)} corners {','.join(corners)} jobs {jobs} cpus {os.cpu_count()} "
                f"seconds {el:.0f} cpu_seconds {cpu:.0f} ngspice_runs {_progress['total']}\n")
    return 0


if __name__ == "__main__":
    sys.exit(divbench.guard("charlib", main))
