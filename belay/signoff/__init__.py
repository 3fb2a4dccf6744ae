"""Sign-off wrappers around Magic, KLayout and Netgen, and their result types.

Each wrapper takes input paths and a run folder (all tool output goes there),
calls belay.kit.kit() first, and raises BelayError when the tool itself fails.
"""
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from ..errors import BelayError


@dataclass
class DrcResult:
    """DRC outcome. count: Magic `drc list count total` / KLayout report items; categories: rule text -> error boxes."""
    tool: str
    top: str
    count: int
    categories: dict = field(default_factory=dict)
    report: Path | None = None
    checks: tuple = ()  # the deck's switches that were on (KLayout)

    @property
    def clean(self) -> bool:
        return self.count == 0

    def summary(self) -> str:
        if self.clean:
            return f"{self.tool} DRC {self.top}: clean"
        cats = "; ".join(f"{k} x{v}" for k, v in sorted(self.categories.items()))
        return f"{self.tool} DRC {self.top}: {self.count} errors ({cats})"


@dataclass
class LvsResult:
    """LVS outcome; `reasons` lists why it is not ok (empty when ok)."""
    ok: bool
    reasons: list
    devices: tuple  # (layout, schematic) device counts
    nets: tuple  # (layout, schematic) net counts
    pins_layout: list
    pins_schematic: list
    report: Path | None = None

    def summary(self) -> str:
        head = "LVS ok" if self.ok else "LVS FAIL: " + "; ".join(self.reasons)
        return f"{head} (devices {self.devices[0]}/{self.devices[1]}, nets {self.nets[0]}/{self.nets[1]})"


def check_gds(gds, top: str) -> Path:
    """Return `gds` as an absolute Path; raise BelayError if it is missing or lacks cell `top`."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise BelayError(f"GDS file {gds} not found")
    ly = kdb.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise BelayError(f"GDS file {gds} unreadable: {e}") from e
    if not ly.has_cell(top):
        raise BelayError(f"top cell {top!r} not in {gds}")
    return gds


def area_um2(gds, top: str) -> float:
    """Bounding-box area (um2) of cell `top` in `gds`."""
    ly = kdb.Layout()
    ly.read(str(check_gds(gds, top)))
    b = ly.cell(top).dbbox()
    return b.width() * b.height()


def flat_copy(gds: Path, top: str, out: Path) -> Path:
    """Write cell `top` of `gds`, flattened, to `out`; return `out`.

    Texts of subcells are dropped first, so only the top cell's own labels name
    nets and ports (a primitive's r0/r1 in 17 instances must not become 17 top ports).
    """
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    for ci in cell.called_cells():
        for li in ly.layer_indexes():
            shapes = ly.cell(ci).shapes(li)
            for t in list(shapes.each(kdb.Shapes.STexts)):
                shapes.erase(t)
    cell.flatten(-1, True)
    opt = kdb.SaveLayoutOptions()
    opt.select_cell(cell.cell_index())
    ly.write(str(out), opt)
    return out


def run(cmd: list, cwd: Path, log: Path, what: str) -> str:
    """Run `cmd` in `cwd`, save stdout+stderr to `log`; raise BelayError on a non-zero exit."""
    try:
        p = subprocess.run(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                           text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError as e:
        raise BelayError(f"{what}: program {cmd[0]!r} not found") from e
    Path(log).write_text(p.stdout)
    if p.returncode != 0:
        raise BelayError(f"{what} failed (exit {p.returncode}); see {log}")
    return p.stdout
