# Folded-cascode core layout

import math
import pathlib

import gdstk

from . import devices, layers, pair
from .geometry import Drawing, frame, labelled_pins, library_of, snap
from .pair import device_geometry, grow, landing, tap_ring

PORTS = ("vdd", "vss", "inp", "inn", "outp", "outn", "ibias", "cmc", "vrep")

# Devices of fc_core as the template connects them: instance, sizing role, kind, drain, gate, source
DEVICES = (
    ("xtail", "tail", "pmos", "tail", "vbp", "vdd"),
    ("xsource_p", "source", "pmos", "sp", "vbp", "vdd"),
    ("xsource_n", "source", "pmos", "sn", "vbp", "vdd"),
    ("xpcascode_p", "pcascode", "pmos", "outp", "vbpc", "sp"),
    ("xpcascode_n", "pcascode", "pmos", "outn", "vbpc", "sn"),
    ("xncascode_p", "ncascode", "nmos", "outp", "vbnc", "dn"),
    ("xncascode_n", "ncascode", "nmos", "outn", "vbnc", "dp"),
    ("xsink_p", "sink", "nmos", "dn", "ibias", "vss"),
    ("xsink_n", "sink", "nmos", "dp", "ibias", "vss"),
    ("xsink_cmc_p", "sink_cmc", "nmos", "dn", "cmc", "vss"),
    ("xsink_cmc_n", "sink_cmc", "nmos", "dp", "cmc", "vss"),
    ("xreference_cascode", "bias_ncascode", "nmos", "ibias", "vbnc", "reference"),
    ("xreference", "bias_n", "nmos", "reference", "ibias", "vss"),
    ("xbias_vbp_sink_cascode", "bias_ncascode", "nmos", "vbp", "vbnc", "bias_vbp_n"),
    ("xbias_vbp_sink", "bias_n", "nmos", "bias_vbp_n", "ibias", "vss"),
    ("xbias_vbp_cascode", "bias_pcascode", "pmos", "vbp", "vbpc", "bias_vbp_p"),
    ("xbias_vbp", "bias_p", "pmos", "bias_vbp_p", "vbp", "vdd"),
    ("xbias_vbpc_sink_cascode", "bias_ncascode", "nmos", "vbpc", "vbnc", "bias_vbpc_n"),
    ("xbias_vbpc_sink", "bias_n", "nmos", "bias_vbpc_n", "ibias", "vss"),
    ("xbias_vbpc_diode", "diode_p", "pmos", "vbpc", "vbpc", "vdd"),
    ("xbias_vbnc_source", "bias_p", "pmos", "bias_vbnc_p", "vbp", "vdd"),
    ("xbias_vbnc_cascode", "bias_pcascode", "pmos", "vbnc", "vbpc", "bias_vbnc_p"),
    ("xbias_vbnc_diode", "diode_n", "nmos", "vbnc", "vbnc", "vss"),
    ("xreplica_source", "bias_p", "pmos", "bias_vrep_p", "vbp", "vdd"),
    ("xreplica_source_cascode", "bias_pcascode", "pmos", "vrep", "vbpc", "bias_vrep_p"),
    ("xreplica_cascode", "bias_ncascode", "nmos", "vrep", "vbnc", "replica"),
    ("xreplica", "bias_n", "nmos", "replica", "vrep", "vss"),
)

HOLD = ("xreplica_hold", "hold", "vrep", "vss")

