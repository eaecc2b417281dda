# Loop zeros and fold pole from the operating point

import math

import pytest

from lerk_sizer import bench_check, netlist, prediction, spice
from test_biased_start import corner, design_files

DESIGN = "fc_ota"
CORNER = "tt"

# Largest share by which the computed fold pole or zeros may differ from the prediction's. The tables land within
# 3 % of the operating point at tt, while a factor of 2 or a reversed sign lands far outside.
FREQUENCY_TOLERANCE = 0.05

# Largest difference between the computed phase margin and the bench's, in degrees
MARGIN_TOLERANCE_DEG = 1.0

QUANTITIES = ("gm", "gmb", "gds", "cds", "css", "cdd", "cdg", "cgd", "cgsol", "cgdol", "cjs", "cjd")

# Devices of the core on the fold node dn, by role, and the node
FOLD_DEVICES = {"ncascode": "xcore.xncascode_p", "sink": "xcore.xsink_p", "sink_cmc": "xcore.xsink_cmc_p"}
FOLD_NODE = "dn"

FEMTO = 1e-15
MEGA = 1e6


def pair_instances(text, node):
    # Name the pair's instances whose drain is on the node, in lower case as ngspice names their vectors
    found = []
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0][0] in "xX" and words[1] == node:
            found.append(words[0].lower())
    if not found:
        raise ValueError(f"no instance of the pair has its drain on {node}")
    return found


def probes(sizing, pair_names):
    # Vector of each probed device, which is the model instance inside the kit's subcircuit
    found = {role: f"@n.xdut.{path}.n{sizing['devices'][role]['device']}" for role, path in FOLD_DEVICES.items()}
    pair_model = sizing["devices"]["pair"]["device"]
    found |= {f"pair_{name}": f"@n.xdut.xcore.xpair.{name}.n{pair_model}" for name in pair_names}
    return found


def probe_lines(probed):
    lines = []
    for label, vector in probed.items():
        lines += [f"let {label}_{quantity} = {vector}[{quantity}]" for quantity in QUANTITIES]
        lines.append("print " + " ".join(f"{label}_{quantity}" for quantity in QUANTITIES))
    return lines


def with_probes(text, lines):
    # Print the operating point straight after the bench's op, while its plot is the current one
    deck = text.splitlines()
    places = [index for index, line in enumerate(deck) if line.strip() == "op"]
    if len(places) != 1:
        raise ValueError(f"the bench has {len(places)} op lines where one is expected")
    return "\n".join(deck[:places[0] + 1] + lines + deck[places[0] + 1:]) + "\n"


def device_figures(output, labels):
    # Read each probed figure, which must be printed exactly once as a number
    values = spice.values(output, [f"{label}_{quantity}" for label in labels for quantity in QUANTITIES])
    return {label: {quantity: values[f"{label}_{quantity}"] for quantity in QUANTITIES} for label in labels}


def probed_loop(folder):
    # Run the loop bench at tt with the operating point of the fold node's devices printed
    sizing, cells, benches = design_files(DESIGN, folder)
    typical = corner(DESIGN, CORNER)
    pair_cell = next(path for path in cells if path.stem == netlist.cell_name(sizing, "fc_pair"))
    pair_names = pair_instances(pair_cell.read_text(), FOLD_NODE)
    assert len(pair_names) == sizing["devices"]["pair"]["instances"]
    probed = probes(sizing, pair_names)
    deck = folder / "loop_probed.sp"
    deck.write_text(with_probes(benches["loop"].read_text(), probe_lines(probed)))
    print(f"loop bench at {CORNER} with {len(probed)} devices probed, pair side {', '.join(pair_names)}")
    output = bench_check.run_bench(deck, typical, cells, folder / "loop")
    return sizing, typical, output, pair_names, device_figures(output, probed)


