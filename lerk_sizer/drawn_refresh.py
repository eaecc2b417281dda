# Sizing against the refresh load as drawn

import pathlib
import re
import shutil
import subprocess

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


def extract(design, cell, build_folder, timeout_s=EXTRACT_TIMEOUT_S, defines=None, to=None, out=None):
    # Remove the last netlist first, so that a failed extraction can never leave an earlier drawing's to be read
    folder = pathlib.Path(to) if to else pathlib.Path(build_folder) / "extracted"
    path = folder / f"{cell}.spice"
    path.unlink(missing_ok=True)
    if shutil.which("signoff") is None:
        raise DrawnRefreshError(f"no signoff on PATH, whose extractor reads the drawn {cell}")
    command = ["signoff", "extract", f"signoff/{design}.toml", cell]
    for key, value in (defines or {}).items():
        command += ["-D", f"{key}={value}"]
    if to:
        command += ["--to", str(to)]
    if out:
        command += ["--out", str(out)]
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
    return path


def drawn_load(spec, chosen, build_folder, work_folder, draw=cmfb.write, extract=extract,
               measure=refresh.measure):
    # Capacitance that the drawn CMFB switches beyond its refresh capacitor, the largest over the corners
    build_folder = pathlib.Path(build_folder)
    cell = netlist.cell_name(chosen, "sc_cmfb")

    # Write the netlists with the drawing, since the extractor first compares the two
    netlist.write_all(chosen, build_folder / spec.name / "netlist")
    draw(chosen, build_folder / spec.name / "gds")
    path = extract(spec.name, cell, build_folder)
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
