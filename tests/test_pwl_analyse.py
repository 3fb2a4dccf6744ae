"""The PWL bench's analyse() over a run folder written by hand (no ngspice): every file a deck
writes (the DC sweeps of the scroll and off codes, the compliance sweeps, the transient
triangles) and the echoed lines, from the model's ideal staircase with errors planted where
each figure should see them. The second routes (rows PX1, PX2, PX3, PX6) and the compliance must
come back as the planted differences."""
import numpy as np
import pytest

from belay.cells import pwl
from belay.cells.decoder import CELLS, table7
from belay.model.system import breakpoints
from belay.sim import pwl_bench as pb

SZ = pwl.PwlSizing()


def curve(v, n, shift=None, height=None, slope=None, offset=0.0, scale=SZ.x1_scale):
    """IOUT (A) of the ideal PWL of code n at V(X1) - VREF = v (V), x1 in `scale` (V per unit);
    shift/height/slope: {cell: error} (breakpoint moved by shift x spacing, height and slope scaled
    by 1 + error); offset: a fraction of the step (2 Isat) added to every level."""
    isat = SZ.isat_code(n)
    x = np.asarray(v) / scale
    i = np.full_like(x, offset * 2 * isat)
    for j, c in enumerate(breakpoints(n)):
        c = c + 2 * (shift or {}).get(j, 0.0)
        h = 1 + (height or {}).get(j, 0.0)
        s = SZ.s * (1 + (slope or {}).get(j, 0.0))
        i += isat * h * np.clip(s * (x - c), -1, 1)
    return i


def _write(path, cols):
    """A wrdata-like file: a header of names, then one row a point (the scale first)."""
    names = " ".join(f"c{k}" for k in range(len(cols)))
    np.savetxt(path, np.column_stack(cols), header=names, comments="")


RAIL = 0.7  # V from VREF: beyond it the hand-made compliance sweeps lose a whole step (inside the 0.9 V sweep)


def write_run(run_dir, dc=None, rise=None, fall=None, off=None, comply=None):
    """The files and output of one corner's deck (extras on). dc/rise/fall: {code: keyword
    arguments of `curve`} for the DC sweep and the transient triangle's two edges (each edge the
    DC sweep's unless given); off: {word: IOUT(v) of an off code}; comply: {side: IOUT(V(IOUT) -
    VREF)} of the compliance sweeps at the low and the high outer plateau ("lo", "hi"). The supply
    current follows the hand sum (isup_hand) over every sweep. Returns ngspice's echoed output."""
    dc, rise, fall, off, comply = dc or {}, rise or {}, fall or {}, off or {}, comply or {}
    for n in pb.CODES:
        lo, hi = pb.sweep(SZ, n)
        vx = np.arange(lo, hi + pb.STEP / 2, pb.STEP)
        ivdd = -np.array([pb.isup_hand(SZ, pb.code_word(n), x) for x in (vx - SZ.vref) / SZ.x1_scale])
        _write(run_dir / f"dc_w{pb.code_word(n)}.txt", [vx, curve(vx - SZ.vref, n, **dc.get(n, {})), ivdd])
        up = curve(vx - SZ.vref, n, **rise.get(n, dc.get(n, {})))
        down = curve(vx - SZ.vref, n, **fall.get(n, dc.get(n, {})))
        t = np.arange(2 * len(vx) - 1) * pb.STEP / pb.RATE
        _write(run_dir / f"tran_w{pb.code_word(n)}.txt",
               [t, np.concatenate([vx, vx[-2::-1]]), np.concatenate([up, down[-2::-1]])])
    lo, hi = pb.sweep(SZ, 7)
    vx = np.arange(lo, hi + pb.STEP / 2, pb.STEP)
    for word in pb.OFF_CODES:
        i = off.get(word, lambda v: np.full_like(v, 1e-10))(vx - SZ.vref)
        _write(run_dir / f"dc_w{word}.txt", [vx, i, np.full_like(vx, -1e-4)])
    v = np.arange(SZ.vref - pb.COMPLY, SZ.vref + pb.COMPLY + pb.STEP, pb.STEP * 4)
    rails = np.where(np.abs(v - SZ.vref) > RAIL, -2 * SZ.isat, 0.0)  # the output leaves saturation
    for side, sign in (("lo", -1), ("hi", 1)):
        i = comply.get(side, np.zeros_like)(v - SZ.vref) + rails + sign * 6 * SZ.isat
        _write(run_dir / f"comply_{side}.txt", [v, i])
    vdd = 1.8
    out = [f"RESULT dec {w} {k} {vdd * table7(w)[f'EN{k}']}" for w in range(8) for k in range(CELLS)]
    return "\n".join(out + [f"RESULT isup={-pb.isup_hand(SZ, pb.code_word(7))}"]) + "\n"


