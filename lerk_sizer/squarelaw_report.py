# Square-law report

import argparse
import datetime
import math
import pathlib
import shutil
import sys
import tempfile
import tomllib

import numpy as np

from . import kit, lookup, operating, sizing, specification, spice, squarelaw, tables

REPORT = pathlib.Path("docs") / "square-law.md"
FIXTURES = pathlib.Path("tests") / "fixtures"
THESIS = "Design of a Folded-Cascode Operational Amplifier (thesis)"
SHORT_NAMES = {"sg13_hv_nmos": "NMOS", "sg13_hv_pmos": "PMOS"}

# The thesis's bias points as magnitudes, and its 2 um / 1 um device as one finger
FIT_GATES = {"sg13_hv_nmos": (1.4, 1.6), "sg13_hv_pmos": (1.3, 1.5)}
FIT_DRAINS = (1.0, 1.5)
FIT_WIDTH_UM = 2.0
THESIS_LENGTH_UM = 1.0

CORNERS = tables.CORNERS
TEMPERATURE_C = 27

# Operating range of the OTA's devices, kept to saturation
GM_ID_POINTS = (6.0, 9.0, 12.0, 15.0)
VDS_POINTS = (0.5, 1.0, 1.5)
SATURATION_MARGIN = 0.1

# First cut of the input pair
PAIR_DEVICE = "sg13_hv_pmos"
PAIR_VDS = 1.0
PAIR_FINGER_WIDTH_UM = 5.0
NEWTON_STEPS = 8
NEWTON_TOLERANCE = 1e-4


class ReportError(RuntimeError):
    pass


def report(text):
    print(f"squarelaw: {text}", flush=True)


def sized_lengths():
    # Lengths of every transistor the sizing stage chose, by device, for all designs
    found = {device: {THESIS_LENGTH_UM} for device in tables.DEVICES}
    for name in specification.designs():
        for size in sizing.load(name, pathlib.Path("build"))["devices"].values():
            found[size["device"]].add(size["l_um"])
    return {device: tuple(sorted(values)) for device, values in found.items()}


# Errors

