# ==========================================================================================
# jd_decap.py  damped supply decoupling, eight capacitor units
# ==========================================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as kdb

import devices as dv
import passives as ps

# ---- floorplan (um) ----------------------------------------------------------------------
RING      = 0.41    # p-tap guard ring on sub
MARGIN    = 0.6
ROWS      = 4       # two units a row, mirrored about the resistor pair
ROW_GAP   = 0.6
RES_GAP   = 0.3     # resistor outline to its row's left edge
PAIR_GAP  = 0.9     # between the two resistor outlines, rpm.2 asks 0.84
STRAPS    = 6       # pos met3 straps over each column of rows
STRAP     = 4.0
BUS       = 3.0     # pos met3 bus above the rows, and the met2 bridge under neg
BUS_GAP   = 1.0     # pos bus end to the neg strap
PIN       = 1.2     # pin stub outside the ring
PIN_W     = 4.0

# ---- devices -----------------------------------------------------------------------------
FINGER_L  = 4.0
FINGER_W  = 6.0
FINGERS   = 10
RES_W     = 5.73
RES_L     = 0.51    # Magic measures the body 0.16 short and asks 0.35


# ---- unit --------------------------------------------------------------------------------
def _capacitor(layout, cell, x, y):
    segments = [(FINGER_L, FINGER_W, ["gate"] * FINGERS, ["pos"] * (FINGERS + 1))]
    return dv.mos_row(layout, cell, "pfet_01v8", x, y, segments, dummy="pos", tap="pos")


def _contacts(x):
    """Centres of the source and drain columns of a row drawn at x, dummies included."""
    cursor, centres = x + dv.PAD + dv.EXIT_GAP, []
    for count in (1, FINGERS, 1):
        for index in range(count + 1):
            centres.append(cursor + dv.SD / 2)
            cursor += dv.SD + (FINGER_L if index < count else 0.0)
        cursor += dv.BREAK
    return centres


def _unit(layout, cell):
    """Resistor on the left, its capacitor row on the right, the row's bar at y = 0.

    Returns, in the unit's own um, the row's well, the x spans of the pos straps, the top of
    the unit, the bottom of the met2 plate and the top of the neg head.
    """
    scratch = kdb.Layout()
    scratch.dbu = layout.dbu
    diff_y = -_capacitor(scratch, scratch.create_cell("row"), 0.0, 0.0).bbox[1]

    width, _ = ps.res_high_po_size(RES_W, RES_L)
    row_x = width + RES_GAP
    row = _capacitor(layout, cell, row_x, diff_y)

    # The gate head is centred on the row's gate exit, so one met1 bar joins them.
    gate_y = diff_y + FINGER_W + dv.GATE_OFF + dv.GATE_BAR / 2
    res_y = dv.snap(gate_y - 1.5 * ps.HEAD - RES_L)
    low, high, _ = ps.res_high_po(layout, cell, (width - RES_W) / 2, res_y, RES_W, RES_L)
    dv.rect(layout, cell, dv.MET1, high.right / 1000 - 0.3, gate_y - dv.PAD / 2,
            row_x + dv.PAD, gate_y + dv.PAD / 2)
    dv.via_stack(layout, cell, low.left / 1000, low.bottom / 1000, low.right / 1000,
                 low.top / 1000, "met1", "met3")

    # n-tap onto the outer dummy stripes
    contacts = _contacts(row_x)
    tap_y = row.pins["pos"][1][1].center().y / 1000
    for x in (contacts[0], contacts[-1]):
        dv.rect(layout, cell, dv.MET1, x - dv.STRIPE / 2, tap_y - 0.8, x + dv.STRIPE / 2,
                tap_y + 0.165)
        dv.rect(layout, cell, dv.MCON, x - 0.085, tap_y - 0.085, x + 0.085, tap_y + 0.085)

    # met2 plate over the diffusion, on every stripe
    plate = (contacts[0] - dv.STRIPE / 2 - 0.1, diff_y + 0.3, contacts[-1] + dv.STRIPE / 2 + 0.1,
             diff_y + FINGER_W - 0.3)
    dv.rect(layout, cell, dv.MET2, *plate)
    for x in contacts:
        dv.cuts(layout, cell, dv.VIA, x - dv.STRIPE / 2, plate[1] + 0.03, x + dv.STRIPE / 2,
                plate[3] - 0.03, 0.15, 0.17, 0.055)

    # strap landings
    pitch = (plate[2] - plate[0] - STRAP) / (STRAPS - 1)
    spans = [(dv.snap(plate[0] + index * pitch), dv.snap(plate[0] + index * pitch) + STRAP)
             for index in range(STRAPS)]
    for x1, x2 in spans:
        dv.rect(layout, cell, dv.MET3, x1, plate[1], x2, plate[3])
        dv.cuts(layout, cell, dv.VIA2, x1, plate[1], x2, plate[3], 0.2, 0.2, 0.09)
    return row.well, spans, row.bbox[3], plate[1], low.top / 1000


