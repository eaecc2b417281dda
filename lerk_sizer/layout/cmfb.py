# Switched-capacitor CMFB layout

import pathlib

import gdstk

from . import devices, layers
from .geometry import Drawing, frame, library_of, snap
from .core import gate_bar
from .pair import LANDING_HALF, device_geometry, grow, landing, tap_ring

PORTS = ("vdd", "vss", "outp", "outn", "vcm", "vrep", "cmc", "phi1", "phi1b", "phi2", "phi2b")

# Vertical Metal3 tracks of the spine on the cell's axis where the ports leave it, from left to right, None for an
# empty place. The nets of side p mirror those of side n about the axis, and cmc runs on the axis itself. The
# refresh capacitors' top plates take places clear of the quad, since they climb beside it.
SPINE = ("outp", None, "refresh_top_p", None, "vss", "phi1", "phi2", "vcm", None, "cmc",
         None, "vrep", "phi2b", "phi1b", "vdd", None, "refresh_top_n", None, "outn")

# Places above the refresh quad of the tracks that would otherwise pass under its units. Each moves aside on a
# Metal4 jog below the quad, the two at each depth being the left one and the right one.
ABOVE_QUAD = {"cmc": 1, "vcm": 3, "phi2b": 15, "phi1b": 17}
JOG_DEPTHS = {"cmc": 2.70, "phi1b": 2.70, "vcm": 3.70, "phi2b": 3.70}

# Switch rows from the bottom up, and the switches of one side from the spine outwards as instance, drain, gate
# and source, SIDE standing for p or n. The bottom plates' switches take the slots next to the spine, and the
# first of them is turned so that the two face drain to drain across the gap where the bottom plate climbs.
SWITCH_ROWS = (
    ("nmos", (("xcharge_vcm_n", "refresh_bottom_SIDE", "phi1", "vcm"),
              ("xshare_out_n", "refresh_bottom_SIDE", "phi2", "outSIDE"),
              ("xcharge_vrep_n", "refresh_top_SIDE", "phi1", "vrep"),
              ("xshare_cmc_n", "refresh_top_SIDE", "phi2", "cmc"))),
    ("pmos", (("xcharge_vcm_p", "refresh_bottom_SIDE", "phi1b", "vcm"),
              ("xshare_out_p", "refresh_bottom_SIDE", "phi2b", "outSIDE"))),
)
TURNED = ("xcharge_vcm_n", "xcharge_vcm_p")

# Refresh quad from the top row down, A for side p and B for side n, in a ring of dummies. Side p is the mirror
# image of side n and the pair is common-centroid.
QUAD = ("AB", "BA")
QUAD_NETS = {"A": ("refresh_top_p", "refresh_bottom_p"), "B": ("refresh_top_n", "refresh_bottom_n")}

# Sense array above the switch rows: the units of each side in one row, in a ring of dummies. A sends both its
# plates into the channel below the row and B into the channel above.
ARRAYS = (
    ("sense", "DABBAD", {"A": ("cmc", "outp"), "B": ("cmc", "outn")}),
)

TRACK_PITCH = 1.00
TRACK_WIDTH = 0.50
SPINE_CLEAR = 1.00
SWITCH_PITCH = 2.40
LEVEL_PITCH = 1.20
LEVEL_WIDTH = 0.40
BOTTOM_LINE_WIDTH = 0.30
FIRST_LEVEL = 1.20
FIRST_GATE_LEVEL = 0.90
GATE_PITCH = 0.80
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

# Metal5 between a bottom plate's tab and the island of the top plates' line, and between a channel's lines and
# the end dummies' plates
CHANNEL_CLEAR = 0.60

# Refresh quad: MIM gaps between its rows, the outer ones wide enough for a top plate's tab and its TopVia1 to keep
# 1.64 um from the dummies' TopMetal1, and distances from a MIM edge of a top plate's tab, TopVia1 and Metal5
# island. The island and the unit's Metal5 plate are both wider than 0.39 um and face each other over 1.64 um, so
# the island keeps the 0.24 um that the kit's rule Mn.e asks beyond the plate. The centre gap and the gap to the
# side dummies are wider than the rows' so that the bottom plates keep their distance from each other and from the
# vss dummies.
QUAD_RING_GAP = 3.70
QUAD_CENTRE_GAP = 4.20
QUAD_SIDE_GAP = 3.20
QUAD_CLEAR = 1.00
TOP_TAB_REACH = 1.90
TOP_TAB_VIA = 1.17
TOP_ISLAND = (0.84, 2.00)
TOP_LINE_HEIGHT = 0.40

