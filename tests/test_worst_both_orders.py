"""Every worst, least and greatest value of BELAY on two unequal values and the same two reversed:
the right one is chosen (its value, and where it sits where that is reported) in either order, so a
min that stands for a max (or the other way round) fails here."""
import json

import numpy as np
import pytest
from test_pwl_bench import _samples
from test_pwl_speed import NAMES, _files, _response, dip

from belay import datasheet
from belay import design as dsg
from belay import sizing
from belay.cells import pwl
from belay.cells.decoder import CELLS, table7
from belay.model import __main__ as model_cli
from belay.model.system import breakpoints
from belay.sim import corners as cn
from belay.sim import integrator_bench as ib
from belay.sim import ota_unit_bench as ob
from belay.sim import pwl_bench as pb
from belay.sim import pwl_speed as ps
from belay.spec import check as spec

BOTH = [pytest.param(False, id="as-given"), pytest.param(True, id="reversed")]


def both(pair, flip):
    """The two-element case `pair`, reversed when `flip`."""
    return tuple(reversed(pair)) if flip else tuple(pair)


# ---- the spec check's worst value of a row

ROW = {r["id"]: r for r in spec.load_spec()["rows"]}


@pytest.mark.parametrize("flip", BOTH)
@pytest.mark.parametrize("rid, a, b, worst", [
    ("LI3", 40e-6, 90e-6, 90e-6),      # max row: the larger is nearer the max
    ("LI3", 90e-6, 130e-6, 130e-6),    # ... and the one further past it
    ("LI4a", 0.5, 0.25, 0.25),         # min row: the smaller is nearer the min
    ("LI4a", 0.19, 0.15, 0.15),        # ... and the one further past it
    ("LI1", 0.70, 0.64, 0.64),         # range row, low side
    ("LI1", 0.70, 0.76, 0.76),         # range row, high side
    ("LI1", 0.64, 0.765, 0.765),       # range row, both near: 0.6 % below the max is nearer than 1.6 % above the min
])
def test_the_spec_checks_worst_is_the_least_margin(rid, a, b, worst, flip):
    row = ROW[rid]
    pair = both([(f"pre {cn.TYPICAL.name}", a), (f"post {cn.SHORT[1].name}", b)], flip)
    r = spec.RowResult(row, "pass", [(w, v, spec._margin(row, v)) for w, v in pair])
    where = next(w for w, v in pair if v == worst)
    assert spec.worst(r)[:2] == (where, worst)
    assert where in spec.summary(r)[1]


# ---- the PWL bench: per-code and whole-block worst errors (belay.sim.pwl_bench.errors)

def _stair(n, bp=None, pl=None) -> dict:
    """A staircase of code n as pwl_bench.staircase returns it, in units where Isat, s and the x1
    scale are 1: breakpoint errors bp {cell: fraction of the spacing}, plateau errors pl {plateau:
    fraction of the step}, every ramp at the model's slope."""
    c = breakpoints(n)
    return dict(bp=[float(cj + 2 * (bp or {}).get(j, 0.0)) for j, cj in enumerate(c)],
                levels=[float(2 * k - (n - 1) + 2 * (pl or {}).get(k, 0.0)) for k in range(n)],
                slopes=[1.0] * (n - 1), cells=n - 1)


def _errors(stairs):
    return pb.errors(stairs, 1.0, 1.0, 1.0)


@pytest.mark.parametrize("flip", BOTH)
def test_a_codes_worst_breakpoint_and_plateau_are_the_largest_magnitude(flip):
    e1, e2 = both((0.02, -0.06), flip)
    f = _errors({3: _stair(3, bp={0: e1, 1: e2}, pl={0: e1, 2: e2})})
    assert f["bp_err_n3"] == pytest.approx(0.06) and f["pl_err_n3"] == pytest.approx(0.06)
    cell = 1 if e2 == -0.06 else 0
    assert f[f"bp3_{cell}"] == pytest.approx(-0.06) and f[f"pl3_{2 * cell}"] == pytest.approx(-0.06)
    assert [f["bp_error"], f["pl_error"], f["pwl_error"]] == pytest.approx([0.06] * 3)


