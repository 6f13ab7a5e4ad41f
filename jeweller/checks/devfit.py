import sys
from dataclasses import dataclass

from jeweller import devfit
from jeweller.checks import CheckFailed

DEVICES = ("nfet_01v8", "pfet_01v8", "pfet_01v8_hvt")
FIT_TEMPS = (-40.0, 25.0, 85.0)
PLAYBACK_TEMP = 125.0

# Both bounds are fixed. A bound derived from the fit's residuals grows with a wrong mobility exponent and passes
# it, and 125 C lies outside the fitted span, where a wrong exponent errs most.
CURRENT_BOUND = 0.10

# The 125 C current moves by only a few percent when kappa is halved, so the threshold shift is bounded on its own.
SHIFT_BOUND = 0.20


@dataclass(frozen=True)
class Figure:
    device: str
    name: str
    unit: str
    scale: float
    fitted: float
    direct: float
    bound: float

    @property
    def error(self):
        if self.direct == 0:
            raise CheckFailed(f"{self.device}: the direct {self.name} is zero, so it has no relative error")
        return self.fitted / self.direct - 1

    @property
    def met(self):
        return abs(self.error) <= self.bound


def predicted_current(fitted, reference, temp, gate=devfit.SUPPLY, vds=devfit.LINEAR_VDS):
    """The linear-region current at temp from the one measured at the fit's reference temperature.

    The current of "Design of Analog Integrated Circuits" (section 3.2.1, eq. 3.9) is scaled by the two relations
    of "The Real Four-Terminal MOSFET", section 4: mobility by (T/T0)^-m and the overdrive by the fitted V_T.
    """
    if reference.temp != fitted.reference:
        raise CheckFailed(f"the reference current is at {reference.temp:g} C, the fit's reference at "
                          f"{fitted.reference:g} C")
    before = gate - fitted.threshold(reference.temp) - vds / 2
    after = gate - fitted.threshold(temp) - vds / 2
    if before <= 0 or after <= 0:
        raise CheckFailed(f"V_GS {gate:g} V is below the fitted V_T plus V_DS / 2, so the linear model does not hold")
    return reference.linear_current * fitted.mobility_ratio(temp) * after / before


def figures_for(device, extractions):
    by_temp = {extraction.temp: extraction for extraction in extractions}
    missing = [temp for temp in FIT_TEMPS + (PLAYBACK_TEMP,) if temp not in by_temp]
    if missing:
        raise CheckFailed(f"{device}: no extraction at {', '.join(f'{temp:g}' for temp in missing)} C")
    fitted = devfit.fit([by_temp[temp] for temp in FIT_TEMPS])
    reference = by_temp[fitted.reference]
    direct = by_temp[PLAYBACK_TEMP]
    return [
        Figure(device, f"I_D at {PLAYBACK_TEMP:g} C", "uA", 1e6,
               predicted_current(fitted, reference, PLAYBACK_TEMP), direct.linear_current, CURRENT_BOUND),
        Figure(device, f"V_T change {fitted.reference:g} to {PLAYBACK_TEMP:g} C", "mV", 1e3,
               fitted.kappa * (PLAYBACK_TEMP - fitted.reference), direct.vt - reference.vt, SHIFT_BOUND),
    ]


def format_figures(figures):
    table = [("device", "figure", "fitted", "direct", "error_%", "bound_%", "")]
    for figure in figures:
        table.append((figure.device, f"{figure.name} ({figure.unit})", f"{figure.fitted * figure.scale:.4g}",
                      f"{figure.direct * figure.scale:.4g}", f"{figure.error * 100:+.1f}",
                      f"{figure.bound * 100:g}", "" if figure.met else "out of tolerance"))
    widths = [max(len(line[column]) for line in table) for column in range(len(table[0]))]
    lines = []
    for line in table:
        cells = [line[0].ljust(widths[0]), line[1].ljust(widths[1])]
        cells += [cell.rjust(width) for cell, width in zip(line[2:6], widths[2:6])]
        lines.append("  ".join(cells + [line[6]]).rstrip())
    return "\n".join(lines)


def judge(figures, stream=None):
    """Prints every figure with its bound, and raises when any misses it."""
    stream = sys.stdout if stream is None else stream
    if not figures:
        raise CheckFailed("no figure was measured")
    print(format_figures(figures), file=stream)
    misses = [figure for figure in figures if not figure.met]
    if misses:
        raise CheckFailed("; ".join(f"{figure.device} {figure.name} out of tolerance: {figure.error * 100:+.1f} % "
                                    f"against {figure.bound * 100:g} %" for figure in misses))
    print(f"check devfit: {len(figures)} figures within their bounds", file=stream)
    return figures


def check(devices=DEVICES, w=devfit.WIDTH, l=devfit.LENGTH, build="build", jobs=None, pdk=None,
          stream=None):
    stream = sys.stdout if stream is None else stream
    devices = [devfit.short_name(device) for device in devices]
    if not devices:
        raise CheckFailed("no device to check")
    temps = sorted(FIT_TEMPS + (PLAYBACK_TEMP,))
    print(f"check devfit: fit at {', '.join(f'{temp:g}' for temp in FIT_TEMPS)} C, played back at "
          f"{PLAYBACK_TEMP:g} C, V_GS {devfit.SUPPLY:g} V, V_DS {devfit.LINEAR_VDS * 1e3:g} mV, "
          f"W {w:g} um, L {l:g} um", file=stream)
    try:
        extractions = devfit.measure(devices, temps, w, l, build, jobs, pdk)
    except devfit.FitError as error:
        raise CheckFailed(str(error)) from None
    figures = []
    for device in devices:
        figures += figures_for(device, extractions[device])
    return judge(figures, stream)


def run(arguments):
    check(arguments.device or DEVICES, arguments.w, arguments.l, arguments.build, arguments.jobs, arguments.pdk)
