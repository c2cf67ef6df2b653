"""checks/guard_ring.py on the small cells of tests/cases/guard_ring, on built cells, and on its two faults."""

import importlib.util
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

from conftest import ROOT, run_make

CHECK = ROOT / "checks" / "guard_ring.py"
FAULTS = ROOT / "tests" / "faults"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KITS = ("sky130", "sg13g2")
MAGIC_RC = {"sky130": PDK_ROOT / "sky130A/libs.tech/magic/sky130A.magicrc",
            "sg13g2": PDK_ROOT / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"}


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


guard_ring = load("guard_ring", CHECK)
cells = load("guard_ring_cells", ROOT / "tests" / "cases" / "guard_ring" / "cells.py")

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


def line_of(tmp_path, kit, **options):
    path, outer = cell(tmp_path, kit, **options)
    done = run(path)
    lines = done.stdout.splitlines()
    assert len(lines) == 1, done.stdout + done.stderr
    return done.returncode, lines[0], outer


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
    import klayout.db as db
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
CONTROLS = sorted({(kit, name) for _, kit, name in CASES})


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    """A copy of the project's tracked files with PATCH applied (none for None) and its fault cells built."""
    copies = {}

    def made(patch):
        if patch in copies:
            return copies[patch]
        folder = tmp_path_factory.mktemp(patch or "unpatched")
        listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
        for name in listed.decode().split("\0"):
            if name and (ROOT / name).is_file():
                (folder / name).parent.mkdir(parents=True, exist_ok=True)
                shutil.copy2(ROOT / name, folder / name)
        if patch:
            applied = subprocess.run(["git", "apply", str(FAULTS / f"{patch}.patch")], cwd=folder,
                                     capture_output=True, text=True)
            assert applied.returncode == 0, applied.stderr
            targets = [f"build/{kit}/{name}.gds" for fault, kit, name in CASES if fault == patch]
        else:
            targets = [f"build/{kit}/{name}.gds" for kit, name in CONTROLS]
        done = make(*targets, folder=folder, timeout=600)
        assert done.returncode == 0, done.stdout + done.stderr
        copies[patch] = folder
        return folder

    return made


@pytest.mark.parametrize("patch", FAULT_CELLS)
def test_patch_says_it_is_a_deliberate_test_bug(patch):
    assert (FAULTS / f"{patch}.patch").read_text().startswith("Deliberate test bug: ")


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
