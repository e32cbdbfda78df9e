"""Render a GDS file to a PNG with the sky130A colours: klayout -zz -r layout/render.py -rd gds=IN.gds -rd png=OUT.png"""
import os

import pya

width = int(globals().get("width", 800))

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
box = view.active_cellview().cell.dbbox().enlarged(3.0, 3.0)
height = max(1, round(width * box.height() / box.width()))
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
