# Sizing search and its checks

import dataclasses
import json
import pathlib
import time

import pytest

from lerk_sizer import netlist, prediction, sizing, specification
from lerk_sizer.sizing import SizingError

NEW_CHIP = pathlib.Path("tests") / "cases" / "specs"
CORNERS = ("tt", "ss_2v97_125c")


@dataclasses.dataclass
class Limits:
    rows: dict
    current_budget_a: float = 1.2e-3
    name: str = "fc_ota_hand"

    def row(self, name):
        return self.rows[name]


def limits(offset_max=2.0):
    return Limits({"dc_gain": {"min": 70.0}, "unity_gain_bandwidth": {"min": 60.0}, "phase_margin": {"min": 60.0},
                   "output_swing": {"min": 2.5}, "offset_sigma": {"max": offset_max},
                   "supply_current": {"max": 1.5}, "slew_rate": {"min": 100.0}})


def comfortable():
    return {"dc_gain_db": 80.0, "ugb_mhz": 100.0, "pm_deg": 75.0, "vpp_diff": 3.5, "idd_ma": 1.0,
            "vos_sigma_mv": 1.0, "sr_v_us": 150.0, "headroom_v": {"pair": 0.3, "sink": 0.3, "ncascode": 0.3}}


def corners(first=None, second=None):
    worst = {name: comfortable() for name in CORNERS}
    worst[CORNERS[0]].update(first or {})
    worst[CORNERS[1]].update(second or {})
    return worst


# Aims of the rows above with the sizing's margins: 70 + 2 dB, 60 x 1.25 MHz, 60 + 5 deg, 2.5 x 1.1 Vpp,
# the 1.2 mA budget, the lesser of 1.6 mV and the 2 mV row, and 100 x 1.1 V/us
AIMS = [
    ("dc_gain", "dc_gain_db", 72.0, min),
    ("unity_gain_bandwidth", "ugb_mhz", 75.0, min),
    ("phase_margin", "pm_deg", 65.0, min),
    ("output_swing", "vpp_diff", 2.75, min),
    ("supply_current", "idd_ma", 1.2, max),
    ("offset_sigma", "vos_sigma_mv", 1.6, max),
    ("slew_rate", "sr_v_us", 110.0, min),
]
AIM_IDS = [row for row, _, _, _ in AIMS]


def past(aim, sense, step=1e-3):
    return aim - step if sense is min else aim + step


def inside(aim, sense, step=1e-3):
    return aim + step if sense is min else aim - step


# Judging a candidate

def test_comfortable_candidate_has_no_miss():
    print("candidate well inside every aim")
    assert sizing.judge(limits(), corners()) == []


@pytest.mark.parametrize("row, figure, aim, sense", AIMS, ids=AIM_IDS)
def test_just_past_the_aim_fails(row, figure, aim, sense):
    print(f"{figure} 1e-3 past the aim of {aim:g} misses {row}")
    value = past(aim, sense)
    misses = sizing.judge(limits(), corners({figure: value}))
    assert len(misses) == 1
    assert misses[0][:3] == (row, figure, value)
    assert misses[0][3] == pytest.approx(aim, rel=1e-12)


@pytest.mark.parametrize("row, figure, aim, sense", AIMS, ids=AIM_IDS)
def test_just_inside_the_aim_passes(row, figure, aim, sense):
    print(f"{figure} 1e-3 inside the aim of {aim:g} holds {row}")
    assert sizing.judge(limits(), corners({figure: inside(aim, sense)})) == []


@pytest.mark.parametrize("row, figure, aim, sense", AIMS, ids=AIM_IDS)
def test_worst_corner_first(row, figure, aim, sense):
    print(f"{figure} worst at {CORNERS[0]}")
    worse, better = past(aim, sense, 0.5), past(aim, sense, 0.2)
    misses = sizing.judge(limits(), corners({figure: worse}, {figure: better}))
    assert [miss[:3] for miss in misses] == [(row, figure, worse)]


@pytest.mark.parametrize("row, figure, aim, sense", AIMS, ids=AIM_IDS)
def test_worst_corner_second(row, figure, aim, sense):
    print(f"{figure} worst at {CORNERS[1]}")
    worse, better = past(aim, sense, 0.5), past(aim, sense, 0.2)
    misses = sizing.judge(limits(), corners({figure: better}, {figure: worse}))
    assert [miss[:3] for miss in misses] == [(row, figure, worse)]


