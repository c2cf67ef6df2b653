# The committed SKY130 core at its law, five corners at the nominal supply, every row with its window

import pytest

from sizing import netlist, study
from sizing.kits import ROOT, kit

SKY130 = kit("sky130")


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    corners = SKY130.corners()
    setup = study.settings(ROOT / "sizing/law_sky130.toml", corners)
    core = netlist.read(ROOT / "netlist/sky130/opamp_core.spice", SKY130)
    cases = [(corner.name, corner, corner.vdd, setup.law[corner.name], True) for corner in corners]
    return study.run_cases(SKY130, core, setup, cases, tmp_path_factory.mktemp("core"))


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"])
def test_every_row_holds(figures, corner):
    failing = {name: value for name, (value, ok) in study.rows(figures[corner], SKY130.bounds()).items() if not ok}
    assert not failing


def test_gm1_over_cc_lies_near_the_loop_unity_gain_frequency_at_tt(figures):
    tt = figures["tt"]
    assert tt["predicted"]["gbw"] / 1e6 == pytest.approx(tt["ugf_mhz"], rel=0.15)


def test_dc_gain_from_gm_and_gds_matches_the_loop_gain_at_tt(figures):
    tt = figures["tt"]
    assert tt["predicted"]["gain_db"] == pytest.approx(tt["gain_db"], abs=1.0)
