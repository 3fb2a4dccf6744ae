"""Hand sizing (belay.sizing) and the design file (belay.design): each derived number recomputed by a
second route, the committed docs/sizing.md equal to what the sources give, and bad design files
refused with the value named and no output left behind."""
import math
from pathlib import Path

import numpy as np
import pytest
import yaml

from belay import design as dsg
from belay import sizing
from belay.errors import BelayError
from belay.model.system import breakpoints, equilibria
from belay.sim import integrator_bench

D = dsg.load()
UNIT = sizing.ota_unit()
Z = sizing.size(D, UNIT)


def test_time_constant_from_c_and_gm():
    assert Z["c_total"] / Z["gm_u"] == pytest.approx(D["tau_s"], rel=1e-12)
    assert Z["c_mim"] + Z["c_par"] == pytest.approx(Z["c_total"])


def test_mim_capacitance_two_ways():
    """The plate side solved from C gives C back; the area+perimeter formula equals the integrator
    bench's hand figure for its own 4 plates of 23 um."""
    assert sizing.mim_capacitance(Z["mim_side"]) == pytest.approx(Z["c_mim"], rel=1e-9)
    from belay.cells.lossy_integrator import IntegratorSizing
    assert sizing.mim_capacitance(23.0, 4) == pytest.approx(integrator_bench.mim_hand(IntegratorSizing()), rel=1e-9)
    assert sizing.mim_capacitance(2 * 23.0, 4) > 3.5 * sizing.mim_capacitance(23.0, 4)


def test_pwl_currents_place_breakpoints_and_equilibria():
    """Breakpoint c_j at V = Ioffin_j / G_in = c_j x1_scale; plateau equilibrium at V = Isat p / gm_a with
    gm_a = G_in / s, on the plateau centre p x1_scale; Isat from the breakpoint geometry G_in x1_scale / s."""
    xs, s = D["x1_scale_v"], D["s"]
    g_in = Z["g_in"]
    assert g_in * xs / s == pytest.approx(Z["isat"], rel=1e-3)
    for n, v in Z["codes"].items():
        assert np.allclose(np.array(v["ioffin"]) / g_in, breakpoints(n) * xs, rtol=1e-3, atol=1e-9)
        gm_a = g_in / s
        assert np.allclose(v["isat"] * equilibria(n) / gm_a, equilibria(n) * xs, rtol=1e-3)
        assert v["ioffout"] == v["isat"]


def test_unit_counts_and_rounding():
    for k, coef in (("b", D["b"]), ("c", D["c"]), ("a (G_in/s)", D["a"])):
        assert Z["units"][k] == round(coef * sizing.N_UNIT)
        assert abs(Z["units"][k] / sizing.N_UNIT / coef - 1) == pytest.approx(abs(Z["rounding"][k]), abs=1e-12)
        assert abs(Z["rounding"][k]) < 0.10  # row B3
    assert Z["n_in"] == round(D["s"] * D["a"] * sizing.N_UNIT)


def test_pelgrom_areas_give_the_budget_back():
    for k, v in Z["areas"].items():
        for dev in ("nfet", "pfet"):
            eps = sizing.GM_ID * D["kit"][f"a_vt_{dev}"] / math.sqrt(v[f"{dev}_um2"])
            assert eps == pytest.approx(v["eps"], rel=1e-9)
            g = v[dev]
            assert g["w"] * g["l"] == pytest.approx(v[f"{dev}_um2"], rel=1e-9)
            # square law: Id = kp/2 W/L Vov^2 at Vov = 2/(gm/Id) gives the mirror's current back
            vov = 2 / sizing.GM_ID
            assert sizing.KP[dev] / 2 * g["w"] / g["l"] * vov ** 2 == pytest.approx(v["current"], rel=1e-9)
    with pytest.raises(BelayError, match="eps=0"):
        sizing.pelgrom_area(5e-3, 5, 0)


def test_current_budget_two_ways():
    """The OTA currents from the unit count: every OTA unit of the oscillator (two integrators of
    N_UNIT, b, c and the PWL input G_in) times the scaled unit current."""
    units = 2 * sizing.N_UNIT + Z["units"]["b"] + Z["units"]["c"] + Z["n_in"]
    ota = units * sizing.UNIT_CURRENT * D.get("ota_scale", 1.0)
    b = Z["budget"]
    assert b["integrator and b, c OTAs"] + b["PWL input transconductor G_in"] == pytest.approx(ota)
    assert Z["i_total"] == pytest.approx(sum(b.values()))
    assert Z["i_total"] <= 1e-3  # row B4's limit, with the design's aim of 0.5 mA printed beside


def test_swing_inside_the_linear_range():
    """The sizing's own short run of the model against the study's 400 draws (spec/design.yaml)."""
    assert Z["x1_peak"] == pytest.approx(D["study"]["x1_peak"], rel=0.03)
    assert Z["x1_mean"] == pytest.approx(D["study"]["x1_mean_abs"], rel=0.05)
    assert Z["swing"] == pytest.approx(Z["x1_peak"] * D["x1_scale_v"])
    assert Z["swing_ok"] == (Z["swing"] <= sizing.SWING_MARGIN * UNIT.lin_worst)
    assert Z["swing_ok"]


