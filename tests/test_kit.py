# Kit loading and lookups

import os
import re
from pathlib import Path

import pytest

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def test_loading_sky130_names_the_kit(tcl):
    outcome = tcl("kit::name")
    assert outcome == (True, "sky130")


def test_loading_unknown_kit_fails(tcl):
    outcome = tcl("kit::load nokit", kit="")
    assert not outcome.ok
    assert "unknown kit 'nokit'" in outcome.text


def test_lookup_with_no_kit_loaded_fails(tcl):
    outcome = tcl("kit::rule poly.width", kit="")
    assert not outcome.ok
    assert "no kit is loaded" in outcome.text


# rules and layers

@pytest.mark.parametrize("rule, value", [
    ("poly.width", 0.15),
    ("diff.space", 0.27),
    ("m1.width", 0.14),
])
def test_known_rule_returns_the_kit_value(tcl, rule, value):
    outcome = tcl(f"kit::rule {rule}")
    assert outcome.ok, outcome.text
    assert float(outcome.text) == value


def test_unknown_rule_fails_naming_rule_and_kit(tcl):
    outcome = tcl("kit::rule poly.nosuch")
    assert not outcome.ok
    assert outcome.text == "kit sky130 has no rule 'poly.nosuch'"


def test_known_layer_returns_the_magic_layer(tcl):
    assert tcl("kit::layer m1") == (True, "metal1")


def test_unknown_layer_fails(tcl):
    outcome = tcl("kit::layer m9")
    assert not outcome.ok
    assert outcome.text == "kit sky130 has no layer 'm9'"


def test_unknown_stack_fails(tcl):
    outcome = tcl("kit::stack via9")
    assert not outcome.ok
    assert "no contact stack 'via9'" in outcome.text


# devices

@pytest.mark.parametrize("model", ["sky130_fd_pr__nfet_01v8", "SKY130_FD_PR__NFET_01V8"])
def test_known_device_in_either_case(tcl, model):
    assert tcl(f"kit::device {model}") == (True, "class mos type n ports {d g s b}")


def test_unknown_device_model_fails(tcl):
    outcome = tcl("kit::device nokit__nfet")
    assert not outcome.ok
    assert outcome.text == "'nokit__nfet' is not a device of kit sky130"


# finger convention

@pytest.mark.parametrize("kit, convention", [("sky130", "m"), ("sg13g2", "ng")])
def test_kit_names_its_finger_convention(tcl, kit, convention):
    assert tcl("kit::get fingers", kit=kit) == (True, convention)


DEFINITION = "tech t unit 1 grid 0.005 layers {} rules {} devices {} stacks {}"


def test_kit_file_without_a_finger_convention_fails(tcl):
    outcome = tcl(f"kit::define nokit {{{DEFINITION}}}", kit="")
    assert outcome == (False, "kit file for nokit has no section 'fingers'")


def test_kit_file_with_an_unknown_finger_convention_fails(tcl):
    outcome = tcl(f"kit::define nokit {{{DEFINITION} fingers nf}}", kit="")
    assert outcome == (False, "kit file for nokit gives fingers 'nf', not m or ng")


@pytest.mark.parametrize("device, missing", [
    ("{class mos type n}", "ports"),
    ("{type n ports {d g s b}}", "class"),
    ("{class mos type n ports {}}", "ports"),
])
def test_kit_file_with_a_device_short_of_its_class_or_ports_fails(tcl, device, missing):
    definition = DEFINITION.replace("devices {}", f"devices {{nokit_nmos {device}}}")
    outcome = tcl(f"kit::define nokit {{{definition} fingers m}}", kit="")
    assert outcome == (False, f"kit file for nokit gives device nokit_nmos no {missing}")


# each device's ports against every .subckt line of the model in the kit's own model files
MODEL_FILES = {"sky130": ("sky130A/libs.ref/sky130_fd_pr/spice", "*.spice"),
               "sg13g2": ("ihp-sg13g2/libs.tech/ngspice/models", "*.lib")}


def subckt_ports(folder, pattern, models):
    found = {model: set() for model in models}
    for path in sorted(folder.glob(pattern)):
        text = re.sub(r"\n\+", " ", path.read_text(errors="replace"))
        for line in text.splitlines():
            words = line.lower().split()
            if len(words) > 1 and words[0] == ".subckt" and words[1] in found:
                found[words[1]].add(tuple(word for word in words[2:] if "=" not in word))
    return found


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_device_ports_are_those_of_the_kits_models(tcl, kit):
    outcome = tcl("set found {}\n"
                  "dict for {model device} [kit::get devices] {lappend found $model [join [dict get $device ports] ,]}\n"
                  "set found", kit=kit)
    assert outcome.ok, outcome.text
    words = outcome.text.split()
    ports = {model: tuple(names.split(",")) for model, names in zip(words[0::2], words[1::2])}
    folder, pattern = MODEL_FILES[kit]
    found = subckt_ports(PDK_ROOT / folder, pattern, ports)
    assert found == {model: {names} for model, names in ports.items()}


# SG13G2

def test_sg13g2_names_its_tech_unit_and_grid(tcl):
    outcome = tcl("list [kit::name] [kit::get tech] [kit::get unit] [kit::get grid]", kit="sg13g2")
    assert outcome == (True, "sg13g2 ihp-sg13g2 1e6 0.005")


@pytest.mark.parametrize("model, device", [
    ("sg13_lv_nmos", "class mos type n ports {d g s b}"),
    ("sg13_lv_pmos", "class mos type p ports {d g s b}"),
    ("rppd", "class res ports {1 2 bn}"),
    ("cap_cmim", "class cap ports {plus minus} w {2.0 30.0} l {2.0 30.0}"),
])
def test_sg13g2_devices(tcl, model, device):
    assert tcl(f"kit::device {model}", kit="sg13g2") == (True, device)


@pytest.mark.parametrize("rule, value", [
    ("poly.width", 0.13),
    ("diff.space", 0.21),
    ("m1.space", 0.18),
    ("via1.width", 0.2),
    ("via1.m1.enc", 0.005),
])
def test_sg13g2_rule_returns_the_value_of_its_magic_drc_section(tcl, rule, value):
    outcome = tcl(f"kit::rule {rule}", kit="sg13g2")
    assert outcome.ok, outcome.text
    assert float(outcome.text) == value


@pytest.mark.parametrize("key, layer", [("m1", "metal1"), ("tap.p", "psubdiff"), ("cont.diff.n", "ndiffc")])
def test_sg13g2_layers(tcl, key, layer):
    assert tcl(f"kit::layer {key}", kit="sg13g2") == (True, layer)


def test_sg13g2_contact_lands_on_metal1_with_no_local_interconnect(tcl):
    outcome = tcl("list [llength [kit::stack contact]] {*}[lindex [kit::stack contact] 0]", kit="sg13g2")
    assert outcome == (True, "1 metal m1 side 0 end 0.05")