# Bottom plates: width of their tracks and Metal5 bars, and the Metal5 tabs that join side n's two units under
# side p's bar
BOTTOM_WIDTH = 0.20
BOTTOM_TAB_HEIGHT = 0.40
VIA4_BOX = 0.29

# Height of the via stack at a bottom plate's track, whose Metal4 needs the kit's least area of 0.144 um2
STACK_HEIGHT = 0.50


class LayoutError(RuntimeError):
    pass


def spine_x(index):
    return (index - (len(SPINE) - 1) / 2) * TRACK_PITCH


SPINE_HALF = (len(SPINE) - 1) / 2 * TRACK_PITCH + TRACK_WIDTH / 2


class Spine:
    # Tracks and the heights they reach: the spine's, moved aside above the quad, and the bottom plates' own
    def __init__(self, bottom_x):
        self.spans = {}
        self.above_quad = False
        self.bottom_x = bottom_x

    def track_x(self, net, above=None):
        above = self.above_quad if above is None else above
        if net.startswith("refresh_bottom"):
            centre = -self.bottom_x if net.endswith("_p") else self.bottom_x
            width = BOTTOM_WIDTH
        else:
            centre = spine_x(ABOVE_QUAD[net] if above and net in ABOVE_QUAD else SPINE.index(net))
            width = TRACK_WIDTH
        return snap(centre - width / 2), snap(centre + width / 2)

    def reach(self, net, low, high, above=None):
        above = self.above_quad if above is None else above
        key = (net, above and net in ABOVE_QUAD)
        span = self.spans.get(key, (low, high))
        self.spans[key] = (min(span[0], low), max(span[1], high))

    def via2(self, draw, net, low, high):
        x0, x1 = self.track_x(net)
        draw.via2(x0, low, x1, high)
        self.reach(net, low, high)

    def climb_via(self, draw, net, low, high):
        # Via2, via3 and via4 from a Metal2 line up to a bottom plate's Metal5 track, wider than the track
        x0, x1 = self.track_x(net)
        middle = (x0 + x1) / 2
        x0, x1 = min(x0, middle - VIA4_BOX / 2), max(x1, middle + VIA4_BOX / 2)
        draw.via2(x0, low, x1, high)
        draw.via(layers.METAL3, layers.VIA3, layers.METAL4, x0, low, x1, high)
        draw.via(layers.METAL4, layers.VIA4, layers.METAL5, x0, low, x1, high)
        self.reach(net, low, high)

    def stack(self, draw, net, low, high):
        # Via3 and via4 from the track up to Metal5
        x0, x1 = self.track_x(net)
        draw.via(layers.METAL3, layers.VIA3, layers.METAL4, x0, low, x1, high)
        draw.via(layers.METAL4, layers.VIA4, layers.METAL5, x0, low, x1, high)
        self.reach(net, low, high)

    def via3(self, draw, net, low, high):
        # Via3 from the track up to a Metal4 line
        x0, x1 = self.track_x(net)
        draw.via(layers.METAL3, layers.VIA3, layers.METAL4, x0, low, x1, high)
        self.reach(net, low, high)

    def jog(self, draw, net, y):
        # Move a track to its place above the quad on a Metal4 line
        low, high = snap(y - TRACK_WIDTH / 2), snap(y + TRACK_WIDTH / 2)
        below, above = self.track_x(net, above=False), self.track_x(net, above=True)
        draw.rect(layers.METAL4, min(below[0], above[0]), low, max(below[1], above[1]), high)
        for (x0, x1), side in ((below, False), (above, True)):
            draw.via(layers.METAL3, layers.VIA3, layers.METAL4, x0, low, x1, high)
            self.reach(net, low, high, above=side)


def switch_devices(kind, members, side):
    # Devices of one side of a row from the spine outwards, nets named for the side
    found = []
    for instance, drain, gate, source in members:
        found.append({"instance": f"{instance}_{side}", "kind": kind, "drain": drain.replace("SIDE", side),
                      "gate": gate, "source": source.replace("SIDE", side)})
    return found


def level_name(net):
    # The level a net takes beside a switch row, shared by the two sides' nets of one kind
    if net in ("outp", "outn"):
        return "out"
    return net[:-2] if net.endswith(("_p", "_n")) else net


