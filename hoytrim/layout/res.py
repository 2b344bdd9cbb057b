"""The res_xhigh_po unit: hoytrim's own drawing of the kit's 2 kOhm/sq p+ poly
resistor, parametric in the drawn width W (one of the kit's five) and the body
length L.

The strip runs along y, its body centred on the origin:
  poly       W wide, L + 2 HEAD long
  polyres    (66/13) over the body only: W x L; Magic takes L from it
  urpm, psdm, npc  over the whole strip, heads included
  licon      0.19 x 2.0 um slots in each head (licon.1b/c), 0.35 um apart (licon.2b)
  li, mcon, met1   over each head; the met1 head pad is the terminal

No kit macro or PCell is copied or called.
"""

import math
from dataclasses import dataclass

from hoytrim.kit import Kit
from hoytrim.layout.common import M1_ENC, MCON, MCON_SP, box, cut_array, snap

HEAD = 2.16        # poly beyond the body at each end: licon 2.0 + 0.08 each side
RES_LICON_W = 0.19  # licon.1b
RES_LICON_L = 2.00  # licon.1c
RES_LICON_SP = 0.35  # licon.2b
POLY_ENC = 0.08    # licon.8a: poly enclosure of licon
LI_ENC = 0.08      # li.5
URPM_ENC = 0.20    # rpm.3: implant enclosure of the resistor
PSDM_ENC = 0.11    # rpm.4
NPC_ENC = 0.10     # rpm.5 (0.095), on the grid


@dataclass(frozen=True)
class Unit:
    """Geometry of one drawn unit, in um, relative to the body centre."""
    name: str
    w: float
    l: float
    length: float       # poly length, heads included
    pad_x: float        # half width of each head's met1 pad
    pad_y0: float       # the top pad spans y in [pad_y0, pad_y1]; the bottom one mirrors it
    pad_y1: float
    implant: float      # half width of the urpm box (the widest layer)


def unit_name(w, l):
    return f"res_xhigh_po_w{w:.2f}_l{l:.2f}".replace(".", "p")


def unit_geometry(w, l):
    Kit.xhigh_po(w)      # refuses a width that the kit does not have
    if l < 0.5:
        raise ValueError(f"res_xhigh_po body length {l} um is under the kit's 0.5 um")
    w = snap(w)
    l = snap(l)
    n = max(1, int(math.floor((w - 2 * POLY_ENC + RES_LICON_SP) / (RES_LICON_W + RES_LICON_SP) + 1e-9)))
    span = n * RES_LICON_W + (n - 1) * RES_LICON_SP
    pad_x = snap(span / 2 + LI_ENC)
    return Unit(name=unit_name(w, l), w=w, l=l, length=snap(l + 2 * HEAD), pad_x=pad_x,
                pad_y0=snap(l / 2), pad_y1=snap(l / 2 + HEAD), implant=snap(w / 2 + URPM_ENC)), n


def draw_unit(layout, w, l):
    """Return the unit cell of width w and body length l (um), drawing it once."""
    geo, n = unit_geometry(w, l)
    cell = layout.cell(geo.name)
    if cell is not None:
        return cell, geo
    cell = layout.create_cell(geo.name)
    hw, hl = geo.w / 2, geo.l / 2
    top = hl + HEAD
    box(cell, "poly", -hw, -top, hw, top)
    box(cell, "polyres", -hw, -hl, hw, hl)
    box(cell, "urpm", -hw - URPM_ENC, -top - URPM_ENC, hw + URPM_ENC, top + URPM_ENC)
    box(cell, "psdm", -hw - PSDM_ENC, -top - PSDM_ENC, hw + PSDM_ENC, top + PSDM_ENC)
    box(cell, "npc", -hw - NPC_ENC, -top - NPC_ENC, hw + NPC_ENC, top + NPC_ENC)
    span = n * RES_LICON_W + (n - 1) * RES_LICON_SP
    for sign in (1, -1):
        y0 = sign * (hl + POLY_ENC)
        y1 = sign * (hl + POLY_ENC + RES_LICON_L)
        for i in range(n):
            x = -span / 2 + i * (RES_LICON_W + RES_LICON_SP)
            box(cell, "licon", x, y0, x + RES_LICON_W, y1)
        py0, py1 = sign * geo.pad_y0, sign * geo.pad_y1
        box(cell, "li", -geo.pad_x, py0, geo.pad_x, py1)
        box(cell, "met1", -geo.pad_x, py0, geo.pad_x, py1)
        lo, hi = sorted((py0, py1))
        cut_array(cell, "mcon", -geo.pad_x + M1_ENC, lo + M1_ENC, geo.pad_x - M1_ENC, hi - M1_ENC,
                  MCON, MCON_SP)
    return cell, geo
