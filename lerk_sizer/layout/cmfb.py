# Switched-capacitor CMFB layout

import pathlib

import gdstk

from . import devices, layers
from .geometry import Drawing, frame, library_of, snap
from .core import gate_bar
from .pair import LANDING_HALF, device_geometry, grow, landing, tap_ring

PORTS = ("vdd", "vss", "outp", "outn", "vcm", "vrep", "cmc", "phi1", "phi1b", "phi2", "phi2b")

# Vertical Metal3 tracks of the spine on the cell's axis, from left to right, None for an empty place. The nets of
# side p mirror those of side n about the axis, and cmc runs on the axis itself. The top plates' tracks sit next to
# cmc, where no bottom plate's tab crosses a channel, since their TopVia1 drops need Metal5 of their own there.
# Every femtofarad on a refresh capacitor's bottom plate loads its output like the capacitor itself, so the
# bottom plates' tracks have empty places on both sides.
SPINE = ("outp", None, "refresh_bottom_p", None, "vss", "phi1", "phi2", "vcm", "refresh_top_p", "cmc",
         "refresh_top_n", "vrep", "phi2b", "phi1b", "vdd", None, "refresh_bottom_n", None, "outn")

# Switch rows from the bottom up, and the switches of one side from the spine outwards as instance, drain, gate
# and source, SIDE standing for p or n
SWITCH_ROWS = (
    ("nmos", (("xcharge_vrep_n", "refresh_top_SIDE", "phi1", "vrep"),
              ("xshare_cmc_n", "refresh_top_SIDE", "phi2", "cmc"),
              ("xcharge_vcm_n", "refresh_bottom_SIDE", "phi1", "vcm"),
              ("xshare_out_n", "refresh_bottom_SIDE", "phi2", "outSIDE"))),
    ("pmos", (("xcharge_vcm_p", "refresh_bottom_SIDE", "phi1b", "vcm"),
              ("xshare_out_p", "refresh_bottom_SIDE", "phi2b", "outSIDE"))),
)

# Capacitor arrays from the bottom up: the units of each side in one row, A for side p and B for side n, in a
# ring of dummies. A sends both its plates into the channel above the row and B into the channel below.
ARRAYS = (
    ("refresh", "DABBAD", {"A": ("refresh_top_p", "refresh_bottom_p"), "B": ("refresh_top_n", "refresh_bottom_n")}),
    ("sense", "DABBAD", {"A": ("cmc", "outp"), "B": ("cmc", "outn")}),
)

TRACK_PITCH = 1.00
TRACK_WIDTH = 0.50
SPINE_CLEAR = 1.00
SWITCH_PITCH = 2.40
LEVEL_PITCH = 1.20
LEVEL_WIDTH = 0.40
FIRST_LEVEL = 1.20
DEVICE_TO_RING = 1.00
LEVEL_TO_RING = 0.60
RING_WIDTH = 0.50
WELL_OVER_RING = 0.70
OXIDE_OVER_RING = 0.40
PSD_OVER_DEVICE_SIDE = 0.18
PSD_OVER_DEVICE_END = 0.40
BLOCK_GAP = 3.00
PORT_DROP = 1.50
PIN_LENGTH = 0.80

# Capacitor arrays: gap between MIM edges, so that the Metal5 plates 0.6 um beyond them stay 1 um apart, and the
# channel between the row of units and a row of dummies. A TopMetal1 line keeps 1.64 um from every unit's
# TopMetal1, which the PCell draws 0.08 um or more inside the MIM.
UNIT_GAP = 2.20
PLATE_MARGIN = 0.60
TOP_LINE_START = 1.80
TOP_LINE_WIDTH = 2.00
PLATE_LINE_START = 4.40
PLATE_LINE_WIDTH = 0.60
CHANNEL = 7.00
TOP_TAB_WIDTH = 1.64
PLATE_TAB_WIDTH = 0.60
TOP_VIA_SIZE = layers.TOP_VIA1_SIZE
ISLAND_LEFT = 0.60
ISLAND_RIGHT = 1.80
TOP_VIA_OFFSET = 0.90
DUMMY_TAB_LENGTH = 2.60
DUMMY_VIA_HEIGHT = 1.90
MIM_TOP_INSET = 0.08


class LayoutError(RuntimeError):
    pass


def track_x(net):
    # Left and right edge of a net's spine track
    centre = (SPINE.index(net) - (len(SPINE) - 1) / 2) * TRACK_PITCH
    return snap(centre - TRACK_WIDTH / 2), snap(centre + TRACK_WIDTH / 2)


