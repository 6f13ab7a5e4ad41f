import sys
from bisect import bisect_right
from dataclasses import dataclass, field
from pathlib import Path

from jeweller import char, decks, tables
from jeweller import kit as kits
from jeweller.arcs import arcs_for, evaluate
from jeweller.checks import CheckFailed, missed_rows, netlist_source, publish, reporting_failure, text_table
from jeweller.checks.capacitance import library_paths, read_written
from jeweller.checks.threestate import check_points, measure, written_own
from jeweller.liberty import read as liberty_read

REPORT = Path("check") / "energy.txt"
FEMTO = 1e15
THREE_STATE = ("three_state_enable", "three_state_disable")

# The hand check: between the two largest loads, a rise table grows by half of V squared times the added load and a
# fall table falls by as much, within this share of that half V squared delta C.
STEP_SHARE = 0.02


@dataclass(frozen=True)
class Written:
    """One rise_power or fall_power table of a written library, in library units. An input pin's table has no
    related pin and no load axis."""
    path: Path
    corner: object
    cell: str
    pin: str
    related_pin: str
    when: str
    kind: str
    index_1: list
    index_2: list
    values: list
    joules: float
    farads: float

    @property
    def input(self):
        return self.related_pin is None

    @property
    def label(self):
        name = f"{self.pin} input" if self.input else f"{self.related_pin}-{self.pin}"
        return f"{name} when {self.when}" if self.when else name

    def at(self, slew, load):
        if self.input:
            return along(self.index_1, self.values[0], slew)
        return tables.interpolate(self.index_1, self.index_2, self.values, slew, load)

    def points(self):
        """The check points: two of both axes, or of the slew axis alone for an input pin."""
        if self.input:
            return [(slew, 0.0) for slew, _ in check_points(self.index_1, self.index_1)]
        return check_points(self.index_1, self.index_2)


@dataclass(frozen=True)
class Match:
    """The arc of a written table, the order of its edge in the arc's transients, and the side states to take the
    worst over: states for a combinational or input arc, state pairs for a three-state arc."""
    number: int
    order: str
    states: list


@dataclass(frozen=True)
class Figure:
    corner: str
    cell: str
    table: str
    kind: str
    slew: float
    load: float
    written: float
    direct: float
    supply: float
    joules: float
    input: bool = False

    @property
    def bound(self):
        return tables.energy_allowed(self.supply, self.joules)

    @property
    def error(self):
        return self.written - self.direct

    @property
    def met(self):
        return abs(self.error) <= self.bound


@dataclass(frozen=True)
class Step:
    """One row of the hand check: a table's change between its two largest loads against the change expected of the
    load's share."""
    corner: str
    cell: str
    table: str
    kind: str
    slew: float
    low: float
    high: float
    written: float
    expected: float
    bound: float
    joules: float

    @property
    def error(self):
        return self.written - self.expected

    @property
    def met(self):
        return abs(self.error) <= self.bound


@dataclass
class Plan:
    job: object
    tables: list
    matches: list
    points: list = field(default_factory=list)


def along(index, values, at):
    """Linear interpolation in one axis, extrapolating from the end intervals as the 2-D interpolation does."""
    position = min(max(bisect_right(index, at) - 1, 0), len(index) - 2)
    low, high = index[position], index[position + 1]
    share = (at - low) / (high - low)
    return (1 - share) * values[position] + share * values[position + 1]


# written libraries

def read_tables(path):
    """Every rise_power and fall_power table of one written library, with its header and cell view."""
    header, view, corner = read_written(path)
    try:
        joules = decks.energy_scale(header)
        farads = decks.capacitance_scale(header)
        power = liberty_read.read_power(path, view.name)
    except (OSError, ValueError) as error:
        raise CheckFailed(f"{path} cannot be read: {error}") from None
    found = []
    for tables_of_pins, direction in ((power.inputs, "input"), (power.outputs, "output")):
        for (pin, related, when, kind), (index_1, index_2, rows) in tables_of_pins.items():
            if (related is None) != (direction == "input"):
                raise CheckFailed(f"{path}: an internal_power group of {direction} {pin} of {view.name} "
                                  f"{'names no' if related is None else 'names a'} related pin, which char never "
                                  f"writes on an {direction}")
            table = Written(Path(path), corner, view.name, pin, related, when, kind, index_1, index_2, rows, joules,
                            farads)
            shape_of(table)
            found.append(table)
    if not found:
        raise CheckFailed(f"{path}: {view.name} has no internal_power table, so there is no energy to check")
    return found, header, view


