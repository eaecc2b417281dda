# Cell netlists of the whole OTA

import re

import jinja2
import pytest

from lerk_sizer import netlist

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"
KIT_CELLS = (NMOS, PMOS, "cap_cmim")

PORTS = {
    "fc_pair": "inp inn dp dn tail vss",
    "fc_core": "vdd vss inp inn outp outn ibias cmc vrep",
    "sc_cmfb": "vdd vss outp outn vcm vrep cmc phi1 phi1b phi2 phi2b",
    "fc_ota": "vdd vss inp inn outp outn vcm ibias phi1 phi1b phi2 phi2b",
}


def device(kind, length_um, finger_width_um, fingers):
    return {"device": kind, "l_um": length_um, "finger_width_um": finger_width_um, "fingers": fingers,
            "w_um": finger_width_um * fingers}


def hand_sizing(suffix="_lp"):
    # A sizing of the shape sizing.assemble writes, each role at its own size so that a swap shows
    devices = {
        "pair": device(PMOS, 0.45, 5.0, 24) | {"fingers_per_unit": 6},
        "tail": device(PMOS, 2.5, 5.0, 40),
        "source": device(PMOS, 2.5, 5.0, 21),
        "pcascode": device(PMOS, 0.6, 5.0, 9),
        "ncascode": device(NMOS, 1.3, 5.0, 7),
        "sink": device(NMOS, 3.5, 5.0, 13),
        "sink_cmc": device(NMOS, 3.5, 5.0, 3),
        "bias_n": device(NMOS, 3.5, 5.0, 2),
        "bias_ncascode": device(NMOS, 1.3, 5.0, 1),
        "bias_p": device(PMOS, 2.5, 5.0, 4),
        "bias_pcascode": device(PMOS, 0.6, 5.0, 5),
        "diode_n": device(NMOS, 1.94, 2.0, 1),
        "diode_p": device(PMOS, 0.51, 2.0, 1),
        "switch_n": device(NMOS, 0.45, 2.0, 1),
        "switch_p": device(PMOS, 0.5, 2.0, 1),
    }
    return {
        "design": "fc_ota" + suffix, "suffix": suffix,
        "conditions": {"load_f": 1e-12, "clock_hz": 20e6, "output_common_mode_v": 1.65, "input_common_mode_v": 1.65,
                       "bias_current_a": 20e-6, "current_budget_a": 0.6e-3},
        "devices": devices,
        "currents_a": {"pair": 60e-6, "tail": 120e-6, "output": 60e-6, "sink": 96e-6, "sink_cmc": 24e-6,
                       "bias": 20e-6, "bias_branches": 80e-6},
        "capacitors_f": {"refresh": 10.2e-15, "refresh_excess": 4.9e-15, "sense": 160e-15, "hold": 1.96e-12},
        "pair": {"length_um": 0.45, "finger_width_um": 5.0, "fingers_per_unit": 6, "units": 4, "width_um": 120.0,
                 "drain_current_ua": 60.0, "fingers_by_device": {"A": 6, "B": 6}},
        "capacitor_sides_um": {"refresh": 1.82, "sense": 7.26, "hold": 36.1},
        "capacitor_units": {"refresh": 2, "sense": 2, "hold": 1},
        "nodes_v": {"replica": 0.86},
    }


@pytest.fixture
def written(tmp_path):
    sizing = hand_sizing()
    paths = netlist.write_all(sizing, tmp_path)
    return {path.stem: path.read_text() for path in paths}


def statements(text):
    return [line.split() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]


def subckt_line(text):
    found = [words for words in statements(text) if words[0].lower() == ".subckt"]
    assert len(found) == 1
    return found[0]


def instances(text):
    # Name, nets and model of each instance, the model being the last word before the parameters
    found = {}
    for words in statements(text):
        if words[0][0] not in "xX":
            continue
        plain = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        found[words[0].lower()] = {"nets": plain[:-1], "model": plain[-1], "parameters": parameters}
    return found


def micrometres(value):
    match = re.fullmatch(r"([0-9.]+)u", value)
    assert match, f"{value} is not a size in um"
    return float(match.group(1))


# Cells and their pins

def test_four_cells_with_the_suffix(written):
    print("write_all writes the four cells, each named with _lp")
    assert sorted(written) == ["fc_core_lp", "fc_ota_lp", "fc_pair_lp", "sc_cmfb_lp"]
    for name, text in written.items():
        assert subckt_line(text)[1] == name
        assert re.search(rf"^\.ends {name}$", text, re.MULTILINE)


