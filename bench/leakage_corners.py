import argparse
import os
import tempfile
from pathlib import Path

from jeweller import char, decks
from jeweller import kit as kits
from jeweller.arcs import when_text
from jeweller.checks import leakage as check
from jeweller.cli import read_cell_lists
from jeweller.corners import parse_name

ROOT = Path(__file__).resolve().parents[1]

# the ends of the kit's range, and the cold corner of the nominal supply
CORNERS = ("tt_n40C_1v28", "tt_125C_1v28", "tt_n40C_1v95", "tt_125C_1v95", "tt_n40C_1v80")


def main():
    parser = argparse.ArgumentParser(description="the leakage decks alone at the ends of the kit's range, from an "
                                                 "empty cache, with the leakage check's second extrapolation")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--cells", action="append")
    parser.add_argument("--build", default="build/bench")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    options = parser.parse_args()
    kit = kits.find_kit(None)
    cells = read_cell_lists(options.cells or [str(ROOT / "cells" / "hd6.txt"), str(ROOT / "cells" / "mapping.txt")],
                            kit)
    names = options.corners.split(",")
    Path(options.build).mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=options.build) as folder:
        work, cache = Path(folder) / "runs", Path(folder) / "cache"
        planned, _ = char.plan_jobs([(parse_name(name), cells) for name in names], kit, None, None)
        jobs = char.join_groups([job for corner_jobs in planned for job in corner_jobs])
        before = char.cpu_seconds()
        with char.workers(options.jobs, work) as executor:
            char.measure_leakage(executor, work, cache, jobs)
        deck_minutes = (char.cpu_seconds() - before) / 60
        plans = [check.Plan(Path(f"{job.view.name}@{job.corner.name}"), job.corner, job.header, job.view, job.ports,
                            job.subckt, job.models, list(job.leakage_pairs)) for job in jobs]
        before = char.cpu_seconds()
        seconds = check.measure(plans, folder, options.jobs)
        check_minutes = (char.cpu_seconds() - before) / 60

    print(f"leakage decks of {len(cells)} cells at {len(names)} corners, char's three settings and the check's two, "
          f"from an empty cache with --jobs {options.jobs}")
    print(f"char's decks: {deck_minutes:.1f} CPU-minutes; the check's decks: {check_minutes:.1f} CPU-minutes")
    print("share: the largest difference between the written figure and the check's extrapolation over the bound of "
          f"{decks.LEAKAGE_BOUND_SHARE * 100:g} % or {decks.LEAKAGE_BOUND_WATTS * 1e15:g} fW")
    print()
    rows = [("corner", "cells", "states", "leakage_misses", "past_check", "share_%", "at", "lowest_fW", "highest_fW")]
    for name in names:
        here = [(job, found) for job, found in zip(jobs, seconds) if job.corner.name == name]
        figures = [check.Figure(name, job.view.name, state, job.leakage_pairs[state][0], found[state])
                   for job, found in here for state in job.leakage_pairs]
        worst = max(figures, key=lambda figure: abs(figure.error) / figure.bound)
        cell = kits.bare_name(worst.cell)
        watts = [figure.written for figure in figures]
        rows.append((name, str(len(here)), str(len(figures)), str(sum(len(job.leakage_misses) for job, _ in here)),
                     str(sum(not figure.met for figure in figures)),
                     f"{abs(worst.error) / worst.bound * 100:.1f}", f"{cell} {when_text([worst.state])}",
                     f"{min(watts) * 1e15:.4g}", f"{max(watts) * 1e15:.4g}"))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    for row in rows:
        print("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
    misses = [(job, miss) for job in jobs for miss in job.leakage_misses]
    for job, miss in misses:
        print(f"leakage miss: {job.view.name} at {job.corner.name}: {miss.reason or miss}")


if __name__ == "__main__":
    main()
