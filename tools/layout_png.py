# ---------------------------------------------------------------------------
# layout_png.py   writes doc/pre_core_layout.png from the built GDS
# ---------------------------------------------------------------------------
# Run with KLayout from the project root:
#   klayout -zz -r tools/layout_png.py
# Optional: -rd gds=PATH -rd png=PATH -rd width=PIXELS
import os

import pya

GDS   = globals().get("gds", "build/layout/pre_core.gds")
PNG   = globals().get("png", "doc/pre_core_layout.png")
WIDTH = int(globals().get("width", "700"))

# Layers shown, bottom first: wells, active, poly, metals, MIM
SHOWN = [(31, 0), (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0),
         (36, 0), (126, 0), (134, 0)]


def main():
    view = pya.LayoutView()
    view.load_layout(GDS, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    node = view.begin_layers()
    while not node.at_end():
        layer = node.current()
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
        node.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = int(WIDTH * box.height() / box.width())
    view.save_image(PNG, WIDTH, height)
    print(f"wrote {PNG}, {WIDTH} x {height} px")


main()
