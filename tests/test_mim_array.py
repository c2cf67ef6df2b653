# MIM unit array: the test cells drawn with Magic's painting recorded, and the units and wiring it refuses

import os
import re
from pathlib import Path

import pytest

from conftest import ROOT, recorder

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

RECORDER = recorder("route", "mim_array")
CELLS = [(kit, cell) for kit in ("sky130", "sg13g2") for cell in ("mim_cc", "mim_ratio")]
MODEL = {"sky130": "sky130_fd_pr__cap_mim_m3_1", "sg13g2": "cap_cmim"}


def drawn(kit, cell):
    """Tcl that draws the MIM test cell CELL of KIT with painting recorded, leaving its result in core."""
    return (RECORDER + "set cell " + cell + "\nproc route::label args {}\n"
            "source [file join $root layout tests mim_array.tcl]\n")


def capacitors(kit, cell):
    """Unit count of each (top, bottom) pair of the cell's schematic, in order of first appearance."""
    counts = {}
    for line in (ROOT / "netlist" / kit / f"{cell}.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            counts[(words[1], words[2])] = counts.get((words[1], words[2]), 0) + 1
    return counts


@pytest.mark.parametrize("kit, cell", CELLS)
def test_every_capacitor_has_its_units_and_its_centroid_on_the_centre(tcl, kit, cell):
    outcome = tcl(drawn(kit, cell) +
                  "set worst 0.0\n"
                  "dict for {name offset} [dict get $core offsets] "
                  "{ foreach value $offset { set worst [expr {max($worst, abs($value))}] } }\n"
                  "list [join [dict get $core slots] ,] $worst", kit=kit)
    assert outcome.ok, outcome.text
    slots_text, worst = outcome.text.split()
    grid = slots_text.split(",")
    text = "".join(grid)
    for index, count in enumerate(capacitors(kit, cell).values()):
        assert text.count("ABC"[index]) == count
    # a ring of dummies all round
    assert set(grid[0]) == {"D"} and set(grid[-1]) == {"D"}
    assert all(row[0] == "D" and row[-1] == "D" for row in grid)
    assert float(worst) < 1e-9


@pytest.mark.parametrize("kit, cell", CELLS)
def test_painted_units_put_every_centroid_on_the_centre(tcl, kit, cell):
    """Centroids from the MIM rectangles that were painted, not from the generator's own sums."""
    outcome = tcl(drawn(kit, cell) +
                  "set units {}\n"
                  "foreach shape $magic::painted {\n"
                  "    lassign $shape layer x0 y0 x1 y1\n"
                  "    if {$layer eq [kit::layer mim]} { lappend units [join [list $x0 $y0 $x1 $y1] :] }\n"
                  "}\n"
                  "list [join [dict get $core slots] ,] [join $units ,]", kit=kit)
    assert outcome.ok, outcome.text
    slots_text, units_text = outcome.text.split()
    grid = slots_text.split(",")
    units = [tuple(map(float, item.split(":"))) for item in units_text.split(",")]
    assert len(units) == len(grid) * len(grid[0])
    xs = sorted({round(x0, 4) for x0, _, _, _ in units})
    ys = sorted({round(y0, 4) for _, y0, _, _ in units})
    assert (len(ys), len(xs)) == (len(grid), len(grid[0]))
    points = {}
    for x0, y0, x1, y1 in units:
        letter = grid[ys.index(round(y0, 4))][xs.index(round(x0, 4))]
        points.setdefault(letter, []).append(((x0 + x1) / 2, (y0 + y1) / 2))
    centre_x = sum(x for places in points.values() for x, _ in places) / len(units)
    centre_y = sum(y for places in points.values() for _, y in places) / len(units)
    for letter, places in points.items():
        assert abs(sum(x for x, _ in places) / len(places) - centre_x) < 1e-6, letter
        assert abs(sum(y for _, y in places) / len(places) - centre_y) < 1e-6, letter


@pytest.mark.parametrize("kit, cell", CELLS)
def test_the_units_are_drawn_at_the_schematic_size(tcl, kit, cell):
    outcome = tcl(drawn(kit, cell) +
                  "set sizes {}\n"
                  "foreach shape $magic::painted {\n"
                  "    lassign $shape layer x0 y0 x1 y1\n"
                  "    if {$layer eq [kit::layer mim]} { lappend sizes [format %.3f:%.3f [expr {$x1 - $x0}] "
                  "[expr {$y1 - $y0}]] }\n"
                  "}\n"
                  "lsort -unique $sizes", kit=kit)
    assert outcome.ok, outcome.text
    line = next(line for line in (ROOT / "netlist" / kit / f"{cell}.spice").read_text().splitlines()
                if line.lower().startswith("x"))
    w = float(re.search(r"w=([\d.]+)", line)[1])
    l = float(re.search(r"l=([\d.]+)", line)[1])
    assert outcome.text == f"{w:.3f}:{l:.3f}"


@pytest.mark.parametrize("kit, cell, inner", [(kit, cell, {"mim_cc": "2 2", "mim_ratio": "3 3"}[cell])
                                               for kit, cell in CELLS])
def test_the_shape_is_the_fewest_slots_about_square(tcl, kit, cell, inner):
    outcome = tcl(drawn(kit, cell) +
                  "lassign [dict get $core box] x0 y0 x1 y1\n"
                  "set slots [dict get $core slots]\n"
                  "list [expr {[llength $slots] - 2}] [expr {[string length [lindex $slots 0]] - 2}] "
                  "[expr {($x1 - $x0) / ($y1 - $y0)}]", kit=kit)
    assert outcome.ok, outcome.text
    rows, columns, aspect = outcome.text.split()
    assert f"{rows} {columns}" == inner
    assert 1 / 1.5 < float(aspect) < 1.5


# refusals

def array(kit, capacitors, w, l, dummy="vss", model=None, shape=""):
    model = model or MODEL[kit]
    items = " ".join(f"[dict create name {name} top {top} bottom {bottom} units {units}]"
                     for name, top, bottom, units in capacitors)
    return RECORDER + f"mim_array [list {items}] [dict create model {model} w {w} l {l}] {dummy} {shape}"


@pytest.mark.parametrize("kit, w, l, message", [
    ("sky130", 0.995, 10, "W = 0.995 um is under the least MIM width 1.0 um"),
    ("sky130", 10, 1.995, "L = 1.995 um is outside the kit's device limits, 2.0 to 30.0 um"),
    ("sky130", 30.005, 10, "W = 30.005 um is outside the kit's device limits, 2.0 to 30.0 um"),
    ("sky130", 10, 30.005, "L = 30.005 um is outside the kit's device limits"),
    ("sg13g2", 1.995, 10, "W = 1.995 um is outside the kit's device limits, 2.0 to 30.0 um for cap_cmim"),
    ("sg13g2", 10, 1.1, "L = 1.1 um is under the least MIM width 1.14 um of mim.width (MIM.a)"),
    ("sg13g2", 30.005, 10, "W = 30.005 um is outside the kit's device limits"),
    ("sky130", 10.002, 10, "W = 10.002 um is off the kit's 0.005 um grid"),
    ("sky130", 0, 10, "W must be a positive number of um, not '0'"),
])
def test_a_unit_outside_the_kits_limits_is_refused(tcl, kit, w, l, message):
    outcome = tcl(array(kit, [("xc", "t", "b", 4)], w, l), kit=kit)
    assert not outcome.ok
    assert message in outcome.text


@pytest.mark.parametrize("kit, w", [("sky130", 2.0), ("sky130", 30.0), ("sg13g2", 2.0), ("sg13g2", 30.0)])
def test_a_unit_at_the_kits_limits_is_drawn(tcl, kit, w):
    outcome = tcl(array(kit, [("xc", "t", "b", 4)], w, w), kit=kit)
    assert outcome.ok, outcome.text


@pytest.mark.parametrize("capacitors, dummy, model, shape, message", [
    ([], "vss", None, "", "needs at least one capacitor"),
    ([("xc", "t", "t", 4)], "vss", None, "", "capacitor xc has both plates on net t"),
    ([("xc", "t", "vss", 4)], "vss", None, "", "capacitor xc has a plate on the dummy net vss"),
    ([("xa", "t", "b", 1), ("xb", "t", "c", 4)], "vss", None, "", "xb shares a plate's net"),
    ([("xc", "t", "b", 4)], "vss", "sky130_fd_pr__nfet_01v8", "", "is not a capacitor of kit sky130"),
    ([("xa", "ta", "ba", 2), ("xb", "tb", "bb", 2), ("xc", "tc", "bc", 2)], "vss", None, "6 1",
     "holds units of 3 nets (A, B, C)"),
    ([("xc", "t", "b", 0)], "vss", None, "", "capacitor xc has 0 units, not a whole number"),
    ([("xc", "t", "b", "x")], "vss", None, "", "capacitor xc has x units"),
])
def test_a_capacitor_set_that_the_array_cannot_wire_is_refused(tcl, capacitors, dummy, model, shape, message):
    outcome = tcl(array("sky130", capacitors, 10, 10, dummy, model, shape))
    assert not outcome.ok
    assert message in outcome.text


# test cell script: the schematic's own faults

@pytest.mark.parametrize("body, message", [
    ("xc1 t b {model} w={w} l={w}\nxc2 t b {model} w={w2} l={w}\n", "has w"),
    ("xc1 t b {model} w={w} l={w} m=2\n", "has m=, but each unit is written as an instance of its own"),
    ("xc1 t b {model} w={w} l={w}\n", "must be exactly one, the dummies' net"),
])
def test_the_test_cell_refuses_a_schematic_it_cannot_draw(tcl, tmp_path, body, message):
    folder = tmp_path / "netlist" / "sky130"
    folder.mkdir(parents=True)
    model = MODEL["sky130"]
    ports = "t b vss" if "exactly one" not in message else "t b vss other"
    (folder / "mim_bad.spice").write_text(
        f".subckt mim_bad {ports}\n" + body.format(model=model, w=10, w2=12) + ".ends\n")
    outcome = tcl(RECORDER + f"set root {tmp_path}\nset cell mim_bad\nproc route::label args {{}}\n"
                  f"source [file join {ROOT} layout tests mim_array.tcl]\n")
    assert not outcome.ok
    assert message in outcome.text


# the kit file's limits are those of the kit's own Magic device generator

GENERATORS = {"sky130": ("sky130A/libs.tech/magic/sky130A.tcl", "sky130::sky130_fd_pr__cap_mim_m3_1_defaults"),
              "sg13g2": ("ihp-sg13g2/libs.tech/magic/ihp-sg13g2-cap.tcl", "sg13g2::cap_cmim_defaults")}


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_device_limits_are_those_of_the_kits_device_generator(tcl, kit):
    path, proc = GENERATORS[kit]
    text = (PDK_ROOT / path).read_text()
    body = text[text.index(f"proc {proc}"):]
    body = body[:body.index("\n}")]
    values = {key: float(re.search(rf"\b{key}\s+([\d.]+)", body)[1]) for key in ("wmin", "wmax", "lmin", "lmax")}
    outcome = tcl(f"set device [kit::device {MODEL[kit]}]\n"
                  "list {*}[dict get $device w] {*}[dict get $device l]", kit=kit)
    assert outcome.ok, outcome.text
    assert [float(value) for value in outcome.text.split()] == \
        [values["wmin"], values["wmax"], values["lmin"], values["lmax"]]


# mim_cc holds the core's Cc exactly as the core netlist writes it

def units(path, cell, prefix):
    lines, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith(prefix):
            lines.append(tuple(word.lower() for word in words[1:]))
    return sorted(lines)


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_mim_cc_holds_the_cores_cc_units(kit):
    core = units(ROOT / "netlist" / kit / "opamp_core.spice", "opamp_core", "xcc")
    cell = units(ROOT / "netlist" / kit / "mim_cc.spice", "mim_cc", "xcc")
    assert len(core) >= 4
    assert cell == core


@pytest.mark.parametrize("kit, cell", CELLS)
def test_every_plate_bus_lies_on_the_track_grid_of_its_metal(tcl, kit, cell):
    outcome = tcl(drawn(kit, cell) +
                  "set found {}\n"
                  "dict for {net label} [dict get $core labels] {\n"
                  "    lassign $label key box\n"
                  "    set space [kit::rule [expr {$key eq {mim.top} ? {mim.top.metal.space} : {mim.bottom.metal.space}}]]\n"
                  "    set pitch [expr {[lindex $box 3] - [lindex $box 1] + $space}]\n"
                  "    lappend found $net:$key:[lindex $box 1]:$pitch\n"
                  "}\n"
                  "join $found ,", kit=kit)
    assert outcome.ok, outcome.text
    ports = capacitors(kit, cell)
    buses = {}
    for item in outcome.text.split(","):
        net, key, y0, pitch = item.split(":")
        buses[net] = (key, float(y0), float(pitch))
    for top, bottom in ports:
        assert buses[top][0] == "mim.bottom" and buses[bottom][0] == "mim.top"
        for net in (top, bottom):
            _, y0, pitch = buses[net]
            assert abs(y0 / pitch - round(y0 / pitch)) < 1e-6, net
