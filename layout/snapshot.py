# Layout snapshot

import os
import shutil
import tempfile

import pya

# read the arguments given with klayout -rd
sources = globals()["gds"].split(",")
target = globals()["png"]
width = int(globals().get("width", 1200))
layer_properties = os.path.join(
    os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# stack several cells in one layout, the first on top
print(f"snapshot: {', '.join(sources)} -> {target}")
folder = None
if len(sources) == 1:
    path = sources[0]
else:
    layout = pya.Layout()
    top = layout.create_cell("core")
    y = 0.0
    for source in sources:
        part = pya.Layout()
        part.read(source)
        cell = layout.create_cell(part.top_cell().name)
        cell.copy_tree(part.top_cell())
        box = cell.dbbox()
        shift = pya.DCplxTrans(-box.left, y - box.top)
        top.insert(pya.DCellInstArray(cell.cell_index(), shift))
        y -= box.height() + 5.0
    folder = tempfile.mkdtemp(prefix="snapshot")
    path = os.path.join(folder, "core.gds")
    layout.write(path)

# draw every level with the kit's colours
view = pya.LayoutView()
view.load_layout(path, True)
view.load_layer_props(layer_properties)
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()

# keep the aspect of the picture
box = view.active_cellview().cell.dbbox()
height = max(200, int(width * box.height() / box.width()))
view.save_image(target, width, height)
if folder:
    shutil.rmtree(folder)
print(f"snapshot: wrote {width}x{height}")
