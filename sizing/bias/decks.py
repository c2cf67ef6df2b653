"""The ngspice decks of the study: the block alone on the core's nbias diode, the startup testbench and the core's
cascode gate benches."""

from pathlib import Path

from .. import spice
from ..kits import SizingError
from .constants import (CELL, DRIVER, DRIVER_CASCODE, EDGE_S, GATE_COPY, GATE_SWEEPS, GATE_SWEEP_STEP_V, GATE_SWEEP_V,
                        INSTANCE, SINK, SINK_CASCODE, STEP_A, STEP_AT_S, STOP_S)
from .inputs import _index, stem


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
