# out_core layout picture
import pya

# gds, png and width come from klayout's -rd options
source = gds
target = png
pixels = int(width)

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
index = view.load_layout(source, True)
view.max_hier()
layout = view.cellview(index).layout()

# drawing layers: wells, diffusion, poly, local interconnect and four metals
colours = {
    (64, 18): ("#c8c8ff", False), (64, 20): ("#9fd49f", False), (65, 20): ("#2ca02c", True),
    (66, 20): ("#d62728", True), (67, 20): ("#8c564b", True), (68, 20): ("#1f77b4", True),
    (69, 20): ("#ff7f0e", True), (70, 20): ("#9467bd", True), (71, 20): ("#17becf", True),
    (72, 20): ("#e377c2", True),
}
view.clear_layers()
for layer_index in layout.layer_indexes():
    info = layout.get_info(layer_index)
    key = (info.layer, info.datatype)
    if key not in colours:
        continue
    colour, hatched = colours[key]
    props = pya.LayerPropertiesNode()
    props.source = f"{info.layer}/{info.datatype}@1"
    props.fill_color = int(colour[1:], 16)
    props.frame_color = int(colour[1:], 16)
    props.dither_pattern = 5 if hatched else 1
    view.insert_layer(view.end_layers(), props)

# port labels on metal 1 to metal 4
for layer in (68, 69, 70, 71):
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/5@1"
    props.frame_color = 0x000000
    view.insert_layer(view.end_layers(), props)

box = layout.top_cell().dbbox()
view.zoom_box(box.enlarged(2, 2))
height = int(pixels * (box.height() + 4) / (box.width() + 4))
view.save_image(target, pixels, height)
print(f"picture: wrote {target}, {pixels} x {height} px")