SPINE_HALF = (len(SPINE) - 1) / 2 * TRACK_PITCH + TRACK_WIDTH / 2


class Spine:
    # The spine's tracks and the heights they must reach
    def __init__(self):
        self.spans = {}

    def reach(self, net, low, high):
        span = self.spans.get(net, (low, high))
        self.spans[net] = (min(span[0], low), max(span[1], high))

    def via2(self, draw, net, low, high):
        x0, x1 = track_x(net)
        draw.via2(x0, low, x1, high)
        self.reach(net, low, high)

    def stack(self, draw, net, low, high):
        # Via3 and via4 from the track up to Metal5
        x0, x1 = track_x(net)
        draw.via(layers.METAL3, layers.VIA3, layers.METAL4, x0, low, x1, high)
        draw.via(layers.METAL4, layers.VIA4, layers.METAL5, x0, low, x1, high)
        self.reach(net, low, high)


def switch_devices(kind, members, side):
    # Devices of one side of a row from the spine outwards, nets named for the side
    found = []
    for instance, drain, gate, source in members:
        found.append({"instance": f"{instance}_{side}", "kind": kind, "drain": drain.replace("SIDE", side),
                      "gate": gate, "source": source.replace("SIDE", side)})
    return found


def level_name(net):
    # The level a net takes below a switch row, shared by the two sides' nets of one kind
    if net in ("outp", "outn"):
        return "out"
    return net[:-2] if net.endswith(("_p", "_n")) else net


def draw_switch_row(draw, top, kind, members, cell, dummy_cell, shape, origin_y, spine):
    # Both sides of a switch row about the spine, a dummy at each end of each side, in one tap ring
    width = shape["activ"][3] - shape["activ"][1]
    activ_width = shape["activ"][2] - shape["activ"][0]
    rail = "vdd" if kind == "pmos" else "vss"
    places = []
    for side, sign in (("p", -1), ("n", 1)):
        slots = [None] + switch_devices(kind, members, side) + [None]
        for index, device in enumerate(slots):
            inner = SPINE_HALF + SPINE_CLEAR + index * SWITCH_PITCH
            x0 = snap(inner) if sign > 0 else snap(-inner - activ_width)
            reference_cell = dummy_cell if device is None else cell
            offset_x = snap(x0 - shape["activ"][0])
            top.add(gdstk.Reference(reference_cell, (offset_x, snap(origin_y - shape["activ"][1]))))
            strips = [(snap(box[0] + offset_x), snap(box[2] + offset_x)) for box in shape["strips"]]
            poly = [(snap(box[0] + offset_x), snap(box[2] + offset_x)) for box in shape["fingers"]]

            # Put the source on the outer strip, so that the two sides are mirror images
            if device is None:
                nets = (rail, rail)
            elif sign < 0:
                nets = (device["source"], device["drain"])
            else:
                nets = (device["drain"], device["source"])
            places.append({"device": device, "x0": x0, "x1": snap(x0 + activ_width), "strips": strips,
                           "poly": poly, "nets": nets, "side": side})

    # Levels below the row for drains and sources, the rail lowest, and above it for gates
    level_nets = []
    for place in places:
        for net in place["nets"]:
            if level_name(net) not in level_nets and net != rail:
                level_nets.append(level_name(net))
    level_nets.append(rail)
    gate_nets = []
    for place in places:
        if place["device"] is not None and place["device"]["gate"] not in gate_nets:
            gate_nets.append(place["device"]["gate"])

    def level_of(net):
        centre = origin_y - FIRST_LEVEL - level_nets.index(level_name(net)) * LEVEL_PITCH
        return snap(centre - LEVEL_WIDTH / 2), snap(centre + LEVEL_WIDTH / 2)

    def gate_level(net):
        centre = origin_y + width + FIRST_LEVEL + gate_nets.index(net) * LEVEL_PITCH
        return snap(centre - LEVEL_WIDTH / 2), snap(centre + LEVEL_WIDTH / 2)

    # Gate bars, strips down to their levels and gates up to theirs
    reach = {}
    for place in places:
        poly_x0, poly_x1 = place["poly"][0][0], place["poly"][-1][1]
        metal_low, metal_high = gate_bar(draw, poly_x0, poly_x1, origin_y + width)
        if place["device"] is None:
            # Tie the dummy's gate to both its strips
            draw.rect(layers.METAL1, place["strips"][0][0], metal_low, place["strips"][-1][1], metal_high)
            for strip in place["strips"]:
                draw.rect(layers.METAL1, strip[0], origin_y + width - 0.3, strip[1], metal_high)

        for strip, net in zip(place["strips"], place["nets"]):
            low, high = level_of(net)
            draw.rect(layers.METAL1, strip[0], low, strip[1], origin_y + 0.3)
            landing(draw, strip, (low, high))
            centre = (strip[0] + strip[1]) / 2
            reach.setdefault(net, []).append(centre)

        if place["device"] is not None:
            net = place["device"]["gate"]
            low, high = gate_level(net)
            stub = snap((poly_x0 + poly_x1) / 2)
            draw.rect(layers.METAL1, stub - LANDING_HALF, metal_low, stub + LANDING_HALF, high)
            landing(draw, (stub, stub), (low, high))
            reach.setdefault(net, []).append(stub)

    # Tap ring around both sides and the spine
    outer_x = max(abs(place["x0"]) for place in places) + DEVICE_TO_RING
    ring_low = level_of(rail)[0] - LEVEL_TO_RING
    ring_high = gate_level(gate_nets[-1])[1] + LEVEL_TO_RING
    ring = tuple(snap(value) for value in grow((-outer_x, ring_low, outer_x, ring_high), RING_WIDTH))
    tap_ring(draw, ring, p_type=kind == "nmos")
    outer = ring
    if kind == "pmos":
        outer = grow(ring, WELL_OVER_RING)
        draw.rect(layers.NWELL, *outer)
        for side in ("p", "n"):
            xs = [x for place in places if place["side"] == side for x in (place["x0"], place["x1"])]
            draw.rect(layers.PSD, min(xs) - PSD_OVER_DEVICE_SIDE, origin_y - PSD_OVER_DEVICE_END,
                      max(xs) + PSD_OVER_DEVICE_SIDE, origin_y + width + PSD_OVER_DEVICE_END)
    draw.rect(layers.THICK_GATE_OX, *grow(ring, OXIDE_OVER_RING))

    # Lines from the terminals to the spine, the rail from ring to ring
    for net, xs in reach.items():
        low, high = gate_level(net) if net in gate_nets else level_of(net)
        track = track_x(net)
        if net == rail:
            draw.rect(layers.METAL2, ring[0], low, ring[2], high)
            draw.via1(ring[0], low, ring[0] + RING_WIDTH, high)
            draw.via1(ring[2] - RING_WIDTH, low, ring[2], high)
        else:
            draw.rect(layers.METAL2, min(xs + [track[0]]) - LANDING_HALF, low, max(xs + [track[1]]) + LANDING_HALF,
                      high)
        spine.via2(draw, net, low, high)
    return outer


