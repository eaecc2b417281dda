# Reduction of the extracted top cell

import collections
import dataclasses
import heapq
import json
import math
import pathlib
import re
import sys

import gdstk
import numpy

from . import drawn_refresh
from .checks import inner_labels

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
CAPACITOR_MODELS = ("cap_cmim",)
PCELL_MODELS = {"nmosHV": "sg13_hv_nmos", "pmosHV": "sg13_hv_pmos"}

# Parameters that add up when fingers merge, the junctions counted on the net they sit on
SUMMED = ("w", "ad", "as", "pd", "ps")

# Magic takes under a minute on the larger top cell, so this only stops a hung run
EXTRACT_TIMEOUT_S = 900

# Largest change of any net's capacitance that the reduction may make
CAPACITANCE_SHARE = 0.001

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


class ReductionError(RuntimeError):
    pass


@dataclasses.dataclass
class Finger:
    name: str
    line: int
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    params: dict


@dataclasses.dataclass
class Element:
    name: str
    line: int
    ends: tuple
    value: float


@dataclasses.dataclass
class Device:
    name: str
    line: int
    nodes: tuple
    text: str


@dataclasses.dataclass
class Extraction:
    cell: str
    ports: list
    fingers: list
    devices: list
    resistors: list
    capacitors: list


def number(text, line):
    match = NUMBER.match(text)
    if not match:
        raise ReductionError(f"line {line}: {text!r} is not a number")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2).lower()]
    return value


def parameters(words, line):
    result = {}
    for word in words:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise ReductionError(f"line {line}: {word!r} is not a parameter")
        result[key.lower()] = value
    return result


def logical_lines(text):
    # Join continuation lines onto the line they continue, keeping the first line's number
    joined = []
    for index, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if stripped.startswith("+"):
            if not joined:
                raise ReductionError(f"line {index}: a continuation with no line before it")
            joined[-1][1] += " " + stripped[1:]
        else:
            joined.append([index, stripped])
    return joined


def parse(text):
    cell = None
    ports = []
    fingers, devices, resistors, capacitors = [], [], [], []
    ended = False
    for line, content in logical_lines(text):
        if not content or content.startswith("*"):
            continue
        words = content.split()
        keyword = words[0].lower()
        if ended:
            raise ReductionError(f"line {line}: {content!r} after .ends")
        if keyword == ".subckt":
            if cell is not None:
                raise ReductionError(f"line {line}: a second .subckt")
            if len(words) < 2:
                raise ReductionError(f"line {line}: a .subckt with no name")
            cell, ports = words[1], words[2:]
            continue
        if keyword == ".ends":
            if cell is None:
                raise ReductionError(f"line {line}: .ends with no .subckt")
            ended = True
            continue
        if cell is None:
            raise ReductionError(f"line {line}: {content!r} outside the .subckt")
        letter = keyword[0]
        if letter in "rc":
            if len(words) != 4:
                raise ReductionError(f"line {line}: {content!r} is not a two-node element with a value")
            value = number(words[3], line)
            if not value > 0:
                raise ReductionError(f"line {line}: {words[0]} has the value {words[3]}, which is not positive")
            if words[1] == words[2]:
                raise ReductionError(f"line {line}: {words[0]} joins {words[1]} to itself")
            element = Element(words[0], line, (words[1], words[2]), value)
            (resistors if letter == "r" else capacitors).append(element)
        elif letter == "x":
            model = next((word for word in words[1:] if "=" not in word and word in MOS_MODELS + CAPACITOR_MODELS),
                         None)
            if model in MOS_MODELS and len(words) >= 6 and words[5] == model:
                fingers.append(Finger(words[0], line, *words[1:5], model, parameters(words[6:], line)))
            elif model in CAPACITOR_MODELS and len(words) >= 4 and words[3] == model:
                devices.append(Device(words[0], line, (words[1], words[2]), content))
            else:
                raise ReductionError(f"line {line}: {content!r} is no MOS or capacitor that the reduction knows")
        else:
            raise ReductionError(f"line {line}: {content!r} is no element that the reduction knows")
    if cell is None:
        raise ReductionError("no .subckt in the extracted netlist")
    if not ended:
        raise ReductionError(f"the extracted netlist of {cell} ends before its .ends")
    return Extraction(cell, ports, fingers, devices, resistors, capacitors)