@pytest.mark.parametrize("row, figure, aim, sense", AIMS, ids=AIM_IDS)
def test_one_corner_inside_does_not_hide_the_other(row, figure, aim, sense):
    print(f"{figure} inside at {CORNERS[0]} and just past at {CORNERS[1]}")
    value = past(aim, sense)
    misses = sizing.judge(limits(), corners({figure: inside(aim, sense, 0.5)}, {figure: value}))
    assert [miss[:3] for miss in misses] == [(row, figure, value)]


def test_offset_aim_follows_a_tighter_row():
    print("offset aim of a 1 mV row is the row, not the sizing's 1.6 mV")
    assert sizing.judge(limits(offset_max=1.0), corners({"vos_sigma_mv": 0.999})) == []
    misses = sizing.judge(limits(offset_max=1.0), corners({"vos_sigma_mv": 1.001}))
    assert misses == [("offset_sigma", "vos_sigma_mv", 1.001, 1.0)]


def test_slew_is_judged_only_where_the_specification_has_the_row():
    print("a specification without a slew row sets no slew aim")
    rows = limits().rows
    del rows["slew_rate"]
    assert sizing.judge(Limits(rows), corners({"sr_v_us": 1.0})) == []


def test_supply_aim_is_the_budget_not_the_row():
    print("supply aim is the 1.2 mA budget below the 1.5 mA row")
    misses = sizing.judge(limits(), corners({"idd_ma": 1.3}))
    assert misses == [("supply_current", "idd_ma", 1.3, 1.2)]


def full_budget(row_ma=1.5, budget_ma=1.5):
    rows = limits().rows
    rows["supply_current"] = {"max": row_ma}
    return Limits(rows, current_budget_a=budget_ma * 1e-3)


def test_budget_at_the_row_keeps_the_margin():
    print("a 1.5 mA budget at the 1.5 mA row is spent only to 1.47 mA")
    assert sizing.current_aim(full_budget()) == pytest.approx(1.5e-3 * (1 - sizing.SUPPLY_MARGIN))
    assert sizing.current_aim(full_budget()) == pytest.approx(1.47e-3)


def test_just_past_the_margin_fails():
    print("1.471 mA against the 1.47 mA that a budget at the row leaves")
    misses = sizing.judge(full_budget(), corners({"idd_ma": 1.471}))
    assert [(row, aim) for row, _, _, aim in misses] == [("supply_current", pytest.approx(1.47))]


def test_just_inside_the_margin_passes():
    print("1.469 mA against the 1.47 mA that a budget at the row leaves")
    assert sizing.judge(full_budget(), corners({"idd_ma": 1.469})) == []


@pytest.mark.parametrize("budget_ma, aim_ma", [(1.48, 1.47), (1.46, 1.46)])
def test_aim_is_the_lesser_of_budget_and_margin(budget_ma, aim_ma):
    print(f"a {budget_ma} mA budget under the 1.5 mA row is spent to {aim_ma} mA")
    assert sizing.current_aim(full_budget(budget_ma=budget_ma)) * 1e3 == pytest.approx(aim_ma)


def test_supply_row_without_its_bound_fails():
    print("a supply-current row with no max leaves no current to aim at, which fails")
    case = full_budget()
    case.rows["supply_current"] = {"min": 0.1}
    with pytest.raises(SizingError, match="supply_current has no max"):
        sizing.current_aim(case)


def headroom(pair=0.3, sink=0.3):
    return {"headroom_v": {"pair": pair, "sink": sink, "ncascode": 0.3}}


def test_headroom_just_short_fails():
    print("headroom of 99 mV against the 100 mV aim")
    misses = sizing.judge(limits(), corners(headroom(sink=0.099)))
    assert misses == [("headroom of sink", "vds_margin_v", 0.099, 0.1)]


def test_headroom_just_enough_passes():
    print("headroom of 101 mV against the 100 mV aim")
    assert sizing.judge(limits(), corners(headroom(sink=0.101))) == []


def test_headroom_worst_at_first_corner():
    print(f"least headroom at {CORNERS[0]}")
    misses = sizing.judge(limits(), corners(headroom(pair=0.02), headroom(sink=0.05)))
    assert misses == [("headroom of pair", "vds_margin_v", 0.02, 0.1)]


def test_headroom_worst_at_second_corner():
    print(f"least headroom at {CORNERS[1]}")
    misses = sizing.judge(limits(), corners(headroom(pair=0.05), headroom(sink=0.02)))
    assert misses == [("headroom of sink", "vds_margin_v", 0.02, 0.1)]


def test_headroom_and_rows_miss_together():
    print("a headroom miss comes first, then the rows in their order")
    misses = sizing.judge(limits(), corners({"pm_deg": 50.0, "dc_gain_db": 60.0, **headroom(sink=0.0)}))
    assert [miss[0] for miss in misses] == ["headroom of sink", "dc_gain", "phase_margin"]


