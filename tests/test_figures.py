"""The figures of reports/refdiv.md and reports/div2.md and the README's kit-divider figures,
re-measured by the independent suite tests/verify/figures.py (its own decks, its own reading of each
report's bench, nothing from sim/), on a fixed seeded sample: every row's band top (fmax divides,
fmax + 0.05 GHz does not; the power at fmax on the same point), every figure that needs no
simulation (GHz/mW from the claims, areas against the LEFs, the text's figures against the table),
each div2 band inside at figures.SAMPLE seeded points, and figures.SAMPLE seeded figures of the
others (fmin, powers at 1 and 2 GHz, C(CK)) per file. `make verify-figures` checks every figure
and every point inside.

1. the committed files hold;
2. the case c-reported-figures (tests/fixtures/): each changed copy rejected on its own, naming the
   file and the figure (refdiv's doubled jb_tspc23_ref fmax, div2's doubled jb_mobius_div2 fmax, the
   README's kit divider at 6.40 GHz); its clkmode copy is another check's;
3. copies written here with one figure of one row moved just past its limit on each side (band
   edges one 0.05 GHz step; powers x1.031 / x0.969, accepted at x1.029 / x0.971; C(CK) the same;
   GHz/mW one unit of its last digit past the rounding interval, accepted just inside; areas and
   the text's figures one unit of the last digit), each rejected naming the figure while every
   other row's figures hold; marks '(no exact ratio)' added or removed; a table, a row or a figure
   garbled or missing, an unknown circuit: an error naming the file.
Points are simulated once per run (one store) and reused by every copy: a moved edge needs at most
one more point. jb_tspc23_ref's extracted macro is the tool lane's job 'refdiv' (tests/test_block.py
builds and extracts it once); the tests that need it run last.
The tests that simulate have 'measured' in their names."""
import importlib.util
import os
import re
import subprocess
import sys

import pytest

from conftest import BUILD, PY, REPO, lane
from test_block import run_refdiv

# the suite by its file (no search-path edit)
_spec = importlib.util.spec_from_file_location("figures", os.path.join(REPO, "tests", "verify", "figures.py"))
figures = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(figures)

CASE = os.path.join(REPO, "tests", "fixtures", "c-reported-figures")
REFDIV = os.path.join(REPO, "reports", "refdiv.md")
DIV2 = os.path.join(REPO, "reports", "div2.md")
README = os.path.join(REPO, "README.md")
PRESCALER = os.path.join(REPO, "reports", "prescaler23.md")
SAMPLE = figures.SAMPLE
LEFS = dict(ours=os.path.join(REPO, "lib", "jetbias.lef"), macro=os.path.join(REPO, "lib", "jb_tspc23_ref.lef"),
            struct=os.path.join(REPO, "cells", "jb_tspc23_ref", "jb_tspc23_ref.struct.v"))
ROOT = os.path.join(BUILD, "verify-figures")
# the rows whose figures the copies move (cheap circuits: the extracted prescaler, the Moebius cell)
REF_ROW = "jb_prescaler23 (IMP, mode by clock offset), extracted | TT 1.20 V 27 C"
DIV2_ROW = "jb_mobius_div2, extracted (Magic, coupling C) | TT 1.20 V 27 C"

LANE = [("refdiv", run_refdiv, lambda item: "ref_pex" in item.fixturenames)]


def lefs():
    class A:
        lef, ref_lef, struct = LEFS["ours"], LEFS["macro"], LEFS["struct"]
    return figures.lefs_of(A)


@pytest.fixture(scope="module")
def store(pex, wraps):
    """One store of points for the module: the extracted prescaler (conftest's `pex`), jb_mobius_div2
    extracted in its sign-off row and its hand CDL (signoff.py cdl), jb_tspc23_ref's hand CDL; the
    macro's netlist is added by `ref_pex`."""
    import divbench   # the extraction the reports' netlists come from (no bench code)
    net, _ = pex
    mob = divbench.extract(os.path.join(wraps, "jb_mobius_div2", "chk_jb_mobius_div2.gds"), "chk_jb_mobius_div2",
                           os.path.join(BUILD, "pex"))
    p = subprocess.run([PY, os.path.join(REPO, "klayout", "signoff.py"), "cdl", "jb_mobius_div2"], capture_output=True,
                       text=True)
    assert p.returncode == 0 and ".SUBCKT jb_mobius_div2" in p.stdout, p.stdout + p.stderr
    os.makedirs(ROOT, exist_ok=True)
    cdl = os.path.join(ROOT, "jb_mobius_div2.cdl")
    open(cdl, "w").write(p.stdout)
    nets = {"ps_pex": net, "mobius_pex": mob, "ref_pex": None,
            "mobius_cdl": figures.cdl_as_spice(cdl, os.path.join(ROOT, "cdl")),
            "ref_cdl": figures.cdl_as_spice(os.path.join(REPO, "cells", "jb_tspc23_ref", "jb_tspc23_ref.cdl"),
                                            os.path.join(ROOT, "cdl"))}
    return figures.Store(os.path.join(ROOT, "points"), nets, figures.verify.default_jobs())


