# klayout -zz -r klayout/test_pcells.py
# Instantiates every jetbias PCell with non-default parameters (strings) in a
# layout of technology sg13g2 and checks that the shapes come back.
import os
import sys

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
    ok = bnd.width() > 0 and n_m1 >= 2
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

# a bad parameter must not give a cell with shapes
bad = ly.create_cell("jb_inv", "jetbias", {"nf": "0"})
nbad = 0 if bad is None else sum(bad.shapes(li).size() for li in ly.layer_indexes())
print(f"{'ok  ' if nbad == 0 else 'FAIL'} jb_inv nf=0 gives no shapes ({nbad})")
fails += 0 if nbad == 0 else 1
out = os.environ.get("PCELL_GDS")
if out:
    ly.write(out)
print(f"PCELLS {len(CASES) + 1 - fails} passed, {fails} failed")
sys.exit(1 if fails else 0)
