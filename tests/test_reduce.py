# Reduction of Magic's extracted netlist

import collections
import dataclasses
import json
import re

import gdstk
import numpy
import pytest

from lerk_sizer import reduce
from lerk_sizer.reduce import ReductionError


MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
MODELS = MOS_MODELS + ("cap_cmim",)
SCALE = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# Hand figures agree with the module's to its six printed digits
PRINTED = 1e-5

# Largest share by which a reduced supply resistance may differ from the unreduced one
RESISTANCE_SHARE = 1e-3


@dataclasses.dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: list

    def param(self, key):
        return value(dict(self.params)[key])


@dataclasses.dataclass
class Netlist:
    ports: list
    devices: list
    resistors: list
    capacitors: list

    def resistor(self, name):
        return next(element for element in self.resistors if element[0] == name)


def value(text):
    match = re.fullmatch(r"([-+0-9.e]+?)(meg|[kmunpf])?", text.lower())
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def read(text):
    # Split a netlist into ports, X devices, resistors and capacitors, each element as written
    netlist = Netlist([], [], [], [])
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() == ".ends":
            continue
        kind = words[0][0].lower()
        if words[0].lower() == ".subckt":
            netlist.ports = words[2:]
        elif kind == "r":
            netlist.resistors.append((words[0], *sorted(words[1:3]), value(words[3])))
        elif kind == "c":
            netlist.capacitors.append((words[0], *sorted(words[1:3]), value(words[3])))
        elif kind == "x":
            at = next(place for place, word in enumerate(words) if word in MODELS)
            params = [tuple(word.split("=", 1)) for word in words[at + 1:]]
            netlist.devices.append(Device(words[0], words[1:at], words[at], params))
    return netlist


class Partition:
    def __init__(self):
        self.parent = {}

    def find(self, item):
        self.parent.setdefault(item, item)
        while self.parent[item] != item:
            item = self.parent[item]
        return item

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def contract(resistors, merge):
    # Rename each node to its merged terminal and drop resistors left inside one
    result = []
    for name, first, second, ohms in resistors:
        first, second = merge.get(first, first), merge.get(second, second)
        if first != second:
            result.append((name, first, second, ohms))
    return result


def reachable(resistors, start):
    # Nodes joined to the start through resistors
    adjacent = collections.defaultdict(set)
    for _, first, second, _ in resistors:
        adjacent[first].add(second)
        adjacent[second].add(first)
    found, queue = {start}, [start]
    while queue:
        for other in adjacent[queue.pop()] - found:
            found.add(other)
            queue.append(other)
    return found


def resistances(resistors, reference, targets):
    # Ground the reference, drive a unit current into each target and read its voltage
    net = reachable(resistors, reference)
    nodes = sorted(net - {reference})
    index = {node: place for place, node in enumerate(nodes)}
    matrix = numpy.zeros((len(nodes), len(nodes)))
    for _, first, second, ohms in resistors:
        if first not in net:
            continue
        for one, other in ((first, second), (second, first)):
            if one in index:
                matrix[index[one], index[one]] += 1 / ohms
                if other in index:
                    matrix[index[one], index[other]] -= 1 / ohms
    currents = numpy.zeros((len(nodes), len(targets)))
    for column, target in enumerate(targets):
        currents[index[target], column] = 1.0
    voltages = numpy.linalg.solve(matrix, currents)
    return {target: voltages[index[target], column] for column, target in enumerate(targets)}


def capacitance_per_net(capacitors, net_of):
    totals = collections.defaultdict(float)
    for _, first, second, farads in capacitors:
        totals[net_of(first)] += farads
        totals[net_of(second)] += farads
    return totals


def drawn(*keys):
    return collections.Counter(reduce.signature(*key) for key in keys)


# Resistor ladder from a port to a one-finger drain

