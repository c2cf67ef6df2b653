"""Figures from the waveforms of the sizing runs, and the picks of worst corners and tolerance steps."""

import math

import numpy as np

from .kits import SizingError

SLOPE_LOW = 0.99
SLOPE_HIGH = 1.01
STEP_MARGIN_V = 0.050


def _at(x, y, point, log=False):
    if not (x[0] <= point <= x[-1]):
        raise SizingError(f"{point:g} lies outside the simulated range {x[0]:g} to {x[-1]:g}")
    if log:
        return float(np.interp(math.log10(point), np.log10(x), y))
    return float(np.interp(point, x, y))


def loop(frequency, gain):
    """Loop gain at 1 Hz in dB, the unity-gain frequency in MHz and the phase margin in degrees."""
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    if len(frequency) < 2 or len(frequency) != len(gain) or np.any(np.diff(frequency) <= 0):
        raise SizingError("the loop gain needs a rising frequency axis of two points or more")
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 0:
        raise SizingError("the loop gain is below 0 dB at the lowest frequency")
    below = np.nonzero(magnitude <= 0)[0]
    if len(below) == 0:
        raise SizingError("the loop gain never falls to 0 dB in the simulated range")
    k = below[0]
    f0, f1, m0, m1 = math.log10(frequency[k - 1]), math.log10(frequency[k]), magnitude[k - 1], magnitude[k]
    crossing = f0 + (f1 - f0) * m0 / (m0 - m1)
    phase_there = phase[k - 1] + (phase[k] - phase[k - 1]) * (crossing - f0) / (f1 - f0)
    return {"gain_db": _at(frequency, magnitude, 1.0, log=True), "ugf_mhz": 10 ** crossing / 1e6,
            "pm_deg": 180.0 + phase_there}


def cmrr(frequency, output):
    """CMRR at 10 Hz of the follower with equal AC sources in both inputs: vout/vcm = 1/CMRR."""
    magnitude = 20 * np.log10(np.abs(np.asarray(output, complex)))
    return -_at(np.asarray(frequency, float), magnitude, 10.0, log=True)


def slew(time, output, start, stop):
    """20 to 80 % slew rate in V/us of the edge of OUTPUT between START and STOP seconds, either sense."""
    time, output = np.asarray(time, float), np.asarray(output, float)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 3:
        raise SizingError("the slew window holds fewer than three time points")
    t, v = time[inside], output[inside]
    before, after = v[0], v[-1]
    swing = after - before
    if abs(swing) < 1e-3:
        raise SizingError("the output did not move in the slew window")
    times = []
    for fraction in (0.2, 0.8):
        level = before + fraction * swing
        crossed = np.nonzero((v - level) * np.sign(swing) >= 0)[0]
        k = crossed[0]
        if k == 0:
            raise SizingError("the output was past its 20 % level at the start of the slew window")
        times.append(t[k - 1] + (t[k] - t[k - 1]) * (level - v[k - 1]) / (v[k] - v[k - 1]))
    return abs(0.6 * swing) / (times[1] - times[0]) / 1e6


def window(vin, vout, centre, low=SLOPE_LOW, high=SLOPE_HIGH):
    """The tracking window: the run of sweep steps around CENTRE whose slope dVout/dVin lies within LOW to HIGH.

    A step is the interval between two sweep points, so a bad slope on the step that starts at a point ends the
    window at that point.
    """
    vin, vout = np.asarray(vin, float), np.asarray(vout, float)
    if len(vin) < 3 or len(vin) != len(vout) or np.any(np.diff(vin) <= 0):
        raise SizingError("the window sweep needs a rising input of three points or more")
    # rounded so that a slope of exactly 1.01 on a 1 mV grid is not lost to the last bit
    slope = np.round(np.diff(vout) / np.diff(vin), 9)
    good = (slope >= low) & (slope <= high)
    k = int(np.searchsorted(vin, centre, side="right")) - 1
    if k < 0 or k >= len(good) or not good[k]:
        raise SizingError(f"the follower does not track at {centre:g} V")
    first, last = k, k
    while first > 0 and good[first - 1]:
        first -= 1
    while last < len(good) - 1 and good[last + 1]:
        last += 1
    return float(vin[first]), float(vin[last + 1])


def saturated_range(vin, margins, centre):
    """The input range around CENTRE over which every transistor's vds - vdsat stays above zero.

    MARGINS maps each device to its vds - vdsat along the sweep. Returns (low, high, device at the low end,
    device at the high end).
    """
    vin = np.asarray(vin, float)
    if not margins:
        raise SizingError("no transistor margins to judge the saturated range")
    least = np.min(np.vstack([np.asarray(value, float) for value in margins.values()]), axis=0)
    k = int(np.argmin(np.abs(vin - centre)))
    if least[k] <= 0:
        raise SizingError(f"a transistor is out of saturation at {centre:g} V")
    first, last = k, k
    while first > 0 and least[first - 1] > 0:
        first -= 1
    while last < len(vin) - 1 and least[last + 1] > 0:
        last += 1
    names = list(margins)

    def limiter(index):
        if index < 0 or index >= len(vin):
            return "sweep end"
        return names[int(np.argmin([np.asarray(margins[name])[index] for name in names]))]

    return float(vin[first]), float(vin[last]), limiter(first - 1), limiter(last + 1)


def step_margins(window_range, vcm, step):
    """How far each end of a STEP centred on VCM lies inside the window, in volts (negative when outside)."""
    low, high = window_range
    return (vcm - step / 2) - low, high - (vcm + step / 2)


def step_fits(window_range, vcm, step, margin=STEP_MARGIN_V):
    """True when both ends of the step lie at least MARGIN inside the window (to the microvolt)."""
    return all(round(value, 6) >= margin for value in step_margins(window_range, vcm, step))


def inside(limits, value):
    """True when VALUE lies strictly between the two ends of LIMITS (low, high, ...)."""
    low, high = limits[:2]
    if not low < high:
        raise SizingError(f"the range {low:g} to {high:g} is empty")
    return low < value < high


def worst(values, sense):
    """(corner, value) of the least ('min') or greatest ('max') of a {corner: value} table."""
    if sense not in ("min", "max") or not values:
        raise SizingError("worst needs values and a sense of 'min' or 'max'")
    for corner, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"corner {corner} has no figure")
    pick = min if sense == "min" else max
    corner = pick(values, key=values.get)
    return corner, values[corner]


def band(law, down, up):
    """The range of currents the core holds at one corner: LAW moved down and up by the tolerance steps in %."""
    return law * (1 - down / 100), law * (1 + up / 100)


def fractions(values, names, reference="tt"):
    """{case: value over its value at REFERENCE} for every case of NAMES; a missing one raises SizingError."""
    missing = [name for name in [reference, *names] if name not in values]
    if missing:
        raise SizingError(f"no result at {', '.join(map(str, missing))}")
    if values[reference] <= 0:
        raise SizingError(f"the current at {reference} is not positive, so no fraction of it exists")
    return {name: values[name] / values[reference] for name in names}


def tolerance(holds):
    """The largest step (in %) at which every row holds, given {step: every row holds} for steps 1 to 5.

    A step counts only when every smaller step holds too, so a row that fails first at 3 % gives 2.
    """
    steps = sorted(holds)
    if steps != list(range(1, len(steps) + 1)) or not steps:
        raise SizingError(f"the tolerance steps must run 1, 2, ... without a gap, not {steps}")
    largest = 0
    for step in steps:
        if not holds[step]:
            break
        largest = step
    return largest
