"""Abutment by construction: every row cell beside a synthetic worst-case neighbour.

Run with the Python that has the klayout module ($PYTHON_EXE):

  abutment.py check LIBDIR OUTDIR [--cells a,b]   one kit DRC run, a table
  abutment.py sides LIBDIR                    each cell's nearest shape to each side, per layer

Planted faults (a shape moved past the side distance) are made by a test harness on a copy of
the library in memory, never by this script: tests/abutment_plants.py (tests/test_abutment.py,
make abut-compare).

The template's side boundary (tech/README.md, "Side boundary"): apart from the shapes that run
through a row (rails, bias stripes, wells, nBuLay, the PMOS pSD band), a cell keeps every shape on
a layer at least half that layer's spacing rule from its left and right edges, rounded up to the
5 nm grid. The distances are computed here from the kit's rule values (SIDE below names the
rules), never typed in.

The worst-case neighbours are drawn on a 4-site fill cell (its rails, stripes and wells):
  jb_abut_w  : on its right edge set A (Activ in both device rows, Metal1, Via1 and Metal2,
               GatPoly in the channel), on its left edge set B (GatPoly over the whole
               gate span, Metal1 and Metal2 bars), each at exactly the side distance;
  jb_abut_wp : a ptap (pSD, Activ, Cont, Metal1) in the isolated p-well at both edges, its pSD
               at exactly the side distance.
Each cell X is checked in one structure of four rows (R0, MX, R0, MX; each framed by endcap and
tap, padded with fill to one width, a substrate tie beside):
  W X W  |  W(MY) X W(MY)  |  WP X WP  |  X(MY) X X X(MY)
so each side of X meets set A, set B and the ptap, and X meets itself and its mirror on both
sides and above and below. All cells' structures go into one GDS and one kit DRC run (full deck,
no density); a violation belongs to the structure whose box holds its centre. Cost: linear in
the number of cells (four short rows each), where the all-pairs array (signoff.array) grows
with the square.

"""

import argparse
import math
import os
import sys

import klayout.db as kdb

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import signoff as so  # noqa: E402

GRID = 5  # nm
BOUNDARY = (189, 4)
GATPOLY = (5, 0)
METAL2 = (10, 0)
# layer name -> (GDS layer, the kit's same-layer spacing rule)
SIDE = {
    "Activ": (so.ACTIV, "Act_b"),
    "P+ Activ": (so.ACTIV, "Act_b"),    # and pSD_c: side_distances
    "GatPoly": (GATPOLY, "Gat_b"),
    "Cont": (so.CONT, "Cnt_b"),
    "Metal1": (so.M1, "M1_b"),
    "Via1": (so.VIA1, "V1_b"),
    "Metal2": (METAL2, "Mn_b"),
    "pSD": (so.PSD, "pSD_b"),
}
CHECKED = [c for c in so.ROW_CELLS]          # every row cell (the endcap only ends rows)
W, WP = "jb_abut_w", "jb_abut_wp"


def rules():
    import json
    with open(os.path.join(so.kit_root(), "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")) as f:
        r = json.load(f)["drc_rules"]
    return {k: int(round(v * 1000)) for k, v in r.items() if isinstance(v, (int, float))}


def side_distances(r=None):
    """{layer: nm}: half the layer's spacing rule, rounded up to the grid; P+ Activ (the PMOS row,
    under the pSD band) also keeps pSD_c, the pSD enclosure of P+ Activ in NWell, because a
    neighbour may end the pSD band at its edge (the tap's ntap does)."""
    r = r or rules()
    b = {name: int(math.ceil(r[rule] / 2 / GRID) * GRID) for name, (_, rule) in SIDE.items()}
    b["P+ Activ"] = max(b["P+ Activ"], r["pSD_c"])
    return b


