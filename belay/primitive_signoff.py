"""Every layout primitive (belay/layout/primitives.py) at every size of tests/cases/primitive_sizes.yaml
signed off as the blocks are: Magic drc(full), the KLayout deck, strict Netgen LVS against the
primitive's own Hdl21 schematic, the layout checks of its kind (a pnp array's guard ring), and its
bounding-box area. The flow runs it as its block `primitives` (every mode but check and rederive);
`python -m belay.flow full` writes docs/primitives.md (a table of primitive x size x DRC x LVS x area
and a PNG of each primitive) and tests/cases/primitives_results.json.

A primitive without a substrate tap of its own (Primitive.substrate) is signed off inside a p tap
ring joined to that port (belay.layout.guard_ring.ring_top), as it is used.
"""
from pathlib import Path

import klayout.db as kdb

from .errors import BelayError
from .fileio import atomic_path, write_text
from .layout import tech
from .layout.guard_ring import ring_top
from .layout.primitives import PRIMITIVES, load_sizes
from .runinfo import describe
from .signoff import area_um2
from .signoff.klayout_drc import klayout_drc
from .signoff.lvs import lvs
from .signoff.magic import magic_drc, magic_extract
from .signoff.ring_check import signoff_checks
from .spice import subckt_pins

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "tests" / "cases" / "primitive_sizes.yaml"
NAME = "primitives"  # the flow's block name
PICTURE = {"current_mirror": 3, "diff_pair": 3, "poly_resistor": 3, "guard_ring": 0, "mim_cap": 3, "pnp_array": 0}
# the size of each primitive drawn in the datasheet: one small enough to read at 900 pixels


def cell_name(prim: str, i: int) -> str:
    return f"{prim}{i}"


def draw(prim: str, i: int, size: dict, gds: Path) -> str:
    """Write size `i` of `prim` to `gds` (whole or not at all); returns its top cell."""
    p = PRIMITIVES[prim]
    ly = kdb.Layout()
    ly.dbu = tech.DBU
    cell = cell_name(prim, i)
    d = p.draw(ly, cell, **size)
    top = cell
    if p.substrate:
        top = f"{cell}_top"
        ring_top(ly, d, top, sub=p.substrate)
    with atomic_path(gds) as tmp:
        ly.write(str(tmp))
    return top


