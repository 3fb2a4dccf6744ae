"""Magic DRC (drc(full)) and extraction to a SPICE netlist, on a flattened copy of the top cell.

Magic gets a klayout-flattened copy of `top` (same name) in the run folder: a
subcell holding only a resistor can come out empty from a hierarchical
extraction, and DRC counts are then for the whole cell. Each call is its own
Magic session (extraction and DRC never share one).
"""
import re
from pathlib import Path

from ..errors import BelayError
from ..fileio import write_text
from ..kit import kit
from . import DrcResult, check_gds, flat_copy, run
from ..spice import number, subckt_pins


def _magic(k, run_dir: Path, name: str, body: str) -> str:
    """Run a Magic batch script `body` (Tcl) in run_dir; return its output."""
    script = run_dir / f"{name}.tcl"
    script.write_text(body + '\nputs "BELAY_DONE"\nquit -noprompt\n')
    out = run(["magic", "-dnull", "-noconsole", "-rcfile", str(k.magicrc), script.name],
              run_dir, run_dir / f"{name}.log", f"magic {name}")
    if "BELAY_DONE" not in out:
        raise BelayError(f"magic {name}: script did not finish; see {run_dir / (name + '.log')}")
    return out


def _prepare(gds, top: str, run_dir) -> tuple:
    k = kit()
    gds = check_gds(gds, top)
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    flat = flat_copy(gds, top, run_dir / f"{top}_flat.gds")
    return k, flat, run_dir


def magic_drc(gds, top: str, run_dir) -> DrcResult:
    """Magic `drc(full)` of cell `top` in `gds`; categories are Magic's why-strings -> error tiles."""
    k, flat, run_dir = _prepare(gds, top, run_dir)
    out = _magic(k, run_dir, "magic_drc", f"""
gds read {{{flat}}}
load {{{top}}}
select top cell
drc style drc(full)
drc check
drc catchup
puts "BELAY_COUNT [drc list count total]"
foreach {{why boxes}} [drc listall why] {{ puts "BELAY_WHY [llength $boxes] $why" }}
""")
    m = re.search(r"^BELAY_COUNT (\d+)", out, re.M)
    if not m:
        raise BelayError(f"magic drc: no error count in {run_dir / 'magic_drc.log'}")
    cats = {}
    for n, why in re.findall(r"^BELAY_WHY (\d+) (.*)$", out, re.M):
        cats[why] = cats.get(why, 0) + int(n)
    report = run_dir / "magic_drc.txt"
    report.write_text("".join(f"{v}\t{w}\n" for w, v in sorted(cats.items())) or "clean\n")
    return DrcResult("magic", top, int(m.group(1)), cats, report)


def magic_extract(gds, top: str, run_dir, parasitics: bool = False, pins=None) -> Path:
    """Extract `top` to SPICE (kit device names, W/L in um, scale off); return the netlist path.

    pins: the cell's declared pin order (its interface, e.g. a block's PINS): the ports are
    numbered in that order before extraction, so the subckt line lists them so; every name must
    be a port of the layout and every port named (BelayError otherwise). None: Magic's own order.
    parasitics=False: devices only, for LVS (<top>.spice).
    parasitics=True: devices plus each net's capacitance to substrate (area and
    perimeter/fringe), lumped per net, kept when >= 0.01 fF (<top>_pex.spice).
    Coupling (net-to-net) caps are NOT extracted (`extract no coupling`): on
    this kit they came out implausibly large. No parasitic resistance.
    Caps go to the substrate net (the tap net when the cell has a substrate tap);
    if the substrate is Magic's bare VSUBS and not a port, it is renamed to
    ground `0` so the netlist simulates without a floating node.
    """
    k, flat, run_dir = _prepare(gds, top, run_dir)
    out = run_dir / (f"{top}_pex.spice" if parasitics else f"{top}.spice")
    if parasitics:
        opts = "extract do capacitance\nextract no coupling\nextract no resistance"
        post = "ext2spice cthresh 0.01\next2spice rthresh infinite"
    else:
        opts = "extract no capacitance\nextract no coupling\nextract no resistance"
        post = ""
    out.unlink(missing_ok=True)
    order = "".join(f"port {{{p}}} index {i}\n" for i, p in enumerate(pins or (), 1))
    _magic(k, run_dir, "magic_extract_pex" if parasitics else "magic_extract", f"""
gds read {{{flat}}}
load {{{top}}}
select top cell
{order}{opts}
extract all
ext2spice lvs
{post}
ext2spice -o {{{out}}}
""")
    if not out.is_file() or f".subckt {top}" not in out.read_text():
        raise BelayError(f"magic extract: no subckt {top!r} in {out}")
    text = out.read_text()
    if pins is not None:
        got = [p for p in subckt_pins(out, top) if not (parasitics and p == "VSUBS")]
        if got != list(pins):
            raise BelayError(f"magic extract: {top}'s ports come out as {got}, not the declared order {list(pins)} "
                             "(a declared pin the layout lacks, or a port not declared)")
    if parasitics and "VSUBS" not in subckt_pins(out, top):
        text = re.sub(r"(?<=\s)VSUBS(?=\s)", "0", text)
    write_text(out, undo_node_totals(text))
    return out


def undo_node_totals(text: str) -> str:
    """Mend ext2spice's junction double count. On a MOSFET whose drain and source are one net
    (a dummy), Magic writes the net's whole diffusion area and perimeter of that device type on
    `as`/`ps` of the first such device, while every device also carries its own share on its
    other terminals: the net would count twice. That device's as/ps become the node total minus
    every other share on the net (its own `ad`/`pd` included), so the shares sum to the node
    total, as they do on every other net."""
    lines = text.split("\n")
    devs = []  # (line index, d, s, model, params)
    for i, line in enumerate(lines):
        w = line.split()
        if len(w) > 5 and w[0][:1] == "X" and re.search(r"__[np]fet_", w[5]):
            devs.append((i, w[1], w[3], w[5], dict(x.split("=", 1) for x in w[6:] if "=" in x)))
    for i, d, s, model, p in devs:
        if d != s or "as" not in p or number(p["as"]) == 0:
            continue
        new = {}
        for key, other_d, other_s in (("as", "ad", "as"), ("ps", "pd", "ps")):
            shares = sum(number(q[other_d]) for j, dd, _s, m, q in devs if m == model and dd == d and other_d in q)
            shares += sum(number(q[other_s]) for j, _d, ss, m, q in devs if m == model and ss == d and j != i and other_s in q)
            new[key] = number(p[key]) - shares
            if new[key] < -1e-6:
                raise BelayError(f"magic extract: {lines[i].split()[0]} on {d}: {key}={p[key]} is less than the "
                                 f"other shares on the net ({shares:.6g}): not the node total this mends")
        lines[i] = re.sub(r"\bas=\S+", f"as={max(new['as'], 0):.6g}", lines[i])
        lines[i] = re.sub(r"\bps=\S+", f"ps={max(new['ps'], 0):.6g}", lines[i])
    return "\n".join(lines)
