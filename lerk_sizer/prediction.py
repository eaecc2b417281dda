# Small-signal prediction of the folded cascode

import concurrent.futures
import functools
import json
import math
import pathlib
import re

import numpy as np

from . import kit, lookup, spice, tables
from .layout import core
from .tables import TableError

BOLTZMANN = 1.380649e-23
NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"

# Wiring the layout will add, until the drawn routes give their own figure
WIRE_FOLD_F = 20e-15
WIRE_OUTPUT_F = 30e-15

NOISE_FREQUENCY_HZ = 1e6
NODE_STEPS = 4
START_FOLD_V = 0.5
START_SOURCE_V = 0.35
START_PAIR_GATE_V = 0.9
DIODE_START_V = 1.0
DIODE_PASSES = 4


class PredictionError(ValueError):
    pass


# Bias points from the tables

class Corner:
    # Tables of one process and temperature, with the views they have served
    def __init__(self, process, temperature, folder=tables.FOLDER, step_v=0.01):
        self.process = process
        self.temperature = temperature
        self.step_v = step_v
        self.tables = {device: lookup.load(device, process, temperature, folder=folder)
                       for device in (NMOS, PMOS)}
        self.views = {}

    def view(self, device, length_um, vds, vsb, finger_width_um):
        # Round the bias of a view to the corner's step, so that nearby devices share it
        key = (device, round(length_um, 4), self.rounded(vds), self.rounded(vsb), finger_width_um)
        if key not in self.views:
            table = self.tables[device]
            vds_axis, vsb_axis = table.axes["vds"], table.axes["vsb"]
            self.views[key] = table.gm_id_view(length_um, float(np.clip(key[2], vds_axis[0], vds_axis[-1])),
                                               float(np.clip(key[3], vsb_axis[0], vsb_axis[-1])),
                                               finger_width_um)
        return self.views[key]

    def rounded(self, voltage):
        return round(round(voltage / self.step_v) * self.step_v, 6)

    def gate_voltage(self, device, length_um, finger_width_um, current_per_finger, vds=None, vsb=0.0):
        # Invert the drain current over the tabled gate voltages; vds None means a diode, found by a few
        # passes at a fixed drain voltage, since one pass along the diagonal reads many table pieces
        if vds is None:
            gate = DIODE_START_V
            for _ in range(DIODE_PASSES):
                gate = self.gate_voltage(device, length_um, finger_width_um, current_per_finger, gate, vsb)
            return gate
        table = self.tables[device]
        gates = table.axes["vgs"]
        drain = float(np.clip(vds, table.axes["vds"][0], table.axes["vds"][-1]))
        currents = np.abs(table.at("ids", length_um, gates, drain, vsb, finger_width_um))
        rising = np.flatnonzero((np.diff(currents) > 0) & (currents[:-1] > 0))
        start, stop = rising[0], rising[-1] + 2
        gates, currents = gates[start:stop], currents[start:stop]
        if not currents[0] < current_per_finger < currents[-1]:
            raise PredictionError(f"{device} L {length_um:g} um: {current_per_finger * 1e6:.3g} uA a finger lies "
                                  f"outside the tabled {currents[0] * 1e6:.3g} to {currents[-1] * 1e6:.3g} uA")
        return float(np.interp(np.log(current_per_finger), np.log(currents), gates))


def kit_model_text(name, contents):
    path = kit.root() / "libs.tech" / "ngspice" / "models" / name
    try:
        return path, path.read_text()
    except FileNotFoundError:
        raise PredictionError(f"{path}: the kit's {contents} are missing") from None


