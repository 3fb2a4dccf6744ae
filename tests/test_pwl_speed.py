"""The PWL speed bench's analysis (belay.sim.pwl_speed) on synthetic responses whose figures are known
by hand: a first-order lag tp settles to 10 % at ln(10) tp and its step's shortfall integrates to tp,
its AC response falls to 1/sqrt(2) at 1/(2 pi tp) with a group delay of tp; broken inputs fail."""
import numpy as np
import pytest

from belay.errors import BelayError
from belay.sim import pwl_speed as ps

S, VREF, SCALE = 11.0, 0.975, 0.033
I_STEP = 1e-6


def _response(taus: dict, wrong: dict | None = None, dt: float = 0.5e-9, unsettled: str | None = None):
    """IOUT(t) of the whole step sequence: each step a first-order lag of taus[name] (s), or with
    wrong[name] = A > 1 the response 1 - (1 + A x) exp(-x), x = t / tau, which first moves the wrong
    way by A exp(-(1 - 1/A)) - 1 of the step (dip(A)); every step has size I_STEP, alternating in sign."""
    pts, marks, t_end = ps.waveform(S, VREF, SCALE)
    t = np.arange(0.0, t_end, dt)
    i = np.zeros_like(t)
    level = 0.0
    for k, (name, tm) in enumerate(marks):
        prep = tm - ps.T_HOLD  # the move to the step's start: instantaneous here
        i[t >= prep] = level
        target = level + I_STEP * (1 if k % 2 == 0 else -1)
        after = t >= tm
        x = (t[after] - tm) / taus[name]
        y = 1 - (1 + (wrong or {}).get(name, 0.0) * x) * np.exp(-x)
        if name == unsettled:
            y = t[after] / t_end  # still ramping at the end of its hold
        i[after] = level + (target - level) * y
        level = target
    return t, i


def dip(a: float) -> float:
    return a * np.exp(-(1 - 1 / a)) - 1


def _files(tmp_path, t, i, f=None, h=None):
    np.savetxt(tmp_path / "step.txt", np.column_stack([t, np.full_like(t, VREF), i]), header="time v(x1) i(viout)",
               comments="")
    if f is None:
        f = np.logspace(3, 10, 141)
        h = 1 / (1 + 1j * 2 * np.pi * f * 10e-9)
    np.savetxt(tmp_path / "ac.txt", np.column_stack([f, h.real, h.imag]), header="frequency re im", comments="")


NAMES = [n for n, _, _ in ps.STEPS]


def test_a_first_order_lag_settles_at_ln10_tp_and_integrates_to_tp(tmp_path):
    tp = 20e-9
    t, i = _response({n: tp for n in NAMES})
    _files(tmp_path, t, i)
    fig = ps.analyse(tmp_path, S, VREF, SCALE, tp_s=2.5e-9)
    for n in NAMES:
        assert fig[f"t10_{n}"] == pytest.approx(np.log(10) * tp, rel=0.03), n
        assert fig[f"area_{n}"] == pytest.approx(tp, rel=0.03), n
        assert fig[f"wrong_{n}"] == pytest.approx(0.0, abs=1e-6), n
    assert fig["t10_limit"] == pytest.approx(np.log(10) * 2.5e-9)
    assert fig["ac_f3db"] == pytest.approx(1 / (2 * np.pi * 10e-9), rel=0.01)
    assert fig["ac_delay"] == pytest.approx(10e-9, rel=0.01)
    assert fig["xc_lag"] == pytest.approx(2.0, rel=0.03)  # a 20 ns step against a 10 ns AC pole: caught


@pytest.mark.parametrize("slow", [NAMES[0], NAMES[-1]])
def test_the_worst_settling_and_wrong_way_are_the_largest_in_either_order(tmp_path, slow):
    taus = {n: 5e-9 for n in NAMES}
    taus[slow] = 80e-9
    wrong = {n: 1.2 for n in NAMES}
    other = NAMES[-1] if slow == NAMES[0] else NAMES[0]
    wrong[other] = 2.3
    t, i = _response(taus, wrong)
    _files(tmp_path, t, i)
    fig = ps.analyse(tmp_path, S, VREF, SCALE, tp_s=2.5e-9)
    assert fig["t10_worst"] == fig[f"t10_{slow}"] > 5 * fig[f"t10_{other}"]
    assert fig["wrong_worst"] == pytest.approx(dip(2.3), rel=0.02) and dip(2.3) > 0.3
    assert fig["wrong_worst"] == fig[f"wrong_{other}"] > fig[f"wrong_{slow}"]


