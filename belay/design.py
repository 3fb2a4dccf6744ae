"""The design choice (spec/design.yaml): coefficients a, b, c, d1 and slope s in the model's
normalisation (belay.model.system), the integrator time constant tau_s (s), the horizon t_study_s
(s) the Milestone-1 study chose the set at, the x1 scale x1_scale_v (V per normalised unit), the error
magnitudes the circuit is designed for (errors, one sigma each, model units) and the study's
figures that justify them. The sizing, the PWL series and the oscillator read it from here."""
from pathlib import Path

import numpy as np
import yaml

from .errors import BelayError

DESIGN = Path(__file__).resolve().parents[1] / "spec" / "design.yaml"
KEYS = ("a", "b", "c", "d1", "s", "tau_s", "t_study_s", "x1_scale_v")


def load(path=DESIGN) -> dict:
    """design.yaml as a dict, checked: every key of KEYS present and a positive number, the
    study horizon longer than tau. BelayError naming the file or the value otherwise."""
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
        v = d[k]
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not np.isfinite(v) or v <= 0:
            raise BelayError(f"design file {path}: {k}={v!r} must be a positive number")
    if d["t_study_s"] <= d["tau_s"]:
        raise BelayError(f"design file {path}: study horizon t_study_s={d['t_study_s']} s is not longer than "
                         f"tau_s={d['tau_s']} s")
    return d


def t_study(d: dict) -> float:
    """The Milestone-1 study's horizon in model time units (tau), rounded to 1e-6 tau."""
    return round(d["t_study_s"] / d["tau_s"], 6)


def t_sow(d: dict, spec=None) -> float:
    """The specification's scroll bench (rows B1a, B1b: 100 us) in tau of this design, rounded to 1e-6 tau."""
    from .spec import SPEC, bench_s
    return round(bench_s(spec or SPEC) / d["tau_s"], 6)


def coefficients(d: dict):
    """The design's Coefficients."""
    from .model.system import Coefficients
    return Coefficients(a=d["a"], b=d["b"], c=d["c"], d1=d["d1"], s=d["s"])