def test_sizing_doc_is_generated_from_the_sources():
    doc = Path(__file__).parents[1] / "docs" / "sizing.md"
    assert doc.read_text() == sizing.render(D, Z), "docs/sizing.md is stale: run python -m belay.sizing"


def _write(tmp_path, **change):
    d = yaml.safe_load(dsg.DESIGN.read_text())
    for k, v in change.items():
        if v is None:
            d.pop(k)
        else:
            d[k] = v
    p = tmp_path / "design.yaml"
    p.write_text(yaml.safe_dump(d))
    return p


@pytest.mark.parametrize("change, word", [
    ({"a": 0}, "a=0"), ({"s": -11.0}, "s=-11.0"), ({"tau_s": 0.0}, "tau_s=0.0"), ({"x1_scale_v": None}, "x1_scale_v"),
    ({"t_study_s": 4.0e-8}, "t_study_s=4e-08"), ({"c": "big"}, "c='big'"), ({"d1": True}, "d1=True")])
def test_bad_design_is_refused_with_the_value_named(tmp_path, change, word):
    with pytest.raises(BelayError, match=word.replace("(", r"\(")):
        dsg.load(_write(tmp_path, **change))


def test_missing_or_unreadable_design(tmp_path):
    with pytest.raises(BelayError, match="missing"):
        dsg.load(tmp_path / "none.yaml")
    bad = tmp_path / "bad.yaml"
    bad.write_text("a: [1,\n")
    with pytest.raises(BelayError, match="unreadable"):
        dsg.load(bad)


@pytest.mark.parametrize("change", [{"a": -0.7}, {"kit": None}])
def test_sizing_cli_bad_design_writes_nothing(tmp_path, change):
    out = tmp_path / "sizing.md"
    assert sizing.main(["--design", str(_write(tmp_path, **change)), "--out", str(out)]) == 2
    assert not out.exists()


def test_loop_offset_against_monte_carlo_equilibria():
    """The closed-form a-path offset of the loop (RSS of the four OTAs' offsets) against the spread
    of the plateau equilibrium of the linear system with random offsets, solved directly."""
    a, b, c = D["a"], D["b"], D["c"]
    rng = np.random.default_rng(3)
    sig = {k: UNIT.offset_sigma / math.sqrt(n) / D["x1_scale_v"] for k, n in
           (("o1", sizing.N_UNIT), ("o2", sizing.N_UNIT), ("ob", Z["units"]["b"]), ("oc", Z["units"]["c"]))}
    o = {k: rng.standard_normal(4000) * v for k, v in sig.items()}
    shift = []
    for i in range(4000):
        # x1' = x2 + o1 = 0, x2' = x3 + o2 = 0, -a x1 - b (x2 + ob) - c (x3 + oc) + d1 p = 0 with d1 p = 0
        m = np.array([[0, 1, 0], [0, 0, 1], [-a, -b, -c]], float)
        rhs = -np.array([o["o1"][i], o["o2"][i], -b * o["ob"][i] - c * o["oc"][i]])
        shift.append(np.linalg.solve(m, rhs)[0])
    assert np.std(shift) == pytest.approx(Z["loop_offset_equal"], rel=0.05)
    assert not np.std(shift) == pytest.approx(2 * Z["loop_offset_equal"], rel=0.05)


def test_offset_trim_range_step_and_bits():
    """The trim current per unit of oa from the x3 node's equation (C dV3/dt = ... - gm_a V1 + I:
    I / (gm_u x1_scale) adds to x3', i.e. moves x1 at equilibrium by I / (a gm_u x1_scale)); range
    3 sigma of the loop offset, step the budget, and the fewest bits that span +/- range."""
    per_unit = D["a"] * Z["gm_u"] * D["x1_scale_v"]
    t = Z["trim"]
    assert t["step"] / per_unit == pytest.approx(D["errors"]["offset_a"])
    assert t["range"] / per_unit == pytest.approx(3 * Z["loop_offset_equal"])
    assert 2 ** (t["bits"] - 1) < 2 * t["range"] / t["step"] <= 2 ** t["bits"]


def test_pwl_generator_is_sized_by_the_plan():
    """belay.cells.pwl's default sizing is the plan's: the same ratios, Isat within 1 % of d1 gm_u
    x1_scale, and its slope s = copy_m/mr_m x m2_m/m1_m."""
    from belay.cells import pwl
    w, sz = sizing.pwl_plan(D, Z), pwl.PwlSizing()
    for k in ("ota_units", "s", "m1_m", "m2_m", "mr_m", "copy_m", "isat_units", "mb_units", "i_bias"):
        assert getattr(sz, k) == w[k], k
    assert sz.isat == pytest.approx(w["isat"]) and abs(w["isat_error"]) < 0.01
    assert sz.copy_m / sz.mr_m * sz.m2_m / sz.m1_m == pytest.approx(D["s"])
    assert sz.x1_scale == D["x1_scale_v"] and w["x1_scale"] == pytest.approx(D["x1_scale_v"], rel=0.02)
    with pytest.raises(BelayError, match="s=10.5"):
        sizing.pwl_plan(dict(D, s=10.5), Z)
