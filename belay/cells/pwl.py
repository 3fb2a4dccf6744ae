"""Schematic of the PWL series `belay_pwl`: IOUT = d1 f(x1) as a current, 2..7 scrolls by A B C.

    f(x) = sum_{j=0}^{n-2} sat(s (x - c_j)),  c_j = 2j - (n-2),  x = (V(X1) - V(VREF)) / x1_scale

IOUT is the current the block sources out of its IOUT pin (into a node held near VREF): each
enabled cell adds +Isat above its breakpoint and -Isat below it. x1_scale = Isat / G_a.

Topology: the project's own, after the figures of PVT-Robust CMOS Programmable Chaotic Oscillator
(Electronics 2018), Section 3, Figure 5 and Section 4, Figures 6, 7, 10 and 11 ("the paper" below);
the reason for each choice is given:
  * Input transconductor: one OTA of `ota_units` half-scale units (belay.cells.ota, the unit the
    oscillator's integrators use), INP = X1, INN = VREF: G_a = a gm_u, the a coefficient itself.
    Its output current flows into node R, held by the pMOS diode MR. MR runs at the current
    density of the OTA's own pMOS load diode at I_R = 3 Isat (mid-range of the breakpoints), so R
    sits near the OTA's internal diode voltage at every corner and supply and the OTA's systematic
    offset stays small (a pull-down at R would leave it 0.3-0.5 V lower).
  * Code shift: nMOS sinks of 4, 2 and 1 Isat on R, switched by A, B, C, take code x Isat out
    of R (code = 4A + 2B + C = n - 1): MR carries I_R = max(code Isat - G_a V, 0). Moving every
    breakpoint by the same amount per code, the cells need fixed thresholds only, and the
    per-code programming is three switched sinks (the paper sets its Ioffin currents, Ioffin1 to
    Ioffin6, anew for each scroll count: Section 4, the paragraph after Table 7).
    I_R >= Isat at every breakpoint, so nothing precise happens where R cuts off.
  * Replication: MR (`mr_m` units) and one pMOS copy per cell (`copy_m` units), both low-voltage
    cascoded (gate VCP), make unidirectional copies of I_R (class B: no quiescent current to
    cancel, where the paper's class-AB mirror, Section 4, Figure 7, copies a bidirectional
    current).
  * Cell k (the paper's Section 3, Figure 5: a saturated current-mode cell of cascaded simple
    mirrors):
      M1 (nMOS diode, m1_m) takes the copy; M2 (m2_m = 3 m1_m, the ratio of the multiplicities
      the paper's Section 3 gives for Figure 5: 4 for M1, 12 for M2) sinks
      I' = 3 copy = s I_R = u (code - x) from node B, u = s Isat; the threshold source
      T_k = (2k + 1) u + Isat (Ioffin, shifted by Isat) feeds node B; the nMOS diode M3 takes the
      rest, max(Isat - I_x, 0) with I_x = I' - (2k + 1) u; M4 copies that out of node C, fed by a
      2 Isat source; the nMOS diode M5 takes clip(Isat + I_x, 0, 2 Isat) (saturated on both
      sides), M6 sinks that from IOUT and the Ioffout source adds Isat: the cell sources
      Isat - clip(Isat + I_x, 0, 2 Isat) = Isat sat(s (x - c_k)) with c_k = code - 2k - 1,
      the breakpoints of the model (mirrored in k). The threshold is compared after M2, so the
      M1:M2 ratio sets where each breakpoint falls.
  * Tuning mirrors (the paper's Section 4, Figures 10 and 11): IBIAS into the nMOS diode MB
    (mb_units x n_scale unit sinks; the OTA tails run at its density). Isat = IBIAS isat_units / mb_units.
    One Isat (isat_units x n_scale unit sinks) feeds the pMOS diode MP; every cell source (Ioffin
    thresholds, 2 Isat, Ioffout) is `ps` units on its gate, so the ratios s and d1/a = 2 s Isat / I_step
    hold as unit counts. Every diode and precision copy is a low-voltage cascode (cascode gates VCN,
    VCP from one Isat each), so copies work at their reference's drain voltage. The static sources
    (ps, ns) are long devices (L = 10 and 20 um): at a fixed current the threshold mismatch of a
    copy falls as 1/L in strong inversion, and the cells' heights and the common height (d1) are copies of
    these; the signal path (MR and its copies, M1 to M6) keeps shorter devices, its node capacitance
    being the block's lag (docs/sizing.md: matching against speed).
  * Per-code programming: spec/design.yaml gives the 2-scroll code the set a = d1 = 0.7 and every
    other code a = d1 = 0.8. The decoder's 2-scroll select SEL2 (EN0 and not EN1) turns the input of
    ota_units - code2_units of the input OTA's units from X1 to VREF (transmission gates; the units stay
    biased and balanced) and takes the same share of Isat off (the feed into MP and the C code shift,
    each feed_m unit sinks of which ota_units - code2_units eighths sit on NB2, pulled to VSS): G_a and
    Isat fall together, the x1 scale Isat / G_a stays, and d1/a = 1 holds for every code. The heights d1 Isat and the slope s (11 for every code)
    need no other switch.
  * Decoder (belay.cells.decoder, the paper's Section 4, Table 7): ENB_k drives pMOS switches in
    series with the cell's three sources; a disabled cell has no Isat, 2 Isat or Ioffout and puts
    nothing on IOUT.
Faults (planted as patches in tests/faults/, for the checks that must catch them): 'm2_mult'
draws every cell's M2 at multiplicity 4 instead of 12 (the breakpoint rows and the code-7 forecast
fail); 'en_short' shorts EN3 to VDD (the decoder row fails, and B2 for codes 2..4).

Pins: VDD VSS IBIAS X1 VREF IOUT A B C. IBIAS is sunk by the block. Sizes in um, currents in A.
"""
import io
import re
from dataclasses import dataclass, field
from pathlib import Path

