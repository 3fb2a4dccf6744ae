"""The design choice (spec/design.yaml), in the model's normalisation (belay.model.system):
the integrator time constant tau_s (s), the scroll bench t_bench_s (s, the specification's 100 us),
the x1 scale x1_scale_v (V per normalised unit), one coefficient set {a, b, c, d1, s} a code
(`codes`, n = 2..7, as the decoder selects), the offset servo (`servo`: T_tau in tau, k, x4_limit),
the one-sigma error budget (`errors`, model units), the lags the circuit may have (`speed`, tau)
and the study's figures that justify them. The sizing, the PWL series and the oscillator read it
from here."""
from pathlib import Path

import numpy as np
import yaml

from .errors import BelayError

DESIGN = Path(__file__).resolve().parents[1] / "spec" / "design.yaml"
KEYS = ("tau_s", "t_bench_s", "x1_scale_v")
CODES = tuple(range(2, 8))
SET_KEYS = ("a", "b", "c", "d1", "s")
SERVO_KEYS = ("T_tau", "k", "x4_limit")
BUDGET_KEYS = ("breakpoint", "height", "slope", "gain_d1", "gain_b", "gain_c", "offset_a", "offset_servo", "leak")
SPEED_KEYS = ("pwl_lag_tau", "integrator_pole_tau")
PWL_CODE = 7   # the PWL series as built realises this code's set (its per-code programming is to come)


def _number(path, where: str, v, positive: bool = True) -> float:
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not np.isfinite(v) or (v <= 0 if positive else v < 0):
        raise BelayError(f"design file {path}: {where}={v!r} must be a {'positive number' if positive else 'number >= 0'}")
    return float(v)


def _mapping(path, d: dict, key, keys, positive: bool = True, where: str | None = None) -> None:
    """d[key] a mapping holding exactly `keys`, each a number (positive, or >= 0); `where` names it."""
    where = where or str(key)
    m = d.get(key)
    if not isinstance(m, dict):
        raise BelayError(f"design file {path} lacks the mapping {where!r}")
    for k in keys:
        if k not in m:
            raise BelayError(f"design file {path}: {where} lacks {k!r}")
        _number(path, f"{where}.{k}", m[k], positive)
    extra = set(m) - set(keys)
    if extra:
        raise BelayError(f"design file {path}: {where} has unknown key {sorted(map(str, extra))[0]!r}")


def load(path=DESIGN) -> dict:
    """design.yaml as a dict, checked: tau_s, t_bench_s, x1_scale_v positive and the bench longer
    than tau; a set of five positive coefficients for every code 2..7; the servo's T, k and limit
    positive; every budget error and lag >= 0. BelayError naming the file and the value otherwise."""
    path = Path(path)
    if not path.is_file():
        raise BelayError(f"design file {path} is missing")
    try:
        d = yaml.safe_load(path.read_text())
    except (OSError, UnicodeDecodeError, yaml.YAMLError) as e:
        raise BelayError(f"design file {path} is unreadable: {e}") from None
    if not isinstance(d, dict):
        raise BelayError(f"design file {path} does not hold a mapping")
    for k in KEYS:
        if k not in d:
            raise BelayError(f"design file {path} lacks the key {k!r}")
        _number(path, k, d[k])
    if d["t_bench_s"] <= d["tau_s"]:
        raise BelayError(f"design file {path}: bench t_bench_s={d['t_bench_s']} s is not longer than "
                         f"tau_s={d['tau_s']} s")
    codes = d.get("codes")
    if not isinstance(codes, dict):
        raise BelayError(f"design file {path} lacks the mapping 'codes'")
    for n in CODES:
        if n not in codes:
            raise BelayError(f"design file {path}: codes lacks the code n={n}")
        _mapping(path, codes, n, SET_KEYS, where=f"codes.{n}")
    extra = set(codes) - set(CODES)
    if extra:
        raise BelayError(f"design file {path}: codes has n={sorted(map(str, extra))[0]} outside 2..7")
    _mapping(path, d, "servo", SERVO_KEYS)
    _mapping(path, d, "errors", BUDGET_KEYS, positive=False)
    _mapping(path, d, "speed", SPEED_KEYS, positive=False)
    return d


def t_bench(d: dict) -> float:
    """The design's scroll bench in model time units (tau), rounded to 1e-6 tau."""
    return round(d["t_bench_s"] / d["tau_s"], 6)


def t_sow(d: dict, spec=None) -> float:
    """The specification's scroll bench (rows B1a, B1b: 100 us) in tau of this design, rounded to 1e-6 tau."""
    from .spec import SPEC, bench_s
    return round(bench_s(spec or SPEC) / d["tau_s"], 6)


def code_set(d: dict, n: int = PWL_CODE) -> dict:
    """{a, b, c, d1, s} of code n."""
    if n not in d["codes"]:
        raise BelayError(f"the design has no coefficient set for n={n!r}")
    return {k: float(d["codes"][n][k]) for k in SET_KEYS}


def coefficients(d: dict, n: int = PWL_CODE):
    """The Coefficients of code n (default: the code the PWL series as built realises)."""
    from .model.system import Coefficients
    return Coefficients(**code_set(d, n))


def servo(d: dict):
    """The design's offset servo (belay.model.system.Servo)."""
    from .model.system import Servo
    s = d["servo"]
    return Servo(T=float(s["T_tau"]), k=float(s["k"]), limit=float(s["x4_limit"]))


def speed(d: dict):
    """The lags the design allows (belay.model.system.Speed)."""
    from .model.system import Speed
    return Speed(tp=float(d["speed"]["pwl_lag_tau"]), te=float(d["speed"]["integrator_pole_tau"]))


def budget(d: dict) -> dict:
    """The one-sigma error budget as the model's error magnitudes (belay.model.system.SIGMA_KEYS)."""
    return {k: float(v) for k, v in d["errors"].items()}
