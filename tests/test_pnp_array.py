"""pnp_05v5 array (belay/layout/pnp_array.py): both DRC decks and strict LVS at every size of
tests/cases/primitive_sizes.yaml (key pnp_array), each device extracted as the kit's W3p40L3p40 pnp; its figures
against hand numbers; the guard-ring layout check (belay/signoff/ring_check.py) on the clean array,
on rings damaged by hand and on the planted fault tests/faults/pnp_guard_ring.patch; LVS damages; bad input."""
import re
from pathlib import Path

import klayout.db as kdb
import pytest
from conftest import new_layout, signoff

from belay.errors import BelayError
from belay.fileio import atomic_path, write_text
from belay.layout import tech
from belay.layout.common import add_pin, write_gds
from belay.layout.primitives import load_sizes
from belay.layout.pnp_array import draw_pnp_array, pins, pnp_array_spice
from belay.layout.via_stack import add_via_stack
from belay.signoff.klayout_drc import klayout_drc
from belay.signoff.lvs import lvs, tolerance
from belay.signoff.magic import magic_drc, magic_extract
from belay.signoff.ring_check import pnp_guard_ring_check, signoff_checks
from faults.apply import patched_copy, run_in

SIZES = load_sizes(Path(__file__).parent / "cases" / "primitive_sizes.yaml")["pnp_array"]
MODEL = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
PIN_LAYERS = [tech.LI_PIN, tech.MET1_PIN, tech.MET2_PIN]
LABEL_LAYERS = [tech.LI_LABEL, tech.MET1_LABEL, tech.MET2_LABEL]

# Hand numbers from the rule manual and the device's name, typed here apart from the generator (um):
EMITTER = 3.40  # W3p40L3p40
NWELL = EMITTER + 2 * (0.27 + 0.29 + 0.18)  # difftap.3 gap, a 0.29 n-tap ring (licon 0.17 + 2 x 0.06), nwell.5


def hand_side(grid=3, space=1.27, ring_gap=0.5, nwell_ring=False) -> float:
    """Outer side of the cell (um): nwells, their spacing, the gap, the 0.29 tap ring and its 0.125 psdm;
    with the n-well ring: its band 1.27 from the device nwells (or 0.13 beyond the p-tap), 0.84 wide."""
    half = (grid * NWELL + (grid - 1) * space) / 2
    if not nwell_ring:
        return 2 * (half + ring_gap + 0.29 + 0.125)
    band_in = max(half + 1.27, half + ring_gap + 0.29 + 0.13)
    return 2 * (band_in + 0.84)


def _name(size: dict) -> str:
    return "pnp_" + "_".join(f"{k}{str(v).replace('.', 'p')}" for k, v in size.items())


def _gds(tmp_path, top="pnp", **size) -> Path:
    ly = new_layout()
    draw_pnp_array(ly, top, **size)
    gds = tmp_path / f"{top}.gds"
    ly.write(str(gds))
    return gds


def _emitter_area(gds, top) -> float:
    """Area (um2) of p+ diff inside nwell under the PNP marker, measured on the GDS."""
    ly = kdb.Layout()
    ly.read(str(gds))
    reg = lambda ld: kdb.Region(ly.cell(top).begin_shapes_rec(tech.layer(ly, ld)))
    return (reg(tech.DIFF) & reg(tech.PSDM) & reg(tech.NWELL) & reg(tech.PNP_ID)).area() * ly.dbu ** 2


@pytest.mark.parametrize("size", SIZES, ids=[_name(s) for s in SIZES])
def test_signoff_clean(tools, tmp_path, size):
    top = _name(size)
    ly = new_layout()
    d = draw_pnp_array(ly, top, **size)
    grid, n = size.get("grid", 3), size.get("grid", 3) ** 2
    assert list(d.ports) == pins(grid, size.get("nwell_ring", False))
    r = signoff(tmp_path, ly, top, pnp_array_spice(top, **size))   # Magic and KLayout DRC clean, strict LVS
    assert r.pins_layout == r.pins_schematic == pins(grid, size.get("nwell_ring", False))
    ext = (tmp_path / "extract" / f"{top}.spice").read_text()
    devs = re.findall(r"^X\S+ (\S+) (\S+) (\S+) (\S+)\n\*\*devattr s=(\d+),(\d+)", ext, re.M)
    assert len(devs) == n and all(x[3] == MODEL for x in devs), ext   # every device Magic's W3p40L3p40 pnp
    assert sorted(x[2] for x in devs) == ["e1"] + ["e8"] * (n - 1)      # the 1:8 emitters
    assert {x[:2] for x in devs} == {("c", "b")}
    # Magic's emitter area and perimeter (its units: 0.005 um) against the device's name: 3.40 x 3.40
    for _c, _b, _e, _m, s, p in devs:
        assert abs(int(s) * 0.005 ** 2 - EMITTER ** 2) < 1e-6 and abs(int(p) * 0.005 - 4 * EMITTER) < 1e-6
    gds = tmp_path / f"{top}.gds"
    assert abs(_emitter_area(gds, top) - n * EMITTER ** 2) < 1e-6
    side = hand_side(**size)
    box = d.bbox()
    assert abs(box.width() - side) < 1e-6 and abs(box.height() - side) < 1e-6, (box, side)
    chk = pnp_guard_ring_check(gds, top, "c")
    assert chk.ok and (chk.devices, chk.arrays, chk.pins) == (n, 1, [["c"]]), chk.summary()
    assert signoff_checks(gds, top) == [("pnp_guard_ring", True, [])]


