import argparse
import os
import tempfile
from collections import defaultdict
from pathlib import Path

from jeweller import char, corners, spice
from jeweller import kit as kits
from jeweller.cli import read_cell_lists
from jeweller.spice import Deck

ROOT = Path(__file__).resolve().parents[1]
RUNS = ("shared", "apart", "baseline")


def run(plan, build, jobs, deck_points=char.DECK_POINTS, netlist=None):
    """The jobs and CPU-minutes of one char run from an empty cache, refining as the committed run does."""
    saved = char.DECK_POINTS
    char.DECK_POINTS = deck_points
    try:
        with tempfile.TemporaryDirectory(dir=build) as folder:
            done, seconds = char.run_char(plan, Path(folder) / "lib", jobs=jobs, build=folder,
                                          command="bench/char_temperatures.py", refine=True, netlist=netlist)
    finally:
        char.DECK_POINTS = saved
    return done, seconds / 60


def load_seconds(cell, corner, build, source):
    """CPU seconds of a deck that loads the models and the cell and runs one operating point with every port at
    ground, since ngspice's batch mode fails a deck that runs nothing."""
    kit = kits.find_kit(None)
    subckt, ports = kits.netlist(kit, cell, source)
    text = (f"* jeweller load deck: {cell}\n.lib {kit.models} {corner.process}\n{subckt.strip()}\n"
            f"x_dut {' '.join('0' for _ in ports)} {cell}\n.control\n"
            f"{char.decks.CONTROL_START}op\necho \"jeweller point 0 loaded=1\"\n.endc\n.end\n")
    deck = Deck("load", text, {0: ["loaded"]}, {0: "model load"}, 0)
    with tempfile.TemporaryDirectory(dir=build) as folder:
        return spice.run(deck, Path(folder) / "cache", Path(folder) / "runs").seconds


def split(done, loads):
    """Rows of decks, transients, CPU-minutes and the model loads' share, by stage and kind and by cell."""
    by_stage = defaultdict(lambda: [0, 0, 0.0, 0.0])
    by_cell = defaultdict(lambda: [0, 0, 0.0, 0.0])
    for job in done:
        for cost in job.costs:
            for table, key in ((by_stage, (cost.stage, cost.kind)), (by_cell, job.view.name)):
                row = table[key]
                row[0] += 1
                row[1] += cost.transients
                row[2] += cost.seconds / 60
                row[3] += loads[job.view.name] / 60
    return by_stage, by_cell


def print_split(title, table, label):
    print(title)
    print(f"{label:<52} {'decks':>6} {'transients':>10} {'CPU-minutes':>12} {'model loads':>12}")
    for key, (count, runs, minutes, loaded) in sorted(table.items(), key=lambda item: -item[1][2]):
        name = ", ".join(key) if isinstance(key, tuple) else key.removeprefix(f"{kits.LIBRARY}__")
        print(f"{name:<52} {count:>6} {runs:>10} {minutes:>12.1f} {loaded:>12.1f}")
    print(f"{'all':<52} {sum(row[0] for row in table.values()):>6} {sum(row[1] for row in table.values()):>10} "
          f"{sum(row[2] for row in table.values()):>12.1f} {sum(row[3] for row in table.values()):>12.1f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--vdd", type=float, default=1.30)
    parser.add_argument("--temps", default="-40,25,85,125")
    parser.add_argument("--cells", action="append")
    parser.add_argument("--baseline-cell", default="sky130_fd_sc_hd__clkinv_8")
    parser.add_argument("--runs", default=",".join(RUNS),
                        help="which runs, of shared (the temperatures of a supply in one deck), apart (one "
                             "temperature a deck) and baseline (one point a deck)")
    parser.add_argument("--netlist", choices=kits.SOURCES,
                        help="every cell's netlist source (default: each cell's source in cells/netlists.txt)")
    parser.add_argument("--build", default="build/bench")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    words = []
    for word in os.sys.argv[1:]:
        if words and words[-1] == "--temps" and word.startswith("-"):
            words[-1] = f"--temps={word}"
        else:
            words.append(word)
    arguments = parser.parse_args(words)
    wanted = arguments.runs.split(",")
    unknown = sorted(set(wanted) - set(RUNS))
    if unknown:
        parser.error(f"--runs names {', '.join(unknown)}, not one of {', '.join(RUNS)}")
    temps = corners.parse_list(arguments.temps, "temperature")
    corner_list = corners.corners_from([arguments.vdd], temps, [])
    lists = arguments.cells or [ROOT / "cells" / "hd6.txt", ROOT / "cells" / "mapping.txt"]
    cells = read_cell_lists(lists, kits.find_kit(None))
    Path(arguments.build).mkdir(parents=True, exist_ok=True)

    # each run takes a cache of its own, so nothing is served from an earlier run
    rows = []
    shared = None
    if "shared" in wanted:
        shared, minutes = run([(corner, cells) for corner in corner_list], arguments.build, arguments.jobs,
                              netlist=arguments.netlist)
        rows.append((f"{len(cells)} cells, {len(temps)} temperatures a deck", sum(job.runs for job in shared),
                     minutes))
    if "apart" in wanted:
        apart = [run([(corner, cells)], arguments.build, arguments.jobs, netlist=arguments.netlist)
                 for corner in corner_list]
        rows.append((f"{len(cells)} cells, 1 temperature a deck", sum(job.runs for done, _ in apart for job in done),
                     sum(minutes for _, minutes in apart)))
    if "baseline" in wanted:
        baseline = [(corner, [arguments.baseline_cell]) for corner in corner_list[:1]]
        done, minutes = run(baseline, arguments.build, arguments.jobs, 1, arguments.netlist)
        rows.append((f"{arguments.baseline_cell}, 1 point a deck, {corner_list[0].name}",
                     sum(job.runs for job in done), minutes * len(temps)))

    source = arguments.netlist or "each cell's listed"
    print(f"supply {arguments.vdd:.2f} V, {len(temps)} temperatures, {arguments.jobs} workers, empty caches, "
          f"{source} netlists")
    print(f"{'run':<52} {'transients':>10} {'CPU-minutes':>12} {'a temperature':>14}")
    for name, runs, minutes in rows:
        print(f"{name:<52} {runs:>10} {minutes:>12.1f} {minutes / len(temps):>14.1f}")
    if "baseline" in wanted:
        print("the one-point row is one temperature's run times the number of temperatures")

    # where the shared run's CPU goes
    if shared is not None:
        sources = kits.sources(cells, arguments.netlist)
        loads = {cell: load_seconds(cell, corner_list[0], arguments.build, sources[cell]) for cell in cells}
        by_stage, by_cell = split(shared, loads)
        print()
        print_split("shared run by stage and deck kind; model loads at each cell's measured load time", by_stage,
                    "stage, kind")
        print()
        print_split("shared run by cell", by_cell, "cell")


if __name__ == "__main__":
    main()
