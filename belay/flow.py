"""The lossy integrator from generator to extracted sign-off, characterisation and datasheet.

    python -m belay.flow short     CI: TT/SS/FF corners, 20 MC seeds (datasheet to build/)
    python -m belay.flow corners   TT, SS, FF, SF at -20/100 C and 1.62/1.8 V, 20 MC seeds
    python -m belay.flow mc        CI corners, 200 MC seeds
    python -m belay.flow full      full corners, 200 MC seeds, datasheet to docs/ (make all)

Stages: netlist, layout, DRC (Magic and KLayout side by side), extraction, LVS,
simulation of schematic and extracted netlists on all cores, spec check, datasheet.
Every stage prints its wall time; any miss exits non-zero.
"""
import argparse
import json
import os
import sys
import time
from contextlib import contextmanager
from pathlib import Path

from .cells import lossy_integrator as li
from .cells import lossy_integrator_layout as lil
from .errors import BelayError
from . import spice
from .fileio import write_text
from .kit import kit
from .signoff.klayout_drc import klayout_drc
from .signoff.lvs import lvs
from .signoff.magic import magic_drc, magic_extract
from .sim import corners as cn
from .sim import integrator_bench as bench
from .sim.ngspice import parallel
from .spec import check as spec

ROOT = Path(__file__).resolve().parents[1]
MODES = {
    "short": dict(corners=cn.SHORT, seeds=20, datasheet=ROOT / "build" / "datasheet"),
    "corners": dict(corners=cn.FULL, seeds=20, datasheet=None),
    "mc": dict(corners=cn.SHORT, seeds=200, datasheet=None),
    "full": dict(corners=cn.FULL, seeds=200, datasheet=ROOT / "docs"),
}
TIMES = []


@contextmanager
def stage(name: str):
    t0 = time.monotonic()
    print(f"== {name}", flush=True)
    yield
    dt = time.monotonic() - t0
    TIMES.append((name, dt))
    print(f"== {name}: {dt:.1f} s", flush=True)


def signoff(gds: Path, schematic: Path, sz, run_dir: Path, workers: int) -> dict:
    """DRC with both decks (side by side), extraction, LVS; returns figures and result objects."""
    top = li.CELL
    drcs = parallel([("magic drc", lambda: magic_drc(gds, top, run_dir / "magic_drc")),
                     ("klayout drc", lambda: klayout_drc(gds, top, run_dir / "klayout_drc"))],
                    min(2, workers), "drc")
    ext, pex = parallel([("extract lvs", lambda: magic_extract(gds, top, run_dir / "extract")),
                         ("extract pex", lambda: magic_extract(gds, top, run_dir / "pex", parasitics=True))],
                        min(2, workers), "extract")
    lv = lvs(ext, top, schematic, top, run_dir / "lvs")
    for r in drcs + [lv]:
        print("  " + r.summary())
    figures = dict(drc_magic=drcs[0].count, drc_klayout=drcs[1].count, lvs_ok=int(lv.ok), **pex_figures(pex, sz))
    return dict(drc=drcs, lvs=lv, pex=pex, figures=figures)


MIM_CA, MIM_DW = 2e-15, 0.15  # cap_mim_m3_1 nominal: F/um2 and plate growth, um (kit model)


def pex_figures(pex: Path, sz) -> dict:
    """Hand check of the extraction: MiM capacitance on OUT from the extracted plates against the
    sizing's hand number, and OUT's parasitic ground capacitance as a fraction of it."""
    mims = [m for m in spice.instances(pex, "sky130_fd_pr__cap_mim_m3_1") if "OUT" in m["nets"]]
    c_ext = sum(MIM_CA * (m["w"] + MIM_DW) * (m["l"] + MIM_DW) for m in mims)
    n = sz.c_array[0] * sz.c_array[1]
    c_hand = n * MIM_CA * (sz.c_w + MIM_DW) * (sz.c_l + MIM_DW)
    caps = spice.ground_caps(pex)
    c_par = sum(v for k, v in caps.items() if "OUT" in k and k & {"VSS", "0"})
    print(f"  extracted MiM on OUT {c_ext * 1e12:.4g} pF (hand {c_hand * 1e12:.4g} pF); "
          f"OUT parasitic to ground {c_par * 1e15:.4g} fF = {100 * c_par / c_hand:.2f} % of C")
    return dict(c_int_rel=c_ext / c_hand, c_par_frac=c_par / c_hand)


