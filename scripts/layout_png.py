# ------------------------------------------------------------------------------
# layout_png.py   layout picture for the datasheet, with KLayout
# ------------------------------------------------------------------------------

# usage: layout_png.py CELL.gds OUT.png
import sys

import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: layout_png.py CELL.gds OUT.png")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(sys.argv[1], True)
view.max_hier()
view.zoom_fit()
view.save_image(sys.argv[2], 600, 900)
