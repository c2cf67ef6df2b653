"""The sizing runs: every case of the report, each in its own run folder, and the rows judged on each."""

import math
import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import hand, measure, spice
from .kits import SizingError, read_toml

STEPS = (1, 2, 3, 4, 5)
SAMPLES = 40


@dataclass(frozen=True)
class Settings:
    law: dict
    vcm: float
    iref_ua: float
    bias_ua: float
    gates: dict = field(default_factory=dict)
    # the bias block's netlist, which feeds nbias in place of the ideal reference
    bias: Path | None = None


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def settings(path, corners):
    """The committed inputs of one kit: the law as fractions of tt at every corner, Vcm and the reference current."""
    path = Path(path)
    table = read_toml(path, "law file")
    law = table.get("law", {})
    names = [corner.name for corner in corners]
    if sorted(law) != sorted(names):
        raise SizingError(f"{path}: the law must give exactly the corners {', '.join(names)}")
    if law["tt"] != 1.0 or any(not _number(value) or value <= 0 for value in law.values()):
        raise SizingError(f"{path}: the law gives positive fractions of tt, and 1 at tt")
    bench = table.get("bench", {})
    for key in ("vcm", "iref_ua", "bias_ua"):
        if not _number(bench.get(key)):
            raise SizingError(f"{path}: [bench] has no number {key}")
    gates = table.get("gates", {})
    for port, current in gates.items():
        if not _number(current) or current == 0:
            raise SizingError(f"{path}: [gates] {port} needs a current in uA other than 0")
    if bench["bias_ua"] < bench["iref_ua"] + sum(abs(current) for current in gates.values()):
        raise SizingError(f"{path}: bias_ua must cover the reference and the gate currents")
    return Settings({name: float(law[name]) for name in names}, float(bench["vcm"]), float(bench["iref_ua"]),
                    float(bench["bias_ua"]), {port: float(current) for port, current in gates.items()})


def attempts(path):
    """The recorded attempts at the misses, [{change, result}], or none where the file does not exist."""
    path = Path(path)
    if not path.exists():
        return []
    found = read_toml(path, "attempt list").get("attempt", [])
    if not isinstance(found, list) or not all(isinstance(item, dict) for item in found):
        raise SizingError(f"{path}: attempt must be a list of [[attempt]] tables")
    for item in found:
        if not isinstance(item.get("change"), str) or not isinstance(item.get("result"), str):
            raise SizingError(f"{path}: every [[attempt]] needs a change and a result")
    return found


def jobs():
    """ngspice runs at a time: HOWLGEN_JOBS, or the cores that this process may run on (taskset narrows them)."""
    return max(1, int(os.environ.get("HOWLGEN_JOBS", len(os.sched_getaffinity(0)))))


def probe_gain(folder, copy):
    """(frequency, loop gain) from the raw files of the probe's two runs in FOLDER, on the bench copy COPY."""
    voltage = spice.waves(Path(folder) / spice.VOLTAGE_RAW, [f"v(out_{copy})", f"v(inn_{copy})"])
    current = spice.waves(Path(folder) / spice.CURRENT_RAW, [f"i(vpr_{copy})"])
    return measure.probe_loop((voltage["axis"], voltage[f"v(out_{copy})"], voltage[f"v(inn_{copy})"]),
                              (current["axis"], current[f"i(vpr_{copy})"]))


def inductor_gain(folder, copy):
    """(frequency, loop gain) of the loop broken by the inductor, -v(out)/v(inn), from its raw file in FOLDER."""
    broken = spice.waves(Path(folder) / spice.INDUCTOR_RAW, [f"v(out_{copy})", f"v(inn_{copy})"])
    return broken["axis"], -broken[f"v(out_{copy})"] / broken[f"v(inn_{copy})"]


def passives(kit, core, values):
    """(Cc, Rz) from the VALUES that the bench printed: Cc as the sum of its units, and Rz as its units in
    parallel, each unit the sum of its parts. A unit that is not positive raises SizingError naming it."""
    capacitors = dict(zip(core.units["xcc"], (values[vector.lower()] for vector in spice.cap_vectors(kit, core))))
    resistors = dict(zip(core.units["xrz"], (sum(values[vector.lower()] for vector in parts)
                                             for parts in spice.res_vectors(kit, core))))
    for name, value in {**capacitors, **resistors}.items():
        if value <= 0:
            raise SizingError(f"ngspice gave {name} of {core.name} a value of {value:g}, which is not positive")
    cc = sum(capacitors.values())
    rz = 1 / sum(1 / value for value in resistors.values()) if len(resistors) > 1 else sum(resistors.values())
    return cc, rz


