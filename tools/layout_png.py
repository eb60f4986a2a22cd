"""PNG of a drawn cell for the documents: $PYTHON_EXE tools/layout_png.py CELL.gds OUT.png"""

import os
import sys

import klayout.lay as lay

SIZE = 900

view = lay.LayoutView()
view.load_layout(sys.argv[1], True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(sys.argv[2], SIZE, SIZE)
