"""Interdigitated (common-centroid) differential pair: one row of unit fingers w x l um.

The first half of the row cycles `pattern` (letters A, B) finger by finger; the second half
is its mirror image (with A and B swapped when the half holds an odd count), so each side's
centroid sits at the row centre (exactly for even units). Neighbouring fingers of one side
share their drain; dummy fingers (gate on b, diffusion on the end strip's net) close both ends.
Sources are one net s, or with separate_sources=True two nets sa (side A) and sb (B),
kept on separate diffusion. Gate A is joined above the row, gate B below.
Ports: da, db, ga, gb, s (or sa, sb), b.
"""
import klayout.db as kdb

from ..errors import BelayError
from .common import Drawn, at_least
from .mosfet import DEVICE, add_dummies, add_mos, check_size, draw_array
from .schematic import spice_text, subckt


def _units(units: int, pattern: str, separate_sources: bool) -> list:
    """The row's (gate, drain, source) units in order."""
    at_least("units", units, 1)
    if int(units) != units:
        raise BelayError(f"units={units} is not an integer")
    if not pattern or set(pattern) - {"A", "B"} or pattern.count("A") != pattern.count("B"):
        raise BelayError(f"pattern={pattern!r} must use A and B equally often")
    sa, sb = ("sa", "sb") if separate_sources else ("s", "s")
    unit = {"A": ("ga", "da", sa), "B": ("gb", "db", sb)}
    first = [pattern[i % len(pattern)] for i in range(int(units))]
    second = first[::-1]
    if first.count("A") * 2 != units:  # unbalanced half: mirror with A and B swapped
        second = ["B" if t == "A" else "A" for t in second]
    return [unit[t] for t in first + second]


def _ports(separate_sources: bool) -> list:
    return ["da", "db", "ga", "gb"] + (["sa", "sb"] if separate_sources else ["s"])


def draw_diff_pair(ly: kdb.Layout, name: str, kind: str = "n", w: float = 1.0, l: float = 0.15, units: int = 2,
                   pattern: str = "ABBA", separate_sources: bool = False, dummies: bool = True) -> Drawn:
    """Draw the pair: `units` fingers of w x l um per side (kind 'n' or 'p')."""
    if kind not in DEVICE:
        raise BelayError(f"kind={kind!r} is not 'n' or 'p'")
    check_size(w, l)
    seq = _units(units, pattern, separate_sources)
    return draw_array(ly, name, kind, w, l, [seq], ["da", "db"], [("ga", "gb")], dummies=dummies,
                      ports=_ports(separate_sources))


def diff_pair_spice(name: str, kind: str = "n", w: float = 1.0, l: float = 0.15, units: int = 2,
                    pattern: str = "ABBA", separate_sources: bool = False, dummies: bool = True) -> str:
    """Expected schematic of draw_diff_pair with the same arguments: Hdl21 netlist text, one device
    per side (W = w x units, nf = units) and each dummy finger."""
    check_size(w, l)
    seq = _units(units, pattern, separate_sources)
    sa, sb = ("sa", "sb") if separate_sources else ("s", "s")
    mod = subckt(name, _ports(separate_sources) + ["b"])
    add_mos(mod, "MA", "da", "ga", sa, "b", kind, w, l, units)
    add_mos(mod, "MB", "db", "gb", sb, "b", kind, w, l, units)
    add_dummies(mod, [seq], dummies, kind, w, l)
    return spice_text(mod)