import hdl21 as h

from ..errors import BelayError
from ..fileio import write_text
from .decoder import CELLS, decoder, gate
from .lossy_integrator import clean_spice
from .ota import MAX_L, MIN_L, MIN_W, OtaUnit, mos, ota

CELL = "belay_pwl"
PINS = ("VDD", "VSS", "IBIAS", "X1", "VREF", "IOUT", "A", "B", "C")
# The oscillator's OTA unit: half the lossy integrator's unit current, degeneration twice as long, and a
# pair of the same area at W/L = 2 (a higher Vgs leaves the pair saturated at sf -20 C 1.62 V)
HALF_UNIT = OtaUnit(w_pair=4.0, l_pair=2.0, w_tail=16.0, nf_tail=1, r_deg_l=100.0, i_tail=1e-6)


@dataclass(frozen=True)
class Dev:
    """One transistor size: W, L (um), fingers."""
    w: float
    l: float
    nf: int = 1


@dataclass(frozen=True)
class PwlSizing:
    """Sizes and ratios of belay_pwl (um, A); belay.sizing derives the ratios from spec/design.yaml."""
    ota_units: int = 8        # G_a = a gm_u (gm_u: 10 half-scale units)
    s: int = 11               # slope: I' = s I_R
    mr_m: int = 3             # replication diode units
    copy_m: int = 11          # copy units per cell (copy / I_R = copy_m / mr_m = s m1_m / m2_m)
    m1_m: int = 4
    m2_m: int = 12            # M2 = 3 x M1
    m34_m: int = 4            # M3, M4 units (carry up to the threshold current)
    m56_m: int = 2            # M5, M6 units (carry up to 2 Isat)
    isat_units: int = 2       # pMOS unit sources per Isat; Isat = IBIAS x isat_units / mb_units
    mb_units: int = 7
    n_scale: int = 4          # nMOS unit sinks per unit of that ratio: the IBIAS diode holds mb_units x n_scale of
                              # them, one Isat takes isat_units x n_scale (whole eighths for the 2-scroll code)
    i_bias: float = 2e-6      # A, IBIAS
    vref: float = 0.975       # V, the common level of X1 and IOUT
    x1_scale: float = 0.033   # V per model unit of x1 (spec/design.yaml): Isat / G_a by design
    unit: OtaUnit = field(default_factory=lambda: HALF_UNIT)
    ns: Dev = Dev(6.0, 20.0)  # nMOS unit sink: IBIAS / (mb_units n_scale); long (120 um2); its W/L sets the OTA
                              # tails' current (they mirror it) so that the x1 scale Isat / G_a is the design's at TT
    nsc: Dev = Dev(6.0, 1.0)  # its cascode (its mismatch does not matter)
    ps: Dev = Dev(6.0, 10.0)  # pMOS unit source (Isat / isat_units): long (60 um2); at L = 20 (3/20) the largest
                              # thresholds ran out of headroom at sf -20 C 1.62 V (breakpoints 12 % off)
    psc: Dev = Dev(6.0, 2.0)  # its cascode
    pr: Dev = Dev(32.0, 1.0)  # replication unit (pMOS; MR at the OTA load's density)
    prc: Dev = Dev(32.0, 0.5)  # its cascode
    n12: Dev = Dev(16.0, 4.0)  # M1, M2 unit (nMOS; 64 um2: their ratio sets every breakpoint and slope)
    n12c: Dev = Dev(32.0, 1.0)  # its cascode (wide: M2 stays saturated at the knee of node B)
    n34: Dev = Dev(4.0, 8.0)  # M3, M4 unit (small W/L: node B sits high at the knee; 32 um2: their ratio is the slope)
    n56: Dev = Dev(8.0, 8.0)  # M5, M6 unit (the plateau mirror; 64 um2)
    n56c: Dev = Dev(8.0, 4.0)  # its cascode
    sw: Dev = Dev(2.0, 1.0)   # enable and shift switches (L = 1: no leakage at 100 C)
    sw_thr: Dev = Dev(16.0, 0.5)  # the threshold's enable switch (up to 70 uA)
    vcn: Dev = Dev(0.5, 5.0)  # nMOS diode setting VCN from one Isat
    vcp: Dev = Dev(0.5, 8.0)  # pMOS diode setting VCP from one Isat (long: room for the long sources' Vdsat)
    code2_units: int = 7      # the 2-scroll code's set (a = d1 = 0.7 against 0.8): OTA units and Isat feed eighths on
    dummies: int = 0          # no layout yet: no dummy devices

    @property
    def isat(self) -> float:
        """A, the plateau half-step Isat."""
        return self.i_bias * self.isat_units / self.mb_units

    @property
    def u(self) -> float:
        """A, the breakpoint half-spacing in current at node B: s Isat."""
        return self.s * self.isat

    @property
    def feed_m(self) -> int:
        """nMOS unit sinks making one Isat (the feed into MP, the C code shift): the 2-scroll code takes
        code2_units / ota_units of them."""
        return self.n_scale * self.isat_units

    def code_ratio(self, n: int) -> float:
        """The share of G_a and Isat (both, so the x1 scale Isat / G_a stays) that code n switches on."""
        return self.code2_units / self.ota_units if n == 2 else 1.0

    def isat_code(self, n: int) -> float:
        """A, Isat of code n."""
        return self.isat * self.code_ratio(n)

    def threshold_m(self, k: int) -> int:
        """Unit sources of cell k's threshold: (2k + 1) u + Isat with u = s Isat."""
        return ((2 * k + 1) * self.s + 1) * self.isat_units

    def check(self):
        for name in ("ota_units", "s", "mr_m", "copy_m", "m1_m", "m2_m", "m34_m", "m56_m", "isat_units", "mb_units",
                     "n_scale", "code2_units"):
            v = getattr(self, name)
            if isinstance(v, bool) or not isinstance(v, int) or v < 1:
                raise BelayError(f"PWL sizing {name}={v!r} must be a positive integer")
        for name in ("i_bias", "vref"):
            v = getattr(self, name)
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not v > 0:
                raise BelayError(f"PWL sizing {name}={v!r} must be a positive number")
        if self.code2_units >= self.ota_units or self.code2_units * self.feed_m % self.ota_units:
            raise BelayError(f"PWL sizing code2_units={self.code2_units}: must be below ota_units={self.ota_units} and "
                             f"switch a whole number of the {self.feed_m} Isat feed sinks")
        if self.copy_m * self.m2_m != self.s * self.mr_m * self.m1_m:
            raise BelayError(f"PWL sizing: copy_m/mr_m x m2_m/m1_m = {self.copy_m}/{self.mr_m} x "
                             f"{self.m2_m}/{self.m1_m} is not the slope s={self.s}")
        for name in ("ns", "nsc", "ps", "psc", "pr", "prc", "n12", "n12c", "n34", "n56", "n56c", "sw", "sw_thr", "vcn", "vcp"):
            d = getattr(self, name)
            kind = "pfet" if name.startswith(("p", "vcp")) else "nfet"
            if d.w / d.nf < MIN_W[kind] or d.l < MIN_L[kind]:
                raise BelayError(f"PWL device {name} W={d.w} L={d.l} um is below the rule minimum "
                                 f"(W >= {MIN_W[kind]}, L >= {MIN_L[kind]} um)")
            if d.l > MAX_L:
                raise BelayError(f"PWL device {name} L={d.l} um is above the model limit {MAX_L} um")
        self.unit.check()
        return self


