# Tolerance steps, misses, the case list and the command line of the sizing

import re
import subprocess
import sys

import pytest

from sizing import hand, report, run, study
from sizing.kits import ROOT, SizingError, kit

SKY130 = kit("sky130")
CORNERS = SKY130.corners()
BOUNDS = SKY130.bounds()


def passing(**changes):
    figures = {"gain_db": 75.0, "ugf_mhz": 30.0, "pm_deg": 66.0, "sr_fall": 16.5, "cmrr_db": 70.0,
               "sat_margin_mv": 60.0, "power_mw": 0.9, "window": (0.6, 1.3), "vcm_saturated": True,
               "step_fits": True, "vdd": 1.8, "saturated": (0.8, 1.4, "xm5", "xm2"),
               "predicted": {"cmrr_db": 70.0, "sat_low": 0.8, "sat_high": 1.4},
               "inductor": {"gain_db": 75.0, "ugf_mhz": 30.0, "pm_deg": 66.0}}
    figures.update(changes)
    return figures


def results(**failing):
    """Every case of run.cases passing, except those named, which take the given changes."""
    found = {}
    setup = study.settings(ROOT / "sizing/law_sky130.toml", CORNERS)
    for key, corner, vdd, fraction, window in run.cases(CORNERS, setup, SKY130):
        found[key] = passing(**failing.get(key, {}))
    return found


# tolerance steps

@pytest.mark.parametrize("failing, corner, direction, expected", [
    ({"ss_hot_down3": {"sr_fall": 14.9}}, "ss_hot", "down", (2, ["sr_fall"])),
    ({"ff_hot_up2": {"power_mw": 1.01}}, "ff_hot", "up", (1, ["power_mw"])),
    ({"tt_down1": {"step_fits": False}}, "tt", "down", (0, ["step_fits"])),
    ({}, "ff_cold", "up", (5, [])),
])
def test_tolerance_names_the_largest_step_and_the_first_failing_row(failing, corner, direction, expected):
    assert report.tolerance(CORNERS, results(**failing), BOUNDS)[(corner, direction)] == expected


def test_tolerance_counts_no_step_past_a_failing_one():
    found = results(ss_cold_up2={"pm_deg": 59.9}, ss_cold_up4={"pm_deg": 59.9})
    assert report.tolerance(CORNERS, found, BOUNDS)[("ss_cold", "up")] == (1, ["pm_deg"])


# misses

def test_misses_list_each_failing_case():
    found = results(ss_hot={"sr_fall": 14.99}, ff_cold_low_supply={"step_fits": False, "vdd": 1.62},
                    ff_hot_high_supply={"power_mw": 1.001, "vdd": 1.98})
    lines = report.misses(CORNERS, found, {1: 75.0, 2: 59.9}, BOUNDS)
    assert lines == ["ss_hot at 1.80 V: SR- (V/us)",
                     "ff_cold at 1.62 V: the step's ends 50 mV inside the tracking window",
                     "ff_hot at 1.98 V: power (mW)", "CMRR under 60 dB in mismatch samples 2"]


@pytest.mark.parametrize("predicted, expected", [
    ({"cmrr_db": 73.1}, ["tt: CMRR from gm and gds lies +3.1 dB from the CMRR bench"]),
    ({"cmrr_db": 66.9}, ["tt: CMRR from gm and gds lies -3.1 dB from the CMRR bench"]),
    ({"cmrr_db": 72.9}, []),
    ({"sat_low": 0.769}, ["tt: the saturated range from the operating point lies 31 mV from the DC sweep"]),
    ({"sat_high": 1.431}, ["tt: the saturated range from the operating point lies 31 mV from the DC sweep"]),
    ({"sat_low": 0.829, "sat_high": 1.371}, []),
])
def test_second_simulations_that_disagree_are_misses(predicted, expected):
    changed = dict(passing()["predicted"], **predicted)
    assert report.misses(CORNERS, results(tt={"predicted": changed}), {1: 75.0}, BOUNDS) == expected


# the probe against the inductor loop at tt: PM 66 deg and UGF 30 MHz on the inductor
@pytest.mark.parametrize("probe, expected", [
    ({"pm_deg": 64.49}, ["tt: the probe's phase margin lies -1.51 deg from the inductor loop's"]),
    ({"pm_deg": 64.51}, []),
    ({"pm_deg": 66.21}, ["tt: the probe's phase margin lies +0.21 deg from the inductor loop's"]),
    ({"pm_deg": 66.19}, []),
    ({"ugf_mhz": 29.097}, ["tt: the probe's unity-gain frequency lies -3.01 % from the inductor loop's"]),
    ({"ugf_mhz": 29.103}, []),
    ({"ugf_mhz": 30.153}, ["tt: the probe's unity-gain frequency lies +0.51 % from the inductor loop's"]),
    ({"ugf_mhz": 30.147}, []),
])
def test_a_probe_past_the_inductor_loop_limits_is_a_miss(probe, expected):
    assert report.misses(CORNERS, results(tt=probe), {1: 75.0}, BOUNDS) == expected


