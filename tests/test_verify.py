"""The figures reports/prescaler23.md claims for jb_prescaler23, re-measured by the independent
suite of tests/verify/ (its own decks and judgment, nothing from sim/): the bands of both modes of
the extracted cell at TT 1.20 V 27 C and SS 1.08 V 125 C under both loads the report names for its
bands (one kit sg13g2_inv_1 on Q; the next jb_prescaler23 of a chain clocked by Q), each on a fixed
seeded sample (its edges, one 0.05 GHz step beyond each, verify.SAMPLE seeded points inside), its
supply power at 8 GHz /2 TT, and the levels of Q over every point of one band (the judgment
sub-table's band with the fewest points). Damaged copies just past each limit must be rejected
(band edges one step outward and inward, power 3.1 % off, levels 0.031 V off), copies just inside
accepted. The README's table 'Guaranteed division range per temperature': its first row whose "with
that bias" band is not 'none' (a README without one fails test_readme_has_a_band_to_check), sampled
the same way with both modes at TT and SS at that row's temperature and biases under both loads, and
its edges moved one step each way (34 to 48 ngspice runs, README_RUNS). The judgment and the reading
of the report and of the README are checked on made-up waveforms, points and text. `make verify`
checks every claim the suite reads, every grid point inside every band, the README's table too.
The tests that simulate have 'measured' in their names (-k "not measured" leaves them out)."""
import dataclasses
import math
import os
import subprocess
import sys

import pytest

import unmet
from conftest import BUILD, REPO

sys.path.insert(0, os.path.join(REPO, "tests", "verify"))
import verify  # noqa: E402

REPORT = os.path.join(REPO, "reports", "prescaler23.md")
BANDS = [("tt", 2), ("tt", 3), ("ss", 2), ("ss", 3)]   # (corner, ratio) of the extracted cell's rows
DAMAGED = ("tt", 2)                                   # the band whose edges are moved
POWER = ("tt", 8.0, 2)                                # (corner, GHz, ratio) of the power figure
BOTH = ("inv", "chain")


def ci_claims():
    """The CI subset of the report's claims: {(corner, n): Band}, {(corner, GHz, n): Power}, and the
    level claim of the judgment sub-table whose band has the fewest grid points (None without one)."""
    claims = verify.read_claims(REPORT)
    bands = [b for b in claims.bands if b.bench == "pex"]
    powers = [c for c in claims.powers if c.bench == "pex"]
    by_band = {(b.corner, b.n): b for b in bands}
    by_power = {(c.corner, c.ghz, c.n): c for c in powers}
    assert len(by_band) == len(bands) and len(by_power) == len(powers), "one row per corner and mode"
    levels = [lv for lv in claims.levels if lv.band.bench == "pex"]
    level = min(levels, key=lambda lv: (len(verify.grid_of(lv.band)), lv.band.name())) if levels else None
    return claims, by_band, by_power, level


@pytest.fixture(scope="module")
def measured(pex):
    """Every point the CI checks need, simulated once ({Spec: Point}), with the claims."""
    net, sub = pex
    claims, bands, powers, level = ci_claims()
    specs = [s for k in BANDS if k in bands for s in verify.band_specs(bands[k], verify.SAMPLE)]
    if DAMAGED in bands:
        specs += verify.damage_specs(bands[DAMAGED])
    if POWER in powers:
        specs.append(verify.spec_at(powers[POWER], POWER[1]))
    if level is not None:
        specs += verify.level_specs(level)
    res = verify.run_points(specs, os.path.join(BUILD, "verify"), {"pex": (net, sub)}, claims.load,
                            verify.default_jobs())
    return bands, powers, level, res


def test_report_holds_the_ci_claims():
    """The report names both loads for its bands, labels its corners with their supply, and has a
    row for each band and power checked and a level claim of the judgment sub-table."""
    claims, bands, powers, level = ci_claims()
    assert claims.chain, "reports/prescaler23.md does not name the chain load for its bands"
    missing = [f"{c.upper()} /{n} band" for c, n in BANDS if (c, n) not in bands]
    missing += [] if POWER in powers else [f"{POWER[0].upper()} {POWER[1]:g} GHz /{POWER[2]} power"]
    missing += [] if level else [f"levels of Q in the table '{verify.JUDGMENT}'"]
    assert not missing, f"reports/prescaler23.md: no row for {', '.join(missing)} of jb_prescaler23 (extracted)"
    assert all(bands[k].loads == BOTH for k in BANDS), {k: bands[k].loads for k in BANDS}
    supplies = {(b.corner, b.temp, b.vdd) for b in bands.values()}
    assert {("tt", 27.0, 1.2), ("ss", 125.0, 1.08)} <= supplies, supplies


@pytest.mark.parametrize("corner,n", BANDS)
def test_measured_band_claim_holds_under_both_loads(measured, corner, n):
    """The band's edges, one step beyond each and verify.SAMPLE seeded points inside."""
    bands, _, _, res = measured
    assert (corner, n) in bands, f"no {corner.upper()} /{n} band in reports/prescaler23.md"
    assert bands[(corner, n)].loads == BOTH, bands[(corner, n)].name()
    v = verify.check_band(bands[(corner, n)], res, verify.SAMPLE)
    assert v.ok, v.message


def test_measured_power_claim_holds(measured):
    _, powers, _, res = measured
    assert POWER in powers, "no 8 GHz /2 TT power in reports/prescaler23.md"
    v = verify.check_power(powers[POWER], res)
    assert v.ok, v.message


@pytest.mark.parametrize("edge,shift,expect", verify.BAND_DAMAGE,
                         ids=[f"{e}{s:+.2f}" for e, s, _ in verify.BAND_DAMAGE])
def test_measured_damaged_band_claim_is_rejected(measured, edge, shift, expect):
    """The TT /2 band (both loads) with one edge moved one 0.05 GHz step: the point that sees the
    move rejects it (outward: the moved edge does not divide; inward: the old edge divides)."""
    bands, _, _, res = measured
    b = bands.get(DAMAGED)
    assert b is not None and not b.bottom and not b.top, "the TT /2 band with both edges claimed"
    v = verify.check_damaged_band(b, edge, shift, expect, res)
    assert v.ok, v.message


@pytest.mark.parametrize("factor,must_hold", verify.POWER_DAMAGE)
def test_measured_power_claim_tolerance_at_each_side(measured, factor, must_hold):
    """The 8 GHz /2 TT power claimed at `factor` x its own measurement (one simulation)."""
    _, powers, _, res = measured
    assert POWER in powers, "no 8 GHz /2 TT power in reports/prescaler23.md"
    v = verify.check_damaged_power(powers[POWER], factor, must_hold, res)
    assert v.ok, v.message


@pytest.mark.parametrize("which", ["hi", "lo"])
def test_measured_level_claim_holds(measured, which):
    """Q's lowest high level / highest low level over every grid point of the band (inverter load)."""
    _, _, level, res = measured
    assert level is not None, f"no levels of Q in the table '{verify.JUDGMENT}'"
    v = verify.check_level(level, which, res)
    assert v.ok, v.message


@pytest.mark.parametrize("which", ["hi", "lo"])
@pytest.mark.parametrize("kind,shift,must_hold", verify.LEVEL_DAMAGE,
                         ids=[f"{k}{s:+.3f}" for k, s, _ in verify.LEVEL_DAMAGE])
def test_measured_level_claim_tolerance_at_each_side(measured, which, kind, shift, must_hold):
    """The level claimed at its own measurement moved by `shift` (volts, or the fraction of VDD):
    0.031 V (0.011) off rejected, 0.029 V (0.009) off accepted, on each side."""
    _, _, level, res = measured
    assert level is not None, f"no levels of Q in the table '{verify.JUDGMENT}'"
    v = verify.check_damaged_level(level, which, kind, shift, must_hold, res)
    assert v.ok, v.message