def test_row_without_its_bound_fails():
    print("a dc_gain row without its min")
    spec = limits()
    spec.rows["dc_gain"] = {"max": 100.0}
    with pytest.raises(SizingError, match="row dc_gain has no min"):
        sizing.judge(spec, corners())


# MIM capacitors

def test_mim_capacitance_by_hand():
    print("cap_cmim of 10 um x 10 um")

    # 1.5 fF/um^2 x 100 um^2 + 40 aF/um x 40 um = 150 fF + 1.6 fF
    assert sizing.mim_capacitance(10.0) == pytest.approx(151.6e-15, rel=1e-12)
    assert sizing.mim_side(151.6e-15) == 10.0


@pytest.mark.parametrize("side", [2.0, 2.62, 5.5, 14.55, 30.0, 100.0])
def test_mim_round_trip(side):
    print(f"side of {side} um through its capacitance and back")
    assert sizing.mim_side(sizing.mim_capacitance(side)) == side


def test_mim_side_snaps_to_the_grid():
    print("side snapped to 10 nm")
    assert sizing.mim_side(sizing.mim_capacitance(10.004)) == 10.0
    assert sizing.mim_side(sizing.mim_capacitance(10.006)) == 10.01


def test_largest_sense_unit_passes():
    print(f"a sense capacitor of two {sizing.SENSE_MAX_SIDE_UM:g} um units is drawn")
    total = sizing.capacitance("sense", sizing.SENSE_MAX_SIDE_UM)
    assert sizing.sense_unit(total) == sizing.SENSE_MAX_SIDE_UM


def test_sense_unit_just_past_the_largest_fails():
    print(f"a sense capacitor that needs units 0.01 um over {sizing.SENSE_MAX_SIDE_UM:g} um is refused")
    total = sizing.capacitance("sense", sizing.SENSE_MAX_SIDE_UM + 0.01)
    with pytest.raises(sizing.CandidateError, match="beyond"):
        sizing.sense_unit(total)


def test_least_sense_unit_follows_the_refresh_floor():
    least, largest = sizing.sense_sides()
    print(f"sense units range from {least:g} to {largest:g} um")
    assert sizing.capacitance("sense", least) >= sizing.SENSE_RATIO * sizing.REFRESH_MIN_F
    assert least < largest


def test_mim_side_minimum():
    print("a capacitor below the 1.8 um square comes out at 1.8 um")
    assert sizing.mim_side(1e-15) == 1.8
    assert sizing.mim_side(sizing.mim_capacitance(1.79)) == 1.8


# Refresh capacitor

def device_point(gm=0.0, gmb=0.0, gds=0.0):
    return {"gm": gm, "gmb": gmb, "gds": gds}


def output_points(scale=1.0):
    # Output conductances scaled together, as a hot or slow corner would scale them
    return {
        "pair": device_point(gm=1e-3, gds=1e-6 * scale),
        "sink": device_point(gds=2e-6 * scale),
        "sink_cmc": device_point(gds=1e-6 * scale),
        "source": device_point(gds=1e-6 * scale),
        "ncascode": device_point(gm=0.9e-3, gmb=0.1e-3, gds=1e-6 * scale),
        "pcascode": device_point(gm=0.8e-3, gmb=0.2e-3, gds=2e-6 * scale),
    }


CLOCK_HZ = 20e6
TARGET_GAIN = 10 ** (72 / 20)


def gain_with_refresh(points, capacitance):
    resistance = prediction.output_resistance(points, 1 / (CLOCK_HZ * capacitance))
    return resistance["transconductance"] * resistance["loaded"]


@pytest.mark.parametrize("order", ["hot corner last", "hot corner first"])
def test_refresh_capacitor_gives_the_target_at_the_worst_corner(order):
    print(f"refresh capacitor for 72 dB at 20 MHz, {order}")
    cool, hot = output_points(), output_points(3.0)
    chosen = [cool, hot] if order == "hot corner last" else [hot, cool]
    capacitance = sizing.refresh_capacitor(chosen, CLOCK_HZ, TARGET_GAIN)
    print(f"refresh {capacitance * 1e15:.2f} fF")
    assert 0 < capacitance < sizing.REFRESH_MAX_F
    assert gain_with_refresh(hot, capacitance) == pytest.approx(TARGET_GAIN, rel=1e-9)
    assert gain_with_refresh(cool, capacitance) > TARGET_GAIN * 1.01


