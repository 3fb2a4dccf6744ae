"""The model's commands and reports: the CI gate on the chosen set at its edge, its case, bench
and threshold read from spec/design.yaml and spec/spec.yaml, the draws it counts, and a set it
must fail; bad input refused with the value named and nothing written, the study's summary and
P(all scrolls) against the exact criterion (a second route), and docs/model.md equal to what its
committed results give."""
import json
from pathlib import Path

import numpy as np
import pytest
import yaml

from belay import design as dsg
from belay.model import __main__ as cli
from belay.model import doc, scrolls, study
from belay.model.system import Batch, Coefficients, Speed, equilibria, initial_conditions, simulate

ROOT = Path(__file__).parents[1]


@pytest.mark.parametrize("shown, ok", [(95, True), (94, False), (100, True), (0, False)])
def test_short_gate_edges(shown, ok):
    assert cli.SHORT_DRAWS == 100 and cli.SHORT_MIN == 95  # the model's CI gate: 95 of 100 draws
    assert cli.short_gate(shown) is ok


def _yaml(name: str) -> dict:
    return yaml.safe_load((ROOT / "spec" / name).read_text())


def _b1b() -> dict:
    return next(r for r in _yaml("spec.yaml")["rows"] if r["id"] == "B1b")


def _short_threshold(draws: int) -> int:
    """The least count of `draws` that meets row B1b's share (38 of 40), from spec/spec.yaml."""
    r = _b1b()
    return -(-draws * r["min"] // r["of"])


def _short_bench() -> float:
    """Row B1b's bench (spec/spec.yaml, s) in tau of spec/design.yaml."""
    return _b1b()["bench"] / _yaml("design.yaml")["tau_s"]


def _short(monkeypatch, capsys, late=0, fewer=0, unbounded=0, shown=None, at_end=0, argv=()):
    """`python -m belay.model short` (cli.main) with the simulation replaced by hand-made draws: of
    the case's draws, `late` show all seven scrolls only after the bench (1.5 x row B1b's), `fewer`
    stay bounded but show five, `unbounded` leave, and the rest (or `shown`) show all seven at half
    the bench, `at_end` of them at the very end of the run. Returns the exit code, the printed line and the
    (Case, t_end) the command ran."""
    ran = []
    tb = _short_bench()

    def fake_run(case, t_end, **kw):
        ran.append((case, t_end))
        n = case.draws
        k = n - late - fewer - unbounded if shown is None else shown
        t_all = np.array([0.5 * tb] * (k - at_end) + [t_end] * at_end + [1.5 * tb] * late + [np.inf] * (n - k - late))
        counts = np.array([7] * (k + late) + [5] * (n - k - late))
        bounded = np.array([True] * (n - unbounded) + [False] * unbounded)
        return study.Outcome(case, t_end, counts, t_all, bounded, counts_other=counts, t_all_other=t_all)

    monkeypatch.setattr(cli.study, "run", fake_run)
    rc = cli.main(["short", *argv])
    return rc, capsys.readouterr().out, ran


def test_the_short_gate_runs_the_designs_case_over_the_specifications_bench(monkeypatch, capsys):
    """The case the CI gate simulates: code 7's set, the error budget, the servo and the lags as
    spec/design.yaml holds them, over row B1b's bench (spec/spec.yaml) in the design's tau."""
    rc, out, ran = _short(monkeypatch, capsys)
    d = _yaml("design.yaml")
    [(case, t_end)] = ran
    assert t_end == pytest.approx(_short_bench(), rel=1e-9)
    assert case.n == 7 and case.coef.as_dict() == d["codes"][7]
    assert case.sigma == d["errors"] and case.sigma  # the whole budget, not nominal draws
    sv = d["servo"]
    assert (case.servo.T, case.servo.k, case.servo.limit) == (sv["T_tau"], sv["k"], sv["x4_limit"])
    assert (case.speed.tp, case.speed.te) == (d["speed"]["pwl_lag_tau"], d["speed"]["integrator_pole_tau"])
    assert case.counter == "exact" and case.draws == cli.SHORT_DRAWS
    assert rc == 0 and out.startswith(f"MODEL-SHORT PASS: {cli.SHORT_DRAWS} of {cli.SHORT_DRAWS} draws")


def test_the_short_gates_default_threshold_is_row_b1bs_share(monkeypatch, capsys):
    """With the command's own defaults: the least count meeting row B1b's share passes, one fewer fails."""
    need = _short_threshold(cli.SHORT_DRAWS)
    assert 0 < need <= cli.SHORT_DRAWS
    rc, out, _ = _short(monkeypatch, capsys, shown=need)
    assert rc == 0 and f"PASS: {need} of {cli.SHORT_DRAWS}" in out and f"need >= {need}" in out
    rc, out, _ = _short(monkeypatch, capsys, shown=need - 1)
    assert rc == 1 and out.startswith(f"MODEL-SHORT FAIL: {need - 1} of {cli.SHORT_DRAWS}")
    rc, out, _ = _short(monkeypatch, capsys, shown=need, at_end=1)  # the bench's last instant is within it
    assert rc == 0 and f"PASS: {need} of {cli.SHORT_DRAWS}" in out


@pytest.mark.parametrize("kind", ["late", "fewer", "unbounded"])
def test_the_short_gate_counts_only_draws_showing_seven_scrolls_within_the_bench(monkeypatch, capsys, kind):
    """Draws that show all seven only after the bench, stay bounded with five, or leave: none
    counts, so with the rest one short of the threshold the gate fails."""
    miss = cli.SHORT_DRAWS - _short_threshold(cli.SHORT_DRAWS) + 1
    rc, out, _ = _short(monkeypatch, capsys, **{kind: miss})
    assert rc == 1 and out.startswith(f"MODEL-SHORT FAIL: {cli.SHORT_DRAWS - miss} of {cli.SHORT_DRAWS}")


def test_the_short_gate_fails_the_as_built_errors(tmp_path, capsys):
    """The design with its budget replaced by the as-built errors (belay.sizing.as_built: the worst
    cell's for every cell) fails the gate: 20 fixed-seed draws of the real model (the command's
    path, fewer draws), threshold row B1b's share of them."""
    from belay.sizing import as_built
    worst = as_built(dsg.load())["worst"]
    path = _design(tmp_path, errors={k: worst[k] for k in dsg.BUDGET_KEYS})
    need = _short_threshold(20)
    rc = cli.main(["--design", str(path), "short", "--draws", "20", "--min", str(need)])
    out = capsys.readouterr().out
    assert rc == 1 and out.startswith("MODEL-SHORT FAIL: "), out
    shown = int(out.split()[2])
    assert shown < need and "unbounded 0" in out, out


@pytest.mark.filterwarnings("ignore:invalid value encountered:RuntimeWarning")  # t50..t99: quantiles between two inf
def test_a_diverging_draw_is_unbounded_and_never_counts():
    """Code 7 with an integrator pole of one tau (Speed te = 1): every draw leaves within 120 tau
    (the simulation holds it near system.DIVERGED): none is bounded, none shows its scrolls."""
    d = dsg.load()
    o = study.run(study.Case("diverging", 7, dsg.coefficients(d, 7), draws=4, seed=3, speed=Speed(0.0, 1.0),
                             counter="exact"), 120.0)
    assert not o.bounded.any() and np.all(o.x1_peak > study.BOUND)
    s = o.summary(120.0)
    assert s["unbounded"] == 4 and s["wrong_count"] == 0 and s["p_all_end"] == 0.0


@pytest.mark.filterwarnings("ignore:invalid value encountered:RuntimeWarning")  # t90, t99: quantiles between two inf
def test_wrong_count_is_the_bounded_draws_with_another_count():
    case = study.Case("x", 7, Coefficients(), draws=5)
    o = study.Outcome(case, 100.0, np.array([7, 5, 7, 7, 6]), np.array([10.0, np.inf, 20.0, 30.0, np.inf]),
                      np.array([True, True, True, True, False]))
    s = o.summary(100.0)
    assert s["wrong_count"] == 1 and s["unbounded"] == 1 and s["p_all_end"] == pytest.approx(0.6)


def _design(tmp_path, **change):
    """The design file with changes: a key "codes.3.b" reaches into the mappings; None drops the key."""
    d = yaml.safe_load(dsg.DESIGN.read_text())
    for key, v in change.items():
        *path, last = key.split(".")
        node = d
        for k in path:
            node = node[int(k) if k.isdigit() else k]
        last = int(last) if last.isdigit() else last
        if v is None:
            node.pop(last)
        else:
            node[last] = v
    p = tmp_path / "design.yaml"
    p.write_text(yaml.safe_dump(d))
    return p


BAD_DESIGNS = [({"codes.3.b": 0.0}, "codes.3.b=0.0"), ({"codes.7.s": -1.0}, "codes.7.s=-1.0"),
               ({"codes.5": None}, "codes lacks the code n=5"), ({"codes.8": {"a": 1}}, "n=8 outside 2..7"),
               ({"tau_s": -5e-8}, "tau_s=-5e-08"), ({"t_bench_s": 4e-8}, "t_bench_s=4e-08 s is not longer than"),
               ({"servo.T_tau": 0.0}, "servo.T_tau=0.0"), ({"servo.k": -0.7}, "servo.k=-0.7"),
               ({"servo.x4_limit": 0}, "servo.x4_limit=0"), ({"servo": None}, "mapping 'servo'"),
               ({"speed.pwl_lag_tau": -0.1}, "speed.pwl_lag_tau=-0.1"),
               ({"speed.integrator_pole_tau": -1e-3}, "speed.integrator_pole_tau=-0.001"),
               ({"errors.slope": -0.01}, "errors.slope=-0.01"), ({"errors.leak": None}, "errors lacks 'leak'"),
               ({"errors.gain_a": 0.01}, "unknown key 'gain_a'")]


@pytest.mark.parametrize("change, word", BAD_DESIGNS)
@pytest.mark.parametrize("cmd", ["lle", "codes", "study", "short"])
def test_cli_refuses_a_bad_design_and_writes_nothing(tmp_path, capsys, change, word, cmd):
    out = tmp_path / "out.json"
    argv = ["--design", str(_design(tmp_path, **change)), cmd] + (["--out", str(out)] if cmd != "short" else [])
    assert cli.main(argv) == 2
    assert word in capsys.readouterr().err
    assert not out.exists()


def test_cli_refuses_a_missing_design(tmp_path, capsys):
    assert cli.main(["--design", str(tmp_path / "none.yaml"), "short"]) == 2
    assert "none.yaml is missing" in capsys.readouterr().err


def test_cli_refuses_bad_counts(tmp_path, capsys):
    out = tmp_path / "s.json"
    assert cli.main(["study", "--draws", "0", "--out", str(out)]) == 2
    assert "--draws=0" in capsys.readouterr().err and not out.exists()


def test_outcome_reads_min_and_bench_the_right_way():
    """P(all within T) grows with T; a bench past the simulated length is refused, not guessed."""
    case = study.Case("x", 3, Coefficients(), draws=4)
    o = study.Outcome(case, 100.0, np.array([3, 3, 2, 3]), np.array([10.0, 50.0, np.inf, 90.0]), np.ones(4, bool))
    assert o.curve([0, 10, 60, 100]) == [0.0, 0.25, 0.5, 0.75]
    assert o.quantile(0.5) == pytest.approx(70.0)
    with pytest.raises(Exception, match="past"):
        o.p_all(200.0)


def test_study_probability_against_the_exact_criterion():
    """P(all 4 scrolls within 600 tau) over 40 starts from the waveform counter (what the study
    reports) and from the exact criterion on the states: within 0.1."""
    coef = Coefficients(0.7, 0.7, 0.7, 0.7, 11.0)
    sys_ = Batch.build(4, coef, 40)
    t, xs, _ = simulate(sys_, initial_conditions(np.random.default_rng(21), 40), 600.0, states=(0, 1))
    got = np.mean([scrolls.count(t, x[:, 0]).count == 4 for x in xs])
    ref = np.mean([scrolls.count_exact(t, x[:, 0], x[:, 1], equilibria(4)).count == 4 for x in xs])
    assert 0.2 < ref < 1.0  # a case that discriminates
    assert abs(got - ref) <= 0.1, (got, ref)


def test_model_doc_is_generated_from_its_committed_results():
    res = json.loads((ROOT / "tests" / "cases" / "model_results.json").read_text())
    text = doc.render(res["lle"], res["study"], res["codes"], dsg.load())
    assert (ROOT / "docs" / "model.md").read_text() == text, "docs/model.md is stale: run python -m belay.model doc"


def test_design_figures_are_the_studys():
    """spec/design.yaml quotes the study's figures that justify the choice: they are the committed
    results' own numbers; the study ran the design the file holds; its codes are the per-code pick."""
    d = dsg.load()
    res = json.loads((ROOT / "tests" / "cases" / "model_results.json").read_text())
    st = res["study"]
    by = {c["name"]: c for c in st["cases"]}
    f = d["study"]
    for key, name in STUDY_KEYS.items():
        assert f[key] == pytest.approx(by[name]["p_all_bench"]), key
    assert f["p_all_nominal_worst_code"] == pytest.approx(min(by[f"code n={n} nominal servo"]["p_all_bench"]
                                                              for n in range(2, 8)))
    assert f["p_all_budget_worst_code"] == pytest.approx(min(by[f"code n={n} budget servo"]["p_all_bench"]
                                                             for n in range(2, 8)))
    assert f["draws"] == st["cases"][0]["draws"] >= 400
    assert st["t_bench"] == pytest.approx(dsg.t_bench(d)) == pytest.approx(dsg.t_sow(d)) == 2000.0
    for k in ("lle", "study", "codes"):  # each part names its run
        assert {"command", "commit", "date", "seeds"} <= set(res[k]["run"]), k
    for k in ("tau_s", "t_bench_s", "servo", "errors", "speed"):
        assert st["design"][k] == d[k], k
    assert {int(n): v for n, v in st["design"]["codes"].items()} == d["codes"]
    picked = {int(n): {k: v for k, v in c.items() if k != "name"} for n, c in res["codes"]["chosen"].items()}
    assert picked == d["codes"]


STUDY_KEYS = {"p7_budget_servo": "code n=7 budget servo", "p7_budget_no_servo": "code n=7 budget no servo",
              "p7_as_built_servo": "code n=7 as built servo", "p7_as_built_no_servo": "code n=7 as built no servo",
              "p7_nominal_servo": "code n=7 nominal servo"}


@pytest.mark.parametrize("rows, pick", [
    ([("M1", 0.99, 0.99), ("sow", 0.98, 0.98), ("fast", 0.995, 0.995)], "M1"),   # 0.005 apart: a tie, the earliest
    ([("M1", 0.90, 0.90), ("sow", 0.98, 0.98), ("fast", 0.60, 0.60)], "sow"),    # 0.08 apart: past the noise
    ([("M1", 0.98, 0.98), ("sow", 0.90, 0.90)], "M1"),                            # the other order
    ([("M1", 0.50, 0.99), ("sow", 0.95, 0.10)], "sow"),                           # exact counts, not the waveform's
    ([("M1", 0.95, 0.10), ("sow", 0.50, 0.99)], "M1"),                            # in both orders
])
def test_per_code_pick_rule(rows, pick):
    assert cli.pick_set(rows, 400) == pick


@pytest.mark.parametrize("draws, need, ok", [(20, 0, False), (20, 21, False), (20, 1, True), (20, 20, True)])
def test_a_short_threshold_outside_one_to_the_draws_is_refused(monkeypatch, capsys, draws, need, ok):
    """--min 0 would pass anything and --min above --draws fail anything: both exit 2 naming --min
    before any draw runs; 1 and --draws themselves are accepted (the run replaced by a stub)."""
    monkeypatch.setattr(cli, "cmd_short", lambda a: 0)
    rc = cli.main(["short", "--draws", str(draws), "--min", str(need)])
    err = capsys.readouterr().err
    assert (rc == 0) if ok else (rc == 2 and f"--min={need}" in err), err
