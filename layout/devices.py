# ==========================================================================================
# devices.py  MOS rows, tap rings, via stacks and labels
# ==========================================================================================
import math

import klayout.db as kdb

# ---- layers ----------------------------------------------------------------------------
NWELL = (64, 20)
DIFF  = (65, 20)
TAP   = (65, 44)
POLY  = (66, 20)
LICON = (66, 44)
LI    = (67, 20)
MCON  = (67, 44)
MET1  = (68, 20)
VIA   = (68, 44)
MET2  = (69, 20)
VIA2  = (69, 44)
MET3  = (70, 20)
VIA3  = (70, 44)
MET4  = (71, 20)
NSDM  = (93, 44)
PSDM  = (94, 20)
NPC   = (95, 20)
LVTN  = (125, 44)

METALS = {"li": LI, "met1": MET1, "met2": MET2, "met3": MET3, "met4": MET4}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
STACK  = ["li", "met1", "met2", "met3", "met4"]

# cut layer, size, space and margin inside the metal above and below it
CUTS = {"li":   (MCON, 0.17, 0.19, 0.06),
        "met1": (VIA,  0.15, 0.17, 0.085),
        "met2": (VIA2, 0.20, 0.20, 0.09),
        "met3": (VIA3, 0.20, 0.20, 0.09)}

# ---- row geometry (um) -------------------------------------------------------------------
SD         = 0.29    # source or drain between gates, one licon column
BREAK      = 0.27    # diffusion gap between segments and dummies
ENDCAP     = 0.13
GATE_OFF   = 0.36    # diffusion edge to the first gate bar
GATE_BAR   = 0.37
GATE_PITCH = 0.60
BAR        = 0.32    # met2 bar of a source or drain net
BAR_PITCH  = 0.56
STRIPE     = 0.26    # met1 over a source or drain
PAD        = 0.32    # exit pad, li to met2
EXIT_GAP   = 0.30
TAP_W      = 0.41
WELL       = 0.18    # n-well past p-diffusion and n-tap
IMPLANT    = 0.125
KINDS = {"nfet_01v8": ("n", False), "nfet_01v8_lvt": ("n", True),
         "pfet_01v8": ("p", False), "pfet_01v8_lvt": ("p", True)}


def um(value):
    return int(round(value * 1000))


def snap(value):
    return round(value * 200) / 200


def box(x1, y1, x2, y2):
    """Box in database units from corners in um."""
    return kdb.Box(um(x1), um(y1), um(x2), um(y2))


def rect(layout, cell, layer, x1, y1, x2, y2):
    """Draw a rectangle given in um on a (layer, datatype) and return its Box."""
    shape = box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(layout.layer(*layer)).insert(shape)
    return shape


def cuts(layout, cell, layer, x1, y1, x2, y2, size, space, margin):
    """Fill a region with square cuts, centred, at least margin inside its edges."""
    pitch = size + space
    nx = max(1, int(math.floor((x2 - x1 - 2 * margin + space) / pitch + 1e-9)))
    ny = max(1, int(math.floor((y2 - y1 - 2 * margin + space) / pitch + 1e-9)))
    x0 = snap((x1 + x2 - (nx * pitch - space)) / 2)
    y0 = snap((y1 + y2 - (ny * pitch - space)) / 2)
    for i in range(nx):
        for j in range(ny):
            rect(layout, cell, layer, x0 + i * pitch, y0 + j * pitch,
                 x0 + i * pitch + size, y0 + j * pitch + size)


def wire(layout, cell, metal, x1, y1, x2, y2):
    """Rectangle on a metal named li, met1 to met4; returns (layer, Box) for a pin list."""
    return METALS[metal], rect(layout, cell, METALS[metal], x1, y1, x2, y2)


def via_stack(layout, cell, x1, y1, x2, y2, lower, upper):
    """Metal on every level from lower to upper over the region, with cuts between them.

    The region must be at least 0.38 um square where via2 or via3 is part of the stack.
    """
    levels = STACK[STACK.index(lower):STACK.index(upper) + 1]
    for metal in levels:
        rect(layout, cell, METALS[metal], x1, y1, x2, y2)
    for metal in levels[:-1]:
        layer, size, space, margin = CUTS[metal]
        cuts(layout, cell, layer, x1, y1, x2, y2, size, space, margin)


def label(layout, cell, metal, text, x, y):
    """Text on the label purpose of a metal (li, met1 to met4) at (x, y) um."""
    layer = layout.layer(*LABELS[metal])
    cell.shapes(layer).insert(kdb.Text(text, kdb.Trans(um(x), um(y))))


