"""The recorded sizing attempts of the PWL series against the design's budget: matching against speed.

Each attempt is the generator's sizing (belay.cells.pwl.PwlSizing) with a few devices changed. For
each: `seeds` Monte Carlo seeds of the seven-scroll code at the spec's mismatch corner (mc_stats:
per-cell sigma, common offset and height), the typical corner's DC figures and its speed
(belay.sim.pwl_speed), the supply current, and the model's P(all seven scrolls within the
specification's 100 us) with the measured errors and the design's lags (as row PM4) and with the
measured small-step lag as the PWL lag tp in place of the design's.

    python -m belay.sim.pwl_attempts [--seeds 20] [--jobs 2]

writes tests/cases/pwl_attempts.json and docs/pwl_attempts.md (run folder build/pwl_attempts/).
"""
import argparse
import json
import sys
from dataclasses import replace
from pathlib import Path

from ..cells import pwl
from ..cells.pwl import Dev
from ..errors import BelayError
from ..fileio import write_text
from ..runinfo import describe, record
from . import ngspice
from . import pwl_bench as pb
from .corners import MC_CORNER, TYPICAL

ROOT = Path(__file__).resolve().parents[2]
RESULTS = ROOT / "tests" / "cases" / "pwl_attempts.json"
DOC = ROOT / "docs" / "pwl_attempts.md"
P_DRAWS = 100  # model draws for each attempt's P(7)
ATTEMPTS = (  # (name, what changes against the generator's sizing, the changes)
    ("short signal path", "the generator's long static sources (ps 6/10, ns 6/20) with the signal path's devices as "
     "the previous design had them (M1/M2 8/2, M3/M4 2/2)",
     dict(n12=Dev(8.0, 2.0), n12c=Dev(16.0, 0.5), n34=Dev(2.0, 2.0))),
    ("the design", "the generator's sizing as drawn: ps 6/10, ns 6/20, M1/M2 16/4, M3/M4 4/8", dict()),
    ("copies four times larger", "the design with MR and its copies at 64/2 (four times the gate area on node R)",
     dict(pr=Dev(64.0, 2.0), prc=Dev(64.0, 1.0))),
    ("small signal path", "the design with every signal-path device small: MR and copies 8/0.5, M1/M2 4/1, "
     "M3/M4 1/1, M5/M6 4/2",
     dict(pr=Dev(8.0, 0.5), prc=Dev(8.0, 0.5), n12=Dev(4.0, 1.0), n12c=Dev(8.0, 0.5), n34=Dev(1.0, 1.0),
          n56=Dev(4.0, 2.0), n56c=Dev(4.0, 1.0))),
)
KEEP = ("pwl_error", "bp_error", "pl_error", "x1_scale", "isup", "isup_max", "t10_worst", "wrong_worst", "area_ramp",
        "ac_f3db", "ac_delay", "t10_limit")


def sizing(changes: dict) -> pwl.PwlSizing:
    return replace(pwl.PwlSizing(), **changes).check()


def run(seeds: int, jobs: int, run_dir: Path) -> dict:
    """Every attempt's figures (see the module doc)."""
    from .. import design as dsg
    from ..model.system import Speed

    if isinstance(seeds, bool) or not isinstance(seeds, int) or seeds < 2:
        raise BelayError(f"seeds={seeds!r}: at least 2 Monte Carlo seeds are needed for a sigma")
    d = dsg.load()
    plan, out = [], []
    for k, (name, what, changes) in enumerate(ATTEMPTS):
        sz = sizing(changes)
        rd = run_dir / f"attempt{k}"
        nl = pwl.write_netlist(rd / "pwl.spice", sz)
        chunks = [list(range(1 + i, seeds + 1, 2)) for i in range(2)]
        for i, ch in enumerate(chunks):
            plan.append((f"{name}: mc seeds {ch[0]}..{ch[-1]}", k, "mc",
                         lambda nl=nl, sz=sz, rd=rd, i=i, ch=ch: pb.measure(nl, pwl.CELL, MC_CORNER, rd / f"mc{i}", sz, ch)))

        def typical(nl=nl, sz=sz, rd=rd):
            fig = pb.measure(nl, pwl.CELL, TYPICAL, rd / "tt", sz, extras=False)
            fig.update(pb.speed(nl, pwl.CELL, TYPICAL, rd / "tt", sz, fig))
            return fig
        plan.append((f"{name}: {TYPICAL.name} and its steps", k, "tt", typical))
    res = ngspice.parallel([(tag, fn) for tag, _, _, fn in plan], workers=jobs, label="attempt")
    for k, (name, what, changes) in enumerate(ATTEMPTS):
        samples = [s for (_, kk, kind, _), r in zip(plan, res) if kk == k and kind == "mc" for s in r]
        tt = next(r for (_, kk, kind, _), r in zip(plan, res) if kk == k and kind == "tt")
        st = pb.mc_stats(samples)
        sig = pb.measured_sigma(st, samples, d)
        lag = tt["area_ramp"] / d["tau_s"]
        out.append(dict(name=name, what=what, changes={k_: [v.w, v.l] for k_, v in changes.items()}, mc=st,
                        typical={k_: tt[k_] for k_ in KEEP},
                        p7_measured_errors=pb.p7(sig, P_DRAWS, d),
                        p7_measured_errors_and_lag=pb.p7(sig, P_DRAWS, d, speed=Speed(lag, d["speed"]["integrator_pole_tau"])),
                        lag_tau=lag))
        print(f"  {name}: worst cell breakpoint {st['mc_bp_sigma']:.4f}, height {st['mc_height_sigma']:.4f}, slope "
              f"{st['mc_slope_sigma']:.4f}; small-step lag {lag:.2f} tau", flush=True)
    return dict(attempts=out, seeds=seeds, mc_corner=MC_CORNER.name, typical=TYPICAL.name, p_draws=P_DRAWS)


