"""draw_via_stack: Magic and KLayout DRC clean at three sizes for six stacks, LVS
(port a, no devices); bad input."""
import klayout.db as kdb
import pytest
from conftest import new_layout, signoff

from belay.errors import BelayError
from belay.layout import tech
from belay.layout.common import Drawn, add_pin, write_gds
from belay.layout.via_stack import add_via_stack, draw_via_stack

STACKS = [("poly", "met1", None), ("diff", "met2", "n"), ("tap", "li", "p"), ("li", "met3", None),
          ("met3", "met4", None), ("met1", "met5", None)]
# per case: (w, h) of the stacks up to met4, and of the met5 stack (um)
SIZES = {"vs_min": ((0.5, 0.5), (2.0, 2.0)), "vs_mid": ((0.8, 1.3), (3.0, 2.5)), "vs_big": ((2.5, 4.0), (5.0, 6.0))}


@pytest.mark.parametrize("case", list(SIZES))
def test_via_stack_signoff(tools, tmp_path, case):
    small, big = SIZES[case]
    ly = new_layout()
    top = ly.create_cell(case)
    x = 0.0
    for i, (b, t, imp) in enumerate(STACKS):
        w, h = big if t == "met5" else small
        d = draw_via_stack(ly, f"{case}_{i}", b, t, w, h, implant=imp)
        assert d.ports["top"][0].box == kdb.DBox(0, 0, w, h)
        top.insert(kdb.DCellInstArray(d.cell.cell_index(), kdb.DTrans(x, 0)))
        x += w + 4
    # one more drawn into an existing cell, with a port on its top metal
    add_via_stack(ly, top, "met1", "met2", kdb.DBox(x, 0, x + 0.4, 0.4))
    add_pin(ly, Drawn(top), "a", tech.MET2, kdb.DBox(x, 0, x + 0.4, 0.4))
    r = signoff(tmp_path, ly, case, f".subckt {case} a\n.ends\n")
    assert r.devices == (0, 0) and r.pins_layout == ["a"]


@pytest.mark.parametrize("args, word", [(("li", "met1", 0.16, 1), "w=0.16"),
                                        (("met1", "met2", 0.3, 0.5), "w=0.3"),
                                        (("met4", "met5", 2.0, 1.9), "w\\*h"),
                                        (("met1", "met2", 0.4025, 1), "0.4025"),
                                        (("foo", "met1", 1, 1), "bottom='foo'"),
                                        (("met2", "met1", 1, 1), "top='met1'")])
def test_via_stack_bad_input(tmp_path, args, word):
    ly = new_layout()
    with pytest.raises(BelayError, match=word):
        draw_via_stack(ly, "bad", *args)
    assert ly.cells() == 0
    with pytest.raises(BelayError, match=word):
        write_gds(tmp_path / "bad.gds", draw_via_stack, "bad", *args)
    assert list(tmp_path.iterdir()) == [], f"write_gds left output on bad input: {list(tmp_path.iterdir())}"
