# picture of the drawn ring: klayout -zz -r layout/ikaringmod_ring_png.py

import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYOUT = os.path.join(ROOT, "build", "layout", "ikaringmod_ring.gds")
IMAGE = os.path.join(ROOT, "doc", "ikaringmod_ring.png")
COLOURS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# wells, diffusion, poly and the five metals; the implants and markers hide the devices
SHOWN = {(31, 0), (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (19, 0), (29, 0), (49, 0), (66, 0)}

view = pya.LayoutView()
view.load_layout(LAYOUT)
view.load_layer_props(COLOURS)
view.max_hier()
# outlines only: the kit's fill patterns make the file several times larger
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    if layer.visible:
        layer.dither_pattern = 1
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
box = view.cellview(0).cell.dbbox().enlarged(1.0, 1.0)
width = 800
height = int(width * box.height() / box.width()) + 1
view.save_image_with_options(IMAGE, width, height, 0, 0, 0, box, False)
print(f"{IMAGE}: {width} px wide")
