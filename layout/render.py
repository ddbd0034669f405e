# Core layout picture

import os
import pya

view = pya.LayoutView()
view.load_layout(os.environ.get("CORE_GDS", "build/gds/core.gds"), "sg13g2")
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()

# Size the picture to the layout's outline, 900 pixels high
outline = view.active_cellview().cell.dbbox()
height = 900
width = int(height * outline.width() / outline.height()) + 40
view.save_image(os.environ.get("CORE_PNG", "doc/core.png"), width, height)
print("render: wrote", os.environ.get("CORE_PNG", "doc/core.png"))
