# Inputs of the sizing: ngspice logs, the core netlist, kits, law files and one ngspice run

import dataclasses
import re
import tomllib
from pathlib import Path

import pytest

from sizing import kits, netlist, spice, study
from sizing.kits import SizingError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "sizing"
SKY130 = kits.kit("sky130")
SG13G2 = kits.kit("sg13g2")
GATES = ("vbnc", "vbpc")
GATED = CASES / "gated"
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


def test_printed_name_given_twice_fails():
    with pytest.raises(SizingError, match="printed gm twice"):
        spice.printed("gm = 1e-3\nid = 1e-5\ngm = 2e-3\n", ["id", "gm"])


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
    roles = ["xm1", "xm2", "xm3", "xm4", "xm5", "xm6", "xm7", "xmb", "xrz", "xcc1", "xcc2", "xcc3", "xcc4"]
    assert sorted(core.instances) == sorted(roles)
    assert core.units == {"xrz": ["xrz"], "xcc": ["xcc1", "xcc2", "xcc3", "xcc4"]}


# passives drawn as equal units

UNITS = CASES / "core_cc_units.spice"
CC_UNIT = "z out sky130_fd_pr__cap_mim_m3_1 w=14.92 l=14.92"


def unit_core(folder, *edits):
    """The core of four Cc units copied into FOLDER, each edit an (old, new) pair."""
    text = UNITS.read_text()
    for old, new in edits:
        assert old in text
        text = text.replace(old, new)
    path = folder / "opamp_core.spice"
    path.write_text(text)
    return path


def printed_passives(core, capacitances, resistances):
    """Values as the bench prints them, one a unit of Cc and one a unit of Rz, with each resistor's value split
    evenly over the kit's parts."""
    values = {vector.lower(): value for vector, value in zip(spice.cap_vectors(SKY130, core), capacitances)}
    for parts, value in zip(spice.res_vectors(SKY130, core), resistances):
        values.update({vector.lower(): value / len(parts) for vector in parts})
    return values


def test_core_with_cc_units_reads_them_in_order():
    core = netlist.read(UNITS, SKY130)
    assert core.units == {"xrz": ["xrz"], "xcc": ["xcc1", "xcc2", "xcc3", "xcc4"]}
    assert "xcc" not in core.instances


def test_cc_is_the_sum_of_its_units():
    core = netlist.read(UNITS, SKY130)
    cc, rz = study.passives(SKY130, core, printed_passives(core, [1e-15, 2e-15, 3e-15, 4e-15], [4e3]))
    assert (cc, rz) == (pytest.approx(10e-15, rel=1e-12), pytest.approx(4e3, rel=1e-12))


def test_cc_units_in_either_order_read_the_same(tmp_path):
    forward = netlist.read(UNITS, SKY130)
    lines = UNITS.read_text().splitlines()
    units = [line for line in lines if line.startswith("xcc")]
    rest = [line for line in lines if not line.startswith("xcc")]
    reversed_path = tmp_path / "opamp_core.spice"
    reversed_path.write_text("\n".join(rest[:-1] + units[::-1] + rest[-1:]) + "\n")
    backward = netlist.read(reversed_path, SKY130)
    assert list(backward.instances)[-4:] == ["xcc4", "xcc3", "xcc2", "xcc1"]
    assert backward.units == forward.units
    values = [1e-15, 2e-15, 3e-15, 4e-15]
    assert (study.passives(SKY130, backward, printed_passives(backward, values, [4e3]))
            == study.passives(SKY130, forward, printed_passives(forward, values, [4e3])))


def test_rz_units_read_in_parallel(tmp_path):
    line = "xrz d2 z vss sky130_fd_pr__res_high_po w=1.41 l=8.5"
    unit = "d2 z vss sky130_fd_pr__res_high_po w=1.41 l=17"
    core = netlist.read(unit_core(tmp_path, (line, f"xrz2 {unit}\nxrz1 {unit}")), SKY130)
    assert core.units["xrz"] == ["xrz1", "xrz2"]
    for resistances in ([2e3, 6e3], [6e3, 2e3]):
        cc, rz = study.passives(SKY130, core, printed_passives(core, [1e-15] * 4, resistances))
        assert rz == pytest.approx(1.5e3, rel=1e-12)


