import os

import pya

gds = os.environ.get("GDS", "build/layout/refnet.gds")
png = os.environ.get("PNG", "doc/refnet_layout.png")
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
index = view.load_layout(gds, True)
view.load_layer_props(layers)

# The cell is five times taller than wide, so it is drawn turned a quarter left.
layout = view.cellview(index).layout()
top = layout.top_cell()
top.transform(pya.DCplxTrans(1, 90, False, 0, 0))

# The Metal5 sheet under the MIM plates hides the gates, so it is left out.
for layer in view.each_layer():
    if layer.source_layer == 67 and layer.source_datatype == 0:
        layer.visible = False

view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image_with_options(png, 1400, 460, 0, 0, 0, pya.DBox(), False)
