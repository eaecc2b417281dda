# Device table accuracy

import argparse
import os

# Hold numpy and scipy to one thread each, since the run shares the machine and ngspice takes a core of its own
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[variable] = "1"

import pathlib
import shutil
import sys
import tempfile
import time

import numpy as np

from lerk_sizer import kit, lookup, operating, spice, tables

CORNER = "tt"
TEMPERATURE_C = 27
SEED = 7
COMPARED = ("ids", "gm", "gds")
DECK_SIZE = 50

LENGTH_SPAN_UM = (0.45, 10.0)
VSB_SPAN = (0.0, 1.5)

# Saturation points
SATURATION_COUNT = 200
THRESHOLD_VGS = 1.0
THRESHOLD_VDS = 1.0
OVERDRIVE_SPAN = (0.05, 0.6)
SATURATION_MARGIN = 0.2
SATURATION_VDS_TOP = 3.2

# Whole-grid points
WIDE_COUNT = 100
WIDE_VGS_SPAN = (0.3, 3.3)
WIDE_VDS_SPAN = (0.1, 3.3)

SHORT_NAMES = {"sg13_hv_nmos": "NMOS", "sg13_hv_pmos": "PMOS"}


class AccuracyError(RuntimeError):
    pass


def report(text):
    print(f"table_accuracy: {text}", flush=True)


def load_table(device):
    try:
        return lookup.load(device, CORNER, TEMPERATURE_C)
    except tables.TableError as error:
        report(f"rebuilding {CORNER} at {TEMPERATURE_C} C, since {error}")

    # Rebuild only the corner and temperature compared here
    tables.build(devices=tables.DEVICES, corners=(CORNER,), temperatures=(TEMPERATURE_C,), grid=tables.GRID,
                 workers=2, report=report)
    return lookup.load(device, CORNER, TEMPERATURE_C)


# Points

def draw_geometry(rng, count=None):
    length = np.exp(rng.uniform(np.log(LENGTH_SPAN_UM[0]), np.log(LENGTH_SPAN_UM[1]), count))
    width = rng.choice(np.array(tables.GRID["finger_widths_um"], dtype=float), count)
    vsb = rng.uniform(*VSB_SPAN, count)
    return np.round(length, 3), width, np.round(vsb, 3)


def saturation_points(rng, table):
    # Draw one point at a time and redraw where no VDS keeps the device in saturation
    top = tables.GRID["vgs_stop"]
    rows = []
    draws = 0
    while len(rows) < SATURATION_COUNT:
        draws += 1
        length, width, vsb = draw_geometry(rng)
        vth = table.at("vth", length, THRESHOLD_VGS, THRESHOLD_VDS, vsb, width)
        vgs = round(rng.uniform(min(vth + OVERDRIVE_SPAN[0], top), min(vth + OVERDRIVE_SPAN[1], top)), 3)
        vds_bottom = vgs - vth + SATURATION_MARGIN
        if vds_bottom >= SATURATION_VDS_TOP:
            continue
        vds = round(rng.uniform(vds_bottom, SATURATION_VDS_TOP), 3)
        rows.append((length, width, vgs, vds, vsb))
    return as_points(np.array(rows)), draws


def wide_points(rng):
    length, width, vsb = draw_geometry(rng, WIDE_COUNT)
    vgs = np.round(rng.uniform(*WIDE_VGS_SPAN, WIDE_COUNT), 3)
    vds = np.round(rng.uniform(*WIDE_VDS_SPAN, WIDE_COUNT), 3)
    return as_points(np.stack([length, width, vgs, vds, vsb], axis=1))


def as_points(rows):
    return {name: rows[:, index] for index, name in enumerate(("length_um", "finger_width_um", "vgs", "vds", "vsb"))}


def describe(points, index):
    return (f"L {points['length_um'][index]:g} um, W {points['finger_width_um'][index]:g} um, "
            f"VGS {points['vgs'][index]:.3f} V, VDS {points['vds'][index]:.3f} V, VSB {points['vsb'][index]:.3f} V")


# Lookup

def table_values(table, points):
    # Ask once per finger width, since a lookup takes one width at a time
    found = {}
    for quantity in COMPARED:
        values = np.full(len(points["vgs"]), np.nan)
        for width in np.unique(points["finger_width_um"]):
            chosen = points["finger_width_um"] == width
            values[chosen] = table.at(quantity, points["length_um"][chosen], points["vgs"][chosen],
                                      points["vds"][chosen], points["vsb"][chosen], width)
        found[quantity] = values
    return found


# Comparison