def test_a_tt_case_without_the_inductor_loop_fails():
    found = results()
    del found["tt"]["inductor"]
    with pytest.raises(SizingError, match="no inductor loop"):
        report.misses(CORNERS, found, {1: 75.0}, BOUNDS)


def test_second_lines_give_the_inductor_loop_and_every_glitch():
    found = results(tt={"pm_deg": 65.0, "ugf_mhz": 29.4},
                    ss_cold={"corner": "ss_cold", "fraction": 0.889,
                             "window_glitches": [("high", 1.212, 1.271), ("low", 0.602, 0.598)]})
    text = "\n".join(report.second_lines(found))
    assert "reads 66.00 deg and 30.00 MHz at tt, against the probe's 65.00 deg and 29.40 MHz (-1.00 deg and -2.00 %)" \
        in text
    assert ("- ss_cold at 1.80 V, 0.889 of tt: the window's top end lies at 1.212 V in the first sweep and at 1.271 V "
            "in the second") in text
    assert "the window's bottom end lies at 0.602 V in the first sweep and at 0.598 V" in text
    assert "Every end was confirmed" not in text
    assert "Every end was confirmed." in "\n".join(report.second_lines(results()))


def test_a_case_just_inside_every_limit_holds():
    assert study.holds(passing(gain_db=70.0, ugf_mhz=25.0, pm_deg=60.0, sr_fall=15.0, cmrr_db=60.0,
                               sat_margin_mv=0.0, power_mw=1.0), BOUNDS)


@pytest.mark.parametrize("row, value", [
    ("gain_db", 69.99), ("ugf_mhz", 24.99), ("pm_deg", 59.99), ("sr_fall", 14.99), ("cmrr_db", 59.99),
    ("sat_margin_mv", -0.01), ("power_mw", 1.0001), ("vcm_saturated", False), ("step_fits", False),
])
def test_a_case_just_past_one_limit_fails(row, value):
    assert not study.holds(passing(**{row: value}), BOUNDS)


# limits

@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_limits_are_the_specification_rows(name):
    assert kit(name).bounds() == {
        "gain_db": ("min", 70.0), "ugf_mhz": ("min", 25.0), "pm_deg": ("min", 60.0), "sr_fall": ("min", 15.0),
        "cmrr_db": ("min", 60.0), "sat_margin_mv": ("min", 0.0), "power_mw": ("max", 1.0)}


def test_limits_without_a_row_fail(tmp_path):
    (tmp_path / "signoff").mkdir()
    text = (ROOT / SKY130.limits_file).read_text().replace('name = "slew_fall"', 'name = "slew_fall_elsewhere"')
    (tmp_path / SKY130.limits_file).write_text(text)
    with pytest.raises(SizingError, match="row slew_fall needs exactly one of min and max"):
        SKY130.bounds(tmp_path)


@pytest.mark.parametrize("text, words", [(None, "limits file .* does not exist"), ("[[corner]\n", "opamp_sky130")])
def test_missing_or_garbled_limits_fail_naming_the_file(tmp_path, text, words):
    (tmp_path / "signoff").mkdir()
    if text is not None:
        (tmp_path / SKY130.limits_file).write_text(text)
    with pytest.raises(SizingError, match=words):
        SKY130.corners(tmp_path)


# cases

def test_cases_cover_both_supplies_and_every_step_at_every_corner():
    setup = study.settings(ROOT / "sizing/law_sky130.toml", CORNERS)
    found = {key: (vdd, fraction, window) for key, _, vdd, fraction, window in run.cases(CORNERS, setup, SKY130)}
    assert len(found) == 5 * (3 + 10)
    assert found["ss_hot_down3"] == (1.8, pytest.approx(setup.law["ss_hot"] * 0.97), True)
    assert found["ff_hot_up5"] == (1.8, pytest.approx(setup.law["ff_hot"] * 1.05), True)
    assert found["ss_cold_low_supply"][0] == pytest.approx(1.62)
    assert found["ff_hot_high_supply"] == (pytest.approx(1.98), setup.law["ff_hot"], False)


