# ==========================================================================================
# passives.py  poly resistors, MIM capacitors and the isolated p-well
# ==========================================================================================
import math

import klayout.db as kdb

import devices as dv

# ---- layers ------------------------------------------------------------------------------
DNWELL = (64, 18)
RESIST = (66, 13)
RPM    = (86, 20)
CAPM   = (89, 44)

# ---- rule values (um) --------------------------------------------------------------------
HEAD       = 2.16    # poly head past the resistor marker, Magic's least
SLOT_W     = 0.19    # resistor contact slot
SLOT_L     = 2.0
SLOT_PITCH = 0.71
IMPLANT    = 0.2     # rpm, psdm and npc over the resistor poly
RPM_MIN    = 1.27
CAP_M3     = 0.14    # met3 around capm
CAP_VIA    = 0.5     # via3 inside capm
CAP_M4     = 0.3     # met4 inside capm
CAP_CLEAR  = 1.4     # unrelated met3 from capm, Magic asks 1.34
DNW_HOLE   = 1.1     # deep n-well past the p-well hole
NW_OUT     = 0.5     # n-well past the deep n-well
TAP_W      = 0.41


# ---- res_high_po -------------------------------------------------------------------------
def res_high_po_size(w, l):
    """Width and height in um of the implant outline that res_high_po draws."""
    return max(w + 2 * IMPLANT, RPM_MIN), l + 2 * HEAD + 2 * IMPLANT


def res_high_po(layout, cell, x, y, w, l):
    """Draw a vertical sky130_fd_pr__res_high_po of width w and marker length l (um).

    (x, y) is the lower left corner of the poly. Returns the met1 boxes over the lower
    and the upper head and the implant outline, in database units. Keep unrelated poly,
    diffusion and implants 0.4 um clear of the outline.
    """
    top = y + l + 2 * HEAD
    dv.rect(layout, cell, dv.POLY, x, y, x + w, top)
    dv.rect(layout, cell, RESIST, x, y + HEAD, x + w, y + HEAD + l)

    # implants
    width = max(w + 2 * IMPLANT, RPM_MIN)
    centre = x + w / 2
    dv.rect(layout, cell, RPM, centre - width / 2, y - IMPLANT, centre + width / 2, top + IMPLANT)
    dv.rect(layout, cell, dv.PSDM, x - IMPLANT, y - IMPLANT, x + w + IMPLANT, top + IMPLANT)
    dv.rect(layout, cell, dv.NPC, x - IMPLANT, y - IMPLANT, x + w + IMPLANT, top + IMPLANT)

    # head contacts
    heads = []
    slots = max(1, int(math.floor((w - 0.16 + SLOT_PITCH - SLOT_W) / SLOT_PITCH + 1e-9)))
    left = dv.snap(centre - ((slots - 1) * SLOT_PITCH + SLOT_W) / 2)
    for bottom in (y, top - HEAD):
        for i in range(slots):
            dv.rect(layout, cell, dv.LICON, left + i * SLOT_PITCH, bottom + 0.08,
                    left + i * SLOT_PITCH + SLOT_W, bottom + 0.08 + SLOT_L)
        li_left = min(x, left - 0.08)
        li_right = max(x + w, left + (slots - 1) * SLOT_PITCH + SLOT_W + 0.08)
        dv.rect(layout, cell, dv.LI, li_left, bottom, li_right, bottom + HEAD)
        dv.cuts(layout, cell, dv.MCON, li_left, bottom, li_right, bottom + HEAD, 0.17, 0.19, 0.065)
        heads.append(dv.rect(layout, cell, dv.MET1, li_left, bottom, li_right, bottom + HEAD))

    outline = dv.box(centre - width / 2, y - IMPLANT, centre + width / 2, top + IMPLANT)
    return heads[0], heads[1], outline


