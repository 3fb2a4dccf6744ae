"""Hold measured figures against the specification table (spec/spec.yaml) and the unmet list.

Results of a block (written by the flow) look like:
  {"block": "lossy_integrator", "typical": "tt_27C_1.8V",
   "corners": {"pre": {corner: {figure: value}}, "post": {...}},
   "mc": {"pre": [{figure: value}, ...], "post": [...]},
   "signoff": {"drc_magic": 0, "drc_klayout": 0, "lvs_ok": 1}}

A binding row passes when every value in its scope meets its limit. A failing or
unmeasured binding row fails the check unless it stands in spec/unmet.yaml; a listed
row that passes fails the check until it is taken off. Stretch rows are printed only.
"""
import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from ..errors import BelayError

ROOT = Path(__file__).resolve().parents[2]
SPEC = ROOT / "spec" / "spec.yaml"
UNMET = ROOT / "spec" / "unmet.yaml"


@dataclass
class RowResult:
    row: dict
    status: str  # pass, FAIL, unmet, not measured, stretch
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
    if sc.get("signoff"):
        if fig in res.get("signoff", {}):
            out.append(("layout", res["signoff"][fig]))
        return out
    for view in sc.get("views", ["pre"]):
        corners = res.get("corners", {}).get(view, {})
        names = corners if sc.get("corners", "all") == "all" else [res.get("typical")]
        for name in names:
            if name in corners and fig in corners[name]:
                out.append((f"{view} {name}", corners[name][fig]))
        if sc.get("mc"):
            for k, sample in enumerate(res.get("mc", {}).get(view, [])):
                out.append((f"{view} mc seed {sample.get('seed', k)}", sample[fig]))
    return out


def _margin(row, v):
    """Relative margin to the nearest limit (negative = miss)."""
    ms = []
    if row.get("min") is not None:
        ms.append((v - row["min"]) / (abs(row["min"]) or 1))
    if row.get("max") is not None:
        ms.append((row["max"] - v) / (abs(row["max"]) or 1))
    return min(ms)


def check(results: dict, spec=SPEC, unmet=UNMET) -> list[RowResult]:
    """Judge every spec row; `results` maps block name -> results dict."""
    rows = load_yaml(spec)["rows"]
    listed = {u["id"]: u["reason"] for u in load_yaml(unmet).get("unmet") or []}
    ids = {r["id"] for r in rows}
    out = []
    for bad in sorted(set(listed) - ids):
        out.append(RowResult({"id": bad, "text": "(listed in unmet.yaml)", "kind": "binding"}, "FAIL",
                             note="unmet.yaml names a row the spec table does not have"))
    for row in rows:
        res = results.get(row["block"])
        vals = _values(row, res) if (res and row.get("figure")) else []
        vals = [(w, v, _margin(row, v)) for w, v in vals]
        met = bool(vals) and all(m >= 0 for _, _, m in vals)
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
        out.append(RowResult(row, status, vals, note))
    return out


def _fmt(v, unit):
    if unit in ("A", "s", "A/V"):
        for scale, p in ((1e-6, "u"), (1e-9, "n"), (1e-3, "m")):
            if abs(v) >= scale or scale == 1e-9:
                return f"{v / scale:.4g} {p}{unit}"
    return f"{v:.4g} {unit}".strip()


def summary(r: RowResult) -> tuple:
    """(limit, worst value with where and count, margin) of a judged row, as text."""
    row, unit = r.row, r.row.get("unit", "")
    lim = " ".join(x for x in (f">= {_fmt(row['min'], unit)}" if row.get("min") is not None else "",
                               f"<= {_fmt(row['max'], unit)}" if row.get("max") is not None else "") if x)
    if not r.values:
        return lim or "-", "-", "-"
    w, v, m = min(r.values, key=lambda t: t[2])
    return lim or "-", f"{_fmt(v, unit)} ({w}; {len(r.values)} values)", f"{100 * m:+.1f}%"


def report(rr: list[RowResult]) -> str:
    """Human-readable table: each row, its limit, the brief's figure, the worst value and margin."""
    lines = [f"{'row':5s} {'status':12s} {'limit':22s} {'worst (where)':48s} {'margin':>8s}  brief / note"]
    for r in rr:
        lim, worst, marg = summary(r)
        lines.append(f"{r.row['id']:5s} {r.status:12s} {lim:22s} {worst:48s} {marg:>8s}  "
                     f"{r.row.get('brief', '')}{' / ' + r.note if r.note else ''}")
        lines.append(f"{'':5s} {r.row.get('text', '')}")
    return "\n".join(lines)


def unmet_report(unmet=UNMET) -> str:
    items = load_yaml(unmet).get("unmet") or []
    head = f"Unmet list ({Path(unmet).relative_to(ROOT)}): {len(items)} row(s); no release while it holds a row"
    return "\n".join([head] + [f"  {u['id']:5s} {u['reason']}" for u in items])


def passed(rr: list[RowResult]) -> bool:
    return not any(r.status == "FAIL" for r in rr)


def main(argv=None):
    """python -m belay.spec.check RESULTS.json [...]: print the table and the unmet list; exit 1 on a FAIL."""
    argv = sys.argv[1:] if argv is None else argv
    results = {}
    for p in argv:
        if not Path(p).is_file():
            raise SystemExit(f"results file {p} not found")
        r = json.loads(Path(p).read_text())
        results[r["block"]] = r
    rr = check(results)
    print(report(rr))
    print(unmet_report())
    ok = passed(rr)
    print("SPEC CHECK:", "PASS" if ok else "FAIL")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
