"""Mismatch bench: bad input refused before any file; the pure extraction and Pelgrom fit on
inputs whose answer is known; the sweep file's columns and one folder a deck, on files written
by hand (ngspice stood in for); one short real run (40 pairs, three sizes, both types, about
15 s) checked against the hand formula of a mirror and against Pelgrom's area law."""
import json
import math
from pathlib import Path

import numpy as np
import pytest
from conftest import need_ngspice

from belay.errors import BelayError
from belay.sim import mismatch as mm

HAND_TOL = 0.30  # measured vs hand-formula sigma_mirror, pooled
SHORT = dict(seed=1, pairs=40, sizes=((1, 1), (2, 2), (4, 4)))


# ---------------------------------------------------------------- bad input


@pytest.mark.parametrize("bad, word", [
    (dict(sizes=((0.41, 1),)), "W=0.41"), (dict(sizes=((1, 1), (2, 0.14))), "L=0.14"),
    (dict(pairs=9), "pairs 9"), (dict(devices=("nfet", "xfet")), "'xfet'"),
    (dict(sizes=((1, 1, 1),)), r"\(1, 1, 1\)"), (dict(seed=-1), "seed -1")])
def test_bad_input_is_refused_before_any_file(tmp_path, bad, word):
    run = tmp_path / "run"
    with pytest.raises(BelayError, match=word):
        mm.measure(run, **bad)
    assert not run.exists()


def test_the_fewest_pairs_allowed_are_accepted():
    assert mm.check(pairs=mm.MIN_PAIRS, sizes=((1, 1),))[0] == ((1.0, 1.0),)


@pytest.mark.parametrize("argv, word", [(["--sizes", "0.3/1"], "W=0.3"), (["--sizes", "1/0.1"], "L=0.1"),
                                        (["--pairs", "5"], "pairs 5"), (["--device", "xfet"], "'xfet'"),
                                        (["--sizes", "4x1"], "'4x1'")])
def test_cli_bad_input_writes_nothing(tmp_path, capsys, argv, word):
    out = tmp_path / "m.json"
    assert mm.main(argv + ["--out", str(out), "--run-dir", str(tmp_path / "run")]) == 2
    assert word.strip("'") in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


# ---------------------------------------------------------------- pure functions


def test_pelgrom_fit_recovers_a_exactly():
    w, l = zip(*mm.SIZES)
    a_vt = 4.75e-3
    sig = [a_vt / math.sqrt(x * y) for x, y in mm.SIZES]
    a, rms, worst = mm.fit_pelgrom(w, l, sig)
    assert a == pytest.approx(a_vt, rel=1e-12)
    assert rms < 1e-12 and worst < 1e-12


def test_pelgrom_fit_catches_a_factor_of_two():
    w, l = zip(*mm.SIZES)
    sig = np.array([4.75e-3 / math.sqrt(x * y) for x, y in mm.SIZES])
    off = sig.copy()
    off[3] *= 2  # one size off by 2: the residual shows it
    a, rms, worst = mm.fit_pelgrom(w, l, off)
    assert worst > 0.5 and rms > 0.25
    a2, rms2, _ = mm.fit_pelgrom(w, l, 2 * sig)  # all off by 2: A doubles, the law still holds
    assert a2 == pytest.approx(2 * 4.75e-3, rel=1e-12) and rms2 < 1e-12
    _, rms3, worst3 = mm.fit_pelgrom(w, l, [4.75e-3 / (x * y) for x, y in mm.SIZES])  # 1/area, not 1/sqrt
    assert worst3 > 1.0
    with pytest.raises(BelayError, match="sigma 0.0 is not positive"):
        mm.fit_pelgrom([1], [1], [0.0])


def test_vt_beta_of_a_square_law_are_exact():
    rng = np.random.default_rng(3)
    vt = 0.5 + 0.01 * rng.standard_normal(20)
    beta = 1e-4 * (1 + 0.02 * rng.standard_normal(20))
    vg = np.arange(0.2, 1.8 + 1e-9, 0.01)
    i_d = np.clip(vg[:, None] - vt, 0, None) ** 2 * beta / 2
    v, b = mm.fit_vt_beta(vg, i_d, (0.7, 0.9))
    assert np.allclose(v, vt, atol=1e-12, rtol=0) and np.allclose(b, beta, rtol=1e-10)
    assert mm.extrapolated_vt(vg, np.median(i_d, axis=1)) == pytest.approx(np.median(vt), abs=0.006)
    with pytest.raises(BelayError, match="window 1.000..1.006 V holds 1 "):
        mm.fit_vt_beta(vg, i_d, (1.0, 1.006))


