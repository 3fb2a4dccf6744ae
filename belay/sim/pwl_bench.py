"""Bench of the PWL series belay_pwl: the DC transfer IOUT(x1) of every scroll code, its
breakpoints and plateaus against the model's ideal, the decoder's truth table, the supply
current, the off codes, the output compliance, and a second route to every B2 figure.

One deck per corner (or per chunk of Monte Carlo seeds): the kit is loaded once and the codes
(and seeds) are looped inside it with `alter`. X1 is swept around VREF with IOUT held at VREF by
the source Viout; the current the block sources into Viout is IOUT. A, B, C are driven at 0 or
VDD. Figures (SI units; errors are fractions of the breakpoint spacing or the plateau step):
  bp{n}_{j}    breakpoint j (the x1 at the centre of ramp j, j = 0..n-2 from the most negative) of
               code n (n scrolls): (x_j - c_j) / 2, x_j = (V - VREF) / x1_scale, c_j = 2j - (n-2)
  pl{n}_{k}    plateau k (k = 0..n-1): (I_k - Isat (2k - (n-1))) / (2 Isat), I_k read midway
               between the breakpoints (the outer ones one x1_scale beyond the last breakpoint)
  sl{n}_{j}    slope of ramp j in model units over s, minus 1
  ht{n}_{j}    height of cell j: (I_{j+1} - I_j) / (2 Isat) - 1 (the model's per-cell height error)
  bp_err_n{n}, pl_err_n{n}  the worst |bp|, |pl| of code n;  bp_error, pl_error over all codes;
  pwl_error    the worst of both: row B2 (x1 in the block's own scale, below)
  pwl_error_design, bp_error_design  the same with x1 in the design's scale (spec/design.yaml x1_scale_v)
  x1_scale     V per model unit the block realises: least squares of (V_j - VREF) = x1_scale c_j
               over every breakpoint of every code (the scale only: offsets stay in bp)
  isup         supply current at x1 = 0 with 7 scrolls selected (IBIAS included) [A]
  isup_max     the largest supply current over the 7-scroll sweep [A]
  dec_errors   decoder outputs EN0..EN5 for all 8 codes (000..111) that disagree with Table 7 or
               are not within 10 % of a rail
  dec_vol, dec_voh  the highest low and lowest high enable level [V]
  iout_off     the largest |IOUT| over the sweep with code 000 or 111 (the PWL off) [A]
  iout_range   output compliance: the largest d such that both outer plateaus of the 7-scroll
               code stay within 1 % of a step while V(IOUT) moves over VREF +/- d [V]
  iout_sweep   the half-width of that sweep of V(IOUT) [V]
Speed (corners only; belay.sim.pwl_speed): t10_worst, wrong_worst, t10_limit, the steps' t10_, wrong_,
  area_ figures, ac_f3db, ac_delay (rows PS1, PS2) and xc_lag (row PX7).
Second routes (corners only), held by the spec's cross-check rows:
  xc_bp_tran, xc_pl_tran  the largest |difference| between the bp (pl) figures of the DC sweep and
               those of the rising edge of a slow transient triangle of X1 (0.5 mV/us)
  lag_bp_fall, lag_pl_fall  the same for the falling edge: not a second route but a dynamic figure
               (cells that leave their high plateau settle slowly; see the datasheet)
  xc_cells     codes whose count of ramps in IOUT(x1) is not Table 7's n - 1 (0 for the off codes)
  xc_isup      isup / the hand sum of every branch (belay.sim.pwl_bench.isup_hand)
  xc_isup_max  isup_max / the hand sum at the sweep's most negative x1 (the copies' largest current)
  xc_scale     x1_scale / the scale the 7-scroll ramps' widths give (each spans 2/s units: s h / (2 slope),
               median over the cells): positions against slopes, two different parts of the transfer
"""
from pathlib import Path

import numpy as np

from ..cells.decoder import CELLS, table7
from ..errors import BelayError
from ..model.system import breakpoints
from ..spice import subckt_pins
from . import ngspice, pwl_speed
from .corners import Corner

CODES = tuple(range(2, 8))     # scroll counts; the code word is n - 1
OFF_CODES = (0, 7)             # A B C = 000 and 111: the PWL off
SWEEP_UNITS = 0.5              # the X1 sweep of code n spans +/-(n - 1 + SWEEP_UNITS) model units ...
SWEEP_SCALE = 1.25             # ... of SWEEP_SCALE x the design's x1 scale (the corners move it by 15 %)
STEP = 0.0005                  # V, DC sweep step
RATE, T_MAX = 500.0, 0.5e-6    # V/s and s: the transient triangle's slope (0.5 mV/us) and maximum time step
COMPLY = 0.9                   # V, half-width of the IOUT sweep of the compliance figure: from near VSS to past
                               # VDD, so the range ends inside it (a range clipped by the sweep raises)
COMPLY_X = 8.0                 # model units of x1 at which the outer plateaus are read
COMPLY_TOL = 0.01              # a plateau may move by this share of a step
LEVEL_TOL = 0.10               # enable levels within this share of VDD of their rail
NETS = dict(VDD="vdd", VSS="vss", IBIAS="ib", X1="x1", VREF="vref", IOUT="iout", A="a", B="b", C="c")
MISSING = 1.0                  # the error recorded for a ramp that is not there: a whole spacing
CROSS_SPAN = 0.002             # V: crossings of one level closer than this are one crossing


def code_word(n: int) -> int:
    """The A B C word selecting n scrolls (Table 7: n - 1); BelayError outside 2..7."""
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n not in CODES:
        raise BelayError(f"scroll code n={n!r} is outside 2..7")
    return int(n) - 1


def sweep(sz, n: int) -> tuple:
    """(lo, hi) V of the X1 sweep of code n: the outer plateaus and half a unit beyond, at 1.25 x
    the design's scale."""
    half = (n - 1 + SWEEP_UNITS) * SWEEP_SCALE * sz.x1_scale
    return sz.vref - half, sz.vref + half


def _bits(word: int, vdd: float) -> str:
    return "".join(f"alter v{x} dc = {vdd * ((word >> s) & 1):g}\n" for x, s in (("a", 2), ("b", 1), ("c", 0)))


def bench_circuit(netlist, cell: str, corner: Corner, sz, title: str = "PWL series bench") -> str:
    """The deck's circuit: the kit at `corner`, the block, its supplies, IBIAS, X1 (Vx), IOUT held at
    VREF (Viout) and the code bits (Va Vb Vc at 0 V)."""
    netlist = Path(netlist).resolve()
    pins = subckt_pins(netlist, cell)
    missing = set(NETS) - {p.upper() for p in pins}
    if missing:
        raise BelayError(f"{netlist}: subckt {cell} lacks pins {sorted(missing)}")
    vref = sz.vref
    return (ngspice.header(corner, f"{title}, {corner.name}")
            + f".include {netlist}\n"
            + "Vdd vdd 0 {vdd}\nVss vss 0 0\n"
            + f"Vref vref 0 {vref}\nVx x1 0 dc {vref}\n"
            + f"Viout iout 0 {vref}\nIb vdd ib {sz.i_bias}\nVa a 0 0\nVb b 0 0\nVc c 0 0\n"
            + f"X1 {' '.join(NETS[p.upper()] for p in pins)} {cell}\n")


