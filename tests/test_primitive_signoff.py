"""The flow's block `primitives` (belay/primitive_signoff.py): its verdict over every size, each term
of it failing at one size while the rest pass, a bad record refused, the flow failing with it, one
size signed off for real, and the committed docs/primitives.md as the code writes it from the
stored full run (tests/cases/primitives_results.json), naming that run."""
import copy
import json
from pathlib import Path

import pytest
from spec_cases import good_primitive_results

from belay import flow
from belay import primitive_signoff as ps
from belay.errors import BelayError
from belay.layout.primitives import PRIMITIVES

ROOT = Path(__file__).resolve().parents[1]
STORED = ROOT / "tests" / "cases" / "primitives_results.json"


def test_every_size_passing_passes():
    assert ps.failures(good_primitive_results()) == []


# (figure, value just past, value at the limit): DRC counts at most 0, LVS ok at least 1, a check ok
TERMS = [("drc_magic", 1, 0), ("drc_klayout", 1, 0), ("lvs_ok", 0, 1)]


@pytest.mark.parametrize("figure, past, limit", TERMS)
@pytest.mark.parametrize("where", [0, -1])  # the first and the last size of the file
def test_one_size_past_one_term_fails_and_is_named(figure, past, limit, where):
    res = good_primitive_results()
    row = res["sizes"][where]
    row[figure] = limit
    assert ps.failures(res) == []
    row[figure] = past
    why = ps.failures(res)
    assert len(why) == 1 and why[0].startswith(f"{row['primitive']} size {row['index']}:"), why


def test_a_failed_layout_check_at_one_size_fails_and_is_named():
    res = good_primitive_results()
    row = next(r for r in res["sizes"] if r["layout_checks"])
    row["layout_checks"][0].update(ok=False, reasons=["no p-tap guard ring around it"])
    assert ps.failures(res) == [f"pnp_array size {row['index']}: layout check pnp_guard_ring failed: "
                                "no p-tap guard ring around it"]


def test_a_primitive_not_signed_off_fails():
    res = good_primitive_results()
    res["sizes"] = [r for r in res["sizes"] if r["primitive"] != "diff_pair"]
    assert ps.failures(res) == ["diff_pair: not signed off"]


@pytest.mark.parametrize("damage", ["no sizes", "empty", "a record without its LVS"])
def test_a_broken_record_is_refused(damage):
    res = good_primitive_results()
    if damage == "no sizes":
        del res["sizes"]
    elif damage == "empty":
        res["sizes"] = []
    else:
        del res["sizes"][3]["lvs_ok"]
    with pytest.raises(BelayError, match="primitive results"):
        ps.failures(res)


def test_a_sizes_file_without_a_primitive_is_refused(tmp_path):
    text = (ROOT / "tests" / "cases" / "primitive_sizes.yaml").read_text()
    path = tmp_path / "sizes.yaml"
    path.write_text(text[:text.index("pnp_array:")])
    with pytest.raises(BelayError, match="no sizes for pnp_array"):
        ps.plan(path)


@pytest.mark.parametrize("ok", [True, False])
def test_the_flow_fails_with_a_failing_size(tmp_path, monkeypatch, capsys, ok):
    res = good_primitive_results()
    if not ok:
        res["sizes"][5]["drc_klayout"] = 2
    monkeypatch.setattr(ps, "run", lambda run_dir, workers, record, sizes_file=ps.SIZES: copy.deepcopy(res))
    monkeypatch.setattr(ps, "write", lambda *a, **k: "(not written)")
    assert flow.run("corners", tmp_path, 1, ["primitives"]) == (0 if ok else 1)  # short also asks for every block
    assert ("KLayout deck 2 errors" in capsys.readouterr().out) != ok


def test_one_size_signs_off_for_real(tools, tmp_path):
    """The smallest guard ring through the module itself: both decks 0, LVS ok, no layout check."""
    p, i, size = next(x for x in ps.plan() if x[0] == "guard_ring")
    r = ps.signoff_size(p, i, size, tmp_path)
    assert (r["drc_magic"], r["drc_klayout"], r["lvs_ok"], r["layout_checks"]) == (0, 0, 1, [])
    assert 0 < r["area_um2"] < 10


def test_the_stored_run_covers_every_size_of_the_file_and_passes():
    res = json.loads(STORED.read_text())
    assert res["mode"] == "full"
    assert [(r["primitive"], r["index"], r["size"]) for r in res["sizes"]] == [tuple(x) for x in ps.plan()]
    assert {r["primitive"] for r in res["sizes"]} == set(PRIMITIVES)
    assert ps.failures(res) == []
    assert all(r["layout_checks"] for r in res["sizes"] if r["primitive"] == "pnp_array")


def test_the_committed_page_is_written_from_the_stored_run_and_names_it():
    res = json.loads(STORED.read_text())
    page = (ROOT / "docs" / "primitives.md").read_text()
    assert page == ps.render(res)
    run = ps.describe(res["run"])
    assert page.count(run) == 1 + len(ps.PICTURE), "the run is named at the top and under every picture"
    for prim in ps.PICTURE:
        assert (ROOT / "docs" / f"{ps.NAME}_{prim}.png").is_file(), prim


@pytest.mark.parametrize("broken", ["missing", "not JSON", "no sizes"])
def test_the_flow_check_of_broken_primitive_results_is_an_error(tmp_path, broken):
    """`flow check` judges build/primitives/results.json again: missing, unreadable or without sizes,
    it stops with an error naming the file or the lack, never a pass."""
    d = tmp_path / ps.NAME
    d.mkdir()
    if broken == "not JSON":
        (d / "results.json").write_text("{ not json")
    elif broken == "no sizes":
        (d / "results.json").write_text(json.dumps({"block": ps.NAME, "mode": "short"}))
    with pytest.raises(BelayError, match="results" if broken != "no sizes" else "no signed-off sizes"):
        flow.run("check", tmp_path, 1, ["primitives"])