@functools.lru_cache(maxsize=None)
def kit_diffusion():
    # Diffusion lengths of the kit's device subcircuits, end z1 and shared z2, and its least finger width, in um
    path, text = kit_model_text("sg13g2_moshv_mod.lib", "device subcircuits")
    found = {}
    for device in (NMOS, PMOS):
        match = re.search(rf"^\.subckt\s+{device}\s[^\n]*\n((?:\+[^\n]*\n)+)", text, re.MULTILINE)
        if not match:
            raise PredictionError(f"{path}: no subcircuit {device}")
        defaults = dict(re.findall(r"(\w+)=(\S+)", match.group(1)))
        try:
            found[device] = {name: float(defaults[name]) * 1e6 for name in ("z1", "z2", "wmin")}
        except (KeyError, ValueError):
            raise PredictionError(f"{path}: {device} lacks a number for z1, z2 or wmin") from None
    return found


def diffusions(size):
    # Drain and source area in m2 and perimeter in m of one instance, as the kit's subcircuit computes them for a
    # schematic instance of ng fingers
    instances = size.get("instances", 1)
    if size["fingers"] % instances:
        raise PredictionError(f"{size['fingers']} fingers don't split into {instances} equal instances")
    fingers = size["fingers"] // instances
    lengths = kit_diffusion()[size["device"]]
    z1, z2 = lengths["z1"], lengths["z2"]
    finger = max(size["finger_width_um"], lengths["wmin"])
    if fingers % 2:
        area = finger * (z1 + (fingers - 1) / 2 * z2)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + z1 + (fingers - 1) / 2 * z2)
        drain = source = (area, perimeter)
    else:
        inner = max(fingers - 2, 0) / 2
        drain = (finger * z2 / 2 * fingers, (finger + z2) * fingers)
        source = (finger * (2 * z1 + inner * z2), 2 * (finger * (2 + inner) + 2 * z1 + inner * z2))
    return {side: (area * 1e-12, perimeter * 1e-6) for side, (area, perimeter) in (("drain", drain),
                                                                                ("source", source))}


def junctions(corner, size, vds, vsb):
    # Drain and source junction capacitance of all the device's instances at their reverse bias
    table = corner.tables[size["device"]]
    instances = size.get("instances", 1)
    width = size["finger_width_um"] * size["fingers"] / instances * 1e-6
    shapes = diffusions(size)
    return {"cjd": instances * table.junction("drain", vds + vsb, *shapes["drain"], width),
            "cjs": instances * table.junction("source", vsb, *shapes["source"], width)}


def small_signal(corner, size, current, vds, vsb):
    # Figures of one device at its current, from the gm/ID view at its bias
    width = size["finger_width_um"] * size["fingers"]
    view = corner.view(size["device"], size["l_um"], vds, vsb, size["finger_width_um"])
    density = current / width
    span = view["current_density"]
    if not span[0] <= density <= span[-1]:
        raise PredictionError(f"{size['device']} L {size['l_um']:g} um at {density * 1e6:.3g} uA/um lies outside "
                              f"its view, {span[0] * 1e6:.3g} to {span[-1] * 1e6:.3g} uA/um")

    def column(name):
        return float(np.interp(density, span, view[name]))

    gm = column("gm_id") * current
    kT = BOLTZMANN * (corner.temperature + 273.15)

    # Add the fringe and gate-bulk overlap once for each instance
    instances = size.get("instances", 1)
    source_fringe = instances * column("source_fringe")
    drain_fringe = instances * column("drain_fringe")
    gate_bulk = instances * column("gate_bulk_overlap")
    return {
        "current": current, "vgs": column("vgs"), "vds": vds, "vsb": vsb, "vdss": column("vdss"),
        "gm": gm, "gds": gm / column("gm_gds"), "gmb": gm * column("gmb_gm"),
        "cgg": column("cgg_per_width") * width + source_fringe + drain_fringe + gate_bulk,
        "cgs": column("cgs_per_width") * width + source_fringe, "cgd": column("cgd_per_width") * width + drain_fringe,
        "cdd": column("cdd_per_width") * width + drain_fringe, "css": column("css_per_width") * width + source_fringe,
        "cds": column("cds_per_width") * width, "cdg": column("cdg_per_width") * width + drain_fringe,
        **junctions(corner, size, vds, vsb),
        "thermal": column("thermal_noise_factor") * 4 * kT * gm,
        "flicker_1hz": column("flicker_noise_area") * gm ** 2 / (width * size["l_um"]),
        "headroom": vds - column("vdss"),
        "length_sensitivity": column("length_sensitivity"),
    }


