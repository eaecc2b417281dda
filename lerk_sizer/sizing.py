# gm/ID sizing of the folded cascode and its CMFB

import dataclasses
import itertools
import json
import math
import pathlib

import numpy as np

from . import netlist, prediction, refresh, tables
from .prediction import NMOS, PMOS, PredictionError

# Units of each pair device, two in each of the two rows (ABBA over BAAB)
PAIR_UNITS = 4


@dataclasses.dataclass(frozen=True)
class Role:
    device: str
    gm_id: float
    lengths_um: tuple
    finger_width_um: float


# Inversion level, candidate lengths and finger width of each device family, shortest length first
ROLES = {
    "pair": Role(PMOS, 12.0, (0.45,), 5.0),
    "source": Role(PMOS, 8.0, (1.8,), 5.0),
    "pcascode": Role(PMOS, 12.0, (0.6,), 5.0),
    "ncascode": Role(NMOS, 12.0, (1.0, 1.3, 1.8), 5.0),
    "sink": Role(NMOS, 7.0, (2.5, 3.5), 5.0),
}

# Sink drain and source drain voltages that the cascode bias diodes set at tt
FOLD_V = 0.38
SOURCE_V = 0.3

# Source-gate voltage of the pair assumed for its drain voltage at tt, before the nodes are solved
PAIR_GATE_ESTIMATE_V = 0.9

# Share of the sink current that the CMFB drives through cmc
CMFB_SHARE = 0.2

# Bias diodes draw 2 um fingers and CMFB switches 1 um ones
DIODE_FINGER_UM = 2.0
DIODE_LENGTH_POINTS = 200
SWITCH = {"finger_width_um": 1.0, "fingers": 1, "l_um": 0.45}

# Pair current as shares of what the budget leaves after the bias, tried from the least
CURRENT_SHARES = (0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0)

# Margins that the prediction must clear at every corner before a candidate is taken
GAIN_MARGIN_DB = 2.0
BANDWIDTH_MARGIN = 1.25

# The drawn wiring on the fold nodes and outputs, which the prediction does not carry yet, took about 4.4 degrees
# of phase margin from fc_ota at ff_3v63_m40c, so the phase aim keeps 5 degrees over the row
PHASE_MARGIN_DEG = 5.0
SWING_MARGIN = 1.1
SLEW_MARGIN = 1.1
OFFSET_AIM_MV = 1.6
HEADROOM_AIM_V = 0.1

# Share of the supply-current row that the sizing leaves unspent, since the supply bench draws up to 0.72 percent
# more than the prediction at some corner
SUPPLY_MARGIN = 0.02

# Refresh capacitor limits, and the sense capacitor against the refresh one and the cmc gate load
REFRESH_MIN_F = 10e-15
REFRESH_MAX_F = 200e-15
SENSE_RATIO = 4
SENSE_GATE_SHARE = 0.5

# Capacitor on vrep against the refresh capacitor, so that charging the refresh capacitors barely moves it
HOLD_RATIO = 200

# MIM capacitance of cap_cmim, per area and per edge
MIM_AREA_F_UM2 = 1.5e-15
MIM_EDGE_F_UM = 40e-18

# Least side of a square cap_cmim, whose TopMetal1 in the kit's PCell then meets the 1.64 um TopMetal1 width
MIM_MIN_SIDE_UM = 1.8

# Largest sense unit, the largest side at which the CMFB layout is drawn and extracted in its tests
SENSE_MAX_SIDE_UM = 25.0

# Units of each capacitor. The layout draws the refresh and sense capacitors of the two sides as common-centroid
# pairs, so each is two units in parallel.
CAPACITOR_UNITS = {"refresh": 2, "sense": 2, "hold": 1}

GRID_UM = 0.01

# The search shares views of devices whose bias lies within this step
SEARCH_STEP_V = 0.05


class SizingError(ValueError):
    pass


class CandidateError(ValueError):
    pass


def report(text):
    print(f"size: {text}", flush=True)


