import re
from dataclasses import dataclass
from pathlib import Path

import jinja2

from jeweller.spice import Deck

MEASURES = ["delay_first", "transition_first", "delay_second", "transition_second",
            "settled_first", "settled_second", "charge_first", "charge_second"]

START = 20e-12
TRANSIENTS_PER_POINT = 2
RELTOL = 1e-3

# The default charge tolerance of 1e-14 C lets the step grow across edges of a few femtofarads and moved a 30 ps
# transition by 5 ps. These two settings bring it within 0.5 ps of a run at a 0.1 ps step.
CHGTOL = 1e-16
TRTOL = 0.5

PREFIX = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

_environment = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent / "decks"),
                                  undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


@dataclass(frozen=True)
class Point:
    arc: int
    state: tuple
    slew: float
    load: float
    window: float


def time_scale(header):
    text = header.time_unit.strip('"')
    match = re.match(r"^\s*([0-9.]+)\s*([munpf]?)s\s*$", text)
    if not match:
        raise ValueError(f"time_unit {header.time_unit!r} is not of the form 1ns")
    return float(match.group(1)) * PREFIX[match.group(2)]


def capacitance_scale(header):
    value, unit = header.capacitive_load_unit
    unit = unit.strip('"').lower()
    if unit not in ("ff", "pf"):
        raise ValueError(f"capacitive_load_unit {header.capacitive_load_unit!r} is neither ff nor pf")
    return float(value) * PREFIX[unit[0]]


def ramp(header, slew, rising):
    """Times in library units and normalized voltages of the driver edge for an index slew."""
    edge = "rise" if rising else "fall"
    waveform = header.driver_waveform
    if waveform is None:
        lower = header.thresholds[f"slew_lower_threshold_pct_{edge}"] / 100
        upper = header.thresholds[f"slew_upper_threshold_pct_{edge}"] / 100
        full = slew * header.slew_derate_from_library / (upper - lower)
        return [(0.0, 0.0), (full, 1.0)]
    slews = waveform.slews
    if len(slews) < 2:
        raise ValueError("the normalized driver waveform has fewer than two slews")
    upper = 1
    while upper < len(slews) - 1 and slews[upper] < slew:
        upper += 1
    lower = upper - 1
    share = (slew - slews[lower]) / (slews[upper] - slews[lower])
    times = [a + share * (b - a) for a, b in zip(waveform.times[lower], waveform.times[upper])]
    start = times[0]
    return [(time - start, voltage) for time, voltage in zip(times, waveform.voltages)]


def _wave(points):
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def _point_context(number, point, arc, header, corner, outputs):
    seconds = time_scale(header)
    farads = capacitance_scale(header)
    vdd = corner.vdd
    rise = [(START + t * seconds, v * vdd) for t, v in ramp(header, point.slew, True)]
    fall = [(START + t * seconds, (1 - v) * vdd) for t, v in ramp(header, point.slew, False)]
    stop = START + point.window
    full = max(rise[-1][0] - rise[0][0], fall[-1][0] - fall[0][0])
    span = max((point.window - full) / 3, full)
    step = max(min(full / 5, span / 25), span / 400, 0.1e-12)

    sides = [(pin, _wave([(0, level * vdd), (stop * 2, level * vdd)])) for pin, level in point.state]
    pct = header.thresholds
    first_edge, second_edge = arc.edges

    def output_levels(edge):
        at = pct[f"output_threshold_pct_{edge}"] / 100 * vdd
        lower = pct[f"slew_lower_threshold_pct_{edge}"] / 100 * vdd
        upper = pct[f"slew_upper_threshold_pct_{edge}"] / 100 * vdd
        return (at, lower, upper) if edge == "rise" else (at, upper, lower)

    def edge(name, wave, input_edge, output_edge):
        at, slew_start, slew_end = output_levels(output_edge)
        threshold = pct[f"input_threshold_pct_{input_edge}"] / 100 * vdd
        return {"name": name, "wave": _wave(wave), "input_edge": input_edge, "output_edge": output_edge,
                "input_at": f"{threshold:.6g}", "output_at": f"{at:.6g}", "slew_start": f"{slew_start:.6g}",
                "slew_end": f"{slew_end:.6g}"}

    loads = {pin: "1e-18" for pin in outputs}
    loads[arc.output] = f"{point.load * farads:.6g}"
    return {
        "id": number,
        "sides": sides,
        "loads": loads,
        "step": f"{step:.4g}",
        "stop": f"{stop:.6g}",
        "end": f"{stop - step:.6g}",
        "input": arc.related_pin.lower(),
        "output": arc.output.lower(),
        "edges": [edge("first", [(0, 0)] + rise + [(stop * 2, vdd)], "rise", first_edge),
                  edge("second", [(0, vdd)] + fall + [(stop * 2, 0)], "fall", second_edge)],
    }


def render_arcs(name, cell, ports, subckt, arcs, points, header, corner, models):
    inputs = [pin for pin, view in cell.pins.items() if view.direction == "input"]
    outputs = [pin for pin, view in cell.pins.items() if view.direction == "output"]
    contexts = []
    description = {}
    for number, point in enumerate(points):
        arc = arcs[point.arc]
        contexts.append(_point_context(number, point, arc, header, corner, outputs))
        state = " ".join(f"{pin}={level}" for pin, level in point.state) or "no side input"
        description[number] = (f"{arc.key} at slew {point.slew:g}, load {point.load:g}, {state}")
    text = _environment.get_template("arc.sp").render(
        deck=name, cell=cell.name, corner=corner.name, models=models, process=corner.process,
        temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}", subckt=subckt.strip(), inputs=inputs,
        outputs=outputs, ports=ports, points=contexts, reltol=RELTOL,
        chgtol=CHGTOL, trtol=TRTOL)
    return Deck(name, text, {number: list(MEASURES) for number in range(len(points))}, description)
