"""sky130_fd_pr__res_xhigh_po_0p35 (about 2 kOhm/sq P+ poly) strips, folded and arrayed.

A strip is 0.35 um poly; its resistor marker (66/13) is the body, of length
l / n_series um, which is the L Magic extracts. Each end is a 2.08 um poly head
with a 0.19 x 2.0 um licon (licon.1b/1c) starting at the marker edge, so the
contact (xpc) extends the body by 0.08 + 2.08 = 2.16 um (Magic: licon.1c + li.5)
and is covered by li with 0.08 enclosure. One box each of npc (0.095 around
poly), psdm (0.11) and urpm (0.2, at least 1.27 wide: urpm.1a) covers the array.

Unit k is n_series strips in series by li bridges at alternate ends; ports
r0/r1 (r0_k/r1_k when n_units > 1) are li pins on its free heads. With
dummies=True one extra strip on each side has both heads shorted by an li loop
that joins both dummies; that net is the port `dummy_port`.
"""
import math

import klayout.db as kdb

from ..errors import BelayError
from . import tech
from .common import Drawn, add_pin, at_least, box, on_grid
from .schematic import net, spice_text, subckt, xhigh_po

DEVICE = "sky130_fd_pr__res_xhigh_po_0p35"
W = 0.35  # strip width (um); the device exists only at 0.34 < w < 0.36
HEAD = 2.08  # poly beyond the marker at each end (um)
LICON_W, LICON_L = 0.19, 2.0  # poly-resistor contact (licon.1b, licon.1c)
ENC = 0.08  # poly and li enclosure of the licon (um)
MIN_SPACE = 0.21  # precision-resistor spacing (Magic poly.2, xpc-xpc)
MIN_STRIP_L = 0.51  # um: Magic takes the body as the marker less 0.08 at each end (xpc), >= 0.35 (P+ poly.1a)
NPC_ENC, PSDM_ENC, URPM_ENC, URPM_MIN = 0.095, 0.11, 0.2, 1.27
LOOP_GAP, LOOP_W = 0.2, 0.23  # dummy li loop: gap to heads (li.3 0.17) and width (li.1 0.17)


def _unit_ports(n_units: int, k: int) -> tuple:
    return ("r0", "r1") if n_units == 1 else (f"r0_{k}", f"r1_{k}")


def _check(l, n_series, n_units, space):
    for what, v in (("n_series", n_series), ("n_units", n_units)):
        if not isinstance(v, int):
            raise BelayError(f"{what}={v!r} is not an integer")
        at_least(what, v, 1)
    at_least("space", space, MIN_SPACE)
    on_grid("space", space)
    ls = l / n_series if isinstance(l, (int, float)) else None
    at_least(f"strip length l/n_series (l={l})", ls, MIN_STRIP_L)
    on_grid(f"strip length l/n_series (l={l})", ls)
    return ls