class Union:
    def __init__(self):
        self.parent = {}

    def find(self, item):
        self.parent.setdefault(item, item)
        root = item
        while self.parent[root] != root:
            root = self.parent[root]
        while self.parent[item] != root:
            self.parent[item], item = root, self.parent[item]
        return root

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def signature(model, length, finger_width, fingers):
    # Lengths to the nanometre, so that 1.8u and 1.800u compare equal
    return (model, round(length * 1e9), round(finger_width * 1e9), fingers)


def describe(key):
    model, length, width, fingers = key
    return f"{model} l={length / 1000:g}u w={width / 1000:g}u with {fingers} finger{'s' if fingers > 1 else ''}"


def drawn_units(gds_path, request_paths):
    # Units that the layout placed, each a reference to one of the kit's MOS PCells, as signatures
    requests = {}
    for path in request_paths:
        for request in json.loads(pathlib.Path(path).read_text()):
            if request["pcell"] in PCELL_MODELS:
                params = request["params"]
                fingers = int(params["ng"])
                width = number(params["w"], 0)
                requests[request["name"]] = signature(PCELL_MODELS[request["pcell"]], number(params["l"], 0),
                                                      width / fingers, fingers)
    library = gdstk.read_gds(str(gds_path))
    tops = library.top_level()
    if len(tops) != 1:
        raise ReductionError(f"{gds_path} has {len(tops)} top cells, not one")
    counts = collections.Counter()

    def visit(cell, times):
        for reference in cell.references:
            size = reference.repetition.size if reference.repetition.size else 1
            child = reference.cell
            if isinstance(child, str):
                raise ReductionError(f"{gds_path}: {cell.name} places {child}, which the file does not hold")
            if child.name in requests:
                counts[requests[child.name]] += times * size
            else:
                visit(child, times * size)

    visit(tops[0], 1)
    return counts


def group_units(extraction, drawn, nets):
    # Fingers that share a drain or source diffusion belong to one drawn unit
    union = Union()
    by_node = {}
    for finger in extraction.fingers:
        union.find(finger.name)
        for node in (finger.drain, finger.source):
            if node in by_node:
                union.join(finger.name, by_node[node])
            else:
                by_node[node] = finger.name
    members = collections.defaultdict(list)
    for finger in extraction.fingers:
        members[union.find(finger.name)].append(finger)
    units = sorted(members.values(), key=lambda unit: unit[0].line)

    # Hold every unit to one length, one finger width and one connection
    available = collections.Counter(drawn)
    for unit in units:
        first = unit[0]
        for finger in unit:
            if finger.params.get("ng", "1") != "1":
                raise ReductionError(f"line {finger.line}: {finger.name} has ng={finger.params['ng']}, where the "
                                     f"extraction writes one device a finger")
        for finger in unit[1:]:
            for key in ("l", "w"):
                if number(finger.params.get(key, "0"), finger.line) != number(first.params.get(key, "0"), first.line):
                    raise ReductionError(f"line {finger.line}: {finger.name} has {key}={finger.params.get(key)} "
                                         f"but {first.name} of the same unit (line {first.line}) has "
                                         f"{key}={first.params.get(key)}")
            if finger.model != first.model:
                raise ReductionError(f"line {finger.line}: {finger.name} is a {finger.model} in a unit of "
                                     f"{first.model} (line {first.line})")
            connection = ({nets.find(finger.drain), nets.find(finger.source)}, nets.find(finger.gate),
                          nets.find(finger.bulk))
            if connection != ({nets.find(first.drain), nets.find(first.source)}, nets.find(first.gate),
                              nets.find(first.bulk)):
                raise ReductionError(f"line {finger.line}: {finger.name} connects to other nets than {first.name} "
                                     f"of the same unit (line {first.line})")
            others = {key: value for key, value in finger.params.items() if key not in SUMMED}
            if others != {key: value for key, value in first.params.items() if key not in SUMMED}:
                raise ReductionError(f"line {finger.line}: {finger.name} has parameters unlike those of "
                                     f"{first.name} of the same unit (line {first.line})")
        key = signature(first.model, number(first.params["l"], first.line),
                        number(first.params["w"], first.line), len(unit))
        if available[key] == 0:
            raise ReductionError(f"line {first.line}: {first.name} and the {len(unit) - 1} fingers that share its "
                                 f"diffusion belong to no drawn unit ({describe(key)})")
        available[key] -= 1
    left = [f"{count} of {describe(key)}" for key, count in sorted(available.items()) if count]
    if left:
        raise ReductionError(f"the extraction holds no fingers for drawn units: {', '.join(left)}")
    return units