# Node voltages

def node_voltages(corner, sizing, vdd):
    # Solve the fold, source and tail nodes from the bias diodes at this corner
    devices, currents, conditions = sizing["devices"], sizing["currents_a"], sizing["conditions"]
    vcm, vin = conditions["output_common_mode_v"], conditions["input_common_mode_v"]

    def per_finger(role, current):
        return current / devices[role]["fingers"]

    def gate(role, current, vds=None, vsb=0.0):
        size = devices[role]
        return corner.gate_voltage(size["device"], size["l_um"], size["finger_width_um"], per_finger(role, current),
                                   vds, vsb)

    vbnc = gate("diode_n", currents["bias"])
    vbpc = gate("diode_p", currents["bias"])

    # Start from typical node voltages, which a few passes correct
    fold, source, tail = START_FOLD_V, START_SOURCE_V, vin + START_PAIR_GATE_V
    for _ in range(NODE_STEPS):
        fold = vbnc - gate("ncascode", currents["output"], vcm - fold, fold)
        source = vbpc - gate("pcascode", currents["output"], vdd - source - vcm, source)
        tail = vin + gate("pair", currents["pair"], tail - fold, 0.0)
    return {"vbnc": vbnc, "vbpc": vbpc, "fold": fold, "source": source, "tail": tail}


def bias_points(corner, sizing, vdd, nodes):
    # Each signal-path device's figures at its current and terminal voltages
    devices, currents, conditions = sizing["devices"], sizing["currents_a"], sizing["conditions"]
    vcm = conditions["output_common_mode_v"]
    fold, source, tail = nodes["fold"], nodes["source"], nodes["tail"]
    points = {
        "pair": small_signal(corner, devices["pair"], currents["pair"], tail - fold, 0.0),
        "tail": small_signal(corner, devices["tail"], currents["tail"], vdd - tail, 0.0),
        "source": small_signal(corner, devices["source"], currents["output"], source, 0.0),
        "pcascode": small_signal(corner, devices["pcascode"], currents["output"], vdd - source - vcm, source),
        "ncascode": small_signal(corner, devices["ncascode"], currents["output"], vcm - fold, fold),
        "sink": small_signal(corner, devices["sink"], currents["sink"], fold, 0.0),
        "sink_cmc": small_signal(corner, devices["sink_cmc"], currents["sink_cmc"], fold, 0.0),
    }

    # The low-voltage cascode references put their cascodes across the bottom device's gate and the fold
    # or source node, which is where the headroom of the bias runs out first
    points["bias_ncascode"] = small_signal(corner, devices["bias_ncascode"], currents["bias"],
                                           points["sink"]["vgs"] - fold, fold)
    points["bias_pcascode"] = small_signal(corner, devices["bias_pcascode"], currents["bias"],
                                           points["source"]["vgs"] - source, source)
    return points


# Mismatch

@functools.lru_cache(maxsize=None)
def kit_mismatch():
    # One-sigma mismatch of one instance from the kit: threshold in V um, current factor in um, width and
    # length in um, the last two for the whole instance whatever its area
    path, text = kit_model_text("sg13g2_moshv_mismatch.lib", "mismatch parameters")
    found = {}
    for device, model in ((NMOS, "sg13g2_hv_nmos"), (PMOS, "sg13g2_hv_pmos")):
        values = {}
        for name, key, scale in (("delvto", "threshold", 1.0), ("factuo", "factor", 1.0), ("dw", "width", 1e6),
                                 ("dl", "length", 1e6)):
            match = re.search(rf"^\.param\s+{model}_{name}_mm\s*=\s*([0-9.eE+-]+)\s*$", text, re.MULTILINE)
            if not match:
                raise PredictionError(f"{path}: no {model}_{name}_mm")
            values[key] = float(match.group(1)) * scale
        found[device] = values
    return found


