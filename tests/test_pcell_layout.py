"""The jetbias PCells in KLayout (klayout/jetbias_pcells.py): every family generated with string
parameters, and every refused parameter set (a bad value of each kind, an impossible combination,
the generator missing or crashing) an error placeholder that names the parameter, in one layout
that is written, read back by KLayout with and without the library, and opened by the kit's
run_drc.py. Case c-pcell-bad-value (tests/fixtures/) and the same case on a copy of the library
with a deliberate test bug (tests/cases/pcell_produce_raises.patch: produce() raising again).
Cost, measured on one core: 9 s for klayout/test_pcells.py (17 generated cells, 101 refusals; it
was 7 s with the good cells alone), 2.5 s per kit DRC run (table metal1 only), 2 s for the case,
4 s for the deliberate test bug (case, readback, DRC), under 0.3 s for each of the rest: 19 s for
the file."""
import json
import os
import re
import shutil

import pytest

from conftest import BUILD, PY, REPO, JETBIAS, run

CASE = os.path.join(REPO, "tests", "fixtures", "c-pcell-bad-value", "bad_value.py")
READBACK = os.path.join(REPO, "klayout", "pcell_readback.py")
PATCH = os.path.join(REPO, "tests", "cases", "pcell_produce_raises.patch")
OUT = os.path.join(BUILD, "pcells")


@pytest.fixture(scope="module")
def pcells():
    """klayout/test_pcells.py once, its layout kept: (process, GDS path, manifest)."""
    os.makedirs(OUT, exist_ok=True)
    gds = os.path.join(OUT, "pcells.gds")
    p = run(["klayout", "-zz", "-r", os.path.join(REPO, "klayout", "test_pcells.py")],
            env=dict(os.environ, PCELL_GDS=gds))
    man = json.load(open(gds + ".json")) if os.path.exists(gds + ".json") else None
    return p, gds, man


def run_drc(gds, rundir):
    """The kit's run_drc.py on `gds` (top TOP), table metal1 only: (process, log text, lyrdb or None)."""
    drc = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "run_drc.py")
    p = run([PY, drc, f"--path={gds}", "--topcell=TOP", f"--run_dir={rundir}", "--table=metal1",
             "--disable_extra_rules", "--no_density", "--density_thr=1"])
    logs = [f for f in os.listdir(rundir) if f.endswith("_metal1.log")] if os.path.isdir(rundir) else []
    dbs = [f for f in os.listdir(rundir) if f.endswith(".lyrdb")] if os.path.isdir(rundir) else []
    log = open(os.path.join(rundir, logs[0])).read() if logs else ""
    return p, log, os.path.join(rundir, dbs[0]) if dbs else None


def patched_library(folder):
    """A copy of klayout/jetbias_pcells.py under folder/klayout with the deliberate test bug."""
    os.makedirs(os.path.join(folder, "klayout"))
    shutil.copy(os.path.join(REPO, "klayout", "jetbias_pcells.py"), os.path.join(folder, "klayout"))
    p = run(["patch", "-p1", "-d", folder, "-i", PATCH])
    assert p.returncode == 0, p.stdout + p.stderr


def run_case(cwd, out, **env):
    return run(["klayout", "-zz", "-rd", f"out={out}", "-r", CASE], cwd=cwd, env=dict(os.environ, **env))


def test_pcells_in_klayout(pcells):
    """Every family's good cell has its shapes; every refused set is a placeholder naming the
    parameter with no kit-layer shape; the layout reads back with the library loaded."""
    p, _, man = pcells
    assert p.returncode == 0 and re.search(r"PCELLS \d+ passed, 0 failed", p.stdout), p.stdout + p.stderr
    m = re.search(r"REFUSED (\d+) bad parameter sets placed beside (\d+) good cells", p.stdout)
    # 16 families take parameters, six kinds each, one combination, four generator faults
    assert m and int(m.group(1)) == 16 * 6 + 1 + 4 and int(m.group(2)) == 17, p.stdout
    assert man and len(man["cells"]) == 17 + int(m.group(1)), man


def test_pcell_layout_reads_back_without_the_library(pcells):
    """The saved layout read by KLayout's Python module (no jetbias library, as the kit's
    scripts read it): no empty cell name, each cell as it was made."""
    _, gds, _ = pcells
    p = run([PY, READBACK, gds])
    assert p.returncode == 0 and "READBACK 118 cells (101 refused), 0 failed" in p.stdout, p.stdout + p.stderr


def test_kit_drc_opens_the_pcell_layout(pcells):
    """run_drc.py reads the layout with its placeholders and checks Metal1 of every generated
    cell: it counts exactly their Metal1 shapes and finds no violation. The placeholders are on
    255/0, a layer no kit deck reads: the kit DRC does not flag them (the marker, the log and
    jetbias_pcells.refusal do)."""
    _, gds, man = pcells
    p, log, lyrdb = run_drc(gds, os.path.join(OUT, "drc"))
    m1 = sum(c["layers"].get("8/0", 0) for c in man["cells"] if "layers" in c)
    assert p.returncode == 0 and lyrdb, p.stdout + p.stderr
    assert re.search(rf": metal1_drw has {m1} polygons$", log, re.M), log[-2000:]
    assert "Executing rule M1.a" in log and "No DRC violations" in p.stdout + p.stderr, p.stdout + p.stderr


