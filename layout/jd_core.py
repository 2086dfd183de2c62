# ==========================================================================================
# jd_core.py  gain stage, comparator and the drawn core
# ==========================================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as kdb

import devices as dv
import passives as ps

RING      = 0.41    # p-tap guard ring
MARGIN    = 0.6     # ring to the nearest row or track
PITCH     = 0.5     # channel track pitch
NEAR      = 0.9     # pitch of the tracks next to the rows
ROW_GAP   = 0.6
WELL_GAP  = 1.27
PIN       = 1.2     # pin stub outside the ring
PIN_H     = 0.6
PIN_PAIR  = 0.9     # pitch of the two pins of a pair
SIDE      = 0.35    # tap ring of the isolated p-well to the rows beside it
STRAP_GAP = 0.5     # between the vddo and vsso straps


# ---- block assembly ----------------------------------------------------------------------
class Group:
    """Pins and outline of something drawn in a block, in the same form as devices.Row."""

    def __init__(self):
        self.pins = {}
        self.bbox = None
        self.well = None
        self.exits = {}


def measure(draw):
    """Draw a part at the origin of a scratch layout, for its outline and pins."""
    scratch = kdb.Layout()
    scratch.dbu = 0.001
    return draw(scratch, scratch.create_cell("part"), 0.0, 0.0)


def mos(kind, segments, **options):
    def draw(layout, cell, x, y):
        return dv.mos_row(layout, cell, kind, x, y, segments, **options)
    return draw


def resistors(pairs, w, l):
    """res_high_po side by side with their lower heads joined; pairs lists (lower, upper).

    The implant outlines stand 0.9 um apart because rpm.2 asks 0.84.
    """
    def draw(layout, cell, x, y):
        group = Group()
        width, height = ps.res_high_po_size(w, l)
        left = x + 0.4 + (width - w) / 2
        centres = []
        for index, (_, upper) in enumerate(pairs):
            low, high, _ = ps.res_high_po(layout, cell, left, y, w, l)
            centre = left + w / 2
            centres.append(centre)
            dv.rect(layout, cell, dv.VIA, centre - 0.075, y + 0.3, centre + 0.075, y + 0.45)
            level = high.bottom / 1000 + 0.3 + index * 0.7
            dv.rect(layout, cell, dv.VIA, centre - 0.075, level + 0.085, centre + 0.075,
                    level + 0.235)
            group.pins.setdefault(upper, []).append(
                dv.wire(layout, cell, "met2", x, level, centre + 0.16, level + 0.32))
            left += width + 0.9
        group.pins.setdefault(pairs[0][0], []).append(
            dv.wire(layout, cell, "met2", x, y + 0.215, centres[-1] + 0.16, y + 0.535))
        group.bbox = (x, y - 0.6, left - 0.5 - (width - w) / 2, y + height + 0.2)
        return group
    return draw


def output_stage(nmos, pmos, local=None):
    """The nfet row in an isolated p-well on vsso, the pfet row above the hole in the deep
    n-well's own n-well on vddo.

    Each supply gets a met1 and met2 plate from its bar down to its tap ring, and a met3
    strap from the plate to the bottom of the part, listed in exits as (x1, x2). Neither
    supply is in pins, so the block's channel never carries them. The net local, a drain
    in both rows that is also a south gate in both, is joined inside the part and is not
    in pins either.
    """
    def draw(layout, cell, x, y):
        group = Group()
        ring = ps.TAP_W + 0.4
        hole_x = x + ps.NW_OUT + ps.DNW_HOLE
        hole_y = y + ps.NW_OUT + ps.DNW_HOLE

        # rows
        nmos_x = hole_x + ring + SIDE
        lower = nmos(layout, cell, nmos_x, hole_y + ring + SIDE - measure(nmos).bbox[1])
        hole = (hole_x, hole_y, lower.bbox[2] + SIDE + ring, lower.bbox[3] + SIDE + ring)
        pmos_x = hole_x - 0.4
        upper = pmos(layout, cell, pmos_x, hole[3] + ring + SIDE - measure(pmos).bbox[1])
        outer = (x + ps.NW_OUT, y + ps.NW_OUT, max(hole[2] + ps.DNW_HOLE, upper.bbox[2] + 0.4),
                 upper.bbox[3] + 0.4)
        ps.isolated_pwell(layout, cell, hole, outer)

        # supply plates
        plates = {}
        for net, row, ring_y, left in (("vsso", lower, hole[1] + 0.4, nmos_x),
                                       ("vddo", upper, hole[3] + 0.4, pmos_x)):
            bar = row.pins.pop(net)[0][1]
            plate = (left, ring_y, bar.right / 1000, bar.top / 1000)
            dv.rect(layout, cell, dv.MET1, *plate)
            dv.rect(layout, cell, dv.MET2, *plate)
            dv.cuts(layout, cell, dv.VIA, left, ring_y, plate[2], bar.bottom / 1000 - 0.1,
                    0.15, 0.17, 0.085)
            plates[net] = plate

        # straps
        middle = dv.snap((nmos_x + plates["vsso"][2]) / 2)
        spans = {"vddo": (nmos_x, middle - STRAP_GAP / 2),
                 "vsso": (middle + STRAP_GAP / 2, plates["vsso"][2])}
        for net, (left, right) in spans.items():
            plate = plates[net]
            dv.rect(layout, cell, dv.MET3, left, y, right, plate[3])
            dv.cuts(layout, cell, dv.VIA2, left, plate[1], right, plate[3], 0.2, 0.2, 0.09)
            group.exits[net] = (left, right)

        if local:
            local_strap(layout, cell, local, lower, upper, pmos_x)

        for row in (lower, upper):
            for net, shapes in row.pins.items():
                group.pins.setdefault(net, []).extend(shapes)
        group.bbox = (x, y, outer[2] + ps.NW_OUT, outer[3] + ps.NW_OUT)
        return group
    return draw


