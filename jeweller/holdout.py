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
from jeweller.liberty.read import read_power, read_values
from jeweller.tables import ENERGY_KINDS, KINDS

FIELDS = ("cell", "related_pin", "output", "timing_type", "timing_sense", "when", "table", "slew", "load", "project",
          "kit", "error_pct")
BIN_PCT = 5.0
# Errors past this go into two open bins, since a few entries far out, such as a negative delay against a positive
# one, would stretch the bins.
RANGE_PCT = 100.0
BAR_WIDTH = 50

# The writer prints seven significant digits, so a kit point comes back within 5e-7 of itself. A refined point lies
# halfway between two kit points and is never this close to either.
MATCH_SHARE = 1e-6

# The kit prints its power index to seven significant digits and its delay index to six, and char writes energy on the
# delay index, so a kit power point lies up to 5e-6 from the project's. Neighbouring points of a grid differ by far
# more.
ENERGY_MATCH_SHARE = 1e-5

# the power classes, each (kind, table), after the timing classes
LEAKAGE = ("leakage", "state")
INPUT_ENERGY = tuple(("input energy", kind) for kind in ENERGY_KINDS)
OUTPUT_ENERGY = ("output energy", "rise+fall")
POWER_CLASSES = (LEAKAGE, *INPUT_ENERGY, OUTPUT_ENERGY)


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
    when: str = ""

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
    when: str = ""

    @property
    def arc_class(self):
        return (self.timing_type, self.table)

    @property
    def label(self):
        when = f"when {self.when}" if self.when else ""
        return " ".join(part for part in (self.cell, self.related_pin, "to", self.output, self.timing_sense, when)
                        if part)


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


def _position(index, point, what, share=MATCH_SHARE, owner="the project's"):
    found = [number for number, value in enumerate(index) if abs(value - point) <= share * abs(point)]
    if not found:
        raise HoldoutError(f"{owner} {what} has no point at the kit's {point:g}")
    return found[0]


def _error_pct(project_value, kit_value, where):
    if kit_value == 0 or not math.isfinite(kit_value):
        raise HoldoutError(f"the kit's {where} is {kit_value:g}, so it has no relative error")
    if not math.isfinite(project_value):
        raise HoldoutError(f"the project's {where} is {project_value:g}")
    return 100 * (project_value - kit_value) / kit_value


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
            project_value = project_values[row][column]
            error_pct = _error_pct(project_value, kit_value, f"entry at slew {slew:g}, load {load:g}")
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


# power

def state_key(when):
    """A when condition as a set of product terms, each a set of literals, so that two orders of one sum of products
    match. A condition of other operators is kept as its text and matches only itself."""
    if when is None:
        return None
    text = when.replace(" ", "")
    terms = []
    for term in text.split("|"):
        if term.startswith("(") and term.endswith(")"):
            term = term[1:-1]
        if not term or "(" in term or ")" in term:
            return text
        terms.append(frozenset(term.split("&")))
    return frozenset(terms)


def _checked_slews(table, what):
    index_1, index_2, values = table
    if len(index_1) < 1:
        raise HoldoutError(f"the {what} table has an empty index")
    if index_2 or len(values) != 1 or len(values[0]) != len(index_1):
        raise HoldoutError(f"the {what} table is not one row of {len(index_1)} values over slew alone")
    if any(later <= earlier for earlier, later in zip(index_1, index_1[1:])):
        raise HoldoutError(f"the {what} table's index_1 does not rise")
    return index_1, values[0]


def compare_slews(project, kit):
    """Entries of a table over slew alone at the kit's slews, each found in the project's index by value."""
    project_1, project_values = _checked_slews(project, "project")
    kit_1, kit_values = _checked_slews(kit, "kit")
    entries = []
    for slew, kit_value in zip(kit_1, kit_values):
        project_value = project_values[_position(project_1, slew, "index_1", ENERGY_MATCH_SHARE)]
        entries.append(Entry(slew, None, project_value, kit_value,
                             _error_pct(project_value, kit_value, f"entry at slew {slew:g}")))
    return entries


def _value_at(table, slew, load, owner):
    index_1, index_2, values = table
    row = _position(index_1, slew, "index_1", ENERGY_MATCH_SHARE, owner)
    column = _position(index_2, load, "index_2", ENERGY_MATCH_SHARE, owner)
    return values[row][column]


