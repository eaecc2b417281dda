# Input pair layout, netlist and LEF

import os
import pathlib
import re
import shutil
import subprocess

import gdstk
import pytest

from lerk_sizer import design, lef, netlist
from lerk_sizer.checks import guard_ring
from lerk_sizer.layout import devices, layers, pair

PORTS = ["inp", "inn", "dp", "dn", "tail", "vss"]
ROOT = pathlib.Path(__file__).resolve().parent.parent


# Pairs at the sizes the sizing stage chose for the committed LEFs. When the sizing changes, the
# committed LEFs and these fingers per unit change with it.
PAIRS = {"fc_ota": ("", 19, 248.0), "fc_ota_lp": ("_lp", 9, 112.0)}


def pair_sizing(name):
    suffix, per_unit, current = PAIRS[name]
    return {"design": name, "suffix": suffix,
            "pair": {"length_um": 0.45, "finger_width_um": 5.0, "fingers_per_unit": per_unit, "units": 4,
                     "width_um": 5.0 * per_unit * 4, "drain_current_ua": current,
                     "fingers_by_device": {"A": per_unit, "B": per_unit}}}


@pytest.fixture(scope="module", params=sorted(PAIRS))
def built(request, tmp_path_factory):
    os.chdir(ROOT)
    name = request.param
    print(f"building the pair of {name}")
    folder = tmp_path_factory.mktemp(name)
    sizing = pair_sizing(name)
    gds = pair.write(sizing, folder / "gds")
    spice = netlist.write_pair(sizing, folder / "netlist")
    lef_path = lef.write(gds, "fc_pair", folder / "lef")
    return {"name": name, "sizing": sizing, "gds": gds, "spice": spice, "lef": lef_path}


def test_guard_rings_close(built, kit_available):
    print(f"guard rings of {built['name']}")
    name, findings = guard_ring.check(built["gds"])
    assert findings == []


def test_devices_use_tabled_finger_widths(built):
    print(f"finger widths of {built['name']}")
    library = gdstk.read_gds(str(built["gds"]))
    top = library.top_level()[0]
    counts = {}
    for reference in top.references:
        counts[reference.cell.name] = counts.get(reference.cell.name, 0) + 1
        activ = [polygon.bounding_box() for polygon in reference.cell.polygons
                 if (polygon.layer, polygon.datatype) == layers.ACTIV]
        height = max(box[1][1] - box[0][1] for box in activ)
        assert round(height, 3) in design.FINGER_WIDTHS_UM
    suffix = built["sizing"]["suffix"]
    assert counts == {f"fc_pair{suffix}_unita": 4, f"fc_pair{suffix}_unitb": 4, f"fc_pair{suffix}_dummy": 4}


def test_every_port_is_labelled_on_metal(built):
    print(f"port labels of {built['name']}")
    top = gdstk.read_gds(str(built["gds"])).top_level()[0]
    text_layers = {value[2] for value in layers.PIN_LAYERS.values()}
    labels = sorted(label.text for label in top.labels if (label.layer, label.texttype) in text_layers)
    assert labels == sorted(PORTS)


def test_netlist_port_order_and_width(built):
    print(f"netlist of {built['name']}")
    text = built["spice"].read_text()
    cell = "fc_pair" + built["sizing"]["suffix"]
    assert re.search(rf"^\.subckt {cell} {' '.join(PORTS)}$", text, re.MULTILINE)
    widths = {"inp": 0.0, "inn": 0.0}
    for gate, width in re.findall(r"^X\S+ \S+ (inp|inn) tail tail sg13_hv_pmos w=([0-9.]+)u", text, re.MULTILINE):
        widths[gate] += float(width)
    assert widths["inp"] == widths["inn"] == built["sizing"]["pair"]["width_um"]


def test_lef_matches_the_drawing(built):
    print(f"LEF of {built['name']}")
    text = built["lef"].read_text()
    top = gdstk.read_gds(str(built["gds"])).top_level()[0]
    (x0, y0), (x1, y1) = top.bounding_box()
    assert f"SIZE {x1:.3f} BY {y1:.3f} ;" in text
    assert re.findall(r"^  PIN (\S+)$", text, re.MULTILINE) == PORTS
    assert "  OBS" in text


def test_committed_lef_is_current(built):
    print(f"committed LEF of {built['name']}")
    committed = ROOT / "lef" / built["lef"].name
    assert committed.read_text() == built["lef"].read_text()


def test_lef_of_a_garbled_gds_fails(tmp_path):
    print("LEF from a garbled GDS")
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"garbled")
    with pytest.raises(lef.LefError, match="not a readable GDS"):
        lef.abstract(path, "fc_pair")


def test_lef_without_a_boundary_fails(tmp_path):
    print("LEF from a cell with no boundary")
    cell = gdstk.Cell("fc_pair")
    cell.add(gdstk.rectangle((0, 0), (1, 1), layer=8, datatype=0))
    library = gdstk.Library()
    library.add(cell)
    path = tmp_path / "plain.gds"
    library.write_gds(str(path))
    with pytest.raises(lef.LefError, match="expected one boundary shape"):
        lef.abstract(path, "fc_pair")


def test_fault_patches_apply_and_say_so(tmp_path):
    print("planted fault patches")
    patches = sorted((ROOT / "tests" / "faults").glob("*.patch"))
    assert patches
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "lerk_sizer", copy / "lerk_sizer")
    for patch in patches:
        print(f"  {patch.name}")
        assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")
        result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=copy,
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr


def test_pcell_run_has_its_own_temporary_folder(tmp_path, kit_available):
    # The kit's PCell library writes fixed-name files to the temporary folder, so a shared
    # one lets two runs that start together break each other
    print("temporary folder of a PCell run")
    devices.make([devices.pmos_hv("unit", 5.0, 0.45, 2)], tmp_path / "run")
    log = (tmp_path / "run" / "klayout.txt").read_text()
    assert f"temporary folder {(tmp_path / 'run' / 'tmp').resolve()}" in log
