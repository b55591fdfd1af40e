"""Monte Carlo of the extracted prescaler (sim/mc.py, reports/mc.md): bad input is a clear
error; the draw varies the devices (a "Monte Carlo" of identical dies is caught); every run of
one seed draws the same die (a different draw is caught); the bench at the kit's plain TT gives
the committed temperature map's TT 27 C fmax; the CI subset (the first 5 dies of
reports/mc_samples.csv, VBN 0 and +0.3 V, both modes) regenerated from the extracted cell agrees
with the committed rows within mc.TOLERANCE (1 %: the last bisection step is 0.82 %, see mc.py);
a damaged table fails that check; the committed PNG is a real picture of both biases."""
import copy
import os
import sys

from conftest import REPO, run

sys.path.insert(0, os.path.join(REPO, "sim"))
import mc  # noqa: E402
import tempmap  # noqa: E402

CSV = os.path.join(REPO, "reports", "mc_samples.csv")
PNG = os.path.join(REPO, "reports", "mc.png")
SCRIPT = os.path.join(REPO, "sim", "mc.py")
CI_DIES = 5   # as make mc-check; about 2 min on two cores with one OpenMP thread per ngspice
CI_VBN = (0.0, 0.3)


def test_bad_input_is_a_clear_error(tmp_path):
    net = str(tmp_path / "x.sp")
    open(net, "w").write("* empty\n")
    for opt, word in (("--jobs=4", "at most 3 ngspice processes"), ("--vbn=0,0.9", "outside -0.6..0.6 V"),
                      ("--vbn=0,abc", "is not a list of numbers"), ("--model=ff", "unknown model 'ff'"),
                      ("--samples=0", "at least 1"), ("--cpus=99", "none of CPUs 99")):
        p = run([sys.executable, SCRIPT, net, "x", opt])
        assert p.returncode != 0 and word in p.stderr, (opt, p.stderr)
        assert "Traceback" not in p.stderr


def test_committed_table_is_a_monte_carlo():
    committed = mc.read_csv(CSV)
    assert len(committed) >= 100, "at least 100 dies"
    seeds = sorted(committed)
    assert seeds == list(range(seeds[0], seeds[0] + len(seeds))), "die i uses seed base+i"
    assert all(int(committed[s]["sample"]) == s - seeds[0] for s in seeds)
    assert {0.0, 0.3} <= set(mc.csv_vbns(committed))
    # continuous draws: every die its own value
    for c in ("x0_delvto", "x1_delvto", "x0_factuo", "sg13g2_lv_nmos_ctl", "sg13g2_lv_pmos_ctl"):
        assert len({committed[s][c] for s in seeds}) == len(seeds), f"{c}: two dies drew the same value"
    # fmax lands on the bisection lattice (32 values per grid step), so equal values recur;
    # still many distinct values and a sigma of several percent
    for r in (2, 3):
        xs = [committed[s][mc.col(r, 0.0)] for s in seeds if committed[s][mc.col(r, 0.0)] is not None]
        mu, sd = mc.stats(xs)
        assert len(set(xs)) >= 20 and sd / mu > 0.05, (r, len(set(xs)), mu, sd)


def test_identical_dies_are_not_a_monte_carlo(pex):
    """The spread check: two seeds of the kit's plain TT (no statistics) draw identical dies and
    are rejected; the same two seeds of the statistical model draw different dies."""
    net, sub = pex
    rows = {}
    for model in ("nominal", "both"):
        rows[model] = []
        for seed in (1000, 1001):
            n, die = mc.simulate(net, sub, 8e9, 2, 0.0, seed, model, mc.cpu_list(mc.CPUS))
            rows[model].append({"seed": seed, "glob": die["glob"], "dev": die["dev"],
                                "fmax": {(2, 0.0): (8e9, False) if n == 2 else None}})
    flat = mc.spread_problems(rows["nominal"])
    assert any("delvto" in b for b in flat) and any("ctl" in b for b in flat), flat
    varied = [b for b in mc.spread_problems(rows["both"]) if "fmax" not in b]
    assert not varied, varied
    assert len(rows["both"][0]["dev"]) == 8, "6 cell devices and 2 load devices reported"


