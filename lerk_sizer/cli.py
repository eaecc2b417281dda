# lerk-sizer command line

import argparse
import pathlib
import sys

from . import (bench_check, drawn_refresh, kit, kit_lvs, lef, netlist, operating_check, prediction, reduce,
               reduction_check, sizing, specification, spice, tables)
from .checks import guard_ring, inner_labels, wide_space
from .layout import cmfb, core, pair, top

BUILD = pathlib.Path("build")


def stage_size(name):
    spec = specification.read(name)
    chosen, misses = drawn_refresh.size(spec, BUILD)
    path = sizing.write(sizing.annotate(chosen, spec), BUILD)
    currents = chosen["currents_a"]
    capacitors = chosen["capacitors_f"]
    print(f"size {name}: pair {currents['pair'] * 1e6:.0f} uA a side, tail {currents['tail'] * 1e6:.0f} uA, "
          f"refresh {capacitors['refresh'] * 1e15:.1f} fF, sized for {capacitors['refresh_excess'] * 1e15:.1f} fF more "
          f"from its switches and wiring, sense {capacitors['sense'] * 1e15:.0f} fF, into {path}")
    for row, figure, value, aim in misses:
        print(f"size {name}: short of {row}, {figure} {value:.3g} against the sizing's aim of {aim:.3g}")


def stage_predict(name):
    spec = specification.read(name)
    chosen = sizing.load(name, BUILD)
    print(f"predict {name}: worst of both CMFB phases at each corner")
    header = ("corner", "dc_gain_db", "ugb_mhz", "pm_deg", "vn_1mhz_nv", "sr_v_us", "vpp_diff", "idd_ma",
              "vos_sigma_instance_mv", "vos_sigma_mv", "vos_sigma_finger_mv")
    print("| " + " | ".join(header) + " |")
    print("|" + "---|" * len(header))

    def show(corner, worst):
        print(f"| {corner} | " + " | ".join(f"{worst[figure]:.3g}" for figure in header[1:]) + " |", flush=True)

    results = prediction.predict(chosen, spec.corners, report=show)
    path = prediction.write(BUILD / name / "prediction.json", name, results)
    print(f"predict {name}: {path}")


def stage_netlist(name):
    chosen = sizing.load(name, BUILD)
    for path in netlist.write_all(chosen, BUILD / name / "netlist"):
        print(f"netlist {name}: {path}")
    for path in netlist.write_benches(chosen, BUILD / name / "benches"):
        print(f"netlist {name}: {path}")


def stage_layout(name):
    # Draw the pair first, since the core places it as drawn
    chosen = sizing.load(name, BUILD)
    pair_path = pair.write(chosen, BUILD / name / "gds")
    print(f"layout {name}: {pair_path}")
    path = core.write(chosen, BUILD / name / "gds", pair_path)
    print(f"layout {name}: {path}")
    path = cmfb.write(chosen, BUILD / name / "gds")
    print(f"layout {name}: {path}")
    path, lengths = top.write(chosen, BUILD / name / "gds")
    print(f"layout {name}: {path}, output routes {lengths['outp']:.2f} and {lengths['outn']:.2f} um")


def stage_lef(name):
    chosen = sizing.load(name, BUILD)
    for kind in netlist.CELLS:
        cell = netlist.cell_name(chosen, kind)
        path = lef.write(BUILD / name / "gds" / f"{cell}.gds", kind, BUILD / name / "lef")
        print(f"lef {name}: {path}")


def stage_check_ring(name):
    cell = netlist.cell_name(sizing.load(name, BUILD), "fc_pair")
    return guard_ring.main([str(BUILD / name / "gds" / f"{cell}.gds"), "--cell", cell])


def stage_check_labels(name):
    cell = netlist.cell_name(sizing.load(name, BUILD), "fc_ota")
    return inner_labels.main(BUILD / name / "gds" / f"{cell}.gds", cell)


def stage_check_spacing(name):
    chosen = sizing.load(name, BUILD)
    cells = [netlist.cell_name(chosen, kind) for kind in netlist.CELLS]
    return wide_space.main([(BUILD / name / "gds" / f"{cell}.gds", cell) for cell in cells])


def stage_operating_check(name):
    return operating_check.main(name, BUILD)


def stage_bench_check(name):
    return bench_check.main(name, BUILD)


def stage_reduce(name):
    return reduce.main(name, BUILD)


def stage_reduction_check(name):
    return reduction_check.main(name, BUILD)


def stage_kit_lvs(name):
    return kit_lvs.main(name, BUILD)


STAGES = {
    "size": stage_size,
    "predict": stage_predict,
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
    for stage in list(STAGES) + ["build", "check-ring", "check-labels", "check-spacing", "operating-check",
                                  "bench-check", "reduce", "reduction-check", "kit-lvs", "limits"]:
        command = commands.add_parser(stage)
        command.add_argument("designs", nargs="+", metavar="DESIGN")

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
            if arguments.command == "limits":
                status |= specification.main_limits(name)
            elif arguments.command == "check-ring":
                status |= stage_check_ring(name)
            elif arguments.command == "check-labels":
                status |= stage_check_labels(name)
            elif arguments.command == "check-spacing":
                status |= stage_check_spacing(name)
            elif arguments.command == "operating-check":
                status |= stage_operating_check(name)
            elif arguments.command == "bench-check":
                status |= stage_bench_check(name)
            elif arguments.command == "reduce":
                status |= stage_reduce(name)
            elif arguments.command == "reduction-check":
                status |= stage_reduction_check(name)
            elif arguments.command == "kit-lvs":
                status |= stage_kit_lvs(name)
            elif arguments.command == "build":
                for stage in STAGES.values():
                    stage(name)
            else:
                STAGES[arguments.command](name)
        return status
    except (specification.SpecificationError, sizing.SizingError, prediction.PredictionError, netlist.BenchError,
            kit.KitError, lef.LefError, tables.TableError, spice.SpiceError, RuntimeError) as error:
        print(f"lerk-sizer: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
