# Cell netlists from templates

import pathlib

import jinja2

from . import prediction
from .layout.pair import NETS, ROWS

TEMPLATES = pathlib.Path(__file__).resolve().parent.parent / "templates"

CELLS = ("fc_pair", "fc_core", "sc_cmfb", "fc_ota")

BENCHES = ("loop", "cmloop", "supply", "offset", "swing", "startup", "noise", "psrr", "slew", "settle",
           "clocked_gain")

# Clock periods the start-up bench runs, and the last periods it averages the output common mode over
STARTUP_PERIODS = 400
STARTUP_AVERAGED_PERIODS = 20

# Clock periods of each half of the clocked gain bench, which flips the sign of its drive between the halves and
# averages the last two periods of each, the source in each feedback wire, in V, and the time the flip takes
GAIN_PERIODS = 20
GAIN_DRIVE_V = 0.1
GAIN_FLIP_S = 1e-9

# Edge and gap of the non-overlapping clocks, in s
CLOCK_EDGE_S = 0.5e-9
CLOCK_GAP_S = 2e-9

# Differential step of the slew bench, its delay and how long it is held, in V and s
SLEW_STEP_V = 2.0
SLEW_DELAY_S = 20e-9
SLEW_WIDTH_S = 100e-9

# Integrator of the settle bench: sampling and integrating capacitors against the load, and the output step
SAMPLE_SHARE = 0.5
INTEGRATE_SHARE = 1.0
SETTLE_STEP_V = 1.0

# Differential output levels the swing bench holds, in V
SWING_LEVELS_V = tuple(round(-4.0 + 0.1 * step, 1) for step in range(81))

# Devices of the core and the CMFB that the templates size
DEVICE_ROLES = ("tail", "source", "pcascode", "ncascode", "sink", "sink_cmc", "bias_n", "bias_ncascode", "bias_p",
                "bias_pcascode", "diode_n", "diode_p", "switch_n", "switch_p")


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def pair_units(pair):
    # Name each drawn unit by its device and place, in the order the rows hold them
    units = []
    for row_index, pattern in enumerate(ROWS):
        for column, letter in enumerate(pattern):
            gate, drain = NETS[letter]
            fingers = pair["fingers_by_device"][letter]
            units.append({"name": f"M{letter}{row_index}{column}", "gate": gate, "drain": drain, "fingers": fingers,
                          "width_um": f"{pair['finger_width_um'] * fingers:g}"})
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
                  units=pair_units(pair),
                  length_um=f"{pair['length_um']:g}",
                  finger_width_um=f"{pair['finger_width_um']:g}")


def write_all(sizing, folder):
    # Every cell of the design, the pair first
    sizes = {role: device_text(sizing["devices"][role]) for role in DEVICE_ROLES}
    sides = sizing["capacitor_sides_um"]
    sizes |= {name: capacitor_text(side) for name, side in sides.items()}
    paths = [write_pair(sizing, folder)]
    paths.append(render("fc_core.spice.j2", folder, cell_name(sizing, "fc_core"), size=sizes,
                        pair_cell=cell_name(sizing, "fc_pair")))
    paths.append(render("sc_cmfb.spice.j2", folder, cell_name(sizing, "sc_cmfb"), size=sizes,
                        units=sizing["capacitor_units"]))
    paths.append(render("fc_ota.spice.j2", folder, cell_name(sizing, "fc_ota"),
                        core_cell=cell_name(sizing, "fc_core"), cmfb_cell=cell_name(sizing, "sc_cmfb")))
    return paths


def clock_values(clock_hz):
    # Phase 1 then phase 2 in each period, each high for half a period less two edges and the gap
    period = 1 / clock_hz
    width = period / 2 - 2 * CLOCK_EDGE_S - CLOCK_GAP_S
    return {"period": f"{period:.6g}", "edge": f"{CLOCK_EDGE_S:g}", "phase_width": f"{width:.6g}",
            "phase_rest": f"{period - width - 2 * CLOCK_EDGE_S:.6g}", "phase2_delay": f"{period / 2:.6g}"}