def render(res: dict, design: dict) -> str:
    """docs/pwl_attempts.md from the results."""
    e, sp = design["errors"], design["speed"]
    tp = sp["pwl_lag_tau"] * design["tau_s"]
    L = ["# PWL series: the sizing attempts against the design's budget", "",
         f"Generated by `python -m belay.sim.pwl_attempts` ({describe(res['run'])}). Do not edit by hand. Each "
         "attempt is the generator's sizing at the commit named here with the changes its row lists.", "",
         f"Each attempt: {res['seeds']} Monte Carlo seeds of the seven-scroll code at {res['mc_corner']} (each cell's own "
         f"sigma, the worst cell shown), the DC figures and the steps of belay.sim.pwl_speed at {res['typical']}, and the "
         f"model's P(all seven scrolls within 100 us) ({res['p_draws']} draws, seed {pb.P7_SEED}) with the measured "
         "errors and the design's lags (as row PM4) and with the measured small-step lag in place of the PWL's.", "",
         "| attempt | devices changed (W/L, um) | breakpoint (worst cell) | height (worst cell) | slope (worst cell) | common offset "
         "[x1 units] | common height | P(7), lags at budget | small-step lag | AC -3 dB | slowest step to 10 % | "
         "P(7), measured lag | B2 at TT | x1 scale | largest supply |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
         f"| budget | (spec/design.yaml) | {100 * e['breakpoint']:g} % | {100 * e['height']:g} % | {100 * e['slope']:g} % | "
         f"{e['offset_a']:g} | {100 * e['gain_d1']:g} % | >= 0.99 | {tp * 1e9:g} ns | {1e-6 / (2 * 3.141592653589793 * tp):.0f} MHz | "
         f"{2.302585 * tp * 1e9:.2f} ns | >= 0.99 | 7.5 % (PW1) | 33 mV | 0.5 mA |"]
    from .pwl_speed import T_HOLD
    held = lambda v: (f"> {T_HOLD * 1e9:.0f} ns (not settled in its hold)" if v >= T_HOLD * (1 - 1e-3)
                      else f"{v * 1e9:.0f} ns")
    for a in res["attempts"]:
        m, t = a["mc"], a["typical"]
        ch = ", ".join(f"{k} {w:g}/{l:g}" for k, (w, l) in a["changes"].items()) or "none"
        L.append(f"| {a['name']} | {ch} | {100 * m['mc_bp_sigma']:.2f} % | {100 * m['mc_height_sigma']:.2f} % | "
                 f"{100 * m['mc_slope_sigma']:.2f} % | {m['mc_offset_sigma']:.3f} | {100 * m['mc_common_height_sigma']:.2f} % | "
                 f"{a['p7_measured_errors']:.2f} | {held(t['area_ramp'])} ({a['lag_tau']:.1f} tau) | "
                 f"{t['ac_f3db'] * 1e-6:.2f} MHz | {held(t['t10_worst'])} | {a['p7_measured_errors_and_lag']:.2f} | "
                 f"{100 * t['pwl_error']:.2f} % | {t['x1_scale'] * 1e3:.2f} mV | {t['isup_max'] * 1e6:.0f} uA |")
    L += ["", "A step still moving at the end of its 3 us hold counts as 3 us (a lower bound). The attempts trade the signal path's gate "
          "area (matching) against its node capacitance (lag) at a fixed current: docs/sizing.md computes what both "
          "at once would cost.", ""]
    return "\n".join(L)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m belay.sim.pwl_attempts", description=__doc__.splitlines()[0])
    ap.add_argument("--seeds", type=int, help="Monte Carlo seeds an attempt (default 20)")
    ap.add_argument("--jobs", type=int, help="ngspice runs side by side (default 2)")
    ap.add_argument("--run-dir", help="run folder (default build/pwl_attempts)")
    ap.set_defaults(seeds=20, jobs=2, run_dir=str(ROOT / "build" / "pwl_attempts"))
    a = ap.parse_args(argv)
    try:
        from .. import design as dsg
        if a.jobs < 1:
            raise BelayError(f"--jobs={a.jobs}: at least one")
        rec = record(f"python -m belay.sim.pwl_attempts --seeds {a.seeds} --jobs {a.jobs}",
                     seeds=range(1, a.seeds + 1), corners=1)
        res = run(a.seeds, a.jobs, Path(a.run_dir))
        res["run"] = rec
        write_text(RESULTS, json.dumps(res, indent=1) + "\n")
        write_text(DOC, render(res, dsg.load()))
    except BelayError as e:
        print(f"belay: {e}", file=sys.stderr)
        return 2
    print(f"wrote {RESULTS} and {DOC}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
