# Bias study of both kits: band marks, spread, inputs, start-up readings, cascode gate ranges and real checks

import math
import re
import shutil

import numpy as np
import pytest

from conftest import run_make
from sizing import bias, measure
from sizing.kits import ROOT, SizingError, kit

SKY130 = kit("sky130")
CORNERS = SKY130.corners()
NAMES = [corner.name for corner in CORNERS]
INPUTS = tuple(name for kit_name in ("sky130", "sg13g2") for name in (
    f"signoff/opamp_{kit_name}.limits.toml", f"sizing/law_{kit_name}.toml", f"sizing/tolerance_{kit_name}.csv",
    f"sizing/bias_{kit_name}.toml", f"netlist/{kit_name}/bias.spice", f"netlist/{kit_name}/opamp_core.spice")) + (
    "netlist/sg13g2/cascode_gates.spice",)
TIMES = np.arange(6001) * 1e-9
AT = 1e-6


@pytest.fixture
def root(tmp_path):
    """A copy of the study's committed inputs of both kits, for a test to break one of them."""
    for name in INPUTS:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    return tmp_path


# band

LIMITS = measure.band(0.930, 5, 5)


def test_band_moves_the_law_by_each_step():
    assert measure.band(1.217, 3, 5) == pytest.approx((1.217 * 0.97, 1.217 * 1.05))


@pytest.mark.parametrize("fraction, expected", [
    (0.930 * 0.95 - 1e-4, " (miss)"),
    (0.930 * 1.05 + 1e-4, " (miss)"),
    (0.930 * 0.95 + 1e-4, ""),
    (0.930 * 1.05 - 1e-4, ""),
])
def test_output_just_outside_the_band_is_marked_a_miss(fraction, expected):
    assert bias.mark(fraction, LIMITS, binding=True) == expected


def test_loop_branch_outside_the_band_is_marked_outside_only():
    assert bias.mark(0.930 * 0.95 - 1e-4, LIMITS, binding=False) == " (outside)"


def test_band_misses_name_each_case_outside():
    values = {("ss_hot", 1.0): 0.930 * 0.95 - 1e-4, ("ss_hot", 0.9): 0.930 * 1.05 + 1e-4,
              ("ss_hot", 1.1): 0.930 * 0.95 + 1e-4}
    lines = bias.band_misses("output", values, {"ss_hot": LIMITS}, 1.8)
    assert [line.split(":")[0] for line in lines] == ["output at ss_hot, 1.80 V", "output at ss_hot, 1.62 V"]


# spread

SPREAD = {"tt": 10.0, "ss_hot": 9.3, "ss_cold": 8.0, "ff_cold": 11.0, "ff_hot": 12.0}


def test_spread_does_not_depend_on_the_order_of_corners():
    backwards = dict(reversed(list(SPREAD.items())))
    assert bias.spread(SPREAD, NAMES) == bias.spread(backwards, NAMES[::-1]) == 1.5


def test_spread_just_over_the_bound_is_a_miss(root):
    limit = bias.read_inputs(root, "sky130").spread_limit
    assert limit == 1.5
    assert bias.output_spread(SPREAD, NAMES, limit)[1] is None
    ratio, line = bias.output_spread(dict(SPREAD, ff_hot=12.001), NAMES, limit)
    assert ratio == pytest.approx(1.500125)
    assert line == "the output's strongest-to-weakest ratio 1.500 lies over 1.5"


def test_missing_corner_in_the_results_fails_naming_it():
    partial = {name: value for name, value in SPREAD.items() if name != "ff_hot"}
    with pytest.raises(SizingError, match="no result at corner ff_hot"):
        bias.spread(partial, NAMES)
    with pytest.raises(SizingError, match="ff_hot"):
        measure.fractions(partial, NAMES)


# inputs

def test_committed_inputs_read(root):
    inputs = bias.read_inputs(root, "sky130")
    assert inputs.steps["ff_hot"] == (5.0, 5.0)
    assert inputs.loop["ptat"]["wide"] == "xmn2"
    assert inputs.load.nodes[:2] == ["nbias", "nbias"]


def test_missing_law_file_fails(root, capsys):
    (root / "sizing/law_sky130.toml").unlink()
    with pytest.raises(SizingError, match="law file .* does not exist"):
        bias.read_inputs(root, "sky130")
    assert bias.main(["sky130", "--root", str(root)]) == 1
    assert "bias: law file" in capsys.readouterr().err


