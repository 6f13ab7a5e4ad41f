import argparse
import os
import shlex
import sys
from pathlib import Path

from jeweller import checks
from jeweller import corners as corner_names
from jeweller import kit as kits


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


def command_char(arguments):
    from jeweller import char

    if arguments.sample:
        if arguments.cells or arguments.vdd or arguments.temps or arguments.corner:
            raise ValueError("--sample names its own cells and corners")
        plan = read_sample(arguments.sample)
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
    cells = read_cells(arguments.cells)
    return run_plan(char, [(corner, cells) for corner in corner_list], arguments)


def run_plan(char, plan, arguments):
    command = "jeweller " + " ".join(shlex.quote(word) for word in sys.argv[1:])
    jobs, seconds = char.run_char(plan, arguments.out, arguments.pdk, arguments.template, arguments.jobs,
                                  arguments.build, command)
    runs = sum(job.runs for job in jobs)
    print(f"char: {len(jobs)} cell corners, {runs} transients run, {seconds / 60:.1f} CPU-minutes", file=sys.stderr)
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
    result = holdout.run_holdout(arguments.corner, read_cells(arguments.cells), arguments.out, arguments.pdk,
                                 arguments.jobs, arguments.build, command)
    print(holdout.format_medians(result.summaries))
    print(f"holdout: {len(result.rows)} entries compared, written to {result.folder}; char took "
          f"{result.cpu_seconds / 60:.1f} CPU-minutes", file=sys.stderr)
    return 0


def command_check(arguments):
    checks.load(arguments.kind).run(arguments)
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jeweller")
    commands = parser.add_subparsers(dest="command", required=True)
    shared = argparse.ArgumentParser(add_help=False)
    shared.add_argument("--pdk")
    shared.add_argument("--build", default="build")
    shared.add_argument("--jobs", type=int, default=os.cpu_count())

    corners = commands.add_parser("corners", help="list the kit's shipped hd corners")
    corners.add_argument("--list", metavar="PDK", required=True)
    corners.set_defaults(run=command_corners)

    char = commands.add_parser("char", parents=[shared], help="characterise cells at new corners")
    char.add_argument("--cells")
    char.add_argument("--sample")
    char.add_argument("--vdd")
    char.add_argument("--temps")
    char.add_argument("--corner", action="append")
    char.add_argument("--out", default="build/lib")
    char.add_argument("--template")
    char.set_defaults(run=command_char)

    devfit = commands.add_parser("devfit", parents=[shared], help="fit the temperature model of sky130_fd_pr devices")
    devfit.add_argument("--device", action="append")
    devfit.add_argument("--cells")
    devfit.add_argument("--temps", required=True)
    devfit.add_argument("--w", type=float, default=1.0)
    devfit.add_argument("--l", type=float, default=0.15)
    devfit.add_argument("--out", default="build/devfit/fit.json")
    devfit.set_defaults(run=command_devfit)

    holdout = commands.add_parser("holdout", parents=[shared],
                                  help="characterise a shipped corner and compare with the kit's tables")
    holdout.add_argument("--corner", required=True)
    holdout.add_argument("--cells", default="cells/hd5.txt")
    holdout.add_argument("--out", default="build/holdout")
    holdout.set_defaults(run=command_holdout)

    misses = commands.add_parser("misses", help="compare the arcs left out of written libraries with the pending list")
    misses.add_argument("folders", nargs="+")
    misses.add_argument("--pending", default="signoff/pending")
    misses.set_defaults(run=command_misses)

    check = commands.add_parser("check", parents=[shared], help="run one of the project's own checks")
    check.add_argument("kind", choices=checks.KINDS)
    check.add_argument("--device", action="append")
    check.add_argument("--lib", action="append")
    check.add_argument("--w", type=float, default=1.0)
    check.add_argument("--l", type=float, default=0.15)
    check.set_defaults(run=command_check)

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


if __name__ == "__main__":
    sys.exit(main())