def test_pair_sigmas_and_the_hand_formula():
    d = np.tile([2e-3, -2e-3], 50)  # pair differences +-2 mV, beta differences +-1 %
    vt = np.ravel(np.column_stack([0.5 + d / 2, 0.5 - d / 2]))
    beta = np.ravel(np.column_stack([1e-4 * (1 + d * 5 / 2), 1e-4 * (1 - d * 5 / 2)]))
    s_vt, s_b = mm.pair_sigmas(vt, beta)
    n = 100
    assert s_vt == pytest.approx(2e-3 * math.sqrt(n / (n - 1)), rel=1e-9)
    assert s_b == pytest.approx(1e-2 * math.sqrt(n / (n - 1)), rel=1e-6)
    assert mm.predict_mirror(10.0, 3e-3, 4e-2) == pytest.approx(5e-2)
    assert mm.mirror_sigma([10.1e-6, 9.9e-6], 10e-6) == pytest.approx(0.01 * math.sqrt(2), rel=1e-9)


def test_decks_are_packed_and_seeded_apart():
    assert [list(r) for r in mm.chunks(8, 100)] == [[k] for k in range(8)]
    assert [list(r) for r in mm.chunks(3, 40)] == [[0, 1, 2]]
    seeds = {mm.deck_seed(s, d, k) for s in (1, 2) for d in mm.DEVICES for k in range(8)}
    assert len(seeds) == 32


def _sweep_file(path, vt, beta, i_out, v_dio):
    """A wrdata-like sweep file as a deck writes it: |Vgs|, the square-law pair currents of
    devices with `vt` [V] and `beta` [A/V^2], the mirror outputs `i_out` [A] and the diode
    voltages `v_dio` [V] (constant over the sweep)."""
    vg = np.arange(mm.VG_START, mm.VG_STOP + mm.VG_STEP / 2, mm.VG_STEP)
    i_d = np.clip(vg[:, None] - np.asarray(vt), 0, None) ** 2 * np.asarray(beta) / 2
    rows = np.column_stack([vg, i_d, np.tile(i_out, (len(vg), 1)), np.tile(v_dio, (len(vg), 1))])
    names = ["v-sweep"] + [f"c{k}" for k in range(rows.shape[1] - 1)]
    np.savetxt(path, rows, header=" ".join(names), comments="")
    return path


def _hand_set(pairs, seed=5):
    """Vt, beta, mirror outputs and diode voltages of `pairs` pairs and mirrors, every column distinct."""
    rng = np.random.default_rng(seed)
    vt = 0.5 + 0.004 * rng.standard_normal(2 * pairs)
    beta = 2e-4 * (1 + 0.01 * rng.standard_normal(2 * pairs))
    i_out = mm.I_MIRROR * (1 + 0.02 * rng.standard_normal(pairs))
    v_dio = 0.7 + 0.005 * rng.standard_normal(pairs)
    return vt, beta, i_out, v_dio


