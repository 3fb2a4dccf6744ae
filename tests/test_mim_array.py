"""The MiM capacitor array (belay.layout.mim_cap.draw_mim_array) at every size of
tests/cases/primitive_sizes.yaml (key mim_cap): Magic drc(full) and the KLayout deck clean, strict LVS
against its Hdl21 schematic, and each group's capacitance by two routes: Magic's extraction
simulated in ngspice (AC at the typical corner) against a hand sum over the capm boxes read back
from the GDS with klayout.db, each box given to the group its own top-plate connectivity
reaches (klayout.db's LayoutToNetlist over capm, via3, met4, via4, met5). Also: the pattern is
centred, the LVS damages of the developers' guide, and bad input."""
import math
import random
import re
from pathlib import Path

import klayout.db as kdb
import pytest
from conftest import need_ngspice, new_layout, signoff

from belay.errors import BelayError
from belay.kit import kit
from belay.layout.common import write_gds
from belay.layout.primitives import load_sizes
from belay.layout.mim_cap import (BOTTOM, DEVICE, centred_row, draw_mim_array, mim_array_plan,
                                  mim_array_spice)
from belay.signoff.lvs import lvs, tolerance
from belay.signoff.magic import magic_extract
from belay.sim import ngspice
from belay.sim.corners import TYPICAL
from belay.spice import instances, subckt_pins

SIZES = load_sizes(Path(__file__).parent / "cases" / "primitive_sizes.yaml")["mim_cap"]
TOL = 0.01  # two routes to a group's capacitance, and its ratio to the request: 1 % (a factor of 2 is 100 %)
F = 1e6  # Hz, the AC measurement


def size_id(s: dict) -> str:
    return f"{s['w']:g}x{s['l']:g}_" + "".join(f"{g}{n}" for g, n in s["groups"].items())


# ---- the second route: the kit's capacitance law and the drawn capm boxes ----

def kit_mim_law() -> tuple:
    """(Ca [F/um2], dw [um]) of cap_mim_m3_1 at the typical corner, read from the kit's combined
    library: continuous/models_capacitors.spice gives C = sw_cap_mim_ca (w + dw)(l + dw) with
    dw = sw_cap_mim_dw * 1e6 (the test checks that form is still there), and
    continuous/parameters_cap_nom.spice, which `.lib tt` includes, gives the two numbers."""
    root = kit().spice_lib.parent
    lib = kit().spice_lib.read_text()
    tt = lib[lib.index(".lib tt"):lib.index(".endl", lib.index(".lib tt"))]
    assert "continuous/parameters_cap_nom.spice" in tt and "continuous/models_capacitors.spice" in tt
    model = (root / "continuous/models_capacitors.spice").read_text()
    sub = model[model.index(f".subckt  {DEVICE}"):model.index(f".ends {DEVICE}")]
    assert re.search(r"wc = \{w\+sw_cap_mim_dw\*1e6\}", sub) and re.search(r"lc = \{l\+sw_cap_mim_dw\*1e6\}", sub)
    assert re.search(r"carea = \{sw_cap_mim_ca\*wc\*lc\*", sub) and re.search(r"c = \{carea\}", sub)
    nom = (root / "continuous/parameters_cap_nom.spice").read_text()
    ca = float(re.search(r"\.param sw_cap_mim_ca = \{([\d.e+-]+)\+corner_factor\*0\.0\}", nom).group(1))
    dw = float(re.search(r"\.param sw_cap_mim_dw = \{([\d.e+-]+)\+corner_factor\*0\.0\}", nom).group(1)) * 1e6
    return ca, dw


def unit_hand(w: float, l: float, ca: float, dw: float) -> float:
    """One plate of w x l um [F]: area x Ca + perimeter x Cp + 4 corners, Cp = Ca dw / 2 (the
    kit's (w + dw)(l + dw) law written out)."""
    return ca * w * l + ca * dw / 2 * 2 * (w + l) + 4 * ca * (dw / 2) ** 2


