"""Bench of the kit's per-device mismatch: matched pairs and 1:1 current mirrors of
sky130_fd_pr__nfet_01v8 and __pfet_01v8 at tt_mm, 27 C, and Pelgrom fits over the sizes.

Decks of one device type and at most DECK_INSTANCES instances (one size a deck at 100 pairs),
two run side by side: each instance copies the kit's 48 model bins, and ngspice's set-up time
grows faster than the instance count (500 instances 7 s, 1000 30 s, 2000 96 s after the
6.6 s library load), so a few hundred instances a process is the cheapest. A deck runs
`setseed`, then reads its circuit
(`source`), so every subcircuit instance draws its own mismatch, reproducibly (the same
draws as `setseed` + `mc_source`, without an unseeded first parse). Decks under one seed
would draw the same numbers (their samples come out fully correlated), so deck k of a device
takes seed*100 + 50*(0 nfet, 1 pfet) + k. Per size (W, L in um):
  pairs   2*pairs devices, source and bulk at 0, |Vds| = VDS, |Vgs| swept VG_START..VG_STOP.
          Each device's Vt and beta come from its sqrt(Id)-vs-|Vgs| line fitted over the
          window VOV above the extrapolated Vt of the median device (sqrt(Id) =
          sqrt(beta/2) (|Vgs| - Vt)); devices 2j and 2j+1 form pair j.
            sigma_vt    std of Vt1 - Vt2 of a pair                               [V]
            sigma_beta  std of (beta1 - beta2) / mean(beta1, beta2) of a pair    [fraction]
  mirrors pairs 1:1 mirrors: a diode fed I_MIRROR and an output device whose drain a
          voltage source holds at the diode's voltage.
            sigma_mirror  std of Iout/Iin - 1                                    [fraction]
            sigma_vgs     std of the |Vgs| difference of two mirrors' diodes      [V]
            gm_id         gm/Id of the first N_GMID diodes at their operating point [1/V]
Pelgrom fits: sigma = A / sqrt(W L), least squares on log(sigma): a_vt [V um], a_beta
[fraction um], each with the rms and worst relative deviation of the points (a_*_rms,
a_*_worst). The pfets are drawn upside down (source at 0, drain at -VDS, gate at -Vg): only
the terminal voltages enter the model.
What the kit models: one Gaussian Vth shift (delvto) a device, sigma 3.356 mV um/sqrt(W L
mult) for the nfet (times a small-geometry factor, 1.35 at 1/1) and 5.856 mV um/sqrt(W L
mult) for the pfet; no current-factor term. sigma_beta is therefore the part of that shift
which the sqrt(Id) line reads as a slope change (fully correlated with dVt), and the mirror
error is gm/Id times the delvto difference.
"""
import argparse
import math
import sys
import time
from pathlib import Path

import numpy as np

from ..errors import BelayError
from ..fileio import report, write_text
from . import ngspice
from .corners import Corner

SIZES = ((1, 1), (2, 0.5), (2, 2), (4, 1), (4, 4), (8, 2), (10, 2), (16, 4))  # (W, L) um
DEVICES = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
CORNER = Corner("tt_mm", 27, 1.8)
W_MIN, L_MIN = 0.42, 0.15  # um, the kit's minimum for the 1.8 V devices
MIN_PAIRS = 10
MAX_SIZES = 50  # sizes a run at most (keeps the deck seeds of one run apart)
MAX_SEED = 10**7  # deck seeds stay below 2^31
VDS = 0.9  # V, |Vds| of the pair devices (saturation)
VG_START, VG_STOP, VG_STEP = 0.2, 1.8, 0.01  # V, |Vgs| sweep
VOV = (0.15, 0.35)  # V, fit window above the extrapolated Vt (strong inversion)
I_MIRROR = 10e-6  # A, mirror input current
N_GMID = 5  # diodes whose gm/Id are read and averaged
DECK_INSTANCES = 500  # instances a deck at most (unless one size alone holds more)


# ---------------------------------------------------------------- pure functions


def extrapolated_vt(vg, i_d) -> float:
    """Vt [V] of one Id(Vgs) curve: where the tangent of sqrt(Id) at its steepest point meets 0."""
    vg, s = np.asarray(vg, float), np.sqrt(np.clip(np.asarray(i_d, float), 0, None))
    slope = np.gradient(s, vg)
    k = int(np.argmax(slope))
    if slope[k] <= 0:
        raise BelayError("extrapolated_vt: sqrt(Id) never rises over the sweep")
    return float(vg[k] - s[k] / slope[k])


