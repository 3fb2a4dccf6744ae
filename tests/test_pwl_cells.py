"""The PWL series' netlists: pins, only kit devices, the ratios that set s and the thresholds,
the 2-scroll code's set, the planted faults as patches, the decoder against Table 7 of PVT-Robust CMOS
Programmable Chaotic Oscillator (Electronics 2018), Section 4 (copied into
tests/fixtures/decoder_table7.txt by `make fixtures`), and bad input named with nothing written."""
import re
from dataclasses import replace
from pathlib import Path

import pytest

from belay.cells import decoder, pwl
from belay.errors import BelayError
from belay.spice import subckt_pins

FIXTURE = Path(__file__).parent / "fixtures" / "decoder_table7.txt"


def _subckt(text, name):
    m = re.search(rf"^\.SUBCKT {name}\s*$(.*?)^\.ENDS", text, re.M | re.S | re.I)
    assert m, f"no subckt {name}"
    return re.sub(r"\n\+", " ", m.group(1))


def _instances(body):
    """(name, nets, model, params) of each X line of a subckt body."""
    out = []
    for line in body.splitlines():
        w = line.split()
        if w and w[0].lower().startswith("x"):
            k = next(i for i, x in enumerate(w) if "=" in x) if any("=" in x for x in w) else len(w)
            out.append((w[0], w[1:k - 1], w[k - 1], dict(x.split("=", 1) for x in w[k:])))
    return out


@pytest.fixture(scope="module")
def text():
    return pwl.netlist_text()


def test_pins_and_only_kit_devices(text, tmp_path):
    p = pwl.write_netlist(tmp_path / "pwl.spice")
    assert [x.upper() for x in subckt_pins(p, pwl.CELL)] == list(pwl.PINS)
    for line in text.splitlines():  # no ideal element: every leaf is a kit device or a subckt
        assert not re.match(r"^[RCLEGFHBVI]\w*\s", line, re.I), line
    models = {m for n in ["belay_pwl", "belay_pwl_decoder"] + [f"belay_pwl_cell{k}" for k in range(6)]
              for _, _, m, _ in _instances(_subckt(text, n))}
    assert models <= {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "belay_ota_u7", "belay_ota_u1",
                      "belay_pwl_decoder"} \
        | {f"belay_pwl_cell{k}" for k in range(6)}, models


def test_the_ratios_that_set_the_slope_and_the_thresholds(text):
    sz = pwl.PwlSizing()
    isat_m = sz.isat_units
    for k in range(6):
        inst = {n.lower(): p for n, _, _, p in _instances(_subckt(text, f"belay_pwl_cell{k}"))}
        m = lambda n: int(inst[n]["m"].strip("'"))
        # M2 = 3 x M1: the multiplicities of Figure 5's cell, PVT-Robust CMOS Programmable Chaotic
        # Oscillator (Electronics 2018), Section 3: multiplicity 4 for M1, M3 and M4, 12 for M2
        assert (m("xm1"), m("xm2")) == (4, 12), k
        assert m("xmthr") == ((2 * k + 1) * 11 + 1) * isat_m, k  # (2k + 1) u + Isat, u = 11 Isat
        assert (m("xmsat"), m("xmoff")) == (2 * isat_m, isat_m), k
        assert m("xmcopy") == 11, k
    top = {n.lower(): p for n, _, _, p in _instances(_subckt(text, "belay_pwl"))}
    mm = lambda n: int(top[n]["m"].strip("'"))
    assert mm("xmr") == 3  # copy / I_R = 11/3, x 3 in M2: s = 11
    feed = isat_m * sz.n_scale  # nMOS unit sinks per Isat
    assert [mm("xmsha"), mm("xmshb")] == [4 * feed, 2 * feed]
    assert mm("xmshc") + mm("xmshc2") == feed and mm("xmpbn") + mm("xmpbn2") == feed
    assert mm("xmb") == 7 * sz.n_scale  # Isat = IBIAS x 2/7
    assert sz.isat == pytest.approx(2e-6 * 2 / 7) and sz.u == pytest.approx(11 * sz.isat)


