"""Bench of the oscillator's OTA unit (belay.cells.ota at belay.cells.pwl.HALF_UNIT, half the lossy
integrator's unit current): the input offset's Monte Carlo spread and the transconductance's
excess phase, output conductance and DC gain, the measured inputs of the model.

The OTA is netlisted as the integrator and the PWL series use it: belay.cells.ota's Hdl21 module
under a wrapper `belay_ota_unit_u<N>` (pins VDD VSS IBIAS INP INN OUT) that adds the bias diode
MB, one tail device of the unit (the integrator's MB), fed IBIAS = the unit's tail current i_tail,
so every tail sink copies it 1:1. INN sits at VREF (the integrators' common level,
belay.cells.pwl.PwlSizing.vref); the source Vh<N> holds OUT at VREF and the current into it is the
OTA's output current (positive out of the OTA). Figures (SI units):

Monte Carlo (corner tt_mm, 27 C, at each supply of MC_SUPPLIES; OTAs of MC_UNITS units, each its
own instance and bias diode in one circuit; seeds 1..N, `setseed` then `mc_source` per seed, the
kit loaded once a process; both supplies run on a seed's same draws, so their spreads are not
independent samples):
  offset        V(INP) - V(INN) where the output current is zero, from a DC sweep of INP over
                VREF +/- SWEEP_IN, linearly interpolated between the points either side  [V]
  gm            dIout/dVid at that point                                                [A/V]
  per (units, supply): n, mean, sigma (ddof=1) of the offset; gm_mean, gm_sigma_rel.
  Pelgrom's check per supply: sigma(1 unit)/sigma(10 units) against sqrt(10), with the 95 %
  interval of the ratio from the F distribution of the two sample variances.
AC and DC, no mismatch (AC_CORNERS; an OTA of AC_UNITS units):
  gm            Re of Iout/Vid at F_LOW                                                 [A/V]
  gm_f0_rel     |Gm(f0)| / |Gm(F_LOW)|
  lag_f0_deg    phase lag of Gm at f0 = 1/(2 pi tau) (tau of spec/design.yaml) against
                its phase at F_LOW                                                     [deg]
  te, te_tau    the first-order pole of the same lag, te = tan(lag)/(2 pi f0) [s], and te/tau
  f45           the frequency where Gm lags 45 deg (AC sweep F_LOW..F_STOP, log-interpolated);
                None if it never does below F_STOP                                      [Hz]
  lag_max_deg, f_lag_max  the largest lag over the sweep and its frequency
  g_out         -dIout/dV(OUT): least-squares slope over OUT = VREF +/- SWEEP_OUT, inputs at VREF
  dc_gain       gm / g_out
  offset_sys    the offset of the mismatch-free OTA (same sweep and reading as the Monte Carlo)
  isup          current from VDD (IBIAS included)                                        [A]
Second routes: x_gm_dc (DC slope of the input sweep at Vid = 0), x_g_out_ac (-Re of OUT's
admittance at F_LOW); worst over the corners: the largest te_tau and lag, the smallest gm,
dc_gain and f45, the largest gm, each with its corner.
"""
import argparse
import io
import math
import re
import sys
import time
from dataclasses import asdict
from pathlib import Path

import hdl21 as h
import numpy as np
from scipy import stats

from .. import design as dsg
from ..cells.lossy_integrator import clean_spice
from ..cells.ota import mos, ota
from ..cells.pwl import HALF_UNIT, PwlSizing
from ..errors import BelayError
from ..fileio import report, write_text
from ..kit import kit
from ..runinfo import record
from ..sizing import N_UNIT
from ..spice import subckt_pins
from . import ngspice
from .corners import Corner, parse

UNIT = HALF_UNIT
VREF = PwlSizing().vref  # V, the common level of the integrators' inputs and outputs
I_BIAS = UNIT.i_tail  # A into the bias diode: one tail device, so each tail sink carries i_tail
PINS = ("VDD", "VSS", "IBIAS", "INP", "INN", "OUT")
MC_UNITS = (1, N_UNIT)  # one unit and gm_u
MC_PROCESS, MC_TEMP, MC_SUPPLIES = "tt_mm", 27.0, (1.8, 1.62)
AC_UNITS = N_UNIT
AC_CORNERS = (Corner("tt", 27, 1.8), Corner("ss", 100, 1.62), Corner("ff", -20, 1.8))
SWEEP_IN, STEP_IN = 0.2, 0.001  # V: half-width and step of the INP sweep around VREF
SWEEP_OUT, STEP_OUT = 0.05, 0.001  # V: half-width and step of the OUT sweep (g_out)
F_LOW, F_STOP, PTS_DEC = 1e3, 1e10, 40  # Hz, Hz, points a decade of the Gm sweep
MIN_SEEDS, MAX_SEEDS = 2, 100000
LAG = 45.0  # deg, the lag whose frequency is reported


