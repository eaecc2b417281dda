# Small-signal prediction

import math

import numpy as np
import pytest

from lerk_sizer import operating, prediction, spice
from lerk_sizer.prediction import PredictionError

POINT_KEYS = ("current", "vgs", "vds", "vsb", "vdss", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "css", "cds",
              "cdg", "cjs", "cjd", "thermal", "flicker_1hz", "headroom", "length_sensitivity")

VDD = 3.3
CLOAD = 1e-12
FEMTO = 1e-15


def device_point(**figures):
    point = dict.fromkeys(POINT_KEYS, 0.0)
    point.update(figures)
    return point


def half_circuit():
    # One side of the OTA in round numbers; the cascodes' noise must stay out of the input-referred sum
    return {
        "pair": device_point(current=100e-6, gm=1e-3, gds=1e-6, cdd=100 * FEMTO, cjd=50 * FEMTO, cgd=20 * FEMTO,
                             cdg=40 * FEMTO, thermal=4e-24, flicker_1hz=1e-18, length_sensitivity=-4.0),
        "sink": device_point(current=80e-6, gm=0.64e-3, gds=2e-6, cdd=60 * FEMTO, cjd=40 * FEMTO, thermal=3e-24,
                             flicker_1hz=2e-18, length_sensitivity=-1.0),
        "sink_cmc": device_point(current=20e-6, gm=0.16e-3, gds=1e-6, cdd=15 * FEMTO, cjd=10 * FEMTO,
                                 thermal=2e-24, flicker_1hz=1e-18, length_sensitivity=-1.0),
        "source": device_point(current=100e-6, gm=0.5e-3, gds=1e-6, thermal=2e-24, flicker_1hz=3e-18,
                               length_sensitivity=-0.25),
        "ncascode": device_point(gm=0.9e-3, gmb=0.1e-3, gds=1e-6, cgs=260 * FEMTO, css=200 * FEMTO, cds=-50 * FEMTO,
                                 cjs=50 * FEMTO, cdd=30 * FEMTO, cjd=20 * FEMTO, vdss=0.2, thermal=7e-24),
        "pcascode": device_point(gm=0.8e-3, gmb=0.2e-3, gds=2e-6, cdd=40 * FEMTO, cjd=10 * FEMTO, vdss=0.25,
                                 thermal=7e-24),
    }


def small_sizing():
    return {
        "conditions": {"output_common_mode_v": 1.65, "input_common_mode_v": 1.65, "clock_hz": 10e6},
        "capacitors_f": {"refresh": 20 * FEMTO, "refresh_excess": 0.0, "sense": 200 * FEMTO},
        "currents_a": {"pair": 120e-6, "tail": 240e-6, "output": 100e-6, "sink": 180e-6, "sink_cmc": 40e-6,
                       "bias": 20e-6, "bias_branches": 80e-6},
        "devices": {
            "pair": {"device": prediction.PMOS, "w_um": 200.0, "l_um": 0.5, "instances": 4, "fingers": 40},
            "sink": {"device": prediction.NMOS, "w_um": 80.0, "l_um": 1.0, "instances": 1, "fingers": 16},
            "sink_cmc": {"device": prediction.NMOS, "w_um": 20.0, "l_um": 1.0, "instances": 1, "fingers": 4},
            "source": {"device": prediction.PMOS, "w_um": 100.0, "l_um": 4.0, "instances": 1, "fingers": 20},
        },
    }


# Drawn units of each offset role in the small floor plan
UNITS = {"pair": 4, "sink": 8, "sink_cmc": 2, "source": 20}


@pytest.fixture(autouse=True)
def small_floor_plan(monkeypatch):
    monkeypatch.setattr(prediction, "drawn_units", lambda sizing: dict(UNITS))


NODES = {"fold": 0.4, "source": 0.3}

# Fold node: 1 / (2 + 1 + 1 uS) = 250 kohm
FOLD_OHM = 250e3

# NMOS cascode over the fold: ro 1 Mohm, gm + gmb 1 mS, so 1 M + (1 + 1000) 250 k
LOWER_OHM = 1e6 + 1001 * 250e3

# PMOS cascode over the source: ro 500 kohm, gm + gmb 1 mS, source ro 1 Mohm, so 500 k + (1 + 500) 1 M
UPPER_OHM = 500e3 + 501 * 1e6

INTRINSIC_OHM = LOWER_OHM * UPPER_OHM / (LOWER_OHM + UPPER_OHM)

