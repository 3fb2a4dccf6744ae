"""Netgen LVS (kit setup file) with a strict pass rule, applied by `judge`.

ok only if: "Circuits match uniquely", no "Property errors", no "do not match" or
"mismatch" lines, equal device and net counts (from the JSON entry of the top pair),
empty bad nets / bad elements / property errors in that entry, and equal ordered pin
lists of the two top subckts (read from the netlists themselves: the order is the
interface a parent connects to by position, so two pins swapped in either subckt
line fail). A device-less cell (netgen: "has no elements", no circuit comparison in
the JSON) passes on netgen's pin-list check and the equal ordered pin lists.
"""
import json
import re
from pathlib import Path

from ..errors import BelayError
from ..kit import kit
from ..spice import subckt_pins
from . import LvsResult, run


def tolerance(device: str, prop: str, setup=None) -> float:
    """The relative tolerance the kit's Netgen setup (sky130A_setup.tcl) gives property `prop`
    (w, l) of `device` (e.g. sky130_fd_pr__nfet_01v8): read from the `property ... tolerance`
    line of the block whose device list holds it. BelayError if the setup does not say."""
    path = Path(setup) if setup else kit().netgen_setup
    if not Path(path).is_file():
        raise BelayError(f"netgen setup {path} not found")
    text = Path(path).read_text()
    for block in re.split(r"^set devices \{\}\s*$", text, flags=re.M)[1:]:
        names = re.findall(r"^lappend devices (.+)$", block, re.M)
        if device not in " ".join(names).split():
            continue
        m = re.search(r'property "-circuit1 \$dev" tolerance ((?:\{\w+ [\d.]+\}\s*)+)', block)
        if m:
            tol = dict(re.findall(r"\{(\w+) ([\d.]+)\}", m.group(1)))
            if prop in tol:
                return float(tol[prop])
        break
    raise BelayError(f"netgen setup {path} gives no tolerance for {prop!r} of {device}")


def _top_entry(data: list, lcell: str, scell: str) -> dict:
    for e in data:
        if e.get("name") == [lcell, scell]:
            return e
    named = [e for e in data if "name" in e]
    if not named:
        raise BelayError("netgen JSON has no circuit comparison")
    return named[-1]


def _count_devices(entry: dict, side: int) -> int:
    return sum(n for _cls, n in entry.get("devices", [[], []])[side])


def judge(text: str, data: list, pins_l: list, pins_s: list, layout_cell: str, schematic_cell: str) -> LvsResult:
    """Apply the strict pass rule to a netgen report `text` and its parsed JSON `data`.

    pins_l / pins_s: pins of the two top subckts, read from the netlists. Pure: reads no file.
    """
    reasons = []
    if not any("name" in e for e in data) and "has no elements" in text:
        # A cell without devices (guard ring, via stack): netgen compares the pin lists only.
        if "Cell pin lists are equivalent." not in text:
            reasons.append("pin lists differ (netgen)")
        devices, nets = (0, 0), (len(pins_l), len(pins_s))
    else:
        entry = _top_entry(data, layout_cell, schematic_cell)
        if "Circuits match uniquely." not in text:
            reasons.append("circuits do not match uniquely")
        if "Property errors were found" in text:
            reasons.append("property errors")
        bad = [ln.strip() for ln in text.splitlines() if re.search(r"do not match|mismatch", ln, re.I)]
        if bad:
            reasons.append(f"report says: {bad[0]}")
        devices = (_count_devices(entry, 0), _count_devices(entry, 1))
        nets = tuple(entry.get("nets", [-1, -1]))
        if devices[0] != devices[1]:
            reasons.append(f"device counts differ {devices[0]} vs {devices[1]}")
        if nets[0] != nets[1]:
            reasons.append(f"net counts differ {nets[0]} vs {nets[1]}")
        for key in ("badnets", "badelements", "properties"):
            if any(entry.get(key, [])):
                reasons.append(f"JSON {key} not empty")
    if list(pins_l) != list(pins_s):
        reasons.append(f"pins differ: layout {list(pins_l)} vs schematic {list(pins_s)} (in order)")
    return LvsResult(not reasons, reasons, devices, nets, pins_l, pins_s)


def lvs(layout_spice, layout_cell: str, schematic_spice, schematic_cell: str, run_dir) -> LvsResult:
    """Run netgen on `layout_cell` of the extracted netlist and `schematic_cell` of the schematic; judge()."""
    k = kit()
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    lay, sch = Path(layout_spice).resolve(), Path(schematic_spice).resolve()
    for p in (lay, sch):
        if not p.is_file():
            raise BelayError(f"netlist {p} not found")
    pins_l, pins_s = subckt_pins(lay, layout_cell), subckt_pins(sch, schematic_cell)
    report, js = run_dir / f"lvs_{layout_cell}.txt", run_dir / f"lvs_{layout_cell}.json"
    report.unlink(missing_ok=True)
    js.unlink(missing_ok=True)
    run(["netgen", "-batch", "lvs", f"{lay} {layout_cell}", f"{sch} {schematic_cell}",
         str(k.netgen_setup), str(report), "-json"], run_dir, run_dir / "netgen.log", "netgen lvs")
    if not report.is_file() or not js.is_file():
        raise BelayError(f"netgen wrote no report/JSON in {run_dir}; see {run_dir / 'netgen.log'}")
    try:
        data = json.loads(js.read_text())
        text = report.read_text()
    except (OSError, ValueError) as e:  # JSONDecodeError and UnicodeDecodeError are ValueErrors
        raise BelayError(f"netgen JSON {js} or report {report} unreadable: {e}") from None
    if not isinstance(data, list) or not all(isinstance(e, dict) for e in data):
        raise BelayError(f"netgen JSON {js} is not a list of circuit comparisons")
    res = judge(text, data, pins_l, pins_s, layout_cell, schematic_cell)
    res.report = report
    return res