class BenchError(ValueError):
    pass


def write_benches(sizing, folder):
    # Every bench deck of the design, with the design's own references and refresh load
    conditions = sizing["conditions"]

    # Refuse a design whose inputs sit apart from vcm, since the loop benches tie outputs to inputs by wire
    if abs(conditions["input_common_mode_v"] - conditions["output_common_mode_v"]) > 1e-9:
        raise BenchError(f"{sizing['design']}: the benches close the loop with wires, so they need the input "
                         f"common mode ({conditions['input_common_mode_v']:g} V) equal to vcm "
                         f"({conditions['output_common_mode_v']:g} V)")
    values = {
        "top": cell_name(sizing, "fc_ota"),
        "core": cell_name(sizing, "fc_core"),
        "cmfb": cell_name(sizing, "sc_cmfb"),
        "vcm": f"{conditions['output_common_mode_v']:g}",
        "vin": f"{conditions['input_common_mode_v']:g}",
        "ibias": f"{conditions['bias_current_a']:g}",
        "clock_hz": f"{conditions['clock_hz']:g}",
        "refresh_ohm": f"{prediction.refresh_resistance(sizing):.6g}",
        "levels": " ".join(f"{level:g}" for level in SWING_LEVELS_V),
        "vrep_estimate": f"{sizing['nodes_v']['replica']:.4g}",
        "supply_ma": f"{prediction.supply_current(sizing) * 1e3:.6g}",
    }

    period = 1 / conditions["clock_hz"]
    width = period / 2 - 2 * CLOCK_EDGE_S - CLOCK_GAP_S
    values |= clock_values(conditions["clock_hz"])
    values |= {
        "step": f"{period / 50:.6g}", "stop": f"{STARTUP_PERIODS * period:.6g}",
        "settle_from": f"{(STARTUP_PERIODS - STARTUP_AVERAGED_PERIODS) * period:.6g}",
        "step_v": f"{SLEW_STEP_V:g}", "step_delay": f"{SLEW_DELAY_S:g}", "step_width": f"{SLEW_WIDTH_S:g}",
        "step_period": f"{4 * SLEW_WIDTH_S:g}", "falling_at": f"{SLEW_DELAY_S + SLEW_WIDTH_S:g}",
        "slew_step": "50p", "slew_stop": f"{SLEW_DELAY_S + 2 * SLEW_WIDTH_S:g}",
        "sample_f": f"{SAMPLE_SHARE * conditions['load_f']:g}",
        "integrate_f": f"{INTEGRATE_SHARE * conditions['load_f']:g}",
        "signal_half_v": f"{SETTLE_STEP_V * INTEGRATE_SHARE / SAMPLE_SHARE / 2:g}",
        "switch_threshold_v": "1.2",
        "transfer_start": f"{period / 2:.6g}",
        "transfer_end": f"{period / 2 + CLOCK_EDGE_S + width:.6g}",
        "settle_step": f"{period / 1000:.6g}", "settle_stop": f"{period:.6g}",
        "gain_drive_v": f"{GAIN_DRIVE_V:g}", "gain_step": f"{period / 200:.6g}",
        "gain_half": f"{GAIN_PERIODS * period:.6g}", "gain_flipped": f"{GAIN_PERIODS * period + GAIN_FLIP_S:.6g}",
        "gain_stop": f"{2 * GAIN_PERIODS * period:.6g}",
        "gain_windows": {half: {"earlier": (f"{(end - 4) * period:.6g}", f"{(end - 2) * period:.6g}"),
                                "last": (f"{(end - 2) * period:.6g}", f"{end * period:.6g}")}
                         for half, end in (("first", GAIN_PERIODS), ("second", 2 * GAIN_PERIODS))},
    }
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for bench in BENCHES:
        path = folder / f"{bench}.sp"
        path.write_text(environment().get_template(f"benches/{bench}.sp.j2").render(**values))
        paths.append(path)
    return paths
