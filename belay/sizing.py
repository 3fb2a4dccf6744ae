"""Hand sizing as code: from spec/design.yaml (coefficients, slope, tau, x1 scale, error budget,
the kit's measured mismatch) and the lossy integrator's measured OTA unit (tests/cases/
lossy_integrator_results.json), the unit counts of the coefficient transconductors, the MiM
capacitance and area per integrator, the x1 swing against the OTA's linear range, the PWL
currents per code, the device areas the error budget needs (Pelgrom), the current budget and an
area estimate. `python -m belay.sizing` writes docs/sizing.md.

Architecture the numbers assume (the PWL series and the oscillator build it):
  * three gm-C integrators, C on each state node; x1' = gm_u x2 / C, x2' = gm_u x3 / C;
  * into the x3 node: -b x2 (OTA of N_b units), -c x3 (OTA of N_c units on its own output, the
    lossy integrator's way), and one current from the PWL block, d1 f(x1) - a x1;
  * the PWL block reads x1 with ONE input transconductor G_in; its class-AB replication mirror
    makes a copy for each of the n-1 saturated cells and one copy scaled 1/s for the -a x1 term.
    The a path and the breakpoints thus share one input offset: the study shows an offset between
    them of 1 % of the breakpoint spacing already costs scrolls (docs/model.md), far below what two
    separate OTAs give (about 2.5 mV / 35 mV = 7 %).
Normalisation (belay.model.system): V(x) = x1_scale_v * x, t = tau * t'. Then
  a = gm_a / gm_u with gm_a = G_in / s,  d1 = Isat / (gm_u x1_scale),  s = G_in x1_scale / Isat,
  so G_in = s a gm_u (a unit count), Isat = d1 gm_u x1_scale, Ioffin_j = s Isat c_j, Ioffout = Isat,
  and d1/a = 1 holds as a current ratio (Ioffin spacing / Isat = 2 s), independent of corners.
"""
import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import design as dsg
from .errors import BelayError
from .fileio import write_text
from .runinfo import describe
from .model.system import breakpoints
from .sim.integrator_bench import MIM_CA, MIM_CP  # cap_mim_m3_1: F/um2 of plate, F/um of perimeter

ROOT = Path(__file__).resolve().parents[1]
INTEGRATOR = ROOT / "tests" / "cases" / "lossy_integrator_results.json"
PWL = ROOT / "tests" / "cases" / "belay_pwl_results.json"
OTA_UNIT = ROOT / "tests" / "cases" / "ota_unit_results.json"
N_UNIT = 10            # OTA units of the unit transconductance gm_u (coefficient resolution 1/N_UNIT)
UNIT_CURRENT = 4e-6    # A drawn by one OTA unit (two tail sinks of 2 uA, belay.cells.ota.OtaUnit)
MIM_PLATES = 4         # plates per integrator capacitor (the lossy integrator's array)
SWING_MARGIN = 0.85    # the 7-scroll x1 swing may use this share of the worst-corner linear range
GM_ID = 5.0            # 1/V, gm/Id of the matched mirrors (strong inversion: Vov = 2/(gm/Id) = 0.4 V)
KP = {"nfet": 270e-6, "pfet": 60e-6}   # A/V2, mu Cox of the 1.8 V devices (square-law hand figure)
L_MAX = 20.0           # um, the longest single device the models bin; longer ones are stacked in series
I_QUIESCENT = 1e-6     # A, quiescent current of each class-AB copy branch
I_BIAS_BLOCK = 40e-6   # A, beta multiplier, start-up and the mirror tree (estimate until the bias block exists)
DEVICE_AREA_FACTOR = 4.0   # drawn area / gate area of a matched device with dummies and wiring
OTA_UNIT_AREA = 750.0  # um2 per OTA unit in the lossy integrator's layout (area / 17 units, MiM out)
SERVO_C = 20e-12       # F, the offset servo's integrating MiM (its transconductance is then C / (T tau))


@dataclass(frozen=True)
class Unit:
    """The measured OTA unit: transconductance (A/V) and worst-corner linear range (V, gm within 10 %)."""
    gm: float
    lin_worst: float
    offset_sigma: float  # V, one unit's input offset (from the integrator's Monte Carlo)
    g_out: float = 0.0   # A/V, one unit's output conductance (the integrator's ratio above 7/10)
    ratio_sigma: float = 0.0   # relative spread of a 7:10 unit ratio (the integrator's Monte Carlo)
    run: dict | None = None    # the record of the integrator's run these come from


def ota_unit(path=INTEGRATOR) -> Unit:
    """The OTA unit from the lossy integrator's committed results: gm_in / 10 units at TT
    (pre-layout), the smallest lin_in over its corners, and the unit offset from the Monte Carlo
    spread of its output offset (V_out = V_os,in / a + V_os,fb; sigma of N units = sigma_1/sqrt(N))."""
    path = Path(path)
    if not path.is_file():
        raise BelayError(f"integrator results {path} are missing")
    r = _json(path, "integrator results")
    corners = r["corners"]["pre"]
    tt = corners["tt_27C_1.8V"]
    lin = min(c["lin_in"] for c in corners.values())
    if len(r["mc"]["pre"]) < 2:
        raise BelayError(f"integrator results {path}: {len(r['mc']['pre'])} Monte Carlo samples, at least 2 are "
                         "needed for a sigma")
    off = np.std([s["vout_offset"] for s in r["mc"]["pre"]])
    a = tt["ratio"]
    sigma1 = off / np.sqrt(1 / (10 * a * a) + 1 / 7)
    # gm_fb is the whole loss on OUT: 7 units plus the output conductance of all 17 units
    g_out = (tt["gm_fb"] - 7 * tt["gm_in"] / 10) / 17
    ratios = [s["ratio"] for s in r["mc"]["pre"]]
    return Unit(gm=tt["gm_in"] / 10, lin_worst=lin, offset_sigma=float(sigma1), g_out=float(g_out),
                ratio_sigma=float(np.std(ratios) / np.mean(ratios)), run=r.get("run"))