GAP = "the units of {role} in opamp_core are not numbered from 1 without a gap: "
OTHER_SIZE = CC_UNIT.replace("w=14.92", "w=14.925")


@pytest.mark.parametrize("edit, words", [
    ((f"xcc3 {CC_UNIT}\n", ""), GAP.format(role="xcc") + "xcc4 is there but not xcc3"),
    ((f"xcc1 {CC_UNIT}", f"xcc0 {CC_UNIT}"), GAP.format(role="xcc") + "xcc0 is there but not xcc1"),
    ((f"xcc3 {CC_UNIT}", f"xcc3 {OTHER_SIZE}"), "unit xcc3 of xcc has other sizes than xcc1"),
    ((f"xcc2 {CC_UNIT}", f"xcc2 {CC_UNIT.replace('z out', 'out z')}"), "unit xcc2 of xcc has other nodes than xcc1"),
    ((f"xcc4 {CC_UNIT}", f"xcc4 {CC_UNIT.replace('z out', 'z d2')}"), "unit xcc4 of xcc has other nodes than xcc1"),
    ((f"xcc4 {CC_UNIT}", f"xcc4 {CC_UNIT}\nxcc {CC_UNIT}"),
     "opamp_core has xcc beside its units xcc1, xcc2, xcc3, xcc4; draw xcc one way"),
    (("xrz d2 z", "xrz1 d2 z vss sky130_fd_pr__res_high_po w=1.41 l=17\nxrz3 d2 z"),
     GAP.format(role="xrz") + "xrz3 is there but not xrz2"),
])
def test_unit_off_the_rule_fails_naming_it(tmp_path, edit, words):
    path = unit_core(tmp_path, edit)
    with pytest.raises(SizingError) as error:
        netlist.read(path, SKY130)
    assert str(error.value) == f"{path}: {words}"


def test_core_without_cc_fails_naming_it(tmp_path):
    path = unit_core(tmp_path, *((f"xcc{count} {CC_UNIT}\n", "") for count in range(1, 5)))
    with pytest.raises(SizingError) as error:
        netlist.read(path, SKY130)
    assert str(error.value) == f"{path}: opamp_core has no instance xcc"


@pytest.mark.parametrize("value, fails", [(0.0, True), (-1e-15, True), (1e-18, False)])
def test_unit_that_is_not_positive_fails_naming_it(value, fails):
    core = netlist.read(UNITS, SKY130)
    values = printed_passives(core, [1e-15, 1e-15, value, 1e-15], [4e3])
    if not fails:
        assert study.passives(SKY130, core, values)[0] == pytest.approx(3e-15 + value, rel=1e-12)
        return
    with pytest.raises(SizingError, match=re.escape(f"ngspice gave xcc3 of opamp_core a value of {value:g}")):
        study.passives(SKY130, core, values)


def test_bench_prints_every_unit_and_the_study_reads_them():
    core = netlist.read(UNITS, SKY130)
    setup = study.settings(ROOT / "sizing" / "law_sky130.toml", SKY130.corners())
    deck = spice.bench(SKY130, core, SKY130.corners()[0], SKY130.vdd, 1.0, setup)
    printed = re.findall(r"(?m)^print (@c\.\S+)$", deck)
    assert printed == [f"@c.xl.xcc{count}.c1[capacitance]" for count in range(1, 5)]
    assert "@r.xl.xrz.rbody[resistance]" in deck


# cascode gates

def gated_core(folder, core=None, generator=None, beside=True):
    """The gated test core copied into FOLDER, CORE and GENERATOR each an (old, new) edit of its file."""
    for name, edit in (("opamp_core.spice", core), ("cascode_gates.spice", generator)):
        if name == "cascode_gates.spice" and not beside:
            continue
        text = (GATED / name).read_text()
        if edit:
            assert edit[0] in text
            text = text.replace(*edit)
        (folder / name).write_text(text)
    return folder / "opamp_core.spice"


