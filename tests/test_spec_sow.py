"""The spec table and its run conditions held against the statement of work itself (tests/fixtures/
statement-of-work.txt, copied by `make fixtures`, never retyped): every binding and stretch row of
the statement of work is in spec/spec.yaml with exactly its figure, on the same side, with the
same sample count and the same scroll-bench length; its words quoted exactly; the process
corners, temperatures, supplies and Monte Carlo counts exactly the statement of work's. ANY
difference fails, in either direction and by any amount; each way of differing is planted below
on a copy of the table and must fail."""
import copy
import math
import re
from pathlib import Path

import pytest
import yaml

from belay.errors import BelayError
from belay.sim import corners as cn
from belay.spec import check as spec

SOW = (Path(__file__).parent / "fixtures" / "statement-of-work.txt").read_text()
FLAT = re.sub(r"\s+", " ", SOW.replace("\n>", "\n"))


def _find(pattern, text=SOW):
    m = re.search(pattern, re.sub(r"\s+", " ", text))
    if not m:
        raise AssertionError(f"the statement of work no longer says {pattern!r}")
    return m.groups()


def sow_rows(text=SOW) -> dict:
    """The rows' limits as the statement of work words them: id -> {min, max, of, bench} (only the
    keys it gives), binding and stretch."""
    pct = lambda s: float(s) / 100
    n, of = _find(r"At 1\.62 V, (\d+) of (\d+) Monte Carlo samples show seven scrolls", text)
    bench = float(*_find(r"each show the selected number of scrolls in a (\d+) us transient at all corners", text)) / 1e6
    _find(r"with zero failures in Monte Carlo", text)
    _find(r"Lyapunov exponent estimated from the extracted waveforms", text)
    lo, hi = _find(r"The reference starts for supply ramps from (\d+) us to (\d+) us", text)
    assert (lo, hi) == ("1", "100"), "the start-up ramps changed"
    ref = pct(*_find(r"reference current stays within \+/-(\d+)%", text))
    return {
        "B1a": {"max": 0, "bench": bench},
        "B1b": {"min": int(n), "of": int(of), "bench": bench},
        "B2": {"max": pct(*_find(r"PWL breakpoints and plateaus are within (\d+)% of ideal", text))},
        "B3": {"max": pct(*_find(r"gm ratios are within (\d+)% of target", text))},
        "B4": {"max": float(*_find(r"Total supply current is at most ([\d.]+) mA", text)) * 1e-3},
        "B5a": {"min": -ref, "max": ref},
        "B5b": {"max": pct(*_find(r"3-sigma error of the mirror copies is at most (\d+)%", text))},
        "B6": {"max": 0},
        "S1": {"max": float(*_find(r"area at most ([\d.]+) mm2", text))},
        "S2": {},
    }


STRETCH = ("S1", "S2")


def sow_conditions(text=SOW) -> dict:
    procs, t0, t1 = _find(r"covers ([A-Z, and]+) at (-?\d+) and (-?\d+) C", text)
    ci, v_mc, full = _find(r"with (\d+) fixed-seed Monte Carlo runs at ([\d.]+) V in CI and (\d+) runs by make mc", text)
    vdd, vlow = _find(r"on a ([\d.]+) V supply and must still work at ([\d.]+) V", text)
    return dict(fet=[p.lower() for p in re.findall(r"[A-Z]{2}", procs)], temp=[float(t0), float(t1)],
                vdd=[float(vlow), float(vdd)], mc_vdd=float(v_mc), mc_ci=int(ci), mc_full=int(full))


def _same(a, b) -> bool:
    return (a is None and b is None) or (a is not None and b is not None and not isinstance(a, bool)
                                         and math.isclose(a, b, rel_tol=1e-12, abs_tol=0))


