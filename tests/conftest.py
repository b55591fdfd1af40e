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
