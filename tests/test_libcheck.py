"""Every entry type of the committed Liberty files against an independent simulation
(tests/verify/libcheck.py: its own Liberty reader, stimuli, decks and measurements, nothing of
sim/charlib.py or of sim/). The netlists are the layout's Magic extraction in each cell's sign-off
row (the characterizer's input, made here by charlib.prepare: wrap + extraction, no bench code).

1. each corner's committed file holds: every timing arc at three points of its tables in every
   state the checker knows (the table must hold the slowest), transitions, the arcs' internal
   power, input capacitance, input-pin energy, leakage per state and its mean, setup and hold
   (captures at the claim + 10 ps, not at - 10 ps), max_transition / max_capacitance;
2. the case c-liberty-entry-types (tests/fixtures/): jb_buf_x8's transitions halved and jb_inv_x1's
   input capacitance doubled are each rejected, naming the cell and the entry type;
3. damaged copies of the committed TT file, one entry of one cell each (the other cells unchanged
   must still pass): each entry type x 2 and x 0.5, a rise table swapped with its fall table, a
   timing_sense and a timing_type swapped, a setup and a hold value x 2 and x 0.5, a leakage state
   x 2; a copy of sim/charlib.py with a deliberate test bug (the fastest record kept for the slowest,
   tests/cases/charlib_fastest_record.patch) regenerates jb_etspc_n, whose Liberty is rejected;
4. the choice of the worst value on unequal inputs in both orders, in the characterizer (the
   slowest record, the largest capacitance and pin energy, written through its Liberty writer; the
   setup/hold value as the least passing offset above the greatest failing one) and in the checker
   (the slowest state, the largest capacitance and pin energy); each tolerance of the check with a
   value just inside (passes) and just past (fails), above and below;
5. a Liberty that can't be read (cut short, an unparsed number, a cell missing) or a missing
   netlist is an error, never a pass.
"""
import json
import os
import re
import shutil
import subprocess
import sys

import pytest

import unmet

from conftest import BUILD, REPO, run

import importlib.util

import charlib  # (sim/ is on the path: conftest) the extraction step and, in 4., the writer under test

# the checker by its file (no search-path edit)
_spec = importlib.util.spec_from_file_location("libcheck", os.path.join(REPO, "tests", "verify", "libcheck.py"))
libcheck = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(libcheck)

LIBS = {"tt": ("jetbias_tt_1p20V_27C.lib", "mos_tt"),
        "ss": ("jetbias_ss_1p08V_125C.lib", "mos_ss"),
        "ff": ("jetbias_ff_1p32V_m40C.lib", "mos_ff")}
CASE = os.path.join(REPO, "tests", "fixtures", "c-liberty-entry-types")
JOBS = min(2, len(os.sched_getaffinity(0)))


def committed(corner):
    return open(os.path.join(REPO, "lib", LIBS[corner][0])).read()


@pytest.fixture(scope="session")
def pexdir(lib):
    work = os.path.join(BUILD, "libcheck-nets")
    cells = [c for c in charlib.ORDER]
    charlib.prepare(lib, work, cells)
    return os.path.join(work, "pex")


@pytest.fixture(scope="session")
def measured(pexdir):
    """The independent measurement of what each corner's committed file claims (cached per run)."""
    out = {}
    for corner, (name, models) in LIBS.items():
        text = committed(corner)
        cells = list(libcheck.cells_of(libcheck.read_liberty(text)))
        out[corner] = libcheck.measure(text, pexdir, models, cells, os.path.join(BUILD, "libcheck", corner), JOBS)
    return out


# ---------------------------------------------------------------- 1. the committed files

# What the committed files do not meet, listed in UNMET.md (liberty_prescaler23_ff): jb_prescaler23's
# ff group (clocked_on "!CK", next_state "IQN") and Q's function. At its characterization clock
# (full-swing ramp, half period 0.4 ns) Q divides by 2 but sampled before each clock edge reads
# high, low, high, mid-rail (0.62-0.65 V): no edge of CK toggles a clean state.
KNOWN = ("jb_prescaler23", ("clocked_on", "next_state", "function"))


def known(f):
    cell, rest = f.split(": ", 1)
    return cell == KNOWN[0] and rest.split()[0] in KNOWN[1]


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_committed_liberty_holds(measured, corner):
    """Every entry of every cell holds but the listed finding (UNMET liberty_prescaler23_ff)."""
    rows, fails = libcheck.judge(committed(corner), measured[corner])
    entries = {r[1].split()[0] for r in rows}
    for e in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power",
              "capacitance", "rise_capacitance", "fall_capacitance", "leakage_power", "cell_leakage_power",
              "setup", "hold", "timing_sense", "function", "enable", "data_in", "clocked_on", "next_state"):
        assert e in entries, f"no row of entry type {e}"
    assert len(rows) > 400, len(rows)
    assert not [f for f in fails if not known(f)], "\n".join(fails)


