# Picture of the drawn core with the kit's layer colours
import os

import pya

view = pya.LayoutView()
view.load_layout("build/layout/sram_core.gds", False)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image("doc/layout.png", 560, 900)
print("doc/layout.png", os.path.getsize("doc/layout.png"), "bytes")
