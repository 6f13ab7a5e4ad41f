import csv
import math
import shutil
import statistics
from dataclasses import dataclass, field
from pathlib import Path

from jeweller import char
from jeweller import corners as corner_names
from jeweller import kit as kits
from jeweller.arcs import TIMING_TYPES
from jeweller.liberty.read import read_values
from jeweller.tables import KINDS

FIELDS = ("cell", "related_pin", "output", "timing_type", "timing_sense", "table", "slew", "load", "project", "kit",
          "error_pct")
BIN_PCT = 5.0
# Errors past this go into two open bins, since a few entries far out, such as a negative delay against a positive
# one, would stretch the bins.
RANGE_PCT = 100.0
BAR_WIDTH = 50

# The writer prints seven significant digits, so a kit point comes back within 5e-7 of itself. A refined point lies
# halfway between two kit points and is never this close to either.
MATCH_SHARE = 1e-6


class HoldoutError(ValueError):
    pass


@dataclass(frozen=True)
class Entry:
    slew: float
    load: float
    project: float
    kit: float
    error_pct: float


@dataclass(frozen=True)
class Row:
    cell: str
    related_pin: str
    output: str
    timing_type: str
    timing_sense: str
    table: str
    entry: Entry

    @property
    def arc_class(self):
        return (self.timing_type, self.table)


@dataclass(frozen=True)
class LeftOut:
    cell: str
    related_pin: str
    output: str
    timing_type: str
    timing_sense: str
    table: str
    reason: str = "was left out by char as a miss"

    @property
    def arc_class(self):
        return (self.timing_type, self.table)


@dataclass
class Summary:
    timing_type: str
    table: str
    errors: list = field(default_factory=list)
    left_out: list = field(default_factory=list)

    @property
    def name(self):
        return f"{self.timing_type} {self.table}"

    @property
    def median(self):
        return median(self.errors) if self.errors else None


@dataclass
class Result:
    folder: Path
    rows: list
    summaries: list
    jobs: list
    cpu_seconds: float


# comparison

def _checked(table, what):
    index_1, index_2, values = table
    if len(index_1) < 1 or len(index_2) < 1:
        raise HoldoutError(f"the {what} table has an empty index")
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise HoldoutError(f"the {what} table's values are not {len(index_1)} rows of {len(index_2)}")
    for index, axis in ((index_1, "index_1"), (index_2, "index_2")):
        if any(later <= earlier for earlier, later in zip(index, index[1:])):
            raise HoldoutError(f"the {what} table's {axis} does not rise")
    return index_1, index_2, values


def _position(index, point, what):
    found = [number for number, value in enumerate(index) if abs(value - point) <= MATCH_SHARE * abs(point)]
    if not found:
        raise HoldoutError(f"the project's {what} has no point at the kit's {point:g}")
    return found[0]


def compare(project, kit):
    """Entries at the kit's (slew, load) points, each found in the project's table by value, since refinement puts
    extra points into the project's index and moves the kit's points along it."""
    project_1, project_2, project_values = _checked(project, "project")
    kit_1, kit_2, kit_values = _checked(kit, "kit")
    entries = []
    for i, slew in enumerate(kit_1):
        row = _position(project_1, slew, "index_1")
        for j, load in enumerate(kit_2):
            column = _position(project_2, load, "index_2")
            kit_value = kit_values[i][j]
            if kit_value == 0 or not math.isfinite(kit_value):
                raise HoldoutError(f"the kit's entry at slew {slew:g}, load {load:g} is {kit_value:g}, "
                                   "so it has no relative error")
            project_value = project_values[row][column]
            if not math.isfinite(project_value):
                raise HoldoutError(f"the project's entry at slew {slew:g}, load {load:g} is {project_value:g}")
            error_pct = 100 * (project_value - kit_value) / kit_value
            entries.append(Entry(slew, load, project_value, kit_value, error_pct))
    return entries


def _keyed(values):
    return {(pin, related, timing_type or "combinational", sense, kind): table
            for (pin, related, timing_type, sense, kind), table in values.items()}


def compare_cell(cell, project_values, kit_values, missed):
    """Rows for every kit table of a cell, and the kit tables of the arcs that char left out as misses.

    project_values and kit_values are read_values dictionaries. missed holds (output, related_pin, timing_type,
    timing_sense) of the left-out arcs."""
    project = _keyed(project_values)
    kit = _keyed(kit_values)
    rows = []
    left_out = []
    for key in sorted(kit):
        output, related_pin, timing_type, timing_sense, table = key

        # the kit writes the disable group's transitions as scalar tables, which have no points to compare at
        if not kit[key][0] and not kit[key][1]:
            left_out.append(LeftOut(cell, related_pin, output, timing_type, timing_sense, table,
                                    "is a scalar table in the kit"))
            continue
        if key not in project:
            if (output, related_pin, timing_type, timing_sense) in missed:
                left_out.append(LeftOut(cell, related_pin, output, timing_type, timing_sense, table))
                continue
            raise HoldoutError(f"{cell}: the project library has no {table} for {timing_type} {timing_sense} "
                               f"{related_pin} to {output}, and char did not leave that arc out as a miss")
        try:
            entries = compare(project[key], kit[key])
        except HoldoutError as error:
            raise HoldoutError(f"{cell} {related_pin} to {output} {timing_type} {table}: {error}") from None
        rows += [Row(cell, related_pin, output, timing_type, timing_sense, table, entry) for entry in entries]
    extra = sorted(set(project) - set(kit))
    if extra:
        output, related_pin, timing_type, timing_sense, table = extra[0]
        raise HoldoutError(f"{cell}: the kit has no {table} for {timing_type} {timing_sense} {related_pin} to "
                           f"{output}, which the project library writes")
    return rows, left_out