def cell(units: int) -> str:
    return f"belay_ota_unit_u{units}"


# ---------------------------------------------------------------- input checks


def check(seeds=100, jobs=2, corners=AC_CORNERS):
    """Raise BelayError naming the first bad value; return the AC corners as a tuple of Corner
    (strings 'process,temp,vdd' are parsed)."""
    if isinstance(seeds, bool) or not isinstance(seeds, int) or not MIN_SEEDS <= seeds <= MAX_SEEDS:
        raise BelayError(f"seeds {seeds!r} is not an integer in {MIN_SEEDS}..{MAX_SEEDS} "
                         f"(a sigma needs at least {MIN_SEEDS} samples)")
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise BelayError(f"jobs {jobs!r} is not a positive integer")
    out = []
    for c in corners:
        c = parse(c) if isinstance(c, str) else c
        if not isinstance(c, Corner):
            raise BelayError(f"unknown corner {c!r}: expected 'process,temp,vdd' such as 'ss,100,1.62'")
        if c.mismatch:
            raise BelayError(f"AC corner {c.name!r} draws mismatch: the AC corners are mismatch-free "
                             f"(give {c.process.removesuffix('_mm')!r})")
        out.append(c)
    if not out:
        raise BelayError("no AC corner given")
    if len({c.name for c in out}) != len(out):
        raise BelayError(f"AC corners {[c.name for c in out]} repeat a corner")
    return tuple(out)


# ---------------------------------------------------------------- netlist


def bench_cell(units: int) -> h.Module:
    """Hdl21 module `belay_ota_unit_u<units>`: the OTA of `units` HALF_UNIT units and its bias diode MB
    (one tail device, drain and gate IBIAS), as the lossy integrator biases its OTAs."""
    u = UNIT
    o = ota(units, u)
    nbias = mos("n", u.w_tail, u.l_tail, u.nf_tail, 1)

    @h.module
    class OtaUnitBench:
        VDD, VSS, IBIAS, INP, INN, OUT = h.Ports(6)
        mb = nbias(d=IBIAS, g=IBIAS, s=VSS, b=VSS)
        xota = o(VDD=VDD, VSS=VSS, NBIAS=IBIAS, INP=INP, INN=INN, OUT=OUT)

    OtaUnitBench.name = cell(units)
    return OtaUnitBench


def netlist_text(units=MC_UNITS) -> str:
    """SPICE netlist of the bench cells of `units` (each with its OTA subckt)."""
    buf = io.StringIO()
    h.netlist([bench_cell(n) for n in units], buf, fmt="spice")
    return clean_spice(buf.getvalue())


def _instances(netlist, units) -> str:
    lines = ""
    for n in units:
        pins = subckt_pins(netlist, cell(n))
        if [p.upper() for p in pins] != list(PINS):
            raise BelayError(f"{netlist}: subckt {cell(n)} has pins {pins}, expected {list(PINS)}")
        lines += f"Ib{n} vdd ib{n} {I_BIAS:g}\nVh{n} out{n} 0 dc {VREF} ac 0\n"
        lines += f"X{n} vdd vss ib{n} inp inn out{n} {cell(n)}\n"
    return lines


def _sources() -> str:
    return ("Vdd vdd 0 {vdd}\nVss vss 0 0\n"
            f"Vinn inn 0 {VREF}\nVinp inp 0 dc {VREF} ac 0\n")


