"""Run ngspice decks: one thread each, several side by side, fixed seeds, progress lines."""
import os
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from ..errors import BelayError
from ..fileio import write_text
from ..kit import kit
from .corners import Corner

DONE = "BELAY_DECK_DONE"


def header(corner: Corner, title: str) -> str:
    """First lines of a deck: title, the kit's models at `corner`, temperature."""
    return (f"* {title}\n.lib {kit().spice_lib} {corner.process}\n"
            f".temp {corner.temp}\n.param vdd={corner.vdd}\n")


def control(body: str, seed: int | None = None) -> str:
    """A .control block: one thread, `body`, then a completion marker."""
    seed_line = f"setseed {seed}\n" if seed is not None else ""
    return f".control\nset num_threads=1\n{seed_line}{body}\necho \"{DONE}\"\n.endc\n.end\n"


# ngspice goes on after a failed command or analysis inside .control and still exits 0:
# these lines in its output mean a figure would be read from a run that did not happen
FAILED = re.compile(r"^(?:\s*error\b.*|.*(?:singular matrix|timestep too small|simulation\(s\) aborted).*)$",
                    re.I | re.M)


def run(deck: str, run_dir, name: str) -> str:
    """Run `deck` in `run_dir` (its own folder); return ngspice's output. BelayError if ngspice is
    not on PATH, exits non-zero, lacks the completion marker, or prints an `Error` line, a singular
    matrix, a time step too small or an aborted simulation."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    sp = write_text(run_dir / f"{name}.sp", deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        p = subprocess.run(["ngspice", "-b", sp.name], cwd=run_dir, capture_output=True, text=True, env=env)
    except FileNotFoundError:
        raise BelayError(f"ngspice not found on PATH: cannot run {run_dir / sp.name}") from None
    out = p.stdout + p.stderr
    (run_dir / f"{name}.log").write_text(out)
    if p.returncode != 0 or DONE not in out:
        errs = [l for l in out.splitlines() if re.search(r"error|could not|cannot", l, re.I)][:5]
        if p.returncode == -9:
            errs.insert(0, "killed by SIGKILL (out of memory?)")
        if DONE not in out:
            errs.insert(0, f"no completion marker {DONE}")
        raise BelayError(f"ngspice failed on {run_dir / sp.name} (exit {p.returncode}): " + " | ".join(errs))
    singular = re.search(r"singular matrix:?\s*check node (\S+)", out)
    if singular:  # a floating node: the operating point is not to be trusted
        raise BelayError(f"ngspice: singular matrix at node {singular.group(1)} in {run_dir / sp.name}")
    bad = FAILED.findall(out)
    if bad:
        raise BelayError(f"ngspice: {bad[0].strip()!r} in {run_dir / sp.name} (log {run_dir / name}.log)"
                         + (f", and {len(bad) - 1} more such lines" if len(bad) > 1 else ""))
    return out


def table(path, cols: int = 2) -> np.ndarray:
    """The numbers wrdata wrote to `path` (a header line, then rows of equal length, at least `cols`
    columns) as a 2-D array. BelayError naming the file if it is missing or empty, a line does not
    parse, rows differ in length, or it holds fewer than 2 rows, fewer columns or a value that is
    not finite."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise BelayError(f"{path} is missing or empty: ngspice did not write it")
    try:
        lines = path.read_text().splitlines()[1:]
    except (OSError, UnicodeDecodeError) as e:
        raise BelayError(f"{path} is unreadable: {e}") from None
    rows = [(k, l.split()) for k, l in enumerate(lines, 2) if l.strip()]
    if len(rows) < 2:
        raise BelayError(f"{path} holds {len(rows)} data rows (at least 2 expected)")
    width = len(rows[0][1])
    for k, r in rows:
        if len(r) != width:
            raise BelayError(f"{path} line {k}: {len(r)} columns, the first row has {width}")
    try:
        a = np.array([r for _, r in rows], dtype=float)
    except ValueError as e:
        raise BelayError(f"{path} does not parse: {e}") from None
    if width < cols:
        raise BelayError(f"{path}: {width} columns, at least {cols} expected")
    if not np.all(np.isfinite(a)):
        raise BelayError(f"{path} holds a value that is not finite")
    return a


def parallel(jobs, workers: int | None = None, label: str = "job"):
    """Run callables side by side on `workers` cores (default: nproc); print a line per finished job.

    Returns results in job order; re-raises the first failure after all jobs end."""
    workers = workers or os.cpu_count() or 1
    results, errors = [None] * len(jobs), []
    t0 = time.monotonic()
    with ThreadPoolExecutor(max_workers=workers) as ex:
        futs = {ex.submit(fn): i for i, (tag, fn) in enumerate(jobs)}
        for k, f in enumerate(as_completed(futs), 1):
            i = futs[f]
            try:
                results[i] = f.result()
                state = "ok"
            except Exception as e:  # reported below, after the others finish
                errors.append(e)
                state = f"FAILED: {e}"
            print(f"[{label} {k}/{len(jobs)}] {jobs[i][0]} {state} ({time.monotonic() - t0:.0f} s)", flush=True)
    if errors:
        raise errors[0]
    return results
