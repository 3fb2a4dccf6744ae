"""Hdl21 schematics of the layout primitives: the kit's devices from sky130_hdl21, a subckt of
named ports, and its SPICE text as Netgen LVS reads it. Sizes in um (the kit's scale=1u)."""
import io
import re

import hdl21 as h
import sky130_hdl21 as sky

JUNCTION_PARAMS = ("ad", "pd", "As", "ps")  # Hdl21's spelling of the junction parameters


def mos(kind: str, w: float, l: float, nf: int, m: int, j=None):
    """Kit MOS (kind 'n': nfet_01v8, 'p': pfet_01v8) of total width w over nf fingers, m instances;
    j: (ad, pd, as, ps) totals over the m instances (um2, um) or None."""
    jp = {} if j is None else {k: float(f"{v / m:.6g}") for k, v in zip(JUNCTION_PARAMS, j)}
    params = sky.Sky130MosParams(w=w, l=l, nf=nf, mult=m, m=m, **jp)
    return (sky.primitives.NMOS_1p8V_STD if kind == "n" else sky.primitives.PMOS_1p8V_STD)(params)


def xhigh_po(l: float):
    """Kit res_xhigh_po_0p35 of body length l (um); ports p (r0), n (r1), b (body).
    One instance per strip: ngspice ignores m= on the kit's poly resistors."""
    return sky.primitives.PM_PREC_0p35(sky.Sky130PrecResParams(l=l, mult=1, m=1))


def subckt(name: str, ports: list) -> h.Module:
    """An empty Hdl21 module `name` with `ports` in that order."""
    mod = h.Module(name=name)
    for p in ports:
        mod.add(h.Port(), name=p)
    return mod


def net(mod: h.Module, name: str):
    """The port or signal `name` of `mod`, created as a signal if new."""
    return mod.ports.get(name) or mod.signals.get(name) or mod.add(h.Signal(), name=name)


def spice_text(mod: h.Module) -> str:
    """`mod` netlisted by Hdl21 (fmt spice), cleaned by clean_spice."""
    buf = io.StringIO()
    h.netlist(mod, buf, fmt="spice")
    return clean_spice(buf.getvalue())


def clean_spice(text: str) -> str:
    """Drop Hdl21's default expressions for ad, as, pd, ps, nrd, nrs (written on every MOS
    unless given; plain numbers, from layout_junctions, stay), its sa, sb, sd, and the MiM's
    `mf` (the kit model ignores it)."""
    text = re.sub(r"\s(ad|As|pd|ps|nrd|nrs)='[^']*[^\d.'][^']*'", "", text)
    text = re.sub(r"\s(sa|sb|sd|mf)='[^']*'", "", text)
    return text
