# LEF abstracts from drawn cells

import pathlib

import gdstk

from .layout import layers, top
from .layout.geometry import labelled_pins

# Pin order, direction and use of each cell kind
PINS = {
    "fc_pair": [
        ("inp", "INPUT", "SIGNAL"),
        ("inn", "INPUT", "SIGNAL"),
        ("dp", "OUTPUT", "SIGNAL"),
        ("dn", "OUTPUT", "SIGNAL"),
        ("tail", "INOUT", "SIGNAL"),
        ("vss", "INOUT", "GROUND"),
    ],
    "fc_core": [
        ("vdd", "INOUT", "POWER"),
        ("vss", "INOUT", "GROUND"),
        ("inp", "INPUT", "SIGNAL"),
        ("inn", "INPUT", "SIGNAL"),
        ("outp", "OUTPUT", "SIGNAL"),
        ("outn", "OUTPUT", "SIGNAL"),
        ("ibias", "INPUT", "SIGNAL"),
        ("cmc", "INPUT", "SIGNAL"),
        ("vrep", "OUTPUT", "SIGNAL"),
    ],
    "sc_cmfb": [
        ("vdd", "INOUT", "POWER"),
        ("vss", "INOUT", "GROUND"),
        ("outp", "INPUT", "SIGNAL"),
        ("outn", "INPUT", "SIGNAL"),
        ("vcm", "INPUT", "SIGNAL"),
        ("vrep", "INPUT", "SIGNAL"),
        ("cmc", "OUTPUT", "SIGNAL"),
        ("phi1", "INPUT", "SIGNAL"),
        ("phi1b", "INPUT", "SIGNAL"),
        ("phi2", "INPUT", "SIGNAL"),
        ("phi2b", "INPUT", "SIGNAL"),
    ],
    "fc_ota": [
        ("vdd", "INOUT", "POWER"),
        ("vss", "INOUT", "GROUND"),
        ("inp", "INPUT", "SIGNAL"),
        ("inn", "INPUT", "SIGNAL"),
        ("outp", "OUTPUT", "SIGNAL"),
        ("outn", "OUTPUT", "SIGNAL"),
        ("vcm", "INPUT", "SIGNAL"),
        ("ibias", "INPUT", "SIGNAL"),
        ("phi1", "INPUT", "SIGNAL"),
        ("phi1b", "INPUT", "SIGNAL"),
        ("phi2", "INPUT", "SIGNAL"),
        ("phi2b", "INPUT", "SIGNAL"),
    ],
}

# Inner nets of each kind that are labelled on metal for benches to reach, and are no pins
INNER = {"fc_ota": top.INNER}


class LefError(RuntimeError):
    pass


def number(value):
    return f"{value:.3f}"


def box_text(box):
    (x0, y0), (x1, y1) = box
    return f"RECT {number(x0)} {number(y0)} {number(x1)} {number(y1)} ;"


def abstract(gds_path, kind):
    gds_path = pathlib.Path(gds_path)
    if not gds_path.is_file():
        raise LefError(f"{gds_path}: no such GDS file")
    try:
        library = gdstk.read_gds(str(gds_path))
    except Exception as error:
        raise LefError(f"{gds_path}: not a readable GDS ({error})") from None
    tops = library.top_level()
    if len(tops) != 1:
        raise LefError(f"{gds_path}: expected one top cell, found {len(tops)}")
    cell = tops[0]

    boundary = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layers.BOUNDARY]
    if len(boundary) != 1:
        raise LefError(f"{cell.name}: expected one boundary shape on {layers.BOUNDARY}, found {len(boundary)}")
    (x0, y0), (x1, y1) = boundary[0].bounding_box()
    if abs(x0) > 1e-6 or abs(y0) > 1e-6:
        raise LefError(f"{cell.name}: the boundary starts at ({x0}, {y0}), not at the origin")

    # Pins: each label on a pin text layer names the pin shape under it
    pins = {}
    for name, metal, under in labelled_pins(cell):
        if not under and name in INNER.get(kind, ()):
            continue
        if not under:
            raise LefError(f"{cell.name}: label {name} on {metal} has no pin shape under it")
        pins.setdefault(name, []).append((metal, under[0]))

    expected = PINS[kind]
    names = [name for name, _, _ in expected]
    if sorted(pins) != sorted(names):
        raise LefError(f"{cell.name}: drawn pins {sorted(pins)} differ from the ports {names}")

    # Obstruction over all metal of each layer
    obstructions = []
    for metal, layer in (layers.METAL_LAYERS | layers.UPPER_METAL_LAYERS).items():
        boxes = [polygon.bounding_box() for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1])]
        if boxes:
            left = min(box[0][0] for box in boxes)
            bottom = min(box[0][1] for box in boxes)
            right = max(box[1][0] for box in boxes)
            top = max(box[1][1] for box in boxes)
            obstructions.append((metal, ((left, bottom), (right, top))))

    lines = [
        f"# {cell.name} abstract, written by lerk-sizer (lerk_sizer/lef.py) from the drawn GDS",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {cell.name}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {cell.name} 0.000 0.000 ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  SIZE {number(x1)} BY {number(y1)} ;",
        "  SYMMETRY X Y ;",
    ]
    for name, direction, use in expected:
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for metal, box in pins[name]:
            lines += [f"      LAYER {metal} ;", f"        {box_text(box)}"]
        lines += ["    END", f"  END {name}"]
    lines.append("  OBS")
    for metal, box in obstructions:
        lines += [f"    LAYER {metal} ;", f"      {box_text(box)}"]
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    return cell.name, "\n".join(lines)


def write(gds_path, kind, folder):
    name, text = abstract(gds_path, kind)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.lef"
    path.write_text(text)
    return path
