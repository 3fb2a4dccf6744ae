"""nfet_01v8 / pfet_01v8 transistors, and the finger-array engine that diff_pair and
current_mirror share.

Geometry (um): vertical gate fingers of length l over diffusion of height w, with
contacted source/drain strips (licon column, li, mcon, met1 column) between them;
neighbouring fingers share a strip whenever the nets allow, else the diffusion is broken.
Each strip's met1 column runs to a horizontal met2 track of its net: drain nets above
the row, source nets below. Gates of one net are joined by a contacted poly bar above
(or below) the row whose li runs left to a met1 gate pad. Dummy fingers (gate tied to the
body through li to the guard ring) sit at both ends of each row. Rows after the first
are mirrored and stacked downwards, a contacted tap strip joined to the guard ring between
neighbouring rows (latch-up LU.2/LU.3: every diffusion within 15 um of a tap, so a finger's
w may reach about 25 um on any number of rows); nets on several rows are joined by met1 verticals
at the right, gates of one net by a met1 vertical at the left. A guard ring (p tap
for nfets, n tap in nwell for pfets) encloses all and is the body port b.
"""
from dataclasses import dataclass, field

import klayout.db as kdb

from ..errors import BelayError
from . import tech
from .common import Drawn, add_pin, at_least, on_grid
from .guard_ring import add_guard_ring
from .schematic import mos, net, spice_text, subckt
from .via_stack import fill_cuts

DEVICE = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}
DUMMY = "<dummy>"

# fixed layout dimensions in nm (derived from the rules in tech.py)
N = tech.um
LIC, MC, V1 = N(tech.LICON_SIZE), N(tech.MCON_SIZE), N(tech.VIA1_SIZE)
G2L = N(0.06)  # gate edge to diff licon: licon.11 (0.055) rounded up
STRIP = G2L + LIC + G2L  # 0.29: diffusion between two gates, and beyond an end gate (>= poly.7)
COL_W = V1 + 2 * N(tech.M1_VIA1_ENC)  # 0.26 met1 column (encloses mcon by 0.045, via1 by 0.055)
TRACK_W = 300  # met2 track width
TRACK_PITCH = 440
TRACK_GAP = 100  # diff edge to first track
CONN_W = COL_W  # met1 vertical connector width
CONN_PITCH = CONN_W + N(tech.M1_SPACE)
PAD = MC + 2 * N(tech.M1_MCON_ENC_DIR)  # 0.29 met1 gate pad (area 0.0841 >= m1.6)
ROW_GAP = 300  # between the bounding box of a row and the tap strip below it (>= npc.2, poly.2, li.3, met2)
STRIP_TAP = 290  # tap strip between stacked rows: licon 0.17 + 2 x 0.06, like the guard ring


def nm_box(x0, y0, x1, y1) -> kdb.Box:
    return kdb.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


@dataclass
class Finger:
    gate: str
    left: str
    right: str


def orient(units: list) -> list:
    """Fingers from (gate, drain, source) units: pick each finger's S/D orientation so that
    neighbours share strips as often as possible (fewest diffusion breaks), sources at the ends."""
    if not units:
        return []
    opts = [[(s, d), (d, s)] for (_g, d, s) in units]  # (left, right)
    end_pen = lambda net, u: 0 if net == u[2] else 0.5
    cost = [end_pen(opts[0][o][0], units[0]) for o in (0, 1)]
    back = []
    for i in range(1, len(units)):
        new, b = [], []
        for o in (0, 1):
            cands = [cost[p] + (opts[i - 1][p][1] != opts[i][o][0]) for p in (0, 1)]
            p = 0 if cands[0] <= cands[1] else 1
            new.append(cands[p])
            b.append(p)
        cost, back = new, back + [b]
    last = len(units) - 1
    tot = [cost[o] + end_pen(opts[last][o][1], units[last]) for o in (0, 1)]
    o = 0 if tot[0] <= tot[1] else 1
    seq = [o]
    for b in reversed(back):
        o = b[o]
        seq.append(o)
    seq.reverse()
    return [Finger(u[0], *opts[i][seq[i]]) for i, u in enumerate(units)]


@dataclass
class Row:
    """What one drawn row offers for routing (nm, in cell coordinates)."""
    tracks: dict = field(default_factory=dict)  # net -> kdb.Box (met2)
    pads: dict = field(default_factory=dict)  # gate net -> kdb.Box (met1)
    dummy_licons: list = field(default_factory=list)  # (kdb.Box, side -1 left / +1 right)
    bbox: kdb.Box = field(default_factory=kdb.Box)  # all drawn shapes except implants
    cols_right: int = 0  # right edge of the rightmost met1 column


