import gzip
import re
from dataclasses import dataclass, field

from liberty.parser import parse_liberty
from liberty.types import EscapedString

from jeweller.arcs import base_timing_type


@dataclass
class Table:
    template: str
    index_1: list[float]
    index_2: list[float]


@dataclass
class Timing:
    related_pin: str
    timing_sense: str
    timing_type: str
    tables: dict[str, Table] = field(default_factory=dict)


@dataclass
class Power:
    related_pin: str | None
    when: str | None
    tables: dict[str, Table] = field(default_factory=dict)


@dataclass
class Pin:
    name: str
    direction: str
    function: str | None = None
    three_state: str | None = None
    capacitance: float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    max_transition: float | None = None
    max_capacitance: float | None = None
    related_power_pin: str | None = None
    related_ground_pin: str | None = None
    timings: list[Timing] = field(default_factory=list)
    powers: list[Power] = field(default_factory=list)


@dataclass
class CellView:
    name: str
    area: float
    pg_pins: dict[str, tuple[str, str]]
    pins: dict[str, Pin]


@dataclass
class DriverWaveform:
    name: str
    slews: list[float]
    voltages: list[float]
    times: list[list[float]]


@dataclass
class Header:
    library: str
    time_unit: str
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    capacitive_load_unit: tuple[float, str]
    thresholds: dict[str, float]
    slew_derate_from_library: float
    default_max_transition: float | None
    driver_waveform: DriverWaveform | None
    templates: dict[str, tuple[str, str | None, list[float], list[float]]]
    voltage: float
    temperature: float
    process: float


THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)
UNITS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit")
TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_KINDS = ("rise_power", "fall_power")
TEMPLATE_GROUPS = ("lu_table_template", "power_lut_template")

_CELL = re.compile(r"^(?:    |\t)cell\s*\(\s*\"?([^\"()\s]+)\"?\s*\)", re.M)
_BLOCK = 1 << 16


def open_text(path):
    """A Liberty file as text, gzipped where its name ends in .gz."""
    if str(path).endswith(".gz"):
        return gzip.open(path, "rt", encoding="utf-8")
    return open(path, encoding="utf-8")


def read(path, cells):
    text = _text_of(path)
    header = _header(_parse(_header_text(text, path), path, "the library header"), path)
    spans = _cell_spans(text, path)
    views = {}
    for name in cells:
        group = _cell_group(text, spans, name, path)
        views[name] = _cell_view(group, header.templates, path)
    return header, views


def read_header(path):
    with open_text(path) as stream:
        text = ""
        while True:
            block = stream.read(_BLOCK)
            start = max(0, len(text) - 64)
            text += block
            match = _CELL.search(text, start)
            if match:
                head = text[:match.start()]
                break
            if not block:
                head = _library_body(text, path)
                break
    return _header(_parse(head + "\n}\n", path, "the library header"), path)


_SOURCE = re.compile(r"^/\* netlist: (\S+) \*/$")


def netlist_source(path, sources):
    """The netlist source that a written library names in its header comment."""
    text = _text_of(path)
    found = []
    for line in text.splitlines():
        if line.strip().startswith("library"):
            break
        named = _SOURCE.match(line.strip())
        if named:
            found.append(named.group(1))
    if len(found) != 1 or found[0] not in sources:
        raise ValueError(f"{path} names {' and '.join(found) or 'no'} netlist source in its header comment, where it "
                         f"must name one of {', '.join(sources)}")
    return found[0]


def read_values(path, cell, worst_over_states=False):
    """The timing tables of a cell keyed by (pin, related pin, timing type, timing sense, kind). With
    worst_over_states, the groups of one arc that a library writes per state, each with its when, as hdll does,
    become one table of the largest entry over the states, as the project's table holds its slowest side state."""
    text = _text_of(path)
    group = _cell_group(text, _cell_spans(text, path), cell, path)
    values = {}
    for pin in _pin_groups(group):
        for pin_name in _names(pin, path):
            for timing in pin.get_groups("timing"):
                related_pin = _required_text(timing, "related_pin", f"a timing group of pin {pin_name}", path)
                timing_type = base_timing_type(_optional_text(timing, "timing_type", path))
                timing_sense = _optional_text(timing, "timing_sense", path)
                for kind in TABLE_KINDS:
                    tables = timing.get_groups(kind)
                    if not tables:
                        continue
                    if len(tables) > 1:
                        raise ValueError(f"{path}: pin {pin_name} of {cell} has two {kind} tables "
                                         f"in one timing group from {related_pin}")
                    table = tables[0]
                    key = (pin_name, related_pin, timing_type, timing_sense, kind)
                    written = _required(table, "values", f"{kind} of pin {pin_name}", path)
                    rows = [_floats(row, path) for row in written]
                    found = (_index(table, "index_1", path), _index(table, "index_2", path), rows)
                    if key in values:
                        if not worst_over_states or not timing.get_attributes("when"):
                            raise ValueError(f"{path}: {cell} has two timing groups keyed {key}")
                        found = _worst_of(values[key], found, key, path)
                    values[key] = found
    return values


