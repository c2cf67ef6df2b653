"""make bias-study: a kit's bias block on its own, judged against the core's law and tolerance band.

The block feeds a copy of the core's nbias diode, and its spare output sinks through an ammeter from the supply.
Operating points at the five corners and three supplies give every branch's current as a fraction of tt, transients
give the start-up and each loop's response to a small current step, and hand checks of the PTAT current and the
supply current sit beside them. Where the core has cascode gates, the block's gate voltages are judged against the
range that keeps the core's cascodes saturated, worked from one operating point of the core at each corner. Misses
are printed and recorded in doc/bias_KIT.md; only a failure to run or read ends with status 1.
"""

import argparse
import csv
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from time import monotonic

import numpy as np

from . import measure, netlist, report, spice, study
from .kits import ROOT, SizingError, kit as find_kit, read_toml
from .run import GENERATED, commit

CELL = "bias"
# the ports every kit's block has; the core's cascode gate ports of the law follow them
PORTS = ("vdd", "vss", "nbias", "ibias_out")
INSTANCE = "xdut"
SUPPLIES = (1.0, 0.9, 1.1)
PTAT_SPREAD_LIMIT = 0.10
SUPPLY_AGREEMENT = 0.01
HAND_LOW, HAND_HIGH = 1.0, 1.5
# the startup testbench ramps to the supply it is given and then to 0.9 of it, each ramp once fast and once slow
STARTUP_CORNERS = ("tt", "ss_cold", "ff_cold")
RUNS = ("fast", "slow", "fast_low", "slow_low")
LOW_SUPPLY = 0.9
STEP_A = 50e-9
STEP_AT_S = 1e-6
EDGE_S = 1e-9
STOP_S = 6e-6
SETTLE_BAND = 0.10
OVERSHOOT_LIMIT_PCT = 25.0
STEP_AGREEMENT = 0.05
# a loop whose gate moves less than this for the step has not answered it, and its overshoot means nothing
LEAST_CHANGE_V = 1e-6
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
HAND_TEMP_C = 27.0
LOOPS = {"ptat": ("gate", "injection", "branch", "startup", "resistor", "node", "unit", "wide"),
         "vgs_r": ("gate", "injection", "branch", "startup")}
DEVICE_ROLES = ("branch", "startup", "resistor", "unit", "wide")
# a start-up's share of its loop's branch current once the loop runs
STARTUP_SHARE_LIMIT = 0.02
# the startup testbench's floors are half of its readings at tt; a floor further off than this is a miss
FLOOR_AGREEMENT = 0.02
LOOP_NAMES = {"ptat": "PTAT", "vgs_r": "Vgs/R"}
# the current the core sees, which the band binds; the spare output feeds a neighbouring block
BINDING = ("output",)
# the sweep that checks the gate ranges runs this far either side of the generator's voltage, in 1 mV steps
GATE_SWEEP_V = 0.4
GATE_SWEEP_STEP_V = 1e-3
# An end of a gate range from the operating point may lie this far from where the sweep crosses vds = vdsat. The
# range takes n of each cascode at the operating point, and n moves along the sweep; the ends agreed within 10 mV
# at the five corners when this was set.
GATE_AGREEMENT_V = 0.015


@dataclass(frozen=True)
class Group:
    name: str
    model: str
    sizes: tuple
    units: int
    arrangement: str
    devices: tuple
    nodes: tuple


# netlist groups

def stem(name):
    return re.sub(r"_\d+$", "", name)


def arrangement(devices):
    """How the devices of one group are joined: one device, parallel, series or capacitor (drain on source).

    DEVICES are (name, drain, gate, source) in index order; a series chain runs from each device's drain to the
    next one's source. Any other arrangement raises SizingError.
    """
    if all(drain == source for _, drain, _, source in devices):
        return "capacitor"
    if len(devices) == 1:
        return "one device"
    if len({(drain, gate, source) for _, drain, gate, source in devices}) == 1:
        return "parallel"
    if all(first[1] == second[3] for first, second in zip(devices, devices[1:])):
        return "series"
    raise SizingError(f"group {stem(devices[0][0])} is neither parallel, a series chain nor capacitors")


def _index(name):
    found = re.search(r"_(\d+)$", name)
    return int(found[1]) if found else 0


def groups(block, kit):
    """The transistor groups of the block in netlist order, each device's units counted from its m."""
    members = {}
    for name, item in block.instances.items():
        if item.model in (kit.nmos, kit.pmos):
            members.setdefault(stem(name), []).append(item)
    found = []
    for name, items in members.items():
        items = sorted(items, key=lambda item: _index(item.name))
        models = {item.model for item in items}
        if len(models) != 1:
            raise SizingError(f"{block.path}: group {name} mixes the models {', '.join(sorted(models))}")
        sizes = tuple(sorted({(item.params["w"], item.params["l"]) for item in items}))
        units = sum(int(item.params.get("m", 1)) for item in items)
        joined = arrangement([(item.name, *item.nodes[:3]) for item in items])
        found.append(Group(name, items[0].model, sizes, units, joined, tuple(item.name for item in items),
                           tuple(tuple(item.nodes) for item in items)))
    return found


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


# committed inputs

@dataclass(frozen=True)
class LoopFile:
    loop: dict
    readings: tuple
    spread_limit: float | None
    generators: dict


def loop_file(path, block, gates=()):
    """The loop file: its loops, the startup testbench's readings, the output's spread bound where the kit's
    budget has one, and the device of the block whose current is each cascode gate generator's."""
    path = Path(path)
    table = read_toml(path, "loop file")
    return LoopFile(loops(path, block, table), readings(path, table), spread_limit(path, table),
                    generators(path, table, block, gates))


def readings(path, table):
    """The startup testbench's readings in the order of [startup] readings."""
    found = table.get("startup", {}).get("readings") if isinstance(table.get("startup"), dict) else None
    if not isinstance(found, list) or not found:
        raise SizingError(f"{path}: no [startup] readings list")
    if not all(isinstance(name, str) and re.fullmatch(r"[a-z][a-z0-9]*", name) for name in found):
        raise SizingError(f"{path}: [startup] readings must be lower-case names of letters and digits")
    if len(set(found)) != len(found):
        raise SizingError(f"{path}: [startup] readings names one reading twice")
    return tuple(found)


