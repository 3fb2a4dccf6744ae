"""OTA unit bench: the offset and excess-phase extraction on responses whose answer is known by
hand, garbled or truncated ngspice output refused (never a zero), worst-corner picks in both
orders, bad input refused before any file, the decks and netlist, the stored full run held
against its own samples, and one short real run (5 seeds, the typical AC corner, about 20 s)
that must reproduce the stored run's first seeds and typical corner."""
import json
import math
import os
from pathlib import Path

import numpy as np
import pytest
from conftest import need_ngspice

from belay.errors import BelayError
from belay.sim import ota_unit_bench as ob
from belay.sim.corners import Corner

ROOT = Path(__file__).resolve().parents[1]
STORED = ROOT / "tests" / "cases" / "ota_unit_results.json"
TAU = 50e-9
F0 = 1 / (2 * math.pi * TAU)


# ---------------------------------------------------------------- offset extraction


def test_zero_crossing_of_a_line_off_the_grid():
    x = np.arange(-0.2, 0.2 + 1e-9, 0.001)
    x0, g = 0.00737, 21.3e-6
    off, slope = ob.zero_crossing(x, g * (x - x0))
    assert off == pytest.approx(x0, abs=1e-12) and slope == pytest.approx(g, rel=1e-9)
    off, slope = ob.zero_crossing(x, -g * (x + x0))  # falling through zero: same reading
    assert off == pytest.approx(-x0, abs=1e-12) and slope == pytest.approx(-g, rel=1e-9)


def test_zero_crossing_of_a_degenerated_pair():
    """I = Isat tanh((x - x0)/0.3): linear interpolation over 1 mV steps lands within 1 uV."""
    x = np.arange(-0.2, 0.2 + 1e-9, 0.001)
    x0 = -0.01234
    off, slope = ob.zero_crossing(x, 2e-6 * np.tanh((x - x0) / 0.3))
    assert off == pytest.approx(x0, abs=1e-6)
    assert slope == pytest.approx(2e-6 / 0.3, rel=1e-3)


def test_zero_crossing_on_a_grid_point():
    x = np.linspace(-1, 1, 21)
    assert ob.zero_crossing(x, x - x[13])[0] == pytest.approx(x[13], abs=1e-15)


@pytest.mark.parametrize("y, word", [
    (lambda x: 1e-6 + 0 * x, "never crosses zero"),           # offset beyond the sweep: no zero, no 0 V
    (lambda x: -1e-6 + 0 * x, "never crosses zero"),
    (lambda x: x * x - 0.01, "crosses zero 2 times"),          # not a transconductor's transfer
    (lambda x: np.where(x > 0, np.nan, x), "finite"),
])
def test_zero_crossing_refuses_sweeps_without_one_crossing(y, word):
    x = np.arange(-0.2, 0.2 + 1e-9, 0.001)
    with pytest.raises(BelayError, match=word):
        ob.zero_crossing(x, y(x))


# ---------------------------------------------------------------- excess phase


def _pole(f, fp, g0=21e-6):
    return g0 / (1 + 1j * np.asarray(f) / fp)


@pytest.mark.parametrize("fp", [1e6, 5e6, 30e6])
def test_excess_phase_of_a_single_pole(fp):
    """Gm = G0/(1 + j f/fp): te = 1/(2 pi fp) within 1 % (a factor 2 or rad/s for Hz would not pass)."""
    lag, te = ob.excess_phase(_pole(ob.F_LOW, fp), _pole(F0, fp), F0)
    te_true = 1 / (2 * math.pi * fp)
    assert te == pytest.approx(te_true, rel=0.01)
    assert te != pytest.approx(2 * te_true, rel=0.01) and te != pytest.approx(te_true / 2, rel=0.01)
    assert lag == pytest.approx(math.atan(F0 / fp) - math.atan(ob.F_LOW / fp), rel=1e-9)  # against 1 kHz


def test_excess_phase_refuses_what_is_not_a_transconductance():
    with pytest.raises(BelayError, match="not a positive transconductance"):
        ob.excess_phase(-21e-6, -20e-6 + 5e-6j, F0)  # INP and INN swapped
    with pytest.raises(BelayError, match="not a positive transconductance"):
        ob.excess_phase(0.0, 1e-6, F0)  # a zero read from a dead output is not a Gm
    with pytest.raises(BelayError, match="beyond the"):
        ob.excess_phase(21e-6, -1e-6 - 1e-6j, F0)  # 135 deg: no first-order pole does that


