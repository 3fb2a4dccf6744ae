"""Every cell, fault, view and milestone the statement of work asks for besides its rows, each with
the test of whether it is built. The spec check holds them against spec/unmet.yaml exactly as it
holds the rows: one not built must stand on the list, one built must not.

"Built" is what can be seen in the repository: a generator module, a declared block with a
layout, a fault patch with the blocks its catching checks run on, a hand-over file. Whether a
built item also works is then shown by its own tests and rows in CI.
"""
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

ROOT = Path(__file__).resolve().parents[2]


@dataclass(frozen=True)
class Deliverable:
    id: str  # the key spec/unmet.yaml names it by
    kind: str  # cell, fault, view, milestone
    sow: str  # the statement of work's words for it
    built_when: str  # what "built" means, in words
    built: Callable[[Path], bool]  # (repository root) -> built?


def _file(*parts) -> Callable[[Path], bool]:
    return lambda root: (root.joinpath(*parts)).is_file()


def _laid_out(block: str) -> Callable[[Path], bool]:
    """A block declared in belay/blocks.py with a layout writer (the flow then signs it off)."""
    def built(root):
        from .. import blocks as bl
        return block in bl.BLOCKS and bl.blocks([block])[0].layout is not None
    return built


def _declared(block: str) -> Callable[[Path], bool]:
    """A block declared in belay/blocks.py (with or without a layout)."""
    def built(root):
        from .. import blocks as bl
        return block in bl.BLOCKS
    return built


def _all(*tests) -> Callable[[Path], bool]:
    return lambda root: all(t(root) for t in tests)


def _fault(name: str, *needs) -> Callable[[Path], bool]:
    return _all(_file("tests", "faults", f"{name}.patch"), *needs)


LAYOUT = ("belay", "layout")
OSC, BIAS = "oscillator", "bias"  # the blocks of rows B1a..B4 and B5a..B6 (spec/spec.yaml)

DELIVERABLES = (
    # cells: the primitives and the two whole blocks
    Deliverable("current_mirror", "cell", "a common-centroid mirror with dummies",
                "belay/layout/current_mirror.py", _file(*LAYOUT, "current_mirror.py")),
    Deliverable("diff_pair", "cell", "an interdigitated differential pair",
                "belay/layout/diff_pair.py", _file(*LAYOUT, "diff_pair.py")),
    Deliverable("mim_array", "cell", "a MiM capacitor array", "belay/layout/mim_cap.py", _file(*LAYOUT, "mim_cap.py")),
    Deliverable("resistor_array", "cell", "a poly resistor array with end dummies",
                "belay/layout/poly_resistor.py", _file(*LAYOUT, "poly_resistor.py")),
    Deliverable("pnp_array", "cell", "a pnp_05v5 3x3 array", "belay/layout/pnp_array.py", _file(*LAYOUT, "pnp_array.py")),
    Deliverable("guard_ring", "cell", "guard rings", "belay/layout/guard_ring.py", _file(*LAYOUT, "guard_ring.py")),
    Deliverable("oscillator_layout", "cell", "Milestone 3, the oscillator and bias laid out whole.",
                f"block {OSC!r} declared in belay/blocks.py with a layout", _laid_out(OSC)),
    Deliverable("bias_layout", "cell", "Milestone 3, the oscillator and bias laid out whole.",
                f"block {BIAS!r} declared in belay/blocks.py with a layout", _laid_out(BIAS)),
    # the five named faults: a patch in tests/faults/ and the blocks their checks run on
    Deliverable("fault_m2_mult", "fault", "PWL cell M2 at multiplicity 4 instead of 12: the scroll row and LVS must fail.",
                f"tests/faults/m2_mult.patch and block {OSC!r} laid out (row B1a and its LVS)",
                _fault("m2_mult", _laid_out(OSC))),
    Deliverable("fault_en_short", "fault", "A decoder enable shorted in the layout: the scroll row and LVS must fail.",
                f"tests/faults/en_short.patch and block {OSC!r} laid out (row B1a and its LVS)",
                _fault("en_short", _laid_out(OSC))),
    Deliverable("fault_rref_half", "fault", "The reference resistor halved: the current row must fail.",
                f"tests/faults/rref_half.patch and block {BIAS!r} (row B5a)", _fault("rref_half", _laid_out(BIAS))),
    Deliverable("fault_mim_spacing", "fault", "A cut MiM spacing: DRC must fail.",
                "tests/faults/mim_spacing.patch", _fault("mim_spacing")),
    Deliverable("fault_pnp_guard_ring", "fault", "A removed guard ring around the PNP array: a layout check must fail.",
                "tests/faults/pnp_guard_ring.patch and belay/layout/pnp_array.py",
                _fault("pnp_guard_ring", _file(*LAYOUT, "pnp_array.py"))),
    # Milestone 4: the hand-over views of the oscillator
    Deliverable("view_symbol", "view", "a symbol", "xschem/oscillator.sym", _file("xschem", "oscillator.sym")),
    Deliverable("view_lef", "view", "LEF", "lef/oscillator.lef", _file("lef", "oscillator.lef")),
    Deliverable("view_verilog_a", "view", "a Verilog-A model compiled with OpenVAF", "verilog-a/oscillator.va",
                _file("verilog-a", "oscillator.va")),
    Deliverable("view_datasheet", "view", "a datasheet", "docs/oscillator.md (the oscillator block's datasheet)",
                _file("docs", "oscillator.md")),
    # milestones
    Deliverable("milestone_1", "milestone", "Milestone 1, the model and sizing.",
                "docs/model.md and docs/sizing.md", _all(_file("docs", "model.md"), _file("docs", "sizing.md"))),
    Deliverable("matching_after_extraction", "milestone",
                "Mirror and pair layouts are checked for Monte Carlo matching after extraction.",
                "belay/sim/matching_bench.py (the extracted mirror and pair benches)",
                _file("belay", "sim", "matching_bench.py")),
    Deliverable("milestone_2", "milestone", "Milestone 2, the primitives.",
                "every primitive above built, and matching_after_extraction",
                _all(*(_file(*LAYOUT, f) for f in ("current_mirror.py", "diff_pair.py", "mim_cap.py", "poly_resistor.py",
                                                   "pnp_array.py", "guard_ring.py")),
                     _file("belay", "sim", "matching_bench.py"))),
    Deliverable("milestone_3", "milestone", "Milestone 3, the oscillator and bias laid out whole.",
                f"blocks {OSC!r} and {BIAS!r} laid out", _all(_laid_out(OSC), _laid_out(BIAS))),
    Deliverable("milestone_4", "milestone", "Milestone 4, hand-over.", "the four views above",
                _all(_file("xschem", "oscillator.sym"), _file("lef", "oscillator.lef"),
                     _file("verilog-a", "oscillator.va"), _file("docs", "oscillator.md"))),
    Deliverable("phase_2", "milestone",
                "Phase 2: master-slave synchronisation of two cores through the Hamiltonian observer, with the "
                "synchronisation error measured under mismatch.",
                "block 'synchronisation' declared in belay/blocks.py", _declared("synchronisation")),
)

BY_ID = {d.id: d for d in DELIVERABLES}