def _worst_of(first, second, key, path):
    if first[:2] != second[:2] or [len(row) for row in first[2]] != [len(row) for row in second[2]]:
        raise ValueError(f"{path}: the groups of {key} per state lie on different indices")
    return first[0], first[1], [[max(a, b) for a, b in zip(one, other)] for one, other in zip(first[2], second[2])]


@dataclass
class PowerValues:
    leakage: dict = field(default_factory=dict)
    inputs: dict = field(default_factory=dict)
    outputs: dict = field(default_factory=dict)


def read_power(path, cell):
    """The power groups of a cell: leakage_power values by when, and the internal_power tables of input and of output
    pins, keyed (pin, related_pin, when, kind) with (index_1, index_2, rows). A one-dimensional table has an empty
    index_2 and one row."""
    text = _text_of(path)
    group = _cell_group(text, _cell_spans(text, path), cell, path)
    found = PowerValues()
    for leakage in group.get_groups("leakage_power"):
        when = _optional_text(leakage, "when", path)
        if when in found.leakage:
            raise ValueError(f"{path}: {cell} has two leakage_power groups when {when}")
        found.leakage[when] = _required_float(leakage, "value", f"a leakage_power group of {cell}", path)
    for pin in _pin_groups(group):
        direction = _required_text(pin, "direction", f"a pin of {cell}", path)
        for pin_name in _names(pin, path):
            where = found.inputs if direction == "input" else found.outputs
            for power in pin.get_groups("internal_power"):
                related_pin = _optional_text(power, "related_pin", path)
                when = _optional_text(power, "when", path)
                for kind in POWER_KINDS:
                    tables = power.get_groups(kind)
                    if not tables:
                        continue
                    if len(tables) > 1:
                        raise ValueError(f"{path}: pin {pin_name} of {cell} has two {kind} tables in one "
                                         "internal_power group")
                    key = (pin_name, related_pin, when, kind)
                    if key in where:
                        raise ValueError(f"{path}: {cell} has two internal_power groups keyed {key}")
                    written = _required(tables[0], "values", f"{kind} of pin {pin_name}", path)
                    if not isinstance(written, list):
                        written = [written]
                    rows = [_floats(row, path) for row in written]
                    where[key] = (_index(tables[0], "index_1", path), _index(tables[0], "index_2", path), rows)
    return found


# file cutting

def _text_of(path):
    with open_text(path) as stream:
        return stream.read()


def _library_body(text, path):
    end = text.rfind("}")
    if end < 0:
        raise ValueError(f"{path}: the library group is never closed")
    return text[:end]


def _header_text(text, path):
    match = _CELL.search(text)
    head = text[:match.start()] if match else _library_body(text, path)
    return head + "\n}\n"


def _cell_spans(text, path):
    matches = list(_CELL.finditer(text))
    if not matches:
        return {}
    end_of_library = _library_body(text, path)
    ends = [match.start() for match in matches[1:]] + [len(end_of_library)]
    spans = {}
    for match, end in zip(matches, ends):
        name = match.group(1)
        if name in spans:
            raise ValueError(f"{path}: cell {name} is defined twice")
        if end <= match.start():
            raise ValueError(f"{path}: cell {name} lies past the end of the library group")
        spans[name] = (match.start(), end)
    return spans


def _cell_group(text, spans, name, path):
    found = [full for full in spans if full == name or full.endswith("__" + name)]
    if not found:
        raise ValueError(f"{path}: no cell {name}")
    if len(found) > 1:
        raise ValueError(f"{path}: cell name {name} matches {', '.join(found)}")
    start, end = spans[found[0]]
    chunk = text[start:end]

    # a cell whose braces do not balance would swallow its neighbour, so stop before parsing
    if chunk.count("{") != chunk.count("}"):
        raise ValueError(f"{path}: cell {found[0]} opens and closes unequal numbers of groups")

    library = _parse("library (x) {\n" + chunk + "\n}\n", path, f"cell {found[0]}")
    groups = library.get_groups("cell")
    if len(groups) != 1:
        raise ValueError(f"{path}: the text of cell {found[0]} holds {len(groups)} cell groups")
    return groups[0]


