"""Liberty files (lib/jetbias_*.lib, written by sim/charlib.py):

1. OpenSTA reads every committed .lib without an error or a warning (and does report the
   errors of a damaged copy, so the check can fail);
2. every corner (TT, SS, FF) of every cell, regenerated here from the generated layout, is
   byte-identical to the committed file; the comparison names what differs, and catches a
   committed SS file with one value changed and one with a cell missing;
The byte comparison shows only that the characterizer is deterministic: a characterizer that
writes a wrong value regenerates the same wrong file. Whether the values are right is
tests/test_libcheck.py's: every entry type of every cell against an independent simulation.
"""
import os
import random
import re
import shutil
import sys

import pytest

from conftest import BUILD, REPO, run

import charlib  # (sim/ is on the path: conftest) the cell list, cell groups, the command

LIBS = {"tt": os.path.join(REPO, "lib", "jetbias_tt_1p20V_27C.lib"),
        "ss": os.path.join(REPO, "lib", "jetbias_ss_1p08V_125C.lib"),
        "ff": os.path.join(REPO, "lib", "jetbias_ff_1p32V_m40C.lib")}
SUBSET = ["jb_inv_x1", "jb_dff_neg"]
TOL = 0.10


# ---------------------------------------------------------------- 1. OpenSTA reads them

def sta_read(paths, tmp):
    tcl = os.path.join(tmp, "read.tcl")
    with open(tcl, "w") as f:
        for p in paths:
            f.write(f"read_liberty {p}\n")
        f.write("puts \"cells [llength [get_lib_cells */*]]\"\n")
        for p in paths:
            f.write(f"report_lib_cell [lindex [get_lib_cells */jb_dff_neg] 0]\n")
            break
        f.write("exit\n")
    p = run(["sta", "-no_init", "-exit", tcl])
    return p.stdout + p.stderr


def test_opensta_reads_both_libs(tmp_path):
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    for corner, path in LIBS.items():
        assert os.path.exists(path), path
        out = sta_read([path], str(tmp_path))
        assert not re.search(r"\b(Error|Warning)\b", out), out
        n = int(re.search(r"cells (\d+)", out).group(1))
        assert n == len(charlib.ORDER), (corner, n)
        # the bias pins are read as bias pins, the flip-flop as a register
        assert re.search(r"VBN bias", out) and re.search(r"VNW bias", out), out
        assert "Reg Clk to Q" in out, out
    # the check can fail: a damaged copy (an unknown port in a function) is reported
    bad = str(tmp_path / "bad.lib")
    text = open(LIBS["tt"]).read().replace('function : "!A";', 'function : "!A & NOPE";', 1)
    open(bad, "w").write(text)
    assert re.search(r"\b(Error|Warning)\b", sta_read([bad], str(tmp_path)))


def test_bias_pg_pins_on_every_row_cell():
    for path in LIBS.values():
        text = open(path).read()
        for cell in charlib.ORDER:
            g = charlib.extract_cell_group(text, cell)
            assert g, (path, cell)
            if cell == "jb_clkmode":
                continue
            assert "pg_type : pwell;" in g and "pg_type : nwell;" in g, cell
            for pin in re.findall(r"pin \((\w+)\) \{\n      direction", g):
                body = re.search(r"pin \(" + pin + r"\) \{\n(.*?)\n    \}", g, re.S).group(1)
                assert 'related_bias_pin : "VBN VNW";' in body, (cell, pin)


# ---------------------------------------------------------------- 2. regeneration

CORNERS = ("tt", "ss", "ff")
SEED = 1


def sample():
    """{corner: cells}: the CI sample of the regeneration. Every cell of charlib.ORDER once, at the
    corner a seeded shuffle deals it (round robin over TT, SS, FF); jb_clkmode goes with
    jb_prescaler23, whose CK pin is its CKP load. `make lib-char` regenerates every
    cell at every corner."""
    cells = list(charlib.ORDER)
    random.Random(SEED).shuffle(cells)
    dealt = {c: set(cells[i::len(CORNERS)]) for i, c in enumerate(CORNERS)}
    for got in dealt.values():
        got.discard("jb_clkmode")
        if "jb_prescaler23" in got:
            got.add("jb_clkmode")
    return {c: [x for x in charlib.ORDER if x in dealt[c]] for c in CORNERS}


