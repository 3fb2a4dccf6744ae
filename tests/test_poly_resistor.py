"""xhigh_po_0p35 resistor: Magic DRC, KLayout DRC and LVS clean at three sizes; extracted L and R; bad input."""
import re

import klayout.db as kdb
import pytest
from conftest import new_layout, ring_top, signoff

from belay.errors import BelayError
from belay.fileio import atomic_path
from belay.layout import tech
from belay.layout.poly_resistor import draw_poly_resistor, poly_resistor_spice
from belay.signoff.lvs import lvs
from belay.signoff.magic import magic_extract

# (total L um, strips in series, resistors side by side); the last is the target degeneration array
SIZES = [(5.0, 1, 1), (50.0, 2, 1), (50.0, 2, 17)]


def _gds(path, l, n_series=1, n_units=1):
    """The resistor array inside a substrate tap ring, as top cell `top`."""
    ly = kdb.Layout()
    ly.dbu = tech.DBU
    d = draw_poly_resistor(ly, "res", l, n_series, n_units)
    ring_top(ly, d, "top")
    ly.write(str(path))
    return path


@pytest.mark.parametrize("l,n_series,n_units", SIZES)
def test_signoff_clean(tools, tmp_path, l, n_series, n_units):
    ly = new_layout()
    ring_top(ly, draw_poly_resistor(ly, "res", l, n_series, n_units), "top")
    signoff(tmp_path, ly, "top", poly_resistor_spice("top", l, n_series, n_units))
    ls = l / n_series
    devs = [x for x in (tmp_path / "extract" / "top.spice").read_text().splitlines() if x.startswith("X")]
    assert len(devs) == n_units * n_series + 2
    assert all("sky130_fd_pr__res_xhigh_po_0p35" in x and f"l={ls:g}" in x for x in devs)
    # Magic's body resistance (node R in the .ext, ohms): 2 kOhm/sq over (marker length - 0.16) / 0.35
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
