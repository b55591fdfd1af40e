"""jetbias sign-off with the kit's own DRC and LVS.

Run with the Python that has the klayout module ($PYTHON_EXE, /opt/eda/bin/python3):

  signoff.py all LIBDIR OUTDIR [--jobs N]      wrappers + abutment structures, DRC, LVS, table
  signoff.py array LIBDIR OUTDIR               the all-pairs abutment array alone, DRC (make abut-array)
  signoff.py wrap LIBDIR OUTDIR [--cell CELL]   the sign-off rows alone (damaged copies: tests/faults.py)
  signoff.py drc GDS TOP RUNDIR
  signoff.py lvs GDS TOP CDL RUNDIR

A cell is checked in the smallest legal row around it: endcap, tap, the cell,
tap, endcap (mirrored), with a substrate tie outside the ring labelled SUB so
that a body shorted to the substrate shows up as a merged VBN/SUB port. The wrapper's
schematic instances every cell in its documented pin order (documented_pins: its Verilog
model's port order, restricted to the pins of its LEF), never in the order of the CDL's
.SUBCKT line, so two ports swapped on that line fail LVS; a cell checked alone (`lvs` with a
cell of cells/ as TOP: jb_clkmode, the macros) is compared through one such instance (pinned_cdl).
Abutment is checked per cell (klayout/abutment.py): each row cell and parameter variant
beside synthetic worst-case neighbours, itself and its mirror, in four short rows; cost
linear in the cell count. The all-pairs array (every ordered pair of row cells, in R0 and
MX rows, half of them mirrored (MY)) grows with the square and is `make abut-array`.

The kit's run_lvs.py exits 0 on a mismatch, so the verdict is read from its log.
"""

import argparse
import concurrent.futures as cf
import glob
import os
import re
import subprocess
import sys
import time

import klayout.db as kdb

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.dirname(HERE)

NBULAY = (32, 0)
NWELL = (31, 0)
ACTIV = (1, 0)
PSD = (14, 0)
CONT = (6, 0)
M1 = (8, 0)
M1PIN = (8, 2)
M1TXT = (8, 25)
VIA1 = (19, 0)

ROW_CELLS = [
    "jb_inv_x1", "jb_inv_x2", "jb_inv_x4", "jb_buf_x2", "jb_buf_x8",
    "jb_tiehi", "jb_tielo", "jb_tap", "jb_fill_x1", "jb_fill_x2", "jb_fill_x4",
    "jb_etspc_n", "jb_etspc_p", "jb_tspc_lh", "jb_tspc_ll", "jb_dff_neg", "jb_mobius_div2", "jb_imp_latch",
    "jb_prescaler23", "jb_aoi21_x1",
]
ALL_CELLS = ROW_CELLS + ["jb_endcap"]