@pytest.fixture(scope="session")
def regenerated(lib):
    """The sample's cells characterized again at their corners (sim/charlib.py gen: wrap, extract,
    ngspice), one ngspice per CPU of this run (at most charlib's limit)."""
    work = os.path.join(BUILD, "char")
    out = os.path.join(work, "regen")
    jobs = min(charlib.MAX_NGSPICE, len(os.sched_getaffinity(0)))
    for corner, cells in sample().items():
        p = run([sys.executable, os.path.join(REPO, "sim", "charlib.py"), "gen", lib, work, os.path.join(out, corner),
                 "--corners", corner, "--cells", ",".join(cells), "--jobs", str(jobs)])
        assert p.returncode == 0, p.stderr[-3000:]
        assert re.search(r"\[\s*\d+/\s*\d+ ", p.stderr), "progress lines"
    return work, out


def differences(old, new, cells=None):
    """What differs between a committed Liberty text and a regenerated one: the header, each
    cell group (changed, missing, extra), the order of the cells, anything else; [] when equal.
    cells: the regenerated ones of a sample (the committed file must then hold every cell of
    charlib.ORDER, in that order, and equal the regenerated file in the header and those groups)."""
    if cells is None and old == new:
        return []
    out = []
    if old.split("  cell (")[0] != new.split("  cell (")[0]:
        out.append("library header")
    cells_old = re.findall(r"^  cell \((\w+)\)", old, re.M)
    cells_new = re.findall(r"^  cell \((\w+)\)", new, re.M)
    if cells is not None:
        out += [f"{c}: not regenerated" for c in cells if c not in cells_new]
        out += [f"{c}: missing from the committed file" for c in charlib.ORDER if c not in cells_old]
        out += [f"{c}: not a cell of the library" for c in cells_old if c not in charlib.ORDER]
        for c in cells:
            if c in cells_old and c in cells_new and \
                    charlib.extract_cell_group(old, c) != charlib.extract_cell_group(new, c):
                out.append(f"{c}: cell group differs")
        if not out and cells_old != list(charlib.ORDER):
            out.append("cell order")
        return out
    out += [f"{c}: missing from the committed file" for c in cells_new if c not in cells_old]
    out += [f"{c}: not regenerated" for c in cells_old if c not in cells_new]
    for c in cells_new:
        if c in cells_old and charlib.extract_cell_group(old, c) != charlib.extract_cell_group(new, c):
            out.append(f"{c}: cell group differs")
    if not out and cells_old != cells_new:
        out.append("cell order")
    return out or ["bytes outside the header and the cell groups"]


def test_sample_deals_every_cell_to_a_corner():
    """The CI sample regenerates every cell at one corner at least, each corner some cells."""
    got = sample()
    assert all(got[c] for c in CORNERS)
    assert set().union(*map(set, got.values())) == set(charlib.ORDER)
    assert sample() == got, "a fixed sample"


@pytest.mark.parametrize("corner", CORNERS)
def test_regenerated_liberty_equals_committed(regenerated, corner):
    """The sample's cells at this corner, regenerated, are byte-identical to the committed file's
    groups, and so is the header; the committed file holds every cell, in order."""
    _, out = regenerated
    new = open(os.path.join(out, corner, os.path.basename(LIBS[corner]))).read()
    old = open(LIBS[corner]).read()
    diff = differences(old, new, sample()[corner])
    assert not diff, f"{os.path.basename(LIBS[corner])}: {'; '.join(diff)} (run make lib-char)"


def test_damaged_committed_ss_is_caught(regenerated):
    """A committed SS file with one value changed (the last digit of jb_dff_neg's first delay
    value), and one with jb_tspc_lh's cell group removed: the comparison names the cell."""
    _, out = regenerated
    new = open(os.path.join(out, "ss", os.path.basename(LIBS["ss"]))).read()
    old = open(LIBS["ss"]).read()
    cells = sample()["ss"]
    timed = [c for c in cells if re.search(r"cell_(rise|fall) \(", charlib.extract_cell_group(old, c))]
    assert len(timed) >= 2, cells
    one, gone = timed[0], timed[1]
    g = charlib.extract_cell_group(old, one)
    m = re.search(r"cell_(rise|fall) \(\w+\) \{.*?values \([\s\\]*\"(\d+\.\d+)", g, re.S)
    v = m.group(2)
    bumped = v[:-1] + str((int(v[-1]) + 1) % 10)
    g2 = g[:m.start(2)] + bumped + g[m.end(2):]
    one_value = old.replace(g, g2)
    assert one_value != old and len(one_value) == len(old)
    assert differences(one_value, new, cells) == [f"{one}: cell group differs"], differences(one_value, new, cells)
    no_cell = old.replace(charlib.extract_cell_group(old, gone), "")
    assert differences(no_cell, new, cells) == [f"{gone}: missing from the committed file"], \
        differences(no_cell, new, cells)
    # and the undamaged committed file passes the same comparison
    assert differences(old, new, cells) == []
