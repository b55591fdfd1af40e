"""Planted abutment faults: a test harness (the product, klayout/abutment.py, builds and checks;
it has no way to damage what it checks). It loads the library, moves one shape of a cell past its
side distance in that copy (in memory, never written back to the library), then runs the product's
own check on it.

Run with the Python that has the klayout module ($PYTHON_EXE):

  tests/abutment_plants.py check LIBDIR OUTDIR --plant CELL:SIDE:LAYER:STEPS ... [--cells a,b]
                                              one kit DRC run of the linear check, a table
  tests/abutment_plants.py compare LIBDIR OUTDIR --plant ... [--out reports/abutment.md]
                                              the same planted faults in the linear check and in
                                              the all-pairs array (make abut-compare)

A planted fault (--plant CELL:SIDE:LAYER:STEPS) adds a shape of the layer's minimum width and area
STEPS grid steps (5 nm) closer to that side than the side distance allows (STEPS 0: exactly at the
limit, which must pass).
"""
import argparse
import importlib.util
import math
import os
import sys

import klayout.db as kdb

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# the product's check, by its file (no search-path edit here)
_spec = importlib.util.spec_from_file_location("abutment", os.path.join(REPO, "klayout", "abutment.py"))
ab = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(ab)
so = ab.so


# what a planted shape is: min width and area rules, and the shapes it must stay clear of inside
# the cell (layer, rule) so that only the side can be at fault
PLANT = {
    "Activ": ("Act_a", "Act_d", [(so.ACTIV, "Act_b"), (ab.GATPOLY, "Gat_d"), (so.PSD, "pSD_d"), (so.NWELL, "nmosi_c")]),
    "P+ Activ": ("Act_a", "Act_d", [(so.ACTIV, "Act_b"), (ab.GATPOLY, "Gat_d")]),
    "GatPoly": ("Gat_a", "Gat_e", [(ab.GATPOLY, "Gat_b"), (so.ACTIV, "Gat_d"), (so.CONT, "Cnt_b")]),
    "Metal1": ("M1_a", "M1_d", [(so.M1, "M1_e")]),
    "Metal2": ("Mn_a", "Mn_d", [(ab.METAL2, "Mn_e")]),
}


def plant(ly, cell, side, layer, steps, b=None, r=None):
    """Add one shape of the layer's minimum width and area to the cell, b - steps * ab.GRID from that
    side, where nothing of the cell is within the spacing rules around it (the first such place
    from the bottom): only its distance to the side can be at fault."""
    r = r or ab.rules()
    b = b or ab.side_distances(r)
    if layer not in PLANT:
        raise SystemExit(f"abutment_plants: cannot plant on {layer} (one of {', '.join(PLANT)})")
    wr, ar, clear = PLANT[layer]
    c = ly.cell(cell)
    c.flatten(-1, True)
    t = ab.template(ly)
    bnd = c.bbox_per_layer(ly.layer(*ab.BOUNDARY))
    ylo, yhi = {"Activ": t["nact"], "P+ Activ": t["pact"],
                "GatPoly": (t["nact"][0] - r["Gat_c"], t["pact"][1] + r["Gat_c"]),
                "Metal1": (t["rail_top"] + r["M1_b"], t["rail_bot"] - r["M1_b"]),
                "Metal2": (t["vbn_top"] + r["Mn_b"], t["vnw_bot"] - r["Mn_b"])}[layer]
    wid = r[wr]   # the narrowest shape of the layer's area (rule in um^2 -> nm^2) that fits the rows
    while int(math.ceil(r[ar] * 1e3 / wid / ab.GRID)) * ab.GRID > yhi - ylo:
        wid += ab.GRID
    hgt = max(wid, int(math.ceil(r[ar] * 1e3 / wid / ab.GRID)) * ab.GRID)
    d = b[layer] - steps * ab.GRID
    x0 = bnd.left + d if side == "left" else bnd.right - d - wid
    near = [(kdb.Region(c.begin_shapes_rec(ly.layer(*lay))).merged(), r[rule]) for lay, rule in clear]
    y = ylo
    while y + hgt <= yhi:
        box = kdb.Box(x0, y, x0 + wid, y + hgt)
        if all((reg & kdb.Region(box.enlarged(sp, sp))).is_empty() for reg, sp in near):
            c.shapes(ly.layer(*ab.SIDE[layer][0])).insert(box)
            return box
        y += ab.GRID
    raise SystemExit(f"abutment_plants: no free place for a {layer} shape {d} nm from {cell}'s {side} edge")


def parse_plant(text):
    try:
        cell, side, layer, steps = text.split(":")
        layer = layer.replace("_", " ")
        steps = int(steps)
    except ValueError:
        raise SystemExit(f"abutment_plants: --plant '{text}' is not CELL:SIDE:LAYER:STEPS")
    if cell not in ab.CHECKED or side not in ("left", "right"):
        raise SystemExit(f"abutment_plants: --plant '{text}': CELL:SIDE:LAYER:STEPS takes a row cell and a side left/right")
    if layer not in PLANT:
        raise SystemExit(f"abutment_plants: --plant '{text}': cannot plant on {layer} "
                         f"(one of {', '.join(k.replace(' ', '_') for k in PLANT)})")
    return cell, side, layer, steps


def planted_check(libdir, outdir, plants, cells=None):
    """The product's linear check (abutment.run_check) on a copy of the library with the plants."""
    ly = so.load_lib(libdir)
    b = ab.side_distances()
    for cell, side, layer, steps in plants:
        plant(ly, cell, side, layer, steps, b)
    return ab.run_check(libdir, outdir, cells, ly=ly)


def main():
    ap = argparse.ArgumentParser()
    sp = ap.add_subparsers(dest="cmd", required=True)
    p = sp.add_parser("check")
    p.add_argument("libdir")
    p.add_argument("outdir")
    p.add_argument("--plant", action="append", default=[])
    p.add_argument("--cells", help="comma-separated subset of the row cells (default: all)")
    p = sp.add_parser("compare")
    p.add_argument("libdir")
    p.add_argument("outdir")
    p.add_argument("--plant", action="append", default=[])
    p.add_argument("--out")
    a = ap.parse_args()
    so.kit_root()
    plants = [parse_plant(x) for x in a.plant]
    if a.cmd == "check":
        counts, _ = planted_check(a.libdir, a.outdir, plants, ab.cell_list(a.cells))
        return ab.verdict(counts)
    return compare(a.libdir, a.outdir, plants, a.out)


def compare(libdir, outdir, plants, out):
    """The same planted faults in the linear check and in the all-pairs array."""
    lin, _ = planted_check(libdir, os.path.join(outdir, "linear"), plants)
    b = ab.side_distances()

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
             "`make abut-compare` plants the faults below (tests/abutment_plants.py on klayout/abutment.py) and runs both checks with the",
             "kit's DRC (full deck, no density). The linear check builds four short rows per cell (beside the",
             "synthetic worst-case neighbours, itself and its mirror); the array places every ordered pair of",
             f"row cells ({ncells} placements in {nrows} rows), once per planted fault so that every",
             "violation in a run is that fault's.", "",
             "Side distances (half the same-layer spacing, from the kit's rule values): "
             + ", ".join(f"{k} {v / 1000:.3f} um" for k, v in b.items()) + ".", "",
             "| planted fault | linear check | all-pairs array |", "|---|---|---|"]
    for cell, side, layer, steps in plants:
        want = b[layer] - steps * ab.GRID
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
