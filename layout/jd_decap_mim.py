# ==========================================================================================
# jd_decap_mim.py  damped output-supply decoupling, six MIM units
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
ROWS      = 3       # two capacitors a row, their resistors in a strip above them
CAP_GAP   = 1.0     # between the capm of a row, bridged by the shared bottom plate
STRIP     = 7.0     # capm to capm across a resistor strip
RES_LIFT  = 0.5     # capm top to the resistor poly, clear of the plate's met3
LINE_TOP  = 5.6     # top of a strip's pos line above the capm
STRAP     = 3.0     # pos strap down the left edge
NEG_GAP   = 1.0     # pos line end to the neg strap on the right
PIN       = 1.2     # pin stub outside the ring
PIN_W     = 4.0

# ---- devices -----------------------------------------------------------------------------
CAP       = 26.0
RES_W     = 5.73
RES_L     = 0.51    # Magic measures the body 0.16 short and asks 0.35


# ---- cell --------------------------------------------------------------------------------
def draw_jd_decap_mim(layout, labelled=False):
    """Two columns of three capacitors with a resistor strip above each row. The lower head
    of each resistor rises on a via stack to its capacitor's met4 plate, the upper head
    joins the strip's pos line. The lines meet a pos strap on the left edge, and the bottom
    plates meet a neg strap on the right. All three pins leave on the left edge.
    """
    cell = layout.create_cell("jd_decap_mim")
    base = RING + MARGIN
    cap_x = [base + STRAP + ps.CAP_CLEAR]
    cap_x.append(cap_x[0] + CAP + CAP_GAP)
    plate_right = cap_x[1] + CAP + ps.CAP_M3
    pitch = CAP + STRIP

    # capacitors, each row's bottom plates made one
    lines, strips = [], []
    for row in range(ROWS):
        y = base + ps.CAP_M3 + row * pitch
        tops = [ps.cap_mim_m3_1(layout, cell, x, y, CAP, CAP)[0] for x in cap_x]
        dv.rect(layout, cell, dv.MET3, cap_x[0] - ps.CAP_M3, y - ps.CAP_M3, plate_right,
                y + CAP + ps.CAP_M3)
        strips.append((y + CAP, tops))

    # resistors, centred on their capacitors
    for edge, tops in strips:
        heads = []
        for x, top in zip(cap_x, tops):
            left = dv.snap(x + (CAP - RES_W) / 2)
            low, high, _ = ps.res_high_po(layout, cell, left, edge + RES_LIFT, RES_W, RES_L)
            low_x1, low_x2 = low.left / 1000, low.right / 1000

            # The lower head's met3 landing starts CAP_CLEAR above the capm, since Magic
            # asks that of met3 off the plate's own net.
            dv.via_stack(layout, cell, low_x1, edge + ps.CAP_CLEAR, low_x2, low.top / 1000,
                         "met1", "met4")
            dv.rect(layout, cell, dv.MET4, low_x1, top.top / 1000 - 0.5, low_x2,
                    low.top / 1000)
            dv.via_stack(layout, cell, high.left / 1000, high.bottom / 1000, high.right / 1000,
                         high.top / 1000, "met1", "met3")
            heads.append(high)
        line = (base, heads[0].bottom / 1000, heads[-1].right / 1000, edge + LINE_TOP)
        dv.rect(layout, cell, dv.MET3, *line)
        lines.append(line)

    # pos strap, and the neg strap joining the rows' plates
    dv.rect(layout, cell, dv.MET3, base, lines[0][1], base + STRAP, lines[-1][3])
    neg_x = lines[0][2] + NEG_GAP
    dv.rect(layout, cell, dv.MET3, neg_x, base, plate_right, strips[-1][0] + ps.CAP_M3)

    width = plate_right + MARGIN + RING
    height = lines[-1][3] + MARGIN + RING
    dv.guard_ring(layout, cell, 0, 0, width, height, "p")

    # Pins leave off the lowest plate, the lowest pos line and the ring. sub stays on met1,
    # so the core can tie it to a neighbour's ring without a via stack.
    pos_y = (lines[0][1] + lines[0][3]) / 2
    places = {"neg": ("met3", base, cap_x[0]),
              "pos": ("met3", pos_y - PIN_W / 2, base + STRAP),
              "sub": ("met1", height - RING - PIN_W, RING)}
    pins = {}
    for net, (metal, bottom, reach) in places.items():
        dv.wire(layout, cell, metal, -PIN, bottom, reach, bottom + PIN_W)
        pins[net] = [dv.wire(layout, cell, metal, -PIN, bottom, -0.2, bottom + PIN_W)]
        if labelled:
            dv.label(layout, cell, metal, net, -PIN / 2 - 0.1, bottom + PIN_W / 2)
    return cell, pins


def main(path):
    layout = kdb.Layout()
    layout.dbu = 0.001
    draw_jd_decap_mim(layout, labelled=True)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
