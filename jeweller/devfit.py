import json
import math
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from jeweller import corners, kit as kits, spice

PREFIX = "sky130_fd_pr__"
PROCESS = "tt"
LINEAR_VDS = 0.05
SUPPLY = 1.8
STEP = 0.005
REFERENCE_C = 25.0
KELVIN = 273.15
DOCUMENT_EXPONENT = 1.5
WIDTH = 1.0
LENGTH = 0.15
MEASURES = ["vds", "vgs", "id"]

_POLARITY = re.compile(r"^(?:special_)?([np])fet_")

_environment = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent / "decks"),
                                  undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


class FitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Sweep:
    """Magnitudes of one V_GS sweep at a fixed V_DS, so a pfet reads as an nfet."""
    vds: float
    vgs: np.ndarray
    current: np.ndarray


@dataclass(frozen=True)
class Extraction:
    temp: float
    vt: float
    gm_max: float
    vgs_at_gm_max: float
    linear_current: float
    saturation_current: float


@dataclass(frozen=True)
class DeviceFit:
    kappa: float
    exponent: float
    vt_reference: float
    gm_reference: float
    reference: float = REFERENCE_C

    def threshold(self, temp):
        return self.vt_reference + self.kappa * (temp - self.reference)

    def mobility_ratio(self, temp):
        return ((temp + KELVIN) / (self.reference + KELVIN)) ** -self.exponent


def short_name(name):
    name = name.strip()
    return name[len(PREFIX):] if name.startswith(PREFIX) else name


def polarity(name):
    """+1 for an nfet, -1 for a pfet."""
    match = _POLARITY.match(short_name(name))
    if not match:
        raise FitError(f"{name} is not a MOSFET of the kit, so devfit cannot fit it")
    return 1 if match.group(1) == "n" else -1


def devices_of_cells(kit, cells):
    names = set()
    for cell in cells:
        text, _ = kits.netlist(kit, cell, kits.sources([cell])[cell])
        for line in text.splitlines():
            words = line.split()
            if not words or not words[0].lower().startswith("x"):
                continue
            for word in words[1:]:
                if word.startswith(PREFIX):
                    names.add(short_name(word))
    if not names:
        raise FitError(f"the netlists of {', '.join(cells)} use no {PREFIX} device")
    for name in names:
        polarity(name)
    return sorted(names)


def gate_points():
    return [round(number * STEP, 9) for number in range(round(SUPPLY / STEP) + 1)]


def render(device, temp, models, w=WIDTH, l=LENGTH):
    sign = polarity(device)
    count = len(gate_points())
    sweeps = []
    for number, vds in enumerate((LINEAR_VDS, SUPPLY)):
        sweeps.append({"vds": f"{sign * vds:g}", "stop": f"{sign * SUPPLY:g}", "step": f"{sign * STEP:g}",
                       "first": number * count})
    name = f"device.{short_name(device)}.{temp:g}C"
    text = _environment.get_template("device.sp").render(
        deck=name, model=PREFIX + short_name(device), w=f"{w:g}", l=f"{l:g}", temp=f"{temp:g}",
        models=models, process=PROCESS, sweeps=sweeps)
    points = {number: list(MEASURES) for number in range(2 * count)}
    description = {number: f"V_DS {sweeps[number // count]['vds']} V, V_GS "
                           f"{sign * gate_points()[number % count]:g} V" for number in points}
    return spice.Deck(name, text, points, description)


def read_sweeps(deck, values, sign):
    """The linear and saturation sweeps of a device deck's points, as magnitudes."""
    gates = gate_points()
    count = len(gates)
    sweeps = []
    for number, vds in enumerate((LINEAR_VDS, SUPPLY)):
        vgs = []
        current = []
        for index, gate in enumerate(gates):
            point = number * count + index
            sample = values.get(point)
            if sample is None or any(name not in sample for name in MEASURES):
                raise FitError(f"{deck.name}: {deck.describe(point)} has no measurement")
            if not all(math.isfinite(sample[name]) for name in MEASURES):
                raise FitError(f"{deck.name}: {deck.describe(point)} printed {sample}")
            if abs(sign * sample["vds"] - vds) > 1e-9 or abs(sign * sample["vgs"] - gate) > STEP / 100:
                raise FitError(f"{deck.name}: {deck.describe(point)} printed V_DS {sample['vds']:g} V and "
                               f"V_GS {sample['vgs']:g} V")
            vgs.append(gate)
            current.append(-sign * sample["id"])
        sweep = Sweep(vds, np.array(vgs), np.array(current))
        if sweep.current[-1] <= 0:
            raise FitError(f"{deck.name}: the drain current at full gate drive and V_DS {sign * vds:g} V flows "
                           "the wrong way for the device's polarity")
        sweeps.append(sweep)
    return sweeps


