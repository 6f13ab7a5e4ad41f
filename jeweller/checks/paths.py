import re
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import jinja2

from jeweller import char, decks, spice
from jeweller import kit as kits
from jeweller.arcs import arcs_for
from jeweller.checks import CheckFailed, one_source, publish, reporting_failure, text_table
from jeweller.checks import capacitance
from jeweller.checks.threestate import listed_miss
from jeweller.liberty import read as liberty_read

# the architecture's bound on the whole path, relative to the ngspice delay
BOUND = 0.10

# The chain of every written cell is named CELLS. Its order by bare cell name is the same in every library, which
# chains those of its cells that it writes.
CELLS = "cells"
ORDER = ("clkinv_8", "a221oi_1", "mux2i_2", "fa_1", "o2bb2a_1", "ebufn_2", "buf_1", "nand2_1")
EDGES = ("rise", "fall")
PATH_TYPES = ("max", "min")
MARKS = {"^": "rise", "v": "fall"}
FLIP = {"rise": "fall", "fall": "rise"}

TOOL = "sta"
SCRIPT = Path(__file__).resolve().parents[2] / "sta" / "paths.tcl"
CORNERS_SCRIPT = SCRIPT.with_name("corners.tcl")
LISTED = Path(__file__).resolve().parents[2] / "cells" / "chains.txt"
REPORT = Path("check") / "paths.txt"
WORK = Path("check") / "paths"
TOP = "jeweller_path"
INPUT = "in"
OUTPUT = "out"
STA_TIMEOUT = 600

# sta/read_design.tcl fixes the command and report units at ns and pF
STA_SECONDS = 1e-9
STA_FARADS = 1e-12

# the report prints six decimals of a nanosecond and of a picofarad, so two reports agree to a few of the last digit
SAME_DELAY = 5e-6
SAME_CAP = 5e-6
PICO = 1e12
FEMTO = 1e15

# side states whose one-stage delays lie within this share of the slowest tie, and the first in the arc's order wins
TIE = 1e-3

# The first window gives each stage a generous guess, a drive of 20 kohm at 1.8 V weakening with the cube of the
# supply's fall and ten time constants at the stage's real load. The maximum step follows arc.sp with the first window
# shared among the stages, so a rerun's longer window keeps the step. A quarter of this step moved no arrival of the
# tt_n40C_1v30 chain by more than 0.25 ps.
SLOWDOWN_POWER = 3
DRIVE_OHMS = 20e3
NOMINAL_SUPPLY = 1.8
STAGE_SPAN_SHARE = 3
STEPS_PER_SPAN = 25
STEPS_PER_RAMP = 5
LEAST_STEP = 0.1e-12

_environment = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(decks.__file__).parent / "decks"),
                                  undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


@dataclass
class Stage:
    name: str
    cell: str
    arc: object
    library: Path
    subckt: str
    ports: list
    capacitance: tuple
    state: tuple
    view: object = None
    choice: object = None

    def edges(self, input_edge):
        output_edge = input_edge if self.arc.timing_sense == "positive_unate" else FLIP[input_edge]
        return input_edge, output_edge


@dataclass
class Chain:
    corner: object
    header: object
    template: str
    models: str
    stages: list
    slew: float
    load: float
    notes: list = field(default_factory=list)
    inputs: tuple = EDGES
    tag: str = ""
    source: str = ""
    library: str = kits.LIBRARY
    path: str = CELLS

    @property
    def name(self):
        return kits.place_name(self.library, self.corner.name)

    @property
    def label(self):
        place = self.name.replace("/", ".")
        if self.path != CELLS:
            place = f"{place}.{self.path}"
        label = place if self.inputs == EDGES else f"{place}.{'.'.join(self.inputs)}"
        return f"{label}.{self.tag}" if self.tag else label

    @property
    def folder(self):
        """The chain's work folder below WORK."""
        return Path(self.name) if self.path == CELLS else Path(self.name) / self.path

    @property
    def cells(self):
        return [stage.cell for stage in self.stages]

    @property
    def libraries(self):
        """Each stage's library once, in stage order, since a cell may stand at more than one stage."""
        return list(dict.fromkeys(stage.library for stage in self.stages))

    def edges(self, input_edge):
        """The input and output edge of every stage for one edge at the chain's input."""
        found = []
        edge = input_edge
        for stage in self.stages:
            pair = stage.edges(edge)
            found.append(pair)
            edge = pair[1]
        return found

    def nets(self):
        return [INPUT] + [f"n{number}" for number in range(1, len(self.stages))] + [OUTPUT]


@dataclass(frozen=True)
class Row:
    pin: str
    kind: str
    edge: str
    delay: float
    time: float
    slew: float = None
    cap: float = None


@dataclass
class Report:
    edge: str
    kind: str
    startpoint: tuple = None
    endpoint: tuple = None
    path_type: str = None
    rows: list = field(default_factory=list)
    arrival: float = None
    unconstrained: bool = False
    corner: str = None
    named: str = None


@dataclass(frozen=True)
class Timing:
    delay: float
    arrivals: tuple
    slews: tuple = ()
    loads: tuple = ()


@dataclass(frozen=True)
class Choice:
    """The side state of one stage for one input edge of the chain, with the one-stage delays that chose it.
    slew and load are in library units, delays in seconds, in the arc's order of states."""
    edge: str
    slew: float
    load: float
    delays: tuple
    state: tuple
    delay: float
    runner_up: tuple = None


@dataclass(frozen=True)
class Figure:
    corner: str
    edge: str
    sta: float
    spice: float
    bound: float
    path: str = CELLS

    @property
    def error(self):
        if not self.spice > 0:
            raise CheckFailed(f"{self.corner}: the ngspice path delay for the {self.edge} input is "
                              f"{self.spice:g} s, so it has no relative error")
        return self.sta / self.spice - 1

    @property
    def met(self):
        return abs(self.error) <= self.bound


# written libraries

def corner_libraries(folders=None, build="build"):
    """The written libraries of each library's corner as cell to path, the first named of a repeated cell taken."""
    corners = {}
    notes = {}
    for path in capacitance.library_paths(folders, build):
        library = capacitance.read_library(path)
        try:
            name = kits.place_name(kits.library_of(library.cell), library.corner.name)
        except kits.KitError as error:
            raise CheckFailed(f"{path}: {error}") from None
        cells = corners.setdefault(name, (library.corner, {}))[1]
        if library.cell in cells:
            notes.setdefault(name, []).append(f"{library.cell}: {cells[library.cell]} is used and {path} is not")
            continue
        cells[library.cell] = path
    return [(corner, cells, notes.get(name, [])) for name, (corner, cells) in corners.items()]


def left_out(view):
    """Why a cell cannot be a stage of the chain, or None."""
    inputs = [pin for pin in view.pins.values() if pin.direction == "input"]
    outputs = [pin for pin in view.pins.values() if pin.direction == "output"]
    if not inputs:
        return "it has no input"
    if not outputs:
        return "it has no output"
    if any(pin.function is None for pin in outputs):
        return "an output has no function"
    if any(pin.direction not in ("input", "output") for pin in view.pins.values()):
        return "it has a pin that is neither input nor output"
    return None


def ordered(cells):
    def place(cell):
        name = kits.bare_name(cell)
        return (ORDER.index(name) if name in ORDER else len(ORDER), cell)

    return sorted(cells, key=place)


def _written_group(view, arc):
    pin = view.pins.get(arc.output)
    if pin is None:
        return None
    for timing in pin.timings:
        if (timing.related_pin == arc.related_pin and timing.timing_sense == arc.timing_sense
                and (timing.timing_type or "combinational") == "combinational"
                and {"cell_rise", "cell_fall", "rise_transition", "fall_transition"} <= set(timing.tables)):
            return timing
    return None


def _header_key(header):
    return (header.time_unit, header.capacitive_load_unit, tuple(sorted(header.thresholds.items())),
            header.slew_derate_from_library)


