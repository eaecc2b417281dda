# Clocked gain and offset sigma against their second figures

import concurrent.futures
import json
import math
import pathlib
import re
import sys
import tempfile

from . import drawn_refresh, netlist, sizing, specification, spice

# Largest difference between the loop bench's gain with the refresh-load element and the clocked gain
GAIN_TOLERANCE_DB = 1.0

# Largest difference between the earlier and the last two periods of the clocked run, below which it has settled
SETTLED_DB = 0.1

# Mismatch samples of the offset bench, their seeds apart from sign-off's, and the largest relative difference
# between their sigma and the predicted one
SAMPLES = 30
FIRST_SEED = 101
SIGMA_TOLERANCE = 0.3

# Largest difference between the predicted phase margin and the loop bench's, at any corner and in either phase
PHASE_MARGIN_TOLERANCE_DEG = 1.5

# Offset forms, each with the figure of the prediction and the netlist whose mismatch draws it follows
OFFSET_FORMS = (("instance", "vos_sigma_instance_mv", "the schematic"),
                ("finger", "vos_sigma_finger_mv", "the schematic split into one-finger instances"),
                ("unit", "vos_sigma_mv", "the reduced extracted top cell"))

DEVICE_LINE = re.compile(r"^(x\S+)((?:\s+\S+){4})\s+(sg13_hv_[np]mos)\s+w=([0-9.]+)u\s+l=(\S+)\s+ng=(\d+)\s*$",
                         re.IGNORECASE)


class BenchCheckError(RuntimeError):
    pass


def run_bench(bench_path, corner, netlists, folder, mismatch_seed=None, timeout=spice.RUN_TIMEOUT_S):
    # Put the corner's libraries and the design's netlists under a bench deck's title, and run it
    lines = pathlib.Path(bench_path).read_text().splitlines()
    text = "\n".join([lines[0]] + spice.corner_header(corner, netlists, mismatch_seed) + lines[1:]) + "\n"
    return spice.run(text, folder, name=pathlib.Path(bench_path).stem, timeout=timeout)


def printed(output, name, count):
    # Every value printed under a name, which must appear count times
    found = []
    for line in output.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == name and words[1] == "=":
            try:
                found.append(float(words[2]))
            except ValueError:
                raise BenchCheckError(f"{name} is printed as {words[2]!r}, which is not a number") from None
    if len(found) != count:
        raise BenchCheckError(f"expected {count} values of {name}, found {len(found)}")
    return found


def judge_gain(loop_gains, earlier_gain, clocked_gain, tolerance=GAIN_TOLERANCE_DB):
    # Largest difference between a held phase's gain and the clocked gain, and whether the check holds
    if not all(math.isfinite(value) for value in [*loop_gains, earlier_gain, clocked_gain]):
        raise BenchCheckError("a gain is not a finite number")
    if abs(clocked_gain - earlier_gain) > SETTLED_DB:
        raise BenchCheckError(f"the clocked run has not settled: {earlier_gain:.3f} dB, then {clocked_gain:.3f} dB")
    differences = [gain - clocked_gain for gain in loop_gains]
    worst = max(differences, key=abs)
    return worst, abs(worst) <= tolerance


def sample_sigma(values):
    # Standard deviation of the samples about their mean, with n - 1 in the denominator
    if len(values) < 2:
        raise BenchCheckError(f"a sigma needs at least two samples, got {len(values)}")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def judge_sigma(simulated, predicted, tolerance=SIGMA_TOLERANCE):
    # Difference of the sample sigma from the prediction, as a share of the prediction
    if not predicted > 0:
        raise BenchCheckError(f"the predicted offset sigma of {predicted:g} mV is not positive")
    share = simulated / predicted - 1
    return share, abs(share) <= tolerance


def read_prediction(path):
    path = pathlib.Path(path)
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise BenchCheckError(f"{path}: no prediction; run the prediction stage first") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise BenchCheckError(f"{path}: not valid JSON ({error})") from None


def predicted_sigma(path, corner="tt", figure="vos_sigma_instance_mv"):
    # Predicted offset sigma of one form at a corner, the larger of the two phases
    data = read_prediction(path)
    try:
        phases = data["corners"][corner]["phases"]
        return max(float(phases[phase][figure]) for phase in ("1", "2"))
    except (KeyError, TypeError, ValueError) as error:
        raise BenchCheckError(f"{path}: no {figure} of both phases at {corner} ({error})") from None


