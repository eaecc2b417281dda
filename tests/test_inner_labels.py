# Inner-net labels of the top cell

import gdstk
import pytest

from lerk_sizer.checks import inner_labels
from lerk_sizer.checks.inner_labels import LabelError
from test_cmfb import stand_in_top


def test_benches_reach_cmc_and_vrep():
    print("the bench templates reach cmc and vrep inside the block, and nothing deeper")
    assert sorted(inner_labels.reached_nets()) == ["cmc", "vrep"]


def test_top_cell_labels_every_reached_net(tmp_path):
    print("the top cell labels every inner net the benches reach")
    path, _, _ = stand_in_top(tmp_path)
    assert inner_labels.missing(path, "fc_ota") == {}
    assert inner_labels.main(path, "fc_ota") == 0


@pytest.mark.parametrize("net", ["cmc", "vrep"])
def test_top_cell_without_one_label_fails(tmp_path, net):
    print(f"a top cell with its {net} label removed fails and names the benches that reach it")
    path, _, _ = stand_in_top(tmp_path, drop=net)
    absent = inner_labels.missing(path, "fc_ota")
    assert list(absent) == [net]
    assert "startup.sp.j2" in absent[net] or "slew.sp.j2" in absent[net]
    assert inner_labels.main(path, "fc_ota") == 1


def test_label_off_its_metal_fails(tmp_path):
    print("a cmc label moved off every Metal2 shape counts as missing")
    path, _, _ = stand_in_top(tmp_path)
    library = gdstk.read_gds(str(path))
    top = [found for found in library.cells if found.name == "fc_ota"][0]
    for label in top.labels:
        if label.text == "cmc":
            label.origin = (-500.0, -500.0)
    library.write_gds(str(path))
    assert list(inner_labels.missing(path, "fc_ota")) == ["cmc"]


def test_deeper_net_is_never_labelled(tmp_path):
    print("a bench that reaches xdut.xcore.vbnc fails, since only top-cell labels reach inside the block")
    templates = tmp_path / "benches"
    templates.mkdir()
    (templates / "probe.sp.j2").write_text("print v(xdut.cmc) v(xdut.xcore.vbnc)\n")
    path, _, _ = stand_in_top(tmp_path)
    assert inner_labels.missing(path, "fc_ota", templates) == {"xcore.vbnc": ["probe.sp.j2"]}


def test_missing_inputs_fail(tmp_path):
    print("a missing GDS, a GDS without the cell and a folder without templates all fail")
    with pytest.raises(LabelError, match="no such GDS"):
        inner_labels.missing(tmp_path / "none.gds", "fc_ota")
    path, _, _ = stand_in_top(tmp_path)
    with pytest.raises(LabelError, match="holds no cell"):
        inner_labels.missing(path, "fc_ota_lp")
    with pytest.raises(LabelError, match="no bench templates"):
        inner_labels.reached_nets(tmp_path / "empty")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a GDS")
    with pytest.raises(LabelError, match="not a readable GDS"):
        inner_labels.missing(garbled, "fc_ota")
    assert inner_labels.main(tmp_path / "none.gds", "fc_ota") == 1
