"""The PWL bench's arithmetic against transfers built by hand: the model's ideal staircase with
errors planted at known places must come back as exactly those figures (a factor of 2, a swapped
sign or edge, a min reported as a max would each show), and the hand figures of the supply
current, the decoder and the Monte Carlo statistics against numbers worked out here."""
import numpy as np
import pytest

from belay.cells import pwl
from belay.cells.decoder import table7
from belay.errors import BelayError
from belay.model.system import breakpoints
from belay.sim import pwl_bench as pb

ISAT, S, X = 0.5e-6, 11.0, 0.033  # A, slope, V per unit (round numbers of the design's size)


def transfer(n, x1_scale=X, shift=None, height=None, slope=None, offset=0.0, step=pb.STEP):
    """IOUT(V) of the model's PWL with code n, V from VREF; shift/height/slope: {cell: error}
    (breakpoint moved by shift x spacing, height and slope scaled by 1 + error); offset in A."""
    half = (n - 1 + pb.SWEEP_UNITS) * pb.SWEEP_SCALE * max(X, x1_scale)
    v = np.arange(-half, half + step / 2, step)
    x = v / x1_scale
    i = np.full_like(v, offset)
    for j, c in enumerate(breakpoints(n)):
        c = c + 2 * (shift or {}).get(j, 0.0)
        h = 1 + (height or {}).get(j, 0.0)
        s = S * (1 + (slope or {}).get(j, 0.0))
        i += ISAT * h * np.clip(s * (x - c), -1, 1)
    return v, i


def figures(stairs, x1_scale=None):
    scale = x1_scale or pb.fit_scale(stairs)
    return pb.errors(stairs, ISAT, S, scale), scale


def stairs_of(planted=None):
    """Staircases of every code; planted: {code: keyword arguments of `transfer`}."""
    return {n: pb.staircase(*transfer(n, **(planted or {}).get(n, {})), n, ISAT, X) for n in pb.CODES}


def test_ideal_transfer_has_no_error_and_its_scale():
    f, scale = figures(stairs_of())
    assert scale == pytest.approx(X, rel=1e-3)
    for n in pb.CODES:
        assert f[f"bp_err_n{n}"] < 1e-3 and f[f"pl_err_n{n}"] < 1e-3, n
        assert all(abs(f[f"sl{n}_{j}"]) < 0.02 for j in range(n - 1)), n
    assert f["pwl_error"] < 1e-3


@pytest.mark.parametrize("scale", [X / 2, 2 * X])
def test_a_scale_twice_or_half_is_the_scale_not_an_error(scale):
    st = {n: pb.staircase(*transfer(n, x1_scale=scale), n, ISAT, X) for n in pb.CODES}
    f, fitted = figures(st)
    assert fitted == pytest.approx(scale, rel=2e-3)
    assert f["bp_error"] < 2e-3


@pytest.mark.parametrize("err", [0.04, -0.04, 0.08])
def test_a_planted_breakpoint_error_comes_back_with_its_sign_and_size(err):
    # the middle breakpoint of code 6 (c = 0) does not enter the fitted scale
    f, _ = figures(stairs_of({6: dict(shift={2: err})}))
    assert f["bp6_2"] == pytest.approx(err, abs=2e-3)
    assert f["bp_err_n6"] == pytest.approx(abs(err), abs=2e-3)
    assert max(abs(f[f"bp6_{j}"]) for j in (0, 1, 3, 4)) < 2e-3


def test_the_worst_is_the_largest_magnitude_not_the_largest_value():
    f, _ = figures(stairs_of({4: dict(shift={1: -0.06})}), x1_scale=X)
    assert f["bp4_1"] == pytest.approx(-0.06, abs=2e-3)
    assert f["bp_err_n4"] == pytest.approx(0.06, abs=2e-3) and f["pwl_error"] == pytest.approx(0.06, abs=2e-3)


@pytest.mark.parametrize("frac", [0.03, -0.05])
def test_a_plateau_offset_is_a_plateau_error_not_a_breakpoint_error(frac):
    f, _ = figures(stairs_of({7: dict(offset=frac * 2 * ISAT)}))
    assert all(f[f"pl7_{k}"] == pytest.approx(frac, abs=1e-3) for k in range(7))
    assert f["bp_err_n7"] < 2e-3


