# klayout -zz -r klayout/test_pcells.py      (PCELL_GDS=<file.gds> keeps the layout)
# Instantiates every jetbias PCell with non-default parameters (strings) in a
# layout of technology sg13g2 and checks that the shapes come back. In the same
# layout, beside those good cells: every family with a parameter gets one bad
# value of each kind (not a number, empty, out of range high and low, negative,
# unknown unit) spread over its parameters, plus an impossible combination
# (clkmode's MIM area) and the generator missing, crashing, silent or writing
# nothing; each must become an error placeholder (jetbias_pcells.refusal) that
# names the parameter, with no kit-layer shape. The layout is written, read back
# here (library loaded) and its manifest (PCELL_GDS + ".json") lets
# klayout/pcell_readback.py check the file again without the library.
import json
import os
import shutil
import stat
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import jetbias_pcells  # noqa: E402,F401  (registers the library)
import pya  # noqa: E402

CASES = [
    ("jb_inv", {"nf": "3", "wn": "0.5", "wp": "0.9"}),
    ("jb_buf", {"nf1": "2", "nf2": "4"}),
    ("jb_tiehi", {"wn": "0.40"}),
    ("jb_tielo", {"wp": "0.60"}),
    ("jb_aoi21", {"wn": "0.60"}),
    ("jb_tap", {"sites": "3"}),
    ("jb_endcap", {}),
    ("jb_fill", {"sites": "5"}),
    ("jb_etspc_n", {"wck": "0.6", "nfck": "2"}),
    ("jb_etspc_p", {"wd": "0.7"}),
    ("jb_tspc_lh", {"wn": "0.5"}),
    ("jb_tspc_ll", {"wp": "1.0"}),
    ("jb_dff", {"wck": "0.7"}),
    ("jb_mobius", {"wn": "0.7"}),
    ("jb_imp", {"wp": "0.9"}),
    ("jb_prescaler", {"wckn": "0.6"}),
    ("jb_clkmode", {"cw": "8.0", "cl": "12.0", "rl": "10.0"}),
]

ly = pya.Layout()
ly.technology_name = "sg13g2"
top = ly.create_cell("TOP")
lib = pya.Library.library_by_name("jetbias", "sg13g2") or pya.Library.library_by_name("jetbias")
fails = 0
x = 0
for name, params in CASES:
    pc = ly.create_cell(name, "jetbias", params)
    if pc is None:
        print(f"FAIL {name}: no such PCell")
        fails += 1
        continue
    top.insert(pya.CellInstArray(pc.cell_index(), pya.Trans(x, 0)))
    x += 20000
    bnd = pc.bbox_per_layer(ly.layer(189, 4))
    n_act = pc.shapes(ly.layer(1, 0)).size()
    n_m1 = pc.shapes(ly.layer(8, 0)).size()
    # a generated cell: no refusal, nothing on the marker layer
    ok = bnd.width() > 0 and n_m1 >= 2 and jetbias_pcells.refusal(pc) is None
    ok = ok and pc.shapes(ly.layer(*jetbias_pcells.ERROR_LAYER)).size() == 0
    if name not in ("jb_endcap", "jb_fill"):
        ok = ok and n_act > 0
    if name == "jb_fill":
        ok = ok and bnd.width() == 5 * 480
    if name == "jb_tap":
        ok = ok and bnd.width() == 3 * 480
    if name == "jb_inv":
        # three fingers of 0.5 um NMOS: Activ height 500 nm
        acts = [s.bbox() for s in pc.shapes(ly.layer(1, 0)).each()]
        ok = ok and any(b.height() == 500 for b in acts) and pc.shapes(ly.layer(5, 0)).size() >= 3
    if name == "jb_clkmode":
        # the capacitance parameter reaches the drawing: MIM (36/0) is 8 x 12 um
        mim = pc.bbox_per_layer(ly.layer(36, 0))
        ok = ok and sorted((mim.width(), mim.height())) == [8000, 12000]
    print(f"{'ok  ' if ok else 'FAIL'} {name} {params}: width {bnd.width()/1000:.2f} um, {n_act} Activ, {n_m1} Metal1")
    fails += 0 if ok else 1

manifest = []   # (cell name, what, shapes per layer, or the words its refusal must hold)


def layer_counts(cell):
    lay = cell.layout()
    return {f"{lay.get_info(li).layer}/{lay.get_info(li).datatype}": cell.shapes(li).size()
            for li in lay.layer_indexes() if cell.shapes(li).size()}


for c in top.each_child_cell():
    pc = ly.cell(c)
    manifest.append({"cell": pc.name, "what": pc.display_title(), "layers": layer_counts(pc)})

# ---- refused parameter sets
MARK = "%d/%d" % jetbias_pcells.ERROR_LAYER
KINDS = [("not a number", "abc"), ("empty", ""), ("out of range, high", "1000"),
         ("out of range, low", "0"), ("negative", "-1"), ("unknown unit", "0.7nm")]
