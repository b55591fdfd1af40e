"""XOR check: no jetbias cell may equal a kit standard cell.

    $PYTHON_EXE klayout/xor_kit.py OUR_GDS_DIR [--kit-gds PATH] [--out REPORT.txt]

Every top cell of every *.gds directly in OUR_GDS_DIR (per-cell files and/or the library
file; cells are taken once by name) is compared with every kit cell of the same width.
A cell's size is its placement box (prBoundary 189/4, else its bounding box); a kit cell is
compared when the placement widths or the full bounding-box widths agree. Our row is 4.62 um
against the kit's 3.78 um, so same-size pairs are reported apart (normally none) and the
comparison is made on width alone so that the check is not vacuous.

Both cells are flattened; the kit cell is shifted so that its lower-left corner lands on
ours (once for the placement box corner, once for the bounding-box corner) and Activ (1/0),
GatPoly (5/0), Metal1 (8/0) are XORed. A pair is equal when all three XORs are empty at
either alignment. Exit 1 if any pair is equal.

That the check can fail is a test's (tests/test_xor_kit.py): it copies the kit's sg13g2_inv_1
under the name jb_fake into a scratch copy of our library and requires it to be caught.
"""
import argparse
import glob
import os
import sys

import klayout.db as db

LAYERS = [("Activ", 1, 0), ("GatPoly", 5, 0), ("Metal1", 8, 0)]
BOUNDARY = (189, 4)


def default_kit_gds():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")


class Cell:
    """One flattened cell: boxes in dbu of 1 nm, merged regions of the XOR layers."""

    def __init__(self, layout, cell, src):
        self.name = cell.name
        self.src = src
        self.dbu = layout.dbu
        scale = db.ICplxTrans(layout.dbu / 0.001)  # normalise to 1 nm
        self.bbox = cell.bbox().transformed(scale)
        bl = layout.find_layer(*BOUNDARY)
        pb = db.Region(cell.begin_shapes_rec(bl)).bbox() if bl is not None else db.Box()
        self.place = pb.transformed(scale) if not pb.empty() else self.bbox
        self.regions = {}
        for name, l, d in LAYERS:
            li = layout.find_layer(l, d)
            r = db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()
            self.regions[name] = r.transformed(scale).merged()

    def size(self):
        return (self.place.width(), self.place.height())


def read_cells(paths):
    cells = {}
    for p in paths:
        ly = db.Layout()
        ly.read(p)
        for c in ly.top_cells():
            if c.name not in cells:
                cells[c.name] = Cell(ly, c, p)
    return cells


def smallest(results):
    """The entry of [(total XOR area, ...)] with the smallest area (the first of equal ones), or
    None when there is none."""
    return min(results, key=lambda r: r[0]) if results else None


def xor_area(ours, kit):
    """Smallest total XOR area (nm2) over the two lower-left alignments, and per-layer areas."""
    results = []
    shifts = {(ours.place.left - kit.place.left, ours.place.bottom - kit.place.bottom),
              (ours.bbox.left - kit.bbox.left, ours.bbox.bottom - kit.bbox.bottom)}
    for dx, dy in sorted(shifts):
        t = db.Trans(dx, dy)
        per = {}
        for name, _, _ in LAYERS:
            per[name] = (ours.regions[name] ^ kit.regions[name].transformed(t)).area()
        results.append((sum(per.values()), per))
    return smallest(results)


def check(our_dir, kit_gds, out=None):
    paths = sorted(glob.glob(os.path.join(our_dir, "*.gds")))
    if not paths:
        print(f"xor: no *.gds in {our_dir}", file=sys.stderr)
        return 2, []
    ours = read_cells(paths)
    kit = read_cells([kit_gds])
    lines = []
    same_size = []
    n_cmp = 0
    equal = []
    lines.append(f"kit: {kit_gds} ({len(kit)} cells)")
    lines.append("| cell | w x h (um) | kit cells compared | smallest XOR (um2) | kit cell | Activ / GatPoly / Metal1 (um2) |")
    lines.append("|---|---|---|---|---|---|")
    for name in sorted(ours):
        o = ours[name]
        cands = [k for k in kit.values()
                 if k.place.width() == o.place.width() or k.bbox.width() == o.bbox.width()]
        results = []
        for k in sorted(cands, key=lambda k: k.name):
            n_cmp += 1
            if k.size() == o.size():
                same_size.append((name, k.name))
            tot, per = xor_area(o, k)
            if tot == 0:
                equal.append((name, k.name))
            results.append((tot, k.name, per))
        best = smallest(results)
        w, h = o.size()
        if best is None:
            lines.append(f"| {name} | {w/1000:.2f} x {h/1000:.2f} | 0 | - | - | - |")
        else:
            tot, kn, per = best
            perstr = " / ".join(f"{per[n]/1e6:.3f}" for n, _, _ in LAYERS)
            flag = "  EQUAL" if tot == 0 else ""
            lines.append(f"| {name} | {w/1000:.2f} x {h/1000:.2f} | {len(cands)} | {tot/1e6:.3f}{flag} | {kn} | {perstr} |")
    lines.append("")
    lines.append("same width and height: " + (", ".join(f"{a}={b}" for a, b in same_size) or "none")
                 + " (every same-width pair is XORed, whatever the height)")
    for a, b in equal:
        lines.append(f"EQUAL: {a} equals kit cell {b} (Activ, GatPoly, Metal1 XOR empty)")
    lines.append(f"xor: {len(ours)} cells, {n_cmp} comparisons, {len(equal)} equal to a kit cell")
    text = "\n".join(lines)
    print(text)
    if out:
        os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
        with open(out, "w") as f:
            f.write(text + "\n")
    return (1 if equal else 0), equal


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("our_dir")
    ap.add_argument("--kit-gds", default=default_kit_gds())
    ap.add_argument("--out")
    a = ap.parse_args()
    if not os.path.isfile(a.kit_gds):
        print(f"xor: kit GDS not found: {a.kit_gds}", file=sys.stderr)
        return 2
    rc, _ = check(a.our_dir, a.kit_gds, a.out)
    return rc


if __name__ == "__main__":
    sys.exit(main())