def test_missing_tolerance_table_fails(root):
    (root / "sizing/tolerance_sky130.csv").unlink()
    with pytest.raises(SizingError, match="tolerance table .* does not exist"):
        bias.read_inputs(root, "sky130")


def test_tolerance_table_without_a_corner_fails_naming_it(root):
    path = root / "sizing/tolerance_sky130.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("ff_hot")))
    with pytest.raises(SizingError, match="no down or up step at corner ff_hot"):
        bias.tolerance(path, CORNERS)


def test_tolerance_table_with_a_garbled_step_fails(root):
    path = root / "sizing/tolerance_sky130.csv"
    path.write_text(path.read_text().replace("ss_cold,up,5,", "ss_cold,up,five,"))
    with pytest.raises(SizingError, match="garbled row"):
        bias.tolerance(path, CORNERS)


def test_loop_file_naming_a_net_the_block_lacks_fails(root):
    path = root / "sizing/bias_sky130.toml"
    path.write_text(path.read_text().replace('gate = "vpc"', 'gate = "vpq"'))
    with pytest.raises(SizingError, match=r"\[vgs_r\] gate names vpq, which is no net"):
        bias.read_inputs(root, "sky130")


def test_garbled_ngspice_line_fails_quoting_it():
    inputs = bias.read_inputs(ROOT, "sky130")
    names, _ = bias.op_names(inputs)
    log = "\n".join(f"{vector} = 1e-6" for vector in names.values()).replace("inb = 1e-6", "inb = 1.2.3e-6")
    with pytest.raises(SizingError, match=re.escape("garbled ngspice line: 'inb = 1.2.3e-6'")):
        bias.point(log, inputs)


def test_startup_deck_keeps_the_title_first_and_echoes_before_endc():
    bench = "** title\nxdut vdd 0 nbias ibias_out bias\n.control\ntran 1n 1u\nprint started\n.endc\n.end\n"
    lines = bias.startup_deck(SKY130, CORNERS[0], 1.62, bench, ROOT / "netlist/sky130/bias.spice").splitlines()
    assert lines[0] == "** title"
    assert ".param vdd=1.62" in lines
    assert lines[lines.index(".endc") - 1] == "echo sizing-run-complete"
    with pytest.raises(SizingError, match="exactly one .endc"):
        bias.startup_deck(SKY130, CORNERS[0], 1.62, bench.replace(".endc\n", ""), ROOT)


# groups and the supply sum

@pytest.mark.parametrize("devices, expected", [
    ([("xa", "d", "g", "s")], "one device"),
    ([("xa_1", "d", "g", "s"), ("xa_2", "d", "g", "s")], "parallel"),
    ([("xa_1", "n1", "g", "vdd"), ("xa_2", "n2", "g", "n1"), ("xa_3", "out", "g", "n2")], "series"),
    ([("xa_1", "vss", "d", "vss"), ("xa_2", "vss", "d", "vss")], "capacitor"),
])
def test_arrangement_of_a_group(devices, expected):
    assert bias.arrangement(devices) == expected


def test_group_joined_otherwise_fails():
    with pytest.raises(SizingError, match="group xa is neither"):
        bias.arrangement([("xa_1", "d", "g", "s"), ("xa_2", "e", "g", "s")])


def test_supply_sum_counts_every_branch_on_vdd():
    inputs = bias.read_inputs(ROOT, "sky130")
    ids = {name: 1e-6 for name in inputs.block.instances}
    # mp1, mp2, mpd, mpy, mls, two op, two oc and the first device of each pull-up chain, and the spare output
    assert bias.supply_sum(inputs.block, SKY130, ids, 5e-6) == pytest.approx(16e-6)


# PTAT hand formula

@pytest.mark.parametrize("ratio, resistance, celsius, expected", [
    (8, 30e3, 27, 1.792e-6),
    (4, 10e3, 127, 4.780e-6),
])
def test_ptat_hand_formula_against_numbers_worked_by_hand(ratio, resistance, celsius, expected):
    assert bias.ptat_hand(ratio, resistance, celsius) == pytest.approx(expected, rel=0.005)


def test_ptat_hand_check_on_the_committed_block(tmp_path):
    inputs = bias.read_inputs(ROOT, "sky130")
    reference = bias.run_op(inputs, inputs.corner("tt"), SKY130.vdd, tmp_path / "op")
    resistance = bias.run_resistor(inputs, tmp_path / "resistor")
    check = bias.ptat_check(inputs, reference, resistance)
    assert check["k"] == 8
    assert 1.0 <= check["ratio"] <= 1.5
    assert check["dvgs_ratio"] == pytest.approx(check["ratio"], rel=0.01)


