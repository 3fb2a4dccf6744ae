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
    r = json.loads(path.read_text())
    corners = r["corners"]["pre"]
    tt = corners["tt_27C_1.8V"]
    lin = min(c["lin_in"] for c in corners.values())
    off = np.std([s["vout_offset"] for s in r["mc"]["pre"]])
    a = tt["ratio"]
    sigma1 = off / np.sqrt(1 / (10 * a * a) + 1 / 7)
    # gm_fb is the whole loss on OUT: 7 units plus the output conductance of all 17 units
    g_out = (tt["gm_fb"] - 7 * tt["gm_in"] / 10) / 17
    ratios = [s["ratio"] for s in r["mc"]["pre"]]
    return Unit(gm=tt["gm_in"] / 10, lin_worst=lin, offset_sigma=float(sigma1), g_out=float(g_out),
                ratio_sigma=float(np.std(ratios) / np.mean(ratios)), run=r.get("run"))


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


def swings(coef, starts: int = 40, t_end: float = 3000.0, seed: int = 5) -> dict:
    """The seven-scroll attractor's largest |x1|, |x2|, |x3| and mean |x1| (model units), from
    `starts` fixed-seed runs of the model (the first 50 tau left out)."""
    from .model.system import Batch, initial_conditions, simulate
    sys_ = Batch.build(7, coef, starts)
    _, xs, _ = simulate(sys_, initial_conditions(np.random.default_rng(seed), starts), t_end, states=(0, 1, 2))
    x = np.abs(xs[:, 500:, :])
    return {"peak": [float(v) for v in x.max(axis=(0, 1))], "mean_abs_x1": float(x[:, :, 0].mean())}