def spread_limit(path, table):
    """[spread] limit, the output's strongest-to-weakest bound of the kit's budget, or None where it has none."""
    if "spread" not in table:
        return None
    limit = table["spread"].get("limit") if isinstance(table["spread"], dict) else None
    if not isinstance(limit, (int, float)) or isinstance(limit, bool) or not limit > 1:
        raise SizingError(f"{path}: [spread] limit must be a ratio over 1")
    return float(limit)


def generators(path, table, block, gates):
    """{gate port: device} of [generators], one for each of the core's cascode gates, its drain on the port."""
    entry = table.get("generators", {})
    if not isinstance(entry, dict) or sorted(entry) != sorted(gates):
        wanted = ", ".join(gates) or "none"
        raise SizingError(f"{path}: [generators] must name exactly one device for each cascode gate ({wanted})")
    found = {}
    for port in gates:
        name = entry[port]
        item = block.instances.get(name.lower()) if isinstance(name, str) else None
        if item is None or item.nodes[0] != port:
            raise SizingError(f"{path}: [generators] {port} names {name}, which is no device of {block.path} "
                              f"with its drain on {port}")
        found[port] = item.name
    return found


def loops(path, block, table=None):
    """{loop: {role: name}} of the loop file, each net and device checked against the block."""
    path = Path(path)
    table = read_toml(path, "loop file") if table is None else table
    nets = {node for item in block.instances.values() for node in item.nodes}
    stems = {stem(name) for name in block.instances}
    found = {}
    for loop, roles in LOOPS.items():
        entry = table.get(loop)
        if not isinstance(entry, dict):
            raise SizingError(f"{path}: no [{loop}] table")
        found[loop] = {}
        for role in roles:
            value = entry.get(role)
            if not isinstance(value, str) or not value:
                raise SizingError(f"{path}: [{loop}] has no {role}")
            value = value.lower()
            devices = role in DEVICE_ROLES
            if value not in (stems if devices else nets):
                what = "device" if devices else "net"
                raise SizingError(f"{path}: [{loop}] {role} names {value}, which is no {what} of {block.path}")
            found[loop][role] = value
    ptat = found["ptat"]
    if ptat["resistor"] not in block.instances or ptat["node"] not in block.instances[ptat["resistor"]].nodes:
        raise SizingError(f"{path}: the PTAT resistor {ptat['resistor']} is not one instance on node {ptat['node']}")
    unit = block.instances.get(ptat["unit"])
    if unit is None or unit.nodes[0] != unit.nodes[1]:
        raise SizingError(f"{path}: the PTAT unit {ptat['unit']} is not one diode-connected device")
    for item in block.instances.values():
        if stem(item.name) == ptat["wide"] and (item.nodes[1] != unit.nodes[1] or item.nodes[2] != ptat["node"]):
            raise SizingError(f"{path}: {item.name} of the wide device needs its gate on {unit.nodes[1]} and its "
                              f"source on {ptat['node']}")
    return found


def tolerance(path, corners):
    """{corner: (down %, up %)} of the core's tolerance table; a corner or direction it lacks raises SizingError."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"tolerance table {path} does not exist")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    steps = {}
    for row in csv.DictReader(lines):
        try:
            steps[(row["corner"], row["direction"])] = float(row["largest_step_pct"])
        except (KeyError, TypeError, ValueError):
            raise SizingError(f"{path}: garbled row {row}") from None
    found = {}
    for corner in corners:
        missing = [direction for direction in ("down", "up") if (corner.name, direction) not in steps]
        if missing:
            raise SizingError(f"{path}: no {' or '.join(missing)} step at corner {corner.name}")
        found[corner.name] = (steps[(corner.name, "down")], steps[(corner.name, "up")])
    return found


def inside(fraction, limits):
    low, high = limits
    return low <= fraction <= high


# figures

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


# decks

def _bench(inputs, corner, vdd, title):
    load = inputs.load
    diode = " ".join(f"{key}={value:g}" for key, value in load.params.items())
    return [title, spice.header(inputs.kit, corner, vdd), f".include {inputs.path.resolve()}", "",
            "vdd vdd 0 {vdd}", f"{INSTANCE} vdd 0 {' '.join(inputs.block.ports[2:])} {CELL}",
            "* the core's nbias diode", f"xload nbias nbias 0 0 {load.model} {diode}",
            "vspare vdd ibias_out 0"]


def _vector(kit, model, name, key="id"):
    return kit.param(f"{INSTANCE}.{name}", model, key)


def _first(block, name):
    members = sorted((item for item in block.instances if stem(item) == name), key=_index)
    if not members:
        raise SizingError(f"{block.path}: no device {name}")
    return members[0]


def op_names(inputs):
    """The printed vectors {key: vector} of an operating point and the lets {name: expression} that make some.

    They are the output, spare and supply currents, the PTAT pair's Vgs, the PTAT node, the cascode gate ports
    and every device's id.
    """
    kit, block, ptat = inputs.kit, inputs.block, inputs.loop["ptat"]
    unit, wide = _first(block, ptat["unit"]), _first(block, ptat["wide"])
    names = {"inb": "inb", "ispare": "ispare", "idd": "idd", "vgs_unit": "vgs_unit", "vgs_wide": "vgs_wide",
             "vnode": f"v({INSTANCE}.{ptat['node']})"}
    names.update({port: f"v({port})" for port in inputs.core.gates})
    lets = {"inb": kit.param("xload", inputs.load.model, "id"), "ispare": "i(vspare)", "idd": "-i(vdd)",
            "vgs_unit": _vector(kit, block.instances[unit].model, unit, "vgs"),
            "vgs_wide": _vector(kit, block.instances[wide].model, wide, "vgs")}
    for name, item in block.instances.items():
        if item.model in (kit.nmos, kit.pmos):
            names[name] = _vector(kit, item.model, name)
    return names, lets


def op_deck(inputs, corner, vdd):
    names, lets = op_names(inputs)
    lines = _bench(inputs, corner, vdd, f"* operating point of {CELL} on {inputs.kit.name} at {corner.name}, "
                                        f"{vdd:g} V")
    lines += ["", ".control", "op", *[f"let {name} = {vector}" for name, vector in lets.items()]]
    lines += [f"print {vector}" for vector in names.values()]
    lines += ["echo sizing-run-complete", ".endc", ".end", ""]
    return "\n".join(lines)


def point(log, inputs):
    """The figures of one operating point: output, spare, supply, the PTAT node and every device's drain current."""
    names, _ = op_names(inputs)
    values = spice.printed(log, list(names.values()))
    found = {key: values[vector.lower()] for key, vector in names.items() if key not in inputs.block.instances}
    found["ids"] = {key: values[vector.lower()] for key, vector in names.items() if key in inputs.block.instances}
    return found


