"""Draws int1 and bootsw on the kit's KLayout device cells: klayout -zz -r layout/int1.py"""

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (Cap, Channel, Sheet, bring_down, cmfb, join, landing, new_layout, row, riser, tap_strip, tie, write)  # noqa: E402


def bootsw(layout):
    """The bootstrapped switch. Its ports come down on M4 to its lower edge: returns the sheet and {port: x}."""
    sheet = Sheet(layout, "bootsw")
    y_n = 4.2
    nrow = row(sheet, "nmos", 0.6, y_n, [
        (2.0, 0.13, 1, "in", "gate", "out"),
        (1.0, 0.13, 1, "bottom", "gate", "in"),
        (1.0, 0.13, 1, "bottom", "p1d_b", "vss"),
        (1.0, 0.13, 1, "gate", "vdd", "cascode"),
        (1.0, 0.13, 1, "cascode", "p1d_b", "vss"),
    ])
    width = nrow[-1].right + 0.6
    bottom = Channel(sheet, 0.5, [], ["vss", "in", "out", "bottom", "gate", "cascode"])
    y_tap = tap_strip(sheet, "p", 0.3, width - 0.3, y_n)

    middle_y = y_n + 2.0 + 1.2
    middle = Channel(sheet, middle_y, ["gate", "p1d_b", "vdd"], ["mid", "vdd", "top", "gate"])
    y_p = middle.top + 1.6
    charge = row(sheet, "pmos", 0.9, y_p, [(1.0, 0.13, 1, "mid", "p1d", "vdd")])
    boosted = row(sheet, "pmos", charge[0].right + 3.6, y_p, [
        (1.0, 0.13, 1, "mid", "gate", "top"),
        (2.0, 0.13, 1, "gate", "p1d_b", "top"),
    ])
    prow = charge + boosted
    upper = Channel(sheet, y_p + 2.0 + 1.2, ["p1d", "gate", "p1d_b"], [])

    # wells: one on vdd for the recharge device, one on the boosted node
    wells = [(charge[0].x - 0.6, charge[0].right + 0.45), (boosted[0].x - 0.6, boosted[-1].right + 0.45)]
    for x0, x1 in wells:
        sheet.rect("nwell", x0 - 0.31, y_p - 1.0, x1 + 0.31, y_p + 2.0 + 0.31)
        y_ntap = tap_strip(sheet, "n", x0, x1, y_p)

    for device in nrow:
        device.wire(bottom, middle)
    for device in prow:
        device.wire(middle, upper)
    tie(sheet, bottom, "vss", (nrow[0].right + nrow[1].x) / 2, y_tap)
    tie(sheet, middle, "vdd", wells[0][0] + 0.3, y_ntap)
    tie(sheet, middle, "top", wells[1][0] + 0.3, y_ntap)

    # capacitors: the divider on the left, the boost capacitor on the right, bottom plates joined
    y_cap = upper.top + 3.0
    divider = Cap(sheet, 5.5, 5.5, 0.8, y_cap)
    boost = Cap(sheet, 11.5, 11.5, divider.x1 + 2.4, y_cap)
    sheet.rect("m5", divider.x1, y_cap - 0.6, boost.x0, y_cap + 5.5 + 0.6)
    x_gate, y_gate = divider.top_down(2.0)
    x_top, y_top = boost.top_down(2.0)
    x_bottom, y_bottom = boost.bottom_via(boost.x0 + 1.0)

    # risers
    riser(sheet, x_gate, "gate", [bottom, middle, upper], [y_gate])
    riser(sheet, x_top, "top", [middle], [y_top])
    riser(sheet, x_bottom, "bottom", [bottom], [y_bottom])

    ports = bring_down(sheet, max(width, boost.x1 + 0.6) + 0.5, ["vss", "in", "out", "vdd", "p1d_b", "p1d"],
                       (bottom, middle, upper))
    names = {"in", "out", "p1d", "p1d_b", "vdd", "vss", "gate", "top", "bottom", "mid", "cascode"}
    for channel in (bottom, middle, upper):
        channel.finish(names)
    return sheet, ports


