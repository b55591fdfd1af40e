"""The temperature map: bad input is a clear error; committed bands re-checked on the extracted
cell by the band method (the edges and two seeded points inside pass with both loads, one edge step
beyond each edge fails); a band claimed one edge step too wide or too narrow is caught; the unmet
rows behind the map measured at the edges that set them. The map is at the corner table's corners
(TT 1.20 V, SS 1.08 V, each at every temperature) under the judgment of sim/prescaler.py."""
import os
import sys

import pytest

from conftest import BUILD, REPO, run

sys.path.insert(0, os.path.join(REPO, "sim"))
import tempmap  # noqa: E402
import prescaler as ps  # noqa: E402
import unmet  # noqa: E402

TABLE = os.path.join(REPO, "reports", "tempmap.md")
SCRIPT = os.path.join(REPO, "sim", "tempmap.py")


def pool():
    """One ngspice per CPU (at most 4); a point simulated once per test run (the tests share the
    run's point cache: the same netlist, key and frequency give the same answer)."""
    return tempmap.Pool(min(4, len(os.sched_getaffinity(0))), cache=os.path.join(BUILD, "tempmap_points"))


def test_bad_input_is_a_clear_error(tmp_path):
    net = str(tmp_path / "x.sp")
    open(net, "w").write("* empty\n")
    for opt, word in (("--corners=tt,xx", "unknown corner 'xx'"), ("--temps=27,200", "unknown temperature '200'"),
                      ("--temps=hot", "unknown temperature 'hot'"), ("--vbn=0,abc", "VBN bias 'abc' is not a number"),
                      ("--vbn=0.9", "outside -0.6..0.6 V")):
        p = run([sys.executable, SCRIPT, net, "x", opt])
        assert p.returncode != 0 and word in p.stderr, (opt, p.stderr)
        assert "Traceback" not in p.stderr


def test_ci_subset_holds(pex):
    """The four TT 150 C divide-by-2 bands (every bias) hold at their edges, one step beyond
    each edge fails, and two seeded points inside each pass; forward body bias moves the band
    (VBN +0.3 V against 0 V) by more than one edge step. `make tempmap-check` checks every
    0.05 GHz point inside."""
    net, sub = pex
    committed = tempmap.read_table(TABLE)
    assert len(committed) >= 64, "the committed map has every corner, temperature, bias and mode"
    keys = [("tt", 150, v, 2) for v in (-0.3, 0.0, 0.15, 0.3)]
    bad = tempmap.verify(net, sub, {k: committed[k] for k in keys}, pool(), inside=2)
    assert not bad, bad
    b0, b3 = committed[("tt", 150, 0.0, 2)], committed[("tt", 150, 0.3, 2)]
    assert abs(b3[1] - b0[1]) > ps.FINE or abs(b3[0] - b0[0]) > ps.FINE, (b0, b3)


def test_a_band_one_step_off_is_caught(pex):
    """The same check on the TT 150 C /2 band at VBN 0 claimed one edge step (0.05 GHz) too high
    and one too low at each edge: every one of the four claims fails."""
    net, sub = pex
    k = ("tt", 150, 0.0, 2)
    lo, hi = tempmap.read_table(TABLE)[k]
    for claim in ((lo, hi + ps.FINE), (lo, hi - ps.FINE), (lo - ps.FINE, hi), (lo + ps.FINE, hi)):
        claim = tuple(round(x) for x in claim)
        bad = tempmap.verify(net, sub, {k: claim}, pool())
        assert bad, f"a band claimed as {claim} against the committed {(lo, hi)} was not caught"


# unmet rows of the map: the band common to TT and SS (both modes) at each temperature, without bias
# and with each corner's chosen bias (the committed guaranteed-range table's)
def chosen_bias(temp):
    """{corner: VBN} each corner takes at `temp` in the committed guaranteed-range table."""
    text = open(TABLE).read().split("## Guaranteed division range per temperature")[1]
    for line in text.splitlines():
        w = [x.strip() for x in line.strip().strip("|").split("|")]
        if w and w[0] == str(temp):
            return {c: float(w[2 + i].split(" V")[0]) for i, c in enumerate(("tt", "ss"))}
    raise AssertionError(f"no {temp} C row in the guaranteed-range table of {TABLE}")


def unbiased(t):
    return [(c, t, 0.0) for c in ("tt", "ss")]


def biased(t):
    return [(c, t, v) for c, v in chosen_bias(t).items()]


