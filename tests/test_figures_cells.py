"""The figures of reports/clkmode.md, reports/rowcells.md and reports/etspc23_explore.md re-measured
by the independent check tests/verify/cellreports.py (its own decks, netlist reader and judgment,
nothing from sim/): jb_clkmode's DC table (24 .op runs on the kit LVS deck's extraction), its
summary against the table and the re-measured DC test, the high-pass corner (one AC run), the time
constant (two MODE steps), two rows of the driving table (cellreports.DRIVE_SAMPLE); every row of
the row-cell comparison (ours extracted from the sign-off row by the check's own Magic run, the
kit's schematic netlist; prBoundary areas); cellreports.ETSPC_SAMPLE seeded cells of the ETSPC loop
table. Case c-reported-figures' clkmode copy (largest error 2.8 -> 0.3 mV) is rejected naming the
file and the figure. Planted copies, written here from the committed reports: each kind of figure
changed x2, x0.5 (a sign flip where it has a sign) and just past its tolerance on each side in one
row, rejected with nothing else newly rejected; just inside, accepted; summaries that disagree with
their table; garbled or missing tables and inputs, which stop the check. `make figures-cells`
re-measures every row of all three reports. The tests that simulate have 'measured' in their names."""
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import BUILD, PY, REPO, SIGNOFF, lane, run


