# Renders the feedback core's GDS to a PNG, for example:
#   klayout -zz -r doc/fbcore_layout.py -rd gds=build/layout/fbcore.gds -rd png=doc/fbcore_layout.png
import os

import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
view.save_image(png, 640, round(640 * box.height() / box.width()))
