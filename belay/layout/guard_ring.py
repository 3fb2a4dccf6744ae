"""Guard ring: a tap ring contacted all around with licon / li / mcon / met1.

kind 'p': p+ tap (psdm) ring in the p-substrate (body of nfets).
kind 'n': n+ tap (nsdm) ring in an nwell that covers the ring and everything inside it
(body of pfets); with well_band=True the nwell is only a closed band under the ring (NWELL_BAND
um wide: an n-well ring around p-substrate, e.g. outside a p-tap ring). The ring's inner edge is
the given inner box; it is RING_W um wide.
The caller keeps diff 0.27 um and poly 0.075 um away from the inner box edge and its own
implant inside the box shrunk by 0.125 um (where this ring's implant begins).
"""
from dataclasses import dataclass

import klayout.db as kdb

from ..errors import BelayError
from . import tech
from .common import Drawn, add_pin, at_least, box, on_grid
from .schematic import spice_text, subckt
from .via_stack import fill_cuts

RING_W = 0.29  # tap / li / met1 ring width: licon 0.17 + 2 x 0.06
INNER_MIN = 0.63  # smallest inner box side: implant hole >= nsd/psd.1 0.38 + 2 x 0.125
NWELL_BAND = tech.NWELL_WIDTH  # well_band: nwell from 0.18 outside the tap to 0.37 inside it (nwell.1)
NWELL_SPACE = 1.27  # nwell.2a: across the band's hole, and from the band to any other nwell
BAND_INNER_MIN = round(2 * (NWELL_BAND - tech.NWELL_ENC_DIFF - RING_W) + NWELL_SPACE, 3)  # 2.01 um


@dataclass
class Ring:
    inner: kdb.DBox  # um
    outer: kdb.DBox  # tap outer edge, um
    pin_box: kdb.DBox  # bottom met1 segment, um (where draw_guard_ring puts port b)
    extent: kdb.DBox  # outermost drawn shape (implant or nwell), um


def _ring(outer: kdb.DBox, inner: kdb.DBox) -> kdb.Region:
    to = lambda b: kdb.Box(tech.um(b.left), tech.um(b.bottom), tech.um(b.right), tech.um(b.top))
    return kdb.Region(to(outer)) - kdb.Region(to(inner))


def as_box(inner_box) -> kdb.DBox:
    """inner_box as a DBox: a DBox, or a sequence (x0, y0, x1, y1) in um."""
    if isinstance(inner_box, kdb.DBox):
        return inner_box
    try:
        x0, y0, x1, y1 = (float(v) for v in inner_box)
    except (TypeError, ValueError):
        raise BelayError(f"inner_box={inner_box!r} is not a box (x0, y0, x1, y1) in um") from None
    return kdb.DBox(x0, y0, x1, y1)


def _check(inner_box: kdb.DBox, kind: str, well_band: bool = False):
    if kind not in ("p", "n"):
        raise BelayError(f"kind={kind!r} is not 'p' or 'n'")
    if well_band not in (False, True) or (well_band and kind != "n"):
        raise BelayError(f"well_band={well_band!r}: only an 'n' ring has a well band (True or False)")
    for what, v in (("inner_box.left", inner_box.left), ("inner_box.bottom", inner_box.bottom),
                    ("inner_box.right", inner_box.right), ("inner_box.top", inner_box.top)):
        on_grid(what, v)
    least = BAND_INNER_MIN if well_band else INNER_MIN
    at_least("inner_box width", inner_box.width(), least)
    at_least("inner_box height", inner_box.height(), least)