# histograms

def median(errors):
    if not errors:
        raise HoldoutError("no error to take the median of")
    return statistics.median(errors)


def histogram(errors, width=BIN_PCT, limit=RANGE_PCT):
    """(low, high, count) bins of the given width in percent, aligned on its multiples, from the lowest error to the
    highest within -limit to limit. An error on an edge counts in the bin above it. Errors below -limit and from limit
    up count in two open bins, from -inf and to inf, present only when they hold an error."""
    if not errors:
        raise HoldoutError("no error to bin")
    if any(not math.isfinite(error) for error in errors):
        raise HoldoutError("an error to bin is not a finite number")
    inside = [error for error in errors if -limit <= error < limit]
    below = sum(1 for error in errors if error < -limit)
    above = sum(1 for error in errors if error >= limit)
    bins = [(-math.inf, -limit, below)] if below else []
    if inside:
        low = math.floor(min(inside) / width)
        high = math.floor(max(inside) / width)
        counts = [0] * (high - low + 1)
        for error in inside:
            counts[math.floor(error / width) - low] += 1
        bins += [((low + number) * width, (low + number + 1) * width, count) for number, count in enumerate(counts)]
    if above:
        bins.append((limit, math.inf, above))
    return bins


def _class_order(arc_class):
    timing_type, table = arc_class
    type_rank = TIMING_TYPES.index(timing_type) if timing_type in TIMING_TYPES else len(TIMING_TYPES)
    return (type_rank, timing_type, KINDS.index(table) if table in KINDS else len(KINDS), table)


def summarise(rows, left_out):
    summaries = {}
    for row in rows:
        summaries.setdefault(row.arc_class, Summary(*row.arc_class)).errors.append(row.entry.error_pct)
    for arc in left_out:
        summaries.setdefault(arc.arc_class, Summary(*arc.arc_class)).left_out.append(arc)
    return [summaries[key] for key in sorted(summaries, key=_class_order)]


def format_histograms(summaries, width=BIN_PCT):
    lines = []
    for summary in summaries:
        if summary.errors:
            lines.append(f"{summary.name}: {len(summary.errors)} entries, median {summary.median:.2f} %")
            bins = histogram(summary.errors, width)
            largest = max(count for _, _, count in bins)
            for low, high, count in bins:
                bar = "#" * max(round(BAR_WIDTH * count / largest), 1 if count else 0)
                lines.append(f"  {low:7.1f} to {high:7.1f} %  {count:6d}  {bar}".rstrip())
        else:
            lines.append(f"{summary.name}: no entries")
        for arc in summary.left_out:
            lines.append(f"  {arc.cell} {arc.related_pin} to {arc.output} {arc.timing_sense} {arc.reason} and has no "
                         "entries")
        lines.append("")
    return "\n".join(lines)


def cell_medians(rows):
    """Per cell and for the whole corner, the count, the median of the absolute errors and the median of the signed
    errors of its entries, in percent."""
    timed = [row for row in rows if row.table in KINDS]
    by_cell = {}
    for row in timed:
        by_cell.setdefault(row.cell, []).append(row.entry.error_pct)
    found = [(cell, len(errors), median([abs(error) for error in errors]), median(errors))
             for cell, errors in sorted(by_cell.items())]
    every = [row.entry.error_pct for row in timed]
    found.append(("all cells", len(every), median([abs(error) for error in every]), median(every)))
    return found


def format_cell_medians(rows):
    table = [("cell", "entries", "median_abs_pct", "median_pct")]
    for cell, count, absolute, signed in cell_medians(rows):
        table.append((cell.removeprefix(f"{kits.LIBRARY}__"), str(count), f"{absolute:.2f}", f"{signed:.2f}"))
    widths = [max(len(line[column]) for line in table) for column in range(4)]
    return "\n".join("  ".join([line[0].ljust(widths[0])] + [word.rjust(width) for word, width in
                                                             zip(line[1:], widths[1:])]) for line in table)


def format_medians(summaries):
    table = [("class", "entries", "median_pct")]
    for summary in summaries:
        median_text = f"{summary.median:.2f}" if summary.errors else "none"
        table.append((summary.name, str(len(summary.errors)), median_text))
    widths = [max(len(line[column]) for line in table) for column in range(3)]
    return "\n".join(f"{name.ljust(widths[0])}  {count.rjust(widths[1])}  {value.rjust(widths[2])}"
                     for name, count, value in table)


