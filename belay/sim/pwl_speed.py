"""Speed of the PWL series: IOUT's response to steps of X1 and its small-signal bandwidth.

The model (belay.model.system.Speed) gives the PWL series one first-order lag tp on its output; the
design allows tp = speed.pwl_lag_tau x tau (spec/design.yaml). This bench measures, for the
seven-scroll code, the steps a designer looks at (x1 in model units of the design's x1 scale):

  cross_up, cross_dn   0 -> 2 and 2 -> 0: plateau centre to plateau centre across the breakpoint at +1
  ramp                 small step on the ramp of the breakpoint at +1 (+/- RAMP_FRAC of its half-width):
                       the linear response
  cutoff_hi            7.5 -> 4: out of the cut-off beyond the outer breakpoint at +5 (the replication
                       node R carries no current there) back across that breakpoint
  cutoff_lo            -7.5 -> -4: in from beyond the outer breakpoint at -5
  into_cutoff          4 -> 7.5 (reported with the others)

Each measured step is preceded by a move to its starting level and a hold of T_HOLD; the step has a
linear edge of T_EDGE. Figures per step (times from the middle of the edge, in s; levels as a
fraction of the step |I_final - I_start|):
  t10_<step>    the last time IOUT is outside +/-10 % of the step around its final value
  wrong_<step>  the largest excursion of IOUT against the step's direction, beyond its start, as a
                fraction of the model's step (ideal_step: a step that has not settled within its hold
                has no measured size)
  area_<step>   the effective first-order lag: the integral of (1 - y) with y = (I - I_start) /
                (I_final - I_start), from the middle of the edge (= tp for a first-order lag)
The worst of each: t10_worst (largest), wrong_worst (largest), and t10_limit = ln(10) tp: the
settling time to 10 % of the model's allowed lag.
Second route (AC analysis on the same ramp, X1 at its centre): ac_f3db (Hz, where |IOUT/V(X1)|
falls to 1/sqrt(2) of its low-frequency value), ac_delay (s, the group delay -dphi/domega at the
lowest frequencies) and xc_lag = area_ramp / ac_delay: the step's area and the group delay are the
same sum of time constants for a linear response.
"""
from pathlib import Path

import numpy as np

from ..errors import BelayError

STEPS = (("cross_up", 0.0, 2.0), ("cross_dn", 2.0, 0.0), ("ramp", None, None),
         ("cutoff_hi", 7.5, 4.0), ("cutoff_lo", -7.5, -4.0), ("into_cutoff", 4.0, 7.5))
RAMP_AT = 1.0       # the breakpoint (model units) of the ramp step and the AC analysis (the bench passes
                    # where its DC sweep found it)
RAMP_FRAC = 0.5     # the ramp step spans +/- this share of the ramp's half-width 1/s
T_HOLD = 3e-6       # s, each level is held this long
T_EDGE = 1e-9       # s, the step's edge
T_MAX = 1e-9        # s, largest time step
SETTLE = 0.10       # the settling band: 10 % of the step
FLAT = 0.01         # the last FLAT_SPAN of a hold may move by at most this share of the step
FLAT_SPAN = 0.1     # share of the hold that must be flat (the final value is its mean)
STUCK = 0.5         # a step that has moved less than this share of the model's step has not settled
AC_FMIN, AC_FMAX, AC_PTS = 1e3, 1e10, 20   # Hz and points per decade


def levels(s: float, ramp_at: float = RAMP_AT) -> list:
    """(name, x_from, x_to) in model units for every step of STEPS (the ramp's around ramp_at, from its slope s)."""
    out = []
    for name, a, b in STEPS:
        if name == "ramp":
            half = RAMP_FRAC / s
            a, b = ramp_at - half, ramp_at + half
        out.append((name, a, b))
    return out


def waveform(s: float, vref: float, scale: float, ramp_at: float = RAMP_AT) -> tuple:
    """The X1 PWL source (times s, volts) of the whole sequence and the step times [(name, t_mid)]."""
    t, pts, marks = 0.0, [], []
    x = 0.0
    pts.append((0.0, vref))
    for name, a, b in levels(s, ramp_at):
        for target, mark in ((a, None), (b, name)):
            t0 = t + T_HOLD
            pts += [(t0, vref + x * scale), (t0 + T_EDGE, vref + target * scale)]
            if mark:
                marks.append((mark, t0 + T_EDGE / 2))
            x, t = target, t0
    pts.append((t + T_HOLD, vref + x * scale))
    return pts, marks, t + T_HOLD