def test_lag_frequency_of_a_single_pole():
    f = np.logspace(3, 10, 281)
    assert ob.lag_frequency(f, _pole(f, 7e6)) == pytest.approx(7e6, rel=0.01)
    assert ob.lag_frequency(f, _pole(f, 7e6), 30.0) == pytest.approx(7e6 * math.tan(math.radians(30)), rel=0.01)
    assert ob.lag_frequency(f, _pole(f, 1e12)) is None  # the pole above the sweep: not reached


# ---------------------------------------------------------------- whole readers on synthetic files


def _write(path, cols, header="x y"):
    np.savetxt(path, np.column_stack(cols), header=header, comments="")


def _ac_files(d, fp=5e6, g0=21.25e-6, g_out=0.3e-6, x0=0.002):
    n = int(round(ob.PTS_DEC * math.log10(ob.F_STOP / ob.F_LOW))) + 1
    f = np.logspace(math.log10(ob.F_LOW), math.log10(ob.F_STOP), n)
    h = _pole(f, fp, g0)
    _write(d / "gm_ac.txt", (f, h.real, h.imag))
    vo = np.linspace(ob.VREF - ob.SWEEP_OUT, ob.VREF + ob.SWEEP_OUT, ob._points(ob.SWEEP_OUT, ob.STEP_OUT))
    _write(d / "gout.txt", (vo, 1e-9 - g_out * (vo - ob.VREF)))
    vi = np.linspace(ob.VREF - ob.SWEEP_IN, ob.VREF + ob.SWEEP_IN, ob._points(ob.SWEEP_IN, ob.STEP_IN))
    _write(d / "gin.txt", (vi, g0 * (vi - ob.VREF - x0)))
    hl, h0 = _pole(ob.F_LOW, fp, g0), _pole(F0, fp, g0)
    return (f"RESULT isup=-2.0e-05\nRESULT gm_lf_re={hl.real:.12g}\nRESULT gm_lf_im={hl.imag:.12g}\n"
            f"RESULT gm_f0_re={h0.real:.12g}\nRESULT gm_f0_im={h0.imag:.12g}\nRESULT x_g_out_ac={g_out:.12g}\n")


def test_ac_reader_on_a_single_pole(tmp_path):
    out = _ac_files(tmp_path)
    a = ob.analyse_ac(tmp_path, out, F0, TAU)
    te = 1 / (2 * math.pi * 5e6)
    assert a["te"] == pytest.approx(te, rel=0.01) and a["te_tau"] == pytest.approx(te / TAU, rel=0.01)
    assert a["f45"] == pytest.approx(5e6, rel=0.01)
    assert a["gm"] == pytest.approx(21.25e-6, rel=1e-6) and a["x_gm_dc"] == pytest.approx(21.25e-6, rel=1e-9)
    assert a["g_out"] == pytest.approx(0.3e-6, rel=1e-9) and a["dc_gain"] == pytest.approx(21.25 / 0.3, rel=1e-6)
    assert a["offset_sys"] == pytest.approx(0.002, abs=1e-9) and a["isup"] == pytest.approx(20e-6)
    assert a["gm_f0_rel"] == pytest.approx(1 / math.hypot(1, F0 / 5e6), rel=1e-6)


