"""draw_mosfet: Magic DRC, KLayout DRC and Netgen LVS at three sizes; bad input.

Also holds `signoff()`, the shared check the other layout-primitive tests import.
"""
import klayout.db as kdb
import pytest

from belay.errors import BelayError
from belay.fileio import atomic_path, write_text
from belay.layout.mosfet import draw_mosfet, mosfet_spice
from belay.signoff.klayout_drc import klayout_drc
from belay.signoff.lvs import lvs
from belay.signoff.magic import magic_drc, magic_extract


def new_layout() -> kdb.Layout:
    ly = kdb.Layout()
    ly.dbu = 0.001
    return ly


def signoff(tmp_path, ly: kdb.Layout, top: str, schematic: str | None):
    """Write `top` to GDS; assert Magic and KLayout DRC clean; extract; given a schematic,
    assert LVS ok and return the LvsResult, else return the extracted netlist path."""
    gds = tmp_path / f"{top}.gds"
    with atomic_path(gds) as tmp:
        ly.write(str(tmp))
    m = magic_drc(gds, top, tmp_path / "magic")
    assert m.clean, m.summary()
    k = klayout_drc(gds, top, tmp_path / "klayout")
    assert k.clean, k.summary()
    ext = magic_extract(gds, top, tmp_path / "extract")
    if schematic is None:
        return ext
    sch = write_text(tmp_path / f"{top}_sch.spice", schematic)
    r = lvs(ext, top, sch, top, tmp_path / "lvs")
    assert r.ok, r.summary()
    return r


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