@pytest.fixture(scope="module")
def ref_pex(store, lib):
    """jb_tspc23_ref placed, routed, signed off and extracted by the tool lane (test_block's job)."""
    p, text, _, net = lane("refdiv", run_refdiv, lib).result()
    assert p.returncode == 0 and net, text
    store.netlists["ref_pex"] = net
    return net


def row_of(item):
    return item[0]


def sampled(figs, store, without=()):
    """The CI selection of figs judged (points simulated as needed; circuits in `without` left out)."""
    items, _ = figs.select(SAMPLE)
    items = [it for it in items if not any(s.circuit in without for s in it[3])]
    store.need(figs.specs(items))
    return figs.verdicts(store, items)


def failing(verdicts):
    return [v for v in verdicts if not v.ok]


def show(verdicts):
    return "\n".join(v.message for v in verdicts)


# ---------------------------------------------------------------- 1. the committed files

def test_measured_committed_div2_and_readme_hold(store):
    vs = sampled(figures.div2_figures(DIV2, None, SAMPLE), store) + sampled(figures.readme_figures(README, PRESCALER), store)
    assert not failing(vs), show(failing(vs))
    rows = {v.row for v in vs}
    assert sum("jb_mobius_div2" in r for r in rows) >= 4 and any(r.startswith("README") for r in rows), rows


def test_measured_committed_refdiv_holds_without_the_macro(store):
    """Every sampled figure of refdiv.md but the extracted macro's rows (those wait for the lane)."""
    vs = sampled(figures.refdiv_figures(REFDIV, lefs()), store, without=("ref",))
    assert not failing(vs), show(failing(vs))


def test_measured_committed_refdiv_holds(store, ref_pex):
    figs = figures.refdiv_figures(REFDIV, lefs())
    vs = sampled(figs, store)
    assert not failing(vs), show(failing(vs))
    tops = [v for v in vs if re.fullmatch(r"/[23] fmax", v.figure)]
    assert len(tops) == 18, [f"{v.row} {v.figure}" for v in tops]   # 8 rows x 2 modes + the kit's /2-only rows


# ---------------------------------------------------------------- 2. the case

def test_measured_case_div2_mobius_fmax_doubled_is_rejected(store):
    path = os.path.join(CASE, "div2.mobius_fmax_doubled.md")
    bad = failing(sampled(figures.div2_figures(path, None, SAMPLE), store))
    assert bad, "div2.mobius_fmax_doubled.md passed"
    assert all(v.file == path and v.row.startswith("jb_mobius_div2, extracted") and "TT 1.20 V" in v.row for v in bad), \
        show(bad)
    assert any(v.figure == "fmax" and v.claimed == "5.60 GHz" for v in bad), show(bad)
    assert "div2.mobius_fmax_doubled.md" in bad[0].message and "fmax 5.60 GHz" in show(bad)


def test_measured_case_readme_kit_divider_is_rejected(store):
    path = os.path.join(CASE, "README.kit_divider_6.40GHz.md")
    bad = failing(sampled(figures.readme_figures(path, PRESCALER), store))
    assert bad and all(v.file == path and "6.40 GHz" in v.row for v in bad), show(bad)
    assert {v.figure for v in bad} == {"against its report", "re-measured as the band top"}, show(bad)


