# ============================================================================
# render.py    PNG picture of a drawn stage from its GDS
# ============================================================================
# Usage: $PYTHON_EXE layout/render.py GDS PNG
# KLayout's Python module draws the GDS with the kit's layer colours. The
# pictures are made in Python because Magic runs without a display here and
# KLayout has no Tcl interface.

import os
import sys

import klayout.db as db
import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: render.py GDS PNG")
gds, png = sys.argv[1], sys.argv[2]
if not os.path.isfile(gds):
    sys.exit(f"render.py: {gds} does not exist")

layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(png, 640, 560)
if not os.path.isfile(png) or os.path.getsize(png) == 0:
    sys.exit(f"render.py: {png} was not written")