# step figures

def first_order(tau=100e-9, height=2e-3):
    return 0.5 + np.where(TIMES > AT, height * (1 - np.exp(-(TIMES - AT) / tau)), 0.0)


def ringing(zeta=0.3, frequency=5e6, height=2e-3):
    """Step response of a second-order loop; its overshoot is exp(-pi zeta / sqrt(1 - zeta^2))."""
    wn = 2 * math.pi * frequency
    wd = wn * math.sqrt(1 - zeta ** 2)
    t = np.clip(TIMES - AT, 0, None)
    shape = 1 - np.exp(-zeta * wn * t) / math.sqrt(1 - zeta ** 2) * np.sin(wd * t + math.acos(zeta))
    return 0.5 + height * shape


def test_first_order_rise_has_no_overshoot_and_settles_in_tau_ln_10():
    wave = first_order()
    assert bias.overshoot(TIMES, wave, AT) == 0.0
    assert bias.settling(TIMES, wave, AT) == pytest.approx(100e-9 * math.log(10), abs=1.5e-9)


def test_damped_ring_gives_its_overshoot():
    expected = 100 * math.exp(-math.pi * 0.3 / math.sqrt(1 - 0.3 ** 2))
    assert bias.overshoot(TIMES, ringing(), AT) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("wave", [first_order(), ringing()])
def test_negative_going_response_gives_the_same_figures(wave):
    mirrored = 1.0 - wave
    assert bias.overshoot(TIMES, mirrored, AT) == pytest.approx(bias.overshoot(TIMES, wave, AT))
    assert bias.settling(TIMES, mirrored, AT) == pytest.approx(bias.settling(TIMES, wave, AT))
    assert bias.final_change(TIMES, mirrored, AT) == pytest.approx(-bias.final_change(TIMES, wave, AT))


def test_response_that_does_not_move_fails():
    with pytest.raises(SizingError, match="did not reach the loop"):
        bias.overshoot(TIMES, np.full(len(TIMES), 0.5), AT)


# start-up shares, the testbench's floors and the loops' overshoot

def test_only_the_output_is_bound_by_the_band():
    assert bias.BINDING == ("output",)
    assert bias.mark(0.930 * 0.95 - 1e-4, LIMITS, binding="spare output" in bias.BINDING) == " (outside)"


@pytest.mark.parametrize("share, missed", [(0.0199, False), (0.02, True), (0.0201, True)])
def test_startup_share_at_its_limit_is_a_miss(share, missed):
    assert (bias.share_miss("ptat", ("ff_hot", 1.1), share, 1.8) is not None) == missed


def test_startup_share_is_the_chain_over_the_branch():
    inputs = bias.read_inputs(ROOT, "sky130")
    ids = {name: 2e-6 for name in inputs.block.instances}
    ids["xsuc_1"] = 30e-9
    share = bias.startup_share(bias.groups(inputs.block, SKY130), inputs.loop["vgs_r"], ids)
    assert share == pytest.approx(0.015)


@pytest.mark.parametrize("percent, missed", [(24.9, False), (25.0, False), (25.1, True)])
def test_overshoot_just_over_its_limit_is_a_miss(percent, missed):
    assert (bias.overshoot_miss("vgs_r", "ss_hot", percent) is not None) == missed


BENCH = "\n".join(["** startup", ".param nbias_floor = 5.40u", ".param spare_floor = 5.41u",
                   ".param ptat_floor = 1.39u", ".param ctat_floor = 1120n", ".control", ".endc"])
READINGS = {"nbias_fast_ua": 10.8, "spare_fast_ua": 10.82, "ptat_fast_ua": 2.78, "ctat_fast_ua": 2.24}


SKY130_READINGS = ("nbias", "spare", "ptat", "ctat")


def test_floors_read_with_their_scale():
    assert bias.floors(BENCH, SKY130_READINGS) == pytest.approx({"nbias": 5.4e-6, "spare": 5.41e-6,
                                                                 "ptat": 1.39e-6, "ctat": 1.12e-6})


@pytest.mark.parametrize("text, message", [
    (BENCH.replace(".param ctat_floor = 1120n\n", ""), "exactly the floors"),
    (BENCH.replace("1.39u", "1.3.9u"), "is not a number"),
])
def test_missing_or_garbled_floor_fails(text, message):
    with pytest.raises(SizingError, match=message):
        bias.floors(text, SKY130_READINGS)