def _load_check():
    """tests/verify/cellreports.py, loaded from its file (the module search path is left alone)."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("cellreports", os.path.join(REPO, "tests", "verify", "cellreports.py"))
    mod = importlib.util.module_from_spec(spec)
    sys.modules["cellreports"] = mod
    spec.loader.exec_module(mod)
    return mod


cr = _load_check()

CLK = os.path.join(REPO, "reports", "clkmode.md")
ROW = os.path.join(REPO, "reports", "rowcells.md")
ETS = os.path.join(REPO, "reports", "etspc23_explore.md")
CASE = os.path.join(REPO, "tests", "fixtures", "c-reported-figures", "clkmode.largest_error_0.3mV.md")
CHECK = os.path.join(REPO, "tests", "verify", "cellreports.py")
OUT = os.path.join(BUILD, "cellreports")
JOBS = max(1, min(2, len(os.sched_getaffinity(0))))


def clkmode_lvs(lib):
    """jb_clkmode through the kit LVS deck (its extraction is what the DC test reads)."""
    return run([PY, SIGNOFF, "lvs", os.path.join(lib, "jb_clkmode.gds"), "jb_clkmode",
                os.path.join(REPO, "cells", "jb_clkmode", "jb_clkmode.cdl"), os.path.join(OUT, "lvs")])


LANE = [("cellreports-lvs", clkmode_lvs, lambda item: "clk_meas" in item.fixturenames)]


# ---------------------------------------------------------------- measurements (once per module)

@pytest.fixture(scope="module")
def clk_meas(lib, pex):
    p = lane("cellreports-lvs", clkmode_lvs, lib).result()
    cir = os.path.join(OUT, "lvs", "jb_clkmode_extracted.cir")
    assert p.returncode == 0 and "LVS PASS" in p.stdout and os.path.exists(cir), p.stdout + p.stderr
    net, sub = pex
    return cr.measure_clkmode(cir, net, sub, os.path.join(OUT, "clkmode"), list(cr.DRIVE_SAMPLE), jobs=JOBS)


@pytest.fixture(scope="module")
def row_meas(lib, wraps):
    setup, _, _ = cr.read_rowcells(ROW)
    return cr.measure_rowcells(lib, wraps, os.path.join(OUT, "rowcells"), setup, jobs=JOBS)


@pytest.fixture(scope="module")
def ets_meas():
    keys = cr.etspc_sample(cr.read_etspc23(ETS), cr.ETSPC_SAMPLE)
    return cr.measure_etspc23(keys, os.path.join(OUT, "etspc23"), jobs=JOBS)


def rejected(res):
    return {r.figure for r in res if not r.ok}


def judge_text(kind, text, meas, name):
    """Judge a planted copy written into the run folder (the check reads it as a file)."""
    path = os.path.join(OUT, "planted", name)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    open(path, "w").write(text)
    return {"clk": cr.judge_clkmode, "row": cr.judge_rowcells, "ets": cr.judge_etspc23}[kind](path, meas)


def set_cell(text, key, col, new):
    """The table line whose first cells are `key` (or for which `key(cells)` holds) with column `col`
    replaced by `new` (exactly one line)."""
    out, hits = [], 0
    for line in text.splitlines():
        c = [x.strip() for x in line.strip().strip("|").split("|")] if line.startswith("|") else []
        if c and (key(c) if callable(key) else c[:len(key)] == list(key)):
            c[col] = new
            line = "| " + " | ".join(c) + " |"
            hits += 1
        out.append(line)
    assert hits == 1, (key, hits)
    return "\n".join(out) + "\n"


def plants(claimed, measured, tol, signed=False):
    """(label, value, must be rejected): x2, x0.5, a sign flip where the figure has a sign, just past
    the tolerance on each side of the re-measured value, just inside on each side."""
    out = [("x2", claimed * 2, True), ("x0.5", claimed * 0.5, True)]
    if signed:
        out.append(("sign", -claimed, True))
    out += [("+past", measured + tol * 1.1, True), ("-past", measured - tol * 1.1, True),
            ("+inside", measured + tol * 0.9, False), ("-inside", measured - tol * 0.9, False)]
    return out


def expect(base, res, fig, reject, allowed=()):
    """The planted figure rejected (or held), no other figure newly rejected except `allowed`
    (figures that summarise the planted one)."""
    got = rejected(res)
    want = (base - {fig}) | ({fig} if reject else set())
    assert (fig in got) == reject, (fig, reject, [r for r in res if r.figure == fig])
    assert got - set(allowed) - {fig} == want - set(allowed) - {fig}, sorted(got ^ want)


# ================================================================ the committed reports and the case

def test_measured_committed_clkmode_holds(clk_meas):
    res = cr.judge_clkmode(CLK, clk_meas)
    bad = [f"{r.figure}: claimed {r.claimed}, re-measured {r.measured}" for r in res if not r.ok]
    assert not bad, "reports/clkmode.md: " + "; ".join(bad)
    assert sum(r.figure.startswith("drive ") and "segment" in r.figure for r in res) == 3 * len(cr.DRIVE_SAMPLE)


def test_measured_committed_rowcells_holds(row_meas):
    res = cr.judge_rowcells(ROW, row_meas)
    bad = [f"{r.figure}: claimed {r.claimed}, re-measured {r.measured}" for r in res if not r.ok]
    assert not bad, "reports/rowcells.md: " + "; ".join(bad)


def test_measured_committed_etspc23_sample_holds(ets_meas):
    res = cr.judge_etspc23(ETS, ets_meas)
    done = [r for r in res if not r.measured.startswith("not re-measured")
            and r.figure not in ("map rows and offsets", "set-up (load on B, run, judgment)")]
    assert len(done) == cr.ETSPC_SAMPLE, len(done)
    assert all(r.ok for r in res if r.figure == "set-up (load on B, run, judgment)"), res[0]
    bad = [f"{r.figure}: claimed {r.claimed}, re-measured {r.measured}" for r in done if not r.ok]
    assert not bad, "reports/etspc23_explore.md: " + "; ".join(bad)


def test_measured_case_clkmode_copy_is_rejected_naming_file_and_figure(clk_meas):
    """Case c-reported-figures: 'largest error 2.8 mV' -> '0.3 mV' with the table unchanged."""
    assert os.path.exists(CASE), "case c-reported-figures is not in tests/fixtures"
    text = open(CASE).read()
    assert "largest error 0.3 mV" in text
    # the same file with the figure put back: what it rejects besides (a figure of the report as
    # committed when the case was taken and corrected since) is not the case's change
    base = rejected(judge_text("clk", text.replace("largest error 0.3 mV", "largest error 2.8 mV"), clk_meas, "case_back.md"))
    res = cr.judge_clkmode(CASE, clk_meas)
    bad = [r for r in res if not r.ok and r.figure not in base]
    assert [r.figure for r in bad] == ["DC test 'largest error' mV"], [r.line() for r in bad]
    assert bad[0].file == CASE and bad[0].claimed == "0.3" and "2.8" in bad[0].measured, bad[0]
    p = run([sys.executable, CHECK, "clkmode", CASE, "/nonexistent.cir", "/nonexistent.sp", "x", "--drive", "sample"])
    assert p.returncode == 2 and "no netlist" in p.stderr, p.stdout + p.stderr


# ================================================================ planted copies: reports/clkmode.md

ROWKEY = ("TT", "27", "1")     # the DC row planted (an error away from zero)


def clk_dc_plants():
    c = cr.read_clkmode(CLK)
    row = next(r for r in c.rows if (r[0], str(r[1]), str(r[2])) == ROWKEY)
    out = []
    for col, what, claimed, tol, signed, fmt in ((3, "CKP V", row[3], cr.TOL_CKP_V, False, "{:.6f}"),
                                                 (4, "error mV", row[4], cr.TOL_ERR_MV, True, "{:+.3f}"),
                                                 (5, "VDD current uA", row[5], cr.TOL_I_UA, False, "{:.3f}")):
        for label, _, reject in plants(claimed, claimed, tol, signed):
            out.append((col, what, label, fmt, reject))
    return out


@pytest.mark.parametrize("col,what,label,fmt,reject", clk_dc_plants(),
                         ids=[f"{w}-{lb}" for _, w, lb, _, _ in clk_dc_plants()])
def test_measured_clkmode_dc_figure_planted(clk_meas, col, what, label, fmt, reject):
    """One figure of one DC row changed; the plant's value is figured from the re-measured one."""
    text = open(CLK).read()
    base = rejected(cr.judge_clkmode(CLK, clk_meas))
    c = cr.read_clkmode(CLK)
    row = next(r for r in c.rows if (r[0], str(r[1]), str(r[2])) == ROWKEY)
    v, i = clk_meas["dc"][(ROWKEY[0], int(ROWKEY[1]), int(ROWKEY[2]))]
    measured = {3: v, 4: (v - cr.TARGET[int(ROWKEY[2])]) * 1e3, 5: i * 1e6}[col]
    tol = {3: cr.TOL_CKP_V, 4: cr.TOL_ERR_MV, 5: cr.TOL_I_UA}[col]
    value = dict((lb, val) for lb, val, _ in plants(row[col], measured, tol, col == 4))[label]
    res = judge_text("clk", set_cell(text, ROWKEY, col, fmt.format(value)), clk_meas, f"clk_{col}_{label}.md")
    fig = f"DC TT 27 C MODE 1 {what}"
    # a changed error also moves the table's largest error, which the summary states
    expect(base, res, fig, reject, allowed=("DC test 'largest error' mV",) if col == 4 else ())