BAD = []   # (pcell, params, kind, words the refusal must hold, generator binary or None)
for fam, spec in jetbias_pcells.FAMILIES.items():
    if not spec:   # jb_endcap takes no parameter: no bad value to give it
        continue
    for i, (kind, v) in enumerate(KINDS):
        k = spec[i % len(spec)][0]
        BAD.append((f"jb_{fam}", {k: v}, kind, [f"{k}={v}", f"parameter {k}="], None))
BAD.append(("jb_clkmode", {"cw": "100", "cl": "100"}, "impossible combination (MIM area)",
            ["cw=100", "cl=100", "MIM area"], None))
# the generator missing, crashing, failing without a message, writing nothing: fake binaries,
# on parameter sets used nowhere else (a cached variant would answer without the generator)
tools = tempfile.mkdtemp(prefix="jb-pcell-tools-")
FAKES = {"crash": "kill -SEGV $$", "silent": "exit 3", "nothing": "exit 0"}
for name, line in FAKES.items():
    with open(os.path.join(tools, name), "w") as f:
        f.write(f"#!/bin/sh\n{line}\n")
    os.chmod(os.path.join(tools, name), stat.S_IRWXU)
for sites, tool, kind, words in [("9", "missing", "generator missing", ["cannot run"]),
                                 ("10", "crash", "generator crashes", ["killed by signal 11"]),
                                 ("11", "silent", "generator fails silently", ["exited with 3 and no message"]),
                                 ("12", "nothing", "generator writes nothing", ["wrote 0 GDS files"])]:
    BAD.append(("jb_fill", {"sites": sites}, kind, [f"sites={sites}"] + words, os.path.join(tools, tool)))
saved_bin = os.environ.get("JETBIAS_BIN")
for i, (name, params, kind, words, exe) in enumerate(BAD):
    if exe:
        os.environ["JETBIAS_BIN"] = exe
    try:
        pc, err = ly.create_cell(name, "jetbias", params), "no cell"
    except Exception as e:   # a raise here is one of the failures this test is for
        pc, err = None, " ".join(str(e).split())
    finally:
        if saved_bin is None:
            os.environ.pop("JETBIAS_BIN", None)
        else:
            os.environ["JETBIAS_BIN"] = saved_bin
    if pc is None:
        print(f"FAIL {name} {params} ({kind}): {err}")
        fails += 1
        continue
    top.insert(pya.CellInstArray(pc.cell_index(), pya.Trans((i % 12) * 6000, -20000 - (i // 12) * 6000)))
    msg = jetbias_pcells.refusal(pc) or ""
    counts = layer_counts(pc)
    ok = (pc.name != "" and all(w in msg for w in words) and list(counts) == [MARK]
          and "ERROR" in pc.display_title() and pc.shapes(ly.error_layer()).size() == 1)
    print(f"{'ok  ' if ok else 'FAIL'} {name} {params} ({kind}): cell {pc.name!r}, {msg or 'no refusal'}"
          + ("" if list(counts) == [MARK] else f", shapes on {sorted(counts)}"))
    fails += 0 if ok else 1
    manifest.append({"cell": pc.name, "what": kind, "refused": [jetbias_pcells.ERROR_PREFIX] + words})
shutil.rmtree(tools, ignore_errors=True)

keep = os.environ.get("PCELL_GDS")
out = keep or os.path.join(tempfile.mkdtemp(prefix="jb-pcell-out-"), "pcells.gds")
ly.write(out)
with open(out + ".json", "w") as f:
    json.dump({"top": "TOP", "marker": MARK, "cells": manifest}, f, indent=1)
# read back with the library loaded (its variants come from the library again)
back = pya.Layout()
try:
    back.read(out)
    names = {c.name: c for c in back.each_cell()}
    bad_back = [m["cell"] for m in manifest if m["cell"] not in names
                or ("refused" in m and not all(w in (jetbias_pcells.refusal(names[m["cell"]]) or "") for w in m["refused"]))
                or ("layers" in m and layer_counts(names[m["cell"]]) != m["layers"])]
    ok = "" not in names and not bad_back
    print(f"{'ok  ' if ok else 'FAIL'} {out} reads back: {len(names)} cells, empty name: {'' in names}, "
          f"cells not as written: {bad_back or 'none'}")
except Exception as e:
    ok = False
    print(f"FAIL {out} does not read back: {' '.join(str(e).split())[:200]}")
fails += 0 if ok else 1
if not keep:
    shutil.rmtree(os.path.dirname(out), ignore_errors=True)
n = len(CASES) + len(BAD) + 1
print(f"REFUSED {len(BAD)} bad parameter sets placed beside {len(CASES)} good cells")
print(f"PCELLS {n - fails} passed, {fails} failed")
sys.exit(1 if fails else 0)
