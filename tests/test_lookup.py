# Device table lookup against ngspice

import math
import re

import numpy as np
import pytest

from lerk_sizer import lookup, spice, tables

CHARGE = 1.602176634e-19
THERMAL_VOLTAGE_27C = lookup.BOLTZMANN * 300.15 / CHARGE


def analytic_table():
    # A table whose logarithm is linear in every axis, which a cubic piece reproduces exactly
    grid_axes = {"lengths_um": np.array([0.45, 0.7, 1.0, 2.5, 5.5, 10.0]), "finger_widths_um": np.array([2.0, 5.0]),
                 "vgs": tables.sweep_axis(3.3, 0.3), "vds": tables.sweep_axis(3.3, 0.3),
                 "vsb": np.array([0.0, 0.5, 1.0, 1.5])}
    width, length, gate, drain, bulk = np.meshgrid(*(grid_axes[name] for name in
                                                     ("finger_widths_um", "lengths_um", "vgs", "vds", "vsb")),
                                                   indexing="ij")
    contents = {quantity: np.ones(width.shape) for quantity in tables.QUANTITIES}
    contents["ids"] = width * np.exp(2 * gate + 0.5 * drain - 0.3 * bulk) / length
    contents["vth"] = np.full(width.shape, 0.5)
    contents.update(grid_axes, device="sg13_hv_nmos", corner="tt", temperature=27.0)
    contents["junction_v"] = np.array([0.0, 1.0, 2.0])
    for side in ("junction_drain", "junction_source"):
        contents[side] = np.array([[1e-3, 0.8e-3, 0.6e-3], [1e-10, 0.9e-10, 0.8e-10], [2e-10, 1.8e-10, 1.6e-10]])
    return lookup.Table(contents)


def expected_ids(length, gate, drain, bulk, width=5.0):
    return width * math.exp(2 * gate + 0.5 * drain - 0.3 * bulk) / length


# Interpolation

def test_off_grid_value_matches_the_formula():
    print("analytic table at a point between every node")
    table = analytic_table()
    for point in ((1.7, 1.23, 0.77, 0.4), (0.5, 0.05, 3.2, 1.45), (8.0, 2.9, 0.1, 0.0)):
        assert table.at("ids", *point) == pytest.approx(expected_ids(*point), rel=1e-9)
    assert table.at("ids", 1.7, 1.23, 0.77, 0.4, finger_width_um=2.0) == \
        pytest.approx(expected_ids(1.7, 1.23, 0.77, 0.4, width=2.0), rel=1e-9)


def test_query_order_does_not_matter():
    print("two points asked in both orders")
    table = analytic_table()
    forward = table.at("ids", [0.6, 9.0], [0.4, 2.7], [3.0, 0.2], [1.2, 0.1])
    backward = table.at("ids", [9.0, 0.6], [2.7, 0.4], [0.2, 3.0], [0.1, 1.2])
    assert forward[0] != pytest.approx(forward[1])
    assert forward.tolist() == pytest.approx(backward[::-1].tolist(), rel=1e-12)
    assert forward[0] == pytest.approx(table.at("ids", 0.6, 0.4, 3.0, 1.2), rel=1e-12)


@pytest.mark.parametrize("axis, inside, outside", [
    ("L", (0.45, 10.0), (0.449, 10.01)),
    ("VGS", (0.0, 3.3), (-0.001, 3.301)),
    ("VDS", (0.0, 3.3), (-0.001, 3.301)),
    ("VSB", (0.0, 1.5), (-0.001, 1.501)),
])
def test_query_outside_the_grid_fails(axis, inside, outside):
    print(f"{axis} at the table's edges and just past them")
    table = analytic_table()
    index = ["L", "VGS", "VDS", "VSB"].index(axis)
    for value in inside:
        point = [1.0, 1.0, 1.0, 0.5]
        point[index] = value
        assert table.at("ids", *point) == pytest.approx(expected_ids(*point), rel=1e-9)
    for value in outside:
        point = [1.0, 1.0, 1.0, 0.5]
        point[index] = value
        with pytest.raises(tables.TableError, match=f"^{axis} from .* lies outside the table's"):
            table.at("ids", *point)


