# Clocked gain and offset sigma checks

import json
import math

import pytest

from lerk_sizer import bench_check
from lerk_sizer.bench_check import BenchCheckError

TOLERANCE = bench_check.GAIN_TOLERANCE_DB


# Clocked gain against the loop bench

def test_gain_tolerance_is_one_decibel():
    assert bench_check.GAIN_TOLERANCE_DB == 1.0


@pytest.mark.parametrize("sign", [1, -1])
def test_gain_just_inside_passes(sign):
    print(f"loop bench {sign * 0.99:+.2f} dB from the clocked gain")
    worst, holds = bench_check.judge_gain([72.0 + sign * 0.99, 72.0], 72.0, 72.0)
    assert holds and worst == pytest.approx(sign * 0.99)


@pytest.mark.parametrize("sign", [1, -1])
def test_gain_just_past_fails(sign):
    print(f"loop bench {sign * 1.01:+.2f} dB from the clocked gain")
    worst, holds = bench_check.judge_gain([72.0, 72.0 + sign * 1.01], 72.0, 72.0)
    assert not holds and worst == pytest.approx(sign * 1.01)


@pytest.mark.parametrize("gains", [[73.5, 72.2], [72.2, 73.5]])
def test_gain_takes_the_phase_farthest_away(gains):
    print(f"held phases at {gains} dB against 72 dB clocked")
    worst, holds = bench_check.judge_gain(gains, 72.0, 72.0)
    assert worst == pytest.approx(1.5) and not holds


def test_unsettled_clocked_run_fails():
    print("the last two periods 0.11 dB away from the two before")
    with pytest.raises(BenchCheckError, match="not settled"):
        bench_check.judge_gain([72.0, 72.0], 71.89, 72.0)


def test_gain_that_is_not_a_number_fails():
    print("a clocked gain of nan")
    with pytest.raises(BenchCheckError, match="finite"):
        bench_check.judge_gain([72.0, 72.0], math.nan, math.nan)


def test_printed_values_are_counted_and_read():
    print("dc_gain_db printed once for each held phase")
    assert bench_check.printed("dc_gain_db = 72.5\ndc_gain_db = 72.25\n", "dc_gain_db", 2) == [72.5, 72.25]
    with pytest.raises(BenchCheckError, match="expected 2"):
        bench_check.printed("dc_gain_db = 72.5\n", "dc_gain_db", 2)
    with pytest.raises(BenchCheckError, match="not a number"):
        bench_check.printed("dc_gain_db = nan(x)\n", "dc_gain_db", 1)


# Offset sigma against the prediction

def test_sigma_tolerance_is_thirty_percent():
    assert bench_check.SIGMA_TOLERANCE == 0.3


def test_sample_sigma_against_the_closed_form():
    print("sigma of 1, 2, 3 and 4 with n - 1 is the square root of 5/3")
    assert bench_check.sample_sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5 / 3), rel=1e-12)
    with pytest.raises(BenchCheckError, match="two samples"):
        bench_check.sample_sigma([1.0])


@pytest.mark.parametrize("ratio, holds", [(1.29, True), (1.31, False), (0.71, True), (0.69, False)])
def test_sigma_each_side_of_the_tolerance(ratio, holds):
    print(f"a sample sigma {ratio:g} times the prediction")
    share, found = bench_check.judge_sigma(1.2 * ratio, 1.2)
    assert found is holds
    assert share == pytest.approx(ratio - 1)


def test_sigma_against_no_prediction_fails():
    with pytest.raises(BenchCheckError, match="not positive"):
        bench_check.judge_sigma(1.0, 0.0)


@pytest.mark.parametrize("phases", [(1.1, 1.3), (1.3, 1.1)])
def test_prediction_takes_the_larger_phase(tmp_path, phases):
    print(f"predicted offset sigma of {phases[0]} and {phases[1]} mV in the two phases")
    path = tmp_path / "prediction.json"
    path.write_text(json.dumps({"corners": {"tt": {"phases": {"1": {"vos_sigma_finger_mv": phases[0]},
                                                              "2": {"vos_sigma_finger_mv": phases[1]}}}}}))
    assert bench_check.predicted_sigma(path, figure="vos_sigma_finger_mv") == 1.3


def test_prediction_of_another_form_fails(tmp_path):
    print("the instance form asked of a prediction that holds only the finger form")
    path = tmp_path / "prediction.json"
    path.write_text(json.dumps({"corners": {"tt": {"phases": {"1": {"vos_sigma_finger_mv": 1.0},
                                                              "2": {"vos_sigma_finger_mv": 1.0}}}}}))
    with pytest.raises(BenchCheckError, match="no vos_sigma_instance_mv"):
        bench_check.predicted_sigma(path)


@pytest.mark.parametrize("text", [None, "{not json", json.dumps({"corners": {"tt": {"phases": {"1": {}}}}})])
def test_missing_or_garbled_prediction_fails(tmp_path, text):
    path = tmp_path / "prediction.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BenchCheckError):
        bench_check.predicted_sigma(path)


