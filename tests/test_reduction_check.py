# Reduced top cell against Magic's netlist

import tempfile
import tomllib

import pytest

from lerk_sizer import reduction_check
from lerk_sizer.bench_check import BenchCheckError
from lerk_sizer.reduction_check import FIGURES, ReductionCheckError, Row

FIGURE = {figure.key: figure for figure in FIGURES}

LOOP_OUTPUT = """\
idd_ma = 4.97798672e-01
dc_gain_db          =  7.175193e+01
ugb_mhz = 1.15871300e+02
pm_deg = 6.56409000e+01
dc_gain_db          =  7.175193e+01
ugb_mhz = 1.14585500e+02
pm_deg = 6.59404000e+01
"""

OUTPUTS = {
    "loop": LOOP_OUTPUT,
    "supply": "idd_ma = 4.97798672e-01\nidd_pct = 9.99595726e+01\n",
    "offset": "idd_ma = 4.97798672e-01\nabs_mv = 1.2e-01\nvos_mv = -1.2e-01\n",
    "slew": "cmc_rail_margin_v = 8.1e-01\nrising_v_us = 4.1e+01\nfalling_v_us = 4.0e+01\nsr_v_us = 4.0e+01\n",
}

PREFIXES = ("lerk:reduction:fc_ota_lp:", "lerk:unreduced:fc_ota_lp:")


# Tolerances, each side of each

def test_tolerances_are_the_agreed_ones():
    found = {key: (figure.tolerance, figure.relative) for key, figure in FIGURE.items()}
    assert found == {"loop.dc_gain_db": (0.05, False), "loop.ugb_mhz": (0.01, True), "loop.pm_deg": (0.2, False),
                     "supply.idd_ma": (0.005, True), "offset.abs_mv": (0.05, False), "slew.sr_v_us": (0.02, True)}


# Base value, a reduced value just inside the tolerance and one just past it, for each figure
CASES = [
    ("loop.dc_gain_db", 72.0, 72.049, 72.051),
    ("loop.dc_gain_db", 72.0, 71.951, 71.949),
    ("loop.ugb_mhz", 115.0, 115.0 * 1.0099, 115.0 * 1.0101),
    ("loop.ugb_mhz", 115.0, 115.0 * 0.9901, 115.0 * 0.9899),
    ("loop.pm_deg", 65.0, 65.199, 65.201),
    ("loop.pm_deg", 65.0, 64.801, 64.799),
    ("supply.idd_ma", 0.5, 0.5 * 1.0049, 0.5 * 1.0051),
    ("supply.idd_ma", 0.5, 0.5 * 0.9951, 0.5 * 0.9949),
    ("offset.abs_mv", 0.12, 0.169, 0.171),
    ("offset.abs_mv", 0.12, 0.071, 0.069),
    ("slew.sr_v_us", 40.0, 40.0 * 1.0199, 40.0 * 1.0201),
    ("slew.sr_v_us", 40.0, 40.0 * 0.9801, 40.0 * 0.9799),
]


@pytest.mark.parametrize("key, base, inside, past", CASES)
def test_difference_each_side_of_the_tolerance(key, base, inside, past):
    figure = FIGURE[key]
    print(f"{key}: {base:g} unreduced, {inside:.6g} reduced must pass and {past:.6g} must fail")
    _, holds = reduction_check.judge_difference(base, inside, figure)
    assert holds
    _, holds = reduction_check.judge_difference(base, past, figure)
    assert not holds


def test_relative_difference_is_a_share_of_the_unreduced_figure():
    difference, _ = reduction_check.judge_difference(100.0, 101.0, FIGURE["loop.ugb_mhz"])
    assert difference == pytest.approx(0.01)
    difference, _ = reduction_check.judge_difference(72.0, 71.9, FIGURE["loop.dc_gain_db"])
    assert difference == pytest.approx(-0.1)


@pytest.mark.parametrize("pair", [(float("nan"), 72.0), (72.0, float("inf"))])
def test_difference_of_no_number_fails(pair):
    with pytest.raises(ReductionCheckError, match="finite"):
        reduction_check.judge_difference(*pair, FIGURE["loop.dc_gain_db"])


def test_share_of_a_zero_figure_fails():
    with pytest.raises(ReductionCheckError, match="0 on the unreduced"):
        reduction_check.judge_difference(0.0, 0.0, FIGURE["slew.sr_v_us"])


# Worst of several printed values

@pytest.mark.parametrize("values", [[71.2, 72.5], [72.5, 71.2]])
def test_lower_limit_takes_the_lesser_phase(values):
    print(f"phases at {values}")
    assert reduction_check.worst(values, "min") == 71.2


@pytest.mark.parametrize("values", [[0.4, 0.6], [0.6, 0.4]])
def test_upper_limit_takes_the_greater_value(values):
    assert reduction_check.worst(values, "max") == 0.6


