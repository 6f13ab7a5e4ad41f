import re
import sys
from dataclasses import dataclass

MODEL_TEMPERATURE_RANGE = (-40.0, 125.0)

_NAME = re.compile(r"^(?P<process>[a-z]{2})_(?P<sign>n?)(?P<temp>\d{2,3})C_(?P<volts>\d+)v(?P<hundredths>\d{2})$")


@dataclass(frozen=True)
class Corner:
    process: str
    temp: float
    vdd: float

    @property
    def name(self):
        return format_name(self)


def parse_name(name):
    match = _NAME.match(name)
    if not match:
        raise ValueError(f"corner name {name!r} is not of the kit's form, such as tt_n40C_1v30")
    temp = int(match["temp"])
    if match["sign"]:
        temp = -temp
    vdd = check_supply(round(int(match["volts"]) + int(match["hundredths"]) / 100, 2))
    corner = Corner(match["process"], float(temp), vdd)
    if format_name(corner) != name:
        raise ValueError(f"corner name {name!r} is not of the kit's form; it would be {format_name(corner)}")
    return corner


def format_name(corner):
    temp = round(corner.temp)
    if temp != corner.temp:
        raise ValueError(f"temperature {corner.temp} C is not a whole degree, so it has no corner name")
    hundredths = round(corner.vdd * 100)
    if abs(hundredths - corner.vdd * 100) > 1e-6:
        raise ValueError(f"supply {corner.vdd} V is not a whole hundredth of a volt, so it has no corner name")
    degrees = f"n{-temp:02d}" if temp < 0 else f"{temp:03d}"
    return f"{corner.process}_{degrees}C_{hundredths // 100}v{hundredths % 100:02d}"


def extrapolates(temp):
    low, high = MODEL_TEMPERATURE_RANGE
    return temp < low or temp > high


def extrapolation_notes(corner, supply_range=None):
    """A line for a temperature outside the models' range, and one for a supply outside the shipped corners'."""
    notes = []
    if extrapolates(corner.temp):
        low, high = MODEL_TEMPERATURE_RANGE
        notes.append(f"{corner.name}: {corner.temp:g} C lies outside {low:g} to {high:g} C, "
                     "so the device models are extrapolated")
    if supply_range is not None:
        low, high = supply_range
        if corner.vdd < low or corner.vdd > high:
            notes.append(f"{corner.name}: {corner.vdd:.2f} V lies outside the kit's shipped corners, {low:.2f} to "
                         f"{high:.2f} V, so the template's grid and the device models are extrapolated")
    return notes


def warn_extrapolation(corner, supply_range=None, stream=sys.stderr):
    notes = extrapolation_notes(corner, supply_range)
    for note in notes:
        print(note, file=stream)
    return notes


def check_supply(vdd):
    if not vdd > 0:
        raise ValueError(f"supply {vdd:g} V is not positive")
    return vdd


def parse_list(text, kind):
    values = []
    for part in text.split(","):
        part = part.strip()
        try:
            values.append(float(part))
        except ValueError:
            raise ValueError(f"{kind} {part!r} is not a number") from None
    return values


def corners_from(vdds, temps, names, process="tt"):
    corners = [parse_name(name) for name in names]
    for vdd in vdds:
        check_supply(vdd)
        for temp in temps:
            corners.append(Corner(process, float(temp), round(float(vdd), 2)))
    seen = []
    for corner in corners:
        if corner not in seen:
            seen.append(corner)
    return seen
