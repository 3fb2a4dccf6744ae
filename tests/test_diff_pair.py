"""draw_diff_pair: the centroid and bad input (its sign-off at every size: tests/test_primitives.py)."""
import pytest
from conftest import new_layout

from belay.errors import BelayError
from belay.layout.common import write_gds
from belay.layout.diff_pair import _units, draw_diff_pair


def test_diff_pair_centroid():
    """Even units: A and B share one centroid; both sides hold `units` fingers."""
    seq = _units(10, "ABBA", False)
    pos = {g: [i for i, u in enumerate(seq) if u[0] == g] for g in ("ga", "gb")}
    assert len(pos["ga"]) == len(pos["gb"]) == 10
    assert sum(pos["ga"]) == sum(pos["gb"])


@pytest.mark.parametrize("bad, word", [(dict(w=0.3), "w=0.3"), (dict(l=0.1), "l=0.1"),
                                       (dict(units=0), "units=0"), (dict(pattern="AAB"), "pattern='AAB'")])
def test_diff_pair_bad_input(tmp_path, bad, word):
    args = dict(kind="n", w=1, l=0.5, units=2) | bad
    ly = new_layout()
    with pytest.raises(BelayError, match=word):
        draw_diff_pair(ly, "bad", **args)
    assert ly.cells() == 0
    with pytest.raises(BelayError, match=word):
        write_gds(tmp_path / "bad.gds", draw_diff_pair, "bad", **args)
    assert list(tmp_path.iterdir()) == [], f"write_gds left output on bad input: {list(tmp_path.iterdir())}"
