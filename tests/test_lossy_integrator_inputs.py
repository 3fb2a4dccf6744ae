"""Bad input to the integrator's generators and flow stops with a clear error and writes nothing."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from belay.cells.lossy_integrator import IntegratorSizing, write_netlist
from belay.cells.ota import OtaUnit
from belay.errors import BelayError, KitError
from belay.kit import kit
from belay.sim import corners

ROOT = Path(__file__).resolve().parents[1]


def test_netlist_writes_both_otas(tmp_path):
    text = write_netlist(tmp_path / "s.spice").read_text()
    assert ".SUBCKT belay_lossy_integrator" in text
    assert "mult='10' m='10'" in text and "mult='7' m='7'" in text
    assert text.count("sky130_fd_pr__res_xhigh_po_0p35") == 17 + 2  # 10 + 7 units, 2 end dummies
    assert text.count("sky130_fd_pr__cap_mim_m3_1") == 4
    # dummy fingers (one per row end): tail 2 rows, each load 2 rows, each pair 1 row;
    # all on a rail but the pair dummies' diffusion (the end strip: s1 / s2)
    assert text.count("sky130_fd_pr__nfet_01v8") == 1 + 2 * 4 + 1 + 2 + 1
    assert text.count("sky130_fd_pr__pfet_01v8") == 2 * 2 + 2
    # junctions as drawn (0.29 um strips, w high; a strip shared by two fingers is split): a row-end
    # dummy has its outer strip and half the strip it shares with the row's first finger
    dummy = lambda w: (1.5 * 0.29 * w, 1.5 * 2 * (0.29 + w))  # area, perimeter of one dummy
    a, p = (4 * v / 2 for v in dummy(16))  # 4 tail dummies (w=16), split over ad and as
    assert f"xmdtail\n+ VSS VSS VSS VSS \n+ sky130_fd_pr__nfet_01v8\n+ w='64' l='2' nf='4' " \
           f"ad='{a:g}' As='{a:g}' pd='{p:g}' ps='{p:g}' mult='1' m='1'" in text
    assert text.count("xmdload\n+ VDD VDD VDD VDD \n+ sky130_fd_pr__pfet_01v8\n+ w='64' l='2' nf='4' "
                      f"ad='{a:g}' As='{a:g}' pd='{p:g}' ps='{p:g}' ") == 2
    a, p = dummy(8)
    assert "xmdpair_s1\n+ s1 VSS s1 VSS \n+ sky130_fd_pr__nfet_01v8\n+ w='16' l='1' nf='2' " \
           f"ad='{a:g}' As='{a:g}' pd='{p:g}' ps='{p:g}' " in text  # in: both ends s1
    assert "xmdpair_s2\n+ s2 VSS s2 VSS \n+ sky130_fd_pr__nfet_01v8\n+ w='8' l='1' nf='1' " \
           "ad='1.16' As='2.32' pd='8.29' ps='16.58' " in text  # fb: s1 and s2
    # the in-pair's fingers (ABBA, separate sources): each drain strip its own, sources shared
    assert "xm1\n+ d1 INP s1 VSS \n+ sky130_fd_pr__nfet_01v8\n+ w='8' l='1' nf='1' " \
           "ad='2.32' As='1.16' pd='16.58' ps='8.29' mult='10' m='10'" in text
    assert text.count("xrdummy") == 2 and "xrdummy0\n+ VSS VSS VSS" in text


def test_netlist_without_dummies(tmp_path):
    text = write_netlist(tmp_path / "s.spice", IntegratorSizing(dummies=0)).read_text()
    assert text.count("sky130_fd_pr__res_xhigh_po_0p35") == 17
    assert text.count("sky130_fd_pr__nfet_01v8") + text.count("sky130_fd_pr__pfet_01v8") == 1 + 2 * 6
    assert "xmd" not in text and "xrdummy" not in text


@pytest.mark.parametrize("unit, value", [
    (OtaUnit(w_pair=0.2, nf_pair=1), "w=0.2"),
    (OtaUnit(l_load=0.1), "l=0.1"),
    (OtaUnit(l_tail=25.0), "l=25.0"),
    (OtaUnit(r_deg_l=0.2), "r_deg_l=0.2"),
])
def test_netlist_rejects_sizes_below_rule(tmp_path, unit, value):
    out = tmp_path / "s.spice"
    with pytest.raises(BelayError, match=value.replace(".", r"\.")):
        write_netlist(out, IntegratorSizing(unit=unit))
    assert not out.exists() and not list(tmp_path.iterdir())


def test_netlist_rejects_bad_cap_and_units(tmp_path):
    for sz, value in ((IntegratorSizing(c_w=0.5), "c_w=0.5"), (IntegratorSizing(fb_units=0), "fb_units=0"),
                      (IntegratorSizing(dummies=2), "dummies=2"), (IntegratorSizing(dummies=True), "dummies=True")):
        with pytest.raises(BelayError, match=value):
            write_netlist(tmp_path / "s.spice", sz)
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("text", ["xx,27,1.8", "tt,27", "tt,hot,1.8", "tt,27,3.3"])
def test_unknown_corner(text):
    with pytest.raises(BelayError, match="corner"):
        corners.parse(text)


def test_nokit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="nokit"):
        kit()
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    with pytest.raises(KitError, match="^nokit: kit 'nokit' is not supported"):
        kit("nokit")


def test_flow_stops_with_nokit(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path), PYTHONPATH=str(ROOT))
    p = subprocess.run([sys.executable, "-m", "belay.flow", "short", "--out", str(tmp_path / "b")],
                       env=env, capture_output=True, text=True)
    assert p.returncode != 0
    assert "nokit" in p.stderr
    assert not (tmp_path / "b").exists()


def test_outputs_get_the_usual_file_mode(tmp_path):
    mode = write_netlist(tmp_path / "s.spice").stat().st_mode & 0o777
    umask = os.umask(0)
    os.umask(umask)
    assert mode == 0o666 & ~umask
