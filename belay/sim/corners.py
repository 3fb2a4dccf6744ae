"""Simulation corners: process section of sky130.lib.spice, temperature (C), supply (V)."""
from dataclasses import dataclass
from itertools import product

from ..errors import BelayError

PROCESSES = ("tt", "ss", "ff", "sf", "fs", "ll", "hh", "hl", "lh")
MM = tuple(p + "_mm" for p in PROCESSES)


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


TYPICAL = Corner("tt", 27, 1.8)
# CI short form: typical plus the two extremes the issue names
SHORT = (TYPICAL, Corner("ss", 100, 1.62), Corner("ff", -20, 1.8))
# `make corners`: TT, SS, FF, SF at -20 and 100 C, at 1.62 and 1.8 V (plus typical)
FULL = (TYPICAL,) + tuple(Corner(p, t, v) for p, t, v in product(("tt", "ss", "ff", "sf"), (-20, 100), (1.62, 1.8)))
MC_CORNER = Corner("tt_mm", 27, 1.62)


def parse(text: str) -> Corner:
    """Corner from 'process,temp,vdd', e.g. 'ss,100,1.62'."""
    parts = text.split(",")
    try:
        p, t, v = parts
        return Corner(p.strip(), float(t), float(v))
    except ValueError:
        raise BelayError(f"unknown corner {text!r}: expected 'process,temp,vdd' such as 'ss,100,1.62'") from None