def current_spread(point, size, coefficients, draws=None):
    # One-sigma drain current error of one device, its length and width drawn once in each of draws equal parts
    if draws is None:
        draws = size["instances"]
    area = size["w_um"] * size["l_um"]
    threshold = point["gm"] / point["current"] * coefficients["threshold"] / math.sqrt(area)
    factor = coefficients["factor"] / math.sqrt(area)
    width = coefficients["width"] / (size["w_um"] / draws) / math.sqrt(draws)
    length = abs(point["length_sensitivity"]) * coefficients["length"] / math.sqrt(draws)
    return point["current"] * math.sqrt(threshold ** 2 + factor ** 2 + width ** 2 + length ** 2)


# Offset forms: one length and width draw for each schematic instance, each drawn unit, or each finger
OFFSET_FORMS = ("instance", "unit", "finger")
OFFSET_ROLES = ("pair", "sink", "sink_cmc", "source")


def drawn_units(sizing):
    # Drawn units of each offset role on one side, from the floor plan of the core and the pair's units
    try:
        rows = core.plan(sizing)
    except core.LayoutError as error:
        raise PredictionError(f"no drawn units for the offset: {error}") from None
    units = {"pair": sizing["pair"]["units"]}
    for row in rows:
        for letter, device in row["devices"].items():
            if device["role"] in OFFSET_ROLES:
                units[device["role"]] = row["units"][letter]
    missing = [role for role in OFFSET_ROLES if role not in units]
    if missing:
        raise PredictionError(f"the floor plan draws no {', '.join(missing)}")
    return units


def offset_draws(sizing):
    # Independent length and width draws of each offset role in every form
    devices = sizing["devices"]
    units = drawn_units(sizing)
    return {"instance": {role: devices[role]["instances"] for role in OFFSET_ROLES},
            "unit": units,
            "finger": {role: devices[role]["fingers"] for role in OFFSET_ROLES}}


def offset_sigma(points, sizing, draws):
    # Offset sigma of the pair, the sinks and the sources, each side's current error referred to the input
    devices = sizing["devices"]
    coefficients = kit_mismatch()
    errors = [current_spread(points[role], devices[role], coefficients[devices[role]["device"]], draws[role])
              for role in OFFSET_ROLES]
    return math.sqrt(2) * math.sqrt(sum(error ** 2 for error in errors)) / points["pair"]["gm"]


# Figures

def loop_magnitude(omega, gain, poles, zeros):
    magnitude = gain
    for pole in poles:
        magnitude /= math.sqrt(1 + (omega / pole) ** 2)
    for zero in zeros:
        magnitude *= math.sqrt(1 + (omega / zero) ** 2)
    return magnitude


def unity_gain(gain, poles, zeros=()):
    # Angular frequency where the gain of real poles and right-half-plane zeros falls to one, by bisection on
    # a log scale
    if gain <= 1:
        raise PredictionError(f"the DC gain of {gain:.3g} never reaches unity")
    low, high = min(poles) * 1e-3, max(poles) * 1e3 + gain * min(poles) * 10
    if loop_magnitude(high, gain, poles, zeros) >= 1:
        raise PredictionError(f"the loop gain never falls to unity, since its zeros lift it as fast as its poles "
                              f"lower it")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if loop_magnitude(middle, gain, poles, zeros) > 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def phase_lag(omega, poles, zeros):
    # Each real pole and each right-half-plane zero lags the loop by its arctangent
    return sum(math.degrees(math.atan(omega / frequency)) for frequency in (*poles, *zeros))


