"""Every worst, least or greatest value that a report states, a check judges or a Liberty file
holds, chosen on unequal inputs given in both orders: each check fails when min and max (or the
choice's direction) change places. Pure Python on made-up inputs (no simulator).

Each choice has a check function of the module under test (`check_*`, taking the module), run on
the product's module by its test, and, for the choices of the deliberate test-bug patches in
tests/cases/ (worst_*.patch: a copy of the module with min and max exchanged in one choice), on
the patched copy, which the same check must reject.

The choices of sim/charlib.py (the slowest record of a table point, the largest capacitance and
pin energy, the setup/hold value) and of the Liberty check's slowest state, largest capacitance
and quiet-edge energy (tests/verify/libcheck.py) are tested in tests/test_libcheck.py; the walk
of sim/mc.py (fmax: the last passing point of the contiguous run) in tests/test_mc.py.
"""
import importlib.util
import os
import shutil
import sys

import pytest

from conftest import BUILD, PY, REPO, run

import clkmode        # (sim/ is on the path: conftest)
import divbench
import mc
import prescaler as ps
import prescaler_report
import tempmap


def by_file(name):
    """An independent check of tests/verify/ by its file (no search-path edit)."""
    spec = importlib.util.spec_from_file_location(name, os.path.join(REPO, "tests", "verify", name + ".py"))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


verify = sys.modules.get("verify") or by_file("verify")
libcheck = by_file("libcheck")

ORDERS = [1, -1]


# ---------------------------------------------------------------- sim/prescaler_report.py

def check_band_levels(m):
    """Q's lowest high level and highest low level over a band's points: the high levels 1.10,
    1.02, 1.15 V and the low levels 0.05, 0.08, 0.12 V (the extremes at different points), in both
    orders: 1.02 V and 0.12 V."""
    for order in ORDERS:
        pts = [(1.10, 0.05), (1.02, 0.08), (1.15, 0.12)][::order]
        assert m.band_levels(pts) == (1.02, 0.12), (order, m.band_levels(pts))


def check_report_both_modes(m):
    """The band where both modes divide: /2 5.2-9.7 GHz and /3 5.7-10.2 GHz (as (fmin, fmax,
    power, Band)) give 5.7-9.7 GHz with either mode first; bands that do not overlap give none."""
    a, b = (5.2e9, 9.7e9, 1e-4, None), (5.7e9, 10.2e9, 1e-4, None)
    for x2, x3 in ((a, b), (b, a)):
        assert m.both_modes(x2, x3) == (5.7e9, 9.7e9), (x2, x3, m.both_modes(x2, x3))
    for x2, x3 in (((3.0e9, 5.0e9), (6.0e9, 9.0e9)), ((6.0e9, 9.0e9), (3.0e9, 5.0e9))):
        assert m.both_modes(x2, x3) is None
    assert m.both_modes(a, None) is None and m.both_modes(None, a) is None


def test_prescaler_report_levels_are_the_lowest_high_and_highest_low():
    check_band_levels(prescaler_report)


def test_prescaler_report_both_modes_band_is_highest_fmin_to_lowest_fmax():
    check_report_both_modes(prescaler_report)


# ---------------------------------------------------------------- sim/clkmode.py

def check_largest_error(m):
    """The DC test's largest error is the largest magnitude: errors -12, +4 and -1 mV (rows as
    dc_test gives them) in both orders give 12 mV."""
    for order in ORDERS:
        rows = [("tt", 27, 0, 0.588, -0.012, 1e-5, True), ("ss", 125, 1, 0.404, 0.004, 1e-5, True),
                ("ff", -40, 0, 0.599, -0.001, 1e-5, True)][::order]
        assert abs(m.largest_error(rows) - 0.012) < 1e-15, (order, m.largest_error(rows))


def test_clkmode_largest_error_is_the_largest_magnitude():
    check_largest_error(clkmode)


# ---------------------------------------------------------------- sim/divbench.py (ratio_of, clkmode.tran)

