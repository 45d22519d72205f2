# This script generates doc/wimshunt_core_layout.png from build/layout/wimshunt_core.gds.
# It runs in KLayout: klayout -zz -r layout/render.py -rd gds=... -rd png=...
import os

import pya

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(LAYERS)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
# the kit's colours, with drawing layers only, and the metals shown
SHOWN = {(1, 0), (5, 0), (31, 0), (128, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0)}
it = view.begin_layers()
while not it.at_end():
    props = it.current()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
    view.set_layer_properties(it, props)
    it.next()
view.zoom_fit()
# tall and narrow, as the core is
view.save_image_with_options(png, 600, 1400, 2, 2, 0, pya.DBox(), False)
