"""The spec checker: misses fail, listed rows stay quiet, a listed row that passes fails, stretch
gates nothing; results must cover their mode's corners and Monte Carlo seeds, with samples that
vary; the checker's and the flow's exit codes follow the verdict."""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest
import yaml
from spec_cases import as_listed, good_primitive_results, good_results, judge, status

from belay import flow
from belay.errors import BelayError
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


def test_unmet_list_naming_unknown_entry_is_bad_input(tmp_path):
    with pytest.raises(BelayError, match="'ZZ9' names nothing that exists"):
        judge({"lossy_integrator": good_results()}, tmp_path, unmet=["ZZ9"] + LISTED)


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
    assert st == "FAIL" and "39 Monte Carlo samples, mode 'short' runs 40" in note
    res["mc"][view] += [dict(res["mc"][view][0], seed=s) for s in (41, 42)]  # one seed too many
    for k, x in enumerate(res["mc"][view][-2:]):
        x["ratio"] = 0.7 + 1e-6 * k
    st, note = _cov(res, tmp_path)
    assert st == "FAIL" and "41 Monte Carlo samples, mode 'short' runs 40" in note


def test_the_pwl_series_runs_the_statement_of_works_counts(tmp_path):
    """The PWL series runs 40 seeds in CI like every block: 40 cover it, 39 do not."""
    res = as_listed(good_results("belay_pwl", views=("pre",)), "belay_pwl")
    cov = lambda r: next(x for x in judge({"belay_pwl": r}, tmp_path, unmet=LISTED) if x.row["id"] == "COV:belay_pwl")
    assert len(res["mc"]["pre"]) == 40 and cov(res).status == "pass"
    res["mc"]["pre"].pop()
    c = cov(res)
    assert c.status == "FAIL" and "39 Monte Carlo samples, mode 'short' runs 40" in c.note


@pytest.mark.parametrize("count", [-1, "40", None, True])
def test_a_bad_seed_count_is_named(tmp_path, count):
    sp = yaml.safe_load(spec.SPEC.read_text())
    sp["conditions"]["mc"]["ci"] = count
    f = tmp_path / "spec.yaml"
    f.write_text(yaml.safe_dump(sp))
    with pytest.raises(BelayError, match=re.escape(f"conditions.mc.ci={count!r}")):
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
    _write(tmp_path, good_primitive_results(), "primitives")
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


# ---- B1b: a share of the samples run, at least 38 of every 40

def _b1b(tmp_path, shown, n):
    """Row B1b judged on `n` extracted Monte Carlo samples of which `shown` show seven scrolls."""
    res = good_results("oscillator", views=("post",))
    base = res["mc"]["post"][0]
    res["mc"]["post"] = [dict(base, seed=s, seven_scrolls=1 if s <= shown else 0) for s in range(1, n + 1)]
    return next(r for r in judge({"oscillator": res}, tmp_path, unmet=LISTED) if r.row["id"] == "B1b")


@pytest.mark.parametrize("shown, n, ok", [(38, 40, True), (37, 40, False), (475, 500, True), (474, 500, False),
                                          (38, 500, False), (40, 40, True), (0, 40, False)])
def test_b1b_is_judged_as_a_share(tmp_path, shown, n, ok):
    r = _b1b(tmp_path, shown, n)
    assert r.status == ("FAIL" if ok else "unmet"), (shown, n, r.status)  # B1b is listed: a pass fails until taken off
    where, value, margin = spec.worst(r)
    assert value == shown and f"{shown} of {n} samples" in where and (margin >= 0) == ok
    assert margin == pytest.approx((shown * 40 - 38 * n) / (38 * n))


def test_b1b_unlisted_share_passes_and_fails(tmp_path):
    others = [i for i in LISTED if i != "B1b"]
    for shown, want in ((38, "pass"), (37, "FAIL")):
        res = good_results("oscillator", views=("post",))
        for s in res["mc"]["post"]:
            s["seven_scrolls"] = 1 if s["seed"] <= shown else 0
        assert status(judge({"oscillator": res}, tmp_path, unmet=others), "B1b") == want, shown


