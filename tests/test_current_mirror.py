"""draw_current_mirror: bad input (its sign-off at every size: tests/test_primitives.py)."""
import pytest
from conftest import new_layout

from belay.errors import BelayError
from belay.layout.common import write_gds
from belay.layout.current_mirror import draw_current_mirror


@pytest.mark.parametrize("bad, word", [(dict(w=0.41), "w=0.41"), (dict(l=0.145), "l=0.145"),
                                       (dict(counts={"a": 0}), "counts\\['a'\\]=0"),
                                       (dict(counts={"s": 2}), "'s'"), (dict(diode="zz"), "diode='zz'")])
def test_current_mirror_bad_input(tmp_path, bad, word):
    args = dict(kind="n", w=1, l=0.5, counts={"a": 2}) | bad
    ly = new_layout()
    with pytest.raises(BelayError, match=word):
        draw_current_mirror(ly, "bad", **args)
    assert ly.cells() == 0
    with pytest.raises(BelayError, match=word):
        write_gds(tmp_path / "bad.gds", draw_current_mirror, "bad", **args)
    assert list(tmp_path.iterdir()) == [], f"write_gds left output on bad input: {list(tmp_path.iterdir())}"