def evaluate(kit, core, corner, vdd, fraction, setup, folder, window=True, inductor=False):
    """Every figure of one case: the core at CORNER and VDD with the bias current at FRACTION of tt, and with
    INDUCTOR the loop broken by an inductor as a second simulation."""
    folder = Path(folder)
    deck = spice.bench(kit, core, corner, vdd, fraction, setup)
    log = spice.run(kit, deck, folder / "bench")
    transistors = core.transistors(kit)
    names = [kit.param(f"xl.{name}", item.model, key).lower()
             for name, item in transistors.items() for key in spice.OP_PARAMS + (kit.vdsat,)]
    values = spice.printed(log, names + spice.passive_vectors(kit, core) + ["i(vdd_l)"])
    op = {}
    for name, item in transistors.items():
        op[name] = {key: values[kit.param(f"xl.{name}", item.model, key).lower()] for key in spice.OP_PARAMS}
        op[name]["vdsat"] = values[kit.param(f"xl.{name}", item.model, kit.vdsat).lower()]
    idd = -values["i(vdd_l)"]
    if setup.bias is None:
        # the reference and the gate currents flow from the bench's supply; the rest of the bias block is added
        idd += (setup.bias_ua - setup.iref_ua - sum(map(abs, setup.gates.values()))) * 1e-6 * fraction
    cc, rz = passives(kit, core, values)
    figures = {"corner": corner.name, "vdd": vdd, "fraction": fraction, "op": op, "cc": cc, "rz": rz,
               "idd_ua": idd * 1e6, "power_mw": idd * vdd * 1e3}
    figures["reference_ua"] = abs(op["xmb"]["id"]) * 1e6
    figures["sat_margin_mv"] = min(abs(item["vds"]) - abs(item["vdsat"]) for item in op.values()) * 1e3
    figures["sat_device"] = min(op, key=lambda name: abs(op[name]["vds"]) - abs(op[name]["vdsat"]))

    figures.update(measure.loop(*probe_gain(folder / "bench", "l")))
    ac = spice.waves(folder / "bench" / spice.VOLTAGE_RAW, ["v(out_c)"])
    figures["cmrr_db"] = measure.cmrr(ac["axis"], ac["v(out_c)"])
    if inductor:
        spice.run(kit, spice.inductor(kit, core, corner, vdd, fraction, setup), folder / "inductor")
        figures["inductor"] = measure.loop(*inductor_gain(folder / "inductor", "l"))
    tran = spice.waves(folder / "bench" / "tran.raw", ["v(out_s)"])
    fall, rise = spice.FALL_AT_US * 1e-6, spice.RISE_AT_US * 1e-6
    figures["sr_fall"] = measure.slew(tran["axis"], tran["v(out_s)"], fall - 5e-9, rise - 5e-9)
    figures["sr_rise"] = measure.slew(tran["axis"], tran["v(out_s)"], rise - 5e-9, spice.STOP_US * 1e-6)
    figures["predicted"] = hand.predicted(op, figures["cc"], figures["rz"], vdd)

    if window:
        deck = spice.sweep(kit, core, corner, vdd, fraction, setup)
        spice.run(kit, deck, folder / "sweep")
        vectors = [kit.param(f"xw.{name}", item.model, key).lower()
                   for name, item in transistors.items() for key in ("vds", kit.vdsat)]
        dc = spice.waves(folder / "sweep" / "dc.raw", ["v(inp_w)", "v(out_w)", *[f"v({name})" for name in vectors]],
                         axis=False)
        vin = dc["v(inp_w)"]

        def second_sweep(spans):
            deck = spice.confirm_deck(kit, core, corner, vdd, fraction, setup, spans)
            spice.run(kit, deck, folder / "confirm")
            return [tuple(spice.waves(folder / "confirm" / f"confirm{count}.raw", ["v(inp_w)", "v(out_w)"],
                                      axis=False).values()) for count in range(len(spans))]

        first = measure.window(vin, dc["v(out_w)"], setup.vcm)
        try:
            figures["window"], figures["window_glitches"] = measure.confirm_window(
                first, second_sweep, (0.0, vdd), step=spice.SWEEP_STEP_V)
        except SizingError as error:
            raise SizingError(f"{corner.name} at {vdd:g} V: {error}") from None
        margins = {name: np.abs(dc["v(" + kit.param(f"xw.{name}", item.model, "vds").lower() + ")"])
                   - np.abs(dc["v(" + kit.param(f"xw.{name}", item.model, kit.vdsat).lower() + ")"])
                   for name, item in transistors.items()}
        figures["saturated"] = measure.saturated_range(vin, margins, setup.vcm)
        figures["step_margins"] = measure.step_margins(figures["window"], setup.vcm, spice.STEP_V)
        figures["step_fits"] = measure.step_fits(figures["window"], setup.vcm, spice.STEP_V)
        figures["vcm_saturated"] = measure.inside(figures["saturated"], setup.vcm)
    return figures


def rows(figures, bounds):
    """{figure: (value, holds)} of every row that a case is judged on, BOUNDS as the kit's bounds() gives them."""
    judged = {}
    for name, (sense, limit) in bounds.items():
        value = figures[name]
        judged[name] = (value, value >= limit if sense == "min" else value <= limit)
    if "window" in figures:
        judged["vcm_saturated"] = (figures["vcm_saturated"], figures["vcm_saturated"])
        judged["step_fits"] = (figures["step_fits"], figures["step_fits"])
    return judged


def holds(figures, bounds):
    return all(ok for _, ok in rows(figures, bounds).values())


def run_cases(kit, core, setup, cases, folder):
    """Evaluate CASES, a list of (key, corner, vdd, fraction, window), in parallel; returns {key: figures}. The case
    keyed tt runs the inductor loop as well."""
    folder = Path(folder)

    def one(case):
        key, corner, vdd, fraction, window = case
        return key, evaluate(kit, core, corner, vdd, fraction, setup, folder / key, window, inductor=key == "tt")

    with ThreadPoolExecutor(max_workers=jobs()) as pool:
        return dict(pool.map(one, cases))


def mismatch(kit, core, corner, setup, folder, samples=SAMPLES):
    """CMRR of each of SAMPLES fixed-seed mismatch samples at CORNER; seeds run from 1."""
    folder = Path(folder)

    def one(seed):
        deck = spice.cmrr_deck(kit, core, corner, corner.vdd, setup.law[corner.name], setup, seed)
        log = spice.run(kit, deck, folder / f"seed{seed}")
        return seed, spice.printed(log, ["cmrr_db"])["cmrr_db"]

    with ThreadPoolExecutor(max_workers=jobs()) as pool:
        return dict(pool.map(one, range(1, samples + 1)))