def test_unknown_finger_width_and_quantity_fail():
    print("finger width and quantity that are not tabled")
    table = analytic_table()
    with pytest.raises(tables.TableError, match="finger width 3 um is not tabled"):
        table.at("ids", 1.0, 1.0, 1.0, finger_width_um=3.0)
    with pytest.raises(tables.TableError, match="unknown quantity 'vdsat'"):
        table.at("vdsat", 1.0, 1.0, 1.0)


# Operating points

def operating_point(device, point, folder, width=5.0, fingers=1, corner="tt"):
    length, vgs, vds, vsb = point
    sign = -1 if device == "sg13_hv_pmos" else 1
    names = ("ids", "gm", "gds", "sid", "sfl")
    deck = "\n".join([
        f"* {device} operating point",
        f".lib cornerMOShv.lib mos_{corner}",
        ".temp 27",
        f"vgate gate 0 {sign * vgs}",
        f"vdrain drain 0 {sign * vds}",
        f"vbulk bulk 0 {-sign * vsb}",
        f"xm0 drain gate 0 bulk {device} w={width:g}u l={length:g}u ng={fingers}",
        ".control",
        "op",
    ] + [f"let {name} = @n.xm0.n{device}[{name}]" for name in names] + [
        f"print {' '.join(names)}",
        ".endc",
        ".end",
    ]) + "\n"
    return spice.values(spice.run(deck, folder, name="op"), names)


def test_off_grid_point_agrees_with_ngspice(tmp_path, typical_tables):
    points = {"sg13_hv_nmos": (1.2, 0.8125, 0.85, 0.3), "sg13_hv_pmos": (0.9, 0.9375, 1.17, 0.45)}
    for device, point in points.items():
        table = lookup.load(device, "tt", 27)
        for width in (5.0, 2.0):
            print(f"{device} at L, VGS, VDS, VSB = {point} with {width:g} um fingers")
            simulated = operating_point(device, point, tmp_path / device, width=width)
            for quantity in ("ids", "gm", "gds"):
                assert table.at(quantity, *point, finger_width_um=width) == \
                    pytest.approx(simulated[quantity], rel=0.01), quantity


def test_gds_over_id_at_two_finger_widths(tmp_path, typical_tables):
    # The same 20 um device drawn as ten 2 um fingers and as four 5 um fingers
    table = lookup.load("sg13_hv_nmos", "tt", 27)
    point = (2.5, 0.8, 0.6, 0.0)
    predicted = {}
    for width, fingers in ((2.0, 10), (5.0, 4)):
        print(f"sg13_hv_nmos 20 um as {fingers} fingers of {width:g} um")
        simulated = operating_point("sg13_hv_nmos", point, tmp_path / f"w{width:g}", width=20.0, fingers=fingers)
        predicted[width] = table.at("gds", *point, finger_width_um=width) / table.at("ids", *point,
                                                                                    finger_width_um=width)
        assert predicted[width] == pytest.approx(simulated["gds"] / simulated["ids"], rel=0.01)

    # Show that one width's table would not do for the other
    assert predicted[2.0] / predicted[5.0] > 1.05


def alternating_current(device, point, drive, folder):
    # Gate and drain currents at 1 MHz with a unit source on the driven terminal
    length, vgs, vds, vsb = point
    sign = -1 if device == "sg13_hv_pmos" else 1
    deck = "\n".join([
        f"* {device} small-signal currents",
        ".lib cornerMOShv.lib mos_tt",
        ".temp 27",
        f"vgate gate 0 dc {sign * vgs}" + (" ac 1" if drive == "gate" else ""),
        f"vdrain drain 0 dc {sign * vds}" + (" ac 1" if drive == "drain" else ""),
        f"vbulk bulk 0 {-sign * vsb}",
        f"xm0 drain gate 0 bulk {device} w=5u l={length:g}u ng=1",
        ".control",
        "ac lin 1 1meg 1meg",
        "let gate_susceptance = imag(i(vgate))",
        "print gate_susceptance",
        ".endc",
        ".end",
    ]) + "\n"
    output = spice.run(deck, folder, name=f"ac_{drive}")
    return spice.values(output, ["gate_susceptance"])["gate_susceptance"] / (2 * math.pi * 1e6)


