"""An OpenROAD block of jetbias cells, from structural Verilog to a signed-off GDS.

Run with the Python that has the klayout module ($PYTHON_EXE):

  flow/block.py BLOCK_V TOP OUTDIR [--lef lib/jetbias.lef] [--gds-dir build/lib] [--die "W H"]

1. OpenROAD (flow/block.tcl): floorplan on JbSite, taps and endcaps by the tap policy
   (tech/template.txt tap_pitch), VBN/VNW routed from ports to the taps, PDN, placement,
   routing (0 violations required), fill; DEF and a power-aware Verilog netlist.
2. Merge: the DEF read by KLayout with the kit's layer map, every cell replaced by our
   generated GDS, a substrate tie labelled SUB in the die margin, VDD/VSS labels on their
   TopMetal1 stripes.
3. The kit's run_drc.py (full deck, no density) and run_lvs.py (deep) against a CDL made from
   OpenROAD's netlist and the cells' hand CDLs.
Prints one line per step and a final `block TOP: ...` line; exits non-zero on any failure.
"""
import argparse
import os
import re
import subprocess
import sys
import time

import klayout.db as kdb

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(REPO, "klayout"))
import signoff  # noqa: E402  (the kit's DRC/LVS runners, the substrate tie, hand CDLs)

SUPPLY = ("VDD", "VSS", "VBN", "VNW")


def kit():
    return signoff.kit_root()


def template_value(key):
    for line in open(os.path.join(REPO, "tech", "template.txt")):
        k, _, v = line.split("#")[0].partition("=")
        if k.strip() == key:
            return v.strip()
    sys.exit(f"block: no {key} in tech/template.txt")


def run_openroad(block_v, top, out, lef, die, pdn, density):
    env = dict(os.environ, TECH_LEF=os.path.join(kit(), "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"),
               JB_LEF=os.path.abspath(lef), BLOCK_V=os.path.abspath(block_v), TOP=top,
               OUT=os.path.abspath(out), DIE=die, PDN=pdn, DENSITY=str(density),
               TAP_PITCH=template_value("tap_pitch"))
    log = os.path.join(out, "openroad.log")
    with open(log, "w") as f:
        p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", os.path.join(HERE, "block.tcl")],
                           stdout=f, stderr=subprocess.STDOUT, env=env)
    text = open(log).read()
    viol = re.findall(r"Number of violations = (\d+)", text)
    if p.returncode != 0 or "BLOCK DONE" not in text:
        err = [l for l in text.splitlines() if "ERROR" in l][:5]
        sys.exit(f"block: OpenROAD failed (see {log}):\n" + "\n".join(err))
    if not viol:
        # the detailed router prints its count after every iteration: none means it did not report
        sys.exit(f"block: OpenROAD's log has no 'Number of violations' line from the detailed router (see {log})")
    return int(viol[-1])


