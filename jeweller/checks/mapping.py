import os
import re
import shutil
import signal
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
from liberty.parser import parse_liberty
from liberty.types import EscapedString, Group

from jeweller import kit as kits
from jeweller.checks import CheckFailed, one_source
from jeweller.checks.capacitance import library_paths

ROOT = Path(__file__).resolve().parents[2]
DESIGN = ROOT / "synth" / "mapping.v"

# hdll has no full adder, so its design leaves the sum and carry to abc
DESIGNS = {kits.LIBRARY: DESIGN, "sky130_fd_sc_hdll": ROOT / "synth" / "mapping_hdll.v"}
YOSYS_SCRIPT = ROOT / "synth" / "mapping.ys"
STA_SCRIPT = ROOT / "sta" / "mapping.tcl"
TOP = "mapping"
FOLDER = Path("check") / "mapping"

YOSYS = "yosys"
STA = "sta"

# a safety stop only, since both tools take seconds on the design
TIMEOUT = 600

FULL_ADDER = "sky130_fd_sc_hd__fa_1"
LEAST_SINGLE_OUTPUT = 2

_PROBLEM = re.compile(r"^(Warning|Error)|ERROR|WARNING|Assertion")
_NAMED = re.compile(r"^\s*(sky130_fd_sc_\w+?__\w+)\s+\w+\s*\(")
_INSTANCE = re.compile(r"^\s*(\\\S+|[A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(\s*$")
_KEYWORDS = {"module", "input", "output", "inout", "wire", "reg", "assign", "endmodule"}
_POINT = re.compile(r"^(Startpoint|Endpoint): (\S+)")
_ARRIVAL = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+data arrival time$")
_MARKER = "jeweller mapping path"
_DONE = "jeweller mapping done"


@dataclass(frozen=True)
class Cell:
    name: str
    path: Path
    corner: str
    outputs: int
    library: Group


@dataclass
class Corner:
    """The written cells of one library at one corner. name is the corner's, with the library's short name before
    it for a library other than hd."""
    name: str
    cells: dict = field(default_factory=dict)
    shadowed: list = field(default_factory=list)
    library: str = kits.LIBRARY

    @property
    def corner(self):
        return self.name.rsplit("/", 1)[-1]


@dataclass(frozen=True)
class TimedPath:
    start: str
    end: str
    delay: float


@dataclass(frozen=True)
class Mapping:
    corner: str
    counts: Counter
    path: TimedPath


def _plain(value):
    if isinstance(value, EscapedString):
        return value.value
    return str(value).strip().strip('"')


# written libraries

