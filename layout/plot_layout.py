"""Layout plot of the drawn column core for the README and the datasheet."""
import sys

import klayout.lay as lay

# layer colours, GDS layer and datatype
COLOURS = {
    (64, 20): 0xccccff,  # nwell
    (65, 20): 0x00aa00,  # diffusion
    (66, 20): 0xff0000,  # poly
    (67, 20): 0xaa66ff,  # li1
    (68, 20): 0x0066ff,  # met1
    (69, 20): 0xff66cc,  # met2
    (70, 20): 0x00cccc,  # met3
    (71, 20): 0xcc9900,  # met4
    (81, 53): 0x444444,  # substrate cut
}
OUTLINED = {(64, 20), (81, 53), (70, 20), (71, 20)}

gds, png = sys.argv[1:3]
view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    key = (properties.source_layer, properties.source_datatype)
    properties.visible = key in COLOURS
    if properties.visible:
        properties.fill_color = COLOURS[key]
        properties.frame_color = COLOURS[key]
        properties.dither_pattern = 5 if key in OUTLINED else 1
    view.set_layer_properties(layer, properties)
    layer.next()
view.zoom_fit()
view.save_image(png, 1400, 800)
