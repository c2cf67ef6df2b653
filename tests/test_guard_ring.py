"""checks/guard_ring.py on the small cells of tests/cases/guard_ring, on built cells, and on its two faults."""

import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db
import pytest

from conftest import ROOT, copy_tracked, load_module, run_make

CHECK = ROOT / "checks" / "guard_ring.py"
FAULTS = ROOT / "tests" / "faults"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KITS = ("sky130", "sg13g2")
MAGIC_RC = {"sky130": PDK_ROOT / "sky130A/libs.tech/magic/sky130A.magicrc",
            "sg13g2": PDK_ROOT / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"}


guard_ring = load_module("guard_ring", CHECK)
cells = load_module("guard_ring_cells", ROOT / "tests" / "cases" / "guard_ring" / "cells.py")

# the tap's layer and the top metal's, as the check names them
TAP = {"sky130": "tap", "sg13g2": "Activ"}
TOP_METAL = {"sky130": "met1", "sg13g2": "Metal1"}
TYPES = {
    "sky130": {"p": "a p-tap (psdm, outside nwell)", "n": "an n-tap (nsdm, in nwell)"},
    "sg13g2": {"p": "a p-tap (pSD, outside NWell)", "n": "an n-tap (no pSD, in NWell)"},
}


def run(*paths):
    return subprocess.run([sys.executable, str(CHECK), *map(str, paths)], capture_output=True, text=True,
                          timeout=120)


def cell(tmp_path, kit, name="cell", **options):
    path = tmp_path / kit / f"{name}.gds"
    outer = cells.write(path, kit=kit, **options)
    return path, outer


def verdict_of(path):
    done = run(path)
    lines = done.stdout.splitlines()
    assert len(lines) == 1, done.stdout + done.stderr
    return done.returncode, lines[0]


def line_of(tmp_path, kit, **options):
    path, outer = cell(tmp_path, kit, **options)
    return (*verdict_of(path), outer)


def faults(line):
    return line.split(": fails: ", 1)[1].split("; ")


def box(x0, y0, x1, y1):
    return f"({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f}) um"


# small cells

@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("devices, tap, kind", [("n", "p", "p-tap ring round 3 NMOS"),
                                                ("p", "n", "n-tap ring round 3 PMOS")])
def test_good_ring_passes(tmp_path, kit, devices, tap, kind):
    status, line, outer = line_of(tmp_path, kit, devices=devices, tap=tap)
    assert status == 0, line
    assert line == f"guard-ring: {kit}/cell: closed {kind} gates, outer box {box(*outer)}"


@pytest.mark.parametrize("kit", KITS)
def test_gap_of_one_grid_step_in_the_tap_fails(tmp_path, kit):
    status, line, outer = line_of(tmp_path, kit, tap_gap=5)
    assert status == 1
    assert line.startswith(f"guard-ring: {kit}/cell: fails: ")
    assert f"{TAP[kit]} open at {box(4.5, 1.0, outer[2], 1.005)}" in line


@pytest.mark.parametrize("kit", KITS)
def test_broken_top_metal_over_a_whole_tap_fails(tmp_path, kit):
    status, line, outer = line_of(tmp_path, kit, metal_gap=500)
    assert status == 1
    assert faults(line) == [f"{TOP_METAL[kit]} over the tap open at {box(4.5, 1.0, outer[2], 1.5)}"]


@pytest.mark.parametrize("kit", KITS)
def test_ring_without_metal_fails(tmp_path, kit):
    status, line, _ = line_of(tmp_path, kit, metals=False)
    assert status == 1
    assert f"no {TOP_METAL[kit]} over the tap ring" in line


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("devices, tap, gates, needed", [("n", "n", "NMOS", "p"), ("p", "p", "PMOS", "n")])
def test_wrong_tap_type_fails(tmp_path, kit, devices, tap, gates, needed):
    status, line, _ = line_of(tmp_path, kit, devices=devices, tap=tap)
    assert status == 1
    assert line == (f"guard-ring: {kit}/cell: fails: {TYPES[kit][tap]} ring round {gates} gates, which need "
                    f"{TYPES[kit][needed]}")


@pytest.mark.parametrize("kit", KITS)
def test_ring_short_of_one_gate_fails(tmp_path, kit):
    status, line, _ = line_of(tmp_path, kit, short=True)
    assert status == 1
    # on SG13G2 the gate takes in the poly over the ring's Activ too
    assert re.search(rf"1 of 3 gates lie outside the {TAP[kit]} ring, the first at \(3\.000, -?0\.\d+\) to "
                     r"\(3\.500, \d\.\d+\) um", line), line


# the hole that holds more gates is the ring's, whichever side of the strip it lies
@pytest.mark.parametrize("divider, lone", [(1200, (0.5, 0.0, 1.0, 2.0)), (2500, (3.0, 0.0, 3.5, 2.0))],
                         ids=["lone gate left", "lone gate right"])
def test_ring_split_by_a_tap_strip_fails_on_the_lone_gate(tmp_path, divider, lone):
    status, line, _ = line_of(tmp_path, "sky130", divider=divider)
    assert status == 1
    # the strip crosses the devices' nsdm, so the tap type fails too
    assert f"1 of 3 gates lie outside the tap ring, the first at {box(*lone)}" in faults(line)


@pytest.mark.parametrize("kit", KITS)
def test_cell_without_a_gate_fails(tmp_path, kit):
    status, line, _ = line_of(tmp_path, kit, devices=None)
    assert status == 1
    poly = {"sky130": "poly over diff", "sg13g2": "GatPoly over Activ"}[kit]
    assert line == f"guard-ring: {kit}/cell: fails: no transistor gate ({poly}), so nothing to guard"


def test_cell_with_both_gate_types_fails(tmp_path):
    status, line, _ = line_of(tmp_path, "sky130", both=True)
    assert status == 1
    assert "3 NMOS and 3 PMOS gates in one cell" in line


# a gate's type from its implant and its well together

IMPLANTS = {"sky130": {"p": "p+ (psdm)", "n": "n+ (nsdm)"}, "sg13g2": {"p": "p+ (pSD)", "n": "n+ (no pSD)"}}
NWELL = {"sky130": "nwell", "sg13g2": "NWell"}
FIRST_GATE = box(0.5, 0.0, 1.0, 2.0)
LAST_GATE = box(3.0, 0.0, 3.5, 2.0)


def disagreeing(kit, implant, well, count=3):
    article = "a" if implant == "p" else "an"
    return (f"the implant and well of {count} of {count} gates disagree, the first {article} "
            f"{IMPLANTS[kit][implant]} gate {well} {NWELL[kit]} at {FIRST_GATE}")


def mixed(kit, count, first):
    return (f"{count} of 3 gates are neither wholly {IMPLANTS[kit]['p']} nor wholly {IMPLANTS[kit]['n']}, the first "
            f"at {first}")


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("devices, tap, implant, well", [("p", "n", "n", "in"), ("n", "p", "p", "outside")],
                         ids=["PMOS with the n implant", "NMOS with the p implant"])
def test_gate_whose_implant_and_well_disagree_fails(tmp_path, kit, devices, tap, implant, well):
    status, line, _ = line_of(tmp_path, kit, devices=devices, tap=tap, device_implant=implant)
    assert status == 1
    assert line == f"guard-ring: {kit}/cell: fails: {disagreeing(kit, implant, well)}"


# Both rows of gates take the other row's implant, and the lower row's gate comes first, NMOS or PMOS.
@pytest.mark.parametrize("mirrored, first", [(False, f"a p+ (psdm) gate outside nwell at {FIRST_GATE}"),
                                             (True, f"an n+ (nsdm) gate in nwell at {box(0.5, -6.0, 1.0, -4.0)}")],
                         ids=["NMOS row lower", "PMOS row lower"])
def test_first_gate_whose_implant_and_well_disagree_is_the_lowest(tmp_path, mirrored, first):
    source, _ = cell(tmp_path, "sky130", name="rows", both=True)
    table = guard_ring.KITS["sky130"]
    gates = shapes(source, table.poly) & shapes(source, table.diffusion)
    lower = gates & db.Region(db.Box(0, 0, cells.DIFFUSION[2], cells.DIFFUSION[3]))
    removed = {table.p_implant: gates, table.n_implant: gates}
    added = {table.p_implant: lower, table.n_implant: gates - lower}
    status, line = verdict_of(flat_copy(source, tmp_path / "sky130" / "cell.gds", removed, added, mirrored))
    assert status == 1
    assert line == f"guard-ring: sky130/cell: fails: the implant and well of 6 of 6 gates disagree, the first {first}"


# on SG13G2 a gate without pSD is n+, so a PMOS that has lost it is an n+ gate in the n-well
@pytest.mark.parametrize("kit, fault", [("sky130", mixed("sky130", 3, FIRST_GATE)),
                                        ("sg13g2", disagreeing("sg13g2", "n", "in"))])
def test_pmos_without_its_implant_fails(tmp_path, kit, fault):
    status, line, _ = line_of(tmp_path, kit, devices="p", tap="n", device_implant="none")
    assert status == 1
    assert line == f"guard-ring: {kit}/cell: fails: {fault}"


# the devices' implant ends on the last gate's right edge, or one grid step short of it
IMPLANT_ENDS = [("sky130", "p", "n"), ("sky130", "n", "p"), ("sg13g2", "p", "n")]


@pytest.mark.parametrize("kit, devices, tap", IMPLANT_ENDS)
def test_implant_ending_on_the_gates_edge_passes(tmp_path, kit, devices, tap):
    status, line, _ = line_of(tmp_path, kit, devices=devices, tap=tap, implant_end=cells.FINGERS[-1][1])
    assert status == 0, line


@pytest.mark.parametrize("kit, devices, tap", IMPLANT_ENDS)
def test_implant_ending_one_grid_step_inside_a_gate_fails(tmp_path, kit, devices, tap):
    status, line, _ = line_of(tmp_path, kit, devices=devices, tap=tap,
                              implant_end=cells.FINGERS[-1][1] - cells.GRID)
    assert status == 1
    assert line == f"guard-ring: {kit}/cell: fails: {mixed(kit, 1, LAST_GATE)}"


# an n-well over the NMOS devices' left end, its edge on the first gate's left edge or one grid step into it

@pytest.mark.parametrize("kit", KITS)
def test_well_edge_on_a_gates_edge_passes(tmp_path, kit):
    status, line, _ = line_of(tmp_path, kit, well_edge=cells.FINGERS[0][0])
    assert status == 0, line


@pytest.mark.parametrize("kit", KITS)
def test_gate_across_the_well_edge_fails(tmp_path, kit):
    status, line, _ = line_of(tmp_path, kit, well_edge=cells.FINGERS[0][0] + cells.GRID)
    assert status == 1
    assert line == f"guard-ring: {kit}/cell: fails: a gate at {FIRST_GATE} straddles the {NWELL[kit]} edge"


# A strip between two diffusion islands joins the ring and parts its hole in two, and the ring is still one ring.
# Each island ends ISLAND_REACH past its gate, so the strip lies 25 nm clear of the islands on both sides.
STRIP = cells.FINGERS[0][1] + cells.ISLAND_REACH + 25


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("devices, tap, kind", [("n", "p", "p-tap ring round 3 NMOS"),
                                                ("p", "n", "n-tap ring round 3 PMOS")])
def test_ring_that_a_strip_between_devices_joins_passes(tmp_path, kit, devices, tap, kind):
    status, line, outer = line_of(tmp_path, kit, devices=devices, tap=tap, islands=True, divider=STRIP)
    assert status == 0, line
    assert line == f"guard-ring: {kit}/cell: closed {kind} gates in 2 holes, outer box {box(*outer)}"


@pytest.mark.parametrize("kit", KITS)
def test_ring_that_a_strip_joins_fails_on_a_gap_in_the_tap(tmp_path, kit):
    status, line, outer = line_of(tmp_path, kit, islands=True, divider=STRIP, tap_gap=5)
    assert status == 1
    assert f"{TAP[kit]} open at {box(4.5, 1.0, outer[2], 1.005)}" in faults(line)


@pytest.mark.parametrize("kit", KITS)
def test_ring_that_a_strip_joins_fails_on_a_gap_in_the_top_metal(tmp_path, kit):
    status, line, outer = line_of(tmp_path, kit, islands=True, divider=STRIP, metal_gap=500)
    assert status == 1
    assert faults(line) == [f"{TOP_METAL[kit]} over the tap open at {box(4.5, 1.0, outer[2], 1.5)}"]


@pytest.mark.parametrize("kit, devices, tap, gates, needed", [("sky130", "n", "n", "NMOS", "p"),
                                                              ("sky130", "p", "p", "PMOS", "n"),
                                                              ("sg13g2", "n", "n", "NMOS", "p"),
                                                              ("sg13g2", "p", "p", "PMOS", "n")])
def test_ring_that_a_strip_joins_fails_on_a_wrong_tap_type(tmp_path, kit, devices, tap, gates, needed):
    status, line, _ = line_of(tmp_path, kit, devices=devices, tap=tap, islands=True, divider=STRIP)
    assert status == 1
    assert line == (f"guard-ring: {kit}/cell: fails: {TYPES[kit][tap]} ring round {gates} gates, which need "
                    f"{TYPES[kit][needed]}")


# a gap between two cuts on the bottom side: at the limit, and one grid step past it
CUT_GAPS = [("sky130", 0, "licon1", 680), ("sky130", 1, "mcon", 720), ("sg13g2", 0, "Cont", 680)]


@pytest.mark.parametrize("kit, level, name, limit", CUT_GAPS)
def test_cut_gap_at_the_limit_passes(tmp_path, kit, level, name, limit):
    status, line, _ = line_of(tmp_path, kit, cut_gap=(level, limit))
    assert status == 0, line


def stretch_fault(line, kit, name, length, limit):
    """The place that the one fault of LINE gives for a stretch of LENGTH without cut NAME."""
    number = r"(-?\d+\.\d{3})"
    found = re.fullmatch(rf"guard-ring: {kit}/cell: fails: no {name} over {length / 1000:.3f} um of the ring, past "
                         rf"the limit of {limit / 1000:g} um, at \({number}, {number}\) to \({number}, {number}\) um",
                         line)
    assert found, line
    return [float(value) for value in found.groups()]


@pytest.mark.parametrize("kit, level, name, limit", CUT_GAPS)
def test_cut_gap_just_past_the_limit_fails(tmp_path, kit, level, name, limit):
    status, line, outer = line_of(tmp_path, kit, cut_gap=(level, limit + 5))
    assert status == 1
    table = cells.KITS[kit]
    size = table.levels[level].size
    centre = cells.DIFFUSION[0] - cells.SPACE - table.width // 2
    left = (centre + (cells.GAP_AFTER - 1) * (size + table.levels[level].space) + size // 2) / 1000
    right = left + (limit + 5) / 1000
    x0, y0, x1, y1 = stretch_fault(line, kit, name, limit + 5, limit)
    assert left <= x0 <= x1 <= right
    assert outer[1] <= y0 <= y1 <= (cells.POLY_Y[0] - cells.SPACE) / 1000


@pytest.mark.parametrize("kit, level, name, limit", CUT_GAPS)
def test_ring_that_a_strip_joins_passes_a_cut_gap_at_the_limit(tmp_path, kit, level, name, limit):
    status, line, _ = line_of(tmp_path, kit, islands=True, divider=STRIP, cut_gap=(level, limit))
    assert status == 0, line


@pytest.mark.parametrize("kit, level, name, limit", CUT_GAPS)
def test_ring_that_a_strip_joins_fails_on_a_cut_gap_just_past_the_limit(tmp_path, kit, level, name, limit):
    status, line, _ = line_of(tmp_path, kit, islands=True, divider=STRIP, cut_gap=(level, limit + 5))
    assert status == 1
    stretch_fault(line, kit, name, limit + 5, limit)


# round a corner the stretch counts along both sides, so a cut left out there is judged by the sum

@pytest.mark.parametrize("kit, level, name, limit", CUT_GAPS)
def test_corner_stretch_at_the_limit_passes(tmp_path, kit, level, name, limit):
    status, line, _ = line_of(tmp_path, kit, corner_gap=(level, limit))
    assert status == 0, line


@pytest.mark.parametrize("kit, level, name, limit", CUT_GAPS)
def test_corner_stretch_just_past_the_limit_fails(tmp_path, kit, level, name, limit):
    status, line, outer = line_of(tmp_path, kit, corner_gap=(level, limit + 5))
    assert status == 1
    x0, y0, x1, y1 = stretch_fault(line, kit, name, limit + 5, limit)
    assert cells.DIFFUSION[2] / 1000 <= x0 <= x1 <= outer[2]
    assert outer[1] <= y0 <= y1 <= cells.DIFFUSION[1] / 1000


@pytest.mark.parametrize("order", ["good first", "faulty first"])
def test_every_cell_is_judged_in_either_order(tmp_path, order):
    good, _ = cell(tmp_path, "sky130", name="good")
    faulty, _ = cell(tmp_path, "sky130", name="faulty", tap_gap=5)
    paths = [good, faulty] if order == "good first" else [faulty, good]
    done = run(*paths)
    assert done.returncode == 1
    lines = done.stdout.splitlines()
    assert [line.split(":")[1].strip() for line in lines] == [path.parent.name + "/" + path.stem for path in paths]
    verdicts = dict(zip([path.stem for path in paths], lines))
    assert verdicts["good"].startswith("guard-ring: sky130/good: closed p-tap ring")
    assert verdicts["faulty"].startswith("guard-ring: sky130/faulty: fails: tap open at ")


# inputs that can't be judged

def test_missing_gds_fails(tmp_path):
    done = run(tmp_path / "sky130" / "none.gds")
    assert done.returncode == 1
    assert done.stdout == f"guard-ring: sky130/none: fails: no GDS at {tmp_path / 'sky130' / 'none.gds'}\n"


@pytest.mark.parametrize("content", ["text", "cut short"])
def test_garbled_gds_fails(tmp_path, content):
    path, _ = cell(tmp_path, "sky130", name="garbled")
    data = path.read_bytes()
    path.write_bytes(b"this is not a stream file\n" if content == "text" else data[:len(data) // 2])
    done = run(path)
    assert done.returncode == 1
    assert done.stdout.startswith(f"guard-ring: sky130/garbled: fails: {path} is not a readable GDS: ")


def test_two_top_cells_fail(tmp_path):
    path = tmp_path / "sky130" / "two.gds"
    path.parent.mkdir()
    layout = db.Layout()
    for name in ("one", "two"):
        layout.create_cell(name).shapes(layout.layer(65, 20)).insert(db.Box(0, 0, 100, 100))
    layout.write(str(path))
    done = run(path)
    assert done.returncode == 1
    assert f"{path} has 2 top cells, not one" in done.stdout


def test_unknown_kit_folder_fails(tmp_path):
    path, _ = cell(tmp_path, "sky130")
    moved = tmp_path / "nokit" / "cell.gds"
    moved.parent.mkdir()
    path.rename(moved)
    done = run(moved)
    assert done.returncode == 1
    assert done.stdout == ("guard-ring: nokit/cell: fails: unknown kit 'nokit' (the GDS's folder), not one of "
                           "sky130, sg13g2\n")


def test_no_cell_fails():
    done = run()
    assert done.returncode != 0
    assert "nothing is judged" in done.stderr


# the check's kit tables against the kits' own files

def layer_properties(path):
    found = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source:
            found[name.split(" - ")[0]] = tuple(int(part) for part in source.split("@")[0].split("/"))
    return found


LAYER_FILES = {"sky130": PDK_ROOT / "sky130A/libs.tech/klayout/tech/sky130A.lyp",
               "sg13g2": PDK_ROOT / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"}


@pytest.mark.parametrize("kit", KITS)
def test_layers_are_those_of_the_kits_layer_properties(kit):
    table = guard_ring.KITS[kit]
    layers = [table.diffusion, table.tap, table.poly, table.nwell, table.p_implant, *table.metals,
              *(cut.layer for cut in table.cuts)]
    if table.n_implant is not None:
        layers.append(table.n_implant)
    properties = layer_properties(LAYER_FILES[kit])
    for layer in layers:
        assert properties[f"{layer.name}.drawing"] == (layer.number, layer.datatype), layer


# each cut level's CIF layer in the first cifoutput style of the kit's Magic tech
MAGIC_CUTS = {"licon1": (PDK_ROOT / "sky130A/libs.tech/magic/sky130A.tech", "CONT allcont"),
              "mcon": (PDK_ROOT / "sky130A/libs.tech/magic/sky130A.tech", "MCON mcon"),
              "Cont": (PDK_ROOT / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2-cifout.tech", "CONT allcont")}


def magic_pitch(path, layer):
    text = path.read_text()
    text = text[text.index("\ncifoutput"):]
    found = re.search(rf"\n\s*layer {layer}\n((?:[ \t]+(?!layer\b)\S.*\n)*?)[ \t]+squares-grid (\d+) (\d+) (\d+)",
                      text)
    assert found, f"{path} has no squares-grid for layer {layer}"
    return (int(found[3]) + int(found[4])) / 1000


@pytest.mark.parametrize("kit", KITS)
def test_cut_limits_are_two_pitches_of_the_kits_magic_arrays(kit):
    for cut in guard_ring.KITS[kit].cuts:
        path, layer = MAGIC_CUTS[cut.layer.name]
        assert cut.pitch == pytest.approx(magic_pitch(path, layer)), cut
        assert cut.limit == pytest.approx(2 * cut.pitch)


# built cells: the check's ring box against the generator's own

STUB = """
namespace eval magic {}
foreach command {box paint label port} { proc magic::$command args {} }
foreach file [lsort [glob [file join $root layout prim *.tcl]]] { source $file }
"""

BUILT = [("sky130", "pair_cc_n", "pair_cc.tcl"), ("sg13g2", "pair_cc_n", "pair_cc.tcl"),
         ("sky130", "mirror_ratio8", "mirror_array.tcl"), ("sg13g2", "mirror_ratio8", "mirror_array.tcl")]


def magic_build(tmp_path, kit, name, script):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("HOWLGEN_")}
    out = tmp_path / kit / name
    out.parent.mkdir(parents=True, exist_ok=True)
    environment.update(HOWLGEN_KIT=kit, HOWLGEN_CELL=name, HOWLGEN_SCRIPT=f"layout/tests/{script}",
                       HOWLGEN_OUT=str(out))
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGIC_RC[kit]),
                           str(ROOT / "layout" / "build.tcl")], stdin=subprocess.DEVNULL, capture_output=True,
                          text=True, timeout=300, cwd=ROOT, env=environment)
    assert done.returncode == 0, done.stdout + done.stderr
    return out.with_suffix(".gds")


@pytest.mark.parametrize("kit, name, script", BUILT)
def test_ring_box_is_the_generators_outer_box(tcl, tmp_path, kit, name, script):
    outcome = tcl(STUB + f"set cell {name}\nsource [file join $root layout tests {script}]\ndict get $ring outer",
                  kit=kit)
    assert outcome.ok, outcome.text
    drawn = [float(value) for value in outcome.text.split()]
    verdict = guard_ring.judge(magic_build(tmp_path, kit, name, script))
    assert verdict.closed, verdict.line()
    assert verdict.outer == pytest.approx(drawn, abs=0.0025)


# Makefile

make = run_make


def test_make_with_no_cells_fails():
    done = make("guard-ring", "PAIRS=", "MIRRORS=")
    assert done.returncode != 0
    assert "nothing is judged" in done.stderr


def test_make_judges_every_pair_and_mirror_cell():
    listed = make("-s", "--eval", "listed: ; @echo $(PAIRS) $(MIRRORS)", "listed")
    assert listed.returncode == 0, listed.stderr
    expected = listed.stdout.split()
    assert {path.split("/")[1] for path in expected} == set(KITS)
    assert any("/mirror_" in path for path in expected) and any("/pair_cc_" in path for path in expected)
    steps = make("-n", "guard-ring")
    assert steps.returncode == 0, steps.stderr
    command = [line for line in steps.stdout.splitlines() if "checks/guard_ring.py" in line]
    assert len(command) == 1
    assert command[0].split("checks/guard_ring.py", 1)[1].split() == expected


# faults: each patch on a copy of the project, the named cells built there with make

FAULT_CELLS = {
    "guard_ring_missing": ["pair_cc_n"],
    "guard_ring_broken": ["pair_cc_sink", "mirror_ratio8", "mirror_pmos"],
}
CASES = [(fault, kit, name) for fault, names in FAULT_CELLS.items() for kit in KITS for name in names]
# every pair and mirror cell that make judges, built in the unpatched copy
CONTROLS = [(kit, name) for kit in KITS for name in ("pair_cc_n", "pair_cc_p", "pair_cc_load", "pair_cc_sink",
                                                     "pair_cc_small", "mirror_ratio8", "mirror_bias", "mirror_pmos")]


@pytest.fixture(scope="module")
def project(tmp_path_factory, built):
    """A copy of the project's tracked files with PATCH applied and its fault cells built, or for None the worker's
    unpatched copy with every control cell built."""
    copies = {}

    def made(patch):
        if patch is None:
            return built(*[f"build/{kit}/{name}.gds" for kit, name in CONTROLS])
        if patch in copies:
            return copies[patch]
        folder = copy_tracked(tmp_path_factory.mktemp(patch))
        applied = subprocess.run(["git", "apply", str(FAULTS / f"{patch}.patch")], cwd=folder,
                                 capture_output=True, text=True)
        assert applied.returncode == 0, applied.stderr
        targets = [f"build/{kit}/{name}.gds" for fault, kit, name in CASES if fault == patch]
        done = make(*targets, folder=folder, timeout=600)
        assert done.returncode == 0, done.stdout + done.stderr
        copies[patch] = folder
        return folder

    return made


@pytest.mark.parametrize("patch", FAULT_CELLS)
def test_patch_says_it_is_a_deliberate_test_bug(patch):
    assert (FAULTS / f"{patch}.patch").read_text().startswith("Deliberate test bug: ")


def test_unpatched_cells_are_those_that_make_judges():
    listed = make("-s", "--eval", "listed: ; @echo $(PAIRS) $(MIRRORS)", "listed")
    assert listed.returncode == 0, listed.stderr
    assert sorted(listed.stdout.split()) == sorted(f"build/{kit}/{name}.gds" for kit, name in CONTROLS)
    assert {(kit, name) for _, kit, name in CASES} <= set(CONTROLS)


@pytest.mark.parametrize("kit, name", CONTROLS)
def test_unpatched_cell_passes(project, kit, name):
    done = run(project(None) / "build" / kit / f"{name}.gds")
    assert done.returncode == 0, done.stdout
    assert done.stdout.startswith(f"guard-ring: {kit}/{name}: closed ")


@pytest.mark.parametrize("patch, kit, name", CASES)
def test_fault_fails_the_check_naming_the_cell(project, patch, kit, name):
    done = run(project(patch) / "build" / kit / f"{name}.gds")
    assert done.returncode == 1
    assert done.stdout.startswith(f"guard-ring: {kit}/{name}: fails: "), done.stdout
    if patch == "guard_ring_missing":
        assert "no tap ring" in done.stdout
    else:
        assert f"{TAP[kit]} open at " in done.stdout and f"{TOP_METAL[kit]} over the tap open at " in done.stdout


# built cells edited in a flat copy

def flat_copy(source, target, removed=None, added=None, mirrored=False):
    """Write the top cell of SOURCE flat to TARGET, REMOVED (a Region a guard_ring Layer) cut and ADDED painted.

    With MIRRORED, the copy is mirrored about the x axis.
    """
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    regions = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        regions[info.layer, info.datatype] = db.Region(top.begin_shapes_rec(index))
    for layer, region in (removed or {}).items():
        key = (layer.number, layer.datatype)
        regions[key] = regions.get(key, db.Region()) - region
    for layer, region in (added or {}).items():
        key = (layer.number, layer.datatype)
        regions[key] = regions.get(key, db.Region()) + region
    copy = db.Layout()
    copy.dbu = layout.dbu
    flat = copy.create_cell(top.name)
    for (number, datatype), region in regions.items():
        flat.shapes(copy.layer(number, datatype)).insert(region.transformed(db.Trans(db.Trans.M0)) if mirrored
                                                         else region)
    target.parent.mkdir(parents=True, exist_ok=True)
    copy.write(str(target))
    return target


def control_cell(project, kit, name):
    return project(None) / "build" / kit / f"{name}.gds"


def shapes(path, layer):
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(db.LayerInfo(layer.number, layer.datatype))
    return db.Region() if index is None else db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def ring_geometry(path, kit):
    """The ring's outer box and width in nm on the built cell at PATH, which must pass."""
    verdict = guard_ring.judge(path)
    assert verdict.closed, verdict.line()
    outer = db.DBox(*verdict.outer).to_itype(0.001)
    middle = outer.center().y
    row = shapes(path, guard_ring.KITS[kit].tap) & db.Region(db.Box(outer.left, middle, outer.right, middle + 1))
    width = min(piece.bbox().width() for piece in row.each() if piece.bbox().left == outer.left)
    return outer, width


def ring_layers(kit):
    table = guard_ring.KITS[kit]
    implants = [table.p_implant] + ([table.n_implant] if table.n_implant else [])
    return [table.tap, *implants, *table.metals, *(cut.layer for cut in table.cuts)]


def point(x, y):
    return f"the point ({x / 1000:.3f}, {y / 1000:.3f}) um"


CORNERS = ("bottom left", "bottom right", "top left", "top right")


def corner(outer, width, name, side=None):
    """The square of SIDE (the ring's width unless given) at corner NAME of OUTER, and the ring's inner corner."""
    side = width if side is None else side
    x0 = outer.left if "left" in name else outer.right - side
    y0 = outer.bottom if "bottom" in name else outer.top - side
    inner = (outer.left + width if "left" in name else outer.right - width,
             outer.bottom + width if "bottom" in name else outer.top - width)
    return db.Box(x0, y0, x0 + side, y0 + side), inner


def cornered(project, tmp_path, kit, name, names, layers, side=None):
    """The verdict on the built cell with the squares at corners NAMES cut from LAYERS, and the inner corners."""
    source = control_cell(project, kit, name)
    outer, width = ring_geometry(source, kit)
    squares, inners = zip(*(corner(outer, width, corner_name, side) for corner_name in names))
    target = flat_copy(source, tmp_path / kit / f"{name}.gds",
                       removed={layer: db.Region(list(squares)) for layer in layers})
    return guard_ring.judge(target), " and at ".join(point(*inner) for inner in sorted(inners))


def opened_everywhere(kit, places):
    metals = guard_ring.KITS[kit].metals
    return [f"{TAP[kit]} open at {places}"] + [f"{metal.name} over the tap open at {places}" for metal in metals]


# Magic's extraction joins nothing at a point, so two sides of a ring that meet only at a corner leave it open
@pytest.mark.parametrize("kit, name, corner_name", [(kit, "pair_cc_n", name) for kit in KITS for name in CORNERS] +
                         [("sky130", "pair_cc_load", "top right")])
def test_ring_without_a_corner_fails_at_that_corner(project, tmp_path, kit, name, corner_name):
    verdict, places = cornered(project, tmp_path, kit, name, [corner_name], ring_layers(kit))
    assert verdict.faults == opened_everywhere(kit, places)


@pytest.mark.parametrize("kit, name", [("sky130", "pair_cc_small"), ("sky130", "pair_cc_load"),
                                       ("sky130", "mirror_ratio8"), ("sg13g2", "pair_cc_n"),
                                       ("sg13g2", "mirror_bias")])
def test_ring_without_its_four_corners_fails_at_each(project, tmp_path, kit, name):
    verdict, places = cornered(project, tmp_path, kit, name, CORNERS, ring_layers(kit))
    assert verdict.faults == opened_everywhere(kit, places)


@pytest.mark.parametrize("kit, name", [("sky130", "pair_cc_n"), ("sky130", "pair_cc_small"), ("sg13g2", "pair_cc_n"),
                                       ("sg13g2", "mirror_bias")])
def test_ring_without_the_taps_corner_fails_at_that_corner(project, tmp_path, kit, name):
    verdict, places = cornered(project, tmp_path, kit, name, ["bottom right"], [guard_ring.KITS[kit].tap])
    assert verdict.faults == [f"{TAP[kit]} open at {places}"]


# a square one grid step narrower than the ring leaves its two sides joined along that step
@pytest.mark.parametrize("kit", KITS)
def test_ring_with_a_corner_notch_short_of_its_width_passes(project, tmp_path, kit):
    source = control_cell(project, kit, "pair_cc_n")
    _, width = ring_geometry(source, kit)
    verdict, _ = cornered(project, tmp_path, kit, "pair_cc_n", ["top left"], ring_layers(kit), width - cells.GRID)
    assert verdict.closed, verdict.line()


def strips_joined(source, target, kit):
    """Write SOURCE to TARGET with each tap strip between rows drawn on to the ring under its implant; their count."""
    table = guard_ring.KITS[kit]
    tap = shapes(source, table.tap)
    ring = next(polygon for polygon in tap.each() if polygon.holes())
    hole = db.Polygon(list(ring.each_point_hole(0))).bbox()
    poly = shapes(source, table.poly)
    strips = [polygon.bbox() for polygon in tap.each()
              if not polygon.holes() and poly.interacting(db.Region(polygon)).is_empty()]
    added = {table.tap: db.Region([db.Box(hole.left, strip.bottom, hole.right, strip.top) for strip in strips])}
    for implant in (table.p_implant, table.n_implant):
        drawn = shapes(source, implant) if implant else db.Region()
        for strip in strips:
            over = drawn.interacting(db.Region(strip))
            if not over.is_empty():
                margin = (over.bbox().height() - strip.height()) // 2
                added.setdefault(implant, db.Region())
                added[implant] += db.Region(db.Box(hole.left, strip.bottom, hole.right, strip.top).enlarged(margin))
    flat_copy(source, target, added=added)
    return len(strips)


# tap strips between the rows drawn on to the ring part its hole, one a row, and leave a sound ring
JOINED = [("sky130", "mirror_ratio8"), ("sg13g2", "mirror_ratio8"), ("sky130", "mirror_pmos"),
          ("sg13g2", "mirror_bias")]


@pytest.mark.parametrize("kit, name", JOINED)
def test_ring_that_the_tap_strips_join_passes(project, tmp_path, kit, name):
    source = control_cell(project, kit, name)
    strips = strips_joined(source, tmp_path / "joined" / kit / f"{name}.gds", kit)
    assert strips >= 2
    verdict = guard_ring.judge(tmp_path / "joined" / kit / f"{name}.gds")
    assert verdict.closed, verdict.line()
    assert verdict.summary == guard_ring.judge(source).summary.replace(" gates,", f" gates in {strips + 1} holes,")


def joined_and_cut(project, tmp_path, kit, layers, length):
    """The verdict on mirror_ratio8 with its strips joined to the ring and LENGTH nm cut from LAYERS on the ring's
    right side, centred on the middle row, and that cut's box."""
    source = control_cell(project, kit, "mirror_ratio8")
    outer, width = ring_geometry(source, kit)
    joined = tmp_path / "joined" / kit / "mirror_ratio8.gds"
    strips_joined(source, joined, kit)
    middle = outer.center().y
    gap = db.Box(outer.right - width, middle - length // 2, outer.right, middle + length // 2)
    removed = {layer: db.Region(gap) for layer in layers}
    return guard_ring.judge(flat_copy(joined, tmp_path / kit / "mirror_ratio8.gds", removed=removed)), gap


@pytest.mark.parametrize("kit", KITS)
def test_ring_that_the_tap_strips_join_fails_on_a_gap(project, tmp_path, kit):
    verdict, gap = joined_and_cut(project, tmp_path, kit, ring_layers(kit), 1000)
    place = box(gap.left / 1000, gap.bottom / 1000, gap.right / 1000, gap.top / 1000)
    assert f"{TAP[kit]} open at {place}" in verdict.faults, verdict.line()


@pytest.mark.parametrize("kit", KITS)
def test_ring_that_the_tap_strips_join_fails_on_a_missing_contact_run(project, tmp_path, kit):
    cut = guard_ring.KITS[kit].cuts[0]
    verdict, gap = joined_and_cut(project, tmp_path, kit, [cut.layer], 2000)
    number = r"(-?\d+\.\d{3})"
    found = re.fullmatch(rf"no {cut.layer.name} over 2\.000 um of the ring, past the limit of {cut.limit} um, at "
                         rf"\({number}, {number}\) to \({number}, {number}\) um", "; ".join(verdict.faults))
    assert found, verdict.line()
    x0, y0, x1, y1 = (round(float(value) * 1000) for value in found.groups())
    assert gap.left <= x0 <= x1 <= gap.right and gap.bottom <= y0 <= y1 <= gap.top


# every gate of a built pair given the other type's implant, where one is drawn, in place of its own
OTHER_IMPLANT = [(kit, "pair_cc_p", "n", "in") for kit in KITS] + [(kit, "pair_cc_n", "p", "outside") for kit in KITS]


@pytest.mark.parametrize("kit, name, implant, well", OTHER_IMPLANT)
def test_built_gates_with_the_other_implant_fail(project, tmp_path, kit, name, implant, well):
    source = control_cell(project, kit, name)
    table = guard_ring.KITS[kit]
    gates = shapes(source, table.poly) & shapes(source, table.diffusion)
    implants = [layer for layer in (table.p_implant, table.n_implant) if layer]
    other = table.p_implant if implant == "p" else table.n_implant
    target = flat_copy(source, tmp_path / kit / f"{name}.gds", removed={layer: gates for layer in implants},
                       added={other: gates} if other else {})
    verdict = guard_ring.judge(target)
    assert len(verdict.faults) == 1, verdict.line()
    count = gates.count()
    article = "a" if implant == "p" else "an"
    assert verdict.faults[0].startswith(f"the implant and well of {count} of {count} gates disagree, the first "
                                        f"{article} {IMPLANTS[kit][implant]} gate {well} {NWELL[kit]} at ")