def test_the_sweep_columns_are_read_as_pairs_mirror_outputs_and_diodes(tmp_path):
    """Columns of known, distinct values: each figure is the one of its own columns (a slice
    shifted by one column would mix a pair current into the mirrors or a mirror into the diodes)."""
    pairs = 12
    vt, beta, i_out, v_dio = _hand_set(pairs)
    data = _sweep_file(tmp_path / "nfet_W1_L1.txt", vt, beta, i_out, v_dio)
    r = mm.analyse("nfet", 1.0, 1.0, pairs, data, 9.5)
    assert r["sigma_mirror"] == pytest.approx(np.std(i_out / mm.I_MIRROR - 1, ddof=1), rel=1e-9)
    assert r["sigma_vgs"] == pytest.approx(np.std(v_dio[0::2] - v_dio[1::2], ddof=1), rel=1e-9)
    assert r["sigma_vt"] == pytest.approx(np.std(vt[0::2] - vt[1::2], ddof=1), rel=1e-6)
    db = (beta[0::2] - beta[1::2]) / ((beta[0::2] + beta[1::2]) / 2)
    assert r["sigma_beta"] == pytest.approx(np.std(db, ddof=1), rel=1e-6)
    assert r["vt"] == pytest.approx(np.median(vt), abs=1e-9) and r["gm_id"] == 9.5
    assert r["beta"] == pytest.approx(np.median(beta), rel=1e-9)
    # the fit window: VOV above the extrapolated Vt of the median device (near the median Vt here)
    assert r["window"][0] == pytest.approx(np.median(vt) + mm.VOV[0], abs=0.006)
    assert r["window"][1] - r["window"][0] == pytest.approx(mm.VOV[1] - mm.VOV[0], abs=1e-9)
    for wrong in (pairs + 1, pairs - 1):
        with pytest.raises(BelayError, match=f"{1 + 4 * pairs} columns, expected {1 + 4 * wrong}"):
            mm.analyse("nfet", 1.0, 1.0, wrong, data, 9.5)


def test_each_deck_runs_in_its_own_folder(tmp_path, monkeypatch):
    """Four decks (two sizes of 100 pairs a device), run two side by side by a stand-in for ngspice
    that writes the deck's sweep files where it is asked to run: every deck gets its own folder
    under the run folder, holding its circuit, and the figures come from that folder's files."""
    pairs, sizes = 100, ((1, 1), (2, 2))
    sets, folders = {}, []

    def fake_run(deck, run_dir, name):
        run_dir = Path(run_dir)
        folders.append(run_dir)
        assert (run_dir / f"{name}.cir").is_file()
        (run_dir / f"{name}.sp").write_text(deck)
        out = []
        for k, line in enumerate(l for l in deck.splitlines() if l.startswith("wrdata ")):
            tag = line.split()[1]
            sets[run_dir, tag] = _hand_set(pairs, seed=len(sets))
            _sweep_file(run_dir / tag, *sets[run_dir, tag])
            out += [f"RESULT gmid {k} {j} 1e-4 1e-5" for j in range(mm.N_GMID)]
        return "\n".join(out)

    monkeypatch.setattr(mm.ngspice, "run", fake_run)
    res = mm.measure(tmp_path / "run", pairs=pairs, sizes=sizes)
    assert len(folders) == 4 and len(set(folders)) == 4
    assert all(f.parent == tmp_path / "run" for f in folders)
    assert {f.name for f in folders} == {f"{d}_{k}" for d in mm.DEVICES for k in range(2)}
    for f in folders:
        assert sorted(p.suffix for p in f.iterdir()) == [".cir", ".sp", ".txt"], sorted(f.iterdir())
    for dev in mm.DEVICES:
        for k, s in enumerate(res[dev]["sizes"]):
            i_out = sets[mm.deck_dir(tmp_path / "run", dev, k), f"{mm._tag(dev, *sizes[k])}.txt"][2]
            assert s["sigma_mirror"] == pytest.approx(np.std(i_out / mm.I_MIRROR - 1, ddof=1), rel=1e-9)
            assert s["gm_id"] == pytest.approx(10.0)


# ---------------------------------------------------------------- a real run


@pytest.fixture(scope="module")
def short_run(tmp_path_factory):
    need_ngspice("the mismatch bench")
    d = tmp_path_factory.mktemp("mismatch")
    argv = ["--run-dir", str(d / "run"), "--out", str(d / "m.json"), "--pairs", str(SHORT["pairs"]),
            "--seed", str(SHORT["seed"]), "--sizes", ",".join(f"{w}/{l}" for w, l in SHORT["sizes"])]
    assert mm.main(argv) == 0
    return dict(json.loads((d / "m.json").read_text()), run_dir=str(d / "run"))


def _log_ratios(res, scale=1.0):
    """ln(measured / predicted sigma_mirror) per device and size; `scale` multiplies the prediction."""
    return {(dev, s["w"], s["l"]): math.log(s["sigma_mirror"] / (scale * mm.predict_mirror(
        s["gm_id"], s["sigma_vt"], s["sigma_beta"]))) for dev in mm.DEVICES for s in res[dev]["sizes"]}


