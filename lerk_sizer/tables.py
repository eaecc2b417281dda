# Device tables from the kit's models

import concurrent.futures
import hashlib
import json
import os
import pathlib
import re
import shutil
import subprocess
import time
import zipfile

import numpy as np

from . import kit, rawfile, spice
from .design import FINGER_WIDTHS_UM

FOLDER = pathlib.Path("build") / "tables"

DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES_C = (-40, 27, 125)

# Quantities saved from PSP 103, under its own names (it has no id or vdsat)
QUANTITIES = ("ids", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "css", "cds", "cdg", "cgsol", "cgdol",
              "lp_cgbov", "lp_cfr", "lp_cfrd", "vth", "vdss", "sid", "sfl")

# Raise when the table's layout or its post-processing changes, so that old tables count as stale
FORMAT = 3

# Junction shapes of one off device, each as (area in um2, perimeter in um) of both diffusions, whose
# differences split the junction capacitance into its area, perimeter and gate-edge parts
JUNCTION_WIDTH_UM = 10.0
JUNCTION_SHAPES = ((3.4, 20.68), (6.8, 20.68), (3.4, 41.36))
JUNCTION_STOP_V = 4.0
JUNCTION_STEP_V = 0.05
JUNCTION_PARTS = ("area", "perimeter", "gate_edge")


class TableError(RuntimeError):
    pass


def sweep_axis(stop, step):
    count = int(round(stop / step)) + 1
    return np.round(np.arange(count) * step, 6)


# Steps chosen so that interpolation in saturation stays near 1 percent of ngspice
GRID = {
    "lengths_um": (0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.8, 1.0, 1.3, 1.8, 2.5, 3.5, 5.5, 10.0),
    "finger_widths_um": FINGER_WIDTHS_UM,
    "vgs_step": 0.05,
    "vds_step": 0.05,
    "vgs_stop": 3.3,
    "vds_stop": 3.3,
    "vsb": (0.0, 0.3, 0.6, 0.9, 1.2, 1.5),
}


def axes(grid):
    return {
        "lengths_um": np.array(grid["lengths_um"], dtype=float),
        "finger_widths_um": np.array(grid["finger_widths_um"], dtype=float),
        "vgs": sweep_axis(grid["vgs_stop"], grid["vgs_step"]),
        "vds": sweep_axis(grid["vds_stop"], grid["vds_step"]),
        "vsb": np.array(grid["vsb"], dtype=float),
    }


def check_choice(kind, value, choices):
    if value not in choices:
        raise TableError(f"unknown {kind} {value!r}; the tables hold {', '.join(str(c) for c in choices)}")


def table_name(device, corner, temperature):
    return f"{device}_{corner}_{temperature:g}C"


def table_path(folder, device, corner, temperature):
    return pathlib.Path(folder) / f"{table_name(device, corner, temperature)}.npz"


# Table key

def model_files(kit_name=kit.KIT):
    folder = kit.root(kit_name) / "libs.tech" / "ngspice"
    files = [folder / ".spiceinit", folder / "osdi" / "psp103.osdi", folder / "models" / "cornerMOShv.lib"]
    files += sorted((folder / "models").glob("sg13g2_moshv_*.lib"))
    for path in files:
        if not path.is_file():
            raise TableError(f"{path}: a model file of the kit is missing")
    return files


def ngspice_version():
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise TableError("ngspice is not on PATH") from None
    match = re.search(r"ngspice-(\S+)", result.stdout)
    if not match:
        raise TableError(f"ngspice -v printed no version: {spice.last_lines(result.stdout + result.stderr)}")
    return match.group(1)


def models_digest(kit_name=kit.KIT):
    digest = hashlib.sha256()
    for path in model_files(kit_name):
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    digest.update(ngspice_version().encode())
    return digest.hexdigest()


