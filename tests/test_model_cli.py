"""The model's commands and reports: the CI gate on the chosen set at its edge, bad input refused
with the value named and nothing written, the study's P(all scrolls) against the exact criterion
(a second route), and docs/model.md equal to what its committed results give."""
import json
from pathlib import Path

import numpy as np
import pytest
import yaml

from belay import design as dsg
from belay.model import __main__ as cli
from belay.model import doc, scrolls, study
from belay.model.system import Batch, Coefficients, equilibria, initial_conditions, simulate

ROOT = Path(__file__).parents[1]


@pytest.mark.parametrize("shown, ok", [(95, True), (94, False), (100, True), (0, False)])
def test_short_gate_edges(shown, ok):
    assert cli.SHORT_DRAWS == 100 and cli.SHORT_MIN == 95  # the model's CI gate: 95 of 100 draws
    assert cli.short_gate(shown) is ok


def _design(tmp_path, **change):
    d = yaml.safe_load(dsg.DESIGN.read_text())
    d.update(change)
    p = tmp_path / "design.yaml"
    p.write_text(yaml.safe_dump(d))
    return p


@pytest.mark.parametrize("change, word", [({"b": 0.0}, "b=0.0"), ({"s": -1.0}, "s=-1.0"), ({"tau_s": -5e-8}, "tau_s=-5e-08"),
                                          ({"t_study_s": 1e-8}, "t_study_s=1e-08")])
@pytest.mark.parametrize("cmd", ["lle", "study", "short"])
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
    text = doc.render(res["lle"], res["study"], res["search"], dsg.load())
    assert (ROOT / "docs" / "model.md").read_text() == text, "docs/model.md is stale: run python -m belay.model doc"


def test_design_figures_are_the_studys():
    """spec/design.yaml quotes the study's figures that justify the choice: they are the committed
    results' own numbers, and meet the Milestone-1 targets."""
    d = dsg.load()
    res = json.loads((ROOT / "tests" / "cases" / "model_results.json").read_text())
    by = {c["name"]: c for c in res["study"]["cases"]}
    f = d["study"]
    assert f["p7_design_errors"] == pytest.approx(by["design joint x1"]["p_all_bench"])
    assert f["p7_design_errors_sow_bench"] == pytest.approx(by["design joint x1"]["p_all_sow"])
    assert f["p_all_nominal_worst_code"] == pytest.approx(min(by[f"design nominal n={n}"]["p_all_bench"] for n in range(2, 8)))
    assert res["study"]["t_study"] == pytest.approx(dsg.t_study(d))
    assert res["study"]["t_sow"] == pytest.approx(dsg.t_sow(d)) == 2000.0  # the specification's 100 us at 50 ns
    for k in ("lle", "study", "search"):  # each part names its run
        assert {"command", "commit", "date", "seeds"} <= set(res[k]["run"]), k
    assert {k: res["study"]["design"][k] for k in dsg.KEYS} == {k: d[k] for k in dsg.KEYS}


def _cand(x1, x2, worst=1.0, lle=0.12, ok=True):
    return {"coef": {"x1": x1, "x2": x2, "lle": lle}, "ok_all_codes": ok, "worst_p_ref": worst,
            "p7_joint_x1": x1, "p7_joint_x2": x2, "lle": {n: (lle, 0.0) for n in range(2, 8)}}


def test_search_pick_rule_edges():
    """P7 with the design's errors at 0.99 passes and just below fails; a set failing a code is out;
    sets within two binomial sigmas of the best P7 at twice the errors tie and the larger smallest
    exponent wins; a set past that noise loses whatever its exponent."""
    assert cli.choose([_cand(0.99, 0.95)])["coef"]["x1"] == 0.99
    assert cli.choose([_cand(0.9899, 0.95)]) is None
    assert cli.choose([_cand(0.999, 0.999, ok=False)]) is None
    tie = cli.choose([_cand(0.998, 0.990, lle=0.11), _cand(0.998, 0.983, lle=0.13)])
    assert tie["coef"]["lle"] == 0.13  # 0.007 apart at 400 draws: inside 2 sigma (about 0.017)
    far = cli.choose([_cand(0.998, 0.990, lle=0.11), _cand(0.998, 0.960, lle=0.13)])
    assert far["coef"]["lle"] == 0.11  # 0.03 apart: past the noise