def drawn_units(gds, top: str) -> dict:
    """{net name: [(w, l) um of each capm box on it]} of cell `top` in `gds`: a capm box belongs to
    the net its top plate reaches (capm - via3 inside capm - met4 - via4 - met5), named by the pin
    texts; via3 off capm joins met4 to met3 (a dummy tied to the bottom plate)."""
    ly = kdb.Layout()
    ly.read(str(gds))
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, ly.cell(top), []))
    lay = lambda n, d: l2n.make_layer(ly.layer(n, d), f"l{n}_{d}")
    capm, via3, met3, met4, via4, met5 = lay(89, 44), lay(70, 44), lay(70, 20), lay(71, 20), lay(71, 44), lay(72, 20)
    v3_top, v3_bot = via3 & capm, via3 - capm
    l2n.register(v3_top, "v3_top")
    l2n.register(v3_bot, "v3_bot")
    texts = [(m, l2n.make_text_layer(ly.layer(n, 16), f"t{n}")) for m, n in ((met3, 70), (met4, 71), (met5, 72))]
    for a, b in [(capm, v3_top), (v3_top, met4), (met3, v3_bot), (v3_bot, met4), (met4, via4), (via4, met5)] + texts:
        l2n.connect(a, b)
    for x in (capm, met3, met4, met5, v3_top, v3_bot, via4):
        l2n.connect(x)
    l2n.extract_netlist()
    out = {}
    for poly in capm.each():
        b = poly.bbox().to_dtype(ly.dbu)
        net = l2n.probe_net(capm, b.center())
        out.setdefault(net.name if net else None, []).append((b.width(), b.height()))
    return out


def simulated(ext, top: str, groups, run_dir) -> dict:
    """{group: F}: the extracted netlist `ext` with `bot` grounded and every group's port driven
    by 1 V AC at F; C = -Im(I) / (2 pi F) at the typical corner."""
    pins = subckt_pins(ext, top)
    deck = (ngspice.header(TYPICAL, "MiM array groups from the extracted netlist")
            + f".include {Path(ext).resolve()}\nXarr {' '.join(pins)} {top}\nVbot {BOTTOM} 0 0\n"
            + "".join(f"V_{g} {g} 0 0 ac 1\n" for g in groups)
            + ngspice.control(f"ac lin 1 {F:g} {F:g}\n" + "".join(
                f"let c_{g} = -imag(i(v_{g})) / (2 * pi * {F:g})\necho \"RESULT {g}=$&c_{g}\"\n" for g in groups)))
    out = ngspice.run(deck, run_dir, "groups")
    got = dict(re.findall(r"^RESULT (\w+)=(\S+)", out, re.M))
    assert set(got) == set(groups), out[-2000:]
    return {g: float(got[g]) for g in groups}


# ---- every size: DRC, LVS, capacitance ----

@pytest.mark.parametrize("size", SIZES, ids=size_id)
def test_size_signs_off_and_its_capacitance_agrees(tools, tmp_path, size):
    need_ngspice("the MiM array's capacitance")
    plan = mim_array_plan(**size)
    ly = new_layout()
    drawn = draw_mim_array(ly, "cap", **size)
    r = signoff(tmp_path, ly, "cap", mim_array_spice("cap", **size))
    assert r.pins_layout == r.pins_schematic == plan.ports
    ext = tmp_path / "extract" / "cap.spice"
    groups = dict(size["groups"])
    devs = instances(ext, DEVICE)
    assert len(devs) == sum(groups.values()) + plan.dummies
    assert all((d["w"], d["l"]) == (size["w"], size["l"]) and d["nets"][1] == BOTTOM for d in devs)
    assert sum(d["nets"][0] == BOTTOM for d in devs) == plan.dummies  # dummies shorted to the bottom plate
    sim = simulated(ext, "cap", groups, tmp_path / "ac")
    ca, dw = kit_mim_law()
    units = drawn_units(tmp_path / "cap.gds", "cap")
    assert set(units) == set(groups) | ({BOTTOM} if plan.dummies else set()), units.keys()
    assert len(units.get(BOTTOM, [])) == plan.dummies
    area = drawn.bbox().area()
    print(f"\n{size_id(size)}: {area:.1f} um2 ({drawn.bbox().width():.2f} x {drawn.bbox().height():.2f} um), "
          f"{plan.dummies} dummies")
    hand = {}
    for g, n in groups.items():
        assert len(units[g]) == n and all(u == pytest.approx((size["w"], size["l"])) for u in units[g]), (g, units[g])
        hand[g] = sum(unit_hand(w, l, ca, dw) for w, l in units[g])
        print(f"  {g}: {n} units, simulated {sim[g] * 1e15:.4f} fF, hand {hand[g] * 1e15:.4f} fF "
              f"(x{sim[g] / hand[g]:.6f}), ratio to the first {sim[g] / sim[next(iter(groups))]:.6f}")
    assert disagreements(sim, hand, groups) == []


