"""The committed datasheet is exactly what the code writes from the stored results of `make all`
(tests/cases/<block>_results.json), those results are a full run, and the datasheet's columns
agree with each other and with hand numbers (a column scaled wrong shows)."""
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from belay import datasheet
from belay.spec import check as spec

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ["lossy_integrator", "belay_pwl"]


def _stored(block):
    return json.loads((ROOT / "tests" / "cases" / f"{block}_results.json").read_text())


@pytest.mark.parametrize("block", BLOCKS)
def test_committed_datasheet_is_written_from_the_stored_results(block):
    res = _stored(block)
    text = datasheet.render(res, spec.check({block: res}, only=[block]))
    committed = (ROOT / "docs" / f"{block}.md").read_text()
    assert text == committed, (f"docs/{block}.md is not what the code writes from tests/cases/{block}_results.json: "
                               "edited by hand, or the writer or the spec changed since `make all`")


@pytest.mark.parametrize("block", BLOCKS)
def test_stored_results_are_a_full_run_that_passes(block):
    res = _stored(block)
    assert res["mode"] == "full"
    rr = spec.check({block: res}, only=[block])
    assert spec.passed(rr), spec.report([r for r in rr if r.status == "FAIL"])


def _corner_rows(md: str) -> list:
    """The datasheet's corner table as dicts keyed by column heading."""
    sec = md.split("## Figures at each corner")[1].split("\n## ")[0]
    lines = [l for l in sec.splitlines() if l.startswith("|")]
    head = [h.strip() for h in lines[0].strip("|").split("|")]
    return [dict(zip(head, (c.strip() for c in l.strip("|").split("|")))) for l in lines[2:]]


def test_integrator_datasheet_columns_agree():
    rows = _corner_rows((ROOT / "docs" / "lossy_integrator.md").read_text())
    assert len(rows) == 2 * 25 + 1  # pre and post at the 25 full corners, the bare view at typical
    for r in rows:
        where = f"{r['view']} {r['corner']}"
        gi, gf = float(r["gm_in (uA/V)"]), float(r["gm_fb (uA/V)"])
        c, tau, isup = float(r["C on OUT (pF)"]), float(r["C/gm_in (ns)"]), float(r["I supply (uA)"])
        assert float(r["gm_fb/gm_in"]) == pytest.approx(gf / gi, rel=2e-3), where
        assert 0.9 < tau / (c / gi * 1e3) < 1.1, where  # ns = pF / (uA/V) x 1e3
        assert 0.9 < isup / 70 < 1.1, where  # (2 x 17 tails + 1 diode) x 2 uA
        assert 4.0 < c < 6.0, where  # 4.30 pF of MiM and a few tenths of parasitics
        assert 0.6 < float(r["lin. range fb (V)"]) / 0.27 < 1.5 if r["corner"] == "tt_27C_1.8V" else True


def test_datasheet_writer_names_a_missing_results_file(tmp_path):
    p = subprocess.run([sys.executable, "-m", "belay.datasheet", str(tmp_path / "none.json"), str(tmp_path)],
                       capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 2 and "none.json" in p.stderr
    assert not list(tmp_path.iterdir())


def test_datasheet_of_stored_results_by_command(tmp_path):
    res = ROOT / "tests" / "cases" / "lossy_integrator_results.json"
    p = subprocess.run([sys.executable, "-m", "belay.datasheet", str(res), str(tmp_path)],
                       capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 0, p.stderr
    assert (tmp_path / "lossy_integrator.md").read_text() == (ROOT / "docs" / "lossy_integrator.md").read_text()
    assert re.search(r"Monte Carlo \(500 fixed seeds", (tmp_path / "lossy_integrator.md").read_text())


def test_pwl_datasheet_columns_agree():
    """The PWL datasheet's columns against each other and hand numbers: the B2 column is the worst of
    the per-code columns, the supply current near the hand sum, the x1 scale near Isat / G_a."""
    rows = _corner_rows((ROOT / "docs" / "belay_pwl.md").read_text())
    assert len(rows) == 25  # the full corner list, schematic only
    for r in rows:
        where = r["corner"]
        per_code = [float(v) for k, v in r.items() if k.startswith(("bp ", "pl "))]
        assert len(per_code) == 12, where
        assert float(r["B2 worst (%)"]) == pytest.approx(max(per_code), abs=0.01), where
        assert 0.95 < float(r["I supply x1=0 (uA)"]) / 338.6 < 1.05, where  # pwl_bench.isup_hand, 7 scrolls
        assert 0.8 < float(r["x1 scale (mV)"]) / 33.3 < 1.2, where  # Isat / G_a = 0.5714 uA / 17.16 uA/V
        assert float(r["decoder errors"]) == 0 and float(r["IOUT off (nA)"]) < 5.7, where


def test_pwl_datasheet_shows_the_study_and_the_decoder():
    md = (ROOT / "docs" / "belay_pwl.md").read_text()
    assert re.search(r"Monte Carlo \(500 fixed seeds", md)
    assert "## Monte Carlo per cell against the design's budget (pre, 500 seeds, 7 scrolls)" in md
    assert re.search(r"P\(all 7 scrolls within the specification's 100 us\)", md)
    for w in range(8):
        assert f"| {w:03b} |" in md
    assert "![IOUT(x1) per code](belay_pwl_transfer.png)" in md and (ROOT / "docs" / "belay_pwl_transfer.png").is_file()
    for png in ("belay_pwl_mc.png", "belay_pwl_mc_hist.png", "belay_pwl_steps.png"):
        assert f"]({png})" in md and (ROOT / "docs" / png).is_file(), png


@pytest.mark.parametrize("block", BLOCKS)
def test_datasheet_names_the_run_that_made_it(block):
    """The stored results carry their run (command, commit, date, seeds); the datasheet prints it at
    the top and under every picture."""
    res = _stored(block)
    run = res["run"]
    assert run["command"].startswith("python -m belay.flow full") and run["seeds"] == "1..500 (500)"
    assert re.fullmatch(r"[0-9a-f]{10}", run["commit"]), "the stored run was made from sources no commit holds"
    assert re.fullmatch(r"\d{4}-\d\d-\d\d \d\d:\d\d UTC", run["date"])
    md = (ROOT / "docs" / f"{block}.md").read_text()
    line = f"run `{run['command']}` at commit {run['commit']} on {run['date']}, seeds {run['seeds']}"
    pictures = re.findall(r"^!\[.*\]\(.*\.png\)$", md, re.M)
    assert pictures and md.count(line) == 1 + len(pictures), "a picture without its run, or the run not at the top"


def test_datasheet_writer_names_a_garbled_results_file(tmp_path):
    bad = tmp_path / "bad.json"
    bad.write_text('{"block": "lossy_integrator", "mode"')
    out = tmp_path / "out"
    p = subprocess.run([sys.executable, "-m", "belay.datasheet", str(bad), str(out)],
                       capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 2 and "bad.json is not JSON" in p.stderr and "Traceback" not in p.stderr
    assert not out.exists()
