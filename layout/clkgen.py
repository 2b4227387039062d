"""Draws the clock generator on the kit's standard and device cells: klayout -zz -r layout/clkgen.py"""

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import RAIL, Cap, Channel, Sheet, kit_cells, kit_row, new_layout, resistor, riser, tie, write  # noqa: E402

PHASES = ["p1", "p1_b", "p1d", "p1d_b", "p2", "p2_b", "p2d", "p2d_b", "strobe", "dac_p", "dac_n"]

INV, NAND, NOR = "sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1"

# The phase drivers open the row, at the edge where the phases leave, and the delay line's inverters
# close it, next to their resistors and capacitors, so that the slow RC nodes stay short.
CELLS = [
    (INV, {"A": "p1_b", "Y": "p1"}),
    (INV, {"A": "p1_b", "Y": "strobe"}),
    (NAND, {"A": "late", "B": "clk", "Y": "p1_b"}),
    (INV, {"A": "p1d_b", "Y": "p1d"}),
    (NAND, {"A": "late", "B": "early", "Y": "p1d_b"}),
    (INV, {"A": "p2", "Y": "p2_b"}),
    (NOR, {"A": "clk", "B": "late", "Y": "p2"}),
    (INV, {"A": "p2d", "Y": "p2d_b"}),
    (NOR, {"A": "early", "B": "late", "Y": "p2d"}),
    (NOR, {"A": "p2d_b", "B": "q_b", "Y": "dac_p"}),
    (NOR, {"A": "p2d_b", "B": "q", "Y": "dac_n"}),
    (INV, {"A": "q", "Y": "q_b"}),
    (INV, {"A": "clk", "Y": "clock_b"}),
    (INV, {"A": "late_b", "Y": "late"}),
    (INV, {"A": "early_rc", "Y": "early"}),
    (INV, {"A": "late_rc", "Y": "late_b"}),
]

# The RC nodes lie beside the rails' tracks, away from every edge. The phases that fall at the end of p1
# come first, then those that rise there, so that few neighbours swing against each other.
TRACKS = ["early_rc", "vss", "late_rc", "vdd", "clk", "clock_b", "early", "late_b", "late", "q", "q_b",
          "p1", "p1d", "strobe", "p2_b", "p2d_b", "p1_b", "p1d_b", "p2", "p2d", "dac_p", "dac_n"]


def clkgen(layout, cells):
    sheet = Sheet(layout, "clkgen")

    # one row of kit cells with the channel above it
    y_row = 0.5
    channel = Channel(sheet, y_row + RAIL + 1.0, TRACKS, [])
    x_row = 2.0
    end = kit_row(sheet, cells, x_row, y_row, CELLS, channel)
    tie(sheet, channel, "vss", x_row - 1.2, y_row, "lower")
    tie(sheet, channel, "vdd", x_row - 0.6, y_row + RAIL, "lower")

    # RC delays beside the row: both resistors lie within its height, the capacitors stand over the channel
    x_res = end + 2.0
    ends = {}
    for y, l, left, right in ((y_row + 0.8, 32.0, "early_rc", "clock_b"), (y_row + 2.5, 80.0, "late_rc", "early")):
        ends[left], ends[right] = resistor(sheet, 0.5, l, x_res, y)
    # The short resistor's left head steps out on M1, so that its drop clears the long one's head.
    x, y = ends["early_rc"]
    sheet.rect("m1", x - 0.75, y - 0.15, x + 0.15, y + 0.15)
    ends["early_rc"] = (x - 0.6, y)
    for net, (x, y) in ends.items():
        sheet.cut("m1", x, y)
        sheet.vertical("m2", x, y, channel.land(net, x, "lower"))

    x_cap = x_res
    for w, top in ((5.8, "early_rc"), (10.0, "late_rc")):
        cap = Cap(sheet, w, w, x_cap, channel.top + 4.0)
        x, y = cap.top_down(2.0)
        riser(sheet, x, top, [channel], [y])
        x, y = cap.bottom_via(cap.x0 + 0.6)
        riser(sheet, x, "vss", [channel], [y])
        x_cap = cap.x1 + 3.0

    # Every port leaves at the left edge on its own track, the phases next to their drivers.
    for net in PHASES + ["clk", "q"]:
        channel.reach[net, channel.halves["lower"][net]].append(0.3)
    names = set(PHASES + ["clk", "q", "vdd", "vss"])
    channel.finish(names)
    assert not names, names
    return sheet


def main():
    layout = new_layout()
    clkgen(layout, kit_cells(layout, os.environ["PDK_ROOT"], [INV, NAND, NOR]))
    write(layout, "clkgen")


main()
