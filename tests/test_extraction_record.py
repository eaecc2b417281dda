# Extractions of two designs with the same cell names

import concurrent.futures
import copy
import json
import os
import re
import shutil

import pytest

from lerk_sizer import drawn_refresh, netlist, sizing
from lerk_sizer.layout import cmfb

# Refresh unit sides of two made-up designs that share the cell names of fc_ota_lp
SIDES_UM = {"twin_a": 1.8, "twin_b": 2.4}


def refresh_sides(text):
    # Width and length of every MIM unit between a refresh capacitor's plates
    found = set()
    for line in text.splitlines():
        words = line.split()
        if "cap_cmim" in words and words[1].startswith("refresh_top_") and words[2].startswith("refresh_bottom_"):
            values = dict(re.fullmatch(r"(\w)=([\d.]+)u", word).groups() for word in words[4:])
            found.add((float(values["w"]), float(values["l"])))
    return found


def test_designs_with_the_same_cells_read_their_own_extraction(tmp_path, monkeypatch, project_root):
    if shutil.which("signoff") is None:
        pytest.fail("no signoff on PATH, so the CMFB can't be extracted")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the CMFB can't be drawn")
    fixture = json.loads((project_root / "tests" / "fixtures" / "fc_ota_lp_sizing.json").read_text())
    cell = netlist.cell_name(fixture, "sc_cmfb")

    # Give each design a configuration of its own, fc_ota_lp's with the design's build folder
    (tmp_path / "signoff").mkdir()
    shutil.copy(project_root / "signoff" / "fc_ota_lp.limits.toml", tmp_path / "signoff")
    config = (project_root / "signoff" / "fc_ota_lp.toml").read_text()
    for design in SIDES_UM:
        (tmp_path / "signoff" / f"{design}.toml").write_text(config.replace("build/fc_ota_lp/", f"build/{design}/"))
    monkeypatch.chdir(tmp_path)

    def draw_and_extract(design):
        chosen = copy.deepcopy(fixture)
        side = SIDES_UM[design]
        chosen["capacitor_sides_um"]["refresh"] = side
        chosen["capacitors_f"]["refresh"] = sizing.capacitance("refresh", side)
        netlist.write_all(chosen, f"build/{design}/netlist")
        cmfb.write(chosen, f"build/{design}/gds")
        drawn_refresh.extract(design, cell, "build")
        print(f"{design}: drew and extracted {cell} with refresh units of {side:g} um", flush=True)
        return drawn_refresh.extracted(design, cell, "build")

    # Draw and extract both designs at once, as two sizing runs side by side would
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(SIDES_UM)) as pool:
        paths = dict(zip(SIDES_UM, pool.map(draw_and_extract, SIDES_UM)))

    for design, side in SIDES_UM.items():
        found = refresh_sides(paths[design].read_text())
        record = json.loads(paths[design].with_suffix(".json").read_text())
        print(f"{design}: {paths[design]} holds refresh units of {sorted(found)} um, recorded against "
              f"{', '.join(sorted(record['sha256']))}")
        assert found == {(side, side)}
        assert sorted(record["sha256"]) == [f"build/{design}/gds/{cell}.gds", f"build/{design}/netlist/{cell}.spice"]
