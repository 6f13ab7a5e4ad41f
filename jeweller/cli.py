import argparse
import os
import shlex
import sys
from pathlib import Path

from jeweller import checks
from jeweller import corners as corner_names
from jeweller import kit as kits

ROOT = Path(__file__).resolve().parents[1]
INTERRUPTED = 130

# the cell lists lie beside the package in the project, so the default does not hang on the working folder
DEFAULT_HOLDOUT_CELLS = [ROOT / "cells" / "hd6.txt", ROOT / "cells" / "mapping.txt"]


def read_cells(path):
    names = []
    for line in Path(path).read_text().splitlines():
        line = line.split("#", 1)[0].strip()
        if line:
            names.append(line)
    if not names:
        raise ValueError(f"{path} names no cell")
    return names


def command_corners(arguments):
    rows = kits.shipped_corners(kits.find_kit(arguments.list))
    print(kits.format_corner_table(rows))
    return 0


def read_sample(path):
    plan = {}
    for line in Path(path).read_text().splitlines():
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) < 2:
            raise ValueError(f"{path}: {line!r} names a corner and no cell")
        corner = corner_names.parse_name(words[0])
        plan.setdefault(corner, []).extend(words[1:])
    if not plan:
        raise ValueError(f"{path} names no corner")
    return list(plan.items())


def read_cell_lists(paths, kit):
    """The cells of every list in order, each once; a cell the kit lacks is named with its list."""
    cells = []
    for path in paths:
        listed = read_cells(path)
        absent = kits.absent_cells(kit, listed)
        if absent:
            raise ValueError(f"{path} names {', '.join(absent)}, which the kit {kit.root} lacks (its library's "
                             "netlist defines no such subcircuit)")
        cells += [cell for cell in listed if cell not in cells]
    return cells


def command_char(arguments):
    from jeweller import char

    kit = kits.find_kit(arguments.pdk)
    if arguments.sample:
        if arguments.cells or arguments.vdd or arguments.temps or arguments.corner:
            raise ValueError("--sample names its own cells and corners")
        plan = read_sample(arguments.sample)
        for _, cells in plan:
            absent = kits.absent_cells(kit, cells)
            if absent:
                raise ValueError(f"{arguments.sample} names {', '.join(absent)}, which the kit {kit.root} lacks "
                                 "(its library's netlist defines no such subcircuit)")
        return run_plan(char, plan, arguments)
    if not arguments.cells:
        raise ValueError("name the cells by --cells FILE, or a whole plan by --sample FILE")
    vdds = corner_names.parse_list(arguments.vdd, "supply") if arguments.vdd else []
    temps = corner_names.parse_list(arguments.temps, "temperature") if arguments.temps else []
    if bool(vdds) != bool(temps):
        raise ValueError("--vdd and --temps go together")
    corner_list = corner_names.corners_from(vdds, temps, arguments.corner or [])
    if not corner_list:
        raise ValueError("name at least one corner, by --corner or by --vdd and --temps")
    cells = read_cell_lists(arguments.cells, kit)
    return run_plan(char, [(corner, cells) for corner in corner_list], arguments)


def run_plan(char, plan, arguments):
    command = "jeweller " + " ".join(shlex.quote(word) for word in sys.argv[1:])
    jobs, seconds = char.run_char(plan, arguments.out, arguments.pdk, arguments.template, arguments.jobs,
                                  arguments.build, command, char.Progress(), refine=arguments.refine,
                                  netlist=arguments.netlist)
    simulated = sum(job.simulated for job in jobs)
    cached = sum(job.cached for job in jobs)
    print(f"char: {len(jobs)} cell corners written to {arguments.out}, {simulated} points simulated, {cached} from "
          f"the cache, {seconds / 60:.1f} CPU-minutes", file=sys.stderr)
    left_out = 0
    for job in jobs:
        listed = char.library_folder(arguments.out, job) / job.corner.name / "misses.csv"
        for number in sorted(job.misses):
            worst = max(job.misses[number], key=lambda miss: miss.error_pct)
            left_out += 1
            print(f"char: left out {job.view.name} {job.arcs[number].key} at {job.corner.name}, "
                  f"{worst.error_pct:.2f} % off at worst ({worst.kind} at slew {worst.slew:.6g}, load "
                  f"{worst.load:.6g}), listed in {listed}", file=sys.stderr)
        for number in sorted(set(job.slopes) - set(job.misses)):
            worst = max(job.slopes[number], key=lambda sign: abs(sign.simulated))
            left_out += 1
            print(f"char: left out {job.view.name} {job.arcs[number].key} at {job.corner.name}, its {worst.kind} "
                  f"difference over temperature written with the other sign from the direct runs (at slew "
                  f"{worst.slew:.6g}, load {worst.load:.6g}), listed in "
                  f"{listed}", file=sys.stderr)
    if left_out:
        print(f"char: {left_out} arcs left out of the written libraries", file=sys.stderr)
    return 0