def test_the_outer_plateaus_are_read_one_unit_beyond_the_last_breakpoint():
    """IOUT of code 7 tilted by g only beyond its outer ramps (x1 > 5 + 1/s units, and the mirror image
    below): the outer plateau read one unit beyond the breakpoint at 5 is off by g (1 - 1/s) units,
    the inner ones not at all."""
    v, i = transfer(7)
    x = v / X
    g = 0.11 * ISAT  # A per unit of x1
    edge = 5 + 1 / S
    i = i + g * (np.clip(x - edge, 0, None) + np.clip(x + edge, None, 0))
    f, _ = figures({7: pb.staircase(v, i, 7, ISAT, X)}, x1_scale=X)
    want = g * (1 - 1 / S) / (2 * ISAT)
    assert f["pl7_6"] == pytest.approx(want, abs=1e-3) and f["pl7_0"] == pytest.approx(-want, abs=1e-3)
    assert max(abs(f[f"pl7_{k}"]) for k in range(1, 6)) < 1e-3


def test_a_cell_height_and_slope_come_back_as_the_models_errors():
    f, _ = figures(stairs_of({7: dict(height={3: 0.1}, slope={1: 1.0})}))
    assert f["ht7_3"] == pytest.approx(0.1, abs=2e-3)
    assert f["sl7_1"] == pytest.approx(1.0, abs=0.05)
    assert f["sl7_2"] == pytest.approx(0.0, abs=0.02)
    assert abs(f["ht7_2"]) < 2e-3


@pytest.mark.parametrize("scale", [X, 2 * X])
def test_the_scale_from_the_ramps_widths_agrees_with_the_positions(scale):
    v, i = transfer(7, x1_scale=scale)
    st = pb.staircase(v, i, 7, ISAT, X)
    widths = [S * (st["levels"][j + 1] - st["levels"][j]) / (2 * sl) for j, sl in enumerate(st["slopes"])]
    assert np.median(widths) == pytest.approx(scale, rel=0.03)  # a factor 2 shows in both routes alike


def test_a_missing_cell_is_a_whole_spacing_of_error_and_one_cell_less():
    v, i = transfer(5)
    v0, i0 = transfer(2)  # one cell only: a staircase of code 5 with three cells gone
    st = pb.staircase(v, i - (i - np.interp(v, v0, i0)), 5, ISAT, X)
    assert st["cells"] == 1
    f = pb.errors({5: st}, ISAT, S, X)
    assert f["bp_err_n5"] == pb.MISSING and f["pwl_error"] == pb.MISSING


def test_crossings_within_a_ripple_are_one_and_far_apart_are_none():
    x = np.arange(0, 0.05, 0.0005)  # V, the sweep step
    y = x.copy()
    y[50:53] = [0.0251, 0.0249, 0.0252]  # a transient's ripple across the level 0.025 (1 mV wide)
    assert pb._cross(x, y, 0.025) == pytest.approx(0.025, abs=0.0006)
    y2 = np.where(x < 0.025, x, 0.05 - x)  # up then down: two crossings 20 mV apart
    assert pb._cross(x, y2, 0.015) is None
    assert pb._cross(x, y, 2.0) is None


def test_decoder_figures_count_wrong_and_weak_levels():
    vdd = 1.62
    good = {(w, k): vdd * table7(w)[f"EN{k}"] for w in range(8) for k in range(6)}
    assert pb.decoder_figures(good, vdd)["dec_errors"] == 0
    flipped = dict(good)
    flipped[(2, 5)] = vdd  # code 010 enabling cell 5
    assert pb.decoder_figures(flipped, vdd)["dec_errors"] == 1
    weak = dict(good)
    weak[(6, 0)] = 0.85 * vdd  # a high below 90 % of the supply
    f = pb.decoder_figures(weak, vdd)
    assert f["dec_errors"] == 1 and f["dec_voh"] == pytest.approx(0.85 * vdd)
    missing = dict(good)
    del missing[(0, 0)]
    assert pb.decoder_figures(missing, vdd)["dec_errors"] == 1


def test_table7_enables_and_the_off_codes():
    assert [sum(table7(w)[f"EN{k}"] for k in range(6)) for w in range(8)] == [0, 1, 2, 3, 4, 5, 6, 0]
    assert [table7(w)["O6"] for w in range(8)] == [0] * 7 + [1]


