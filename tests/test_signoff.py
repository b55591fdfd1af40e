"""Kit DRC and LVS on every row cell and the abutment array (damaged copies: test_faults.py)."""
import pytest

CELLS = ["jb_inv_x1", "jb_inv_x2", "jb_inv_x4", "jb_buf_x2", "jb_buf_x8", "jb_tiehi", "jb_tielo",
         "jb_tap", "jb_fill_x1", "jb_fill_x2", "jb_fill_x4", "jb_endcap",
         "jb_etspc_n", "jb_etspc_p", "jb_tspc_lh", "jb_tspc_ll", "jb_dff_neg", "jb_mobius_div2", "jb_imp_latch", "jb_prescaler23", "jb_aoi21_x1"]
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


# The damaged copies (control, nBuLay removed, ring gap, VBN via removed, ...) are in
# test_faults.py (klayout/faults.py), their one home.
