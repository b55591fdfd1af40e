"""Divide-by-4/5 and 8/9 around the IMP prescaler (sim/chain.py, reports/chain.md): the study's
bands (the band method, TT 1.20 V 27 C and SS 1.08 V 125 C) hold at their edges and one 0.05 GHz
step beyond each fails, re-measured by the independent check from the report's stated set-up
(tests/verify/chain_check.py); a corner without a band does not work inside the other's (the
study's own bench), which sets the unmet common widths; with the shifter's step
removed MC=1 no longer adds a cycle, so the count really comes from the modulus path. The jb_div45
and jb_div89 macros (OpenROAD from our cells) are DRC clean, LVS-match their hand CDLs, and their
extracted netlists follow MC and their Verilog models edge by edge; a wrong model is caught."""
import os
import random
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

import unmet
from conftest import BUILD, REPO, lane, record_cell

sys.path.insert(0, os.path.join(REPO, "sim"))
import chain  # noqa: E402
import corners  # noqa: E402

F = 6e9
STEP = 0.05   # GHz: the study's fine grid


@pytest.fixture(scope="module")
def cells(wraps):
    chain.PEX = os.path.join(BUILD, "chain_pex")
    chain.extract(wraps)
    return chain.PEX


def test_without_the_offset_step_mc_adds_nothing(cells):
    """With the shifter's step removed (both levels at the divide-by-2 offset) MC = 1 leaves
    divide-by-4: the added cycle comes from the modulus path."""
    hi = chain.levels("tt")[1]
    got = chain.run(F, 4, 1, corner="tt", shifter="ideal", lo=hi, hi=hi)
    assert got == 4, f"no offset step: MC=1 should leave divide-by-4, got {got}"


_RATIOS = {}


def grid_ratios(points):
    """{(n, corner, ghz, mc, shifter kwargs as tuple): judged ratio} for the given points, run in
    parallel on this process's CPUs (one ngspice thread each); each point simulated once per test
    run."""
    def one(pt):
        n, corner, ghz, mc, kw = pt
        return pt, chain.run(ghz * 1e9, n, mc, corner=corner, **dict(kw))
    new = [p for p in dict.fromkeys(points) if p not in _RATIOS]
    with ThreadPoolExecutor(len(os.sched_getaffinity(0))) as ex:
        _RATIOS.update(ex.map(one, new))
    return {p: _RATIOS[p] for p in points}


def study_bands(label):
    """{corner: (fmin, fmax) GHz or None}: the committed study's band where the chain `label` works
    (reports/chain.md, its section's corner table)."""
    text = open(os.path.join(REPO, "reports", "chain.md")).read()
    assert f"## {label}\n" in text, f"reports/chain.md has no section '{label}'"
    sec = text.split(f"## {label}\n")[1].split("\n## ")[0]
    out = {}
    for c in chain.CORNERS:
        m = re.search(rf"^\| {re.escape(corners.label(c))} \| ([^|]+) \|$", sec, re.M)
        assert m, f"reports/chain.md, {label}: no row for {corners.label(c)}"
        v = m.group(1).strip()
        if v == "-":
            out[c] = None
            continue
        e = re.match(r"(\d+\.\d+)\*?-(\d+\.\d+)\*?", v)
        assert e, f"reports/chain.md, {label}, {c}: unreadable band '{v}'"
        out[c] = (float(e.group(1)), float(e.group(2)))
    return out


def works_at(n, kw, pts):
    """{(corner, ghz): does the chain divide N with MC = 0 and N + 1 with MC = 1}; MC = 1 is run
    only where MC = 0 divides by N."""
    r0 = grid_ratios([(n, c, g, 0, kw) for c, g in pts])
    r1 = grid_ratios([(n, c, g, 1, kw) for c, g in pts if r0[(n, c, g, 0, kw)] == n])
    return {(c, g): r0[(n, c, g, 0, kw)] == n and r1[(n, c, g, 1, kw)] == n + 1 for c, g in pts}


def band_sample(label, lo, hi):
    """A band's CI sample: {ghz: must work}: both edges, one seeded point inside, one fine step
    beyond each edge (must not)."""
    grid = [round(lo + STEP * i, 2) for i in range(1, int(round((hi - lo) / STEP)))]
    pts = {lo: True, hi: True, round(lo - STEP, 2): False, round(hi + STEP, 2): False}
    if grid:
        pts[random.Random(f"{label} {lo} {hi}").choice(grid)] = True
    return pts


# the study's chains and the unmet row of each: the width of the band where it works at both corners
ROWS = {0: "chain45_common_band", 1: "chain89_common_band", 2: "chain45_onchip_common_band"}