def violations(sp: dict, text: str = SOW) -> list:
    """Every way the spec dict `sp` (spec.yaml loaded) differs from the statement of work `text`."""
    out = []
    rows = {r["id"]: r for r in sp["rows"]}
    flat = re.sub(r"\s+", " ", text.replace("\n>", "\n"))
    for rid, lim in sow_rows(text).items():
        row = rows.get(rid)
        kind = "stretch" if rid in STRETCH else "binding"
        if row is None or row.get("kind") != kind:
            out.append(f"{rid}: {kind} row of the statement of work missing from the spec")
            continue
        for key in ("min", "max", "of", "bench"):
            if not _same(row.get(key), lim.get(key)):
                out.append(f"{rid}: {key} is {row.get(key)!r} in the spec, {lim.get(key)!r} in the statement of work")
        if "revised" in row:
            out.append(f"{rid}: marked revised; the statement of work's figure never changes")
        if not row.get("sow") or re.sub(r"\s+", " ", row["sow"]) not in flat:
            out.append(f"{rid}: its sow text {row.get('sow')!r} is not the statement of work's words")
    b1b = rows.get("B1b", {}).get("scope", {})
    if not (b1b.get("share") and b1b.get("views") == ["post"]):
        out.append(f"B1b: scope {b1b} does not judge the extracted Monte Carlo samples as a share")
    b1a = rows.get("B1a", {}).get("scope", {})
    if b1a.get("corners", "all") != "all" or "post" not in b1a.get("views", []):
        out.append(f"B1a: scope {b1a} is not every corner after extraction")
    sc, c = sow_conditions(text), sp["conditions"]
    full = c["full"]
    for key in ("fet", "temp", "vdd"):
        if sorted(map(float, full[key]) if key != "fet" else full[key]) != sorted(sc[key]):
            out.append(f"full corners {key} {full[key]} are not the statement of work's {sc[key]}")
    if sorted(full.get("rc", [])) != ["hh", "ll"]:
        out.append("full corners lack the kit's R/C corners ll and hh (the blocks use res_xhigh_po and MiM)")
    if c["typical"] != ["tt", 27, 1.8]:
        out.append(f"typical corner {c['typical']} is not tt, 27 C, 1.8 V")
    ci = [tuple(x) for x in c["ci"]]
    if tuple(c["typical"]) not in ci:
        out.append("CI corners lack the typical corner")
    extreme = [x for x in ci if x[0] in sc["fet"] and x[0] != "tt" and x[1] in sc["temp"]]
    if len(extreme) < 2 or not any(x[2] == sc["vdd"][0] for x in extreme):
        out.append(f"CI corners {ci} lack two extreme FET corners at the statement of work's temperatures "
                   f"(one at {sc['vdd'][0]} V)")
    if not {x[0] for x in ci} >= {"ll", "hh"}:
        out.append(f"CI corners {ci} lack the R/C corners ll and hh")
    mc = c["mc"]
    if set(mc) != {"corner", "ci", "full"}:
        out.append(f"Monte Carlo conditions {sorted(mc)} hold more than the corner and the two counts")
    if not str(mc["corner"][0]).endswith("_mm") or mc["corner"][2] != sc["mc_vdd"]:
        out.append(f"Monte Carlo corner {mc['corner']} is not a mismatch corner at {sc['mc_vdd']} V")
    if mc.get("ci") != sc["mc_ci"] or mc.get("full") != sc["mc_full"]:
        out.append(f"Monte Carlo counts {mc.get('ci')}/{mc.get('full')} are not the statement of work's "
                   f"{sc['mc_ci']}/{sc['mc_full']}")
    want = {"short": ("ci", "ci"), "corners": ("full", "ci"), "mc": ("ci", "full"), "full": ("full", "full")}
    for mode, (corners, seeds) in want.items():
        got = sp.get("modes", {}).get(mode, {})
        if (got.get("corners"), got.get("mc")) != (corners, seeds):
            out.append(f"mode {mode!r} runs {got} instead of corners {corners!r}, Monte Carlo {seeds!r}")
    return out


SPEC = spec.load_spec(spec.SPEC)


def test_spec_holds_the_statement_of_work():
    assert violations(SPEC) == []


