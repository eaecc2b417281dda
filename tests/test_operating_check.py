# Operating-point check of the whole OTA

import types

import pytest

from lerk_sizer import operating_check, sizing, spice
from lerk_sizer.operating_check import CheckError, MARGIN_V, QUANTITIES

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"

CELL_TEXTS = {
    "fc_ota_hand": """\
* Hand-made OTA of three cells and a pair
.subckt fc_ota_hand vdd vss inp inn outp outn vcm ibias phi1 phi1b phi2 phi2b
xcore vdd vss inp inn outp outn ibias cmc vrep fc_core_hand
xcmfb vdd vss outp outn vcm vrep cmc phi1 phi1b phi2 phi2b sc_cmfb_hand
.ends fc_ota_hand
""",
    "fc_core_hand": """\
.SUBCKT fc_core_hand vdd vss inp inn outp outn ibias cmc vrep
* xcommented dn ibias vss vss sg13_hv_nmos w=5u l=2.5u ng=1
xpair inp inn dp dn tail vss fc_pair_hand
xtail tail vbp vdd vdd sg13_hv_pmos w=10u l=2.5u ng=2
xsink_p dn ibias vss vss sg13_hv_nmos w=5u l=2.5u ng=1
.ENDS fc_core_hand
""",
    "fc_pair_hand": """\
.subckt fc_pair_hand inp inn dp dn tail vss
XMA00 dp inp tail tail sg13_hv_pmos w=5u l=0.45u ng=1
XMB01 dn inn tail tail sg13_hv_pmos w=5u l=0.45u ng=1
.ends fc_pair_hand
""",
    "sc_cmfb_hand": """\
.subckt sc_cmfb_hand vdd vss outp outn vcm vrep cmc phi1 phi1b phi2 phi2b
xsense_p cmc outp cap_cmim w=10u l=10u
xcharge_vcm_n_p refresh_bottom_p phi1 vcm vss sg13_hv_nmos w=2u l=0.45u ng=1
.ends sc_cmfb_hand
""",
}

# An instance outside every subcircuit belongs to no cell
HAND_NETLIST = "\n".join(CELL_TEXTS.values()) + "\nxoutside a b c d sg13_hv_nmos w=1u l=1u ng=1\n"

BASE_NAMES = {"fc_ota_hand": "fc_ota", "fc_core_hand": "fc_core", "fc_pair_hand": "fc_pair",
              "sc_cmfb_hand": "sc_cmfb"}


# Reading the netlists

def test_subcircuits_by_cell():
    print("instances of each subcircuit of the hand-made netlist, comments and top-level lines left out")
    cells = operating_check.subcircuits(HAND_NETLIST)
    assert list(cells) == ["fc_ota_hand", "fc_core_hand", "fc_pair_hand", "sc_cmfb_hand"]
    assert cells["fc_core_hand"] == [("xpair", "fc_pair_hand"), ("xtail", PMOS), ("xsink_p", NMOS)]
    assert cells["fc_pair_hand"] == [("xma00", PMOS), ("xmb01", PMOS)]
    assert cells["sc_cmfb_hand"] == [("xsense_p", "cap_cmim"), ("xcharge_vcm_n_p", NMOS)]


def test_device_paths():
    print("device paths under xdut, with the base name of the cell each sits in")
    found = operating_check.devices(operating_check.subcircuits(HAND_NETLIST), "fc_ota_hand", BASE_NAMES)
    assert found == [
        {"path": "xdut.xcore.xpair.xma00", "model": PMOS, "cell": "fc_pair"},
        {"path": "xdut.xcore.xpair.xmb01", "model": PMOS, "cell": "fc_pair"},
        {"path": "xdut.xcore.xtail", "model": PMOS, "cell": "fc_core"},
        {"path": "xdut.xcore.xsink_p", "model": NMOS, "cell": "fc_core"},
        {"path": "xdut.xcmfb.xcharge_vcm_n_p", "model": NMOS, "cell": "sc_cmfb"},
    ]
    assert operating_check.vector(found[2], "vdss") == "@n.xdut.xcore.xtail.nsg13_hv_pmos[vdss]"


