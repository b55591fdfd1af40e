"""Liberty files (lib/jetbias_*.lib, written by sim/charlib.py):

1. OpenSTA reads every committed .lib without an error or a warning (and does report the
   errors of a damaged copy, so the check can fail);
2. every corner (TT, SS, FF) of every cell, regenerated here from the generated layout, is
   byte-identical to the committed file; the comparison names what differs, and catches a
   committed SS file with one value changed and one with a cell missing;
3. one arc of every cell with arcs, re-simulated here with a plain ngspice transient (a ramp on
   the input, a capacitor on the output, ngspice's own .meas; nothing of charlib's benches or
   measurements), is within 10 % of the committed table interpolated at an off-grid point;
4. the same check on a copy of the Liberty with that delay table halved fails.
"""
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile

import pytest

from conftest import BUILD, REPO, run

sys.path.insert(0, os.path.join(REPO, "sim"))
import charlib  # noqa: E402  (only for the extraction step and the cell list)
import divbench  # noqa: E402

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

@pytest.fixture(scope="session")
def regenerated(lib):
    """Every cell and corner characterized again (sim/charlib.py gen: wrap, extract, ngspice),
    one ngspice per CPU of this run (at most charlib's limit)."""
    work = os.path.join(BUILD, "char")
    out = os.path.join(work, "regen")
    jobs = min(charlib.MAX_NGSPICE, len(os.sched_getaffinity(0)))
    p = run([sys.executable, os.path.join(REPO, "sim", "charlib.py"), "gen", lib, work, out,
             "--corners", "tt,ss,ff", "--jobs", str(jobs)])
    assert p.returncode == 0, p.stderr[-3000:]
    assert re.search(r"\[\s*\d+/\s*\d+ ", p.stderr), "progress lines"
    return work, out


def differences(old, new):
    """What differs between a committed Liberty text and a regenerated one: the header, each
    cell group (changed, missing, extra), the order of the cells, anything else; [] when equal."""
    if old == new:
        return []
    out = []
    if old.split("  cell (")[0] != new.split("  cell (")[0]:
        out.append("library header")
    cells_old = re.findall(r"^  cell \((\w+)\)", old, re.M)
    cells_new = re.findall(r"^  cell \((\w+)\)", new, re.M)
    out += [f"{c}: missing from the committed file" for c in cells_new if c not in cells_old]
    out += [f"{c}: not regenerated" for c in cells_old if c not in cells_new]
    for c in cells_new:
        if c in cells_old and charlib.extract_cell_group(old, c) != charlib.extract_cell_group(new, c):
            out.append(f"{c}: cell group differs")
    if not out and cells_old != cells_new:
        out.append("cell order")
    return out or ["bytes outside the header and the cell groups"]


@pytest.fixture(scope="session")
def char_work(lib, regenerated):
    """The extracted netlists of every cell: the regeneration's wrappers, their extraction taken
    from the shared cache (sim/divbench.py extract)."""
    work, _ = regenerated
    return work, charlib.prepare(lib, work, [c for c in charlib.ORDER if c != "jb_clkmode"])


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_regenerated_liberty_equals_committed(regenerated, corner):
    _, out = regenerated
    new = open(os.path.join(out, os.path.basename(LIBS[corner]))).read()
    old = open(LIBS[corner]).read()
    diff = differences(old, new)
    assert not diff, f"{os.path.basename(LIBS[corner])}: {'; '.join(diff)} (run make lib-char)"
    assert new.encode() == open(LIBS[corner], "rb").read(), "byte for byte"


def test_damaged_committed_ss_is_caught(regenerated):
    """A committed SS file with one value changed (the last digit of jb_dff_neg's first delay
    value), and one with jb_tspc_lh's cell group removed: the comparison names the cell."""
    _, out = regenerated
    new = open(os.path.join(out, os.path.basename(LIBS["ss"]))).read()
    old = open(LIBS["ss"]).read()
    g = charlib.extract_cell_group(old, "jb_dff_neg")
    m = re.search(r"cell_(rise|fall) \(\w+\) \{.*?values \([\s\\]*\"(\d+\.\d+)", g, re.S)
    v = m.group(2)
    bumped = v[:-1] + str((int(v[-1]) + 1) % 10)
    g2 = g[:m.start(2)] + bumped + g[m.end(2):]
    one_value = old.replace(g, g2)
    assert one_value != old and len(one_value) == len(old)
    assert differences(one_value, new) == ["jb_dff_neg: cell group differs"], differences(one_value, new)
    no_cell = old.replace(charlib.extract_cell_group(old, "jb_tspc_lh"), "")
    assert differences(no_cell, new) == ["jb_tspc_lh: missing from the committed file"], differences(no_cell, new)
    # and the undamaged committed file passes the same comparison
    assert differences(old, new) == []


