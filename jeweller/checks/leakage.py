import math
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from jeweller import char, decks
from jeweller import kit as kits
from jeweller.arcs import evaluate, input_states, when_text
from jeweller.checks import CheckFailed, netlist_source, plain, publish, reporting_failure, text_table, written_cell
from jeweller.checks.capacitance import library_paths, read_written
from jeweller.liberty import read as liberty_read

REPORT = Path("check") / "leakage.txt"
FEMTO = 1e15

# The second extrapolation takes the deck's second and third settings, gmin and shunt at twice and four times its
# first, with abstol ten times lower, and holds no conductance fixed. If a figure moves with the conductance s as
# a + b s + c s^2, the deck's extrapolation errs by 2 c s^2 and the two differ by 6 c s^2, so their agreement
# bounds what is left. Settings below the deck's are not used, since fa_1 finds no operating point there.
SCALES = decks.LEAKAGE_SCALES[1:]
ABSTOL = decks.LEAKAGE_ABSTOL / 10

# the significant digits of the writer's numbers
DIGITS = 7


@dataclass(frozen=True)
class Written:
    """The leakage groups of one written library: the watts of each input state in input order, the
    cell_leakage_power and each state's value in the library's unit, and the watts of that unit."""
    path: Path
    corner: object
    cell: str
    states: dict
    values: dict
    cell_value: float
    scale: float


@dataclass(frozen=True)
class Figure:
    corner: str
    cell: str
    state: tuple
    written: float
    direct: float

    @property
    def bound(self):
        return decks.leakage_bound(self.written)

    @property
    def error(self):
        return self.written - self.direct

    @property
    def met(self):
        return abs(self.error) <= self.bound


@dataclass(frozen=True)
class Mean:
    """cell_leakage_power against the mean of the states as written, in the library's unit. The bound is half a
    unit of the last printed digit of the cell's value and the mean of the same for each state."""
    corner: str
    cell: str
    written: float
    mean: float
    bound: float

    @property
    def met(self):
        return abs(self.written - self.mean) <= self.bound


@dataclass
class Plan:
    path: Path
    corner: object
    header: object
    view: object
    ports: list
    subckt: str
    models: str
    states: list


def half_digit(value):
    """Half a unit of the last digit that the writer prints of a value."""
    if value == 0:
        return 0.0
    return 0.5 * 10 ** (math.floor(math.log10(abs(value))) - DIGITS + 1)


# written libraries

def _number(group, key, path, what):
    found = group.get_attributes(key)
    if len(found) != 1:
        raise CheckFailed(f"{path}: {what} has {len(found)} {key} attributes, where it must have one")
    try:
        value = float(plain(found[0]))
    except ValueError:
        raise CheckFailed(f"{path}: {key} of {what} is {plain(found[0])!r}, not a number") from None
    if not math.isfinite(value):
        raise CheckFailed(f"{path}: {key} of {what} is {value}")
    return value


def read_leakage(path):
    """The leakage of every input state of one written library, each state named once by its when."""
    header, view, corner = read_written(path)
    try:
        scale = decks.power_scale(header)
    except ValueError as error:
        raise CheckFailed(f"{path}: {error}") from None
    cell = written_cell(path, view.name)
    groups = cell.get_groups("leakage_power")
    if not groups:
        raise CheckFailed(f"{path}: {view.name} has no leakage_power group, so there is no leakage to check")
    states = input_states(view)
    values = {}
    for group in groups:
        when = group.get_attributes("when")
        if len(when) != 1:
            raise CheckFailed(f"{path}: a leakage_power group of {view.name} has {len(when)} when attributes, "
                              "where it must name one input state")
        when = plain(when[0])
        try:
            held = [state for state in states if evaluate(when, dict(state))]
        except ValueError as error:
            raise CheckFailed(f"{path}: when {when!r} of a leakage_power group: {error}") from None
        if len(held) != 1:
            raise CheckFailed(f"{path}: when {when!r} of a leakage_power group holds in {len(held)} input states of "
                              f"{view.name}, where it must hold in one")
        if held[0] in values:
            raise CheckFailed(f"{path}: {view.name} has two leakage_power groups of {when_text(held)}")
        values[held[0]] = _number(group, "value", path, f"the leakage_power group of {when}")
    missing = [state for state in states if state not in values]
    if missing:
        raise CheckFailed(f"{path}: {view.name} has no leakage_power group of {when_text(missing[:1])}")
    cell_value = _number(cell, "cell_leakage_power", path, view.name)
    ordered = {state: values[state] for state in states}
    return Written(Path(path), corner, view.name, {state: value * scale for state, value in ordered.items()},
                   ordered, cell_value, scale), view