def test_isup_hand_against_the_sum_written_out():
    sz = pwl.PwlSizing()
    isat = 2e-6 * 2 / 7
    u = 11 * isat
    # OTA tails 8 x 2 x 1 uA, IBIAS, VCN/VCP/PB branches, MR at 6 Isat, six copies of 11/3 x 6 Isat,
    # six cells' thresholds (2k+1) u + Isat, 2 Isat and Ioffout Isat
    hand = 16e-6 + 2e-6 + 3 * isat + 6 * isat + 6 * (11 / 3) * 6 * isat + sum((2 * k + 1) * u + 4 * isat for k in range(6))
    assert pb.isup_hand(sz, 6) == pytest.approx(hand, rel=1e-9)
    assert hand == pytest.approx(338.57e-6, rel=1e-3)
    assert pb.isup_hand(sz, 0) == pytest.approx(16e-6 + 2e-6 + 3 * isat)  # off: no shift, no cells
    # at x1 = -8 units the OTA adds 8 Isat to the shift's 6: I_R = 14 Isat through MR and the copies
    at_m8 = 16e-6 + 2e-6 + 3 * isat + 14 * isat + 6 * (11 / 3) * 14 * isat + sum((2 * k + 1) * u + 4 * isat for k in range(6))
    assert pb.isup_hand(sz, 6, -8.0) == pytest.approx(at_m8, rel=1e-9)
    assert pb.isup_hand(sz, 6, 7.0) == pytest.approx(pb.isup_hand(sz, 6, 6.0))  # R cut off above x1 = 6


def test_compliance_is_the_half_width_inside_the_tolerance():
    v = np.linspace(0.575, 1.375, 401)
    i = np.where(np.abs(v - 0.975) < 0.3, 1e-6, 2e-6)
    assert pb.compliance(v, i, 0.975, 0.01e-6) == pytest.approx(0.3, abs=0.003)


@pytest.mark.parametrize("n", [1, 8, 0, True, 2.5, "7"])
def test_a_code_outside_2_to_7_is_named(n):
    with pytest.raises(BelayError, match=repr(n).replace(".", r"\.")):
        pb.code_word(n)


def test_code_words_are_table7s():
    assert [pb.code_word(n) for n in pb.CODES] == [1, 2, 3, 4, 5, 6]


CELL_SIGMA = [0.003, 0.003, 0.003, 0.003, 0.003, 0.009]  # one cell three times the others


def _samples(order, seed=3, n=600):
    """Monte Carlo samples with a common breakpoint offset (0.01 of the spacing), per-cell breakpoint
    and height errors of CELL_SIGMA in `order` (a permutation of the cells), a common height of 0.005
    and slopes of 0.03 in every cell."""
    rng = np.random.default_rng(seed)
    sig = np.array(CELL_SIGMA)[list(order)]
    out = []
    for s in range(n):
        common, ch = rng.normal(0, 0.01), rng.normal(0, 0.005)
        d = {f"bp7_{j}": common + rng.normal(0, sig[j]) for j in range(6)}
        d.update({f"ht7_{j}": ch + rng.normal(0, sig[j]) for j in range(6)})
        d.update({f"sl7_{j}": rng.normal(0, 0.03) for j in range(6)})
        out.append(dict(d, pwl_error=0.01 * (s % 7), seed=s))
    return out


@pytest.mark.parametrize("order", [range(6), range(5, -1, -1)])
def test_mc_stats_judge_the_worst_cell_in_either_order(order):
    """The worst cell's own sigma, not the pool's: a cell of 0.9 % among cells of 0.3 % gives about
    0.9 % wherever it sits (the common offset and common height taken out first; removing the mean of
    unequal cells leaves the worst about 8 % low, hence the tolerance), and the pool stays near 0.45 %."""
    st = pb.mc_stats(_samples(order))
    worst = list(order).index(5)
    for key in ("bp", "height"):
        assert st[f"mc_{key}_sigma"] == pytest.approx(0.009, rel=0.12), key
        assert st[f"mc_{key}_sigma_cell"] == worst, key
        assert st[f"mc_{key}_sigma"] == pytest.approx(max(st[f"mc_{key}_sigma_cells"]), rel=1e-5), key
        assert st[f"mc_{key}_sigma_pool"] < 0.6 * st[f"mc_{key}_sigma"], key
    assert st["mc_slope_sigma"] == pytest.approx(0.03, rel=0.15)
    assert st["mc_offset_sigma"] == pytest.approx(0.02, rel=0.12)  # x1 units: twice the fraction of spacing
    assert st["mc_common_height_sigma"] == pytest.approx(0.005, rel=0.12)
    assert st["mc_pwl_error_max"] == pytest.approx(0.06) and st["mc_samples"] == 600
    with pytest.raises(BelayError, match="1 Monte Carlo samples"):
        pb.mc_stats(_samples(order, n=1))


