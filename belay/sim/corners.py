"""Simulation corners: process section of sky130.lib.spice, temperature (C), supply (V).

The lists come from `conditions` in spec/spec.yaml (the one place they are written):
TYPICAL, SHORT (CI), FULL (`make corners`, `make all`: the statement of work's FET corners and the kit's
R/C corners at both temperatures and supplies, plus typical), MC_CORNER and the seed counts
of the statement of work (40 in CI, 500 by `make mc`), the same for every block.
"""
from dataclasses import dataclass
from itertools import product
from pathlib import Path

import yaml

from ..errors import BelayError

PROCESSES = ("tt", "ss", "ff", "sf", "fs", "ll", "hh", "hl", "lh")
MM = tuple(p + "_mm" for p in PROCESSES)
SPEC = Path(__file__).resolve().parents[2] / "spec" / "spec.yaml"


@dataclass(frozen=True)
class Corner:
    process: str
    temp: float
    vdd: float

    def __post_init__(self):
        if self.process not in PROCESSES + MM:
            raise BelayError(f"unknown corner process {self.process!r} (known: {', '.join(PROCESSES + MM)})")
        if not -55 <= self.temp <= 150:
            raise BelayError(f"corner temperature {self.temp} C is outside -55..150 C")
        if not 1.0 <= self.vdd <= 2.0:
            raise BelayError(f"corner supply {self.vdd} V is outside 1.0..2.0 V for 1.8 V devices")

    @property
    def name(self) -> str:
        t = f"m{-self.temp:g}" if self.temp < 0 else f"{self.temp:g}"
        return f"{self.process}_{t}C_{self.vdd:g}V"

    @property
    def mismatch(self) -> bool:
        """True for the kit's per-device mismatch sections (`*_mm`)."""
        return self.process in MM


def parse(text: str) -> Corner:
    """Corner from 'process,temp,vdd', e.g. 'ss,100,1.62'."""
    parts = text.split(",")
    try:
        p, t, v = parts
        return Corner(p.strip(), float(t), float(v))
    except ValueError:
        raise BelayError(f"unknown corner {text!r}: expected 'process,temp,vdd' such as 'ss,100,1.62'") from None


def _corner(item, where: str) -> Corner:
    if not isinstance(item, (list, tuple)) or len(item) != 3:
        raise BelayError(f"{where}: corner {item!r} is not [process, temp, vdd]")
    return Corner(str(item[0]), float(item[1]), float(item[2]))


def conditions(spec=SPEC) -> dict:
    """The corner lists and seed counts of `spec` (spec/spec.yaml):
    {typical, short, full, mc_corner, mc_seeds: {ci, full}, modes: {mode: (corners, seeds)}}."""
    spec = Path(spec)
    if not spec.is_file():
        raise BelayError(f"spec file {spec} not found")
    sp = yaml.load(spec.read_text(), Loader=getattr(yaml, "CSafeLoader", yaml.SafeLoader)) or {}
    c = sp.get("conditions")
    if not c:
        raise BelayError(f"{spec} has no 'conditions'")
    typical = _corner(c["typical"], "conditions.typical")
    short = tuple(_corner(x, "conditions.ci") for x in c["ci"])
    f = c["full"]
    full = (typical,) + tuple(Corner(p, t, v) for p, t, v in product(f["fet"] + f.get("rc", []), f["temp"], f["vdd"]))
    mc = _corner(c["mc"]["corner"], "conditions.mc.corner")
    seeds = {k: c["mc"][k] for k in ("ci", "full")}
    for k, n in seeds.items():
        if isinstance(n, bool) or not isinstance(n, int) or n < 0:
            raise BelayError(f"conditions.mc.{k}={n!r} must be a count")
    lists = {"ci": short, "full": full}
    raw_modes = (sp.get("modes") or {}).items()
    modes = {m: (lists[v["corners"]], seeds[v["mc"]]) for m, v in raw_modes}
    return dict(typical=typical, short=short, full=full, mc_corner=mc, mc_seeds=seeds, modes=modes)


def run_conditions(mode: str, block: str | None = None, spec=SPEC) -> tuple:
    """(corners, Monte Carlo seeds) of flow mode `mode`: the spec's `modes`, the same for every
    block (`block` is accepted for the callers' sake). BelayError for an unknown mode."""
    c = conditions(spec)
    if mode not in c["modes"]:
        raise BelayError(f"unknown flow mode {mode!r} (spec modes: {', '.join(c['modes'])})")
    return c["modes"][mode]


_C = conditions()
TYPICAL, SHORT, FULL, MC_CORNER = _C["typical"], _C["short"], _C["full"], _C["mc_corner"]
