"""Bench of the lossy integrator: gm of each OTA, their ratio, C on OUT, C/gm_in, linear
ranges, offset and supply current, each with a second route.

One instance X1 per deck, so every figure of a Monte Carlo seed comes from one circuit.
OUT meets the source Vhold (at VREF) through the bench resistor Rhold: 1 mOhm holds OUT
(transconductance sweeps, output admittance), 1e15 Ohm frees it (operating point,
closed-loop gain, AC and step responses). VINP/VINN are driven differentially around VREF
by Vd. Figures (SI units):
  isup        current from the supply (VDD, and IBIAS drawn from it), OUT free       [A]
  vout_offset V(OUT) - VREF at the free operating point                              [V]
  gm_in       dIout/dVid at Vid=0, OUT held (DC sweep)                               [A/V]
  gm_fb       -dIout/dVout at OUT=VREF, inputs at VREF (DC sweep): OTA_fb plus the
              output conductance, the loss the integrator really sees                [A/V]
  ratio       gm_fb/gm_in (target a = FB_UNITS/IN_UNITS)
  c_out       capacitance on OUT, Im(Y)/w of the held node at F_C                    [F]
  tau         C/gm_in = 1/(2 pi f_3dB A0) from the AC response of the free cell     [s]
  lin_in      half-width of the Vid range where dIout/dVid stays within 10 % of gm_in [V]
  lin_fb      the same for OTA_fb, swept as it is used (OUT moving, VREF fixed)       [V]
Second routes (keys x_*), held against the figures by the spec's cross-check rows:
  x_ivss      current returned through VSS (the sum of every branch into ground)
  x_gm_in_ac  Re(Iout/Vid) of a 1 kHz AC analysis, OUT held
  x_gm_fb_ac  Re(Y) of OUT at 1 kHz, held
  x_a0        closed-loop DC gain dV(OUT)/dVid of the free cell (DC sweep, +/-20 mV)
  x_tau_step  C/gm_in from a 10 mV input step: 10-90 % rise time / ln 9 / step gain
  x_offset    offset current with OUT held over gm_fb (= vout_offset, to first order)
  x_lin_in_ac, x_lin_fb_ac  the linear ranges from 1 kHz AC analyses at DC bias points
              (corners only)
"""
import math
from pathlib import Path

import numpy as np

from ..errors import BelayError
from ..spice import subckt_pins
from . import ngspice
from .corners import Corner

SWEEP_IN = 1.0  # V, half-width of the differential input sweep (the OTA saturates near 0.6 V)
SWEEP_FB = 0.6  # V, half-width of the OUT sweep around VREF
STEP = 0.005  # V, DC sweep step
LIN_TOL = 0.10  # gm within 10 % of its value at the centre
LIN_AC_STEP = 0.025  # V, spacing of the AC bias points of the second linear-range route
A0_SWEEP = 0.02  # V, half-width of the closed-loop gain sweep
V_STEP = 0.01  # V, input step of the step response
T_STEP, T_STOP, T_MAX = 10e-9, 2e-6, 1e-9  # s: step time, transient length, maximum time step
F_C = 30e6  # Hz: C on OUT is read where OTA_fb's mirror pole has rolled its gm off
R_HOLD, R_FREE = 1e-3, 1e15  # Ohm
NETS = dict(VDD="vdd", VSS="vss", IBIAS="ib", VINP="inp", VINN="inn", VREF="vref", OUT="out")