def level_count(members):
    # Levels on the drains' side of a switch row, the rail included and the bottom plates left out
    names = {level_name(net.replace("SIDE", "p")) for _, drain, _, source in members for net in (drain, source)}
    return len(names - {"refresh_bottom"}) + 1


def gate_count(members):
    return len({gate for _, _, gate, _ in members})


def face_of(kind):
    # The NMOS row below the quad keeps its gates above it and the PMOS row above the quad its gates below, so
    # that the gate levels, not the drain levels, lie between each row and the quad
    return 1 if kind == "nmos" else -1


def draw_switch_row(draw, top, kind, members, cell, dummy_cell, shape, origin_y, spine):
    # Both sides of a switch row about the spine, a dummy at each end of each side, in one tap ring
    width = shape["activ"][3] - shape["activ"][1]
    activ_width = shape["activ"][2] - shape["activ"][0]
    rail = "vdd" if kind == "pmos" else "vss"
    face = face_of(kind)
    gate_edge = origin_y + width if face > 0 else origin_y
    level_edge = origin_y if face > 0 else origin_y + width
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

            # Put the source on the outer strip, so that the two sides are mirror images, but for a turned switch
            if device is None:
                nets = (rail, rail)
            else:
                nets = (device["drain"], device["source"])
                if device["instance"][:-2] in TURNED:
                    nets = nets[::-1]
                if sign < 0:
                    nets = nets[::-1]
            places.append({"device": device, "x0": x0, "x1": snap(x0 + activ_width), "strips": strips,
                           "poly": poly, "nets": nets, "side": side})

    # Levels beside the row for drains and sources, the rail farthest, and on the other side for gates
    level_nets = []
    for place in places:
        for net in place["nets"]:
            name = level_name(net)
            if name not in level_nets and net != rail and name != "refresh_bottom":
                level_nets.append(name)
    level_nets.append(rail)
    gate_nets = []
    for place in places:
        if place["device"] is not None and place["device"]["gate"] not in gate_nets:
            gate_nets.append(place["device"]["gate"])

    def span(centre, width):
        return snap(centre - width / 2), snap(centre + width / 2)

    def level_of(net):
        return span(level_edge - face * (FIRST_LEVEL + level_nets.index(level_name(net)) * LEVEL_PITCH),
                    LEVEL_WIDTH)

    def gate_level(net):
        return span(gate_edge + face * (FIRST_GATE_LEVEL + gate_nets.index(net) * GATE_PITCH), LEVEL_WIDTH)

    # Land the bottom plates' drains on a Metal2 line across the diffusion itself, since a level beside the row
    # would lengthen the climb to the quad and load the outputs
    bottom_line = span(origin_y + width / 2, BOTTOM_LINE_WIDTH)

    def away(value, distance):
        return snap(value - face * distance)

    # Gate bars, strips to their levels and gates to theirs
    reach = {}
    for place in places:
        poly_x0, poly_x1 = place["poly"][0][0], place["poly"][-1][1]
        metal_low, metal_high = gate_bar(draw, poly_x0, poly_x1, gate_edge, face)
        bar_far = metal_high if face > 0 else metal_low
        bar_near = metal_low if face > 0 else metal_high
        if place["device"] is None:
            # Tie the dummy's gate to both its strips
            draw.rect(layers.METAL1, place["strips"][0][0], metal_low, place["strips"][-1][1], metal_high)
            for strip in place["strips"]:
                draw.rect(layers.METAL1, strip[0], away(gate_edge, 0.3), strip[1], bar_far)

        for strip, net in zip(place["strips"], place["nets"]):
            centre = (strip[0] + strip[1]) / 2
            reach.setdefault(net, []).append(centre)
            if net.startswith("refresh_bottom"):
                landing(draw, strip, bottom_line)
                continue
            low, high = level_of(net)
            draw.rect(layers.METAL1, strip[0], low if face > 0 else high, strip[1], away(level_edge, -0.3))
            landing(draw, strip, (low, high))

        if place["device"] is not None:
            net = place["device"]["gate"]
            low, high = gate_level(net)
            stub = snap((poly_x0 + poly_x1) / 2)
            draw.rect(layers.METAL1, stub - LANDING_HALF, bar_near, stub + LANDING_HALF, high if face > 0 else low)
            landing(draw, (stub, stub), (low, high))
            reach.setdefault(net, []).append(stub)

    # Tap ring around both sides and the spine
    outer_x = max(abs(place["x0"]) for place in places) + DEVICE_TO_RING
    far_levels = (level_of(rail), gate_level(gate_nets[-1]))
    ring_low = min(far_levels[0][0], far_levels[1][0]) - LEVEL_TO_RING
    ring_high = max(far_levels[0][1], far_levels[1][1]) + LEVEL_TO_RING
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
        if net in gate_nets:
            low, high = gate_level(net)
        elif net.startswith("refresh_bottom"):
            low, high = bottom_line
        else:
            low, high = level_of(net)
        track = spine.track_x(net)
        if net == rail:
            draw.rect(layers.METAL2, ring[0], low, ring[2], high)
            draw.via1(ring[0], low, ring[0] + RING_WIDTH, high)
            draw.via1(ring[2] - RING_WIDTH, low, ring[2], high)
        else:
            draw.rect(layers.METAL2, min(xs + [track[0]]) - LANDING_HALF, low, max(xs + [track[1]]) + LANDING_HALF,
                      high)
        if net.startswith("refresh_bottom"):
            centre = (low + high) / 2
            spine.climb_via(draw, net, centre - STACK_HEIGHT / 2, centre + STACK_HEIGHT / 2)
        else:
            spine.via2(draw, net, low, high)
    return outer