def shape_of(table):
    """Fails a table whose values do not fill its index."""
    if table.input:
        if table.index_2 or len(table.values) != 1 or len(table.values[0]) != len(table.index_1):
            raise CheckFailed(f"{table.path}: {table.kind} of input {table.pin} is not one row over "
                              f"{len(table.index_1)} slews")
        return
    if len(table.values) != len(table.index_1) or any(len(row) != len(table.index_2) for row in table.values):
        raise CheckFailed(f"{table.path}: {table.kind} of {table.label} is not {len(table.index_1)} rows of "
                          f"{len(table.index_2)}")


# arcs of the tables

def states_at(arc, order, when, path):
    """The side states of an arc whose edge of the given order holds when, each state once. A three-state arc runs
    state pairs, and the pair's state of that edge decides."""
    position = ("first", "second").index(order)
    chosen = []
    seen = set()
    for item in arc.side_states:
        state = item[position] if arc.timing_type in THREE_STATE else item
        if state in seen:
            continue
        try:
            holds = when is None or evaluate(when, dict(state))
        except ValueError as error:
            raise CheckFailed(f"{path}: when {when!r} does not fit {arc.key}: {error}") from None
        if holds:
            seen.add(state)
            chosen.append(item)
    return chosen


def match(table, arcs):
    """The one arc and edge whose energy a written table holds."""
    found = []
    for number, arc in enumerate(arcs):
        if table.input:
            if arc.timing_type != "input_power" or arc.related_pin != table.pin:
                continue
        elif arc.timing_type == "input_power" or (arc.output, arc.related_pin) != (table.pin, table.related_pin):
            continue
        for order, kind in tables.energy_kinds_of(arc.edges).items():
            if kind == table.kind:
                states = states_at(arc, order, table.when, table.path)
                if states:
                    found.append((arc, Match(number, order, states)))
    if len(found) != 1:
        named = ", ".join(f"{arc.key} ({found_match.order} edge)" for arc, found_match in found) or "none"
        raise CheckFailed(f"{table.path}: {table.kind} of {table.label} fits {len(found)} arcs of "
                          f"{table.cell}, where it must fit one: {named}")
    return found[0][1]


def covered(view, arcs, matches, path):
    """Fails a library in which an arc that it times, or an input pin that some state leaves every output still,
    has no table of one of its energies."""
    try:
        timed = liberty_read.read_values(path, view.name)
    except (OSError, ValueError) as error:
        raise CheckFailed(f"{path} cannot be read: {error}") from None
    keys = {f"{related}-{pin}/{sense}/{timing_type}" for pin, related, timing_type, sense, _ in timed}
    listed = {row["arc"] for row in missed_rows(path, power=True) if row["cell"] == view.name}
    found = {(found_match.number, found_match.order) for found_match in matches}
    for number, arc in enumerate(arcs):
        if arc.timing_type != "input_power" and (arc.key not in keys or arc.key in listed):
            continue
        for order, kind in tables.energy_kinds_of(arc.edges).items():
            if (number, order) not in found:
                where = f"input {arc.related_pin}" if arc.timing_type == "input_power" else arc.key
                raise CheckFailed(f"{path}: {view.name} has no {kind} table of {where}")


# direct runs

