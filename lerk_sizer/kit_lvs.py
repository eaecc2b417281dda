# Kit KLayout LVS of the drawn cells

import concurrent.futures
import os
import pathlib
import re
import shutil
import signal
import subprocess
import sys
import tempfile

from . import kit, netlist, sizing, spice
from .operating_check import MOS_MODELS, CheckError, instance_model

# Drawn cells by base name, each with the cells its netlist instantiates; the design's suffix is added to each
CELLS = ("fc_pair", "fc_core", "sc_cmfb", "fc_ota")
SUBCELLS = {"fc_pair": (), "fc_core": ("fc_pair",), "sc_cmfb": (), "fc_ota": ("fc_pair", "fc_core", "sc_cmfb")}

# The pairs take seconds; this only stops a hung run
TIMEOUT_S = 600

# Closing lines of the kit's deck
MATCH_LINE = "INFO : Congratulations! Netlists match."
MISMATCH_LINE = "ERROR : Netlists don't match"

REPORT_HEADER = "#%lvsdb-klayout"

CAPACITOR_MODEL = "cap_cmim"

# Circuit pair status of a match in the report's cross-reference
MATCH_STATUS = "1"


class LvsError(RuntimeError):
    pass


def runner():
    path = kit.root() / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
    if not path.is_file():
        raise LvsError(f"the kit has no LVS runner at {path}")
    return path


def schematic(text):
    # The kit's reader takes transistors from M lines and MIM capacitors from C lines only, and reads X lines
    # of kit models as empty subcircuits
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            try:
                model = instance_model(words)
            except CheckError as error:
                raise LvsError(str(error)) from None
            if model in MOS_MODELS:
                line = "M" + line.lstrip()[1:]
            elif model == CAPACITOR_MODEL:
                line = "C" + line.lstrip()[1:]
        lines.append(line)
    return "\n".join(lines) + "\n"


def log_verdict(text):
    # True on the deck's match line, False on its mismatch line
    matched = MATCH_LINE in text
    mismatched = MISMATCH_LINE in text
    if matched and mismatched:
        raise LvsError("the deck's log says both that the netlists match and that they don't")
    if not matched and not mismatched:
        raise LvsError("the deck's log says neither that the netlists match nor that they don't")
    return matched


def report_statuses(text):
    # Circuit pair statuses
    if not text.startswith(REPORT_HEADER):
        raise LvsError(f"the report does not begin with {REPORT_HEADER}")
    parts = re.split(r"^Z\($", text, flags=re.MULTILINE)
    if len(parts) != 2:
        raise LvsError("the report has no single cross-reference section")
    statuses = re.findall(r"^ X\(\S+ \S+ (\S+)$", parts[1], flags=re.MULTILINE)
    if not statuses:
        raise LvsError("the report's cross-reference holds no circuit pair")
    return statuses


def report_errors(text):
    # Comparison error messages
    return [message.replace("\\'", "'") for message in re.findall(r"M\(E B\('((?:[^'\\]|\\.)*)'\)\)", text)]


def judge(log_text, report_text):
    # Match only when the log and every circuit pair of the report say so
    matched = log_verdict(log_text)
    statuses = report_statuses(report_text)
    if matched:
        if any(status != MATCH_STATUS for status in statuses):
            raise LvsError(f"the deck's log says the netlists match but the report gives circuit status "
                           f"{' '.join(statuses)}")
        return True, []
    return False, report_errors(report_text)


def run_deck(command, folder, timeout_s):
    # Run the kit's runner in its own process group, so that a time-out also stops the KLayout it starts
    with open(folder / "run_lvs.txt", "w") as output:
        process = subprocess.Popen(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            return process.wait(timeout=timeout_s)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise LvsError(f"the kit's deck ran past {timeout_s} s and was stopped") from None


def read(path, what):
    try:
        return path.read_text()
    except FileNotFoundError:
        raise LvsError(f"no {what} {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LvsError(f"{what} {path} can't be read ({error})") from None


def check(gds, spice, cell, folder, timeout_s=TIMEOUT_S, includes=()):
    gds, spice, folder = pathlib.Path(gds), pathlib.Path(spice), pathlib.Path(folder)
    includes = [pathlib.Path(path) for path in includes]

    # Inputs and tools
    if not gds.is_file():
        raise LvsError(f"no GDS {gds}; run the layout stage first")
    for path in [*includes, spice]:
        if not path.is_file():
            raise LvsError(f"no netlist {path}; run the netlist stage first")
    if shutil.which("klayout") is None:
        raise LvsError("no klayout on PATH, which the kit's deck runs")
    deck = runner()

    # Netlist copy in the deck's form
    folder.mkdir(parents=True, exist_ok=True)
    schematic_path = folder / f"{cell}.spice"
    schematic_path.write_text("".join(schematic(read(path, "netlist")) for path in [*includes, spice]))

    # The kit's runner has no thread setting; its flat mode runs KLayout in one thread, so it is named here
    command = [sys.executable, str(deck), f"--layout={gds.resolve()}", f"--netlist={schematic_path.resolve()}",
               f"--run_dir={folder.resolve()}", f"--topcell={cell}", "--run_mode=flat"]
    code = run_deck(command, folder, timeout_s)
    if code != 0:
        raise LvsError(f"the kit's deck stopped with exit code {code}; see {folder / 'run_lvs.txt'}")

    # The runner names its log and report after the GDS file
    log_text = read(folder / f"{gds.stem}.log", "deck log")
    report_text = read(folder / f"{gds.stem}.lvsdb", "deck report")
    return judge(log_text, report_text)


def main(name, build_folder):
    build_folder = pathlib.Path(build_folder)
    try:
        sizing_data = sizing.load(name, build_folder)
    except sizing.SizingError as error:
        print(f"kit-lvs {name}: error: {error}", file=sys.stderr)
        print(f"kit-lvs {name}: FAIL")
        return 1

    # Run the cells side by side, one KLayout and one run folder each
    work = pathlib.Path(tempfile.mkdtemp(prefix=f"lerk-kit-lvs-{name}-"))

    def run(base):
        cell = netlist.cell_name(sizing_data, base)
        gds = build_folder / name / "gds" / f"{cell}.gds"
        cell_netlist = build_folder / name / "netlist" / f"{cell}.spice"
        includes = [build_folder / name / "netlist" / f"{netlist.cell_name(sizing_data, sub)}.spice"
                    for sub in SUBCELLS[base]]
        print(f"kit-lvs {name}: {cell} against {cell_netlist}, run in {work / cell}", flush=True)
        try:
            return cell, check(gds, cell_netlist, cell, work / cell, includes=includes), None
        except (LvsError, kit.KitError) as error:
            return cell, None, error

    # Report the cells in their fixed order, whatever order they finish in
    status = 0
    workers = max(1, min(len(CELLS), spice.workers_available()))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(run, CELLS))
    for cell, outcome, error in results:
        if error is not None:
            print(f"kit-lvs {name} {cell}: error: {error}", file=sys.stderr)
            status = 1
            continue
        matched, errors = outcome
        if matched:
            print(f"kit-lvs {name}: {cell} matches its netlist", flush=True)
            continue
        print(f"kit-lvs {name}: {cell} does not match its netlist", flush=True)
        for message in errors:
            print(f"kit-lvs {name}: {cell}: {message}")
        status = 1
    print(f"kit-lvs {name}: {'PASS' if status == 0 else 'FAIL'}")
    return status
