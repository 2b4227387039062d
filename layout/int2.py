"""Draws int2 on the kit's KLayout device cells: klayout -zz -r layout/int2.py"""

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (Cap, Channel, Sheet, bring_down, cmfb, join, landing, new_layout, row, riser, tap_strip, tie, write)  # noqa: E402

UNIT = 9.13       # 0.125 pF
DUMMY = 4.86
COLUMN_GAP = 5.0
ROW_GAP = 2.0


# ota2's common-mode feedback, drawn as ota1's at ota2's sizes. The outputs take the ends of the
# switched group, each between its own plate and a quiet net, and come down at the two ends, because
# their risers run the cell's whole height. Cr is 15 fF here, so every femtofarad on a refresh plate
# counts three times what it does in ota1, and its risers keep 1.5 um clear of each other: at 0.35 um
# a 48 um dn riser of int2 ran beside xp's and put 8 fF from the DAC plate on one summing node alone.
CMFB = {
    "ref_n": (1.0, 2.0), "ref_p": (5.0, 4.0),
    "bottom": ["vss", "outp", "rop", "rcp", "ctl", "rcn", "ron", "outn", "ref", "vocm"],
    "middle": (["p1", "p2", "vbn"], ["vdd", "outp", "rop", "rcp", "ctl", "rcn", "ron", "outn", "ref", "vocm"]),
    "upper": (["p1_b", "p2_b", "ref"], ["outp", "rop", "rcp", "ctl", "rcn", "ron", "outn"]),
    "caps": (4.47, 3.16), "plate_via": 0.5,
    "ports": ["outp", "vss", "p1", "p2", "p1_b", "p2_b", "vdd", "vbn", "vocm", "ctl", "outn"],
    "clear": 1.5,
}
SPREAD = 1.5      # risers' clearance in int2 as in its CMFB


def array(sheet, x, y):
    """Cs2, Cd2 and Ci2 in two rows of seven units, n p | S D S | p n, inside a ring of dummies; returns
    {(net, x): y} of the points where each net comes down on M4."""
    widths = [DUMMY] + [UNIT] * 7 + [DUMMY]
    heights = [DUMMY, UNIT, UNIT, DUMMY]
    xs = [x + sum(widths[:n]) + COLUMN_GAP * n for n in range(9)]
    ys = [y + sum(heights[:n]) + ROW_GAP * n for n in range(4)]
    caps = {(c, r): Cap(sheet, widths[c], heights[r], xs[c], ys[r]) for c in range(9) for r in range(4)}
    gaps = [xs[n] + widths[n] + COLUMN_GAP / 2 for n in range(8)]
    spines = ["xp", "xn", "tn", "tp", "tn", "tp", "xn", "xp"]

    # Ci2 in the outer columns, one shared bottom plate a column, its top plates to the spine outside
    columns = {1: ("outn", 0), 2: ("outp", 1), 6: ("outp", 6), 7: ("outn", 7)}
    # The three middle columns hold Cs2 on their diagonals, so each side's centroid is the array's
    # centre. Cd2 is one unit a side and takes the middle column, P below N.
    units = {(3, 1): ("bsn", 2), (3, 2): ("bsp", 3), (4, 1): ("dp", 3), (4, 2): ("dn", 4),
             (5, 1): ("bsp", 5), (5, 2): ("bsn", 4)}

    low = ys[0] - 3.6
    down = {}
    reach = {n: ys[0] for n in range(8)}
    for c in range(1, 8):
        for r in (1, 2):
            gap = columns[c][1] if c in columns else units[c, r][1]
            cap = caps[c, r]
            sheet.rect("tm1", min(cap.cx, gaps[gap]), cap.cy - 0.82, max(cap.cx, gaps[gap]), cap.cy + 0.82)
            reach[gap] = max(reach[gap], cap.cy)
    for n, gap in enumerate(gaps):
        sheet.rect("tm1", gap - 0.82, low - 0.82, gap + 0.82, reach[n] + 0.82)
        landing(sheet, gap, low)
        down[spines[n], gap] = low

    for c, (plate, _) in columns.items():
        sheet.rect("m5", xs[c] - 0.6, ys[1] - 0.6, xs[c] + UNIT + 0.6, ys[2] + UNIT + 0.6)
        down[plate, caps[c, 1].cx] = caps[c, 1].bottom_via(caps[c, 1].cx)[1]
    # the upper unit's riser passes under the lower unit's plate, 2.5 um to the other side of the middle
    for (c, r), (plate, _) in units.items():
        cap = caps[c, r]
        at = cap.cx - 2.5 if r == 1 else cap.cx + 2.5
        down[plate, at] = cap.bottom_via(at)[1]

    # dummies: both plates on a ring of M5 that is tied to vss
    band = 2.0
    left, right = xs[0] - 0.6 - band, xs[8] + DUMMY + 0.6 + band
    bottom, top = ys[0] - 0.6 - band, ys[3] + DUMMY + 0.6 + band
    sheet.rect("m5", left, bottom, right, ys[0] + DUMMY + 0.6)
    sheet.rect("m5", left, ys[3] - 0.6, right, top)
    sheet.rect("m5", left, bottom, xs[0] + DUMMY + 0.6, top)
    sheet.rect("m5", xs[8] - 0.6, bottom, right, top)
    for (c, r), cap in caps.items():
        if 0 < c < 8 and 0 < r < 3:
            continue
        if r == 0:
            ex, ey = cap.cx, ys[0] - 1.6
        elif r == 3:
            ex, ey = cap.cx, cap.y1 + 1.6
        else:
            ex, ey = (xs[0] - 1.6 if c == 0 else cap.x1 + 1.6), cap.cy
        sheet.rect("tm1", min(cap.cx, ex) - 0.82, min(cap.cy, ey) - 0.82, max(cap.cx, ex) + 0.82, max(cap.cy, ey) + 0.82)
        sheet.cut("m5", ex, ey)
    ring = caps[0, 0].cx
    sheet.cut("m4", ring, bottom + 0.3)
    down["vss", ring] = bottom + 0.3
    return down


