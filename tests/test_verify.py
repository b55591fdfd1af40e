"""The figures reports/prescaler23.md claims for jb_prescaler23, re-measured by the independent
suite of tests/verify/ (its own decks and judgment, nothing from sim/): the band edges of both
modes of the extracted cell at TT 27 C and SS 125 C under both loads the report names for its bands
(one kit sg13g2_inv_1 on Q; the next jb_prescaler23 of a chain clocked by Q), and its supply power
at 8 GHz /2 TT. Damaged copies just past each limit must be rejected, power figures 2.9 % off
accepted. The judgment and the reading of the report are checked on made-up waveforms, points and
text. `make verify` checks every claim the suite reads (also the sub-table of bands per load)."""
import math
import os
import sys

import pytest

from conftest import BUILD, REPO

sys.path.insert(0, os.path.join(REPO, "tests", "verify"))
import verify  # noqa: E402

REPORT = os.path.join(REPO, "reports", "prescaler23.md")
BANDS = [("tt", 2), ("tt", 3), ("ss", 2), ("ss", 3)]   # (corner, ratio) of the extracted cell's rows
DAMAGED = ("tt", 2)                                   # the band whose edges are moved
POWER = ("tt", 8.0, 2)                                # (corner, GHz, ratio) of the power figure
BOTH = ("inv", "chain")


def ci_claims():
    """The CI subset of the report's claims: {(corner, n): Band}, {(corner, GHz, n): Power}."""
    claims = verify.read_claims(REPORT)
    bands = [b for b in claims.bands if b.bench == "pex"]
    powers = [c for c in claims.powers if c.bench == "pex"]
    by_band = {(b.corner, b.n): b for b in bands}
    by_power = {(c.corner, c.ghz, c.n): c for c in powers}
    assert len(by_band) == len(bands) and len(by_power) == len(powers), "one row per corner and mode"
    return claims, by_band, by_power


@pytest.fixture(scope="module")
def measured(pex):
    """Every point the CI checks need, simulated once ({Spec: Point}), with the claims."""
    net, sub = pex
    claims, bands, powers = ci_claims()
    specs = [s for k in BANDS if k in bands for s in verify.band_specs(bands[k])]
    if DAMAGED in bands:
        specs += verify.damage_specs(bands[DAMAGED])
    if POWER in powers:
        specs.append(verify.spec_at(powers[POWER], POWER[1]))
    res = verify.run_points(specs, os.path.join(BUILD, "verify"), {"pex": (net, sub)}, claims.load,
                            verify.default_jobs())
    return bands, powers, res


def test_report_holds_the_ci_claims():
    """The report names both loads for its bands, and has a row for each band and power checked."""
    claims, bands, powers = ci_claims()
    assert claims.chain, "reports/prescaler23.md does not name the chain load for its bands"
    missing = [f"{c.upper()} /{n} band" for c, n in BANDS if (c, n) not in bands]
    missing += [] if POWER in powers else [f"{POWER[0].upper()} {POWER[1]:g} GHz /{POWER[2]} power"]
    assert not missing, f"reports/prescaler23.md: no row for {', '.join(missing)} of jb_prescaler23 (extracted)"
    assert all(bands[k].loads == BOTH for k in BANDS), {k: bands[k].loads for k in BANDS}


@pytest.mark.parametrize("corner,n", BANDS)
def test_band_claim_holds_under_both_loads(measured, corner, n):
    bands, _, res = measured
    assert (corner, n) in bands, f"no {corner.upper()} /{n} band in reports/prescaler23.md"
    assert bands[(corner, n)].loads == BOTH, bands[(corner, n)].name()
    v = verify.check_band(bands[(corner, n)], res)
    assert v.ok, v.message


def test_power_claim_holds(measured):
    _, powers, res = measured
    assert POWER in powers, "no 8 GHz /2 TT power in reports/prescaler23.md"
    v = verify.check_power(powers[POWER], res)
    assert v.ok, v.message


@pytest.mark.parametrize("edge,shift,expect", verify.BAND_DAMAGE,
                         ids=[f"{e}{s:+.2f}" for e, s, _ in verify.BAND_DAMAGE])
def test_damaged_band_claim_is_rejected(measured, edge, shift, expect):
    """The TT /2 band (both loads) with one edge moved 0.15 GHz: the point that sees the move
    rejects it."""
    bands, _, res = measured
    b = bands.get(DAMAGED)
    assert b is not None and not b.bottom and not b.top, "the TT /2 band with both edges claimed"
    v = verify.check_damaged_band(b, edge, shift, expect, res)
    assert v.ok, v.message


