# Sizing against the refresh load as drawn

import dataclasses
import json
import os
import pathlib
import re
import stat

import pytest

from lerk_sizer import drawn_refresh, sizing
from lerk_sizer.drawn_refresh import DrawnRefreshError

FEMTO = 1e-15
REFRESH_F = 10 * FEMTO
SCHEMATIC_F = 5 * FEMTO
CORNERS = [{"name": "tt"}, {"name": "ss_2v97_125c"}]


@dataclasses.dataclass
class Case:
    name: str = "fc_ota_case"
    corners: list = dataclasses.field(default_factory=lambda: list(CORNERS))
    load_f: float = 1e-12
    clock_hz: float = 10e6
    output_common_mode_v: float = 1.65
    input_common_mode_v: float = 1.65
    bias_current_a: float = 1e-5
    current_budget_a: float = 5e-4


class FakeSearch:
    # Records the load each round sizes for
    def __init__(self):
        self.sized = []

    def run(self, excess):
        self.sized.append(excess)
        return {"suffix": "_case", "capacitors_f": {"refresh": REFRESH_F, "refresh_excess": excess}}, []


def run_rounds(monkeypatch, tmp_path, drawn_by_round):
    # Drive the rounds with a drawing whose added load is given for each round
    monkeypatch.setattr(sizing, "refresh_excess", lambda spec, folder: SCHEMATIC_F)
    monkeypatch.setattr(drawn_refresh.netlist, "write_all", lambda chosen, folder: [])
    search = FakeSearch()
    drawings = []

    def draw(chosen, folder):
        drawings.append(folder)

    def extract(design, cell, build_folder):
        return tmp_path / f"{cell}.spice"

    monkeypatch.setattr(drawn_refresh, "extracted", lambda design, cell, build_folder: tmp_path / f"{cell}.spice")

    def measure(conditions, corner, cell_path, cell, folder):
        added = drawn_by_round[len(drawings) - 1]
        return REFRESH_F + (added if corner["name"] == "ss_2v97_125c" else added / 2)

    chosen, misses = drawn_refresh.size(Case(), tmp_path, draw=draw, extract=extract, measure=measure,
                                        search=search)
    return chosen, search.sized


def test_one_round_when_the_drawing_adds_no_more(monkeypatch, tmp_path):
    print("a drawing that adds exactly the load sized for ends the rounds at once")
    chosen, sized = run_rounds(monkeypatch, tmp_path, [SCHEMATIC_F])
    assert sized == [SCHEMATIC_F]
    assert [entry["round"] for entry in chosen["refresh_rounds"]] == [1]
    assert chosen["refresh_rounds"][0]["corner"] == "ss_2v97_125c"


def test_just_past_the_share_sizes_again(monkeypatch, tmp_path):
    print("a drawing just past the share over the load sized for starts a second round at the drawn load")
    past = SCHEMATIC_F * (1 + drawn_refresh.SHARE) * 1.001
    chosen, sized = run_rounds(monkeypatch, tmp_path, [past, past])
    assert sized == pytest.approx([SCHEMATIC_F, past], rel=1e-9)
    assert len(chosen["refresh_rounds"]) == 2


def test_just_inside_the_share_stops(monkeypatch, tmp_path):
    print("a drawing just inside the share over the load sized for ends the rounds")
    inside = SCHEMATIC_F * (1 + drawn_refresh.SHARE) * 0.999
    chosen, sized = run_rounds(monkeypatch, tmp_path, [inside])
    assert sized == [SCHEMATIC_F]


def test_alternating_drawings_settle(monkeypatch, tmp_path):
    print("drawings that alternate between 15 fF and 9 fF settle, since the load sized for only grows")
    chosen, sized = run_rounds(monkeypatch, tmp_path, [15 * FEMTO, 9 * FEMTO, 15 * FEMTO])
    assert sized == pytest.approx([SCHEMATIC_F, 15 * FEMTO], rel=1e-9)
    assert chosen["capacitors_f"]["refresh_excess"] == pytest.approx(15 * FEMTO, rel=1e-9)


