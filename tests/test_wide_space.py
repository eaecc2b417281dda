# Wide-metal spacing check cases

import json

import gdstk
import pytest

from lerk_sizer.checks import wide_space
from lerk_sizer.layout import layers

LENGTH = 3.0
NARROW = 0.2


@pytest.fixture(scope="module")
def rules():
    return {rule.name: rule for rule in wide_space.kit_rules()}


def write(tmp_path, lines, layer=layers.METAL5, name="lines"):
    # Vertical lines as (left edge, width, bottom), each LENGTH long unless given as (left, width, bottom, length)
    cell = gdstk.Cell(name)
    for line in lines:
        left, width, bottom, length = (*line, LENGTH) if len(line) == 3 else line
        cell.add(gdstk.rectangle((left, bottom), (left + width, bottom + length), layer=layer[0], datatype=layer[1]))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path = tmp_path / f"{name}.gds"
    library.write_gds(str(path))
    return path


def pair(left_width, right_width, space, run=LENGTH):
    # Two lines facing each other across space, overlapping by run along their length
    return [(0.0, left_width, 0.0, LENGTH), (left_width + space, right_width, LENGTH - run, LENGTH)]


def found(tmp_path, rules, lines, layer=layers.METAL5):
    return wide_space.findings(write(tmp_path, lines, layer), "lines", list(rules.values()))


def test_kit_rules_read_every_metal(rules):
    print("the kit's rule file gives an e and an f rule for Metal1 to Metal5")
    assert sorted(rules) == sorted(f"M{number}.{letter}" for number in range(1, 6) for letter in "ef")
    assert rules["M5.e"].layer == layers.METAL5 and rules["M1.e"].layer == layers.METAL1
    assert rules["M1.e"].space < rules["M5.e"].space
    assert rules["M5.f"].width > rules["M5.e"].width


def test_two_wide_lines_just_too_close_fail(tmp_path, rules):
    rule = rules["M5.e"]
    wide = rule.width + 0.01
    space = round(rule.space - 0.01, 3)
    print(f"two Metal5 lines {wide:g} um wide, {space:g} um apart, found once from both sides")
    result = found(tmp_path, rules, pair(wide, wide, space))
    assert [(finding.rule, round(finding.space, 3)) for finding in result] == [("M5.e", space)]
    assert result[0].x == pytest.approx(wide + space / 2)
    assert result[0].y == pytest.approx(LENGTH / 2)


def test_two_wide_lines_at_the_space_pass(tmp_path, rules):
    rule = rules["M5.e"]
    wide = rule.width + 0.01
    print(f"two Metal5 lines {wide:g} um wide, {rule.space:g} um apart")
    assert found(tmp_path, rules, pair(wide, wide, rule.space)) == []


@pytest.mark.parametrize("order", ["wide first", "narrow first"])
def test_one_wide_line_beside_a_narrow_one_fails(tmp_path, rules, order):
    rule = rules["M5.e"]
    wide = rule.width + 0.01
    widths = (wide, NARROW) if order == "wide first" else (NARROW, wide)
    space = round(rule.space - 0.01, 3)
    print(f"Metal5 lines of {widths[0]:g} and {widths[1]:g} um, {space:g} um apart")
    result = found(tmp_path, rules, pair(*widths, space))
    assert [finding.rule for finding in result] == ["M5.e"]


def test_lines_at_the_width_are_not_wide(tmp_path, rules):
    rule = rules["M5.e"]
    space = round(rule.space - 0.01, 3)
    print(f"two Metal5 lines exactly {rule.width:g} um wide, {space:g} um apart")
    assert found(tmp_path, rules, pair(rule.width, rule.width, space)) == []


def test_run_just_past_the_limit_fails(tmp_path, rules):
    rule = rules["M5.e"]
    wide = rule.width + 0.01
    space = round(rule.space - 0.01, 3)
    run = rule.run + 0.01
    print(f"two wide Metal5 lines {space:g} um apart over a run of {run:g} um")
    assert [finding.rule for finding in found(tmp_path, rules, pair(wide, wide, space, run))] == ["M5.e"]


def test_run_at_the_limit_passes(tmp_path, rules):
    rule = rules["M5.e"]
    wide = rule.width + 0.01
    space = round(rule.space - 0.01, 3)
    print(f"two wide Metal5 lines {space:g} um apart over a run of {rule.run:g} um")
    assert found(tmp_path, rules, pair(wide, wide, space, rule.run)) == []