def draw_poly_resistor(ly: kdb.Layout, name: str, l: float, n_series: int = 1, n_units: int = 1,
                       dummies: bool = True, dummy_port: str = "sub", space: float = 0.5) -> Drawn:
    """Draw `n_units` resistors of total body length `l` (um), each `n_series` strips; `space` (um) between strips."""
    ls = _check(l, n_series, n_units, space)
    cell = ly.create_cell(name)
    d = Drawn(cell)
    pitch = W + space
    kinds = (["dummy"] if dummies else []) + [(k, j) for k in range(n_units) for j in range(n_series)] + (
        ["dummy"] if dummies else [])
    top_y, bot_y = (ls - ENC, ls + LICON_L + ENC), (-LICON_L - ENC, ENC)  # li over the heads
    heads = []  # per strip: (x0, bottom li box, top li box)
    for i, _kind in enumerate(kinds):
        x0 = i * pitch
        box(ly, cell, tech.POLY, kdb.DBox(x0, -HEAD, x0 + W, ls + HEAD))
        box(ly, cell, tech.POLY_RES_MARK, kdb.DBox(x0, 0, x0 + W, ls))
        for y0, y1 in ((ls, ls + LICON_L), (-LICON_L, 0)):
            box(ly, cell, tech.LICON, kdb.DBox(x0 + ENC, y0, x0 + ENC + LICON_W, y1))
        bot, top = kdb.DBox(x0, bot_y[0], x0 + W, bot_y[1]), kdb.DBox(x0, top_y[0], x0 + W, top_y[1])
        heads.append((bot, top))
        box(ly, cell, tech.LI, bot)
        box(ly, cell, tech.LI, top)
    # series bridges and ports of each unit
    for i, kind in enumerate(kinds):
        if kind == "dummy":
            continue
        k, j = kind
        p0, p1 = _unit_ports(n_units, k)
        if j == 0:
            add_pin(ly, d, p0, tech.LI, heads[i][0])
        end = 1 if j % 2 == 0 else 0  # current leaves strip j at its top when j is even
        if j < n_series - 1:
            box(ly, cell, tech.LI, heads[i][end] + heads[i + 1][end])
        else:
            add_pin(ly, d, p1, tech.LI, heads[i][end])
    if dummies:
        _dummy_loop(ly, cell, d, heads, dummy_port)
    # implants over the whole array of strips
    poly = kdb.DBox(0, -HEAD, (len(kinds) - 1) * pitch + W, ls + HEAD)
    box(ly, cell, tech.NPC, poly.enlarged(NPC_ENC, NPC_ENC))
    box(ly, cell, tech.PSDM, poly.enlarged(PSDM_ENC, PSDM_ENC))
    urpm = poly.enlarged(URPM_ENC, URPM_ENC)
    gx, gy = (math.ceil(max(0.0, URPM_MIN - s) / 0.01 - 1e-6) * 0.005 for s in (urpm.width(), urpm.height()))
    box(ly, cell, tech.URPM, urpm.enlarged(gx, gy))
    return d


def _dummy_loop(ly, cell, d: Drawn, heads: list, port: str):
    """Short both heads of the end dummies and join the two dummies by an li C-loop below the array."""
    (lb, lt), (rb, rt) = heads[0], heads[-1]
    xl, xr = lb.left - LOOP_GAP - LOOP_W, rb.right + LOOP_GAP + LOOP_W
    ybot = lb.bottom - LOOP_GAP - LOOP_W
    box(ly, cell, tech.LI, kdb.DBox(xl, lb.bottom, lb.right, lb.top))
    box(ly, cell, tech.LI, kdb.DBox(xl, lt.bottom, lt.right, lt.top))
    box(ly, cell, tech.LI, kdb.DBox(rb.left, rb.bottom, xr, rb.top))
    box(ly, cell, tech.LI, kdb.DBox(rt.left, rt.bottom, xr, rt.top))
    box(ly, cell, tech.LI, kdb.DBox(xl, ybot, xl + LOOP_W, lt.top))
    box(ly, cell, tech.LI, kdb.DBox(xr - LOOP_W, ybot, xr, rt.top))
    track = kdb.DBox(xl, ybot, xr, ybot + LOOP_W)
    box(ly, cell, tech.LI, track)
    add_pin(ly, d, port, tech.LI, track)


def poly_resistor_spice(name: str, l: float, n_series: int = 1, n_units: int = 1, dummies: bool = True,
                        dummy_port: str = "sub", sub: str = "sub", space: float = 0.5) -> str:
    """Schematic matching draw_poly_resistor (Hdl21 netlist text): one res_xhigh_po_0p35 per strip
    (L = l / n_series um), body on `sub`; ports r0 r1 of each unit, then the dummies' port and `sub`."""
    ls = _check(l, n_series, n_units, space)
    ports = [p for k in range(n_units) for p in _unit_ports(n_units, k)]
    for p in (dummy_port if dummies else None, sub):
        if p and p not in ports:
            ports.append(p)
    mod = subckt(name, ports)
    res = xhigh_po(float(f"{ls:.6g}"))
    for k in range(n_units):
        p0, p1 = _unit_ports(n_units, k)
        nodes = [p0] + [f"n{k}_{j}" for j in range(1, n_series)] + [p1]
        for j in range(n_series):
            mod.add(res(p=net(mod, nodes[j]), n=net(mod, nodes[j + 1]), b=net(mod, sub)), name=f"R{k}_{j}")
    if dummies:
        for side in ("a", "b"):
            mod.add(res(p=net(mod, dummy_port), n=net(mod, dummy_port), b=net(mod, sub)), name=f"RD{side}")
    return spice_text(mod)