def local_strap(layout, cell, net, lower, upper, left):
    """Join a net's drain and gate in each row, and the two rows by a met3 strap at left.

    In each row the drain's met1 stripe crosses the li of the net's own south gate strap,
    and one mcon there joins them, so neither row needs a track in the channel.
    """
    bars, gates = [], []
    for row in (lower, upper):
        shapes = sorted((shape for _, shape in row.pins.pop(net)), key=lambda box: box.bottom)
        bar, gate = shapes[0], shapes[-1]
        drain = bar.right / 1000 - dv.STRIPE / 2
        level = (gate.bottom + gate.top) / 2000
        dv.rect(layout, cell, dv.MCON, drain - 0.085, level - 0.085, drain + 0.085,
                level + 0.085)
        bars.append(bar)
        gates.append(gate)

    # lower row's gate stub up to the upper row's bar
    ends = []
    for shape in (gates[0], bars[1]):
        low, high = shape.bottom / 1000, shape.top / 1000
        dv.rect(layout, cell, dv.MET2, left, low, shape.left / 1000 + 0.1, high)
        centre = (low + high) / 2
        dv.rect(layout, cell, dv.VIA2, left + 0.1, centre - 0.1, left + 0.3, centre + 0.1)
        ends.append(centre)
    dv.rect(layout, cell, dv.MET3, left, ends[0] - 0.2, left + 0.4, ends[1] + 0.2)


