# checks/mim_cap.py: kit values, unit sizes and limits, the AC measurement and the plate-to-substrate reader

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT, load_module

CHECK = ROOT / "checks" / "mim_cap.py"
CASES = ROOT / "tests" / "cases" / "mim_cap"
KITS = ("sky130", "sg13g2")
REAL_PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


mim_cap = load_module("mim_cap", CHECK)
MimError = mim_cap.MimError

# the files that the checker reads for each kit, and through Kit.models the ones that the tt corner needs
KIT_FILES = {
    "sky130": {
        "library": "sky130A/libs.tech/combined/sky130.lib.spice",
        "parameters": "sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice",
        "models": "sky130A/libs.tech/combined/continuous/models_capacitors.spice",
        "magic": "sky130A/libs.tech/magic/sky130A.tcl",
    },
    "sg13g2": {
        "mos": "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib",
        "res": "ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib",
        "corner": "ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib",
        "models": "ihp-sg13g2/libs.tech/ngspice/models/capacitors_mod.lib",
        "magic": "ihp-sg13g2/libs.tech/magic/ihp-sg13g2-cap.tcl",
    },
}
PROCS = {"sky130": "sky130::sky130_fd_pr__cap_mim_m3_1_defaults", "sg13g2": "sg13g2::cap_cmim_defaults"}


def kit_tree(tmp_path, kit, copied=(), left_out=()):
    """A PDK_ROOT in TMP_PATH with only the files that the checker needs for KIT, each linked to the real one, but
    those named in COPIED copied so that a test can damage them and those in LEFT_OUT missing."""
    root = tmp_path / "pdk"
    for key, relative in KIT_FILES[kit].items():
        if key in left_out:
            continue
        target = root / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        if key in copied:
            shutil.copyfile(REAL_PDK / relative, target)
        else:
            target.symlink_to(REAL_PDK / relative)
    return root


def damage(root, kit, key, old, new, after=""):
    """Replace the first OLD after the first AFTER in the copied file KEY of KIT."""
    path = root / KIT_FILES[kit][key]
    text = path.read_text()
    start = text.index(after)
    at = text.index(old, start)
    path.write_text(text[:at] + new + text[at + len(old):])


def hand(kit, netlist, cell):
    """{(top, bottom): F} of the cell, as the checker gives them."""
    values = mim_cap.read_values(kit)
    return {(item.top, item.bottom): item.value(values) for item in mim_cap.capacitors(kit, netlist, cell)}


def unit_value(kit):
    return hand(kit, CASES / f"units_{kit}.spice", "one")[("top", "bottom")]


# kit values

def test_tt_values_of_sky130():
    values = mim_cap.read_values("sky130")
    assert (values.area, values.perimeter, values.grow, values.factor) == pytest.approx((2e-15, 0.0, 0.15, 1.0))


def test_tt_values_of_sg13g2():
    values = mim_cap.read_values("sg13g2")
    assert (values.area, values.perimeter, values.grow, values.factor) == pytest.approx((1.5e-15, 40e-18, 0.0, 1.0))


@pytest.mark.parametrize("kit", KITS)
def test_tree_of_the_needed_files_alone_gives_the_kit_values(tmp_path, monkeypatch, kit):
    expected = unit_value(kit)
    monkeypatch.setenv("PDK_ROOT", str(kit_tree(tmp_path, kit)))
    assert unit_value(kit) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("kit, key", [(kit, key) for kit in KITS for key in KIT_FILES[kit]])
def test_missing_kit_file_fails_naming_it(tmp_path, monkeypatch, kit, key):
    monkeypatch.setenv("PDK_ROOT", str(kit_tree(tmp_path, kit, left_out=[key])))
    with pytest.raises(MimError, match=re.escape(Path(KIT_FILES[kit][key]).name) + " does not exist"):
        unit_value(kit)


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(MimError, match="PDK_ROOT is not set"):
        unit_value("sg13g2")


