"""Abutment by construction: every row cell beside a synthetic worst-case neighbour.

Run with the Python that has the klayout module ($PYTHON_EXE):

  abutment.py check LIBDIR OUTDIR [--plant CELL:SIDE:LAYER:STEPS ...]   one kit DRC run, a table
  abutment.py sides LIBDIR                    each cell's nearest shape to each side, per layer
  abutment.py compare LIBDIR OUTDIR --plant ... [--out reports/abutment.md]
                                              the same planted faults in the linear check and in
                                              the all-pairs array (make abut-compare)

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

A planted fault (--plant CELL:SIDE:LAYER:STEPS) widens the cell's shape nearest that side on that
layer until it sits STEPS grid steps (5 nm) closer to the edge than the side distance allows
(STEPS 0: exactly at the limit, which must pass).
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
            out[name] = (min(p.bbox().left for p in shapes) - bnd.left,
                         min(bnd.right - p.bbox().right for p in shapes))
    return out


# what a planted shape is: min width and area rules, and the shapes it must stay clear of inside
# the cell (layer, rule) so that only the side can be at fault
PLANT = {
    "Activ": ("Act_a", "Act_d", [(so.ACTIV, "Act_b"), (GATPOLY, "Gat_d"), (so.PSD, "pSD_d"), (so.NWELL, "nmosi_c")]),
    "P+ Activ": ("Act_a", "Act_d", [(so.ACTIV, "Act_b"), (GATPOLY, "Gat_d")]),
    "GatPoly": ("Gat_a", "Gat_e", [(GATPOLY, "Gat_b"), (so.ACTIV, "Gat_d"), (so.CONT, "Cnt_b")]),
    "Metal1": ("M1_a", "M1_d", [(so.M1, "M1_e")]),
    "Metal2": ("Mn_a", "Mn_d", [(METAL2, "Mn_e")]),
}


def plant(ly, cell, side, layer, steps, b=None, r=None):
    """Add one shape of the layer's minimum width and area to the cell, b - steps * GRID from that
    side, where nothing of the cell is within the spacing rules around it (the first such place
    from the bottom): only its distance to the side can be at fault."""
    r = r or rules()
    b = b or side_distances(r)
    if layer not in PLANT:
        raise SystemExit(f"abutment: cannot plant on {layer} (one of {', '.join(PLANT)})")
    wr, ar, clear = PLANT[layer]
    c = ly.cell(cell)
    c.flatten(-1, True)
    t = template(ly)
    bnd = c.bbox_per_layer(ly.layer(*BOUNDARY))
    ylo, yhi = {"Activ": t["nact"], "P+ Activ": t["pact"],
                "GatPoly": (t["nact"][0] - r["Gat_c"], t["pact"][1] + r["Gat_c"]),
                "Metal1": (t["rail_top"] + r["M1_b"], t["rail_bot"] - r["M1_b"]),
                "Metal2": (t["vbn_top"] + r["Mn_b"], t["vnw_bot"] - r["Mn_b"])}[layer]
    wid = r[wr]   # the narrowest shape of the layer's area (rule in um^2 -> nm^2) that fits the rows
    while int(math.ceil(r[ar] * 1e3 / wid / GRID)) * GRID > yhi - ylo:
        wid += GRID
    hgt = max(wid, int(math.ceil(r[ar] * 1e3 / wid / GRID)) * GRID)
    d = b[layer] - steps * GRID
    x0 = bnd.left + d if side == "left" else bnd.right - d - wid
    near = [(kdb.Region(c.begin_shapes_rec(ly.layer(*lay))).merged(), r[rule]) for lay, rule in clear]
    y = ylo
    while y + hgt <= yhi:
        box = kdb.Box(x0, y, x0 + wid, y + hgt)
        if all((reg & kdb.Region(box.enlarged(sp, sp))).is_empty() for reg, sp in near):
            c.shapes(ly.layer(*SIDE[layer][0])).insert(box)
            return box
        y += GRID
    raise SystemExit(f"abutment: no free place for a {layer} shape {d} nm from {cell}'s {side} edge")


def parse_plant(text):
    try:
        cell, side, layer, steps = text.split(":")
        layer = layer.replace("_", " ")
        steps = int(steps)
    except ValueError:
        raise SystemExit(f"abutment: --plant '{text}' is not CELL:SIDE:LAYER:STEPS")
    if cell not in CHECKED or side not in ("left", "right"):
        raise SystemExit(f"abutment: --plant '{text}': CELL:SIDE:LAYER:STEPS takes a row cell and a side left/right")
    if layer not in PLANT:
        raise SystemExit(f"abutment: --plant '{text}': cannot plant on {layer} "
                         f"(one of {', '.join(k.replace(' ', '_') for k in PLANT)})")
    return cell, side, layer, steps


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


def run_check(libdir, outdir, plants=(), cells=None):
    """Build (the cells asked for, default every row cell), plant, one DRC run.
    Returns {cell: {rule: count}} and the GDS path."""
    ly = so.load_lib(libdir)
    b = side_distances()
    for cell, side, layer, steps in plants:
        plant(ly, cell, side, layer, steps, b)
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
    p.add_argument("--plant", action="append", default=[])
    p.add_argument("--cells", help="comma-separated subset of the row cells (default: all)")
    p = sp.add_parser("sides")
    p.add_argument("libdir")
    p = sp.add_parser("compare")
    p.add_argument("libdir")
    p.add_argument("outdir")
    p.add_argument("--plant", action="append", default=[])
    p.add_argument("--out")
    a = ap.parse_args()
    so.kit_root()
    if a.cmd == "sides":
        ly = so.load_lib(a.libdir)
        b = side_distances()
        print("side distances (nm): " + ", ".join(f"{k} {v}" for k, v in b.items()))
        for c in CHECKED:
            s = sides(ly, c)
            bad = [k for k, (l, r) in s.items() if min(l, r) < b[k]]
            print(f"{c:<16} " + " ".join(f"{k}:{l}/{r}" for k, (l, r) in s.items())
                  + (f"   CLOSER THAN ALLOWED: {', '.join(bad)}" if bad else ""))
        return 0
    plants = [parse_plant(x) for x in a.plant]
    if a.cmd == "check":
        cells = a.cells.split(",") if a.cells else None
        for c in cells or []:
            if c not in CHECKED:
                raise SystemExit(f"abutment: '{c}' is not a row cell")
        counts, _ = run_check(a.libdir, a.outdir, plants, cells)
        print("\n".join(table(counts)))
        bad = [c for c, rr in counts.items() if rr]
        print(f"\nabutment (linear): {len(counts) - len(bad)} of {len(counts)} clean"
              + (f"; violations: {', '.join(bad)}" if bad else ""))
        return 1 if bad else 0
    if a.cmd == "compare":
        return compare(a.libdir, a.outdir, plants, a.out)


def compare(libdir, outdir, plants, out):
    """The same planted faults in the linear check and in the all-pairs array."""
    lin, _ = run_check(libdir, os.path.join(outdir, "linear"), plants)
    b = side_distances()

    def one_array(k):
        """The array with the k-th fault alone: every violation in it is that fault's."""
        ly = so.load_lib(libdir)
        plant(ly, *plants[k], b)
        arr, nrows, ncells = so.array(ly)
        arr.flatten(-1, True)
        gds = os.path.join(outdir, f"array{k}", "jb_abut_array.gds")
        so.write_one(ly, arr, gds)
        lyrdb, _ = so.run_drc(gds, "jb_abut_array", os.path.join(outdir, f"array{k}", "drc"))
        return sorted({r for r, _ in so.drc_items(lyrdb)}), nrows, ncells
    import concurrent.futures as cf
    with cf.ThreadPoolExecutor(max_workers=2) as ex:
        res = list(ex.map(one_array, range(len(plants))))
    nrows, ncells = res[0][1], res[0][2]
    found = {plants[k][0]: res[k][0] for k in range(len(plants))}
    lines = ["# Abutment: the linear check beside the all-pairs array", "",
             "`make abut-compare` plants the faults below (klayout/abutment.py) and runs both checks with the",
             "kit's DRC (full deck, no density). The linear check builds four short rows per cell (beside the",
             "synthetic worst-case neighbours, itself and its mirror); the array places every ordered pair of",
             f"row cells ({ncells} placements in {nrows} rows), once per planted fault so that every",
             "violation in a run is that fault's.", "",
             "Side distances (half the same-layer spacing, from the kit's rule values): "
             + ", ".join(f"{k} {v / 1000:.3f} um" for k, v in b.items()) + ".", "",
             "| planted fault | linear check | all-pairs array |", "|---|---|---|"]
    for cell, side, layer, steps in plants:
        want = b[layer] - steps * GRID
        lr = lin.get(cell, {})
        lines.append(f"| {cell}: {layer} {want / 1000:.3f} um from the {side} edge ({steps} grid steps past the "
                     f"limit) | {', '.join(sorted(lr)) or 'not caught'} | {', '.join(found[cell]) or 'not caught'} |")
    others = sorted(c for c, rr in lin.items() if rr and c not in {p[0] for p in plants})
    lines += ["", f"Cells without a planted fault flagged by the linear check: {', '.join(others) or 'none'}."]
    text = "\n".join(lines) + "\n"
    if out:
        open(out, "w").write(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
