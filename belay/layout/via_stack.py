"""Via stacks: a box filled with as many cuts as fit, from a bottom to a top conductor.

Conductors bottom-up: 'poly' | 'diff' | 'tap' (licon to li), then 'li', 'met1' ... 'met5'.
Every conductor of the stack covers the whole box; each cut array is centred in the box
with the larger of the two enclosure rules (all-around and one-direction) on every side.
A 'poly' bottom gets its npc; a 'diff'/'tap' bottom gets nsdm/psdm only if `implant` is given.
All lengths in um.
"""
import math

import klayout.db as kdb

from ..errors import BelayError
from . import tech
from .common import Drawn, Port, box

# conductor -> (drawing layer, min width, min area)
CONDUCTORS = {
    "poly": (tech.POLY, tech.GATE_L_MIN, 0.0),
    "diff": (tech.DIFF, tech.DIFF_W_MIN, 0.0),
    "tap": (tech.TAP, tech.LICON_SIZE + 2 * tech.LICON_DIFF_ENC, tech.TAP_AREA_MIN),
    "li": (tech.LI, tech.LI_WIDTH, tech.LI_AREA),
    "met1": (tech.MET1, tech.M1_WIDTH, tech.M1_AREA),
    "met2": (tech.MET2, tech.M2_WIDTH, tech.M2_AREA),
    "met3": (tech.MET3, tech.M3_WIDTH, tech.M3_AREA),
    "met4": (tech.MET4, tech.M4_WIDTH, tech.M4_AREA),
    "met5": (tech.MET5, tech.M5_WIDTH, tech.M5_AREA),
}
ORDER = ["li", "met1", "met2", "met3", "met4", "met5"]
BASES = ("poly", "diff", "tap")

# cut below conductor -> (cut layer, size, space, enclosure by the lower conductor, by the upper)
LICON_ENC = {"poly": tech.LICON_POLY_ENC_DIR, "diff": tech.LICON_DIFF_ENC_DIR, "tap": tech.LICON_TAP_ENC_DIR}
CUTS = {
    "li": (tech.LICON, tech.LICON_SIZE, tech.LICON_SPACE, None, tech.LI_LICON_ENC_DIR),
    "met1": (tech.MCON, tech.MCON_SIZE, tech.MCON_SPACE, 0.0, tech.M1_MCON_ENC_DIR),
    "met2": (tech.VIA1, tech.VIA1_SIZE, tech.VIA1_SPACE, tech.M1_VIA1_ENC_DIR, tech.M2_VIA1_ENC_DIR),
    "met3": (tech.VIA2, tech.VIA2_SIZE, tech.VIA2_SPACE, tech.M2_VIA2_ENC_DIR, tech.M3_VIA2_ENC),
    "met4": (tech.VIA3, tech.VIA3_SIZE, tech.VIA3_SPACE, tech.M3_VIA3_ENC_DIR, tech.M4_VIA3_ENC),
    "met5": (tech.VIA4, tech.VIA4_SIZE, tech.VIA4_SPACE, tech.M4_VIA4_ENC, tech.M5_VIA4_ENC),
}


def _dbu(x: float) -> int:
    return tech.um(x)


