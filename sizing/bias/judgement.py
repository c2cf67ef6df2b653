"""Every figure of the report and its misses, from the results of run_all.

Operating points at the five corners and three supplies give every branch's current as a fraction of tt, transients
give the start-up and each loop's response to a small current step, and hand checks of the PTAT current and the
supply current sit beside them. Where the core has cascode gates, the block's gate voltages are judged against the
range that keeps the core's cascodes saturated, worked from one operating point of the core at each corner.
"""

import math
import re

from .. import measure, netlist
from ..kits import SizingError
from .constants import (BINDING, FLOOR_AGREEMENT, GATE_AGREEMENT_V, HAND_HIGH, HAND_LOW, HAND_TEMP_C, KELVIN, LOOPS,
                        LOOP_NAMES, OVERSHOOT_LIMIT_PCT, PORTS, PTAT_SPREAD_LIMIT, RUNS, STARTUP_CORNERS,
                        STARTUP_SHARE_LIMIT, STEP_AGREEMENT, SUPPLIES, SUPPLY_AGREEMENT)
from .decks import gate_ports
from .figures import current, gate_ranges, ptat_hand, spread, supply_sum, thermal_voltage
from .inputs import groups, stem
from .runs import plan


def inside(fraction, limits):
    low, high = limits
    return low <= fraction <= high


def mark(fraction, limits, binding):
    """The mark of a fraction in the tables: none inside the band, a miss for a binding current, else outside."""
    if inside(fraction, limits):
        return ""
    return " (miss)" if binding else " (outside)"


def band_misses(label, values, bands, vdd):
    """A miss line for each case (corner, scale) of VALUES whose fraction lies outside its corner's band."""
    found = []
    for (corner, scale), value in values.items():
        if corner not in bands:
            raise SizingError(f"no tolerance band at corner {corner}")
        if not inside(value, bands[corner]):
            low, high = bands[corner]
            found.append(f"{label} at {corner}, {scale * vdd:.2f} V: {value:.3f} of tt lies outside the band "
                         f"{low:.3f} to {high:.3f}")
    return found


def output_spread(values, names, limit):
    """The output's strongest-to-weakest ratio over the corners NAMES, and its miss line or None. Without a LIMIT
    the band at each corner bounds the output, and the ratio is given only."""
    ratio = spread(values, names)
    return ratio, (f"the output's strongest-to-weakest ratio {ratio:.3f} lies over {limit:g}"
                   if limit is not None and ratio > limit else None)


def ptat_check(inputs, reference, resistance):
    """The PTAT hand check at tt from its operating point REFERENCE and R1 of the second simulation."""
    group_list = {group.name: group for group in groups(inputs.block, inputs.kit)}
    ptat = inputs.loop["ptat"]
    unit, wide = group_list[ptat["unit"]], group_list[ptat["wide"]]
    ratio = wide.units / unit.units
    hand = ptat_hand(ratio, resistance)
    simulated = sum(reference["ids"][name] for name in wide.devices)
    vt = thermal_voltage(HAND_TEMP_C)
    dvgs = reference["vgs_unit"] - reference["vgs_wide"]
    return {"k": ratio, "r1": resistance, "vt": vt, "hand": hand, "simulated": simulated,
            "ratio": simulated / hand, "dvgs": dvgs, "dvgs_ratio": dvgs / (vt * math.log(ratio))}


def floors(bench, names):
    """{reading: floor in A} of the startup testbench's '.param NAME_floor = VALUE' lines, one for each of NAMES."""
    found = {}
    for match in re.finditer(r"^\.param\s+(\w+)_floor\s*=\s*(\S+)\s*$", bench, re.M):
        try:
            found[match[1]] = netlist.number(match[2])
        except ValueError:
            raise SizingError(f"the startup testbench's floor '{match[0].strip()}' is not a number") from None
    expected = sorted(names)
    if sorted(found) != expected:
        raise SizingError(f"the startup testbench must give exactly the floors {', '.join(expected)}")
    return found


def floor_misses(found, readings):
    """A miss line for each floor that is not half of its reading at tt within FLOOR_AGREEMENT."""
    lines = []
    for name, floor in sorted(found.items()):
        half = readings[f"{name}_fast_ua"] * 1e-6 / 2
        if half <= 0 or abs(floor / half - 1) > FLOOR_AGREEMENT:
            lines.append(f"the startup testbench's {name} floor, {floor * 1e6:.3f} uA, is not half of its reading "
                         f"at tt ({half * 1e6:.3f} uA)")
    return lines