def plan_for(written, header, kit, source):
    """The direct points of one written library's energy tables, on the template's header and cell view as char
    runs them, and on the netlist source that the library names."""
    first = written[0]
    corner = first.corner
    try:
        chosen = kits.choose_template(kit, corner, library=kits.library_of(first.cell))
        template, views = liberty_read.read(chosen.path, [first.cell])
        view = views[first.cell]
        subckt, ports = kits.netlist(kit, first.cell, source)
        arcs = arcs_for(view) + decks.input_arcs(view)
    except (OSError, ValueError) as error:
        raise CheckFailed(f"{first.path}: {error}") from None
    for unit in ("time_unit", "voltage_unit", "capacitive_load_unit"):
        if getattr(template, unit) != getattr(header, unit):
            raise CheckFailed(f"{first.path}: {unit} is {getattr(header, unit)}, where the template {chosen.name} "
                              f"that the direct runs take has {getattr(template, unit)}")

    job = char.CellJob(corner, template, view, arcs, ports, subckt, chosen.name, str(kit.models), source=source,
                       own=written_own(first.path))
    matches = [match(table, arcs) for table in written]
    covered(view, arcs, matches, first.path)
    points = {}
    for table, found in zip(written, matches):
        arc = arcs[found.number]
        for slew, load in table.points():
            for state in found.states:
                points.setdefault((found.number, state, slew, load),
                                  decks.Point(found.number, state, slew, load, char.window_for(job, arc, slew, load)))
    return Plan(job, written, matches, list(points.values()))


def direct_energy(job, found, slew, load):
    """The worst net energy over a table's side states at one point, as char takes its entry."""
    arc = job.arcs[found.number]
    done = job.samples.get(found.number, {})
    missing = [state for state in found.states if (slew, load, state) not in done]
    if missing:
        raise CheckFailed(f"{job.view.name}: no direct run of {arc.key} at slew {slew:g}, load {load:g}")
    if arc.timing_type == "input_power":
        samples = (char.input_energy(job, found.number, found.order, slew, state) for state in found.states)
    else:
        samples = (char.edge_energy(job, found.number, found.order, slew, load, state) for state in found.states)
    return tables.worst_energy(samples)


def figures_of(plan):
    found = []
    for table, table_match in zip(plan.tables, plan.matches):
        for slew, load in table.points():
            direct = direct_energy(plan.job, table_match, slew, load)
            found.append(Figure(table.corner.name, table.cell, table.label, table.kind, slew, load,
                                table.at(slew, load), direct.value, direct.supply, table.joules, table.input))
    return found


# hand check

def steps_of(table, arc):
    """The hand check of one table at each slew, from its two largest loads. An edge that moves the output adds half
    of V squared times the added load to a rise and takes as much from a fall; a disable edge, whose output floats,
    moves by less than the energy bound. The bound of a disable row is taken on the larger of its two written values,
    which stand for the supply energy, since the leakage over a window is a few attojoules."""
    if table.input:
        return []
    low, high = table.index_2[-2], table.index_2[-1]
    vdd = table.corner.vdd
    found = []
    for slew, row in zip(table.index_1, table.values):
        written = row[-1] - row[-2]
        if decks.moves_load(arc):
            share = 0.5 * vdd ** 2 * (high - low) * table.farads / table.joules
            expected = share if table.kind == "rise_power" else -share
            bound = STEP_SHARE * share
        else:
            expected = 0.0
            bound = tables.energy_allowed(max(abs(row[-1]), abs(row[-2])), table.joules)
        found.append(Step(table.corner.name, table.cell, table.label, table.kind, slew, low, high, written, expected,
                          bound, table.joules))
    return found


def hand_check(plan):
    return [steps_of(table, plan.job.arcs[table_match.number]) for table, table_match in zip(plan.tables, plan.matches)
            if not table.input]


# report

def _femto(value, joules):
    return value * joules * FEMTO


def format_figures(figures):
    rows = [("corner", "cell", "table", "kind", "slew", "load", "written_fJ", "direct_fJ", "error_fJ", "supply_fJ",
             "bound_fJ", "")]
    for figure in figures:
        rows.append((figure.corner, figure.cell, figure.table, figure.kind, f"{figure.slew:.6g}",
                     "" if figure.input else f"{figure.load:.6g}",
                     *(f"{_femto(value, figure.joules):.4f}" for value in (figure.written, figure.direct)),
                     f"{_femto(figure.error, figure.joules):+.4f}", f"{_femto(figure.supply, figure.joules):.4f}",
                     f"{_femto(figure.bound, figure.joules):.4f}", "" if figure.met else "out of tolerance"))
    return text_table(rows, 4)


