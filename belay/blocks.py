"""The blocks the flow takes from generator to datasheet: one entry each.

A block declares its schematic writer, its layout writer (None for a schematic-only block),
its bench, the reference views it simulates at the typical corner only, its layout figures
(from the sign-off outputs), its derived figures (from several views) and its datasheet
columns. The flow (belay/flow.py) runs every declared block through the same stages.
"""
from dataclasses import dataclass, field
from typing import Callable

from .errors import BelayError


@dataclass(frozen=True)
class Block:
    name: str  # results key; the spec rows' `block`
    cell: str  # top cell of layout and schematic
    description: str  # the datasheet's opening paragraph (markdown)
    schematic: Callable  # (path) -> path of the schematic SPICE netlist
    bench: Callable  # (netlist, corner, run_dir, seeds=None) -> figures, or a list per seed
    figures: tuple  # datasheet columns: (key, label, unit, scale)
    layout: Callable | None = None  # (path) -> path of the GDS
    pins: tuple = ()  # the declared interface, in order: the extracted layout's subckt line lists its ports so
    references: dict = field(default_factory=dict)  # view -> (path) -> netlist, typical corner only
    layout_figures: Callable | None = None  # (pex netlist, run_dir) -> {figure: value}
    derive: Callable | None = None  # (results) -> {figure: value} at "layout", or {view: {figure: value}}
    extra: Callable | None = None  # (results) -> markdown the datasheet adds after its tables
    plots: Callable | None = None  # (results, out_dir) -> the PNGs it wrote there
    pictures: tuple = ()  # (caption, file name) of each PNG `plots` writes, shown by the datasheet
    views_note: str = ("pre = schematic with junctions, post = extracted layout with parasitic caps, "
                       "bare = schematic without junctions")  # the datasheet's key to its view names


def _lossy_integrator() -> Block:
    from .cells import lossy_integrator as li
    from .cells import lossy_integrator_layout as lil
    from .sim import integrator_bench as ib

    sz = li.IntegratorSizing()

    def bench(netlist, corner, run_dir, seeds=None):
        return ib.measure(netlist, li.CELL, corner, run_dir, sz, seeds)

    return Block(
        name="lossy_integrator", cell=li.CELL,
        description=(
            "C dx/dt = gm_in (VINP - VINN) - gm_fb x, with x = OUT - VREF. Two source-degenerated OTAs of\n"
            f"one unit (OTA_in {sz.in_units} units, OTA_fb {sz.fb_units} units: a = {sz.a:.2f}), one cap_mim_m3_1 "
            "array on OUT.\n"
            f"Pins: {' '.join(li.PINS)}. Bias: IBIAS = {sz.i_bias * 1e6:g} uA sunk by the cell; "
            f"VREF = {sz.vref:g} V."),
        schematic=lambda p: li.write_netlist(p, sz),
        layout=lambda p: lil.write_gds(p, sz), pins=tuple(li.PINS),
        bench=bench,
        references={"bare": lambda p: li.write_netlist(p, sz, junctions=False)},
        layout_figures=lambda pex, run_dir: ib.layout_figures(pex, li.CELL, sz, run_dir),
        derive=lambda res: ib.derive(res, sz),
        figures=ib.FIGURES,
    )


def _pwl() -> Block:
    from .cells import pwl
    from .sim import pwl_bench as pb

    sz = pwl.PwlSizing()

    def bench(netlist, corner, run_dir, seeds=None):
        return pb.measure(netlist, pwl.CELL, corner, run_dir, sz, seeds)

    return Block(
        name="belay_pwl", cell=pwl.CELL,
        description=pb.describe(sz),
        schematic=lambda p: pwl.write_netlist(p, sz),
        bench=bench,
        derive=pb.derive,
        figures=pb.FIGURES,
        extra=lambda res: pb.datasheet_extra(res, sz),
        plots=pb.plots,
        pictures=(("IOUT(x1) per code", "belay_pwl_transfer.png"),),
        views_note="pre = schematic (no layout yet: the oscillator's layout will give the post view)",
    )


BLOCKS = {"lossy_integrator": _lossy_integrator, "belay_pwl": _pwl}


def blocks(names=None) -> list[Block]:
    """The declared blocks, or those named (BelayError naming an unknown one)."""
    names = list(BLOCKS) if not names else names
    unknown = [n for n in names if n not in BLOCKS]
    if unknown:
        raise BelayError(f"unknown block {unknown[0]!r} (known: {', '.join(BLOCKS)})")
    return [BLOCKS[n]() for n in names]
