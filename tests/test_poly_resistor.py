"""xhigh_po_0p35 resistor: Magic's reading of each strip, LVS of a wrong length, bad input (its sign-off at
every size: tests/test_primitives.py)."""
import re

import klayout.db as kdb
import pytest
from conftest import ring_top

from belay.errors import BelayError
from belay.fileio import atomic_path
from belay.layout import tech
from belay.layout.poly_resistor import draw_poly_resistor, poly_resistor_spice
from belay.signoff.lvs import lvs
from belay.signoff.magic import magic_extract


def _gds(path, l, n_series=1, n_units=1):
    """The resistor array inside a substrate tap ring, as top cell `top`."""
    ly = kdb.Layout()
    ly.dbu = tech.DBU
    d = draw_poly_resistor(ly, "res", l, n_series, n_units)
    ring_top(ly, d, "top")
    ly.write(str(path))
    return path


def test_magic_reads_each_strip(tools, tmp_path):
    """The integrator's degeneration row as 2 strips in series: Magic extracts every strip (and both
    dummies) at L = l / n_series, and its own body resistance (node R in the .ext, ohms) is 2 kOhm/sq
    over (marker length - 0.16) / 0.35."""
    l, n_series, n_units = 50.0, 2, 17
    _gds(tmp_path / "top.gds", l, n_series, n_units)
    magic_extract(tmp_path / "top.gds", "top", tmp_path / "extract")
    ls = l / n_series
    devs = [x for x in (tmp_path / "extract" / "top.spice").read_text().splitlines() if x.startswith("X")]
    assert len(devs) == n_units * n_series + 2
    assert all("sky130_fd_pr__res_xhigh_po_0p35" in x and f"l={ls:g}" in x for x in devs)
    ext = (tmp_path / "extract" / "top.ext").read_text()
    bodies = [float(r) for r in re.findall(r'^node "\S+" (\d+) \S+ \S+ \S+ xres ', ext, re.M)]
    assert len(bodies) == len(devs)
    assert all(abs(r / ((ls - 0.16) / 0.35) - 2000) < 20 for r in bodies), bodies


def test_lvs_catches_wrong_length(tools, tmp_path):
    gds = _gds(tmp_path / "res.gds", 10.0)
    net = magic_extract(gds, "top", tmp_path / "ext")
    (tmp_path / "sch.spice").write_text(poly_resistor_spice("top", 11.0))
    assert not lvs(net, "top", tmp_path / "sch.spice", "top", tmp_path / "lvs").ok


@pytest.mark.parametrize("kw,what", [(dict(l=0.4), "l=0.4"), (dict(l=0.9, n_series=2), "l=0.9"),
                                     (dict(l=10.0, space=0.2), "space=0.2"),
                                     (dict(l=10.0, n_series=0), "n_series=0")])
def test_bad_size(tmp_path, kw, what):
    out = tmp_path / "bad.gds"
    with pytest.raises(BelayError, match=re.escape(what)):
        with atomic_path(out) as p:
            ly = kdb.Layout()
            draw_poly_resistor(ly, "res", **kw)
            ly.write(str(p))
    assert list(tmp_path.iterdir()) == []
