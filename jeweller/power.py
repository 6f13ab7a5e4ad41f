import re
import sys
from dataclasses import dataclass
from pathlib import Path

from liberty.types import EscapedString

from jeweller import corners as corner_names
from jeweller.checks import CheckFailed
from jeweller.checks import mapping
from jeweller.liberty.read import read_header
from jeweller.misses import MissError, rows_beside

ROOT = Path(__file__).resolve().parents[1]
STA_SCRIPT = ROOT / "sta" / "power.tcl"
FOLDER = Path("power")

# The report prints four significant digits, so a total and the sum of its rounded parts differ by up to a few parts
# in ten thousand of the largest.
SUM_SHARE = 2e-3

_MARKER = "jeweller power report"
_DONE = "jeweller power done"
_NUMBER = r"-?\d+(?:\.\d+)?(?:e[+-]\d+)?"
_SHARE = r"-?\d+(?:\.\d+)?%"
_HEADING = re.compile(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total$")
_UNITS = re.compile(r"^Power\s+Power\s+Power\s+Power\s+\(Watts\)$")
_RULE = re.compile(r"^-+$")
_ROW = re.compile(rf"^(\w+)\s+({_NUMBER})\s+({_NUMBER})\s+({_NUMBER})\s+({_NUMBER})\s+{_SHARE}$")
_SHARES = re.compile(rf"^{_SHARE}\s+{_SHARE}\s+{_SHARE}$")


@dataclass(frozen=True)
class Totals:
    internal: float
    switching: float
    leakage: float
    total: float


@dataclass(frozen=True)
class Power:
    corner: str
    liberty: str
    cells: int
    groups: dict
    totals: Totals
    uncounted: tuple = ()


def _plain(value):
    if isinstance(value, EscapedString):
        return value.value
    return str(value).strip().strip('"')


# report

def _row(line):
    found = _ROW.match(line)
    if not found:
        raise CheckFailed(f"OpenSTA's power report has a line this parser does not read: {line!r}")
    return found.group(1), Totals(*(float(found.group(number)) for number in range(2, 6)))


def _agrees(value, parts, what):
    if abs(value - sum(parts)) > SUM_SHARE * max(abs(value), *(abs(part) for part in parts)):
        raise CheckFailed(f"OpenSTA's power report gives {what} as {value:g}, where its parts add up to "
                          f"{sum(parts):g}")


def parse_report(text):
    """The power of each group and the totals, in watts, from the report between the script's markers. The report
    must hold its heading, its groups with Combinational among them, the Total row and the shares line, and nothing
    else."""
    lines = text.splitlines()
    if _MARKER not in lines:
        raise CheckFailed("OpenSTA did not reach its power report")
    if _DONE not in lines[lines.index(_MARKER):]:
        raise CheckFailed("OpenSTA stopped inside its power report")
    body = [line.strip() for line in lines[lines.index(_MARKER) + 1:lines.index(_DONE, lines.index(_MARKER))]]
    body = [line for line in body if line]
    if len(body) < 3 or not _HEADING.match(body[0]) or not _UNITS.match(body[1]) or not _RULE.match(body[2]):
        raise CheckFailed("OpenSTA's power report has no heading of internal, switching, leakage and total power")

    groups = {}
    position = 3
    while position < len(body) and not _RULE.match(body[position]):
        name, totals = _row(body[position])
        if name in groups or name == "Total":
            raise CheckFailed(f"OpenSTA's power report gives {name} twice or above the rule before its Total row")
        groups[name] = totals
        position += 1
    rest = body[position + 1:]
    if not rest or rest[0].split()[0] != "Total":
        raise CheckFailed("OpenSTA's power report has no Total row after its groups")
    _, totals = _row(rest[0])
    if len(rest) != 2 or not _SHARES.match(rest[1]):
        raise CheckFailed(f"OpenSTA's power report ends in {rest[1:]!r}, where its shares line belongs")
    if "Combinational" not in groups:
        raise CheckFailed("OpenSTA's power report has no Combinational group")

    for kind in ("internal", "switching", "leakage", "total"):
        _agrees(getattr(totals, kind), [getattr(group, kind) for group in groups.values()], f"the total {kind} power")
    for group_name, group in [*groups.items(), ("Total", totals)]:
        _agrees(group.total, [group.internal, group.switching, group.leakage], f"the total power of {group_name}")
    return groups, totals


def judge_totals(totals, corner):
    """Fails on a total of internal, switching or leakage power that is not above zero, which a library without power
    groups or an activity that reached no net would give."""
    for kind in ("internal", "switching", "leakage"):
        value = getattr(totals, kind)
        if not value > 0:
            raise CheckFailed(f"{corner}: OpenSTA gives a total {kind} power of {value:g} W, where the design draws "
                              "some")
    return totals


# libraries

def missed_arcs(corner):
    """The arcs of the corner's cells that the misses.csv beside their files lists, each as (cell, arc)."""
    found = set()
    for cell in corner.cells.values():
        try:
            rows = rows_beside(cell.path)
        except (OSError, MissError) as error:
            raise CheckFailed(str(error)) from None
        found |= {(row["cell"], row["arc"]) for row in rows
                  if (row["cell"], row["corner"]) == (cell.name, corner.corner)}
    return sorted(found)


def power_faults(corner, missed=()):
    """What the written files of a corner lack of power: the files without a leakage_power group, and those with an
    output without internal_power where misses.csv lists no arc to that output."""
    no_leakage = []
    no_energy = []
    for cell in corner.cells.values():
        group = cell.library.get_groups("cell")[0]
        outputs = [_plain(pin.args[0]) for pin in group.get_groups("pin")
                   if [_plain(value) for value in pin.get_attributes("direction")] == ["output"]
                   and not pin.get_groups("internal_power")]
        if not group.get_groups("leakage_power"):
            no_leakage.append(cell.path.name)
        left_out = {arc.split("/")[0].split("-")[-1] for name, arc in missed if name == cell.name}
        if any(output not in left_out for output in outputs):
            no_energy.append(cell.path.name)
    faults = []
    if no_leakage:
        faults.append(f"{len(no_leakage)} of {len(corner.cells)} files have no leakage_power ({', '.join(no_leakage)})")
    if no_energy:
        faults.append(f"{len(no_energy)} of {len(corner.cells)} files have an output without internal_power "
                      f"({', '.join(no_energy)})")
    return faults


def check_liberty(path, corner):
    """Fails unless a Liberty read in place of the written files lies at the corner's supply and temperature."""
    path = Path(path)
    if not path.is_file():
        raise CheckFailed(f"{path} does not exist")
    try:
        header = read_header(path)
    except (OSError, ValueError) as error:
        raise CheckFailed(f"{path} cannot be read: {error}") from None
    wanted = corner_names.parse_name(corner)
    if abs(header.voltage - wanted.vdd) > 1e-6 or abs(header.temperature - wanted.temp) > 1e-6:
        raise CheckFailed(f"{path} lies at {header.voltage:g} V and {header.temperature:g} C, not at {corner}")
    return path


# runs

def measure(netlist, libraries, folder, script=STA_SCRIPT, tool=mapping.STA):
    """Links the netlist in OpenSTA with the libraries and gives its report_power groups and totals."""
    if not Path(script).is_file():
        raise CheckFailed(f"{script} does not exist")
    folder = Path(folder)
    words = " ".join("{" + str(Path(library).resolve()) + "}" for library in libraries)
    (folder / "power.tcl").write_text("\n".join([
        f"set libraries [list {words}]",
        "set netlist {" + str(Path(netlist).resolve()) + "}",
        f"set top {mapping.TOP}",
        "source {" + str(Path(script).resolve()) + "}",
        "",
    ]))
    text = mapping.run_tool(tool, ["-no_init", "-no_splash", "-exit", "power.tcl"], folder, "sta.log")
    return parse_report(text)


def power_corner(corner, build="build", liberty=None, design=None):
    """Maps the design onto the corner's written cells as the mapping check does and reports its power, read from the
    written files or from the one Liberty given."""
    design = mapping.DESIGNS[corner.library] if design is None else design
    folder = Path(build) / FOLDER / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    named = mapping.named_cells(Path(design).read_text())
    absent = [name for name in named if name not in corner.cells]
    if absent:
        raise CheckFailed(f"{corner.name} has no written {', '.join(absent)}, which the design instantiates")
    faults = [f"{count} tables in {path.name} have another number of index points than their template"
              for path, count, _ in mapping.template_faults(corner)]
    missing = mapping.base_faults(corner)
    if missing:
        faults.append(f"abc's mapper needs a buffer and a two-input AND, NAND, OR or NOR, and the written cells have "
                      f"{' and '.join(missing)}")
    if faults:
        raise CheckFailed("abc cannot map onto these cells: " + "; ".join(faults))
    uncounted = ()
    if liberty is None:
        uncounted = tuple(missed_arcs(corner))
        faults = power_faults(corner, uncounted)
        if faults:
            raise CheckFailed("the written libraries carry no power to report: " + "; ".join(faults))
        libraries = [cell.path for cell in corner.cells.values()]
    else:
        libraries = [check_liberty(liberty, corner.corner)]

    netlist = mapping.synthesise(corner, folder, design)
    counts = mapping.judge_netlist(mapping.netlist_cells(netlist.read_text()), corner, named)
    groups, totals = measure(netlist, libraries, folder)
    return Power(corner.name, Path(liberty).name if liberty else "written files", sum(counts.values()), groups,
                 judge_totals(totals, corner.name), uncounted)


def format_table(results):
    rows = [("corner", "power from", "cells", "internal_uW", "switching_uW", "leakage_nW", "total_uW")]
    for result in results:
        totals = result.totals
        rows.append((result.corner, result.liberty, str(result.cells), f"{totals.internal * 1e6:.4g}",
                     f"{totals.switching * 1e6:.4g}", f"{totals.leakage * 1e9:.4g}", f"{totals.total * 1e6:.4g}"))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    return ["  ".join(word.ljust(width) if column < 2 else word.rjust(width)
                      for column, (word, width) in enumerate(zip(row, widths))).rstrip() for row in rows]


def run_power(folders=None, build="build", liberty=None, stream=None):
    stream = sys.stdout if stream is None else stream
    report = Path(build) / FOLDER / "report.txt"
    report.parent.mkdir(parents=True, exist_ok=True)
    corners = mapping.read_corners(folders, build)
    lines = []
    results = []
    failures = []
    for name, corner in sorted(corners.items()):
        print(f"power: {name}, {len(corner.cells)} cells", file=sys.stderr)
        lines += mapping.describe(corner)
        try:
            result = power_corner(corner, build, liberty)
        except CheckFailed as error:
            failures.append(f"{name}: {error}")
            lines.append(f"  power failed: {error}")
            continue
        results.append(result)

        # an arc left out as a miss has no internal_power group, so its energy is missing from the totals
        for cell, arc in result.uncounted:
            lines.append(f"  {cell} {arc} was left out as a miss, so its internal power is not counted")
    if results:
        lines += [""] + format_table(results)
    if failures:
        lines.append(f"power: failed at {len(failures)} of {len(corners)} corners")
    else:
        lines.append(f"power: {len(results)} corners mapped and reported, with every net toggling once in ten "
                     "cycles of a 10 ns virtual clock")
    text = "\n".join(lines) + "\n"
    print(text, end="", file=stream)
    report.write_text(text)
    if failures:
        raise CheckFailed("power failed at " + "; ".join(failures))
    return results
