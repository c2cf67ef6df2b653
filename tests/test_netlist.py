# SPICE netlist reader

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SCHEMATICS = ROOT / "netlist" / "sky130"
LIMITS = CASES / "size_limits.spice"


def read_mos(tcl, path, cell, name):
    outcome = tcl(f"netlist::mos [netlist::read {{{path}}} {cell}] {name}")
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
    ("xhalf", 7, "not a whole number of fingers"),
    ("xzero", 8, "not a whole number of fingers"),
    ("xnf2", 9, "nf > 1"),
    ("xnow", 10, "has no W"),
    ("xnol", 11, "has no L"),
    ("xw0", 12, "W <= 0"),
    ("xl0", 13, "L <= 0"),
    ("xthree", 14, "3 nodes, not 4"),
])
def test_sizes_past_the_limits_fail(tcl, name, line, words):
    outcome = tcl(f"netlist::mos [netlist::read {{{LIMITS}}} limits] {name}")
    assert not outcome.ok
    assert outcome.text.startswith(f"limits line {line}: transistor {name} ")
    assert words in outcome.text
