"""jb_prescaler23 from its extracted layout: divide-by-2 at the nominal clock offset (VDD/2) and
by 3 at the shifted offset (VDD/3), at TT 1.20 V 27 C (8 GHz) and SS 1.08 V 125 C (5 GHz: inside
both modes' bands of reports/prescaler23.md); the Verilog model agrees cycle by cycle
through mode changes (rising edges of Q, cycle by cycle); the IMP latch's two inputs swapped break division by 3 and fail LVS."""
import os
import re
import sys

import pytest

from conftest import BUILD, PY, REPO, SIGNOFF, run

sys.path.insert(0, os.path.join(REPO, "sim"))
import prescaler as ps  # noqa: E402
import unmet  # noqa: E402

F = 8e9
FC = {"tt": 8e9, "ss": 5e9}      # inside both modes' bands at each corner (reports/prescaler23.md)
NOMINAL = ps.mode_offset(2, "tt")
SHIFTED = {c: ps.mode_offset(3, c) for c in ("tt", "ss")}
NOMINALS = {c: ps.mode_offset(2, c) for c in ("tt", "ss")}
TEMP = {"tt": 27, "ss": 125}
SEQ = [(0, 40), (1, 45), (0, 30), (1, 30)]


def schematic(tmp, swap=False):
    p = run([PY, SIGNOFF, "cdl", "jb_prescaler23"])
    assert p.returncode == 0, p.stderr
    text = p.stdout
    if swap:
        text = swap_imp_inputs(text)
    path = os.path.join(tmp, "ps_swap.sp" if swap else "ps.sp")
    open(path, "w").write(re.sub(r"^M", "XM", text, flags=re.M))
    return path


def swap_imp_inputs(text):
    """The IMP latch (stages 2 and 3) has two data inputs: the gate of MN2D (the latch input,
    X) and the gate of MP3D (its inner node A). Exchange them."""
    out = []
    for line in text.splitlines():
        w = line.split()
        if w and w[0] == "MN2D":
            w[2] = "A"
        elif w and w[0] == "MP3D":
            w[2] = "X"
        out.append(" ".join(w) if w and w[0] in ("MN2D", "MP3D") else line)
    new = "\n".join(out) + "\n"
    assert new != text
    return new


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_extracted_divides_by_2_and_3(pex, corner):
    net, sub = pex
    n2, p2, _ = ps.point(net, sub, FC[corner], NOMINALS[corner], corner=corner, temp=TEMP[corner])
    n3, p3, _ = ps.point(net, sub, FC[corner], SHIFTED[corner], corner=corner, temp=TEMP[corner])
    assert n2 == 2, (corner, n2)
    assert n3 == 3, (corner, n3)
    assert 10e-6 < p3 < p2 < 1e-3, (p2, p3)


def dwell(t, q, T, vdd, after):
    """The longest time (input periods) Q stays between 0.3 and 0.7 VDD after `after` seconds."""
    best, start = 0.0, None
    for ti, qi in zip(t, q):
        if ti < after:
            continue
        inside = 0.3 * vdd < qi < 0.7 * vdd
        if inside and start is None:
            start = ti
        elif not inside and start is not None:
            best, start = max(best, ti - start), None
    return best / T


def test_unmet_divide_by_3_rests_at_mid_rail(pex):
    """Unmet row prescaler_div3_midrail: in /3 (TT 27 C, 8 GHz, offset 0.40 V) Q rests near
    mid-rail for about one input period in three; the goal is no longer than a /2 transition in the
    same bench (0.5 input periods, with the sine clock; the /2 control checks the measure)."""
    net, sub = pex
    T = 1 / F
    s2 = ps.simulate(net, sub, F, NOMINAL, probe="q", periods=60)
    s3 = ps.simulate(net, sub, F, SHIFTED["tt"], probe="q", periods=60)
    assert dwell(s2["t"], s2["v"], T, ps.VDD, 30 * T) <= 0.55
    unmet.check("prescaler_div3_midrail", round(dwell(s3["t"], s3["v"], T, ps.VDD, 30 * T), 2))


def test_ratio_check_rejects_a_false_division(pex):
    """Far above fmax the cell still toggles; the edge count must not call it /2 or /3."""
    net, sub = pex
    n, _, _ = ps.point(net, sub, 40e9, NOMINAL)
    assert n is None, n


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_model_agrees_edge_by_edge(pex, corner, tmp_path):
    net, sub = pex
    bad, n, cell, model = ps.compare(net, sub, FC[corner], NOMINALS[corner], SHIFTED[corner], SEQ, str(tmp_path),
                                     corner=corner, temp=TEMP[corner])
    assert n >= 120 and len(cell) >= 45, (n, cell)
    assert not bad, f"cycles {bad}\ncell  {cell}\nmodel {model}"


def test_model_comparison_catches_a_wrong_model(pex, tmp_path):
    """The same cell against the model driven with MODE inverted must mismatch."""
    net, sub = pex
    wrong = [1 - m for m in ps.mode_sequence(SEQ)]
    bad, n, cell, model = ps.compare(net, sub, F, NOMINAL, SHIFTED["tt"], SEQ, str(tmp_path), model_modes=wrong)
    assert len(bad) > 10, bad


def test_imp_inputs_swapped_break_division_by_3(tmp_path):
    """Hand CDL (no parasitics, so its /3 window sits lower than the extracted one's): the
    intact netlist divides by 3 somewhere in 0.25-0.50 V at 8 GHz, the swapped one nowhere."""
    good = schematic(str(tmp_path))
    bad = schematic(str(tmp_path), swap=True)
    offsets = [0.25, 0.30, 0.35, 0.40, 0.45, 0.50]
    assert any(ps.point(good, "jb_prescaler23", F, o)[0] == 3 for o in offsets)   # control
    assert not any(ps.point(bad, "jb_prescaler23", F, o)[0] == 3 for o in offsets)


def test_imp_inputs_swapped_fail_lvs(signoff):
    d = os.path.join(BUILD, "signoff", "jb_prescaler23")
    gds, top = os.path.join(d, "chk_jb_prescaler23.gds"), "chk_jb_prescaler23"
    cdl = os.path.join(d, "chk_jb_prescaler23.cdl")
    bad = os.path.join(BUILD, "prescaler_swap.cdl")
    open(bad, "w").write(swap_imp_inputs(open(cdl).read()))
    p = run([PY, SIGNOFF, "lvs", gds, top, bad, os.path.join(BUILD, "lvs_prescaler_swap")])
    assert p.returncode != 0 and "FAIL" in p.stdout, p.stdout
