"""Layout check: every pnp array of a cell sits inside a closed p-tap guard ring tied to a pin.

It reads only the GDS. A pnp device is a piece of nwell under the PNP marker (82/44), as Magic
reads it (sky130A.tech: `pnp` = NWELL and PNPID); devices whose nwells (bases) are joined by
conductors form one array. The connectivity runs nwell - n-tap - licon - li - mcon - met1 - via1
... met5 (p-tap and diff also reach licon), extracted flat by klayout's LayoutToNetlist.

An array passes when one p-tap polygon (tap with psdm, outside every nwell) is a closed loop whose
holes hold all its devices, the li over that loop is closed too with licons joining the two, and
the ring's net carries a pin text of the cell itself (x/16 on li or a metal, as Magic makes ports
of the top cell's labels only; `pin`, when given, must be among them). Otherwise the
reasons say what is missing: no ring, a ring with a gap (in its tap or its li), devices outside
the ring, no licon, or a ring not connected to the pin.
"""
from dataclasses import dataclass, field

import klayout.db as kdb

from ..errors import BelayError
from ..layout import tech
from . import check_gds

CHECK = "pnp_guard_ring"
CONDUCTORS = [("li", tech.LI, tech.LI_PIN), ("met1", tech.MET1, tech.MET1_PIN), ("met2", tech.MET2, tech.MET2_PIN),
              ("met3", tech.MET3, tech.MET3_PIN), ("met4", tech.MET4, tech.MET4_PIN), ("met5", tech.MET5, tech.MET5_PIN)]
CUTS = [tech.MCON, tech.VIA1, tech.VIA2, tech.VIA3, tech.VIA4]  # between CONDUCTORS[i] and [i + 1]


@dataclass
class RingCheck:
    """ok; reasons (empty when ok); devices: pnp devices found; arrays: their groups by base net;
    rings: per array, the closed ring's bbox (um) or None; pins: per array, the pin texts on its ring's net."""
    ok: bool
    reasons: list = field(default_factory=list)
    devices: int = 0
    arrays: int = 0
    rings: list = field(default_factory=list)
    pins: list = field(default_factory=list)

    def summary(self) -> str:
        head = "pnp guard ring ok" if self.ok else "pnp guard ring FAIL: " + "; ".join(self.reasons)
        return f"{head} ({self.devices} pnp devices in {self.arrays} arrays)"


def _inner_point(poly: kdb.Polygon) -> kdb.Point:
    """A point inside polygon `poly` (the centre of one of its convex parts)."""
    return poly.decompose_convex()[0].bbox().center()


def _holes(poly: kdb.Polygon) -> kdb.Region:
    """The holes of `poly` as a region."""
    return kdb.Region([kdb.Polygon(list(poly.each_point_hole(i))) for i in range(poly.holes())])


def _um(b: kdb.Box, dbu: float) -> str:
    return f"({b.left * dbu:g}, {b.bottom * dbu:g}; {b.right * dbu:g}, {b.top * dbu:g}) um"


class _Nets:
    """The cell's flat connectivity and the pin texts on it."""

    def __init__(self, ly: kdb.Layout, cell: kdb.Cell):
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, cell, []))
        mk = lambda ld, name: self.l2n.make_layer(tech.layer(ly, ld), name)
        self.nwell, tap, psdm = mk(tech.NWELL, "nwell"), mk(tech.TAP, "tap"), mk(tech.PSDM, "psdm")
        self.marker, self.diff, self.licon = mk(tech.PNP_ID, "pnp"), mk(tech.DIFF, "diff"), mk(tech.LICON, "licon")
        self.ptap = tap & psdm - self.nwell
        self.ntap = tap & self.nwell
        self.l2n.register(self.ptap, "ptap")
        self.l2n.register(self.ntap, "ntap")
        self.metal = {n: mk(ld, n) for n, ld, _p in CONDUCTORS}
        cuts = [mk(ld, f"cut{i}") for i, ld in enumerate(CUTS)]
        for a, b in ((self.nwell, self.ntap), (self.ntap, self.licon), (self.ptap, self.licon),
                     (self.diff, self.licon), (self.licon, self.metal["li"])):
            self.l2n.connect(a, b)
        names = [n for n, _l, _p in CONDUCTORS]
        for i, cut in enumerate(cuts):
            self.l2n.connect(self.metal[names[i]], cut)
            self.l2n.connect(cut, self.metal[names[i + 1]])
        for r in (self.nwell, self.ptap, self.licon, *self.metal.values()):
            self.l2n.connect(r)
        self.l2n.extract_netlist()
        self.texts = []  # (name, net or None) of every pin text of the cell itself
        for n, _ld, pin in CONDUCTORS:
            for s in cell.shapes(tech.layer(ly, pin)).each(kdb.Shapes.STexts):
                self.texts.append((s.text.string, self.net(self.metal[n], s.text.trans.disp)))

    def net(self, region: kdb.Region, point: kdb.Point):
        return self.l2n.probe_net(region, point)

    def pins_on(self, net) -> list:
        return sorted({name for name, n in self.texts if n is not None and net is not None
                       and n.cluster_id == net.cluster_id})