def test_gate_capacitance_agrees_with_an_ac_run(tmp_path, typical_tables):
    # A source's current flows into its positive node, so the gate-driven reading is -cgg and the drain-driven one +cgd
    points = {"sg13_hv_nmos": (1.2, 0.8125, 0.85, 0.3), "sg13_hv_pmos": (1.0, 1.2, 1.5, 0.0)}
    for device, point in points.items():
        print(f"{device} gate capacitances at L, VGS, VDS, VSB = {point}")
        table = lookup.load(device, "tt", 27)
        total = -alternating_current(device, point, "gate", tmp_path / device)
        drain = alternating_current(device, point, "drain", tmp_path / device)
        # Add the one instance's fringe and gate-bulk overlap, which the per-finger figures leave out
        fringe = {name: table.at(name, *point) for name in ("lp_cfr", "lp_cfrd", "lp_cgbov")}
        assert table.at("cgg", *point) + sum(fringe.values()) == pytest.approx(total, rel=0.05)
        assert table.at("cgd", *point) + fringe["lp_cfrd"] == pytest.approx(drain, rel=0.05)

        # Show that the intrinsic value alone misses the run by more than the tolerance
        intrinsic = total - sum(table.at(name, *point) for name in ("cgsol", "cgdol", "lp_cgbov"))
        assert intrinsic < 0.95 * total


# Junctions

def test_junction_sums_its_parts_at_the_reverse_bias():
    print("junction of 10 um2, 20 um and 10 um of width at 0.5 V, halfway between the tabled 0 and 1 V")
    table = analytic_table()

    # Parts at 0.5 V: 0.9e-3 F/m2, 0.95e-10 F/m and 1.9e-10 F/m
    found = table.junction("drain", 0.5, 10e-12, 20e-6, 10e-6)
    assert found == pytest.approx(0.9e-3 * 10e-12 + 0.95e-10 * 20e-6 + 1.9e-10 * 10e-6, rel=1e-12)


@pytest.mark.parametrize("voltage", [-0.1, 2.1])
def test_junction_outside_the_sweep_fails(voltage):
    print(f"junction at {voltage} V, outside the tabled 0 to 2 V")
    with pytest.raises(tables.TableError, match="outside the tabled"):
        analytic_table().junction("source", voltage, 1e-12, 1e-6, 1e-6)


# The gm/ID view

def test_view_columns_agree_with_an_operating_point(tmp_path, typical_tables):
    print("sg13_hv_nmos view at L 1 um, VDS 1.5 V against an operating point at one tabled VGS")
    view = lookup.load("sg13_hv_nmos", "tt", 27).gm_id_view(1.0, 1.5)
    index = int(np.argmin(abs(view["gm_id"] - 10.0)))
    simulated = operating_point("sg13_hv_nmos", (1.0, float(view["vgs"][index]), 1.5, 0.0), tmp_path)
    assert view["gm_id"][index] == pytest.approx(simulated["gm"] / simulated["ids"], rel=0.01)
    assert view["current_density"][index] == pytest.approx(simulated["ids"] / 5.0, rel=0.01)
    assert view["gm_gds"][index] == pytest.approx(simulated["gm"] / simulated["gds"], rel=0.01)


def test_view_runs_down_from_the_peak():
    print("view of an analytic table whose gm/ID peaks in the middle of the VGS axis")
    table = analytic_table()
    vgs = table.axes["vgs"]
    # Let gm/ID rise to 1.5 V and fall after it
    gm_id = 10 - 4 * (vgs - 1.5) ** 2
    table.data["gm"] = table.data["ids"] * gm_id[None, None, :, None, None]
    view = table.gm_id_view(1.0, 1.5)
    assert view["vgs"][0] == pytest.approx(1.5)
    assert view["gm_id"][0] == pytest.approx(10.0)
    assert np.all(np.diff(view["gm_id"]) < 0)


def test_view_refuses_gm_id_outside_its_span(typical_tables):
    print("gm/ID just inside and just outside the view")
    view = lookup.load("sg13_hv_pmos", "tt", 27).gm_id_view(1.0, 1.5)
    low, high = float(view["gm_id"][-1]), float(view["gm_id"][0])
    assert view.at("gm_id", high) == pytest.approx(high)
    assert view.at("gm_id", low) == pytest.approx(low)
    for value in (high * 1.001, low * 0.999):
        with pytest.raises(tables.TableError, match="outside"):
            view.at("gm_id", value)
    with pytest.raises(tables.TableError, match="unknown column 'ft'"):
        view.at("ft", 10.0)


