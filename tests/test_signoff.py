"""Sign-off wrappers on tiny cells: clean, a planted met1 spacing fault, LVS pass/fail, missing kit."""
import klayout.db as kdb
import pytest

from belay.errors import BelayError, KitError
from belay.layout import tech
from belay.layout.common import Drawn, add_pin, box
from belay.layout.via_stack import add_via_stack
from belay.layout.mim_cap import draw_mim_cap, mim_cap_spice
from belay.signoff import run
from belay.signoff.klayout_drc import klayout_drc
from belay.signoff.lvs import lvs
from belay.spice import subckt_pins
from belay.signoff.magic import magic_drc, magic_extract


def strip_gds(path, gap=None) -> str:
    """A 5 x 0.5 um met1 strip with pin `a`; with `gap`, a second strip `gap` um above it.
    Each strip has an li-mcon-met1 stack at one end (0.5 x 0.5 um) so the deck's floating-metal check has
    nothing to flag."""
    ly = kdb.Layout()
    ly.dbu = tech.DBU
    d = Drawn(ly.create_cell("strip"))
    s = kdb.DBox(0, 0, 5, 0.5)
    strips = [s] if gap is None else [s, s.moved(0, 0.5 + gap)]
    for i, st in enumerate(strips):  # the stacks at opposite ends, so only the met1 gap is ever close
        box(ly, d.cell, tech.MET1, st)
        x = st.right - 0.5 if i == 0 else st.left
        add_via_stack(ly, d.cell, "li", "met1", kdb.DBox(x, st.bottom, x + 0.5, st.top))
    add_pin(ly, d, "a", tech.MET1, kdb.DBox(0, 0, 1, 0.5))
    ly.write(str(path))
    return "strip"


@pytest.fixture
def cap_netlist(tools, tmp_path):
    """Extracted LVS netlist of a 3 x 2 um MiM cap cell `cap`."""
    ly = kdb.Layout()
    ly.dbu = tech.DBU
    draw_mim_cap(ly, "cap", 3, 2)
    ly.write(str(tmp_path / "cap.gds"))
    return magic_extract(tmp_path / "cap.gds", "cap", tmp_path / "ext")


def test_clean_strip(tools, tmp_path):
    top = strip_gds(tmp_path / "s.gds")
    for drc in (magic_drc, klayout_drc):
        r = drc(tmp_path / "s.gds", top, tmp_path / drc.__name__)
        assert r.clean, r.summary()
        assert "clean" in r.summary()


def test_met1_spacing_fault(tools, tmp_path):
    top = strip_gds(tmp_path / "s.gds", gap=0.1)
    m = magic_drc(tmp_path / "s.gds", top, tmp_path / "m")
    k = klayout_drc(tmp_path / "s.gds", top, tmp_path / "k")
    assert (m.count, m.categories) == (2, {"Metal1 spacing < 0.14um (met1.2)": 2}), m.summary()
    assert (k.count, k.categories) == (1, {"m1.2 : min. m1 spacing : 0.14um": 1}), k.summary()


def test_lvs_pass(cap_netlist, tmp_path):
    (tmp_path / "sch.spice").write_text(mim_cap_spice("cap", 3, 2))
    r = lvs(cap_netlist, "cap", tmp_path / "sch.spice", "cap", tmp_path / "lvs")
    assert r.ok, r.summary()
    assert r.devices == (1, 1) and r.pins_layout == ["c0", "c1"]


def test_lvs_property_error(cap_netlist, tmp_path):
    (tmp_path / "sch.spice").write_text(mim_cap_spice("cap", 3.5, 2))
    r = lvs(cap_netlist, "cap", tmp_path / "sch.spice", "cap", tmp_path / "lvs")
    assert not r.ok and "property errors" in r.reasons