def test_unmet_prescaler_function_attributes(measured):
    """Unmet row liberty_prescaler23_ff: the attributes of jb_prescaler23 that say what it does
    (ff clocked_on, next_state, Q's function) and that the simulated cell does not meet, counted
    over the three corners' files."""
    bad = set()
    for corner in LIBS:
        _, fails = libcheck.judge(committed(corner), measured[corner])
        bad |= {(corner, f.split(": ", 1)[1].split()[0]) for f in fails if known(f)}
    unmet.check("liberty_prescaler23_ff", len(bad))


def test_every_liberty_cell_is_measured(measured):
    for corner in LIBS:
        cells = set(libcheck.cells_of(libcheck.read_liberty(committed(corner))))
        assert cells == {c for c in measured[corner] if not c.startswith("_")}


# ---------------------------------------------------------------- 2. the case

def test_case_copies_are_rejected_naming_cell_and_entry(measured):
    """The case's two copies are of the TT file the case was made from (an earlier
    characterization): their common base (copy A with copy B's jb_buf_x8 group, undamaged there) is
    judged too, and each copy must fail on exactly its cell's damaged entries beyond the base's own
    failures (that earlier file's findings: states the tables did not cover, see reports/liberty.md)."""
    res = measured["tt"]
    a = open(os.path.join(CASE, "jetbias_tt.buf_x8_transitions_halved.lib")).read()
    b = open(os.path.join(CASE, "jetbias_tt.inv_x1_capacitance_doubled.lib")).read()
    base = a.replace(cell_text(a, "jb_buf_x8"), cell_text(b, "jb_buf_x8"))
    assert base != a and base != b
    _, f0 = libcheck.judge(base, res)
    assert not any(f.startswith(("jb_buf_x8:", "jb_inv_x1:")) for f in f0), f0
    for text, cell, entries in ((a, "jb_buf_x8", {"rise_transition", "fall_transition"}),
                                (b, "jb_inv_x1", {"capacitance", "rise_capacitance", "fall_capacitance"})):
        _, fails = libcheck.judge(text, res)
        new = [f for f in fails if f not in f0]
        assert new, f"{cell}: the copy is accepted"
        assert all(f.startswith(cell + ":") for f in new), new
        assert {f.split(": ", 1)[1].split()[0] for f in new} == entries, new
    # and by the command line: exit 1, the cell and the entry named
    saved = os.path.join(BUILD, "libcheck", "tt.json")
    json.dump(res, open(saved, "w"), default=list)
    p = run([sys.executable, os.path.join(REPO, "tests", "verify", "libcheck.py"), "judge",
             os.path.join(CASE, "jetbias_tt.buf_x8_transitions_halved.lib"), saved])
    assert p.returncode == 1 and "jb_buf_x8: rise_transition" in p.stderr, p.stderr[-2000:]
    assert "jb_buf_x8: fall_transition" in p.stderr, p.stderr[-2000:]
    p = run([sys.executable, os.path.join(REPO, "tests", "verify", "libcheck.py"), "judge",
             os.path.join(REPO, "lib", LIBS["tt"][0]), saved])
    # the committed file: only the listed finding (UNMET liberty_prescaler23_ff)
    listed = [ln.strip() for ln in p.stderr.splitlines() if ln.startswith("  ")]
    assert p.returncode == 1 and listed and all(known(f) for f in listed), p.stderr[-2000:]


# ---------------------------------------------------------------- 3. damaged copies

def cell_text(text, cell):
    m = re.search(r"^  cell \(" + cell + r"\) \{\n.*?^  \}\n", text, re.M | re.S)
    return m.group(0)


def scale_group(text, cell, pattern, factor, nth=0):
    """The nth match of pattern (a regex whose group 1 holds numbers) inside the cell, numbers x factor."""
    g = cell_text(text, cell)
    ms = list(re.finditer(pattern, g, re.S))
    assert len(ms) > nth, (cell, pattern)
    m = ms[nth]
    new = re.sub(r"-?\d+\.\d+", lambda x: f"{float(x.group(0)) * factor:.7f}", m.group(1))
    g2 = g[:m.start(1)] + new + g[m.end(1):]
    return text.replace(g, g2)


TABLE = r"{kind} \(\w+\) \{{\s*index_1[^;]*;\s*(?:index_2[^;]*;\s*)?values \((.*?)\);"
ARC = r"related_pin : \"{rel}\";.*?"