def test_b1b_sample_that_is_not_0_or_1_fails(tmp_path):
    res = good_results("oscillator", views=("post",))
    res["mc"]["post"][3]["seven_scrolls"] = 0.5
    rr = judge({"oscillator": res}, tmp_path, unmet=[i for i in LISTED if i != "B1b"])
    r = next(x for x in rr if x.row["id"] == "B1b")
    assert r.status == "FAIL" and "seed 4: seven_scrolls=0.5 is not 0 or 1" in r.note


# ---- a figure missing anywhere in a row's scope fails, naming the row, the corner and the figure

def test_a_figure_missing_at_one_corner_fails(tmp_path):
    res = good_results()
    corner = cn.SHORT[2].name
    del res["corners"]["post"][corner]["lin_in"]  # row LI4a; every other corner and row still passes
    rr = judge({"lossy_integrator": res}, tmp_path, unmet=LISTED)
    cov = next(r for r in rr if r.row["id"] == "COV:lossy_integrator")
    assert cov.status == "FAIL" and f"row LI4a: post {corner}: lin_in missing" in cov.note
    assert status(rr, "LI4a") == "FAIL" and status(rr, "LI4b") == "pass"
    res = good_results()
    del res["corners"]["pre"][corner]["ratio"]
    rr = judge({"lossy_integrator": res}, tmp_path, unmet=LISTED)
    li1 = next(r for r in rr if r.row["id"] == "LI1")
    assert li1.status == "FAIL" and f"pre {corner}: ratio missing" in li1.note
    assert all(m >= 0 for _, _, m in li1.values)  # every value present passes: the missing one alone fails it


def test_a_figure_missing_in_one_monte_carlo_sample_fails(tmp_path):
    res = good_results()
    seed = res["mc"]["post"][17]["seed"]
    del res["mc"]["post"][17]["ratio"]
    rr = judge({"lossy_integrator": res}, tmp_path, unmet=LISTED)
    li1 = next(r for r in rr if r.row["id"] == "LI1")
    assert li1.status == "FAIL" and f"post mc seed {seed}: ratio missing" in li1.note
    assert status(rr, "COV:lossy_integrator") == "FAIL"


def test_a_count_figure_missing_fails(tmp_path):
    res = good_results()
    del res["counts"]["layout"]["drc_klayout"]
    rr = judge({"lossy_integrator": res}, tmp_path, unmet=LISTED)
    r = next(x for x in rr if x.row["id"] == "LI5b")
    assert r.status == "FAIL" and "layout: drc_klayout missing" in r.note


def test_a_listed_row_missing_a_figure_fails_coverage(tmp_path):
    """B2 is listed (no layout of the PWL series yet); a pre-view corner without its figure still fails."""
    res = as_listed(good_results("belay_pwl", views=("pre",)), "belay_pwl")
    del res["corners"]["pre"][cn.TYPICAL.name]["pwl_error"]
    rr = judge({"belay_pwl": res}, tmp_path, unmet=LISTED)
    assert status(rr, "B2") == "unmet" and status(rr, "COV:belay_pwl") == "FAIL"


# ---- rows of blocks not run, and the flow's CI mode

def test_rows_of_blocks_not_run_are_not_run(tmp_path):
    rr = spec.check({"lossy_integrator": good_results()}, only=["lossy_integrator"])
    for rid in ("PW1", "B2", "PM1", "B1a", "B5a"):
        assert status(rr, rid) == "not run", rid
    assert status(rr, "LI1") == "pass" and spec.passed(rr)


def _fake_flow(monkeypatch):
    monkeypatch.setattr(flow, "run_block", lambda b, mode, out, workers, command=None: (
        good_results() if b.name == "lossy_integrator" else as_listed(good_results(b.name, views=("pre",)), b.name)))
    monkeypatch.setattr(flow, "write_datasheets", lambda *a, **k: None)
    monkeypatch.setattr(flow, "primitives", lambda mode, out, workers: (good_primitive_results(mode), []))
    monkeypatch.setattr("belay.primitive_signoff.write", lambda *a, **k: "(not written)")


def test_flow_short_fails_when_a_block_is_not_run(tmp_path, monkeypatch, capsys):
    _fake_flow(monkeypatch)
    assert flow.run("short", tmp_path, 1, None) == 0
    assert flow.run("short", tmp_path, 1, ["lossy_integrator"]) == 1
    assert "blocks not run: belay_pwl" in capsys.readouterr().out
    assert flow.run("corners", tmp_path, 1, ["lossy_integrator"]) == 0  # only CI's mode must run them all


