"""Drain/source junctions of the integrator's schematic are those its layout draws.

Per net and device type (nfet/pfet), the total junction area (ad + as, um2) and perimeter
(pd + ps, um) summed over the schematic (hierarchy flattened, instance multiplier m applied)
must equal the sum over Magic's extraction of the layout. Tolerance 0.1 %: both sides count the
same drawn 0.29 um strips and print 6 significant digits (about 1e-5 relative), while the
smallest real error, half a strip (0.29 x 16 / 2 = 2.32 um2) missing on the largest net (VDD
pfet, 371 um2), is 0.6 %.

Magic's ext2spice writes, on a device whose drain and source are one net (a dummy), the net's
whole diffusion total on `as`/`ps` of the first such device it meets (0 on the others), on top
of every device's own share on its other terminals; belay.signoff.magic.undo_node_totals mends
that (tested here on its own), so plain sums over both netlists must agree.
"""
import collections
import re

import pytest

from belay.cells import lossy_integrator as li
from belay.cells import lossy_integrator_layout as lil
from belay.cells.ota import OtaUnit, ota
from belay.errors import BelayError
from belay.signoff.magic import magic_extract, undo_node_totals

TOL = 1e-3
STRIP = 0.29
_SI = {"": 1.0, "k": 1e3, "m": 1e-3, "u": 1e-6}


def _num(v: str) -> float:
    m = re.fullmatch(r"'?([-+\d.eE]+)([kmu]?)'?", v, re.I)
    return float(m.group(1)) * _SI[m.group(2).lower()]


def _parse(path) -> dict:
    """{subckt: (pins, [(instance, nets, model, {param: value})])} (continuations joined)."""
    text = re.sub(r"\n\+", " ", path.read_text())
    subs, cur = {}, None
    for line in text.splitlines():
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt":
            cur = subs[t[1]] = ([x for x in t[2:] if "=" not in x], [])
        elif t[0].lower() == ".ends":
            cur = None
        elif cur is not None and t[0][0] in "xX":
            k = next((i for i, x in enumerate(t) if "=" in x), len(t))
            cur[1].append((t[0], t[1:k - 1], t[k - 1], dict(x.lower().split("=", 1) for x in t[k:])))
    return subs


def _mosfets(path, top=li.CELL) -> list:
    """Flat MOSFETs of `top`: (d, g, s, kind, params, multiplier); subckt nets named inst.net."""
    subs, out = _parse(path), []

    def walk(cell, nets, prefix, mult):
        pins, insts = subs[cell]
        env = dict(zip(pins, nets))
        for inst, n, model, p in insts:
            n = [env.get(x, prefix + x) for x in n]
            m = mult * _num(p.get("m", "1"))
            if model in subs:
                walk(model, n, f"{prefix}{inst[1:]}.", m)
            elif "fet_01v8" in model:
                out.append((n[0], n[1], n[2], model.split("__")[1][:4], p, m))

    walk(top, subs[top][0], "", 1.0)
    return out


def _labels(devs) -> dict:
    """A name for each net both netlists agree on: a pin keeps its name, an inner net is named
    by the pins that gate the transistors whose drain or source is on it (in.s1: VINP IBIAS)."""
    gates = collections.defaultdict(set)
    for d, g, s, *_ in devs:
        for n in (d, s):
            gates[n].update({g} & set(li.PINS))
    labels = {n: n if n in li.PINS else " ".join(sorted(gs)) for n, gs in gates.items()}
    assert len(set(labels.values())) == len(labels), labels
    return labels


def junction_totals(path) -> tuple:
    """{(net label, 'nfet'|'pfet'): [area um2, perimeter um]} over the MOSFETs of `path`,
    and {net label: the net's name in `path`}."""
    devs = _mosfets(path)
    labels = _labels(devs)
    tot = collections.defaultdict(lambda: [0.0, 0.0])
    for d, g, s, kind, p, m in devs:
        for n, a, per in ((d, "ad", "pd"), (s, "as", "ps")):
            t = tot[(labels[n], kind)]
            t[0] += m * _num(p[a])
            t[1] += m * _num(p[per])
    return dict(tot), {v: k for k, v in labels.items()}