def draw_array(draw, top, pattern, nets, cell, side, bottom, spine):
    # A row of units between two channels and two rows of dummies, centred on the axis
    pitch = side + UNIT_GAP
    columns = len(pattern)
    left = -(columns * pitch - UNIT_GAP) / 2
    rows = {"low": bottom, "units": bottom + side + CHANNEL, "high": bottom + 2 * (side + CHANNEL)}
    x_of = [snap(left + column * pitch) for column in range(columns)]

    # Cover each unit with TopMetal1 of its own, since below a side of 2.4 um the PCell's covers one via alone and
    # is narrower than the 1.64 um TopMetal1 width
    def place(x, y):
        top.add(gdstk.Reference(cell, (snap(x), snap(y))))
        draw.rect(layers.TOP_METAL1, x + MIM_TOP_INSET, y + MIM_TOP_INSET, x + side - MIM_TOP_INSET,
                  y + side - MIM_TOP_INSET)

    # Dummies all round, each with its top plate joined to its bottom plate outside the MIM
    for row, direction in (("low", -1), ("high", 1)):
        for x in x_of:
            place(x, rows[row])
            dummy_tab(draw, x, rows[row], side, direction)
        draw.rect(layers.METAL5, x_of[0] - PLATE_MARGIN, rows[row] - PLATE_MARGIN, x_of[-1] + side + PLATE_MARGIN,
                  rows[row] + side + PLATE_MARGIN)
    y = rows["units"]
    for column in (0, columns - 1):
        place(x_of[column], y)
        dummy_tab(draw, x_of[column], y, side, 0, outward=-1 if column == 0 else 1)
        draw.rect(layers.METAL5, x_of[column] - PLATE_MARGIN, rows["low"], x_of[column] + side + PLATE_MARGIN,
                  rows["high"] + side)

    # Units of each side, their plates into their own channel
    for letter, channel in (("A", 1), ("B", -1)):
        top_net, bottom_net = nets[letter]
        columns_of = [column for column, found in enumerate(pattern) if found == letter]
        edge = y + side if channel > 0 else y
        top_line = sorted((edge + channel * TOP_LINE_START, edge + channel * (TOP_LINE_START + TOP_LINE_WIDTH)))
        plate_line = sorted((edge + channel * PLATE_LINE_START,
                             edge + channel * (PLATE_LINE_START + PLATE_LINE_WIDTH)))
        top_tab = tab_width(side)
        tab_xs = []
        for column in columns_of:
            x = x_of[column]
            place(x, y)
            centre = x + side / 2
            draw.rect(layers.TOP_METAL1, centre - top_tab / 2, edge - channel * 0.5, centre + top_tab / 2,
                      top_line[1] if channel > 0 else top_line[0])

            # Take the bottom plate out on the unit's outer side, mirrored about the axis
            plate_x = x - PLATE_MARGIN if centre < 0 else x + side + PLATE_MARGIN - PLATE_TAB_WIDTH
            draw.rect(layers.METAL5, plate_x, edge + channel * PLATE_MARGIN * 0.5, plate_x + PLATE_TAB_WIDTH,
                      plate_line[1] if channel > 0 else plate_line[0])
            tab_xs += [centre - top_tab / 2, centre + top_tab / 2, plate_x, plate_x + PLATE_TAB_WIDTH]

        # Lines along the channel over the spine and down to their tracks, each TopVia1 island turned towards the
        # axis so that the two sides stay mirror images
        top_x0, top_x1 = track_x(top_net)
        centre_x = (top_x0 + top_x1) / 2
        toward = 1 if centre_x <= 0 else -1
        island = sorted((centre_x - toward * ISLAND_LEFT, centre_x + toward * ISLAND_RIGHT))
        bottom_x0, bottom_x1 = track_x(bottom_net)
        x0 = min(tab_xs + [island[0], bottom_x0])
        x1 = max(tab_xs + [island[1], bottom_x1])
        draw.rect(layers.TOP_METAL1, x0, top_line[0], x1, top_line[1])
        draw.rect(layers.METAL5, x0, plate_line[0], x1, plate_line[1])
        draw.rect(layers.METAL5, island[0], top_line[0], island[1], top_line[1])
        via_x, via_y = centre_x + toward * TOP_VIA_OFFSET, (top_line[0] + top_line[1]) / 2
        half = TOP_VIA_SIZE / 2
        draw.rect(layers.TOP_VIA1, via_x - half, via_y - half, via_x + half, via_y + half)
        spine.stack(draw, top_net, top_line[0] + 0.1, top_line[0] + 0.7)
        spine.stack(draw, bottom_net, plate_line[0], plate_line[1])

    # Dummies to vss through the bottom row
    spine.stack(draw, "vss", rows["low"], rows["low"] + min(side, 1.0))
    return (snap(left - PLATE_MARGIN - DUMMY_TAB_LENGTH), snap(rows["low"] - PLATE_MARGIN - DUMMY_TAB_LENGTH),
            snap(-left + PLATE_MARGIN + DUMMY_TAB_LENGTH),
            snap(rows["high"] + side + PLATE_MARGIN + DUMMY_TAB_LENGTH))