# Refresh capacitor switched at 10 MHz: 1 / (10 MHz x 20 fF) = 5 Mohm
REFRESH_OHM = 1 / (10e6 * 20e-15)
LOADED_OHM = 1 / (1 / INTRINSIC_OHM + 1 / REFRESH_OHM)

# Cascode input resistance ro / (1 + (gm + gmb) ro) = 1 M / 1001, against the fold's 250 k
SHARE = 250e3 / (250e3 + 1e6 / 1001)


def two_pole_unity(gain, first, second, zeros=(math.inf, math.inf)):
    # |A|^2 = 1 is a quadratic in w^2, with two poles and two zeros:
    # w^4 (1 / (p1 p2)^2 - A^2 / (z1 z2)^2) + w^2 (1 / p1^2 + 1 / p2^2 - A^2 (1 / z1^2 + 1 / z2^2)) + 1 - A^2 = 0
    a = 1 / (first * second) ** 2 - gain ** 2 / (zeros[0] * zeros[1]) ** 2
    b = 1 / first ** 2 + 1 / second ** 2 - gain ** 2 * (1 / zeros[0] ** 2 + 1 / zeros[1] ** 2)
    c = 1 - gain ** 2
    return math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))


# Output resistance

def test_lower_and_upper_resistances():
    print("output resistance of the NMOS and PMOS cascode stacks against the closed form")
    found = prediction.output_resistance(half_circuit(), None)
    assert found["fold"] == pytest.approx(FOLD_OHM, rel=1e-12)
    assert found["lower"] == pytest.approx(251.25e6, rel=1e-12)
    assert found["upper"] == pytest.approx(501.5e6, rel=1e-12)


def test_intrinsic_resistance_is_the_parallel_stacks():
    print("intrinsic output resistance, both stacks in parallel, no refresh load")
    found = prediction.output_resistance(half_circuit(), None)

    # 251.25 M x 501.5 M / 752.75 M = 167.39 Mohm
    assert found["intrinsic"] == pytest.approx(167.3887e6, rel=1e-6)
    assert found["loaded"] == found["intrinsic"]


def test_refresh_resistance_loads_the_output():
    print("output resistance with the 5 Mohm of the switched refresh capacitor in parallel")
    found = prediction.output_resistance(half_circuit(), REFRESH_OHM)

    # 1 / (1 / 167.39 M + 1 / 5 M) = 4.855 Mohm
    assert found["loaded"] == pytest.approx(4.85498e6, rel=1e-5)
    assert found["intrinsic"] == pytest.approx(INTRINSIC_OHM, rel=1e-12)


def test_share_of_signal_current():
    print("share of the pair's signal current that enters the NMOS cascode")
    found = prediction.output_resistance(half_circuit(), None)

    # 250 k / (250 k + 999 ohm) = 0.99602, times the pair's 1 mS
    assert SHARE == pytest.approx(0.996019, rel=1e-6)
    assert found["transconductance"] == pytest.approx(1e-3 * SHARE, rel=1e-12)


# Unity-gain frequency

def test_one_pole_unity_gain_is_gain_times_pole():
    print("unity gain with the second pole far away is gain x first pole")
    omega = prediction.unity_gain(1e4, (1e3, 1e15))
    assert omega == pytest.approx(1e4 * 1e3, rel=1e-3)


def test_two_pole_unity_gain_against_closed_form():
    print("unity gain of two poles against the closed-form root of |A(jw)| = 1")

    # Gain x first pole lands on the second pole, so the second pole pulls the crossing down to 0.786 of it
    omega = prediction.unity_gain(1000, (1e4, 1e7))
    assert omega == pytest.approx(two_pole_unity(1000, 1e4, 1e7), rel=1e-9)
    assert omega == pytest.approx(7.862e6, rel=1e-3)


def test_zeros_lift_the_unity_gain_frequency():
    print("unity gain of two poles and two right-half-plane zeros against the closed-form root")
    omega = prediction.unity_gain(1000, (1e4, 1e7), (2e7, 4e7))
    assert omega == pytest.approx(two_pole_unity(1000, 1e4, 1e7, (2e7, 4e7)), rel=1e-9)
    assert omega > prediction.unity_gain(1000, (1e4, 1e7))


def test_zeros_that_hold_the_gain_above_one_fail():
    print("zeros that lift the gain as fast as the poles lower it")
    with pytest.raises(PredictionError, match="never falls to unity"):
        prediction.unity_gain(1000, (1e4, 1e7), (1e5, 1e6))