LADDER = """\
* resistor ladder
.subckt ladder out
X0 d g s b sg13_hv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=1u l=0.45u pre_layout=0
Rw0 out n1 10
Rw1 n1 n2 20
Rw2 n2 d 30
Rw3 n2 n3 40
Rw4 d n4 50
Rw5 n4 n5 60
Rw6 n1 n2 20
Cw0 n1 s 1e-15
Cw1 n3 s 2e-15
Cw2 n5 s 3e-15
Cw3 n4 g 4e-15
.ends ladder
"""


def test_ladder_keeps_the_wire_and_eliminates_the_dead_end():
    print("ladder: port to drain kept as a wire, dead end off the drain eliminated, R(out, d) = 50 ohm")
    text, counts = reduce.reduce(LADDER, drawn(("sg13_hv_nmos", 0.45e-6, 1e-6, 1)))
    reduced = read(text)

    # Check the kept and dropped resistors
    kept = {name: (first, second) for name, first, second, _ in reduced.resistors}
    assert kept == {"Rw0": ("n1", "out"), "Rw1": ("n1", "n2"), "Rw2": ("d", "n2"), "Rw3": ("n2", "n3")}
    assert reduced.resistor("Rw1")[3] == pytest.approx(10.0, rel=PRINTED)
    assert counts["kept_resistors"] == 4
    assert counts["inside_terminals"] == 0

    # Take the port to drain resistance in closed form, then solve both netlists
    hand = 10 + 20 * 20 / (20 + 20) + 30
    before = resistances(read(LADDER).resistors, "out", ["d"])["d"]
    after = resistances(reduced.resistors, "out", ["d"])["d"]
    assert before == pytest.approx(hand, rel=1e-9)
    assert after == pytest.approx(hand, rel=PRINTED)

    # Check where each capacitor lands
    landed = {name: (first, second, farads) for name, first, second, farads in reduced.capacitors}
    assert landed.keys() == {"Cw0", "Cw1", "Cw2", "Cw3"}
    assert landed["Cw0"][:2] == ("n1", "s")
    assert landed["Cw1"][:2] == ("n3", "s")
    assert landed["Cw2"][:2] == ("d", "s")
    assert landed["Cw3"][:2] == ("d", "g")
    assert [farads for _, _, farads in landed.values()] == pytest.approx([1e-15, 2e-15, 3e-15, 4e-15])



def test_labelled_net_keeps_its_node():
    print("ladder: a labelled inner net on the dead end keeps its node and its resistors")
    text, _ = reduce.reduce(LADDER, drawn(("sg13_hv_nmos", 0.45e-6, 1e-6, 1)), keep=("n5",))
    reduced = read(text)
    kept = {name: (first, second) for name, first, second, _ in reduced.resistors}
    assert kept["Rw4"] == ("d", "n4")
    assert kept["Rw5"] == ("n4", "n5")
    landed = {name: (first, second) for name, first, second, _ in reduced.capacitors}
    assert landed["Cw2"] == ("n5", "s")


def test_labelled_net_names_its_merged_terminal():
    print("three fingers: a labelled node among the merged drains names the merged drain")
    text, _ = reduce.reduce(THREE_FINGERS, drawn(*THREE_FINGERS_DRAWN), keep=("d2",))
    [device] = [device for device in read(text).devices if device.model in MOS_MODELS]
    assert device.nodes[0] == "d2"


# Three fingers in the order S D S D, the middle one written turned round

THREE_FINGERS = """\
* three-finger unit
.subckt finger3 out in vdd
X3 d1 ga s1 b sg13_hv_pmos ad=0.4p pd=2.6u as=0.7p ps=5.4u w=2u l=0.6u pre_layout=0
X4 s2 gb d1 b sg13_hv_pmos ad=0.2p pd=0.5u as=0.1p ps=0.3u w=2u l=0.6u pre_layout=0
X5 d2 in s2 b sg13_hv_pmos ad=0.35p pd=2.1u as=0.05p ps=0.4u w=2u l=0.6u pre_layout=0
Rw0 d1 d2 2
Rw1 d1 t 3
Rw2 t d2 3
Rw3 d1 m 12
Rw4 d2 m 6
Rw5 m out 25
Rw6 ga gb 7
Rw7 gb in 7
Rw8 s1 vdd 8
Rw9 s2 vdd 8
Rw10 b vdd 5
Cw0 t vdd 1e-15
Cw1 m in 2e-15
.ends finger3
"""

