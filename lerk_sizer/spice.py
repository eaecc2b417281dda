# Batch ngspice runs

import os
import pathlib
import re
import subprocess

from . import kit

CAPACITOR_LIBRARIES = {None: "cap_typ", "wcs": "cap_wcs", "bcs": "cap_bcs"}

# Longest a run may take before it counts as hung
RUN_TIMEOUT_S = 600

# Lines that void a run whatever ngspice's exit code
FAILURE_PATTERNS = [
    re.compile(pattern, re.IGNORECASE)
    for pattern in (r"no such vector", r"no such parameter", r"zero length", r"^\s*error\b",
                    r"\berror:", r"could not find", r"fatal", r"singular matrix", r"timestep too small",
                    r"instance line, ignored")
]


class SpiceError(RuntimeError):
    pass


def workers_available():
    # Cores this process may run on, which taskset can narrow below the machine's count
    return len(os.sched_getaffinity(0))


def corner_header(corner, includes, mismatch_seed=None):
    # Kit libraries of one corner, the design's netlists and, for a mismatch sample, its seed
    suffix = "_mismatch" if mismatch_seed is not None else ""
    lines = [f".lib cornerMOShv.lib mos_{corner['process']}{suffix}",
             f".lib cornerCAP.lib {CAPACITOR_LIBRARIES[corner.get('cap')]}",
             f".temp {corner['temp']:g}",
             f".param vdd={corner['vdd']:g} cload={corner['params']['cload']:g}"]
    if mismatch_seed is not None:
        lines.append(f".option seed={mismatch_seed}")
    lines += [f".include {pathlib.Path(path).resolve()}" for path in includes]
    return lines


def prepare(folder):
    # Give the run folder the kit's .spiceinit with one thread, since ngspice ignores OMP_NUM_THREADS
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    source = kit.root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not source.is_file():
        raise SpiceError(f"{source}: the kit's .spiceinit is missing")
    (folder / ".spiceinit").write_text(source.read_text() + "\nset num_threads=1\n")
    return folder


def run(deck, folder, name="run", timeout=RUN_TIMEOUT_S):
    folder = prepare(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    environment.pop("SPICE_LIB_DIR", None)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{path}: ngspice ran past {timeout} s") from None
    output = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(output)
    if result.returncode != 0:
        raise SpiceError(f"{path}: ngspice exited with {result.returncode}: {last_lines(output)}")
    for line in output.splitlines():
        if any(pattern.search(line) for pattern in FAILURE_PATTERNS):
            raise SpiceError(f"{path}: ngspice said: {line.strip()}")
    return output


def last_lines(text, count=5):
    return " | ".join(line.strip() for line in text.strip().splitlines()[-count:])


def values(output, names):
    # Read "name = number" lines, each asked-for name exactly once
    found = {}
    for name in names:
        matches = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", output, re.MULTILINE)
        if len(matches) != 1:
            raise SpiceError(f"expected one value of {name} in the ngspice output, found {len(matches)}")
        try:
            found[name] = float(matches[0])
        except ValueError:
            raise SpiceError(f"the ngspice output gives {name} as {matches[0]!r}, which is not a number") from None
    return found
