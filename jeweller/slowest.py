from dataclasses import dataclass

DELAY_KINDS = ("cell_rise", "cell_fall")


class SlowestError(ValueError):
    pass


@dataclass(frozen=True)
class Entry:
    slew: float
    load: float
    delay: float
    temperatures: tuple


def slowest(values_by_temperature):
    """Per arc and delay table, the largest delay of every entry over the temperatures, with the temperatures that
    gave it; a tie names each tied temperature.

    values_by_temperature maps a temperature to read_values of one cell at that temperature. Every temperature must
    hold the same tables on the same index."""
    if len(values_by_temperature) < 2:
        raise SlowestError("slowest needs the tables of at least two temperatures")
    temperatures = sorted(values_by_temperature)
    keys = {temperature: {key for key in values if key[-1] in DELAY_KINDS}
            for temperature, values in values_by_temperature.items()}
    every = set().union(*keys.values())
    for temperature in temperatures:
        missing = sorted(every - keys[temperature])
        if missing:
            raise SlowestError(f"{temperature:g} C has no {missing[0][-1]} from {missing[0][1]} to {missing[0][0]}, "
                               "which another temperature has")
    found = {}
    for key in sorted(every):
        tables = [values_by_temperature[temperature][key] for temperature in temperatures]
        index_1, index_2, _ = tables[0]
        for temperature, (other_1, other_2, rows) in zip(temperatures, tables):
            if list(other_1) != list(index_1) or list(other_2) != list(index_2):
                raise SlowestError(f"{key[-1]} from {key[1]} to {key[0]} at {temperature:g} C lies on another index "
                                   f"than at {temperatures[0]:g} C")
            if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
                raise SlowestError(f"{key[-1]} from {key[1]} to {key[0]} at {temperature:g} C does not fill its index")
        entries = []
        for row, slew in enumerate(index_1):
            for column, load in enumerate(index_2):
                delays = [(rows[row][column], temperature) for temperature, (_, _, rows) in zip(temperatures, tables)]
                largest = max(delay for delay, _ in delays)
                entries.append(Entry(slew, load, largest,
                                     tuple(temperature for delay, temperature in delays if delay == largest)))
        found[key] = (list(index_1), list(index_2), entries)
    return found


def sampled(index_1, index_2, entries):
    """The middle entry and the four corner entries of a table, each once."""
    by_point = {(entry.slew, entry.load): entry for entry in entries}
    rows, columns = len(index_1), len(index_2)
    points = [(rows // 2, columns // 2), (0, 0), (0, columns - 1), (rows - 1, 0), (rows - 1, columns - 1)]
    out = []
    for row, column in points:
        entry = by_point[(index_1[row], index_2[column])]
        if entry not in out:
            out.append(entry)
    return out


def format_slowest(cell, found):
    lines = []
    for key, (index_1, index_2, entries) in found.items():
        output, related_pin, timing_type, timing_sense, kind = key
        picked = sampled(index_1, index_2, entries)
        points = ", ".join(f"{'/'.join(f'{temperature:g}' for temperature in entry.temperatures)} C at "
                           f"({entry.slew:.4g}, {entry.load:.4g})" for entry in picked)
        lines.append(f"{cell} {related_pin}-{output} {timing_type or 'combinational'} {timing_sense} {kind}: "
                     f"slowest {points}")
    return lines
