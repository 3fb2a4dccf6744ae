"""The normalised model: the PWL series, the batched RK4 against a second, adaptive solver (scipy,
on the same right-hand side) and against itself at half the step, the Lyapunov estimator against exact cases, the published
exponents read from the copied fixture, and bad input."""
import numpy as np
import pytest
from scipy.integrate import solve_ivp

from belay.errors import BelayError
from belay.model import published_lle, study
from belay.model.lyapunov import spectrum
from belay.model.system import (Batch, Coefficients, Errors, breakpoints, draw_errors, equilibria,
                                initial_conditions, simulate)

SOW_SET = Coefficients(0.7, 0.7, 0.7, 0.7, 11.0)  # the statement of work's a = b = c = d1 = 0.7


def test_pwl_normalisation():
    """Breakpoints 2 apart centred on 0, plateaus 2 apart, equilibria on the plateau centres."""
    assert breakpoints(7).tolist() == [-5, -3, -1, 1, 3, 5]
    assert breakpoints(2).tolist() == [0]
    sys_ = Batch.build(7, SOW_SET, 1)
    eq = equilibria(7)
    assert eq.tolist() == [-6, -4, -2, 0, 2, 4, 6]
    f = np.array([sys_.f(np.array([e]))[0] for e in eq])
    assert np.allclose(f, eq)  # f(e) = e: with d1 = a each plateau centre is an equilibrium
    x = np.array([1.0 + 0.5 / 11])  # half-way up the ramp of the cell at c = 1
    assert sys_.f(x)[0] == pytest.approx(3 - 2 + 0.5) and sys_.df(x)[0] == pytest.approx(11)


def test_errors_enter_where_stated():
    e = Errors.zero(1, 3)
    e.dc[0, 1], e.dh[0, 0], e.of[0] = 0.1, -0.2, 0.3
    sys_ = Batch.build(3, SOW_SET, 1, e)
    assert sys_.cj[0].tolist() == pytest.approx([-1, 1.2])  # 0.1 of the spacing 2
    assert sys_.f(np.array([10.0]))[0] == pytest.approx(0.8 + 1)
    assert sys_.f(np.array([-0.3 + 1.2]))[0] == pytest.approx(0.8)  # offset on the PWL input


def test_rk4_matches_an_adaptive_solver():
    """Before chaos separates them (t <= 30 tau), the batched RK4 at the study's step follows
    scipy's DOP853 at tight tolerance to 0.1 % of the breakpoint spacing (the PWL kinks make RK4
    second order where a trajectory crosses one)."""
    sys_ = Batch.build(5, SOW_SET, 3)
    x0 = initial_conditions(np.random.default_rng(4), 3)
    t, xs, _ = simulate(sys_, x0, 30.0, dt=study.DT, every=50)
    for i in range(3):
        one = sys_.take([i])
        ref = solve_ivp(lambda _, y: one.rhs(y[None, :])[0], (0, 30), x0[i], method="DOP853",
                        t_eval=t, rtol=1e-11, atol=1e-12)
        assert np.max(np.abs(ref.y.T - xs[i])) < 2e-3


def test_halving_the_step_changes_no_figure_beyond_its_noise():
    """P(all 5 scrolls within 600 tau) and the median time to visit them, dt against dt/2, over 200
    starts: within three binomial sigmas and 15 % (chaos makes single trajectories differ, not
    their statistics)."""
    case = study.Case("step", 5, SOW_SET, draws=200, seed=8)
    full, half = study.run(case, 600.0), study.run(case, 600.0, dt=study.DT / 2, every=2 * study.EVERY)
    p, q = full.p_all(600.0), half.p_all(600.0)
    sigma = np.sqrt(max(p * (1 - p), 0.01) * 2 / 200)
    assert abs(p - q) < 3 * sigma, (p, q)
    assert full.quantile(0.3) == pytest.approx(half.quantile(0.3), rel=0.15)


