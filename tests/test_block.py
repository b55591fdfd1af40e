"""OpenROAD blocks of our cells: every row cell in one block, the reference divider macro; the
kit's DRC and LVS on the merged GDS; the tap policy; a LEF pin moved off its shape is caught."""
import os
import re
import sys

import pytest

import unmet
from conftest import BUILD, LANE_ENV, PY, REPO, lane, run

BLOCK = os.path.join(REPO, "flow", "block.py")
ROW_CELLS = ["jb_inv_x1", "jb_inv_x2", "jb_inv_x4", "jb_buf_x2", "jb_buf_x8", "jb_tiehi", "jb_tielo",
             "jb_aoi21_x1", "jb_etspc_n", "jb_etspc_p", "jb_tspc_lh", "jb_tspc_ll", "jb_dff_neg",
             "jb_mobius_div2", "jb_imp_latch", "jb_prescaler23", "jb_tap", "jb_endcap",
             "jb_fill_x1", "jb_fill_x2", "jb_fill_x4"]


def build_block(lib, verilog, top, out, *extra, lef=None):
    p = run([PY, BLOCK, verilog, top, out, "--gds-dir", lib,
             "--lef", lef or os.path.join(lib, "jetbias.lef")] + list(extra), env=LANE_ENV)
    return p, p.stdout + p.stderr


def run_block(lib):
    out = os.path.join(BUILD, "block")
    p, text = build_block(lib, os.path.join(REPO, "flow", "block.v"), "jb_block", out)
    return p, text, out


def run_density(density):
    def go(lib):
        return build_block(lib, os.path.join(REPO, "flow", "block.v"), "jb_block",
                           os.path.join(BUILD, f"block_d{density}"), "--density", density)
    return go


def damaged_lef(lib):
    """jb_inv_x1's pin A moved 0.96 um right, off its Metal1 and onto the cell's own output metal."""
    lef = open(os.path.join(lib, "jetbias.lef")).read()
    m = re.search(r"(MACRO jb_inv_x1\s.*?END jb_inv_x1)", lef, re.S)
    body = m.group(1)
    pin = re.search(r"(PIN A\s.*?END A)", body, re.S).group(1)

    def shift(mm):
        x0, y0, x1, y1 = (float(v) for v in mm.groups())
        return f"RECT {x0 + 0.96:.3f} {y0:.3f} {x1 + 0.96:.3f} {y1:.3f}"
    moved = re.sub(r"RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+)", shift, pin)
    assert moved != pin
    bad = os.path.join(BUILD, "lef_pin_moved.lef")
    open(bad, "w").write(lef.replace(body, body.replace(pin, moved)))
    return bad


def run_lef_pin(lib):
    """The small block with the damaged LEF, and the same block with the true LEF (the control,
    routed only)."""
    v = os.path.join(REPO, "tests", "cases", "block_inv.v")
    damaged = build_block(lib, v, "jb_block_inv", os.path.join(BUILD, "block_lef_damaged"), "--die", "33.6 36.96",
                          "--pdn", "10 4", lef=damaged_lef(lib))
    control = build_block(lib, v, "jb_block_inv", os.path.join(BUILD, "block_lef_control"), "--die", "33.6 36.96",
                          "--pdn", "10 4", "--no-checks")
    return damaged, control


def run_refdiv(lib):
    return build_macro(lib, "jb_tspc23_ref", os.path.join(BUILD, "refdiv"))


def _in(*names):
    return lambda item: any(n in item.nodeid for n in names)


# tool-lane jobs (tests/conftest.py): OpenROAD flows with the kit's DRC and LVS
LANE = [("block", run_block, lambda item: "block" in item.fixturenames),
        ("block_d0.40", run_density("0.40"), _in("test_block_routes_at_density[0.40]")),
        ("lef_pin", run_lef_pin, _in("test_lef_pin_moved_off_its_shape_is_caught")),
        ("refdiv", run_refdiv, lambda item: "refdiv" in item.fixturenames)]


@pytest.fixture(scope="session")
def block(lib):
    return lane("block", run_block, lib).result()


