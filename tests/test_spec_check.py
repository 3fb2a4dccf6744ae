"""The spec checker: misses fail, listed rows stay quiet, a listed row that passes fails, stretch gates nothing."""
import pytest
import yaml

from belay.spec import check as spec

TYP = "tt_27C_1.8V"


def good_results(**over):
    fig = dict(ratio=0.72, tau=1.0e-7, isup=70e-6, lin_in=0.3, lin_fb=0.3)
    fig.update(over)
    return {"lossy_integrator": {
        "block": "lossy_integrator", "typical": TYP,
        "corners": {"pre": {TYP: dict(fig), "ss_100C_1.62V": dict(fig)}, "post": {TYP: dict(fig)}},
        "mc": {"pre": [dict(fig, seed=1), dict(fig, seed=2)], "post": [dict(fig, seed=1)]},
        "signoff": {"drc_magic": 0, "drc_klayout": 0, "lvs_ok": 1, "c_int_rel": 1.0, "c_par_frac": 0.05}}}


def status(rr, rid):
    return next(r.status for r in rr if r.row["id"] == rid)


def test_committed_table_passes_good_results():
    rr = spec.check(good_results())
    assert spec.passed(rr), spec.report(rr)
    assert status(rr, "LI1") == "pass" and status(rr, "B4") == "unmet" and status(rr, "S1") == "not measured"


@pytest.mark.parametrize("over, rid", [(dict(ratio=0.60), "LI1"), (dict(tau=0.3e-6), "LI2"),
                                       (dict(isup=120e-6), "LI3"), (dict(lin_fb=0.15), "LI4b")])
def test_a_miss_fails(over, rid):
    rr = spec.check(good_results(**over))
    assert status(rr, rid) == "FAIL" and not spec.passed(rr)


def test_one_mc_sample_off_fails_the_ratio_row():
    res = good_results()
    res["lossy_integrator"]["mc"]["post"].append(dict(ratio=0.78, seed=7))
    assert status(spec.check(res), "LI1") == "FAIL"


def test_lvs_or_drc_miss_fails():
    res = good_results()
    res["lossy_integrator"]["signoff"].update(lvs_ok=0, drc_magic=3)
    rr = spec.check(res)
    assert status(rr, "LI6") == "FAIL" and status(rr, "LI5a") == "FAIL"


def test_listed_row_that_passes_fails(tmp_path):
    unmet = tmp_path / "unmet.yaml"
    unmet.write_text(yaml.safe_dump({"unmet": [{"id": "LI1", "reason": "test"}]}))
    rr = spec.check(good_results(), unmet=unmet)
    assert status(rr, "LI1") == "FAIL" and not spec.passed(rr)


def test_unmeasured_binding_row_not_listed_fails(tmp_path):
    unmet = tmp_path / "unmet.yaml"
    unmet.write_text(yaml.safe_dump({"unmet": []}))
    rr = spec.check(good_results(), unmet=unmet)
    assert status(rr, "B1a") == "FAIL" and status(rr, "S2") == "not measured"


def test_unmet_list_naming_unknown_row_fails(tmp_path):
    unmet = tmp_path / "unmet.yaml"
    unmet.write_text(yaml.safe_dump({"unmet": [{"id": "ZZ9", "reason": "typo"}]}))
    assert not spec.passed(spec.check(good_results(), unmet=unmet))


def test_missing_spec_file_is_named(tmp_path):
    with pytest.raises(Exception, match="nothere.yaml"):
        spec.check(good_results(), spec=tmp_path / "nothere.yaml")
