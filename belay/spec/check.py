"""Hold measured figures against the specification table (spec/spec.yaml) and the unmet list.

Results of a block (written by the flow to build/<block>/results.json) look like:
  {"block": "lossy_integrator", "mode": "short", "typical": "tt_27C_1.8V",
   "views": ["pre", "post"], "mc_corner": "tt_mm_27C_1.62V",
   "corners": {"pre": {corner: {figure: value}}, "post": {...}},
   "mc": {"pre": [{figure: value, "seed": n}, ...], "post": [...]},
   "counts": {"layout": {"drc_magic": 0, ...}, "post": {...}}}

A binding row passes when every value in its scope meets its limit and every view its scope
names gave values. A failing or unmeasured binding row fails the check unless it stands in spec/unmet.yaml; a listed
row that passes fails the check until it is taken off. Stretch rows are printed only.
Each block's results are also held against the run conditions of their mode (spec
`modes`): every corner of the mode's list run in every view, the mode's Monte Carlo seed
count at the spec's Monte Carlo corner, every seed distinct and every sample different.
"""
import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from ..errors import BelayError
from ..fileio import write_text

ROOT = Path(__file__).resolve().parents[2]
SPEC = ROOT / "spec" / "spec.yaml"
UNMET = ROOT / "spec" / "unmet.yaml"


@dataclass
class RowResult:
    row: dict
    status: str  # pass, FAIL, unmet, not measured, not run, stretch
    values: list = field(default_factory=list)  # (where, value, margin)
    note: str = ""


def load_yaml(path):
    path = Path(path)
    if not path.is_file():
        raise BelayError(f"spec file {path} not found")
    return yaml.safe_load(path.read_text())


def _values(row, res):
    """(where, value) pairs of the row's figure within its scope."""
    sc, fig, out = row.get("scope", {}), row["figure"], []
    if sc.get("count"):
        for where in sc.get("views", ["layout"]):
            v = res.get("counts", {}).get(where, {}).get(fig)
            if v is not None:
                out.append((where, v))
        return out
    for view in sc.get("views", ["pre"]):
        corners = res.get("corners", {}).get(view, {})
        names = corners if sc.get("corners", "all") == "all" else [res.get("typical")]
        for name in names:
            if name in corners and fig in corners[name]:
                out.append((f"{view} {name}", corners[name][fig]))
        if sc.get("mc"):
            for k, sample in enumerate(res.get("mc", {}).get(view, [])):
                if fig in sample:
                    out.append((f"{view} mc seed {sample.get('seed', k)}", sample[fig]))
    return out


def _views_unmeasured(row, vals) -> list:
    """The views of the row's scope that gave no value (a row holds only when every view in its
    scope was measured: a schematic-only pass of a [pre, post] row is not a pass)."""
    views = row.get("scope", {}).get("views")
    if not views:
        return []
    seen = {w.split()[0] for w, _, _ in vals}
    return [v for v in views if v not in seen]


def _margin(row, v):
    """Relative margin to the nearest limit (negative = miss); absolute where the limit is 0."""
    ms = []
    if row.get("min") is not None:
        ms.append((v - row["min"]) / (abs(row["min"]) or 1))
    if row.get("max") is not None:
        ms.append((row["max"] - v) / (abs(row["max"]) or 1))
    return min(ms) if ms else 0.0