def tab_width(side):
    # TopMetal1 tab of a unit, no wider than the unit's own TopMetal1
    return min(TOP_TAB_WIDTH * 1.25, side - 2 * MIM_TOP_INSET)


def dummy_tab(draw, x, y, side, direction, outward=0):
    # TopMetal1 from the dummy's top plate out past its MIM, through a TopVia1 onto its own Metal5
    half_tab = tab_width(side) / 2
    half = TOP_VIA_SIZE / 2
    centre_x, centre_y = x + side / 2, y + side / 2
    if direction:
        edge = y + side if direction > 0 else y
        tab = sorted((edge - direction * 0.5, edge + direction * DUMMY_TAB_LENGTH))
        plate = sorted((edge, edge + direction * DUMMY_TAB_LENGTH))
        draw.rect(layers.TOP_METAL1, centre_x - half_tab, tab[0], centre_x + half_tab, tab[1])
        draw.rect(layers.METAL5, centre_x - half_tab, plate[0], centre_x + half_tab, plate[1])
        via_y = edge + direction * DUMMY_VIA_HEIGHT
        draw.rect(layers.TOP_VIA1, centre_x - half, via_y - half, centre_x + half, via_y + half)
        return
    edge = x + side if outward > 0 else x
    tab = sorted((edge - outward * 0.5, edge + outward * DUMMY_TAB_LENGTH))
    draw.rect(layers.TOP_METAL1, tab[0], centre_y - half_tab, tab[1], centre_y + half_tab)
    plate = sorted((edge, edge + outward * DUMMY_TAB_LENGTH))
    draw.rect(layers.METAL5, plate[0], centre_y - half_tab, plate[1], centre_y + half_tab)
    via_x = edge + outward * DUMMY_VIA_HEIGHT
    draw.rect(layers.TOP_VIA1, via_x - half, centre_y - half, via_x + half, centre_y + half)