@pytest.mark.parametrize("kit, key, old, new, after, message", [
    ("sky130", "parameters", "{2e-15+", "{2e-15x+", "sw_cap_mim_ca", r"sw_cap_mim_ca: '.*' is not a value"),
    ("sky130", "parameters", "{1.5e-07+", "{1.5e-O7+", "sw_cap_mim_dw", r"sw_cap_mim_dw: '.*' is not a value"),
    ("sky130", "parameters", ".param sw_cap_mim_dw", "* sw_cap_mim_dw", "", "defines sw_cap_mim_dw nowhere"),
    ("sky130", "models", "{l+sw_cap_mim_dw*1e6}", "{l+2*sw_cap_mim_dw*1e6}", "", "is not C = sw_cap_mim_ca"),
    ("sky130", "models", "c1 c0  c1 c = {carea}", "c1 c0  c1 c = {2*carea}", "", "is not C = sw_cap_mim_ca"),
    ("sg13g2", "corner", "1.5E-15", "1.5E-15x", "cap_typ", r"cap_carea: '1\.5E-15x' is not a value"),
    ("sg13g2", "corner", ".param cap_carea", "* cap_carea", "cap_typ", "defines cap_carea nowhere"),
    ("sg13g2", "corner", ".include capacitors_mod.lib", "", "cap_typ", "does not include capacitors_mod.lib"),
    ("sg13g2", "models", "CJSW=40E-18", "CJSW=40E-1B", "", r"cmim_core CJSW: '40E-1B' is not a value"),
    ("sg13g2", "models", "CJSW=40E-18", "CJSW=40E-18 NARROW=0.1", "", "not CJ and CJSW"),
    ("sg13g2", "models", ".param sf=1E-6", ".param sf=1E-9", "", "over sf = 1e-09, not the kit.s size unit in um"),
    ("sg13g2", "models", "w=w/sf scale=1", "w=w/sf scale=2", "", "not cmim_core on l/sf and w/sf at scale 1"),
])
def test_garbled_model_file_fails(tmp_path, monkeypatch, kit, key, old, new, after, message):
    root = kit_tree(tmp_path, kit, copied=[key])
    damage(root, kit, key, old, new, after)
    monkeypatch.setenv("PDK_ROOT", str(root))
    with pytest.raises(MimError, match=message):
        unit_value(kit)


@pytest.mark.parametrize("kit, old, new, message", [
    ("sky130", "wmin 2.00", "wmin 2.0O", "wmin '2.0O' is not a number"),
    ("sky130", "lmax 30.0", "lmax", "not pairs of a name and a value"),
    ("sg13g2", "wmax 30.0 ", "", "gives no wmax"),
    ("sg13g2", "compatible {cap_cmim cap_rfcmim}", "compatible {cap_cmim cap_rfcmim", "unbalanced braces"),
])
def test_garbled_device_defaults_fail(tmp_path, monkeypatch, kit, old, new, message):
    root = kit_tree(tmp_path, kit, copied=["magic"])
    damage(root, kit, "magic", old, new, f"proc {PROCS[kit]}")
    monkeypatch.setenv("PDK_ROOT", str(root))
    with pytest.raises(MimError, match=message):
        unit_value(kit)


@pytest.mark.parametrize("name", ["nokit", "SKY130", ""])
def test_unknown_kit_fails(name):
    with pytest.raises(MimError, match=f"unknown kit '{name}'"):
        mim_cap.read_values(name)
    with pytest.raises(MimError, match=f"unknown kit '{name}'"):
        mim_cap.capacitors(name, CASES / "units_sky130.spice", "one")


# unit sizes and limits

@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("cell, limit, size", [
    ("wmin_past", "wmin", "W 1.99 um"), ("wmax_past", "wmax", "W 30.01 um"),
    ("lmin_past", "lmin", "L 1.99 um"), ("lmax_past", "lmax", "L 30.01 um"),
])
def test_unit_just_past_a_limit_is_refused_naming_it(kit, cell, limit, size):
    bound = "2" if limit.endswith("min") else "30"
    message = f"xc1, {size}, is past {limit} {bound} um of {PROCS[kit]} in .*magic"
    with pytest.raises(MimError, match=message):
        mim_cap.capacitors(kit, CASES / f"limits_{kit}.spice", cell)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("cell, size", [
    ("wmin_at", (2.0, 10.0)), ("wmax_at", (30.0, 10.0)), ("lmin_at", (10.0, 2.0)), ("lmax_at", (10.0, 30.0)),
])
def test_unit_at_a_limit_passes(kit, cell, size):
    [item] = mim_cap.capacitors(kit, CASES / f"limits_{kit}.spice", cell)
    assert (item.w, item.l) == size


