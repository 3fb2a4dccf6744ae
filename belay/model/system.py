"""The jerk system with the saturated PWL series, in normalised units, batched in numpy.

    x1' = x2 - l1*x1,  x2' = x3 - l2*x2,  x3' = -a*(x1 + oa) - b*x2 - c*x3 + d1*f(x1 + of) - u
    f(x) = sum_{j=0}^{n-2} h_j * sat(s_j*(x - c_j)),  sat(u) = clip(u, -1, 1)

Optional parts of the circuit (all off by default; off, the equations above are today's exactly):
  * the offset servo (`Servo`): a slow fourth integrator x4' = (x1 + of + v)/T whose output enters
    the x3 node as u = k*x4, x4 held within |k x4| <= limit (an integrator that saturates: it stops
    integrating outward at the limit). It reads x1 where the PWL series does (a copy of the PWL's
    input transconductor), so it sees the PWL input offset of; v is its own offset beyond that
    (x1 units). It drives the time average of x1 + of to -v, the centre of the breakpoints, so a
    common loop offset no longer biases the scroll-to-scroll walk. Each equilibrium moves with it:
    x1 = (d1*plateau - u)/a - oa.
  * the PWL series' lag (`Speed.tp`, tau): d1*f reaches the x3 node through y' = (f - y)/tp.
  * each integrator's input pole (`Speed.te`, tau): integrator i integrates p_i, p_i' = (in_i - p_i)/te,
    in_i being the right-hand side above (an OTA whose transconductance lags).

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


@dataclass(frozen=True)
class Servo:
    """The offset servo: integrator time constant T (tau), gain k into the x3 node and the limit of
    |k x4| (both in the units of x3'). All > 0."""
    T: float
    k: float
    limit: float

    def __post_init__(self):
        check_positive(**{"servo T": self.T, "servo k": self.k, "servo limit": self.limit})

    def as_dict(self) -> dict:
        return {"T_tau": float(self.T), "k": float(self.k), "x4_limit": float(self.limit)}


@dataclass(frozen=True)
class Speed:
    """First-order lags of the circuit (tau, >= 0; 0 = instantaneous): tp the PWL series' output,
    te each integrator's input (transconductance)."""
    tp: float = 0.0
    te: float = 0.0

    def __post_init__(self):
        for name, v in (("tp (PWL lag)", self.tp), ("te (integrator pole)", self.te)):
            if isinstance(v, bool) or not isinstance(v, (int, float, np.floating)) or not np.isfinite(v) or v < 0:
                raise BelayError(f"{name}={v!r} must be a number >= 0")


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
              "leak", "offset_servo")  # leak: the same |l| on both integrators, drawn as |N(0, sigma)| (a loss is
# never negative); offset_servo: the servo's input offset v (x1 units), drawn by draw_servo_offset from a stream
# of its own, so that a case with and without the servo sees the same errors and starts


PER_CELL = ("breakpoint", "height", "slope")  # magnitudes that may be given per cell (a list of n - 1)
FIXED_KEYS = ("dc", "dh", "ds")  # systematic per-cell errors (Errors' units) added to every draw


def draw_errors(rng: np.random.Generator, batch: int, n: int, sigma: dict) -> Errors:
    """Gaussian errors with the one-sigma magnitudes `sigma` (keys from SIGMA_KEYS, missing = 0);
    breakpoint, height and slope may be one number or one per cell (n - 1 of them)."""
    unknown = set(sigma) - set(SIGMA_KEYS)
    if unknown:
        raise BelayError(f"unknown error magnitude {sorted(unknown)[0]!r} (known: {', '.join(SIGMA_KEYS)})")
    m = check_n(n) - 1
    for k, v in sigma.items():
        a = np.asarray(v, dtype=float) if not isinstance(v, (str, bytes)) else np.array(np.nan)
        if a.shape not in ((), (m,)) or (a.shape and k not in PER_CELL):
            raise BelayError(f"error magnitude {k}={v!r} must be one number" + (f" or {m} (one per cell)" if k in PER_CELL else ""))
        if not np.all(np.isfinite(a)) or np.any(a < 0):
            raise BelayError(f"error magnitude {k}={v!r} must be >= 0")
    g = lambda k, shape: rng.standard_normal(shape) * np.asarray(sigma.get(k, 0.0), dtype=float)
    # offset_servo is not drawn here (draw_servo_offset): the draws of every other error keep their order
    return Errors(dc=g("breakpoint", (batch, m)), dh=g("height", (batch, m)), ds=g("slope", (batch, m)),
                  ga=g("gain_a", batch), gb=g("gain_b", batch), gc=g("gain_c", batch), gd=g("gain_d1", batch),
                  oa=g("offset_a", batch), of=g("offset_f", batch),
                  l1=np.abs(g("leak", batch)), l2=np.abs(g("leak", batch)))


