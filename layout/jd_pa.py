# ==========================================================================================
# jd_pa.py  preamplifier, its quarter-scale replica and the input clamp
# ==========================================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as kdb

import devices as dv
import passives as ps

# ---- floorplan (um) ----------------------------------------------------------------------
RING      = 0.41    # outer p-tap ring on vss
TRACK_X   = 1.3     # first channel track
TRACK     = 0.9     # track pitch, also the bottom pin pitch
FOOT      = 1.0     # bottom of every track
PIN       = 1.2     # pin depth outside the ring
PIN_W     = 0.6
WELL_EDGE = 2.7     # bottom of the deep n-well
TO_WELL   = 1.2     # last track to the deep n-well
IN_HOLE   = 1.2     # p-well hole edge to the input row or the resistors
CHAIN     = 1.3     # feedback resistor pitch, so that rpm, psdm and npc merge
ROW_GAP   = 0.6
CAP_GAP   = 2.0
TAB       = 1.6     # tab level pitch above the capacitors
MARGIN    = 0.6
RF_W      = 1.0     # XRf, each of the replica's four copies too
RF_L      = 9.0
RFL_W     = 0.35    # XRfl
RFL_L     = 25.0


# ---- helpers -----------------------------------------------------------------------------
def _measure(draw):
    scratch = kdb.Layout()
    scratch.dbu = 0.001
    return draw(scratch, scratch.create_cell("part"), 0.0, 0.0)


def _mos(kind, segments, **options):
    def draw(layout, cell, x, y):
        return dv.mos_row(layout, cell, kind, x, y, segments, **options)
    return draw