def fit_vt_beta(vg, i_d, window):
    """Vt [V] and beta [A/V^2] of each device (columns of `i_d` [A], rows at gate voltages
    `vg` [V]) from the least-squares line sqrt(Id) = sqrt(beta/2) (Vg - Vt) over the
    points with window[0] <= vg <= window[1] (at least two)."""
    vg, i_d = np.asarray(vg, float), np.asarray(i_d, float)
    if i_d.ndim == 1:
        i_d = i_d[:, None]
    sel = (vg >= window[0] - 1e-9) & (vg <= window[1] + 1e-9)
    if sel.sum() < 2:
        raise BelayError(f"fit window {window[0]:.3f}..{window[1]:.3f} V holds {sel.sum()} sweep points (need 2)")
    if np.any(i_d[sel] <= 0):
        raise BelayError(f"fit window {window[0]:.3f}..{window[1]:.3f} V: a device carries no current")
    x = np.column_stack([vg[sel], np.ones(sel.sum())])
    (slope, icpt), *_ = np.linalg.lstsq(x, np.sqrt(i_d[sel]), rcond=None)
    return -icpt / slope, 2 * slope**2


def pair_sigmas(vt, beta):
    """(sigma_vt [V], sigma_beta [fraction]) of pairs (0,1), (2,3), ...: standard deviations of
    Vt1 - Vt2 and of (beta1 - beta2) / mean(beta1, beta2)."""
    vt, beta = np.asarray(vt, float), np.asarray(beta, float)
    n = len(vt) // 2
    if n < 2 or len(beta) != len(vt):
        raise BelayError(f"pair_sigmas: need two or more pairs of equal-length Vt and beta, got {len(vt)}, {len(beta)}")
    dvt = vt[0:2 * n:2] - vt[1:2 * n:2]
    b1, b2 = beta[0:2 * n:2], beta[1:2 * n:2]
    return float(np.std(dvt, ddof=1)), float(np.std((b1 - b2) / ((b1 + b2) / 2), ddof=1))


def mirror_sigma(i_out, i_in: float) -> float:
    """Standard deviation of Iout/Iin - 1 over the mirrors [fraction]; BelayError with fewer than 2."""
    i_out = np.asarray(i_out, float).ravel()
    if len(i_out) < 2:
        raise BelayError(f"mirror_sigma: {len(i_out)} mirrors, at least 2 are needed for a sigma")
    return float(np.std(i_out / i_in - 1, ddof=1))


def vgs_sigma(v_dio) -> float:
    """Standard deviation of the |Vgs| difference of mirrors (0,1), (2,3), ... [V]; BelayError with
    fewer than 2 such pairs."""
    v = np.abs(np.asarray(v_dio, float).ravel())
    n = len(v) // 2
    if n < 2:
        raise BelayError(f"vgs_sigma: {len(v)} diodes make {n} pairs, at least 2 are needed for a sigma")
    return float(np.std(v[0:2 * n:2] - v[1:2 * n:2], ddof=1))


def fit_pelgrom(w, l, sigma):
    """Pelgrom coefficient A of sigma = A / sqrt(W L) (W, L in um; A in sigma's unit times um),
    least squares on log(sigma); returns (A, rms and worst relative deviation of the points)."""
    w, l, sigma = (np.asarray(v, float) for v in (w, l, sigma))
    if not len(w) == len(l) == len(sigma) or len(w) < 1:
        raise BelayError(f"fit_pelgrom: need equal, non-empty W, L and sigma lists, got {len(w)}, {len(l)}, {len(sigma)}")
    bad = [float(s) for s in sigma if not s > 0]
    if bad:
        raise BelayError(f"fit_pelgrom: sigma {bad[0]!r} is not positive")
    area = w * l
    a = float(np.exp(np.mean(np.log(sigma) + 0.5 * np.log(area))))
    rel = sigma / (a / np.sqrt(area)) - 1
    return a, float(np.sqrt(np.mean(rel**2))), float(np.max(np.abs(rel)))


def predict_mirror(gm_id: float, sigma_vt: float, sigma_beta: float) -> float:
    """Hand formula of a 1:1 mirror's error: sigma(dI/I) = sqrt((gm/Id sigma_vt)^2 + sigma_beta^2)."""
    return math.hypot(gm_id * sigma_vt, sigma_beta)


# ---------------------------------------------------------------- input checks


