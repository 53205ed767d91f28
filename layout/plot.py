"""Layout picture of the drawn core."""
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()

# Hide the implant and marker layers, which cover the devices.
iterator = view.begin_layers()
while not iterator.at_end():
    props = iterator.current()
    if props.source_layer not in (64, 65, 66, 67, 68, 69, 70, 71, 89):
        props.visible = False
        view.set_layer_properties(iterator, props)
    iterator.next()

print(f"writing {png}")
view.save_image(png, 900, 1000)