def _parse(text, path, what):
    try:
        library = parse_liberty(text)
    except Exception as error:
        first_line = str(error).strip().splitlines()[0] if str(error).strip() else type(error).__name__
        raise ValueError(f"{path}: {what} does not parse as Liberty: {first_line}") from error
    if getattr(library, "group_name", None) != "library":
        raise ValueError(f"{path}: {what} is not inside a library group")
    return library


# header

def _header(library, path):
    where = "the library header"
    units = {unit: _required_text(library, unit, where, path) for unit in UNITS}

    load_unit = _required(library, "capacitive_load_unit", where, path)
    if not isinstance(load_unit, list) or len(load_unit) != 2:
        raise ValueError(f"{path}: capacitive_load_unit is not a pair of scale and unit")
    capacitive_load_unit = (_float(load_unit[0], "capacitive_load_unit", path), _plain(load_unit[1]))

    thresholds = {key: _required_float(library, key, where, path) for key in THRESHOLDS}
    slew_derate = _required_float(library, "slew_derate_from_library", where, path)
    default_max_transition = _optional_float(library, "default_max_transition", path)

    templates = {}
    for kind in TEMPLATE_GROUPS:
        for group in library.get_groups(kind):
            name = _group_name(group, kind, path)
            if name in templates:
                raise ValueError(f"{path}: template {name} is defined twice")
            templates[name] = (
                _required_text(group, "variable_1", f"template {name}", path),
                _optional_text(group, "variable_2", path),
                _index(group, "index_1", path),
                _index(group, "index_2", path),
            )

    conditions = _operating_conditions(library, path)
    return Header(
        library=_group_name(library, "library", path),
        time_unit=units["time_unit"],
        voltage_unit=units["voltage_unit"],
        current_unit=units["current_unit"],
        leakage_power_unit=units["leakage_power_unit"],
        pulling_resistance_unit=units["pulling_resistance_unit"],
        capacitive_load_unit=capacitive_load_unit,
        thresholds=thresholds,
        slew_derate_from_library=slew_derate,
        default_max_transition=default_max_transition,
        driver_waveform=_driver_waveform(library, path),
        templates=templates,
        voltage=_required_float(conditions, "voltage", "the operating_conditions", path),
        temperature=_required_float(conditions, "temperature", "the operating_conditions", path),
        process=_required_float(conditions, "process", "the operating_conditions", path),
    )


def _operating_conditions(library, path):
    groups = library.get_groups("operating_conditions")
    name = _optional_text(library, "default_operating_conditions", path)
    if name is not None:
        named = [group for group in groups if group.args and _plain(group.args[0]) == name]
        if len(named) != 1:
            raise ValueError(f"{path}: default_operating_conditions names {name}, "
                             f"which the header defines {len(named)} times")
        return named[0]
    if len(groups) != 1:
        raise ValueError(f"{path}: the header has {len(groups)} operating_conditions "
                         "and no default_operating_conditions")
    return groups[0]


def _driver_waveform(library, path):
    groups = library.get_groups("normalized_driver_waveform")
    if not groups:
        return None
    if len(groups) > 1:
        raise ValueError(f"{path}: the header has {len(groups)} normalized_driver_waveform groups")
    group = groups[0]
    where = "normalized_driver_waveform"
    slews = _index(group, "index_1", path)
    voltages = _index(group, "index_2", path)
    times = [_floats(row, path) for row in _required(group, "values", where, path)]
    if len(times) != len(slews) or any(len(row) != len(voltages) for row in times):
        raise ValueError(f"{path}: the normalized_driver_waveform values are not "
                         f"{len(slews)} rows of {len(voltages)}")
    return DriverWaveform(name=_optional_text(group, "driver_waveform_name", path),
                          slews=slews, voltages=voltages, times=times)


# cells

def _cell_view(group, templates, path):
    name = _group_name(group, "cell", path)
    where = f"cell {name}"
    pg_pins = {}
    for pg_pin in group.get_groups("pg_pin"):
        pg_name = _group_name(pg_pin, "pg_pin", path)
        pg_pins[pg_name] = (_required_text(pg_pin, "pg_type", f"pg_pin {pg_name} of {name}", path),
                            _required_text(pg_pin, "voltage_name", f"pg_pin {pg_name} of {name}", path))

    pins = {}
    for pin_group in _pin_groups(group):
        for pin_name in _names(pin_group, path):
            if pin_name in pins:
                raise ValueError(f"{path}: pin {pin_name} of {name} is defined twice")
            pins[pin_name] = _pin(pin_group, pin_name, name, templates, path)

    return CellView(name=name, area=_required_float(group, "area", where, path), pg_pins=pg_pins, pins=pins)