def analyse(tmp_path, **planted):
    out = write_run(tmp_path, **planted)
    return pb.analyse(tmp_path, out, SZ, pb.Corner("tt", 27, 1.8))


def test_an_ideal_run_folder_gives_no_error_and_agreeing_routes(tmp_path):
    f = analyse(tmp_path)
    assert f["pwl_error"] < 2e-3 and f["dec_errors"] == 0
    assert f["x1_scale"] == pytest.approx(SZ.x1_scale, rel=1e-3)
    assert f["xc_bp_tran"] < 1e-3 and f["xc_pl_tran"] < 1e-3
    assert f["lag_bp_fall"] < 1e-3 and f["lag_pl_fall"] < 1e-3
    assert f["xc_cells"] == 0
    assert f["xc_scale"] == pytest.approx(1.0, abs=0.02)
    assert f["xc_isup"] == pytest.approx(1.0) and f["iout_range"] == pytest.approx(RAIL, abs=pb.STEP * 4 + 1e-9)
    assert f["xc_isup_max"] == pytest.approx(1.0, rel=2e-3)  # the hand sum at the sweep's most negative x1
    assert f["isup_max"] == pytest.approx(pb.isup_hand(SZ, 6, (pb.sweep(SZ, 7)[0] - SZ.vref) / SZ.x1_scale))
    assert f["iout_off"] == pytest.approx(1e-10)


def test_the_transients_breakpoint_and_plateau_differences_to_the_dc_sweep_are_px1_and_px2(tmp_path):
    """The rising edge has code 4's cell 1 moved by 3 % of the spacing and code 6's levels raised by
    2 % of the step; the falling edge code 3's cell 0 moved by 5 %, levels as the DC sweep: each
    difference comes back in its own figure, and the DC figures stay the DC sweep's."""
    f = analyse(tmp_path, rise={4: dict(shift={1: 0.03}), 6: dict(offset=0.02)}, fall={3: dict(shift={0: -0.05})})
    assert f["xc_bp_tran"] == pytest.approx(0.03, abs=2e-3)
    assert f["xc_pl_tran"] == pytest.approx(0.02, abs=1e-3)
    assert f["lag_bp_fall"] == pytest.approx(0.05, abs=2e-3)
    assert f["lag_pl_fall"] < 2e-3
    assert f["bp_err_n4"] < 2e-3 and f["pl_err_n6"] < 2e-3


def test_a_dc_error_the_transient_shares_is_no_difference(tmp_path):
    """An error in the block (DC sweep and both edges alike) is B2's, not a second-route difference."""
    err = {5: dict(shift={2: 0.04}, offset=0.03)}
    f = analyse(tmp_path, dc=err)
    assert f["bp5_2"] == pytest.approx(0.04, abs=2e-3) and f["pl5_0"] == pytest.approx(0.03, abs=1e-3)
    assert f["xc_bp_tran"] < 2e-3 and f["xc_pl_tran"] < 2e-3


@pytest.mark.parametrize("code, height, seen", [(4, {1: -1.0}, 2), (5, {2: 1.0}, 5)])
def test_a_code_with_a_wrong_number_of_steps_counts_in_px3(tmp_path, code, height, seen):
    """A cell gone (no step) or a cell twice as high (two steps' worth) is one wrong code."""
    st = pb.staircase(np.arange(-0.3, 0.3, pb.STEP), curve(np.arange(-0.3, 0.3, pb.STEP), code, height=height),
                      code, SZ.isat_code(code), SZ.x1_scale)
    assert st["cells"] == seen
    f = analyse(tmp_path, dc={code: dict(height=height)})
    assert f["xc_cells"] == 1


