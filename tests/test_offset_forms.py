# Offset forms against a mismatch run

import math
import time

import numpy as np
import pytest

from lerk_sizer import bench_check, lookup, prediction, spice

# One 21-finger unit of a PMOS input pair
DEVICE = prediction.PMOS
LENGTH_UM = 0.45
FINGER_WIDTH_UM = 5.0
FINGERS = 21
WIDTH_UM = FINGER_WIDTH_UM * FINGERS
DRAIN_V = 1.5
TARGET_FINGER_A = 3.3e-6

FORMS = ("instance", "finger")
COPIES = 200
SEED = 17
CORNER = {"process": "tt", "temp": 27, "vdd": 3.3, "params": {"cload": 0.0}}

# A sigma from 200 normal samples has a standard error of 1/sqrt(2 x 199), 5 percent, so 25 percent lies five
# standard errors out and still fails a sigma off by a factor of 2, which reads 100 percent high or 50 percent low
TOLERANCE = 0.25

# The ratio of the two forms' independent sigmas has a standard error near 7 percent, so its 25 percent band lies
# 3.5 standard errors out. At this bias the band fails both equal forms and twice the predicted ratio.
RATIO_TOLERANCE = 0.25


def bias_row(view, current_per_finger, finger_width_um):
    # Pick the tabled gate voltage nearest the target current, so that the point needs no interpolation
    currents = np.asarray(view["current_density"]) * finger_width_um
    if not currents[0] <= current_per_finger <= currents[-1]:
        raise ValueError(f"{current_per_finger * 1e6:.3g} uA a finger lies outside the view's "
                         f"{currents[0] * 1e6:.3g} to {currents[-1] * 1e6:.3g} uA")
    return int(np.argmin(np.abs(currents - current_per_finger)))


def sense_names(copies):
    return {form: [f"i(v{form}{copy})" for copy in range(copies)] for form in FORMS}


