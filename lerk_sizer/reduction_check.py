# Reduced top cell against Magic's netlist

import concurrent.futures
import dataclasses
import math
import pathlib
import shutil
import sys
import tempfile
import time

from . import bench_check, specification, spice

PENDING = pathlib.Path("signoff") / "pending"

# Benches and corners that each netlist runs, the slowest first so that it starts first
RUNS = (("slew", "tt"), ("loop", "tt"), ("loop", "ff_3v63_m40c"), ("supply", "tt"), ("offset", "tt"))

NETLISTS = ("unreduced", "reduced")

# Magic's fc_ota took 13 minutes through the slew bench on a core of its own, past spice.run's usual 10, and takes
# longer when both designs' runs share the cores, so a run here may take an hour before it counts as hung
RUN_TIMEOUT_S = 3600


class ReductionCheckError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Figure:
    bench: str
    name: str
    count: int
    bound: str
    tolerance: float
    relative: bool
    unit: str

    @property
    def key(self):
        return f"{self.bench}.{self.name}"


# Figures both netlists must agree on, with the times the bench prints each, the bound of its limits and the
# largest difference, a share of the unreduced figure where relative is set. The loop bench prints its figures
# once in each held clock phase, and all three have lower limits, so the lesser phase stands.
FIGURES = (
    Figure("loop", "dc_gain_db", 2, "min", 0.05, False, "dB"),
    Figure("loop", "ugb_mhz", 2, "min", 0.01, True, "MHz"),
    Figure("loop", "pm_deg", 2, "min", 0.2, False, "deg"),
    Figure("supply", "idd_ma", 1, "max", 0.005, True, "mA"),
    Figure("offset", "abs_mv", 1, "max", 0.05, False, "mV"),
    Figure("slew", "sr_v_us", 1, "min", 0.02, True, "V/us"),
)


@dataclasses.dataclass(frozen=True)
class Row:
    key: str
    text: str
    holds: bool | None
    stretch: bool = False


def worst(values, bound):
    # Least of the values under a lower limit, greatest under an upper one
    if not values:
        raise ReductionCheckError("no value to judge")
    if not all(math.isfinite(value) for value in values):
        raise ReductionCheckError(f"the values {', '.join(map(str, values))} are not all finite numbers")
    return min(values) if bound == "min" else max(values)


def judge_difference(unreduced, reduced, figure):
    # Difference of the reduced figure from the unreduced one, as a share of it where the tolerance is relative
    if not (math.isfinite(unreduced) and math.isfinite(reduced)):
        raise ReductionCheckError(f"{figure.key} of {unreduced} and {reduced} is not a pair of finite numbers")
    if figure.relative:
        if unreduced == 0:
            raise ReductionCheckError(f"{figure.key} is 0 on the unreduced netlist, so no share can be taken")
        difference = (reduced - unreduced) / abs(unreduced)
    else:
        difference = reduced - unreduced
    return difference, abs(difference) <= figure.tolerance


def judge_limit(values, row):
    # The value nearest a bound of the row and its margin, positive inside, judging every value as sign-off does
    if not values or not all(math.isfinite(value) for value in values):
        raise ReductionCheckError(f"{row['figure']} has no finite value to judge")
    if "min" not in row and "max" not in row:
        raise ReductionCheckError(f"row {row['name']} has neither a min nor a max")
    margins = []
    for value in values:
        if "min" in row:
            margins.append((value - row["min"], value))
        if "max" in row:
            margins.append((row["max"] - value, value))
    margin, value = min(margins)

    # Refuse a lone max met only by a negative value, as sign-off does
    holds = margin >= 0 and not ("max" in row and "min" not in row and value < 0)
    return value, margin, holds


def read_figure(output, figure):
    # Worst of the values the bench printed, each of which must be a finite number
    values = bench_check.printed(output, figure.name, figure.count)
    return worst(values, figure.bound)


def subckt_ports(path, top):
    # Ports of the top cell's .subckt line and its continuations
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ReductionCheckError(f"{path}: can't be read ({error})") from None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == top:
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port for port in ports if "=" not in port]
    raise ReductionCheckError(f"{path}: no .subckt {top}")


def read_pending(path=PENDING):
    # Key and reason of every row of the list of open items
    path = pathlib.Path(path)

    # Take a missing list as listing nothing, which can only fail more rows
    if not path.is_file():
        return {}
    listed = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split(None, 1)
        listed[words[0]] = words[1].strip() if len(words) > 1 else ""
    return listed