def mean_of(written):
    values = list(written.values.values())
    bound = half_digit(written.cell_value) + sum(half_digit(value) for value in values) / len(values)
    return Mean(written.corner.name, written.cell, written.cell_value, sum(values) / len(values), bound)


# second operating points

def plan_for(written, kit, source):
    """The operating points of one library's states, on the template's cell view as char runs them and on the
    netlist source that the library names."""
    try:
        chosen = kits.choose_template(kit, written.corner, library=kits.library_of(written.cell))
        header, views = liberty_read.read(chosen.path, [written.cell])
        subckt, ports = kits.netlist(kit, written.cell, source)
    except (OSError, ValueError) as error:
        raise CheckFailed(f"{written.path}: {error}") from None
    return Plan(written.path, written.corner, header, views[written.cell], ports, subckt, str(kit.models),
                list(written.states))


def readings(plans, build="build", jobs=None, scales=SCALES, abstol=ABSTOL):
    """The leakage of each plan's states in watts at each setting, as {state: [watts at each scale]}. An operating
    point that fails, or that ngspice reaches only after source stepping failed, fails the check."""
    cache = Path(build) / "cache"
    work = Path(build) / "runs"
    names = decks.leakage_measures(scales)
    settings = ".".join(f"{scale * decks.LEAKAGE_CONDUCTANCE:g}" for scale in scales)
    decks_out = []
    for plan in plans:
        name = f"{plan.view.name}.{plan.corner.name}.leakage.{settings}.abstol{abstol:g}"
        try:
            deck = decks.render_leakage_temperatures(name, plan.view, plan.ports, plan.subckt, plan.states,
                                                     plan.header, [plan.corner], plan.models, scales, abstol)
        except ValueError as error:
            raise CheckFailed(f"{plan.path}: {error}") from None
        decks_out.append((plan, plan.states, deck))
    with ProcessPoolExecutor(max_workers=jobs) as executor:
        try:
            results = char.run_decks(executor, work, cache, decks_out)
        except char.CharError as error:
            raise CheckFailed(f"an operating point at gmin and shunt {settings} S and abstol {abstol:g} A failed: "
                              f"{error}") from None
    found = []
    for (plan, states, deck), result in zip(decks_out, results):
        if result.failed:
            raise CheckFailed(f"{plan.path}: the operating point of {deck.describe(result.failed[0])} did not "
                              f"converge at gmin and shunt {settings} S and abstol {abstol:g} A, so ngspice gave no "
                              "leakage")
        watts = {}
        for number, state in enumerate(states):
            values = [result.values[number][name] for name in names]
            if not all(math.isfinite(value) for value in values):
                raise CheckFailed(f"{plan.path}: the operating point of {deck.describe(number)} gave a leakage of "
                                  f"{values}")
            watts[state] = values
        found.append(watts)
    return found


def measure(plans, build="build", jobs=None, scales=SCALES, abstol=ABSTOL):
    """The leakage of each plan's states in watts, extrapolated to no gmin and no shunt from two settings, the
    second at twice the conductance of the first."""
    if len(scales) != 2 or scales[1] != 2 * scales[0]:
        raise ValueError(f"an extrapolation takes two settings, the second twice the first, not {scales}")
    return [{state: decks.extrapolated(*values) for state, values in watts.items()}
            for watts in readings(plans, build, jobs, scales, abstol)]