# (cell, entry the failure must name, pattern, nth): one entry of one cell
DAMAGE = [
    ("jb_inv_x2", "cell_rise", TABLE.format(kind="cell_rise"), 0),
    ("jb_aoi21_x1", "cell_fall", TABLE.format(kind="cell_fall"), 2),
    ("jb_tspc_ll", "rise_transition", TABLE.format(kind="rise_transition"), 0),
    ("jb_dff_neg", "fall_transition", TABLE.format(kind="fall_transition"), 0),
    ("jb_buf_x2", "rise_power", r"internal_power \(\) \{\s*related_pin[^;]*;\s*" + TABLE.format(kind="rise_power"), 0),
    ("jb_imp_latch", "rise_power", r"pin \(B\).*?" + TABLE.format(kind="rise_power"), 0),
    ("jb_etspc_n", "fall_capacitance", r"pin \(CK\).*?fall_capacitance : ([\d.]+);", 0),
    ("jb_tspc_lh", "leakage_power", r"leakage_power \(\) \{\s*value : (-?[\d.]+);", 0),
    ("jb_dff_neg", "leakage_power", r"leakage_power \(\) \{\s*value : (-?[\d.]+);", 4),
    ("jb_aoi21_x1", "cell_leakage_power", r"cell_leakage_power : ([\d.]+);", 0),
    ("jb_mobius_div2", "cell_rise", TABLE.format(kind="cell_rise"), 0),
    ("jb_prescaler23", "fall_transition", TABLE.format(kind="fall_transition"), 0),
    ("jb_clkmode", "rise_capacitance", r"pin \(CKIN\).*?rise_capacitance : ([\d.]+);", 0),
    ("jb_clkmode", "leakage_power", r"leakage_power \(\) \{\s*value : (-?[\d.]+);", 1),
]


@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("cell,entry,pattern,nth", DAMAGE)
def test_one_entry_of_one_cell_x2_or_half_is_rejected(measured, cell, entry, pattern, nth, factor):
    text = committed("tt")
    bad = scale_group(text, cell, pattern, factor, nth)
    assert bad != text
    fails = new_fails(bad, measured["tt"])
    assert fails, f"{cell} {entry} x {factor} accepted"
    assert all(f.startswith(cell + ":") for f in fails), fails
    assert any(f.split(": ", 1)[1].startswith(entry) for f in fails), fails


@pytest.mark.parametrize("cell,rel", [("jb_inv_x1", "A"), ("jb_buf_x8", "A"), ("jb_tspc_lh", "CK"),
                                      ("jb_dff_neg", "CK")])
def test_rise_and_fall_tables_swapped_are_rejected(measured, cell, rel):
    text = committed("tt")
    g = cell_text(text, cell)
    m = re.search(r"timing \(\) \{\s*related_pin : \"" + rel + r"\";\s*(?:timing_sense[^;]*;\s*)?"
                  r"timing_type : (?:combinational|rising_edge|falling_edge);(.*?)\n      \}\n", g, re.S)
    arc = m.group(1)
    swapped = (arc.replace("cell_rise", "@R").replace("cell_fall", "cell_rise").replace("@R", "cell_fall")
               .replace("rise_transition", "@T").replace("fall_transition", "rise_transition")
               .replace("@T", "fall_transition"))
    bad = text.replace(g, g.replace(arc, swapped))
    assert bad != text
    fails = new_fails(bad, measured["tt"])
    assert fails and all(f.startswith(cell + ":") for f in fails), fails


def test_sense_and_edge_type_swapped_are_rejected(measured):
    text = committed("tt")
    for cell, old, new in (("jb_inv_x4", "negative_unate", "positive_unate"),
                           ("jb_buf_x2", "positive_unate", "negative_unate"),
                           ("jb_dff_neg", "timing_type : falling_edge", "timing_type : rising_edge"),
                           ("jb_tspc_lh", "timing_type : rising_edge", "timing_type : falling_edge")):
        g = cell_text(text, cell)
        bad = text.replace(g, g.replace(old, new))
        assert bad != text
        fails = new_fails(bad, measured["tt"])
        assert fails and all(f.startswith(cell + ":") for f in fails), (cell, fails)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_setup_and_hold_x2_or_half_are_rejected(pexdir, measured, factor):
    """The claim moves, so the check is re-simulated at the moved claims (captures at + 10 ps,
    not at - 10 ps)."""
    text = committed("tt")
    bad = text
    for cell, pin, kind in (("jb_tspc_lh", "D", "setup_falling"), ("jb_imp_latch", "A", "hold_rising")):
        g = cell_text(bad, cell)
        m = re.search(r"pin \(" + pin + r"\).*?timing_type : " + kind + r";\s*rise_constraint \(scalar\) \{\s*"
                      r"values \(\"(-?[\d.]+)\"\);", g, re.S)
        v = float(m.group(1))
        assert abs(v) >= 0.05, "a value that a factor of 2 moves by more than twice the margin"
        g2 = g[:m.start(1)] + f"{v * factor:.4f}" + g[m.end(1):]
        bad = bad.replace(g, g2)
    cells = ["jb_tspc_lh", "jb_imp_latch"]
    res = libcheck.measure(bad, pexdir, "mos_tt", cells, os.path.join(BUILD, "libcheck", f"bad-{factor}"), JOBS,
                           checks_only=True)
    res = dict(measured["tt"], **{c: dict(measured["tt"][c], checks=res[c]["checks"]) for c in cells})
    _, f0 = libcheck.judge(committed("tt"), measured["tt"])
    fails = [f for f in libcheck.judge(bad, res)[1] if f not in f0]
    named = {(f.split(":")[0], f.split(": ", 1)[1].split()[0]) for f in fails}
    assert named == {("jb_tspc_lh", "setup"), ("jb_imp_latch", "hold")}, fails