def test_phase_lag_of_poles_and_zeros():
    print("each pole and right-half-plane zero lags by its arctangent, 45 degrees at its own frequency")
    assert prediction.phase_lag(1e6, (1e6,), ()) == pytest.approx(45.0, abs=1e-12)
    assert prediction.phase_lag(1e6, (1e6,), (1e6,)) == pytest.approx(90.0, abs=1e-12)


@pytest.mark.parametrize("gain", [0.0, 0.5, 1.0])
def test_gain_of_one_or_less_fails(gain):
    print(f"unity gain of a DC gain of {gain}")
    with pytest.raises(PredictionError, match="never reaches unity"):
        prediction.unity_gain(gain, (1e3, 1e9))


def test_gain_just_above_one_passes():
    print("unity gain of a DC gain of 1.001")
    omega = prediction.unity_gain(1.001, (1e3, 1e9))

    # |A| = 1 at w = p1 sqrt(1.001^2 - 1) = 0.0447 p1
    assert omega == pytest.approx(1e3 * math.sqrt(1.001 ** 2 - 1), rel=1e-6)


# Figures of one corner

def phase_figures(phase):
    return prediction.figures(half_circuit(), NODES, small_sizing(), VDD, CLOAD, phase)


def output_load(phase):
    # Load, sense, refresh in phase 2, the pair's gate-drain capacitance times gm_pair / gm_cascode = 1, both
    # cascode drains and the wiring
    refresh = 20 * FEMTO if phase == 2 else 0.0
    return CLOAD + 200 * FEMTO + refresh + 20 * FEMTO + 50 * FEMTO + 50 * FEMTO + prediction.WIRE_OUTPUT_F


# Pair, both sinks, the cascode's source side, its css and not its cgs, and the wiring
FOLD_LOAD = 150 * FEMTO + 100 * FEMTO + 25 * FEMTO + 250 * FEMTO + prediction.WIRE_FOLD_F

# Pair zero 1 mS / 40 fF = 25 Grad/s, cascode zero 1 mS / 50 fF = 20 Grad/s
ZEROS = (25e9, 20e9)


def test_gains():
    print("DC gain and intrinsic gain of the hand-made half circuit")
    found = phase_figures(1)

    # 0.996 mS x 4.855 Mohm = 4836, or 73.69 dB
    assert found["dc_gain_db"] == pytest.approx(20 * math.log10(1e-3 * SHARE * LOADED_OHM), abs=1e-9)
    assert found["dc_gain_db"] == pytest.approx(73.689, abs=1e-3)
    assert found["intrinsic_gain_db"] == pytest.approx(20 * math.log10(1e-3 * SHARE * INTRINSIC_OHM), abs=1e-9)
    assert found["output_resistance_mohm"] == pytest.approx(LOADED_OHM / 1e6, rel=1e-12)


def test_switches_add_to_the_refresh_load():
    print("20 fF from the CMFB switches on top of the 20 fF refresh capacitor halve its 5 Mohm")
    sizing = small_sizing()
    sizing["capacitors_f"]["refresh_excess"] = 20 * FEMTO
    found = prediction.figures(half_circuit(), NODES, sizing, VDD, CLOAD, 1)

    # 1 / (1 / 167.39 M + 1 / 2.5 M) = 2.463 Mohm
    loaded = 1 / (1 / INTRINSIC_OHM + 2 / REFRESH_OHM)
    assert found["output_resistance_mohm"] == pytest.approx(2.46321, rel=1e-4)
    assert found["dc_gain_db"] == pytest.approx(20 * math.log10(1e-3 * SHARE * loaded), abs=1e-9)


@pytest.mark.parametrize("phase", [1, 2])
def test_bandwidth_and_phase_margin(phase):
    print(f"UGB, second pole and phase margin in phase {phase}")
    found = phase_figures(phase)
    gain = 1e-3 * SHARE * LOADED_OHM
    first = 1 / (LOADED_OHM * output_load(phase))

    # Cascode gm + gmb over the fold: 1 mS / 545 fF = 1.835 Grad/s
    second = 1e-3 / FOLD_LOAD
    assert FOLD_LOAD == pytest.approx(545 * FEMTO, rel=1e-12)
    omega = two_pole_unity(gain, first, second, ZEROS)
    assert found["ugb_mhz"] == pytest.approx(omega / (2 * math.pi) / 1e6, rel=1e-6)
    assert found["second_pole_mhz"] == pytest.approx(second / (2 * math.pi) / 1e6, rel=1e-12)
    assert found["pair_zero_mhz"] == pytest.approx(ZEROS[0] / (2 * math.pi) / 1e6, rel=1e-12)
    assert found["cascode_zero_mhz"] == pytest.approx(ZEROS[1] / (2 * math.pi) / 1e6, rel=1e-12)
    margin = 180 - sum(math.degrees(math.atan(omega / frequency)) for frequency in (first, second, *ZEROS))
    assert found["pm_deg"] == pytest.approx(margin, abs=1e-4)
    assert found["output_load_pf"] == pytest.approx(output_load(phase) * 1e12, rel=1e-12)


