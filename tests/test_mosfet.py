"""draw_mosfet: Magic DRC, KLayout DRC and Netgen LVS at three sizes; bad input."""
import pytest
from conftest import new_layout, signoff

from belay.errors import BelayError
from belay.layout.mosfet import draw_mosfet, mosfet_spice


CASES = {
    "nfet_min": dict(kind="n", w=0.42, l=0.15, nf=1),
    "pfet_load": dict(kind="p", w=16, l=0.5, nf=2, dummies=True),
    "nfet_tail": dict(kind="n", w=4, l=2, nf=4, dummies=True),
}


@pytest.mark.parametrize("case", list(CASES))
def test_mosfet_signoff(tools, tmp_path, case):
    p = CASES[case]
    ly = new_layout()
    d = draw_mosfet(ly, case, **p)
    assert set(d.ports) == {"d", "g", "s", "b"}
    r = signoff(tmp_path, ly, case, mosfet_spice(case, **p))
    assert sorted(r.pins_layout) == ["b", "d", "g", "s"]


@pytest.mark.parametrize("bad, word", [(dict(w=0.40), "w=0.4"), (dict(l=0.14), "l=0.14"),
                                       (dict(w=1.0025), "w=1.0025"), (dict(kind="x"), "kind='x'"),
                                       (dict(nf=0), "nf=0")])
def test_mosfet_bad_input(tmp_path, bad, word):
    ly = new_layout()
    args = dict(kind="n", w=1.0, l=0.5, nf=2) | bad
    with pytest.raises(BelayError, match=word.replace("(", r"\(")):
        draw_mosfet(ly, "bad", **args)
    assert ly.cells() == 0
    assert list(tmp_path.iterdir()) == []
