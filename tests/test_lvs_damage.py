"""LVS alone catches the two damages no named fault covers, on every laid-out block (belay/blocks.py):
on a copy of the block's schematic netlist, (a) one device's W or L moved by 1.5 times the
tolerance the kit's Netgen setup gives it must fail, and by 0.5 times must pass (a MOSFET's W and
L, a resistor's L, a MiM's W; a "device" is its parallel group as Netgen merges it: every instance
of one subckt with the same model, terminals and sizes); (b) two ports exchanged in the top
subckt line must fail. The layout is the clean one (its DRC is clean in the flow and in
tests/test_lossy_integrator_layout.py), so only LVS sees these damages; the spec check, which
needs a bench run of the damaged netlist, is not run on them."""
import re

import pytest

from belay import blocks as bl
from belay.signoff.lvs import lvs, tolerance
from belay.signoff.magic import magic_extract

LAID_OUT = [n for n in bl.BLOCKS if bl.blocks([n])[0].layout is not None]
KINDS = {"mos": r"__[np]fet_01v8$", "res": r"__res_xhigh_po", "mim": r"__cap_mim_m3_1$"}
CASES = [("mos", "w"), ("mos", "l"), ("res", "l"), ("mim", "w")]


def _subckts(text: str) -> dict:
    """{name: (start, end) of the body} of every .SUBCKT in a netlist."""
    out = {}
    for m in re.finditer(r"^\.SUBCKT (\S+)", text, re.M | re.I):
        end = text.upper().index(".ENDS", m.end())
        out[m.group(1)] = (m.end(), end)
    return out


def _instances(body: str) -> list:
    """(text, name, terminals, model, params) of each instance: an x-line and its + lines."""
    out = []
    for m in re.finditer(r"^(x\S+)\n((?:\+.*\n)+)", body, re.M | re.I):
        plus = [x[1:].split() for x in m.group(2).splitlines()]
        params = dict(re.findall(r"(\w+)='([^']*)'", m.group(2)))
        out.append((m.group(0), m.group(1), tuple(plus[0]), plus[1][0] if len(plus) > 1 else "", params))
    return out


def device_group(text: str, kind: str) -> tuple:
    """(subckt, body span, [instances]) of the first device of `kind` and its parallel group."""
    for sub, (a, b) in _subckts(text).items():
        insts = [i for i in _instances(text[a:b]) if re.search(KINDS[kind], i[3])]
        if insts:
            key = lambda i: (i[2], i[3], i[4].get("w"), i[4].get("l"))
            return sub, (a, b), [i for i in insts if key(i) == key(insts[0])]
    raise AssertionError(f"no {kind} device in the netlist")


def damage_size(text: str, kind: str, prop: str, factor: float) -> tuple:
    """The netlist with `prop` of one device of `kind` (its whole parallel group) times `factor`,
    and what was changed ((subckt, [instance names], model))."""
    sub, (a, b), group = device_group(text, kind)
    body = text[a:b]
    for blk, name, *_ in group:
        new = re.sub(rf"\b{prop}='([^']*)'", lambda m: f"{prop}='{float(m.group(1)) * factor:.9g}'", blk, count=1)
        assert new != blk, f"{name} has no {prop}, or the factor {factor} changes nothing"
        body = body.replace(blk, new, 1)
    return text[:a] + body + text[b:], (sub, [g[1] for g in group], group[0][3])


def swap_ports(text: str, cell: str) -> str:
    """The top subckt line with its first two ports exchanged."""
    m = re.search(rf"^\.SUBCKT {cell}[ \t]*\n\+([^\n]*)", text, re.M | re.I)
    pins = m.group(1).split()
    pins[0], pins[1] = pins[1], pins[0]
    return text[:m.start(1)] + " " + " ".join(pins) + " " + text[m.end(1):]


@pytest.fixture(scope="module", params=LAID_OUT)
def extracted(request, tmp_path_factory):
    from conftest import _need_tools
    _need_tools()
    b = bl.blocks([request.param])[0]
    d = tmp_path_factory.mktemp(b.name)
    gds, sch = b.layout(d / "layout.gds"), b.schematic(d / "schematic.spice")
    ext = magic_extract(gds, b.cell, d / "extract", pins=b.pins or None)
    return b, ext, sch, d


def _lvs(b, ext, text, d, tag):
    p = d / f"{tag}.spice"
    p.write_text(text)
    return lvs(ext, b.cell, p, b.cell, d / f"lvs_{tag}")


def test_the_clean_block_passes(extracted):
    b, ext, sch, d = extracted
    r = _lvs(b, ext, sch.read_text(), d, "clean")
    assert r.ok, r.summary()
    assert r.pins_layout == r.pins_schematic == list(b.pins)


@pytest.mark.parametrize("kind, prop", CASES)
@pytest.mark.parametrize("times, passes", [(1.5, False), (0.5, True)])
def test_a_size_past_the_tolerance_fails_and_within_it_passes(extracted, kind, prop, times, passes):
    b, ext, sch, d = extracted
    text = sch.read_text()
    sub, _, group = device_group(text, kind)
    names, model = [g[1] for g in group], group[0][3]
    tol = tolerance(model, prop)   # read from the kit's netgen setup, not a constant of ours
    damaged, _ = damage_size(text, kind, prop, 1 + times * tol)
    assert damaged != text
    r = _lvs(b, ext, damaged, d, f"{kind}_{prop}_{times}")
    assert r.ok is passes, f"{model} {prop} x(1 + {times} x {tol}) in {sub} {names}: {r.summary()}"
    if not passes:
        assert "property errors" in r.reasons, r.reasons


def test_two_ports_swapped_fail(extracted):
    b, ext, sch, d = extracted
    damaged = swap_ports(sch.read_text(), b.cell)
    r = _lvs(b, ext, damaged, d, "swapped")
    assert not r.ok and any(x.startswith("pins differ") for x in r.reasons), r.summary()
    assert sorted(r.pins_layout) == sorted(r.pins_schematic)   # the same pins, in another order


def test_damage_helpers_change_only_what_they_say():
    text = (".SUBCKT top\n+ A B C \n\nxm1\n+ A B C C \n+ sky130_fd_pr__nfet_01v8\n+ w='2' l='0.5' m='1' \n\n"
            "xm2\n+ A B C C \n+ sky130_fd_pr__nfet_01v8\n+ w='2' l='0.5' m='1' \n\n"
            "xm3\n+ B B C C \n+ sky130_fd_pr__nfet_01v8\n+ w='2' l='0.5' m='1' \n\n.ENDS\n")
    new, (sub, names, model) = damage_size(text, "mos", "w", 1.015)
    assert (sub, names) == ("top", ["xm1", "xm2"])            # the parallel pair, not xm3
    assert new.count("w='2.03'") == 2 and new.count("w='2'") == 1
    assert swap_ports(text, "top").splitlines()[1].split() == ["+", "B", "A", "C"]
    assert swap_ports(text, "top").splitlines()[2:] == text.splitlines()[2:]