@pytest.mark.parametrize("factor, missed", [(1.019, False), (0.981, False), (1.021, True), (0.979, True)])
def test_floor_off_half_its_reading_is_a_miss(factor, missed):
    found = {"nbias": 5.4e-6 * factor, "spare": 5.41e-6, "ptat": 1.39e-6, "ctat": 1.12e-6}
    lines = bias.floor_misses(found, READINGS)
    assert [line.split(" floor")[0] for line in lines] == (["the startup testbench's nbias"] if missed else [])


# the whole study on the committed block, so that a figure once met fails CI when missed

@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_committed_block_meets_every_figure_of_the_study(built, tmp_path, name):
    inputs = bias.read_inputs(ROOT, name)
    bench = (built(f"build/{name}/bench/startup.spice") / f"build/{name}/bench/startup.spice").read_text()
    figures = bias.judge(inputs, bias.run_all(inputs, bench, tmp_path), bench)
    assert figures["misses"] == []
    if inputs.spread_limit is not None:
        assert figures["ratio"] <= inputs.spread_limit
    assert sorted(figures["startups"]) == sorted(bias.STARTUP_CORNERS)
    assert all(found["started"] == 1 for found in figures["startups"].values())


# SG13G2: its inputs, the cascode gates and the study's judgement on made-up results

SG13G2 = kit("sg13g2")
SG13G2_NAMES = [corner.name for corner in SG13G2.corners()]
STAND_IN = ROOT / "tests/cases/bias_study/startup_sg13g2.spice"


def test_sg13g2_inputs_read_with_the_gate_ports(root):
    inputs = bias.read_inputs(root, "sg13g2")
    assert inputs.block.ports == ["vdd", "vss", "nbias", "ibias_out", "vbnc", "vbpc"]
    assert inputs.readings == ("nbias", "spare", "ptat", "ctat", "vbnc", "vbpc")
    assert inputs.spread_limit is None
    assert inputs.generators == {"vbnc": "xgn", "vbpc": "xmsk"}
    assert bias.gate_ports(inputs.core) == ("vbnc", "vbpc")
    assert bias.op_deck(inputs, inputs.corner("tt"), 1.2).count("xdut vdd 0 nbias ibias_out vbnc vbpc bias") == 1


def test_sg13g2_missing_tolerance_table_fails(root):
    (root / "sizing/tolerance_sg13g2.csv").unlink()
    with pytest.raises(SizingError, match="tolerance table .* does not exist"):
        bias.read_inputs(root, "sg13g2")


def cut(path, start, end=None):
    """PATH without the lines from the one starting with START up to the one before END (or the file's end)."""
    lines = path.read_text().splitlines(True)
    first = next(k for k, line in enumerate(lines) if line.startswith(start))
    last = next((k for k, line in enumerate(lines) if end and k > first and line.startswith(end)), len(lines))
    path.write_text("".join(lines[:first] + lines[last:]))


@pytest.mark.parametrize("kit_name, start, end, message", [
    ("sg13g2", "[startup]", "#", r"no \[startup\] readings list"),
    ("sky130", "[startup]", "#", r"no \[startup\] readings list"),
    ("sg13g2", "[generators]", None, r"\[generators\] must name exactly one device for each cascode gate"),
    ("sg13g2", 'vbpc = "xmsk"', None, r"\[generators\] must name exactly one device"),
])
def test_loop_file_without_a_table_fails(root, kit_name, start, end, message):
    cut(root / f"sizing/bias_{kit_name}.toml", start, end)
    with pytest.raises(SizingError, match=message):
        bias.read_inputs(root, kit_name)


@pytest.mark.parametrize("kit_name, old, new, message", [
    ("sg13g2", 'vbpc = "xmsk"', 'vbpc = "xgp_1"', "names xgp_1, which is no device .* with its drain on vbpc"),
    ("sg13g2", '"ctat", "vbnc"', '"ctat", "ctat", "vbnc"', "names one reading twice"),
    ("sg13g2", '"ctat", "vbnc"', '"ctat", "Vbnc"', "lower-case names"),
    ("sky130", "limit = 1.5", "limit = 0.9", r"\[spread\] limit must be a ratio over 1"),
    ("sky130", "limit = 1.5", 'limit = "1.5"', r"\[spread\] limit must be a ratio over 1"),
])
def test_loop_file_with_a_bad_entry_fails(root, kit_name, old, new, message):
    path = root / f"sizing/bias_{kit_name}.toml"
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(SizingError, match=message):
        bias.read_inputs(root, kit_name)