def test_refresh_capacitor_by_hand():
    print("refresh capacitor of one corner against the closed form")

    # Intrinsic 167.39 Mohm and 0.99602 mS, as in the prediction tests; the refresh resistance R must give
    # 0.99602 mS (167.39 M || R) = 3981, so 1 / R = 0.99602 mS / 3981 - 1 / 167.39 M
    transconductance = 1e-3 * 250e3 / (250e3 + 1e6 / 1001)
    intrinsic = 1 / (1 / (1e6 + 1001 * 250e3) + 1 / (500e3 + 501 * 1e6))
    resistance = 1 / (transconductance / TARGET_GAIN - 1 / intrinsic)
    assert sizing.refresh_capacitor([output_points()], CLOCK_HZ, TARGET_GAIN) == \
        pytest.approx(1 / (CLOCK_HZ * resistance), rel=1e-12)
    assert 1 / (CLOCK_HZ * resistance) == pytest.approx(12.14e-15, rel=1e-3)


def test_refresh_capacitor_capped():
    print("a low gain target that would allow more than the largest refresh capacitor")
    assert sizing.refresh_capacitor([output_points()], CLOCK_HZ, 10.0) == sizing.REFRESH_MAX_F


def test_refresh_capacitor_impossible_at_one_corner():
    print("a corner whose intrinsic gain is below the target gives no refresh capacitor")

    # Scaling every gds by 100 leaves about 64 dB of intrinsic gain against the 72 dB target
    poor = output_points(100.0)
    resistance = prediction.output_resistance(poor, None)
    assert resistance["transconductance"] * resistance["intrinsic"] < TARGET_GAIN
    assert sizing.refresh_capacitor([output_points(), poor], CLOCK_HZ, TARGET_GAIN) is None
    assert sizing.refresh_capacitor([poor, output_points()], CLOCK_HZ, TARGET_GAIN) is None


# Sizing file

def test_write_and_load_round_trip(tmp_path):
    print("sizing.json written and read back")
    data = {"design": "fc_ota_hand", "suffix": "_hand", "conditions": {"load_f": 4e-12},
            "devices": {"tail": {"device": "sg13_hv_pmos", "w_um": 10.0, "l_um": 1.8, "fingers": 2}}}
    path = sizing.write(data, tmp_path)
    assert path == tmp_path / "fc_ota_hand" / "sizing.json"
    assert sizing.load("fc_ota_hand", tmp_path) == data


def test_missing_sizing_fails(tmp_path):
    print("a design with no sizing.json")
    with pytest.raises(SizingError, match="no sizing yet"):
        sizing.load("fc_ota_hand", tmp_path)