THREE_FINGERS_DRAWN = (("sg13_hv_pmos", 0.6e-6, 2e-6, 3),)


def test_three_fingers_merge_into_one_device():
    print("three fingers S-D-S-D: one device X3 with w=6u ng=3, junctions summed by side, R(d1, out) = 29 ohm")
    text, counts = reduce.reduce(THREE_FINGERS, drawn(*THREE_FINGERS_DRAWN))
    reduced = read(text)

    # Check the merged device, the middle finger's ad landing on the source side
    [device] = [device for device in reduced.devices if device.model in MOS_MODELS]
    assert device.name == "X3"
    assert device.nodes == ["d1", "in", "s1", "b"]
    assert device.param("w") == pytest.approx(6e-6)
    assert device.param("ng") == 3
    assert device.param("l") == pytest.approx(0.6e-6)
    assert dict(device.params)["pre_layout"] == "0"
    assert device.param("ad") == pytest.approx((0.4 + 0.1 + 0.35) * 1e-12)
    assert device.param("pd") == pytest.approx((2.6 + 0.3 + 2.1) * 1e-6)
    assert device.param("as") == pytest.approx((0.7 + 0.2 + 0.05) * 1e-12)
    assert device.param("ps") == pytest.approx((5.4 + 0.5 + 0.4) * 1e-6)

    # Check the straps and gate links dropped and the parallel pairs combined
    kept = {name: (first, second) for name, first, second, _ in reduced.resistors}
    assert kept == {"Rw3": ("d1", "m"), "Rw5": ("m", "out"), "Rw8": ("s1", "vdd"), "Rw10": ("b", "vdd")}
    assert reduced.resistor("Rw3")[3] == pytest.approx(12 * 6 / (12 + 6), rel=PRINTED)
    assert reduced.resistor("Rw8")[3] == pytest.approx(4.0, rel=PRINTED)
    assert counts["inside_terminals"] == 3
    assert {name: (first, second) for name, first, second, _ in reduced.capacitors} == {
        "Cw0": ("d1", "vdd"), "Cw1": ("in", "m")}

    # Take the merged drain to port resistance in closed form, then solve both netlists
    hand = 12 * 6 / (12 + 6) + 25
    merge = {"d2": "d1", "ga": "in", "gb": "in", "s2": "s1"}
    before = resistances(contract(read(THREE_FINGERS).resistors, merge), "out", ["d1"])["d1"]
    after = resistances(reduced.resistors, "out", ["d1"])["d1"]
    assert before == pytest.approx(hand, rel=1e-9)
    assert after == pytest.approx(hand, rel=PRINTED)


def test_merged_device_names_each_parameter_once():
    print("three fingers S-D-S-D: the merged device line names each parameter once")
    text, _ = reduce.reduce(THREE_FINGERS, drawn(*THREE_FINGERS_DRAWN))
    [device] = [device for device in read(text).devices if device.model in MOS_MODELS]
    keys = [key for key, _ in device.params]
    repeated = sorted(key for key in set(keys) if keys.count(key) > 1)
    assert not repeated, f"{device.name} repeats {repeated}"


# Diode-connected unit with a plain group between its drain and gate

DIODE = """\
* diode-connected unit
.subckt diode vss
X0 dn gn vss vss sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=3.5u pre_layout=0
Rw0 dn p1 {drain_side}
Rw1 p1 gn {gate_side}
Rw2 p1 p2 40
Rw3 p2 gn 60
Cw0 p1 vss 5e-15
Cw1 p2 vss 1e-15
.ends diode
"""

