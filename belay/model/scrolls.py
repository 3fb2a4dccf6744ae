"""Count the scrolls a sampled x1(t) visits, with its offset and gain unknown (it reads model
trajectories and ngspice transients of the circuit alike).

A scroll is an oscillation of x1 around one plateau equilibrium. Between two successive
extrema of x1 lies a half-turn; its centre is their mean and its size half their difference.
Half-turns around one equilibrium are centred on it and reach about half the scroll spacing D in
size; a jump to the next scroll is centred between two equilibria and larger (0.8 D to 0.9 D).
The yardstick R comes from the waveform itself: where the sorted half-turn sizes show a step
(jumps and loops around two scrolls, 0.8 D to 0.9 D, above the scroll turns' 0.55 D), the
largest size below the first step; without one (a single scroll), the 90th percentile size of the
closed turns (two successive half-turns whose ends v0, v2 differ by less than CLOSE times their
swing: a spiral around one equilibrium closes, a jump does not). Two successive half-turns of MIN_SIZE * R
to SPLIT * R whose ends differ by less than GAP * R make a full turn around one scroll, and full
turns centred closer than GAP * R belong to one scroll (centres of one scroll spread by less than a
tenth of D). A scroll counts at the end of its first full turn. No step needs the offset or the gain of
x1.

`count_exact` is the criterion it is tested against on model trajectories, where the states and
equilibria are known: x1's extrema are where x2 changes sign; a half-turn is around equilibrium
e when its two extrema lie on either side of e and both within 0.65 spacing of it; two successive
half-turns around the same e make a turn.
"""
from dataclasses import dataclass

import numpy as np

from ..errors import BelayError

HYSTERESIS = 0.02   # an extremum counts once x1 has moved back by this fraction of its range
CLOSE = 0.3         # a closed turn: |v2 - v0| < CLOSE x (|v1 - v0| + |v2 - v1|) / 2
SPLIT = 1.35        # half-turns up to SPLIT x R are turns around a scroll (R: see above)
GAP = 1.0           # turn centres closer than GAP x R are one scroll
MIN_SIZE = 0.15     # half-turns smaller than MIN_SIZE x R are ripple, not turns
LOOP_GAP = 1.15     # half-turns this much larger than the rest are jumps or loops around two scrolls


@dataclass(frozen=True)
class Scrolls:
    """count: distinct scrolls visited; t_all: time by which all of them had been visited (the
    end of the turn that completed the last one; nan if none); centres: each scroll's centre
    (in the units of x1), ascending."""
    count: int
    t_all: float
    centres: tuple


def extrema(x: np.ndarray, hysteresis: float) -> np.ndarray:
    """Indices of the alternating extrema of `x`: a maximum is taken once x has fallen by
    `hysteresis` below it (and a minimum likewise), so ripple smaller than that is ignored.
    Only local extrema (and the ends) can be such points, so the loop runs over those alone."""
    x = np.asarray(x, dtype=float)
    d = np.sign(np.diff(x))
    cand = np.concatenate([[0], np.flatnonzero(d[1:] != d[:-1]) + 1, [len(x) - 1]])
    out, state = [], 0
    hi = lo = x[0]
    ih = il = 0
    for i in cand:
        v = x[i]
        if v > hi:
            hi, ih = v, i
        if v < lo:
            lo, il = v, i
        if state >= 0 and v < hi - hysteresis:
            out.append(ih)
            state, lo, il = -1, v, i
        elif state <= 0 and v > lo + hysteresis:
            if state == -1 or not out:
                out.append(il)
            state, hi, ih = 1, v, i
    return np.asarray(out, dtype=int)


def _check(t, x1):
    t, x1 = np.asarray(t, dtype=float), np.asarray(x1, dtype=float)
    if t.ndim != 1 or t.shape != x1.shape:
        raise BelayError(f"scroll counter: t {t.shape} and x1 {x1.shape} must be 1-D and of one length")
    if len(t) < 3 or not np.all(np.isfinite(x1)):
        raise BelayError(f"scroll counter: x1 has {len(t)} samples or non-finite values")
    if np.any(np.diff(t) <= 0):
        raise BelayError("scroll counter: time is not strictly increasing")
    return t, x1