# Phase margin against the loop bench at every corner

def test_margin_tolerance_is_one_and_a_half_degrees():
    assert bench_check.PHASE_MARGIN_TOLERANCE_DEG == 1.5


@pytest.mark.parametrize("difference, holds", [(1.49, True), (1.51, False), (-1.49, True), (-1.51, False)])
def test_margin_each_side_of_the_tolerance(difference, holds):
    print(f"prediction {difference:+.2f} deg from the bench in phase 2 at ff")
    simulated = {"tt": [66.0, 66.1], "ff": [64.0, 64.1]}
    predicted = {"tt": [66.0, 66.1], "ff": [64.0, 64.1 + difference]}
    (found, corner, phase), verdict = bench_check.judge_margins(simulated, predicted)
    assert verdict is holds
    assert found == pytest.approx(difference) and (corner, phase) == ("ff", 2)


@pytest.mark.parametrize("order", [("tt", "ff"), ("ff", "tt")])
def test_margin_takes_the_corner_farthest_away(order):
    print(f"differences of -1.0 at tt and +1.2 at ff, corners in the order {order}")
    differences = {"tt": -1.0, "ff": 1.2}
    simulated = {corner: [65.0, 65.0] for corner in order}
    predicted = {corner: [65.0 + differences[corner], 65.0] for corner in order}
    (found, corner, phase), holds = bench_check.judge_margins(simulated, predicted)
    assert (found, corner, phase) == (pytest.approx(1.2), "ff", 1) and holds


@pytest.mark.parametrize("phases, farthest", [((63.0, 64.5), 1), ((64.5, 63.0), 2)])
def test_margin_takes_the_phase_farthest_away(phases, farthest):
    print(f"bench at {phases} deg against 64 deg predicted in both phases")
    (found, _, phase), holds = bench_check.judge_margins({"tt": list(phases)}, {"tt": [64.0, 64.0]})
    assert found == pytest.approx(1.0) and phase == farthest and holds


def test_margin_of_a_missing_corner_fails():
    print("bench at two corners, prediction at one")
    with pytest.raises(BenchCheckError, match="prediction holds"):
        bench_check.judge_margins({"tt": [65.0, 65.0], "ff": [64.0, 64.0]}, {"tt": [65.0, 65.0]})


@pytest.mark.parametrize("values", [[65.0], [65.0, math.nan]])
def test_margin_of_one_phase_or_none_fails(values):
    print(f"bench printing {values}")
    with pytest.raises(BenchCheckError):
        bench_check.judge_margins({"tt": values}, {"tt": [65.0, 65.0]})


def test_predicted_margins_are_read_for_each_corner(tmp_path):
    print("predicted margins of both phases at two corners, and a corner the file lacks")
    path = tmp_path / "prediction.json"
    path.write_text(json.dumps({"corners": {corner: {"phases": {"1": {"pm_deg": 66.0}, "2": {"pm_deg": 66.5}}}
                                            for corner in ("tt", "ff")}}))
    assert bench_check.predicted_margins(path, ["ff", "tt"]) == {"ff": [66.0, 66.5], "tt": [66.0, 66.5]}
    with pytest.raises(BenchCheckError, match="every corner"):
        bench_check.predicted_margins(path, ["tt", "ss"])


# Netlists split into fingers

def test_device_is_split_into_its_fingers():
    print("one pair device of three 35 um fingers written as three one-finger instances")
    text = "* cell\nXMA00 dp inp tail tail sg13_hv_pmos w=105u l=0.45u ng=3\nxhold vrep vss cap_cmim w=37u l=37u\n"
    lines = bench_check.split_fingers(text).splitlines()
    assert lines == ["* cell"] + [f"XMA00_finger{index} dp inp tail tail sg13_hv_pmos w=35u l=0.45u ng=1"
                                  for index in range(3)] + ["xhold vrep vss cap_cmim w=37u l=37u"]


@pytest.mark.parametrize("text", ["xm1 d g s b sg13_hv_nmos w=10u l=1u\n",
                                  "xm1 d g s b sg13_hv_nmos w=10u l=1u ng=2\n+ m=2\n",
                                  "xm1 d g s b sg13_hv_nmos l=1u w=10u ng=2\n"])
def test_device_line_that_cannot_be_split_fails(text):
    print(f"split of {text.splitlines()}")
    with pytest.raises(BenchCheckError):
        bench_check.split_fingers(text)


def test_missing_netlists_fail(tmp_path, monkeypatch, capsys):
    print("a design with a sizing and no netlists")
    (tmp_path / "fc_ota").mkdir()
    (tmp_path / "fc_ota" / "sizing.json").write_text(json.dumps({"design": "fc_ota", "suffix": ""}))
    assert bench_check.main("fc_ota", tmp_path) == 1
    assert "run the netlist stage first" in capsys.readouterr().err
