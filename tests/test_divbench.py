"""The divider bench on our extracted Moebius cell: it divides by exactly 2, and the
bench's edge count rejects a wrong ratio and a frequency far above fmax."""
import os
import sys

from conftest import BUILD, REPO

sys.path.insert(0, os.path.join(REPO, "sim"))
import divbench  # noqa: E402


def test_extracted_mobius_divides_by_two(wraps):
    gds = os.path.join(wraps, "jb_mobius_div2", "chk_jb_mobius_div2.gds")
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


def test_etspc_loop_mode_follows_clock_offset(tmp_path):
    """The three-stage ETSPC loop (n, p, n stages) divides by 2 at a 0.45 V clock
    offset and by 3 at 0.32 V (8 GHz, 0.6 V amplitude, TT 27 C, schematic level)."""
    import etspc23_explore as ex
    path = str(tmp_path / "loop.sp")
    ex.netlist("npn", 0.8, 1.0, path)
    r2, _, _ = divbench.run_point(path, "loop", {}, 8e9, 2, offset=0.45, amp=0.6, out="B", periods=60)
    r3, _, _ = divbench.run_point(path, "loop", {}, 8e9, 3, offset=0.32, amp=0.6, out="B", periods=60)
    assert r2 and r2 > 0 and abs(r2 - 2) < 0.02, r2
    assert r3 and r3 > 0 and abs(r3 - 3) < 0.03, r3
    # and the ratio check is not fooled: at 0.45 V it is not a divide-by-3
    rx, _, _ = divbench.run_point(path, "loop", {}, 8e9, 3, offset=0.45, amp=0.6, out="B", periods=60)
    assert rx is None or rx < 0, rx