def for_code(sigma: dict, n: int) -> dict:
    """`sigma` for code n: a per-cell list whose length is not n - 1 (the seven-scroll code's six
    cells, given for a smaller code) becomes its largest value."""
    m = check_n(n) - 1
    return {k: (float(np.max(v)) if np.ndim(v) and np.size(v) != m else v) for k, v in sigma.items()}


def add_fixed(err: Errors, fixed: dict | None) -> Errors:
    """`err` with the systematic per-cell errors `fixed` ({dc, dh, ds}: n - 1 numbers each, added to
    every draw, or one row of n - 1 per draw; Errors' units); BelayError naming a wrong key, shape or value."""
    if not fixed:
        return err
    unknown = set(fixed) - set(FIXED_KEYS)
    if unknown:
        raise BelayError(f"unknown systematic error {sorted(unknown)[0]!r} (known: {', '.join(FIXED_KEYS)})")
    b, m = err.dc.shape
    out = {}
    for k in FIXED_KEYS:
        try:
            a = np.asarray(fixed.get(k, np.zeros(m)), dtype=float)
        except (TypeError, ValueError):
            a = np.array(np.nan)
        if a.shape not in ((m,), (b, m)) or not np.all(np.isfinite(a)):
            raise BelayError(f"systematic error {k}={fixed.get(k)!r} must be {m} finite numbers (one per cell) "
                             f"or {b} rows of them (one per draw)")
        out[k] = getattr(err, k) + (a[None, :] if a.ndim == 1 else a)
    return Errors(dc=out["dc"], dh=out["dh"], ds=out["ds"], ga=err.ga, gb=err.gb, gc=err.gc, gd=err.gd,
                  oa=err.oa, of=err.of, l1=err.l1, l2=err.l2)


def draw_servo_offset(seed: int, batch: int, sigma: dict) -> np.ndarray:
    """The servo's input offsets v (B,), one sigma sigma['offset_servo'] (x1 units), from the
    stream (seed, 1): apart from draw_errors' stream, so the other errors and the starts of a case
    are the same with and without the servo."""
    return np.random.default_rng((seed, 1)).standard_normal(batch) * sigma.get("offset_servo", 0.0)