def compare_sums(project, kit):
    """Entries of rise_power plus fall_power at the points of the kit's rise_power table. Each of the other three
    tables is read at the same slew and load by value, since the two tables of a group may lie on different indices."""
    for tables, owner in ((project, "project"), (kit, "kit")):
        absent = [kind for kind in ENERGY_KINDS if kind not in tables]
        if absent:
            raise HoldoutError(f"the {owner}'s group has no {' and no '.join(absent)}")
    checked = {(owner, kind): _checked(tables[kind], f"{owner} {kind}")
               for tables, owner in ((project, "project"), (kit, "kit")) for kind in ENERGY_KINDS}
    kit_1, kit_2, kit_rise = checked[("kit", "rise_power")]
    entries = []
    for i, slew in enumerate(kit_1):
        for j, load in enumerate(kit_2):
            kit_sum = kit_rise[i][j] + _value_at(checked[("kit", "fall_power")], slew, load, "the kit's fall_power")
            project_sum = sum(_value_at(checked[("project", kind)], slew, load, f"the project's {kind}")
                              for kind in ENERGY_KINDS)
            error_pct = _error_pct(project_sum, kit_sum, f"rise plus fall at slew {slew:g}, load {load:g}")
            entries.append(Entry(slew, load, project_sum, kit_sum, error_pct))
    return entries


def _within(index, points):
    return all(any(abs(value - point) <= ENERGY_MATCH_SHARE * abs(point) for value in index) for point in points)


def _lies_in(table, other):
    """Whether every point of a table lies in the other table's index."""
    return _within(other[0], table[0]) and _within(other[1], table[1])


def _grouped(tables):
    """{(pin, related_pin, state key): (when, {kind: table})} of read_power's tables."""
    groups = {}
    for (pin, related_pin, when, kind), table in tables.items():
        key = (pin, related_pin, state_key(when))
        if key in groups and groups[key][0] != when:
            raise HoldoutError(f"two internal_power groups of {pin} from {related_pin} hold one state as {when} and "
                               f"{groups[key][0]}")
        groups.setdefault(key, (when, {}))[1][kind] = table
    return groups


def _compare_leakage(cell, project, kit):
    project_states = {state_key(when): (when, value) for when, value in project.items()}
    kit_states = {state_key(when): (when, value) for when, value in kit.items()}
    rows = []
    for key, (when, kit_value) in kit_states.items():
        if key not in project_states:
            raise HoldoutError(f"{cell}: the project library has no leakage_power when {when}")
        project_value = project_states[key][1]
        try:
            error_pct = _error_pct(project_value, kit_value, f"leakage when {when}")
        except HoldoutError as error:
            raise HoldoutError(f"{cell}: {error}") from None
        entry = Entry(None, None, project_value, kit_value, error_pct)
        rows.append(Row(cell, "", "", LEAKAGE[0], "", LEAKAGE[1], entry, when))
    extra = [when for key, (when, _) in project_states.items() if key not in kit_states]
    if extra:
        raise HoldoutError(f"{cell}: the kit has no leakage_power when {extra[0]}, which the project library writes")
    return rows


def _compare_inputs(cell, project, kit):
    project_groups = _grouped(project)
    kit_groups = _grouped(kit)
    rows = []
    for key, (when, kit_tables) in kit_groups.items():
        pin = key[0]
        if key not in project_groups:
            raise HoldoutError(f"{cell}: the project library has no internal_power on input {pin}")
        project_tables = project_groups[key][1]
        for kind, kit_table in kit_tables.items():
            if kind not in project_tables:
                raise HoldoutError(f"{cell}: the project library has no {kind} on input {pin}")
            try:
                entries = compare_slews(project_tables[kind], kit_table)
            except HoldoutError as error:
                raise HoldoutError(f"{cell} input {pin} {kind}: {error}") from None
            rows += [Row(cell, pin, "", "input energy", "", kind, entry, when or "") for entry in entries]
        extra = sorted(set(project_tables) - set(kit_tables))
        if extra:
            raise HoldoutError(f"{cell}: the kit has no {extra[0]} on input {pin}, which the project library writes")
    extra = [key for key in project_groups if key not in kit_groups]
    if extra:
        raise HoldoutError(f"{cell}: the kit has no internal_power on input {extra[0][0]}, which the project library "
                           "writes")
    return rows