def test_sky130_loop_file_naming_a_generator_fails(root):
    path = root / "sizing/bias_sky130.toml"
    path.write_text(path.read_text() + '\n[generators]\nvbnc = "xmsk"\n')
    with pytest.raises(SizingError, match=r"\(none\)"):
        bias.read_inputs(root, "sky130")


# bands of SG13G2

def sg13g2_bands():
    inputs = bias.read_inputs(ROOT, "sg13g2")
    return {name: measure.band(inputs.setup.law[name], *inputs.steps[name]) for name in SG13G2_NAMES}


@pytest.mark.parametrize("corner", SG13G2_NAMES)
@pytest.mark.parametrize("end, step, expected", [(0, -1e-4, " (miss)"), (0, 1e-4, ""), (1, -1e-4, ""),
                                                 (1, 1e-4, " (miss)")])
def test_sg13g2_output_just_outside_its_band_is_a_miss(corner, end, step, expected):
    bands = sg13g2_bands()
    fraction = bands[corner][end] + step
    assert bias.mark(fraction, bands[corner], binding=True) == expected
    lines = bias.band_misses("output", {(corner, 1.0): fraction}, bands, 1.2)
    assert [line.split(":")[0] for line in lines] == ([f"output at {corner}, 1.20 V"] if expected else [])


def test_sg13g2_bands_follow_the_reference_law():
    bands = sg13g2_bands()
    assert bands["ss_cold"] == pytest.approx((0.825 * 0.95, 0.825 * 1.05))
    assert bands["ff_hot"] == pytest.approx((1.280 * 0.95, 1.280 * 1.05))


# worst cases in both orders

SG13G2_OUTPUTS = {"tt": 12.49, "ss_hot": 13.46, "ss_cold": 10.31, "ff_cold": 11.96, "ff_hot": 16.11}


def test_sg13g2_spread_has_no_bound_and_does_not_depend_on_order():
    backwards = dict(reversed(list(SG13G2_OUTPUTS.items())))
    forwards = bias.output_spread(SG13G2_OUTPUTS, SG13G2_NAMES, None)
    assert forwards == bias.output_spread(backwards, SG13G2_NAMES[::-1], None)
    assert forwards == (pytest.approx(16.11 / 10.31), None)
    assert bias.extremes(SG13G2_OUTPUTS) == bias.extremes(backwards) == ("ff_hot", "ss_cold")


def test_least_gate_margin_does_not_depend_on_order():
    ranges = {("tt", "vbnc"): (0.50, 0.64), ("ss_hot", "vbnc"): (0.52, 0.60), ("tt", "vbpc"): (0.40, 0.52)}
    voltages = {("tt", "vbnc"): 0.59, ("ss_hot", "vbnc"): 0.59, ("tt", "vbpc"): 0.45}
    backwards = dict(reversed(list(voltages.items())))
    assert bias.least_gate_margin(voltages, ranges) == bias.least_gate_margin(backwards, ranges)
    assert bias.least_gate_margin(voltages, ranges)[:2] == ("ss_hot", "vbnc")


# cascode gate ranges

# an operating point worked by hand, with n = 1.25 for the NMOS cascode and 1.2 for the PMOS one: vbnc from
# 0.59 - 1.25 (0.09) to 0.59 + 1.25 (0.56 - 0.16 - 0.15), vbpc from 0.45 - 1.2 (0.97 - 0.56 - 0.156) to
# 0.45 + 1.2 (0.23 - 0.157), with the follower at Vcm = 0.56 V
GATE_OP = {"vds_xm7": 0.25, "vdsat_xm7": 0.16, "vds_xm7c": 0.30, "vdsat_xm7c": 0.16, "vds_xm6": -0.23,
           "vdsat_xm6": -0.157, "vds_xm6c": -0.41, "vdsat_xm6c": -0.156, "source_n": 0.15, "source_p": 0.97,
           "gm_xm7c": 1e-3, "gmb_xm7c": 0.25e-3, "gm_xm6c": 2e-3, "gmb_xm6c": 0.4e-3, "vbnc": 0.59, "vbpc": 0.45}
GATE_RANGES = {"vbnc": (0.4775, 0.9025), "vbpc": (0.1452, 0.5376)}