UNIT = 12.91      # 0.25 pF
DUMMY = 4.86      # a width whose TM1 plate sits well inside its MIM
COLUMN_GAP = 5.0
ROW_GAP = 2.0


# ota1's common-mode feedback: a 2 um by 2 um reference current sink and an 8 um by 4 um diode
CMFB = {
    "ref_n": (2.0, 2.0), "ref_p": (8.0, 4.0),
    "bottom": ["vss", "ref", "vocm", "outp", "rop", "rcp", "ctl", "rcn", "ron", "outn"],
    "middle": (["vbn", "p1", "p2"], ["vdd", "ref", "vocm", "outp", "rop", "rcp", "ctl", "rcn", "ron", "outn"]),
    "upper": (["ref", "p1_b", "p2_b"], ["ctl", "outp", "rop", "rcp", "rcn", "ron", "outn"]),
    "caps": (8.16, 5.77), "plate_via": 0.6,
    "ports": ["vss", "vbn", "p1", "p2", "vocm", "outp", "outn", "ctl", "vdd", "p1_b", "p2_b"],
    "clear": 0.35,
}


def array(sheet, x, y):
    """Cs1 and Ci1 as columns n p S p n of four units inside a ring of dummies; returns {(net, x): y} of the
    points where each net comes down on M4."""
    widths = [DUMMY] + [UNIT] * 5 + [DUMMY]
    heights = [DUMMY] + [UNIT] * 4 + [DUMMY]
    xs = [x + sum(widths[:n]) + COLUMN_GAP * n for n in range(7)]
    ys = [y + sum(heights[:n]) + ROW_GAP * n for n in range(6)]
    caps = {(c, r): Cap(sheet, widths[c], heights[r], xs[c], ys[r]) for c in range(7) for r in range(6)}
    gaps = [xs[n] + widths[n] + COLUMN_GAP / 2 for n in range(6)]
    kinds = {1: "n", 2: "p", 4: "p", 5: "n"}
    plates = {"n": ("xp", "outn"), "p": ("xn", "outp"), "Sp": ("tp", "bp"), "Sn": ("tn", "bn")}
    # each unit's top plate reaches its spine, the TM1 wire in the gap on one side of its column
    spines = {"n": {1: 0, 5: 5}, "p": {2: 1, 4: 4}, "Sp": {3: 2}, "Sn": {3: 3}}
    low = ys[0] - 3.6
    down = {}
    for c in range(1, 6):
        for r in range(1, 5):
            kind = kinds.get(c) or ("Sp" if r in (1, 4) else "Sn")
            cap, gap = caps[c, r], gaps[spines[kind][c]]
            sheet.rect("tm1", min(cap.cx, gap), cap.cy - 0.82, max(cap.cx, gap), cap.cy + 0.82)
    for n, gap in enumerate(gaps):
        net = ["xp", "xn", "tp", "tn", "xn", "xp"][n]
        sheet.rect("tm1", gap - 0.82, low - 0.82, gap + 0.82, caps[1, 4].cy + 0.82)
        landing(sheet, gap, low)
        down[net, gap] = low

    # bottom plates: a Ci column is one M5 plate; the S column has Sp at both ends and Sn between
    for c, kind in kinds.items():
        sheet.rect("m5", xs[c] - 0.6, ys[1] - 0.6, xs[c] + UNIT + 0.6, ys[4] + UNIT + 0.6)
        down[plates[kind][1], caps[c, 1].cx] = caps[c, 1].bottom_via(caps[c, 1].cx)[1]
    sheet.rect("m5", xs[3] - 0.6, ys[2] - 0.6, xs[3] + UNIT + 0.6, ys[3] + UNIT + 0.6)
    bp, bn = caps[3, 1].cx - 3.0, caps[3, 1].cx + 3.0
    caps[3, 1].bottom_via(bp)
    down["bp", bp] = caps[3, 4].bottom_via(bp)[1]
    down["bn", bn] = caps[3, 2].bottom_via(bn)[1]

    # dummies: both plates on a ring of M5 that is tied to vss
    band = 2.0
    left, right = xs[0] - 0.6 - band, xs[6] + DUMMY + 0.6 + band
    bottom, top = ys[0] - 0.6 - band, ys[5] + DUMMY + 0.6 + band
    sheet.rect("m5", left, bottom, right, ys[0] + DUMMY + 0.6)
    sheet.rect("m5", left, ys[5] - 0.6, right, top)
    sheet.rect("m5", left, bottom, xs[0] + DUMMY + 0.6, top)
    sheet.rect("m5", xs[6] - 0.6, bottom, right, top)
    for (c, r), cap in caps.items():
        if 0 < c < 6 and 0 < r < 5:
            continue
        if r == 0:
            ex, ey = cap.cx, ys[0] - 1.6
        elif r == 5:
            ex, ey = cap.cx, cap.y1 + 1.6
        else:
            ex, ey = (xs[0] - 1.6 if c == 0 else cap.x1 + 1.6), cap.cy
        sheet.rect("tm1", min(cap.cx, ex) - 0.82, min(cap.cy, ey) - 0.82, max(cap.cx, ex) + 0.82, max(cap.cy, ey) + 0.82)
        sheet.cut("m5", ex, ey)
    ring = caps[0, 0].cx
    sheet.cut("m4", ring, bottom + 0.3)
    down["vss", ring] = bottom + 0.3
    return down


