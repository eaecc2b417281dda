# Device table lookup and the gm/ID view

import functools
import math
import pathlib

import numpy as np
from scipy.interpolate import RegularGridInterpolator
from scipy.sparse.linalg import spsolve

from . import kit, tables
from .tables import TableError

BOLTZMANN = 1.380649e-23

# Axes in the order the stored arrays use after the finger width
AXES = ("lengths_um", "vgs", "vds", "vsb")
AXIS_NAMES = {"lengths_um": "L", "vgs": "VGS", "vds": "VDS", "vsb": "VSB"}

# Local cubic pieces need four nodes on each axis
NODES = 4

# Quantities that span many decades, interpolated on a signed logarithm. Magnitudes below the
# floor, a fraction of the table's largest, are treated as linear, since a few of them cross zero.
SPANNING = ("ids", "gm", "gds", "gmb", "sid", "sfl")
FLOOR = 1e-12

# The gm/ID view ignores currents below this density, where the interpolated gm/ID is noise, in A/um
LEAST_DENSITY = 1e-10

# Length step for the drain current's sensitivity to length, in um
LENGTH_STEP_UM = 0.01


@functools.lru_cache(maxsize=None)
def models_digest(kit_name=kit.KIT):
    return tables.models_digest(kit_name)


def load(device, corner, temperature, folder=tables.FOLDER, kit_name=kit.KIT):
    tables.check_choice("device", device, tables.DEVICES)
    tables.check_choice("corner", corner, tables.CORNERS)
    tables.check_choice("temperature", temperature, tables.TEMPERATURES_C)
    path = tables.table_path(folder, device, corner, temperature)
    contents = tables.read_table(path)
    key = tables.table_key(models_digest(kit_name), device, corner, temperature, tables.GRID)
    if str(contents["key"]) != key:
        raise TableError(f"{path}: stale table, built from other models, another grid or another ngspice; "
                         f"run make tables to rebuild it")
    return Table(contents, path)


