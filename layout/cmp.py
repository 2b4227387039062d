"""Draws the comparator on the kit's device and standard cells: klayout -zz -r layout/cmp.py"""

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import RAIL, Channel, Sheet, join, kit_cells, kit_row, new_layout, resistor, riser, row, tap_strip, tie, write  # noqa: E402

SEGMENT = 244.8   # one rppd load segment, 125 kOhm
ROW_PITCH = 1.5

PAIRS = [("inp", "inn"), ("senp", "senn"), ("gp", "gn"), ("dp", "dm"), ("xa", "xb"), ("na", "nb"), ("sa", "sb")]
PORTS = ["inp", "inn", "senp", "senn", "cal", "cal_b", "strobe", "q", "qb", "vbn", "vdd", "vss"]
SIDES = dict(PAIRS + [(b, a) for a, b in PAIRS])


def mirror(specs, swap=True):
    """The right half of a mirror-symmetric row from its left half: devices reversed, source and drain swapped,
    and with swap each net for its partner on the other side."""
    other = lambda net: SIDES.get(net, net) if swap else net  # noqa: E731
    return [(w, l, ng, other(source), other(gate), other(drain)) for w, l, ng, drain, gate, source in reversed(specs)]


def mirrored(sheet, channels, a, b, centre):
    """Risers for a pair's two nets at mirror images about centre, near the middle of what the first serves. They
    keep 1.5 um clear of every other riser, so that neither side couples to a neighbour that the other lacks."""
    served = [channel for channel in channels if channel.tracks(a)]
    xs = sorted(x for channel in served for (name, _), reach in channel.reach.items() if name == a for x in reach)
    ys = {net: [y for channel in served for y in channel.tracks(net)] for net in (a, b)}
    for step in range(2000):
        for x in (xs[len(xs) // 2] + 0.05 * step, xs[len(xs) // 2] - 0.05 * step):
            spots = {a: x, b: 2 * centre - x}
            if abs(spots[a] - spots[b]) > 3.0 and all(
                    sheet.free(spots[net], min(ys[net]), max(ys[net]), 1.5) == spots[net] for net in (a, b)):
                for net in (a, b):
                    riser(sheet, spots[net], net, served)
                return
    raise RuntimeError(f"no mirrored risers for {a} and {b}")


def loads(sheet, x, y, channel):
    """The rppd loads as rows D A B B A A B B A D from y, A the dm side and B the dp side. Each segment's
    heads are joined on M1 stubs to M2 columns beside the array; vdd, dm and dp come down to the channel."""
    # segment ends, (left, right): the chain goes vdd, ld1, ld2, ld3, d and turns at each end
    sides = {"A": ("vdd", "ldm1", "ldm2", "ldm3", "dm"), "B": ("vdd", "ldp1", "ldp2", "ldp3", "dp")}
    order = "DABBAABBAD"
    count = {"A": 0, "B": 0}
    ends = []
    for r, kind in enumerate(order):
        if kind == "D":
            ends.append(("vdd", None))
            continue
        chain, k = sides[kind], count[kind]
        count[kind] += 1
        first, second = chain[k], chain[k + 1]
        ends.append((first, second) if k % 2 == 0 else (second, first))

    left_columns = {"ldm2": 0, "dm": 1, "vdd": 2, "dp": 3, "ldp2": 4}
    right_columns = {"ldm1": 0, "ldm3": 0, "ldp1": 1, "ldp3": 1}
    reach = {}
    for r, (left, right) in enumerate(ends):
        (head_left, cy), (head_right, _) = resistor(sheet, 0.5, SEGMENT, x, y + r * ROW_PITCH)
        if right is None:
            # dummy: both heads on one M1 strip, tied to vdd on the left
            sheet.rect("m1", head_left - 0.15, cy - 0.15, head_right + 0.15, cy + 0.15)
        for net, head, columns, step in ((left, head_left, left_columns, -1), (right, head_right, right_columns, 1)):
            if net is None:
                continue
            bus = head + step * (0.8 + 0.5 * columns[net])
            sheet.rect("m1", min(head, bus) - 0.15, cy - 0.15, max(head, bus) + 0.15, cy + 0.15)
            sheet.cut("m1", bus, cy)
            reach.setdefault((net, bus), []).append(cy)
    for (net, bus), ys in reach.items():
        if net in ("vdd", "dm", "dp"):
            ys = ys + [channel.land(net, bus, "upper")]
        sheet.vertical("m2", bus, min(ys), max(ys))


def cmp(layout, cells):
    sheet = Sheet(layout, "cmp")

    # rows, from the bottom: NMOS (tail, mux, preamplifier pair, latch), PMOS (mux, latch), then the loads
    # Each side's tracks have their partners' neighbours, so that both sides see the same coupling.
    bottom = Channel(sheet, 0.5, [], ["lt", "vss", "xa", "na", "senp", "inp", "gp", "dm", "tail", "dp", "gn", "inn", "senn",
                                      "nb", "xb"])
    y_n = bottom.top + 1.6
    mux_n = [(1.0, 0.13, 1, "senp", "cal", "gp"), (1.0, 0.13, 1, "inp", "cal_b", "gp")]
    # The pair is split in halves, A B B A, so that both sides share one centroid.
    pair = [(5.0, 6.0, 1, "dm", "gp", "tail"), (5.0, 6.0, 1, "dp", "gn", "tail")]
    latch_n = [(1.0, 0.13, 1, "xa", "xb", "na"), (3.0, 0.5, 1, "na", "dp", "lt")]
    nmos = row(sheet, "nmos", 0.6, y_n, [(1.5, 2.0, 1, "tail", "vbn", "vss")] + mux_n + pair + mirror(pair, swap=False) + mirror(mux_n)
               + latch_n + [(2.0, 0.13, 1, "lt", "strobe", "vss")] + mirror(latch_n))
    y_tap_n = tap_strip(sheet, "p", 0.3, nmos[-1].right + 0.45, y_n)

    middle = Channel(sheet, y_n + 5.0 + 1.2, ["cal_b", "gp", "dm", "vbn", "dp", "gn", "cal", "sa", "xa", "strobe", "xb",
                                              "sb", "q", "qb", "vdd"],
                     ["xa", "na", "senp", "inp", "gp", "gn", "inn", "senn", "nb", "xb", "vdd"])

    # SR latch right of the NMOS row, mirrored like the latch it follows
    x_sr = nmos[-1].right + 4.0
    kit_row(sheet, cells, x_sr, y_n, [
        ("sg13g2_inv_1", {"A": "xa", "Y": "sa"}),
        ("sg13g2_nor2_1", {"A": "sa", "B": "q", "Y": "qb"}),
        ("sg13g2_nor2_1", {"A": "sb", "B": "qb", "Y": "q"}),
        ("sg13g2_inv_1", {"A": "xb", "Y": "sb"}),
    ], middle)
    tie(sheet, bottom, "vss", x_sr - 1.2, y_n)
    tie(sheet, middle, "vdd", x_sr - 1.2, y_n + RAIL, "lower")

    y_p = middle.top + 1.6
    mux_p = [(2.0, 0.13, 1, "senp", "cal_b", "gp"), (2.0, 0.13, 1, "inp", "cal", "gp")]
    latch_p = [(0.5, 0.13, 1, "na", "strobe", "vdd"), (0.5, 0.13, 1, "xa", "strobe", "vdd"), (1.0, 0.13, 1, "xa", "xb", "vdd")]
    # the PMOS mux over the NMOS one, the latch's PMOS over its NMOS half
    left = row(sheet, "pmos", nmos[1].x, y_p, mux_p)
    mux_right = row(sheet, "pmos", nmos[6].x, y_p, mirror(mux_p))
    latch = row(sheet, "pmos", nmos[8].x, y_p, latch_p + mirror(latch_p))
    pmos = left + mux_right + latch
    x_well = pmos[-1].right + 0.6
    sheet.rect("nwell", 0.0, y_p - 1.0, x_well + 0.3, y_p + 2.0 + 0.31)
    y_tap_p = tap_strip(sheet, "n", 0.3, x_well, y_p)
    upper = Channel(sheet, y_p + 2.0 + 1.2, ["cal_b", "xa", "strobe", "xb", "cal"], ["dm", "vdd", "dp"])
    channels = (bottom, middle, upper)

    for device in nmos:
        device.wire(bottom, middle)
    for device in pmos:
        device.wire(middle, upper)
    tie(sheet, bottom, "vss", nmos[0].right + 0.375, y_tap_n)
    tie(sheet, middle, "vdd", (left[-1].right + mux_right[0].x) / 2, y_tap_p)

    loads(sheet, 4.0, upper.top + 2.0, upper)

    # The strobe rises on the latch's axis, so that its edge reaches both sides alike. The pairs' risers go in
    # after the static nets' risers, so that they keep clear of those too.
    centre = (nmos[4].right + nmos[5].x) / 2
    latch_centre = (nmos[9].x + nmos[9].right) / 2
    served = [channel for channel in channels if channel.tracks("strobe")]
    ys = [y for channel in served for y in channel.tracks("strobe")]
    riser(sheet, sheet.free(latch_centre, min(ys), max(ys)), "strobe", served)
    join(sheet, channels, ["vdd", "cal", "cal_b"])
    for a, b in PAIRS[:4]:
        mirrored(sheet, channels, a, b, centre)
    for a, b in PAIRS[4:6]:
        mirrored(sheet, channels, a, b, latch_centre)

    # Ports come out on their M3 tracks at the left edge. The two sides of each pair get tracks of the
    # same span, so that both carry the same wiring.
    for channel in channels:
        for net in PORTS:
            for y in channel.tracks(net)[:1]:
                channel.reach.setdefault((net, y), []).append(0.3)
        for a, b in PAIRS:
            for half in channel.halves.values():
                if a in half and b in half:
                    xs = channel.reach.get((a, half[a]), []) + channel.reach.get((b, half[b]), [])
                    if xs:
                        for net in (a, b):
                            channel.reach.setdefault((net, half[net]), []).extend([min(xs), max(xs)])
    names = set(PORTS)
    for channel in channels:
        channel.finish(names)
    assert not names, names
    return sheet


def main():
    layout = new_layout()
    cmp(layout, kit_cells(layout, os.environ["PDK_ROOT"], ["sg13g2_inv_1", "sg13g2_nor2_1"]))
    write(layout, "cmp")


main()