def predicted_margins(path, corners):
    # Predicted phase margin of both phases at each corner
    data = read_prediction(path)
    try:
        return {corner: [float(data["corners"][corner]["phases"][phase]["pm_deg"]) for phase in ("1", "2")]
                for corner in corners}
    except (KeyError, TypeError, ValueError) as error:
        raise BenchCheckError(f"{path}: no phase margin of both phases at every corner ({error})") from None


def judge_margins(simulated, predicted, tolerance=PHASE_MARGIN_TOLERANCE_DEG):
    # Difference of prediction from bench farthest from zero, with its corner and phase, and whether it holds
    if set(simulated) != set(predicted):
        raise BenchCheckError(f"the bench ran {sorted(simulated)} and the prediction holds {sorted(predicted)}")
    differences = []
    for corner, values in simulated.items():
        if len(values) != 2 or len(predicted[corner]) != 2:
            raise BenchCheckError(f"{corner}: expected a phase margin for each of the two phases")
        for phase, (bench, figure) in enumerate(zip(values, predicted[corner]), start=1):
            if not (math.isfinite(bench) and math.isfinite(figure)):
                raise BenchCheckError(f"{corner}: a phase margin of phase {phase} is not a finite number")
            differences.append((figure - bench, corner, phase))
    if not differences:
        raise BenchCheckError("no corner to compare")
    worst = max(differences, key=lambda entry: abs(entry[0]))
    return worst, abs(worst[0]) <= tolerance


def split_fingers(text):
    # Write every MOS instance of more than one finger as that many one-finger instances in parallel, so that each
    # finger draws its own length and width mismatch
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            raise BenchCheckError(f"a continued line can't be split into fingers: {line}")
        match = DEVICE_LINE.match(line)
        if not match:
            if re.search(r"\bsg13_hv_[np]mos\b", line, re.IGNORECASE) and not line.startswith("*"):
                raise BenchCheckError(f"a device line that can't be split into fingers: {line}")
            lines.append(line)
            continue
        name, nodes, model, width, length, fingers = match.groups()
        fingers = int(fingers)
        if fingers < 1:
            raise BenchCheckError(f"{name} has {fingers} fingers")
        finger_width = float(width) / fingers
        lines += [f"{name}_finger{index}{nodes} {model} w={finger_width:.6g}u l={length} ng=1"
                  for index in range(fingers)]
    return "\n".join(lines) + "\n"


def check_gain(name, typical, netlists, clocked_netlists, benches, work):
    loop = run_bench(benches / "loop.sp", typical, netlists, work / "loop")
    clocked = run_bench(benches / "clocked_gain.sp", typical, clocked_netlists, work / "clocked_gain")
    loop_gains = printed(loop, "dc_gain_db", 2)
    earlier, = printed(clocked, "earlier_gain_db", 1)
    last, = printed(clocked, "clocked_gain_db", 1)
    worst, holds = judge_gain(loop_gains, earlier, last)
    print(f"bench-check {name}: loop bench {' and '.join(f'{gain:.2f}' for gain in loop_gains)} dB in the held "
          f"phases, clocked with the drawn CMFB {last:.2f} dB, {worst:+.2f} dB apart: "
          f"{'PASS' if holds else 'FAIL'} against {GAIN_TOLERANCE_DB:g} dB", flush=True)
    return holds


def check_margins(name, corners, netlists, benches, work, prediction_path):
    # Loop bench at every corner against the predicted phase margin
    workers = max(1, min(len(corners), spice.workers_available()))

    def run(corner):
        output = run_bench(benches / "loop.sp", corner, netlists, work / f"loop_{corner['name']}")
        return printed(output, "pm_deg", 2)

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        simulated = dict(zip((corner["name"] for corner in corners), pool.map(run, corners)))
    predicted = predicted_margins(prediction_path, simulated)
    for corner, values in simulated.items():
        print(f"bench-check {name}: phase margin at {corner} {values[0]:.2f} and {values[1]:.2f} deg in the held "
              f"phases, predicted {predicted[corner][0]:.2f} and {predicted[corner][1]:.2f} deg", flush=True)
    (difference, corner, phase), holds = judge_margins(simulated, predicted)
    print(f"bench-check {name}: phase margin predicted {difference:+.2f} deg from the loop bench at worst, at "
          f"{corner} in phase {phase}: {'PASS' if holds else 'FAIL'} against {PHASE_MARGIN_TOLERANCE_DEG:g} deg",
          flush=True)
    return holds