def test_a_step_still_moving_at_the_end_of_its_hold_counts_as_the_whole_hold(tmp_path):
    t, i = _response({n: 5e-9 for n in NAMES}, unsettled="cutoff_hi")
    _files(tmp_path, t, i)
    fig = ps.analyse(tmp_path, S, VREF, SCALE, tp_s=2.5e-9)
    assert fig["t10_cutoff_hi"] == pytest.approx(ps.T_HOLD, rel=0.01)
    assert fig["t10_worst"] == fig["t10_cutoff_hi"]


def test_two_poles_give_the_sum_of_their_time_constants_as_delay():
    f = np.logspace(3, 10, 141)
    t1, t2 = 10e-9, 3e-9
    h = 1 / ((1 + 2j * np.pi * f * t1) * (1 + 2j * np.pi * f * t2))
    r = ps.ac_figures(f, h)
    assert r["ac_delay"] == pytest.approx(t1 + t2, rel=0.01)
    w = 2 * np.pi * r["ac_f3db"]
    assert abs(1 / ((1 + 1j * w * t1) * (1 + 1j * w * t2))) == pytest.approx(1 / np.sqrt(2), rel=0.01)


def test_an_ac_response_that_never_falls_or_is_zero_is_refused():
    f = np.logspace(3, 6, 61)
    with pytest.raises(BelayError, match="does not fall"):
        ps.ac_figures(f, np.ones_like(f, dtype=complex))
    with pytest.raises(BelayError, match="zero"):
        ps.ac_figures(f, np.zeros_like(f, dtype=complex))
    with pytest.raises(BelayError, match="rising frequency"):
        ps.ac_figures(f[::-1], np.ones_like(f, dtype=complex))


def test_missing_empty_or_garbled_data_fail(tmp_path):
    with pytest.raises(BelayError, match="missing or empty"):
        ps.analyse(tmp_path, S, VREF, SCALE, tp_s=2.5e-9)
    t, i = _response({n: 5e-9 for n in NAMES})
    _files(tmp_path, t, i)
    (tmp_path / "ac.txt").write_text("")
    with pytest.raises(BelayError, match="missing or empty"):
        ps.analyse(tmp_path, S, VREF, SCALE, tp_s=2.5e-9)
    _files(tmp_path, t, i)
    (tmp_path / "step.txt").write_text("time v(x1) i(viout)\n0 0.9 x\n")
    with pytest.raises(BelayError, match="unreadable|too few"):
        ps.analyse(tmp_path, S, VREF, SCALE, tp_s=2.5e-9)


def test_a_step_that_does_not_move_iout_is_refused():
    t = np.linspace(0, 2 * ps.T_HOLD, 4001)
    with pytest.raises(BelayError, match="does not move"):
        ps.step_figures(t, np.zeros_like(t), ps.T_HOLD, 2 * ps.T_HOLD)


def test_the_ramp_step_and_ac_point_follow_the_measured_breakpoint():
    lv = dict((n, (a, b)) for n, a, b in ps.levels(S, ramp_at=1.2))
    assert np.mean(lv["ramp"]) == pytest.approx(1.2)
    assert lv["ramp"][1] - lv["ramp"][0] == pytest.approx(2 * ps.RAMP_FRAC / S)
    assert f"{0.975 + 1.2 * SCALE:.6g}" in ps.control(S, VREF, SCALE, ramp_at=1.2)


def test_the_models_steps_by_hand():
    """f of the seven-scroll code at s = 11: plateau centre to plateau centre is one step of 2 Isat, the
    ramp step of +/- 0.5/s units is half a step, out of the cut-off at +7.5 back to +4 one step down."""
    steps = {n: ps.ideal_step(a, b, S, 1.0) for n, a, b in ps.levels(S)}
    assert steps == pytest.approx({"cross_up": 2.0, "cross_dn": -2.0, "ramp": 1.0, "cutoff_hi": -2.0,
                                   "cutoff_lo": 2.0, "into_cutoff": 2.0})


def test_a_stuck_step_is_read_against_the_models_step():
    """IOUT that has not moved at all by the end of its hold: the whole hold, and a wrong-way dip read
    against the model's step, not against the (near zero) measured one."""
    t = np.linspace(0, 2 * ps.T_HOLD, 20001)
    tm = ps.T_HOLD
    i = np.where(t < tm, 0.0, -0.2e-6 * np.exp(-(t - tm) / 50e-9) + 1e-12 * (t - tm) / ps.T_HOLD)
    r = ps.step_figures(t, i, tm, 2 * ps.T_HOLD, ideal=1e-6)
    assert r["settled"] is False and r["t10"] == pytest.approx(ps.T_HOLD)
    assert r["wrong"] == pytest.approx(0.2, rel=0.02)
    with pytest.raises(BelayError, match="model's step is 0"):
        ps.step_figures(t, i, tm, 2 * ps.T_HOLD, ideal=0.0)