def _json(path: Path, what: str) -> dict:
    path = Path(path)
    if not path.is_file():
        raise BelayError(f"{what} {path} are missing")
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as e:
        raise BelayError(f"{what} {path} are unreadable: {e}") from None


def as_built(d: dict, pwl=PWL, ota=OTA_UNIT) -> dict:
    """The errors the circuit as built has, in the model's units (belay.model.system.SIGMA_KEYS),
    with where each comes from, and the integrators' measured excess phase as a pole te (tau):
      breakpoint, height, slope: the PWL series' Monte Carlo (tests/cases/belay_pwl_results.json,
        7 scrolls, belay.sim.pwl_bench.mc_stats), one sigma per cell (a list of six; "worst" holds
        the largest); offset_f: its common breakpoint offset;
      gain_d1: the spread of each sample's mean cell height (the common part of the heights);
      gain_b, gain_c: the ratio of an OTA of b (c) units to the integrator's 10 units, from the
        oscillator unit's measured gm spread (tests/cases/ota_unit_results.json, 10 units, 1.62 V)
        scaled as 1/sqrt(units);
      offset_a: the loop offset [b (ob - o1) + c (oc - o2)] / a of the OTAs' measured input offsets
        (10 units at 1.62 V, scaled as 1/sqrt(units)), in x1 units;
      offset_servo: a servo built from today's unit, an OTA of 10 units reading x1 on its own;
      leak: 1 / the unit's worst DC gain over its corners (drawn |N(0, sigma)| by the model);
      te: the largest equivalent pole of its Gm phase at 1/(2 pi tau) over the corners."""
    from .sim.pwl_bench import mc_stats
    r, o = _json(pwl, "PWL series results"), _json(ota, "OTA unit results")
    samples = r.get("mc", {}).get("pre")
    if not samples:
        raise BelayError(f"PWL series results {pwl} hold no Monte Carlo samples of the schematic")
    try:
        st = mc_stats(samples)
    except (KeyError, TypeError) as e:
        raise BelayError(f"PWL series results {pwl}: a Monte Carlo sample lacks {e}") from None
    try:
        rows = {(row["units"], row["vdd"]): row for row in o["offset"]["rows"]}
        low = min(v for _, v in rows)
        off10, gm10 = rows[(10, low)]["sigma"], rows[(10, low)]["gm_sigma_rel"]
        ac = o["ac"]["corners"]
        te = max(c["te_tau"] for c in ac.values())
        gain = min(c["dc_gain"] for c in ac.values())
    except (KeyError, TypeError, ValueError, AttributeError) as e:
        raise BelayError(f"OTA unit results {ota} lack the 10-unit offset row or the AC corners ({e!r})") from None
    cs = {k: float(v) for k, v in d["codes"][7].items()}
    nb, nc = max(1, round(10 * cs["b"])), max(1, round(10 * cs["c"]))
    os_n = lambda n: off10 * np.sqrt(10 / n)
    gm_n = lambda n: gm10 * np.sqrt(10 / n)
    xs = d["x1_scale_v"]
    loop = np.sqrt(cs["b"] ** 2 * (os_n(nb) ** 2 + os_n(10) ** 2) + cs["c"] ** 2 * (os_n(nc) ** 2 + os_n(10) ** 2)) / cs["a"]
    sigma = dict(breakpoint=st["mc_bp_sigma_cells"], height=st["mc_height_sigma_cells"], slope=st["mc_slope_sigma_cells"],
                 offset_f=st["mc_offset_sigma"], gain_d1=st["mc_common_height_sigma"],
                 gain_b=float(np.hypot(gm_n(nb), gm_n(10))), gain_c=float(np.hypot(gm_n(nc), gm_n(10))),
                 offset_a=float(loop / xs), offset_servo=float(off10 / xs), leak=float(1 / gain))
    worst = {k: float(np.max(v)) for k, v in sigma.items()}
    return {"sigma": sigma, "worst": worst, "te": float(te), "samples": st["mc_samples"], "pwl_run": r.get("run"),
            "ota_run": o.get("run")}


def pelgrom_area(a_vt: float, gm_id: float, eps: float) -> float:
    """Gate area W*L (um2) of each device of a mirror pair whose copy error is eps (one sigma):
    eps = gm/Id * A_vt / sqrt(W L) (the kit models threshold mismatch only; A_vt of the pair, V um)."""
    if eps <= 0:
        raise BelayError(f"mirror error budget eps={eps} must be positive")
    return (gm_id * a_vt / eps) ** 2


def mim_capacitance(side: float, plates: int = MIM_PLATES) -> float:
    """Capacitance (F) of `plates` square MiM plates of `side` um (area and perimeter terms)."""
    return plates * (MIM_CA * side * side + MIM_CP * 4 * side)