def test_measured_case_refdiv_fmax_doubled_is_rejected(store, ref_pex, tmp_path):
    """The case's copy, judged beyond what its own base (the same file with the doubled figures put
    back) fails: the case was taken from a report whose text has changed since (C(CK)'s run is now
    stated), and those sentences fail in the base as well."""
    path = os.path.join(CASE, "refdiv.fmax_doubled.md")
    text = open(path).read()
    back = text.replace("2.80 against 2.70 GHz", "1.40 against 2.70 GHz")
    row = "jb_tspc23_ref (TSPC, AOI21 + inverter in the loop), extracted | TT 1.20 V 27 C"
    back = edit_row(edit_row(back, row, "/2 fmax GHz", "1.40"), row, "/3 fmax GHz", "1.85")
    assert back != text
    (tmp_path / "back.md").write_text(back)
    base = {(v.row, v.figure) for v in failing(sampled(figures.refdiv_figures(str(tmp_path / "back.md"), lefs()), store))}
    bad = [v for v in failing(sampled(figures.refdiv_figures(path, lefs()), store)) if (v.row, v.figure) not in base]
    assert bad, "refdiv.fmax_doubled.md passed"
    assert all(v.file == path for v in bad)
    named = {(v.row.split(" TT ")[0], v.figure) for v in bad if "jb_tspc23_ref (TSPC" in v.row}
    for fig in ("/2 fmax", "/3 fmax", "GHz/mW (/2)"):
        assert ("jb_tspc23_ref (TSPC, AOI21 + inverter in the loop), extracted", fig) in named, show(bad)
    # the text restates the doubled figure ("2.80 against 2.70 GHz"): what it says of it no longer holds
    assert any(v.row.startswith("text") and "loses" in v.figure for v in bad), show(bad)
    assert any(v.row.startswith("text") and "over the TSPC reference's" in v.figure for v in bad), show(bad)
    # nothing of the other rows
    assert all("jb_tspc23_ref (TSPC" in v.row or v.row.startswith("text") for v in bad), show(bad)


# ---------------------------------------------------------------- 3. copies moved just past each limit

def edit_row(text, label, column, new):
    """The report text with one cell (row `label`: 'first cell | corner', column header) replaced."""
    lines = text.splitlines()
    head = next(i for i, x in enumerate(lines) if x.startswith("| divider |") or x.startswith("| circuit |"))
    cols = [c.strip() for c in lines[head].strip().strip("|").split("|")]
    first, corner = [x.strip() for x in label.split("|")]
    for i in range(head + 2, len(lines)):
        cells = [c.strip() for c in lines[i].strip().strip("|").split("|")]
        if cells[0] == first and cells[1] == corner:
            cells[cols.index(column)] = new
            lines[i] = "| " + " | ".join(cells) + " |"
            return "\n".join(lines) + "\n"
    raise AssertionError(f"no row {label}")


def cell(text, label, column):
    lines = text.splitlines()
    head = next(i for i, x in enumerate(lines) if x.startswith("| divider |") or x.startswith("| circuit |"))
    cols = [c.strip() for c in lines[head].strip().strip("|").split("|")]
    first, corner = [x.strip() for x in label.split("|")]
    for x in lines[head + 2:]:
        cells = [c.strip() for c in x.strip().strip("|").split("|")]
        if cells[:2] == [first, corner]:
            return cells[cols.index(column)]
    raise AssertionError(f"no row {label}")


def judge_copy(tmp_path, name, text, kind, store, row):
    """The copy's figures: those of `row` (simulated as needed) and every other figure whose points
    are already in the store (the committed checks ran first): (the row's verdicts, the others')."""
    p = tmp_path / name
    p.write_text(text)
    figs = (figures.refdiv_figures(str(p), lefs()) if kind == "refdiv" else figures.div2_figures(str(p), None, SAMPLE))
    mine = [it for it in figs.items if it[0] == row]
    assert mine, f"no figures of {row}"
    store.need(figs.specs(mine))
    items = [it for it in figs.items if it[0] == row or all(s in store.points for s in it[3])]
    vs = figs.verdicts(store, items)
    return [v for v in vs if v.row == row], [v for v in vs if v.row != row]


def row_name(label):
    return " ".join(x.strip() for x in label.split("|"))


def step(v, k):
    return f"{v + k * figures.GRID:.2f}"


REF_EDGES = [("/2 fmax GHz", "/2 fmax", k) for k in (+1, -1)] + [("/3 fmax GHz", "/3 fmax", k) for k in (+1, -1)]


@pytest.mark.parametrize("column,figure,k", REF_EDGES, ids=[f"{f}{k:+d}" for _, f, k in REF_EDGES])
def test_measured_refdiv_band_top_moved_one_step_is_rejected(tmp_path, store, ref_pex, column, figure, k):
    text = open(REFDIV).read()
    v = float(cell(text, REF_ROW, column))
    mine, others = judge_copy(tmp_path, "refdiv.md", edit_row(text, REF_ROW, column, step(v, k)), "refdiv", store,
                              row_name(REF_ROW))
    bad = [x for x in mine if not x.ok]
    assert any(x.figure == figure for x in bad), show(mine)
    assert "refdiv.md" in bad[0].message and figure in show(bad)
    assert all(x.ok for x in others if not x.row.startswith("text")), show(failing(others))