def _dev(kind, d: Dev, m: int):
    return mos(kind, d.w, d.l, d.nf, m)


def _cascoded(mod, kind, unit: Dev, casc: Dev, m: int, top, gate, cgate, rail, name):
    """A unit device of `m` units from `rail` (source) under its cascode (gate `cgate`) to `top`."""
    mid = mod.add(h.Signal(), name=f"{name}_c")
    mod.add(_dev(kind, unit, m)(d=mid, g=gate, s=rail, b=rail), name=f"m{name}")
    mod.add(_dev(kind, casc, m)(d=top, g=cgate, s=mid, b=rail), name=f"c{name}")
    return mid


def cell(sz: PwlSizing, k: int) -> h.Module:
    """Hdl21 module of saturated cell k (pins VDD VSS R VCN VCP PB ENB IOUT), see the module docstring."""
    m2_m = sz.m2_m
    iu = sz.isat_units

    @h.module
    class PwlCell:
        VDD, VSS, R, VCN, VCP, PB, ENB, IOUT = h.Ports(8)
        node_a, node_b, node_c = h.Signals(3)
        m3 = _dev("n", sz.n34, sz.m34_m)(d=node_b, g=node_b, s=VSS, b=VSS)
        m4 = _dev("n", sz.n34, sz.m34_m)(d=node_c, g=node_b, s=VSS, b=VSS)

    c = PwlCell
    # the precise mirrors M1:M2 (the slope) and M5:M6 (the plateau step) are low-voltage cascodes (gate VCN)
    for name, unit, casc, m, top, gate in (("1", sz.n12, sz.n12c, sz.m1_m, c.node_a, c.node_a),
                                           ("2", sz.n12, sz.n12c, m2_m, c.node_b, c.node_a),
                                           ("5", sz.n56, sz.n56c, sz.m56_m, c.node_c, c.node_c),
                                           ("6", sz.n56, sz.n56c, sz.m56_m, c.IOUT, c.node_c)):
        _cascoded(c, "n", unit, casc, m, top, gate, c.VCN, c.VSS, name)
    _cascoded(c, "p", sz.pr, sz.prc, sz.copy_m, c.node_a, c.R, c.VCP, c.VDD, "copy")  # the copy of I_R
    # the three Isat-family sources: unit source, cascode (gate VCP), enable switch (gate ENB)
    for name, node, units, sw in (("thr", c.node_b, sz.threshold_m(k), sz.sw_thr),  # Ioffin + Isat
                                  ("sat", c.node_c, 2 * iu, sz.sw),                 # 2 Isat
                                  ("off", c.IOUT, iu, sz.sw)):                      # Ioffout = Isat
        hi = c.add(h.Signal(), name=f"{name}_s")
        _cascoded(c, "p", sz.ps, sz.psc, units, hi, c.PB, c.VCP, c.VDD, name)
        c.add(_dev("p", sw, 1)(d=node, g=c.ENB, s=hi, b=c.VDD), name=f"sw{name}")
    c.name = f"belay_pwl_cell{k}"
    return c