def mim_side(c: float, plates: int = MIM_PLATES) -> float:
    """The plate side (um) whose `plates` plates give c farads (root of the quadratic)."""
    per = c / plates
    return float((-4 * MIM_CP + np.sqrt((4 * MIM_CP) ** 2 + 4 * MIM_CA * per)) / (2 * MIM_CA))


def swings(coef, starts: int = 40, t_end: float = 3000.0, seed: int = 5, servo=None) -> dict:
    """The seven-scroll attractor's largest |x1|, |x2|, |x3| and mean |x1| (model units), from
    `starts` fixed-seed runs of the model (the first 50 tau left out), with the servo if given."""
    from .model.system import Batch, initial_conditions, simulate
    sys_ = Batch.build(7, coef, starts, servo=servo)
    _, xs, _ = simulate(sys_, initial_conditions(np.random.default_rng(seed), starts), t_end, states=(0, 1, 2))
    x = np.abs(xs[:, 500:, :])
    return {"peak": [float(v) for v in x.max(axis=(0, 1))], "mean_abs_x1": float(x[:, :, 0].mean())}


def size(d: dict, unit: Unit) -> dict:
    """Every derived number of the sizing (SI units), from the design dict and the OTA unit."""
    cs = dsg.code_set(d, dsg.PWL_CODE)
    a, b, c, d1, s = (cs[k] for k in ("a", "b", "c", "d1", "s"))
    tau, xs = d["tau_s"], d["x1_scale_v"]
    kit, err = d["kit"], d["errors"]
    sw = swings(dsg.coefficients(d), servo=dsg.servo(d))
    x1_peak, x1_mean = sw["peak"][0], sw["mean_abs_x1"]
    scale = d.get("ota_scale", 1.0)   # OTA unit current and gm scaled together (R_deg / scale keeps the range)
    gm_unit, i_unit = scale * unit.gm, scale * UNIT_CURRENT
    gm_u = N_UNIT * gm_unit
    counts = {"a (G_in/s)": a * N_UNIT, "b": b * N_UNIT, "c": c * N_UNIT}
    units = {k: max(1, int(round(v))) for k, v in counts.items()}
    n_in = int(round(s * a * N_UNIT))
    rounding = {k: units[k] / counts[k] - 1 for k in counts}
    rounding["G_in = s a gm_u"] = n_in / (s * a * N_UNIT) - 1
    c_par = d.get("c_par_f", 0.0)
    c_total = tau * gm_u
    c_mim = c_total - c_par
    side = mim_side(c_mim)
    swing = x1_peak * xs
    isat = d1 * gm_u * xs
    g_in = n_in * gm_unit
    codes = {}
    for n in range(2, 8):   # each code's own set: Isat = d1 gm_u xs, Ioffin_j = s Isat c_j, G_in = s a gm_u
        cn = dsg.code_set(d, n)
        i_n = cn["d1"] * gm_u * xs
        codes[n] = {"set": cn, "isat": i_n, "ioffout": i_n, "ioffin": [cn["s"] * i_n * cj for cj in breakpoints(n)],
                    "g_in": cn["s"] * cn["a"] * gm_u,
                    "i_sources": sum(abs(cn["s"] * i_n * cj) for cj in breakpoints(n)) + (n - 1) * 2 * i_n}
    # the mirror errors the budget allows (model units -> mirror eps, one sigma)
    c_out = float(max(abs(breakpoints(7))))
    eps_bp = err["breakpoint"] * 2 / c_out / np.sqrt(2)   # copy and Ioffin mirrors share the budget
    g_a = a * gm_u     # the a copy's transconductance: the servo reads x1 through a copy of it
    eps_servo = err["offset_servo"] * g_a * xs / (np.sqrt(2) * I_QUIESCENT) if err["offset_servo"] else float("inf")
    eps = {"replication copy": eps_bp, "Ioffin": eps_bp, "Isat": err["height"], "cell gain (slope)": err["slope"] / np.sqrt(2),
           "a copy (d1/a)": err["gain_d1"], "servo copy (offset_servo)": eps_servo}
    i_mirror = {"replication copy": s * isat * x1_peak, "Ioffin": s * isat, "Isat": isat, "cell gain (slope)": s * isat,
                "a copy (d1/a)": isat * x1_peak, "servo copy (offset_servo)": I_QUIESCENT}
    areas = {k: dict(eps=e, current=i_mirror[k], **{f"{dev}_um2": pelgrom_area(kit[f"a_vt_{dev}"], GM_ID, e)
                                                     for dev in KP}) for k, e in eps.items() if np.isfinite(e)}
    for v in areas.values():
        for dev in KP:
            wl = v[f"{dev}_um2"]
            ratio = 2 * v["current"] * (GM_ID / 2) ** 2 / KP[dev]   # W/L at Vov = 2/(gm/Id)
            length = float(np.sqrt(wl / ratio))
            v[dev] = dict(w=wl / length, l=length, stack=int(np.ceil(length / L_MAX)))
    # the offset servo: x4' = x1 / T from a copy of the a path (g_a) scaled 1/SERVO_RATIO into C_s;
    # its output an OTA of k N_UNIT units whose tail (the limit) is x4_limit gm_u x1_scale
    sv = d["servo"]
    g_s = SERVO_C / (sv["T_tau"] * tau)
    servo = dict(c=SERVO_C, g=g_s, ratio=g_a / g_s, out_units=sv["k"] * N_UNIT, i_limit=sv["x4_limit"] * gm_u * xs,
                 x4_swing=sv["x4_limit"] / sv["k"] * xs, area=SERVO_C / MIM_CA, eps=eps_servo)
    servo["current"] = 2 * I_QUIESCENT + 2 * servo["i_limit"]
    i_otas = (2 * N_UNIT + units["b"] + units["c"]) * i_unit
    i_gin = n_in * i_unit
    i_copies = 6 * (I_QUIESCENT * 2 + x1_mean * s * isat) + x1_mean * isat  # cell copies + the a copy
    i_off = codes[7]["i_sources"]
    budget = {"integrator and b, c OTAs": i_otas, "PWL input transconductor G_in": i_gin,
              "class-AB copies (mean)": i_copies, "Ioffin, Isat, Ioffout sources (n = 7)": i_off,
              "offset servo (copy and output OTA)": servo["current"], "bias block (estimate)": I_BIAS_BLOCK}
    # integrator leak: an integrating OTA of N_UNIT units loses N_UNIT g_out on its own output
    leak_now = unit.g_out / unit.gm
    gain_needed = 1 / err["leak"] if err["leak"] else float("inf")
    # the loop's offsets: x1' = x2 + o1, x2' = x3 + o2 and the b, c OTAs' input offsets move the
    # equilibria as an a-path offset oa = [b (ob - o1) + c (oc - o2)] / a (x units: V_os / scale)
    os_n = lambda n: unit.offset_sigma / np.sqrt(n)   # V, an OTA of n units (Pelgrom in the area)
    loop_v = np.sqrt(b ** 2 * (os_n(units["b"]) ** 2 + os_n(N_UNIT) ** 2)
                     + c ** 2 * (os_n(units["c"]) ** 2 + os_n(N_UNIT) ** 2)) / a
    loop_equal = loop_v / xs
    area_factor = (loop_equal / err["offset_a"]) ** 2 if err["offset_a"] else float("inf")
    n_mirror = 7 * 2 + 6 * 3 + 2  # copy pairs, per-cell Ioffin/Isat/Ioffout devices, a copy
    dev_area = n_mirror * max(v["pfet_um2"] for k, v in areas.items() if "servo" not in k) * DEVICE_AREA_FACTOR
    area = {"MiM (3 integrators)": 3 * MIM_PLATES * (side + 2.0) ** 2,
            "OTA units": (2 * N_UNIT + units["b"] + units["c"] + n_in) * OTA_UNIT_AREA * max(scale, 0.5),
            "matched mirrors": dev_area, "servo capacitor": servo["area"]}
    return dict(x1_peak=x1_peak, x1_mean=x1_mean, gm_unit=gm_unit, i_unit=i_unit, scale=scale, gm_u=gm_u, units=units, n_in=n_in, g_in=g_in, rounding=rounding,
                c_total=c_total, c_par=c_par, c_mim=c_mim, mim_side=side, swing=swing,
                lin_worst=unit.lin_worst, swing_ok=swing <= SWING_MARGIN * unit.lin_worst,
                isat=isat, codes=codes, eps=eps, areas=areas, budget=budget,
                i_total=sum(budget.values()), area=area, area_total=sum(area.values()),
                unit_offset=unit.offset_sigma, leak_now=leak_now, gain_needed=gain_needed,
                peaks=sw["peak"], loop_offset_equal=float(loop_equal), offset_area_factor=float(area_factor),
                servo=servo, ratio_sigma=unit.ratio_sigma,
                ratio_area=(unit.ratio_sigma / min(err["gain_b"], err["gain_c"])) ** 2, unit_run=unit.run)