def measured_of(mine, figure):
    v = next(x for x in mine if x.figure == figure)
    return float(v.measured.split()[0])


FACTORS = [(1.031, False), (0.969, False), (1.029, True), (0.971, True)]
REF_POWERS = [("P at /2 fmax uW", "P at /2 fmax"), ("P at /3 fmax uW", "P at /3 fmax"),
              ("P at 1 GHz /2 uW", "P at 1 GHz /2"), ("C(CK) fF", "C(CK)")]


@pytest.mark.parametrize("column,figure", REF_POWERS, ids=[f for _, f in REF_POWERS])
def test_measured_refdiv_power_and_cck_at_each_side_of_3_percent(tmp_path, store, ref_pex, column, figure):
    """The figure rewritten as its own measurement x 1.031 / 0.969 (rejected) and x 1.029 / 0.971
    (accepted), three decimals (its rounding allowance then negligible); the mark of a 1 GHz figure kept."""
    text = open(REFDIV).read()
    mine, _ = judge_copy(tmp_path, "refdiv.md", text, "refdiv", store, row_name(REF_ROW))
    got = measured_of(mine, figure)
    mark = re.search(r" \(.*\)$", cell(text, REF_ROW, column))
    for factor, holds in FACTORS:
        new = f"{got * factor:.3f}" + (mark.group(0) if mark else "")
        m2, others = judge_copy(tmp_path, "refdiv.md", edit_row(text, REF_ROW, column, new), "refdiv", store,
                                row_name(REF_ROW))
        v = next(x for x in m2 if x.figure == figure)
        assert v.ok == holds, (factor, v.message)
        assert all(x.ok for x in others if not x.row.startswith("text")), show(failing(others))


def test_measured_refdiv_no_ratio_mark_removed_or_added_is_rejected(tmp_path, store, ref_pex):
    text = open(REFDIV).read()
    c = cell(text, REF_ROW, "P at 1 GHz /2 uW")
    assert c.endswith("(no exact ratio)"), c
    mine, _ = judge_copy(tmp_path, "refdiv.md", edit_row(text, REF_ROW, "P at 1 GHz /2 uW", c.split()[0]), "refdiv",
                         store, row_name(REF_ROW))
    assert not next(x for x in mine if x.figure == "P at 1 GHz /2").ok, show(mine)
    ss = "jb_prescaler23 (IMP, mode by clock offset), extracted | SS 1.08 V 125 C"
    c = cell(text, ss, "P at 1 GHz /2 uW")
    mine, _ = judge_copy(tmp_path, "refdiv.md", edit_row(text, ss, "P at 1 GHz /2 uW", c + " (no exact ratio)"),
                         "refdiv", store, row_name(ss))
    v = next(x for x in mine if x.figure == "P at 1 GHz /2")
    assert not v.ok and "marked" in v.message, v.message


def eff_limits(fmax, p, pdec, edec):
    lo = fmax / ((p + figures.half_unit(pdec)) * 1e-3) - figures.half_unit(edec)
    hi = fmax / ((p - figures.half_unit(pdec)) * 1e-3) + figures.half_unit(edec)
    return lo, hi


def eff_plants(lo, hi, dec):
    """One-unit values of `dec` decimals: just past each end of [lo, hi] (rejected), just inside (accepted)."""
    u = 10 ** -dec
    up_in = math_floor(hi / u) * u
    lo_in = math_ceil(lo / u) * u
    return [(up_in + u, False), (up_in, True), (lo_in - u, False), (lo_in, True)]


def math_floor(x):
    import math
    return math.floor(x + 1e-9)


def math_ceil(x):
    import math
    return math.ceil(x - 1e-9)


