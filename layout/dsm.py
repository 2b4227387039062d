"""Assembles the drawn blocks and the logic's buffers into the modulator: klayout -zz -r layout/dsm.py"""

import os
import re
import sys

import pya

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from draw import CUT, LAYERS, OUT, RAIL, TRACK, Sheet, kit_cells, new_layout, nm, write  # noqa: E402

ROOT = os.path.join(HERE, "..")

# Blocks from left to right above the bus. The clock generator sits next to the integrators, which
# take most of its phases, and the bias next to the comparator, which reads vsense.
ORDER = ["int1", "int2", "clkgen", "cmp", "bias"]

# The bus, from the blocks down: (net, width). vsense runs between two vss tracks at the top, with the
# quiet analog nets below it, vdd between them and the logic, and every clock at the bottom, as far from
# vsense as the bus allows.
BUS = [("vss", 1.0), ("vsense", TRACK), ("vss", TRACK), ("vref", TRACK), ("vocm", TRACK), ("vbn", TRACK),
       ("vinp", TRACK), ("vinn", TRACK), ("y1p", TRACK), ("y1n", TRACK), ("y2p", TRACK), ("y2n", TRACK),
       ("vdd", 1.0), ("cal", TRACK), ("calb0", TRACK), ("cal_a", TRACK), ("cal_b", TRACK),
       ("code4", TRACK), ("code3", TRACK), ("code2", TRACK), ("code1", TRACK), ("code0", TRACK),
       ("c4", TRACK), ("c3", TRACK), ("c2", TRACK), ("c1", TRACK), ("c0", TRACK), ("q", TRACK),
       ("clk", TRACK), ("strobe", TRACK), ("dac_p", TRACK), ("dac_n", TRACK), ("p1", TRACK), ("p1_b", TRACK),
       ("p1d", TRACK), ("p1d_b", TRACK), ("p2", TRACK), ("p2_b", TRACK), ("p2d", TRACK), ("p2d_b", TRACK),
       ("vss", 1.0)]
SPACE = 0.26      # between bus tracks
PITCH = 0.8       # of the M4 verticals in a gap and of the pins
WIRE = 0.2
END = 0.145

# Kit cells of the logic's buffers: port order of their netlists, and Via1 spots on their M1 pins
KIT_PORTS = {"sg13g2_buf_1": ["X", "A", "VDD", "VSS"], "sg13g2_inv_1": ["Y", "A", "VDD", "VSS"]}
SPOTS = {"sg13g2_buf_1": {"A": (0.48, 2.095), "X": (1.45, 2.6)}, "sg13g2_inv_1": {"A": (0.47, 1.685), "Y": (0.97, 2.9)}}

PIN_LENGTH = 1.0  # of each pin's M4 in the LEF, from the lower edge
PORTS = ["vinp", "vinn", "vref", "clk", "cal", "code4", "code3", "code2", "code1", "code0", "q", "vdd", "vss"]


def subcircuit_ports(name):
    """The port list of a subcircuit of our own, from its file in circuits/."""
    with open(os.path.join(ROOT, "circuits", f"{name}.sp")) as handle:
        for line in handle:
            words = line.split()
            if words[:2] == [".subckt", name]:
                return words[2:]
    raise RuntimeError(f"no subcircuit {name}")


def instances():
    """dsm's instances from circuits/dsm.sp: [(name, cell, {port: net})]."""
    found, inside = [], False
    with open(os.path.join(ROOT, "circuits", "dsm.sp")) as handle:
        for line in handle:
            words = line.split()
            if words[:2] == [".subckt", "dsm"]:
                inside, ports = True, words[2:]
            elif words[:1] == [".ends"]:
                inside = False
            elif inside and words and words[0].startswith("x"):
                cell = words[-1]
                names = KIT_PORTS.get(cell) or subcircuit_ports(cell)
                if len(names) != len(words) - 2:
                    raise RuntimeError(f"{words[0]}: {len(words) - 2} nets for {len(names)} ports")
                found.append((words[0], cell, dict(zip(names, words[1:-1]))))
    assert ports == PORTS, ports
    return found