def _hand_agrees(res, scale=1.0) -> bool:
    """The hand formula sigma(dI/I)^2 = (gm/Id sigma_vt)^2 + sigma_beta^2 against the mirrors:
    pooled (geometric mean) over the six (device, size) points within HAND_TOL, and each point
    within a factor 2. With 40 pairs a sigma carries ~11 % sampling error, a ratio of two ~16 %,
    the pooled ratio ~7 %. The formula takes Vt and beta mismatch as independent; in this kit the
    apparent beta mismatch follows from the Vt shift (one draw, delvto), so the pfet mirrors
    come out ~15 % above it at 100 pairs."""
    r = _log_ratios(res, scale)
    pooled = abs(np.mean(list(r.values()))) <= math.log(1 + HAND_TOL)
    return pooled and all(abs(v) < math.log(2) for v in r.values())


def test_short_run_decks_each_have_their_own_folder(short_run):
    """The short run's two decks (one a device) ran side by side, each in its own folder."""
    run = Path(short_run["run_dir"])
    for dev in mm.DEVICES:
        own = mm.deck_dir(run, dev, 0)
        assert (own / f"{dev}_0.sp").is_file() and (own / f"{dev}_0.log").is_file()
        assert {p.name for p in own.glob("*.txt")} == {f"{mm._tag(dev, w, l)}.txt" for w, l in SHORT["sizes"]}
    assert not list(run.glob("*.sp"))


def test_short_run_shape(short_run):
    r = short_run
    assert (r["corner"], r["temp"], r["seed"], r["pairs"]) == ("tt_mm", 27, 1, 40)
    for dev in mm.DEVICES:
        assert [(s["w"], s["l"]) for s in r[dev]["sizes"]] == list(SHORT["sizes"])
        for s in r[dev]["sizes"]:
            assert s["id"] == mm.I_MIRROR
            assert 2 < s["gm_id"] < 12, (dev, s)  # strong-ish inversion at 10 uA, below 1/(n Ut)
            assert s["sigma_vt"] > 0 and s["sigma_mirror"] > 0


def test_short_run_mirror_matches_the_hand_formula(short_run):
    r = _log_ratios(short_run)
    assert _hand_agrees(short_run), {k: round(math.exp(v), 2) for k, v in r.items()}
    assert not _hand_agrees(short_run, 2.0) and not _hand_agrees(short_run, 0.5)


def test_short_run_follows_pelgrom(short_run):
    for dev in mm.DEVICES:
        s = {(x["w"], x["l"]): x["sigma_vt"] for x in short_run[dev]["sizes"]}
        ratio = s[4, 4] / s[2, 2]  # 4x the area: half the sigma
        assert ratio == pytest.approx(0.5, rel=0.35), (dev, ratio)
        assert short_run[dev]["a_vt_rms"] < 0.35, (dev, short_run[dev]["a_vt_rms"])


def test_short_run_nfet_1x1_near_the_toolchain_figure(short_run):
    """toolchain.md: sigma(dVgs) of nfet 1/1 diode pairs at 1 uA, tt_mm, 6.7 mV. The kit's mismatch
    is a pure Vt shift (delvto), so the 10 uA diode pairs and the pair Vt should be near it."""
    s = next(x for x in short_run["nfet"]["sizes"] if (x["w"], x["l"]) == (1, 1))
    assert s["sigma_vgs"] == pytest.approx(6.7e-3, rel=0.35)
    assert s["sigma_vt"] == pytest.approx(6.7e-3, rel=0.35)


def test_short_run_holds_the_designs_kit_figures(short_run):
    """spec/design.yaml's A_vt (from the full 100-pair run, `python -m belay.sim.mismatch`) against
    this 40-pair run: within 25 % (sampling ~11 %), and not if doubled or halved. The sizing's
    Pelgrom areas rest on them."""
    from belay import design
    kit = design.load()["kit"]
    for dev in mm.DEVICES:
        got, want = short_run[dev]["a_vt"], kit[f"a_vt_{dev}"]
        assert got == pytest.approx(want, rel=0.25), (dev, got, want)
        assert got != pytest.approx(2 * want, rel=0.25) and got != pytest.approx(want / 2, rel=0.25)
