"""The planted faults are patches applied to a copy (tests/faults/apply.py): the folder holds
exactly the fixed list, each patch says first that it is a deliberate test bug, applies to
today's sources and changes what it says; the product has no fault option left; a bad patch
stops the runner with the patch and the file named."""
import re
import subprocess
from pathlib import Path

import pytest

from faults.apply import FAULTS, HERE, PatchError, patch_path, patched_copy, targets

ROOT = Path(__file__).resolve().parents[1]


def test_the_folder_holds_the_fixed_list():
    assert sorted(p.stem for p in HERE.glob("*.patch")) == sorted(FAULTS)


@pytest.mark.parametrize("name", FAULTS)
def test_each_patch_is_a_declared_test_bug_that_applies(name, tmp_path):
    p = patch_path(name)
    lines = p.read_text().splitlines()
    assert lines[0].startswith(f"DELIBERATE TEST BUG: planted fault '{name}'"), lines[0]
    assert lines[1].startswith("Damages belay/") and lines[2].startswith("Must be caught by:")
    copy = patched_copy(name, tmp_path / "repo")
    for f in targets(p):
        assert (copy / f).read_text() != (ROOT / f).read_text(), f"{name} changed nothing in {f}"
        assert "deliberate test bug" in (copy / f).read_text()


def test_the_product_has_no_fault_option():
    """The issue's own check, word for word: `git grep -nE "fault=|FAULTS|cut_spacing" belay/`
    finds nothing (so no argparse `default=` either: the CLIs declare theirs with set_defaults),
    nor the other names the fault options had."""
    for pattern in ("fault=|FAULTS|cut_spacing", "M2_FAULT_M|SHORTED_ENABLE|R_SHORT|BAD_SPACE|fault =="):
        out = subprocess.run(["git", "grep", "-nE", pattern, "--", "belay/"], cwd=ROOT, capture_output=True, text=True)
        assert out.returncode == 1 and out.stdout == "" and out.stderr == "", (pattern, out.stdout, out.stderr)


def test_a_missing_patch_is_named(tmp_path):
    with pytest.raises(PatchError, match=re.escape(str(tmp_path / "nope.patch"))):
        patched_copy("nope", tmp_path / "repo", folder=tmp_path)


def test_a_file_that_is_not_a_diff_is_named(tmp_path):
    (tmp_path / "x.patch").write_text("DELIBERATE TEST BUG\njust words\n")
    with pytest.raises(PatchError, match=r"x\.patch: not a diff"):
        patched_copy("x", tmp_path / "repo", folder=tmp_path)


def test_a_patch_naming_a_missing_file_is_named(tmp_path):
    text = patch_path("mim_spacing").read_text().replace("belay/layout/mim_cap.py", "belay/layout/nokit_cap.py")
    (tmp_path / "y.patch").write_text(text)
    with pytest.raises(PatchError, match=r"y\.patch: names belay/layout/nokit_cap\.py"):
        patched_copy("y", tmp_path / "repo", folder=tmp_path)


def test_a_patch_that_does_not_apply_is_named(tmp_path):
    text = patch_path("mim_spacing").read_text().replace("-    sp = SPACE", "-    sp = SPACE * 3")
    (tmp_path / "z.patch").write_text(text)
    with pytest.raises(PatchError, match=r"z\.patch does not apply to belay/layout/mim_cap\.py"):
        patched_copy("z", tmp_path / "repo", folder=tmp_path)
