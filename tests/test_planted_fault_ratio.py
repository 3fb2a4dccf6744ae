"""Planted fault 'OTA_fb drawn with 5 units instead of 7' (tests/faults/fb_units.patch, applied to a
copy of the sources): besides LVS (tests/test_lossy_integrator_layout.py), the gm-ratio row must fail
when the extracted layout is re-simulated."""
from belay.cells import lossy_integrator as li
from belay.signoff.magic import magic_extract
from belay.sim import corners
from belay.sim import integrator_bench as bench
from belay.spec import check as spec
from faults.apply import patched_copy, run_in


def test_fb_units_fault_fails_ratio_row_post_layout(tools, tmp_path):
    sz = li.IntegratorSizing()
    gds = tmp_path / "fault.gds"
    copy = patched_copy("fb_units", tmp_path / "repo")
    run_in(copy, f"from belay.cells import lossy_integrator_layout as l; l.write_gds({str(gds)!r})")
    pex = magic_extract(gds, li.CELL, tmp_path / "pex", parasitics=True)
    fig = bench.measure(pex, li.CELL, corners.TYPICAL, tmp_path / "sim", sz)
    assert abs(fig["ratio"] - 0.725 * 5 / 7) < 0.03, fig  # the layout really has 5 fb units
    res = {"block": "lossy_integrator", "typical": corners.TYPICAL.name,
           "corners": {"post": {corners.TYPICAL.name: fig}}, "mc": {}, "counts": {}}
    rr = spec.check({"lossy_integrator": res})
    li1 = next(r for r in rr if r.row["id"] == "LI1")
    assert li1.status == "FAIL", spec.report([li1])