COMMON = {"tempmap_m40c_unbiased": unbiased(-40), "tempmap_m40c_biased": biased(-40),
          "tempmap_27c_unbiased": unbiased(27), "tempmap_27c_biased": biased(27),
          "tempmap_125c_unbiased": unbiased(125), "tempmap_125c_biased": biased(125),
          "tempmap_150c_unbiased": unbiased(150), "tempmap_150c_biased": biased(150)}


def binding(claims, keys):
    """The bands that set a common band's edges: (the key with the highest bottom, the key with the
    lowest top)."""
    return max(keys, key=lambda k: claims[k][0]), min(keys, key=lambda k: claims[k][1])


def test_unmet_prescaler_figures(pex):
    """Unmet rows tempmap_*: the width of the band where both modes divide at TT and at SS (min of
    the tops - max of the bottoms; negative: a gap), measured at the two edges that set it: the
    highest bottom and the lowest top of the committed bands pass on the extracted cell with both
    loads and one step beyond each fails. The other edges of these bands are the map's (make
    tempmap-check)."""
    net, sub = pex
    committed = tempmap.read_table(TABLE)
    keys = sorted({k + (r,) for ks in COMMON.values() for k in ks for r in (2, 3)}, key=str)
    claims = {k: committed[k] for k in keys}
    assert all(v[0] for v in claims.values()), claims
    edges = {}
    for ks in COMMON.values():
        lo_k, hi_k = binding(claims, [k + (r,) for k in ks for r in (2, 3)])
        edges.setdefault(lo_k, set()).add("lo")
        edges.setdefault(hi_k, set()).add("hi")
    which = {k: "both" if len(e) == 2 else next(iter(e)) for k, e in edges.items()}
    bad = tempmap.verify(net, sub, {k: claims[k] for k in which}, pool(), edges=which)
    assert not bad, bad
    for row, ks in COMMON.items():
        bands = [claims[k + (r,)] for k in ks for r in (2, 3)]
        unmet.check(row, round((min(b[1] for b in bands) - max(b[0] for b in bands)) / 1e9, 2))


# ---------------------------------------------------------------- a subset run and the guaranteed range
# The map's report path (sim/tempmap.py main: bands, table, guaranteed range, report and picture)
# run as `make tempmap TEMPS=... CORNERS=...` runs it, on points taken from the map's own point
# cache, filled here with made-up bench results (no simulation: about 2 s a run). The netlist named
# is the case that ngspice aborts (tests/fixtures/c-aborted-run): a point missing from the cache
# would be simulated and end the run with an error, never pass unnoticed.
FAKE_NET = os.path.join(REPO, "tests", "fixtures", "c-aborted-run", "prescaler_aborts_at_20ns.spice")
# made-up both-load bands (GHz) per (corner, temp, vbn, ratio); every other key divides nowhere
FAKE = {("tt", 150, -0.3, 2): (5.90, 9.10), ("tt", 150, -0.3, 3): (5.65, 9.20),
        ("tt", 150, 0.0, 2): (6.40, 9.40), ("tt", 150, 0.0, 3): (9.15, 9.65),
        ("ss", 150, -0.3, 2): (3.55, 5.60), ("ss", 150, -0.3, 3): (3.70, 5.85),
        ("ss", 150, 0.0, 2): (3.00, 6.05), ("ss", 150, 0.0, 3): (4.10, 6.30)}


def fill_cache(folder, keys):
    """The map's point cache for every grid point of `keys`, from FAKE (through ps.point_cache and
    tempmap.cache_key, as sim/tempmap.py reads it)."""
    fs = sorted(set(ps.grid(tempmap.F_LO, tempmap.F_HI)) | set(ps.grid(tempmap.F_LO, tempmap.F_HI, ps.FINE)))
    for k in keys:
        lo, hi = FAKE.get(k, (None, None))
        for f in fs:
            ok = lo is not None and round(lo * 1e9) <= f <= round(hi * 1e9)
            n = k[3] if ok else None
            r = {"q": n, "y": n, "inv": ok, "chain": ok, "qc": n, "q_loose": n, "y_loose": n, "inv_loose": ok,
                 "chain_loose": ok, "qc_loose": n, "power": 2.0e-4, "ibn": -1e-8}
            ps.point_cache(folder, tempmap.cache_key((FAKE_NET, "ROW") + k + (f,)), lambda r=r: r)


