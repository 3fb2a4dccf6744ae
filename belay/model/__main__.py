"""python -m belay.model COMMAND: the Milestone-1 model runs.

  lle     largest Lyapunov exponent for n = 2..7 at a = b = c = d1 = 0.7 and the design's slope,
          beside the published values (PVT-Robust CMOS Programmable Chaotic Oscillator
          (Electronics 2018), Section 2; printed, not gated)
  study   the robustness study (the statement of work's set and the design's), results to
          build/model/study.json
  search  the fixed-seed search for a set that visits its scrolls sooner (build/model/search.json)
  short   CI gate: of 100 fixed-seed draws at the design's error magnitudes, >= 95 show 7 scrolls
          within the specification's scroll bench (rows B1a, B1b: 100 us; exit 1 otherwise)
  bench   trajectory-steps per second on one core and the wall time of a 400-draw case at T = 3000
  doc     docs/model.md and its plots from the JSON files of lle, study and search
"""
import argparse
import json
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from .. import design as dsg
from ..errors import BelayError
from ..fileio import write_text
from ..runinfo import record
from . import published_lle, study
from .lyapunov import spectrum
from .system import Batch, Coefficients, initial_conditions

BUILD = Path("build/model")
SOW_SET = Coefficients(0.7, 0.7, 0.7, 0.7, 11.0)  # the statement of work's a = b = c = d1 = 0.7


def lle_table(coef: Coefficients, ics: int = 8, t_end: float = 2000.0, t_discard: float = 200.0,
              seed: int = 3, dt: float = 0.02) -> dict:
    """{n: (mean, spread)} of the largest exponent over `ics` fixed-seed starts, all n in one batch."""
    rng = np.random.default_rng(seed)
    sys_ = Batch.concat([Batch.build(n, coef, ics) for n in range(2, 8)])
    lam = spectrum(sys_, initial_conditions(rng, sys_.size), t_end, t_discard=t_discard, dt=dt, k=1)[:, 0]
    return {n: (float(lam[(n - 2) * ics:(n - 1) * ics].mean()), float(lam[(n - 2) * ics:(n - 1) * ics].std()))
            for n in range(2, 8)}


def _run_case(args):
    case, t_end = args
    t0 = time.monotonic()
    out = study.run(case, t_end)
    return out, time.monotonic() - t0


def run_cases(cases: list, jobs: int, label: str) -> list:
    """Run (Case, t_end) pairs side by side on `jobs` processes; a progress line per finished case."""
    results = [None] * len(cases)
    t0 = time.monotonic()
    with ProcessPoolExecutor(max_workers=jobs) as ex:
        futs = {ex.submit(_run_case, c): i for i, c in enumerate(cases)}
        for k, f in enumerate(as_completed(futs), 1):
            i = futs[f]
            out, sec = f.result()
            results[i] = out
            c = out.case
            print(f"[{label} {k}/{len(cases)}] {c.name}: P(all {c.n} within {out.t_end:g} tau) = "
                  f"{out.p_all(out.t_end):.3f}, unbounded {int(np.sum(~out.bounded))} ({sec:.0f} s, "
                  f"{time.monotonic() - t0:.0f} s)", flush=True)
    return results


# error kinds swept alone, each at these one-sigma magnitudes (model units, see system.Errors)
SWEEP = {"breakpoint": (0.0025, 0.005, 0.01, 0.02), "height": (0.0025, 0.005, 0.01, 0.02),
         "slope": (0.05, 0.1, 0.2, 0.4), "gain_d1": (0.0025, 0.005, 0.01, 0.02),
         "gain_b": (0.005, 0.01, 0.02, 0.05), "gain_c": (0.005, 0.01, 0.02, 0.05),
         "offset_a": (0.005, 0.01, 0.02, 0.05), "offset_f": (0.005, 0.01, 0.02, 0.05),
         "leak": (0.002, 0.005, 0.01, 0.02)}
JOINT = (1, 2, 3)  # the design's magnitudes, all at once, times these factors
SLOPES = (8.0, 14.0, 16.0)  # other slopes tried with the design's set