# ---- tap rings ---------------------------------------------------------------------------
def guard_ring(layout, cell, x1, y1, x2, y2, kind="p", width=TAP_W):
    """Tap ring whose outer edge is the box, with li and met1 over it.

    kind "p" draws a p-tap ring (vss), "n" an n-tap ring (vdd) on an n-well that fills the
    whole box, so pfet rows inside share it. Returns the four met1 sides as (layer, Box).
    """
    implant = PSDM if kind == "p" else NSDM
    sides = [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
             (x1, y1 + width, x1 + width, y2 - width), (x2 - width, y1 + width, x2, y2 - width)]
    metal = []
    for number, (sx1, sy1, sx2, sy2) in enumerate(sides):
        rect(layout, cell, TAP, sx1, sy1, sx2, sy2)
        rect(layout, cell, LI, sx1, sy1, sx2, sy2)
        metal.append((MET1, rect(layout, cell, MET1, sx1, sy1, sx2, sy2)))

        # the vertical sides stop short of the corners so cuts never overlap
        inset = 0.0 if number < 2 else 0.12
        cuts(layout, cell, LICON, sx1, sy1 + inset, sx2, sy2 - inset, 0.17, 0.17, 0.12)
        cuts(layout, cell, MCON, sx1, sy1 + inset, sx2, sy2 - inset, 0.17, 0.19, 0.08)

    ring = kdb.Region(box(x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT))
    ring -= kdb.Region(box(x1 + width + IMPLANT, y1 + width + IMPLANT,
                           x2 - width - IMPLANT, y2 - width - IMPLANT))
    cell.shapes(layout.layer(*implant)).insert(ring)
    if kind == "n":
        rect(layout, cell, NWELL, x1 - WELL, y1 - WELL, x2 + WELL, y2 + WELL)
    return metal


# ---- MOS rows ----------------------------------------------------------------------------
class Row:
    """A drawn row. pins maps each net to its met2 bars and stubs as (layer, Box) tuples,
    all of which reach the row's left edge x unless kept apart. bbox and well are (x1, y1,
    x2, y2) in um."""

    def __init__(self):
        self.pins = {}
        self.bbox = None
        self.well = None

    def add(self, net, shape):
        self.pins.setdefault(net, []).append((MET2, shape))


def _contact_column(layout, cell, x, y1, y2):
    """licon column over a source or drain from y1 to y2, li over it; returns li extent."""
    count = max(1, int(math.floor((y2 - y1 - 0.12 + 0.17) / 0.34 + 1e-9)))
    start = snap((y1 + y2 - (count * 0.34 - 0.17)) / 2)
    for i in range(count):
        rect(layout, cell, LICON, x - 0.085, start + i * 0.34, x + 0.085, start + i * 0.34 + 0.17)
    bottom, top = start - 0.08, start + count * 0.34 - 0.17 + 0.08
    if top - bottom < 0.35:
        middle = (top + bottom) / 2
        bottom, top = snap(middle - 0.175), snap(middle + 0.175)
    rect(layout, cell, LI, x - 0.085, bottom, x + 0.085, top)
    cuts(layout, cell, MCON, x - 0.085, bottom, x + 0.085, top, 0.17, 0.19, 0.0)
    return bottom, top


def _exit(layout, cell, x, centre):
    """li to met2 pad at the row's left edge; returns the met2 stub."""
    y1, y2 = snap(centre - PAD / 2), snap(centre + PAD / 2)
    rect(layout, cell, LI, x, centre - 0.165, x + PAD, centre + 0.165)
    rect(layout, cell, MCON, x + 0.075, centre - 0.085, x + 0.245, centre + 0.085)
    rect(layout, cell, MET1, x, y1, x + PAD, y2)
    rect(layout, cell, VIA, x + 0.085, centre - 0.075, x + 0.235, centre + 0.075)
    return rect(layout, cell, MET2, x, y1, x + PAD, y2)


