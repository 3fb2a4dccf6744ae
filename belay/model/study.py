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
from .system import Batch, Coefficients, check_n, check_positive, draw_errors, initial_conditions, simulate

DT = 0.02          # RK4 step (tau); halving it changes no figure beyond its noise (tests)
EVERY = 5          # x1 is sampled every EVERY steps for the counter (0.1 tau)
IC_SPREAD = 0.5    # starts uniform in |x_i| <= IC_SPREAD
BOUND = 50.0       # a draw whose |x| ever exceeds this is unbounded
P_CODES = 0.99     # a set serves every code when each code 2..7 shows all its scrolls in this share of starts


@dataclass(frozen=True)
class Case:
    """One study case: `draws` fixed-seed draws of the n-scroll system with errors `sigma`."""
    name: str
    n: int
    coef: Coefficients
    sigma: dict = field(default_factory=dict)
    draws: int = 400
    seed: int = 1

    def __post_init__(self):
        check_n(self.n)
        check_positive(draws=self.draws)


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
                "draws": self.case.draws, "seed": self.case.seed, "t_end": self.t_end,
                "p_all_bench": self.p_all(t_bench) if t_bench <= self.t_end else None,
                "p_all_end": self.p_all(self.t_end), "unbounded": int(np.sum(~self.bounded)),
                "wrong_count": int(np.sum(self.bounded & (self.counts != self.case.n))),
                "t50": self.quantile(0.5), "t90": self.quantile(0.9), "t99": self.quantile(0.99),
                "counts": np.bincount(self.counts, minlength=8).tolist(),
                "x1_peak": float(np.max(self.x1_peak[self.bounded])) if self.x1_peak is not None and self.bounded.any() else None,
                "x1_mean_abs": float(np.mean(self.x1_mean_abs[self.bounded])) if self.x1_mean_abs is not None and self.bounded.any() else None}


def run(case: Case, t_end: float, dt: float = DT, every: int = EVERY) -> Outcome:
    """Simulate every draw of `case` to t_end (tau) and count its scrolls."""
    check_positive(t_end=t_end, dt=dt)
    rng = np.random.default_rng(case.seed)
    err = draw_errors(rng, case.draws, case.n, case.sigma)
    x0 = initial_conditions(rng, case.draws, IC_SPREAD)
    sys = Batch.build(case.n, case.coef, case.draws, err)
    t, xs, peak = simulate(sys, x0, t_end, dt=dt, every=every, states=(0,))
    counts = np.zeros(case.draws, dtype=int)
    t_all = np.full(case.draws, np.inf)
    bounded = peak < BOUND
    for i in np.flatnonzero(bounded):
        r = scrolls.count(t, xs[i, :, 0])
        counts[i] = r.count
        if r.count == case.n:
            t_all[i] = r.t_all
    x1 = np.abs(xs[:, :, 0])
    return Outcome(case, float(t_end), counts, t_all, bounded, x1.max(axis=1), x1.mean(axis=1))


# --- the search (python -m belay.model search) ------------------------------------------------
# the grid of (a, b, c) it screens, d1 = a
SEARCH_GRID = {"a": (0.6, 0.7, 0.8, 0.9, 1.0), "b": (0.4, 0.5, 0.6, 0.7, 0.8), "c": (0.4, 0.5, 0.6, 0.7)}


def screen(coef: Coefficients, t_ref: float, draws: int = 100, seed: int = 11) -> dict:
    """Nominal screen of a set: every code 2..7 with `draws` starts to t_ref; for each the share of
    draws that are bounded and show all n scrolls within t_ref; ok_all_codes when every code has
    at least P_CODES of them and none is unbounded."""
    res = {"coef": coef.as_dict(), "codes": {}}
    for n in range(2, 8):
        o = run(Case(f"screen n={n}", n, coef, draws=draws, seed=seed + n), t_ref)
        res["codes"][n] = o.summary(t_ref)
    s7 = res["codes"][7]
    res["p7_ref"], res["t90_7"] = s7["p_all_bench"], s7["t90"]
    res["worst_p_ref"] = min(c["p_all_bench"] for c in res["codes"].values())
    res["ok_all_codes"] = res["worst_p_ref"] >= P_CODES and all(c["unbounded"] == 0 for c in res["codes"].values())
    return res
