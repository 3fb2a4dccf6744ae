"""The statement of work's planted PWL faults, as patches (tests/faults/m2_mult.patch,
en_short.patch) applied to a copy of the sources, must be caught by the rows
that should catch them when the schematic is simulated (one ngspice run each, TT 27 C 1.8 V):
  * 'm2_mult' (every cell's M2 at multiplicity 4 instead of 12): the breakpoint rows fail: PW1
    and B2's own limit (B2 stays in the unmet list until the layout exists, so its values are held),
    and the model's forecast of row B1a for code 7 with that corner's errors (row PF1);
  * 'en_short' (EN3 shorted to VDD): the decoder's truth-table row PW5 fails, and B2's limit too
    (code 2..4 grow a fourth cell).
Both return in the oscillator's scroll row and in LVS once the layout exists."""
import pytest

from belay.cells import pwl
from belay.sim import corners
from belay.sim import pwl_bench as pb
from belay.spec import check as spec
from faults.apply import patched_copy, run_in


def _judge(fault, tmp_path, forecast_codes=()):
    sz = pwl.PwlSizing()
    nl = tmp_path / "pwl.spice"
    copy = patched_copy(fault, tmp_path / "repo")
    run_in(copy, f"from belay.cells import pwl; pwl.write_netlist({str(nl)!r})")
    fig = pb.measure(nl, pwl.CELL, corners.TYPICAL, tmp_path / "sim", sz, extras=False)
    if forecast_codes:  # the model's forecast of row B1a with this corner's errors (row PF1)
        from belay import design
        fig.update(pb.forecast({corners.TYPICAL.name: fig}, design.load(), codes=forecast_codes)[corners.TYPICAL.name])
    res = {"block": "belay_pwl", "typical": corners.TYPICAL.name, "views": ["pre"],
           "corners": {"pre": {corners.TYPICAL.name: fig}}, "mc": {}, "counts": {}}
    return fig, {r.row["id"]: r for r in spec.check({"belay_pwl": res}, only=["belay_pwl"])}


def test_m2_at_multiplicity_4_fails_the_breakpoint_rows_and_the_code_7_forecast(tools, tmp_path):
    fig, rr = _judge("m2_mult", tmp_path, forecast_codes=(7,))
    assert rr["PW1"].status == "FAIL", spec.report([rr["PW1"]])
    assert spec.worst(rr["B2"])[2] < 0, spec.report([rr["B2"]])  # past B2's 10 %
    assert fig["pwl_error"] > 0.10 and fig["dec_errors"] == 0
    assert fig["fc_p7"] < pb.FC_MIN and fig["fc_codes_missed"] == 1
    assert rr["PF1"].status == "FAIL", spec.report([rr["PF1"]])


def test_an_enable_shorted_to_vdd_fails_the_truth_table_row(tools, tmp_path):
    fig, rr = _judge("en_short", tmp_path)
    assert rr["PW5"].status == "FAIL", spec.report([rr["PW5"]])
    assert fig["dec_errors"] == 5  # EN3 high for 000, 001, 010, 011 and 111
    assert spec.worst(rr["B2"])[2] < 0, spec.report([rr["B2"]])
    assert max(fig[f"pl_err_n{n}"] for n in (2, 3, 4)) > 0.10 and fig["pl_err_n7"] < 0.02