def test_loop_figures_take_the_lesser_phase():
    print("loop bench with its unity-gain frequency and phase margin unequal in the two phases")
    assert reduction_check.read_figure(LOOP_OUTPUT, FIGURE["loop.ugb_mhz"]) == 114.5855
    assert reduction_check.read_figure(LOOP_OUTPUT, FIGURE["loop.pm_deg"]) == 65.6409
    assert reduction_check.read_figure(LOOP_OUTPUT, FIGURE["loop.dc_gain_db"]) == 71.75193


@pytest.mark.parametrize("name", ["fc_ota", "fc_ota_lp"])
def test_worst_agrees_with_the_limits_files(name):
    print(f"bound of each figure against the rows of signoff/{name}.limits.toml")
    with open(f"signoff/{name}.limits.toml", "rb") as file:
        rows = tomllib.load(file)["spec"]
    for figure in FIGURES:
        bounds = {bound for row in rows if row["figure"] == figure.key for bound in ("min", "max") if bound in row}
        assert bounds == {figure.bound}, figure.key


@pytest.mark.parametrize("values", [[64.0, 59.5], [59.5, 64.0]])
def test_limit_row_judges_every_value(values):
    row = {"name": "phase_margin", "figure": "loop.pm_deg", "min": 60, "unit": "deg"}
    value, margin, holds = reduction_check.judge_limit(values, row)
    assert value == 59.5 and margin == pytest.approx(-0.5) and not holds


@pytest.mark.parametrize("value, holds", [(0.99, True), (1.01, False), (-0.2, False)])
def test_lone_upper_limit(value, holds):
    print(f"systematic offset of {value} mV against a lone max of 1 mV")
    row = {"name": "offset_systematic", "figure": "offset.abs_mv", "max": 1, "unit": "mV"}
    assert reduction_check.judge_limit([value], row)[2] is holds


# Missing and garbled figures

def outputs_with(reduced_loop):
    found = {}
    for bench, corner in reduction_check.RUNS:
        for kind in reduction_check.NETLISTS:
            found[(kind, bench, corner)] = OUTPUTS[bench]
    found[("reduced", "loop", "tt")] = reduced_loop
    return found


def test_missing_figure_fails():
    print("a reduced loop bench that printed dc_gain_db in one phase only")
    with pytest.raises(BenchCheckError, match="expected 2"):
        reduction_check.read_figure("dc_gain_db = 72.0\n", FIGURE["loop.dc_gain_db"])
    rows = reduction_check.reduction_rows("fc_ota_lp", outputs_with(LOOP_OUTPUT.replace("dc_gain_db", "x", 1)))
    row = next(row for row in rows if row.key == "lerk:reduction:fc_ota_lp:loop.dc_gain_db@tt")
    assert row.holds is None and "expected 2" in row.text
    _, failed = reduction_check.settle([row], {row.key: "a reason for it"}, PREFIXES)
    assert failed


@pytest.mark.parametrize("text", ["nan", "7.1e+01,-1.2e+00", "-inf"])
def test_garbled_figure_fails(text):
    print(f"dc_gain_db printed as {text}")
    with pytest.raises((BenchCheckError, ReductionCheckError)):
        reduction_check.read_figure(f"dc_gain_db = {text}\ndc_gain_db = 72.0\n", FIGURE["loop.dc_gain_db"])
    rows = reduction_check.reduction_rows("fc_ota_lp", outputs_with(LOOP_OUTPUT.replace("7.175193e+01", text, 1)))
    row = next(row for row in rows if row.key == "lerk:reduction:fc_ota_lp:loop.dc_gain_db@tt")
    assert row.holds is None


def test_whole_outputs_pass():
    rows = reduction_check.reduction_rows("fc_ota_lp", outputs_with(LOOP_OUTPUT))
    assert len(rows) == 9 and all(row.holds for row in rows)


def test_failed_run_fails_every_row_it_feeds():
    print("a reduced loop run that ngspice ended with an error")
    outputs = outputs_with(RuntimeError("ngspice exited with 1"))
    rows = reduction_check.reduction_rows("fc_ota_lp", outputs)
    failed = [row.key for row in rows if row.holds is None]
    assert failed == [f"lerk:reduction:fc_ota_lp:loop.{name}@tt" for name in ("dc_gain_db", "ugb_mhz", "pm_deg")]


def test_failed_unreduced_run_fails_its_limit_rows():
    outputs = outputs_with(LOOP_OUTPUT)
    outputs[("unreduced", "loop", "ff_3v63_m40c")] = RuntimeError("ran past 3600 s")
    rows = [{"name": "dc_gain", "figure": "loop.dc_gain_db", "min": 70, "unit": "dB"}]
    found = reduction_check.limit_rows("fc_ota_lp", rows, outputs)
    assert [(row.key, row.holds) for row in found] == [("lerk:unreduced:fc_ota_lp:dc_gain@tt", True),
                                                       ("lerk:unreduced:fc_ota_lp:dc_gain@ff_3v63_m40c", None)]