def signoff_size(prim: str, i: int, size: dict, run_dir: Path) -> dict:
    """One size through both DRC decks, extraction, LVS and the layout checks: a row of the results."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    gds = run_dir / "layout.gds"
    top = draw(prim, i, size, gds)
    sch = write_text(run_dir / "schematic.spice", PRIMITIVES[prim].schematic(top, **size))
    dm = magic_drc(gds, top, run_dir / "magic_drc")
    dk = klayout_drc(gds, top, run_dir / "klayout_drc")
    ext = magic_extract(gds, top, run_dir / "extract", pins=subckt_pins(sch, top))
    lv = lvs(ext, top, sch, top, run_dir / "lvs")
    checks = signoff_checks(gds, top)
    return dict(primitive=prim, index=i, size=size, top=top, drc_magic=dm.count, drc_klayout=dk.count,
                drc_categories={**dm.categories, **dk.categories}, lvs_ok=int(lv.ok), lvs=lv.summary(),
                layout_checks=[dict(name=n, ok=o, reasons=r) for n, o, r in checks],
                area_um2=area_um2(gds, cell_name(prim, i)))


def plan(sizes_file=SIZES) -> list:
    """(primitive, index, size) of every size in the sizes file, in its order."""
    sizes = load_sizes(sizes_file)
    missing = [p for p in PRIMITIVES if p not in sizes]
    if missing:
        raise BelayError(f"primitive sizes {sizes_file}: no sizes for {', '.join(missing)}")
    return [(p, i, s) for p, ss in sizes.items() for i, s in enumerate(ss)]


def failures(res: dict) -> list:
    """Why the results do not pass: each size whose DRC counts are not 0, whose LVS is not ok or
    whose layout check failed, named; every primitive of the registry must have been signed off."""
    rows = res.get("sizes")
    if not isinstance(rows, list) or not rows:
        raise BelayError("primitive results: no signed-off sizes")
    why = []
    for r in rows:
        try:
            where = f"{r['primitive']} size {r['index']}"
            if r["drc_magic"] != 0:
                why.append(f"{where}: Magic drc(full) {r['drc_magic']} errors")
            if r["drc_klayout"] != 0:
                why.append(f"{where}: KLayout deck {r['drc_klayout']} errors")
            if r["lvs_ok"] != 1:
                why.append(f"{where}: LVS not ok ({r['lvs']})")
            why += [f"{where}: layout check {c['name']} failed: {'; '.join(c['reasons'])}"
                    for c in r["layout_checks"] if not c["ok"]]
        except (KeyError, TypeError) as e:
            raise BelayError(f"primitive results: a size's record lacks {e}") from None
    done = {r["primitive"] for r in rows}
    why += [f"{p}: not signed off" for p in PRIMITIVES if p not in done]
    return why


def _size_text(size: dict) -> str:
    return ", ".join(f"{k}={v}" for k, v in size.items())


def render(res: dict) -> str:
    """docs/primitives.md from the results."""
    run = describe(res.get("run"))
    why = failures(res)
    L = ["# Layout primitives: sign-off at every size", "",
         f"Generated by `python -m belay.flow {res.get('mode', '?')}`; do not edit by hand. Every figure below comes "
         f"from one {run}.", "",
         "Each size of tests/cases/primitive_sizes.yaml through Magic drc(full), the kit's KLayout deck "
         f"({', '.join(res.get('klayout_checks', []))}), strict Netgen LVS against the primitive's own Hdl21 schematic "
         "and, for a cell with a pnp array, the guard-ring check (belay/signoff/ring_check.py). A primitive without a "
         "substrate tap of its own is signed off inside a p tap ring joined to its substrate port; the area is the "
         "primitive's own bounding box.", "",
         f"Verdict: {'every size passes' if not why else 'FAIL: ' + '; '.join(why)}.", "",
         "| primitive | size | parameters | Magic DRC | KLayout DRC | LVS | layout check | area (um2) |",
         "|---|---|---|---|---|---|---|---|"]
    for r in res["sizes"]:
        chk = ", ".join(f"{c['name']} {'ok' if c['ok'] else 'FAIL'}" for c in r["layout_checks"]) or "-"
        L.append(f"| {r['primitive']} | {r['index']} | {_size_text(r['size'])} | {r['drc_magic']} | {r['drc_klayout']} | "
                 f"{r['lvs']} | {chk} | {r['area_um2']:.1f} |")
    L += [""]
    for prim, i in PICTURE.items():
        r = next((x for x in res["sizes"] if x["primitive"] == prim and x["index"] == i), None)
        if r is None:
            continue
        L += [f"## {prim}", "", f"![{prim} size {i}]({NAME}_{prim}.png)", "",
              f"*{prim} size {i} ({_size_text(r['size'])}); {run}.*", ""]
    return "\n".join(L)


def write(res: dict, out_dir, run_dir=None) -> Path:
    """Write out_dir/primitives.md, and with `run_dir` (the run's folder) a PNG of each pictured size."""
    from .datasheet import layout_png

    out_dir = Path(out_dir)
    if run_dir is not None:
        for prim, i in PICTURE.items():
            gds = Path(run_dir) / cell_name(prim, i) / "layout.gds"
            if gds.is_file():
                layout_png(gds, out_dir / f"{NAME}_{prim}.png")
    return write_text(out_dir / f"{NAME}.md", render(res))


def run(run_dir: Path, workers: int, record: dict, sizes_file=SIZES) -> dict:
    """Sign off every size side by side on `workers` cores; the results (written to run_dir/results.json)."""
    import json

    from .signoff.klayout_drc import CHECKS
    from .sim.ngspice import parallel

    jobs = [(f"{p} size {i}", lambda p=p, i=i, s=s: signoff_size(p, i, s, Path(run_dir) / cell_name(p, i)))
            for p, i, s in plan(sizes_file)]
    rows = parallel(jobs, workers, "primitive")
    rows.sort(key=lambda r: (list(PRIMITIVES).index(r["primitive"]), r["index"]))
    res = dict(block=NAME, run=record, klayout_checks=list(CHECKS), sizes=rows)
    write_text(Path(run_dir) / "results.json", json.dumps(res, indent=1))
    return res
