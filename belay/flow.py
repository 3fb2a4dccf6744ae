"""Every block of belay/blocks.py from generator to extracted sign-off, characterisation and datasheet.

    python -m belay.flow short     CI: the spec's CI corners and CI Monte Carlo count (datasheets to build/datasheet);
                                   fails when --block leaves a declared block out
    python -m belay.flow corners   the full corner list, CI Monte Carlo count
    python -m belay.flow mc        CI corners, the full Monte Carlo count
    python -m belay.flow full      full corners and Monte Carlo: datasheets to docs/, results to tests/cases/ (make all)
    python -m belay.flow check     judge build/<block>/results.json again (no simulation)
    python -m belay.flow rederive  the derived figures of the stored full runs (tests/cases/<block>_results.json)
                                   computed again by today's code, no simulation; the results keep their
                                   run's record and gain `derive_run`; datasheets to docs/
    [--block NAME ...]             only these blocks (default: every declared block)

Corner lists and seed counts come from spec/spec.yaml (`conditions`, `modes`). Stages per
block: netlist, layout, DRC (Magic and KLayout side by side), extraction, LVS, layout figures,
simulation of every view (schematic, extracted, references) on all cores, derived figures;
then the spec check of all blocks (build/spec_report.json) and the datasheets. Every stage
prints its wall time; a FAIL anywhere exits 1, bad input 2.
"""
import argparse
import json
import os
import sys
import time
from contextlib import contextmanager
from pathlib import Path

from . import blocks as bl
from . import primitive_signoff as ps
from .errors import BelayError
from .fileio import write_text
from .kit import kit
from .runinfo import record
from .signoff import area_um2
from .signoff.klayout_drc import klayout_drc
from .signoff.lvs import lvs
from .signoff.magic import magic_drc, magic_extract
from .signoff.ring_check import signoff_checks
from .sim import corners as cn
from .sim.ngspice import parallel
from .spec import check as spec

ROOT = Path(__file__).resolve().parents[1]
MODES = ("short", "corners", "mc", "full", "check", "rederive")
MC_CHUNK = 25  # seeds per ngspice process at most: a progress line per chunk, cores kept busy to the end
TIMES = []


@contextmanager
def stage(name: str):
    t0 = time.monotonic()
    print(f"== {name}", flush=True)
    yield
    dt = time.monotonic() - t0
    TIMES.append((name, dt))
    print(f"== {name}: {dt:.1f} s", flush=True)


def signoff(b: bl.Block, gds: Path, schematic: Path, run_dir: Path, workers: int) -> dict:
    """DRC with both decks (side by side), extraction (LVS and parasitic), LVS, the layout checks a
    cell of its kind needs (belay.signoff.ring_check: a pnp array's guard ring), layout figures."""
    top = b.cell
    dm, dk = parallel([("magic drc", lambda: magic_drc(gds, top, run_dir / "magic_drc")),
                       ("klayout drc", lambda: klayout_drc(gds, top, run_dir / "klayout_drc"))],
                      min(2, workers), "drc")
    pins = b.pins or None
    ext, pex = parallel([("extract lvs", lambda: magic_extract(gds, top, run_dir / "extract", pins=pins)),
                         ("extract pex", lambda: magic_extract(gds, top, run_dir / "pex", parasitics=True, pins=pins))],
                        min(2, workers), "extract")
    lv = lvs(ext, top, schematic, top, run_dir / "lvs")
    checks = signoff_checks(gds, top)
    for r in (dm, dk, lv):
        print("  " + r.summary())
    for name, ok, reasons in checks:
        print(f"  layout check {name}: {'ok' if ok else 'FAIL: ' + '; '.join(reasons)}")
    counts = dict(drc_magic=dm.count, drc_klayout=dk.count, lvs_ok=int(lv.ok), area_um2=area_um2(gds, top))
    if checks:  # a cell with no such check has no figure (its spec rows name none)
        counts["layout_checks_ok"] = int(all(ok for _, ok, _ in checks))
    if b.layout_figures:
        counts.update(b.layout_figures(pex, run_dir / "figures"))
    info = dict(magic=dict(count=dm.count, categories=dm.categories),
                klayout=dict(count=dk.count, categories=dk.categories, checks=list(dk.checks)), lvs=lv.summary(),
                layout_checks=[dict(name=n, ok=o, reasons=r) for n, o, r in checks])
    return dict(pex=pex, counts=counts, info=info)