def resistor_deck(kit, corner, item):
    nodes = " ".join(item.nodes)
    sizes = " ".join(f"{key}={value:g}" for key, value in item.params.items())
    return "\n".join([f"* {item.name} of {CELL} alone on {kit.name} at {corner.name}, 1 V across it",
                      spice.header(kit, corner, kit.vdd), "vground vss 0 0",
                      f"{item.name} {nodes} {item.model} {sizes}", f"vacross {item.nodes[0]} vss 1",
                      ".control", "op", "let resistance = -1/i(vacross)", "print resistance",
                      "echo sizing-run-complete", ".endc", ".end", ""])


def step_deck(inputs, corner, node, gate):
    lines = _bench(inputs, corner, inputs.kit.vdd, f"* {STEP_A * 1e9:g} nA step into {node} of {CELL} on "
                                                   f"{inputs.kit.name} at {corner.name}")
    lines += [f"istep 0 {INSTANCE}.{node} pulse(0 {STEP_A:g} {STEP_AT_S:g} {EDGE_S:g} {EDGE_S:g} 1 2)",
              "", ".control", f"save v({INSTANCE}.{gate})", "option method=gear",
              f"tran 1n {STOP_S:g} 0 1n", f"write step.raw v({INSTANCE}.{gate})",
              "echo sizing-run-complete", ".endc", ".end", ""]
    return "\n".join(lines)


def shift_deck(inputs, corner, node, gate):
    lines = _bench(inputs, corner, inputs.kit.vdd, f"* {gate} of {CELL} on {inputs.kit.name} at {corner.name} "
                                                   f"without and with {STEP_A * 1e9:g} nA into {node}")
    lines += [f"iinject 0 {INSTANCE}.{node} dc 0", "", ".control", "op", f"let without = v({INSTANCE}.{gate})",
              "print without", f"alter iinject dc = {STEP_A:g}", "op", f"let with = v({INSTANCE}.{gate})",
              "print with", "echo sizing-run-complete", ".endc", ".end", ""]
    return "\n".join(lines)


