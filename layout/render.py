"""Draw build/gds/nutrec_vco.gds into doc/nutrec_vco_layout.png with the kit's layer colours.

Run as: klayout -zz -n sg13g2 -r layout/render.py -rd gds=build/gds/nutrec_vco.gds -rd png=doc/nutrec_vco_layout.png
with KLAYOUT_PATH pointing at the kit's klayout folder. The picture is generated, not drawn by hand.
"""

import os

import pya

view = pya.LayoutView()
view.load_layout(gds)  # noqa: F821 (set by -rd)
properties = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, int(globals().get("width", 1200)), int(globals().get("height", 700)))  # noqa: F821
