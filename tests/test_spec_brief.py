"""The spec table and its run conditions held against the brief itself (tests/fixtures/
statement-of-work.txt, copied by `make fixtures`, never retyped): every binding row of the
brief is in spec/spec.yaml with the brief's limit on the same side and the brief's bench length
(rows B1a, B1b), each row revised at most once (one `revised` mapping naming the field, from the
brief's own figure, with a reason) by at most 2x (counts not at all); the CI and full corner lists and the Monte Carlo
corner and counts are the brief's. Each way of breaking that must fail (tested below)."""
import copy
import math
import re
from pathlib import Path

import pytest
import yaml

from belay.sim import corners as cn
from belay.spec import check as spec

BRIEF = (Path(__file__).parent / "fixtures" / "statement-of-work.txt").read_text()
COUNT_UNITS = ("codes", "samples", "failures")


def _find(pattern, text):
    m = re.search(pattern, re.sub(r"\s+", " ", text))
    if not m:
        raise AssertionError(f"the brief no longer says {pattern!r}")
    return m.groups()


def brief_rows(text) -> dict:
    """The binding rows' limits as the brief words them: id -> {min, max, of}."""
    pct = lambda s: float(s) / 100
    n, of = _find(r"At 1\.62 V, (\d+) of (\d+) Monte Carlo samples show seven scrolls", text)
    bench = float(*_find(r"each show the selected number of scrolls in a (\d+) us transient at all corners", text)) / 1e6
    _find(r"with zero failures in Monte Carlo", text)
    return {
        "B1a": {"max": 0, "bench": bench},
        "B1b": {"min": int(n), "of": int(of), "bench": bench},
        "B2": {"max": pct(*_find(r"PWL breakpoints and plateaus are within (\d+)% of ideal", text))},
        "B3": {"max": pct(*_find(r"gm ratios are within (\d+)% of target", text))},
        "B4": {"max": float(*_find(r"Total supply current is at most ([\d.]+) mA", text)) * 1e-3},
        "B5a": dict(zip(("min", "max"), (lambda p: (-p, p))(pct(*_find(r"reference current stays within \+/-(\d+)%", text))))),
        "B5b": {"max": pct(*_find(r"3-sigma error of the mirror copies is at most (\d+)%", text))},
        "B6": {"max": 0},
    }


def brief_conditions(text) -> dict:
    procs, t0, t1 = _find(r"covers ([A-Z, and]+) at (-?\d+) and (-?\d+) C", text)
    ci, v_mc, full = _find(r"with (\d+) fixed-seed Monte Carlo runs at ([\d.]+) V in CI and (\d+) runs by make mc", text)
    vdd, vlow = _find(r"on a ([\d.]+) V supply and must still work at ([\d.]+) V", text)
    return dict(fet=[p.lower() for p in re.findall(r"[A-Z]{2}", procs)], temp=[float(t0), float(t1)],
                vdd=[float(vlow), float(vdd)], mc_vdd=float(v_mc), mc_ci=int(ci), mc_full=int(full),
                stretch_area_mm2=float(*_find(r"area at most ([\d.]+) mm2", text)))