def template(ly):
    """Row facts read from our own 4-site fill cell and the template's device rows (jetbias dims)."""
    import re
    import subprocess
    jb = os.environ.get("JETBIAS_BIN", os.path.join(so.REPO, "target", "release", "jetbias"))
    out = subprocess.run([jb, "dims"], capture_output=True, text=True).stdout

    def nums(label):
        m = re.search(r"^" + re.escape(label) + r"\s+([-\d.]+)\D+([-\d.]+)", out, re.M)
        if not m:
            raise SystemExit(f"abutment: 'jetbias dims' printed no '{label}'")
        return int(round(float(m.group(1)) * 1000)), int(round(float(m.group(2)) * 1000))
    fill = ly.cell("jb_fill_x4")
    b = fill.bbox_per_layer(ly.layer(*BOUNDARY))
    m1 = kdb.Region(fill.begin_shapes_rec(ly.layer(*so.M1))).merged()
    rail = max(p.bbox().top for p in m1.each() if p.bbox().bottom < 0)
    m2 = sorted((p.bbox() for p in kdb.Region(fill.begin_shapes_rec(ly.layer(*METAL2))).merged().each()),
                key=lambda x: x.bottom)
    return dict(w=b.width(), h=b.height(), rail_top=rail, rail_bot=b.height() - rail,
                nact=nums("NMOS Activ"), pact=nums("PMOS Activ"),
                vbn_top=m2[0].top, vnw_bot=m2[-1].bottom)


def _box(cell, ly, layer, x0, y0, x1, y1, w, mirror):
    """A box given from the edge inward (x0 < x1 >= 0); on the right edge when mirror."""
    if mirror:
        x0, x1 = w - x1, w - x0
    cell.shapes(ly.layer(*layer)).insert(kdb.Box(x0, y0, x1, y1))


def _conts(cell, ly, r, x0, y0, y1, w, mirror):
    """A column of contacts from y0 + Cnt_c up, as many as fit with Cnt_c below y1."""
    y = y0 + r["Cnt_c"]
    while y + r["Cnt_a"] + r["Cnt_c"] <= y1:
        _box(cell, ly, so.CONT, x0, y, x0 + r["Cnt_a"], y + r["Cnt_a"], w, mirror)
        y += r["Cnt_a"] + r["Cnt_b"]


def _copy(ly, src, name, skip=()):
    """A new flat cell holding `src`'s shapes (every layer but `skip`)."""
    c = ly.create_cell(name)
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if (info.layer, info.datatype) in skip:
            continue
        c.shapes(li).insert(kdb.Region(src.begin_shapes_rec(li)))
    return c


def neighbours(ly, r=None):
    """Draw jb_abut_w and jb_abut_wp (see the module text) into `ly`."""
    r = r or rules()
    b = side_distances(r)
    t = template(ly)
    w, h = t["w"], t["h"]
    fill = ly.cell("jb_fill_x4")
    m1_y = (t["rail_top"] + r["M1_b"], t["rail_bot"] - r["M1_b"])
    m2_y = (t["vbn_top"] + r["Mn_b"], t["vnw_bot"] - r["Mn_b"])
    (n0, n1), (p0, p1) = t["nact"], t["pact"]
    act_w = 2 * r["Cnt_c"] + r["Cnt_a"]
    for name in (W, WP):
        if ly.has_cell(name):
            ly.delete_cell(ly.cell(name).cell_index())
    cw = _copy(ly, fill, W)
    # set A on the right edge
    right = True
    for y0, y1, ax in ((n0, n1, b["Activ"]), (p0, p1, b["P+ Activ"])):
        _box(cw, ly, so.ACTIV, ax, y0, ax + act_w, y1, w, right)   # bare: a Cont cannot come nearer
    via_x = max(b["Via1"], b["Metal1"] + r["V1_c"], b["Metal2"] + r["Mn_c"])
    via_y = (n1 + p0) // 2 // GRID * GRID - r["V1_a"] // 2
    _box(cw, ly, so.M1, b["Metal1"], m1_y[0], b["Metal1"] + r["M1_a"], m1_y[1], w, right)
    _box(cw, ly, so.M1, via_x - r["V1_c"], via_y - r["V1_c1"], via_x + r["V1_a"] + r["V1_c"],
         via_y + r["V1_a"] + r["V1_c1"], w, right)
    _box(cw, ly, so.VIA1, via_x, via_y, via_x + r["V1_a"], via_y + r["V1_a"], w, right)
    m2_x1 = max(b["Metal2"] + r["Mn_a"], via_x + r["V1_a"] + r["Mn_c"])
    _box(cw, ly, METAL2, b["Metal2"], m2_y[0], m2_x1, m2_y[1], w, right)
    _box(cw, ly, GATPOLY, b["GatPoly"], n1 + r["Gat_d"], b["GatPoly"] + r["Gat_a"], p0 - r["Gat_d"], w, right)
    # set B on the left edge
    right = False
    _box(cw, ly, GATPOLY, b["GatPoly"], n0 - r["Gat_c"], b["GatPoly"] + r["Gat_a"], p1 + r["Gat_c"], w, right)
    _box(cw, ly, so.M1, b["Metal1"], m1_y[0], b["Metal1"] + r["M1_a"], m1_y[1], w, right)
    _box(cw, ly, METAL2, b["Metal2"], m2_y[0], b["Metal2"] + r["Mn_a"], m2_y[1], w, right)
    # the tap-like neighbour, both edges: a ptap in the p-well; no pSD band in the PMOS row, an
    # ntap there instead
    cp = _copy(ly, fill, WP, skip=(so.PSD,))
    for right in (False, True):
        _box(cp, ly, so.ACTIV, b["Activ"], p0, b["Activ"] + act_w, p1, w, right)
        _conts(cp, ly, r, b["Activ"] + r["Cnt_c"], p0, p1, w, right)
        _box(cp, ly, so.M1, b["Activ"] + r["Cnt_c"], p0 + r["Cnt_c"] - r["M1_c1"], b["Activ"] + r["Cnt_c"] + r["Cnt_a"],
             p1 - r["Cnt_c"] + r["M1_c1"], w, right)
        ax = b["pSD"] + r["pSD_c1"]
        _box(cp, ly, so.PSD, b["pSD"], n0 - r["pSD_c1"], max(ax + act_w + r["pSD_c1"], b["pSD"] + r["pSD_a"]),
             n1 + r["pSD_c1"], w, right)
        _box(cp, ly, so.ACTIV, ax, n0, ax + act_w, n1, w, right)
        cx = ax + r["Cnt_c"]
        _conts(cp, ly, r, cx, n0, n1, w, right)
        _box(cp, ly, so.M1, cx, n0 + r["Cnt_c"] - r["M1_c1"], cx + r["Cnt_a"], n1 - r["Cnt_c"] + r["M1_c1"], w, right)
    return cw, cp


