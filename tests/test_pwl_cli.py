"""The PWL bench's command line: one code's transfer to a CSV, and every bad input (a code outside
2..7, a negative IBIAS, an unknown corner, a missing kit, an unknown block for the flow) stops
with exit 2 and a message naming it, leaving nothing behind."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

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
