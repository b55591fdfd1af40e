# Two abutted rows (R0 and MX) of generated cells, rendered to PNG for tech/README.md.
# klayout -zz -r klayout/row_picture.py -rd lib=build/lib -rd png=tech/row.png
import os
import pya

lib = globals().get("lib", "build/lib")
png = globals().get("png", "tech/row.png")
ly = pya.Layout()
for c in ["jb_endcap", "jb_tap", "jb_inv_x1", "jb_buf_x2", "jb_tiehi", "jb_fill_x1", "jb_inv_x2"]:
    ly.read(os.path.join(lib, c + ".gds"))
top = ly.create_cell("row_picture")
bl = ly.layer(189, 4)
row = ["jb_endcap", "jb_tap", "jb_inv_x1", "jb_buf_x2", "jb_tiehi", "jb_fill_x1", "jb_inv_x2", "jb_tap", "jb_endcap"]
h = ly.cell("jb_inv_x1").bbox_per_layer(bl).height()
for r in range(2):
    x = 0
    for i, n in enumerate(row):
        c = ly.cell(n)
        w = c.bbox_per_layer(bl).width()
        last = i == len(row) - 1
        if r == 0:
            t = pya.Trans(pya.Trans.M90, x + w, 0) if last else pya.Trans(x, 0)
        else:
            t = pya.Trans(pya.Trans.R180, x + w, 2 * h) if last else pya.Trans(pya.Trans.M0, x, 2 * h)
        top.insert(pya.CellInstArray(c.cell_index(), t))
        x += w
tmp = "build/row_picture.gds"
os.makedirs("build", exist_ok=True)
ly.write(tmp)
view = pya.LayoutView()
view.load_layout(tmp, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
box = top.dbbox().enlarged(0.6, 0.6)
view.zoom_box(box)
W = 1100
view.save_image(png, W, int(W * box.height() / box.width()))
print("wrote", png)
