"""Write the passing netgen reports used by tests/test_lvs_rules.py into this folder.

Two cells drawn by belay/layout, extracted by Magic, compared by Netgen (via belay.signoff):
cm_min (the 1:2 nMOS mirror of tests/test_current_mirror.py) and gr_p_min (a device-less
p guard ring). For each: <cell>.spice (extracted), <cell>_sch.spice (schematic),
lvs_<cell>.txt and lvs_<cell>.json (netgen's report and JSON).
"""
import shutil
import sys
import tempfile
from pathlib import Path

import klayout.db as kdb

from belay.fileio import write_text
from belay.layout import tech
from belay.layout.current_mirror import current_mirror_spice, draw_current_mirror
from belay.layout.guard_ring import draw_guard_ring, guard_ring_spice
from belay.signoff.lvs import lvs
from belay.signoff.magic import magic_extract
from belay.spice import subckt_pins

HERE = Path(__file__).resolve().parent
CM = dict(kind="n", w=0.42, l=0.15, counts={"a": 1, "bb": 2}, diode="a")

with tempfile.TemporaryDirectory() as tmp:
    tmp = Path(tmp)
    ly = kdb.Layout()
    ly.dbu = tech.DBU
    draw_current_mirror(ly, "cm_min", **CM)
    draw_guard_ring(ly, "gr_p_min", kdb.DBox(0, 0, 0.63, 0.63), "p")
    ly.write(str(tmp / "cells.gds"))
    for top, sch in (("cm_min", current_mirror_spice("cm_min", **CM)), ("gr_p_min", guard_ring_spice("gr_p_min"))):
        sch_path = write_text(HERE / f"{top}_sch.spice", sch)
        ext = magic_extract(tmp / "cells.gds", top, tmp / "ext", pins=subckt_pins(sch_path, top))  # the interface's order
        r = lvs(ext, top, sch_path, top, tmp / "lvs")
        if not r.ok:
            sys.exit(f"{top}: {r.summary()}")
        shutil.copy(ext, HERE / f"{top}.spice")
        for suffix in ("txt", "json"):
            shutil.copy(tmp / "lvs" / f"lvs_{top}.{suffix}", HERE / f"lvs_{top}.{suffix}")
        print(top, r.summary())
