"""Write reports/signoff.md (the sign-off table, area beside the kit's cells) and
cells/<cell>/report.md for every cell: what it is (from its hand CDL's header), pins, size (from
the LEF), the sign-off rows (the output of `klayout/signoff.py all`) and its picture.
Nothing that varies from run to run (times) is written: the reports regenerate byte-identically
(tests/test_signoff.py checks it).
python3 klayout/cell_reports.py lib/jetbias.lef build/signoff.txt [--root DIR]   (DIR: the repository)"""
import argparse
import os
import re
import subprocess
import sys

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ap = argparse.ArgumentParser()
ap.add_argument("lef")
ap.add_argument("signoff")
ap.add_argument("--root", default=REPO, help="write reports/ and cells/ under this folder")
args = ap.parse_args()
lef, signoff, root = args.lef, args.signoff, args.root
text = open(signoff).read()
area = subprocess.run([sys.executable, os.path.join(REPO, "klayout", "area_compare.py"), lef],
                      capture_output=True, text=True, check=True).stdout
os.makedirs(os.path.join(root, "reports"), exist_ok=True)
open(os.path.join(root, "reports", "signoff.md"), "w").write("\n".join([
    "# Sign-off of every cell", "",
    "Kit DRC: run_drc.py --no_density, full deck (extra rules on). Kit LVS: run_lvs.py --run_mode=deep, strict ports.",
    "Each cell in its wrapper row (endcap, tap, cell, tap, endcap; device-free cells beside an inverter);",
    "abutment DRC: the cell's structure of four rows beside synthetic worst-case neighbours (shapes at the",
    "template's side distances), itself and its mirror (klayout/abutment.py); the all-pairs array is",
    "`make abut-array`.", ""]
    + [line for line in text.splitlines() if line.startswith("|")] + [""]
    + [line for line in text.splitlines() if line.startswith("sign-off:")] + ["",
    "## Area beside the kit's cells", "",
    "Our row is 4.62 um (11 tracks) against the kit's 3.78 um: the isolated p-well (nBuLay 1.24 um around "
    "the NMOS, the ring strip) costs 22 % height before any width.", "",
    area.rstrip("\n"), "",
    "Generator solve times (CP-SAT and z3 side by side, both giving the same width): `make bench` "
    "(build/bench.txt)."]) + "\n")
sizes = {m: (w, h) for m, w, h in re.findall(r"MACRO (\S+).*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", open(lef).read(), re.S)}
rows = {}
for line in text.splitlines():
    w = [x.strip() for x in line.strip().strip("|").split("|")]
    if len(w) >= 4 and w[0].startswith("jb_"):
        rows[w[0]] = w
for cell in sorted(sizes):
    d = os.path.join(REPO, "cells", cell)
    cdl = open(os.path.join(d, cell + ".cdl")).read()
    out_dir = os.path.join(root, "cells", cell)
    os.makedirs(out_dir, exist_ok=True)
    head = [l[2:] for l in cdl.splitlines() if l.startswith("* ")]
    sub = [l for l in cdl.splitlines() if l.upper().startswith(".SUBCKT")][0].split()
    pins = [p for p in sub[2:] if "=" not in p]
    params = [p for p in sub[2:] if "=" in p]
    w, h = sizes[cell]
    out = [f"# {cell}", ""] + head + ["",
           f"- pins: {' '.join(pins)}",
           f"- size: {w} x {h} um ({float(w) * float(h):.2f} um2)"]
    if params:
        out.append(f"- parameters (defaults): {' '.join(params)}")
    out += ["", "| variant | DRC errors | LVS | NMOS body | abutment DRC |", "|---|---|---|---|---|"]
    for k in sorted(rows):
        if k == cell or k.startswith(cell + "__p"):
            r = rows[k]
            out.append(f"| {k} | {r[1]} | {r[2]} | {r[3]} | {r[4]} |")
    if os.path.exists(os.path.join(d, cell + ".png")):
        out += ["", f"![{cell}]({cell}.png)"]
    # measurements of the cell that live in reports/ (benches that take minutes)
    MEASURED = {"jb_prescaler23": ["prescaler23.md", "tempmap.md"], "jb_mobius_div2": ["div2.md"],
                "jb_inv_x1": ["rowcells.md"], "jb_inv_x2": ["rowcells.md"], "jb_inv_x4": ["rowcells.md"],
                "jb_buf_x2": ["rowcells.md"], "jb_buf_x8": ["rowcells.md"]}
    if cell in MEASURED:
        out += ["", "Measured (extracted, ngspice): " + ", ".join(f"[{m}](../../reports/{m})" for m in MEASURED[cell]) + "."]
    out += ["", "Regenerate with `make report`. Views: `" + cell + ".cdl` (hand-written), `" + cell + ".v` (model); GDS in build/, LEF in lib/."]
    open(os.path.join(out_dir, "report.md"), "w").write("\n".join(out) + "\n")
print(f"{len(sizes)} cell reports")
