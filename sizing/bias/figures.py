"""Branch and supply currents, spreads, the PTAT hand formula, step responses and cascode gate ranges."""

import math

import numpy as np

from ..kits import SizingError
from .constants import (BOLTZMANN, CHARGE, DRIVER, DRIVER_CASCODE, HAND_TEMP_C, KELVIN, LEAST_CHANGE_V, SETTLE_BAND,
                        SINK, SINK_CASCODE)


# currents

def current(group, ids):
    """The current a group carries, from each device's drain current IDS; a capacitor carries none."""
    if group.arrangement == "capacitor":
        return None
    if group.arrangement == "series":
        return abs(ids[group.devices[0]])
    return sum(abs(ids[name]) for name in group.devices)


def supply_sum(block, kit, ids, spare):
    """The current drawn from vdd, summed over every device with its drain or source there and the spare output.

    Every such branch sinks from vdd, so each counts by its magnitude: ngspice gives a SKY130 pfet's id as a
    positive number. A device whose only terminal on vdd is its bulk draws junction leakage alone, which is left out.
    """
    total = spare
    for name, item in block.instances.items():
        if item.model in (kit.nmos, kit.pmos) and "vdd" in (item.nodes[0], item.nodes[2]):
            total += abs(ids[name])
    return total


# spread, PTAT and step responses

def spread(values, names):
    """Strongest over weakest of VALUES {corner: current} over the corners NAMES."""
    missing = [name for name in names if name not in values]
    if missing:
        raise SizingError(f"no result at corner {', '.join(missing)}")
    picked = [values[name] for name in names]
    if min(picked) <= 0:
        raise SizingError("a corner gives no current, so the spread has no weakest corner")
    return max(picked) / min(picked)


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + KELVIN) / CHARGE


def ptat_hand(ratio, resistance, celsius=HAND_TEMP_C):
    """Weak-inversion PTAT current Vt ln K / R1, with K the wide device's units over the unit's."""
    if ratio <= 1 or resistance <= 0:
        raise SizingError(f"the PTAT hand formula needs K over 1 and a positive R1, not K = {ratio:g}, "
                          f"R1 = {resistance:g}")
    return thermal_voltage(celsius) * math.log(ratio) / resistance


def _response(times, wave, at):
    times, wave = np.asarray(times, float), np.asarray(wave, float)
    if len(times) < 3 or len(times) != len(wave) or not np.all(np.isfinite(wave)):
        raise SizingError("the step response needs a finite waveform of three points or more")
    if not times[0] < at < times[-1]:
        raise SizingError(f"the step at {at:g} s lies outside the simulated range {times[0]:g} to {times[-1]:g} s")
    start = float(np.interp(at, times, wave))
    change = float(wave[-1]) - start
    if abs(change) < LEAST_CHANGE_V:
        raise SizingError(f"the response moved by {change:g} V only, so the step did not reach the loop")
    return times, wave, change


def overshoot(times, wave, at):
    """Overshoot in % of the final change of a step response starting at AT; 0 when it never passes its end."""
    times, wave, change = _response(times, wave, at)
    beyond = float(np.max((wave[times > at] - wave[-1]) * math.copysign(1.0, change)))
    return max(0.0, beyond / abs(change) * 100)


def settling(times, wave, at, share=SETTLE_BAND):
    """Time after AT at which the response last lay more than SHARE of its final change from its final value."""
    times, wave, change = _response(times, wave, at)
    outside = (times > at) & (np.abs(wave - wave[-1]) > share * abs(change))
    if not outside.any():
        return 0.0
    return float(times[outside][-1] - at)


def final_change(times, wave, at):
    return _response(times, wave, at)[2]


# cascode gate ranges

def gate_ranges(op, ports, vcm):
    """{port: (lowest, highest)} gate voltage that keeps the core's cascodes and the devices below them saturated
    with the follower at Vcm, as the saturation row judges the core, from one operating point OP there.

    A cascode carries a fixed current, so its source follows its gate by 1/n, with n = 1 + gmb/gm. Lowering the
    NMOS gate takes the sink's vds down to its vdsat, and raising it takes the cascode's vds down to its own. The
    PMOS side mirrors this.
    """
    nport, pport = ports
    n, p = op[nport], op[pport]
    slope_n = 1 + op[f"gmb_{SINK_CASCODE}"] / op[f"gm_{SINK_CASCODE}"]
    slope_p = 1 + op[f"gmb_{DRIVER_CASCODE}"] / op[f"gm_{DRIVER_CASCODE}"]
    sink = op[f"vds_{SINK}"] - op[f"vdsat_{SINK}"]
    driver = abs(op[f"vds_{DRIVER}"]) - abs(op[f"vdsat_{DRIVER}"])
    return {nport: (n - slope_n * sink, n + slope_n * (vcm - op[f"vdsat_{SINK_CASCODE}"] - op["source_n"])),
            pport: (p - slope_p * (op["source_p"] - vcm - abs(op[f"vdsat_{DRIVER_CASCODE}"])),
                    p + slope_p * driver)}


def crossing(axis, margin):
    """The swept voltage at which MARGIN, vds - vdsat, changes sign, interpolated; exactly one change is needed."""
    axis, margin = np.asarray(axis, float), np.asarray(margin, float)
    if len(axis) < 2 or len(axis) != len(margin) or not np.all(np.isfinite(margin)):
        raise SizingError("the gate sweep needs a finite margin at two points or more")
    changes = np.nonzero(np.signbit(margin[:-1]) != np.signbit(margin[1:]))[0]
    if len(changes) != 1:
        raise SizingError(f"vds - vdsat changes sign {len(changes)} times over the gate sweep "
                          f"{axis[0]:.3f} to {axis[-1]:.3f} V, not once")
    k = changes[0]
    return float(axis[k] + (axis[k + 1] - axis[k]) * margin[k] / (margin[k] - margin[k + 1]))


def gate_agreement(ranges, ends):
    """{(port, end): (operating point, sweep, difference)} of each end of the ranges at one corner."""
    found = {}
    for key, swept in ends.items():
        port, end = key
        if port not in ranges:
            raise SizingError(f"no range of {port} to compare with its sweep")
        found[key] = (ranges[port][end], swept, ranges[port][end] - swept)
    return found