def output_resistance(points, refresh_resistance):
    pair, sink, sink_cmc = points["pair"], points["sink"], points["sink_cmc"]
    ncascode, pcascode, source = points["ncascode"], points["pcascode"], points["source"]
    fold = 1 / (sink["gds"] + sink_cmc["gds"] + pair["gds"])
    ro_n = 1 / ncascode["gds"]
    lower = ro_n + (1 + (ncascode["gm"] + ncascode["gmb"]) * ro_n) * fold
    ro_p = 1 / pcascode["gds"]
    upper = ro_p + (1 + (pcascode["gm"] + pcascode["gmb"]) * ro_p) / source["gds"]
    intrinsic = 1 / (1 / lower + 1 / upper)
    loaded = 1 / (1 / intrinsic + 1 / refresh_resistance) if refresh_resistance else intrinsic

    # Share of the pair's signal current that enters the cascode rather than the fold node's resistance
    entry = ro_n / (1 + (ncascode["gm"] + ncascode["gmb"]) * ro_n)
    share = fold / (fold + entry)
    return {"fold": fold, "lower": lower, "upper": upper, "intrinsic": intrinsic, "loaded": loaded,
            "transconductance": pair["gm"] * share}


def refresh_resistance(sizing):
    # Load of each output, 1/(fclk C) with C the refresh capacitor and what its switches add to it
    capacitors = sizing["capacitors_f"]
    return 1 / (sizing["conditions"]["clock_hz"] * (capacitors["refresh"] + capacitors["refresh_excess"]))


def supply_current(sizing):
    # Current from vdd with the reference current, which the design sets at every corner
    currents = sizing["currents_a"]
    return currents["tail"] + 2 * currents["output"] + currents["bias_branches"] + currents["bias"]


def figures(points, nodes, sizing, vdd, cload, phase):
    # Figures of one corner with the CMFB held in one phase; the refresh capacitor loads the outputs in phase 2
    conditions, capacitors, currents = sizing["conditions"], sizing["capacitors_f"], sizing["currents_a"]
    vcm = conditions["output_common_mode_v"]
    resistance = output_resistance(points, refresh_resistance(sizing))
    transconductance = resistance["transconductance"]
    gain = transconductance * resistance["loaded"]

    pair, sink, sink_cmc = points["pair"], points["sink"], points["sink_cmc"]
    ncascode, pcascode, source = points["ncascode"], points["pcascode"], points["source"]
    cascode_gm = ncascode["gm"] + ncascode["gmb"]

    # In unity-gain feedback each output also drives the gate of one pair device, whose gate-drain capacitance
    # sees the fold node swing against the gate by gm_pair / gm_cascode
    output_load = (cload + capacitors["sense"] + (capacitors["refresh"] if phase == 2 else 0.0) + pair["cgg"]
                   + pair["cgd"] * pair["gm"] / cascode_gm
                   + ncascode["cdd"] + ncascode["cjd"] + pcascode["cdd"] + pcascode["cjd"] + WIRE_OUTPUT_F)

    # The cascode's source loads the fold node with its own capacitance css, not with the gate's cgs
    fold_load = (pair["cdd"] + pair["cjd"] + sink["cdd"] + sink["cjd"] + sink_cmc["cdd"] + sink_cmc["cjd"]
                 + ncascode["css"] + ncascode["cjs"] + WIRE_FOLD_F)
    first_pole = 1 / (resistance["loaded"] * output_load)
    second_pole = cascode_gm / fold_load

    # Channel charge that a signal on the gate of the pair, or on the source of the cascode, moves straight to
    # the drain opposes the transconductance, so each gives a zero in the right half plane
    if not (pair["cdg"] > 0 and ncascode["cds"] < 0):
        raise PredictionError(f"the pair's cdg of {pair['cdg']:.3g} F or the cascode's cds of "
                              f"{ncascode['cds']:.3g} F has the sense of a device out of saturation")
    pair_zero = pair["gm"] / pair["cdg"]
    cascode_zero = cascode_gm / -ncascode["cds"]
    poles, zeros = (first_pole, second_pole), (pair_zero, cascode_zero)
    omega = unity_gain(gain, poles, zeros)
    margin = 180 - phase_lag(omega, poles, zeros)

    # Input-referred differential noise of both halves
    noise = sum(point["thermal"] + point["flicker_1hz"] / NOISE_FREQUENCY_HZ for point in (pair, sink, sink_cmc, source))
    noise_density = math.sqrt(2 * noise) / pair["gm"]

    # Offset sigma in each form, the unit form being the one that the reduced netlist carries
    draws = offset_draws(sizing)
    offsets = {form: offset_sigma(points, sizing, draws[form]) for form in OFFSET_FORMS}

    # Output range with every output device in saturation
    highest = vdd - nodes["source"] - pcascode["vdss"]
    lowest = nodes["fold"] + ncascode["vdss"]
    swing = 4 * max(0.0, min(highest - vcm, vcm - lowest))

    supply = supply_current(sizing)
    return {
        "dc_gain_db": 20 * math.log10(gain),
        "intrinsic_gain_db": 20 * math.log10(transconductance * resistance["intrinsic"]),
        "ugb_mhz": omega / (2 * math.pi) / 1e6,
        "pm_deg": margin,
        "second_pole_mhz": second_pole / (2 * math.pi) / 1e6,
        "pair_zero_mhz": pair_zero / (2 * math.pi) / 1e6,
        "cascode_zero_mhz": cascode_zero / (2 * math.pi) / 1e6,
        "output_resistance_mohm": resistance["loaded"] / 1e6,
        "vn_1mhz_nv": noise_density * 1e9,
        "sr_v_us": 2 * min(currents["pair"], currents["output"]) / output_load / 1e6,
        "vpp_diff": swing,
        "idd_ma": supply * 1e3,
        "vos_sigma_mv": offsets["unit"] * 1e3,
        "vos_sigma_instance_mv": offsets["instance"] * 1e3,
        "vos_sigma_finger_mv": offsets["finger"] * 1e3,
        "output_load_pf": output_load * 1e12,
    }


