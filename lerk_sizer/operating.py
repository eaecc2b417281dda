# Operating points of single devices

import time

import numpy as np

from . import spice, tables

POINT_NAMES = ("length_um", "finger_width_um", "vgs", "vds", "vsb")


def deck(device, corner, temperature, points, start, stop, quantities):
    # Give every instance its own sources, so that one op solves the whole deck
    sign = -1.0 if device == "sg13_hv_pmos" else 1.0
    lines = [f"* {device} mos_{corner} {temperature:g} C, points {start} to {stop - 1}",
             f".lib cornerMOShv.lib mos_{corner}",
             f".temp {temperature:g}"]
    for index in range(start, stop):
        fingers = int(points["fingers"][index]) if "fingers" in points else 1
        width = points["finger_width_um"][index] * fingers
        lines += [f"vgate{index} gate{index} 0 {sign * points['vgs'][index]:.9g}",
                  f"vdrain{index} drain{index} 0 {sign * points['vds'][index]:.9g}",
                  f"vbulk{index} bulk{index} 0 {-sign * points['vsb'][index]:g}",
                  f"{tables.instance(index)} drain{index} gate{index} 0 bulk{index} {device} "
                  f"w={width:g}u l={points['length_um'][index]:g}u ng={fingers}"]

    lines += [".control", "set numdgt=12", "op"]
    for index in range(start, stop):
        for quantity in quantities:
            lines.append(f"let {quantity}{index} = {tables.vector(index, device, quantity)}")
        lines.append("print " + " ".join(f"{quantity}{index}" for quantity in quantities))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(device, corner, temperature, points, folder, label, quantities=("ids", "gm", "gds"), deck_size=50,
             report=None):
    # Solve the points in decks of deck_size, one ngspice run each, with PMOS biases given as magnitudes
    tables.check_choice("device", device, tables.DEVICES)
    tables.check_choice("corner", corner, tables.CORNERS)
    count = len(points["vgs"])
    for name in POINT_NAMES:
        if name not in points or len(points[name]) != count:
            raise spice.SpiceError(f"{label}: the points need {count} values of {name}")
    found = {quantity: np.full(count, np.nan) for quantity in quantities}
    decks = (count + deck_size - 1) // deck_size
    for deck_index, start in enumerate(range(0, count, deck_size), start=1):
        stop = min(start + deck_size, count)
        begun = time.monotonic()
        output = spice.run(deck(device, corner, temperature, points, start, stop, quantities), folder,
                           name=f"{device}_{label.replace(' ', '_')}_{deck_index}")
        printed = spice.values(output, [f"{quantity}{index}" for quantity in quantities
                                        for index in range(start, stop)])
        for quantity in quantities:
            found[quantity][start:stop] = [printed[f"{quantity}{index}"] for index in range(start, stop)]
        if report:
            report(f"{device} {label} deck {deck_index} of {decks}, {stop - start} points, "
                   f"{time.monotonic() - begun:.1f} s")
    return found