def merge(def_path, top, gds_dir, out_gds):
    """DEF -> GDS with our cells' layouts, a substrate tie and supply labels."""
    opt = kdb.LoadLayoutOptions()
    cfg = opt.lefdef_config
    cfg.map_file = os.path.join(kit(), "libs.tech/klayout/tech/sg13g2.map")
    cfg.read_lef_with_def = False
    cfg.lef_files = [os.path.join(kit(), "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"),
                     os.path.join(REPO, "lib", "jetbias.lef")]
    ly = kdb.Layout()
    ly.read(def_path, opt)
    topc = ly.cell(top)
    masters = set()
    for c in ly.each_cell():
        if c.cell_index() != topc.cell_index() and not c.name.startswith("VIA"):
            masters.add(c.name)
            c.clear()
    for m in sorted(masters):
        path = os.path.join(gds_dir, m + ".gds")
        if not os.path.exists(path):
            sys.exit(f"block: no GDS for {m} in {gds_dir}")
        ly.read(path)
    out = kdb.Layout()
    out.dbu = ly.dbu
    t = out.create_cell(top)
    t.copy_tree(ly.cell(top))
    # DEF pins give labels (map NAME); the PDN nets get theirs on a TopMetal1 stripe
    tm1 = out.layer(126, 0)
    tm1_txt = out.layer(126, 25)
    stripes = sorted((s.bbox() for s in t.shapes(tm1).each() if s.bbox().height() > s.bbox().width()),
                     key=lambda b: b.left)
    if len(stripes) < 2:
        sys.exit("block: expected VDD and VSS TopMetal1 stripes")
    # pdngen alternates nets along the stripes: find which is which from the DEF
    order = stripe_nets(def_path)
    tm1_pin = out.layer(126, 2)
    for b, net in zip(stripes, order):
        # a pin shape with the label: Magic makes a port only of a label on a pin layer
        t.shapes(tm1_pin).insert(b)
        t.shapes(tm1_txt).insert(kdb.Text(net, kdb.Trans(b.center())))
    bb = t.bbox()
    signoff.sub_tie(out, t, bb.left + 1500, bb.bottom + 1500)
    out.write(out_gds)
    # A flat copy for Magic extraction (extracted hierarchically, Magic was seen to take a cell's
    # PMOS for a pnpMPA device); the cells' own labels are dropped so only the block's ports remain.
    for c in out.each_cell():
        if c.cell_index() != t.cell_index():
            for li in out.layer_indexes():
                if out.get_info(li).datatype == 25:
                    c.shapes(li).clear()
    t.flatten(-1, True)
    out.write(out_gds.replace(".gds", ".flat.gds"))
    return out_gds


def stripe_nets(def_path):
    """Net of each vertical TopMetal1 stripe, left to right, from the DEF SPECIALNETS."""
    text = open(def_path).read()
    sec = text[text.index("SPECIALNETS"):text.index("END SPECIALNETS")]
    found = []
    for block in re.split(r"\n\s+- ", sec)[1:]:
        net = block.split()[0]
        for x0, y0, x1, y1 in re.findall(r"TopMetal1\s+\d+\s+\+\s+SHAPE\s+STRIPE\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+\(\s*(\S+)\s+(\S+)\s*\)", block):
            if x1 in ("*", x0):
                found.append((int(x0), net))
    return [n for _, n in sorted(found)]


def lvs_cdl(lvs_v, top, out_cdl):
    """CDL of the block from OpenROAD's power-aware netlist and the cells' hand CDLs."""
    text = open(lvs_v).read()
    text = re.sub(r"//.*", "", text)
    m = re.search(r"module\s+(\S+)\s*\((.*?)\);", text, re.S)
    ports = [p.strip() for p in m.group(2).split(",")]
    body = text[m.end():text.index("endmodule")]
    insts = re.findall(r"(\w+)\s+(\\?\S+)\s*\((.*?)\);", body, re.S)
    cells, lines = set(), []
    for cell, name, conns in insts:
        if cell in ("input", "output", "inout", "wire"):
            continue
        pins = dict(re.findall(r"\.(\w+)\s*\(\s*(\\?[^\s()]*)\s*\)", conns))
        # the cell's documented pin order (Verilog model and LEF), not its CDL's .SUBCKT line:
        # two ports swapped on that line connect the wrong nets here and LVS fails
        order = signoff.documented_pins(cell)
        missing = [p for p in order if not pins.get(p)]
        if missing:
            sys.exit(f"block: {name} ({cell}) has no net on {missing}")
        cells.add(cell)
        lines.append(f"X{name.lstrip(chr(92))} " + " ".join(pins[p].lstrip("\\") for p in order) + f" {cell}")
    sig = [p for p in ports if p not in SUPPLY]
    parts = [signoff.cdl_text(c) for c in sorted(cells)]
    top_ports = sig + list(SUPPLY) + ["SUB"]
    if os.path.isfile(os.path.join(REPO, "cells", top, top + ".v")):
        # a macro of cells/ (made by name from the netlist): its ports in its documented order,
        # the order signoff.run_lvs instances it in
        top_ports = signoff.documented_pins(top, top_ports)
    parts.append(f".SUBCKT {top} {' '.join(top_ports)}\n" + "\n".join(lines) + "\n.ENDS\n")
    with open(out_cdl, "w") as f:
        f.write("\n".join(parts))
    return out_cdl, len(lines)


