# Least sizes that pair_cc draws on each kit, the messages for the sizes under them, and a kit file that lacks a rule

import os
import re
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT

# Magic's painting commands as no-ops, so that a generator runs whole in tclsh
STUB = """
namespace eval magic {}
foreach command {box paint label port} { proc magic::$command args {} }
foreach name {route mos_row pair_cc mirror_array guard_ring mim_array} { source [file join $root layout prim $name.tcl] }
"""

# least finger width and length of a pair on each kit, in um (the test cells pair_cc_small draw them)
LEAST = {
    "sky130": {"model": "sky130_fd_pr__nfet_01v8", "w": 1.12, "l": 0.2},
    "sg13g2": {"model": "sg13_lv_nmos", "w": 1.15, "l": 0.13},
}
UNDER = 0.005


def pair(kit, w, l):
    model = LEAST[kit]["model"]
    devices = "".join(
        f"set {name} [dict create name x{name} model {model} type n w {w} l {l} fingers 2 "
        f"d d{name} g g{name} s s b vss]\n" for name in ("a", "b"))
    return STUB + devices + "set core [pair_cc $a $b]\nguard_ring n [dict get $core box]"


@pytest.mark.parametrize("kit", LEAST)
def test_pair_draws_at_the_least_size(tcl, kit):
    outcome = tcl(pair(kit, LEAST[kit]["w"], LEAST[kit]["l"]), kit=kit)
    assert outcome.ok, outcome.text


@pytest.mark.parametrize("kit, message", [
    ("sky130", "W = 1.115 um is too narrow for 3 m2 tracks over the row, which need at least 1.120 um by "
               "via1.width, via1.m1.enc.end and m2.space"),
    ("sg13g2", "W = 1.145 um is too narrow for 3 m2 tracks over the row, which need at least 1.150 um by "
               "via1.width (V1.a), via1.m1.enc.end (V1.c1) and m2.space (M2.b)"),
])
def test_width_just_under_the_least_is_refused_naming_the_rules(tcl, kit, message):
    w = round(LEAST[kit]["w"] - UNDER, 3)
    assert tcl(pair(kit, w, LEAST[kit]["l"]), kit=kit) == (False, message)


@pytest.mark.parametrize("kit, message", [
    ("sky130", "L = 0.195 um is too short for gate heads at this pitch, which need at least 0.200 um by "
               "poly.space, cont.width and poly.cont.enc"),
    ("sg13g2", "L = 0.125 um is under poly.width (Gat.a), 0.13 um"),
])
def test_length_just_under_the_least_is_refused_naming_the_rule(tcl, kit, message):
    l = round(LEAST[kit]["l"] - UNDER, 3)
    assert tcl(pair(kit, LEAST[kit]["w"], l), kit=kit) == (False, message)


def test_sky130_length_under_its_poly_width_is_refused_naming_the_rule(tcl):
    assert tcl(pair("sky130", LEAST["sky130"]["w"], 0.145), kit="sky130") == (
        False, "L = 0.145 um is under poly.width, 0.15 um")


@pytest.mark.parametrize("kit, message", [
    ("sky130", "W = 0.285 um is too narrow for a diffusion contact, which needs at least 0.290 um by "
               "cont.width and diff.cont.enc.end"),
    ("sg13g2", "W = 0.295 um is too narrow for a diffusion contact, which needs at least 0.300 um by "
               "cont.width (Cnt.a) and diff.cont.enc.end (Cnt.c)"),
])
def test_width_under_a_contact_is_refused_naming_the_rules(tcl, kit, message):
    least = {"sky130": 0.29, "sg13g2": 0.3}[kit]
    assert tcl(pair(kit, round(least - UNDER, 3), LEAST[kit]["l"]), kit=kit) == (False, message)


# a kit file with one rule or layer taken out

def kit_entries(section):
    text = (ROOT / "layout" / "kit" / "sg13g2.tcl").read_text()
    body = text.split(f"    {section} {{\n", 1)[1].split("\n    }\n", 1)[0]
    return [line.split()[0] for line in body.splitlines() if line.strip()]


# rules the kit file gives that no primitive reads yet
UNREAD_RULES = {"diff.width", "m1.width", "m2.width", "m2.area", "well.width",
                "well.diff.p.enc", "well.diff.n.space", "well.tap.p.space"}


def without(tmp_path, key):
    """A copy of the SG13G2 kit file with the line of KEY taken out, or whole for no KEY."""
    text = (ROOT / "layout" / "kit" / "sg13g2.tcl").read_text()
    lines = [line for line in text.splitlines() if key is None or not re.match(rf"^        {re.escape(key)} ", line)]
    assert key is None or len(lines) == len(text.splitlines()) - 1, f"{key} is not one line of the kit file"
    path = tmp_path / "sg13g2.tcl"
    path.write_text("\n".join(lines) + "\n")
    return path


