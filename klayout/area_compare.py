"""Area of each jetbias row cell beside the kit's nearest cell (sizes from the two LEF files).
python3 klayout/area_compare.py lib/jetbias.lef"""
import os
import re
import sys

PAIRS = [("jb_inv_x1", "sg13g2_inv_1"), ("jb_inv_x2", "sg13g2_inv_2"), ("jb_inv_x4", "sg13g2_inv_4"),
         ("jb_buf_x2", "sg13g2_buf_2"), ("jb_buf_x8", "sg13g2_buf_8"), ("jb_tiehi", "sg13g2_tiehi"),
         ("jb_tielo", "sg13g2_tielo"), ("jb_aoi21_x1", "sg13g2_a21oi_1"), ("jb_fill_x1", "sg13g2_fill_1"), ("jb_fill_x2", "sg13g2_fill_2"),
         ("jb_fill_x4", "sg13g2_fill_4"), ("jb_tap", None), ("jb_endcap", None),
         # static latch / flip-flop of the kit (with keepers; dfrbpq has a reset): ours are dynamic
         ("jb_tspc_lh", "sg13g2_dlhq_1"), ("jb_tspc_ll", "sg13g2_dllrq_1"),
         ("jb_dff_neg", "sg13g2_dfrbpq_1"), ("jb_mobius_div2", "sg13g2_dfrbpq_1"),
         ("jb_etspc_n", None), ("jb_etspc_p", None), ("jb_imp_latch", None)]


def sizes(path):
    text = open(path).read()
    return {m: (float(w), float(h)) for m, w, h in re.findall(r"MACRO (\S+).*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)}


ours = sizes(sys.argv[1])
kit = sizes(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"))
print("| jetbias cell | size um | area um2 | kit cell | size um | area um2 | ratio |")
print("|---|---|---|---|---|---|---|")
for a, b in PAIRS:
    w, h = ours[a]
    if b:
        kw, kh = kit[b]
        print(f"| {a} | {w:.2f} x {h:.2f} | {w*h:.2f} | {b} | {kw:.2f} x {kh:.2f} | {kw*kh:.2f} | {w*h/(kw*kh):.2f} |")
    else:
        print(f"| {a} | {w:.2f} x {h:.2f} | {w*h:.2f} | (no kit counterpart) | | | |")