# ---------------------------------------------------------------- the judgment, without ngspice

def wave(levels, T=1.0, per=20):
    """A made-up waveform: one linear segment per half input period between the given levels."""
    t, v = [], []
    for k, (a, b) in enumerate(zip(levels, levels[1:])):
        for i in range(per):
            t.append((k + i / per) * T / 2)
            v.append(a + (b - a) * i / per)
    return t, v


@pytest.mark.parametrize("vdd", [1.2, 1.08])
def test_hysteresis_ignores_a_level_in_between(vdd):
    """Q that falls only to a level between 0.25 and 0.75 VDD (here 0.27 VDD, which the older
    0.3 VDD would have counted as low, and 0.5 VDD) makes no transition."""
    lo, hi = verify.LOW * vdd, verify.HIGH * vdd
    for dip in (0.27 * vdd, 0.5 * vdd):
        t, v = wave([0.0, vdd, dip, vdd, 0.0, vdd, 0.0])
        r = verify.rises_with_hysteresis(t, v, lo, hi)
        assert len(r) == 2 and math.isclose(r[1] - r[0], 2.0, rel_tol=1e-9), (dip, r)
    t, v = wave([0.0, vdd, 0.24 * vdd, vdd, 0.0, vdd, 0.0])
    assert len(verify.rises_with_hysteresis(t, v, lo, hi)) == 3
    # a rise that stops at 0.74 VDD is no transition either
    t, v = wave([0.0, 0.74 * vdd, 0.0, vdd, 0.0])
    assert len(verify.rises_with_hysteresis(t, v, lo, hi)) == 1


def test_count_and_tolerance():
    """60 periods after the settling: every one within 1 % of N (exactly 1 % passes, 0.01 % past
    fails, on each side), and the count is exact."""
    T = 1.0
    per, e = verify.counted_periods([k + 0.5 for k in range(300)], T)
    assert (e[0], e[-1], len(per)) == (100.5, 160.5, 60), (e[0], e[-1], len(per))
    edges = [verify.SETTLE * T + 0.5 + 2 * k for k in range(verify.COUNT + 5)]
    per, e = verify.counted_periods([0.3, 1.1] + edges, T)
    assert len(per) == verify.COUNT and e[0] == edges[0] and verify.judge(per, 2)
    assert not verify.judge(per[:-1], 2) and not verify.judge(per, 3)
    for n in (2, 3):
        good = [float(n)] * (verify.COUNT - 1)
        assert verify.judge(good + [n * 1.01], n) and verify.judge(good + [n * 0.99], n)
        assert not verify.judge(good + [n * 1.0101], n) and not verify.judge(good + [n * 0.9899], n)
        assert verify.judge(good + [n * 1.0099], n) and not verify.judge(good + [n * 1.05], n)


