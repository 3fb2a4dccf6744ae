"""KLayout DRC with the kit's sky130A_mr.drc deck (feol, beol, offgrid and floating_met on; one thread)."""
from pathlib import Path

import klayout.rdb as rdb

from ..errors import BelayError
from ..kit import kit
from . import DrcResult, check_gds, run


# The deck's switches this project runs: the statement of work asks for the kit's full deck.
CHECKS = ("feol", "beol", "offgrid", "floating_met")


def klayout_drc(gds, top: str, run_dir) -> DrcResult:
    """Run the KLayout deck on `top` of `gds`; categories map the deck's rule text -> item count."""
    k = kit()
    gds = check_gds(gds, top)
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    report = run_dir / f"{top}_klayout.lyrdb"
    report.unlink(missing_ok=True)
    cmd = ["klayout", "-b", "-r", str(k.klayout_drc),
           "-rd", f"input={gds}", "-rd", f"top_cell={top}", "-rd", f"report={report}",
           *[a for c in CHECKS for a in ("-rd", f"{c}=1")], "-rd", "thr=1"]
    run(cmd, run_dir, run_dir / "klayout_drc.log", "klayout drc")
    if not report.is_file():
        raise BelayError(f"klayout drc wrote no report {report}; see {run_dir / 'klayout_drc.log'}")
    db = rdb.ReportDatabase("")
    try:
        db.load(str(report))
    except RuntimeError as e:  # not a report database, or one cut short
        raise BelayError(f"klayout drc report {report} is unreadable: {e}") from None
    cats = {}
    for item in db.each_item():
        cat = db.category_by_id(item.category_id())
        key = cat.description or cat.name()
        cats[key] = cats.get(key, 0) + 1
    return DrcResult("klayout", top, sum(cats.values()), cats, report, CHECKS)