class _Pen:
    """Draws nm boxes into a cell through a transformation; keeps the drawn bbox."""

    def __init__(self, ly, cell, trans: kdb.Trans):
        self.ly, self.cell, self.t = ly, cell, trans
        self.bbox = kdb.Box()

    def put(self, ld, b: kdb.Box) -> kdb.Box:
        b = b.transformed(self.t)
        self.cell.shapes(tech.layer(self.ly, ld)).insert(b)
        self.bbox += b
        return b

    def cuts(self, ld, region: kdb.Box, size: float, space: float) -> kdb.Box:
        """Fill a local region with cuts; return their local bbox."""
        tmp = self.ly.create_cell("__belay_tmp")
        got = fill_cuts(self.ly, tmp, ld, kdb.DBox(region.left / 1000, region.bottom / 1000,
                                                    region.right / 1000, region.top / 1000), size, space)
        for sh in tmp.shapes(tech.layer(self.ly, ld)).each():
            self.put(ld, sh.box)
        self.ly.delete_cell(tmp.cell_index())
        if got.empty():
            raise BelayError(f"no room for {ld} cuts in {region} nm")
        return nm_box(N(got.left), N(got.bottom), N(got.right), N(got.top))


def _draw_row(pen: _Pen, w: int, l: int, fingers: list, top_nets: list, gate_top, gate_bot, x_pad1: int) -> Row:
    """Draw one row in local coordinates (diff from y=0 to w, first diff edge at x=0)."""
    row = Row()
    # x placement: gates, strips (net, centre x), islands (x0, x1)
    gx, strips, islands = [], [], []
    x = 0
    for i, f in enumerate(fingers):
        shared = i > 0 and fingers[i - 1].right == f.left
        if i == 0 or not shared:
            if i > 0:
                islands[-1][1] = gx[-1] + l + STRIP
                x = islands[-1][1] + N(tech.DIFFTAP_SPACE)
            islands.append([x, None])
            strips.append((f.left, x + STRIP // 2))
            x += STRIP
        gx.append(x)
        strips.append((f.right, x + l + STRIP // 2))
        x += l + STRIP
    islands[-1][1] = x
    for x0, x1 in islands:
        pen.put(tech.DIFF, nm_box(x0, 0, x1, w))

    two_gates = gate_top is not None and gate_bot is not None
    off = N(0.34) if two_gates else N(0.16)  # poly bar to diff: clears other nets' end caps by poly.2
    cap = N(tech.POLY_ENDCAP)
    bar_h = LIC + 2 * N(tech.LICON_POLY_ENC_DIR)  # 0.33

    # S/D strips: licon column, li, mcon, met1 column up/down to the net's track
    bot_nets = [n for n, _ in strips if n not in top_nets]
    bot_nets = list(dict.fromkeys(bot_nets))
    tops = [n for n in top_nets if n in {s for s, _ in strips}]
    track_y = {}
    for i, n in enumerate(tops):
        y0 = w + TRACK_GAP + i * TRACK_PITCH
        track_y[n] = (y0, y0 + TRACK_W)
    for i, n in enumerate(bot_nets):
        y1 = -TRACK_GAP - i * TRACK_PITCH
        track_y[n] = (y1 - TRACK_W, y1)
    col_x0 = min(c for _, c in strips) - V1 // 2 - N(tech.M2_VIA1_ENC_DIR)  # track ends
    col_x1 = max(c for _, c in strips) + V1 // 2 + N(tech.M2_VIA1_ENC_DIR)
    row.cols_right = max(c for _, c in strips) + COL_W // 2
    enc_d = N(tech.LICON_DIFF_ENC)
    for net, c in strips:
        lic = pen.cuts(tech.LICON, nm_box(c - LIC // 2, enc_d, c + LIC // 2, w - enc_d), tech.LICON_SIZE, tech.LICON_SPACE)
        li = nm_box(c - LIC // 2, lic.bottom - N(tech.LI_LICON_ENC_DIR), c + LIC // 2, lic.top + N(tech.LI_LICON_ENC_DIR))
        pen.put(tech.LI, li)
        mc = pen.cuts(tech.MCON, li, tech.MCON_SIZE, tech.MCON_SPACE)
        ty0, ty1 = track_y[net]
        vy = (ty0 + ty1) // 2
        pen.put(tech.VIA1, nm_box(c - V1 // 2, vy - V1 // 2, c + V1 // 2, vy + V1 // 2))
        e1, e1d = N(tech.M1_MCON_ENC_DIR), N(tech.M1_VIA1_ENC_DIR)
        if vy > w:
            pen.put(tech.MET1, nm_box(c - COL_W // 2, mc.bottom - e1, c + COL_W // 2, vy + V1 // 2 + e1d))
        else:
            pen.put(tech.MET1, nm_box(c - COL_W // 2, vy - V1 // 2 - e1d, c + COL_W // 2, mc.top + e1))
    for net, (ty0, ty1) in track_y.items():
        row.tracks[net] = pen.put(tech.MET2, nm_box(col_x0, ty0, col_x1, ty1))

    # gate fingers, gate bars (poly + licons + li running left to a met1 pad)
    diff_left = islands[0][0]
    lic_by_side = {1: [], -1: []}
    for side, gnet in ((1, gate_top), (-1, gate_bot)):
        if gnet is None:
            continue
        idx = [i for i, f in enumerate(fingers) if f.gate == gnet]
        if not idx:
            raise BelayError(f"gate net {gnet!r} has no finger in this row")
        span = gx[idx[-1]] + l - gx[idx[0]]
        ext = max(0, (LIC + 2 * N(tech.LICON_POLY_ENC) - span + 9) // 10 * 5)
        bx0, bx1 = gx[idx[0]] - ext, gx[idx[-1]] + l + ext
        by0 = w + off if side > 0 else -off - bar_h
        pen.put(tech.POLY, nm_box(bx0, by0, bx1, by0 + bar_h))
        ly0 = by0 + N(tech.LICON_POLY_ENC_DIR)
        e = N(tech.LICON_POLY_ENC)
        lic = pen.cuts(tech.LICON, nm_box(bx0 + e, ly0, bx1 - e, ly0 + LIC), tech.LICON_SIZE, tech.LICON_SPACE)
        lic_by_side[side].append(lic)
        m0 = x_pad1 - PAD + N(tech.M1_MCON_ENC_DIR)
        pen.put(tech.MCON, nm_box(m0, ly0, m0 + MC, ly0 + LIC))
        pen.put(tech.LI, nm_box(m0, ly0, lic.right + N(tech.LI_LICON_ENC_DIR), ly0 + LIC))
        yc = ly0 + LIC // 2
        row.pads[gnet] = pen.put(tech.MET1, nm_box(x_pad1 - PAD, yc - PAD // 2, x_pad1, yc + PAD // 2))
    for i, f in enumerate(fingers):
        y0 = -cap if f.gate != gate_bot else -off - bar_h
        y1 = w + cap if f.gate != gate_top else w + off + bar_h
        if f.gate == DUMMY:
            side = -1 if i == 0 else 1
            ly0 = (w + off + bar_h + N(tech.LI_SPACE) - N(tech.LICON_POLY_ENC_DIR)) if gate_top else w + N(0.24)
            pw = max(l, LIC + 2 * N(tech.LICON_POLY_ENC))
            px0 = gx[i] + l - pw if side < 0 else gx[i]
            pad = nm_box(px0, ly0 - N(tech.LICON_POLY_ENC_DIR), px0 + pw, ly0 + LIC + N(tech.LICON_POLY_ENC_DIR))
            pen.put(tech.POLY, pad)
            cx = px0 + pw // 2
            lic = pen.put(tech.LICON, nm_box(cx - LIC // 2, ly0, cx + LIC // 2, ly0 + LIC))
            lic_by_side[1].append(nm_box(cx - LIC // 2, ly0, cx + LIC // 2, ly0 + LIC))
            row.dummy_licons.append((lic, side))
            y1 = pad.top
        pen.put(tech.POLY, nm_box(gx[i], y0, gx[i] + l, y1))
    for side, lics in lic_by_side.items():
        if lics:
            bb = kdb.Box()
            for b in lics:
                bb += b
            pen.put(tech.NPC, bb.enlarged(N(tech.NPC_LICON_ENC), N(tech.NPC_LICON_ENC)))
    row.bbox = pen.bbox
    return row


def plan_rows(rows: list, dummies: bool) -> list:
    """Finger lists of each row (orientation chosen, dummies added at both ends)."""
    out = []
    for units in rows:
        f = orient(units)
        if f and dummies:
            f = [Finger(DUMMY, f[0].left, f[0].left)] + f + [Finger(DUMMY, f[-1].right, f[-1].right)]
        out.append(f)
    return out


def junctions(units: list, dummies: bool, w: float) -> dict:
    """Drain/source junctions of one row of (gate, drain, source) units as draw_array draws it.

    Every contacted strip is STRIP (0.29 um) wide and w um high: area STRIP*w, perimeter
    2*(STRIP + w) (its gate edges included, as Magic reports it), shared equally by the one or
    two fingers beside it (the row's plan_rows decides which strips are shared). Returns
    {unit: [ad, pd, as, ps]} (um2, um) summed over the row's fingers of each unit; a dummy
    finger is the unit (DUMMY, net, net) and its two sides count as ad and as.
    """
    fingers = plan_rows([units], dummies)[0]
    s = STRIP / 1000
    beside, sides = [], []  # fingers beside each strip; (left, right) strip of each finger
    for i, f in enumerate(fingers):
        if i == 0 or fingers[i - 1].right != f.left:
            beside.append(0)
        sides.append((len(beside) - 1, len(beside)))
        beside.append(0)
        for k in sides[-1]:
            beside[k] += 1
    out = {}
    real = iter(units)
    for f, (kl, kr) in zip(fingers, sides):
        u = (DUMMY, f.left, f.right) if f.gate == DUMMY else next(real)
        if (f.left, f.right) == (u[2], u[1]) and u[1] != u[2]:  # source left, drain right
            kl, kr = kr, kl
        acc = out.setdefault(u, [0.0] * 4)
        for j, k in enumerate((kl, kr)):  # drain side, then source side
            acc[2 * j] += s * w / beside[k]
            acc[2 * j + 1] += 2 * (s + w) / beside[k]
    return out


def add_dummies(mod, rows: list, dummies: bool, kind: str, w: float, l: float, b: str = "b"):
    """Add to Hdl21 module `mod` the dummy fingers draw_array adds (gate and bulk on b), as MD1, MD2, ..."""
    k = 0
    for f in plan_rows(rows, dummies):
        for x in f:
            if x.gate == DUMMY:
                k += 1
                add_mos(mod, f"MD{k}", x.left, b, x.right, b, kind, w, l)


def _pitch_len(fingers: list, l: int) -> int:
    """Row diffusion length (nm) of a finger list."""
    x = 0
    for i, f in enumerate(fingers):
        if i == 0 or fingers[i - 1].right != f.left:
            if i > 0:
                x += STRIP + N(tech.DIFFTAP_SPACE)
            x += STRIP
        x += l + STRIP
    return x


def check_size(w: float, l: float):
    """BelayError unless w, l (um) meet the rules and the grid."""
    at_least("w", w, tech.DIFF_W_MIN)
    at_least("l", l, tech.GATE_L_MIN)
    on_grid("w", w)
    on_grid("l", l)


def draw_array(ly: kdb.Layout, name: str, kind: str, w: float, l: float, rows: list, top_nets: list,
               gates: list, dummies: bool = True, diode: str | None = None, ports: list | None = None) -> Drawn:
    """Engine: draw rows of unit fingers with routing, a guard ring and pins.

    rows: per row a list of (gate, drain, source) units; gates: per row (top gate net, bottom
    gate net or None); top_nets: nets routed above the rows (drains); diode: a drain net whose
    track is also tied (via1) to the met1 gate vertical of the first gate net (name the diode
    units' drain like that gate net). ports: nets given pins (default: all track nets), plus b.
    Sizes in um.
    """
    if kind not in DEVICE:
        raise BelayError(f"kind={kind!r} is not 'n' or 'p'")
    check_size(w, l)
    if abs(ly.dbu - tech.DBU) > 1e-12:
        raise BelayError(f"layout dbu={ly.dbu} must be {tech.DBU}")
    W, L = N(w), N(l)
    frows = plan_rows(rows, dummies)
    pairs = [(f, g) for f, g in zip(frows, gates) if f]
    if not pairs:
        raise BelayError("rows hold no unit devices")
    lens = [_pitch_len(f, L) for f, _ in pairs]
    span = max(lens)
    # rows centred on a common axis (x = span/2), snapped to the grid
    x_off = [((span - n) // 2) // 5 * 5 for n in lens]
    x_pad1 = min(x_off) + (STRIP // 2 - COL_W // 2) - N(tech.M1_SPACE)

    if ly.has_cell(name):
        raise BelayError(f"name={name!r}: the layout already has a cell of that name")
    cell = ly.create_cell(name)
    try:
        return _fill(ly, cell, kind, W, L, pairs, x_off, x_pad1, top_nets, diode, ports)
    except Exception:
        ly.delete_cell(cell.cell_index())
        raise


def _fill(ly, cell, kind, W, L, pairs, x_off, x_pad1, top_nets, diode, ports) -> Drawn:
    """draw_array's drawing, into the fresh `cell`."""
    drawn_rows, strips_y = [], []
    y_next = 0
    for k, ((f, (gt, gb)), xo) in enumerate(zip(pairs, x_off)):
        # draw once at identity to learn the local bbox, then place
        probe = ly.create_cell("__belay_probe")
        r0 = _draw_row(_Pen(ly, probe, kdb.Trans()), W, L, f, top_nets, gt, gb, x_pad1 - xo)
        ly.delete_cell(probe.cell_index())
        bb = r0.bbox
        if k == 0:
            t = kdb.Trans(kdb.Trans.R0, xo, 0)
        else:  # mirrored about x: local top goes down
            t = kdb.Trans(kdb.Trans.M0, xo, y_next + bb.bottom)
        pen = _Pen(ly, cell, t)
        r = _draw_row(pen, W, L, f, top_nets, gt, gb, x_pad1 - xo)
        r.cols_right = r.cols_right + xo
        drawn_rows.append(r)
        y_next = r.bbox.bottom - ROW_GAP
        if k < len(pairs) - 1:  # room for a tap strip below this row
            strips_y.append((y_next - STRIP_TAP, y_next))
            y_next -= STRIP_TAP + ROW_GAP

    top_pen = _Pen(ly, cell, kdb.Trans())
    # nets on several rows: met1 verticals at the right
    nets = list(dict.fromkeys(n for r in drawn_rows for n in r.tracks))
    multi = [n for n in nets if sum(n in r.tracks for r in drawn_rows) > 1]
    xc = max(r.cols_right for r in drawn_rows) + N(tech.M1_SPACE)
    e1d = N(tech.M1_VIA1_ENC_DIR)
    for k, n in enumerate(multi):
        x0 = xc + k * CONN_PITCH
        cx = x0 + CONN_W // 2
        ys = []
        for r in drawn_rows:
            if n in r.tracks:
                tb = r.tracks[n]
                top_pen.put(tech.MET2, nm_box(tb.left, tb.bottom, cx + V1 // 2 + N(tech.M2_VIA1_ENC_DIR), tb.top))
                cy = tb.center().y
                top_pen.put(tech.VIA1, nm_box(cx - V1 // 2, cy - V1 // 2, cx + V1 // 2, cy + V1 // 2))
                ys.append(cy)
        top_pen.put(tech.MET1, nm_box(x0, min(ys) - V1 // 2 - e1d, x0 + CONN_W, max(ys) + V1 // 2 + e1d))
    # gates: pads of one net joined by a met1 vertical at the left; diode drain via to it
    gnets = list(dict.fromkeys(g for r in drawn_rows for g in r.pads))
    for g in gnets:
        pads = [r.pads[g] for r in drawn_rows if g in r.pads]
        ys = [p.bottom for p in pads] + [p.top for p in pads]
        px0, px1 = pads[0].left, pads[0].right
        if diode is not None and g == gnets[0]:
            cx = (px0 + px1) // 2
            for r in drawn_rows:
                if diode in r.tracks:
                    tb = r.tracks[diode]
                    top_pen.put(tech.MET2, nm_box(cx - V1 // 2 - N(tech.M2_VIA1_ENC_DIR), tb.bottom, tb.right, tb.top))
                    cy = tb.center().y
                    top_pen.put(tech.VIA1, nm_box(cx - V1 // 2, cy - V1 // 2, cx + V1 // 2, cy + V1 // 2))
                    ys += [cy - V1 // 2 - e1d, cy + V1 // 2 + e1d]
        if len(ys) > 2:
            top_pen.put(tech.MET1, nm_box(px0, min(ys), px1, max(ys)))

    # guard ring around all content; device implant fills the inside; dummies tied to it
    content = kdb.Box()
    for ld, m in ((tech.DIFF, tech.DIFFTAP_SPACE), (tech.POLY, tech.POLY_DIFF_SPACE), (tech.LI, tech.LI_SPACE),
                  (tech.MET1, tech.M1_SPACE), (tech.NPC, 0.10),  # npc: >= licon.4 to ring licons
                  (tech.LICON, tech.PLICON_DIFF_SPACE)):
        bb = cell.bbox_per_layer(tech.layer(ly, ld))
        if not bb.empty():
            content += bb.enlarged(N(m), N(m))
    inner = kdb.DBox(content.left / 1000, content.bottom / 1000, content.right / 1000, content.top / 1000)
    ring = add_guard_ring(ly, cell, inner, "p" if kind == "n" else "n")
    e = N(tech.IMPLANT_ENC)
    imp, ring_imp = (tech.NSDM, tech.PSDM) if kind == "n" else (tech.PSDM, tech.NSDM)
    device_imp = kdb.Region(content.enlarged(-e, -e))
    for y0, y1 in strips_y:  # tap strips between rows, joined to the ring (LU.2/LU.3: a tap within 15 um)
        strip = nm_box(content.left, y0, content.right, y1)
        top_pen.put(tech.TAP, strip)
        top_pen.put(tech.LI, strip)
        top_pen.put(ring_imp, strip.enlarged(0, e))
        device_imp -= kdb.Region(strip.enlarged(0, e))
        c, d = N(tech.LICON_DIFF_ENC_DIR), N(tech.LICON_TAP_ENC_DIR)
        top_pen.cuts(tech.LICON, nm_box(strip.left + d, y0 + c, strip.right - d, y1 - c), tech.LICON_SIZE, tech.LICON_SPACE)
    for poly in device_imp.each():
        cell.shapes(tech.layer(ly, imp)).insert(poly)
    for r in drawn_rows:
        for lic, side in r.dummy_licons:
            enc = N(tech.LI_LICON_ENC_DIR)
            if side < 0:
                top_pen.put(tech.LI, nm_box(content.left, lic.bottom, lic.right + enc, lic.top))
            else:
                top_pen.put(tech.LI, nm_box(lic.left - enc, lic.bottom, content.right, lic.top))

    d = Drawn(cell)
    um = lambda b: kdb.DBox(b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000)
    for n in (ports if ports is not None else nets):
        for r in drawn_rows:
            if n in r.tracks:
                add_pin(ly, d, n, tech.MET2, um(r.tracks[n]))
                break
            if n in r.pads:
                add_pin(ly, d, n, tech.MET1, um(r.pads[n]))
                break
    add_pin(ly, d, "b", tech.MET1, ring.pin_box)
    return d


def add_mos(mod, inst: str, d: str, g: str, s: str, b: str, kind: str, w: float, l: float, nf: int = 1):
    """Add to Hdl21 module `mod` one kit device `inst` of nf fingers, each w x l um (W = w * nf in
    total), on the named nets (signals created as needed)."""
    if kind not in DEVICE:
        raise BelayError(f"kind={kind!r} is not 'n' or 'p'")
    dev = mos(kind, float(f"{w * nf:.6g}"), l, int(nf), 1)
    mod.add(dev(d=net(mod, d), g=net(mod, g), s=net(mod, s), b=net(mod, b)), name=inst)


def draw_mosfet(ly: kdb.Layout, name: str, kind: str = "n", w: float = 1.0, l: float = 0.15, nf: int = 1,
                dummies: bool = False) -> Drawn:
    """One transistor of nf fingers, each w x l um, in its guard ring. Ports d, g, s, b.

    dummies=True adds a dummy finger at each end (gate tied to b, diffusion on s).
    """
    if kind not in DEVICE:
        raise BelayError(f"kind={kind!r} is not 'n' or 'p'")
    at_least("nf", nf, 1)
    if int(nf) != nf:
        raise BelayError(f"nf={nf} is not an integer")
    check_size(w, l)
    units = [("g", "d", "s")] * int(nf)
    return draw_array(ly, name, kind, w, l, [units], ["d"], [("g", None)], dummies=dummies,
                      ports=["d", "g", "s"])


def mosfet_spice(name: str, kind: str = "n", w: float = 1.0, l: float = 0.15, nf: int = 1, dummies: bool = False) -> str:
    """Expected schematic of draw_mosfet (ports d g s b): Hdl21 netlist text."""
    mod = subckt(name, ["d", "g", "s", "b"])
    add_mos(mod, "M1", "d", "g", "s", "b", kind, w, l, nf)
    add_dummies(mod, [[("g", "d", "s")] * int(nf)], dummies, kind, w, l)
    return spice_text(mod)
