"""Every primitive of the registry (belay/layout/primitives.py) at every size of
tests/cases/primitive_sizes.yaml: Magic drc(full) and the kit's KLayout deck clean, strict Netgen
LVS against the primitive's own Hdl21 schematic, and its bounding-box area, with second routes:
- MOS arrays: W, L and the fingers of each gate/drain pair read from the extraction against the
  size; the gate area from the GDS (poly over diff) against the extraction's sum of W x L;
- res_xhigh_po arrays: each resistor's ohms from the shapes read back from the GDS (marker lengths
  and widths, the strips' connections through li) and the kit model's sheet and head resistance,
  against ngspice operating points of the Hdl21 schematic and of the extraction;
- the area: at least the drawn device area (gates, resistor bodies, ring tap), and within a stated
  factor of the box its devices and their ring or wiring span (each primitive's SECOND_ROUTES entry).
Then the two LVS damages on one size of each primitive, bad sizes and a bad sizes file."""
import collections
import re
from pathlib import Path

import klayout.db as kdb
import numpy as np
import pytest
from conftest import _need_tools, new_layout, ring_top, signoff
from test_lvs_damage import device_group, damage_size, swap_ports

from belay.errors import BelayError
from belay.layout import tech
from belay.layout.common import write_gds
from belay.layout.guard_ring import RING_W
from belay.layout.mosfet import DEVICE
from belay.layout.primitives import PRIMITIVES, load_sizes
from belay.signoff import area_um2
from belay.signoff.lvs import lvs, tolerance
from belay.signoff.magic import magic_extract
from belay.sim.corners import Corner
from belay.sim.ngspice import control, header, run
from belay.spice import instances, subckt_pins

CASES = Path(__file__).parent / "cases" / "primitive_sizes.yaml"
SIZES = load_sizes(CASES)
# the MiM array and the pnp array are signed off at every size of this file in their own test files,
# with their own second routes (the capacitance; the emitters and the guard-ring check)
OWN_FILE = {"mim_cap": "tests/test_mim_array.py", "pnp_array": "tests/test_pnp_array.py"}
PARAMS = [pytest.param(p, i, id=f"{p}{i}") for p in SIZES if p not in OWN_FILE for i in range(len(SIZES[p]))]

# res_xhigh_po as ngspice runs it here: kit().spice_lib is libs.tech/combined/sky130.lib.spice, and its
# libs.tech/combined/continuous/models_resistors.spice (subckt sky130_fd_pr__res_xhigh_po) gives a strip
# a body rbody0 = rs leff / (weff - 0.0672 max(0.69 - w, 0)) with leff = l - 0.0592, weff = w - 0.056 +
# 2 sw_polycd, and a head rhead0 = 188.2 / (weff - 0.0672 max(0.69 - w, 0) + 1.41) at each end (rend1,
# rend2); rs = sw_sky130_fd_pr__res_xhigh_po_rs = 2000 (continuous/parameters_res_nom.spice) and
# sw_polycd = 0 at tt (continuous/parameters_fet_tt.spice); both .models have tnom = 25. The older model
# under libs.tech/ngspice (sky130_fd_pr__model__linear.model.spice -> sky130_fd_pr__res_xhigh_po__base:
# rsheet = 2000 over the drawn w and one rcon) is not the one simulated, and gives about a fifth less.
MODEL_TEXT = {"continuous/models_resistors.spice": ["leff = {l-0.0592}", "weff = {w-0.056+2*sw_polycd}",
                                                    "rhead0 = {188.2/(weff-0.0672*max(0.69-w,0)+1.41)}",
                                                    "rbody0 = {sw_sky130_fd_pr__res_xhigh_po_rs*leff/(weff-0.0672*max(0.69-w,0))}",
                                                    "rend1 r0 t1 reshead r = {rhead}", "rend2 t2 r1 reshead r = {rhead}",
                                                    "tnom = 25"],
              "continuous/parameters_res_nom.spice": ["sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+corner_factor*0.0}"],
              "continuous/parameters_fet_tt.spice": ["sw_polycd = {0.0+corner_factor*0.0}"]}