def mc_deck(netlist, seeds, supplies=MC_SUPPLIES) -> str:
    """Monte Carlo deck: per seed `setseed`, `mc_source`, then per supply the INP sweep with both
    OTAs of MC_UNITS, written to off_s<seed>_<supply>.txt (columns Vinp, Iout of each)."""
    corner = Corner(MC_PROCESS, MC_TEMP, supplies[0])
    netlist = Path(netlist).resolve()
    circuit = (ngspice.header(corner, f"OTA unit bench, offset Monte Carlo, {corner.name}")
               + f".include {netlist}\n" + _sources() + _instances(netlist, MC_UNITS))
    lo, hi = VREF - SWEEP_IN, VREF + SWEEP_IN
    body = "set wr_singlescale\nset wr_vecnames\n"
    for s in seeds:
        body += f"setseed {s}\nmc_source\noption numdgt=9\n"  # options after mc_source, which resets them
        for v in supplies:
            body += (f"alter vdd dc = {v:g}\ndc vinp {lo:.6g} {hi:.6g} {STEP_IN:g}\n"
                     f"wrdata {_mc_file(s, v)} " + " ".join(f"i(vh{n})" for n in MC_UNITS) + "\n")
        body += f"echo \"RESULT seed {s} done\"\ndestroy all\nremcirc\n"
    return circuit + ngspice.control(body)


def _mc_file(seed: int, vdd: float) -> str:
    return f"off_s{seed}_{vdd:g}V.txt"


def ac_deck(netlist, corner: Corner, f0: float) -> str:
    """AC and DC deck of the OTA of AC_UNITS units at `corner` (no mismatch)."""
    netlist = Path(netlist).resolve()
    n = AC_UNITS
    circuit = (ngspice.header(corner, f"OTA unit bench, AC, {corner.name}")
               + f".include {netlist}\n" + _sources() + _instances(netlist, (n,)))
    lo, hi = VREF - SWEEP_IN, VREF + SWEEP_IN
    body = (
        "set wr_singlescale\nset wr_vecnames\noption numdgt=9\n"
        f"op\necho \"RESULT isup=$&i(vdd)\"\n"
        "alter vinp ac = 1\n"
        f"ac lin 1 {F_LOW:g} {F_LOW:g}\nlet gr = real(i(vh{n}))\nlet gi = imag(i(vh{n}))\n"
        "echo \"RESULT gm_lf_re=$&gr\"\necho \"RESULT gm_lf_im=$&gi\"\n"
        f"ac lin 1 {f0:.9g} {f0:.9g}\nlet gr = real(i(vh{n}))\nlet gi = imag(i(vh{n}))\n"
        "echo \"RESULT gm_f0_re=$&gr\"\necho \"RESULT gm_f0_im=$&gi\"\n"
        f"ac dec {PTS_DEC} {F_LOW:g} {F_STOP:g}\nlet gr = real(i(vh{n}))\nlet gi = imag(i(vh{n}))\n"
        "wrdata gm_ac.txt gr gi\n"
        f"alter vinp ac = 0\nalter vh{n} ac = 1\n"
        f"ac lin 1 {F_LOW:g} {F_LOW:g}\nlet yr = -real(i(vh{n}))\necho \"RESULT x_g_out_ac=$&yr\"\n"
        f"dc vh{n} {VREF - SWEEP_OUT:.6g} {VREF + SWEEP_OUT:.6g} {STEP_OUT:g}\nwrdata gout.txt i(vh{n})\n"
        f"dc vinp {lo:.6g} {hi:.6g} {STEP_IN:g}\nwrdata gin.txt i(vh{n})\n"
    )
    return circuit + ngspice.control(body)


# ---------------------------------------------------------------- reading ngspice's output


def results(out: str, keys, where) -> dict:
    """{key: value} from the 'RESULT key=value' lines of `out`; BelayError naming `where` if one is
    missing, repeated or not a finite number."""
    res = {}
    for k in keys:
        vals = [l.split("=", 1)[1].strip() for l in out.splitlines() if l.startswith(f"RESULT {k}=")]
        if len(vals) != 1:
            raise BelayError(f"{where}: {len(vals)} 'RESULT {k}=' lines in ngspice output (expected 1)")
        try:
            v = float(vals[0])
        except ValueError:
            raise BelayError(f"{where}: RESULT {k}={vals[0]!r} is not a number") from None
        if not math.isfinite(v):
            raise BelayError(f"{where}: RESULT {k}={vals[0]} is not finite")
        res[k] = v
    return res


