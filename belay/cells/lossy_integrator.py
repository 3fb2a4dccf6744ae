"""Schematic of the lossy gm-C integrator, the central cell of the BELAY oscillator.

    C * dx/dt = gm_in * (VINP - VINN) - gm_fb * x,     x = V(OUT) - V(VREF)

OTA_in (IN_UNITS units) drives OUT from the inputs; OTA_fb (FB_UNITS units) has
INP=VREF and INN=OUT, so it sinks gm_fb * x: a = gm_fb/gm_in = FB_UNITS/IN_UNITS.
The tail sinks of both OTAs mirror the diode MB, fed by IBIAS (the bench or the
bias block sources I_BIAS into it). One cap_mim_m3_1 (top plate OUT, bottom VSS)
integrates: tau = C/gm_in.

Dummies: `IntegratorSizing.dummies` (0 or 1) dummy fingers at each end of every matched
row, the one number both this schematic and the layout use: tail mirror rows (nMOS, all
terminals VSS), each OTA's pMOS load rows (all VDD), each OTA's pair row (gate and body
VSS, diffusion on the end strip's s1/s2) and the degeneration resistor row (a strip of
the same size at each end, both heads and body on VSS). None carries current.

Junctions: with junctions=True (the default) every MOS carries ad/as/pd/ps (um2, um) as the
layout draws it, taken from the layout's own finger plans (`layout_junctions`): the contacted strips
of each row, shared strips split between the fingers beside them. Then pre- and post-layout
differ by wiring only. junctions=False gives the bare netlist (the kit takes 0: no junction
capacitance), kept as a reference view.

Pins: VDD VSS IBIAS VINP VINN VREF OUT. Sizes in um, currents in A.
"""
from dataclasses import dataclass, field
from pathlib import Path

import hdl21 as h
import sky130_hdl21 as sky

from ..errors import BelayError
from ..fileio import write_text
from ..layout.current_mirror import _rows as mirror_rows
from ..layout.mosfet import DUMMY, junctions as row_junctions
from ..layout.schematic import clean_spice
from .ota import MIRROR_ROWS, OtaUnit, check_dummies, mos, ota, ota_junctions

CELL = "belay_lossy_integrator"
PINS = ("VDD", "VSS", "IBIAS", "VINP", "VINN", "VREF", "OUT")
MIM_MIN = 1.0  # capm.1 minimum width, um
MIM_MAX = 30.0  # largest plate side the kit's own generator draws, um


@dataclass(frozen=True)
class IntegratorSizing:
    in_units: int = 10
    fb_units: int = 7
    unit: OtaUnit = field(default_factory=OtaUnit)
    c_w: float = 23.0  # one MiM plate, um (C ~ 2 fF/um2 * (w+0.15)*(l+0.15))
    c_l: float = 23.0
    c_array: tuple = (2, 2)  # plates in parallel (the kit allows at most 30 um a side)
    i_bias: float = 2e-6  # nominal IBIAS, A (equals the unit tail current)
    vref: float = 0.975  # V, the common level of inputs and output (driven by the user)
    dummies: int = 1  # dummy fingers per row end (0 or 1), schematic and layout alike

    @property
    def a(self) -> float:
        return self.fb_units / self.in_units

    def check(self):
        for what, n in (("in_units", self.in_units), ("fb_units", self.fb_units)):
            if not isinstance(n, int) or n < 1:
                raise BelayError(f"{what}={n!r} must be a positive integer")
        for what, v in (("c_w", self.c_w), ("c_l", self.c_l)):
            if v < MIM_MIN:
                raise BelayError(f"MiM {what}={v} um is below the rule minimum {MIM_MIN} um (capm.1)")
            if v > MIM_MAX:
                raise BelayError(f"MiM {what}={v} um is above {MIM_MAX} um: use c_array")
        self.unit.check()
        check_dummies(self.dummies)
        return self


def tail_rows(sz: IntegratorSizing) -> list:
    """The two common-centroid rows of the nMOS tail mirror as the layout draws them: the
    bias diode MB (drain IBIAS, named g) and the tail sinks of both OTAs (drains s1i s2i s1f s2f)."""
    nt = sz.unit.nf_tail
    counts = {"IBIAS": nt, "s1i": sz.in_units * nt, "s2i": sz.in_units * nt,
              "s1f": sz.fb_units * nt, "s2f": sz.fb_units * nt}
    return mirror_rows(counts, "IBIAS")