def budget_rows(d: dict, z: dict) -> list:
    """(error, budget, as built (a number or a text), what the budget costs) for every budget key and
    lag, in docs/sizing.md's table."""
    err, sp, ab = d["errors"], d["speed"], z.get("as_built") or {"worst": {}, "te": "not measured"}
    m = ab["worst"]  # the worst cell of the per-cell errors
    ar = z["areas"]
    mir = lambda k: (f"{k} mirror at {100 * ar[k]['eps']:.3g} %: {ar[k]['nfet_um2']:.0f} um2 (nfet) or "
                     f"{ar[k]['pfet_um2']:.0f} um2 (pfet) of gate each device" if k in ar else "nothing (budget 0)")
    cs = dsg.code_set(d, dsg.PWL_CODE)
    reach = 4 * cs["a"] * np.hypot(m.get("offset_a", 0.0), m.get("offset_f", 0.0))
    tau = d["tau_s"]
    rows = [("breakpoint", err["breakpoint"], m.get("breakpoint", "-"), mir("replication copy") + "; the same for Ioffin"),
            ("height", err["height"], m.get("height", "-"), mir("Isat")),
            ("slope", err["slope"], m.get("slope", "-"), mir("cell gain (slope)")),
            ("gain_d1", err["gain_d1"], m.get("gain_d1", "-"), mir("a copy (d1/a)")),
            ("gain_b", err["gain_b"], m.get("gain_b", "-"),
             f"the b OTA's units {((m.get('gain_b') or 0) / err['gain_b']) ** 2 if err['gain_b'] else float('inf'):.1f} "
             "times the unit's gate area (Pelgrom: ratio spread as 1/sqrt(area))"),
            ("gain_c", err["gain_c"], m.get("gain_c", "-"),
             f"the c OTA's units {((m.get('gain_c') or 0) / err['gain_c']) ** 2 if err['gain_c'] else float('inf'):.1f} "
             "times the unit's gate area"),
            ("offset_a", err["offset_a"], m.get("offset_a", "-"),
             f"with the servo, only its limit: 4 sigma of a (oa - of) as built is {reach:.2f} against x4_limit "
             f"{d['servo']['x4_limit']:g}; without it {z['offset_area_factor']:.0f} times the OTAs' gate area"),
            ("offset_servo", err["offset_servo"], m.get("offset_servo", "-"),
             mir("servo copy (offset_servo)") + " (as built: a servo of today's unit, 10 units on its own input)"),
            ("leak", err["leak"], m.get("leak", "-"),
             f"integrating OTAs of DC gain >= {z['gain_needed']:.0f}: cascoded outputs"),
            ("pwl_lag_tau", sp["pwl_lag_tau"], "not measured (docs/belay_pwl.md: microseconds on the falling edge)",
             f"IOUT settles with a time constant of {sp['pwl_lag_tau'] * tau * 1e9:.2g} ns: a bandwidth of "
             f"{1 / (2 * np.pi * sp['pwl_lag_tau'] * tau) / 1e6:.0f} MHz at sub-uA to uA currents, so small mirrors on "
             "the signal path: matching against speed"),
            ("integrator_pole_tau", sp["integrator_pole_tau"], ab["te"],
             f"each OTA's mirror pole at >= {1 / (2 * np.pi * sp['integrator_pole_tau'] * tau) / 1e6:.0f} MHz: the "
             "unit's 64/2 um pMOS load puts it near f0 tan(lag); its gate area must shrink by about the ratio, and its "
             "share of the offset grow by the square root of it")]
    return rows