def simulate(b: bl.Block, views: dict, corners, seeds: int, run_dir: Path, workers: int) -> dict:
    """Bench every view (name -> (netlist, corners)) at its corners, and `seeds` Monte Carlo seeds of
    the schematic and extracted views split over the workers. Returns corners and mc parts of the results."""
    jobs = []
    for view, (nl, view_corners) in views.items():
        for c in view_corners:
            jobs.append((f"{b.name} {view} {c.name}", lambda nl=nl, c=c, view=view: (
                "corner", view, c.name, b.bench(nl, c, run_dir / view / c.name))))
        if seeds and view in ("pre", "post"):
            all_seeds = list(range(1, seeds + 1))
            n = max(min(workers, seeds), -(-seeds // MC_CHUNK))  # chunks of at most MC_CHUNK seeds
            for k in range(n):
                chunk = all_seeds[k::n]
                jobs.append((f"{b.name} {view} mc seeds {chunk[0]}..{chunk[-1]} ({len(chunk)})",
                             lambda nl=nl, ch=chunk, view=view, k=k: (
                                 "mc", view, k, b.bench(nl, cn.MC_CORNER, run_dir / view / f"mc{k}", ch))))
    out = {"corners": {v: {} for v in views}, "mc": {v: [] for v in views if v in ("pre", "post")}}
    for kind, view, key, res in parallel(jobs, workers, "sim"):
        if kind == "corner":
            out["corners"][view][key] = res
        else:
            out["mc"][view].extend(res)
    for v in out["mc"]:
        out["mc"][v].sort(key=lambda r: r["seed"])
    return out


def run_block(b: bl.Block, mode: str, out: Path, workers: int, command: str | None = None) -> dict:
    """One block through every stage; returns its results (also written to out/<block>/results.json),
    with the record of the run (`command`, default this process's command line)."""
    corners, seeds = cn.run_conditions(mode, b.name)
    d = out / b.name
    d.mkdir(parents=True, exist_ok=True)
    run = record(command, seeds=range(1, seeds + 1), corners=len(corners))
    with stage(f"{b.name}: netlist"):
        sch = b.schematic(d / "schematic.spice")
        refs = {v: w(d / f"schematic_{v}.spice") for v, w in b.references.items()}
    res = dict(block=b.name, cell=b.cell, mode=mode, typical=cn.TYPICAL.name, mc_corner=cn.MC_CORNER.name,
               run=run, counts={}, signoff={})
    views = {"pre": (sch, corners)}
    if b.layout:
        with stage(f"{b.name}: layout"):
            gds = b.layout(d / "layout.gds")
        with stage(f"{b.name}: sign-off: DRC x2, extraction, LVS, layout figures"):
            so = signoff(b, gds, sch, d / "signoff", workers)
        res["counts"]["layout"], res["signoff"] = so["counts"], so["info"]
        views["post"] = (so["pex"], corners)
    views.update({v: (nl, (cn.TYPICAL,)) for v, nl in refs.items()})
    res["views"] = [v for v in views if v in ("pre", "post")]
    with stage(f"{b.name}: simulation: {len(corners)} corners x {len(res['views'])} views, "
               f"{seeds} MC seeds x {len(res['views'])} views, references {', '.join(refs) or '-'}"):
        res.update(simulate(b, views, corners, seeds, d / "sim", workers))
    if b.derive:
        derived = b.derive(res)
        if derived and all(isinstance(v, dict) for v in derived.values()):
            for where, figs in derived.items():
                res["counts"].setdefault(where, {}).update(figs)
        else:
            res["counts"].setdefault("layout", {}).update(derived)
    write_text(d / "results.json", json.dumps(res, indent=1))
    return res


def rederive(b: bl.Block) -> dict:
    """The block's stored full run with its derived figures computed again (views the derive step
    returns replace their counts whole), and the record of this step as `derive_run`."""
    p = ROOT / "tests" / "cases" / f"{b.name}_results.json"
    if not p.is_file():
        raise BelayError(f"stored results {p} not found: run `python -m belay.flow full --block {b.name}` first")
    res = spec.read_results(p)
    if not b.derive:
        raise BelayError(f"block {b.name} has no derived figures to compute again")
    with stage(f"{b.name}: derived figures again"):
        res["derive_run"] = record()
        derived = b.derive(res)
        if not derived or not all(isinstance(v, dict) for v in derived.values()):
            raise BelayError(f"block {b.name}: derive returned no per-view figures")
        for where, figs in derived.items():
            res["counts"][where] = figs
    return res


def write_datasheets(results: dict, rr, out_dir: Path, gds_dir: Path | None):
    from . import datasheet

    for name, res in results.items():
        gds = gds_dir / name / "layout.gds" if gds_dir else None
        print("  wrote", datasheet.write(res, rr, out_dir, gds if gds and gds.is_file() else None))


def primitives(mode: str, out: Path, workers: int) -> tuple:
    """The block `primitives` (belay/primitive_signoff.py): its results and why they fail (empty: pass).
    check judges build/primitives/results.json again; every other mode signs every size off."""
    d = out / ps.NAME
    if mode == "check":
        p = d / "results.json"
        if not p.is_file():
            raise BelayError(f"results file {p} not found: run the flow first")
        res = spec.read_results(p)
    else:
        with stage(f"{ps.NAME}: sign-off of every size"):
            res = ps.run(d, workers, record(seeds=[]))
    res["mode"] = res.get("mode", mode)
    why = ps.failures(res)
    for w in why:
        print(f"  {ps.NAME}: {w}")
    print(f"  {ps.NAME}: {len(res['sizes'])} sizes, {'all pass' if not why else f'{len(why)} failures'}")
    return res, why


def run(mode: str, out: Path, workers: int, names=None) -> int:
    if mode not in MODES:
        raise BelayError(f"unknown flow mode {mode!r} (known: {', '.join(MODES)})")
    kit()
    PRIMS = ps.NAME
    every = names is None
    with_prims = every or PRIMS in names
    block_names = None if every else [n for n in names if n != PRIMS]
    chosen = bl.blocks(block_names) if every or block_names else []
    out = Path(out).resolve()
    only = None if every else [b.name for b in chosen]
    t0 = time.monotonic()
    results, prims = {}, None
    if with_prims and mode != "rederive":
        prims, why = primitives(mode, out, workers)
    if mode == "check":
        for b in chosen:
            p = out / b.name / "results.json"
            if not p.is_file():
                raise BelayError(f"results file {p} not found: run the flow first")
            results[b.name] = spec.read_results(p)
    elif mode == "rederive":
        for b in chosen:
            results[b.name] = rederive(b)
    else:
        for b in chosen:
            results[b.name] = run_block(b, mode, out, workers)
    with stage("spec check"):
        rr, code = spec.conclude(results, out, only=only)
    for name, res in results.items():  # a failed layout check fails the run whether or not a row names it
        for c in res.get("signoff", {}).get("layout_checks", []):
            if not c["ok"]:
                print(f"flow {mode}: {name}: layout check {c['name']} failed: {'; '.join(c['reasons'])}")
                code = 1
    if prims is not None and why:
        code = 1
    skipped = [n for n in bl.BLOCKS if n not in results] + ([] if with_prims else [PRIMS])
    if mode == "short" and skipped:  # CI: every declared block runs, or the run fails
        print(f"flow short: blocks not run: {', '.join(skipped)} (CI runs every declared block)")
        code = 1
    if mode in ("short", "full", "rederive"):
        with stage("datasheets"):
            if mode in ("full", "rederive"):  # the committed datasheet and the results it is written from
                for name, res in results.items():
                    write_text(ROOT / "tests" / "cases" / f"{name}_results.json", json.dumps(res, separators=(",", ":")))
            write_datasheets(results, rr, ROOT / "docs" if mode != "short" else out / "datasheet",
                             out if mode != "rederive" else None)
            if prims is not None:
                if mode == "full":
                    write_text(ROOT / "tests" / "cases" / f"{ps.NAME}_results.json", json.dumps(prims, indent=1))
                print("  wrote", ps.write(prims, ROOT / "docs" if mode == "full" else out / "datasheet", out / ps.NAME))
    print("stage times: " + ", ".join(f"{n} {t:.1f} s" for n, t in TIMES))
    print(f"flow {mode}: {'PASS' if code == 0 else 'FAIL'} in {time.monotonic() - t0:.1f} s")
    return code


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m belay.flow", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("mode", choices=MODES)
    ap.add_argument("--block", action="append", help="only this block (repeatable)")
    ap.add_argument("--out", help="run folder (default build/)")
    ap.add_argument("--jobs", type=int, help="parallel jobs (default: nproc)")
    ap.set_defaults(out=str(ROOT / "build"), jobs=os.cpu_count())
    a = ap.parse_args(argv)
    try:
        return run(a.mode, Path(a.out), a.jobs, a.block)
    except BelayError as e:
        print(f"belay: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