def snap(value):
    return round(round(value / GRID_UM) * GRID_UM, 6)


def device_size(device, length_um, finger_width_um, fingers):
    fingers = int(fingers)
    if fingers < 1:
        raise SizingError(f"{device} L {length_um:g} um needs at least one finger")
    return {"device": device, "l_um": snap(length_um), "finger_width_um": finger_width_um, "fingers": fingers,
            "w_um": round(finger_width_um * fingers, 6), "instances": 1}


def mim_side(capacitance, round_down=False):
    # Side of a square cap_cmim, from C = area A + perimeter P
    side = (-4 * MIM_EDGE_F_UM + math.sqrt(16 * MIM_EDGE_F_UM ** 2 + 4 * MIM_AREA_F_UM2 * capacitance)) / \
        (2 * MIM_AREA_F_UM2)
    if round_down:
        side = round(math.floor(side / GRID_UM + 1e-9) * GRID_UM, 6)
    return max(MIM_MIN_SIDE_UM, snap(side))


def mim_capacitance(side):
    return MIM_AREA_F_UM2 * side ** 2 + 4 * MIM_EDGE_F_UM * side


# Design figures at tt

def densities(corner, lengths, vdd, spec):
    # Current density of each family at its gm/ID and its drain voltage at tt
    vcm, vin = spec.output_common_mode_v, spec.input_common_mode_v
    bias = {"pair": (vin + PAIR_GATE_ESTIMATE_V - FOLD_V, 0.0), "source": (SOURCE_V, 0.0),
            "pcascode": (vdd - SOURCE_V - vcm, SOURCE_V), "ncascode": (vcm - FOLD_V, FOLD_V), "sink": (FOLD_V, 0.0)}
    found = {}
    for name, role in ROLES.items():
        vds, vsb = bias[name]
        view = corner.view(role.device, lengths[name], vds, vsb, role.finger_width_um)
        found[name] = {"density": view.at("current_density", role.gm_id), "vgs": view.at("vgs", role.gm_id)}
    return found


def diode_length(corner, device, target_vgs, current):
    # Length of a one-finger diode that carries the current at the target gate voltage
    table = corner.tables[device]
    lengths = np.geomspace(table.axes["lengths_um"][0], table.axes["lengths_um"][-1], DIODE_LENGTH_POINTS)
    carried = np.abs(table.at("ids", lengths, target_vgs, target_vgs, 0.0, DIODE_FINGER_UM))
    if not carried[-1] < current < carried[0]:
        raise SizingError(f"no {device} diode of one {DIODE_FINGER_UM:g} um finger carries {current * 1e6:.3g} uA "
                          f"at {target_vgs:.3f} V within L {lengths[0]:g} to {lengths[-1]:g} um")
    found = np.interp(np.log(current), np.log(carried[::-1]), np.log(lengths[::-1]))
    return snap(float(np.exp(found)))


