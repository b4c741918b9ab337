# Picture of the routed logic from the flow's GDS, run as
# klayout -zz -r flow/layout_png.py -rd gds=GDS -rd lyp=LYP -rd png=PNG
import struct
import zlib

import pya

GENERATOR = "flow/layout_png.py (make layout-plot)"

# routing layers only, one solid colour each, so the picture reads at a small size
METALS = {19: 0x9e9e9e, 20: 0x1f77b4, 30: 0xd62728, 40: 0x2ca02c, 50: 0xff7f0e, 60: 0x9467bd, 70: 0x8c564b}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current().dup()
    number = props.source_layer
    props.visible = number in METALS and props.source_datatype == 0
    if props.visible:
        props.fill_color = props.frame_color = METALS[number]
        props.dither_pattern = 0
        props.transparent = False
    view.set_layer_properties(layers, props)
    layers.next()
view.zoom_fit()
view.save_image(png, 700, 700)

# generator note as a tEXt chunk right after IHDR
with open(png, "rb") as file:
    data = file.read()
body = b"Description\0" + GENERATOR.encode()
chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
end_of_header = 8 + 4 + 4 + 13 + 4
with open(png, "wb") as file:
    file.write(data[:end_of_header] + chunk + data[end_of_header:])
