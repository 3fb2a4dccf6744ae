"""Hold measured figures against the specification table (spec/spec.yaml) and the unmet list.

Results of a block (written by the flow to build/<block>/results.json) look like:
  {"block": "lossy_integrator", "mode": "short", "typical": "tt_27C_1.8V",
   "views": ["pre", "post"], "mc_corner": "tt_mm_27C_1.62V", "run": {command, commit, date, seeds},
   "corners": {"pre": {corner: {figure: value}}, "post": {...}},
   "mc": {"pre": [{figure: value, "seed": n}, ...], "post": [...]},
   "counts": {"layout": {"drc_magic": 0, ...}, "post": {...}}}

A binding row passes when every value in its scope is present and meets its limit, and every
view its scope names gave values. A value missing at any corner, view or sample of the scope
fails the row, naming the corner and the figure. A share row (scope `share`) counts the Monte
Carlo samples whose figure is 1 and passes when they are at least `min` of every `of` run.
A failing or unmeasured binding row fails the check unless it stands in spec/unmet.yaml; a
listed row that passes fails the check until it is taken off. Stretch rows are printed only.
The cells, faults, views and milestones of the statement of work (belay.spec.deliverables)
are held against the same list: one not built must be listed, one built must not be.
Each block's results are also held against the run conditions of their mode (spec `modes`):
every corner of the mode's list run in every view, the mode's Monte Carlo seed count at the
spec's Monte Carlo corner, every seed distinct, every sample different, and every figure that
a row of the block scopes present (row COV:<block>).
Bad input (a spec file with an unknown key or a limit that is not a number, an unmet entry that
names nothing that exists, a results file that is not JSON) raises BelayError: exit 2, no report.
"""
import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from ..errors import BelayError
from ..fileio import write_text
from .deliverables import DELIVERABLES, ROOT

SPEC = ROOT / "spec" / "spec.yaml"
UNMET = ROOT / "spec" / "unmet.yaml"

TOP_KEYS = {"conditions", "modes", "rows"}
ROW_KEYS = {"id", "kind", "block", "figure", "min", "max", "of", "unit", "bench", "scope", "text", "sow", "basis"}
SCOPE_KEYS = {"corners", "views", "mc", "count", "share"}
NUMBER_KEYS = ("min", "max", "of", "bench")
KINDS = ("binding", "stretch")
VIEWS = ("pre", "post", "layout")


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
    try:
        return yaml.load(path.read_text(), Loader=getattr(yaml, "CSafeLoader", yaml.SafeLoader))
    except (OSError, UnicodeDecodeError, yaml.YAMLError) as e:
        raise BelayError(f"spec file {path} is unreadable: {e}") from None


def _number(v) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool) and v == v


def load_spec(spec=SPEC) -> dict:
    """spec.yaml as a dict, checked: known keys only, every row with an id, a kind, a block, its
    limits numbers, a known scope; a share row with an integer min and of. BelayError naming the
    file, the row and the key or value otherwise."""
    sp = load_yaml(spec)
    if not isinstance(sp, dict):
        raise BelayError(f"spec file {spec} does not hold a mapping")
    for k in sp:
        if k not in TOP_KEYS:
            raise BelayError(f"spec file {spec}: unknown key {k!r} (known: {', '.join(sorted(TOP_KEYS))})")
    rows = sp.get("rows")
    if not isinstance(rows, list) or not rows:
        raise BelayError(f"spec file {spec} has no rows")
    seen = set()
    for i, r in enumerate(rows):
        rid = r.get("id") if isinstance(r, dict) else None
        where = f"spec file {spec}: row {rid or i!r}"
        if not isinstance(r, dict) or not isinstance(rid, str) or not rid:
            raise BelayError(f"{where} is not a mapping with an id")
        if rid in seen:
            raise BelayError(f"{where} appears twice")
        seen.add(rid)
        for k in r:
            if k not in ROW_KEYS:
                raise BelayError(f"{where}: unknown key {k!r} (known: {', '.join(sorted(ROW_KEYS))})")
        if r.get("kind") not in KINDS:
            raise BelayError(f"{where}: kind {r.get('kind')!r} is not one of {', '.join(KINDS)}")
        if not isinstance(r.get("block"), str):
            raise BelayError(f"{where}: block {r.get('block')!r} is not a name")
        for k in NUMBER_KEYS:
            if k in r and not _number(r[k]):
                raise BelayError(f"{where}: {k}={r[k]!r} is not a number")
        sc = r.get("scope", {})
        if not isinstance(sc, dict):
            raise BelayError(f"{where}: scope {sc!r} is not a mapping")
        for k in sc:
            if k not in SCOPE_KEYS:
                raise BelayError(f"{where}: unknown scope key {k!r} (known: {', '.join(sorted(SCOPE_KEYS))})")
        if sc.get("corners", "all") not in ("all", "typical"):
            raise BelayError(f"{where}: scope corners={sc['corners']!r} is not 'all' or 'typical'")
        for v in sc.get("views", []):
            if v not in VIEWS:
                raise BelayError(f"{where}: scope view {v!r} is not one of {', '.join(VIEWS)}")
        if sc.get("share"):
            for k in ("min", "of"):
                if not isinstance(r.get(k), int) or isinstance(r.get(k), bool) or r[k] < 1:
                    raise BelayError(f"{where}: a share row needs a whole {k} of at least 1, not {r.get(k)!r}")
            if r["min"] > r["of"]:
                raise BelayError(f"{where}: min {r['min']} of {r['of']} is more than all")
            if "max" in r:
                raise BelayError(f"{where}: a share row has a min of `of` samples, not a max")
        elif "of" in r:
            raise BelayError(f"{where}: 'of' belongs to a share row (scope share: true)")
    return sp