def test_unknown_model_fails():
    print("an instance of a model that is neither a kit device nor a cell")
    text = HAND_NETLIST.replace("xtail tail vbp vdd vdd sg13_hv_pmos", "xtail tail vbp vdd vdd sg13_lv_pmos")
    with pytest.raises(CheckError, match="fc_core_hand: instance xtail of sg13_lv_pmos"):
        operating_check.devices(operating_check.subcircuits(text), "fc_ota_hand", BASE_NAMES)


def test_missing_cell_fails():
    print("an instance of a cell whose netlist was not read")
    cells = operating_check.subcircuits(HAND_NETLIST)
    del cells["fc_pair_hand"]
    with pytest.raises(CheckError, match="xpair of fc_pair_hand"):
        operating_check.devices(cells, "fc_ota_hand", BASE_NAMES)


def test_missing_top_fails():
    print("a top cell that no netlist defines")
    with pytest.raises(CheckError, match="no subcircuit fc_ota_9p"):
        operating_check.devices(operating_check.subcircuits(HAND_NETLIST), "fc_ota_9p", BASE_NAMES)


def test_instance_without_model_fails():
    print("an instance line with only parameters")
    text = HAND_NETLIST.replace("xtail tail vbp vdd vdd sg13_hv_pmos w=10u", "xtail w=10u")
    with pytest.raises(CheckError, match="instance xtail names no model"):
        operating_check.subcircuits(text)


# Judging the operating point

def device(path, model=NMOS, cell="fc_core"):
    return {"path": path, "model": model, "cell": cell}


def values_of(*figures):
    # ngspice's printed values of each device, by the deck's labels
    values = {}
    for index, device_figures in enumerate(figures):
        complete = {"ids": 50e-6, "vgs": 0.9, "vth": 0.7} | device_figures
        for quantity in QUANTITIES:
            if quantity in complete:
                values[operating_check.label(index, quantity)] = complete[quantity]
    return values


def test_just_below_the_margin_fails():
    print(f"a sink at {MARGIN_V * 1e3 - 1:.0f} mV above VDSsat")
    found = [device("xdut.xcore.xsink_p")]
    rows, failures = operating_check.judge(found, values_of({"vds": 0.5, "vdss": 0.5 - (MARGIN_V - 1e-3)}))
    assert [row["path"] for row in failures] == ["xdut.xcore.xsink_p"]
    assert rows[0]["region"] == "saturation"
    assert rows[0]["margin"] == pytest.approx(MARGIN_V - 1e-3, abs=1e-12)


def test_just_above_the_margin_passes():
    print(f"a sink at {MARGIN_V * 1e3 + 1:.0f} mV above VDSsat")
    found = [device("xdut.xcore.xsink_p")]
    rows, failures = operating_check.judge(found, values_of({"vds": 0.5, "vdss": 0.5 - (MARGIN_V + 1e-3)}))
    assert failures == []
    assert rows[0]["checked"]


def test_margin_is_fifty_millivolts():
    print("the least margin a signal-path or bias device may have")
    assert MARGIN_V == 0.05


def test_margin_argument():
    print("a 100 mV margin fails a device at 80 mV that the default passes")
    found = [device("xdut.xcore.xsink_p")]
    values = values_of({"vds": 0.5, "vdss": 0.42})
    assert operating_check.judge(found, values)[1] == []
    assert len(operating_check.judge(found, values, margin=0.1)[1]) == 1


def test_linear_switch_in_the_cmfb_passes():
    print("a CMFB switch in the linear region is reported but not failed")
    found = [device("xdut.xcmfb.xcharge_vcm_n_p", cell="sc_cmfb")]
    rows, failures = operating_check.judge(found, values_of({"vds": 0.001, "vdss": 0.3}))
    assert failures == []
    assert rows[0]["region"] == "linear" and not rows[0]["checked"]


def test_same_figures_in_the_core_fail():
    print("the switch's figures on a core device fail")
    found = [device("xdut.xcore.xsink_p"), device("xdut.xcmfb.xcharge_vcm_n_p", cell="sc_cmfb")]
    values = values_of({"vds": 0.001, "vdss": 0.3}, {"vds": 0.001, "vdss": 0.3})
    rows, failures = operating_check.judge(found, values)
    assert [row["path"] for row in failures] == ["xdut.xcore.xsink_p"]
    assert [row["region"] for row in rows] == ["linear", "linear"]