@pytest.mark.parametrize("base", list(PORTS))
def test_pin_order(written, base):
    print(f"{base}_lp pins in the order {PORTS[base]}")
    assert subckt_line(written[base + "_lp"])[2:] == PORTS[base].split()


def test_no_suffix_for_the_main_design(tmp_path):
    print("cells of a design with an empty suffix carry the plain names")
    paths = netlist.write_all(hand_sizing(""), tmp_path)
    assert sorted(path.stem for path in paths) == ["fc_core", "fc_ota", "fc_pair", "sc_cmfb"]
    assert " fc_pair\n" in (tmp_path / "fc_core.spice").read_text()


# Elements

@pytest.mark.parametrize("base", list(PORTS))
def test_only_kit_devices_and_own_cells(written, base):
    print(f"{base}_lp holds only kit devices and the design's own cells")
    own = set(written)
    for words in statements(written[base + "_lp"]):
        first = words[0].lower()
        assert first[0] not in "rclviegb", f"ideal element {words[0]} in {base}_lp"
        assert first[0] == "x" or first in (".subckt", ".ends"), f"unexpected line {' '.join(words)}"
        if first[0] == "x":
            model = instances(" ".join(words))[first]["model"]
            assert model in KIT_CELLS or model in own, f"{first} of {model}"


def test_mos_instances_have_four_terminals(written):
    print("every MOS instance has drain, gate, source and bulk and a width, length and finger count")
    for name, text in written.items():
        for instance, found in instances(text).items():
            if found["model"] in (NMOS, PMOS):
                assert len(found["nets"]) == 4, f"{name}: {instance}"
                assert set(found["parameters"]) == {"w", "l", "ng"}, f"{name}: {instance}"


# Sizes

@pytest.mark.parametrize("instance, role", [("xsink_p", "sink"), ("xsink_n", "sink"), ("xsink_cmc_p", "sink_cmc"),
                                            ("xsink_cmc_n", "sink_cmc"), ("xreference", "bias_n")])
def test_sink_width_is_fingers_times_finger_width(written, instance, role):
    print(f"{instance} width is its finger width times its finger count")
    size = hand_sizing()["devices"][role]
    parameters = instances(written["fc_core_lp"])[instance]["parameters"]
    fingers = int(parameters["ng"])
    assert fingers == size["fingers"]
    assert micrometres(parameters["w"]) == pytest.approx(size["finger_width_um"] * fingers, abs=1e-9)
    assert micrometres(parameters["l"]) == size["l_um"]


ROLE_INSTANCES = {
    "tail": ["xtail"],
    "source": ["xsource_p", "xsource_n"],
    "pcascode": ["xpcascode_p", "xpcascode_n"],
    "ncascode": ["xncascode_p", "xncascode_n"],
    "sink": ["xsink_p", "xsink_n"],
    "sink_cmc": ["xsink_cmc_p", "xsink_cmc_n"],
    "diode_n": ["xbias_vbnc_diode"],
    "diode_p": ["xbias_vbpc_diode"],
}


@pytest.mark.parametrize("role", list(ROLE_INSTANCES))
def test_core_sizes_follow_their_role(written, role):
    print(f"{role} instances of fc_core_lp carry the {role} size and device")
    size = hand_sizing()["devices"][role]
    found = instances(written["fc_core_lp"])
    for instance in ROLE_INSTANCES[role]:
        assert found[instance]["model"] == size["device"]
        assert found[instance]["parameters"] == {"w": f"{size['w_um']:g}u", "l": f"{size['l_um']:g}u",
                                                 "ng": str(size["fingers"])}


def test_pair_units(written):
    print("fc_pair_lp holds four units of each device at 6 fingers of 5 um")
    found = instances(written["fc_pair_lp"])
    assert len(found) == 8
    for unit in found.values():
        assert unit["model"] == PMOS
        assert unit["parameters"] == {"w": "30u", "l": "0.45u", "ng": "6"}
    gates = sorted((unit["nets"][1], unit["nets"][0]) for unit in found.values())
    assert gates == [("inn", "dn")] * 4 + [("inp", "dp")] * 4