def test_measured_clkmode_within_flipped_is_rejected(clk_meas):
    base = rejected(cr.judge_clkmode(CLK, clk_meas))
    res = judge_text("clk", set_cell(open(CLK).read(), ROWKEY, 6, "NO"), clk_meas, "clk_within.md")
    expect(base, res, "DC TT 27 C MODE 1 within", True,
           allowed=("DC test verdict", "DC test 'N of M within': N"))


@pytest.mark.parametrize("old,new,fig", [
    ("DC test PASS:", "DC test FAIL:", "DC test verdict"),
    ("24 of 24 within", "23 of 24 within", "DC test 'N of M within': N"),
    ("24 of 24 within", "24 of 23 within", "DC test 'N of M within': M"),
    ("24 of 24 within", "24 of 25 within", "DC test 'N of M within': M"),
    ("24 of 24 within 15 mV", "24 of 24 within 30 mV", "DC summary limit mV"),
    ("largest error 2.8 mV", "largest error 5.6 mV", "DC test 'largest error' mV"),
    ("largest error 2.8 mV", "largest error 1.4 mV", "DC test 'largest error' mV"),
    ("largest error 2.8 mV", "largest error 2.86 mV", "DC test 'largest error' mV"),
    ("largest error 2.8 mV", "largest error 2.74 mV", "DC test 'largest error' mV"),
    ("largest error 2.8 mV", "largest error -2.8 mV", "DC test 'largest error' mV"),
    ("largest error 2.8 mV", "largest error 0.0 mV", "DC test 'largest error' mV"),     # the smallest
])
def test_measured_clkmode_summary_disagreeing_with_its_table_is_rejected(clk_meas, old, new, fig):
    text = open(CLK).read()
    assert old in text
    base = rejected(cr.judge_clkmode(CLK, clk_meas))
    res = judge_text("clk", text.replace(old, new), clk_meas, "clk_summary.md")
    expect(base, res, fig, True)


def test_measured_clkmode_dc_row_missing_or_repeated_is_rejected(clk_meas):
    text = open(CLK).read()
    base = rejected(cr.judge_clkmode(CLK, clk_meas))
    row = next(x for x in text.splitlines() if x.startswith("| SS | 125 | 0 |"))
    summary = ("DC test 'N of M within': N", "DC test 'N of M within': M", "DC test verdict")
    for new in (text.replace(row + "\n", ""), text.replace(row + "\n", row + "\n" + row + "\n")):
        expect(base, judge_text("clk", new, clk_meas, "clk_rows.md"), "DC test rows", True, allowed=summary)


