"""sky130_fd_pr__cap_mim_m3_1 (capm 89/44 over met3; about 2 fF/um2): a single cap or units in
parallel (`draw_mim_cap`), and a common-centroid array of ratioed groups with dummies
(`draw_mim_array`).

Each unit is a w x l um capm box (w along x). Rules drawn to (um):
capm width >= 1.0 (capm.1), capm spacing >= 0.84 (capm.2a), met3 enclosure of
capm >= 0.14 (capm.3), capm enclosure of via3 >= 0.14 (capm.4), via3 0.2 square
at 0.2 spacing (via3.1, via3.2), met4 over via3 >= 0.065 (m4.3). No DRC deck
limits the size; the kit's Magic generator allows at most 30 x 30, so does this.

All units share one met3 bottom plate (so capm.2b bottom-plate spacing does not
apply), extended by BOT_TAB on the left for the bottom-plate pin.
"""
import re
from dataclasses import dataclass

import klayout.db as kdb

from ..errors import BelayError
from . import tech
from .common import Drawn, add_pin, at_least, box, on_grid

DEVICE = "sky130_fd_pr__cap_mim_m3_1"
MIN_W, MAX_W = 1.0, 30.0
SPACE = 0.84  # capm.2a
M3_ENC = 0.14  # capm.3
V3, V3_SPACE, V3_ENC = 0.2, 0.2, 0.14  # via3.1, via3.2, capm.4
BOT_TAB = 1.0  # met3 beyond the capm array on the left, for the bottom-plate pin


def _check_size(w, l):
    for what, v in (("w", w), ("l", l)):
        if isinstance(v, bool) or not isinstance(v, (int, float)):
            raise BelayError(f"{what}={v!r} is not a number")
        at_least(what, v, MIN_W)
        on_grid(what, v)
        if v > MAX_W + 1e-9:
            raise BelayError(f"{what}={v} is above the maximum {MAX_W}; use more units")


def _check(w, l, array):
    _check_size(w, l)
    if (not isinstance(array, (tuple, list)) or len(array) != 2
            or not all(isinstance(n, int) and n >= 1 for n in array)):
        raise BelayError(f"array={array!r} must be (nx, ny) with integers >= 1")


def _columns(n: int, w: float) -> list:
    """Left edge x (um) of n units of width w in a row, capm.2a apart."""
    sp = SPACE
    return [i * (w + sp) for i in range(n)]


def _row(lo: float, span: float, size: float, space: float, enc: float) -> list:
    """Lower edges of as many `size` cuts at `space` as fit in [lo, lo + span] `enc` from both
    ends, centred on the 5 nm grid (um)."""
    n = int((span - 2 * enc - size) / (size + space) + 1e-9) + 1
    start = lo + tech.um((span - n * size - (n - 1) * space) / 2) * tech.DBU
    return [start + i * (size + space) for i in range(n)]


def _vias(ly, cell, c: kdb.DBox):
    """Centred via3 array inside capm box `c`, V3_ENC from its edges."""
    for x in _row(c.left, c.width(), V3, V3_SPACE, V3_ENC):
        for y in _row(c.bottom, c.height(), V3, V3_SPACE, V3_ENC):
            box(ly, cell, tech.VIA3, kdb.DBox(x, y, x + V3, y + V3))


def draw_mim_cap(ly: kdb.Layout, name: str, w: float, l: float, array=(1, 1)) -> Drawn:
    """Draw nx x ny parallel MiM units of w x l um; ports c0 (met4 top) and c1 (met3 bottom)."""
    _check(w, l, array)
    nx, ny = array
    cell = ly.create_cell(name)
    d = Drawn(cell)
    for x in _columns(nx, w):
        for y in _columns(ny, l):
            c = kdb.DBox(x, y, x + w, y + l)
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


