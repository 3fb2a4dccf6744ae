"""Each bench's reader of ngspice's output fails on a missing marker line, a missing or empty wrdata
file, or a line that does not parse: a BelayError naming the line or file, never a figure, a zero
or a raw numpy error. Every case starts from a hand-made output the reader accepts."""
import math

import numpy as np
import pytest

from belay.cells import pwl
from belay.cells.decoder import CELLS, table7
from belay.errors import BelayError
from belay.model.system import breakpoints
from belay.sim import integrator_bench as ib
from belay.sim import mismatch as mm
from belay.sim import ota_unit_bench as ob
from belay.sim import pwl_bench as pb
from belay.sim.corners import TYPICAL

# ---- the lossy integrator's bench

INT_KEYS = ("isup", "x_ivss", "vout", "ihold", "x_gm_in_ac", "x_gm_fb_ac", "c_out")


def _integrator_run(d) -> str:
    """The files and output of a single-pole integrator with tanh transconductors."""
    x, t = np.linspace(-1, 1, 401), np.linspace(0, ib.T_STOP, 2001)
    step = 0.97 + 0.014 * (t > ib.T_STEP) * (1 - np.exp(-(t - ib.T_STEP) / 1e-7))
    f = np.logspace(3, 9, 61)
    for name, cols in (("gmin", (x, 1e-5 * np.tanh(x / 0.5))),
                       ("gfb", (x * 0.6 + 0.975, -1e-5 * np.tanh(x * 0.6 / 0.3))),
                       ("a0", (x * 0.02, x * 0.02 * 1.4)), ("step", (t, step)),
                       ("ac", (f, 1.4 / np.sqrt(1 + (f / 1e6) ** 2)))):
        np.savetxt(d / f"{name}.txt", np.column_stack(cols), header="x y", comments="")
    return "\n".join(f"RESULT {k}=1e-6" for k in INT_KEYS) + "\n"


def test_integrator_reader_takes_a_whole_run(tmp_path):
    fig = ib.analyse(tmp_path, _integrator_run(tmp_path), 0.975)
    assert fig["gm_in"] == pytest.approx(2e-5, rel=0.01) and fig["isup"] == -1e-6


@pytest.mark.parametrize("key", ["isup", "c_out"])
def test_integrator_reader_without_a_result_line_is_an_error(tmp_path, key):
    out = _integrator_run(tmp_path).replace(f"RESULT {key}=1e-6\n", "")
    with pytest.raises(BelayError, match=f"no 'RESULT {key}=' in ngspice output"):
        ib.analyse(tmp_path, out, 0.975)


@pytest.mark.parametrize("value", ["", "nan", "1e-6x"])
def test_integrator_reader_with_a_result_that_does_not_parse_is_an_error(tmp_path, value):
    out = _integrator_run(tmp_path).replace("RESULT c_out=1e-6", f"RESULT c_out={value}")
    with pytest.raises(BelayError, match=f"'RESULT c_out={value}' in ngspice output is not 'RESULT c_out=<number>'"):
        ib.analyse(tmp_path, out, 0.975)


@pytest.mark.parametrize("name", ["gmin", "gfb", "ac", "a0", "step"])
def test_integrator_reader_without_a_wrdata_file_is_an_error(tmp_path, name):
    out = _integrator_run(tmp_path)
    (tmp_path / f"{name}.txt").unlink()
    with pytest.raises(BelayError, match=rf"{name}\.txt is missing or empty"):
        ib.analyse(tmp_path, out, 0.975)
    (tmp_path / f"{name}.txt").write_text("")
    with pytest.raises(BelayError, match=rf"{name}\.txt is missing or empty"):
        ib.analyse(tmp_path, out, 0.975)