# the PMOS pair in its n-tap ring, with its dummies tied and a port, a PMOS mirror and a MIM array read every rule
# and layer of the n-tap case
PMOS_CELL = ("".join(f"set {name} [dict create name x{name} model sg13_lv_pmos type p w 2 l 0.5 fingers 2 "
                     f"d d{name} g g{name} s vdd b vdd]\n" for name in ("a", "b")) +
             "set core [pair_cc $a $b]\nset ring [guard_ring p [dict get $core box]]\n"
             "foreach tie [dict get $core ties] { route::tie $tie [dict get $ring inner] }\n"
             "route::label vdd m1 [dict get $ring metal left]\n"
             "set c [dict create name xc model sg13_lv_pmos type p w 2 l 0.5 fingers 1 d ga g ga s vdd b vdd]\n"
             "set d [dict create name xd model sg13_lv_pmos type p w 2 l 0.5 fingers 8 d dd g ga s vdd b vdd]\n"
             "mirror_array [list $c $d]\n"
             "mim_array [list [dict create name xm top t bottom b units 4]] [dict create model cap_cmim w 10 l 10] vss")


def draw_without(tcl, tmp_path, key):
    return tcl(f"source {without(tmp_path, key)}\n" + STUB + PMOS_CELL, kit="")


def test_the_kit_file_draws_whole(tcl, tmp_path):
    outcome = draw_without(tcl, tmp_path, None)
    assert outcome.ok, outcome.text


@pytest.mark.parametrize("rule", [rule for rule in kit_entries("rules") if rule not in UNREAD_RULES])
def test_a_rule_the_kit_file_lacks_fails_with_its_name(tcl, tmp_path, rule):
    assert draw_without(tcl, tmp_path, rule) == (False, f"kit sg13g2 has no rule '{rule}'")


@pytest.mark.parametrize("rule", sorted(UNREAD_RULES))
def test_a_rule_no_primitive_reads_is_not_needed(tcl, tmp_path, rule):
    outcome = draw_without(tcl, tmp_path, rule)
    assert outcome.ok, outcome.text


# the n-tap ring and PMOS pair read every layer but the NMOS ones
@pytest.mark.parametrize("layer", [layer for layer in kit_entries("layers")
                                   if layer not in {"diff.n", "tap.p", "cont.diff.n", "cont.tap.p"}])
def test_a_layer_the_kit_file_lacks_fails_with_its_name(tcl, tmp_path, layer):
    assert draw_without(tcl, tmp_path, layer) == (False, f"kit sg13g2 has no layer '{layer}'")


# kit::rule and kit::cite

@pytest.mark.parametrize("kit, key, cited", [
    ("sg13g2", "poly.width", "poly.width (Gat.a)"),
    ("sky130", "poly.width", "poly.width"),
])
def test_cite_names_the_kit_rule_where_the_kit_file_gives_it(tcl, kit, key, cited):
    assert tcl(f"kit::cite {key}", kit=kit) == (True, cited)


@pytest.mark.parametrize("entry", ["{0.13 Gat.a extra}", "wide", "{Gat.a 0.13}", "{}"])
def test_a_garbled_rule_fails(tcl, entry):
    definition = ("tech t unit 1 grid 0.005 fingers m layers {} devices {} stacks {} "
                  f"rules {{poly.width {entry}}}")
    outcome = tcl(f"kit::define nokit {{{definition}}}\nkit::rule poly.width", kit="")
    assert not outcome.ok
    assert outcome.text.startswith("kit nokit gives rule 'poly.width' as ")


# the kit name nokit in a Magic build

def magic_build(tmp_path, **variables):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("HOWLGEN_")}
    environment.update({f"HOWLGEN_{key}": value for key, value in variables.items()})
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(ROOT / "layout" / "build.tcl")],
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120, cwd=tmp_path,
                          env=environment)


def test_build_for_nokit_fails_naming_the_kit(tmp_path):
    process = magic_build(tmp_path, KIT="nokit", CELL="pair_cc_n", SCRIPT="layout/tests/pair_cc.tcl",
                          OUT=str(tmp_path / "pair_cc_n"))
    assert process.returncode == 1
    assert "howlgen: pair_cc_n: unknown kit 'nokit': there is no kit file layout/kit/nokit.tcl" in process.stderr
    assert not (tmp_path / "pair_cc_n.gds").exists()


def test_build_without_a_cell_fails(tmp_path):
    process = magic_build(tmp_path, KIT="sky130", SCRIPT="layout/tests/pair_cc.tcl", OUT=str(tmp_path / "pair_cc_n"))
    assert process.returncode == 1
    assert "howlgen: build: HOWLGEN_CELL is not set" in process.stderr


# no primitive names a kit

def test_no_primitive_or_library_file_names_a_kit():
    found = []
    for path in sorted([*(ROOT / "layout" / "prim").glob("*.tcl"), *(ROOT / "layout" / "lib").glob("*.tcl")]):
        for number, line in enumerate(path.read_text().splitlines(), 1):
            code = line.split("#", 1)[0]
            if re.search(r"sky130|sg13", code, re.IGNORECASE):
                found.append(f"{path.relative_to(ROOT)}:{number}: {line.strip()}")
    assert found == []