def deck(netlist, cell: str, corner: Corner, sz, seeds=None, extras: bool = True, codes=CODES) -> str:
    """Deck text. Per seed (or once): the decoder at every code word, the DC sweep of each scroll
    code of `codes`; with `extras` also the off codes, the compliance sweeps and the transient triangles."""
    v, vref = corner.vdd, sz.vref
    circuit = bench_circuit(netlist, cell, corner, sz)
    body = "set wr_singlescale\nset wr_vecnames\n"
    for s in seeds or [None]:
        sfx = "" if s is None else f"_s{s}"
        if s is not None:
            body += f"setseed {s}\nmc_source\n"
        body += "option numdgt=9\n"
        for word in range(8):  # the decoder at every code word, x1 = 0
            body += _bits(word, v) + f"alter vx dc = {vref}\nop\n"
            body += "".join(f"echo \"RESULT{sfx} dec {word} {k} $&v(x1.en{k})\"\n" for k in range(CELLS))
            if word == code_word(7):
                body += f"echo \"RESULT{sfx} isup=$&i(vdd)\"\n"
        words = [code_word(n) for n in codes] + (list(OFF_CODES) if extras else [])
        for word in words:
            lo, hi = sweep(sz, word + 1 if 1 <= word <= 6 else 7)
            body += _bits(word, v) + f"dc vx {lo:.6g} {hi:.6g} {STEP}\nwrdata dc{sfx}_w{word}.txt i(viout) i(vdd)\n"
        if extras:
            body += _bits(code_word(7), v)
            for side in (-1, 1):
                body += (f"alter vx dc = {vref + side * COMPLY_X * sz.x1_scale:g}\n"
                         f"dc viout {vref - COMPLY} {vref + COMPLY} {STEP * 4}\n"
                         f"wrdata comply{sfx}_{'lo' if side < 0 else 'hi'}.txt i(viout)\n")
            for n in CODES:  # a triangle lo -> hi -> lo at RATE
                lo, hi = sweep(sz, n)
                te = (hi - lo) / RATE
                body += (_bits(code_word(n), v) + f"alter vx dc = {lo:.6g}\n"
                         + f"alter @vx[pwl] = [ 0 {lo:.6g} {te:.6g} {hi:.6g} {2 * te:.6g} {lo:.6g} ]\n"
                         + f"tran {T_MAX} {2 * te:.6g} 0 {T_MAX}\nwrdata tran{sfx}_w{code_word(n)}.txt v(x1) i(viout)\n")
        if s is not None:
            body += "destroy all\nremcirc\n"
    return circuit + ngspice.control(body)


def _load(path, cols: int = 2):
    a = ngspice.table(path, cols)
    return a[:, 0], a[:, 1:]


def _cross(x, y, level):
    """The x where y(x) crosses `level`, linearly interpolated; crossings closer together than
    CROSS_SPAN (a transient's numerical ripple on a ramp) count as one, at their mean. None if
    y never crosses it or crosses it in places further apart (a ramp missing, or a transfer that
    is not monotonic)."""
    d = y - level
    k = np.nonzero((d[:-1] < 0) != (d[1:] < 0))[0]
    if not len(k):
        return None
    xs = x[k] + (level - y[k]) * (x[k + 1] - x[k]) / np.where(y[k + 1] == y[k], 1.0, y[k + 1] - y[k])
    if xs.max() - xs.min() > CROSS_SPAN:
        return None
    return float(xs.mean())


def staircase(x, i, n: int, isat: float, x1_scale: float) -> dict:
    """Breakpoints (V from VREF, None where a ramp is missing), plateau levels (A), ramp slopes
    (A/V) and the number of cells seen, from the transfer i(x) of code n; x ascending."""
    m = n - 1
    mids = isat * (2 * np.arange(m) + 1 - m)
    bp = [_cross(x, i, lv) for lv in mids]
    found = [b for b in bp if b is not None]
    spacing = (max(found) - min(found)) / (m - 1) if len(found) >= 2 else 2 * x1_scale
    at = []
    for k in range(n):  # plateau k lies between breakpoints k-1 and k
        left = bp[k - 1] if k > 0 else None
        right = bp[k] if k < m else None
        if left is not None and right is not None:
            at.append((left + right) / 2)
        elif left is not None:
            at.append(left + spacing / 2)
        elif right is not None:
            at.append(right - spacing / 2)
        else:
            at.append(None)
    levels = [None if a is None or not x[0] <= a <= x[-1] else float(np.interp(a, x, i)) for a in at]
    bps, slopes = [], []
    for j in range(m):  # the centre of each ramp: halfway between its two plateaus as measured
        lo, hi = levels[j], levels[j + 1]
        if bp[j] is None or lo is None or hi is None or hi <= lo:
            bps.append(None)
            slopes.append(None)
            continue
        bps.append(_cross(x, i, (lo + hi) / 2))
        q1, q3 = _cross(x, i, lo + 0.25 * (hi - lo)), _cross(x, i, lo + 0.75 * (hi - lo))
        slopes.append(None if q1 is None or q3 is None or q3 <= q1 else 0.5 * (hi - lo) / (q3 - q1))
    return dict(bp=bps, levels=levels, slopes=slopes, cells=int(round((i[-1] - i[0]) / (2 * isat))))


def not_found(st: dict) -> list:
    """The breakpoints and plateaus of a staircase() result that were not found, named."""
    return ([f"breakpoint {j}" for j, b in enumerate(st["bp"]) if b is None]
            + [f"plateau {k}" for k, lv in enumerate(st["levels"]) if lv is None])


def fit_scale(stairs: dict) -> float:
    """x1_scale (V per model unit): least squares of V_j = x1_scale c_j over every found breakpoint."""
    num = den = 0.0
    for n, st in stairs.items():
        for b, c in zip(st["bp"], breakpoints(n)):
            if b is not None:
                num, den = num + b * c, den + c * c
    if den == 0 or num <= 0:
        raise BelayError("no breakpoints away from x1 = 0 were found: the PWL transfer has no scale")
    return num / den