def layout_junctions(sz: IntegratorSizing) -> dict:
    """Total (ad, pd, as, ps) (um2, um) of every MOS as the layout draws it, from the finger
    plans of its rows: {"xin": {name: ..}, "xfb": {name: ..}, "mb": .., "mdtail": ..}
    (OTA device names as in `ota`; mdtail only with dummies)."""
    u = sz.unit
    out = {"xin": ota_junctions(sz.in_units, u, sz.dummies), "xfb": ota_junctions(sz.fb_units, u, sz.dummies)}
    where = {"g": (out, "mb"), "s1i": (out["xin"], "mt1"), "s2i": (out["xin"], "mt2"),
             "s1f": (out["xfb"], "mt1"), "s2f": (out["xfb"], "mt2")}
    for row in tail_rows(sz):
        for (gate, drain, _s), j in row_junctions(row, bool(sz.dummies), u.w_tail / u.nf_tail).items():
            d, key = (out, "mdtail") if gate == DUMMY else where[drain]
            d[key] = [a + b for a, b in zip(d.get(key, [0.0] * 4), j)]
    return out


def lossy_integrator(sz: IntegratorSizing = IntegratorSizing(), junctions: bool = True) -> h.Module:
    """Hdl21 module of the lossy integrator; junctions=False: no ad/as/pd/ps on any MOS."""
    sz.check()
    if not isinstance(junctions, bool):
        raise BelayError(f"junctions={junctions!r} must be True or False")
    u = sz.unit
    jn = layout_junctions(sz) if junctions else {}
    ota_in, ota_fb = ota(sz.in_units, u, sz.dummies, jn.get("xin")), ota(sz.fb_units, u, sz.dummies, jn.get("xfb"))
    nbias = mos("n", u.w_tail, u.l_tail, u.nf_tail, 1, jn.get("mb"))
    mim = sky.primitives.MIM_M3(sky.Sky130MimParams(w=sz.c_w, l=sz.c_l))

    @h.module
    class LossyIntegrator:
        VDD, VSS, IBIAS, VINP, VINN, VREF, OUT = h.Ports(7)
        mb = nbias(d=IBIAS, g=IBIAS, s=VSS, b=VSS)
        xin = ota_in(VDD=VDD, VSS=VSS, NBIAS=IBIAS, INP=VINP, INN=VINN, OUT=OUT)
        xfb = ota_fb(VDD=VDD, VSS=VSS, NBIAS=IBIAS, INP=VREF, INN=OUT, OUT=OUT)

    for i in range(sz.c_array[0] * sz.c_array[1]):
        LossyIntegrator.add(mim(p=LossyIntegrator.OUT, n=LossyIntegrator.VSS), name=f"cint{i}")
    if sz.dummies:
        vss = LossyIntegrator.VSS
        nd = 2 * MIRROR_ROWS * sz.dummies  # tail mirror rows: every terminal on VSS
        tail_d = mos("n", nd * u.w_tail / u.nf_tail, u.l_tail, nd, 1, jn.get("mdtail"))
        LossyIntegrator.add(tail_d(d=vss, g=vss, s=vss, b=vss), name="mdtail")
        res_d = sky.primitives.PM_PREC_0p35(sky.Sky130PrecResParams(l=u.r_deg_l, mult=1, m=1))
        for i in range(2 * sz.dummies):  # resistor row: both heads and body on VSS
            LossyIntegrator.add(res_d(p=vss, n=vss, b=vss), name=f"rdummy{i}")
    LossyIntegrator.name = CELL
    return LossyIntegrator


def write_netlist(path, sz: IntegratorSizing = IntegratorSizing(), junctions: bool = True) -> Path:
    """Write the schematic SPICE netlist (subckts of both OTAs and the cell) to `path`;
    junctions=False: without ad/as/pd/ps (no junction capacitance: the bare reference view)."""
    import io

    buf = io.StringIO()
    h.netlist(lossy_integrator(sz, junctions), buf, fmt="spice")
    return write_text(path, clean_spice(buf.getvalue()))