@pytest.mark.parametrize("new", ["largest error 2.84 mV", "largest error 2.76 mV"])
def test_measured_clkmode_largest_error_just_inside_holds(clk_meas, new):
    base = rejected(cr.judge_clkmode(CLK, clk_meas))
    res = judge_text("clk", open(CLK).read().replace("largest error 2.8 mV", new), clk_meas, "clk_largest_in.md")
    expect(base, res, "DC test 'largest error' mV", False)


HP_FIGS = [("f3", "high-pass -3 dB MHz", False), ("gin", "high-pass in-band gain dB", True),
           ("g1", "high-pass gain at 1 GHz dB", True)]


@pytest.mark.parametrize("which,fig,signed", HP_FIGS, ids=[w for w, _, _ in HP_FIGS])
def test_measured_clkmode_highpass_figures_planted(clk_meas, which, fig, signed):
    text = open(CLK).read()
    base = rejected(cr.judge_clkmode(CLK, clk_meas))
    c = cr.read_clkmode(CLK)
    f3, gin, g1 = clk_meas["hp"]
    claimed, measured, tol = {"f3": (c.hp[3], f3 / 1e6, (cr.TOL_F3_REL * f3 + cr.TOL_F3_PRINT) / 1e6),
                              "gin": (c.hp[4], gin, cr.TOL_DB), "g1": (c.hp[5], g1, cr.TOL_DB)}[which]
    m = re.search(r"-3 dB at (\S+) MHz; in-band gain (\S+) dB (\([^)]*\)), (\S+) dB at 1 GHz", text)
    assert m
    for label, value, reject in plants(claimed, measured, tol, signed):
        parts = {"f3": m.group(1), "gin": m.group(2), "g1": m.group(4)}
        parts[which] = f"{value:.4f}"
        new = f"-3 dB at {parts['f3']} MHz; in-band gain {parts['gin']} dB {m.group(3)}, {parts['g1']} dB at 1 GHz"
        res = judge_text("clk", text.replace(m.group(0), new), clk_meas, f"clk_hp_{which}_{label}.md")
        expect(base, res, fig, reject)


def test_measured_clkmode_time_constant_planted(clk_meas):
    """'about X ns' holds within 20 % of each direction's time constant: the edges of that range."""
    text = open(CLK).read()
    base = rejected(cr.judge_clkmode(CLK, clk_meas))
    t = [clk_meas["tau01"] * 1e9, clk_meas["tau10"] * 1e9]
    lo, hi = max(t) * (1 - cr.TOL_TAU_REL), min(t) * (1 + cr.TOL_TAU_REL)
    assert lo < hi, t
    mid = (lo + hi) / 2
    m = re.search(r"time constant of about (\S+) ns", text)
    assert m
    fig = "time constant 'about .. ns'"
    for value, reject in ((mid, False), (lo + 0.005, False), (hi - 0.005, False), (lo - 0.005, True), (hi + 0.005, True),
                          (mid * 2, True), (mid * 0.5, True)):
        res = judge_text("clk", text.replace(m.group(0), f"time constant of about {value:.3f} ns"), clk_meas, "clk_tau.md")
        expect(base, res, fig, reject)


DRIVE_PLANTS = [("/3 (32 periods)", "/6 (32 periods)"), ("/3 (32 periods)", "/3 (64 periods)"),
                ("/3 (32 periods)", "/3 (16 periods)"), ("/3 (32 periods)", "/4 (32 periods)"),
                ("/3 (32 periods)", "/2 (32 periods)"), ("/3 (32 periods)", "/3 (33 periods)"),
                ("/3 (32 periods)", "/3 (31 periods)"), ("/3 (32 periods)", "no exact ratio (32 periods)")]


@pytest.mark.parametrize("old,new", DRIVE_PLANTS)
def test_measured_clkmode_driving_row_planted(clk_meas, old, new):
    """The 10 GHz TT row's MODE 1 segment (a row of the CI sample) changed."""
    text = open(CLK).read()
    base = rejected(cr.judge_clkmode(CLK, clk_meas))
    res = judge_text("clk", set_cell(text, ("10 GHz", "TT 27 C"), 3, new), clk_meas, "clk_drive.md")
    assert old in open(CLK).read()
    expect(base, res, "drive 10 GHz TT 27 C segment 2 (MODE 1)", True)