def test_gate_ranges_against_numbers_worked_by_hand():
    found = bias.gate_ranges(GATE_OP, ("vbnc", "vbpc"), 0.56)
    for port, limits in GATE_RANGES.items():
        assert found[port] == pytest.approx(limits)


@pytest.mark.parametrize("port", ["vbnc", "vbpc"])
@pytest.mark.parametrize("end, step, missed", [(0, -1e-4, True), (0, 1e-4, False), (1, -1e-4, False),
                                               (1, 1e-4, True)])
def test_gate_voltage_just_outside_its_range_is_a_miss(port, end, step, missed):
    ranges = {("ff_hot", name): limits for name, limits in GATE_RANGES.items()}
    value = GATE_RANGES[port][end] + step
    lines = bias.gate_misses({("ff_hot", port): value}, ranges, 1.2)
    assert [line.split(",")[0] for line in lines] == ([f"{port} of the block at ff_hot"] if missed else [])


def test_empty_gate_range_is_a_miss_whatever_the_voltage():
    lines = bias.gate_misses({("ss_hot", "vbnc"): 0.62}, {("ss_hot", "vbnc"): (0.66, 0.59)}, 1.2)
    assert lines and lines[0].startswith("no vbnc keeps the core's cascodes saturated at ss_hot")


def test_gate_voltage_at_a_corner_without_a_range_fails():
    with pytest.raises(SizingError, match="no range of vbpc at corner tt"):
        bias.gate_misses({("tt", "vbpc"): 0.45}, {("tt", "vbnc"): (0.5, 0.64)}, 1.2)


SWEEP = np.linspace(0.2, 1.0, 801)


@pytest.mark.parametrize("axis", [SWEEP, SWEEP[::-1]])
def test_crossing_is_interpolated_in_either_sweep_direction(axis):
    assert bias.crossing(axis, 0.8 * (axis - 0.5567)) == pytest.approx(0.5567, abs=1e-9)


@pytest.mark.parametrize("margin, message", [
    (np.full(len(SWEEP), 0.05), "changes sign 0 times"),
    (np.abs(SWEEP - 0.6) - 0.1, "changes sign 2 times"),
    (np.where(SWEEP > 0.7, np.nan, SWEEP - 0.5), "finite margin"),
])
def test_sweep_without_one_crossing_fails(margin, message):
    with pytest.raises(SizingError, match=message):
        bias.crossing(SWEEP, margin)


def test_garbled_gate_line_fails_quoting_it():
    inputs = bias.read_inputs(ROOT, "sg13g2")
    vectors = bias.gate_vectors(inputs)
    log = "\n".join(f"{vector} = 0.5" for vector in vectors.values())
    log = log.replace("v(vbnc_g) = 0.5", "v(vbnc_g) = 0..5")
    with pytest.raises(SizingError, match=re.escape("garbled ngspice line: 'v(vbnc_g) = 0..5'")):
        bias.gate_point(log, inputs)


def test_garbled_sg13g2_operating_point_fails_quoting_it():
    inputs = bias.read_inputs(ROOT, "sg13g2")
    names, _ = bias.op_names(inputs)
    assert names["vbnc"] == "v(vbnc)" and names["vbpc"] == "v(vbpc)"
    log = "\n".join(f"{vector} = 1e-6" for vector in names.values()).replace("v(vbpc) = 1e-6", "v(vbpc) = 1e-6x")
    with pytest.raises(SizingError, match=re.escape("garbled ngspice line: 'v(vbpc) = 1e-6x'")):
        bias.point(log, inputs)


def test_gate_ranges_agree_with_the_sweep_at_tt(tmp_path):
    inputs = bias.read_inputs(ROOT, "sg13g2")
    corner = inputs.corner("tt")
    op = bias.run_gate(inputs, corner, tmp_path / "op")
    ranges = bias.gate_ranges(op, ("vbnc", "vbpc"), inputs.setup.vcm)
    spice_run = bias.spice.run(inputs.kit, bias.gate_sweep_deck(inputs, corner, op), tmp_path / "sweep")
    assert "sizing-run-complete" in spice_run
    check = bias.gate_agreement(ranges, bias.gate_sweep_ends(inputs, tmp_path / "sweep"))
    assert sorted(check) == [("vbnc", 0), ("vbnc", 1), ("vbpc", 0), ("vbpc", 1)]
    for (port, end), (formula, swept, difference) in check.items():
        assert abs(difference) <= bias.GATE_AGREEMENT_V, (port, end)
        # the end with its distance from the generator's voltage turned round must fail the same check
        turned = 2 * op[port] - formula
        assert abs(turned - swept) > bias.GATE_AGREEMENT_V, (port, end)


