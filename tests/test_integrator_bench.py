"""The bench's linear-range measurement: the half-width where gm stays within 10 %, and a
clipped sweep refused rather than reported as a figure."""
import numpy as np
import pytest

from belay.errors import BelayError
from belay.sim.integrator_bench import _lin_range


def test_linear_range_of_a_tanh():
    x = np.arange(-1.0, 1.0 + 1e-9, 0.005)
    g = 1 / np.cosh(x / 0.5) ** 2  # d/dx tanh(x / 0.5) * 0.5: falls 10 % at |x| = 0.164
    assert _lin_range(x, g, 1.0, 0.0, "tanh") == pytest.approx(0.16, abs=0.006)


def test_asymmetric_range_takes_the_narrow_side():
    x = np.arange(-1.0, 1.0 + 1e-9, 0.005)
    g = np.where(x < 0.3, 1.0, 0.5)  # flat out to the lower sweep edge, falls at +0.3
    assert _lin_range(x, g, 1.0, 0.0, "one-sided") == pytest.approx(0.295, abs=1e-9)


def test_range_clipped_by_the_sweep_is_refused():
    x = np.arange(-0.6, 0.6 + 1e-9, 0.005)
    with pytest.raises(BelayError, match="flat: gm stays within 10% up to the sweep edge"):
        _lin_range(x, np.ones_like(x), 1.0, 0.0, "flat")


def test_mc_deck_frees_each_seeds_circuit(tmp_path):
    """mc_source loads a new circuit per seed; without remcirc a flat extracted netlist grew
    ~145 MB a seed and six 34-seed runs were killed for memory."""
    from belay.cells.lossy_integrator import CELL, write_netlist
    from belay.sim import corners
    from belay.sim.integrator_bench import deck

    sch = write_netlist(tmp_path / "s.spice")
    text = deck(sch, CELL, corners.MC_CORNER, 2e-6, 0.975, seeds=[4, 9])
    assert text.count("mc_source") == 2 and text.count("destroy all\nremcirc") == 2
    assert "remcirc" not in deck(sch, CELL, corners.TYPICAL, 2e-6, 0.975)