def errors(stairs: dict, isat, s: float, x1_scale: float) -> dict:
    """The signed error figures bp, pl, sl, ht of every code and their worst values (see the module doc);
    isat (A) one value or one per code ({n: Isat of code n})."""
    out, worst_bp, worst_pl = {}, 0.0, 0.0
    per_code = isat
    for n, st in stairs.items():
        isat = per_code[n] if isinstance(per_code, dict) else per_code
        c = breakpoints(n)
        bps = [MISSING if b is None else (b / x1_scale - cj) / 2 for b, cj in zip(st["bp"], c)]
        ideal = isat * (2 * np.arange(n) - (n - 1))
        pls = [MISSING if lv is None else (lv - il) / (2 * isat) for lv, il in zip(st["levels"], ideal)]
        for j, v in enumerate(bps):
            out[f"bp{n}_{j}"] = float(v)
            sl = st["slopes"][j]
            out[f"sl{n}_{j}"] = MISSING if sl is None else float(sl * x1_scale / isat / s - 1)
            lo, hi = st["levels"][j], st["levels"][j + 1]
            out[f"ht{n}_{j}"] = MISSING if lo is None or hi is None else float((hi - lo) / (2 * isat) - 1)
        for k, v in enumerate(pls):
            out[f"pl{n}_{k}"] = float(v)
        out[f"bp_err_n{n}"] = float(max(abs(v) for v in bps))
        out[f"pl_err_n{n}"] = float(max(abs(v) for v in pls))
        worst_bp, worst_pl = max(worst_bp, out[f"bp_err_n{n}"]), max(worst_pl, out[f"pl_err_n{n}"])
    out.update(bp_error=worst_bp, pl_error=worst_pl, pwl_error=max(worst_bp, worst_pl))
    return out


def decoder_figures(levels: dict, vdd: float) -> dict:
    """dec_errors, dec_vol, dec_voh from {(word, k): V} of every code word and enable."""
    bad, lows, highs = 0, [], []
    for (word, k), v in levels.items():
        want = table7(word)[f"EN{k}"]
        (highs if want else lows).append(v)
        ok = v >= (1 - LEVEL_TOL) * vdd if want else v <= LEVEL_TOL * vdd
        bad += not ok
    if len(levels) != 8 * CELLS:
        bad += 8 * CELLS - len(levels)
    return dict(dec_errors=bad, dec_vol=float(max(lows)), dec_voh=float(min(highs)))


def isup_hand(sz, word: int, x: float = 0.0) -> float:
    """Supply current at x1 = x (model units) by hand [A]: the OTA tails, IBIAS, the three cascode
    and pMOS reference branches (one Isat each), MR (I_R = (word - x) Isat, the shift sinks less
    the OTA's current, cut off at 0), the six copies (copy_m/mr_m I_R each: they are not switched)
    and each enabled cell's threshold (2k + 1) u + Isat, 2 Isat and Ioffout (Isat)."""
    i_r = max(word - x, 0.0) * sz.isat
    cells = word if 1 <= word <= 6 else 0
    return (2 * sz.ota_units * sz.unit.i_tail + sz.i_bias + 3 * sz.isat + i_r + CELLS * sz.copy_m / sz.mr_m * i_r
            + sum((2 * k + 1) * sz.u + 4 * sz.isat for k in range(cells)))


def _finite(text: str) -> float:
    v = float(text)
    if not np.isfinite(v):
        raise ValueError(f"{text} is not finite")
    return v


def _results(out: str, tag: str) -> list:
    return [l[len(tag):].split() for l in out.splitlines() if l.startswith(tag)]


def compliance(v, i, vref: float, step: float) -> float:
    """Half-width (V) around vref over which |i - i(vref)| stays within `step`. A range that reaches
    an end of the sweep on its narrow side is a clipped measurement, not a figure: BelayError."""
    v, i = np.asarray(v, float), np.asarray(i, float)
    i0 = float(np.interp(vref, v, i))
    bad = np.abs(i - i0) > step
    below = (vref - v)[bad & (v < vref)]
    above = (v - vref)[bad & (v >= vref)]
    lo = below.min() if len(below) else None
    hi = above.min() if len(above) else None
    edge_lo, edge_hi = vref - v.min(), v.max() - vref
    if (lo is None and (hi is None or edge_lo < hi)) or (hi is None and edge_hi < lo):
        raise BelayError(f"IOUT compliance: IOUT stays within {step:.3g} A of its value at {vref:g} V up to the "
                         f"sweep edge ({v.min():.3g}..{v.max():.3g} V): widen the sweep")
    return float(min(d for d in (lo, hi) if d is not None))


CURVE_EVERY = 4  # the stored transfer curves keep every 4th sweep point (2 mV)


def analyse(run_dir, out: str, sz, corner: Corner, sfx: str = "", extras: bool = True, codes=CODES) -> dict:
    """Figures of one measurement set (see the module doc) from `run_dir` and ngspice's output, for
    the scroll codes `codes` (the seven-scroll code among them)."""
    run_dir = Path(run_dir)
    rows = _results(out, f"RESULT{sfx} ")
    levels, isup = {}, []
    for r in rows:
        try:
            if r[:1] == ["dec"]:
                _, w, k, v = r
                levels[int(w), int(k)] = _finite(v)
            elif r and r[0].startswith("isup="):
                isup.append(_finite(r[0].split("=", 1)[1]))
        except ValueError:
            raise BelayError(f"{run_dir}: 'RESULT{sfx} {' '.join(r)}' in ngspice's output does not parse") from None
    lost = [f"{w} {k}" for w in range(8) for k in range(CELLS) if (w, k) not in levels]
    if lost:
        raise BelayError(f"{run_dir}: no decoder level 'RESULT{sfx} dec <word> <enable>' in ngspice's output for "
                         f"{', '.join(lost[:4])}{' ...' if len(lost) > 4 else ''}")
    if not isup:
        raise BelayError(f"{run_dir}: no supply current 'RESULT{sfx} isup=' in ngspice's output")
    fig = dict(decoder_figures(levels, corner.vdd), isup=-isup[0])
    if MC_CODE not in codes:
        raise BelayError(f"the PWL figures need the {MC_CODE}-scroll code; codes {codes} lack it")
    stairs, curves, cells_bad = {}, {}, 0
    for n in codes:
        x, y = _load(run_dir / f"dc{sfx}_w{code_word(n)}.txt", 3)
        x = x - sz.vref
        iout, ivdd = y[:, 0], -y[:, 1]
        stairs[n] = staircase(x, iout, n, sz.isat_code(n), sz.x1_scale)
        cells_bad += stairs[n]["cells"] != n - 1
        curves[n] = [x[::CURVE_EVERY].round(6).tolist(), iout[::CURVE_EVERY].tolist()]
        if n == 7:
            fig["isup_max"] = float(ivdd.max())
    scale = fit_scale(stairs)
    isat = {n: sz.isat_code(n) for n in codes}
    fig.update(errors(stairs, isat, sz.s, scale), x1_scale=scale)
    at_design = errors(stairs, isat, sz.s, sz.x1_scale)  # B2 with the design's x1 scale as "ideal"
    fig.update(pwl_error_design=at_design["pwl_error"], bp_error_design=at_design["bp_error"])
    # second routes: the x1 scale from the ramps' widths (each ramp spans 2/s units: X = s h / (2 slope)),
    # and the largest supply current against the hand sum at the sweep's most negative x1
    st = stairs[7]
    widths = [sz.s * (st["levels"][j + 1] - st["levels"][j]) / (2 * sl)
              for j, sl in enumerate(st["slopes"]) if sl is not None]
    fig["xc_scale"] = scale / float(np.median(widths)) if widths else 0.0
    lo7, _ = sweep(sz, 7)
    fig["xc_isup_max"] = fig["isup_max"] / isup_hand(sz, code_word(7), (lo7 - sz.vref) / scale)
    if not extras:
        return fig
    off = 0.0
    for word in OFF_CODES:
        x, y = _load(run_dir / f"dc{sfx}_w{word}.txt", 3)
        off = max(off, float(np.abs(y[:, 0]).max()))
        cells_bad += int(round((y[-1, 0] - y[0, 0]) / (2 * sz.isat))) != 0
    fig.update(iout_off=off, xc_cells=cells_bad, xc_isup=fig["isup"] / isup_hand(sz, code_word(7)))
    fig["iout_range"] = min(compliance(*(lambda v, y: (v, y[:, 0]))(*_load(run_dir / f"comply{sfx}_{side}.txt")),
                                       sz.vref, COMPLY_TOL * 2 * sz.isat) for side in ("lo", "hi"))
    fig["iout_sweep"] = COMPLY
    diff = {"rise": [0.0, 0.0], "fall": [0.0, 0.0]}  # largest |bp|, |pl| difference to the DC sweep
    for n in CODES:
        t, y = _load(run_dir / f"tran{sfx}_w{code_word(n)}.txt", 3)
        vx, iout = y[:, 0] - sz.vref, y[:, 1]
        top = int(np.argmax(vx))
        for edge, sel in (("rise", slice(0, top + 1)), ("fall", slice(top, None))):
            order = np.argsort(vx[sel], kind="stable")
            e = errors({n: staircase(vx[sel][order], iout[sel][order], n, sz.isat_code(n), sz.x1_scale)},
                       sz.isat_code(n), sz.s, scale)
            d = diff[edge]
            d[0] = max([d[0]] + [abs(e[f"bp{n}_{j}"] - fig[f"bp{n}_{j}"]) for j in range(n - 1)])
            d[1] = max([d[1]] + [abs(e[f"pl{n}_{k}"] - fig[f"pl{n}_{k}"]) for k in range(n)])
    fig.update(xc_bp_tran=diff["rise"][0], xc_pl_tran=diff["rise"][1], lag_bp_fall=diff["fall"][0],
               lag_pl_fall=diff["fall"][1], curves=curves)
    return fig