# ---------------------------------------------------------------- 3./4. independent re-simulation

def lib_table(text, cell, related, out, ttype, kind):
    """(index_1, index_2, rows) of one table, read with this file's own parser."""
    g = re.search(r"^  cell \(" + cell + r"\) \{\n(.*?)^  \}\n", text, re.M | re.S).group(1)
    pin = re.search(r"^    pin \(" + out + r"\) \{\n(.*?)^    \}\n", g, re.M | re.S).group(1)
    for t in re.findall(r"^      timing \(\) \{\n(.*?)^      \}\n", pin, re.M | re.S):
        if f'related_pin : "{related}";' in t and f"timing_type : {ttype};" in t:
            m = re.search(kind + r" \(\w+\) \{\s*index_1 \(\"([^\"]+)\"\);\s*index_2 \(\"([^\"]+)\"\);"
                                 r"\s*values \((.*?)\);", t, re.S)
            if m:
                return ([float(x) for x in m.group(1).split(",")], [float(x) for x in m.group(2).split(",")],
                        [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]+)"', m.group(3))])
    raise KeyError((cell, related, out, ttype, kind))


def bilinear(tab, x, y):
    i1, i2, v = tab
    i = max(k for k in range(len(i1) - 1) if i1[k] <= x)
    j = max(k for k in range(len(i2) - 1) if i2[k] <= y)
    fx = (x - i1[i]) / (i1[i + 1] - i1[i])
    fy = (y - i2[j]) / (i2[j + 1] - i2[j])
    lo = v[i][j] * (1 - fy) + v[i][j + 1] * fy
    hi = v[i + 1][j] * (1 - fy) + v[i + 1][j + 1] * fy
    return lo * (1 - fx) + hi * fx


# One arc per cell: (cell, related, out, timing_type, table, initial levels, edges, measured edge).
# edges: (time ns, pin, level); the measured edge gets the test slew, the others 50 ps.
# For the dividers a free-running clock: ("clock", half period ns or None = 2.0, first level).
CASES = [
    ("jb_inv_x1", "A", "Y", "combinational", "cell_fall", {"A": 0}, [(1.0, "A", 1)], 0),
    ("jb_inv_x2", "A", "Y", "combinational", "cell_rise", {"A": 1}, [(1.0, "A", 0)], 0),
    ("jb_inv_x4", "A", "Y", "combinational", "cell_fall", {"A": 0}, [(1.0, "A", 1)], 0),
    ("jb_buf_x2", "A", "X", "combinational", "cell_rise", {"A": 0}, [(1.0, "A", 1)], 0),
    ("jb_buf_x8", "A", "X", "combinational", "cell_fall", {"A": 1}, [(1.0, "A", 0)], 0),
    ("jb_aoi21_x1", "A2", "Y", "combinational", "cell_fall", {"A1": 1, "A2": 0, "B": 0}, [(1.0, "A2", 1)], 0),
    # ETSPC n: CK high sets Y low, CK low (D high) holds it, D falls -> Y rises
    ("jb_etspc_n", "D", "Y", "combinational", "cell_rise", {"CK": 1, "D": 1},
     [(1.0, "CK", 0), (3.0, "D", 0)], 1),
    # ETSPC p: CK low sets Y high (D low), CK high holds it, D rises -> Y falls
    ("jb_etspc_p", "D", "Y", "combinational", "cell_fall", {"CK": 0, "D": 0},
     [(1.0, "CK", 1), (3.0, "D", 1)], 1),
    ("jb_tspc_lh", "D", "Q", "combinational", "cell_rise", {"CK": 1, "D": 0}, [(1.0, "D", 1)], 0),
    # TSPC low latch: closed by CK high, D rises, CK falls -> Q rises
    ("jb_tspc_ll", "CK", "Q", "falling_edge", "cell_rise", {"CK": 0, "D": 0},
     [(1.0, "CK", 1), (3.0, "D", 1), (5.0, "CK", 0)], 2),
    ("jb_imp_latch", "B", "Q", "combinational", "cell_rise", {"CK": 0, "A": 1, "B": 0}, [(1.0, "B", 1)], 0),
    # DFF: capture D=0 (QN=1), CK high, D rises, CK falls -> QN falls
    ("jb_dff_neg", "CK", "QN", "falling_edge", "cell_fall", {"CK": 1, "D": 0},
     [(1.0, "CK", 0), (3.0, "CK", 1), (4.0, "D", 1), (6.0, "CK", 0)], 3),
    ("jb_mobius_div2", "CK", "QN", "falling_edge", None, {"CK": 1}, ("clock", 2.0), 12),
    ("jb_prescaler23", "CK", "Q", "falling_edge", "cell_rise", {"CK": 1}, ("clock", 0.4), 12),
]


