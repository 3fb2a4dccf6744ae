"""Figures that cannot be measured are refused, not reported: the PWL's output compliance clipped by
its sweep (as the integrator's linear range is), and every Monte Carlo sigma from fewer than 2
samples (the PWL's per-cell statistics and its derived figures, the datasheet's Monte Carlo table,
the OTA unit taken from the integrator's Monte Carlo, the mismatch bench's pair and mirror sigmas,
the oscillator unit's spread). Each is a BelayError naming the count; 2 samples pass."""
import json

import numpy as np
import pytest

from belay import datasheet, sizing
from belay.errors import BelayError
from belay.sim import integrator_bench as ib
from belay.sim import mismatch as mm
from belay.sim import ota_unit_bench as ob
from belay.sim import pwl_bench as pb

VREF, STEP = 0.975, 0.01e-6  # V, A: the tolerance is 1 % of a 2 Isat step of 0.5 uA
V = np.linspace(VREF - pb.COMPLY, VREF + pb.COMPLY, 901)


# ---- output compliance

def test_compliance_clipped_by_its_sweep_is_refused():
    clipped = r"IOUT compliance: .* up to the sweep edge \(0\.075\.\.1\.88 V\): widen the sweep"
    with pytest.raises(BelayError, match=clipped):
        pb.compliance(V, np.full_like(V, 1e-6), VREF, STEP)
    narrow = np.linspace(VREF - 0.2, VREF + 0.4, 301)  # clean to the low edge, 0.2 V, the narrow side
    with pytest.raises(BelayError, match="up to the sweep edge"):
        pb.compliance(narrow, np.where(narrow - VREF > 0.3, 2e-6, 1e-6), VREF, STEP)


def test_compliance_inside_its_sweep_passes():
    assert pb.compliance(V, np.where(np.abs(V - VREF) > 0.5, 2e-6, 1e-6), VREF, STEP) == pytest.approx(0.5, abs=0.003)
    # one side never leaves the band: the other side, nearer, is the figure (as the integrator's narrow side)
    assert pb.compliance(V, np.where(V - VREF > 0.52, 2e-6, 1e-6), VREF, STEP) == pytest.approx(0.52, abs=0.003)
    assert pb.compliance(V, np.where(V - VREF < -0.3, 0.0, 1e-6), VREF, STEP) == pytest.approx(0.3, abs=0.003)


# ---- Monte Carlo statistics from fewer than 2 samples

def _pwl_samples(n):
    rng = np.random.default_rng(1)
    return [dict({f"{k}7_{j}": rng.normal(0, 0.01) for k in ("bp", "ht", "sl") for j in range(6)},
                 pwl_error=0.02, seed=s + 1) for s in range(n)]


@pytest.mark.parametrize("n", [0, 1])
def test_pwl_mc_stats_of_fewer_than_2_samples_raise(n):
    with pytest.raises(BelayError, match=f"{n} Monte Carlo samples: at least 2"):
        pb.mc_stats(_pwl_samples(n))
    with pytest.raises(BelayError, match=f"{n} Monte Carlo samples: at least 2"):  # the flow's derive step
        pb.derive({"block": "belay_pwl", "corners": {}, "mc": {"pre": _pwl_samples(n)}})


def test_pwl_mc_stats_of_2_samples_pass():
    st = pb.mc_stats(_pwl_samples(2))
    assert st["mc_samples"] == 2 and np.isfinite(st["mc_bp_sigma"]) and st["mc_bp_sigma"] > 0


def _integrator_results(n):
    rng = np.random.default_rng(2)
    fig = dict(gm_in=42.9e-6, gm_fb=31.1e-6, ratio=0.725, lin_in=0.73, vout_offset=0.0)
    return dict(block="lossy_integrator", mode="short", corners={"pre": {"tt_27C_1.8V": fig}},
                mc={"pre": [dict(fig, vout_offset=rng.normal(0, 5e-3), ratio=0.725 + rng.normal(0, 0.003), seed=s + 1)
                            for s in range(n)]})


@pytest.mark.parametrize("n", [0, 1])
def test_datasheet_mc_table_of_fewer_than_2_samples_raises(n):
    with pytest.raises(BelayError, match=f"Monte Carlo view 'pre': {n} samples, at least 2"):
        datasheet._mc_table(_integrator_results(n), ib.FIGURES)


def test_datasheet_mc_table_of_2_samples_passes():
    table = datasheet._mc_table(_integrator_results(2), ib.FIGURES)
    assert "| pre | gm_fb/gm_in |" in table and "nan" not in table


@pytest.mark.parametrize("n", [0, 1])
def test_ota_unit_from_fewer_than_2_integrator_samples_raises(tmp_path, n):
    p = tmp_path / "lossy_integrator_results.json"
    p.write_text(json.dumps(_integrator_results(n)))
    with pytest.raises(BelayError, match=f"{n} Monte Carlo samples, at least 2"):
        sizing.ota_unit(p)


def test_ota_unit_from_2_integrator_samples_passes(tmp_path):
    p = tmp_path / "lossy_integrator_results.json"
    p.write_text(json.dumps(_integrator_results(2)))
    u = sizing.ota_unit(p)
    assert u.offset_sigma > 0 and u.ratio_sigma > 0


def test_ota_unit_from_a_results_file_that_is_not_json_raises(tmp_path):
    p = tmp_path / "lossy_integrator_results.json"
    p.write_text("{not json")
    with pytest.raises(BelayError, match="integrator results .* are unreadable"):
        sizing.ota_unit(p)


@pytest.mark.parametrize("n", [0, 1])
def test_mismatch_sigmas_of_fewer_than_2_pairs_raise(n):
    with pytest.raises(BelayError, match="pair_sigmas: need two or more pairs"):
        mm.pair_sigmas(np.full(2 * n, 0.5), np.full(2 * n, 1e-4))
    with pytest.raises(BelayError, match=f"mirror_sigma: {n} mirrors, at least 2"):
        mm.mirror_sigma(np.full(n, 1e-5), 1e-5)
    with pytest.raises(BelayError, match=f"vgs_sigma: {2 * n} diodes make {n} pairs, at least 2"):
        mm.vgs_sigma(np.full(2 * n, 0.7))


def test_mismatch_sigmas_of_2_pairs_pass():
    s_vt, s_b = mm.pair_sigmas([0.5, 0.501, 0.5, 0.499], [1e-4, 1e-4, 1e-4, 1e-4])
    assert s_vt == pytest.approx(np.std([-0.001, 0.001], ddof=1)) and s_b == 0
    assert mm.mirror_sigma([1.01e-5, 0.99e-5], 1e-5) == pytest.approx(np.std([0.01, -0.01], ddof=1))
    assert mm.vgs_sigma([0.7, 0.701, 0.7, 0.699]) == pytest.approx(np.std([-0.001, 0.001], ddof=1))


@pytest.mark.parametrize("n", [0, 1])
def test_oscillator_unit_spread_of_fewer_than_2_samples_raises(n):
    with pytest.raises(BelayError, match=f"need 2 or more finite samples, got {n}"):
        ob.spread([1e-3] * n)


def test_oscillator_unit_spread_of_2_samples_passes():
    assert ob.spread([1e-3, 3e-3]) == {"n": 2, "mean": pytest.approx(2e-3), "sigma": pytest.approx(np.sqrt(2) * 1e-3)}