def test_case_c_pcell_bad_value(tmp_path):
    """Case c-pcell-bad-value: jb_inv nf="abc" beside nf="2"; the written layout reads back
    (PASS, exit 0), the refusal names nf in KLayout's log and in the cell's marker text."""
    out = str(tmp_path / "c-pcell-bad-value.gds")
    p = run_case(REPO, out)
    assert p.returncode == 0 and "c-pcell-bad-value: PASS" in p.stdout, p.stdout + p.stderr
    assert 'jetbias PCell refused: jb_inv(nf=abc,wn=0.70,wp=1.10): jetbias: parameter nf="abc": not an integer' \
        in p.stderr, p.stderr
    q = run([PY, "-c", "import sys, klayout.db as db\n"
             "ly = db.Layout(); ly.read(sys.argv[1]); li = ly.find_layer(255, 0)\n"
             "for c in ly.each_cell():\n"
             "    t = [s.text_string for s in c.shapes(li).each() if s.is_text()] if li is not None else []\n"
             "    print(repr(c.name), t)\n", out])
    assert q.returncode == 0, q.stderr
    lines = q.stdout.splitlines()
    assert len(lines) == 3 and "''" not in [l.split()[0] for l in lines], q.stdout
    assert sum('parameter nf="abc"' in l for l in lines) == 1, q.stdout


def test_produce_raising_again_is_caught(tmp_path):
    """The deliberate test bug (produce() raises the refusal, as before the placeholder) on a copy
    of the library: the case prints FAIL and exits 1, the readback refuses the file (exit 2), and
    the kit's run_drc.py cannot open it (no report)."""
    patched_library(str(tmp_path))
    out = str(tmp_path / "bad.gds")
    p = run_case(str(tmp_path), out, JETBIAS_BIN=JETBIAS)
    assert p.returncode == 1 and "c-pcell-bad-value: FAIL" in p.stdout and "Empty cell name" in p.stdout, \
        p.stdout + p.stderr
    with open(out + ".json", "w") as f:
        json.dump({"top": "TOP", "marker": "255/0", "cells": []}, f)
    q = run([PY, READBACK, out])
    assert q.returncode == 2 and "Empty cell name" in q.stdout, q.stdout + q.stderr
    d, log, lyrdb = run_drc(out, str(tmp_path / "drc"))
    assert d.returncode != 0 and lyrdb is None and "Empty cell name" in log + d.stdout + d.stderr, d.stdout + d.stderr


# a damaged copy: argv[1] -> argv[2] with, in cell argv[3] on layer argv[4], the first shape
# ("one") or every text ("texts") erased
GARBLE = """import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1]); c = ly.cell(sys.argv[3]); li = ly.find_layer(*map(int, sys.argv[4].split("/")))
shapes = [s for s in c.shapes(li).each() if sys.argv[5] == "one" or s.is_text()][:1 if sys.argv[5] == "one" else None]
assert shapes, "nothing to erase"
for s in shapes:
    c.shapes(li).erase(s)
ly.write(sys.argv[2])
"""


@pytest.mark.parametrize("what", ["marker text", "metal1 shape", "no manifest"])
def test_readback_catches_a_garbled_layout(pcells, tmp_path, what):
    """Damaged copies of the saved layout, one cell each, the rest untouched: a placeholder whose
    marker lost its text, a generated cell that lost one Metal1 shape; and the manifest missing.
    The readback names the one cell (exit 1) or refuses to judge (exit 2)."""
    _, gds, man = pcells
    refused = next(c["cell"] for c in man["cells"] if "refused" in c and "jb_dff" in c["cell"])
    good = next(c["cell"] for c in man["cells"] if "layers" in c and c["cell"].startswith("jb_inv"))
    bad = str(tmp_path / "garbled.gds")
    if what == "no manifest":
        shutil.copy(gds, bad)
        p = run([PY, READBACK, bad])
        assert p.returncode == 2 and "READBACK FAIL" in p.stdout, p.stdout + p.stderr
    else:
        cell, layer, how = (refused, "255/0", "texts") if what == "marker text" else (good, "8/0", "one")
        g = run([PY, "-c", GARBLE, gds, bad, cell, layer, how])
        assert g.returncode == 0, g.stderr
        shutil.copy(gds + ".json", bad + ".json")
        p = run([PY, READBACK, bad])
        fails = [l for l in p.stdout.splitlines() if l.startswith("FAIL")]
        assert p.returncode == 1 and len(fails) == 1 and f"FAIL {cell} " in fails[0], p.stdout + p.stderr
        assert "READBACK 118 cells (101 refused), 1 failed" in p.stdout, p.stdout
