"""Draws the bias on the kit's KLayout device cells: klayout -zz -r layout/bias.py"""

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import CUT, Cap, Channel, Device, Sheet, new_layout, pcell, riser, tap_strip, tie, write  # noqa: E402

STDCELLS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")

UNIT = 7.5        # the on-level diode's unit length; every triode unit is 0.15 um wide
LEG = 5.0         # a switched leg's unit length
NARROW = 0.15
PAD = 0.3         # a narrow device's contact pad, square
RES = 0.5         # rppd width
STACK = 1.6       # from one stacked segment's body to the next, so that their pSD keeps its space
COLUMN = 2.0      # resistor column pitch


class Strip:
    """Narrow kit devices in a line, each sharing its contact pads with its neighbours.

    pads names the net of every pad (None for the inner nodes of a series string). gate is the net of
    a poly bar joining the gates above the line, or None for a dummy line whose pads and gates are all
    tied on Metal1 below it. The bar is contacted over every gate, or only at the x of contacts."""

    def __init__(self, sheet, x, y, l, pads, gate, contacts=None):
        self.sheet, self.x, self.y, self.gate = sheet, x, y, gate
        self.pitch = l + 0.44
        self.pads = [x + n * self.pitch + PAD / 2 for n in range(len(pads))]
        self.nets = pads
        cell = pcell(sheet.layout, "nmos", w=NARROW, l=l, ng=1)
        for n in range(len(pads) - 1):
            sheet.place(cell, x + n * self.pitch, y)
        self.centres = [x + n * self.pitch + 0.37 + l / 2 for n in range(len(pads) - 1)]
        self.right = self.pads[-1] + PAD / 2
        if gate is None:
            self.tie_down()
        else:
            self.bar(contacts)
            # the kit's pad Metal1 is under the minimum area, so every pad gets more below it
            for x in self.pads:
                sheet.rect("m1", x - 0.105, y - 0.2, x + 0.105, y + 0.295)

    def bar(self, contacts):
        left = min(self.x + 0.37, self.centres[0] - 0.15)
        right = max(self.right - 0.37, self.centres[-1] + 0.15)
        y = self.y
        self.gate_y = y + 0.65
        self.sheet.rect("poly", left, y + 0.4, right, y + 0.8)
        if contacts is None:
            for centre in self.centres:
                self.sheet.rect("cont", centre - 0.08, y + 0.57, centre + 0.08, y + 0.73)
            self.sheet.rect("m1", self.centres[0] - 0.2, y + 0.52, self.centres[-1] + 0.2, y + 0.78)
            self.gate_x = (self.centres[0] + self.centres[-1]) / 2
            return

        # A long row is contacted at a few points only: a Metal1 bar along it was most of the
        # wiring capacitance on von and slowed the start-up.
        for x in contacts:
            self.sheet.rect("cont", x - 0.08, y + 0.57, x + 0.08, y + 0.73)
            self.sheet.rect("m1", x - 0.2, y + 0.52, x + 0.2, y + 0.78)

    def tie_down(self):
        """Gates contacted below the line, and every pad and gate on one Metal1 bar under it."""
        y = self.y
        self.sheet.rect("poly", self.x + 0.37, y - 0.75, self.right - 0.37, y - 0.1)
        for centre in self.centres:
            self.sheet.rect("cont", centre - 0.08, y - 0.55, centre + 0.08, y - 0.39)
        for x in self.pads:
            self.sheet.rect("m1", x - 0.08, y - 0.6, x + 0.08, y + 0.28)
        self.sheet.rect("m1", self.x, y - 0.6, self.right, y - 0.34)

    def via(self, x):
        y = self.y + PAD / 2
        self.sheet.rect("v1", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
        return y

    def wire(self, below, above=None):
        """Named pads drop to the channel below; the gate, if above is given, rises to it."""
        for x, net in zip(self.pads, self.nets):
            if net is None:
                continue
            y = self.via(x)
            track = below.land(net, x, "upper")
            self.sheet.vertical("m2", x, track, y)
        if above is not None:
            x, y = self.gate_x, self.gate_y
            self.sheet.rect("v1", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
            track = above.land(self.gate, x, "lower")
            self.sheet.vertical("m2", x, y, track)


def mixed_row(sheet, kind, x, y, specs, gap=0.6):
    """A row of kit devices (w, l, ng, drain, gate, source) and narrow strips ("strip", l, pads, gate)."""
    devices = []
    for spec in specs:
        if spec[0] == "strip":
            device = Strip(sheet, x, y, *spec[1:])
        else:
            w, l, ng, drain, gate, source = spec
            device = Device(sheet, kind, w, l, ng, x, y, drain, gate, source)
        devices.append(device)
        x = device.right + 0.15 + gap
    return devices


def tap_column(sheet, x, y0, y1):
    """A vertical substrate tie, 0.3 um wide at x, whose Metal1 the dummies of the array reach."""
    sheet.rect("psd", x - 0.03, y0 - 0.03, x + 0.33, y1 + 0.03)
    sheet.rect("activ", x, y0, x + 0.3, y1)
    count = int((y1 - y0 - 0.3) / 0.36) + 1
    start = (y0 + y1) / 2 - ((count - 1) * 0.36 + 0.16) / 2
    for n in range(count):
        sheet.rect("cont", x + 0.07, start + n * 0.36, x + 0.23, start + n * 0.36 + 0.16)
    sheet.rect("m1", x + 0.02, start - 0.05, x + 0.28, start + (count - 1) * 0.36 + 0.21)


# Triode array, from the bottom: (unit length, pads, gate)
def diode_row():
    return (UNIT, ["deg", "von"] * 3 + ["deg"], "von")


def fix_row(upper):
    if upper:
        return (7.365, ["deg", "park"] * 3 + ["deg"], "von")
    return (9.0, ["park", "vss"] * 3 + ["park"], "von")


def leg_row(a, b):
    return (LEG, [a, None, None, None, b], "von")


DUMMY_ROW = (UNIT, ["vss"] * 9, None)

# The legs' thirteen rows are placed so that every leg has its centroid on the middle row (leg 2),
# and leg 0 and leg 1 turn at the array's right edge between their rows.
LEG_ROWS = [
    leg_row("top4", "foot4"), leg_row("top0", "l0a"), leg_row("top3", "foot3"), leg_row("l0b", "l0a"),
    leg_row("top1", "l1a"), leg_row("top4", "foot4"), leg_row("top2", "foot2"), leg_row("top4", "foot4"),
    leg_row("foot1", "l1a"), leg_row("l0b", "l0c"), leg_row("top3", "foot3"), leg_row("foot0", "l0c"),
    leg_row("top4", "foot4"),
]
ARRAY = ([DUMMY_ROW] + [diode_row()] * 4 + [fix_row(True), fix_row(False)] + LEG_ROWS
         + [fix_row(False), fix_row(True)] + [diode_row()] * 4 + [DUMMY_ROW])


def triode_array(sheet, x0, first):
    """The diode, the fixed degeneration and the legs in one array, a dummy unit at each row's ends and a dummy
    row at top and bottom. first is the channel under the array. Returns (channels, x of the right edge, top)."""
    widths = [len(pads) - 1 for _, pads, _ in ARRAY]
    span = max((l + 0.44) * n + PAD + 2 * (l + 0.44 + PAD + 0.3) for (l, _, _), n in zip(ARRAY, widths))
    centre = x0 + 1.0 + span / 2
    spines = (centre - 1.8, centre + 1.8)
    channels, strips, below, y = [first], [], first, first.top + 1.0
    for n, (l, pads, gate) in enumerate(ARRAY):
        if n:
            nets = list(dict.fromkeys(net for net in pads if net))
            below = Channel(sheet, y + 1.3, [], nets)
            channels.append(below)
            y = below.top + 0.9
        length = (l + 0.44) * (len(pads) - 1) + PAD
        left = centre - length / 2
        diode = pads[1] == gate
        contacts = [left + PAD / 2 + (l + 0.44) * k for k in range(1, len(pads), 2)] if diode else spines
        strip = Strip(sheet, left, y, l, pads, gate, contacts if gate else None)
        if gate is not None:
            strip.wire(below)
            if diode:
                # the diode's gates meet its drains on Metal1, so it leaves the spines to the other rows
                for x in contacts:
                    sheet.rect("m1", x - 0.105, y + 0.2, x + 0.105, y + 0.6)
            else:
                strips.append(strip)
            # end dummies, tied on Metal1 to the substrate ties at the array's sides
            start, end = left - 0.3 - PAD - (l + 0.44), strip.right + 0.3
            Strip(sheet, start, y, l, ["vss", "vss"], None)
            Strip(sheet, end, y, l, ["vss", "vss"], None)
            sheet.rect("m1", x0 + 0.2, y - 0.6, start + 0.2, y - 0.34)
            sheet.rect("m1", end + PAD + l + 0.44 - 0.2, y - 0.6, x0 + 1.8 + span, y - 0.34)

            # A substrate tie under every row, because the side ties are too far from the middle for latch-up.
            # It stops short of the end dummies, whose gates are contacted below them.
            tap_strip(sheet, "p", left, strip.right, y)
            sheet.rect("m1", x0 + 0.2, y - 0.68, x0 + 1.8 + span, y - 0.42)
        else:
            sheet.rect("m1", x0 + 0.2, y - 0.6, x0 + 1.8 + span, y - 0.34)
    top = y + 1.0

    # substrate ties down both sides, joined to vss in the channel under the array
    for x in (x0, x0 + 1.7 + span):
        tap_column(sheet, x, first.top + 0.2, top)
        tie(sheet, first, "vss", x + 0.15, first.top + 0.5)

    # Two Metal2 spines, either side of the array's centre line, join the gate bars of the legs and the
    # fixed degeneration and bring them down to von. A spine on the centre line would sit on a pad,
    # because every row has an even number of units.
    for x in spines:
        for strip in strips:
            sheet.rect("v1", x - CUT / 2, strip.gate_y - CUT / 2, x + CUT / 2, strip.gate_y + CUT / 2)
        track = first.land("von", x, "upper")
        sheet.vertical("m2", x, track, strips[-1].gate_y)
    return channels, x0 + 2.0 + span, top


# Resistor columns, left to right. Each is stacked from the bottom as (length, lower net, upper net), and only a
# column's ends and a named inner node are wired. The fourteen vocm segments alternate their ends, so each of
# their nodes sits in one channel. Rsense fills three columns, placed so that its centroid and the vocm string's
# are both on the middle column.
VOCM = 196.65
RSENSE = 48.96


def vocm_column(k):
    nodes = ["vss"] + [f"v{n}" for n in range(1, 14)] + ["vocm"]
    return [(VOCM, nodes[k], nodes[k + 1]) if k % 2 == 0 else (VOCM, nodes[k + 1], nodes[k])]


COLUMNS = (
    [[(VOCM, "vss", "vss")]] + [vocm_column(k) for k in (0, 1, 2)]
    + [[(RSENSE, "vss", None), (RSENSE, None, None), (RSENSE, None, None), (RSENSE, None, "r4")]]
    + [vocm_column(k) for k in (3, 4, 5, 6)]
    + [[(RSENSE, "r8", None), (41.58, None, "vsense"), (7.1, "vsense", "top")]]
    + [vocm_column(k) for k in (7, 8, 9, 10)]
    + [[(RSENSE, "r8", None), (RSENSE, None, None), (RSENSE, None, None), (RSENSE, None, "r4")]]
    + [vocm_column(k) for k in (11, 12, 13)] + [[(VOCM, "vss", "vss")]]
)


def resistors(sheet, x0, y0, below):
    """The columns from (x0, y0); returns [(x, y, net)] of what rises to the channel above."""
    cells, ups = {}, []
    for n, column in enumerate(COLUMNS):
        x, y = x0 + n * COLUMN, y0
        sheet.rect("v1", x + 0.25 - CUT / 2, y - 0.28 - CUT / 2, x + 0.25 + CUT / 2, y - 0.28 + CUT / 2)
        track = below.land(column[0][1], x + 0.25, "upper")
        sheet.vertical("m2", x + 0.25, track, y - 0.28)
        for index, (length, _, upper) in enumerate(column):
            if length not in cells:
                cells[length] = pcell(sheet.layout, "rppd", w=RES, l=length, b=0)
            sheet.place(cells[length], x, y)
            top = y + length
            if index == len(column) - 1:
                sheet.rect("v1", x + 0.25 - CUT / 2, top + 0.28 - CUT / 2, x + 0.25 + CUT / 2, top + 0.28 + CUT / 2)
                ups.append((x + 0.25, top + 0.28, upper))
                break
            y = top + STACK
            sheet.rect("m1", x + 0.02, top + 0.13, x + 0.48, y - 0.13)
            if upper:
                # a named inner node leaves on Metal2 through the gap beside its column
                middle = top + STACK / 2
                sheet.rect("v1", x + 0.25 - CUT / 2, middle - CUT / 2, x + 0.25 + CUT / 2, middle + CUT / 2)
                sheet.horizontal("m2", middle, x + 0.25, x + 1.45, width=0.2)
                ups.append((x + 1.45, middle, upper))
    return ups


def inverters(sheet, layout, x, y, below):
    """The legs' kit inverters in one row, legs 4 to 0 from the left, pins dropped to the channel below."""
    source = pya.Layout()
    source.read(STDCELLS)
    cell = layout.create_cell("sg13g2_inv_1")
    cell.copy_tree(source.cell("sg13g2_inv_1"))
    for n, leg in enumerate((4, 3, 2, 1, 0)):
        x_cell = x + 1.44 * n
        sheet.place(cell, x_cell, y)
        for dx, dy, net in ((0.47, 1.685, f"code{leg}"), (0.97, 1.0, f"parked{leg}")):
            sheet.rect("v1", x_cell + dx - CUT / 2, y + dy - CUT / 2, x_cell + dx + CUT / 2, y + dy + CUT / 2)
            track = below.land(net, x_cell + dx, "upper")
            sheet.vertical("m2", x_cell + dx, track, y + dy)

    # rails continued past the last cell to their drops
    end = x + 1.44 * 5
    for dx, rail, net in ((0.4, 0.0, "vss"), (0.9, 3.78, "vdd")):
        sheet.rect("m1", end - 0.1, y + rail - 0.22, end + 1.2, y + rail + 0.22)
        sheet.rect("v1", end + dx - CUT / 2, y + rail - CUT / 2, end + dx + CUT / 2, y + rail + CUT / 2)
        track = below.land(net, end + dx, "upper")
        sheet.vertical("m2", end + dx, track, y + rail)
    return end + 1.2


def nets_of(devices):
    """(source and drain nets, gate nets) of a row's specs, in order."""
    sides, gates = [], []
    for spec in devices:
        if spec[0] == "strip":
            sides += [net for net in spec[2] if net]
            gates.append(spec[3])
        else:
            sides += [spec[3], spec[5]]
            gates.append(spec[4])
    return list(dict.fromkeys(sides)), list(dict.fromkeys(gates))


def connect(sheet, channels, nets):
    """One Metal4 riser a net through every track that it has, near the middle of what it serves."""
    for net in nets:
        served = [channel for channel in channels if channel.tracks(net)]
        ys = [y for channel in served for y in channel.tracks(net)]
        if len(ys) < 2:
            continue
        xs = sorted(x for channel in served for (name, _), reach in channel.reach.items() if name == net for x in reach)
        riser(sheet, sheet.free(xs[len(xs) // 2], min(ys), max(ys)), net, served)


PORTS = {"code4", "code3", "code2", "code1", "code0", "vbn", "vbp", "vocm", "vsense", "vdd", "vss"}
# inner nets that the benches probe
PROBES = {"deg", "von", "park", "top", "lit", "kick"}


def bias(layout):
    sheet = Sheet(layout, "bias")

    # NMOS row: each leg's switches, the start-up devices, then xm2 split either side of xm1
    switches = []
    for leg in (4, 3, 2, 1, 0):
        code, parked = f"code{leg}", f"parked{leg}"
        switches += [(1.0, 0.13, 1, "deg", code, f"top{leg}"),
                     ("strip", 0.13, [f"top{leg}", "park", f"foot{leg}"], parked),
                     (1.0, 0.13, 1, f"foot{leg}", code, "vss")]
    start = [(1.0, 1.0, 1, "kick", "lit", "vss"), (1.0, 0.5, 1, "vbp", "kick", "vbn")]
    mirror = [(32.0, 2.0, 1, "vbp", "vbn", "deg"), (2.0, 2.0, 1, "vbn", "vbn", "vss"), (32.0, 2.0, 1, "vbp", "vbn", "deg")]
    nrow = switches + start + mirror
    n_sides, n_gates = nets_of(nrow)

    # PMOS row: xp4 split either side of xp3 and xp6, the other mirrors beside them
    prow = [(8.0, 16.0, 1, "vocm", "vbp", "vdd"), (1.5, 2.0, 2, "von", "vbp", "vdd"), (0.8, 2.0, 1, "vbp", "vbp", "vdd"),
            (8.0, 4.0, 1, "vbn", "vbp", "vdd"), (8.0, 4.0, 1, "top", "vbp", "vdd"), (0.8, 2.0, 1, "vbp", "vbp", "vdd"),
            (4.0, 4.0, 1, "lit", "vbp", "vdd"), (0.5, 1.0, 1, "kick", "lit", "vdd")]
    p_sides, p_gates = nets_of(prow)

    # xpd, 100 um long, has a row of its own along the bottom edge
    bottom = Channel(sheet, 0.5, [], ["vss", "lit"])
    y_pd = bottom.top + 1.6
    detector = Strip(sheet, 0.6, y_pd, 100.0, ["lit", "vss"], "vdd")
    y_tap = tap_strip(sheet, "p", 0.3, detector.right + 0.45, y_pd)
    band = ["vss", "von", "vocm", "v2", "v4", "v6", "v8", "v10", "v12", "r8"]
    lower = Channel(sheet, y_pd + 2.0, ["vdd"], band)
    detector.wire(bottom, lower)
    tie(sheet, bottom, "vss", detector.x + 20.0, y_tap)

    # left of the resistors, from the bottom: the triode array, the NMOS and PMOS rows, the
    # inverters and the vocm capacitor
    inner, array_right, array_top = triode_array(sheet, 0.3, lower)
    above = Channel(sheet, array_top + 1.5, [], n_sides)
    y_n = above.top + 1.6
    ndevices = mixed_row(sheet, "nmos", 0.6, y_n, nrow)
    y_ntie = tap_strip(sheet, "p", 0.3, ndevices[-1].right + 0.45, y_n)
    # and one over it: the 32 um mirrors reach 32 um up, and latch-up wants every part of an N+ active
    # within 20 um of a substrate tie
    y_ntop = tap_strip(sheet, "p", 0.3, ndevices[-1].right + 0.45, y_n + 32.0, above=True)

    middle = Channel(sheet, y_n + 32.0 + 1.2, ["vss"] + n_gates, p_sides + ["vdd"])
    y_p = middle.top + 1.6
    pdevices = mixed_row(sheet, "pmos", 0.9, y_p, prow)
    sheet.rect("nwell", 0.0, y_p - 1.0, pdevices[-1].right + 0.9, y_p + 8.0 + 0.31)
    y_ptie = tap_strip(sheet, "n", 0.3, pdevices[-1].right + 0.6, y_p)

    logic = [f"code{leg}" for leg in (4, 3, 2, 1, 0)] + [f"parked{leg}" for leg in (4, 3, 2, 1, 0)] + ["vss", "vdd", "vocm"]
    high = Channel(sheet, y_p + 8.0 + 1.2, p_gates, logic)
    for device in ndevices:
        device.wire(above, middle)
    for device in pdevices:
        device.wire(middle, high)
    x_ntie = ndevices[0].right + 0.375
    tie(sheet, above, "vss", x_ntie, y_ntie)
    tie(sheet, middle, "vss", x_ntie, y_ntop, half="lower")
    sheet.vertical("m2", x_ntie, y_ntop - 0.5, y_ntop)  # the short drop's M2 to its minimum area
    tie(sheet, middle, "vdd", pdevices[0].right + 0.375, y_ptie)

    inverters(sheet, layout, 0.9, high.top + 1.6, high)
    cap = Cap(sheet, 25.8, 25.8, 0.9, high.top + 1.6 + 4.2 + 4.0)
    x_vocm, y_vocm = cap.top_down(2.0)
    riser(sheet, x_vocm, "vocm", [high], [y_vocm])
    x_plate, y_plate = cap.bottom_via(cap.x1 - 1.0)
    riser(sheet, x_plate, "vss", [high], [y_plate])

    # resistor columns, the whole height of the band
    ups = resistors(sheet, array_right + 2.0, lower.top + 1.6, lower)
    tops = list(dict.fromkeys(net for _, _, net in ups))
    upper = Channel(sheet, max([y for _, y, _ in ups] + [cap.y1]) + 1.5, tops, [])
    for x, y, net in ups:
        track = upper.land(net, x, "lower")
        sheet.vertical("m2", x, y, track)

    # vocm rises in the gap between the array and the resistors. Over the array it coupled into the
    # parked legs, and its 1.4 us settling then showed in the bias current.
    riser(sheet, array_right + 1.0, "vocm", [lower, middle, high])

    channels = [bottom, lower, above, middle, high, upper] + inner[1:]
    nets = {net for channel in channels for half in channel.halves.values() for net in half}
    connect(sheet, channels, sorted(nets - {"vocm"}))

    names = set(PORTS | PROBES)
    for channel in channels:
        channel.finish(names)
    assert not names, names
    return sheet


def main():
    layout = new_layout()
    bias(layout)
    write(layout, "bias")


main()
