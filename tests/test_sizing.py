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
Z["as_built"] = sizing.as_built(D)
C7 = dsg.code_set(D, 7)   # the set the PWL series and the coefficient OTAs are sized for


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
    xs, s = D["x1_scale_v"], C7["s"]
    g_in = Z["g_in"]
    assert g_in * xs / s == pytest.approx(Z["isat"], rel=1e-3)
    for n, v in Z["codes"].items():   # each code with its own set: G_in = s a gm_u
        cn = dsg.code_set(D, n)
        assert v["g_in"] == pytest.approx(cn["s"] * cn["a"] * Z["gm_u"])
        assert np.allclose(np.array(v["ioffin"]) / v["g_in"], breakpoints(n) * xs * cn["d1"] / cn["a"], rtol=1e-3, atol=1e-9)
        gm_a = v["g_in"] / cn["s"]
        assert np.allclose(v["isat"] * equilibria(n) / gm_a, equilibria(n, cn["d1"] / cn["a"]) * xs, rtol=1e-3)
        assert v["ioffout"] == v["isat"]
        assert v["i_sources"] == pytest.approx(sum(abs(x) for x in v["ioffin"]) + (n - 1) * 2 * v["isat"])


def test_unit_counts_and_rounding():
    for k, coef in (("b", C7["b"]), ("c", C7["c"]), ("a (G_in/s)", C7["a"])):
        assert Z["units"][k] == round(coef * sizing.N_UNIT)
        assert abs(Z["units"][k] / sizing.N_UNIT / coef - 1) == pytest.approx(abs(Z["rounding"][k]), abs=1e-12)
        assert abs(Z["rounding"][k]) < 0.10  # row B3
    assert Z["n_in"] == round(C7["s"] * C7["a"] * sizing.N_UNIT)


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
    """The sizing's own short run of the model with the servo against the study's peak of the
    same code and servo (400 draws, spec/design.yaml); the verdict against the margin. Outside it
    is a miss of the oscillator: the unmet list's B1a entry must say so, and docs/sizing.md the
    linear range needed."""
    from belay.spec.check import load_unmet
    assert Z["x1_peak"] == pytest.approx(D["study"]["x1_peak_servo"], rel=0.05)
    assert Z["swing"] == pytest.approx(Z["x1_peak"] * D["x1_scale_v"])
    assert Z["swing_ok"] == (Z["swing"] <= sizing.SWING_MARGIN * UNIT.lin_worst)
    if not Z["swing_ok"]:
        reasons = {u["id"]: u["reason"] for u in load_unmet()}
        assert "linear range" in reasons["B1a"], "the x1 swing is outside the margin and B1a does not list it"
        need = Z["swing"] / sizing.SWING_MARGIN
        assert f"at least {need * 1e3:.0f} mV" in sizing.render(D, Z)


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


def _code(change: dict) -> dict:
    codes = yaml.safe_load(dsg.DESIGN.read_text())["codes"]
    codes[7] = dict(codes[7], **change)
    return codes


@pytest.mark.parametrize("change, word", [
    ({"codes": _code({"a": 0})}, "codes.7.a=0"), ({"codes": _code({"s": -11.0})}, "codes.7.s=-11.0"),
    ({"tau_s": 0.0}, "tau_s=0.0"), ({"x1_scale_v": None}, "x1_scale_v"),
    ({"t_bench_s": 4.0e-8}, "t_bench_s=4e-08"), ({"codes": _code({"c": "big"})}, "codes.7.c='big'"),
    ({"codes": _code({"d1": True})}, "codes.7.d1=True")])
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


@pytest.mark.parametrize("change", [{"codes": _code({"a": -0.7})}, {"kit": None}])
def test_sizing_cli_bad_design_writes_nothing(tmp_path, change):
    out = tmp_path / "sizing.md"
    assert sizing.main(["--design", str(_write(tmp_path, **change)), "--out", str(out)]) == 2
    assert not out.exists()


def test_loop_offset_against_monte_carlo_equilibria():
    """The closed-form a-path offset of the loop (RSS of the four OTAs' offsets) against the spread
    of the plateau equilibrium of the linear system with random offsets, solved directly."""
    a, b, c = C7["a"], C7["b"], C7["c"]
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


def test_servo_from_its_equation():
    """x4' = x1 / T in tau: C_s dV4/dt = g_s V1 with V = x x1_scale gives T tau = C_s / g_s; its
    output OTA of k gm_u saturating at its tail current makes |k x4| <= x4_limit; the copy's offset
    sqrt(2) eps Iq / (a gm_u x1_scale) equals the budget at the eps the sizing asks for."""
    sv, z = D["servo"], Z["servo"]
    assert z["c"] / z["g"] == pytest.approx(sv["T_tau"] * D["tau_s"], rel=1e-12)
    assert z["g"] * z["ratio"] == pytest.approx(C7["a"] * Z["gm_u"])
    assert z["i_limit"] / (Z["gm_u"] * D["x1_scale_v"]) == pytest.approx(sv["x4_limit"])
    assert z["out_units"] == pytest.approx(sv["k"] * sizing.N_UNIT)
    assert z["x4_swing"] * sv["k"] / D["x1_scale_v"] == pytest.approx(sv["x4_limit"])
    offset = math.sqrt(2) * z["eps"] * sizing.I_QUIESCENT / (C7["a"] * Z["gm_u"] * D["x1_scale_v"])
    assert offset == pytest.approx(D["errors"]["offset_servo"])
    assert not offset == pytest.approx(2 * D["errors"]["offset_servo"])


