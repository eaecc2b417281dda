# Common-centroid input pair layout

import pathlib

import gdstk

from . import devices, layers
from .geometry import Drawing, move_to_origin, shapes_on, snap

# Unit order of each row: the gate on inp is A, the gate on inn is B
ROWS = ("ABBA", "BAAB")

UNIT_GAP = 0.44
BUS_WIDTH = 0.70
CHANNEL_HALF = 1.40
GATE_LINE_WIDTH = 0.40
GATE_LINE_OFFSET = 0.15
STRAP_WIDTH = 0.60
RING_WIDTH = 0.50
DEVICE_TO_RING = 1.00
RING_TO_WELL_EDGE = 0.70
PSD_OVER_RING = 0.10
PSD_OVER_DEVICE_SIDE = 0.18
PSD_OVER_DEVICE_END = 0.40
OXIDE_OVER_RING = 0.40
PIN_LENGTH = 0.80
PIN_BEYOND_RING = 1.10
LANDING_HALF = 0.145
TAIL_ZONE = 2.00
DRAIN_ZONE = 3.10
TAIL_STRAP_OFFSET = 1.40
DRAIN_STRAP_OFFSETS = {"dp": 0.80, "dn": 1.90}

NETS = {"A": ("inp", "dp"), "B": ("inn", "dn")}


class Row:
    def __init__(self, pattern, mirrored, origin_y, finger_width):
        self.pattern = pattern
        self.mirrored = mirrored
        self.origin_y = origin_y
        self.finger_width = finger_width

    def y(self, offset):
        # Turn a height above the row's outer diffusion edge into a y
        if self.mirrored:
            return self.origin_y + self.finger_width - offset
        return self.origin_y + offset

    def span(self, low, high):
        return tuple(sorted((self.y(low), self.y(high))))


