# Layout picture for the user guide

import os
import sys
import klayout.lay as lay

# Draw the metals, wells and devices only, with the kit's layer colours
gds, png = sys.argv[1], sys.argv[2]
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (36, 0), (50, 0), (67, 0), (126, 0), (134, 0), (128, 0)}
view = lay.LayoutView()
view.load_layout(gds, True)
layout = view.cellview(0).layout()
view.cellview(0).cell = layout.cell("biquad_core")
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.load_layer_props(properties)
view.max_hier()
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    layer.next()
view.zoom_fit()

# Size the picture to the layout, 700 pixels across
box = layout.cell("biquad_core").dbbox()
view.save_image(png, 700, int(700 * box.height() / box.width()))
print(f"picture: wrote {png} ({os.path.getsize(png) // 1024} kB)")
