"""jb_clkmode (free-form mode cell: cap_cmim, four rppd, one NMOS switch): kit DRC and LVS
on the cell alone, the devices extracted with the hand CDL's values, and a CDL with a
wrong resistor length or capacitor size, or two ports swapped on its .SUBCKT line, rejected."""
import os
import re

import pytest

from conftest import BUILD, PY, REPO, SIGNOFF, run

CELL = "jb_clkmode"
CDL = os.path.join(REPO, "cells", CELL, CELL + ".cdl")


def test_clkmode_drc_clean(lib):
    p = run([PY, SIGNOFF, "drc", os.path.join(lib, CELL + ".gds"), CELL, os.path.join(BUILD, "clkmode", "drc")])
    assert p.returncode == 0 and "DRC 0 errors" in p.stdout, p.stdout + p.stderr


def test_clkmode_lvs_pass_with_intended_devices(lib):
    rundir = os.path.join(BUILD, "clkmode", "lvs")
    p = run([PY, SIGNOFF, "lvs", os.path.join(lib, CELL + ".gds"), CELL, CDL, rundir])
    assert p.returncode == 0 and "LVS PASS" in p.stdout, p.stdout + p.stderr
    ext = open(os.path.join(rundir, CELL + "_extracted.cir")).read()
    assert len(re.findall(r"^R\S* .* rppd w=0\.5u l=20u ", ext, re.M)) == 4, ext
    assert len(re.findall(r"^C\S* CKIN CKP cap_cmim w=10u l=10u ", ext, re.M)) == 1, ext
    assert re.search(r"^M\S* \S+ MODE VSS VSS sg13_lv_nmos L=0\.13u W=4u", ext, re.M), ext


@pytest.mark.parametrize("old,new", [("RB VB CKP VSS rppd w=0.5u l=20u", "RB VB CKP VSS rppd w=0.5u l=19.9u"),
                                     ("cap_cmim w=10u l=10u", "cap_cmim w=10u l=9.9u"),
                                     # two ports swapped on the .SUBCKT line: the cell is compared through an
                                     # instance in its documented pin order (signoff.pinned_cdl)
                                     (".SUBCKT jb_clkmode CKIN CKP MODE ", ".SUBCKT jb_clkmode CKIN MODE CKP ")])
def test_clkmode_lvs_rejects_wrong_values(lib, old, new):
    src = open(CDL).read()
    assert old in src
    tag = "r" if "rppd" in old else "c" if "cap_cmim" in old else "ports"
    d = os.path.join(BUILD, "clkmode", f"bad_{tag}")
    os.makedirs(d, exist_ok=True)
    bad = os.path.join(d, CELL + ".cdl")
    open(bad, "w").write(src.replace(old, new))
    p = run([PY, SIGNOFF, "lvs", os.path.join(lib, CELL + ".gds"), CELL, bad, os.path.join(d, "lvs")])
    assert p.returncode != 0 and "LVS FAIL" in p.stdout, p.stdout + p.stderr
