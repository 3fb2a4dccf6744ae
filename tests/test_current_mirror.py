"""draw_current_mirror: Magic DRC, KLayout DRC and Netgen LVS at three sizes; bad input."""
import pytest
from conftest import new_layout, signoff

from belay.errors import BelayError
from belay.layout.common import write_gds
from belay.layout.current_mirror import current_mirror_spice, draw_current_mirror

CASES = {
    "cm_min": dict(kind="n", w=0.42, l=0.15, counts={"a": 1, "bb": 2}, diode="a"),
    "cm_pload": dict(kind="p", w=16, l=0.5, counts={"d_ref": 1, "out_a": 10, "out_b": 7}, diode="d_ref"),
    "cm_tail": dict(kind="n", w=4, l=2, counts={"ref": 1, "tail": 34}, diode="ref"),
}


@pytest.mark.parametrize("case", list(CASES))
def test_current_mirror_signoff(tools, tmp_path, case):
    p = CASES[case]
    ly = new_layout()
    d = draw_current_mirror(ly, case, **p)
    assert set(d.ports) == {n for n in p["counts"] if n != p["diode"]} | {"g", "s", "b"}
    signoff(tmp_path, ly, case, current_mirror_spice(case, **p))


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