def test_corner_lists_built_from_the_spec():
    c = cn.conditions()
    names = {x.name for x in c["full"]}
    for p in ("tt", "ss", "ff", "sf", "ll", "hh"):
        for t in ("m20", "100"):
            for v in ("1.62", "1.8"):
                assert f"{p}_{t}C_{v}V" in names, f"{p} {t} C {v} V not in the full corner list"
    assert len(names) == 25
    assert c["modes"]["short"] == (c["short"], 40) and c["modes"]["full"] == (c["full"], 500)
    assert c["modes"]["mc"] == (c["short"], 500) and c["modes"]["corners"] == (c["full"], 40)
    assert c["mc_corner"].name == "tt_mm_27C_1.62V" and c["mc_corner"].mismatch
    raw = SPEC["conditions"]
    assert [(x.process, x.temp, x.vdd) for x in c["short"]] == [tuple(x) for x in raw["ci"]], \
        "the CI corner list built by belay.sim.corners is not the spec's conditions.ci"
    assert (cn.TYPICAL, cn.SHORT, cn.FULL, cn.MC_CORNER) == (c["typical"], c["short"], c["full"], c["mc_corner"])


def test_every_block_runs_the_statement_of_works_counts():
    """No block runs its own Monte Carlo counts: 40 in CI and 500 by make mc for each."""
    from belay import blocks as bl
    for name in list(bl.BLOCKS) + ["oscillator", "bias"]:
        assert [cn.run_conditions(m, name)[1] for m in ("short", "mc", "corners", "full")] == [40, 500, 40, 500], name


def _row(sp, rid):
    return next(r for r in sp["rows"] if r["id"] == rid)


def _scaled(rid, key, f):
    return lambda sp: _row(sp, rid).update({key: _row(sp, rid)[key] * f})


