"""ngspice decks of the sizing runs, one run a folder and one thread a run, and strict readers of what they print.

The bench deck holds three copies of the core, each in its own bench: the closed follower with Tian's probe in its
feedback path (operating point, supply current and loop gain), the follower with equal AC sources in series with both
inputs (CMRR) and the follower driven by the 0.3 V step (slew). The copies share only ground, so one model load
serves all three. The probe is run twice, with voltage and then current injection, and the loop gain is formed from
the two runs afterwards. The follower whose input is swept in 1 mV steps (tracking window and saturated range) runs
apart with tightened solver tolerances, and a second deck sweeps again about each end of the window with tighter ones
still. A follower whose loop is broken by a large inductor at the inverting gate is kept as a second simulation.
"""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
from spicelib import RawRead

from .kits import SizingError, pdk_root

STEP_V = 0.3
EDGE_NS = 1.0
FALL_AT_US = 0.2
RISE_AT_US = 1.4
STOP_US = 2.6
SWEEP_STEP_V = 1e-3
# The default reltol of 1e-3 accepts a Newton step of about a millivolt as converged, while a slope of 0.99 to 1.01
# on a 1 mV step needs the output to 10 uV, so single points fell out of the band (R42). The tighter set of the
# second sweeps fails to converge where the follower turns on (0.15 to 0.25 V on the SKY130 bias block at ss_cold),
# which the window sweep crosses and they do not.
SWEEP_TOLERANCES = "reltol=1e-4 vntol=1e-8"
CONFIRM_TOLERANCES = "reltol=1e-6 vntol=1e-9 abstol=1e-14"
FREQUENCIES = "dec 50 1 1g"
VOLTAGE_RAW = "loop_voltage.raw"
CURRENT_RAW = "loop_current.raw"
INDUCTOR_RAW = "inductor.raw"
OP_PARAMS = ("gm", "gmb", "gds", "id", "vds", "vgs", "vth", "cgg", "cdd", "cbd")
TIMEOUT_S = 600
VALUE = re.compile(r"^\s*([A-Za-z_@][\w.@()\[\]]*)\s*=\s*(\S+)\s*$")


def header(kit, corner, vdd, mismatch=False, seed=1):
    lines = kit.models(corner, mismatch)
    # The 1 TOhm shunts keep the node between Rz and Cc, which only the rppd model reaches at DC, from a singular
    # first iteration in every deck that holds the core.
    lines += [f".option seed={seed} rshunt=1e12", f".temp {corner.temp:g}", f".param vdd={vdd:g}"]
    return "\n".join(lines)


def _copy(core, copy, inverting, iref, setup, fraction):
    """One bench's supply, reference and core. On the ideal reference the cascode ports are driven by the kit-device
    generator, fed by ideal currents that stand in for the bias block's mirrors and scale with the law like the
    reference; on the bias block the block drives them itself."""
    gates = [f"{port}_{copy}" for port in core.gates]
    nodes = [f"inp_{copy}", inverting, f"out_{copy}", f"vdd_{copy}", "0", f"nb_{copy}", *gates]
    lines = [f"vdd_{copy} vdd_{copy} 0 {{vdd}}"]
    if setup.bias is not None:
        # the real block's spare output sinks from the bench's supply, so the supply current is the op-amp's own
        lines.append(" ".join([f"xb_{copy}", f"vdd_{copy}", "0", f"nb_{copy}", f"vdd_{copy}", *gates, "bias"]))
    else:
        lines.append(f"ib_{copy} vdd_{copy} nb_{copy} {iref:.6e}")
    lines += [f"x{copy} {' '.join(nodes)} {core.name}", f"cl_{copy} out_{copy} 0 10p"]
    if core.gates and setup.bias is None:
        lines.append(f"xg_{copy} vdd_{copy} 0 {' '.join(gates)} {core.generator.name}")
        for port in core.gates:
            current = setup.gates[port] * 1e-6 * fraction
            if current > 0:
                lines.append(f"ig_{port}_{copy} vdd_{copy} {port}_{copy} {current:.6e}")
            else:
                lines.append(f"ig_{port}_{copy} {port}_{copy} 0 {-current:.6e}")
    return lines


