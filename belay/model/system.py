"""The jerk system with the saturated PWL series, in normalised units, batched in numpy.

    x1' = x2 - l1*x1,  x2' = x3 - l2*x2,  x3' = -a*(x1 + oa) - b*x2 - c*x3 + d1*f(x1 + of)
    f(x) = sum_{j=0}^{n-2} h_j * sat(s_j*(x - c_j)),  sat(u) = clip(u, -1, 1)

Nominally c_j = 2j - (n-2) (breakpoints 2 apart, centred on 0), h_j = 1 and s_j = s, so the
n plateaus of f are 2 apart and the n equilibria (x1 = d1/a * plateau) sit at the plateau
centres. Time is in integrator time constants (t_real = tau * t). Every array has the batch
(draw or initial condition) as its first axis, so a whole study advances in one numpy step.

Errors for the robustness study (`Errors`): each cell's breakpoint moved by a fraction of the
spacing 2, its height and slope scaled, a gain error on each coefficient, an offset on each of
the two x1 paths (oa into the a path, of into the PWL input), and a leak l1, l2 of the first two
integrators (an OTA's finite output resistance: loss per tau, gm_out/gm_u), all in normalised
units. Nominally every error is zero.
"""
from dataclasses import dataclass, field, replace

import numpy as np

from ..errors import BelayError

SPACING = 2.0     # breakpoint spacing and plateau step, normalised units
DIVERGED = 1e3   # a state beyond this has left every attractor


def check_n(n) -> int:
    """The scroll count `n` as an int; BelayError unless it is 2..7."""
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or not 2 <= n <= 7:
        raise BelayError(f"scroll count n={n!r} is outside 2..7")
    return int(n)


def check_positive(**values) -> None:
    """BelayError naming the first value that is not a finite number > 0."""
    for name, v in values.items():
        arr = np.asarray(v, dtype=float)
        if not np.all(np.isfinite(arr)) or np.any(arr <= 0):
            raise BelayError(f"{name}={v!r} must be a positive number")


def breakpoints(n: int) -> np.ndarray:
    """Nominal breakpoints c_j = 2j - (n-2), j = 0..n-2."""
    n = check_n(n)
    return SPACING * np.arange(n - 1) - (n - 2)


def equilibria(n: int, ratio: float = 1.0) -> np.ndarray:
    """The n plateau equilibria x1 = (d1/a) * (2k - (n-1)), k = 0..n-1 (x2 = x3 = 0)."""
    n = check_n(n)
    return ratio * (SPACING * np.arange(n) - (n - 1))


@dataclass(frozen=True)
class Coefficients:
    """a, b, c, d1 and the PWL slope s (all > 0)."""
    a: float = 0.7
    b: float = 0.7
    c: float = 0.7
    d1: float = 0.7
    s: float = 11.0

    def __post_init__(self):
        check_positive(a=self.a, b=self.b, c=self.c, d1=self.d1, s=self.s)

    def as_dict(self) -> dict:
        return {k: float(getattr(self, k)) for k in ("a", "b", "c", "d1", "s")}


@dataclass
class Errors:
    """Per-draw circuit errors (arrays with the batch first; zeros = the ideal system).

    dc: (B, n-1) breakpoint shift / spacing; dh: (B, n-1) relative height error;
    ds: (B, n-1) relative slope error; ga, gb, gc, gd: (B,) relative coefficient gain errors;
    oa, of: (B,) offsets (normalised units) on the a path and on the PWL input;
    l1, l2: (B,) leaks of the x1 and x2 integrators (per tau)."""
    dc: np.ndarray
    dh: np.ndarray
    ds: np.ndarray
    ga: np.ndarray
    gb: np.ndarray
    gc: np.ndarray
    gd: np.ndarray
    oa: np.ndarray
    of: np.ndarray
    l1: np.ndarray
    l2: np.ndarray

    @classmethod
    def zero(cls, batch: int, n: int) -> "Errors":
        z2, z1 = np.zeros((batch, check_n(n) - 1)), np.zeros(batch)
        return cls(z2, z2.copy(), z2.copy(), *(z1.copy() for _ in range(8)))


