"""Layout of the lossy gm-C integrator `belay_lossy_integrator` (schematic: lossy_integrator.py).

Floorplan (y up; default sizing ~112 x 133 um):

    +----------------------------------+
    | load_in row 2  (pMOS, W=16 L=2)  |   each pMOS mirror: the two common-centroid rows
    | load_in row 1        [MiM 2x2]   |   of current_mirror, one guard ring per row (LU.3),
    +----------------------+   over    |   rings strapped, one nwell; flipped so the d1/OUT
    | load_fb row 2        |   right)  |   tracks face down
    | load_fb row 1        |           |
    +----------------------+-----------+
      OUT bus (met2)                     +---+
    +---------+ +-------+                | R |  17 res_xhigh_po_0p35 L=50 (in/fb interleaved,
    | pair_in | |pair_fb|                |   |  common centroid) and a dummy strip at each
    +---------+ +-------+                |   |  end; s1 heads below, s2 heads above
      VREF (met2)                        |   |
    +--------------------------------+   |   |
    | tail row 1: MB + s1/s2 of both |   |   |  tail mirror: two rows, own rings, strapped
    | tail row 2                     |   |   |
    +--------------------------------+   +---+

Routing: the primitives' met2 tracks are joined by met3 verticals (via2 at the ends);
met2 horizontals run in the channels; met1 ties guard rings and source tracks (VSS:
p-tap rings; VDD: n-tap rings). The MiM (met3 bottom = VSS, met4 top = OUT) sits over
the loads, whose own wiring is met1/met2 only.

Dummies (`sz.dummies` per row end, the number the schematic uses too): every transistor
row ends in a dummy finger whose gate is tied through li to its guard ring (VSS / VDD)
and whose diffusion is the row's end strip: the rail in the mirror rows, s1/s2 in the
pair rows. The resistor row has a full strip at each end, both heads joined by the
primitive's li loop, strapped in li to the tail ring (VSS). Netgen keeps shorted
dummies, so the schematic holds the same devices.
Pins (met1/met2) are at the left edge.
"""
from pathlib import Path

import klayout.db as kdb

from ..errors import BelayError
from ..fileio import atomic_path
from ..layout import poly_resistor as pr
from ..layout import tech
from ..layout.common import Drawn, add_pin, box
from ..layout.current_mirror import _rows as mirror_rows
from ..layout.mosfet import DUMMY, draw_array, plan_rows
from ..layout.diff_pair import draw_diff_pair
from ..layout.mim_cap import draw_mim_cap
from .lossy_integrator import CELL, IntegratorSizing
from .ota import PAIR_PATTERN

PIN_X = 0.0  # left edge of the pins
X0 = 2.0  # left edge of the blocks
GAP = 1.0  # between blocks of a row
CH_LO = 2.6  # lower channel (tail to pairs): VREF
R_SPACE = 0.5  # between resistor strips
W2, W3 = 0.3, 0.4  # met2 wire, met3 vertical widths
V1, V2, V3 = 0.15, 0.2, 0.2  # via sizes


def g(x: float) -> float:
    """Snap um to the 5 nm grid."""
    return round(x / 0.005) * 0.005


class _Top:
    """The top cell and the shapes drawn into it (um)."""

    def __init__(self, ly, cell):
        self.ly, self.cell = ly, cell

    def rect(self, ld, x0, y0, x1, y1):
        box(self.ly, self.cell, ld, kdb.DBox(g(min(x0, x1)), g(min(y0, y1)), g(max(x0, x1)), g(max(y0, y1))))

    def cut(self, ld, x, y, s):
        self.rect(ld, x - s / 2, y - s / 2, x + s / 2, y + s / 2)

    def place(self, d: Drawn, x: float, y: float, flip: bool = False) -> "Block":
        """Instance `d` so that its bbox's lower-left corner lands on (x, y)."""
        bb = d.bbox()
        if flip:  # mirror about the x axis, then move
            t = kdb.DCplxTrans(1, 0, True, g(x - bb.left), g(y + bb.top))
        else:
            t = kdb.DCplxTrans(1, 0, False, g(x - bb.left), g(y - bb.bottom))
        self.cell.insert(kdb.DCellInstArray(d.cell.cell_index(), t))
        return Block(d, t, self.ly)

    def vert(self, x, *ys):
        """met3 vertical at x spanning the heights `ys`, with a via2 (to met2) at each."""
        self.rect(tech.MET3, x - W3 / 2, min(ys) - 0.2, x + W3 / 2, max(ys) + 0.2)
        for y in ys:
            self.cut(tech.VIA2, x, y, V2)

    def hwire(self, y, x0, x1, w=W2):
        self.rect(tech.MET2, x0, y - w / 2, x1, y + w / 2)


