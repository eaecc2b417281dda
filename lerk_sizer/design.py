# Design names and first-cut sizes

import json
import pathlib
import tomllib

DESIGNS = ("fc_ota", "fc_ota_lp")

# Finger widths in um that the layout generator draws and the tables are swept at
FINGER_WIDTHS_UM = (2.0, 5.0)

PAIR_KEYS = {
    "length_um": float,
    "finger_width_um": float,
    "fingers_per_unit": int,
    "drain_current_ua": float,
}

# Units of each pair device, two in each of the two rows (ABBA over BAAB)
PAIR_UNITS = 4


class DesignError(ValueError):
    pass


def suffix(design):
    if design not in DESIGNS:
        raise DesignError(f"unknown design {design!r}; the designs are {', '.join(DESIGNS)}")
    return design[len("fc_ota"):]


def cell_name(design, cell):
    return cell + suffix(design)


def read_first_cut(path):
    path = pathlib.Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DesignError(f"{path}: no such first-cut file") from None
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not valid TOML ({error})") from None

    if set(data) != {"pair"}:
        raise DesignError(f"{path}: expected exactly the table [pair], found {sorted(data)}")
    pair = data["pair"]
    unknown = sorted(set(pair) - set(PAIR_KEYS))
    missing = sorted(set(PAIR_KEYS) - set(pair))
    if unknown:
        raise DesignError(f"{path}: unknown key pair.{unknown[0]}")
    if missing:
        raise DesignError(f"{path}: missing key pair.{missing[0]}")

    for key, kind in PAIR_KEYS.items():
        value = pair[key]
        if kind is float and isinstance(value, int) and not isinstance(value, bool):
            value = float(value)
        if not isinstance(value, kind) or isinstance(value, bool):
            raise DesignError(f"{path}: pair.{key} must be a {kind.__name__}")
        if value <= 0:
            raise DesignError(f"{path}: pair.{key} must be positive")
        pair[key] = value

    if pair["finger_width_um"] not in FINGER_WIDTHS_UM:
        raise DesignError(f"{path}: pair.finger_width_um must be one of {FINGER_WIDTHS_UM}, "
                          f"the finger widths the layout draws")
    if not 0.45 <= pair["length_um"] <= 10.0:
        raise DesignError(f"{path}: pair.length_um must lie within the models' 0.45 to 10 um")
    return pair


def size(design, first_cut_folder, build_folder):
    pair = read_first_cut(pathlib.Path(first_cut_folder) / f"{design}.toml")
    pair["units"] = PAIR_UNITS
    pair["width_um"] = round(pair["finger_width_um"] * pair["fingers_per_unit"] * PAIR_UNITS, 6)
    sizing = {"design": design, "suffix": suffix(design), "source": f"first_cut/{design}.toml", "pair": pair}
    out = pathlib.Path(build_folder) / design / "sizing.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(sizing, indent=1) + "\n")
    return sizing


def load_sizing(design, build_folder):
    path = pathlib.Path(build_folder) / design / "sizing.json"
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise DesignError(f"{path}: no sizing yet; run the sizing stage first") from None