def test_phase_one_figures_by_hand():
    print("phase 1 UGB and phase margin against the worked numbers")
    found = phase_figures(1)

    # 1350 fF on 4.855 Mohm gives p1 = 152.6 krad/s. The crossing is 110.0 MHz, 691.1 Mrad/s, where the output
    # pole lags 89.99 degrees, the fold pole 20.63, the pair's zero 1.58 and the cascode's zero 1.98, so 65.81 remain
    assert output_load(1) == pytest.approx(1350 * FEMTO, rel=1e-12)
    assert found["ugb_mhz"] == pytest.approx(109.994, rel=1e-4)
    assert found["pm_deg"] == pytest.approx(65.811, abs=1e-3)


def test_noise_density():
    print("input-referred noise at 1 MHz from the pair, both sinks and the source")
    found = phase_figures(1)

    # Thermal plus flicker / 1 MHz: pair 4 + 1, sink 3 + 2, sink_cmc 2 + 1, source 2 + 3, in 1e-24 A^2/Hz
    total = (5 + 5 + 3 + 5) * 1e-24

    # sqrt(2 x 18e-24) / 1 mS = 6 nV/rtHz
    assert math.sqrt(2 * total) / 1e-3 == pytest.approx(6e-9, rel=1e-12)
    assert found["vn_1mhz_nv"] == pytest.approx(6.0, rel=1e-9)


@pytest.mark.parametrize("phase", [1, 2])
def test_slew_rate(phase):
    print(f"slew rate on the output load of phase {phase}")
    found = phase_figures(phase)

    # The 100 uA output branch is the lesser: 200 uA / 1.35 pF = 148.1 V/us in phase 1
    assert found["sr_v_us"] == pytest.approx(2 * 100e-6 / output_load(phase) / 1e6, rel=1e-12)
    if phase == 1:
        assert found["sr_v_us"] == pytest.approx(148.148, rel=1e-5)


def test_slew_rate_takes_the_lesser_current():
    print("slew rate when the pair carries less than the output branch")
    sizing = small_sizing()
    sizing["currents_a"]["pair"] = 80e-6
    found = prediction.figures(half_circuit(), NODES, sizing, VDD, CLOAD, 1)
    assert found["sr_v_us"] == pytest.approx(2 * 80e-6 / (1350 * FEMTO) / 1e6, rel=1e-12)


def test_output_swing():
    print("differential swing with both cascodes held in saturation")
    found = phase_figures(1)

    # Top: 3.3 - 0.3 - 0.25 = 2.75 V, 1.1 V above vcm; bottom: 0.4 + 0.2 = 0.6 V, 1.05 V below vcm
    assert found["vpp_diff"] == pytest.approx(4 * 1.05, abs=1e-12)


def test_output_swing_limited_at_the_top():
    print("differential swing when the PMOS side runs out first")
    found = prediction.figures(half_circuit(), NODES, small_sizing(), 3.0, CLOAD, 1)

    # Top: 3.0 - 0.3 - 0.25 = 2.45 V, 0.8 V above vcm
    assert found["vpp_diff"] == pytest.approx(4 * 0.8, abs=1e-12)


def test_supply_current():
    print("supply current of tail, both output branches, bias branches and bias")
    found = phase_figures(1)

    # 240 + 2 x 100 + 80 + 20 uA = 0.54 mA
    assert found["idd_ma"] == pytest.approx(0.54, rel=1e-12)


# Mismatch of one instance in round numbers: threshold V um, current factor um, width and length um
COEFFICIENTS = {prediction.NMOS: {"threshold": 7e-3, "factor": 5e-3, "width": 3e-3, "length": 3e-3},
                prediction.PMOS: {"threshold": 4.5e-3, "factor": 4e-3, "width": 3e-3, "length": 3e-3}}