def build(sizing, work_folder):
    suffix = sizing["suffix"]
    name = "sc_cmfb" + suffix
    sides = sizing["capacitor_sides_um"]
    units = sizing["capacitor_units"]
    for capacitor, pattern, _ in ARRAYS:
        if pattern.count("A") != units[capacitor] or pattern.count("B") != units[capacitor]:
            raise LayoutError(f"the {capacitor} array draws {pattern.count('A')} units a side, the sizing "
                              f"asks for {units[capacitor]}")
    switches = {}
    for role in ("switch_n", "switch_p"):
        size = sizing["devices"][role]
        if size["fingers"] != 1:
            raise LayoutError(f"the CMFB switches are drawn with one finger, the sizing gives {role} "
                              f"{size['fingers']}")
        switches[role] = size

    # Kit cells: one switch of each kind and its dummy, one unit of each capacitor
    requests = [devices.nmos_hv(f"{name}_switch_n", switches["switch_n"]["finger_width_um"],
                                switches["switch_n"]["l_um"], 1),
                devices.pmos_hv(f"{name}_switch_p", switches["switch_p"]["finger_width_um"],
                                switches["switch_p"]["l_um"], 1),
                devices.nmos_hv(f"{name}_dummy_n", switches["switch_n"]["finger_width_um"],
                                switches["switch_n"]["l_um"], 1),
                devices.pmos_hv(f"{name}_dummy_p", switches["switch_p"]["finger_width_um"],
                                switches["switch_p"]["l_um"], 1)]
    requests += [devices.cmim(f"{name}_{capacitor}", sides[capacitor], sides[capacitor])
                 for capacitor, _, _ in ARRAYS]
    cells = devices.make(requests, pathlib.Path(work_folder) / "devices")

    top = gdstk.Cell(name)
    draw = Drawing(top)
    spine = Spine()

    # Switch rows from the bottom up, then the capacitor arrays
    band_bottom = 0.0
    bands = []
    for kind, members in SWITCH_ROWS:
        role = "switch_n" if kind == "nmos" else "switch_p"
        cell = cells[f"{name}_{role}"]
        shape = device_geometry(cell)
        below = FIRST_LEVEL + (len(members) + 3) * LEVEL_PITCH + LEVEL_TO_RING + RING_WIDTH
        below += WELL_OVER_RING if kind == "pmos" else 0
        origin_y = snap(band_bottom + below)
        bands.append(draw_switch_row(draw, top, kind, members, cell, cells[f"{name}_dummy_{role[-1]}"], shape,
                                     origin_y, spine))
        band_bottom = snap(bands[-1][3] + BLOCK_GAP)
    for capacitor, pattern, nets in ARRAYS:
        bottom = band_bottom + PLATE_MARGIN + DUMMY_TAB_LENGTH
        bands.append(draw_array(draw, top, pattern, nets, cells[f"{name}_{capacitor}"],
                                sides[capacitor], bottom, spine))
        band_bottom = snap(bands[-1][3] + BLOCK_GAP)

    # Tracks between the heights they reach, ports down past the lowest ring to a pin
    port_bottom = snap(bands[0][1] - PORT_DROP)
    for net in [net for net in SPINE if net]:
        if net not in spine.spans:
            raise LayoutError(f"{net} reaches no part of the CMFB")
        low, high = spine.spans[net]
        if net in PORTS:
            low = port_bottom
        x0, x1 = track_x(net)
        draw.rect(layers.METAL3, x0, low, x1, high)
    for net in PORTS:
        x0, x1 = track_x(net)
        draw.pin(net, "Metal3", x0, port_bottom, x1, port_bottom + PIN_LENGTH)

    frame(top)
    return library_of(top)


def write(sizing, folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    library = build(sizing, folder / "cmfb_devices")
    path = folder / f"sc_cmfb{sizing['suffix']}.gds"
    library.write_gds(str(path))
    return path