R_TOL = 0.02  # the hand figure is the model's own equation at low voltage: 2 % catches a strip lost or added
I_TEST = 100e-9  # A into each resistor: at most 0.15 V a strip, where the model's voltage terms stay below 0.1 %
AREA_FACTOR = 1.8  # bbox / the devices' outer box at most (implant and nwell enclosures): with outer <= bbox, a factor of 2 shows


def strip_ohms(l: float, w: float) -> float:
    """Ohms of one res_xhigh_po strip of body (marker) length l and width w (um): tt, 25 C, low voltage."""
    narrow = w - 0.056 - 0.0672 * max(0.69 - w, 0)
    return 2000.0 * (l - 0.0592) / narrow + 2 * 188.2 / (narrow + 1.41)


def _region(ly, cell, ld) -> kdb.Region:
    return kdb.Region(cell.begin_shapes_rec(tech.layer(ly, ld))).merged()


def _read(gds, cell: str):
    ly = kdb.Layout()
    ly.read(str(gds))
    return ly, ly.cell(cell)


def _texts(ly, cell, ld) -> dict:
    """{text: position (dbu)} of the texts on layer ld of cell and below."""
    out, it = {}, cell.begin_shapes_rec(tech.layer(ly, ld))
    while not it.at_end():
        if it.shape().is_text():
            out[it.shape().text.string] = it.trans() * it.shape().text.trans.disp.to_p()
        it.next()
    return out


def drawn_resistors(gds, cell: str) -> tuple:
    """From the GDS shapes of `cell`: the strips as (li node, li node, body length, width) (um; the
    body is the marker 66/13, each head's node the li shape over its licons) and {li port text: node}."""
    ly, c = _read(gds, cell)
    li = list(_region(ly, c, tech.LI).each())
    licon, poly = _region(ly, c, tech.LICON), _region(ly, c, tech.POLY)

    def node(r: kdb.Region) -> int:
        hits = [k for k, p in enumerate(li) if not (kdb.Region(p) & r).is_empty()]
        assert len(hits) == 1, f"a resistor head in {cell} touches {len(hits)} li shapes"
        return hits[0]

    strips = []
    for m in _region(ly, c, tech.POLY_RES_MARK).each():
        b = m.bbox()
        along_y = b.height() >= b.width()
        cuts = licon & poly.interacting(kdb.Region(m))
        mid = b.center().y if along_y else b.center().x
        at = lambda q: q.bbox().center().y if along_y else q.bbox().center().x
        ends = [kdb.Region([q for q in cuts.each() if (at(q) > mid) == up]) for up in (False, True)]
        length, width = (b.height(), b.width()) if along_y else (b.width(), b.height())
        strips.append((node(ends[0]), node(ends[1]), length * ly.dbu, width * ly.dbu))
    ports = {name: next(k for k, p in enumerate(li) if p.inside(pt)) for name, pt in _texts(ly, c, tech.LI_PIN).items()}
    return strips, ports


def network_ohms(strips: list, a: int, b: int) -> float:
    """Ohms between li nodes a and b of the strips (strip_ohms each), by nodal analysis."""
    edges = [(n1, n2, 1 / strip_ohms(l, w)) for n1, n2, l, w in strips if n1 != n2]
    comp, todo = {a}, [a]
    while todo:
        n = todo.pop()
        for n1, n2, _g in edges:
            for x, y in ((n1, n2), (n2, n1)):
                if x == n and y not in comp:
                    comp.add(y)
                    todo.append(y)
    assert b in comp, f"li nodes {a} and {b} are not joined by any strip"
    free = sorted(comp - {b})
    idx = {n: i for i, n in enumerate(free)}
    g = np.zeros((len(free), len(free)))
    for n1, n2, gg in edges:
        for x, y in ((n1, n2), (n2, n1)):
            if x in idx:
                g[idx[x], idx[x]] += gg
                if y in idx:
                    g[idx[x], idx[y]] -= gg
    i = np.zeros(len(free))
    i[idx[a]] = 1.0
    return float(np.linalg.solve(g, i)[idx[a]])


