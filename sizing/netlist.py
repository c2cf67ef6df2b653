"""The core netlist as the sizing reads it: its ports, and each instance with its model, nodes and sizes."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from .kits import SizingError

PORTS = ("inp", "inn", "out", "vdd", "vss", "nbias")
ROLES = ("xm1", "xm2", "xm3", "xm4", "xm5", "xm6", "xm7", "xmb", "xrz", "xcc")
# passives that may be drawn as equal units in parallel, ROLE1 .. ROLEn, in place of one instance ROLE
UNIT_ROLES = ("xrz", "xcc")
# cascodes of the second stage, between M6 and out and between out and M7
CASCODES = ("xm6c", "xm7c")
GATES_CELL = "cascode_gates"
GATES_FILE = "cascode_gates.spice"
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    params: dict = field(default_factory=dict)


@dataclass
class Core:
    path: Path
    name: str
    ports: list
    instances: dict
    gates: tuple = ()
    generator: object = None
    # {role: its instance names} of each role in UNIT_ROLES, in the order of their numbers
    units: dict = field(default_factory=dict)

    def transistors(self, kit):
        return {name: item for name, item in self.instances.items() if item.model in (kit.nmos, kit.pmos)}


def number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not found:
        raise ValueError(f"'{text}' is not a number")
    return float(found[1]) * SCALES.get(found[2] or "", 1.0)


def read(path, kit, gates=(), cell="opamp_core"):
    """Read subcircuit CELL of PATH, whose devices must be the kit's, with every role of the core present.

    GATES names the core's cascode gate ports, which follow nbias. Their generator, subcircuit cascode_gates
    (ports vdd vss and the same gate ports), is read from cascode_gates.spice beside the core.
    """
    gates = tuple(gates)
    core = _subcircuit(path, kit, cell, list(PORTS) + list(gates))
    core.units = {role: units(path, cell, core.instances, role) for role in UNIT_ROLES}
    missing = [role for role in ROLES if role not in core.instances and not core.units.get(role)]
    if missing:
        raise SizingError(f"{path}: {cell} has no instance {', '.join(missing)}")
    if gates:
        for role in CASCODES:
            if role not in core.instances:
                raise SizingError(f"{path}: {cell} has cascode gate ports but no instance {role}")
            if core.instances[role].nodes[1] not in gates:
                raise SizingError(f"{path}: the gate of {role} is not one of the gate ports {' '.join(gates)}")
        core.gates = gates
        core.generator = _subcircuit(Path(path).parent / GATES_FILE, kit, GATES_CELL, ["vdd", "vss"] + list(gates))
    elif any(role in core.instances for role in CASCODES):
        raise SizingError(f"{path}: {cell} has cascodes but no gate ports")
    return core


def units(path, cell, instances, role):
    """The instances that make up ROLE: [ROLE] alone, or its units ROLE1 .. ROLEn in the order of their numbers,
    each with the nodes, model and sizes of ROLE1; an empty list where CELL has neither."""
    numbered = {}
    for name in instances:
        found = re.fullmatch(rf"{re.escape(role)}(\d+)", name)
        if found:
            numbered[name] = int(found[1])
    if not numbered:
        return [role] if role in instances else []
    if role in instances:
        listed = ", ".join(sorted(numbered, key=numbered.get))
        raise SizingError(f"{path}: {cell} has {role} beside its units {listed}; draw {role} one way")
    names = [f"{role}{count}" for count in range(1, len(numbered) + 1)]
    stray = sorted((name for name in numbered if name not in names), key=numbered.get)
    if stray:
        gap = next(name for name in names if name not in numbered)
        raise SizingError(f"{path}: the units of {role} in {cell} are not numbered from 1 without a gap: "
                          f"{stray[0]} is there but not {gap}")
    first = instances[names[0]]
    for name in names[1:]:
        item = instances[name]
        for what, mine, theirs in (("nodes", item.nodes, first.nodes), ("model", item.model, first.model),
                                   ("sizes", item.params, first.params)):
            if mine != theirs:
                raise SizingError(f"{path}: unit {name} of {role} has other {what} than {names[0]}")
    return names


def logical_lines(text, where):
    """(line number, line) of the SPICE TEXT with comments dropped and continuations joined; WHERE names the text in
    a message."""
    lines = []
    for count, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SizingError(f"{where}:{count}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((count, line))
    return lines


def parameters(words, where):
    """{key: value} of the key=value WORDS of an instance line; WHERE opens a message on a value that is no number."""
    params = {}
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            try:
                params[key.lower()] = number(value)
            except ValueError as error:
                raise SizingError(f"{where} {key}: {error}") from None
    return params


def cell(path, kit, name, ports):
    """Subcircuit NAME of PATH, whose ports must be PORTS and whose devices must be the kit's."""
    return _subcircuit(path, kit, name, list(ports))


def _subcircuit(path, kit, cell, ports):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"netlist {path} does not exist")
    lines = logical_lines(path.read_text(), path)

    core, inside = None, False
    for count, line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
            if inside:
                core = Core(path, cell, [word.lower() for word in words[2:]], {})
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x"):
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            params = parameters(words[1:], f"{path}:{count}:")
            if len(nodes) < 2:
                raise SizingError(f"{path}:{count}: instance {head} has no model")
            core.instances[head] = Instance(head, nodes[:-1], nodes[-1], params)
        elif inside:
            raise SizingError(f"{path}:{count}: unsupported line in {cell}: '{line}'")
    if core is None:
        raise SizingError(f"{path}: no subcircuit {cell}")
    if core.ports != ports:
        raise SizingError(f"{path}: {cell} has ports {' '.join(core.ports)}, not {' '.join(ports)}")
    known = {kit.nmos, kit.pmos, kit.cap, kit.res}
    for item in core.instances.values():
        if item.model not in known:
            raise SizingError(f"{path}: {item.name} uses {item.model}, which is not a device of kit {kit.name}")
        if item.model in (kit.nmos, kit.pmos):
            if item.params.get("w", 0) <= 0 or item.params.get("l", 0) <= 0:
                raise SizingError(f"{path}: transistor {item.name} needs a positive w and l")
            if item.params.get("m", 1) != round(item.params.get("m", 1)) or item.params.get("m", 1) < 1:
                raise SizingError(f"{path}: transistor {item.name} has m={item.params['m']:g}, not a whole count")
    return core