def _includes(core, setup):
    lines = [f".include {core.path.resolve()}"]
    if setup.bias is not None:
        lines.append(f".include {Path(setup.bias).resolve()}")
    elif core.generator is not None:
        lines.append(f".include {core.generator.path.resolve()}")
    return lines


def _title(kit, core, corner, vdd, fraction, what):
    return f"* {what} of {core.name} on {kit.name} at {corner.name}, {vdd:g} V, {fraction:.4f} of tt"


def probe(copy):
    """Tian's probe in the follower's feedback path: a zero-volt source from out to inn, and a current source into
    out. Both carry AC, and probe_runs turns one off for each run."""
    return [f"vpr_{copy} out_{copy} inn_{copy} dc 0 ac 1", f"ipr_{copy} 0 out_{copy} dc 0 ac 0"]


def probe_runs(copy, vectors=()):
    """The control lines of the probe's two AC runs, voltage injection and then current injection, each written to
    its own raw file; VECTORS are saved with the first run as well."""
    return [f"ac {FREQUENCIES}", f"write {VOLTAGE_RAW} v(out_{copy}) v(inn_{copy}) {' '.join(vectors)}".rstrip(),
            f"alter @vpr_{copy}[acmag]=0", f"alter @ipr_{copy}[acmag]=1",
            f"ac {FREQUENCIES}", f"write {CURRENT_RAW} i(vpr_{copy})"]


def bench(kit, core, corner, vdd, fraction, setup):
    """The three-copy deck of one operating case: operating point, loop gain, CMRR and slew."""
    iref, vcm = setup.iref_ua * 1e-6 * fraction, setup.vcm
    low, high = vcm - STEP_V / 2, vcm + STEP_V / 2
    lines = [_title(kit, core, corner, vdd, fraction, "benches"), header(kit, corner, vdd),
             *_includes(core, setup), ""]
    for copy, inverting in (("l", "inn_l"), ("c", "inn_c"), ("s", "out_s")):
        lines += _copy(core, copy, inverting, iref, setup, fraction)
    hold = RISE_AT_US - FALL_AT_US - EDGE_NS * 1e-3
    lines += [
        "* loop: closed follower with the probe from out to inn",
        f"vin_l inp_l 0 {vcm:g}", *probe("l"),
        "* cmrr: equal AC sources in series with both inputs",
        f"vcm_c cm_c 0 {vcm:g}", "vac_cp inp_c cm_c dc 0 ac 1", "vac_cn inn_c out_c dc 0 ac 1",
        "* slew: 0.3 V step centred on Vcm, falling then rising",
        f"vin_s inp_s 0 pulse({high:g} {low:g} {FALL_AT_US}u {EDGE_NS}n {EDGE_NS}n {hold:g}u 10u)",
        "* Gear integration: with the trapezoidal rule the SG13G2 slew copy at ss_cold rang at the numerical noise",
        "* level once settled and cut the time step to 23 ps, 30 times the run time for the same edges.",
        ".option method=gear",
        "", ".control", "op"]
    for name, item in core.transistors(kit).items():
        for key in OP_PARAMS + (kit.vdsat,):
            lines.append(f"print {kit.param(f'xl.{name}', item.model, key)}")
    lines += [f"print {vector}" for vector in passive_vectors(kit, core)]
    lines += ["print i(vdd_l)", *probe_runs("l", ["v(out_c)"]),
              f"tran 0.05n {STOP_US}u 0 0.1n", "write tran.raw v(out_s) v(inp_s)",
              "echo sizing-run-complete", ".endc", ".end", ""]
    return "\n".join(lines)


