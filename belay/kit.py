"""Where the sky130A kit lives, and the files each tool needs from it.

Every tool entry point calls `kit()` first: with PDK_ROOT unset, or pointing at a
folder without the requested kit, it raises KitError("nokit: ...").
"""
import os
from dataclasses import dataclass
from pathlib import Path

from .errors import KitError

KNOWN_KITS = ("sky130A",)


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path  # $PDK_ROOT/<name>

    @property
    def spice_lib(self) -> Path:
        return self.root / "libs.tech/combined/sky130.lib.spice"

    @property
    def magicrc(self) -> Path:
        return self.root / "libs.tech/magic/sky130A.magicrc"

    @property
    def magic_tech(self) -> Path:
        return self.root / "libs.tech/magic/sky130A.tech"

    @property
    def netgen_setup(self) -> Path:
        return self.root / "libs.tech/netgen/sky130A_setup.tcl"

    @property
    def klayout_drc(self) -> Path:
        return self.root / "libs.tech/klayout/drc/sky130A_mr.drc"


def kit(name: str | None = None) -> Kit:
    """Return the kit `name` (default $PDK, else sky130A) under $PDK_ROOT, or raise KitError."""
    name = name or os.environ.get("PDK") or "sky130A"
    if name not in KNOWN_KITS:
        raise KitError(f"nokit: kit {name!r} is not supported (known: {', '.join(KNOWN_KITS)})")
    root_env = os.environ.get("PDK_ROOT")
    if not root_env:
        raise KitError("nokit: PDK_ROOT is not set")
    k = Kit(name, Path(root_env) / name)
    for need in (k.spice_lib, k.magicrc, k.netgen_setup, k.klayout_drc):
        if not need.is_file():
            raise KitError(f"nokit: {need} not found (PDK_ROOT={root_env!r}, kit {name!r})")
    return k