def coverage(block: str, res: dict, spec=SPEC) -> list:
    """Reasons the results of `block` do not cover the run conditions of their mode (empty: covered)."""
    from ..sim.corners import conditions, run_conditions

    cond = conditions(spec)
    mode = res.get("mode")
    if mode not in cond["modes"]:
        return [f"{block}: results of unknown mode {mode!r} (spec modes: {', '.join(cond['modes'])})"]
    corners, seeds = run_conditions(mode, block, spec)
    why = []
    views = res.get("views") or []
    if not views:
        why.append(f"{block}: no simulated views")
    if res.get("typical") != cond["typical"].name:
        why.append(f"{block}: typical corner {res.get('typical')!r} is not the spec's {cond['typical'].name!r}")
    for view in views:
        run = set(res.get("corners", {}).get(view, {}))
        missing = [c.name for c in corners if c.name not in run]
        if missing:
            why.append(f"{block} {view}: corners of mode {mode!r} not run: {', '.join(missing)}")
        samples = res.get("mc", {}).get(view, [])
        if len(samples) < seeds:
            why.append(f"{block} {view}: {len(samples)} Monte Carlo samples, mode {mode!r} needs {seeds}")
        if samples and res.get("mc_corner") != cond["mc_corner"].name:
            why.append(f"{block} {view}: Monte Carlo at {res.get('mc_corner')!r}, not at the spec's "
                       f"mismatch corner {cond['mc_corner'].name!r}")
        ids = [s.get("seed") for s in samples]
        if len(set(ids)) != len(ids):
            why.append(f"{block} {view}: Monte Carlo seeds repeat")
        figs = {tuple(sorted((k, float(f"{v:.9g}")) for k, v in s.items() if k != "seed")) for s in samples}
        if len(figs) != len(samples):
            why.append(f"{block} {view}: {len(samples) - len(figs) + 1} Monte Carlo samples are identical: "
                       "mismatch is not varying")
    return why


def check(results: dict, spec=SPEC, unmet=UNMET, only=None) -> list[RowResult]:
    """Judge every spec row; `results` maps block name -> results dict. `only`: the blocks
    run this time (rows of other blocks that exist are reported 'not run' and gate nothing)."""
    rows = load_yaml(spec)["rows"]
    listed = {u["id"]: u["reason"] for u in load_yaml(unmet).get("unmet") or []}
    ids = {r["id"] for r in rows}
    out = []
    for bad in sorted(set(listed) - ids):
        out.append(RowResult({"id": bad, "text": "(listed in unmet.yaml)", "kind": "binding", "block": "-"}, "FAIL",
                             note="unmet.yaml names a row the spec table does not have"))
    for block, res in sorted(results.items()):
        why = coverage(block, res, spec)
        out.append(RowResult({"id": f"COV:{block}", "kind": "binding", "block": block,
                              "text": "results cover the corners and Monte Carlo seeds of their mode"},
                             "FAIL" if why else "pass", note="; ".join(why)))
    for row in rows:
        res = results.get(row["block"])
        if only is not None and row["block"] not in only and res is None and row["id"] not in listed:
            out.append(RowResult(row, "not run"))
            continue
        vals = _values(row, res) if (res and row.get("figure")) else []
        vals = [(w, v, _margin(row, v)) for w, v in vals]
        unseen = _views_unmeasured(row, vals)
        met = bool(vals) and all(m >= 0 for _, _, m in vals) and not unseen
        if row["kind"] == "stretch":
            status = "stretch" if vals else "not measured"
        elif row["id"] in listed:
            status = "FAIL" if met else "unmet"
            note = "passes now: take it off spec/unmet.yaml" if met else listed[row["id"]]
            out.append(RowResult(row, status, vals, note))
            continue
        else:
            status = "pass" if met else "FAIL"
        note = "" if vals or row["kind"] == "stretch" else "not measured and not in spec/unmet.yaml"
        if vals and unseen and row["kind"] != "stretch":
            note = f"not measured in view {', '.join(unseen)} and not in spec/unmet.yaml"
        out.append(RowResult(row, status, vals, note))
    return out