def check_period_spread(m):
    """The spread of periods 2.0, 2.2 and 1.9 T (in both orders) is 2.2 / 1.9 - 1."""
    for order in ORDERS:
        per = [2.0, 2.2, 1.9][::order]
        assert abs(m.period_spread(per) - (2.2 / 1.9 - 1)) < 1e-12, (order, m.period_spread(per))
    assert m.period_spread([3.0, 3.0]) == 0.0


def test_period_spread_is_longest_over_shortest():
    check_period_spread(divbench)


def test_older_judgment_fails_a_spread_of_periods():
    """ratio_of (the older judgment) on rises 2.0 T apart but one 2.2 T and one 1.9 T period (in
    both orders): the mean is within 1 % of 2, the spread (16 %) is not under 5 %: no ratio; evenly
    spaced rises divide by 2."""
    T = 1e-9
    for order in ORDERS:
        per = [2.0] * 30 + [2.2, 1.9][::order] + [2.0] * 30
        rises = [ps.SETTLE * T + T * sum(per[:k]) + 0.1 * T for k in range(len(per) + 1)]
        t, v = [], []
        for r in rises:
            t += [r - 0.01 * T, r]
            v += [0.0, 1.2]
        n, spread = ps.ratio_of({"T": T, "t": t, "v": v, "vdd": 1.2})
        assert n is None and abs(spread - (2.2 / 1.9 - 1)) < 1e-9, (order, n, spread)
    even = [ps.SETTLE * T + 2 * T * k + 0.1 * T for k in range(40)]
    n, spread = ps.ratio_of({"T": T, "t": [x for r in even for x in (r - 0.01 * T, r)],
                             "v": [0.0, 1.2] * len(even), "vdd": 1.2})
    assert n == 2 and spread < 1e-9, (n, spread)


# ---------------------------------------------------------------- sim/prescaler.py

def check_longest_run(m):
    """The band among passing runs is the longest, the lowest of equally long ones: runs of 3, 7
    and 5 points in both orders give the 7; two of 4 give the lower."""
    for order in ORDERS:
        assert m.longest_run([(0, 3), (5, 12), (14, 19)][::order]) == (5, 12), order
        assert m.longest_run([(2, 6), (10, 14)][::order]) == (2, 6), order


def test_band_is_the_longest_passing_run():
    check_longest_run(ps)


@pytest.mark.parametrize("order", ORDERS)
def test_bands_take_the_longest_run_and_keep_the_other_as_island(order):
    """bands() on made-up points: passing 1.50-2.00 GHz and 2.50-3.60 GHz (the longer), or the
    longer below (order -1: 1.50-2.60 and 3.10-3.60 GHz): the band is the longer run, the other an
    island, fmin below fmax."""
    runs = [(1.5e9, 2.0e9), (2.5e9, 3.6e9)] if order == 1 else [(1.5e9, 2.6e9), (3.1e9, 3.6e9)]
    longer, shorter = (runs[1], runs[0]) if order == 1 else (runs[0], runs[1])

    def run_batch(pts):
        return {(k, f): any(a - 1 <= f <= b + 1 for a, b in runs) for k, f in pts}
    out, _ = ps.bands(["k"], run_batch, 1e9, 4e9, criteria=("x",), ok=lambda r, c: r)
    b = out[("k", "x")]
    assert tuple(b) == longer and b[0] < b[1] and b.islands == [shorter], (b, b.islands)


def check_q_levels(m):
    """Q over five counted cycles whose high levels are 1.20, 1.00, 1.15, 1.18, 1.19 V and low
    levels 0.02, 0.05, 0.21, 0.00, 0.03 V (and the same in reverse order): the lowest high level is
    1.00 V, the highest low level 0.21 V."""
    T, vdd = 1.0, 1.2
    for order in ORDERS:
        his = [1.20, 1.00, 1.15, 1.18, 1.19][::order]
        los = [0.02, 0.05, 0.21, 0.00, 0.03][::order]
        t, q = [], []
        k = 0
        for c in range(len(his) + 1):     # one more rise ends the last counted cycle
            hi, lo = (his[c], los[c]) if c < len(his) else (1.2, 0.0)
            for j in range(20):          # 2 T per cycle, 10 points per T: low, then high
                t.append(k * 0.1)
                q.append((0.0 if c == 0 else lo) if j < 10 else hi)
                k += 1
        # the cycle from the k-th rise to the next holds the k-th high and the (k+1)-th low
        got = m.q_levels(t, q, T, vdd, 0)
        want_lo = max(los[1:] + [0.0])
        assert got == (min(his), want_lo), (order, got, min(his), want_lo)