def violations(sp: dict, text: str = BRIEF) -> list:
    """What in the spec dict `sp` (spec.yaml loaded) departs from the brief `text`."""
    out = []
    rows = {r["id"]: r for r in sp["rows"]}
    for rid, lim in brief_rows(text).items():
        row = rows.get(rid)
        if row is None or row.get("kind") != "binding":
            out.append(f"{rid}: binding row of the brief missing from the spec")
            continue
        rev = row.get("revised")
        if rev is not None and not isinstance(rev, dict):
            out.append(f"{rid}: revised more than once ({rev!r}); a limit changes once")
            rev = {}
        rev = rev or {}
        changed = []
        for side in ("min", "max", "bench"):
            b, s = lim.get(side), row.get(side)
            if (b is None) != (s is None):
                out.append(f"{rid}: the brief has {'a' if b is not None else 'no'} {side}, the spec "
                           f"{'has' if s is not None else 'has none'}")
                continue
            if b is None or math.isclose(s, b, rel_tol=1e-9):
                continue
            changed.append(side)
            if side != "bench" and (row.get("unit") in COUNT_UNITS or b == 0):
                out.append(f"{rid}: {side} {s} is not the brief's {b} (a count is not revised)")
            elif not rev.get("reason") or rev.get("field", side) != side:
                out.append(f"{rid}: {side} {s} differs from the brief's {b} with no revision of {side} (field, from, reason)")
            elif not isinstance(rev.get("from"), (int, float)) or not math.isclose(rev["from"], b, rel_tol=1e-9):
                out.append(f"{rid}: {side} revised from {rev.get('from')}, not from the brief's {b}: a revision of a "
                           "revision is a second one")
            elif not (0.5 <= s / b <= 2.0):
                out.append(f"{rid}: {side} {s} moved past 2x from the brief's {b}")
        if len(changed) > 1:
            out.append(f"{rid}: {', '.join(changed)} all differ from the brief; a row is revised once")
        if rev and not changed:
            out.append(f"{rid}: marked revised but every figure is the brief's")
        if lim.get("of") is not None and row.get("of") != lim["of"]:
            out.append(f"{rid}: {row.get('of')} samples, the brief's {lim['of']}")
    s1 = rows.get("S1") or {}
    if s1.get("kind") != "stretch" or s1.get("max") != brief_conditions(text)["stretch_area_mm2"]:
        out.append("S1: stretch row of the brief (area) missing or changed")
    bc, c = brief_conditions(text), sp["conditions"]
    full = c["full"]
    for key in ("fet", "temp", "vdd"):
        missing = set(bc[key]) - set(map(type(bc[key][0]), full[key]))
        if missing:
            out.append(f"full corners lack the brief's {key} {sorted(missing)}")
    if not {"ll", "hh"} <= set(full.get("rc", [])):
        out.append("full corners lack the kit's R/C corners ll and hh (the blocks use res_xhigh_po and MiM)")
    if c["typical"] != ["tt", 27, 1.8]:
        out.append(f"typical corner {c['typical']} is not tt, 27 C, 1.8 V")
    ci = [tuple(x) for x in c["ci"]]
    if tuple(c["typical"]) not in ci:
        out.append("CI corners lack the typical corner")
    extreme = [x for x in ci if x[0] in bc["fet"] and x[0] != "tt" and x[1] in bc["temp"]]
    if len(extreme) < 2 or not any(x[2] == bc["vdd"][0] for x in extreme):
        out.append(f"CI corners {ci} lack two extreme FET corners at the brief's temperatures (one at "
                   f"{bc['vdd'][0]} V)")
    mc = c["mc"]
    if not str(mc["corner"][0]).endswith("_mm") or mc["corner"][2] != bc["mc_vdd"]:
        out.append(f"Monte Carlo corner {mc['corner']} is not a mismatch corner at {bc['mc_vdd']} V")
    if mc["ci"] != bc["mc_ci"] or mc["full"] != bc["mc_full"]:
        out.append(f"Monte Carlo counts {mc['ci']}/{mc['full']} are not the brief's {bc['mc_ci']}/{bc['mc_full']}")
    want = {"short": ("ci", "ci"), "corners": ("full", "ci"), "mc": ("ci", "full"), "full": ("full", "full")}
    for mode, (corners, seeds) in want.items():
        got = sp.get("modes", {}).get(mode, {})
        if (got.get("corners"), got.get("mc")) != (corners, seeds):
            out.append(f"mode {mode!r} runs {got} instead of corners {corners!r}, Monte Carlo {seeds!r}")
    return out


SPEC = spec.load_yaml(spec.SPEC)


def test_spec_holds_the_brief():
    assert violations(SPEC) == []


def test_corner_lists_built_from_the_spec():
    c = cn.conditions()
    names = {x.name for x in c["full"]}
    for p in ("tt", "ss", "ff", "sf", "ll", "hh"):
        for t in ("m20", "100"):
            for v in ("1.62", "1.8"):
                assert f"{p}_{t}C_{v}V" in names, f"{p} {t} C {v} V not in the full corner list"
    assert c["modes"]["short"] == (c["short"], 40) and c["modes"]["full"] == (c["full"], 500)
    assert c["modes"]["mc"] == (c["short"], 500) and c["modes"]["corners"] == (c["full"], 40)
    assert c["mc_corner"].name == "tt_mm_27C_1.62V" and c["mc_corner"].mismatch
    raw = SPEC["conditions"]
    assert [(x.process, x.temp, x.vdd) for x in c["short"]] == [tuple(x) for x in raw["ci"]], \
        "the CI corner list built by belay.sim.corners is not the spec's conditions.ci"
    assert (cn.TYPICAL, cn.SHORT, cn.FULL, cn.MC_CORNER) == (c["typical"], c["short"], c["full"], c["mc_corner"])


def _mutated(fn):
    sp = copy.deepcopy(SPEC)
    fn(sp)
    return violations(sp)


def _row(sp, rid):
    return next(r for r in sp["rows"] if r["id"] == rid)