def test_offset_sigma(monkeypatch):
    print("offset sigma of pair, sinks and sources from the kit's mismatch model, against the closed form")
    monkeypatch.setattr(prediction, "kit_mismatch", lambda: COEFFICIENTS)
    found = phase_figures(1)

    # Pair device, 200/0.5 um in 4 instances at 100 uA with gm/ID 10: threshold 10 x 4.5 mV / 10 = 4.5e-3,
    # factor 4e-3 / 10 = 4e-4, width 3 nm / 50 um / 2 = 3e-5, length 4 / um x 3 nm / 2 = 6e-3
    pair = 100e-6 * math.sqrt(4.5e-3 ** 2 + 4e-4 ** 2 + 3e-5 ** 2 + 6e-3 ** 2)

    # Sink, 80/1 um at 80 uA with gm/ID 8: threshold 8 x 7 mV / sqrt(80), factor 5e-3 / sqrt(80),
    # width 3 nm / 80 um, length 1 / um x 3 nm
    sink = 80e-6 * math.sqrt((8 * 7e-3) ** 2 / 80 + 5e-3 ** 2 / 80 + (3e-3 / 80) ** 2 + 3e-3 ** 2)

    # CMFB sink, 20/1 um at 20 uA with gm/ID 8
    sink_cmc = 20e-6 * math.sqrt((8 * 7e-3) ** 2 / 20 + 5e-3 ** 2 / 20 + (3e-3 / 20) ** 2 + 3e-3 ** 2)

    # Source, 100/4 um at 100 uA with gm/ID 5: threshold 5 x 4.5 mV / 20, factor 4e-3 / 20, width 3 nm / 100 um,
    # length 0.25 / um x 3 nm
    source = 100e-6 * math.sqrt((5 * 4.5e-3 / 20) ** 2 + (4e-3 / 20) ** 2 + (3e-3 / 100) ** 2 + 7.5e-4 ** 2)

    # 0.751, 0.557, 0.259 and 0.137 uA, root-sum-square 0.980 uA, both sides over the pair's 1 mS: 1.386 mV
    expected = math.sqrt(2) * math.sqrt(pair ** 2 + sink ** 2 + sink_cmc ** 2 + source ** 2) / 1e-3
    assert found["vos_sigma_instance_mv"] == pytest.approx(expected * 1e3, rel=1e-12)
    assert found["vos_sigma_instance_mv"] == pytest.approx(1.3857, rel=1e-3)


def test_offset_sigma_of_units_and_fingers(monkeypatch):
    print("offset sigma with a length and width draw for each drawn unit and for each finger")
    monkeypatch.setattr(prediction, "kit_mismatch", lambda: COEFFICIENTS)
    found = phase_figures(1)

    def spread(current, gm_id, threshold, factor, area, width, sensitivity, draws):
        return current * math.sqrt((gm_id * threshold) ** 2 / area + factor ** 2 / area
                                   + (3e-3 / (width / draws)) ** 2 / draws + (sensitivity * 3e-3) ** 2 / draws)

    def sigma(draws):
        errors = [spread(100e-6, 10, 4.5e-3, 4e-3, 100, 200, 4, draws["pair"]),
                  spread(80e-6, 8, 7e-3, 5e-3, 80, 80, 1, draws["sink"]),
                  spread(20e-6, 8, 7e-3, 5e-3, 20, 20, 1, draws["sink_cmc"]),
                  spread(100e-6, 5, 4.5e-3, 4e-3, 400, 100, 0.25, draws["source"])]
        return math.sqrt(2) * math.sqrt(sum(error ** 2 for error in errors)) / 1e-3 * 1e3

    # Units: the pair's four, eight sink units, two CMFB sink units and 20 source units
    assert found["vos_sigma_mv"] == pytest.approx(sigma(UNITS), rel=1e-12)

    # Fingers: 40, 16, 4 and 20
    fingers = {"pair": 40, "sink": 16, "sink_cmc": 4, "source": 20}
    assert found["vos_sigma_finger_mv"] == pytest.approx(sigma(fingers), rel=1e-12)

    # The pair's length term of 6e-3 at four draws falls to 1.9e-3 at 40, so the pair's error falls from 0.751 to
    # 0.490 uA, and with the sinks' 0.506 and 0.253 uA and the source's 0.116 uA the finger form reads 1.072 mV
    assert found["vos_sigma_finger_mv"] < found["vos_sigma_mv"] < found["vos_sigma_instance_mv"]
    assert found["vos_sigma_finger_mv"] == pytest.approx(1.0719, rel=1e-3)