def test_q_levels_are_the_lowest_high_and_highest_low():
    check_q_levels(ps)


def test_smallest_amplitude_is_the_least_passing():
    """min_amplitude's bisection on a made-up divider that divides at 0.1 V and above (and at 0.5 V
    and above): the answer passes and lies within one bisection step above the threshold."""
    step = (0.6 - 0.02) / 2 ** 6
    saved = ps.divides
    try:
        for thr in (0.1, 0.5):
            ps.divides = lambda net, sub, f, off, want, amp=0.6, **kw: (amp >= thr, 0.0)
            a = ps.min_amplitude("n", "s", 1e9, 0.6, 2)
            assert thr <= a <= thr + step, (thr, a)
        ps.divides = lambda net, sub, f, off, want, amp=0.6, **kw: (False, 0.0)
        assert ps.min_amplitude("n", "s", 1e9, 0.6, 2) is None
        ps.divides = lambda net, sub, f, off, want, amp=0.6, **kw: (True, 0.0)
        assert ps.min_amplitude("n", "s", 1e9, 0.6, 2) == 0.02
    finally:
        ps.divides = saved


@pytest.mark.parametrize("order", ORDERS)
def test_model_start_state_is_the_one_that_matches(order, monkeypatch):
    """compare_edges takes the model's start state whose first edges match the cell's: of three
    start states with 0, 2 and 5 mismatches in the head (the matching one first, then last), the
    matching one, so no mismatch is reported."""
    cell = [21, 23, 26, 28, 30, 33]
    states = [cell, [22, 23, 26, 28, 30, 33], [22, 24, 27, 28, 30, 33]][::order]
    monkeypatch.setattr(ps, "cell_rise_cycles", lambda sim: cell)
    monkeypatch.setattr(ps, "model_bits", lambda modes, s0, workdir, model: s0)
    monkeypatch.setattr(ps, "model_rise_cycles", lambda s0: states[s0])
    bad, n, c, mdl = ps.compare_edges({}, [0] * 40, 20, "unused", ("tb", "src", 3, None))
    assert bad == [] and mdl == cell and n == 19, (bad, mdl)


# ---------------------------------------------------------------- sim/tempmap.py

def tm_res(bands):
    """tempmap results {(c, 27, v, ratio): (fmin, fmax, ...)} from {(c, v): ((/2 GHz), (/3 GHz))}."""
    res = {}
    for (c, v), (b2, b3) in bands.items():
        for r, b in ((2, b2), (3, b3)):
            res[(c, 27, v, r)] = (b[0] * 1e9, b[1] * 1e9, 1e-4, -1e-9, False, False, {})
    return res


def check_widest_bias(m):
    """Each corner takes the bias of its widest both-modes band: at VBN -0.3 / 0 / +0.3 V bands of
    width ratio 1.2, 1.9 and 1.5 give 0 V with the biases in either order; two equally wide bands
    (at +0.15 and -0.3 V) give the smaller |VBN|."""
    res = tm_res({("tt", -0.3): ((5.0, 6.0), (5.0, 6.0)), ("tt", 0.0): ((5.0, 9.5), (5.0, 9.5)),
                  ("tt", 0.3): ((6.0, 9.0), (6.0, 9.0)), ("tt", 0.15): ((4.0, 6.0), (4.0, 6.0)),
                  ("ss", -0.3): ((3.0, 4.5), (3.0, 4.5)), ("ss", 0.15): ((4.0, 6.0), (4.0, 6.0))})
    for order in ORDERS:
        assert m.widest_bias(res, "tt", 27, [-0.3, 0.0, 0.3][::order]) == 0.0, order
        assert m.widest_bias(res, "ss", 27, [-0.3, 0.15][::order]) == 0.15, order