MUTATIONS = {
    # a limit moved by any amount, either way
    "B4 max up 0.1 %": (_scaled("B4", "max", 1.001), "B4: max"),
    "B4 max down 0.1 %": (_scaled("B4", "max", 0.999), "B4: max"),
    "B2 max doubled": (_scaled("B2", "max", 2.0), "B2: max"),
    "B2 max 10.01 %": (lambda sp: _row(sp, "B2").update(max=0.1001), "B2: max"),
    "B3 max 9.99 %": (lambda sp: _row(sp, "B3").update(max=0.0999), "B3: max"),
    "B5a min -24 %": (lambda sp: _row(sp, "B5a").update(min=-0.24), "B5a: min"),
    "B5a max 26 %": (lambda sp: _row(sp, "B5a").update(max=0.26), "B5a: max"),
    "B5b max 3.1 %": (lambda sp: _row(sp, "B5b").update(max=0.031), "B5b: max"),
    "B6 max 1 failure": (lambda sp: _row(sp, "B6").update(max=1), "B6: max"),
    "B1a max 1 code": (lambda sp: _row(sp, "B1a").update(max=1), "B1a: max"),
    "S1 area 0.26 mm2": (lambda sp: _row(sp, "S1").update(max=0.26), "S1: max"),
    # a side changed
    "min stored as max": (lambda sp: _row(sp, "B5a").update(max=_row(sp, "B5a").pop("min")), "B5a: min"),
    "max stored as min": (lambda sp: _row(sp, "B2").update(min=_row(sp, "B2").pop("max")), "B2: min"),
    "a min added": (lambda sp: _row(sp, "B4").update(min=0.0), "B4: min"),
    "B1b as max": (lambda sp: _row(sp, "B1b").update(max=_row(sp, "B1b").pop("min")), "B1b: min"),
    # counts
    "B1b 37 of 40": (lambda sp: _row(sp, "B1b").update(min=37), "B1b: min"),
    "B1b 38 of 39": (lambda sp: _row(sp, "B1b").update(of=39), "B1b: of"),
    "B1b of dropped": (lambda sp: _row(sp, "B1b").pop("of"), "B1b: of"),
    "B1b judged per sample": (lambda sp: _row(sp, "B1b").update(scope={"count": True, "views": ["post"]}), "share"),
    # bench lengths
    "bench 200 us": (lambda sp: _row(sp, "B1a").update(bench=2e-4), "B1a: bench"),
    "bench 100.01 us": (lambda sp: _row(sp, "B1b").update(bench=1.0001e-4), "B1b: bench"),
    "bench 99.99 us": (lambda sp: _row(sp, "B1a").update(bench=0.9999e-4), "B1a: bench"),
    "bench missing": (lambda sp: _row(sp, "B1b").pop("bench"), "B1b: bench"),
    # rows, words, revisions
    "binding row missing": (lambda sp: sp["rows"].remove(_row(sp, "B6")), "B6"),
    "stretch row missing": (lambda sp: sp["rows"].remove(_row(sp, "S2")), "S2"),
    "binding row as stretch": (lambda sp: _row(sp, "B3").update(kind="stretch"), "B3"),
    "a revision": (lambda sp: _row(sp, "B4").update(revised={"from": 1e-3, "reason": "x"}), "revised"),
    "words changed": (lambda sp: _row(sp, "B4").update(sow="Total supply current is at most 2 mA."), "words"),
    "words missing": (lambda sp: _row(sp, "B2").pop("sow"), "words"),
    # corners and counts of the run conditions
    "full corners lose SF": (lambda sp: sp["conditions"]["full"]["fet"].remove("sf"), "fet"),
    "full corners gain FS": (lambda sp: sp["conditions"]["full"]["fet"].append("fs"), "fet"),
    "full corners lose 100 C": (lambda sp: sp["conditions"]["full"]["temp"].remove(100), "temp"),
    "full corners at -40 C": (lambda sp: sp["conditions"]["full"].update(temp=[-40, 100]), "temp"),
    "full corners lose 1.62 V": (lambda sp: sp["conditions"]["full"]["vdd"].remove(1.62), "vdd"),
    "full corners at 1.65 V": (lambda sp: sp["conditions"]["full"].update(vdd=[1.65, 1.8]), "vdd"),
    "R/C corners dropped": (lambda sp: sp["conditions"]["full"].pop("rc"), "R/C"),
    "CI corners all typical process": (lambda sp: sp["conditions"].update(
        ci=[["tt", 27, 1.8], ["tt", 100, 1.62], ["tt", -20, 1.8], ["hh", 100, 1.62], ["ll", -20, 1.8]]), "CI corners"),
    "CI corners without R/C": (lambda sp: sp["conditions"].update(ci=sp["conditions"]["ci"][:3]), "R/C"),
    "MC at tt": (lambda sp: sp["conditions"]["mc"].update(corner=["tt", 27, 1.62]), "mismatch"),
    "MC at 1.8 V": (lambda sp: sp["conditions"]["mc"].update(corner=["tt_mm", 27, 1.8]), "mismatch"),
    "CI MC count 39": (lambda sp: sp["conditions"]["mc"].update(ci=39), "counts"),
    "CI MC count 41": (lambda sp: sp["conditions"]["mc"].update(ci=41), "counts"),
    "CI MC count 20": (lambda sp: sp["conditions"]["mc"].update(ci=20), "counts"),
    "full MC count 499": (lambda sp: sp["conditions"]["mc"].update(full=499), "counts"),
    "full MC count 200": (lambda sp: sp["conditions"]["mc"].update(full=200), "counts"),
    "a block's own counts": (lambda sp: sp["conditions"]["mc"].update(blocks={"belay_pwl": {"ci": 20, "full": 200}}),
                             "more than"),
    "short mode without CI seeds": (lambda sp: sp["modes"]["short"].update(mc="none"), "short"),
}


@pytest.mark.parametrize("name", list(MUTATIONS))
def test_each_difference_from_the_statement_of_work_is_caught(name):
    fn, word = MUTATIONS[name]
    sp = copy.deepcopy(SPEC)
    fn(sp)
    v = violations(sp)
    assert v and any(word in x for x in v), f"{name}: not caught ({v})"