def size(d: dict, unit: Unit) -> dict:
    """Every derived number of the sizing (SI units), from the design dict and the OTA unit."""
    a, b, c, d1, s = (d[k] for k in ("a", "b", "c", "d1", "s"))
    tau, xs = d["tau_s"], d["x1_scale_v"]
    kit, err = d["kit"], d["errors"]
    sw = swings(dsg.coefficients(d))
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
    codes = {n: {"isat": isat, "ioffout": isat, "ioffin": [s * isat * cj for cj in breakpoints(n)]} for n in range(2, 8)}
    # the copy, Ioffin, Isat and a-copy mirror errors the budget allows (model units -> mirror eps)
    c_out = float(max(abs(breakpoints(7))))
    eps_bp = err["breakpoint"] * 2 / c_out / np.sqrt(2)   # copy and Ioffin mirrors share the budget
    eps = {"replication copy": eps_bp, "Ioffin": eps_bp, "Isat": err["height"], "a copy (d1/a)": err["gain_d1"]}
    i_mirror = {"replication copy": s * isat * x1_peak, "Ioffin": s * isat, "Isat": isat, "a copy (d1/a)": isat * x1_peak}
    areas = {k: dict(eps=e, current=i_mirror[k], **{f"{dev}_um2": pelgrom_area(kit[f"a_vt_{dev}"], GM_ID, e)
                                                     for dev in KP}) for k, e in eps.items()}
    for v in areas.values():
        for dev in KP:
            wl = v[f"{dev}_um2"]
            ratio = 2 * v["current"] * (GM_ID / 2) ** 2 / KP[dev]   # W/L at Vov = 2/(gm/Id)
            length = float(np.sqrt(wl / ratio))
            v[dev] = dict(w=wl / length, l=length, stack=int(np.ceil(length / L_MAX)))
    # OTA ratio spread of b, c: unit offsets do not enter a ratio; the integrator's Monte Carlo
    # ratio spread (0.36 % for 10:7 units) scales as 1/sqrt(units)
    i_otas = (2 * N_UNIT + units["b"] + units["c"]) * i_unit
    i_gin = n_in * i_unit
    i_copies = 6 * (I_QUIESCENT * 2 + x1_mean * s * isat) + x1_mean * isat  # cell copies + the a copy
    i_off = sum(abs(x) for x in codes[7]["ioffin"]) + 6 * 2 * isat
    budget = {"integrator and b, c OTAs": i_otas, "PWL input transconductor G_in": i_gin,
              "class-AB copies (mean)": i_copies, "Ioffin, Isat, Ioffout sources (n = 7)": i_off,
              "bias block (estimate)": I_BIAS_BLOCK}
    # integrator leak: an integrating OTA of N_UNIT units loses N_UNIT g_out on its own output
    leak_now = unit.g_out / unit.gm
    gain_needed = 1 / err.get("leak", leak_now)
    # a-path / breakpoint offset: the copies' quiescent currents mismatch by the copy eps
    offset_units = np.sqrt(2) * eps_bp * I_QUIESCENT / (s * isat)
    # offsets of the loop: x1' = x2 + o1, x2' = x3 + o2 and the b, c OTAs' input offsets move the
    # equilibria as an a-path offset oa = [b (ob - o1) + c (oc - o2)] / a (x units: V_os / scale).
    # x2 and x3 swing far less than x1, so they take the largest scale the OTA's range allows.
    x23 = SWING_MARGIN * unit.lin_worst / max(sw["peak"][1], sw["peak"][2])
    os_n = lambda n: unit.offset_sigma / np.sqrt(n)   # V, an OTA of n units (Pelgrom in the area)
    loop_v = np.sqrt(b ** 2 * (os_n(units["b"]) ** 2 + os_n(N_UNIT) ** 2)
                     + c ** 2 * (os_n(units["c"]) ** 2 + os_n(N_UNIT) ** 2)) / a
    loop_equal, loop = loop_v / xs, loop_v / x23  # x2, x3 at the x1 scale; at the largest scale they allow
    area_factor = (loop_equal / err["offset_a"]) ** 2   # OTA gate area over the unit's, for the budget
    trim_unit = a * gm_u * xs    # A of current into the x3 node per unit of oa
    trim = {"range": 3 * loop_equal * trim_unit, "step": err["offset_a"] * trim_unit}
    trim["bits"] = int(np.ceil(np.log2(2 * trim["range"] / trim["step"])))
    n_mirror = 7 * 2 + 6 * 3 + 2  # copy pairs, per-cell Ioffin/Isat/Ioffout devices, a copy
    dev_area = n_mirror * max(v["pfet_um2"] for v in areas.values()) * DEVICE_AREA_FACTOR
    area = {"MiM (3 integrators)": 3 * MIM_PLATES * (side + 2.0) ** 2,
            "OTA units": (2 * N_UNIT + units["b"] + units["c"] + n_in) * OTA_UNIT_AREA * max(scale, 0.5),
            "matched mirrors": dev_area}
    return dict(x1_peak=x1_peak, x1_mean=x1_mean, gm_unit=gm_unit, i_unit=i_unit, scale=scale, gm_u=gm_u, units=units, n_in=n_in, g_in=g_in, rounding=rounding,
                c_total=c_total, c_par=c_par, c_mim=c_mim, mim_side=side, swing=swing,
                lin_worst=unit.lin_worst, swing_ok=swing <= SWING_MARGIN * unit.lin_worst,
                isat=isat, codes=codes, eps=eps, areas=areas, budget=budget,
                i_total=sum(budget.values()), area=area, area_total=sum(area.values()),
                unit_offset=unit.offset_sigma, leak_now=leak_now, gain_needed=gain_needed,
                offset_units=float(offset_units), peaks=sw["peak"], x23_scale=float(x23), loop_offset=float(loop),
                loop_offset_equal=float(loop_equal), offset_area_factor=float(area_factor),
                trim=trim, ratio_sigma=unit.ratio_sigma,
                ratio_area=(unit.ratio_sigma / min(err["gain_b"], err["gain_c"])) ** 2, unit_run=unit.run)


