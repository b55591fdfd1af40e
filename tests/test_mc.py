"""Monte Carlo of the extracted prescaler (sim/mc.py, reports/mc.md), judged by the band method
(prescaler.bench, inverter load) with fmax found by a walk from F_REF: bad input is a clear
error; the walk visits what it says (a band with a gap above it ends at the gap, a die that does
not divide at F_REF fails, the top is marked) and its pattern gives back fmax; the draw varies
the devices (a "Monte Carlo" of identical dies is caught); every run of one seed draws the same
die (a different draw is caught); the nominal die (the kit's plain TT, no seed) has the fmax of
the committed temperature map's TT 27 C inverter-load band (sampled at F_REF and its top edge); the CI subset (the first mc.CI_DIES
dies of reports/mc_samples.csv, VBN 0 and +0.3 V, both modes) regenerated from the extracted cell
agrees with the committed rows (exactly from the same netlist, else within mc.TOLERANCE, one
fine step: see mc.py); a damaged table fails that check; the committed PNG is a real picture of
both biases."""
import copy
import os
import sys

from conftest import REPO, run

sys.path.insert(0, os.path.join(REPO, "sim"))
import mc  # noqa: E402

CSV = os.path.join(REPO, "reports", "mc_samples.csv")
PNG = os.path.join(REPO, "reports", "mc.png")
TEMPMAP = os.path.join(REPO, "reports", "tempmap.md")
SCRIPT = os.path.join(REPO, "sim", "mc.py")
CI_VBN = (0.0, 0.3)


def test_bad_input_is_a_clear_error(tmp_path):
    net = str(tmp_path / "x.sp")
    open(net, "w").write("* empty\n")
    cpu = min(os.sched_getaffinity(0))
    for opts, word in (((f"--cpus={cpu}", "--jobs=2"), "at most 1 ngspice processes"),
                       (("--jobs=0",), "ngspice processes (one per CPU"),
                       (("--vbn=0,0.9",), "outside -0.6..0.6 V"),
                       (("--vbn=0,abc",), "is not a list of numbers"), (("--model=ff",), "unknown model 'ff'"),
                       (("--samples=0",), "at least 1"), (("--cpus=99999",), "none of CPUs 99999")):
        p = run([sys.executable, SCRIPT, net, "x", *opts])
        assert p.returncode != 0 and word in p.stderr, (opts, p.stderr)
        assert "Traceback" not in p.stderr


class FakeRunner:
    """Runner.run without ngspice: the walk character of each job from a function of
    (key, frequency); records every point asked for."""
    quiet = True

    def __init__(self, char):
        self.char, self.done, self.asked = char, 0, []

    def run(self, jobs, label):
        out = {}
        for j in jobs:
            c = self.char(j[:3], j[3])
            out[j] = (c == str(j[1]), c)
            self.asked.append(j)
            self.done += 1
        return out


