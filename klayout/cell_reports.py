"""Write cells/<cell>/report.md for every cell: what it is (from its hand CDL's
header), pins, size (from the LEF), the sign-off rows (build/signoff.txt),
solve times (build/bench.txt) and its picture.
python3 klayout/cell_reports.py lib/jetbias.lef build/signoff.txt build/bench.txt"""
import os
import re
import sys

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
lef, signoff, bench = sys.argv[1:4]
sizes = {m: (w, h) for m, w, h in re.findall(r"MACRO (\S+).*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", open(lef).read(), re.S)}
rows = {}
for line in open(signoff):
    w = [x.strip() for x in line.strip().strip("|").split("|")]
    if len(w) >= 4 and w[0].startswith("jb_"):
        rows[w[0]] = w
times = {}
for line in open(bench):
    w = line.split()
    if w and w[0].startswith("jb_") and len(w) >= 3:
        times[w[0]] = (w[1], w[2])
for cell in sorted(sizes):
    d = os.path.join(REPO, "cells", cell)
    cdl = open(os.path.join(d, cell + ".cdl")).read()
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
    if cell in times:
        out.append(f"- solve time: {times[cell][0]} ms (CP-SAT), {times[cell][1]} ms (z3)")
    out += ["", "| variant | DRC errors | LVS | NMOS body |", "|---|---|---|---|"]
    for k in sorted(rows):
        if k == cell or k.startswith(cell + "__p"):
            r = rows[k]
            out.append(f"| {k} | {r[1]} | {r[2]} | {r[3]} |")
    if os.path.exists(os.path.join(d, cell + ".png")):
        out += ["", f"![{cell}]({cell}.png)"]
    # measurements of the cell that live in reports/ (benches that take minutes)
    MEASURED = {"jb_prescaler23": ["prescaler23.md", "tempmap.md"], "jb_mobius_div2": ["div2.md"],
                "jb_inv_x1": ["rowcells.md"], "jb_inv_x2": ["rowcells.md"], "jb_inv_x4": ["rowcells.md"],
                "jb_buf_x2": ["rowcells.md"], "jb_buf_x8": ["rowcells.md"]}
    if cell in MEASURED:
        out += ["", "Measured (extracted, ngspice): " + ", ".join(f"[{m}](../../reports/{m})" for m in MEASURED[cell]) + "."]
    out += ["", "Regenerate with `make report`. Views: `" + cell + ".cdl` (hand-written), `" + cell + ".v` (model); GDS in build/, LEF in lib/."]
    open(os.path.join(d, "report.md"), "w").write("\n".join(out) + "\n")
print(f"{len(sizes)} cell reports")