def compare(device, block, points, expected, table, folder):
    count = len(points["vgs"])
    if count != expected:
        raise AccuracyError(f"{device} {block}: {count} points drawn, not {expected}")

    # Ask both sides at the same points
    begun = time.monotonic()
    looked_up = table_values(table, points)
    report(f"{device} {block} lookup of {count} points, {time.monotonic() - begun:.1f} s")
    simulated = operating.simulate(device, CORNER, TEMPERATURE_C, points, folder, block, COMPARED,
                                   DECK_SIZE, report)

    rows = []
    for quantity in COMPARED:
        table_side, spice_side = looked_up[quantity], simulated[quantity]

        # Refuse a short or non-finite result
        for side, values in (("lookup", table_side), ("ngspice", spice_side)):
            if values.shape != (expected,):
                raise AccuracyError(f"{device} {block}: {values.size} {side} values of {quantity}, not {expected}")
            bad = np.flatnonzero(~np.isfinite(values))
            if bad.size:
                raise AccuracyError(f"{device} {block}: {side} {quantity} is not finite at {describe(points, bad[0])}")
        if np.any(spice_side == 0):
            zero = np.flatnonzero(spice_side == 0)[0]
            raise AccuracyError(f"{device} {block}: ngspice {quantity} is zero at {describe(points, zero)}")


        # Summarise the relative error in percent
        error = 100 * np.abs(table_side - spice_side) / np.abs(spice_side)
        worst = int(np.argmax(error))
        rows.append((SHORT_NAMES[device], block, count, quantity, error[worst], np.percentile(error, 90),
                     np.median(error), describe(points, worst)))
    return rows


# Report

def percent(value):
    return f"{value:.3f}" if value < 10 else f"{value:.1f}"


def print_results(rows, draws, version):
    lowest, highest = OVERDRIVE_SPAN
    widths = " or ".join(f"{width:g}" for width in tables.GRID["finger_widths_um"])
    print()
    print(f"Device tables against ngspice operating points, kit {kit.KIT}, corner {CORNER}, {TEMPERATURE_C} C, "
          f"ngspice {version}.")
    print()
    print(f"Seed {SEED}, one numpy default_rng per device, which draws the saturation points first and the "
          f"whole-grid points after them. Lengths are log-uniform from {LENGTH_SPAN_UM[0]:g} to "
          f"{LENGTH_SPAN_UM[1]:g} um, finger widths {widths} um with equal odds and VSB uniform from "
          f"{VSB_SPAN[0]:g} to {VSB_SPAN[1]:g} V. Bias points are rounded to 1 mV and 1 nm, and PMOS biases "
          f"are magnitudes.")
    print()
    print(f"Saturation takes {SATURATION_COUNT} points per device with VGS uniform from vth + {lowest:g} V to "
          f"vth + {highest:g} V and VDS uniform from VGS - vth + {SATURATION_MARGIN:g} V to "
          f"{SATURATION_VDS_TOP:g} V. Here vth is the table's own at that L and VSB, at VGS {THRESHOLD_VGS:g} V "
          f"and VDS {THRESHOLD_VDS:g} V. Draws with no such VDS are redrawn, and the {SATURATION_COUNT} points "
          f"took {draws['sg13_hv_nmos']} draws for the NMOS and {draws['sg13_hv_pmos']} for the PMOS.")
    print()
    print(f"Whole grid takes {WIDE_COUNT} points per device with VGS uniform from {WIDE_VGS_SPAN[0]:g} to "
          f"{WIDE_VGS_SPAN[1]:g} V and VDS uniform from {WIDE_VDS_SPAN[0]:g} to {WIDE_VDS_SPAN[1]:g} V, "
          f"subthreshold and triode included.")
    print()
    print("The error is |lookup - ngspice| / |ngspice| in percent.")
    print()
    print("| Device | Region | Points | Quantity | Largest (%) | 90th percentile (%) | Median (%) | Bias of the largest |")
    print("|---|---|---|---|---|---|---|---|")
    for device, block, count, quantity, largest, ninetieth, median, bias in rows:
        print(f"| {device} | {block} | {count} | {quantity} | {percent(largest)} | {percent(ninetieth)} | "
              f"{percent(median)} | {bias} |")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m scripts.table_accuracy",
                                     description="Compare the tt, 27 C device tables with ngspice operating points "
                                                 "at random off-grid points")
    parser.parse_args(argv)

    scratch = pathlib.Path(tempfile.mkdtemp(prefix="lerk-table-accuracy-"))
    rows = []
    draws = {}
    try:
        version = tables.ngspice_version()
        report(f"seed {SEED}, {SATURATION_COUNT} saturation and {WIDE_COUNT} whole-grid points per device, "
               f"{CORNER} at {TEMPERATURE_C} C, decks of {DECK_SIZE} points")
        for device in tables.DEVICES:
            table = load_table(device)
            rng = np.random.default_rng(SEED)

            # Draw both blocks before any simulation
            begun = time.monotonic()
            saturation, draws[device] = saturation_points(rng, table)
            wide = wide_points(rng)
            report(f"{device}: {SATURATION_COUNT} saturation points from {draws[device]} draws, "
                   f"{WIDE_COUNT} whole-grid points, {time.monotonic() - begun:.1f} s")

            # Compare both blocks
            rows += compare(device, "saturation", saturation, SATURATION_COUNT, table, scratch)
            rows += compare(device, "whole grid", wide, WIDE_COUNT, table, scratch)
    except (AccuracyError, tables.TableError, spice.SpiceError, kit.KitError) as error:
        print(f"table_accuracy: error: {error}", file=sys.stderr)
        print(f"table_accuracy: the decks are kept in {scratch}", file=sys.stderr)
        return 1
    shutil.rmtree(scratch)

    # List saturation before the whole grid
    order = {"saturation": 0, "whole grid": 1}
    rows.sort(key=lambda row: (order[row[1]], row[0]))
    print_results(rows, draws, version)
    return 0


if __name__ == "__main__":
    sys.exit(main())