def study_plan(d: dict, draws: int) -> list:
    """The study's (Case, t_end) list: nominal codes 2..7 for both sets to 2x the study's horizon,
    and for the design's set n = 7 under each error alone (SWEEP) and all at once (JOINT x design)."""
    tb = dsg.t_study(d)
    sets = {"sow": SOW_SET, "design": dsg.coefficients(d)}
    plan = []
    for name, coef in sets.items():
        for n in range(2, 8):
            plan.append((study.Case(f"{name} nominal n={n}", n, coef, draws=draws, seed=100 + n), 2 * tb))
        for f in JOINT:
            sig = {k: f * v for k, v in d["errors"].items()}
            plan.append((study.Case(f"{name} joint x{f}", 7, coef, sig, draws=draws, seed=200 + f), 2 * tb))
    coef = sets["design"]
    for slope in SLOPES:  # the set's slope against its neighbours, with the design's errors
        c2 = Coefficients(coef.a, coef.b, coef.c, coef.d1, slope)
        plan.append((study.Case(f"design slope s={slope:g} joint x1", 7, c2, d["errors"], draws=draws, seed=201), tb))
        plan.append((study.Case(f"design slope s={slope:g} nominal n=2", 2, c2, draws=draws, seed=102), tb))
    for kind, mags in SWEEP.items():
        for i, m in enumerate(mags):
            plan.append((study.Case(f"design {kind}={m:g}", 7, coef, {kind: m}, draws=draws, seed=300 + 10 * i), tb))
    return plan


def cmd_lle(a):
    d = dsg.load(a.design)
    s = a.slope or d["s"]
    pub = published_lle()
    coef = Coefficients(0.7, 0.7, 0.7, 0.7, s)
    run = record(seeds=[3])  # lle_table's seed
    table = lle_table(coef, ics=a.ics, t_end=a.t_end)
    rows = []
    for n, (m, sd) in table.items():
        print(f"LLE n={n} s={s:g} model={m:.4f} spread={sd:.4f} published={pub[n]}", flush=True)
        rows.append({"n": n, "s": s, "model": m, "spread": sd, "published": pub[n]})
    if a.out:
        write_text(a.out, json.dumps({"coef": coef.as_dict(), "ics": a.ics, "t_end": a.t_end, "rows": rows,
                                      "run": run}, indent=1))


def cmd_study(a):
    d = dsg.load(a.design)
    t0 = time.monotonic()
    plan = study_plan(d, a.draws)
    run = record(seeds=sorted({c.seed for c, _ in plan}))
    res = run_cases(plan, a.jobs, "study")
    tb, ts = dsg.t_study(d), dsg.t_sow(d)
    grid = np.linspace(0, 2 * tb, 201)
    out = {"design": {k: d[k] for k in dsg.KEYS}, "errors": d["errors"], "t_study": tb, "t_sow": ts,
           "grid": grid.tolist(),
           "cases": [dict(o.summary(tb), p_all_sow=o.p_all(ts), curve=o.curve(grid[grid <= o.t_end])) for o in res],
           "wall_s": time.monotonic() - t0, "run": run}
    write_text(a.out, json.dumps(out, indent=1))
    print(f"study: {len(res)} cases, {a.draws} draws each, {out['wall_s']:.0f} s on {a.jobs} processes -> {a.out}")


STAGE2_DRAWS = 200  # starts a code at nominal in stage 2 (twice that for n = 7 with errors)


def _screen(args):
    coef, t_ref, sigma = args
    r = study.screen(coef, t_ref, draws=STAGE2_DRAWS)
    for f in (1, 2):  # the design's errors, and twice them (the margin a set keeps)
        joint = study.run(study.Case("joint", 7, coef, {k: f * v for k, v in sigma.items()},
                                     draws=2 * STAGE2_DRAWS, seed=600), t_ref)
        r[f"p7_joint_x{f}"] = joint.p_all(t_ref)
    r["lle"] = lle_table(coef, ics=4, t_end=1500.0)
    return r