def test_limits_are_the_generators_own():
    for kit in KITS:
        bounds, where = mim_cap.limits(kit)
        assert bounds == {"wmin": 2.0, "wmax": 30.0, "lmin": 2.0, "lmax": 30.0}
        assert PROCS[kit] in where


def test_sg13g2_sizes_in_um_are_refused_as_metres():
    with pytest.raises(MimError, match="W 1e\\+07 um, is past wmax 30 um"):
        mim_cap.capacitors("sg13g2", CASES / "faults_sg13g2.spice", "in_um")


# capacitors of a cell

@pytest.mark.parametrize("kit", KITS)
def test_two_capacitors_in_either_order_keep_their_values(kit):
    netlist = CASES / f"ratio_{kit}.spice"
    small_first = hand(kit, netlist, "small_first")
    large_first = hand(kit, netlist, "large_first")
    assert list(small_first) == [("a", "c"), ("b", "c")]
    assert list(large_first) == [("b", "c"), ("a", "c")]
    assert small_first == large_first
    values = mim_cap.read_values(kit)
    w, l = 8 + values.grow, 6 + values.grow
    unit = values.area * w * l + values.perimeter * 2 * (w + l)
    assert small_first[("a", "c")] == pytest.approx(unit, rel=1e-12)
    assert small_first[("b", "c")] == pytest.approx(4 * unit, rel=1e-12)


@pytest.mark.parametrize("kit", KITS)
def test_capacitor_counts_its_units(kit):
    [item] = mim_cap.capacitors(kit, CASES / f"units_{kit}.spice", "four")
    assert item.units == ("xc1", "xc2", "xc3", "xc4")
    assert (item.w, item.l) == (10.0, 10.0)


@pytest.mark.parametrize("kit, unequal", [
    ("sky130", "xc1 10 x 10 um, xc2 10 x 10 um, xc3 10 x 12 um"),
    ("sg13g2", "xc1 10 x 10 um, xc2 12 x 10 um, xc3 10 x 10 um"),
])
def test_unit_of_another_size_fails_naming_the_units(kit, unequal):
    with pytest.raises(MimError, match=f"units of top to bottom differ in size: {unequal}$"):
        mim_cap.capacitors(kit, CASES / f"faults_{kit}.spice", "unequal")


@pytest.mark.parametrize("kit", KITS)
def test_multiplier_fails(kit):
    with pytest.raises(MimError, match="xc1 has m=2; repeat the instance instead"):
        mim_cap.capacitors(kit, CASES / f"faults_{kit}.spice", "multiplied")


@pytest.mark.parametrize("cell, message", [
    ("no_length", "xc1 needs both w and l"),
    ("garbled_width", "xc1 w: '1o' is not a number"),
    ("three_nodes", "xc1 needs two nodes, top plate first, not 3"),
    ("other_parameter", "xc1 has parameter val, which the checker does not know"),
    ("no_mim", "no_mim holds no sky130_fd_pr__cap_mim_m3_1"),
    ("nested", "nested holds subcircuit unequal; the checker reads flat cells only"),
    ("missing", "no subcircuit missing"),
])
def test_faulty_cell_fails(cell, message):
    with pytest.raises(MimError, match=re.escape(message)):
        mim_cap.capacitors("sky130", CASES / "faults_sky130.spice", cell)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MimError, match="netlist .*absent.spice does not exist"):
        mim_cap.capacitors("sky130", tmp_path / "absent.spice", "one")


def test_continuation_with_nothing_to_continue_fails_naming_path_and_line():
    path = CASES / "lone_continuation.spice"
    with pytest.raises(MimError, match=re.escape(f"{path}:2: continuation with nothing to continue")):
        mim_cap.capacitors("sky130", path, "lone")