@pytest.mark.parametrize("quantity", QUANTITIES)
def test_missing_value_fails(quantity):
    print(f"an operating point without the second device's {quantity}")
    found = [device("xdut.xcore.xsink_p"), device("xdut.xcore.xtail", PMOS)]
    values = values_of({"vds": 0.5, "vdss": 0.2}, {"vds": -0.5, "vdss": -0.2})
    del values[operating_check.label(1, quantity)]
    with pytest.raises(CheckError, match=f"no device1_{quantity} for xdut.xcore.xtail"):
        operating_check.judge(found, values)


def test_pmos_judged_on_magnitudes():
    print("a PMOS with negative VDS and VDSsat, one with room and one short of it")
    found = [device("xdut.xcore.xtail", PMOS), device("xdut.xcore.xsource_p", PMOS)]
    values = values_of({"vds": -0.5, "vdss": -0.3, "ids": -100e-6}, {"vds": -0.3, "vdss": -0.26, "ids": -50e-6})
    rows, failures = operating_check.judge(found, values)
    assert rows[0]["margin"] == pytest.approx(0.2, abs=1e-12)
    assert rows[0]["region"] == "saturation"
    assert rows[0]["ids"] == pytest.approx(100e-6)
    assert rows[1]["margin"] == pytest.approx(0.04, abs=1e-12)
    assert [row["path"] for row in failures] == ["xdut.xcore.xsource_p"]


# Garbled ngspice output

def test_value_missing_fails():
    print("output without the value asked for")
    with pytest.raises(spice.SpiceError, match="found 0"):
        spice.values("device0_vds = 0.5\n", ["device0_vds", "device0_vdss"])


def test_value_duplicated_fails():
    print("output with one value printed twice")
    with pytest.raises(spice.SpiceError, match="found 2"):
        spice.values("device0_vds = 0.5\ndevice0_vds = 0.6\n", ["device0_vds"])


@pytest.mark.parametrize("printed", ["nan", "-nan", "inf", "0.5V", "half", ""])
def test_value_not_a_number_fails(printed):
    print(f"output with the value {printed!r}")
    with pytest.raises(spice.SpiceError, match="found 0"):
        spice.values(f"device0_vds = {printed}\n", ["device0_vds"])


@pytest.mark.parametrize("printed", ["1.2.3", "-", "1e", "--1"])
def test_value_of_number_characters_fails(printed):
    print(f"output with the value {printed!r}, made only of number characters")
    with pytest.raises(spice.SpiceError):
        spice.values(f"device0_vds = {printed}\n", ["device0_vds"])


# The check's own use of the output

