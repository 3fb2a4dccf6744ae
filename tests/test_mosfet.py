"""draw_mosfet: Magic DRC, KLayout DRC and Netgen LVS at three sizes; bad input."""
import klayout.db as kdb
import pytest
from conftest import new_layout, signoff

from belay.errors import BelayError
from belay.layout.common import write_gds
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
    with pytest.raises(BelayError, match=word.replace("(", r"\(")):
        write_gds(tmp_path / "bad.gds", draw_mosfet, "bad", **args)
    assert list(tmp_path.iterdir()) == [], f"write_gds left output on bad input: {list(tmp_path.iterdir())}"


def test_write_gds(tmp_path):
    out = write_gds(tmp_path / "m.gds", draw_mosfet, "m", kind="n", w=1.0, l=0.5, nf=2)
    ly = kdb.Layout()
    ly.read(str(out))
    assert [c.name for c in ly.top_cells()] == ["m"], "write_gds wrote the wrong cells"
    assert list(tmp_path.iterdir()) == [out], "write_gds left a temporary file behind"
