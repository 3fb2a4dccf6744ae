"""sky130_fd_pr__cap_mim_m3_1 (capm 89/44 over met3; about 2 fF/um2), single or an array in parallel.

Each unit is a w x l um capm box (w along x). Rules drawn to (um):
capm width >= 1.0 (capm.1), capm spacing >= 0.84 (capm.2a), met3 enclosure of
capm >= 0.14 (capm.3), capm enclosure of via3 >= 0.14 (capm.4), via3 0.2 square
at 0.2 spacing (via3.1, via3.2), met4 over via3 >= 0.065 (m4.3). No DRC deck
limits the size; the kit's Magic generator allows at most 30 x 30, so does this.

All units share one met3 bottom plate (so capm.2b bottom-plate spacing does not
apply), extended by BOT_TAB on the left for the c1 pin; one met4 sheet over the
capm array is the top plate (c0 pin).
"""
import klayout.db as kdb

from ..errors import BelayError
from . import tech
from .common import Drawn, add_pin, at_least, box, on_grid

DEVICE = "sky130_fd_pr__cap_mim_m3_1"
MIN_W, MAX_W = 1.0, 30.0
SPACE = 0.84  # capm.2a
M3_ENC = 0.14  # capm.3
V3, V3_SPACE, V3_ENC = 0.2, 0.2, 0.14  # via3.1, via3.2, capm.4
BOT_TAB = 1.0  # met3 beyond the capm array on the left, for the c1 pin


def _check(w, l, array):
    for what, v in (("w", w), ("l", l)):
        if not isinstance(v, (int, float)):
            raise BelayError(f"{what}={v!r} is not a number")
        at_least(what, v, MIN_W)
        on_grid(what, v)
        if v > MAX_W + 1e-9:
            raise BelayError(f"{what}={v} is above the maximum {MAX_W}; use array=(nx, ny)")
    if (not isinstance(array, (tuple, list)) or len(array) != 2
            or not all(isinstance(n, int) and n >= 1 for n in array)):
        raise BelayError(f"array={array!r} must be (nx, ny) with integers >= 1")


def _vias(ly, cell, c: kdb.DBox):
    """Centred via3 array inside capm box `c`, V3_ENC from its edges."""
    def row(lo, span):
        n = int((span - 2 * V3_ENC - V3) / (V3 + V3_SPACE) + 1e-9) + 1
        start = lo + tech.um((span - n * V3 - (n - 1) * V3_SPACE) / 2) * tech.DBU
        return [start + i * (V3 + V3_SPACE) for i in range(n)]
    for x in row(c.left, c.width()):
        for y in row(c.bottom, c.height()):
            box(ly, cell, tech.VIA3, kdb.DBox(x, y, x + V3, y + V3))


def draw_mim_cap(ly: kdb.Layout, name: str, w: float, l: float, array=(1, 1)) -> Drawn:
    """Draw nx x ny parallel MiM units of w x l um; ports c0 (met4 top) and c1 (met3 bottom)."""
    _check(w, l, array)
    nx, ny = array
    sp = SPACE
    cell = ly.create_cell(name)
    d = Drawn(cell)
    for i in range(nx):
        for j in range(ny):
            c = kdb.DBox(i * (w + sp), j * (l + sp), i * (w + sp) + w, j * (l + sp) + l)
            box(ly, cell, tech.CAPM, c)
            _vias(ly, cell, c)
    caps = cell.dbbox_per_layer(tech.layer(ly, tech.CAPM))
    top = caps  # met4 sheet over all units
    box(ly, cell, tech.MET4, top)
    bot = kdb.DBox(caps.left - M3_ENC - BOT_TAB, caps.bottom - M3_ENC, caps.right + M3_ENC, caps.top + M3_ENC)
    box(ly, cell, tech.MET3, bot)
    add_pin(ly, d, "c0", tech.MET4, top)
    add_pin(ly, d, "c1", tech.MET3, kdb.DBox(bot.left, bot.bottom, caps.left - M3_ENC, bot.top))
    return d


def mim_cap_spice(name: str, w: float, l: float, array=(1, 1)) -> str:
    """Schematic subckt `name c0 c1` matching draw_mim_cap: one device per unit, W/L in um."""
    _check(w, l, array)
    n = array[0] * array[1]
    lines = [f"XC{i} c0 c1 {DEVICE} W={w:g} L={l:g} mult=1 m=1" for i in range(n)]
    return f".subckt {name} c0 c1\n" + "\n".join(lines) + f"\n.ends {name}\n"
