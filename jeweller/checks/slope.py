import math
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from jeweller import char, decks, tables
from jeweller import kit as kits
from jeweller.arcs import arcs_for
from jeweller.checks import CheckFailed, missed_rows, one_source, publish, reporting_failure, text_table
from jeweller.checks.capacitance import library_paths, read_written
from jeweller.checks.threestate import written_own
from jeweller.liberty import read as liberty_read
from jeweller.slowest import DELAY_KINDS

REPORT = Path("check") / "slope.txt"
PICO = 1e12

# The point off the grid lies this far into the middle interval of both axes. It is not char's centre, so it
# repeats no run that the sign rule already compared.
OFF_GRID_SHARE = 0.35


@dataclass(frozen=True)
class Written:
    """One delay table of one arc at the coldest and the hottest temperature of a supply, in library units."""
    cell: str
    arc: str
    kind: str
    index_1: list
    index_2: list
    cold: list
    hot: list


@dataclass(frozen=True)
class Figure:
    supply: str
    cell: str
    arc: str
    kind: str
    slew: float
    load: float
    written: float
    direct: float
    band: float
    seconds: float

    @property
    def flat(self):
        return abs(self.direct) <= self.band

    @property
    def agrees(self):
        return self.flat or (self.written != 0 and (self.written > 0) == (self.direct > 0))

    @property
    def verdict(self):
        if self.flat:
            return "flat, inside the band"
        return "same sign" if self.agrees else "wrong sign"


@dataclass
class Plan:
    supply: str
    members: tuple
    tables: list
    points: dict


def check_points(index_1, index_2):
    """The middle entry, and a point inside the middle interval of both axes."""
    for index in (index_1, index_2):
        if len(index) < 2 or any(high <= low for low, high in zip(index, index[1:])):
            raise CheckFailed(f"index {index} does not rise over at least two points")
    middle_1, middle_2 = len(index_1) // 2, len(index_2) // 2
    inside_1, inside_2 = (len(index_1) - 2) // 2, (len(index_2) - 2) // 2
    return [(index_1[middle_1], index_2[middle_2]),
            (index_1[inside_1] + OFF_GRID_SHARE * (index_1[inside_1 + 1] - index_1[inside_1]),
             index_2[inside_2] + OFF_GRID_SHARE * (index_2[inside_2 + 1] - index_2[inside_2]))]


# written libraries

def supplies_of(paths):
    """The libraries by supply and cell, and per supply its coldest and hottest corner."""
    by_supply = {}
    for path in paths:
        header, view, corner = read_written(path)
        by_supply.setdefault((corner.process, corner.vdd), {}).setdefault(corner.temp, {})[view.name] = path
    found = {}
    for (process, vdd), by_temperature in sorted(by_supply.items()):
        if len(by_temperature) < 2:
            only = next(iter(by_temperature))
            raise CheckFailed(f"the libraries of {process} {vdd:g} V hold {only:g} C alone; the slope needs the coldest "
                              "and hottest temperature of a supply")
        cold, hot = min(by_temperature), max(by_temperature)
        found[(process, vdd)] = (cold, hot, by_temperature[cold], by_temperature[hot])
    return found


def listed(path, cell, arc):
    """Whether the misses.csv beside a library lists the arc as left out by char."""
    return any(row["cell"] == cell and row["arc"] == arc for row in missed_rows(path))


def arc_key(key):
    pin, related_pin, timing_type, timing_sense, _ = key
    return f"{related_pin}-{pin}/{timing_sense}/{timing_type or 'combinational'}"


def read_pair(cell, cold_path, hot_path, notes):
    """The delay tables of one cell at both temperatures. An arc that one library lacks must be listed as left out in
    that library's misses.csv, and is then not compared."""
    values = []
    for path in (cold_path, hot_path):
        try:
            values.append({key: value for key, value in liberty_read.read_values(path, cell).items()
                           if key[-1] in DELAY_KINDS})
        except (OSError, ValueError) as error:
            raise CheckFailed(f"{path} cannot be read: {error}") from None
    found = []
    for key in sorted(set(values[0]) | set(values[1])):
        arc = arc_key(key)
        absent = [path for path, tables_of in zip((cold_path, hot_path), values) if key not in tables_of]
        if absent:
            if all(listed(path, cell, arc) for path in absent):
                notes.append(f"{cell} {arc} {key[-1]}: left out of {', '.join(str(path) for path in absent)} and "
                             "listed there, so not compared")
                continue
            raise CheckFailed(f"{absent[0]} has no {key[-1]} for {cell} {arc}, and its misses.csv does not list it")
        tables_pair = []
        for path, tables_of in zip((cold_path, hot_path), values):
            index_1, index_2, rows = tables_of[key]
            if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
                raise CheckFailed(f"{path}: {key[-1]} of {cell} {arc} is not {len(index_1)} rows of {len(index_2)}")
            if not all(math.isfinite(value) for row in rows for value in row):
                raise CheckFailed(f"{path}: {key[-1]} of {cell} {arc} holds a value that is not finite")
            tables_pair.append((list(index_1), list(index_2), rows))
        (index_1, index_2, cold), (other_1, other_2, hot) = tables_pair
        if other_1 != index_1 or other_2 != index_2:
            raise CheckFailed(f"{cell} {arc} {key[-1]} lies on another index at {hot_path} than at {cold_path}, so "
                              "the two temperatures do not share one index")
        found.append(Written(cell, arc, key[-1], index_1, index_2, cold, hot))
    return found