def read_cell(path):
    """The one cell of a written library, its corner and its number of outputs."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, ValueError) as error:
        raise CheckFailed(f"{path} cannot be read: {error}") from None
    try:
        library = parse_liberty(text)
    except Exception as error:
        first = str(error).strip().splitlines()[0] if str(error).strip() else type(error).__name__
        raise CheckFailed(f"{path} does not parse as Liberty: {first}") from None
    cells = [group for group in library.get_groups("cell") if group.args]
    if len(cells) != 1:
        raise CheckFailed(f"{path} holds {len(cells)} cells, where a written library holds one")
    names = [_plain(group.args[0]) for group in library.get_groups("operating_conditions") if group.args]
    chosen = library.get_attributes("default_operating_conditions")
    if chosen:
        corner = _plain(chosen[0])
        if corner not in names:
            raise CheckFailed(f"{path}: default_operating_conditions names {corner}, which is not defined")
    elif len(names) == 1:
        corner = names[0]
    else:
        raise CheckFailed(f"{path} has {len(names)} operating_conditions and no default_operating_conditions")
    outputs = [pin for pin in cells[0].get_groups("pin")
               if [_plain(value) for value in pin.get_attributes("direction")] == ["output"]]
    if not outputs:
        raise CheckFailed(f"{path}: {_plain(cells[0].args[0])} has no output pin")
    return Cell(_plain(cells[0].args[0]), path, corner, len(outputs), library)


def read_corners(folders=None, build="build"):
    """The written cells of every corner, merged by cell name over the named folders, the first folder winning."""
    corners = {}
    for path in library_paths(folders, build):
        cell = read_cell(path)
        try:
            library = kits.library_of(cell.name)
        except kits.KitError as error:
            raise CheckFailed(f"{path}: {error}") from None
        name = kits.place_name(library, cell.corner)
        corner = corners.setdefault(name, Corner(name, library=library))
        if cell.name in corner.cells:
            corner.shadowed.append(cell)
            continue
        corner.cells[cell.name] = cell
    return corners


TEMPLATE_GROUPS = ("lu_table_template", "power_lut_template")


def _header(library):
    attributes = [(attribute.name, str(attribute.value)) for attribute in library.attributes]
    groups = [str(group) for group in library.groups if group.group_name not in ("cell", *TEMPLATE_GROUPS)]
    return attributes, groups, [str(define) for define in library.defines]


def merge(corner):
    """One library of all the corner's cells for abc. The files must agree on everything outside their cell and
    their table templates, and a template name must stand for one template."""
    cells = list(corner.cells.values())
    if not cells:
        raise CheckFailed(f"{corner.name} has no written cell")
    first = cells[0]
    header = _header(first.library)
    templates = {}
    for cell in cells:
        if _header(cell.library) != header:
            raise CheckFailed(f"{cell.path} and {first.path} differ outside their cells and templates, so they "
                              "cannot be merged into one library for abc")
        for group in (found for kind in TEMPLATE_GROUPS for found in cell.library.get_groups(kind)):
            name = _plain(group.args[0])
            if name in templates and str(templates[name]) != str(group):
                raise CheckFailed(f"{cell.path} defines template {name} unlike the other files of {corner.name}")
            templates.setdefault(name, group)

    groups = []
    placed = False
    for group in first.library.groups:
        if group.group_name in TEMPLATE_GROUPS:
            if not placed:
                groups += list(templates.values())
                placed = True
        elif group.group_name != "cell":
            groups.append(group)
    if not placed:
        groups += list(templates.values())
    groups += [cell.library.get_groups("cell")[0] for cell in cells]
    name = f"jeweller_{kits.short_name(corner.library)}__{corner.corner}"
    merged = Group("library", [EscapedString(name)], attributes=list(first.library.attributes), groups=groups,
                   defines=list(first.library.defines))
    return str(merged) + "\n"


# what abc needs of the cells

def _points(group, attribute):
    values = group.get_attributes(attribute)
    if not values:
        return None
    words = values[0] if isinstance(values[0], list) else [values[0]]
    return len([part for word in words for part in _plain(word).split(",") if part.strip()])


def template_faults(corner):
    """Per file, its path, the number of tables whose index has another number of points than their template, and
    the first such table. abc's Liberty reader stops on an assertion at the first one."""
    faults = []
    for cell in corner.cells.values():
        templates = {_plain(group.args[0]): group for group in cell.library.groups
                     if group.group_name.endswith("_template") and group.args}
        found = []

        def walk(group, where):
            for child in group.groups:
                name = _plain(child.args[0]) if child.args else ""
                if name in templates and child.get_attributes("values"):
                    have = [_points(child, attribute) for attribute in ("index_1", "index_2")]
                    want = [_points(templates[name], attribute) for attribute in ("index_1", "index_2")]
                    if any(mine is not None and theirs is not None and mine != theirs
                           for mine, theirs in zip(have, want)):
                        found.append(f"{child.group_name} of {where} has {' by '.join(map(str, have))} points "
                                     f"where its template {name} has {' by '.join(map(str, want))}")
                label = where
                if child.group_name == "pin" and child.args:
                    label = _plain(child.args[0])
                elif child.group_name == "timing" and child.get_attributes("related_pin"):
                    label = f"{where} from {_plain(child.get_attributes('related_pin')[0])}"
                walk(child, label)

        walk(cell.library.get_groups("cell")[0], cell.name)
        if found:
            faults.append((cell.path, len(found), f"{found[0]} in {cell.path}"))
    return faults


