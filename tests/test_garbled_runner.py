"""The ngspice runner fails on every run that did not happen as asked: a non-zero exit, output without
the completion marker, a singular matrix, an `Error` line inside .control (ngspice goes on and exits
0), a time step too small, and ngspice missing from PATH; and the wrdata reader fails on a missing,
empty or garbled file. Each is a BelayError naming what is wrong, never a figure read from nothing."""
import os
import stat

import numpy as np
import pytest

from belay.errors import BelayError
from belay.sim import ngspice

DECK = "* deck\nV1 a 0 1\nR1 a 0 1k\n" + ngspice.control("op")


def fake_ngspice(tmp_path, monkeypatch, output: str, code: int = 0):
    """An `ngspice` on PATH that prints `output` and exits `code`."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir(exist_ok=True)
    (bin_dir / "out.txt").write_text(output)
    exe = bin_dir / "ngspice"
    exe.write_text(f"#!/bin/sh\ncat '{bin_dir / 'out.txt'}'\nexit {code}\n")
    exe.chmod(exe.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")


def test_a_good_fake_run_passes(tmp_path, monkeypatch):
    """The fake itself: a clean output with the marker is returned as it is."""
    fake_ngspice(tmp_path, monkeypatch, f"RESULT x=1\n{ngspice.DONE}\n")
    assert "RESULT x=1" in ngspice.run(DECK, tmp_path / "run", "ok")


def test_ngspice_non_zero_exit_is_an_error(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, f"Error on line 3 : foo\n{ngspice.DONE}\n", code=1)
    with pytest.raises(BelayError, match=r"ngspice failed on .*deck\.sp \(exit 1\): Error on line 3"):
        ngspice.run(DECK, tmp_path / "run", "deck")


def test_ngspice_without_done_marker_is_an_error(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "RESULT x=1\n")
    with pytest.raises(BelayError, match=rf"\(exit 0\): no completion marker {ngspice.DONE}"):
        ngspice.run(DECK, tmp_path / "run", "deck")


@pytest.mark.parametrize("line, named", [
    ("Warning: singular matrix:  check node x1.tail", "singular matrix at node x1.tail"),
    ("Warning: singular matrix", "'Warning: singular matrix'"),
])
def test_ngspice_singular_matrix_is_an_error(tmp_path, monkeypatch, line, named):
    fake_ngspice(tmp_path, monkeypatch, f"{line}\nRESULT x=1\n{ngspice.DONE}\n")
    with pytest.raises(BelayError, match=named):
        ngspice.run(DECK, tmp_path / "run", "deck")


def test_ngspice_timestep_too_small_is_an_error(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch,
                 'doAnalyses: TRAN:  Timestep too small; time = 1.2e-07, timestep = 1.25e-22: trouble with node "out"\n'
                 f"tran simulation(s) aborted\n{ngspice.DONE}\n")
    with pytest.raises(BelayError, match=r"Timestep too small.*and 1 more such lines"):
        ngspice.run(DECK, tmp_path / "run", "deck")


def test_ngspice_error_line_inside_control_is_an_error(tmp_path):
    """The real ngspice: a command on a vector that does not exist prints `Error:` lines, and the
    script goes on to the marker and exits 0."""
    deck = "* deck\nV1 a 0 1\nR1 a 0 1k\n" + ngspice.control("op\nlet x = v(nosuch)\necho \"RESULT x=$&x\"")
    with pytest.raises(BelayError, match=r"ngspice: 'Error: .*nosuch.*' in .*deck\.sp"):
        ngspice.run(deck, tmp_path / "run", "deck")
    log = (tmp_path / "run" / "deck.log").read_text()
    assert ngspice.DONE in log and "RESULT x=" in log  # what the reader would have been given


def test_ngspice_missing_from_path_is_named(tmp_path, monkeypatch):
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(BelayError, match="ngspice not found on PATH"):
        ngspice.run(DECK, tmp_path / "run", "deck")


def _wrdata(path, rows: int = 5):
    x = np.linspace(0, 1, rows)
    np.savetxt(path, np.column_stack([x, 2 * x, -x]), header="v(x) i(a) i(b)", comments="")
    return path


@pytest.mark.parametrize("garble, named", [
    (lambda p: p.unlink(), "missing or empty"),
    (lambda p: p.write_text(""), "missing or empty"),
    (lambda p: p.write_text("v(x) i(a)\n"), "holds 0 data rows"),
    (lambda p: p.write_text(p.read_text().replace("5.000000000000000000e-01", "x")), "does not parse"),
    (lambda p: p.write_text(p.read_text() + "1.0 2.0\n"), "line 7: 2 columns, the first row has 3"),
    (lambda p: p.write_text(p.read_text().replace("5.000000000000000000e-01", "nan")), "not finite"),
])
def test_wrdata_reader_refuses_a_missing_empty_or_garbled_file(tmp_path, garble, named):
    p = _wrdata(tmp_path / "dc.txt")
    assert ngspice.table(p, 3).shape == (5, 3)
    garble(p)
    with pytest.raises(BelayError, match=named):
        ngspice.table(p)


def test_wrdata_reader_needs_the_columns_asked_for(tmp_path):
    with pytest.raises(BelayError, match="3 columns, at least 4 expected"):
        ngspice.table(_wrdata(tmp_path / "dc.txt"), 4)