class Block:
    """The cell being drawn and the met2 pieces of each net that its track will join."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.pieces = {}

    def add(self, net, shape):
        self.pieces.setdefault(net, []).append((dv.MET2, shape))

    def row(self, draw, x, bottom):
        """Draw a MOS row with its bbox bottom at the given height; returns it and its y."""
        y = bottom - _measure(draw).bbox[1]
        row = draw(self.layout, self.cell, x, y)
        for net, shapes in row.pins.items():
            self.pieces.setdefault(net, []).extend(shapes)
        return row, y

    def stub(self, net, head, y):
        """met2 piece for a track at height y from a resistor head, with a met1 jog if needed."""
        left, right = head.left / 1000, head.right / 1000
        low, high = head.bottom / 1000, head.top / 1000
        if low + 0.2 <= y <= high - 0.2:
            centre = dv.snap((left + right) / 2)
        else:
            centre = dv.snap(right + 0.5)
            middle = dv.snap((low + high) / 2)
            dv.rect(self.layout, self.cell, dv.MET1, left, middle - 0.2, centre + 0.16, middle + 0.2)
            dv.rect(self.layout, self.cell, dv.MET1, centre - 0.16, min(middle, y) - 0.2,
                    centre + 0.16, max(middle, y) + 0.2)
        y = dv.snap(y)
        dv.via_stack(self.layout, self.cell, centre - 0.16, y - 0.16, centre + 0.16, y + 0.16,
                     "met1", "met2")
        self.add(net, dv.box(centre - 0.16, y - 0.16, centre + 0.16, y + 0.16))


def _resistors(block, chain, x, y, w, l, pitch=CHAIN):
    """Resistors side by side, lower heads at y; chain lists (lower, upper) nets.

    Heads of one net next to each other are bridged on met1. Returns the heads of the nets
    that leave the chain, and the outline of the last resistor.
    """
    heads = []
    for index, (lower, upper) in enumerate(chain):
        low, high, outline = ps.res_high_po(block.layout, block.cell, x + index * pitch, y, w, l)
        heads.append(((lower, low), (upper, high)))
    ends = {}
    for end in (0, 1):
        for index, pair in enumerate(heads):
            net, shape = pair[end]
            neighbours = [heads[other][end] for other in (index - 1, index + 1)
                          if 0 <= other < len(heads) and heads[other][end][0] == net]
            if neighbours:
                other = neighbours[0][1]
                dv.rect(block.layout, block.cell, dv.MET1, min(shape.left, other.left) / 1000,
                        shape.bottom / 1000 + 0.4, max(shape.right, other.right) / 1000,
                        shape.top / 1000 - 0.4)
            else:
                ends[net] = shape
    return ends, outline


def _cap_tabs(block, top, bottom, top_net, bottom_net, capm, level):
    """Bring the bottom plate up on met3 and the top plate up on met4, each down to met2.

    The bottom plate's via2 sits at level, the top plate's one tab pitch higher, so the top
    plate's met3 landing stays clear of every capm by more than Magic's 1.34 um.
    """
    x = capm.left / 1000
    plate_top = bottom.top / 1000
    dv.rect(block.layout, block.cell, dv.MET3, x - 0.14, plate_top - 0.1, x + 0.86, level + 0.8)
    dv.via_stack(block.layout, block.cell, x - 0.14, level, x + 0.86, level + 0.8, "met2", "met3")
    block.add(bottom_net, dv.box(x - 0.14, level, x + 0.86, level + 0.8))

    upper = level + TAB
    dv.rect(block.layout, block.cell, dv.MET4, x + 3.0, top.top / 1000 - 0.5, x + 4.0, upper + 0.8)
    dv.via_stack(block.layout, block.cell, x + 3.0, upper, x + 4.0, upper + 0.8, "met2", "met4")
    block.add(top_net, dv.box(x + 3.0, upper, x + 4.0, upper + 0.8))


# ---- block ---------------------------------------------------------------------------------
def _amplifier(layout, name, output, gate, chain, input_row, well_rows, caps, cap_base, ports,
               labelled):
    """Channel of met1 tracks on the left, then the isolated p-well with the input row and
    the feedback resistors, the pfet rows above it and the gate filter resistor to their
    right, all in one deep n-well. MIM capacitors sit over the devices."""
    block = Block(layout, name)
    tracks = ["vbp", "vbpc", "vdd", "vssin", gate, "vbpf", "src", output]
    track_x = {net: TRACK_X + index * TRACK for index, net in enumerate(tracks)}
    well_left = track_x[output] + TO_WELL
    hole_left = well_left + ps.DNW_HOLE
    hole_bottom = WELL_EDGE + ps.DNW_HOLE

    # ---- isolated p-well contents ----
    chain_x = hole_left + 1.6
    row_x = chain_x + (len(chain) - 1) * CHAIN + RF_W + 0.6
    row, row_y = block.row(input_row, row_x, hole_bottom + IN_HOLE)
    ends, _ = _resistors(block, chain, chain_x, row_y, RF_W, RF_L)
    chain_top = row_y + RF_L + 2 * ps.HEAD + ps.IMPLANT
    hole = (hole_left, hole_bottom, row.bbox[2] + IN_HOLE,
            max(row.bbox[3] + IN_HOLE, chain_top + 1.4))

    # Feedback leaves at heights inside the input row's diffusion, where the row has no met2.
    lower = 0.46
    for net, head in ends.items():
        if head.bottom / 1000 > row_y + ps.HEAD:
            block.stub(net, head, head.top / 1000 - 1.86)
        else:
            block.stub(net, head, row_y + lower)
            lower += 1.0

    # ---- pfet rows and the gate filter ----
    bottom = hole[3] + 0.81 + 0.5
    drawn = []
    for draw in well_rows:
        well_row, y = block.row(draw, hole_left, bottom)
        drawn.append((well_row, y))
        bottom = well_row.bbox[3] + ROW_GAP
    filter_x = max(r.bbox[2] for r, _ in drawn) + 1.0
    low, high, outline = ps.res_high_po(layout, block.cell, filter_x, drawn[0][1], RFL_W, RFL_L)
    block.stub("vbp", low, drawn[0][1] + 1.0)
    block.stub("vbpf", high, drawn[1][1] + 6.0)

    # ---- deep n-well, rings and taps ----
    device_top = max(drawn[-1][0].bbox[3], outline.top / 1000)
    device_right = max(hole[2] + ps.DNW_HOLE - 0.4, outline.right / 1000 + 0.5)
    outer = (well_left, WELL_EDGE, device_right + 0.4, device_top + ps.DNW_HOLE)
    ntap, ptap = ps.isolated_pwell(layout, block.cell, hole, outer)
    for net, y in (("vssin", hole[1] + 0.6), ("vdd", hole[1] - 0.6)):
        ring_x = hole[0] + 0.6 if net == "vssin" else hole[0] - 0.6
        dv.via_stack(layout, block.cell, ring_x - 0.16, y - 0.16, ring_x + 0.16, y + 0.16,
                     "met1", "met2")
        block.add(net, dv.box(ring_x - 0.16, y - 0.16, ring_x + 0.16, y + 0.16))

    # ---- capacitors ----
    base = hole[1] if cap_base == "hole" else drawn[0][0].bbox[1]
    tallest = max(l for _, l, _, _ in caps)
    cap_x, right, placed = well_left + 0.6, outer[2], []
    for w, l, top_net, bottom_net in caps:
        y = base + tallest - l
        top, plate, _ = ps.cap_mim_m3_1(layout, block.cell, cap_x, y, w, l)
        placed.append((top, plate, top_net, bottom_net, dv.box(cap_x, y, cap_x + w, y + l)))
        right = max(right, cap_x + w + ps.CAP_CLEAR)
        cap_x += w + CAP_GAP
    level = max(base + tallest, device_top) + TAB
    for top, plate, top_net, bottom_net, capm in placed:
        _cap_tabs(block, top, plate, top_net, bottom_net, capm, level)
        level += 2 * TAB
    summit = level - TAB + 0.8

    # ---- outer ring ----
    width = max(right, outer[2] + ps.NW_OUT) + MARGIN + RING
    height = max(summit, outer[3] + ps.NW_OUT) + MARGIN + RING
    dv.guard_ring(layout, block.cell, 0, 0, width, height, "p")

    # ---- tracks and pins ----
    pins = {}
    for net in tracks:
        x = track_x[net]
        if net == output:
            foot = dv.box(x - 0.3, FOOT, width + PIN, FOOT + PIN_W)
            pins[net] = dv.box(width + 0.2, FOOT, width + PIN, FOOT + PIN_W)
            dv.rect(layout, block.cell, dv.MET2, x - 0.3, FOOT, width + PIN, FOOT + PIN_W)
        elif net in ports:
            foot = dv.box(x - 0.3, FOOT, x + 0.3, FOOT + 0.32)
            pins[net] = dv.box(x - PIN_W / 2, -PIN, x + PIN_W / 2, -0.2)
            dv.rect(layout, block.cell, dv.MET2, x - PIN_W / 2, -PIN, x + PIN_W / 2, FOOT + 0.32)
        else:
            foot = None
        shapes = block.pieces[net] + ([(dv.MET2, foot)] if foot else [])
        dv.join(layout, block.cell, x, shapes)
    vss_x = track_x[output] + 0.5
    dv.via_stack(layout, block.cell, vss_x - PIN_W / 2, 0.045, vss_x + PIN_W / 2, 0.365,
                 "met1", "met2")
    dv.rect(layout, block.cell, dv.MET2, vss_x - PIN_W / 2, -PIN, vss_x + PIN_W / 2, 0.365)
    pins["vss"] = dv.box(vss_x - PIN_W / 2, -PIN, vss_x + PIN_W / 2, -0.2)

    result = {}
    for port in ports:
        result[port] = [(dv.MET2, pins[port])]
        if labelled:
            centre = pins[port].center()
            dv.label(layout, block.cell, "met2", port, centre.x / 1000, centre.y / 1000)
    return block.cell, result


# ---- jd_pa ---------------------------------------------------------------------------------
def draw_jd_pa(layout, labelled=False):
    input_row = _mos("nfet_01v8_lvt", [(0.5, 12, ["in"] * 24, ["vssin", "pa"] * 12 + ["vssin"])],
                     dummy="vssin", order=["pa", "vssin"])
    well_rows = [
        _mos("pfet_01v8", [(0.25, 12, ["vbpc"] * 28, ["src", "pa"] * 14 + ["src"])],
             order=["pa", "src"]),
        _mos("pfet_01v8", [(0.5, 12, ["vbpf"] * 28, ["vdd", "src"] * 14 + ["vdd"])],
             tap="vdd", order=["src", "vdd"]),
    ]
    caps = [(32, 32, "vbpf", "vdd")]
    ports = ["vdd", "vss", "vssin", "in", "pa", "vbp", "vbpc"]
    return _amplifier(layout, "jd_pa", "pa", "in", [("pa", "in")], input_row, well_rows, caps,
                      "well", ports, labelled)


# ---- jd_parep ------------------------------------------------------------------------------
def draw_jd_parep(layout, labelled=False):
    input_row = _mos("nfet_01v8_lvt", [(0.5, 12, ["gate"] * 6, ["vssin", "rep"] * 3 + ["vssin"])],
                     dummy="vssin", order=["rep", "vssin"])

    # XMld and XMdac share every terminal, so they sit in one row as two diffusions
    well_rows = [
        _mos("pfet_01v8", [(0.25, 12.5, ["vbpc"] * 8, ["src", "rep"] * 4 + ["src"])],
             order=["rep", "src"]),
        _mos("pfet_01v8", [(0.5, 12, ["vbpf"] * 7, ["vdd", "src"] * 4),
                           (0.5, 8, ["vbpf"] * 2, ["src", "vdd", "src"])],
             tap="vdd", order=["src", "vdd"]),
    ]
    chain = [("rep", "f1"), ("f2", "f1"), ("f2", "f3"), ("gate", "f3")]
    caps = [(45, 45, "gate", "vssin"), (16, 16, "vbpf", "vdd")]
    ports = ["vdd", "vss", "vssin", "rep", "vbp", "vbpc"]
    return _amplifier(layout, "jd_parep", "rep", "gate", chain, input_row, well_rows, caps,
                      "hole", ports, labelled)


# ---- input clamp ---------------------------------------------------------------------------
CLAMP_W    = 10.0    # clamp finger width, 12 fingers
COPY_W     = 2.0     # copy finger width, one finger
SENSE_W    = 4.0     # sense finger width, 2 fingers
PULL_L     = 12.5    # each of the four pull-down resistors
PULL_PITCH = 1.2     # so that their rpm merges
STRAP_GAP  = 0.5     # between the in and vsscl straps over the clamp


def draw_jd_clamp(layout):
    """Clamp row on the left, a track channel, the sense row and the pull-down chain.

    The clamp's in and vsscl bars drop via2 into two met3 straps that the core carries to its
    edge, the in strap over the left half of the row and the vsscl strap over the right half,
    where a met2 plate over the diffusion also ties the vsscl stripes. The copy device ends
    the clamp row in a diffusion of its own, its source facing the clamp's last vsscl stripe,
    and its drain lands on a third met3 line right of the vsscl strap. The chain's vsscl end
    reaches that strap on met2 over the ring's south side. The ring itself is vss. Returns
    the cell and a dict of places in its own um: the three strap spans (x1, x2), the tops of
    the vsscl and copy straps, the pa landing (x, y), the ring's north side (y1, y2) and the
    cell's size.
    """
    block = Block(layout, "jd_clamp")
    cell = block.cell
    places = {}

    # ---- clamp row, copy at its right end ----
    clamp_row, clamp_y = block.row(
        _mos("nfet_01v8", [(0.15, CLAMP_W, ["clamp"] * 12, ["vsscl", "in"] * 6 + ["vsscl"]),
                           (0.15, COPY_W, ["clamp"], ["vsscl", "copy"])],
             dummy="vsscl", order=["in", "vsscl", "copy"], apart=["copy"]),
        RING + MARGIN, RING + MARGIN)
    first = RING + MARGIN + dv.PAD + dv.EXIT_GAP + (2 * dv.SD + 0.15) + dv.BREAK + dv.SD / 2
    contacts = [first + index * (dv.SD + 0.15) for index in range(13)]
    middle = dv.snap((contacts[5] + contacts[7]) / 2)
    in_bar = block.pieces["in"][0][1]
    source_bar = block.pieces["vsscl"][0][1]

    # vsscl stripes onto a met2 plate over the diffusion
    plate = (contacts[0] - 0.13, clamp_y + 0.3, contacts[-1] + 0.13, clamp_y + CLAMP_W - 0.3)
    dv.rect(layout, cell, dv.MET2, *plate)
    for x in contacts[::2]:
        dv.cuts(layout, cell, dv.VIA, x - 0.13, plate[1], x + 0.13, plate[3], 0.15, 0.17, 0.055)

    # via2 into the straps: in on the left half, vsscl on the right half
    in_span = (contacts[0] - 0.3, middle - STRAP_GAP / 2)
    source_span = (middle + STRAP_GAP / 2, contacts[-1] + 0.3)
    dv.cuts(layout, cell, dv.VIA2, in_span[0] + 0.2, in_bar.bottom / 1000, in_span[1] - 0.1,
            in_bar.top / 1000, 0.2, 0.2, 0.06)
    dv.cuts(layout, cell, dv.VIA2, source_span[0] + 0.1, source_bar.bottom / 1000, contacts[-1],
            source_bar.top / 1000, 0.2, 0.2, 0.06)
    dv.cuts(layout, cell, dv.VIA2, source_span[0] + 0.1, plate[1], plate[2], plate[3], 0.2, 0.2,
            0.09)
    places["in"] = in_span
    places["vsscl"] = source_span
    places["vsscl_top"] = plate[3] + 0.1

    # copy drain onto met3, below the vsscl bar
    copy_bar = block.pieces["copy"][0][1]
    drain = dv.snap((copy_bar.left + copy_bar.right) / 2000)
    landing = (drain - 0.2, copy_bar.top / 1000 - 0.4, drain + 0.2, copy_bar.top / 1000)
    dv.via_stack(layout, cell, *landing, "met2", "met3")
    places["copy"] = (landing[0], landing[2])
    places["copy_top"] = landing[3]

    # ---- sense row ----
    channel = clamp_row.bbox[2] + 0.6
    tracks = {"in": channel, "clamp": channel + 0.5}
    sense_x = channel + 1.6
    sense, _ = block.row(
        _mos("pfet_01v8", [(0.15, SENSE_W, ["pa"] * 2, ["in", "clamp", "in"])],
             dummy="in", tap="in", order=["clamp", "in"]),
        sense_x, RING + MARGIN)
    gate_pin = sense.pins["pa"][0][1]
    centre = (gate_pin.bottom + gate_pin.top) / 2000
    landing = (sense_x - 0.9, centre - 0.25, sense_x + 0.1, centre + 0.25)
    dv.rect(layout, cell, dv.MET2, *landing)
    dv.via_stack(layout, cell, landing[0], landing[1], landing[0] + 0.5, landing[3], "met2", "met3")
    places["pa"] = (landing[0] + 0.25, centre)

    # ---- pull-down chain, both ends at the bottom ----
    chain = [("vsscl", "pull1"), ("pull2", "pull1"), ("pull2", "pull3"), ("clamp", "pull3")]
    chain_x = sense.bbox[2] + 1.0 + (ps.RPM_MIN - RFL_W) / 2
    ends, outline = _resistors(block, chain, chain_x, RING + MARGIN + ps.IMPLANT, RFL_W, PULL_L,
                               PULL_PITCH)
    block.stub("clamp", ends["clamp"], dv.snap(ends["clamp"].top / 1000 - 0.4))

    # chain end to the vsscl strap, on met2 over the ring, which is vss
    head = ends["vsscl"]
    head_x1, head_x2 = head.left / 1000, head.right / 1000
    head_y = head.bottom / 1000
    dv.cuts(layout, cell, dv.VIA, head_x1, head_y + 0.1, head_x2, head_y + 1.1, 0.15, 0.17, 0.085)
    dv.rect(layout, cell, dv.MET2, head_x1, 0.05, head_x2, head_y + 1.1)
    dv.rect(layout, cell, dv.MET2, source_span[0], 0.05, head_x2, 0.45)
    dv.cuts(layout, cell, dv.VIA2, source_span[0], 0.05, source_span[1], 0.45, 0.2, 0.2, 0.06)

    # ---- tracks, ring ----
    for net, x in tracks.items():
        dv.join(layout, cell, x, block.pieces[net])
    top = max(outline.top / 1000, clamp_row.bbox[3], sense.bbox[3])
    width = outline.right / 1000 + MARGIN + RING
    height = top + MARGIN + RING
    dv.guard_ring(layout, cell, 0, 0, width, height, "p")
    places["ring"] = (height - RING, height)
    places["size"] = (width, height)
    return cell, places