def test_measured_clkmode_driving_no_ratio_segment_planted(clk_meas):
    text = open(CLK).read()
    base = rejected(cr.judge_clkmode(CLK, clk_meas))
    for new in ("/2 (11 periods)", "no exact ratio (22 periods)", "no exact ratio (12 periods)", "no exact ratio (10 periods)"):
        res = judge_text("clk", set_cell(text, ("12 GHz", "SS 125 C"), 2, new), clk_meas, "clk_drive2.md")
        expect(base, res, "drive 12 GHz SS 125 C segment 1 (MODE 0)", True)


@pytest.mark.parametrize("old,new,fig", [
    ("cap_cmim (10 x 10 um)", "cap_cmim (20 x 10 um)", "cap_cmim W x L um"),
    ("all rppd w = 0.5 um, l = 20 um", "all rppd w = 0.5 um, l = 10 um", "rppd w, l um"),
    ("0.6 V amplitude", "1.2 V amplitude", "driving set-up: amp"),
    ("the first 120 periods", "the first 60 periods", "driving set-up: settle"),
    ("with 10 fF on CKP", "with 20 fF on CKP", "high-pass load fF, corner"),
    ("| 8 GHz | SS 125 C |", "| 16 GHz | SS 125 C |", "driving table rows"),
    ("SS = mos_ss/res_wcs/cap_wcs", "SS = mos_ss/res_typ/cap_wcs", "models per corner"),
])
def test_measured_clkmode_setup_changed_is_rejected(clk_meas, old, new, fig):
    text = open(CLK).read()
    assert old in text
    base = rejected(cr.judge_clkmode(CLK, clk_meas))
    expect(base, judge_text("clk", text.replace(old, new), clk_meas, "clk_setup.md"), fig, True)


def garble_clk():
    t = open(CLK).read()
    row = next(x for x in t.splitlines() if x.startswith("| TT | 27 | 1 |"))
    drow = next(x for x in t.splitlines() if x.startswith("| 10 GHz | TT 27 C |"))
    return [("row short a cell", t.replace(row, row.rsplit("|", 2)[0] + "|")),
            ("row with a word for a number", t.replace(row, row.replace("0.4020", "0.4O20"))),
            ("DC table removed", re.sub(r"\| corner \| T C .*?\n\n", "\n", t, flags=re.S)),
            ("summary removed", re.sub(r"DC test PASS:[^\n]*\n", "", t)),
            ("high-pass section removed", re.sub(r"## High-pass corner.*?(?=## )", "", t, flags=re.S)),
            ("driving row garbled", t.replace(drow, drow.replace("/3 (32 periods)", "/3 (32 perio)"))),
            ("empty", "")]


@pytest.mark.parametrize("name,text", garble_clk(), ids=[n for n, _ in garble_clk()])
def test_clkmode_garbled_or_missing_table_stops_the_check(name, text):
    assert text != open(CLK).read()
    meas = synthetic_clk(open(CLK).read())
    assert all(r.ok for r in cr.judge_clkmode("committed.md", meas, open(CLK).read()))
    with pytest.raises(cr.CheckError):
        cr.judge_clkmode("garbled.md", meas, text)


def test_clkmode_missing_inputs_stop_the_check(tmp_path):
    """A missing report or extracted netlist: exit 2, no verdict (no simulation runs)."""
    p = run([sys.executable, CHECK, "clkmode", str(tmp_path / "none.md"), "x.cir", "x.sp", "x"])
    assert p.returncode == 2 and "no report" in p.stderr, p.stdout + p.stderr
    p = run([sys.executable, CHECK, "clkmode", CLK, str(tmp_path / "none.cir"), "x.sp", "x", "--out", str(tmp_path / "o")])
    assert p.returncode == 2 and "no netlist" in p.stderr, p.stdout + p.stderr
    bad = tmp_path / "bad.cir"
    bad.write_text(".SUBCKT jb_clkmode VSS CKIN MODE VDD CKP\nQ1 a b c npn13G2\n.ENDS jb_clkmode\n")
    with pytest.raises(cr.CheckError):
        cr.klayout_to_ngspice(str(bad), "jb_clkmode", str(tmp_path / "o.sp"))


# ---------------------------------------------------------------- the summary's largest error: min and max apart

def synthetic_clk(text):
    """'Measured' values equal to the report's own table and figures (no simulation): the judgment alone."""
    c = cr.read_clkmode(CLK, text)
    dc = {(r[0], r[1], r[2]): (r[3], r[5] * 1e-6) for r in c.rows}
    return {"devices": [("cap_cmim", {"w": "10u", "l": "10u"})] + [("rppd", {"w": "0.5u", "l": "20u"})] * 4,
            "dc": dc, "hp": (c.hp[3] * 1e6, c.hp[4], c.hp[5]), "tau01": c.tau_ns * 1e-9, "tau10": c.tau_ns * 1e-9,
            "drive": {(g, k, t): segs for g, k, t, segs, _ in c.drive}}