def place_unit(draw, top, cell, side, x, y):
    # Cover the unit with TopMetal1 of its own, since below a side of 2.4 um the PCell's covers one via alone and
    # is narrower than the 1.64 um TopMetal1 width
    top.add(gdstk.Reference(cell, (snap(x), snap(y))))
    draw.rect(layers.TOP_METAL1, x + MIM_TOP_INSET, y + MIM_TOP_INSET, x + side - MIM_TOP_INSET,
              y + side - MIM_TOP_INSET)


def draw_array(draw, top, pattern, nets, cell, side, bottom, spine):
    # A row of units between two channels and two rows of dummies, centred on the axis
    pitch = side + UNIT_GAP
    columns = len(pattern)
    left = -(columns * pitch - UNIT_GAP) / 2
    rows = {"low": bottom, "units": bottom + side + CHANNEL, "high": bottom + 2 * (side + CHANNEL)}
    x_of = [snap(left + column * pitch) for column in range(columns)]

    def place(x, y):
        place_unit(draw, top, cell, side, x, y)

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
    for letter, channel in (("A", -1), ("B", 1)):
        top_net, bottom_net = nets[letter]
        columns_of = [column for column, found in enumerate(pattern) if found == letter]
        edge = y + side if channel > 0 else y
        top_line = sorted((edge + channel * TOP_LINE_START, edge + channel * (TOP_LINE_START + TOP_LINE_WIDTH)))
        plate_line = sorted((edge + channel * PLATE_LINE_START,
                             edge + channel * (PLATE_LINE_START + PLATE_LINE_WIDTH)))
        plate_tabs, island, toward = channel_plan(spine.track_x(top_net), [x_of[column] for column in columns_of],
                                                  side, letter)
        top_tab = tab_width(side)
        tab_xs = []
        for column, plate_x in zip(columns_of, plate_tabs):
            x = x_of[column]
            place(x, y)
            centre = x + side / 2
            draw.rect(layers.TOP_METAL1, centre - top_tab / 2, edge - channel * 0.5, centre + top_tab / 2,
                      top_line[1] if channel > 0 else top_line[0])
            draw.rect(layers.METAL5, plate_x, edge + channel * PLATE_MARGIN * 0.5, plate_x + PLATE_TAB_WIDTH,
                      plate_line[1] if channel > 0 else plate_line[0])
            tab_xs += [centre - top_tab / 2, centre + top_tab / 2, plate_x, plate_x + PLATE_TAB_WIDTH]

        # Lines along the channel over the spine and down to their tracks, clear of the end dummies' plates
        top_x0, top_x1 = spine.track_x(top_net)
        centre_x = (top_x0 + top_x1) / 2
        bottom_x0, bottom_x1 = spine.track_x(bottom_net)
        x0 = min(tab_xs + [island[0], bottom_x0])
        x1 = max(tab_xs + [island[1], bottom_x1])
        inner_left, inner_right = x_of[0] + side + PLATE_MARGIN, x_of[-1] - PLATE_MARGIN
        if x0 < inner_left + CHANNEL_CLEAR or x1 > inner_right - CHANNEL_CLEAR:
            raise LayoutError(f"the sense units of {side:g} um leave the lines of {top_net} and {bottom_net} no "
                              f"room between the end dummies' plates, which need {CHANNEL_CLEAR:g} um to them")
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


