import hashlib
import re

from jeweller import arcs as arc_math
from jeweller import tables as table_math
from jeweller import kit as kits
from jeweller.kit import SOURCES

THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)
POWER_TYPES = ("primary_power", "backup_power", "internal_power", "nwell", "deepnwell")
GROUND_TYPES = ("primary_ground", "backup_ground", "internal_ground", "pwell", "deeppwell")


class WriteError(ValueError):
    pass


def number(value):
    return f"{value:.7g}"


def numbers(values):
    return ", ".join(number(value) for value in values)


def library_name(corner, cell):
    return f"jeweller_{kits.short_name(kits.library_of(cell))}__{corner.name}__{cell}"


def _max_transition(header):
    if header.default_max_transition is None:
        raise WriteError(f"the template {header.library} has no default_max_transition")
    return header.default_max_transition


def _template_of(view, arc):
    """The template of the arc's first table with an index; hdll writes a disable arc's transitions as scalars."""
    for timing in view.pins[arc.output].timings:
        if timing.related_pin == arc.related_pin and arc_math.base_timing_type(timing.timing_type) == arc.timing_type:
            for table in timing.tables.values():
                if table.index_1:
                    return table.template
    raise WriteError(f"{view.name}: no template table for {arc.key}")


def _capacitance_lines(view, pin_name, capacitances, what):
    if pin_name not in capacitances:
        raise WriteError(f"{view.name}: {what} {pin_name} has no measured capacitance")
    rise, fall = capacitances[pin_name]
    return [f"      capacitance : {number((rise + fall) / 2)};",
            f"      rise_capacitance : {number(rise)};",
            f"      fall_capacitance : {number(fall)};"]


def _driver_template(header):
    for name, (first, second, _, _) in header.templates.items():
        if first == "input_net_transition" and second == "normalized_voltage":
            return name
    raise WriteError(f"the template {header.library} has a driver waveform but no template for it")


def sized_template(name, template, index_1, index_2):
    """The template a table of this size refers to: the header's own where the sizes agree, else one named after
    the sizes and its own indices, as abc's reader stops at a table larger than its template."""
    first, second, template_1, template_2 = template
    if (len(index_1), len(index_2)) == (len(template_1), len(template_2)):
        return name, template

    # Two cells of one corner may refine to the same sizes at other points, and the files of a corner are merged
    # for abc, so the name carries a digest of the indices and one name stands for one template.
    match = re.match(r"^(.*_)\d+_\d+$", name)
    stem = match.group(1) if match else f"{name}_"
    digest = hashlib.sha1(f"{numbers(index_1)};{numbers(index_2)}".encode()).hexdigest()[:8]
    return f"{stem}{len(index_1)}_{len(index_2)}_{digest}", (first, second, list(index_1), list(index_2))


def _template_group(name, template):
    first, second, index_1, index_2 = template
    kind = "power_lut_template" if name.startswith("power") else "lu_table_template"
    lines = [f'  {kind} ("{name}") {{', f'    variable_1 : "{first}";']
    if second:
        lines.append(f'    variable_2 : "{second}";')
    lines.append(f'    index_1 ("{numbers(index_1)}");')
    if second:
        lines.append(f'    index_2 ("{numbers(index_2)}");')
    lines.append("  }")
    return lines


def _table_group(kind, template, arc_tables, indent):
    pad = " " * indent
    rows = arc_tables.values(kind)
    lines = [f'{pad}{kind} ("{template}") {{',
             f'{pad}  index_1 ("{numbers(arc_tables.index_1)}");',
             f'{pad}  index_2 ("{numbers(arc_tables.index_2)}");',
             f'{pad}  values ( \\']
    for number_, row in enumerate(rows):
        end = ", \\" if number_ < len(rows) - 1 else " \\"
        lines.append(f'{pad}    "{numbers(row)}"{end}')
    lines.append(f"{pad}  );")
    lines.append(f"{pad}}}")
    return lines