def worst_step(steps):
    return max(steps, key=lambda step: abs(step.error) / step.bound if step.bound else float("inf"))


def format_steps(tables_steps):
    rows = [("corner", "cell", "table", "kind", "rows", "slew", "loads", "step_fJ", "expected_fJ", "error_fJ",
             "bound_fJ", "")]
    for steps in tables_steps:
        step = worst_step(steps)
        missed = sum(not found.met for found in steps)
        rows.append((step.corner, step.cell, step.table, step.kind, str(len(steps)), f"{step.slew:.6g}",
                     f"{step.low:.6g} to {step.high:.6g}",
                     *(f"{_femto(value, step.joules):+.4f}" for value in (step.written, step.expected, step.error)),
                     f"{_femto(step.bound, step.joules):.4f}",
                     f"{missed} rows out of tolerance" if missed else ""))
    return text_table(rows, 4)


def judge(figures, tables_steps, stream=None, report=None, preamble=()):
    """Prints every figure with its bound and the worst row of each table's hand check, writes the report, and
    raises on a miss."""
    stream = sys.stdout if stream is None else stream
    if not figures:
        raise CheckFailed("no energy table was compared")
    lines = list(preamble) + [f"bound: {tables.ENERGY_BOUND_PCT:g} % of the direct supply energy or "
                              f"{tables.ENERGY_BOUND * FEMTO:g} fJ, the larger", ""]
    lines += format_figures(figures)
    lines += ["", f"hand check, the worst row of each table: between its two largest loads a rise grows and a fall "
              f"falls by half of V squared times the added load, within {STEP_SHARE * 100:g} % of it, and a disable "
              "table moves by less than the energy bound", ""]
    if tables_steps:
        lines += format_steps(tables_steps)
    else:
        lines.append("no table of an output to check by hand")
    misses = [f"{figure.cell} {figure.table} {figure.kind} at {figure.corner}, slew {figure.slew:.6g}"
              + ("" if figure.input else f", load {figure.load:.6g}")
              + f": {_femto(figure.error, figure.joules):+.4f} fJ against {_femto(figure.bound, figure.joules):.4f} fJ"
              for figure in figures if not figure.met]
    misses += [f"{step.cell} {step.table} {step.kind} at {step.corner}, slew {step.slew:.6g}, loads {step.low:.6g} to "
               f"{step.high:.6g}: a step of {_femto(step.written, step.joules):+.4f} fJ where "
               f"{_femto(step.expected, step.joules):+.4f} fJ is expected within "
               f"{_femto(step.bound, step.joules):.4f} fJ"
               for steps in tables_steps for step in steps if not step.met]
    verdict = "out of tolerance: " + "; ".join(misses)
    if misses:
        lines.append(f"check energy: {verdict}")
    else:
        lines.append(f"check energy: {len(figures)} energies within the bound, "
                     f"{sum(len(steps) for steps in tables_steps)} rows of {len(tables_steps)} tables by hand")
    publish(lines, stream, report)
    if misses:
        raise CheckFailed(verdict)
    return figures


def check(folders=None, build="build", jobs=None, pdk=None, stream=None):
    stream = sys.stdout if stream is None else stream
    report = Path(build) / REPORT
    lines = []
    with reporting_failure("energy", report, lines):
        kit = kits.find_kit(pdk)
        plans = []
        for path in library_paths(folders, build):
            written, header, _ = read_tables(path)
            plans.append(plan_for(written, header, kit, netlist_source(path)))
        tables_steps = [steps for plan in plans for steps in hand_check(plan)]
        print(f"check energy: {len(plans)} libraries, {sum(len(plan.points) for plan in plans)} points",
              file=sys.stderr)
        measure(plans, build, jobs)
        figures = [figure for plan in plans for figure in figures_of(plan)]
    return judge(figures, tables_steps, stream, report, lines)


def run(arguments):
    check(arguments.lib, arguments.build, arguments.jobs, arguments.pdk)
