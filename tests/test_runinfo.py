"""The record of a run: its command, commit (marked when the sources differ from it), date and seeds."""
import subprocess

from belay import runinfo


def test_seeds_text():
    assert runinfo.seeds_text(range(1, 501)) == "1..500 (500)"
    assert runinfo.seeds_text([]) == "none" and runinfo.seeds_text(None) == "none"
    assert runinfo.seeds_text([5]) == "5" and runinfo.seeds_text([3, 1]) == "1, 3"
    assert runinfo.seeds_text([1, 2, 4]) == "1, 2, 4"  # not contiguous: every seed listed


def test_commit_of_a_clean_and_a_changed_checkout(tmp_path):
    git = lambda *a: subprocess.run(["git", *a], cwd=tmp_path, check=True, capture_output=True, text=True).stdout
    assert runinfo.commit(tmp_path) == "no git checkout"
    git("init", "-q")
    git("-c", "user.email=t@t", "-c", "user.name=t", "commit", "-q", "--allow-empty", "-m", "x")
    (tmp_path / "a.txt").write_text("1")
    head = git("rev-parse", "--short=10", "HEAD").strip()
    assert runinfo.commit(tmp_path) == head  # an untracked file changes no source
    git("add", "a.txt")
    assert runinfo.commit(tmp_path) == head + "+changes"


def test_record_and_describe():
    r = runinfo.record("python -m belay.flow full", seeds=range(1, 41), corners=25)
    assert r["command"] == "python -m belay.flow full" and r["seeds"] == "1..40 (40)" and r["corners"] == 25
    text = runinfo.describe(r)
    assert text.startswith("run `python -m belay.flow full` at commit ") and text.endswith("seeds 1..40 (40), corners 25")
    assert runinfo.describe(None) == "run not recorded"


def test_a_rewritten_output_is_not_a_changed_source(tmp_path):
    """A datasheet or stored results rewritten by an earlier run leave the sources as committed."""
    git = lambda *a: subprocess.run(["git", *a], cwd=tmp_path, check=True, capture_output=True, text=True).stdout
    git("init", "-q")
    for f in ("docs/x.md", "tests/cases/belay_pwl_results.json", "belay/x.py"):
        (tmp_path / f).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / f).write_text("0")
    git("add", ".")
    git("-c", "user.email=t@t", "-c", "user.name=t", "commit", "-q", "-m", "x")
    head = git("rev-parse", "--short=10", "HEAD").strip()
    (tmp_path / "docs/x.md").write_text("1")
    (tmp_path / "tests/cases/belay_pwl_results.json").write_text("1")
    assert runinfo.commit(tmp_path) == head
    (tmp_path / "belay/x.py").write_text("1")
    assert runinfo.commit(tmp_path) == head + "+changes"
