import importlib
from contextlib import contextmanager
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString

from jeweller.kit import SOURCES, KitError
from jeweller.liberty import read as liberty_read
from jeweller.misses import MissError, is_power, rows_beside

KINDS = ("devfit", "capacitance", "paths", "mapping", "threestate", "slope", "energy", "leakage")


class CheckFailed(RuntimeError):
    pass


def load(kind):
    if kind not in KINDS:
        raise ValueError(f"no check {kind!r}; the checks are {', '.join(KINDS)}")
    return importlib.import_module(f"jeweller.checks.{kind}")


def missed_rows(library, power=False):
    """The rows of the misses.csv beside a library that left out arcs, or with power the rows that left out an arc's
    energy alone, failing the check on a garbled file."""
    try:
        return [row for row in rows_beside(library) if is_power(row) == power]
    except MissError as error:
        raise CheckFailed(str(error)) from None


def netlist_source(path):
    """The netlist source that a written library names, failing the check on a library that names none."""
    try:
        return liberty_read.netlist_source(path, SOURCES)
    except OSError as error:
        raise CheckFailed(f"{path} cannot be read: {error.strerror}") from None
    except ValueError as error:
        raise CheckFailed(str(error)) from None


def written_cell(path, name):
    """The parsed group of one cell of a written library, failing the check on a library that cannot be read or
    parsed."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, ValueError) as error:
        raise CheckFailed(f"{path} cannot be read: {error}") from None
    try:
        library = parse_liberty(text)
    except Exception as error:
        first_line = str(error).strip().splitlines()[0] if str(error).strip() else type(error).__name__
        raise CheckFailed(f"{path} does not parse as Liberty: {first_line}") from None
    found = [group for group in library.get_groups("cell") if group.args and plain(group.args[0]) == name]
    if len(found) != 1:
        raise CheckFailed(f"{path} defines cell {name} {len(found)} times")
    return found[0]


def plain(value):
    """An attribute or group name of the Liberty parser as plain text."""
    if isinstance(value, EscapedString):
        return value.value
    return str(value).strip().strip('"')


def one_source(paths, where):
    """The one netlist source that a group of written libraries names. Libraries of two sources fail the check, since
    the netlist would then decide which corner is slow."""
    named = {}
    for path in paths:
        named.setdefault(netlist_source(path), []).append(str(path))
    if len(named) > 1:
        parts = [f"{source} in {', '.join(found)}" for source, found in sorted(named.items())]
        raise CheckFailed(f"the libraries of {where} name different netlist sources, {' and '.join(parts)}, so the "
                          "netlist would decide which corner is slow")
    return next(iter(named))


def text_table(rows, left):
    """Rows of strings as aligned lines: the first `left` columns to the left, the rest to the right, the last as is."""
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    lines = []
    for row in rows:
        cells = [cell.ljust(width) if column < left else cell.rjust(width)
                 for column, (cell, width) in enumerate(zip(row[:-1], widths))]
        lines.append("  ".join(cells + [row[-1]]).rstrip())
    return lines


def publish(lines, stream, report=None):
    """Prints a check's lines and writes the same text to its report file."""
    text = "\n".join(lines) + "\n"
    print(text, end="", file=stream)
    if report is not None:
        Path(report).parent.mkdir(parents=True, exist_ok=True)
        Path(report).write_text(text)


@contextmanager
def reporting_failure(kind, report, lines):
    """Writes the lines gathered so far and the failure to the check's report when the body fails, and raises
    CheckFailed."""
    try:
        yield
    except (CheckFailed, KitError) as error:
        Path(report).parent.mkdir(parents=True, exist_ok=True)
        Path(report).write_text("\n".join(lines + [f"check {kind} failed: {error}"]) + "\n")
        raise CheckFailed(str(error)) from None