def startup_deck(kit, corner, vdd, bench, path):
    """The startup testbench with the corner's models at VDD and the block read from PATH. The testbench makes its
    own runs at 0.9 of VDD."""
    lines = bench.splitlines()
    ends = [k for k, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(lines) < 2 or len(ends) != 1:
        raise SizingError("the startup testbench must hold a title line and exactly one .endc")
    return "\n".join([lines[0], spice.header(kit, corner, vdd), f".include {Path(path).resolve()}",
                      *lines[1:ends[0]], "echo sizing-run-complete", *lines[ends[0]:], ""])


# cascode gates

# the core's copy in the gate decks, and the devices whose saturation bounds each gate
GATE_COPY = "g"
SINK, SINK_CASCODE, DRIVER, DRIVER_CASCODE = "xm7", "xm7c", "xm6", "xm6c"


def gate_ports(core):
    """(port of the NMOS cascode's gate, port of the PMOS cascode's gate) of the core."""
    return core.instances[SINK_CASCODE].nodes[1], core.instances[DRIVER_CASCODE].nodes[1]


def gate_vectors(inputs, copy=GATE_COPY):
    """{key: vector} of the core's operating point that the gate ranges need: vds and vdsat of the two cascodes
    and the devices below them, gm and gmb of the cascodes, their sources and the gate ports."""
    kit, core = inputs.kit, inputs.core
    found = {}
    for name in (SINK, SINK_CASCODE, DRIVER, DRIVER_CASCODE):
        model = core.instances[name].model
        found[f"vds_{name}"] = kit.param(f"x{copy}.{name}", model, "vds")
        found[f"vdsat_{name}"] = kit.param(f"x{copy}.{name}", model, kit.vdsat)
    for name in (SINK_CASCODE, DRIVER_CASCODE):
        model = core.instances[name].model
        found[f"gm_{name}"] = kit.param(f"x{copy}.{name}", model, "gm")
        found[f"gmb_{name}"] = kit.param(f"x{copy}.{name}", model, "gmb")
    found["source_n"] = f"v(x{copy}.{core.instances[SINK_CASCODE].nodes[2]})"
    found["source_p"] = f"v(x{copy}.{core.instances[DRIVER_CASCODE].nodes[2]})"
    found.update({port: f"v({port}_{copy})" for port in core.gates})
    return found


def _gate_bench(inputs, corner, what):
    kit, core, setup = inputs.kit, inputs.core, inputs.setup
    return [f"* {what} of {core.name} on {kit.name} at {corner.name}, {corner.vdd:g} V, "
            f"{setup.law[corner.name]:.4f} of tt", spice.header(kit, corner, corner.vdd),
            *spice._includes(core, setup), ""]


def gate_deck(inputs, corner):
    """The core as a follower at Vcm at the law's current of CORNER, with its ideal reference and the kit-device
    gate generator fed by ideal currents, as the sizing runs it."""
    setup = inputs.setup
    fraction = setup.law[corner.name]
    copy = GATE_COPY
    lines = _gate_bench(inputs, corner, "cascode gate operating point")
    lines += spice._copy(inputs.core, copy, f"out_{copy}", setup.iref_ua * 1e-6 * fraction, setup, fraction)
    lines += [f"vin_{copy} inp_{copy} 0 {setup.vcm:g}", "", ".control", "op"]
    lines += [f"print {vector}" for vector in gate_vectors(inputs).values()]
    lines += ["echo sizing-run-complete", ".endc", ".end", ""]
    return "\n".join(lines)


def gate_point(log, inputs):
    vectors = gate_vectors(inputs)
    values = spice.printed(log, list(vectors.values()))
    return {key: values[vector.lower()] for key, vector in vectors.items()}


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


# the four sweeps of the gate check: the gate port swept, the device whose saturation ends the range and which
# end it gives
GATE_SWEEPS = (("n", SINK, 0), ("n", SINK_CASCODE, 1), ("p", DRIVER_CASCODE, 0), ("p", DRIVER, 1))


def gate_sweep_deck(inputs, corner, op):
    """The second simulation of the gate ranges: the follower at Vcm with ideal gate voltages at the generator's
    values of OP. Each sweep moves one gate port either side of the generator's value and writes the swept
    device's vds and vdsat; ngspice puts the port back at its value after each sweep."""
    kit, core, setup = inputs.kit, inputs.core, inputs.setup
    fraction = setup.law[corner.name]
    ports = dict(zip("np", gate_ports(core)))
    lines = _gate_bench(inputs, corner, "cascode gate sweeps")
    copy = "c"
    gates = [f"{port}_{copy}" for port in core.gates]
    nodes = [f"inp_{copy}", f"out_{copy}", f"out_{copy}", f"vdd_{copy}", "0", f"nb_{copy}", *gates]
    lines += [f"vdd_{copy} vdd_{copy} 0 {{vdd}}",
              f"ib_{copy} vdd_{copy} nb_{copy} {setup.iref_ua * 1e-6 * fraction:.6e}",
              f"x{copy} {' '.join(nodes)} {core.name}", f"cl_{copy} out_{copy} 0 10p",
              f"vin_{copy} inp_{copy} 0 {setup.vcm:g}"]
    lines += [f"vg{port}_{copy} {port}_{copy} 0 {op[port]:.6f}" for port in core.gates]
    lines += ["", ".control"]
    for count, (side, device, _) in enumerate(GATE_SWEEPS):
        port = ports[side]
        low_end, high_end = max(op[port] - GATE_SWEEP_V, 0.0), min(op[port] + GATE_SWEEP_V, corner.vdd)
        model = core.instances[device].model
        vectors = [kit.param(f"x{copy}.{device}", model, key) for key in ("vds", kit.vdsat)]
        lines += [f"save {' '.join(vectors)}", f"dc vg{port}_{copy} {low_end:.4f} {high_end:.4f} {GATE_SWEEP_STEP_V:g}",
                  f"write gate{count}.raw {' '.join(vectors)}"]
    lines += ["echo sizing-run-complete", ".endc", ".end", ""]
    return "\n".join(lines)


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


def gate_sweep_ends(inputs, folder):
    """{(port, end): V} where the sweeps of the deck run in FOLDER cross vds = vdsat; end 0 is the low end."""
    kit, core = inputs.kit, inputs.core
    ports = dict(zip("np", gate_ports(core)))
    found = {}
    copy = "c"
    for count, (side, device, end) in enumerate(GATE_SWEEPS):
        model = core.instances[device].model
        # a DC sweep's raw file names a saved device parameter as a voltage
        vds, vdsat = (f"v({kit.param(f'x{copy}.{device}', model, key).lower()})" for key in ("vds", kit.vdsat))
        waves = spice.waves(Path(folder) / f"gate{count}.raw", [vds, vdsat])
        margin = np.abs(np.real(waves[vds])) - np.abs(np.real(waves[vdsat]))
        found[(ports[side], end)] = crossing(waves["axis"], margin)
    return found


def gate_agreement(ranges, ends):
    """{(port, end): (operating point, sweep, difference)} of each end of the ranges at one corner."""
    found = {}
    for key, swept in ends.items():
        port, end = key
        if port not in ranges:
            raise SizingError(f"no range of {port} to compare with its sweep")
        found[key] = (ranges[port][end], swept, ranges[port][end] - swept)
    return found


# runs

@dataclass(frozen=True)
class Inputs:
    kit: object
    corners: list
    setup: object
    steps: dict
    path: Path
    block: object
    core: object
    load: object
    loop: dict
    readings: tuple
    spread_limit: float | None
    generators: dict

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise SizingError(f"kit {self.kit.name}: the study needs corner {name}")


def read_inputs(root, name):
    """The committed inputs of one kit's study: corners, law, tolerance band, block, the core's diode and the loops."""
    root = Path(root)
    kit = find_kit(name)
    corners = kit.corners(root)
    setup = study.settings(root / "sizing" / f"law_{kit.name}.toml", corners)
    steps = tolerance(root / "sizing" / f"tolerance_{kit.name}.csv", corners)
    path = root / "netlist" / kit.name / "bias.spice"
    block = netlist.cell(path, kit, CELL, PORTS + tuple(setup.gates))
    core = netlist.read(root / "netlist" / kit.name / "opamp_core.spice", kit, setup.gates)
    load = core.instances["xmb"]
    if load.model != kit.nmos or load.nodes[0] != load.nodes[1]:
        raise SizingError(f"the core's xmb is not an {kit.nmos} diode, so it cannot stand in as the load")
    found = loop_file(root / "sizing" / f"bias_{kit.name}.toml", block, core.gates)
    return Inputs(kit, corners, setup, steps, path, block, core, load, found.loop, found.readings,
                  found.spread_limit, found.generators)


def run_op(inputs, corner, vdd, folder):
    return point(spice.run(inputs.kit, op_deck(inputs, corner, vdd), folder), inputs)


def run_resistor(inputs, folder):
    item = inputs.block.instances[inputs.loop["ptat"]["resistor"]]
    log = spice.run(inputs.kit, resistor_deck(inputs.kit, inputs.corner("tt"), item), folder)
    return spice.printed(log, ["resistance"])["resistance"]


def startup_names(names):
    """The printed readings of the startup testbench for the readings NAMES, run by run."""
    return [f"{name}_{run}_ua" for run in RUNS for name in names]


def run_startup(inputs, corner, bench, folder):
    deck = startup_deck(inputs.kit, corner, corner.vdd, bench, inputs.path)
    return spice.printed(spice.run(inputs.kit, deck, folder), [*startup_names(inputs.readings), "started"])


def run_step(inputs, corner, which, folder):
    node, gate = inputs.loop[which]["injection"], inputs.loop[which]["gate"]
    spice.run(inputs.kit, step_deck(inputs, corner, node, gate), folder)
    found = spice.waves(Path(folder) / "step.raw", [f"v({INSTANCE}.{gate})"])
    axis, wave = found["axis"], np.real(found[f"v({INSTANCE}.{gate})"])
    return {"overshoot_pct": overshoot(axis, wave, STEP_AT_S), "settling_s": settling(axis, wave, STEP_AT_S),
            "change_v": final_change(axis, wave, STEP_AT_S)}


def run_gate(inputs, corner, folder):
    return gate_point(spice.run(inputs.kit, gate_deck(inputs, corner), folder), inputs)


def run_gate_check(inputs, folder):
    """The gate ranges at tt from the operating point and from the sweeps: {(port, end): (op, sweep, difference)}."""
    corner = inputs.corner("tt")
    op = run_gate(inputs, corner, Path(folder) / "op")
    spice.run(inputs.kit, gate_sweep_deck(inputs, corner, op), Path(folder) / "sweep")
    ranges = gate_ranges(op, gate_ports(inputs.core), inputs.setup.vcm)
    return gate_agreement(ranges, gate_sweep_ends(inputs, Path(folder) / "sweep"))


def run_shift(inputs, which, folder):
    node, gate = inputs.loop[which]["injection"], inputs.loop[which]["gate"]
    log = spice.run(inputs.kit, shift_deck(inputs, inputs.corner("tt"), node, gate), folder)
    values = spice.printed(log, ["without", "with"])
    return values["with"] - values["without"]


def plan(inputs, bench, folder):
    """Every simulation of the study as (key, function, arguments), each in its own folder under FOLDER."""
    folder = Path(folder)
    kit = inputs.kit

    # the start-up runs take longest, so they go first
    jobs = [(("startup", name), run_startup, (inputs, inputs.corner(name), bench, folder / f"startup_{name}"))
            for name in STARTUP_CORNERS]
    jobs += [(("step", which, corner.name), run_step, (inputs, corner, which, folder / f"step_{which}_{corner.name}"))
             for which in LOOPS for corner in inputs.corners]
    for corner in inputs.corners:
        for scale in SUPPLIES:
            name = f"op_{corner.name}_{scale * kit.vdd:.2f}v".replace(".", "p")
            jobs.append((("op", corner.name, scale), run_op, (inputs, corner, scale * kit.vdd, folder / name)))
    jobs += [(("shift", which), run_shift, (inputs, which, folder / f"shift_{which}")) for which in LOOPS]
    jobs.append((("resistor",), run_resistor, (inputs, folder / "resistor")))
    if inputs.core.gates:
        jobs += [(("gate", corner.name), run_gate, (inputs, corner, folder / f"gate_{corner.name}"))
                 for corner in inputs.corners]
        jobs.append((("gate check",), run_gate_check, (inputs, folder / "gate_check")))
    return jobs


def run_all(inputs, bench, folder):
    """Every simulation of the study in parallel; returns {key: figures}."""
    with ThreadPoolExecutor(max_workers=study.jobs()) as pool:
        futures = [(key, pool.submit(function, *arguments)) for key, function, arguments in plan(inputs, bench, folder)]
        return {key: future.result() for key, future in futures}


# judgement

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


# report

def _size(value):
    # SKY130 netlists give sizes in um and SG13G2 netlists in metres, so a size under 1e-3 is in metres
    return f"{value * 1e6 if value < 1e-3 else value:g}"


def _current(amps):
    for scale, unit in ((1e-6, "uA"), (1e-9, "nA"), (1e-12, "pA")):
        if abs(amps) >= scale:
            return f"{amps / scale:.3f} {unit}"
    return f"{amps / 1e-15:.3f} fA"


def _opening(inputs, stamp):
    kit = inputs.kit
    title = {"sky130": "SKY130", "sg13g2": "SG13G2"}.get(kit.name, kit.name)
    return [f"# {title} bias block study", "",
            f"Generated by `make bias-study` on commit {stamp}. Edit the bias block (netlist/{kit.name}/bias.spice), "
            f"its loop file (sizing/bias_{kit.name}.toml) or the law (sizing/law_{kit.name}.toml) and run it again, "
            "rather than editing this file.", "",
            "The block sums a PTAT loop and a Vgs/R loop into nbias. We run it alone, with a copy of the core's "
            "nbias diode (xmb) as its load and the spare output sinking from the supply through an ammeter, so the "
            "output is the current the core's mirror sees. Every simulation has its own folder under "
            f"build/bias/{kit.name}.", ""] + _gate_ports_note(inputs)


def _gate_ports_note(inputs):
    gates = inputs.core.gates
    if not gates:
        return []
    return [f"The block also drives the core's cascode gates ({' and '.join(gates)}). In the core they drive gates "
            "only, so they are left open here, and the cascode gates section below judges their voltages.", ""]


def _branches_section(inputs, figures):
    kit = inputs.kit
    reference = figures["cases"][("tt", 1.0)]
    lines = ["## Branches", "",
             "Every transistor group of the block, named by the instance name before its trailing index, at tt "
             f"and {kit.vdd:g} V. A parallel group carries the sum of its devices' currents, a series chain the "
             "current of its first device, and a device with its drain on its source is a capacitor.", ""]
    rows = []
    for group in figures["groups"]:
        sizes = ", ".join(f"{_size(w)}/{_size(l)}" for w, l in group.sizes)
        flowing = current(group, reference["ids"])
        rows.append([group.name, group.model, sizes + (" (mixed)" if len(group.sizes) > 1 else ""), group.units,
                     group.arrangement, "none (capacitor)" if flowing is None else _current(flowing)])
    lines += [report._table(["group", "model", "W/L um", "units", "arrangement", "current at tt"], rows), ""]
    mixed = [group.name for group in figures["groups"] if len(group.sizes) > 1]
    if mixed:
        lines += [f"Groups {', '.join(mixed)} mix device sizes, so their ratios are not counts of units, a miss "
                  "against finding R31.", ""]
    else:
        lines += ["Every group repeats one device size, so every ratio in the block is a count of units "
                  "(finding R31).", ""]
    return lines


def _fractions_section(inputs, figures):
    kit, setup = inputs.kit, inputs.setup
    names = [corner.name for corner in inputs.corners]
    lines = ["## Fractions of tt", "",
             f"Each current is given as a fraction of its value at tt and {kit.vdd:g} V, beside the target law "
             f"(sizing/law_{kit.name}.toml) and the core's tolerance band at that corner "
             f"(sizing/tolerance_{kit.name}.csv). The band binds the current the core sees, which is the output, "
             "and only the output counts as a miss outside it. The spare output feeds a neighbouring block, for "
             "which the specification gives 10 uA nominal and no law, and its drain sits at the supply here, so "
             "its fraction also carries the supply's step. The supply current and the loop branches are shown to "
             "explain the mix of the two loops. Outside the band, each of these is marked as outside only.", ""]
    if inputs.generators:
        named = " and ".join(f"{device} for {port}" for port, device in inputs.generators.items())
        lines += [f"The cascode gate generators' currents ({named}) are among them. They set the gate voltages, "
                  "which the cascode gates section judges, so they are marked as outside only too.", ""]
    for scale in SUPPLIES:
        rows = [["law", *[f"{setup.law[name]:.3f}" for name in names]],
                ["band", *[f"{figures['bands'][name][0]:.3f} to {figures['bands'][name][1]:.3f}" for name in names]]]
        for label, values in figures["table"].items():
            rows.append([label, *[f"{values[(name, scale)]:.3f}"
                                  f"{mark(values[(name, scale)], figures['bands'][name], label in BINDING)}"
                                  for name in names]])
        lines += [f"At {scale * kit.vdd:.2f} V:", "", report._table(["current", *names], rows), ""]
    return lines


def extremes(values):
    """(strongest, weakest) key of VALUES, the same whatever their order."""
    ordered = sorted(values)
    return max(ordered, key=values.get), min(ordered, key=values.get)


def _spread_section(inputs, figures):
    kit, law, limit = inputs.kit, inputs.setup.law, inputs.spread_limit
    names = [corner.name for corner in inputs.corners]
    cases = figures["cases"]
    ratio = figures["ratio"]
    outputs = {name: cases[(name, 1.0)]["inb"] for name in names}
    strongest, weakest = extremes(outputs)
    opening = (f"The output's strongest-to-weakest ratio over the five corners at {kit.vdd:g} V is {ratio:.3f} "
               f"({strongest} over {weakest})")
    if limit is not None:
        lines = ["## Spread", "", f"{opening}, against a bound of {limit:g}{'' if ratio <= limit else ', a miss'}.",
                 ""]
    else:
        high, low = extremes(law)
        lines = ["## Spread", "",
                 f"{opening}, beside the law's own ratio of {law[high] / law[low]:.3f} ({law[high]:.3f} at {high} "
                 f"over {law[low]:.3f} at {low}). The {kit.name.upper()} core was sized at the law that a "
                 "kit-device reference gives (finding R29), so the ratio has no bound of its own, and the "
                 "tolerance band at each corner bounds the output instead.", ""]
    rows = [[name, f"{outputs[name] * 1e6:.3f}", f"{cases[(name, 1.0)]['ispare'] * 1e6:.3f}",
             f"{cases[(name, 1.0)]['idd'] * 1e6:.2f}"] for name in names]
    lines += [report._table(["corner", "output uA", "spare output uA", "supply uA"], rows), ""]
    return lines


def _supply_section(inputs, figures):
    kit, setup = inputs.kit, inputs.setup
    supply = figures["cases"][("tt", 1.0)]["idd"] * 1e6
    summed, difference = figures["sums"][("tt", 1.0)]
    (corner, scale), (_, worst) = max(figures["sums"].items(), key=lambda item: abs(item[1][1]))
    return ["## Supply current", "",
            f"At tt the block draws {supply:.2f} uA from its supply, the spare output included, against at most "
            f"{setup.bias_ua:g} uA{'' if supply <= setup.bias_ua else ', a miss'}. As a hand check we sum the "
            "drain currents of every device with its drain or source on vdd and the current in the spare "
            f"output's ammeter. At tt the sum is {summed * 1e6:.3f} uA, {difference * 100:+.3f} % from the "
            f"supply's current, and the largest difference over the {len(figures['sums'])} operating points is "
            f"{worst * 100:+.3f} % (at {corner}, {scale * kit.vdd:.2f} V), against {SUPPLY_AGREEMENT * 100:g} %. "
            "A branch left out of the sum would show here.", ""]


def _startup_section(inputs, figures):
    kit = inputs.kit
    floor_values = figures["floors"]
    lines = ["## Start-up", "",
             f"The startup testbench ramps the supply from every node at 0 V to {kit.vdd:g} V, once in 1 us and once "
             f"in 1 ms (the fast and slow runs), and then the same two ramps to {LOW_SUPPLY * kit.vdd:.2f} V, "
             f"{LOW_SUPPLY:g} of the supply (the fast low and slow low runs). We run it at "
             f"{', '.join(STARTUP_CORNERS[:-1])} and {STARTUP_CORNERS[-1]}. It reads a copy of the output, the "
             "spare output and each loop's current through a probe PMOS on its gate"
             f"{', and a copy of each cascode gate generator' if inputs.core.gates else ''}, 20 us after each "
             "ramp. Started is 1 when every reading of all four runs is at least its floor, and a reading under "
             "its floor is marked.", ""]
    rows = []
    for corner, found in figures["startups"].items():
        for run in RUNS:
            cells = []
            for name in inputs.readings:
                reading = found[f"{name}_{run}_ua"]
                cells.append(f"{reading:.3f}{' (under)' if reading * 1e-6 < floor_values[name] else ''}")
            rows.append([corner, run.replace("_", " "), *cells])
    lines += [report._table(["corner", "run", *[f"{name} uA" for name in inputs.readings]], rows), ""]
    rows = [[corner, f"{found['started']:g}{'' if found['started'] == 1 else ' (miss)'}"]
            for corner, found in figures["startups"].items()]
    lines += [report._table(["corner", "started"], rows), ""]

    lines += [f"The testbench's floors are half of its readings at tt and {kit.vdd:g} V in the fast run, which the "
              f"study reads again (a floor more than {FLOOR_AGREEMENT * 100:g} % off is a miss):", ""]
    tt_run = figures["startups"]["tt"]
    rows = [[name, f"{tt_run[f'{name}_fast_ua']:.3f}", f"{floor_values[name] * 1e6:.3f}"]
            for name in inputs.readings]
    lines += [report._table(["reading", f"at tt, {kit.vdd:g} V, uA", "floor uA"], rows), ""]

    ptat, vgs_r = inputs.loop["ptat"], inputs.loop["vgs_r"]
    names = [corner.name for corner in inputs.corners]
    lines += [f"Once its loop runs, each start-up's pull-up chain carries this share of the loop's branch current "
              f"({ptat['branch']} for the PTAT loop, {vgs_r['branch']} for the Vgs/R loop), which must stay under "
              f"{STARTUP_SHARE_LIMIT * 100:g} %:", ""]
    rows = []
    for which in LOOPS:
        for scale in SUPPLIES:
            rows.append([LOOP_NAMES[which], f"{scale * kit.vdd:.2f}"]
                        + [f"{figures['shares'][(which, name, scale)] * 100:.2f}"
                           f"{'' if figures['shares'][(which, name, scale)] < STARTUP_SHARE_LIMIT else ' (miss)'}"
                           for name in names])
    lines += [report._table(["loop", "supply V", *[f"{name} %" for name in names]], rows), ""]
    return lines


def _ptat_section(inputs, figures):
    kit = inputs.kit
    ptat = inputs.loop["ptat"]
    cases = figures["cases"]
    lines = ["## PTAT voltage", "",
             f"The voltage across R1 ({ptat['resistor']}, on node {ptat['node']}) is I_PTAT R1, which should be "
             "proportional to absolute temperature at every process corner. We divide it by the corner's "
             f"temperature in kelvin, at {kit.vdd:g} V.", ""]
    rows = [[corner.name, f"{corner.temp:g}", f"{cases[(corner.name, 1.0)]['vnode'] * 1e3:.2f}",
             f"{figures['per_kelvin'][corner.name] * 1e6:.2f}"] for corner in inputs.corners]
    verdict = "" if figures["ptat_spread"] <= PTAT_SPREAD_LIMIT else ", a miss"
    lines += [report._table(["corner", "temperature C", "I_PTAT R1 mV", "I_PTAT R1 / T uV/K"], rows), "",
              f"The spread (largest over smallest, less 1) is {figures['ptat_spread'] * 100:.1f} %, against "
              f"{PTAT_SPREAD_LIMIT * 100:g} % for finding R16{verdict}.", ""]
    return lines


def _hand_section(inputs, figures):
    ptat = inputs.loop["ptat"]
    hand = figures["hand"]
    verdict = "" if HAND_LOW <= hand["ratio"] <= HAND_HIGH else " (miss)"
    lines = ["## PTAT hand check", "",
             "With the wide device's bulk on vss, the weak-inversion current through R1 is Vt ln(K) / R1. K is "
             f"the units of {ptat['wide']} over those of {ptat['unit']}, counted from the netlist, and R1 is read "
             f"from a second simulation of the {ptat['resistor']} instance alone at tt with 1 V across it. "
             "Moderate inversion raises the simulated current above the formula, so the ratio must lie within "
             f"{HAND_LOW:g} to {HAND_HIGH:g}.", ""]
    rows = [["K", f"{hand['k']:g}"], ["R1 (kOhm)", f"{hand['r1'] / 1e3:.3f}"],
            [f"Vt at {HAND_TEMP_C:g} C (mV)", f"{hand['vt'] * 1e3:.3f}"],
            ["Vt ln(K) / R1 (uA)", f"{hand['hand'] * 1e6:.4f}"],
            [f"current through R1, the sum of {ptat['wide']} (uA)", f"{hand['simulated'] * 1e6:.4f}"],
            ["simulated over hand", f"{hand['ratio']:.3f}{verdict}"],
            [f"Vgs of {ptat['unit']} less Vgs of {ptat['wide']} (mV)", f"{hand['dvgs'] * 1e3:.3f}"],
            ["that over Vt ln(K)", f"{hand['dvgs_ratio']:.3f}"]]
    lines += [report._table(["quantity", "value"], rows), ""]
    return lines


def _stability_section(inputs, figures):
    kit = inputs.kit
    names = [corner.name for corner in inputs.corners]
    ptat, vgs_r = inputs.loop["ptat"], inputs.loop["vgs_r"]
    lines = ["## Loop stability", "",
             f"A current step of {STEP_A * 1e9:g} nA with 1 ns edges is injected at {STEP_AT_S * 1e6:g} us into "
             f"each loop's injection node ({ptat['injection']} for the PTAT loop, {vgs_r['injection']} for the "
             f"Vgs/R loop), and we read the loop's PMOS gate ({ptat['gate']}, {vgs_r['gate']}) at {kit.vdd:g} V. "
             "The overshoot is in % of the final change, and the settling time is the last time after the step "
             f"that the gate lay more than {SETTLE_BAND * 100:g} % of that change from its final value. An "
             f"overshoot over {OVERSHOOT_LIMIT_PCT:g} %, about 45 deg of phase margin for a second-order loop, is "
             "a miss.", ""]
    rows = []
    for name in names:
        row = [name]
        for which in LOOPS:
            found = figures["responses"][(which, name)]
            verdict = "" if found["overshoot_pct"] <= OVERSHOOT_LIMIT_PCT else " (miss)"
            row += [f"{found['change_v'] * 1e3:+.3f}", f"{found['overshoot_pct']:.1f}{verdict}",
                    f"{found['settling_s'] * 1e9:.0f}"]
        rows.append(row)
    header = ["corner"]
    for which in LOOPS:
        header += [f"{LOOP_NAMES[which]} change mV", f"{LOOP_NAMES[which]} overshoot %",
                   f"{LOOP_NAMES[which]} settling ns"]
    lines += [report._table(header, rows), "",
              "As a second simulation, two DC operating points at tt without and with the same current into the "
              f"node must give the transient's final change within {STEP_AGREEMENT * 100:g} %.", ""]
    rows = []
    for which in LOOPS:
        transient, dc, difference = figures["shifts"][which]
        verdict = "" if abs(difference) <= STEP_AGREEMENT else " (miss)"
        rows.append([LOOP_NAMES[which], f"{transient * 1e3:+.4f}", f"{dc * 1e3:+.4f}",
                     f"{difference * 100:+.2f}{verdict}"])
    lines += [report._table(["loop", "transient change mV", "DC change mV", "difference %"], rows), ""]
    return lines


def _gates_section(inputs, figures):
    if not inputs.core.gates:
        return []
    kit, setup, gates = inputs.kit, inputs.setup, figures["gates"]
    nport, pport = gate_ports(inputs.core)
    lines = ["## Cascode gates", "",
             f"The core's cascodes {SINK_CASCODE} (gate {nport}) and {DRIVER_CASCODE} (gate {pport}) and the devices "
             f"under them, {SINK} and {DRIVER}, must stay saturated with the follower at Vcm = {setup.vcm:g} V, "
             "where the saturation row judges the core. Whether the tracking window then holds the slew step with "
             "50 mV at each end is judged on the block's own gate voltages by `make sizing BIAS=real`, in the "
             "SG13G2 sizing report's section on the bias block. "
             "We work out the range of each gate voltage that allows this from one operating point of the core at "
             "each corner, a follower at Vcm at the law's current, with its ideal reference and the kit-device gate "
             "generator fed by ideal currents, as the sizing runs it. A cascode carries a fixed current, so its "
             "source follows its gate by 1/n, with n = 1 + gmb/gm of that cascode. V(s7) and V(s6) are the sources "
             f"of {SINK_CASCODE} and {DRIVER_CASCODE}, and Vout is the output at Vcm.", ""]
    rows = [[f"lowest {nport}", f"{nport} - n7c (vds7 - vdsat7)", f"{SINK} leaves saturation"],
            [f"highest {nport}", f"{nport} + n7c (Vout - vdsat7c - V(s7))", f"{SINK_CASCODE} leaves saturation"],
            [f"lowest {pport}", f"{pport} - n6c (V(s6) - Vout - |vdsat6c|)", f"{DRIVER_CASCODE} leaves saturation"],
            [f"highest {pport}", f"{pport} + n6c (|vds6| - |vdsat6|)", f"{DRIVER} leaves saturation"]]
    lines += [report._table(["end", "from the operating point", "where"], rows), ""]
    lines += [f"The block's gate voltages are read at {kit.vdd:g} V from its own operating point, with the "
              "generator's voltage in the core's bench beside them. A block gate voltage outside its range at any "
              "corner is a miss.", ""]
    rows = []
    for corner in inputs.corners:
        for port in (nport, pport):
            key = (corner.name, port)
            lowest, highest = gates["ranges"][key]
            value = gates["voltages"][key]
            margin = min(value - lowest, highest - value)
            verdict = "" if lowest <= value <= highest else " (miss)"
            rows.append([corner.name, port, f"{value:.3f}{verdict}", f"{gates['generator'][key]:.3f}",
                         f"{lowest:.3f}", f"{highest:.3f}", f"{margin * 1e3:+.1f}"])
    lines += [report._table(["corner", "gate", "block V", "generator in the core's bench V", "lowest V",
                             "highest V", "margin mV"], rows), ""]
    corner, port, margin = gates["least"]
    lines += [f"The block's gate voltage nearest an end of its range, or furthest outside, is {port} at {corner} "
              f"({margin * 1e3:+.1f} mV).", ""]
    lines += ["As a second simulation at tt, each gate of the core's bench is driven by an ideal source at the "
              f"generator's voltage and swept {GATE_SWEEP_V:g} V either side of it in "
              f"{GATE_SWEEP_STEP_V * 1e3:g} mV steps, with the follower's input at Vcm. The end of the range is "
              "where the device's vds - "
              f"vdsat crosses 0, and the two must agree within {GATE_AGREEMENT_V * 1e3:g} mV. The sweep's range "
              "differs a little, because n itself moves along the sweep.", ""]
    rows = []
    for (port, end), (op, swept, difference) in sorted(gates["check"].items()):
        verdict = "" if abs(difference) <= GATE_AGREEMENT_V else " (miss)"
        rows.append([f"{('lowest', 'highest')[end]} {port}", f"{op:.4f}", f"{swept:.4f}",
                     f"{difference * 1e3:+.1f}{verdict}"])
    lines += [report._table(["end", "operating point V", "sweep V", "difference mV"], rows), ""]
    return lines


def _misses_section(figures):
    lines = ["## Misses", ""]
    lines += [f"- {line}" for line in figures["misses"]] or ["None."]
    lines.append("")
    return lines


def write(inputs, figures, stamp):
    lines = _opening(inputs, stamp)
    lines += _branches_section(inputs, figures)
    lines += _fractions_section(inputs, figures)
    lines += _spread_section(inputs, figures)
    lines += _supply_section(inputs, figures)
    lines += _startup_section(inputs, figures)
    lines += _gates_section(inputs, figures)
    lines += _ptat_section(inputs, figures)
    lines += _hand_section(inputs, figures)
    lines += _stability_section(inputs, figures)
    lines += _misses_section(figures)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.bias", description="Study a kit's bias block alone.")
    parser.add_argument("kit")
    parser.add_argument("--root", default=str(ROOT))
    arguments = parser.parse_args(argv)
    root = Path(arguments.root)
    output = Path("doc", f"bias_{arguments.kit}.md")
    started = monotonic()
    try:
        inputs = read_inputs(root, arguments.kit)
        bench = root / "build" / inputs.kit.name / "bench" / "startup.spice"
        if not bench.is_file():
            raise SizingError(f"the startup testbench {bench} does not exist; make {inputs.kit.name} writes it")
        stamp = commit(root, GENERATED)
        results = run_all(inputs, bench.read_text(), root / "build" / "bias" / inputs.kit.name)
        figures = judge(inputs, results, bench.read_text())
        text = write(inputs, figures, stamp)
    except SizingError as error:
        print(f"bias: {error}", file=sys.stderr)
        return 1
    (root / output).write_text(text)
    print(f"bias: wrote {output} in {monotonic() - started:.0f} s; {len(figures['misses'])} miss(es)")
    for line in figures["misses"]:
        print(f"  miss: {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