def deck(netlist, cell: str, corner: Corner, i_bias: float, vref: float, seeds=None, lin_ac: bool = True) -> str:
    """Deck text; with `seeds`, the measurements repeat once per mismatch seed (files and
    RESULT lines suffixed _s<seed>); `lin_ac` adds the AC route to the linear ranges."""
    netlist = Path(netlist).resolve()
    pins = subckt_pins(netlist, cell)
    missing = set(NETS) - {p.upper() for p in pins}
    if missing:
        raise BelayError(f"{netlist}: subckt {cell} lacks pins {sorted(missing)}")
    circuit = (
        ngspice.header(corner, f"lossy integrator bench, {corner.name}")
        + f".include {netlist}\n"
        + "Vdd vdd 0 {vdd}\nVss vss 0 0\n"
        + f"Vref vref 0 {vref}\n"
        + f"Vd vd 0 dc 0 ac 1 pulse(0 {V_STEP} {T_STEP} 1n 1n 1 2)\n"
        + "Einp inp vref vd 0 0.5\nEinn inn vref vd 0 -0.5\n"
        + f"Ib vdd ib {i_bias}\nVhold hold 0 {vref} ac 0\nRhold hold out {R_HOLD}\n"
        + f"X1 {' '.join(NETS[p.upper()] for p in pins)} {cell}\n"
    )
    body = "set wr_singlescale\nset wr_vecnames\n"
    for s in seeds or [None]:
        sfx = "" if s is None else f"_s{s}"
        r = f"RESULT{sfx}"
        if s is not None:
            body += f"setseed {s}\nmc_source\n"
        body += "option numdgt=9\n"  # after mc_source, which resets options
        body += (
            # free OUT: operating point, closed-loop gain, AC and step responses
            f"alter rhold = {R_FREE}\n"
            "op\n"
            f"echo \"{r} isup=$&i(vdd)\"\necho \"{r} x_ivss=$&i(vss)\"\necho \"{r} vout=$&v(out)\"\n"
            f"dc vd {-A0_SWEEP} {A0_SWEEP} {STEP / 5}\nwrdata a0{sfx}.txt v(out)\n"
            f"ac dec 40 1k 1g\nwrdata ac{sfx}.txt vm(out)\n"
            f"tran {T_MAX} {T_STOP} 0 {T_MAX}\nwrdata step{sfx}.txt v(out)\n"
            # held OUT: DC transconductances, AC transconductance and admittance
            f"alter rhold = {R_HOLD}\n"
            "op\n"
            f"echo \"{r} ihold=$&i(vhold)\"\n"
            f"dc vd {-SWEEP_IN} {SWEEP_IN} {STEP}\nwrdata gmin{sfx}.txt i(vhold)\n"
            f"dc vhold {vref - SWEEP_FB} {vref + SWEEP_FB} {STEP}\nwrdata gfb{sfx}.txt i(vhold)\n"
            "ac lin 1 1k 1k\nlet xr = real(i(vhold))\n"
            f"echo \"{r} x_gm_in_ac=$&xr\"\n"
            "alter vd ac = 0\nalter vhold ac = 1\n"
            "ac lin 1 1k 1k\nlet xr = -real(i(vhold))\n"
            f"echo \"{r} x_gm_fb_ac=$&xr\"\n"
            f"ac lin 1 {F_C:g} {F_C:g}\nlet xr = -imag(i(vhold)) / (2 * pi * {F_C:g})\n"
            f"echo \"{r} c_out=$&xr\"\n"
        )
        if lin_ac:
            n_in = int(round(SWEEP_IN / LIN_AC_STEP))
            n_fb = int(round(SWEEP_FB / LIN_AC_STEP))
            vin = " ".join(f"{k * LIN_AC_STEP:.4g}" for k in range(-n_in, n_in + 1))
            vfb = " ".join(f"{vref + k * LIN_AC_STEP:.4g}" for k in range(-n_fb, n_fb + 1))
            body += (
                "alter vhold ac = 0\nalter vd ac = 1\n"
                f"foreach v {vin}\nalter vd dc = $v\nac lin 1 1k 1k\nlet xr = real(i(vhold))\n"
                f"echo \"{r}_LIN in $v $&xr\"\nend\n"
                "alter vd dc = 0\nalter vd ac = 0\nalter vhold ac = 1\n"
                f"foreach v {vfb}\nalter vhold dc = $v\nac lin 1 1k 1k\nlet xr = -real(i(vhold))\n"
                f"echo \"{r}_LIN fb $v $&xr\"\nend\n"
            )
        if s is not None:  # each mc_source loads a new circuit: free it and its plots
            body += "destroy all\nremcirc\n"
    return circuit + ngspice.control(body)


def _load(path):
    a = ngspice.table(path)
    return a[:, 0], a[:, 1]