# direct runs

def plan_for(supply, cold_corner, hot_corner, cell, written, kit, source, owns=({}, {})):
    """Every side state of each arc at its check points, at the coldest and hottest temperature in one deck, on the
    netlist source that both libraries name. owns gives each library's three-state output capacitances, which the
    decks take from the index as char's do."""
    try:
        chosen = kits.choose_template(kit, cold_corner, library=kits.library_of(cell))
        header, views = liberty_read.read(chosen.path, [cell])
        subckt, ports = kits.netlist(kit, cell, source)
    except (OSError, ValueError) as error:
        raise CheckFailed(f"{cell} at {supply}: {error}") from None
    arcs = arcs_for(views[cell])
    members = tuple(char.CellJob(corner, header, views[cell], arcs, ports, subckt, chosen.name, str(kit.models),
                                 source=source, own=own)
                    for corner, own in zip((cold_corner, hot_corner), owns))
    for job in members:
        job.group = members
    points = {}
    numbers = {}
    for table in written:
        number = next((number for number, arc in enumerate(arcs) if arc.key == table.arc), None)
        if number is None:
            raise CheckFailed(f"the template {chosen.name} gives {cell} no arc {table.arc}")
        numbers[(table.arc, table.kind)] = number
        for slew, load in check_points(table.index_1, table.index_2):
            window = max(char.window_for(job, arcs[number], slew, load) for job in members)
            for state in arcs[number].side_states:
                points[(number, state, slew, load)] = decks.Point(number, state, slew, load, window)
    return Plan(supply, members, [(table, numbers[(table.arc, table.kind)]) for table in written], points)


def precise_points(plan):
    """The worst side state of each table at each check point and temperature, again as a precise point."""
    found = {}
    for table, number in plan.tables:
        arc = plan.members[0].arcs[number]
        for slew, load in check_points(table.index_1, table.index_2):
            for job in plan.members:
                state = worst(job, arc, number, table.kind, slew, load).state
                window = job.windows[(number, slew, load, state)]
                found[(number, state, slew, load)] = decks.Point(number, state, slew, load, window, True)
    return list(found.values())


def measure(plans, build="build", jobs=None):
    """Runs the plans' points, and then the worst of them again as precise points."""
    cache = Path(build) / "cache"
    work = Path(build) / "runs"
    with ProcessPoolExecutor(max_workers=jobs) as executor:
        try:
            char.measure(executor, work, cache, [(plan.members[0], list(plan.points.values())) for plan in plans])
            char.measure(executor, work, cache, [(plan.members[0], precise_points(plan)) for plan in plans])
        except char.CharError as error:
            raise CheckFailed(str(error)) from None
    return plans


def worst(job, arc, number, kind, slew, load):
    """The largest delay of one table kind over the side states at a point, in library units, with its state."""
    samples = job.samples.get(number, {})
    name = char.measure_name(arc, kind)
    seconds = decks.time_scale(job.header)
    found = []
    for state in arc.side_states:
        sample = samples.get((slew, load, state))
        if sample is None or name not in sample or not math.isfinite(sample[name]):
            raise CheckFailed(f"{job.name}: no direct run of {arc.key} at slew {slew:g}, load {load:g}")
        found.append((sample[name] / seconds, state))
    return tables.worst(found)


def band_of(job, number, kind, slew, load, state):
    try:
        return char.precise_move(job, number, kind, slew, load, state)
    except char.CharError as error:
        raise CheckFailed(str(error)) from None


