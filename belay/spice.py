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