def test_tempmap_bias_is_the_widest_band():
    check_widest_bias(tempmap)


def test_tempmap_both_modes_and_intersection_are_highest_bottom_to_lowest_top():
    for order in ORDERS:
        b2, b3 = ((5.2, 9.7), (5.7, 10.2))[::order]
        res = tm_res({("tt", 0.0): (b2, b3)})
        assert tempmap.both_modes(res, "tt", 27, 0.0) == (5.7e9, 9.7e9), order
        assert tempmap.intersect([(5.2e9, 9.7e9), (5.7e9, 10.2e9), (5.5e9, 9.9e9)][::order]) == (5.7e9, 9.7e9)
        assert tempmap.intersect([(5.2e9, 5.6e9), (5.7e9, 10.2e9)][::order]) is None


# ---------------------------------------------------------------- sim/mc.py

def mc_row(fm):
    """A die row {fmax: {(ratio, vbn): (Hz, top) or None}} from {(ratio, vbn): GHz or None}."""
    return {"fmax": {k: (None if g is None else (g * 1e9, False)) for k, g in fm.items()}}


def check_mc_choices(m):
    """The report's statistics of sim/mc.py, each in both orders: the min and max columns, the
    slowest die (and the slowest tenth), the 5th percentile, the best bias per mode (the highest
    fmax; the smaller |VBN| on a tie), one bias for both modes (maximizing the lower of the two)."""
    for order in ORDERS:
        xs = [9.2, 8.1, 10.4, 9.9, 8.7, 11.0, 9.4, 10.1, 8.9, 9.6, 10.7][::order]
        assert m.low_high(xs) == (8.1, 11.0), order
        assert m.slowest(xs) == 8.1, order
        assert m.slowest([(9.2, 9.9, 1), (8.1, 8.3, 2), (10.4, 10.0, 3)][::order]) == (8.1, 8.3, 2), order
        assert m.slowest_tenth([(x, x + 0.5, i) for i, x in enumerate(xs)])[0][0] == 8.1, order
        assert [x for x, _, _ in m.slowest_tenth([(x, 0.0, i) for i, x in enumerate(xs * 2)])] == [8.1, 8.1], order
        # 5th percentile of 1..21: 2.0 (the 95th would be 20.0)
        assert abs(m.quantile(list(range(1, 22))[::order], 0.05) - 2.0) < 1e-12, order
        vb = [-0.3, 0.0, 0.15, 0.3][::order]
        row = mc_row({(2, -0.3): 9.0, (2, 0.0): 10.5, (2, 0.15): 10.2, (2, 0.3): None,
                      (3, -0.3): 8.0, (3, 0.0): 9.1, (3, 0.15): 9.9, (3, 0.3): 9.9})
        assert m.best_bias(row, 2, vb) == (0.0, 10.5), order
        assert m.best_bias(row, 3, vb) == (0.15, 9.9), order        # a tie: the smaller |VBN|
        assert m.both_modes(row, 0.0) == 9.1 and m.both_modes(row, -0.3) == 8.0
        assert m.best_common(row, vb) == (0.15, 9.9), order       # min(10.2, 9.9) beats min(10.5, 9.1)


def test_mc_statistics_take_the_stated_extreme():
    check_mc_choices(mc)


# ---------------------------------------------------------------- tests/verify/verify.py

def test_verify_levels_are_the_lowest_high_and_highest_low():
    """verify.levels over three periods with highs 1.1, 1.0, 1.2 V and lows 0.1, 0.0, 0.2 V (the
    extremes in different periods), in both orders: 1.0 V and 0.2 V."""
    for order in ORDERS:
        his, los = [1.1, 1.0, 1.2][::order], [0.1, 0.0, 0.2][::order]
        t, v = [], []
        for k, (h, lo) in enumerate(zip(his, los)):
            t += [k + 0.1, k + 0.3, k + 0.6, k + 0.8]
            v += [lo, h, h, lo]
        got = verify.levels(t, v, [0.0, 1.0, 2.0, 3.0])
        assert got == (1.0, 0.2), (order, got)


