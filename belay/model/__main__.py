"""python -m belay.model COMMAND: the model runs behind spec/design.yaml.

  lle     largest Lyapunov exponent for n = 2..7 at a = b = c = d1 = 0.7 and the design's slope,
          beside the published values (PVT-Robust CMOS Programmable Chaotic Oscillator
          (Electronics 2018), Section 2; printed, not gated), and of every code's design set with
          and without the offset servo, with its x1 peak (build/model/lle.json)
  codes   the per-code comparison of candidate coefficient sets under twice the budget, with the
          servo; its pick is what spec/design.yaml's `codes` must hold (build/model/codes.json)
  study   the robustness study of the design: every code at nominal, at the budget and at the
          as-built errors, with and without the servo; the servo's T and k, tau, each error alone,
          the envelope of the budget, the lags tp and te (build/model/study.json)
  short   CI gate: of 100 fixed-seed draws at the design's budget (servo on, lags at their budget),
          >= 95 show 7 scrolls within the specification's scroll bench (rows B1a, B1b: 100 us;
          exit 1 otherwise)
  bench   trajectory-steps per second on one core and the wall time of a 400-draw case of the
          design (servo on) over the bench
  doc     docs/model.md and its plots from the JSON files of lle, codes and study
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
from .system import Batch, Coefficients, Servo, Speed, for_code, initial_conditions

BUILD = Path("build/model")
SOW_SET = Coefficients(0.7, 0.7, 0.7, 0.7, 11.0)  # the statement of work's a = b = c = d1 = 0.7


def lle_table(coefs, ics: int = 8, t_end: float = 2000.0, t_discard: float = 200.0, seed: int = 3,
              dt: float = 0.02, servo: Servo | None = None) -> dict:
    """{n: (mean, spread)} of the largest exponent over `ics` fixed-seed starts of code n's set
    (`coefs`: one Coefficients for every code, or {n: Coefficients}), all codes in one batch; the
    servo (ideal: no offset) in the loop if given."""
    rng = np.random.default_rng(seed)
    pick = (lambda n: coefs[n]) if isinstance(coefs, dict) else (lambda n: coefs)
    sys_ = Batch.concat([Batch.build(n, pick(n), ics, servo=servo) for n in range(2, 8)])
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


# --- the per-code set comparison (codes) ------------------------------------------------------
CANDIDATES = {"M1": dict(a=0.8, b=0.7, c=0.7, d1=0.8),      # the Milestone-1 set
              "sow": dict(a=0.7, b=0.7, c=0.7, d1=0.7),     # the statement of work's
              "fast": dict(a=1.0, b=0.7, c=0.55, d1=1.0)}   # a faster-growing plateau spiral
CODES_FACTOR = 2.0   # the comparison runs at twice the budget, where the sets differ
CODES_SEED = 800


def codes_plan(d: dict, draws: int) -> list:
    """(Case, t_end) for every code 2..7 and candidate set, at CODES_FACTOR x the budget, with the
    design's servo and lags, counted exactly (the waveform counter's reading kept beside it)."""
    sig = {k: CODES_FACTOR * v for k, v in dsg.budget(d).items()}
    s = dsg.code_set(d, 7)["s"]
    return [(study.Case(f"codes n={n} set {name}", n, Coefficients(s=s, **cs), sig, draws=draws,
                        seed=CODES_SEED + n, servo=dsg.servo(d), speed=dsg.speed(d), counter="exact"), dsg.t_bench(d))
            for n in range(2, 8) for name, cs in CANDIDATES.items()]


def pick_set(rows: list, draws: int) -> str:
    """The pick for one code from [(name, P exact, P waveform)] in CANDIDATES order: the most P
    exact (what the chip does; the waveform counter's reading is reported, not chosen on: with the
    servo and the lags it undercounts every set, docs/model.md); a set within two binomial sigmas
    of the best ties, and the tie goes to the earliest."""
    score = [(name, pe) for name, pe, _ in rows]
    best = max(p for _, p in score)
    noise = lambda p, q: 2 * np.sqrt((p * (1 - p) + q * (1 - q)) / draws)
    return next(name for name, p in score if best - p <= noise(best, p))


def cmd_codes(a):
    d = dsg.load(a.design)
    plan = codes_plan(d, a.draws)
    run = record(seeds=sorted({c.seed for c, _ in plan}))
    res = run_cases(plan, a.jobs, "codes")
    tb = dsg.t_bench(d)
    rows, chosen = [], {}
    for n in range(2, 8):
        mine = [o for o in res if o.case.n == n]
        trio = [(o.case.name.split()[-1], o.p_all(tb), o.p_other(tb)) for o in mine]
        chosen[n] = pick_set(trio, a.draws)
        rows += [dict(n=n, set=name, coef=o.case.coef.as_dict(), p_exact=pe, p_waveform=pw)
                 for (name, pe, pw), o in zip(trio, mine)]
        print(f"codes n={n}: " + ", ".join(f"{nm} {pe:.3f}/{pw:.3f}" for nm, pe, pw in trio) + f" -> {chosen[n]}",
              flush=True)
    out = {"factor": CODES_FACTOR, "draws": a.draws, "t_bench": tb, "rows": rows,
           "chosen": {n: dict(CANDIDATES[c], s=dsg.code_set(d, 7)["s"], name=c) for n, c in chosen.items()}, "run": run}
    write_text(a.out, json.dumps(out, indent=1))
    held = {n: dsg.code_set(d, n) for n in range(2, 8)}
    differ = [n for n in range(2, 8) if {k: v for k, v in out["chosen"][n].items() if k != "name"} != held[n]]
    print("codes: the design file holds the pick" if not differ else f"codes: the design file differs from the pick at n={differ}")


# --- the study (study) ------------------------------------------------------------------------
SERVO_T = (100.0, 200.0, 400.0, 800.0)     # tau
SERVO_K = (0.35, 0.7, 1.4)
SERVO_LIMIT = (0.25, 1.0)                  # beside the design's
TAUS = (1.0e-7, 2.0e-7)                    # s, beside the design's (row LI2: 50..200 ns)
ALONE = (1.0, 4.0)                         # each error alone at these multiples of its budget
ENVELOPE = (0.5, 1.5, 2.0, 3.0)            # the whole budget at these multiples (1 is in the codes' cases)
TP = (0.05, 0.1, 0.2, 0.5)                 # PWL lag (tau)
TE = (0.05, 0.1, 0.2)                      # integrator pole (tau); the as-built unit's is added
KINDS = ("nominal", "budget", "as built")


def study_plan(d: dict, draws: int, built: dict) -> list:
    """The study's (Case, t_end) list (every case counted exactly, seeds fixed by the case's kind);
    names are read back by docs/model.md:
      code n={n} {nominal|budget|as built} {servo|no servo}: every code; the budget's cases with the
        lags at their budget; as built: the measured matching and offsets, lags at their budget;
      servo T={T} k={k} / servo limit={L}: n = 7 at twice the budget;
      tau={tau}: n = 7 at the budget within the specification's bench at that tau;
      alone {kind} x{f}: n = 7, one error kind at f x its budget, no lags;
      envelope x{f}: n = 7, the budget (and its lags) times f;
      tp={tp} / te={te}: n = 7 at the budget with that lag alone;
      as built with te: n = 7, the as-built errors and the unit's measured integrator pole;
      code n={n} servo k=, tau=, alone {kind} x4, envelope x2, tp=0.1, te=0.1: the same sweeps' ends
        for codes 2..6 (servo k at twice the budget, T the design's)."""
    tb, sv, sp, bud = dsg.t_bench(d), dsg.servo(d), dsg.speed(d), dsg.budget(d)
    c7 = dsg.coefficients(d, 7)
    plan = []
    C = lambda name, n, coef, sig, seed, servo=sv, speed=sp, t=tb: plan.append(
        (study.Case(name, n, coef, sig, draws=draws, seed=seed, servo=servo, speed=speed, counter="exact"), t))
    errs = {"nominal": ({}, Speed()), "budget": (bud, sp), "as built": (built["sigma"], sp)}
    for n in range(2, 8):
        for i, kind in enumerate(KINDS):
            sig, speed = errs[kind]
            for servo in (sv, None):
                C(f"code n={n} {kind} {'servo' if servo else 'no servo'}", n, dsg.coefficients(d, n), for_code(sig, n),
                  100 + 10 * i + n, servo, speed)
    twice = {k: 2 * v for k, v in bud.items()}
    for T in SERVO_T:
        for k in SERVO_K:
            C(f"servo T={T:g} k={k:g}", 7, c7, twice, 210, Servo(T, k, sv.limit))
    for lim in SERVO_LIMIT:
        C(f"servo limit={lim:g}", 7, c7, twice, 210, Servo(sv.T, sv.k, lim))
    for tau in TAUS:
        C(f"tau={tau * 1e9:g} ns", 7, c7, bud, 220, t=round(dsg.t_sow(d) * d["tau_s"] / tau, 6))
    for kind, v in bud.items():
        for f in ALONE:
            C(f"alone {kind} x{f:g}", 7, c7, {kind: f * v}, 230, speed=Speed())
    for f in ENVELOPE:
        C(f"envelope x{f:g}", 7, c7, {k: f * v for k, v in bud.items()}, 240,
          speed=Speed(sp.tp * f, sp.te * f))
    for tp in TP:
        C(f"tp={tp:g}", 7, c7, bud, 250, speed=Speed(tp, 0.0))
    for te in TE + (round(built["te"], 3),):
        C(f"te={te:g}", 7, c7, bud, 250, speed=Speed(0.0, te))
    C("as built with te", 7, c7, built["sigma"], 260, speed=Speed(sp.tp, built["te"]))
    for n in range(2, 7):   # the same sweeps for the other codes, at their ends (code 7 above has them whole)
        cn = dsg.coefficients(d, n)
        for k in (SERVO_K[0], SERVO_K[-1]):
            C(f"code n={n} servo k={k:g}", n, cn, twice, 410 + n, Servo(sv.T, k, sv.limit))
        for tau in TAUS:
            C(f"code n={n} tau={tau * 1e9:g} ns", n, cn, bud, 420 + n, t=round(dsg.t_sow(d) * d["tau_s"] / tau, 6))
        for kind, v in bud.items():
            C(f"code n={n} alone {kind} x{ALONE[-1]:g}", n, cn, {kind: ALONE[-1] * v}, 430 + n, speed=Speed())
        C(f"code n={n} envelope x{ENVELOPE[2]:g}", n, cn, {k: ENVELOPE[2] * v for k, v in bud.items()}, 440 + n,
          speed=Speed(sp.tp * ENVELOPE[2], sp.te * ENVELOPE[2]))
        C(f"code n={n} tp={TP[1]:g}", n, cn, bud, 450 + n, speed=Speed(TP[1], 0.0))
        C(f"code n={n} te={TE[1]:g}", n, cn, bud, 460 + n, speed=Speed(0.0, TE[1]))
    return plan


def cmd_study(a):
    from ..sizing import as_built
    d = dsg.load(a.design)
    built = as_built(d)
    t0 = time.monotonic()
    plan = study_plan(d, a.draws, built)
    run = record(seeds=sorted({c.seed for c, _ in plan}))
    res = run_cases(plan, a.jobs, "study")
    tb = dsg.t_bench(d)
    grid = np.linspace(0, tb, 101)
    out = {"design": {k: d[k] for k in ("tau_s", "t_bench_s", "x1_scale_v", "codes", "servo", "errors", "speed")},
           "as_built": built, "t_bench": tb, "t_sow": dsg.t_sow(d), "grid": grid.tolist(),
           "cases": [dict(o.summary(o.t_end), curve=o.curve(grid[grid <= o.t_end])) for o in res],
           "wall_s": time.monotonic() - t0, "run": run}
    write_text(a.out, json.dumps(out, indent=1))
    print(f"study: {len(res)} cases, {a.draws} draws each, {out['wall_s']:.0f} s on {a.jobs} processes -> {a.out}")


SHORT_DRAWS, SHORT_MIN, SHORT_SEED = 100, 95, 500  # the CI gate: of 100 fixed-seed draws, at least 95 show 7 scrolls


def short_gate(shown: int, minimum: int = SHORT_MIN) -> bool:
    """The CI gate on the chosen design: pass when at least `minimum` draws showed all seven scrolls."""
    return shown >= minimum


def short_case(d: dict, draws: int = SHORT_DRAWS) -> study.Case:
    """The CI gate's case: code 7's set at the budget, the servo on, the lags at their budget."""
    return study.Case("short: budget, n=7, servo", 7, dsg.coefficients(d, 7), dsg.budget(d), draws=draws,
                      seed=SHORT_SEED, servo=dsg.servo(d), speed=dsg.speed(d), counter="exact")


def cmd_short(a):
    d = dsg.load(a.design)
    tb = dsg.t_sow(d)
    o = study.run(short_case(d, a.draws), tb)
    k = int(np.sum(o.t_all <= tb))
    ok = short_gate(k, a.min)
    print(f"MODEL-SHORT {'PASS' if ok else 'FAIL'}: {k} of {a.draws} draws (seed {SHORT_SEED}) show 7 scrolls within "
          f"the specification's scroll bench ({tb:g} tau = {tb * d['tau_s'] * 1e6:g} us at tau {d['tau_s'] * 1e9:g} ns) "
          f"at the design's budget with the servo; need >= {a.min}; unbounded {int(np.sum(~o.bounded))}; the "
          f"waveform counter reads {int(np.sum(o.t_all_other <= tb))}")
    return 0 if ok else 1


def cmd_lle(a):
    d = dsg.load(a.design)
    s = a.slope or dsg.code_set(d, 7)["s"]
    pub = published_lle()
    coef = Coefficients(0.7, 0.7, 0.7, 0.7, s)
    run = record(seeds=[3, 40])  # lle_table's seed; the peaks' starts
    table = lle_table(coef, ics=a.ics, t_end=a.t_end)
    rows = []
    for n, (m, sd) in table.items():
        print(f"LLE n={n} s={s:g} model={m:.4f} spread={sd:.4f} published={pub[n]}", flush=True)
        rows.append({"n": n, "s": s, "model": m, "spread": sd, "published": pub[n]})
    sets = {n: dsg.coefficients(d, n) for n in range(2, 8)}
    design = {}
    for label, servo in (("no servo", None), ("servo", dsg.servo(d))):
        tab = lle_table(sets, ics=a.ics, t_end=a.t_end, servo=servo)
        peaks = {}
        for n in range(2, 8):
            o = study.run(study.Case(f"peak n={n}", n, sets[n], draws=a.ics, seed=40, servo=servo), a.t_end)
            peaks[n] = float(np.max(o.x1_peak[o.bounded])) if o.bounded.any() else None
        design[label] = {n: {"lle": tab[n][0], "spread": tab[n][1], "x1_peak": peaks[n]} for n in range(2, 8)}
        for n in range(2, 8):
            print(f"LLE design n={n} {label}: {tab[n][0]:.4f} (spread {tab[n][1]:.4f}), x1 peak {peaks[n]}", flush=True)
    if a.out:
        write_text(a.out, json.dumps({"coef": coef.as_dict(), "ics": a.ics, "t_end": a.t_end, "rows": rows,
                                      "design": design, "run": run}, indent=1))


def cmd_bench(a):
    d = dsg.load(a.design)
    coef = dsg.coefficients(d, 7)
    from .system import rk4_step
    for b in (1, 100, 400):
        sys_ = Batch.build(7, coef, b, servo=dsg.servo(d), speed=dsg.speed(d))
        x = sys_.start(initial_conditions(np.random.default_rng(1), b))
        t0 = time.perf_counter()
        steps = 2000
        for _ in range(steps):
            x = rk4_step(sys_, x, study.DT)
        sec = time.perf_counter() - t0
        print(f"BENCH batch={b}: {b * steps / sec:.3g} trajectory-steps/s on one core (servo and lags on)")
    tb = dsg.t_bench(d)
    t0 = time.perf_counter()
    o = study.run(short_case(d, 400), tb)
    print(f"BENCH study case: 400 draws, n=7, budget, servo, T={tb:g} tau: {time.perf_counter() - t0:.1f} s on one "
          f"core (P(all 7) = {o.p_all(tb):.3f})")


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python -m belay.model", description=__doc__,
                                formatter_class=argparse.RawDescriptionHelpFormatter)
    p.add_argument("--design", help="design file (spec/design.yaml)")
    p.set_defaults(design=str(dsg.DESIGN))
    sub = p.add_subparsers(dest="cmd", required=True)
    q = sub.add_parser("lle")
    q.add_argument("--ics", type=int)
    q.add_argument("--t-end", type=float)
    q.add_argument("--slope", type=float, help="PWL slope s (default: the design's)")
    q.add_argument("--out")
    q.set_defaults(ics=8, t_end=3000.0, out=str(BUILD / "lle.json"))
    for name, draws in (("codes", 400), ("study", 400)):
        q = sub.add_parser(name)
        q.add_argument("--draws", type=int)
        q.add_argument("--jobs", type=int)
        q.add_argument("--out")
        q.set_defaults(draws=draws, jobs=os.cpu_count(), out=str(BUILD / f"{name}.json"))
    q = sub.add_parser("short")
    q.add_argument("--draws", type=int)
    q.add_argument("--min", type=int)
    q.set_defaults(draws=SHORT_DRAWS, min=SHORT_MIN)
    sub.add_parser("bench")
    q = sub.add_parser("doc")
    q.add_argument("--build")
    q.add_argument("--out")
    q.set_defaults(build=str(BUILD), out="docs")
    a = p.parse_args(argv)
    try:
        for k in ("draws", "jobs", "ics"):
            v = getattr(a, k, None)
            if v is not None and v < 1:
                raise BelayError(f"--{k}={v} must be at least 1")
        if a.cmd == "short" and not 1 <= a.min <= a.draws:
            raise BelayError(f"--min={a.min} must lie in 1..--draws ({a.draws}): the gate could not pass or could not fail")
        if a.cmd == "doc":
            from .doc import write
            write(Path(a.build), Path(a.out), dsg.load(a.design))
            return 0
        return {"lle": cmd_lle, "codes": cmd_codes, "study": cmd_study, "short": cmd_short,
                "bench": cmd_bench}[a.cmd](a) or 0
    except BelayError as e:
        print(f"belay.model: error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
