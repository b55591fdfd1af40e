"""Kit DRC and LVS on every row cell, the abutment array, and damaged copies."""
import os
import re

import pytest

from conftest import BUILD, PY, SIGNOFF, run

CELLS = ["jb_inv_x1", "jb_inv_x2", "jb_inv_x4", "jb_buf_x2", "jb_buf_x8", "jb_tiehi", "jb_tielo",
         "jb_tap", "jb_fill_x1", "jb_fill_x2", "jb_fill_x4", "jb_endcap",
         "jb_etspc_n", "jb_etspc_p", "jb_tspc_lh", "jb_tspc_ll", "jb_dff_neg", "jb_mobius_div2", "jb_imp_latch", "jb_prescaler23"]
# two parameter sets per primitive, from tests/cases/param_sets.txt
CELLS += [f"{c}__p{i}" for c in CELLS[12:19] for i in (1, 2)]


@pytest.mark.parametrize("cell", CELLS)
def test_cell_drc_clean_and_lvs_pass(signoff, cell):
    p, rows = signoff
    assert cell in rows, p.stdout + p.stderr
    drc, lvs, body = rows[cell]
    assert drc == 0, f"{cell}: {drc} DRC errors\n{p.stdout}"
    assert lvs == "PASS", f"{cell}: LVS {lvs}\n{p.stdout}"
    assert body == "VBN", f"{cell}: NMOS body extracted as {body}"


def test_abutment_array_drc_clean(signoff):
    p, rows = signoff
    assert rows["(array)"][0] == 0, p.stdout
    assert "(elsewhere)" not in p.stdout
    assert p.returncode == 0, p.stdout + p.stderr


def damaged(lib, kind, cell="jb_inv_x1"):
    out = os.path.join(BUILD, f"damage_{kind}")
    p = run([PY, SIGNOFF, "wrap", lib, out, "--damage", kind, "--cell", cell])
    assert p.returncode == 0, p.stderr
    d = os.path.join(out, cell)
    return os.path.join(d, f"chk_{cell}.gds"), f"chk_{cell}", os.path.join(d, f"chk_{cell}.cdl"), d


def lvs(gds, top, cdl, rundir):
    p = run([PY, SIGNOFF, "lvs", gds, top, cdl, rundir])
    return p.returncode, p.stdout


def drc(gds, top, rundir):
    p = run([PY, SIGNOFF, "drc", gds, top, rundir])
    return p.returncode, p.stdout


def test_undamaged_wrapper_passes(lib):
    # the control for the damaged copies below: same script, no damage
    out = os.path.join(BUILD, "damage_none")
    p = run([PY, SIGNOFF, "wrap", lib, out, "--cell", "jb_inv_x1"])
    assert p.returncode == 0
    d = os.path.join(out, "jb_inv_x1")
    rc, text = lvs(os.path.join(d, "chk_jb_inv_x1.gds"), "chk_jb_inv_x1", os.path.join(d, "chk_jb_inv_x1.cdl"), os.path.join(d, "lvs"))
    assert rc == 0 and "PASS" in text and "['VBN']" in text, text


def test_without_nbulay_body_joins_substrate_and_lvs_fails(lib):
    gds, top, cdl, d = damaged(lib, "nbulay")
    rc, text = lvs(gds, top, cdl, os.path.join(d, "lvs"))
    assert rc != 0 and "FAIL" in text, text
    assert "SUB|VBN" in text or "VBN|SUB" in text, text


def test_gap_in_isolation_ring_caught(lib):
    gds, top, cdl, d = damaged(lib, "ring")
    rc, text = drc(gds, top, os.path.join(d, "drc"))
    assert rc != 0 and re.search(r"NW\.b:\d", text), text
    rc, text = lvs(gds, top, cdl, os.path.join(d, "lvs"))
    assert rc != 0 and "FAIL" in text, text


def test_body_bias_contact_removed_lvs_fails(lib):
    gds, top, cdl, d = damaged(lib, "vbn_via")
    rc, text = lvs(gds, top, cdl, os.path.join(d, "lvs"))
    assert rc != 0 and "FAIL" in text, text
    assert "['VBN']" not in text, text