@pytest.mark.parametrize("ci", sorted(ROWS))
def test_study_bands_and_common_width(cells, ci):
    """Each chain of the study (reports/chain.md): a corner committed without a band does not work
    (sim/chain.py, the study's own bench) at the seeded point inside the other corner's band. The
    committed bands themselves are re-measured at their edges, and one step beyond, by the
    independent check (tests/verify/chain_check.py, test_independent_check_reproduces_each_band).
    Unmet rows chain45_common_band, chain89_common_band, chain45_onchip_common_band: the width of the
    band where it works at both TT 1.20 V 27 C and SS 1.08 V 125 C (0 when there is none)."""
    label, n, kw = chain.STUDY[ci]
    kw = tuple(sorted(kw.items()))
    b = study_bands(label)
    assert any(b.values()), f"{label}: no band at any corner"
    want = {}
    for c in chain.CORNERS:
        if not b[c]:
            other = next(x for x in chain.CORNERS if b[x])
            sample = band_sample(label, *b[other])
            inside = [g for g, ok in sample.items() if ok and g not in b[other]]
            want[(c, (inside or [b[other][0]])[0])] = False
    got = works_at(n, kw, list(want)) if want else {}
    assert got == want, {k: (got[k], want[k]) for k in want if got[k] != want[k]}
    width = 0.0
    if all(b.values()):
        lo, hi = chain.common_band(b.values())
        width = max(0.0, round(hi - lo, 2))
    unmet.check(ROWS[ci], width)


def test_committed_study_has_every_chain_at_the_table_corners():
    """Every chain of the study has its band row at each corner of the table, and the study states
    the judgment of sim/prescaler.py and the table's supplies."""
    text = open(os.path.join(REPO, "reports", "chain.md")).read()
    for label, _, _ in chain.STUDY:
        study_bands(label)
    assert all(corners.label(c) in text for c in chain.CORNERS)
    assert f"within {chain.prescaler.PERIOD_TOL:.0%}" in text and "SS 1.20 V" not in text


# ---------------------------------------------------------------- the jb_div45 and jb_div89 macros
MACROS = sorted(chain.MACROS)
_sims = {}


def run_macro(cell):
    def go(lib):
        from test_block import build_macro
        return build_macro(lib, cell, os.path.join(BUILD, cell))
    return go


# tool-lane jobs (tests/conftest.py): each macro placed, routed, signed off and extracted once
LANE = [(f"macro:{c}", run_macro(c), lambda item, c=c: f"[{c}" in item.nodeid) for c in MACROS]


def built(lib, cell):
    """cells/CELL placed and routed by OpenROAD from our cells, signed off, extracted (once)."""
    return lane(f"macro:{cell}", run_macro(cell), lib).result()


def macro_sim(lib, cell, corner, ghz):
    """The extracted macro (ideal shifter) through MC = 0, 1, 0 at a point (once)."""
    if (cell, corner, ghz) not in _sims:
        net = built(lib, cell)[3]
        assert net, f"{cell} did not build"
        _sims[(cell, corner, ghz)] = chain.simulate_macro(net, cell, ghz * 1e9, chain.MACROS[cell]["segments"],
                                                          corner=corner)
    return _sims[(cell, corner, ghz)]


@pytest.mark.parametrize("cell", MACROS)
def test_macro_drc_clean_and_lvs_against_hand_cdl(lib, cell):
    p, text, out, _ = built(lib, cell)
    assert p.returncode == 0 and "route 0 violations, DRC 0, LVS PASS" in text, text
    assert open(os.path.join(out, cell + ".lef")).read() == open(os.path.join(REPO, "lib", cell + ".lef")).read(), \
        f"lib/{cell}.lef differs from the regenerated macro LEF (make {cell[3:]})"


