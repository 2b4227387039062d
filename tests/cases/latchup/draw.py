"""Draws the known cases of layout/latchup.py into a folder: klayout -zz -r tests/cases/latchup/draw.py -rd out=DIR

Both files hold a 0.3 um by 40 um N+ active standing on a contacted substrate tie whose top edge is
0.5 um below it, a P+ island with no contact beside its top end, and a 40 um N+ active in an n-well.
far.gds has nothing more, so the active is out of reach of a tie from 19.5 um up (20 um above the
tie's top edge at -0.5 um): one part, (0, 19.5) to (0.3, 40), 6.15 um2. The island is no tie and the
active in the n-well is no N+ active in the p-well, so neither changes that. near.gds has a second
contacted tie beside the active's middle, 0.35 um to its right from 19.85 to 20.15 um, which brings
every part within reach: either end is 19.85 um above or below it and 0.35 um aside, 19.853 um away.
"""

import os

import pya


def rect(cell, layout, layer, x0, y0, x1, y1, datatype=0):
    cell.shapes(layout.layer(layer, datatype)).insert(pya.DBox(x0, y0, x1, y1))


def tie(cell, layout, x0, y0):
    """A contacted 1.0 by 0.3 um P+ active with its pSD."""
    rect(cell, layout, 14, x0 - 0.03, y0 - 0.03, x0 + 1.03, y0 + 0.33)
    rect(cell, layout, 1, x0, y0, x0 + 1.0, y0 + 0.3)
    rect(cell, layout, 6, x0 + 0.42, y0 + 0.07, x0 + 0.58, y0 + 0.23)


def case(path, near):
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    rect(cell, layout, 1, 0.0, 0.0, 0.3, 40.0)          # N+ active
    tie(cell, layout, -0.35, -0.8)                        # substrate tie under it
    rect(cell, layout, 14, 0.97, 37.97, 1.33, 40.03)      # P+ island, no contact
    rect(cell, layout, 1, 1.0, 38.0, 1.3, 40.0)
    rect(cell, layout, 31, 49.0, -1.0, 51.3, 41.0)        # an n-well with an N+ active
    rect(cell, layout, 1, 50.0, 0.0, 50.3, 40.0)
    if near:
        tie(cell, layout, 0.65, 19.85)
    layout.write(path)


case(os.path.join(out, "far.gds"), near=False)  # noqa: F821 (out comes from -rd)
case(os.path.join(out, "near.gds"), near=True)  # noqa: F821