def test_repository_sg13g2_core_reads_with_its_gate_generator():
    core = netlist.read(ROOT / "netlist" / "sg13g2" / "opamp_core.spice", SG13G2, GATES)
    assert core.gates == GATES
    assert {"xm6c", "xm7c"} <= set(core.instances)
    assert core.generator.name == "cascode_gates"
    assert sorted(core.generator.instances) == ["xmn", "xmp", "xrn"]
    assert core.units == {"xrz": ["xrz"], "xcc": ["xcc1", "xcc2", "xcc3", "xcc4"]}


def test_gated_core_reads_with_its_gate_generator():
    core = netlist.read(GATED / "opamp_core.spice", SG13G2, GATES)
    assert core.generator.path == GATED / "cascode_gates.spice"
    assert core.generator.ports == ["vdd", "vss", "vbnc", "vbpc"]


@pytest.mark.parametrize("role, line", [
    ("xm6c", "xm6c out vbpc s6 vdd sg13_lv_pmos w=20u l=0.3u\n"),
    ("xm7c", "xm7c out vbnc s7 vss sg13_lv_nmos w=8u l=0.5u\n"),
])
def test_gated_core_without_a_cascode_fails_naming_it(tmp_path, role, line):
    path = gated_core(tmp_path, core=(line, ""))
    with pytest.raises(SizingError) as error:
        netlist.read(path, SG13G2, GATES)
    assert str(error.value) == f"{path}: opamp_core has cascode gate ports but no instance {role}"


@pytest.mark.parametrize("old, new, role", [
    ("xm6c out vbpc s6", "xm6c out vbnc s6", None),
    ("xm6c out vbpc s6", "xm6c out d2 s6", "xm6c"),
    ("xm7c out vbnc s7", "xm7c out nbias s7", "xm7c"),
])
def test_cascode_gate_off_its_port_fails_naming_it(tmp_path, old, new, role):
    path = gated_core(tmp_path, core=(old, new))
    if role is None:
        # a gate on the other port is still a gate port; the generator's levels are the designer's choice
        assert netlist.read(path, SG13G2, GATES).gates == GATES
        return
    with pytest.raises(SizingError) as error:
        netlist.read(path, SG13G2, GATES)
    assert str(error.value) == f"{path}: the gate of {role} is not one of the gate ports vbnc vbpc"


def test_cascodes_without_gate_ports_fail(tmp_path):
    path = gated_core(tmp_path, core=("nbias vbnc vbpc", "nbias"))
    with pytest.raises(SizingError) as error:
        netlist.read(path, SG13G2)
    assert str(error.value) == f"{path}: opamp_core has cascodes but no gate ports"


@pytest.mark.parametrize("ports, gates", [
    ("nbias", GATES),
    ("nbias vbpc vbnc", GATES),
    ("nbias vbnc vbpc", ("vbpc", "vbnc")),
    ("nbias vbnc vbpc", ()),
])
def test_core_whose_ports_differ_from_the_gates_fails(tmp_path, ports, gates):
    path = gated_core(tmp_path, core=("nbias vbnc vbpc\n", ports + "\n"))
    wanted = " ".join(netlist.PORTS + gates)
    with pytest.raises(SizingError, match=re.escape(f"opamp_core has ports inp inn out vdd vss {ports}, not {wanted}")):
        netlist.read(path, SG13G2, gates)


def test_gate_generator_missing_beside_the_core_fails_naming_its_path(tmp_path):
    path = gated_core(tmp_path, beside=False)
    with pytest.raises(SizingError) as error:
        netlist.read(path, SG13G2, GATES)
    assert str(error.value) == f"netlist {tmp_path / 'cascode_gates.spice'} does not exist"


