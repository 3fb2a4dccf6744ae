"""The scroll counter that reads x1(t) with unknown offset and gain: against the exact criterion on
model trajectories (known states and equilibria), on synthetic waveforms, under offset, gain and
noise, and on a trajectory that misses one scroll."""
import numpy as np
import pytest

from belay.errors import BelayError
from belay.model import scrolls
from belay.model.system import Batch, Coefficients, equilibria, initial_conditions, simulate

SOW_SET = Coefficients(0.7, 0.7, 0.7, 0.7, 11.0)  # the statement of work's a = b = c = d1 = 0.7


@pytest.fixture(scope="module", params=["sow", "design"])
def trajectories(request):
    """Six codes x 10 fixed-seed starts of the statement of work's set and of the design's,
    1500 tau, x1 and x2 every 0.1 tau."""
    from belay import design
    coef = SOW_SET if request.param == "sow" else design.coefficients(design.load())
    ics = 10
    sys_ = Batch.concat([Batch.build(n, coef, ics) for n in range(2, 8)])
    t, xs, _ = simulate(sys_, initial_conditions(np.random.default_rng(12), sys_.size), 1500.0, states=(0, 1))
    return t, xs, ics


def test_counter_agrees_with_the_exact_criterion(trajectories):
    """Same count on every trajectory; the time all were visited within 10 % (or 20 tau) on at
    least 85 % of them (the two differ only on turns at the edge of a scroll)."""
    t, xs, ics = trajectories
    close = 0
    for i in range(xs.shape[0]):
        n = i // ics + 2
        got = scrolls.count(t, xs[i, :, 0])
        ref = scrolls.count_exact(t, xs[i, :, 0], xs[i, :, 1], equilibria(n))
        assert got.count == ref.count, (n, i, got, ref)
        assert got.count <= n
        close += abs(got.t_all - ref.t_all) <= max(20.0, 0.1 * ref.t_all)
        if got.count == n:  # the centres it found are the equilibria
            assert np.allclose(got.centres, equilibria(n), atol=0.25)
    assert close >= 0.85 * xs.shape[0]


@pytest.mark.parametrize("gain, offset", [(1.0, 0.0), (0.035, 0.9), (-0.05, 0.9), (25.0, -3.0)])
def test_offset_and_gain_do_not_change_the_count(trajectories, gain, offset):
    """As read from a circuit: x1 in volts around a reference, of either sign, plus 0.2 % noise."""
    t, xs, ics = trajectories
    rng = np.random.default_rng(3)
    for i in range(0, xs.shape[0], 3):
        x1 = xs[i, :, 0]
        v = offset + gain * x1 + 0.002 * abs(gain) * np.ptp(x1) * rng.standard_normal(len(x1))
        a, b = scrolls.count(t, x1), scrolls.count(t, v)
        assert a.count == b.count
        assert b.t_all == pytest.approx(a.t_all, abs=5.0)


def _synthetic(levels, turns=4, amp=0.8, period=9.0, dt=0.05, amps=None):
    """x1 spiralling `turns` turns around each of `levels` in turn (a jump between them), growing
    from half to all of `amp` (or of amps[i] around levels[i])."""
    seg = []
    for lv, a in zip(levels, amps or [amp] * len(levels)):
        tt = np.arange(0, turns * period, dt)
        seg.append(lv + a * (0.5 + 0.5 * tt / tt[-1]) * np.sin(2 * np.pi * tt / period))
    x = np.concatenate(seg)
    return np.arange(len(x)) * dt, x


@pytest.mark.parametrize("levels, want", [([0, 2, 4, 6, -2, -4, -6], 7), ([0, 2, 4, 6, -2, -4], 6),
                                          ([-1, 1], 2), ([0], 1), ([0, 2, 0, 2, 0], 2), ([-3, -1, 1, 3, 1, -1], 4)])
def test_synthetic_waveforms(levels, want):
    t, x = _synthetic(levels)
    r = scrolls.count(t, x)
    assert r.count == want
    assert np.allclose(r.centres, sorted(set(levels)), atol=0.2)


@pytest.mark.parametrize("share, want", [(0.25, 4), (0.1, 3)])
def test_small_turns_are_turns_and_ripple_is_not(share, want):
    """The scroll at 2 circled at `share` of the others' amplitude: at a quarter its half-turns (0.1 to
    0.2 against the others' 0.4 to 0.8) are turns and it is visited; at a tenth they are ripple."""
    t, x = _synthetic([0, 2, 4, -2], amps=[0.8, 0.8 * share, 0.8, 0.8])
    r = scrolls.count(t, x)
    assert r.count == want
    assert (2 in np.round(r.centres)) is (want == 4)


def test_a_trajectory_that_misses_one_scroll_reads_n_minus_1(trajectories):
    """Cut each full seven-scroll trajectory just before it first reaches its last scroll."""
    t, xs, ics = trajectories
    cut = 0
    for i in range(5 * ics, 6 * ics):
        r = scrolls.count(t, xs[i, :, 0])
        if r.count != 7:
            continue
        first = [scrolls.count(t[:k], xs[i, :k, 0]).count for k in np.searchsorted(t, [r.t_all - 9.0, r.t_all + 5.0])]
        assert first == [6, 7], first
        cut += 1
    assert cut >= 3  # enough of the ten reached all seven within 1500 tau to test this
    t6, x6 = _synthetic([0, 2, 4, -2, -4, -6])  # the +6 scroll missing
    assert scrolls.count(t6, x6).count == 6


def test_the_time_all_were_visited():
    t, x = _synthetic([0, 2, -2], turns=3)
    r = scrolls.count(t, x)
    assert r.count == 3
    start_last = 2 * 3 * 9.0  # the third level starts here; one turn completes it
    assert start_last < r.t_all <= start_last + 1.5 * 9.0


def test_no_oscillation_reads_zero():
    t = np.linspace(0, 100, 1001)
    assert scrolls.count(t, np.zeros_like(t)).count == 0
    assert scrolls.count(t, 0.3 * t).count == 0


@pytest.mark.parametrize("t, x, word", [([0, 1], [0, 1, 2], "one length"), ([0, 1, 1], [0, 1, 2], "increasing"),
                                        ([0, 1, 2], [0, np.nan, 2], "non-finite")])
def test_bad_waveforms_are_refused(t, x, word):
    with pytest.raises(BelayError, match=word):
        scrolls.count(np.array(t, float), np.array(x, float))