@pytest.mark.parametrize("factor,must_hold", verify.POWER_DAMAGE)
def test_power_claim_tolerance_at_each_side(measured, factor, must_hold):
    """The 8 GHz /2 TT power claimed at `factor` x its own measurement (one simulation)."""
    _, powers, res = measured
    assert POWER in powers, "no 8 GHz /2 TT power in reports/prescaler23.md"
    v = verify.check_damaged_power(powers[POWER], factor, must_hold, res)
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


def test_hysteresis_ignores_a_level_in_between():
    """Q that falls to 0.5 V only (between 0.3 and 0.7 VDD) makes no transition."""
    lo, hi = verify.LOW * verify.VDD, verify.HIGH * verify.VDD
    t, v = wave([0.0, 1.2, 0.5, 1.2, 0.0, 1.2, 0.0])
    r = verify.rises_with_hysteresis(t, v, lo, hi)
    assert len(r) == 2 and math.isclose(r[1] - r[0], 2.0, rel_tol=1e-9), r
    # the same dip read at VDD/2 without hysteresis is an edge
    assert len(verify.falls_through(t, [1.2 - x for x in v], verify.VDD / 2)) == 3


def test_count_and_tolerance():
    """60 periods after the settling: every one within 5 % of N, and the count is exact."""
    T = 1.0
    edges = [verify.SETTLE * T + 0.5 + 2 * k for k in range(verify.COUNT + 5)]
    per, e = verify.counted_periods([0.3, 1.1] + edges, T)
    assert len(per) == verify.COUNT and e[0] == edges[0] and verify.judge(per, 2)
    assert not verify.judge(per[:-1], 2) and not verify.judge(per, 3)
    assert verify.judge(per[:-1] + [2.09], 2) and not verify.judge(per[:-1] + [2.11], 2)


def test_mean_between_is_exact_for_a_linear_current():
    t = [0.0, 1.0, 2.0, 3.0]
    assert math.isclose(verify.mean_between(t, [0.0, 1.0, 2.0, 3.0], 0.5, 2.5), 1.5)


# ---------------------------------------------------------------- a band under two loads, on made-up points

def made_up(b, divides):
    """{Spec: Point} for every point of band b: divides(GHz, load) says whether it divides by N."""
    good = [float(b.n)] * verify.COUNT
    return {s: verify.Point(good if divides(s.ghz, s.load) else good[:-1], None, 1e-4)
            for s in verify.band_specs(b)}


BAND = verify.Band("jb_prescaler23 (extracted)", "pex", BOTH, "tt", 27.0, 2, 0.6, 2.0, 10.0, False, False)


def test_band_outside_points_fail_under_at_least_one_load():
    """Outside the band the cell may still divide under one load; inside it must under both."""
    inside = lambda f: 2.0 - 1e-9 <= f <= 10.0 + 1e-9
    v = verify.check_band(BAND, made_up(BAND, lambda f, load: inside(f) or load == "inv"))
    assert v.ok, v.message
    v = verify.check_band(BAND, made_up(BAND, lambda f, load: inside(f) or f < 2.0))
    assert not v.ok and v.failed == ("fmin - 0.1",), v.message
    v = verify.check_band(BAND, made_up(BAND, lambda f, load: inside(f) and not (f == 10.0 and load == "chain")))
    assert not v.ok and v.failed == ("fmax",) and "chain load" in v.message, v.message
    one = verify.Band("jb_prescaler23 (extracted)", "pex", ("chain",), "tt", 27.0, 2, 0.6, 2.0, 10.0, False, False)
    v = verify.check_band(one, made_up(one, lambda f, load: inside(f)))
    assert v.ok and [s.load for s in verify.band_specs(one)] == ["chain"] * 5, v.message


def test_band_edge_marked_as_grid_end_has_no_outside_point():
    top = verify.Band("jb_prescaler23 (extracted)", "pex", BOTH, "tt", 27.0, 2, 0.6, 2.0, 16.0, False, True)
    assert [r for r, _, _ in verify.band_points(top)] == ["fmin - 0.1", "fmin", "midpoint", "fmax"]
    assert [d[0] for d in verify.band_damages(top)] == ["fmin", "fmin"]


# ---------------------------------------------------------------- reading the report