def block(layout, name, parts, ports, labelled, pairs=(), near=(), east=()):
    """Stack the parts bottom to top right of a met1 track channel, inside a p-tap ring.

    Every net with more than one met2 bar gets a track; vss is joined on the ring itself.
    Both nets of each of pairs get tracks of the same length and pins 0.9 um apart, the
    first net above. The nets of near take the tracks next to the rows, the last one
    nearest. Each port leaves on met2 across the ring's left side, or the right side for
    those in east. A part may list exits, met3 straps that run down across the ring's
    bottom side. Returns (cell, pins).
    """
    cell = layout.create_cell(name)

    # measure
    sizes, count = [], {}
    for draw in parts:
        drawn = measure(draw)
        well = (drawn.well[1], drawn.well[3]) if drawn.well else None
        sizes.append((drawn.bbox[1], drawn.bbox[3], well))
        for net, shapes in drawn.pins.items():
            count[net] = count.get(net, 0) + len(shapes)
    # each net of a pair runs between two tracks of one supply, so both see the same
    # neighbours; the first pair lies next to the ring and the others next to the rows
    paired = [net for pair in pairs for net in pair]
    shields = ["vss", "vdd"][:len(pairs)]
    nets = sorted(net for net in count
                  if (count[net] > 1 or net in paired) and net not in paired + shields)
    close = [net for net in near if net in nets]
    nets = [net for net in nets if net not in close]
    groups = [[shield, pair[0], shield, pair[1], shield] for pair, shield in zip(pairs, shields)]
    if groups:
        nets = nets + [net for group in groups for net in group]
    nets += close
    columns, x = [], RING + MARGIN
    for index, net in enumerate(nets):
        if index:
            x += NEAR if net in close or nets[index - 1] in close else PITCH
        columns.append((net, x))
    track = dict(columns)
    x += PITCH + 0.3

    # place
    pins, right, exits = {}, x, {}
    cursor, well_top = RING + MARGIN, None
    for draw, (bottom, top, well) in zip(parts, sizes):
        y = cursor - bottom
        if well and well_top is not None:
            y = max(y, well_top + WELL_GAP - well[0])
        drawn = draw(layout, cell, x, y)
        for net, shapes in drawn.pins.items():
            pins.setdefault(net, []).extend(shapes)
        for net, (left, end) in getattr(drawn, "exits", {}).items():
            exits[net] = (left, end, drawn.bbox[1])
        right = max(right, drawn.bbox[2])
        cursor = drawn.bbox[3] + ROW_GAP
        well_top = drawn.well[3] if drawn.well else None
    width, height = right + MARGIN + RING, cursor - ROW_GAP + MARGIN + RING
    dv.guard_ring(layout, cell, 0, 0, width, height, "p")

    # join
    spans = {}
    for pair, shield in zip(pairs, shields):
        centres = [(shape.bottom + shape.top) / 2000 for net in pair for _, shape in pins[net]]
        for net in pair + (shield,):
            spans[net] = (min(centres), max(centres))
    # vss bars join the ring's right side, away from the channel. The shields drop to the
    # ring's bottom side on met1, to keep the vss bars from crossing the other tracks.
    for net, column in columns:
        if net == "vss":
            dv.rect(layout, cell, dv.MET1, column - 0.15, 0, column + 0.15, spans["vss"][1] + 0.16)
        else:
            dv.join(layout, cell, column, pins[net], span=spans.get(net))
    dv.join(layout, cell, width - RING / 2, pins["vss"])

    # pins of a pair sit one above the other, the second net lower, on their own tracks
    result, taken, taken_east = {}, [], []
    metal = kdb.Region(cell.shapes(layout.layer(*dv.MET2)))
    for pair in pairs:
        low, high = spans[pair[0]]
        reach = max(track[net] for net in pair) + 0.3
        y = low
        while y + PIN_PAIR <= high:
            levels = (y + PIN_PAIR, y)
            lanes = kdb.Region()
            for level in levels:
                lanes.insert(dv.box(-PIN, level - 0.44, reach, level + 0.44))
            apart = all(abs(level - other) > PIN_H + 0.2 for level in levels for other in taken)
            if apart and metal.interacting(lanes).is_empty():
                break
            y = dv.snap(y + 0.05)
        else:
            raise ValueError("no room for the pins of " + pair[0])
        for net, level in zip(pair, levels):
            dv.wire(layout, cell, "met2", -PIN, level - 0.16, track[net] + 0.16, level + 0.16)
            dv.rect(layout, cell, dv.VIA, track[net] - 0.075, level - 0.075, track[net] + 0.075,
                    level + 0.075)
            taken.append(level)
            result[net] = [dv.wire(layout, cell, "met2", -PIN, level - PIN_H / 2, -0.2,
                                   level + PIN_H / 2)]

    # other ports leave along one of their bars
    for port in sorted(ports, key=lambda net: len(pins[net])):
        if port in result:
            continue
        choices = sorted(pins[port], key=lambda item: item[1].bottom)
        for layer, shape in choices:
            centre = (shape.bottom + shape.top) / 2000
            others = taken_east if port in east else taken
            if all(abs(centre - other) > PIN_H + 0.2 for other in others):
                break
        else:
            raise ValueError("no room for pin " + port)
        if port in east:
            taken_east.append(centre)
            dv.wire(layout, cell, "met2", shape.right / 1000 - 0.1, shape.bottom / 1000,
                    width + PIN, shape.top / 1000)
            result[port] = [dv.wire(layout, cell, "met2", width + 0.2, centre - PIN_H / 2,
                                    width + PIN, centre + PIN_H / 2)]
            continue
        taken.append(centre)
        dv.wire(layout, cell, "met2", -PIN, shape.bottom / 1000, shape.left / 1000 + 0.1,
                shape.top / 1000)
        result[port] = [dv.wire(layout, cell, "met2", -PIN, centre - PIN_H / 2, -0.2,
                                centre + PIN_H / 2)]
    # supplies of a part that leave on met3 at the bottom
    for net, (left, end, top) in exits.items():
        dv.rect(layout, cell, dv.MET3, left, -PIN, end, top)
        result[net] = [(dv.MET3, dv.box(left, -PIN, end, -0.2))]

    if labelled:
        for port, shapes in result.items():
            layer, shape = shapes[0]
            centre = shape.center()
            if layer == dv.MET3:
                dv.label(layout, cell, "met3", port, centre.x / 1000, centre.y / 1000)
                continue
            x = width + PIN / 2 + 0.1 if port in east else -PIN / 2 - 0.1
            dv.label(layout, cell, "met2", port, x, centre.y / 1000)
    return cell, result