@pytest.mark.parametrize("flip", BOTH)
def test_the_blocks_worst_is_the_worst_code(flip):
    e2, e3 = both((0.01, 0.05), flip)
    f = _errors({2: _stair(2, bp={0: e2}), 3: _stair(3, pl={1: e3})})
    assert f["bp_err_n2"] == pytest.approx(e2) and f["pl_err_n3"] == pytest.approx(e3)
    assert f["bp_error"] == pytest.approx(e2) and f["pl_error"] == pytest.approx(e3)
    assert f["pwl_error"] == pytest.approx(0.05)


@pytest.mark.parametrize("flip", BOTH)
def test_the_worst_code_wins_whichever_code_comes_first(flip):
    stairs = {2: _stair(2, bp={0: 0.01}), 5: _stair(5, bp={3: -0.04})}
    f = _errors(dict(reversed(stairs.items())) if flip else stairs)
    assert [f["bp_error"], f["pwl_error"], f["bp_err_n5"]] == pytest.approx([0.04] * 3)


# ---- the Monte Carlo's worst cell (belay.sim.pwl_bench.mc_stats)

def _two_samples(key, big_cell, small_cell):
    """Two Monte Carlo samples, the second the first negated: cell `big_cell` of family `key` (bp, ht,
    sl of code 7) at 0.04, `small_cell` at 0.01, every other figure 0; pwl_error 0.01 and 0.05."""
    s = {f"{k}7_{j}": 0.0 for k in ("bp", "ht", "sl") for j in range(6)}
    s[f"{key}7_{big_cell}"], s[f"{key}7_{small_cell}"] = 0.04, 0.01
    return [dict(s, pwl_error=0.01, seed=1), dict({k: -v for k, v in s.items()}, pwl_error=0.05, seed=2)]


@pytest.mark.parametrize("flip", BOTH)
@pytest.mark.parametrize("key, name", [("bp", "bp"), ("ht", "height"), ("sl", "slope")])
def test_the_monte_carlos_worst_cell_is_the_largest_sigma(key, name, flip):
    big, small = both((4, 1), flip)
    st = pb.mc_stats(_two_samples(key, big, small))
    # two samples +r and -r have sigma |r| sqrt(2); breakpoints and heights lose the sample's mean
    # over the six cells first (0.05 / 6) and are scaled by sqrt(6 / 5)
    r = 0.04 if key == "sl" else (0.04 - 0.05 / 6) * np.sqrt(6 / 5)
    assert st[f"mc_{name}_sigma"] == pytest.approx(r * np.sqrt(2), rel=1e-9)
    assert st[f"mc_{name}_sigma_cell"] == big


@pytest.mark.parametrize("flip", BOTH)
def test_the_monte_carlos_worst_b2_figure_is_the_largest(flip):
    samples = _two_samples("sl", 4, 1)
    if flip:
        samples = [dict(samples[0], pwl_error=0.05), dict(samples[1], pwl_error=0.01)]
    assert pb.mc_stats(samples)["mc_pwl_error_max"] == 0.05


# ---- the decoder's worst levels

@pytest.mark.parametrize("flip", BOTH)
def test_the_decoders_worst_levels_are_the_highest_low_and_the_lowest_high(flip):
    low_a, low_b = both((0.05, 0.12), flip)
    high_a, high_b = both((1.70, 1.55), flip)
    assert table7(0)["EN0"] == table7(0)["EN1"] == 0 and table7(6)["EN0"] == table7(6)["EN1"] == 1
    f = pb.decoder_figures({(0, 0): low_a, (0, 1): low_b, (6, 0): high_a, (6, 1): high_b}, 1.8)
    assert f["dec_vol"] == 0.12 and f["dec_voh"] == 1.55


# ---- the PWL bench's figures from a run folder built by hand (belay.sim.pwl_bench.analyse)

SZ = pwl.PwlSizing()
I_SUP = 300e-6  # A, the supply current of the hand-made sweep


def _iout(x, n, shift=None, offset=0.0):
    """IOUT (A) of the model's PWL of code n at V(X1) - VREF = x (V), the design's scale and slope;
    shift {cell: fraction of the spacing}, offset a fraction of the step."""
    isat = SZ.isat_code(n)
    u = x / SZ.x1_scale
    i = np.full_like(x, 2 * isat * offset)
    for j, c in enumerate(breakpoints(n)):
        i += isat * np.clip(SZ.s * (u - c - 2 * (shift or {}).get(j, 0.0)), -1, 1)
    return i


def _data(path, header, *cols):
    np.savetxt(path, np.column_stack(cols), header=header, comments="")


RAIL = 0.7  # V from VREF: where the hand-made outer plateaus leave saturation by default (inside the sweep)