def _companion(a, b, c):
    return np.array([[0, 1, 0], [0, 0, 1], [-a, -b, -c]], dtype=float)


@pytest.mark.parametrize("abc", [(0.7, 0.7, 0.7), (0.3, 1.5, 2.5)])
def test_lyapunov_spectrum_of_a_linear_system(abc):
    """f = 0: the exponents are the real parts of the companion matrix's eigenvalues."""
    a, b, c = abc
    exact = np.sort(np.linalg.eigvals(_companion(a, b, c)).real)[::-1]
    sys_ = Batch.build(3, Coefficients(a, b, c, 0.7, 11), 4, linear=True)
    lam = spectrum(sys_, initial_conditions(np.random.default_rng(1), 4), 400.0, t_discard=40.0).mean(axis=0)
    tol = 0.05 * np.abs(exact) + 0.004
    assert np.all(np.abs(lam - exact) < tol), (lam, exact)
    for wrong in (2 * lam, -lam, 0.5 * lam):  # the tolerance catches a factor of 2 or a sign
        assert not np.all(np.abs(wrong - exact) < tol)


def test_lyapunov_sum_is_minus_c_and_the_largest_is_positive():
    """The trace of the Jacobian is -c everywhere, so the exponents sum to -c; at the statement of
    work's set (a = b = c = d1 = 0.7) the three-scroll system is chaotic (largest exponent > 0,
    near the published 0.138087: PVT-Robust CMOS Programmable Chaotic Oscillator (Electronics
    2018), Section 2)."""
    sys_ = Batch.build(3, SOW_SET, 4)
    x0 = initial_conditions(np.random.default_rng(2), 4)
    total = spectrum(sys_, x0, 200.0, t_discard=20.0).sum(axis=1)
    assert np.allclose(total, -0.7, atol=1e-6)
    assert not np.allclose(2 * total, -0.7, atol=1e-6) and not np.allclose(-total, -0.7, atol=1e-6)
    lle = spectrum(sys_, x0, 700.0, t_discard=100.0, k=1).mean()
    assert 0.069 < lle < 0.276, lle  # half to twice the published 0.138087


def test_published_exponents_are_read_from_the_copied_fixture(tmp_path):
    pub = published_lle()
    assert pub == {2: 0.105422, 3: 0.138087, 4: 0.142087, 5: 0.134534, 6: 0.147785, 7: 0.148159}
    bad = tmp_path / "p.txt"
    bad.write_text("is 0.105422 to generate two-scroll, 0.138087 to generate three scrolls")
    with pytest.raises(BelayError, match="every n"):
        published_lle(bad)
    with pytest.raises(BelayError, match="missing"):
        published_lle(tmp_path / "none.txt")


@pytest.mark.parametrize("n", [1, 8, 0, 2.5, True])
def test_n_outside_2_to_7_is_refused(n):
    with pytest.raises(BelayError, match=f"n={n!r}"):
        Batch.build(n, SOW_SET, 1)


@pytest.mark.parametrize("key", ["a", "b", "c", "d1", "s"])
@pytest.mark.parametrize("value", [0.0, -0.7])
def test_zero_or_negative_coefficient_is_refused(key, value):
    with pytest.raises(BelayError, match=f"{key}={value!r}"):
        Coefficients(**{key: value})


def test_bad_error_magnitudes_are_refused():
    rng = np.random.default_rng(0)
    with pytest.raises(BelayError, match="breakpoints"):
        draw_errors(rng, 2, 7, {"breakpoints": 0.1})
    with pytest.raises(BelayError, match="height=-0.1"):
        draw_errors(rng, 2, 7, {"height": -0.1})