def table_key(models, device, corner, temperature, grid):
    text = json.dumps({"models": models, "device": device, "corner": corner, "temperature": float(temperature),
                       "grid": grid, "quantities": QUANTITIES, "format": FORMAT,
                       "junctions": [JUNCTION_WIDTH_UM, JUNCTION_SHAPES, JUNCTION_STOP_V, JUNCTION_STEP_V]},
                      sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()


# Decks

def instance(index):
    return f"xm{index}"


def vector(index, device, quantity):
    return f"@n.{instance(index)}.n{device}[{quantity}]"


def sweep_deck(device, corner, temperature, length, grid, quantities=QUANTITIES):
    # One nested DC sweep of every finger width and bulk bias at one length
    grid_axes = axes(grid)
    # Drive the PMOS through reversed sources so that every swept value is a magnitude
    reverse = device == "sg13_hv_pmos"
    lines = [f"* {device} mos_{corner} {temperature:g} C L {length:g} um",
             f".lib cornerMOShv.lib mos_{corner}",
             f".temp {temperature:g}",
             "vgate 0 gate 0" if reverse else "vgate gate 0 0",
             "vdrain 0 drain 0" if reverse else "vdrain drain 0 0"]
    for index, vsb in enumerate(grid_axes["vsb"]):
        bulk = vsb if reverse else -vsb
        lines.append(f"vbulk{index} bulk{index} 0 {bulk:g}")

    saves = ["v(gate)", "v(drain)"]
    index = 0
    for width in grid_axes["finger_widths_um"]:
        for bulk_index, _ in enumerate(grid_axes["vsb"]):
            lines.append(f"{instance(index)} drain gate 0 bulk{bulk_index} {device} "
                         f"w={width:g}u l={length:g}u ng=1")
            saves += [vector(index, device, quantity) for quantity in quantities]
            index += 1
    for start in range(0, len(saves), 8):
        lines.append(".save " + " ".join(saves[start:start + 8]))

    lines += [".control",
              "set filetype=binary",
              f"dc vgate 0 {grid['vgs_stop']:g} {grid['vgs_step']:g} vdrain 0 {grid['vds_stop']:g} {grid['vds_step']:g}",
              "write sweep.raw",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def junction_deck(device, corner, temperature):
    # One reverse-bias sweep of drain and source together, gate at the source so that the devices stay off
    reverse = device == "sg13_hv_pmos"
    lines = [f"* {device} mos_{corner} {temperature:g} C junctions",
             f".lib cornerMOShv.lib mos_{corner}",
             f".temp {temperature:g}",
             "vjunction 0 bias 0" if reverse else "vjunction bias 0 0"]
    saves = ["v(bias)"]
    for index, (area, perimeter) in enumerate(JUNCTION_SHAPES):
        lines.append(f"{instance(index)} bias bias bias 0 {device} w={JUNCTION_WIDTH_UM:g}u l=1u ng=1 "
                     f"as={area:g}p ad={area:g}p ps={perimeter:g}u pd={perimeter:g}u")
        saves += [vector(index, device, quantity) for quantity in ("cjd", "cjs")]
    lines += [".save " + " ".join(saves),
              ".control",
              "set filetype=binary",
              f"dc vjunction 0 {JUNCTION_STOP_V:g} {JUNCTION_STEP_V:g}",
              "write junction.raw",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def junction_axis():
    return sweep_axis(JUNCTION_STOP_V, JUNCTION_STEP_V)


def parse_junctions(vectors, device, deck_path):
    # Split each side's junction capacitance into parts per m2 of area, per m of perimeter and per m of width
    named = {rawfile.quantity_name(name): values for name, values in vectors.items()}
    axis = junction_axis()
    sign = -1.0 if device == "sg13_hv_pmos" else 1.0
    if "v(bias)" not in named:
        raise TableError(f"{deck_path}: no vector v(bias) in the raw file")
    swept = sign * named["v(bias)"]
    if swept.size != axis.size or not np.allclose(swept, axis, atol=1e-6):
        raise TableError(f"{deck_path}: the junction sweep does not follow its {axis.size} points")
    (area, perimeter), width = JUNCTION_SHAPES[0], JUNCTION_WIDTH_UM
    parts = {}
    for side in ("cjd", "cjs"):
        found = []
        for index in range(len(JUNCTION_SHAPES)):
            name = vector(index, device, side)
            if name not in named:
                raise TableError(f"{deck_path}: no vector {name} in the raw file")
            found.append(np.asarray(named[name], dtype=float))
        per_area = (found[1] - found[0]) / ((JUNCTION_SHAPES[1][0] - area) * 1e-12)
        per_perimeter = (found[2] - found[0]) / ((JUNCTION_SHAPES[2][1] - perimeter) * 1e-6)
        per_width = (found[0] - per_area * area * 1e-12 - per_perimeter * perimeter * 1e-6) / (width * 1e-6)
        values = np.array([per_area, per_perimeter, per_width])
        if not np.all(np.isfinite(values)) or not np.all(per_area > 0) or not np.all(per_perimeter > 0):
            raise TableError(f"{deck_path}: the {side} junction parts are not finite and positive")
        parts["junction_drain" if side == "cjd" else "junction_source"] = values
    return parts


def run_junctions(device, corner, temperature, folder):
    if folder.exists():
        shutil.rmtree(folder)
    try:
        spice.run(junction_deck(device, corner, temperature), folder, name="junction")
        vectors = rawfile.read(folder / "junction.raw")
    except spice.SpiceError as error:
        raise TableError(str(error)) from None
    except rawfile.RawError as error:
        raise TableError(f"{folder / 'junction.sp'}: {error}") from None
    result = parse_junctions(vectors, device, folder / "junction.sp")
    (folder / "junction.raw").unlink()
    return result


def show_deck(device, corner):
    reverse = device == "sg13_hv_pmos"
    return "\n".join([
        f"* {device} quantity names",
        f".lib cornerMOShv.lib mos_{corner}",
        "vgate 0 gate 1.5" if reverse else "vgate gate 0 1.5",
        "vdrain 0 drain 1.5" if reverse else "vdrain drain 0 1.5",
        f"{instance(0)} drain gate 0 0 {device} w=5u l=1u ng=1",
        ".control",
        "op",
        f"show n.{instance(0)}.n{device}",
        ".endc",
        ".end",
    ]) + "\n"


def model_quantities(device, folder, corner="tt"):
    # Read the names the model prints for one instance
    try:
        output = spice.run(show_deck(device, corner), folder, name=f"show_{device}")
    except spice.SpiceError as error:
        raise TableError(str(error)) from None
    names = set()
    in_listing = False
    for line in output.splitlines():
        match = re.match(r"^\s*(\w+)\s+(\S+)\s*$", line)
        if match and match.group(1) == "device":
            in_listing = True
        elif in_listing and match:
            names.add(match.group(1))
    if not names:
        raise TableError(f"{folder}: ngspice's show listed no quantities of {device}")
    return names


def check_quantities(device, folder, quantities=QUANTITIES):
    names = model_quantities(device, folder)
    missing = [name for name in quantities if name not in names]
    if missing:
        raise TableError(f"{device} has no quantity {', '.join(missing)} in the model's show list")


# Jobs

def run_job(job, grid, quantities=QUANTITIES):
    device, corner, temperature, length, folder = job
    deck = sweep_deck(device, corner, temperature, length, grid, quantities)
    if folder.exists():
        shutil.rmtree(folder)
    try:
        spice.run(deck, folder, name="sweep")
        vectors = rawfile.read(folder / "sweep.raw")
    except spice.SpiceError as error:
        raise TableError(str(error)) from None
    except rawfile.RawError as error:
        raise TableError(f"{folder / 'sweep.sp'}: {error}") from None
    result = parse_sweep(vectors, device, grid, folder / "sweep.sp", quantities)
    (folder / "sweep.raw").unlink()
    return result


def parse_sweep(vectors, device, grid, deck_path, quantities=QUANTITIES):
    grid_axes = axes(grid)
    count_vgs, count_vds = len(grid_axes["vgs"]), len(grid_axes["vds"])
    named = {rawfile.quantity_name(name): values for name, values in vectors.items()}
    sign = -1.0 if device == "sg13_hv_pmos" else 1.0

    # Hold every point to the grid asked for, so a short or reordered sweep fails
    for node, axis, outer in (("v(gate)", grid_axes["vgs"], False), ("v(drain)", grid_axes["vds"], True)):
        if node not in named:
            raise TableError(f"{deck_path}: no vector {node} in the raw file")
        values = sign * named[node]
        if values.size != count_vgs * count_vds:
            raise TableError(f"{deck_path}: {values.size} points where the grid asks for {count_vgs * count_vds}")
        expected = np.repeat(axis, count_vgs) if outer else np.tile(axis, count_vds)
        if not np.allclose(values, expected, atol=1e-6):
            raise TableError(f"{deck_path}: swept {node} does not follow the grid")

    shape = (len(grid_axes["finger_widths_um"]), count_vgs, count_vds, len(grid_axes["vsb"]))
    result = {quantity: np.empty(shape, dtype=np.float32) for quantity in quantities}
    index = 0
    for width_index in range(shape[0]):
        for bulk_index in range(shape[3]):
            for quantity in quantities:
                name = vector(index, device, quantity)
                if name not in named:
                    raise TableError(f"{deck_path}: no vector {name} in the raw file")
                result[quantity][width_index, :, :, bulk_index] = named[name].reshape(count_vds, count_vgs).T
            index += 1
    for quantity, values in result.items():
        if not np.all(np.isfinite(values)):
            raise TableError(f"{deck_path}: {quantity} holds a value that is not finite")
    return result


def add_overlaps(quantities):
    # PSP reports intrinsic capacitances, so fold the gate overlaps in as the circuit sees them. Its outer fringe
    # lp_cfr and lp_cfrd and its gate-bulk overlap lp_cgbov come once for each instance whatever its finger count,
    # so they stay out of these per-finger sums and the prediction adds them once an instance.
    source = quantities["cgsol"] - quantities["lp_cfr"]
    drain = quantities["cgdol"] - quantities["lp_cfrd"]
    quantities["cgg"] = quantities["cgg"] + source + drain
    quantities["cgs"] = quantities["cgs"] + source
    quantities["css"] = quantities["css"] + source
    quantities["cgd"] = quantities["cgd"] + drain
    quantities["cdd"] = quantities["cdd"] + drain
    quantities["cdg"] = quantities["cdg"] + drain
    return quantities


# Store

def write_table(path, key, device, corner, temperature, grid, quantities, junctions):
    # Write to a temporary name and leave the renaming to the caller
    grid_axes = axes(grid)
    partial = path.with_name(path.name + ".partial")
    with open(partial, "wb") as handle:
        np.savez(handle, key=np.array(key), device=np.array(device), corner=np.array(corner),
                 temperature=np.array(float(temperature)), **grid_axes, junction_v=junction_axis(),
                 **{quantity: values.astype(np.float32) for quantity, values in quantities.items()},
                 **{name: values.astype(np.float64) for name, values in junctions.items()})
    return partial


def read_table(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table; run make tables")
    try:
        with np.load(path, allow_pickle=False) as data:
            contents = {name: data[name] for name in data.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        raise TableError(f"{path}: unreadable table ({error}); run make tables to rebuild it") from None

    names = ("key", "device", "corner", "temperature", "lengths_um", "finger_widths_um", "vgs", "vds", "vsb",
             "junction_v", "junction_drain", "junction_source")
    missing = [name for name in names + QUANTITIES if name not in contents]
    if missing:
        raise TableError(f"{path}: the table lacks {', '.join(missing)}; run make tables to rebuild it")
    shape = tuple(len(contents[name]) for name in ("finger_widths_um", "lengths_um", "vgs", "vds", "vsb"))
    for quantity in QUANTITIES:
        if contents[quantity].shape != shape:
            raise TableError(f"{path}: {quantity} has shape {contents[quantity].shape}, not {shape}")
    junction_shape = (len(JUNCTION_PARTS), len(contents["junction_v"]))
    for name in ("junction_drain", "junction_source"):
        if contents[name].shape != junction_shape:
            raise TableError(f"{path}: {name} has shape {contents[name].shape}, not {junction_shape}")
    return contents


def current_key(device, corner, temperature, grid=GRID, models=None, kit_name=kit.KIT):
    if models is None:
        models = models_digest(kit_name)
    return table_key(models, device, corner, temperature, grid)


def is_fresh(path, key):
    try:
        return str(read_table(path)["key"]) == key
    except TableError:
        return False


# Build

def build(folder=FOLDER, devices=DEVICES, corners=CORNERS, temperatures=TEMPERATURES_C, grid=GRID,
          workers=None, kit_name=kit.KIT, quantities=QUANTITIES, report=print):
    folder = pathlib.Path(folder)
    for device in devices:
        check_choice("device", device, DEVICES)
    for corner in corners:
        check_choice("corner", corner, CORNERS)
    for temperature in temperatures:
        check_choice("temperature", temperature, TEMPERATURES_C)
    for length in grid["lengths_um"]:
        if not 0.45 <= length <= 10.0:
            raise TableError(f"length {length:g} um lies outside the models' 0.45 to 10 um")

    models = models_digest(kit_name)
    folder.mkdir(parents=True, exist_ok=True)
    wanted = [(device, corner, temperature) for device in devices for corner in corners for temperature in temperatures]
    keys = {entry: table_key(models, *entry, grid) for entry in wanted}
    stale = [entry for entry in wanted if not is_fresh(table_path(folder, *entry), keys[entry])]
    report(f"tables: {len(wanted) - len(stale)} of {len(wanted)} up to date in {folder}")
    if not stale:
        return []

    # Compare the names to be saved with the model's own list before the first sweep
    runs = folder / "runs"
    for device in sorted({entry[0] for entry in stale}):
        check_quantities(device, runs / "show", quantities)

    # Each table takes one sweep a length and one junction sweep, the job whose length is None
    jobs = [(device, corner, temperature, length, runs / f"{table_name(device, corner, temperature)}_L{length:g}")
            for device, corner, temperature in stale for length in grid["lengths_um"]]
    jobs += [(device, corner, temperature, None, runs / f"{table_name(device, corner, temperature)}_junction")
             for device, corner, temperature in stale]
    workers = min(workers or spice.workers_available(), spice.workers_available(), len(jobs))
    report(f"tables: {len(stale)} to build, {len(jobs)} sweeps on {workers} workers")

    grid_axes = axes(grid)
    shape = tuple(len(grid_axes[name]) for name in ("finger_widths_um", "lengths_um", "vgs", "vds", "vsb"))
    collected = {entry: {quantity: np.empty(shape, dtype=np.float32) for quantity in quantities} for entry in stale}
    junctions = {}
    remaining = {entry: len(grid["lengths_um"]) + 1 for entry in stale}
    partials = []
    start = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_job, job, grid, quantities) if job[3] is not None
                   else pool.submit(run_junctions, job[0], job[1], job[2], job[4]): job for job in jobs}
        try:
            for done, future in enumerate(concurrent.futures.as_completed(futures), start=1):
                device, corner, temperature, length, _ = futures[future]
                result = future.result()
                entry = (device, corner, temperature)
                if length is None:
                    junctions[entry] = result
                    what = "junctions"
                else:
                    length_index = list(grid["lengths_um"]).index(length)
                    for quantity, values in result.items():
                        collected[entry][quantity][:, length_index] = values
                    what = f"L {length:g} um"
                report(f"tables: [{done}/{len(jobs)}] {device} {corner} {temperature:g} C {what} "
                       f"after {time.monotonic() - start:.1f} s")
                remaining[entry] -= 1
                if remaining[entry] == 0:
                    path = table_path(folder, *entry)
                    partials.append((write_table(path, keys[entry], *entry, grid, add_overlaps(collected.pop(entry)),
                                                 junctions.pop(entry)), path))
        except BaseException:
            for other in futures:
                other.cancel()
            raise

    # Rename only once every sweep has passed, so an interrupted build leaves no table behind
    for partial, path in partials:
        os.replace(partial, path)
    report(f"tables: {len(partials)} written in {time.monotonic() - start:.1f} s")
    return [path for _, path in partials]
