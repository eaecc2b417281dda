# Switched load of the refresh capacitors

import pytest

from lerk_sizer import refresh, spice
from lerk_sizer.refresh import RefreshError

CONDITIONS = {"output_common_mode_v": 1.65, "clock_hz": 20e6}
TYPICAL = {"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27, "params": {"cload": 2e-12}}
REFRESH_F = 10e-15
UNITS = {"refresh": 1, "sense": 1}


def ideal_cell(capacitance="10f"):
    # The CMFB's refresh path with ideal switches, a plain capacitor and no sense capacitor
    lines = [".subckt ideal_cmfb vdd vss outp outn vcm vrep cmc phi1 phi1b phi2 phi2b"]
    for side in ("p", "n"):
        lines += [f"crefresh_{side} top_{side} bottom_{side} {capacitance}",
                  f"scharge_vcm_{side} bottom_{side} vcm phi1 0 ideal",
                  f"scharge_vrep_{side} top_{side} vrep phi1 0 ideal",
                  f"sshare_out_{side} bottom_{side} out{side} phi2 0 ideal",
                  f"sshare_cmc_{side} top_{side} cmc phi2 0 ideal"]
    lines += [".model ideal sw vt=1.65 vh=0 ron=100 roff=1e15", ".ends ideal_cmfb"]
    return "\n".join(lines) + "\n"


def test_ideal_switches_switch_the_capacitor_alone(tmp_path, kit_available):
    print("ideal switches around 10 fF draw fclk x 10 fF x 0.1 V = 20 nA from each output")
    path = tmp_path / "ideal.spice"
    path.write_text(ideal_cell())
    found = refresh.measure(CONDITIONS, TYPICAL, path, "ideal_cmfb", tmp_path / "run")
    print(f"switched {found * 1e15:.3f} fF")
    assert found == pytest.approx(REFRESH_F, rel=0.01)


def test_kit_switches_add_to_the_capacitor(tmp_path, kit_available):
    print("the kit's 1 um switches add a few fF to a 10 fF refresh capacitor at tt")
    sizes = {"switch_n": "w=1u l=0.45u ng=1", "switch_p": "w=1u l=0.45u ng=1", "refresh": "w=2.53u l=2.53u",
             "sense": "w=2.53u l=2.53u"}
    excess, corner, shares = refresh.switch_share(CONDITIONS, [TYPICAL], sizes, UNITS, REFRESH_F, tmp_path)
    print(f"the switches add {excess * 1e15:.2f} fF at {corner}")
    assert corner == "tt" and shares == {"tt": excess}
    assert 1e-15 < excess < 10e-15


@pytest.mark.parametrize("order", ["largest last", "largest first"])
def test_share_is_the_largest_over_the_corners(tmp_path, order):
    print(f"the switches' share is taken at the corner where it is largest, {order}")
    measured = {"tt": 15e-15, "ss_2v97_125c": 19e-15}
    names = ["tt", "ss_2v97_125c"] if order == "largest last" else ["ss_2v97_125c", "tt"]
    corners = [dict(TYPICAL, name=name) for name in names]

    def fake_measure(conditions, corner, cell_path, cell, folder):
        return measured[corner["name"]]

    sizes = {"switch_n": "w=1u l=0.45u ng=1", "switch_p": "w=1u l=0.45u ng=1", "refresh": "w=2u l=2u",
             "sense": "w=2u l=2u"}
    excess, corner, shares = refresh.switch_share(CONDITIONS, corners, sizes, UNITS, REFRESH_F, tmp_path,
                                                  measure=fake_measure)
    assert corner == "ss_2v97_125c"
    assert excess == pytest.approx(9e-15)
    assert shares["tt"] == pytest.approx(5e-15)


def test_a_path_that_draws_nothing_fails(tmp_path, kit_available):
    print("a refresh path whose capacitor is 1e-30 F reads as no load and fails")
    path = tmp_path / "empty.spice"
    path.write_text(ideal_cell("1e-30"))
    with pytest.raises(RefreshError, match="less than"):
        refresh.measure(CONDITIONS, TYPICAL, path, "ideal_cmfb", tmp_path / "run")


def test_missing_cell_fails(tmp_path, kit_available):
    print("a cell file that is not there stops the measurement")
    with pytest.raises(spice.SpiceError):
        refresh.measure(CONDITIONS, TYPICAL, tmp_path / "none.spice", "ideal_cmfb", tmp_path / "run")


def test_garbled_cell_fails(tmp_path, kit_available):
    print("a cell with a capacitor of no value stops the measurement")
    path = tmp_path / "garbled.spice"
    path.write_text(ideal_cell("").replace("bottom_p \n", "bottom_p\n"))
    with pytest.raises(spice.SpiceError):
        refresh.measure(CONDITIONS, TYPICAL, path, "ideal_cmfb", tmp_path / "run")


@pytest.mark.parametrize("value, holds", [(1.01e-18, True), (0.99e-18, False), (-17e-15, False), (float("nan"), False)])
def test_least_reading(value, holds):
    print(f"a switched capacitance of {value:g} F")
    if holds:
        assert refresh.judged(value, "tt") == value
    else:
        with pytest.raises(RefreshError, match="less than"):
            refresh.judged(value, "tt")
