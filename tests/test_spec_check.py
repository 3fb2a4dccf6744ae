"""The spec checker: misses fail, listed rows stay quiet, a listed row that passes fails, stretch
gates nothing; results must cover their mode's corners and Monte Carlo seeds, with samples that
vary; the checker's and the flow's exit codes follow the verdict."""
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest
import yaml
from spec_cases import as_listed, good_results, judge, status

from belay.sim import corners as cn
from belay.spec import check as spec

ROOT = Path(__file__).resolve().parents[1]
LISTED = [u["id"] for u in spec.unmet_rows()]


def test_good_results_pass_with_the_committed_lists():
    pwl = as_listed(good_results("belay_pwl", views=("pre",)), "belay_pwl")  # the PWL has no layout yet
    rr = spec.check({"lossy_integrator": good_results(), "belay_pwl": pwl})
    assert spec.passed(rr), spec.report(rr)
    assert status(rr, "B2") == "unmet" and status(rr, "PW1") == "pass"
    assert status(rr, "LI1") == "pass" and status(rr, "B4") == "unmet" and status(rr, "S1") == "not measured"
    assert status(rr, "COV:lossy_integrator") == "pass"


def test_listed_row_that_passes_fails(tmp_path):
    rr = judge({"lossy_integrator": good_results()}, tmp_path, unmet=["LI1"] + LISTED)
    assert status(rr, "LI1") == "FAIL" and not spec.passed(rr)


def test_unmeasured_binding_row_not_listed_fails(tmp_path):
    rr = judge({"lossy_integrator": good_results()}, tmp_path)
    assert status(rr, "B1a") == "FAIL" and status(rr, "S2") == "not measured"


def test_unmet_list_naming_unknown_row_fails(tmp_path):
    assert not spec.passed(judge({"lossy_integrator": good_results()}, tmp_path, unmet=["ZZ9"] + LISTED))


def test_missing_spec_file_is_named(tmp_path):
    with pytest.raises(Exception, match="nothere.yaml"):
        spec.check({"lossy_integrator": good_results()}, spec=tmp_path / "nothere.yaml")


def test_stretch_rows_gate_nothing(tmp_path):
    res = good_results("oscillator", views=("post",))
    res["counts"]["layout"]["area_mm2"] = 9.0  # far past S1's 0.25 mm2
    rr = judge({"oscillator": res}, tmp_path, unmet=LISTED)
    assert status(rr, "S1") == "stretch"


# ---- coverage of the mode's run conditions: each gate just past and just inside

def _cov(res, tmp_path):
    rr = judge({"lossy_integrator": res}, tmp_path, unmet=LISTED)
    r = next(x for x in rr if x.row["id"] == "COV:lossy_integrator")
    return r.status, r.note


def test_coverage_complete_passes(tmp_path):
    assert _cov(good_results(), tmp_path) == ("pass", "")


@pytest.mark.parametrize("view", ["pre", "post"])
def test_a_corner_not_run_fails(tmp_path, view):
    res = good_results()
    del res["corners"][view][cn.SHORT[1].name]
    st, note = _cov(res, tmp_path)
    assert st == "FAIL" and cn.SHORT[1].name in note and view in note


def test_all_typical_corners_fail(tmp_path):
    res = good_results()
    for v in res["views"]:
        res["corners"][v] = {cn.Corner("tt", c.temp, c.vdd).name: f for c, f in
                             zip(cn.SHORT, res["corners"][v].values())}
    st, note = _cov(res, tmp_path)
    assert st == "FAIL" and "ss_100C_1.62V" in note


@pytest.mark.parametrize("view", ["pre", "post"])
def test_one_seed_short_fails_and_the_count_passes(tmp_path, view):
    res = good_results()
    n = cn.conditions()["modes"]["short"][1]
    assert len(res["mc"][view]) == n == 40
    assert _cov(res, tmp_path)[0] == "pass"
    res["mc"][view].pop()
    st, note = _cov(res, tmp_path)
    assert st == "FAIL" and f"39 Monte Carlo samples, mode 'short' needs 40" in note


def test_a_block_runs_its_own_seed_counts(tmp_path):
    """The PWL series alone runs 20 seeds in CI and 200 by make mc (its issue); every other block the
    brief's 40 and 500. One seed short of the block's own count fails its coverage."""
    assert [cn.run_conditions(m, "belay_pwl")[1] for m in ("short", "mc")] == [20, 200]
    assert [cn.run_conditions(m, "lossy_integrator")[1] for m in ("short", "mc")] == [40, 500]
    res = as_listed(good_results("belay_pwl", views=("pre",)), "belay_pwl")
    cov = lambda r: next(x for x in judge({"belay_pwl": r}, tmp_path, unmet=LISTED) if x.row["id"] == "COV:belay_pwl")
    assert len(res["mc"]["pre"]) == 20 and cov(res).status == "pass"
    res["mc"]["pre"].pop()
    c = cov(res)
    assert c.status == "FAIL" and "19 Monte Carlo samples, mode 'short' needs 20" in c.note


@pytest.mark.parametrize("count", [-1, "20", None, True])
def test_a_bad_block_seed_count_is_named(tmp_path, count):
    sp = yaml.safe_load(spec.SPEC.read_text())
    sp["conditions"]["mc"]["blocks"]["belay_pwl"]["ci"] = count
    f = tmp_path / "spec.yaml"
    f.write_text(yaml.safe_dump(sp))
    with pytest.raises(Exception, match=f"conditions.mc.blocks.belay_pwl.ci={count!r}"):
        cn.conditions(f)


def test_zero_seeds_fail(tmp_path):
    res = good_results()
    res["mc"] = {"pre": [], "post": []}
    assert _cov(res, tmp_path)[0] == "FAIL"