def table(path, cols: int, x0: float, x1: float, rows: int | None = None) -> np.ndarray:
    """The numeric table ngspice's wrdata wrote to `path` (a header line, then `cols` columns, the
    first running from x0 to x1, `rows` rows if given); BelayError if missing, unreadable, short or
    not finite."""
    path = Path(path)
    if not path.is_file():
        raise BelayError(f"{path} not written by ngspice")
    try:
        a = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as e:
        raise BelayError(f"{path} is unreadable: {e}") from None
    if a.shape[1] != cols:
        raise BelayError(f"{path}: {a.shape[1]} columns, expected {cols}")
    if rows is not None and a.shape[0] != rows:
        raise BelayError(f"{path}: {a.shape[0]} rows, expected {rows} (truncated?)")
    if a.shape[0] < 2 or not np.all(np.isfinite(a)):
        raise BelayError(f"{path}: fewer than 2 rows or a value that is not finite")
    tol = 1e-6 * max(abs(x0), abs(x1), 1.0)
    if abs(a[0, 0] - x0) > tol or abs(a[-1, 0] - x1) > tol:
        raise BelayError(f"{path}: the sweep runs {a[0, 0]:.6g}..{a[-1, 0]:.6g}, expected {x0:.6g}..{x1:.6g}")
    return a


def _points(half: float, step: float) -> int:
    return int(round(2 * half / step)) + 1


# ---------------------------------------------------------------- pure extraction