def make_command(**var):
    """The command `make tempmap` runs with these variables (make -n), as a list of words."""
    import shlex
    p = run(["make", "-n", "-s", "tempmap"] + [f"{k}={v}" for k, v in var.items()], cwd=REPO)
    assert p.returncode == 0, p.stderr
    lines = p.stdout.replace("\\\n", " ").splitlines()
    cmd = [line for line in lines if "sim/tempmap.py" in line]
    assert len(cmd) == 1, p.stdout
    return shlex.split(cmd[0])


def run_make_tempmap(tmp_path, **var):
    """`make tempmap` with `var` on the made-up points: the Makefile's own command, with only the
    netlist, the cache folder and the subset folder moved into this test's folder."""
    w = make_command(**var)
    i = next(j for j, x in enumerate(w) if x.endswith("sim/tempmap.py"))
    w[i + 1:i + 3] = [FAKE_NET, "ROW"]
    for opt, val in (("--cache", str(tmp_path / "cache")), ("--subset-dir", str(tmp_path / "subset")),
                     ("--jobs", "2")):
        assert opt in w, (opt, w)
        w[w.index(opt) + 1] = val
    temps = [int(x) for x in var["TEMPS"].split(",")]
    corners = var["CORNERS"].split(",")
    vbns = [float(x) for x in var.get("VBN", "-0.3,0,0.15,0.3").split(",")]
    os.makedirs(tmp_path / "cache", exist_ok=True)
    fill_cache(str(tmp_path / "cache"), [(c, t, v, r) for c in corners for t in temps for v in vbns for r in (2, 3)])
    w[0] = sys.executable if w[0].endswith("python") or w[0].endswith("python3") else w[0]
    return run(w, cwd=REPO), w


def committed_files():
    return {n: open(os.path.join(REPO, "reports", n), "rb").read() for n in ("tempmap.md", "tempmap.png")}


def guaranteed_section(text):
    return text.split("## Guaranteed division range per temperature")[1]


def test_subset_leaves_the_committed_map_and_guarantees_nothing_from_one_corner(tmp_path):
    """`make tempmap TEMPS=150 CORNERS=tt` (the README's subset form): reports/tempmap.md and .png keep
    every byte; the subset's report and picture go to the subset folder, name the corners run (TT),
    and hold no guaranteed-range row: one corner is not the map's corners (SS is named missing),
    although the made-up TT bands would give 5.90-9.10 GHz as the old code's 'guaranteed' range."""
    before = committed_files()
    p, w = run_make_tempmap(tmp_path, TEMPS="150", CORNERS="tt")
    assert p.returncode == 0, p.stderr[-2000:]
    assert "reports/tempmap.md" in w and "reports/tempmap.png" in w, w   # the Makefile names the full map's files
    assert committed_files() == before, "a subset run changed reports/tempmap.md or tempmap.png"
    md = open(tmp_path / "subset" / "tempmap.md").read()
    assert os.path.getsize(tmp_path / "subset" / "tempmap.png") > 1000
    assert "(a subset)" in md and "corners TT; temperatures 150 C" in md, md[:600]
    assert "| TT | 150 | -0.30 | 5.90 | 9.10 | 5.65 | 9.20 |" in md, md   # the subset's own bands are there
    g = guaranteed_section(md)
    assert not [x for x in g.splitlines() if x.startswith("|")], g
    assert "missing: SS" in g and "None stated" in g, g
    assert "5.90-9.10" not in g, g
    printed = p.stdout.split("\n| TT | 150 | 0.30 |")[1].split("\n", 1)[1]    # what follows the map's table
    assert "None stated" in printed and "missing: SS" in printed and "5.90-9.10" not in printed, p.stdout
    assert "reports/tempmap.md and reports/tempmap.png left as they are" in p.stderr, p.stderr


def test_subset_with_both_corners_states_their_intersection(tmp_path):
    """A subset with TT and SS at 150 C (VBN -0.3 and 0 V) states the guaranteed range there, the
    intersection of the two corners' bands, says it chose among the biases run, and still leaves the
    committed map as it is."""
    before = committed_files()
    p, _ = run_make_tempmap(tmp_path, TEMPS="150", CORNERS="tt,ss", VBN="-0.3,0")
    assert p.returncode == 0, p.stderr[-2000:]
    assert committed_files() == before
    md = open(tmp_path / "subset" / "tempmap.md").read()
    assert "corners TT, SS; temperatures 150 C; VBN -0.30, +0.00 V" in md, md[:600]
    g = guaranteed_section(md)
    # TT -0.3 V: both modes 5.90-9.10; SS: -0.3 V 3.70-5.60 (wider than 0 V 4.10-6.05 by fmax/fmin)
    assert "| 150 | none | -0.30 V, 5.90-9.10 | -0.30 V, 3.70-5.60 | none |" in g, g
    assert "chooses among the biases it ran (-0.30, +0.00 V)" in g, g


