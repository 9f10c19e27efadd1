# Renders doc/csa_layout.png, a generated picture of the built core (make layout-png).
# klayout -zz -r layout/csa_layout_png.py -rd gds=build/layout/csa_core.gds -rd png=doc/csa_layout.png
import os

import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 1400, 540)
