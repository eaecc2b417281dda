# First-cut file and kit errors

import pytest

from lerk_sizer import design, kit

GOOD = """
[pair]
length_um = 0.45
finger_width_um = 5.0
fingers_per_unit = 8
drain_current_ua = 100
"""


def write(tmp_path, text):
    path = tmp_path / "case.toml"
    path.write_text(text)
    return path


def test_good_file_reads(tmp_path):
    print("a complete first-cut file")
    pair = design.read_first_cut(write(tmp_path, GOOD))
    assert pair == {"length_um": 0.45, "finger_width_um": 5.0, "fingers_per_unit": 8, "drain_current_ua": 100.0}


@pytest.mark.parametrize("text, message", [
    (GOOD + "spare = 1\n", "unknown key pair.spare"),
    (GOOD.replace("fingers_per_unit = 8\n", ""), "missing key pair.fingers_per_unit"),
    (GOOD.replace("fingers_per_unit = 8", 'fingers_per_unit = "8"'), "pair.fingers_per_unit must be a int"),
    (GOOD.replace("fingers_per_unit = 8", "fingers_per_unit = 8.5"), "pair.fingers_per_unit must be a int"),
    (GOOD.replace("drain_current_ua = 100", "drain_current_ua = -100"), "pair.drain_current_ua must be positive"),
    (GOOD.replace("finger_width_um = 5.0", "finger_width_um = 4.99"), "pair.finger_width_um must be one of"),
    (GOOD.replace("length_um = 0.45", "length_um = 0.44"), "pair.length_um must lie within"),
    (GOOD.replace("length_um = 0.45", "length_um = 10.01"), "pair.length_um must lie within"),
    (GOOD.replace("[pair]", "[pairs]"), "expected exactly the table [pair]"),
    ("[pair\nlength_um = ", "not valid TOML"),
])
def test_bad_file_names_the_key(tmp_path, text, message):
    print(f"first-cut case: {message}")
    with pytest.raises(design.DesignError, match=message.replace("[", r"\[").replace("]", r"\]")):
        design.read_first_cut(write(tmp_path, text))


def test_length_limits_themselves_pass(tmp_path):
    print("lengths at the models' limits")
    for length in ("0.45", "10.0"):
        pair = design.read_first_cut(write(tmp_path, GOOD.replace("0.45", length)))
        assert pair["length_um"] == float(length)


def test_missing_file_fails(tmp_path):
    print("missing first-cut file")
    with pytest.raises(design.DesignError, match="no such first-cut file"):
        design.read_first_cut(tmp_path / "absent.toml")


def test_unknown_design_fails():
    print("unknown design name")
    with pytest.raises(design.DesignError, match="unknown design 'fc_ota_hp'"):
        design.suffix("fc_ota_hp")


def test_variant_cells_carry_the_suffix():
    print("cell names of both variants")
    assert design.cell_name("fc_ota", "fc_pair") == "fc_pair"
    assert design.cell_name("fc_ota_lp", "fc_pair") == "fc_pair_lp"


def test_wrong_kit_name_fails():
    print("made-up kit name")
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        kit.root("nokit")


def test_unset_pdk_root_fails(monkeypatch):
    print("PDK_ROOT unset")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.root()