def command_devfit(arguments):
    from jeweller import devfit

    devices = list(arguments.device or [])
    if arguments.cells:
        devices += devfit.devices_of_cells(kits.find_kit(arguments.pdk), read_cells(arguments.cells))
    if not devices:
        raise ValueError("name the devices by --device, or the cells whose devices to fit by --cells")
    temps = corner_names.parse_list(arguments.temps, "temperature")
    command = "jeweller " + " ".join(shlex.quote(word) for word in sys.argv[1:])
    fitted = devfit.run_devfit(devices, temps, arguments.out, arguments.w, arguments.l, arguments.build,
                               arguments.jobs, arguments.pdk, command)
    print(devfit.format_table(fitted))
    print(f"devfit: fit written to {arguments.out}", file=sys.stderr)
    return 0


def command_holdout(arguments):
    from jeweller import holdout

    command = "jeweller " + " ".join(shlex.quote(word) for word in sys.argv[1:])
    kit = kits.find_kit(arguments.pdk)
    lists = arguments.cells or DEFAULT_HOLDOUT_CELLS
    listed = [cell for path in lists for cell in read_cells(path)]
    holdout.shipped_corner(kit, arguments.corner, holdout.library_of_cells(listed))
    cells = read_cell_lists(lists, kit)
    result = holdout.run_holdout(arguments.corner, cells, arguments.out, arguments.pdk, arguments.jobs,
                                 arguments.build, command, arguments.netlist)
    print(holdout.format_medians(result.summaries))
    print()
    print(holdout.format_cell_medians(result.rows))
    print(f"holdout: {len(result.rows)} entries compared, written to {result.folder}; char took "
          f"{result.cpu_seconds / 60:.1f} CPU-minutes", file=sys.stderr)
    return 0


def command_flip(arguments):
    from jeweller import char, flip

    kit = kits.find_kit(arguments.pdk)
    supplies = flip.parse_range(arguments.vdd_range)
    cells = read_cell_lists(arguments.cells, kit)
    result = flip.run_flip(cells, supplies, arguments.fit, arguments.slew, arguments.load, arguments.pdk,
                           arguments.jobs, arguments.build, char.Progress(command="flip"), arguments.netlist)
    text = flip.format_summary(result)
    print(text)
    out = Path(arguments.out)
    flip.write_csv(result, out / "flip.csv")
    command = "jeweller " + " ".join(shlex.quote(word) for word in sys.argv[1:])
    (out / "flip.txt").write_text(f"# made by: {command}\n{text}\n")
    flip.plot_cells(result, out)
    print(f"flip: {len(result.sweeps)} delay tables over {len(supplies)} supplies written to {out}, "
          f"{result.cpu_seconds / 60:.1f} CPU-minutes", file=sys.stderr)
    return 0


def command_check(arguments):
    checks.load(arguments.kind).run(arguments)
    return 0


def command_power(arguments):
    from jeweller import power

    power.run_power(arguments.lib, arguments.build, arguments.liberty)
    return 0


def command_misses(arguments):
    from jeweller import misses

    missing, stale = misses.compare(arguments.folders, Path(arguments.pending).read_text())
    for row in missing:
        print(f"misses: no row in {arguments.pending} for {row}")
    for name in stale:
        print(f"misses: {name} stands in {arguments.pending} but no miss stands under it")
    if missing or stale:
        return 1
    print(f"misses: every missed arc of {len(arguments.folders)} corner folders stands in {arguments.pending}")
    return 0


