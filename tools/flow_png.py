"""PNG of the routed calibration logic for the documents: $PYTHON_EXE tools/flow_png.py 6_final.gds OUT.png"""

import os
import sys

import klayout.lay as lay

SIZE = 600

# routing layers and their vias, as GDS layer and datatype
SHOWN = {(68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (71, 44),
         (72, 20), (235, 4)}

view = lay.LayoutView()
view.load_layout(sys.argv[1], True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

layers = view.begin_layers()
while not layers.at_end():
    properties = layers.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
    view.set_layer_properties(layers, properties)
    layers.next()

view.zoom_fit()
view.save_image(sys.argv[2], SIZE, SIZE)
