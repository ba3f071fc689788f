# ------------------------------------------------------------------------------
# ctia_core_plot.py
# Datasheet picture of the drawn core
# ------------------------------------------------------------------------------

import os

import pya

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout("build/gds/ctia_core.gds", 0)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.zoom_fit()
os.makedirs("doc/plots", exist_ok=True)
view.save_image("doc/plots/ctia_core_layout.png", 1100, 560)