def hand_cdl(path, out_cdl):
    """A hand CDL as LVS reads it: a flat one as it is; a hierarchical one (X instances of our
    cells) with the cells' own hand CDLs appended."""
    text = open(path).read()
    defined = {m.lower() for m in re.findall(r"^\.SUBCKT\s+(\S+)", text, re.M | re.I)}
    used = set()
    for line in text.splitlines():
        w = line.split()
        if w and w[0][:1] in "xX":
            used.add(w[-1])
    extra = sorted(c for c in used if c.lower() not in defined)
    if not extra:
        return path
    with open(out_cdl, "w") as f:
        f.write(text + "\n" + "\n".join(signoff.cdl_text(c) for c in extra))
    return out_cdl


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("block_v")
    ap.add_argument("top")
    ap.add_argument("outdir")
    ap.add_argument("--lef", default=os.path.join(REPO, "lib", "jetbias.lef"))
    ap.add_argument("--gds-dir", default=os.path.join(REPO, "build", "lib"))
    ap.add_argument("--die", default="80.64 73.92", help="die width and height, um")
    ap.add_argument("--pdn", default="20 6", help="TopMetal1 stripe pitch and offset, um")
    # 0.30: at 0.35 and 0.40 the detailed router left one Metal2 violation on jb_aoi21_x1's output
    # (a Via1 low on its Metal1 pin, the min-area patch of its Metal2 landing toward the VBN stripe)
    ap.add_argument("--density", type=float, default=0.30)
    ap.add_argument("--cdl", help="LVS against this hand CDL (with a SUB port) instead of the netlist OpenROAD wrote")
    ap.add_argument("--no-checks", action="store_true", help="stop after the merged GDS")
    a = ap.parse_args()
    out = os.path.abspath(a.outdir)
    os.makedirs(out, exist_ok=True)
    t0 = time.time()
    viol = run_openroad(a.block_v, a.top, out, a.lef, a.die, a.pdn, a.density)
    print(f"[1/4] OpenROAD: routed, {viol} violations ({time.time() - t0:.0f} s)", flush=True)
    if viol:
        sys.exit(f"block {a.top}: detailed routing left {viol} violations (see {out}/drc.rpt)")
    gds = merge(os.path.join(out, a.top + ".def"), a.top, a.gds_dir, os.path.join(out, a.top + ".gds"))
    cdl, n = lvs_cdl(os.path.join(out, a.top + ".lvs.v"), a.top, os.path.join(out, a.top + ".cdl"))
    if a.cdl:
        cdl = hand_cdl(os.path.abspath(a.cdl), os.path.join(out, a.top + ".hand.cdl"))
    print(f"[2/4] merged GDS, LVS netlist of {n} instances ({time.time() - t0:.0f} s)", flush=True)
    if a.no_checks:
        return
    lyrdb, _ = signoff.run_drc(gds, a.top, os.path.join(out, "drc"))
    items = signoff.drc_items(lyrdb)
    rules = {}
    for r, _ in items:
        rules[r] = rules.get(r, 0) + 1
    print(f"[3/4] kit DRC: {len(items)} errors {dict(sorted(rules.items()))} ({time.time() - t0:.0f} s)", flush=True)
    ok, _ = signoff.run_lvs(gds, a.top, cdl, os.path.join(out, "lvs"))
    print(f"[4/4] kit LVS: {'PASS' if ok else 'FAIL'} ({time.time() - t0:.0f} s)", flush=True)
    verdict = "PASS" if ok and not items else "FAIL"
    print(f"block {a.top}: route {viol} violations, DRC {len(items)}, LVS {'PASS' if ok else 'FAIL'}, "
          f"{time.time() - t0:.0f} s: {verdict}")
    sys.exit(0 if verdict == "PASS" else 1)


if __name__ == "__main__":
    main()
