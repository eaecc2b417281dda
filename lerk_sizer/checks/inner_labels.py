# Inner-net labels of the top cell

import pathlib
import re

import gdstk

from ..layout import layers
from ..layout.geometry import labels_on

BENCH_TEMPLATES = pathlib.Path(__file__).resolve().parent.parent.parent / "templates" / "benches"

# A bench reaches an inner net of the block as v(xdut.NAME), or deeper as xdut.x1.NAME
REACHED = re.compile(r"\bxdut\.([A-Za-z0-9_.]+)")


class LabelError(RuntimeError):
    pass


def reached_nets(folder=BENCH_TEMPLATES):
    # Every inner net any bench template reaches, with the templates that reach it
    templates = sorted(pathlib.Path(folder).glob("*.j2"))
    if not templates:
        raise LabelError(f"{folder}: no bench templates")
    found = {}
    for path in templates:
        for name in REACHED.findall(path.read_text()):
            found.setdefault(name.rstrip("."), set()).add(path.name)
    return found


def metal_labels(gds_path, cell_name):
    # Names of the top cell's labels that sit on a shape of their own metal
    gds_path = pathlib.Path(gds_path)
    if not gds_path.is_file():
        raise LabelError(f"{gds_path}: no such GDS file")
    try:
        library = gdstk.read_gds(str(gds_path))
    except Exception as error:
        raise LabelError(f"{gds_path}: not a readable GDS ({error})") from None
    cells = [cell for cell in library.cells if cell.name == cell_name]
    if not cells:
        raise LabelError(f"{gds_path} holds no cell {cell_name}")
    cell = cells[0]

    found = set()
    for drawing, _, text_layer in layers.PIN_LAYERS.values():
        found |= {text for text, under in labels_on(cell, text_layer, drawing) if under}
    return found


def missing(gds_path, cell_name, folder=BENCH_TEMPLATES):
    # Inner nets a bench reaches that the top cell does not label on metal, each with its templates
    labelled = metal_labels(gds_path, cell_name)
    return {name: sorted(templates) for name, templates in sorted(reached_nets(folder).items())
            if name not in labelled}


def main(gds_path, cell_name):
    try:
        absent = missing(gds_path, cell_name)
    except LabelError as error:
        print(f"inner labels: FAIL {error}")
        return 1
    for name, templates in absent.items():
        print(f"inner labels: FAIL {cell_name} has no label {name} on metal, which {', '.join(templates)} "
              f"reach as xdut.{name}")
    if absent:
        return 1
    print(f"inner labels: PASS {cell_name} labels on metal every inner net the benches reach "
          f"({', '.join(sorted(reached_nets()))})")
    return 0