@pytest.mark.parametrize("ports", ["vdd vss vbnc", "vss vdd vbnc vbpc", "vdd vss vbpc vbnc", "vdd vss vbnc vbpc vb"])
def test_gate_generator_with_other_ports_fails(tmp_path, ports):
    path = gated_core(tmp_path, generator=("cascode_gates vdd vss vbnc vbpc", f"cascode_gates {ports}"))
    with pytest.raises(SizingError) as error:
        netlist.read(path, SG13G2, GATES)
    assert str(error.value) == (f"{tmp_path / 'cascode_gates.spice'}: cascode_gates has ports {ports}, "
                                f"not vdd vss vbnc vbpc")


def test_gate_generator_under_another_name_fails(tmp_path):
    path = gated_core(tmp_path, generator=(".subckt cascode_gates", ".subckt gates"))
    with pytest.raises(SizingError, match="no subcircuit cascode_gates"):
        netlist.read(path, SG13G2, GATES)


def test_gate_generator_of_another_kit_fails_naming_the_instance(tmp_path):
    path = gated_core(tmp_path, generator=("vss sg13_lv_nmos", "vss sky130_fd_pr__nfet_01v8"))
    with pytest.raises(SizingError) as error:
        netlist.read(path, SG13G2, GATES)
    assert str(error.value) == (f"{tmp_path / 'cascode_gates.spice'}: xmn uses sky130_fd_pr__nfet_01v8, "
                                f"which is not a device of kit sg13g2")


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


# gate currents of a law file

def gated_law(folder, bench=(("vcm", "0.56"), ("iref_ua", "12.5"), ("bias_ua", "45.0")),
              gates=(("vbnc", "5.0"), ("vbpc", "-5.0"))):
    """A law file in FOLDER with the committed SG13G2 law and the given [bench] and [gates] entries."""
    law = tomllib.loads((ROOT / "sizing" / "law_sg13g2.toml").read_text())["law"]
    lines = ["[law]", *(f"{name} = {value}" for name, value in law.items()), "", "[bench]"]
    lines += [f"{key} = {value}" for key, value in bench] + ["", "[gates]"]
    lines += [f"{key} = {value}" for key, value in gates]
    path = folder / "law.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_gate_currents_keep_their_signs(tmp_path):
    setup = study.settings(gated_law(tmp_path), SG13G2.corners())
    assert setup.gates == {"vbnc": 5.0, "vbpc": -5.0}
    assert list(setup.gates) == list(GATES)


def test_committed_sg13g2_law_feeds_vbnc_and_draws_from_vbpc():
    gates = study.settings(ROOT / "sizing" / "law_sg13g2.toml", SG13G2.corners()).gates
    assert list(gates) == list(GATES)
    assert gates["vbnc"] > 0 > gates["vbpc"]


@pytest.mark.parametrize("current", ["0", "0.0", "-0.0", '"5.0"', "[5.0]"])
def test_gate_current_of_0_or_not_a_number_fails(tmp_path, current):
    path = gated_law(tmp_path, gates=(("vbnc", "5.0"), ("vbpc", current)))
    with pytest.raises(SizingError) as error:
        study.settings(path, SG13G2.corners())
    assert str(error.value) == f"{path}: [gates] vbpc needs a current in uA other than 0"


# tomllib gives true as a bool and nan as a float, and neither is a current
@pytest.mark.parametrize("current", ["true", "nan"])
def test_gate_current_of_true_or_nan_fails(tmp_path, current):
    path = gated_law(tmp_path, gates=(("vbnc", current), ("vbpc", "-5.0")))
    with pytest.raises(SizingError, match=re.escape("[gates] vbnc")):
        study.settings(path, SG13G2.corners())


@pytest.mark.parametrize("bias", [(), (("bias_ua", '"45.0"'),)])
def test_bench_without_a_bias_current_fails(tmp_path, bias):
    path = gated_law(tmp_path, bench=(("vcm", "0.56"), ("iref_ua", "12.5")) + bias)
    with pytest.raises(SizingError) as error:
        study.settings(path, SG13G2.corners())
    assert str(error.value) == f"{path}: [bench] has no number bias_ua"