def threshold(sweep):
    """V_T by linear extrapolation at the maximum of g_m, and that maximum with its V_GS.

    In the linear model of "Design of Analog Integrated Circuits" (section 3.2.1, eq. 3.9) the current is
    beta ((V_GS - V_T) V_DS - V_DS^2 / 2), so the tangent at the steepest point meets zero current at
    V_T + V_DS / 2.
    """
    gm = np.gradient(sweep.current, sweep.vgs)
    peak = int(np.argmax(gm))
    if peak == 0 or peak == len(gm) - 1 or gm[peak] <= 0:
        raise FitError(f"the g_m maximum lies at the end of the sweep, V_GS {sweep.vgs[peak]:g} V")
    vt = sweep.vgs[peak] - sweep.current[peak] / gm[peak] - sweep.vds / 2
    if not 0 < vt < sweep.vgs[-1]:
        raise FitError(f"the extrapolated V_T {vt:g} V lies outside the sweep")
    return float(vt), float(gm[peak]), float(sweep.vgs[peak])


def extract(temp, linear, saturation):
    vt, gm_max, vgs = threshold(linear)
    return Extraction(float(temp), vt, gm_max, vgs, float(linear.current[-1]), float(saturation.current[-1]))


def fit(extractions, reference=REFERENCE_C):
    """V_T(T) = V_T0 + kappa (T - T0) and g_m,max(T) = g_m0 (T/T0)^-m, each by least squares.

    These are the two relations of "The Real Four-Terminal MOSFET", section 4. At a fixed V_DS the g_m
    maximum is proportional to mobility, so its exponent is the mobility exponent.
    """
    extractions = sorted(extractions, key=lambda extraction: extraction.temp)
    temps = {extraction.temp for extraction in extractions}
    if len(temps) != len(extractions):
        raise FitError("a temperature is given twice")
    if len(temps) < 2:
        raise FitError("a fit needs at least two temperatures")
    kelvin = np.array([extraction.temp + KELVIN for extraction in extractions])
    vt = np.array([extraction.vt for extraction in extractions])
    gm = np.array([extraction.gm_max for extraction in extractions])

    kappa, vt_intercept = np.polyfit(kelvin, vt, 1)
    slope, gm_intercept = np.polyfit(np.log(kelvin), np.log(gm), 1)
    exponent = -slope

    anchor = reference + KELVIN
    return DeviceFit(float(kappa), float(exponent), float(vt_intercept + kappa * anchor),
                     float(np.exp(gm_intercept + slope * math.log(anchor))), reference)


def inversion_overdrive(kappa, temp, exponent=DOCUMENT_EXPONENT):
    """The overdrive below which heat speeds the device up, 2 abs(kappa) T / m, T in C.

    From "The Real Four-Terminal MOSFET", section 4. None when the exponent is not positive, since the bound
    then has no finite value.
    """
    if exponent <= 0:
        return None
    return 2 * abs(kappa) * (temp + KELVIN) / exponent


def measure(devices, temps, w=WIDTH, l=LENGTH, build="build", jobs=None, pdk=None):
    """Extractions per device, each a list in the order of temps, from the cache or from ngspice."""
    models = str(kits.find_kit(pdk).models)
    cache = Path(build) / "cache"
    work = Path(build) / "runs"
    decks = {(device, temp): render(device, temp, models, w, l) for device in devices for temp in temps}
    results = {}
    with ProcessPoolExecutor(max_workers=jobs or os.cpu_count() or 1) as executor:
        futures = {key: executor.submit(spice.run, deck, cache, work) for key, deck in decks.items()}
        for key, future in futures.items():
            try:
                results[key] = future.result()
            except spice.RunError as error:
                raise FitError(str(error)) from None
    cached = sum(result.cached for result in results.values())
    print(f"devfit: {len(decks)} device decks, {cached} from the cache", file=sys.stderr)

    extractions = {}
    for (device, temp), result in results.items():
        extraction = extract_result(decks[(device, temp)], device, temp, result.values, result.failed)
        extractions.setdefault(device, []).append(extraction)
    return extractions