# ---- the cells, faults, views and milestones of the statement of work

def test_every_deliverable_not_built_is_listed_and_none_built_is():
    from belay.spec.deliverables import DELIVERABLES, ROOT
    rr = spec.check({})
    for d in DELIVERABLES:
        r = next(x for x in rr if x.row["id"] == d.id)
        assert r.status == ("pass" if d.built(ROOT) else "unmet"), (d.id, r.status, r.note)
    assert {d.id for d in DELIVERABLES if not d.built(ROOT)} <= set(LISTED)


def test_a_deliverable_built_and_still_listed_fails(tmp_path):
    rr = judge({}, tmp_path, unmet=LISTED + ["current_mirror"])
    r = next(x for x in rr if x.row["id"] == "current_mirror")
    assert r.status == "FAIL" and "take it off" in r.note and not spec.passed(rr)


def test_a_deliverable_not_built_and_not_listed_fails(tmp_path):
    rr = judge({}, tmp_path, unmet=[i for i in LISTED if i != "view_symbol"])
    r = next(x for x in rr if x.row["id"] == "view_symbol")
    assert r.status == "FAIL" and "not built" in r.note and not spec.passed(rr)


def test_a_deliverable_once_built_must_come_off(tmp_path):
    """A copy of the repository where the oscillator's symbol exists: its listed entry fails."""
    from belay.spec.deliverables import BY_ID
    (tmp_path / "xschem").mkdir(parents=True)
    (tmp_path / "xschem" / "oscillator.sym").write_text("")
    assert BY_ID["view_symbol"].built(tmp_path) and not BY_ID["view_symbol"].built(tmp_path / "none")
    rr = spec.check({}, root=tmp_path)
    r = next(x for x in rr if x.row["id"] == "view_symbol")
    assert r.status == "FAIL" and "take it off" in r.note


def test_the_unmet_list_prints_every_kind_with_its_reason(capsys):
    text = spec.unmet_report()
    for head in ("rows (", "cells (", "faults (", "views (", "milestones ("):
        assert head in text, head
    for u in spec.unmet_rows():
        assert f"{u['id']}" in text and u["reason"] in text


def test_every_deliverable_quotes_the_statement_of_work():
    from belay.spec.deliverables import DELIVERABLES
    sow = re.sub(r"\s+", " ", (ROOT / "tests" / "fixtures" / "statement-of-work.txt").read_text().replace("\n>", "\n"))
    kinds = {d.kind for d in DELIVERABLES}
    assert kinds == {"cell", "fault", "view", "milestone"}
    for d in DELIVERABLES:
        assert d.sow in sow, d.id
    for line in re.findall(r"^> - (.+)$", (ROOT / "tests" / "fixtures" / "statement-of-work.txt").read_text(), re.M):
        assert any(d.sow == line for d in DELIVERABLES if d.kind == "fault"), f"named fault not held: {line}"


# ---- bad input: a clear error naming it, exit 2, no report written

def _spec_copy(tmp_path, fn):
    sp = yaml.safe_load(spec.SPEC.read_text())
    fn(sp)
    f = tmp_path / "spec.yaml"
    f.write_text(yaml.safe_dump(sp, sort_keys=False))
    return f


@pytest.mark.parametrize("fn, word", [
    (lambda sp: sp.update(extra=1), "unknown key 'extra'"),
    (lambda sp: sp["rows"][3].update(comment="x"), "row 'B3': unknown key 'comment'"),
    (lambda sp: sp["rows"][4].update(revised={"from": 1e-3}), "row 'B4': unknown key 'revised'"),
    (lambda sp: sp["rows"][2].update(max="10%"), "row 'B2': max='10%' is not a number"),
    (lambda sp: sp["rows"][5].update(min=True), "row 'B5a': min=True is not a number"),
    (lambda sp: sp["rows"][12].update(scope={"corners": "every"}), "scope corners='every'"),
    (lambda sp: sp["rows"][12].update(scope={"corner": "all"}), "unknown scope key 'corner'"),
    (lambda sp: sp["rows"][1].update(of=40.5), "a share row needs a whole of"),
    (lambda sp: sp["rows"][3].update(kind="soft"), "kind 'soft'"),
    (lambda sp: sp["rows"].append(dict(sp["rows"][0])), "row 'B1a' appears twice"),
])
def test_a_bad_spec_is_named_and_writes_no_report(tmp_path, fn, word):
    f = _spec_copy(tmp_path, fn)
    with pytest.raises(BelayError, match=re.escape(word)):
        spec.conclude({"lossy_integrator": good_results()}, tmp_path, spec=f)
    assert not (tmp_path / "spec_report.json").exists()


