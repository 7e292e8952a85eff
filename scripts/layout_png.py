# Generated-file writer: renders a drawn cell from build/gds to the small PNG
# committed in doc/. Run as: klayout -zz -r scripts/layout_png.py -rd gds=IN -rd png=OUT
import os

import pya

LAYER_PROPERTIES = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.save_image(png, 900, 600)
