"""Each part of DRC sign-off catches a planted fault that the others let through:
Magic's drc(full) (not drc(fast)) a lone n-well, the KLayout deck's FEOL part a poly
spacing, its BEOL part a met2 spacing, its offgrid check a met1 edge off the 5 nm grid, its
floating_met check a met1 strip that no contact or via touches. The floating_met check also
counts the lone strips of the met2 and offgrid cases.
Exact error counts and rule names of both decks (counts measured with Magic 8.3.629 and
KLayout 0.30; Magic's count is `drc list count total`, its categories count error tiles)."""
import klayout.db as kdb
import pytest

from belay.layout import tech
from belay.layout.common import box
from belay.signoff.klayout_drc import klayout_drc
from belay.signoff.magic import magic_drc

# id: (what catches it, shapes, Magic (count, categories), KLayout (count, categories))
FAULTS = {
    "lone_nwell": ("Magic drc(full) (drc(fast) misses nwell.4)", [(tech.NWELL, (0, 0, 2, 2))],
                   (1, {"All nwells must contain metal-connected N+ taps (nwell.4)": 1}), (0, {})),
    "poly_spacing": ("the KLayout deck's FEOL part (feol=1)",
                     [(tech.POLY, (0, 0, 5, 0.5)), (tech.POLY, (0, 0.65, 5, 1.15))],
                     (1, {"poly spacing < 0.21um (poly.2)": 1}),
                     (1, {"poly.2 : min. poly spacing : 0.21um": 1})),
    "met2_spacing": ("the KLayout deck's BEOL part (beol=1)",
                     [(tech.MET2, (0, 0, 5, 0.5)), (tech.MET2, (0, 0.6, 5, 1.1))],
                     (2, {"Metal2 spacing < 0.14um (met2.2)": 2}),
                     (3, {"m2.2 : min. m2 spacing : 0.14um": 1,
                          "floating met2, must interact with via1 or via2": 2})),
    "offgrid": ("the KLayout deck's offgrid check (offgrid=1); Magic snaps it to its grid",
                [(tech.MET1, (0, 0, 5.001, 0.5))],
                (0, {}), (3, {"x.1b : OFFGRID vertex on m1": 2, "floating met1, must interact with via1": 1})),
    "floating_met1": ("the KLayout deck's floating_met check (floating_met=1)", [(tech.MET1, (0, 0, 5, 0.5))],
                      (0, {}), (1, {"floating met1, must interact with via1": 1})),
}


@pytest.mark.parametrize("fault", list(FAULTS))
def test_planted_fault(tools, tmp_path, fault):
    who, shapes, magic, klayout = FAULTS[fault]
    ly = kdb.Layout()
    ly.dbu = tech.DBU
    cell = ly.create_cell(fault)
    for ld, b in shapes:
        box(ly, cell, ld, kdb.DBox(*b))
    gds = tmp_path / f"{fault}.gds"
    ly.write(str(gds))
    m = magic_drc(gds, fault, tmp_path / "magic")
    k = klayout_drc(gds, fault, tmp_path / "klayout")
    assert (m.count, m.categories) == magic, f"{fault} is for {who}; Magic gave {m.summary()}, expected {magic}"
    assert (k.count, k.categories) == klayout, f"{fault} is for {who}; KLayout gave {k.summary()}, expected {klayout}"