def relative_error(estimate, reference, what):
    # Signed error in percent of the reference, refusing a zero or non-finite reference
    estimate = np.asarray(estimate, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if estimate.shape != reference.shape:
        raise ReportError(f"{what}: {estimate.size} estimates against {reference.size} references")
    if not np.all(np.isfinite(estimate)) or not np.all(np.isfinite(reference)):
        raise ReportError(f"{what}: a value is not finite")
    if np.any(reference == 0):
        raise ReportError(f"{what}: a reference value is zero")
    return 100 * (estimate - reference) / np.abs(reference)


def summarise(errors, what):
    # Median and largest magnitude, keeping the sign of the largest
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise ReportError(f"{what}: no points to summarise")
    worst = int(np.argmax(np.abs(errors)))
    return float(np.median(np.abs(errors))), float(errors[worst])


# Fits to ngspice

def fit_points(device, fit_lengths):
    rows = [(length, gate, drain) for length in fit_lengths
            for gate in FIT_GATES[device] for drain in FIT_DRAINS]
    length, vgs, vds = (np.array(column, dtype=float) for column in zip(*rows))
    return {"length_um": length, "finger_width_um": np.full(len(rows), FIT_WIDTH_UM), "vgs": vgs, "vds": vds,
            "vsb": np.zeros(len(rows))}


def fit_ngspice(device, corner, folder, fit_lengths=(THESIS_LENGTH_UM,)):
    points = fit_points(device, fit_lengths)
    simulated = operating.simulate(device, corner, TEMPERATURE_C, points, folder, f"fit {corner}", ("ids",),
                                   report=report)
    fits = {}
    for length in fit_lengths:
        chosen = points["length_um"] == length
        currents = {(gate, drain): abs(current) for gate, drain, current in
                    zip(points["vgs"][chosen], points["vds"][chosen], simulated["ids"][chosen])}
        fits[length] = squarelaw.solve(currents, FIT_WIDTH_UM, length)
    return fits


# Comparison over the operating range

def operating_points(table, length):
    # Bias points at the chosen gm/ID and VDS, kept where VDS clears vdss by the margin
    rows = []
    for vds in VDS_POINTS:
        view = table.gm_id_view(length, vds, 0.0, FIT_WIDTH_UM)
        for gm_id in GM_ID_POINTS:
            vgs = round(view.at("vgs", gm_id), 4)
            if vds >= table.at("vdss", length, vgs, vds, 0.0, FIT_WIDTH_UM) + SATURATION_MARGIN:
                rows.append((vgs, vds))
    if not rows:
        raise ReportError(f"{table}: no point of the operating range is in saturation at L {length:g} um")
    vgs, vds = (np.array(column) for column in zip(*rows))
    count = len(rows)
    return {"length_um": np.full(count, length), "finger_width_um": np.full(count, FIT_WIDTH_UM), "vgs": vgs,
            "vds": vds, "vsb": np.zeros(count)}


def square_law_values(fit, points):
    return {name: np.array([getattr(fit, name)(vgs, vds) for vgs, vds in zip(points["vgs"], points["vds"])])
            for name in ("ids", "gm", "gds")}


def table_values(table, points):
    return {name: table.at(name, points["length_um"], points["vgs"], points["vds"], points["vsb"], FIT_WIDTH_UM)
            for name in ("ids", "gm", "gds")}


def compare(device, corner, fits, folder, table_folder):
    table = lookup.load(device, corner, TEMPERATURE_C, folder=table_folder)
    rows = []
    for length, fit in fits.items():
        points = operating_points(table, length)
        label = f"range {corner} L {length:g}"
        simulated = operating.simulate(device, corner, TEMPERATURE_C, points, folder, label, report=report)
        simulated = {name: np.abs(values) for name, values in simulated.items()}
        estimated = square_law_values(fit, points)
        tabled = table_values(table, points)
        row = {"device": device, "corner": corner, "length": length, "fit": fit, "count": len(points["vgs"])}
        for name in ("ids", "gm", "gds"):
            what = f"{device} {corner} L {length:g} um {name}"
            row[f"{name} ngspice"] = summarise(relative_error(estimated[name], simulated[name], what), what)
            row[f"{name} tables"] = summarise(relative_error(estimated[name], tabled[name], what), what)
            row[f"{name} tables against ngspice"] = summarise(relative_error(tabled[name], simulated[name], what),
                                                              what)
        rows.append(row)
    return rows


# First cut of the input pair

def pair_target(name):
    # Take gm from the unity-gain bandwidth row and the tt load, and the current from the design's sizing
    limits = tomllib.loads(pathlib.Path(f"signoff/{name}.limits.toml").read_text())
    bandwidth = [row for row in limits["spec"] if row["name"] == "unity_gain_bandwidth"]
    typical = [corner for corner in limits["corner"] if corner["name"] == "tt"]
    if len(bandwidth) != 1 or len(typical) != 1:
        raise ReportError(f"signoff/{name}.limits.toml: expected one unity_gain_bandwidth row and one tt corner")
    load = typical[0]["params"]["cload"]
    gm = 2 * math.pi * bandwidth[0]["min"] * 1e6 * load
    pair = sizing.load(name, pathlib.Path("build"))["pair"]
    return {"design": name, "gm": gm, "ids": pair["drain_current_ua"] * 1e-6, "length_um": pair["length_um"],
            "bandwidth_mhz": bandwidth[0]["min"], "load_pf": load * 1e12}


def width_for(total_um):
    fingers = max(1, round(total_um / PAIR_FINGER_WIDTH_UM))
    return fingers, total_um / fingers


def settle_gate(device, corner, sizes, currents, folder, start_vgs):
    # Find each device's VGS at its drain current by Newton steps on ngspice operating points
    vgs = np.array(start_vgs, dtype=float)
    count = len(vgs)
    points = {"length_um": np.array([size["length_um"] for size in sizes]),
              "finger_width_um": np.array([size["finger_width_um"] for size in sizes]),
              "fingers": np.array([size["fingers"] for size in sizes]),
              "vds": np.full(count, PAIR_VDS), "vsb": np.zeros(count)}
    for step in range(1, NEWTON_STEPS + 1):
        points["vgs"] = vgs
        found = operating.simulate(device, corner, TEMPERATURE_C, points, folder, f"first cut step {step}",
                                   report=report)
        ids, gm = np.abs(found["ids"]), np.abs(found["gm"])
        if np.all(np.abs(ids - currents) <= NEWTON_TOLERANCE * currents):
            return vgs, gm
        vgs = vgs + (currents - ids) / gm
    raise ReportError(f"first cut: no VGS gives the drain current within {NEWTON_STEPS} steps")


def fit_ngspice_at(device, length, fits):
    found = fits[(device, "tt")]
    if length not in found:
        raise ReportError(f"no tt fit of {device} at L {length:g} um; the fitted lengths are "
                          f"{', '.join(f'{value:g}' for value in found)}")
    return found[length]


def first_cut(fit, table, target, folder):
    # Size the pair both ways for the same gm at the same current
    gm_id = target["gm"] / target["ids"]
    length = target["length_um"]
    aspect = squarelaw.first_cut_aspect(fit, target["gm"], target["ids"], PAIR_VDS)
    view = table.gm_id_view(length, PAIR_VDS, 0.0, PAIR_FINGER_WIDTH_UM)
    widths = {"square law": aspect * length, "gm/ID": target["ids"] / view.at("current_density", gm_id)}
    sizes = []
    for path, width in widths.items():
        fingers, finger_width = width_for(width)
        sizes.append({"path": path, "width_um": width, "length_um": length, "fingers": fingers,
                      "finger_width_um": finger_width})

    # Simulate both at the target current
    start = fit.vth + 2 * target["ids"] / target["gm"]
    vgs, gm = settle_gate(PAIR_DEVICE, "tt", sizes, np.full(len(sizes), target["ids"]), folder,
                          np.full(len(sizes), start))
    for size, gate, simulated in zip(sizes, vgs, gm):
        size.update(vgs=float(gate), gm=float(simulated),
                    error=float(relative_error(simulated, target["gm"], "first cut")))
    return sizes


# Writing

def number(value, digits=4):
    return f"{value:.{digits}g}"


def signed(pair):
    median, worst = pair
    return f"{median:.1f} / {worst:+.1f}"


def thesis_section(rows):
    lines = ["## The thesis's measurements", "",
             f'The solver is run on the drain currents under "NMOS threshold measurement results" and "PMOS '
             f'threshold measurement results" in "{THESIS}". Both sets are for W/L = 2 um / 1 um. The PMOS '
             f"columns are headed by gate voltages of 2.0 V and 1.8 V, and they are read as source-gate voltages "
             f"of 1.3 V and 1.5 V from the 3.3 V supply, since only then does the fit land near the published "
             f"threshold.", "",
             "| Device | Figure | Fitted | Published | Fitted, to the published digits | Agrees |",
             "|---|---|---|---|---|---|"]
    for device, fit, published in rows:
        fitted = {"vth": fit.vth, "lambda": fit.lam, "k": fit.kn}
        for key, name in (("vth", "Vth (V)"), ("lambda", "lambda (1/V)"), ("k", "K (A/V^2)")):
            shown = published_digits(fitted[key], published[key])
            lines.append(f"| {device.upper()} | {name} | {number(fitted[key], 6)} | {published[key]:g} | "
                         f"{shown:g} | {'yes' if shown == published[key] else 'no'} |")
    return lines


def published_digits(value, published):
    # Round to as many significant digits as the published figure shows
    digits = len(f"{published:e}".split("e")[0].replace(".", "").rstrip("0"))
    return float(f"{value:.{max(digits, 1) - 1}e}")


def fits_section(rows):
    lines = ["## Fits to ngspice", "",
             f"Each fit takes four ngspice operating points of one {FIT_WIDTH_UM:g} um finger at "
             f"{TEMPERATURE_C} C, at gate voltages of 1.4 V and 1.6 V for the NMOS and 1.3 V and 1.5 V for the "
             f"PMOS and drain voltages of {FIT_DRAINS[0]:g} V and {FIT_DRAINS[1]:g} V, all magnitudes. The thesis's "
             f"length of {THESIS_LENGTH_UM:g} um is fitted with every length that the sizing stage chose for the "
             f"OTA's transistors.", "",
             "| Device | L (um) | Corner | Vth (V) | lambda (1/V) | K (A/V^2) |", "|---|---|---|---|---|---|"]
    for row in rows:
        fit = row["fit"]
        lines.append(f"| {SHORT_NAMES[row['device']]} | {row['length']:g} | {row['corner']} | {fit.vth:.3f} | "
                     f"{fit.lam:.4f} | {fit.kn:.3e} |")
    return lines


def distance_section(rows):
    gm_ids = ", ".join(f"{value:g}" for value in GM_ID_POINTS)
    drains = ", ".join(f"{value:g}" for value in VDS_POINTS)
    lines = ["## Distance over the operating range", "",
             f"Each fit is then asked for Id, gm and gds at the bias points where the tables give gm/ID of "
             f"{gm_ids} 1/V at VDS of {drains} V, with VSB at 0 V. Points where VDS is less than "
             f"{SATURATION_MARGIN:g} V above vdss are left out, since the square law holds in saturation only. "
             f"Each cell gives the median magnitude and the signed largest error in percent, as estimate minus "
             f"reference over the reference.", "",
             "### Square law against ngspice", "",
             "| Device | L (um) | Corner | Points | Id (%) | gm (%) | gds (%) |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {SHORT_NAMES[row['device']]} | {row['length']:g} | {row['corner']} | {row['count']} | "
                     f"{signed(row['ids ngspice'])} | {signed(row['gm ngspice'])} | {signed(row['gds ngspice'])} |")
    lines += ["", "### Square law against the device tables", "",
              "| Device | L (um) | Corner | Id (%) | gm (%) | gds (%) |", "|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {SHORT_NAMES[row['device']]} | {row['length']:g} | {row['corner']} | "
                     f"{signed(row['ids tables'])} | {signed(row['gm tables'])} | {signed(row['gds tables'])} |")

    # Contrast with the tables' own distance from ngspice
    worst = {name: max((abs(row[f"{name} tables against ngspice"][1]) for row in rows)) for name in ("ids", "gm", "gds")}
    lines += ["", f"At the same points the device tables land within {worst['ids']:.2f} percent of ngspice in Id, "
                  f"{worst['gm']:.2f} percent in gm and {worst['gds']:.2f} percent in gds."]
    return lines


def first_cut_section(results):
    lines = ["## First cut of the input pair", "",
             f"Both paths size the {PAIR_DEVICE} input pair for the gm that gives the unity-gain bandwidth row's "
             f"limit into the tt load, gm = 2 pi UGB CL, at the pair's drain current from the sizing stage, with "
             f"|VDS| at {PAIR_VDS:g} V and the bulk on the source. The square law uses the fit at the pair's length "
             f"and tt, and the gm/ID path reads the current density of {PAIR_FINGER_WIDTH_UM:g} um fingers from "
             f"the tt table. Each device is then simulated in ngspice at the target current, and its gm is compared "
             f"with the target.", "",
             "| Design | Target gm (uS) | Id (uA) | Path | W (um) | L (um) | Fingers | VSG (V) | Simulated gm (uS) "
             "| gm error (%) |", "|---|---|---|---|---|---|---|---|---|---|"]
    for target, sizes in results:
        for size in sizes:
            lines.append(f"| {target['design']} | {target['gm'] * 1e6:.0f} | {target['ids'] * 1e6:g} | "
                         f"{size['path']} | {size['width_um']:.1f} | {size['length_um']:g} | {size['fingers']} | "
                         f"{size['vgs']:.3f} | {size['gm'] * 1e6:.0f} | {size['error']:+.1f} |")
    return lines


def write(path, version, sections):
    lines = ["# Square-law path", "",
             f"This file is generated by `make squarelaw-report` (lerk_sizer/squarelaw_report.py). The run that made "
             f"it was on {datetime.date.today().isoformat()}, with ngspice {version} and the {kit.KIT} models, at "
             f"{TEMPERATURE_C} C.", "",
             "The square law Id = 0.5 K (W/L) (VGS - Vth)^2 (1 + lambda VDS) is fitted in closed form to two gate "
             "voltages and two drain voltages. Lambda comes from the two drain voltages at the lower gate voltage, "
             "Vth from the square-root ratio at the lower drain voltage, and K from the lowest point. The report "
             "shows how far that first cut lands from ngspice, which is why the sizing reads the device tables."]
    for section in sections:
        lines += [""] + section
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def main(path=REPORT, table_folder=tables.FOLDER):
    scratch = pathlib.Path(tempfile.mkdtemp(prefix="lerk-squarelaw-"))
    try:
        version = tables.ngspice_version()

        # Thesis sets
        thesis = []
        for device in ("nmos", "pmos"):
            measured = squarelaw.read_measurements(FIXTURES / f"thesis_{device}_threshold.toml")
            fit = squarelaw.solve(measured.currents, measured.width_um, measured.length_um)
            thesis.append((device, fit, measured.published))
            report(f"thesis {device}: Vth {fit.vth:.4f} V, lambda {fit.lam:.5f}, K {fit.kn:.4e}")

        # Fits and distances at every corner
        role_lengths = sized_lengths()
        rows = []
        fits = {}
        for device in tables.DEVICES:
            for corner in CORNERS:
                fits[(device, corner)] = fit_ngspice(device, corner, scratch, role_lengths[device])
                rows += compare(device, corner, fits[(device, corner)], scratch, table_folder)
        rows.sort(key=lambda row: (row["device"], row["length"], CORNERS.index(row["corner"])))

        # Pair first cut of each design
        results = []
        table = lookup.load(PAIR_DEVICE, "tt", TEMPERATURE_C, folder=table_folder)
        for name in specification.designs():
            target = pair_target(name)
            fit = fit_ngspice_at(PAIR_DEVICE, target["length_um"], fits)
            sizes = first_cut(fit, table, target, scratch)
            for size in sizes:
                report(f"{name} {size['path']}: W {size['width_um']:.1f} um, gm {size['gm'] * 1e6:.0f} uS "
                       f"against {target['gm'] * 1e6:.0f} uS, {size['error']:+.1f} %")
            results.append((target, sizes))

        write(pathlib.Path(path), version, [thesis_section(thesis), fits_section(rows), distance_section(rows),
                                            first_cut_section(results)])
    except (ReportError, squarelaw.SquareLawError, sizing.SizingError, specification.SpecificationError, tables.TableError, spice.SpiceError,
            kit.KitError) as error:
        print(f"squarelaw: error: {error}", file=sys.stderr)
        print(f"squarelaw: the decks are kept in {scratch}", file=sys.stderr)
        return 1
    shutil.rmtree(scratch)
    report(f"wrote {path}")
    return 0


if __name__ == "__main__":
    parser = argparse.ArgumentParser(prog="python3 -m lerk_sizer.squarelaw_report",
                                     description=f"Fit the square law to the thesis and to ngspice, and write {REPORT}")
    parser.parse_args()

    sys.exit(main())