def fill_cuts(ly: kdb.Layout, cell: kdb.Cell, cut_ld, region: kdb.DBox, size: float, space: float) -> kdb.DBox:
    """Place as many `size` squares at pitch size+space as fit in `region` (um), centred.

    Returns the bounding box (um) of the cuts placed; an empty DBox if none fit.
    """
    s, p = _dbu(size), _dbu(size + space)
    left, bottom = _dbu(region.left), _dbu(region.bottom)
    wx, wy = _dbu(region.right) - left, _dbu(region.top) - bottom
    if wx < s or wy < s:
        return kdb.DBox()
    nx, ny = (wx - s) // p + 1, (wy - s) // p + 1
    ox = left + ((wx - (nx - 1) * p - s) // 2) // 5 * 5
    oy = bottom + ((wy - (ny - 1) * p - s) // 2) // 5 * 5
    shapes = cell.shapes(tech.layer(ly, cut_ld))
    for i in range(nx):
        for j in range(ny):
            shapes.insert(kdb.Box(ox + i * p, oy + j * p, ox + i * p + s, oy + j * p + s))
    return kdb.DBox(ox / 1000, oy / 1000, (ox + (nx - 1) * p + s) / 1000, (oy + (ny - 1) * p + s) / 1000)


def _levels(bottom: str, top: str):
    if bottom not in CONDUCTORS:
        raise BelayError(f"bottom={bottom!r} is not a stack conductor ({', '.join(CONDUCTORS)})")
    if top not in ORDER:
        raise BelayError(f"top={top!r} is not a stack conductor ({', '.join(ORDER)})")
    lo = -1 if bottom in BASES else ORDER.index(bottom)
    hi = ORDER.index(top)
    if hi <= lo:
        raise BelayError(f"top={top!r} is not above bottom={bottom!r}")
    return ([bottom] if bottom in BASES else []) + ORDER[max(lo, 0):hi + 1]


def _check(levels, b: kdb.DBox):
    from .common import on_grid

    for what, v in (("x0", b.left), ("y0", b.bottom), ("x1", b.right), ("y1", b.top)):
        on_grid(what, v)
    w, h = round(b.width(), 4), round(b.height(), 4)

    def need(what, v, minimum, why):
        if v < minimum - 1e-9:
            raise BelayError(f"{what}={v} is below {minimum} ({why})")

    for name in levels:
        _ld, wmin, amin = CONDUCTORS[name]
        need("w", w, wmin, f"{name} min width")
        need("h", h, wmin, f"{name} min width")
        if w * h < amin - 1e-9:
            raise BelayError(f"w*h={w * h:.4f} um2 (w={w}, h={h}) is below the {name} min area {amin}")
    for lower, upper in zip(levels, levels[1:]):
        _ld, size, _sp, enc_lo, enc_hi = CUTS[upper]
        enc = max(LICON_ENC[lower] if enc_lo is None else enc_lo, enc_hi)
        need("w", w, round(size + 2 * enc, 4), f"one {lower}->{upper} cut with its enclosures")
        need("h", h, round(size + 2 * enc, 4), f"one {lower}->{upper} cut with its enclosures")


def add_via_stack(ly: kdb.Layout, cell: kdb.Cell, bottom: str, top: str, b: kdb.DBox, implant: str | None = None) -> kdb.DBox:
    """Draw a via stack filling box `b` (um) into `cell`; implant 'n'|'p' adds nsdm/psdm to a diff/tap bottom."""
    levels = _levels(bottom, top)
    _check(levels, b)
    if implant not in (None, "n", "p"):
        raise BelayError(f"implant={implant!r} is not 'n', 'p' or None")
    if abs(ly.dbu - tech.DBU) > 1e-12:
        raise BelayError(f"layout dbu={ly.dbu} must be {tech.DBU}")
    for name in levels:
        box(ly, cell, CONDUCTORS[name][0], b)
    for lower, upper in zip(levels, levels[1:]):
        ld, size, space, enc_lo, enc_hi = CUTS[upper]
        enc = max(LICON_ENC[lower] if enc_lo is None else enc_lo, enc_hi)
        fill_cuts(ly, cell, ld, b.enlarged(-enc, -enc), size, space)
    if bottom == "poly":
        box(ly, cell, tech.NPC, b.enlarged(tech.NPC_LICON_ENC, tech.NPC_LICON_ENC))
    if bottom in ("diff", "tap") and implant:
        imp = tech.NSDM if implant == "n" else tech.PSDM
        e = tech.IMPLANT_ENC
        ib = b.enlarged(e, e)
        gx = math.ceil(max(0.0, tech.IMPLANT_WIDTH - ib.width()) / 2 / tech.GRID - 1e-6) * tech.GRID
        gy = math.ceil(max(0.0, tech.IMPLANT_WIDTH - ib.height()) / 2 / tech.GRID - 1e-6) * tech.GRID
        ib = ib.enlarged(gx, gy)
        box(ly, cell, imp, ib)
    return b


def draw_via_stack(ly: kdb.Layout, name: str, bottom: str, top: str, w: float, h: float, implant: str | None = None) -> Drawn:
    """New cell `name`: a w x h um via stack with its lower-left corner at the origin.

    Ports 'bottom' and 'top' (no pin shapes: a stack is a building block) give the box
    on the bottom and top conductor.
    """
    b = kdb.DBox(0, 0, w, h)
    _check(_levels(bottom, top), b)  # before the cell exists
    if ly.has_cell(name):
        raise BelayError(f"name={name!r}: the layout already has a cell of that name")
    cell = ly.create_cell(name)
    add_via_stack(ly, cell, bottom, top, b, implant)
    d = Drawn(cell)
    d.add_port(Port("bottom", CONDUCTORS[bottom][0], b))
    d.add_port(Port("top", CONDUCTORS[top][0], b))
    return d
