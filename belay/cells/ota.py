"""The BELAY transconductor: a source-degenerated nMOS pair with a pMOS mirror load.

One *unit* is: two nMOS tail sinks (IT each), the nMOS pair M1/M2 with their
sources s1/s2 joined by a res_xhigh_po degeneration resistor, and the pMOS mirror
M3 (diode) / M4. An OTA of N units is N such units in parallel, so its
transconductance, tail current and every device scale with N; coefficient ratios
of the oscillator are therefore ratios of unit counts.

    Iout (into OUT) = Gm * (V(INP) - V(INN)),   Gm ~ 1 / (R_deg + 2/gm1)

Pins: VDD VSS NBIAS (gate of the tail sinks) INP INN OUT.
Sizes are in um (the kit's `.option scale=1u`).

With dummies=1 the OTA also holds the dummy fingers its layout draws at the ends of the
pair row and of the two pMOS load rows (see pair_dummy_nets); they carry no current.

Junctions: given `junctions` (device name -> total ad, pd, as, ps over its m instances, um2
and um), every MOS carries ad/as/pd/ps as its layout draws them; ota_junctions gives them for
the OTA's own rows (pair, loads), the integrator adds the tail sinks mt1/mt2 (its tail mirror
is shared). Without, the netlist has none and the kit takes 0: no junction capacitance.
"""
from dataclasses import dataclass

import hdl21 as h
import sky130_hdl21 as sky

from ..errors import BelayError
from ..layout.current_mirror import _rows as mirror_rows
from ..layout.diff_pair import _units as pair_units
from ..layout.mosfet import DUMMY, junctions as row_junctions, plan_rows
from ..layout.schematic import mos

# Kit minimums for the devices the OTA uses (um)
MIN_W = {"nfet": 0.42, "pfet": 0.42}
MIN_L = {"nfet": 0.15, "pfet": 0.15}
RES_MIN_L = 0.50  # res_xhigh_po: shortest body the rule deck accepts is far below our use
MAX_L = 20.0  # the combined models have no bins above L=20 for these devices
PAIR_PATTERN = "ABBA"  # finger order of the pair row (layout and dummy nets)
MIRROR_ROWS = 2  # rows of each common-centroid mirror (load, tail)


@dataclass(frozen=True)
class OtaUnit:
    """Device sizes of one OTA unit (um; tail current in A)."""

    w_pair: float = 8.0  # total width over nf_pair fingers
    l_pair: float = 1.0
    nf_pair: int = 1
    w_load: float = 64.0  # long, wide pMOS: low output conductance, Vsd(sat) small
    l_load: float = 2.0
    nf_load: int = 4
    w_tail: float = 32.0  # wide tail: stays saturated with ~0.1 V across it
    l_tail: float = 2.0
    nf_tail: int = 2
    r_deg_l: float = 50.0  # res_xhigh_po_0p35 body length (um): 368.6 kOhm at TT by the model ngspice runs (tests/test_primitives.py)
    i_tail: float = 2e-6  # per tail sink; a unit draws 2 * i_tail

    def check(self):
        for dev, w, l, nf in (("nfet", self.w_pair, self.l_pair, self.nf_pair),
                              ("pfet", self.w_load, self.l_load, self.nf_load),
                              ("nfet", self.w_tail, self.l_tail, self.nf_tail)):
            if not isinstance(nf, int) or nf < 1:
                raise BelayError(f"{dev} finger count nf={nf!r} must be a positive integer")
            w = w / nf  # the rule applies to each finger
            if w < MIN_W[dev]:
                raise BelayError(f"{dev} width w={w} um is below the rule minimum {MIN_W[dev]} um")
            if l < MIN_L[dev]:
                raise BelayError(f"{dev} length l={l} um is below the rule minimum {MIN_L[dev]} um")
            if l > MAX_L:
                raise BelayError(f"{dev} length l={l} um is above the model limit {MAX_L} um")
        if self.r_deg_l < RES_MIN_L:
            raise BelayError(f"degeneration resistor length r_deg_l={self.r_deg_l} um is below {RES_MIN_L} um")
        return self


def check_dummies(dummies):
    """dummies: dummy fingers per row end; the layout primitives draw 0 or 1."""
    if dummies not in (0, 1) or isinstance(dummies, bool):
        raise BelayError(f"dummies={dummies!r} must be 0 or 1 (dummy fingers per row end)")


def pair_dummy_nets(units: int, unit: OtaUnit) -> list:
    """Source/drain net ('s1' or 's2') of each end dummy of the pair row, as the layout's
    diff-pair primitive draws it: the dummy shares the diffusion of the row's end strip."""
    row = plan_rows([pair_units(units * unit.nf_pair, PAIR_PATTERN, True)], True)[0]
    return [{"sa": "s1", "sb": "s2"}[f.left] for f in row if f.gate == DUMMY]


