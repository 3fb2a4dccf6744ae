"""The integrator bench's measurements on their own: linear ranges (DC and AC routes), the
step-response time constant, the cross-check figures, the deck (one circuit, a seed per
sample), and the derived capacitance figures; each on inputs whose answer is known by hand."""
import math

import numpy as np
import pytest
from spec_cases import good_results, judge, status

from belay.cells.lossy_integrator import CELL, IntegratorSizing, write_netlist
from belay.errors import BelayError
from belay.sim import corners
from belay.sim import integrator_bench as ib
from belay.spec import check as spec

SZ = IntegratorSizing()


def test_linear_range_of_a_tanh():
    x = np.arange(-1.0, 1.0 + 1e-9, 0.005)
    g = 1 / np.cosh(x / 0.5) ** 2  # d/dx tanh(x / 0.5) * 0.5: falls 10 % at |x| = 0.164
    assert ib._lin_range(x, g, 1.0, 0.0, "tanh") == pytest.approx(0.16, abs=0.006)
    pts = [(v, 1 / math.cosh(v / 0.5) ** 2) for v in np.arange(-1.0, 1.0 + 1e-9, 0.025)]
    assert ib._lin_range_ac(pts, 0.0) == pytest.approx(0.1644, abs=0.002)


def test_asymmetric_range_takes_the_narrow_side():
    x = np.arange(-1.0, 1.0 + 1e-9, 0.005)
    g = np.where(x < 0.3, 1.0, 0.5)  # flat out to the lower sweep edge, falls at +0.3
    assert ib._lin_range(x, g, 1.0, 0.0, "one-sided") == pytest.approx(0.295, abs=1e-9)
    g2 = np.where(x > -0.2, 1.0, 0.5)  # the other side narrow: min, not max, of the two
    assert ib._lin_range(x, g2, 1.0, 0.0, "other side") == pytest.approx(0.2, abs=0.006)
    pts = [(v, 1.0 if v > -0.2 else 0.5) for v in np.arange(-1.0, 1.0 + 1e-9, 0.025)]
    assert 0.175 <= ib._lin_range_ac(pts, 0.0) <= 0.225  # the other side (flat) would give inf


def test_range_clipped_by_the_sweep_is_refused():
    x = np.arange(-0.6, 0.6 + 1e-9, 0.005)
    with pytest.raises(BelayError, match="flat: gm stays within 10% up to the sweep edge"):
        ib._lin_range(x, np.ones_like(x), 1.0, 0.0, "flat")


def test_step_tau_of_a_single_pole():
    """v = A0 Vs (1 - exp(-(t - t0)/T)) from t0: C/gm_in = T / A0; a factor 2 or a swapped 10/90
    edge would show."""
    t = np.arange(0, ib.T_STOP, 1e-9)
    a0, T = 1.38, 150e-9
    v = 0.97 + np.where(t > ib.T_STEP, a0 * ib.V_STEP * (1 - np.exp(-(t - ib.T_STEP) / T)), 0)
    tau, gain = ib._step_tau(t, v)
    assert gain == pytest.approx(a0, rel=1e-3)
    assert tau == pytest.approx(T / a0, rel=0.01)
    with pytest.raises(BelayError, match="step response: OUT moved 0 V"):
        ib._step_tau(t, np.full_like(t, 0.97))


def _fig(**over):
    f = dict(isup=67.7e-6, x_ivss=67.7e-6, gm_in=42.9e-6, x_gm_in_ac=42.9e-6, gm_fb=31.1e-6, x_gm_fb_ac=31.1e-6,
             ratio=0.725, x_a0=1 / 0.725, tau=105e-9, c_out=4.7e-12, x_tau_step=104e-9,
             vout_offset=-5.9e-3, x_offset=-5.9e-3, lin_in=0.73, x_lin_in_ac=0.73, lin_fb=0.27, x_lin_fb_ac=0.27)
    f.update(over)
    return f


def test_cross_checks_by_hand():
    x = ib.cross_checks(_fig(), SZ, lin_ac=True)
    assert ib.isup_hand(SZ) == pytest.approx(70e-6)  # (2 x 17 + 1) x 2 uA
    assert x["xc_isup_vss"] == 1 and x["xc_isup_hand"] == pytest.approx(67.7 / 70)
    assert x["xc_tau_c"] == pytest.approx(105e-9 / (4.7e-12 / 42.9e-6))
    assert x["xc_ratio_a0"] == pytest.approx(1) and x["xc_offset"] == 0 and x["xc_lin_in"] == 0


@pytest.mark.parametrize("gone", ["x_lin_in_ac", "x_lin_fb_ac"])
def test_linear_range_cross_checks_raise_when_their_route_is_missing(gone):
    """At a corner (lin_ac) the AC route to the linear ranges must be there: a missing one raises,
    it does not drop rows LX9 and LX10 from that corner."""
    f = _fig()
    del f[gone]
    with pytest.raises(BelayError, match=f"LX9, LX10: {gone} not measured"):
        ib.cross_checks(f, SZ, lin_ac=True)
    assert "xc_lin_in" not in ib.cross_checks(f, SZ)  # Monte Carlo seeds measure them at the corners only


