import os
import pya

# generates doc/pa_core_layout.png from build/pa_core.gds (make layout-png)
GDS = globals().get("gds", "build/pa_core.gds")
PNG = globals().get("png", "doc/pa_core_layout.png")
SIZE = int(globals().get("size", "640"))
LYP = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(GDS, "sg13g2")
view.load_layer_props(LYP)
view.max_hier()
view.zoom_fit()
b = view.active_cellview().cell.bbox()
w = SIZE
h = max(1, round(SIZE * b.height() / b.width()))
view.save_image(PNG, w, h)
print("png: %s, %d x %d" % (PNG, w, h))