def floor_shortfalls(corner, found, floor_values):
    """A miss line for each reading of one corner's start-up FOUND under its floor, in any of the four runs."""
    lines = []
    for name, floor in floor_values.items():
        for run in RUNS:
            if f"{name}_{run}_ua" not in found:
                raise SizingError(f"the start-up at {corner} has no reading {name}_{run}_ua")
            reading = found[f"{name}_{run}_ua"] * 1e-6
            if reading < floor:
                lines.append(f"start-up at {corner}, {run.replace('_', ' ')} run: {name} reads "
                             f"{reading * 1e6:.3f} uA, under its floor of {floor * 1e6:.3f} uA")
    return lines


def startup_share(group_list, loop, ids):
    """A start-up chain's current over its loop's branch current at one operating point."""
    by_name = {group.name: group for group in group_list}
    branch = current(by_name[loop["branch"]], ids)
    if not branch:
        raise SizingError(f"the loop branch {loop['branch']} carries no current, so no start-up share exists")
    return current(by_name[loop["startup"]], ids) / branch


def share_miss(which, case, share, vdd):
    """The miss line of a start-up share at CASE (corner, scale) that reaches its limit, or None."""
    if share < STARTUP_SHARE_LIMIT:
        return None
    return (f"the {LOOP_NAMES[which]} start-up carries {share * 100:.2f} % of its loop's branch current at "
            f"{case[0]}, {case[1] * vdd:.2f} V")


def overshoot_miss(which, corner, percent):
    """The miss line of a loop whose step response overshoots by more than its limit, or None."""
    if percent <= OVERSHOOT_LIMIT_PCT:
        return None
    return f"the {LOOP_NAMES[which]} loop overshoots by {percent:.1f} % at {corner}, over {OVERSHOOT_LIMIT_PCT:g} %"


def judge(inputs, results, bench):
    """Every figure of the report and its misses, from the results of run_all."""
    kit, corners = inputs.kit, inputs.corners
    names = [corner.name for corner in corners]
    group_list = groups(inputs.block, kit)
    branches = [group for group in group_list
                if group.arrangement != "capacitor" and not any(nodes[0] == PORTS[3] for nodes in group.nodes)]
    missing = [" ".join(f"{part:g}" if isinstance(part, float) else part for part in key)
               for key, _, _ in plan(inputs, "", "") if key not in results]
    if missing:
        raise SizingError(f"no result of the run {', '.join(missing)}")
    cases = {(corner, scale): results[("op", corner, scale)] for corner in names for scale in SUPPLIES}
    reference = cases[("tt", 1.0)]
    misses = [f"group {group.name} mixes device sizes, so its ratios are not counts of units"
              for group in group_list if len(group.sizes) > 1]
    made = {stem(device): port for port, device in inputs.generators.items()}

    # fractions of tt
    table = {}
    for label, key in (("output", "inb"), ("spare output", "ispare"), ("supply", "idd")):
        values = {case: figures[key] for case, figures in cases.items()}
        table[label] = measure.fractions(values, list(cases), ("tt", 1.0))
    for group in branches:
        values = {case: current(group, figures["ids"]) for case, figures in cases.items()}
        label = f"{group.name} ({made[group.name]} generator)" if group.name in made else group.name
        table[label] = measure.fractions(values, list(cases), ("tt", 1.0))
    bands = {name: measure.band(inputs.setup.law[name], *inputs.steps[name]) for name in names}
    for label in BINDING:
        misses += band_misses(label, table[label], bands, kit.vdd)

    # spread and supply
    ratio, line = output_spread({corner: cases[(corner, 1.0)]["inb"] for corner in names}, names,
                                inputs.spread_limit)
    misses += [line] if line else []
    limit = inputs.setup.bias_ua
    if reference["idd"] > limit * 1e-6:
        misses.append(f"the supply current at tt, {reference['idd'] * 1e6:.2f} uA, lies over {limit:g} uA")
    sums = {}
    for case, figures in cases.items():
        summed = supply_sum(inputs.block, kit, figures["ids"], figures["ispare"])
        sums[case] = (summed, summed / figures["idd"] - 1)
        if abs(sums[case][1]) > SUPPLY_AGREEMENT:
            misses.append(f"at {case[0]}, {case[1] * kit.vdd:.2f} V the branches from vdd sum to "
                          f"{summed * 1e6:.3f} uA against {figures['idd'] * 1e6:.3f} uA from the supply")

    # start-up shares and the testbench's floors
    shares = {}
    for which in LOOPS:
        for case, figures in cases.items():
            shares[(which, *case)] = startup_share(group_list, inputs.loop[which], figures["ids"])
            line = share_miss(which, case, shares[(which, *case)], kit.vdd)
            misses += [line] if line else []
    floor_values = floors(bench, inputs.readings)
    startups = {corner: results[("startup", corner)] for corner in STARTUP_CORNERS}
    misses += floor_misses(floor_values, startups["tt"])

    # start-up
    for corner, found in startups.items():
        if found["started"] != 1:
            misses.append(f"start-up at {corner}: started reads {found['started']:g}")
        misses += floor_shortfalls(corner, found, floor_values)

    # PTAT voltage and hand check
    per_kelvin = {corner.name: cases[(corner.name, 1.0)]["vnode"] / (corner.temp + KELVIN) for corner in corners}
    ptat_spread = spread(per_kelvin, names) - 1
    if ptat_spread > PTAT_SPREAD_LIMIT:
        misses.append(f"I_PTAT R1 / T spreads by {ptat_spread * 100:.1f} % over the corners, over "
                      f"{PTAT_SPREAD_LIMIT * 100:g} %")
    hand = ptat_check(inputs, reference, results[("resistor",)])
    if not HAND_LOW <= hand["ratio"] <= HAND_HIGH:
        misses.append(f"the PTAT current at tt is {hand['ratio']:.3f} times Vt ln K / R1, outside "
                      f"{HAND_LOW:g} to {HAND_HIGH:g}")

    # loops
    responses = {(which, corner): results[("step", which, corner)] for which in LOOPS for corner in names}
    for (which, corner), found in responses.items():
        line = overshoot_miss(which, corner, found["overshoot_pct"])
        misses += [line] if line else []
    shifts = {}
    for which in LOOPS:
        transient, dc = responses[(which, "tt")]["change_v"], results[("shift", which)]
        difference = transient / dc - 1 if dc else math.inf
        shifts[which] = (transient, dc, difference)
        if abs(difference) > STEP_AGREEMENT:
            misses.append(f"the {LOOP_NAMES[which]} loop's final change at tt, {transient * 1e3:.3f} mV, lies "
                          f"{difference * 100:+.1f} % from the DC operating points' {dc * 1e3:.3f} mV")

    # cascode gates
    gates = {}
    if inputs.core.gates:
        gates = judge_gates(inputs, cases, results)
        misses += gates["misses"]

    return {"groups": group_list, "cases": cases, "table": table, "bands": bands, "ratio": ratio, "sums": sums,
            "startups": startups, "per_kelvin": per_kelvin, "ptat_spread": ptat_spread, "hand": hand,
            "responses": responses, "shifts": shifts, "shares": shares, "floors": floor_values, "gates": gates,
            "misses": misses}


