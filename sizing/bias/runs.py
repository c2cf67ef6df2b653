"""Every simulation of the study, each in its own folder, run in parallel and read back."""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .. import spice, study
from .constants import GATE_SWEEPS, INSTANCE, LOOPS, RUNS, STARTUP_CORNERS, STEP_AT_S, SUPPLIES
from .decks import (gate_deck, gate_ports, gate_sweep_deck, gate_vectors, op_deck, op_names, resistor_deck, shift_deck,
                    startup_deck, step_deck)
from .figures import crossing, final_change, gate_agreement, gate_ranges, overshoot, settling


# logs and raw files

def point(log, inputs):
    """The figures of one operating point: output, spare, supply, the PTAT node and every device's drain current."""
    names, _ = op_names(inputs)
    values = spice.printed(log, list(names.values()))
    found = {key: values[vector.lower()] for key, vector in names.items() if key not in inputs.block.instances}
    found["ids"] = {key: values[vector.lower()] for key, vector in names.items() if key in inputs.block.instances}
    return found


def gate_point(log, inputs):
    vectors = gate_vectors(inputs)
    values = spice.printed(log, list(vectors.values()))
    return {key: values[vector.lower()] for key, vector in vectors.items()}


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


# runs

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