# ---- the layout check on rings damaged by hand (the clean 3x3 array, edited)

def _cut(ly, cell, b: kdb.DBox, layers):
    """Remove box `b` (um) from `layers` of `cell`."""
    for ld in layers:
        shapes = cell.shapes(tech.layer(ly, ld))
        left = kdb.Region(shapes) - kdb.Region(b.to_itype(ly.dbu))
        shapes.clear()
        shapes.insert(left)


def _texts(ly, cell, name):
    """The pin and label texts `name` of `cell`: [(layer index, shape)]."""
    return [(li, s) for ld in PIN_LAYERS + LABEL_LAYERS for li in [tech.layer(ly, ld)]
            for s in cell.shapes(li).each(kdb.Shapes.STexts) if s.text.string == name]


def _damaged(tmp_path, how: str) -> Path:
    ly = new_layout()
    d = draw_pnp_array(ly, "pnp")
    cell = d.cell
    c = d.ports["c"][0].box      # the p-tap ring's bottom met1 segment: the ring is its height wide
    w = c.height()
    left = kdb.DBox(c.left - 0.1, -0.5, c.left + w + 0.1, 0.5)   # across the ring's left side
    if how == "gap":                                             # a gap through every layer of the ring
        _cut(ly, cell, left, [tech.TAP, tech.PSDM, tech.LICON, tech.LI, tech.MCON, tech.MET1])
    elif how == "li_gap":                                        # the tap stays closed, its li does not
        _cut(ly, cell, left, [tech.LI, tech.MCON])
    elif how == "pin_elsewhere":                                 # pin c on a met1 island beside the ring
        for li, s in _texts(ly, cell, "c"):
            cell.shapes(li).erase(s)
        island = kdb.DBox(c.right + 1, c.bottom, c.right + 2, c.top + 0.5)
        cell.shapes(tech.layer(ly, tech.MET1)).insert(island)
        add_pin(ly, d, "c", tech.MET1, island)
    elif how == "pin_renamed":                                   # the ring carries VSS, not c
        for _li, s in _texts(ly, cell, "c"):
            s.text = kdb.Text("VSS", s.text.trans)
    elif how == "no_licon":                                      # tap and li closed, nothing joins them
        licon = cell.shapes(tech.layer(ly, tech.LICON))
        ptap = kdb.Region(cell.shapes(tech.layer(ly, tech.TAP))) - kdb.Region(cell.shapes(tech.layer(ly, tech.NWELL)))
        on_ring = kdb.Region(licon).interacting(ptap)
        left = kdb.Region(licon) - on_ring
        licon.clear()
        licon.insert(left)
    elif how == "device_outside":   # a tenth device beyond the ring, its base joined to b over met3
        at = lambda ld, x0, y0, x1, y1: cell.shapes(tech.layer(ly, ld)).insert(kdb.DBox(x0, y0, x1, y1))
        for ld in (tech.NWELL, tech.PNP_ID):
            at(ld, 13, -2.5, 18, 2.5)
        for ld in (tech.TAP, tech.LICON, tech.LI, tech.MCON, tech.MET1, tech.VIA1, tech.MET2, tech.VIA2):
            at(ld, 15, -0.2, 15.4, 0.2)
        for ld in (tech.VIA1, tech.MET2, tech.VIA2):                # on the met1 bridge right of the centre
            at(ld, 2.9, -0.1, 3.1, 0.1)
        at(tech.MET3, 2.8, -0.2, 15.5, 0.2)
    gds = tmp_path / f"{how}.gds"
    ly.write(str(gds))
    return gds


