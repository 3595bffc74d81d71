# Layout snapshot

import os
import pya

source = globals().get("gds", os.path.join("build", "gds", "spad_core.gds"))
target = globals().get("png", os.path.join("doc", "spad_core_layout.png"))
height = int(globals().get("height", "900"))
shown = {1: "activ", 5: "gatpoly", 8: "metal1", 10: "metal2", 30: "metal3", 50: "metal4",
         67: "metal5", 126: "topmetal1", 31: "nwell", 36: "mim", 128: "polyres"}

print("reading %s" % source)
view = pya.LayoutView()
view.load_layout(source, "sg13g2")
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")

# Show outlines of the main layers only, so that the image stays small
iterator = view.begin_layers()
while not iterator.at_end():
    properties = iterator.current().dup()
    info = properties.source_layer, properties.source_datatype
    properties.visible = info[1] == 0 and info[0] in shown
    properties.dither_pattern = 1
    view.set_layer_properties(iterator, properties)
    iterator.next()

box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
width = int(height * box.width() / box.height())
view.save_image_with_options(target, width, height, 1, 1, 0, box, False)
print("wrote %s (%d x %d pixels, %d bytes)" % (target, width, height, os.path.getsize(target)))