def test_switches_and_capacitors(written):
    print("sc_cmfb_lp switches and capacitors carry the switch sizes and the MIM sides")
    found = instances(written["sc_cmfb_lp"])
    switches = [unit for unit in found.values() if unit["model"] in (NMOS, PMOS)]
    capacitors = {name: unit for name, unit in found.items() if unit["model"] == "cap_cmim"}
    assert len(switches) == 12
    for unit in switches:
        assert unit["parameters"]["l"] == ("0.45u" if unit["model"] == NMOS else "0.5u")

    # Transmission gates on the plate that meets vcm and the outputs, NMOS alone on the vrep and cmc plate
    pmos_nets = sorted(unit["nets"][2] for unit in switches if unit["model"] == PMOS)
    assert pmos_nets == ["outn", "outp", "vcm", "vcm"]
    assert sum(unit["model"] == NMOS for unit in switches) == 8
    assert sorted(capacitors) == ["xrefresh_n1", "xrefresh_n2", "xrefresh_p1", "xrefresh_p2", "xsense_n1",
                                  "xsense_n2", "xsense_p1", "xsense_p2"]
    assert capacitors["xsense_p2"]["parameters"] == {"w": "7.26u", "l": "7.26u"}
    assert capacitors["xrefresh_n1"]["parameters"] == {"w": "1.82u", "l": "1.82u"}


# Connections

def pin_map(cell_text, instance_nets):
    pins = subckt_line(cell_text)[2:]
    assert len(pins) == len(instance_nets)
    return dict(zip(pins, instance_nets))


def test_top_joins_core_and_cmfb(written):
    print("fc_ota_lp instantiates fc_core_lp and sc_cmfb_lp, joined by the inner nets cmc and vrep")
    top = instances(written["fc_ota_lp"])
    assert {name: unit["model"] for name, unit in top.items()} == {"xcore": "fc_core_lp", "xcmfb": "sc_cmfb_lp"}
    core = pin_map(written["fc_core_lp"], top["xcore"]["nets"])
    cmfb = pin_map(written["sc_cmfb_lp"], top["xcmfb"]["nets"])

    # Every pin of both cells lands on the net of its own name
    assert all(pin == net for pin, net in core.items())
    assert all(pin == net for pin, net in cmfb.items())
    ports = set(subckt_line(written["fc_ota_lp"])[2:])
    assert core["cmc"] == cmfb["cmc"] == "cmc" and "cmc" not in ports
    assert core["vrep"] == cmfb["vrep"] == "vrep" and "vrep" not in ports
    assert core["outp"] == cmfb["outp"] == "outp" and core["outn"] == cmfb["outn"] == "outn"


def test_core_places_the_pair_on_its_pins(written):
    print("fc_core_lp places fc_pair_lp with each pin on the net of its name")
    pair = instances(written["fc_core_lp"])["xpair"]
    assert pair["model"] == "fc_pair_lp"
    assert all(pin == net for pin, net in pin_map(written["fc_pair_lp"], pair["nets"]).items())


def test_fold_gives_positive_differential_gain(written):
    print("the drain of the inp device folds into the cascode of outn, so outp - outn rises with inp - inn")
    pair = instances(written["fc_pair_lp"])
    core = instances(written["fc_core_lp"])
    inp_drain = {unit["nets"][0] for unit in pair.values() if unit["nets"][1] == "inp"}
    assert inp_drain == {"dp"}

    # NMOS cascode: drain, gate, source on the fold node, bulk
    cascodes = {unit["nets"][2]: unit["nets"][0] for unit in core.values()
                if unit["model"] == NMOS and unit["nets"][1] == "vbnc" and unit["nets"][0] in ("outp", "outn")}
    assert cascodes == {"dp": "outn", "dn": "outp"}


def test_sinks_share_the_fold_nodes(written):
    print("each fold node carries one mirror sink and one cmc sink")
    core = instances(written["fc_core_lp"])
    for fold in ("dp", "dn"):
        gates = sorted(unit["nets"][1] for unit in core.values()
                       if unit["model"] == NMOS and unit["nets"][0] == fold and unit["nets"][2] == "vss")
        assert gates == ["cmc", "ibias"]


def test_missing_role_fails(tmp_path):
    print("a sizing without the sink_cmc role")
    sizing = hand_sizing()
    del sizing["devices"]["sink_cmc"]
    with pytest.raises(KeyError, match="sink_cmc"):
        netlist.write_all(sizing, tmp_path)


def test_missing_capacitor_side_fails(tmp_path):
    print("a sizing without the sense capacitor's side")
    sizing = hand_sizing()
    del sizing["capacitor_sides_um"]["sense"]
    with pytest.raises(jinja2.UndefinedError, match="sense"):
        netlist.write_all(sizing, tmp_path)


# Bench decks

