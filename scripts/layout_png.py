"""Picture of a GDS cell in the kit's KLayout colours. Runs under KLayout's Python ($PYTHON_EXE).

usage: $PYTHON_EXE scripts/layout_png.py build/layout/hf_slice4.gds build/layout/hf_slice4.png [WIDTH]
"""

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 2400

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
box = view.active_cellview().cell.dbbox().enlarged(2, 2)
view.zoom_box(box)
height = max(1, int(width * box.height() / box.width()))
view.save_image(png, width, height)
