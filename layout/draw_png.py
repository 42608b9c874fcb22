"""Picture of fujim_core for the documents: klayout -zz -r layout/draw_png.py [-rd gds=...] [-rd png=...]."""

import os

import pya

# $gds and $png come in as globals from klayout's -rd
source = globals().get("gds", "build/gds/fujim_core.gds")
target = globals().get("png", "doc/fujim_core_layout.png")
hidden = {(93, 44), (94, 20), (95, 20), (86, 20), (125, 44), (235, 4)}   # implants, markers and the boundary

view = pya.LayoutView()
view.load_layout(source, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in hidden:
        layer.visible = False
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
extent = view.active_cellview().layout().top_cell().dbbox()
view.save_image(target, 1000, int(1000 * extent.height() / extent.width()) + 40)