# ---- the common-centroid array of ratioed groups ----
BOTTOM = "bot"  # the bottom-plate port of draw_mim_array
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*\Z")
MAX_GROUPS = 3  # met4 strap above the row, met4 strap below, met5 strap above
M4_SPACE = 0.4  # m4.5ab / met4.5b: spacing to met4 wider than 3 um (m4.2 alone is 0.3)
STRAP_W = 0.5  # met4 strap width (m4.1 >= 0.3)
V4, V4_SPACE, V4_M4_ENC = 0.8, 0.8, 0.19  # via4.1, via4.2, via4.4
M5_W = 1.6  # met5 strap width: m5.1, and >= via4 + 2 x 0.31 (m5.3)
M5_V4_PAD_ENC = 0.12  # Magic's met5.3: met5 beyond the via4 landing (0.31 beyond the via4, m5.3)
NECK = 2.0  # met4 from a unit up (down) to its strap: narrower than 3 um, so the strap meets no
# large metal4 (met4.5a: two stubs of the strap within 0.4 um of two large pads 0.84 apart)
V4_PAD = V4 + 2 * V4_M4_ENC  # met4 landing of a via4 (Magic: via4.1 + 2 x via4.4)
V3_CAPM_SPACE = 0.14  # capm.5: via3 off the capm (the dummies' short) to capm
M3_V3_ENC = 0.09  # via3.5: met3 beyond the short's via3 (one direction)
SHORT = V3_CAPM_SPACE + V3 + M3_V3_ENC  # met3 beyond a dummy's capm edge that carries its short


@dataclass(frozen=True)
class MimArrayPlan:
    """What draw_mim_array draws and mim_array_spice lists: unit w x l (um), the group names in
    port order, the centred row of active units (group names, left to right) and the grid of all
    units (rows bottom to top, None for a dummy; one row when there are no dummies)."""
    w: float
    l: float
    groups: tuple  # (name, count) in the order given
    row: tuple
    grid: tuple

    @property
    def ports(self) -> list:
        return [g for g, _ in self.groups] + [BOTTOM]

    @property
    def dummies(self) -> int:
        return sum(u is None for r in self.grid for u in r)