def _arrays(nets: _Nets) -> list:
    """Devices (merged nwell under the marker) grouped by their base net: [[Polygon, ...], ...]."""
    groups = {}
    for poly in (nets.nwell & nets.marker).merged().each():
        net = nets.net(nets.nwell, _inner_point(poly))
        key = net.cluster_id if net is not None else ("alone", len(groups))
        groups.setdefault(key, []).append(poly)
    return list(groups.values())


def _inside_holes(devices: list, poly: kdb.Polygon) -> int:
    """How many of `devices` lie inside the holes of `poly`."""
    holes = _holes(poly)
    return sum(1 for d in devices if (kdb.Region(d) - holes).is_empty())


def _check_array(nets: _Nets, devices: list, pin, dbu: float):
    """(reasons, ring bbox or None, pins on the ring's net) for one array."""
    where = kdb.Region(devices).bbox()
    name = f"the pnp array at {_um(where, dbu)} ({len(devices)} devices)"
    rings = sorted(nets.ptap.merged().each(), key=lambda t: -_inside_holes(devices, t))
    best = rings[0] if rings else None
    held = _inside_holes(devices, best) if best is not None else 0
    if held < len(devices):
        around = [t for t in rings if t.bbox().contains(where.p1) and t.bbox().contains(where.p2)]
        if held:
            return [f"{name}: {len(devices) - held} of its {len(devices)} devices lie outside the closed p-tap ring at "
                    f"{_um(best.bbox(), dbu)}"], None, []
        if around:
            return [f"{name}: the p-tap ring around it has a gap (its tap is not a closed loop)"], None, []
        return [f"{name}: no p-tap guard ring around it"], None, []
    ring = kdb.Region(best)
    li = [p for p in nets.metal["li"].merged().interacting(ring).each() if _inside_holes(devices, p) == len(devices)]
    if not li:
        return [f"{name}: the li over its p-tap ring has a gap (not a closed loop)"], best.bbox(), []
    if (nets.licon & ring & kdb.Region(li[0])).is_empty():
        return [f"{name}: no licon joins its p-tap ring to the li"], best.bbox(), []
    on = nets.pins_on(nets.net(nets.ptap, _inner_point(best)))
    if not on:
        return [f"{name}: its p-tap ring at {_um(best.bbox(), dbu)} is not connected to any pin"], best.bbox(), on
    if pin is not None and pin not in on:
        return [f"{name}: its p-tap ring is connected to pin {', '.join(on)}, not to pin {pin!r}"], best.bbox(), on
    return [], best.bbox(), on


def pnp_guard_ring_check(gds, top: str, pin: str | None = None) -> RingCheck:
    """Check every pnp array of cell `top` in `gds` (see the module text). pin: the name the ring's
    net must carry (e.g. the collector/substrate pin 'c'); None: any pin. A cell without a pnp
    device passes with devices=0."""
    gds = check_gds(gds, top)
    ly = kdb.Layout()
    ly.read(str(gds))
    if abs(ly.dbu - tech.DBU) > 1e-12:
        raise BelayError(f"{gds}: dbu={ly.dbu}, the check reads {tech.DBU} um layouts")
    nets = _Nets(ly, ly.cell(top))
    arrays = _arrays(nets)
    res = RingCheck(True, [], sum(len(a) for a in arrays), len(arrays))
    for devices in arrays:
        reasons, ring, on = _check_array(nets, devices, pin, ly.dbu)
        res.reasons += reasons
        res.rings.append(None if ring is None else kdb.DBox(ring.left * ly.dbu, ring.bottom * ly.dbu,
                                                            ring.right * ly.dbu, ring.top * ly.dbu))
        res.pins.append(on)
    res.ok = not res.reasons
    return res


def signoff_checks(gds, top: str) -> list:
    """The layout checks a cell's sign-off adds to DRC and LVS: [(name, ok, reasons)]; the pnp guard
    ring check when the cell holds a pnp device, nothing otherwise."""
    r = pnp_guard_ring_check(gds, top)
    return [(CHECK, r.ok, r.reasons)] if r.devices else []