def test_benches_carry_the_design_values(tmp_path):
    print("bench decks of the hand sizing name its top cell, references and refresh load")
    sizing = hand_sizing()
    paths = netlist.write_benches(sizing, tmp_path)
    assert [path.stem for path in paths] == list(netlist.BENCHES)
    conditions = sizing["conditions"]

    # Compute 1 / (fclk C) from the sizing's own clock, refresh capacitor and what its switches add
    capacitors = sizing["capacitors_f"]
    refresh = 1 / (conditions["clock_hz"] * (capacitors["refresh"] + capacitors["refresh_excess"]))
    assert refresh == pytest.approx(3.3113e6, rel=1e-4)
    for path in paths:
        text = path.read_text()
        assert text.splitlines()[0].startswith("* fc_ota_lp ")
        if path.stem == "cmloop":
            assert re.search(r"^xcore vdd 0 inp inn outp outn ibias cmc_core vrep fc_core_lp$", text, re.M)
            assert re.search(r"^xcmfb vdd 0 outp outn vcm vrep cmc_cmfb phi1 phi1b phi2 phi2b sc_cmfb_lp$", text, re.M)
        else:
            assert re.search(r"^xdut vdd 0 inp inn outp outn vcm ibias phi1 phi1b phi2 phi2b fc_ota_lp$", text, re.M)
        if path.stem not in ("startup", "slew", "settle", "clocked_gain"):
            value = float(re.search(r"^rrefresh_p outp vcm (\S+)$", text, re.M).group(1))
            assert value == pytest.approx(refresh, rel=1e-5)
        assert f"vreference vcm 0 {conditions['output_common_mode_v']:g}" in text
        assert f"ireference vdd ibias {conditions['bias_current_a']:g}" in text


def test_loop_bench_injects_in_anti_phase(tmp_path):
    print("loop bench injects equal and opposite voltages and currents in the two feedback wires")
    text = (netlist.write_benches(hand_sizing(), tmp_path)[0]).read_text()
    assert "vinject_p outp middle_p dc 0 ac 0.5" in text
    assert "vinject_n outn middle_n dc 0 ac -0.5" in text
    assert "alter iinject_p acmag = 0.5" in text
    assert "alter iinject_n acmag = -0.5" in text


def test_clocks_never_overlap(tmp_path):
    print("phase 1 ends before phase 2 starts and phase 2 ends before phase 1 starts again")
    text = [path for path in netlist.write_benches(hand_sizing(), tmp_path) if path.stem == "startup"][0].read_text()

    def pulse(name):
        return [float(value) for value in re.search(rf"^{name} \S+ 0 pulse\((.*)\)$", text, re.M).group(1).split()[2:]]

    # Phase 1 starts high and falls after its width; phase 2 rises at half the period
    delay1, rise1, fall1, rest1, period1 = pulse("vphase1")
    delay2, rise2, fall2, width2, period2 = pulse("vphase2")
    assert period1 == period2 == pytest.approx(1 / 20e6)
    phase1_low = delay1 + fall1
    phase1_high_again = delay1 + fall1 + rest1
    phase2_low = delay2 + rise2 + width2 + fall2
    assert phase1_low < delay2
    assert phase2_low < phase1_high_again
    assert delay2 - phase1_low == pytest.approx(netlist.CLOCK_GAP_S + netlist.CLOCK_EDGE_S, rel=1e-6)


def test_pair_devices_take_their_own_fingers(tmp_path):
    print("device A of the pair at 3 fingers a unit and device B at 6")
    sizing = hand_sizing()
    sizing["pair"]["fingers_by_device"] = {"A": 3, "B": 6}
    text = netlist.write_pair(sizing, tmp_path).read_text()
    for name, gate, width, fingers in re.findall(r"^XM([AB])\S* \S+ (\S+) tail tail sg13_hv_pmos w=(\S+)u l=\S+ "
                                                  r"ng=(\d+)$", text, re.M):
        expected = 3 if name == "A" else 6
        assert (gate, int(fingers), float(width)) == ("inp" if name == "A" else "inn", expected, 5.0 * expected)
    assert len(re.findall(r"^XM", text, re.M)) == 8


@pytest.mark.parametrize("input_v, fails", [(1.65, False), (1.2, True), (1.651, True)])
def test_benches_need_the_input_common_mode_at_vcm(tmp_path, input_v, fails):
    print(f"benches of a design with its inputs at {input_v:g} V and vcm at 1.65 V")
    sizing = hand_sizing()
    sizing["conditions"]["input_common_mode_v"] = input_v
    if fails:
        with pytest.raises(netlist.BenchError, match="input common mode"):
            netlist.write_benches(sizing, tmp_path)
    else:
        assert len(netlist.write_benches(sizing, tmp_path)) == len(netlist.BENCHES)
