import csv
import json
import math
import os
from dataclasses import dataclass, field
from pathlib import Path

from jeweller import char, decks, devfit, tables
from jeweller import corners as corner_names
from jeweller import kit as kits
from jeweller.arcs import arcs_for
from jeweller.liberty import read as liberty_read

TEMPERATURES = (-40.0, 25.0, 85.0, 125.0)

# The finer sweep runs the supplies 10 mV apart on either side of the crossing estimated from the bracket, and
# narrows the bracket again until it is 10 mV wide, FINE_ROUNDS times at most. Supplies stay whole hundredths of a
# volt, so that every deck keeps a corner name of the kit's form.
FINE_STEP = 0.01
FINE_ROUNDS = 4

# the output edge names the polarity of the device that drives it
DRIVING_POLARITY = {"fall": "n", "rise": "p"}

# A disable edge is timed by the device that lets go: 0 to Z by the pull-down, 1 to Z by the pull-up.
RELEASING_POLARITY = {"rise": "n", "fall": "p"}


class FlipError(RuntimeError):
    pass


@dataclass(frozen=True)
class Crossing:
    below: float
    above: float
    supply: float
    hot_slow_above: bool


@dataclass
class ArcSweep:
    cell: str
    arc: object
    number: int
    order: str
    slew: float
    load: float
    device: str = ""
    delays: dict = field(default_factory=dict)
    states: dict = field(default_factory=dict)
    runs: tuple = ()
    fine: set = field(default_factory=set)

    @property
    def kind(self):
        return tables.kinds_of(self.arc.edges)[self.order][0]

    @property
    def edge(self):
        return self.arc.edges[0 if self.order == "first" else 1]

    def differences(self):
        return [(supply, self.delays[supply][TEMPERATURES[-1]] - self.delays[supply][TEMPERATURES[0]])
                for supply in sorted(self.delays)]


def parse_range(text):
    """The supplies of LO:HI:STEP, each a whole hundredth of a volt."""
    parts = text.split(":")
    if len(parts) != 3:
        raise FlipError(f"--vdd-range {text!r} is not of the form LO:HI:STEP")
    try:
        low, high, step = (float(part) for part in parts)
    except ValueError:
        raise FlipError(f"--vdd-range {text!r} holds a word that is not a number") from None
    if not all(math.isfinite(value) for value in (low, high, step)):
        raise FlipError(f"--vdd-range {text!r} holds a value that is not finite")
    if step <= 0:
        raise FlipError(f"--vdd-range {text!r}: the step must be positive")
    if high <= low:
        raise FlipError(f"--vdd-range {text!r}: HI must lie above LO")
    for name, value in (("LO", low), ("HI", high), ("STEP", step)):
        if abs(value * 100 - round(value * 100)) > 1e-6:
            raise FlipError(f"--vdd-range {text!r}: {name} is not a whole hundredth of a volt")
    count = (high - low) / step
    if abs(count - round(count)) > 1e-6:
        raise FlipError(f"--vdd-range {text!r}: the step does not divide HI - LO")
    supplies = [round(low + number * step, 2) for number in range(round(count) + 1)]
    for supply in supplies:
        corner_names.check_supply(supply)
    return supplies


def crossings(differences):
    """Each sign change of (supply, 125 C delay minus -40 C delay) pairs, found by linear interpolation between the
    two supplies around it. A zero difference takes no sign and is passed over."""
    supplies = [supply for supply, _ in differences]
    if len(supplies) < 2:
        raise FlipError("a sweep needs at least two supplies")
    if any(high <= low for low, high in zip(supplies, supplies[1:])):
        raise FlipError(f"the sweep's supplies {supplies} do not rise")
    if not all(math.isfinite(difference) for _, difference in differences):
        raise FlipError(f"the sweep holds a difference that is not finite: {differences}")
    signed = [(supply, difference) for supply, difference in differences if difference != 0]
    found = []
    for (low, below), (high, above) in zip(signed, signed[1:]):
        if (below > 0) != (above > 0):
            found.append(Crossing(low, high, low + below * (high - low) / (below - above), above > 0))
    return found


def slowest(delays):
    """The largest delay of the four temperatures and the temperatures that gave it; a tie names each."""
    missing = [temp for temp in TEMPERATURES if temp not in delays]
    if missing:
        raise FlipError(f"the sweep has no delay at {', '.join(f'{temp:g}' for temp in missing)} C")
    largest = max(delays[temp] for temp in TEMPERATURES)
    return largest, tuple(temp for temp in TEMPERATURES if delays[temp] == largest)


def middle_slowest(temps):
    return any(temp not in (TEMPERATURES[0], TEMPERATURES[-1]) for temp in temps)


