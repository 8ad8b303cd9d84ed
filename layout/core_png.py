# ----------------------------------------------------------------------------
# core_png.py   Picture of the drawn core for the documentation
# ----------------------------------------------------------------------------
# Run by KLayout: klayout -zz -r layout/core_png.py -rd gds=GDS -rd png=PNG
import pya

# layer, colour
LAYERS = [
    ((64, 18), 0x8080ff),
    ((64, 20), 0xc0c0ff),
    ((65, 20), 0x00cc66),
    ((65, 44), 0x66aa66),
    ((66, 20), 0xff4040),
    ((68, 20), 0x4060ff),
    ((69, 20), 0xd0a000),
    ((70, 20), 0xc040c0),
]

view = pya.LayoutView()
view.load_layout(gds, 0)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.clear_layers()
for (layer, datatype), colour in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 1
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
box = view.cellview(0).layout().top_cell().dbbox()
view.save_image(png, 400, round(400 * box.height() / box.width()))
