"""The command lines stop with exit 2 and a one-line message naming what is wrong, never a traceback
or a pass: the spec check and `flow check` without the unmet list (run on a copy of the sources
whose spec/ lacks it) or on a results file that is not text, the flow with ngspice missing from
PATH, and the PWL bench's command line when a breakpoint or plateau is missing from the transfer."""
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from spec_cases import good_results

from belay.cells import pwl
from belay.model.system import breakpoints
from belay.sim import pwl_bench as pb

ROOT = Path(__file__).resolve().parents[1]


def _run(args, root=ROOT, path=None):
    env = dict(os.environ, PYTHONPATH=str(root), PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    if path is not None:
        env["PATH"] = str(path)
    return subprocess.run([sys.executable, "-m", *args], capture_output=True, text=True, env=env, cwd=root)


def _one_line_error(p, *words):
    lines = p.stderr.strip().splitlines()
    assert p.returncode == 2, (p.returncode, p.stdout[-500:], p.stderr[-500:])
    assert "Traceback" not in p.stderr and len(lines) == 1 and lines[0].startswith("belay: "), p.stderr
    for w in words:
        assert w in lines[0], (w, lines[0])


@pytest.fixture
def tree_without_unmet(tmp_path):
    """A copy of the sources and spec/ without spec/unmet.yaml, and a lossy integrator results file."""
    root = tmp_path / "tree"
    shutil.copytree(ROOT / "belay", root / "belay", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "spec", root / "spec", ignore=shutil.ignore_patterns("unmet.yaml"))
    res = root / "build" / "lossy_integrator" / "results.json"
    res.parent.mkdir(parents=True)
    res.write_text(json.dumps(good_results()))
    return root


def test_spec_check_without_the_unmet_list_exits_2(tree_without_unmet):
    root = tree_without_unmet
    p = _run(["belay.spec.check", str(root / "build" / "lossy_integrator" / "results.json")], root)
    _one_line_error(p, "unmet list", str(root / "spec" / "unmet.yaml"), "not found")
    assert not (root / "build" / "spec_report.json").exists()


def test_flow_check_without_the_unmet_list_exits_2(tree_without_unmet):
    root = tree_without_unmet
    p = _run(["belay.flow", "check", "--block", "lossy_integrator", "--out", str(root / "build")], root)
    _one_line_error(p, "unmet list", str(root / "spec" / "unmet.yaml"), "not found")
    assert not (root / "build" / "spec_report.json").exists()


def test_spec_check_and_flow_check_on_a_results_file_that_is_not_text_exit_2(tmp_path):
    res = tmp_path / "lossy_integrator" / "results.json"
    res.parent.mkdir()
    res.write_bytes(b"\xff\xfe{\x00")
    _one_line_error(_run(["belay.spec.check", str(res)]), str(res), "is not JSON")
    _one_line_error(_run(["belay.flow", "check", "--block", "lossy_integrator", "--out", str(tmp_path)]),
                    str(res), "is not JSON")
    assert not (tmp_path / "spec_report.json").exists()


def test_flow_without_ngspice_on_path_exits_2_naming_it(tmp_path):
    """The PWL series has no layout: the flow reaches its benches at once, and each finds no ngspice."""
    (tmp_path / "bin").mkdir()
    p = _run(["belay.flow", "short", "--block", "belay_pwl", "--jobs", "1", "--out", str(tmp_path / "build")],
             path=tmp_path / "bin")
    _one_line_error(p, "ngspice not found on PATH")
    assert "FAILED: ngspice not found on PATH" in p.stdout
    assert not (tmp_path / "build" / "belay_pwl" / "results.json").exists()


def _fake_bench(lost_cell=None):
    """A stand-in for ngspice.run that writes the model's 3-scroll transfer where the CLI reads it;
    with `lost_cell`, that cell's ramp is gone (a whole step missing)."""
    sz, n = pwl.PwlSizing(), 3

    def run(deck, run_dir, name):
        lo, hi = pb.sweep(sz, n)
        v = np.arange(lo, hi + pb.STEP / 2, pb.STEP)
        x = (v - sz.vref) / sz.x1_scale
        cells = [c for j, c in enumerate(breakpoints(n)) if j != lost_cell]
        i = sz.isat_code(n) * np.clip(sz.s * (x[:, None] - np.array(cells)), -1, 1).sum(axis=1)
        np.savetxt(Path(run_dir) / f"dc_w{pb.code_word(n)}.txt", np.column_stack([v, i, -np.ones_like(v) * 3e-4]),
                   header="v(x1) i(viout) i(vdd)", comments="")
        return ""
    return run


def test_pwl_cli_with_a_missing_breakpoint_exits_2(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    monkeypatch.setattr(pb.ngspice, "run", _fake_bench(lost_cell=1))
    assert pb.main(["--code", "3", "--out", str(tmp_path)]) == 2
    cap = capsys.readouterr()
    assert "missing" in cap.out
    err = cap.err.strip().splitlines()
    assert len(err) == 1 and err[0].startswith("belay: 3 scrolls at tt_27C_1.8V: breakpoint "), cap.err
    assert "not found in the transfer" in err[0] and (tmp_path / "pwl_n3.csv").is_file()  # the transfer, to see why


def test_pwl_cli_with_every_breakpoint_exits_0(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    monkeypatch.setattr(pb.ngspice, "run", _fake_bench())
    assert pb.main(["--code", "3", "--out", str(tmp_path)]) == 0
    cap = capsys.readouterr()
    assert "missing" not in cap.out and cap.err == ""


def test_not_found_names_each_missing_breakpoint_and_plateau():
    st = dict(bp=[-0.033, None, 0.033], levels=[-1e-6, None, 0.0, 1e-6], slopes=[1, None, 1], cells=2)
    assert pb.not_found(st) == ["breakpoint 1", "plateau 1"]
    assert pb.not_found(dict(st, bp=[-0.033, 0.0, 0.033], levels=[-1e-6, -0.3e-6, 0.3e-6, 1e-6])) == []