DIODE_CASES = [
    # Drain and gate side resistances, then where p1 and p2 land
    (25.0, 30.0, {"p1": "dn", "p2": "gn"}),
    (30.0, 25.0, {"p1": "gn", "p2": "gn"}),
]


@pytest.mark.parametrize("drain_side, gate_side, landing", DIODE_CASES)
def test_diode_group_is_eliminated_and_capacitors_go_to_the_nearer_end(drain_side, gate_side, landing):
    hand = drain_side + gate_side * (40 + 60) / (gate_side + 40 + 60)
    print(f"diode: drain side {drain_side:g} ohm, gate side {gate_side:g} ohm, eliminated to {hand:.4f} ohm, "
          f"p1 to {landing['p1']} and p2 to {landing['p2']}")

    # Eliminate the plain pair directly
    conductances = {("dn", "p1"): 1 / drain_side, ("p1", "gn"): 1 / gate_side, ("p1", "p2"): 1 / 40,
                    ("p2", "gn"): 1 / 60}
    result = reduce.eliminate(["p1", "p2"], ["dn", "gn"], conductances)
    assert result.keys() == {("dn", "gn")}
    assert 1 / result[("dn", "gn")] == pytest.approx(hand, rel=1e-12)

    # Find the nearest boundary node of each plain node
    neighbours = collections.defaultdict(list)
    for (first, second), conductance in conductances.items():
        neighbours[first].append((second, 1 / conductance))
        neighbours[second].append((first, 1 / conductance))
    owner = reduce.nearest({"p1", "p2"}, {"dn", "gn"}, neighbours)
    assert {node: owner[node] for node in ("p1", "p2")} == landing

    # Reduce the whole netlist
    netlist = DIODE.format(drain_side=drain_side, gate_side=gate_side)
    text, _ = reduce.reduce(netlist, drawn(("sg13_hv_nmos", 3.5e-6, 5e-6, 1)))
    reduced = read(text)
    [(name, first, second, ohms)] = reduced.resistors
    assert name in {"Rw0", "Rw1", "Rw2", "Rw3"}
    assert (first, second) == ("dn", "gn")
    assert ohms == pytest.approx(hand, rel=PRINTED)
    assert resistances(read(netlist).resistors, "dn", ["gn"])["gn"] == pytest.approx(hand, rel=1e-9)
    expected = collections.defaultdict(float)
    expected[landing["p1"]] += 5e-15
    expected[landing["p2"]] += 1e-15
    found = {first if second == "vss" else second: farads for _, first, second, farads in reduced.capacitors}
    assert found == pytest.approx(dict(expected))


# Coupling capacitor between two nets whose ends are eliminated

COUPLING = """\
* coupling between two drains
.subckt coupling outa outb vss
X0 da ga sa vss sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1.3u pre_layout=0
X1 db gb sb vss sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1.3u pre_layout=0
Rw5 sa vss 2
Rw6 sb vss 2
Rw0 da pa 15
Rw1 pa qa 15
Rw2 db pb 20
Rw3 da outa 5
Rw4 db outb 5
Cw0 qa pb 7e-15
Cw1 pa gb 2e-15
Cw2 da gb 3e-15
.ends coupling
"""


def test_coupling_capacitor_stays_between_its_two_nets():
    print("coupling: Cw0 from qa to pb lands between da and db at 7 fF, Cw1 and Cw2 join, net totals kept")
    unit = ("sg13_hv_nmos", 1.3e-6, 5e-6, 1)
    text, _ = reduce.reduce(COUPLING, drawn(unit, unit))
    before, reduced = read(COUPLING), read(text)

    # Check the moved and joined capacitors
    landed = {name: (first, second, farads) for name, first, second, farads in reduced.capacitors}
    assert landed.keys() == {"Cw0", "Cw1"}
    assert landed["Cw0"][:2] == ("da", "db")
    assert landed["Cw0"][2] == pytest.approx(7e-15, rel=PRINTED)
    assert landed["Cw1"][:2] == ("da", "gb")
    assert landed["Cw1"][2] == pytest.approx(5e-15, rel=PRINTED)

    # Compare each net's capacitance before and after
    nets = Partition()
    for _, first, second, _ in before.resistors:
        nets.join(first, second)
    totals = capacitance_per_net(before.capacitors, nets.find)
    assert capacitance_per_net(reduced.capacitors, nets.find) == pytest.approx(totals, rel=PRINTED)
    assert totals[nets.find("da")] == pytest.approx(12e-15)