def simulate(views: dict, corners, seeds: int, sz, run_dir: Path, workers: int) -> dict:
    """Bench every view (name -> netlist) at every corner, and `seeds` MC seeds split over the workers."""
    jobs = []
    for view, nl in views.items():
        for c in corners:
            jobs.append((f"{view} {c.name}", lambda nl=nl, c=c, view=view: (
                "corner", view, c.name,
                bench.measure(nl, li.CELL, c, run_dir / view / c.name, sz.i_bias, sz.vref))))
        if seeds:
            all_seeds = list(range(1, seeds + 1))
            for k in range(min(workers, seeds)):
                chunk = all_seeds[k::min(workers, seeds)]
                jobs.append((f"{view} mc seeds {chunk[0]}..{chunk[-1]} ({len(chunk)})", lambda nl=nl, ch=chunk, view=view, k=k: (
                    "mc", view, k,
                    bench.measure(nl, li.CELL, cn.MC_CORNER, run_dir / view / f"mc{k}", sz.i_bias, sz.vref, seeds=ch))))
    out = {"corners": {v: {} for v in views}, "mc": {v: [] for v in views}}
    for kind, view, key, res in parallel(jobs, workers, "sim"):
        if kind == "corner":
            out["corners"][view][key] = res
        else:
            out["mc"][view].extend(res)
    for v in views:
        out["mc"][v].sort(key=lambda r: r["seed"])
    return out


def run(mode: str, out: Path, workers: int) -> int:
    if mode not in MODES:
        raise BelayError(f"unknown flow mode {mode!r} (known: {', '.join(MODES)})")
    cfg = MODES[mode]
    kit()
    sz = li.IntegratorSizing()
    d = Path(out).resolve() / "lossy_integrator"
    d.mkdir(parents=True, exist_ok=True)
    t0 = time.monotonic()
    with stage("netlist (Hdl21)"):
        sch = li.write_netlist(d / "schematic.spice", sz)
    with stage("layout (klayout.db)"):
        gds = lil.write_gds(d / "layout.gds", sz)
    with stage("sign-off: DRC x2, extraction, LVS"):
        so = signoff(gds, sch, sz, d / "signoff", workers)
    with stage(f"simulation: {len(cfg['corners'])} corners x pre/post, {cfg['seeds']} MC seeds x pre/post"):
        res = simulate({"pre": sch, "post": so["pex"]}, cfg["corners"], cfg["seeds"], sz, d / "sim", workers)
    res.update(block="lossy_integrator", typical=cn.TYPICAL.name, signoff=so["figures"],
               area_um2=lil.area_um2(gds), mode=mode)
    write_text(d / "results.json", json.dumps(res, indent=1))
    with stage("spec check"):
        rr = spec.check({"lossy_integrator": res})
        print(spec.report(rr))
        print(spec.unmet_report())
        ok = spec.passed(rr)
    if cfg["datasheet"]:
        from . import datasheet
        with stage("datasheet"):
            print("  wrote", datasheet.write(res, rr, gds, so, cfg["datasheet"]))
    print("stage times: " + ", ".join(f"{n} {t:.1f} s" for n, t in TIMES))
    print(f"flow {mode}: {'PASS' if ok else 'FAIL'} in {time.monotonic() - t0:.1f} s")
    return 0 if ok else 1


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m belay.flow", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("mode", choices=list(MODES))
    ap.add_argument("--out", default=str(ROOT / "build"), help="run folder (default build/)")
    ap.add_argument("--jobs", type=int, default=os.cpu_count(), help="parallel jobs (default: nproc)")
    a = ap.parse_args(argv)
    try:
        return run(a.mode, Path(a.out), a.jobs)
    except BelayError as e:
        print(f"belay: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
