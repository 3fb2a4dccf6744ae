"""MiM cap: Magic DRC, KLayout DRC and LVS clean at three sizes; planted spacing fault; bad input."""
import klayout.db as kdb
import pytest
from conftest import new_layout, signoff

from belay.errors import BelayError
from belay.fileio import atomic_path
from belay.layout import tech
from belay.layout.mim_cap import draw_mim_cap, mim_cap_spice
from belay.signoff.klayout_drc import klayout_drc
from belay.signoff.magic import magic_drc
from faults.apply import patched_copy, run_in

SIZES = [(1.0, 1.0, (1, 1)), (5.0, 3.0, (1, 1)), (4.0, 4.0, (2, 2))]


def _gds(path, w, l, array=(1, 1), **kw):
    ly = kdb.Layout()
    ly.dbu = tech.DBU
    draw_mim_cap(ly, "cap", w, l, array, **kw)
    ly.write(str(path))
    return path


@pytest.mark.parametrize("w,l,array", SIZES)
def test_signoff_clean(tools, tmp_path, w, l, array):
    ly = new_layout()
    draw_mim_cap(ly, "cap", w, l, array)
    signoff(tmp_path, ly, "cap", mim_cap_spice("cap", w, l, array))
    lines = [x for x in (tmp_path / "extract" / "cap.spice").read_text().splitlines() if x.startswith("X")]
    assert len(lines) == array[0] * array[1]
    assert all(f"l={l:g} w={w:g}" in x and "sky130_fd_pr__cap_mim_m3_1" in x for x in lines)


def test_cut_spacing_fails_both_decks(tools, tmp_path):
    """tests/faults/mim_spacing.patch (units 0.83 um apart, capm.2a asks 0.84) applied to a copy
    of the sources: a 2 x 1 draw_mim_cap and a 1:2 draw_mim_array (5 x 3 units with its dummy
    ring: 4 gaps between columns in each of 3 rows) drawn there."""
    copy = patched_copy("mim_spacing", tmp_path / "repo")
    run_in(copy, "import klayout.db as kdb\nfrom belay.layout import tech\n"
           "from belay.layout.mim_cap import draw_mim_array, draw_mim_cap\n"
           "ly = kdb.Layout(); ly.dbu = tech.DBU; draw_mim_cap(ly, 'cap', 2.0, 2.0, (2, 1))\n"
           f"ly.write({str(tmp_path / 'cap.gds')!r})\n"
           "ly = kdb.Layout(); ly.dbu = tech.DBU; draw_mim_array(ly, 'arr', 2.0, 2.0, {'a': 1, 'b': 2})\n"
           f"ly.write({str(tmp_path / 'arr.gds')!r})\n")
    # measured: Magic counts 1 error (3 error tiles) and 12 (36 tiles), KLayout 1 and 12 edge pairs, capm.2a only
    for top, n, tiles in (("cap", 1, 3), ("arr", 12, 36)):
        m = magic_drc(tmp_path / f"{top}.gds", top, tmp_path / f"m_{top}")
        k = klayout_drc(tmp_path / f"{top}.gds", top, tmp_path / f"k_{top}")
        assert (m.count, m.categories) == (n, {"MiM cap spacing < 0.84um (capm.2a)": tiles}), m.summary()
        assert (k.count, k.categories) == (n, {"capm.2a : min. capm spacing : 0.84um": n}), k.summary()


@pytest.mark.parametrize("w,l,array,what", [(0.9, 2.0, (1, 1), "w=0.9"), (2.0, 31.0, (1, 1), "l=31.0"),
                                            (2.0, 2.0, (0, 1), "array=(0, 1)")])
def test_bad_size(tmp_path, w, l, array, what):
    out = tmp_path / "bad.gds"
    with pytest.raises(BelayError, match=rf"{what.replace('(', '[(]').replace(')', '[)]')}"):
        with atomic_path(out) as p:
            _gds(p, w, l, array)
    assert list(tmp_path.iterdir()) == []
    with pytest.raises(BelayError, match="w=0.9"):
        mim_cap_spice("cap", 0.9, 2.0)
