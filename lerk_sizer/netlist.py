# Cell netlists from templates

import pathlib

import jinja2

from .layout.pair import NETS, ROWS

TEMPLATES = pathlib.Path(__file__).resolve().parent.parent / "templates"

CELLS = ("fc_pair", "fc_core", "sc_cmfb", "fc_ota")

BENCHES = ("loop", "supply", "offset")

# Devices of the core and the CMFB that the templates size
DEVICE_ROLES = ("tail", "source", "pcascode", "ncascode", "sink", "sink_cmc", "bias_n", "bias_ncascode", "bias_p",
                "bias_pcascode", "diode_n", "diode_p", "switch_n", "switch_p")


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


def cell_name(sizing, base):
    return base + sizing["suffix"]


def device_text(size):
    return f"w={size['w_um']:g}u l={size['l_um']:g}u ng={size['fingers']}"


def capacitor_text(side):
    return f"w={side:g}u l={side:g}u"


def render(template, folder, cell, **values):
    text = environment().get_template(template).render(cell=cell, **values)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.spice"
    path.write_text(text)
    return path


def write_pair(sizing, folder):
    pair = sizing["pair"]
    return render("fc_pair.spice.j2", folder, cell_name(sizing, "fc_pair"),
                  units=pair_units(),
                  unit_width_um=f"{pair['finger_width_um'] * pair['fingers_per_unit']:g}",
                  length_um=f"{pair['length_um']:g}",
                  finger_width_um=f"{pair['finger_width_um']:g}",
                  fingers_per_unit=pair["fingers_per_unit"])


def write_all(sizing, folder):
    # Every cell of the design, the pair first
    sizes = {role: device_text(sizing["devices"][role]) for role in DEVICE_ROLES}
    sides = sizing["capacitor_sides_um"]
    sizes |= {name: capacitor_text(side) for name, side in sides.items()}
    paths = [write_pair(sizing, folder)]
    paths.append(render("fc_core.spice.j2", folder, cell_name(sizing, "fc_core"), size=sizes,
                        pair_cell=cell_name(sizing, "fc_pair")))
    paths.append(render("sc_cmfb.spice.j2", folder, cell_name(sizing, "sc_cmfb"), size=sizes))
    paths.append(render("fc_ota.spice.j2", folder, cell_name(sizing, "fc_ota"),
                        core_cell=cell_name(sizing, "fc_core"), cmfb_cell=cell_name(sizing, "sc_cmfb")))
    return paths


def write_benches(sizing, folder):
    # Every bench deck of the design, with the design's own references and refresh load
    conditions = sizing["conditions"]
    values = {
        "top": cell_name(sizing, "fc_ota"),
        "vcm": f"{conditions['output_common_mode_v']:g}",
        "vin": f"{conditions['input_common_mode_v']:g}",
        "ibias": f"{conditions['bias_current_a']:g}",
        "clock_hz": f"{conditions['clock_hz']:g}",
        "refresh_ohm": f"{1 / (conditions['clock_hz'] * sizing['capacitors_f']['refresh']):.6g}",
    }
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for bench in BENCHES:
        path = folder / f"{bench}.sp"
        path.write_text(environment().get_template(f"benches/{bench}.sp.j2").render(**values))
        paths.append(path)
    return paths