def load_unmet(unmet=UNMET, rows=None) -> list:
    """The unmet list, checked: each entry a mapping with an id and a reason, no id twice, every id a
    spec row (of `rows`, default the spec's) or a deliverable. BelayError naming the entry otherwise."""
    data = load_yaml(unmet) if Path(unmet).is_file() else None
    if data is None:
        raise BelayError(f"unmet list {unmet} not found or empty")
    items = data.get("unmet") if isinstance(data, dict) else None
    if not isinstance(items, list):
        raise BelayError(f"unmet list {unmet} has no 'unmet' list")
    row_ids = {r["id"] for r in (rows if rows is not None else load_spec()["rows"])}
    known = row_ids | {d.id for d in DELIVERABLES}
    seen = set()
    for i, u in enumerate(items):
        if not isinstance(u, dict) or set(u) != {"id", "reason"} or not str(u.get("reason") or "").strip():
            raise BelayError(f"unmet list {unmet}: entry {i + 1} ({u!r}) must be {{id, reason}} with a reason")
        if u["id"] not in known:
            raise BelayError(f"unmet list {unmet}: entry {u['id']!r} names nothing that exists (no spec row, cell, "
                             "fault, view or milestone of that id)")
        if u["id"] in seen:
            raise BelayError(f"unmet list {unmet}: entry {u['id']!r} appears twice")
        seen.add(u["id"])
    return items


def _mode_corners(res) -> list:
    """Corner names the results' mode must hold (empty for an unknown mode: coverage names that)."""
    from ..sim.corners import run_conditions
    try:
        return [c.name for c in run_conditions(res.get("mode"))[0]]
    except BelayError:
        return []


def gather(row, res, mode_corners=None) -> tuple:
    """(values, missing, unseen views) of the row's figure within its scope in `res`: values as
    (where, value) pairs, missing as 'where: what' texts, unseen the scoped views with no data.
    `mode_corners`: the corner names the results' mode must hold (default: read from the spec)."""
    sc, fig = row.get("scope", {}), row["figure"]
    vals, missing, unseen = [], [], []
    if sc.get("count"):
        for where in sc.get("views", ["layout"]):
            figs = res.get("counts", {}).get(where)
            if figs is None:
                unseen.append(where)
            elif fig not in figs:
                missing.append(f"{where}: {fig} missing")
            else:
                vals.append((where, figs[fig]))
        return vals, missing, unseen
    ran = res.get("views") or []
    for view in sc.get("views", ["pre"]):
        if view not in ran:
            unseen.append(view)
            continue
        if not sc.get("share"):
            corners = res.get("corners", {}).get(view, {})
            if sc.get("corners", "all") == "all":
                need = _mode_corners(res) if mode_corners is None else mode_corners
                names = list(dict.fromkeys(list(need) + list(corners)))
            else:
                names = [res.get("typical")]
            for name in names:
                if name not in corners:
                    missing.append(f"{view} {name}: corner not run")
                elif fig not in corners[name]:
                    missing.append(f"{view} {name}: {fig} missing")
                else:
                    vals.append((f"{view} {name}", corners[name][fig]))
        if sc.get("mc") or sc.get("share"):
            samples = res.get("mc", {}).get(view, [])
            if not samples:
                missing.append(f"{view} mc: no Monte Carlo samples")
            for k, sample in enumerate(samples):
                where = f"{view} mc seed {sample.get('seed', k)}"
                if fig not in sample:
                    missing.append(f"{where}: {fig} missing")
                elif sc.get("share") and sample[fig] not in (0, 1):
                    missing.append(f"{where}: {fig}={sample[fig]!r} is not 0 or 1")
                else:
                    vals.append((where, sample[fig]))
    return vals, missing, unseen


