# Usage: klayout -zz -r layout/png.py -rd gds=GDS -rd png=PNG
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
box = view.active_cellview().layout().top_cell().dbbox()
view.save_image(png, 1000, int(1000 * box.height() / box.width()) + 20)
