# ftr_amp layout picture
import os

import pya

gds = globals().get("gds", "build/gds/ftr_amp.gds")
png = globals().get("png", "doc/ftr_amp_layout.png")
props = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# open the cell with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(props)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# hide the cut layers, which only darken the picture at this scale
cuts = {(66, 44), (67, 44), (68, 44), (69, 44), (70, 44)}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    info = view.cellview(0).layout().get_info(node.layer_index()) if node.layer_index() >= 0 else None
    if info is not None and (info.layer, info.datatype) in cuts:
        node.visible = False
        view.set_layer_properties(layer, node)
    layer.next()

# write the whole cell
view.zoom_fit()
view.save_image(png, 540, 1000)
print(f"wrote {png} ({os.path.getsize(png)} bytes)")