def simulated_ohms(run_dir: Path, top: str, sch: Path, ext: Path, pairs: list) -> dict:
    """{'sch'|'ext': {r0 port: ohms}}: ngspice operating point (tt, 25 C) of the schematic and of the
    extraction side by side, I_TEST into each pair's first port, its second port and every other pin at 0 V."""
    pins = subckt_pins(sch, top)
    ext_text = re.sub(rf"^\.subckt {top}\b", f".subckt {top}_ext", ext.read_text(), flags=re.M | re.I)
    lines, echo = [header(Corner("tt", 25, 1.8), f"{top}: resistance"), sch.read_text(), ext_text], []
    driven = {p for pr in pairs for p in pr}
    for v, sub in (("sch", top), ("ext", f"{top}_ext")):
        lines.append(f"X{v} " + " ".join(f"{v}_{p}" for p in pins) + f" {sub}")
        for k, (a, b) in enumerate(pairs):
            lines += [f"I{v}{k} 0 {v}_{a} {I_TEST}", f"V{v}{k} {v}_{b} 0 0"]
            echo.append(f'echo "RESULT {v} {a} $&v({v}_{a})"')
        lines += [f"V{v}_{p} {v}_{p} 0 0" for p in pins if p not in driven]
    out = run("\n".join(lines) + "\n" + control("op\n" + "\n".join(echo)), run_dir, "resistance")
    res = {"sch": {}, "ext": {}}
    for v, a, volts in re.findall(r"^RESULT (\w+) (\w+) (\S+)", out, re.M):
        res[v][a] = float(volts) / I_TEST
    assert all(len(r) == len(pairs) for r in res.values()), f"missing RESULT lines in {run_dir}"
    return res


def check_resistance(tmp_path, cell: str, top: str, gds: Path) -> list:
    """The resistor array's ohms three ways; lines to print."""
    strips, ports = drawn_resistors(gds, cell)
    pairs = [(p, "r1" + p[2:]) for p in sorted(ports) if p.startswith("r0")]
    assert pairs and all(b in ports for _a, b in pairs), f"{cell}: li ports {sorted(ports)}"
    hand = {a: network_ohms(strips, ports[a], ports[b]) for a, b in pairs}
    sim = simulated_ohms(tmp_path / "sim", top, tmp_path / f"{top}_sch.spice", tmp_path / "extract" / f"{top}.spice", pairs)
    lines = []
    for a, _b in pairs:
        for view in ("sch", "ext"):
            assert sim[view][a] == pytest.approx(hand[a], rel=R_TOL), (cell, a, view, sim[view][a], hand[a])
        lines.append(f"R {cell} {a}: GDS + model {hand[a]:.6g} ohm, schematic {sim['sch'][a]:.6g}, "
                     f"extraction {sim['ext'][a]:.6g} ({sim['sch'][a] / hand[a] - 1:+.2%}, {sim['ext'][a] / hand[a] - 1:+.2%})")
    return lines


def expected_fingers(prim: str, size: dict) -> collections.Counter:
    """{(gate, {drain, source}): fingers} the size asks for; ('b', None): the dummy fingers
    (gate on the body): a mirror's two rows and a pair's one row end in one dummy each."""
    want = collections.Counter()
    if prim == "current_mirror":
        for n, c in size["counts"].items():
            want["g", frozenset(("g" if n == size.get("diode") else n, "s"))] += c
        rows = 2
    else:
        sa, sb = ("sa", "sb") if size.get("separate_sources") else ("s", "s")
        want["ga", frozenset(("da", sa))] = want["gb", frozenset(("db", sb))] = size["units"]
        rows = 1
    if size.get("dummies", True):
        want["b", None] = 2 * rows
    return want


def _area(ly, c, *lds) -> float:
    """um2 of the merged shapes of cell c on layers lds."""
    return sum(_region(ly, c, ld).area() for ld in lds) * ly.dbu ** 2


def _outer(ly, c, *lds) -> float:
    """um2 of the box the shapes of cell c on layers lds span."""
    b = kdb.Box()
    for ld in lds:
        b += _region(ly, c, ld).bbox()
    return b.width() * b.height() * ly.dbu ** 2


