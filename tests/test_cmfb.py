# CMFB and top cell layouts

import gdstk
import pytest

from lerk_sizer import lef
from lerk_sizer.layout import cmfb, layers, top
from lerk_sizer.layout.geometry import Drawing, labelled_pins
from test_core import DESIGNS, ROOT, load_sizing


@pytest.fixture(scope="module", params=DESIGNS)
def built(request, tmp_path_factory):
    name = request.param
    print(f"drawing the CMFB of {name}")
    folder = tmp_path_factory.mktemp(name)
    sizing = load_sizing(name)
    gds = cmfb.write(sizing, folder)
    cell = gdstk.read_gds(str(gds)).top_level()[0]
    return {"name": name, "sizing": sizing, "gds": gds, "top": cell, "folder": folder}


def references(cell, ending):
    return [reference for reference in cell.references if reference.cell.name.endswith(ending)]


def centre_x(reference):
    (x0, _), (x1, _) = reference.bounding_box()
    return (x0 + x1) / 2


def test_every_port_has_a_metal_pin(built):
    print(f"ports of {built['name']}'s CMFB against its netlist's")
    pins = {name: under for name, _, under in labelled_pins(built["top"])}
    assert sorted(pins) == sorted(cmfb.PORTS)
    assert all(len(under) == 1 for under in pins.values())


@pytest.mark.parametrize("capacitor", ["refresh", "sense"])
def test_capacitor_units_at_the_sized_side(built, capacitor):
    print(f"{capacitor} units of {built['name']}: two a side and a ring of dummies, at the sized side")
    sizing = built["sizing"]
    placed = references(built["top"], f"_{capacitor}")
    if capacitor == "refresh":
        assert len(placed) == (len(cmfb.QUAD) + 2) * (len(cmfb.QUAD[0]) + 2)
    else:
        pattern = dict((name, found) for name, found, _ in cmfb.ARRAYS)[capacitor]
        assert len(placed) == 3 * len(pattern)
    side = sizing["capacitor_sides_um"][capacitor]
    mim = [polygon.bounding_box() for polygon in placed[0].cell.polygons
           if (polygon.layer, polygon.datatype) == layers.MIM]
    assert len(mim) == 1
    (x0, y0), (x1, y1) = mim[0]
    assert x1 - x0 == pytest.approx(side) and y1 - y0 == pytest.approx(side)


@pytest.mark.parametrize("capacitor, pattern, nets", cmfb.ARRAYS, ids=[name for name, _, _ in cmfb.ARRAYS])
def test_arrays_are_common_centroid_in_dummies(capacitor, pattern, nets):
    print(f"the {capacitor} row {pattern}: both sides centred on the axis, dummies at both ends")
    middle = (len(pattern) - 1) / 2
    for letter in "AB":
        places = [index for index, found in enumerate(pattern) if found == letter]
        assert sum(places) / len(places) == middle
    assert pattern[0] == pattern[-1] == "D"
    assert nets["A"][1].endswith("p") and nets["B"][1].endswith("n")


def test_refresh_quad_is_common_centroid_and_mirrored():
    print(f"the refresh quad {' over '.join(cmfb.QUAD)}: both sides centred, side p the mirror of side n")
    rows, columns = len(cmfb.QUAD), len(cmfb.QUAD[0])
    for letter in "AB":
        places = [(row, column) for row, found in enumerate(cmfb.QUAD) for column, each in enumerate(found)
                  if each == letter]
        assert sum(row for row, _ in places) / len(places) == (rows - 1) / 2
        assert sum(column for _, column in places) / len(places) == (columns - 1) / 2
    assert all(row == row.translate(str.maketrans("AB", "BA"))[::-1] for row in cmfb.QUAD)
    assert cmfb.QUAD_NETS["A"][1].endswith("p") and cmfb.QUAD_NETS["B"][1].endswith("n")


def test_refresh_units_in_a_closed_ring_of_dummies(built):
    print(f"the refresh units of {built['name']} sit in the middle of a four by four grid, dummies all round")
    placed = references(built["top"], "_refresh")
    xs = sorted({round(reference.origin[0], 3) for reference in placed})
    ys = sorted({round(reference.origin[1], 3) for reference in placed})
    assert len(xs) == len(ys) == 4
    assert len({(x, y) for x in xs for y in ys} - {(round(reference.origin[0], 3), round(reference.origin[1], 3))
                                                   for reference in placed}) == 0


def test_switches_are_mirrored_about_the_axis(built):
    print(f"switches and dummies of {built['name']}'s CMFB mirrored about the spine")
    for ending in ("_switch_n", "_switch_p", "_dummy_n", "_dummy_p"):
        centres = sorted(round(centre_x(reference), 3) for reference in references(built["top"], ending))
        assert centres, ending
        middle = (centres[0] + centres[-1]) / 2
        assert centres == sorted(round(2 * middle - value, 3) for value in centres), ending