class Block:
    """A drawn leaf copied in from build/gds, its port labels taken off and kept as {port: (x, y)} on M3."""

    def __init__(self, layout, name):
        source = pya.Layout()
        source.read(os.path.join(OUT, f"{name}.gds"))
        top = source.top_cell()
        self.cell = layout.create_cell(name)
        self.cell.copy_tree(top)
        self.labels = {}
        texts = layout.layer(LAYERS["m3"][0], 25)
        for shape in list(self.cell.shapes(texts).each()):
            if shape.is_text():
                self.labels[shape.text.string] = (shape.text.x / 1000, shape.text.y / 1000)
                self.cell.shapes(texts).erase(shape)
        box = self.cell.bbox()
        self.left, self.bottom, self.right, self.top = box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000
        self.m3 = pya.Region(self.cell.begin_shapes_rec(layout.layer(*LAYERS["m3"])))

    def clear_left(self, x, y):
        """Whether an M3 stub from the block's left edge to the label at (x, y) meets only the label's own track."""
        stub = pya.Region(pya.Box(nm(self.left), nm(y - TRACK / 2 - 0.21), nm(x), nm(y + TRACK / 2 + 0.21)))
        own = pya.Region(pya.Box(nm(x) - 5, nm(y) - 5, nm(x) + 5, nm(y) + 5))
        others = self.m3.interacting(stub).not_interacting(own)
        return others.is_empty()


def main():
    layout = new_layout()
    sheet = Sheet(layout, "dsm")
    blocks = {name: Block(layout, name) for name in ORDER}
    found = instances()

    # every net that joins two or more places
    places = {}
    for instance, cell, nets in found:
        for port, net in nets.items():
            places.setdefault(net, []).append((instance, cell, port))
    for net in PORTS:
        places.setdefault(net, []).append(("pin", None, net))
    routed = {net for net, where in places.items() if len(where) > 1}
    missing = routed - {net for net, _ in BUS}
    assert not missing, f"nets with no bus track: {missing}"

    # bus tracks, from the top down
    y_row = 2.0
    y = y_row + RAIL + 3.0
    tracks = {}
    for net, width in reversed(BUS):
        y += width / 2
        tracks.setdefault(net, []).append(y)
        y += width / 2 + SPACE
    bus_top = y
    widths = {}
    for net, width in BUS:
        widths.setdefault(net, width)

    reach = {}

    def join(net, x, y_from, from_above):
        """An M4 vertical at x from y_from to the net's nearest track, with a Via3 at each end."""
        ys = tracks[net]
        y_track = max(ys) if from_above else min(ys)
        sheet.vertical("m4", x, y_track, y_from, WIRE)
        sheet.cut("m3", x, y_track)
        reach.setdefault((net, y_track), []).append(x)

    # blocks in a row above the bus, each with its gap on the left for its verticals, right of the pins
    x = 2.0 + PITCH * len(PORTS) + 2.0
    y_blocks = bus_top + 4.0
    by_instance = {instance: (cell, nets) for instance, cell, nets in found}
    placed = {}
    for name in ORDER:
        block = blocks[name]
        instance = next(i for i, (cell, _) in by_instance.items() if cell == name)
        nets = by_instance[instance][1]
        ports = [port for port, net in nets.items() if net in routed]
        shielded = [port for port in ports if nets[port] == "vsense"]
        others = [port for port in ports if port not in shielded]
        # vsense takes the column that faces the other end of its track, so that no vertical of
        # either gap crosses the track
        partner = next(cell for _, cell, other in found if cell != name and "vsense" in other.values())
        order = (others + shielded) if ORDER.index(partner) > ORDER.index(name) else (shielded + others)
        count = len(order) + 2 * len(shielded)
        dx = x + count * PITCH + 2.0 - block.left
        dy = y_blocks - block.bottom
        sheet.place(block.cell, dx, dy)
        column = x + PITCH
        for port in order:
            if port not in block.labels:
                raise RuntimeError(f"{name}: no label for port {port}")
            lx, ly = block.labels[port]
            if not block.clear_left(lx, ly):
                raise RuntimeError(f"{name}: the M3 stub of {port} meets another net on its way to the edge")
            if nets[port] == "vsense":
                column += PITCH
                for side in (-PITCH, PITCH):
                    join("vss", column + side, ly + dy + 1.0, True)
            sheet.horizontal("m3", ly + dy, column, lx + dx, TRACK)
            sheet.cut("m3", column, ly + dy)
            join(nets[port], column, ly + dy, True)
            column += PITCH * (2 if nets[port] == "vsense" else 1)
        placed[name] = (dx + block.left, dx + block.right)
        x = dx + block.right + 2.0
    width = x

    # the logic's buffers in one row of kit cells under the bus, their pins rising on M2
    kit = kit_cells(layout, os.environ["PDK_ROOT"], ["sg13g2_buf_1", "sg13g2_inv_1"])
    start = x_cell = placed["bias"][0] + 10.0  # under the bias, which takes the buffered codes
    for instance, cell, nets in found:
        if cell not in KIT_PORTS:
            continue
        sheet.place(kit[cell], x_cell, y_row)
        for pin, (px, py) in SPOTS[cell].items():
            sheet.cut("m1", x_cell + px, y_row + py)
            y_track = min(tracks[nets[pin]])
            sheet.vertical("m2", x_cell + px, y_row + py, y_track, WIRE)
            sheet.cut("m2", x_cell + px, y_track)
            reach.setdefault((nets[pin], y_track), []).append(x_cell + px)
        # abutted as in the kit's rows: the outline reaches 0.24 um beyond the cell's site
        x_cell += kit[cell].bbox().width() / 1000 - 0.48
    row_end = x_cell
    for rail, net, step in ((y_row, "vss", 1.1), (y_row + RAIL, "vdd", 0.5)):
        sheet.rect("m1", start - 1.5, rail - 0.22, row_end + 1.5, rail + 0.22)
        for px in (start - step, row_end + step):
            sheet.cut("m1", px, rail)
            y_track = min(tracks[net])
            sheet.vertical("m2", px, rail, y_track, WIRE)
            sheet.cut("m2", px, y_track)
            reach.setdefault((net, y_track), []).append(px)

    # pins at the lower edge, on M4
    for n, net in enumerate(PORTS):
        px = 2.0 + PITCH * n
        y_track = min(tracks[net])
        sheet.vertical("m4", px, END, y_track, WIRE)
        sheet.cut("m3", px, y_track)
        reach.setdefault((net, y_track), []).append(px)
        sheet.label("m4", net, px, 0.3)

    # every track of vss and vdd joined at both ends of the bus
    for net in ("vss", "vdd"):
        for px in (width - 1.0, width - 1.0 - PITCH) if net == "vss" else (width - 1.0 - 2 * PITCH,):
            ys = tracks[net]
            if len(ys) > 1:
                sheet.vertical("m4", px, min(ys), max(ys), WIRE)
                for y_track in ys:
                    sheet.cut("m3", px, y_track)
                    reach.setdefault((net, y_track), []).append(px)

    for (net, y_track), xs in reach.items():
        sheet.horizontal("m3", y_track, min(xs), max(xs), widths[net])

    write(layout, "dsm")
    lef(sheet, layout)