def speed(netlist, cell: str, corner: Corner, run_dir, sz, fig: dict) -> dict:
    """The speed figures of belay.sim.pwl_speed at `corner` (a deck of its own, code 7): the ramp step and
    the AC analysis sit on the ramp of the breakpoint at +1 where the DC sweep found it (fig's bp7_3
    and x1_scale), so an offset does not move them onto a plateau. Adds step_curves for the plots."""
    from .. import design as dsg

    d = dsg.load()
    j = MC_CODE // 2  # the ramp of the breakpoint at +1 (c_j = 2j - (n - 2))
    c = float(breakpoints(MC_CODE)[j])
    at = (c + 2 * fig[f"bp{MC_CODE}_{j}"]) * fig["x1_scale"] / sz.x1_scale  # model units of the design's scale
    body = ("set wr_singlescale\nset wr_vecnames\noption numdgt=9\n" + _bits(code_word(MC_CODE), corner.vdd)
            + pwl_speed.control(sz.s, sz.vref, sz.x1_scale, ramp_at=at))
    ngspice.run(bench_circuit(netlist, cell, corner, sz, "PWL series speed") + ngspice.control(body), run_dir, "speed")
    out = pwl_speed.analyse(run_dir, sz.s, sz.vref, sz.x1_scale, d["speed"]["pwl_lag_tau"] * d["tau_s"], ramp_at=at,
                            isat=sz.isat_code(MC_CODE), own_scale=fig["x1_scale"])
    out["step_curves"] = pwl_speed.curves(run_dir, sz.s, sz.vref, sz.x1_scale, ramp_at=at)
    return out


def _sig(fig: dict) -> dict:
    """Every number of a figure dict to 7 significant digits (the stored results stay small)."""
    return {k: float(f"{v:.7g}") if isinstance(v, float) else v for k, v in fig.items()}


def measure(netlist, cell: str, corner: Corner, run_dir, sz, seeds=None, extras: bool = True):
    """Run the bench at `corner`; a dict of figures, or a list of dicts (one per Monte Carlo seed:
    the scroll codes and the decoder only). extras=False: the corner without the off codes, the
    compliance and the transient route (the planted-fault tests)."""
    extras = extras and seeds is None
    codes = CODES if seeds is None else MC_CODES
    d = deck(netlist, cell, corner, sz, seeds, extras=extras, codes=codes)
    name = "bench" if seeds is None else f"mc_{seeds[0]}_{seeds[-1]}"
    out = ngspice.run(d, run_dir, name)
    if seeds is None:
        fig = analyse(run_dir, out, sz, corner, extras=extras)
        if extras:
            fig.update(speed(netlist, cell, corner, run_dir, sz, fig))
        return _sig(fig)
    return [dict(_sig(analyse(run_dir, out, sz, corner, f"_s{s}", extras=False, codes=codes)), seed=s) for s in seeds]


# --- Monte Carlo against the design's budget and the model's forecast (belay.model) ----------
MC_CODE = 7  # the model's error budget is the seven-scroll code's
MC_CODES = (MC_CODE,)  # the codes each Monte Carlo seed sweeps (the decoder is read at every code word)
P7_DRAWS = {"short": 100, "corners": 100, "mc": 400, "full": 400}  # model draws for P(7 scrolls)
P7_SEED = 700


def mc_stats(samples: list) -> dict:
    """One-sigma errors of the seven-scroll code over Monte Carlo samples, in the model's units
    (belay.model.system.Errors), for each cell and the worst cell (rows PM1..PM3 judge the worst cell,
    not the pool): each sample's breakpoints split into their mean (a common offset of the PWL input,
    mc_offset_sigma, x1 units: row PM5) and the rest (per-cell breakpoint error, fraction of the spacing,
    corrected by sqrt(m / (m - 1)) for the removed mean of m cells); each sample's cell heights split
    the same way into their mean (the common height, d1's spread: mc_common_height_sigma, row PM6) and
    the per-cell rest; slopes relative, as they are.
    The pooled figures (*_pool) are kept beside them."""
    m = MC_CODE - 1
    if len(samples) < 2:
        raise BelayError(f"{len(samples)} Monte Carlo samples: at least 2 are needed for a sigma")
    arr = lambda key: np.array([[s[f"{key}{MC_CODE}_{j}"] for j in range(m)] for s in samples], dtype=float)
    bp, ht = arr("bp"), arr("ht")
    common, common_ht = bp.mean(axis=1), ht.mean(axis=1)
    resid = lambda a, c: (a - c[:, None]) * np.sqrt(m / (m - 1))
    out = dict(mc_offset_sigma=float(2 * common.std(ddof=1)), mc_common_height_sigma=float(common_ht.std(ddof=1)),
               mc_pwl_error_max=float(max(s["pwl_error"] for s in samples)), mc_samples=len(samples))
    for name, a in (("bp", resid(bp, common)), ("height", resid(ht, common_ht)), ("slope", arr("sl"))):
        cells = a.std(axis=0, ddof=1)
        out[f"mc_{name}_sigma"] = float(cells.max())
        out[f"mc_{name}_sigma_cell"] = int(np.argmax(cells))
        out[f"mc_{name}_sigma_cells"] = [float(f"{v:.6g}") for v in cells]
        out[f"mc_{name}_sigma_pool"] = float(a.std(ddof=1))
    return out


