"""Small readers of SPICE netlists."""
import re
from pathlib import Path

from .errors import BelayError


def subckt_pins(spice, cell: str) -> list:
    """Pins of `.subckt cell` in the SPICE file `spice` (continuation lines joined, params dropped)."""
    text = re.sub(r"\n\+", " ", Path(spice).read_text())
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return [w for w in words[2:] if "=" not in w]
    raise BelayError(f"no .subckt {cell!r} in {spice}")


_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def number(v: str) -> float:
    """A SPICE number with an optional scale suffix (f p n u m k), as ext2spice writes them."""
    m = re.fullmatch(r"([-+\d.eE]+)([fpnumk]?)", v)
    if not m:
        raise BelayError(f"unreadable SPICE number {v!r}")
    return float(m.group(1)) * _SI[m.group(2)]


def ground_caps(spice) -> dict:
    """Lumped capacitors `Cn a b value` of an extracted netlist: {frozenset({a, b}): farads}."""
    caps = {}
    for m in re.finditer(r"^C\S*\s+(\S+)\s+(\S+)\s+([\d.eE+-]+)([fpnum]?)", Path(spice).read_text(), re.M):
        key = frozenset((m.group(1), m.group(2)))
        caps[key] = caps.get(key, 0.0) + float(m.group(3)) * _SI[m.group(4)]
    return caps


def instances(spice, model: str) -> list[dict]:
    """Instances of `model` in a flat netlist: [{'nets': [...], 'w': .., 'l': .., ...}] (numbers in the file's units)."""
    out = []
    text = re.sub(r"\n\+", " ", Path(spice).read_text())
    for line in text.splitlines():
        words = line.split()
        if words and words[0][:1].upper() == "X" and model in words:
            i = words.index(model)
            params = dict(w.split("=", 1) for w in words[i + 1:] if "=" in w)
            out.append(dict(nets=words[1:i], **{k.lower(): float(v.strip("'")) for k, v in params.items()}))
    return out