def truth_table(function, inputs):
    """The output of a Liberty function for every assignment of the inputs, the first input most significant."""
    text = _plain(function)
    if not re.fullmatch(r"[\w\s!&*|+^()]+", text) or re.search(r"\w\s+\w", text):
        raise CheckFailed(f"the function {text!r} has an operator this check does not read")
    expression = text.replace("!", "~").replace("*", "&").replace("+", "|")
    table = []
    for number in range(2 ** len(inputs)):
        values = {pin: (number >> (len(inputs) - 1 - place)) & 1 for place, pin in enumerate(inputs)}
        try:
            table.append(eval(expression, {"__builtins__": {}}, values) & 1)
        except Exception:
            raise CheckFailed(f"the function {text!r} does not evaluate on the inputs {', '.join(inputs)}") from None
    return tuple(table)


BUFFER = (0, 1)
TWO_INPUT = {(0, 0, 0, 1): "and", (1, 1, 1, 0): "nand", (0, 1, 1, 1): "or", (1, 0, 0, 0): "nor"}


def base_faults(corner):
    """What the corner lacks of a buffer and a two-input AND, NAND, OR or NOR. Without either, abc's mapper
    stopped on an abort or a segmentation fault, also on the kit's own libraries of the same cells."""
    kinds = set()
    for cell in corner.cells.values():
        library = cell.library.get_groups("cell")[0]
        pins = library.get_groups("pin")
        inputs = [_plain(pin.args[0]) for pin in pins
                  if [_plain(value) for value in pin.get_attributes("direction")] == ["input"]]
        outputs = [pin for pin in pins if [_plain(value) for value in pin.get_attributes("direction")] == ["output"]]
        if len(outputs) != 1 or not outputs[0].get_attributes("function") or len(inputs) > 2:
            continue
        table = truth_table(outputs[0].get_attributes("function")[0], inputs)
        if table == BUFFER:
            kinds.add("buffer")
        elif table in TWO_INPUT:
            kinds.add("two-input")
    missing = []
    if "buffer" not in kinds:
        missing.append("no buffer")
    if "two-input" not in kinds:
        missing.append("no two-input AND, NAND, OR or NOR")
    return missing


# tools

def scan_log(text):
    """Every line of a tool's log that reports a warning or an error."""
    return [line.strip() for line in text.splitlines() if _PROBLEM.search(line)]


def run_tool(tool, arguments, folder, log, timeout=TIMEOUT):
    """Runs one tool in the folder, writes its log, and fails on a missing tool, a time-out, a non-zero status or
    a warning or error line."""
    found = shutil.which(tool)
    if found is None:
        raise CheckFailed(f"{tool} is not on PATH")
    log = Path(folder) / log

    # abc hangs where TERM is unset and TMPDIR is long, so the tools get a short TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    try:
        process = subprocess.Popen([found, *arguments], cwd=folder, env=environment, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace", start_new_session=True)
    except OSError as error:
        raise CheckFailed(f"{tool} did not start: {error}") from None
    try:
        text, _ = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        text, _ = process.communicate()
        log.write_text(text)
        raise CheckFailed(f"{tool} did not finish within {timeout} s (log in {log})") from None
    log.write_text(text)

    # error lines first, since a failed step often leaves warnings before its error
    problems = sorted(scan_log(text), key=lambda line: not re.search(r"error|assertion", line, re.I))
    if process.returncode < 0:
        status = f"was stopped by signal {-process.returncode}"
    elif process.returncode > 0:
        status = f"ended with status {process.returncode}"
    else:
        status = f"printed {len(problems)} warning or error lines"
    if process.returncode != 0 or problems:
        shown = "; ".join(problems[:3]) + (f"; and {len(problems) - 3} more" if len(problems) > 3 else "")
        raise CheckFailed(f"{tool} {status} (log in {log})" + (f": {shown}" if shown else ""))
    return text


def _tcl_word(path):
    return "{" + str(path) + "}"


def synthesise(corner, folder, design=DESIGN, script=YOSYS_SCRIPT, tool=YOSYS):
    """Maps the design with Yosys and abc onto the corner's cells and gives the mapped netlist's path."""
    for path in (design, script):
        if not Path(path).is_file():
            raise CheckFailed(f"{path} does not exist")
    folder = Path(folder)
    merged = folder / "merged.lib"
    merged.write_text(merge(corner))
    netlist = folder / "mapped.v"
    if netlist.exists():
        netlist.unlink()
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(script).parent),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    text = environment.get_template(Path(script).name).render(
        libraries=[cell.path.resolve() for cell in corner.cells.values()], design=Path(design).resolve(),
        merged=merged.resolve(), netlist=netlist.resolve())
    (folder / "mapping.ys").write_text(text)
    run_tool(tool, ["-s", "mapping.ys"], folder, "yosys.log")
    if not netlist.is_file():
        raise CheckFailed(f"Yosys wrote no netlist {netlist}")
    return netlist