def share(row, vals) -> list:
    """A share row's verdict per view as (where, samples shown, margin): shown of N run passes when
    shown x of >= min x N (38 of 40, 475 of 500); margin relative to the required share."""
    out = []
    for view in dict.fromkeys(w.split()[0] for w, _ in vals):
        vs = [v for w, v in vals if w.split()[0] == view]
        shown, n = sum(1 for v in vs if v == 1), len(vs)
        need = row["min"] * n
        out.append((f"{view} mc: {shown} of {n} samples", shown, (shown * row["of"] - need) / need))
    return out


def _margin(row, v):
    """Relative margin to the nearest limit (negative = miss); absolute where the limit is 0."""
    ms = []
    if row.get("min") is not None:
        ms.append((v - row["min"]) / (abs(row["min"]) or 1))
    if row.get("max") is not None:
        ms.append((row["max"] - v) / (abs(row["max"]) or 1))
    return min(ms) if ms else 0.0


def _listing(texts, n=6) -> str:
    return "; ".join(texts[:n]) + (f"; and {len(texts) - n} more" if len(texts) > n else "")


def coverage(block: str, res: dict, spec=SPEC, rows=None) -> list:
    """Reasons the results of `block` do not cover the run conditions of their mode or lack a
    figure a row of the block scopes (empty: covered)."""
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
        if len(samples) != seeds:
            why.append(f"{block} {view}: {len(samples)} Monte Carlo samples, mode {mode!r} runs {seeds}")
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
    names = [c.name for c in corners]
    for row in rows if rows is not None else load_spec(spec)["rows"]:
        if row["block"] == block and row.get("figure"):
            _, missing, _ = gather(row, res, names)
            if missing:
                why.append(f"{block} row {row['id']}: {_listing(missing)}")
    return why


def _deliverables(listed: dict, root=ROOT) -> list:
    out = []
    for d in DELIVERABLES:
        row = {"id": d.id, "kind": "binding", "block": d.kind, "text": f"{d.kind}: {d.sow} (built when: {d.built_when})",
               "sow": d.sow}
        built = d.built(root)
        if d.id in listed:
            out.append(RowResult(row, "FAIL" if built else "unmet",
                                 note="built: take it off spec/unmet.yaml" if built else listed[d.id]))
        else:
            out.append(RowResult(row, "pass" if built else "FAIL",
                                 note="" if built else "not built and not in spec/unmet.yaml"))
    return out


def check(results: dict, spec=SPEC, unmet=UNMET, only=None, root=ROOT) -> list[RowResult]:
    """Judge every spec row and deliverable; `results` maps block name -> results dict. `only`: the
    blocks run this time (rows of every other block are reported 'not run' and gate nothing)."""
    rows = load_spec(spec)["rows"]
    listed = {u["id"]: u["reason"] for u in load_unmet(unmet, rows)}
    out, need = [], {b: _mode_corners(r) for b, r in results.items()}
    for block, res in sorted(results.items()):
        why = coverage(block, res, spec, rows)
        out.append(RowResult({"id": f"COV:{block}", "kind": "binding", "block": block,
                              "text": "results cover the corners, Monte Carlo seeds and scoped figures of their mode"},
                             "FAIL" if why else "pass", note="; ".join(why)))
    for row in rows:
        res = results.get(row["block"])
        if only is not None and row["block"] not in only:
            out.append(RowResult(row, "not run"))
            continue
        vals, missing, unseen = gather(row, res, need[row["block"]]) if (res and row.get("figure")) else ([], [], [])
        if row.get("scope", {}).get("share"):
            vals = share(row, vals)
        else:
            vals = [(w, v, _margin(row, v)) for w, v in vals]
        met = bool(vals) and all(m >= 0 for _, _, m in vals) and not unseen and not missing
        if row["kind"] == "stretch":
            status, note = ("stretch" if vals else "not measured"), ""
        elif row["id"] in listed:
            status = "FAIL" if met else "unmet"
            note = "passes now: take it off spec/unmet.yaml" if met else listed[row["id"]]
        else:
            status = "pass" if met else "FAIL"
            note = ""
            if missing:
                note = f"figure missing: {_listing(missing)}"
            elif not vals:
                note = "not measured and not in spec/unmet.yaml"
            elif unseen:
                note = f"not measured in view {', '.join(unseen)} and not in spec/unmet.yaml"
        out.append(RowResult(row, status, vals, note))
    return out + _deliverables(listed, root)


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
    if row.get("scope", {}).get("share"):
        return f">= {row['min']} of every {row['of']} {unit}".strip()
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
    if r.row.get("scope", {}).get("share"):
        return limit_text(r.row), where, f"{100 * m:+.1f}%"
    return limit_text(r.row), f"{_fmt(v, unit)} ({where}; {len(r.values)} values)", f"{100 * m:+.1f}%"