def p7(sigma: dict, draws: int, design: dict, speed=None) -> float:
    """The model's P(all seven scrolls within the specification's scroll bench, rows B1a and B1b)
    with one-sigma errors `sigma`: the design's code-7 set, its offset servo and (unless given) its
    lags, counted on the known equilibria."""
    from .. import design as dsg
    from ..model import study

    case = study.Case("pwl measured errors", MC_CODE, dsg.coefficients(design, MC_CODE), sigma, draws=draws,
                      seed=P7_SEED, servo=dsg.servo(design), speed=speed or dsg.speed(design), counter="exact")
    tb = dsg.t_sow(design)
    return study.run(case, tb).p_all(tb)


FC_DRAWS = 40    # model starts per code and corner in the forecast of row B1a (the same in every mode)
FC_MIN = 0.95    # a code counts as shown when at least this share of the starts visits all n scrolls
FC_SEED = 800


def forecast(figs: dict, design: dict, draws: int = FC_DRAWS, codes=CODES) -> dict:
    """The model's P(all n scrolls within the specification's scroll bench) for every code n and every
    corner of `figs` (name -> figures), with that corner's own systematic PWL errors (its bp{n}_j,
    ht{n}_j, sl{n}_j as the cells' breakpoint, height and slope errors; x1 in the block's own scale),
    no random error, the design's code-n set, servo and lags: `draws` fixed-seed starts a corner (all
    corners in one model batch a code). Returns {corner: {fc_p<n> for n of `codes`, fc_codes_missed}} with
    fc_codes_missed the codes below FC_MIN (row PF1). BelayError if a figure is missing."""
    from .. import design as dsg
    from ..model import study

    names = list(figs)
    if not names:
        raise BelayError("forecast: no corners")
    out = {c: {} for c in names}
    tb = dsg.t_sow(design)
    for n in codes:
        m = n - 1
        fixed = {}
        for k, key in (("dc", "bp"), ("dh", "ht"), ("ds", "sl")):
            rows = []
            for c in names:
                try:
                    rows += [[float(figs[c][f"{key}{n}_{j}"]) for j in range(m)]] * draws
                except KeyError as e:
                    raise BelayError(f"forecast of code {n} at {c}: figure {e} is missing") from None
            fixed[k] = rows
        case = study.Case(f"pwl forecast n={n}", n, dsg.coefficients(design, n), {}, draws=draws * len(names),
                          seed=FC_SEED + n, servo=dsg.servo(design), speed=dsg.speed(design), counter="exact",
                          fixed=fixed)
        r = study.run(case, tb)
        for i, c in enumerate(names):
            out[c][f"fc_p{n}"] = float(np.mean(r.t_all[i * draws:(i + 1) * draws] <= tb))
    for c in names:
        out[c]["fc_codes_missed"] = int(sum(out[c][f"fc_p{n}"] < FC_MIN for n in codes))
    return out


def measured_sigma(st: dict, samples: list, design: dict) -> dict:
    """The model's error magnitudes with this block's Monte Carlo in place of the budget's: per-cell
    breakpoint, height and slope, the common height (gain_d1: the spread of a sample's mean cell
    height) and the common offset of its input (offset_f); the loop's and the servo's offsets and
    the OTA gains from the oscillator unit's measured Monte Carlo (belay.sizing.as_built); the
    leak at the design's budget (a property of the integrators, not of this block)."""
    from ..sizing import as_built

    ota = as_built(design)["sigma"]
    return dict(design["errors"], breakpoint=st["mc_bp_sigma_cells"], height=st["mc_height_sigma_cells"],
                slope=st["mc_slope_sigma_cells"], gain_d1=st["mc_common_height_sigma"], offset_f=st["mc_offset_sigma"],
                offset_a=ota["offset_a"], offset_servo=ota["offset_servo"], gain_b=ota["gain_b"], gain_c=ota["gain_c"])


def slowest(corners: dict) -> str | None:
    """The corner whose slowest step takes longest to settle (t10_worst); None if no corner has one."""
    timed = {c: f["t10_worst"] for c, f in corners.items() if "t10_worst" in f}
    return max(timed, key=timed.get) if timed else None


def derive(res: dict) -> dict:
    """Figures over the schematic's Monte Carlo set (counts 'pre'): mc_stats, and the model's
    P(7 scrolls within the specification's bench) at the design's budget (p7_design) and with the
    measured errors in place of it (p7_measured_errors, row PM4; measured_sigma says which), from the
    same fixed-seed draws, the design's servo and lags.
    Adds to every corner its forecast of row B1a (forecast: fc_p2..fc_p7, fc_codes_missed, row PF1).
    Drops the stored transfer curves of every corner but the typical one, and the step responses of
    every corner but the typical and the slowest (the datasheet's plots)."""
    from .. import design as dsg

    d = dsg.load()
    e_ = d["errors"]
    for view, corners in res.get("corners", {}).items():
        if not corners:
            continue
        print(f"  {res['block']} {view}: the model's forecast of row B1a at {len(corners)} corners "
              f"({FC_DRAWS} starts a code and corner)", flush=True)
        for name, fc in forecast(corners, d).items():
            corners[name].update(fc)
        slow = slowest(corners)
        for name, fig in corners.items():  # the datasheet plots the typical corner's curves only
            if name != res.get("typical"):
                fig.pop("curves", None)
            if name not in (res.get("typical"), slow):
                fig.pop("step_curves", None)
    out = {}
    for view, samples in res.get("mc", {}).items():
        st = mc_stats(samples)
        sig = measured_sigma(st, samples, d)
        draws = P7_DRAWS.get(res.get("mode"), 100)
        st.update(p7_design=p7(d["errors"], draws, d), p7_draws=draws, p7_bench_s=dsg.t_sow(d) * d["tau_s"],
                  p7_measured_errors=p7(sig, draws, d), p7_sigma=sig)
        out[view] = st
        print(f"  {res['block']} {view} Monte Carlo ({st['mc_samples']} seeds, 7 scrolls), one sigma of the worst cell against "
              f"the design's budget: breakpoint {st['mc_bp_sigma']:.4f} ({e_['breakpoint']}), height {st['mc_height_sigma']:.4f} "
              f"({e_['height']}), slope {st['mc_slope_sigma']:.4f} ({e_['slope']}); common offset "
              f"{st['mc_offset_sigma']:.3f} units ({e_['offset_a']}), common height {st['mc_common_height_sigma']:.4f} "
              f"({e_['gain_d1']}); the model's P(7 scrolls within {st['p7_bench_s'] * 1e6:g} us) "
              f"with them and the servo: {st['p7_measured_errors']:.3f} (the budget: {st['p7_design']:.3f}; "
              f"{draws} draws)", flush=True)
    return out