# ---- jd_gs -------------------------------------------------------------------------------
def draw_jd_gs(layout, labelled=False):
    pair_a = ["fp", "fn", "fn", "fp"] * 2
    pair_b = ["fn", "fp", "fp", "fn"] * 2
    sources = ["vdd", "fp"] * 5 + ["vdd", "fn"] * 5 + ["vdd"]
    parts = [
        resistors([("vdd", "gn"), ("vdd", "gp")], 1.0, 5.1),

        # pair in two ABBA rows, one the mirror of the other
        mos("nfet_01v8_lvt", [(0.25, 2.5, pair_a, ["gn", "cs", "gp", "cs"] * 2 + ["gn"])],
            south=("fn",), tap="vss", order=["gn", "cs", "gp"]),
        mos("nfet_01v8_lvt", [(0.25, 2.5, pair_b, ["gp", "cs", "gn", "cs"] * 2 + ["gp"])],
            south=("fp",), tap="vss", order=["gp", "cs", "gn"]),
        # mirrors in fingers of their reference's width, since the kit's models are binned by
        # finger width and a mixed ratio is off by up to 30 %
        mos("nfet_01v8", [(0.3, 4, ["nb", "nb"], ["nb", "vss", "pb"]),
                          (0.3, 4, ["nb"] * 30, ["vss", "cs"] * 15 + ["vss"])], tap="vss"),

        # followers in wells of their own, A BB A; dummies sit on the well's net
        mos("pfet_01v8_lvt", [(0.35, 1.75, ["inp"] * 4, ["fp", "vss"] * 2 + ["fp"])],
            dummy="fp", tap="fp"),
        mos("pfet_01v8_lvt", [(0.35, 1.75, ["inn"] * 8, ["fn", "vss"] * 4 + ["fn"])],
            dummy="fn", tap="fn"),
        mos("pfet_01v8_lvt", [(0.35, 1.75, ["inp"] * 4, ["fp", "vss"] * 2 + ["fp"])],
            dummy="fp", tap="fp"),

        mos("pfet_01v8", [(0.5, 2, ["pb"], ["pb", "vdd"]),
                          (0.5, 8, ["vbp"], ["vdd", "nb"]),
                          (0.5, 2, ["pb"] * 20, sources)], tap="vdd"),
    ]
    ports = ["vdd", "vss", "inp", "inn", "gp", "gn", "vbp"]
    return block(layout, "jd_gs", parts, ports, labelled, [("inp", "inn"), ("gp", "gn")])


