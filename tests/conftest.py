"""Shared test helpers: a tool check and a top cell that wraps a primitive in a substrate guard ring."""
import os
import shutil

import klayout.db as kdb
import pytest

from belay.layout import tech
from belay.layout.common import Drawn, add_pin, box
from belay.layout.guard_ring import RING_W, add_guard_ring


def _need_tools():
    if not os.environ.get("PDK_ROOT"):
        os.environ["PDK_ROOT"] = "/opt/pdk"
    for t in ("magic", "netgen", "klayout"):
        if not shutil.which(t):
            pytest.fail(f"{t} not on PATH: the sign-off tests need it")


@pytest.fixture
def tools():
    """Fail unless magic/netgen/klayout exist; default PDK_ROOT to /opt/pdk."""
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