def cap_vectors(kit, core, copy="l"):
    """The ngspice vector of each unit of Cc in bench copy COPY."""
    return [kit.cap_value.format(path=f"x{copy}.{name}") for name in core.units["xcc"]]


def res_vectors(kit, core, copy="l"):
    """The ngspice vectors of each unit of Rz in bench copy COPY, one list a unit, whose parts are in series."""
    return [[template.format(path=f"x{copy}.{name}") for template in kit.res_value] for name in core.units["xrz"]]


def passive_vectors(kit, core, copy="l"):
    return cap_vectors(kit, core, copy) + [vector for unit in res_vectors(kit, core, copy) for vector in unit]


def inductor_break(copy):
    """A large inductor from out closes the loop at DC, and AC is injected at the inverting gate."""
    return [f"lfb_{copy} out_{copy} fb_{copy} 1e6", f"cfb_{copy} fb_{copy} 0 1",
            f"vac_{copy} fb_{copy} inn_{copy} dc 0 ac 1"]


def inductor_run(copy):
    return [f"ac {FREQUENCIES}", f"write {INDUCTOR_RAW} v(out_{copy}) v(inn_{copy})"]


def inductor(kit, core, corner, vdd, fraction, setup):
    """The follower whose loop is broken by a large inductor, with AC injected at the inverting gate: the second
    simulation of the loop gain. It drops the gate's load on the output, so it reads a little high."""
    iref = setup.iref_ua * 1e-6 * fraction
    lines = [_title(kit, core, corner, vdd, fraction, "inductor loop"), header(kit, corner, vdd),
             *_includes(core, setup), ""]
    lines += _copy(core, "l", "inn_l", iref, setup, fraction)
    lines += [f"vin_l inp_l 0 {setup.vcm:g}", *inductor_break("l"), "", ".control", *inductor_run("l"),
              "echo sizing-run-complete", ".endc", ".end", ""]
    return "\n".join(lines)


def _swept(kit, core, corner, vdd, fraction, setup, what, tolerances):
    iref = setup.iref_ua * 1e-6 * fraction
    lines = [_title(kit, core, corner, vdd, fraction, what), header(kit, corner, vdd), f".option {tolerances}",
             *_includes(core, setup), ""]
    return lines + _copy(core, "w", "out_w", iref, setup, fraction) + [f"vin_w inp_w 0 {setup.vcm:g}", ""]


def sweep(kit, core, corner, vdd, fraction, setup):
    """The follower with its input swept over the supply in 1 mV steps, every transistor's vds and vdsat saved.

    This runs on its own: on SKY130 ngspice falls back to gmin stepping at most points of the sweep, which would be
    paid by every copy of the other benches if they shared the run.
    """
    vectors = ["v(inp_w)", "v(out_w)"]
    for name, item in core.transistors(kit).items():
        vectors += [kit.param(f"xw.{name}", item.model, key) for key in ("vds", kit.vdsat)]
    lines = _swept(kit, core, corner, vdd, fraction, setup, "window sweep", SWEEP_TOLERANCES)
    lines += [".control", "save " + " ".join(vectors),
              f"dc vin_w 0 {vdd:g} {SWEEP_STEP_V:g}", "write dc.raw " + " ".join(vectors),
              "echo sizing-run-complete", ".endc", ".end", ""]
    return "\n".join(lines)


def confirm_deck(kit, core, corner, vdd, fraction, setup, spans):
    """The window sweep again over each of SPANS, (low, high) in V, in 1 mV steps with tighter tolerances; span k is
    written to confirm{k}.raw."""
    lines = _swept(kit, core, corner, vdd, fraction, setup, "second window sweeps", CONFIRM_TOLERANCES)
    lines += [".control", "save v(inp_w) v(out_w)"]
    for count, (low, high) in enumerate(spans):
        lines += [f"dc vin_w {low:.4f} {high:.4f} {SWEEP_STEP_V:g}", f"write confirm{count}.raw v(inp_w) v(out_w)"]
    lines += ["echo sizing-run-complete", ".endc", ".end", ""]
    return "\n".join(lines)