@pytest.mark.parametrize("order", ["largest first", "largest last"])
def test_largest_error_is_the_largest_in_both_orders(order):
    """Unequal errors, the largest first or last in the table: the summary must name the largest
    |error|; naming the smallest is rejected. A min/max exchange in the check fails one of these."""
    text = open(CLK).read()
    lines = text.splitlines()
    rows = [i for i, x in enumerate(lines) if re.match(r"\| (TT|SS|FF) \| -?\d+ \| [01] \|", x)]
    body = [lines[i] for i in rows]
    errs = [abs(float(x.split("|")[5])) for x in body]
    big = max(range(len(body)), key=lambda i: errs[i])
    rest = [b for i, b in enumerate(body) if i != big]
    rest.sort(key=lambda x: abs(float(x.split("|")[5])))
    new = [body[big]] + rest if order == "largest first" else rest + [body[big]]
    for i, x in zip(rows, new):
        lines[i] = x
    t = "\n".join(lines) + "\n"
    small = min(errs)
    assert max(errs) > small
    for claim, ok in ((max(errs), True), (small, False)):
        tt = re.sub(r"largest error \S+ mV", f"largest error {claim:.1f} mV", t)
        res = cr.judge_clkmode("reordered.md", synthetic_clk(tt), tt)
        fig = next(r for r in res if r.figure == "DC test 'largest error' mV")
        assert fig.ok == ok, fig


# ================================================================ planted copies: reports/rowcells.md

ROWPAIR = ("jb_inv_x2", "sg13g2_inv_2")
ROW_COLS = [(1, "ours", "delay ps"), (2, "ours", "leakage nW"), (3, "ours", "area um2"),
            (5, "kit", "delay ps"), (6, "kit", "leakage nW"), (7, "kit", "area um2")]


@pytest.mark.parametrize("col,side,what", ROW_COLS, ids=[f"{s}-{w.split()[0]}" for _, s, w in ROW_COLS])
def test_measured_rowcells_figure_planted(row_meas, col, side, what):
    text = open(ROW).read()
    base = rejected(cr.judge_rowcells(ROW, row_meas))
    cell = ROWPAIR[0] if side == "ours" else ROWPAIR[1]
    rise, fall, leak = row_meas[side][cell]
    _, _, rows = cr.read_rowcells(ROW)
    vals = next(v for o, k, v, _ in rows if (o, k) == ROWPAIR)
    claimed = vals[{1: 0, 2: 1, 3: 2, 5: 3, 6: 4, 7: 5}[col]]
    if "delay" in what:
        d = (rise + fall) / 2
        measured, tol = d * 1e12, (cr.TOL_DELAY_REL * d + cr.TOL_DELAY_PRINT) * 1e12
    elif "leakage" in what:
        measured, tol = leak * 1e9, (cr.TOL_LEAK_REL * leak + cr.TOL_LEAK_PRINT) * 1e9
    else:
        measured, tol = row_meas["area"][cell], cr.TOL_AREA
    for label, value, reject in plants(claimed, measured, tol):
        res = judge_text("row", set_cell(text, (ROWPAIR[0],), col, f"{value:.5f}"), row_meas, f"row_{col}_{label}.md")
        expect(base, res, f"{cell} {what}", reject)


def test_measured_rowcells_rows_and_dashes(row_meas):
    text = open(ROW).read()
    base = rejected(cr.judge_rowcells(ROW, row_meas))
    line = next(x for x in text.splitlines() if x.startswith("| jb_buf_x2 |"))
    got = rejected(judge_text("row", text.replace(line + "\n", ""), row_meas, "row_missing.md"))
    gone = {f"{c} {w}" for c in ("jb_buf_x2", "sg13g2_buf_2") for w in ("delay ps", "leakage nW", "area um2")}
    assert "rows" in got and got - {"rows"} == base - gone, sorted(got ^ base)
    res = judge_text("row", set_cell(text, (ROWPAIR[0],), 2, "-"), row_meas, "row_dash.md")
    expect(base, res, "jb_inv_x2 leakage nW", True)
    res = judge_text("row", set_cell(text, ("jb_aoi21_x1",), 6, "0.05"), row_meas, "row_aoi.md")
    expect(base, res, "sg13g2_a21oi_1 leakage nW", True)
    res = judge_text("row", text.replace("input slew 50 ps", "input slew 100 ps"), row_meas, "row_slew.md")
    expect(base, res, "slew and load", True)


