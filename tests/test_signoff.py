"""Kit DRC and LVS on every cell, and each row cell's (and parameter variant's) abutment structure
beside the worst-case neighbours, itself and its mirror (klayout/abutment.py; its planted faults:
test_abutment.py; damaged copies: test_faults.py); the committed sign-off reports regenerate
byte-identically."""
import glob
import os

import pytest

from conftest import REPO, run

CELLS = ["jb_inv_x1", "jb_inv_x2", "jb_inv_x4", "jb_buf_x2", "jb_buf_x8", "jb_tiehi", "jb_tielo",
         "jb_tap", "jb_fill_x1", "jb_fill_x2", "jb_fill_x4", "jb_endcap",
         "jb_etspc_n", "jb_etspc_p", "jb_tspc_lh", "jb_tspc_ll", "jb_dff_neg", "jb_mobius_div2", "jb_imp_latch", "jb_prescaler23", "jb_aoi21_x1"]
# two parameter sets per primitive, from tests/cases/param_sets.txt
CELLS += [f"{c}__p{i}" for c in CELLS[12:19] for i in (1, 2)]


@pytest.mark.parametrize("cell", CELLS)
def test_cell_drc_clean_and_lvs_pass(signoff, cell):
    p, rows = signoff
    assert cell in rows, p.stdout + p.stderr
    drc, lvs, body, _ = rows[cell]
    assert drc == 0, f"{cell}: {drc} DRC errors\n{p.stdout}"
    assert lvs == "PASS", f"{cell}: LVS {lvs}\n{p.stdout}"
    assert body == "VBN", f"{cell}: NMOS body extracted as {body}"


@pytest.mark.parametrize("cell", [c for c in CELLS if c != "jb_endcap"])
def test_abutment_drc_clean(signoff, cell):
    p, rows = signoff
    assert rows[cell][3] == "0", f"{cell}: abutment structure {rows[cell][3]} DRC errors\n{p.stdout}"


def test_signoff_run_is_clean(signoff):
    p, rows = signoff
    assert rows["jb_endcap"][3] == "-", "the endcap only ends rows: no abutment structure"
    assert "(elsewhere)" not in p.stdout
    assert p.returncode == 0, p.stdout + p.stderr


# The damaged copies (control, nBuLay removed, ring gap, VBN via removed, ...) are in
# test_faults.py (tests/faults.py), their one home.


def test_committed_reports_regenerate_byte_identically(signoff, tmp_path):
    """`make` leaves the git tree clean: reports/signoff.md and every cells/<cell>/report.md written
    from this run's sign-off equal the committed files byte for byte (no times in them); a report
    with one figure changed is caught by the same comparison."""
    p, _ = signoff
    table = tmp_path / "signoff.txt"
    table.write_text(p.stdout)
    q = run(["python3", os.path.join(REPO, "klayout", "cell_reports.py"), os.path.join(REPO, "lib", "jetbias.lef"),
             str(table), "--root", str(tmp_path)])
    assert q.returncode == 0, q.stderr
    made = sorted(os.path.relpath(f, tmp_path) for f in glob.glob(str(tmp_path / "**" / "*.md"), recursive=True))
    assert "reports/signoff.md" in made and len(made) >= 20, made
    differ = [f for f in made if open(tmp_path / f).read() != open(os.path.join(REPO, f)).read()]
    assert not differ, f"regenerated reports differ from the committed ones: {differ} (run make report)"
    # the comparison sees a change: one DRC count altered in the regenerated table
    text = (tmp_path / "reports" / "signoff.md").read_text()
    changed = text.replace("|          0 | PASS  | VBN", "|          1 | PASS  | VBN", 1)
    assert changed != text and changed != open(os.path.join(REPO, "reports", "signoff.md")).read()
