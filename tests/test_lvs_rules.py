"""The strict LVS pass rule, one rule at a time, on real passing netgen reports (tests/cases/lvs/,
see its README) with exactly one thing altered: each fault must be caught by its own rule alone,
so deleting any one rule from belay.signoff.lvs.judge fails exactly that rule's test."""
import copy
import json
from pathlib import Path

import pytest

from belay.errors import BelayError
from belay.signoff.lvs import judge
from belay.spice import subckt_pins

CASES = Path(__file__).parent / "cases" / "lvs"
BADNETS = [[[["bb", [["sky130_fd_pr__nfet_01v8", "1|3", 3]]]], [["s", [["sky130_fd_pr__nfet_01v8", "1|3", 5]]]]]]
BADELEMENTS = [[[["sky130_fd_pr__nfet_01v8:4", [["1", 3], ["2", 8], ["4", 8]]]],
                [["sky130_fd_pr__nfet_01v8:M1", [["1", 5], ["2", 5], ["4", 10]]]]]]
PROPERTIES = [[["sky130_fd_pr__nfet_01v8:0", [["w", "0.84"]]], ["sky130_fd_pr__nfet_01v8:M2", [["W", "1.0"]]]]]


def case(cell: str) -> dict:
    """The passing report of `cell` as judge() arguments (pins read from the two netlists)."""
    return dict(text=(CASES / f"lvs_{cell}.txt").read_text(),
                data=json.loads((CASES / f"lvs_{cell}.json").read_text()),
                pins_l=subckt_pins(CASES / f"{cell}.spice", cell),
                pins_s=subckt_pins(CASES / f"{cell}_sch.spice", cell), layout_cell=cell, schematic_cell=cell)


def top_entry(c: dict) -> dict:
    return next(e for e in c["data"] if e.get("name") == [c["layout_cell"], c["schematic_cell"]])


def replace_once(text: str, old: str, new: str) -> str:
    assert text.count(old) == 1, f"the case report should hold {old!r} once"
    return text.replace(old, new)


def _text(old, new):
    return lambda c: c.update(text=replace_once(c["text"], old, new))


def _json(key, value):
    return lambda c: top_entry(c).update({key: value})


def _schematic_extra_pin(c):
    c["pins_s"] = c["pins_s"] + ["sub"]


def _schematic_pins_swapped(c):
    p = list(c["pins_s"])
    p[0], p[1] = p[1], p[0]   # bb and g exchanged in the subckt line: same set, other order
    c["pins_s"] = p


def _one_more_schematic_device(c):
    top_entry(c)["devices"][1] = [["sky130_fd_pr__nfet_01v8", 6]]


# rule -> (the one change to the passing cm_min report, the one reason it must give)
FAULTS = {
    "unique match": (_text("Final result: Circuits match uniquely.", "Final result: Circuits match."),
                     "circuits do not match uniquely"),
    "property errors": (_text("Final result: Circuits match uniquely.\n",
                              "Final result: Circuits match uniquely.\nProperty errors were found.\n"),
                        "property errors"),
    "'do not match' line": (_text("Netlists match uniquely.", "Netlists do not match."),
                            "report says: Netlists do not match."),
    "'mismatch' line": (_text("Number of nets: 4                          |",
                              "Number of nets: 4 **Mismatch**             |"),
                        "report says: Number of nets: 4 **Mismatch**             |Number of nets: 4"),
    "device-count equality": (_one_more_schematic_device, "device counts differ 5 vs 6"),
    "net-count equality": (_json("nets", [4, 5]), "net counts differ 4 vs 5"),
    "JSON badnets": (_json("badnets", BADNETS), "JSON badnets not empty"),
    "JSON badelements": (_json("badelements", BADELEMENTS), "JSON badelements not empty"),
    "JSON properties": (_json("properties", PROPERTIES), "JSON properties not empty"),
    "pin sets equal": (_schematic_extra_pin, "pins differ: layout ['bb', 'g', 's', 'b'] vs schematic "
                                             "['bb', 'g', 's', 'b', 'sub'] (in order)"),
    "pin order equal": (_schematic_pins_swapped, "pins differ: layout ['bb', 'g', 's', 'b'] vs schematic "
                                                 "['g', 'bb', 's', 'b'] (in order)"),
}


@pytest.mark.parametrize("cell, devices, nets", [("cm_min", (5, 5), (4, 4)), ("gr_p_min", (0, 0), (1, 1))])
def test_real_reports_pass(cell, devices, nets):
    c = case(cell)
    assert c["pins_l"] == c["pins_s"], "the committed case's two subckt lines must list the same pins in order"
    r = judge(**c)
    assert r.ok and r.reasons == [], f"the real passing report of {cell} was judged: {r.summary()}"
    assert (r.devices, r.nets) == (devices, nets), r.summary()


@pytest.mark.parametrize("rule", list(FAULTS))
def test_each_rule_catches_its_fault(rule):
    c = copy.deepcopy(case("cm_min"))
    alter, reason = FAULTS[rule]
    alter(c)
    r = judge(**c)
    assert not r.ok and r.reasons == [reason], \
        f"LVS rule '{rule}' did not catch its fault alone: expected reasons [{reason!r}], got {r.reasons}"


def test_deviceless_branch_uses_netgen_pin_check():
    c = case("gr_p_min")
    c["text"] = replace_once(c["text"], "Cell pin lists are equivalent.\n", "")
    r = judge(**c)
    assert not r.ok and r.reasons == ["pin lists differ (netgen)"], \
        f"LVS device-less-cell branch did not catch netgen's pin-list failure: got {r.reasons}"


def test_no_comparison_is_an_error():
    """A JSON without a circuit comparison is only valid for a device-less cell."""
    c = case("cm_min")
    c["data"] = [e for e in c["data"] if "name" not in e]
    with pytest.raises(BelayError, match="no circuit comparison"):
        judge(**c)