def test_block_of_every_cell_routes_and_passes_kit_drc_and_lvs(block):
    p, text, _ = block
    print(text)
    assert "route 0 violations, DRC 0, LVS PASS" in text, text
    assert p.returncode == 0


@pytest.mark.parametrize("density", ["0.40"])
def test_block_routes_at_density(lib, density):
    """The same block placed denser: routed with no violation, kit DRC 0 and LVS PASS (the pin
    ports keep only points whose Via1 and Metal2 patch clear the bias stripes). CI places it at
    0.40, the densest of the sweep; `make block-density` also at 0.35."""
    p, text = lane(f"block_d{density}", run_density(density), lib).result()
    assert p.returncode == 0 and "route 0 violations, DRC 0, LVS PASS" in text, text


def test_block_uses_every_row_cell(block):
    _, _, out = block
    d = open(os.path.join(out, "jb_block.def")).read()
    used = set(re.findall(r"^\s+- \S+ (jb_\w+) ", d, re.M))
    assert set(ROW_CELLS) <= used, set(ROW_CELLS) - used


def test_every_row_tapped_by_the_policy(block):
    """Each row starts and ends with a jb_tap beside its endcaps, and no gap between taps
    exceeds tap_pitch (each row's isolated p-well is its own VBN island)."""
    _, _, out = block
    d = open(os.path.join(out, "jb_block.def")).read()
    pitch = float(re.search(r"^tap_pitch\s*=\s*([\d.]+)", open(os.path.join(REPO, "tech", "template.txt")).read(),
                            re.M).group(1)) * 1000
    rows = {}
    for name, cell, x, y in re.findall(r"^\s+- (\S+) (jb_tap|jb_endcap) .*?\( (\d+) (\d+) \)", d, re.M):
        rows.setdefault(int(y), []).append((int(x), cell))
    assert len(rows) >= 10
    for y, items in rows.items():
        items.sort()
        seq = [c for _, c in items]
        assert seq[0] == "jb_endcap" and seq[-1] == "jb_endcap", (y, seq)
        assert seq[1] == "jb_tap" and seq[-2] == "jb_tap", (y, seq)
        taps = [x for x, c in items if c == "jb_tap"]
        assert all(b - a <= pitch for a, b in zip(taps, taps[1:])), (y, taps)


def test_lef_pin_moved_off_its_shape_is_caught(lib):
    """A damaged LEF: jb_inv_x1's pin A moved 0.96 um right, off its Metal1 and onto the cell's
    own output metal. OpenROAD's detailed router catches it: the route to the moved pin shorts
    the input net to the output net of the inverter (the merged GDS would show the same short)."""
    (p, text), (pc, textc) = lane("lef_pin", run_lef_pin, lib).result()
    print(text)
    assert p.returncode != 0, text
    assert "detailed routing left" in text, text
    rpt = open(os.path.join(BUILD, "block_lef_damaged", "drc.rpt")).read()
    assert re.search(r"violation type: Short\s+srcs: net:a net:n1", rpt), rpt
    # control: the same small block with the true LEF routes without a violation (the router's
    # verdict is the check in question; the block of every cell is signed off in full above)
    assert pc.returncode == 0 and "OpenROAD: routed, 0 violations" in textc, textc


@pytest.fixture(scope="session")
def refdiv(lib):
    """The reference TSPC divide-by-2/3 macro from our cells, signed off and extracted."""
    p, text, _, net = lane("refdiv", run_refdiv, lib).result()
    return p, text, net


def build_macro(lib, cell, out):
    """A hard macro from our cells (as `make refdiv` / `make div45`): cells/CELL/CELL.struct.v placed
    and routed, signed off against cells/CELL/CELL.cdl, and extracted when that passed.
    Returns (process, output text, out dir, extracted netlist or None)."""
    sys.path.insert(0, os.path.join(REPO, "sim"))
    import divbench
    src = os.path.join(REPO, "cells", cell)
    p, text = build_block(lib, os.path.join(src, cell + ".struct.v"), cell, out, "--die", "33.6 36.96",
                          "--pdn", "10 4", "--density", "0.5", "--cdl", os.path.join(src, cell + ".cdl"))
    net = divbench.extract(os.path.join(out, cell + ".flat.gds"), cell, out) if p.returncode == 0 else None
    return p, text, out, net