def deck(gate_v, copies, seed):
    # Each subcircuit instance draws its own mismatch, so one operating point gives every sample
    lines = [f"* {copies} copies of one pair unit in each offset form",
             *spice.corner_header(CORNER, [], mismatch_seed=seed),
             f"vgate gate 0 {-gate_v:.4f}",
             f"vdrain drain 0 {-DRAIN_V:.4f}"]
    shape = f"l={LENGTH_UM:g}u"

    # Write one copy without mismatch, for the table's current
    lines += ["vnominal drain nominal 0",
              f"xnominal nominal gate 0 0 {DEVICE} w={WIDTH_UM:g}u {shape} ng={FINGERS} mm_ok=0"]

    # Write each copy as one instance and as one-finger instances
    for copy in range(copies):
        lines += [f"vinstance{copy} drain instance{copy} 0",
                  f"xinstance{copy} instance{copy} gate 0 0 {DEVICE} w={WIDTH_UM:g}u {shape} ng={FINGERS}",
                  f"vfinger{copy} drain finger{copy} 0"]
        lines += [f"xfinger{copy}_{finger} finger{copy} gate 0 0 {DEVICE} w={FINGER_WIDTH_UM:g}u {shape} ng=1"
                  for finger in range(FINGERS)]

    names = ["i(vnominal)"] + [name for form in FORMS for name in sense_names(copies)[form]]
    lines += [".control", "op", *(f"print {name}" for name in names), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def currents(output, names):
    # Read the drain currents in the order named. Each sense source sees the PMOS drain current leave the device,
    # so a copy that reads zero or positive is wired or biased wrongly.
    found = spice.values(output, names)
    for name in names:
        if not found[name] < 0:
            raise spice.SpiceError(f"{name} reads {found[name]:g} A, where a conducting PMOS reads below zero")
    return np.array([-found[name] for name in names])


def relative_spread(samples):
    return bench_check.sample_sigma(list(samples)) / float(np.mean(samples))


def agrees(measured, expected, tolerance):
    return abs(measured / expected - 1) <= tolerance


def test_bias_row_picks_the_nearest_current():
    print("bias row nearest 3.3 uA a finger among 0.5, 2.5, 3.5 and 5 uA fingers of 5 um")
    view = {"current_density": np.array([0.1e-6, 0.5e-6, 0.7e-6, 1.0e-6])}
    assert bias_row(view, 3.3e-6, 5.0) == 2
    with pytest.raises(ValueError, match="outside"):
        bias_row(view, 6e-6, 5.0)


def test_a_garbled_or_missing_current_fails():
    print("drain currents read from the ngspice output, whole, missing, garbled and reversed")
    names = ["i(vinstance0)", "i(vfinger0)"]
    assert currents("i(vinstance0) = -6.2e-05\ni(vfinger0) = -6.1e-05\n", names) == pytest.approx([6.2e-5, 6.1e-5])
    with pytest.raises(spice.SpiceError, match="found 0"):
        currents("i(vinstance0) = -6.2e-05\n", names)
    with pytest.raises(spice.SpiceError, match="not a number"):
        currents("i(vinstance0) = -6.2e-05\ni(vfinger0) = -6.1-e05\n", names)
    with pytest.raises(spice.SpiceError, match="found 0"):
        currents("i(vinstance0) = -6.2e-05\ni(vfinger0) = nan\n", names)
    with pytest.raises(spice.SpiceError, match="below zero"):
        currents("i(vinstance0) = -6.2e-05\ni(vfinger0) = 6.1e-05\n", names)


def test_relative_spread_of_two_samples():
    # Two samples 1 and 3 have a mean of 2 and a sample deviation of sqrt(2)
    print("relative spread of the samples 1 and 3")
    assert relative_spread([1.0, 3.0]) == pytest.approx(math.sqrt(2) / 2)
    assert relative_spread([10.0, 30.0]) == pytest.approx(math.sqrt(2) / 2)


def test_agreement_fails_a_factor_of_two():
    print(f"agreement within {TOLERANCE:.0%} passes 1.2 and 0.8 times, fails 2 and 0.5 times")
    assert agrees(1.2, 1.0, TOLERANCE) and agrees(0.8, 1.0, TOLERANCE)
    assert not agrees(2.0, 1.0, TOLERANCE)
    assert not agrees(0.5, 1.0, TOLERANCE)


def test_finger_form_spreads_as_predicted(typical_tables, tmp_path):
    # Bias point from the table view
    table = lookup.load(DEVICE, "tt", 27, folder=typical_tables)
    view = table.gm_id_view(LENGTH_UM, DRAIN_V, 0.0, FINGER_WIDTH_UM)
    row = bias_row(view, TARGET_FINGER_A, FINGER_WIDTH_UM)
    gate_v = float(view["vgs"][row])
    current = float(view["current_density"][row]) * WIDTH_UM
    point = {"gm": float(view["gm_id"][row]) * current, "current": current,
             "length_sensitivity": float(view["length_sensitivity"][row])}

    # Expected spread of each form
    size = {"w_um": WIDTH_UM, "l_um": LENGTH_UM, "instances": 1}
    coefficients = prediction.kit_mismatch()[DEVICE]
    draws = {"instance": 1, "finger": FINGERS}
    expected = {form: prediction.current_spread(point, size, coefficients, draws[form]) / current
                for form in FORMS}
    expected_ratio = expected["instance"] / expected["finger"]

    # Check that the ratio band can tell the forms apart; its top stays below twice the ratio for any tolerance under 1
    low, high = expected_ratio * (1 - RATIO_TOLERANCE), expected_ratio * (1 + RATIO_TOLERANCE)
    assert low > 1, f"the expected ratio of {expected_ratio:.3f} is too near 1 for the band to tell the forms apart"

    print(f"{COPIES} copies of a {WIDTH_UM:g}/{LENGTH_UM:g} um {DEVICE} as one instance of {FINGERS} fingers and as "
          f"{FINGERS} one-finger instances, VGS -{gate_v:.2f} V, VDS -{DRAIN_V:g} V, "
          f"{current / FINGERS * 1e6:.2f} uA a finger, seed {SEED}")
    start = time.monotonic()
    output = spice.run(deck(gate_v, COPIES, SEED), tmp_path, "offset_forms")
    print(f"ngspice ran {COPIES * (FINGERS + 1) + 1} devices in {time.monotonic() - start:.1f} s")

    # Nominal current against the table
    nominal = currents(output, ["i(vnominal)"])[0]
    print(f"copy without mismatch draws {nominal * 1e6:.2f} uA, the table {current * 1e6:.2f} uA")
    assert nominal == pytest.approx(current, rel=0.01)

    # Spread of each form
    names = sense_names(COPIES)
    measured = {form: relative_spread(currents(output, names[form])) for form in FORMS}
    for form in FORMS:
        print(f"{form} form, {draws[form]} length and width draws: sigma {measured[form]:.3%} of the current, "
              f"predicted {expected[form]:.3%}")
    for form in FORMS:
        assert agrees(measured[form], expected[form], TOLERANCE), \
            f"the {form} form spreads {measured[form]:.3%}, the prediction {expected[form]:.3%}"

    # Ratio of the forms
    ratio = measured["instance"] / measured["finger"]
    print(f"one instance over the finger form: {ratio:.3f}, predicted {expected_ratio:.3f}, "
          f"band {low:.3f} to {high:.3f}")
    assert low <= ratio <= high