def run_all(name, netlists, benches, corners, work):
    # Every bench of both netlists, side by side, as {(netlist, bench, corner): output or the error}
    jobs = [(kind, bench, corner) for bench, corner in RUNS for kind in NETLISTS]
    workers = max(1, min(len(jobs), spice.workers_available()))
    print(f"reduction-check {name}: {len(jobs)} runs on {workers} workers", flush=True)

    def run(job):
        kind, bench, corner = job
        start = time.monotonic()
        try:
            output = bench_check.run_bench(benches / f"{bench}.sp", corners[corner], [netlists[kind]],
                                           work / f"{kind}_{bench}_{corner}", timeout=RUN_TIMEOUT_S)
        except (spice.SpiceError, OSError) as error:
            print(f"reduction-check {name}: {kind} {bench} at {corner} failed after "
                  f"{time.monotonic() - start:.0f} s", flush=True)
            print(f"reduction-check {name}: error: {error}", file=sys.stderr, flush=True)
            return error
        print(f"reduction-check {name}: {kind} {bench} at {corner} ran in {time.monotonic() - start:.0f} s",
              flush=True)
        return output

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(zip(jobs, pool.map(run, jobs)))


def figure_values(outputs, figure, corner):
    # Worst printed value of a figure on each netlist, or the reason there is none
    found = {}
    for kind in NETLISTS:
        output = outputs.get((kind, figure.bench, corner))
        if output is None:
            return f"the {kind} {figure.bench} bench was not run at {corner}"
        if isinstance(output, Exception):
            return f"the {kind} {figure.bench} bench failed at {corner}"
        try:
            found[kind] = read_figure(output, figure)
        except (bench_check.BenchCheckError, ReductionCheckError) as error:
            return f"the {kind} {figure.bench} bench at {corner}: {error}"
    return found


def reduction_rows(name, outputs):
    # Reduced figure against the unreduced one at each corner its bench ran
    rows = []
    for figure in FIGURES:
        for bench, corner in RUNS:
            if bench != figure.bench:
                continue
            key = f"lerk:reduction:{name}:{figure.key}@{corner}"
            found = figure_values(outputs, figure, corner)
            if isinstance(found, str):
                rows.append(Row(key, f"not judged, {found}", None))
                continue
            unreduced, reduced = found["unreduced"], found["reduced"]
            try:
                difference, holds = judge_difference(unreduced, reduced, figure)
            except ReductionCheckError as error:
                rows.append(Row(key, f"not judged, {error}", None))
                continue
            if figure.relative:
                spread = f"difference {difference * 100:+.3f} %  tolerance {figure.tolerance * 100:g} %"
            else:
                spread = f"difference {difference:+.4f} {figure.unit}  tolerance {figure.tolerance:g} {figure.unit}"
            rows.append(Row(key, f"unreduced {unreduced:.6g} {figure.unit}  reduced {reduced:.6g} {figure.unit}  "
                                 f"{spread}", holds))
    return rows


def limit_rows(name, spec_rows, outputs):
    # Rows of the limits file whose figure the benches here print, with no mismatch samples
    figures = {figure.key: figure for figure in FIGURES}
    rows = []
    for row in spec_rows:
        figure = figures.get(row["figure"])
        if figure is None or "samples" in row:
            continue
        for bench, corner in RUNS:
            if bench != figure.bench or corner not in row.get("corners", [corner]):
                continue
            key = f"lerk:unreduced:{name}:{row['name']}@{corner}"
            stretch = bool(row.get("stretch", False))
            output = outputs.get(("unreduced", bench, corner))
            if not isinstance(output, str):
                rows.append(Row(key, f"not judged, the unreduced {bench} bench failed at {corner}", None, stretch))
                continue
            try:
                values = bench_check.printed(output, figure.name, figure.count)
                value, margin, holds = judge_limit(values, row)
            except (bench_check.BenchCheckError, ReductionCheckError) as error:
                rows.append(Row(key, f"not judged, {error}", None, stretch))
                continue
            bounds = "  ".join(f"{bound} {row[bound]:g} {row['unit']}" for bound in ("min", "max") if bound in row)
            rows.append(Row(key, f"unreduced {value:.6g} {row['unit']}  limit {bounds}  "
                                 f"margin {margin:+.4g} {row['unit']}", holds, stretch))
    return rows


