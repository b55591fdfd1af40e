# One small PNG per cell: klayout -zz -r klayout/cell_pictures.py -rd lib=build/lib
import os
import pya

lib = globals().get("lib", "build/lib")
repo = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
n = 0
for f in sorted(os.listdir(lib)):
    if not f.startswith("jb_") or not f.endswith(".gds"):
        continue
    cell = f[:-4]
    view = pya.LayoutView()
    view.load_layout(os.path.join(lib, f), True)
    view.load_layer_props(lyp)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    top = view.cellview(0).layout().top_cell()
    box = top.dbbox().enlarged(0.2, 0.2)
    view.zoom_box(box)
    w = int(60 * box.width()) + 40
    view.save_image(os.path.join(repo, "cells", cell, cell + ".png"), w, int(w * box.height() / box.width()))
    n += 1
print(f"{n} cell pictures")
