"""Committed inputs of a kit's bias study: the block and its transistor groups, its loop file, the core's law and
tolerance band."""

import csv
import re
from dataclasses import dataclass
from pathlib import Path

from .. import netlist, study
from ..kits import SizingError, kit as find_kit, read_toml
from .constants import CELL, DEVICE_ROLES, LOOPS, PORTS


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