SECTIONS = """Clock: sine. {loads}

## Frequency range, power and efficiency

Ours with both loads from 1 to 16 GHz; the kit dividers, with the inverter, from 0.5 to 6 GHz{note}.

| divider | corner | mode | fmin GHz | fmax GHz | power at fmax uW | GHz/mW |
|---|---|---|---|---|---|---|
| jb_prescaler23 (extracted) | TT 27 C | /2 at 0.60 V | {fmin} | {fmax} | 200 | 60.0 |
| kit dfrbp_1, Q_N to D | TT 27 C | /2 at 0.60 V | 0.50* | 3.20 | 170 | 18.8 |
| kit 2 x dfrbp_1 + a21oi_1, MODE 0 | TT 27 C | /2 at 0.60 V | 0.50* | 2.70 | 290 | 9.3 |
{sub}
## Power at a fixed frequency

| divider | corner | input | offset V | ratio | supply uW |
|---|---|---|---|---|---|
| jb_prescaler23 | SS 125 C | 8 GHz | 0.40 | 3 | 142 |
"""
NEW_LOADS = ("Loads: one kit sg13g2_inv_1 on Q (no added capacitance; its output judged at VDD/2), and, for "
             "the bands, also the next jb_prescaler23 of a chain clocked by Q (the load jb_div45 presents; "
             "judged on Q). Power: supply current.")
SUB = """
### How the bands depend on the load and on settling

| corner | mode | inverter load GHz | chain load GHz | islands (both loads) | both, settling doubled GHz |
|---|---|---|---|---|---|
| TT 27 C | /2 at 0.60 V | 1.15-11.30 | 1.40-10.60 | none | 1.40-10.50 |
| SS 125 C | /3 at 0.40 V | none | 4.00-9.00* | 12.1-12.3, 13.0 | 4.10-8.90 |
"""


def report(tmp_path, loads=NEW_LOADS, note="", fmin="1.10", fmax="12.00", sub=SUB):
    p = tmp_path / "r.md"
    p.write_text(SECTIONS.format(loads=loads, note=note, fmin=fmin, fmax=fmax, sub=sub))
    return str(p)


def test_new_loads_and_tables_are_read(tmp_path):
    c = verify.read_claims(report(tmp_path))
    assert c.load == (0.0, "y") and c.chain
    ours, kit = [b for b in c.bands if b.bench == "pex"], [b for b in c.bands if b.bench == "kit_div2"]
    (b,), (k,), (p,) = ours, kit, c.powers
    assert (b.loads, b.corner, b.temp, b.n, b.offset, b.fmin, b.fmax, b.bottom, b.top) == \
        (BOTH, "tt", 27, 2, 0.6, 1.1, 12.0, False, False)
    assert (b.power_uw, b.ghz_per_mw, b.settle, b.grid_error) == (200, 60.0, verify.SETTLE, None)
    assert k.loads == ("inv",) and k.bottom and not k.top and k.fmax == 3.2
    assert (p.corner, p.temp, p.ghz, p.offset, p.n, p.uw) == ("ss", 125, 8.0, 0.4, 3, 142)
    islands = [(s.fmin, s.fmax) for s in c.subbands if s.what == "island"]
    assert islands == [(12.1, 12.3), (13.0, 13.0)], islands
    got = {(s.corner, s.n, s.loads, s.settle, s.what): (s.fmin, s.fmax, s.bottom, s.top) for s in c.subbands}
    assert got == {("tt", 2, ("inv",), 100, "band"): (1.15, 11.3, False, False),
                   ("tt", 2, ("chain",), 100, "band"): (1.4, 10.6, False, False),
                   ("tt", 2, BOTH, 200, "band"): (1.4, 10.5, False, False),
                   ("ss", 3, ("chain",), 100, "band"): (4.0, 9.0, False, True),
                   ("ss", 3, BOTH, 100, "island"): (13.0, 13.0, False, False),
                   ("ss", 3, BOTH, 200, "band"): (4.1, 8.9, False, False)}, got
    # a '*' at no stated grid end (9.00 is none of 16 and 6) fails its band's check
    star = next(s for s in c.subbands if s.corner == "ss" and s.loads == ("chain",))
    assert "fmax 9.00*" in star.grid_error
    unread = " | ".join(f"{a}: {w}" for a, w in c.unread)
    assert "kit 2 x dfrbp_1 + a21oi_1" in unread and "inverter load GHz 'none'" in unread
    assert "islands (both loads) 'none': no island claimed" in unread and unread.count("islands") == 1, unread


def test_stars_and_the_old_loads_are_read(tmp_path):
    b = verify.read_claims(report(tmp_path, fmin="1.00*", fmax="16.00*")).bands[0]
    assert b.bottom and b.top and b.grid_error is None
    b = verify.read_claims(report(tmp_path, fmin="1.20*")).bands[0]
    assert b.bottom and "fmin 1.20*" in b.grid_error
    old = "Output loaded by one kit sg13g2_inv_1{}; counted."
    c = verify.read_claims(report(tmp_path, loads=old.format(" (+2 fF on its output)"), sub=""))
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
