# Square-law fit

import importlib.util
import math
import pathlib

import numpy as np
import pytest

from lerk_sizer import operating, squarelaw, squarelaw_report

FIXTURES = pathlib.Path("tests") / "fixtures"
NMOS = FIXTURES / "thesis_nmos_threshold.toml"
PMOS = FIXTURES / "thesis_pmos_threshold.toml"

# Thesis-like currents in A keyed by (VGS, VDS)
GOOD = {(1.4, 1.0): 50.544e-6, (1.6, 1.0): 85.948e-6, (1.4, 1.5): 51.026e-6, (1.6, 1.5): 86.843e-6}


def significant(value, digits):
    return float(f"{value:.{digits - 1}e}")


def nmos_fit():
    measured = squarelaw.read_measurements(NMOS)
    return squarelaw.solve(measured.currents, measured.width_um, measured.length_um), measured


# Thesis reproduction

def test_nmos_threshold():
    print("NMOS Vth to three decimals")
    fit, measured = nmos_fit()
    assert round(fit.vth, 3) == measured.published["vth"] == 0.742


def test_nmos_lambda():
    print("NMOS lambda to four significant digits")
    fit, measured = nmos_fit()
    assert significant(fit.lam, 4) == measured.published["lambda"] == 0.01944


def test_nmos_transconductance_parameter():
    print("NMOS Kn to three significant digits")
    fit, measured = nmos_fit()
    assert significant(fit.kn, 3) == measured.published["k"] == 1.15e-4


def test_nmos_lambda_by_hand():
    print("lambda from the two currents at VGS 1.4 V, against the closed form written out in the test")

    # (1 + 1.5 lambda) / (1 + lambda) = 51.026 / 50.544, so lambda = (51.026 - 50.544) / (1.5 * 50.544 - 51.026)
    by_hand = 0.482 / 24.79
    fit, _ = nmos_fit()
    assert fit.lam == pytest.approx(by_hand, rel=1e-4)


def test_pmos_threshold_and_transconductance_parameter():
    print("PMOS Vth and Kp against the published figures")
    measured = squarelaw.read_measurements(PMOS)
    fit = squarelaw.solve(measured.currents, measured.width_um, measured.length_um)
    assert round(fit.vth, 3) == measured.published["vth"]
    assert significant(fit.kn, 3) == measured.published["k"]


@pytest.mark.xfail(strict=True, reason="listed miss lerk:squarelaw:pmos_lambda in signoff/pending")
def test_pmos_lambda():
    print("PMOS lambda against the published figure")
    measured = squarelaw.read_measurements(PMOS)
    fit = squarelaw.solve(measured.currents, measured.width_um, measured.length_um)
    assert significant(fit.lam, 4) == measured.published["lambda"]


def test_fit_gives_back_its_points():
    print("fitted law through the lower gate voltage's points")
    fit = squarelaw.solve(GOOD, 2.0, 1.0)
    for vgs, vds in ((1.4, 1.0), (1.4, 1.5), (1.6, 1.0)):
        assert fit.ids(vgs, vds) == pytest.approx(GOOD[(vgs, vds)], rel=1e-9)


def test_estimates_match_a_hand_calculation():
    print("Id, gm and gds of a known law at one point")
    fit = squarelaw.Fit(vth=0.7, lam=0.02, kn=1e-4, aspect=10.0)

    # 0.5 * 1e-4 * 10 * 0.3^2 * 1.02, and gm, gds from the same law
    assert fit.ids(1.0, 1.0) == pytest.approx(45.9e-6)
    assert fit.gm(1.0, 1.0) == pytest.approx(306e-6)
    assert fit.gds(1.0, 1.0) == pytest.approx(0.9e-6)


def test_first_cut_aspect_by_hand():
    print("first-cut W/L from gm^2 = 2 K (W/L) Id (1 + lambda VDS)")
    fit = squarelaw.Fit(vth=0.7, lam=0.02, kn=1e-4, aspect=1.0)
    aspect = squarelaw.first_cut_aspect(fit, 306e-6, 45.9e-6, 1.0)
    assert aspect == pytest.approx(10.0)