def pwl(sz: PwlSizing = PwlSizing()) -> h.Module:
    """Hdl21 module of belay_pwl (pins: PINS)."""
    sz.check()
    u, iu = sz.unit, sz.isat_units
    dec = decoder()
    gin = ota(sz.code2_units, u)                     # reads X1 for every code
    gsw = ota(sz.ota_units - sz.code2_units, u)      # reads X1S: X1, or VREF for the 2-scroll code

    @h.module
    class Pwl:
        VDD, VSS, IBIAS, X1, VREF, IOUT, A, B, C = h.Ports(9)
        R, VCN, VCP, PB, NB2, SEL2, SEL2B, X1S = h.Signals(8)
        xgin = gin(VDD=VDD, VSS=VSS, NBIAS=IBIAS, INP=X1, INN=VREF, OUT=R)
        xgsw = gsw(VDD=VDD, VSS=VSS, NBIAS=IBIAS, INP=X1S, INN=VREF, OUT=R)
        # cascode gates: a long nMOS diode and a long pMOS diode, each carrying one Isat
        mvcn = _dev("n", sz.vcn, 1)(d=VCN, g=VCN, s=VSS, b=VSS)
        mvcp = _dev("p", sz.vcp, 1)(d=VCP, g=VCP, s=VDD, b=VDD)

    p = Pwl
    # IBIAS: low-voltage cascode diode (gate at the top), so MB works at the drain voltage of its copies
    _cascoded(p, "n", sz.ns, sz.nsc, sz.mb_units * sz.n_scale, p.IBIAS, p.IBIAS, p.VCN, p.VSS, "b")
    # one Isat into MP: feed_m unit sinks, code2_units / ota_units of them on IBIAS, the rest on NB2
    on = sz.code2_units * sz.feed_m // sz.ota_units
    _cascoded(p, "n", sz.ns, sz.nsc, on, p.PB, p.IBIAS, p.VCN, p.VSS, "pbn")
    _cascoded(p, "n", sz.ns, sz.nsc, sz.feed_m - on, p.PB, p.NB2, p.VCN, p.VSS, "pbn2")
    _cascoded(p, "p", sz.ps, sz.psc, iu, p.PB, p.PB, p.VCP, p.VDD, "p")          # MP: the pMOS reference
    # the cascode gates' feeds are not cascoded themselves: VCP's sink runs from IBIAS alone and VCN's
    # source copies VCP's diode, so no state with the cascodes off can hold (IBIAS then pulls VCP down)
    p.add(_dev("n", sz.ns, sz.feed_m)(d=p.VCP, g=p.IBIAS, s=p.VSS, b=p.VSS), name="mvcpn")
    p.add(_dev("p", sz.vcp, 1)(d=p.VCN, g=p.VCP, s=p.VDD, b=p.VDD), name="mvcnp")
    _cascoded(p, "p", sz.pr, sz.prc, sz.mr_m, p.R, p.R, p.VCP, p.VDD, "r")       # MR, the replication diode
    for bit, units in (("A", 4), ("B", 2), ("C", 1)):  # code shift: units x Isat out of R
        lo = p.add(h.Signal(), name=f"sh{bit.lower()}_s")
        if bit == "C":  # C alone is the 2-scroll code: its Isat is made like the feed, so it follows Isat_2
            _cascoded(p, "n", sz.ns, sz.nsc, on, lo, p.IBIAS, p.VCN, p.VSS, "shc")
            _cascoded(p, "n", sz.ns, sz.nsc, sz.feed_m - on, lo, p.NB2, p.VCN, p.VSS, "shc2")
        else:
            _cascoded(p, "n", sz.ns, sz.nsc, units * sz.feed_m, lo, p.IBIAS, p.VCN, p.VSS, f"sh{bit.lower()}")
        p.add(_dev("n", sz.sw, 1)(d=p.R, g=getattr(p, bit), s=lo, b=p.VSS), name=f"sw{bit.lower()}")
    en = [p.add(h.Signal(), name=f"en{k}") for k in range(CELLS)]
    enb = [p.add(h.Signal(), name=f"enb{k}") for k in range(CELLS)]
    p.add(dec(VDD=p.VDD, VSS=p.VSS, A=p.A, B=p.B, C=p.C, **{f"EN{k}": en[k] for k in range(CELLS)},
              **{f"ENB{k}": enb[k] for k in range(CELLS)}), name="xdec")
    # the 2-scroll code's select: SEL2 = EN0 and not EN1 = NOR2(ENB0, EN1); NB2 follows IBIAS through an
    # nMOS pass switch (gate SEL2B) and is held at VSS (gate SEL2) for the 2-scroll code
    gate(p, ("p", "ENB0", "EN1"), p.SEL2, {"ENB0": enb[0], "EN1": en[1]}, "sel2")
    gate(p, "SEL2", p.SEL2B, {"SEL2": p.SEL2}, "sel2b")
    p.add(_dev("n", sz.sw, 1)(d=p.NB2, g=p.SEL2B, s=p.IBIAS, b=p.VSS), name="mnb2on")
    p.add(_dev("n", sz.sw, 1)(d=p.NB2, g=p.SEL2, s=p.VSS, b=p.VSS), name="mnb2off")
    # the switched OTA units stay biased; their input X1S is X1 (transmission gate on SEL2B) or VREF (on
    # SEL2): balanced, they put no signal current on R. (Their tails switched off instead, the idle pMOS
    # load's gate fell to VSS at tt 100 C 1.62 V and its output pulled R to VDD: the cells saw no input.)
    for name, src, on, off in (("x1", p.X1, p.SEL2B, p.SEL2), ("vref", p.VREF, p.SEL2, p.SEL2B)):
        p.add(_dev("n", sz.sw, 1)(d=p.X1S, g=on, s=src, b=p.VSS), name=f"mtg{name}n")
        p.add(_dev("p", sz.sw, 1)(d=p.X1S, g=off, s=src, b=p.VDD), name=f"mtg{name}p")
    for k in range(CELLS):
        p.add(cell(sz, k)(VDD=p.VDD, VSS=p.VSS, R=p.R, VCN=p.VCN, VCP=p.VCP, PB=p.PB, ENB=enb[k], IOUT=p.IOUT),
              name=f"xcell{k}")
    p.name = CELL
    return p


def netlist_text(sz: PwlSizing = PwlSizing()) -> str:
    """The schematic SPICE netlist (every subckt, belay_pwl last) as text."""
    buf = io.StringIO()
    h.netlist(pwl(sz), buf, fmt="spice")
    return clean_spice(buf.getvalue())


def write_netlist(path, sz: PwlSizing = PwlSizing()) -> Path:
    """Write the schematic netlist to `path` (whole, or not at all on bad input)."""
    return write_text(path, netlist_text(sz))