def gate_misses(voltages, ranges, vdd):
    """A miss line for each gate voltage of the block, {(corner, port): V}, outside its range at that corner."""
    lines = []
    for (corner, port), value in voltages.items():
        if (corner, port) not in ranges:
            raise SizingError(f"no range of {port} at corner {corner}")
        low, high = ranges[(corner, port)]
        if low > high:
            lines.append(f"no {port} keeps the core's cascodes saturated at {corner}, {vdd:.2f} V: the range "
                         f"{low:.3f} to {high:.3f} V is empty, and the block gives {value:.3f} V")
        elif not low <= value <= high:
            lines.append(f"{port} of the block at {corner}, {vdd:.2f} V, {value:.3f} V, lies outside {low:.3f} to "
                         f"{high:.3f} V, the range that keeps the core's cascodes saturated")
    return lines


def least_gate_margin(voltages, ranges):
    """(corner, port, margin in V) of the block's gate voltage nearest an end of its range, or furthest outside."""
    margins = {}
    for key, value in voltages.items():
        if key not in ranges:
            raise SizingError(f"no range of {key[1]} at corner {key[0]}")
        low, high = ranges[key]
        margins[key] = min(value - low, high - value)
    if not margins:
        raise SizingError("no gate voltage to judge")
    corner, port = min(sorted(margins), key=margins.get)
    return corner, port, margins[(corner, port)]


def judge_gates(inputs, cases, results):
    """The block's cascode gate voltages at the nominal supply against the core's ranges at every corner, and the
    sweep's check of the ranges at tt."""
    ports = gate_ports(inputs.core)
    voltages, ranges, generator = {}, {}, {}
    for corner in inputs.corners:
        op = results[("gate", corner.name)]
        for port, limits in gate_ranges(op, ports, inputs.setup.vcm).items():
            ranges[(corner.name, port)] = limits
            voltages[(corner.name, port)] = cases[(corner.name, 1.0)][port]
            generator[(corner.name, port)] = op[port]
    check = results[("gate check",)]
    misses = gate_misses(voltages, ranges, inputs.kit.vdd)
    for (port, end), (_, _, difference) in sorted(check.items()):
        if abs(difference) > GATE_AGREEMENT_V:
            misses.append(f"the {('lowest', 'highest')[end]} {port} from the operating point at tt lies "
                          f"{difference * 1e3:+.1f} mV from the sweep's, over {GATE_AGREEMENT_V * 1e3:g} mV")
    return {"voltages": voltages, "ranges": ranges, "generator": generator, "check": check,
            "least": least_gate_margin(voltages, ranges), "misses": misses}