M1_M, M2_M = 4, 12      # the PWL cell's M1 and M2 multiplicities (M2 = 3 M1): PVT-Robust CMOS Programmable
                        # Chaotic Oscillator (Electronics 2018), Section 3, Figure 5
I_BIAS = 2e-6           # A, IBIAS of the PWL series (two half-scale tails)
MB_MAX = 8              # at most this many unit sinks in the IBIAS diode (Isat = IBIAS p/q, q <= MB_MAX)


def pwl_plan(d: dict, z: dict) -> dict:
    """The ratios of the PWL series as built (belay.cells.pwl): the input OTA of a units (G_a = a
    gm_u), the slope s split into the replication ratio s/3 (copy_m/mr_m = s/3) and M1:M2 = 4:12,
    and Isat = d1 gm_u x1_scale as the nearest ratio p/q of IBIAS (q <= MB_MAX). The block's x1 scale
    is then Isat / G_a. BelayError unless s is a whole number."""
    s = dsg.code_set(d, dsg.PWL_CODE)["s"]
    if abs(s - round(s)) > 1e-9:
        raise BelayError(f"slope s={s!r} must be a whole number: the PWL makes it as unit counts")
    ota_units = z["units"]["a (G_in/s)"]
    p, q = min(((p, q) for q in range(1, MB_MAX + 1) for p in range(1, q + 1)),
               key=lambda pq: (abs(I_BIAS * pq[0] / pq[1] - z["isat"]), pq[1]))
    isat = I_BIAS * p / q
    g_a = ota_units * z["gm_unit"]
    return dict(ota_units=ota_units, s=int(round(s)), m1_m=M1_M, m2_m=M2_M, mr_m=M2_M // M1_M,
                copy_m=int(round(s)), isat_units=p, mb_units=q, i_bias=I_BIAS, isat=isat,
                isat_error=isat / z["isat"] - 1, x1_scale=isat / g_a, g_a=g_a)


COX = 8.3e-15           # F/um2, gate oxide capacitance of the 1.8 V devices (4.15 nm; hand figure)
CGS_SHARE = 2 / 3       # Cgs of a saturated device / (Cox W L)
SIGNAL_NODES = 4        # nodes of the PWL series' signal path in series: R, M1/M2, M3/M4, M5/M6
PWL_SHARE = 0.5e-3      # A, the PWL series' share of row B4's 1 mA (row PW4)


def pwl_speed_cost(d: dict, z: dict) -> dict:
    """Matching against speed on the PWL series' signal path, by hand: the replication node R holds
    the diode and the six cells' copies (7 devices), each M1/M2 node two devices, all at the gate area
    the error budget asks (z['areas'], Pelgrom at gm/Id = GM_ID); each of the SIGNAL_NODES nodes in series
    may take tp / SIGNAL_NODES of the allowed lag tp = speed.pwl_lag_tau x tau. Returns per node its
    capacitance (F), the gm (S) and current (A) its pole needs, and the total against PWL_SHARE; and the
    reverse: the lag (s) the R node alone gives at the budget's area with all of PWL_SHARE in it."""
    tp = d["speed"]["pwl_lag_tau"] * d["tau_s"]
    ar = z["areas"]
    nodes = {"R (diode + six copies, pfet)": 7 * ar["replication copy"]["pfet_um2"],
             "M1/M2 (one cell, nfet)": 2 * ar["cell gain (slope)"]["nfet_um2"]}
    out = {}
    for name, area in nodes.items():
        c = CGS_SHARE * COX * area
        gm = c / (tp / SIGNAL_NODES)
        out[name] = dict(area=area, c=c, gm=gm, current=gm / GM_ID)
    total = out["R (diode + six copies, pfet)"]["current"] + 6 * out["M1/M2 (one cell, nfet)"]["current"]
    c_r = out["R (diode + six copies, pfet)"]["c"]
    return dict(nodes=out, tp=tp, total=total, share=PWL_SHARE, lag_at_share=c_r / (GM_ID * PWL_SHARE))