def _pin_groups(cell):
    return [group for group in cell.groups if group.group_name == "pin"]


def _names(group, path):
    if not group.args:
        raise ValueError(f"{path}: a {group.group_name} group has no name")
    return [_plain(arg) for arg in group.args]


def _pin(group, pin_name, cell, templates, path):
    where = f"pin {pin_name} of {cell}"
    timings = []
    for timing in group.get_groups("timing"):
        related_pin = _required_text(timing, "related_pin", f"a timing group of {where}", path)
        tables = {}
        for kind in TABLE_KINDS:
            found = timing.get_groups(kind)
            if not found:
                continue
            if len(found) > 1:
                raise ValueError(f"{path}: {where} has two {kind} tables in one timing group from {related_pin}")
            tables[kind] = _table(found[0], templates, path)
        timings.append(Timing(related_pin=related_pin,
                              timing_sense=_optional_text(timing, "timing_sense", path),
                              timing_type=_optional_text(timing, "timing_type", path),
                              tables=tables))

    powers = []
    for power in group.get_groups("internal_power"):
        tables = {}
        for kind in POWER_KINDS:
            found = power.get_groups(kind)
            if len(found) > 1:
                raise ValueError(f"{path}: {where} has two {kind} tables in one internal_power group")
            if found:
                tables[kind] = _table(found[0], templates, path)
        powers.append(Power(related_pin=_optional_text(power, "related_pin", path),
                            when=_optional_text(power, "when", path), tables=tables))

    return Pin(
        name=pin_name,
        direction=_required_text(group, "direction", where, path),
        function=_optional_text(group, "function", path),
        three_state=_optional_text(group, "three_state", path),
        capacitance=_optional_float(group, "capacitance", path),
        rise_capacitance=_optional_float(group, "rise_capacitance", path),
        fall_capacitance=_optional_float(group, "fall_capacitance", path),
        max_transition=_optional_float(group, "max_transition", path),
        max_capacitance=_optional_float(group, "max_capacitance", path),
        related_power_pin=_optional_text(group, "related_power_pin", path),
        related_ground_pin=_optional_text(group, "related_ground_pin", path),
        timings=timings,
        powers=powers,
    )


def _table(group, templates, path):
    template = _plain(group.args[0]) if group.args else None

    # a table without its own index takes its template's, as Liberty defines
    index_1 = _index(group, "index_1", path)
    index_2 = _index(group, "index_2", path)
    if template in templates:
        if "index_1" not in group:
            index_1 = list(templates[template][2])
        if "index_2" not in group:
            index_2 = list(templates[template][3])
    return Table(template=template, index_1=index_1, index_2=index_2)


# attribute values

def _single(group, key, path):
    values = group.get_attributes(key)
    if len(values) > 1:
        raise ValueError(f"{path}: {key} appears {len(values)} times in {group.group_name} {_label(group)}")
    return values[0] if values else None


def _required(group, key, where, path):
    value = _single(group, key, path)
    if value is None:
        raise ValueError(f"{path}: {where} has no {key}")
    return value


def _required_text(group, key, where, path):
    return _plain(_required(group, key, where, path))


def _optional_text(group, key, path):
    value = _single(group, key, path)
    return None if value is None else _plain(value)


def _required_float(group, key, where, path):
    return _float(_required(group, key, where, path), key, path)


def _optional_float(group, key, path):
    value = _single(group, key, path)
    return None if value is None else _float(value, key, path)


def _index(group, key, path):
    value = _single(group, key, path)
    if value is None:
        return []
    if not isinstance(value, list):
        raise ValueError(f"{path}: {key} of {group.group_name} {_label(group)} is not a quoted list")
    return _floats(", ".join(_plain(part) for part in value), path)


def _floats(value, path):
    text = _plain(value)
    try:
        return [float(part) for part in text.replace(",", " ").split()]
    except ValueError:
        raise ValueError(f"{path}: {text!r} is not a list of numbers") from None


def _float(value, key, path):
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        return float(value)
    try:
        return float(_plain(value))
    except ValueError:
        raise ValueError(f"{path}: {key} is {value!r}, not a number") from None


def _plain(value):
    if isinstance(value, EscapedString):
        return value.value
    return str(value).strip().strip('"')


def _group_name(group, kind, path):
    if not group.args:
        raise ValueError(f"{path}: a {kind} group has no name")
    return _plain(group.args[0])


def _label(group):
    return _plain(group.args[0]) if group.args else ""