def _cut_gm_ac(d, out):
    lines = (d / "gm_ac.txt").read_text().splitlines()
    (d / "gm_ac.txt").write_text("\n".join(lines[:len(lines) // 2]) + "\n")  # a run killed mid-sweep
    return out


def _garble_gin(d, out):
    lines = (d / "gin.txt").read_text().splitlines()
    lines[100] = lines[100][:9] + " Error: singular matrix"
    (d / "gin.txt").write_text("\n".join(lines) + "\n")
    return out


def _shift_gout(d, out):
    a = np.loadtxt(d / "gout.txt", skiprows=1)
    _write(d / "gout.txt", (a[:, 0] - 0.1, a[:, 1]))
    return out


@pytest.mark.parametrize("garble, msg", [
    (lambda d, out: out.replace("RESULT gm_f0_im=", "RESULT gm_f0_xx="), "0 'RESULT gm_f0_im=' lines"),
    (lambda d, out: out.replace("RESULT gm_lf_re=", "RESULT gm_lf_re=x"), "not a number"),
    (lambda d, out: out.replace("RESULT isup=-2.0e-05", "RESULT isup=nan"), "not finite"),
    (lambda d, out: out + "RESULT gm_lf_re=0\n", "2 'RESULT gm_lf_re=' lines"),
    (lambda d, out: out[:out.index("RESULT gm_f0_re")], "0 'RESULT gm_f0_re=' lines"),  # output cut short
    (_cut_gm_ac, "rows, expected"),
    (_garble_gin, "unreadable"),
    (lambda d, out: (d / "gout.txt").unlink() or out, "gout.txt not written"),
    (_shift_gout, "the sweep runs"),
])
def test_ac_reader_refuses_garbled_output(tmp_path, garble, msg):
    out = garble(tmp_path, _ac_files(tmp_path))
    with pytest.raises(BelayError, match=msg):
        ob.analyse_ac(tmp_path, out, F0, TAU)


def _mc_files(d, seeds, offsets):
    vi = np.linspace(ob.VREF - ob.SWEEP_IN, ob.VREF + ob.SWEEP_IN, ob._points(ob.SWEEP_IN, ob.STEP_IN))
    for s in seeds:
        for v in ob.MC_SUPPLIES:
            cols = [vi] + [2.1e-6 * u * (vi - ob.VREF - offsets[s, u]) for u in ob.MC_UNITS]
            _write(d / ob._mc_file(s, v), cols)
    return "".join(f"RESULT seed {s} done\n" for s in seeds)


def test_mc_reader_and_summary(tmp_path):
    rng = np.random.default_rng(5)
    seeds = list(range(1, 31))
    offsets = {(s, u): rng.normal(0.001, 0.006 / math.sqrt(u)) for s in seeds for u in ob.MC_UNITS}
    rows = ob.analyse_mc(tmp_path, _mc_files(tmp_path, seeds, offsets), seeds)
    assert len(rows) == len(seeds) * len(ob.MC_SUPPLIES) * len(ob.MC_UNITS)
    for r in rows:
        assert r["offset"] == pytest.approx(offsets[r["seed"], r["units"]], abs=1e-12)
        assert r["gm"] == pytest.approx(2.1e-6 * r["units"], rel=1e-9)
    summ = ob.summarise_mc(rows)
    for r in summ["rows"]:
        want = [offsets[s, r["units"]] for s in seeds]
        assert r["n"] == 30 and r["sigma"] == pytest.approx(np.std(want, ddof=1), rel=1e-9)
        assert r["mean"] == pytest.approx(np.mean(want), abs=1e-12)
    for p in summ["pelgrom"]:
        s1, s10 = (np.std([offsets[s, u] for s in seeds], ddof=1) for u in ob.MC_UNITS)
        assert p["ratio"] == pytest.approx(s1 / s10, rel=1e-9)


def test_mc_reader_refuses_lost_seeds_and_truncated_sweeps(tmp_path):
    seeds = [1, 2, 3]
    offsets = {(s, u): 0.001 * s for s in seeds for u in ob.MC_UNITS}
    out = _mc_files(tmp_path, seeds, offsets)
    with pytest.raises(BelayError, match=r"lacks the seeds \[3\]"):
        ob.analyse_mc(tmp_path, out.replace("RESULT seed 3 done\n", ""), seeds)
    p = tmp_path / ob._mc_file(2, ob.MC_SUPPLIES[-1])
    p.write_text("\n".join(p.read_text().splitlines()[:50]) + "\n")  # a run killed mid-sweep
    with pytest.raises(BelayError, match="rows, expected"):
        ob.analyse_mc(tmp_path, out, seeds)


def test_results_reader_needs_every_value():
    assert ob.results("RESULT a=1.5\nRESULT b=-2e-6\n", ("a", "b"), "here") == {"a": 1.5, "b": -2e-6}
    with pytest.raises(BelayError, match="here: 0 'RESULT b=' lines"):
        ob.results("RESULT a=1.5\n", ("a", "b"), "here")
    with pytest.raises(BelayError, match="not a number"):
        ob.results("RESULT a=\n", ("a",), "here")


# ---------------------------------------------------------------- worst corners, Pelgrom


@pytest.mark.parametrize("order", [("ss", "ff"), ("ff", "ss")])
def test_worst_takes_min_and_max_in_either_order(order):
    figs = {"ss": {"te_tau": 0.7, "gm": 18e-6, "f45": None}, "ff": {"te_tau": 0.4, "gm": 24e-6, "f45": 3e7}}
    rows = {k: figs[k] for k in order}
    assert ob.worst(rows, "te_tau", "max") == {"value": 0.7, "corner": "ss"}
    assert ob.worst(rows, "te_tau", "min") == {"value": 0.4, "corner": "ff"}
    assert ob.worst(rows, "gm", "min") == {"value": 18e-6, "corner": "ss"}
    assert ob.worst(rows, "gm", "max") == {"value": 24e-6, "corner": "ff"}
    assert ob.worst(rows, "f45", "min") == {"value": 3e7, "corner": "ff"}  # None: not reached, not a worst
    with pytest.raises(BelayError, match="no corner has a value of 'lag'"):
        ob.worst(rows, "lag", "max")


def test_pelgrom_check():
    ok = ob.pelgrom(math.sqrt(10) * 1e-3, 100, 1e-3, 100)
    assert ok["ratio"] == pytest.approx(math.sqrt(10)) and ok["within_ci95"]
    assert ok["ci95"][0] < ok["ratio"] < ok["ci95"][1]
    assert ok["ci95"][1] / ok["ci95"][0] == pytest.approx(1.48, abs=0.05)  # +-20 % at 100 samples each
    bad = ob.pelgrom(1e-3, 100, 1e-3, 100)  # no area law at all
    assert not bad["within_ci95"] and bad["ratio_rel"] == pytest.approx(1 / math.sqrt(10) - 1)


# ---------------------------------------------------------------- bad input, decks, netlist


@pytest.mark.parametrize("argv, word", [
    (["--seeds", "1"], "seeds 1 "), (["--seeds", "0"], "seeds 0 "), (["--jobs", "0"], "jobs 0 "),
    (["--corner", "xx,27,1.8"], "'xx'"), (["--corner", "tt,27"], "'tt,27'"),
    (["--corner", "tt_mm,27,1.8"], "'tt_mm_27C_1.8V'"), (["--corner", "tt,200,1.8"], "200"),
    (["--corner", "tt,27,1.8", "--corner", "tt,27,1.8"], "repeat"),
])
def test_cli_bad_input_exits_2_and_writes_nothing(tmp_path, capsys, argv, word):
    out = tmp_path / "o.json"
    assert ob.main(argv + ["--out", str(out), "--run-dir", str(tmp_path / "run")]) == 2
    assert word in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_cli_without_the_kit_writes_nothing(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "none"))
    assert ob.main(["--seeds", "2", "--out", str(tmp_path / "o.json"), "--run-dir", str(tmp_path / "run")]) == 2
    assert "nokit" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_netlist_is_the_oscillators_unit_biased_like_the_integrator(tmp_path):
    text = ob.netlist_text()
    p = tmp_path / "n.spice"
    p.write_text(text)
    for n in ob.MC_UNITS:
        assert [x.upper() for x in ob.subckt_pins(p, ob.cell(n))] == list(ob.PINS)
        body = text[text.index(f".SUBCKT belay_ota_u{n}\n"):]
        body = body[:body.index(".ENDS")]
        assert body.count("sky130_fd_pr__res_xhigh_po_0p35") == n  # one resistor instance a unit
        assert body.count(f"l='{ob.UNIT.r_deg_l:g}'") == n
        assert f"w='{ob.UNIT.w_pair:g}' l='{ob.UNIT.l_pair:g}' nf='1' mult='{n}' m='{n}'" in body  # the pair
        assert f"w='{ob.UNIT.w_tail:g}' l='{ob.UNIT.l_tail:g}' nf='1' mult='{n}' m='{n}'" in body  # the tails
    wrap = text[text.index(f".SUBCKT {ob.cell(1)}\n"):]
    assert f"+ IBIAS IBIAS VSS VSS \n+ sky130_fd_pr__nfet_01v8\n+ w='{ob.UNIT.w_tail:g}' l='{ob.UNIT.l_tail:g}' " \
           "nf='1' mult='1' m='1'" in wrap  # MB: one tail device as a diode
    assert ob.I_BIAS == ob.UNIT.i_tail == 1e-6 and ob.VREF == 0.975


def test_mc_deck_seeds_each_run_in_one_process(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    p = tmp_path / "n.spice"
    p.write_text(ob.netlist_text())
    d = ob.mc_deck(p, [4, 9])
    assert d.count(".lib ") == 1 and " tt_mm\n" in d and "set num_threads=1" in d
    assert d.index("setseed 4\nmc_source\noption numdgt=9") < d.index("setseed 9\nmc_source\noption numdgt=9")
    for s in (4, 9):
        for v in ob.MC_SUPPLIES:
            assert d.count(f"wrdata {ob._mc_file(s, v)} i(vh1) i(vh10)") == 1
    assert d.count("alter vdd dc = 1.62") == 2 and d.count("remcirc") == 2
    a = ob.ac_deck(p, Corner("ss", 100, 1.62), F0)
    assert "setseed" not in a and "mc_source" not in a and " ss\n" in a and ".temp 100" in a
    assert f"ac lin 1 {F0:.9g} {F0:.9g}" in a and "X10 " in a and "X1 " not in a


# ---------------------------------------------------------------- the stored full run


@pytest.fixture(scope="module")
def stored():
    return json.loads(STORED.read_text())


def test_stored_run_is_named_and_whole(stored):
    r = stored["run"]
    assert r["command"].startswith("python -m belay.sim.ota_unit_bench") and r["seeds"] == "1..100 (100)"
    assert stored["tau"] == 50e-9 and stored["f0"] == pytest.approx(F0)
    assert sorted(stored["ac"]["corners"]) == sorted(c.name for c in ob.AC_CORNERS)
    assert len(stored["offset"]["samples"]) == 100 * len(ob.MC_SUPPLIES) * len(ob.MC_UNITS)


def test_stored_figures_follow_from_its_samples(stored):
    s = stored["offset"]
    for r in s["rows"]:
        off = [x["offset"] for x in s["samples"] if x["units"] == r["units"] and x["vdd"] == r["vdd"]]
        assert r["n"] == len(off) == 100
        assert r["sigma"] == pytest.approx(np.std(off, ddof=1), rel=1e-12)
        assert r["mean"] == pytest.approx(np.mean(off), rel=1e-12)
    for p in s["pelgrom"]:
        one, ten = (next(r for r in s["rows"] if r["units"] == u and r["vdd"] == p["vdd"]) for u in ob.MC_UNITS)
        assert p["ratio"] == pytest.approx(one["sigma"] / ten["sigma"], rel=1e-12)
    for name, a in stored["ac"]["corners"].items():
        assert a["te"] == pytest.approx(math.tan(math.radians(a["lag_f0_deg"])) / (2 * math.pi * stored["f0"]))
        assert a["te_tau"] == pytest.approx(a["te"] / stored["tau"])
        assert a["dc_gain"] == pytest.approx(a["gm"] / a["g_out"])
        assert a["x_gm_dc"] == pytest.approx(a["gm"], rel=0.01), name  # DC slope against 1 kHz AC
        assert a["x_g_out_ac"] == pytest.approx(a["g_out"], rel=0.05), name  # AC admittance against a +-50 mV line
    w = stored["ac"]["worst"]
    assert w["te_tau_max"]["value"] == max(a["te_tau"] for a in stored["ac"]["corners"].values())
    assert w["gm_min"]["value"] == min(a["gm"] for a in stored["ac"]["corners"].values())


# ---------------------------------------------------------------- a real short run


@pytest.fixture(scope="module")
def short_run(tmp_path_factory):
    need_ngspice("the OTA unit bench")
    d = tmp_path_factory.mktemp("ota_unit")
    argv = ["--seeds", "5", "--jobs", "2", "--corner", "tt,27,1.8", "--run-dir", str(d / "run"),
            "--out", str(d / "o.json")]
    assert ob.main(argv) == 0
    return json.loads((d / "o.json").read_text())


def test_short_run_reproduces_the_stored_run(short_run, stored):
    """Seeds are seeds: the first five samples of the stored 100-seed run come back to 1e-9 V, and
    the mismatch-free typical corner to 1e-6."""
    got = {(x["seed"], x["vdd"], x["units"]): x["offset"] for x in short_run["offset"]["samples"]}
    assert len(got) == 5 * len(ob.MC_SUPPLIES) * len(ob.MC_UNITS)
    for x in stored["offset"]["samples"]:
        if x["seed"] <= 5:
            assert got[x["seed"], x["vdd"], x["units"]] == pytest.approx(x["offset"], abs=1e-9)
    tt = Corner("tt", 27, 1.8).name
    for k, v in stored["ac"]["corners"][tt].items():
        if v is not None:
            assert short_run["ac"]["corners"][tt][k] == pytest.approx(v, rel=1e-6, abs=1e-12), k
    assert short_run["run"]["seeds"] == "1..5 (5)"


def test_short_run_figures_are_those_of_a_transconductor(short_run):
    tt = short_run["ac"]["corners"][Corner("tt", 27, 1.8).name]
    one = [r for r in short_run["offset"]["rows"] if r["units"] == 1]
    ten = [r for r in short_run["offset"]["rows"] if r["units"] == ob.N_UNIT]
    for a, b in zip(one, ten):  # 10 units: 10 times the Gm of one
        assert b["gm_mean"] / a["gm_mean"] == pytest.approx(10, rel=0.02)
        assert a["sigma"] > 0 and b["sigma"] > 0
    assert tt["gm"] == pytest.approx(ten[0]["gm_mean"], rel=0.02)  # AC, no mismatch, against the MC's DC slope
    assert 0 < tt["te_tau"] < 2 and tt["dc_gain"] > 10
    assert tt["isup"] == pytest.approx((2 * ob.N_UNIT + 1) * ob.I_BIAS, rel=0.08)  # two tails a unit and MB
