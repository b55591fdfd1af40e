"""XOR against the kit: none of our cells equals a kit standard cell, and a copied one is caught."""
import os
import re
import shutil

from conftest import REPO, BUILD, PY, run

XOR = os.path.join(REPO, "klayout", "xor_kit.py")
KIT_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")


def summary(out):
    m = re.search(r"^xor: (\d+) cells, (\d+) comparisons, (\d+) equal to a kit cell$", out, re.M)
    assert m, out
    return tuple(int(x) for x in m.groups())


def test_no_cell_equals_a_kit_cell(lib):
    p = run([PY, XOR, lib, "--kit-gds", KIT_GDS, "--out", os.path.join(BUILD, "xor.txt")])
    assert p.returncode == 0, p.stdout + p.stderr
    cells, comparisons, equal = summary(p.stdout)
    assert cells >= 20 and equal == 0, p.stdout
    # not vacuous: every cell met at least one kit cell of its width
    assert comparisons >= cells, p.stdout
    assert not re.search(r"^\| jb_\S+ \| [^|]+\| 0 \|", p.stdout, re.M), p.stdout


def test_copied_kit_cell_is_caught(lib):
    # our library copied to a scratch dir, plus the kit's sg13g2_inv_1 renamed jb_fake
    d = os.path.join(BUILD, "xor_damaged")
    shutil.rmtree(d, ignore_errors=True)
    os.makedirs(d)
    for f in os.listdir(lib):
        if f.endswith(".gds"):
            shutil.copy(os.path.join(lib, f), d)
    # the kit's sg13g2_inv_1, flattened and renamed jb_fake, alone in a GDS of the scratch copy
    script = ("import klayout.db as db\n"
              "ly = db.Layout(); ly.read(%r); c = ly.cell('sg13g2_inv_1'); assert c is not None\n"
              "c.flatten(True); c.name = 'jb_fake'\n"
              "opt = db.SaveLayoutOptions(); opt.clear_cells(); opt.add_cell(c.cell_index())\n"
              "ly.write(%r, opt)\n" % (KIT_GDS, os.path.join(d, "jb_fake.gds")))
    p = run([PY, "-c", script])
    assert p.returncode == 0, p.stderr
    p = run([PY, XOR, d, "--kit-gds", KIT_GDS])
    assert p.returncode == 1, p.stdout + p.stderr
    cells, _, equal = summary(p.stdout)
    assert equal == 1 and cells >= 21, p.stdout
    assert "EQUAL: jb_fake equals kit cell sg13g2_inv_1" in p.stdout, p.stdout