class Block:
    """A placed primitive: ports and boxes in top-cell coordinates."""

    def __init__(self, d: Drawn, t: kdb.DCplxTrans, ly):
        self.d, self.t = d, t
        self.bbox = d.bbox().transformed(t)
        self.tap = d.cell.dbbox_per_layer(tech.layer(ly, tech.TAP)).transformed(t)

    def port(self, name: str) -> kdb.DBox:
        return self.d.ports[name][0].box.transformed(self.t)


def _mirror(ly, name: str, kind: str, w: float, l: float, counts: dict, diode: str, dummies: int) -> list:
    """The two common-centroid rows of current_mirror, each drawn as its own single-row array
    in its own guard ring (a 16 um row pair under one ring breaks latch-up rule LU.2/LU.3).
    Ports per row: the drain nets, g (gate = diode drain), s, b. The schematic puts every
    terminal of the dummies on the rail: check that their diffusion is the source strip."""
    drains = [n for n in counts if n != diode]
    rows = mirror_rows(counts, diode)
    ends = {f.left for r in plan_rows(rows, bool(dummies)) for f in r if f.gate == DUMMY}
    if ends - {"s"}:
        raise BelayError(f"{name}: dummy fingers would sit on {sorted(ends - {'s'})}, not on the source rail")
    return [draw_array(ly, f"{name}_{k}", kind, w, l, [row], drains + ["g"], [("g", None)], dummies=bool(dummies),
                       diode="g", ports=drains + ["g", "s"]) for k, row in enumerate(rows)]


def _ota_parts(ly, tag: str, u, units: int, dummies: int):
    """Pair and the two pMOS load rows of one OTA of `units` units (primitives, not yet placed)."""
    pair = draw_diff_pair(ly, f"{CELL}_pair_{tag}", "n", u.w_pair / u.nf_pair, u.l_pair, units * u.nf_pair,
                          PAIR_PATTERN, separate_sources=True, dummies=bool(dummies))
    n = units * u.nf_load
    load = _mirror(ly, f"{CELL}_load_{tag}", "p", u.w_load / u.nf_load, u.l_load, {"d1": n, "OUT": n}, "d1", dummies)
    return pair, load


def res_order(n_in: int, n_fb: int) -> list:
    """Unit order of the resistor row: 'f' spread symmetrically among 'i'."""
    n = n_in + n_fb
    fb = {round((k + 0.5) * n / n_fb - 0.5) for k in range(n_fb)} if n_fb else set()
    return ["f" if k in fb else "i" for k in range(n)]


def draw_lossy_integrator(ly: kdb.Layout, sz: IntegratorSizing = IntegratorSizing()) -> Drawn:
    """Draw cell `belay_lossy_integrator` into `ly` (dbu 0.001); ports VDD VSS IBIAS VINP VINN VREF OUT."""
    if not isinstance(sz, IntegratorSizing):
        raise BelayError(f"sz={sz!r} is not an IntegratorSizing")
    sz.check()
    if abs(ly.dbu - tech.DBU) > 1e-12:
        raise BelayError(f"layout dbu={ly.dbu} must be {tech.DBU}")
    if ly.has_cell(CELL):
        raise BelayError(f"the layout already has a cell {CELL!r}")
    u = sz.unit
    n_in, n_fb = sz.in_units, sz.fb_units
    before = set(c.cell_index() for c in ly.each_cell())
    try:
        return _draw(ly, sz, u, n_in, n_fb)
    except Exception:
        for c in list(ly.each_cell()):
            if c.cell_index() not in before and ly.is_valid_cell_index(c.cell_index()):
                ly.delete_cell(c.cell_index())
        raise