def garble_row():
    t = open(ROW).read()
    line = next(x for x in t.splitlines() if x.startswith("| jb_inv_x4 |"))
    return [("row short a cell", t.replace(line, line.rsplit("|", 2)[0] + "|")),
            ("a word for a number", t.replace(line, line.replace("32.6", "fast"))),
            ("table removed", "\n".join(x for x in t.splitlines() if not x.startswith("|")) + "\n"),
            ("set-up line removed", re.sub(r"TT, 27 C[^\n]*\n", "", t))]


@pytest.mark.parametrize("name,text", garble_row(), ids=[n for n, _ in garble_row()])
def test_rowcells_garbled_or_missing_table_stops_the_check(name, text):
    with pytest.raises(cr.CheckError):
        cr.read_rowcells("garbled.md", text)


def test_rowcells_missing_layout_stops_the_check(tmp_path):
    with pytest.raises(cr.CheckError):
        cr.magic_extract(str(tmp_path / "none.gds"), "chk_jb_inv_x1", str(tmp_path / "x"))


# ================================================================ planted copies: reports/etspc23_explore.md

def ets_line_of(key):
    topo, wck, wd, ghz, amp, _ = key
    return lambda c: c[0] == topo and [float(x) for x in c[1:5]] == [wck, wd, ghz, amp]


def test_measured_etspc23_cells_planted(ets_meas):
    """A sampled '2' changed to 4 (x2), 3 (one past), '-' and 1 (x0.5, not a ratio the table can
    hold: the check stops); a sampled '-' to 2 and 3; a sampled 3 to 2, 4 and '-'; a sampled 4 to 2
    (x0.5), 3 and '-' (the seeded sample holds each of them)."""
    text = open(ETS).read()
    base = rejected(cr.judge_etspc23(ETS, ets_meas))
    cells = dict(cr.read_etspc23(ETS))
    header = next(x for x in text.splitlines() if x.startswith("| stages |"))
    offsets = [float(x) for x in re.findall(r"offset (\S+) V", header)]
    done = 0
    for have, news in ((2, ("4", "3", "-")), (None, ("2", "3")), (3, ("2", "4", "-")), (4, ("2", "3", "-"))):
        key = next((k for k in ets_meas if cells[k] == have), None)
        assert key is not None, f"the sample holds no cell '{have}'"
        col = 5 + offsets.index(key[5])
        fig = (f"{key[0]} wck {key[1]:g} wd {key[2]:g} {key[3]:g} GHz amplitude {key[4]:g} V offset {key[5]:g} V")
        for new in news:
            res = judge_text("ets", set_cell(text, ets_line_of(key), col, new), ets_meas, "ets.md")
            expect(base, res, fig, True)
            done += 1
        if have == 2:
            with pytest.raises(cr.CheckError):
                judge_text("ets", set_cell(text, ets_line_of(key), col, "1"), ets_meas, "ets_half.md")
    assert done == 11


def test_measured_etspc23_labels_changed_are_rejected(ets_meas):
    """A row's width or frequency, or an offset column, changed: the map is not the one the set-up
    names; a re-measured cell whose row is relabelled is missing from the table."""
    text = open(ETS).read()
    base = rejected(cr.judge_etspc23(ETS, ets_meas))
    key = next(iter(ets_meas))
    for col, new in ((1, f"{key[1] * 2:g}"), (3, f"{key[3] * 2:g}")):
        res = judge_text("ets", set_cell(text, ets_line_of(key), col, new), ets_meas, "ets_label.md")
        got = rejected(res)
        assert "map rows and offsets" in got and any(f.startswith("cell ") for f in got), sorted(got - base)
    res = judge_text("ets", text.replace("offset 0.32 V", "offset 0.64 V"), ets_meas, "ets_offset.md")
    assert "map rows and offsets" in rejected(res)


@pytest.mark.parametrize("phrase", cr.ETSPC_SETUP)
def test_etspc23_set_up_not_stated_is_rejected(ets_meas, phrase):
    """The report's set-up paragraph without one of the statements that make this check's bench
    its bench (the load on B, the run, the judgment): the set-up row is rejected, nothing else newly."""
    text = open(ETS).read()
    assert text.count(phrase) == 1, phrase
    res = judge_text("ets", text.replace(phrase, "(not stated)"), ets_meas, "ets_setup.md")
    assert rejected(res) - rejected(cr.judge_etspc23(ETS, ets_meas)) == {"set-up (load on B, run, judgment)"}