def test_fastest_record_for_the_slowest_is_rejected(lib, pexdir, measured):
    """A copy of sim/charlib.py with a deliberate test bug (tests/cases/charlib_fastest_record.patch:
    the fastest record kept) regenerates jb_etspc_n at TT; its CK -> Y fall table (D low fights,
    D high does not) is rejected."""
    work = os.path.join(BUILD, "charlib-fastest")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(os.path.join(work, "sim"))
    for f in ("charlib.py", "divbench.py", "corners.py"):
        shutil.copy(os.path.join(REPO, "sim", f), os.path.join(work, "sim", f))
    for d in ("klayout", "tech", "cells", "lib", "flow"):
        os.symlink(os.path.join(REPO, d), os.path.join(work, d))
    p = run(["patch", "-p1", "-d", work, "-i", os.path.join(REPO, "tests", "cases", "charlib_fastest_record.patch")])
    assert p.returncode == 0, p.stdout + p.stderr
    assert "min(recs" in open(os.path.join(work, "sim", "charlib.py")).read()
    p = run([sys.executable, os.path.join(work, "sim", "charlib.py"), "gen", lib, os.path.join(work, "char"),
             os.path.join(work, "out"), "--corners", "tt", "--cells", "jb_etspc_n", "--jobs", str(JOBS)])
    assert p.returncode == 0, p.stderr[-3000:]
    new = open(os.path.join(work, "out", LIBS["tt"][0])).read()
    text = committed("tt")
    bad = text.replace(cell_text(text, "jb_etspc_n"), cell_text(new, "jb_etspc_n"))
    assert bad != text
    fails = new_fails(bad, measured["tt"])
    assert any(f.startswith("jb_etspc_n: cell_fall CK->Y") for f in fails), fails
    assert all(f.startswith("jb_etspc_n:") for f in fails), fails


# ---------------------------------------------------------------- 4. worst-value choices

@pytest.mark.parametrize("order", [1, -1])
def test_characterizer_keeps_the_slowest_record_and_largest_values(order):
    """jb_inv_x1's cell group written from made-up records: two states per table point with
    unequal delays (and transitions, energies), two edges per pin with unequal charges, two
    quiet-edge energies; in both orders the table holds the slower state's delay with its own
    transition and energy, the pin the larger capacitance."""
    cell = charlib.BYNAME["jb_inv_x1"]
    res = {("jb_inv_x1", "tt", "leak"): [("!A&Y", 10.0), ("A&!Y", 20.0)]}
    for si in range(5):
        recs = []
        for k in range(5):
            for odir, arc in (("fall", ("A", "Y", "combinational", "negative_unate")),
                              ("rise", ("A", "Y", "combinational", "negative_unate"))):
                pair = [("arc", arc, odir, si, k, 0.100, 0.050, 0.002),
                        ("arc", arc, odir, si, k, 0.300, 0.070, 0.004)][::order]
                recs += pair
        if abs(cell.slews[si] - charlib.NOM) < 1e-12:
            recs += [("cap", "A", "rise", x) for x in (0.004, 0.006)[::order]]
            recs += [("cap", "A", "fall", x) for x in (0.003, 0.005)[::order]]
        recs += [("pin", "A", "rise", cell.slews[si], x) for x in (0.0011, 0.0017)[::order]]
        recs += [("pin", "A", "fall", cell.slews[si], x) for x in (-0.0020, 0.0009)[::order]]
        res[("jb_inv_x1", "tt", "prog", "a", si)] = recs
    g = charlib.cell_group("jb_inv_x1", "tt", res, 1.0)
    assert "rise_capacitance : 0.006000;" in g and "fall_capacitance : 0.005000;" in g, g
    pin = re.search(r"pin \(A\) \{.*?\n    \}\n", g, re.S).group(0)
    for kind, val in (("rise_power", "0.0017000"), ("fall_power", "0.0009000")):
        m = re.search(kind + r" \(\w+\) \{.*?values \((.*?)\);", pin, re.S)
        assert set(re.findall(r"-?\d+\.\d+", m.group(1))) == {val}, (kind, m.group(1))
    for kind, val in (("cell_rise", "0.30000"), ("cell_fall", "0.30000"), ("rise_transition", "0.07000"),
                      ("fall_transition", "0.07000"), ("rise_power", "0.0040000"), ("fall_power", "0.0040000")):
        m = re.search(kind + r" \(\w+\) \{.*?values \((.*?)\);", g[g.index("pin (Y)"):], re.S)
        vals = set(re.findall(r"-?\d+\.\d+", m.group(1)))
        assert vals == {val}, (kind, vals)
    assert charlib.worst([(0.1, 9, 9), (0.3, 1, 1)][::order]) == (0.3, 1, 1)


