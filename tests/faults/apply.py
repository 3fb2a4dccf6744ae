"""Apply one planted fault (tests/faults/<name>.patch) to a copy of the repository's sources and
run code there. The product (belay/) has no fault option: a fault is a damage of the very source
a designer edits, made on a copy by `git apply`, never in the working tree.

    copy = patched_copy("out_short", tmp_path / "repo")     # belay/ and spec/ copied, patch applied
    run_in(copy, "from belay.cells import lossy_integrator_layout as l; l.write_gds('x.gds')")

A patch file that is missing, is not a diff, names a file the copy does not have, or does not
apply stops with PatchError naming the patch and the file.
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
COPIED = ("belay", "spec")   # what a fault's code needs: the generators and the design/spec files
# The fixed list of planted faults: every design runs all of them (tests/test_faults.py holds the
# folder to this list).
FAULTS = ("fb_units", "met1_spacing", "out_short", "out_open", "m2_mult", "en_short", "mim_spacing",
          "pnp_guard_ring")


class PatchError(Exception):
    pass


def patch_path(name: str, folder: Path = HERE) -> Path:
    return Path(folder) / f"{name}.patch"


def targets(patch: Path) -> list:
    """The files a patch changes (its `+++ b/...` lines); PatchError if it holds no diff."""
    text = Path(patch).read_text()
    files = re.findall(r"^\+\+\+ b/(\S+)", text, re.M)
    if "diff --git" not in text or not files:
        raise PatchError(f"{patch}: not a diff (no 'diff --git' and '+++ b/' lines)")
    return files


def patched_copy(name: str, dest: Path, folder: Path = HERE, root: Path = ROOT) -> Path:
    """Copy belay/ and spec/ of `root` into `dest` and apply tests/faults/<name>.patch there."""
    patch = patch_path(name, folder)
    if not patch.is_file():
        raise PatchError(f"fault patch {patch} not found")
    files = targets(patch)
    dest = Path(dest)
    dest.mkdir(parents=True, exist_ok=True)
    for part in COPIED:
        shutil.copytree(Path(root) / part, dest / part, ignore=shutil.ignore_patterns("__pycache__"))
    for f in files:
        if not (dest / f).is_file():
            raise PatchError(f"{patch}: names {f}, which the copy does not have")
    r = subprocess.run(["git", "apply", "--check", str(patch)], cwd=dest, capture_output=True, text=True)
    if r.returncode != 0:
        raise PatchError(f"{patch} does not apply to {', '.join(files)}: {r.stderr.strip()}")
    subprocess.run(["git", "apply", str(patch)], cwd=dest, capture_output=True, text=True, check=True)
    return dest


def run_in(copy: Path, code: str, timeout: int = 900) -> str:
    """Run Python `code` with the copy's belay/ first on the path (cwd: the copy); its stdout.
    A failing run raises with its stderr."""
    env = dict(os.environ, PYTHONPATH=str(copy))
    r = subprocess.run([sys.executable, "-c", code], cwd=copy, env=env, capture_output=True, text=True,
                       timeout=timeout)
    if r.returncode != 0:
        raise RuntimeError(f"code in the patched copy {copy} failed:\n{r.stderr[-3000:]}")
    return r.stdout