def _fmt(v, unit):
    if unit in ("A", "s", "A/V", "F"):
        for scale, p in ((1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p")):
            if abs(v) >= scale or scale == 1e-12:
                return f"{v / scale:.4g} {p}{unit}"
    if unit == "V" and 0 < abs(v) < 0.1:
        return f"{v * 1e3:.4g} mV"
    return f"{v:.4g} {unit}".strip()


def limit_text(row) -> str:
    unit = row.get("unit", "")
    return " ".join(x for x in (f">= {_fmt(row['min'], unit)}" if row.get("min") is not None else "",
                                f"<= {_fmt(row['max'], unit)}" if row.get("max") is not None else "") if x) or "-"


def worst(r: RowResult):
    """(where, value, margin) of the value nearest to (or furthest past) a limit, or None."""
    return min(r.values, key=lambda t: t[2]) if r.values else None


def summary(r: RowResult) -> tuple:
    """(limit, worst value with where and count, margin) of a judged row, as text."""
    unit = r.row.get("unit", "")
    w = worst(r)
    if w is None:
        return limit_text(r.row), "-", "-"
    where, v, m = w
    return limit_text(r.row), f"{_fmt(v, unit)} ({where}; {len(r.values)} values)", f"{100 * m:+.1f}%"


def revision_text(row) -> str:
    """'revised once: <field> <brief's figure> (brief) -> <limit>: <reason>' for a revised row, else ''."""
    rev = row.get("revised")
    if not isinstance(rev, dict):
        return ""
    field = rev.get("field") or ("max" if row.get("max") is not None else "min")
    unit = "s" if field == "bench" else row.get("unit", "")
    return (f"revised once: {field} {_fmt(rev['from'], unit)} (brief) -> {_fmt(row[field], unit)}: "
            f"{rev.get('reason', '')}")


def report(rr: list[RowResult]) -> str:
    """Human-readable table: each row, its limit, the brief's figure, the worst value and margin."""
    lines = [f"{'row':14s} {'status':12s} {'limit':22s} {'worst (where)':48s} {'margin':>8s}  brief / note"]
    for r in rr:
        lim, wst, marg = summary(r)
        lines.append(f"{r.row['id']:14s} {r.status:12s} {lim:22s} {wst:48s} {marg:>8s}  "
                     f"{r.row.get('brief', '')}{' / ' + r.note if r.note else ''}")
        lines.append(f"{'':14s} {r.row.get('text', '')}")
        if revision_text(r.row):
            lines.append(f"{'':14s} {revision_text(r.row)}")
    return "\n".join(lines)


def unmet_rows(unmet=UNMET) -> list:
    return load_yaml(unmet).get("unmet") or []


def unmet_report(unmet=UNMET) -> str:
    items = unmet_rows(unmet)
    try:
        name = Path(unmet).resolve().relative_to(ROOT)
    except ValueError:
        name = unmet
    head = f"Unmet list ({name}): {len(items)} row(s); no release while it holds a row"
    return "\n".join([head] + [f"  {u['id']:5s} {u['reason']}" for u in items])


def passed(rr: list[RowResult]) -> bool:
    return not any(r.status == "FAIL" for r in rr)


def report_json(rr: list[RowResult], unmet=UNMET) -> dict:
    """The machine-readable report (build/spec_report.json): every row's id, block, status,
    limit, worst value with where and margin, and the unmet list."""
    rows = []
    for r in rr:
        w = worst(r)
        rows.append(dict(id=r.row["id"], block=r.row.get("block"), kind=r.row.get("kind"), status=r.status,
                         figure=r.row.get("figure"), min=r.row.get("min"), max=r.row.get("max"),
                         unit=r.row.get("unit", ""), brief=r.row.get("brief", ""), values=len(r.values),
                         worst=None if w is None else w[1], where=None if w is None else w[0],
                         margin=None if w is None else w[2], note=r.note))
    return dict(passed=passed(rr), rows=rows, unmet=unmet_rows(unmet))


def conclude(results: dict, out_dir, spec=SPEC, unmet=UNMET, only=None) -> tuple:
    """Judge `results`, print the table and the unmet list, write <out_dir>/spec_report.json;
    return (row results, exit code: 0 pass, 1 a FAIL)."""
    rr = check(results, spec, unmet, only)
    print(report(rr))
    print(unmet_report(unmet))
    write_text(Path(out_dir) / "spec_report.json", json.dumps(report_json(rr, unmet), indent=1))
    ok = passed(rr)
    print("SPEC CHECK:", "PASS" if ok else "FAIL")
    return rr, 0 if ok else 1


def main(argv=None):
    """python -m belay.spec.check RESULTS.json [...]: judge the rows of the blocks given (and every
    listed row), print the table and the unmet list, write spec_report.json beside the first
    results file's folder; exit 1 on a FAIL, 2 on bad input."""
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: python -m belay.spec.check RESULTS.json [...]", file=sys.stderr)
        return 2
    results = {}
    for p in argv:
        if not Path(p).is_file():
            print(f"belay: results file {p} not found", file=sys.stderr)
            return 2
        r = json.loads(Path(p).read_text())
        results[r["block"]] = r
    try:
        _, code = conclude(results, Path(argv[0]).resolve().parent.parent, only=list(results))
    except BelayError as e:
        print(f"belay: {e}", file=sys.stderr)
        return 2
    return code


if __name__ == "__main__":
    sys.exit(main())