# Rows from the top of the cell down, the input pair between the PMOS and the NMOS rows. Each row names its
# devices by a letter; devices at mirrored places in the list are the row's matched pairs.
ROWS = (
    ("pmos_sources", (("P", "xsource_p"), ("T", "xtail"), ("N", "xsource_n"))),
    ("pmos_cascodes", (("P", "xpcascode_p"), ("N", "xpcascode_n"))),
    ("pmos_bias_sources", (("V", "xbias_vbp"), ("C", "xbias_vbnc_source"), ("R", "xreplica_source"))),
    ("pmos_bias_cascodes", (("V", "xbias_vbp_cascode"), ("C", "xbias_vbnc_cascode"),
                            ("R", "xreplica_source_cascode"))),
    ("pmos_diode", (("D", "xbias_vbpc_diode"),)),
    ("pair", ()),
    ("nmos_cascodes", (("P", "xncascode_p"), ("N", "xncascode_n"))),
    ("nmos_sinks", (("P", "xsink_p"), ("C", "xsink_cmc_p"), ("D", "xsink_cmc_n"), ("N", "xsink_n"))),
    ("nmos_bias_cascodes", (("F", "xreference_cascode"), ("V", "xbias_vbp_sink_cascode"),
                            ("C", "xbias_vbpc_sink_cascode"), ("R", "xreplica_cascode"))),
    ("nmos_bias_sinks", (("F", "xreference"), ("V", "xbias_vbp_sink"), ("C", "xbias_vbpc_sink"),
                         ("R", "xreplica"))),
    ("nmos_diode", (("D", "xbias_vbnc_diode"),)),
)

# The kit's MOS PCells take at most 100 gates
MAX_UNIT_FINGERS = 100

# Fold a row longer than this into an odd number of stacked sub-rows
FOLD_LENGTH = 200.0

UNIT_GAP = 0.44
BUS_WIDTH = 0.70
BUS_GAP = 0.30
GATE_LINE_START = 1.00
GATE_LINE_WIDTH = 0.40
GATE_LINE_PITCH = 0.90
SIDE_CLEAR = 1.00
DEVICE_TO_RING = 1.00
LINE_TO_RING = 0.80
RING_WIDTH = pair.RING_WIDTH
WELL_OVER_RING = 0.70
ROW_GAP = 2.50
OXIDE_OVER_RING = 0.40
REGION_CLEAR = 2.00
TRACK_WIDTH = 0.60
RAIL_TRACK_WIDTH = 3.00
TRACK_SPACE = 0.60
JUNCTION_WIDTH = 0.60
JUNCTION_PITCH = 1.20
CAPACITOR_GAP = 3.00
STACK_SIZE = 1.20
TOP_VIA_PAD = 1.60
ISLAND_GAP = 1.00
PLATE_TAB_HEIGHT = 2.00
PIN_LENGTH = 0.80
RING_TIE_LENGTH = 3.00


class LayoutError(RuntimeError):
    pass


def device_table():
    return {instance: {"instance": instance, "role": role, "kind": kind, "drain": drain, "gate": gate,
                       "source": source}
            for instance, role, kind, drain, gate, source in DEVICES}


def size_of(sizing, role, instance):
    sizes = sizing.get("devices", {})
    if role not in sizes:
        raise LayoutError(f"the sizing has no size for {role}, which {instance} needs")
    size = sizes[role]
    fingers = size.get("fingers")
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise LayoutError(f"{instance} has {fingers!r} fingers in the sizing ({role}), which can't be split "
                          f"into units")
    width = size["finger_width_um"]
    if abs(width * fingers - size["w_um"]) > 1e-6 * size["w_um"]:
        raise LayoutError(f"{instance}: {fingers} fingers of {width:g} um don't make the sizing's "
                          f"w = {size['w_um']:g} um ({role})")
    return {"fingers": fingers, "finger_width_um": width, "length_um": size["l_um"]}


