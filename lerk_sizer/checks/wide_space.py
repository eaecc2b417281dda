# Spacing beside wide metal

import collections
import json
import pathlib

import klayout.db as db

from .. import kit
from ..layout import layers
from . import guard_ring

RULE_FILE = ("libs.tech", "klayout", "tech", "drc", "rule_decks", "sg13g2_tech_default.json")

# Each metal with the prefix of its rules in the kit's rule file
METALS = {
    "M1": (layers.METAL1, "M1"),
    "M2": (layers.METAL2, "Mn"),
    "M3": (layers.METAL3, "Mn"),
    "M4": (layers.METAL4, "Mn"),
    "M5": (layers.METAL5, "Mn"),
}
LETTERS = ("e", "f")

Rule = collections.namedtuple("Rule", "name layer width space run")
Finding = collections.namedtuple("Finding", "rule x y space")


class SpacingError(RuntimeError):
    pass


def rule_file():
    return kit.root().joinpath(*RULE_FILE)


def kit_rules(path=None):
    # Read each rule's least space, the width beyond which a line is wide, and the run beyond which it applies
    path = pathlib.Path(path) if path is not None else rule_file()
    if not path.is_file():
        raise SpacingError(f"{path}: no such rule file")
    try:
        values = json.loads(path.read_text())["drc_rules"]
    except (ValueError, KeyError, TypeError) as error:
        raise SpacingError(f"{path}: not the kit's rule file ({error!r})") from None

    rules = []
    for metal, (layer, prefix) in METALS.items():
        for letter in LETTERS:
            key = f"{prefix}_{letter}"
            try:
                space, width, run = (float(values[name]) for name in (key, f"{key}_w", f"{key}_cr"))
            except (KeyError, TypeError, ValueError) as error:
                raise SpacingError(f"{path}: no usable value for {key} ({error!r})") from None
            if min(space, width, run) <= 0:
                raise SpacingError(f"{path}: {key} holds a value that is not positive")
            rules.append(Rule(f"{metal}.{letter}", layer, width, space, run))
    return rules


def load(path, cell_name):
    # Read the GDS as the guard-ring check does, failing with this check's own error
    try:
        return guard_ring.load(path, cell_name)
    except guard_ring.RingError as error:
        raise SpacingError(str(error)) from None


def findings(path, cell_name, rules):
    # Every place where a line lies closer than a rule's space to a line wider than its width, over more than its run
    layout, cell = load(path, cell_name)
    dbu = layout.dbu

    def units(value):
        return int(round(value / dbu))

    found, drawn = [], False
    for rule in rules:
        index = layout.find_layer(*rule.layer)
        if index is None:
            continue
        metal = db.Region(cell.begin_shapes_rec(index)).merged()
        drawn = drawn or not metal.is_empty()
        half = units(rule.width / 2)
        wide = metal.sized(-half).sized(half)

        # Measure with shielding off. With it on, as the kit's deck runs the rule, the check finds nothing between
        # two lines that are both wide.
        pairs = metal.separation_check(wide, units(rule.space), False, db.Metrics.Euclidian, None,
                                       units(rule.run) + 1, None, False)

        # Count a pair of wide lines once, since it is found from both sides
        places = {}
        for pair in pairs.each():
            box = pair.bbox()
            places[(box.left, box.bottom, box.right, box.top)] = pair.distance() * dbu
        for (left, bottom, right, top), space in sorted(places.items()):
            found.append(Finding(rule.name, (left + right) / 2 * dbu, (bottom + top) / 2 * dbu, space))

    if not drawn:
        raise SpacingError(f"{path}: cell {cell_name} holds no shape on Metal1 to Metal5")
    return found


def main(cells):
    # Check each (GDS, cell) in turn, and fail on any finding or on a check that could not run
    status = 0
    try:
        rules = kit_rules()
    except (SpacingError, kit.KitError) as error:
        print(f"wide spacing: FAIL {error}")
        return 1
    for rule in rules:
        print(f"wide spacing: {rule.name} asks {rule.space:g} um beside a line wider than {rule.width:g} um "
              f"over a run of more than {rule.run:g} um")

    for path, cell_name in cells:
        print(f"wide spacing: checking {cell_name}")
        try:
            found = findings(path, cell_name, rules)
        except SpacingError as error:
            print(f"wide spacing: FAIL {error}")
            status = 1
            continue
        for finding in found:
            print(f"wide spacing: FAIL {cell_name} {finding.rule} {finding.space:.3f} um at "
                  f"({finding.x:.3f}, {finding.y:.3f})")
        if found:
            status = 1
        else:
            print(f"wide spacing: PASS {cell_name} keeps every space of {rules[0].name} to {rules[-1].name}")
    return status