MUTATIONS = {
    "limit moved past 2x": (lambda sp: _row(sp, "B4").update(max=2.5e-3, revised={"from": 1e-3, "reason": "x"}), "B4"),
    "limit moved without a reason": (lambda sp: _row(sp, "B3").update(max=0.12), "B3"),
    "min stored as max": (lambda sp: _row(sp, "B5a").pop("min"), "B5a"),
    "max stored as min": (lambda sp: _row(sp, "B2").update(min=_row(sp, "B2").pop("max")), "B2"),
    "count revised": (lambda sp: _row(sp, "B1b").update(min=30, revised={"from": 38, "reason": "x"}), "B1b"),
    "bench past 2x": (lambda sp: _row(sp, "B1a").update(bench=4.5e-4, revised={"field": "bench", "from": 1e-4,
                                                                            "reason": "x"}), "B1a"),
    "bench revised without a reason": (lambda sp: _row(sp, "B1a").update(bench=2e-4, revised={"field": "bench",
                                                                                             "from": 1e-4}), "B1a"),
    "bench missing": (lambda sp: _row(sp, "B1b").pop("bench"), "B1b"),
    "revised twice (a list)": (lambda sp: _row(sp, "B3").update(max=0.12, revised=[
        {"from": 0.1, "reason": "a"}, {"from": 0.12, "reason": "b"}]), "more than once"),
    "revised twice (from a revised figure)": (lambda sp: _row(sp, "B3").update(
        max=0.15, revised={"from": 0.12, "reason": "second"}), "revision of a revision"),
    "two figures of a row revised": (lambda sp: _row(sp, "B1a").update(
        max=1, revised={"field": "bench", "from": 1e-4, "reason": "x"}), "B1a"),
    "revision naming the wrong field": (lambda sp: _row(sp, "B4").update(
        max=1.5e-3, revised={"field": "min", "from": 1e-3, "reason": "x"}), "no revision"),
    "revised without a change": (lambda sp: _row(sp, "B5b").update(revised={"from": 0.03, "reason": "x"}), "B5b"),
    "sample count changed": (lambda sp: _row(sp, "B1b").update(of=20), "B1b"),
    "brief row missing": (lambda sp: sp["rows"].remove(_row(sp, "B6")), "B6"),
    "stretch row changed": (lambda sp: _row(sp, "S1").update(max=0.5), "S1"),
    "full corners lose SF": (lambda sp: sp["conditions"]["full"]["fet"].remove("sf"), "fet"),
    "full corners lose 100 C": (lambda sp: sp["conditions"]["full"]["temp"].remove(100), "temp"),
    "full corners lose 1.62 V": (lambda sp: sp["conditions"]["full"]["vdd"].remove(1.62), "vdd"),
    "R/C corners dropped": (lambda sp: sp["conditions"]["full"].pop("rc"), "R/C"),
    "CI corners all typical process": (lambda sp: sp["conditions"].update(
        ci=[["tt", 27, 1.8], ["tt", 100, 1.62], ["tt", -20, 1.8]]), "CI corners"),
    "MC at tt": (lambda sp: sp["conditions"]["mc"].update(corner=["tt", 27, 1.62]), "mismatch"),
    "MC at 1.8 V": (lambda sp: sp["conditions"]["mc"].update(corner=["tt_mm", 27, 1.8]), "mismatch"),
    "CI MC count 20": (lambda sp: sp["conditions"]["mc"].update(ci=20), "counts"),
    "full MC count 200": (lambda sp: sp["conditions"]["mc"].update(full=200), "counts"),
    "short mode without CI seeds": (lambda sp: sp["modes"]["short"].update(mc="none"), "short"),
}


@pytest.mark.parametrize("name", list(MUTATIONS))
def test_each_departure_from_the_brief_is_caught(name):
    fn, word = MUTATIONS[name]
    v = _mutated(fn)
    assert v and any(word in x for x in v), f"{name}: not caught ({v})"


def test_a_revision_within_2x_with_its_reason_is_allowed():
    v = _mutated(lambda sp: _row(sp, "B4").update(max=1.5e-3, revised={"from": 1e-3, "reason": "hand analysis"}))
    assert v == []


@pytest.mark.parametrize("factor, ok", [(2.0, True), (2.02, False), (0.5, True), (0.495, False)])
def test_a_revision_is_held_at_2x_on_both_sides(factor, ok):
    """Just inside 2x passes, just past fails, for a limit (B2) and for the bench length (B1a)."""
    for rid, key, b in (("B2", "max", 0.10), ("B1a", "bench", 1e-4)):
        rev = {"from": b, "reason": "hand analysis"} | ({"field": "bench"} if key == "bench" else {})
        v = _mutated(lambda sp, rid=rid, key=key, b=b, rev=rev: _row(sp, rid).update({key: b * factor, "revised": rev}))
        assert (v == []) == ok, (rid, factor, v)


def test_the_revised_bench_is_the_designs():
    """Rows B1a and B1b name the bench length spec/design.yaml gives the scroll benches."""
    from belay import design
    d = design.load()
    for rid in ("B1a", "B1b"):
        assert _row(SPEC, rid)["bench"] == d["t_bench_s"], rid


def test_spec_file_is_yaml_with_the_brief_rows_first():
    ids = [r["id"] for r in yaml.safe_load(spec.SPEC.read_text())["rows"]]
    assert ids[:8] == ["B1a", "B1b", "B2", "B3", "B4", "B5a", "B5b", "B6"]


def test_the_revision_prints_beside_the_briefs_figure():
    """The spec check's table shows each revised row's brief figure, new figure and reason."""
    txt = spec.revision_text(_row(SPEC, "B1a"))
    assert txt.startswith("revised once: bench 100 us (brief) -> 200 us: ") and "tau" in txt
    assert spec.revision_text(_row(SPEC, "B4")) == ""
