# Core layout and LEF

import copy
import json
import pathlib
import re

import gdstk
import pytest

from lerk_sizer import lef, netlist
from lerk_sizer.layout import core, layers, pair

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "tests" / "fixtures"
DESIGNS = ("fc_ota", "fc_ota_lp")


def load_sizing(name):
    return json.loads((FIXTURES / f"{name}_sizing.json").read_text())


@pytest.fixture(scope="module", params=DESIGNS)
def built(request, tmp_path_factory):
    name = request.param
    print(f"building the core of {name}")
    folder = tmp_path_factory.mktemp(name)
    sizing = load_sizing(name)
    pair_gds = pair.write(sizing, folder / "gds")
    gds = core.write(sizing, folder / "gds", pair_gds)
    lef_path = lef.write(gds, "fc_core", folder / "lef")
    spice = netlist.write_all(sizing, folder / "netlist")[1]
    library = gdstk.read_gds(str(gds))
    top = library.top_level()[0]
    return {"name": name, "sizing": sizing, "gds": gds, "pair_gds": pair_gds, "lef": lef_path, "spice": spice,
            "top": top, "cell": "fc_core" + sizing["suffix"]}


def template_devices(spice):
    # Instance, nets and fingers of every MOS line of the rendered core
    found = {}
    for line in spice.read_text().splitlines():
        match = re.match(r"^(x\S+) (\S+) (\S+) (\S+) (\S+) sg13_hv_(nmos|pmos) .*\bng=(\d+)", line)
        if match:
            instance, drain, gate, source, _, kind, fingers = match.groups()
            found[instance] = {"kind": kind, "drain": drain, "gate": gate, "source": source, "fingers": int(fingers)}
    return found


def device_rows(top):
    # Unit references grouped into rows by their height, each left to right
    rows = {}
    for reference in top.references:
        if reference.cell.name.startswith("fc_core") and not reference.cell.name.endswith("_hold"):
            rows.setdefault(round(reference.origin[1], 3), []).append(reference)
    return [sorted(row, key=lambda reference: reference.origin[0]) for row in rows.values()]


def test_table_matches_the_template(built):
    print(f"device table of {built['name']} against its rendered template")
    drawn = {instance: {"kind": kind, "drain": drain, "gate": gate, "source": source}
             for instance, _, kind, drain, gate, source in core.DEVICES}
    rendered = template_devices(built["spice"])
    assert sorted(drawn) == sorted(rendered)
    for instance, device in drawn.items():
        assert device == {key: rendered[instance][key] for key in device}, instance


def test_every_device_drawn_once_with_its_fingers(built):
    print(f"placed unit fingers of every device of {built['name']}")
    sizing = built["sizing"]
    rendered = template_devices(built["spice"])
    fingers = {}
    for reference in built["top"].references:
        name = reference.cell.name
        count = len([polygon for polygon in reference.cell.polygons
                     if (polygon.layer, polygon.datatype) == layers.GATPOLY])
        fingers[name] = fingers.get(name, 0) + count
    for instance, role, *_ in core.DEVICES:
        cell = f"{built['cell']}_{instance[1:]}"
        assert fingers.get(cell) == sizing["devices"][role]["fingers"] == rendered[instance]["fingers"], instance


def test_every_row_ends_in_dummies(built):
    print(f"dummies at both ends of every row and sub-row of {built['name']}")
    rows = device_rows(built["top"])
    assert len(rows) > len([name for name, members in core.ROWS if members])
    for row in rows:
        assert len(row) >= 3
        assert row[0].cell.name.endswith("_dummy") and row[-1].cell.name.endswith("_dummy")
        assert not any(reference.cell.name.endswith("_dummy") for reference in row[1:-1])


def test_rows_are_symmetric(built):
    print(f"matched pairs of every row of {built['name']} mirrored about its centre")
    for row in core.plan(built["sizing"]):
        if not row["devices"]:
            continue
        letters = [letter for letter, _ in dict(core.ROWS)[row["name"]]]
        partner = dict(zip(letters, reversed(letters)))
        order = row["order"]
        for letter, opposite in zip(order, reversed(order)):
            assert opposite in (letter, partner[letter]), row["name"]
        assert all(row["units"][letter] * row["unit_fingers"] == device["fingers"]
                   for letter, device in row["devices"].items())


def unit_centre(reference):
    (x0, y0), (x1, y1) = reference.cell.bounding_box()
    return reference.origin[0] + (x0 + x1) / 2, reference.origin[1] + (y0 + y1) / 2