def test_as_built_errors_from_their_sources():
    """Each as-built figure recomputed from the stored runs: the PWL's Monte Carlo sigmas, the
    10-unit OTA's offset over the x1 scale, the worst DC gain's inverse, the largest te."""
    import json
    from belay.sim.pwl_bench import mc_stats
    ab = Z["as_built"]
    r = json.loads(sizing.PWL.read_text())
    o = json.loads(sizing.OTA_UNIT.read_text())
    st = mc_stats(r["mc"]["pre"])
    m = ab["sigma"]
    assert (m["breakpoint"], m["height"], m["slope"], m["offset_f"]) == (
        st["mc_bp_sigma_cells"], st["mc_height_sigma_cells"], st["mc_slope_sigma_cells"], st["mc_offset_sigma"])
    assert ab["worst"]["breakpoint"] == max(st["mc_bp_sigma_cells"]) == pytest.approx(st["mc_bp_sigma"], rel=1e-5)
    rows = [x for x in o["offset"]["rows"] if x["units"] == 10 and x["vdd"] == 1.62]
    assert m["offset_servo"] == pytest.approx(rows[0]["sigma"] / D["x1_scale_v"])
    gains = [c["dc_gain"] for c in o["ac"]["corners"].values()]
    assert m["leak"] == pytest.approx(1 / min(gains)) and m["leak"] != pytest.approx(1 / max(gains))
    tes = [c["te_tau"] for c in o["ac"]["corners"].values()]
    assert ab["te"] == max(tes)
    # the common height: each sample's mean over its six cells, then the spread over samples
    ht = np.array([[x[f"ht7_{j}"] for j in range(6)] for x in r["mc"]["pre"]])
    assert m["gain_d1"] == pytest.approx(ht.mean(axis=1).std(ddof=1))
    assert m["gain_d1"] < max(m["height"])   # the common part is the smaller


@pytest.mark.parametrize("which", ["pwl", "ota"])
def test_as_built_refuses_missing_or_garbled_runs(tmp_path, which):
    bad = tmp_path / "x.json"
    kw = {which: tmp_path / "none.json"}
    with pytest.raises(BelayError, match="missing"):
        sizing.as_built(D, **kw)
    bad.write_text("{garbled")
    with pytest.raises(BelayError, match="unreadable"):
        sizing.as_built(D, **{which: bad})
    bad.write_text("{}")
    with pytest.raises(BelayError):
        sizing.as_built(D, **{which: bad})


def test_pwl_generator_is_sized_by_the_plan():
    """belay.cells.pwl's default sizing is the plan's: the same ratios, Isat within 1 % of d1 gm_u
    x1_scale, and its slope s = copy_m/mr_m x m2_m/m1_m."""
    from belay.cells import pwl
    w, sz = sizing.pwl_plan(D, Z), pwl.PwlSizing()
    for k in ("ota_units", "s", "m1_m", "m2_m", "mr_m", "copy_m", "isat_units", "mb_units", "i_bias"):
        assert getattr(sz, k) == w[k], k
    assert sz.isat == pytest.approx(w["isat"]) and abs(w["isat_error"]) < 0.01
    assert sz.copy_m / sz.mr_m * sz.m2_m / sz.m1_m == pytest.approx(C7["s"])
    assert sz.x1_scale == D["x1_scale_v"] and w["x1_scale"] == pytest.approx(D["x1_scale_v"], rel=0.02)
    with pytest.raises(BelayError, match="s=10.5"):
        sizing.pwl_plan(dict(D, codes={**D["codes"], 7: dict(C7, s=10.5)}), Z)


def test_every_budget_entry_has_its_row_and_cost():
    rows = sizing.budget_rows(D, Z)
    assert [r[0] for r in rows] == list(dsg.BUDGET_KEYS) + list(dsg.SPEED_KEYS)
    for k, budget, built, cost in rows:
        want = D["errors"].get(k, D["speed"].get(k))
        assert budget == want, k
        assert cost and "nothing" not in cost, k
    by = {r[0]: r for r in rows}
    assert by["integrator_pole_tau"][2] == Z["as_built"]["te"]
    assert by["breakpoint"][2] == Z["as_built"]["worst"]["breakpoint"] == max(Z["as_built"]["sigma"]["breakpoint"])