def test_refdiv_ghz_per_mw_at_each_side_of_its_rounding(tmp_path):
    text = open(REFDIV).read()
    fmax, p = float(cell(text, REF_ROW, "/2 fmax GHz")), cell(text, REF_ROW, "P at /2 fmax uW")
    lo, hi = eff_limits(fmax, float(p), 0, 1)
    for value, holds in eff_plants(lo, hi, 1):
        path = tmp_path / "refdiv.md"
        path.write_text(edit_row(text, REF_ROW, "GHz/mW (/2)", f"{value:.1f}"))
        figs = figures.refdiv_figures(str(path), lefs())
        v = next(it for it in figs.items if it[0] == row_name(REF_ROW) and it[1] == "GHz/mW (/2)")
        ok, _, why = v[4]({})
        assert ok == holds, (value, lo, hi, why)


def no_point_verdicts(path, kind):
    figs = figures.refdiv_figures(str(path), lefs()) if kind == "refdiv" else figures.div2_figures(str(path), None)
    out = []
    for row, figure, claimed, specs, judge in figs.items:
        if not specs:
            ok, measured, why = judge({})
            out.append(figures.Verdict(figs.path, row, figure, claimed, measured, ok, why))
    return out


@pytest.mark.parametrize("label,column,delta", [
    (REF_ROW, "area um2", +0.1), (REF_ROW, "area um2", -0.1),
    ("kit sg13g2_dfrbp_1, Q_N to D (divide-by-2 only), schematic | TT 1.20 V 27 C", "area um2", +0.1),
    ("kit sg13g2_dfrbp_1, Q_N to D (divide-by-2 only), schematic | SS 1.08 V 125 C", "area um2", -0.1),
    ("kit 2 x sg13g2_dfrbp_1 + sg13g2_a21oi_1, schematic | TT 1.20 V 27 C", "area um2", +0.1)])
def test_area_one_unit_off_is_rejected(tmp_path, label, column, delta):
    text = open(REFDIV).read()
    v = float(cell(text, label, column))
    path = tmp_path / "refdiv.md"
    path.write_text(edit_row(text, label, column, f"{v + delta:.1f}"))
    bad = [v for v in no_point_verdicts(path, "refdiv") if not v.ok]
    assert len(bad) == 1 and bad[0].row == row_name(label) and bad[0].figure == "area", show(bad)


MACRO_ROW = "jb_tspc23_ref (TSPC, AOI21 + inverter in the loop), extracted | SS 1.08 V 125 C"


@pytest.mark.parametrize("new,figure", [("84.4 (cells; macro 1242)", "area (cells)"),
                                        ("84.2 (cells; macro 1242)", "area (cells)"),
                                        ("84.3 (cells; macro 1243)", "area (macro)"),
                                        ("84.3 (cells; macro 1241)", "area (macro)")])
def test_macro_areas_one_unit_off_are_rejected(tmp_path, new, figure):
    path = tmp_path / "refdiv.md"
    path.write_text(edit_row(open(REFDIV).read(), MACRO_ROW, "area um2", new))
    bad = [v for v in no_point_verdicts(path, "refdiv") if not v.ok]
    assert [(v.row, v.figure) for v in bad] == [(row_name(MACRO_ROW), figure)], show(bad)


TEXT_PLANTS = [("4.1x the kit's", "4.2x the kit's", "over the kit 2/3's"), ("4.1x the kit's", "4.0x the kit's", "over the kit 2/3's"),
               ("7.9x our own", "8.0x our own", "over the TSPC reference's"), ("7.9x our own", "7.8x our own", "over the TSPC reference's"),
               ("1.40 against 2.70 GHz", "1.45 against 2.70 GHz", "reference /2 fmax"),
               ("1.40 against 2.70 GHz", "1.40 against 2.65 GHz", "kit 2/3 /2 fmax"),
               ("reaches 2.30 GHz", "reaches 2.35 GHz", "hand CDL /2 fmax"),
               ("reaches 2.30 GHz", "reaches 2.25 GHz", "hand CDL /2 fmax"),
               ("about 14 fF against 8 fF", "about 15 fF against 8 fF", "macro C(CK)"),
               ("about 14 fF against 8 fF", "about 13 fF against 8 fF", "macro C(CK)"),
               ("about 14 fF against 8 fF", "about 14 fF against 9 fF", "hand CDL C(CK)"),
               ("84 um2 against the kit's 114 um2", "85 um2 against the kit's 114 um2", "reference cells' area"),
               ("84 um2 against the kit's 114 um2", "83 um2 against the kit's 114 um2", "reference cells' area"),
               ("84 um2 against the kit's 114 um2", "84 um2 against the kit's 115 um2", "kit 2/3's area"),
               ("is 1242 um2", "is 1243 um2", "macro area"), ("is 1242 um2", "is 1241 um2", "macro area"),
               ("divides to 11.10 GHz (/2)", "divides to 11.15 GHz (/2)", "IMP /2 fmax"),
               ("and 11.30 GHz (/3)", "and 11.25 GHz (/3)", "IMP /3 fmax"),
               ("in 22 um2", "in 23 um2", "IMP area")]


