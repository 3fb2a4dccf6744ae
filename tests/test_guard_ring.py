"""draw_guard_ring: bad input (its sign-off at every size: tests/test_primitives.py)."""
import klayout.db as kdb
import pytest
from conftest import new_layout

from belay.errors import BelayError
from belay.layout.common import write_gds
from belay.layout.guard_ring import draw_guard_ring


@pytest.mark.parametrize("inner, kind, word", [(kdb.DBox(0, 0, 0.6, 1), "p", "width"),
                                               (kdb.DBox(0, 0, 1.0025, 1), "p", "1.0025"),
                                               (kdb.DBox(0, 0, 1, 1), "x", "kind='x'")])
def test_guard_ring_bad_input(tmp_path, inner, kind, word):
    ly = new_layout()
    with pytest.raises(BelayError, match=word):
        draw_guard_ring(ly, "bad", inner, kind)
    assert ly.cells() == 0
    with pytest.raises(BelayError, match=word):
        write_gds(tmp_path / "bad.gds", draw_guard_ring, "bad", inner, kind)
    assert list(tmp_path.iterdir()) == [], f"write_gds left output on bad input: {list(tmp_path.iterdir())}"
