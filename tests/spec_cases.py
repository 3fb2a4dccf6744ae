"""Synthetic results for the spec checker's tests: every row of a block inside its limits,
covering the run conditions of a mode; and helpers to judge one row."""
import copy

import yaml

from belay.sim import corners as cn
from belay.spec import check as spec


def inside(row) -> float:
    """A value comfortably inside the row's limits."""
    lo, hi = row.get("min"), row.get("max")
    if lo is not None and hi is not None:
        return (lo + hi) / 2
    if lo is not None:
        return lo + max(abs(lo), 1) * 0.5 if lo else 1.0
    if hi is not None:
        return hi - abs(hi) * 0.5 if hi else 0
    return 1.0


def rows_of(block):
    return [r for r in spec.load_spec(spec.SPEC)["rows"] if r["block"] == block and r.get("figure")]


def good_results(block="lossy_integrator", mode="short", views=("pre", "post")) -> dict:
    """Results of `block` at every corner and seed of `mode`, each figure inside its rows' limits;
    Monte Carlo samples differ from each other in their 9th digit; a share row's figure is 1 (the
    sample shows what the row counts) in every sample."""
    corners, seeds = cn.run_conditions(mode, block)
    rows = rows_of(block)
    plain = [r for r in rows if not r.get("scope", {}).get("count") and not r.get("scope", {}).get("share")]
    fig = {r["figure"]: inside(r) for r in plain}
    shares = {r["figure"]: 1 for r in rows if r.get("scope", {}).get("share")}
    counts = {}
    for r in rows:
        if r.get("scope", {}).get("count"):
            for where in r["scope"].get("views", ["layout"]):
                counts.setdefault(where, {})[r["figure"]] = inside(r)
    res = {"block": block, "mode": mode, "typical": cn.TYPICAL.name, "mc_corner": cn.MC_CORNER.name,
           "views": list(views), "counts": counts,
           "corners": {v: {c.name: dict(fig) for c in corners} for v in views},
           "mc": {v: [dict({k: x * (1 + 1e-7 * s) for k, x in fig.items()}, **shares, seed=s)
                      for s in range(1, seeds + 1)] for v in views}}
    return res


def status(rr, rid):
    return next(r for r in rr if r.row["id"] == rid).status


def judge(results: dict, tmp_path, unmet=()):
    """Spec check of `results` ({block: res}) with an unmet list holding `unmet` (default: empty)."""
    u = tmp_path / "unmet.yaml"
    u.write_text(yaml.safe_dump({"unmet": [{"id": i, "reason": "test"} for i in unmet]}))
    return spec.check(copy.deepcopy(results), unmet=u)


def past(row) -> float:
    """A value past the row's limits (the nearer side)."""
    lo, hi = row.get("min"), row.get("max")
    if hi is not None:
        return hi + max(abs(hi), 1e-6)
    return lo - max(abs(lo), 1e-6)


def as_listed(res: dict, block: str) -> dict:
    """`res` with the figures of every row of `block` that spec/unmet.yaml lists set past their
    limits: results as the committed unmet list describes them."""
    listed = {u["id"] for u in spec.unmet_rows()}
    for r in rows_of(block):
        if r["id"] not in listed or r.get("min") is None and r.get("max") is None:
            continue
        sc = r.get("scope", {})
        if sc.get("share"):
            for samples in res["mc"].values():
                for s in samples:
                    s[r["figure"]] = 0
        elif sc.get("count"):
            for where in sc.get("views", ["layout"]):
                res["counts"].setdefault(where, {})[r["figure"]] = past(r)
        else:
            for view in res["corners"]:
                for c in res["corners"][view].values():
                    c[r["figure"]] = past(r)
    return res


SECOND = cn.SHORT[1]  # a corner of every mode other than the typical one


def plant(res: dict, row: dict, value, view: str, corner: str | None = None) -> str:
    """Set the figure of `row` to `value` at one place of `res`: a count row's `view` (corner None),
    else `view` at `corner`, or in the view's first Monte Carlo sample (corner 'mc'). Returns the
    place as the checker names it."""
    fig = row["figure"]
    if row.get("scope", {}).get("count"):
        res["counts"].setdefault(view, {})[fig] = value
        return view
    if corner == "mc":
        sample = res["mc"][view][0]
        sample[fig] = value
        return f"{view} mc seed {sample['seed']}"
    res["corners"][view][corner][fig] = value
    return f"{view} {corner}"


def good_primitive_results(mode="short") -> dict:
    """Results of the block `primitives` (belay/primitive_signoff.py) in which every size of the
    committed sizes file passes: DRC 0 on both decks, LVS ok, every layout check ok."""
    from belay import primitive_signoff as ps
    from belay.signoff.klayout_drc import CHECKS

    rows = [dict(primitive=p, index=i, size=s, top=ps.cell_name(p, i), drc_magic=0, drc_klayout=0, drc_categories={},
                 lvs_ok=1, lvs="LVS ok", layout_checks=[dict(name="pnp_guard_ring", ok=True, reasons=[])]
                 if p == "pnp_array" else [], area_um2=100.0 + i) for p, i, s in ps.plan()]
    return dict(block=ps.NAME, mode=mode, run=None, klayout_checks=list(CHECKS), sizes=rows)
