# Layout snapshot

import os

import pya

# read the arguments given with klayout -rd
source = globals()["gds"]
target = globals()["png"]
width = int(globals().get("width", 1200))
layer_properties = os.path.join(
    os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# draw every level with the kit's colours
print(f"snapshot: {source} -> {target}")
view = pya.LayoutView()
view.load_layout(source, True)
view.load_layer_props(layer_properties)
view.max_hier()
view.zoom_fit()

# keep the aspect of the cell
box = view.active_cellview().cell.dbbox()
height = max(200, int(width * box.height() / box.width()))
view.save_image(target, width, height)
print(f"snapshot: wrote {width}x{height}")
