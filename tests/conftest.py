import os
import subprocess
import pytest

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(REPO, "build", "test")
JETBIAS = os.path.join(REPO, "target", "release", "jetbias")
PY = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
SIGNOFF = os.path.join(REPO, "klayout", "signoff.py")


def run(cmd, **kw):
    return subprocess.run(cmd, capture_output=True, text=True, **kw)


@pytest.fixture(scope="session")
def lib():
    out = os.path.join(BUILD, "lib")
    p = run([JETBIAS, "lib", "-o", out])
    assert p.returncode == 0, p.stderr
    return out


@pytest.fixture(scope="session")
def signoff(lib):
    """The full sign-off table: {cell: (drc_errors, lvs, body)}."""
    out = os.path.join(BUILD, "signoff")
    p = run([PY, SIGNOFF, "all", lib, out, "--jobs", str(os.cpu_count() or 2),
             "--param-sets", os.path.join(REPO, "tests", "cases", "param_sets.txt")])
    rows = {}
    for line in p.stdout.splitlines():
        w = [x.strip() for x in line.strip().strip("|").split("|")]
        if len(w) >= 4 and (w[0].startswith("jb_") or w[0] == "(array)"):
            rows[w[0]] = (int(w[1]), w[2], w[3])
    return p, rows


@pytest.fixture(scope="session")
def pex(signoff):
    """jb_prescaler23 in its sign-off row, extracted with Magic (coupling capacitances)."""
    import re
    import sys
    sys.path.insert(0, os.path.join(REPO, "sim"))
    import divbench
    gds = os.path.join(BUILD, "signoff", "jb_prescaler23", "chk_jb_prescaler23.gds")
    net = divbench.extract(gds, "chk_jb_prescaler23", os.path.join(BUILD, "pex"))
    text = open(net).read()
    assert len(re.findall(r"sg13_lv_nmos", text)) == 3 and len(re.findall(r"sg13_lv_pmos", text)) == 3
    assert re.search(r"^C\d+ ", text, re.M), "extraction has capacitances"
    return net, "chk_jb_prescaler23"