@pytest.mark.parametrize("how, words", [
    ("clean", None),
    ("gap", "the p-tap ring around it has a gap"),
    ("li_gap", "the li over its p-tap ring has a gap"),
    ("pin_elsewhere", "is not connected to any pin"),
    ("pin_renamed", "is connected to pin VSS, not to pin 'c'"),
    ("no_licon", "no licon joins its p-tap ring to the li"),
    ("device_outside", "1 of its 10 devices lie outside the closed p-tap ring"),
])
def test_ring_check_on_hand_damage(tmp_path, how, words):
    r = pnp_guard_ring_check(_damaged(tmp_path, how), "pnp", "c")
    n = 10 if how == "device_outside" else 9
    assert (r.devices, r.arrays) == (n, 1)
    if words is None:
        assert r.ok and r.reasons == [], r.summary()
    else:
        assert not r.ok and len(r.reasons) == 1 and words in r.reasons[0], r.summary()
        where = "(-8.59, -8.59; 18, 8.59) um (10 devices)" if n == 10 else "(-8.59, -8.59; 8.59, 8.59) um (9 devices)"
        assert f"the pnp array at {where}" in r.reasons[0], r.reasons


def test_ring_check_without_pnp_adds_nothing(tmp_path):
    ly = new_layout()
    cell = ly.create_cell("plain")
    add_via_stack(ly, cell, "tap", "met1", kdb.DBox(0, 0, 1, 1), implant="p")
    gds = tmp_path / "plain.gds"
    ly.write(str(gds))
    r = pnp_guard_ring_check(gds, "plain")
    assert r.ok and r.devices == 0 and signoff_checks(gds, "plain") == []


def test_ring_check_refuses_a_missing_cell(tmp_path):
    gds = _gds(tmp_path)
    with pytest.raises(BelayError, match="nocell"):
        pnp_guard_ring_check(gds, "nocell")


# ---- the planted fault: the guard ring removed in the generator

def test_removed_guard_ring_passes_drc_and_fails_the_ring_check(tools, tmp_path):
    """tests/faults/pnp_guard_ring.patch on a copy: the 3x3 array drawn there. Both DRC decks pass it;
    the layout check fails, naming the missing ring. In a cell that taps the substrate elsewhere
    (a p-tap strip beside the array carrying c), LVS passes it too: only the layout check sees it."""
    gds = tmp_path / "pnp.gds"
    copy = patched_copy("pnp_guard_ring", tmp_path / "repo")
    run_in(copy, "import klayout.db as kdb\nfrom belay.layout import tech\nfrom belay.layout.pnp_array import draw_pnp_array\n"
           f"ly = kdb.Layout(); ly.dbu = tech.DBU; draw_pnp_array(ly, 'pnp'); ly.write({str(gds)!r})")
    m = magic_drc(gds, "pnp", tmp_path / "m")
    k = klayout_drc(gds, "pnp", tmp_path / "k")
    assert m.clean and k.clean, (m.summary(), k.summary())
    r = pnp_guard_ring_check(gds, "pnp", "c")
    assert not r.ok and r.reasons == ["the pnp array at (-8.59, -8.59; 8.59, 8.59) um (9 devices): "
                                      "no p-tap guard ring around it"], r.summary()
    assert signoff_checks(gds, "pnp") == [("pnp_guard_ring", False, r.reasons)]
    # the damaged array in a cell whose substrate is tapped by a strip 1 um to its right (pin c)
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.create_cell("pnp_strip")
    top.insert(kdb.DCellInstArray(ly.cell("pnp").cell_index(), kdb.DTrans()))
    for ld in PIN_LAYERS + LABEL_LAYERS:   # the array's ports, declared again in the top cell
        top.shapes(tech.layer(ly, ld)).insert(ly.cell("pnp").shapes(tech.layer(ly, ld)))
    x = ly.cell("pnp").dbbox().right + 1.0
    strip = add_via_stack(ly, top, "tap", "met1", kdb.DBox(x, -2, x + 0.5, 2), implant="p")
    top.shapes(tech.layer(ly, tech.MET1_PIN)).insert(strip)
    top.shapes(tech.layer(ly, tech.MET1_PIN)).insert(kdb.DText("c", kdb.DTrans(strip.center().x, strip.center().y)))
    gds2 = tmp_path / "pnp_strip.gds"
    with atomic_path(gds2) as tmp:
        ly.write(str(tmp))
    assert magic_drc(gds2, "pnp_strip", tmp_path / "m2").clean and klayout_drc(gds2, "pnp_strip", tmp_path / "k2").clean
    sch = write_text(tmp_path / "sch.spice", pnp_array_spice("pnp_strip"))
    ext = magic_extract(gds2, "pnp_strip", tmp_path / "x2", pins=pins())
    assert lvs(ext, "pnp_strip", sch, "pnp_strip", tmp_path / "l2").ok
    r2 = pnp_guard_ring_check(gds2, "pnp_strip", "c")
    assert not r2.ok and r2.reasons[0].endswith("no p-tap guard ring around it"), r2.summary()


