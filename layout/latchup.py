"""Substrate ties against latch-up, part by part: klayout -zz -r layout/latchup.py -rd gds="A.gds B.gds"

The kit's rule LU.b keeps every part of an N+ active outside an n-well within 20 um of a substrate
tie. The kit's DRC deck judges a whole active shape at once (one that reaches near a tie passes,
however far its other end lies), so a tall device can pass it with its far end out of reach. This
script finds the parts themselves: N+ active in the p-well less everything within 20 um of a
contacted P+ active in the p-well. Reach is the tie grown by a 64-sided polygon whose corners lie on
the 20 um circle (rounded to the grid), so between its corners it falls short of 20 um by at most
0.12 %.

Layers as the kit's deck derives them: the p-well is the cell less NWell and PWell:block, an N+
active is Activ outside pSD and nSD:block. Prints a line for each cell and each part out of reach,
and exits 1 when a part is out of reach or a file cannot be read.
"""

import math
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import LAYERS  # noqa: E402

REACH = 20.0  # um, LU.b
SIDES = 64
# the two blocking layers, which no block script draws
NSD_BLOCK, PWELL_BLOCK = (7, 21), (46, 21)


def region(layout, cell, layer):
    return pya.Region(cell.begin_shapes_rec(layout.layer(*layer)))


def out_of_reach(path):
    """(N+ active shapes in the p-well, substrate ties, the parts of those actives out of reach)."""
    layout = pya.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells")
    cell = tops[0]
    activ, cont, psd, nwell = (region(layout, cell, LAYERS[name]) for name in ("activ", "cont", "psd", "nwell"))
    nsd_block, pwell_block = region(layout, cell, NSD_BLOCK), region(layout, cell, PWELL_BLOCK)
    pwell = pya.Region(cell.bbox()) - nwell - pwell_block
    nactive = ((activ - psd - nsd_block) & pwell).merged()
    ties = ((activ & psd) & pwell).merged().interacting(cont)
    dbu = layout.dbu
    disc = pya.Polygon([pya.Point(round(REACH / dbu * math.cos(2 * math.pi * k / SIDES)),
                                  round(REACH / dbu * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)])
    reach = pya.Region()
    for tie in ties.each():
        reach.insert(tie.minkowski_sum(disc, False))
    return nactive.count(), ties.count(), list((nactive - reach.merged()).each()), dbu


def main(paths):
    status = 0
    for path in paths:
        try:
            actives, ties, parts, dbu = out_of_reach(path)
        except Exception as error:  # an unread file is a failure, never a pass
            print(f"latchup: {path}: cannot be read: {error}")
            status = 1
            continue
        print(f"latchup: {path}: N+ actives in the p-well {actives}, substrate ties {ties}, "
              f"parts more than {REACH:g} um from a tie {len(parts)}")
        for part in parts:
            box = part.bbox()
            print(f"  out of reach: ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to "
                  f"({box.right * dbu:.3f}, {box.top * dbu:.3f}), {part.area() * dbu * dbu:.3f} um2")
        status |= bool(parts)
    return status


paths = globals().get("gds", "").split()
if not paths:
    print("latchup: no GDS given (-rd gds=\"A.gds B.gds\")")
    sys.exit(1)
sys.exit(main(paths))
