# Plots of the device tables and the drawn cells

import argparse
import pathlib
import sys

import gdstk
import matplotlib.style
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.collections import PolyCollection
from matplotlib.figure import Figure

from . import kit, lookup, netlist, sizing, tables
from .layout import layers

FOLDER = pathlib.Path("docs")

CORNER = "tt"
TEMPERATURE_C = 27
LENGTHS_UM = (0.45, 1.0, 2.5, 5.5, 10.0)
VDS = 1.5
VSB = 0.0
FINGER_WIDTH_UM = 5.0

# Name the generator in place of matplotlib's version, so that a rerun writes the same bytes
METADATA = {"Software": "lerk_sizer/plots.py (make plots)"}
SIZE_INCHES = (5.0, 7.5)
DPI = 80

# Panels as view column, axis label and scale to that axis's unit
PANELS = (
    ("gm_gds", "gm/gds", 1.0),
    ("transit_frequency", "fT (GHz)", 1e-9),
    ("current_density", "ID/W (uA/um)", 1e6),
)


def plot_path(device, folder=FOLDER):
    return pathlib.Path(folder) / f"gm_id_{device}.png"


def write_plot(device, folder=FOLDER, table_folder=tables.FOLDER):
    # One view per length
    table = lookup.load(device, CORNER, TEMPERATURE_C, folder=table_folder)
    views = [table.gm_id_view(length, VDS, VSB, FINGER_WIDTH_UM) for length in LENGTHS_UM]

    # Draw with matplotlib's own defaults, so that a personal matplotlibrc can't change the file
    with matplotlib.style.context("default"):
        figure = Figure(figsize=SIZE_INCHES, layout="constrained")
        FigureCanvasAgg(figure)
        axes = figure.subplots(len(PANELS), 1, sharex=True)
        figure.suptitle(f"{device}, {CORNER}, {TEMPERATURE_C} C\n"
                        f"VDS {VDS:g} V, VSB {VSB:g} V, {FINGER_WIDTH_UM:g} um fingers", fontsize="medium")

        # Panels
        for panel, (column, label, scale) in zip(axes, PANELS):
            for length, view in zip(LENGTHS_UM, views):
                panel.plot(view["gm_id"], view[column] * scale, label=f"L {length:g} um")
            panel.set_yscale("log")
            panel.set_ylabel(label)
            panel.grid(True, which="major", alpha=0.4)
            panel.grid(True, which="minor", alpha=0.15)

        # Legend and shared axis
        axes[0].legend(fontsize="small", ncols=2)
        axes[-1].set_xlabel("gm/ID (1/V)")
        axes[-1].set_xlim(left=0)

        # Write
        path = plot_path(device, folder)
        path.parent.mkdir(parents=True, exist_ok=True)
        figure.savefig(path, dpi=DPI, metadata=METADATA)
    return path


# Drawn cells: layers from the bottom up, with their colour and opacity
CELL_LAYERS = (
    ("n-well", layers.NWELL, "#9fd89f", 0.35),
    ("active", layers.ACTIV, "#2e8b57", 0.6),
    ("poly", layers.GATPOLY, "#d62728", 0.7),
    ("Metal1", layers.METAL1, "#1f77b4", 0.35),
    ("Metal2", layers.METAL2, "#9467bd", 0.35),
    ("Metal3", layers.METAL3, "#ff7f0e", 0.4),
    ("Metal5", layers.METAL5, "#bcbd22", 0.25),
    ("MIM", layers.MIM, "#8c564b", 0.5),
    ("TopMetal1", layers.TOP_METAL1, "#7f7f7f", 0.25),
)
CELL_WIDTH_INCHES = 8.0
CELL_DPI = 100
DRAWN_CELLS = ("fc_pair", "fc_core", "sc_cmfb", "fc_ota")


class PlotError(RuntimeError):
    pass


def cell_path(cell, folder=FOLDER):
    return pathlib.Path(folder) / f"{cell}.png"


def write_cell(gds, cell, folder=FOLDER):
    # Read the cell with everything under it flattened
    try:
        library = gdstk.read_gds(str(gds))
    except (FileNotFoundError, OSError) as error:
        raise PlotError(f"{gds}: can't be read ({error})") from None
    found = [each for each in library.cells if each.name == cell]
    if not found:
        raise PlotError(f"{gds} holds no cell {cell}")
    polygons = found[0].get_polygons()
    (x0, y0), (x1, y1) = found[0].bounding_box()

    with matplotlib.style.context("default"):
        height = CELL_WIDTH_INCHES * (y1 - y0) / (x1 - x0) + 0.8
        figure = Figure(figsize=(CELL_WIDTH_INCHES, height), layout="constrained")
        FigureCanvasAgg(figure)
        axes = figure.subplots()

        # Layers, bottom first
        for name, layer, colour, alpha in CELL_LAYERS:
            points = [polygon.points for polygon in polygons if (polygon.layer, polygon.datatype) == layer]
            axes.add_collection(PolyCollection(points, facecolors=colour, edgecolors="none", alpha=alpha,
                                               label=name))

        # Frame, legend and title
        axes.set_xlim(x0, x1)
        axes.set_ylim(y0, y1)
        axes.set_aspect("equal")
        axes.set_xlabel("x (um)")
        axes.set_ylabel("y (um)")
        axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize="small")
        axes.set_title(f"{cell}, {x1 - x0:.1f} um by {y1 - y0:.1f} um", fontsize="medium")

        # Write
        path = cell_path(cell, folder)
        path.parent.mkdir(parents=True, exist_ok=True)
        figure.savefig(path, dpi=CELL_DPI, metadata=METADATA)
    return path


def main(build_folder="build"):
    try:
        # Bring the two tables up to date, so that the script also runs outside make
        tables.build(devices=tables.DEVICES, corners=(CORNER,), temperatures=(TEMPERATURE_C,))
        for device in tables.DEVICES:
            path = write_plot(device)
            print(f"plots: wrote {path} ({path.stat().st_size // 1024} kB)")

        # Every drawn cell of every design that the layout stage has written
        for design in sorted(path.stem for path in pathlib.Path("specs").glob("*.toml")):
            chosen = sizing.load(design, build_folder)
            for base in DRAWN_CELLS:
                cell = netlist.cell_name(chosen, base)
                gds = pathlib.Path(build_folder) / design / "gds" / f"{cell}.gds"
                path = write_cell(gds, cell)
                print(f"plots: wrote {path} ({path.stat().st_size // 1024} kB)")
    except (tables.TableError, kit.KitError, sizing.SizingError, PlotError) as error:
        print(f"lerk-sizer: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    parser = argparse.ArgumentParser(prog="python3 -m lerk_sizer.plots",
                                     description="Draw the gm/ID plots of the tt, 27 C tables and every drawn cell "
                                                 "into docs/")
    parser.parse_args()

    sys.exit(main())