def choose(top: list, draws: int = 2 * STAGE2_DRAWS):
    """The search's pick from its stage-2 results: every code at >= 99 % and P7 >= 0.99 with the
    design's errors; then the most P7 at twice the errors, where sets within two binomial sigmas
    of the best (their difference is noise) tie, and the tie goes to the stronger chaos (the
    larger smallest exponent over the codes)."""
    ok = [r for r in top if r["ok_all_codes"] and r["p7_joint_x1"] >= study.P_CODES]
    if not ok:
        return None
    lead = max(r["p7_joint_x2"] for r in ok)
    noise = lambda p, q: 2 * np.sqrt((p * (1 - p) + q * (1 - q)) / draws)
    tied = [r for r in ok if lead - r["p7_joint_x2"] <= noise(lead, r["p7_joint_x2"])]
    return max(tied, key=lambda r: min(v[0] for v in r["lle"].values()))


def cmd_search(a):
    """Stage 1: a grid of (a, b, c) with d1 = a (the equilibria stay on the plateau centres) and
    bc < a (they stay unstable spirals), the design's slope: n = 7 with twice the design's error
    magnitudes (where the sets differ), P(all 7 within the bench), and n = 2 at nominal (a set must
    serve every code).
    Stage 2: the best few (and the statement of work's set) on every code at nominal (STAGE2_DRAWS starts each),
    n = 7 under the design's errors and under twice them (twice the starts), and the largest
    exponent of every code. The choice: see `choose`."""
    d = dsg.load(a.design)
    run = record(seeds=[400, 401, 600] + [11 + n for n in range(2, 8)])  # stage 1, stage 2 joint, screen
    tb = dsg.t_study(d)
    grid = [Coefficients(x, y, z, x, d["s"]) for x in study.SEARCH_GRID["a"] for y in study.SEARCH_GRID["b"]
            for z in study.SEARCH_GRID["c"] if y * z < x]
    twice = {k: 2 * v for k, v in d["errors"].items()}
    cases = [(study.Case(f"search a={c.a:g} b={c.b:g} c={c.c:g}", 7, c, twice, draws=a.draws, seed=400), tb)
             for c in grid]
    cases += [(study.Case(f"search n=2 a={c.a:g} b={c.b:g} c={c.c:g}", 2, c, draws=a.draws, seed=401), 500.0)
              for c in grid]
    res = run_cases(cases, a.jobs, "search stage 1")
    seven, two = res[:len(grid)], res[len(grid):]
    score = [min(o7.p_all(tb), o2.p_all(500.0)) for o7, o2 in zip(seven, two)]
    order = [int(i) for i in np.argsort(score, kind="stable")[::-1][:a.top]]
    sow = next(i for i, c in enumerate(grid) if c == SOW_SET)
    order += [sow] if sow not in order else []  # the statement of work's set, for reference
    t0 = time.monotonic()
    full = []
    with ProcessPoolExecutor(max_workers=a.jobs) as ex:
        jobs = [(grid[i], tb, d["errors"]) for i in order]
        for k, r in enumerate(ex.map(_screen, jobs), 1):
            full.append(r)
            print(f"[search stage 2 {k}/{len(jobs)}] {r['coef']}: every code bounded with all scrolls "
                  f"{r['ok_all_codes']}, worst code P {r['worst_p_ref']:.3f}, P7 with errors {r['p7_joint_x1']:.3f} "
                  f"(x2: {r['p7_joint_x2']:.3f}), "
                  f"min LLE {min(v[0] for v in r['lle'].values()):.3f} ({time.monotonic() - t0:.0f} s)", flush=True)
    best = choose(full)
    print(f"search: chosen {best['coef'] if best else None}" + ("" if best is None or Coefficients(**best["coef"]) ==
          dsg.coefficients(d) else f" (the design file holds {dsg.coefficients(d).as_dict()})"))
    out = {"t_ref": tb, "draws": a.draws, "stage2_draws": STAGE2_DRAWS, "errors": d["errors"],
           "chosen": best["coef"] if best else None,
           "grid": [{"coef": c.as_dict(), "p7_twice_errors": o7.p_all(tb), "p2": o2.p_all(500.0)}
                    for c, o7, o2 in zip(grid, seven, two)], "top": full,
           "run": run}
    write_text(a.out, json.dumps(out, indent=1))


