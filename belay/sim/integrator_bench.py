"""Bench of the lossy integrator: gm of each OTA, their ratio, C/gm_in, linear range, supply current.

Two copies of the cell sit in one deck, each on its own supply source:
  X1 has OUT held at VREF by a source, for the transconductance sweeps
     (VINP/VINN driven differentially around VREF; then OUT swept with the inputs at VREF);
  X2 is free, for the operating point (supply current) and the AC response.
Figures (SI units):
  gm_in   dIout/dVid at Vid=0 with OUT held            [A/V]
  gm_fb   -dIout/dVout at OUT=VREF, inputs at VREF     [A/V] (OTA_fb plus the output conductance:
          the loss term the integrator really sees)
  ratio   gm_fb/gm_in (target a = FB_UNITS/IN_UNITS)
  tau     C/gm_in = 1/(2*pi*f_3dB*A0) from the AC response of X2 [s]
  lin_in  half-width of the differential input range over which dIout/dVid stays within 10 % of gm_in [V]
  lin_fb  the same for OTA_fb, swept as it is used (OUT moving, VREF fixed) [V]
  isup    current from the supply into VDD plus IBIAS, at the operating point [A]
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
STEP = 0.005
LIN_TOL = 0.10
PIN_NETS = {
    1: dict(VDD="vdd1", VSS="0", IBIAS="ib1", VINP="inp", VINN="inn", VREF="vref", OUT="outh"),
    2: dict(VDD="vdd2", VSS="0", IBIAS="ib2", VINP="inp", VINN="inn", VREF="vref", OUT="out2"),
}


def deck(netlist, cell: str, corner: Corner, i_bias: float, vref: float, seeds=None) -> str:
    """Deck text; with `seeds`, the measurements repeat once per mismatch seed (files suffixed _s<seed>)."""
    netlist = Path(netlist).resolve()
    pins = subckt_pins(netlist, cell)
    missing = set(PIN_NETS[1]) - {p.upper() for p in pins}
    if missing:
        raise BelayError(f"{netlist}: subckt {cell} lacks pins {sorted(missing)}")
    xs = "".join(f"X{k} {' '.join(PIN_NETS[k][p.upper()] for p in pins)} {cell}\n" for k in (1, 2))
    circuit = (
        ngspice.header(corner, f"lossy integrator bench, {corner.name}")
        + f".include {netlist}\n"
        + "Vdd1 vdd1 0 {vdd}\nVdd2 vdd2 0 {vdd}\n"
        + f"Vref vref 0 {vref}\nVd vd 0 0 ac 1\n"
        + "Einp inp vref vd 0 0.5\nEinn inn vref vd 0 -0.5\n"
        + f"Ib1 vdd1 ib1 {i_bias}\nIb2 vdd2 ib2 {i_bias}\nVhold outh 0 {vref}\n"
        + xs
    )
    body = "set wr_singlescale\nset wr_vecnames\noption numdgt=9\n"
    for s in seeds or [None]:
        sfx = "" if s is None else f"_s{s}"
        if s is not None:
            body += f"setseed {s}\nmc_source\n"
        body += (
            "op\n"
            f"echo \"RESULT{sfx} isup=$&i(vdd2)\"\n"
            f"echo \"RESULT{sfx} vout=$&v(out2)\"\n"
            f"dc vd {-SWEEP_IN} {SWEEP_IN} {STEP}\nwrdata gmin{sfx}.txt i(vhold)\n"
            f"dc vhold {vref - SWEEP_FB} {vref + SWEEP_FB} {STEP}\nwrdata gfb{sfx}.txt i(vhold)\n"
            "ac dec 40 1k 1g\nwrdata ac{sfx}.txt vm(out2)\n"
            + ("destroy all\nremcirc\n" if s is not None else "")  # each mc_source loads a new circuit: free it and its plots
        ).replace("{sfx}", sfx)
    return circuit + ngspice.control(body)


def _load(path):
    a = np.loadtxt(path, skiprows=1)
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


def analyse(run_dir, out: str, vref: float, sfx: str = "") -> dict:
    """Figures from one measurement set in `run_dir` (ngspice output text `out`)."""
    run_dir = Path(run_dir)
    res = {}
    for key in ("isup", "vout"):
        tag = f"RESULT{sfx} {key}="
        line = next((l for l in out.splitlines() if l.startswith(tag)), None)
        if line is None:
            raise BelayError(f"{run_dir}: no '{tag}' in ngspice output")
        res[key] = float(line.split("=", 1)[1])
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
    res.update(
        gm_in=g0, gm_fb=y0, ratio=y0 / g0, a0=a0, f3db=f3, tau=1 / (2 * math.pi * f3 * a0),
        lin_in=_lin_range(vd, g, g0, 0.0, f"{run_dir} lin_in"),  # differential input half-width, V
        lin_fb=_lin_range(vo, y, y0, vref, f"{run_dir} lin_fb"),
        vout_offset=res["vout"] - vref,
    )
    del res["vout"]
    return res


def measure(netlist, cell: str, corner: Corner, run_dir, i_bias: float, vref: float, seeds=None):
    """Run the bench at `corner`; a dict of figures, or a list of dicts (one per seed)."""
    d = deck(netlist, cell, corner, i_bias, vref, seeds)
    name = "bench" if seeds is None else f"mc_{seeds[0]}_{seeds[-1]}"
    out = ngspice.run(d, run_dir, name)
    if seeds is None:
        return analyse(run_dir, out, vref)
    return [dict(analyse(run_dir, out, vref, f"_s{s}"), seed=s) for s in seeds]