def zero_crossing(x, y, what: str = "sweep") -> tuple:
    """(x0, slope): the x where y crosses zero, linearly interpolated between the two points either
    side, and dy/dx between them. BelayError if y does not cross zero exactly once over the sweep."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.shape != y.shape or len(x) < 2 or not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise BelayError(f"{what}: need two or more finite points of equal-length x and y")
    neg = y <= 0
    k = np.nonzero(neg[:-1] != neg[1:])[0]
    if len(k) == 0:
        raise BelayError(f"{what}: the current never crosses zero over {x[0]:.4g}..{x[-1]:.4g} "
                         f"(from {y[0]:.3g} to {y[-1]:.3g}): widen the sweep")
    if len(k) > 1:
        raise BelayError(f"{what}: the current crosses zero {len(k)} times over {x[0]:.4g}..{x[-1]:.4g}")
    k = int(k[0])
    g = (y[k + 1] - y[k]) / (x[k + 1] - x[k])
    return float(x[k] - y[k] / g), float(g)


def excess_phase(h_low: complex, h_f0: complex, f0: float) -> tuple:
    """(lag [rad], te [s]) of Gm at f0 against its low-frequency value: lag = -arg(h_f0 / h_low), and
    the first-order pole that lags as much, te = tan(lag) / (2 pi f0). BelayError if Gm at low
    frequency is not a positive transconductance or the lag is not within +-90 deg (a lead gives te < 0)."""
    h_low, h_f0 = complex(h_low), complex(h_f0)
    if not (math.isfinite(abs(h_low)) and math.isfinite(abs(h_f0))) or not h_low.real > 0 or h_f0 == 0:
        raise BelayError(f"Gm {h_low:.4g} at low frequency (or {h_f0:.4g} at f0) is not a positive "
                         "transconductance")
    if not f0 > 0:
        raise BelayError(f"f0={f0!r} must be positive")
    lag = -math.atan2((h_f0 / h_low).imag, (h_f0 / h_low).real)
    if not abs(lag) < math.pi / 2:
        raise BelayError(f"Gm's phase at f0 = {f0:.4g} Hz is {-math.degrees(lag):.2f} deg from its low-frequency "
                         "phase: beyond the +-90 deg a first-order pole (or zero) gives")
    return lag, math.tan(lag) / (2 * math.pi * f0)


def lag_curve(f, h) -> np.ndarray:
    """Phase lag [deg] of the complex response h(f) against its first point (unwrapped)."""
    h = np.asarray(h, complex)
    return -np.degrees(np.unwrap(np.angle(h / h[0])))


def lag_frequency(f, h, lag_deg: float = LAG):
    """The first frequency where h lags `lag_deg` behind its first point, interpolated in log f;
    None if it never does over the sweep."""
    f, lag = np.asarray(f, float), lag_curve(f, h)
    k = np.nonzero(lag >= lag_deg)[0]
    if not len(k):
        return None
    k = int(k[0])
    if k == 0:
        raise BelayError(f"Gm lags {lag[0]:.1f} deg at the sweep's first point {f[0]:.4g} Hz")
    lf = np.interp(lag_deg, [lag[k - 1], lag[k]], np.log([f[k - 1], f[k]]))
    return float(np.exp(lf))


def slope(x, y) -> float:
    """Least-squares slope dy/dx."""
    return float(np.polyfit(np.asarray(x, float), np.asarray(y, float), 1)[0])


def worst(rows: dict, key: str, kind: str) -> dict:
    """{value, corner} of the smallest (kind 'min') or largest ('max') rows[corner][key]; rows whose
    value is None are left out (BelayError if none is left)."""
    if kind not in ("min", "max"):
        raise BelayError(f"worst: kind {kind!r} is not 'min' or 'max'")
    vals = [(r[key], c) for c, r in rows.items() if r.get(key) is not None]
    if not vals:
        raise BelayError(f"worst: no corner has a value of {key!r}")
    v, c = (min if kind == "min" else max)(vals, key=lambda t: t[0])
    return {"value": v, "corner": c}


def spread(values) -> dict:
    """n, mean and sigma (ddof=1) of the samples."""
    v = np.asarray(values, float)
    if len(v) < MIN_SEEDS or not np.all(np.isfinite(v)):
        raise BelayError(f"spread: need {MIN_SEEDS} or more finite samples, got {len(v)}")
    return {"n": int(len(v)), "mean": float(v.mean()), "sigma": float(v.std(ddof=1))}


def pelgrom(sig_1: float, n_1: int, sig_n: float, n_n: int, units: int = N_UNIT) -> dict:
    """sigma(1 unit)/sigma(`units` units) against sqrt(units), with the 95 % interval of the ratio
    from the F distribution of the two sample variances (n_1, n_n samples)."""
    if not (sig_1 > 0 and sig_n > 0):
        raise BelayError(f"pelgrom: sigmas {sig_1!r}, {sig_n!r} must be positive")
    r = sig_1 / sig_n
    lo = r / math.sqrt(stats.f.ppf(0.975, n_1 - 1, n_n - 1))
    hi = r / math.sqrt(stats.f.ppf(0.025, n_1 - 1, n_n - 1))
    return {"ratio": r, "expected": math.sqrt(units), "ci95": [lo, hi],
            "ratio_rel": r / math.sqrt(units) - 1, "within_ci95": bool(lo <= math.sqrt(units) <= hi)}


# ---------------------------------------------------------------- analysis of one process


def analyse_mc(run_dir, out: str, seeds, supplies=MC_SUPPLIES) -> list:
    """Per seed, supply and OTA: {seed, vdd, units, offset, gm}."""
    run_dir = Path(run_dir)
    done = {int(m.group(1)) for m in re.finditer(r"^RESULT seed (\d+) done$", out, re.M)}
    lost = [s for s in seeds if s not in done]
    if lost:
        raise BelayError(f"{run_dir}: ngspice output lacks the seeds {lost[:5]}")
    rows, n = [], _points(SWEEP_IN, STEP_IN)
    for s in seeds:
        for v in supplies:
            a = table(run_dir / _mc_file(s, v), 1 + len(MC_UNITS), VREF - SWEEP_IN, VREF + SWEEP_IN, n)
            for j, units in enumerate(MC_UNITS):
                off, gm = zero_crossing(a[:, 0] - VREF, a[:, 1 + j], f"{run_dir / _mc_file(s, v)} {units} units")
                rows.append({"seed": s, "vdd": v, "units": units, "offset": off, "gm": gm})
    return rows


def analyse_ac(run_dir, out: str, f0: float, tau: float) -> dict:
    """The AC and DC figures of one corner (see the module's docstring)."""
    run_dir = Path(run_dir)
    r = results(out, ("isup", "gm_lf_re", "gm_lf_im", "gm_f0_re", "gm_f0_im", "x_g_out_ac"), run_dir)
    h_low, h_f0 = complex(r["gm_lf_re"], r["gm_lf_im"]), complex(r["gm_f0_re"], r["gm_f0_im"])
    lag, te = excess_phase(h_low, h_f0, f0)
    n_ac = int(round(PTS_DEC * math.log10(F_STOP / F_LOW))) + 1
    ac = table(run_dir / "gm_ac.txt", 3, F_LOW, F_STOP, n_ac)
    h = ac[:, 1] + 1j * ac[:, 2]
    lag_c = lag_curve(ac[:, 0], h)
    k = int(np.argmax(lag_c))
    go = table(run_dir / "gout.txt", 2, VREF - SWEEP_OUT, VREF + SWEEP_OUT, _points(SWEEP_OUT, STEP_OUT))
    g_out = -slope(go[:, 0], go[:, 1])
    if not g_out > 0:
        raise BelayError(f"{run_dir}: output conductance {g_out:.4g} A/V is not positive")
    gi = table(run_dir / "gin.txt", 2, VREF - SWEEP_IN, VREF + SWEEP_IN, _points(SWEEP_IN, STEP_IN))
    vid = gi[:, 0] - VREF
    off, _ = zero_crossing(vid, gi[:, 1], f"{run_dir / 'gin.txt'}")
    gm = h_low.real
    return dict(gm=gm, gm_lf_im=h_low.imag, gm_f0_rel=abs(h_f0 / h_low), lag_f0_deg=math.degrees(lag),
                te=te, te_tau=te / tau, f45=lag_frequency(ac[:, 0], h, LAG),
                lag_max_deg=float(lag_c[k]), f_lag_max=float(ac[k, 0]),
                g_out=g_out, dc_gain=gm / g_out, offset_sys=off, isup=-r["isup"],
                x_gm_dc=float(np.interp(0.0, vid, np.gradient(gi[:, 1], vid))), x_g_out_ac=r["x_g_out_ac"])


def summarise_mc(rows, supplies=MC_SUPPLIES) -> dict:
    """Offset and gm spread per (units, supply), and Pelgrom's check per supply."""
    out, pel = [], []
    for v in supplies:
        by = {}
        for units in MC_UNITS:
            sel = [r for r in rows if r["units"] == units and r["vdd"] == v]
            gm = np.array([r["gm"] for r in sel])
            by[units] = dict(units=units, vdd=v, corner=Corner(MC_PROCESS, MC_TEMP, v).name,
                             **spread([r["offset"] for r in sel]),
                             gm_mean=float(gm.mean()), gm_sigma_rel=float(gm.std(ddof=1) / gm.mean()))
            out.append(by[units])
        a, b = by[MC_UNITS[0]], by[MC_UNITS[-1]]
        pel.append(dict(vdd=v, **pelgrom(a["sigma"], a["n"], b["sigma"], b["n"], MC_UNITS[-1] // MC_UNITS[0])))
    return {"rows": out, "pelgrom": pel}


WORST = (("te_tau", "max"), ("lag_f0_deg", "max"), ("gm", "min"), ("gm", "max"), ("dc_gain", "min"),
         ("f45", "min"))


def worst_corners(ac: dict) -> dict:
    return {f"{key}_{kind}": worst(ac, key, kind) for key, kind in WORST if any(r.get(key) is not None
                                                                                for r in ac.values())}


# ---------------------------------------------------------------- the run


def measure(run_dir, seeds=100, jobs=2, corners=AC_CORNERS, tau=None) -> dict:
    """Run both parts: the Monte Carlo over seeds 1..`seeds` in `jobs` processes (seeds k, k+jobs, ...)
    and one process per AC corner, `jobs` side by side; files go to `run_dir`."""
    corners = check(seeds, jobs, corners)
    kit()  # no kit: KitError before any file
    tau = tau or dsg.load()["tau_s"]
    f0 = 1 / (2 * math.pi * tau)
    run_dir = Path(run_dir)
    netlist = write_text(run_dir / "ota_unit.spice", netlist_text(sorted({*MC_UNITS, AC_UNITS})))
    all_seeds = list(range(1, seeds + 1))
    chunks = [[int(s) for s in ch] for ch in np.array_split(all_seeds, min(jobs, seeds))]

    def mc_job(k, ch):
        def go():
            d = run_dir / f"mc{k}"
            out = ngspice.run(mc_deck(netlist, ch), d, "mc")
            return analyse_mc(d, out, ch)
        return go

    def ac_job(c):
        def go():
            d = run_dir / c.name
            return analyse_ac(d, ngspice.run(ac_deck(netlist, c, f0), d, "ac"), f0, tau)
        return go

    plan = [(f"offset MC seeds {ch[0]}..{ch[-1]} ({len(ch)})", mc_job(k, ch)) for k, ch in enumerate(chunks)]
    plan += [(f"AC {c.name}", ac_job(c)) for c in corners]
    print(f"ota unit bench: {len(plan)} ngspice processes, {jobs} side by side", flush=True)
    done = ngspice.parallel(plan, workers=jobs, label="ota unit")
    samples = sorted((r for rs in done[:len(chunks)] for r in rs), key=lambda r: (r["seed"], -r["vdd"], r["units"]))
    ac = {c.name: fig for c, fig in zip(corners, done[len(chunks):])}
    return dict(cell="belay_ota", unit=asdict(UNIT), vref=VREF,
                i_bias=I_BIAS, tau=tau, f0=f0,
                offset=dict(process=MC_PROCESS, temp=MC_TEMP, supplies=list(MC_SUPPLIES), units=list(MC_UNITS),
                            sweep=[-SWEEP_IN, SWEEP_IN, STEP_IN], **summarise_mc(samples), samples=samples),
                ac=dict(units=AC_UNITS, f_low=F_LOW, f_stop=F_STOP, sweep_out=SWEEP_OUT,
                        corners=ac, worst=worst_corners(ac)))


def lines(res: dict) -> list:
    """Text lines of the figures."""
    out = []
    for r in res["offset"]["rows"]:
        out.append(f"OFFSET {r['units']:>2} units {r['corner']}: sigma={r['sigma'] * 1e3:.3f} mV "
                   f"mean={r['mean'] * 1e3:+.3f} mV n={r['n']} gm={r['gm_mean'] * 1e6:.3f} uA/V "
                   f"(sigma {r['gm_sigma_rel'] * 100:.2f} %)")
    for p in res["offset"]["pelgrom"]:
        out.append(f"PELGROM {p['vdd']:g} V: sigma(1)/sigma({MC_UNITS[-1]}) = {p['ratio']:.3f} "
                   f"(95 % {p['ci95'][0]:.3f}..{p['ci95'][1]:.3f}; sqrt({MC_UNITS[-1]}) = {p['expected']:.3f})")
    for name, a in res["ac"]["corners"].items():
        f45 = "not reached" if a["f45"] is None else f"{a['f45'] / 1e6:.4g} MHz"
        out.append(f"AC {name}: Gm={a['gm'] * 1e6:.3f} uA/V (DC {a['x_gm_dc'] * 1e6:.3f}) "
                   f"|Gm(f0)|/Gm={a['gm_f0_rel']:.4f} lag(f0)={a['lag_f0_deg']:.3f} deg "
                   f"te={a['te'] * 1e9:.3f} ns = {a['te_tau']:.4f} tau f45={f45} "
                   f"(lag max {a['lag_max_deg']:.1f} deg at {a['f_lag_max'] / 1e6:.4g} MHz) "
                   f"g_out={a['g_out'] * 1e9:.3f} nA/V (AC {a['x_g_out_ac'] * 1e9:.3f}) gain={a['dc_gain']:.1f} "
                   f"offset_sys={a['offset_sys'] * 1e3:+.3f} mV isup={a['isup'] * 1e6:.2f} uA")
    for k, w in res["ac"]["worst"].items():
        out.append(f"WORST {k} = {w['value']:.6g} at {w['corner']}")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m belay.sim.ota_unit_bench", description=__doc__.split("\n")[0])
    ap.add_argument("--out", help="write the results as JSON here")
    ap.add_argument("--seeds", type=int, help="Monte Carlo seeds 1..N (default 100)")
    ap.add_argument("--jobs", type=int, help="ngspice processes side by side (default 2)")
    ap.add_argument("--corner", action="append", help="AC corner 'process,temp,vdd' (repeatable; default "
                    + ", ".join(f"{c.process},{c.temp:g},{c.vdd:g}" for c in AC_CORNERS) + ")")
    ap.add_argument("--run-dir")
    ap.set_defaults(seeds=100, jobs=2, run_dir="build/ota_unit")
    a = ap.parse_args(argv)
    try:
        corners = check(a.seeds, a.jobs, a.corner or AC_CORNERS)
        run = record(seeds=range(1, a.seeds + 1), corners=len(corners))
        t0 = time.monotonic()
        res = measure(a.run_dir, a.seeds, a.jobs, corners)
        res = dict(run=run, **res, wall_s=round(time.monotonic() - t0, 1))
        report(res, lines(res), a.out)
    except BelayError as e:
        print(f"belay: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