def test_integrator_reader_with_a_wrdata_line_that_does_not_parse_is_an_error(tmp_path):
    out = _integrator_run(tmp_path)
    lines = (tmp_path / "gfb.txt").read_text().splitlines()
    lines[7] = "Error: no such vector i(vhold)"
    (tmp_path / "gfb.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(BelayError, match=r"gfb\.txt line 8: 5 columns, the first row has 2"):
        ib.analyse(tmp_path, out, 0.975)


def test_integrator_reader_with_a_linear_range_line_that_does_not_parse_is_an_error(tmp_path):
    out = _integrator_run(tmp_path) + "RESULT_LIN in 0.0\n"
    with pytest.raises(BelayError, match="'RESULT_LIN in 0.0' in ngspice output is not 'RESULT_LIN in|fb <V> <A/V>'"):
        ib.analyse(tmp_path, out, 0.975, lin_ac=True)


# ---- the PWL series' bench

SZ = pwl.PwlSizing()
W7 = pb.code_word(7)


def _pwl_run(d, sfx="") -> str:
    """Seven scrolls of the model's ideal transfer in dc<sfx>_w6.txt, and the decoder's levels (Table 7)
    and the supply current as ngspice echoes them."""
    lo, hi = pb.sweep(SZ, 7)
    v = np.arange(lo, hi + pb.STEP / 2, pb.STEP)
    x = (v - SZ.vref) / SZ.x1_scale
    isat = SZ.isat_code(7)
    i = isat * np.clip(SZ.s * (x[:, None] - breakpoints(7)), -1, 1).sum(axis=1)
    np.savetxt(d / f"dc{sfx}_w{W7}.txt", np.column_stack([v, i, np.full_like(v, -3e-4)]),
               header="v(x1) i(viout) i(vdd)", comments="")
    dec = "".join(f"RESULT{sfx} dec {w} {k} {1.8 * table7(w)[f'EN{k}']}\n" for w in range(8) for k in range(CELLS))
    return dec + f"RESULT{sfx} isup=-3e-4\n"


def _pwl_analyse(d, out, sfx=""):
    return pb.analyse(d, out, SZ, TYPICAL, sfx, extras=False, codes=(7,))


def test_pwl_reader_takes_a_whole_run(tmp_path):
    fig = _pwl_analyse(tmp_path, _pwl_run(tmp_path))
    assert fig["pwl_error"] < 0.01 and fig["dec_errors"] == 0 and fig["isup"] == 3e-4
    assert _pwl_analyse(tmp_path, _pwl_run(tmp_path, "_s4"), "_s4")["pwl_error"] < 0.01


def test_pwl_reader_without_the_decoder_lines_is_an_error(tmp_path):
    out = _pwl_run(tmp_path)
    with pytest.raises(BelayError, match=r"no decoder level 'RESULT dec <word> <enable>' .* for 3 5$"):
        _pwl_analyse(tmp_path, out.replace("RESULT dec 3 5 ", "RESULT dec3 5 "))
    with pytest.raises(BelayError, match=r"for 0 0, 0 1, 0 2, 0 3 \.\.\.$"):
        _pwl_analyse(tmp_path, "RESULT isup=-3e-4\n")
    with pytest.raises(BelayError, match=r"'RESULT_s2 dec <word> <enable>'"):  # a seed's lines, read as another seed's
        _pwl_analyse(tmp_path, out.replace("RESULT ", "RESULT_s1 "), "_s2")


@pytest.mark.parametrize("line", ["RESULT dec 2 4", "RESULT dec 2 4 1.8 V", "RESULT dec 2 4 x", "RESULT dec 2 4 nan"])
def test_pwl_reader_with_a_decoder_line_that_does_not_parse_is_an_error(tmp_path, line):
    out = _pwl_run(tmp_path).replace("RESULT dec 2 4 0.0\n", line + "\n")
    with pytest.raises(BelayError, match=f"'{line}' in ngspice's output does not parse"):
        _pwl_analyse(tmp_path, out)


def test_pwl_reader_without_or_with_a_garbled_supply_current_is_an_error(tmp_path):
    out = _pwl_run(tmp_path)
    with pytest.raises(BelayError, match="no supply current 'RESULT isup='"):
        _pwl_analyse(tmp_path, out.replace("RESULT isup=-3e-4\n", ""))
    with pytest.raises(BelayError, match="'RESULT isup=' in ngspice's output does not parse"):
        _pwl_analyse(tmp_path, out.replace("RESULT isup=-3e-4", "RESULT isup="))


def test_pwl_reader_without_or_with_a_garbled_sweep_file_is_an_error(tmp_path):
    out = _pwl_run(tmp_path)
    f = tmp_path / f"dc_w{W7}.txt"
    lines = f.read_text().splitlines()
    f.write_text("\n".join(lines[:100] + ["2.1e-01 -1.5e-06"] + lines[101:]) + "\n")  # a row lost a column
    with pytest.raises(BelayError, match=r"dc_w6\.txt line 101: 2 columns, the first row has 3"):
        _pwl_analyse(tmp_path, out)
    f.write_text("\n".join(line.rsplit(" ", 1)[0] for line in lines) + "\n")  # i(vdd) not written
    with pytest.raises(BelayError, match=r"dc_w6\.txt: 2 columns, at least 3 expected"):
        _pwl_analyse(tmp_path, out)
    f.write_text(lines[0] + "\n")
    with pytest.raises(BelayError, match=r"dc_w6\.txt holds 0 data rows"):
        _pwl_analyse(tmp_path, out)
    f.unlink()
    with pytest.raises(BelayError, match=r"dc_w6\.txt is missing or empty"):
        _pwl_analyse(tmp_path, out)


# ---- the mismatch bench and the oscillator unit's bench

def _mismatch_file(path, pairs=10):
    vg = np.arange(mm.VG_START, mm.VG_STOP + 1e-9, mm.VG_STEP)
    rng = np.random.default_rng(2)
    vt = 0.5 + rng.normal(0, 0.005, 2 * pairs)
    i_d = 1e-4 / 2 * np.clip(vg[:, None] - vt, 0, None) ** 2
    rest = np.tile(np.r_[1e-5 * (1 + rng.normal(0, 0.01, pairs)), 0.7 + rng.normal(0, 0.003, pairs)], (len(vg), 1))
    np.savetxt(path, np.column_stack([vg, i_d, rest]), header="vg ...", comments="")
    return path


def test_mismatch_reader_refuses_a_missing_empty_or_garbled_sweep(tmp_path):
    p = _mismatch_file(tmp_path / "nfet_W1_L1.txt")
    assert mm.analyse("nfet", 1, 1, 10, p, 20.0)["sigma_vt"] > 0
    lines = p.read_text().splitlines()
    p.write_text("\n".join(lines[:40] + [lines[40].replace(" ", " x ", 1)] + lines[41:]) + "\n")
    with pytest.raises(BelayError, match=r"nfet_W1_L1\.txt line 41: 42 columns, the first row has 41"):
        mm.analyse("nfet", 1, 1, 10, p, 20.0)
    p.write_text("\n".join(lines[:40] + [lines[40].replace(" ", " x", 1)] + lines[41:]) + "\n")
    with pytest.raises(BelayError, match=r"nfet_W1_L1\.txt does not parse"):
        mm.analyse("nfet", 1, 1, 10, p, 20.0)
    p.write_text("")
    with pytest.raises(BelayError, match=r"nfet_W1_L1\.txt is missing or empty"):
        mm.analyse("nfet", 1, 1, 10, p, 20.0)
    with pytest.raises(BelayError, match=r"nothere\.txt is missing or empty"):
        mm.analyse("nfet", 1, 1, 10, tmp_path / "nothere.txt", 20.0)


def test_mismatch_gm_id_lines_that_do_not_parse_are_an_error():
    assert mm._gmid("RESULT gmid 0 0 2e-4 1e-5\nRESULT gmid 0 1 2.2e-4 1e-5\n", 0, "here") == pytest.approx(21.0)
    with pytest.raises(BelayError, match="here: no 'RESULT gmid 1' lines"):
        mm._gmid("RESULT gmid 0 0 2e-4 1e-5\n", 1, "here")
    for line in ("RESULT gmid 0 0 2e-4", "RESULT gmid 0 0 2e-4 x", "RESULT gmid 0 0 2e-4 0"):
        with pytest.raises(BelayError, match=f"here: '{line}' in ngspice output is not 'RESULT gmid"):
            mm._gmid(line + "\n", 0, "here")


def test_oscillator_unit_table_reader_refuses_an_empty_file(tmp_path):
    (tmp_path / "gin.txt").write_text("")
    with pytest.raises(BelayError, match=r"gin\.txt"):
        ob.table(tmp_path / "gin.txt", 2, 0.0, 1.0)
    (tmp_path / "gin.txt").write_text("v(inp) i(vout)\n")
    with pytest.raises(BelayError, match=r"gin\.txt"):
        ob.table(tmp_path / "gin.txt", 2, 0.0, 1.0)


def test_mismatch_reader_needs_its_columns(tmp_path):
    p = _mismatch_file(tmp_path / "pfet_W2_L2.txt")
    with pytest.raises(BelayError, match=r"pfet_W2_L2\.txt: 41 columns, expected 49"):
        mm.analyse("pfet", 2, 2, 12, p, 20.0)
    assert math.isfinite(mm.analyse("pfet", 2, 2, 10, p, 20.0)["sigma_vgs"])
