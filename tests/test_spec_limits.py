"""Every limit of every spec row, held from outside the spec: the cells' rows against
tests/cases/spec_limits.yaml, the statement of work's rows against the statement of work
(test_spec_sow.sow_rows). For each row, each side it has (min, max) and each kind of value it
judges (corner, Monte Carlo sample, count, share of samples), a value just inside must pass and a
value just past must fail."""
from pathlib import Path

import pytest
import yaml
from spec_cases import good_results, judge, status
from test_spec_sow import SOW, STRETCH, sow_rows

from belay.sim import corners as cn
from belay.spec import check as spec

CASES = yaml.safe_load((Path(__file__).parent / "cases" / "spec_limits.yaml").read_text())
ROWS = {r["id"]: r for r in spec.load_spec(spec.SPEC)["rows"]}
COUNT_UNITS = ("errors", "codes", "samples", "failures")


def held_limits() -> dict:
    """id -> {min, max, kinds}: the cells' rows from the cases file, the statement of work's binding
    rows from the statement of work."""
    out = {k: dict(v) for k, v in CASES.items()}
    for rid, lim in sow_rows(SOW).items():
        if rid in STRETCH:
            continue
        sc = ROWS[rid]["scope"] if rid in ROWS else {}
        kinds = ["count"] if sc.get("count") else ["share"] if sc.get("share") else \
            ["corner"] + (["mc"] if sc.get("mc") else [])
        out[rid] = dict({k: lim[k] for k in ("min", "max") if k in lim}, kinds=kinds)
    return out


LIMITS = held_limits()


def test_cell_rows_match_the_held_limits():
    cell_rows = {i for i, r in ROWS.items() if r["kind"] == "binding" and not i.startswith("B")}
    assert cell_rows == set(CASES), f"spec rows {sorted(cell_rows ^ set(CASES))} differ from tests/cases/spec_limits.yaml"
    for rid, lim in CASES.items():
        row = ROWS[rid]
        for side in ("min", "max"):
            assert row.get(side) == lim.get(side), f"{rid} {side} is {row.get(side)} in spec.yaml, {lim.get(side)} held"
        sc = row.get("scope", {})
        kinds = ["count"] if sc.get("count") else ["corner"] + (["mc"] if sc.get("mc") else [])
        assert kinds == lim["kinds"], f"{rid} judges {kinds} in spec.yaml, {lim['kinds']} held"


def _step(row, limit):
    if row.get("unit") in COUNT_UNITS or row["figure"] == "lvs_ok":
        return 1
    return abs(limit) * 1e-3 if limit else 1e-6


def _case(rid, kind, value, tmp_path):
    """Judge row `rid` with one value of `kind` set to `value`, every other value inside."""
    row = ROWS[rid]
    res = good_results(row["block"])
    fig, sc = row["figure"], row.get("scope", {})
    if kind == "count":
        res["counts"].setdefault(sc.get("views", ["layout"])[-1], {})[fig] = value
    elif kind == "share":  # `value` samples of the mode's 40 show what the row counts
        samples = res["mc"][sc["views"][-1]]
        for k, s in enumerate(samples):
            s[fig] = 1 if k < value else 0
    elif kind == "mc":
        res["mc"][sc.get("views", ["pre"])[-1]][7][fig] = value
    else:
        view = sc.get("views", ["pre"])[-1]
        name = cn.TYPICAL.name if sc.get("corners") == "typical" else cn.SHORT[-1].name
        res["corners"][view][name][fig] = value
    return status(judge({row["block"]: res}, tmp_path), rid)


CASE_IDS = [(rid, side, kind) for rid, lim in LIMITS.items() for side in ("min", "max") if side in lim
            for kind in lim["kinds"]]


@pytest.mark.parametrize("rid, side, kind", CASE_IDS, ids=[f"{r}-{s}-{k}" for r, s, k in CASE_IDS])
def test_just_inside_passes_just_past_fails(rid, side, kind, tmp_path):
    row, limit = ROWS[rid], LIMITS[rid][side]
    d = _step(row, limit) * (1 if side == "min" else -1)
    assert _case(rid, kind, limit + d, tmp_path) == "pass", f"{rid}: {limit + d} just inside its {side} must pass"
    assert _case(rid, kind, limit - d, tmp_path) == "FAIL", f"{rid}: {limit - d} just past its {side} must fail"


def test_every_binding_row_is_held():
    binding = {i for i, r in ROWS.items() if r["kind"] == "binding" and r.get("figure")}
    assert binding <= set(LIMITS), f"rows without held limits: {sorted(binding - set(LIMITS))}"