def mos_route(prim, size, cell, top, tmp_path, r) -> tuple:
    """W, L and fingers of the extraction against the size; the GDS gate area (poly over diff)
    against the extraction's sum of W x L. Returns (gate area, box of the tap ring (um2), lines)."""
    gds, ext = tmp_path / f"{top}.gds", tmp_path / "extract" / f"{top}.spice"
    devs = instances(ext, DEVICE[size.get("kind", "n")])
    assert devs and all(d["w"] == pytest.approx(size["w"], abs=1e-6) and d["l"] == pytest.approx(size["l"], abs=1e-6)
                        for d in devs), [(d["w"], d["l"]) for d in devs]
    got = collections.Counter()
    for d in devs:
        dr, g, s, _b = d["nets"]
        got[(g, None) if g == "b" else (g, frozenset((dr, s)))] += 1
    assert got == expected_fingers(prim, size), (got, expected_fingers(prim, size))
    ly, c = _read(gds, cell)
    gate = (_region(ly, c, tech.POLY) & _region(ly, c, tech.DIFF)).area() * ly.dbu ** 2
    assert gate == pytest.approx(sum(d["w"] * d["l"] for d in devs), rel=1e-6)
    fingers = ", ".join(f"{k[0]}:{'/'.join(sorted(k[1])) if k[1] else 'dummy'} x{v}" for k, v in got.items())
    return gate, _outer(ly, c, tech.TAP), [f"extracted {cell}: {len(devs)} fingers W={size['w']} L={size['l']} "
                                           f"({fingers}), gate area {gate:.4g} um2 (GDS) as the extraction's sum"]


def resistor_route(prim, size, cell, top, tmp_path, r) -> tuple:
    """Each resistor's ohms three ways (check_resistance). Returns (marker area, box of the strips
    and their li (um2), lines)."""
    gds = tmp_path / f"{top}.gds"
    lines = check_resistance(tmp_path, cell, top, gds)
    ly, c = _read(gds, cell)
    return _area(ly, c, tech.POLY_RES_MARK), _outer(ly, c, tech.POLY, tech.LI), lines


def ring_route(prim, size, cell, top, tmp_path, r) -> tuple:
    """No device, port b. Returns (tap area, the tap's outer edge from the size by hand (um2), lines)."""
    assert r.devices == (0, 0) and r.pins_layout == ["b"]
    ly, c = _read(tmp_path / f"{top}.gds", cell)
    x0, y0, x1, y1 = size["inner_box"]
    return _area(ly, c, tech.TAP), (x1 - x0 + 2 * RING_W) * (y1 - y0 + 2 * RING_W), []


SECOND_ROUTES = {"current_mirror": mos_route, "diff_pair": mos_route, "poly_resistor": resistor_route,
                 "guard_ring": ring_route}


@pytest.mark.parametrize("prim, i", PARAMS)
def test_primitive_signs_off_at_every_size(tools, tmp_path, prim, i, record_property):
    if prim not in SECOND_ROUTES:
        pytest.fail(f"{prim}: no second route to its figures in SECOND_ROUTES")
    size, p = SIZES[prim][i], PRIMITIVES[prim]
    cell = f"{prim}{i}"
    ly = new_layout()
    d = p.draw(ly, cell, **size)
    top = cell
    if p.substrate:  # no substrate tap of its own: a p tap ring joined to its substrate port
        top = f"{cell}_top"
        ring_top(ly, d, top, sub=p.substrate)
    r = signoff(tmp_path, ly, top, p.schematic(top, **size))
    area = area_um2(tmp_path / f"{top}.gds", cell)
    device, outer, lines = SECOND_ROUTES[prim](prim, size, cell, top, tmp_path, r)
    assert device <= area, f"{cell}: bbox {area} um2 below the drawn device area {device} um2"
    assert outer <= area <= AREA_FACTOR * outer, f"{cell}: bbox {area} um2 against the devices' outer box {outer} um2"
    lines.insert(0, f"{cell} {size}: Magic 0, KLayout 0, {r.summary()}")
    lines.append(f"area {cell}: {area:.2f} um2 = {area / device:.3g} x the device area {device:.4g} um2, "
                 f"{area / outer:.3f} x the devices' outer box {outer:.2f} um2")
    record_property("area_um2", area)
    print("\n".join(lines))


