"""The temperature map: bad input is a clear error; committed bands re-checked on the extracted
cell by the band method (the edges and two seeded points inside pass with both loads, one edge step
beyond each edge fails); a band claimed one edge step too wide or too narrow is caught; the unmet
rows behind the map measured at the edges that set them. The map is at the corner table's corners
(TT 1.20 V, SS 1.08 V, each at every temperature) under the judgment of sim/prescaler.py."""
import os
import sys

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