def report(rr: list[RowResult]) -> str:
    """Human-readable table: each row, its limit, the statement of work's words (or the row's
    basis), the worst value and margin."""
    lines = [f"{'row':26s} {'status':12s} {'limit':22s} {'worst (where)':48s} {'margin':>8s}  "
             "statement of work or basis / note"]
    for r in rr:
        lim, wst, marg = summary(r)
        lines.append(f"{r.row['id']:26s} {r.status:12s} {lim:22s} {wst:48s} {marg:>8s}  "
                     f"{r.row.get('sow') or r.row.get('basis', '')}{' / ' + r.note if r.note else ''}")
        lines.append(f"{'':26s} {r.row.get('text', '')}")
    return "\n".join(lines)


def unmet_rows(unmet=UNMET) -> list:
    return load_unmet(unmet)


def unmet_report(unmet=UNMET) -> str:
    """The unmet list as CI prints it: rows, then cells, faults, views and milestones, each with its reason."""
    items = load_unmet(unmet)
    kinds = {d.id: d.kind for d in DELIVERABLES}
    try:
        name = Path(unmet).resolve().relative_to(ROOT)
    except ValueError:
        name = unmet
    lines = [f"Unmet list ({name}): {len(items)} entries; no release while it holds any"]
    for kind, title in (("row", "rows"), ("cell", "cells"), ("fault", "faults"), ("view", "views"),
                        ("milestone", "milestones")):
        group = [u for u in items if kinds.get(u["id"], "row") == kind]
        if group:
            lines.append(f" {title} ({len(group)}):")
            lines += [f"  {u['id']:26s} {u['reason']}" for u in group]
    return "\n".join(lines)


def passed(rr: list[RowResult]) -> bool:
    return not any(r.status == "FAIL" for r in rr)


def report_json(rr: list[RowResult], unmet=UNMET) -> dict:
    """The machine-readable report (build/spec_report.json): every row's id, block, status,
    limit, worst value with where and margin, and the unmet list."""
    rows = []
    for r in rr:
        w = worst(r)
        rows.append(dict(id=r.row["id"], block=r.row.get("block"), kind=r.row.get("kind"), status=r.status,
                         figure=r.row.get("figure"), min=r.row.get("min"), max=r.row.get("max"), of=r.row.get("of"),
                         unit=r.row.get("unit", ""), sow=r.row.get("sow", ""), basis=r.row.get("basis", ""),
                         values=len(r.values), worst=None if w is None else w[1], where=None if w is None else w[0],
                         margin=None if w is None else w[2], note=r.note))
    return dict(passed=passed(rr), rows=rows, unmet=load_unmet(unmet))


def conclude(results: dict, out_dir, spec=SPEC, unmet=UNMET, only=None) -> tuple:
    """Judge `results`, print the table and the unmet list, write <out_dir>/spec_report.json;
    return (row results, exit code: 0 pass, 1 a FAIL). Bad input raises before anything is written."""
    rr = check(results, spec, unmet, only)
    text, listing, js = report(rr), unmet_report(unmet), json.dumps(report_json(rr, unmet), indent=1)
    print(text)
    print(listing)
    write_text(Path(out_dir) / "spec_report.json", js)
    ok = passed(rr)
    print("SPEC CHECK:", "PASS" if ok else "FAIL")
    return rr, 0 if ok else 1


def read_results(path) -> dict:
    """A results file as a dict with its block named; BelayError naming the file otherwise."""
    p = Path(path)
    if not p.is_file():
        raise BelayError(f"results file {p} not found")
    try:
        r = json.loads(p.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as e:
        raise BelayError(f"results file {p} is not JSON: {e}") from None
    if not isinstance(r, dict) or not isinstance(r.get("block"), str):
        raise BelayError(f"results file {p} names no block")
    return r


def main(argv=None):
    """python -m belay.spec.check RESULTS.json [...]: judge the rows of the blocks given (the other
    blocks' rows are 'not run'), print the table and the unmet list, write spec_report.json beside
    the first results file's folder; exit 1 on a FAIL, 2 on bad input."""
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: python -m belay.spec.check RESULTS.json [...]", file=sys.stderr)
        return 2
    try:
        results = {}
        for p in argv:
            r = read_results(p)
            results[r["block"]] = r
        _, code = conclude(results, Path(argv[0]).resolve().parent.parent, only=list(results))
    except BelayError as e:
        print(f"belay: {e}", file=sys.stderr)
        return 2
    return code


if __name__ == "__main__":
    sys.exit(main())