# ---- cell --------------------------------------------------------------------------------
def draw_jd_decap(layout, labelled=False):
    """Two columns of four units, the resistors back to back in the middle under one neg
    strap. pos rises on met3 straps over the rows to a bus on each side, and the two buses
    meet on a met2 bridge under the neg strap. Both pins leave at the top edge on met3.
    """
    cell = layout.create_cell("jd_decap")
    unit = layout.create_cell("jd_decap_part")
    well, spans, unit_top, plate_y, head_top = _unit(layout, unit)
    res_width, _ = ps.res_high_po_size(RES_W, RES_L)
    unit_width = well[2]
    pitch = unit_top + ROW_GAP

    # units, mirrored on the left, then flattened
    base = RING + MARGIN
    left_edge = base + unit_width
    right_edge = left_edge + PAIR_GAP
    columns = [lambda x: left_edge - x, lambda x: right_edge + x]
    for row in range(ROWS):
        y = base + row * pitch
        for trans in (kdb.Trans(kdb.Trans.M90, dv.um(left_edge), dv.um(y)),
                      kdb.Trans(dv.um(right_edge), dv.um(y))):
            cell.insert(kdb.CellInstArray(unit.cell_index(), trans))
    cell.flatten(-1, True)

    # one n-well a column
    rows_top = base + (ROWS - 1) * pitch + unit_top
    for place in columns:
        x1, x2 = sorted((place(well[0]), place(well[2])))
        dv.rect(layout, cell, dv.NWELL, x1, base + well[1], x2, rows_top)

    # pos straps, buses and the bridge
    bus_y = rows_top + 0.5
    strap_x = []
    for place in columns:
        xs = sorted(sorted((place(x1), place(x2))) for x1, x2 in spans)
        strap_x.append(xs)
        for x1, x2 in xs:
            dv.rect(layout, cell, dv.MET3, x1, base + plate_y, x2, bus_y + BUS)
    neg_x = (left_edge - res_width, right_edge + res_width)
    left_bus = (strap_x[0][0][0], neg_x[0] - BUS_GAP)
    right_bus = (neg_x[1] + BUS_GAP, strap_x[1][-1][1])
    for x1, x2 in (left_bus, right_bus):
        dv.rect(layout, cell, dv.MET3, x1, bus_y, x2, bus_y + BUS)
    dv.rect(layout, cell, dv.MET2, left_bus[1] - 2.0, bus_y, right_bus[0] + 2.0, bus_y + BUS)
    for x in (left_bus[1] - 2.0, right_bus[0]):
        dv.cuts(layout, cell, dv.VIA2, x, bus_y, x + 2.0, bus_y + BUS, 0.2, 0.2, 0.09)

    # the bridge deepens under the neg strap, down to the top row's neg heads
    head_y = base + (ROWS - 1) * pitch + head_top
    dv.rect(layout, cell, dv.MET2, neg_x[0] + 0.3, head_y + 0.5, neg_x[1] - 0.3, bus_y)

    # The ring taps the substrate, which is vss, so it leaves as a pin of its own: tied to neg,
    # the instance on vsso would merge vsso with vss.
    width = 2 * base + 2 * unit_width + PAIR_GAP
    height = bus_y + BUS + MARGIN + RING
    dv.guard_ring(layout, cell, 0, 0, width, height, "p")
    dv.rect(layout, cell, dv.MET3, neg_x[0], 0, neg_x[1], height)
    sub_x = width - base - PIN_W
    dv.via_stack(layout, cell, sub_x, height - RING, sub_x + PIN_W, height, "met1", "met3")

    # pins
    pos_x = strap_x[0][-1][0]
    neg_centre = (neg_x[0] + neg_x[1]) / 2
    places = {"pos": (pos_x, bus_y), "neg": (neg_centre - PIN_W / 2, height),
              "sub": (sub_x, height - RING)}
    pins = {}
    for net, (x, bottom) in places.items():
        dv.wire(layout, cell, "met3", x, bottom, x + PIN_W, height + PIN)
        pins[net] = [dv.wire(layout, cell, "met3", x, height + 0.2, x + PIN_W, height + PIN)]
        if labelled:
            dv.label(layout, cell, "met3", net, x + PIN_W / 2, height + PIN / 2 + 0.1)
    return cell, pins


def main(path):
    layout = kdb.Layout()
    layout.dbu = 0.001
    draw_jd_decap(layout, labelled=True)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