def test_measured_sigma_puts_this_blocks_errors_in_place_of_the_budget():
    """Per-cell sigmas, the common height (spread of each sample's mean height) and the common offset
    from the samples; the OTA offsets and gains from the oscillator unit's run; the leak stays the
    budget's. Planted: a common height of 0.01 on top of 0.002 per cell."""
    from belay import design as dsg
    from belay.sizing import as_built
    d = dsg.load()
    rng = np.random.default_rng(4)
    samples = []
    for s in range(400):
        c = rng.normal(0, 0.01)
        d_ = {f"bp7_{j}": rng.normal(0, 0.004) for j in range(6)}
        d_.update({f"ht7_{j}": c + rng.normal(0, 0.002) for j in range(6)})
        d_.update({f"sl7_{j}": rng.normal(0, 0.03) for j in range(6)})
        samples.append(dict(d_, pwl_error=0.0, seed=s))
    st = pb.mc_stats(samples)
    sig = pb.measured_sigma(st, samples, d)
    assert sig["gain_d1"] == pytest.approx(np.hypot(0.01, 0.002 / np.sqrt(6)), rel=0.1)
    assert sig["gain_d1"] == st["mc_common_height_sigma"]
    assert sig["breakpoint"] == st["mc_bp_sigma_cells"] and sig["offset_f"] == st["mc_offset_sigma"]
    assert sig["height"] == st["mc_height_sigma_cells"] and sig["slope"] == st["mc_slope_sigma_cells"]
    ota = as_built(d)["sigma"]
    for k in ("offset_a", "offset_servo", "gain_b", "gain_c"):
        assert sig[k] == ota[k], k
    assert sig["leak"] == d["errors"]["leak"]


def _corner_figs(n, dc=0.0, dh=0.0, ds=0.0):
    return {**{f"bp{n}_{j}": dc for j in range(n - 1)}, **{f"ht{n}_{j}": dh for j in range(n - 1)},
            **{f"sl{n}_{j}": ds for j in range(n - 1)}}


@pytest.mark.parametrize("order", [("clean", "broken"), ("broken", "clean")])
def test_the_forecast_judges_each_corner_by_its_own_errors_in_either_order(order):
    """Two corners in one model batch: one without error shows both scrolls from every start, one whose
    cell lost 95 % of its height (the equilibria fall onto the ramp) does not; the verdict follows the
    corner, not its place in the batch."""
    from belay import design as dsg
    figs = {"clean": _corner_figs(2), "broken": _corner_figs(2, dh=-0.95)}
    fc = pb.forecast({k: figs[k] for k in order}, dsg.load(), draws=8, codes=(2,))
    assert fc["clean"]["fc_p2"] == 1.0 and fc["clean"]["fc_codes_missed"] == 0
    assert fc["broken"]["fc_p2"] < pb.FC_MIN and fc["broken"]["fc_codes_missed"] == 1


def test_the_forecast_names_a_missing_figure_and_refuses_no_corners():
    from belay import design as dsg
    figs = _corner_figs(3)
    del figs["ht3_1"]
    with pytest.raises(BelayError, match="code 3 at tt.*ht3_1"):
        pb.forecast({"tt": figs}, dsg.load(), draws=2, codes=(3,))
    with pytest.raises(BelayError, match="no corners"):
        pb.forecast({}, dsg.load(), draws=2)


@pytest.mark.parametrize("order", [("fast", "slow", "none"), ("none", "slow", "fast")])
def test_the_slowest_corner_is_the_largest_settling_time_in_either_order(order):
    figs = {"fast": {"t10_worst": 1e-7}, "slow": {"t10_worst": 3e-6}, "none": {}}
    assert pb.slowest({k: figs[k] for k in order}) == "slow"
    assert pb.slowest({"none": {}}) is None