def check(seed=1, pairs=100, sizes=SIZES, devices=tuple(DEVICES)):
    """Raise BelayError naming the first bad value; return (sizes as (W, L) floats, devices)."""
    if isinstance(seed, bool) or not isinstance(seed, int) or not 0 <= seed <= MAX_SEED:
        raise BelayError(f"seed {seed!r} is not an integer in 0..{MAX_SEED}")
    if isinstance(pairs, bool) or not isinstance(pairs, int) or pairs < MIN_PAIRS:
        raise BelayError(f"pairs {pairs!r} is below {MIN_PAIRS} (or not an integer)")
    devices = (devices,) if isinstance(devices, str) else tuple(devices)
    for d in devices:
        if d not in DEVICES:
            raise BelayError(f"unknown device {d!r} (known: {', '.join(DEVICES)})")
    if not devices or len(set(devices)) != len(devices):
        raise BelayError(f"devices {devices!r}: give each of {', '.join(DEVICES)} at most once, at least one")
    out = []
    for sz in sizes:
        try:
            w, l = (float(v) for v in sz)
        except (TypeError, ValueError):
            raise BelayError(f"size {sz!r} is not a (W, L) pair of numbers in um") from None
        if not (math.isfinite(w) and w >= W_MIN):
            raise BelayError(f"size W={w:g} um is below the kit minimum {W_MIN} um (or not a number)")
        if not (math.isfinite(l) and l >= L_MIN):
            raise BelayError(f"size L={l:g} um is below the kit minimum {L_MIN} um (or not a number)")
        out.append((w, l))
    if not 1 <= len(out) <= MAX_SIZES:
        raise BelayError(f"{len(out)} sizes given: need 1..{MAX_SIZES}")
    if len(set(out)) != len(out):
        raise BelayError(f"sizes {out!r} repeat a size")
    return tuple(out), devices


# ---------------------------------------------------------------- the ngspice part


def deck_seed(seed: int, dev: str, k: int) -> int:
    """Seed of the deck whose first size is the k-th of `dev`: distinct for every deck of every run."""
    return seed * 100 + 50 * list(DEVICES).index(dev) + k


def deck_dir(run_dir, dev: str, k: int) -> Path:
    """The folder of the deck whose first size is the k-th of `dev`: its own under `run_dir`, so
    decks running side by side share no file."""
    return Path(run_dir) / f"{dev}_{k}"