def unit_fingers(counts):
    # Pick the largest common unit that gives every device an even number of units, then one that
    # gives every device two units at least, then the largest common unit
    common = math.gcd(*counts)
    divisors = [value for value in range(min(common, MAX_UNIT_FINGERS), 0, -1) if common % value == 0]
    for accept in (lambda units: units % 2 == 0, lambda units: units >= 2):
        for value in divisors:
            if all(accept(count // value) for count in counts):
                return value
    return divisors[0]


def unit_order(letters, units):
    # Spread half of each device's units evenly over the left half, mirror them into the right
    # half and put each odd unit at the centre in the order of the row's letters
    left = []
    for index, letter in enumerate(letters):
        half = units[letter] // 2
        left += [((step + 0.5) / half, index, letter) for step in range(half)]
    left = [letter for _, _, letter in sorted(left)]
    odd = [letter for letter in letters if units[letter] % 2]
    return left + odd + left[::-1]


def fold_count(length):
    # Take the least odd number of sub-rows that keeps each within the fold length
    count = max(1, math.ceil(length / FOLD_LENGTH))
    return count if count % 2 else count + 1


def fold(order, count):
    # Cut a mirrored order into count pieces of mirrored sizes, so that piece i is piece count-1-i
    # read backwards and every matched pair keeps its common centroid over the stacked sub-rows
    if count < 1 or count % 2 == 0 or count > len(order):
        raise LayoutError(f"can't fold {len(order)} units into {count} sub-rows")
    base, extra = divmod(len(order), count)
    sizes = [base] * count
    if extra % 2:
        sizes[count // 2] += 1
    for index in range(extra // 2):
        sizes[index] += 1
        sizes[count - 1 - index] += 1
    pieces = []
    start = 0
    for size in sizes:
        pieces.append(order[start:start + size])
        start += size
    return pieces


def plan(sizing):
    # Rows with their devices, unit size and unit order, checked against the sizing
    table = device_table()
    rows = []
    for name, members in ROWS:
        if not members:
            rows.append({"name": name, "devices": {}, "order": []})
            continue
        row_devices = {}
        for letter, instance in members:
            device = dict(table[instance])
            device |= size_of(sizing, device["role"], instance)
            device["letter"] = letter
            row_devices[letter] = device
        widths = {device["finger_width_um"] for device in row_devices.values()}
        if len(widths) != 1:
            raise LayoutError(f"row {name} mixes finger widths {sorted(widths)}")
        fingers = unit_fingers([device["fingers"] for device in row_devices.values()])
        units = {letter: device["fingers"] // fingers for letter, device in row_devices.items()}
        order = unit_order([letter for letter, _ in members], units)
        rows.append({"name": name, "kind": row_devices[members[0][0]]["kind"], "devices": row_devices,
                     "unit_fingers": fingers, "units": units, "order": order,
                     "finger_width_um": widths.pop()})
    drawn = [device["instance"] for row in rows for device in row["devices"].values()]
    missing = sorted(set(table) - set(drawn))
    if missing or len(drawn) != len(set(drawn)):
        raise LayoutError(f"the rows don't hold every core device once: missing {missing}")
    return rows


def cell_requests(name, rows, sizing):
    # One unit cell per device and one dummy cell per row, the capacitor last
    requests = []
    for row in rows:
        if not row["devices"]:
            continue
        maker = devices.pmos_hv if row["kind"] == "pmos" else devices.nmos_hv
        for device in row["devices"].values():
            device["cell"] = f"{name}_{device['instance'][1:]}"
            requests.append(maker(device["cell"], device["finger_width_um"], device["length_um"],
                                  row["unit_fingers"]))
        end_device = row["devices"][row["order"][0]]
        row["dummy_cell"] = f"{name}_{row['name']}_dummy"
        requests.append(maker(row["dummy_cell"], row["finger_width_um"], end_device["length_um"], 1))
    side = sizing.get("capacitor_sides_um", {}).get(HOLD[1])
    if side is None:
        raise LayoutError(f"the sizing has no side for {HOLD[1]}, which {HOLD[0]} needs")
    requests.append(devices.cmim(f"{name}_hold", side, side))
    return requests


class Tracks:
    # Vertical Metal3 tracks of the routing region, one for each net, and their via2 joints
    def __init__(self, right):
        self.next_right = right
        self.boxes = {}
        self.joints = []
        for net in PORTS:
            self.x(net)

    def x(self, net):
        # Give a net its track on first use, left of every track so far
        if net not in self.boxes:
            width = RAIL_TRACK_WIDTH if net in ("vdd", "vss") else TRACK_WIDTH
            x1 = snap(self.next_right)
            self.boxes[net] = (snap(x1 - width), x1)
            self.next_right = x1 - width - TRACK_SPACE
        return self.boxes[net]

    def join(self, draw, net, low, high, right):
        # Run a Metal2 line from the net's track to x = right, with a via2 on the track
        x0, x1 = self.x(net)
        draw.rect(layers.METAL2, x0, low, right, high)
        draw.via2(x0, low, x1, high)
        self.joints.append((net, low, high))


def slot_cells(row):
    # Cell of each place of a row, a dummy at both ends
    return [row["dummy_cell"]] + [row["devices"][letter]["cell"] for letter in row["order"]] + [row["dummy_cell"]]


def row_length(row, geometry):
    # Length of a row's units and dummies with the gaps between them
    widths = [geometry[cell]["activ"][2] - geometry[cell]["activ"][0] for cell in slot_cells(row)]
    return sum(widths) + UNIT_GAP * (len(widths) - 1)


def gate_bar(draw, poly_x0, poly_x1, edge, face=1):
    # Join a unit's gate fingers with poly beyond its diffusion's edge, above it or with face -1 below it,
    # contacted to Metal1, and give the Metal1's span
    poly_low, poly_high = sorted((edge + face * 0.18, edge + face * 0.53))
    draw.rect(layers.GATPOLY, poly_x0, poly_low, poly_x1, poly_high)
    metal_low, metal_high = sorted((snap(edge + face * 0.25), snap(edge + face * 0.51)))
    draw.rect(layers.METAL1, poly_x0, metal_low, poly_x1, metal_high)
    draw.contacts(poly_x0 + layers.CONT_POLY_ENCLOSURE, metal_low + layers.CONT_METAL1_END,
                  poly_x1 - layers.CONT_POLY_ENCLOSURE, metal_high - layers.CONT_METAL1_END)
    return metal_low, metal_high


def draw_row(draw, top, row, cells, geometry, origin_y, tracks, x_start=0.0):
    # Place a row of units between two dummies, bottom diffusion edge at origin_y, gates at the top
    width = row["finger_width_um"]
    slots = [None] + row["order"] + [None]
    placements = []
    x = x_start
    for letter, cell_name in zip(slots, slot_cells(row)):
        shape = geometry[cell_name]
        offset_x = snap(x - shape["activ"][0])
        top.add(gdstk.Reference(cells[cell_name], (offset_x, snap(origin_y - shape["activ"][1]))))
        strips = [(snap(box[0] + offset_x), snap(box[2] + offset_x)) for box in shape["strips"]]
        poly = [(snap(box[0] + offset_x), snap(box[2] + offset_x)) for box in shape["fingers"]]
        unit_width = shape["activ"][2] - shape["activ"][0]
        placements.append({"letter": letter, "x0": snap(x), "x1": snap(x + unit_width), "strips": strips,
                           "poly": poly})
        x += unit_width + UNIT_GAP
    array_x1 = placements[-1]["x1"]

    # Buses over the diffusion, one for each drain and source net, the row's rail lowest
    rail = "vdd" if row["kind"] == "pmos" else "vss"
    bus_nets = []
    for letter in row["order"]:
        device = row["devices"][letter]
        for net in (device["source"], device["drain"]):
            if net not in bus_nets:
                bus_nets.append(net)
    bus_nets.sort(key=lambda net: net != rail)

    # Put the rail between the last two buses. In the sink row these are the two sides' fold nodes and in the
    # source row their source nodes, which it then shields from each other along the whole row.
    if len(bus_nets) >= 3 and rail in bus_nets:
        others = [net for net in bus_nets if net != rail]
        bus_nets = others[:-1] + [rail] + others[-1:]
    pitch = width / len(bus_nets)
    bus_width = min(BUS_WIDTH, pitch - BUS_GAP)
    if bus_width < 2 * layers.VIA_METAL_END + layers.VIA_SIZE:
        raise LayoutError(f"row {row['name']}: {len(bus_nets)} buses don't fit on {width:g} um fingers")
    bus = {net: (snap(origin_y + pitch * (index + 0.5) - bus_width / 2),
                 snap(origin_y + pitch * (index + 0.5) + bus_width / 2))
           for index, net in enumerate(bus_nets)}

    # Gate lines above the gate bars, one for each gate net of the units, at the places of the whole row's
    present = {row["devices"][letter]["gate"] for letter in row["order"]}
    gate_line = {}
    for index, net in enumerate(gate_nets(row)):
        centre = origin_y + width + GATE_LINE_START + index * GATE_LINE_PITCH
        if net in present:
            gate_line[net] = (snap(centre - GATE_LINE_WIDTH / 2), snap(centre + GATE_LINE_WIDTH / 2))
    top_line = snap(origin_y + width + GATE_LINE_START + (len(gate_nets(row)) - 1) * GATE_LINE_PITCH
                    + GATE_LINE_WIDTH / 2)

    # Gate bars, dummies on the rail, strips on their buses and gate stubs on their lines
    for place in placements:
        poly_x0, poly_x1 = place["poly"][0][0], place["poly"][-1][1]
        metal_low, metal_high = gate_bar(draw, poly_x0, poly_x1, origin_y + width)

        if place["letter"] is None:
            # Tie the dummy's gate and strips to the ring beside it, which is on the rail
            outer_x = x_start - SIDE_CLEAR if place is placements[0] else array_x1 + SIDE_CLEAR
            draw.rect(layers.METAL1, min(place["strips"][0][0], outer_x), metal_low,
                      max(place["strips"][-1][1], outer_x), metal_high)
            for strip in place["strips"]:
                draw.rect(layers.METAL1, strip[0], origin_y + width - 0.3, strip[1], metal_high)
            continue

        device = row["devices"][place["letter"]]
        for index, strip in enumerate(place["strips"]):
            landing(draw, strip, bus[device["source"] if index % 2 == 0 else device["drain"]])

        stub_x = snap((poly_x0 + poly_x1) / 2)
        line_low, line_high = gate_line[device["gate"]]
        via_low = snap((line_low + line_high) / 2 - layers.VIA_SIZE / 2 - layers.VIA_METAL_END)
        via_high = snap(via_low + layers.VIA_SIZE + 2 * layers.VIA_METAL_END)
        draw.rect(layers.METAL1, stub_x - pair.LANDING_HALF, metal_low, stub_x + pair.LANDING_HALF, via_high)
        draw.via1(stub_x - pair.LANDING_HALF, via_low, stub_x + pair.LANDING_HALF, via_high)

    # Tap ring, and the n-well of a PMOS row
    inner = (x_start - SIDE_CLEAR, origin_y - DEVICE_TO_RING, array_x1 + SIDE_CLEAR, top_line + LINE_TO_RING)
    ring = grow(inner, RING_WIDTH)
    tap_ring(draw, ring, p_type=row["kind"] == "nmos")
    outer = ring
    if row["kind"] == "pmos":
        outer = grow(ring, WELL_OVER_RING)
        draw.rect(layers.NWELL, *outer)
        draw.rect(layers.PSD, x_start - pair.PSD_OVER_DEVICE_SIDE, origin_y - pair.PSD_OVER_DEVICE_END,
                  array_x1 + pair.PSD_OVER_DEVICE_SIDE, origin_y + width + pair.PSD_OVER_DEVICE_END)

    # Buses and gate lines out to the routing region, the rail onto the ring at both ends
    for net, (low, high) in bus.items():
        tracks.join(draw, net, low, high, ring[2] if net == rail else array_x1)
    for net, (low, high) in gate_line.items():
        tracks.join(draw, net, low, high, array_x1)
    if rail in bus:
        draw.via1(ring[0], bus[rail][0], ring[0] + RING_WIDTH, bus[rail][1])
        draw.via1(ring[2] - RING_WIDTH, bus[rail][0], ring[2], bus[rail][1])

    # Strap a rail bus that carries current with Metal3 over it and Metal4 and Metal5 over the
    # whole diffusion, Metal4 and Metal5 running on to the rail's track. On its 0.7 um Metal2 bus
    # alone the longest source row would drop about 130 mV to its far end.
    if rail in bus:
        low, high = bus[rail]
        track_x0, track_x1 = tracks.x(rail)
        draw.rect(layers.METAL3, x_start, low, array_x1, high)
        draw.rect(layers.METAL4, track_x0, origin_y, array_x1, origin_y + width)
        draw.rect(layers.METAL5, track_x0, origin_y, array_x1, origin_y + width)
        margin = layers.VIA_METAL_END
        for cut in (layers.VIA2, layers.VIA3, layers.VIA4):
            draw.cut_array(cut, layers.VIA_SIZE, layers.VIA_SPACE, x_start + margin, low + margin,
                           array_x1 - margin, high - margin)
        draw.via(layers.METAL3, layers.VIA3, layers.METAL4, track_x0, low, track_x1, high)
        draw.via(layers.METAL4, layers.VIA4, layers.METAL5, track_x0, low, track_x1, high)

    # Tie the ring to the rail's track along its lower side, which no bus crosses
    draw.via1(ring[0], ring[1], ring[0] + RING_TIE_LENGTH, ring[1] + RING_WIDTH)
    tracks.join(draw, rail, ring[1], ring[1] + RING_WIDTH, ring[0] + RING_TIE_LENGTH)
    return outer


def gate_nets(row):
    # Gate nets of a row in the order of its units, those of the whole row for a sub-row
    if "gate_nets" in row:
        return row["gate_nets"]
    found = []
    for letter in row["order"]:
        if row["devices"][letter]["gate"] not in found:
            found.append(row["devices"][letter]["gate"])
    return found


def fold_row(row, geometry):
    # Sub-rows of a row, each centred on the row's axis. Every sub-row keeps a place for each of the whole row's
    # gate lines, so that the sub-rows are of one height and stack symmetrically about the middle one.
    pieces = fold(row["order"], fold_count(row_length(row, geometry)))
    sub_rows = [dict(row, order=piece, name=f"{row['name']}_{index + 1}", gate_nets=gate_nets(row))
                for index, piece in enumerate(pieces)]
    longest = max(row_length(sub_row, geometry) for sub_row in sub_rows)
    for sub_row in sub_rows:
        sub_row["x_start"] = snap((longest - row_length(sub_row, geometry)) / 2)
    return sub_rows


def row_height(row):
    # Height of a row's outer edge above its diffusion's lower edge, before it is drawn
    width = row["finger_width_um"]
    top_line = width + GATE_LINE_START + (len(gate_nets(row)) - 1) * GATE_LINE_PITCH + GATE_LINE_WIDTH / 2
    margin = RING_WIDTH + (WELL_OVER_RING if row["kind"] == "pmos" else 0)
    return snap(top_line + LINE_TO_RING + margin)


def pair_pins(cell):
    # Pin boxes of the drawn pair, by net
    pins = {}
    for name, metal, under in labelled_pins(cell):
        for (x0, y0), (x1, y1) in under:
            pins[name] = (metal, (x0, y0, x1, y1))
    return pins


def draw_pair(draw, top, pair_cell, left, band_top, tracks):
    # Place the drawn pair, its gates out to the left and its drains and tail up to Metal2 junctions
    (x0, y0), (x1, y1) = pair_cell.bounding_box()
    junction_nets = ("tail", "dp", "dn")
    height = y1 - y0
    junction_room = JUNCTION_PITCH * (len(junction_nets) + 1)
    origin = (snap(left - x0), snap(band_top - junction_room - height - y0))
    top.add(gdstk.Reference(pair_cell, origin))
    pins = {net: (metal, (box[0] + origin[0], box[1] + origin[1], box[2] + origin[0], box[3] + origin[1]))
            for net, (metal, box) in pair_pins(pair_cell).items()}
    for net in ("inp", "inn"):
        _, box = pins[net]
        tracks.join(draw, net, box[1], box[3], box[0] + 0.1)

    straps = sorted(junction_nets, key=lambda net: pins[net][1][0])
    for index, net in enumerate(straps):
        _, box = pins[net]
        low = snap(box[3] + JUNCTION_PITCH * (index + 0.5))
        draw.rect(layers.METAL3, box[0], box[1], box[2], low + JUNCTION_WIDTH)
        tracks.join(draw, net, low, low + JUNCTION_WIDTH, box[2])
        draw.via2(box[0], low, box[2], low + JUNCTION_WIDTH)

    _, box = pins["vss"]
    draw.via1(*box)
    tracks.join(draw, "vss", box[1], box[3], box[2])
    return (snap(left), snap(origin[1] + y0), snap(origin[0] + x1), snap(origin[1] + y1 + junction_room))


def draw_capacitor(draw, top, cell, left, band_top, tracks):
    # Place the hold capacitor below the rows, its plates reached through stacks on the left
    mim = [polygon.bounding_box() for polygon in cell.polygons
           if (polygon.layer, polygon.datatype) == layers.MIM][0]
    plate = [polygon.bounding_box() for polygon in cell.polygons
             if (polygon.layer, polygon.datatype) == layers.METAL5][0]
    stack_room = STACK_SIZE + ISLAND_GAP + TOP_VIA_PAD + ISLAND_GAP
    origin = (snap(left + stack_room - plate[0][0]), snap(band_top - plate[1][1]))
    top.add(gdstk.Reference(cell, origin))
    mim_x0, mim_y0 = mim[0][0] + origin[0], mim[0][1] + origin[1]
    mim_x1, mim_y1 = mim[1][0] + origin[0], mim[1][1] + origin[1]
    plate_x0 = plate[0][0] + origin[0]
    plate_y0 = plate[0][1] + origin[1]

    # Bottom plate through a Metal5 tab and a stack down to Metal2
    stack_x1 = snap(plate_x0 - ISLAND_GAP)
    stack_x0 = snap(stack_x1 - STACK_SIZE)
    low = snap(mim_y0 + 1.0)
    high = snap(low + STACK_SIZE)
    draw.rect(layers.METAL5, stack_x0, low, plate_x0 + 0.1, high)
    stack(draw, stack_x0, low, stack_x1, high)
    tracks.join(draw, "vss", low, high, stack_x1)

    # Top plate through a TopMetal1 tab, a TopVia1 onto a Metal5 island and a stack down to Metal2
    tab_high = snap(mim_y1 - 1.0)
    tab_low = snap(tab_high - PLATE_TAB_HEIGHT)
    island_x1 = snap(plate_x0 - ISLAND_GAP)
    island_x0 = snap(island_x1 - TOP_VIA_PAD - ISLAND_GAP - STACK_SIZE)
    draw.rect(layers.TOP_METAL1, island_x1 - TOP_VIA_PAD, tab_low, mim_x0 + 2.0, tab_high)
    draw.rect(layers.METAL5, island_x0, tab_low, island_x1, tab_high)
    centre_x, centre_y = island_x1 - TOP_VIA_PAD / 2, (tab_low + tab_high) / 2
    half = layers.TOP_VIA1_SIZE / 2
    draw.rect(layers.TOP_VIA1, centre_x - half, centre_y - half, centre_x + half, centre_y + half)
    stack_low = snap(centre_y - STACK_SIZE / 2)
    stack(draw, island_x0, stack_low, island_x0 + STACK_SIZE, stack_low + STACK_SIZE)
    tracks.join(draw, "vrep", stack_low, stack_low + STACK_SIZE, island_x0 + STACK_SIZE)
    return (snap(left), snap(plate_y0), snap(mim_x1), snap(band_top))


def stack(draw, x0, y0, x1, y1):
    # Via2, via3 and via4 in one box, from Metal2 up to Metal5
    draw.via2(x0, y0, x1, y1)
    draw.via(layers.METAL3, layers.VIA3, layers.METAL4, x0, y0, x1, y1)
    draw.via(layers.METAL4, layers.VIA4, layers.METAL5, x0, y0, x1, y1)


def build(sizing, work_folder, pair_cell=None):
    suffix = sizing["suffix"]
    name = "fc_core" + suffix
    rows = plan(sizing)
    work_folder = pathlib.Path(work_folder)

    # Kit cells, and the pair as pair.py draws it
    cells = devices.make(cell_requests(name, rows, sizing), work_folder / "devices")
    geometry = {cell_name: device_geometry(cell) for cell_name, cell in cells.items()
                if not cell_name.endswith("_hold")}
    for row in rows:
        for device in row["devices"].values():
            shape = geometry[device["cell"]]
            if len(shape["fingers"]) != row["unit_fingers"] or len(shape["strips"]) != row["unit_fingers"] + 1:
                raise LayoutError(f"{device['cell']}: the PCell drew {len(shape['fingers'])} fingers for "
                                  f"ng={row['unit_fingers']}")
    if pair_cell is None:
        pair_library = pair.build(sizing, work_folder / "pair")
        pair_cell = pair_library.top_level()[0]

    top = gdstk.Cell(name)
    draw = Drawing(top)
    tracks = Tracks(-REGION_CLEAR - RING_WIDTH - WELL_OVER_RING - SIDE_CLEAR)
    left_edge = -SIDE_CLEAR - RING_WIDTH - WELL_OVER_RING

    # Rows from the top down
    band_top = 0.0
    bands = []
    for row in rows:
        if not row["devices"]:
            bands.append(draw_pair(draw, top, pair_cell, left_edge, band_top, tracks))
            band_top = snap(bands[-1][1] - ROW_GAP)
            continue
        for sub_row in fold_row(row, geometry):
            origin_y = snap(band_top - row_height(sub_row))
            bands.append(draw_row(draw, top, sub_row, cells, geometry, origin_y, tracks, sub_row["x_start"]))
            band_top = snap(bands[-1][1] - ROW_GAP)
    hold_cell = cells[f"{name}_hold"]
    draw_capacitor(draw, top, hold_cell, left_edge, band_top - CAPACITOR_GAP + ROW_GAP, tracks)

    # Thick oxide over all the rows, pair included
    right = max(band[2] for band in bands)
    draw.rect(layers.THICK_GATE_OX, left_edge - OXIDE_OVER_RING, bands[-1][1] - OXIDE_OVER_RING,
              right + OXIDE_OVER_RING, bands[0][3] + OXIDE_OVER_RING)

    # Tracks from their lowest to their highest joint, ports down to the bottom edge with a pin
    (_, bottom), _ = top.bounding_box()
    spans = {}
    for net, low, high in tracks.joints:
        span = spans.get(net, (low, high))
        spans[net] = (min(span[0], low), max(span[1], high))
    for net in PORTS:
        if net not in spans:
            raise LayoutError(f"port {net} reaches no row")
    for net, (low, high) in spans.items():
        x0, x1 = tracks.x(net)
        if net in PORTS:
            low = bottom
        draw.rect(layers.METAL3, x0, low, x1, high)
    for net in PORTS:
        x0, x1 = tracks.x(net)
        draw.pin(net, "Metal3", x0, bottom, x1, bottom + PIN_LENGTH)

    frame(top)
    return library_of(top)


def write(sizing, folder, pair_path=None):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    pair_cell = None
    if pair_path is not None:
        pair_cell = gdstk.read_gds(str(pair_path)).top_level()[0]
    library = build(sizing, folder / "core_devices", pair_cell)
    path = folder / f"fc_core{sizing['suffix']}.gds"
    library.write_gds(str(path))
    return path