def test_another_draw_for_the_same_seed_is_caught(pex):
    net, sub = pex
    runner = mc.Runner(net, sub, "both", jobs=1, quiet=True)
    runner.one((1000, 2, 0.0, 8e9))
    first = runner.dies[1000]
    runner.one((1000, 2, 0.3, 9e9))        # same seed, another bias and frequency: same die
    assert runner.dies[1000] == first
    damaged = copy.deepcopy(first)
    damaged["dev"]["n.xdut.x0"]["delvto"] += 1e-3
    runner.dies[1000] = damaged
    try:
        runner.one((1000, 3, 0.0, 8e9))
    except RuntimeError as e:
        assert "another device set" in str(e)
    else:
        raise AssertionError("a different draw for the same seed went unnoticed")


def test_bench_at_nominal_tt_matches_the_temperature_map(pex):
    """With the kit's plain TT (no seed) this bench is the one of tempmap.py: fmax at VBN 0 equals
    the committed TT 27 C row of reports/tempmap.md within the tolerance."""
    net, sub = pex
    runner = mc.Runner(net, sub, "nominal", quiet=True)
    res, pats = mc.fmax_all(runner, [(None, 2, 0.0), (None, 3, 0.0)])
    committed = tempmap.read_table(os.path.join(REPO, "reports", "tempmap.md"))
    for r in (2, 3):
        want = committed[("tt", 27, 0.0, r)][1]
        assert res[(None, r, 0.0)] and abs(res[(None, r, 0.0)][0] / want - 1) <= mc.TOLERANCE, (r, res, want)
        # one run: the highest run (mc) and the longest run (tempmap) are the same band
        assert len(mc.runs_of(pats[(None, r, 0.0)], r)) == 1, pats


def test_ci_subset_agrees_with_committed_rows(pex):
    net, sub = pex
    committed = mc.read_csv(CSV)
    seeds = sorted(committed)[:CI_DIES]
    base = seeds[0] - int(committed[seeds[0]]["sample"])
    rows, runner = mc.run_samples(net, sub, seeds, list(CI_VBN), "both", base=base, quiet=True)
    # every run of a die drew the same devices (Runner raises otherwise) and each die was run
    assert sorted(runner.dies) == seeds
    bad = mc.check(rows, committed)
    assert not bad, bad
    # the regenerated dies differ from each other (nonzero spread)
    assert not mc.spread_problems(rows), mc.spread_problems(rows)
    # the checker: a table with one fmax moved by 5 %, a die that divides marked as failing,
    # or another drawn parameter, disagrees
    s = seeds[1]
    for column, change in ((mc.col(2, 0.3), lambda x: x * 1.05), (mc.col(2, 0.0), lambda x: None),
                           ("x0_delvto", lambda x: x + 1e-3), ("sg13g2_lv_nmos_ctl", lambda x: x * 1.01),
                           (mc.pcol(3, 0.0), lambda x: x[:-1] + ("3" if x[-1] != "3" else "."))):
        damaged = copy.deepcopy(committed)
        assert damaged[s][column] is not None
        damaged[s][column] = change(damaged[s][column])
        found = mc.check(rows, damaged)
        assert any(column in b for b in found), (column, found)
    # within tolerance still passes: 0.5 % moved
    damaged = copy.deepcopy(committed)
    damaged[s][mc.col(2, 0.0)] *= 1.005
    assert not mc.check(rows, damaged)


def test_committed_png_shows_both_biases(tmp_path):
    w, h, px = mc.read_png(PNG)
    assert (w, h) == (1000, 760)
    colours = {}
    for i in range(0, len(px), 3):
        rgb = tuple(px[i:i + 3])
        colours[rgb] = colours.get(rgb, 0) + 1
    for v in (0.0, 0.3):
        assert colours.get(mc.COLOURS[v], 0) > 500, f"no bars for VBN {v}"
    # the picture is the committed table's: redrawing it from the CSV gives the same pixels
    again = str(tmp_path / "again.png")
    p = run([sys.executable, SCRIPT, "-", "x", "--replot", CSV, "--png", again])
    assert p.returncode == 0, p.stderr
    assert mc.read_png(again)[2] == px
