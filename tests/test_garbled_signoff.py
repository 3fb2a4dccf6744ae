"""The sign-off wrappers fail when their tool's output cannot be read: Magic's DRC without its count
line or without the script's end marker, an extraction without the cell's subckt, a KLayout DRC
report missing or garbled, a Netgen report or JSON missing or unreadable, a netlist not found. The
tools are fakes on PATH that print or write the broken output (the real ones are not run)."""
import json
import os
import stat

import pytest

from belay.errors import BelayError
from belay.signoff.klayout_drc import klayout_drc
from belay.signoff.lvs import lvs
from belay.signoff.magic import magic_drc, magic_extract
from test_signoff import strip_gds


@pytest.fixture
def fake(tmp_path, monkeypatch):
    """fake(name, body): a shell script `name` on PATH running `body`; PDK_ROOT at /opt/pdk."""
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")

    def make(name, body):
        exe = bin_dir / name
        exe.write_text("#!/bin/sh\n" + body + "\n")
        exe.chmod(exe.stat().st_mode | stat.S_IXUSR)
    return make


@pytest.fixture
def gds(tmp_path):
    strip_gds(tmp_path / "s.gds")
    return tmp_path / "s.gds"


# ---- Magic

def test_magic_drc_without_its_count_line_is_an_error(fake, gds, tmp_path):
    fake("magic", 'echo "BELAY_WHY 3 Metal1 spacing < 0.14um"; echo BELAY_DONE')
    with pytest.raises(BelayError, match=r"magic drc: no error count in .*magic_drc\.log"):
        magic_drc(gds, "strip", tmp_path / "drc")


def test_magic_drc_that_did_not_finish_is_an_error(fake, gds, tmp_path):
    fake("magic", 'echo "BELAY_COUNT 0"')  # exit 0, but the script stopped before its end
    with pytest.raises(BelayError, match=r"magic magic_drc: script did not finish; see .*magic_drc\.log"):
        magic_drc(gds, "strip", tmp_path / "drc")


def test_magic_drc_of_a_finished_script_with_a_count_passes(fake, gds, tmp_path):
    fake("magic", 'echo "BELAY_COUNT 0"; echo BELAY_DONE')
    assert magic_drc(gds, "strip", tmp_path / "drc").clean


def _netlist_from_script(text: str) -> str:
    """Shell lines writing `text` to the file the Magic script's `ext2spice -o {...}` names."""
    return ('out=$(sed -n "s/^ext2spice -o {\\(.*\\)}$/\\1/p" "$5")\n'
            f"printf '{text}' > \"$out\"\necho BELAY_DONE")


@pytest.mark.parametrize("netlist", ["", "* extracted\\n.subckt other a\\n.ends\\n"])
def test_magic_extraction_without_the_subckt_is_an_error(fake, gds, tmp_path, netlist):
    fake("magic", _netlist_from_script(netlist))
    with pytest.raises(BelayError, match=r"magic extract: no subckt 'strip' in .*strip\.spice"):
        magic_extract(gds, "strip", tmp_path / "ext")


def test_magic_extraction_with_the_subckt_passes(fake, gds, tmp_path):
    fake("magic", _netlist_from_script("* extracted\\n.subckt strip a\\n.ends\\n"))
    assert magic_extract(gds, "strip", tmp_path / "ext").name == "strip.spice"


def test_magic_extraction_that_wrote_nothing_is_an_error(fake, gds, tmp_path):
    fake("magic", "echo BELAY_DONE")
    with pytest.raises(BelayError, match=r"magic extract: no subckt 'strip' in .*strip\.spice"):
        magic_extract(gds, "strip", tmp_path / "ext")


# ---- KLayout

def _klayout_writing(text: str | None) -> str:
    """Shell lines writing `text` (None: nothing) to the report the deck is given (-rd report=...)."""
    find = 'for a in "$@"; do case "$a" in report=*) out="${a#report=}";; esac; done'
    return find + ("" if text is None else f"\nprintf '{text}' > \"$out\"")


def test_klayout_drc_without_its_report_is_an_error(fake, gds, tmp_path):
    fake("klayout", _klayout_writing(None))
    with pytest.raises(BelayError, match=r"klayout drc wrote no report .*strip_klayout\.lyrdb"):
        klayout_drc(gds, "strip", tmp_path / "kl")


