# Cell netlists from templates

import pathlib

import jinja2

from .layout.pair import NETS, ROWS

TEMPLATES = pathlib.Path(__file__).resolve().parent.parent / "templates"


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def pair_units():
    # Name each drawn unit by its device and place, in the order the rows hold them
    units = []
    for row_index, pattern in enumerate(ROWS):
        for column, letter in enumerate(pattern):
            gate, drain = NETS[letter]
            units.append({"name": f"M{letter}{row_index}{column}", "gate": gate, "drain": drain})
    return sorted(units, key=lambda unit: unit["name"])


def write_pair(sizing, folder):
    pair = sizing["pair"]
    cell = "fc_pair" + sizing["suffix"]
    text = environment().get_template("fc_pair.spice.j2").render(
        cell=cell,
        units=pair_units(),
        unit_width_um=f"{pair['finger_width_um'] * pair['fingers_per_unit']:g}",
        length_um=f"{pair['length_um']:g}",
        finger_width_um=f"{pair['finger_width_um']:g}",
        fingers_per_unit=pair["fingers_per_unit"],
    )
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.spice"
    path.write_text(text)
    return path
