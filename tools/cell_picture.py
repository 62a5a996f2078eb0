import os
import sys

import klayout.db as db
import klayout.lay as lay

# ARGUMENTS
if len(sys.argv) != 3:
    sys.exit("usage: cell_picture.py CELL.gds PICTURE.png")
gds, png = sys.argv[1:]
if not os.path.isfile(gds):
    sys.exit(f"cell_picture: no layout {gds}")
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
if not os.path.isfile(layers):
    sys.exit(f"cell_picture: no layer properties {layers}")

# DRAW
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.save_image(png, 1200, 900)
if not os.path.isfile(png) or os.path.getsize(png) == 0:
    sys.exit(f"cell_picture: nothing written to {png}")
print(f"cell_picture: {png}")