def _visits(first: dict, centre_of) -> Scrolls:
    """Scrolls from {scroll key: time its first turn ended}."""
    if not first:
        return Scrolls(0, float("nan"), ())
    return Scrolls(len(first), float(max(first.values())), tuple(sorted(centre_of(k) for k in first)))


def half_turns(x1: np.ndarray, hysteresis: float):
    """Half-turns of x1 between successive extrema: (index of the extremum ending each, centre, size)."""
    idx = extrema(x1, hysteresis)
    v = x1[idx]
    return idx[1:], (v[1:] + v[:-1]) / 2, np.abs(np.diff(v)) / 2


def _yardstick(size: np.ndarray, closed: np.ndarray) -> float:
    """R: going up the sorted half-turn sizes from their median (a scroll turn: turns are the
    great majority), the last size before the first step of more than LOOP_GAP (jumps and loops
    around two scrolls, 0.8 D to 0.9 D, sit a step above the scroll turns' 0.55 D); without such
    a step (one scroll, no jumps), the 90th percentile size of the closed turns."""
    cs = np.sort(size)
    cs = cs[cs >= np.median(cs)]
    steps = np.flatnonzero(cs[1:] / cs[:-1] > LOOP_GAP)
    if len(steps):
        return float(cs[steps[0]])
    return float(np.percentile(closed, 90))


def count(t, x1) -> Scrolls:
    """Scrolls visited by the samples x1(t) (any offset and gain)."""
    t, x1 = _check(t, x1)
    end, centre, size = half_turns(x1, HYSTERESIS * np.ptp(x1))
    if len(end) < 2:
        return Scrolls(0, float("nan"), ())
    pair = size[1:] + size[:-1]                          # swing of each pair of half-turns
    drift = np.abs(np.diff(centre)) * 2                  # |v2 - v0| of the pair
    closed = drift < CLOSE * pair
    if not closed.any():
        return Scrolls(0, float("nan"), ())
    r = _yardstick(size, pair[closed] / 2)
    ok = (size >= MIN_SIZE * r) & (size <= SPLIT * r)
    full = ok[1:] & ok[:-1] & (drift < GAP * r)          # one full turn around one centre
    if not full.any():
        return Scrolls(0, float("nan"), ())
    c, te = ((centre[1:] + centre[:-1]) / 2)[full], t[end[1:]][full]
    order = np.argsort(c)
    grp = np.empty(len(c), dtype=int)
    grp[order] = np.concatenate([[0], np.cumsum(np.diff(c[order]) > GAP * r)])
    first = {int(k): float(te[grp == k].min()) for k in np.unique(grp)}
    return _visits(first, lambda k: float(np.mean(c[grp == k])))


def count_exact(t, x1, x2, eq, spacing: float = 2.0) -> Scrolls:
    """The reference criterion on a model trajectory with known equilibria `eq` (x1 values): (n,)
    fixed, or (K, n) one row a sample (the servo moves every equilibrium with its output)."""
    t, x1 = _check(t, x1)
    x2 = np.asarray(x2, dtype=float)
    eq = np.asarray(eq, dtype=float)
    moving = eq.ndim == 2
    if moving and eq.shape[0] != len(t):
        raise BelayError(f"scroll counter: equilibria for {eq.shape[0]} samples, x1 has {len(t)}")
    idx = np.flatnonzero(np.sign(x2[1:]) != np.sign(x2[:-1])) + 1
    first, last = {}, None
    for i0, i1 in zip(idx[:-1], idx[1:]):
        lo, hi = sorted((x1[i0], x1[i1]))
        row = eq[i1] if moving else eq
        around = [k for k, e in enumerate(row) if lo < e < hi and e - lo < 0.65 * spacing and hi - e < 0.65 * spacing]
        k = around[0] if around else None
        if k is not None and k == last:
            first.setdefault(k, t[i1])
        last = k
    centre = eq.mean(axis=0) if moving else eq
    return _visits(first, lambda k: float(centre[k]))
