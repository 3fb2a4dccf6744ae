"""The record of a run that made a figure: the command, the git commit of the sources, the date
and the seeds. The flow and the model store it beside their results; every generated document
prints it (`describe`) so each figure names the run that made it."""
import datetime
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


# What the runs write into the repository (datasheets, stored results): a run rewriting them does
# not change the sources the next run is made from.
OUTPUTS = ("docs/", "tests/cases/lossy_integrator_results.json", "tests/cases/belay_pwl_results.json",
           "tests/cases/model_results.json", "tests/cases/ota_unit_results.json", "tests/cases/pwl_attempts.json")


def commit(root=ROOT) -> str:
    """The short hash of HEAD, with '+changes' when a tracked source file differs from it (the run
    used sources that no commit holds; generated OUTPUTS do not count); 'no git checkout' outside a
    repository."""
    def git(*args):
        return subprocess.run(["git", *args], cwd=root, capture_output=True, text=True, timeout=30)
    try:
        head = git("rev-parse", "--short=10", "HEAD")
        if head.returncode != 0:
            return "no git checkout"
        changed = [line[3:] for line in git("status", "--porcelain", "--untracked-files=no").stdout.splitlines()]
    except (OSError, subprocess.TimeoutExpired):
        return "no git checkout"
    sources = [f for f in changed if not f.startswith(OUTPUTS)]
    return head.stdout.strip() + ("+changes" if sources else "")


def seeds_text(seeds) -> str:
    """'1..500 (500)' for a contiguous list, the list itself otherwise, 'none' when empty."""
    seeds = sorted(seeds or [])
    if not seeds:
        return "none"
    if seeds == list(range(seeds[0], seeds[-1] + 1)) and len(seeds) > 2:
        return f"{seeds[0]}..{seeds[-1]} ({len(seeds)})"
    return ", ".join(str(s) for s in seeds)


def record(command: str | None = None, seeds=None, **extra) -> dict:
    """{command, commit, date (UTC), seeds, ...extra} of the run in progress: take it when the run
    starts. `command` defaults to this process's own command line."""
    if command is None:
        mod = sys.modules["__main__"].__spec__
        prog = f"python -m {mod.name.removesuffix('.__main__')}" if mod else f"python {sys.argv[0]}"
        command = " ".join([prog] + sys.argv[1:])
    return dict(command=command, commit=commit(),
                date=datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
                seeds=seeds_text(seeds), **extra)


def describe(run: dict | None) -> str:
    """One line naming a run: 'run `cmd` at commit X on DATE, seeds S'. A missing record says so."""
    if not run:
        return "run not recorded"
    more = "".join(f", {k} {v}" for k, v in run.items() if k not in ("command", "commit", "date", "seeds"))
    return f"run `{run['command']}` at commit {run['commit']} on {run['date']}, seeds {run['seeds']}{more}"
