"""Is every Metal1/Metal2/Via1 shape of a cell's GDS in its LEF (a pin port or OBS)?

A block router sees only the LEF: metal that is drawn but missing there is a place where it may
put its own wire or via too close (found when a router's Via1 landed 0.175 um from a VSS strap
the LEF did not show: kit DRC M1.b). For each macro of the LEF, the GDS cell of the same name is
read, and the drawn shapes not covered by the union of the LEF rectangles on that layer are listed.

  python klayout/lef_cover.py LIB.lef GDS_DIR      one line per cell; exit 1 if any shape is uncovered
"""
import os
import re
import sys

import klayout.db as db

LAYERS = {"Metal1": (8, 0), "Metal2": (10, 0), "Via1": (19, 0)}


def lef_rects(text):
    """{macro: {layer: [(x0, y0, x1, y1) in um]}} from PIN ports and OBS of a LEF."""
    out = {}
    for m in re.finditer(r"^MACRO (\S+)(.*?)^END \1", text, re.S | re.M):
        layers, cur = {}, None
        for line in m.group(2).splitlines():
            w = line.split()
            if not w:
                continue
            if w[0] == "LAYER":
                cur = w[1]
            elif w[0] == "RECT" and cur:
                layers.setdefault(cur, []).append(tuple(float(v) for v in w[1:5]))
            elif w[0] in ("PIN", "OBS", "END"):
                cur = None
        out[m.group(1)] = layers
    return out


def uncovered(lef_text, gds_dir):
    """{cell: {layer: uncovered area in um2}} for each macro with a GDS in gds_dir."""
    res = {}
    for cell, layers in sorted(lef_rects(lef_text).items()):
        gds = os.path.join(gds_dir, cell + ".gds")
        if not os.path.exists(gds):
            continue
        ly = db.Layout()
        ly.read(gds)
        top = ly.cell(cell)
        dbu = ly.dbu
        res[cell] = {}
        for name, (ln, dt) in LAYERS.items():
            li = ly.find_layer(ln, dt)
            if li is None:
                continue
            drawn = db.Region(top.begin_shapes_rec(li)).merged()
            lef = db.Region()
            for x0, y0, x1, y1 in layers.get(name, []):
                lef.insert(db.Box(round(x0 / dbu), round(y0 / dbu), round(x1 / dbu), round(y1 / dbu)))
            left = drawn - lef.merged()
            if not left.is_empty():
                res[cell][name] = left.area() * dbu * dbu
    return res


def main():
    lef, gds_dir = sys.argv[1], sys.argv[2]
    res = uncovered(open(lef).read(), gds_dir)
    bad = 0
    for cell, miss in res.items():
        if miss:
            bad += 1
            print(f"{cell}: drawn but not in the LEF: " + ", ".join(f"{k} {v:.4f} um2" for k, v in miss.items()))
        else:
            print(f"{cell}: every Metal1/Metal2/Via1 shape is in the LEF")
    print(f"{len(res)} cells, {bad} with shapes missing from the LEF")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