def test_per_cell_magnitudes_scale_each_cell_and_are_checked():
    """breakpoint, height, slope may be given per cell: each cell's draws take its own sigma (a cell
    at 0 stays exact, the others spread as given); a list of the wrong length, a negative entry or a
    list for a common error is refused, naming it."""
    rng = np.random.default_rng(3)
    sig = [0.0, 0.01, 0.0, 0.0, 0.0, 0.04]
    err = draw_errors(rng, 4000, 7, {"breakpoint": sig})
    got = err.dc.std(axis=0)
    assert got[0] == got[2] == 0.0
    assert got[1] == pytest.approx(0.01, rel=0.05) and got[5] == pytest.approx(0.04, rel=0.05)
    with pytest.raises(BelayError, match="breakpoint=.*one per cell"):
        draw_errors(rng, 2, 7, {"breakpoint": [0.01] * 5})
    with pytest.raises(BelayError, match="height=.*>= 0"):
        draw_errors(rng, 2, 7, {"height": [0.01] * 5 + [-0.01]})
    with pytest.raises(BelayError, match="gain_b=.*one number"):
        draw_errors(rng, 2, 7, {"gain_b": [0.01] * 6})


def test_for_code_takes_the_worst_cell_for_a_smaller_code():
    from belay.model.system import for_code
    sig = {"breakpoint": [0.01, 0.05, 0.02, 0.0, 0.0, 0.03], "gain_b": 0.004}
    assert for_code(sig, 7) == sig
    assert for_code(sig, 3) == {"breakpoint": 0.05, "gain_b": 0.004}
    assert for_code({"breakpoint": list(reversed(sig["breakpoint"]))}, 4) == {"breakpoint": 0.05}


def test_fixed_errors_are_added_to_every_draw_or_per_draw():
    from belay.model.system import Errors, add_fixed
    e = Errors.zero(3, 4)
    out = add_fixed(e, {"dc": [0.1, 0.0, -0.2], "ds": [[0.0, 0.0, 0.1]] * 3})
    assert np.allclose(out.dc, [[0.1, 0.0, -0.2]] * 3) and np.allclose(out.ds[:, 2], 0.1) and not out.dh.any()
    assert add_fixed(e, None) is e
    with pytest.raises(BelayError, match="unknown systematic error 'dx'"):
        add_fixed(e, {"dx": [0, 0, 0]})
    with pytest.raises(BelayError, match="dh=.*3 finite numbers"):
        add_fixed(e, {"dh": [0.1, 0.2]})
    with pytest.raises(BelayError, match="dc=.*3 finite numbers"):
        add_fixed(e, {"dc": [0.1, float("nan"), 0.0]})


def test_jacobian_and_tangent_against_finite_differences():
    """The analytic Jacobian (with errors and leaks) against central differences of rhs, away from
    the kinks; the tangent map of the estimator equals J @ q."""
    from belay.model.lyapunov import _tangent
    rng = np.random.default_rng(5)
    err = draw_errors(rng, 3, 6, {"breakpoint": 0.02, "height": 0.02, "gain_b": 0.05, "offset_a": 0.1, "leak": 0.01})
    sys_ = Batch.build(6, SOW_SET, 3, err)
    x = np.array([[0.37, 0.2, -0.1], [3.01, -0.4, 0.5], [-5.6, 0.1, 0.3]])
    jac, h = sys_.jacobian(x), 1e-6
    for k in range(3):
        dx = np.zeros(3)
        dx[k] = h
        fd = (sys_.rhs(x + dx) - sys_.rhs(x - dx)) / (2 * h)
        assert np.allclose(jac[:, :, k], fd, atol=1e-6)
    q = rng.standard_normal((3, 3, 2))
    assert np.allclose(_tangent(sys_, x, q), jac @ q)


# --- the offset servo and the lags ---------------------------------------------------------------
from belay.model import scrolls  # noqa: E402
from belay.model.system import Servo, Speed, draw_servo_offset  # noqa: E402

# Computed by the model before the servo and the lags existed (commit 25b3dbd, study.run and
# lle_table of that commit, the arguments below): the model with the servo off and tp = te = 0
# must give them bit for bit.
REF_SIGMA = {"breakpoint": 0.01, "height": 0.01, "slope": 0.02, "gain_d1": 0.005, "offset_a": 0.02, "offset_f": 0.01,
             "leak": 0.002, "gain_b": 0.004, "gain_c": 0.004, "gain_a": 0.003}
