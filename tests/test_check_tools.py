"""The up-front tool check (.ci/check_tools, run by .ci/run and the Makefile): one clear line and exit 2
for a missing tool or a python3 the pinned packages do not install on; exit 0 on this machine."""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOLS = ("ngspice", "magic", "netgen", "klayout", "git", "python3")
BASH = shutil.which("bash")


def _bin(tmp_path, leave_out=(), python3=None) -> Path:
    """A PATH folder of links to this machine's tools, less `leave_out`; python3 -> `python3` if given."""
    d = tmp_path / "bin"
    d.mkdir()
    for t in TOOLS:
        if t in leave_out:
            continue
        real = python3 if (t == "python3" and python3) else shutil.which(t)
        assert real, f"{t} not on PATH: this test needs every tool present to take one away"
        (d / t).symlink_to(real)
    return d


def _check(path: Path):
    return subprocess.run([BASH, str(ROOT / ".ci" / "check_tools")], env={"PATH": str(path)},
                          capture_output=True, text=True, timeout=60)


def test_every_tool_present_passes(tmp_path):
    r = _check(_bin(tmp_path, python3=sys.executable))
    assert r.returncode == 0, r.stderr


@pytest.mark.parametrize("tool", TOOLS)
def test_a_missing_tool_stops_with_one_line_naming_it(tmp_path, tool):
    r = _check(_bin(tmp_path, leave_out=(tool,), python3=sys.executable))
    assert r.returncode == 2
    lines = r.stderr.strip().splitlines()
    assert len(lines) == 1 and f"{tool} is not on PATH" in lines[0], r.stderr


@pytest.mark.parametrize("version, ok", [((3, 10), False), ((3, 11), True), ((3, 12), True), ((3, 13), False)])
def test_python3_outside_3_11_to_3_12_stops_with_one_line(tmp_path, version, ok):
    """A stand-in python3: `-V` prints `version`; `-c CODE` runs the check's own CODE in this
    interpreter with sys.version_info set to `version`."""
    fake = tmp_path / "fakepython3"
    fake.write_text(f"#!{BASH}\n"
                    f"if [ \"$1\" = -V ]; then echo 'Python {version[0]}.{version[1]}.0'; exit 0; fi\n"
                    f"exec {sys.executable} -c 'import sys; sys.version_info = ({version[0]}, {version[1]}, 0); "
                    f"exec(sys.argv[1])' \"$2\"\n")
    fake.chmod(0o755)
    r = _check(_bin(tmp_path, python3=str(fake)))
    if ok:
        assert r.returncode == 0, r.stderr
    else:
        assert r.returncode == 2
        lines = r.stderr.strip().splitlines()
        assert len(lines) == 1 and f"python3 is Python {version[0]}.{version[1]}.0" in lines[0], r.stderr
