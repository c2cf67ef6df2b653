"""make attempts: each recorded sizing attempt of one kit's core, run again at the five corners, into one document.

An attempt is a folder under sizing/attempts/KIT/ holding its core netlist, its gate generator where the core has
cascode ports, and its law file, in the same form as the committed core. sizing/attempts/KIT.toml lists the
folders in order with a title, the change and the reason it met or missed, and the run writes doc/gain_KIT.md.
"""

import argparse
import sys
from pathlib import Path

from . import netlist, report, study
from .kits import ROOT, SizingError, kit as find_kit, read_toml
from .run import GENERATED, commit

FIELDS = ("folder", "title", "change", "verdict")
SIZE_KEYS = ("w", "l", "ng", "m")


def listing(path):
    """The attempts as [{folder, title, change, verdict}] and the document's opening paragraphs."""
    path = Path(path)
    table = read_toml(path, "attempt list")
    found = table.get("attempt", [])
    if not found:
        raise SizingError(f"{path}: no [[attempt]]")
    if not isinstance(found, list) or not all(isinstance(item, dict) for item in found):
        raise SizingError(f"{path}: attempt must be a list of [[attempt]] tables")
    for item in found:
        missing = [key for key in FIELDS if not isinstance(item.get(key), str)]
        if missing:
            raise SizingError(f"{path}: an [[attempt]] has no {', '.join(missing)}")
    intro = table.get("intro", [])
    if not isinstance(intro, list) or not all(isinstance(line, str) for line in intro):
        raise SizingError(f"{path}: intro must be a list of paragraphs")
    return found, intro


def sizes(core):
    groups = [("", core.instances)]
    if core.generator is not None:
        groups.append((" (gate generator)", core.generator.instances))
    rows = []
    for label, instances in groups:
        for name, item in instances.items():
            values = " ".join(f"{key}={_size(key, item.params[key])}" for key in SIZE_KEYS if key in item.params)
            rows.append([name + label, item.model, " ".join(item.nodes), values])
    return rows


def _size(key, value):
    return f"{value * 1e6:g}u" if key in ("w", "l") and value < 1e-3 else f"{value:g}"


def section(count, item, kit, core, setup, corners, results, samples, bounds):
    lines = [f"## Attempt {count}: {item['title']}", "", item["change"], ""]
    lines += [report._table(["device", "model", "nodes", "size"], sizes(core)), ""]
    law = ", ".join(f"{name} {setup.law[name]:.3f}" for name in setup.law)
    gates = ", ".join(f"{port} {abs(current):g} uA" for port, current in setup.gates.items()) or "none"
    lines += [f"Law as fractions of tt: {law}. Vcm {setup.vcm:g} V, reference {setup.iref_ua:g} uA, gate currents "
              f"{gates}, bias block counted as {setup.bias_ua:g} uA at tt.", ""]
    rows = []
    for corner in corners:
        f = results[corner.name]
        margin_low, margin_high = f["step_margins"]
        rows.append([corner.name, report._number(f["gain_db"]), report._number(f["ugf_mhz"]),
                     report._number(f["pm_deg"]), report._number(f["predicted"]["mirror_pole"] / 1e6, 0),
                     report._number(f["sr_fall"], 2), report._number(f["sr_rise"]), report._number(f["cmrr_db"]),
                     f"{f['sat_margin_mv']:.0f} ({f['sat_device']})", f"{f['power_mw']:.3f}",
                     f"{margin_low * 1e3:.0f} / {margin_high * 1e3:.0f}", "yes" if f["vcm_saturated"] else "no"])
    lines += [report._table(["corner", "gain dB", "UGF MHz", "PM deg", "mirror pole MHz", "SR- V/us", "SR+ V/us",
                             "CMRR dB", "least vds - vdsat mV", f"power mW at {kit.vdd:g} V", "step margins mV",
                             "Vcm inside"], rows), ""]
    worst = min(samples, key=samples.get)
    failing = []
    for corner in corners:
        failing += [f"{report.ROW_NAMES[name]} at {corner.name}"
                    for name in report.first_failing(results[corner.name], bounds)]
    if samples[worst] < bounds["cmrr_db"][1]:
        failing.append(f"CMRR in mismatch sample {worst}")
    verdict = ("Rows that miss: " + "; ".join(failing) + ".") if failing else "Every row holds at the five corners."
    lines += [f"Worst CMRR over {len(samples)} mismatch samples at tt: {samples[worst]:.1f} dB (seed {worst}). "
              f"{verdict}", "", item["verdict"], ""]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.attempts", description="Run a kit's sizing attempts.")
    parser.add_argument("kit")
    parser.add_argument("--root", default=str(ROOT))
    arguments = parser.parse_args(argv)
    root = Path(arguments.root)
    output = f"doc/gain_{arguments.kit}.md"
    try:
        kit = find_kit(arguments.kit)
        corners = kit.corners(root)
        bounds = kit.bounds(root)
        items, intro = listing(root / "sizing" / "attempts" / f"{kit.name}.toml")
        stamp = commit(root, GENERATED)
        title = {"sky130": "SKY130", "sg13g2": "SG13G2"}[kit.name]
        lines = [f"# {title} op-amp core: the sizing attempts", "",
                 f"Generated by `make attempts` on commit {stamp} from sizing/attempts/{kit.name}.toml and the "
                 f"folders beside it. Each attempt is run again at the five corners at "
                 f"{kit.vdd:g} V with the benches of `make sizing`, with 40 mismatch samples at tt.", ""]
        lines += [paragraph for text in intro for paragraph in (text, "")]
        for count, item in enumerate(items, 1):
            folder = root / "sizing" / "attempts" / kit.name / item["folder"]
            setup = study.settings(folder / "law.toml", corners)
            core = netlist.read(folder / "opamp_core.spice", kit, setup.gates)
            work = root / "build" / "attempts" / kit.name / item["folder"]
            cases = [(corner.name, corner, kit.vdd, setup.law[corner.name], True) for corner in corners]
            results = study.run_cases(kit, core, setup, cases, work / "cases")
            tt = next(corner for corner in corners if corner.name == "tt")
            samples = study.mismatch(kit, core, tt, setup, work / "mismatch")
            lines += section(count, item, kit, core, setup, corners, results, samples, bounds)
    except SizingError as error:
        print(f"attempts: {error}", file=sys.stderr)
        return 1
    (root / output).write_text("\n".join(lines))
    print(f"attempts: wrote {output} with {len(items)} attempt(s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