def plan_chain(corner, cells, kit, notes=()):
    """The chain of a corner's written combinational cells of one library, each on the first template arc its
    library writes and at that arc's first side state until pick_states runs, on the one netlist source that their
    libraries name."""
    library, chosen, where = _library_of(corner, cells, kit)
    notes = list(notes)
    written = {}
    for cell, path in cells.items():
        header, view = _read_written(path, cell)
        reason = left_out(view)
        if reason:
            notes.append(f"{cell} is not in the chain, since {reason}")
            continue
        written[cell] = (path, header, view)
    if not written:
        raise CheckFailed(f"{where}: no written library holds a combinational cell, so there is no chain")
    names = ordered(written)
    return _chain(corner, kit, library, chosen, written, [(cell, None) for cell in names], notes)


def plan_listed(corner, cells, kit, listed):
    """A listed chain at a corner of one library, on its own input slew and output load, or None with the reason
    where the corner has no written library of one of its cells."""
    library, chosen, where = _library_of(corner, cells, kit)
    names = [f"{library}__{cell}" for cell, _ in listed.stages]
    absent = [name for name in dict.fromkeys(names) if name not in cells]
    if absent:
        return None, (f"{where}: chain {listed.name} is not timed, since no library of "
                      f"{', '.join(kits.bare_name(name) for name in absent)} is written there")
    written = {}
    for name in dict.fromkeys(names):
        header, view = _read_written(cells[name], name)
        reason = left_out(view)
        if reason:
            raise CheckFailed(f"{cells[name]}: {name} cannot be a stage of chain {listed.name}, since {reason}")
        written[name] = (cells[name], header, view)
    header = written[names[0]][1]
    slew = listed.slew * STA_SECONDS / decks.time_scale(header)
    load = listed.load * STA_FARADS / decks.capacitance_scale(header)
    picks = [(name, pin) for name, (_, pin) in zip(names, listed.stages)]
    return _chain(corner, kit, library, chosen, written, picks, [], slew, load, listed.name), None


def _library_of(corner, cells, kit):
    try:
        library = kits.one_library(cells)
        chosen = kits.choose_template(kit, corner, library=library)
    except kits.KitError as error:
        raise CheckFailed(f"{corner.name}: {error}") from None
    return library, chosen, kits.place_name(library, corner.name)


def _read_written(path, cell):
    try:
        header, views = liberty_read.read(path, [cell])
    except (OSError, ValueError) as error:
        raise CheckFailed(f"{path} cannot be read: {error}") from None
    return header, views[cell]