def kit_root():
    """The kit folder, checked: a missing or wrong kit is a one-line error before any output."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("signoff: PDK_ROOT is not set")
    kit = os.path.join(root, "ihp-sg13g2")
    for need in ("libs.tech/klayout/tech/drc/run_drc.py", "libs.tech/klayout/tech/lvs/run_lvs.py"):
        if not os.path.isfile(os.path.join(kit, need)):
            sys.exit(f"signoff: no ihp-sg13g2 kit under PDK_ROOT={root} (missing {need})")
    return kit


# Parameter variants of a cell: name -> (base cell, {param: value in um or count}).
VARIANTS = {}


def base_of(cell):
    return VARIANTS[cell][0] if cell in VARIANTS else cell


def cdl_source(cell):
    path = os.path.join(REPO, "cells", cell, cell + ".cdl")
    with open(path) as f:
        return f.read()


def expand_cdl(text, name, overrides=None):
    """Instantiate a hand-written CDL for one parameter set.

    The .SUBCKT line may carry parameters (wck=0.80u nfck=1 ...); device lines
    refer to them by name (w=wck, m=nfck). Names are replaced by values, and a
    device with m=N becomes N parallel devices (the layout draws N fingers).
    """
    out = []
    params = {}
    for line in text.splitlines():
        w = line.split()
        if w and w[0].upper() == ".SUBCKT":
            pins = [x for x in w[2:] if "=" not in x]
            for x in w[2:]:
                if "=" in x:
                    k, v = x.split("=", 1)
                    params[k] = v
            for k, v in (overrides or {}).items():
                if k not in params:
                    raise SystemExit(f"signoff: {w[1]} has no parameter {k}")
                params[k] = v if k.startswith("nf") else f"{float(v):.3f}u"
            out.append(f".SUBCKT {name} " + " ".join(pins))
        elif w and w[0][0].upper() == "M":
            toks = []
            mult = 1
            for t in w:
                if "=" in t:
                    k, v = t.split("=", 1)
                    v = params.get(v, v)
                    if k.lower() == "m":
                        mult = int(v)
                        v = "1"
                    t = f"{k}={v}"
                toks.append(t)
            for i in range(mult):
                out.append(" ".join([toks[0] + (f"_{i}" if mult > 1 else "")] + toks[1:]))
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def cdl_pins(cell):
    """Port list of a cell from its hand-written CDL."""
    base = base_of(cell)
    for line in cdl_source(base).splitlines():
        w = line.split()
        if w and w[0].upper() == ".SUBCKT" and w[1] == base:
            return [x for x in w[2:] if "=" not in x]
    raise SystemExit(f"signoff: no .SUBCKT {base} in its CDL")


SUPPLY = ("VDD", "VSS", "VBN", "VNW")


def model_ports(cell):
    """The port list of a cell's Verilog model (cells/<cell>/<cell>.v), in its order."""
    path = os.path.join(REPO, "cells", cell, cell + ".v")
    if not os.path.isfile(path):
        raise SystemExit(f"signoff: {cell} has no Verilog model ({os.path.relpath(path, REPO)})")
    text = re.sub(r"//[^\n]*", "", open(path).read())
    m = re.search(rf"\bmodule\s+{re.escape(cell)}\s*\((.*?)\)\s*;", text, re.S)
    if not m:
        raise SystemExit(f"signoff: no module {cell} with a port list in {os.path.relpath(path, REPO)}")
    body = re.sub(r"`\w+[^\n]*", " ", m.group(1))   # `ifdef USE_POWER_PINS / `endif
    ports = []
    for decl in body.split(","):
        w = re.sub(r"\[[^]]*\]", " ", decl).split()
        if not w or not re.fullmatch(r"[A-Za-z_]\w*", w[-1]) or any(
                x not in ("input", "output", "inout", "reg", "wire") for x in w[:-1]):
            raise SystemExit(f"signoff: {cell}: cannot read the model's port '{decl.strip()}'")
        ports.append(w[-1])
    return ports


def lef_pins(cell):
    """The pins of a cell's LEF macro (lib/*.lef, written by the generator or the macro flow)."""
    for path in sorted(glob.glob(os.path.join(REPO, "lib", "*.lef"))):
        m = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}\s*$",
                      open(path).read(), re.M | re.S)
        if m:
            return re.findall(r"^\s*PIN\s+(\S+)", m.group(1), re.M)
    raise SystemExit(f"signoff: no LEF macro {cell} in lib/*.lef")


def documented_pins(cell, cdl=None):
    """A cell's pins in their documented order, read from its Verilog model and its LEF, never
    from its CDL: the model's signal ports that are pins of the layout (a model-only port such
    as jb_prescaler23's MODE, the clock offset, is not), then its supply and bias pins in the
    model's order (VDD VSS VBN VNW), then SUB where the CDL has it (a macro's substrate tie,
    last by the flow's convention). Every schematic the sign-off builds instances a cell in
    this order, so two ports swapped on the cell's .SUBCKT line connect the wrong nets and
    LVS fails. The ports of the CDL (`cdl`, else the cell's hand CDL's) must be the same set: read
    as a set, never as an order."""
    base = base_of(cell)
    model = model_ports(base)
    lef = set(lef_pins(base))
    pins = [p for p in model if p in lef and p not in SUPPLY] + [p for p in model if p in lef and p in SUPPLY]
    if set(pins) != lef:
        raise SystemExit(f"signoff: {base}: LEF pins {sorted(lef - set(pins))} are not ports of its Verilog model")
    cdl = cdl_pins(cell) if cdl is None else cdl
    if "SUB" in cdl and "SUB" not in lef:
        pins.append("SUB")
    if sorted(cdl) != sorted(pins) or len(set(cdl)) != len(cdl):
        raise SystemExit(f"signoff: {base}: the ports of its CDL ({' '.join(cdl)}) are not its "
                         f"documented pins ({' '.join(pins)})")
    return pins