def plots(res: dict, out_dir) -> list:
    """PNGs for the datasheet: IOUT(x1) of every code at the typical corner (schematic), and the
    Monte Carlo histograms of the seven-scroll breakpoint and plateau errors. Returns the paths."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from ..fileio import atomic_path

    def save(fig, path):
        with atomic_path(path) as tmp:
            fig.savefig(tmp, dpi=110, bbox_inches="tight", format="png")
        plt.close(fig)
        return path

    out_dir = Path(out_dir)
    paths = []
    curves = res["corners"]["pre"][res["typical"]]["curves"]
    fig, ax = plt.subplots(figsize=(7, 4.2))
    for n, (x, i) in sorted(curves.items(), key=lambda kv: int(kv[0])):
        ax.plot(np.array(x) * 1e3, np.array(i) * 1e6, label=f"{n} scrolls (A B C = {int(n) - 1:03b})")
    ax.set_xlabel("V(X1) - V(VREF) [mV]")
    ax.set_ylabel("IOUT [uA]")
    ax.set_title(f"belay_pwl: IOUT(x1) per code, schematic, {res['typical']}")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    paths.append(save(fig, out_dir / "belay_pwl_transfer.png"))
    samples = res.get("mc", {}).get("pre", [])
    if samples:
        from .. import design as dsg
        e = dsg.load()["errors"]
        st = mc_stats(samples)
        m = MC_CODE - 1
        fig, axs = plt.subplots(1, 3, figsize=(12, 3.4))
        cells = np.arange(m)
        for a, key, budget, label in ((axs[0], "bp", e["breakpoint"], "breakpoint [% of spacing]"),
                                      (axs[1], "height", e["height"], "height [%]"),
                                      (axs[2], "slope", e["slope"], "slope [%]")):
            a.bar(cells, 100 * np.array(st[f"mc_{key}_sigma_cells"]), color="tab:blue", label="measured")
            a.axhline(100 * budget, color="tab:red", ls="--", label=f"budget {100 * budget:g} %")
            a.set_xticks(cells, [f"{c:+g}" for c in breakpoints(MC_CODE)])
            a.set_xlabel("cell (its breakpoint, x1 units)")
            a.set_ylabel(f"one sigma, {label}")
            a.grid(True, alpha=0.3)
            a.legend(fontsize=8)
        fig.suptitle(f"Per-cell Monte Carlo sigma, 7 scrolls, {len(samples)} seeds, {res['mc_corner']}")
        paths.append(save(fig, out_dir / "belay_pwl_mc.png"))
        arr = lambda key: np.array([[smp[f"{key}{MC_CODE}_{j}"] for j in range(m)] for smp in samples])
        bp, ht = arr("bp"), arr("ht")
        data = ((bp - bp.mean(axis=1, keepdims=True), e["breakpoint"], "breakpoint error, common offset removed [% of spacing]"),
                (ht - ht.mean(axis=1, keepdims=True), e["height"], "height error, common height removed [%]"),
                (arr("sl"), e["slope"], "slope error [%]"))
        fig, axs = plt.subplots(1, 3, figsize=(12, 3.4))
        for a, (v, budget, label) in zip(axs, data):
            v = 100 * v.ravel()
            a.hist(v, bins=40, density=True, color="tab:blue", alpha=0.7, label="measured, every cell")
            g = np.linspace(v.min(), v.max(), 200)
            b = 100 * budget
            a.plot(g, np.exp(-0.5 * (g / b) ** 2) / (b * np.sqrt(2 * np.pi)), color="tab:red", label=f"budget: sigma {b:g} %")
            a.set_xlabel(label, fontsize=8)
            a.set_ylabel("density")
            a.grid(True, alpha=0.3)
            a.legend(fontsize=7)
        fig.suptitle(f"Monte Carlo errors against the budget's normal law, 7 scrolls, {len(samples)} seeds, {res['mc_corner']}")
        paths.append(save(fig, out_dir / "belay_pwl_mc_hist.png"))
    pre = res["corners"]["pre"]
    steps = [(name, fig_["step_curves"]) for name, fig_ in pre.items() if "step_curves" in fig_]
    if steps:
        fig, axs = plt.subplots(1, len(steps), figsize=(6 * len(steps), 3.6), squeeze=False)
        for a, (name, cv) in zip(axs[0], steps):
            for step, (t, y) in cv.items():
                a.plot(np.array(t) * 1e6, y, label=step)
            a.axhspan(0.9, 1.1, color="tab:green", alpha=0.15, label="10 % band")
            a.set_xlabel("time from the step [us]")
            a.set_ylabel("(IOUT - start) / step")
            a.set_title(f"{name}: t10 worst {1e9 * pre[name]['t10_worst']:.0f} ns (limit {1e9 * pre[name]['t10_limit']:.2f} ns)",
                        fontsize=9)
            a.grid(True, alpha=0.3)
            a.legend(fontsize=7)
        paths.append(save(fig, out_dir / "belay_pwl_steps.png"))
    return paths


# --- datasheet ------------------------------------------------------------------------------
FIGURES = (  # datasheet columns: key, label, unit, scale
    ("pwl_error", "B2 worst", "%", 100),
    *((f"bp_err_n{n}", f"bp {n}", "%", 100) for n in CODES),
    *((f"pl_err_n{n}", f"pl {n}", "%", 100) for n in CODES),
    ("x1_scale", "x1 scale", "mV", 1e3),
    ("isup", "I supply x1=0", "uA", 1e6),
    ("isup_max", "I supply max", "uA", 1e6),
    ("iout_range", "IOUT compliance", "V", 1),
    ("iout_off", "IOUT off", "nA", 1e9),
    ("dec_errors", "decoder errors", "", 1),
    ("pwl_error_design", "B2 at design scale", "%", 100),
    ("t10_worst", "settle 10 %", "ns", 1e9),
    ("wrong_worst", "wrong way", "%", 100),
    ("ac_f3db", "AC -3 dB", "MHz", 1e-6),
    ("fc_codes_missed", "forecast codes missed", "", 1),
)


def describe(sz) -> str:
    """The datasheet's opening paragraph."""
    return (
        "IOUT = d1 f(x1) as a current sourced out of IOUT (held near VREF): f(x) = sum_j sat(s (x - c_j)),\n"
        f"c_j = 2j - (n-2), s = {sz.s}, x = (V(X1) - V(VREF)) / x1_scale. A B C select n = 4A + 2B + C + 1 scrolls\n"
        "(PVT-Robust CMOS Programmable Chaotic Oscillator (Electronics 2018), Section 4, Table 7); 000 and 111 switch the series off (IOUT = 0).\n"
        f"Input OTA of {sz.ota_units} half-scale units (G_a = a gm_u), class-B replication into six saturated cells of\n"
        f"cascaded mirrors (M1:M2 = {sz.m1_m}:{sz.m2_m}), code shift of (n - 1) Isat at the replication node, every\n"
        "current source a low-voltage cascode. nfet_01v8 / pfet_01v8 only. The 2-scroll code switches "
        f"{sz.ota_units - sz.code2_units} of the {sz.ota_units} units\n"
        "and the same share of Isat off (its set a = d1 = 0.7 against 0.8 for the others; the x1 scale Isat / G_a stays).\n"
        f"Pins: VDD VSS IBIAS X1 VREF IOUT A B C. Bias: IBIAS = {sz.i_bias * 1e6:g} uA sunk by the block; "
        f"Isat = IBIAS x {sz.isat_units}/{sz.mb_units} = {sz.isat * 1e6:.4g} uA ({sz.isat_code(2) * 1e6:.4g} uA for 2 scrolls);\n"
        f"VREF = {sz.vref:g} V; design x1 scale {sz.x1_scale * 1e3:g} mV per unit (Isat / G_a).\n"
        "Errors: breakpoints as a fraction of the spacing (2 units), plateaus as a fraction of the step (2 Isat of the code),\n"
        "x1 in the block's own scale (x1 scale column: least squares over every breakpoint; offsets stay in); the column\n"
        "'B2 at design scale' takes the design's 33 mV per unit instead (see 'Which x1 scale is ideal' below).")