@pytest.mark.parametrize("items, word", [
    ([{"id": "nosuch", "reason": "x"}], "'nosuch' names nothing that exists"),
    ([{"id": "B2"}], "with a reason"),
    ([{"id": "B2", "reason": "a"}, {"id": "B2", "reason": "b"}], "'B2' appears twice"),
    (None, "has no 'unmet' list"),
])
def test_a_bad_unmet_list_is_named_and_writes_no_report(tmp_path, items, word):
    u = tmp_path / "unmet.yaml"
    u.write_text(yaml.safe_dump({"unmet": items}))
    with pytest.raises(BelayError, match=re.escape(word)):
        spec.conclude({"lossy_integrator": good_results()}, tmp_path, unmet=u)
    assert not (tmp_path / "spec_report.json").exists()


@pytest.mark.parametrize("text, word", [("{not json", "is not JSON"), ('{"mode": "short"}', "names no block"),
                                        ("", "is not JSON")])
def test_spec_check_cli_on_a_garbled_results_file_exits_2(tmp_path, text, word):
    d = tmp_path / "lossy_integrator"
    d.mkdir()
    (d / "results.json").write_text(text)
    p = subprocess.run([sys.executable, "-m", "belay.spec.check", str(d / "results.json")],
                       capture_output=True, text=True, env=_env())
    assert p.returncode == 2 and word in p.stderr and "Traceback" not in p.stderr
    assert not (tmp_path / "spec_report.json").exists()
    p = subprocess.run([sys.executable, "-m", "belay.flow", "check", "--block", "lossy_integrator", "--out",
                        str(tmp_path)], capture_output=True, text=True, env=_env())
    assert p.returncode == 2 and word in p.stderr and "Traceback" not in p.stderr


def test_a_missing_unmet_list_is_named(tmp_path):
    with pytest.raises(BelayError, match="unmet list .*nothere.yaml"):
        spec.check({"lossy_integrator": good_results()}, unmet=tmp_path / "nothere.yaml")


# ---- the worst value is the one nearest to (or furthest past) a limit, in either order

@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_least_margin_in_either_order(order):
    row = {"id": "X", "min": 0.63, "max": 0.77, "unit": ""}
    vals = [("a", 0.70), ("b", 0.76), ("c", 0.635)][::order]  # c is 0.8 % of 0.63 inside its min, b 1.3 % of 0.77
    r = spec.RowResult(row, "pass", [(w, v, spec._margin(row, v)) for w, v in vals])
    assert spec.worst(r)[0] == "c"
    vals = [("a", 0.70), ("b", 0.78), ("c", 0.62)][::order]  # b 1.3 % past max, c 1.6 % past min
    r = spec.RowResult(row, "FAIL", [(w, v, spec._margin(row, v)) for w, v in vals])
    assert spec.worst(r)[0] == "c"


@pytest.mark.parametrize("ok", [True, False])
def test_a_failed_layout_check_fails_the_flow(tmp_path, monkeypatch, capsys, ok):
    """A block whose sign-off reports a layout check (the pnp guard ring) failed fails the run even
    with every row passing; the same check passed leaves the verdict to the rows."""
    def fake(b, mode, out, workers, command=None):
        if b.name != "lossy_integrator":
            return as_listed(good_results(b.name, views=("pre",)), b.name)
        res = good_results()
        res["signoff"] = {"layout_checks": [dict(name="pnp_guard_ring", ok=ok, reasons=[] if ok else ["no ring"])]}
        return res
    _fake_flow(monkeypatch)
    monkeypatch.setattr(flow, "run_block", fake)
    assert flow.run("short", tmp_path, 1, None) == (0 if ok else 1)
    assert ("layout check pnp_guard_ring failed: no ring" in capsys.readouterr().out) != ok
