"""The specification's rows not built yet, measured every run (rows spec_* of UNMET.md): the cells,
views, blocks and checks each open issue names, counted on the repository and the generator as they
stand. A row's count rising is an improvement the row must be updated for; reaching its goal makes
the test fail until the row is removed (tests/unmet.py). Each probe reads what a user would run or
find (the generator's cell list, a view, a folder, a tool's exit), not a committed claim."""
import glob
import os
import re
import subprocess

import pytest

import unmet
from conftest import JETBIAS, REPO, run


def built_cells():
    p = run([JETBIAS, "list"])
    assert p.returncode == 0, p.stderr
    return set(re.findall(r"^(jb_\w+)\s", p.stdout, re.M))


def count_cells(names):
    return len(set(names) & built_cells())


def exists(*patterns):
    return int(any(glob.glob(os.path.join(REPO, p)) for p in patterns))


def mode_path_instances():
    """Chain macros whose netlist instances an on-chip clock-offset cell (jb_clkmode or a shifter)."""
    n = 0
    for c in ("jb_div45", "jb_div89"):
        text = open(os.path.join(REPO, "cells", c, c + ".struct.v")).read()
        code = "\n".join(l.split("//")[0] for l in text.splitlines())
        n += bool(re.search(r"^\s*(jb_clkmode|jb_\w*shift\w*)\s+\w+\s*\(", code, re.M))
    return n


def abc_reads_liberty():
    """yosys-abc's read_lib on the TT Liberty: 1 when it reads it, 0 when it fails (it crashes today)."""
    p = subprocess.run(["yosys-abc", "-c", f"read_lib -w {os.path.join(REPO, 'lib', 'jetbias_tt_1p20V_27C.lib')}"],
                       capture_output=True, text=True)
    return int(p.returncode == 0 and "Error" not in p.stdout + p.stderr)


DYNAMIC = ["jb_etspc_n", "jb_etspc_p", "jb_tspc_lh", "jb_tspc_ll", "jb_dff_neg", "jb_mobius_div2", "jb_prescaler23"]


def dynamic_limits():
    """Dynamic cells whose TT Liberty group states a clock limit (min_period or min_pulse_width)."""
    text = open(os.path.join(REPO, "lib", "jetbias_tt_1p20V_27C.lib")).read()
    groups = dict(re.findall(r"^  cell \((\w+)\) \{\n(.*?)^  \}\n", text, re.M | re.S))
    return sum(bool(re.search(r"\bmin_(period|pulse_width)\b", groups.get(c, ""))) for c in DYNAMIC)


def sys_path_files():
    """Python files of the project that edit the module search path (sys.path.insert / append)."""
    files = [f for pat in ("sim/*.py", "klayout/*.py", "tests/*.py", "tests/verify/*.py", "flow/*.py")
             for f in glob.glob(os.path.join(REPO, pat))]
    edit = re.compile(r"\bsys\.path\.(insert|append)\(")
    return sum(bool(edit.search(open(f).read())) for f in files)


def help_works():
    return int(run([JETBIAS, "--help"]).returncode == 0)


def reports_on_the_slow_corner():
    """Figure reports whose SS figures are at the kit's slow corner, SS 1.08 V 125 C (named so)."""
    names = ["prescaler23", "tempmap", "mc", "chain", "refdiv", "div2"]
    return sum("SS 1.08 V 125 C" in open(os.path.join(REPO, "reports", n + ".md")).read() for n in names)


# row id -> (issue, probe)
SPEC = {
    "spec_static_gates": (21, lambda: count_cells(
        ["jb_nand2_x1", "jb_nand2_x2", "jb_nand3_x1", "jb_nor2_x1", "jb_nor2_x2", "jb_nor3_x1", "jb_oai21_x1",
         "jb_aoi22_x1", "jb_xor2_x1", "jb_xnor2_x1", "jb_mux2_x1", "jb_inv_x8", "jb_buf_x1", "jb_buf_x4",
         "jb_clkbuf_x4"])),
    "spec_static_storage": (22, lambda: count_cells(["jb_dff_x1", "jb_dffr_x1", "jb_dlh_x1"])),
    "spec_orfs_platform": (23, lambda: exists("flow/platform/*/config.mk")),
    "spec_plldiv_block": (25, lambda: exists("blocks/plldiv/*.v", "flow/plldiv/*.v")),
    "spec_prescaler_buffered": (33, lambda: count_cells(["jb_prescaler23_buf"])),
    "spec_onchip_mode_path": (24, mode_path_instances),
    "spec_stress_block": (20, lambda: exists("flow/stress*.py", "flow/stress*.v", "tests/cases/stress*.v")),
    "spec_abc_reads_liberty": (17, abc_reads_liberty),
    "spec_dynamic_clock_limits": (17, dynamic_limits),
    "spec_signoff_spec_sdc": (18, lambda: exists("flow/*.sdc") * exists("flow/signoff_spec.*")),
    "spec_python_sys_path": (19, sys_path_files),
    "spec_klayout_package": (27, lambda: exists("klayout/**/grain.xml", "klayout/grain.xml")),
    "spec_cli_help": (27, help_works),
    "spec_reports_slow_corner": (31, reports_on_the_slow_corner),
    "spec_kit_likeness_check": (32, lambda: exists("klayout/kit_likeness.py")),
    "spec_lone_contact_fault": (32, lambda: int(bool(re.search(r"\blone_contact\b",
                                                               open(os.path.join(REPO, "tests", "faults.py")).read())))),
}


@pytest.mark.parametrize("row", sorted(SPEC))
def test_spec_row(row):
    """The row's count, measured now (see SPEC)."""
    unmet.check(row, SPEC[row][1]())


def test_every_spec_row_is_in_the_unmet_list():
    rows = unmet.rows()
    assert sorted(r for r in rows if r.startswith("spec_")) == sorted(SPEC)
    for r in SPEC:
        assert f"(issue {SPEC[r][0]})" in rows[r].what, r