def control(s: float, vref: float, scale: float, sfx: str = "", ramp_at: float = RAMP_AT) -> str:
    """The .control lines of the step transient and the AC analysis (the circuit's source Vx on X1
    and Viout on IOUT, the code already set); ramp_at: the ramp's centre (model units)."""
    pts, _, t_end = waveform(s, vref, scale, ramp_at)
    pwl = " ".join(f"{t:.6g} {v:.6g}" for t, v in pts)
    x_ac = vref + ramp_at * scale
    return (f"alter vx dc = {vref:g}\nalter @vx[pwl] = [ {pwl} ]\n"
            f"tran {T_MAX:g} {t_end:.6g} 0 {T_MAX:g}\nwrdata step{sfx}.txt v(x1) i(viout)\n"
            f"alter @vx[pwl] = [ 0 {x_ac:.6g} 1 {x_ac:.6g} ]\nalter vx dc = {x_ac:.6g}\nalter vx ac = 1\n"
            f"ac dec {AC_PTS} {AC_FMIN:g} {AC_FMAX:g}\nwrdata ac{sfx}.txt i(viout)\nalter vx ac = 0\n")


def ideal_step(x_from: float, x_to: float, s: float, isat: float, n: int = 7) -> float:
    """A, the step of IOUT the model's f gives for x1 moving from x_from to x_to (code n, slope s)."""
    from ..model.system import breakpoints
    f = lambda x: float(np.clip(s * (x - breakpoints(n)), -1, 1).sum())
    return isat * (f(x_to) - f(x_from))


def step_figures(t, i, t_mid: float, t_end: float, ideal: float | None = None) -> dict:
    """t10, wrong, area of one step: IOUT samples (t, i), the edge's middle t_mid, the hold's end t_end.
    A step whose hold ends before it settles (its last share not flat) counts as the whole hold for
    t10 and area. wrong is read against `ideal` (A, the model's step) when given, else against the
    measured step (an unsettled step's measured size would be too small)."""
    t, i = np.asarray(t, float), np.asarray(i, float)
    before = (t >= t_mid - FLAT_SPAN * T_HOLD) & (t < t_mid - T_EDGE)
    tail = (t >= t_end - FLAT_SPAN * T_HOLD) & (t <= t_end)
    if before.sum() < 2 or tail.sum() < 2:
        raise BelayError(f"step at {t_mid:.4g} s: too few samples before it or at the end of its hold")
    i0, i1 = float(i[before].mean()), float(i[tail].mean())
    step = i1 - i0
    if step == 0:
        raise BelayError(f"step at {t_mid:.4g} s: IOUT does not move")
    if ideal is not None and ideal == 0:
        raise BelayError(f"step at {t_mid:.4g} s: the model's step is 0 A")
    ref = step if ideal is None else ideal
    stuck = ideal is not None and (np.sign(ideal) != np.sign(step) or abs(step) < STUCK * abs(ideal))
    if np.ptp(i[tail]) > FLAT * abs(ref) or stuck:  # not settled (or not moved) within its hold
        return dict(t10=float(t_end - t_mid), wrong=_wrong(t, i, t_mid, t_end, i0, ref), area=float(t_end - t_mid),
                    settled=False)
    sel = (t >= t_mid) & (t <= t_end)
    ts, y = t[sel], (i[sel] - i0) / step
    out = np.nonzero(np.abs(y - 1) > SETTLE)[0]
    t10 = float(ts[out[-1] + 1] - t_mid) if len(out) and out[-1] + 1 < len(ts) else (0.0 if not len(out) else float(t_end - t_mid))
    area = float(np.trapezoid(1 - y, ts))
    return dict(t10=t10, wrong=_wrong(t, i, t_mid, t_end, i0, ref), area=area, settled=True)


def _wrong(t, i, t_mid, t_end, i0, step) -> float:
    sel = (t >= t_mid - T_EDGE) & (t <= t_end)
    return float(max(0.0, -((i[sel] - i0) / step).min()))