CORNERS = (
    {"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27, "params": {"cload": 1e-12}},
    {"name": "ss_2v97_125c", "process": "ss", "vdd": 2.97, "temp": 125, "res": "wcs", "cap": "wcs",
     "params": {"cload": 1e-12}},
)


def hand_design(build_folder):
    # Sizing and one netlist per cell under the build folder, as the sizing and netlist stages leave them
    data = {
        "design": "fc_ota_hand", "suffix": "_hand",
        "conditions": {"load_f": 1e-12, "clock_hz": 20e6, "output_common_mode_v": 1.65,
                       "input_common_mode_v": 1.65, "bias_current_a": 20e-6, "current_budget_a": 0.6e-3},
    }
    sizing.write(data, build_folder)
    folder = build_folder / "fc_ota_hand" / "netlist"
    folder.mkdir()
    for cell, cell_text in CELL_TEXTS.items():
        (folder / f"{cell}.spice").write_text(cell_text)
    return folder


def printed_output(figures):
    # ngspice's printout of the summary and of each device in the order the check finds them
    lines = ["output_common_mode = 1.65", "output_difference = 1e-6", "control = 0.9", "replica = 0.9",
             "supply_current = 4.2e-4"]
    for name, value in values_of(*figures).items():
        lines.append(f"{name} = {value!r}")
    return "\n".join(lines) + "\n"


# Pair, tail, sink and the CMFB switch with room, the switch linear as it works
ROOMY = [{"vds": -1.0, "vdss": -0.2}, {"vds": -1.0, "vdss": -0.2}, {"vds": -0.5, "vdss": -0.2},
         {"vds": 0.38, "vdss": 0.2}, {"vds": 0.001, "vdss": 0.2}]


@pytest.fixture
def checked(tmp_path, monkeypatch):
    # Run the check on the hand design with ngspice replaced by a printout the test chooses
    hand_design(tmp_path)
    decks = []
    outputs = {}
    monkeypatch.setattr(operating_check.specification, "read",
                        lambda name: types.SimpleNamespace(name=name, corners=CORNERS))

    def run(deck, folder, name="run", timeout=600):
        decks.append(deck)
        return outputs[name.removeprefix("operating_")]

    monkeypatch.setattr(spice, "run", run)

    def check(printouts):
        outputs.clear()
        outputs.update(printouts)
        return operating_check.main("fc_ota_hand", tmp_path)

    return types.SimpleNamespace(check=check, decks=decks)


def test_check_passes_with_room_everywhere(checked, capsys):
    print("operating check of the hand design with every checked device clear of the margin")
    status = checked.check({corner["name"]: printed_output(ROOMY) for corner in CORNERS})
    output = capsys.readouterr().out
    assert status == 0
    assert output.rstrip().endswith("operating-check fc_ota_hand: PASS")
    assert "least margin 180 mV at xdut.xcore.xsink_p" in output


def test_check_fails_on_one_corner(checked, capsys):
    print("operating check with the sink 40 mV above VDSsat at the slow corner only")
    short = ROOMY[:3] + [{"vds": 0.38, "vdss": 0.34}] + ROOMY[4:]
    status = checked.check({"tt": printed_output(ROOMY), "ss_2v97_125c": printed_output(short)})
    output = capsys.readouterr().out
    assert status == 1
    assert "operating-check fc_ota_hand ss_2v97_125c: FAIL xdut.xcore.xsink_p in saturation" in output
    assert "operating-check fc_ota_hand tt: FAIL" not in output
    assert output.rstrip().endswith("operating-check fc_ota_hand: FAIL")


@pytest.mark.parametrize("garble", ["drop", "repeat", "not a number"])
def test_check_fails_on_garbled_output(checked, capsys, garble):
    print(f"operating check on ngspice output with a device value {garble}")
    good = printed_output(ROOMY)
    line = f"{operating_check.label(3, 'vdss')} = 0.2\n"
    assert line in good
    garbled = {"drop": good.replace(line, ""), "repeat": good + line,
               "not a number": good.replace(line, line.replace("0.2", "nan"))}[garble]
    status = checked.check({"tt": good, "ss_2v97_125c": garbled})
    captured = capsys.readouterr()
    assert status == 1
    assert "operating-check fc_ota_hand ss_2v97_125c: error: expected one value of device3_vdss" in captured.err
    assert captured.out.rstrip().endswith("operating-check fc_ota_hand: FAIL")


def test_check_without_netlists_fails(tmp_path, monkeypatch, capsys):
    print("operating check before the netlist stage has run")
    hand_design(tmp_path)
    (tmp_path / "fc_ota_hand" / "netlist" / "sc_cmfb_hand.spice").unlink()
    monkeypatch.setattr(operating_check.specification, "read",
                        lambda name: types.SimpleNamespace(name=name, corners=CORNERS))
    assert operating_check.main("fc_ota_hand", tmp_path) == 1
    assert "no netlist" in capsys.readouterr().err


def test_deck_drives_the_top_cell(checked):
    print("the deck places the top cell on its pins, in phase 1, with the corner's supply and libraries")
    checked.check({corner["name"]: printed_output(ROOMY) for corner in CORNERS})
    tt, slow = checked.decks
    assert "xdut vdd 0 inp inn outp outn vcm ibias phi1 phi1b phi2 phi2b fc_ota_hand\n" in tt
    for line in ("vsupply vdd 0 3.3", "vphase1 phi1 0 3.3", "vphase1_bar phi1b 0 0", "vphase2 phi2 0 0",
                 "vphase2_bar phi2b 0 3.3", "vreference vcm 0 1.65", "ireference vdd ibias 2e-05",
                 ".lib cornerMOShv.lib mos_tt", ".lib cornerCAP.lib cap_typ", ".temp 27"):
        assert f"{line}\n" in tt, line
    for line in ("vsupply vdd 0 2.97", ".lib cornerMOShv.lib mos_ss", ".lib cornerCAP.lib cap_wcs", ".temp 125"):
        assert f"{line}\n" in slow, line
    assert "let device2_vdss = @n.xdut.xcore.xtail.nsg13_hv_pmos[vdss]\n" in tt