def loose_shapes(ly, cell, name):
    """The merged shapes of a layer that do not run through the cell from edge to edge. "P+ Activ"
    is Activ under pSD in the NWell (the PMOS row); "Activ" is every other Activ."""
    c = ly.cell(cell)
    bnd = c.bbox_per_layer(ly.layer(*BOUNDARY))
    reg = kdb.Region(c.begin_shapes_rec(ly.layer(*SIDE[name][0]))).merged()
    if name in ("Activ", "P+ Activ"):
        pplus = (kdb.Region(c.begin_shapes_rec(ly.layer(*so.PSD)))
                 & kdb.Region(c.begin_shapes_rec(ly.layer(*so.NWELL))))
        reg = (reg & pplus) if name == "P+ Activ" else (reg - pplus)
    return bnd, [p for p in reg.each() if not (p.bbox().left <= bnd.left and p.bbox().right >= bnd.right)]


def sides(ly, cell):
    """{layer: (nm to the left edge, nm to the right edge)} of the nearest loose shape."""
    out = {}
    for name in SIDE:
        bnd, shapes = loose_shapes(ly, cell, name)
        if shapes:
            out[name] = nearest(bnd, [p.bbox() for p in shapes])
    return out


def nearest(bnd, boxes):
    """(nm from the left edge of `bnd` to the nearest box, nm from the nearest box to its right edge)."""
    return min(b.left for b in boxes) - bnd.left, min(bnd.right - b.right for b in boxes)


def too_close(s, b):
    """The layers of sides() {layer: (left, right) nm} whose nearer side is below its distance b[layer]."""
    return [k for k, (l, r) in s.items() if min(l, r) < b[k]]


