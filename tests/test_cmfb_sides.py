# CMFB drawn at every sense unit side

import concurrent.futures
import copy
import json
import os
import pathlib
import shutil
import subprocess

import pytest

from lerk_sizer import netlist, sizing
from lerk_sizer.checks import wide_space
from lerk_sizer.layout import cmfb

DESIGN = "fc_ota_lp"

# Sides between the sizing's least and largest, through the window of 4.3 to 8 um where the sense units' tabs
# meet the island of cmc, and the 6.18 um and 7.5 um that once shorted outn to cmc
STEPS_UM = (4.5, 5.5, 6.18, 7.0, 7.5, 7.8, 9.3, 12.0, 16.0, 20.0)
EXTRACT_TIMEOUT_S = 300


def sides():
    least, largest = sizing.sense_sides()
    return (least,) + STEPS_UM + (largest,)


@pytest.fixture(scope="module")
def fixture_sizing():
    return json.loads((pathlib.Path(__file__).parent / "fixtures" / f"{DESIGN}_sizing.json").read_text())


def at_side(base, side):
    chosen = copy.deepcopy(base)
    chosen["capacitor_sides_um"]["sense"] = side
    chosen["capacitors_f"]["sense"] = sizing.capacitance("sense", side)
    return chosen


def draw_and_extract(root, project_root, chosen):
    # Draw and extract in a project root of the side's own, since signoff reads the cell's files from build/
    root.mkdir(parents=True)
    (root / "signoff").mkdir()
    for name in (f"{DESIGN}.toml", f"{DESIGN}.limits.toml"):
        shutil.copy(project_root / "signoff" / name, root / "signoff")
    build = root / "build" / DESIGN
    netlist.write_all(chosen, build / "netlist")
    cmfb.write(chosen, build / "gds")
    cell = netlist.cell_name(chosen, "sc_cmfb")
    command = ["signoff", "extract", f"signoff/{DESIGN}.toml", cell, "--to", "extracted", "--out", "log"]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=EXTRACT_TIMEOUT_S)
    lines = (result.stdout + result.stderr).strip().splitlines()
    return result.returncode, lines[-1] if lines else "", root / "extracted" / f"{cell}.spice"


def test_every_sense_side_extracts_clean_and_keeps_wide_spaces(tmp_path, project_root, fixture_sizing):
    if shutil.which("signoff") is None:
        pytest.fail("no signoff on PATH, so the CMFB can't be extracted")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the CMFB can't be drawn")
    rules = wide_space.kit_rules()

    def one(side):
        chosen = at_side(fixture_sizing, side)
        root = tmp_path / f"side_{side:g}"
        code, last, path = draw_and_extract(root, project_root, chosen)
        print(f"sense units of {side:g} um: signoff extract exit {code}, {last}", flush=True)
        cell = netlist.cell_name(chosen, "sc_cmfb")
        crowded = wide_space.findings(root / "build" / DESIGN / "gds" / f"{cell}.gds", cell, rules)
        print(f"sense units of {side:g} um: {len(crowded)} spaces beside wide metal too small", flush=True)
        return side, code, last, path, crowded

    # Extract two sides at a time, each in its own folder
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(one, sides()))

    failed = [(side, last) for side, code, last, path, _ in results if code != 0 or not path.is_file()]
    crowded = [(side, finding) for side, *_, found in results for finding in found]
    assert (failed, crowded) == ([], [])


def test_sides_cover_the_sizing_range():
    least, largest = sizing.sense_sides()
    print(f"the sides run from the sizing's least {least:g} um to its largest {largest:g} um")
    drawn = sides()
    assert drawn[0] == least and drawn[-1] == largest
    assert list(drawn) == sorted(drawn)
    assert 6.18 in drawn and 7.5 in drawn


def test_side_too_small_for_the_lines_stops_the_layout(fixture_sizing):
    print("sense units of 1.8 um leave the channel's lines no room beside the end dummies, which stops the layout")
    with pytest.raises(cmfb.LayoutError, match="no room between the end dummies"):
        cmfb.build(at_side(fixture_sizing, 1.8), "/nonexistent")


def test_tabs_that_meet_every_island_stop_the_layout():
    print("a unit of 1 um on the island's own track leaves no tab clear of either island, which stops the layout")
    with pytest.raises(cmfb.LayoutError, match="no tab"):
        cmfb.channel_plan((-0.25, 0.25), [-0.5], 1.0, "A")


@pytest.mark.parametrize("order", ["left first", "right first"])
def test_first_clear_arrangement_is_the_mirror_image(order):
    print(f"units well clear of the island keep tabs outwards and the island towards the axis ({order})")
    xs = [-30.0, 20.0] if order == "left first" else [20.0, -30.0]
    tabs, island, toward = cmfb.channel_plan((-8.25, -7.75), xs, 10.0, "A")
    outer = {-30.0: -30.0 - cmfb.PLATE_MARGIN, 20.0: 20.0 + 10.0 + cmfb.PLATE_MARGIN - cmfb.PLATE_TAB_WIDTH}
    assert tabs == [pytest.approx(outer[x]) for x in xs]
    assert toward == 1 and island == [pytest.approx(-8.6), pytest.approx(-6.2)]