# ---- jd_cmp ------------------------------------------------------------------------------
def draw_jd_cmp(layout, labelled=False):
    abba = ["inp", "inn", "inn", "inp"]
    baab = ["inn", "inp", "inp", "inn"]
    loads_a = ["c1n", "c1p", "c1p", "c1n"]
    loads_b = ["c1p", "c1n", "c1n", "c1p"]
    second_a = ["c1n"] + ["c1p"] * 6 + ["c1n"]
    second_b = ["c1p"] * 3 + ["c1n"] * 2 + ["c1p"] * 3
    parts = [
        # HIT buffer, TRIG gate and driver on the output supplies. hb is joined inside the
        # part and the gates of out sit north, away from hb's straps, because coupling from
        # out to hb is multiplied by the first inverter's gain near its threshold. tb, which
        # moves with hb, takes the bar next to hb's.
        output_stage(
            mos("nfet_01v8", [(0.15, 2, ["out"], ["hb", "vsso"]),
                              (0.15, 2, ["hb", "arm", "hit", "hit", "arm"] + ["tb"] * 4,
                               ["hit", "vsso", "gm", "tb", "gm", "vsso", "trig", "vsso", "trig",
                                "vsso"])],
                dummy="vsso", south=("hb", "hit", "tb", "arm"),
                order=["hb", "tb", "hit", "trig", "gm", "vsso"]),
            mos("pfet_01v8", [(0.15, 2, ["out", "out"], ["vddo", "hb", "vddo"]),
                              (0.15, 2, ["hb", "hb", "hit", "arm", "arm", "hit"] + ["tb"] * 8,
                               ["vddo", "hit", "vddo", "tb", "vddo", "tb"] + ["vddo", "trig"] * 4
                               + ["vddo"])],
                dummy="vddo", south=("hb",), order=["hb", "tb", "hit", "trig", "vddo"]),
            local="hb"),

        # mirror and power-down
        mos("nfet_01v8", [(0.15, 1, ["enb"], ["out", "vss"]),
                          (0.15, 2, ["na"] * 8, ["na"] + ["vss", "out"] * 3 + ["vss", "na"]),
                          (0.15, 0.42, ["en"], ["enb", "vss"])],
            south=("na",), tap="vss", order=["out", "na", "enb"]),

        # second-stage pair beside the diode loads, then the first-stage pair and its tail, so
        # that out and na stay within the lower rows. XMpb has three times XMpa's fingers.
        mos("pfet_01v8_lvt", [(0.35, 3, second_a, ["na"] + ["ps2", "out"] * 3 + ["ps2", "na"]),
                              (0.35, 3, loads_a, ["c1n", "vdd", "c1p", "vdd", "c1n"])],
            south=("c1p",), tap="vdd", order=["out", "na", "ps2", "c1n", "vdd", "c1p"]),
        mos("pfet_01v8_lvt", [(0.35, 3, second_b, ["out", "ps2"] * 2 + ["na"] + ["ps2", "out"] * 2),
                              (0.35, 3, loads_b, ["c1p", "vdd", "c1n", "vdd", "c1p"])],
            south=("c1n",), tap="vdd", order=["out", "na", "ps2", "c1p", "vdd", "c1n"]),

        # first-stage pair in ABBA rows
        mos("nfet_01v8_lvt", [(0.15, 2, abba, ["c1n", "cs", "c1p", "cs", "c1n"])],
            south=("inn",), tap="vss", order=["c1n", "cs", "c1p"]),
        mos("nfet_01v8_lvt", [(0.15, 2, baab, ["c1p", "cs", "c1n", "cs", "c1p"])],
            south=("inp",), tap="vss", order=["c1p", "cs", "c1n"]),

        mos("nfet_01v8", [(0.3, 2, ["nb"] * 17, ["nb"] + ["vss", "cs"] * 8 + ["vss"])], tap="vss"),

        # bias device, second-stage header and the EN inverter's pfet. The 8 um finger sets
        # the height of every gate strap in the row, which only the static gates share.
        mos("pfet_01v8", [(0.5, 8, ["vbp"], ["nb", "vdd"]),
                          (0.15, 5, ["enb"] * 8, ["vdd", "ps2"] * 4 + ["vdd"]),
                          (0.15, 1, ["en"], ["enb", "vdd"])],
            tap="vdd", order=["nb", "ps2", "enb", "vdd"]),
    ]
    ports = ["vdd", "vss", "inp", "inn", "en", "arm", "hit", "trig", "vbp", "c1p", "c1n"]
    return block(layout, "jd_cmp", parts, ports, labelled, [("c1p", "c1n"), ("inp", "inn")],
                 near=["tb", "na", "trig", "hit", "out"], east=["hit", "trig"])


