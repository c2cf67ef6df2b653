# SPICE netlist reader

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SCHEMATICS = ROOT / "netlist" / "sky130"
LIMITS = CASES / "size_limits.spice"
INCLUDES = CASES / "include"
FINGERS_M = CASES / "fingers_m.spice"
FINGERS_NG = CASES / "fingers_ng.spice"
NODES = {"sky130": CASES / "nodes_m.spice", "sg13g2": CASES / "nodes_ng.spice"}

# each kit's transistor models, the metres or um of its size unit, and its finger parameter
KITS = {
    "sky130": ({"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}, 1.0, "m"),
    "sg13g2": ({"sg13_lv_nmos", "sg13_lv_pmos"}, 1e6, "ng"),
}
SCALES = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


def read_mos(tcl, path, cell, name, kit="sky130"):
    outcome = tcl(f"netlist::mos [netlist::read {{{path}}} {cell}] {name}", kit=kit)
    assert outcome.ok, outcome.text
    words = outcome.text.split()
    return dict(zip(words[0::2], words[1::2]))


# failures

def test_missing_file_fails_naming_the_file(tcl):
    path = CASES / "no_such_netlist.spice"
    outcome = tcl(f"netlist::read {{{path}}} pair")
    assert not outcome.ok
    assert str(path) in outcome.text


@pytest.mark.parametrize("name, line, words", [
    ("bad_width.spice", 4, "parameter w: '2x' is not a number"),
    ("stray_line.spice", 5, "garbled or unsupported line 'da ga s'"),
    ("node_after_parameters.spice", 4, "node 'vss' after the parameters"),
])
def test_garbled_line_fails_naming_path_and_line(tcl, name, line, words):
    path = CASES / name
    outcome = tcl(f"netlist::read {{{path}}} pair")
    assert not outcome.ok
    assert outcome.text.startswith(f"{path}:{line}: ")
    assert words in outcome.text


@pytest.mark.parametrize("path, cell, expected", [
    (CASES / "nokit_device.spice", "pair", "{path}:3: xa: 'nokit__nfet' is not a device of kit sky130"),
    (SCHEMATICS / "pair_cc_n.spice", "pair_cc_x", "{path}: no subcircuit pair_cc_x"),
])
def test_read_fails_with_the_whole_message(tcl, path, cell, expected):
    outcome = tcl(f"netlist::read {{{path}}} {cell}")
    assert not outcome.ok
    assert outcome.text == expected.format(path=path)


@pytest.mark.parametrize("kit, words", [
    ("nokit", "unknown kit 'nokit'"),
    ("", "no kit is loaded"),
])
def test_read_without_a_known_kit_fails(tcl, kit, words):
    path = SCHEMATICS / "pair_cc_n.spice"
    outcome = tcl(f"netlist::read {{{path}}} pair_cc_n", kit=kit)
    assert not outcome.ok
    assert words in outcome.text


# real schematics

@pytest.mark.parametrize("cell, model, kind, width, length, fingers, rail", [
    ("pair_cc_n", "sky130_fd_pr__nfet_01v8", "n", 2.0, 0.5, "4", "vss"),
    ("pair_cc_p", "sky130_fd_pr__pfet_01v8", "p", 4.0, 1.0, "2", "vdd"),
])
def test_pair_reads_back(tcl, cell, model, kind, width, length, fingers, rail):
    xa = read_mos(tcl, SCHEMATICS / f"{cell}.spice", cell, "xa")
    assert xa["model"] == model
    assert xa["type"] == kind
    assert float(xa["w"]) == width
    assert float(xa["l"]) == length
    assert xa["fingers"] == fingers
    assert (xa["d"], xa["g"], xa["s"], xa["b"]) == ("da", "ga", "s", rail)


@pytest.mark.parametrize("cell", ["pair_cc_n", "pair_cc_p"])
def test_pair_ports_read_in_order(tcl, cell):
    path = SCHEMATICS / f"{cell}.spice"
    outcome = tcl(f"dict get [netlist::read {{{path}}} {cell}] ports")
    assert outcome.ok, outcome.text
    rail = "vss" if cell.endswith("_n") else "vdd"
    assert outcome.text.split() == ["da", "db", "ga", "gb", "s", rail]


@pytest.mark.parametrize("name", ["xa", "xb"])
def test_upper_case_and_continuations_read_like_the_plain_netlist(tcl, name):
    plain = read_mos(tcl, SCHEMATICS / "pair_cc_n.spice", "pair_cc_n", name)
    continued = read_mos(tcl, CASES / "continued.spice", "PAIR_CC_N", name)
    assert continued == plain


# size limits

@pytest.mark.parametrize("name, fingers", [("xone", "1"), ("xnf1", "2")])
def test_sizes_at_the_limits_read(tcl, name, fingers):
    mos = read_mos(tcl, LIMITS, "limits", name)
    assert mos["fingers"] == fingers


@pytest.mark.parametrize("name, line, words", [
    ("xhalf", 7, "has m=2.5, not a whole number of 1 or more"),
    ("xzero", 8, "has m=0.0, not a whole number of 1 or more"),
    ("xnf2", 9, "nf > 1"),
    ("xnow", 10, "has no W"),
    ("xnol", 11, "has no L"),
    ("xw0", 12, "W <= 0"),
    ("xl0", 13, "L <= 0"),
])
def test_sizes_past_the_limits_fail(tcl, name, line, words):
    outcome = tcl(f"netlist::mos [netlist::read {{{LIMITS}}} limits] {name}")
    assert not outcome.ok
    assert outcome.text.startswith(f"{LIMITS}:{line}: transistor {name} ")
    assert words in outcome.text


# fingers by the kit's convention, against a parse of each instance line written apart from the reader

def spice_number(text):
    match = re.fullmatch(r"([-+0-9.e]+?)(meg|[kmunp])?", text.lower())
    assert match, f"'{text}' is not a number this test reads"
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def transistors_of(path, kit):
    """Finger count and total width in um of every transistor line of PATH, by KIT's convention."""
    models, unit, convention = KITS[kit]
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        nodes = [word.lower() for word in words[1:] if "=" not in word]
        if nodes[-1] not in models:
            continue
        params = dict(word.lower().split("=", 1) for word in words if "=" in word)
        total = spice_number(params["w"]) * unit
        copies = int(spice_number(params.get("m", "1")))
        if convention == "m":
            found[words[0].lower()] = (copies, total * copies)
        else:
            found[words[0].lower()] = (int(spice_number(params.get("ng", "1"))) * copies, total * copies)
    return found


READ_BACK = """
set circuit [netlist::read {%s} %s]
set found {}
dict for {name instance} [dict get $circuit instances] {
    if {[dict get $instance class] eq "mos"} {
        set mos [netlist::mos $circuit $name]
        lappend found $name [dict get $mos fingers] [expr {[dict get $mos w] * [dict get $mos fingers]}]
    }
}
set found
"""


@pytest.mark.parametrize("kit, path, cell", [
    ("sky130", ROOT / "netlist" / "sky130" / "opamp_core.spice", "opamp_core"),
    ("sky130", ROOT / "netlist" / "sky130" / "bias.spice", "bias"),
    ("sg13g2", ROOT / "netlist" / "sg13g2" / "opamp_core.spice", "opamp_core"),
    ("sg13g2", ROOT / "netlist" / "sg13g2" / "cascode_gates.spice", "cascode_gates"),
])
def test_every_transistor_reads_back_its_fingers_and_total_width(tcl, kit, path, cell):
    expected = transistors_of(path, kit)
    assert expected, f"no transistor line found in {path}"
    outcome = tcl(READ_BACK % (path, cell), kit=kit)
    assert outcome.ok, outcome.text
    words = outcome.text.split()
    read = {name: (int(fingers), float(total))
            for name, fingers, total in zip(words[0::3], words[1::3], words[2::3])}
    assert sorted(read) == sorted(expected)
    for name, (fingers, total) in expected.items():
        assert read[name][0] == fingers, f"{name}: {read[name][0]} fingers read, {fingers} in the netlist"
        assert read[name][1] == pytest.approx(total, rel=1e-9), f"{name}: total W {read[name][1]} um read"


def test_sg13g2_load_pair_splits_into_common_centroid_rows(tcl):
    path = ROOT / "netlist" / "sg13g2" / "opamp_core.spice"
    outcome = tcl(f"pattern::cc_rows [dict get [netlist::mos [netlist::read {{{path}}} opamp_core] xm3] fingers]",
                  kit="sg13g2")
    assert outcome == (True, "DABD DBAD")


def test_mult_equal_to_m_reads_on_an_m_kit(tcl):
    mos = read_mos(tcl, FINGERS_M, "fingers", "xsame")
    assert (mos["fingers"], float(mos["w"])) == ("3", 1.0)


@pytest.mark.parametrize("name, line, words", [
    ("xmult", 6, "has mult=3.0 and m=2, which must be equal"),
    ("xmultonly", 7, "has mult=2.0 and m=1, which must be equal"),
    ("xng", 8, "has ng, but kit sky130 gives W a finger and the finger count as m"),
])
def test_finger_parameters_past_the_m_convention_fail(tcl, name, line, words):
    outcome = tcl(f"netlist::mos [netlist::read {{{FINGERS_M}}} fingers] {name}")
    assert not outcome.ok
    assert outcome.text == f"{FINGERS_M}:{line}: transistor {name} {words}"


# W over ng is a finger; m repeats the whole device
@pytest.mark.parametrize("name, fingers, width", [
    ("xone", "1", 0.5),
    ("xng", "4", 2.0),
    ("xng_m", "8", 2.0),
    ("xgrid", "3", 0.005),
])
def test_finger_parameters_at_the_ng_convention_read(tcl, name, fingers, width):
    mos = read_mos(tcl, FINGERS_NG, "fingers", name, kit="sg13g2")
    assert mos["fingers"] == fingers
    assert float(mos["w"]) == pytest.approx(width, rel=1e-9)


# pair_cc compares the two devices' W as text, so a finger's W must read the same however the total is written
def test_finger_width_reads_on_the_grid_however_the_total_is_written(tcl):
    widths = [read_mos(tcl, FINGERS_NG, "widths", name, kit="sg13g2")["w"] for name in ("xmicro", "xexponent")]
    assert widths == ["8.0", "8.0"]


@pytest.mark.parametrize("name, line, words", [
    ("xhalf", 9, "has ng=2.5, not a whole number of 1 or more"),
    ("xzero", 10, "has ng=0.0, not a whole number of 1 or more"),
    ("xoffgrid", 11, "has W a finger of 0.3333333333333333 um (W over ng=3), off the kit's 0.005 um grid"),
    ("xmhalf", 12, "has m=1.5, not a whole number of 1 or more"),
    ("xnf", 13, "has nf, but kit sg13g2 gives W the device's total width and the finger count as ng"),
    ("xmult", 14, "has mult, but kit sg13g2 gives W the device's total width and the finger count as ng"),
])
def test_finger_parameters_past_the_ng_convention_fail(tcl, name, line, words):
    outcome = tcl(f"netlist::mos [netlist::read {{{FINGERS_NG}}} fingers] {name}", kit="sg13g2")
    assert not outcome.ok
    assert outcome.text == f"{FINGERS_NG}:{line}: transistor {name} {words}"


# .include

def test_top_netlist_reads_its_blocks_as_subcircuits(tcl):
    path = SCHEMATICS / "opamp.spice"
    outcome = tcl(f"set circuit [netlist::read {{{path}}} opamp]\n"
                  "list [dict get $circuit name] [dict get $circuit ports] [lmap name {xcore xbias} "
                  "{list $name [dict get $circuit instances $name model] [dict get $circuit instances $name class]}]")
    assert outcome.ok, outcome.text
    assert outcome.text == "opamp {inp inn out vdd vss ibias_out} {{xcore opamp_core subckt} {xbias bias subckt}}"


def test_subcircuit_of_an_included_file_reads(tcl):
    mos = read_mos(tcl, SCHEMATICS / "opamp.spice", "opamp_core", "xm3")
    assert (mos["fingers"], float(mos["w"]), mos["d"], mos["g"]) == ("6", 8.0, "d1", "d1")


def test_includes_follow_the_including_files_folder(tcl):
    path = INCLUDES / "top.spice"
    outcome = tcl(f"dict get [netlist::read {{{path}}} top] instances xpair class")
    assert outcome == (True, "subckt")
    mos = read_mos(tcl, path, "unit", "xm")
    assert (mos["fingers"], float(mos["w"])) == ("4", 2.0)


@pytest.mark.parametrize("name, cell, expected", [
    ("missing.spice", "unit",
     "{dir}/missing.spice:3: included file {dir}/parts/no_such_netlist.spice does not exist"),
    ("cycle_a.spice", "b", "{dir}/cycle_b.spice:5: .include of {dir}/cycle_a.spice closes a cycle"),
    ("self.spice", "unit", "{dir}/self.spice:2: .include of {dir}/self.spice closes a cycle"),
    ("twice.spice", "unit",
     "{dir}/twice.spice:4: subcircuit unit is defined twice, first at {dir}/parts/unit.spice:2"),
    ("twice_here.spice", "unit",
     "{dir}/twice_here.spice:4: subcircuit unit is defined twice, first at {dir}/twice_here.spice:2"),
    ("inside.spice", "top", "{dir}/inside.spice:3: .include inside subcircuit top"),
    ("no_name.spice", "unit", "{dir}/no_name.spice:2: .include must name one file"),
])
def test_bad_include_fails_naming_file_and_line(tcl, name, cell, expected):
    outcome = tcl(f"netlist::read {{{INCLUDES / name}}} {cell}")
    assert not outcome.ok
    assert outcome.text == expected.format(dir=INCLUDES)


# every subcircuit of both kits' netlists

COMMITTED = [(path.parent.name, path, match.group(1))
             for path in sorted((ROOT / "netlist").glob("*/*.spice"))
             for match in re.finditer(r"^\.subckt\s+(\S+)", path.read_text(), re.MULTILINE | re.IGNORECASE)]


def test_every_committed_netlist_gives_a_subcircuit():
    assert {kit for kit, _, _ in COMMITTED} == set(KITS)
    assert {path for _, path, _ in COMMITTED} == set((ROOT / "netlist").glob("*/*.spice"))


@pytest.mark.parametrize("kit, path, cell", COMMITTED,
                         ids=[f"{kit}-{path.name}-{cell}" for kit, path, cell in COMMITTED])
def test_every_subcircuit_of_a_committed_netlist_reads(tcl, kit, path, cell):
    outcome = tcl(f"dict get [netlist::read {{{path}}} {cell}] name", kit=kit)
    assert outcome == (True, cell.lower())


# node counts, on both kits' finger conventions

@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_instances_with_as_many_nodes_as_ports_read(tcl, kit):
    outcome = tcl(f"set circuit [netlist::read {{{NODES[kit]}}} right]\n"
                  "list [lmap name {xn xp xr xc xu} {dict get $circuit instances $name class}] "
                  "[dict get [netlist::mos $circuit xn] fingers] [dict get [netlist::mos $circuit xp] fingers]",
                  kit=kit)
    assert outcome == (True, "{mos mos res cap subckt} 2 2")


# the line, instance, its node count, and the subcircuit's name, port count and ports
KIT_DEVICES = {
    "sky130": [
        ("mos_few", 15, "xm", 3, "sky130_fd_pr__nfet_01v8", 4, "d g s b"),
        ("mos_many", 18, "xm", 5, "sky130_fd_pr__nfet_01v8", 4, "d g s b"),
        ("res_few", 21, "xr", 2, "sky130_fd_pr__res_high_po", 3, "r0 r1 b"),
        ("res_many", 24, "xr", 4, "sky130_fd_pr__res_high_po", 3, "r0 r1 b"),
        ("cap_few", 27, "xc", 1, "sky130_fd_pr__cap_mim_m3_1", 2, "c0 c1"),
        ("cap_many", 30, "xc", 3, "sky130_fd_pr__cap_mim_m3_1", 2, "c0 c1"),
        ("above", 15, "xm", 3, "sky130_fd_pr__nfet_01v8", 4, "d g s b"),
    ],
    "sg13g2": [
        ("mos_few", 15, "xm", 3, "sg13_lv_nmos", 4, "d g s b"),
        ("mos_many", 18, "xm", 5, "sg13_lv_nmos", 4, "d g s b"),
        ("res_few", 21, "xr", 2, "rppd", 3, "1 2 bn"),
        ("res_many", 24, "xr", 4, "rppd", 3, "1 2 bn"),
        ("cap_few", 27, "xc", 1, "cap_cmim", 2, "plus minus"),
        ("cap_many", 30, "xc", 3, "cap_cmim", 2, "plus minus"),
        ("above", 15, "xm", 3, "sg13_lv_nmos", 4, "d g s b"),
    ],
}


@pytest.mark.parametrize("kit, cell, line, name, count, model, ports, names",
                         [(kit, *row) for kit, rows in KIT_DEVICES.items() for row in rows])
def test_kit_device_with_a_node_too_few_or_too_many_fails(tcl, kit, cell, line, name, count, model, ports, names):
    path = NODES[kit]
    outcome = tcl(f"netlist::read {{{path}}} {cell}", kit=kit)
    assert outcome == (False, f"{path}:{line}: instance {name} has {count} nodes, "
                              f"but subcircuit {model} of kit {kit} has {ports} ports ({names})")


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
@pytest.mark.parametrize("cell, line, count", [("unit_few", 33, 3), ("unit_many", 36, 5)])
def test_own_subcircuit_with_a_node_too_few_or_too_many_fails(tcl, kit, cell, line, count):
    path = NODES[kit]
    outcome = tcl(f"netlist::read {{{path}}} {cell}", kit=kit)
    assert outcome == (False, f"{path}:{line}: instance xu has {count} nodes, "
                              f"but subcircuit unit of {path}:10 has 4 ports (d g s b)")


@pytest.mark.parametrize("cell, line, count", [("few", 5, 3), ("many", 9, 5)])
def test_subcircuit_of_an_included_file_with_a_node_too_few_or_too_many_fails(tcl, cell, line, count):
    path = INCLUDES / "nodes.spice"
    outcome = tcl(f"netlist::read {{{path}}} {cell}")
    assert outcome == (False, f"{path}:{line}: instance xu has {count} nodes, "
                              f"but subcircuit unit of {INCLUDES}/parts/unit.spice:2 has 4 ports (d g s b)")


# a device that is not the kit's has no ports to count against, so it fails below the read cell too
@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_device_not_of_the_kit_below_the_read_cell_fails(tcl, kit):
    path = NODES[kit]
    outcome = tcl(f"netlist::read {{{path}}} above_nokit", kit=kit)
    assert outcome == (False, f"{path}:46: xm: 'nokit__nfet' is not a device of kit {kit}")


# the load test cell draws exactly the core's load
@pytest.mark.parametrize("cell_name, core_name", [("xa", "xm3"), ("xb", "xm4")])
def test_load_test_cell_matches_the_core(tcl, cell_name, core_name):
    cell = read_mos(tcl, SCHEMATICS / "pair_cc_load.spice", "pair_cc_load", cell_name)
    core = read_mos(tcl, SCHEMATICS / "opamp_core.spice", "opamp_core", core_name)
    del cell["name"], core["name"]
    assert cell == core
