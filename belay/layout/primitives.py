"""The registry of BELAY's layout primitives and the reader of their sign-off sizes.

Each entry names the primitive's draw function `draw(ly, name, **size) -> Drawn` and its
schematic `schematic(name, **size) -> str` (Hdl21 netlist text of the same size; its top subckt is
`name`). `substrate`: the port a primitive without a substrate tap of its own leaves for the
substrate (its sign-off puts it in a p tap ring joined to that port); None when the primitive
carries its own tap. A new primitive is one entry in PRIMITIVES.
"""
import inspect
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import yaml

from ..errors import BelayError
from .current_mirror import current_mirror_spice, draw_current_mirror
from .diff_pair import diff_pair_spice, draw_diff_pair
from .guard_ring import draw_guard_ring, guard_ring_spice
from .mim_cap import draw_mim_array, mim_array_spice
from .pnp_array import draw_pnp_array, pnp_array_spice
from .poly_resistor import draw_poly_resistor, poly_resistor_spice


@dataclass(frozen=True)
class Primitive:
    draw: Callable
    schematic: Callable
    substrate: str | None = None

    def size_names(self) -> list:
        """The keyword arguments a size may give: those of draw after (ly, name)."""
        return list(inspect.signature(self.draw).parameters)[2:]


PRIMITIVES = {
    "current_mirror": Primitive(draw_current_mirror, current_mirror_spice),
    "diff_pair": Primitive(draw_diff_pair, diff_pair_spice),
    "poly_resistor": Primitive(draw_poly_resistor, poly_resistor_spice, substrate="sub"),
    "guard_ring": Primitive(draw_guard_ring, guard_ring_spice),
    "mim_cap": Primitive(draw_mim_array, mim_array_spice),
    "pnp_array": Primitive(draw_pnp_array, pnp_array_spice),
}


def load_sizes(path) -> dict:
    """{primitive name: [size, ...]} from the YAML file `path` (a mapping of primitive names to
    non-empty lists of keyword mappings). BelayError naming the file and the primitive, entry or
    keyword when the file is missing or unreadable, a name is not in PRIMITIVES, or an entry is
    not a mapping of the draw function's keyword arguments."""
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as e:
        raise BelayError(f"primitive sizes {path}: unreadable: {e}") from None
    if not isinstance(data, dict) or not data:
        raise BelayError(f"primitive sizes {path}: not a mapping of primitive names to lists of sizes")
    for name, sizes in data.items():
        if name not in PRIMITIVES:
            raise BelayError(f"primitive sizes {path}: unknown primitive {name!r} (known: {', '.join(PRIMITIVES)})")
        if not isinstance(sizes, list) or not sizes:
            raise BelayError(f"primitive sizes {path}: {name}: {sizes!r} is not a non-empty list of sizes")
        known = PRIMITIVES[name].size_names()
        for i, size in enumerate(sizes):
            if not isinstance(size, dict):
                raise BelayError(f"primitive sizes {path}: {name}[{i}]: {size!r} is not a mapping of keyword arguments")
            for key in size:
                if key not in known:
                    raise BelayError(f"primitive sizes {path}: {name}[{i}]: unknown keyword {key!r} "
                                     f"(known: {', '.join(known)})")
    return data