class Table:
    def __init__(self, contents, path=None):
        self.path = pathlib.Path(path) if path else None
        self.device = str(contents["device"])
        self.corner = str(contents["corner"])
        self.temperature = float(contents["temperature"])
        self.finger_widths_um = contents["finger_widths_um"]
        self.axes = {name: np.asarray(contents[name], dtype=float) for name in AXES}
        self.data = {quantity: contents[quantity] for quantity in tables.QUANTITIES}
        self.junction_v = np.asarray(contents["junction_v"], dtype=float)
        self.junctions = {"drain": np.asarray(contents["junction_drain"], dtype=float),
                          "source": np.asarray(contents["junction_source"], dtype=float)}
        self.floors = {}
        self.splines = {}

    def __repr__(self):
        return f"Table({self.device}, {self.corner}, {self.temperature:g} C)"

    def junction(self, side, reverse_v, area_m2, perimeter_m, width_m):
        # Capacitance of the drain or source junction of one instance at its reverse bias
        axis = self.junction_v
        if not axis[0] - 1e-9 <= reverse_v <= axis[-1]:
            raise TableError(f"{self.device}: a {side} junction at {reverse_v:g} V lies outside the tabled "
                             f"{axis[0]:g} to {axis[-1]:g} V")
        area, perimeter, edge = (float(np.interp(reverse_v, axis, part)) for part in self.junctions[side])
        return area * area_m2 + perimeter * perimeter_m + edge * width_m

    def width_index(self, finger_width_um):
        matches = np.flatnonzero(np.isclose(self.finger_widths_um, finger_width_um, rtol=0, atol=1e-6))
        if matches.size != 1:
            listed = ", ".join(f"{width:g}" for width in self.finger_widths_um)
            raise TableError(f"finger width {finger_width_um:g} um is not tabled; the tables hold {listed} um")
        return int(matches[0])

    def at(self, quantity, length_um, vgs, vds, vsb=0.0, finger_width_um=5.0):
        # Any tabled quantity of one finger at (L, VGS, VDS, VSB)
        return self.at_many((quantity,), length_um, vgs, vds, vsb, finger_width_um)[quantity]

    def at_many(self, quantities, length_um, vgs, vds, vsb=0.0, finger_width_um=5.0):
        # Several quantities at the same points, sharing the threshold alignment of each table piece
        for quantity in quantities:
            if quantity not in self.data:
                raise TableError(f"unknown quantity {quantity!r}; the tables hold {', '.join(tables.QUANTITIES)}")
        width = self.width_index(finger_width_um)
        points = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (length_um, vgs, vds, vsb)))
        shape = points[0].shape
        if points[0].size == 0:
            return {quantity: np.empty(shape) for quantity in quantities}
        coordinates = dict(zip(AXES, (point.ravel() for point in points)))
        for name, values in coordinates.items():
            axis = self.axes[name]
            if values.min() < axis[0] - 1e-9 or values.max() > axis[-1] + 1e-9:
                raise TableError(f"{AXIS_NAMES[name]} from {values.min():g} to {values.max():g} lies "
                                 f"outside the table's {axis[0]:g} to {axis[-1]:g}")

        # Group the points by their own nodes, so that a value never depends on the other points asked
        starts = np.stack([window_starts(self.axes[name], coordinates[name]) for name in ("lengths_um", "vds", "vsb")],
                          axis=1)
        groups, members = np.unique(starts, axis=0, return_inverse=True)
        results = {quantity: np.empty(len(starts)) for quantity in quantities}
        for index, group in enumerate(groups):
            chosen = members.ravel() == index
            part = {name: values[chosen] for name, values in coordinates.items()}
            for quantity, values in self.piece(quantities, width, *group, part).items():
                results[quantity][chosen] = values
        found = {}
        for quantity, result in results.items():
            result = result.reshape(shape)
            found[quantity] = float(result) if result.ndim == 0 else result
        return found

    def piece(self, quantities, width, length_start, drain_start, bulk_start, points):
        length_nodes = slice(length_start, length_start + NODES)
        drain_nodes = slice(drain_start, drain_start + NODES)
        bulk_nodes = slice(bulk_start, bulk_start + NODES)
        gate_axis = self.axes["vgs"]
        plane_axes = (gate_axis, self.axes["vds"][drain_nodes])

        # Keep each plane's spline, since the search asks the same planes many thousand times
        def plane(name, length_index, bulk_index, gate_values):
            key = (name, width, length_index, drain_start, bulk_index)
            if key not in self.splines:
                values = self.forward(name, self.data[name][width, length_index, :, drain_nodes, bulk_index])
                self.splines[key] = spline(plane_axes, values)
            return clipped(self.splines[key], plane_axes, np.stack([gate_values, points["vds"]], axis=-1))

        # Compare every node at the same gate overdrive, since L and VSB mostly move the threshold
        node_pairs = [(i, j) for i in range(length_nodes.start, length_nodes.stop)
                      for j in range(bulk_nodes.start, bulk_nodes.stop)]
        outer = (np.log(self.axes["lengths_um"][length_nodes]), self.axes["vsb"][bulk_nodes])
        outer_points = np.stack([np.log(points["lengths_um"]), points["vsb"]], axis=-1)
        gate = points["vgs"]
        thresholds = np.array([plane("vth", i, j, gate) for i, j in node_pairs])
        threshold = cubic_each(outer, thresholds.reshape(NODES, NODES, -1), outer_points)
        shifted = gate[None, :] + thresholds - threshold[None, :]

        # Fall back to plain interpolation where an aligned gate voltage would leave the table
        aligned = np.all((shifted >= gate_axis[0]) & (shifted <= gate_axis[-1]), axis=0)
        shifted = np.where(aligned[None, :], shifted, gate[None, :])
        found = {}
        for quantity in quantities:
            values = np.array([plane(quantity, i, j, shifted[k]) for k, (i, j) in enumerate(node_pairs)])
            found[quantity] = self.backward(quantity, cubic_each(outer, values.reshape(NODES, NODES, -1),
                                                                 outer_points))
        return found

    def floor(self, quantity):
        if quantity not in self.floors:
            largest = float(np.max(np.abs(self.data[quantity])))
            self.floors[quantity] = FLOOR * largest if largest > 0 else 1.0
        return self.floors[quantity]

    def forward(self, quantity, values):
        values = np.asarray(values, dtype=float)
        return np.arcsinh(values / self.floor(quantity)) if quantity in SPANNING else values

    def backward(self, quantity, values):
        return np.sinh(values) * self.floor(quantity) if quantity in SPANNING else values

    def gm_id_view(self, length_um, vds, vsb=0.0, finger_width_um=5.0):
        # Size-free figures of one finger against gm/ID over the tabled VGS, in moderate and strong inversion
        vgs = self.axes["vgs"]
        quantities = self.at_many(("ids", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "css", "cds", "cdg", "lp_cfr",
                                   "lp_cfrd", "lp_cgbov", "vdss", "sid", "sfl"), length_um, vgs, vds, vsb, finger_width_um)

        # Step the length inwards from whichever end of the table is near, for the current's length sensitivity
        lengths = self.axes["lengths_um"]
        nearby = length_um + LENGTH_STEP_UM if length_um + LENGTH_STEP_UM <= lengths[-1] else length_um - LENGTH_STEP_UM
        stepped = self.at("ids", nearby, vgs, vds, vsb, finger_width_um)
        ids, gm = quantities["ids"], quantities["gm"]
        usable = (ids > LEAST_DENSITY * finger_width_um) & (gm > 0)
        if not usable.any():
            raise TableError(f"{self.device} conducts nowhere at L {length_um:g} um, VDS {vds:g} V")
        gm_id = np.where(usable, gm / np.where(usable, ids, 1.0), 0.0)

        # Keep the branch from the peak of gm/ID upwards in VGS, where gm/ID falls steadily
        peak = int(np.argmax(gm_id))
        keep = np.arange(peak, len(vgs))
        keep = keep[usable[keep]]
        falling = np.concatenate([[True], np.diff(gm_id[keep]) < 0])
        keep = keep[:int(np.argmin(falling)) if not falling.all() else len(keep)]

        width = finger_width_um
        kT = BOLTZMANN * (self.temperature + 273.15)
        view = {
            "vgs": vgs[keep],
            "gm_id": gm_id[keep],
            "current_density": ids[keep] / width,
            "gm_gds": gm[keep] / quantities["gds"][keep],
            "transit_frequency": gm[keep] / (2 * math.pi * quantities["cgg"][keep]),
            "cgg_per_width": quantities["cgg"][keep] / width,
            "cgs_per_width": quantities["cgs"][keep] / width,
            "cgd_per_width": quantities["cgd"][keep] / width,
            "cdd_per_width": quantities["cdd"][keep] / width,
            "css_per_width": quantities["css"][keep] / width,
            "cds_per_width": quantities["cds"][keep] / width,
            "cdg_per_width": quantities["cdg"][keep] / width,
            "source_fringe": quantities["lp_cfr"][keep],
            "drain_fringe": quantities["lp_cfrd"][keep],
            "gate_bulk_overlap": quantities["lp_cgbov"][keep],
            "gmb_gm": quantities["gmb"][keep] / gm[keep],
            "vdss": quantities["vdss"][keep],
            "length_sensitivity": (stepped[keep] - ids[keep]) / (ids[keep] * (nearby - length_um)),
            "thermal_noise_factor": quantities["sid"][keep] / (4 * kT * gm[keep]),
            "flicker_noise_area": quantities["sfl"][keep] * width * length_um / gm[keep] ** 2,
        }
        return View(view, self, length_um, vds, vsb, finger_width_um)


