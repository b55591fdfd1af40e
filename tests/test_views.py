"""LEF in OpenROAD, PCells in KLayout, views present for every cell."""
import os
import re

from conftest import REPO, BUILD, run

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


def test_pcells_in_klayout():
    p = run(["klayout", "-zz", "-r", os.path.join(REPO, "klayout", "test_pcells.py")])
    assert p.returncode == 0 and re.search(r"PCELLS \d+ passed, 0 failed", p.stdout), p.stdout + p.stderr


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