def cmrr_deck(kit, core, corner, vdd, fraction, setup, seed):
    """The CMRR bench alone, with the kit's mismatch models and a fixed seed given before the circuit is read."""
    iref = setup.iref_ua * 1e-6 * fraction
    return "\n".join([
        f"* mismatch sample {seed} of {core.name} on {kit.name} at {corner.name}",
        header(kit, corner, vdd, mismatch=True, seed=seed), *_includes(core, setup),
        *_copy(core, "c", "inn_c", iref, setup, fraction),
        f"vcm_c cm_c 0 {setup.vcm:g}", "vac_cp inp_c cm_c dc 0 ac 1", "vac_cn inn_c out_c dc 0 ac 1",
        ".control", "ac lin 1 10 10", "let cmrr_db = -db(v(out_c))", "print cmrr_db",
        "echo sizing-run-complete", ".endc", ".end", ""])


def run(kit, deck, folder):
    """Run DECK in FOLDER (made empty first) with one thread; returns the log. Any failure raises SizingError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.iterdir():
        if old.is_file():
            old.unlink()
    spiceinit = [line.replace("$PDK_ROOT", pdk_root()) for line in kit.spiceinit]
    for line in spiceinit:
        if line.startswith("osdi "):
            library = Path(line.split(None, 1)[1].strip("'\""))
            if not library.is_file():
                raise SizingError(f"kit {kit.name}: OSDI file {library} does not exist")
    (folder / ".spiceinit").write_text("\n".join(spiceinit) + "\n")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=TIMEOUT_S, env=environment)
    except FileNotFoundError:
        raise SizingError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SizingError(f"ngspice ran past {TIMEOUT_S} s in {folder}") from None
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    # A warning counts as a failure too: ngspice drops a line it cannot read with only a warning.
    failed = [line for line in log.splitlines() if re.search(
        r"^\s*(error|fatal|warning)\b|simulation\(s\) aborted|timestep too small|no such vector|unable to open|"
        r"could not find|undefined|singular matrix|ignored", line, re.I)]
    if done.returncode != 0 or failed or "sizing-run-complete" not in log:
        errors = [line for line in failed if re.match(r"\s*error", line, re.I)] or failed
        reason = errors[0].strip() if errors else f"exit status {done.returncode}, or the deck did not finish"
        raise SizingError(f"ngspice failed in {folder}: {reason}")
    return log


def printed(log, names):
    """The values printed as 'name = number' for each of NAMES; a missing or garbled one raises SizingError."""
    names = [name.lower() for name in names]
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match and match[1].lower() in names:
            try:
                value = float(match[2])
            except ValueError:
                raise SizingError(f"garbled ngspice line: '{line.strip()}'") from None
            if not math.isfinite(value):
                raise SizingError(f"ngspice printed a value that is not finite: '{line.strip()}'")
            if match[1].lower() in found:
                raise SizingError(f"ngspice printed {match[1]} twice, so it is not clear which value counts")
            found[match[1].lower()] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SizingError(f"ngspice printed no value for {', '.join(missing[:3])}")
    return found


def waves(path, names, axis=True):
    """{name: array} of a raw file written by the deck, with its scale as 'axis' (a DC sweep's has none)."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"ngspice wrote no {path.name} in {path.parent}")
    try:
        raw = RawRead(str(path), dialect="ngspice", verbose=False)
        found = {"axis": np.real(np.asarray(raw.get_wave(raw.get_trace_names()[0])))} if axis else {}
        for name in names:
            found[name] = np.asarray(raw.get_wave(name))
    except Exception as error:
        raise SizingError(f"{path} could not be read: {error}") from None
    return found
