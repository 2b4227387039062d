"""Renders each drawn cell of build/gds to doc/CELL.png with the kit's layer colours: klayout -zz -r layout/picture.py"""

import os

import pya

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")

# the blocks 900 pixels along their longer side, the assembly 1600 pixels wide
for name in ("int1", "int2", "bias", "cmp", "clkgen", "dsm"):
    view = pya.LayoutView()
    view.load_layout(os.path.join(ROOT, "build", "gds", f"{name}.gds"), True)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    scale = 1600 / box.width() if name == "dsm" else 900 / max(box.width(), box.height())
    view.save_image(os.path.join(ROOT, "doc", f"{name}.png"), int(box.width() * scale) + 40, int(box.height() * scale) + 40)