def test_matched_pairs_share_a_centroid(built):
    print(f"centroids of the matched pairs of {built['name']} over their folded sub-rows")
    references = [reference for reference in built["top"].references if reference.cell.name.startswith("fc_core")]
    for row in core.plan(built["sizing"]):
        if not row["devices"]:
            continue
        dummies = [unit_centre(reference) for reference in references
                   if reference.cell.name == f"{built['cell']}_{row['name']}_dummy"]
        axis = sum(x for x, _ in dummies) / len(dummies)
        middle = sum(y for _, y in dummies) / len(dummies)
        centroids = {}
        for letter, device in row["devices"].items():
            centres = [unit_centre(reference) for reference in references
                       if reference.cell.name == f"{built['cell']}_{device['instance'][1:]}"]
            centroids[letter] = (sum(x for x, _ in centres) / len(centres), sum(y for _, y in centres) / len(centres))
        letters = [letter for letter, _ in dict(core.ROWS)[row["name"]]]
        for letter, partner in zip(letters, reversed(letters)):
            assert centroids[letter][0] + centroids[partner][0] == pytest.approx(2 * axis, abs=0.01), row["name"]
            assert centroids[letter][1] == pytest.approx(middle, abs=0.01), (row["name"], letter)


def test_fold_count_is_odd_and_keeps_rows_short():
    print("sub-rows for rows at and just past one, two and three fold lengths")
    length = core.FOLD_LENGTH
    assert core.fold_count(length) == 1
    assert core.fold_count(length + 0.01) == 3
    assert core.fold_count(2 * length) == 3
    assert core.fold_count(3 * length) == 3
    assert core.fold_count(3 * length + 0.01) == 5


def test_fold_mirrors_its_pieces():
    print("pieces of folded mirrored orders")
    order = core.unit_order(["P", "T", "N"], {"P": 5, "T": 10, "N": 5})
    for count in (1, 3, 5, 7):
        pieces = core.fold(order, count)
        assert sum(pieces, []) == order
        sizes = [len(piece) for piece in pieces]
        assert len(sizes) == count
        assert sizes == sizes[::-1]
        assert max(sizes) - min(sizes) <= 1


def test_fold_of_an_even_count_fails():
    print("fold into 2 and into more sub-rows than units")
    order = core.unit_order(["P", "N"], {"P": 4, "N": 4})
    with pytest.raises(core.LayoutError, match="can't fold"):
        core.fold(order, 2)
    with pytest.raises(core.LayoutError, match="can't fold"):
        core.fold(order, 9)


def test_core_places_the_drawn_pair(built):
    print(f"pair of {built['name']} placed as pair.py draws it")
    name = "fc_pair" + built["sizing"]["suffix"]
    placed = [reference.cell for reference in built["top"].references if reference.cell.name == name]
    drawn = gdstk.read_gds(str(built["pair_gds"])).top_level()[0]
    assert len(placed) == 1
    assert len(placed[0].polygons) == len(drawn.polygons)
    assert [value for corner in placed[0].bounding_box() for value in corner] == pytest.approx(
        [value for corner in drawn.bounding_box() for value in corner])


def test_every_port_has_a_pin_on_metal(built):
    print(f"pins of {built['name']} on metal at the cell's edge")
    top = built["top"]
    (x0, y0), (x1, y1) = top.bounding_box()
    found = {}
    for metal, (drawing, pin_layer, text_layer) in layers.PIN_LAYERS.items():
        pins = [polygon.bounding_box() for polygon in top.polygons if (polygon.layer, polygon.datatype) == pin_layer]
        for label in top.labels:
            if (label.layer, label.texttype) != text_layer:
                continue
            x, y = label.origin
            under = [box for box in pins if box[0][0] <= x <= box[1][0] and box[0][1] <= y <= box[1][1]]
            assert under, label.text
            box = under[0]
            assert min(box[0][0] - x0, box[0][1] - y0, x1 - box[1][0], y1 - box[1][1]) < 1e-6, label.text
            found[label.text] = metal
    assert sorted(found) == sorted(core.PORTS)


def test_cmc_and_vrep_are_labelled(built):
    print(f"labels of cmc and vrep in {built['name']}")
    text_layers = {value[2] for value in layers.PIN_LAYERS.values()}
    labels = {label.text for label in built["top"].labels if (label.layer, label.texttype) in text_layers}
    assert {"cmc", "vrep"} <= labels


def test_committed_lef_is_current(built):
    print(f"committed LEF of {built['cell']}")
    text = built["lef"].read_text()
    assert re.findall(r"^  PIN (\S+)$", text, re.MULTILINE) == list(core.PORTS)
    assert (ROOT / "lef" / built["lef"].name).read_text() == text


def test_missing_device_fails():
    print("core of a sizing with no size for sink_cmc")
    sizing = load_sizing("fc_ota")
    del sizing["devices"]["sink_cmc"]
    with pytest.raises(core.LayoutError, match="no size for sink_cmc"):
        core.plan(sizing)


def test_unsplittable_fingers_fail():
    print("core of a sizing whose sink has 7.5 fingers")
    sizing = copy.deepcopy(load_sizing("fc_ota"))
    sizing["devices"]["sink"]["fingers"] = 7.5
    with pytest.raises(core.LayoutError, match="can't be split into units"):
        core.plan(sizing)