@dataclass
class Batch:
    """B copies of the system, each with its own coefficients and PWL cells (arrays, batch first).
    The state is (x1, x2, x3) and, when present, x4 (servo), y (PWL lag) and p1..p3 (integrator
    poles), in that order (`dim`, `i_servo`, `i_lag`, `i_pole`)."""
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
    linear: bool = False  # f = 0 (for the estimator's exact tests)
    servo: Servo | None = None
    speed: Speed = field(default_factory=Speed)
    v: np.ndarray | None = None          # (B,) servo input offsets (x1 units)

    @classmethod
    def build(cls, n: int, coef: Coefficients, batch: int, errors: Errors | None = None,
              linear: bool = False, servo: Servo | None = None, speed: Speed | None = None,
              v: np.ndarray | None = None) -> "Batch":
        n = check_n(n)
        e = errors or Errors.zero(batch, n)
        if e.dc.shape != (batch, n - 1):
            raise BelayError(f"errors for {e.dc.shape} cells, expected {(batch, n - 1)}")
        one = np.ones(batch)
        return cls(n=n, a=coef.a * (1 + e.ga), b=coef.b * (1 + e.gb), c=coef.c * (1 + e.gc),
                   d1=coef.d1 * (1 + e.gd), cj=breakpoints(n)[None, :] + SPACING * e.dc,
                   hj=1 + e.dh, sj=coef.s * (1 + e.ds), oa=e.oa * one, of=e.of * one, l1=e.l1 * one,
                   l2=e.l2 * one, linear=linear, servo=servo, speed=speed or Speed(),
                   v=(np.zeros(batch) if v is None else np.asarray(v, dtype=float) * one) if servo else None)

    @property
    def size(self) -> int:
        return len(self.a)

    @property
    def i_servo(self):
        return 3 if self.servo else None

    @property
    def i_lag(self):
        return 3 + bool(self.servo) if self.speed.tp > 0 else None

    @property
    def i_pole(self):
        return 3 + bool(self.servo) + (self.speed.tp > 0) if self.speed.te > 0 else None

    @property
    def dim(self) -> int:
        """States per member: 3, +1 servo, +1 PWL lag, +3 integrator poles."""
        return 3 + bool(self.servo) + (self.speed.tp > 0) + 3 * (self.speed.te > 0)

    def start(self, x0: np.ndarray) -> np.ndarray:
        """The full state (B, dim) of a start x0 (B, 3) of x1..x3: the servo, lag and pole states at
        rest (0), as the chip starts."""
        x0 = np.asarray(x0, dtype=float)
        if x0.shape[1] == self.dim:
            return x0.copy()
        if x0.shape[1] != 3:
            raise BelayError(f"start of {x0.shape[1]} states, expected 3 or {self.dim}")
        return np.concatenate([x0, np.zeros((len(x0), self.dim - 3))], axis=1)

    def hold(self, x: np.ndarray) -> np.ndarray:
        """x with the servo's x4 clipped to |k x4| <= limit (an integrator that saturates; in place)."""
        if self.servo:
            held = self.servo.limit / self.servo.k
            np.clip(x[:, 3], -held, held, out=x[:, 3])
        return x

    def servo_out(self, x: np.ndarray) -> np.ndarray:
        """u = k x4 (B,) into the x3 node, held within the limit (zeros without the servo)."""
        if not self.servo:
            return np.zeros(len(x))
        return np.clip(self.servo.k * x[:, 3], -self.servo.limit, self.servo.limit)

    def plateau_equilibria(self) -> np.ndarray:
        """(B, n) x1 of each plateau's equilibrium with the servo at rest: a (x1 + oa) = d1 P_k,
        P_k = sum of the heights of the cells below minus those above (plateau k = 0..n-1)."""
        m = self.n - 1
        below = np.tril(np.ones((m + 1, m)), -1)   # plateau k lies above cells j < k
        plateau = self.hj @ (2 * below - 1).T      # (B, n)
        return self.d1[:, None] * plateau / self.a[:, None] - self.oa[:, None]

    def equilibrium_shift(self, x: np.ndarray) -> np.ndarray:
        """How far (x1 units, (B,)) the servo has moved every equilibrium at states x: -u/a."""
        return -self.servo_out(x) / self.a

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
        """dx/dt for states x (B, dim)."""
        out = np.empty_like(x)
        if self.dim == 3:  # the plain system, written as it always was (its figures stay bit for bit)
            out[:, 0] = x[:, 1] - self.l1 * x[:, 0]
            out[:, 1] = x[:, 2] - self.l2 * x[:, 1]
            out[:, 2] = self.d1 * self.f(x[:, 0]) - self.a * (x[:, 0] + self.oa) - self.b * x[:, 1] - self.c * x[:, 2]
            return out
        fx = self.f(x[:, 0])
        if self.i_lag is not None:
            y = x[:, self.i_lag]
            out[:, self.i_lag] = (fx - y) / self.speed.tp
            fx = y
        ins = np.empty((len(x), 3))
        ins[:, 0] = x[:, 1] - self.l1 * x[:, 0]
        ins[:, 1] = x[:, 2] - self.l2 * x[:, 1]
        ins[:, 2] = self.d1 * fx - self.a * (x[:, 0] + self.oa) - self.b * x[:, 1] - self.c * x[:, 2]
        if self.servo:
            ins[:, 2] -= self.servo_out(x)
            drive = (x[:, 0] + self.of + self.v) / self.servo.T
            held = self.servo.limit / self.servo.k
            stop = ((x[:, 3] >= held) & (drive > 0)) | ((x[:, 3] <= -held) & (drive < 0))
            out[:, 3] = np.where(stop, 0.0, drive)
        if self.i_pole is not None:
            p = x[:, self.i_pole:self.i_pole + 3]
            out[:, self.i_pole:self.i_pole + 3] = (ins - p) / self.speed.te
            out[:, :3] = p
        else:
            out[:, :3] = ins
        return out

    def jvp(self, x: np.ndarray, q: np.ndarray) -> np.ndarray:
        """The Jacobian at states x (B, dim) times tangent vectors q (B, dim, k)."""
        dfx = self.df(x[:, 0])[:, None]
        if self.dim == 3:
            j31 = (-self.a + self.d1 * dfx[:, 0])[:, None]
            return np.stack([q[:, 1] - self.l1[:, None] * q[:, 0], q[:, 2] - self.l2[:, None] * q[:, 1],
                             j31 * q[:, 0] - self.b[:, None] * q[:, 1] - self.c[:, None] * q[:, 2]], axis=1)
        out = np.empty_like(q)
        col = lambda v: v[:, None]
        fq = dfx * q[:, 0]
        if self.i_lag is not None:
            out[:, self.i_lag] = (fq - q[:, self.i_lag]) / self.speed.tp
            fq = q[:, self.i_lag]
        ins = [q[:, 1] - col(self.l1) * q[:, 0], q[:, 2] - col(self.l2) * q[:, 1],
               col(self.d1) * fq - col(self.a) * q[:, 0] - col(self.b) * q[:, 1] - col(self.c) * q[:, 2]]
        if self.servo:
            live = np.abs(self.servo.k * x[:, 3]) < self.servo.limit
            ins[2] = ins[2] - col(self.servo.k * live) * q[:, 3]
            out[:, 3] = q[:, 0] / self.servo.T
        if self.i_pole is not None:
            for i in range(3):
                out[:, self.i_pole + i] = (ins[i] - q[:, self.i_pole + i]) / self.speed.te
                out[:, i] = q[:, self.i_pole + i]
        else:
            for i in range(3):
                out[:, i] = ins[i]
        return out

    def jacobian(self, x: np.ndarray) -> np.ndarray:
        """Jacobian (B, dim, dim) at states x (B, dim)."""
        return self.jvp(x, np.repeat(np.eye(self.dim)[None], self.size, axis=0))

    @classmethod
    def concat(cls, parts: list) -> "Batch":
        """One batch of several (different n allowed): cells padded to the largest n with zero
        height, so every member advances in the same numpy step. `n` becomes the largest."""
        m = max(p.n for p in parts) - 1
        if len({(p.servo, p.speed) for p in parts}) > 1:
            raise BelayError("a batch joins members of one servo and one speed only")
        pad = lambda v, fill: np.pad(v, ((0, 0), (0, m - v.shape[1])), constant_values=fill)
        cat = lambda key: np.concatenate([getattr(p, key) for p in parts])
        return cls(n=m + 1, a=cat("a"), b=cat("b"), c=cat("c"), d1=cat("d1"),
                   cj=np.concatenate([pad(p.cj, 0.0) for p in parts]),
                   hj=np.concatenate([pad(p.hj, 0.0) for p in parts]),
                   sj=np.concatenate([pad(p.sj, 1.0) for p in parts]),
                   oa=cat("oa"), of=cat("of"), l1=cat("l1"), l2=cat("l2"), linear=parts[0].linear,
                   servo=parts[0].servo, speed=parts[0].speed, v=cat("v") if parts[0].servo else None)

    def take(self, idx) -> "Batch":
        """The sub-batch of draws `idx`."""
        pick = lambda v: v[idx]
        return replace(self, a=pick(self.a), b=pick(self.b), c=pick(self.c), d1=pick(self.d1), cj=pick(self.cj),
                       hj=pick(self.hj), sj=pick(self.sj), oa=pick(self.oa), of=pick(self.of), l1=pick(self.l1),
                       l2=pick(self.l2), v=None if self.v is None else pick(self.v))