def pinned_cdl(cdl, top, out):
    """The schematic `cdl` with its subcircuit `top` (a documented cell) renamed and instanced
    once in the cell's documented pin order under the name `top`: LVS of the cell then compares
    its .SUBCKT line's order too (top-level pins alone are matched by name). Written to `out`."""
    text = open(cdl).read()
    inner = f"{top}__cdl"
    pat = re.compile(rf"^(\.SUBCKT\s+){re.escape(top)}(?=\s)", re.M | re.I)
    if len(pat.findall(text)) != 1:
        raise SystemExit(f"signoff: {cdl}: not exactly one .SUBCKT {top}")
    m = pat.search(text)
    doc = documented_pins(top, [x for x in text[m.end():].splitlines()[0].split() if "=" not in x])
    text = pat.sub(rf"\g<1>{inner}", text)
    with open(out, "w") as f:
        f.write(text + f"\n.SUBCKT {top} {' '.join(doc)}\nX0 {' '.join(doc)} {inner}\n.ENDS\n")
    return out


def cdl_text(cell):
    base = base_of(cell)
    return expand_cdl(cdl_source(base), cell, VARIANTS[cell][1] if cell in VARIANTS else None)


def load_lib(libdir):
    """One layout holding every generated cell (from the per-cell GDS files),
    and every parameter variant under its own name."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    for c in ALL_CELLS:
        ly.read(os.path.join(libdir, c + ".gds"))
    for name, (base, _) in VARIANTS.items():
        src = kdb.Layout()
        src.read(os.path.join(libdir, "variants", name + ".gds"))
        dst = ly.create_cell(name)
        dst.copy_tree(src.cell(base))
    return ly


def make_variants(libdir, path):
    """Generate every parameter set listed in `path` (lines: cell k=v ...)."""
    jb = os.environ.get("JETBIAS_BIN", os.path.join(REPO, "target", "release", "jetbias"))
    counts = {}
    for line in open(path):
        w = line.split("#")[0].split()
        if not w:
            continue
        base, kv = w[0], dict(x.split("=", 1) for x in w[1:])
        counts[base] = counts.get(base, 0) + 1
        name = f"{base}__p{counts[base]}"
        d = os.path.join(libdir, "variants", name)
        cmd = [jb, "gen", base] + sum([["--param", f"{k}={v}"] for k, v in kv.items()], []) + ["-o", d]
        p = subprocess.run(cmd, capture_output=True, text=True)
        if p.returncode != 0:
            raise SystemExit(f"signoff: {name}: {p.stderr.strip()}")
        os.replace(os.path.join(d, base + ".gds"), os.path.join(libdir, "variants", name + ".gds"))
        VARIANTS[name] = (base, kv)


def place(top, ly, name, x, y, mirror_x=False, mirror_y=False):
    """Place cell `name` with its lower-left boundary corner at (x, y) (dbu)."""
    c = ly.cell(name)
    w = c.bbox_per_layer(ly.layer(189, 4)).width()
    h = c.bbox_per_layer(ly.layer(189, 4)).height()
    if mirror_x and mirror_y:
        t = kdb.Trans(kdb.Trans.R180, kdb.Vector(x + w, y + h))
    elif mirror_x:
        t = kdb.Trans(kdb.Trans.M0, kdb.Vector(x, y + h))
    elif mirror_y:
        t = kdb.Trans(kdb.Trans.M90, kdb.Vector(x + w, y))
    else:
        t = kdb.Trans(kdb.Vector(x, y))
    top.insert(kdb.CellInstArray(c.cell_index(), t))
    return w, h


def cell_w(ly, name):
    return ly.cell(name).bbox_per_layer(ly.layer(189, 4)).width()


def sub_tie(ly, top, x, y):
    """A substrate ptap outside the isolation, labelled SUB."""
    def box(l, x0, y0, x1, y1):
        top.shapes(ly.layer(*l)).insert(kdb.Box(x0, y0, x1, y1))
    box(ACTIV, x, y, x + 500, y + 500)
    box(PSD, x - 100, y - 100, x + 600, y + 600)
    box(CONT, x + 170, y + 170, x + 330, y + 330)
    box(M1, x + 100, y + 50, x + 400, y + 450)
    box(M1PIN, x + 100, y + 50, x + 400, y + 450)
    top.shapes(ly.layer(*M1TXT)).insert(kdb.Text("SUB", kdb.Trans(kdb.Vector(x + 250, y + 250))))


def wrapper(ly, cell):
    """endcap | tap | cell | tap | endcap(MY), plus a substrate tie; flattened."""
    top = ly.create_cell("chk_" + cell)
    seq = wrapper_seq(cell)
    x = 0
    for i, n in enumerate(seq):
        w, _ = place(top, ly, n, x, 0, mirror_y=(i == len(seq) - 1))
        x += w
    sub_tie(ly, top, -2500, 1000)
    top.flatten(-1, False)
    return top


def wrapper_x(ly, cell):
    """Where the cell starts in its wrapper (nm from the wrapper's left end)."""
    seq = wrapper_seq(cell)
    return sum(cell_w(ly, n) for n in seq[:seq.index(cell)]) if cell != "jb_endcap" else 0


DEVICE_FREE = ("jb_tap", "jb_endcap", "jb_fill_x1", "jb_fill_x2", "jb_fill_x4")


def wrapper_seq(cell):
    """The row a cell is checked in. Cells without devices are checked beside an
    inverter (LVS has nothing to compare otherwise): the tap is then the only
    tap, a fill sits between the only tap and the inverter, and the endcap
    closes both ends."""
    if cell == "jb_tap":
        return ["jb_endcap", "jb_tap", "jb_inv_x1", "jb_endcap"]
    if cell == "jb_endcap":
        return ["jb_endcap", "jb_tap", "jb_inv_x1", "jb_endcap"]
    if base_of(cell) in DEVICE_FREE:
        return ["jb_endcap", "jb_tap", cell, "jb_inv_x1", "jb_endcap"]
    return ["jb_endcap", "jb_tap", cell, "jb_tap", "jb_endcap"]


def wrapper_cdl(cell):
    """The wrapper's schematic: each cell of its row instanced in its documented pin order
    (documented_pins: from the Verilog model and the LEF, not from the CDL's .SUBCKT line)."""
    seq = wrapper_seq(cell)
    rails = " ".join(SUPPLY)
    sig = []
    lines = []
    for i, c in enumerate(seq):
        pins = documented_pins(c)
        sig += [p for p in pins if p not in ("VDD", "VSS", "VBN", "VNW") and p not in sig]
        lines.append(f"X{i} {' '.join(pins)} {c}")
    parts = [cdl_text(c) for c in sorted(set(seq))]
    parts.append(f".SUBCKT chk_{cell} {' '.join(sig)} {rails} SUB\n" + "\n".join(lines) + "\n.ENDS\n")
    return "\n".join(parts)


def euler_sequence(cells):
    """A walk in which every ordered pair (a, b), a == b included, is adjacent once."""
    n = len(cells)
    out_edges = {i: list(range(n)) for i in range(n)}
    stack, path = [0], []
    while stack:
        v = stack[-1]
        if out_edges[v]:
            stack.append(out_edges[v].pop())
        else:
            path.append(stack.pop())
    return [cells[i] for i in reversed(path)]


def array(ly, row_limit=40000, tap_every=18000):
    top = ly.create_cell("jb_abut_array")
    seq = euler_sequence([c for c in ROW_CELLS])
    h = ly.cell("jb_inv_x1").bbox_per_layer(ly.layer(189, 4)).height()
    rows, row, width, since_tap = [], [], 0, 0
    for c in seq:
        w = cell_w(ly, c)
        if width + w > row_limit:
            rows.append(row)
            row, width, since_tap = [row[-1]], cell_w(ly, row[-1]), 0
        if since_tap + w > tap_every and c != "jb_tap":
            row.append("jb_tap")
            width += cell_w(ly, "jb_tap")
            since_tap = 0
        row.append(c)
        width += w
        since_tap = 0 if c == "jb_tap" else since_tap + w
    rows.append(row)
    # repeat the rows mirrored (MY) so every pair also abuts in the other orientation
    rows = rows + [list(r) for r in rows]
    for i, r in enumerate(rows):
        flip_x = i % 2 == 1
        flip_y = i >= len(rows) // 2
        y = i * h
        x = 0
        w, _ = place(top, ly, "jb_endcap", x, y, mirror_x=flip_x)
        x += w
        for c in (["jb_tap"] + r + ["jb_tap"]):
            w, _ = place(top, ly, c, x, y, mirror_x=flip_x, mirror_y=flip_y)
            x += w
        place(top, ly, "jb_endcap", x, y, mirror_x=flip_x, mirror_y=True)
    return top, len(rows), sum(len(r) for r in rows)


def write_one(ly, top, path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    opt = kdb.SaveLayoutOptions()
    opt.select_all_cells = False
    opt.clear_cells()
    opt.add_cell(top.cell_index())
    ly.write(path, opt)


def build_wrappers(libdir, outdir, only=None):
    ly = load_lib(libdir)
    made = {}
    for c in ALL_CELLS + list(VARIANTS):
        if only and c != only:
            continue
        top = wrapper(ly, c)
        d = os.path.join(outdir, c)
        os.makedirs(d, exist_ok=True)
        gds = os.path.join(d, f"chk_{c}.gds")
        write_one(ly, top, gds)
        with open(os.path.join(d, f"chk_{c}.cdl"), "w") as f:
            f.write(wrapper_cdl(c))
        made[c] = gds
    return made


def build_drc_top(libdir, outdir):
    """All wrappers in a column plus every row cell's (and variant's) abutment structure
    (klayout/abutment.py: beside the worst-case neighbours, itself and its mirror), one GDS for
    one DRC run."""
    import abutment
    ly = load_lib(libdir)
    top = ly.create_cell("jb_signoff")
    regions = {}
    y = 0
    h = ly.cell("jb_inv_x1").bbox_per_layer(ly.layer(189, 4)).height()
    for c in ALL_CELLS + list(VARIANTS):
        w = wrapper(ly, c)
        top.insert(kdb.CellInstArray(w.cell_index(), kdb.Trans(kdb.Vector(0, y))))
        regions[c] = kdb.DBox(-4.0, (y - 2000) / 1000, 40.0, (y + h + 2000) / 1000)
        y += h + 12000
    abut, _ = abutment.build(ly, top, y + 6000, abutment.CHECKED + list(VARIANTS))
    regions.update(abut)
    # flat, so that every violation is reported in the top's coordinates
    top.flatten(-1, True)
    gds = os.path.join(outdir, "jb_signoff.gds")
    write_one(ly, top, gds)
    return gds, regions


def run_drc(gds, top, rundir):
    os.makedirs(rundir, exist_ok=True)
    cmd = [os.environ.get("PYTHON_EXE", sys.executable),
           os.path.join(kit_root(), "libs.tech/klayout/tech/drc/run_drc.py"),
           f"--path={gds}", f"--topcell={top}", f"--run_dir={rundir}", "--no_density",
           # run_drc.py takes its thread count from --density_thr (default 8). KLayout 0.30.8
           # was seen to crash (SIGSEGV) or spin forever on exit after the maximal deck with 4
           # or 8 threads, never with one; cells are checked in parallel processes instead.
           "--density_thr=1"]
    for attempt in (1, 2, 3):
        with open(os.path.join(rundir, "drc.log"), "w") as log:
            p = subprocess.run(cmd, stdout=log, stderr=subprocess.STDOUT)
        dbs = [f for f in os.listdir(rundir) if f.endswith("_full.lyrdb")]
        if dbs or "returned non-zero exit status 11" not in open(os.path.join(rundir, "drc.log")).read():
            break
        # KLayout has been seen to crash (SIGSEGV) on exit after completing the
        # maximal deck; the whole run is repeated once and the crash reported.
        print(f"signoff: KLayout crashed in the DRC run (attempt {attempt}); running it again", file=sys.stderr)
    if not dbs:
        raise SystemExit(f"signoff: DRC wrote no _full.lyrdb in {rundir} (exit {p.returncode}); see drc.log")
    return os.path.join(rundir, dbs[0]), p.returncode


def drc_items(lyrdb):
    """[(rule, DBox in um)] of every violation."""
    import klayout.rdb as rdb
    db = rdb.ReportDatabase("")
    db.load(lyrdb)
    out = []
    for it in db.each_item():
        rule = db.category_by_id(it.category_id()).name()
        box = kdb.DBox()
        for v in it.each_value():
            if v.is_edge_pair():
                box += v.edge_pair().bbox()
            elif v.is_polygon():
                box += v.polygon().bbox()
            elif v.is_box():
                box += v.box()
            elif v.is_edge():
                box += v.edge().bbox()
        out.append((rule, box))
    return out


LVS_PASS = re.compile(r"Congratulations! Netlists match")
LVS_FAIL = re.compile(r"Netlists don't match|\|\s*Status\s*\|\s*FAIL|Outcome.*FAIL")


def run_lvs(gds, top, cdl, rundir):
    os.makedirs(rundir, exist_ok=True)
    # a previous run's logs would be read below: a stale PASS must not hide this run's result
    for f in os.listdir(rundir):
        if f.endswith((".log", ".lvsdb", "_extracted.cir")):
            os.remove(os.path.join(rundir, f))
    if os.path.isfile(os.path.join(REPO, "cells", top, top + ".v")):
        # a cell checked on its own (a macro, jb_clkmode): its .SUBCKT line is compared through
        # an instance in its documented pin order (pinned_cdl)
        cdl = pinned_cdl(cdl, top, os.path.join(rundir, f"{top}.pinned.cdl"))
    cmd = [os.environ.get("PYTHON_EXE", sys.executable),
           os.path.join(kit_root(), "libs.tech/klayout/tech/lvs/run_lvs.py"),
           f"--layout={gds}", f"--netlist={cdl}", f"--topcell={top}",
           f"--run_dir={rundir}", "--run_mode=deep"]
    t0 = time.time()
    with open(os.path.join(rundir, "lvs.log"), "w") as log:
        subprocess.run(cmd, stdout=log, stderr=subprocess.STDOUT)
    text = open(os.path.join(rundir, "lvs.log")).read()
    for f in os.listdir(rundir):
        if f.endswith(".log") and f != "lvs.log":
            text += open(os.path.join(rundir, f)).read()
    ok = bool(LVS_PASS.search(text)) and not LVS_FAIL.search(text)
    return ok, time.time() - t0


def body_nets(rundir, top):
    """Bulk nets of the NMOS in the extracted netlist."""
    path = os.path.join(rundir, f"{top}_extracted.cir")
    nets = set()
    if os.path.exists(path):
        for line in open(path):
            w = line.split()
            if len(w) > 5 and w[0].startswith("M") and w[5] == "sg13_lv_nmos":
                nets.add(w[4])
    return sorted(nets)


def cmd_all(a):
    t0 = time.time()
    outdir = os.path.abspath(a.outdir)
    if a.param_sets:
        make_variants(a.libdir, a.param_sets)
    made = build_wrappers(a.libdir, outdir)
    gds, regions = build_drc_top(a.libdir, outdir)
    n_abut = sum(1 for k in regions if k.startswith("abut:"))
    print(f"[1/3] wrappers for {len(made)} cells, abutment structures for {n_abut}", flush=True)
    print("[2/3] DRC (kit run_drc.py --no_density, full deck) ...", flush=True)
    # DRC alone first: the kit's KLayout DRC crashed (SIGSEGV) when an LVS run
    # started beside it; LVS runs then go in parallel.
    lyrdb, _ = run_drc(gds, "jb_signoff", os.path.join(outdir, "drc"))
    items = drc_items(lyrdb)
    print(f"[3/3] LVS (kit run_lvs.py --run_mode=deep) on {len(made)} cells, {a.jobs} at a time ...", flush=True)
    with cf.ThreadPoolExecutor(max_workers=a.jobs) as ex:
        jobs = [(c, ex.submit(run_lvs, g, f"chk_{c}", g[:-4] + ".cdl", os.path.join(outdir, c, "lvs"))) for c, g in made.items()]
        lvs = {c: f.result() for c, f in jobs}
    counts = {k: {} for k in regions}
    unplaced = {}
    for rule, box in items:
        hit = [k for k, r in regions.items() if r.contains(box.center())]
        tgt = counts[hit[0]] if hit else unplaced
        tgt[rule] = tgt.get(rule, 0) + 1
    print()
    print(f"| {'cell':<18} | {'DRC errors':>10} | {'LVS':<5} | {'NMOS body':<10} | {'abutment DRC':>12} | rules violated")
    print(f"|{'-'*20}|{'-'*12}|{'-'*7}|{'-'*12}|{'-'*14}|{'-'*16}")
    bad = 0
    abut_bad = 0
    for c in made:
        n = sum(counts[c].values())
        ok, _ = lvs[c]
        bn = ",".join(body_nets(os.path.join(outdir, c, "lvs"), f"chk_{c}")) or "-"
        lv = "PASS" if ok else "FAIL"
        ab = counts.get("abut:" + c)
        na = "-" if ab is None else str(sum(ab.values()))
        bad += (n > 0) + (not ok) + bool(ab)
        abut_bad += bool(ab)
        rules = ", ".join(f"{k}:{v}" for k, v in sorted(counts[c].items()))
        rules += "".join(f"{'; ' if rules else ''}abutment {k}:{v}" for k, v in sorted((ab or {}).items()))
        print(f"| {c:<18} | {n:>10} | {lv:<5} | {bn:<10} | {na:>12} | {rules}")
    if unplaced:
        bad += 1
        print("| (elsewhere)    | " + ", ".join(f"{k}:{v}" for k, v in sorted(unplaced.items())))
    print(f"\nsign-off: {len(made)} cells, {len(items)} DRC errors, "
          f"{sum(1 for v in lvs.values() if v[0])}/{len(lvs)} LVS pass, "
          f"{n_abut - abut_bad}/{n_abut} abutment structures clean")
    print(f"sign-off time: {time.time()-t0:.0f} s")
    return 1 if bad else 0


def main():
    ap = argparse.ArgumentParser()
    sp = ap.add_subparsers(dest="cmd", required=True)
    p = sp.add_parser("all"); p.add_argument("libdir"); p.add_argument("outdir"); p.add_argument("--jobs", type=int, default=2)
    p.add_argument("--param-sets", help="file of parameter sets: cell k=v ... per line")
    p = sp.add_parser("wrap"); p.add_argument("libdir"); p.add_argument("outdir")
    p.add_argument("--cell")
    p = sp.add_parser("array"); p.add_argument("libdir"); p.add_argument("outdir")
    p = sp.add_parser("drc"); p.add_argument("gds"); p.add_argument("top"); p.add_argument("rundir")
    p = sp.add_parser("lvs"); p.add_argument("gds"); p.add_argument("top"); p.add_argument("cdl"); p.add_argument("rundir")
    p = sp.add_parser("cdl", help="print a cell's hand CDL expanded for a parameter set")
    p.add_argument("cell"); p.add_argument("params", nargs="*")
    a = ap.parse_args()
    if a.cmd != "cdl":
        kit_root()
    if a.cmd == "all":
        return cmd_all(a)
    if a.cmd == "wrap":
        made = build_wrappers(a.libdir, a.outdir, a.cell)
        for c, g in made.items():
            print(g)
        return 0
    if a.cmd == "array":
        ly = load_lib(a.libdir)
        top, nrows, ncells = array(ly)
        top.flatten(-1, True)
        gds = os.path.join(a.outdir, "jb_abut_array.gds")
        write_one(ly, top, gds)
        print(f"abutment array: {nrows} rows, {ncells} cells")
        a.gds, a.top, a.rundir = gds, "jb_abut_array", os.path.join(a.outdir, "drc")
    if a.cmd in ("drc", "array"):
        lyrdb, rc = run_drc(a.gds, a.top, a.rundir)
        cnt = {}
        for r, _ in drc_items(lyrdb):
            cnt[r] = cnt.get(r, 0) + 1
        print(f"DRC {sum(cnt.values())} errors: " + ", ".join(f"{k}:{v}" for k, v in sorted(cnt.items())))
        return 1 if cnt else 0
    if a.cmd == "cdl":
        print(expand_cdl(cdl_source(a.cell), a.cell, dict(x.split("=", 1) for x in a.params)), end="")
        return 0
    if a.cmd == "lvs":
        ok, t = run_lvs(a.gds, a.top, a.cdl, a.rundir)
        print(f"LVS {'PASS' if ok else 'FAIL'} ({t:.1f} s); NMOS body nets: {body_nets(a.rundir, a.top)}")
        return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