def datasheet_extra(res: dict, sz) -> str:
    """The PWL datasheet's own sections: which x1 scale is ideal, Monte Carlo per cell against the
    design's budget, the forecast of row B1a per corner, the speed, the decoder."""
    from .. import design as dsg
    from ..runinfo import describe as run_line

    d = dsg.load()
    e = d["errors"]
    pre = res["corners"].get("pre", {})
    cap = lambda what: f"*{what}; {run_line(res.get('run'))}.*"
    out = ["## Which x1 scale is ideal", "",
           "B2 is judged in the block's own x1 scale (the x1 scale column: the least-squares fit of every breakpoint "
           "of every code): the breakpoints are I_threshold / G_a and the plateaus Isat, so the block's scale is "
           "Isat / G_a as built. The oscillator takes its a term as a copy of the same input transconductor's "
           "current (docs/sizing.md: the a copy), so its equilibria a x = d1 f(x) and the breakpoints both scale "
           "with Isat / G_a: a common scale error moves the attractor's size (its x1 swing against the OTA's linear "
           "range, row PW7) and not the scroll count. The column 'B2 at design scale' gives the same figure with the "
           "design's 33 mV per unit as ideal; worst at any corner: "
           + (f"{100 * max(f['pwl_error_design'] for f in pre.values()):.2f} %" if pre and all("pwl_error_design" in f for f in pre.values())
              else "not measured") + ".", ""]
    for view, st in sorted(res.get("counts", {}).items()):
        if "mc_bp_sigma_cells" not in st:
            continue
        m = MC_CODE - 1
        heads = " | ".join(f"{c:+g}" for c in breakpoints(MC_CODE))
        out += [f"## Monte Carlo per cell against the design's budget ({view}, {st['mc_samples']} seeds, 7 scrolls)", "",
                "![per-cell sigma](belay_pwl_mc.png)", "", cap("Per-cell Monte Carlo sigma against the budget"), "",
                "![histograms](belay_pwl_mc_hist.png)", "", cap("Monte Carlo errors against the budget's normal law"), "",
                f"| one sigma, cell at | {heads} | worst | pooled | budget | worst / budget |",
                "|---|" + "---|" * (m + 4)]
        for key, label, b in (("bp", "breakpoint (fraction of spacing, common offset removed)", e["breakpoint"]),
                              ("height", "height (relative, common height removed)", e["height"]),
                              ("slope", "slope (relative)", e["slope"])):
            cells = st[f"mc_{key}_sigma_cells"]
            out.append(f"| {label} | " + " | ".join(f"{100 * v:.2f} %" for v in cells)
                       + f" | {100 * st[f'mc_{key}_sigma']:.2f} % | {100 * st[f'mc_{key}_sigma_pool']:.2f} % | "
                       f"{100 * b:g} % | {st[f'mc_{key}_sigma'] / b:.1f} |")
        out += ["", "| common error (one sigma) | measured | budget | measured / budget |", "|---|---|---|---|",
                f"| offset of the seven breakpoints' mean (x1 units, row PM5) | {st['mc_offset_sigma']:.3f} | {e['offset_a']:g} | "
                f"{st['mc_offset_sigma'] / e['offset_a']:.1f} |",
                f"| height of the six cells' mean (relative: d1's spread, row PM6) | {100 * st['mc_common_height_sigma']:.2f} % | "
                f"{100 * e['gain_d1']:g} % | {st['mc_common_height_sigma'] / e['gain_d1']:.1f} |", "",
                f"The model's P(all 7 scrolls within the specification's {st['p7_bench_s'] * 1e6:g} us), "
                f"{st['p7_draws']} fixed-seed model draws (seed {P7_SEED}), the design's servo and lags: "
                f"{st['p7_design']:.4g} at the design's budget; {st['p7_measured_errors']:.4g} with the measured errors "
                "(row PM4: this block's per-cell errors cell by cell, its common height and offset, and the oscillator "
                f"unit's measured offsets and gains). Worst B2 figure of any sample: {100 * st['mc_pwl_error_max']:.2f} %.", ""]
    fc = [(name, f) for name, f in pre.items() if "fc_codes_missed" in f]
    if fc:
        out += ["## Forecast of row B1a per corner (the schematic's systematic errors in the model)", "",
                f"Each corner's own breakpoint, height and slope errors of every cell of code n (the DC sweep's bp, ht, "
                f"sl figures) in the model with the design's code-n set, servo and lags, no random error, {FC_DRAWS} "
                f"fixed-seed starts (seed {FC_SEED} + n): the share of starts that visit all n scrolls within the "
                f"specification's 100 us. A code counts as missed below {FC_MIN:g} (row PF1).", "",
                "| corner | " + " | ".join(f"n = {n}" for n in CODES) + " | codes missed |",
                "|---|" + "---|" * (len(CODES) + 1)]
        out += [f"| {name} | " + " | ".join(f"{f[f'fc_p{n}']:.3f}" for n in CODES) + f" | {f['fc_codes_missed']} |"
                for name, f in fc]
        out.append("")
    sp = [(name, f) for name, f in pre.items() if "t10_worst" in f]
    if sp:
        from . import pwl_speed
        steps = [n for n, _, _ in pwl_speed.STEPS]
        out += ["## Speed (7 scrolls; belay.sim.pwl_speed)", "",
                "![steps](belay_pwl_steps.png)", "", cap("IOUT's response to the steps at the typical and the slowest corner"), "",
                "Steps of X1 (model units of the design's scale): " + ", ".join(
                    f"{n} {a:+g} -> {b:+g}" if n != "ramp" else "ramp: a small step across the breakpoint at +1 where the DC "
                    "sweep found it" for n, a, b in pwl_speed.levels(sz.s)) + f"; edges of {pwl_speed.T_EDGE * 1e9:g} ns, "
                f"holds of {pwl_speed.T_HOLD * 1e6:g} us (a step still moving at the end of its hold counts as the whole hold). "
                f"Limit (row PS1): ln(10) x the lag the model allows, {d['speed']['pwl_lag_tau']:g} tau = "
                f"{d['speed']['pwl_lag_tau'] * d['tau_s'] * 1e9:g} ns. Row PS2: no excursion against the step beyond 10 % of it.", "",
                "| corner | " + " | ".join(f"t10 {n} [ns]" for n in steps) + " | wrong way worst | small-step lag [ns] | "
                "AC -3 dB [MHz] | AC group delay [ns] | lag / delay |", "|---|" + "---|" * (len(steps) + 5)]
        out += [f"| {name} | " + " | ".join(f"{1e9 * f[f't10_{n}']:.0f}" for n in steps)
                + f" | {100 * f['wrong_worst']:.0f} % | {1e9 * f['area_ramp']:.0f} | {1e-6 * f['ac_f3db']:.3g} | "
                f"{1e9 * f['ac_delay']:.0f} | {f['xc_lag']:.2f} |" for name, f in sp]
        out.append("")
    out += ["## Decoder (every code word at every corner)", "",
            "| A B C | scrolls | EN0..EN5 (Table 7; 111 off) | corners with an error |", "|---|---|---|---|"]
    from ..cells.decoder import table7
    bad = {v: [k for k, r in c.items() if r["dec_errors"]] for v, c in res["corners"].items()}
    for w in range(8):
        t7 = table7(w)
        n = "off" if w in OFF_CODES else str(w + 1)
        out.append(f"| {w:03b} | {n} | {''.join(str(t7[f'EN{k}']) for k in range(CELLS))} | "
                   f"{', '.join(f'{v} {c}' for v, cs in bad.items() for c in cs) or 'none'} |")
    lag = [(f"{v} {k}", r["lag_bp_fall"], r["lag_pl_fall"]) for v, c in res["corners"].items() for k, r in c.items()]
    bp, pl = max(lag, key=lambda x: x[1]), max(lag, key=lambda x: x[2])  # each worst at its own corner
    out += ["", f"The slow transient triangle's falling edge (0.5 mV/us) differs from the DC sweep by up to "
            f"{100 * pl[2]:.2f} % of a step ({pl[0]}) and {100 * bp[1]:.2f} % of a spacing ({bp[0]}): the cells that "
            "leave their high plateau settle slowly (the speed section above).", ""]
    sweep = max(f.get("iout_sweep", 0.4) for f in pre.values()) if pre else None  # runs stored before the
    if sweep and all("iout_range" in f for f in pre.values()):                     # sweep was recorded: 0.4 V
        edge = sorted(k for k, f in pre.items() if f["iout_range"] >= sweep - 1e-9)
        out += [f"The IOUT compliance (row PW3) is read on a sweep of V(IOUT) over VREF +/- {sweep:g} V"
                + (f"; at {len(edge)} of {len(pre)} corners ({', '.join(edge)}) the range reached the sweep's edge, so "
                   "there the figure is a lower bound (the bench now refuses such a range)" if edge else "") + ".", ""]
    return "\n".join(out)


