# Render a cell of a GDS to PNG with the kit's layer properties.
# klayout -zz -r klayout/render.py -rd gds=FILE -rd cell=NAME -rd png=OUT [-rd width=800]
import os
import pya

gds = globals().get("gds")
cell = globals().get("cell")
png = globals().get("png")
width = int(globals().get("width", "800"))
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
lay = view.cellview(0).layout()
top = lay.cell(cell) if cell else lay.top_cell()
view.select_cell(top.cell_index(), 0)
view.max_hier()
box = top.bbox().to_dtype(lay.dbu).enlarged(0.3, 0.3)
view.zoom_box(box)
h = int(width * box.height() / box.width())
view.set_config("background-color", "#ffffff")
view.save_image(png, width, max(h, 100))
print("wrote", png)