def lef(sheet, layout):
    """build/gds/dsm.lef: the cell's size, its pins at the lower edge and every metal layer as obstruction."""
    box = sheet.cell.bbox()
    assert box.left >= 0 and box.bottom >= 0, "the cell must lie in the first quadrant"
    width, height = box.right / 1000, box.top / 1000
    names = {"m1": "Metal1", "m2": "Metal2", "m3": "Metal3", "m4": "Metal4", "m5": "Metal5", "tm1": "TopMetal1"}
    lines = ["VERSION 5.8 ;", "BUSBITCHARS \"[]\" ;", "DIVIDERCHAR \"/\" ;", "", "MACRO dsm", "  CLASS BLOCK ;",
             "  ORIGIN 0 0 ;", "  FOREIGN dsm 0 0 ;", f"  SIZE {width:.3f} BY {height:.3f} ;"]
    texts = layout.layer(LAYERS["m4"][0], 25)
    m4 = layout.layer(*LAYERS["m4"])
    for shape in sheet.cell.shapes(texts).each():
        net, point = shape.text.string, pya.Point(shape.text.x, shape.text.y)
        piece = next(s.box for s in sheet.cell.shapes(m4).each() if s.is_box() and s.box.contains(point))
        use = {"vdd": "POWER", "vss": "GROUND"}.get(net, "SIGNAL")
        direction = "OUTPUT" if net == "q" else "INOUT" if use != "SIGNAL" else "INPUT"
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT", "      LAYER Metal4 ;",
                  f"        RECT {piece.left / 1000:.3f} {piece.bottom / 1000:.3f} {piece.right / 1000:.3f} "
                  f"{PIN_LENGTH:.3f} ;", "    END", f"  END {net}"]
    lines.append("  OBS")
    for metal, name in names.items():
        region = pya.Region(sheet.cell.begin_shapes_rec(layout.layer(*LAYERS[metal])))
        if not region.is_empty():
            # Metal4 stays open along the pins' first micrometre, where a router reaches them
            outline = region.bbox()
            bottom = max(outline.bottom / 1000, PIN_LENGTH) if metal == "m4" else outline.bottom / 1000
            lines += [f"    LAYER {name} ;", f"      RECT {outline.left / 1000:.3f} {bottom:.3f} "
                      f"{outline.right / 1000:.3f} {outline.top / 1000:.3f} ;"]
    lines += ["  END", "END dsm", "", "END LIBRARY", ""]
    with open(os.path.join(OUT, "dsm.lef"), "w") as handle:
        handle.write("\n".join(lines))


main()