def disagreements(sim: dict, hand: dict, groups: dict) -> list:
    """Each group whose simulated capacitance is off its hand sum, or whose ratio to the first
    group is off the requested unit ratio, by more than TOL."""
    first = next(iter(groups))
    bad = [f"{g}: simulated {sim[g]:.6g} F, hand {hand[g]:.6g} F" for g in groups
           if abs(sim[g] / hand[g] - 1) > TOL]
    bad += [f"{g}: ratio {sim[g] / sim[first]:.6g}, asked {n / groups[first]:.6g}" for g, n in groups.items()
            if abs(sim[g] / sim[first] / (n / groups[first]) - 1) > TOL]
    return bad


def test_the_comparison_catches_a_factor_of_two_and_a_wrong_ratio():
    ca, dw = kit_mim_law()
    assert (ca, dw) == (pytest.approx(2e-15), pytest.approx(0.15))
    assert unit_hand(23.0, 23.0, ca, dw) == pytest.approx(ca * 23.15 ** 2, rel=1e-12)
    groups = {"a": 1, "b": 2}
    hand = {"a": unit_hand(2, 2, ca, dw), "b": 2 * unit_hand(2, 2, ca, dw)}
    assert disagreements(dict(hand), hand, groups) == []
    assert len(disagreements(dict(hand, a=2 * hand["a"]), hand, groups)) == 2  # a doubled: its value and b's ratio
    assert len(disagreements({"a": hand["a"], "b": hand["a"]}, {"a": hand["a"], "b": hand["a"]}, groups)) == 1
    assert disagreements(dict(hand, b=hand["b"] * (1 + TOL / 2)), hand, groups) == []


def test_the_integrator_size_is_the_integrators_capacitor():
    from belay.cells.lossy_integrator import IntegratorSizing
    sz = IntegratorSizing()
    want = {"w": sz.c_w, "l": sz.c_l, "groups": {"a": sz.c_array[0] * sz.c_array[1]}}
    assert want in SIZES