@pytest.mark.parametrize("order", [1, -1])
def test_checker_takes_the_slowest_state_and_largest_values(order):
    spec = libcheck.CELLS["jb_etspc_n"]
    arcs = [dict(ctx=0, si=1, li=0, delay=0.05, transition=0.02, energy=0.001, spurious=0),
            dict(ctx=1, si=1, li=0, delay=0.25, transition=0.09, energy=0.003, spurious=0)][::order]
    out = libcheck.arc_results("jb_etspc_n", spec, {"arcs": arcs})
    p = out[("CK", "Y", "combinational", "fall")]["points"][(1, 0)]
    assert (p["delay"], p["transition"], p["energy"], p["states"]) == (0.25, 0.09, 0.003, 2)
    text = committed("tt")
    res = {"order": ["CK", "D", "Y"], "leak": [], "arcs": [], "quiet": [
        dict(pin="D", dir="rise", energy=x) for x in (0.001, 0.0025)[::order]],
        "charge": {"D rise": [0.001, 0.0016][::order], "D fall": [0.001, 0.0017][::order],
                   "CK rise": [0.002, 0.0023][::order], "CK fall": [0.0018, 0.0022][::order]}}
    rows, _ = libcheck.judge(text, {"jb_etspc_n": res, "_vdd": 1.2}, ["jb_etspc_n"])
    got = {(r[1], r[2]): r[4] for r in rows}
    assert got[("rise_capacitance", "pin D")] == 0.0016 and got[("fall_capacitance", "pin CK")] == 0.0022
    assert got[("rise_power", "pin D (edges that change no output: the largest of 2)")] == 0.0025


@pytest.mark.parametrize("order", [1, -1])
def test_characterizer_setup_value_is_least_passing_above_greatest_failing(order):
    """A sweep whose results are unequal and not monotonic: the largest failing offset is 0.03 ns,
    the smallest passing one above it 0.04 ns (not 0.02, which passes below a failure)."""
    r = [(0.01, False, None), (0.03, False, None), (0.02, True, None), (0.05, True, None), (0.04, True, None)][::order]
    assert charlib.last_failing(r) == 0.03
    assert charlib.constraint(r, charlib.last_failing(r)) == 0.04
    assert charlib.last_failing([(0.1, True, None), (0.2, True, None)][::order]) is None
    with pytest.raises(RuntimeError):
        charlib.constraint([(0.1, True, None), (0.2, False, None)][::order], 0.2)


# each limit: a Liberty value just inside the tolerance passes, just past it fails, above and below
EDGE = [  # (cell, entry, where the row says, regex of the value in the cell group, decimals)
    ("jb_inv_x2", "cell_fall", "A->Y combinational at 0.05 ns", None, 5),
    ("jb_buf_x8", "rise_transition", "A->X combinational at 0.7 ns", None, 5),
    ("jb_inv_x1", "rise_capacitance", "pin A", r"rise_capacitance : ([\d.]+);", 6),
    ("jb_aoi21_x1", "leakage_power", "when !A1&!A2&!B", r"value : ([-\d.]+);\s*when : \"!A1&!A2&!B&Y\"", 3),
]


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("cell,entry,where,pattern,dec", EDGE)
def test_each_limit_just_inside_passes_just_past_fails(measured, cell, entry, where, pattern, dec, side):
    text = committed("tt")
    rows, _ = libcheck.judge(text, measured["tt"], [cell])
    row = [r for r in rows if r[1] == entry and r[2].startswith(where)][0]
    lib_v, sim_v = float(row[3]), float(row[4])
    kind = {"cell_fall": "delay", "rise_transition": "transition", "rise_capacitance": "capacitance",
            "leakage_power": "leak_static"}[entry]
    rel, ab = libcheck.TOL[kind]
    tol = rel * abs(sim_v) + ab
    step = 2 * 10 ** -dec
    g = cell_text(text, cell)
    for off, ok in ((tol - step, True), (tol + step, False)):
        new = f"{sim_v + side * off:.{dec}f}"
        if pattern:
            m = re.search(pattern, g, re.S)
            g2 = g[:m.start(1)] + new + g[m.end(1):]
        else:
            g2 = re.sub(r"\b" + re.escape(f"{lib_v:.{dec}f}") + r"\b", new, g, count=1)
        assert g2 != g
        rows2, fails = libcheck.judge(text.replace(g, g2), measured["tt"], [cell])
        verdict = [r for r in rows2 if r[1] == entry and r[2].startswith(where)][0][5]
        assert (verdict == "ok") == ok, (cell, entry, new, sim_v, tol, verdict)


