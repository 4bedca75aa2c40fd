import pya

LAYERS = [
    ("NWell", 31, 0, 0xd8d0f0),
    ("Activ", 1, 0, 0x3cb043),
    ("GatPoly", 5, 0, 0xd03030),
    ("PolyRes", 128, 0, 0xf0a000),
    ("Metal1", 8, 0, 0x3060d0),
    ("Metal2", 10, 0, 0xa040c0),
    ("Metal3", 30, 0, 0x20a0a0),
    ("Metal4", 50, 0, 0xc08040),
    ("MIM", 36, 0, 0x808080),
    ("TopMetal1", 126, 0, 0x404040),
]

view = pya.LayoutView()
view.load_layout(gds, True)
view.set_config("background-color", "#ffffff")
view.clear_layers()
for name, layer, datatype, color in LAYERS:
    properties = pya.LayerPropertiesNode()
    properties.name = name
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = color
    properties.frame_color = color
    properties.dither_pattern = 0
    view.insert_layer(view.end_layers(), properties)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 640)