@pytest.mark.parametrize("text", [
    "DRC done\\n",  # not XML
    "<?xml version=\"1.0\" encoding=\"utf-8\"?>\\n<report-database>\\n <description>DRC</description>\\n"
    " <categories>\\n",  # cut short
])
def test_klayout_drc_with_a_garbled_report_is_an_error(fake, gds, tmp_path, text):
    fake("klayout", _klayout_writing(text))
    with pytest.raises(BelayError, match=r"klayout drc report .*strip_klayout\.lyrdb is unreadable"):
        klayout_drc(gds, "strip", tmp_path / "kl")


def test_klayout_drc_with_a_whole_empty_report_passes(fake, gds, tmp_path):
    fake("klayout", _klayout_writing("<?xml version=\"1.0\" encoding=\"utf-8\"?>\\n<report-database>\\n"
                                     " <categories/>\\n <cells/>\\n <items/>\\n</report-database>\\n"))
    assert klayout_drc(gds, "strip", tmp_path / "kl").clean


# ---- Netgen

NET = ".subckt strip a\nR1 a b 1k\n.ends\n"
MATCH = "Circuits match uniquely.\\nCell pin lists are equivalent.\\n"
ENTRY = json.dumps([{"name": ["strip", "strip"], "devices": [[["r", 1]], [["r", 1]]], "nets": [2, 2],
                     "badnets": [], "badelements": [], "properties": []}])


def _netgen_writing(report: str | None, js: str | None) -> str:
    """Shell lines writing `report` to the report netgen is given ($6) and `js` to its .json twin."""
    out = ""
    if report is not None:
        out += f"printf '{report}' > \"$6\"\n"
    if js is not None:
        out += f"printf '%s' '{js}' > \"${{6%.txt}}.json\"\n"
    return out + "exit 0"


@pytest.fixture
def nets(tmp_path):
    (tmp_path / "lay.spice").write_text(NET)
    (tmp_path / "sch.spice").write_text(NET)
    return tmp_path / "lay.spice", tmp_path / "sch.spice"


def test_netgen_with_report_and_json_passes(fake, nets, tmp_path):
    fake("netgen", _netgen_writing(MATCH, ENTRY))
    assert lvs(nets[0], "strip", nets[1], "strip", tmp_path / "lvs").ok


@pytest.mark.parametrize("report, js", [(None, ENTRY), (MATCH, None), (None, None)])
def test_netgen_without_its_report_or_json_is_an_error(fake, nets, tmp_path, report, js):
    fake("netgen", _netgen_writing(report, js))
    with pytest.raises(BelayError, match=r"netgen wrote no report/JSON in .*lvs; see .*netgen\.log"):
        lvs(nets[0], "strip", nets[1], "strip", tmp_path / "lvs")


@pytest.mark.parametrize("js, named", [
    ("[{\"name\": [\"strip\", \"strip\"], \"devices\"", "netgen JSON .*lvs_strip.json or report .* unreadable"),
    ("", "netgen JSON .*lvs_strip.json or report .* unreadable"),
    ("{\"name\": [\"strip\", \"strip\"]}", "netgen JSON .*lvs_strip.json is not a list of circuit comparisons"),
    ("[\"strip\"]", "netgen JSON .*lvs_strip.json is not a list of circuit comparisons"),
])
def test_netgen_with_an_unreadable_json_is_an_error(fake, nets, tmp_path, js, named):
    fake("netgen", _netgen_writing(MATCH, js))
    with pytest.raises(BelayError, match=named):
        lvs(nets[0], "strip", nets[1], "strip", tmp_path / "lvs")


def test_netgen_with_a_json_that_is_not_text_is_an_error(fake, nets, tmp_path):
    fake("netgen", _netgen_writing(MATCH, None).replace("exit 0", "printf '\\377\\376[' > \"${6%.txt}.json\"\nexit 0"))
    with pytest.raises(BelayError, match="netgen JSON .*lvs_strip.json or report .* unreadable"):
        lvs(nets[0], "strip", nets[1], "strip", tmp_path / "lvs")


@pytest.mark.parametrize("which", [0, 1])
def test_netgen_on_a_netlist_not_found_is_an_error(fake, nets, tmp_path, which):
    fake("netgen", _netgen_writing(MATCH, ENTRY))
    files = list(nets)
    files[which] = tmp_path / "nothere.spice"
    with pytest.raises(BelayError, match=r"netlist .*nothere\.spice not found"):
        lvs(files[0], "strip", files[1], "strip", tmp_path / "lvs")