def draw_quad(draw, top, cell, side, units_bottom, spine):
    # The refresh quad on the axis in a ring of dummies, its lower row of units starting at units_bottom
    inner_left = -QUAD_CENTRE_GAP / 2 - side
    x_of = [snap(inner_left - QUAD_SIDE_GAP - side), snap(inner_left), snap(QUAD_CENTRE_GAP / 2),
            snap(QUAD_CENTRE_GAP / 2 + side + QUAD_SIDE_GAP)]
    y_of = [snap(units_bottom - QUAD_RING_GAP - side), snap(units_bottom),
            snap(units_bottom + side + QUAD_CENTRE_GAP),
            snap(units_bottom + 2 * side + QUAD_CENTRE_GAP + QUAD_RING_GAP)]
    centre_y = snap(units_bottom + side + QUAD_CENTRE_GAP / 2)

    def place(x, y):
        place_unit(draw, top, cell, side, x, y)

    # Dummies all round, tied outwards, their plates joined into a lower and an upper half on vss
    for row, direction in ((0, -1), (3, 1)):
        for x in x_of:
            place(x, y_of[row])
            dummy_tab(draw, x, y_of[row], side, direction)

    # Turn the side dummies' tabs into the outer gaps, so that no vss reaches out towards the bottom plates' climb
    for row in (1, 2):
        for column in (0, 3):
            place(x_of[column], y_of[row])
            dummy_tab(draw, x_of[column], y_of[row], side, 1 if row == 2 else -1, TOP_TAB_REACH, TOP_TAB_VIA)
    for rows in ((0, 1), (3, 2)):
        low, high = sorted((y_of[rows[0]], y_of[rows[1]]))
        draw.rect(layers.METAL5, x_of[0] - PLATE_MARGIN, y_of[rows[0]] - PLATE_MARGIN, x_of[-1] + side + PLATE_MARGIN,
                  y_of[rows[0]] + side + PLATE_MARGIN)
        for column in (0, 3):
            draw.rect(layers.METAL5, x_of[column] - PLATE_MARGIN, low - PLATE_MARGIN,
                      x_of[column] + side + PLATE_MARGIN, high + side + PLATE_MARGIN)
        spine.stack(draw, "vss", y_of[rows[0]] - PLATE_MARGIN, y_of[rows[0]] - PLATE_MARGIN + 1.0)

    # Units, each top plate out on a tab away from the centre, down through an island to a Metal4 line. Side p's
    # line in the lower gap passes under side n's island, so the two lines take different heights.
    for row, letters in ((2, QUAD[0]), (1, QUAD[1])):
        direction = 1 if row == 2 else -1
        edge = y_of[row] + side if direction > 0 else y_of[row]
        for column, letter in zip((1, 2), letters):
            x = x_of[column]
            place(x, y_of[row])
            centre = x + side / 2
            half_tab = tab_width(side) / 2
            tab = sorted((edge - direction * 0.5, edge + direction * TOP_TAB_REACH))
            draw.rect(layers.TOP_METAL1, centre - half_tab, tab[0], centre + half_tab, tab[1])
            via_y = edge + direction * TOP_TAB_VIA
            half = TOP_VIA_SIZE / 2
            draw.rect(layers.TOP_VIA1, centre - half, via_y - half, centre + half, via_y + half)
            island = sorted((edge + direction * TOP_ISLAND[0], edge + direction * TOP_ISLAND[1]))
            draw.rect(layers.METAL5, centre - half_tab, island[0], centre + half_tab, island[1])
            start = TOP_ISLAND[0] + 0.02 if letter == "A" else TOP_ISLAND[1] - 0.02 - TOP_LINE_HEIGHT
            line = sorted((edge + direction * start, edge + direction * (start + TOP_LINE_HEIGHT)))
            draw.via(layers.METAL4, layers.VIA4, layers.METAL5, centre - VIA4_BOX / 2, line[0], centre + VIA4_BOX / 2,
                     line[1])
            top_net = QUAD_NETS[letter][0]
            track = spine.track_x(top_net)
            draw.rect(layers.METAL4, min(track[0], centre), line[0], max(track[1], centre), line[1])
            spine.via3(draw, top_net, line[0], line[1])

    # Bottom plates out along the centre gap past the dummies to their own tracks. Side p's units meet across the
    # middle, where side n's join under them on Metal4, and each line touches a unit only at its corners, so that
    # no line runs along the other side's plates.
    inner = QUAD_CENTRE_GAP / 2 - PLATE_MARGIN
    outer = inner + side + 2 * PLATE_MARGIN
    bar = (centre_y - BOTTOM_WIDTH / 2, centre_y + BOTTOM_WIDTH / 2)
    upper_plate = y_of[2] - PLATE_MARGIN
    lower_plate = y_of[1] + side + PLATE_MARGIN
    overlap = 0.30
    for net, sign in (("refresh_bottom_p", -1), ("refresh_bottom_n", 1)):
        track = spine.track_x(net)
        draw.rect(layers.METAL5, track[0] if sign < 0 else sign * (outer - BOTTOM_WIDTH), bar[0],
                  -(outer - BOTTOM_WIDTH) if sign < 0 else track[1], bar[1])
        draw.rect(layers.METAL5, sign * outer, bar[0], sign * (outer - BOTTOM_WIDTH), upper_plate + overlap)
        spine.reach(net, bar[0], bar[1])
    draw.rect(layers.METAL5, -inner - BOTTOM_WIDTH, bar[0], inner + BOTTOM_WIDTH, bar[1])
    draw.rect(layers.METAL5, -inner - BOTTOM_WIDTH, bar[0], -inner, upper_plate + overlap)
    draw.rect(layers.METAL5, inner, lower_plate - overlap, inner + BOTTOM_WIDTH, bar[1])
    half_box = VIA4_BOX / 2
    upper_tab = (upper_plate, upper_plate + BOTTOM_TAB_HEIGHT)
    lower_tab = (lower_plate - BOTTOM_TAB_HEIGHT, lower_plate)
    draw.rect(layers.METAL5, -half_box, upper_tab[0], inner + overlap, upper_tab[1])
    draw.rect(layers.METAL5, -inner - overlap, lower_tab[0], half_box, lower_tab[1])
    for low, high in (upper_tab, lower_tab):
        middle = (low + high) / 2
        draw.via(layers.METAL4, layers.VIA4, layers.METAL5, -half_box, middle - half_box, half_box, middle + half_box)
    draw.rect(layers.METAL4, -half_box, lower_tab[0], half_box, upper_tab[1])

    # Extent with the dummies' tabs, and the top of the upper units' plates
    return ((snap(x_of[0] - DUMMY_TAB_LENGTH), snap(y_of[0] - DUMMY_TAB_LENGTH),
             snap(x_of[-1] + side + DUMMY_TAB_LENGTH), snap(y_of[-1] + side + DUMMY_TAB_LENGTH)),
            snap(y_of[2] + side + PLATE_MARGIN))


