# gm/ID plots of the device tables

import pathlib
import sys

import matplotlib.style
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from . import kit, lookup, tables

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


def main():
    try:
        # Bring the two tables up to date, so that the script also runs outside make
        tables.build(devices=tables.DEVICES, corners=(CORNER,), temperatures=(TEMPERATURE_C,))
        for device in tables.DEVICES:
            path = write_plot(device)
            print(f"plots: wrote {path} ({path.stat().st_size // 1024} kB)")
    except (tables.TableError, kit.KitError) as error:
        print(f"lerk-sizer: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
