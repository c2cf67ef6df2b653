"""make bias-study: a kit's bias block on its own, judged against the core's law and tolerance band.

The block feeds a copy of the core's nbias diode, and its spare output sinks through an ammeter from the supply. Misses
are printed and recorded in doc/bias_KIT.md; only a failure to run or read ends with status 1.
"""

import argparse
import sys
from pathlib import Path
from time import monotonic

from ..kits import ROOT, SizingError
from ..run import GENERATED, commit

# the names the tests reach as sizing.bias.NAME, spice among them
from .. import spice
from .constants import BINDING, GATE_AGREEMENT_V, HAND_TEMP_C, KELVIN, RUNS, STARTUP_CORNERS, SUPPLY_AGREEMENT
from .decks import gate_ports, gate_sweep_deck, gate_vectors, op_deck, op_names, startup_deck
from .figures import (crossing, final_change, gate_agreement, gate_ranges, overshoot, ptat_hand, settling, spread,
                      supply_sum, thermal_voltage)
from .inputs import arrangement, groups, read_inputs, stem, tolerance
from .judgement import (band_misses, floor_misses, floor_shortfalls, floors, gate_misses, judge, least_gate_margin,
                        mark, output_spread, overshoot_miss, ptat_check, share_miss, startup_share)
from .report import extremes, write
from .runs import (gate_point, gate_sweep_ends, plan, point, run_all, run_gate, run_op, run_resistor, run_startup,
                   startup_names)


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