def divider_waves(vdd, n=2, periods=300, per=20, q_top=None, q_bottom=None, y_top=None, y_bottom=None):
    """Made-up waveforms of a divide-by-n at 1 GHz (T = 1 ns), `per` time points per input period,
    each level change within one time point: Q high for one input period, low for n - 1, the
    inverter's output its complement, a constant 100 uA drawn from VDD. q_top, q_bottom, y_top,
    y_bottom: {output period index: level} where Q's high or low, y's high or low stop short."""
    q_top, q_bottom, y_top, y_bottom = q_top or {}, q_bottom or {}, y_top or {}, y_bottom or {}
    qs, ys = [], []
    for k in range(periods // n):
        for j in range(n):
            qs.append(q_top.get(k, vdd) if j == 0 else q_bottom.get(k, 0.0))
            ys.append(y_bottom.get(k, 0.0) if j == 0 else y_top.get(k, vdd))
    t, vq, vy = [], [], []
    for i in range(len(qs) - 1):
        for s in range(per):
            t.append((i + s / per) * 1e-9)
            vq.append(qs[i] + (qs[i + 1] - qs[i]) * min(1, s))
            vy.append(ys[i] + (ys[i + 1] - ys[i]) * min(1, s))
    return t, vq, vy, [-1e-4] * len(t)


def spec(vdd, n=2):
    return verify.Spec("pex", "inv", "tt", 27.0, vdd, 0.6, 1.0, n)


@pytest.mark.parametrize("vdd", [1.2, 1.08])
def test_inverter_output_must_swing_in_every_period(vdd):
    """Through the load: the inverter's output counted from above 0.9 VDD to below 0.1 VDD. A
    full swing divides; one period whose output stops at 0.89 VDD (or falls only to 0.11 VDD)
    loses a fall, so that period lasts 2 N and the point fails; 0.91 and 0.09 VDD pass."""
    k = 70      # an output period inside the counted 60 (after 100 input periods: 50 of /2)
    p = verify.measure(*divider_waves(vdd), spec(vdd))
    assert p.divides(2) and len(p.load) == verify.COUNT, p.describe()
    assert all(math.isclose(x, 2.0, rel_tol=1e-9) for x in p.q + p.load), p.describe()
    assert math.isclose(p.power, vdd * 1e-4, rel_tol=1e-9)
    assert p.levels == (vdd, 0.0)
    for kw, short in (("y_top", 0.89), ("y_bottom", 0.11)):
        p = verify.measure(*divider_waves(vdd, **{kw: {k: short * vdd}}), spec(vdd))
        assert not p.divides(2) and math.isclose(max(p.load), 4.0) and verify.judge(p.q, 2), (kw, p.describe())
    for kw, near in (("y_top", 0.91), ("y_bottom", 0.09)):
        p = verify.measure(*divider_waves(vdd, **{kw: {k: near * vdd}}), spec(vdd))
        assert p.divides(2), (kw, p.describe())


@pytest.mark.parametrize("vdd", [1.2, 1.08])
def test_q_hysteresis_at_its_limits(vdd):
    """Through measure(): Q whose high stops at 0.749 VDD in one counted output period (or whose low
    stops at 0.251 VDD) makes no transition there, so that period lasts 2 N and the point fails;
    0.751 and 0.249 VDD are transitions. The count is 60 periods after 100 input periods."""
    k = 70
    p = verify.measure(*divider_waves(vdd), spec(vdd))
    assert len(p.q) == 60 and len(p.load) == 60 and p.divides(2), p.describe()
    for kw, short in (("q_top", 0.749), ("q_bottom", 0.251)):
        p = verify.measure(*divider_waves(vdd, **{kw: {k: short * vdd}}), spec(vdd))
        assert not p.divides(2) and math.isclose(max(p.q), 4.0), (kw, p.describe())
    for kw, near in (("q_top", 0.751), ("q_bottom", 0.249)):
        p = verify.measure(*divider_waves(vdd, **{kw: {k: near * vdd}}), spec(vdd))
        assert p.divides(2), (kw, p.describe())
    # Q's k-th rise at 2k - 1 + 0.04 T: the counted rises are k = 51 to 111 (the first 61 after 100
    # input periods); one missing at k = 52..111 breaks a counted period, one missing at k <= 51
    # (the count then starts one rise later) or at k = 112 changes nothing
    for k, counted in ((50, False), (51, False), (52, True), (111, True), (112, False)):
        p = verify.measure(*divider_waves(vdd, q_top={k: 0.5 * vdd}), spec(vdd))
        assert p.divides(2) != counted, (k, p.describe())


def test_deck_takes_the_supply_of_the_label_and_the_clock_as_stated(tmp_path):
    """VDD of the bench = the corner's supply (VNW on the same net), the clock a sine of amplitude
    0.6 V at the stated offset whatever the supply; the time step one 50th of an input period and
    the run long enough for 100 + 62 N input periods."""
    net = tmp_path / "cell.spice"
    net.write_text(".subckt cell SUB VDD VSS CK Q VBN VNW\n.ends\n")
    s = verify.Spec("pex", "inv", "ss", 125.0, 1.08, 0.35, 5.0, 3)
    d = verify.deck(s, {"pex": (str(net), "cell")}, (0.0, "y"))
    assert "VDD vdd 0 1.0800" in d and "VCK ck 0 SIN(0.3500 0.6 5g)" in d and ".temp 125" in d, d
    assert "XDUT 0 vdd 0 ck q vbn vdd cell" in d and "mos_ss" in d, d
    assert ".tran 4.000000e-12 5.720000e-08 0 4.000000e-12" in d, d
    c = verify.deck(dataclasses.replace(s, load="chain", vdd=1.32, corner="ff"), {"pex": (str(net), "cell")}, (0.0, "y"))
    assert "VDD vdd 0 1.3200" in c and "VDD2 vdd2 0 1.3200" in c and "XNEXT 0 vdd2 0 q q2 vbn vdd2 cell" in c, c
    k = verify.deck(verify.Spec("kit_div2", "inv", "tt", 27.0, 1.2, 0.6, 2.0, 2), {}, (0.0, "y"))
    assert "VDD vdd 0 1.2000" in k and "SIN(0.6000 0.6 2g)" in k, k


def test_levels_of_q_are_the_lowest_high_and_highest_low():
    """Q's high level in one counted period stops at 1.0 V: the point's high level is 1.0 V (a
    period before the counting does not count); its low level is the highest minimum, 0.0 V."""
    p = verify.measure(*divider_waves(1.2, q_top={70: 1.0, 10: 0.95}), spec(1.2))
    assert p.divides(2) and math.isclose(p.levels[0], 1.0) and p.levels[1] == 0.0, p.levels
    assert verify.levels([0.0, 1.0], [0.5, 0.6], [0.2]) is None


def test_power_tolerance_at_its_limits():
    """A power claimed 3 % off the measured one holds, 3.01 % off does not, on each side; a point
    that does not divide has no power to compare."""
    c = verify.Power("jb_prescaler23", "pex", "tt", 27.0, 1.2, 8.0, 0.6, 2, 100.0)
    s = verify.spec_at(c, 8.0)
    res = {s: verify.Point([2.0] * 60, [2.0] * 60, 100e-6, (1.1, 0.1))}
    for uw, holds in ((103.0, True), (97.0, True), (103.01, False), (96.99, False)):
        assert verify.check_power(dataclasses.replace(c, uw=uw), res).ok == holds, uw
    res = {s: verify.Point([2.0] * 59, [2.0] * 60, 100e-6, (1.1, 0.1))}
    v = verify.check_power(c, res)
    assert not v.ok and "not /2" in v.message, v.message


def test_mean_between_is_exact_for_a_linear_current():
    t = [0.0, 1.0, 2.0, 3.0]
    assert math.isclose(verify.mean_between(t, [0.0, 1.0, 2.0, 3.0], 0.5, 2.5), 1.5)


# ---------------------------------------------------------------- a band under two loads, on made-up points

def made_up(b, divides, sample=None, levels=(1.1, 0.1)):
    """{Spec: Point} for every point of band b (with `sample`: its sample) and of its damaged
    copies: divides(GHz, load) says whether it divides by N."""
    good = [float(b.n)] * verify.COUNT
    specs = verify.band_specs(b, sample) + verify.damage_specs(b) + verify.band_specs(b)
    return {s: verify.Point(good if divides(s.ghz, s.load) else good[:-1], None, 1e-4, levels) for s in specs}


BAND = verify.Band("jb_prescaler23 (extracted)", "pex", BOTH, "tt", 27.0, 1.2, 2, 0.6, 2.0, 10.0, False, False)


def inside(f, lo=2.0, hi=10.0):
    return lo - 1e-9 <= f <= hi + 1e-9


def test_band_every_point_on_the_grid():
    """`check` simulates every 0.05 GHz point of the band and one step beyond each edge."""
    pts = verify.band_points(BAND)
    assert [r for r, _, _ in pts][:2] == ["fmin - 0.05", "fmin"] and [r for r, _, _ in pts][-2:] == ["fmax", "fmax + 0.05"]
    fs = [f for _, f, _ in pts]
    assert len(fs) == 161 + 2 and all(math.isclose(b - a, 0.05) for a, b in zip(fs, fs[1:])), fs[:5]
    assert math.isclose(fs[0], 1.95) and math.isclose(fs[-1], 10.05)


def test_band_outside_points_fail_under_at_least_one_load():
    """Outside the band the cell may still divide under one load; inside it must under both,
    at every grid point."""
    v = verify.check_band(BAND, made_up(BAND, lambda f, load: inside(f) or load == "inv"))
    assert v.ok, v.message
    v = verify.check_band(BAND, made_up(BAND, lambda f, load: inside(f) or f < 2.0))
    assert not v.ok and v.failed == ("fmin - 0.05",), v.message
    v = verify.check_band(BAND, made_up(BAND, lambda f, load: inside(f) and not (f == 10.0 and load == "chain")))
    assert not v.ok and v.failed == ("fmax",) and "chain load" in v.message, v.message
    # a hole of one grid point inside, under one load
    v = verify.check_band(BAND, made_up(BAND, lambda f, load: inside(f) and not (abs(f - 6.35) < 1e-6 and load == "inv")))
    assert not v.ok and v.failed == ("inside 6.35",) and "inverter load" in v.message, v.message
    one = verify.Band("jb_prescaler23 (extracted)", "pex", ("chain",), "tt", 27.0, 1.2, 2, 0.6, 2.0, 10.0, False, False)
    v = verify.check_band(one, made_up(one, lambda f, load: inside(f)))
    assert v.ok and {s.load for s in verify.band_specs(one)} == {"chain"}, v.message


def test_band_sample_is_fixed_and_seeded():
    """The CI sample: both edges, one step beyond each and SAMPLE grid points strictly inside, the
    same on every run; a hole at a point not drawn is not seen by the sample (only `check` sees it)."""
    pts = verify.band_points(BAND, verify.SAMPLE)
    roles = [r for r, _, _ in pts]
    assert roles == ["fmin - 0.05", "fmin"] + ["inside"] * verify.SAMPLE + ["fmax", "fmax + 0.05"], roles
    drawn = [f for r, f, _ in pts if r == "inside"]
    assert drawn == [f for r, f, _ in verify.band_points(BAND, verify.SAMPLE) if r == "inside"]
    assert all(2.0 < f < 10.0 and verify.on_grid(f) for f in drawn) and len(set(drawn)) == verify.SAMPLE == 2, drawn
    other = dataclasses.replace(BAND, n=3)
    assert drawn != [f for r, f, _ in verify.band_points(other, verify.SAMPLE) if r == "inside"]
    hole = drawn[0]
    res = made_up(BAND, lambda f, load: inside(f) and abs(f - hole) > 1e-6, verify.SAMPLE)
    assert not verify.check_band(BAND, res, verify.SAMPLE).ok
    miss = next(f for f in verify.grid_of(BAND)[1:-1] if f not in drawn)
    res = made_up(BAND, lambda f, load: inside(f) and abs(f - miss) > 1e-6, verify.SAMPLE)
    assert verify.check_band(BAND, res, verify.SAMPLE).ok and not verify.check_band(BAND, res).ok


def test_band_off_the_grid_fails():
    for lo, hi, word in ((2.02, 10.0, "fmin 2.02 off the 0.05 GHz grid"), (2.0, 9.99, "fmax 9.99 off"),
                         (3.0, 2.0, "below fmin")):
        b = dataclasses.replace(BAND, fmin=lo, fmax=hi)
        v = verify.check_band(b, made_up(b, lambda f, load: True))
        assert not v.ok and word in v.message, v.message


def test_damaged_bands_one_step_each_way():
    """Each edge moved one step outward is rejected at the moved edge, inward at the old edge
    (now outside); the undamaged band holds."""
    res = made_up(BAND, lambda f, load: inside(f))
    for e, sh, expect in verify.BAND_DAMAGE:
        v = verify.check_damaged_band(BAND, e, sh, expect, res)
        assert v.ok and "rejected" in v.measured, v.message
    # a cell that divides one step further out than claimed: the outward copy is accepted
    res = made_up(BAND, lambda f, load: inside(f, 1.95, 10.05))
    v = verify.check_damaged_band(BAND, "fmax", verify.GRID, "fmax", res)
    assert not v.ok and "NOT REJECTED" in v.word, v.message


def test_band_edge_marked_as_grid_end_has_no_outside_point():
    top = verify.Band("jb_prescaler23 (extracted)", "pex", BOTH, "tt", 27.0, 1.2, 2, 0.6, 2.0, 16.0, False, True)
    roles = [r for r, _, _ in verify.band_points(top, 1)]
    assert roles == ["fmin - 0.05", "fmin", "inside", "fmax"], roles
    assert [d[0] for d in verify.band_damages(top)] == ["fmin", "fmin"]
    single = dataclasses.replace(BAND, fmin=13.0, fmax=13.0)
    assert [d[1] for d in verify.band_damages(single)] == [verify.GRID, -verify.GRID]


# ---------------------------------------------------------------- levels of Q, on made-up points

LEVELS = verify.Levels(BAND, 1.10, 0.92, 0.10, 0.08)


def level_points(hi_at, lo_at):
    """Every grid point of BAND with Q at (1.2, 0.0) V except the given (GHz: level) ones."""
    res = made_up(BAND, lambda f, load: True, levels=(1.2, 0.0))
    for s in list(res):
        hi = next((v for f, v in hi_at.items() if abs(s.ghz - f) < 1e-6), 1.2)
        lo = next((v for f, v in lo_at.items() if abs(s.ghz - f) < 1e-6), 0.0)
        res[s] = verify.Point(res[s].q, None, 1e-4, (hi, lo))
    return res


def test_level_claims_over_the_band():
    """The lowest high level and the highest low level over every grid point of the band, within
    0.03 V; a point outside the band does not count."""
    res = level_points({6.35: 1.10, 10.05: 0.5}, {4.5: 0.10, 1.95: 0.6})
    for which in ("hi", "lo"):
        v = verify.check_level(LEVELS, which, res)
        assert v.ok, v.message
    res = level_points({6.35: 1.07}, {4.5: 0.131})
    assert verify.check_level(LEVELS, "hi", res).ok
    v = verify.check_level(LEVELS, "lo", res)
    assert not v.ok and "+0.031 V" not in v.message and "-0.031 V off" in v.message, v.message
    res = level_points({6.35: 1.069}, {4.5: 0.10})
    assert not verify.check_level(LEVELS, "hi", res).ok
    # the fraction in parentheses must agree with the claimed volts
    res = level_points({6.35: 1.10}, {4.5: 0.10})
    assert not verify.check_level(dataclasses.replace(LEVELS, hi_frac=0.90), "hi", res).ok
    assert verify.check_level(dataclasses.replace(LEVELS, lo_frac=0.09), "lo", res).ok
    res[verify.spec_at(BAND, 7.0)] = verify.Point([], None, None, None)
    v = verify.check_level(LEVELS, "hi", res)
    assert not v.ok and "7.00 GHz" in v.message, v.message


@pytest.mark.parametrize("kind,at,past", [("V", 0.03, 0.0301), ("fraction", 0.01, 0.0101)])
def test_level_tolerances_at_their_limits(kind, at, past):
    """A level claimed 0.03 V (its fraction 0.01) off the measured one holds, 0.0301 V (0.0101)
    off does not, on each side."""
    res = level_points({6.35: 1.10}, {4.5: 0.10})
    for which in ("hi", "lo"):
        for sign in (1, -1):
            assert verify.check_damaged_level(LEVELS, which, kind, sign * at, True, res).ok
            assert verify.check_damaged_level(LEVELS, which, kind, sign * past, False, res).ok


@pytest.mark.parametrize("kind,shift,must_hold", verify.LEVEL_DAMAGE)
def test_damaged_level_claims(kind, shift, must_hold):
    res = level_points({6.35: 1.10}, {4.5: 0.10})
    for which in ("hi", "lo"):
        v = verify.check_damaged_level(LEVELS, which, kind, shift, must_hold, res)
        assert v.ok, v.message


# ---------------------------------------------------------------- reading the report

SECTIONS = """Clock: sine. {loads}

## Frequency range, power and efficiency

Ours with both loads from 1 to 16 GHz; the kit dividers, with the inverter, from 0.5 to 6 GHz{note}.

| divider | corner | mode | fmin GHz | fmax GHz | power at fmax uW | GHz/mW |
|---|---|---|---|---|---|---|
| jb_prescaler23 (extracted) | {tt} | /2 at 0.60 V | {fmin} | {fmax} | 200 | 60.0 |
| kit dfrbp_1, Q_N to D | {tt} | /2 at 0.60 V | 0.50* | 3.20 | 170 | 18.8 |
| kit 2 x dfrbp_1 + a21oi_1, MODE 0 | {tt} | /2 at 0.60 V | 0.50* | 2.70 | 290 | 9.3 |
| jb_prescaler23 (extracted) | SS 1.08 V 125 C | /3 at 0.40 V | 4.70 | 7.95 | 130 | 61.2 |
{sub}{judgment}
## Power at a fixed frequency

| divider | corner | input | offset V | ratio | supply uW |
|---|---|---|---|---|---|
| jb_prescaler23 | SS 1.08 V 125 C | 8 GHz | 0.40 | 3 | 142 |
"""
NEW_LOADS = ("Loads: one kit sg13g2_inv_1 on Q (no added capacitance; its output must pass 0.1 VDD and 0.9 VDD "
             "in every output period), and, for the bands, also the next jb_prescaler23 of a chain clocked by Q "
             "(the load jb_div45 presents; judged on Q). Power: supply current.")
SUB = """
### How the bands depend on the load and on settling

| corner | mode | inverter load GHz | chain load GHz | islands (both loads) | both, settling doubled GHz |
|---|---|---|---|---|---|
| TT 1.20 V 27 C | /2 at 0.60 V | 1.15-11.30 | 1.40-10.60 | none | 1.40-10.50 |
| SS 1.08 V 125 C | /3 at 0.40 V | none | 4.00-9.00* | 12.1-12.3, 13.0 | 4.10-8.90 |
"""
JUDGMENT = """
### How the bands depend on the judgment

Each headline band under this judgment and under a looser one.

| corner | mode | band GHz | looser judgment GHz | lowest high level of Q V (VDD) | highest low level of Q V (VDD) |
|---|---|---|---|---|---|
| TT 1.20 V 27 C | /2 at 0.60 V | 1.10-12.00 | 1.10-12.20 | 0.98 (0.82) | 0.17 (0.14) |
| SS 1.08 V 125 C | /3 at 0.40 V | 4.75-7.95 | 4.60-8.05 | 0.90 (0.83) | 0.20 (0.19) |
"""


def report(tmp_path, loads=NEW_LOADS, note="", fmin="1.10", fmax="12.00", sub=SUB, judgment=JUDGMENT,
           tt="TT 1.20 V 27 C"):
    p = tmp_path / "r.md"
    p.write_text(SECTIONS.format(loads=loads, note=note, fmin=fmin, fmax=fmax, sub=sub, judgment=judgment, tt=tt))
    return str(p)


def test_new_loads_and_tables_are_read(tmp_path):
    c = verify.read_claims(report(tmp_path))
    assert c.load == (0.0, "y") and c.chain
    ours, kit = [b for b in c.bands if b.bench == "pex"], [b for b in c.bands if b.bench == "kit_div2"]
    (b, s), (k,), (p,) = ours, kit, c.powers
    assert (b.loads, b.corner, b.temp, b.vdd, b.n, b.offset, b.fmin, b.fmax, b.bottom, b.top) == \
        (BOTH, "tt", 27, 1.2, 2, 0.6, 1.1, 12.0, False, False)
    assert (s.corner, s.temp, s.vdd, s.n, s.offset) == ("ss", 125, 1.08, 3, 0.4)
    assert (b.power_uw, b.ghz_per_mw, b.settle, b.grid_error) == (200, 60.0, verify.SETTLE, None)
    assert k.loads == ("inv",) and k.bottom and not k.top and k.fmax == 3.2 and k.vdd == 1.2
    assert (p.corner, p.temp, p.vdd, p.ghz, p.offset, p.n, p.uw) == ("ss", 125, 1.08, 8.0, 0.4, 3, 142)
    islands = [(s.fmin, s.fmax) for s in c.subbands if s.what == "island"]
    assert islands == [(12.1, 12.3), (13.0, 13.0)], islands
    got = {(s.corner, s.vdd, s.n, s.loads, s.settle, s.what): (s.fmin, s.fmax, s.bottom, s.top) for s in c.subbands}
    assert got == {("tt", 1.2, 2, ("inv",), 100, "band"): (1.15, 11.3, False, False),
                   ("tt", 1.2, 2, ("chain",), 100, "band"): (1.4, 10.6, False, False),
                   ("tt", 1.2, 2, BOTH, 200, "band"): (1.4, 10.5, False, False),
                   ("ss", 1.08, 3, ("chain",), 100, "band"): (4.0, 9.0, False, True),
                   ("ss", 1.08, 3, BOTH, 100, "island"): (13.0, 13.0, False, False),
                   ("ss", 1.08, 3, BOTH, 200, "band"): (4.1, 8.9, False, False),
                   # the judgment sub-table's band that is not the main table's (4.70-7.95 there)
                   ("ss", 1.08, 3, BOTH, 100, "band"): (4.75, 7.95, False, False)}, got
    # a '*' at no stated grid end (9.00 is none of 16 and 6) fails its band's check
    star = next(s for s in c.subbands if s.corner == "ss" and s.loads == ("chain",))
    assert "fmax 9.00*" in star.grid_error
    unread = " | ".join(f"{a}: {w}" for a, w in c.unread)
    assert "kit 2 x dfrbp_1 + a21oi_1" in unread and "inverter load GHz 'none'" in unread
    assert "islands (both loads) 'none': no island claimed" in unread and unread.count("islands") == 1, unread
    assert unread.count("looser judgment GHz") == 2 and "not the suite's" in unread, unread
    assert "band GHz '1.10-12.00': the band of the table 'Frequency range, power and efficiency'" in unread, unread


def test_judgment_levels_are_read(tmp_path):
    c = verify.read_claims(report(tmp_path))
    tt, ss = c.levels
    assert (tt.hi, tt.hi_frac, tt.lo, tt.lo_frac) == (0.98, 0.82, 0.17, 0.14)
    assert (tt.band.corner, tt.band.vdd, tt.band.n, tt.band.fmin, tt.band.fmax, tt.band.loads) == \
        ("tt", 1.2, 2, 1.1, 12.0, BOTH)
    assert (ss.band.vdd, ss.band.fmin, ss.band.fmax, ss.hi, ss.lo) == (1.08, 4.75, 7.95, 0.90, 0.20)
    assert len(verify.level_specs(ss)) == 65 and {s.load for s in verify.level_specs(ss)} == {"inv"}
    # '-' levels and a 'none' band are read and listed as not checked
    j = JUDGMENT.replace("| 0.90 (0.83) | 0.20 (0.19) |", "| - | - |").replace("| 1.10-12.00 |", "| none |")
    c = verify.read_claims(report(tmp_path, judgment=j))
    assert not c.levels
    unread = " | ".join(f"{a}: {w}" for a, w in c.unread)
    assert "band GHz 'none': no band claimed" in unread and "no band to measure it over" in unread, unread
    assert "lowest high level of Q V (VDD) '-': no level claimed" in unread, unread
    # without the sub-table nothing is claimed (an older report)
    assert not verify.read_claims(report(tmp_path, judgment="")).levels


def test_judgment_subtable_without_its_columns_is_an_error(tmp_path):
    with pytest.raises(ValueError) as e:
        verify.read_claims(report(tmp_path, judgment=JUDGMENT.replace("highest low level of Q V (VDD)", "low V")))
    assert "'highest low level of Q V (VDD)'" in str(e.value) and "\n" not in str(e.value), str(e.value)


@pytest.mark.parametrize("label", ["TT 27 C", "TT 1.2 27 C", "TT 27 C 1.20"])
def test_corner_without_a_voltage_is_an_error(tmp_path, label):
    """The bench's VDD is the label's voltage: the older label 'TT 27 C' is refused in one line."""
    with pytest.raises(ValueError) as e:
        verify.read_claims(report(tmp_path, tt=label))
    assert "states no supply voltage" in str(e.value) and "\n" not in str(e.value), str(e.value)


def test_check_refuses_a_label_without_a_voltage_in_one_line(tmp_path):
    """`verify.py check` on a report with the older labels: exit 1, one line on stderr, no run."""
    out = tmp_path / "out"
    p = subprocess.run([sys.executable, os.path.join(REPO, "tests", "verify", "verify.py"), "check",
                        report(tmp_path, tt="TT 27 C"), str(tmp_path / "no.spice"), "x", "--out", str(out)],
                       capture_output=True, text=True)
    assert p.returncode == 1 and p.stdout == "" and not out.exists(), (p.stdout, p.stderr)
    assert len(p.stderr.strip().splitlines()) == 1 and "'TT 27 C' states no supply voltage" in p.stderr, p.stderr


def test_corner_labels_with_voltages(tmp_path):
    assert verify.corner_of("TT 1.20 V 27 C") == ("tt", 27.0, 1.2)
    assert verify.corner_of("SS 1.08 V 125 C") == ("ss", 125.0, 1.08)
    assert verify.corner_of("FF 1.32 V -40 C") == ("ff", -40.0, 1.32)
    assert verify.corner_of("SS 1.20 V at 125 C") is None      # a voltage, in a form not read
    b = verify.read_claims(report(tmp_path, tt="FF 1.32 V -40 C")).bands[0]
    assert (b.corner, b.vdd, b.temp) == ("ff", 1.32, -40.0)
    assert verify.spec_at(b, 5.0).vdd == 1.32 and "_v1.320_" in verify.spec_at(b, 5.0).folder()


def test_committed_new_format_report_is_read():
    """tests/cases/verify_prescaler23.md: a made-up report in the new format (labels with
    voltages, bands on the 0.05 GHz grid, the judgment sub-table)."""
    c = verify.read_claims(os.path.join(REPO, "tests", "cases", "verify_prescaler23.md"))
    assert c.chain and len([b for b in c.bands if b.bench == "pex"]) == 4 and len(c.levels) == 4
    assert {(b.corner, b.vdd) for b in c.bands} == {("tt", 1.2), ("ss", 1.08)}
    assert all(verify.off_grid(b) is None for b in c.bands + c.subbands)


def test_stars_and_the_old_loads_are_read(tmp_path):
    b = verify.read_claims(report(tmp_path, fmin="1.00*", fmax="16.00*")).bands[0]
    assert b.bottom and b.top and b.grid_error is None
    b = verify.read_claims(report(tmp_path, fmin="1.20*")).bands[0]
    assert b.bottom and "fmin 1.20*" in b.grid_error
    old = "Output loaded by one kit sg13g2_inv_1{}; counted."
    c = verify.read_claims(report(tmp_path, loads=old.format(" (+2 fF on its output)"), sub="", judgment=""))
    assert c.load == (2.0, "y") and not c.chain and c.bands[0].loads == ("inv",) and not c.subbands
    assert verify.read_claims(report(tmp_path, loads=old.format(" (+1.5 fF on Q)"))).load == (1.5, "q")
    assert verify.read_claims(report(tmp_path, loads=old.format(""))).load == (0.0, "y")
    assert verify.read_claims(report(tmp_path, fmin="1.00", note=" (fmin = grid bottom)")).bands[0].bottom
    assert not verify.read_claims(report(tmp_path, fmin="1.10", note=" (fmin = grid bottom)")).bands[0].bottom


@pytest.mark.parametrize("loads,word", [
    ("Output loaded by one kit sg13g2_inv_1 (+2 fF).", "does not say where"),
    ("Output loaded by one kit sg13g2_inv_1 and 2 fF.", "not read"),
    ("Loads: one kit sg13g2_inv_1 on Q, and a chain of two more cells.", "chain load is stated in a form not read"),
    (NEW_LOADS.replace("judged on Q)", "judged on its Q2)"), "judged on 'its Q2'")])
def test_load_not_read_is_an_error(tmp_path, loads, word):
    with pytest.raises(ValueError) as e:
        verify.read_claims(report(tmp_path, loads=loads))
    assert word in str(e.value), str(e.value)


def test_subtable_without_its_columns_is_an_error(tmp_path):
    with pytest.raises(ValueError) as e:
        verify.read_claims(report(tmp_path, sub=SUB.replace("chain load GHz", "next cell GHz")))
    assert "'chain load GHz'" in str(e.value), str(e.value)


# ---------------------------------------------------------------- unmet rows (issue 33's aims)

@pytest.fixture(scope="module")
def rc_top(wraps):
    """The TT /2 band of the cell extracted with wire resistance (Magic extresist): its top edge
    and one step beyond under both loads, simulated once."""
    sys.path.insert(0, os.path.join(REPO, "sim"))
    import divbench
    gds = os.path.join(wraps, "jb_prescaler23", "chk_jb_prescaler23.gds")
    rc = divbench.extract(gds, "chk_jb_prescaler23", os.path.join(BUILD, "pex"), resistance=True)
    claims = verify.read_claims(REPORT)
    b = [b for b in claims.bands if b.bench == "rc" and b.corner == "tt" and b.n == 2]
    assert len(b) == 1, "one TT /2 band of the cell with R in reports/prescaler23.md"
    b = b[0]
    specs = [verify.spec_at(b, f, load) for f in (b.fmax, b.fmax + verify.GRID) for load in b.loads]
    res = verify.run_points(specs, os.path.join(BUILD, "verify_rc"), {"rc": (rc, "chk_jb_prescaler23")},
                            claims.load, verify.default_jobs())
    return b, res


def test_measured_unmet_prescaler_figures(measured):
    """Unmet rows prescaler_fmax_tt (the /2 fmax at TT 1.20 V 27 C with both loads; aim 13 GHz) and
    prescaler_ss_both_modes (the width of the band where both modes divide at SS 1.08 V 125 C with
    both loads; aim 2 GHz), from the bands whose sample this run re-measured."""
    bands, _, _, res = measured
    for k in (("tt", 2), ("ss", 2), ("ss", 3)):
        v = verify.check_band(bands[k], res, verify.SAMPLE)
        assert v.ok, v.message
    unmet.check("prescaler_fmax_tt", round(bands[("tt", 2)].fmax, 2))
    ss2, ss3 = bands[("ss", 2)], bands[("ss", 3)]
    unmet.check("prescaler_ss_both_modes", round(min(ss2.fmax, ss3.fmax) - max(ss2.fmin, ss3.fmin), 2))


def test_measured_unmet_prescaler_fmax_with_r(rc_top):
    """Unmet row prescaler_fmax_tt_rc: the /2 fmax at TT with wire resistance (both loads; aim
    11 GHz): the claimed top divides under both loads and one step beyond fails under one."""
    b, res = rc_top
    top = [res[verify.spec_at(b, b.fmax, load)].divides(b.n) for load in b.loads]
    beyond = [res[verify.spec_at(b, b.fmax + verify.GRID, load)].divides(b.n) for load in b.loads]
    assert all(top) and not all(beyond), (b.name(), top, beyond)
    unmet.check("prescaler_fmax_tt_rc", round(b.fmax, 2))


# ---------------------------------------------------------------- the README's guaranteed range
# CI: the first row of the README's table 'Guaranteed division range per temperature' whose
# "with that bias" band is not 'none', sampled like the report's bands (its edges, one step beyond
# each, verify.SAMPLE seeded points inside), with its edges moved one step each way (judged at
# points of the sample: no more runs), without the bias swap. A point has 8 legs (TT and SS, /2 and
# /3, both loads), run in their fixed order until one does not divide: the 2 + SAMPLE points that must
# divide take 8 runs each, the 2 outside points 1 to 8 each: 34 to README_RUNS = 48 ngspice runs.
README = os.path.join(REPO, "README.md")
README_RUNS = 8 * (4 + verify.SAMPLE)


def readme_row():
    """The CI row's "with that bias" band; a README without one fails here, loudly."""
    g = verify.read_readme(README)
    bands = [b for b in g.bands if b.column == verify.WITH_BIAS]
    assert bands, (f"README.md: no \"with that bias\" band in the table '{verify.README_TABLE}' to check "
                   f"(every entry 'none': {', '.join(w for w, _ in g.unread)})")
    return bands[0]


@pytest.fixture(scope="module")
def readme_measured(pex):
    """The CI row's sample simulated once: (band, {Spec: Point}, ngspice runs)."""
    net, sub = pex
    b = readme_row()
    res, runs = verify.run_chains(verify.readme_chains([b], verify.SAMPLE, swaps=False),
                                  os.path.join(BUILD, "verify_readme"), {"pex": (net, sub)}, verify.default_jobs())
    return b, res, runs


def test_readme_has_a_band_to_check():
    """The README's table is read (conditions stated in the paragraph, TT and SS with their supplies)
    and has a "with that bias" band for the CI sample."""
    b = readme_row()
    assert [(c, vdd) for c, vdd, *_ in b.corners] == [("tt", 1.2), ("ss", 1.08)], b.corners
    assert verify.off_grid(b) is None, verify.off_grid(b)


def test_measured_readme_band_holds(readme_measured):
    """Both modes at TT and SS, at the row's temperature and biases, under both loads: the edges and
    the seeded points inside divide, one step beyond each edge at least one leg does not."""
    b, res, runs = readme_measured
    v = verify.check_band(b, res, verify.SAMPLE)
    assert runs <= README_RUNS, runs
    assert v.ok, v.message


@pytest.mark.parametrize("edge,shift,expect", verify.BAND_DAMAGE,
                         ids=[f"{e}{s:+.2f}" for e, s, _ in verify.BAND_DAMAGE])
def test_measured_readme_damaged_band_is_rejected(readme_measured, edge, shift, expect):
    """The CI row's band with one edge moved one 0.05 GHz step: outward, the moved edge has a leg
    that does not divide; inward, the old edge (now outside) divides under every leg."""
    b, res, _ = readme_measured
    v = verify.check_damaged_band(b, edge, shift, expect, res)
    assert v.ok, v.message


README_TEXT = """# jetbias

## Prescaler and temperature map

Guaranteed division range per temperature ({cond}; extracted prescaler, ideal offset source at VDD/2
for /2 and VDD/3 for /3: {offsets}; `reports/tempmap.md`). Each corner takes the VBN that widens its
band most:

| T C | no bias (VBN 0 V), GHz | bias taken: {order} | guaranteed with that bias, GHz |
|---|---|---|---|
| -40 | none | +0.30 V / 0 | none |
| {t27} | 5.85-6.35 | {bias27} | {band27} |
| 125 | 6.40-8.05 | 0 / 0 | 6.40-8.05 |

Text after the table.

## Blocks
"""
COND = "both modes must divide at TT 1.20 V and at SS 1.08 V, with both loads"
OFFSETS = "TT 0.60 / 0.40 V, SS 0.54 / 0.36 V"


def readme(tmp_path, cond=COND, offsets=OFFSETS, order="TT / SS", t27="27", bias27="0 / +0.15 V",
           band27="5.85-8.35"):
    p = tmp_path / "README.md"
    p.write_text(README_TEXT.format(cond=cond, offsets=offsets, order=order, t27=t27, bias27=bias27,
                                    band27=band27))
    return str(p)


def test_readme_table_is_read(tmp_path):
    """Each 'A-B' entry a band at the row's temperature, both corners with their supplies and
    offsets, VBN 0 V ('no bias') or the row's per corner; 'none' listed as not checked."""
    g = verify.read_readme(readme(tmp_path))
    assert g.corners == (("tt", 1.2, 0.6, 0.4), ("ss", 1.08, 0.54, 0.36)), g.corners
    got = [(b.temp, b.column, [c[4] for c in b.corners], b.fmin, b.fmax) for b in g.bands]
    assert got == [(27.0, verify.NO_BIAS, [0.0, 0.0], 5.85, 6.35), (27.0, verify.WITH_BIAS, [0.0, 0.15], 5.85, 8.35),
                   (125.0, verify.NO_BIAS, [0.0, 0.0], 6.4, 8.05), (125.0, verify.WITH_BIAS, [0.0, 0.0], 6.4, 8.05)], got
    assert [w for w, _ in g.unread] == ["README -40 C no bias 'none'", "README -40 C with that bias 'none'"], g.unread
    b = g.bands[1]
    assert all(not (x.bottom or x.top or x.grid_error) and x.loads == BOTH for x in g.bands)
    # the legs at a point: the paragraph's corners, /2 then /3, inverter then chain; the row's temperature
    legs = [(s.corner, s.vdd, s.n, s.offset, s.load, s.vbn, s.temp, s.ghz) for _, s, _ in b.legs(6.0)]
    assert legs == [(c, v, n, o, load, vbn, 27.0, 6.0) for c, v, o2, o3, vbn in
                    (("tt", 1.2, 0.6, 0.4, 0.0), ("ss", 1.08, 0.54, 0.36, 0.15))
                    for n, o in ((2, o2), (3, o3)) for load in BOTH], legs
    # the header's order of the biases need not be the paragraph's
    g = verify.read_readme(readme(tmp_path, order="SS / TT", bias27="+0.15 V / -0.30 V"))
    assert [c[4] for c in g.bands[1].corners] == [-0.3, 0.15], g.bands[1].corners
    # a row's biases swapped: None where they are equal
    s = verify.swapped(b)
    assert [c[4] for c in s.corners] == [0.15, 0.0] and verify.swapped(g.bands[2]) is None


@pytest.mark.parametrize("kw,word", [
    # a corner without its supply (the old paragraph)
    ({"cond": "both modes must divide at TT and SS, with both loads"}, "the corner 'TT' states no supply voltage"),
    ({"cond": "both modes must divide at TT 1.20 V and at SS, with both loads"}, "the corner 'SS' states no supply"),
    # a corner the suite does not know
    ({"cond": "both modes must divide at TT 1.20 V and at TF 1.08 V, with both loads"},
     "the corner 'TF 1.08 V' is not one the suite knows"),
    ({"order": "TT / TF"}, "the column 'bias taken: TT / TF' names other corners"),
    ({"offsets": "TT 0.60 / 0.40 V, TF 0.54 / 0.36 V"}, "offsets for 'TF'"),
    # a bias that is not a number
    ({"bias27": "0 / +0.1S V"}, "the SS bias '+0.1S V' at 27 C is not a number"),
    ({"bias27": "0 / forward"}, "the SS bias 'forward' at 27 C is not a number"),
    ({"bias27": "+0.15 V"}, "does not give one VBN per corner"),
    # further shapes not read
    ({"cond": "both modes must divide at TT 1.20 V and at SS 1.08 V"}, "does not state where both modes must divide"),
    ({"offsets": "TT 0.60 / 0.40 V"}, "states no offsets for SS"),
    ({"offsets": "TT 0.60 / 0.40 V, SS 0.60 / 0.40 V"}, "the /2 offset 0.60 V of SS 1.08 V is not VDD/2"),
    ({"t27": "room"}, "the temperature 'room' is not a number"),
    ({"band27": "5.85 to 8.35"}, "the band '5.85 to 8.35' at 27 C (with that bias) is not read"),
    ({"band27": "5.85*-8.35"}, "the band '5.85*-8.35' at 27 C (with that bias) is not read"),
])
def test_readme_table_not_read_is_an_error(tmp_path, kw, word):
    """A missing supply, an unknown corner, a malformed bias (and the other shapes not read): a
    ValueError of one line."""
    with pytest.raises(ValueError) as e:
        verify.read_readme(readme(tmp_path, **kw))
    assert word in str(e.value) and "\n" not in str(e.value), str(e.value)


def test_readme_without_a_band_fails_the_ci_row(tmp_path, monkeypatch):
    """A README whose "with that bias" entries are all 'none' leaves the CI nothing to check: the
    row's test fails (it does not skip)."""
    p = readme(tmp_path, band27="none")
    text = open(p).read().replace("| 6.40-8.05 |\n", "| none |\n")
    open(p, "w").write(text)
    assert [b.column for b in verify.read_readme(p).bands] == [verify.NO_BIAS, verify.NO_BIAS]
    monkeypatch.setattr(sys.modules[__name__], "README", p)
    with pytest.raises(AssertionError) as e:
        readme_row()
    assert "no \"with that bias\" band" in str(e.value), str(e.value)


def test_readme_command_refuses_a_table_not_read_in_one_line(tmp_path):
    """`verify.py readme` on a README whose paragraph names a corner without its supply: exit 1, one
    line on stderr, nothing simulated."""
    out = tmp_path / "out"
    p = subprocess.run([sys.executable, os.path.join(REPO, "tests", "verify", "verify.py"), "readme",
                        readme(tmp_path, cond="both modes must divide at TT and SS, with both loads"),
                        str(tmp_path / "no.spice"), "x", "--out", str(out)], capture_output=True, text=True)
    assert p.returncode == 1 and p.stdout == "" and not out.exists(), (p.stdout, p.stderr)
    assert len(p.stderr.strip().splitlines()) == 1 and "'TT' states no supply voltage" in p.stderr, p.stderr


def test_deck_takes_vbn_and_the_rows_temperature(tmp_path):
    """VBN as the Spec states it (on both cells of the chain load), the temperature as given (a
    README row's, not the corner's); the kit's divider has no VBN pin."""
    net = tmp_path / "cell.spice"
    net.write_text(".subckt cell SUB VDD VSS CK Q VBN VNW\n.ends\n")
    s = verify.Spec("pex", "inv", "ss", -40.0, 1.08, 0.36, 5.0, 3, vbn=0.15)
    d = verify.deck(s, {"pex": (str(net), "cell")}, (0.0, "y"))
    assert "VBN vbn 0 0.1500" in d and ".temp -40" in d and "mos_ss" in d and "VDD vdd 0 1.0800" in d, d
    c = verify.deck(dataclasses.replace(s, load="chain", vbn=-0.3), {"pex": (str(net), "cell")}, (0.0, "y"))
    assert "VBN vbn 0 -0.3000" in c and "XDUT 0 vdd 0 ck q vbn vdd cell" in c and "XNEXT 0 vdd2 0 q q2 vbn vdd2 cell" in c, c
    assert "VBN vbn 0 0.0000" in verify.deck(dataclasses.replace(s, vbn=0.0), {"pex": (str(net), "cell")}, (0.0, "y"))
    assert "_b+0.150" in s.folder() and "_b" not in dataclasses.replace(s, vbn=0.0).folder()
    with pytest.raises(ValueError):
        verify.deck(verify.Spec("kit_div2", "inv", "tt", 27.0, 1.2, 0.6, 2.0, 2, vbn=0.15), {}, (0.0, "y"))


GUARANTEED = verify.Guaranteed(27.0, (("tt", 1.2, 0.6, 0.4, 0.0), ("ss", 1.08, 0.54, 0.36, 0.15)),
                               verify.WITH_BIAS, 6.0, 7.0)


def legs_made_up(b, divides, sample=None, swaps=True):
    """{Spec: Point} of every leg of every point readme_chains lists for b: divides(spec) says
    whether the leg divides by its N."""
    out = {}
    for legs in verify.readme_chains([b], sample, swaps):
        for s, n in legs:
            out[s] = verify.Point([float(n)] * (verify.COUNT if divides(s) else verify.COUNT - 1), None, 1e-4)
    return out


def in_band(lo=6.0, hi=7.0):
    return lambda s: lo - 1e-9 <= s.ghz <= hi + 1e-9


def test_readme_band_needs_every_leg_inside_and_one_leg_outside():
    """Every leg divides inside; one step beyond, one leg that does not divide is enough (SS /3
    under the chain load alone here); a leg inside that does not divide fails the band there."""
    assert len(GUARANTEED.legs(6.0)) == 8
    v = verify.check_band(GUARANTEED, legs_made_up(GUARANTEED, in_band()))
    assert v.ok, v.message
    v = verify.check_band(GUARANTEED, legs_made_up(GUARANTEED, lambda s: True))
    assert not v.ok and v.failed == ("fmin - 0.05", "fmax + 0.05"), v.message
    one = lambda s: (s.corner, s.n, s.load) == ("ss", 3, "chain") or in_band()(s)
    v = verify.check_band(GUARANTEED, legs_made_up(GUARANTEED, one))
    assert v.ok, v.message
    hole = lambda s: in_band()(s) and not (abs(s.ghz - 6.5) < 1e-6 and (s.corner, s.n, s.load) == ("tt", 3, "inv"))
    v = verify.check_band(GUARANTEED, legs_made_up(GUARANTEED, hole))
    assert not v.ok and v.failed == ("inside 6.50",) and "TT /3 inverter load" in v.message, v.message
    # a leg not simulated never passes: inside it fails the point, outside it is no failing leg
    res = legs_made_up(GUARANTEED, in_band())
    del res[GUARANTEED.legs(6.5)[7][1]]
    v = verify.check_band(GUARANTEED, res)
    assert not v.ok and v.failed == ("inside 6.50",) and "1 leg(s) not simulated" in v.message, v.message
    res = legs_made_up(GUARANTEED, lambda s: in_band()(s) or s.load == "inv")
    for _, s, _ in GUARANTEED.legs(7.05):
        if s.load == "chain":
            del res[s]
    v = verify.check_band(GUARANTEED, res)
    assert not v.ok and v.failed == ("fmax + 0.05",), v.message


def test_readme_band_sample_and_damaged_edges():
    """The sample is check's (edges, one step beyond, SAMPLE seeded points inside); each edge moved
    one step outward or inward is rejected at a point of the sample; a cell that divides one step
    further than claimed leaves the outward copy accepted."""
    roles = [r for r, _, _ in verify.band_points(GUARANTEED, verify.SAMPLE)]
    assert roles == ["fmin - 0.05", "fmin", "inside", "inside", "fmax", "fmax + 0.05"], roles
    chains = verify.readme_chains([GUARANTEED], verify.SAMPLE, swaps=False)
    assert len(chains) == 4 + verify.SAMPLE and all(len(c) == 8 for c in chains)
    res = legs_made_up(GUARANTEED, in_band(), verify.SAMPLE, swaps=False)
    for e, sh, expect in verify.BAND_DAMAGE:
        v = verify.check_damaged_band(GUARANTEED, e, sh, expect, res)
        assert v.ok and "rejected" in v.measured, v.message
    res = legs_made_up(GUARANTEED, in_band(6.0, 7.05), verify.SAMPLE, swaps=False)
    v = verify.check_damaged_band(GUARANTEED, "fmax", verify.GRID, "fmax", res)
    assert not v.ok and "NOT REJECTED" in v.word, v.message
    res = legs_made_up(GUARANTEED, in_band(6.05, 7.0), verify.SAMPLE, swaps=False)
    v = verify.check_damaged_band(GUARANTEED, "fmin", verify.GRID, "fmin - 0.05", res)
    assert not v.ok and "NOT REJECTED" in v.word, v.message


def test_readme_bias_swap_is_rejected_where_it_changes_a_verdict():
    """The biases swapped (TT +0.15 V, SS 0 V): rejected where a point then breaks its rule, accepted
    where the bias changes nothing; either is what the swap showed, not a failure."""
    matters = lambda s: in_band()(s) and not (s.corner == "tt" and s.vbn > 0 and s.ghz < 6.2)
    res = legs_made_up(GUARANTEED, matters)
    assert verify.check_band(GUARANTEED, res).ok
    v = verify.check_swapped_bias(GUARANTEED, res)
    assert v.ok and v.word.startswith("rejected") and "rejected at 6.00 no:TT/2i" in v.measured, v.message
    assert "4 verdict(s) changed: 6.00 (fmin) holds -> fails" in v.measured, v.message
    res = legs_made_up(GUARANTEED, in_band())
    v = verify.check_swapped_bias(GUARANTEED, res)
    assert v.ok and v.word.startswith("accepted") and "0 verdict(s) changed" in v.measured, v.message
    # where the band itself fails, the swap failing too changes no verdict: accepted
    res = legs_made_up(GUARANTEED, lambda s: in_band()(s) and s.ghz > 6.2)
    v = verify.check_swapped_bias(GUARANTEED, res)
    assert v.ok and v.word.startswith("accepted") and not verify.check_band(GUARANTEED, res).ok, v.message
    words = [x.word for x in verify.readme_checks([GUARANTEED], legs_made_up(GUARANTEED, in_band()))]
    assert words == ["holds"] + ["rejected as it must"] * 4 + ["accepted (the swap changes no verdict)"], words


def test_readme_legs_run_in_order_until_one_fails(monkeypatch, tmp_path):
    """A point's legs run one after another until one does not divide; a leg two points share runs
    once; the count is the runs made."""
    ran = []

    def fake(spec, root, netlists, cap):
        ran.append(spec)
        return verify.Point([float(spec.n)] * (verify.COUNT if in_band()(spec) or spec.load == "chain" else 1), None, 1e-4)

    monkeypatch.setattr(verify, "simulate", fake)
    b = GUARANTEED
    res, runs = verify.run_chains(verify.readme_chains([b], verify.SAMPLE, swaps=False), str(tmp_path), {}, 2)
    assert runs == len(ran) == len(set(ran)) == 8 * (2 + verify.SAMPLE) + 2, runs
    assert {s.ghz for s in ran if not in_band()(s)} == {5.95, 7.05} and verify.check_band(b, res, verify.SAMPLE).ok
    nob = dataclasses.replace(b, column=verify.NO_BIAS, corners=tuple(c[:4] + (0.0,) for c in b.corners))
    ran.clear()
    _, runs = verify.run_chains(verify.readme_chains([b, nob], verify.SAMPLE, swaps=False), str(tmp_path), {}, 2)
    assert runs == len(set(ran)) == len(ran), (runs, len(ran))