def _draw(ly, sz, u, n_in, n_fb) -> Drawn:
    # ---- primitives
    nt = u.nf_tail
    tail = _mirror(ly, f"{CELL}_tail", "n", u.w_tail / nt, u.l_tail,
                   {"IBIAS": nt, "s1i": n_in * nt, "s2i": n_in * nt, "s1f": n_fb * nt, "s2f": n_fb * nt}, "IBIAS",
                   sz.dummies)
    pair_i, load_i = _ota_parts(ly, "in", u, n_in, sz.dummies)
    pair_f, load_f = _ota_parts(ly, "fb", u, n_fb, sz.dummies)
    order = res_order(n_in, n_fb)
    res = pr.draw_poly_resistor(ly, f"{CELL}_rdeg", u.r_deg_l, 1, len(order), dummies=bool(sz.dummies),
                                dummy_port="rdummy", space=R_SPACE)
    mim = draw_mim_cap(ly, f"{CELL}_cint", sz.c_w, sz.c_l, tuple(sz.c_array))

    cell = ly.create_cell(CELL)
    top = _Top(ly, cell)
    out = Drawn(cell)

    # ---- placement: tail, pairs above it; resistor column at the right; loads stacked on top
    TB = top.place(tail[1], X0, 0)
    T = top.place(tail[0], X0, TB.bbox.top)
    _ring_fill(top, TB, T, "p")
    y_mid = T.bbox.top + CH_LO
    PI = top.place(pair_i, X0, y_mid)
    PF = top.place(pair_f, PI.bbox.right + 2.5, y_mid)
    R = top.place(res, max(T.bbox.right, PF.bbox.right) + GAP + 4 * 0.9 + 0.6, 2.2)
    heads = [(R.port(f"r0_{k}"), f"s1{kind}") for k, kind in enumerate(order)]
    heads += [(R.port(f"r1_{k}"), f"s2{kind}") for k, kind in enumerate(order)]
    y_top_bus = {"s2i": g(R.bbox.top + 0.5), "s2f": g(R.bbox.top + 1.3)}
    y_bot_bus = {"s1i": g(R.bbox.bottom - 0.5), "s1f": g(R.bbox.bottom - 1.3)}
    y_out = g(max(PI.bbox.top, PF.bbox.top) + 0.8)  # OUT bus centre
    LF = top.place(load_f[0], X0, max(y_out, y_top_bus["s2f"]) + 0.8, flip=True)
    LFB = top.place(load_f[1], X0, LF.bbox.top, flip=True)
    LI = top.place(load_i[0], X0, LFB.bbox.top, flip=True)
    LIB = top.place(load_i[1], X0, LI.bbox.top, flip=True)
    for lo, hi in ((LF, LFB), (LFB, LI), (LI, LIB)):
        _ring_fill(top, lo, hi, "n")
    # second rows joined to the first (met3 verticals over the first row)
    for k, n in enumerate(("s1i", "s2i", "s1f", "s2f", "g")):
        top.vert(g(T.port(n).left + 8.0 + k * 0.9), TB.port(n).center().y, T.port(n).center().y)
    for k, (lo, hi) in enumerate(((LF, LFB), (LI, LIB))):
        for j, n in enumerate(("g", "OUT")):
            top.vert(g(lo.port(n).left + 8.0 + (2 * k + j) * 0.9), lo.port(n).center().y, hi.port(n).center().y)

    # ---- resistor dummies: their li loop strapped in li to the lower tail ring (VSS)
    if sz.dummies:
        loop = R.port("rdummy")
        top.rect(tech.LI, TB.tap.right - 0.29, loop.bottom, loop.left + 0.1, loop.top)

    # ---- VSS: tail source track to its ring; pair rings bridged to the tail ring (met1)
    _track_to_ring(top, T, "s")
    _track_to_ring(top, TB, "s")
    for P in (PI, PF):
        x = P.tap.left + 1.0
        top.rect(tech.MET1, x, T.tap.top - 0.2, x + 1.0, P.tap.bottom + 0.2)
    # ---- VDD: load source tracks to their rings; rings bridged
    for B in (LF, LFB, LI, LIB):
        _track_to_ring(top, B, "s")

    # ---- tail drains <-> pair sources (met3 verticals)
    tr = {n: T.port(n) for n in ("s1i", "s2i", "s1f", "s2f")}
    for P, (na, nb) in ((PI, ("s1i", "s2i")), (PF, ("s1f", "s2f"))):
        sa, sb = P.port("sa"), P.port("sb")
        top.vert(g(sa.left + 1.0), tr[na].center().y, sa.center().y)
        top.vert(g(sa.left + 2.0), tr[nb].center().y, sb.center().y)

    # ---- resistor heads -> met2 buses (s1 below the column, s2 above) -> tail tracks extended right
    bus_y = {**y_top_bus, **y_bot_bus}
    xs = {n: [] for n in bus_y}
    for b, n in heads:
        cx = g(b.center().x)
        below = n in y_bot_bus
        ys = [b.bottom + 0.3 + j * 0.36 for j in range(3)] if below else [b.top - 0.3 - j * 0.36 for j in range(3)]
        for y in ys:  # three mcons along the li head
            top.cut(tech.MCON, cx, y, 0.17)
        yb = bus_y[n]
        y_far = ys[-1] + (0.145 if below else -0.145)
        top.rect(tech.MET1, cx - 0.145, yb - 0.16 if below else yb + 0.16, cx + 0.145, y_far)
        top.cut(tech.VIA1, cx, yb, V1)
        xs[n].append(cx)
    x_ring = T.bbox.right + GAP
    for j, n in enumerate(("s1i", "s2i", "s1f", "s2f")):
        xd = g(x_ring + 0.5 + j * 0.9)
        top.hwire(tr[n].center().y, tr[n].right - 0.2, xd + 0.2)
        top.hwire(bus_y[n], xd - 0.2, max(xs[n]) + 0.16, w=0.4)
        top.vert(xd, tr[n].center().y, bus_y[n])

    # ---- pair gates: met1 from the pad into the diff row, via1, met2 out to the left
    def gate_access(P, name, up_half: bool):
        pad = P.port(name)
        ym = (P.port("da").bottom + P.port("sa").top) / 2  # middle of the diff row
        yv = g(ym + 0.6 if up_half else ym - 0.6)
        top.rect(tech.MET1, pad.left, min(yv - 0.16, pad.bottom), pad.right, max(yv + 0.16, pad.top))
        cx = g(pad.center().x)
        top.cut(tech.VIA1, cx, yv, V1)
        return cx, yv

    # in-OTA: VINP (ga), VINN (gb): met2 straight to the left edge pins
    for name, pin, up in (("ga", "VINP", True), ("gb", "VINN", False)):
        cx, yv = gate_access(PI, name, up)
        top.hwire(yv, PIN_X, cx + 0.16)
        add_pin(ly, out, pin, tech.MET2, kdb.DBox(PIN_X, yv - W2 / 2, PIN_X + 0.6, yv + W2 / 2))
    # fb-OTA: VREF (ga) down to the lower channel and left; OUT (gb) up to the OUT bus
    y_vref = g(T.bbox.top + CH_LO / 2)
    x_vref, x_outg = g(PF.bbox.left - 1.6), g(PF.bbox.left - 0.6)
    cx, yv = gate_access(PF, "ga", True)
    top.hwire(yv, x_vref - 0.2, cx + 0.16)
    top.vert(x_vref, yv, y_vref)
    top.hwire(y_vref, PIN_X, x_vref + 0.2)
    add_pin(ly, out, "VREF", tech.MET2, kdb.DBox(PIN_X, y_vref - W2 / 2, PIN_X + 0.6, y_vref + W2 / 2))
    cx, yg = gate_access(PF, "gb", False)
    top.hwire(yg, x_outg - 0.2, cx + 0.16)

    # ---- OUT bus and d1 / OUT verticals to the loads
    li_g, li_o, lf_g, lf_o = LI.port("g"), LI.port("OUT"), LF.port("g"), LF.port("OUT")
    pi_da, pi_db, pf_da, pf_db = PI.port("da"), PI.port("db"), PF.port("da"), PF.port("db")
    x_lfo = g(min(lf_o.right, pf_db.right + 3.0) - 1.0)
    top.hwire(y_out, PIN_X, x_lfo + 0.2)
    add_pin(ly, out, "OUT", tech.MET2, kdb.DBox(PIN_X, y_out - W2 / 2, PIN_X + 0.6, y_out + W2 / 2))
    top.vert(x_outg, yg, y_out)
    top.vert(g(pi_da.left + 3.0), pi_da.center().y, li_g.center().y)  # d1 (in)
    top.vert(g(pi_da.left + 4.0), pi_db.center().y, y_out, li_o.center().y)  # OUT (in pair, in load)
    x_d1f = g(max(pf_da.left, lf_g.left) + 1.0)
    top.vert(x_d1f, pf_da.center().y, lf_g.center().y)  # d1 (fb)
    top.vert(g(x_d1f + 1.0), pf_db.center().y, y_out)  # OUT (fb pair)
    top.vert(x_lfo, y_out, lf_o.center().y)  # OUT (fb load)

    # ---- MiM over the right part of the loads: bottom plate VSS from the fb-pair ring, top plate OUT
    track_top = max(lf_g.top, lf_o.top)
    mb = mim.bbox()
    tab = mim.ports["c0"][0].box.left - mb.left  # met3 bottom plate beyond the top plate, left
    x_left = g(max(li_g.left, lf_g.left) + 8.0 + 4 * 0.9)  # met3 verticals to the load rows stay left
    mx = min(LI.bbox.right - mb.width(), x_lfo - 0.8 - tab)
    M = top.place(mim, max(mx, x_left + 0.6), track_top + 2.0)
    c0 = mim.ports["c0"][0].box.transformed(M.t)
    x_vss = g(PF.tap.right - 2.0)
    if not (c0.left + 0.5 < x_lfo < c0.right - 0.5 and M.bbox.left + 0.5 < x_vss < M.bbox.right - 0.5) \
            or abs(x_vss - x_lfo) < 1.0:
        raise BelayError(f"MiM {sz.c_w}x{sz.c_l} um x {sz.c_array} does not fit this floorplan")
    top.rect(tech.MET1, x_vss - 0.3, PF.tap.top - 0.2, x_vss + 0.3, PF.tap.top + 0.6)
    top.cut(tech.VIA1, x_vss, PF.tap.top + 0.3, V1)
    top.rect(tech.MET2, x_vss - 0.2, PF.tap.top + 0.1, x_vss + 0.2, PF.tap.top + 0.55)
    top.vert(x_vss, PF.tap.top + 0.3)
    top.rect(tech.MET3, x_vss - W3 / 2, PF.tap.top + 0.3, x_vss + W3 / 2, M.bbox.bottom + 0.5)  # into the plate
    yv3 = lf_o.center().y + 0.6  # via3 above the fb-load OUT vertical, met4 up into the top plate
    top.rect(tech.MET3, x_lfo - W3 / 2, lf_o.center().y, x_lfo + W3 / 2, yv3 + 0.25)
    top.cut(tech.VIA3, x_lfo, yv3, V3)
    top.rect(tech.MET4, x_lfo - 0.3, yv3 - 0.2, x_lfo + 0.3, c0.bottom + 1.0)

    # ---- pins: IBIAS (tail diode track), VSS (tail ring), VDD (load ring)
    gb = T.port("g")
    top.hwire(gb.center().y, PIN_X, gb.left + 0.5)
    add_pin(ly, out, "IBIAS", tech.MET2, kdb.DBox(PIN_X, gb.bottom, PIN_X + 0.6, gb.top))
    y_vss = g(gb.center().y - 3.0)
    top.rect(tech.MET1, PIN_X, y_vss - 0.3, T.tap.left + 0.2, y_vss + 0.3)  # onto the tail's upper ring
    add_pin(ly, out, "VSS", tech.MET1, kdb.DBox(PIN_X, y_vss - 0.3, PIN_X + 0.6, y_vss + 0.3))
    y_vdd = g((LI.tap.bottom + LI.tap.top) / 2)
    top.rect(tech.MET1, PIN_X, y_vdd - 0.3, LI.tap.left + 0.2, y_vdd + 0.3)
    add_pin(ly, out, "VDD", tech.MET1, kdb.DBox(PIN_X, y_vdd - 0.3, PIN_X + 0.6, y_vdd + 0.3))
    return out