# ---- cap_mim_m3_1 ------------------------------------------------------------------------
def cap_mim_m3_1(layout, cell, x, y, w, l):
    """Draw a sky130_fd_pr__cap_mim_m3_1 of w by l um with capm's lower left at (x, y).

    Returns the met4 top plate, the met3 bottom plate and the outline that unrelated met3
    must stay out of, in database units. Reach the bottom plate by extending its met3 past
    capm and dropping via2 there, never under capm.
    """
    dv.rect(layout, cell, CAPM, x, y, x + w, y + l)
    bottom = dv.rect(layout, cell, dv.MET3, x - CAP_M3, y - CAP_M3, x + w + CAP_M3, y + l + CAP_M3)
    top = dv.rect(layout, cell, dv.MET4, x + CAP_M4, y + CAP_M4, x + w - CAP_M4, y + l - CAP_M4)
    dv.cuts(layout, cell, dv.VIA3, x + CAP_VIA, y + CAP_VIA, x + w - CAP_VIA, y + l - CAP_VIA,
            0.2, 0.6, 0)
    outline = dv.box(x - CAP_CLEAR, y - CAP_CLEAR, x + w + CAP_CLEAR, y + l + CAP_CLEAR)
    return top, bottom, outline


# ---- isolated p-well ---------------------------------------------------------------------
def tap_ring(layout, cell, x1, y1, x2, y2, kind):
    """Tap ring (kind "p" or "n") whose outer edge is the box, with no well of its own.

    Returns the met1 sides as (layer, Box) tuples.
    """
    t = TAP_W
    sides = [(x1, y1, x2, y1 + t), (x1, y2 - t, x2, y2),
             (x1, y1 + t, x1 + t, y2 - t), (x2 - t, y1 + t, x2, y2 - t)]
    metal = []
    for number, (sx1, sy1, sx2, sy2) in enumerate(sides):
        dv.rect(layout, cell, dv.TAP, sx1, sy1, sx2, sy2)
        dv.rect(layout, cell, dv.LI, sx1, sy1, sx2, sy2)
        metal.append((dv.MET1, dv.rect(layout, cell, dv.MET1, sx1, sy1, sx2, sy2)))
        inset = 0.0 if number < 2 else 0.12
        dv.cuts(layout, cell, dv.LICON, sx1, sy1 + inset, sx2, sy2 - inset, 0.17, 0.17, 0.12)
        dv.cuts(layout, cell, dv.MCON, sx1, sy1 + inset, sx2, sy2 - inset, 0.17, 0.19, 0.08)

    implant = dv.PSDM if kind == "p" else dv.NSDM
    ring = kdb.Region(dv.box(x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125))
    ring -= kdb.Region(dv.box(x1 + t + 0.125, y1 + t + 0.125, x2 - t - 0.125, y2 - t - 0.125))
    cell.shapes(layout.layer(*implant)).insert(ring)
    return metal


def isolated_pwell(layout, cell, hole, outer):
    """Draw an isolated p-well, the hole (x1, y1, x2, y2 in um), in a deep n-well.

    outer is the deep n-well and must reach 1.1 um past the hole on every side. The
    n-well covers outer grown by 0.5 um less the hole, and may hold pfets. An n-tap ring
    (vdd or vddo) runs 0.4 um outside the hole and a p-tap ring (vssin or vsso) 0.4 um
    inside it. Returns the met1 sides of both rings as (layer, Box) tuples.
    """
    hx1, hy1, hx2, hy2 = hole
    ox1, oy1, ox2, oy2 = outer
    assert min(hx1 - ox1, hy1 - oy1, ox2 - hx2, oy2 - hy2) >= DNW_HOLE - 1e-9
    dv.rect(layout, cell, DNWELL, ox1, oy1, ox2, oy2)

    well = kdb.Region(dv.box(ox1 - NW_OUT, oy1 - NW_OUT, ox2 + NW_OUT, oy2 + NW_OUT))
    well -= kdb.Region(dv.box(hx1, hy1, hx2, hy2))
    cell.shapes(layout.layer(*dv.NWELL)).insert(well)

    ntap = tap_ring(layout, cell, hx1 - 0.81, hy1 - 0.81, hx2 + 0.81, hy2 + 0.81, "n")
    ptap = tap_ring(layout, cell, hx1 + 0.4, hy1 + 0.4, hx2 - 0.4, hy2 - 0.4, "p")
    return ntap, ptap