def test_lvs_pin_error(cap_netlist, tmp_path):
    sch = mim_cap_spice("cap", 3, 2).replace(".subckt cap c0 c1", ".subckt cap c0 c1 sub")
    (tmp_path / "sch.spice").write_text(sch)
    r = lvs(cap_netlist, "cap", tmp_path / "sch.spice", "cap", tmp_path / "lvs")
    assert not r.ok and any("pins differ" in x for x in r.reasons), r.reasons


def test_bad_inputs(tools, tmp_path):
    with pytest.raises(BelayError, match="not found"):
        magic_drc(tmp_path / "none.gds", "x", tmp_path)
    strip_gds(tmp_path / "s.gds")
    with pytest.raises(BelayError, match="'nosuch'"):
        klayout_drc(tmp_path / "s.gds", "nosuch", tmp_path)
    with pytest.raises(BelayError, match="exit 1"):
        run(["false"], tmp_path, tmp_path / "false.log", "false")


def test_nokit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "empty"))
    (tmp_path / "empty").mkdir()
    g = tmp_path / "s.gds"
    calls = [lambda: magic_drc(g, "strip", tmp_path), lambda: magic_extract(g, "strip", tmp_path),
             lambda: klayout_drc(g, "strip", tmp_path), lambda: lvs(g, "strip", g, "strip", tmp_path)]
    for call in calls:
        with pytest.raises(KitError, match="^nokit"):
            call()


def test_extraction_takes_the_declared_pin_order(tools, tmp_path):
    """pins= numbers the ports in the declared order (the other order comes out as asked); a declared
    pin the layout lacks, or a port left undeclared, is an error naming both lists."""
    ly = kdb.Layout()
    ly.dbu = tech.DBU
    draw_mim_cap(ly, "cap", 3, 2)
    ly.write(str(tmp_path / "cap.gds"))
    for order in (["c0", "c1"], ["c1", "c0"]):
        net = magic_extract(tmp_path / "cap.gds", "cap", tmp_path / f"ext_{order[0]}", pins=order)
        assert subckt_pins(net, "cap") == order
    with pytest.raises(BelayError, match=r"not the declared order \['c0', 'c1', 'nokit'\]"):
        magic_extract(tmp_path / "cap.gds", "cap", tmp_path / "ext_bad", pins=["c0", "c1", "nokit"])
    with pytest.raises(BelayError, match=r"not the declared order \['c0'\]"):
        magic_extract(tmp_path / "cap.gds", "cap", tmp_path / "ext_short", pins=["c0"])


def test_lvs_tolerance_is_read_from_the_kits_setup(tmp_path):
    """1 % on W and L of the 1.8 V MOSFETs, the xhigh_po resistor and the MiM in sky130A today; a
    setup that is missing, lacks the device, or gives no tolerance for the property is an error."""
    from belay.signoff.lvs import tolerance
    for dev in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__res_xhigh_po_0p35",
                "sky130_fd_pr__cap_mim_m3_1"):
        assert tolerance(dev, "w") == tolerance(dev, "l") == 0.01, dev
    with pytest.raises(BelayError, match="not found"):
        tolerance("sky130_fd_pr__nfet_01v8", "w", tmp_path / "none.tcl")
    f = tmp_path / "setup.tcl"
    f.write_text('set devices {}\nlappend devices sky130_fd_pr__nfet_01v8\nforeach dev $devices {\n'
                 '    property "-circuit1 $dev" tolerance {w 0.02}\n}\n')
    assert tolerance("sky130_fd_pr__nfet_01v8", "w", f) == 0.02
    with pytest.raises(BelayError, match="no tolerance for 'l'"):
        tolerance("sky130_fd_pr__nfet_01v8", "l", f)
    with pytest.raises(BelayError, match="no tolerance for 'w' of nokit_fet"):
        tolerance("nokit_fet", "w", f)
    f.write_text("garbled {\n")
    with pytest.raises(BelayError, match="no tolerance"):
        tolerance("sky130_fd_pr__nfet_01v8", "w", f)