def _lin_range(x, g, g0, x0, what: str):
    """Half-width around x0 over which |g/g0 - 1| <= LIN_TOL. A range that reaches an end of
    the sweep is a clipped measurement, not a figure: BelayError naming `what`."""
    ok = np.abs(g / g0 - 1) <= LIN_TOL
    i0 = int(np.argmin(np.abs(x - x0)))
    lo = i0
    while lo > 0 and ok[lo - 1]:
        lo -= 1
    hi = i0
    while hi < len(x) - 1 and ok[hi + 1]:
        hi += 1
    below, above = x0 - x[lo], x[hi] - x0
    if (lo == 0 and below <= above) or (hi == len(x) - 1 and above <= below):
        raise BelayError(f"{what}: gm stays within {LIN_TOL:.0%} up to the sweep edge "
                         f"({x[0]:.3g}..{x[-1]:.3g} V): widen the sweep")
    return float(min(below, above))


def _edge_crossing(x, g, g0, x0, side: int) -> float:
    """Distance from x0 (one of the points x) to where |g/g0 - 1| first reaches LIN_TOL,
    walking outward on `side` (+1 or -1), with linear interpolation between the bias points."""
    order = np.argsort(x)[::-1] if side < 0 else np.argsort(x)
    xs, dev = x[order], np.abs(g[order] / g0 - 1)
    start = int(np.argmin(np.abs(xs - x0)))
    for k in range(start + 1, len(xs)):
        if dev[k] >= LIN_TOL:
            f = (LIN_TOL - dev[k - 1]) / (dev[k] - dev[k - 1])
            return abs(xs[k - 1] + f * (xs[k] - xs[k - 1]) - x0)
    return math.inf


def _lin_range_ac(points, x0) -> float:
    """Second route to a linear range: from the small-signal gm at DC bias points."""
    x = np.array([p[0] for p in points])
    g = np.array([p[1] for p in points])
    g0 = float(g[int(np.argmin(np.abs(x - x0)))])
    return float(min(_edge_crossing(x, g, g0, x0, -1), _edge_crossing(x, g, g0, x0, +1)))


def _step_tau(t, v) -> tuple:
    """(C/gm_in, step gain) from the step response: a single-pole rise of time constant
    C/gm_fb = (t90 - t10)/ln 9 to gain A0 = gm_in/gm_fb, so C/gm_in = (t90 - t10)/(ln 9 A0)."""
    v0 = float(np.interp(T_STEP * 0.9, t, v))
    dv = v - v0
    final = float(dv[-1])
    if abs(final) < 1e-3 * V_STEP:
        raise BelayError(f"step response: OUT moved {final:.3g} V for a {V_STEP} V input step")
    a0 = final / V_STEP
    after = t > T_STEP

    def cross(frac):
        k = np.nonzero(after & (dv / final >= frac))[0]
        if not len(k):
            raise BelayError(f"step response never reaches {frac:.0%} of its final value")
        k = k[0]
        return float(np.interp(frac, [dv[k - 1] / final, dv[k] / final], [t[k - 1], t[k]]))

    return (cross(0.9) - cross(0.1)) / math.log(9) / a0, a0


def _result(out: str, run_dir, tag: str) -> float:
    line = next((l for l in out.splitlines() if l.startswith(tag)), None)
    if line is None:
        raise BelayError(f"{run_dir}: no '{tag}' in ngspice output")
    try:
        v = float(line.split("=", 1)[1])
    except (IndexError, ValueError):
        v = math.nan
    if not math.isfinite(v):
        raise BelayError(f"{run_dir}: {line!r} in ngspice output is not '{tag}<number>'")
    return v