def figures_of(written, direct):
    return [Figure(written.corner.name, written.cell, state, watts, direct[state])
            for state, watts in written.states.items()]


# report

def format_figures(figures):
    rows = [("corner", "cell", "state", "written_nW", "second_nW", "error_fW", "error_%", "bound_fW", "")]
    for figure in figures:
        share = f"{figure.error / figure.written * 100:+.3f}" if figure.written else ""
        rows.append((figure.corner, figure.cell, when_text([figure.state]), f"{figure.written * 1e9:.6g}",
                     f"{figure.direct * 1e9:.6g}", f"{figure.error * FEMTO:+.4f}", share,
                     f"{figure.bound * FEMTO:.4f}", "" if figure.met else "out of tolerance"))
    return text_table(rows, 3)


def format_means(means):
    rows = [("corner", "cell", "cell_leakage_power", "mean_of_states", "difference", "bound", "")]
    for mean in means:
        rows.append((mean.corner, mean.cell, f"{mean.written:.7g}", f"{mean.mean:.9g}",
                     f"{mean.written - mean.mean:+.3g}", f"{mean.bound:.3g}",
                     "" if mean.met else "not the mean of the states"))
    return text_table(rows, 2)


def judge(figures, means, stream=None, report=None, preamble=()):
    """Prints every state and every cell's mean with their bounds, writes the report, and raises on a miss."""
    stream = sys.stdout if stream is None else stream
    if not figures:
        raise CheckFailed("no leakage state was compared")
    first, second = (scale * decks.LEAKAGE_CONDUCTANCE for scale in SCALES)
    lines = list(preamble) + [f"second extrapolation: gmin and shunt at {first:g} and {second:g} S, abstol {ABSTOL:g} "
                              f"A, against the deck's {decks.LEAKAGE_CONDUCTANCE:g} and {first:g} S at "
                              f"{decks.LEAKAGE_ABSTOL:g} A",
                              f"bound: {decks.LEAKAGE_BOUND_SHARE * 100:g} % of the written value or "
                              f"{decks.LEAKAGE_BOUND_WATTS * FEMTO:g} fW, the larger", ""]
    lines += format_figures(figures)
    lines += ["", "cell_leakage_power against the mean of the states as written, in the library's leakage unit, "
              "within the printed digits", ""]
    lines += format_means(means)
    misses = [f"{figure.cell} {when_text([figure.state])} at {figure.corner}: {figure.error * FEMTO:+.4f} fW "
              f"against {figure.bound * FEMTO:.4f} fW" for figure in figures if not figure.met]
    misses += [f"{mean.cell} at {mean.corner}: cell_leakage_power {mean.written:.7g} is not the mean of its states, "
               f"{mean.mean:.9g}" for mean in means if not mean.met]
    verdict = "out of tolerance: " + "; ".join(misses)
    if misses:
        lines.append(f"check leakage: {verdict}")
    else:
        lines.append(f"check leakage: {len(figures)} states of {len(means)} cells within the bound")
    publish(lines, stream, report)
    if misses:
        raise CheckFailed(verdict)
    return figures


def check(folders=None, build="build", jobs=None, pdk=None, stream=None):
    stream = sys.stdout if stream is None else stream
    report = Path(build) / REPORT
    lines = []
    with reporting_failure("leakage", report, lines):
        kit = kits.find_kit(pdk)
        libraries = []
        plans = []
        for path in library_paths(folders, build):
            written, _ = read_leakage(path)
            libraries.append(written)
            plans.append(plan_for(written, kit, netlist_source(path)))
        print(f"check leakage: {len(plans)} libraries, {sum(len(plan.states) for plan in plans)} operating points",
              file=sys.stderr)
        direct = measure(plans, build, jobs)
        figures = [figure for written, watts in zip(libraries, direct) for figure in figures_of(written, watts)]
        means = [mean_of(written) for written in libraries]
    return judge(figures, means, stream, report, lines)


def run(arguments):
    check(arguments.lib, arguments.build, arguments.jobs, arguments.pdk)
