# Device table benchmark

import argparse
import datetime
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
import time

import numpy as np

from lerk_sizer import spice, tables

ROOT = pathlib.Path(__file__).resolve().parents[1]

DEVICE = "sg13_hv_nmos"
CORNER = "tt"
TEMPERATURE_C = 27
LENGTH_UM = 1.0
FINGER_WIDTH_UM = 5.0
VSB = 0.0
POINT_COUNT = 200
SEED = 7
COMPARED = ("ids", "gm", "gds")
TOLERANCE = 1e-3
TWO_CORES = "0,1"


class BenchmarkError(RuntimeError):
    pass


def report(text):
    print(f"benchmark: {text}", flush=True)


def load():
    return " ".join(f"{value:.2f}" for value in os.getloadavg())


def core_count():
    return int(subprocess.run(["nproc"], capture_output=True, text=True, check=True).stdout)


def pick_points(grid_axes):
    # Draw distinct grid nodes so that no point is timed twice
    rng = np.random.default_rng(SEED)
    count_vgs, count_vds = len(grid_axes["vgs"]), len(grid_axes["vds"])
    flat = rng.choice(count_vgs * count_vds, size=POINT_COUNT, replace=False)
    return np.unravel_index(flat, (count_vgs, count_vds))


def loop_deck(vgs, vds):
    probe = f"@n.xm0.n{DEVICE}"
    lines = [f"* {DEVICE} mos_{CORNER} {TEMPERATURE_C} C, {len(vgs)} operating points",
             f".lib cornerMOShv.lib mos_{CORNER}",
             f".temp {TEMPERATURE_C}",
             "vgate gate 0 0",
             "vdrain drain 0 0",
             f"xm0 drain gate 0 0 {DEVICE} w={FINGER_WIDTH_UM:g}u l={LENGTH_UM:g}u ng=1",
             ".control",
             "set numdgt=12"]
    for gate, drain in zip(vgs, vds):
        lines += [f"alter vgate dc={gate:g}",
                  f"alter vdrain dc={drain:g}",
                  "op",
                  "print " + " ".join(f"{probe}[{quantity}]" for quantity in COMPARED)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_loop(output):
    found = {}
    for quantity in COMPARED:
        pattern = rf"^\s*@n\.xm0\.n{DEVICE}\[{quantity}\]\s*=\s*(\S+)\s*$"
        values = re.findall(pattern, output, re.MULTILINE)
        if len(values) != POINT_COUNT:
            raise BenchmarkError(f"the loop printed {len(values)} values of {quantity}, not {POINT_COUNT}")
        found[quantity] = np.array([float(value) for value in values])
    return found


def relative_difference(loop, tool):
    scale = np.maximum(np.abs(loop), np.abs(tool))
    difference = np.abs(loop - tool)
    # Count two exact zeros, as at VDS 0, as agreement
    return np.where(scale > 0, difference / np.where(scale > 0, scale, 1.0), 0.0)


def compare(folder):
    grid = tables.GRID
    axes = tables.axes(grid)
    width_index = list(axes["finger_widths_um"]).index(FINGER_WIDTH_UM)
    vsb_index = list(axes["vsb"]).index(VSB)
    vgs_index, vds_index = pick_points(axes)
    vgs, vds = axes["vgs"][vgs_index], axes["vds"][vds_index]

    # Time one nested sweep
    instances = len(axes["finger_widths_um"]) * len(axes["vsb"])
    sweep_points = len(axes["vgs"]) * len(axes["vds"]) * instances
    report(f"tool: run_job of {DEVICE} {CORNER} {TEMPERATURE_C} C L {LENGTH_UM:g} um, "
           f"{len(axes['vgs'])} x {len(axes['vds'])} x {instances} points, load {load()}")
    start = time.perf_counter()
    result = tables.run_job((DEVICE, CORNER, TEMPERATURE_C, LENGTH_UM, folder / "sweep"), grid)
    sweep_time = time.perf_counter() - start
    shape = (len(axes["finger_widths_um"]), len(axes["vgs"]), len(axes["vds"]), len(axes["vsb"]))
    for quantity in COMPARED:
        if result[quantity].shape != shape:
            raise BenchmarkError(f"run_job gave {quantity} the shape {result[quantity].shape}, not {shape}")
    report(f"tool: {sweep_time:.2f} s")

    # Time the loop of operating points
    report(f"loop: {POINT_COUNT} points of alter and op, seed {SEED}, load {load()}")
    start = time.perf_counter()
    output = spice.run(loop_deck(vgs, vds), folder / "loop", name="loop")
    loop_time = time.perf_counter() - start
    loop = read_loop(output)
    report(f"loop: {loop_time:.2f} s")

    # Compare at the chosen points
    worst = {}
    for quantity in COMPARED:
        tool = result[quantity][width_index, vgs_index, vds_index, vsb_index].astype(float)
        worst[quantity] = float(relative_difference(loop[quantity], tool).max())
    report("largest relative difference " + ", ".join(f"{name} {value:.2e}" for name, value in worst.items()))

    rows = [(f"One nested DC sweep, run_job at L {LENGTH_UM:g} um", sweep_points, 1, sweep_time),
            (f"Same sweep, share of {POINT_COUNT} points", POINT_COUNT, 1, sweep_time * POINT_COUNT / sweep_points),
            ("Loop of alter and op in one ngspice run", POINT_COUNT, 1, loop_time)]
    return rows, worst, sweep_points


def time_grid(folder, prefix, cores):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir()
    command = prefix + [sys.executable, "-m", "lerk_sizer", "tables", "--folder", str(folder)]
    environment = dict(os.environ)
    environment["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), environment.get("PYTHONPATH")]))
    report(f"grid: {' '.join(command[:len(prefix)] + ['lerk_sizer tables'])} on {cores} cores, load {load()}")
    start = time.perf_counter()
    run = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    elapsed = time.perf_counter() - start
    if run.returncode != 0:
        raise BenchmarkError(f"lerk_sizer tables exited with {run.returncode}: "
                             f"{spice.last_lines(run.stdout + run.stderr)}")

    # Count the tables written, so that a partial build can't pass as fast
    expected = len(tables.DEVICES) * len(tables.CORNERS) * len(tables.TEMPERATURES_C)
    written = len(list(folder.glob("*.npz")))
    if written != expected:
        raise BenchmarkError(f"lerk_sizer tables wrote {written} tables, not {expected}")
    report(f"grid: {written} tables in {elapsed:.1f} s, load {load()}")
    return elapsed


def print_table(rows, worst):
    print()
    print(f"Device table benchmark on {datetime.date.today().isoformat()}, nproc {core_count()}")
    print()
    print("| Run | Device points | Cores | Time (s) | Points per second |")
    print("|---|---|---|---|---|")
    for name, points, cores, seconds in rows:
        print(f"| {name} | {points} | {cores} | {seconds:.3g} | {points / seconds:.0f} |")
    print()
    print(f"Largest relative difference between loop and sweep at the {POINT_COUNT} points: "
          + ", ".join(f"{name} {value:.1e}" for name, value in worst.items()) + ".")


def main():
    parser = argparse.ArgumentParser(prog="python3 -m scripts.benchmark_tables",
                                     description="Time the device sweeps against an operating-point loop")
    parser.add_argument("--skip-grid", action="store_true", help="time only the sweep against the loop")
    arguments = parser.parse_args()

    scratch = pathlib.Path(tempfile.mkdtemp(prefix="lerk-benchmark-"))
    try:
        rows, worst, sweep_points = compare(scratch / "compare")
        shutil.rmtree(scratch / "compare")

        if not arguments.skip_grid:
            table_count = len(tables.DEVICES) * len(tables.CORNERS) * len(tables.TEMPERATURES_C)
            sweeps = table_count * len(tables.GRID["lengths_um"])
            runs = (([], len(os.sched_getaffinity(0)), "Whole grid"),
                    (["taskset", "-c", TWO_CORES], 2, f"Whole grid under taskset -c {TWO_CORES}"))
            for prefix, cores, name in runs:
                seconds = time_grid(scratch / "grid", prefix, cores)
                rows.append((f"{name}, {sweeps} sweeps", sweeps * sweep_points, cores, seconds))
    except (BenchmarkError, tables.TableError, spice.SpiceError) as error:
        print(f"benchmark: error: {error}", file=sys.stderr)
        return 1
    finally:
        shutil.rmtree(scratch, ignore_errors=True)

    print_table(rows, worst)
    if max(worst.values()) > TOLERANCE:
        print(f"benchmark: error: the loop and the sweep differ by more than {TOLERANCE:g} relative", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
