import sys

import klayout.db as db
import klayout.lay as lay

if len(sys.argv) != 5:
    print("usage: render.py GDS LYP PNG WIDTH", file=sys.stderr)
    sys.exit(2)
path, layers, image, width = sys.argv[1:]
width = int(width)
view = lay.LayoutView()
for key, value in [("background-color", "#ffffff"), ("grid-visible", "false"), ("grid-show-ruler", "false")]:
    view.set_config(key, value)
view.load_layout(path, False)
view.load_layer_props(layers)
view.max_hier()
box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
height = round(width * box.height() / box.width())
view.save_image_with_options(image, width, height, 0, 1, 0, box, False)