# The error magnitudes of the study, one sigma each (see Errors for the units).
SIGMA_KEYS = ("breakpoint", "height", "slope", "gain_a", "gain_b", "gain_c", "gain_d1", "offset_a", "offset_f",
              "leak")  # leak: the same |l| on both integrators, drawn as |N(0, sigma)| (a loss is never negative)


def draw_errors(rng: np.random.Generator, batch: int, n: int, sigma: dict) -> Errors:
    """Gaussian errors with the one-sigma magnitudes `sigma` (keys from SIGMA_KEYS, missing = 0)."""
    unknown = set(sigma) - set(SIGMA_KEYS)
    if unknown:
        raise BelayError(f"unknown error magnitude {sorted(unknown)[0]!r} (known: {', '.join(SIGMA_KEYS)})")
    for k, v in sigma.items():
        if not np.isfinite(v) or v < 0:
            raise BelayError(f"error magnitude {k}={v!r} must be >= 0")
    m = check_n(n) - 1
    g = lambda k, shape: rng.standard_normal(shape) * sigma.get(k, 0.0)
    return Errors(dc=g("breakpoint", (batch, m)), dh=g("height", (batch, m)), ds=g("slope", (batch, m)),
                  ga=g("gain_a", batch), gb=g("gain_b", batch), gc=g("gain_c", batch), gd=g("gain_d1", batch),
                  oa=g("offset_a", batch), of=g("offset_f", batch),
                  l1=np.abs(g("leak", batch)), l2=np.abs(g("leak", batch)))


@dataclass
class Batch:
    """B copies of the system, each with its own coefficients and PWL cells (arrays, batch first)."""
    n: int
    a: np.ndarray
    b: np.ndarray
    c: np.ndarray
    d1: np.ndarray
    cj: np.ndarray     # (B, n-1) breakpoints
    hj: np.ndarray     # (B, n-1) heights
    sj: np.ndarray     # (B, n-1) slopes
    oa: np.ndarray
    of: np.ndarray
    l1: np.ndarray
    l2: np.ndarray
    linear: bool = field(default=False)  # f = 0 (for the estimator's exact tests)

    @classmethod
    def build(cls, n: int, coef: Coefficients, batch: int, errors: Errors | None = None,
              linear: bool = False) -> "Batch":
        n = check_n(n)
        e = errors or Errors.zero(batch, n)
        if e.dc.shape != (batch, n - 1):
            raise BelayError(f"errors for {e.dc.shape} cells, expected {(batch, n - 1)}")
        one = np.ones(batch)
        return cls(n=n, a=coef.a * (1 + e.ga), b=coef.b * (1 + e.gb), c=coef.c * (1 + e.gc),
                   d1=coef.d1 * (1 + e.gd), cj=breakpoints(n)[None, :] + SPACING * e.dc,
                   hj=1 + e.dh, sj=coef.s * (1 + e.ds), oa=e.oa * one, of=e.of * one, l1=e.l1 * one,
                   l2=e.l2 * one, linear=linear)

    @property
    def size(self) -> int:
        return len(self.a)

    def f(self, x1: np.ndarray) -> np.ndarray:
        """PWL series f at x1 (B,), including the PWL-input offset."""
        if self.linear:
            return np.zeros_like(x1)
        u = self.sj * ((x1 + self.of)[:, None] - self.cj)
        np.clip(u, -1.0, 1.0, out=u)
        return np.einsum("ij,ij->i", self.hj, u)

    def df(self, x1: np.ndarray) -> np.ndarray:
        """df/dx1 (B,): the slopes of the cells on their ramps."""
        if self.linear:
            return np.zeros_like(x1)
        u = self.sj * ((x1 + self.of)[:, None] - self.cj)
        return (self.hj * self.sj * (np.abs(u) < 1.0)).sum(axis=1)

    def rhs(self, x: np.ndarray) -> np.ndarray:
        """dx/dt for states x (B, 3)."""
        out = np.empty_like(x)
        out[:, 0] = x[:, 1] - self.l1 * x[:, 0]
        out[:, 1] = x[:, 2] - self.l2 * x[:, 1]
        out[:, 2] = self.d1 * self.f(x[:, 0]) - self.a * (x[:, 0] + self.oa) - self.b * x[:, 1] - self.c * x[:, 2]
        return out

    def jacobian(self, x: np.ndarray) -> np.ndarray:
        """Jacobian (B, 3, 3) at states x (B, 3)."""
        jac = np.zeros((self.size, 3, 3))
        jac[:, 0, 0], jac[:, 0, 1] = -self.l1, 1.0
        jac[:, 1, 1], jac[:, 1, 2] = -self.l2, 1.0
        jac[:, 2, 0] = -self.a + self.d1 * self.df(x[:, 0])
        jac[:, 2, 1] = -self.b
        jac[:, 2, 2] = -self.c
        return jac

    @classmethod
    def concat(cls, parts: list) -> "Batch":
        """One batch of several (different n allowed): cells padded to the largest n with zero
        height, so every member advances in the same numpy step. `n` becomes the largest."""
        m = max(p.n for p in parts) - 1
        pad = lambda v, fill: np.pad(v, ((0, 0), (0, m - v.shape[1])), constant_values=fill)
        cat = lambda key: np.concatenate([getattr(p, key) for p in parts])
        return cls(n=m + 1, a=cat("a"), b=cat("b"), c=cat("c"), d1=cat("d1"),
                   cj=np.concatenate([pad(p.cj, 0.0) for p in parts]),
                   hj=np.concatenate([pad(p.hj, 0.0) for p in parts]),
                   sj=np.concatenate([pad(p.sj, 1.0) for p in parts]),
                   oa=cat("oa"), of=cat("of"), l1=cat("l1"), l2=cat("l2"), linear=parts[0].linear)

    def take(self, idx) -> "Batch":
        """The sub-batch of draws `idx`."""
        pick = lambda v: v[idx]
        return replace(self, a=pick(self.a), b=pick(self.b), c=pick(self.c), d1=pick(self.d1), cj=pick(self.cj),
                       hj=pick(self.hj), sj=pick(self.sj), oa=pick(self.oa), of=pick(self.of), l1=pick(self.l1),
                       l2=pick(self.l2))


