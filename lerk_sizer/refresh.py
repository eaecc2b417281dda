# Switched load of the refresh capacitors

import concurrent.futures
import pathlib
import re

from . import netlist, spice

# Voltage at which the characterisation holds cmc and vrep, near the sinks' gate voltage, since the replica is
# not sized yet when the sizing stage asks for the load
CONTROL_ESTIMATE_V = 0.85

# Output difference from vcm on each side, and how many clock periods run before the last two are averaged
DRIVE_V = 0.1
PERIODS = 10
AVERAGED_PERIODS = 2

# Least switched capacitance that reads as a load, far below any refresh path and far above the leakage an
# empty path shows
LEAST_F = 1e-18


class RefreshError(RuntimeError):
    pass


def deck(conditions, corner, cell_path, cell):
    # Outputs held apart by twice the drive, cmc and vrep held together, clocks running
    vcm = conditions["output_common_mode_v"]
    period = 1 / conditions["clock_hz"]
    stop = PERIODS * period
    clocks = netlist.environment().get_template("benches/clocks.sp.j2").render(
        **netlist.clock_values(conditions["clock_hz"]))
    lines = [f"* {cell} switched load of the refresh capacitors at {corner['name']}"]
    lines += spice.corner_header(corner, [cell_path])
    lines += [
        "vsupply vdd 0 {vdd}",
        f"vreference vcm 0 {vcm:g}",
        f"vreplica vrep 0 {CONTROL_ESTIMATE_V:g}",
        f"vcontrol cmc 0 {CONTROL_ESTIMATE_V:g}",
        f"voutput_p outp 0 {vcm + DRIVE_V:g}",
        f"voutput_n outn 0 {vcm - DRIVE_V:g}",
        f"xcmfb vdd 0 outp outn vcm vrep cmc phi1 phi1b phi2 phi2b {cell}",
        clocks,
        ".control",
        "set numdgt=8",
        "option reltol=1e-5 vntol=1e-9 abstol=1e-14",
        f"tran {period / 500:.6g} {stop:.6g}",

        # Take the charge each output gives per period, without the part common to both
        f"meas tran current_p avg i(voutput_p) from={stop - AVERAGED_PERIODS * period:.6g} to={stop:.6g}",
        f"meas tran current_n avg i(voutput_n) from={stop - AVERAGED_PERIODS * period:.6g} to={stop:.6g}",
        f"let switched_f = (current_n - current_p) / 2 / {DRIVE_V:g} / {conditions['clock_hz']:g}",
        "print switched_f",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def measure(conditions, corner, cell_path, cell, folder):
    # Capacitance that one output charges and discharges once a period
    output = spice.run(deck(conditions, corner, cell_path, cell), folder, name=f"refresh_{corner['name']}")
    return judged(spice.values(output, ["switched_f"])["switched_f"], corner["name"])


def judged(value, corner_name):
    # Refuse a reading that no refresh path could give
    if not value >= LEAST_F:
        raise RefreshError(f"{corner_name}: the refresh path switches {value:g} F, less than {LEAST_F:g} F")
    return value


def write_cell(sizes, units, folder, cell="sc_cmfb_refresh"):
    # Render the CMFB cell from its own template at the sizes and capacitor units given
    path = netlist.render("sc_cmfb.spice.j2", folder, cell, size=sizes, units=units)
    if not re.search(rf"^\.subckt {cell} ", path.read_text(), re.MULTILINE):
        raise RefreshError(f"{path}: the CMFB template wrote no subcircuit {cell}")
    return path


def switch_share(conditions, corners, sizes, units, refresh_f, folder, measure=measure):
    # Largest capacitance the switches add to the refresh capacitor over the corners, and where
    folder = pathlib.Path(folder)
    cell_path = write_cell(sizes, units, folder)
    return added_load(conditions, corners, cell_path, "sc_cmfb_refresh", refresh_f, folder, measure)


def added_load(conditions, corners, cell_path, cell, refresh_f, folder, measure=measure):
    # Largest capacitance that a CMFB cell switches beyond its refresh capacitor over the corners, and where
    folder = pathlib.Path(folder)

    # Run the corners side by side, one ngspice each
    def share(corner):
        return measure(conditions, corner, cell_path, cell, folder / corner["name"]) - refresh_f

    workers = max(1, min(len(corners), spice.workers_available()))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        shares = dict(zip((corner["name"] for corner in corners), pool.map(share, corners)))
    worst = max(shares, key=shares.get)
    return shares[worst], worst, shares