# ---------------------------------------------------------------- 5. input that can't be read

def test_unreadable_input_is_an_error(measured, pexdir, tmp_path):
    text = committed("tt")
    for bad, why in ((text[: len(text) // 2], "ends inside"),
                     (text.replace("0.004270", "0.00x4270", 1), "not a number"),
                     (text.replace("library (", "librar (", 1), "no library group")):
        with pytest.raises(libcheck.CheckError, match=why):
            libcheck.judge(bad, measured["tt"])
    # a cell the results hold but the Liberty lacks
    no_cell = text.replace(cell_text(text, "jb_tspc_ll"), "")
    fails = new_fails(no_cell, measured["tt"])
    assert fails == ["jb_tspc_ll: not in the Liberty"], fails
    # an arc the checker has no stimulus for, and an arc the cell makes that the Liberty lacks
    g = cell_text(text, "jb_inv_x1")
    _, fails = libcheck.judge(text.replace(g, g.replace('related_pin : "A";', 'related_pin : "B";')), measured["tt"])
    assert any("no stimulus" in f for f in fails) and any("missing" in f for f in fails), fails
    # no netlist: an error before any simulation
    os.makedirs(tmp_path / "empty")
    with pytest.raises(libcheck.CheckError, match="no extracted netlist"):
        libcheck.measure(text, str(tmp_path / "empty"), "mos_tt", ["jb_inv_x1"], str(tmp_path / "run"), 1)
    p = run([sys.executable, os.path.join(REPO, "tests", "verify", "libcheck.py"), "check",
             str(tmp_path / "nope.lib"), pexdir, "--models", "mos_tt"])
    assert p.returncode != 0 and "libcheck:" in p.stderr


# ---------------------------------------------------------------- 6. what a cell does, and the header
# (tests/verify/libcheck.py judge_function, judge_header: every function / latch / ff attribute
# against the simulated cell; the header's thresholds, units, supply and temperature)

FCASE = os.path.join(REPO, "tests", "fixtures", "c-liberty-function")


def new_fails(text, res):
    """The failures of text beyond those of the committed TT file (judged on the same results)."""
    _, f0 = libcheck.judge(committed("tt"), res)
    _, fails = libcheck.judge(text, res)
    return [f for f in fails if f not in f0]


def test_function_rows_for_every_cell_that_states_one(measured):
    rows, _ = libcheck.judge(committed("tt"), measured["tt"])
    got = {(r[0], r[1]) for r in rows if r[1] in ("function", "enable", "data_in", "clocked_on", "next_state")}
    for cell, attrs in (("jb_inv_x1", ["function"]), ("jb_buf_x8", ["function"]), ("jb_tiehi", ["function"]),
                        ("jb_tielo", ["function"]), ("jb_aoi21_x1", ["function"]),
                        ("jb_tspc_lh", ["enable", "data_in", "function"]), ("jb_tspc_ll", ["enable", "data_in", "function"]),
                        ("jb_imp_latch", ["enable", "data_in", "function"]),
                        ("jb_dff_neg", ["clocked_on", "next_state", "function"]),
                        ("jb_mobius_div2", ["clocked_on", "next_state", "function"]),
                        ("jb_prescaler23", ["clocked_on", "next_state", "function"])):
        for a in attrs:
            assert (cell, a) in got, (cell, a)


@pytest.mark.parametrize("name,prefix", [
    ("jetbias_tt.aoi21_function_wrong.lib", "jb_aoi21_x1: function pin Y"),
    ("jetbias_tt.imp_latch_data_in_swapped.lib", "jb_imp_latch: data_in latch (IQ, IQN)"),
    ("jetbias_tt.slew_thresholds_10_90.lib", "header: slew_")])
def test_case_function_copies_are_rejected(measured, name, prefix):
    """Case c-liberty-function: each copy fails on its own, naming the cell (or the header) and
    the attribute; the 10/90 header also moves every transition measured at its thresholds."""
    text = open(os.path.join(FCASE, name)).read()
    new = new_fails(text, measured["tt"])
    assert any(f.startswith(prefix) for f in new), new
    if prefix.startswith("header"):
        assert all(f.startswith("header: ") or f.split(": ", 1)[1].startswith(("rise_transition", "fall_transition"))
                   for f in new), new
        for d in ("rise", "fall"):
            for k in ("lower", "upper"):
                assert any(f.startswith(f"header: slew_{k}_threshold_pct_{d} library") for f in new), new
    else:
        assert all(f.startswith(prefix) for f in new), new
    saved = os.path.join(BUILD, "libcheck", "tt-func.json")
    json.dump(measured["tt"], open(saved, "w"), default=list)
    p = run([sys.executable, os.path.join(REPO, "tests", "verify", "libcheck.py"), "judge",
             os.path.join(FCASE, name), saved])
    assert p.returncode == 1 and prefix in p.stderr, p.stderr[-2000:]


def test_thresholds_10_90_measured_at_the_header(pexdir, measured):
    """The check flow on the 10/90 copy: jb_inv_x1 simulated with ramps and measurements at the
    header's thresholds; its transitions disagree with the tables (and the header rows fail)."""
    text = open(os.path.join(FCASE, "jetbias_tt.slew_thresholds_10_90.lib")).read()
    res = libcheck.measure(text, pexdir, "mos_tt", ["jb_inv_x1"], os.path.join(BUILD, "libcheck", "thr1090"), JOBS)
    assert res["_thr"]["slew_lower_threshold_pct_rise"] == 10.0
    _, fails = libcheck.judge(text, res, ["jb_inv_x1"])
    assert any(f.startswith("jb_inv_x1: rise_transition") for f in fails), fails
    assert any(f.startswith("jb_inv_x1: fall_transition") for f in fails), fails
    assert any(f.startswith("header: slew_upper_threshold_pct_rise") for f in fails), fails


# (cell, old text inside the cell group, new, the failure's start and a word it must hold)
FUNC_DAMAGE = [
    ("jb_aoi21_x1", 'function : "!((A1&A2)|B)"', 'function : "!((A1&B)|A2)"', "jb_aoi21_x1: function pin Y", ""),
    ("jb_aoi21_x1", 'function : "!((A1&A2)|B)"', 'function : "!((A1&A2)&B)"', "jb_aoi21_x1: function pin Y", ""),
    ("jb_aoi21_x1", 'function : "!((A1&A2)|B)"', 'function : "(A1*A2)+B"', "jb_aoi21_x1: function pin Y", ""),
    ("jb_inv_x2", 'function : "!A"', 'function : "A"', "jb_inv_x2: function pin Y", ""),
    ("jb_buf_x8", 'function : "A"', "function : \"A'\"", "jb_buf_x8: function pin X", ""),
    ("jb_tiehi", 'function : "1"', 'function : "0"', "jb_tiehi: function pin HI", ""),
    ("jb_tspc_lh", 'enable : "CK"', 'enable : "!CK"', "jb_tspc_lh: enable latch", ""),
    ("jb_tspc_ll", 'data_in : "D"', 'data_in : "!D"', "jb_tspc_ll: data_in latch", ""),
    ("jb_imp_latch", 'enable : "!CK"', 'enable : "CK"', "jb_imp_latch: enable latch", ""),
    ("jb_imp_latch", 'data_in : "!A | B"', 'data_in : "!A & B"', "jb_imp_latch: data_in latch", ""),
    ("jb_dff_neg", 'clocked_on : "!CK"', 'clocked_on : "CK"', "jb_dff_neg: clocked_on ff", ""),
    ("jb_dff_neg", 'next_state : "D"', 'next_state : "!D"', "jb_dff_neg: next_state ff", ""),
    ("jb_dff_neg", 'function : "IQN"', 'function : "IQ"', "jb_dff_neg: next_state ff", "function of pin QN"),
    ("jb_mobius_div2", 'clocked_on : "!CK"', 'clocked_on : "CK"', "jb_mobius_div2: clocked_on ff", ""),
    ("jb_mobius_div2", 'next_state : "IQN"', 'next_state : "IQ"', "jb_mobius_div2: next_state ff", ""),
    ("jb_inv_x1", 'function : "!A";', 'function : "!A";\n      three_state : "A";', "jb_inv_x1: three_state pin Y",
     "not checked: jb_inv_x1 three_state"),
    ("jb_etspc_n", "direction : output;", 'direction : output;\n      function : "!D";', "jb_etspc_n: function pin Y",
     "not checked: jb_etspc_n function"),
    ("jb_tspc_lh", "clock : true;", "", "jb_tspc_lh: clock pin CK", ""),
]


@pytest.mark.parametrize("cell,old,new,prefix,word", FUNC_DAMAGE)
def test_one_function_attribute_of_one_cell_is_rejected(measured, cell, old, new, prefix, word):
    text = committed("tt")
    g = cell_text(text, cell)
    assert g.count(old) == 1, (cell, old)
    bad = text.replace(g, g.replace(old, new))
    fails = new_fails(bad, measured["tt"])
    assert fails and all(f.startswith(cell + ": ") for f in fails), fails
    assert any(f.startswith(prefix) and word in f for f in fails), fails


def test_unparsable_function_and_header_are_errors(measured):
    text = committed("tt")
    g = cell_text(text, "jb_aoi21_x1")
    for bad, why in ((text.replace(g, g.replace('"!((A1&A2)|B)"', '"!((A1&A2)|B"')), "jb_aoi21_x1: function pin Y"),
                     (text.replace(g, g.replace('"!((A1&A2)|B)"', '"!((A1&A3)|B)"')), "jb_aoi21_x1: function pin Y"),
                     (text.replace('  time_unit : "1ns";\n', ""), "header: no time_unit"),
                     (text.replace('time_unit : "1ns"', 'time_unit : "1xs"'), "header: time_unit"),
                     (text.replace("capacitive_load_unit (1, pf)", "capacitive_load_unit (1, pico)"), "capacitive_load_unit"),
                     (text.replace("  slew_upper_threshold_pct_fall : 80;\n", ""), "header: no slew_upper_threshold_pct_fall"),
                     (text.replace("  nom_temperature : 27;\n", ""), "header: no nom_temperature"),
                     (text.replace("input_threshold_pct_rise : 50", "input_threshold_pct_rise : fifty"), "not a number"),
                     (text.replace("  delay_model : table_lookup;\n", "  delay_model : table_lookup;\n  k_volt_cell_rise : 0.1;\n"),
                      "unknown attribute"),
                     (text.replace("variable_1 : input_net_transition", "variable_1 : total_output_net_capacitance", 1),
                      "lu_table_template")):
        assert bad != text, why
        with pytest.raises(libcheck.CheckError, match=re.escape(why)):
            libcheck.judge(bad, measured["tt"])


THRESHOLDS = ["slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise",
              "slew_upper_threshold_pct_fall", "input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall"]


@pytest.mark.parametrize("step", [-1, 1])
@pytest.mark.parametrize("attr", THRESHOLDS)
def test_each_header_threshold_moved_is_rejected(measured, attr, step):
    text = committed("tt")
    m = re.search(r"^  " + attr + r" : (\d+);$", text, re.M)
    bad = text[:m.start(1)] + str(int(m.group(1)) + step) + text[m.end(1):]
    fails = new_fails(bad, measured["tt"])
    assert any(f.startswith(f"header: {attr} library") for f in fails), fails
    # beside the header's rows, only what the measurement at the moved threshold changes
    assert all(f.startswith("header: ") or f.split(": ", 1)[1].startswith(
        ("cell_rise", "cell_fall", "rise_transition", "fall_transition")) for f in fails), fails


@pytest.mark.parametrize("old,new,attr", [
    ('time_unit : "1ns"', 'time_unit : "1ps"', "time_unit"),
    ('time_unit : "1ns"', 'time_unit : "10ns"', "time_unit"),
    ("capacitive_load_unit (1, pf)", "capacitive_load_unit (1, ff)", "capacitive_load_unit"),
    ("capacitive_load_unit (1, pf)", "capacitive_load_unit (1, nf)", "capacitive_load_unit"),
    ('leakage_power_unit : "1pW"', 'leakage_power_unit : "1nW"', "leakage_power_unit"),
    ('leakage_power_unit : "1pW"', 'leakage_power_unit : "100pW"', "leakage_power_unit"),
    ('voltage_unit : "1V"', 'voltage_unit : "1mV"', "voltage_unit"),
    ('current_unit : "1uA"', 'current_unit : "1mA"', "current_unit"),
    ('pulling_resistance_unit : "1kohm"', 'pulling_resistance_unit : "1ohm"', "pulling_resistance_unit"),
    ("nom_voltage : 1.20;", "nom_voltage : 1.21;", "nom_voltage"),
    ("nom_voltage : 1.20;", "nom_voltage : 1.19;", "nom_voltage"),
    ("nom_temperature : 27;", "nom_temperature : 28;", "nom_temperature"),
    ("nom_temperature : 27;", "nom_temperature : 26;", "nom_temperature"),
    ("voltage_map (VNW, 1.20);", "voltage_map (VNW, 1.08);", "voltage_map"),
    ("    temperature : 27;", "    temperature : 125;", "operating_conditions"),
])
def test_each_header_unit_and_corner_changed_is_rejected(measured, old, new, attr):
    text = committed("tt")
    assert text.count(old) == 1, old
    fails = new_fails(text.replace(old, new), measured["tt"])
    assert any(f.startswith("header: ") and attr in f for f in fails), fails