# Refused netlists, each a single change to one good netlist

GOOD = """\
* one finger
.subckt cell out
X0 d g s b sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=3.5u pre_layout=0
Rw0 d out 10
Cw0 d s 1e-15
.ends cell
"""

GOOD_DRAWN = ("sg13_hv_nmos", 3.5e-6, 5e-6, 1)
SECOND_FINGER = "X1 d g s2 b sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l={length} pre_layout=0\n"

FAILURES = [
    ("garbled number", GOOD.replace("out 10", "out 1.0.1"), [GOOD_DRAWN], r"^line 4: '1\.0\.1' is not a number"),
    ("unknown element", GOOD.replace("Cw0", "L0 d out 1n\nCw0"), [GOOD_DRAWN],
     r"^line 5: 'L0 d out 1n' is no element"),
    ("truncated", GOOD.replace(".ends cell\n", ""), [GOOD_DRAWN], r"ends before its \.ends"),
    ("finger in no drawn unit", GOOD, [], r"^line 3: X0 .*belong to no drawn unit"),
    ("drawn unit with no fingers", GOOD, [GOOD_DRAWN, ("sg13_hv_pmos", 1.8e-6, 5e-6, 1)],
     r"no fingers for drawn units: 1 of sg13_hv_pmos l=1\.8u"),
    ("fingers of unlike length", GOOD.replace("Rw0", SECOND_FINGER.format(length="1.3u") + "Rw0"),
     [("sg13_hv_nmos", 3.5e-6, 5e-6, 2)], r"^line 4: X1 has l=1\.3u but X0 .*\(line 3\)"),
    ("ng=2 on a finger", GOOD.replace("pre_layout=0", "ng=2 pre_layout=0"), [GOOD_DRAWN], r"^line 3: X0 has ng=2"),
    ("garbled number on a continued line", GOOD.replace(" w=5u l=3.5u", "\n+ w=5u l=3.5x"), [GOOD_DRAWN],
     r"^line 3: '3\.5x' is not a number"),
    ("non-positive value", GOOD.replace("out 10", "out 0"), [GOOD_DRAWN], r"^line 4: Rw0 .*not positive"),
    ("element joining a node to itself", GOOD.replace("Cw0 d s", "Cw0 d d"), [GOOD_DRAWN],
     r"^line 5: Cw0 joins d to itself"),
    ("wrong field count", GOOD.replace("Rw0 d out 10", "Rw0 d out"), [GOOD_DRAWN],
     r"^line 4: .*not a two-node element"),
    ("element outside the subcircuit", GOOD.replace(".subckt", "Rw9 d out 1\n.subckt"), [GOOD_DRAWN],
     r"^line 2: .*outside the \.subckt"),
    ("element after the subcircuit", GOOD + "Rw9 d out 1\n", [GOOD_DRAWN], r"^line 7: .*after \.ends"),
]


@pytest.mark.parametrize("netlist, units, message", [case[1:] for case in FAILURES],
                         ids=[case[0] for case in FAILURES])
def test_refused_netlist_names_the_fault(request, netlist, units, message):
    print(f"refused: {request.node.callspec.id} stops the reduction with {message!r}")
    with pytest.raises(ReductionError, match=message):
        reduce.reduce(netlist, drawn(*units))


# Cases that an earlier reduction got wrong

MIM_ON_SOURCE = """\
* MIM capacitor on a finger's source
.subckt mim out
X0 db g s b sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=0.45u pre_layout=0
X1 db g s2 b sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=0.45u pre_layout=0
X2 s2 top cap_cmim l=5u w=5u
Rw0 s s2 3
Rw1 s out 4
.ends mim
"""


