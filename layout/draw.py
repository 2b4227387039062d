"""Drawing helpers shared by the block scripts"""

import os

import pya

OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds")


def new_layout():
    """An empty layout in the kit's units, where each block script draws."""
    os.makedirs(OUT, exist_ok=True)
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def write(layout, name):
    """build/gds/NAME.gds; the layout's cells are written as drawn so far."""
    layout.write(os.path.join(OUT, f"{name}.gds"))

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
CUTS = {"m1": "v1", "m2": "v2", "m3": "v3", "m4": "v4", "m5": "tv1"}

PITCH = 0.5       # M3 tracks
TRACK = 0.24
HALF_GAP = 0.7    # between the two halves of a channel
WIRE = 0.2        # M2 drops and M4 risers
CUT = 0.19
END = 0.145       # half a cut plus its end cap


def nm(value):
    return int(round(value * 200)) * 5


class Sheet:
    """One cell being drawn, in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.m4 = []  # (x0, y0, x1, y1) taken on M4

    def rect(self, layer, x0, y0, x1, y1):
        box = pya.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(box)

    def label(self, metal, text, x, y):
        number = LAYERS[metal][0]
        self.cell.shapes(self.layout.layer(number, 25)).insert(pya.Text(text, nm(x), nm(y)))

    def place(self, cell, x, y):
        self.cell.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(nm(x), nm(y))))

    def cut(self, lower, x, y):
        """A single cut from lower to the metal above. The wires that meet there enclose it."""
        size = 0.42 if lower == "m5" else CUT
        self.rect(CUTS[lower], x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pad(self, metal, x, y, half):
        self.rect(metal, x - half, y - half, x + half, y + half)

    def vertical(self, metal, x, y0, y1, width=WIRE):
        self.rect(metal, x - width / 2, min(y0, y1) - END, x + width / 2, max(y0, y1) + END)
        if metal == "m4":
            self.m4.append((x - width / 2, min(y0, y1) - END, x + width / 2, max(y0, y1) + END))

    def free(self, x, y0, y1, clear=0.35):
        """The x nearest to x where an M4 riser from y0 to y1 keeps clear of every other one."""
        for step in range(4000):
            for at in (x + 0.05 * step, x - 0.05 * step):
                if all(at + clear <= a or at - clear >= c or y1 + 0.5 <= b or y0 - 0.5 >= d for a, b, c, d in self.m4):
                    return at
        raise RuntimeError("no room for a riser")

    def horizontal(self, metal, y, x0, x1, width=TRACK):
        self.rect(metal, min(x0, x1) - END, y - width / 2, max(x0, x1) + END, y + width / 2)


def pcell(layout, name, **params):
    return layout.create_cell(name, "SG13_dev", {key: f"{value:g}u" if isinstance(value, float) else str(value)
                                                 for key, value in params.items()})


class Channel:
    """Horizontal M3 tracks, one a net, in two halves: the lower half for the row below, the upper for the row above."""

    def __init__(self, sheet, y, lower, upper):
        self.sheet = sheet
        self.halves = {"lower": {net: y + n * PITCH for n, net in enumerate(lower)}}
        top = y + (len(lower) - 1) * PITCH + HALF_GAP if lower else y
        self.halves["upper"] = {net: top + n * PITCH for n, net in enumerate(upper)}
        self.bottom, self.top = y - TRACK / 2, top + max(len(upper) - 1, 0) * PITCH + TRACK / 2
        self.reach = {}

    def tracks(self, net):
        return [half[net] for half in self.halves.values() if net in half]

    def land(self, net, x, half):
        """A via from an M2 drop at x onto the net's track; returns the track's y."""
        y = self.halves[half][net]
        self.sheet.cut("m2", x, y)
        self.reach.setdefault((net, y), []).append(x)
        return y

    def tap(self, net, x):
        """A via from an M4 riser at x onto every track of the net."""
        for y in self.tracks(net):
            self.sheet.cut("m3", x, y)
            self.reach.setdefault((net, y), []).append(x)
        return self.tracks(net)

    def finish(self, labels):
        for (net, y), xs in self.reach.items():
            middle = (min(xs) + max(xs)) / 2
            self.sheet.horizontal("m3", y, min(min(xs), middle - 0.3), max(max(xs), middle + 0.3))
            if net in labels:
                self.sheet.label("m3", net, min(xs), y)
                labels.remove(net)


class Device:
    """A kit transistor with its gates joined by a poly bar above the channel."""

    def __init__(self, sheet, kind, w, l, ng, x, y, drain, gate, source):
        self.sheet, self.x, self.y = sheet, x, y
        cell = pcell(sheet.layout, kind, w=w, l=l, ng=ng)
        sheet.place(cell, x, y)
        m1 = cell.shapes(sheet.layout.layer(*LAYERS["m1"]))
        poly = cell.shapes(sheet.layout.layer(*LAYERS["poly"]))
        # The PMOS cell draws each strip twice.
        self.strips = sorted({shape.box.center().x / 1000 + x for shape in m1.each() if shape.is_box()})
        self.gates = sorted({(shape.box.left / 1000 + x, shape.box.right / 1000 + x) for shape in poly.each() if shape.is_box()})
        self.height = w / ng
        self.nets = [source if n % 2 == 0 else drain for n in range(len(self.strips))]
        self.gate = gate
        self.right = max(self.strips) + 0.15
        self.bar()

    def bar(self):
        top, centres = self.y + self.height, [(a + b) / 2 for a, b in self.gates]
        left = min(self.gates[0][0], centres[0] - 0.15)
        right = max(self.gates[-1][1], centres[-1] + 0.15)
        self.sheet.rect("poly", left, top + 0.1, right, top + 0.56)
        for centre in centres:
            self.sheet.rect("cont", centre - 0.08, top + 0.3, centre + 0.08, top + 0.46)
        self.sheet.rect("m1", centres[0] - 0.15, top + 0.23, centres[-1] + 0.15, top + 0.54)
        self.gate_x = (centres[0] + centres[-1]) / 2
        self.gate_y = top + 0.385

    def wire(self, below, above):
        """S and D strips drop to the channel below, the gate rises to the one above."""
        for x, net in zip(self.strips, self.nets):
            via = self.y + 0.2
            self.sheet.rect("m1", x - 0.105, via - END, x + 0.105, via + END)
            self.sheet.rect("v1", x - CUT / 2, via - CUT / 2, x + CUT / 2, via + CUT / 2)
            track = below.land(net, x, "upper")
            self.sheet.vertical("m2", x, track, via)
        x, y = self.gate_x, self.gate_y
        self.sheet.rect("v1", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
        track = above.land(self.gate, x, "lower")
        self.sheet.vertical("m2", x, y, track)


def row(sheet, kind, x, y, specs, gap=0.6):
    """Devices side by side from x: (w, l, ng, drain, gate, source) each."""
    devices = []
    for w, l, ng, drain, gate, source in specs:
        device = Device(sheet, kind, w, l, ng, x, y, drain, gate, source)
        devices.append(device)
        x = device.right + 0.15 + gap
    return devices


def tap_strip(sheet, kind, x0, x1, y, above=False):
    """A substrate (p) or well (n) tie under a row whose devices start at y, or above one whose devices end
    at y; returns the y of its M1."""
    low, high = (y + 0.8, y + 1.1) if above else (y - 0.7, y - 0.4)
    if kind == "p":
        sheet.rect("psd", x0 - 0.03, low - 0.03, x1 + 0.03, high + 0.03)
    sheet.rect("activ", x0, low, x1, high)
    count = int((x1 - x0 - 0.14 - 0.16) / 0.36) + 1
    start = (x0 + x1) / 2 - ((count - 1) * 0.36 + 0.16) / 2
    for n in range(count):
        sheet.rect("cont", start + n * 0.36, low + 0.07, start + n * 0.36 + 0.16, high - 0.07)
    sheet.rect("m1", start - 0.05, low + 0.02, start + (count - 1) * 0.36 + 0.21, high - 0.02)
    return (low + high) / 2


def tie(sheet, channel, net, x, y, half="upper"):
    """A tap strip's M1 at (x, y) to the net's track."""
    sheet.rect("v1", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
    track = channel.land(net, x, half)
    sheet.vertical("m2", x, track, y)


def riser(sheet, x, net, channels, extra=()):
    ys = [y for channel in channels for y in channel.tap(net, x)] + list(extra)
    sheet.vertical("m4", x, min(ys), max(ys))


def bring_down(sheet, x, nets, channels):
    """Ports side by side from x, each an M4 riser from its tracks down to the cell's lower edge: {net: x}."""
    ports = {}
    for n, net in enumerate(nets):
        ports[net] = x + 0.5 * n
        riser(sheet, ports[net], net, [channel for channel in channels if channel.tracks(net)], [0.0])
    return ports