def test_sizes_cover_the_limits_and_ratios():
    sides = [s[k] for s in SIZES for k in ("w", "l")]
    assert min(sides) == 1.0 and max(sides) == 30.0
    ratios = {tuple(n // math.gcd(*s["groups"].values()) for n in s["groups"].values()) for s in SIZES}
    assert {(1, 2), (2, 3, 1)} <= ratios
    assert any(n % 2 for s in SIZES for n in s["groups"].values())


def test_without_dummies_signs_off(tools, tmp_path):
    size = {"w": 3.0, "l": 2.0, "groups": {"a": 1, "b": 2, "c": 2}, "dummies": False}
    ly = new_layout()
    draw_mim_array(ly, "cap", **size)
    signoff(tmp_path, ly, "cap", mim_array_spice("cap", **size))
    devs = instances(tmp_path / "extract" / "cap.spice", DEVICE)
    assert sorted(d["nets"][0] for d in devs) == ["a", "b", "b", "c", "c"]


# ---- the pattern ----

def test_every_group_is_centred_and_mirrored():
    rnd = random.Random(7)
    for _ in range(300):
        k = rnd.randint(1, 3)
        groups = {f"g{i}": 2 * rnd.randint(1, 6) for i in range(k)}
        if rnd.random() < 0.5:
            groups["g0"] += 1
        row = centred_row(groups)
        assert row == row[::-1]
        assert {g: row.count(g) for g in groups} == groups
        for g in groups:
            assert sum(i for i, u in enumerate(row) if u == g) / groups[g] == pytest.approx((len(row) - 1) / 2)
    assert centred_row({"a": 1, "b": 2}) == ["b", "a", "b"]


# ---- LVS damages on one size ----

LVS_SIZE = {"w": 2.0, "l": 3.0, "groups": {"a": 3, "b": 6}}


def test_lvs_damages(tools, tmp_path):
    """One unit's W moved by 1.5 x the kit's Netgen tolerance fails, by 0.5 x passes; two ports
    swapped in the schematic's subckt line fail."""
    assert LVS_SIZE in SIZES  # its DRC is clean in test_size_signs_off_and_its_capacitance_agrees
    gds = write_gds(tmp_path / "cap.gds", draw_mim_array, "cap", **LVS_SIZE)
    sch = mim_array_spice("cap", **LVS_SIZE)
    (tmp_path / "sch.spice").write_text(sch)
    ext = magic_extract(gds, "cap", tmp_path / "extract", pins=mim_array_plan(**LVS_SIZE).ports)
    r = lvs(ext, "cap", tmp_path / "sch.spice", "cap", tmp_path / "lvs_clean")
    assert r.ok, r.summary()
    tol = tolerance(DEVICE, "w")
    unit = re.search(r"^(x\S+)\n\+ a bot \n\+ \S+\n\+ w='([^']*)'", sch, re.M)  # a unit of group a (3 units)
    for times, passes in ((1.5, False), (0.5, True)):
        w = float(unit.group(2)) * (1 + times * tol)
        damaged = sch[:unit.start(2)] + f"{w:.9g}" + sch[unit.end(2):]
        assert damaged.count(f"w='{w:.9g}'") == 1
        p = tmp_path / f"w_{times}.spice"
        p.write_text(damaged)
        r = lvs(ext, "cap", p, "cap", tmp_path / f"lvs_w_{times}")
        assert r.ok is passes, f"{unit.group(1)} W x(1 + {times} x {tol}): {r.summary()}"
        if not passes:
            assert "property errors" in r.reasons, r.reasons
    head = re.search(r"^\.SUBCKT cap\n\+ a b bot ", sch, re.M)
    assert head, sch[:300]
    p = tmp_path / "swapped.spice"
    p.write_text(sch[:head.start()] + ".SUBCKT cap\n+ b a bot " + sch[head.end():])
    r = lvs(ext, "cap", p, "cap", tmp_path / "lvs_swapped")
    assert not r.ok and any(x.startswith("pins differ") for x in r.reasons), r.summary()


# ---- bad input ----

BAD = [
    ({"w": 0.9}, "w=0.9"),
    ({"l": 30.5}, "l=30.5"),
    ({"w": 1.002}, "w=1.002"),
    ({"groups": {"a": 0, "b": 2}}, "'a' count 0"),
    ({"groups": {"a": 1.5}}, "'a' count 1.5"),
    ({"groups": {"a": True}}, "'a' count True"),
    ({"groups": {"a": "2"}}, "'a' count '2'"),
    ({"groups": {"2a": 2}}, "group name '2a'"),
    ({"groups": {"a b": 2}}, "group name 'a b'"),
    ({"groups": {"a": 2, "A": 2}}, "group name 'A' duplicates 'a'"),
    ({"groups": {"bot": 2}}, "group name 'bot' duplicates 'bot'"),
    ({"groups": {"a": 1, "b": 1}}, "a=1, b=1 are odd"),
    ({"groups": {"a": 2, "b": 3, "c": 1}}, "b=3, c=1 are odd"),
    ({"groups": {"a": 2, "b": 2, "c": 2, "d": 2}}, "4 groups"),
    ({"groups": {}}, "groups={}"),
    ({"dummies": 1}, "dummies=1"),
]


@pytest.mark.parametrize("change, what", BAD, ids=[b[1] for b in BAD])
def test_bad_input_names_the_value_and_writes_nothing(tmp_path, change, what):
    kw = dict({"w": 2.0, "l": 2.0, "groups": {"a": 1, "b": 2}}, **change)
    with pytest.raises(BelayError, match=re.escape(what)):
        write_gds(tmp_path / "bad.gds", draw_mim_array, "cap", **kw)
    assert list(tmp_path.iterdir()) == []
    with pytest.raises(BelayError, match=re.escape(what)):
        mim_array_spice("cap", **kw)
