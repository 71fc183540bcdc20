import os

import pya

# gds and png are set by klayout's -rd options
width = 900

view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821
view.load_layer_props(
    os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()

# capacitor plates and boundaries drawn hollow, so that the wiring under them shows
hollow = {(36, 0), (67, 0), (126, 0), (129, 0), (125, 0), (189, 4)}
layout = view.cellview(0).layout()
for node in view.each_layer():
    if node.layer_index() < 0:
        continue
    info = layout.get_info(node.layer_index())
    if (info.layer, info.datatype) in hollow:
        node.dither_pattern = 1

bounds = layout.top_cell().dbbox()
height = int(width * bounds.height() / bounds.width())
view.resize(width, height)
view.zoom_fit()
view.save_image(png, width, height)  # noqa: F821
