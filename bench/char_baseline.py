import argparse
import os
import tempfile
from pathlib import Path

from jeweller import char, corners
from jeweller.cli import read_cells


def run(plan, build, jobs, deck_points):
    saved = char.DECK_POINTS
    char.DECK_POINTS = deck_points
    try:
        with tempfile.TemporaryDirectory(dir=build) as folder:
            jobs_done, seconds = char.run_char(plan, Path(folder) / "lib", jobs=jobs, build=folder,
                                               command="bench/char_baseline.py")
    finally:
        char.DECK_POINTS = saved
    return sum(job.runs for job in jobs_done), seconds


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt_n40C_1v30")
    parser.add_argument("--cells", default="cells/hd5.txt")
    parser.add_argument("--baseline-cell", default="sky130_fd_sc_hd__clkinv_8")
    parser.add_argument("--build", default="build/bench")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    arguments = parser.parse_args()
    corner = corners.parse_name(arguments.corner)
    Path(arguments.build).mkdir(parents=True, exist_ok=True)

    # each run takes a cache of its own, so nothing is served from an earlier run
    cells = read_cells(arguments.cells)
    batched_runs, batched_seconds = run([(corner, cells)], arguments.build, arguments.jobs, char.DECK_POINTS)
    single_runs, single_seconds = run([(corner, [arguments.baseline_cell])], arguments.build, arguments.jobs, 1)

    batched = batched_seconds / batched_runs
    single = single_seconds / single_runs
    print(f"corner {corner.name}, {arguments.jobs} workers")
    print(f"{'run':<36} {'transients':>10} {'CPU-minutes':>12} {'CPU-s a transient':>18}")
    print(f"{f'{len(cells)} cells, {char.DECK_POINTS} points a deck':<36} {batched_runs:>10} "
          f"{batched_seconds / 60:>12.1f} {batched:>18.3f}")
    print(f"{f'{arguments.baseline_cell}, 1 point a deck':<36} {single_runs:>10} {single_seconds / 60:>12.1f} "
          f"{single:>18.3f}")
    print(f"ratio of CPU time a transient, baseline over batched: {single / batched:.1f}")


if __name__ == "__main__":
    main()