def plot_histograms(summaries, path, width=BIN_PCT):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    columns = min(len(summaries), len(KINDS))
    rows = math.ceil(len(summaries) / columns)
    figure, axes = pyplot.subplots(rows, columns, figsize=(4 * columns, 3.2 * rows), squeeze=False)
    for number, summary in enumerate(summaries):
        axis = axes[number // columns][number % columns]
        if summary.errors:
            bins = histogram(summary.errors, width)
            inside = [(low, count) for low, high, count in bins if math.isfinite(low) and math.isfinite(high)]
            axis.bar([low for low, _ in inside], [count for _, count in inside], width=width, align="edge",
                     color="tab:blue", edgecolor="white")
            axis.axvline(summary.median, color="tab:red")
            tails = [f"{count} below {high:g} %" for low, high, count in bins if not math.isfinite(low)]
            tails += [f"{count} from {low:g} % up" for low, high, count in bins if not math.isfinite(high)]
            if tails:
                axis.text(0.02, 0.95, "\n".join(tails), ha="left", va="top", fontsize=8, transform=axis.transAxes)
            axis.set_title(f"{summary.name}\n{len(summary.errors)} entries, median {summary.median:.1f} %",
                           fontsize=9)
        else:
            axis.text(0.5, 0.5, "no entries, left out by char", ha="center", va="center", transform=axis.transAxes)
            axis.set_title(summary.name, fontsize=9)
        axis.set_xlabel("error against the kit (%)")
        axis.set_ylabel("entries")
    for number in range(len(summaries), rows * columns):
        axes[number // columns][number % columns].set_visible(False)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


# files

def write_errors(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(FIELDS)
        for row in rows:
            entry = row.entry
            writer.writerow([row.cell, row.related_pin, row.output, row.timing_type, row.timing_sense, row.table,
                             f"{entry.slew:.7g}", f"{entry.load:.7g}", f"{entry.project:.7g}", f"{entry.kit:.7g}",
                             f"{entry.error_pct:.4f}"])


def shipped_corner(kit, name):
    """The kit's Liberty of a corner it ships, found before any simulation is started."""
    corner_names.parse_name(name)
    shipped = {row.name: row for row in kits.shipped_corners(kit)}
    if name not in shipped:
        raise HoldoutError(f"kit {kit.root} ships no {kits.LIBRARY} Liberty at {name}, so there are no tables to "
                           f"compare with; it ships {', '.join(sorted(shipped))}")
    return shipped[name]


def run_holdout(name, cells, out="build/holdout", pdk=None, jobs=None, build="build", command="", netlist=None):
    kit = kits.find_kit(pdk)
    shipped = shipped_corner(kit, name)
    corner = corner_names.parse_name(name)
    final = Path(out) / name

    # the results go to a staging folder that replaces the earlier ones only when complete
    folder = Path(out) / f".{name}.partial"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    try:
        result = _compare(kit, shipped, corner, name, cells, folder, pdk, jobs, build, command, netlist)
    except BaseException:
        shutil.rmtree(folder, ignore_errors=True)
        raise
    char.replace_folder(folder, final)
    result.folder = final
    return result


def _compare(kit, shipped, corner, name, cells, folder, pdk, jobs, build, command, netlist):
    # the corner is its own template, so char's grid holds the kit's points
    library_out = folder / "lib"
    # a holdout corner keeps the kit's grid, so it never reads or writes a shared index (design review T2)
    cell_jobs, cpu_seconds = char.run_char([(corner, cells)], library_out, pdk, name, jobs, build, command,
                                           char.Progress(), shared_index=False, netlist=netlist)

    rows = []
    left_out = []
    for job in cell_jobs:
        cell = job.view.name
        missed = {(arc.output, arc.related_pin, arc.timing_type, arc.timing_sense)
                  for number, arc in enumerate(job.arcs) if number in job.misses}
        project_values = read_values(library_out / name / f"{cell}.lib", cell)
        kit_values = read_values(shipped.path, cell)
        cell_rows, cell_left_out = compare_cell(cell, project_values, kit_values, missed)
        rows += cell_rows
        left_out += cell_left_out
    if not rows:
        raise HoldoutError(f"{name}: char left out every arc, so no entry was compared with the kit")

    summaries = summarise(rows, left_out)
    write_errors(folder / "errors.csv", rows)
    heading = [f"holdout {name} against {shipped.path}", f"command: {command}",
               f"bins of {BIN_PCT:g} %, with the errors beyond {RANGE_PCT:g} % in two open bins", ""]
    cells_text = "medians per cell over its delay and transition entries\n" + format_cell_medians(rows) + "\n\n"
    (folder / "histograms.txt").write_text("\n".join(heading) + "\n" + cells_text + format_histograms(summaries))
    plot_histograms(summaries, folder / "histograms.png")
    return Result(folder, rows, summaries, cell_jobs, cpu_seconds)