def structure(ly, cell, top, y):
    """Four rows around `cell` at height y (dbu); returns (width, height) of the structure."""
    h = ly.cell("jb_inv_x1").bbox_per_layer(ly.layer(*BOUNDARY)).height()
    rows = [([W, cell, W], [False, False, False]),
            ([W, cell, W], [True, False, True]),
            ([WP, cell, WP], [False, False, False]),
            ([cell, cell, cell, cell], [True, False, False, True])]
    widths = [sum(so.cell_w(ly, c) for c in r) for r, _ in rows]
    fill = so.cell_w(ly, "jb_fill_x1")
    full = max(widths)
    x_end = 0
    for i, ((names, flips), wr) in enumerate(zip(rows, widths)):
        flip_x = i % 2 == 1
        yy = y + i * h
        x = 0
        dx, _ = so.place(top, ly, "jb_endcap", x, yy, mirror_x=flip_x)
        x += dx
        dx, _ = so.place(top, ly, "jb_tap", x, yy, mirror_x=flip_x)
        x += dx
        for n, my in zip(names, flips):
            dx, _ = so.place(top, ly, n, x, yy, mirror_x=flip_x, mirror_y=my)
            x += dx
        for _ in range((full - wr) // fill):
            dx, _ = so.place(top, ly, "jb_fill_x1", x, yy, mirror_x=flip_x)
            x += dx
        dx, _ = so.place(top, ly, "jb_tap", x, yy, mirror_x=flip_x)
        x += dx
        dx, _ = so.place(top, ly, "jb_endcap", x, yy, mirror_x=flip_x, mirror_y=True)
        x_end = x + dx
    so.sub_tie(ly, top, -2500, y + 1000)
    return x_end, 4 * h


def build(ly, top, y0=0, cells=None):
    """Every checked cell's structure above y0 in `top`; returns ({'abut:CELL': DBox um}, next y)."""
    neighbours(ly)
    regions = {}
    y = y0
    for c in cells or CHECKED:
        wdt, hgt = structure(ly, c, top, y)
        regions["abut:" + c] = kdb.DBox(-4.0, (y - 2000) / 1000, (wdt + 4000) / 1000, (y + hgt + 2000) / 1000)
        y += hgt + 12000
    return regions, y


def run_check(libdir, outdir, cells=None, ly=None):
    """Build (the cells asked for, default every row cell) from the library (or the layout `ly`
    already loaded from it), one DRC run. Returns {cell: {rule: count}} and the GDS path."""
    ly = ly or so.load_lib(libdir)
    top = ly.create_cell("jb_abut_linear")
    regions, _ = build(ly, top, cells=cells)
    top.flatten(-1, True)
    os.makedirs(outdir, exist_ok=True)
    gds = os.path.join(outdir, "jb_abut_linear.gds")
    so.write_one(ly, top, gds)
    lyrdb, _ = so.run_drc(gds, "jb_abut_linear", os.path.join(outdir, "drc"))
    return attribute(so.drc_items(lyrdb), regions), gds


def attribute(items, regions):
    counts = {k[5:]: {} for k in regions}
    for rule, box in items:
        hit = [k for k, r in regions.items() if r.contains(box.center())]
        key = hit[0][5:] if hit else "(elsewhere)"
        counts.setdefault(key, {})
        counts[key][rule] = counts[key].get(rule, 0) + 1
    return counts


def table(counts):
    lines = ["| cell | DRC errors beside the worst-case neighbours, itself and its mirror | rules |",
             "|---|---|---|"]
    for c, rr in counts.items():
        lines.append(f"| {c} | {sum(rr.values())} | {', '.join(f'{k}:{v}' for k, v in sorted(rr.items()))} |")
    return lines


def main():
    ap = argparse.ArgumentParser()
    sp = ap.add_subparsers(dest="cmd", required=True)
    p = sp.add_parser("check")
    p.add_argument("libdir")
    p.add_argument("outdir")
    p.add_argument("--cells", help="comma-separated subset of the row cells (default: all)")
    p = sp.add_parser("sides")
    p.add_argument("libdir")
    a = ap.parse_args()
    so.kit_root()
    if a.cmd == "sides":
        ly = so.load_lib(a.libdir)
        b = side_distances()
        print("side distances (nm): " + ", ".join(f"{k} {v}" for k, v in b.items()))
        for c in CHECKED:
            s = sides(ly, c)
            bad = too_close(s, b)
            print(f"{c:<16} " + " ".join(f"{k}:{l}/{r}" for k, (l, r) in s.items())
                  + (f"   CLOSER THAN ALLOWED: {', '.join(bad)}" if bad else ""))
        return 0
    counts, _ = run_check(a.libdir, a.outdir, cell_list(a.cells))
    return verdict(counts)


def cell_list(text):
    """The --cells argument: a comma-separated subset of the row cells, None for all."""
    cells = text.split(",") if text else None
    for c in cells or []:
        if c not in CHECKED:
            raise SystemExit(f"abutment: '{c}' is not a row cell")
    return cells


def verdict(counts):
    """Print the table and the summary line; 1 when a structure has a violation."""
    print("\n".join(table(counts)))
    bad = [c for c, rr in counts.items() if rr]
    print(f"\nabutment (linear): {len(counts) - len(bad)} of {len(counts)} clean"
          + (f"; violations: {', '.join(bad)}" if bad else ""))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
