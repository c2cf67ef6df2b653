# Inputs of the sizing: ngspice logs, the core netlist, kits, law files and one ngspice run

import re
from pathlib import Path

import pytest

from sizing import kits, netlist, spice, study
from sizing.kits import SizingError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "sizing"
SKY130 = kits.kit("sky130")
GM = "@m.xl.xm1.msky130_fd_pr__nfet_01v8[gm]"


# printed values

def test_printed_returns_each_value():
    log = f"\nNo. of Data Rows : 1\n{GM} = 1.5e-3\ni(vdd_l) = -2.500000e-04\nsizing-run-complete\n"
    assert spice.printed(log, [GM, "i(vdd_l)"]) == {GM: 1.5e-3, "i(vdd_l)": -2.5e-4}


@pytest.mark.parametrize("line, words", [
    ("gm = 1.5e-3x", "garbled ngspice line: 'gm = 1.5e-3x'"),
    ("gm = nan", "not finite: 'gm = nan'"),
])
def test_printed_garbled_value_fails_quoting_the_line(line, words):
    with pytest.raises(SizingError, match=re.escape(words)):
        spice.printed(f"id = 1e-5\n{line}\n", ["id", "gm"])


def test_printed_missing_name_fails_naming_it():
    with pytest.raises(SizingError, match=re.escape("printed no value for gm")):
        spice.printed("id = 1e-5\n", ["id", "gm"])


# core netlist

def test_missing_netlist_fails_naming_the_path():
    path = CASES / "no_such_core.spice"
    with pytest.raises(SizingError, match=re.escape(str(path))):
        netlist.read(path, SKY130)


def test_netlist_of_another_kit_fails_naming_the_instance():
    path = CASES / "nokit_core.spice"
    with pytest.raises(SizingError) as error:
        netlist.read(path, SKY130)
    assert str(error.value) == f"{path}: xm1 uses nokit__nfet, which is not a device of kit sky130"


@pytest.mark.parametrize("name, words", [
    ("core_no_length.spice", "transistor xm6 needs a positive w and l"),
    ("core_half_finger.spice", "transistor xm5 has m=6.5, not a whole count"),
])
def test_core_with_a_bad_transistor_fails_naming_it(name, words):
    with pytest.raises(SizingError, match=re.escape(words)):
        netlist.read(CASES / name, SKY130)


def test_repository_core_has_every_role():
    core = netlist.read(ROOT / "netlist" / "sky130" / "opamp_core.spice", SKY130)
    roles = ["xm1", "xm2", "xm3", "xm4", "xm5", "xm6", "xm7", "xmb", "xrz", "xcc"]
    assert sorted(core.instances) == sorted(roles)


# kits and law files

def test_unknown_kit_fails_naming_it():
    with pytest.raises(SizingError, match="unknown kit 'nokit'"):
        kits.kit("nokit")


@pytest.mark.parametrize("name, words", [
    ("law_missing_corner.toml", "the law must give exactly the corners tt, ss_hot, ss_cold, ff_cold, ff_hot"),
    ("law_tt_not_one.toml", "the law gives positive fractions of tt, and 1 at tt"),
])
def test_bad_law_fails_naming_the_file(name, words):
    path = CASES / name
    with pytest.raises(SizingError) as error:
        study.settings(path, SKY130.corners())
    assert str(error.value) == f"{path}: {words}"


# ngspice run

def test_run_of_a_divider_prints_its_midpoint(tmp_path):
    log = spice.run(SKY130, (CASES / "divider.sp").read_text(), tmp_path / "run")
    assert "sizing-run-complete" in log
    assert spice.printed(log, ["v(mid)"]) == {"v(mid)": pytest.approx(0.9, rel=1e-6)}


@pytest.mark.parametrize("name, words", [
    ("divider_bad_value.sp", "Error on line 4"),
    ("divider_missing_include.sp", "Could not find include file no_such_models.spice"),
    ("divider_short_line.sp", "is not a valid resistor instance line"),
])
def test_run_of_a_broken_deck_fails(tmp_path, name, words):
    with pytest.raises(SizingError, match=words):
        spice.run(SKY130, (CASES / name).read_text(), tmp_path / "run")