# Degenerate inputs and the cases just past them

def test_equal_gate_voltages_fail():
    print("equal gate voltages")
    currents = {(1.4, 1.0): 50e-6, (1.4, 1.5): 51e-6}
    with pytest.raises(squarelaw.SquareLawError, match="two different gate voltages"):
        squarelaw.solve(currents, 2.0, 1.0)


def test_gate_voltages_one_millivolt_apart_pass():
    print("gate voltages 1 mV apart")
    currents = {(1.4, 1.0): 50.544e-6, (1.401, 1.0): 50.62e-6, (1.4, 1.5): 51.026e-6, (1.401, 1.5): 51.10e-6}
    fit = squarelaw.solve(currents, 2.0, 1.0)
    assert math.isfinite(fit.vth) and fit.vth < 1.4


def test_equal_drain_voltages_fail():
    print("equal drain voltages")
    currents = {(1.4, 1.0): 50e-6, (1.6, 1.0): 85e-6}
    with pytest.raises(squarelaw.SquareLawError, match="two different drain voltages"):
        squarelaw.solve(currents, 2.0, 1.0)


def test_drain_voltages_one_millivolt_apart_pass():
    print("drain voltages 1 mV apart")
    currents = {(1.4, 1.0): 50.544e-6, (1.6, 1.0): 85.948e-6, (1.4, 1.001): 50.545e-6, (1.6, 1.001): 85.95e-6}
    fit = squarelaw.solve(currents, 2.0, 1.0)
    assert fit.lam > 0


def test_current_falling_with_gate_fails():
    print("current that falls as the gate rises")
    with pytest.raises(squarelaw.SquareLawError, match="falls"):
        squarelaw.solve(GOOD | {(1.6, 1.0): 50.543e-6}, 2.0, 1.0)


def test_equal_current_at_both_gates_fails():
    print("current that stays put as the gate rises")
    with pytest.raises(squarelaw.SquareLawError, match="falls"):
        squarelaw.solve(GOOD | {(1.6, 1.0): 50.544e-6}, 2.0, 1.0)


def test_current_just_rising_with_gate_passes():
    print("current that rises by 1 nA as the gate rises")
    fit = squarelaw.solve(GOOD | {(1.6, 1.0): 50.545e-6}, 2.0, 1.0)
    assert math.isfinite(fit.kn)


@pytest.mark.parametrize("current", [0.0, -1e-6, float("nan"), "50uA", None])
def test_bad_current_fails(current):
    print(f"drain current {current!r}")
    with pytest.raises(squarelaw.SquareLawError, match="is not a positive number"):
        squarelaw.solve(GOOD | {(1.4, 1.5): current}, 2.0, 1.0)


def test_small_positive_currents_pass():
    print("drain currents a million times smaller")
    fit = squarelaw.solve({key: value * 1e-6 for key, value in GOOD.items()}, 2.0, 1.0)
    assert fit.vth == pytest.approx(squarelaw.solve(GOOD, 2.0, 1.0).vth)


def test_missing_point_fails():
    print("three points of four")
    currents = dict(GOOD)
    del currents[(1.6, 1.5)]
    with pytest.raises(squarelaw.SquareLawError, match="no drain current at VGS 1.6 V, VDS 1.5 V"):
        squarelaw.solve(currents, 2.0, 1.0)


def test_current_that_gives_no_finite_lambda_fails():
    print("current 1 nA past leaving no finite lambda")
    with pytest.raises(squarelaw.SquareLawError, match="no finite lambda"):
        squarelaw.solve(GOOD | {(1.4, 1.5): 75.817e-6}, 2.0, 1.0)


def test_current_just_short_of_no_finite_lambda_passes():
    print("current 1 nA short of leaving no finite lambda")
    fit = squarelaw.solve(GOOD | {(1.4, 1.5): 75.815e-6}, 2.0, 1.0)
    assert fit.lam > 0


