# Unit slots of the mirror array and the array drawn with Magic's painting recorded

import re
from fractions import Fraction

import pytest

from conftest import ROOT, recorder

# count sets with their rows and columns: one odd device, two, three, none, and the core mirrors of both kits
SHAPES = [
    ([1, 8], 3, 3),
    ([8, 1], 3, 3),
    ([1, 6, 29], 3, 13),
    ([29, 6, 1], 3, 13),
    ([2, 10, 72], 7, 12),
    ([72, 10, 2], 7, 12),
    ([1, 5, 40], 5, 11),
    ([3, 5, 7], 3, 5),
    ([7, 5, 3], 3, 5),
    ([2, 2], 2, 2),
    ([4, 6], 1, 10),
]
LETTERS = "ABCEFGHIJKLMNOPQRSTUVWXYZ"


def slots(tcl, counts, rows, columns):
    outcome = tcl(f"pattern::mirror_slots {{{' '.join(map(str, counts))}}} {rows} {columns}")
    assert outcome.ok, outcome.text
    return outcome.text.split()


@pytest.mark.parametrize("counts, rows, columns", SHAPES)
def test_every_device_has_its_units(tcl, counts, rows, columns):
    grid = slots(tcl, counts, rows, columns)
    assert len(grid) == rows and all(len(row) == columns for row in grid)
    text = "".join(grid)
    for index, count in enumerate(counts):
        assert text.count(LETTERS[index]) == count
    assert text.count("D") == rows * columns - sum(counts)


@pytest.mark.parametrize("counts, rows, columns", SHAPES)
def test_every_centroid_is_the_centre_exactly(tcl, counts, rows, columns):
    grid = slots(tcl, counts, rows, columns)
    centre = (Fraction(columns - 1, 2), Fraction(rows - 1, 2))
    for index in range(len(counts)):
        places = [(c, r) for r, row in enumerate(grid) for c, letter in enumerate(row) if letter == LETTERS[index]]
        centroid = (Fraction(sum(c for c, _ in places), len(places)), Fraction(sum(r for _, r in places), len(places)))
        assert centroid == centre, (LETTERS[index], grid)


def test_the_odd_device_with_the_fewest_units_takes_the_centre(tcl):
    assert slots(tcl, [1, 8], 3, 3)[1][1] == "A"
    assert slots(tcl, [8, 1], 3, 3)[1][1] == "B"
    assert slots(tcl, [29, 6, 1], 3, 13)[1][6] == "C"
    assert slots(tcl, [1, 6, 29], 3, 13)[1][6] == "A"


def test_dummies_fill_the_outermost_slots(tcl):
    grid = slots(tcl, [4, 4], 3, 5)
    text = "".join(grid)
    assert text.count("D") == 7
    # the centre slot has no partner, and the three pairs left over are the furthest from it
    assert grid[1][2] == "D"
    assert grid[0][0] == grid[2][4] == "D"


@pytest.mark.parametrize("counts, rows, columns, message", [
    ([1, 3, 5, 7], 5, 7, "at most three devices with an odd unit count, not 4"),
    ([1, 8], 2, 5, "the rows and columns must be odd, not 2 by 5"),
    ([1, 8], 3, 4, "the rows and columns must be odd, not 3 by 4"),
    ([1, 7], 1, 9, "at least 3 rows of 5 slots, not 1 by 9"),
    ([1, 7], 3, 3, "at least 3 rows of 5 slots, not 3 by 3"),
    ([4, 6], 1, 9, "10 units do not fit 1 by 9 slots"),
    ([1, 6, 29], 3, 12, "the rows and columns must be odd"),
    ([1, 6, 29], 3, 11, "36 units do not fit 3 by 11 slots"),
    ([1, 3, 10], 3, 5, "14 units with their dummies do not fit 3 by 5 slots"),
    ([1, 1, 6], 3, 5, "devices A and B each have one unit, and only one unit can sit on the centre"),
    ([0, 8], 3, 3, "device A has 0 units"),
    ([2, "x"], 3, 3, "device B has x units"),
    ([2, 2], 0, 4, "a whole number of rows and columns, not 0 by 4"),
    ([2, 2], 2, "two", "a whole number of rows and columns, not 2 by two"),
])
def test_shapes_that_cannot_hold_the_units_fail(tcl, counts, rows, columns, message):
    outcome = tcl(f"pattern::mirror_slots {{{' '.join(map(str, counts))}}} {rows} {columns}")
    assert not outcome.ok
    assert message in outcome.text


# the array drawn with every painted box recorded

RECORDER = recorder("route", "mos_row", "mirror_array", "guard_ring")


def drawn(kit, cell):
    """Tcl that draws the mirror test cell CELL of KIT with painting recorded, leaving its result in core."""
    return (RECORDER + f"set circuit [netlist::read [file join $root netlist {kit} {cell}.spice] {cell}]\n"
            "set devices {}\n"
            "dict for {name instance} [dict get $circuit instances] { lappend devices [netlist::mos $circuit $name] }\n"
            "set core [mirror_array $devices]\n")


CELLS = [(kit, cell) for kit in ("sky130", "sg13g2") for cell in ("mirror_ratio8", "mirror_bias", "mirror_pmos")]