def nets_of(extraction):
    # Nodes joined by resistors form one net
    union = Union()
    for resistor in extraction.resistors:
        union.join(*resistor.ends)
    for finger in extraction.fingers:
        for node in (finger.drain, finger.gate, finger.source, finger.bulk):
            union.find(node)
    for element in extraction.devices:
        for node in element.nodes:
            union.find(node)
    for node in extraction.ports:
        union.find(node)
    return union


def terminal_groups(units, nets):
    # Join each unit's terminals of one kind on one net into the merged device's terminal
    union = Union()
    anchors = {}
    for index, unit in enumerate(units):
        for finger in unit:
            for role, node in (("diffusion", finger.drain), ("diffusion", finger.source), ("gate", finger.gate),
                               ("bulk", finger.bulk)):
                anchor = anchors.setdefault((index, role, nets.find(node)), node)
                union.join(node, anchor)
    return union


def merged_device(unit, name_of):
    first = unit[0]
    drain_net = name_of(first.drain)
    totals = collections.defaultdict(float)
    for finger in unit:
        values = {key: number(finger.params.get(key, "0"), finger.line) for key in SUMMED}
        totals["w"] += values["w"]
        near, far = ("d", "s") if name_of(finger.drain) == drain_net else ("s", "d")
        totals[f"a{near}"] += values["ad"]
        totals[f"p{near}"] += values["pd"]
        totals[f"a{far}"] += values["as"]
        totals[f"p{far}"] += values["ps"]
    nodes = [name_of(first.drain), name_of(first.gate), name_of(first.source), name_of(first.bulk)]
    kept = [f"{key}={value}" for key, value in first.params.items() if key not in SUMMED + ("ng", "l")]
    sizes = [f"ad={totals['ad']:.6g}", f"pd={totals['pd']:.6g}", f"as={totals['as']:.6g}", f"ps={totals['ps']:.6g}",
             f"w={totals['w']:.6g}", f"l={first.params['l']}", f"ng={len(unit)}"]
    return f"{first.name} {' '.join(nodes)} {first.model} {' '.join(sizes + kept)}"


def eliminate(inner, boundary, conductances):
    # Conductances among the boundary nodes once the inner nodes are gone, exact at DC
    index = {node: place for place, node in enumerate(inner)}
    edge = {node: place for place, node in enumerate(boundary)}
    inner_matrix = numpy.zeros((len(inner), len(inner)))
    coupling = numpy.zeros((len(inner), len(boundary)))
    local = numpy.zeros((len(boundary), len(boundary)))
    for (first, second), conductance in conductances.items():
        for one, other in ((first, second), (second, first)):
            if one in index:
                inner_matrix[index[one], index[one]] += conductance
                if other in index:
                    inner_matrix[index[one], index[other]] -= conductance
                else:
                    coupling[index[one], edge[other]] -= conductance
            else:
                local[edge[one], edge[one]] += conductance
                if other in edge:
                    local[edge[one], edge[other]] -= conductance
    reduced = local - coupling.T @ numpy.linalg.solve(inner_matrix, coupling)
    result = {}
    for first in range(len(boundary)):
        for second in range(first + 1, len(boundary)):
            conductance = -reduced[first, second]
            if conductance > 0:
                result[(boundary[first], boundary[second])] = conductance
    return result


