"""Common-centroid current mirror: unit devices (w x l um) sharing gate g and source s.

counts maps each drain net to its number of unit devices. Two rows: each net's units are
split evenly between them, row 1 interleaves its half of every net (neighbouring units of
one net in drain-sharing pairs) and row 2 is row 1 reversed, so each net's centroid is the
array centre; a net's odd unit goes to the centre of row 1 or row 2 (alternately). Dummy
fingers (gate on b) close each row. `diode` names the drain tied to g: that net's port is g.
Ports: every drain net (except the diode's), g, s, b.
"""
import klayout.db as kdb

from ..errors import BelayError
from .common import Drawn, at_least
from .mosfet import DEVICE, add_dummies, add_mos, check_size, draw_array
from .schematic import spice_text, subckt

RESERVED = ("g", "s", "b")


def _check(counts: dict, diode):
    if not counts:
        raise BelayError("counts={} names no drain net")
    for net, c in counts.items():
        if not isinstance(net, str) or not net.isidentifier() or net in RESERVED:
            raise BelayError(f"drain net name {net!r} is not a free identifier (not g, s, b)")
        at_least(f"counts[{net!r}]", c, 1)
        if int(c) != c:
            raise BelayError(f"counts[{net!r}]={c} is not an integer")
    if diode is not None and diode not in counts:
        raise BelayError(f"diode={diode!r} is not one of the drain nets {list(counts)}")


def _interleave(per_net: dict) -> list:
    """Spread each net's units (in pairs where possible) evenly along a row."""
    tokens = []
    for k, (net, n) in enumerate(per_net.items()):
        sizes = [2] * (n // 2) + [1] * (n % 2)
        for i, sz in enumerate(sizes):
            tokens.append(((i + 0.5) / len(sizes), k, net, sz))
    tokens.sort()
    return [net for *_x, net, sz in tokens for _ in range(sz)]


def _rows(counts: dict, diode) -> list:
    """Two rows of (gate, drain, source) units."""
    half = {n: c // 2 for n, c in counts.items() if c // 2}
    row1 = _interleave(half)
    row2 = row1[::-1]
    odd = [n for n, c in counts.items() if c % 2]
    for i, n in enumerate(odd):
        r = row1 if i % 2 == 0 else row2
        r.insert(len(r) // 2, n)
    name = lambda n: "g" if n == diode else n
    return [[("g", name(n), "s") for n in r] for r in (row1, row2)]


def draw_current_mirror(ly: kdb.Layout, name: str, kind: str = "n", w: float = 1.0, l: float = 0.5,
                        counts: dict | None = None, diode: str | None = None, dummies: bool = True) -> Drawn:
    """Draw the mirror array (kind 'n' or 'p'); see the module text for placement and ports."""
    if kind not in DEVICE:
        raise BelayError(f"kind={kind!r} is not 'n' or 'p'")
    check_size(w, l)
    counts = dict(counts or {})
    _check(counts, diode)
    rows = _rows(counts, diode)
    drains = [n for n in counts if n != diode]
    return draw_array(ly, name, kind, w, l, rows, drains + (["g"] if diode else []), [("g", None)] * 2,
                      dummies=dummies, diode="g" if diode else None, ports=drains + ["g", "s"])


def current_mirror_spice(name: str, kind: str = "n", w: float = 1.0, l: float = 0.5, counts: dict | None = None,
                         diode: str | None = None, dummies: bool = True) -> str:
    """Expected schematic of draw_current_mirror with the same arguments: Hdl21 netlist text, one
    device per drain net (W = w x its unit count, nf = the count) and each dummy finger."""
    check_size(w, l)
    counts = dict(counts or {})
    _check(counts, diode)
    mod = subckt(name, [n for n in counts if n != diode] + ["g", "s", "b"])
    for k, (net, c) in enumerate(counts.items()):
        add_mos(mod, f"M{k + 1}", "g" if net == diode else net, "g", "s", "b", kind, w, l, c)
    add_dummies(mod, _rows(counts, diode), dummies, kind, w, l)
    return spice_text(mod)