def test_extracted_unit_is_read_with_its_parameters_in_any_order():
    assert hand("sky130", CASES / "extracted_sky130.spice", "probe") == {("top", "bot"): unit_value("sky130")}
    assert hand("sg13g2", CASES / "extracted_sg13g2.spice", "probe") == {("top", "bot"): unit_value("sg13g2")}


# command line

def run_check(*words, environment=None):
    return subprocess.run([sys.executable, str(CHECK), *words], capture_output=True, text=True, timeout=120,
                          env=environment)


def test_command_prints_each_capacitor():
    done = run_check("sky130", str(CASES / "ratio_sky130.spice"), "large_first")
    assert done.returncode == 0, done.stderr
    rows = [line.split() for line in done.stdout.splitlines()[3:]]
    assert rows == [["b", "c", "4", "8", "6", "8.15", "6.15", "400.980"],
                    ["a", "c", "1", "8", "6", "8.15", "6.15", "100.245"]]


@pytest.mark.parametrize("words, message", [
    (("nokit", str(CASES / "units_sky130.spice"), "one"), "mim-cap: unknown kit 'nokit'"),
    (("sg13g2", str(CASES / "faults_sg13g2.spice"), "multiplied"), "xc1 has m=2"),
    (("sky130", str(CASES / "limits_sky130.spice"), "lmax_past"), "is past lmax 30 um"),
])
def test_command_fails_with_one_line(words, message):
    done = run_check(*words)
    assert done.returncode == 1
    assert done.stdout == ""
    assert len(done.stderr.splitlines()) == 1 and message in done.stderr


def test_command_without_pdk_root_fails():
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    done = run_check("sg13g2", str(CASES / "units_sg13g2.spice"), "one", environment=environment)
    assert done.returncode == 1 and "PDK_ROOT is not set" in done.stderr


def test_command_with_missing_arguments_fails():
    assert run_check("sky130").returncode != 0


# AC measurement

@pytest.mark.parametrize("kit", KITS)
def test_ac_on_one_unit_agrees_with_the_hand_value(tmp_path, kit):
    measured = mim_cap.measure(kit, CASES / f"units_{kit}.spice", "one", "top", "bottom", tmp_path / "run")
    assert measured == pytest.approx(unit_value(kit), rel=5e-3)


@pytest.mark.parametrize("kit", KITS)
def test_ac_on_four_units_reads_four_times_one(tmp_path, kit):
    measured = mim_cap.measure(kit, CASES / f"units_{kit}.spice", "four", "top", "bottom", tmp_path / "run")
    assert measured == pytest.approx(4 * unit_value(kit), rel=5e-3)
    assert hand(kit, CASES / f"units_{kit}.spice", "four")[("top", "bottom")] == pytest.approx(4 * unit_value(kit))


# Cw0 is the wiring between the plates; the substrate and vss capacitances of either plate must not count
@pytest.mark.parametrize("kit, between", [("sky130", 9.48727e-15), ("sg13g2", 6.9268e-16)])
def test_ac_on_an_extracted_cell_adds_only_the_wiring_between_the_plates(tmp_path, kit, between):
    measured = mim_cap.measure(kit, CASES / f"extracted_{kit}.spice", "probe", "top", "bot", tmp_path / "run")
    assert measured == pytest.approx(unit_value(kit) + between, rel=1e-4)


def test_ac_fails_on_a_deck_that_ngspice_rejects(tmp_path):
    with pytest.raises(MimError, match="ngspice failed in .*unknown subckt"):
        mim_cap.measure("sky130", CASES / "rejected.spice", "rejected", "top", "bottom", tmp_path / "run")


@pytest.mark.parametrize("top, bottom, message", [
    ("top", "vdd", "vdd is not a port of one"),
    ("plate", "bottom", "plate is not a port of one"),
    ("top", "top", "the top and bottom ports are both top"),
])
def test_ac_on_ports_the_cell_lacks_fails(tmp_path, top, bottom, message):
    with pytest.raises(MimError, match=message):
        mim_cap.measure("sky130", CASES / "units_sky130.spice", "one", top, bottom, tmp_path / "run")


