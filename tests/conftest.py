"""Shared test helpers: a tool check and a top cell that wraps a primitive in a substrate guard ring."""
import os
import shutil

import klayout.db as kdb
import pytest

from belay.fileio import atomic_path, write_text
from belay.layout import tech
from belay.layout.common import Drawn, add_pin, box
from belay.layout.guard_ring import RING_W, add_guard_ring
from belay.signoff.klayout_drc import klayout_drc
from belay.signoff.lvs import lvs
from belay.spice import subckt_pins
from belay.signoff.magic import magic_drc, magic_extract


def need_ngspice(what: str):
    """Fail (never skip) unless ngspice is on PATH; default PDK_ROOT to /opt/pdk."""
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    if not shutil.which("ngspice"):
        pytest.fail(f"ngspice not on PATH: {what} needs it")


def _need_tools():
    if not os.environ.get("PDK_ROOT"):
        os.environ["PDK_ROOT"] = "/opt/pdk"
    for t in ("ngspice", "magic", "netgen", "klayout"):
        if not shutil.which(t):
            pytest.fail(f"{t} not on PATH: the sign-off tests need it")


@pytest.fixture
def tools():
    """Fail unless ngspice/magic/netgen/klayout exist; default PDK_ROOT to /opt/pdk."""
    _need_tools()


def ring_top(ly: kdb.Layout, drawn: Drawn, top: str, gap: float = 1.0, sub: str = "sub") -> kdb.Cell:
    """Top cell: `drawn` at the origin, its ports re-declared, a p guard ring `gap` um around it
    (met1 pin `sub`). A port named `sub` is strapped in li straight down to the ring."""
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


def new_layout() -> kdb.Layout:
    """An empty layout on the kit's 1 nm database unit."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    return ly


def signoff(tmp_path, ly: kdb.Layout, top: str, schematic: str):
    """Write `top` to GDS; assert Magic and KLayout DRC clean; extract (to tmp_path/extract/<top>.spice);
    assert strict LVS against the `schematic` text ok; return the LvsResult."""
    gds = tmp_path / f"{top}.gds"
    with atomic_path(gds) as tmp:
        ly.write(str(tmp))
    m = magic_drc(gds, top, tmp_path / "magic")
    assert m.clean, m.summary()
    k = klayout_drc(gds, top, tmp_path / "klayout")
    assert k.clean, k.summary()
    sch = write_text(tmp_path / f"{top}_sch.spice", schematic)
    ext = magic_extract(gds, top, tmp_path / "extract", pins=subckt_pins(sch, top))  # the primitive's interface
    r = lvs(ext, top, sch, top, tmp_path / "lvs")
    assert r.ok, r.summary()
    return r