# ---- top ---------------------------------------------------------------------------------
# block ports in .subckt order, and the core's nets they land on
BLOCKS = [
    ("jd_parep", ["vdd", "vss", "vssin", "rep", "vbp", "vbpc"],
                 ["vdd", "vss", "vssin", "rep", "vbp", "vbpc"]),
    ("jd_pa",    ["vdd", "vss", "vssin", "in", "pa", "vbp", "vbpc"],
                 ["vdd", "vss", "vssin", "in", "pa", "vbp", "vbpc"]),
    ("jd_gs",    ["vdd", "vss", "inp", "inn", "gp", "gn", "vbp"],
                 ["vdd", "vss", "pa", "ref", "gp", "gn", "vbp"]),
    ("jd_cmp",   ["vdd", "vss", "vddo", "vsso", "inp", "inn", "en", "arm", "hit", "trig", "vbp",
                  "c1p", "c1n"],
                 ["vdd", "vss", "vddo", "vsso", "gp", "gn", "en", "arm", "hit", "trig", "vbp",
                  "c1p", "c1n"]),
]
SUPPLIES  = ["vdd", "vss", "vssin"]
OUTPUT    = ["vddo", "vsso"]
BAND      = ["vbp", "vssin", "pa", "vss", "ref", "vbpc", "gp", "vdd", "gn"]
PAIRS     = {("pa", "ref"), ("gp", "gn"), ("c1p", "c1n")}
SHIELDS   = {("pa", "ref"): "vss", ("gp", "gn"): "vdd"}
TRACK     = 0.8     # met3 pitch in the gaps
CLEAR     = 1.5     # met3 from a block that may hold MIM capacitors
LINE      = 0.4
RAIL      = 1.0
DECAP_GAP = 1.0     # decoupling cell's ring to the clamp's
CHANNEL   = 3.6     # gap right of the comparator's east pins


def edge(shape, bbox):
    """Side of the block outline that a pin box lies on."""
    if shape.left <= bbox.left:
        return "left"
    if shape.right >= bbox.right:
        return "right"
    if shape.bottom <= bbox.bottom:
        return "bottom"
    raise ValueError("pin on the top edge")


def draw_core(layout):
    import jd_pa

    drawers = {"jd_parep": jd_pa.draw_jd_parep, "jd_pa": jd_pa.draw_jd_pa,
               "jd_gs": draw_jd_gs, "jd_cmp": draw_jd_cmp}
    core = layout.create_cell("jd_core")

    # draw the blocks
    blocks = []
    for name, ports, nets in BLOCKS:
        cell, pins = drawers[name](layout)
        bbox = cell.bbox()
        sides = {"left": [], "right": [], "bottom": []}
        for port, net in zip(ports, nets):
            for layer, shape in pins[port]:
                sides[edge(shape, bbox)].append((net, shape))

        # one slot a pin, bottom up; the two nets of a pair never take neighbouring slots
        slots = {}
        for side in ("left", "right"):
            slots[side], slot, last = [], 0, None
            for net, shape in sorted(sides[side], key=lambda item: item[1].bottom):
                if (last, net) in PAIRS or (net, last) in PAIRS:
                    slot += 1
                slots[side].append((net, shape, slot))
                slot, last = slot + 1, net
                if net == "pa" and name == "jd_pa":
                    slots[side].append(("ref", None, slot + 1))
                    slot, last = slot + 2, "ref"
        clear = MARGIN if name in ("jd_gs", "jd_cmp") else CLEAR
        blocks.append((name, cell, bbox, sides, slots, clear))

    # place them in a row, gaps wide enough for the tracks
    def used(slots):
        return slots[-1][2] + 1 if slots else 0

    placed, cursor = [], 0.0
    for name, cell, bbox, sides, slots, clear in blocks:
        cursor += clear + used(slots["left"]) * TRACK
        shift = kdb.Trans(dv.um(cursor) - bbox.left, -bbox.bottom)
        core.insert(kdb.CellInstArray(cell.cell_index(), shift))
        placed.append((bbox.transformed(shift), sides, slots, shift, clear))
        cursor += bbox.width() / 1000 + clear + used(slots["right"]) * TRACK

    # tracks from every pin down to the band
    drops, straps = {}, {}
    for bbox, sides, slots, shift, clear in placed:
        for net, shape in sides["bottom"]:
            pin = shape.transformed(shift)
            if net in OUTPUT:
                straps[net] = pin
                continue
            drops.setdefault(net, []).append(((pin.left + pin.right) / 2000,
                                              (pin.bottom + pin.top) / 2000, True))
        for side in ("left", "right"):
            step = 1 if side == "right" else -1
            edge_x = (bbox.right if side == "right" else bbox.left) / 1000
            last = (None, None, None)
            for net, shape, slot in slots[side]:
                x = edge_x + step * (clear + slot * TRACK)

                # ref starts beside the preamplifier's output, without a pin of its own
                if shape is None:
                    drops.setdefault(net, []).append((x, y, False))
                else:
                    pin = shape.transformed(shift)
                    y = (pin.bottom + pin.top) / 2000
                    stub = sorted([edge_x, x + step * 0.25])
                    dv.wire(layout, core, "met2", stub[0], pin.bottom / 1000, stub[1], pin.top / 1000)
                    drops.setdefault(net, []).append((x, y, True))

                # the free slot between the two nets of a pair holds a supply track
                shield = SHIELDS.get((last[0], net)) or SHIELDS.get((net, last[0]))
                if shield and slot == last[2] + 2:
                    drops[shield].append((x - step * TRACK, min(y, last[1]), False))
                last = (net, y, slot)

    # band, for every net that more than one pin shares
    levels, y = {}, -CLEAR
    for net in BAND:
        height = RAIL if net in SUPPLIES else LINE
        levels[net] = (y - height, y)
        y -= height + 0.4
    clamp, edges = clamp_straps(layout, core, drops, levels)
    for net, pin in straps.items():
        edges[net] = (pin.left / 1000, pin.right / 1000, pin.top / 1000)
    ring = placed[-1][0].right / 1000 - PIN
    bottom = decaps(layout, core, levels, clamp, edges, cursor, ring)
    for net, (left, right, top) in edges.items():
        dv.wire(layout, core, "met3", left, bottom, right, top)
        dv.label(layout, core, "met3", net, (left + right) / 2, bottom + 1.0)
    for net, points in drops.items():
        if net == "in":
            continue
        if len(points) == 1:
            x, y, _ = points[0]
            dv.label(layout, core, "met2", net, x, y)
            continue
        low, high = levels[net]
        for x, top, stub in points:
            dv.wire(layout, core, "met3", x - LINE / 2, min(low, top + 0.25), x + LINE / 2,
                    max(high, top + 0.25))
            dv.cuts(layout, core, dv.VIA2, x - LINE / 2, low, x + LINE / 2, high, 0.2, 0.2, 0.09)
            if stub:
                dv.rect(layout, core, dv.VIA2, x - 0.1, top - 0.1, x + 0.1, top + 0.1)
        xs = [x for x, _, _ in points]
        dv.wire(layout, core, "met2", min(xs) - 0.3, low, max(xs) + 0.3, high)
        if net == "ref":
            x, y, _ = points[0]
            dv.label(layout, core, "met3", net, x, y)
        else:
            dv.label(layout, core, "met2", net, min(xs), (low + high) / 2)
    return core