def test_the_walk_visits_what_it_says():
    """A band 5-10.35 GHz (/2) with another passing run at 11-12 GHz above a gap; a /3 die that
    divides by 2 at F_REF; a band past the top; a band ending just above a grid point."""
    def char(k, f):
        g = f / 1e9
        if k[0] == "gap":
            return "2" if 5 <= g <= 10.35 + 1e-9 or 11 <= g <= 12 else "."
        if k[0] == "two":
            return "2"
        if k[0] == "wide":
            return "2"
        return "3" if g <= 9.0 + 1e-9 else "."      # "grid": passes 9.00, fails 9.05
    keys = [("gap", 2, 0.0), ("two", 3, 0.0), ("wide", 2, 0.3), ("grid", 3, 0.3)]
    fake = FakeRunner(char)
    res, pats = mc.fmax_all(fake, keys)
    assert res[keys[0]] == (10.35e9, False) and pats[keys[0]] == "2" * 10 + "./22."
    assert res[keys[1]] is None and pats[keys[1]] == "2"
    n_top = int(round((mc.F_TOP - mc.F_REF[2]) / mc.COARSE)) + 1
    assert res[keys[2]] == (mc.F_TOP, True) and pats[keys[2]] == "2" * n_top + "*"
    assert res[keys[3]] == (9.0e9, False) and pats[keys[3]] == "33333./."
    # every key's points: F_REF first, then in order; nothing asked twice; the gap's second run never visited
    for k in keys:
        fs = [j[3] for j in fake.asked if j[:3] == k]
        assert fs[0] == mc.F_REF[k[1]] and len(set(fs)) == len(fs)
        assert all(f <= 10.5e9 for f in fs) if k[0] == "gap" else True
    assert fake.done == sum(len(p.rstrip("*").replace("/", "")) for p in pats.values())
    # the pattern gives back fmax
    for k in keys:
        assert mc.walk_fmax(pats[k], k[1]) == res[k]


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
    # every fmax is the one its walk gives
    for s in seeds:
        for r in (2, 3):
            for v in mc.csv_vbns(committed):
                w = mc.walk_fmax(committed[s][mc.pcol(r, v)], r)
                got = committed[s][mc.col(r, v)]
                assert (w is None and got is None) or abs(w[0] / 1e9 - got) < 1e-6, (s, r, v, w, got)
    # fmax lands on the 0.05 GHz lattice, so equal values recur; still many distinct values and a
    # sigma of several percent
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
            r, die = mc.simulate(net, sub, 8e9, 2, 0.0, seed, model, mc.cpu_list(mc.CPUS))
            rows[model].append({"seed": seed, "glob": die["glob"], "dev": die["dev"],
                                "fmax": {(2, 0.0): (8e9, False) if r["inv"] else None}})
    flat = mc.spread_problems(rows["nominal"])
    assert any("delvto" in b for b in flat) and any("ctl" in b for b in flat), flat
    varied = [b for b in mc.spread_problems(rows["both"]) if "fmax" not in b]
    assert not varied, varied
    # the cell (XDUT1: X0..X5) and the load inverter (XLOAD: its two devices)
    assert sorted(rows["both"][0]["dev"]) == sorted([f"n.xdut1.x{i}" for i in range(6)]
                                                    + ["n.xload.xn0", "n.xload.xp0"]), rows["both"][0]["dev"]


def test_another_draw_for_the_same_seed_is_caught(pex):
    net, sub = pex
    runner = mc.Runner(net, sub, "both", jobs=1, quiet=True)
    runner.one((1000, 2, 0.0, 8e9))
    first = runner.dies[1000]
    runner.one((1000, 2, 0.3, 9e9))        # same seed, another bias and frequency: same die
    assert runner.dies[1000] == first
    damaged = copy.deepcopy(first)
    damaged["dev"]["n.xdut1.x0"]["delvto"] += 1e-3
    runner.dies[1000] = damaged
    try:
        runner.one((1000, 3, 0.0, 8e9))
    except RuntimeError as e:
        assert "another device set" in str(e)
    else:
        raise AssertionError("a different draw for the same seed went unnoticed")


def test_nominal_die_matches_the_temperature_map(pex, monkeypatch):
    """With the kit's plain TT (no seed) the runner's fmax at VBN 0 is the top of the committed
    TT 27 C inverter-load band of reports/tempmap.md (band method, longest run), within one fine
    step: that table comes from another deck (the chain load's cells on the same clock), which may
    flip a marginal edge point. Sampled at the edges: the nominal die divides at F_REF (inside that
    band) and one fine step below the top, and fails two fine steps above it. (The walk itself is
    checked by test_the_walk_visits_what_it_says and, on a real die, by the CI subset below.) The
    runner judges here as the map does (the judgment of sim/prescaler.py, mc.SFX ""); reports/mc.md
    is still the looser judgment's (unmet row spec_reports_slow_corner)."""
    monkeypatch.setattr(mc, "SFX", "")
    net, sub = pex
    runner = mc.Runner(net, sub, "nominal", quiet=True)
    committed = mc.read_inv_bands(TEMPMAP)
    want = {}
    for r in (2, 3):
        band = committed[("tt", 27, 0.0, r)]
        assert band and band[0] <= mc.F_REF[r] <= band[1], (r, band)
        top = band[1]
        want.update({(None, r, 0.0, round(mc.F_REF[r])): True,
                     (None, r, 0.0, round(top - mc.TOLERANCE)): True,
                     (None, r, 0.0, round(top + mc.TOLERANCE + mc.FINE)): False})
    got = runner.run(list(want), "nominal")
    bad = {j: got[j] for j in want if got[j][0] != want[j]}
    assert not bad, (bad, committed[("tt", 27, 0.0, 2)], committed[("tt", 27, 0.0, 3)])