# commit stamp

def git(folder, *words):
    subprocess.run(["git", *words], cwd=folder, check=True, capture_output=True)


def test_commit_marks_changes_other_than_the_outputs(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "core.spice").write_text("* core\n")
    (tmp_path / "report.md").write_text("old\n")
    git(tmp_path, "add", ".")
    git(tmp_path, "-c", "user.name=test", "-c", "user.email=test@localhost", "commit", "-q", "-m", "first")
    (tmp_path / "report.md").write_text("new\n")
    assert "uncommitted" not in run.commit(tmp_path, ("report.md",))
    (tmp_path / "core.spice").write_text("* changed\n")
    assert run.commit(tmp_path, ("report.md",)).endswith(" with uncommitted changes")


def test_commit_outside_a_checkout_fails(tmp_path):
    with pytest.raises(SizingError, match="git checkout"):
        run.commit(tmp_path, ())


# attempts

def test_garbled_attempts_fail(tmp_path):
    path = tmp_path / "attempts.toml"
    path.write_text("[[attempt]]\nchange = 'wider M6'\n")
    with pytest.raises(SizingError, match="a change and a result"):
        study.attempts(path)
    path.write_text("[[attempt]\n")
    with pytest.raises(SizingError):
        study.attempts(path)
    path.write_text('attempt = "wider M6"\n')
    with pytest.raises(SizingError, match="a list of"):
        study.attempts(path)


def test_no_attempts_file_gives_none(tmp_path):
    assert study.attempts(tmp_path / "attempts.toml") == []


# command line

