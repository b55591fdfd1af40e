"""LEF in OpenROAD, views present for every cell (the PCells in KLayout: test_pcell_layout.py)."""
import json
import os
import re

import unmet
from conftest import REPO, BUILD, PY, run

CELLS = ["jb_inv_x1", "jb_inv_x2", "jb_inv_x4", "jb_buf_x2", "jb_buf_x8", "jb_tiehi", "jb_tielo",
         "jb_tap", "jb_endcap", "jb_fill_x1", "jb_fill_x2", "jb_fill_x4",
         "jb_etspc_n", "jb_etspc_p", "jb_tspc_lh", "jb_tspc_ll", "jb_dff_neg", "jb_mobius_div2", "jb_imp_latch", "jb_prescaler23", "jb_aoi21_x1"]


def test_lef_reads_in_openroad(lib):
    tech = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")
    tcl = os.path.join(BUILD, "read_lef.tcl")
    with open(tcl, "w") as f:
        f.write(f"read_lef {tech}\nread_lef {lib}/jetbias.lef\n"
                "foreach l [[ord::get_db] getLibs] { foreach m [$l getMasters] {"
                " puts \"MASTER [$m getName] [$m getWidth] [$m getHeight] [$m getType]\" } }\n"
                "foreach l [[ord::get_db] getLibs] { foreach s [$l getSites] {"
                " puts \"SITE [$s getName] [$s getWidth] [$s getHeight]\" } }\nexit\n")
    p = run(["openroad", "-no_init", "-no_splash", "-exit", tcl])
    out = p.stdout + p.stderr
    assert "ERROR" not in out and "LEFPARS" not in out, out
    masters = dict((m[0], (int(m[1]), int(m[2]), m[3])) for m in re.findall(r"MASTER (\S+) (\d+) (\d+) (\S+)", out))
    for c in CELLS:
        assert c in masters, out
        w, h, _ = masters[c]
        assert h == 4620 and w % 480 == 0, (c, w, h)
    assert masters["jb_tap"][2] == "CORE_WELLTAP" and masters["jb_fill_x1"][2] == "CORE_SPACER", masters
    assert re.search(r"SITE JbSite 480 4620", out), out


def test_committed_lef_matches_generator(lib):
    committed = os.path.join(REPO, "lib", "jetbias.lef")
    with open(committed) as a, open(os.path.join(lib, "jetbias.lef")) as b:
        assert a.read() == b.read(), "lib/jetbias.lef is stale: run make lib"


def test_every_drawn_metal_is_in_the_lef(lib):
    """Every Metal1/Metal2/Via1 shape of each cell's GDS is in its LEF (pin port or OBS): a block
    router sees only the LEF (a VSS strap missing from it once let a router's Via1 land 0.175 um
    from it, kit DRC M1.b in the jb_div89 macro)."""
    p = run([PY, os.path.join(REPO, "klayout", "lef_cover.py"), os.path.join(lib, "jetbias.lef"), lib])
    assert p.returncode == 0 and "22 cells, 0 with shapes missing" in p.stdout, p.stdout + p.stderr


def test_pin_access_report(lib):
    """Unmet row pin_access_missing: the signal pins the generator could give no access point
    (jb_gen::layout::pin_access); every other signal pin's LEF port lies inside the band where a
    Via1 and its Metal2 patch clear the bias stripes."""
    lines = [l.split() for l in open(os.path.join(lib, "pin_access.txt")) if l.strip() and not l.startswith("#")]
    unmet.check("pin_access_missing", len(lines))
    # jb_inv_x1's output: its port clears each bias stripe by more than the Metal2 spacing
    rules = json.load(open(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc",
                                        "rule_decks", "sg13g2_tech_default.json")))["drc_rules"]
    lef = open(os.path.join(lib, "jetbias.lef")).read()
    inv = re.search(r"MACRO jb_inv_x1\b(.*?)END jb_inv_x1", lef, re.S).group(1)
    ys = lambda pin: [(float(a), float(b)) for a, b in re.findall(
        r"RECT [\d.]+ ([\d.]+) [\d.]+ ([\d.]+) ;", re.search(rf"PIN {pin}\b(.*?)END {pin}", inv, re.S).group(1))]
    vbn_top, vnw_bot = ys("VBN")[0][1], ys("VNW")[0][0]
    y = ys("Y")
    assert min(a for a, _ in y) > vbn_top + rules["Mn_b"] and max(b for _, b in y) < vnw_bot - rules["Mn_b"], y


def test_lef_cover_catches_a_missing_strap(lib, tmp_path):
    """Damaged copy: one VSS port rectangle of jb_inv_x1 (a source strap) dropped from the LEF."""
    text = open(os.path.join(lib, "jetbias.lef")).read()
    m = re.search(r"MACRO jb_inv_x1\b.*?PIN VSS.*?(\s+RECT 0\.250 0\.000 0\.410 1\.465 ;)", text, re.S)
    assert m, "jb_inv_x1 has no VSS strap in its LEF port"
    bad = tmp_path / "bad.lef"
    bad.write_text(text[:m.start(1)] + text[m.end(1):])
    p = run([PY, os.path.join(REPO, "klayout", "lef_cover.py"), str(bad), lib])
    assert p.returncode == 1 and "jb_inv_x1: drawn but not in the LEF: Metal1" in p.stdout, p.stdout + p.stderr


def test_every_cell_has_cdl_and_verilog():
    for c in CELLS:
        d = os.path.join(REPO, "cells", c)
        cdl = open(os.path.join(d, c + ".cdl")).read()
        assert re.search(rf"^\.SUBCKT {c} ", cdl, re.M)
        v = open(os.path.join(d, c + ".v")).read()
        assert re.search(rf"^module {c}\b", v, re.M)


def test_verilog_models_simulate():
    srcs = [os.path.join(REPO, "cells", c, c + ".v") for c in CELLS]
    for tb, word in (("tb_rowcells.v", "ROWCELLS"), ("tb_primitives.v", "PRIMITIVES")):
        out = os.path.join(BUILD, tb + ".vvp")
        p = run(["iverilog", "-g2012", "-o", out, os.path.join(REPO, "tests", "cases", tb)] + srcs)
        assert p.returncode == 0, p.stderr
        p = run(["vvp", "-n", out])
        assert f"{word} PASS" in p.stdout, p.stdout


def test_imp_model_test_catches_a_wrong_truth_table():
    # the primitives bench must fail on a model that computes A AND NOT B... i.e. a wrong IMP
    src = open(os.path.join(REPO, "cells", "jb_imp_latch", "jb_imp_latch.v")).read()
    bad = src.replace("Q = ~A | B", "Q = A | ~B")
    assert bad != src
    badp = os.path.join(BUILD, "jb_imp_latch_bad.v")
    open(badp, "w").write(bad)
    srcs = [os.path.join(REPO, "cells", c, c + ".v") for c in CELLS if c != "jb_imp_latch"] + [badp]
    out = os.path.join(BUILD, "tb_bad.vvp")
    p = run(["iverilog", "-g2012", "-o", out, os.path.join(REPO, "tests", "cases", "tb_primitives.v")] + srcs)
    assert p.returncode == 0, p.stderr
    p = run(["vvp", "-n", out])
    assert "PRIMITIVES FAIL" in p.stdout, p.stdout