def test_offset_length_term_shrinks_with_instances(monkeypatch):
    print("the pair's length term over 4 instances is half that of one instance")
    monkeypatch.setattr(prediction, "kit_mismatch", lambda: COEFFICIENTS)
    point = half_circuit()["pair"]
    size = {"device": prediction.PMOS, "w_um": 200.0, "l_um": 0.5, "instances": 1}
    only_length = {prediction.PMOS: {"threshold": 0.0, "factor": 0.0, "width": 0.0, "length": 3e-3}}
    one = prediction.current_spread(point, size, only_length[prediction.PMOS])
    four = prediction.current_spread(point, dict(size, instances=4), only_length[prediction.PMOS])
    assert one == pytest.approx(100e-6 * 4 * 3e-3, rel=1e-12)
    assert four == pytest.approx(one / 2, rel=1e-12)


@pytest.mark.parametrize("role, key, value", [("pair", "cdg", -40 * FEMTO), ("ncascode", "cds", 50 * FEMTO),
                                              ("ncascode", "cds", 0.0)])
def test_channel_charge_of_the_wrong_sense_fails(role, key, value):
    print(f"figures with the {role}'s {key} at {value / FEMTO:g} fF")
    points = half_circuit()
    points[role][key] = value
    with pytest.raises(PredictionError, match="out of saturation"):
        prediction.figures(points, NODES, small_sizing(), VDD, CLOAD, 1)


# Diffusions of the kit's subcircuit, in um: end z1 0.34, shared z2 0.38

@pytest.mark.parametrize("fingers, drain, source", [
    # Odd, 21 fingers of 5 um: both sides 5 x (0.34 + 10 x 0.38) = 20.7 um2, 2 x (5 x 11 + 0.34 + 3.8) = 118.28 um
    (21, (20.7, 118.28), (20.7, 118.28)),
    # Even, 88 fingers: drain 5 x 0.38 / 2 x 88 = 83.6 um2 and (5 + 0.38) x 88 = 473.44 um, source
    # 5 x (0.68 + 43 x 0.38) = 85.1 um2 and 2 x (5 x 45 + 0.68 + 43 x 0.38) = 484.04 um
    (88, (83.6, 473.44), (85.1, 484.04)),
    # One finger: both sides 5 x 0.34 = 1.7 um2 and 2 x (5 + 0.34) = 10.68 um
    (1, (1.7, 10.68), (1.7, 10.68)),
])
def test_diffusions_as_the_kit_computes_them(kit_available, fingers, drain, source):
    print(f"diffusions of one NMOS instance of {fingers} fingers of 5 um")
    found = prediction.diffusions({"device": prediction.NMOS, "finger_width_um": 5.0, "fingers": fingers,
                                   "instances": 1})
    assert found["drain"] == pytest.approx((drain[0] * 1e-12, drain[1] * 1e-6), rel=1e-9)
    assert found["source"] == pytest.approx((source[0] * 1e-12, source[1] * 1e-6), rel=1e-9)


def test_fingers_that_do_not_split_into_instances_fail(kit_available):
    print("diffusions of 21 fingers in 4 instances")
    with pytest.raises(PredictionError, match="don't split"):
        prediction.diffusions({"device": prediction.PMOS, "finger_width_um": 5.0, "fingers": 21, "instances": 4})


def test_kit_mismatch_is_read(kit_available):
    print("the kit's one-sigma mismatch parameters of both thick-oxide devices")
    found = prediction.kit_mismatch()
    assert found[prediction.NMOS]["threshold"] == pytest.approx(7e-3)
    assert found[prediction.PMOS]["threshold"] == pytest.approx(4.5e-3)
    assert found[prediction.PMOS]["length"] == pytest.approx(3e-3)


def test_refresh_capacitor_loads_only_phase_two():
    print("phase 2 output load is phase 1's plus the refresh capacitor, with no more bandwidth")
    first, second = phase_figures(1), phase_figures(2)
    assert second["output_load_pf"] - first["output_load_pf"] == pytest.approx(20e-3, rel=1e-9)
    assert second["ugb_mhz"] <= first["ugb_mhz"]
    assert second["dc_gain_db"] == first["dc_gain_db"]


# Worst of both phases