def check_slew_reach(view, arc, arc_tables, max_capacitance):
    last = arc_tables.index_1[-1]
    for kind in ("rise_transition", "fall_transition"):
        if kind not in arc_tables.entries:
            continue
        values = arc_tables.values(kind)
        for slew in arc_tables.index_1:
            reached = table_math.interpolate(arc_tables.index_1, arc_tables.index_2, values, slew, max_capacitance)
            if reached > last * (1 + 1e-9):
                raise WriteError(f"{view.name} {arc.key}: {kind} at max_capacitance {max_capacitance:g} and slew "
                                 f"{slew:g} is {reached:g}, past the last slew index {last:g}")


def _power_template_of(view, pin_name, related_pin):
    """The template of the template cell's internal_power tables on a pin, for a related pin or none."""
    for power in view.pins[pin_name].powers:
        if power.related_pin == related_pin and power.tables:
            return next(iter(power.tables.values())).template
    for power in view.pins[pin_name].powers:
        if power.tables and (power.related_pin is None) == (related_pin is None):
            return next(iter(power.tables.values())).template
    raise WriteError(f"{view.name}: the template has no internal_power table on {pin_name} to take a template from")


def _energy_table(kind, template, index_1, index_2, rows, indent):
    pad = " " * indent
    lines = [f'{pad}{kind} ("{template}") {{', f'{pad}  index_1 ("{numbers(index_1)}");']
    if index_2:
        lines.append(f'{pad}  index_2 ("{numbers(index_2)}");')
    lines.append(f"{pad}  values ( \\")
    for number_, row in enumerate(rows):
        end = ", \\" if number_ < len(rows) - 1 else " \\"
        lines.append(f'{pad}    "{numbers(row)}"{end}')
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def output_power_groups(written):
    """(related pin, when, {kind: (arc, arc_tables)}) of every internal_power group on each output: one a
    combinational arc, with a when of its side states where another arc shares its related pin, and for an enable
    pin one a data state, holding the enable and disable edges of that state, as the kit writes them."""
    found = {}
    for arc, arc_tables in written:
        energies = table_math.energy_kinds_of(arc.edges)
        if arc.timing_type == "combinational":
            twins = [other for other, _ in written if other.timing_type == "combinational"
                     and other.output == arc.output and other.related_pin == arc.related_pin]
            when = arc_math.when_text(arc.side_states) if len(twins) > 1 else None
            for kind in energies.values():
                if kind in arc_tables.entries:
                    found.setdefault((arc.output, arc.related_pin, when), {})[kind] = (arc, arc_tables)
            continue
        for position, (order, kind) in enumerate(energies.items()):
            if kind not in arc_tables.entries:
                continue
            states = sorted({pair[position] for pair in arc.side_states})
            when = arc_math.when_text(states)
            group = found.setdefault((arc.output, arc.related_pin, when), {})
            if kind in group:
                raise WriteError(f"{arc.cell}: two {kind} tables from {arc.related_pin} to {arc.output} when {when}")
            group[kind] = (arc, arc_tables)
    return [(output, related, when, group) for (output, related, when), group in found.items()]


def _leakage_lines(leakage, scale):
    if not leakage:
        raise WriteError("no leakage state to write")
    lines = []
    for state, watts in leakage.items():
        lines += ["    leakage_power () {", f"      value : {number(watts / scale)};",
                  f'      when : "{arc_math.when_text([state])}";', "    }"]
    mean = sum(leakage.values()) / len(leakage) / scale
    return lines + [f"    cell_leakage_power : {number(mean)};"]


