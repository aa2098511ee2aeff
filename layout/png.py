import pya

# LAYERS
# GDS layer, fill colour, stipple; drawn in this order
LAYERS = [
    ("64/20", 0xc8e6c8, 1),   # nwell
    ("65/20", 0x3cb43c, 0),   # diffusion and taps
    ("66/20", 0xd23c3c, 3),   # poly
    ("67/20", 0x9b6ec8, 5),   # li
    ("68/20", 0x3c78dc, 5),   # metal1
    ("69/20", 0xe6a028, 9),   # metal2
    ("70/20", 0x28b4b4, 9),   # metal3
    ("69/44", 0x202020, 0),   # via2
]

# VIEW
view = pya.LayoutView()
view.load_layout(gds, False)
view.clear_layers()
for source, colour, stipple in LAYERS:
    node = pya.LayerPropertiesNode()
    node.source = source
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = stipple
    node.width = 1
    view.insert_layer(view.end_layers(), node)
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "true")
view.set_config("grid-visible", "false")
view.max_hier()

# The image takes the layout's aspect ratio at a fixed height, so that no
# white bands are left beside it
HEIGHT = 1000
box = view.active_cellview().cell.dbbox()
if box.empty() or box.width() <= 0 or box.height() <= 0:
    raise RuntimeError(f"{gds}: the top cell is empty")
view.zoom_box(box)
view.save_image(png, round(HEIGHT * box.width() / box.height()), HEIGHT)