def _compare_outputs(cell, project, kit, missed, kit_values):
    project_groups = _grouped(project)
    kit_groups = _grouped(kit)
    missed_pairs = {(output, related_pin) for output, related_pin, _, _ in missed}
    rows = []
    left_out = [LeftOut(cell, related_pin, output, OUTPUT_ENERGY[0], timing_sense, OUTPUT_ENERGY[1])
                for output, related_pin, timing_type, timing_sense in sorted(missed)
                if any(key[:2] == (output, related_pin) for key in kit_groups)]
    used = set()
    for key, (when, kit_tables) in kit_groups.items():
        output, related_pin, state = key
        where = f"internal_power from {related_pin} to {output}" + (f" when {when}" if when else "")

        # A group without when holds in every state, so it stands against each state group of the other library.
        if key in project_groups:
            matched = [key]
        elif state is not None and (output, related_pin, None) in project_groups:
            matched = [(output, related_pin, None)]
        elif state is None:
            states = {other[2] for other in kit_groups if other[:2] == (output, related_pin)}
            matched = [other for other in project_groups if other[:2] == (output, related_pin)
                       and other[2] not in states]
        else:
            matched = []
        if not matched:
            if (output, related_pin) in missed_pairs:
                continue
            raise HoldoutError(f"{cell}: the project library has no {where}, and char did not leave an arc from "
                               f"{related_pin} to {output} out as a miss")

        delay_tables = [table for (pin, related, _, _, _), table in (kit_values or {}).items()
                        if (pin, related) == (output, related_pin) and table[0] and table[1]]
        for other in matched:
            used.add(other)
            project_when, project_tables = project_groups[other]
            complete = set(project_tables) == set(ENERGY_KINDS)
            if not complete and (output, related_pin) in missed_pairs:
                continue

            # The kit writes some groups, such as ebufn_2's, on loads of its own, which char cannot hold since it
            # writes energy on the arc's delay index. Such a group is named and left out, and any other point the
            # project lacks fails.
            held = complete and all(_lies_in(table, project_tables[kind]) for kind, table in kit_tables.items())
            off_delays = any(not any(_lies_in(table, delay) for delay in delay_tables) for table in kit_tables.values())
            if not held and complete and delay_tables and off_delays:
                left_out.append(LeftOut(cell, related_pin, output, OUTPUT_ENERGY[0], "", OUTPUT_ENERGY[1],
                                        "lies off the kit's own delay index, on which char writes energy,",
                                        project_when or when or ""))
                continue
            try:
                entries = compare_sums(project_tables, kit_tables)
            except HoldoutError as error:
                raise HoldoutError(f"{cell} {where}: {error}") from None
            rows += [Row(cell, related_pin, output, OUTPUT_ENERGY[0], "", OUTPUT_ENERGY[1], entry, project_when or "")
                     for entry in entries]
    extra = [key for key in project_groups if key not in used]
    if extra:
        output, related_pin, _ = extra[0]
        when = project_groups[extra[0]][0]
        raise HoldoutError(f"{cell}: the kit has no internal_power from {related_pin} to {output}"
                           + (f" when {when}" if when else "") + ", which the project library writes")
    return rows, left_out


def compare_power(cell, project, kit, missed, kit_values=None):
    """Rows of leakage per state, input energy per pin and edge, and output energy as rise plus fall per group, and the
    output groups left out.

    project and kit are read_power values, missed is as for compare_cell and kit_values are the kit's read_values,
    which name the groups that the kit writes on another index than its delays."""
    groups = len(kit.leakage) + len(kit.inputs) + len(kit.outputs)
    if groups and not (project.leakage or project.inputs or project.outputs):
        raise HoldoutError(f"{cell}: the project library has no leakage_power or internal_power group, where the kit "
                           f"has {groups} power values and tables")
    rows = _compare_leakage(cell, project.leakage, kit.leakage)
    rows += _compare_inputs(cell, project.inputs, kit.inputs)
    output_rows, left_out = _compare_outputs(cell, project.outputs, kit.outputs, missed, kit_values)
    return rows + output_rows, left_out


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
    if arc_class in POWER_CLASSES:
        return (len(TIMING_TYPES) + 1, "", POWER_CLASSES.index(arc_class), "")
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
            lines.append(f"  {arc.label} {arc.reason} and has no entries")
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
        table.append((kits.bare_name(cell), str(count), f"{absolute:.2f}", f"{signed:.2f}"))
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
            slew = "" if entry.slew is None else f"{entry.slew:.7g}"
            load = "" if entry.load is None else f"{entry.load:.7g}"
            writer.writerow([row.cell, row.related_pin, row.output, row.timing_type, row.timing_sense, row.when,
                             row.table, slew, load, f"{entry.project:.7g}", f"{entry.kit:.7g}",
                             f"{entry.error_pct:.4f}"])