@pytest.mark.parametrize("old,new,figure", TEXT_PLANTS, ids=[n for _, n, _ in TEXT_PLANTS])
def test_text_figure_one_unit_off_is_rejected(tmp_path, old, new, figure):
    text = open(REFDIV).read()
    assert text.count(old) == 1, old
    path = tmp_path / "refdiv.md"
    path.write_text(text.replace(old, new))
    bad = [v for v in no_point_verdicts(path, "refdiv") if not v.ok]
    assert len(bad) == 1 and bad[0].row.startswith("text") and bad[0].figure.endswith(figure), show(bad)


def test_text_claims_read_against_the_table(tmp_path):
    """'loses', 'about a third', 'about twice', 'draws less' judged from the table: each broken by a
    table made to contradict it (the table's own figures then fail their measurement elsewhere)."""
    text = open(REFDIV).read()
    tt_ref = "jb_tspc23_ref (TSPC, AOI21 + inverter in the loop), extracted | TT 1.20 V 27 C"
    tt_kit = "kit 2 x sg13g2_dfrbp_1 + sg13g2_a21oi_1, schematic | TT 1.20 V 27 C"
    cases = [(edit_row(text, tt_kit, "/2 fmax GHz", "1.35").replace("1.40 against 2.70", "1.40 against 1.35")
              .replace("4.1x the kit's", "8.2x the kit's"), "'loses to the kit's divider'"),
             (edit_row(text, "jb_tspc23_ref, hand CDL (no wiring, no junction parasitics) | TT 1.20 V 27 C",
                       "/2 fmax GHz", "2.80").replace("reaches 2.30 GHz", "reaches 2.80 GHz"), "'cost about a third'"),
             (edit_row(text, tt_ref, "C(CK) fF", "23.0").replace("about 14 fF", "about 23 fF"),
              "'clock input capacitance about twice the kit's'"),
             (edit_row(text, "jb_tspc23_ref, hand CDL (no wiring, no junction parasitics) | SS 1.08 V 125 C",
                       "P at 1 GHz /3 uW", "70"), "'draws less than the kit's static DFFs at 1 GHz'"),
             (edit_row(text, "jb_prescaler23 (IMP, mode by clock offset), extracted | SS 1.08 V 125 C",
                       "P at 1 GHz /3 uW", "70"), "'does not divide at 1 GHz' (marked)")]
    for t, figure in cases:
        path = tmp_path / "refdiv.md"
        path.write_text(t)
        bad = [v for v in no_point_verdicts(path, "refdiv") if not v.ok and v.row.startswith("text")]
        assert [v.figure for v in bad] == [figure], (figure, show(bad))


DIV2_EDGES = [("fmax GHz", "fmax", k) for k in (+1, -1)]


@pytest.mark.parametrize("column,figure,k", DIV2_EDGES, ids=[f"{f}{k:+d}" for _, f, k in DIV2_EDGES])
def test_measured_div2_band_top_moved_one_step_is_rejected(tmp_path, store, column, figure, k):
    text = open(DIV2).read()
    v = float(cell(text, DIV2_ROW, column))
    mine, others = judge_copy(tmp_path, "div2.md", edit_row(text, DIV2_ROW, column, step(v, k)), "div2", store,
                              row_name(DIV2_ROW))
    assert any(x.figure == figure and not x.ok for x in mine), show(mine)
    assert all(x.ok for x in others), show(failing(others))


def test_measured_div2_fmin_claimed_above_the_grid_end_is_rejected(tmp_path, store):
    """fmin '0.55' (an edge claimed: 0.50 must fail, and it divides) and '0.55*' (the mark not at
    the grid's end) are rejected; '0.50' without the mark is an edge whose outside point is off the grid."""
    text = open(DIV2).read()
    for new, why in (("0.55", "divides"), ("0.55*", "marked as the grid's end"), ("0.50", "not marked")):
        mine, others = judge_copy(tmp_path, "div2.md", edit_row(text, DIV2_ROW, "fmin GHz", new), "div2", store,
                                  row_name(DIV2_ROW))
        v = next(x for x in mine if x.figure == "fmin")
        assert not v.ok and why in v.message, (new, v.message)
        assert all(x.ok for x in others), show(failing(others))