def candidate(corner, spec, lengths, share, vdd, cache):
    # Devices and currents for one set of lengths at one share of the budget
    key = lengths_key(lengths)
    if key not in cache:
        found = densities(corner, lengths, vdd, spec)
        vbnc = found["ncascode"]["vgs"] + FOLD_V
        vbpc = found["pcascode"]["vgs"] + SOURCE_V
        cache[key] = (found, diode_length(corner, NMOS, vbnc, spec.bias_current_a),
                      diode_length(corner, PMOS, vbpc, spec.bias_current_a))
    found, diode_n, diode_p = cache[key]
    bias = spec.bias_current_a
    bias_branches = 4 * bias
    spare = current_aim(spec) - bias_branches - bias
    if spare <= 0:
        raise SizingError(f"the bias takes {(bias_branches + bias) * 1e3:.3f} mA of the "
                          f"{current_aim(spec) * 1e3:.3f} mA that the sizing may spend")
    pair_current = share * spare / 4

    # Mirror families as whole fingers of a unit at the bias current
    def unit(name):
        role = ROLES[name]
        return max(1, round(bias / (found[name]["density"] * role.finger_width_um)))

    def size(name, fingers):
        role = ROLES[name]
        return device_size(role.device, lengths[name], role.finger_width_um, fingers)

    source_unit, sink_unit = unit("source"), unit("sink")
    tail_fingers = max(2, 2 * round(source_unit * pair_current / bias))
    tail_current = bias * tail_fingers / source_unit
    pair_current = tail_current / 2
    source_fingers = max(1, round(source_unit * pair_current / bias))
    output_current = bias * source_fingers / source_unit
    sink_total = round(sink_unit * (pair_current + output_current) / bias)
    cmc_fingers = max(1, round(CMFB_SHARE * sink_total))
    sink_fingers = sink_total - cmc_fingers
    pair_role = ROLES["pair"]
    per_unit = max(1, round(pair_current / (found["pair"]["density"] * pair_role.finger_width_um * PAIR_UNITS)))

    def cascode(name, current):
        role = ROLES[name]
        return max(1, round(current / (found[name]["density"] * role.finger_width_um)))

    devices = {
        "pair": size("pair", per_unit * PAIR_UNITS),
        "tail": size("source", tail_fingers),
        "source": size("source", source_fingers),
        "pcascode": size("pcascode", cascode("pcascode", output_current)),
        "ncascode": size("ncascode", cascode("ncascode", output_current)),
        "sink": size("sink", sink_fingers),
        "sink_cmc": size("sink", cmc_fingers),
        "bias_n": size("sink", sink_unit),
        "bias_ncascode": size("ncascode", cascode("ncascode", bias)),
        "bias_p": size("source", source_unit),
        "bias_pcascode": size("pcascode", cascode("pcascode", bias)),
    }
    devices["pair"].update(fingers_per_unit=per_unit, instances=PAIR_UNITS)

    # Cascode gate diodes that put the sinks and sources at their drain voltages
    devices["diode_n"] = device_size(NMOS, diode_n, DIODE_FINGER_UM, 1)
    devices["diode_p"] = device_size(PMOS, diode_p, DIODE_FINGER_UM, 1)
    devices |= switch_sizes()

    sink_current = bias * sink_fingers / sink_unit
    cmc_current = pair_current + output_current - sink_current
    currents = {"pair": pair_current, "tail": tail_current, "output": output_current, "sink": sink_current,
                "sink_cmc": cmc_current, "bias": bias, "bias_branches": bias_branches}
    return devices, currents


def conditions_of(spec):
    return {"load_f": spec.load_f, "clock_hz": spec.clock_hz, "output_common_mode_v": spec.output_common_mode_v,
            "input_common_mode_v": spec.input_common_mode_v, "bias_current_a": spec.bias_current_a,
            "current_budget_a": spec.current_budget_a}


# Refresh and sense capacitors

def refresh_capacitor(points_by_corner, clock_hz, target_gain, excess=0.0):
    # Largest refresh capacitor whose load 1/(fclk C), with C the capacitor and what its switches add, still
    # leaves the target gain at every corner
    needed = 0.0
    for points in points_by_corner:
        resistance = prediction.output_resistance(points, None)
        spare = resistance["transconductance"] / target_gain - 1 / resistance["intrinsic"]
        if spare <= 0:
            return None
        needed = max(needed, 1 / spare)
    allowed = 1 / (clock_hz * needed) - excess
    if allowed <= 0:
        return None
    return min(REFRESH_MAX_F, allowed)


def capacitance(name, side):
    # Capacitance of a capacitor drawn as its units of one side
    return CAPACITOR_UNITS[name] * mim_capacitance(side)


def unit_side(name, total, round_down=False):
    return mim_side(total / CAPACITOR_UNITS[name], round_down)


def sense_unit(total):
    # Side of a sense unit, refused beyond the largest that the CMFB layout draws
    side = unit_side("sense", total)
    if side > SENSE_MAX_SIDE_UM:
        raise CandidateError(f"its sense capacitor needs units of {side:g} um, beyond the "
                             f"{SENSE_MAX_SIDE_UM:g} um that the CMFB layout draws")
    return side