def rk4_step(sys: Batch, x: np.ndarray, dt: float) -> np.ndarray:
    """One classical Runge-Kutta step of every member of the batch (the servo's x4 then held
    within its limit, Batch.hold)."""
    k1 = sys.rhs(x)
    k2 = sys.rhs(x + 0.5 * dt * k1)
    k3 = sys.rhs(x + 0.5 * dt * k2)
    k4 = sys.rhs(x + dt * k3)
    return sys.hold(x + dt / 6.0 * (k1 + 2 * k2 + 2 * k3 + k4))


def simulate(sys: Batch, x0: np.ndarray, t_end: float, dt: float = 0.02, every: int = 5, states=(0, 1, 2)):
    """Integrate from x0 (B, 3: x1..x3, the other states from rest; or B, dim) to t_end with fixed
    step dt. Return (t (K,), x (B, K, len(states)), peak (B,)): the chosen states sampled every
    `every` steps from t = 0, and each member's largest |x1|, |x2|, |x3| (a diverging member shows
    as a large or non-finite peak)."""
    check_positive(t_end=t_end, dt=dt, every=every)
    steps = int(round(t_end / dt))
    x = sys.start(x0)
    cols = list(states)
    out = [x[:, cols].copy()]
    peak = np.abs(x[:, :3]).max(axis=1)
    for k in range(1, steps + 1):
        x = rk4_step(sys, x, dt)
        if k % every == 0:
            out.append(x[:, cols].copy())
            peak = np.fmax(peak, np.abs(x[:, :3]).max(axis=1))
            if peak.max() > DIVERGED:  # hold a diverging member at the bound (it stays flagged by peak)
                x = np.clip(np.nan_to_num(x, nan=DIVERGED), -DIVERGED, DIVERGED)
    xs = np.stack(out, axis=1)
    return np.arange(xs.shape[1]) * dt * every, xs, peak


def initial_conditions(rng: np.random.Generator, batch: int, spread: float = 0.5) -> np.ndarray:
    """Starts (B, 3) drawn uniformly in the box |x_i| <= spread around the origin: the circuit
    starts from rest (all states near zero) with noise or a small kick."""
    return rng.uniform(-spread, spread, (batch, 3))