DIV2_POWERS = [("power at fmax uW", "power at fmax"), ("power at 2 GHz uW", "power at 2 GHz")]


@pytest.mark.parametrize("column,figure", DIV2_POWERS, ids=[f for _, f in DIV2_POWERS])
def test_measured_div2_power_at_each_side_of_3_percent(tmp_path, store, column, figure):
    text = open(DIV2).read()
    mine, _ = judge_copy(tmp_path, "div2.md", text, "div2", store, row_name(DIV2_ROW))
    got = measured_of(mine, figure)
    for factor, holds in FACTORS:
        m2, others = judge_copy(tmp_path, "div2.md", edit_row(text, DIV2_ROW, column, f"{got * factor:.3f}"), "div2",
                                store, row_name(DIV2_ROW))
        assert next(x for x in m2 if x.figure == figure).ok == holds, factor
        assert all(x.ok for x in others), show(failing(others))
    if figure == "power at 2 GHz":
        m2, _ = judge_copy(tmp_path, "div2.md", edit_row(text, DIV2_ROW, column, cell(text, DIV2_ROW, column)
                                                         + " (does not divide)"), "div2", store, row_name(DIV2_ROW))
        v = next(x for x in m2 if x.figure == figure)
        assert not v.ok and "marked" in v.message, v.message


def test_div2_ghz_per_mw_at_each_side_of_its_rounding(tmp_path):
    text = open(DIV2).read()
    fmax, p = float(cell(text, DIV2_ROW, "fmax GHz")), cell(text, DIV2_ROW, "power at fmax uW")
    lo, hi = eff_limits(fmax, float(p), 1, 1)
    for value, holds in eff_plants(lo, hi, 1):
        path = tmp_path / "div2.md"
        path.write_text(edit_row(text, DIV2_ROW, "GHz/mW", f"{value:.1f}"))
        bad = [v for v in no_point_verdicts(path, "div2") if not v.ok]
        assert (not bad) == holds and all(v.figure == "GHz/mW" for v in bad), (value, show(bad))


@pytest.mark.parametrize("corner,k", [("TT", +1), ("TT", -1), ("SS", +1)])
def test_measured_readme_kit_figure_moved_one_step_is_rejected(tmp_path, store, corner, k):
    text = open(README).read()
    pat = (r"(the kit's dfrbp_1 divide-by-2 reaches\s+)(\d+\.\d+)" if corner == "TT" else
           r"(the kit's divider\s+)(\d+\.\d+)")
    m = re.search(pat, text)
    p = tmp_path / "README.md"
    p.write_text(text[:m.start(2)] + step(float(m.group(2)), k) + text[m.end(2):])
    figs = figures.readme_figures(str(p), PRESCALER)
    store.need(figs.specs())
    vs = figs.verdicts(store)
    bad = [v for v in vs if not v.ok]
    assert {v.figure for v in bad} == {"against its report", "re-measured as the band top"}, show(vs)
    assert all(f"({corner} " in v.row for v in bad), show(bad)


# ---------------------------------------------------------------- garbled, missing, unknown

