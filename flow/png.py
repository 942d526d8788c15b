# Picture of the routed sequencer with the kit's layer colours
import os

import pya

gds = os.environ.get("FLOW_GDS", "build/flow/orfs/results/ihp-sg13g2/sram_seq/base/6_final.gds")
image = "doc/sequencer_layout.png"

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(os.path.join(os.environ["FLOW_HOME"], "platforms", "ihp-sg13g2", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(image, 560, 560)
print(image, os.path.getsize(image), "bytes")