REF_COUNTS = [3, 5, 5, 3, 5, 5, 5, 5, 5, 5, 5, 4]
REF_T_ALL = [np.inf, 464.80000000000007, 273.6, np.inf, 114.2, 164.4, 204.90000000000003, 328.7, 140.2, 232.7, 267.8,
             np.inf]
REF_PEAK = [5.137177449191, 5.340502474639, 5.211683517648, 5.339730286781, 5.251669667381, 5.291579655259,
            5.250700705936, 5.334054828814, 5.326386592877, 5.289740319799, 5.1593077156, 5.2037663066]
REF_LLE = {2: 0.10846892091, 3: 0.118465015157, 4: 0.13103812589, 5: 0.144183628917, 6: 0.179522182157,
           7: 0.162953221561}


def test_servo_off_and_no_lags_reproduce_the_earlier_model_exactly():
    from belay.model.__main__ import lle_table
    o = study.run(study.Case("ref", 5, Coefficients(0.8, 0.7, 0.7, 0.8, 11.0), REF_SIGMA, draws=12, seed=77), 600.0)
    assert o.counts.tolist() == REF_COUNTS
    assert o.t_all.tolist() == REF_T_ALL
    assert np.round(o.x1_peak, 12).tolist() == REF_PEAK
    lle = lle_table(SOW_SET, ics=2, t_end=300.0, t_discard=50.0)
    assert {n: round(v[0], 12) for n, v in lle.items()} == REF_LLE


def _servo_batch(n=4, batch=3, servo=Servo(300.0, 0.7, 0.5), speed=Speed(0.1, 0.05), sigma=None):
    rng = np.random.default_rng(5)
    err = draw_errors(rng, batch, n, sigma or {"breakpoint": 0.02, "height": 0.02, "gain_b": 0.05, "offset_a": 0.1,
                                                 "offset_f": 0.05, "leak": 0.01})
    return Batch.build(n, SOW_SET, batch, err, servo=servo, speed=speed, v=np.array([0.01, -0.02, 0.03][:batch]))


def test_extended_state_layout():
    assert _servo_batch(speed=Speed()).dim == 4
    assert _servo_batch(servo=None, speed=Speed(0.1, 0.0)).dim == 4
    b = _servo_batch()
    assert (b.dim, b.i_servo, b.i_lag, b.i_pole) == (8, 3, 4, 5)
    assert _servo_batch(servo=None, speed=Speed()).dim == 3


def test_extended_jacobian_against_finite_differences():
    """Servo (inside its limit), PWL lag and integrator poles: the Jacobian-vector product against
    central differences of rhs, away from the kinks."""
    b = _servo_batch()
    rng = np.random.default_rng(7)
    x = np.concatenate([[[0.37, 0.2, -0.1], [3.01, -0.4, 0.5], [-5.6, 0.1, 0.3]], rng.uniform(-0.3, 0.3, (3, 5))], axis=1)
    jac, h = b.jacobian(x), 1e-6
    for k in range(b.dim):
        dx = np.zeros(b.dim)
        dx[k] = h
        fd = (b.rhs(x + dx) - b.rhs(x - dx)) / (2 * h)
        assert np.allclose(jac[:, :, k], fd, atol=1e-6), k


def test_servo_equilibria_move_with_its_output():
    """With x2 = x3 = 0, the lag state at f and x4 fixed, x3' vanishes at x1 = (d1 P_k - u)/a - oa on
    every plateau k (plateau_equilibria, shifted by equilibrium_shift)."""
    b = _servo_batch(n=5, speed=Speed(), servo=Servo(300.0, 0.7, 0.2))
    eq = b.plateau_equilibria()
    assert eq.shape == (3, 5)
    x4 = np.array([0.2, -0.2, 5.0])  # the last is past the limit: u = 0.2
    for k in range(5):
        x = np.zeros((3, 4))
        x[:, 3] = x4
        x[:, 0] = eq[:, k] + b.equilibrium_shift(x)
        assert np.allclose(b.rhs(x)[:, 2], 0.0, atol=1e-12)
    assert b.servo_out(np.c_[np.zeros((3, 3)), x4]).tolist() == pytest.approx([0.14, -0.14, 0.2])


