"""Layout of the lossy integrator: clean sign-off (both DRC decks, strict LVS with the dummies
on both sides, parasitic extraction without floating nodes, an op of it without a singular
matrix), each planted fault (a short, an open, a missing unit, a spacing: patches in tests/faults/
applied to a copy of the sources) caught by its check, bad input refused with nothing written."""
import re

import klayout.db as kdb
import pytest

from belay.cells import lossy_integrator as li
from belay.cells import lossy_integrator_layout as lil
from belay.errors import BelayError
from belay.layout import tech
from belay.signoff import area_um2
from belay.signoff.klayout_drc import klayout_drc
from belay.signoff.lvs import lvs
from belay.signoff.magic import magic_drc, magic_extract
from belay.sim import corners, ngspice
from belay.spice import subckt_pins
from faults.apply import patched_copy, run_in

TOP = li.CELL
C_HAND = 4 * 2e-15 * 23.15 ** 2  # F: 4 plates, 2 fF/um2, (w + 0.15) x (l + 0.15) um


def _gds_and_schematic(tmp_path, fault=None):
    """The layout (drawn by the sources with the planted fault `fault` applied to a copy of them,
    or by the clean sources) and the clean schematic."""
    gds = tmp_path / "li.gds"
    if fault:
        copy = patched_copy(fault, tmp_path / "repo")
        run_in(copy, f"from belay.cells import lossy_integrator_layout as l; l.write_gds({str(gds)!r})")
    else:
        lil.write_gds(gds)
    return gds, li.write_netlist(tmp_path / "sch.spice")


def _devices(netlist) -> list:
    return [x for x in netlist.read_text().splitlines() if x.startswith("X")]


def test_clean_signoff(tools, tmp_path):
    gds, sch = _gds_and_schematic(tmp_path)
    assert area_um2(gds, TOP) < 30000
    for drc in (magic_drc, klayout_drc):
        r = drc(gds, TOP, tmp_path / drc.__name__)
        assert r.clean, r.summary()
    ext = magic_extract(gds, TOP, tmp_path / "ext", pins=li.PINS)
    r = lvs(ext, TOP, sch, TOP, tmp_path / "lvs")
    assert r.ok, r.summary()
    assert r.pins_layout == list(li.PINS)  # in the declared order
    # parasitic extraction runs; the MiM is 4 x 23 x 23 um on OUT/VSS; OUT's ground cap is small
    pex = magic_extract(gds, TOP, tmp_path / "pex", parasitics=True, pins=li.PINS)
    mims = [x for x in _devices(pex) if "cap_mim_m3_1" in x]
    assert len(mims) == 4 and all(x.split()[1:3] == ["OUT", "VSS"] and "l=23 w=23" in x for x in mims), mims
    vals = re.findall(r"^C\d+ (?:OUT VSS|VSS OUT) ([\d.]+)([fp])", pex.read_text(), re.M)
    c_out = sum(float(v) * {"f": 1e-15, "p": 1e-12}[u] for v, u in vals)
    assert 0 < c_out < 0.06 * C_HAND, vals  # measured 0.198 pF, 4.6 % of 4.29 pF
    # dummies: 4 tail nfets and 2 x 4 load pfets with every terminal on a rail, 2 resistor
    # strips with both heads on VSS, 2 + 2 pair nfets gated off by VSS
    devs = [x.split() for x in _devices(ext)]
    assert sum(d[1:5] == ["VSS"] * 4 for d in devs) == 4
    assert sum(d[1:5] == ["VDD"] * 4 for d in devs) == 8
    assert sum(d[1:4] == ["VSS"] * 3 and "res_xhigh" in d[4] for d in devs) == 2
    assert sum(d[2] == "VSS" and d[1] == d[3] != "VSS" for d in devs) == 4
    # no floating node in the parasitic netlist; its operating point needs no gmin stepping
    assert "FLOATING" not in pex.read_text()
    nets = dict(VDD="vdd", VSS="0", IBIAS="ib", VINP="vref", VINN="vref", VREF="vref", OUT="out")
    deck = (ngspice.header(corners.TYPICAL, "extracted integrator op") + f".include {pex}\n"
            + "Vdd vdd 0 {vdd}\nVref vref 0 0.975\nIb vdd ib 2e-6\n"
            + f"X1 {' '.join(nets[p] for p in subckt_pins(pex, TOP))} {TOP}\n"
            + ngspice.control('op\necho "RESULT isup=$&i(vdd)"'))
    out = ngspice.run(deck, tmp_path / "op", "op")
    assert not re.search(r"singular|gmin stepping|source stepping", out, re.I), out
    isup = -float(re.search(r"RESULT isup=(\S+)", out).group(1))
    assert 6.5e-5 < isup < 7.0e-5, isup  # 17 units x 2 tails x 2 uA + the bias diode: 67.7 uA


