import argparse
import os
import tempfile
from pathlib import Path

from jeweller import char, corners
from jeweller.cli import read_cell_lists
from jeweller.kit import find_kit

ROOT = Path(__file__).resolve().parents[1]


def run(plan, build, jobs, deck_points=char.DECK_POINTS):
    """CPU-minutes and transients of one char run from an empty cache, refining as the committed run does."""
    saved = char.DECK_POINTS
    char.DECK_POINTS = deck_points
    try:
        with tempfile.TemporaryDirectory(dir=build) as folder:
            done, seconds = char.run_char(plan, Path(folder) / "lib", jobs=jobs, build=folder,
                                          command="bench/char_temperatures.py", refine=True)
    finally:
        char.DECK_POINTS = saved
    return sum(job.runs for job in done), seconds / 60


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--vdd", type=float, default=1.30)
    parser.add_argument("--temps", default="-40,25,85,125")
    parser.add_argument("--cells", action="append")
    parser.add_argument("--baseline-cell", default="sky130_fd_sc_hd__clkinv_8")
    parser.add_argument("--build", default="build/bench")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    words = []
    for word in os.sys.argv[1:]:
        if words and words[-1] == "--temps" and word.startswith("-"):
            words[-1] = f"--temps={word}"
        else:
            words.append(word)
    arguments = parser.parse_args(words)
    temps = corners.parse_list(arguments.temps, "temperature")
    corner_list = corners.corners_from([arguments.vdd], temps, [])
    lists = arguments.cells or [ROOT / "cells" / "hd6.txt", ROOT / "cells" / "mapping.txt"]
    cells = read_cell_lists(lists, find_kit(None))
    Path(arguments.build).mkdir(parents=True, exist_ok=True)

    # each run takes a cache of its own, so nothing is served from an earlier run
    rows = [(f"{len(cells)} cells, {len(temps)} temperatures a deck",
             *run([(corner, cells) for corner in corner_list], arguments.build, arguments.jobs))]
    apart = [run([(corner, cells)], arguments.build, arguments.jobs) for corner in corner_list]
    rows.append((f"{len(cells)} cells, 1 temperature a deck", sum(runs for runs, _ in apart),
                 sum(minutes for _, minutes in apart)))
    baseline = [(corner, [arguments.baseline_cell]) for corner in corner_list[:1]]
    runs, minutes = run(baseline, arguments.build, arguments.jobs, 1)
    rows.append((f"{arguments.baseline_cell}, 1 point a deck, {corner_list[0].name}", runs, minutes * len(temps)))

    print(f"supply {arguments.vdd:.2f} V, {len(temps)} temperatures, {arguments.jobs} workers, empty caches")
    print(f"{'run':<52} {'transients':>10} {'CPU-minutes':>12} {'a temperature':>14}")
    for name, runs, minutes in rows:
        print(f"{name:<52} {runs:>10} {minutes:>12.1f} {minutes / len(temps):>14.1f}")
    print("the one-point row is one temperature's run times the number of temperatures")


if __name__ == "__main__":
    main()
