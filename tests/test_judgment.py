"""The corner table and the judgment of sim/prescaler.py on made-up waveforms: each limit (Q's
hysteresis, the period tolerance, the load output's swing) with a case just inside and one just
past it, on each side; the band search (a failing point inside a run splits it, a point never
simulated never passes, islands keep refined edges); the mode offsets; the corner table against
the Liberty's corners."""
import math

import pytest

import charlib  # sim/, on the search path by tests/conftest.py
import corners
import prescaler as ps

T = 1e-10            # a 10 GHz input period
N = 2
VDD = 1.2
STEP = T / 50


def wave(hi=1.2, lo=0.0, where=None, level=None, stretch=None):
    """Q of a divide-by-N: each output period rises (over one 50th of an input period), stays
    high for half the period, falls and stays low until the next rise, which starts from that
    low level. Output period `where` (counted after settling) gets a high level `level` (above
    VDD/2) or a low level `level` (below), or a length changed by `stretch` (a fraction)."""
    n_out = ps.BAND_SETTLE // N + ps.COUNT + 4
    t, v, now, prev_low = [], [], 0.0, lo
    for k in range(n_out):
        mine = k == where
        per = N * T * (1 + (stretch if mine and stretch else 0.0))
        top = level if mine and level is not None and level > VDD / 2 else hi
        low = level if mine and level is not None and level < VDD / 2 else lo
        steps = int(round(per / STEP))
        for i in range(steps):
            x = i / steps
            y = prev_low if i == 0 else (top if x < 0.5 else low)
            t.append(now + i * per / steps)
            v.append(y)
        now += per
        prev_low = low
    return t, v


def inverted(t, v):
    """The load inverter's output for Q = v, rail to rail."""
    return [VDD - x for x in v]


WHERE = ps.BAND_SETTLE // N + 5      # an output period inside the counted window


def judged(q, y):
    t = q[0]
    return ps.judge(t, q[1], y, T, VDD)


def test_clean_divide_by_two_passes_both_judgments():
    q = wave()
    y = inverted(*q)
    assert judged(q, y) == (2, 2)
    assert ps.judge_loose(q[0], q[1], y, T, VDD) == (2, 2)


@pytest.mark.parametrize("level,ok", [(0.76 * VDD, True), (0.74 * VDD, False)])
def test_q_high_level_just_inside_and_just_past_the_hysteresis(level, ok):
    q = wave(where=WHERE, level=level)
    on_q, _ = judged(q, inverted(*q))
    assert (on_q == 2) is ok, (level, on_q)


@pytest.mark.parametrize("level,ok", [(0.24 * VDD, True), (0.26 * VDD, False)])
def test_q_low_level_just_inside_and_just_past_the_hysteresis(level, ok):
    q = wave(where=WHERE, level=level)
    on_q, _ = judged(q, inverted(*q))
    assert (on_q == 2) is ok, (level, on_q)


@pytest.mark.parametrize("stretch,ok", [(0.009, True), (0.011, False), (-0.009, True), (-0.011, False)])
def test_one_period_just_inside_and_just_past_the_tolerance(stretch, ok):
    """One output period longer or shorter by 0.9 % / 1.1 % of N input periods (the next rise
    moves with it, so one period is off and the rest keep their length)."""
    q = wave(where=WHERE, stretch=stretch)
    on_q, _ = judged(q, inverted(*q))
    assert (on_q == 2) is ok, (stretch, on_q)


def test_looser_judgment_takes_what_the_judgment_refuses():
    """A period 3 % off: the judgment refuses it, the looser one (5 %) takes it; Q at 0.72 VDD:
    refused by 0.75, taken by 0.70."""
    q = wave(where=WHERE, stretch=0.03)
    assert judged(q, inverted(*q))[0] is None and ps.judge_loose(q[0], q[1], inverted(*q), T, VDD)[0] == 2
    q = wave(where=WHERE, level=0.72 * VDD)
    assert judged(q, inverted(*q))[0] is None and ps.judge_loose(q[0], q[1], inverted(*q), T, VDD)[0] == 2