def window_starts(axis, coordinates):
    # First of the four nodes around each coordinate, kept inside the axis
    starts = np.searchsorted(axis, coordinates, side="right") - NODES // 2
    return np.clip(starts, 0, len(axis) - NODES)


def spline(grid_axes, values):
    # Solve the spline directly, since scipy's default iterative solver leaves errors near 1e-5
    return RegularGridInterpolator(grid_axes, values, method="cubic", solver=spsolve)


def clipped(interpolator, grid_axes, points):
    points = np.stack([np.clip(points[..., index], axis[0], axis[-1]) for index, axis in enumerate(grid_axes)],
                      axis=-1)
    return interpolator(points)


def cubic(grid_axes, values, points):
    return clipped(spline(grid_axes, values), grid_axes, points)


def cubic_each(grid_axes, values, points):
    # Interpolate over the grid axes, with each query point reading its own slice of the last axis
    result = np.empty(len(points))
    for start in range(0, len(points), 256):
        chunk = slice(start, start + 256)
        block = cubic(grid_axes, values[..., chunk], points[chunk])
        result[chunk] = np.diagonal(block) if block.ndim == 2 else block
    return result


class View:
    def __init__(self, columns, table, length_um, vds, vsb, finger_width_um):
        self.columns = columns
        self.table = table
        self.conditions = f"{table.device} {table.corner} {table.temperature:g} C, L {length_um:g} um, " \
                          f"VDS {vds:g} V, VSB {vsb:g} V, {finger_width_um:g} um fingers"

    def __getitem__(self, name):
        return self.columns[name]

    def at(self, name, gm_id):
        # Interpolate a column at a gm/ID inside the tabled span
        if name not in self.columns:
            raise TableError(f"unknown column {name!r}; the view holds {', '.join(self.columns)}")
        span = self.columns["gm_id"]
        if not span[-1] <= gm_id <= span[0]:
            raise TableError(f"gm/ID {gm_id:g} 1/V lies outside {span[-1]:.3g} to {span[0]:.3g} 1/V "
                             f"for {self.conditions}")
        return float(np.interp(gm_id, span[::-1], self.columns[name][::-1]))
