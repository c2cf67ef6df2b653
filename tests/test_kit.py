# Kit loading and lookups

import pytest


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
    assert tcl(f"kit::device {model}") == (True, "class mos type n")


def test_unknown_device_model_fails(tcl):
    outcome = tcl("kit::device nokit__nfet")
    assert not outcome.ok
    assert outcome.text == "'nokit__nfet' is not a device of kit sky130"