def ac_figures(f, h) -> dict:
    """ac_f3db (Hz) and ac_delay (s) from the complex response h(f). BelayError if the response never
    falls to 1/sqrt(2) within the sweep or its low-frequency phase cannot be read."""
    f, h = np.asarray(f, float), np.asarray(h, complex)
    if len(f) < 4 or not np.all(np.diff(f) > 0):
        raise BelayError(f"AC response: {len(f)} points, not a rising frequency sweep")
    mag = np.abs(h)
    if mag[0] == 0:
        raise BelayError("AC response: zero at the lowest frequency (the ramp is not at the operating point)")
    low = mag / mag[0]
    below = np.nonzero(low < 1 / np.sqrt(2))[0]
    if not len(below):
        raise BelayError(f"AC response does not fall to 1/sqrt(2) below {f[-1]:.3g} Hz")
    k = below[0]
    f3 = float(np.exp(np.interp(1 / np.sqrt(2), [low[k], low[k - 1]], [np.log(f[k]), np.log(f[k - 1])])))
    ph = np.unwrap(np.angle(h / h[0]))
    w = 2 * np.pi * f
    sel = w < 0.05 * 2 * np.pi * f3   # well below the bandwidth: phase = -omega x delay
    if sel.sum() < 3:
        raise BelayError(f"AC response: fewer than 3 points below {0.05 * f3:.3g} Hz to read the group delay")
    delay = float(-np.polyfit(w[sel], ph[sel], 1)[0])
    return dict(ac_f3db=f3, ac_delay=delay)


def analyse(run_dir, s: float, vref: float, scale: float, tp_s: float, sfx: str = "", ramp_at: float = RAMP_AT,
            isat: float | None = None, own_scale: float | None = None) -> dict:
    """Every figure of the module doc from run_dir/step<sfx>.txt and ac<sfx>.txt; tp_s the model's
    allowed lag (s); ramp_at as the deck had it; isat (A) scales the model's steps that the wrong-way
    excursions are read against (None: against the measured steps), with x1 in the block's own scale
    own_scale (V per unit; default `scale`); the ramp step's model size is s Isat times its width."""
    run_dir = Path(run_dir)
    step_file, ac_file = run_dir / f"step{sfx}.txt", run_dir / f"ac{sfx}.txt"
    for p in (step_file, ac_file):
        if not p.is_file() or p.stat().st_size == 0:
            raise BelayError(f"PWL speed bench: {p} is missing or empty")
    try:
        a = np.loadtxt(step_file, skiprows=1)
        b = np.loadtxt(ac_file, skiprows=1)
    except ValueError as e:
        raise BelayError(f"PWL speed bench: unreadable data in {run_dir}: {e}") from None
    if a.ndim != 2 or a.shape[1] < 3 or b.ndim != 2 or b.shape[1] < 3:
        raise BelayError(f"PWL speed bench: {run_dir} holds too few columns or rows")
    t, iout = a[:, 0], a[:, 2]
    _, marks, _ = waveform(s, vref, scale, ramp_at)
    ends = {name: (a, b) for name, a, b in levels(s, ramp_at)}
    fig, worst_t, worst_w = {}, [], []
    for name, t_mid in marks:
        r = scale / (own_scale or scale)  # design units -> the block's own units
        xa, xb = ends[name]
        ideal = None if isat is None else (isat * s * (xb - xa) * r if name == "ramp" else ideal_step(xa * r, xb * r, s, isat))
        r = step_figures(t, iout, t_mid, t_mid - T_EDGE / 2 + T_HOLD, ideal)
        fig.update({f"t10_{name}": r["t10"], f"wrong_{name}": r["wrong"], f"area_{name}": r["area"]})
        worst_t.append(r["t10"])
        worst_w.append(r["wrong"])
    fig.update(t10_worst=max(worst_t), wrong_worst=max(worst_w), t10_limit=float(np.log(1 / SETTLE) * tp_s))
    h = b[:, 1] + 1j * b[:, 2]
    fig.update(ac_figures(b[:, 0], h))
    fig["xc_lag"] = fig["area_ramp"] / fig["ac_delay"] if fig["ac_delay"] > 0 else 0.0
    return fig


def curves(run_dir, s: float, vref: float, scale: float, sfx: str = "", every: int = 4, ramp_at: float = RAMP_AT) -> dict:
    """The normalised step responses y(t) (t from the edge's middle, in s) of every step, thinned, for the plot."""
    a = np.loadtxt(Path(run_dir) / f"step{sfx}.txt", skiprows=1)
    t, i = a[:, 0], a[:, 2]
    _, marks, _ = waveform(s, vref, scale, ramp_at)
    out = {}
    for name, t_mid in marks:
        before = (t >= t_mid - FLAT_SPAN * T_HOLD) & (t < t_mid - T_EDGE)
        end = t_mid - T_EDGE / 2 + T_HOLD
        tail = (t >= end - FLAT_SPAN * T_HOLD) & (t <= end)
        i0, i1 = i[before].mean(), i[tail].mean()
        sel = (t >= t_mid - 0.05 * T_HOLD) & (t <= t_mid + 0.5 * T_HOLD)
        out[name] = [(t[sel][::every] - t_mid).round(12).tolist(), ((i[sel][::every] - i0) / (i1 - i0)).round(5).tolist()]
    return out