# ---- the two LVS damages of the developers' guide, on the 3x3 array

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    from conftest import _need_tools
    _need_tools()
    d = tmp_path_factory.mktemp("pnp_lvs")
    gds = _gds(d)
    return magic_extract(gds, "pnp", d / "extract", pins=pins()), pnp_array_spice("pnp"), d


def _lvs(extracted, text, tag):
    ext, _sch, d = extracted
    return lvs(ext, "pnp", write_text(d / f"{tag}.spice", text), "pnp", d / f"lvs_{tag}")


def test_lvs_clean_passes(extracted):
    r = _lvs(extracted, extracted[1], "clean")
    assert r.ok and r.pins_layout == ["c", "b", "e1", "e8"], r.summary()


def test_lvs_two_ports_swapped_fail(extracted):
    text = extracted[1]
    head = re.search(r"^\.SUBCKT pnp\s*\n\+ c b ", text, re.M)
    assert head, text
    damaged = text[:head.start()] + ".SUBCKT pnp\n+ b c " + text[head.end():]
    r = _lvs(extracted, damaged, "swapped")
    assert not r.ok and any(x.startswith("pins differ") for x in r.reasons), r.summary()
    assert sorted(r.pins_layout) == sorted(r.pins_schematic)


@pytest.mark.parametrize("which", ["q0", "all"])
def test_lvs_other_pnp_size_fails(extracted, which):
    """The pnp's W and L are in its model name: the size damage is the kit's other pnp, W0p68L0p68,
    on the centre device (q0) or on all nine. The kit's Netgen setup gives these devices no W/L
    tolerance (tolerance() finds none): the model name is compared exactly, as the device class."""
    with pytest.raises(BelayError, match="gives no tolerance"):
        tolerance(MODEL, "w")
    text = extracted[1]
    other = MODEL.replace("W3p40L3p40", "W0p68L0p68")
    if which == "all":
        damaged = text.replace(MODEL, other)
    else:
        damaged = re.sub(rf"(^xq0\n\+[^\n]*\n\+ ){MODEL}", rf"\g<1>{other}", text, flags=re.M)
    assert damaged.count(other) == (9 if which == "all" else 1), damaged
    r = _lvs(extracted, damaged, f"size_{which}")
    assert not r.ok, r.summary()


def test_lvs_one_outer_device_missing_fails(extracted):
    """Netgen merges the parallel outer devices (8 in the layout) into one of multiplicity M; a
    schematic with seven fails on that property, so LVS holds the 1:8 ratio."""
    text = extracted[1]
    damaged = re.sub(r"^xq8\n(\+[^\n]*\n){3}", "", text, flags=re.M)
    assert damaged.count(MODEL) == 8
    r = _lvs(extracted, damaged, "seven")
    assert not r.ok and "property errors" in r.reasons, r.summary()


# ---- bad input

@pytest.mark.parametrize("kw, words", [
    (dict(device="W0p68L0p68"), "device='W0p68L0p68'"),
    (dict(grid=2), "grid=2"),
    (dict(grid=True), "grid=True"),
    (dict(space=1.0), "space=1.0"),
    (dict(ring_gap=0.1), "ring_gap=0.1"),
    (dict(ring_gap=0.502), "ring_gap=0.502"),
    (dict(space="wide"), "space='wide'"),
    (dict(nwell_ring="yes"), "nwell_ring='yes'"),
])
def test_bad_input(tmp_path, kw, words):
    ly = new_layout()
    with pytest.raises(BelayError, match=re.escape(words)):
        draw_pnp_array(ly, "bad", **kw)
    assert ly.cells() == 0
    with pytest.raises(BelayError, match=re.escape(words)):
        write_gds(tmp_path / "bad.gds", draw_pnp_array, "bad", **kw)
    assert list(tmp_path.iterdir()) == [], f"write_gds left output on bad input: {list(tmp_path.iterdir())}"
    with pytest.raises(BelayError, match=re.escape(words)):
        pnp_array_spice("bad", **kw)