def nearest(start_nodes, targets, neighbours):
    # Boundary node of least resistance from each inner node
    distance = {}
    owner = {}
    queue = [(0.0, target, target) for target in sorted(targets)]
    heapq.heapify(queue)
    while queue:
        length, node, source = heapq.heappop(queue)
        if node in distance:
            continue
        distance[node] = length
        owner[node] = source
        for other, resistance in neighbours.get(node, ()):
            if other not in distance and (other in start_nodes or other in targets):
                heapq.heappush(queue, (length + resistance, other, source))
    return owner


def reduce(text, drawn, keep=()):
    extraction = parse(text)
    nets = nets_of(extraction)
    units = group_units(extraction, drawn, nets)
    terminals = terminal_groups(units, nets)

    # Keep each port and each labelled inner net under its name, since benches probe them
    named = set(extraction.ports) | set(keep)

    # Name each merged terminal after a named node where it holds one, else after its least node
    names = {}
    for node in list(terminals.parent):
        root = terminals.find(node)
        current = names.get(root)
        if node in named or current is None or (current not in named and node < current):
            names[root] = node

    def name_of(node):
        return names[terminals.find(node)] if node in terminals.parent else node

    unit_of = {}
    for index, unit in enumerate(units):
        for finger in unit:
            for node in (finger.drain, finger.gate, finger.source, finger.bulk):
                unit_of.setdefault(name_of(node), set()).add(index)
    kept = set(unit_of) | named | {name_of(node) for device in extraction.devices for node in device.nodes}

    # Contract the resistors, dropping those inside one merged terminal
    conductances = collections.defaultdict(float)
    resistor_names = {}
    inside = 0
    for resistor in extraction.resistors:
        first, second = (name_of(node) for node in resistor.ends)
        if first == second:
            inside += 1
            continue
        pair = tuple(sorted((first, second)))
        conductances[pair] += 1 / resistor.value
        resistor_names.setdefault(pair, resistor)

    # Eliminate the plain nodes that lead to one unit's terminals alone
    neighbours = collections.defaultdict(list)
    for (first, second), conductance in conductances.items():
        neighbours[first].append((second, 1 / conductance))
        neighbours[second].append((first, 1 / conductance))
    plain = sorted(node for node in neighbours if node not in kept)
    plain_groups = Union()
    for node in plain:
        plain_groups.find(node)
        for other, _ in neighbours[node]:
            if other not in kept:
                plain_groups.join(node, other)
    components = collections.defaultdict(list)
    for node in plain:
        components[plain_groups.find(node)].append(node)
    moved = {}
    spare_names = []
    for inner in components.values():
        inner_set = set(inner)
        boundary = sorted({other for node in inner for other, _ in neighbours[node] if other in kept})
        owners = set().union(*(unit_of.get(node, set()) for node in boundary))
        if len(owners) != 1 or any(node not in unit_of or node in named for node in boundary):
            continue
        local = {pair: value for pair, value in conductances.items() if pair[0] in inner_set or pair[1] in inner_set}
        for pair in local:
            del conductances[pair]
            spare_names.append(resistor_names.pop(pair))
        for pair, conductance in eliminate(inner, boundary, local).items():
            conductances[pair] += conductance
        moved.update(nearest(inner_set, set(boundary), neighbours))

    # Name every resistor after one that Magic wrote, an eliminated one where the pair is new
    spare_names.sort(key=lambda element: element.line)
    spare = iter(spare_names)
    resistors = []
    def first_line(pair):
        return resistor_names[pair].line if pair in resistor_names else math.inf

    for pair in sorted(conductances, key=first_line):
        element = resistor_names.get(pair) or next(spare, None)
        if element is None:
            raise ReductionError(f"eliminating the nodes inside a unit left more resistors than it removed, "
                                 f"at {pair[0]}")
        resistors.append((element.line, f"{element.name} {pair[0]} {pair[1]} {1 / conductances[pair]:.6g}"))

    # Move each capacitor to a kept node of its own net, joining those in parallel
    capacitance = collections.defaultdict(float)
    capacitor_names = {}
    for capacitor in extraction.capacitors:
        ends = []
        for node in capacitor.ends:
            node = name_of(node)
            ends.append(moved.get(node, node))
        if ends[0] == ends[1]:
            raise ReductionError(f"line {capacitor.line}: {capacitor.name} would join {ends[0]} to itself")
        pair = tuple(sorted(ends))
        capacitance[pair] += capacitor.value
        capacitor_names.setdefault(pair, capacitor)
    capacitors = [(capacitor_names[pair].line, f"{capacitor_names[pair].name} {pair[0]} {pair[1]} {value:.6g}")
                  for pair, value in capacitance.items()]

    check_capacitance(extraction, nets, capacitance)

    lines = [f"* {extraction.cell}, reduced by lerk-sizer from Magic's extraction",
             f".subckt {extraction.cell} {' '.join(extraction.ports)}"]
    lines += [merged_device(unit, name_of) for unit in units]
    for device in sorted(extraction.devices, key=lambda device: device.line):
        name, *rest = device.text.split()
        lines.append(" ".join([name] + [name_of(node) for node in device.nodes] + rest[len(device.nodes):]))
    lines += [text for _, text in sorted(resistors)]
    lines += [text for _, text in sorted(capacitors)]
    lines.append(f".ends {extraction.cell}")
    counts = {"fingers": len(extraction.fingers), "units": len(units), "resistors": len(extraction.resistors),
              "kept_resistors": len(resistors), "capacitors": len(extraction.capacitors),
              "kept_capacitors": len(capacitors), "inside_terminals": inside}
    return "\n".join(lines) + "\n", counts