def simulate(net, sub, case, slew, load, corner="tt"):
    """A plain transient: ramps, a capacitor, .meas.  Returns (delay ns, 'cell_rise'|'cell_fall')."""
    cell, rel, out, ttype, kind, init, edges, meas = case
    mos, temp, vdd = {"tt": ("mos_tt", 27, 1.2), "ss": ("mos_ss", 125, 1.08)}[corner]
    r_meas, r_nom = slew / 0.6, 0.05 / 0.6
    if edges[0] == "clock":
        half = edges[1]
        lvl, ev = init["CK"], []
        for i in range(24):
            lvl = 1 - lvl
            ev.append((1.0 + i * half, "CK", lvl))
        edges = ev
    src = {p: [(0.0, v * vdd)] for p, v in init.items()}
    cur = dict(init)
    for n, (t, p, lvl) in enumerate(edges):
        r = r_meas if (n == meas or rel == "CK" and p == "CK" and case[6][0] == "clock") else r_nom
        src[p] += [(t - r / 2, cur[p] * vdd), (t + r / 2, lvl * vdd)]
        cur[p] = lvl
    t_edge, _, lvl_edge = edges[meas]
    t_start = t_edge - r_meas / 2
    pins = None
    for line in open(net):
        w = line.split()
        if len(w) > 2 and w[0].lower() == ".subckt" and w[1] == sub:
            pins = w[2:]
    conn = {"SUB": "0", "VSS": "0", "VDD": "vdd", "VNW": "vdd", "VBN": "vbn"}
    inst = " ".join(conn.get(p, p.lower()) for p in pins)
    lines = [f"* independent check of {cell}", f".lib cornerMOSlv.lib {mos}", f".temp {temp}",
             f".include {net}", f"VDD vdd 0 {vdd}", "VBN vbn 0 0"]
    for p, pts in src.items():
        lines.append(f"V{p} {p.lower()} 0 PWL(" + " ".join(f"{t:.5f}n {v:.4f}" for t, v in pts) + ")")
    lines += [f"XDUT {inst} {sub}", f"CLOAD {out.lower()} 0 {load:.6g}p",
              f".tran 1p {t_edge + 2.0:.3f}n", ".control", "run",
              f"meas tran dr trig v({rel.lower()}) val={vdd / 2} td={t_start:.5f}n {'rise' if lvl_edge else 'fall'}=1"
              f" targ v({out.lower()}) val={vdd / 2} td={t_start:.5f}n rise=1",
              f"meas tran df trig v({rel.lower()}) val={vdd / 2} td={t_start:.5f}n {'rise' if lvl_edge else 'fall'}=1"
              f" targ v({out.lower()}) val={vdd / 2} td={t_start:.5f}n fall=1",
              "print dr df", ".endc", ".end"]
    d = tempfile.mkdtemp(prefix="libchk-")
    try:
        divbench.spiceinit(d)
        open(os.path.join(d, "c.sp"), "w").write("\n".join(lines) + "\n")
        p = subprocess.run(["ngspice", "-b", "c.sp"], cwd=d, capture_output=True, text=True,
                           env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    finally:
        shutil.rmtree(d, ignore_errors=True)
    got = {k: float(v) for k, v in re.findall(r"^(dr|df)\s*=\s*([-\d.eE+]+)", p.stdout, re.M)}
    if kind is None:   # a divider: the output's first crossing after the edge, either way
        kind = min((v, k) for k, v in got.items())[1]
        kind = "cell_rise" if kind == "dr" else "cell_fall"
    key = "dr" if kind == "cell_rise" else "df"
    assert key in got, f"{cell}: no measurement\n{p.stdout[-2000:]}"
    return got[key] * 1e9, kind


def off_grid(text, case):
    """An input slew and a load between the second and third grid points (geometric middle)."""
    cell, rel, out, ttype = case[:4]
    kind = case[4] or "cell_rise"
    i1, i2, _ = lib_table(text, cell, rel, out, ttype, kind)
    return math.sqrt(i1[1] * i1[2]), math.sqrt(i2[1] * i2[2])


def compare(text, case, sim, slew, load):
    delay, kind = sim
    table = bilinear(lib_table(text, case[0], case[1], case[2], case[3], kind), slew, load)
    return table, abs(delay - table) <= TOL * abs(table)


@pytest.fixture(scope="session")
def resim(char_work):
    _, nets = char_work
    text = open(LIBS["tt"]).read()
    out = {}
    for case in CASES:
        net, sub = nets[case[0]]
        slew, load = off_grid(text, case)
        if case[6][0] == "clock":
            # a divider's output moves after every other falling edge: two falling edges, the
            # output's first crossing after either, the nearer one
            two = [simulate(net, sub, case[:7] + (case[7] + n,), slew, load) for n in (0, 2)]
            out[case[0]] = (min(two), slew, load)
        else:
            out[case[0]] = (simulate(net, sub, case, slew, load), slew, load)
    return out


def test_every_cell_with_arcs_has_a_case():
    text = open(LIBS["tt"]).read()
    with_arcs = [c for c in charlib.ORDER if "timing_type : combinational" in (charlib.extract_cell_group(text, c) or "")
                 or "_edge;" in (charlib.extract_cell_group(text, c) or "")]
    assert sorted(with_arcs) == sorted(c[0] for c in CASES)


def test_one_arc_per_cell_matches_independent_simulation(resim):
    text = open(LIBS["tt"]).read()
    bad, lines = [], []
    for case in CASES:
        sim, slew, load = resim[case[0]]
        table, ok = compare(text, case, sim, slew, load)
        lines.append(f"{case[0]} {case[1]}->{case[2]} {sim[1]} at {slew:.4f} ns, {load:.5f} pF: "
                     f"sim {sim[0]:.5f} table {table:.5f} ({(sim[0] / table - 1) * 100:+.1f} %)")
        if not ok:
            bad.append(lines[-1])
    print("\n".join(lines))
    assert not bad, "\n".join(bad)


def test_halved_table_fails_the_check(resim):
    text = open(LIBS["tt"]).read()
    case = CASES[0]
    sim, slew, load = resim[case[0]]
    kind = sim[1]
    # the copy: jb_inv_x1's A -> Y table of that direction, every value halved
    g = charlib.extract_cell_group(text, case[0])
    m = re.search(kind + r" \(delay_template_5x5\) \{.*?values \((.*?)\);", g, re.S)
    halved = re.sub(r"-?\d+\.\d+", lambda x: f"{float(x.group(0)) / 2:.5f}", m.group(1))
    g2 = g[:m.start(1)] + halved + g[m.end(1):]
    copy = text.replace(g, g2)
    assert copy != text
    _, ok_orig = compare(text, case, sim, slew, load)
    table, ok_copy = compare(copy, case, sim, slew, load)
    assert ok_orig, "the committed table passes"
    assert not ok_copy, f"a halved table ({table:.5f} ns) must fail against the simulation ({sim[0]:.5f} ns)"


def test_ss_spot_check(char_work):
    """One combinational and one sequential arc at SS 1.08 V 125 C, the same way."""
    _, nets = char_work
    text = open(LIBS["ss"]).read()
    for case in (CASES[0], CASES[10]):
        net, sub = nets[case[0]]
        slew, load = off_grid(text, case)
        sim = simulate(net, sub, case, slew, load, corner="ss")
        table, ok = compare(text, case, sim, slew, load)
        assert ok, (case[0], sim, table)
