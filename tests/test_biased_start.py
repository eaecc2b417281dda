# Biased start of the benches

import json
import pathlib
import re
import tomllib

import pytest

from lerk_sizer import bench_check, netlist, prediction, specification

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "tests" / "fixtures"
DESIGNS = ("fc_ota", "fc_ota_lp")

# Corners where the slew bench of earlier sizings, started without its nodeset, settled with the bias off
DEAD_CORNERS = ("ss_2v97_m40c", "fs_3v63_m40c")

# The present sizing's slew bench starts biased there without its nodeset too, so neither case sees the row fail
DEAD_START_MISS = pytest.mark.xfail(
    strict=True, reason="listed miss lerk:check:dead_start_corner: the present sizing starts biased without a nodeset")

# Benches that the sign-off configurations run on the mismatch samples only
SAMPLED = {"psrr"}


def configuration(name):
    return tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())


def corner(name, corner_name):
    return next(entry for entry in specification.read(name).corners if entry["name"] == corner_name)


def biased_rows(name):
    return {row["name"]: row for row in configuration(name)["spec"] if row["figure"].endswith(".idd_pct")}


def design_files(name, folder):
    # Write the design's cells and benches from its committed sizing
    sizing = json.loads((FIXTURES / f"{name}_sizing.json").read_text())
    cells = netlist.write_all(sizing, folder / "netlist")
    benches = {path.stem: path for path in netlist.write_benches(sizing, folder / "benches")}
    return sizing, cells, benches


def printed_percent(output):
    return bench_check.printed(output, "idd_pct", 1)[0]


def holds(value, row):
    return value >= row["min"]


@pytest.mark.parametrize("name", DESIGNS)
def test_every_bench_starts_biased_and_prints_its_current(name, tmp_path):
    print(f"{name}: every bench has the biased nodeset and prints its vdd current against the prediction")
    sizing, _, benches = design_files(name, tmp_path)
    supply_ma = f"{prediction.supply_current(sizing) * 1e3:.6g}"
    assert set(benches) == set(netlist.BENCHES)
    for bench, path in benches.items():
        text = path.read_text()
        nodesets = [line for line in text.splitlines() if line.startswith(".nodeset")]
        assert len(nodesets) == 1, bench
        assert "vrep)=" in nodesets[0], bench
        assert "cmc)=" in nodesets[0] or "cmc_core)=" in nodesets[0] or ".ic v(xdut.cmc)=0" in text, bench
        assert re.search(rf"^\s*let idd_pct = 100 \* idd_ma / {re.escape(supply_ma)}$", text, re.MULTILINE), bench
        assert re.search(r"^\s*print idd_ma idd_pct$", text, re.MULTILINE), bench


def test_rows_guard_every_bench_alike():
    print("both configurations hold every bench's vdd current to one limit, on the samples where a bench has them")
    limits = set()
    for name in DESIGNS:
        rows = biased_rows(name)
        benches = {bench["name"] for bench in configuration(name)["bench"] if bench["name"] != "predict"}
        covered = {row["figure"].split(".")[0] for row in rows.values()}
        assert covered == benches, name
        for row in rows.values():
            assert not row.get("stretch", False), row["name"]
            limits.add((row["min"], row["unit"]))
        sampled = {row["figure"].split(".")[0] for row in rows.values() if row.get("samples")}
        assert sampled == SAMPLED | {"offset"}, name
    assert limits == {(50, "%")}


@pytest.mark.parametrize("dead_corner", [pytest.param(name, marks=DEAD_START_MISS) for name in DEAD_CORNERS])
def test_dead_start_fails_the_row(tmp_path, kit_available, dead_corner):
    print(f"fc_ota slew bench at {dead_corner}, without its nodeset and then with it")
    _, cells, benches = design_files("fc_ota", tmp_path)
    row = biased_rows("fc_ota")["biased_slew"]
    conditions = corner("fc_ota", dead_corner)

    # Drop the nodeset, so that the operating point settles with the bias off
    text = benches["slew"].read_text()
    dead = tmp_path / "slew_dead.sp"
    dead.write_text("\n".join(line for line in text.splitlines() if not line.startswith(".nodeset")) + "\n")
    dead_percent = printed_percent(bench_check.run_bench(dead, conditions, cells, tmp_path / "dead"))
    print(f"without the nodeset {dead_percent:.2f} % of the predicted current")
    assert dead_percent < 10
    assert not holds(dead_percent, row)

    # Keep the nodeset, which starts the same bench biased
    live_percent = printed_percent(bench_check.run_bench(benches["slew"], conditions, cells, tmp_path / "live"))
    print(f"with the nodeset {live_percent:.2f} %")
    assert holds(live_percent, row)


def test_percent_against_hand_and_both_edges_of_the_limit(tmp_path, kit_available):
    print("fc_ota supply bench at tt: the printed percent against the current it prints, then just inside and "
          "just past the limit")
    sizing, cells, benches = design_files("fc_ota", tmp_path)
    row = biased_rows("fc_ota")["biased_supply"]
    typical = corner("fc_ota", "tt")
    predicted = f"{prediction.supply_current(sizing) * 1e3:.6g}"

    # Compare the percent with 100 idd_ma over the prediction
    output = bench_check.run_bench(benches["supply"], typical, cells, tmp_path / "typical")
    current = bench_check.printed(output, "idd_ma", 1)[0]
    assert printed_percent(output) == pytest.approx(100 * current / float(predicted), rel=1e-6)

    # Put the prediction where the same current lands half a percent either side of the limit
    text = benches["supply"].read_text()
    for share, passes in ((row["min"] + 0.5, True), (row["min"] - 0.5, False)):
        edited = text.replace(f"/ {predicted}\n", f"/ {100 * current / share:.9g}\n")
        assert edited != text
        deck = tmp_path / f"supply_{share:g}.sp"
        deck.write_text(edited)
        percent = printed_percent(bench_check.run_bench(deck, typical, cells, tmp_path / f"share_{share:g}"))
        print(f"{percent:.3f} % against the limit of {row['min']} %")
        assert percent == pytest.approx(share, abs=0.01)
        assert holds(percent, row) is passes
