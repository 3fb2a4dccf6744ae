"""The robustness study: how likely every scroll is visited within a bench length T, against T
and against each circuit error, for a coefficient set (Coefficients).

A case is one scroll count n, one set, one-sigma error magnitudes (system.SIGMA_KEYS) and a number
of draws; each draw has its own errors and its own start (uniform in |x_i| <= IC_SPREAD). The whole
case advances as one numpy batch (fixed-step RK4); each draw's x1(t) then goes through the scroll
counter (belay.model.scrolls.count, the one the circuit benches use). A draw that leaves every
attractor (|x| > system.DIVERGED) or shows a wrong count fails. Times are in tau.
"""
from dataclasses import dataclass, field

import numpy as np

from ..errors import BelayError
from . import scrolls
from .system import SPACING as SPACING_X1
from .system import (Batch, Coefficients, Servo, Speed, add_fixed, check_n, check_positive, draw_errors, draw_servo_offset,
                     initial_conditions, simulate)

DT = 0.02          # RK4 step (tau); halving it changes no figure beyond its noise (tests)
EVERY = 5          # x1 is sampled every EVERY steps for the counter (0.1 tau)
IC_SPREAD = 0.5    # starts uniform in |x_i| <= IC_SPREAD
BOUND = 50.0       # a draw whose |x| ever exceeds this is unbounded
COUNTERS = ("waveform", "exact")


@dataclass(frozen=True)
class Case:
    """One study case: `draws` fixed-seed draws of the n-scroll system with errors `sigma`, with
    or without the offset servo, and with the circuit's lags `speed` (none by default)."""
    name: str
    n: int
    coef: Coefficients
    sigma: dict = field(default_factory=dict)
    draws: int = 400
    seed: int = 1
    servo: Servo | None = None
    speed: Speed = field(default_factory=Speed)
    counter: str = "waveform"   # "waveform": scrolls.count on x1 alone (the circuit benches' counter);
                                # "exact": scrolls.count_exact on the known equilibria, moved by the servo
    fixed: dict | None = None   # systematic per-cell errors {dc, dh, ds} added to every draw (a corner's own)

    def __post_init__(self):
        check_n(self.n)
        if self.counter not in COUNTERS:
            raise BelayError(f"case {self.name!r}: counter {self.counter!r} is not one of {', '.join(COUNTERS)}")
        check_positive(draws=self.draws)
        if not isinstance(self.coef, Coefficients):
            raise BelayError(f"case {self.name!r}: coefficients {self.coef!r} are not a Coefficients set")


@dataclass
class Outcome:
    """Per-draw results of a case: counts (scrolls seen), t_all (tau; inf unless all n seen),
    bounded (bool)."""
    case: Case
    t_end: float
    counts: np.ndarray
    t_all: np.ndarray
    bounded: np.ndarray
    x1_peak: np.ndarray = None      # largest |x1| of each draw
    x1_mean_abs: np.ndarray = None  # mean |x1| of each draw
    counts_other: np.ndarray = None  # the other counter's counts (exact cases: the waveform counter's)
    t_all_other: np.ndarray = None

    def p_other(self, t_bench: float) -> float | None:
        """P(all n within t_bench) as the other counter reads the same draws (None if not counted)."""
        return None if self.t_all_other is None else float(np.mean(self.t_all_other <= t_bench))

    def p_all(self, t_bench: float) -> float:
        """Fraction of draws that visited all n scrolls within t_bench (tau)."""
        if t_bench > self.t_end:
            raise BelayError(f"bench length {t_bench} tau is past the case's simulated {self.t_end} tau")
        return float(np.mean(self.t_all <= t_bench))

    def curve(self, grid) -> list:
        """P(all n scrolls within T) for each T of `grid`."""
        return [self.p_all(T) for T in grid]

    def quantile(self, q: float) -> float:
        """The q-quantile of the time to visit all scrolls (inf if fewer than q of the draws did)."""
        return float(np.quantile(self.t_all, q))

    def summary(self, t_bench: float) -> dict:
        return {"name": self.case.name, "n": self.case.n, "coef": self.case.coef.as_dict(), "sigma": self.case.sigma,
                "servo": self.case.servo.as_dict() if self.case.servo else None,
                "speed": {"tp": self.case.speed.tp, "te": self.case.speed.te},
                "draws": self.case.draws, "seed": self.case.seed, "t_end": self.t_end,
                "p_all_bench": self.p_all(t_bench) if t_bench <= self.t_end else None,
                "p_all_end": self.p_all(self.t_end), "unbounded": int(np.sum(~self.bounded)),
                "wrong_count": int(np.sum(self.bounded & (self.counts != self.case.n))),
                "t50": self.quantile(0.5), "t90": self.quantile(0.9), "t99": self.quantile(0.99),
                "counts": np.bincount(self.counts, minlength=8).tolist(), "counter": self.case.counter,
                "p_all_bench_waveform": self.p_other(t_bench) if self.case.counter == "exact" and t_bench <= self.t_end
                else None,
                "x1_peak": float(np.max(self.x1_peak[self.bounded])) if self.x1_peak is not None and self.bounded.any() else None,
                "x1_mean_abs": float(np.mean(self.x1_mean_abs[self.bounded])) if self.x1_mean_abs is not None and self.bounded.any() else None}


def run(case: Case, t_end: float, dt: float = DT, every: int = EVERY) -> Outcome:
    """Simulate every draw of `case` to t_end (tau) and count its scrolls. Every draw starts near
    rest (x1..x3 uniform in |x_i| <= IC_SPREAD; the servo, lag and pole states at 0)."""
    check_positive(t_end=t_end, dt=dt)
    rng = np.random.default_rng(case.seed)
    err = add_fixed(draw_errors(rng, case.draws, case.n, case.sigma), case.fixed)
    x0 = initial_conditions(rng, case.draws, IC_SPREAD)
    v = draw_servo_offset(case.seed, case.draws, case.sigma) if case.servo else None
    sys = Batch.build(case.n, case.coef, case.draws, err, servo=case.servo, speed=case.speed, v=v)
    exact = case.counter == "exact"
    states = (0,) + ((1,) + ((sys.i_servo,) if case.servo else ()) if exact else ())
    t, xs, peak = simulate(sys, x0, t_end, dt=dt, every=every, states=states)
    counts, counts_w = np.zeros(case.draws, dtype=int), np.zeros(case.draws, dtype=int)
    t_all, t_all_w = np.full(case.draws, np.inf), np.full(case.draws, np.inf)
    bounded = peak < BOUND
    if exact:
        eq0 = sys.plateau_equilibria()
        spacing = SPACING_X1 * np.asarray(case.coef.d1 / case.coef.a)
    for i in np.flatnonzero(bounded):
        r = scrolls.count(t, xs[i, :, 0])
        counts_w[i] = r.count
        if r.count == case.n:
            t_all_w[i] = r.t_all
        if exact:
            eq = eq0[i]
            if case.servo:
                eq = eq[None, :] - np.clip(case.servo.k * xs[i, :, 2], -case.servo.limit, case.servo.limit)[:, None] / sys.a[i]
            r = scrolls.count_exact(t, xs[i, :, 0], xs[i, :, 1], eq, spacing=float(spacing))
            counts[i] = r.count
            if r.count == case.n:
                t_all[i] = r.t_all
    x1 = np.abs(xs[:, :, 0])
    if not exact:
        return Outcome(case, float(t_end), counts_w, t_all_w, bounded, x1.max(axis=1), x1.mean(axis=1))
    return Outcome(case, float(t_end), counts, t_all, bounded, x1.max(axis=1), x1.mean(axis=1), counts_w, t_all_w)
