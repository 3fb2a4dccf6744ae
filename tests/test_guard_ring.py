"""draw_guard_ring: an n ring on an n-well band signed off (the other sizes: tests/test_primitives.py); bad input."""
import klayout.db as kdb
import pytest
from conftest import new_layout, signoff

from belay.errors import BelayError
from belay.layout.common import write_gds
from belay.layout.guard_ring import draw_guard_ring, guard_ring_spice


def test_guard_ring_on_a_well_band_signs_off(tools, tmp_path):
    """An n ring whose nwell is a band under the ring only (the pnp array's option): its hole at nwell.2a."""
    ly = new_layout()
    d = draw_guard_ring(ly, "gr_n_band", kdb.DBox(0, 0, 2.01, 3), "n", True)
    assert set(d.ports) == {"b"}
    r = signoff(tmp_path, ly, "gr_n_band", guard_ring_spice("gr_n_band"))
    assert r.devices == (0, 0) and r.pins_layout == ["b"]


@pytest.mark.parametrize("inner, kind, band, word", [(kdb.DBox(0, 0, 0.6, 1), "p", False, "width"),
                                                     (kdb.DBox(0, 0, 1.0025, 1), "p", False, "1.0025"),
                                                     (kdb.DBox(0, 0, 1, 1), "x", False, "kind='x'"),
                                                     (kdb.DBox(0, 0, 2.0, 3), "n", True, "width=2.0 is below the rule minimum 2.01"),
                                                     (kdb.DBox(0, 0, 3, 3), "p", True, "well_band=True")])
def test_guard_ring_bad_input(tmp_path, inner, kind, band, word):
    ly = new_layout()
    with pytest.raises(BelayError, match=word):
        draw_guard_ring(ly, "bad", inner, kind, band)
    assert ly.cells() == 0
    with pytest.raises(BelayError, match=word):
        write_gds(tmp_path / "bad.gds", draw_guard_ring, "bad", inner, kind, band)
    assert list(tmp_path.iterdir()) == [], f"write_gds left output on bad input: {list(tmp_path.iterdir())}"