def test_growing_drawing_fails_after_the_last_round(monkeypatch, tmp_path):
    print("a drawing that keeps adding load fails after the last round, with its figures")
    with pytest.raises(DrawnRefreshError, match=r"after 3 rounds"):
        run_rounds(monkeypatch, tmp_path, [10 * FEMTO, 20 * FEMTO, 40 * FEMTO])


def fake_signoff(monkeypatch, folder, script):
    # Put a stand-in signoff command first on PATH
    folder.mkdir()
    path = folder / "signoff"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


DESIGN = "fc_ota_case"
CELL = "sc_cmfb_case"
CONFIG = f"""[library]
cells = ["{CELL}"]
schematic = "build/{DESIGN}/netlist/{{cell}}.spice"

[[cell]]
name = "{CELL}"
layout = "build/{DESIGN}/gds/{CELL}.gds"
"""
LAYOUT = pathlib.Path("build", DESIGN, "gds", f"{CELL}.gds")
SCHEMATIC = pathlib.Path("build", DESIGN, "netlist", f"{CELL}.spice")
WRITE_NETLIST = (f"printf '.subckt {CELL} vdd vss\\n.ends\\n' > "
                 f"build/{DESIGN}/extracted/cells/{CELL}.spice\n")


@pytest.fixture
def stale_netlist(tmp_path, monkeypatch):
    # A design whose configuration names its drawing and schematic, and an earlier drawing's netlist and record
    # left in its extraction folder
    monkeypatch.chdir(tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / f"{DESIGN}.toml").write_text(CONFIG)
    for path, text in ((LAYOUT, "drawing one"), (SCHEMATIC, f".subckt {CELL} vdd vss\n.ends\n")):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    folder = drawn_refresh.cells_folder(DESIGN, "build")
    folder.mkdir(parents=True)
    (folder / f"{CELL}.json").write_text('{"sha256": {}}\n')
    path = folder / f"{CELL}.spice"
    path.write_text(f".subckt {CELL} vdd vss\n.ends\n")
    return path


def test_failed_extraction_never_reads_the_last_netlist(stale_netlist, tmp_path, monkeypatch):
    print("an extraction that fails leaves no earlier netlist or record to be read")
    fake_signoff(monkeypatch, tmp_path / "bin_fail", f"echo 'FAIL {CELL}: no match'; exit 1\n")
    with pytest.raises(DrawnRefreshError, match="exit code 1"):
        drawn_refresh.extract(DESIGN, CELL, tmp_path / "build")
    assert not stale_netlist.exists()
    assert not stale_netlist.with_suffix(".json").exists()


def test_extraction_that_writes_nothing_fails(stale_netlist, tmp_path, monkeypatch):
    print("an extraction that reports success but writes no netlist fails")
    fake_signoff(monkeypatch, tmp_path / "bin_quiet", "exit 0\n")
    with pytest.raises(DrawnRefreshError, match="wrote no"):
        drawn_refresh.extract(DESIGN, CELL, tmp_path / "build")


def test_garbled_extraction_fails(stale_netlist, tmp_path, monkeypatch):
    print("a netlist without the CMFB's subcircuit fails")
    fake_signoff(monkeypatch, tmp_path / "bin_garbled",
                 f"printf '* nothing here\\n' > build/{DESIGN}/extracted/cells/{CELL}.spice\n")
    with pytest.raises(DrawnRefreshError, match="holds no subcircuit"):
        drawn_refresh.extract(DESIGN, CELL, tmp_path / "build")


def test_missing_signoff_fails(stale_netlist, tmp_path, monkeypatch):
    print("without signoff on PATH the round can't measure the drawing and fails")
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(DrawnRefreshError, match="no signoff on PATH"):
        drawn_refresh.extract(DESIGN, CELL, tmp_path / "build")