@pytest.mark.parametrize("dummies", [1, 0])
def test_schematic_junctions_match_layout(tools, tmp_path, dummies):
    sz = li.IntegratorSizing(dummies=dummies)
    sch, name = junction_totals(li.write_netlist(tmp_path / "sch.spice", sz))
    pex = magic_extract(lil.write_gds(tmp_path / "li.gds", sz), li.CELL, tmp_path / "pex", parasitics=True)
    ext, ext_name = junction_totals(pex)
    assert sorted(sch) == sorted(ext)
    assert len(sch) == 13  # 6 inner nets (d1 with both types) + OUT (n, p), VDD, VSS, IBIAS
    table = [f"{name[k[0]]:>6} {ext_name[k[0]]:>13} {k[1]}  area {sch[k][0]:7.2f} {ext[k][0]:7.2f} um2"
             f"  perimeter {sch[k][1]:8.2f} {ext[k][1]:8.2f} um" for k in sorted(sch, key=lambda k: name[k[0]])]
    print("\n".join(table))
    for k in sch:
        for i in (0, 1):
            assert sch[k][i] == pytest.approx(ext[k][i], rel=TOL), table
    # OUT by hand: 17 pair drains (w=8) of their own; 2 x (10 + 7) load drain strips (w=16), each
    # shared by two fingers of OUT
    assert sch[("OUT", "nfet")] == pytest.approx([17 * STRIP * 8, 17 * 2 * (STRIP + 8)])
    assert sch[("OUT", "pfet")] == pytest.approx([34 * STRIP * 16, 34 * 2 * (STRIP + 16)])


def test_bare_netlist_has_no_junctions(tmp_path):
    full = li.write_netlist(tmp_path / "j.spice").read_text()
    bare = li.write_netlist(tmp_path / "b.spice", junctions=False).read_text()
    assert not re.search(r"\s(ad|as|pd|ps)=", bare, re.I)
    n_mos = len(re.findall(r"sky130_fd_pr__[np]fet_01v8", full))
    assert len(re.findall(r" ad='[\d.]+' As='[\d.]+' pd='[\d.]+' ps='[\d.]+' ", full)) == n_mos
    assert re.sub(r" (ad|As|pd|ps)='[\d.]+'", "", full) == bare
    assert not re.search(r"nrd|nrs|w/nf", full)  # none of Hdl21's default expressions


def test_bad_junction_input(tmp_path):
    with pytest.raises(BelayError, match="junctions='yes'"):
        li.write_netlist(tmp_path / "s.spice", junctions="yes")
    assert not list(tmp_path.iterdir())
    with pytest.raises(BelayError, match="m9"):
        ota(2, OtaUnit(), 0, {"m9": [1, 1, 1, 1]})


NODE_TOTAL = """.subckt c A B VSS
X0 A g VSS VSS sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=2
X1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.145 as=6.96 ps=48.87 w=16 l=2
X2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.145 as=0 ps=0 w=16 l=2
X3 B VSS VSS VDD sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.29 as=9.99 ps=1.5k w=16 l=2
.ends c"""


def test_magic_node_total_is_undone():
    """VSS nfet: the node total 6.96 um2 sits on X1's as; the other shares on VSS are X0's as 2.32,
    X1's and X2's ad 1.16 each: X1's own share is 2.32 (perimeter 48.87 - 32.58 = 16.29). The pfet
    on VSS (another device type) is left alone."""
    out = undo_node_totals(NODE_TOTAL)
    x1 = next(l for l in out.splitlines() if l.startswith("X1 "))
    assert "as=2.32 " in x1 and "ps=16.29 " in x1, x1
    assert out.replace(x1, "") == NODE_TOTAL.replace(NODE_TOTAL.splitlines()[2], "")
    bad = NODE_TOTAL.replace("as=6.96 ps=48.87", "as=3.0 ps=20")
    with pytest.raises(BelayError, match="X1 on VSS"):
        undo_node_totals(bad)