def analyse(run_dir, out: str, vref: float, sfx: str = "", lin_ac: bool = False) -> dict:
    """Figures from one measurement set in `run_dir` (ngspice output text `out`); with `lin_ac` the
    AC route to the linear ranges must be in the output (BelayError naming what is missing)."""
    run_dir = Path(run_dir)
    res = {k: _result(out, run_dir, f"RESULT{sfx} {k}=")
           for k in ("isup", "x_ivss", "vout", "ihold", "x_gm_in_ac", "x_gm_fb_ac", "c_out")}
    res["isup"] = -res["isup"]  # the source delivers current: ngspice reports it negative
    vd, i = _load(run_dir / f"gmin{sfx}.txt")
    g = np.gradient(i, vd)
    g0 = float(np.interp(0.0, vd, g))
    vo, i2 = _load(run_dir / f"gfb{sfx}.txt")
    y = -np.gradient(i2, vo)
    y0 = float(np.interp(vref, vo, y))
    f, mag = _load(run_dir / f"ac{sfx}.txt")
    a0 = float(mag[0])
    below = np.nonzero(mag < a0 / math.sqrt(2))[0]
    if not len(below):
        raise BelayError(f"{run_dir}: AC response never falls 3 dB below {a0:.3g}")
    k = below[0]
    lf = np.interp(a0 / math.sqrt(2), [mag[k], mag[k - 1]], [math.log(f[k]), math.log(f[k - 1])])
    f3 = math.exp(lf)
    vd_a0, vo_a0 = _load(run_dir / f"a0{sfx}.txt")
    t, vs = _load(run_dir / f"step{sfx}.txt")
    tau_step, _ = _step_tau(t, vs)
    res.update(
        gm_in=g0, gm_fb=y0, ratio=y0 / g0, f3db=f3, tau=1 / (2 * math.pi * f3 * a0),
        lin_in=_lin_range(vd, g, g0, 0.0, f"{run_dir} lin_in"),  # differential input half-width, V
        lin_fb=_lin_range(vo, y, y0, vref, f"{run_dir} lin_fb"),
        vout_offset=res.pop("vout") - vref,
        x_a0=float(np.polyfit(vd_a0, vo_a0, 1)[0]),
        x_tau_step=tau_step,
        x_offset=res.pop("ihold") / y0,
    )
    lin = {"in": [], "fb": []}
    for line in out.splitlines():
        if line.startswith(f"RESULT{sfx}_LIN "):
            try:
                _, which, v, gval = line.split()
                lin[which].append((float(v), float(gval)))
            except (KeyError, ValueError):
                raise BelayError(f"{run_dir}: {line!r} in ngspice output is not "
                                 f"'RESULT{sfx}_LIN in|fb <V> <A/V>'") from None
    if lin_ac:
        for which in ("in", "fb"):
            if not lin[which]:
                raise BelayError(f"{run_dir}: no 'RESULT{sfx}_LIN {which}' lines in ngspice output: the AC route "
                                 f"to the {which} linear range (rows LX9, LX10) is missing")
        res["x_lin_in_ac"] = _lin_range_ac(lin["in"], 0.0)
        res["x_lin_fb_ac"] = _lin_range_ac(lin["fb"], vref)
    return res


FIGURES = (  # datasheet columns: key, label, unit, scale
    ("ratio", "gm_fb/gm_in", "", 1),
    ("gm_in", "gm_in", "uA/V", 1e6),
    ("gm_fb", "gm_fb", "uA/V", 1e6),
    ("c_out", "C on OUT", "pF", 1e12),
    ("tau", "C/gm_in", "ns", 1e9),
    ("lin_in", "lin. range in", "V", 1),
    ("lin_fb", "lin. range fb", "V", 1),
    ("isup", "I supply", "uA", 1e6),
    ("vout_offset", "OUT offset", "mV", 1e3),
)
MIM_CA, MIM_CP = 2.0e-15, 0.19e-15  # cap_mim_m3_1: F/um2 of plate, F/um of plate perimeter (kit typical)


def isup_hand(sz) -> float:
    """Supply current by hand: two tail sinks per OTA unit and the bias diode, each IBIAS [A]."""
    return (2 * (sz.in_units + sz.fb_units) + 1) * sz.i_bias


def mim_hand(sz) -> float:
    """Integrating capacitance by hand: each plate's area and perimeter times the kit's typical
    cap_mim_m3_1 figures [F]."""
    n = sz.c_array[0] * sz.c_array[1]
    return n * (MIM_CA * sz.c_w * sz.c_l + MIM_CP * 2 * (sz.c_w + sz.c_l))


def cross_checks(fig: dict, sz, lin_ac: bool = False) -> dict:
    """Agreement of each figure with its second route (the spec's LX rows); with `lin_ac` the
    linear ranges' AC route too (LX9, LX10), which must then be in `fig`."""
    x = dict(
        xc_isup_vss=fig["isup"] / fig["x_ivss"],
        xc_isup_hand=fig["isup"] / isup_hand(sz),
        xc_gm_in=fig["gm_in"] / fig["x_gm_in_ac"],
        xc_gm_fb=fig["gm_fb"] / fig["x_gm_fb_ac"],
        xc_ratio_a0=fig["ratio"] * fig["x_a0"],
        xc_tau_c=fig["tau"] / (fig["c_out"] / fig["gm_in"]),
        xc_tau_step=fig["tau"] / fig["x_tau_step"],
        xc_offset=fig["vout_offset"] - fig["x_offset"],
    )
    if lin_ac:
        missing = [k for k in ("x_lin_in_ac", "x_lin_fb_ac") if k not in fig]
        if missing:
            raise BelayError(f"linear-range cross-checks LX9, LX10: {', '.join(missing)} not measured")
        x.update(xc_lin_in=fig["lin_in"] - fig["x_lin_in_ac"], xc_lin_fb=fig["lin_fb"] - fig["x_lin_fb_ac"])
    return dict(fig, **x)