def test_servo_holds_at_its_limit():
    """An offset the servo cannot absorb: x4 winds up to limit/k and stops there."""
    b = _servo_batch(n=2, batch=1, servo=Servo(20.0, 1.0, 0.1), speed=Speed(), sigma={"offset_a": 0.0})
    b.oa[:] = 3.0  # pushes the attractor far off: x1 sits low for long
    t, xs, _ = simulate(b, np.zeros((1, 3)), 400.0, states=(3,))
    assert np.max(np.abs(xs)) <= 0.1 + 1e-3
    assert np.max(np.abs(xs)) > 0.099


def test_servo_removes_a_loop_offset_from_the_mean():
    """Two scrolls, a loop offset of 0.3 x1 units: without the servo the time average of x1 sits
    off the breakpoints' centre by far more than with it (which drives it to -v = 0)."""
    sig = {"offset_a": 0.0}
    mean = {}
    for servo in (None, Servo(100.0, 0.7, 0.5)):
        b = _servo_batch(n=2, batch=1, servo=servo, speed=Speed(), sigma=sig)
        b.oa[:] = 0.3
        if servo:
            b.v[:] = 0.0
        t, xs, _ = simulate(b, np.full((1, 3), 0.1), 1500.0, states=(0,))
        mean[servo is not None] = float(np.mean(xs[0, len(t) // 3:, 0]))
    assert abs(mean[True]) < 0.05 < abs(mean[False])


def test_servo_offset_has_its_own_stream():
    """The servo's offsets come from (seed, 1): the other errors and the starts of a case stay."""
    assert np.allclose(draw_servo_offset(3, 4, {"offset_servo": 0.1}), 0.1 * np.random.default_rng((3, 1)).standard_normal(4))
    assert not np.any(draw_servo_offset(3, 4, {}))


@pytest.mark.parametrize("kw, word", [({"T": 0.0}, "servo T=0.0"), ({"k": -0.5}, "servo k=-0.5"),
                                      ({"limit": 0.0}, "servo limit=0.0")])
def test_bad_servo_is_refused(kw, word):
    args = dict(T=300.0, k=0.7, limit=0.5, **{})
    args.update(kw)
    with pytest.raises(BelayError, match=word):
        Servo(**args)


@pytest.mark.parametrize("kw, word", [({"tp": -0.1}, "tp"), ({"te": -1e-3}, "te"), ({"te": float("nan")}, "te")])
def test_bad_lag_is_refused(kw, word):
    with pytest.raises(BelayError, match=word):
        Speed(**kw)


def test_exact_counter_follows_moving_equilibria():
    """A synthetic spiral around equilibria that drift by up to 1.6: with the drift given the
    counter finds all three scrolls; with the equilibria held where they started it misses some."""
    t = np.arange(0, 300, 0.05)
    eq0 = np.array([-2.0, 0.0, 2.0])
    drift = 1.6 * t / t[-1]
    which = np.minimum((t // 100).astype(int), 2)
    centre = eq0[which] + drift
    x1 = centre + 0.7 * np.sin(2 * np.pi * t / 8)
    x2 = np.cos(2 * np.pi * t / 8)
    moving = eq0[None, :] + drift[:, None]
    assert scrolls.count_exact(t, x1, x2, moving).count == 3
    assert scrolls.count_exact(t, x1, x2, eq0).count < 3
    with pytest.raises(BelayError, match="equilibria for"):
        scrolls.count_exact(t, x1, x2, moving[:-1])