@pytest.mark.parametrize("width, length", [(0, 1.0), (2.0, -1.0), ("2", 1.0)])
def test_bad_size_fails(width, length):
    print(f"W {width!r}, L {length!r}")
    with pytest.raises(squarelaw.SquareLawError, match="W and L must be positive"):
        squarelaw.solve(GOOD, width, length)


# Fixtures

def test_missing_fixture_fails(tmp_path):
    print("missing measurement file")
    with pytest.raises(squarelaw.SquareLawError, match="no such measurement file"):
        squarelaw.read_measurements(tmp_path / "absent.toml")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("currents_ua = [[50.544, 85.948], [51.026, 86.843]]",
                               "currents_ua = [[50.544, 85.948], [51.026]]"), "two rows of two currents"),
    (lambda text: text.replace("50.544", '"50.544uA"'), "must be a number"),
    (lambda text: text.replace("vth = 0.742\n", ""), r"\[published\] must hold"),
    (lambda text: text.replace('device = "nmos"', 'device = "jfet"'), "device must be nmos or pmos"),
    (lambda text: text.replace("width_um = 2\n", ""), "missing key width_um"),
    (lambda text: text[:len(text) // 2], "not valid TOML"),
    (lambda text: "\x00\xff garbage", "not valid TOML"),
])
def test_garbled_fixture_fails(tmp_path, edit, message):
    print(f"garbled measurement file, expecting: {message}")
    path = tmp_path / "garbled.toml"
    path.write_text(edit(NMOS.read_text()), encoding="utf-8", errors="surrogateescape")
    with pytest.raises(squarelaw.SquareLawError, match=message):
        squarelaw.read_measurements(path)