def add_guard_ring(ly: kdb.Layout, cell: kdb.Cell, inner_box: kdb.DBox, kind: str = "p",
                   well_band: bool = False) -> Ring:
    """Draw a `kind` guard ring whose inner edge is `inner_box` (um) into `cell`; well_band: see above."""
    _check(inner_box, kind, well_band)
    if abs(ly.dbu - tech.DBU) > 1e-12:
        raise BelayError(f"layout dbu={ly.dbu} must be {tech.DBU}")
    w = RING_W
    x0, y0, x1, y1 = inner_box.left, inner_box.bottom, inner_box.right, inner_box.top
    outer = inner_box.enlarged(w, w)
    ring = _ring(outer, inner_box)
    for ld in (tech.TAP, tech.LI, tech.MET1):
        cell.shapes(tech.layer(ly, ld)).insert(ring)
    e = tech.IMPLANT_ENC
    imp = tech.PSDM if kind == "p" else tech.NSDM
    cell.shapes(tech.layer(ly, imp)).insert(_ring(outer.enlarged(e, e), inner_box.enlarged(-e, -e)))
    extent = outer.enlarged(e, e)
    if kind == "n":
        nw = outer.enlarged(tech.NWELL_ENC_DIFF, tech.NWELL_ENC_DIFF)
        if well_band:
            inside = NWELL_BAND - tech.NWELL_ENC_DIFF - w
            cell.shapes(tech.layer(ly, tech.NWELL)).insert(_ring(nw, inner_box.enlarged(-inside, -inside)))
        else:
            cell.shapes(tech.layer(ly, tech.NWELL)).insert(nw)
        extent = nw
    c, d = tech.LICON_DIFF_ENC_DIR, tech.LICON_TAP_ENC_DIR  # 0.06 across the ring, 0.12 at ends
    # licons: horizontal segments run the full width, vertical ones stop a licon space short
    gap = tech.LICON_SPACE - c
    for yb in (y0 - w, y1):
        fill_cuts(ly, cell, tech.LICON, kdb.DBox(x0 - w + d, yb + c, x1 + w - d, yb + w - c), tech.LICON_SIZE, tech.LICON_SPACE)
    for xb in (x0 - w, x1):
        fill_cuts(ly, cell, tech.LICON, kdb.DBox(xb + c, y0 + gap, xb + w - c, y1 - gap), tech.LICON_SIZE, tech.LICON_SPACE)
    m, mg = tech.M1_MCON_ENC_DIR, tech.MCON_SPACE - tech.M1_MCON_ENC_DIR
    for yb in (y0 - w, y1):
        fill_cuts(ly, cell, tech.MCON, kdb.DBox(x0 - w + m, yb + c, x1 + w - m, yb + w - c), tech.MCON_SIZE, tech.MCON_SPACE)
    for xb in (x0 - w, x1):
        fill_cuts(ly, cell, tech.MCON, kdb.DBox(xb + c, y0 + mg, xb + w - c, y1 - mg), tech.MCON_SIZE, tech.MCON_SPACE)
    return Ring(inner_box, outer, kdb.DBox(x0 - w, y0 - w, x1 + w, y0), extent)


def draw_guard_ring(ly: kdb.Layout, name: str, inner_box, kind: str = "p", well_band: bool = False) -> Drawn:
    """New cell `name` holding a guard ring around `inner_box` (a DBox or (x0, y0, x1, y1), um); port 'b' on
    met1; well_band: an 'n' ring's nwell as a band under the ring instead of filling the inside."""
    inner_box = as_box(inner_box)
    _check(inner_box, kind, well_band)
    if ly.has_cell(name):
        raise BelayError(f"name={name!r}: the layout already has a cell of that name")
    d = Drawn(ly.create_cell(name))
    r = add_guard_ring(ly, d.cell, inner_box, kind, well_band)
    add_pin(ly, d, "b", tech.MET1, r.pin_box)
    return d


def guard_ring_spice(name: str, inner_box=None, kind: str = "p") -> str:
    """Schematic of a lone ring (Hdl21 netlist text): no devices, one port b. With inner_box
    given, the size is checked as draw_guard_ring checks it."""
    if inner_box is not None:
        _check(as_box(inner_box), kind)
    return spice_text(subckt(name, ["b"]))


def ring_top(ly: kdb.Layout, drawn: Drawn, top: str, gap: float = 1.0, sub: str = "sub") -> kdb.Cell:
    """Top cell: `drawn` at the origin, its ports re-declared, a p guard ring `gap` um around it
    (met1 pin `sub`); used where a primitive without a substrate tap of its own is signed off alone. A port named `sub` is strapped in li straight down to the ring."""
    cell = ly.create_cell(top)
    cell.insert(kdb.DCellInstArray(drawn.cell.cell_index(), kdb.DTrans()))
    wrapped = Drawn(cell)
    for name, ports in drawn.ports.items():
        if name != sub:
            for p in ports:
                add_pin(ly, wrapped, name, p.layer, p.box)
    inner = drawn.bbox().enlarged(gap, gap)
    inner = kdb.DBox(*(round(v / 0.005) * 0.005 for v in (inner.left, inner.bottom, inner.right, inner.top)))
    ring = add_guard_ring(ly, cell, inner, "p")
    add_pin(ly, wrapped, sub, tech.MET1, ring.pin_box)
    for p in drawn.ports.get(sub, []):
        box(ly, cell, tech.LI, kdb.DBox(p.box.left, inner.bottom - RING_W, p.box.left + 0.5, p.box.bottom))
    return cell
