"""One value past a row's limit at one place alone fails the row and is named as its worst: every
binding row of spec/spec.yaml with a limit, at each limit it has, in the pre and the post view, at the
typical and a second corner and in one Monte Carlo sample (a count row: in each view). The limit
itself and a value just inside pass; a count row's limit passes and one count past fails. A place
outside the row's scope (a view it does not name, a corner other than the typical one for a row of
the typical corner, a Monte Carlo sample for a row without one) leaves the row passing. The share
row B1b is held by tests/test_spec_check.py (38 of 40 pass, 37 fail)."""
import copy

import pytest
from spec_cases import SECOND, good_results, judge, plant

from belay.sim import corners as cn
from belay.spec import check as spec

ROWS = [r for r in spec.load_spec()["rows"] if r["kind"] == "binding" and r.get("figure")
        and not r.get("scope", {}).get("share") and ("min" in r or "max" in r)]
COUNTED = {"errors", "codes", "failures"}  # units of rows whose figure counts things
FLAGS = {"lvs_ok"}                         # figures that are 1 for a pass, 0 for a fail


def whole(row) -> bool:
    """The row's figure is a whole number (a count, or a pass flag)."""
    return row.get("unit") in COUNTED or row["figure"] in FLAGS


def kind(row) -> str:
    """The row's kind as the checker judges it: its scope (count, typical corner, every corner, with
    Monte Carlo) and its limits (max, min, range), e.g. 'corners+mc range'."""
    sc = row.get("scope", {})
    where = "count" if sc.get("count") else sc.get("corners", "all").replace("all", "corners") + ("+mc" if sc.get("mc") else "")
    return f"{where} {'range' if 'min' in row and 'max' in row else 'max' if 'max' in row else 'min'}"


def in_scope(row, view, corner) -> bool:
    sc = row.get("scope", {})
    if sc.get("count"):
        return view in sc.get("views", ["layout"])
    if view not in sc.get("views", ["pre"]):
        return False
    if corner == "mc":
        return bool(sc.get("mc"))
    return sc.get("corners", "all") == "all" or corner == cn.TYPICAL.name


def value(row, side, step):
    """The value `step` ('limit', 'inside', 'outside': one part in a million) at the row's `side`
    limit; a whole-number row: the limit and one past it (0 errors pass, 1 fails; LVS ok 1 passes, 0
    fails), and no value just inside (None)."""
    lim, out = row[side], 1 if side == "max" else -1
    if whole(row):
        return {"limit": lim, "inside": None, "outside": lim + out}[step]
    return lim + {"limit": 0, "inside": -out, "outside": out}[step] * abs(lim) * 1e-6


def misjudged(r, where, v, step, scoped) -> list:
    """What is wrong with the verdict on row r whose figure was set to v at `where` alone."""
    rid, fails = r.row["id"], scoped and step == "outside"
    judged = [(w, x) for w, x, _ in r.values]
    if ((where, v) in judged) != scoped:
        return [f"{rid}: {v!r} at {where} {'not ' if scoped else ''}judged ({'in' if scoped else 'out of'} its scope)"]
    if r.status != ("FAIL" if fails else "pass"):
        return [f"{rid}: {step} value {v!r} at {where}: {r.status} {r.note}"]
    if fails and [w for w, _, m in r.values if m < 0] != [where]:
        return [f"{rid}: misses at {[w for w, _, m in r.values if m < 0]}, planted at {where} alone"]
    named = spec.worst(r)[:2] == (where, v) and where in spec.summary(r)[1]
    if scoped and (fails or not whole(r.row)) and not named:  # a count at its limit ties with the other places
        return [f"{rid}: worst {spec.worst(r)[:2]}, planted {v!r} at {where}"]
    return []


def planted_rows(block, side, corner) -> list:
    """The rows of `block` with a `side` limit judged at a place of this kind (count rows: corner None)."""
    return [r for r in ROWS if r["block"] == block and side in r and bool(r.get("scope", {}).get("count")) == (corner is None)]


GOOD = {b: good_results(b) for b in sorted({r["block"] for r in ROWS})}
PLACES = [(v, c) for v in ("pre", "post") for c in (cn.TYPICAL.name, SECOND.name, "mc")] + \
         [(v, None) for v in ("pre", "post", "layout")]
CASES = [pytest.param(b, side, view, corner, id=f"{b}-{side}-{view}" + (f"-{corner}" if corner else "-counts"))
         for b in GOOD for side in ("min", "max") for view, corner in PLACES if planted_rows(b, side, corner)]


def test_the_rows_cover_every_kind_the_checker_judges():
    kinds = {kind(r) for r in ROWS}
    assert kinds >= {"corners max", "corners min", "corners range", "corners+mc range", "typical range",
                     "typical max", "count max", "count min", "count range"}, kinds
    assert any(whole(r) and r.get("max") == 0 for r in ROWS) and any(r["figure"] == "lvs_ok" for r in ROWS)
    assert {r["id"] for r in ROWS} == {r["id"] for r in spec.load_spec()["rows"] if r["kind"] == "binding"} - {"B1b"}
    for b in GOOD:  # one figure a row: the rows of a block are planted together, each in its own figure
        figs = [r["figure"] for r in ROWS if r["block"] == b]
        assert len(figs) == len(set(figs)), b


@pytest.mark.parametrize("block", GOOD)
def test_good_results_pass_every_row_of_the_block(tmp_path, block):
    rr = judge({block: GOOD[block]}, tmp_path)
    assert all(r.status == "pass" for r in rr if r.row in ROWS and r.row["block"] == block), spec.report(rr)


@pytest.mark.parametrize("block, side, view, corner", CASES)
def test_one_value_at_one_place_fails_its_row_and_is_named(tmp_path, block, side, view, corner):
    """Every row of `block` with a `side` limit and of this place's kind (a count row when corner is
    None) gets the value at its limit, just inside, just outside, at this one place; every other value
    of its figure stays inside."""
    rows, wrong = planted_rows(block, side, corner), []
    for step in ("limit", "inside", "outside"):
        res = copy.deepcopy(GOOD[block])
        planted = {r["id"]: (plant(res, r, value(r, side, step), view, corner), value(r, side, step))
                   for r in rows if value(r, side, step) is not None}
        rr = {r.row["id"]: r for r in judge({block: res}, tmp_path)}
        for r in rows:
            if r["id"] in planted:
                wrong += misjudged(rr[r["id"]], *planted[r["id"]], step, in_scope(r, view, corner))
    assert not wrong, "\n".join(wrong)