def test_inverter_band_reader(tmp_path):
    """read_inv_bands takes the inverter-load band (the first of the two) by column name."""
    p = tmp_path / "t.md"
    p.write_text("| corner | T C | VBN V | /2 fmin | /2 fmax | /3 fmin | /3 fmax | /2 inv / chain load | "
                 "/3 inv / chain load |\n|---|---|---|---|---|---|---|---|---|\n"
                 "| TT | 27 | 0.00 | 1.15 | 11.30 | 5.70 | 11.60 | 1.15-11.30 / 1.20-10.95 | 5.70-11.60 / - |\n"
                 "| SS | 27 | 0.30 | 1.00* | 9.00 | - | - | 1.00*-9.00 / 1.00*-8.50 | - / - |\n")
    b = mc.read_inv_bands(str(p))
    assert b[("tt", 27, 0.0, 2)] == (1.15e9, 11.30e9) and b[("tt", 27, 0.0, 3)] == (5.70e9, 11.60e9)
    assert b[("ss", 27, 0.3, 2)] == (1.00e9, 9.00e9) and b[("ss", 27, 0.3, 3)] is None


def test_ci_subset_agrees_with_committed_rows(pex):
    net, sub = pex
    committed = mc.read_csv(CSV)
    seeds = sorted(committed)[:mc.CI_DIES]
    base = seeds[0] - int(committed[seeds[0]]["sample"])
    rows, runner = mc.run_samples(net, sub, seeds, list(CI_VBN), "both", base=base, quiet=True)
    # every run of a die drew the same devices (Runner raises otherwise) and each die was run
    assert sorted(runner.dies) == seeds
    bad = mc.check(rows, committed)
    assert not bad, bad
    # the checker: a table with one fmax moved by 5 %, a die that divides marked as failing,
    # another drawn parameter, or another walk, disagrees
    s = seeds[0]
    for column, change in ((mc.col(2, 0.0), lambda x: x * 1.05), (mc.col(2, 0.0), lambda x: None),
                           ("x0_delvto", lambda x: x + 1e-3), ("sg13g2_lv_nmos_ctl", lambda x: x * 1.01),
                           (mc.pcol(2, 0.0), lambda x: ("3" if x[0] != "3" else ".") + x[1:])):
        damaged = copy.deepcopy(committed)
        assert damaged[s][column] is not None
        damaged[s][column] = change(damaged[s][column])
        for tol in (None, 0.0, mc.TOLERANCE):
            found = mc.check(rows, damaged, tol)
            assert any(column in b for b in found), (column, tol, found)


def test_check_is_exact_for_the_same_netlist():
    """From the same netlist walks and fmax must be identical; against another netlist fmax may
    move by one fine step (a flip of the last fine point), the 0.25 GHz part of the walk not at all;
    a committed fmax that is not its walk's is caught."""
    def rows_for(walk, netlist):
        fm = mc.walk_fmax(walk, 2)
        row = {"seed": 1000, "netlist": "a" * 16, "glob": {g: 1.0 for g in mc.GLOBALS},
               "dev": {d: {"delvto": 0.01, "factuo": 0.99} for d, _ in mc.DEV_COLS},
               "fmax": {(2, 0.0): mc.walk_fmax("2222222222./22.", 2)}, "pattern": {(2, 0.0): "2222222222./22."}}
        want = dict({g: 1.0 for g in mc.GLOBALS}, netlist=netlist, x0_delvto=0.01, x1_delvto=0.01, x0_factuo=0.99)
        want[mc.col(2, 0.0)] = None if fm is None else round(fm[0] / 1e9, 2)
        want[mc.pcol(2, 0.0)] = walk
        return [row], {1000: want}
    same, other = "a" * 16, "b" * 16
    assert mc.walk_fmax("2222222222./22.", 2) == (10.35e9, False)
    for walk, net, ok in (("2222222222./22.", same, True), ("2222222222./22.", other, True),
                          ("2222222222./2.", same, False), ("2222222222./2.", other, True),
                          ("2222222222./222.", other, True), ("2222222222./.", other, False),
                          ("22222222222./.", other, False), ("222222222./2222", other, False),
                          ("3", other, False)):
        rows, committed = rows_for(walk, net)
        bad = mc.check(rows, committed)
        assert (not bad) == ok, (walk, net, bad)
    rows, committed = rows_for("2222222222./22.", other)
    committed[1000][mc.col(2, 0.0)] = 10.30          # not the fmax of its walk
    assert any("is not the fmax of its walk" in b for b in mc.check(rows, committed))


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
