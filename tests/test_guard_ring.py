"""draw_guard_ring: Magic and KLayout DRC clean at three sizes and on an n-well band, LVS (port b, no devices); bad input."""
import klayout.db as kdb
import pytest
from conftest import new_layout, signoff

from belay.errors import BelayError
from belay.layout.common import write_gds
from belay.layout.guard_ring import draw_guard_ring, guard_ring_spice

CASES = {
    "gr_p_min": (kdb.DBox(0, 0, 0.63, 0.63), "p"),
    "gr_n_mid": (kdb.DBox(0, 0, 5, 3.5), "n"),
    "gr_p_big": (kdb.DBox(-10, -4, 30, 12.005), "p"),
    "gr_n_band": (kdb.DBox(0, 0, 2.01, 3), "n", True),  # nwell only under the ring: its hole at nwell.2a
}


@pytest.mark.parametrize("case", list(CASES))
def test_guard_ring_signoff(tools, tmp_path, case):
    inner, kind, *band = CASES[case]
    ly = new_layout()
    d = draw_guard_ring(ly, case, inner, kind, *band)
    assert set(d.ports) == {"b"}
    assert guard_ring_spice(case).split()[:3] == [".subckt", case, "b"]
    r = signoff(tmp_path, ly, case, guard_ring_spice(case))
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