def predict_corner(corner, sizing, vdd, cload):
    nodes = node_voltages(corner, sizing, vdd)
    points = bias_points(corner, sizing, vdd, nodes)
    phases = {phase: figures(points, nodes, sizing, vdd, cload, phase) for phase in (1, 2)}
    headroom = {role: point["headroom"] for role, point in points.items()}
    return {"nodes": nodes, "phases": phases, "headroom_v": headroom}


# Worst of both phases

WORST = {"dc_gain_db": min, "intrinsic_gain_db": min, "ugb_mhz": min, "pm_deg": min, "second_pole_mhz": min,
         "pair_zero_mhz": min, "cascode_zero_mhz": min, "output_resistance_mohm": min, "vn_1mhz_nv": max,
         "sr_v_us": min, "vpp_diff": min, "idd_ma": max, "vos_sigma_mv": max, "vos_sigma_instance_mv": max,
         "vos_sigma_finger_mv": max, "output_load_pf": max}


def worst_of(phases):
    return {name: pick(phase[name] for phase in phases.values()) for name, pick in WORST.items()}


def predict_limits_corner(sizing, corner, folder):
    found = predict_corner(Corner(corner["process"], corner["temp"], folder=folder), sizing, corner["vdd"],
                           corner["params"]["cload"])
    found["worst"] = worst_of(found["phases"])
    return found


def predict(sizing, corners, folder=tables.FOLDER, report=None):
    # Predict the corners of the limits side by side, one process each, and report them in their order
    workers = max(1, min(len(corners), spice.workers_available()))
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(predict_limits_corner, sizing, corner, folder) for corner in corners]
        results = {}
        for corner, future in zip(corners, futures):
            results[corner["name"]] = future.result()
            if report:
                report(corner["name"], results[corner["name"]]["worst"])
    return results


def write(path, design, results):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"design": design, "corners": results}, indent=1) + "\n")
    return path