def driving_devices(kit, cell):
    """The nfet and the pfet of the cell's netlist, which drive its falling and rising outputs."""
    found = {}
    for device in devfit.devices_of_cells(kit, [cell]):
        kind = "n" if devfit.polarity(device) > 0 else "p"
        found.setdefault(kind, []).append(device)
    for kind in ("n", "p"):
        if len(found.get(kind, [])) != 1:
            names = ", ".join(found.get(kind, [])) or "none"
            raise FlipError(f"{cell} has {kind}fet models {names}; flip needs one to compare with devfit")
    return {kind: devices[0] for kind, devices in found.items()}


def read_fit(path, devices):
    """Each device's predicted inversion supply at the fit's reference temperature, by the document's exponent and by
    the fitted one."""
    path = Path(path)
    if not path.is_file():
        raise FlipError(f"{path} does not exist; run jeweller devfit --cells FILE first")
    try:
        fitted = json.loads(path.read_text())
        entries = fitted["devices"]
    except (ValueError, KeyError, TypeError) as error:
        raise FlipError(f"{path} is not a devfit result: {error}") from None
    missing = sorted(set(devices) - set(entries))
    if missing:
        raise FlipError(f"{path} has no fit of {', '.join(missing)}, which drives an output edge of the cells; run "
                        "jeweller devfit --cells FILE")
    predicted = {}
    for device in devices:
        entry = entries[device]
        try:
            kappa, exponent = entry["kappa_V_per_K"], entry["mobility_exponent"]
            reference, threshold = entry["reference_C"], abs(entry["vt_reference_V"])
        except KeyError as error:
            raise FlipError(f"{path}: the fit of {device} has no {error.args[0]}") from None
        document = devfit.inversion_overdrive(kappa, reference)
        own = devfit.inversion_overdrive(kappa, reference, exponent)
        predicted[device] = (threshold + document, None if own is None else threshold + own, reference)
    return predicted