def int2(layout, feedback):
    sheet = Sheet(layout, "int2")

    # Rows, from the bottom: sc2's NMOS switches, the OTA's tail and input pair, its loads with sc2's PMOS
    # switches. Each summing node's track lies between its own top plate's and vref's.
    bottom = Channel(sheet, 0.5, [], ["tn", "xp", "vref", "xn", "tp", "vss", "dn", "bsn", "bsp", "dp", "vbn", "outn", "vocm",
                                      "outp", "inn", "ctl", "inp", "vdd", "p1", "p1_b", "p2", "p2_b"])
    y_b = bottom.top + 1.6
    # mirrored about the middle, the N side left and the P side right
    switches = row(sheet, "nmos", 0.6, y_b, [
        (2.0, 0.13, 1, "xp", "cal", "vref"),
        (2.0, 0.13, 1, "tn", "p2", "xp"),
        (2.0, 0.13, 1, "tn", "p1", "vref"),
        (2.0, 0.13, 1, "dn", "dac_n", "vref"),
        (1.0, 0.13, 1, "dn", "dac_p", "vss"),
        (1.0, 0.13, 1, "bsn", "p1d", "inn"),
        (1.0, 0.13, 1, "bsp", "p2d", "bsn"),
        (1.0, 0.13, 1, "dp", "p1d", "dn"),
        (1.0, 0.13, 1, "outp", "cal", "outn"),
        (1.0, 0.13, 1, "bsp", "p1d", "inp"),
        (1.0, 0.13, 1, "dp", "dac_n", "vss"),
        (2.0, 0.13, 1, "dp", "dac_p", "vref"),
        (2.0, 0.13, 1, "tp", "p1", "vref"),
        (2.0, 0.13, 1, "tp", "p2", "xn"),
        (2.0, 0.13, 1, "xn", "cal", "vref"),
    ])
    y_tap_b = tap_strip(sheet, "p", 0.3, switches[-1].right + 0.45, y_b)

    lower = Channel(sheet, y_b + 2.0 + 1.2, ["dac_p", "p2", "cal", "p1", "dac_n", "p1d", "p2d"],
                    ["vss", "amp_outn", "mid1", "tail", "mid2", "amp_outp"])
    y_a = lower.top + 1.6
    # The lower input devices, which set the pair's offset, are split in halves laid out A B B A. The
    # upper devices stay single 8 um fingers, one each side of them: drawn as 4 um halves they cost
    # 2 dB of gain in the kit's model, as ota1's narrow fingers did.
    side_a, side_b = ("mid1", "xp"), ("mid2", "xn")
    halves = (side_a, side_b, side_b, side_a)
    core = row(sheet, "nmos", 0.6, y_a, [(2.0, 2.0, 1, "tail", "vbn", "vss"), (8.0, 0.5, 1, "amp_outn", "xp", "mid1")]
               + [(1.0, 1.0, 1, mid, gate, "tail") for mid, gate in halves]
               + [(8.0, 0.5, 1, "amp_outp", "xn", "mid2")])
    y_tap_a = tap_strip(sheet, "p", 0.3, core[-1].right + 0.45, y_a)

    middle = Channel(sheet, y_a + 8.0 + 1.2, ["xp", "vbn", "xn"],
                     ["amp_outn", "outn", "vdd", "outp", "amp_outp", "inn", "bsn", "bsp", "inp"])
    y_p = middle.top + 1.6
    loads = row(sheet, "pmos", 0.9, y_p, [
        (4.0, 4.0, 1, "amp_outn", "ctl", "vdd"),
        (4.0, 4.0, 1, "amp_outp", "ctl", "vdd"),
        (2.0, 0.13, 1, "outp", "cal_b", "outn"),
        (2.0, 0.13, 1, "bsn", "p1d_b", "inn"),
        (2.0, 0.13, 1, "bsp", "p2d_b", "bsn"),
        (2.0, 0.13, 1, "bsp", "p1d_b", "inp"),
    ])
    sheet.rect("nwell", 0.0, y_p - 1.0, loads[-1].right + 0.9, y_p + 4.0 + 0.31)
    y_tap_p = tap_strip(sheet, "n", 0.3, loads[-1].right + 0.6, y_p)
    # The top channel runs above the CMFB cell, which is taller than the rows, so that the array's
    # tracks pass over it. vss shields the array's nets from the clocks below, and each summing
    # node lies beside its own top plate and away from its Ci2 output, whose track is longer on one
    # side than on the other.
    cell, taps = feedback
    box = cell.bbox()
    y_cmfb = bottom.top + 1.0
    upper = Channel(sheet, max(y_p + 4.0 + 1.2, y_cmfb + box.top / 1000 + 1.0), ["p1d_b", "p2d_b", "cal_b", "ctl"],
                    ["vss", "xp", "tn", "outn", "dn", "bsn", "bsp", "dp", "outp", "tp", "xn"])
    channels = (bottom, lower, middle, upper)

    for devices, below, above in ((switches, bottom, lower), (core, lower, middle), (loads, middle, upper)):
        for device in devices:
            device.wire(below, above)
    tie(sheet, bottom, "vss", switches[0].right + 0.375, y_tap_b)
    tie(sheet, lower, "vss", core[0].right + 0.375, y_tap_a)
    tie(sheet, middle, "vdd", loads[0].right + 0.375, y_tap_p)

    # the CMFB right of the rows, its ports down on the bottom channel
    down = {}
    x = max(device.right for device in switches + core + loads) + 3.0
    sheet.place(cell, x, y_cmfb)
    for port, px in taps.items():
        down[port, x + px] = (bottom, y_cmfb)
    # its ports come down at its right edge, clocks among them, so the risers keep 3 um from that side
    sheet.m4.append((x, y_cmfb, x + box.right / 1000 + 2.65, y_cmfb + box.top / 1000))

    # the array above the top channel
    base = upper.top + 6.0
    found = array(sheet, 2.6, base + 3.6)
    down.update({key: (upper, y) for key, y in found.items()})
    for (net, px), (channel, py) in down.items():
        ys = channel.tap(net, px)
        sheet.vertical("m4", px, min(ys + [py]), max(ys + [py]))

    join(sheet, channels, ["xp", "xn", "tp", "tn", "dp", "dn", "bsp", "bsn", "outp", "outn", "inp", "inn", "vss", "vdd",
                           "ctl", "vbn", "amp_outn", "amp_outp", "p1", "p2"], SPREAD)

    names = {"inp", "inn", "outp", "outn", "amp_outp", "amp_outn", "xp", "xn", "bsp", "bsn", "ctl", "vref", "vocm", "vbn",
             "p1", "p1_b", "p1d", "p1d_b", "p2", "p2_b", "p2d", "p2d_b", "dac_p", "dac_n", "cal", "cal_b", "vdd", "vss"}
    for channel in channels:
        channel.finish(names)
    assert not names, names
    return sheet


def main():
    layout = new_layout()
    feedback, taps = cmfb(layout, "ota2_cmfb", CMFB)
    int2(layout, (feedback.cell, taps))
    write(layout, "int2")


main()