def test_mim_capacitor_moves_with_the_merged_source():
    print("MIM on a merged source: X2 moves from s2 to the merged source s")
    text, _ = reduce.reduce(MIM_ON_SOURCE, drawn(("sg13_hv_nmos", 0.45e-6, 1e-6, 2)))
    [capacitor] = [device for device in read(text).devices if device.model == "cap_cmim"]
    assert capacitor.nodes == ["s", "top"]


SHARED_GATE = """\
* two units on one gate node
.subckt mirror out
X0 da g sa b sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=0.45u pre_layout=0
X1 db g sb b sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=0.45u pre_layout=0
Rw0 da p1 10
Rw1 p1 g 20
Rw2 db out 5
Cw0 p1 sa 1e-15
.ends mirror
"""


def test_plain_group_on_a_shared_gate_stays_a_wire():
    print("shared gate: the plain node between X0's drain and the gate of X0 and X1 keeps its resistors")
    unit = ("sg13_hv_nmos", 0.45e-6, 1e-6, 1)
    text, _ = reduce.reduce(SHARED_GATE, drawn(unit, unit))
    reduced = read(text)
    kept = {name: (first, second) for name, first, second, _ in reduced.resistors}
    assert kept == {"Rw0": ("da", "p1"), "Rw1": ("g", "p1"), "Rw2": ("db", "out")}
    assert [capacitor[1:3] for capacitor in reduced.capacitors] == [("p1", "sa")]


# Drawn units counted from a GDS

def test_drawn_units_counts_placements_through_the_hierarchy(tmp_path):
    print("drawn units: nmos placed twice directly and once in a row, pmos in a 2 x 3 array and a 2 x 1 array")
    library = gdstk.Library()
    cells = {}
    for name in ("core_tail_unit", "core_load_unit", "core_cap"):
        cells[name] = library.new_cell(name)
        cells[name].add(gdstk.rectangle((0, 0), (2, 5)))
    row = library.new_cell("core_row")
    row.add(gdstk.Reference(cells["core_tail_unit"], (0, 0)), gdstk.Reference(cells["core_cap"], (10, 0)))
    pair = library.new_cell("core_pair")
    pair.add(gdstk.Reference(cells["core_load_unit"], (0, 0)))
    top = library.new_cell("core_top")
    top.add(gdstk.Reference(cells["core_tail_unit"], (0, 0)), gdstk.Reference(cells["core_tail_unit"], (10, 0)),
            gdstk.Reference(row, (0, 20)),
            gdstk.Reference(cells["core_load_unit"], (0, 40), columns=2, rows=3, spacing=(5, 8)),
            gdstk.Reference(pair, (40, 0), columns=2, rows=1, spacing=(5, 0)))
    layout = tmp_path / "core_top.gds"
    library.write_gds(str(layout))

    # Write the requests in two files, as the layout stage does
    core = tmp_path / "core_devices" / "devices" / "devices.json"
    core.parent.mkdir(parents=True)
    core.write_text(json.dumps([
        {"name": "core_tail_unit", "pcell": "nmosHV", "params": {"w": "10u", "l": "0.45u", "ng": "2"}},
        {"name": "core_cap", "pcell": "cmim", "params": {"w": "5u", "l": "5u"}},
    ]))
    loads = tmp_path / "devices" / "devices.json"
    loads.parent.mkdir(parents=True)
    loads.write_text(json.dumps([
        {"name": "core_load_unit", "pcell": "pmosHV", "params": {"w": "20u", "l": "1.8u", "ng": "4"}},
    ]))

    counts = reduce.drawn_units(layout, [core, loads])
    assert counts == collections.Counter({reduce.signature("sg13_hv_nmos", 0.45e-6, 5e-6, 2): 3,
                                          reduce.signature("sg13_hv_pmos", 1.8e-6, 5e-6, 4): 8})
