# Clocked gain and offset sigma against their second figures

import concurrent.futures
import json
import math
import pathlib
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


def predicted_sigma(path, corner="tt"):
    # Predicted offset sigma at a corner, the larger of the two phases
    path = pathlib.Path(path)
    try:
        data = json.loads(path.read_text())
        phases = data["corners"][corner]["phases"]
        return max(float(phases[phase]["vos_sigma_mv"]) for phase in ("1", "2"))
    except FileNotFoundError:
        raise BenchCheckError(f"{path}: no prediction; run the prediction stage first") from None
    except (json.JSONDecodeError, UnicodeDecodeError, KeyError, TypeError, ValueError) as error:
        raise BenchCheckError(f"{path}: no offset sigma of both phases at {corner} ({error})") from None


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


def check_offset(name, typical, netlists, benches, work, prediction_path):
    seeds = range(FIRST_SEED, FIRST_SEED + SAMPLES)
    workers = max(1, min(len(seeds), spice.workers_available()))

    def sample(seed):
        output = run_bench(benches / "offset.sp", typical, netlists, work / f"offset_{seed}", mismatch_seed=seed)
        return printed(output, "vos_mv", 1)[0]

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        values = list(pool.map(sample, seeds))
    simulated = sample_sigma(values)
    predicted = predicted_sigma(prediction_path)
    share, holds = judge_sigma(simulated, predicted)
    print(f"bench-check {name}: offset sigma {simulated:.3f} mV over {SAMPLES} samples, predicted "
          f"{predicted:.3f} mV, {share * 100:+.1f} %: {'PASS' if holds else 'FAIL'} against "
          f"{SIGMA_TOLERANCE * 100:g} %", flush=True)
    return holds


def main(name, build_folder):
    spec = specification.read(name)
    sizing_data = sizing.load(name, build_folder)
    folder = pathlib.Path(build_folder) / name
    netlists = [folder / "netlist" / f"{netlist.cell_name(sizing_data, base)}.spice" for base in netlist.CELLS]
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

    status = 0
    for check in (lambda: check_gain(name, typical, netlists, clocked_netlists, benches, work),
                  lambda: check_offset(name, typical, netlists, benches, work, folder / "prediction.json")):
        try:
            if not check():
                status = 1
        except (spice.SpiceError, BenchCheckError) as error:
            print(f"bench-check {name}: error: {error}", file=sys.stderr)
            status = 1
    print(f"bench-check {name}: {'PASS' if status == 0 else 'FAIL'}")
    return status