def test_reference_divider_drc_clean_and_lvs_against_hand_cdl(refdiv):
    p, text, _ = refdiv
    assert p.returncode == 0 and "route 0 violations, DRC 0, LVS PASS" in text, text


@pytest.mark.parametrize("corner,temp", [("tt", 27), ("ss", 125)])
def test_reference_divider_extracted_divides_and_matches_model(refdiv, corner, temp):
    """Both ratios counted on the extracted macro at 1 GHz (the corner's supply, the clock on
    VDD/2), and the Verilog model's rising edges equal the extracted ones through MODE changes
    (/2, /3, /2)."""
    import prescaler as ps
    _, _, net = refdiv
    assert net
    off = ps.mode_offset(2, corner)
    for mode, want in (("0", 2), ("vdd", 3)):
        s = ps.simulate(net, "jb_tspc23_ref", 1e9, off, corner=corner, temp=temp, conn={"MODE": mode})
        assert ps.ratio_of(s)[0] == want, (corner, mode)
    bad, n, cell, mdl = ps.compare(net, "jb_tspc23_ref", 1e9, off, None, [(0, 30), (1, 45), (0, 30)],
                                   os.path.join(BUILD, f"refcmp_{corner}"), mode_pin="MODE",
                                   model=ps.REFDIV_MODEL, corner=corner, temp=temp)
    assert len(cell) > 25 and not bad, (bad, cell, mdl)


def test_opensta_times_the_block_with_every_liberty():
    """OpenSTA reads the three committed Liberty files and the block netlist with no warning
    (every cell found), takes the generated clocks and reports setup and hold."""
    p = run(["sta", "-no_init", "-exit", os.path.join(REPO, "flow", "sta.tcl")], cwd=REPO)
    out = p.stdout + p.stderr
    print(out)
    assert p.returncode == 0, out
    assert not re.search(r"^(Warning|Error)", out, re.M), out
    assert re.search(r"ps_q\s+1\.00.*generated", out) and re.search(r"div_qn\s+1\.00.*generated", out), out
    setup, hold = worst_slacks(out)
    # unmet rows: the block's timing is not met yet (SS setup, FF hold)
    unmet.check("block_setup_slack_ss", setup)
    unmet.check("block_hold_slack_ff", hold)


def worst_slacks(out):
    """(setup, hold) worst slack in ns from flow/sta.tcl's output: setup from `report_worst_slack
    -max` ('worst slack max'), hold from `-min` ('worst slack min'); each exactly once."""
    got = {}
    for kind in ("max", "min"):
        m = re.findall(rf"^worst slack {kind} (-?[\d.]+)\s*$", out, re.M)
        assert len(m) == 1, f"flow/sta.tcl's output holds {len(m)} lines 'worst slack {kind}'"
        got[kind] = float(m[0])
    return got["max"], got["min"]


@pytest.mark.parametrize("order", [0, 1])
def test_worst_slacks_take_setup_from_max_and_hold_from_min(order):
    """Unequal slacks in either order of the lines: setup is the -max line's, hold the -min line's
    (exchanged they would swap); a missing line is an error."""
    lines = ["worst slack max -0.332", "worst slack min 0.125"]
    out = "\n".join(lines if order == 0 else lines[::-1]) + "\n"
    assert worst_slacks(out) == (-0.332, 0.125)
    with pytest.raises(AssertionError):
        worst_slacks(lines[order] + "\n")


def test_reference_divider_lef_is_current(refdiv):
    """The committed abstract LEF of the macro equals the one the flow writes."""
    p, _, _ = refdiv
    assert p.returncode == 0
    new = open(os.path.join(BUILD, "refdiv", "jb_tspc23_ref.lef")).read()
    assert new == open(os.path.join(REPO, "lib", "jb_tspc23_ref.lef")).read(), "run make refdiv"