# 12.5 uA of reference and 5 uA into each gate need 22.5 uA; a signed sum would need only 12.5
@pytest.mark.parametrize("bias, covered", [("22.5", True), ("22.49", False), ("17.5", False), ("12.5", False)])
def test_bias_current_must_cover_the_reference_and_the_gates(tmp_path, bias, covered):
    path = gated_law(tmp_path, bench=(("vcm", "0.56"), ("iref_ua", "12.5"), ("bias_ua", bias)))
    if covered:
        assert study.settings(path, SG13G2.corners()).bias_ua == 22.5
    else:
        with pytest.raises(SizingError) as error:
            study.settings(path, SG13G2.corners())
        assert str(error.value) == f"{path}: bias_ua must cover the reference and the gate currents"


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


# the SG13G2 bias block drives the cascode gates

GENERATOR_IN_BLOCK = {"xmn": "xgn", "xrn": "xgr", "xmp": "xgpd"}


def test_block_holds_the_generator_that_the_core_was_sized_with():
    core = netlist.read(ROOT / "netlist" / "sg13g2" / "opamp_core.spice", SG13G2, GATES)
    block = netlist.cell(ROOT / "netlist" / "sg13g2" / "bias.spice", SG13G2, "bias",
                         ["vdd", "vss", "nbias", "ibias_out", *GATES])
    assert sorted(core.generator.instances) == sorted(GENERATOR_IN_BLOCK)
    for name, copy in GENERATOR_IN_BLOCK.items():
        alone, inside = core.generator.instances[name], block.instances[copy]
        assert (inside.nodes, inside.model, inside.params) == (alone.nodes, alone.model, alone.params), name


def gated_decks(bias):
    core = netlist.read(ROOT / "netlist" / "sg13g2" / "opamp_core.spice", SG13G2, GATES)
    setup = study.settings(ROOT / "sizing" / "law_sg13g2.toml", SG13G2.corners())
    if bias:
        setup = dataclasses.replace(setup, bias=ROOT / "netlist" / "sg13g2" / "bias.spice")
    return spice.bench(SG13G2, core, SG13G2.corners()[0], SG13G2.vdd, 1.0, setup)


def test_bias_block_drives_the_gates_in_place_of_the_generator():
    deck = gated_decks(bias=True)
    assert re.search(r"(?m)^xb_l vdd_l 0 nb_l vdd_l vbnc_l vbpc_l bias$", deck)
    assert not re.search(r"(?m)^(ig_|xg_|ib_)", deck)
    assert "cascode_gates.spice" not in deck


def test_ideal_reference_feeds_the_generator_from_scaled_currents():
    deck = gated_decks(bias=False)
    assert re.search(r"(?m)^xg_l vdd_l 0 vbnc_l vbpc_l cascode_gates$", deck)
    assert re.search(r"(?m)^ig_vbnc_l vdd_l vbnc_l 5\.0+e-06$", deck)
    assert re.search(r"(?m)^ig_vbpc_l vbpc_l 0 5\.0+e-06$", deck)
    assert not re.search(r"(?m)^xb_", deck)


# ngspice runs at a time

def test_jobs_are_the_cores_this_process_may_run_on(monkeypatch):
    monkeypatch.delenv("HOWLGEN_JOBS", raising=False)
    monkeypatch.setattr(study.os, "sched_getaffinity", lambda pid: {0, 3})
    assert study.jobs() == 2


@pytest.mark.parametrize("text, expected", [("3", 3), ("0", 1)])
def test_jobs_given_by_the_environment(monkeypatch, text, expected):
    monkeypatch.setenv("HOWLGEN_JOBS", text)
    assert study.jobs() == expected


def test_garbled_jobs_fail(monkeypatch):
    monkeypatch.setenv("HOWLGEN_JOBS", "two")
    with pytest.raises(ValueError):
        study.jobs()