def build_parser():
    cores = os.cpu_count() or 1
    parser = argparse.ArgumentParser(prog="jeweller", description="Re-characterise sky130_fd_sc_hd cells at new "
                                     "supply and temperature corners with ngspice, and write Liberty.")
    commands = parser.add_subparsers(dest="command", required=True, metavar="COMMAND")
    shared = argparse.ArgumentParser(add_help=False)
    shared.add_argument("--pdk", metavar="KIT", help="the kit folder, or a kit name under $PDK_ROOT "
                        "(default: $PDK_ROOT/sky130A)")
    shared.add_argument("--build", default="build", metavar="DIR",
                        help="folder of the ngspice cache and run folders (default: %(default)s)")
    shared.add_argument("--jobs", type=int, default=cores, metavar="N",
                        help=f"ngspice runs at once, one thread each (default: the machine's {cores} cores)")

    corners = commands.add_parser("corners", help="list the kit's shipped hd corners")
    corners.add_argument("--list", metavar="KIT", required=True, help="the kit folder, or a kit name under $PDK_ROOT")
    corners.set_defaults(run=command_corners)

    char = commands.add_parser("char", parents=[shared], help="characterise cells at new corners")
    char.add_argument("--cells", action="append", metavar="FILE",
                      help="a cell list, one name a line; repeat for more lists (no default)")
    char.add_argument("--sample", metavar="FILE",
                      help="a plan of corners and cells, one corner a line, in place of --cells and the corners")
    char.add_argument("--vdd", metavar="V[,V]", help="supplies in volts, with --temps (no default)")
    char.add_argument("--temps", metavar="T[,T]", help="temperatures in Celsius, with --vdd (no default)")
    char.add_argument("--corner", action="append", metavar="NAME",
                      help="a corner in the kit's form, such as tt_n40C_1v30; repeatable")
    char.add_argument("--out", default="build/lib", metavar="DIR",
                      help="folder of the corner folders written (default: %(default)s)")
    char.add_argument("--template", metavar="CORNER",
                      help="the shipped corner whose header and grid to use (default: the shipped corner nearest "
                      "in supply, then in temperature to 25 C, ties to the lower supply and the slower process)")
    char.add_argument("--refine", action="store_true",
                      help="refine each cell's index over every temperature of its supply even where libs/index "
                      "holds one, and write it under OUT/index (default: read the committed index where there is one)")
    char.add_argument("--netlist", choices=kits.SOURCES,
                      help="simulate every cell on this netlist source, for a run that is not committed (default: "
                      "each cell's source in cells/netlists.txt, extracted where it names none)")
    char.set_defaults(run=command_char)

    devfit = commands.add_parser("devfit", parents=[shared], help="fit the temperature model of sky130_fd_pr devices")
    devfit.add_argument("--device", action="append", metavar="NAME",
                        help="a sky130_fd_pr device such as nfet_01v8; repeatable")
    devfit.add_argument("--cells", metavar="FILE", help="also fit every device these cells' netlists use")
    devfit.add_argument("--temps", required=True, metavar="T,T,...", help="temperatures in Celsius (required)")
    devfit.add_argument("--w", type=float, default=1.0, help="device width in um (default: %(default)s)")
    devfit.add_argument("--l", type=float, default=0.15, help="device length in um (default: %(default)s)")
    devfit.add_argument("--out", default="build/devfit/fit.json", metavar="FILE",
                        help="fit written as JSON (default: %(default)s)")
    devfit.set_defaults(run=command_devfit)

    holdout = commands.add_parser("holdout", parents=[shared],
                                  help="characterise a shipped corner and compare with the kit's tables")
    holdout.add_argument("--corner", required=True, metavar="NAME", help="a corner the kit ships (required)")
    holdout.add_argument("--cells", action="append", metavar="FILE",
                         help="a cell list; repeatable (default: "
                         f"{' and '.join(str(path) for path in DEFAULT_HOLDOUT_CELLS)})")
    holdout.add_argument("--out", default="build/holdout", metavar="DIR",
                         help="folder of the holdout results (default: %(default)s)")
    holdout.add_argument("--netlist", choices=kits.SOURCES,
                         help="simulate every cell on this netlist source (default: each cell's source in "
                         "cells/netlists.txt)")
    holdout.set_defaults(run=command_holdout)

    flip = commands.add_parser("flip", parents=[shared],
                               help="find the supply at which each arc's delay stops rising with temperature")
    flip.add_argument("--cells", action="append", required=True, metavar="FILE",
                      help="a cell list; repeatable (required)")
    flip.add_argument("--vdd-range", default="1.30:1.80:0.05", metavar="LO:HI:STEP",
                      help="the supply sweep in volts, each a whole hundredth (default: %(default)s)")
    flip.add_argument("--slew", type=float, metavar="NS",
                      help="input slew held over the sweep (default: the middle slew of each arc's index in the "
                      "lowest supply's template)")
    flip.add_argument("--load", type=float, metavar="PF",
                      help="load held over the sweep (default: the middle load of each arc's index in the lowest "
                      "supply's template)")
    flip.add_argument("--fit", default="build/devfit/fit.json", metavar="FILE",
                      help="devfit's result, with every driving device of the cells (default: %(default)s)")
    flip.add_argument("--out", default="build/flip", metavar="DIR",
                      help="folder of flip.csv, flip.txt and a plot per cell (default: %(default)s)")
    flip.add_argument("--netlist", choices=kits.SOURCES,
                      help="simulate every cell on this netlist source (default: each cell's source in "
                      "cells/netlists.txt)")
    flip.set_defaults(run=command_flip)

    misses = commands.add_parser("misses", help="compare the arcs left out of written libraries with the pending list")
    misses.add_argument("folders", nargs="+", metavar="FOLDER", help="corner folders written by char")
    misses.add_argument("--pending", default="signoff/pending", metavar="FILE",
                        help="the pending list (default: %(default)s)")
    misses.set_defaults(run=command_misses)

    power = commands.add_parser("power", help="map the mapping design onto each corner's written cells and report "
                                "its power with OpenSTA")
    power.add_argument("--lib", action="append", metavar="FOLDER",
                       help="a folder or file of written libraries, or a corner name under BUILD/lib; repeatable "
                       "(default: every corner folder under BUILD/lib)")
    power.add_argument("--liberty", metavar="FILE",
                       help="read this Liberty in OpenSTA in place of the written files, such as the kit's own library "
                       "of the corner (default: the written files)")
    power.add_argument("--build", default="build", metavar="DIR",
                       help="folder of the runs, under BUILD/power (default: %(default)s)")
    power.set_defaults(run=command_power)

    check = commands.add_parser("check", parents=[shared], help="run one of the project's own checks")
    check.add_argument("kind", choices=checks.KINDS, help="the check to run")
    check.add_argument("--device", action="append", metavar="NAME",
                       help="devfit: a device to check; repeatable (default: nfet_01v8, pfet_01v8 and pfet_01v8_hvt)")
    check.add_argument("--lib", action="append", metavar="FOLDER",
                       help="capacitance, energy, leakage, paths, mapping, slope, threestate: a folder or file of "
                       "written libraries, or a corner name under BUILD/lib; repeatable (default: every corner folder "
                       "under BUILD/lib)")
    check.add_argument("--w", type=float, default=1.0, help="devfit: device width in um (default: %(default)s)")
    check.add_argument("--l", type=float, default=0.15, help="devfit: device length in um (default: %(default)s)")
    check.set_defaults(run=command_check)
    return parser


def main(argv=None):
    parser = build_parser()

    # argparse takes a list such as -40,25 for an option, so it is joined to its flag first
    words = []
    for word in sys.argv[1:] if argv is None else argv:
        if words and words[-1] == "--temps" and word.startswith("-"):
            words[-1] = f"--temps={word}"
        else:
            words.append(word)
    arguments = parser.parse_args(words)
    try:
        return arguments.run(arguments)
    except (ValueError, RuntimeError, OSError) as error:
        print(f"jeweller {arguments.command}: {error}", file=sys.stderr)
        return 1
    except KeyboardInterrupt as interrupt:
        print(f"jeweller {arguments.command}: interrupted; {interrupt_note(interrupt, arguments)}", file=sys.stderr)
        return INTERRUPTED


def interrupt_note(interrupt, arguments):
    stopped = getattr(interrupt, "stopped", None)
    ended = f"{stopped} running ngspice processes ended, " if stopped is not None else ""
    return (f"{ended}finished decks stay in {Path(arguments.build) / 'cache'} for a rerun, and earlier output is "
            "left as it was")


if __name__ == "__main__":
    sys.exit(main())