# The LVS damages: (size index, device kind of tests/test_lvs_damage.py, properties). The resistor's
# size has one strip per resistor: Netgen adds the L of strips in series, so a damage to one strip of
# n in series shows as 1/n of it (as W on one of n parallel fingers). The guard ring has one port and
# no device: neither damage applies.
DAMAGED = {"current_mirror": (3, "mos", ("w", "l")), "diff_pair": (2, "mos", ("w", "l")), "poly_resistor": (2, "res", ("l",))}


@pytest.fixture(scope="module", params=list(DAMAGED))
def extracted(request, tmp_path_factory):
    """(primitive, top cell, extracted netlist, schematic text, run folder) of the damaged size."""
    _need_tools()
    prim = request.param
    p, size = PRIMITIVES[prim], SIZES[prim][DAMAGED[prim][0]]
    d = tmp_path_factory.mktemp(prim)
    ly = new_layout()
    drawn = p.draw(ly, prim, **size)
    top = f"{prim}_top" if p.substrate else prim
    if p.substrate:
        ring_top(ly, drawn, top, sub=p.substrate)
    ly.write(str(d / "layout.gds"))
    sch = d / "schematic.spice"
    sch.write_text(p.schematic(top, **size))
    ext = magic_extract(d / "layout.gds", top, d / "extract", pins=subckt_pins(sch, top))
    return prim, top, ext, sch.read_text(), d


def _lvs(top, ext, text, d, tag):
    path = d / f"{tag}.spice"
    path.write_text(text)
    return lvs(ext, top, path, top, d / f"lvs_{tag}")


def test_the_undamaged_size_passes(extracted):
    prim, top, ext, text, d = extracted
    r = _lvs(top, ext, text, d, "clean")
    assert r.ok, r.summary()


@pytest.mark.parametrize("times, passes", [(1.5, False), (0.5, True)])
def test_a_size_past_the_tolerance_fails_and_within_it_passes(extracted, times, passes):
    prim, top, ext, text, d = extracted
    _i, kind, props = DAMAGED[prim]
    for prop in props:
        _sub, _, group = device_group(text, kind)
        tol = tolerance(group[0][3], prop)  # read from the kit's netgen setup
        damaged, _ = damage_size(text, kind, prop, 1 + times * tol)
        assert damaged != text
        r = _lvs(top, ext, damaged, d, f"{prop}_{times}")
        assert r.ok is passes, f"{prim}: {group[0][3]} {prop} x(1 + {times} x {tol}) in {[g[1] for g in group]}: {r.summary()}"
        if not passes:  # Netgen may also swap symmetric pins (A/B sides, equal units) by the damaged value
            assert {"property errors", "JSON properties not empty"} & set(r.reasons), r.reasons


def test_two_ports_swapped_fail(extracted):
    prim, top, ext, text, d = extracted
    r = _lvs(top, ext, swap_ports(text, top), d, "swapped")
    assert not r.ok and any(x.startswith("pins differ") for x in r.reasons), r.summary()
    assert sorted(r.pins_layout) == sorted(r.pins_schematic)


# Bad sizes: (primitive, size, the words the error names). Below a rule, an odd pattern where the
# pair needs A and B equally often, a ratio that is not a positive integer. A mirror takes any count
# per net, a resistor any strip count, and a ring has no count or ratio.
BAD = [
    ("current_mirror", dict(kind="n", w=0.41, l=0.15, counts={"d0": 1, "d1": 3}, diode="d0"), "w=0.41"),
    ("current_mirror", dict(kind="n", w=1, l=0.5, counts={"d0": 1, "d1": 2.5}, diode="d0"), "counts['d1']=2.5"),
    ("current_mirror", dict(kind="n", w=1, l=0.5, counts={"d0": 1, "d1": -3}, diode="d0"), "counts['d1']=-3"),
    ("current_mirror", dict(kind="n", w=1, l=0.5, counts={"d0": 1, "d1": "1:3"}, diode="d0"), "counts['d1']='1:3'"),
    ("diff_pair", dict(kind="n", w=1, l=0.14, units=2), "l=0.14"),
    ("diff_pair", dict(kind="n", w=1, l=0.5, units=3, pattern="ABA"), "pattern='ABA'"),
    ("diff_pair", dict(kind="n", w=1, l=0.5, units=2.5), "units=2.5"),
    ("diff_pair", dict(kind="n", w=1, l=0.5, units=0), "units=0"),
    ("poly_resistor", dict(l=0.505), "l=0.505"),
    ("poly_resistor", dict(l=10, space=0.2), "space=0.2"),
    ("poly_resistor", dict(l=10, n_series=1.5), "n_series=1.5"),
    ("poly_resistor", dict(l=10, n_units=0), "n_units=0"),
    ("guard_ring", dict(inner_box=[0, 0, 0.6, 1], kind="p"), "inner_box width=0.6"),
    ("guard_ring", dict(inner_box=[0, 0, 1.0025, 1], kind="n"), "1.0025"),
]