def load_rows(units: int, unit: OtaUnit) -> list:
    """The two common-centroid rows of the pMOS mirror load, as the layout draws them:
    (gate, drain, source) units, the diode drain d1 named g."""
    n = units * unit.nf_load
    return mirror_rows({"d1": n, "OUT": n}, "d1")


def ota_junctions(units: int, unit: OtaUnit, dummies: int) -> dict:
    """Total (ad, pd, as, ps) of each MOS of the OTA's pair row and load rows as drawn
    (um2, um; names as in `ota`). The tail sinks mt1/mt2 belong to the integrator's tail mirror."""
    name = {("ga", "da", "sa"): "m1", ("gb", "db", "sb"): "m2", (DUMMY, "sa", "sa"): "mdpair_s1",
            (DUMMY, "sb", "sb"): "mdpair_s2", ("g", "g", "s"): "m3", ("g", "OUT", "s"): "m4",
            (DUMMY, "s", "s"): "mdload"}
    rows = [(pair_units(units * unit.nf_pair, PAIR_PATTERN, True), unit.w_pair / unit.nf_pair)]
    rows += [(r, unit.w_load / unit.nf_load) for r in load_rows(units, unit)]
    out = {}
    for r, w in rows:
        for u, j in row_junctions(r, bool(dummies), w).items():
            out[name[u]] = [a + b for a, b in zip(out.get(name[u], [0.0] * 4), j)]
    return out


def ota(units: int, unit: OtaUnit = OtaUnit(), dummies: int = 0, junctions: dict | None = None) -> h.Module:
    """Hdl21 module of an OTA made of `units` parallel units of size `unit`, with
    `dummies` dummy fingers per end of its pair row and of each load row; `junctions`
    (name -> total ad, pd, as, ps) for every MOS, or None for none."""
    if not isinstance(units, int) or units < 1:
        raise BelayError(f"OTA units={units!r} must be a positive integer")
    unit.check()
    check_dummies(dummies)
    m = units
    names = {"mt1", "mt2", "m1", "m2", "m3", "m4"}
    if dummies:
        names |= {"mdload"} | {f"mdpair_{n}" for n in pair_dummy_nets(units, unit)}
    if junctions is not None and set(junctions) != names:
        raise BelayError(f"junctions name {sorted(junctions)}, the OTA's devices are {sorted(names)}")
    j = (lambda n: None) if junctions is None else junctions.get

    @h.module
    class Ota:
        VDD, VSS, NBIAS, INP, INN, OUT = h.Ports(6)
        s1, s2, d1 = h.Signals(3)
        mt1 = mos("n", unit.w_tail, unit.l_tail, unit.nf_tail, m, j("mt1"))(d=s1, g=NBIAS, s=VSS, b=VSS)
        mt2 = mos("n", unit.w_tail, unit.l_tail, unit.nf_tail, m, j("mt2"))(d=s2, g=NBIAS, s=VSS, b=VSS)
        m1 = mos("n", unit.w_pair, unit.l_pair, unit.nf_pair, m, j("m1"))(d=d1, g=INP, s=s1, b=VSS)
        m2 = mos("n", unit.w_pair, unit.l_pair, unit.nf_pair, m, j("m2"))(d=OUT, g=INN, s=s2, b=VSS)
        m3 = mos("p", unit.w_load, unit.l_load, unit.nf_load, m, j("m3"))(d=d1, g=d1, s=VDD, b=VDD)
        m4 = mos("p", unit.w_load, unit.l_load, unit.nf_load, m, j("m4"))(d=OUT, g=d1, s=VDD, b=VDD)

    # ngspice's instance multiplier m does not scale the kit's resistor subcircuit:
    # one resistor instance per unit.
    res = sky.primitives.PM_PREC_0p35(sky.Sky130PrecResParams(l=unit.r_deg_l, mult=1, m=1))
    for i in range(units):
        Ota.add(res(p=Ota.s1, n=Ota.s2, b=Ota.VSS), name=f"rdeg{i}")
    if dummies:
        # load rows: dummy gate, source, drain and body all on VDD
        nd = 2 * MIRROR_ROWS * dummies
        vdd = Ota.VDD
        Ota.add(mos("p", nd * unit.w_load / unit.nf_load, unit.l_load, nd, 1, j("mdload"))(d=vdd, g=vdd, s=vdd, b=vdd),
                name="mdload")
        # pair row: gate and body on VSS, diffusion on the end strip's net (s1 / s2): off, no current
        ends = pair_dummy_nets(units, unit)
        for net in sorted(set(ends)):
            nd = ends.count(net) * dummies
            sd = getattr(Ota, net)
            dev = mos("n", nd * unit.w_pair / unit.nf_pair, unit.l_pair, nd, 1, j(f"mdpair_{net}"))
            Ota.add(dev(d=sd, g=Ota.VSS, s=sd, b=Ota.VSS), name=f"mdpair_{net}")
    Ota.name = f"belay_ota_u{units}"
    return Ota