M1_M, M2_M = 4, 12      # the PWL cell's M1 and M2 multiplicities (M2 = 3 M1): PVT-Robust CMOS Programmable
                        # Chaotic Oscillator (Electronics 2018), Section 3, Figure 5
I_BIAS = 2e-6           # A, IBIAS of the PWL series (two half-scale tails)
MB_MAX = 8              # at most this many unit sinks in the IBIAS diode (Isat = IBIAS p/q, q <= MB_MAX)


def pwl_plan(d: dict, z: dict) -> dict:
    """The ratios of the PWL series as built (belay.cells.pwl): the input OTA of a units (G_a = a
    gm_u), the slope s split into the replication ratio s/3 (copy_m/mr_m = s/3) and M1:M2 = 4:12,
    and Isat = d1 gm_u x1_scale as the nearest ratio p/q of IBIAS (q <= MB_MAX). The block's x1 scale
    is then Isat / G_a. BelayError unless s is a whole number."""
    s = d["s"]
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


def render(d: dict, z: dict) -> str:
    """docs/sizing.md."""
    u = lambda v: f"{v * 1e6:.3g} uA"
    L = ["# Hand sizing", "", "Generated by `python -m belay.sizing` from spec/design.yaml and the lossy "
         "integrator's measured OTA unit (tests/cases/lossy_integrator_results.json). Do not edit by hand.", "",
         f"Inputs: the integrator's {describe(z.get('unit_run'))}; the kit's A_vt of spec/design.yaml, "
         f"{d.get('kit_run', 'run not recorded')}; the model's x1 swing from 40 fixed-seed starts (seed 5, "
         "3000 tau).", "",
         f"Design: a = {d['a']:g}, b = {d['b']:g}, c = {d['c']:g}, d1 = {d['d1']:g}, s = {d['s']:g}, "
         f"tau = {d['tau_s'] * 1e9:g} ns, study horizon {d['t_study_s'] * 1e6:g} us (the specification's scroll "
         f"bench is 100 us), x1 scale {d['x1_scale_v'] * 1e3:g} mV/unit.", "",
         "## Coefficient transconductors", "",
         f"OTA unit (belay.cells.ota, TT, measured): {z['gm_unit'] / z['scale'] * 1e6:.3f} uA/V at "
         f"{UNIT_CURRENT * 1e6:g} uA, linear range >= {z['lin_worst']:.3f} V at every corner, input offset "
         f"{z['unit_offset'] * 1e3:.2f} mV (one sigma). The oscillator's unit runs at {z['scale']:g} of that current "
         f"({z['i_unit'] * 1e6:g} uA, {z['gm_unit'] * 1e6:.3f} uA/V; its degeneration resistor 1/{z['scale']:g} as long "
         f"keeps the linear range). Unit transconductance gm_u = {N_UNIT} units = {z['gm_u'] * 1e6:.2f} uA/V.", "",
         "| coefficient | target | units | realised | rounding error | B3 limit |", "|---|---|---|---|---|---|"]
    tgt = {"a (G_in/s)": d["a"], "b": d["b"], "c": d["c"]}
    for k, n in z["units"].items():
        L.append(f"| {k} | {tgt[k]:g} | {n} | {n / N_UNIT:g} | {100 * z['rounding'][k]:+.1f} % | 10 % |")
    L += [f"| G_in = s a gm_u | {d['s'] * d['a'] * N_UNIT:g} units | {z['n_in']} | "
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
          f"The seven-scroll attractor reaches |x1| = {z['x1_peak']:.2f} units (docs/model.md; mean |x1| "
          f"{z['x1_mean']:.2f}): {z['swing'] * 1e3:.0f} mV at "
          f"{d['x1_scale_v'] * 1e3:g} mV/unit, against {SWING_MARGIN:.0%} of the OTA's worst-corner linear range "
          f"({SWING_MARGIN * z['lin_worst'] * 1e3:.0f} mV): {'inside' if z['swing_ok'] else 'OUTSIDE'}.", "",
          "## PWL currents per code", "",
          f"Isat = Ioffout = d1 gm_u x1_scale = {u(z['isat'])}; Ioffin_j = s Isat c_j; G_in = {z['g_in'] * 1e6:.1f} uA/V "
          f"(the breakpoint c_j sits at V = Ioffin_j / G_in = c_j x1_scale).", "",
          "| code (scrolls) | cells | Isat | Ioffout | Ioffin per cell |", "|---|---|---|---|---|"]
    for n, v in z["codes"].items():
        L.append(f"| {n} | {n - 1} | {u(v['isat'])} | {u(v['ioffout'])} | "
                 + ", ".join(f"{x * 1e6:+.2f}" for x in v["ioffin"]) + " uA |")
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
          "## Offsets that move the equilibria", "",
          f"Between the a path and the breakpoints (one shared input): the quiescent currents ({I_QUIESCENT * 1e6:g} uA) "
          f"of two copies mismatch by the copy eps: {z['offset_units']:.4f} units.", "",
          "Around the loop: the x1 and x2 integrators' input offsets o1, o2 and the b, c OTAs' ob, oc hold x2 and "
          "x3 off zero at an equilibrium and so act as an a-path offset oa = [b (ob - o1) + c (oc - o2)] / a. With "
          f"the OTA unit's offset ({z['unit_offset'] * 1e3:.2f} mV, falling as 1/sqrt(units)) and every state at the x1 "
          f"scale this is {z['loop_offset_equal']:.3f} units (one sigma) against the budget "
          f"{d['errors'].get('offset_a', 0):g}: {z['offset_area_factor']:.0f} times the OTAs' gate area would be "
          f"needed. x2 and x3 swing only to {z['peaks'][1]:.2f} and {z['peaks'][2]:.2f} units (x1 to "
          f"{z['peaks'][0]:.2f}): at {z['x23_scale'] * 1e3:.0f} mV/unit (the OTA's range again) oa falls to "
          f"{z['loop_offset']:.3f} units, but every current into the x3 node, G_in among them, grows by the same "
          f"factor {z['x23_scale'] / d['x1_scale_v']:.1f}. The design therefore needs an offset trim: a programmable "
          f"current into the x3 node of +/-{z['trim']['range'] * 1e9:.0f} nA (3 sigma) in steps of "
          f"{z['trim']['step'] * 1e9:.2f} nA (the budget), {z['trim']['bits']} bits, set per chip. This is the "
          "hardest number of the design, and the reason row B1b stays in the unmet list until the oscillator "
          "shows it in Monte Carlo.", "",
          "## Integrator leak", "",
          f"The lossy integrator's OTA unit has an output conductance of {z['leak_now'] * 100:.2f} % of its gm "
          f"(its ratio sits that far above 7/10): as the x1 or x2 integrator it makes a leak of "
          f"{z['leak_now'] * 100:.2f} % per tau (DC gain {1 / z['leak_now']:.0f}). The budget "
          f"(leak = {d['errors'].get('leak', 0):g}, docs/model.md) needs a DC gain of at least {z['gain_needed']:.0f} "
          f"({20 * np.log10(z['gain_needed']):.0f} dB): the oscillator's integrating OTAs need cascoded outputs.", "",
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
    p.add_argument("--design", default=str(dsg.DESIGN))
    p.add_argument("--out", default=str(ROOT / "docs" / "sizing.md"))
    a = p.parse_args(argv)
    try:
        d = dsg.load(a.design)
        for k in ("kit", "errors"):
            if not isinstance(d.get(k), dict):
                raise BelayError(f"design file {a.design} lacks the mapping {k!r}")
        z = size(d, ota_unit())
        write_text(a.out, render(d, z))
    except BelayError as e:
        print(f"belay.sizing: error: {e}", file=sys.stderr)
        return 2
    print(f"sizing: total supply {z['i_total'] * 1e6:.0f} uA, area {z['area_total'] * 1e-6:.3f} mm2 -> {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
