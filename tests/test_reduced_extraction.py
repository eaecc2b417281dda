# Reduction of the built low-power OTA

import collections
import pathlib

import pytest

from lerk_sizer import drawn_refresh, reduce
from test_reduce import MOS_MODELS, RESISTANCE_SHARE, Partition, capacitance_per_net, contract, read, resistances

# Magic's netlist and the layout of the low-power OTA, which make reduce leaves under build/
ROOT = pathlib.Path(__file__).resolve().parent.parent
EXTRACTION = ROOT / "build" / "fc_ota_lp" / "extracted" / "magic" / "fc_ota_lp.spice"
LAYOUT = ROOT / "build" / "fc_ota_lp" / "gds"


def merged_terminals(netlist):
    # Contract each unit's terminals of one kind on one net, named after a port or the least node
    nets = Partition()
    for _, first, second, _ in netlist.resistors:
        nets.join(first, second)

    # Group fingers that share a diffusion node
    fingers = [device for device in netlist.devices if device.model in MOS_MODELS]
    units = Partition()
    diffusions = {}
    for finger in fingers:
        units.find(finger.name)
        for node in (finger.nodes[0], finger.nodes[2]):
            units.join(finger.name, diffusions.setdefault(node, finger.name))

    # Join terminals by unit, role and net
    terminals = Partition()
    anchors = {}
    roles = {}
    for finger in fingers:
        drain, gate, source, bulk = finger.nodes
        for role, node in (("diffusion", drain), ("diffusion", source), ("gate", gate), ("bulk", bulk)):
            terminals.join(node, anchors.setdefault((units.find(finger.name), role, nets.find(node)), node))
            roles.setdefault(node, set()).add(role)

    # Name each merged terminal
    members = collections.defaultdict(list)
    for node in list(terminals.parent):
        members[terminals.find(node)].append(node)
    merge = {}
    for group in members.values():
        ports = [node for node in group if node in netlist.ports]
        name = ports[0] if ports else min(group)
        merge.update({node: name for node in group})
    diffusion = {merge[node] for node, kinds in roles.items() if "diffusion" in kinds}
    return nets, merge, diffusion


def test_real_extraction_keeps_ports_capacitance_and_supply_resistance():
    text = EXTRACTION.read_text()
    units = reduce.drawn_units(LAYOUT / "fc_ota_lp.gds", sorted(LAYOUT.glob("**/devices.json")))
    reduced_text, counts = reduce.reduce(text, units)
    before, after = read(text), read(reduced_text)
    print(f"fc_ota_lp: {counts['fingers']} fingers into {counts['units']} units, checking ports, device count, "
          f"each net's capacitance and the vdd and vss resistances")

    # Compare ports and device counts
    assert after.ports == before.ports
    assert len(after.devices) < len(before.devices)

    # Check that every node of the reduced netlist is one of Magic's
    nets, merge, diffusion = merged_terminals(before)
    known = {node for _, first, second, _ in before.resistors + before.capacitors for node in (first, second)}
    known |= {node for device in before.devices for node in device.nodes} | set(before.ports)
    assert {node for _, first, second, _ in after.resistors + after.capacitors for node in (first, second)} <= known

    # Compare each net's capacitance
    totals = capacitance_per_net(before.capacitors, nets.find)
    assert capacitance_per_net(after.capacitors, nets.find) == pytest.approx(totals, rel=reduce.CAPACITANCE_SHARE)

    # Solve each supply from its port to every merged diffusion terminal on it
    contracted = contract(before.resistors, merge)
    for port in ("vdd", "vss"):
        targets = sorted(node for node in diffusion if nets.find(node) == nets.find(port) and node != port)
        assert targets, f"no merged diffusion terminal on {port}"
        expected = resistances(contracted, port, targets)
        found = resistances(after.resistors, port, targets)
        for target in targets:
            assert found[target] == pytest.approx(expected[target], rel=RESISTANCE_SHARE), f"{port} to {target}"


def extract_twice(folder, names):
    defines = {"block_layout": str(LAYOUT / "fc_ota_lp.gds")}
    texts = []
    for run in names:
        path = drawn_refresh.extract("fc_ota_lp", "fc_ota_lp", ROOT / "build", defines=defines, to=folder / run,
                                     out=folder / run / "log")
        texts.append(path.read_bytes())
        print(f"{run} extraction: {len(texts[-1])} bytes", flush=True)
    return texts


# Magic's netlist can follow the names of the folders it writes to, and these two names differ in length
@pytest.mark.xfail(reason="lerk:check:extraction_folder_length: folders first and second gave different netlists "
                          "in one environment")
def test_extraction_is_the_same_from_run_to_run(tmp_path):
    print("fc_ota_lp's top cell extracted twice gives the same netlist, byte for byte")
    texts = extract_twice(tmp_path, ("first", "second"))
    assert texts[0] == texts[1]


def test_extraction_into_folders_of_one_length_is_the_same(tmp_path):
    print("fc_ota_lp's top cell extracted twice into folders of names of one length gives the same netlist")
    texts = extract_twice(tmp_path, ("run1", "run2"))
    assert texts[0] == texts[1]