def settle(rows, listed, prefixes):
    # Verdict line of each row and of each listed key of this check that names no row, and whether any fails
    lines, failed = [], False
    width = max([len(row.key) for row in rows] + [0])
    for row in rows:
        if row.holds is None:
            verdict, fails = "FAIL", True
        elif row.stretch:
            verdict = "PASS, stretch" if row.holds else "FAIL, stretch, gates nothing"
            fails = row.key in listed
            if fails:
                verdict += ", yet listed in signoff/pending, which a stretch row never needs; remove its row"
        elif row.key in listed:
            verdict = "FAIL, pending" if not row.holds else "PASS, yet listed in signoff/pending; remove its row"
            fails = row.holds
        else:
            verdict, fails = ("PASS", False) if row.holds else ("FAIL", True)
        failed |= fails
        lines.append(f"{row.key:<{width}}  {row.text}  {verdict}")

    # Refuse listed keys of this check that name no row, since nothing fails under them, and rows with no reason
    keys = {row.key for row in rows}
    for key, reason in listed.items():
        if not key.startswith(prefixes):
            continue
        if key not in keys:
            lines.append(f"{key}  listed in signoff/pending but names no row of this check; remove it  FAIL")
            failed = True
        elif not reason:
            lines.append(f"{key}  listed in signoff/pending with no reason  FAIL")
            failed = True
    return lines, failed


def main(name, build_folder, pending_path=PENDING):
    spec = specification.read(name)
    top = specification.cell(spec, "fc_ota")
    folder = pathlib.Path(build_folder) / name
    netlists = {"unreduced": folder / "extracted" / "magic" / f"{top}.spice",
                "reduced": folder / "extracted" / f"{top}.spice"}
    benches = folder / "benches"

    # Files
    decks = [benches / f"{bench}.sp" for bench in dict.fromkeys(bench for bench, _ in RUNS)]
    missing = [str(path) for path in [*netlists.values(), *decks] if not path.is_file()]
    if missing:
        print(f"reduction-check {name}: error: no {' and no '.join(missing)}; run the extraction and reduction "
              f"stages first", file=sys.stderr)
        print(f"reduction-check {name}: FAIL")
        return 1

    # Copy the netlists and benches, so that a stage rewriting them during the runs can't mix two extractions
    start = time.monotonic()
    work = pathlib.Path(tempfile.mkdtemp(prefix=f"lerk-reduction-check-{name}-"))
    try:
        copies = {}
        for kind, path in netlists.items():
            copies[kind] = work / "inputs" / kind / path.name
            copies[kind].parent.mkdir(parents=True)
            shutil.copyfile(path, copies[kind])
        (work / "inputs" / "benches").mkdir()
        for path in decks:
            shutil.copyfile(path, work / "inputs" / "benches" / path.name)

        # Corners, netlist ports and the open items
        corners = {corner["name"]: corner for corner in spec.corners}
        absent = [corner for _, corner in RUNS if corner not in corners]
        if absent:
            raise ReductionCheckError(f"the specification has no corner {absent[0]}")
        ports = {kind: subckt_ports(path, top) for kind, path in copies.items()}
        if ports["reduced"] != ports["unreduced"]:
            raise ReductionCheckError(f"the reduced {top} has ports {' '.join(ports['reduced'])}, and Magic's "
                                      f"{' '.join(ports['unreduced'])}")
        listed = read_pending(pending_path)
    except (ReductionCheckError, OSError, UnicodeDecodeError) as error:
        print(f"reduction-check {name}: error: {error}", file=sys.stderr)
        print(f"reduction-check {name}: FAIL")
        return 1

    # Both netlists through every bench
    outputs = run_all(name, copies, work / "inputs" / "benches", corners, work)

    # The rows, with the open items
    rows = reduction_rows(name, outputs) + limit_rows(name, spec.rows, outputs)
    lines, failed = settle(rows, listed, (f"lerk:reduction:{name}:", f"lerk:unreduced:{name}:"))
    for line in lines:
        print(line)
    print(f"reduction-check {name}: {'FAIL' if failed else 'PASS'}, {len(outputs)} runs in "
          f"{time.monotonic() - start:.0f} s, in {work}")
    return 1 if failed else 0
