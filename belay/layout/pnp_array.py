"""pnp_05v5 array: sky130_fd_pr__pnp_05v5_W3p40L3p40 devices drawn from the kit's layers, a 3x3
array (or one device) inside a closed p-tap guard ring. Lengths in um.

How Magic reads one device (sky130A.tech): its `pnp` layer is NWELL under the PNP marker (82/44);
the device `sky130_fd_pr__pnp_05v5_W3p40L3p40` is that well (base) with a p+ diff inside it
(emitter, area a1 between 11.55 and 11.57 um2) over the p-substrate (collector). Each device here:
- emitter: p+ diff (psdm) EMITTER x EMITTER (3.40 x 3.40 um), licons to li all over it; li, met1
  and met2 over an EMITTER_PAD square at its centre (met1 kept narrower than the 3 um wide-metal width);
- base: its own nwell, contacted by an n-tap ring (guard_ring.add_guard_ring, kind 'n') BASE_GAP
  from the emitter (difftap.3); the nwell ends 0.18 beyond that ring (nwell.5) and the PNP marker
  covers exactly the nwell;
- collector: the p-substrate, contacted by the array's p-tap guard ring.

Array: grid x grid devices (3, or 1 for a single device) on a pitch of the nwell side plus `space`
(nwell to nwell, nwell.2a >= 1.27). The p-tap guard ring (add_guard_ring kind 'p') runs `ring_gap`
outside the outermost nwells (diff/tap.10 >= 0.13); its met1 carries port c. nwell_ring=True adds an
n-tap ring on an nwell band outside it (port nw, for the supply), its band 1.27 from every device
nwell (nwell.2a) and at least 0.13 beyond the p-tap ring. No dummies besides the rings.

Wiring, as a bandgap's 1:8 pair wants it (ports in this order: c b e1 e8, then nw):
- c: every collector (the substrate), on the p-tap ring's met1;
- b: every base, the base rings joined in met1 across the gaps between neighbours;
- e1: the centre device's emitter, its met2 pad (inside the e8 loop: reach it from met3);
- e8: the eight other emitters, joined by a met2 loop through their centres (grid 3 only).
"""
import io

import hdl21 as h
import klayout.db as kdb
import sky130_hdl21 as sky

from ..errors import BelayError
from . import tech
from .common import Drawn, add_pin, at_least, box, on_grid
from .guard_ring import NWELL_BAND, NWELL_SPACE, RING_W, add_guard_ring
from .via_stack import add_via_stack

# device name -> (kit model, emitter side um, Hdl21 primitive); only this size is drawn
DEVICES = {"W3p40L3p40": ("sky130_fd_pr__pnp_05v5_W3p40L3p40", 3.40, sky.primitives.PNP_5p0V_3p40x3p40)}
GRIDS = (1, 3)
BASE_GAP = tech.DIFFTAP_SPACE  # emitter p-diff to base n-tap ring, 0.27 (difftap.3)
EMITTER_PAD = 2.90  # li/met1/met2 square over the emitter, below the 3 um wide-metal width
SPACE_MIN = NWELL_SPACE  # nwell to nwell, 1.27 (nwell.2a)
RING_GAP_MIN = tech.NWELL_SPACE_PTAP  # nwell to p-tap, 0.13 (diff/tap.10)
BRIDGE_W = 0.50  # met1 joining neighbouring base rings
LOOP_W = 1.00  # met2 of the e8 loop


def pins(grid: int = 3, nwell_ring: bool = False) -> list:
    """Port names in subckt order."""
    return ["c", "b", "e1"] + (["e8"] if grid == 3 else []) + (["nw"] if nwell_ring else [])


def _check(device, grid, space, ring_gap, nwell_ring):
    if device not in DEVICES:
        raise BelayError(f"device={device!r} is not a drawn pnp_05v5 size ({', '.join(DEVICES)})")
    if grid not in GRIDS or isinstance(grid, bool):
        raise BelayError(f"grid={grid!r} is not 3 (a 3x3 array) or 1 (one device)")
    for what, v, least in (("space", space, SPACE_MIN), ("ring_gap", ring_gap, RING_GAP_MIN)):
        if not isinstance(v, (int, float)) or isinstance(v, bool):
            raise BelayError(f"{what}={v!r} is not a number")
        at_least(what, v, least)
        on_grid(what, v)
    if nwell_ring not in (False, True):
        raise BelayError(f"nwell_ring={nwell_ring!r} is not True or False")


def nwell_side(device: str = "W3p40L3p40") -> float:
    """Side of one device's nwell (um): emitter, base gap, base ring, nwell enclosure."""
    return DEVICES[device][1] + 2 * (BASE_GAP + RING_W + tech.NWELL_ENC_DIFF)