def plate_tab(x, side, outer):
    # Left edge of a bottom plate's Metal5 tab, on the unit's side away from the axis or towards it
    left, right = x - PLATE_MARGIN, x + side + PLATE_MARGIN - PLATE_TAB_WIDTH
    away_is_left = x + side / 2 < 0
    return left if away_is_left == outer else right


def channel_plan(top_track, xs, side, letter):
    # Choose the side that the bottom plates leave by and the way that the top plates' island turns, so that no
    # tab comes near the island. The mirror image about the axis, tabs outwards and the island towards the axis,
    # is tried first, and the island moves only where the units' tabs would cross it.
    centre_x = (top_track[0] + top_track[1]) / 2
    axis = 1 if centre_x <= 0 else -1
    for outer in (True, False):
        tabs = [snap(plate_tab(x, side, outer)) for x in xs]
        for toward in (axis, -axis):
            island = sorted((centre_x - toward * ISLAND_LEFT, centre_x + toward * ISLAND_RIGHT))
            if all(tab + PLATE_TAB_WIDTH + CHANNEL_CLEAR <= island[0] or island[1] + CHANNEL_CLEAR <= tab
                   for tab in tabs):
                return tabs, island, toward
    raise LayoutError(f"the sense units of {side:g} um leave side {letter}'s bottom plates no tab "
                      f"{CHANNEL_CLEAR:g} um clear of the top plates' island")


def tab_width(side):
    # TopMetal1 tab of a unit, no wider than the unit's own TopMetal1
    return min(TOP_TAB_WIDTH * 1.25, side - 2 * MIM_TOP_INSET)