def garble_ets():
    t = open(ETS).read()
    line = next(x for x in t.splitlines() if x.startswith("| npn | 0.8 | 1.0 | 3 | 0.4 |"))
    return [("row short a cell", t.replace(line, line.rsplit("|", 2)[0] + "|")),
            ("a word for a ratio", t.replace(line, line.replace("| 4 |", "| four |"))),
            ("header garbled", t.replace("| stages |", "| stage |")),
            ("table removed", "\n".join(x for x in t.splitlines() if not x.startswith("|")) + "\n"),
            ("set-up line removed", t.replace(cr.ETSPC_INTRO, ""))]


@pytest.mark.parametrize("name,text", garble_ets(), ids=[n for n, _ in garble_ets()])
def test_etspc23_garbled_or_missing_table_stops_the_check(name, text):
    assert text != open(ETS).read()
    with pytest.raises(cr.CheckError):
        cr.read_etspc23("garbled.md", text)


# ================================================================ the judgments on made-up waveforms

def square(T, n_in, ratio, first, jitter=()):
    """Samples of an output with period ratio*T (each period stretched by jitter[k] if given), its
    `first` edge ('rise' or 'fall') at each period's start, the other one in its middle."""
    t, v, now, k = [], [], 0.0, 0
    while now < n_in * T:
        p = ratio * T * (1 + (jitter[k % len(jitter)] if jitter else 0))
        for frac, level in ((0, 1.2), (0.5, 0.0)) if first == "rise" else ((0, 0.0), (0.5, 1.2)):
            t += [now + frac * p, now + frac * p + T / 100]
            v += [1.2 - level, level]
        now += p
        k += 1
    return t, v


# alternating periods 6 % apart whose mean is still N (in both orders): only the spread rejects them
@pytest.mark.parametrize("ratio,jitter,want", [(2, (), 2), (3, (), 3), (4, (), 4), (2, (-0.03, 0.03), None),
                                               (2, (0.03, -0.03), None), (2, (-0.02, 0.02), 2),
                                               (3, (0.02,), None), (5, (), None)])
def test_etspc_ratio_judgment_on_made_up_waveforms(ratio, jitter, want):
    T = 1e-10
    t, v = square(T, 60, ratio, "rise", jitter=jitter)
    assert cr.etspc_ratio(t, v, T) == want


@pytest.mark.parametrize("jitter", [(-0.03, 0.03), (0.03, -0.03)])
def test_drive_judgment_on_made_up_waveforms(jitter):
    """Segments 80/200/200 input periods: /2, /3, then periods alternating 6 % apart around 2 input
    periods (their mean within 1 %: only the spread rejects them), in both orders."""
    T = 1e-10
    t, v = [], []
    for (start, n, ratio, jit) in ((0, 80, 2, ()), (80, 200, 3, ()), (280, 200, 2, jitter)):
        tt, vv = square(T, n, ratio, "fall", jitter=jit)
        t += [start * T + x for x in tt]
        v += vv
    got = cr.judge_segments(t, v, T)
    assert got[:2] == [(2, 19), (3, 32)] and got[2][0] is None and got[2][1] >= 40, got


@pytest.mark.parametrize("old,new", [
    (", and at most half of any segment,", ""),
    ("(40 of the first segment, 100 of the others;", "(120 of each segment;"),
    (" A ratio is the mean period between the falls of the load inverter's output through VDD/2 (Q's rises), over "
     "at least 5 periods.", ""),
], ids=["no-half", "wrong-skip", "no-counting"])
def test_driving_set_up_not_stated_is_rejected(clk_meas, old, new):
    """The driving section's sentence without what decides its period counts (how much of each
    segment is left out, how a ratio is counted): a set-up row is rejected (and the time constant
    stated in that sentence goes unread), no other figure newly."""
    text = open(CLK).read()
    assert text.count(old) == 1, old
    got = rejected(judge_text("clk", text.replace(old, new), clk_meas, "clk_drive_setup.md"))
    new_rows = got - rejected(cr.judge_clkmode(CLK, clk_meas))
    # the time constant sits in the same sentence: unread with it
    assert any(r.startswith("driving set-up") for r in new_rows), new_rows
    assert all(r.startswith(("driving set-up", "time constant")) for r in new_rows), new_rows