def figures_of(plan):
    cold, hot = plan.members
    found = []
    for table, number in plan.tables:
        arc = cold.arcs[number]
        for slew, load in check_points(table.index_1, table.index_2):
            cold_worst = worst(cold, arc, number, table.kind, slew, load)
            hot_worst = worst(hot, arc, number, table.kind, slew, load)
            band = (band_of(cold, number, table.kind, slew, load, cold_worst.state)
                    + band_of(hot, number, table.kind, slew, load, hot_worst.state))
            written = (tables.interpolate(table.index_1, table.index_2, table.hot, slew, load)
                       - tables.interpolate(table.index_1, table.index_2, table.cold, slew, load))
            found.append(Figure(plan.supply, table.cell, table.arc, table.kind, slew, load, written,
                                hot_worst.value - cold_worst.value, band, decks.time_scale(cold.header)))
    return found


# report

def format_figures(figures):
    rows = [("supply", "cell", "arc", "table", "slew", "load", "written_ps", "direct_ps", "band_ps", "")]
    for figure in figures:
        scale = figure.seconds * PICO
        rows.append((figure.supply, figure.cell, figure.arc, figure.kind, f"{figure.slew:.6g}", f"{figure.load:.6g}",
                     f"{figure.written * scale:+.3f}", f"{figure.direct * scale:+.3f}", f"{figure.band * scale:.3f}",
                     figure.verdict))
    return text_table(rows, 4)


def judge(figures, stream=None, report=None, preamble=()):
    """Prints every figure, names the flat arcs, writes the report, and raises on a wrong sign."""
    stream = sys.stdout if stream is None else stream
    if not figures:
        raise CheckFailed("no delay table was compared")
    lines = list(preamble) + ["written and direct are the delay at the hottest temperature of the supply minus that "
                              "at the coldest; the band is the move of the two direct values when rerun at half the "
                              "time step with tighter tolerances, as set in doc/method.rst (Slope check)", ""]
    lines += format_figures(figures)
    flat = sorted({(figure.supply, figure.cell, figure.arc, figure.kind) for figure in figures if figure.flat})
    lines.append("")
    if flat:
        lines.append(f"flat, inside the band at a point: {len(flat)} tables")
        lines += [f"  {supply} {cell} {arc} {kind}" for supply, cell, arc, kind in flat]
    misses = [figure for figure in figures if not figure.agrees]
    verdict = "wrong sign: " + "; ".join(
        f"{figure.cell} {figure.arc} {figure.kind} at {figure.supply}, slew {figure.slew:.6g}, load "
        f"{figure.load:.6g}: written {figure.written * figure.seconds * PICO:+.3f} ps, direct "
        f"{figure.direct * figure.seconds * PICO:+.3f} ps, band {figure.band * figure.seconds * PICO:.3f} ps"
        for figure in misses)
    if misses:
        lines.append(f"check slope: {verdict}")
    else:
        lines.append(f"check slope: {len(figures)} differences, {len(figures) - sum(f.flat for f in figures)} of "
                     f"the same sign as the direct runs and {sum(f.flat for f in figures)} flat")
    publish(lines, stream, report)
    if misses:
        raise CheckFailed(verdict)
    return figures


def check(folders=None, build="build", jobs=None, pdk=None, stream=None):
    stream = sys.stdout if stream is None else stream
    report = Path(build) / REPORT
    lines = []
    with reporting_failure("slope", report, lines):
        kit = kits.find_kit(pdk)
        plans = []
        for (process, vdd), (cold, hot, cold_paths, hot_paths) in supplies_of(library_paths(folders, build)).items():
            supply = f"{process} {vdd:.2f} V"
            lines.append(f"{supply}: {cold:g} C against {hot:g} C")
            for cell in sorted(set(cold_paths) | set(hot_paths)):
                if cell not in cold_paths or cell not in hot_paths:
                    raise CheckFailed(f"{supply}: {cell} has a library at one of {cold:g} and {hot:g} C only")
                written = read_pair(cell, cold_paths[cell], hot_paths[cell], lines)
                source = one_source([cold_paths[cell], hot_paths[cell]], f"{cell} at {supply}")
                if not written:
                    continue
                _, _, cold_corner = read_written(cold_paths[cell])
                _, _, hot_corner = read_written(hot_paths[cell])
                owns = (written_own(cold_paths[cell]), written_own(hot_paths[cell]))
                plans.append(plan_for(supply, cold_corner, hot_corner, cell, written, kit, source, owns))
        if not plans:
            raise CheckFailed("no delay table was found at two temperatures of a supply")
        print(f"check slope: {len(plans)} cells, {sum(len(plan.points) for plan in plans)} points at two "
              "temperatures", file=sys.stderr)
        measure(plans, build, jobs)
        figures = [figure for plan in plans for figure in figures_of(plan)]
    return judge(figures, stream, report, lines)


def run(arguments):
    check(arguments.lib, arguments.build, arguments.jobs, arguments.pdk)