def clamp_straps(layout, core, drops, levels):
    """Place the input clamp below the band, under the preamplifier's pa drop, and wire it.

    The in and vsscl straps carry the clamp's current, so they are met3 as wide as half the
    clamp row and run on to the core's bottom edge, where both pins are labelled. The copy
    line runs beside the vsscl strap, on the side away from in, to a pin of its own there.
    The preamplifier's in pin carries no current and gets a plain line. pa rises straight
    into the preamplifier's own pa drop, which keeps that net short, and the ring ties to the
    vss band. Returns the clamp's outline and the three straps as (x1, x2, y of their lower
    end).
    """
    import jd_pa

    cell, places = jd_pa.draw_jd_clamp(layout)
    width, height = places["size"]
    pa_x = min(x for x, _, _ in drops["pa"])
    band_bottom = min(low for low, _ in levels.values())
    x0 = dv.snap(pa_x - places["pa"][0])
    y0 = dv.snap(band_bottom - CLEAR - height)
    core.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(dv.um(x0), dv.um(y0))))
    edges = {}

    # in strap, and a line to the preamplifier's pin
    left, right = x0 + places["in"][0], x0 + places["in"][1]
    dv.wire(layout, core, "met3", left, y0, right, y0 + height + 1.0)
    pin_x, pin_y, _ = drops["in"][0]
    route = y0 + height + 0.6
    dv.wire(layout, core, "met3", pin_x - LINE / 2, route, left + 0.1, route + LINE)
    dv.wire(layout, core, "met3", pin_x - LINE / 2, route, pin_x + LINE / 2, pin_y + 0.5)
    dv.cuts(layout, core, dv.VIA2, pin_x - 0.3, pin_y - 0.5, pin_x + 0.3, pin_y + 0.5, 0.2, 0.2, 0.09)
    edges["in"] = (left, right, y0 + 1.0)

    # vsscl strap
    left, right = x0 + places["vsscl"][0], x0 + places["vsscl"][1]
    dv.wire(layout, core, "met3", left, y0, right, y0 + places["vsscl_top"])
    edges["vsscl"] = (left, right, y0 + 1.0)

    # copy line
    left, right = x0 + places["copy"][0], x0 + places["copy"][1]
    dv.wire(layout, core, "met3", left, y0, right, y0 + places["copy_top"])
    edges["copy"] = (left, right, y0 + 1.0)

    # pa into the preamplifier's drop, and a vss tie from the ring
    landing_x, landing_y = places["pa"]
    dv.wire(layout, core, "met3", x0 + landing_x - LINE / 2, y0 + landing_y - 0.25,
            x0 + landing_x + LINE / 2, levels["pa"][1])
    tie = x0 + sum(places["vsscl"]) / 2
    low, high = places["ring"]
    dv.via_stack(layout, core, tie - 0.25, y0 + low, tie + 0.25, y0 + high, "met1", "met3")
    drops["vss"].append((tie, y0 + low - 0.25, False))
    return (x0, y0, x0 + width, y0 + height), edges