def sense_sides():
    # Least and largest sense unit that the sizing may choose
    least = unit_side("sense", SENSE_RATIO * capacitance("refresh", floor_side()))
    return least, SENSE_MAX_SIDE_UM


def floor_side():
    # Smallest unit side of the refresh capacitor that reaches its floor
    side = unit_side("refresh", REFRESH_MIN_F, round_down=True)
    while capacitance("refresh", side) < REFRESH_MIN_F:
        side = snap(side + GRID_UM)
    return side


def capacitor_sizes(sides):
    # Netlist text of each capacitor's unit, and the count of its units
    return {"size": {name: netlist.capacitor_text(side) for name, side in sides.items()},
            "units": {name: CAPACITOR_UNITS[name] for name in sides}}


def switch_sizes():
    return {"switch_n": device_size(NMOS, SWITCH["l_um"], SWITCH["finger_width_um"], SWITCH["fingers"]),
            "switch_p": device_size(PMOS, SWITCH["l_um"], SWITCH["finger_width_um"], SWITCH["fingers"])}


def refresh_excess(spec, work_folder):
    # Capacitance the CMFB switches add to a refresh capacitor at the floor, the largest over the corners
    side = floor_side()
    capacitors = capacitor_sizes({"refresh": side, "sense": side})
    sizes = {role: netlist.device_text(size) for role, size in switch_sizes().items()} | capacitors["size"]
    excess, corner, _ = refresh.switch_share(conditions_of(spec), spec.corners, sizes, capacitors["units"],
                                             capacitance("refresh", side), work_folder)
    report(f"the CMFB switches add up to {excess * 1e15:.2f} fF to each refresh capacitor, at {corner}")
    return excess


def limit(spec, name, bound):
    value = spec.row(name).get(bound)
    if value is None:
        raise SizingError(f"{spec.name}: row {name} has no {bound}")
    return float(value)


def current_aim(spec):
    # Current that the sizing may spend, the budget but no closer to the supply-current row than its margin
    return min(spec.current_budget_a, limit(spec, "supply_current", "max") * 1e-3 * (1 - SUPPLY_MARGIN))


def judge(spec, worst):
    # Shortfalls of one candidate against the rows with the sizing's margins, as (row, figure, aim)
    aims = [
        ("dc_gain", "dc_gain_db", limit(spec, "dc_gain", "min") + GAIN_MARGIN_DB, min),
        ("unity_gain_bandwidth", "ugb_mhz", limit(spec, "unity_gain_bandwidth", "min") * BANDWIDTH_MARGIN, min),
        ("phase_margin", "pm_deg", limit(spec, "phase_margin", "min") + PHASE_MARGIN_DEG, min),
        ("output_swing", "vpp_diff", limit(spec, "output_swing", "min") * SWING_MARGIN, min),
        ("supply_current", "idd_ma", current_aim(spec) * 1e3, max),
        ("offset_sigma", "vos_sigma_mv", min(OFFSET_AIM_MV, limit(spec, "offset_sigma", "max")), max),
    ]

    # Let the slew row, where the specification has one, set a floor under the tail and folding currents
    try:
        slew = float(spec.row("slew_rate")["min"])
    except KeyError:
        slew = None
    if slew is not None:
        aims.append(("slew_rate", "sr_v_us", slew * SLEW_MARGIN, min))

    misses = []
    least = min((value, role) for corner in worst.values() for role, value in corner["headroom_v"].items())
    if least[0] < HEADROOM_AIM_V:
        misses.append((f"headroom of {least[1]}", "vds_margin_v", least[0], HEADROOM_AIM_V))
    for row, figure, aim, sense in aims:
        values = [corner[figure] for corner in worst.values()]
        value = min(values) if sense is min else max(values)
        if (sense is min and value < aim) or (sense is max and value > aim):
            misses.append((row, figure, value, aim))
    return misses


