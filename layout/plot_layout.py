# PNG of a GDS with the kit's layer colours, through KLayout's own renderer
import argparse
import os

import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=1600)
args = parser.parse_args()

properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(args.gds, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

# markers and implants hide the devices, so only conductors are drawn
shown = {(65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (68, 20), (69, 20), (70, 20), (64, 20), (67, 5), (68, 5), (69, 5), (70, 5)}
node = view.begin_layers()
while not node.at_end():
    layer = node.current()
    layer.visible = (layer.source_layer, layer.source_datatype) in shown
    node.next()

box = view.cellview(0).cell.dbbox().enlarged(2.0, 2.0)
view.zoom_box(box)
height = int(args.width * box.height() / box.width()) + 1
view.save_image_with_options(args.png, args.width, height, 0, 1, 0, box, False)
print(f"{args.png}: {args.width} x {height} px")