def landing(sheet, x, y):
    """TopVia1 from a TM1 wire onto an M5 pad, and Via4 down to an M4 riser."""
    sheet.cut("m5", x, y)
    sheet.pad("m5", x, y, 0.31)
    sheet.cut("m4", x, y)


class Cap:
    """A kit MIM capacitor with its MIM's lower left corner at (x, y)."""

    def __init__(self, sheet, w, l, x, y):
        self.sheet = sheet
        sheet.place(pcell(sheet.layout, "cmim", w=w, l=l), x, y)
        self.x0, self.y0, self.x1, self.y1 = x, y, x + w, y + l
        self.cx, self.cy = x + w / 2, y + l / 2

    def top_down(self, length):
        """A TM1 stub down out of the MIM to a landing; returns its point."""
        end = self.y0 - length
        self.sheet.rect("tm1", self.cx - 0.82, end - 0.82, self.cx + 0.82, self.y0 + 1.5)
        landing(self.sheet, self.cx, end)
        return self.cx, end

    def bottom_via(self, x):
        """A Via4 in the bottom plate's lower rim; returns its point."""
        y = self.y0 - 0.3
        self.sheet.cut("m4", x, y)
        return x, y


# A clock riser next to one of a differential pair's risers couples into that side alone: p2 beside
# tp's riser put 3.3 fF on tp (0.1 fF on tn) and 6.6 mV of offset on the first integrator.
CLOCKS = {"p1", "p2"}


