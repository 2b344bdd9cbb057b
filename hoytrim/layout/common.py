# ----------------------------------------------------------------------
# common.py: grid, cuts, vias, labels and substrate tie ring
# ----------------------------------------------------------------------
import math

import klayout.db as db

from hoytrim.kit import GRID, LAYERS

DBU       = 0.001    # um per database unit

# contacts and vias, um
MCON      = 0.17     # ct.1
MCON_SP   = 0.19     # ct.2
VIA1      = 0.15     # via.1a
VIA1_SP   = 0.17     # via.2
VIA2      = 0.20     # via2.1a
VIA2_SP   = 0.20     # via2.2
LICON     = 0.17     # licon.1
LICON_SP  = 0.17     # licon.2
M1_ENC    = 0.06     # m1.5, all round
V1_ENC    = 0.085    # via.5a and m2.5, all round
V2_ENC_M2 = 0.085    # via2.4, all round
V2_ENC_M3 = 0.085    # via2.5, all round


# ======================================================================
# Grid and boxes
# ======================================================================
def snap(value):
    """Round a length in um to the 5 nm grid."""
    return round(round(value / GRID) * GRID, 6)


def snap_even(value):
    """Round a length in um up to a 10 nm step, so that half of it is on the 5 nm grid."""
    return round(math.ceil(round(value / (2 * GRID), 6)) * 2 * GRID, 6)


def dbu(value):
    return int(round(snap(value) / DBU))


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def box(cell, name, x0, y0, x1, y1):
    """Draw a rectangle on layer `name`, corners in um, snapped to the grid."""
    lo_x, hi_x = sorted((x0, x1))
    lo_y, hi_y = sorted((y0, y1))
    cell.shapes(layer(cell.layout(), name)).insert(db.Box(dbu(lo_x), dbu(lo_y), dbu(hi_x), dbu(hi_y)))


# ======================================================================
# Cuts, vias and labels
# ======================================================================
def cut_array(cell, name, x0, y0, x1, y1, size, space):
    """Fill the box with as many square cuts as fit, centred, and return their count."""
    pitch = size + space
    nx = int(math.floor((x1 - x0 - size) / pitch + 1e-9)) + 1
    ny = int(math.floor((y1 - y0 - size) / pitch + 1e-9)) + 1
    if x1 - x0 < size - 1e-9 or y1 - y0 < size - 1e-9:
        raise ValueError(f"no {name} cut of {size} um fits in {x1 - x0:.3f} x {y1 - y0:.3f} um")
    sx = snap((x0 + x1) / 2 - ((nx - 1) * pitch + size) / 2)
    sy = snap((y0 + y1) / 2 - ((ny - 1) * pitch + size) / 2)
    for i in range(nx):
        for j in range(ny):
            x = sx + i * pitch
            y = sy + j * pitch
            box(cell, name, x, y, x + size, y + size)
    return nx * ny


def via1_at(cell, x, y):
    """One via1 centred at (x, y), with its met1 and met2 pads."""
    h = VIA1 / 2
    e = h + V1_ENC
    box(cell, "via1", x - h, y - h, x + h, y + h)
    box(cell, "met1", x - e, y - e, x + e, y + e)
    box(cell, "met2", x - e, y - e, x + e, y + e)


def via2_at(cell, x, y):
    """One via2 centred at (x, y), with its met2 and met3 pads."""
    h = VIA2 / 2
    box(cell, "via2", x - h, y - h, x + h, y + h)
    e2 = h + V2_ENC_M2
    e3 = h + V2_ENC_M3
    box(cell, "met2", x - e2, y - e2, x + e2, y + e2)
    box(cell, "met3", x - e3, y - e3, x + e3, y + e3)


def label(cell, metal, text, x, y, half=0.07):
    """A port label on `metal` (met1, met2 or met3) at (x, y), with a small pin shape."""
    layout = cell.layout()
    cell.shapes(layer(layout, f"{metal}_label")).insert(db.Text(text, dbu(x), dbu(y)))
    box(cell, f"{metal}_pin", x - half, y - half, x + half, y + half)


# ======================================================================
# Substrate tie ring
# ======================================================================
TAP_W     = 0.60     # tap strip width
TAP_PSDM  = 0.125    # psd.5a


def ptap_ring(cell, x0, y0, x1, y1):
    """Draw a closed p+ tie ring inside the box and return the box of its met1."""
    w = TAP_W
    sides = [(x0, y0, x1, y0 + w), (x0, y1 - w, x1, y1),
             (x0, y0, x0 + w, y1), (x1 - w, y0, x1, y1)]
    for (a, b, c, d) in sides:
        box(cell, "tap", a, b, c, d)
        box(cell, "li", a, b, c, d)
        box(cell, "met1", a, b, c, d)

    # implant
    p = TAP_PSDM
    box(cell, "psdm", x0 - p, y0 - p, x1 + p, y0 + w + p)
    box(cell, "psdm", x0 - p, y1 - w - p, x1 + p, y1 + p)
    box(cell, "psdm", x0 - p, y0 - p, x0 + w + p, y1 + p)
    box(cell, "psdm", x1 - w - p, y0 - p, x1 + p, y1 + p)

    # contacts clear of corners
    m = 0.215    # centred across the strip, licon.7 asks 0.12
    c = w + 0.1
    for (a, b, cc, d) in [(x0 + c, y0, x1 - c, y0 + w), (x0 + c, y1 - w, x1 - c, y1)]:
        cut_array(cell, "licon", a + m, b + m, cc - m, d - m, LICON, LICON_SP + 0.19)
        cut_array(cell, "mcon", a + m, b + m, cc - m, d - m, MCON, MCON_SP + 0.17)
    for (a, b, cc, d) in [(x0, y0 + c, x0 + w, y1 - c), (x1 - w, y0 + c, x1, y1 - c)]:
        cut_array(cell, "licon", a + m, b + m, cc - m, d - m, LICON, LICON_SP + 0.19)
        cut_array(cell, "mcon", a + m, b + m, cc - m, d - m, MCON, MCON_SP + 0.17)
    return (x0, y0, x1, y1)
