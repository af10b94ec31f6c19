import os
import pya

root = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
gds = os.path.join(root, "build", "layout", "cdac_array.gds")
png = os.path.join(root, "doc", "cdac_array.png")

# Layers shown: name, GDS layer and datatype, colour
shown = [
    ("nwell", 64, 20, 0xd0d0a0),
    ("diff", 65, 20, 0x40a040),
    ("poly", 66, 20, 0xc04040),
    ("met1", 68, 20, 0x4060c0),
    ("met2", 69, 20, 0xc060c0),
    ("met3", 70, 20, 0x40b0b0),
    ("capm", 89, 44, 0xe0a020),
    ("met4", 71, 20, 0x808080),
    ("met5", 72, 20, 0xe04040),
]

view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.clear_layers()
for name, layer, datatype, colour in shown:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 0
    props.transparent = False
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 900, 620)
print(f"wrote {png}")
