# draws doc/thermo_core_layout.png from the built GDS (make layout_png)
import pya

# later layers are drawn on top: (layer, datatype, colour, dither pattern), pattern 0 is solid and 1 an outline
styles = [
    (64, 20, 0x909090, 1), (65, 44, 0x90d0a0, 0), (65, 20, 0x30a050, 0), (66, 20, 0xd02020, 0), (68, 20, 0x3060ff, 1),
    (69, 20, 0xe09000, 1), (70, 20, 0x00a0a0, 1), (89, 44, 0x404040, 1),
]

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.clear_layers()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
for layer, datatype, colour, pattern in styles:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = node.frame_color = colour
    node.dither_pattern = pattern
    view.insert_layer(view.end_layers(), node)
view.zoom_fit()
view.save_image(png, 600, 740)
