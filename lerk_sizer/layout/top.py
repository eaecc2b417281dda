# Top cell of the OTA

import pathlib

import gdstk

from . import layers
from .geometry import Drawing, frame, labelled_pins, library_of, snap

# Ports in the netlist's order, and the nets the core and the CMFB share
PORTS = ("vdd", "vss", "inp", "inn", "outp", "outn", "vcm", "ibias", "phi1", "phi1b", "phi2", "phi2b")
SHARED = ("cmc", "vrep", "outp", "outn", "vdd", "vss")

# Inner nets that benches reach, labelled on metal in the top cell
INNER = ("cmc", "vrep")

CELL_GAP = 6.00
LINE_WIDTH = 0.60
RAIL_WIDTH = 3.00
LINE_SPACE = 0.80
CHANNEL_START = 1.50
PIN_LENGTH = 0.80
PORT_CLEAR = 1.50

# Height of each via2 joint, which keeps a joint on a wide rail to two rows of cuts, since a via2 array of more
# than three rows and three columns needs a wider cut space
JOINT_HEIGHT = 0.90


class LayoutError(RuntimeError):
    pass


def pins_of(cell):
    # Pin box of each labelled port of a placed cell
    found = {}
    for name, metal, under in labelled_pins(cell):
        if metal != "Metal3" or len(under) != 1:
            raise LayoutError(f"{cell.name}: port {name} is not one Metal3 pin")
        (x0, y0), (x1, y1) = under[0]
        found[name] = (x0, y0, x1, y1)
    return found


def moved(box, dx, dy):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def levels(pins, shared):
    # Upper edge of each channel line below the cells. The output that runs less far along the channel drops
    # lower by half the difference, so that both outputs' routes are equally long, since the CMFB's output pins
    # lie apart about its axis while the core's sit side by side.
    heights = {}
    top = -CHANNEL_START
    for net in ("cmc", "vrep"):
        heights[net] = top
        top -= LINE_WIDTH + LINE_SPACE
    run = {net: abs(pins["core"][net][0] - pins["cmfb"][net][0]) for net in ("outp", "outn")}
    longer, shorter = sorted(run, key=run.get, reverse=True)
    drop = snap((run[longer] - run[shorter]) / 2)
    if drop < LINE_WIDTH + LINE_SPACE:
        raise LayoutError(f"the output lines would lie {drop:g} um apart, too close to drop one below the other")
    heights[longer] = top
    heights[shorter] = snap(top - drop)
    top = heights[shorter] - LINE_WIDTH - LINE_SPACE
    for net in shared:
        if net not in heights:
            heights[net] = snap(top)
            top -= (RAIL_WIDTH if net in ("vdd", "vss") else LINE_WIDTH) + LINE_SPACE
    return heights


def route_length(pins, net, height):
    # Length of a shared net's route from the CMFB's pin down to its line, along it and up to the core's pin
    core, cmfb = pins["core"][net], pins["cmfb"][net]
    return (core[1] - height) + (cmfb[1] - height) + abs((core[0] + core[2]) / 2 - (cmfb[0] + cmfb[2]) / 2)


def build(core_cell, cmfb_cell, name):
    top = gdstk.Cell(name)
    draw = Drawing(top)

    # CMFB on the left, the core to its right, bottoms level
    (cmfb_x0, cmfb_y0), (cmfb_x1, _) = cmfb_cell.bounding_box()
    (core_x0, core_y0), _ = core_cell.bounding_box()
    cmfb_origin = (snap(-cmfb_x0), snap(-cmfb_y0))
    core_origin = (snap(cmfb_x1 - cmfb_x0 + CELL_GAP - core_x0), snap(-core_y0))
    top.add(gdstk.Reference(cmfb_cell, cmfb_origin))
    top.add(gdstk.Reference(core_cell, core_origin))
    pins = {"core": {net: moved(box, *core_origin) for net, box in pins_of(core_cell).items()},
            "cmfb": {net: moved(box, *cmfb_origin) for net, box in pins_of(cmfb_cell).items()}}
    for net in SHARED:
        for part in ("core", "cmfb"):
            if net not in pins[part]:
                raise LayoutError(f"the {part} has no port {net}")

    # Shared nets along the channel below both cells, each joined to its two pins
    heights = levels(pins, SHARED)
    for net in SHARED:
        width = RAIL_WIDTH if net in ("vdd", "vss") else LINE_WIDTH
        high = heights[net]
        low = snap(high - width)
        boxes = [pins["core"][net], pins["cmfb"][net]]
        draw.rect(layers.METAL2, min(box[0] for box in boxes), low, max(box[2] for box in boxes), high)
        for box in boxes:
            draw.rect(layers.METAL3, box[0], low, box[2], box[1] + PIN_LENGTH)
            draw.via2(box[0], snap(high - min(width, JOINT_HEIGHT)), box[2], high)
        if net in INNER:
            draw.label(net, "Metal2", (boxes[0][0] + boxes[1][2]) / 2, (low + high) / 2)
    lengths = {net: route_length(pins, net, heights[net] - LINE_WIDTH / 2) for net in ("outp", "outn")}
    if abs(lengths["outp"] - lengths["outn"]) > 2 * layers.GRID:
        raise LayoutError(f"the output routes differ in length: {lengths}")

    # Ports down past the channel to pins on the bottom edge, the core's where both cells have one
    bottom = snap(min(heights.values()) - RAIL_WIDTH - PORT_CLEAR)
    for net in PORTS:
        box = pins["core"].get(net) or pins["cmfb"].get(net)
        if box is None:
            raise LayoutError(f"no cell has the port {net}")
        draw.rect(layers.METAL3, box[0], bottom, box[2], box[1] + PIN_LENGTH)
        draw.pin(net, "Metal3", box[0], bottom, box[2], bottom + PIN_LENGTH)

    frame(top)
    return top, lengths


def write(sizing, folder):
    folder = pathlib.Path(folder)
    suffix = sizing["suffix"]
    cells = {base: gdstk.read_gds(str(folder / f"{base}{suffix}.gds")).top_level()[0]
             for base in ("fc_core", "sc_cmfb")}
    top, lengths = build(cells["fc_core"], cells["sc_cmfb"], "fc_ota" + suffix)
    path = folder / f"fc_ota{suffix}.gds"
    library_of(top).write_gds(str(path))
    return path, lengths