def band(lo, hi):
    return (lo * 1e9, hi * 1e9, None, None, False, False, {})


def res_of(bands):
    """Band results {(corner, temp, vbn, ratio): band} from {(corner, vbn): ((lo2, hi2), (lo3, hi3))} at 27 C."""
    return {(c, 27, v, r): band(*b[r - 2]) for (c, v), b in bands.items() for r in (2, 3)}


def test_guaranteed_needs_every_corner():
    """guaranteed() refuses a run without SS (or without TT), and one whose results lack a corner's
    band, naming what is missing."""
    res = res_of({("tt", 0.0): ((5.2, 9.7), (5.7, 10.2)), ("ss", 0.0): ((3.3, 5.85), (3.4, 6.2))})
    for corners, miss in ((["tt"], "SS"), (["ss"], "TT")):
        with pytest.raises(tempmap.NotGuaranteed, match=f"missing: {miss}"):
            tempmap.guaranteed(res, [27], corners, [0.0])
    del res[("ss", 27, 0.0, 3)]
    with pytest.raises(tempmap.NotGuaranteed, match=r"SS 27 C VBN \+0.00 V /3 is missing"):
        tempmap.guaranteed(res, [27], ["tt", "ss"], [0.0])


@pytest.mark.parametrize("swap", [False, True])
def test_guaranteed_is_the_intersection(swap):
    """Unequal TT and SS bands, in both orders (the higher band at TT, then at SS): the guaranteed range
    is the highest bottom to the lowest top, without bias and with each corner's chosen bias; two
    bands that do not overlap give none."""
    hi_b, lo_b = ((5.2, 9.7), (5.7, 10.2)), ((3.3, 5.85), (3.4, 6.2))    # both modes: 5.70-9.70, 3.40-5.85
    a, b = (lo_b, hi_b) if swap else (hi_b, lo_b)
    res = res_of({("tt", 0.0): a, ("ss", 0.0): b,
                  ("tt", 0.3): ((6.0, 6.5), (6.1, 6.6)), ("ss", 0.3): ((6.0, 6.5), (6.1, 6.6))})
    lines, summary = tempmap.guaranteed(res, [27], ["tt", "ss"], [0.0, 0.3])
    s = summary[27]
    assert s["zero"] == (5.70e9, 5.85e9), s
    assert s["chosen"]["tt"][0] == s["chosen"]["ss"][0] == 0.0, s   # the widest band of each corner
    assert s["g"] == (5.70e9, 5.85e9), s
    assert lines[-1] == ("| 27 | 5.70-5.85 | +0.00 V, 3.40-5.85 | +0.00 V, 5.70-9.70 | 5.70-5.85 |" if swap else
                         "| 27 | 5.70-5.85 | +0.00 V, 5.70-9.70 | +0.00 V, 3.40-5.85 | 5.70-5.85 |"), lines
    # no overlap: TT 6.00-9.70 against SS 3.40-5.85 -> none
    res2 = res_of({("tt", 0.0): ((6.0, 9.7), (6.0, 10.2)) if not swap else lo_b,
                   ("ss", 0.0): lo_b if not swap else ((6.0, 9.7), (6.0, 10.2))})
    _, s2 = tempmap.guaranteed(res2, [27], ["tt", "ss"], [0.0])
    assert s2[27]["zero"] is None and s2[27]["g"] is None, s2


def test_full_map_is_every_temperature_corner_and_bias():
    """Only the full lists (in any order) make the full map; one value fewer of any list is a subset."""
    full = (list(tempmap.TEMPS_KNOWN), list(tempmap.CORNER_OF), list(tempmap.VBN_FULL))
    assert tempmap.is_full(*full)
    assert tempmap.is_full(full[0][::-1], full[1][::-1], full[2][::-1])
    for i in range(3):
        part = [list(x) for x in full]
        part[i] = part[i][1:]
        assert not tempmap.is_full(*part), part