def library(header, corner, view, written, capacitances, command, source, leakage=None, inputs=None,
            leakage_scale=1e-9):
    if source not in SOURCES:
        raise WriteError(f"{view.name}: netlist source {source!r} is not one of {', '.join(SOURCES)}")
    limit = _max_transition(header)
    named = {_template_of(view, arc) for arc, _ in written}
    if header.driver_waveform is not None:
        named.add(_driver_template(header))
    missing = [name for name in named if name not in header.templates]
    if missing:
        raise WriteError(f"template {missing[0]} is not defined in {header.library}")
    used_templates = {}
    if header.driver_waveform is not None:
        used_templates[_driver_template(header)] = header.templates[_driver_template(header)]
    table_templates = {}
    for arc, arc_tables in written:
        base = _template_of(view, arc)
        table_templates[arc] = sized_template(base, header.templates[base], arc_tables.index_1, arc_tables.index_2)
        used_templates.setdefault(*table_templates[arc])
    power_templates = {}
    for output, related, when, group in output_power_groups(written) if leakage is not None else []:
        base = _power_template_of(view, output, related)
        for kind, (arc, arc_tables) in group.items():
            power_templates[(output, related, when, kind)] = sized_template(base, header.templates[base],
                                                                             arc_tables.index_1, arc_tables.index_2)
            used_templates.setdefault(*power_templates[(output, related, when, kind)])
    for pin_name, (slews, _) in (inputs or {}).items():
        base = _power_template_of(view, pin_name, None)
        power_templates[(pin_name, None, None, None)] = sized_template(base, header.templates[base], slews, [])
        used_templates.setdefault(*power_templates[(pin_name, None, None, None)])

    cap_value, cap_unit = header.capacitive_load_unit
    lines = [
        f"/* generated by jeweller char from the project's own ngspice runs: {command} */",
        f"/* netlist: {source} */",
        f'library ("{library_name(corner, view.name)}") {{',
        '  technology ("cmos");',
        '  delay_model : "table_lookup";',
        f'  time_unit : "{header.time_unit}";',
        f'  voltage_unit : "{header.voltage_unit}";',
        f'  current_unit : "{header.current_unit}";',
        f'  leakage_power_unit : "{header.leakage_power_unit}";',
        f'  pulling_resistance_unit : "{header.pulling_resistance_unit}";',
        f'  capacitive_load_unit ({number(cap_value)}, "{cap_unit}");',
        f"  default_max_transition : {number(limit)};",
    ]
    for name in THRESHOLDS:
        lines.append(f"  {name} : {number(header.thresholds[name])};")
    lines += [
        f"  slew_derate_from_library : {number(header.slew_derate_from_library)};",
        "  nom_process : 1;",
        f"  nom_voltage : {number(corner.vdd)};",
        f"  nom_temperature : {number(corner.temp)};",
        f'  operating_conditions ("{corner.name}") {{',
        "    process : 1;",
        f"    voltage : {number(corner.vdd)};",
        f"    temperature : {number(corner.temp)};",
        "  }",
        f'  default_operating_conditions : "{corner.name}";',
    ]
    voltages = {}
    for pg_type, voltage_name in view.pg_pins.values():
        if pg_type in POWER_TYPES:
            voltages[voltage_name] = corner.vdd
        elif pg_type in GROUND_TYPES:
            voltages[voltage_name] = 0.0
        else:
            raise WriteError(f"{view.name}: pg_type {pg_type} has no known voltage")
    for voltage_name, value in sorted(voltages.items()):
        lines.append(f'  voltage_map ("{voltage_name}", {number(value)});')
    for name in sorted(used_templates):
        lines += _template_group(name, used_templates[name])
    if header.driver_waveform is not None:
        waveform = header.driver_waveform
        lines += [
            f'  normalized_driver_waveform ("{_driver_template(header)}") {{',
            f'    driver_waveform_name : "{waveform.name}";',
            f'    index_1 ("{numbers(waveform.slews)}");',
            f'    index_2 ("{numbers(waveform.voltages)}");',
            "    values ( \\",
        ]
        for row_number, row in enumerate(waveform.times):
            end = ", \\" if row_number < len(waveform.times) - 1 else " \\"
            lines.append(f'      "{numbers(row)}"{end}')
        lines += ["    );", "  }"]

    lines += [f'  cell ("{view.name}") {{']

    # an empty leakage writes the energies of a cell whose leakage missed at this corner
    if leakage:
        lines += _leakage_lines(leakage, leakage_scale)
    lines.append(f"    area : {number(view.area)};")
    if header.driver_waveform is not None:
        lines += [f'    driver_waveform_rise : "{header.driver_waveform.name}";',
                  f'    driver_waveform_fall : "{header.driver_waveform.name}";']
    for pg_name, (pg_type, voltage_name) in view.pg_pins.items():
        lines += [f'    pg_pin ("{pg_name}") {{', f'      pg_type : "{pg_type}";',
                  f'      voltage_name : "{voltage_name}";', "    }"]
    for pin_name, pin in view.pins.items():
        lines += [f'    pin ("{pin_name}") {{', f'      direction : "{pin.direction}";']
        if pin.related_power_pin:
            lines.append(f'      related_power_pin : "{pin.related_power_pin}";')
        if pin.related_ground_pin:
            lines.append(f'      related_ground_pin : "{pin.related_ground_pin}";')
        if pin.direction == "input":
            lines += _capacitance_lines(view, pin_name, capacitances, "input")
            lines.append(f"      max_transition : {number(limit)};")
            if inputs and pin_name in inputs:
                slews, energies = inputs[pin_name]
                template = power_templates[(pin_name, None, None, None)][0]
                lines.append("      internal_power () {")
                for kind in table_math.ENERGY_KINDS:
                    lines += _energy_table(kind, template, slews, [], [[entry.value for entry in energies[kind]]], 8)
                lines.append("      }")
        else:
            if pin.function:
                lines.append(f'      function : "{pin.function}";')
            if pin.three_state:
                try:
                    enable = arc_math.enable_text(view, pin)
                except ValueError as error:
                    raise WriteError(str(error)) from None
                lines.append(f'      three_state : "{enable}";')
                lines += _capacitance_lines(view, pin_name, capacitances, "three-state output")
            lines.append(f"      max_transition : {number(limit)};")
            arcs_here = [(arc, arc_tables) for arc, arc_tables in written if arc.output == pin_name]
            if arcs_here:
                max_capacitance = table_math.max_capacitance([t for _, t in arcs_here], limit)
                for arc, arc_tables in arcs_here:
                    check_slew_reach(view, arc, arc_tables, max_capacitance)
                lines.append(f"      max_capacitance : {number(max_capacitance)};")
            for arc, arc_tables in arcs_here:
                template = table_templates[arc][0]
                lines += ["      timing () {", f'        related_pin : "{arc.related_pin}";',
                          f'        timing_sense : "{arc.timing_sense}";',
                          f'        timing_type : "{arc.timing_type}";']
                for kind in table_math.KINDS:
                    if kind in arc_tables.entries:
                        lines += _table_group(kind, template, arc_tables, 8)
                lines.append("      }")
            groups = output_power_groups(arcs_here) if leakage is not None else []
            for output, related, when, group in groups:
                lines += ["      internal_power () {", f'        related_pin : "{related}";']
                if when:
                    lines.append(f'        when : "{when}";')
                for kind in table_math.ENERGY_KINDS:
                    if kind in group:
                        arc, arc_tables = group[kind]
                        template = power_templates[(output, related, when, kind)][0]
                        lines += _energy_table(kind, template, arc_tables.index_1, arc_tables.index_2,
                                               arc_tables.values(kind), 8)
                lines.append("      }")
        lines.append("    }")
    lines += ["  }", "}"]
    return "\n".join(_doubled_indent(line) for line in lines) + "\n"


def _doubled_indent(line):
    body = line.lstrip(" ")
    return " " * (2 * (len(line) - len(body))) + body
