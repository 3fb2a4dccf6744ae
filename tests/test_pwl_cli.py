"""The PWL bench's command line: one code's transfer to a CSV, and every bad input (a code outside
2..7, a negative IBIAS, an unknown corner, a missing kit, an unknown block for the flow) stops
with exit 2 and a message naming it, leaving nothing behind."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from belay.errors import BelayError

ROOT = Path(__file__).resolve().parents[1]


def _run(args, env=None):
    e = dict(os.environ, PYTHONPATH=str(ROOT), PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    e.update(env or {})
    return subprocess.run([sys.executable, "-m", *args], capture_output=True, text=True, cwd=ROOT, env=e)


@pytest.mark.parametrize("args, named", [
    (["--code", "9"], "n=9"),
    (["--code", "1"], "n=1"),
    (["--code", "7", "--ibias=-1e-6"], "IBIAS=-1e-06"),
    (["--code", "7", "--corner", "xx,27,1.8"], "'xx'"),
    (["--code", "7", "--corner", "tt,27"], "'tt,27'"),
])
def test_bad_input_is_named_and_writes_nothing(args, named, tmp_path):
    out = tmp_path / "out"
    p = _run(["belay.sim.pwl_bench", *args, "--out", str(out)])
    assert p.returncode == 2, p.stderr
    assert named in p.stderr, p.stderr
    assert not out.exists()


def test_missing_kit_says_nokit(tmp_path):
    out = tmp_path / "out"
    p = _run(["belay.sim.pwl_bench", "--code", "3", "--out", str(out)], env={"PDK_ROOT": str(tmp_path / "none")})
    assert p.returncode == 2 and "nokit" in p.stderr, p.stderr
    assert not out.exists()


def test_unknown_block_is_named(tmp_path):
    p = _run(["belay.flow", "short", "--block", "nope", "--out", str(tmp_path / "build")])
    assert p.returncode == 2 and "'nope'" in p.stderr, p.stderr
    assert not (tmp_path / "build").exists()


def test_one_code_to_csv(tools, tmp_path):
    p = _run(["belay.sim.pwl_bench", "--code", "3", "--out", str(tmp_path)])
    assert p.returncode == 0, p.stderr
    lines = (tmp_path / "pwl_n3.csv").read_text().splitlines()
    assert lines[0] == "x1_V,iout_A" and len(lines) > 100
    assert "3 scrolls at tt_27C_1.8V: breakpoints" in p.stdout and "missing" not in p.stdout
    i = [float(l.split(",")[1]) for l in lines[1:]]
    assert i[0] == pytest.approx(-2 * 0.5714e-6, rel=0.02) and i[-1] == pytest.approx(2 * 0.5714e-6, rel=0.02)


def test_rederive_recomputes_the_stored_runs_figures(tmp_path, monkeypatch):
    """`python -m belay.flow rederive`: the stored full run's derived figures computed again (few
    model draws here), its run record kept, `derive_run` added, the old derived keys gone; a
    missing stored run is an error naming the file, with nothing written."""
    import json
    import shutil

    from belay import blocks as bl
    from belay import flow
    from belay.sim import pwl_bench as pb

    root = tmp_path / "repo"
    (root / "tests" / "cases").mkdir(parents=True)
    src = Path(__file__).parents[1] / "tests" / "cases" / "belay_pwl_results.json"
    shutil.copy(src, root / "tests" / "cases" / src.name)
    stored = json.loads(src.read_text())
    monkeypatch.setattr(flow, "ROOT", root)
    monkeypatch.setattr(pb, "P7_DRAWS", {"full": 8})
    res = flow.rederive(bl.blocks(["belay_pwl"])[0])
    assert res["run"] == stored["run"] and {"command", "commit", "date"} <= set(res["derive_run"])
    pre = res["counts"]["pre"]
    assert pre["p7_draws"] == 8 and 0 <= pre["p7_measured_errors"] <= 1
    assert pre["mc_bp_sigma"] == pytest.approx(pb.mc_stats(stored["mc"]["pre"])["mc_bp_sigma"])
    assert not {"p7_measured", "p7_untrimmed"} & set(pre)
    (root / "tests" / "cases" / src.name).unlink()
    with pytest.raises(BelayError, match="belay_pwl_results.json not found"):
        flow.rederive(bl.blocks(["belay_pwl"])[0])