def mos_row(layout, cell, kind, x, y, segments, dummy=None, tap=None, south=(), order=None,
            apart=()):
    """Draw a row of MOS fingers with one shorted dummy at each end.

    kind is nfet_01v8, nfet_01v8_lvt, pfet_01v8 or pfet_01v8_lvt. (x, y) is the row's left
    edge and the bottom of its diffusion. segments is a list of (l, w, gates, sds): finger
    length and width, the gate net of each finger and the n+1 source and drain nets under
    and between them; segments are separate diffusions. dummy is the dummies' net (vss or
    vdd by default), tap the net of an optional tap strip along the row (a pfet row needs
    one for its n-well). Gates of the nets in south are strapped below the row, the rest
    above. Source and drain nets get met2 bars below the row, top to bottom in order. The
    bars of the nets in apart span only their own contacts, for a net that leaves the row
    by a route of its own.
    """
    polarity, lvt = KINDS[kind]
    if dummy is None:
        dummy = "vss" if polarity == "n" else "vdd"
    row = Row()

    # finger positions
    fingers, contacts = [], []
    cursor = x + PAD + EXIT_GAP
    ends = [segments[0], segments[-1]]
    pieces = [(ends[0][0], ends[0][1], [dummy], [dummy, dummy])] + list(segments)
    pieces.append((ends[1][0], ends[1][1], [dummy], [dummy, dummy]))
    diffs = []
    for number, (length, width, gates, sds) in enumerate(pieces):
        assert len(sds) == len(gates) + 1
        is_dummy = number in (0, len(pieces) - 1)
        left = cursor
        for i, net in enumerate(sds):
            contacts.append((cursor + SD / 2, width, net, is_dummy))
            cursor += SD
            if i < len(gates):
                fingers.append((cursor, length, width, gates[i], is_dummy))
                cursor += length
        diffs.append((left, cursor, width))
        cursor += BREAK
    right = cursor - BREAK
    top = y + max(width for _, _, width in diffs)

    # diffusion, implants, threshold and well
    for left, end, width in diffs:
        rect(layout, cell, DIFF, left, y, end, y + width)
    implant = NSDM if polarity == "n" else PSDM
    rect(layout, cell, implant, x + PAD + EXIT_GAP - IMPLANT, y - IMPLANT, right + IMPLANT,
         top + IMPLANT)
    if lvt:
        rect(layout, cell, LVTN, x + PAD + EXIT_GAP - 0.18, y - 0.18, right + 0.18, top + 0.18)

    # gate levels
    span = {}
    for position, (fx, length, width, net, is_dummy) in enumerate(fingers):
        if not is_dummy:
            span.setdefault(net, [position, position])[1] = position
    level = {}
    for side in ("north", "south"):
        nets = [net for net in span if (net in south) == (side == "south")]
        nets.sort(key=lambda net: span[net][1] - span[net][0])
        for index, net in enumerate(nets):
            level[net] = (side, index)
    for net, (side, index) in level.items():
        for position in range(span[net][0] + 1, span[net][1]):
            other = fingers[position][3]
            if other != net and level[other][0] == side and level[other][1] > index:
                raise ValueError("gate %s crosses the strap of %s" % (other, net))
    north_count = sum(1 for side, _ in level.values() if side == "north")
    south_count = len(level) - north_count

    def bar_bottom(side, index):
        if side == "north":
            return top + GATE_OFF + index * GATE_PITCH
        return y - GATE_OFF - GATE_BAR - index * GATE_PITCH

    # gates
    for fx, length, width, net, is_dummy in fingers:
        if is_dummy:
            high = bar_bottom("north", north_count) + GATE_BAR
            rect(layout, cell, POLY, fx, y - ENDCAP, fx + length, high)
            continue
        side, index = level[net]
        low, high = y - ENDCAP, y + width + ENDCAP
        if side == "north":
            high = bar_bottom(side, index) + 0.01
        else:
            low = bar_bottom(side, index) + GATE_BAR - 0.01
        rect(layout, cell, POLY, fx, low, fx + length, high)
    for net, (side, index) in level.items():
        bottom = bar_bottom(side, index)
        centres = [fingers[p][0] + fingers[p][1] / 2 for p in range(span[net][0], span[net][1] + 1)
                   if fingers[p][3] == net]
        rect(layout, cell, POLY, centres[0] - 0.135, bottom, centres[-1] + 0.135, bottom + GATE_BAR)
        for centre in centres:
            rect(layout, cell, LICON, centre - 0.085, bottom + 0.1, centre + 0.085, bottom + 0.27)
        rect(layout, cell, LI, x, bottom + 0.02, centres[-1] + 0.085, bottom + 0.35)
        row.add(net, _exit(layout, cell, x, bottom + GATE_BAR / 2))
    rect(layout, cell, NPC, x + PAD, bar_bottom("north", 0), right,
         bar_bottom("north", north_count) + GATE_BAR)
    if south_count:
        rect(layout, cell, NPC, x + PAD, bar_bottom("south", south_count - 1), right,
             bar_bottom("south", 0) + GATE_BAR)

    # dummy gate pads
    pad_bottom = bar_bottom("north", north_count)
    for fx, length, width, net, is_dummy in fingers:
        if is_dummy:
            centre = fx + length / 2
            rect(layout, cell, POLY, centre - 0.185, pad_bottom, centre + 0.185, pad_bottom + GATE_BAR)
            rect(layout, cell, LICON, centre - 0.085, pad_bottom + 0.1, centre + 0.085, pad_bottom + 0.27)
            rect(layout, cell, LI, centre - 0.165, pad_bottom + 0.02, centre + 0.165, pad_bottom + 0.35)
            rect(layout, cell, MCON, centre - 0.085, pad_bottom + 0.1, centre + 0.085, pad_bottom + 0.27)
            rect(layout, cell, MET1, centre - (length + SD) / 2 - STRIPE / 2, pad_bottom + 0.025,
                 centre + (length + SD) / 2 + STRIPE / 2, pad_bottom + 0.345)

    # source and drain bars
    nets = list(order or [])
    for _, _, net, _ in contacts:
        if net not in nets:
            nets.append(net)
    lowest = bar_bottom("south", south_count - 1) if south_count else y
    bars = {}
    for index, net in enumerate(nets):
        high = lowest - 0.25 - index * BAR_PITCH
        bars[net] = (high - BAR, high)
    for net in nets:
        low, high = bars[net]
        own = [cx for cx, _, other, _ in contacts if other == net]
        first = min(own) - STRIPE / 2 if net in apart else x
        row.add(net, rect(layout, cell, MET2, first, low, max(own) + STRIPE / 2, high))

    # source and drain contacts
    for cx, width, net, is_dummy in contacts:
        li_bottom, li_top = _contact_column(layout, cell, cx, y + 0.06, y + width - 0.06)
        low, high = bars[net]
        upper = pad_bottom + 0.345 if is_dummy else li_top + 0.06
        rect(layout, cell, MET1, cx - STRIPE / 2, low, cx + STRIPE / 2, upper)
        rect(layout, cell, VIA, cx - 0.075, (low + high) / 2 - 0.075, cx + 0.075, (low + high) / 2 + 0.075)

    # tap strip
    summit = pad_bottom + GATE_BAR
    if tap is not None:
        tap_bottom = summit + 0.4
        tap_x1 = x + PAD + EXIT_GAP
        rect(layout, cell, TAP, tap_x1, tap_bottom, right, tap_bottom + TAP_W)
        tap_implant = PSDM if polarity == "n" else NSDM
        rect(layout, cell, tap_implant, tap_x1 - IMPLANT, tap_bottom - IMPLANT, right + IMPLANT,
             tap_bottom + TAP_W + IMPLANT)
        cuts(layout, cell, LICON, tap_x1, tap_bottom, right, tap_bottom + TAP_W, 0.17, 0.17, 0.12)
        rect(layout, cell, LI, x, tap_bottom + 0.04, right, tap_bottom + TAP_W - 0.04)
        row.add(tap, _exit(layout, cell, x, tap_bottom + TAP_W / 2))
        summit = tap_bottom + TAP_W

    if polarity == "p":
        row.well = (x + PAD + EXIT_GAP - WELL, y - WELL, right + WELL, summit + WELL)
        rect(layout, cell, NWELL, *row.well)
    bottom = min(low for low, _ in bars.values())
    row.bbox = (x, bottom, right + WELL, summit + WELL)
    return row


# ---- straps ------------------------------------------------------------------------------
def join(layout, cell, x, pins, width=0.3, span=None):
    """Vertical met1 track centred on x joining met2 bars that end left of them or cross x.

    Each bar is extended to the track and gets a via there. span (low, high) in um
    lengthens the track to match another. Returns the track as (layer, Box).
    """
    centres = []
    for layer, shape in pins:
        low, high = shape.bottom / 1000, shape.top / 1000
        centre = snap((low + high) / 2)
        left = min(shape.left / 1000, x - 0.16)
        right = max(shape.right / 1000, x + 0.16)
        rect(layout, cell, MET2, left, low, right, high)
        rect(layout, cell, VIA, x - 0.075, centre - 0.075, x + 0.075, centre + 0.075)
        centres.append(centre)
    if span:
        centres.extend(span)
    return MET1, rect(layout, cell, MET1, x - width / 2, min(centres) - 0.16, x + width / 2,
                      max(centres) + 0.16)