def test_the_two_scroll_code_switches_an_eighth_of_g_a_and_of_isat(text):
    """spec/design.yaml: code 2 has a = d1 = 0.7 where every other code has 0.8 (s 11 everywhere). The
    2-scroll select turns 1 of the input OTA's 8 units from X1 to VREF and puts 1 of the 8 sinks of each
    Isat made for it (the feed into MP, the C code shift) onto NB2, so G_a and Isat both become 7/8 and the
    x1 scale stays."""
    from belay import design
    d = design.load()
    sz = pwl.PwlSizing()
    for n in range(2, 8):
        cs = design.code_set(d, n)
        assert cs["a"] / design.code_set(d, 7)["a"] == pytest.approx(sz.code_ratio(n)), n
        assert cs["d1"] / cs["a"] == pytest.approx(1.0) and cs["s"] == sz.s, n
    top = _subckt(text, "belay_pwl")
    inst = {n.lower(): (nets, model, p) for n, nets, model, p in _instances(top)}
    assert inst["xxgin"][1] == "belay_ota_u7" and inst["xxgsw"][1] == "belay_ota_u1"
    assert inst["xxgsw"][0][2] == inst["xxgin"][0][2] == "IBIAS"  # NBIAS pins: both stay biased
    assert inst["xxgsw"][0][3] == "X1S" and inst["xxgin"][0][3] == "X1"  # INP
    # X1S: X1 through a transmission gate on SEL2B, VREF through one on SEL2
    assert inst["xmtgx1n"][0][:3] == ["X1S", "SEL2B", "X1"] and inst["xmtgx1p"][0][:3] == ["X1S", "SEL2", "X1"]
    assert inst["xmtgvrefn"][0][:3] == ["X1S", "SEL2", "VREF"] and inst["xmtgvrefp"][0][:3] == ["X1S", "SEL2B", "VREF"]
    for name in ("xmpbn2", "xmshc2"):
        nets, _, p = inst[name]
        assert nets[1] == "NB2" and int(p["m"].strip("'")) == 1, name
    # NB2: IBIAS through an nMOS switch gated by SEL2B, VSS through one gated by SEL2
    assert inst["xmnb2on"][0][:3] == ["NB2", "SEL2B", "IBIAS"] and inst["xmnb2off"][0][:3] == ["NB2", "SEL2", "VSS"]
    assert sz.isat_code(2) == pytest.approx(7 / 8 * sz.isat) and sz.isat_code(7) == sz.isat


def _patched_netlist(fault, tmp_path) -> str:
    from faults.apply import patched_copy, run_in
    copy = patched_copy(fault, tmp_path / "repo")
    return run_in(copy, "from belay.cells import pwl; print(pwl.netlist_text(), end='')")


def test_fault_m2_mult_draws_m2_at_4_in_every_cell(text, tmp_path):
    """tests/faults/m2_mult.patch applied to a copy: every cell's M2 at 4; the clean netlist keeps 12."""
    t = _patched_netlist("m2_mult", tmp_path)
    for k in range(6):
        inst = {n.lower(): p for n, _, _, p in _instances(_subckt(t, f"belay_pwl_cell{k}"))}
        assert int(inst["xm2"]["m"].strip("'")) == 4
        clean = {n.lower(): p for n, _, _, p in _instances(_subckt(text, f"belay_pwl_cell{k}"))}
        assert int(clean["xm2"]["m"].strip("'")) == 12


def test_fault_en_short_ties_en3_to_vdd_inside_the_block(text, tmp_path):
    t = _patched_netlist("en_short", tmp_path)
    body = _subckt(t, "belay_pwl")
    assert re.search(r"^rshort en3 VDD 1\.0$", body, re.M)
    assert "rshort" not in text


def test_decoder_is_the_papers_table7():
    rows = [l.split() for l in FIXTURE.read_text().splitlines() if re.match(r"^[01] [01] [01] ", l)]
    assert len(rows) == 8
    for r in rows:
        a, b, c = map(int, r[:3])
        o = dict(zip(("O6", "O5", "O4", "O3", "O2", "O1", "O0"), map(int, r[3:10])))
        t7 = decoder.table7(4 * a + 2 * b + c)
        assert {k: t7[k] for k in o} == o, r
        assert r[10] == ("NA" if sum(o.values()) in (0, 7) else str(4 * a + 2 * b + c + 1))


def test_decoder_netlist_has_its_gates(text):
    body = _subckt(text, "belay_pwl_decoder")
    inst = _instances(body)
    # 3 inverters, NOR3 for O6, six not-O gates (NOR3, NOR2, AOI21, INV, OAI21, NAND2), six NOR2, six INV
    per_gate = 2 * (3 * 1) + 2 * 3 + 2 * (3 + 2 + 3 + 1 + 3 + 2) + 6 * 2 * 2 + 6 * 2
    assert len(inst) == per_gate
    assert all(p["l"].strip("'") == "0.15" for _, _, _, p in inst)


@pytest.mark.parametrize("change, named", [
    (dict(i_bias=-1e-6), "i_bias=-1e-06"),
    (dict(i_bias=0.0), "i_bias=0.0"),
    (dict(m2_m=12.0), "m2_m=12.0"),
    (dict(copy_m=10), "copy_m/mr_m"),
    (dict(ns=pwl.Dev(0.3, 2.0)), "W=0.3"),
    (dict(n56=pwl.Dev(4.0, 0.1)), "L=0.1"),
    (dict(pr=pwl.Dev(32.0, 25.0)), "L=25.0"),
    (dict(code2_units=8), "code2_units=8"),
    (dict(n_scale=1), "code2_units=7"),
    (dict(n_scale=0), "n_scale=0"),
])
def test_bad_sizing_is_named_and_nothing_is_written(change, named, tmp_path):
    sz = replace(pwl.PwlSizing(), **change)
    with pytest.raises(BelayError, match=re.escape(named)):
        pwl.write_netlist(tmp_path / "pwl.spice", sz)
    assert not list(tmp_path.iterdir())