# the start-up readings of SG13G2, from a stand-in testbench that prints fixed values

def test_stand_in_startup_reads_every_reading_of_the_four_runs(tmp_path):
    inputs = bias.read_inputs(ROOT, "sg13g2")
    found = bias.run_startup(inputs, inputs.corner("ss_cold"), STAND_IN.read_text(), tmp_path)
    assert len(found) == 6 * 4 + 1
    assert found["vbpc_slow_low_ua"] == pytest.approx(5.04) and found["started"] == 1


def test_sg13g2_floors_are_read_against_the_readings_list():
    floor_values = bias.floors(STAND_IN.read_text(), bias.read_inputs(ROOT, "sg13g2").readings)
    assert floor_values["vbnc"] == pytest.approx(2.62e-6) and floor_values["ptat"] == pytest.approx(442e-9)


@pytest.mark.parametrize("old, new", [(".param vbpc_floor = 2.66u\n", ""), ("vbnc_floor", "vbn_floor")])
def test_sg13g2_bench_missing_a_floor_fails(old, new):
    text = STAND_IN.read_text()
    assert old in text
    with pytest.raises(SizingError, match="exactly the floors"):
        bias.floors(text.replace(old, new), bias.read_inputs(ROOT, "sg13g2").readings)


def test_sg13g2_bench_with_a_floor_the_readings_lack_fails():
    with pytest.raises(SizingError, match="exactly the floors"):
        bias.floors(STAND_IN.read_text(), ("nbias", "spare", "ptat", "ctat"))


def test_garbled_startup_reading_fails_quoting_it():
    inputs = bias.read_inputs(ROOT, "sg13g2")
    names = bias.startup_names(inputs.readings)
    log = "\n".join(f"{name} = 5.0" for name in [*names, "started"]).replace("vbnc_fast_low_ua = 5.0",
                                                                            "vbnc_fast_low_ua = 5,0")
    with pytest.raises(SizingError, match=re.escape("garbled ngspice line: 'vbnc_fast_low_ua = 5,0'")):
        bias.spice.printed(log, [*names, "started"])


@pytest.mark.parametrize("factor, missed", [(1.0, False), (0.999, True)])
def test_reading_just_under_its_floor_in_a_low_run_is_a_miss(factor, missed):
    readings = {f"{name}_{run}_ua": 9.0 for name in ("nbias", "vbpc") for run in bias.RUNS}
    readings["vbpc_slow_low_ua"] = 2.66 * factor
    lines = bias.floor_shortfalls("ff_cold", readings, {"nbias": 3.8e-6, "vbpc": 2.66e-6})
    assert [line.split(":")[0] for line in lines] == (["start-up at ff_cold, slow low run"] if missed else [])


# the whole judgement on made-up results: every figure inside its bound unless a test moves one

DEVICE_A = 0.5e-6


def made_up(inputs):
    """A result for every run of the study: currents that follow the law, gate voltages inside their ranges."""
    kit, block = inputs.kit, inputs.block
    unit, wide = inputs.loop["ptat"]["unit"], inputs.loop["ptat"]["wide"]
    results = {}
    for key, _, _ in bias.plan(inputs, "", ""):
        kind = key[0]
        if kind == "op":
            corner = inputs.corner(key[1])
            law = inputs.setup.law[corner.name]
            ids = {name: DEVICE_A * law for name in block.instances}
            ids.update({"xsup_1": 1e-9, "xsuc_1": 1e-9})
            found = {"inb": 12.5e-6 * law, "ispare": 10e-6 * law, "vgs_unit": 0.6, "vgs_wide": 0.5,
                     "vnode": 0.11 * (corner.temp + bias.KELVIN) / 300, "vbnc": 0.59, "vbpc": 0.45, "ids": ids}
            found["idd"] = bias.supply_sum(block, kit, ids, found["ispare"])
            results[key] = found
        elif kind == "startup":
            results[key] = bias.spice.printed(
                "\n".join(line for line in STAND_IN.read_text().splitlines() if line.startswith("let ")).replace(
                    "let ", ""), [*bias.startup_names(inputs.readings), "started"])
        elif kind == "step":
            results[key] = {"overshoot_pct": 1.0, "settling_s": 1e-7, "change_v": 1e-3}
        elif kind == "shift":
            results[key] = 1e-3
        elif kind == "resistor":
            units = sum(1 for name in block.instances if bias.stem(name) == wide)
            units /= sum(1 for name in block.instances if bias.stem(name) == unit)
            results[key] = bias.thermal_voltage(bias.HAND_TEMP_C) * math.log(units) / (units * DEVICE_A) * 1.2
        elif kind == "gate":
            results[key] = dict(GATE_OP)
        else:
            results[key] = {(port, end): (limits[end], limits[end] - 0.01, 0.01)
                            for port, limits in GATE_RANGES.items() for end in (0, 1)}
    return results


