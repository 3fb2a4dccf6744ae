"""The 2-scroll code's own set (a = d1 = 0.7, spec/design.yaml) where the switched OTA units latched
before: at tt 100 C 1.62 V, with their tails switched off, the idle units' pMOS load pulled the
replication node to VDD and the cell saw no input (IOUT stuck on one plateau). The units now stay
biased with their input turned to VREF; one ngspice run of the block's own CLI bench at that corner."""
import pytest

from belay.cells import pwl
from belay.sim import corners
from belay.sim import pwl_bench as pb
from belay.sim import ngspice


def test_the_two_scroll_code_has_its_breakpoint_and_both_plateaus_at_tt_100c_1v62(tools, tmp_path):
    sz = pwl.PwlSizing()
    nl = pwl.write_netlist(tmp_path / "pwl.spice", sz)
    corner = corners.parse("tt,100,1.62")
    ngspice.run(pb.deck(nl, pwl.CELL, corner, sz, extras=False, codes=(2,)), tmp_path, "bench")
    x, y = pb._load(tmp_path / f"dc_w{pb.code_word(2)}.txt")
    st = pb.staircase(x - sz.vref, y[:, 0], 2, sz.isat_code(2), sz.x1_scale)
    assert st["bp"][0] is not None and None not in st["levels"], st
    e = pb.errors({2: st}, sz.isat_code(2), sz.s, sz.x1_scale)
    assert e["bp_err_n2"] < 0.075 and e["pl_err_n2"] < 0.02, e  # rows PW1, PW2
    assert st["cells"] == 1
