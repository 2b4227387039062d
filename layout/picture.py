"""Renders build/gds/int1.gds to doc/int1.png with the kit's layer colours: klayout -zz -r layout/picture.py"""

import os

import pya

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")

view = pya.LayoutView()
view.load_layout(os.path.join(ROOT, "build", "gds", "int1.gds"), True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(os.path.join(ROOT, "doc", "int1.png"), 900, 1000)