def test_bench_reader_raises_without_the_linear_range_lines(tmp_path):
    """analyse() of a corner run whose output lacks the RESULT_LIN lines names them."""
    out = "\n".join(f"RESULT {k}=1e-6" for k in ("isup", "x_ivss", "vout", "ihold", "x_gm_in_ac", "x_gm_fb_ac",
                                                   "c_out"))
    x, t = np.linspace(-1, 1, 201), np.linspace(0, ib.T_STOP, 401)
    step = 0.97 + 0.01 * (t > ib.T_STEP) * (1 - np.exp(-(t - ib.T_STEP) / 1e-7))
    for name, cols in (("gmin", (x, 1e-5 * np.tanh(x / 0.5))), ("gfb", (x + 0.975, -1e-5 * np.tanh(x / 0.5))),
                       ("a0", (x * 0.01, x * 0.01 / 0.7)), ("step", (t, step))):
        np.savetxt(tmp_path / f"{name}.txt", np.column_stack(cols))  # the reader skips the first line
    f = np.logspace(3, 9, 61)
    np.savetxt(tmp_path / "ac.txt", np.column_stack([f, 1.4 / np.sqrt(1 + (f / 1e6) ** 2)]))
    with pytest.raises(BelayError, match="RESULT_LIN in"):
        ib.analyse(tmp_path, out, 0.975, lin_ac=True)
    with pytest.raises(BelayError, match="RESULT_LIN fb"):
        ib.analyse(tmp_path, out + "\nRESULT_LIN in 0.0 1e-5", 0.975, lin_ac=True)


@pytest.mark.parametrize("broken, row", [
    (dict(gm_in=2 * 42.9e-6, gm_fb=2 * 31.1e-6), "LX3"),  # both gm doubled: ratio unchanged
    (dict(tau=105e-9 / 2), "LX6"),  # tau from twice the 3 dB frequency
    (dict(tau=105e-9 / 2), "LX7"),
    (dict(isup=-67.7e-6), "LX1"),  # supply current's sign flipped
    (dict(isup=-67.7e-6), "LX2"),
    (dict(ratio=0.725 * 2), "LX5"),
    (dict(vout_offset=5.9e-3), "LX8"),  # offset's sign flipped
    (dict(lin_in=0.73 * 2), "LX9"),
    (dict(lin_fb=0.27 / 2), "LX10"),
])
def test_a_broken_figure_fails_its_cross_check(broken, row, tmp_path):
    res = good_results()
    res["corners"]["post"][corners.TYPICAL.name].update(ib.cross_checks(_fig(**broken), SZ, lin_ac=True))
    assert status(judge({"lossy_integrator": res}, tmp_path, unmet=[u["id"] for u in spec.unmet_rows()]),
                  row) == "FAIL"


def test_derived_capacitances():
    typ = corners.TYPICAL.name
    res = {"typical": typ, "counts": {"layout": {"c_wire_magic": 0.2e-12}},
           "corners": {"pre": {typ: {"c_out": 4.9e-12}}, "post": {typ: {"c_out": 5.14e-12}},
                       "bare": {typ: {"c_out": 4.73e-12}}}}
    d = ib.derive(res, SZ)
    assert d["c_par_frac"] == pytest.approx(0.41e-12 / ib.mim_hand(SZ))
    assert d["c_wire_rel"] == pytest.approx(1.2)
    res["corners"]["post"] = res["corners"]["pre"]  # post simulating the schematic: no wiring at all
    assert ib.derive(res, SZ)["c_wire_rel"] == 0


def test_mim_hand_number():
    # 4 plates of 23 x 23 um: 2.0 fF/um2 x 529 um2 + 0.19 fF/um x 92 um each
    assert ib.mim_hand(SZ) == pytest.approx(4 * (2.0e-15 * 529 + 0.19e-15 * 92))


def test_deck_is_one_circuit_with_a_seed_per_sample(tmp_path):
    """One instance per deck (a seed's figures from one circuit); each seed its own setseed and
    mc_source, and its circuit freed after it (without remcirc a flat extracted netlist grew
    ~145 MB a seed and six 34-seed runs were killed for memory)."""
    sch = write_netlist(tmp_path / "s.spice")
    text = ib.deck(sch, CELL, corners.MC_CORNER, 2e-6, 0.975, seeds=[4, 9], lin_ac=False)
    assert sum(1 for l in text.splitlines() if l.split()[-1:] == [CELL]) == 1
    assert text.count("setseed 4\nmc_source") == 1 and text.count("setseed 9\nmc_source") == 1
    assert text.count("mc_source") == 2 and text.count("destroy all\nremcirc") == 2
    assert "RESULT_s4 isup=" in text and "RESULT_s9 isup=" in text and "_LIN" not in text
    single = ib.deck(sch, CELL, corners.TYPICAL, 2e-6, 0.975)
    assert "remcirc" not in single and "mc_source" not in single and "RESULT_LIN in" in single
    assert ".lib" in single and " tt\n" in single and ".lib" in text and " tt_mm\n" in text
