import argparse
import os
import tempfile
from pathlib import Path

from jeweller import flip
from jeweller.cli import read_cell_lists
from jeweller.kit import find_kit

ROOT = Path(__file__).resolve().parents[1]
BUDGET_MINUTES = 20.0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cells", default=str(ROOT / "cells" / "hd6.txt"))
    parser.add_argument("--vdd-range", default="1.30:1.80:0.05")
    parser.add_argument("--fit", default="build/devfit/fit.json")
    parser.add_argument("--build", default="build/bench")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    arguments = parser.parse_args()
    supplies = flip.parse_range(arguments.vdd_range)
    cells = read_cell_lists([arguments.cells], find_kit(None))
    Path(arguments.build).mkdir(parents=True, exist_ok=True)

    # an empty cache of its own, so nothing is served from an earlier run
    with tempfile.TemporaryDirectory(dir=arguments.build) as folder:
        result = flip.run_flip(cells, supplies, arguments.fit, jobs=arguments.jobs, build=folder)
    minutes = result.cpu_seconds / 60
    supplies_run = sum(len(sweep.delays) for sweep in result.sweeps)
    print(f"flip, {len(cells)} cells, {supplies[0]:.2f} to {supplies[-1]:.2f} V in {len(supplies)} supplies, "
          f"{arguments.jobs} workers, empty cache")
    print(f"{'delay tables':<28} {len(result.sweeps):>8}")
    print(f"{'table supplies run':<28} {supplies_run:>8}")
    print(f"{'CPU-minutes':<28} {minutes:>8.1f}")
    print(f"{'budget, CPU-minutes':<28} {BUDGET_MINUTES:>8.1f}")
    print("within the budget" if minutes <= BUDGET_MINUTES else "past the budget")


if __name__ == "__main__":
    main()
