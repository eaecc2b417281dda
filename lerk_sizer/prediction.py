# Small-signal prediction of the folded cascode

import concurrent.futures
import functools
import json
import math
import pathlib
import re

import numpy as np

from . import kit, lookup, spice, tables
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
    return {
        "current": current, "vgs": column("vgs"), "vds": vds, "vsb": vsb, "vdss": column("vdss"),
        "gm": gm, "gds": gm / column("gm_gds"), "gmb": gm * column("gmb_gm"),
        "cgg": column("cgg_per_width") * width, "cgs": column("cgs_per_width") * width,
        "cdd": column("cdd_per_width") * width,
        "cjs": column("cjs_per_width") * width, "cjd": column("cjd_per_width") * width,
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
    path = kit.root() / "libs.tech" / "ngspice" / "models" / "sg13g2_moshv_mismatch.lib"
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise PredictionError(f"{path}: the kit's mismatch parameters are missing") from None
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


def current_spread(point, size, coefficients):
    # One-sigma drain current error of one device built of equal instances in parallel
    instances = size["instances"]
    area = size["w_um"] * size["l_um"]
    threshold = point["gm"] / point["current"] * coefficients["threshold"] / math.sqrt(area)
    factor = coefficients["factor"] / math.sqrt(area)
    width = coefficients["width"] / (size["w_um"] / instances) / math.sqrt(instances)
    length = abs(point["length_sensitivity"]) * coefficients["length"] / math.sqrt(instances)
    return point["current"] * math.sqrt(threshold ** 2 + factor ** 2 + width ** 2 + length ** 2)


# Figures

def unity_gain(gain, first_pole, second_pole):
    # Angular frequency where the two-pole gain falls to one, by bisection on a log scale
    def magnitude(omega):
        return gain / math.sqrt((1 + (omega / first_pole) ** 2) * (1 + (omega / second_pole) ** 2))

    if gain <= 1:
        raise PredictionError(f"the DC gain of {gain:.3g} never reaches unity")
    low, high = first_pole * 1e-3, second_pole * 1e3 + gain * first_pole * 10
    for _ in range(200):
        middle = math.sqrt(low * high)
        if magnitude(middle) > 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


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
    # In unity-gain feedback each output also drives the gate of one pair device
    output_load = (cload + capacitors["sense"] + (capacitors["refresh"] if phase == 2 else 0.0) + pair["cgg"]
                   + ncascode["cdd"] + ncascode["cjd"] + pcascode["cdd"] + pcascode["cjd"] + WIRE_OUTPUT_F)
    fold_load = (pair["cdd"] + pair["cjd"] + sink["cdd"] + sink["cjd"] + sink_cmc["cdd"] + sink_cmc["cjd"]
                 + ncascode["cgs"] + ncascode["cjs"] + WIRE_FOLD_F)
    first_pole = 1 / (resistance["loaded"] * output_load)
    second_pole = (ncascode["gm"] + ncascode["gmb"]) / fold_load
    omega = unity_gain(gain, first_pole, second_pole)
    margin = 180 - math.degrees(math.atan(omega / first_pole)) - math.degrees(math.atan(omega / second_pole))

    # Input-referred differential noise of both halves
    noise = sum(point["thermal"] + point["flicker_1hz"] / NOISE_FREQUENCY_HZ for point in (pair, sink, sink_cmc, source))
    noise_density = math.sqrt(2 * noise) / pair["gm"]

    # Offset sigma of the pair, the sinks and the sources, each side's current error referred to the input
    devices = sizing["devices"]
    coefficients = kit_mismatch()
    errors = [current_spread(point, devices[role], coefficients[devices[role]["device"]])
              for role, point in (("pair", pair), ("sink", sink), ("sink_cmc", sink_cmc), ("source", source))]
    offset = math.sqrt(2) * math.sqrt(sum(error ** 2 for error in errors)) / pair["gm"]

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
        "output_resistance_mohm": resistance["loaded"] / 1e6,
        "vn_1mhz_nv": noise_density * 1e9,
        "sr_v_us": 2 * min(currents["pair"], currents["output"]) / output_load / 1e6,
        "vpp_diff": swing,
        "idd_ma": supply * 1e3,
        "vos_sigma_mv": offset * 1e3,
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
         "output_resistance_mohm": min, "vn_1mhz_nv": max, "sr_v_us": min, "vpp_diff": min, "idd_ma": max,
         "vos_sigma_mv": max, "output_load_pf": max}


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
