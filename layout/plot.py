# Renders a block's GDS to a PNG with the kit's layer colours; run by
# klayout -zz -r layout/plot.py -rd gds=GDS -rd png=PNG
import os

import pya

lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821 (gds and png come from -rd)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, 900, 700)  # noqa: F821
