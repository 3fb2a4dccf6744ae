"""Lyapunov exponents of the batched system: the variational equation integrated beside the
state with the same RK4 step, Gram-Schmidt (QR) renormalisation every `renorm` steps, the logs
of the stretch factors summed after a discarded transient. Exponents are per normalised time
unit (per integrator time constant tau)."""
import numpy as np

from ..errors import BelayError
from .system import Batch, check_positive


def _gram_schmidt(q: np.ndarray):
    """Orthonormalise the columns of q (B, 3, k) in place order; return (q, norms (B, k))."""
    k = q.shape[2]
    norms = np.empty((q.shape[0], k))
    for j in range(k):
        v = q[:, :, j]
        for i in range(j):
            v = v - np.sum(q[:, :, i] * v, axis=1)[:, None] * q[:, :, i]
        norms[:, j] = np.linalg.norm(v, axis=1)
        q[:, :, j] = v / norms[:, j][:, None]
    return q, norms


def _tangent(sys: Batch, x, q):
    """J(x) @ q for tangent vectors q (B, dim, k) (Batch.jvp)."""
    return sys.jvp(x, q)


def _step(sys: Batch, x, q, dt):
    """One RK4 step of the state x (B, 3) and the tangent vectors q (B, 3, k)."""
    def f(x, q):
        return sys.rhs(x), _tangent(sys, x, q)
    k1x, k1q = f(x, q)
    k2x, k2q = f(x + 0.5 * dt * k1x, q + 0.5 * dt * k1q)
    k3x, k3q = f(x + 0.5 * dt * k2x, q + 0.5 * dt * k2q)
    k4x, k4q = f(x + dt * k3x, q + dt * k3q)
    return (sys.hold(x + dt / 6 * (k1x + 2 * k2x + 2 * k3x + k4x)), q + dt / 6 * (k1q + 2 * k2q + 2 * k3q + k4q))


def spectrum(sys: Batch, x0: np.ndarray, t_end: float, t_discard: float = 100.0, dt: float = 0.01,
             renorm: int = 10, k: int = 3) -> np.ndarray:
    """The k largest Lyapunov exponents (B, k) of every member of the batch, from x0 (B, 3, the
    other states at rest; or B, dim): integrate to t_discard (state and tangents, not summed), then
    sum log stretches to t_end."""
    check_positive(t_end=t_end, dt=dt, renorm=renorm)
    if not 0 <= t_discard < t_end:
        raise BelayError(f"t_discard={t_discard} must be in 0..t_end={t_end}")
    x = sys.start(x0)
    q = np.repeat(np.eye(sys.dim)[None, :, :k], len(x), axis=0)
    n_skip, n_all = int(round(t_discard / dt)), int(round(t_end / dt))
    acc = np.zeros((len(x), k))
    for i in range(1, n_all + 1):
        x, q = _step(sys, x, q, dt)
        if i % renorm == 0:
            q, norms = _gram_schmidt(q)
            if i > n_skip:
                acc += np.log(norms)
    t_sum = (n_all // renorm - n_skip // renorm) * renorm * dt
    return acc / t_sum


def largest(sys: Batch, x0: np.ndarray, t_end: float, **kw) -> np.ndarray:
    """The largest exponent (B,) of every member of the batch."""
    return spectrum(sys, x0, t_end, k=1, **kw)[:, 0]
