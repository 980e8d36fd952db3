# ----------------------------------------------------------------------
# plot_cell.py  PNG of a cell's GDS with the kit's layer colours
# ----------------------------------------------------------------------
# Usage: $PYTHON_EXE scripts/plot_cell.py CELL.gds CELL.png

import os
import sys

import klayout.lay as lay

# ---- Render -----------------------------------------------------------

gds, png = sys.argv[1], sys.argv[2]
props = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(props)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.save_image(png, 1000, 560)