def computed_figures(found, pair_names):
    # Fold node pole and both zeros from the printed operating point, in rad/s
    for label, figures in found.items():
        print(f"  {label:14s} gm {figures['gm'] * 1e3:.4f} mS, gmb {figures['gmb'] * 1e3:.4f} mS, "
              f"gds {figures['gds'] * 1e6:.3f} uS, cdd {figures['cdd'] / FEMTO:.2f} fF, "
              f"cdg {figures['cdg'] / FEMTO:.2f} fF, cds {figures['cds'] / FEMTO:.2f} fF, "
              f"css {figures['css'] / FEMTO:.2f} fF, cgsol {figures['cgsol'] / FEMTO:.2f} fF, "
              f"cgdol {figures['cgdol'] / FEMTO:.2f} fF, cjs {figures['cjs'] / FEMTO:.2f} fF, "
              f"cjd {figures['cjd'] / FEMTO:.2f} fF")

    # Sum the pair's instances on the fold node
    pair = {quantity: sum(found[f"pair_{name}"][quantity] for name in pair_names) for quantity in QUANTITIES}
    ncascode, sink, sink_cmc = found["ncascode"], found["sink"], found["sink_cmc"]

    # Fold node capacitance
    parts = {
        "pair drains, cdd + cgdol + cjd": pair["cdd"] + pair["cgdol"] + pair["cjd"],
        "sink drain, cdd + cgdol + cjd": sink["cdd"] + sink["cgdol"] + sink["cjd"],
        "sink_cmc drain, cdd + cgdol + cjd": sink_cmc["cdd"] + sink_cmc["cgdol"] + sink_cmc["cjd"],
        "ncascode source, css + cgsol + cjs": ncascode["css"] + ncascode["cgsol"] + ncascode["cjs"],
        "assumed wiring": prediction.WIRE_FOLD_F,
    }
    capacitance = sum(parts.values())
    for part, value in parts.items():
        print(f"  {part:36s} {value / FEMTO:8.2f} fF")
    print(f"  fold node capacitance {capacitance * 1e12:.4f} pF")

    # Fold node conductance. With its drain held by the output's load, the cascode's source takes
    # gm + gmb + gds. The prediction leaves out every gds on the node, here about 2 % of the total.
    cascode = ncascode["gm"] + ncascode["gmb"] + ncascode["gds"]
    others = pair["gds"] + sink["gds"] + sink_cmc["gds"]
    conductance = cascode + others
    print(f"  fold node conductance {cascode * 1e3:.4f} mS into the cascode + {others * 1e6:.2f} uS of the "
          f"other drains = {conductance * 1e3:.4f} mS")

    # Second pole
    second_pole = conductance / capacitance
    print(f"  second pole {conductance * 1e3:.4f} mS / {capacitance * 1e12:.4f} pF / 2 pi = "
          f"{second_pole / (2 * math.pi) / MEGA:.1f} MHz")

    # Check the sense of the channel charge, which a device out of saturation would reverse
    pair_cdg = pair["cdg"] + pair["cgdol"]
    assert pair_cdg > 0, f"the pair's cdg of {pair_cdg / FEMTO:.2f} fF is not positive"
    assert ncascode["cds"] < 0, f"the cascode's cds of {ncascode['cds'] / FEMTO:.2f} fF is not negative"

    # Zeros of the pair and the cascode
    pair_zero = pair["gm"] / pair_cdg
    cascode_zero = cascode / -ncascode["cds"]
    print(f"  pair zero {pair['gm'] * 1e3:.4f} mS / ({pair['cdg'] / FEMTO:.2f} + {pair['cgdol'] / FEMTO:.2f}) fF "
          f"/ 2 pi = {pair_zero / (2 * math.pi) / MEGA:.1f} MHz")
    print(f"  cascode zero {cascode * 1e3:.4f} mS / {-ncascode['cds'] / FEMTO:.2f} fF / 2 pi = "
          f"{cascode_zero / (2 * math.pi) / MEGA:.1f} MHz")
    return {"second_pole_mhz": second_pole / (2 * math.pi) / MEGA,
            "pair_zero_mhz": pair_zero / (2 * math.pi) / MEGA,
            "cascode_zero_mhz": cascode_zero / (2 * math.pi) / MEGA}


def test_fold_pole_and_zeros_match_the_prediction(tmp_path, kit_available, typical_tables):
    print(f"{DESIGN} at {CORNER}: the fold node pole and both zeros computed from the loop bench's operating point, "
          f"against the prediction from the tables")
    sizing, typical, _, pair_names, found = probed_loop(tmp_path)
    computed = computed_figures(found, pair_names)

    # Predict the same corner from the tables
    table_corner = prediction.Corner(typical["process"], typical["temp"], folder=typical_tables)
    predicted = prediction.predict_corner(table_corner, sizing, typical["vdd"],
                                          typical["params"]["cload"])["phases"][1]

    misses = []
    for name, value in computed.items():
        share = predicted[name] / value - 1
        holds = abs(share) <= FREQUENCY_TOLERANCE
        print(f"{name}: computed {value:.1f} MHz, predicted {predicted[name]:.1f} MHz, {share * 100:+.2f} %: "
              f"{'PASS' if holds else 'FAIL'} against {FREQUENCY_TOLERANCE * 100:g} %")
        if not holds:
            misses.append(name)
    assert not misses