def both_phases(first, second):
    phases = {1: dict.fromkeys(prediction.WORST, 1.0), 2: dict.fromkeys(prediction.WORST, 1.0)}
    for name, value in first.items():
        phases[1][name] = value
    for name, value in second.items():
        phases[2][name] = value
    return phases


def test_worst_when_phase_one_is_worse():
    print("worst of both phases, phase 1 worse")
    worst = prediction.worst_of(both_phases({"ugb_mhz": 40.0, "vn_1mhz_nv": 9.0}, {"ugb_mhz": 50.0, "vn_1mhz_nv": 8.0}))
    assert worst["ugb_mhz"] == 40.0
    assert worst["vn_1mhz_nv"] == 9.0


def test_worst_when_phase_two_is_worse():
    print("worst of both phases, phase 2 worse")
    worst = prediction.worst_of(both_phases({"ugb_mhz": 50.0, "vn_1mhz_nv": 8.0}, {"ugb_mhz": 40.0, "vn_1mhz_nv": 9.0}))
    assert worst["ugb_mhz"] == 40.0
    assert worst["vn_1mhz_nv"] == 9.0


def test_worst_senses():
    print("each figure's worst sense: margins and gains low, noise, current, offset and load high")
    highest = {"vn_1mhz_nv", "idd_ma", "vos_sigma_mv", "vos_sigma_instance_mv", "vos_sigma_finger_mv",
               "output_load_pf"}
    assert {name for name, pick in prediction.WORST.items() if pick is max} == highest
    assert set(prediction.WORST) == set(phase_figures(1))


def test_worst_of_a_missing_figure_fails():
    print("worst of phases where one lacks a figure")
    phases = both_phases({}, {})
    del phases[2]["pm_deg"]
    with pytest.raises(KeyError, match="pm_deg"):
        prediction.worst_of(phases)


# Missing and degenerate inputs

@pytest.mark.parametrize("role, key", [("ncascode", "gmb"), ("sink_cmc", "gds"), ("source", "gds"),
                                       ("pcascode", "gm")])
def test_missing_key_in_output_resistance_fails(role, key):
    print(f"output resistance without {role} {key}")
    points = half_circuit()
    del points[role][key]
    with pytest.raises(KeyError, match=key):
        prediction.output_resistance(points, None)


@pytest.mark.parametrize("role, key", [("ncascode", "vdss"), ("pair", "flicker_1hz"), ("pcascode", "cjd"),
                                       ("sink", "cdd")])
def test_missing_key_in_figures_fails(role, key):
    print(f"figures without {role} {key}")
    points = half_circuit()
    del points[role][key]
    with pytest.raises(KeyError, match=key):
        prediction.figures(points, NODES, small_sizing(), VDD, CLOAD, 1)


def test_missing_role_fails():
    print("figures without a sink_cmc point")
    points = half_circuit()
    del points["sink_cmc"]
    with pytest.raises(KeyError, match="sink_cmc"):
        prediction.figures(points, NODES, small_sizing(), VDD, CLOAD, 1)


def test_zero_gain_fails():
    print("figures of a pair with no transconductance")
    points = half_circuit()
    points["pair"]["gm"] = 0.0
    with pytest.raises(PredictionError, match="never reaches unity"):
        prediction.figures(points, NODES, small_sizing(), VDD, CLOAD, 1)


# Against ngspice

NMOS_SIZE = {"device": prediction.NMOS, "l_um": 1.0, "finger_width_um": 5.0, "fingers": 10}


def single_points(gates, drains, fingers):
    count = len(gates)
    return {"length_um": np.full(count, 1.0), "finger_width_um": np.full(count, 5.0), "fingers": np.full(count, fingers),
            "vgs": np.asarray(gates, dtype=float), "vds": np.asarray(drains, dtype=float), "vsb": np.zeros(count)}


def test_small_signal_against_an_operating_point(kit_available, tmp_path):
    print("small_signal of 10 x 5 um / 1 um NMOS at 100 uA, VDS 1 V, against ngspice's operating point")
    corner = prediction.Corner("tt", 27)
    found = prediction.small_signal(corner, NMOS_SIZE, 100e-6, 1.0, 0.0)
    simulated = operating.simulate(prediction.NMOS, "tt", 27, single_points([found["vgs"]], [1.0], 10), tmp_path,
                                   "small signal", ("ids", "gm", "gds"))
    print(f"table gm {found['gm'] * 1e3:.4f} mS, gds {found['gds'] * 1e6:.4f} uS at VGS {found['vgs']:.4f} V; "
          f"ngspice {simulated['gm'][0] * 1e3:.4f} mS, {simulated['gds'][0] * 1e6:.4f} uS, "
          f"{simulated['ids'][0] * 1e6:.2f} uA")
    assert simulated["ids"][0] == pytest.approx(100e-6, rel=0.02)
    assert found["gm"] == pytest.approx(simulated["gm"][0], rel=0.02)
    assert found["gds"] == pytest.approx(simulated["gds"][0], rel=0.02)
    assert found["headroom"] == pytest.approx(1.0 - found["vdss"], abs=1e-12)