def test_mc_at_a_corner_without_mismatch_fails(tmp_path):
    res = good_results()
    res["mc_corner"] = "tt_27C_1.62V"
    st, note = _cov(res, tmp_path)
    assert st == "FAIL" and "mismatch corner" in note


def test_identical_samples_fail(tmp_path):
    res = good_results()
    first = {k: v for k, v in res["mc"]["post"][0].items() if k != "seed"}
    res["mc"]["post"][5].update(first)  # one pair of samples identical: just past
    st, note = _cov(res, tmp_path)
    assert st == "FAIL" and "identical" in note
    res = good_results()
    for s in res["mc"]["pre"]:
        s.update(first)  # every sample identical: mismatch not applied
    assert _cov(res, tmp_path)[0] == "FAIL"


def test_repeated_seed_fails(tmp_path):
    res = good_results()
    res["mc"]["pre"][3]["seed"] = res["mc"]["pre"][2]["seed"]
    st, note = _cov(res, tmp_path)
    assert st == "FAIL" and "seeds repeat" in note


def test_unknown_mode_and_missing_view_fail(tmp_path):
    res = good_results()
    res["mode"] = "quick"
    assert _cov(res, tmp_path)[0] == "FAIL"
    res = good_results()
    res["views"] = []
    assert _cov(res, tmp_path)[0] == "FAIL"


def test_post_view_dropped_leaves_post_rows_unmeasured(tmp_path):
    res = good_results(views=("pre",))
    rr = judge({"lossy_integrator": res}, tmp_path, unmet=LISTED)
    li2 = next(r for r in rr if r.row["id"] == "LI2")
    assert li2.status == "FAIL" and "view post" in li2.note  # pre values alone do not pass a pre+post row ...
    assert status(judge({"lossy_integrator": res}, tmp_path, unmet=LISTED + ["LI2"]), "LI2") == "unmet"
    assert _cov(res, tmp_path)[0] == "pass"
    res["corners"]["post"] = {}  # ... but a view listed and not run fails coverage
    res["views"] = ["pre", "post"]
    assert _cov(res, tmp_path)[0] == "FAIL"


# ---- exit codes of the checker and the flow follow the verdict

def _write(tmp_path, res, name="lossy_integrator"):
    d = tmp_path / name
    d.mkdir(parents=True, exist_ok=True)
    (d / "results.json").write_text(json.dumps(res))
    return d / "results.json"


def _env():
    return dict(os.environ, PYTHONPATH=str(ROOT), PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))


@pytest.mark.parametrize("ratio, code", [(0.72, 0), (0.80, 1)])
def test_spec_check_exit_code(tmp_path, ratio, code):
    res = good_results()
    res["corners"]["post"][cn.TYPICAL.name]["ratio"] = ratio
    p = subprocess.run([sys.executable, "-m", "belay.spec.check", str(_write(tmp_path, res))],
                       capture_output=True, text=True, env=_env())
    assert p.returncode == code, (f"python -m belay.spec.check exited {p.returncode} on results whose verdict is "
                                  f"{'PASS' if code == 0 else 'FAIL'} (must exit {code}); stderr: {p.stderr[-500:]}")
    assert ("SPEC CHECK: FAIL" in p.stdout) == bool(code)
    report = json.loads((tmp_path / "spec_report.json").read_text())
    li1 = next(r for r in report["rows"] if r["id"] == "LI1")
    assert report["passed"] == (code == 0) and li1["status"] == ("pass" if code == 0 else "FAIL")
    assert li1["min"] == 0.63 and li1["max"] == 0.77 and [u["id"] for u in report["unmet"]] == LISTED


@pytest.mark.parametrize("ratio, code", [(0.72, 0), (0.80, 1)])
def test_flow_check_exit_code(tmp_path, ratio, code):
    res = good_results()
    res["mc"]["pre"][11]["ratio"] = ratio
    _write(tmp_path, res)
    _write(tmp_path, as_listed(good_results("belay_pwl", views=("pre",)), "belay_pwl"), "belay_pwl")  # every declared block
    p = subprocess.run([sys.executable, "-m", "belay.flow", "check", "--out", str(tmp_path)],
                       capture_output=True, text=True, env=_env())
    assert p.returncode == code, (f"python -m belay.flow check exited {p.returncode} on results whose verdict is "
                                  f"{'PASS' if code == 0 else 'FAIL'} (must exit {code}); stderr: {p.stderr[-500:]}")
    assert f"flow check: {'PASS' if code == 0 else 'FAIL'}" in p.stdout


def test_flow_check_without_results_names_the_file(tmp_path):
    p = subprocess.run([sys.executable, "-m", "belay.flow", "check", "--out", str(tmp_path)],
                       capture_output=True, text=True, env=_env())
    assert p.returncode == 2 and "results.json" in p.stderr


def test_flow_unknown_block_is_named(tmp_path):
    p = subprocess.run([sys.executable, "-m", "belay.flow", "check", "--block", "nosuch", "--out", str(tmp_path)],
                       capture_output=True, text=True, env=_env())
    assert p.returncode == 2 and "'nosuch'" in p.stderr


def test_spec_report_rows(tmp_path):
    rr = judge({"lossy_integrator": good_results()}, tmp_path, unmet=LISTED)
    rep = spec.report_json(rr, tmp_path / "unmet.yaml")
    ids = [r["id"] for r in rep["rows"]]
    assert set(ids) >= {r["id"] for r in yaml.safe_load(spec.SPEC.read_text())["rows"]}
    li2 = next(r for r in rep["rows"] if r["id"] == "LI2")
    assert li2["where"].endswith(cn.TYPICAL.name) and li2["margin"] == pytest.approx((0.2 - 0.125) / 0.2, rel=1e-6)  # mid value 125 ns, nearer the max
