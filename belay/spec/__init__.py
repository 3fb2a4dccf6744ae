"""The specification table (spec/spec.yaml) and its check (belay.spec.check)."""
from pathlib import Path

import yaml

from ..errors import BelayError

SPEC = Path(__file__).resolve().parents[2] / "spec" / "spec.yaml"


def bench_s(spec=SPEC) -> float:
    """The scroll benches' transient length (s) of rows B1a and B1b, which must agree."""
    spec = Path(spec)
    if not spec.is_file():
        raise BelayError(f"spec file {spec} not found")
    rows = {r.get("id"): r for r in (yaml.safe_load(spec.read_text()) or {}).get("rows") or []}
    got = {rid: (rows.get(rid) or {}).get("bench") for rid in ("B1a", "B1b")}
    for rid, v in got.items():
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not v > 0:
            raise BelayError(f"{spec}: row {rid} bench={v!r} must be a positive length in s")
    if got["B1a"] != got["B1b"]:
        raise BelayError(f"{spec}: rows B1a and B1b give different bench lengths {got['B1a']} and {got['B1b']} s")
    return float(got["B1a"])