def test_ac_on_nokit_fails(tmp_path):
    with pytest.raises(MimError, match="unknown kit 'nokit'"):
        mim_cap.measure("nokit", CASES / "units_sky130.spice", "one", "top", "bottom", tmp_path / "run")


def test_plate_value_is_the_current_over_two_pi_f():
    assert mim_cap.plate_value("plate_current = 1.2566e-06\n", 1e6) == pytest.approx(1.2566e-6 / (2 * math.pi * 1e6))


@pytest.mark.parametrize("log, message", [
    ("plate_voltage = 1e-6\n", "printed no value for plate_current"),
    ("plate_current = nan\n", "not finite"),
    ("plate_current = 1.2.3e-6\n", "garbled ngspice line"),
    ("plate_current = 1e-6\nplate_current = 2e-6\n", "twice"),
])
def test_plate_value_from_a_bad_log_fails(log, message):
    with pytest.raises(MimError, match=message):
        mim_cap.plate_value(log)


# plate-to-substrate capacitance

@pytest.mark.parametrize("kit, net, substrates, expected", [
    ("sky130", "top", ["untied_substrate"], 1.01277e-15),
    ("sky130", "bot", ["untied_substrate"], 3.77188e-15),
    ("sky130", "top", ["untied_substrate", "vss"], 1.01277e-15 + 2.5e-15),
    ("sky130", "bot", ["vss", "untied_substrate"], 3.77188e-15 + 0.5e-15),
    ("sg13g2", "TOP", ["Untied_Substrate"], 1.37378e-15),
    ("sg13g2", "vss", ["untied_substrate"], 0.0),
])
def test_plate_to_substrate_sums_each_named_net(kit, net, substrates, expected):
    found = mim_cap.to_substrate(CASES / f"extracted_{kit}.spice", "probe", net, substrates)
    assert found == pytest.approx(expected, rel=1e-12, abs=0)


@pytest.mark.parametrize("net, substrates, message", [
    ("plate", ["untied_substrate"], "probe has no net plate"),
    ("top", ["vsubs"], "probe has no net vsubs"),
    ("top", ["untied_substrate", "vsubs"], "probe has no net vsubs"),
    ("top", [], "no substrate net given"),
    ("vss", ["vss"], "vss is one of the substrate nets"),
])
def test_plate_to_substrate_of_nets_the_cell_lacks_fails(net, substrates, message):
    with pytest.raises(MimError, match=message):
        mim_cap.to_substrate(CASES / "extracted_sky130.spice", "probe", net, substrates)


@pytest.mark.parametrize("cell, message", [
    ("garbled_value", "'1.0x2e-15' is not a number"),
    ("no_value", "is not a capacitor of two nodes and a value"),
    ("absent", "no subcircuit absent"),
])
def test_plate_to_substrate_of_a_garbled_netlist_fails(cell, message):
    with pytest.raises(MimError, match=message):
        mim_cap.to_substrate(CASES / "substrate_faults.spice", cell, "top", ["untied_substrate"])


# the hand value against an AC run on the netlist that signoff extracts from each built test cell at tt

EXTRACTED = [(kit, cell) for kit in KITS for cell in ("mim_cc", "mim_ratio")]


@pytest.mark.parametrize("kit, cell", EXTRACTED)
def test_hand_value_agrees_with_the_extracted_test_cell(built, tmp_path, kit, cell):
    folder = built(f"build/{kit}/{cell}.gds")
    done = subprocess.run(["signoff", "extract", f"signoff/opamp_{kit}.toml", cell], cwd=folder,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    extracted = folder / "build" / "extracted" / f"{cell}.spice"
    values = mim_cap.read_values(kit)
    found = mim_cap.capacitors(kit, ROOT / "netlist" / kit / f"{cell}.spice", cell)
    assert len(found) == {"mim_cc": 1, "mim_ratio": 2}[cell]
    for item in found:
        hand = item.value(values)
        measured = mim_cap.measure(kit, extracted, cell, item.top, item.bottom, tmp_path / item.top)
        assert abs(measured / hand - 1) < 0.02, f"{item.top}: {measured * 1e15:.2f} fF, hand {hand * 1e15:.2f} fF"
