# Dropped strap against the reduction's rows

import collections
import pathlib

import pytest

from lerk_sizer import reduce, reduction_check, spice
from test_reduce import reachable, resistances

CASE = pathlib.Path(__file__).resolve().parent / "cases" / "reduce" / "cs_stage.spice"

# Input NMOS, PMOS diode and two PMOS loads, each three fingers of 5 um at 1 um
UNIT = (1e-6, 5e-6, 3)
DRAWN = collections.Counter([reduce.signature("sg13_hv_nmos", *UNIT)] + [reduce.signature("sg13_hv_pmos", *UNIT)] * 3)

# Merged devices of the two loads, named after their first fingers in Magic's netlist
LOAD_A = "X6"
LOAD_B = "X9"

CORNER = {"name": "tt", "process": "tt", "cap": None, "temp": 27, "vdd": 3.3, "params": {"cload": 2e-12}}

FIGURE = {figure.key: figure for figure in reduction_check.FIGURES}
SUPPLY = FIGURE["supply.idd_ma"]
GAIN = FIGURE["loop.dc_gain_db"]

# The inductor closes the loop at DC only, so the input settles where the mirror's current flows, and the 1 F
# capacitor drives the gate at the 1 Hz point, far below the output pole.
BENCH = """\
vsupply vdd 0 {vdd}
ireference ibias 0 50u
vdrive drive 0 0 ac 1
cdrive drive in 1
lfeedback out in 1T
cload out 0 {cload}
xdut vdd 0 in out ibias cs_stage

.control
set numdgt=8
option reltol=1e-6 vntol=1e-10 abstol=1e-15
op
let idd_ma = -i(vsupply) * 1000
print idd_ma
ac lin 3 0.5 1.5
meas ac dc_gain_db find vdb(out) at=1
.endc
.end
"""


def elements(text):
    # Devices by name with their four nodes, and resistors as name, ends and ohms
    devices, resistors = {}, []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0][0] in "Xx":
            devices[words[0]] = words[1:5]
        elif words[0][0] in "Rr":
            resistors.append((words[0], words[1], words[2], float(words[3])))
    return devices, resistors


def without(text, name):
    lines = [line for line in text.splitlines(keepends=True) if line.split()[:1] != [name]]
    assert len(lines) == len(text.splitlines()) - 1, f"{name} is not one line of the netlist"
    return "".join(lines)


def run_bench(netlist, folder):
    # Supply current and gain of one netlist of the stage
    folder.mkdir(parents=True)
    path = folder / "cs_stage.spice"
    path.write_text(netlist)
    deck = "\n".join(["* cs_stage supply current and gain"] + spice.corner_header(CORNER, [path]) + [BENCH])
    return spice.values(spice.run(deck, folder, name="stage"), ("idd_ma", "dc_gain_db"))


def judge(unreduced, other, figure):
    # One row in the form the reduction check prints
    difference, holds = reduction_check.judge_difference(unreduced, other, figure)
    if figure.relative:
        spread = f"difference {difference * 100:+.3f} %  tolerance {figure.tolerance * 100:g} %"
    else:
        spread = f"difference {difference:+.4f} {figure.unit}  tolerance {figure.tolerance:g} {figure.unit}"
    return holds, f"{unreduced:.6g} {figure.unit} against {other:.6g} {figure.unit}  {spread}"


def test_reduced_stage_holds_and_a_cut_strap_fails_the_rows(tmp_path):
    text, counts = reduce.reduce(CASE.read_text(), DRAWN)
    print(f"cs_stage: {counts['fingers']} fingers into {counts['units']} units, {counts['resistors']} resistors "
          f"into {counts['kept_resistors']}")
    devices, resistors = elements(text)

    # Find the lone strap from load B's merged source to the vdd rail
    source = devices[LOAD_B][2]
    straps = [resistor for resistor in resistors if source in resistor[1:3]]
    assert len(straps) == 1, f"load B's source {source} has {len(straps)} straps, not one"
    [strap] = straps
    print(f"cs_stage: dropping {strap[0]} of {strap[3]:g} ohm from {strap[1]} to {strap[2]}, load B's only strap")

    # Check that the strap is a bridge that cuts load B's source off vdd
    rest = [resistor for resistor in resistors if resistor != strap]
    assert source in reachable(resistors, "vdd")
    assert source not in reachable(rest, "vdd")

    # Run the bench on each netlist
    netlists = {"unreduced": CASE.read_text(), "reduced": text, "strap dropped": without(text, strap[0])}
    figures = {}
    for kind, netlist in netlists.items():
        figures[kind] = run_bench(netlist, tmp_path / kind.replace(" ", "_"))
        print(f"cs_stage {kind}: idd_ma {figures[kind]['idd_ma']:.6g}  dc_gain_db {figures[kind]['dc_gain_db']:.6g}")

    # Judge each against the unreduced netlist
    verdicts = {}
    for kind in ("reduced", "strap dropped"):
        for figure, name in ((SUPPLY, "idd_ma"), (GAIN, "dc_gain_db")):
            holds, row = judge(figures["unreduced"][name], figures[kind][name], figure)
            verdicts[(kind, figure.key)] = holds
            print(f"cs_stage {kind} {figure.key}: {row}  {'PASS' if holds else 'FAIL'}")
    assert verdicts[("reduced", SUPPLY.key)]
    assert verdicts[("reduced", GAIN.key)]
    assert not verdicts[("strap dropped", SUPPLY.key)]
    assert not verdicts[("strap dropped", GAIN.key)]


# On the bench above this drop moved the supply current by -0.15 percent and the gain by +0.004 dB, both inside
# their rows, so the reduction check lets a lost parallel strap through and this case checks the resistance alone.
def test_dropping_one_of_two_parallel_straps_moves_the_lumped_resistance():
    text, _ = reduce.reduce(CASE.read_text(), DRAWN)
    devices, resistors = elements(text)

    # Find load A's two straps, one to each of two rail nodes
    source = devices[LOAD_A][2]
    straps = {}
    for resistor in resistors:
        _, first, second, _ = resistor
        if source in (first, second):
            straps[second if first == source else first] = resistor
    assert sorted(straps) == ["vdd_r2", "vdd_r3"]
    dropped = straps["vdd_r3"]
    rest = [resistor for resistor in resistors if resistor != dropped]
    assert source in reachable(rest, "vdd")

    # Take the vdd to source resistance in closed form, 3 ohm between rail nodes and 40 ohm a strap
    hand_before = 3 + 3 + 40 * (3 + 40) / (40 + 3 + 40)
    hand_after = 3 + 3 + 40
    before = resistances(resistors, "vdd", [source])[source]
    after = resistances(rest, "vdd", [source])[source]
    print(f"cs_stage: dropping {dropped[0]} from {dropped[1]} to {dropped[2]} takes vdd to load A's source from "
          f"{before:.4f} ohm to {after:.4f} ohm, {after - before:+.4f} ohm")
    assert before == pytest.approx(hand_before, rel=1e-5)
    assert after == pytest.approx(hand_after, rel=1e-5)


def test_unit_with_one_finger_cut_off_its_rail_is_refused():
    print("cs_stage: Magic's netlist without Rw7 cuts finger X9's source off vdd while X10 and X11 keep theirs")
    with pytest.raises(reduce.ReductionError):
        reduce.reduce(without(CASE.read_text(), "Rw7"), DRAWN)
