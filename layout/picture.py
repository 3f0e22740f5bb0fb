# Layout picture

import sys

import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: picture.py IN.gds OUT.png")

# Draw the routing layers and the devices, without fill or markers
layers = {
    (1, 0): ("#80c080", "Activ"),
    (5, 0): ("#d04040", "GatPoly"),
    (128, 0): ("#ff9090", "PolyRes"),
    (31, 0): ("#e0e0a0", "NWell"),
    (8, 0): ("#4060e0", "Metal1"),
    (10, 0): ("#c060c0", "Metal2"),
    (30, 0): ("#40b0b0", "Metal3"),
    (50, 0): ("#d09030", "Metal4"),
    (67, 0): ("#808080", "Metal5"),
}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(sys.argv[1], False)
view.clear_layers()
for (layer, datatype), (color, name) in layers.items():
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = int(color[1:], 16)
    props.frame_color = int(color[1:], 16)
    props.dither_pattern = 2 if layer in (31, 1, 128) else 5
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
view.save_image(sys.argv[2], 1000, 980)
print(f"picture: {sys.argv[2]}")