def test_an_off_code_with_a_step_counts_in_px3(tmp_path):
    f = analyse(tmp_path, off={7: lambda v: SZ.isat * np.clip(SZ.s * v / SZ.x1_scale, -1, 1)})
    assert f["xc_cells"] == 1 and f["iout_off"] == pytest.approx(SZ.isat)


@pytest.mark.parametrize("ratio", [1.2, 0.85])
def test_ramps_narrower_than_their_positions_say_give_px6_their_ratio(tmp_path, ratio):
    """Every ramp `ratio` times steeper than s (the positions at the design's scale): the scale the
    widths give is 1/ratio of the positions', so xc_scale = ratio."""
    slopes = {n: dict(slope={j: ratio - 1 for j in range(n - 1)}) for n in pb.CODES}
    f = analyse(tmp_path, dc=slopes)
    assert f["x1_scale"] == pytest.approx(SZ.x1_scale, rel=1e-3)
    assert f["xc_scale"] == pytest.approx(ratio, rel=0.02)


def test_px6_holds_positions_at_another_scale_against_ramps_at_the_design_slope(tmp_path):
    """Positions at 36 mV a unit, ramps as wide as s gives at 30 mV: xc_scale = 36 / 30."""
    wide = {n: dict(scale=0.036, slope={j: 0.036 / 0.030 - 1 for j in range(n - 1)}) for n in pb.CODES}
    f = analyse(tmp_path, dc=wide)
    assert f["x1_scale"] == pytest.approx(0.036, rel=2e-3)
    assert f["xc_scale"] == pytest.approx(1.2, rel=0.02)
    # B2 in the block's own scale sees no error; at the design's 33 mV the outer breakpoints of code 7
    # (c = +-5) sit 5 (36/33 - 1) units out: (36/33 - 1) 5 / 2 of the spacing
    at_design = (0.036 / SZ.x1_scale - 1) * 5 / 2
    assert f["bp_error"] < 2e-3 and f["pl_error"] < 2e-3
    assert f["bp_error_design"] == pytest.approx(at_design, rel=0.01)
    assert f["pwl_error_design"] == pytest.approx(at_design, rel=0.01)


def test_a_code_without_ramps_fails_px6_and_px3_rather_than_passing(tmp_path):
    """Code 7 flat (every cell gone): no ramp widths, so xc_scale is 0 (outside PX6's 0.9..1.1),
    the code counts as wrong in PX3 and its breakpoints are missing (a whole spacing of error)."""
    f = analyse(tmp_path, dc={7: dict(height={j: -1.0 for j in range(6)})})
    assert f["xc_scale"] == 0.0 and f["xc_cells"] == 1
    assert f["bp_err_n7"] == pb.MISSING and f["pwl_error"] == pb.MISSING


@pytest.mark.parametrize("drop, at, want", [(0.02, 0.2, 0.2), (0.005, 0.2, RAIL), (0.011, 0.1, 0.1)])
def test_compliance_ends_where_the_plateau_has_moved_one_percent_of_a_step(tmp_path, drop, at, want):
    """IOUT of both outer plateaus drops by `drop` x the step (2 Isat) beyond |V(IOUT) - VREF| = at:
    past 1 % the compliance ends there; within it the range ends where the output leaves saturation."""
    moved = lambda d: np.where(np.abs(d) > at, -drop * 2 * SZ.isat, 0.0)
    f = analyse(tmp_path, comply={"lo": moved, "hi": moved})
    assert f["iout_range"] == pytest.approx(want, abs=pb.STEP * 4 + 1e-9)


@pytest.mark.parametrize("side", ["lo", "hi"])
def test_compliance_is_the_narrower_of_the_two_plateaus(tmp_path, side):
    """One outer plateau moves 2 % of a step beyond 0.15 V, the other beyond 0.3 V: 0.15 V."""
    moved = lambda at: lambda d: np.where(d > at, -0.02 * 2 * SZ.isat, 0.0)
    other = "hi" if side == "lo" else "lo"
    f = analyse(tmp_path, comply={side: moved(0.15), other: moved(0.3)})
    assert f["iout_range"] == pytest.approx(0.15, abs=pb.STEP * 4 + 1e-9)