def extract_result(deck, device, temp, values, failed=()):
    """The extraction of one device deck's run, which fails on any missing or garbled point."""
    if failed:
        raise FitError(f"{deck.name}: {deck.describe(failed[0])} has no measurement")
    try:
        linear, saturation = read_sweeps(deck, values, polarity(device))
        return extract(temp, linear, saturation)
    except FitError as error:
        message = str(error)
        raise FitError(message if message.startswith(deck.name) else f"{deck.name}: {message}") from None


def device_report(device, extractions):
    fitted = fit(extractions)
    rows = []
    for extraction in sorted(extractions, key=lambda extraction: extraction.temp):
        document = inversion_overdrive(fitted.kappa, extraction.temp)
        own = inversion_overdrive(fitted.kappa, extraction.temp, fitted.exponent)
        rows.append({
            "temp_C": extraction.temp,
            "extrapolated": corners.extrapolates(extraction.temp),
            "vt_V": extraction.vt,
            "gm_max_S": extraction.gm_max,
            "vgs_at_gm_max_V": extraction.vgs_at_gm_max,
            "linear_current_A": extraction.linear_current,
            "saturation_current_A": extraction.saturation_current,
            "overdrive_exponent_1p5_V": document,
            "overdrive_fitted_exponent_V": own,
            "inversion_supply_exponent_1p5_V": extraction.vt + document,
            "inversion_supply_fitted_exponent_V": None if own is None else extraction.vt + own,
        })
    return {
        "model": PREFIX + short_name(device),
        "polarity": "n" if polarity(device) > 0 else "p",
        "kappa_V_per_K": fitted.kappa,
        "mobility_exponent": fitted.exponent,
        "reference_C": fitted.reference,
        "vt_reference_V": fitted.vt_reference,
        "gm_reference_S": fitted.gm_reference,
        "temperatures": rows,
    }


def report(extractions, w=WIDTH, l=LENGTH, models="", command=""):
    """The contents of fit.json. Devices are sorted by name, so the order they were asked in does not matter."""
    return {
        "command": command,
        "models": models,
        "process": PROCESS,
        "w_um": w,
        "l_um": l,
        "linear_vds_V": LINEAR_VDS,
        "supply_V": SUPPLY,
        "devices": {device: device_report(device, extractions[device]) for device in sorted(extractions)},
    }


def _volts(value):
    return "none" if value is None else f"{value:.3f}"


def format_table(fitted):
    table = [("device", "temp_C", "VT_V", "kappa_mV/K", "m", "Vov_1.5_V", "Vov_m_V", "supply_1.5_V",
              "supply_m_V", "note")]
    for device, entry in fitted["devices"].items():
        for row in entry["temperatures"]:
            table.append((device, f"{row['temp_C']:g}", f"{row['vt_V']:.3f}", f"{entry['kappa_V_per_K'] * 1e3:.3f}",
                          f"{entry['mobility_exponent']:.3f}", _volts(row["overdrive_exponent_1p5_V"]),
                          _volts(row["overdrive_fitted_exponent_V"]),
                          _volts(row["inversion_supply_exponent_1p5_V"]),
                          _volts(row["inversion_supply_fitted_exponent_V"]),
                          "extrapolated" if row["extrapolated"] else ""))
    widths = [max(len(line[column]) for line in table) for column in range(len(table[0]))]
    lines = []
    for line in table:
        cells = [line[0].ljust(widths[0])] + [cell.rjust(width) for cell, width in zip(line[1:-1], widths[1:-1])]
        lines.append("  ".join(cells + [line[-1]]).rstrip())
    return "\n".join(lines)


def warn_extrapolation(temps, stream=None):
    stream = sys.stderr if stream is None else stream
    low, high = corners.MODEL_TEMPERATURE_RANGE
    for temp in temps:
        if corners.extrapolates(temp):
            print(f"devfit: {temp:g} C lies outside {low:g} to {high:g} C, so the device models are extrapolated",
                  file=stream)


def run_devfit(devices, temps, out, w=WIDTH, l=LENGTH, build="build", jobs=None, pdk=None, command=""):
    devices = sorted({short_name(device) for device in devices})
    for device in devices:
        polarity(device)
    temps = sorted(set(temps))
    if len(temps) < 2:
        raise FitError("devfit needs at least two temperatures")
    warn_extrapolation(temps)

    extractions = measure(devices, temps, w, l, build, jobs, pdk)
    fitted = report(extractions, w, l, str(kits.find_kit(pdk).models), command)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_suffix(f".{os.getpid()}.tmp")
    partial.write_text(json.dumps(fitted, indent=1) + "\n")
    os.replace(partial, out)
    return fitted