SHORT_DRAWS, SHORT_MIN = 100, 95  # the CI gate: of 100 fixed-seed draws, at least 95 show 7 scrolls


def short_gate(shown: int, minimum: int = SHORT_MIN) -> bool:
    """The CI gate on the chosen set: pass when at least `minimum` draws showed all seven scrolls."""
    return shown >= minimum


def cmd_short(a):
    d = dsg.load(a.design)
    tb = dsg.t_sow(d)
    case = study.Case("short: design errors, n=7", 7, dsg.coefficients(d), d["errors"], draws=a.draws, seed=500)
    o = study.run(case, tb)
    k = int(np.sum(o.t_all <= tb))
    ok = short_gate(k, a.min)
    print(f"MODEL-SHORT {'PASS' if ok else 'FAIL'}: {k} of {a.draws} draws show 7 scrolls within the "
          f"specification's scroll bench ({tb:g} tau = {tb * d['tau_s'] * 1e6:g} us at tau {d['tau_s'] * 1e9:g} ns); "
          f"need >= {a.min}; unbounded {int(np.sum(~o.bounded))}")
    return 0 if ok else 1


def cmd_bench(a):
    d = dsg.load(a.design)
    coef = dsg.coefficients(d)
    for b in (1, 100, 400):
        sys_ = Batch.build(7, coef, b)
        x = initial_conditions(np.random.default_rng(1), b)
        t0 = time.perf_counter()
        steps = 2000
        from .system import rk4_step
        for _ in range(steps):
            x = rk4_step(sys_, x, study.DT)
        sec = time.perf_counter() - t0
        print(f"BENCH batch={b}: {b * steps / sec:.3g} trajectory-steps/s on one core")
    t0 = time.perf_counter()
    o = study.run(study.Case("bench", 7, coef, d["errors"], draws=400, seed=1), 3000.0)
    print(f"BENCH study case: 400 draws, n=7, T=3000 tau: {time.perf_counter() - t0:.1f} s on one core "
          f"(P(all 7) = {o.p_all(3000.0):.3f})")


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python -m belay.model", description=__doc__,
                                formatter_class=argparse.RawDescriptionHelpFormatter)
    p.add_argument("--design", default=str(dsg.DESIGN), help="design file (spec/design.yaml)")
    sub = p.add_subparsers(dest="cmd", required=True)
    q = sub.add_parser("lle")
    q.add_argument("--ics", type=int, default=8)
    q.add_argument("--t-end", type=float, default=3000.0)
    q.add_argument("--slope", type=float, default=None, help="PWL slope s (default: the design's)")
    q.add_argument("--out", default=str(BUILD / "lle.json"))
    q = sub.add_parser("study")
    q.add_argument("--draws", type=int, default=400)
    q.add_argument("--jobs", type=int, default=os.cpu_count())
    q.add_argument("--out", default=str(BUILD / "study.json"))
    q = sub.add_parser("search")
    q.add_argument("--draws", type=int, default=120)
    q.add_argument("--top", type=int, default=8)
    q.add_argument("--jobs", type=int, default=os.cpu_count())
    q.add_argument("--out", default=str(BUILD / "search.json"))
    q = sub.add_parser("short")
    q.add_argument("--draws", type=int, default=SHORT_DRAWS)
    q.add_argument("--min", type=int, default=SHORT_MIN)
    sub.add_parser("bench")
    q = sub.add_parser("doc")
    q.add_argument("--build", default=str(BUILD))
    q.add_argument("--out", default="docs")
    a = p.parse_args(argv)
    try:
        for k in ("draws", "jobs", "ics", "top"):
            v = getattr(a, k, None)
            if v is not None and v < 1:
                raise BelayError(f"--{k}={v} must be at least 1")
        if a.cmd == "doc":
            from .doc import write
            write(Path(a.build), Path(a.out), dsg.load(a.design))
            return 0
        return {"lle": cmd_lle, "study": cmd_study, "search": cmd_search, "short": cmd_short,
                "bench": cmd_bench}[a.cmd](a) or 0
    except BelayError as e:
        print(f"belay.model: error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