def test_computed_margin_matches_the_bench_only_with_the_zeros(tmp_path, kit_available):
    print(f"{DESIGN} at {CORNER}: the phase margin computed at the bench's unity-gain frequency, with and without "
          f"both zeros, against the bench's margin")
    _, _, output, pair_names, found = probed_loop(tmp_path)
    computed = computed_figures(found, pair_names)

    # Take phase 1, the first of the two held phases the bench prints
    gain_db = bench_check.printed(output, "dc_gain_db", 2)[0]
    ugb_mhz = bench_check.printed(output, "ugb_mhz", 2)[0]
    bench_margin = bench_check.printed(output, "pm_deg", 2)[0]
    print(f"bench phase 1: DC gain {gain_db:.3f} dB, unity gain at {ugb_mhz:.2f} MHz, margin {bench_margin:.3f} deg")

    # Place the output pole at the unity-gain frequency over the DC gain
    output_pole_mhz = ugb_mhz / 10 ** (gain_db / 20)
    print(f"  output pole {ugb_mhz:.2f} MHz / {10 ** (gain_db / 20):.1f} = {output_pole_mhz * 1e3:.2f} kHz")

    # Add the lag of each pole and zero at the unity-gain frequency
    lags = {"output pole": output_pole_mhz, "second pole": computed["second_pole_mhz"],
            "pair zero": computed["pair_zero_mhz"], "cascode zero": computed["cascode_zero_mhz"]}
    degrees = {name: math.degrees(math.atan(ugb_mhz / frequency)) for name, frequency in lags.items()}
    for name, lag in degrees.items():
        print(f"  atan({ugb_mhz:.2f} / {lags[name]:.4g}) = {lag:.3f} deg for the {name}")
    with_zeros = 180 - sum(degrees.values())
    without_zeros = 180 - degrees["output pole"] - degrees["second pole"]

    print(f"margin computed {with_zeros:.3f} deg with both zeros, {without_zeros:.3f} deg without, bench "
          f"{bench_margin:.3f} deg")
    print(f"  with the zeros {with_zeros - bench_margin:+.3f} deg from the bench, within "
          f"{MARGIN_TOLERANCE_DEG:g} deg")
    assert abs(with_zeros - bench_margin) <= MARGIN_TOLERANCE_DEG
    print(f"  without them {without_zeros - bench_margin:+.3f} deg, past {MARGIN_TOLERANCE_DEG:g} deg")
    assert abs(without_zeros - bench_margin) > MARGIN_TOLERANCE_DEG


# Picking and parsing

def test_pair_instances_pick_one_side_of_the_pair(tmp_path):
    print("the pair side on dn is the four B instances in lower case, dp the A ones, and a bare node fails")
    _, cells, _ = design_files(DESIGN, tmp_path)
    text = next(path for path in cells if path.stem == "fc_pair").read_text()
    assert pair_instances(text, "dn") == ["xmb01", "xmb02", "xmb10", "xmb13"]
    assert pair_instances(text, "dp") == ["xma00", "xma03", "xma11", "xma12"]
    with pytest.raises(ValueError, match="nofold"):
        pair_instances(text, "nofold")


def test_probes_follow_the_only_op(tmp_path):
    print("the probes go straight after the loop bench's op, and a bench with no op or two of them is refused")
    sizing, _, benches = design_files(DESIGN, tmp_path)
    probed = probes(sizing, ["xmb01"])
    assert probed["ncascode"] == "@n.xdut.xcore.xncascode_p.nsg13_hv_nmos"
    assert probed["pair_xmb01"] == "@n.xdut.xcore.xpair.xmb01.nsg13_hv_pmos"
    lines = probe_lines(probed)
    text = benches["loop"].read_text()
    deck = with_probes(text, lines).splitlines()
    start = deck.index("op") + 1
    assert deck[start:start + len(lines)] == lines
    original = text.splitlines()
    assert deck[start + len(lines)] == original[original.index("op") + 1]
    for broken in (text.replace("\nop\n", "\n"), text.replace("\nop\n", "\nop\nop\n")):
        with pytest.raises(ValueError, match="op lines"):
            with_probes(broken, lines)


def printed_figures(labels, value="1.5e-03"):
    return "".join(f"{label}_{quantity} = {value}\n" for label in labels for quantity in QUANTITIES)


def test_device_figures_read_every_figure_once():
    print("each probed figure is read once as a number")
    found = device_figures("note: op done\n" + printed_figures(["ncascode", "pair_xmb01"]),
                           ["ncascode", "pair_xmb01"])
    assert set(found) == {"ncascode", "pair_xmb01"}
    assert all(figures == dict.fromkeys(QUANTITIES, 1.5e-3) for figures in found.values())


@pytest.mark.parametrize("fault, output", [
    ("missing", printed_figures(["ncascode"]).replace("ncascode_cds = 1.5e-03\n", "")),
    ("garbled", printed_figures(["ncascode"]).replace("ncascode_cds = 1.5e-03", "ncascode_cds = 1.5.0e-03")),
    ("not a number", printed_figures(["ncascode"]).replace("ncascode_cds = 1.5e-03", "ncascode_cds = nan")),
    ("printed twice", printed_figures(["ncascode"]) + "ncascode_cds = 1.5e-03\n"),
])
def test_device_figures_refuse_a_bad_figure(fault, output):
    print(f"a {fault} cds fails the reading")
    with pytest.raises(spice.SpiceError, match="ncascode_cds"):
        device_figures(output, ["ncascode"])
