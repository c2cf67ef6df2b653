"""make sizing: every case of one kit's core, then its report and tolerance table."""

import argparse
import dataclasses
import subprocess
import sys
from pathlib import Path

from . import hand, netlist, report, study
from .kits import KITS, ROOT, SizingError, kit as find_kit

SUPPLY_LOW = 0.9
SUPPLY_HIGH = 1.1
# the files that make sizing and make attempts write, which a run's commit stamp does not count as changes
GENERATED = tuple(path for name in KITS for path in (f"doc/sizing_{name}.md", f"sizing/tolerance_{name}.csv",
                                                       f"doc/gain_{name}.md", f"doc/bias_{name}.md"))


def commit(root, outputs):
    """The commit the run stands on, marked when files other than its own outputs differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                              check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True, text=True,
                                check=True).stdout.splitlines()
    except (OSError, subprocess.CalledProcessError):
        raise SizingError("the sizing must run in a git checkout, to name the commit it ran on") from None
    changed = [line[3:] for line in status if line[3:] not in outputs and not line[3:].startswith("build/")]
    return head + (" with uncommitted changes" if changed else "")


def units(core, role):
    item = core.instances[role]
    return item.params.get("w", 0) * item.params.get("m", 1)


def cases(corners, setup, kit):
    found = []
    for corner in corners:
        fraction = setup.law[corner.name]
        found.append((f"{corner.name}", corner, kit.vdd, fraction, True))
        found.append((f"{corner.name}_low_supply", corner, SUPPLY_LOW * kit.vdd, fraction, True))
        found.append((f"{corner.name}_high_supply", corner, SUPPLY_HIGH * kit.vdd, fraction, False))
        for step in study.STEPS:
            for direction, sign in (("down", -1), ("up", 1)):
                moved = fraction * (1 + sign * step / 100)
                found.append((f"{corner.name}_{direction}{step}", corner, kit.vdd, moved, True))
    return found


def real_cases(corners, kit):
    """The five corners at the nominal supply and at 0.9 and 1.1 VDD, on the bias block's own currents."""
    found = []
    for corner in corners:
        found.append((f"{corner.name}", corner, kit.vdd, 1.0, True))
        found.append((f"{corner.name}_low_supply", corner, SUPPLY_LOW * kit.vdd, 1.0, True))
        found.append((f"{corner.name}_high_supply", corner, SUPPLY_HIGH * kit.vdd, 1.0, False))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing", description="Size a kit's op-amp core.")
    parser.add_argument("kit")
    parser.add_argument("--bias", choices=("ideal", "real"), default="ideal")
    parser.add_argument("--root", default=str(ROOT))
    arguments = parser.parse_args(argv)
    root = Path(arguments.root)
    try:
        kit = find_kit(arguments.kit)
        bias = root / "netlist" / kit.name / "bias.spice"
        if arguments.bias == "real" and not bias.is_file():
            raise SizingError(f"BIAS=real needs the bias block {bias.relative_to(root)}, which is not written yet")
        corners = kit.corners(root)
        bounds = kit.bounds(root)
        setup = study.settings(root / "sizing" / f"law_{kit.name}.toml", corners)
        core = netlist.read(root / "netlist" / kit.name / "opamp_core.spice", kit, setup.gates)
        outputs = (f"doc/sizing_{kit.name}.md", f"sizing/tolerance_{kit.name}.csv")
        stamp = commit(root, GENERATED)
        folder = root / "build" / "sizing" / kit.name

        results = study.run_cases(kit, core, setup, cases(corners, setup, kit), folder / "cases")
        tt = next(corner for corner in corners if corner.name == "tt")
        samples = study.mismatch(kit, core, tt, setup, folder / "mismatch")
        real = None
        if arguments.bias == "real":
            on_block = dataclasses.replace(setup, bias=bias)
            real = (study.run_cases(kit, core, on_block, real_cases(corners, kit), folder / "real"),
                    study.mismatch(kit, core, tt, on_block, folder / "real_mismatch"))

        ratio_tail = units(core, "xm5") / units(core, "xmb")
        ratio_sink = units(core, "xm7") / units(core, "xmb")
        iref = setup.iref_ua * 1e-6
        cc_high = max(results[corner.name]["cc"] for corner in corners)
        cout = results["tt"]["predicted"]["cout"]
        steps = {
            "reference": hand.reference(kit.vdd),
            "corrected": hand.corrected(setup.law, iref * ratio_tail, iref * ratio_sink,
                                        setup.bias_ua * 1e-6, cc_high, cout, kit.vdd),
            "ratios": (ratio_tail, ratio_sink),
        }
        attempts = study.attempts(root / "sizing" / f"attempts_{kit.name}.toml")
        text, table = report.write(kit, corners, setup, results, samples, steps, stamp, bounds, attempts, real)
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    (root / outputs[0]).write_text(text)
    (root / outputs[1]).write_text(table)
    misses = report.misses(corners, results, samples, bounds)
    if real is not None:
        misses += report.real_misses(corners, setup, real, report.tolerance(corners, results, bounds), bounds)
    print(f"sizing: wrote {outputs[0]} and {outputs[1]}; {len(misses)} miss(es)")
    for line in misses:
        print(f"  miss: {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