def _device(ly: kdb.Layout, cell: kdb.Cell, side: float, cx: float, cy: float):
    """One device centred at (cx, cy); returns (its base ring, its emitter pad box)."""
    e = kdb.DBox(cx - side / 2, cy - side / 2, cx + side / 2, cy + side / 2)
    add_via_stack(ly, cell, "diff", "li", e, implant="p")
    pad = kdb.DBox(cx - EMITTER_PAD / 2, cy - EMITTER_PAD / 2, cx + EMITTER_PAD / 2, cy + EMITTER_PAD / 2)
    add_via_stack(ly, cell, "li", "met2", pad)
    ring = add_guard_ring(ly, cell, e.enlarged(BASE_GAP, BASE_GAP), "n")
    box(ly, cell, tech.PNP_ID, ring.extent)  # the nwell: Magic's pnp layer is NWELL under this marker
    return ring, pad


def draw_pnp_array(ly: kdb.Layout, name: str, device: str = "W3p40L3p40", grid: int = 3, space: float = 1.27,
                   ring_gap: float = 0.5, nwell_ring: bool = False) -> Drawn:
    """Draw grid x grid pnp devices (3 or 1) `space` um apart (nwell to nwell) in a p-tap ring
    `ring_gap` um outside them; ports as `pins(grid, nwell_ring)`."""
    _check(device, grid, space, ring_gap, nwell_ring)
    if ly.has_cell(name):
        raise BelayError(f"name={name!r}: the layout already has a cell of that name")
    cell = ly.create_cell(name)
    d = Drawn(cell)
    side, nw = DEVICES[device][1], nwell_side(device)
    pitch = nw + space
    k = grid // 2
    at = {(i, j): (i * pitch, j * pitch) for i in range(-k, k + 1) for j in range(-k, k + 1)}
    rings, pads = {}, {}
    for ij, (cx, cy) in at.items():
        rings[ij], pads[ij] = _device(ly, cell, side, cx, cy)
    reach = RING_W + BASE_GAP + side / 2  # centre to the base ring's outer edge
    for (i, j), (cx, cy) in at.items():  # base rings joined to the right and upwards
        if (i + 1, j) in at:
            box(ly, cell, tech.MET1, kdb.DBox(cx + reach - RING_W, cy - BRIDGE_W / 2,
                                              cx + pitch - reach + RING_W, cy + BRIDGE_W / 2))
        if (i, j + 1) in at:
            box(ly, cell, tech.MET1, kdb.DBox(cx - BRIDGE_W / 2, cy + reach - RING_W,
                                              cx + BRIDGE_W / 2, cy + pitch - reach + RING_W))
    loop = []
    if grid == 3:  # met2 loop through the eight outer emitters
        p, hw = pitch, LOOP_W / 2
        loop = [kdb.DBox(-p - hw, -p - hw, p + hw, -p + hw), kdb.DBox(-p - hw, p - hw, p + hw, p + hw),
                kdb.DBox(-p - hw, -p - hw, -p + hw, p + hw), kdb.DBox(p - hw, -p - hw, p + hw, p + hw)]
        for b in loop:
            box(ly, cell, tech.MET2, b)
    edge = k * pitch + nw / 2  # outermost nwell edge from the centre
    inner = kdb.DBox(-edge - ring_gap, -edge - ring_gap, edge + ring_gap, edge + ring_gap)
    ring = add_guard_ring(ly, cell, inner, "p")
    add_pin(ly, d, "c", tech.MET1, ring.pin_box)
    add_pin(ly, d, "b", tech.MET1, rings[(0, 0)].pin_box)
    add_pin(ly, d, "e1", tech.MET2, pads[(0, 0)])
    if loop:
        add_pin(ly, d, "e8", tech.MET2, loop[0])
    if nwell_ring:
        band_in = max(edge + NWELL_SPACE, inner.right + RING_W + RING_GAP_MIN)  # the band's inner edge
        g = band_in + NWELL_BAND - tech.NWELL_ENC_DIFF - RING_W  # the n-tap ring's inner edge
        nring = add_guard_ring(ly, cell, kdb.DBox(-g, -g, g, g), "n", well_band=True)
        add_pin(ly, d, "nw", tech.MET1, nring.pin_box)
    return d


def pnp_array(name: str, device: str = "W3p40L3p40", grid: int = 3, space: float = 1.27, ring_gap: float = 0.5,
              nwell_ring: bool = False) -> h.Module:
    """Hdl21 schematic of draw_pnp_array with the same arguments: q0 (emitter e1) and, for grid 3,
    q1..q8 (emitters joined on e8); all bases on b, all collectors on c; nw joins no device."""
    _check(device, grid, space, ring_gap, nwell_ring)
    q = DEVICES[device][2](sky.Sky130BipolarParams())
    m = h.Module(name=name)
    for p in pins(grid, nwell_ring):
        m.add(h.Port(name=p))
    m.add(q(c=m.c, b=m.b, e=m.e1), name="q0")
    for i in range(1, grid * grid):
        m.add(q(c=m.c, b=m.b, e=m.e8), name=f"q{i}")
    return m


def pnp_array_spice(name: str, **params) -> str:
    """SPICE text of `pnp_array(name, **params)` (subckt `name`, ports as `pins`)."""
    buf = io.StringIO()
    h.netlist(pnp_array(name, **params), buf, fmt="spice")
    return buf.getvalue()
