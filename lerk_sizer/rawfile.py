# ngspice binary raw files

import pathlib
import re

import numpy as np


class RawError(RuntimeError):
    pass


def read(path):
    path = pathlib.Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise RawError(f"{path}: ngspice wrote no raw file") from None

    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path}: no binary section; the file is cut short or not a binary raw file")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    variables = []
    in_variables = False
    for line in header:
        if in_variables:
            match = re.match(r"^\s+(\d+)\s+(\S+)\s+(\S+)(.*)$", line)
            if not match:
                raise RawError(f"{path}: unreadable variable line {line!r}")
            variables.append((match.group(2), match.group(4).strip()))
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        else:
            fields[key.strip()] = value.strip()

    if fields.get("Flags") != "real":
        raise RawError(f"{path}: expected real data, found flags {fields.get('Flags')!r}")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: header lacks the variable or point count") from None
    if len(variables) != count:
        raise RawError(f"{path}: header lists {len(variables)} variables, not {count}")

    # Refuse a vector that ngspice left empty, which it does silently for an unknown device quantity
    for name, extra in variables:
        if "dims=0" in extra:
            raise RawError(f"{path}: vector {name} is empty; the model has no such quantity")

    body = data[marker + len(b"Binary:\n"):]
    expected = points * count * 8
    if len(body) != expected:
        raise RawError(f"{path}: {len(body)} bytes of data where {points} points of {count} vectors "
                       f"need {expected}")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name: table[:, index] for index, (name, _) in enumerate(variables)}


def quantity_name(vector):
    # Strip ngspice's i(...) or v(...) around a device quantity such as @n.xm0.nsg13_hv_nmos[gm]
    match = re.fullmatch(r"(?:[iv]\()?(@[^()]+\[\w+\])\)?", vector)
    return match.group(1) if match else vector