def join(sheet, channels, nets, clear=0.35):
    """Joins each net's tracks with one M4 riser, near the middle of what the net serves, kept clear
    of the other risers by clear; clocks keep 3 um clear."""
    for net in nets:
        served = [channel for channel in channels if channel.tracks(net)]
        if len(served) < 2:
            continue
        xs = sorted(x for channel in served for (name, _), reach in channel.reach.items() if name == net for x in reach)
        ys = [y for channel in served for y in channel.tracks(net)]
        riser(sheet, sheet.free(xs[len(xs) // 2], min(ys), max(ys), 3.0 if net in CLOCKS else clear), net, served)


def cmfb(layout, name, plan):
    """An OTA's switched-capacitor common-mode feedback: its reference, switches and capacitors,
    ports down on M4 to the cell's lower edge. plan holds what differs between ota1's and ota2's:
    the reference devices' (w, l), the three channels' tracks, the sense and refresh capacitors'
    sides, the plates' via offset, the ports' order and the risers' clearance.

    Each refresh capacitor's top plate (rcp, rcn) lies next to its own bottom plate (rop, ron),
    because every other capacitance on them scales the output common-mode error up. The switches
    of each plate sit side by side, p1's to the reference and vocm, p2's to the outputs and ctl."""
    sheet = Sheet(layout, name)
    (n_w, n_l), (p_w, p_l) = plan["ref_n"], plan["ref_p"]
    switches = [("rop", "p1", "vocm"), ("rop", "p2", "outp"), ("rcp", "p1", "ref"), ("rcp", "p2", "ctl"),
                ("rcn", "p2", "ctl"), ("rcn", "p1", "ref"), ("ron", "p2", "outn"), ("ron", "p1", "vocm")]
    bottom = Channel(sheet, 0.5, [], plan["bottom"])
    y_n = bottom.top + 1.6
    nrow = row(sheet, "nmos", 0.6, y_n, [(n_w, n_l, 1, "ref", "vbn", "vss")]
               + [(1.0, 0.13, 1, a, gate, b) for a, gate, b in switches])
    y_tap = tap_strip(sheet, "p", 0.3, nrow[-1].right + 0.45, y_n)
    middle = Channel(sheet, y_n + n_w + 1.2, *plan["middle"])
    y_p = middle.top + 1.6
    prow = row(sheet, "pmos", 0.9, y_p, [(p_w, p_l, 1, "ref", "ref", "vdd")]
               + [(1.0, 0.13, 1, a, gate + "_b", b) for a, gate, b in switches])
    sheet.rect("nwell", 0.0, y_p - 1.0, prow[-1].right + 0.9, y_p + p_w + 0.31)
    y_ntap = tap_strip(sheet, "n", 0.3, prow[-1].right + 0.6, y_p)
    upper = Channel(sheet, y_p + p_w + 1.2, *plan["upper"])
    channels = (bottom, middle, upper)
    for device in nrow:
        device.wire(bottom, middle)
    for device in prow:
        device.wire(middle, upper)
    tie(sheet, bottom, "vss", nrow[0].right + 0.375, y_tap)
    tie(sheet, middle, "vdd", prow[0].right + 0.375, y_ntap)

    # sense capacitors on the outer sides, refresh capacitors between them
    sense, refresh = plan["caps"]
    y_cap, x = upper.top + 3.0, 0.6
    for w, top, plate in ((sense, "ctl", "outp"), (refresh, "rcp", "rop"), (refresh, "rcn", "ron"), (sense, "ctl", "outn")):
        cap = Cap(sheet, w, w, x, y_cap)
        x_top, y_top = cap.top_down(2.0)
        riser(sheet, x_top, top, [upper], [y_top])
        x_plate, y_plate = cap.bottom_via(cap.x0 + plan["plate_via"])
        riser(sheet, x_plate, plate, [upper], [y_plate])
        x = cap.x1 + 3.0

    ports = bring_down(sheet, max(x, prow[-1].right, nrow[-1].right) + 0.5, plan["ports"], channels)
    join(sheet, channels, ["ref", "rop", "ron", "rcp", "rcn"], plan["clear"])
    for channel in channels:
        channel.finish(set())
    return sheet, ports


# Via1 spots on the kit cells' M1 pins, from the cell's origin. On the NOR the output is taken low,
# where it is 0.3 um wide, and B right of its pin's centre, so that three M2 drops fit.
PINS = {
    "sg13g2_inv_1": {"A": (0.47, 1.685), "Y": (0.97, 2.9)},
    "sg13g2_nand2_1": {"A": (1.435, 1.685), "B": (0.475, 1.685), "Y": (0.96, 2.5)},
    "sg13g2_nor2_1": {"A": (0.515, 1.685), "B": (1.46, 1.685), "Y": (1.02, 0.9)},
}
RAIL = 3.78  # kit cell height, VSS to VDD
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


def kit_cells(layout, root, names):
    """Copies of the named kit standard cells into layout, from the kit's GDS under root: {name: cell}."""
    kit = pya.Layout()
    kit.read(f"{root}/{STDCELLS}")
    cells = {}
    for name in names:
        cells[name] = layout.create_cell(name)
        cells[name].copy_tree(kit.cell(name))
    return cells


def kit_row(sheet, cells, x, y, instances, channel):
    """Kit cells abutted from x with VSS at y, each pin rising on M2 to the channel's lower half; returns the right end."""
    x = start = nm(x) / 1000
    for name, nets in instances:
        sheet.place(cells[name], x, y)
        for pin, net in nets.items():
            px, py = PINS[name][pin]
            sheet.cut("m1", x + px, y + py)
            sheet.vertical("m2", x + px, y + py, channel.land(net, x + px, "lower"))
        x += cells[name].bbox().width() / 1000 - 0.48  # its well overhangs 0.24 um each side
    # the rails run on 1.5 um left of the row, for their ties
    sheet.rect("m1", start - 1.5, y - 0.22, x, y + 0.22)
    sheet.rect("m1", start - 1.5, y + RAIL - 0.22, x, y + RAIL + 0.22)
    return x


def resistor(sheet, w, l, x, y):
    """A kit rppd lying along x with its body from (x, y) to (x + l, y + w); returns its heads' M1 centres, left first."""
    cell = pcell(sheet.layout, "rppd", w=w, l=l, b=0)
    sheet.cell.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(1, False, nm(x + l), nm(y))))
    return (x - 0.28, y + w / 2), (x + l + 0.28, y + w / 2)