def test_sampled_rows_are_left_to_sign_off():
    rows = [{"name": "offset_sigma", "figure": "offset.vos_mv", "max": 2, "unit": "mV", "samples": 30},
            {"name": "dc_gain_sampled", "figure": "loop.dc_gain_db", "min": 70, "unit": "dB", "samples": 30}]
    assert reduction_check.limit_rows("fc_ota_lp", rows, outputs_with(LOOP_OUTPUT)) == []


# Files

def make_design(folder, skip):
    design = folder / "fc_ota_lp"
    files = [design / "extracted" / "magic" / "fc_ota_lp.spice", design / "extracted" / "fc_ota_lp.spice",
             *(design / "benches" / f"{bench}.sp" for bench in ("loop", "supply", "offset", "slew"))]
    for path in files:
        if path.name != skip:
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(".subckt fc_ota_lp vdd vss inp inn outp outn vcm ibias phi1 phi1b phi2 phi2b\n.ends\n")
    return files


def test_missing_reduced_netlist_fails(tmp_path, capsys):
    print("a design with Magic's netlist and no reduced one")
    files = make_design(tmp_path, skip=None)
    files[1].unlink()
    assert reduction_check.main("fc_ota_lp", tmp_path, pending_path=tmp_path / "pending") == 1
    captured = capsys.readouterr()
    assert str(files[1]) in captured.err and "FAIL" in captured.out


def test_missing_bench_fails(tmp_path, capsys):
    make_design(tmp_path, skip="slew.sp")
    assert reduction_check.main("fc_ota_lp", tmp_path, pending_path=tmp_path / "pending") == 1
    assert "slew.sp" in capsys.readouterr().err


def test_unequal_ports_fail(tmp_path, monkeypatch, capsys):
    print("a reduced netlist that lost the port vcm")
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path))
    files = make_design(tmp_path, skip=None)
    files[1].write_text(".subckt fc_ota_lp vdd vss inp inn outp outn ibias\n+ phi1 phi1b phi2 phi2b\n.ends\n")
    assert reduction_check.main("fc_ota_lp", tmp_path, pending_path=tmp_path / "pending") == 1
    assert "ports" in capsys.readouterr().err


def test_ports_read_across_continuations(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text("* top\n.subckt other a b\n.ends\n.subckt top vdd vss\n+ inp inn\nR1 vdd vss 1\n.ends\n")
    assert reduction_check.subckt_ports(path, "top") == ["vdd", "vss", "inp", "inn"]
    with pytest.raises(ReductionCheckError, match="no .subckt"):
        reduction_check.subckt_ports(path, "fc_ota")


# The list of open items

KEY = "lerk:reduction:fc_ota_lp:loop.pm_deg@ff_3v63_m40c"


def test_pending_file_is_read(tmp_path):
    path = tmp_path / "pending"
    path.write_text(f"# open items\n\n{KEY}    phase margin lost to the reduction\nlerk:view:symbol   not drawn\n")
    assert reduction_check.read_pending(path) == {KEY: "phase margin lost to the reduction",
                                                  "lerk:view:symbol": "not drawn"}


@pytest.mark.parametrize("holds, listed, fails", [
    (False, True, False),
    (True, True, True),
    (False, False, True),
    (True, False, False),
])
def test_pending_list(holds, listed, fails):
    print(f"a row that {'holds' if holds else 'misses'}, {'listed' if listed else 'not listed'}")
    row = Row(KEY, "unreduced 65 deg  reduced 64 deg", holds)
    lines, failed = reduction_check.settle([row], {KEY: "phase margin lost"} if listed else {}, PREFIXES)
    assert failed is fails
    assert lines[0].startswith(KEY)


def test_listed_key_with_no_row_fails():
    lines, failed = reduction_check.settle([], {KEY: "phase margin lost", "lerk:view:symbol": "not drawn"}, PREFIXES)
    assert failed and len(lines) == 1 and "names no row" in lines[0]


def test_listed_key_with_no_reason_fails():
    row = Row(KEY, "unreduced 65 deg  reduced 64 deg", False)
    _, failed = reduction_check.settle([row], {KEY: ""}, PREFIXES)
    assert failed


def test_stretch_row_gates_nothing():
    row = Row("lerk:unreduced:fc_ota_lp:slew_rate@tt", "unreduced 40 V/us  limit min 60 V/us", False, stretch=True)
    lines, failed = reduction_check.settle([row], {}, PREFIXES)
    assert not failed and "stretch" in lines[0]
    _, failed = reduction_check.settle([row], {row.key: "short of the stretch aim"}, PREFIXES)
    assert failed


def test_row_that_was_not_judged_fails_even_when_listed():
    row = Row(KEY, "not judged, the reduced loop bench failed at ff_3v63_m40c", None)
    _, failed = reduction_check.settle([row], {KEY: "phase margin lost"}, PREFIXES)
    assert failed
