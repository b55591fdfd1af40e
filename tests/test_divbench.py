"""The divider bench on our extracted Moebius cell: it divides by exactly 2, and the
bench's edge count rejects a wrong ratio and a frequency far above fmax."""
import os
import sys

from conftest import BUILD, REPO

sys.path.insert(0, os.path.join(REPO, "sim"))
import divbench  # noqa: E402


def test_extracted_mobius_divides_by_two(signoff):
    gds = os.path.join(BUILD, "signoff", "jb_mobius_div2", "chk_jb_mobius_div2.gds")
    net = divbench.extract(gds, "chk_jb_mobius_div2", os.path.join(BUILD, "pex"))
    text = open(net).read()
    assert "sg13_lv_nmos" in text and " VBN " in text, "bodies on VBN in the extraction"
    r, spread, power = divbench.run_point(net, "chk_jb_mobius_div2", {}, 2e9, 2)
    assert r is not None and abs(r - 2) < 0.01 and spread < 0.05, (r, spread)
    assert 1e-6 < power < 1e-3, power
    # the checker: the same waveform is not a divide-by-3 ...
    r3, _, _ = divbench.run_point(net, "chk_jb_mobius_div2", {}, 2e9, 3)
    assert r3 is None or r3 < 0, r3
    # ... and far above fmax the cell does not pass as a divide-by-2
    rx, _, _ = divbench.run_point(net, "chk_jb_mobius_div2", {}, 30e9, 2)
    assert rx is None or rx < 0, rx