def check_capacitance(extraction, nets, capacitance):
    # Each net's capacitance, summed before and after the move
    before = collections.defaultdict(float)
    for capacitor in extraction.capacitors:
        for node in capacitor.ends:
            before[nets.find(node)] += capacitor.value
    after = collections.defaultdict(float)
    for pair, value in capacitance.items():
        for node in pair:
            after[nets.find(node)] += value
    for net, value in before.items():
        if abs(after.get(net, 0.0) - value) > CAPACITANCE_SHARE * value:
            raise ReductionError(f"the net of {net} keeps {after.get(net, 0.0):.4g} F of its {value:.4g} F")


def main(name, build_folder):
    # Extract the drawn top cell with Magic, then reduce its netlist beside it
    build_folder = pathlib.Path(build_folder)
    folder = build_folder / name
    layout = folder / "gds" / f"{name}.gds"
    if not layout.is_file():
        print(f"reduce {name}: error: no {layout}; run the layout stage first", file=sys.stderr)
        return 1
    try:
        magic = drawn_refresh.extract(name, name, build_folder, defines={"block_layout": layout},
                                      to=folder / "extracted" / "magic", out=folder / "extracted" / "log",
                                      timeout_s=EXTRACT_TIMEOUT_S)
        drawn = drawn_units(layout, sorted((folder / "gds").glob("**/devices.json")))
        labels = inner_labels.metal_labels(layout, name)
        text, counts = reduce(magic.read_text(), drawn, keep=labels)
    except (drawn_refresh.DrawnRefreshError, ReductionError, inner_labels.LabelError, OSError, KeyError,
            ValueError) as error:
        print(f"reduce {name}: error: {error}", file=sys.stderr)
        return 1

    # Write under a temporary name and rename, so that a stopped run leaves no partial netlist
    path = folder / "extracted" / f"{name}.spice"
    partial = path.with_suffix(".partial")
    partial.write_text(text)
    partial.replace(path)
    print(f"reduce {name}: {counts['fingers']} fingers merged into {counts['units']} drawn units, "
          f"{counts['resistors']} resistors into {counts['kept_resistors']} "
          f"({counts['inside_terminals']} inside a merged terminal), {counts['capacitors']} capacitors into "
          f"{counts['kept_capacitors']}, into {path}")
    return 0
