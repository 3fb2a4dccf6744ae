"""The normalised model of the oscillator (numpy): the jerk system with the saturated PWL series
(system), its Lyapunov exponents (lyapunov), the scroll counter that also reads circuit
transients (scrolls) and the robustness study (study). `python -m belay.model -h` lists the
commands (lle, study, search, short, bench, doc)."""
import re
from pathlib import Path

from ..errors import BelayError

PUBLISHED = Path(__file__).resolve().parents[2] / "tests" / "fixtures" / "lle_published.txt"


def published_lle(path=PUBLISHED) -> dict:
    """The published largest Lyapunov exponents at a = b = c = d1 = 0.7, {n: value} for n = 2..7:
    PVT-Robust CMOS Programmable Chaotic Oscillator (Electronics 2018), Section 2, the sentence
    "When the coefficient values are fixed to 0.7, ... the MLE value is ..." (its lines are copied
    into `path` by `make fixtures`), read in the order it gives them (two to seven scrolls)."""
    path = Path(path)
    if not path.is_file():
        raise BelayError(f"published exponents file {path} is missing (make fixtures copies it)")
    text = re.sub(r"\s+", " ", path.read_text())
    pairs = re.findall(r"(0\.\d{6}) to (?:generate )?(two|three|four|five|six|seven)[- ]scrolls?", text)
    words = ("two", "three", "four", "five", "six", "seven")
    got = {words.index(w) + 2: float(v) for v, w in pairs}
    if sorted(got) != list(range(2, 8)):
        raise BelayError(f"{path} does not give the exponent for every n = 2..7 (found {sorted(got)})")
    return got