GARBLED = [
    ("truncated", lambda text: text[:len(text) // 2].encode()),
    ("empty", lambda text: b""),
    ("not JSON", lambda text: b"design = fc_ota_hand\n"),
]


def sizing_text():
    return json.dumps({"design": "fc_ota_hand", "suffix": "", "conditions": {"load_f": 4e-12}, "devices": {}},
                      indent=1)


@pytest.mark.parametrize("case, garble", GARBLED, ids=[case for case, _ in GARBLED])
def test_garbled_sizing_fails(tmp_path, case, garble):
    print(f"a {case} sizing.json")
    path = tmp_path / "fc_ota_hand" / "sizing.json"
    path.parent.mkdir()
    path.write_bytes(garble(sizing_text()))
    with pytest.raises(SizingError, match="not valid JSON"):
        sizing.load("fc_ota_hand", tmp_path)


def test_sizing_of_binary_bytes_fails(tmp_path):
    print("a sizing.json of bytes that are not UTF-8")
    path = tmp_path / "fc_ota_hand" / "sizing.json"
    path.parent.mkdir()
    path.write_bytes(b"\x00\xff\xfe garbage")
    with pytest.raises(SizingError):
        sizing.load("fc_ota_hand", tmp_path)


def test_sizing_that_is_not_a_table_fails(tmp_path):
    print("a sizing.json holding a JSON list")
    path = tmp_path / "fc_ota_hand" / "sizing.json"
    path.parent.mkdir()
    path.write_text("[1, 2, 3]\n")
    with pytest.raises(SizingError):
        sizing.load("fc_ota_hand", tmp_path)


# The new chip from its specification

def test_new_chip_from_specification_to_netlists(kit_available, tmp_path):
    print("fc_ota_4p from its specification through limits, search, sizing.json and netlists")
    begun = time.monotonic()
    signoff = tmp_path / "signoff"
    limits_path = specification.write_limits("fc_ota_4p", NEW_CHIP, signoff)
    spec = specification.read("fc_ota_4p", NEW_CHIP, signoff)
    print(f"limits written to {limits_path}, {len(spec.corners)} corners; searching")

    chosen, misses = sizing.search(spec, tmp_path / "fc_ota_4p")
    print(f"search done in {time.monotonic() - begun:.0f} s; misses: {misses}")

    path = sizing.write(chosen, tmp_path)
    loaded = sizing.load("fc_ota_4p", tmp_path)
    paths = netlist.write_all(loaded, tmp_path / "fc_ota_4p" / "netlist")
    print(f"netlists: {', '.join(written.name for written in paths)}")

    assert path == tmp_path / "fc_ota_4p" / "sizing.json"
    assert loaded == json.loads(json.dumps(chosen))
    assert loaded["conditions"]["load_f"] == 4e-12
    assert loaded["suffix"] == "_4p"
    names = sorted(written.name for written in paths)
    assert names == ["fc_core_4p.spice", "fc_ota_4p.spice", "fc_pair_4p.spice", "sc_cmfb_4p.spice"]
    assert all(written.is_file() and written.stat().st_size > 0 for written in paths)
    assert misses == []


def test_budget_at_the_row_lands_under_it_by_the_margin(kit_available, tmp_path):
    print("fc_ota_full_budget, whose 0.5 mA budget is its supply-current row, is sized to at most 0.49 mA")
    begun = time.monotonic()
    signoff = tmp_path / "signoff"
    specification.write_limits("fc_ota_full_budget", NEW_CHIP, signoff)
    spec = specification.read("fc_ota_full_budget", NEW_CHIP, signoff)
    chosen, misses = sizing.search(spec, tmp_path / "fc_ota_full_budget")
    predicted_ma = prediction.supply_current(chosen) * 1e3
    print(f"search done in {time.monotonic() - begun:.0f} s; predicted supply current {predicted_ma:.4f} mA; "
          f"misses: {misses}")
    assert spec.current_budget_a == pytest.approx(float(spec.row("supply_current")["max"]) * 1e-3)
    assert predicted_ma <= 0.5 * (1 - sizing.SUPPLY_MARGIN) + 1e-9
    assert misses == []


def test_shortfall_counts_the_misses_then_the_furthest():
    print("69 dB against 72 dB and 62 deg against 63 deg rank as two misses, the furthest 3/72")
    misses = [("dc_gain", "dc_gain_db", 69.0, 72.0), ("phase_margin", "pm_deg", 62.0, 63.0)]
    count, furthest = sizing.shortfall(misses)
    assert count == 2 and furthest == pytest.approx(3 / 72)
    assert sizing.shortfall([]) == (0, 0.0)


def run_search(monkeypatch, found):
    # Search candidates whose misses are given in order, then none but far misses
    found = found + [[("dc_gain", "dc_gain_db", 60.0, 72.0)]] * 100
    calls = iter(range(1000))

    def fake_candidate(spec, corners, tt, lengths, share, caches, excess):
        index = next(calls)
        return {"index": index, "currents_a": {"pair": 1e-4}}, {"index": index}

    monkeypatch.setattr(sizing, "try_candidate", fake_candidate)
    monkeypatch.setattr(sizing, "judge", lambda spec, worst: found[worst["index"]])
    search = sizing.Search.__new__(sizing.Search)
    search.spec, search.corners, search.tt, search.caches = limits(), [], None, {}
    return search.run(5e-15)


@pytest.mark.parametrize("order", ["fewer first", "fewer last"])
def test_search_takes_the_candidate_with_fewer_misses(monkeypatch, order):
    print(f"when every candidate misses, one aim missed beats two missed by less, {order}")
    one = [("dc_gain", "dc_gain_db", 70.5, 72.0)]
    two = [("dc_gain", "dc_gain_db", 70.9, 72.0), ("phase_margin", "pm_deg", 62.9, 63.0)]
    chosen, misses = run_search(monkeypatch, [one, two] if order == "fewer first" else [two, one])
    assert misses == one
    assert chosen["index"] == (0 if order == "fewer first" else 1)


@pytest.mark.parametrize("order", ["nearer first", "nearer last"])
def test_search_takes_the_nearer_of_equal_counts(monkeypatch, order):
    print(f"of two candidates that miss one aim each, the nearer miss wins, {order}")
    nearer = [("dc_gain", "dc_gain_db", 71.0, 72.0)]
    further = [("dc_gain", "dc_gain_db", 65.0, 72.0)]
    chosen, misses = run_search(monkeypatch, [nearer, further] if order == "nearer first" else [further, nearer])
    assert misses == nearer
    assert chosen["index"] == (0 if order == "nearer first" else 1)