def int1(layout, blocks):
    sheet = Sheet(layout, "int1")

    # rows, from the bottom: sc1's switches, the OTA's tail and input pair, its loads
    bottom = Channel(sheet, 0.5, [], ["vss", "xp", "vref", "xn", "tp", "vbn", "tn", "bp", "vocm", "bn", "outp", "ctl", "outn",
                                      "vdd", "vinp", "p1d", "vinn", "p1d_b", "p1", "p1_b", "p2", "p2_b"])
    y_b = bottom.top + 1.6
    switches = row(sheet, "nmos", 0.6, y_b, [
        (4.0, 0.13, 1, "xp", "cal", "vref"),
        (12.0, 0.13, 1, "tn", "p2", "xp"),
        (4.0, 0.13, 1, "tn", "p1", "vref"),
        (12.0, 0.13, 1, "bn", "dac_n", "vref"),
        (2.0, 0.13, 1, "bn", "dac_p", "vss"),
        (1.0, 0.13, 1, "outp", "cal", "outn"),
        (2.0, 0.13, 1, "bp", "dac_n", "vss"),
        (12.0, 0.13, 1, "bp", "dac_p", "vref"),
        (4.0, 0.13, 1, "tp", "p1", "vref"),
        (12.0, 0.13, 1, "tp", "p2", "xn"),
        (4.0, 0.13, 1, "xn", "cal", "vref"),
    ])
    y_tap_b = tap_strip(sheet, "p", 0.3, switches[-1].right + 0.45, y_b)

    lower = Channel(sheet, y_b + 12.0 + 1.2, ["dac_p", "p2", "cal", "p1", "dac_n"],
                    ["vss", "amp_outn", "mid1", "tail", "mid2", "amp_outp"])
    y_a = lower.top + 1.6
    # The input pair is split in halves laid out A B B A, the lower and the upper devices each. The upper
    # halves are single 16 um fingers: in the kit's model, narrow fingers shift the self-cascode's middle node
    # and cost 4 dB of gain.
    side_a, side_b = ("mid1", "xp", "amp_outn"), ("mid2", "xn", "amp_outp")
    halves = (side_a, side_b, side_b, side_a)
    core = row(sheet, "nmos", 0.6, y_a, [(2.0, 2.0, 1, "tail", "vbn", "vss")] * 5
               + [(2.0, 1.0, 1, mid, gate, "tail") for mid, gate, _ in halves]
               + [(16.0, 0.5, 1, out, gate, mid) for mid, gate, out in halves])
    y_tap_a = tap_strip(sheet, "p", 0.3, core[-1].right + 0.45, y_a)

    middle = Channel(sheet, y_a + 16.0 + 1.2, ["xp", "vbn", "xn"], ["amp_outn", "outn", "vdd", "outp", "amp_outp"])
    y_p = middle.top + 1.6
    # Single 20 um fingers, as drawn in the schematic: split loads carry less current in the kit's model
    # than the CMFB's reference device expects, which moves the output common mode by 10 mV.
    loads = row(sheet, "pmos", 0.9, y_p, [(20.0, 4.0, 1, "amp_outn", "ctl", "vdd"), (20.0, 4.0, 1, "amp_outp", "ctl", "vdd"),
                                          (2.0, 0.13, 1, "outp", "cal_b", "outn")])
    # the loads are taller than the latch-up rule's reach from one tie, so the well has one at each end
    sheet.rect("nwell", 0.0, y_p - 1.0, loads[-1].right + 0.9, y_p + 20.0 + 1.4)
    y_tap_p = tap_strip(sheet, "n", 0.3, loads[-1].right + 0.6, y_p)
    y_tap_q = tap_strip(sheet, "n", 0.3, loads[-1].right + 0.6, y_p + 20.0, above=True)
    upper = Channel(sheet, y_p + 20.0 + 2.0, ["ctl", "vdd", "cal_b"], ["vss", "xp", "outn", "tp", "bp", "tn", "bn", "outp", "xn", "p2d", "p2d_b"])
    channels = (bottom, lower, middle, upper)

    for devices, below, above in ((switches, bottom, lower), (core, lower, middle), (loads, middle, upper)):
        for device in devices:
            device.wire(below, above)
    tie(sheet, bottom, "vss", switches[0].right + 0.375, y_tap_b)
    tie(sheet, lower, "vss", core[0].right + 0.375, y_tap_a)
    tie(sheet, middle, "vdd", loads[0].right + 0.375, y_tap_p)
    tie(sheet, upper, "vdd", loads[0].right + 0.375, y_tap_q, "lower")

    # the CMFB and the two input switches right of the rows, their ports down on the bottom channel
    down = {}
    x = max(device.right for device in switches + core + loads) + 3.0
    for block, names in ((blocks["cmfb"], {}), (blocks["bootsw"], {"in": "vinp", "out": "bp"}),
                                (blocks["bootsw"], {"in": "vinn", "out": "bn"})):
        cell, taps = block
        sheet.place(cell, x, bottom.top + 1.0)
        for port, px in taps.items():
            down[names.get(port, port), x + px] = (bottom, bottom.top + 1.0)
        box = cell.bbox()
        sheet.m4.append((x, bottom.top + 1.0, x + box.right / 1000, bottom.top + 1.0 + box.top / 1000))
        x += box.right / 1000 + 2.0

    # the array above the top channel
    base = upper.top + 6.0
    found = array(sheet, 2.6, base + 3.6)
    down.update({key: (upper, y) for key, y in found.items()})
    for (net, px), (channel, py) in down.items():
        ys = channel.tap(net, px)
        sheet.vertical("m4", px, min(ys + [py]), max(ys + [py]))

    join(sheet, channels, ["xp", "xn", "tp", "tn", "bp", "bn", "outp", "outn", "vss", "vdd", "ctl", "vbn", "amp_outn", "amp_outp",
                           "p1", "p2"])
    for net in ("p2d", "p2d_b"):
        upper.reach.setdefault((net, upper.halves["upper"][net]), []).append(-0.6)

    names = {"vinp", "vinn", "outp", "outn", "amp_outp", "amp_outn", "xp", "xn", "tp", "tn", "bp", "bn", "ctl", "vref",
             "vocm", "vbn", "p1", "p1_b", "p1d", "p1d_b", "p2", "p2_b", "p2d", "p2d_b", "dac_p", "dac_n", "cal", "cal_b",
             "vdd", "vss"}
    for channel in channels:
        channel.finish(names)
    assert not names, names
    return sheet


def main():
    layout = new_layout()
    switch, ports = bootsw(layout)
    write(layout, "bootsw")
    feedback, taps = cmfb(layout, "ota1_cmfb", CMFB)
    int1(layout, {"bootsw": (switch.cell, ports), "cmfb": (feedback.cell, taps)})
    write(layout, "int1")


main()