@pytest.mark.parametrize("order", ORDERS)
def test_verify_measured_level_over_a_band(order):
    """measured_level over a band's five grid points: highs 1.15, 1.05, 1.18, 1.12, 1.17 V and lows
    0.02, 0.09, 0.01, 0.05, 0.03 V, and the same reversed along the band: the lowest high, 1.05 V,
    and the highest low, 0.09 V, each at its own point."""
    band = verify.Band("jb_prescaler23 (extracted)", "pex", ("inv", "chain"), "tt", 27.0, 1.2, 2, 0.6, 2.0, 2.2,
                       False, False)
    lv = verify.Levels(band, 1.05, 0.88, 0.09, 0.08)
    grid = verify.grid_of(band)
    his, los = [1.15, 1.05, 1.18, 1.12, 1.17][::order], [0.02, 0.09, 0.01, 0.05, 0.03][::order]
    res = {verify.spec_at(band, f): verify.Point([2.0] * 40, [2.0] * 40, 1e-4, (h, lo))
           for f, h, lo in zip(grid, his, los)}
    assert verify.measured_level(lv, "hi", res) == (1.05, grid[his.index(1.05)])
    assert verify.measured_level(lv, "lo", res) == (0.09, grid[los.index(0.09)])


# ---------------------------------------------------------------- tests/verify/libcheck.py

def check_table_limits(m):
    """max_transition and max_capacitance are the largest index of a table (given in either order)."""
    for order in ORDERS:
        i1, i2 = [0.01, 0.05, 0.2, 0.7][::order], [0.001, 0.004, 0.02][::order]
        assert m.table_limits(i1, i2) == (0.7, 0.02), order


def test_libcheck_limits_are_the_largest_index():
    check_table_limits(libcheck)


# ---------------------------------------------------------------- klayout/xor_kit.py, klayout/abutment.py
# (KLayout Python: run by $PYTHON_EXE, the modules loaded by their files)
KL_CHECK = r"""
import importlib.util, sys
import klayout.db as db


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    m = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(m)
    return m


xk, ab = load(sys.argv[1], "xor_kit_under_test"), load(sys.argv[2], "abutment_under_test")


def cell(place, bbox, activ):
    regions = {name: db.Region() for name, _, _ in xk.LAYERS}
    regions["Activ"] = db.Region(db.Box(*activ))
    return type("C", (), dict(place=db.Box(*place), bbox=db.Box(*bbox), regions=regions))


# the smallest XOR of several kit cells (or alignments), given in both orders
for order in (1, -1):
    r = [(5000, "kit_a", {}), (0, "kit_b", {}), (7000, "kit_c", {})][::order]
    assert xk.smallest(r)[:2] == (0, "kit_b"), order
    assert xk.smallest([(3, "x"), (2, "y")][::order])[:2] == (2, "y"), order
assert xk.smallest([]) is None
# a kit cell equal to ours at the placement corner only, then at the bounding-box corner only (the
# two alignments come in the other order): the XOR is empty either way, so the pair is equal
ours = cell((0, 0, 1000, 1000), (-100, 0, 1000, 1000), (100, 100, 300, 300))
for kit_activ in ((100, 100, 300, 300), (200, 100, 400, 300)):
    tot, per = xk.xor_area(ours, cell((0, 0, 1000, 1000), (0, 0, 1000, 1000), kit_activ))
    assert tot == 0, (kit_activ, tot, per)
# the nearest shape to each side, of shapes given in both orders; a layer too close on one side only
bnd = db.Box(0, 0, 2000, 1000)
for order in (1, -1):
    boxes = [db.Box(300, 0, 500, 10), db.Box(120, 0, 900, 10), db.Box(700, 0, 1850, 10)][::order]
    assert ab.nearest(bnd, boxes) == (120, 150), order
    for s in ({"Metal1": (40, 400)}, {"Metal1": (400, 40)}):
        assert ab.too_close(s, {"Metal1": 90}) == ["Metal1"], s
    assert ab.too_close({"Metal1": (90, 400), "Activ": (200, 100)}, {"Metal1": 90, "Activ": 100}) == []
print("kl-checks ok")
"""