def test_fb_units_fault_fails_lvs(tools, tmp_path):
    gds, sch = _gds_and_schematic(tmp_path, "fb_units")
    ext = magic_extract(gds, TOP, tmp_path / "ext", pins=li.PINS)
    r = lvs(ext, TOP, sch, TOP, tmp_path / "lvs")
    assert not r.ok, r.summary()
    clean = magic_extract(lil.write_gds(tmp_path / "ok.gds"), TOP, tmp_path / "ext_ok")
    assert len(_devices(ext)) < len(_devices(clean))  # two units' devices are really gone


def test_met1_spacing_fault_fails_both_drc(tools, tmp_path):
    gds, _ = _gds_and_schematic(tmp_path, "met1_spacing")
    m = magic_drc(gds, TOP, tmp_path / "m")
    k = klayout_drc(gds, TOP, tmp_path / "k")
    assert not m.clean and all("met1.2" in c for c in m.categories), m.summary()
    assert not k.clean and all("m1.2" in c for c in k.categories), k.summary()


def test_out_short_fault_fails_lvs(tools, tmp_path):
    gds, sch = _gds_and_schematic(tmp_path, "out_short")
    r = lvs(magic_extract(gds, TOP, tmp_path / "ext", pins=li.PINS), TOP, sch, TOP, tmp_path / "lvs")
    assert not r.ok, r.summary()


def test_out_open_fault_fails_lvs_only(tools, tmp_path):
    """A 1 um gap in the met2 OUT bus: both DRC decks stay clean, strict LVS fails on the extra net."""
    gds, sch = _gds_and_schematic(tmp_path, "out_open")
    for drc in (magic_drc, klayout_drc):
        d = drc(gds, TOP, tmp_path / drc.__name__)
        assert d.clean, f"out_open must be an open only, not a DRC fault: {d.summary()}"
    ext = magic_extract(gds, TOP, tmp_path / "ext", pins=li.PINS)
    mims = [x.split() for x in _devices(ext) if "cap_mim_m3_1" in x]
    assert len(mims) == 4 and all(m[1] not in ("OUT", "VSS") for m in mims), f"MiM top plate still on OUT: {mims}"
    r = lvs(ext, TOP, sch, TOP, tmp_path / "lvs")
    assert not r.ok and (r.devices, r.nets) == ((22, 22), (14, 13)), f"strict LVS missed the OUT open: {r.summary()}"
    kinds = [x.split(":")[0] for x in r.reasons]
    assert kinds == ["circuits do not match uniquely", "report says", "net counts differ 14 vs 13",
                     "JSON badnets not empty"], f"out_open LVS reasons: {r.reasons}"


@pytest.mark.parametrize("kw, word", [
    (dict(sz=li.IntegratorSizing(c_w=0.5)), "c_w=0.5"),
    (dict(sz=li.IntegratorSizing(fb_units=0)), "fb_units=0"),
    (dict(sz=li.IntegratorSizing(dummies=2)), "dummies=2"),
])
def test_bad_input(tmp_path, kw, word):
    out = tmp_path / "li.gds"
    with pytest.raises(BelayError, match=re.escape(word)):
        lil.write_gds(out, **kw)
    assert list(tmp_path.iterdir()) == []
    ly = kdb.Layout()
    ly.dbu = tech.DBU
    with pytest.raises(BelayError, match=re.escape(word)):
        lil.draw_lossy_integrator(ly, **kw)
    assert ly.cells() == 0


def test_area_of_missing_gds(tmp_path):
    with pytest.raises(BelayError, match="nothere.gds"):
        area_um2(tmp_path / "nothere.gds", TOP)