def _ring_fill(top: _Top, lo: Block, hi: Block, kind: str):
    """Join the guard rings of two blocks stacked with abutting bboxes: tap, li, met1 and
    implant (and nwell) fill the gap between their rings, which become one wide strap."""
    x0, x1 = min(lo.tap.left, hi.tap.left), max(lo.tap.right, hi.tap.right)
    y0, y1 = lo.tap.top - 0.29, hi.tap.bottom + 0.29
    for ld in (tech.TAP, tech.LI, tech.MET1):
        top.rect(ld, x0, y0, x1, y1)
    e = tech.IMPLANT_ENC
    top.rect(tech.PSDM if kind == "p" else tech.NSDM, x0 - e, y0 - e, x1 + e, y1 + e)
    if kind == "n":
        e = tech.NWELL_ENC_DIFF
        top.rect(tech.NWELL, x0 - e, y0 - e, x1 + e, y1 + e)


def _track_to_ring(top: _Top, B: Block, name: str):
    """Extend met2 track `name` of block B left over its guard ring and drop a via1 on the ring."""
    t = B.port(name)
    xr = B.tap.left + 0.145  # ring centre line (ring is 0.29 wide)
    top.rect(tech.MET2, xr - 0.25, t.bottom, t.left + 0.1, t.top)
    top.cut(tech.VIA1, xr, t.center().y, V1)


def write_gds(path, sz: IntegratorSizing = IntegratorSizing()) -> Path:
    """Write the cell (top `belay_lossy_integrator`) to GDS `path` atomically; return the path."""
    ly = kdb.Layout()
    ly.dbu = tech.DBU
    draw_lossy_integrator(ly, sz)  # raises before any file exists
    path = Path(path)
    with atomic_path(path) as tmp:
        opt = kdb.SaveLayoutOptions()
        opt.select_cell(ly.cell(CELL).cell_index())
        ly.write(str(tmp), opt)
    return path


__all__ = ["draw_lossy_integrator", "write_gds", "res_order"]