def assemble(spec, devices, currents, capacitors):
    pair = devices["pair"]
    return {
        "design": spec.name, "suffix": spec.cell_suffix, "conditions": conditions_of(spec),
        "devices": devices, "currents_a": currents, "capacitors_f": capacitors,
        "pair": {"length_um": pair["l_um"], "finger_width_um": pair["finger_width_um"],
                 "fingers_per_unit": pair["fingers_per_unit"], "units": PAIR_UNITS,
                 "fingers_by_device": {"A": pair["fingers_per_unit"], "B": pair["fingers_per_unit"]},
                 "width_um": pair["w_um"], "drain_current_ua": round(currents["pair"] * 1e6, 6)},
    }


def lengths_key(lengths):
    return tuple(sorted(lengths.items()))


def try_candidate(spec, corners, tt, lengths, share, caches, excess):
    # Size, place the capacitors and predict every corner of one candidate
    vdd = spec.supply_v[1]
    devices, currents = candidate(tt, spec, lengths, share, vdd, caches["densities"])
    sizing = assemble(spec, devices, currents, {"refresh": REFRESH_MAX_F, "refresh_excess": excess,
                                                "sense": REFRESH_MAX_F})

    # Reuse the node voltages of the first share at these lengths, since the densities do not move with current
    nodes, points = [], []
    for corner, limits_corner in corners:
        key = (lengths_key(lengths), limits_corner["name"])
        if key not in caches["nodes"]:
            caches["nodes"][key] = prediction.node_voltages(corner, sizing, limits_corner["vdd"])
        nodes.append(caches["nodes"][key])
        points.append(prediction.bias_points(corner, sizing, limits_corner["vdd"], nodes[-1]))

    # Take the largest refresh capacitor that the gain allows, and a sense capacitor to match it and the cmc gate
    target = 10 ** ((limit(spec, "dc_gain", "min") + GAIN_MARGIN_DB) / 20)
    refresh = refresh_capacitor(points, spec.clock_hz, target, excess) or 0.0
    refresh_side = max(unit_side("refresh", refresh, round_down=True), floor_side())
    refresh = capacitance("refresh", refresh_side)
    gate_load = max(point["sink_cmc"]["cgg"] for point in points)
    sense_side = sense_unit(max(SENSE_RATIO * refresh, SENSE_GATE_SHARE * gate_load))
    hold_side = unit_side("hold", HOLD_RATIO * refresh)
    capacitors = {"refresh": refresh, "refresh_excess": excess, "sense": capacitance("sense", sense_side),
                  "hold": capacitance("hold", hold_side)}
    sizing = assemble(spec, devices, currents, capacitors)
    sizing["capacitor_sides_um"] = {"refresh": refresh_side, "sense": sense_side, "hold": hold_side}
    sizing["capacitor_units"] = dict(CAPACITOR_UNITS)

    worst = {}
    for (corner, limits_corner), corner_nodes, corner_points in zip(corners, nodes, points):
        phases = {phase: prediction.figures(corner_points, corner_nodes, sizing, limits_corner["vdd"],
                                            limits_corner["params"]["cload"], phase) for phase in (1, 2)}
        worst[limits_corner["name"]] = prediction.worst_of(phases)
        worst[limits_corner["name"]]["headroom_v"] = {role: point["headroom"] for role, point in corner_points.items()}
    return sizing, worst


def length_sets():
    # Every combination of the candidate lengths, the shortest in total first
    names = list(ROLES)
    combinations = [dict(zip(names, chosen)) for chosen in itertools.product(*(ROLES[name].lengths_um
                                                                              for name in names))]
    return sorted(combinations, key=lambda lengths: (sum(lengths.values()), tuple(lengths.values())))


def shortfall(misses):
    # Rank of a candidate that misses: the fewer aims missed the better, then the nearer its furthest miss, as a
    # share of that aim
    return len(misses), max((abs(value - aim) / (abs(aim) or 1.0) for _, _, value, aim in misses), default=0.0)