def _speed_cost_lines(d: dict, z: dict) -> list:
    w = pwl_speed_cost(d, z)
    L = [f"The signal path (belay.sizing.pwl_speed_cost): the allowed lag tp = {d['speed']['pwl_lag_tau']:g} tau = "
         f"{w['tp'] * 1e9:.3g} ns is shared by {SIGNAL_NODES} nodes in series; each node's pole gm / C must then sit at "
         f"{SIGNAL_NODES} / tp, with C = {CGS_SHARE:.2f} Cox W L (Cox {COX * 1e15:g} fF/um2) of the gates the matching "
         f"budget asks (the table above, gm/Id = {GM_ID:g}).", "",
         "| node | gate area | C | gm for its pole | current at gm/Id |", "|---|---|---|---|---|"]
    for k, v in w["nodes"].items():
        L.append(f"| {k} | {v['area']:.0f} um2 | {v['c'] * 1e12:.2f} pF | {v['gm'] * 1e3:.2f} mS | {v['current'] * 1e3:.2f} mA |")
    L += ["", f"R and six M1/M2 nodes need {w['total'] * 1e3:.1f} mA against the PWL series' share of "
          f"{w['share'] * 1e3:g} mA ({w['total'] / w['share']:.0f} times it); with the whole share in R alone, R's pole "
          f"gives a lag of {w['lag_at_share'] * 1e9:.2g} ns ({w['lag_at_share'] / w['tp']:.1f} tp). Matching and speed trade "
          "through the gate area at a fixed current (eps ~ 1/sqrt(W L), lag ~ W L): the budget's matching and its lag "
          "cannot both be met at this current by sizing; docs/belay_pwl.md gives the attempts.", ""]
    return L