@pytest.mark.parametrize("words, message", [
    (["nokit"], "unknown kit 'nokit'"),
    (["sg13g2", "--bias", "real"], "BIAS=real needs the bias block netlist/sg13g2/bias.spice"),
])
def test_command_fails_with_a_clear_message(tmp_path, words, message):
    # an empty root has no bias block
    done = subprocess.run([sys.executable, "-m", "sizing", *words, "--root", str(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert done.stdout == ""
    assert re.search(message, done.stderr), done.stderr


# the rows on the bias block

def real_results(fractions, **failing):
    """Every case of run.real_cases passing, with the reference at FRACTIONS of 10 uA."""
    found = {}
    for key, corner, vdd, fraction, window in run.real_cases(CORNERS, SKY130):
        found[key] = passing(reference_ua=10.0 * fractions.get(corner.name, 1.0), **failing.get(key, {}))
    return found


LAW = study.settings(ROOT / "sizing/law_sky130.toml", CORNERS).law
FIVE = {(corner.name, direction): (5, []) for corner in CORNERS for direction in ("down", "up")}


@pytest.mark.parametrize("corner, factor, outside", [
    ("ss_cold", 0.9499, True), ("ss_cold", 0.9501, False), ("ff_hot", 1.0501, True), ("ff_hot", 1.0499, False),
])
def test_a_block_fraction_just_past_the_band_is_a_miss(corner, factor, outside):
    fractions = {name: LAW[name] for name in LAW}
    fractions[corner] = LAW[corner] * factor
    lines = report.real_misses(CORNERS, study.settings(ROOT / "sizing/law_sky130.toml", CORNERS),
                               (real_results(fractions), {1: 75.0}), FIVE, BOUNDS)
    assert bool([line for line in lines if corner in line and "band" in line]) == outside


def test_a_row_that_fails_on_the_block_is_a_miss_of_its_own():
    found = real_results(LAW, ss_hot={"sr_fall": 14.9})
    lines = report.real_misses(CORNERS, study.settings(ROOT / "sizing/law_sky130.toml", CORNERS),
                               (found, {1: 59.0}), FIVE, BOUNDS)
    assert lines == ["on the bias block, ss_hot at 1.80 V: SR- (V/us)",
                     "on the bias block, CMRR under 60 dB in mismatch samples 1"]


def test_block_fractions_need_a_reference_at_tt():
    with pytest.raises(SizingError):
        report.block_fractions(CORNERS, real_results({"tt": 0.0}))


def test_band_takes_each_direction_from_its_own_step():
    found = dict(FIVE)
    found[("ss_hot", "down")] = (2, ["sr_fall"])
    assert report.band(0.93, found, "ss_hot") == pytest.approx((0.93 * 0.98, 0.93 * 1.05))


def test_worst_row_table_names_the_failing_corner_and_its_margin():
    table = report._worst_rows(CORNERS, results(ss_cold={"sr_fall": 14.9}, ff_hot={"power_mw": 0.95}), BOUNDS)
    assert "| SR- (V/us) | min 15 | ss_cold | 14.900 | -0.7 % | miss |" in table
    assert "| power (mW) | max 1 | ff_hot | 0.950 | 5.0 % | holds |" in table


# the report's sections

def printed(**changes):
    """A passing case with every figure that the report prints."""
    predicted = {key: 1.0 for key in ("gm1", "gm6", "c1", "gbw", "p2", "rz_zero", "gain_db", "sr_rise", "sr_fall",
                                      "i_tail", "i7", "mirror_pole", "pm", "cmrr_simple_db")}
    predicted.update(passing()["predicted"])
    return passing(predicted=predicted, cc=1e-12, rz=2e3, sr_rise=20.0, sat_device="xm7", idd_ua=400.0,
                   fraction=1.0, step_margins=(0.1, 0.1), reference_ua=10.0, **changes)


def steps(chosen, setup):
    """The three steps' figures that the report prints, for kit CHOSEN."""
    return {"reference": hand.reference(chosen.vdd), "ratios": (1.0, 4.0),
            "corrected": hand.corrected(setup.law, 10e-6, 40e-6, 20e-6, 1e-12, 0.1e-12, chosen.vdd)}


@pytest.mark.parametrize("on_block", [False, True])
def test_report_holds_each_section_once_in_order(on_block):
    setup = study.settings(ROOT / "sizing/law_sky130.toml", CORNERS)
    found = {key: printed() for key, *_ in run.cases(CORNERS, setup, SKY130)}
    real = (found, {1: 75.0}) if on_block else None
    text, table = report.write(SKY130, CORNERS, setup, found, {1: 75.0}, steps(SKY130, setup), "abc1234", BOUNDS,
                               (), real)
    headings = [line for line in text.splitlines() if line.startswith("#")]
    assert headings == ["# SKY130 op-amp core sizing", "## Target law", "## Three steps", "## Five corners at 1.8 V",
                        "## Tracking window at 1.62 V", "## Mismatch", "## Tolerance of the law",
                        *(["## On the bias block"] if on_block else []), "## Second simulations",
                        "## Predicted against simulated at tt", "## Misses"]
    assert "on commit abc1234" in text.splitlines()[2]
    assert table.startswith("# generated by make sizing on commit abc1234")


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_only_the_sky130_report_says_that_no_other_input_common_mode_is_specified(name):
    chosen = kit(name)
    corners = chosen.corners()
    setup = study.settings(ROOT / f"sizing/law_{name}.toml", corners)
    found = {key: printed(vdd=chosen.vdd) for key, *_ in run.cases(corners, setup, chosen)}
    text, _ = report.write(chosen, corners, setup, found, {1: 75.0}, steps(chosen, setup), "abc1234",
                           chosen.bounds(), (), None)
    said = (f"Vcm is {setup.vcm:g} V and the slew step runs 0.3 V about it. Every row is met at this Vcm. CMRR falls "
            "on both sides of it and fails 60 dB at some corners in the upper part of the saturated range, so no "
            "other input common mode is specified. The saturated range is computed")
    assert (said in text) == (name == "sky130")
    assert text.count("no other input common mode is specified") == (name == "sky130")


def test_the_committed_sky130_report_carries_the_input_common_mode_note():
    text = (ROOT / "doc/sizing_sky130.md").read_text()
    assert text.count(report.VCM_NOTES["sky130"].format(cmrr=BOUNDS["cmrr_db"][1])) == 1
    assert "no other input common mode" not in (ROOT / "doc/sizing_sg13g2.md").read_text()


@pytest.mark.parametrize("idd_ua, off", [(349.0, False), (347.0, True), (470.0, False), (471.0, True)])
def test_supply_current_is_judged_against_the_mirror_ratios(idd_ua, off):
    # 10 uA of reference and 50 uA of bias block; a tail of 6 and a sink of 29 units give 10 x 35 + 50 = 400 uA,
    # and a difference of 15 % is allowed each way
    setup = study.settings(ROOT / "sizing/law_sky130.toml", CORNERS)
    assert (setup.iref_ua, setup.bias_ua) == (10.0, 50.0)
    tt = printed()
    tt["idd_ua"] = idd_ua
    lines = "\n".join(report._prediction_section({"tt": tt}, setup, (6.0, 29.0))).splitlines()
    row = next(line for line in lines if line.startswith("| supply current from the mirror ratios"))
    assert f"| 400.000 | {idd_ua:.3f} |" in row
    assert any(line.startswith("- supply current from the mirror ratios") for line in lines) == off
