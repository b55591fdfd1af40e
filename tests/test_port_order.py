"""Two ports swapped on a cell's .SUBCKT line fail the sign-off LVS.

The wrapper's schematic (klayout/signoff.py wrapper_cdl), a block's (flow/block.py lvs_cdl) and a
cell checked alone (signoff.run_lvs, pinned_cdl) instance each cell in its documented pin order
(signoff.documented_pins: the signal ports of its Verilog model that are pins of its LEF, in the
model's order, then VDD VSS VBN VNW, then a macro's SUB), never in the order of the CDL's .SUBCKT
line. Case c-lvs-port-order (tests/fixtures/c-lvs-port-order/, its README): jb_imp_latch's CDL with
A and B swapped on that line must fail the sign-off LVS, the committed CDL must pass; each is run on
a scratch copy of the project's files with that CDL in place. Other pairs and cells are planted in
tests/faults.py (VBN/VNW of jb_inv_x1, CK/Q of jb_imp_latch; tests/test_faults.py) and
tests/test_clkmode.py (CKP/MODE of jb_clkmode). A cell without devices (jb_tap, jb_endcap, the
fills) has no device on any port, so LVS cannot see its order: the comparison of every committed
.SUBCKT line with the documented order below covers it.

Cost: two wrapper LVS runs of jb_imp_latch in the tool lane (about 4 s each on one core), and
under a second of text checks and wrapper builds.
"""
import json
import os
import shutil

import pytest

from conftest import BUILD, PY, REPO, lane, run

CASE = os.path.join(REPO, "tests", "fixtures", "c-lvs-port-order")
SWAPPED = os.path.join(CASE, "jb_imp_latch.ports_swapped.cdl")
CELL = "jb_imp_latch"
CELLS = sorted(os.listdir(os.path.join(REPO, "cells")))


def scratch(name, replace=None, drop=()):
    """A scratch copy of what the sign-off reads (klayout/, flow/block.py, every cell's CDL and
    Verilog model, lib/*.lef), with files replaced ({path in the repo: source}) or dropped."""
    root = os.path.join(BUILD, "port_order", name)
    shutil.rmtree(root, ignore_errors=True)
    for sub in ("klayout", "flow", "lib"):
        os.makedirs(os.path.join(root, sub))
    for f in ("klayout/signoff.py", "flow/block.py"):
        shutil.copy(os.path.join(REPO, f), os.path.join(root, f))
    for f in os.listdir(os.path.join(REPO, "lib")):
        if f.endswith(".lef"):
            shutil.copy(os.path.join(REPO, "lib", f), os.path.join(root, "lib", f))
    for c in CELLS:
        os.makedirs(os.path.join(root, "cells", c))
        for ext in (".cdl", ".v"):
            shutil.copy(os.path.join(REPO, "cells", c, c + ext), os.path.join(root, "cells", c, c + ext))
    for rel, src in (replace or {}).items():
        shutil.copy(src, os.path.join(root, rel))
    for rel in drop:
        os.remove(os.path.join(root, rel))
    return root


def signoff_lvs(root, lib, cell):
    """`signoff.py wrap LIB OUT --cell CELL`, then `signoff.py lvs` of its wrapper, both from `root`."""
    out = os.path.join(root, "out")
    p = run([PY, os.path.join(root, "klayout", "signoff.py"), "wrap", lib, out, "--cell", cell])
    assert p.returncode == 0, p.stdout + p.stderr
    d = os.path.join(out, cell)
    q = run([PY, os.path.join(root, "klayout", "signoff.py"), "lvs", os.path.join(d, f"chk_{cell}.gds"),
             f"chk_{cell}", os.path.join(d, f"chk_{cell}.cdl"), os.path.join(d, "lvs")])
    return q, open(os.path.join(d, f"chk_{cell}.cdl")).read()


def run_case(lib):
    rel = f"cells/{CELL}/{CELL}.cdl"
    return {"swapped": signoff_lvs(scratch("swapped", {rel: SWAPPED}), lib, CELL),
            "committed": signoff_lvs(scratch("committed"), lib, CELL)}


# a tool-lane job (tests/conftest.py): the case's two LVS runs
LANE = [("port_order", run_case, lambda item: "case" in item.fixturenames)]


@pytest.fixture(scope="session")
def case(lib):
    return lane("port_order", run_case, lib).result()


def test_case_ports_swapped_fails_signoff_lvs(case):
    p, cdl = case["swapped"]
    # the copy carries the case's line, and the wrapper instances the cell in its documented order
    assert f".SUBCKT {CELL} B A CK Q VDD VSS VBN VNW" in cdl, cdl
    assert f"\nX2 A B CK Q VDD VSS VBN VNW {CELL}\n" in cdl, cdl
    assert p.returncode == 1 and "LVS FAIL" in p.stdout, p.stdout + p.stderr