@pytest.mark.parametrize("kit, cell", CELLS)
def test_the_array_reports_every_centroid_on_its_centre(tcl, kit, cell):
    outcome = tcl(drawn(kit, cell) +
                  "set worst 0.0\n"
                  "dict for {name offset} [dict get $core offsets] "
                  "{ foreach value $offset { set worst [expr {max($worst, abs($value))}] } }\n"
                  "list [dict size [dict get $core offsets]] $worst", kit=kit)
    assert outcome.ok, outcome.text
    devices, worst = outcome.text.split()
    assert int(devices) == len(re.findall(r"(?m)^x", (ROOT / "netlist" / kit / f"{cell}.spice").read_text()))
    assert float(worst) < 1e-9


@pytest.mark.parametrize("kit, cell", CELLS)
def test_painted_gates_put_every_centroid_on_the_centre(tcl, kit, cell):
    """Centroids from the poly fingers that were painted over the rows, not from the generator's own sums."""
    outcome = tcl(drawn(kit, cell) +
                  "set w [dict get [lindex $devices 0] w]\n"
                  "set fingers {}\n"
                  "foreach shape $magic::painted {\n"
                  "    lassign $shape layer x0 y0 x1 y1\n"
                  f"    if {{$layer eq [kit::layer poly] && $y1 - $y0 > $w}} {{ lappend fingers [list $x0 $x1 $y0] }}\n"
                  "}\n"
                  "list [join [dict get $core slots] ,] [join [lmap finger $fingers {join $finger :}] ,]", kit=kit)
    assert outcome.ok, outcome.text
    slots_text, fingers_text = outcome.text.split()
    grid = slots_text.split(",")
    fingers = [tuple(map(float, item.split(":"))) for item in fingers_text.split(",")]
    rows = sorted({round(y0, 4) for _, _, y0 in fingers})
    assert len(rows) == len(grid)
    points = {}
    for r, y in enumerate(rows):
        row = sorted((x0 + x1) / 2 for x0, x1, y0 in fingers if round(y0, 4) == y)
        # a dummy finger at both ends of every row, then one finger a slot
        assert len(row) == len(grid[r]) + 2
        for letter, x in zip(grid[r], row[1:-1]):
            points.setdefault(letter, []).append((x, y))
    everything = [p for letter, places in points.items() for p in places]
    centre_x = sum(x for x, _ in everything) / len(everything)
    centre_y = sum(y for _, y in everything) / len(everything)
    for letter, places in points.items():
        if letter == "D":
            continue
        assert abs(sum(x for x, _ in places) / len(places) - centre_x) < 1e-6, letter
        assert abs(sum(y for _, y in places) / len(places) - centre_y) < 1e-6, letter


@pytest.mark.parametrize("kit, cell, shape", [
    ("sky130", "mirror_ratio8", "3 3"), ("sky130", "mirror_bias", "3 13"),
    ("sg13g2", "mirror_ratio8", "3 3"), ("sg13g2", "mirror_bias", "7 12"),
    ("sky130", "mirror_pmos", "3 3"), ("sg13g2", "mirror_pmos", "3 3"),
])
def test_the_shape_is_about_square(tcl, kit, cell, shape):
    outcome = tcl(drawn(kit, cell) +
                  "lassign [dict get $core box] x0 y0 x1 y1\n"
                  "list [llength [dict get $core slots]] [string length [lindex [dict get $core slots] 0]] "
                  "[expr {($x1 - $x0) / ($y1 - $y0)}]", kit=kit)
    assert outcome.ok, outcome.text
    rows, columns, aspect = outcome.text.split()
    assert f"{rows} {columns}" == shape
    assert 0.6 < float(aspect) < 1.6


# refusals

def devices(kit, sizes):
    model = {"sky130": "sky130_fd_pr__nfet_01v8", "sg13g2": "sg13_lv_nmos"}[kit]
    lines = []
    for index, (w, l, fingers, d, g, s) in enumerate(sizes):
        lines.append(f"lappend devices [dict create name x{index} model {model} type n w {w} l {l} "
                     f"fingers {fingers} d {d} g {g} s {s} b vss]")
    return "set devices {}\n" + "\n".join(lines) + "\n"


@pytest.mark.parametrize("sizes, message", [
    ([(4, 1, 1, "in", "in", "vss")], "needs a reference device and at least one output, not 1 device"),
    ([(4, 1, 1, "in", "in", "vss"), (4, 2, 8, "out", "in", "vss")], "l differs (1, 2)"),
    ([(4, 1, 1, "in", "in", "vss"), (2, 1, 8, "out", "in", "vss")], "w differs (4, 2)"),
    ([(4, 1, 1, "in", "in", "vss"), (4, 1, 8, "out", "in", "out")], "has its drain and source on one net"),
    ([(4, 1, 1, "in", "vss", "vss"), (4, 1, 8, "out", "vss", "vss")], "a gate on the bulk net vss"),
])
def test_a_mirror_of_unequal_units_or_odd_wiring_is_refused(tcl, sizes, message):
    outcome = tcl(RECORDER + devices("sky130", sizes) + "mirror_array $devices")
    assert not outcome.ok
    assert message in outcome.text


def test_a_width_too_narrow_for_the_tracks_names_the_rules(tcl):
    sizes = [(1.5, 1, 1, "a", "in", "vss"), (1.5, 1, 2, "b", "in", "s1"), (1.5, 1, 2, "c", "in", "s2")]
    outcome = tcl(RECORDER + devices("sg13g2", sizes) + "mirror_array $devices 3 3", kit="sg13g2")
    assert not outcome.ok
    assert re.fullmatch(r"W = 1\.5 um is too narrow for 6 m2 tracks over the row, which need at least "
                        r"[0-9.]+ um by via1\.width \(V1\.a\), via1\.m1\.enc\.end \(V1\.c1\) and m2\.space \(M2\.b\)",
                        outcome.text), outcome.text