def device_geometry(cell):
    activ = max(shapes_on(cell, layers.ACTIV), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
    return {"activ": activ, "strips": shapes_on(cell, layers.METAL1), "fingers": shapes_on(cell, layers.GATPOLY)}


def build(sizing, work_folder):
    pair = sizing["pair"]
    suffix = sizing["suffix"]
    name = "fc_pair" + suffix
    finger_width = pair["finger_width_um"]
    length = pair["length_um"]
    fingers = pair["fingers_by_device"]
    if finger_width < 4:
        raise RuntimeError(f"the pair's three buses need fingers of at least 4 um, not {finger_width:g} um")

    # One unit cell for each device, so that each may have its own number of fingers
    unit_names = {letter: f"{name}_unit{letter.lower()}" for letter in NETS}
    dummy_name = f"{name}_dummy"
    cells = devices.make([devices.pmos_hv(unit_names[letter], finger_width, length, fingers[letter])
                          for letter in NETS] + [devices.pmos_hv(dummy_name, finger_width, length, 1)], work_folder)
    unit_cells = {letter: cells[unit_name] for letter, unit_name in unit_names.items()}
    dummy_cell = cells[dummy_name]
    units = {letter: device_geometry(cell) for letter, cell in unit_cells.items()}
    dummy = device_geometry(dummy_cell)
    for letter, unit in units.items():
        if len(unit["strips"]) != fingers[letter] + 1 or len(unit["fingers"]) != fingers[letter]:
            raise RuntimeError(f"pmosHV drew {len(unit['fingers'])} fingers and {len(unit['strips'])} "
                               f"diffusion strips for ng={fingers[letter]}")

    top = gdstk.Cell(name)
    draw = Drawing(top)

    # Row placement: dummy, four units, dummy
    dummy_width = dummy["activ"][2] - dummy["activ"][0]
    row_origin = [0.0, snap(finger_width + 2 * CHANNEL_HALF)]
    rows = [Row(ROWS[index], index == 1, row_origin[index], finger_width) for index in range(2)]

    placements = []
    for row in rows:
        x = 0.0
        slots = [("dummy", None)] + [("unit", letter) for letter in row.pattern] + [("dummy", None)]
        for kind, letter in slots:
            geometry = units[letter] if kind == "unit" else dummy
            cell = unit_cells[letter] if kind == "unit" else dummy_cell
            width = geometry["activ"][2] - geometry["activ"][0] if kind == "unit" else dummy_width
            offset_x = snap(x - geometry["activ"][0])
            if row.mirrored:
                origin = (offset_x, snap(row.origin_y + finger_width + geometry["activ"][1]))
                top.add(gdstk.Reference(cell, origin, x_reflection=True))
            else:
                origin = (offset_x, snap(row.origin_y - geometry["activ"][1]))
                top.add(gdstk.Reference(cell, origin))
            strips = [(snap(box[0] + offset_x), snap(box[2] + offset_x)) for box in geometry["strips"]]
            poly = [(snap(box[0] + offset_x), snap(box[2] + offset_x)) for box in geometry["fingers"]]
            placements.append({"row": row, "kind": kind, "letter": letter, "x0": snap(x),
                               "x1": snap(x + width), "strips": strips, "poly": poly})
            x += width + UNIT_GAP
    array_x0 = 0.0
    array_x1 = max(place["x1"] for place in placements)

    # Merge the devices' p+ implant along each row, since the units sit closer than its spacing
    for row in rows:
        low, high = row.span(-PSD_OVER_DEVICE_END, finger_width + PSD_OVER_DEVICE_END)
        draw.rect(layers.PSD, array_x0 - PSD_OVER_DEVICE_SIDE, low, array_x1 + PSD_OVER_DEVICE_SIDE, high)

    # Bus heights above each row's outer diffusion edge
    bus_centre = {"dp": finger_width * 5 / 6, "dn": finger_width / 2, "tail": finger_width / 6}

    def bus(row, net):
        return row.span(bus_centre[net] - BUS_WIDTH / 2, bus_centre[net] + BUS_WIDTH / 2)

    # Gate lines in the channel between the rows
    channel_centre = snap(finger_width + CHANNEL_HALF)
    gate_line = {
        "inp": (channel_centre - GATE_LINE_OFFSET - GATE_LINE_WIDTH, channel_centre - GATE_LINE_OFFSET),
        "inn": (channel_centre + GATE_LINE_OFFSET, channel_centre + GATE_LINE_OFFSET + GATE_LINE_WIDTH),
    }

    # Gate bars, contacts and the drain and source vias of every placed device
    for place in placements:
        row = place["row"]
        poly_x0, poly_x1 = place["poly"][0][0], place["poly"][-1][1]
        bar_low, bar_high = row.span(finger_width + 0.18, finger_width + 0.53)
        draw.rect(layers.GATPOLY, poly_x0, bar_low, poly_x1, bar_high)
        metal_low, metal_high = row.span(finger_width + 0.25, finger_width + 0.51)
        draw.rect(layers.METAL1, poly_x0, metal_low, poly_x1, metal_high)
        draw.contacts(poly_x0 + layers.CONT_POLY_ENCLOSURE, metal_low + layers.CONT_METAL1_END,
                      poly_x1 - layers.CONT_POLY_ENCLOSURE, metal_high - layers.CONT_METAL1_END)

        if place["kind"] == "dummy":
            # Tie the dummy's gate and both strips to the tail bus
            low, high = row.span(finger_width - 0.3, finger_width + 0.51)
            draw.rect(layers.METAL1, place["strips"][0][0], metal_low, place["strips"][-1][1], metal_high)
            for strip in place["strips"]:
                draw.rect(layers.METAL1, strip[0], low, strip[1], high)
                landing(draw, strip, bus(row, "tail"))
            continue

        gate_net, drain_net = NETS[place["letter"]]
        for index, strip in enumerate(place["strips"]):
            landing(draw, strip, bus(row, "tail" if index % 2 == 0 else drain_net))

        # Gate stub from the bar to its gate line, left in the lower row and right in the upper one
        fraction = 0.25 if not row.mirrored else 0.75
        stub_x = snap(poly_x0 + (poly_x1 - poly_x0) * fraction)
        line_low, line_high = gate_line[gate_net]
        via_low = snap((line_low + line_high) / 2 - layers.VIA_SIZE / 2 - layers.VIA_METAL_END)
        via_high = snap(via_low + layers.VIA_SIZE + 2 * layers.VIA_METAL_END)
        stub_x0, stub_x1 = stub_x - LANDING_HALF, stub_x + LANDING_HALF
        draw.rect(layers.METAL1, stub_x0, min(metal_low, via_low), stub_x1, max(metal_high, via_high))
        draw.via1(stub_x0, via_low, stub_x1, via_high)

    # Rings around the array, the straps beside it and the pins
    ring_inner = (array_x0 - TAIL_ZONE, -DEVICE_TO_RING,
                  array_x1 + DRAIN_ZONE, rows[1].origin_y + finger_width + DEVICE_TO_RING)

    tail_strap = (array_x0 - TAIL_STRAP_OFFSET, array_x0 - TAIL_STRAP_OFFSET + STRAP_WIDTH)
    drain_strap = {net: (array_x1 + offset, array_x1 + offset + STRAP_WIDTH)
                   for net, offset in DRAIN_STRAP_OFFSETS.items()}

    rings = ring_boxes(ring_inner)
    for row in rows:
        low, high = bus(row, "tail")
        draw.rect(layers.METAL2, rings["n_tap"][0], low, rings["n_tap"][2], high)
        draw.via2(tail_strap[0], low, tail_strap[1], high)
        for net in ("dp", "dn"):
            low, high = bus(row, net)
            draw.rect(layers.METAL2, array_x0, low, drain_strap[net][1], high)
            draw.via2(drain_strap[net][0], low, drain_strap[net][1], high)

    for net, (low, high) in gate_line.items():
        draw.rect(layers.METAL2, rings["p_tap"][0] - PIN_BEYOND_RING, low, array_x1, high)

    draw.rect(layers.NWELL, *rings["well"])
    draw_rings(draw, rings, [bus(row, "tail") for row in rows])

    # Pins: gates on the left edge, drains and tail on the top edge, vss on the substrate ring
    edge_left = rings["p_tap"][0] - PIN_BEYOND_RING
    for net, (low, high) in gate_line.items():
        draw.pin(net, "Metal2", edge_left, low, edge_left + PIN_LENGTH, high)
    edge_top = rings["p_tap"][3] + PIN_BEYOND_RING
    strap_bottom = bus(rows[0], "tail")[0]
    draw.rect(layers.METAL3, tail_strap[0], strap_bottom, tail_strap[1], edge_top)
    draw.pin("tail", "Metal3", tail_strap[0], edge_top - PIN_LENGTH, tail_strap[1], edge_top)
    for net, (x0, x1) in drain_strap.items():
        draw.rect(layers.METAL3, x0, bus(rows[0], net)[0], x1, edge_top)
        draw.pin(net, "Metal3", x0, edge_top - PIN_LENGTH, x1, edge_top)
    middle = (ring_inner[0] + ring_inner[2]) / 2
    bottom = rings["p_tap"][1]
    draw.pin("vss", "Metal1", middle - 1.0, bottom, middle + 1.0, bottom + RING_WIDTH)

    # Thick oxide over everything inside the outer ring, and the boundary
    draw.rect(layers.THICK_GATE_OX, *grow(rings["p_tap"], OXIDE_OVER_RING))
    (x0, y0), (x1, y1) = top.bounding_box()
    draw.rect(layers.BOUNDARY, x0, y0, x1, y1)
    move_to_origin(top)

    library = gdstk.Library(name, unit=1e-6, precision=1e-9)
    library.add(top, *unit_cells.values(), dummy_cell)
    return library


def landing(draw, strip, span):
    # Land a diffusion strip on a Metal2 bus through a widened Metal1 pad
    centre = (strip[0] + strip[1]) / 2
    draw.via1(centre - LANDING_HALF, span[0], centre + LANDING_HALF, span[1])


def grow(box, distance):
    return (box[0] - distance, box[1] - distance, box[2] + distance, box[3] + distance)


def ring_boxes(inner):
    # Outer edges of the n-tap ring, its well and the p-tap ring outside the well
    n_tap = grow(inner, RING_WIDTH)
    well = grow(n_tap, RING_TO_WELL_EDGE)
    p_tap = grow(well, RING_TO_WELL_EDGE + RING_WIDTH)
    return {"n_tap": n_tap, "well": well, "p_tap": p_tap}


def draw_rings(draw, rings, tail_buses):
    # Guard rings, and the tail buses tied to the n-tap ring at both ends
    tap_ring(draw, rings["n_tap"], p_type=False)
    tap_ring(draw, rings["p_tap"], p_type=True)
    left, right = rings["n_tap"][0], rings["n_tap"][2]
    for low, high in tail_buses:
        draw.via1(left, low, left + RING_WIDTH, high)
        draw.via1(right - RING_WIDTH, low, right, high)


def tap_ring(draw, outer, p_type):
    x0, y0, x1, y1 = outer
    width = RING_WIDTH
    sides = [
        (x0, y0, x1, y0 + width, True),
        (x0, y1 - width, x1, y1, True),
        (x0, y0, x0 + width, y1, False),
        (x1 - width, y0, x1, y1, False),
    ]
    enclosure = layers.CONT_ACTIV_ENCLOSURE + 0.10
    for left, bottom, right, top, horizontal in sides:
        draw.rect(layers.ACTIV, left, bottom, right, top)
        draw.rect(layers.METAL1, left, bottom, right, top)
        if p_type:
            draw.rect(layers.PSD, left - PSD_OVER_RING, bottom - PSD_OVER_RING,
                      right + PSD_OVER_RING, top + PSD_OVER_RING)
        if horizontal:
            draw.contacts(left + enclosure, bottom + enclosure, right - enclosure, top - enclosure)
        else:
            # Keep clear of the corner contacts that the horizontal sides carry
            draw.contacts(left + enclosure, bottom + width + 0.1, right - enclosure, top - width - 0.1)


def write(sizing, folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    library = build(sizing, folder / "devices")
    name = "fc_pair" + sizing["suffix"]
    path = folder / f"{name}.gds"
    library.write_gds(str(path))
    return path
