# ----------------------------------------------------------------------
# res.py: res_xhigh_po unit cell
# ----------------------------------------------------------------------
import math
from dataclasses import dataclass

from hoytrim.kit import Kit
from hoytrim.layout.common import M1_ENC, MCON, MCON_SP, box, cut_array, snap

HEAD         = 2.16    # poly past each body end
RES_LICON_W  = 0.19    # licon.1b
RES_LICON_L  = 2.00    # licon.1c
RES_LICON_SP = 0.35    # licon.2b
POLY_ENC     = 0.08    # licon.8a
LI_ENC       = 0.08    # li.5
URPM_ENC     = 0.20    # rpm.3
PSDM_ENC     = 0.11    # rpm.4
NPC_ENC      = 0.10    # rpm.5 asks 0.095


# ======================================================================
# Unit geometry
# ======================================================================
@dataclass(frozen=True)
class Unit:
    """Geometry of one drawn unit, in um, relative to the body centre."""
    name: str
    w: float
    l: float
    length: float       # poly length, heads included
    pad_x: float        # half width of head pads
    pad_y0: float       # top pad's y span, bottom mirrored
    pad_y1: float
    implant: float      # half width of urpm


def unit_name(w, l):
    return f"res_xhigh_po_w{w:.2f}_l{l:.2f}".replace(".", "p")


def unit_geometry(w, l):
    Kit.xhigh_po(w)      # refuses widths not in the kit
    if l < 0.5:
        raise ValueError(f"res_xhigh_po body length {l} um is under the kit's 0.5 um")
    w = snap(w)
    l = snap(l)
    n = max(1, int(math.floor((w - 2 * POLY_ENC + RES_LICON_SP) / (RES_LICON_W + RES_LICON_SP) + 1e-9)))
    span = n * RES_LICON_W + (n - 1) * RES_LICON_SP
    pad_x = snap(span / 2 + LI_ENC)
    return Unit(name=unit_name(w, l), w=w, l=l, length=snap(l + 2 * HEAD), pad_x=pad_x,
                pad_y0=snap(l / 2), pad_y1=snap(l / 2 + HEAD), implant=snap(w / 2 + URPM_ENC)), n


# ======================================================================
# Unit cell
# ======================================================================
def draw_unit(layout, w, l):
    """Return the unit cell of width w and body length l (um), drawing it once."""
    geo, n = unit_geometry(w, l)
    cell = layout.cell(geo.name)
    if cell is not None:
        return cell, geo
    cell = layout.create_cell(geo.name)

    # strip and implants
    hw, hl = geo.w / 2, geo.l / 2
    top = hl + HEAD
    box(cell, "poly", -hw, -top, hw, top)
    box(cell, "polyres", -hw, -hl, hw, hl)
    box(cell, "urpm", -hw - URPM_ENC, -top - URPM_ENC, hw + URPM_ENC, top + URPM_ENC)
    box(cell, "psdm", -hw - PSDM_ENC, -top - PSDM_ENC, hw + PSDM_ENC, top + PSDM_ENC)
    box(cell, "npc", -hw - NPC_ENC, -top - NPC_ENC, hw + NPC_ENC, top + NPC_ENC)

    # heads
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