@pytest.mark.parametrize("prim, size, words", BAD, ids=[f"{b[0]}-{b[2]}" for b in BAD])
def test_a_bad_size_names_its_value_and_writes_nothing(tmp_path, prim, size, words):
    p = PRIMITIVES[prim]
    with pytest.raises(BelayError, match=re.escape(words)):
        write_gds(tmp_path / "bad.gds", p.draw, "bad", **size)
    assert list(tmp_path.iterdir()) == [], f"output left on bad input: {list(tmp_path.iterdir())}"
    with pytest.raises(BelayError, match=re.escape(words)):
        p.schematic("bad", **size)


@pytest.mark.parametrize("text, words", [
    ("current_mirror:\n  - {w: 1}\nmosfet_array:\n  - {w: 1}\n", "unknown primitive 'mosfet_array'"),
    ("diff_pair:\n  - {w: 1, fingers: 4}\n", "diff_pair[0]: unknown keyword 'fingers'"),
    ("guard_ring:\n  - [0, 0, 1, 1]\n", "guard_ring[0]: [0, 0, 1, 1] is not a mapping"),
    ("poly_resistor: {l: 5}\n", "poly_resistor: {'l': 5} is not a non-empty list"),
    ("poly_resistor: []\n", "poly_resistor: [] is not a non-empty list"),
    ("- current_mirror\n", "not a mapping of primitive names"),
    ("current_mirror: [\n", "unreadable"),
])
def test_a_bad_sizes_file_is_refused_naming_the_entry(tmp_path, text, words):
    path = tmp_path / "sizes.yaml"
    path.write_text(text)
    with pytest.raises(BelayError, match=re.escape(words)):
        load_sizes(path)


def test_the_sizes_file_names_five_sizes_of_each_primitive_it_holds():
    assert set(SIZES) == set(PRIMITIVES)
    for prim, test in OWN_FILE.items():  # the sizes its own file signs off are this file's
        assert f'load_sizes(Path(__file__).parent / "cases" / "primitive_sizes.yaml")["{prim}"]' in (
            Path(__file__).parents[1] / test).read_text(), test
    assert all(len(v) == 5 for v in SIZES.values()), {k: len(v) for k, v in SIZES.items()}


def test_the_hand_resistance_reads_the_kit_model_ngspice_runs():
    """The constants of strip_ohms stand in the kit's files as written; a 10 um strip comes within
    0.5 % of the kit's own figure for it (libs.tech/combined/test/baseline_results.txt, 7.354506e+04 ohm,
    from resval_test.spice.in at 1.8 V and 27 C, where the model's voltage and temperature terms move it)."""
    import os
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    for name, needles in MODEL_TEXT.items():
        text = (root / name).read_text()
        for n in needles:
            assert n in text, f"{root / name} no longer says {n!r}"
    assert strip_ohms(10, 0.35) == pytest.approx(7.354506e4, rel=5e-3)


def test_the_network_of_strips_adds_series_and_parallel():
    r = strip_ohms(5, 0.35)
    assert network_ohms([(0, 1, 5, 0.35), (1, 2, 5, 0.35)], 0, 2) == pytest.approx(2 * r)
    assert network_ohms([(0, 1, 5, 0.35), (0, 1, 5, 0.35)], 0, 1) == pytest.approx(r / 2)
    assert network_ohms([(0, 1, 5, 0.35), (3, 3, 5, 0.35), (4, 5, 5, 0.35)], 0, 1) == pytest.approx(r)