def _pwl_run(run, bumps=(), off=(0.0, 0.0), comply=(RAIL, RAIL), rise=None, fall=None) -> str:
    """Fill `run` with the files the PWL bench's deck writes, and return ngspice's output text: the
    model's transfer for every code; the supply current I_SUP plus `bumps` [(x1 - VREF in V, A)] on the
    7-scroll sweep; peaks of IOUT of off[0] and off[1] (A) with codes 000 and 111; outer plateaus that
    move by a whole step beyond VREF - comply[0] and VREF + comply[1] (V); the transient triangle's
    rising and falling edges with `rise` and `fall` planted ({code: keyword arguments of _iout})."""
    for n in pb.CODES:
        lo, hi = pb.sweep(SZ, n)
        v = np.arange(lo, hi + pb.STEP / 2, pb.STEP)
        sup = np.full_like(v, I_SUP)
        for at, extra in bumps if n == 7 else ():
            sup[np.argmin(np.abs(v - SZ.vref - at))] += extra
        w = pb.code_word(n)
        _data(run / f"dc_w{w}.txt", "v-sweep i(viout) i(vdd)", v, _iout(v - SZ.vref, n), -sup)
        up, down = _iout(v - SZ.vref, n, **(rise or {}).get(n, {})), _iout(v - SZ.vref, n, **(fall or {}).get(n, {}))
        vx, ix = np.concatenate([v, v[-2::-1]]), np.concatenate([up, down[-2::-1]])
        _data(run / f"tran_w{w}.txt", "time v(x1) i(viout)", np.arange(len(vx)) * 1e-6, vx, ix)
    lo, hi = pb.sweep(SZ, 7)
    v = np.arange(lo, hi + pb.STEP / 2, pb.STEP)
    for word, peak in zip(pb.OFF_CODES, off):
        i = np.zeros_like(v)
        i[len(v) // 3] = peak
        _data(run / f"dc_w{word}.txt", "v-sweep i(viout) i(vdd)", v, i, np.full_like(v, -I_SUP))
    v = np.arange(SZ.vref - pb.COMPLY, SZ.vref + pb.COMPLY + 1e-9, 4 * pb.STEP)
    for side, d in zip(("lo", "hi"), comply):
        moved = (v - SZ.vref < -d) if side == "lo" else (v - SZ.vref > d)
        _data(run / f"comply_{side}.txt", "v-sweep i(viout)", v, 1e-6 + 2 * SZ.isat * moved)
    vdd = cn.TYPICAL.vdd
    return "".join(f"RESULT dec {w} {k} {vdd * table7(w)[f'EN{k}']}\n" for w in range(8) for k in range(CELLS)) \
        + f"RESULT isup={-I_SUP}\n"


def _analyse(tmp_path, **planted):
    return pb.analyse(tmp_path, _pwl_run(tmp_path, **planted), SZ, cn.TYPICAL)


def test_the_hand_made_run_is_the_ideal_transfer(tmp_path):
    f = _analyse(tmp_path)
    assert f["pwl_error"] < 1e-6 and f["x1_scale"] == pytest.approx(SZ.x1_scale, rel=1e-3)
    assert f["isup_max"] == I_SUP and f["iout_off"] == 0
    assert f["iout_range"] == pytest.approx(RAIL, abs=4 * pb.STEP + 1e-9)
    assert max(f["xc_bp_tran"], f["xc_pl_tran"], f["lag_bp_fall"], f["lag_pl_fall"]) < 1e-6
    assert f["dec_errors"] == 0 and f["xc_cells"] == 0


@pytest.mark.parametrize("flip", BOTH)
def test_the_largest_supply_current_off_current_and_narrowest_compliance(tmp_path, flip):
    b1, b2 = both((100e-6, 150e-6), flip)
    f = _analyse(tmp_path, bumps=[(-0.1, b1), (0.1, b2)], off=both((-2e-9, 5e-9), flip), comply=both((0.15, 0.3), flip))
    assert f["isup_max"] == pytest.approx(I_SUP + 150e-6)   # the larger bump, on either side of VREF
    assert f["iout_off"] == pytest.approx(5e-9)             # the larger |IOUT| of the two off codes
    assert f["iout_range"] == pytest.approx(0.15, abs=4 * pb.STEP)  # the narrower side


@pytest.mark.parametrize("flip", BOTH)
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_the_transient_against_dc_is_the_largest_difference_on_its_own_edge(tmp_path, edge, flip):
    """Rows PX1, PX2 (rising edge) and the falling edge's lags: a breakpoint moved by 1 % and 3 % of the
    spacing in two codes, plateaus moved by 1 % and 3 % of a step in two others, on one edge only."""
    small, big = both((0.01, 0.03), flip)
    planted = {3: dict(shift={0: small}), 5: dict(shift={2: big}), 4: dict(offset=small), 6: dict(offset=big)}
    f = _analyse(tmp_path, **{edge: planted})
    hit, clean = (("xc_bp_tran", "xc_pl_tran"), ("lag_bp_fall", "lag_pl_fall"))[::1 if edge == "rise" else -1]
    assert f[hit[0]] == pytest.approx(0.03, abs=1e-6) and f[hit[1]] == pytest.approx(0.03, abs=1e-6)
    assert f[clean[0]] < 1e-6 and f[clean[1]] < 1e-6


# ---- the PWL speed bench's worst step (belay.sim.pwl_speed.analyse) and the slowest corner

@pytest.mark.parametrize("flip", BOTH)
def test_the_slowest_step_and_the_largest_wrong_way_excursion(tmp_path, flip):
    first, last = NAMES[0], NAMES[-1]
    t_first, t_last = both((30e-9, 60e-9), flip)
    w_first, w_last = both((1.5, 2.3), flip)
    taus = dict({n: 5e-9 for n in NAMES}, **{first: t_first, last: t_last})
    t, i = _response(taus, {first: w_first, last: w_last})
    _files(tmp_path, t, i)
    f = ps.analyse(tmp_path, 11.0, 0.975, 0.033, tp_s=2.5e-9)
    slow = last if t_last > t_first else first
    assert f["t10_worst"] == f[f"t10_{slow}"] > 1.5 * f[f"t10_{first if slow == last else last}"]
    assert f["wrong_worst"] == f[f"wrong_{slow}"] == pytest.approx(dip(2.3), rel=0.02)


@pytest.mark.parametrize("flip", BOTH)
def test_the_slowest_corner_of_two(flip):
    corners = dict(zip(both(("ff_m20C_1.8V", "ss_100C_1.62V"), flip), (
        {"t10_worst": 40e-9}, {"t10_worst": 90e-9})))
    assert pb.slowest(corners) == next(c for c, f in corners.items() if f["t10_worst"] == 90e-9)


# ---- the datasheets' Monte Carlo table and the PWL datasheet's falling-edge lags

@pytest.mark.parametrize("flip", BOTH)
def test_the_datasheets_monte_carlo_min_and_max(flip):
    a, b = both((0.65, 0.75), flip)
    res = {"mc": {"pre": [{"ratio": a, "seed": 1}, {"ratio": b, "seed": 2}]}}
    row = datasheet._mc_table(res, [("ratio", "ratio", "", 1)]).splitlines()[2]
    view, label, mean, sigma, lo, hi = [c.strip() for c in row.strip("|").split("|")]
    assert (view, label, float(mean), float(lo), float(hi)) == ("pre", "ratio", 0.7, 0.65, 0.75)


@pytest.mark.parametrize("flip", BOTH)
def test_the_pwl_datasheets_worst_b2_at_design_scale_and_worst_lags(flip):
    """The B2 figure at the design's scale, worst at any corner; the falling edge against the DC sweep:
    the worst breakpoint and the worst plateau difference, each with the corner it was found at (they
    need not be one corner)."""
    c1, c2 = both(("ll_100C_1.62V", "tt_100C_1.62V"), flip)
    pre = {c1: dict(lag_bp_fall=0.97, lag_pl_fall=0.50, pwl_error_design=0.05, dec_errors=0),
           c2: dict(lag_bp_fall=0.01, lag_pl_fall=0.99, pwl_error_design=0.02, dec_errors=0)}
    text = pb.datasheet_extra({"corners": {"pre": pre}, "counts": {}}, SZ)
    assert "design's 33 mV per unit as ideal; worst at any corner: 5.00 %." in text
    assert f"up to 99.00 % of a step (pre {c2}) and 97.00 % of a spacing (pre {c1})" in text


# ---- the sizing's OTA unit and as-built errors (belay.sizing)

def _integrator_results(path, lin_tt, lin_ss):
    """The lossy integrator's results at two corners whose linear ranges are lin_tt and lin_ss (V)."""
    corner = dict(gm_in=20e-6, gm_fb=14.5e-6, ratio=0.725)
    path.write_text(json.dumps({
        "corners": {"pre": {cn.TYPICAL.name: dict(corner, lin_in=lin_tt), cn.SHORT[1].name: dict(corner, lin_in=lin_ss)}},
        "mc": {"pre": [dict(vout_offset=v, ratio=r) for v, r in ((1e-3, 0.72), (-1e-3, 0.73))]}}))
    return path


@pytest.mark.parametrize("flip", BOTH)
def test_the_ota_units_linear_range_is_the_narrowest_corners(tmp_path, flip):
    unit = sizing.ota_unit(_integrator_results(tmp_path / "r.json", *both((0.21, 0.26), flip)))
    assert unit.lin_worst == 0.21


def _ota_results(path, rows, te, gains):
    """The oscillator unit's results: offset rows of 10 units {vdd: sigma}, two AC corners with the
    poles `te` (tau) and DC gains `gains`."""
    ac = {c: dict(te_tau=t, dc_gain=g) for c, t, g in zip((cn.TYPICAL.name, cn.SHORT[1].name), te, gains)}
    path.write_text(json.dumps({"offset": {"rows": [dict(units=10, vdd=v, sigma=s, gm_sigma_rel=0.004)
                                                    for v, s in rows.items()]}, "ac": {"corners": ac}}))
    return path


@pytest.mark.parametrize("flip", BOTH)
def test_the_as_built_errors_take_the_worst_corner_and_cell(tmp_path, flip):
    """The largest pole, the smallest DC gain (the largest leak), the low-supply offset row whichever
    row comes first, and the worst cell of each per-cell error."""
    d = dsg.load()
    pwl_res = tmp_path / "pwl.json"
    pwl_res.write_text(json.dumps({"mc": {"pre": _samples(both(range(6), flip), n=200)}}))
    low, high = both((3e-3, 2e-3), flip)
    rows = dict(both([(1.62, low), (1.8, high)], flip))
    ab = sizing.as_built(d, pwl=pwl_res, ota=_ota_results(tmp_path / "ota.json", rows, both((0.4, 0.7), flip),
                                                           both((50.0, 80.0), flip)))
    assert ab["te"] == 0.7 and ab["sigma"]["leak"] == pytest.approx(1 / 50.0)
    assert ab["sigma"]["offset_servo"] == pytest.approx(low / d["x1_scale_v"])
    cells = ab["sigma"]["breakpoint"]
    assert ab["worst"]["breakpoint"] == max(cells) and int(np.argmax(cells)) == (5 if not flip else 0)


# ---- the integrator's linear range: the narrower side, by both routes

@pytest.mark.parametrize("flip", BOTH)
def test_the_linear_range_is_the_narrower_side(flip):
    lo, hi = both((0.2, 0.35), flip)  # where gm falls by half below and above the bias point
    x = np.arange(-1.0, 1.0 + 1e-9, 0.005)
    g = np.where((x > -lo) & (x < hi), 1.0, 0.5)
    assert ib._lin_range(x, g, 1.0, 0.0, "two-sided") == pytest.approx(0.2, abs=0.006)
    pts = [(v, 1.0 if -lo < v < hi else 0.5) for v in np.arange(-1.0, 1.0 + 1e-9, 0.025)]
    assert ib._lin_range_ac(pts, 0.0) == pytest.approx(0.2, abs=0.025)


# ---- the oscillator unit's worst corner (belay.sim.ota_unit_bench.worst)

@pytest.mark.parametrize("flip", BOTH)
@pytest.mark.parametrize("kind, value", [("max", 0.7), ("min", 0.4)])
def test_the_ota_units_worst_corner(kind, value, flip):
    rows = dict(zip(("tt", "ss"), ({"te_tau": v} for v in both((0.4, 0.7), flip))))
    corner = next(c for c, r in rows.items() if r["te_tau"] == value)
    assert ob.worst(rows, "te_tau", kind) == {"value": value, "corner": corner}


# ---- the model's pick of a coefficient set per code (belay.model.__main__.pick_set)

@pytest.mark.parametrize("flip", BOTH)
def test_the_pick_is_the_most_likely_set(flip):
    """Two sets far apart (0.19 against a noise of about 0.04 at 400 draws): the likelier one."""
    rows = list(both([("M1", 0.80, 0.80), ("sow", 0.99, 0.99)], flip))
    assert model_cli.pick_set(rows, 400) == "sow"
