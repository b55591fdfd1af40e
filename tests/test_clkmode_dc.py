"""jb_clkmode, extracted by the kit's LVS deck: the stated DC test (each mode's CKP level within
15 mV of 0.60 / 0.40 V at TT, SS, FF and -40..150 C), its damaged copies (one rppd contact
removed from the layout; the MODE switch's gate and drain swapped) failing it, and the cell
driving the extracted prescaler at 10 GHz with the division ratio following MODE."""
import os
import sys

import pytest

from conftest import BUILD, PY, REPO, SIGNOFF, run

sys.path.insert(0, os.path.join(REPO, "sim"))
import clkmode  # noqa: E402

CELL = "jb_clkmode"
CDL = os.path.join(REPO, "cells", CELL, CELL + ".cdl")


def extracted(gds, tag):
    rundir = os.path.join(BUILD, "clkmode_dc", tag)
    p = run([PY, SIGNOFF, "lvs", gds, CELL, CDL, rundir])
    cir = os.path.join(rundir, CELL + "_extracted.cir")
    assert os.path.exists(cir), p.stdout + p.stderr
    return p, clkmode.to_ngspice(cir, os.path.join(rundir, "clkmode.sp"))


@pytest.fixture(scope="module")
def good(lib):
    p, net = extracted(os.path.join(lib, CELL + ".gds"), "good")
    assert p.returncode == 0 and "LVS PASS" in p.stdout, p.stdout
    return net


def test_dc_levels_at_every_corner_and_temperature(good):
    rows, ok = clkmode.dc_test(good)
    assert len(rows) == 24
    assert ok, [r for r in rows if not r[6]]


def test_rppd_contact_removed_fails_dc_test(lib):
    src = os.path.join(lib, CELL + ".gds")
    dst = os.path.join(BUILD, "clkmode_dc", "no_contact_gds", CELL + ".gds")
    os.makedirs(os.path.dirname(dst), exist_ok=True)
    script = f"""
import klayout.db as db
ly = db.Layout(); ly.read({src!r}); top = ly.top_cell()
res = db.Region(top.begin_shapes_rec(ly.layer(128, 0))).merged()
strip = sorted(res.each(), key=lambda p: p.bbox().left)[0].bbox()
cont = ly.layer(6, 0)
end = db.Box(strip.left - 200, strip.top, strip.right + 200, strip.top + 2000)
gone = 0
for c in [top] + [ly.cell(i) for i in top.each_child_cell()]:
    for s in list(c.shapes(cont).each()):
        if s.bbox().inside(end) or end.contains(s.bbox().center()):
            s.delete(); gone += 1
assert gone >= 1, gone
ly.write({dst!r}); print("removed", gone)
"""
    p = run([PY, "-c", script])
    assert p.returncode == 0 and "removed" in p.stdout, p.stdout + p.stderr
    lvs, net = extracted(dst, "no_contact")
    assert lvs.returncode != 0, "LVS also sees the open resistor"
    rows, ok = clkmode.dc_test(net, corners=("tt",), temps=(27,))
    assert not ok, rows


def test_mode_switch_swapped_fails_dc_test(good):
    text = open(good).read()
    lines = text.splitlines()
    for i, line in enumerate(lines):
        w = line.split()
        if w and "sg13_lv_nmos" in w:
            w[1], w[2] = w[2], w[1]          # drain <-> gate
            lines[i] = " ".join(w)
            break
    bad = good[:-3] + "_swapped.sp"
    open(bad, "w").write("\n".join(lines) + "\n")
    assert open(bad).read() != text
    rows, ok = clkmode.dc_test(bad, corners=("tt",), temps=(27,))
    assert not ok, rows


def test_mode_cell_drives_prescaler_ratio_follows_mode(good, pex):
    net, sub = pex
    res = clkmode.tran(good, net, sub, 10e9)
    assert [m for m, _, _ in res] == [0, 1, 0]
    assert all(r == (3 if m else 2) for m, r, _ in res), res
    assert all(n >= 15 for _, _, n in res), res