def decaps(layout, core, levels, clamp, edges, right, ring):
    """Place the two decoupling cells and wire them; returns the core's new bottom edge.

    Xdeca sits left of the clamp with its top level with the clamp's, so its pos and neg pins
    rise straight into the vdd and vss rails and sub joins neg along the top edge. Xdeco
    stands on the bottom edge right of the comparator with its pins facing the vddo and vsso
    straps, and its sub reaches the comparator's ring, whose outer right edge is at ring.
    right is the core's right edge before Xdeco.
    """
    import jd_decap
    import jd_decap_mim

    cell, pins = jd_decap.draw_jd_decap(layout)
    bbox = cell.dbbox()
    clamp_x, clamp_y, _, clamp_top = clamp

    # Xdeca
    shift = kdb.DTrans(dv.snap(clamp_x - DECAP_GAP - bbox.right), dv.snap(clamp_top - bbox.top))
    core.insert(kdb.DCellInstArray(cell.cell_index(), shift))
    placed = {net: shapes[0][1].to_dtype(layout.dbu).transformed(shift)
              for net, shapes in pins.items()}
    for net, rail in (("pos", "vdd"), ("neg", "vss")):
        pin = placed[net]
        low, high = levels[rail]
        dv.wire(layout, core, "met3", pin.left, pin.bottom, pin.right, high)
        dv.cuts(layout, core, dv.VIA2, pin.left, low, pin.right, high, 0.2, 0.2, 0.09)

    # The bridge reaches 0.3 um under the pins, onto the top of the cell's wide neg strap,
    # because a gap of 0.2 um there breaks the 0.4 um spacing of wide met3.
    dv.wire(layout, core, "met3", placed["neg"].left, placed["sub"].bottom - 0.3,
            placed["sub"].right, placed["sub"].top)
    bottom = min(clamp_y, bbox.bottom + shift.disp.y)

    # Xdeco
    cell, pins = jd_decap_mim.draw_jd_decap_mim(layout)
    bbox = cell.dbbox()
    shift = kdb.DTrans(dv.snap(right + CHANNEL - bbox.left), dv.snap(bottom - bbox.bottom))
    core.insert(kdb.DCellInstArray(cell.cell_index(), shift))
    placed = {net: shapes[0][1].to_dtype(layout.dbu).transformed(shift)
              for net, shapes in pins.items()}

    # vsso runs straight across, vddo passes under the vsso strap on met2
    pos, neg = placed["pos"], placed["neg"]
    vddo, vsso = edges["vddo"], edges["vsso"]
    dv.wire(layout, core, "met3", vsso[0], neg.bottom, neg.right, neg.top)
    hop = vsso[1] + 0.4
    dv.cuts(layout, core, dv.VIA2, vddo[0], pos.bottom, vddo[1], pos.top, 0.2, 0.2, 0.09)
    dv.wire(layout, core, "met2", vddo[0], pos.bottom, hop + 1.2, pos.top)
    dv.cuts(layout, core, dv.VIA2, hop, pos.bottom, hop + 1.2, pos.top, 0.2, 0.2, 0.09)
    dv.wire(layout, core, "met3", hop, pos.bottom, pos.right, pos.top)

    # sub to the comparator's ring on met1
    sub = placed["sub"]
    dv.wire(layout, core, "met1", ring - RING, sub.bottom, sub.right, sub.top)
    return bottom


def main(path):
    layout = kdb.Layout()
    layout.dbu = 0.001
    draw_core(layout)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