def shipped_corner(kit, name, library=None):
    """The kit's Liberty of a corner that the library ships, found before any simulation is started."""
    corner_names.parse_name(name)
    library = library or kit.library
    shipped = {row.name: row for row in kits.shipped_corners(kit, library)}
    if name not in shipped:
        raise HoldoutError(f"kit {kit.root} ships no {library} Liberty at {name}, so there are no tables to "
                           f"compare with; it ships {', '.join(sorted(shipped))}")
    return shipped[name]


def library_of_cells(cells):
    """The one library of a holdout's cells, since a run compares with one library's tables."""
    try:
        return kits.one_library(cells)
    except kits.KitError as error:
        raise HoldoutError(f"a holdout compares the cells of one library: {error}") from None


def run_holdout(name, cells, out="build/holdout", pdk=None, jobs=None, build="build", command="", netlist=None):
    kit = kits.find_kit(pdk)
    library = library_of_cells(cells)
    shipped = shipped_corner(kit, name, library)
    corner = corner_names.parse_name(name)
    out = kits.library_folder(out, library)
    final = out / name

    # the results go to a staging folder that replaces the earlier ones only when complete
    folder = out / f".{name}.partial"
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


def missed_arcs(job, *verdicts):
    """The arcs of a char job that any of the verdicts holds, each as (output, related_pin, timing_type,
    timing_sense)."""
    return {(arc.output, arc.related_pin, arc.timing_type, arc.timing_sense)
            for number, arc in enumerate(job.arcs) if any(number in verdict for verdict in verdicts)}


def three_state_shifts(job):
    """How far the project's index of each three-state output lies from the kit's at equal external load: the
    project's own capacitance that the index was built on less the kit's."""
    return {pin: job.built_on - job.view.pins[pin].capacitance for pin in job.own}


def shifted_values(values, shifts):
    """The kit's tables of each shifted output with their loads moved by its shift, so that each kit entry stands
    against the project's entry at the same external load."""
    moved = {}
    for key, (index_1, index_2, rows) in values.items():
        if key[0] in shifts and index_2:
            index_2 = [round(load + shifts[key[0]], 9) for load in index_2]
        moved[key] = (index_1, index_2, rows)
    return moved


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
        missed = missed_arcs(job, job.misses)
        project_path = char.library_folder(library_out, job) / name / f"{cell}.lib"
        project_values = read_values(project_path, cell)
        shifts = three_state_shifts(job)
        kit_values = shifted_values(read_values(shipped.path, cell, worst_over_states=True), shifts)
        kit_power = read_power(shipped.path, cell)
        kit_power.outputs.update(shifted_values(kit_power.outputs, shifts))
        cell_rows, cell_left_out = compare_cell(cell, project_values, kit_values, missed)
        rows += cell_rows
        left_out += cell_left_out
        cell_rows, cell_left_out = compare_power(cell, read_power(project_path, cell), kit_power,
                                                 missed_arcs(job, job.misses, job.power_misses), kit_values)
        rows += cell_rows
        left_out += cell_left_out
    if not any(row.table in KINDS for row in rows):
        raise HoldoutError(f"{name}: char left out every arc, so no entry was compared with the kit's delay and "
                           "transition tables")

    summaries = summarise(rows, left_out)
    write_errors(folder / "errors.csv", rows)
    heading = [f"holdout {name} against {shipped.path}", f"command: {command}",
               f"bins of {BIN_PCT:g} %, with the errors beyond {RANGE_PCT:g} % in two open bins", ""]
    cells_text = "medians per cell over its delay and transition entries\n" + format_cell_medians(rows) + "\n\n"
    (folder / "histograms.txt").write_text("\n".join(heading) + "\n" + cells_text + format_histograms(summaries))
    plot_histograms(summaries, folder / "histograms.png")
    return Result(folder, rows, summaries, cell_jobs, cpu_seconds)