def test_diode_gate_voltage_against_an_operating_point(kit_available, tmp_path):
    print("diode gate voltage of one 5 um / 1 um NMOS finger at 10 uA against ngspice with drain on gate")
    corner = prediction.Corner("tt", 27)
    gate = corner.gate_voltage(prediction.NMOS, 1.0, 5.0, 10e-6)

    # Bracket the gate with diode points 10 mV apart and read where ngspice carries 10 uA
    gates = gate + np.array([-0.02, -0.01, 0.0, 0.01, 0.02])
    simulated = operating.simulate(prediction.NMOS, "tt", 27, single_points(gates, gates, 1), tmp_path, "diode",
                                   ("ids",))
    currents = np.abs(simulated["ids"])
    assert np.all(np.diff(currents) > 0)
    assert currents[0] < 10e-6 < currents[-1]
    settled = float(np.interp(np.log(10e-6), np.log(currents), gates))
    print(f"table diode {gate:.4f} V, ngspice diode {settled:.4f} V")
    assert gate == pytest.approx(settled, abs=2e-3)


# Capacitances of multi-finger instances against ngspice

CASCODE_SIZE = {"device": prediction.NMOS, "l_um": 1.3, "finger_width_um": 5.0, "fingers": 73, "w_um": 365.0,
                "instances": 1}
SINK_SIZE = {"device": prediction.NMOS, "l_um": 3.5, "finger_width_um": 5.0, "fingers": 88, "w_um": 440.0,
             "instances": 2}


def instance_capacitances(size, gate, drain, source, folder):
    # Operating point of the size's instances in parallel, each written as the schematic writes it
    instances = size["instances"]
    text = f"w={size['w_um'] / instances:g}u l={size['l_um']:g}u ng={size['fingers'] // instances}"
    lines = ["* capacitances of one device", ".lib cornerMOShv.lib mos_tt", ".temp 27",
             f"vgate gate 0 {gate:.6f}", f"vdrain drain 0 {drain:g}", f"vsource source 0 {source:g}"]
    lines += [f"x{index} drain gate source 0 {size['device']} {text}" for index in range(instances)]
    names = ("css", "cgsol", "cds", "cdd", "cgdol", "cdg", "cjd", "cjs")
    lines += [".control", "op"]
    lines += [f"let {name} = " + " + ".join(f"@n.x{index}.n{size['device']}[{name}]" for index in range(instances))
              for name in names]
    lines += ["print " + " ".join(names), ".endc", ".end"]
    return spice.values(spice.run("\n".join(lines) + "\n", folder, name="capacitances"), names)


@pytest.mark.parametrize("size, current, vds, vsb", [(CASCODE_SIZE, 274e-6, 1.267, 0.383),
                                                      (SINK_SIZE, 440e-6, 0.383, 0.0)])
def test_capacitances_of_many_fingers_against_an_operating_point(kit_available, tmp_path, size, current, vds, vsb):
    print(f"{size['instances']} x {size['fingers'] // size['instances']} fingers of {size['finger_width_um']:g} um / "
          f"{size['l_um']:g} um NMOS at {current * 1e6:g} uA: overlaps, fringe and junctions against ngspice")
    corner = prediction.Corner("tt", 27)
    found = prediction.small_signal(corner, size, current, vds, vsb)
    simulated = instance_capacitances(size, found["vgs"] + vsb, vds + vsb, vsb, tmp_path)
    pairs = {"css": simulated["css"] + simulated["cgsol"], "cdd": simulated["cdd"] + simulated["cgdol"],
             "cdg": simulated["cdg"] + simulated["cgdol"], "cds": simulated["cds"], "cjd": simulated["cjd"],
             "cjs": simulated["cjs"]}
    for name, value in pairs.items():
        print(f"  {name}: table {found[name] * 1e15:.2f} fF, ngspice {value * 1e15:.2f} fF")
        assert found[name] == pytest.approx(value, rel=0.03), name