def _chain(corner, kit, library, chosen, written, picks, notes, slew=None, load=None, path=CELLS):
    """The chain of (cell, input pin) picks, each stage on its pin's combinational arc, or on the first that its
    library writes where the pin is None. Without a slew and load, the chain takes the first stage's middle template
    slew and the last stage's middle template load."""
    where = kits.place_name(library, corner.name)
    names = [cell for cell, _ in picks]
    first = names[0]
    source = one_source([written[cell][0] for cell in dict.fromkeys(names)], f"the {where} chain")
    first_header = written[first][1]
    for cell in names[1:]:
        if _header_key(written[cell][1]) != _header_key(first_header):
            raise CheckFailed(f"{written[cell][0]}: the units, thresholds or derate differ from those of "
                              f"{written[first][0]}, so one chain cannot use both")
    try:
        _, template_views = liberty_read.read(chosen.path, list(dict.fromkeys(names)))
    except (OSError, ValueError) as error:
        raise CheckFailed(f"{where}: the template {chosen.name} cannot be read: {error}") from None

    stages = []
    indices = []
    for number, (cell, pin) in enumerate(picks, start=1):
        file, _, view = written[cell]
        try:
            arcs = [arc for arc in arcs_for(template_views[cell]) if arc.timing_type == "combinational"]
        except ValueError as error:
            raise CheckFailed(f"{cell}: {error}") from None
        arcs = [arc for arc in arcs if _written_group(view, arc) is not None
                and (pin is None or arc.related_pin == pin)]
        if not arcs:
            which = "combinational arc" if pin is None else f"combinational arc from {pin}"
            raise CheckFailed(f"{file}: no {which} of the template's {cell} is written, so the cell cannot be a "
                              "stage of the chain")
        arc = arcs[0]
        try:
            subckt, ports = kits.netlist(kit, cell, source)
            indices.append(char.template_index(template_views[cell], arc))
        except (kits.KitError, char.CharError) as error:
            raise CheckFailed(str(error)) from None
        related = view.pins[arc.related_pin]
        if related.rise_capacitance is None or related.fall_capacitance is None:
            raise CheckFailed(f"{file}: input {arc.related_pin} of {cell} has no rise and fall capacitance")
        stages.append(Stage(f"u{number}", cell, arc, file, subckt, ports,
                            (related.rise_capacitance, related.fall_capacitance), arc.side_states[0],
                            template_views[cell]))

    if slew is None:
        slews = indices[0][0]
        slew = slews[len(slews) // 2]
    if load is None:
        loads = indices[-1][1]
        load = loads[len(loads) // 2]
    return Chain(corner, first_header, chosen.name, str(kit.models), stages, slew, load, notes, source=source,
                 library=library, path=path)


# listed chains

@dataclass(frozen=True)
class Listed:
    """A chain of the listed file: its name, input slew in ns, output load in pF, and (bare cell, input pin) per
    stage."""
    name: str
    slew: float
    load: float
    stages: tuple


_LISTED_NAME = re.compile(r"^[a-z][a-z0-9_]*$")
_LISTED_STAGE = re.compile(r"^([a-z][a-z0-9_]*):([A-Z][A-Z0-9_]*)$")


def read_listed(path=LISTED):
    """The listed chains, one a line: name, input slew in ns, output load in pF, then each stage as cell:pin.
    A missing file, a garbled line, a repeated name and a chain named as the chain of every cell fail."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CheckFailed(f"the listed chains {path} cannot be read: {error}") from None
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{path} line {number}"
        if len(words) < 4:
            raise CheckFailed(f"{where}: a chain needs a name, a slew, a load and one stage or more: {line.strip()}")
        name, slew, load, *stages = words
        if not _LISTED_NAME.match(name) or name == CELLS:
            raise CheckFailed(f"{where}: {name} cannot name a listed chain")
        if name in [listed.name for listed in found]:
            raise CheckFailed(f"{where}: chain {name} is listed twice")
        try:
            slew, load = float(slew), float(load)
        except ValueError:
            raise CheckFailed(f"{where}: the slew and load of {name} are not numbers: {line.strip()}") from None
        if not (slew > 0 and load > 0):
            raise CheckFailed(f"{where}: the slew and load of {name} must be positive")
        pairs = []
        for word in stages:
            matched = _LISTED_STAGE.match(word)
            if not matched:
                raise CheckFailed(f"{where}: stage {word} of {name} is not a cell and its input pin, cell:PIN")
            pairs.append(matched.groups())
        found.append(Listed(name, slew, load, tuple(pairs)))
    if not found:
        raise CheckFailed(f"{path} lists no chain")
    return found


# OpenSTA

def verilog(chain):
    """The chain as a structural netlist whose side inputs are constants."""
    # Side inputs are constants, not ports under set_case_analysis. OpenSTA merged the slews of the arcs that case
    # analysis disabled into the output's slew, which gave a221oi_1's Y a max rise slew 7 % above that of A1.
    nets = chain.nets()
    lines = [f"module {TOP} ({INPUT}, {OUTPUT});", f"  input {INPUT};", f"  output {OUTPUT};"]
    if len(nets) > 2:
        lines.append(f"  wire {', '.join(nets[1:-1])};")
    for number, stage in enumerate(chain.stages):
        levels = dict(stage.state)
        connections = []
        for pin in [name for name in stage.ports if name not in ("VGND", "VNB", "VPB", "VPWR")]:
            if pin == stage.arc.related_pin:
                net = nets[number]
            elif pin == stage.arc.output:
                net = nets[number + 1]
            elif pin in levels:
                net = f"1'b{levels[pin]}"
            else:
                net = ""
            connections.append(f".{pin}({net})")
        lines.append(f"  {stage.cell} {stage.name} ({', '.join(connections)});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def _tcl_word(text):
    text = str(text)
    if any(character in text for character in "{}\\"):
        raise CheckFailed(f"{text} cannot be passed to OpenSTA as a Tcl word")
    return "{" + text + "}"


def sta_script(chain, netlist, script=SCRIPT):
    seconds = decks.time_scale(chain.header)
    farads = decks.capacitance_scale(chain.header)
    libraries = " ".join(_tcl_word(Path(path).resolve()) for path in chain.libraries)
    return "\n".join([
        f"set libraries [list {libraries}]",
        f"set netlist {_tcl_word(Path(netlist).resolve())}",
        f"set top {TOP}",
        f"set input {INPUT}",
        f"set output {OUTPUT}",
        f"set slew {chain.slew * seconds / STA_SECONDS:.9g}",
        f"set load {chain.load * farads / STA_FARADS:.9g}",
        f"set edges [list {' '.join(chain.inputs)}]",
        f"source {_tcl_word(Path(script).resolve())}",
        "",
    ])


def _run_script(folder, netlist, commands, name, tool, script):
    """Writes the netlist and the commands into folder, runs OpenSTA there, and gives its output and the log's
    description for messages."""
    found = shutil.which(tool)
    if found is None:
        raise CheckFailed(f"{tool} is not on PATH, so OpenSTA cannot time the path")
    if not Path(script).is_file():
        raise CheckFailed(f"the OpenSTA script {script} does not exist")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "chain.v").write_text(netlist)
    (folder / "run.tcl").write_text(commands)
    try:
        done = subprocess.run([found, "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=folder,
                              capture_output=True, text=True, timeout=STA_TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CheckFailed(f"{tool} did not run: {error}") from None
    text = done.stdout + ("\n" + done.stderr if done.stderr.strip() else "")
    (folder / "sta.log").write_text(text)
    where = f"{name}: OpenSTA (log in {folder / 'sta.log'})"
    if done.returncode != 0:
        problems = [line for line in text.splitlines() if line.startswith(("Error", "Warning"))]
        raise CheckFailed(f"{where} ended with status {done.returncode}: "
                          f"{problems[0] if problems else 'no error line'}")
    return text, where


def run_sta(chain, folder, tool=TOOL, script=SCRIPT):
    """Times the chain in OpenSTA and gives the path of each input edge of the chain."""
    netlist = Path(folder).resolve() / "chain.v"
    text, where = _run_script(folder, verilog(chain), sta_script(chain, netlist, script), chain.name, tool, script)
    try:
        return sta_delays(text, chain)
    except CheckFailed as error:
        raise CheckFailed(f"{where}: {error}") from None


_MARKER = re.compile(r"^jeweller path (rise|fall) (max|min)(?: (\S+))?$")
_DONE = "jeweller paths done"
_POINT = re.compile(r"^(Startpoint|Endpoint): (\S+) \((.+)\)$")
_GROUP = re.compile(r"^Path Group: \S+$")
_TYPE = re.compile(r"^Path Type: (max|min)$")
_HEADING = re.compile(r"^Cap\s+Slew\s+Delay\s+Time\s+Description$")
_RULE = re.compile(r"^-+$")
_ROW = re.compile(r"^((?:-?\d+\.\d+\s+){2,4})([\^v])\s+(.+)$")
_PIN = re.compile(r"^(\S+) \((\S+)\)$")
_ARRIVAL = re.compile(r"^(-?\d+\.\d+)\s+data arrival time$")
_UNCONSTRAINED = "(Path is unconstrained)"


def _lines(text, end):
    """The numbered lines of an OpenSTA run before the end line that its script prints last, blank lines left out. A
    warning, an error, a line after the end and a missing end fail."""
    done = False
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line:
            continue
        if done:
            raise CheckFailed(f"line {number} follows the end of the report: {line}")
        if line.startswith(("Warning", "Error")):
            raise CheckFailed(f"line {number}: {line}")
        if line == end:
            done = True
        else:
            yield number, line
    if not done:
        raise CheckFailed("the report stops before its end")


def _marker(line, named):
    """The edge, kind and corner of the line that opens a report, or None for another line. The reports of
    sta/corners.tcl name their corner and those of sta/paths.tcl do not."""
    found = _MARKER.match(line)
    if found is None or (found.group(3) is not None) != named:
        return None
    return found.groups()


def _once(found, key, value, number, what):
    """Keeps value under key in found, and fails on a second line of the same key."""
    if key in found:
        raise CheckFailed(f"line {number}: a second {what}")
    found[key] = value
    return value


def _require(found, key, message):
    if key not in found:
        raise CheckFailed(message)


def parse_report(text, edges=EDGES):
    """Every path report of sta/paths.tcl by edge and kind. A warning, an error, a line of another form or a report
    of an edge not in edges fails."""
    reports = {}
    current = None
    for number, line in _lines(text, _DONE):
        marker = _marker(line, named=False)
        if marker:
            edge, kind, _ = marker
            if edge not in edges:
                raise CheckFailed(f"line {number}: a report of the {edge} input, which this chain does not time")
            current = _once(reports, (edge, kind), Report(edge, kind), number, f"{edge} {kind} report")
        elif current is None:
            raise CheckFailed(f"line {number} precedes every report: {line}")
        else:
            _report_line(current, line, number)
    for edge in edges:
        for kind in PATH_TYPES:
            _require(reports, (edge, kind), f"no {kind} report for the {edge} input")
    return reports


def _report_line(current, line, number):
    """Adds one line of a report_checks path to current, and fails on a line of another form."""
    if line == "No paths found.":
        raise CheckFailed(f"OpenSTA found no path for the {current.edge} input ({current.kind})")
    point = _POINT.match(line)
    found_type = _TYPE.match(line)
    row = _ROW.match(line)
    arrival = _ARRIVAL.match(line)
    if point:
        setattr(current, point.group(1).lower(), (point.group(2), point.group(3)))
    elif found_type:
        current.path_type = found_type.group(1)
    elif row:
        numbers = [float(word) for word in row.group(1).split()]
        slew = numbers[-3] if len(numbers) >= 3 else None
        cap = numbers[-4] if len(numbers) == 4 else None
        description = row.group(3).strip()
        pin = _PIN.match(description)
        if description == "input external delay":
            name, kind = description, ""
        elif pin:
            name, kind = pin.group(1), pin.group(2)
        else:
            raise CheckFailed(f"line {number}: {line}")
        current.rows.append(Row(name, kind, MARKS[row.group(2)], numbers[-2], numbers[-1], slew, cap))
    elif arrival:
        if current.arrival is not None:
            raise CheckFailed(f"line {number}: a second data arrival time")
        current.arrival = float(arrival.group(1))
    elif line == _UNCONSTRAINED:
        current.unconstrained = True
    elif not (_GROUP.match(line) or _HEADING.match(line) or _RULE.match(line)):
        raise CheckFailed(f"line {number}: {line}")


def path_timing(report, chain):
    """The path delay, each stage's arrival and input slew in seconds and each stage's load in farads, after the path
    is matched pin by pin and edge by edge with the chain."""
    label = f"the {report.edge} input's {report.kind} path"
    if report.corner is not None:
        label += f" at {report.corner}"
        if report.named != report.corner:
            raise CheckFailed(f"{label} is reported at corner {report.named}")
    if report.path_type != report.kind:
        raise CheckFailed(f"{label} is reported as path type {report.path_type}")
    if report.startpoint != (INPUT, "input port") or report.endpoint != (OUTPUT, "output port"):
        raise CheckFailed(f"{label} runs from {report.startpoint} to {report.endpoint}")
    if report.arrival is None:
        raise CheckFailed(f"{label} has no data arrival time")
    expected = [("input external delay", "", report.edge), (INPUT, INPUT, report.edge)]
    for stage, (input_edge, output_edge) in zip(chain.stages, chain.edges(report.edge)):
        expected.append((f"{stage.name}/{stage.arc.related_pin}", stage.cell, input_edge))
        expected.append((f"{stage.name}/{stage.arc.output}", stage.cell, output_edge))
    expected.append((OUTPUT, OUTPUT, chain.edges(report.edge)[-1][1]))
    found = [(row.pin, row.kind, row.edge) for row in report.rows]
    if found != expected:
        wrong = next((number for number, pair in enumerate(zip(found, expected)) if pair[0] != pair[1]),
                     min(len(found), len(expected)))
        seen = found[wrong] if wrong < len(found) else "the end of the path"
        wanted = expected[wrong] if wrong < len(expected) else "the end of the path"
        raise CheckFailed(f"{label} has {seen} where the chain has {wanted}")
    if abs(report.rows[-1].time - report.arrival) > SAME_DELAY:
        raise CheckFailed(f"{label} arrives at {report.arrival:g} ns but its last pin at {report.rows[-1].time:g} ns")
    start = report.rows[1].time
    arrivals = [report.rows[3 + 2 * number].time - start for number in range(len(chain.stages))]
    slews = [report.rows[2 + 2 * number].slew for number in range(len(chain.stages))]
    loads = [report.rows[3 + 2 * number].cap for number in range(len(chain.stages))]
    for stage, slew, load in zip(chain.stages, slews, loads):
        if slew is None or load is None:
            raise CheckFailed(f"{label} gives no input slew or no load at {stage.name}")
    return Timing((report.arrival - start) * STA_SECONDS, tuple(value * STA_SECONDS for value in arrivals),
                  tuple(value * STA_SECONDS for value in slews), tuple(value * STA_FARADS for value in loads))


def sta_delays(text, chain):
    """The OpenSTA path timing of each input edge of the chain, max and min required to agree."""
    reports = parse_report(text, chain.inputs)
    return {edge: agreed(reports[(edge, "max")], reports[(edge, "min")], chain) for edge in chain.inputs}


def agreed(longest, shortest, chain):
    """The timing of the max path, which must equal the min path's and be positive."""
    where = f"the {longest.edge} input's" + (f" at {longest.corner}" if longest.corner else "")
    longest = path_timing(longest, chain)
    shortest = path_timing(shortest, chain)
    if abs(longest.delay - shortest.delay) > SAME_DELAY * STA_SECONDS:
        raise CheckFailed(f"{where} max path delay {longest.delay * PICO:.3f} ps and min path delay "
                          f"{shortest.delay * PICO:.3f} ps differ, so OpenSTA sees more than one arc")
    if not longest.delay > 0:
        raise CheckFailed(f"{where} path delay is {longest.delay * PICO:g} ps")
    return longest


# ngspice

def _ramp_seconds(chain):
    seconds = decks.time_scale(chain.header)
    return max(time for time, _ in decks.ramp(chain.header, chain.slew, True)) * seconds


def stage_loads(chain):
    """Each stage's load in farads: the next stage's larger written input capacitance, or the chain's load."""
    farads = decks.capacitance_scale(chain.header)
    loads = [max(stage.capacitance) * farads for stage in chain.stages[1:]]
    return loads + [chain.load * farads]


def first_window(chain):
    slowdown = (NOMINAL_SUPPLY / chain.corner.vdd) ** SLOWDOWN_POWER
    window = _ramp_seconds(chain)
    for load in stage_loads(chain):
        window += 10 * DRIVE_OHMS * slowdown * (load + 10e-15) + 200e-12 * slowdown
    return window


def measure_names(chain, edge):
    return [f"arrival{number}_{edge}" for number in range(1, len(chain.stages) + 1)]


def _wave(points):
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def render_deck(chain, name, window):
    seconds = decks.time_scale(chain.header)
    farads = decks.capacitance_scale(chain.header)
    vdd = chain.corner.vdd
    pct = chain.header.thresholds
    full = _ramp_seconds(chain)
    stop = decks.START + window
    span = max((first_window(chain) - full) / (STAGE_SPAN_SHARE * len(chain.stages)), full)
    step = max(min(full / STEPS_PER_RAMP, span / STEPS_PER_SPAN), LEAST_STEP)

    nets = chain.nets()
    open_nets = []
    stages = []
    for number, stage in enumerate(chain.stages):
        levels = dict(stage.state)
        connected = []
        for port in stage.ports:
            if port in ("VPWR", "VPB"):
                net = "vpwr"
            elif port in ("VGND", "VNB"):
                net = "vgnd"
            elif port == stage.arc.related_pin:
                net = nets[number]
            elif port == stage.arc.output:
                net = nets[number + 1]
            elif port in levels:
                net = "vpwr" if levels[port] else "vgnd"
            else:
                net = f"{stage.name}_{port}".lower()
                open_nets.append(net)
            connected.append(net)
        stages.append({"name": stage.name, "cell": stage.cell, "nets": connected})

    rise = [(decks.START + t * seconds, v * vdd) for t, v in decks.ramp(chain.header, chain.slew, True)]
    fall = [(decks.START + t * seconds, (1 - v) * vdd) for t, v in decks.ramp(chain.header, chain.slew, False)]
    waves = {"rise": [(0, 0)] + rise + [(stop * 2, vdd)], "fall": [(0, vdd)] + fall + [(stop * 2, 0)]}
    edges = []
    for edge in chain.inputs:
        measured = []
        for number, (_, output_edge) in enumerate(chain.edges(edge)):
            at = pct[f"output_threshold_pct_{output_edge}"] / 100 * vdd
            measured.append({"measure": f"arrival{number + 1}_{edge}", "net": nets[number + 1],
                             "output_at": f"{at:.6g}", "output_edge": output_edge})
        edges.append({"name": edge, "input_edge": edge, "wave": _wave(waves[edge]),
                      "input_at": f"{pct[f'input_threshold_pct_{edge}'] / 100 * vdd:.6g}", "stages": measured})

    text = _environment.get_template("path.sp").render(
        deck=name, cells=chain.cells, corner=chain.corner.name, models=chain.models,
        process=chain.corner.process, temp=f"{chain.corner.temp:g}", vdd=f"{vdd:g}",
        subckts=list(dict.fromkeys(stage.subckt.strip() for stage in chain.stages)), input=INPUT, output=OUTPUT, stages=stages,
        load=f"{chain.load * farads:.6g}", open=open_nets, edges=edges, step=f"{step:.4g}", stop=f"{stop:.6g}",
        end=f"{stop - step:.6g}", reltol=decks.RELTOL, chgtol=decks.CHGTOL, trtol=decks.TRTOL)
    names = ([name for edge in chain.inputs for name in measure_names(chain, edge)]
             + [f"settled_{edge}" for edge in chain.inputs])
    description = {0: f"chain of {', '.join(chain.cells)} at slew {chain.slew:g} and load {chain.load:g}"}
    return spice.Deck(name, text, {0: names}, description)


def settled(chain, sample):
    vdd = chain.corner.vdd
    for edge in chain.inputs:
        target = vdd if chain.edges(edge)[-1][1] == "rise" else 0.0
        if abs(sample[f"settled_{edge}"] - target) > char.SETTLE_SHARE * vdd:
            return False
    return True


def spice_timing(chain, sample):
    timings = {}
    for edge in chain.inputs:
        arrivals = tuple(sample[name] for name in measure_names(chain, edge))
        timings[edge] = Timing(arrivals[-1], arrivals)
    return timings


def spice_delays(chains, build="build", jobs=None):
    """Simulates every chain, with twice the window for one whose output has not settled, char.RETRIES times at
    most, and gives each chain's ngspice timing by edge under the chain's label."""
    cache = Path(build) / "cache"
    work = Path(build) / "runs"
    windows = {chain.label: first_window(chain) for chain in chains}
    timings = {}
    pending = list(chains)
    attempt = 0
    with ProcessPoolExecutor(max_workers=jobs) as executor:
        while pending:
            futures = []
            for chain in pending:
                name = f"paths.{chain.label}.r{attempt}"
                deck = render_deck(chain, name, windows[chain.label])
                futures.append((chain, deck, executor.submit(spice.run, deck, cache, work)))
            again = []
            for chain, deck, future in futures:
                try:
                    result = future.result()
                except spice.RunError as error:
                    raise CheckFailed(str(error)) from None
                sample = result.values.get(0)
                if sample is None or not settled(chain, sample):
                    if attempt == char.RETRIES:
                        raise CheckFailed(f"{deck.name}: {deck.describe(0)} did not settle within "
                                          f"{windows[chain.label] * 1e9:.4g} ns after {char.RETRIES} reruns, "
                                          "or a measurement failed")
                    windows[chain.label] *= 2
                    again.append(chain)
                    continue
                timings[chain.label] = spice_timing(chain, sample)
            pending = again
            attempt += 1
    return timings


# side states

def pick_worst(delays):
    """The slowest (state, delay) pair of delays, given in the arc's order of states, and the slowest of the others
    or None. States within TIE of the slowest tie with it, and the first of them in the arc's order is taken."""
    delays = list(delays)
    if not delays:
        raise CheckFailed("no side state was simulated, so none can be picked")
    slowest = max(delay for _, delay in delays)
    chosen = next(number for number, (_, delay) in enumerate(delays) if slowest - delay <= TIE * abs(slowest))
    others = [pair for number, pair in enumerate(delays) if number != chosen]
    runner_up = max(others, key=lambda pair: pair[1]) if others else None
    return delays[chosen], runner_up


def choose(stage, edge, slew, load, delays):
    """The side state of a stage for one input edge of the chain, from its one-stage delay at every state."""
    delays = tuple(delays)
    if [state for state, _ in delays] != list(stage.arc.side_states):
        raise CheckFailed(f"{stage.name} {stage.cell}: the one-stage delays are not those of the side states of "
                          f"{stage.arc.key} in its order")
    (state, delay), runner_up = pick_worst(delays)
    return Choice(edge, slew, load, delays, state, delay, runner_up)


def edge_chain(chain, edge, choices):
    """The chain timed for one input edge, each stage tied to its chosen side state."""
    if edge not in chain.inputs or len(choices) != len(chain.stages):
        raise CheckFailed(f"{chain.label}: {len(choices)} side states for the {edge} input of a chain of "
                          f"{len(chain.stages)} stages")
    for stage, choice in zip(chain.stages, choices):
        if choice.edge != edge:
            raise CheckFailed(f"{stage.name}: a side state picked for the {choice.edge} input is given for the "
                              f"{edge} input")
    stages = [replace(stage, state=choice.state, choice=choice) for stage, choice in zip(chain.stages, choices)]
    return replace(chain, stages=stages, inputs=(edge,), notes=list(chain.notes))


def stage_window(chain, slew, load):
    seconds = decks.time_scale(chain.header)
    farads = decks.capacitance_scale(chain.header)
    slowdown = (NOMINAL_SUPPLY / chain.corner.vdd) ** SLOWDOWN_POWER
    full = max(time for time, _ in decks.ramp(chain.header, slew, True)) * seconds
    return full + 10 * DRIVE_OHMS * slowdown * (load * farads + 10e-15) + 200e-12 * slowdown


def state_points(chain, timings):
    """Per stage, (input edge of the chain, point) for every side state of its arc at the input slew and the load
    that OpenSTA reports for that stage and edge, in library units."""
    seconds = decks.time_scale(chain.header)
    farads = decks.capacitance_scale(chain.header)
    found = []
    for number, stage in enumerate(chain.stages):
        entries = []
        for edge in chain.inputs:
            slew = timings[edge].slews[number] / seconds
            load = timings[edge].loads[number] / farads
            window = stage_window(chain, slew, load)
            entries += [(edge, decks.Point(0, state, slew, load, window)) for state in stage.arc.side_states]
        found.append(entries)
    return found


def state_delays(chains, timings, build="build", jobs=None):
    """Simulates each stage of each chain alone at every side state of its arc, at the slews and loads OpenSTA
    reported for the chain, with twice the window for a point that has not settled, char.RETRIES times at most.
    Gives (slew, load, delay by state) by chain label, stage number and input edge of the chain."""
    cache = Path(build) / "cache"
    work = Path(build) / "runs"
    pending = [(chain, number, entries) for chain in chains
               for number, entries in enumerate(state_points(chain, timings[chain.label]))]
    found = {}
    attempt = 0
    with ProcessPoolExecutor(max_workers=jobs) as executor:
        while pending:
            futures = []
            for chain, number, entries in pending:
                stage = chain.stages[number]
                if stage.view is None:
                    raise CheckFailed(f"{stage.name} {stage.cell} has no template cell to simulate")
                name = f"paths.{chain.label}.{stage.name}.states.r{attempt}"
                deck = decks.render_arcs(name, stage.view, stage.ports, stage.subckt, [stage.arc],
                                         [point for _, point in entries], chain.header, chain.corner, chain.models)
                futures.append((chain, number, entries, deck, executor.submit(spice.run, deck, cache, work)))
            again = []
            for chain, number, entries, deck, future in futures:
                try:
                    result = future.result()
                except spice.RunError as error:
                    raise CheckFailed(str(error)) from None
                stage = chain.stages[number]
                vdd = chain.corner.vdd
                rerun = []
                for position, (edge, point) in enumerate(entries):

                    # the arc deck runs a rising input first and a falling input second
                    input_edge = chain.edges(edge)[number][0]
                    order = 0 if input_edge == "rise" else 1
                    which = ("first", "second")[order]
                    target = vdd if stage.arc.edges[order] == "rise" else 0.0
                    sample = result.values.get(position)
                    if sample is None or abs(sample[f"settled_{which}"] - target) > char.SETTLE_SHARE * vdd:
                        if attempt == char.RETRIES:
                            raise CheckFailed(f"{deck.name}: {deck.describe(position)} did not settle within "
                                              f"{point.window * 1e9:.4g} ns after {char.RETRIES} reruns, or a "
                                              "measurement failed")
                        rerun.append((edge, replace(point, window=2 * point.window)))
                        continue
                    entry = found.setdefault((chain.label, number, edge), (point.slew, point.load, {}))
                    entry[2][point.state] = sample[f"delay_{which}"]
                if rerun:
                    again.append((chain, number, rerun))
            pending = again
            attempt += 1
    return found


def pick_states(chains, timings, build="build", jobs=None):
    """One chain per input edge of each chain, each stage tied to the side state that is slowest for its output
    edge at its own input slew and load."""
    # The slews and loads are those OpenSTA reports for the chain at the first side states. The written tables carry
    # no when, so they do not change with the side states, and check holds the timed chains to them.
    found = state_delays(chains, timings, build, jobs)
    picked = []
    for chain in chains:
        for edge in chain.inputs:
            choices = []
            for number, stage in enumerate(chain.stages):
                slew, load, delays = found[(chain.label, number, edge)]
                choices.append(choose(stage, edge, slew, load,
                                      [(state, delays[state]) for state in stage.arc.side_states]))
            picked.append(edge_chain(chain, edge, choices))
    return picked


def held_to_choices(chain, timings):
    """Fails where OpenSTA times a stage at another input slew or load than its side state was picked at."""
    seconds = decks.time_scale(chain.header)
    farads = decks.capacitance_scale(chain.header)
    for edge in chain.inputs:
        for number, stage in enumerate(chain.stages):
            choice = stage.choice
            if choice is None or choice.edge != edge:
                raise CheckFailed(f"{chain.label}: {stage.name} has no side state picked for the {edge} input")
            slew = timings[edge].slews[number]
            load = timings[edge].loads[number]
            if (abs(slew - choice.slew * seconds) > SAME_DELAY * STA_SECONDS
                    or abs(load - choice.load * farads) > SAME_CAP * STA_FARADS):
                raise CheckFailed(f"{chain.label}: OpenSTA times {stage.name} at input slew {slew * PICO:.3f} ps "
                                  f"and load {load * FEMTO:.3f} fF, but its side state was picked at "
                                  f"{choice.slew * seconds * PICO:.3f} ps and {choice.load * farads * FEMTO:.3f} fF")


def _state_text(state):
    return " ".join(f"{pin}={level}" for pin, level in state) or "none"


def format_choices(chains):
    """Each stage's side state, its one-stage delay and the runner-up's, for each chain."""
    rows = [("corner", "chain", "input", "stage", "cell", "arc", "edges", "state", "runner_up", "slew_ps",
             "load_fF", "delay_ps", "runner_up_ps", "")]
    for chain in chains:
        seconds = decks.time_scale(chain.header)
        farads = decks.capacitance_scale(chain.header)
        for edge in chain.inputs:
            for stage, (input_edge, output_edge) in zip(chain.stages, chain.edges(edge)):
                choice = stage.choice
                if choice is None:
                    raise CheckFailed(f"{chain.label}: {stage.name} has no picked side state")
                other, other_delay, note = "none", "", "only state"
                if choice.runner_up is not None:
                    other = _state_text(choice.runner_up[0])
                    other_delay = f"{choice.runner_up[1] * PICO:.2f}"
                    tied = abs(choice.runner_up[1] - choice.delay) <= TIE * max(abs(choice.delay),
                                                                               abs(choice.runner_up[1]))
                    note = "tie, first in order" if tied else "slowest"
                rows.append((chain.name, chain.path, edge, stage.name, kits.bare_name(stage.cell),
                             f"{stage.arc.related_pin}-{stage.arc.output}", f"{input_edge}/{output_edge}",
                             _state_text(choice.state), other, f"{choice.slew * seconds * PICO:.2f}",
                             f"{choice.load * farads * FEMTO:.3f}", f"{choice.delay * PICO:.2f}", other_delay, note))
    return text_table(rows, 9)


# comparison

def compare(corner, sta, direct, bound=BOUND, path=CELLS):
    """One figure per input edge; sta and direct map each edge to its path delay in seconds."""
    figures = []
    for edge in EDGES:
        if edge not in sta:
            raise CheckFailed(f"{corner}: no OpenSTA path delay for the {edge} input")
        if edge not in direct:
            raise CheckFailed(f"{corner}: no ngspice path delay for the {edge} input")
        figures.append(Figure(corner, edge, sta[edge], direct[edge], bound, path))
    return figures


def format_figures(figures):
    rows = [("corner", "chain", "input", "opensta_ps", "ngspice_ps", "error_%", "bound_%", "")]
    for figure in figures:
        rows.append((figure.corner, figure.path, figure.edge, f"{figure.sta * PICO:.2f}",
                     f"{figure.spice * PICO:.2f}", f"{figure.error * 100:+.2f}", f"{figure.bound * 100:g}",
                     "" if figure.met else "out of tolerance"))
    return text_table(rows, 3)


def format_stages(chain, sta, direct):
    """Each stage's arrival and own delay in both tools, for finding where a path error comes from."""
    rows = [("corner", "chain", "input", "stage", "cell", "arc", "edges", "opensta_ps", "ngspice_ps",
             "stage_opensta_ps", "stage_ngspice_ps", "stage_error_%")]
    for edge in chain.inputs:
        before_sta = before_spice = 0.0
        for stage, (input_edge, output_edge), at_sta, at_spice in zip(
                chain.stages, chain.edges(edge), sta[edge].arrivals, direct[edge].arrivals):
            own_sta, own_spice = at_sta - before_sta, at_spice - before_spice
            error = f"{(own_sta / own_spice - 1) * 100:+.2f}" if own_spice > 0 else "n/a"
            rows.append((chain.name, chain.path, edge, stage.name, kits.bare_name(stage.cell),
                         f"{stage.arc.related_pin}-{stage.arc.output}", f"{input_edge}/{output_edge}",
                         f"{at_sta * PICO:.2f}", f"{at_spice * PICO:.2f}", f"{own_sta * PICO:.2f}",
                         f"{own_spice * PICO:.2f}", error))
            before_sta, before_spice = at_sta, at_spice
    return text_table([row + ("",) for row in rows], 7)


# temperatures of a supply

_CORNER_NAMED = re.compile(r"^Corner: (\S+)$")
_CORNER_DELAY = re.compile(r"^jeweller delay (rise|fall) (\S+) (-?\d+\.\d+)$")
_CORNER_SLOWEST = re.compile(r"^jeweller slowest (rise|fall) (\S+)$")
_CORNERS_DONE = "jeweller corners done"


@dataclass(frozen=True)
class Verdict:
    """The slowest corner of one netlist by each tool. first and second are ngspice's two slowest corners, apart is
    how much slower first is than second relative to second, and band is the larger of their two path errors."""
    supply: str
    edge: str
    figures: tuple
    sta_slowest: str
    first: str
    second: str
    apart: float
    band: float

    @property
    def tie(self):
        return not self.apart > self.band

    @property
    def met(self):
        return self.sta_slowest in ((self.first, self.second) if self.tie else (self.first,))

    def figure(self, corner):
        return next(figure for figure in self.figures if figure.corner == corner)


def supply_name(corner):
    """The corner's name without its temperature, such as tt_1v80."""
    process, _, volts = corner.name.split("_")
    return f"{process}_{volts}"


def supply_of(chain):
    """The chain's library and supply, such as tt_1v80 or hdll/tt_1v30."""
    return kits.place_name(chain.library, supply_name(chain.corner))


def supplies(chains):
    """The chains grouped by library, process and supply, each group coldest first."""
    groups = {}
    for chain in chains:
        groups.setdefault(supply_of(chain), []).append(chain)
    return {name: sorted(group, key=lambda chain: chain.corner.temp) for name, group in groups.items()}


def shared_chain(reference, plan):
    """The reference chain at the corner of plan, with that corner's libraries and the reference's side states,
    input slew and output load."""
    theirs = [(stage.cell, stage.arc.key) for stage in reference.stages]
    ours = [(stage.cell, stage.arc.key) for stage in plan.stages]
    if ours != theirs:
        raise CheckFailed(f"{plan.corner.name} chains {', '.join(cell for cell, _ in ours)} and "
                          f"{reference.corner.name} chains {', '.join(cell for cell, _ in theirs)}, so one netlist "
                          "cannot be timed at both")
    if _header_key(plan.header) != _header_key(reference.header):
        raise CheckFailed(f"the units, thresholds or derate of {plan.corner.name} differ from those of "
                          f"{reference.corner.name}, so one netlist cannot be timed at both")
    stages = [replace(stage, library=own.library, capacitance=own.capacitance)
              for stage, own in zip(reference.stages, plan.stages)]
    return replace(reference, corner=plan.corner, stages=stages, notes=[], tag="shared")


def corners_script(chains, netlist, script=CORNERS_SCRIPT):
    reference = chains[0]
    seconds = decks.time_scale(reference.header)
    farads = decks.capacitance_scale(reference.header)
    corners = " ".join(_tcl_word(chain.corner.name) for chain in chains)
    libraries = " ".join("[list " + " ".join(_tcl_word(Path(path).resolve()) for path in chain.libraries) + "]"
                         for chain in chains)
    return "\n".join([
        f"set corners [list {corners}]",
        f"set libraries [list {libraries}]",
        f"set netlist {_tcl_word(Path(netlist).resolve())}",
        f"set top {TOP}",
        f"set input {INPUT}",
        f"set output {OUTPUT}",
        f"set slew {reference.slew * seconds / STA_SECONDS:.9g}",
        f"set load {reference.load * farads / STA_FARADS:.9g}",
        f"set edge {reference.inputs[0]}",
        f"source {_tcl_word(Path(script).resolve())}",
        "",
    ])


def run_corners(chains, folder, tool=TOOL, script=CORNERS_SCRIPT, notes=None):
    """Times one netlist at the corner of each chain in one OpenSTA run, and gives the timing at each corner and the
    corner that OpenSTA names slowest."""
    names = [chain.corner.name for chain in chains]
    if len(chains) < 2 or len(set(names)) != len(names):
        raise CheckFailed(f"OpenSTA compares two corners or more, each once, and was given {', '.join(names)}")
    if len({chain.inputs for chain in chains}) != 1 or len(chains[0].inputs) != 1:
        raise CheckFailed(f"the chains of {', '.join(names)} do not all time the same single input edge")
    netlists = {verilog(chain) for chain in chains}
    if len(netlists) != 1 or len({(chain.slew, chain.load) for chain in chains}) != 1:
        raise CheckFailed(f"the chains of {', '.join(names)} differ in their netlist, input slew or output load, "
                          "so they are not one path at every corner")
    netlist = Path(folder).resolve() / "chain.v"
    text, where = _run_script(folder, netlists.pop(), corners_script(chains, netlist, script),
                              f"{supply_of(chains[0])} {chains[0].inputs[0]} input", tool, script)
    text, dropped = drop_listed_disable_warnings(text, chains)
    if notes is not None:
        notes += dropped
    try:
        return corner_delays(text, chains)
    except CheckFailed as error:
        raise CheckFailed(f"{where}: {error}") from None


def drop_listed_disable_warnings(text, chains):
    """Takes out OpenSTA's warning that a corner lacks a disable timing group where char left that arc out at that
    corner and its misses.csv lists it, since the chain does not use the arc; any other warning stays and fails."""
    kept = []
    notes = []
    for line in text.splitlines():
        found = _MISSING_DISABLE.match(line.strip())
        if found:
            related, output, corner, cell = found.groups()
            chain = next((chain for chain in chains if chain.corner.name == corner), None)
            paths = [Path(path) for path in (chain.libraries if chain else []) if Path(path).stem == cell]
            if paths and listed_miss(paths[0], cell, output):
                notes.append(f"{corner}: {cell}'s disable arc from {related} to {output} is left out and listed in "
                             "misses.csv, so OpenSTA found no such group there")
                continue
        kept.append(line)
    return "\n".join(kept), notes


_MISSING_DISABLE = re.compile(r"^Warning 1111: cell \S+ (\S+) -> (\S+) timing group tristate disable not found in "
                              r"cell jeweller_[a-z]+__(\w+?)__(\w+)/\w+\.$")


def _known(number, edge, corner, wanted, corners):
    if edge != wanted:
        raise CheckFailed(f"line {number}: a line of the {edge} input, which this netlist does not time")
    if corner not in corners:
        raise CheckFailed(f"line {number}: corner {corner}, which is not one of {', '.join(corners)}")


def parse_corners(text, corners, edge):
    """The reports of sta/corners.tcl by corner and kind, the printed delay in ns by corner and the corner named
    slowest. A warning, an error, a line of another form, a repeated line and a missing corner fail."""
    reports = {}
    delays = {}
    slowest = {}
    current = None
    for number, line in _lines(text, _CORNERS_DONE):
        marker = _marker(line, named=True)
        delay = _CORNER_DELAY.match(line)
        named = _CORNER_SLOWEST.match(line)
        if marker:
            marked, kind, corner = marker
            _known(number, marked, corner, edge, corners)
            current = _once(reports, (corner, kind), Report(edge, kind, corner=corner), number,
                            f"{kind} report at {corner}")
        elif delay:
            _known(number, delay.group(1), delay.group(2), edge, corners)
            _once(delays, delay.group(2), float(delay.group(3)), number, f"delay at {delay.group(2)}")
            current = None
        elif named:
            _known(number, named.group(1), named.group(2), edge, corners)
            _once(slowest, edge, named.group(2), number, "slowest corner")
            current = None
        elif current is None:
            raise CheckFailed(f"line {number} lies outside every report: {line}")
        elif _CORNER_NAMED.match(line):
            if current.named is not None:
                raise CheckFailed(f"line {number}: a second corner in one report")
            current.named = _CORNER_NAMED.match(line).group(1)
        else:
            _report_line(current, line, number)
    for corner in corners:
        for kind in PATH_TYPES:
            _require(reports, (corner, kind), f"no {kind} report for the {edge} input at {corner}")
        _require(delays, corner, f"no delay for the {edge} input at {corner}")
    _require(slowest, edge, f"no slowest corner for the {edge} input")
    return reports, delays, slowest[edge]


def corner_delays(text, chains):
    """The OpenSTA timing of the chains' one netlist at each chain's corner, each checked against its printed delay,
    and the corner named slowest, checked against the printed delays."""
    edge = chains[0].inputs[0]
    corners = [chain.corner.name for chain in chains]
    reports, delays, slowest = parse_corners(text, corners, edge)
    timings = {}
    for chain, corner in zip(chains, corners):
        timing = agreed(reports[(corner, "max")], reports[(corner, "min")], chain)
        if abs(delays[corner] * STA_SECONDS - timing.delay) > SAME_DELAY * STA_SECONDS:
            raise CheckFailed(f"the {edge} input's delay at {corner} is printed as {delays[corner]:.6f} ns, but its "
                              f"path arrives at {timing.delay / STA_SECONDS:.6f} ns")
        timings[corner] = timing
    longest = max(delays.values())
    if delays[slowest] != longest:
        other = next(corner for corner in corners if delays[corner] == longest)
        raise CheckFailed(f"OpenSTA names {slowest} the slowest corner for the {edge} input at "
                          f"{delays[slowest]:.6f} ns, but {other} takes {longest:.6f} ns")
    return timings, slowest


def longest(figures, tool):
    """The figure with the longest delay by tool, sta or spice, and the first of exactly equal ones."""
    return max(figures, key=lambda figure: getattr(figure, tool))


def compare_temperatures(supply, edge, figures, sta_slowest):
    """The verdict on the slowest corner of one netlist, from one figure per corner and the corner that OpenSTA
    names slowest."""
    figures = tuple(figures)
    names = [figure.corner for figure in figures]
    where = f"{supply} {edge} input"
    if len(figures) < 2 or len(set(names)) != len(names):
        raise CheckFailed(f"{where}: the slowest corner needs two corners or more, each once, and has "
                          f"{', '.join(names) or 'none'}")
    errors = {figure.corner: figure.error for figure in figures}
    if sta_slowest not in names:
        raise CheckFailed(f"{where}: OpenSTA names {sta_slowest} the slowest corner, which is not one of "
                          f"{', '.join(names)}")
    top = longest(figures, "sta")
    if figures[names.index(sta_slowest)].sta != top.sta:
        raise CheckFailed(f"{where}: OpenSTA names {sta_slowest} the slowest corner, but {top.corner} takes longer")
    first = longest(figures, "spice")
    second = longest([figure for figure in figures if figure.corner != first.corner], "spice")
    band = max(abs(errors[first.corner]), abs(errors[second.corner]))
    return Verdict(supply, edge, figures, sta_slowest, first.corner, second.corner, first.spice / second.spice - 1,
                   band)


def format_temperatures(verdicts, alone=()):
    """The delay of each shared netlist at each corner in both tools, and a sentence on each netlist's slowest
    corner."""
    lines = []
    if verdicts:
        rows = [("supply", "input", "corner", "opensta_ps", "ngspice_ps", "error_%", "opensta", "ngspice")]
        for verdict in verdicts:
            for figure in verdict.figures:
                rows.append((verdict.supply, verdict.edge, figure.corner, f"{figure.sta * PICO:.2f}",
                             f"{figure.spice * PICO:.2f}", f"{figure.error * 100:+.2f}",
                             "slowest" if figure.corner == verdict.sta_slowest else "",
                             "slowest" if figure.corner == verdict.first else ""))
        lines += text_table(rows, 3) + [""]
    for verdict in verdicts:
        first, second = verdict.figure(verdict.first), verdict.figure(verdict.second)
        where = f"{verdict.supply} {verdict.edge} input"
        apart = f"{verdict.apart * 100:.2f} % slower than {second.corner} in ngspice"
        band = (f"the band of {verdict.band * 100:.2f} %, the larger path error of the two "
                f"({first.error * 100:+.2f} and {second.error * 100:+.2f} %)")
        if verdict.tie:
            lines.append(f"{where}: {first.corner} and {second.corner} tie at {first.spice * PICO:.2f} and "
                         f"{second.spice * PICO:.2f} ps in ngspice, {verdict.apart * 100:.2f} % apart, within {band}. "
                         f"OpenSTA names {verdict.sta_slowest} the slowest"
                         + ("." if verdict.met else ", which is neither."))
        elif verdict.met:
            lines.append(f"{where}: both tools name {first.corner} the slowest corner, {apart}, past {band}.")
        else:
            lines.append(f"{where}: OpenSTA names {verdict.sta_slowest} the slowest corner and ngspice names "
                         f"{first.corner}, {apart}, past {band}.")
    for supply, corner in alone:
        lines.append(f"{supply}: libraries at {corner} only, so there is no temperature comparison.")
    return lines


def describe(chain):
    farads = decks.capacitance_scale(chain.header)
    seconds = decks.time_scale(chain.header)
    lines = [f"{chain.name} chain {chain.path}: template {chain.template}, netlist {chain.source}, input slew "
             f"{chain.slew * seconds * PICO:.4g} ps, output load {chain.load * farads * 1e15:.4g} fF"]
    for stage in chain.stages:
        count = len(stage.arc.side_states)
        lines.append(f"  {stage.name} {stage.cell} {stage.arc.key}, {count} side state{'' if count == 1 else 's'}, "
                     f"from {stage.library}")
    lines += [f"  {note}" for note in chain.notes]
    return lines


def judge(figures, stream=None, report=None, preamble=(), verdicts=(), alone=()):
    """Prints every figure with its bound and every slowest corner, writes the report, and raises on a miss of
    either."""
    stream = sys.stdout if stream is None else stream
    if not figures:
        raise CheckFailed("no path delay was compared")
    lines = list(preamble) + ["", f"bound: {BOUND * 100:g} % of the ngspice path delay, set in doc/method.rst "
                              "(Paths check)", ""]
    lines += format_figures(figures)
    if verdicts or alone:
        lines += [""] + format_temperatures(verdicts, alone) + [""]
    misses = [figure for figure in figures if not figure.met]
    wrong = [verdict for verdict in verdicts if not verdict.met]
    failures = []
    if misses:
        failures.append("out of tolerance: " + "; ".join(
            f"{figure.corner} chain {figure.path} {figure.edge} input {figure.error * 100:+.2f} % against "
            f"{figure.bound * 100:g} %" for figure in misses))
    if wrong:
        failures.append("slowest corner differs: " + "; ".join(
            f"{verdict.supply} {verdict.edge} input at {verdict.sta_slowest} by OpenSTA and at {verdict.first} by "
            "ngspice" for verdict in wrong))
    if failures:
        lines += [f"check paths: {failure}" for failure in failures]
    else:
        agreed_corners = (f", and OpenSTA's slowest corner agrees with ngspice's or ties with it for "
                          f"{len(verdicts)} netlists" if verdicts else "")
        lines.append(f"check paths: {len(figures)} path delays within {BOUND * 100:g} %{agreed_corners}")
    publish(lines, stream, report)
    if failures:
        raise CheckFailed(". ".join(failures))
    return figures


def check(folders=None, build="build", jobs=None, pdk=None, stream=None, tool=TOOL, listed_file=LISTED):
    stream = sys.stdout if stream is None else stream
    report = Path(build) / REPORT
    lines = []
    with reporting_failure("paths", report, lines):
        if shutil.which(tool) is None:
            raise CheckFailed(f"{tool} is not on PATH, so OpenSTA cannot time the path")
        kit = kits.find_kit(pdk)
        listed = read_listed(listed_file)
        places = corner_libraries(folders, build)
        planned = [plan_chain(corner, cells, kit, notes) for corner, cells, notes in places]
        absent = []
        for corner, cells, _ in places:
            for spec in listed:
                chain, reason = plan_listed(corner, cells, kit, spec)
                if chain is None:
                    absent.append(reason)
                else:
                    planned.append(chain)
        for chain in planned:
            lines += describe(chain)
        lines += absent

        # one netlist source over the temperatures of each supply
        groups = supplies([chain for chain in planned if chain.path == CELLS])
        for name, group in groups.items():
            one_source([path for chain in group for path in chain.libraries], name)

        # slews and loads at the first side states
        first = {chain.label: run_sta(chain, Path(build) / WORK / chain.folder / "first", tool)
                 for chain in planned}
        print(f"check paths: {len(planned)} chains, {sum(len(chain.stages) for chain in planned)} stages, "
              "one-stage runs of every side state", file=sys.stderr)
        chains = pick_states(planned, first, build, jobs)
        lines += [""] + format_choices(chains)

        # the coldest corner's chains at every temperature of its supply
        alone = [(name, group[0].name) for name, group in groups.items() if len(group) == 1]
        shared = {}
        for name, group in groups.items():
            if len(group) == 1:
                continue
            reference = group[0].name
            for edge in EDGES:
                own = next(chain for chain in chains
                           if chain.name == reference and chain.path == CELLS and chain.inputs == (edge,))
                shared[(name, edge)] = [own] + [shared_chain(own, plan) for plan in group[1:]]
            lines += ["", f"{name}: the chains of {reference}, the coldest corner, with its side states, input slew "
                      f"and output load, are timed and simulated at "
                      f"{', '.join(plan.corner.name for plan in group)}"]

        # one chain per input edge
        timed = {}
        for chain in chains:
            timed[chain.label] = run_sta(chain, Path(build) / WORK / chain.folder / chain.inputs[0], tool)
            held_to_choices(chain, timed[chain.label])
        others = [chain for group in shared.values() for chain in group[1:]]
        simulated = spice_delays(chains + others, build, jobs)
        figures = []
        for plan in planned:
            name = plan.name
            own = [chain for chain in chains if chain.name == name and chain.path == plan.path]
            for chain in own:
                lines += [""] + format_stages(chain, timed[chain.label], simulated[chain.label])
            figures += compare(name, {chain.inputs[0]: timed[chain.label][chain.inputs[0]].delay for chain in own},
                               {chain.inputs[0]: simulated[chain.label][chain.inputs[0]].delay for chain in own},
                               path=plan.path)

        # slowest corner of each shared netlist
        verdicts = []
        for (name, edge), group in shared.items():
            notes = []
            timings, slowest = run_corners(group, Path(build) / WORK / name / edge, tool, notes=notes)
            lines += [f"{name} {edge} input: {note}" for note in notes]
            reference = group[0]
            alone_delay = timed[reference.label][edge].delay
            if abs(timings[reference.corner.name].delay - alone_delay) > SAME_DELAY * STA_SECONDS:
                raise CheckFailed(f"{name} {edge} input: OpenSTA times the chain of {reference.corner.name} at "
                                  f"{alone_delay * PICO:.3f} ps with its own libraries alone and at "
                                  f"{timings[reference.corner.name].delay * PICO:.3f} ps among the corners")
            verdicts.append(compare_temperatures(
                name, edge, [Figure(chain.corner.name, edge, timings[chain.corner.name].delay,
                                    simulated[chain.label][edge].delay, BOUND) for chain in group], slowest))
    return judge(figures, stream, report, lines, verdicts, alone)


def run(arguments):
    check(arguments.lib, arguments.build, arguments.jobs, arguments.pdk)