def centred_row(groups: dict) -> list:
    """The active units left to right (group names): mirror-symmetric about the row's centre, so
    each group's centroid is the centre; the pairs of each group spread from the centre outward in
    proportion to their counts. A group of odd count puts one unit on the centre: at most one such
    group (BelayError naming the groups otherwise)."""
    odd = [g for g, n in groups.items() if n % 2]
    if len(odd) > 1:
        raise BelayError(f"groups={groups!r} cannot be centred: {', '.join(f'{g}={groups[g]}' for g in odd)} are "
                         "odd, and a centred row holds one odd group at most (double the counts)")
    pairs = {g: n // 2 for g, n in groups.items()}
    total = sum(pairs.values())
    half, placed = [], dict.fromkeys(pairs, 0)
    for k in range(total):  # from the centre outward: the group furthest behind its share
        g = max(pairs, key=lambda g: (k + 1) * pairs[g] / total - placed[g])
        half.append(g)
        placed[g] += 1
    row = half[::-1] + odd + half
    for g, n in groups.items():  # each centroid on the centre, in whole numbers
        assert 2 * sum(i for i, u in enumerate(row) if u == g) == n * (len(row) - 1), (g, row)
    return row


def mim_array_plan(w: float, l: float, groups: dict, dummies: bool = True) -> MimArrayPlan:
    """Check the input of draw_mim_array / mim_array_spice (BelayError naming the bad value) and
    return its plan."""
    _check_size(w, l)
    if not isinstance(groups, dict) or not groups:
        raise BelayError(f"groups={groups!r} must be a non-empty dict of name: unit count")
    if len(groups) > MAX_GROUPS:
        raise BelayError(f"groups={groups!r}: {len(groups)} groups, at most {MAX_GROUPS} route without crossing")
    seen = {BOTTOM: BOTTOM}
    for g, n in groups.items():
        if not isinstance(g, str) or not NAME.match(g):
            raise BelayError(f"group name {g!r} is not a port name (a letter, then letters, digits or _)")
        if g.lower() in seen:  # SPICE and Netgen fold case
            raise BelayError(f"group name {g!r} duplicates {seen[g.lower()]!r}")
        seen[g.lower()] = g
        if isinstance(n, bool) or not isinstance(n, int) or n < 1:
            raise BelayError(f"group {g!r} count {n!r} is not a positive integer")
    if not isinstance(dummies, bool):
        raise BelayError(f"dummies={dummies!r} must be True or False")
    row = tuple(centred_row(groups))
    if dummies:
        ring = (None,) * (len(row) + 2)
        grid = (ring, (None,) + row + (None,), ring)
    else:
        grid = (row,)
    return MimArrayPlan(float(w), float(l), tuple(groups.items()), row, grid)


def _channel(met5: bool) -> float:
    """Height (um) one channel between rows needs: a met5 group's via4 landings (if any), then the
    met4 strap with its spacing on both sides."""
    return (V4_PAD if met5 else 0.0) + M4_SPACE + STRAP_W + M4_SPACE


def _short(ly, cell, c: kdb.DBox, side: str):
    """Tie dummy capm `c`'s top plate to the met3 sheet: its met4 pad reaches over a via3 row
    V3_CAPM_SPACE beyond its `side` edge (up, down, left, right)."""
    reach = V3_CAPM_SPACE + V3 + tech.M4_VIA3_ENC
    pad = {"up": kdb.DBox(c.left, c.bottom, c.right, c.top + reach),
           "down": kdb.DBox(c.left, c.bottom - reach, c.right, c.top),
           "left": kdb.DBox(c.left - reach, c.bottom, c.right, c.top),
           "right": kdb.DBox(c.left, c.bottom, c.right + reach, c.top)}[side]
    box(ly, cell, tech.MET4, pad)
    if side in ("up", "down"):
        y = c.top + V3_CAPM_SPACE if side == "up" else c.bottom - V3_CAPM_SPACE - V3
        cuts = [(x, y) for x in _row(c.left, c.width(), V3, V3_SPACE, V3_ENC)]
    else:
        x = c.right + V3_CAPM_SPACE if side == "right" else c.left - V3_CAPM_SPACE - V3
        cuts = [(x, y) for y in _row(c.bottom, c.height(), V3, V3_SPACE, V3_ENC)]
    for x, y in cuts:
        box(ly, cell, tech.VIA3, kdb.DBox(x, y, x + V3, y + V3))


def _neck(c: kdb.DBox, y1: float, y2: float) -> kdb.DBox:
    """The met4 from capm box `c` to a strap: y1..y2, at most NECK wide, centred on the grid."""
    n = min(c.width(), NECK)
    left = c.left + tech.um((c.width() - n) / 2) * tech.DBU
    return kdb.DBox(left, y1, left + n, y2)


def _landing(ly, cell, c: kdb.DBox) -> kdb.DBox:
    """The met5 group's unit: met4 over capm `c` plus a via4 landing just above it, at least
    V4_PAD wide; via4s along it. Returns the landing box."""
    over = max(0.0, V4_PAD - c.width())
    left = c.left - tech.um(over / 2) * tech.DBU
    y = c.top
    pad = kdb.DBox(left, y, left + max(c.width(), V4_PAD), y + V4_PAD)
    box(ly, cell, tech.MET4, c)
    box(ly, cell, tech.MET4, pad)
    for x in _row(pad.left, pad.width(), V4, V4_SPACE, V4_M4_ENC):
        box(ly, cell, tech.VIA4, kdb.DBox(x, y + V4_M4_ENC, x + V4, y + V4_M4_ENC + V4))
    return pad


def draw_mim_array(ly: kdb.Layout, name: str, w: float, l: float, groups: dict, dummies: bool = True) -> Drawn:
    """Draw a common-centroid array of w x l um cap_mim_m3_1 units: `groups` {name: unit count}
    in one centred row (centred_row), with a ring of dummy units around it when `dummies`.

    Ports: one per group, on its strap (the group's top plates), and `bot`, the met3 bottom plate.
    The bottom plate is one met3 sheet under every unit: the groups meet at one common node in
    use (a ratioed divider, an integrator's ground), one sheet keeps every unit's neighbourhood
    the same, and separate plates would need capm.2b's 1.2 um between them. Each dummy's top
    plate is tied to that sheet by via3s on the array's outer side: a dummy then holds no charge
    and couples to no group, needs no port and no route through the array, and still gives the
    outer units the same capm neighbours as the inner ones.

    Routing, so that no two groups' met4 cross: rows are `_channel` um apart (columns 0.84); the
    first group's units reach up in met4 to a strap above the row, the second's down to one
    below; a third group lands via4s just above its units and joins on a met5 strap that passes
    over the first group's met4 fingers. Every strap spans the array.
    """
    p = mim_array_plan(w, l, groups, dummies)
    names = [g for g, _ in p.groups]
    up5 = len(names) > 2
    gap = _channel(up5)
    xs = _columns(len(p.grid[0]), w)
    left, right = xs[0], xs[-1] + w
    ya = (1 if dummies else 0) * (l + gap)  # the active row's bottom
    top4 = ya + l + (V4_PAD if up5 else 0.0) + M4_SPACE
    bot4 = ya - M4_SPACE - STRAP_W
    straps = [(tech.MET4, kdb.DBox(left, top4, right, top4 + STRAP_W)),
              (tech.MET4, kdb.DBox(left, bot4, right, bot4 + STRAP_W)),
              (tech.MET5, kdb.DBox(left, ya + l + V4_PAD / 2 - M5_W / 2, right, ya + l + V4_PAD / 2 + M5_W / 2))]
    role = {g: k for k, g in enumerate(names)}
    cell = ly.create_cell(name)
    d = Drawn(cell)
    last_r, last_j = len(p.grid) - 1, len(p.grid[0]) - 1
    for r, units in enumerate(p.grid):
        for j, g in enumerate(units):
            y = r * (l + gap)
            c = kdb.DBox(xs[j], y, xs[j] + w, y + l)
            box(ly, cell, tech.CAPM, c)
            _vias(ly, cell, c)
            if g is None:
                side = "down" if r == 0 else "up" if r == last_r else "left" if j == 0 else "right"
                assert r in (0, last_r) or j in (0, last_j), (r, j)
                _short(ly, cell, c, side)
            elif role[g] == 0:
                box(ly, cell, tech.MET4, c)
                box(ly, cell, tech.MET4, _neck(c, c.top, straps[0][1].top))
            elif role[g] == 1:
                box(ly, cell, tech.MET4, c)
                box(ly, cell, tech.MET4, _neck(c, straps[1][1].bottom, c.bottom))
            else:
                pad = _landing(ly, cell, c)
                m5 = straps[2][1]
                straps[2] = (tech.MET5, kdb.DBox(min(m5.left, pad.left - M5_V4_PAD_ENC), m5.bottom,
                                                 max(m5.right, pad.right + M5_V4_PAD_ENC), m5.top))
    caps = cell.dbbox_per_layer(tech.layer(ly, tech.CAPM))
    e = SHORT if dummies else M3_ENC
    plate = kdb.DBox(caps.left - e - BOT_TAB, caps.bottom - e, caps.right + e, caps.top + e)
    box(ly, cell, tech.MET3, plate)
    for g in names:
        layer, b = straps[role[g]]
        box(ly, cell, layer, b)
        add_pin(ly, d, g, layer, b)
    add_pin(ly, d, BOTTOM, tech.MET3, kdb.DBox(plate.left, plate.bottom, plate.left + BOT_TAB, plate.top))
    return d


def mim_array_spice(name: str, w: float, l: float, groups: dict, dummies: bool = True) -> str:
    """Schematic of draw_mim_array, netlisted by Hdl21 with sky130-hdl21's MIM_M3: subckt `name`
    with the groups' ports then `bot`; one cap_mim_m3_1 of W = w, L = l (um) per unit as the
    extraction sees it: top plate on its group, bottom on `bot`; each dummy with both on `bot`."""
    import io

    import hdl21 as h
    import sky130_hdl21 as sky

    from ..cells.lossy_integrator import clean_spice

    p = mim_array_plan(w, l, groups, dummies)
    m = h.Module(name=name)
    for port in p.ports:
        m.add(h.Port(), name=port)
    mim = sky.primitives.MIM_M3(sky.Sky130MimParams(w=p.w, l=p.l))
    bot = m.ports[BOTTOM]
    units = [g for row in p.grid for g in row]
    for k, g in enumerate(units):  # "_c<k>": no group name (a letter first) can take it
        m.add(mim(p=bot if g is None else m.ports[g], n=bot), name=f"_c{k}")
    buf = io.StringIO()
    h.netlist(m, buf, fmt="spice")
    return clean_spice(buf.getvalue())
