# klayout -zz -r layout/plot.py -rd gds=build/layout/core.gds -rd png=doc/plots/core_layout.png
import pya

COLOURS = {(64, 18): 0xf4d0d0, (64, 20): 0xc8ecc8, (65, 20): 0x20a020, (65, 44): 0x909020, (66, 20): 0xe02020,
           (66, 13): 0xf0d000, (86, 20): 0xb0b0b0, (67, 20): 0x9060e0, (68, 20): 0x3060f0, (68, 13): 0x000000,
           (69, 20): 0xe040e0, (70, 20): 0x10b0b0, (71, 20): 0x906000, (72, 20): 0x808080, (89, 44): 0xff8000}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    key = (properties.source_layer, properties.source_datatype)
    properties.visible = key in COLOURS or key[1] == 5
    if key in COLOURS:
        properties.fill_color = properties.frame_color = COLOURS[key]
        properties.dither_pattern = 2 if key[0] == 64 else 1
    view.set_layer_properties(layer, properties)
    layer.next()
view.zoom_fit()
view.save_image(png, 1200, 1100)