def test_each_switch_row_ends_in_dummies(built):
    print(f"a dummy at each end of each side of {built['name']}'s switch rows")
    for kind in ("n", "p"):
        switches = [centre_x(reference) for reference in references(built["top"], f"_switch_{kind}")]
        dummies = [centre_x(reference) for reference in references(built["top"], f"_dummy_{kind}")]
        assert len(dummies) == 4
        assert min(dummies) < min(switches) and max(dummies) > max(switches)


def test_committed_lef_is_current(built):
    print(f"the committed LEF of {built['name']}'s CMFB against the one written from this drawing")
    path = lef.write(built["gds"], "sc_cmfb", built["folder"] / "lef")
    assert path.read_text() == (ROOT / "lef" / path.name).read_text()


def test_switches_with_fingers_fail():
    print("a CMFB switch of two fingers is refused, since the rows draw one finger each")
    sizing = load_sizing("fc_ota")
    sizing["devices"]["switch_n"]["fingers"] = 2
    with pytest.raises(cmfb.LayoutError, match="one finger"):
        cmfb.build(sizing, "/nonexistent")


def test_unit_count_unlike_the_array_fails():
    print("a sizing of three units a side is refused, since each row draws two")
    sizing = load_sizing("fc_ota")
    sizing["capacitor_units"]["sense"] = 3
    with pytest.raises(cmfb.LayoutError, match="draws 2 units"):
        cmfb.build(sizing, "/nonexistent")


# Top cell, from stand-in cells that have only the ports of the core and the CMFB where the drawn ones have them

CORE_PINS = {"vrep": 18.0, "cmc": 19.2, "ibias": 20.4, "outn": 21.6, "outp": 22.8, "inn": 24.0, "inp": 25.2,
             "vss": 26.4, "vdd": 30.0}
CMFB_PINS = {"outp": 32.68, "vss": 34.68, "phi1": 35.68, "phi2": 36.68, "vcm": 37.68, "cmc": 39.68, "vrep": 41.68,
             "phi2b": 42.68, "phi1b": 43.68, "vdd": 44.68, "outn": 46.68}


def stand_in(name, pins, width):
    cell = gdstk.Cell(name)
    draw = Drawing(cell)
    draw.rect(layers.BOUNDARY, 0, 0, width, 50)
    for net, x in pins.items():
        size = 3.0 if net in ("vdd", "vss") and name == "core" else 0.5
        draw.rect(layers.METAL3, x, 0, x + size, 10)
        draw.pin(net, "Metal3", x, 0, x + size, 0.8)
    return cell


def stand_in_top(tmp_path, drop=None):
    core_cell = stand_in("core", CORE_PINS, 60)
    cmfb_cell = stand_in("cmfb", CMFB_PINS, 80)
    cell, lengths = top.build(core_cell, cmfb_cell, "fc_ota")
    if drop:
        cell.remove(*[label for label in cell.labels if label.text == drop])
    library = gdstk.Library("fc_ota", unit=1e-6, precision=1e-9)
    library.add(cell, core_cell, cmfb_cell)
    path = tmp_path / "fc_ota.gds"
    library.write_gds(str(path))
    return path, cell, lengths


def test_top_cell_ports_and_equal_outputs(tmp_path):
    print("the top cell labels its twelve ports on metal, and both outputs' routes are equally long")
    _, cell, lengths = stand_in_top(tmp_path)
    pins = {name for name, _, under in labelled_pins(cell) if under}
    assert pins == set(top.PORTS)
    assert lengths["outp"] == pytest.approx(lengths["outn"], abs=0.01)
    assert lengths["outp"] > 60


def test_top_cell_labels_cmc_and_vrep(tmp_path):
    print("the top cell names cmc and vrep on metal, with no pin shape")
    _, cell, _ = stand_in_top(tmp_path)
    found = {name: under for name, _, under in labelled_pins(cell)}
    assert found["cmc"] == [] and found["vrep"] == []


def test_top_cell_with_outputs_side_by_side_fails():
    print("output pins of the CMFB as close as the core's give no room to drop one line, which fails")
    pins = dict(CMFB_PINS, outn=CMFB_PINS["outp"] - 1.2)
    with pytest.raises(top.LayoutError, match="too close"):
        top.build(stand_in("core", CORE_PINS, 60), stand_in("cmfb", pins, 80), "fc_ota")


def test_top_cell_without_a_shared_port_fails():
    print("a CMFB without its cmc port can't be joined to the core")
    pins = {net: x for net, x in CMFB_PINS.items() if net != "cmc"}
    with pytest.raises(top.LayoutError, match="no port cmc"):
        top.build(stand_in("core", CORE_PINS, 60), stand_in("cmfb", pins, 80), "fc_ota")