def netlist_cells(text):
    """The number of instances of each cell in a flat Verilog netlist."""
    if not re.search(r"^\s*module\b", text, re.M):
        raise CheckFailed("the mapped netlist holds no module")
    counts = Counter()
    for line in text.splitlines():
        found = _INSTANCE.match(line)
        if found and found.group(1) not in _KEYWORDS:
            counts[found.group(1).lstrip("\\")] += 1
    return counts


def named_cells(text):
    """The kit cells that a design instantiates by name, in the order they first appear."""
    found = []
    for line in text.splitlines():
        match = _NAMED.match(line)
        if match and match.group(1) not in found:
            found.append(match.group(1))
    return found


def judge_netlist(counts, corner, named=(FULL_ADDER,)):
    """Fails on a cell outside the written libraries, a missing cell that the design names, or too few
    single-output written cells."""
    foreign = sorted(name for name in counts if name not in corner.cells)
    if foreign:
        raise CheckFailed(f"the mapped netlist uses {', '.join(foreign)}, which no written library of "
                          f"{corner.name} holds")
    missing = [name for name in named if name not in counts]
    if missing:
        raise CheckFailed(f"the mapped netlist does not instantiate {', '.join(missing)}")
    single = sorted(name for name in counts if corner.cells[name].outputs == 1)
    if len(single) < LEAST_SINGLE_OUTPUT:
        raise CheckFailed(f"the mapped netlist uses {len(single)} single-output written cells "
                          f"({', '.join(single) or 'none'}), fewer than {LEAST_SINGLE_OUTPUT}")
    return counts


def sta_path(text):
    """The start, end and delay in ns of the path OpenSTA reports after the script's marker."""
    lines = text.splitlines()
    if _MARKER not in lines:
        raise CheckFailed("OpenSTA did not reach its report")
    if _DONE not in lines:
        raise CheckFailed("OpenSTA stopped inside its report")
    report = lines[lines.index(_MARKER) + 1:lines.index(_DONE)]
    points = {}
    delays = []
    for line in report:
        found = _POINT.match(line)
        if found:
            points[found.group(1)] = found.group(2)
        found = _ARRIVAL.match(line)
        if found:
            delays.append(float(found.group(1)))
    if "Startpoint" not in points or "Endpoint" not in points or len(delays) != 1:
        raise CheckFailed("OpenSTA reported no path from an input to an output")
    return TimedPath(points["Startpoint"], points["Endpoint"], delays[0])


def time_netlist(corner, netlist, folder, script=STA_SCRIPT, tool=STA):
    """Links the netlist in OpenSTA with every written file of the corner and gives the longest path."""
    if not Path(script).is_file():
        raise CheckFailed(f"{script} does not exist")
    folder = Path(folder)
    libraries = " ".join(_tcl_word(cell.path.resolve()) for cell in corner.cells.values())
    (folder / "mapping.tcl").write_text("\n".join([
        f"set libraries [list {libraries}]",
        f"set netlist {_tcl_word(Path(netlist).resolve())}",
        f"set top {TOP}",
        f"source {_tcl_word(Path(script).resolve())}",
        "",
    ]))
    text = run_tool(tool, ["-no_init", "-no_splash", "-exit", "mapping.tcl"], folder, "sta.log")
    return sta_path(text)