class Search:
    # Candidates in their order, with the tables and the node voltages kept from one round to the next
    def __init__(self, spec, folder=tables.FOLDER):
        self.spec = spec
        self.corners = [(prediction.Corner(corner["process"], corner["temp"], folder=folder, step_v=SEARCH_STEP_V),
                         corner) for corner in spec.corners]
        self.tt = next(corner for corner, limits_corner in self.corners if limits_corner["name"] == "tt")
        self.caches = {"densities": {}, "nodes": {}}

    def run(self, excess):
        # Raise the lengths, and the current within each set of lengths, until every row holds with its margin,
        # or else take the candidate that misses fewest aims by least
        spec = self.spec
        best = None
        for lengths in length_sets():
            for share in CURRENT_SHARES:
                try:
                    sizing, worst = try_candidate(spec, self.corners, self.tt, lengths, share, self.caches, excess)
                except (PredictionError, CandidateError) as error:
                    report(f"L {lengths['ncascode']:g}/{lengths['sink']:g} um, share {share:g}: {error}")
                    continue
                misses = judge(spec, worst)
                label = (f"cascode L {lengths['ncascode']:g} um, sink L {lengths['sink']:g} um, pair "
                         f"{sizing['currents_a']['pair'] * 1e6:.0f} uA")
                if not misses:
                    report(f"{label}: every row holds with margin")
                    return sizing, []
                report(f"{label}: short of " + ", ".join(f"{row} ({value:.3g} against {aim:.3g})"
                                                         for row, _, value, aim in misses))
                if best is None or shortfall(misses) < shortfall(best[1]):
                    best = (sizing, misses)
        if best is None:
            raise SizingError(f"{spec.name}: no candidate could be predicted")
        return best


def search(spec, work_folder, folder=tables.FOLDER):
    # One round against the refresh load of the schematic CMFB
    excess = refresh_excess(spec, pathlib.Path(work_folder) / "refresh")
    return Search(spec, folder).run(excess)


def annotate(sizing, spec, folder=tables.FOLDER):
    # Record each device's current, gm/ID and headroom at tt, from the exact node voltages
    typical = next(corner for corner in spec.corners if corner["name"] == "tt")
    corner = prediction.Corner(typical["process"], typical["temp"], folder=folder)
    vdd = typical["vdd"]
    nodes = prediction.node_voltages(corner, sizing, vdd)
    points = prediction.bias_points(corner, sizing, vdd, nodes)
    devices, bias = sizing["devices"], sizing["currents_a"]["bias"]
    points["bias_n"] = prediction.small_signal(corner, devices["bias_n"], bias, nodes["fold"], 0.0)
    points["bias_p"] = prediction.small_signal(corner, devices["bias_p"], bias, nodes["source"], 0.0)
    points["diode_n"] = prediction.small_signal(corner, devices["diode_n"], bias, nodes["vbnc"], 0.0)
    points["diode_p"] = prediction.small_signal(corner, devices["diode_p"], bias, nodes["vbpc"], 0.0)
    for role, size in devices.items():
        point = points.get(role)
        if point is None:
            size.update(id_ua=0.0, gm_id=None, vds_v=None, vdss_v=None, headroom_v=None)
            continue
        size.update(id_ua=round(point["current"] * 1e6, 3), gm_id=round(point["gm"] / point["current"], 3),
                    vds_v=round(point["vds"], 4), vdss_v=round(point["vdss"], 4), headroom_v=round(point["headroom"], 4))
    sizing["nodes_v"] = {name: round(value, 4) for name, value in nodes.items()}
    sizing["nodes_v"]["replica"] = round(points["bias_n"]["vgs"], 4)
    return sizing


def write(sizing, build_folder):
    path = pathlib.Path(build_folder) / sizing["design"] / "sizing.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(sizing, indent=1) + "\n")
    return path


def load(design, build_folder):
    path = pathlib.Path(build_folder) / design / "sizing.json"
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"{path}: no sizing yet; run the sizing stage first") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(data, dict):
        raise SizingError(f"{path}: holds no table; run the sizing stage again")
    return data