def test_the_statement_of_works_own_figures_pass_and_only_they():
    """Each row's figure, restored from the statement of work onto a copy whose rows were all
    moved, makes the copy pass again: the test compares values, not the file's text."""
    sp = copy.deepcopy(SPEC)
    for rid, lim in sow_rows().items():
        for k, v in lim.items():
            _row(sp, rid)[k] = v + 1 if k == "of" else v * 3 if v else 1
    assert len(violations(sp)) == 13  # every figure of every row
    for rid, lim in sow_rows().items():
        _row(sp, rid).update(lim)
    assert violations(sp) == []


def test_every_sow_quote_is_the_statement_of_works_words():
    for r in SPEC["rows"]:
        if r.get("sow"):
            assert re.sub(r"\s+", " ", r["sow"]) in FLAT, r["id"]
        else:
            assert r.get("basis") and not r["id"].startswith(("B", "S")), f"{r['id']}: no sow words and no basis"


def test_the_model_judges_at_the_specifications_bench():
    """The model's short gate and the PWL's P(7) read the bench of rows B1a and B1b (100 us)."""
    from belay import design
    from belay.spec import bench_s
    d = design.load()
    assert bench_s() == _row(SPEC, "B1a")["bench"] == _row(SPEC, "B1b")["bench"] == 1e-4
    assert design.t_sow(d) == pytest.approx(1e-4 / d["tau_s"])


@pytest.mark.parametrize("fn, word", [
    (lambda sp: _row(sp, "B1a").update(bench=2e-4), "different bench"),
    (lambda sp: _row(sp, "B1b").update(bench="100u"), "bench='100u'"),
    (lambda sp: _row(sp, "B1a").pop("bench"), "bench=None"),
])
def test_a_bad_bench_is_named(tmp_path, fn, word):
    from belay.spec import bench_s
    sp = copy.deepcopy(SPEC)
    fn(sp)
    f = tmp_path / "spec.yaml"
    f.write_text(yaml.safe_dump(sp))
    with pytest.raises(BelayError, match=re.escape(word)):
        bench_s(f)


def test_spec_file_has_the_statement_of_works_rows_first():
    ids = [r["id"] for r in yaml.safe_load(spec.SPEC.read_text())["rows"]]
    assert ids[:10] == ["B1a", "B1b", "B2", "B3", "B4", "B5a", "B5b", "B6", "S1", "S2"]


def test_no_revision_machinery_is_left():
    root = Path(__file__).resolve().parents[1]
    for p in list((root / "belay").rglob("*.py")) + [root / "spec" / "spec.yaml", root / "spec" / "design.yaml"]:
        text = p.read_text()
        assert not re.search(r"revised|revision_text", text), f"{p} still revises a limit"


def test_the_pwl_budget_rows_carry_the_designs_budget():
    """PM1-PM3 are the design's budget (spec/design.yaml errors), said so in their basis; PM4 the
    model's forecast from the block's measured errors, at least 0.99."""
    from belay import design
    e = design.load()["errors"]
    for rid, key in (("PM1", "breakpoint"), ("PM2", "height"), ("PM3", "slope"), ("PM5", "offset_a"), ("PM6", "gain_d1")):
        r = _row(SPEC, rid)
        assert r["max"] == e[key], rid
        assert "not a limit of the specification" in r["basis"] and f"errors.{key}" in r["basis"], rid
    d = design.load()
    ps1 = _row(SPEC, "PS1")  # settling to 10 % of a first-order lag at the design's allowed PWL lag
    assert ps1["max"] == pytest.approx(math.log(10) * d["speed"]["pwl_lag_tau"] * d["tau_s"], rel=1e-3)
    assert "speed.pwl_lag_tau" in ps1["basis"] and "not a limit of the specification" in ps1["basis"]
    pm4 = _row(SPEC, "PM4")
    assert pm4["min"] == 0.99 and pm4["figure"] == "p7_measured_errors" and pm4["scope"]["views"] == ["pre"]
