"""draw_diff_pair: Magic DRC, KLayout DRC and Netgen LVS at three sizes; bad input."""
import pytest
from conftest import new_layout, signoff

from belay.errors import BelayError
from belay.layout.common import write_gds
from belay.layout.diff_pair import _units, diff_pair_spice, draw_diff_pair

CASES = {
    "dp_min": dict(kind="n", w=0.42, l=0.15, units=2),
    "dp_ota10": dict(kind="n", w=4, l=1, units=10),
    "dp_ota7_sep": dict(kind="n", w=4, l=1, units=7, separate_sources=True),
}


@pytest.mark.parametrize("case", list(CASES))
def test_diff_pair_signoff(tools, tmp_path, case):
    p = CASES[case]
    ly = new_layout()
    d = draw_diff_pair(ly, case, **p)
    srcs = {"sa", "sb"} if p.get("separate_sources") else {"s"}
    assert set(d.ports) == {"da", "db", "ga", "gb", "b"} | srcs
    signoff(tmp_path, ly, case, diff_pair_spice(case, **p))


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
