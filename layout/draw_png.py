# draws doc/thermo_core_layout.png from the built GDS (make layout_png)
import pya

colours = {
    (64, 20): 0x9c9c9c, (65, 20): 0x2e8b57, (65, 44): 0x66cdaa, (66, 20): 0xd42020, (67, 20): 0xc080ff,
    (68, 20): 0x2060ff, (69, 20): 0xe0a000, (70, 20): 0x00b0b0, (71, 20): 0x8040a0, (89, 44): 0x505050,
}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.clear_layers()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
layout = view.cellview(0).layout()
for index in layout.layer_indexes():
    info = layout.get_info(index)
    key = (info.layer, info.datatype)
    if key not in colours:
        continue
    node = pya.LayerPropertiesNode()
    node.source = f"{info.layer}/{info.datatype}@1"
    node.fill_color = node.frame_color = colours[key]
    node.dither_pattern = 1 if key[0] < 68 else 5
    node.transparent = False
    view.insert_layer(view.end_layers(), node)
view.zoom_fit()
view.save_image(png, 600, 880)