def rk4_step(sys: Batch, x: np.ndarray, dt: float) -> np.ndarray:
    """One classical Runge-Kutta step of every member of the batch."""
    k1 = sys.rhs(x)
    k2 = sys.rhs(x + 0.5 * dt * k1)
    k3 = sys.rhs(x + 0.5 * dt * k2)
    k4 = sys.rhs(x + dt * k3)
    return x + dt / 6.0 * (k1 + 2 * k2 + 2 * k3 + k4)


def simulate(sys: Batch, x0: np.ndarray, t_end: float, dt: float = 0.02, every: int = 5, states=(0, 1, 2)):
    """Integrate from x0 (B, 3) to t_end with fixed step dt. Return (t (K,), x (B, K, len(states)),
    peak (B,)): the chosen states sampled every `every` steps from t = 0, and each member's largest
    |state| (a diverging member shows as a large or non-finite peak)."""
    check_positive(t_end=t_end, dt=dt, every=every)
    steps = int(round(t_end / dt))
    x = np.array(x0, dtype=float)
    cols = list(states)
    out = [x[:, cols].copy()]
    peak = np.abs(x).max(axis=1)
    for k in range(1, steps + 1):
        x = rk4_step(sys, x, dt)
        if k % every == 0:
            out.append(x[:, cols].copy())
            peak = np.fmax(peak, np.abs(x).max(axis=1))
            if peak.max() > DIVERGED:  # hold a diverging member at the bound (it stays flagged by peak)
                x = np.clip(np.nan_to_num(x, nan=DIVERGED), -DIVERGED, DIVERGED)
    xs = np.stack(out, axis=1)
    return np.arange(xs.shape[1]) * dt * every, xs, peak


def initial_conditions(rng: np.random.Generator, batch: int, spread: float = 0.5) -> np.ndarray:
    """Starts (B, 3) drawn uniformly in the box |x_i| <= spread around the origin: the circuit
    starts from rest (all states near zero) with noise or a small kick."""
    return rng.uniform(-spread, spread, (batch, 3))