def check_offset(name, form, typical, netlists, benches, work, prediction_path):
    # Offset bench over the samples on a netlist of one form against that form's prediction
    _, figure, described = next(entry for entry in OFFSET_FORMS if entry[0] == form)
    seeds = range(FIRST_SEED, FIRST_SEED + SAMPLES)
    workers = max(1, min(len(seeds), spice.workers_available()))

    def sample(seed):
        output = run_bench(benches / "offset.sp", typical, netlists, work / f"offset_{form}_{seed}",
                           mismatch_seed=seed)
        return printed(output, "vos_mv", 1)[0]

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        values = list(pool.map(sample, seeds))
    simulated = sample_sigma(values)
    predicted = predicted_sigma(prediction_path, figure=figure)
    share, holds = judge_sigma(simulated, predicted)
    print(f"bench-check {name}: offset sigma of the {form} form, on {described}, {simulated:.3f} mV over "
          f"{SAMPLES} samples, predicted {predicted:.3f} mV, {share * 100:+.1f} %: {'PASS' if holds else 'FAIL'} "
          f"against {SIGMA_TOLERANCE * 100:g} %", flush=True)
    return holds


def finger_netlists(netlists, folder):
    # Copies of the cell netlists with every device split into its fingers
    folder.mkdir(parents=True, exist_ok=True)
    copies = []
    for path in netlists:
        copy = folder / path.name
        copy.write_text(split_fingers(path.read_text()))
        copies.append(copy)
    return copies


def main(name, build_folder):
    spec = specification.read(name)
    sizing_data = sizing.load(name, build_folder)
    folder = pathlib.Path(build_folder) / name
    netlists = [folder / "netlist" / f"{netlist.cell_name(sizing_data, base)}.spice" for base in netlist.CELLS]
    reduced = folder / "extracted" / f"{netlist.cell_name(sizing_data, 'fc_ota')}.spice"
    benches = folder / "benches"
    needed = netlists + [benches / f"{bench}.sp" for bench in ("loop", "clocked_gain", "offset")]
    missing = [str(path) for path in needed if not path.is_file()]
    if missing:
        print(f"bench-check {name}: error: no {missing[0]}; run the netlist stage first", file=sys.stderr)
        return 1
    typical = next(corner for corner in spec.corners if corner["name"] == "tt")
    work = pathlib.Path(tempfile.mkdtemp(prefix=f"lerk-bench-check-{name}-"))

    # Clock the drawn CMFB, whose wiring the loop bench's refresh load stands for since the sizing measured it
    cmfb_cell = netlist.cell_name(sizing_data, "sc_cmfb")
    try:
        drawn_refresh.extract(name, cmfb_cell, build_folder)
        drawn_cmfb = drawn_refresh.extracted(name, cmfb_cell, build_folder)
    except drawn_refresh.DrawnRefreshError as error:
        print(f"bench-check {name}: error: {error}", file=sys.stderr)
        print(f"bench-check {name}: FAIL")
        return 1
    clocked_netlists = [drawn_cmfb if path.stem == cmfb_cell else path for path in netlists]
    prediction_path = folder / "prediction.json"

    def unit_form():
        if not reduced.is_file():
            raise BenchCheckError(f"no {reduced}; run the reduction stage first")
        return check_offset(name, "unit", typical, [reduced], benches, work, prediction_path)

    status = 0
    for check in (lambda: check_gain(name, typical, netlists, clocked_netlists, benches, work),
                  lambda: check_margins(name, spec.corners, netlists, benches, work, prediction_path),
                  lambda: check_offset(name, "instance", typical, netlists, benches, work, prediction_path),
                  lambda: check_offset(name, "finger", typical, finger_netlists(netlists, work / "fingers"),
                                       benches, work, prediction_path),
                  unit_form):
        try:
            if not check():
                status = 1
        except (spice.SpiceError, BenchCheckError, OSError) as error:
            print(f"bench-check {name}: error: {error}", file=sys.stderr)
            status = 1
    print(f"bench-check {name}: {'PASS' if status == 0 else 'FAIL'}")
    return status
