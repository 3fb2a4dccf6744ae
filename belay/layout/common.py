"""Shared helpers for BELAY's klayout.db generators: ports, pins, input checks, GDS output.

Conventions for every primitive generator in belay/layout/:
- signature `draw_<thing>(ly: kdb.Layout, name: str, **params) -> Drawn`;
- sizes in um; a size below the kit's rule raises BelayError naming the value;
- ports are drawn on the pin purpose (x/16) with a text, so Magic extracts them as ports;
- the returned Drawn carries the cell and each port's layer and box (um), for routing.
"""
import numbers
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from ..errors import BelayError
from ..fileio import atomic_path
from . import tech


@dataclass
class Port:
    name: str
    layer: tuple  # drawing (layer, datatype) of the conductor
    box: kdb.DBox  # um, in the cell's coordinates


@dataclass
class Drawn:
    cell: kdb.Cell
    ports: dict = field(default_factory=dict)  # name -> list[Port]

    def add_port(self, port: Port):
        self.ports.setdefault(port.name, []).append(port)

    def bbox(self) -> kdb.DBox:
        return self.cell.dbbox()


PIN_OF = {d: p for (_n, d, _l, p, _v) in tech.STACK}
LABEL_OF = {d: l for (_n, d, l, _p, _v) in tech.STACK}
PIN_OF[tech.NWELL] = tech.NWELL_PIN


def box(ly: kdb.Layout, cell: kdb.Cell, ld, b: kdb.DBox):
    """Draw box `b` (um) on layer `ld` of `cell`."""
    cell.shapes(tech.layer(ly, ld)).insert(b)


def add_pin(ly: kdb.Layout, drawn: Drawn, name: str, ld, b: kdb.DBox):
    """Make `b` on conductor `ld` a port named `name`: pin box + text on the pin purpose."""
    pin = PIN_OF[ld]
    drawn.cell.shapes(tech.layer(ly, pin)).insert(b)
    drawn.cell.shapes(tech.layer(ly, pin)).insert(kdb.DText(name, kdb.DTrans(b.center().x, b.center().y)))
    drawn.cell.shapes(tech.layer(ly, LABEL_OF[ld])).insert(kdb.DText(name, kdb.DTrans(b.center().x, b.center().y)))
    drawn.add_port(Port(name, ld, b))


def at_least(what: str, value: float, minimum: float):
    """Raise BelayError unless value is a number >= minimum (um or count)."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise BelayError(f"{what}={value!r} is not a number")
    if value < minimum - 1e-9:
        raise BelayError(f"{what}={value} is below the rule minimum {minimum}")


def on_grid(what: str, value: float, grid: float = 0.005):
    """Raise BelayError unless value (um) sits on the manufacturing grid."""
    if abs(round(value / grid) * grid - value) > 1e-9:
        raise BelayError(f"{what}={value} is off the {grid} um grid")


def write_gds(path, draw, name: str, *args, **params) -> Path:
    """Draw `draw(ly, name, *args, **params)` into a new layout and write that cell (top `name`)
    to GDS `path` atomically; return the path. Bad input raises in `draw`, before any file exists."""
    ly = kdb.Layout()
    ly.dbu = tech.DBU
    drawn = draw(ly, name, *args, **params)
    path = Path(path)
    with atomic_path(path) as tmp:
        opt = kdb.SaveLayoutOptions()
        opt.select_cell(drawn.cell.cell_index())
        ly.write(str(tmp), opt)
    return path
