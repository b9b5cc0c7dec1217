# Hesmar layout picture
import os

import pya

cell = globals().get("cell", "hesmar_ota")
gds = f"build/layout/{cell}.gds"
png = f"doc/layout/{cell}.png"
lyp = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")

# drawn layers only
keep = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (66, 13)}

view = pya.LayoutView()
view.load_layout(gds, 0)
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.add_missing_layers()
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in keep
    layer.next()

# fit and save
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
os.makedirs(os.path.dirname(png), exist_ok=True)
box = view.box()
width = 700
view.save_image(png, width, max(200, int(width * box.height() / box.width())))
print(f"png: wrote {png}")