GARBLED = [
    ("refdiv", lambda t: t.replace("| 1.40 | 1.85 |", "| 1.4O | 1.85 |"), "not read"),
    ("refdiv", lambda t: "\n".join(x for x in t.splitlines() if "hand CDL (no wiring" not in x or "SS 1.08" not in x),
     "no row for ref_cdl at SS"),
    ("refdiv", lambda t: t.replace("| divider | corner |", "| divider | corners |"), "no column 'corner'"),
    ("refdiv", lambda t: re.sub(r"^\|.*\n", "", t, flags=re.M), "the table with column 'divider' not read"),
    ("refdiv", lambda t: t.replace("| kit 2 x sg13g2_dfrbp_1 + sg13g2_a21oi_1, schematic | TT",
                                   "| kit 2 x sg13g2_dfrbp_2 + sg13g2_a21oi_1, schematic | TT"), "unknown circuit"),
    ("refdiv", lambda t: t.replace("| 3.8 | 52.6 |", "| 3.8 |"), "cells, the header"),
    ("refdiv", lambda t: t.replace("each of 40 output periods", "each of forty output periods"), "the judgment"),
    ("refdiv", lambda t: t.replace("(2 C w A / pi)", "(C w A)"), "C(CK)'s definition"),
    ("refdiv", lambda t: t.replace("The kit's grid: 0.5-6 GHz.", ""), "the kit's grid"),
    ("refdiv", lambda t: t.replace("its fmin near 6 GHz, so it cannot divide at 1 GHz (marked)", "its fmin near 6 GHz"),
     "cannot divide at 1 GHz"),
    ("refdiv", lambda t: t.replace("Our TSPC reference loses", "Our TSPC reference trails"), "the TSPC reference's sentence"),
    ("div2", lambda t: t.replace("| 0.50* | 2.80 |", "| 0.50* | |"), "not read"),
    ("div2", lambda t: "\n".join(x for x in t.splitlines() if not x.startswith("| jb_mobius_div2, hand CDL")),
     "no row for mobius_cdl"),
    ("div2", lambda t: t.replace("0.6 V amplitude", "some amplitude"), "the clock amplitude"),
    ("div2", lambda t: t.replace("(0.60 V at 1.20 V, 0.54 V at 1.08 V)", "(0.60 V at 1.20 V, 0.60 V at 1.08 V)"),
     "is not VDD/2"),
    ("div2", lambda t: t.replace("TT 1.20 V 27 C | 0.50*", "TT 27 C | 0.50*", 1), "corner 'TT 27 C' not read"),
    ("div2", lambda t: t + "\n| circuit | corner |\n|---|---|\n", "the table with column 'circuit' not read"),
]


@pytest.mark.parametrize("kind,damage,word", GARBLED, ids=[f"{k}-{w}" for k, _, w in GARBLED])
def test_garbled_or_missing_input_is_an_error_naming_the_file(tmp_path, kind, damage, word):
    src = REFDIV if kind == "refdiv" else DIV2
    t = damage(open(src).read())
    assert t != open(src).read()
    p = tmp_path / f"{kind}.md"
    p.write_text(t)
    with pytest.raises(figures.FigureError) as e:
        (figures.refdiv_figures(str(p), lefs()) if kind == "refdiv" else figures.div2_figures(str(p), None))
    assert str(p) in str(e.value) and word in str(e.value), str(e.value)


def test_readme_without_the_kit_sentence_is_an_error(tmp_path):
    p = tmp_path / "README.md"
    p.write_text(open(README).read().replace("divide-by-2 reaches", "divide-by-2 gets to"))
    with pytest.raises(figures.FigureError) as e:
        figures.readme_figures(str(p), PRESCALER)
    assert "README.md" in str(e.value) and "kit divider" in str(e.value)


def test_missing_netlist_or_lef_is_an_error(tmp_path):
    """A check that cannot run fails: the command line without the macro's netlist exits 2 naming it;
    a LEF that is not there is an error."""
    env = dict(os.environ, PDK="ihp-sg13g2")
    p = subprocess.run([sys.executable, os.path.join(REPO, "tests", "verify", "figures.py"), "check", "--div2", DIV2,
                        "--out", str(tmp_path / "o")], capture_output=True, text=True, env=env)
    assert p.returncode == 2 and "no netlist given for mobius" in p.stdout, p.stdout + p.stderr
    p = subprocess.run([sys.executable, os.path.join(REPO, "tests", "verify", "figures.py"), "check", "--refdiv", REFDIV,
                        "--lef", str(tmp_path / "none.lef"), "--out", str(tmp_path / "o")], capture_output=True,
                       text=True, env=env)
    assert p.returncode == 2 and "--lef" in p.stdout, p.stdout + p.stderr


def test_judgment_read_from_each_report():
    for path in (REFDIV, DIV2, PRESCALER):
        j = figures.judgment_of(open(path).read(), path)
        assert (j.count, j.settle, j.tol, j.low, j.high, j.swing, j.amp) == (40, 100, 0.01, 0.25, 0.75, (0.1, 0.9), 0.6), j


def test_sample_is_fixed_and_keeps_every_band_top():
    figs = figures.refdiv_figures(REFDIV, lefs())
    a, _ = figs.select(SAMPLE)
    b, rest = figures.refdiv_figures(REFDIV, lefs()).select(SAMPLE)
    assert [(x[0], x[1]) for x in a] == [(x[0], x[1]) for x in b]
    assert all(any(it[0] == x[0] and it[1] == x[1] for it in a) for x in figs.items if x[3] and set(x[3]) <= figs.tops)
    assert sum(1 for x in a if x[3] and not set(x[3]) <= figs.tops) == SAMPLE and rest
