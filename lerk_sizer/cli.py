# lerk-sizer command line

import argparse
import pathlib
import sys

from . import design, kit, lef, netlist, tables
from .checks import guard_ring
from .layout import pair

BUILD = pathlib.Path("build")
FIRST_CUT = pathlib.Path("first_cut")


def stage_size(name):
    sizing = design.size(name, FIRST_CUT, BUILD)
    pair = sizing["pair"]
    print(f"size {name}: pair W/L = {pair['width_um']:g}/{pair['length_um']:g} um "
          f"in {design.PAIR_UNITS} units of {pair['fingers_per_unit']} fingers, from {sizing['source']}")


def stage_netlist(name):
    path = netlist.write_pair(design.load_sizing(name, BUILD), BUILD / name / "netlist")
    print(f"netlist {name}: {path}")


def stage_layout(name):
    path = pair.write(design.load_sizing(name, BUILD), BUILD / name / "gds")
    print(f"layout {name}: {path}")


def stage_lef(name):
    cell = design.cell_name(name, "fc_pair")
    path = lef.write(BUILD / name / "gds" / f"{cell}.gds", "fc_pair", BUILD / name / "lef")
    print(f"lef {name}: {path}")


def stage_check_ring(name):
    cell = design.cell_name(name, "fc_pair")
    return guard_ring.main([str(BUILD / name / "gds" / f"{cell}.gds"), "--cell", cell])


STAGES = {
    "size": stage_size,
    "netlist": stage_netlist,
    "layout": stage_layout,
    "lef": stage_lef,
}


def stage_tables(arguments):
    tables.build(arguments.folder, devices=arguments.device, corners=arguments.corner,
                 temperatures=arguments.temperature, workers=arguments.workers)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lerk-sizer")
    commands = parser.add_subparsers(dest="command", required=True)
    for stage in list(STAGES) + ["build", "check-ring"]:
        command = commands.add_parser(stage)
        command.add_argument("designs", nargs="+", metavar="DESIGN", choices=design.DESIGNS)

    # Device tables belong to the kit, not to a design
    command = commands.add_parser("tables")
    command.add_argument("--device", nargs="+", default=list(tables.DEVICES))
    command.add_argument("--corner", nargs="+", default=list(tables.CORNERS))
    command.add_argument("--temperature", nargs="+", type=float, default=list(tables.TEMPERATURES_C))
    command.add_argument("--workers", type=int, default=None)
    command.add_argument("--folder", type=pathlib.Path, default=tables.FOLDER)
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "tables":
            return stage_tables(arguments)
        status = 0
        for name in arguments.designs:
            if arguments.command == "check-ring":
                status |= stage_check_ring(name)
            elif arguments.command == "build":
                for stage in STAGES.values():
                    stage(name)
            else:
                STAGES[arguments.command](name)
        return status
    except (design.DesignError, kit.KitError, lef.LefError, tables.TableError, RuntimeError) as error:
        print(f"lerk-sizer: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