def test_case_committed_cdl_passes_signoff_lvs(case):
    p, cdl = case["committed"]
    assert f".SUBCKT {CELL} A B CK Q VDD VSS VBN VNW" in cdl, cdl
    assert p.returncode == 0 and "LVS PASS" in p.stdout and "['VBN']" in p.stdout, p.stdout + p.stderr


ORDERS = ("import json, sys\nimport signoff as so\n"
          "print(json.dumps({c: [so.cdl_pins(c), so.documented_pins(c)] for c in sys.argv[1:]}))\n")


def on_path(folder):
    """The environment with `folder` as the module search path of a tool's Python."""
    return dict(os.environ, PYTHONPATH=folder)


def orders(root, cells):
    p = run([PY, "-c", ORDERS] + cells, env=on_path(os.path.join(root, "klayout")))
    assert p.returncode == 0, p.stdout + p.stderr
    return json.loads(p.stdout)


def test_every_subckt_line_is_in_the_documented_order():
    """Every cell's CDL (row cells, the cells without devices, the macros, jb_clkmode) lists its ports
    in the documented order; the case's swapped file is caught by the same comparison."""
    got = orders(REPO, CELLS)
    assert len(got) == len(CELLS) >= 25
    differ = {c: v for c, v in got.items() if v[0] != v[1]}
    assert not differ, differ
    bad = orders(scratch("text", {f"cells/{CELL}/{CELL}.cdl": SWAPPED}), [CELL])
    assert bad[CELL][0] != bad[CELL][1] and sorted(bad[CELL][0]) == sorted(bad[CELL][1]), bad


@pytest.mark.parametrize("what", ["model removed", "port dropped from the CDL", "port missing in the model"])
def test_documented_order_without_its_source_is_an_error(lib, what):
    """The documented order is read, never guessed: a cell without its Verilog model, a CDL whose
    ports are not the documented pins, or a LEF pin the model lacks stops the wrapper build."""
    rel = f"cells/{CELL}/{CELL}"
    if what == "model removed":
        root = scratch("no_model", drop=(rel + ".v",))
        word = "has no Verilog model"
    elif what == "port dropped from the CDL":
        root = scratch("cdl_port")
        path = os.path.join(root, rel + ".cdl")
        text = open(path).read()
        assert f".SUBCKT {CELL} A B CK Q " in text
        open(path, "w").write(text.replace(f".SUBCKT {CELL} A B CK Q ", f".SUBCKT {CELL} A B CK "))
        word = "are not its documented pins"
    else:
        root = scratch("model_port")
        path = os.path.join(root, rel + ".v")
        text = open(path).read()
        assert "    input  CK,\n" in text
        open(path, "w").write(text.replace("    input  CK,\n", ""))
        word = "are not ports of its Verilog model"
    p = run([PY, os.path.join(root, "klayout", "signoff.py"), "wrap", lib, os.path.join(root, "out"), "--cell", CELL])
    assert p.returncode != 0 and word in p.stderr and CELL in p.stderr, p.stdout + p.stderr


BLOCK = ("import sys\nimport block\n"
         "print(open(block.lvs_cdl(sys.argv[1], 'tb', sys.argv[2])[0]).read())\n")


def test_block_schematic_instances_cells_in_documented_order(tmp_path):
    """flow/block.py's schematic from OpenROAD's netlist: each instance line in the cell's documented
    order, so a cell whose .SUBCKT line has two ports swapped no longer matches its instance."""
    root = scratch("block")
    path = os.path.join(root, "cells", "jb_inv_x1", "jb_inv_x1.cdl")
    text = open(path).read()
    assert ".SUBCKT jb_inv_x1 A Y VDD VSS VBN VNW" in text
    open(path, "w").write(text.replace(".SUBCKT jb_inv_x1 A Y VDD", ".SUBCKT jb_inv_x1 Y A VDD"))
    v = tmp_path / "tb.lvs.v"
    v.write_text("module tb (a, y, VDD, VSS, VBN, VNW);\n"
                 "jb_inv_x1 u1 (.Y(y), .A(a), .VDD(VDD), .VSS(VSS), .VBN(VBN), .VNW(VNW));\nendmodule\n")
    p = run([PY, "-c", BLOCK, str(v), str(tmp_path / "tb.cdl")], env=on_path(os.path.join(root, "flow")))
    assert p.returncode == 0, p.stdout + p.stderr
    assert "\nXu1 a y VDD VSS VBN VNW jb_inv_x1\n" in p.stdout, p.stdout
    assert ".SUBCKT jb_inv_x1 Y A VDD VSS VBN VNW" in p.stdout, p.stdout