def test_metal1_takes_its_own_rule(tmp_path, rules):
    rule = rules["M1.e"]
    wide = rule.width + 0.01
    print(f"Metal1 lines {wide:g} um wide fail at {rule.space - 0.01:g} um and pass at {rule.space:g} um")
    close = found(tmp_path, rules, pair(wide, wide, round(rule.space - 0.01, 3)), layers.METAL1)
    assert [finding.rule for finding in close] == ["M1.e"]
    assert found(tmp_path, rules, pair(wide, wide, rule.space), layers.METAL1) == []


def test_very_wide_lines_take_the_f_rule(tmp_path, rules):
    rule = rules["M5.f"]
    wide = rule.width + 0.01
    length = rule.run + 1.0
    space = round(rule.space - 0.01, 3)
    print(f"Metal5 lines {wide:g} um wide and {length:g} um long fail at {space:g} um and pass at {rule.space:g} um")
    close = [(0.0, wide, 0.0, length), (wide + space, wide, 0.0, length)]
    apart = [(0.0, wide, 0.0, length), (wide + rule.space, wide, 0.0, length)]
    assert [finding.rule for finding in found(tmp_path, rules, close)] == ["M5.f"]
    assert found(tmp_path, rules, apart) == []


def test_missing_gds_fails(tmp_path, rules):
    print("a GDS that is not there")
    with pytest.raises(wide_space.SpacingError, match="no such GDS file"):
        wide_space.findings(tmp_path / "absent.gds", "lines", list(rules.values()))


def test_garbled_gds_fails(tmp_path, rules):
    print("a GDS of text")
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    with pytest.raises(wide_space.SpacingError, match="not a readable GDS"):
        wide_space.findings(path, "lines", list(rules.values()))


def test_missing_cell_fails(tmp_path, rules):
    print("a GDS without the cell asked for")
    with pytest.raises(wide_space.SpacingError, match="no cell sc_cmfb"):
        wide_space.findings(write(tmp_path, [(0.0, 1.0, 0.0)]), "sc_cmfb", list(rules.values()))


def test_cell_without_metal_fails(tmp_path, rules):
    print("a cell with shapes on no metal")
    with pytest.raises(wide_space.SpacingError, match="no shape on Metal1 to Metal5"):
        found(tmp_path, rules, [(0.0, 1.0, 0.0)], layers.ACTIV)


def test_missing_rule_file_fails(tmp_path):
    print("a rule file that is not there")
    with pytest.raises(wide_space.SpacingError, match="no such rule file"):
        wide_space.kit_rules(tmp_path / "absent.json")


def test_garbled_rule_file_fails(tmp_path):
    print("a rule file that is not JSON")
    path = tmp_path / "rules.json"
    path.write_text("{drc_rules")
    with pytest.raises(wide_space.SpacingError, match="not the kit's rule file"):
        wide_space.kit_rules(path)


@pytest.mark.parametrize("change", ["missing", "text", "zero"])
def test_rule_file_without_a_usable_value_fails(tmp_path, change):
    print(f"a rule file whose Mn_e_cr is {change}")
    values = json.loads(wide_space.rule_file().read_text())
    if change == "missing":
        del values["drc_rules"]["Mn_e_cr"]
    else:
        values["drc_rules"]["Mn_e_cr"] = "long" if change == "text" else 0
    path = tmp_path / "rules.json"
    path.write_text(json.dumps(values))
    with pytest.raises(wide_space.SpacingError, match="Mn_e"):
        wide_space.kit_rules(path)


def test_main_fails_on_a_finding_and_on_a_missing_cell(tmp_path, rules, capsys):
    rule = rules["M5.e"]
    wide = rule.width + 0.01
    close = write(tmp_path, pair(wide, wide, round(rule.space - 0.01, 3)), name="close")
    apart = write(tmp_path, pair(wide, wide, rule.space), name="apart")
    print("main passes lines at the space and fails lines too close or a cell that is not there")
    assert wide_space.main([(apart, "apart")]) == 0
    assert wide_space.main([(apart, "apart"), (close, "close")]) == 1
    assert wide_space.main([(tmp_path / "absent.gds", "absent"), (apart, "apart")]) == 1
    assert "FAIL close M5.e" in capsys.readouterr().out