def dummy_tab(draw, x, y, side, direction, length=DUMMY_TAB_LENGTH, via_height=DUMMY_VIA_HEIGHT, outward=0):
    # TopMetal1 from the dummy's top plate out past its MIM, through a TopVia1 onto its own Metal5
    half_tab = tab_width(side) / 2
    half = TOP_VIA_SIZE / 2
    centre_x, centre_y = x + side / 2, y + side / 2
    if direction:
        edge = y + side if direction > 0 else y
        tab = sorted((edge - direction * 0.5, edge + direction * length))
        plate = sorted((edge, edge + direction * length))
        draw.rect(layers.TOP_METAL1, centre_x - half_tab, tab[0], centre_x + half_tab, tab[1])
        draw.rect(layers.METAL5, centre_x - half_tab, plate[0], centre_x + half_tab, plate[1])
        via_y = edge + direction * via_height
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
    drawn = {"refresh": "".join(QUAD)}
    drawn.update({capacitor: pattern for capacitor, pattern, _ in ARRAYS})
    for capacitor, pattern in drawn.items():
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
    requests += [devices.cmim(f"{name}_{capacitor}", sides[capacitor], sides[capacitor]) for capacitor in drawn]
    cells = devices.make(requests, pathlib.Path(work_folder) / "devices")

    top = gdstk.Cell(name)
    draw = Drawing(top)

    # Climb with the bottom plates midway between the drains of their two switches in each row
    shapes = {role: device_geometry(cells[f"{name}_{role}"]) for role in ("switch_n", "switch_p")}
    activ_width = max(shape["activ"][2] - shape["activ"][0] for shape in shapes.values())
    spine = Spine(snap(SPINE_HALF + SPINE_CLEAR + SWITCH_PITCH + (activ_width + SWITCH_PITCH) / 2))

    def switch_row(kind, members, bottom):
        role = "switch_n" if kind == "nmos" else "switch_p"
        if face_of(kind) > 0:
            below = FIRST_LEVEL + (level_count(members) - 1) * LEVEL_PITCH
        else:
            below = FIRST_GATE_LEVEL + (gate_count(members) - 1) * GATE_PITCH
        below += LEVEL_WIDTH / 2 + LEVEL_TO_RING + RING_WIDTH
        below += WELL_OVER_RING if kind == "pmos" else 0
        return draw_switch_row(draw, top, kind, members, cells[f"{name}_{role}"], cells[f"{name}_dummy_{role[-1]}"],
                               shapes[role], snap(bottom + below), spine)

    # NMOS row, the refresh quad above it with the passing tracks moved aside, the PMOS row and the sense array
    (nmos_kind, nmos_members), (pmos_kind, pmos_members) = SWITCH_ROWS
    bands = [switch_row(nmos_kind, nmos_members, 0.0)]
    units_bottom = snap(bands[0][3] + QUAD_CLEAR + PLATE_MARGIN)
    for net, depth in JOG_DEPTHS.items():
        spine.jog(draw, net, units_bottom - depth)
    quad, units_top = draw_quad(draw, top, cells[f"{name}_refresh"], sides["refresh"], units_bottom, spine)
    bands.append(quad)
    spine.above_quad = True
    bands.append(switch_row(pmos_kind, pmos_members, units_top + QUAD_CLEAR))
    band_bottom = snap(max(band[3] for band in bands) + BLOCK_GAP)
    for capacitor, pattern, nets in ARRAYS:
        bottom = band_bottom + PLATE_MARGIN + DUMMY_TAB_LENGTH
        bands.append(draw_array(draw, top, pattern, nets, cells[f"{name}_{capacitor}"],
                                sides[capacitor], bottom, spine))
        band_bottom = snap(bands[-1][3] + BLOCK_GAP)

    # Tracks between the heights they reach, ports down past the lowest ring to a pin
    port_bottom = snap(min(band[1] for band in bands) - PORT_DROP)
    for net in [net for net in SPINE if net]:
        if (net, False) not in spine.spans:
            raise LayoutError(f"{net} reaches no part of the CMFB")
    for (net, above), (low, high) in spine.spans.items():
        if net in PORTS and not above:
            low = port_bottom
        x0, x1 = spine.track_x(net, above)
        draw.rect(layers.METAL5 if net.startswith("refresh_bottom") else layers.METAL3, x0, low, x1, high)
    for net in PORTS:
        x0, x1 = spine.track_x(net, above=False)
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