@pytest.mark.parametrize("hi,lo,ok", [(0.91, 0.0, True), (0.89, 0.0, False), (1.0, 0.09, True), (1.0, 0.11, False)])
def test_load_output_swing_just_inside_and_just_past(hi, lo, ok):
    """The inverter's output stops at `hi` VDD (or `lo` VDD) in one output period."""
    q = wave()
    y = inverted(*q)
    # the inverter's output is high while Q is low: the second half of output period WHERE; low
    # while Q is high: the first half of the next
    a, b = (WHERE + 0.5) * N * T - STEP / 2, (WHERE + 1) * N * T + STEP / 2
    c, d = (WHERE + 1) * N * T + STEP / 2, (WHERE + 1.5) * N * T
    y = [min(x, hi * VDD) if a <= t < b else x for t, x in zip(q[0], y)]
    y = [max(x, lo * VDD) if c <= t < d else x for t, x in zip(q[0], y)]
    _, on_y = judged(q, y)
    assert (on_y == 2) is ok, (hi, lo, on_y)


def test_levels_of_q_are_the_lowest_high_and_the_highest_low():
    q = wave(where=WHERE, level=0.95)
    hi, lo = ps.q_levels(q[0], q[1], T, VDD, ps.BAND_SETTLE)
    assert abs(hi - 0.95) < 0.01 and abs(lo - 0.0) < 0.01, (hi, lo)


def fake_batch(passing):
    return lambda pts: {(k, f): {"inv": passing(f), "chain": True, "inv_loose": True, "chain_loose": True}
                        for k, f in pts}


def test_a_failing_point_between_grid_points_splits_the_band():
    """Passes from 3 to 9 GHz but not at 6.10 GHz (between two 0.25 GHz points): two runs, the
    longer (3.00-6.05) the band, the other an island."""
    b, res = ps.bands(["k"], fake_batch(lambda f: 3e9 <= f <= 9e9 and f != round(6.1e9)), criteria=("inv",))
    band = b[("k", "inv")]
    assert (band[0], band[1]) == (round(3e9), round(6.05e9)) and band.islands == [(round(6.15e9), round(9e9))], band
    assert ("k", round(6.1e9)) in res


def test_an_island_between_coarse_points_has_refined_edges_and_unsimulated_points_never_pass():
    """An island 4.55-4.65 GHz (no 0.25 GHz point in it) is never found; one 4.45-4.80 GHz (holding
    4.50 and 4.75) keeps its 0.05 GHz edges."""
    b, res = ps.bands(["k"], fake_batch(lambda f: 6e9 <= f <= 8e9 or round(4.55e9) <= f <= round(4.65e9)),
                      criteria=("inv",))
    assert b[("k", "inv")].islands == [] and ("k", round(4.6e9)) not in res
    b, _ = ps.bands(["k"], fake_batch(lambda f: 6e9 <= f <= 8e9 or round(4.45e9) <= f <= round(4.8e9)),
                    criteria=("inv",))
    assert b[("k", "inv")].islands == [(round(4.45e9), round(4.8e9))], b[("k", "inv")].islands


def test_mode_offsets_follow_the_supply():
    assert (ps.mode_offset(2, "tt"), ps.mode_offset(3, "tt")) == (0.60, 0.40)
    assert (ps.mode_offset(2, "ss"), ps.mode_offset(3, "ss")) == (0.54, 0.36)
    assert (ps.mode_offset(2, "ss120"), ps.mode_offset(3, "ss120")) == (0.60, 0.40)


def test_corner_table_is_the_liberty_s():
    """Every corner of the Liberty (sim/charlib.py) is the same row of sim/corners.py: models,
    temperature and supply."""
    for k, (_, mos, res, cap, temp, vdd) in charlib.CORNERS.items():
        c = corners.corner(k)
        assert (c.mos, c.res, c.cap, c.temp, c.vdd) == (mos, res, cap, temp, vdd), (k, c)
    assert corners.label("ss") == "SS 1.08 V 125 C" and corners.label("ss120") == "SS 1.20 V 125 C"
    with pytest.raises(ValueError, match="unknown corner 'xx'"):
        corners.corner("xx")
    assert math.isclose(ps.corner_vdd("ss"), 1.08)