def test_missing_setarch_fails(stale_netlist, tmp_path, monkeypatch):
    print("without setarch on PATH the extraction can't be kept the same from run to run, which fails")
    folder = tmp_path / "bin_alone"
    folder.mkdir()
    path = folder / "signoff"
    path.write_text("#!/bin/sh\nexit 0\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", str(folder))
    with pytest.raises(DrawnRefreshError, match="no setarch on PATH"):
        drawn_refresh.extract(DESIGN, CELL, tmp_path / "build")


# Records of the drawing each extraction came from

def test_extraction_reads_back_with_its_record(stale_netlist, tmp_path, monkeypatch):
    print("an extraction records the hashes of its drawing and schematic, and reads back while they stand")
    fake_signoff(monkeypatch, tmp_path / "bin_good", WRITE_NETLIST)
    path = drawn_refresh.extract(DESIGN, CELL, tmp_path / "build")
    record = json.loads(path.with_suffix(".json").read_text())
    assert sorted(record["sha256"]) == [str(LAYOUT), str(SCHEMATIC)]
    assert drawn_refresh.extracted(DESIGN, CELL, tmp_path / "build") == path


@pytest.mark.parametrize("changed", [LAYOUT, SCHEMATIC])
def test_stale_extraction_beside_a_new_drawing_fails(stale_netlist, tmp_path, monkeypatch, changed):
    print(f"an extraction whose record names an older {changed.name} fails on reading, naming the file")
    fake_signoff(monkeypatch, tmp_path / "bin_good", WRITE_NETLIST)
    drawn_refresh.extract(DESIGN, CELL, tmp_path / "build")
    changed.write_text(changed.read_text() + "* drawn again\n")
    with pytest.raises(DrawnRefreshError, match=f"other hashes of {re.escape(str(changed))} than"):
        drawn_refresh.extracted(DESIGN, CELL, tmp_path / "build")


def test_extraction_without_record_fails(stale_netlist, tmp_path, monkeypatch):
    print("an extracted netlist without its record fails on reading")
    fake_signoff(monkeypatch, tmp_path / "bin_good", WRITE_NETLIST)
    path = drawn_refresh.extract(DESIGN, CELL, tmp_path / "build")
    path.with_suffix(".json").unlink()
    with pytest.raises(DrawnRefreshError, match=f"has no record .*{CELL}.json"):
        drawn_refresh.extracted(DESIGN, CELL, tmp_path / "build")


@pytest.mark.parametrize("garbled", [b'{"sha256": {', b"[]", b'{"sha256": "abc"}', b'{"hashes": {}}', b"\xff\xfe"])
def test_garbled_record_fails(stale_netlist, tmp_path, monkeypatch, garbled):
    print(f"a record that reads {garbled!r} fails on reading")
    fake_signoff(monkeypatch, tmp_path / "bin_good", WRITE_NETLIST)
    path = drawn_refresh.extract(DESIGN, CELL, tmp_path / "build")
    path.with_suffix(".json").write_bytes(garbled)
    with pytest.raises(DrawnRefreshError, match=f"{CELL}.json is no record"):
        drawn_refresh.extracted(DESIGN, CELL, tmp_path / "build")


def test_top_cell_layout_comes_from_its_define():
    print("the top cell's drawing is the one that the reduction passes with -D block_layout")
    layout = "build/fc_ota_lp/gds/fc_ota_lp.gds"
    assert drawn_refresh.sources("fc_ota_lp", "fc_ota_lp", {"block_layout": layout}) == [
        pathlib.Path(layout), pathlib.Path("build/fc_ota_lp/netlist/fc_ota_lp.spice")]
    with pytest.raises(DrawnRefreshError, match="gives fc_ota_lp no layout"):
        drawn_refresh.sources("fc_ota_lp", "fc_ota_lp")