def load_extractor():
    spec = importlib.util.spec_from_file_location("extract_threshold_tables", "scripts/extract_threshold_tables.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# Cells of a made-up table laid out as the thesis copy lays them, one a line
TABLE = """W/L = 3um/2um

Vgs = 1.2v

Vgs = 1.5v

Vds = 0.8v

10.5uA

30.25uA

Vds = 1.2v

10.75uA

31uA

"""


def document(heading, table=TABLE, fitted="得γ=0.02,  Kn=1.2×10-4AV2,  Vth=0.7V."):
    return f"前文\n\n{heading}\n\n{table}带入公式\n\n{fitted}\n\n后文\n"


def test_extraction_of_a_made_up_table(tmp_path):
    print("extraction of a made-up table in the thesis's layout")
    extractor = load_extractor()
    source = tmp_path / "thesis.txt"
    source.write_text(document("NMOS管阈值测量结果") + document("PMOS管阈值测量结果"), encoding="utf-8")
    extractor.main(source, tmp_path)
    measured = squarelaw.read_measurements(tmp_path / "thesis_nmos_threshold.toml")
    assert measured.width_um == 3 and measured.length_um == 2
    assert measured.currents[(1.5, 1.2)] == pytest.approx(31e-6)
    assert measured.published == {"lambda": 0.02, "k": 1.2e-4, "vth": 0.7}
    pmos = squarelaw.read_measurements(tmp_path / "thesis_pmos_threshold.toml")
    assert pmos.currents[(1.8, 0.8)] == pytest.approx(30.25e-6)


@pytest.mark.parametrize("text, message", [
    (document("NMOS管阈值测量结果"), "expected the heading PMOS"),
    (document("NMOS管阈值测量结果", TABLE.replace("31uA", "31 mA")) + document("PMOS管阈值测量结果"), "9 cells"),
    (document("NMOS管阈值测量结果", fitted="得γ=0.02") + document("PMOS管阈值测量结果"), "no fitted lambda"),
])
def test_extraction_of_a_broken_table_fails(tmp_path, text, message):
    print(f"broken table, expecting: {message}")
    extractor = load_extractor()
    source = tmp_path / "thesis.txt"
    source.write_text(text, encoding="utf-8")
    with pytest.raises(extractor.ExtractError, match=message):
        extractor.main(source, tmp_path)


def test_extraction_without_the_thesis_fails(tmp_path):
    print("extraction with no copy of the thesis")
    extractor = load_extractor()
    with pytest.raises(extractor.ExtractError, match="no copy of the thesis"):
        extractor.main(tmp_path / "absent.txt", tmp_path)


# Report figures

def test_largest_error_keeps_its_sign_in_both_orders():
    print("largest error picked from unequal values in both orders")
    assert squarelaw_report.summarise([1.0, -5.0, 3.0], "case") == (3.0, -5.0)
    assert squarelaw_report.summarise([-3.0, 5.0, 1.0], "case") == (3.0, 5.0)


def test_relative_error_sense():
    print("estimate minus reference over the reference")
    assert squarelaw_report.relative_error([110.0], [100.0], "case") == pytest.approx([10.0])
    assert squarelaw_report.relative_error([90.0], [100.0], "case") == pytest.approx([-10.0])


@pytest.mark.parametrize("estimate, reference, message", [
    ([1.0], [0.0], "reference value is zero"),
    ([float("nan")], [1.0], "not finite"),
    ([1.0, 2.0], [1.0], "2 estimates against 1 references"),
])
def test_bad_error_inputs_fail(estimate, reference, message):
    print(f"error of {estimate} against {reference}")
    with pytest.raises(squarelaw_report.ReportError, match=message):
        squarelaw_report.relative_error(estimate, reference, "case")


def test_empty_summary_fails():
    print("summary of no points")
    with pytest.raises(squarelaw_report.ReportError, match="no points"):
        squarelaw_report.summarise([], "case")


def test_published_digits():
    print("rounding to the published digits")
    assert squarelaw_report.published_digits(0.01944332, 0.01944) == 0.01944
    assert squarelaw_report.published_digits(1.14562e-4, 1.15e-4) == 1.15e-4
    assert squarelaw_report.published_digits(0.74214, 0.742) == 0.742


# ngspice

def test_ngspice_fit_reads_the_model(kit_available, tmp_path):
    print("square-law fit to four ngspice points of sg13_hv_nmos at 2 um / 1 um")
    fits = squarelaw_report.fit_ngspice("sg13_hv_nmos", "tt", tmp_path)
    fit = fits[1.0]
    assert 0.2 < fit.vth < 1.5
    assert 0 < fit.lam < 0.5
    assert fit.kn > 0


def test_first_cut_gm_against_a_difference_of_two_points(kit_available, tmp_path):
    print("operating-point gm of the first-cut pair against a 1 mV difference of its drain current")
    size = {"length_um": 0.45, "finger_width_um": 5.0, "fingers": 8}
    vgs, gm = squarelaw_report.settle_gate("sg13_hv_pmos", "tt", [size], np.array([100e-6]), tmp_path,
                                           np.array([1.0]))
    step = 1e-3
    points = {"length_um": np.full(2, 0.45), "finger_width_um": np.full(2, 5.0), "fingers": np.full(2, 8),
              "vgs": np.array([vgs[0] - step, vgs[0] + step]), "vds": np.full(2, squarelaw_report.PAIR_VDS),
              "vsb": np.zeros(2)}
    found = operating.simulate("sg13_hv_pmos", "tt", 27, points, tmp_path, "difference", ("ids",))
    difference = (abs(found["ids"][1]) - abs(found["ids"][0])) / (2 * step)
    assert gm[0] == pytest.approx(difference, rel=0.01)


def test_report_cli_fails_on_a_missing_fixture(tmp_path, monkeypatch):
    print("report run with its thesis fixtures moved away")
    monkeypatch.setattr(squarelaw_report, "FIXTURES", tmp_path / "absent")
    assert squarelaw_report.main(tmp_path / "report.md") == 1
    assert not (tmp_path / "report.md").exists()
