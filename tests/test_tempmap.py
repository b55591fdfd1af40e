"""The temperature map: bad input is a clear error; the CI subset (TT, 150 C, every bias, both modes)
regenerated from the extracted cell agrees with the committed table; a table
with one edge moved is caught; the map shows forward body bias acting at 150 C."""
import os
import sys

from conftest import REPO, run

sys.path.insert(0, os.path.join(REPO, "sim"))
import tempmap  # noqa: E402
import unmet  # noqa: E402

TABLE = os.path.join(REPO, "reports", "tempmap.md")
SCRIPT = os.path.join(REPO, "sim", "tempmap.py")


def test_bad_input_is_a_clear_error(tmp_path):
    net = str(tmp_path / "x.sp")
    open(net, "w").write("* empty\n")
    for opt, word in (("--corners=tt,xx", "unknown corner 'xx'"), ("--temps=27,200", "unknown temperature '200'"),
                      ("--temps=hot", "unknown temperature 'hot'"), ("--vbn=0,abc", "VBN bias 'abc' is not a number"),
                      ("--vbn=0.9", "outside -0.6..0.6 V")):
        p = run([sys.executable, SCRIPT, net, "x", opt])
        assert p.returncode != 0 and word in p.stderr, (opt, p.stderr)
        assert "Traceback" not in p.stderr


def test_ci_subset_agrees_with_committed_table(pex):
    net, sub = pex
    committed = tempmap.read_table(TABLE)
    assert len(committed) >= 32, "the committed map has every corner, temperature, bias and mode"
    # the eight TT 150 C bands (every bias, both modes); the whole map is `make tempmap`. With one
    # OpenMP thread per ngspice (sim/divbench.py spiceinit) they take minutes on two cores, not 30
    keys = [("tt", 150, v, r) for v in (-0.3, 0.0, 0.15, 0.3) for r in (2, 3)]
    res = tempmap.bands(net, sub, keys, tempmap.Pool(min(4, len(os.sched_getaffinity(0)))))
    bad = tempmap.check(res, committed)
    assert not bad, bad
    # the checker: the same results against a table with one fmax moved by 5 % disagree
    k = ("tt", 150, 0.3, 2)
    moved = dict(committed)
    moved[k] = (committed[k][0], committed[k][1] * 1.05)
    assert any("fmax" in b for b in tempmap.check(res, moved))
    # forward body bias visibly moves the divide-by-2 band at 150 C (more than the tolerance):
    # the regenerated biased band against the regenerated unbiased one
    b0, b3 = res[("tt", 150, 0.0, 2)], res[("tt", 150, 0.3, 2)]
    assert b0 and b3
    assert abs(b3[1] / b0[1] - 1) > 0.02 or abs(b3[0] / b0[0] - 1) > 0.02, (b0, b3)


def test_unmet_prescaler_figures(pex):
    """Unmet rows tempmap_125c_unbiased and prescaler_fmax_tt: at 125 C without bias the
    both-modes bands of TT and SS do not meet; the divide-by-2 fmax at TT 27 C is short of 14 GHz."""
    net, sub = pex
    keys = [(c, 125, 0.0, r) for c in ("tt", "ss") for r in (2, 3)] + [("tt", 27, 0.0, 2)]
    res = tempmap.bands(net, sub, keys, tempmap.Pool(min(4, len(os.sched_getaffinity(0)))))
    b125 = [res[k] for k in keys[:4]]
    assert all(b125), res
    width = (min(b[1] for b in b125) - max(b[0] for b in b125)) / 1e9
    unmet.check("tempmap_125c_unbiased", round(width, 2))
    assert res[("tt", 27, 0.0, 2)], res
    unmet.check("prescaler_fmax_tt", round(res[("tt", 27, 0.0, 2)][1] / 1e9, 2))