def measure(netlist, cell: str, corner: Corner, run_dir, sz, seeds=None):
    """Run the bench at `corner` for sizing `sz`; a dict of figures with their cross-checks,
    or a list of dicts (one per seed). Monte Carlo seeds skip the AC route to the linear
    ranges (it is checked at the corners)."""
    d = deck(netlist, cell, corner, sz.i_bias, sz.vref, seeds, lin_ac=seeds is None)
    name = "bench" if seeds is None else f"mc_{seeds[0]}_{seeds[-1]}"
    out = ngspice.run(d, run_dir, name)
    if seeds is None:
        return cross_checks(analyse(run_dir, out, sz.vref, lin_ac=True), sz, lin_ac=True)
    return [dict(cross_checks(analyse(run_dir, out, sz.vref, f"_s{s}"), sz), seed=s) for s in seeds]


def mim_capacitance(pex, cell: str, run_dir) -> float:
    """Capacitance of the extracted netlist's cap_mim_m3_1 instances on OUT, simulated alone
    (their lines as extracted, 1 MHz AC at the typical corner) [F]."""
    from ..spice import instances
    from .corners import TYPICAL

    mims = [m for m in instances(pex, "sky130_fd_pr__cap_mim_m3_1") if "OUT" in m["nets"]]
    if not mims:
        raise BelayError(f"{pex}: no cap_mim_m3_1 on OUT")
    lines = "".join(f"XC{k} out 0 sky130_fd_pr__cap_mim_m3_1 w={m['w']:g} l={m['l']:g}\n"
                    for k, m in enumerate(mims))
    d = (ngspice.header(TYPICAL, "MiM capacitors of the extracted netlist") + lines
         + "Vc out 0 0 ac 1\n"
         + ngspice.control("ac lin 1 1meg 1meg\nlet c = -imag(i(vc)) / (2 * pi * 1e6)\necho \"RESULT c=$&c\""))
    out = ngspice.run(d, run_dir, "mim")
    return _result(out, run_dir, "RESULT c=")


def layout_figures(pex, cell: str, sz, run_dir) -> dict:
    """Figures of the extracted layout: the MiM on OUT simulated from the extracted netlist
    against its hand number (c_mim_rel), and Magic's lumped wiring capacitance on OUT [F]."""
    from ..spice import ground_caps

    c_mim = mim_capacitance(pex, cell, run_dir)
    caps = ground_caps(pex)
    c_wire = sum(v for k, v in caps.items() if "OUT" in k and k & {"VSS", "0"})
    print(f"  MiM on OUT simulated from the extracted netlist {c_mim * 1e12:.4g} pF "
          f"(hand {mim_hand(sz) * 1e12:.4g} pF); Magic's wiring cap on OUT {c_wire * 1e15:.4g} fF")
    return dict(c_mim=c_mim, c_mim_rel=c_mim / mim_hand(sz), c_wire_magic=c_wire)


def derive(res: dict, sz) -> dict:
    """Figures from several views at the typical corner: the capacitance the layout adds on OUT
    (extracted minus the junction-less schematic) over the MiM (c_par_frac), and the wiring
    part (extracted minus the schematic with junctions) over Magic's lumped cap (c_wire_rel)."""
    typ = res["typical"]
    c = {v: res["corners"][v][typ]["c_out"] for v in ("pre", "post", "bare")}
    lay = res["counts"]["layout"]
    return dict(c_par=c["post"] - c["bare"], c_par_frac=(c["post"] - c["bare"]) / mim_hand(sz),
                c_wire=c["post"] - c["pre"], c_wire_rel=(c["post"] - c["pre"]) / lay["c_wire_magic"])