def chunks(n_sizes: int, pairs: int):
    """Index ranges of the sizes packed into one deck: consecutive sizes while the deck holds at
    most DECK_INSTANCES instances (4 a pair), at least one size a deck."""
    per = max(1, DECK_INSTANCES // (4 * pairs))
    return [range(k, min(k + per, n_sizes)) for k in range(0, n_sizes, per)]


def _tag(dev: str, w: float, l: float) -> str:
    return f"{dev}_W{w:g}_L{l:g}"


def _inst(dev: str, name: str, d: str, g: str, w: float, l: float) -> str:
    return f"X{name} {d} {g} 0 0 {DEVICES[dev]} W={w:g} L={l:g} nf=1 mult=1 m=1\n"


def _names(k: int, pairs: int):
    """Instance names of size k: pair devices, mirror diodes, mirror outputs."""
    return ([f"p{k}_{i}" for i in range(2 * pairs)], [f"a{k}_{j}" for j in range(pairs)],
            [f"b{k}_{j}" for j in range(pairs)])


def netlist(dev: str, sizes, pairs: int) -> str:
    """Circuit of one device type at `sizes` ((W, L) um), per size k: 2*pairs swept devices
    p<k>_<i> (gate gx, drain held at +-VDS through ammeter V<name>) and `pairs` mirrors
    (diode a<k>_<j> fed I_MIRROR, output b<k>_<j> held at the diode's voltage by E<b> and
    measured by V<b>)."""
    sgn = 1 if dev == "nfet" else -1
    c = (ngspice.header(CORNER, f"mismatch bench, {dev}, {CORNER.name}")
         + f"Vg g 0 {VG_START}\nEg gx 0 g 0 {sgn}\nVdd dd 0 {sgn * VDS}\n")
    for k, (w, l) in enumerate(sizes):
        c += f"* size {k}: W={w:g} L={l:g}\n"
        devs, dio, outs = _names(k, pairs)
        for d in devs:
            c += _inst(dev, d, f"d{d}", "gx", w, l)
            c += f"V{d} dd d{d} 0\n" if sgn > 0 else f"V{d} d{d} dd 0\n"
        for a, b in zip(dio, outs):
            c += f"I{a} 0 {a} {I_MIRROR:g}\n" if sgn > 0 else f"I{a} {a} 0 {I_MIRROR:g}\n"
            c += _inst(dev, a, a, a, w, l) + _inst(dev, b, b, a, w, l)
            c += f"E{b} h{b} 0 {a} 0 1\n"
            c += f"V{b} h{b} {b} 0\n" if sgn > 0 else f"V{b} {b} h{b} 0\n"
    return c + ".end\n"


def deck(dev: str, sizes, pairs: int, seed: int, circuit) -> str:
    """Control deck: `setseed`, then the circuit file `circuit` is read (each instance draws
    its own mismatch), an operating point, the gate sweep. Writes <tag>.txt per size (columns:
    |Vgs| swept, the pair currents, the mirror output currents, the diode voltages) and echoes
    'RESULT gmid <k> <j> <gm> <id>' for the first N_GMID diodes of size k."""
    body = (f"source {Path(circuit).resolve()}\noption numdgt=9\n"  # options after the load
            "set wr_singlescale\nset wr_vecnames\nop\n")
    writes = ""
    for k, (w, l) in enumerate(sizes):
        devs, dio, outs = _names(k, pairs)
        for j, a in enumerate(dio[:N_GMID]):
            m = f"@m.x{a}.m{DEVICES[dev]}"
            body += f"let gm = {m}[gm]\nlet id = {m}[id]\necho \"RESULT gmid {k} {j} $&gm $&id\"\n"
        vecs = [f"i(v{d})" for d in devs] + [f"i(v{b})" for b in outs] + [f"v({a})" for a in dio]
        writes += f"wrdata {_tag(dev, w, l)}.txt " + " ".join(vecs) + "\n"
    body += f"dc vg {VG_START} {VG_STOP} {VG_STEP}\n" + writes
    return f"* mismatch bench, {dev}: control deck\n" + ngspice.control(body, seed)


def _gmid(out: str, k: int, where) -> float:
    vals = []
    for line in out.splitlines():
        if line.startswith("RESULT gmid "):
            try:
                _, _, kk, j, gm, i_d = line.split()
                if int(kk) == k:
                    vals.append(float(gm) / float(i_d))
            except (ValueError, ZeroDivisionError):
                raise BelayError(f"{where}: {line!r} in ngspice output is not "
                                 "'RESULT gmid <size> <diode> <gm> <id>'") from None
    if not vals:
        raise BelayError(f"{where}: no 'RESULT gmid {k}' lines in ngspice output")
    return float(np.mean(vals))


def analyse(dev: str, w: float, l: float, pairs: int, data, gm_id: float) -> dict:
    """Figures of one device type and size from its sweep file `data`; `gm_id` [1/V] of its diodes."""
    a = ngspice.table(data)
    if a.shape[1] != 1 + 4 * pairs:
        raise BelayError(f"{data}: {a.shape[1]} columns, expected {1 + 4 * pairs}")
    vg, i_d = a[:, 0], a[:, 1:1 + 2 * pairs]
    i_out, v_dio = a[0, 1 + 2 * pairs:1 + 3 * pairs], np.abs(a[0, 1 + 3 * pairs:])
    vt0 = extrapolated_vt(vg, np.median(i_d, axis=1))
    window = (vt0 + VOV[0], vt0 + VOV[1])
    if window[1] > vg[-1]:
        raise BelayError(f"{dev} W={w:g} L={l:g}: fit window reaches {window[1]:.2f} V, past the sweep end {vg[-1]:g} V")
    vt, beta = fit_vt_beta(vg, i_d, window)
    s_vt, s_beta = pair_sigmas(vt, beta)
    return dict(w=w, l=l, sigma_vt=s_vt, sigma_beta=s_beta, sigma_mirror=mirror_sigma(i_out, I_MIRROR),
                sigma_vgs=vgs_sigma(v_dio), gm_id=gm_id, id=I_MIRROR,
                vt=float(np.median(vt)), beta=float(np.median(beta)), window=[window[0], window[1]])


def fits(rows) -> dict:
    """Pelgrom fits of sigma_vt and sigma_beta over the size rows: a_vt, a_beta, a_*_rms, a_*_worst."""
    out = {}
    for key in ("vt", "beta"):
        a, rms, worst = fit_pelgrom([r["w"] for r in rows], [r["l"] for r in rows], [r[f"sigma_{key}"] for r in rows])
        out.update({f"a_{key}": a, f"a_{key}_rms": rms, f"a_{key}_worst": worst})
    return out


def measure(run_dir, seed=1, pairs=100, sizes=SIZES, devices=tuple(DEVICES)) -> dict:
    """Measure the mismatch of `devices` at `sizes` ((W, L) um) with `pairs` pairs and mirrors a
    size; decks of up to DECK_INSTANCES instances, two side by side, each in its own folder
    under `run_dir` (deck_dir).
    Returns {dev: {sizes: [{w, l, sigma_vt, sigma_beta, sigma_mirror, sigma_vgs, gm_id, id,
    vt, beta, window}...], a_vt, a_beta, a_*_rms, a_*_worst, seeds}, corner, temp, seed,
    pairs, vds, i_mirror, vov}."""
    sizes, devices = check(seed, pairs, sizes, devices)
    run_dir = Path(run_dir)

    def job(dev, ks):
        def go():
            szs = [sizes[k] for k in ks]
            name = f"{dev}_{ks[0]}"
            where = deck_dir(run_dir, dev, ks[0])
            cir = write_text(where / f"{name}.cir", netlist(dev, szs, pairs))
            out = ngspice.run(deck(dev, szs, pairs, deck_seed(seed, dev, ks[0]), cir), where, name)
            return [analyse(dev, w, l, pairs, where / f"{_tag(dev, w, l)}.txt", _gmid(out, i, where / name))
                    for i, (w, l) in enumerate(szs)]
        return go

    plan = [(dev, ks) for dev in devices for ks in chunks(len(sizes), pairs)]
    done = ngspice.parallel([(f"{dev} " + ",".join(_tag("", *sizes[k])[1:] for k in ks), job(dev, ks))
                             for dev, ks in plan], workers=2, label="mismatch")
    res = {}
    for dev in devices:
        rows = [r for (d, _), rs in zip(plan, done) if d == dev for r in rs]
        res[dev] = dict(sizes=rows, **fits(rows), seeds=[deck_seed(seed, dev, ks[0]) for d, ks in plan if d == dev])
    return dict(res, corner=CORNER.process, temp=CORNER.temp, seed=seed, pairs=pairs,
                vds=VDS, i_mirror=I_MIRROR, vov=list(VOV))


def lines(res: dict) -> list:
    """One text line per device and size, then the Pelgrom fits."""
    out = []
    for dev in DEVICES:
        if dev not in res:
            continue
        r = res[dev]
        for s in r["sizes"]:
            out.append(f"MISMATCH {dev} W={s['w']:g} L={s['l']:g} sigma_vt={s['sigma_vt'] * 1e3:.2f}mV "
                       f"sigma_beta={s['sigma_beta'] * 100:.3f}% sigma_mirror={s['sigma_mirror'] * 100:.2f}% "
                       f"(hand {predict_mirror(s['gm_id'], s['sigma_vt'], s['sigma_beta']) * 100:.2f}%) "
                       f"sigma_vgs={s['sigma_vgs'] * 1e3:.2f}mV gm/Id={s['gm_id']:.2f}/V n={res['pairs']}")
        out.append(f"PELGROM {dev} A_vt={r['a_vt'] * 1e3:.2f}mV*um (rms {r['a_vt_rms'] * 100:.0f}%, "
                   f"worst {r['a_vt_worst'] * 100:.0f}%) A_beta={r['a_beta'] * 100:.3f}%*um "
                   f"(rms {r['a_beta_rms'] * 100:.0f}%, worst {r['a_beta_worst'] * 100:.0f}%)")
    return out


def _size(text: str):
    try:
        w, l = text.split("/")
        return float(w), float(l)
    except ValueError:
        raise BelayError(f"size {text!r} is not W/L in um, such as 4/1") from None


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m belay.sim.mismatch", description=__doc__.split("\n")[0])
    ap.add_argument("--out", help="write the results as JSON here")
    ap.add_argument("--pairs", type=int)
    ap.add_argument("--seed", type=int)
    ap.add_argument("--run-dir")
    ap.set_defaults(pairs=100, seed=1, run_dir="build/mismatch")
    ap.add_argument("--device", action="append", help="nfet or pfet (repeatable; default both)")
    ap.add_argument("--sizes", help="comma-separated W/L in um, such as 1/1,4/4 (default: the bench's eight)")
    a = ap.parse_args(argv)
    try:
        sizes = [_size(t) for t in a.sizes.split(",")] if a.sizes else SIZES
        devices = tuple(a.device or DEVICES)
        check(a.seed, a.pairs, sizes, devices)
        t0 = time.monotonic()
        res = measure(a.run_dir, a.seed, a.pairs, sizes, devices)
        res["wall_s"] = round(time.monotonic() - t0, 1)
        report(res, lines(res), a.out)
    except BelayError as e:
        print(f"belay: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