def sweeps_of(kit, cells, template, slew=None, load=None):
    """An ArcSweep per cell, arc and delay table, at the middle slew and load of the arc's template index unless
    given."""
    shipped = kits.shipped_corners(kit, kits.one_library(cells))
    header, views = liberty_read.read(kits.pick_template(shipped, template).path, cells)
    found = []
    for cell in cells:
        devices = driving_devices(kit, cell)
        for number, arc in enumerate(arcs_for(views[cell])):
            polarity = RELEASING_POLARITY if decks.kind_of(arc) == "three_state_disable" else DRIVING_POLARITY
            slews, loads = char.template_index(views[cell], arc)
            at = (slews[len(slews) // 2] if slew is None else slew, loads[len(loads) // 2] if load is None else load)
            for order in ("first", "second"):
                sweep = ArcSweep(cell, arc, number, order, *at)
                sweep.device = devices[polarity[sweep.edge]]
                found.append(sweep)
    return header, views, found


def group_jobs(kit, header, views, cell, supply, template, source):
    subckt, ports = kits.netlist(kit, cell, source)
    members = tuple(char.CellJob(corner_names.Corner("tt", temp, supply), header, views[cell],
                                 arcs_for(views[cell]), ports, subckt, template, str(kit.models), source=source)
                    for temp in TEMPERATURES)
    for job in members:
        job.group = members
    return members


def measure_sweeps(executor, work, cache, kit, header, views, template, wanted, sources, progress=None):
    """wanted: (cell, supply) to the sweeps to run there. Fills each sweep's delays at that supply, the worst over
    every side state at each temperature."""
    seconds = decks.time_scale(header)
    batches = []
    placed = []
    for (cell, supply), sweeps in wanted.items():
        members = group_jobs(kit, header, views, cell, supply, template, sources[cell])
        first = members[0]
        points = {}
        for sweep in sweeps:
            for state in sweep.runs or sweep.arc.side_states:
                key = (sweep.number, state, sweep.slew, sweep.load)
                points.setdefault(key, decks.Point(*key, char.window_for(first, sweep.arc, sweep.slew, sweep.load)))
        batches.append((first, list(points.values())))
        placed.append((members, supply, sweeps))
    char.measure(executor, work, cache, batches, progress)

    for members, supply, sweeps in placed:
        for sweep in sweeps:
            delays, states = {}, {}
            for job in members:
                samples = job.samples[sweep.number]
                worst = tables.worst((samples[(sweep.slew, sweep.load, state)][f"delay_{sweep.order}"] / seconds,
                                      state) for state in sweep.runs or sweep.arc.side_states)
                delays[job.corner.temp], states[job.corner.temp] = worst.value, worst.state
            sweep.delays[supply] = delays
            sweep.states[supply] = states


def by_cell_and_supply(sweeps, supplies):
    wanted = {}
    for sweep in sweeps:
        for supply in supplies:
            wanted.setdefault((sweep.cell, supply), []).append(sweep)
    return wanted


def worst_states(sweeps, supplies):
    """Each arc's side states that were worst at some temperature for either of its delay tables at one of the
    supplies, in the order of the arc's states. The rest of the sweep runs these alone."""
    chosen = {}
    for sweep in sweeps:
        for supply in supplies:
            chosen.setdefault((sweep.cell, sweep.number), set()).update(sweep.states[supply].values())
    for sweep in sweeps:
        found = chosen[(sweep.cell, sweep.number)]
        sweep.runs = tuple(state for state in sweep.arc.side_states if state in found)


def fine_supplies(crossing_list):
    """The hundredths of a volt on either side of each crossing whose bracket is wider than FINE_STEP, inside it."""
    found = set()
    for crossing in crossing_list:
        if crossing.above - crossing.below <= FINE_STEP * 1.001:
            continue
        low = math.floor(round(crossing.supply / FINE_STEP, 6)) * FINE_STEP
        for supply in (round(low, 2), round(low + FINE_STEP, 2)):
            if crossing.below < supply < crossing.above:
                found.add(supply)
    return found


def run_flip(cells, supplies, fit_path, slew=None, load=None, pdk=None, jobs=None, build="build", progress=None,
             netlist=None):
    kit = kits.find_kit(pdk)
    try:
        shipped = kits.shipped_corners(kit, kits.one_library(cells))
    except kits.KitError as error:
        raise FlipError(f"flip sweeps the cells of one library: {error}") from None
    template = kits.pick_template(shipped, corner_names.Corner("tt", 25.0, supplies[0])).name
    header, views, sweeps = sweeps_of(kit, cells, template, slew, load)
    predicted = read_fit(fit_path, sorted({sweep.device for sweep in sweeps}))

    # every netlist, before anything is simulated
    sources = kits.sources(cells, netlist)
    for cell in cells:
        kits.netlist(kit, cell, sources[cell])
    for supply in supplies:
        for temp in TEMPERATURES:
            corner_names.warn_extrapolation(corner_names.Corner("tt", temp, supply), kits.supply_range(shipped))
    if jobs is None:
        jobs = os.cpu_count() or 1
    if jobs < 1:
        raise FlipError(f"--jobs {jobs} is not a positive count of workers")

    cache = Path(build) / "cache"
    work = Path(build) / "runs" / str(os.getpid())
    before = char.cpu_seconds()
    with char.workers(jobs, work) as executor:
        # every side state at both ends
        ends = [supplies[0], supplies[-1]]
        if progress is not None:
            progress.stage = f"every side state at {ends[0]:.2f} and {ends[1]:.2f} V"
        measure_sweeps(executor, work, cache, kit, header, views, template, by_cell_and_supply(sweeps, ends),
                       sources, progress)
        worst_states(sweeps, ends)

        # the worst states over the rest of the sweep
        if progress is not None:
            progress.stage = "sweep"
        measure_sweeps(executor, work, cache, kit, header, views, template,
                       by_cell_and_supply(sweeps, supplies[1:-1]), sources, progress)

        # finer sweep inside each bracket
        for round_number in range(FINE_ROUNDS):
            wanted = {}
            for sweep in sweeps:
                for supply in sorted(fine_supplies(crossings(sweep.differences()))):
                    sweep.fine.add(supply)
                    wanted.setdefault((sweep.cell, supply), []).append(sweep)
            if not wanted:
                break
            if progress is not None:
                progress.stage = f"finer sweep inside the brackets, round {round_number + 1}"
            measure_sweeps(executor, work, cache, kit, header, views, template, wanted, sources, progress)
    return Result(template, supplies, sweeps, predicted, char.cpu_seconds() - before, sources)


@dataclass
class Result:
    template: str
    supplies: list
    sweeps: list
    predicted: dict
    cpu_seconds: float
    sources: dict = field(default_factory=dict)


def _volts(value):
    return "none" if value is None else f"{value:.3f}"


def summary_rows(result):
    rows = []
    for sweep in result.sweeps:
        found = crossings(sweep.differences())
        differences = sweep.differences()
        document, _, _ = result.predicted[sweep.device]
        middle = [supply for supply in sorted(sweep.delays) if middle_slowest(slowest(sweep.delays[supply])[1])]
        rows.append({
            "cell": sweep.cell,
            "arc": sweep.arc.key,
            "table": sweep.kind,
            "slew": sweep.slew,
            "load": sweep.load,
            "sign_low": "+" if differences[0][1] > 0 else "-" if differences[0][1] < 0 else "0",
            "sign_high": "+" if differences[-1][1] > 0 else "-" if differences[-1][1] < 0 else "0",
            "flips": found,
            "device": sweep.device,
            "predicted": document,
            "middle": middle,
        })
    return rows


def netlists_text(sources):
    """The netlist sources of a sweep's cells, as its report names them."""
    kinds = sorted(set(sources.values()))
    if len(kinds) == 1:
        return f"the {kinds[0]} netlists"
    return "the netlists " + ", ".join(f"{source} for {cell}" for cell, source in sorted(sources.items()))


def format_summary(result):
    low, high = result.supplies[0], result.supplies[-1]
    lines = [f"flip over {low:.2f} to {high:.2f} V at {', '.join(f'{temp:g}' for temp in TEMPERATURES)} C, "
             f"on the header of {result.template} and {netlists_text(result.sources)}, each arc at one slew and "
             "load over the whole sweep",
             "sign is that of the 125 C delay minus the -40 C delay at the lowest and highest supply; + means hot is "
             "slow",
             "predicted is devfit's inversion supply of the driving device at 25 C by the exponent 1.5"]
    table = [("cell", "arc", "table", "slew_ns", "load_pF", "sign", "flip_V", "device", "predicted_V",
              "flip-predicted_mV", "middle temperature slowest at")]
    for row in summary_rows(result):
        flips = row["flips"]
        flip_text = " ".join(f"{crossing.supply:.3f}" for crossing in flips) or "none"
        difference = " ".join(f"{(crossing.supply - row['predicted']) * 1e3:+.0f}" for crossing in flips) or "-"
        middle = " ".join(f"{supply:.2f}" for supply in row["middle"]) or "-"
        table.append((kits.bare_name(row["cell"]), row["arc"], row["table"], f"{row['slew']:.4g}",
                      f"{row['load']:.4g}", f"{row['sign_low']}/{row['sign_high']}", flip_text, row["device"],
                      _volts(row["predicted"]), difference, middle))
    lines += aligned(table)

    # slowest temperature per supply
    lines += ["", f"delay tables slowest at each temperature, of {len(result.sweeps)}; a tie counts at each tied "
              "temperature"]
    counts = [("supply_V", *[f"{temp:g}C" for temp in TEMPERATURES])]
    for supply in result.supplies:
        found = [slowest(sweep.delays[supply])[1] for sweep in result.sweeps]
        counts.append((f"{supply:.2f}", *[str(sum(temp in temps for temps in found)) for temp in TEMPERATURES]))
    lines += aligned(counts)
    return "\n".join(lines)


def aligned(table):
    widths = [max(len(line[column]) for line in table) for column in range(len(table[0]))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in table]


def write_csv(result, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(f".{os.getpid()}.tmp")
    with partial.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["cell", "arc", "table", "device", "slew_ns", "load_pF", "supply_V", "sweep",
                         *[f"delay_{temp:g}C_ns" for temp in TEMPERATURES], "difference_ns", "slowest_C",
                         "flip_V"])
        for sweep in result.sweeps:
            flips = " ".join(f"{crossing.supply:.4f}" for crossing in crossings(sweep.differences()))
            for supply in sorted(sweep.delays):
                delays = sweep.delays[supply]
                _, temps = slowest(delays)
                writer.writerow([sweep.cell, sweep.arc.key, sweep.kind, sweep.device,
                                 f"{sweep.slew:.6g}", f"{sweep.load:.6g}", f"{supply:.2f}",
                                 "fine" if supply in sweep.fine else "coarse",
                                 *[f"{delays[temp]:.6g}" for temp in TEMPERATURES],
                                 f"{delays[TEMPERATURES[-1]] - delays[TEMPERATURES[0]]:.6g}",
                                 "/".join(f"{temp:g}" for temp in temps), flips])
    os.replace(partial, path)
    return path


def plot_cells(result, folder):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in dict.fromkeys(sweep.cell for sweep in result.sweeps):
        sweeps = [sweep for sweep in result.sweeps if sweep.cell == cell]
        columns = 2
        rows = math.ceil(len(sweeps) / columns)
        figure, axes = pyplot.subplots(rows, columns, figsize=(10, 3 * rows), squeeze=False)
        for axis, sweep in zip(axes.flat, sweeps):
            supplies = sorted(sweep.delays)
            for temp in TEMPERATURES:
                axis.plot(supplies, [sweep.delays[supply][temp] for supply in supplies], marker=".",
                          label=f"{temp:g} C")
            for crossing in crossings(sweep.differences()):
                axis.axvline(crossing.supply, color="black", linestyle="--", linewidth=0.8)
            axis.set_title(f"{sweep.arc.key} {sweep.kind}", fontsize=9)
            axis.set_xlabel("supply (V)")
            axis.set_ylabel("delay (ns)")
            axis.legend(fontsize=7)
        for axis in list(axes.flat)[len(sweeps):]:
            axis.set_visible(False)
        figure.suptitle(f"{cell}: delay against supply, flip supplies dashed", fontsize=10)
        figure.tight_layout()
        path = folder / f"{cell}.png"
        figure.savefig(path, dpi=80)
        pyplot.close(figure)
        written.append(path)
    return written
