# First-cut sweep of the input pair

import argparse
import math
import pathlib
import re
import sys

from . import prediction, sizing, specification, spice

# Source-to-drain voltage of a pair device, with the tail near 2.35 V and the folding node near 0.85 V
SOURCE_DRAIN_V = 1.5

EXPLORE_LENGTHS_UM = (0.45, 0.6, 1.0, 2.0)
EXPLORE_FINGERS = (8, 16, 32, 48)

DECK = """\
* pair device at its drain current
.lib cornerMOShv.lib mos_tt
.temp 27
vsource source 0 0
vgate gate 0 -0.7
vdrain drain 0 {drain_v}
xm drain gate source source sg13_hv_pmos w={width}u l={length}u ng={fingers}
.control
dc vgate -0.2 -1.6 -1m
let current = i(vdrain)
let transconductance = -deriv(current)
meas dc gate_v when current={current}
meas dc sweep_gm find transconductance when current={current}
alter vgate dc = $&gate_v
op
echo "op_current = $&@n.xm.nsg13_hv_pmos[ids]"
echo "op_gm = $&@n.xm.nsg13_hv_pmos[gm]"
.endc
.end
"""


def mismatch_coefficients():
    # The kit's PMOS threshold and current-factor coefficients, in V um and um
    coefficients = prediction.kit_mismatch()[prediction.PMOS]
    return coefficients["threshold"], coefficients["factor"]


def offset_sigma_mv(width_um, length_um, gm_over_id, threshold_um, factor_um):
    # Differential pair offset from both devices' threshold and current-factor mismatch
    area = width_um * length_um
    one_device = math.hypot(threshold_um, factor_um / gm_over_id) / math.sqrt(area)
    return 1e3 * math.sqrt(2) * one_device


def device_point(width, length, fingers, current, folder):
    # Gate voltage and gm of one device at its drain current, by sweep and by operating point
    deck = DECK.format(drain_v=-SOURCE_DRAIN_V, width=f"{width:g}", length=f"{length:g}",
                       fingers=fingers, current=f"{current:g}")
    output = spice.run(deck, folder, name="pair_sweep")
    return spice.values(output, ["gate_v", "sweep_gm", "op_current", "op_gm"])


def measure(name, folder):
    return measure_pair(name, sizing.load(name, pathlib.Path("build"))["pair"], folder)


def measure_pair(name, pair, folder):
    # Simulate one device of the pair at its size and drain current
    fingers = pair["fingers_per_unit"] * pair["units"]
    width = pair["finger_width_um"] * fingers
    current = pair["drain_current_ua"] * 1e-6
    found = device_point(width, pair["length_um"], fingers, current, pathlib.Path(folder) / name)

    threshold_um, factor_um = mismatch_coefficients()
    gm = found["sweep_gm"]
    return {
        "design": name,
        "width_um": width,
        "length_um": pair["length_um"],
        "current_ua": pair["drain_current_ua"],
        "vsg_v": -found["gate_v"],
        "sweep_gm_ms": gm * 1e3,
        "op_gm_ms": found["op_gm"] * 1e3,
        "op_current_ua": abs(found["op_current"]) * 1e6,
        "gm_over_id": gm / current,
        "sigma_mv": offset_sigma_mv(width, pair["length_um"], gm / current, threshold_um, factor_um),
    }


def explore(folder, current_ua=100, finger_width=5.0):
    # Transconductance and pair offset over length and width, for the first choice of size
    threshold_um, factor_um = mismatch_coefficients()
    current = current_ua * 1e-6
    print(f"\nexploration at {current_ua:g} uA per side, {finger_width:g} um fingers")
    print("| L (um) | W (um) | gm (mS) | gm/ID (1/V) | offset sigma (mV) |")
    print("|---|---|---|---|---|")
    for length in EXPLORE_LENGTHS_UM:
        for fingers in EXPLORE_FINGERS:
            width = finger_width * fingers
            found = device_point(width, length, fingers, current, pathlib.Path(folder) / "explore")
            gm_over_id = found["sweep_gm"] / current
            sigma = offset_sigma_mv(width, length, gm_over_id, threshold_um, factor_um)
            print(f"| {length:g} | {width:g} | {found['sweep_gm'] * 1e3:.3f} | {gm_over_id:.2f} | {sigma:.2f} |")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lerk_sizer.pair_sweep",
                                     description="Simulate one pair device of each design at its sizing, and sweep "
                                                 "the first choice of pair size")
    parser.parse_args(argv)

    print(f"pair sweep at tt, 27 C, VSD = {SOURCE_DRAIN_V} V, VSB = 0")
    print("| design | W/L (um) | ID (uA) | VSG (V) | gm (mS) | gm/ID (1/V) | offset sigma (mV) |")
    print("|---|---|---|---|---|---|---|")
    for name in specification.designs():
        row = measure(name, pathlib.Path("build") / "pair_sweep")
        print(f"| {name} | {row['width_um']:g}/{row['length_um']:g} | {row['current_ua']:g} | "
              f"{row['vsg_v']:.3f} | {row['sweep_gm_ms']:.3f} | {row['gm_over_id']:.2f} | {row['sigma_mv']:.2f} |")
    explore(pathlib.Path("build") / "pair_sweep")
    return 0


if __name__ == "__main__":
    sys.exit(main())