def kl_check(xor_kit=None, abutment=None):
    return run([PY, "-c", KL_CHECK, xor_kit or os.path.join(REPO, "klayout", "xor_kit.py"),
                abutment or os.path.join(REPO, "klayout", "abutment.py")], cwd=os.path.join(REPO, "klayout"))


def test_xor_smallest_and_abutment_nearest_side():
    """klayout/xor_kit.py: the smallest XOR over kit cells and over the two alignments (a pair equal
    at either alignment is equal); klayout/abutment.py sides: the nearest shape to each side and a
    layer too close on its nearer side, each in both orders."""
    p = kl_check()
    assert p.returncode == 0 and "kl-checks ok" in p.stdout, p.stdout + p.stderr


# ---------------------------------------------------------------- deliberate test bugs
# (patch in tests/cases/, module under sim/ or tests/verify/, the checks that must reject the copy)
PATCHES = [
    ("worst_prescaler_report_levels.patch", "sim/prescaler_report.py", [check_band_levels]),
    ("worst_prescaler_report_both_modes.patch", "sim/prescaler_report.py", [check_report_both_modes]),
    ("worst_clkmode_error.patch", "sim/clkmode.py", [check_largest_error]),
    ("worst_prescaler_shortest_run.patch", "sim/prescaler.py", [check_longest_run]),
    ("worst_tempmap_bias.patch", "sim/tempmap.py", [check_widest_bias]),
    ("worst_mc_fastest.patch", "sim/mc.py", [check_mc_choices]),
]


def load_copy(path, name):
    """The module of file `path` under `name`, the search path as it was before (its own folder,
    which a module of sim/ puts first, taken off again)."""
    saved = list(sys.path)
    try:
        spec = importlib.util.spec_from_file_location(name, path)
        mod = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(mod)
    finally:
        sys.path[:] = saved
    return mod


def test_xor_largest_copy_is_rejected():
    """A copy of klayout/xor_kit.py with the deliberate test bug of tests/cases/worst_xor_largest.patch
    (the largest XOR taken) fails the KLayout checks above."""
    work = os.path.join(BUILD, "worst", "xor")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(os.path.join(work, "klayout"))
    shutil.copy(os.path.join(REPO, "klayout", "xor_kit.py"), os.path.join(work, "klayout"))
    p = run(["patch", "-p1", "-d", work, "-i", os.path.join(REPO, "tests", "cases", "worst_xor_largest.patch")])
    assert p.returncode == 0, p.stdout + p.stderr
    p = kl_check(xor_kit=os.path.join(work, "klayout", "xor_kit.py"))
    assert p.returncode != 0 and "AssertionError" in p.stderr and "kl-checks ok" not in p.stdout, p.stdout + p.stderr


@pytest.mark.parametrize("patch,rel,checks", PATCHES, ids=[p[0] for p in PATCHES])
def test_min_max_exchanged_copy_is_rejected(patch, rel, checks):
    """A copy of the module with the deliberate test bug of `patch` applied (min and max exchanged
    in one choice) fails each of the checks that pass on the product's module."""
    work = os.path.join(BUILD, "worst", patch)
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(os.path.join(work, os.path.dirname(rel)))
    shutil.copy(os.path.join(REPO, rel), os.path.join(work, rel))
    p = run(["patch", "-p1", "-d", work, "-i", os.path.join(REPO, "tests", "cases", patch)])
    assert p.returncode == 0, p.stdout + p.stderr
    assert open(os.path.join(work, rel)).read() != open(os.path.join(REPO, rel)).read()
    good = load_copy(os.path.join(REPO, rel), "worst_good_" + patch.replace(".", "_"))
    bad = load_copy(os.path.join(work, rel), "worst_bad_" + patch.replace(".", "_"))
    for check in checks:
        check(good)
        with pytest.raises(AssertionError):
            check(bad)