def map_corner(corner, build="build", design=None):
    design = DESIGNS[corner.library] if design is None else design
    one_source([cell.path for cell in corner.cells.values()], corner.name)

    folder = Path(build) / FOLDER / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    named = named_cells(Path(design).read_text())
    absent = [name for name in named if name not in corner.cells]
    if absent:
        raise CheckFailed(f"{corner.name} has no written {', '.join(absent)}, which the design instantiates")
    faults = []
    sized = template_faults(corner)
    if sized:
        files = ", ".join(f"{path.name} {count}" for path, count, _ in sized)
        faults.append(f"{sum(count for _, count, _ in sized)} tables in {len(sized)} files have another number of "
                      f"index points than their template (tables a file: {files}), such as {sized[0][2]}")
    missing = base_faults(corner)
    if missing:
        faults.append(f"abc's mapper needs a buffer and a two-input AND, NAND, OR or NOR, and the written cells "
                      f"of {corner.name} have {' and '.join(missing)}")
    if faults:
        raise CheckFailed("abc cannot map onto these cells: " + "; ".join(faults))
    netlist = synthesise(corner, folder, design)
    counts = judge_netlist(netlist_cells(netlist.read_text()), corner, named)
    return Mapping(corner.name, counts, time_netlist(corner, netlist, folder))


# report

def describe(corner):
    lines = [f"{corner.name}: {len(corner.cells)} written cells"]
    by_folder = {}
    for cell in corner.cells.values():
        by_folder.setdefault(str(cell.path.parent), []).append(cell.name)
    for folder, names in by_folder.items():
        lines.append(f"  from {folder}: {', '.join(names)}")
    for cell in corner.shadowed:
        lines.append(f"  {cell.path} not used, {cell.name} is taken from {corner.cells[cell.name].path}")
    return lines


def format_mapping(mapping):
    width = max(len("cell"), *(len(name) for name in mapping.counts))
    lines = [f"  {'cell'.ljust(width)}  count"]
    for name, count in sorted(mapping.counts.items()):
        lines.append(f"  {name.ljust(width)}  {count:5d}")
    lines.append(f"  longest path {mapping.path.start} to {mapping.path.end}: {mapping.path.delay:.4f} ns")
    return lines


def check(folders=None, build="build", stream=None):
    stream = sys.stdout if stream is None else stream
    report = Path(build) / FOLDER / "report.txt"
    report.parent.mkdir(parents=True, exist_ok=True)
    try:
        corners = read_corners(folders, build)
    except CheckFailed as error:
        report.write_text(f"check mapping failed: {error}\n")
        raise CheckFailed(f"mapping failed: {error}") from None

    lines = []
    mappings = []
    failures = []
    for name, corner in sorted(corners.items()):
        print(f"check mapping: {name}, {len(corner.cells)} cells", file=sys.stderr)
        lines += describe(corner)
        try:
            mapping = map_corner(corner, build)
        except CheckFailed as error:
            failures.append(f"{name}: {error}")
            lines.append(f"  mapping failed: {error}")
            continue
        mappings.append(mapping)
        lines += format_mapping(mapping)
    if failures:
        lines.append(f"check mapping: mapping failed at {len(failures)} of {len(corners)} corners")
    else:
        lines.append(f"check mapping: {len(mappings)} corners mapped and timed")
    text = "\n".join(lines) + "\n"
    print(text, end="", file=stream)
    report.write_text(text)
    if failures:
        raise CheckFailed("mapping failed at " + "; ".join(failures))
    return mappings


def run(arguments):
    check(arguments.lib, arguments.build)