def follows(lib, cell, corner, ghz):
    """(follows MC and the model, output periods, mismatches, model edges) of the extracted macro."""
    n = chain.MACROS[cell]["n"]
    sim, modes = macro_sim(lib, cell, corner, ghz)
    bad, cycles, got, mdl = chain.compare_sim(sim, modes, cell, os.path.join(BUILD, f"{cell}cmp_{corner}_{ghz}"))
    per = [b - a for a, b in zip(got, got[1:])]
    return (n in per and n + 1 in per and len(got) >= cycles // (n + 1) and not bad), per, bad, mdl


@pytest.mark.parametrize("cell,corner,ghz", [(c, k, g) for c in MACROS for k, g in chain.MACROS[c]["points"]])
def test_macro_extracted_follows_mc_and_its_model(lib, cell, corner, ghz):
    """The extracted macro (ideal shifter) divides by N, then N+1, then N as MC changes, and its
    rising edges equal the Verilog model's, edge by edge."""
    ok, per, bad, mdl = follows(lib, cell, corner, ghz)
    assert ok, (per, bad, mdl)


# the macros at the kit's slow corner: (corner, GHz, unmet row); `sim/chain.py sweep` finds no
# frequency there where they follow MC
MACRO_UNMET = {"jb_div45": ("ss", 5.0, "div45_macro_ss"), "jb_div89": ("ss", 4.75, "div89_macro_ss")}


@pytest.mark.parametrize("cell,corner,ghz,row", [(c, *MACRO_UNMET[c]) for c in MACROS])
def test_macro_unmet_points(lib, cell, corner, ghz, row):
    """Unmet rows div45_macro_ss, div89_macro_ss: 1 when the extracted macro follows MC and its model
    at the row's point (SS 1.08 V 125 C), else 0."""
    ok, per, bad, _ = follows(lib, cell, corner, ghz)
    record_cell(cell, f"model {corner.upper()}", "pass" if ok else f"unmet ({row})")
    unmet.check(row, int(ok))


# a wrong model per macro: (its source, text, replacement)
WRONG_MODEL = {
    "jb_div45": ("cells/jb_div45/jb_div45.v", "(m ? 3'd4 : 3'd3)", "(m ? 3'd5 : 3'd3)"),   # divides by 4/6
    "jb_div89": ("cells/jb_div89/jb_div89.v", ".MC(MC && q)", ".MC(MC)"),                 # MC not gated: 8/10
}


@pytest.mark.parametrize("cell", MACROS)
def test_macro_model_comparison_catches_a_wrong_model(lib, cell, tmp_path):
    """A model with a wrong modulus is caught by the same comparison."""
    tb, srcs, states, define = chain.MACROS[cell]["model"]
    path, old, new = WRONG_MODEL[cell]
    src = open(os.path.join(REPO, path)).read()
    assert path in srcs.split() and src.count(old) == 1
    bad = tmp_path / os.path.basename(path)
    bad.write_text(src.replace(old, new))
    model = (tb, " ".join(str(bad) if s == path else s for s in srcs.split()), states, define)
    corner, ghz = chain.MACROS[cell]["points"][0]
    sim, modes = macro_sim(lib, cell, corner, ghz)
    mism, _, _, _ = chain.compare_sim(sim, modes, cell, str(tmp_path / "w"), model=model)
    assert mism, f"a wrong model of {cell} passed"


# ---------------------------------------------------------------- what reports/chain.md states of its bench

def test_report_states_every_element_of_its_decks(cells):
    """reports/chain.md's set-up paragraph is the one `chain.setup_text` writes from the decks'
    constants (cells, sources, the ideal shifter and its loads on MB and MODE, the jb_clkmode
    shifter, the output's load, the transient, the judgment), and its last section shows every
    line of the decks of one point (`chain.bench_lines`, built by `chain.deck` and
    `prescaler.simulate_deck`): a deck element the code adds without the report saying so fails."""
    text = open(os.path.join(REPO, "reports", "chain.md")).read()
    assert chain.setup_text() in text.split("\n"), "reports/chain.md's set-up paragraph is not chain.setup_text()"
    bench = "\n".join(chain.bench_lines())
    assert bench in text, "reports/chain.md's bench section differs from the decks sim/chain.py builds (make chain)"
    for element, node, ff in chain.MODE_LOADS:
        assert f"{element} {node} 0 {ff}f" in bench and f"{ff} fF from {node.upper()} to ground" in chain.setup_text()


def test_bench_section_follows_the_deck(cells, monkeypatch):
    """A load added to the ideal shifter's deck without a new report: the committed report no
    longer holds the bench section the code makes."""
    text = open(os.path.join(REPO, "reports", "chain.md")).read()
    monkeypatch.setattr(chain, "MODE_LOADS", chain.MODE_LOADS + (("CQ2", "q2", 2),))
    assert "\n".join(chain.bench_lines()) not in text and chain.setup_text() not in text


@pytest.mark.parametrize("order", [0, 1])
def test_common_band_is_the_highest_bottom_and_the_lowest_top(order):
    """The common band of unequal bands, given in either order: the highest bottom and the lowest
    top (min and max exchanged would give the widest span)."""
    bands = [(5.0e9, 7.0e9), (5.5e9, 6.5e9), (4.0e9, 6.8e9)]
    got = chain.common_band(bands if order == 0 else bands[::-1])
    assert got == (5.5e9, 6.5e9)
    lo, hi = chain.common_band([(5.45e9, 7.5e9), (6.0e9, 9.0e9)][::(1 if order == 0 else -1)])
    assert (lo, hi) == (6.0e9, 7.5e9)
    assert chain.common_band([(3e9, 4e9), (5e9, 6e9)][::(1 if order == 0 else -1)]) == (5e9, 4e9)   # a gap


CHECK = os.path.join(REPO, "tests", "verify", "chain_check.py")
SECTION = "4/5, ideal shifter"


def chain_check(report, cells, *extra, section=SECTION):
    p = subprocess.run([sys.executable, CHECK, str(report), cells, "--section", section, "--jobs",
                        str(min(2, len(os.sched_getaffinity(0)))), "--out", os.path.join(BUILD, "chain_check"),
                        "--cache", os.path.join(BUILD, "chain_check_cache"), *extra],
                       capture_output=True, text=True, env=dict(os.environ, PDK="ihp-sg13g2"))
    return p.returncode, p.stdout + p.stderr


def copy_report(tmp_path, old, new, name="chain.md"):
    text = open(os.path.join(REPO, "reports", "chain.md")).read()
    assert text.count(old) == 1, old
    out = tmp_path / name
    out.write_text(text.replace(old, new))
    return out


@pytest.mark.parametrize("ci", sorted(ROWS))
def test_independent_check_reproduces_each_band(cells, ci):
    """tests/verify/chain_check.py (no code from sim/) builds each chain from what the report's
    paragraph states and re-measures each committed band: both edges work, one 0.05 GHz step
    beyond each does not."""
    label = chain.STUDY[ci][0]
    b = study_bands(label)
    rc, out = chain_check(os.path.join(REPO, "reports", "chain.md"), cells, section=label)
    for c in chain.CORNERS:
        if b[c]:
            assert f"{label}, {corners.label(c)}: {b[c][0]:.2f}-{b[c][1]:.2f} GHz: holds" in out, out
    assert rc == 0, out


def test_a_report_silent_on_the_mode_loads_is_rejected(cells, tmp_path):
    """The same report without its sentence on the loads of MB and MODE: the check builds the
    chain without them, and the band it states no longer holds (without the loads 7.55 GHz works
    and 5.45 GHz does not)."""
    loads = " and ".join(f"{c} fF from {n.upper()} to ground" for _, n, c in chain.MODE_LOADS)
    bad = copy_report(tmp_path, f"), with {loads}: the only loads", "): the only loads")
    rc, out = chain_check(bad, cells, "--first")
    assert rc == 1 and f"{SECTION}, TT 1.20 V 27 C: 5.45-7.50 GHz: does not hold" in out, out


@pytest.mark.parametrize("old,new", [("5.45-7.50 |", "5.40-7.50 |"), ("5.45-7.50 |", "5.50-7.50 |"),
                                     ("5.45-7.50 |", "5.45-7.55 |"), ("5.45-7.50 |", "5.45-7.45 |")],
                         ids=["bottom-out", "bottom-in", "top-out", "top-in"])
def test_a_band_edge_moved_one_step_is_rejected(cells, tmp_path, old, new):
    """Each edge moved one 0.05 GHz step outward and inward: rejected (judged from the points of
    the committed band's check where they decide it; at most one more point)."""
    rc, out = chain_check(copy_report(tmp_path, old, new), cells, "--first")
    assert rc == 1 and "does not hold" in out, out


@pytest.mark.parametrize("old,new,why", [
    ("time step at most T/50", "time step as small as needed", "the time step"),
    ("10 fF from MB to ground", "10 fF from MX to ground", "a load on MX"),
    ("| TT 1.20 V 27 C | 5.45-7.50 |", "| TT 1.20 V 27 C | 5.45 to 7.50 |", "unreadable band"),
    ("Input CKIN: a sine of 0.8 V amplitude", "Input CKIN: a sine", "CKIN's sine"),
], ids=["no-step", "unknown-node", "garbled-band", "no-amplitude"])
def test_a_report_the_check_cannot_read_is_an_error(cells, tmp_path, old, new, why):
    """A statement missing or in another shape: exit 2, one line naming it, nothing simulated."""
    rc, out = chain_check(copy_report(tmp_path, old, new), cells)
    assert rc == 2 and why in out and "ngspice runs" not in out, out


@pytest.mark.parametrize("cell", MACROS)
def test_macro_reports_state_the_bench_loads(cell):
    """The macros' reports state the loads their bench (chain.simulate_macro through
    prescaler.simulate_deck) adds: MACRO_MB_FF on MB, the kit inverter on Q with SIM_OUT_FF on
    its output."""
    text = " ".join(open(os.path.join(REPO, "cells", cell, "report.md")).read().split())
    assert f"{chain.MACRO_MB_FF} fF from MB to ground" in text
    assert f"Q carries one kit sg13g2_inv_1 with {chain.prescaler.SIM_OUT_FF} fF on its output" in text