@pytest.fixture(scope="module")
def sg13g2_inputs():
    return bias.read_inputs(ROOT, "sg13g2")


def test_made_up_results_meet_every_figure(sg13g2_inputs):
    figures = bias.judge(sg13g2_inputs, made_up(sg13g2_inputs), STAND_IN.read_text())
    assert figures["misses"] == []
    assert "xgn (vbnc generator)" in figures["table"] and "xmsk (vbpc generator)" in figures["table"]
    text = bias.write(sg13g2_inputs, figures, "0000000")
    assert "## Cascode gates" in text and "(miss)" not in text
    assert "law's own ratio of 1.552" in text


@pytest.mark.parametrize("key", [("op", "ff_hot", 1.0), ("op", "ss_cold", 0.9), ("startup", "ff_cold"),
                                 ("gate", "ss_hot"), ("gate check",), ("step", "vgs_r", "tt")])
def test_missing_result_fails_naming_it(sg13g2_inputs, key):
    results = made_up(sg13g2_inputs)
    del results[key]
    name = " ".join(f"{part:g}" if isinstance(part, float) else part for part in key)
    with pytest.raises(SizingError, match=f"no result of the run {name}$"):
        bias.judge(sg13g2_inputs, results, STAND_IN.read_text())


def test_made_up_misses_are_each_found(sg13g2_inputs):
    results = made_up(sg13g2_inputs)
    results[("op", "ss_cold", 1.0)]["inb"] *= 1.06
    results[("op", "ff_hot", 1.0)]["vbpc"] = GATE_RANGES["vbpc"][1] + 1e-4
    results[("startup", "ff_cold")]["ptat_fast_low_ua"] = 0.44
    results[("gate check",)][("vbnc", 1)] = (0.64, 0.61, 0.03)
    figures = bias.judge(sg13g2_inputs, results, STAND_IN.read_text())
    assert [line.split(":")[0].split(",")[0] for line in figures["misses"]] == [
        "output at ss_cold", "start-up at ff_cold", "vbpc of the block at ff_hot",
        "the highest vbnc from the operating point at tt lies +30.0 mV from the sweep's"]
    text = bias.write(sg13g2_inputs, figures, "0000000")
    assert "0.440 (under)" in text and f"{GATE_RANGES['vbpc'][1] + 1e-4:.3f} (miss)" in text


def test_sg13g2_operating_point_at_tt_sums_its_supply(tmp_path, sg13g2_inputs):
    found = bias.run_op(sg13g2_inputs, sg13g2_inputs.corner("tt"), 1.2, tmp_path)
    summed = bias.supply_sum(sg13g2_inputs.block, SG13G2, found["ids"], found["ispare"])
    assert summed == pytest.approx(found["idd"], rel=bias.SUPPLY_AGREEMENT)
    assert 0.3 < found["vbnc"] < 0.9 and 0.2 < found["vbpc"] < 0.8


# make bias-study

@pytest.fixture
def makefile(tmp_path):
    """The Makefile alone, with an empty startup schematic of each kit, for make -n."""
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    for kit_name in ("sky130", "sg13g2"):
        (tmp_path / "bench" / kit_name).mkdir(parents=True)
        (tmp_path / "bench" / kit_name / "startup.sch").touch()
    (tmp_path / "xschem").mkdir()
    (tmp_path / "xschem" / "xschemrc").touch()
    return tmp_path


@pytest.mark.parametrize("words, kits", [((), ["sky130", "sg13g2"]), (("KIT=sg13g2",), ["sg13g2"])])
def test_bias_study_runs_each_kit_after_its_startup_bench(makefile, words, kits):
    done = run_make("-n", "bias-study", *words, folder=makefile)
    assert done.returncode == 0, done.stderr
    assert re.search(rf"for kit in {' '.join(kits)}; do", done.stdout)
    assert [f"bench/{name}/startup.sch" in done.stdout for name in ("sky130", "sg13g2")] == [
        name in kits for name in ("sky130", "sg13g2")]
