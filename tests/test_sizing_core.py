# The committed cores of both kits at their laws, five corners at the nominal supply, every row with its window

import dataclasses

import pytest

from sizing import bias, measure, netlist, report, study
from sizing.kits import ROOT, kit

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]


def run_core(name, folder, real=False):
    chosen = kit(name)
    corners = chosen.corners()
    setup = study.settings(ROOT / f"sizing/law_{name}.toml", corners)
    if real:
        setup = dataclasses.replace(setup, bias=ROOT / f"netlist/{name}/bias.spice")
    core = netlist.read(ROOT / f"netlist/{name}/opamp_core.spice", chosen, setup.gates)
    cases = [(corner.name, corner, corner.vdd, 1.0 if real else setup.law[corner.name], True) for corner in corners]
    return study.run_cases(chosen, core, setup, cases, folder)


@pytest.fixture(scope="module", params=["sky130", "sg13g2"])
def core_figures(request, tmp_path_factory):
    return request.param, run_core(request.param, tmp_path_factory.mktemp(request.param))


@pytest.fixture(scope="module", params=["sky130", "sg13g2"])
def block_figures(request, tmp_path_factory):
    return request.param, run_core(request.param, tmp_path_factory.mktemp(f"{request.param}_on_bias_block"), real=True)


@pytest.mark.parametrize("corner", CORNERS)
def test_every_row_holds(core_figures, corner):
    name, figures = core_figures
    failing = {row: value for row, (value, ok) in study.rows(figures[corner], kit(name).bounds()).items() if not ok}
    assert not failing


def test_gm1_over_cc_lies_near_the_loop_unity_gain_frequency_at_tt(core_figures):
    tt = core_figures[1]["tt"]
    assert tt["predicted"]["gbw"] / 1e6 == pytest.approx(tt["ugf_mhz"], rel=0.15)


def test_dc_gain_from_gm_and_gds_matches_the_loop_gain_at_tt(core_figures):
    tt = core_figures[1]["tt"]
    assert tt["predicted"]["gain_db"] == pytest.approx(tt["gain_db"], abs=1.0)


def test_cmrr_from_gm_and_gds_matches_the_cmrr_bench_at_tt(core_figures):
    tt = core_figures[1]["tt"]
    assert tt["predicted"]["cmrr_db"] == pytest.approx(tt["cmrr_db"], abs=report.CMRR_AGREEMENT_DB)


def test_probe_and_inductor_loop_agree_at_tt(core_figures):
    pm, ugf = report.loop_differences(core_figures[1]["tt"])
    assert report.LOOP_PM_AGREEMENT_DEG[0] <= pm <= report.LOOP_PM_AGREEMENT_DEG[1]
    assert report.LOOP_UGF_AGREEMENT[0] <= ugf <= report.LOOP_UGF_AGREEMENT[1]


@pytest.mark.parametrize("corner", CORNERS)
def test_first_window_sweep_has_no_glitch(core_figures, corner):
    assert core_figures[1][corner]["window_glitches"] == []


@pytest.mark.parametrize("corner", CORNERS)
def test_first_window_sweep_on_the_bias_block_has_no_glitch(block_figures, corner):
    assert block_figures[1][corner]["window_glitches"] == []


# with the sweep's default tolerances a one-point glitch ended this SKY130 window at 1.212 V
@pytest.mark.parametrize("block_figures", ["sky130"], indirect=True)
def test_window_on_the_bias_block_at_ss_cold_ends_where_the_slope_leaves_the_band(block_figures):
    assert block_figures[1]["ss_cold"]["window"][1] == pytest.approx(1.271, abs=0.002)


@pytest.mark.parametrize("corner", CORNERS)
def test_saturated_range_from_the_operating_point_matches_the_sweep(core_figures, corner):
    assert report.saturated_difference(core_figures[1][corner]) <= report.SATURATED_AGREEMENT_V



def tolerance_band(name, corner):
    """The law's band at CORNER from the committed tolerance table."""
    corners = kit(name).corners()
    law = study.settings(ROOT / f"sizing/law_{name}.toml", corners).law[corner]
    return measure.band(law, *bias.tolerance(ROOT / f"sizing/tolerance_{name}.csv", corners)[corner])


@pytest.mark.parametrize("corner", CORNERS)
def test_every_row_holds_on_the_bias_block(block_figures, corner):
    name, figures = block_figures
    judged = study.rows(figures[corner], kit(name).bounds())
    assert not {row: value for row, (value, ok) in judged.items() if not ok}


@pytest.mark.parametrize("corner", CORNERS)
def test_bias_block_fraction_lies_inside_the_tolerance_band(block_figures, corner):
    name, figures = block_figures
    fraction = report.block_fractions(kit(name).corners(), figures)[corner]
    low, high = tolerance_band(name, corner)
    assert low <= fraction <= high
