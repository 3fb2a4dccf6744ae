"""Shared test helpers: a tool check and a top cell that wraps a primitive in a substrate guard ring."""
import os
import shutil

import klayout.db as kdb
import pytest

from belay.fileio import atomic_path, write_text
from belay.layout.guard_ring import ring_top  # noqa: F401 (the tests import it from here)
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