def main(argv=None) -> int:
    """python -m belay.sim.pwl_bench --code N [--corner P,T,V] [--ibias A] --out DIR: the DC transfer
    of one code (DIR/pwl_n<N>.csv: x1 in V from VREF, IOUT in A) and its breakpoints and plateaus.
    Bad input (a code outside 2..7, IBIAS <= 0, an unknown corner) exits 2 naming it, writing nothing;
    a breakpoint or plateau not found in the transfer exits 2 naming it (the CSV is written, to show why)."""
    import argparse
    import sys
    import tempfile
    from dataclasses import replace

    from ..cells import pwl
    from ..fileio import write_text
    from ..kit import kit
    from .corners import parse

    ap = argparse.ArgumentParser(prog="python -m belay.sim.pwl_bench", description=main.__doc__.splitlines()[0])
    ap.add_argument("--code", type=int, required=True, help="scrolls, 2..7")
    ap.add_argument("--corner", help="process,temp,vdd (default tt,27,1.8)")
    ap.add_argument("--ibias", type=float, help="IBIAS, A (default: the sizing's)")
    ap.add_argument("--out", required=True)
    ap.set_defaults(corner="tt,27,1.8", ibias=pwl.PwlSizing().i_bias)
    a = ap.parse_args(argv)
    try:
        word = code_word(a.code)
        corner = parse(a.corner)
        if not a.ibias > 0:
            raise BelayError(f"IBIAS={a.ibias!r} A must be a positive current")
        kit()
        sz = replace(pwl.PwlSizing(), i_bias=a.ibias).check()
        with tempfile.TemporaryDirectory() as tmp:
            nl = pwl.write_netlist(Path(tmp) / "pwl.spice", sz)
            d = deck(nl, pwl.CELL, corner, sz, extras=False, codes=(a.code,))
            ngspice.run(d, tmp, "bench")
            x, y = _load(Path(tmp) / f"dc_w{word}.txt", 3)
        x = x - sz.vref
        st = staircase(x, y[:, 0], a.code, sz.isat_code(a.code), sz.x1_scale)
        csv = "x1_V,iout_A\n" + "".join(f"{u:.6g},{v:.6g}\n" for u, v in zip(x, y[:, 0]))
        path = write_text(Path(a.out) / f"pwl_n{a.code}.csv", csv)
    except BelayError as e:
        print(f"belay: {e}", file=sys.stderr)
        return 2
    fmt = lambda v, s, u: "missing" if v is None else f"{v * s:.4g} {u}"
    print(f"{a.code} scrolls at {corner.name}: breakpoints " + ", ".join(fmt(b, 1e3, "mV") for b in st["bp"])
          + "; plateaus " + ", ".join(fmt(lv, 1e6, "uA") for lv in st["levels"]) + f" -> {path}")
    lost = not_found(st)
    if lost:
        print(f"belay: {a.code} scrolls at {corner.name}: {', '.join(lost)} not found in the transfer ({path})",
              file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main())
