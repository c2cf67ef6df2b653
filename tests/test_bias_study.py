# Bias study: band marks, spread, inputs, the PTAT hand formula, step figures and one real PTAT check

import math
import re
import shutil

import numpy as np
import pytest

from sizing import bias, measure
from sizing.kits import ROOT, SizingError, kit

SKY130 = kit("sky130")
CORNERS = SKY130.corners()
NAMES = [corner.name for corner in CORNERS]
INPUTS = ("signoff/opamp_sky130.limits.toml", "sizing/law_sky130.toml", "sizing/tolerance_sky130.csv",
          "sizing/bias_sky130.toml", "netlist/sky130/bias.spice", "netlist/sky130/opamp_core.spice")
TIMES = np.arange(6001) * 1e-9
AT = 1e-6


@pytest.fixture
def root(tmp_path):
    """A copy of the study's committed inputs, for a test to break one of them."""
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


def test_spread_just_over_the_bound_is_a_miss():
    assert bias.output_spread(SPREAD, NAMES)[1] is None
    ratio, line = bias.output_spread(dict(SPREAD, ff_hot=12.001), NAMES)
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


def test_floors_read_with_their_scale():
    assert bias.floors(BENCH) == pytest.approx({"nbias": 5.4e-6, "spare": 5.41e-6, "ptat": 1.39e-6,
                                                "ctat": 1.12e-6})


@pytest.mark.parametrize("text, message", [
    (BENCH.replace(".param ctat_floor = 1120n\n", ""), "exactly the floors"),
    (BENCH.replace("1.39u", "1.3.9u"), "is not a number"),
])
def test_missing_or_garbled_floor_fails(text, message):
    with pytest.raises(SizingError, match=message):
        bias.floors(text)


@pytest.mark.parametrize("factor, missed", [(1.019, False), (0.981, False), (1.021, True), (0.979, True)])
def test_floor_off_half_its_reading_is_a_miss(factor, missed):
    found = {"nbias": 5.4e-6 * factor, "spare": 5.41e-6, "ptat": 1.39e-6, "ctat": 1.12e-6}
    lines = bias.floor_misses(found, READINGS)
    assert [line.split(" floor")[0] for line in lines] == (["the startup testbench's nbias"] if missed else [])


# the whole study on the committed block, so that a figure once met fails CI when missed

def test_committed_block_meets_every_figure_of_the_study(tmp_path):
    inputs = bias.read_inputs(ROOT, "sky130")
    bench = (ROOT / "build/sky130/bench/startup.spice").read_text()
    figures = bias.judge(inputs, bias.run_all(inputs, bench, tmp_path), bench)
    assert figures["misses"] == []
    assert figures["ratio"] <= bias.SPREAD_LIMIT
    assert all(found["started"] == 1 for found in figures["startups"].values())
