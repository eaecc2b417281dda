# Loop bench against the prediction

import json

import pytest

from lerk_sizer import compare_prediction
from lerk_sizer.compare_prediction import CompareError

LOG = """dc_gain_db          =  7.220000e+01
ugb_mhz = 1.52000000e+02
pm_deg = 7.22198000e+01
dc_gain_db          =  7.300000e+01
ugb_mhz = 1.40000000e+02
pm_deg = 7.23454000e+01
"""


def prediction_file(tmp_path, corner="tt"):
    path = tmp_path / "prediction.json"
    phases = {"1": {"dc_gain_db": 72.7, "ugb_mhz": 145.0}, "2": {"dc_gain_db": 72.7, "ugb_mhz": 147.0}}
    path.write_text(json.dumps({"design": "fc_ota", "corners": {corner: {"phases": phases}}}))
    return path


def run(tmp_path, monkeypatch, capsys, log=LOG, corner="tt", path=None):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    capsys.readouterr()
    status = compare_prediction.main([str(path or prediction_file(tmp_path))])
    return status, capsys.readouterr()


def test_errors_by_hand(tmp_path, monkeypatch, capsys):
    print("gain and bandwidth errors of both phases against a hand calculation")
    status, output = run(tmp_path, monkeypatch, capsys)
    assert status == 0

    # Phase 1: |72.7 - 72.2| = 0.5 dB and |145 - 152| / 152 = 4.605 %
    # Phase 2: |72.7 - 73.0| = 0.3 dB and |147 - 140| / 140 = 5 %
    values = [float(line.split("=")[1]) for line in output.out.splitlines()]
    assert values == pytest.approx([0.5, 100 * 7 / 152, 0.3, 5.0], rel=1e-5)
    assert output.out.splitlines()[0].startswith("gain_error_db = ")
    assert output.out.splitlines()[1].startswith("ugb_error_pct = ")


def test_errors_are_magnitudes_in_both_orders():
    print("a prediction above and one below the simulation give the same error")
    above = compare_prediction.errors([70.0], [100.0], [(71.0, 110.0)])
    below = compare_prediction.errors([72.0], [100.0], [(71.0, 90.0)])
    assert above[0] == pytest.approx((1.0, 10.0))
    assert below[0] == pytest.approx((1.0, 10.0))


def test_bandwidth_error_is_against_the_simulation():
    print("the bandwidth error is a share of the simulated value, not the predicted one")
    found = compare_prediction.errors([70.0], [80.0], [(70.0, 100.0)])
    assert found[0][1] == pytest.approx(25.0)


@pytest.mark.parametrize("log, message", [
    (LOG.replace("ugb_mhz = 1.40000000e+02\n", ""), "expected 2 values of ugb_mhz"),
    (LOG + "dc_gain_db = 70\n", "expected 2 values of dc_gain_db"),
    (LOG.replace("1.52000000e+02", "nan-ish"), "not a number"),
    ("", "expected 2 values of dc_gain_db"),
])
def test_garbled_log_fails(tmp_path, monkeypatch, capsys, log, message):
    print(f"loop output case: {message}")
    status, output = run(tmp_path, monkeypatch, capsys, log=log)
    assert status == 1
    assert message in output.err
    assert output.out == ""


def test_missing_log_fails(tmp_path, monkeypatch, capsys):
    print("no run.log from the loop deck")
    status, output = run(tmp_path, monkeypatch, capsys, log=None)
    assert status == 1
    assert "left no output" in output.err


def test_missing_corner_fails(tmp_path, monkeypatch, capsys):
    print("a corner the prediction does not hold")
    status, output = run(tmp_path, monkeypatch, capsys, corner="ss_2v97_125c")
    assert status == 1
    assert "no prediction of both phases at corner 'ss_2v97_125c'" in output.err


@pytest.mark.parametrize("text", ["", "{", "[1, 2]"])
def test_garbled_prediction_fails(tmp_path, monkeypatch, capsys, text):
    print(f"prediction.json holding {text!r}")
    path = tmp_path / "garbled.json"
    path.write_text(text)
    status, output = run(tmp_path, monkeypatch, capsys, path=path)
    assert status == 1


def test_missing_prediction_fails(tmp_path, monkeypatch, capsys):
    print("no prediction.json")
    status, output = run(tmp_path, monkeypatch, capsys, path=tmp_path / "absent.json")
    assert status == 1
    assert "run the prediction stage first" in output.err


def test_unset_environment_fails(monkeypatch, capsys, tmp_path):
    print("post script run outside sign-off")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    path = prediction_file(tmp_path)
    capsys.readouterr()
    assert compare_prediction.main([str(path)]) == 1
    assert "must be set" in capsys.readouterr().err


def test_non_positive_bandwidth_fails():
    print("a loop deck that found no unity-gain frequency above zero")
    with pytest.raises(CompareError, match="not positive"):
        compare_prediction.errors([70.0], [0.0], [(70.0, 100.0)])
