# Sizing against the refresh load as drawn

import hashlib
import json
import pathlib
import platform
import re
import shutil
import subprocess
import tomllib

from . import netlist, refresh, sizing
from .layout import cmfb

# Rounds of sizing, drawing and measuring, and the share by which the drawn load may exceed the load sized for
ROUNDS = 3
SHARE = 0.05

# The CMFB's extraction takes about a second, so this only stops a hung run
EXTRACT_TIMEOUT_S = 300


class DrawnRefreshError(sizing.SizingError):
    pass


def report(text):
    print(f"size: {text}", flush=True)


def cells_folder(design, build_folder):
    # Each design extracts into its own folder, since two designs may name their cells alike
    return pathlib.Path(build_folder) / design / "extracted" / "cells"


def record_path(netlist_path):
    return pathlib.Path(netlist_path).with_suffix(".json")


def sources(design, cell, defines=None):
    # Drawing and schematic files that signoff/DESIGN.toml gives the cell
    config_path = pathlib.Path(f"signoff/{design}.toml")
    try:
        config = tomllib.loads(config_path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise DrawnRefreshError(f"{config_path} can't be read: {error}") from None
    entry = next((entry for entry in config.get("cell", []) if entry.get("name") == cell), {})
    settings = config.get("library", {}) | entry
    variables = config.get("vars", {}) | (defines or {})

    # Fill in the variables and the cell's name as signoff does
    def filled(name):
        name = re.sub(r"\$\{(\w+)\}|\$(\w+)", lambda match: str(variables.get(match[1] or match[2], match[0])), name)
        return name.replace("{cell}", cell)

    files = []
    for view in ("layout", "schematic"):
        value = settings.get(view) or []
        names = [filled(name) for name in ([value] if isinstance(value, str) else value)]
        if not names or not all(names):
            raise DrawnRefreshError(f"{config_path} gives {cell} no {view}")
        files += [pathlib.Path(name) for name in names]
    return files


def digests(files):
    found = {}
    for path in files:
        try:
            found[str(path)] = hashlib.sha256(path.read_bytes()).hexdigest()
        except OSError as error:
            raise DrawnRefreshError(f"{path} can't be read: {error}") from None
    return found


def extract(design, cell, build_folder, timeout_s=EXTRACT_TIMEOUT_S, defines=None, to=None, out=None):
    # Remove the last netlist and its record first, so that a failed extraction can never leave an earlier
    # drawing's to be read
    folder = pathlib.Path(to) if to else cells_folder(design, build_folder)
    out = out or folder / "log"
    path = folder / f"{cell}.spice"
    record = record_path(path)
    path.unlink(missing_ok=True)
    record.unlink(missing_ok=True)
    if shutil.which("signoff") is None:
        raise DrawnRefreshError(f"no signoff on PATH, whose extractor reads the drawn {cell}")
    if shutil.which("setarch") is None:
        raise DrawnRefreshError(f"no setarch on PATH, which keeps the extraction of {cell} the same from run to run")

    # Hash the drawing before the run, so that one redrawn meanwhile fails the check on reading
    hashes = digests(sources(design, cell, defines))
    # Run Magic with address randomisation off, since it otherwise splits and names the resistor networks
    # differently from one run to the next
    command = ["setarch", platform.machine(), "-R", "signoff", "extract", f"signoff/{design}.toml", cell]
    for key, value in (defines or {}).items():
        command += ["-D", f"{key}={value}"]
    command += ["--to", str(folder), "--out", str(out)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise DrawnRefreshError(f"{' '.join(command)} ran past {timeout_s} s and was stopped") from None
    if result.returncode != 0:
        lines = (result.stdout + result.stderr).strip().splitlines()[-5:]
        raise DrawnRefreshError(f"{' '.join(command)} stopped with exit code {result.returncode}: "
                                + " / ".join(lines))
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DrawnRefreshError(f"{' '.join(command)} wrote no {path}") from None
    if not re.search(rf"^\.subckt {re.escape(cell)} ", text, re.MULTILINE):
        raise DrawnRefreshError(f"{path} holds no subcircuit {cell}")

    # Write the record under a temporary name and rename, so that a stopped run leaves none
    partial = record.with_name(record.name + ".partial")
    partial.write_text(json.dumps({"sha256": hashes}, indent=2) + "\n")
    partial.replace(record)
    return path


def extracted(design, cell, build_folder):
    # The extracted netlist, once its record names the drawing and schematic that are there now
    path = cells_folder(design, build_folder) / f"{cell}.spice"
    record = record_path(path)
    try:
        stored = json.loads(record.read_text())["sha256"]
        if not isinstance(stored, dict):
            raise TypeError("sha256 is not a table")
    except FileNotFoundError:
        raise DrawnRefreshError(f"{path} has no record {record} of the drawing it came from; "
                                f"extract it again") from None
    except (json.JSONDecodeError, UnicodeDecodeError, KeyError, TypeError) as error:
        raise DrawnRefreshError(f"{record} is no record of the drawing that {path} came from ({error}); "
                                f"extract it again") from None
    present = digests(sources(design, cell))
    changed = sorted(name for name in stored.keys() | present.keys() if stored.get(name) != present.get(name))
    if changed:
        raise DrawnRefreshError(f"{record} gives other hashes of {' and '.join(changed)} than the files there now, "
                                f"so {path} is another drawing's; extract it again")
    if not path.is_file():
        raise DrawnRefreshError(f"no {path} beside its record {record}; extract it again")
    return path


def drawn_load(spec, chosen, build_folder, work_folder, draw=cmfb.write, extract=extract,
               measure=refresh.measure):
    # Capacitance that the drawn CMFB switches beyond its refresh capacitor, the largest over the corners
    build_folder = pathlib.Path(build_folder)
    cell = netlist.cell_name(chosen, "sc_cmfb")

    # Write the netlists with the drawing, since the extractor first compares the two
    netlist.write_all(chosen, build_folder / spec.name / "netlist")
    draw(chosen, build_folder / spec.name / "gds")
    extract(spec.name, cell, build_folder)
    path = extracted(spec.name, cell, build_folder)
    return refresh.added_load(sizing.conditions_of(spec), spec.corners, path, cell,
                              chosen["capacitors_f"]["refresh"], work_folder, measure)


def size(spec, build_folder, draw=cmfb.write, extract=extract, measure=refresh.measure, search=None):
    # Size, draw the CMFB and measure its refresh load, and size again while the drawing loads more than the
    # sizing assumed. The load sized for only grows, so the rounds can't cycle between two drawings.
    build_folder = pathlib.Path(build_folder)
    work = build_folder / spec.name / "refresh"
    search = search or sizing.Search(spec)
    sized = sizing.refresh_excess(spec, work / "schematic")
    rounds = []
    for number in range(1, ROUNDS + 1):
        chosen, misses = search.run(sized)
        drawn, corner, _ = drawn_load(spec, chosen, build_folder, work / f"drawn_{number}", draw, extract, measure)
        rounds.append({"round": number, "sized_f": sized, "drawn_f": drawn, "corner": corner})
        report(f"round {number}: sized for {sized * 1e15:.2f} fF beyond each refresh capacitor, the drawn CMFB "
               f"switches {drawn * 1e15:.2f} fF beyond it at {corner}")
        if drawn <= sized * (1 + SHARE):
            chosen["refresh_rounds"] = rounds
            return chosen, misses
        sized = drawn
    raise DrawnRefreshError(f"{spec.name}: the drawn CMFB still switches {drawn * 1e15:.2f} fF beyond its refresh "
                            f"capacitor after {ROUNDS} rounds, more than {SHARE:.0%} over the "
                            f"{rounds[-1]['sized_f'] * 1e15:.2f} fF sized for")