def render(d: dict, z: dict) -> str:
    """docs/sizing.md."""
    u = lambda v: f"{v * 1e6:.3g} uA"
    cs = dsg.code_set(d, dsg.PWL_CODE)
    ab = z.get("as_built")
    L = ["# Hand sizing", "", "Generated by `python -m belay.sizing` from spec/design.yaml, the lossy "
         "integrator's measured OTA unit (tests/cases/lossy_integrator_results.json), the oscillator's OTA unit "
         "(tests/cases/ota_unit_results.json) and the PWL series' Monte Carlo (tests/cases/belay_pwl_results.json). "
         "Do not edit by hand.", "",
         f"Inputs: the integrator's {describe(z.get('unit_run'))}; the kit's A_vt of spec/design.yaml, "
         f"{d.get('kit_run', 'run not recorded')}; the model's x1 swing from 40 fixed-seed starts with the servo "
         "(seed 5, 3000 tau)" + (f"; the oscillator unit's {describe(ab.get('ota_run'))}; the PWL series' "
                                 f"{describe(ab.get('pwl_run'))}" if ab else "") + ".", "",
         f"Design (code {dsg.PWL_CODE}, the set the PWL series and the coefficient OTAs below are sized for): a = {cs['a']:g}, "
         f"b = {cs['b']:g}, c = {cs['c']:g}, d1 = {cs['d1']:g}, s = {cs['s']:g}; tau = {d['tau_s'] * 1e9:g} ns; the "
         f"scroll bench {d['t_bench_s'] * 1e6:g} us (the specification's); x1 scale {d['x1_scale_v'] * 1e3:g} mV/unit; "
         f"the offset servo T = {d['servo']['T_tau']:g} tau, k = {d['servo']['k']:g}, |k x4| <= "
         f"{d['servo']['x4_limit']:g}.", "",
         "## Coefficient transconductors", "",
         f"OTA unit (belay.cells.ota, TT, measured): {z['gm_unit'] / z['scale'] * 1e6:.3f} uA/V at "
         f"{UNIT_CURRENT * 1e6:g} uA, linear range >= {z['lin_worst']:.3f} V at every corner, input offset "
         f"{z['unit_offset'] * 1e3:.2f} mV (one sigma). The oscillator's unit runs at {z['scale']:g} of that current "
         f"({z['i_unit'] * 1e6:g} uA, {z['gm_unit'] * 1e6:.3f} uA/V; its degeneration resistor 1/{z['scale']:g} as long "
         f"keeps the linear range). Unit transconductance gm_u = {N_UNIT} units = {z['gm_u'] * 1e6:.2f} uA/V.", "",
         "| coefficient | target | units | realised | rounding error | B3 limit |", "|---|---|---|---|---|---|"]
    tgt = {"a (G_in/s)": cs["a"], "b": cs["b"], "c": cs["c"]}
    for k, n in z["units"].items():
        L.append(f"| {k} | {tgt[k]:g} | {n} | {n / N_UNIT:g} | {100 * z['rounding'][k]:+.1f} % | 10 % |")
    L += [f"| G_in = s a gm_u | {cs['s'] * cs['a'] * N_UNIT:g} units | {z['n_in']} | "
          f"{z['g_in'] * 1e6:.1f} uA/V | {100 * z['rounding']['G_in = s a gm_u']:+.1f} % | - |", "",
          "d1 is the current ratio Isat/(gm_u x1_scale) and d1/a = (Ioffin spacing)/(2 s Isat) = 1: mirror ratios "
          "of one reference, so they hold at every corner; their mismatch is the budget below.", "",
          f"Ratio mismatch: the lossy integrator's 7:10 unit ratio spreads by {z['ratio_sigma'] * 100:.2f} % in Monte "
          f"Carlo; the budget for b and c is {d['errors']['gain_b'] * 100:.2f} % / {d['errors']['gain_c'] * 100:.2f} %: "
          f"the OTAs' tail mirrors need {z['ratio_area']:.1f} times the unit's gate area.", "",
          "## Integrating capacitors", "",
          f"C = tau gm_u = {z['c_total'] * 1e12:.3f} pF per integrator; parasitic allowance "
          f"{z['c_par'] * 1e12:.3f} pF (junctions and wiring, the lossy integrator's LI8 share); MiM "
          f"{z['c_mim'] * 1e12:.3f} pF = {MIM_PLATES} plates of {z['mim_side']:.2f} um x {z['mim_side']:.2f} um "
          f"(2.0 fF/um2 + 0.19 fF/um).", "",
          "## x1 scale", "",
          f"The seven-scroll attractor with the servo reaches |x1| = {z['x1_peak']:.2f} units (mean |x1| "
          f"{z['x1_mean']:.2f}): {z['swing'] * 1e3:.0f} mV at "
          f"{d['x1_scale_v'] * 1e3:g} mV/unit, against {SWING_MARGIN:.0%} of the OTA's worst-corner linear range "
          f"({SWING_MARGIN * z['lin_worst'] * 1e3:.0f} mV; the corners include 1.62 V): "
          + ("inside." if z["swing_ok"] else
             f"OUTSIDE: it uses {z['swing'] / z['lin_worst']:.0%} of the range. The servo widens the attractor (the "
             f"peak without it is 7.28 units, docs/model.md); the oscillator's OTA unit, redesigned anyway for its "
             f"pole, needs a linear range of at least {z['swing'] / SWING_MARGIN * 1e3:.0f} mV at every corner "
             f"(its degeneration {z['swing'] / SWING_MARGIN / z['lin_worst'] - 1:.0%} longer), or the x1 scale "
             f"must fall to {SWING_MARGIN * z['lin_worst'] / z['x1_peak'] * 1e3:.1f} mV/unit (the PWL series' "
             "currents with it)."), "",
          "## PWL currents per code", "",
          "Each code's own set (spec/design.yaml `codes`): Isat = Ioffout = d1 gm_u x1_scale; Ioffin_j = s Isat c_j; "
          "G_in = s a gm_u (the breakpoint c_j sits at V = Ioffin_j / G_in = c_j x1_scale). The sources' sum is what "
          "the cells draw at rest.", "",
          "| code (scrolls) | a, b, c, d1, s | cells | Isat | G_in | Ioffin per cell | sources' sum |",
          "|---|---|---|---|---|---|---|"]
    for n, v in z["codes"].items():
        st = v["set"]
        L.append(f"| {n} | {st['a']:g}, {st['b']:g}, {st['c']:g}, {st['d1']:g}, {st['s']:g} | {n - 1} | {u(v['isat'])} | "
                 f"{v['g_in'] * 1e6:.1f} uA/V | " + ", ".join(f"{x * 1e6:+.2f}" for x in v["ioffin"])
                 + f" uA | {u(v['i_sources'])} |")
    w = pwl_plan(d, z)
    L += ["", "### The PWL series as built (belay.cells.pwl)", "",
          f"Input OTA of {w['ota_units']} half-scale units: G_a = a gm_u = {w['g_a'] * 1e6:.2f} uA/V, the a coefficient "
          f"itself. Slope s = {w['s']} = replication {w['copy_m']}/{w['mr_m']} x M2/M1 = {w['m2_m']}/{w['m1_m']}. "
          f"Isat = IBIAS x {w['isat_units']}/{w['mb_units']} = {w['isat'] * 1e6:.4g} uA ({100 * w['isat_error']:+.1f} % "
          f"from d1 gm_u x1_scale), so the block's x1 scale is Isat / G_a = {w['x1_scale'] * 1e3:.2f} mV. A code shift "
          "of (n - 1) Isat at the replication node and fixed thresholds (2k + 1) s Isat + Isat in cell k place the "
          "breakpoints; d1 = Isat / (gm_u x1_scale) = G_a / gm_u = a holds by construction.", ""]
    L += ["", "## Matching (Pelgrom, the kit's measured threshold mismatch)", "",
          f"Kit (tt_mm, pairs, `python -m belay.sim.mismatch`): A_vt = {d['kit']['a_vt_nfet'] * 1e3:.2f} mV um (nfet), "
          f"{d['kit']['a_vt_pfet'] * 1e3:.2f} mV um (pfet); no current-factor term. A mirror at gm/Id = {GM_ID:g}/V "
          "copies with error eps = gm/Id A_vt / sqrt(W L).", "",
          f"W/L from the square law at Vov = {2 / GM_ID:g} V (mu Cox {KP['nfet'] * 1e6:g} / {KP['pfet'] * 1e6:g} uA/V2); "
          f"a device longer than {L_MAX:g} um is a series stack.", "",
          "| mirror | current (peak) | error budget eps (1 sigma) | nfet W L | nfet W x L (stack) | pfet W L | pfet W x L (stack) |",
          "|---|---|---|---|---|---|---|"]
    for k, v in z["areas"].items():
        geo = lambda g: f"{g['w']:.2f} x {g['l']:.1f} um ({g['stack']})"
        L.append(f"| {k} | {u(v['current'])} | {100 * v['eps']:.3f} % | {v['nfet_um2']:.0f} um2 | {geo(v['nfet'])} | "
                 f"{v['pfet_um2']:.0f} um2 | {geo(v['pfet'])} |")
    L += ["", "The study's error magnitudes (docs/model.md) map to these: a breakpoint of the outer cell "
          "(c = 5) moves by 5 eps of each of its copy and Ioffin mirrors (2.5 eps of the spacing); a plateau by the "
          "Isat mirror's eps; d1/a by the a copy's. Offsets between the a path and the breakpoints come only from "
          "the copies' quiescent currents.", "",
          "## The offset servo", "",
          f"x4' = x1 / T reads x1 through a copy of the a path (g_a = a gm_u = {z['servo']['g'] * z['servo']['ratio'] * 1e6:.2f} "
          f"uA/V, a class-AB copy like the cells'), scaled 1/{z['servo']['ratio']:.1f} onto a {z['servo']['c'] * 1e12:g} pF "
          f"MiM ({z['servo']['area']:.0f} um2): g_s = C_s / (T tau) = {z['servo']['g'] * 1e9:.0f} nA/V. Its output: an OTA "
          f"of {z['servo']['out_units']:g} units (k gm_u) reading x4, whose tail current {u(z['servo']['i_limit'])} "
          f"(x4_limit gm_u x1_scale) is the limit; x4 swings +/-{z['servo']['x4_swing'] * 1e3:.1f} mV at the limit. "
          f"Current {u(z['servo']['current'])}. The copy's quiescent currents ({I_QUIESCENT * 1e6:g} uA) set its offset: "
          f"the budget offset_servo = {d['errors']['offset_servo']:g} units asks each copy mirror for "
          f"{100 * z['servo']['eps']:.3f} % (table above). Every other offset of the loop (the integrators', the b and c "
          f"OTAs', the PWL input's) the servo absorbs while |k x4| stays within its limit: the OTA unit's offset gives a "
          f"loop offset of {z['loop_offset_equal']:.3f} units (one sigma) at the x1 scale.", "",
          "## Matching against speed in the PWL series' signal path", "",
          *_speed_cost_lines(d, z),
          "## Integrator leak", "",
          f"The lossy integrator's OTA unit has an output conductance of {z['leak_now'] * 100:.2f} % of its gm "
          f"(its ratio sits that far above 7/10): as the x1 or x2 integrator it makes a leak of "
          f"{z['leak_now'] * 100:.2f} % per tau (DC gain {1 / z['leak_now']:.0f}). The budget "
          f"(leak = {d['errors']['leak']:g}, docs/model.md) needs a DC gain of at least {z['gain_needed']:.0f} "
          f"({20 * np.log10(z['gain_needed']):.0f} dB): the oscillator's integrating OTAs need cascoded outputs.", "",
          "## The error budget: as built, and what the budget costs", "",
          "The budget is spec/design.yaml `errors` (one sigma, model units) and `speed`; as built is "
          "belay.sizing.as_built (the PWL series' Monte Carlo and the oscillator unit's runs named above).", "",
          "| error | budget | as built | as built / budget | what the budget costs |", "|---|---|---|---|---|"]
    for k, b_, m_, cost in budget_rows(d, z):
        L.append(f"| {k} | {b_:g} | {m_ if isinstance(m_, str) else f'{m_:.4g}'} | "
                 f"{'-' if isinstance(m_, str) or not b_ else f'{m_ / b_:.1f}'} | {cost} |")
    L += ["",
          "## Current budget at 1.8 V", "", "| block | current |", "|---|---|"]
    for k, v in z["budget"].items():
        L.append(f"| {k} | {u(v)} |")
    L += [f"| **total** | **{u(z['i_total'])}** (row B4: <= 1 mA; aim <= 0.5 mA) |", "",
          "## Area estimate", "", "| part | area |", "|---|---|"]
    for k, v in z["area"].items():
        L.append(f"| {k} | {v:.0f} um2 |")
    L += [f"| **total** | **{z['area_total'] * 1e-6:.3f} mm2** (stretch row S1: <= 0.25 mm2) |", ""]
    return "\n".join(L)


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python -m belay.sizing", description=__doc__.splitlines()[0])
    p.add_argument("--design")
    p.add_argument("--out")
    p.set_defaults(design=str(dsg.DESIGN), out=str(ROOT / "docs" / "sizing.md"))
    a = p.parse_args(argv)
    try:
        d = dsg.load(a.design)
        for k in ("kit", "errors"):
            if not isinstance(d.get(k), dict):
                raise BelayError(f"design file {a.design} lacks the mapping {k!r}")
        z = size(d, ota_unit())
        z["as_built"] = as_built(d)
        write_text(a.out, render(d, z))
    except BelayError as e:
        print(f"belay.sizing: error: {e}", file=sys.stderr)
        return 2
    print(f"sizing: total supply {z['i_total'] * 1e6:.0f} uA, area {z['area_total'] * 1e-6:.3f} mm2 -> {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
