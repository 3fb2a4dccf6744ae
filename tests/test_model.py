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