def test_transit_frequency_agrees_with_current_gain(tmp_path, typical_tables):
    # The frequency where drain over gate current falls to one, with the drain held at AC ground. The
    # crossing lies about 7 percent above gm / (2 pi cgg) because the gate also drives the drain through
    # cdg, so the tolerance is 10 percent, which still tells a missing 2 pi or a wrong capacitance.
    print("sg13_hv_nmos transit frequency at L 1 um, VDS 1.5 V, gm/ID near 10")
    view = lookup.load("sg13_hv_nmos", "tt", 27).gm_id_view(1.0, 1.5)
    index = int(np.argmin(abs(view["gm_id"] - 10.0)))
    deck = "\n".join([
        "* sg13_hv_nmos current gain",
        ".lib cornerMOShv.lib mos_tt",
        ".temp 27",
        f"vgate gate 0 dc {view['vgs'][index]} ac 1",
        "vdrain drain 0 dc 1.5",
        "xm0 drain gate 0 0 sg13_hv_nmos w=5u l=1u ng=1",
        ".control",
        "ac dec 200 1meg 100g",
        "let gain = abs(i(vdrain)) / abs(i(vgate))",
        "meas ac crossing when gain=1 fall=1",
        ".endc",
        ".end",
    ]) + "\n"
    output = spice.run(deck, tmp_path, name="current_gain")
    crossing = float(re.search(r"^crossing\s*=\s*(\S+)", output, re.MULTILINE).group(1))
    assert view["transit_frequency"][index] == pytest.approx(crossing, rel=0.10)


def test_thermal_noise_in_weak_inversion_is_shot_noise(tmp_path, typical_tables):
    # Deep in weak inversion sid = 2 q ID, so sid / (4 kT gm) = 1 / (2 UT gm/ID)
    print("sg13_hv_nmos thermal noise factor at the view's peak gm/ID")
    view = lookup.load("sg13_hv_nmos", "tt", 27).gm_id_view(5.5, 1.5)
    factor = view["thermal_noise_factor"][0]
    assert factor == pytest.approx(1 / (2 * THERMAL_VOLTAGE_27C * view["gm_id"][0]), rel=0.05)


def test_flicker_noise_agrees_with_a_noise_run(tmp_path, typical_tables):
    # Input-referred noise at 1 Hz with a 100 kOhm load, whose own noise is far below the device's
    print("sg13_hv_nmos flicker noise area at L 1 um, VDS 1.5 V, gm/ID near 15")
    table = lookup.load("sg13_hv_nmos", "tt", 27)
    view = table.gm_id_view(1.0, 1.5)
    index = int(np.argmin(abs(view["gm_id"] - 15.0)))
    vgs = float(view["vgs"][index])
    supply = 1.5 + table.at("ids", 1.0, vgs, 1.5) * 1e5
    deck = "\n".join([
        "* sg13_hv_nmos input noise",
        ".lib cornerMOShv.lib mos_tt",
        ".temp 27",
        f"vgate gate 0 dc {vgs} ac 1",
        f"vsupply supply 0 {supply}",
        "rload supply drain 100k",
        "xm0 drain gate 0 0 sg13_hv_nmos w=5u l=1u ng=1",
        ".control",
        "noise v(drain) vgate lin 1 1 1",
        "setplot noise1",
        "let input_noise = inoise_spectrum",
        "print input_noise",
        ".endc",
        ".end",
    ]) + "\n"
    density = spice.values(spice.run(deck, tmp_path, name="noise"), ["input_noise"])["input_noise"]
    assert view["flicker_noise_area"][index] == pytest.approx(density ** 2 * 5.0 * 1.0, rel=0.05)


def test_value_does_not_depend_on_the_other_points(typical_tables):
    # Subthreshold PMOS gm crosses zero at some bulk biases, the hardest case for a shared interpolation
    print("sg13_hv_pmos gm over the VGS axis at once and point by point")
    table = lookup.load("sg13_hv_pmos", "tt", 27)
    gate = np.array([0.1, 0.35, 0.6, 1.2])
    together = table.at("gm", [0.9, 0.9, 0.9, 7.0], gate, [1.5, 1.5, 1.5, 0.3], [0.45, 0.45, 0.45, 1.4])
    alone = [table.at("gm", 0.9, value, 1.5, 0.45) for value in gate[:3]] + [table.at("gm", 7.0, 1.2, 0.3, 1.4)]
    assert together.tolist() == pytest.approx(alone, rel=1e-9)
