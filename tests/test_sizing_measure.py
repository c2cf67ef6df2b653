# Figures from synthetic waveforms

import itertools
import math

import numpy as np
import pytest

from sizing import measure
from sizing.kits import SizingError

VIN = np.arange(1801) * 1e-3
VCM = 0.95
FREQUENCY = np.logspace(0, 9, 451)


def follower(step=None, slope=1.0, since=None):
    """Output of a follower swept over VIN with slope 1 except at STEP, or on every step from SINCE on."""
    slopes = np.ones(len(VIN) - 1)
    if step is not None:
        slopes[step] = slope
    if since is not None:
        slopes[since:] = slope
    return np.concatenate([[0.0], np.cumsum(slopes * np.diff(VIN))])


def two_poles(frequency, a0=1e4, p1=1e3, p2=20e6):
    return a0 / ((1 + 1j * frequency / p1) * (1 + 1j * frequency / p2))


# tracking window

@pytest.mark.parametrize("step, slope, expected", [
    (1200, 1.02, (0, 1200)),
    (700, 0.98, (701, 1800)),
])
def test_window_ends_at_the_bad_step(step, slope, expected):
    low, high = measure.window(VIN, follower(step, slope), VCM)
    assert (low, high) == (VIN[expected[0]], VIN[expected[1]])


# the step from 1.2 V computes as 1.0100000000000644 and 0.9899999999999356 before rounding
@pytest.mark.parametrize("step, slope", [
    (1200, 1.01),
    (1200, 0.99),
    (700, 1.01),
    (700, 0.99),
])
def test_window_keeps_a_step_at_the_slope_limit(step, slope):
    assert measure.window(VIN, follower(step, slope), VCM) == (VIN[0], VIN[-1])


@pytest.mark.parametrize("vcm", [1.6, 2.0, -0.1])
def test_window_where_the_follower_does_not_track_fails(vcm):
    with pytest.raises(SizingError, match="does not track"):
        measure.window(VIN, follower(slope=0.5, since=1500), vcm)


@pytest.mark.parametrize("vin, vout", [
    (VIN[::-1], follower()),
    (np.concatenate([VIN[:900], VIN[899:-1]]), follower()),
    (VIN, follower()[:-1]),
])
def test_window_of_a_garbled_sweep_fails(vin, vout):
    with pytest.raises(SizingError, match="rising input"):
        measure.window(vin, vout, VCM)


# slew step in the window

@pytest.mark.parametrize("vcm, fits", [
    (0.899, False),
    (0.900, True),
    (1.201, False),
    (1.200, True),
])
def test_step_needs_50_mv_inside_the_window(vcm, fits):
    assert measure.step_fits((0.70, 1.40), vcm, 0.3) is fits


@pytest.mark.parametrize("vcm, margins", [
    (0.9, (-0.05, 0.15)),
    (1.1, (0.15, -0.05)),
])
def test_step_margins_are_signed(vcm, margins):
    assert measure.step_margins((0.8, 1.2), vcm, 0.3) == pytest.approx(margins, abs=1e-12)


# tolerance steps

@pytest.mark.parametrize("holds, largest", [
    ({1: True, 2: True, 3: False, 4: True, 5: True}, 2),
    ({1: True, 2: False, 3: True, 4: True, 5: True}, 1),
    ({1: True, 2: True, 3: True, 4: True, 5: True}, 5),
    ({1: False, 2: True, 3: True, 4: True, 5: True}, 0),
])
def test_tolerance_stops_at_the_first_failing_step(holds, largest):
    assert measure.tolerance(holds) == largest


@pytest.mark.parametrize("holds", [{1: True, 2: True, 4: True, 5: True}, {2: True, 3: True}, {}])
def test_tolerance_without_steps_from_1_fails(holds):
    with pytest.raises(SizingError, match="without a gap"):
        measure.tolerance(holds)


# worst corner

VALUES = {"tt": 80.0, "ss_hot": 72.5, "ss_cold": 75.0, "ff_cold": 88.0, "ff_hot": 91.0}


@pytest.mark.parametrize("values", [VALUES, dict(reversed(VALUES.items()))])
@pytest.mark.parametrize("sense, expected", [("min", ("ss_hot", 72.5)), ("max", ("ff_hot", 91.0))])
def test_worst_picks_the_same_corner_in_any_order(values, sense, expected):
    assert measure.worst(values, sense) == expected


@pytest.mark.parametrize("values, sense", [
    ({"tt": 80.0, "ss_hot": math.nan}, "min"),
    ({"tt": 80.0, "ss_hot": "72.5"}, "min"),
    ({"tt": 80.0, "ss_hot": None}, "max"),
    ({}, "min"),
    (VALUES, "least"),
])
def test_worst_of_a_bad_table_fails(values, sense):
    with pytest.raises(SizingError):
        measure.worst(values, sense)


# worst mismatch sample

SAMPLES = {3: 72.5, 7: 70.1, 12: 71.0}


@pytest.mark.parametrize("order", list(itertools.permutations(SAMPLES)))
@pytest.mark.parametrize("sense, expected", [("min", (7, 70.1)), ("max", (3, 72.5))])
def test_worst_picks_the_same_seed_in_any_order(order, sense, expected):
    assert measure.worst({seed: SAMPLES[seed] for seed in order}, sense) == expected


# loop gain

def test_loop_of_two_poles_matches_the_closed_form():
    a0, p1, p2 = 1e4, 1e3, 20e6
    # |T|^2 = 1 as a quadratic in f^2
    roots = np.roots([1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - a0 ** 2])
    ugf = math.sqrt(max(roots.real))
    pm = 180 - math.degrees(math.atan(ugf / p1)) - math.degrees(math.atan(ugf / p2))

    figures = measure.loop(FREQUENCY, two_poles(FREQUENCY, a0, p1, p2))

    assert figures["gain_db"] == pytest.approx(20 * math.log10(abs(two_poles(1.0, a0, p1, p2))), rel=5e-3)
    assert figures["ugf_mhz"] == pytest.approx(ugf / 1e6, rel=5e-3)
    assert figures["pm_deg"] == pytest.approx(pm, rel=5e-3)


def test_loop_that_never_reaches_0_db_fails():
    frequency = FREQUENCY[FREQUENCY <= 1e6]
    with pytest.raises(SizingError, match="never falls to 0 dB"):
        measure.loop(frequency, two_poles(frequency))


# cmrr and slew

def test_cmrr_of_a_constant_1e_3_output_is_60_db():
    assert measure.cmrr(FREQUENCY, np.full(len(FREQUENCY), 1e-3 + 0j)) == pytest.approx(60.0, rel=1e-9)


@pytest.mark.parametrize("levels", [(1.1, 0.8), (0.8, 1.1)])
def test_slew_of_0v3_in_20_ns_is_15_v_per_us(levels):
    time = np.linspace(0, 100e-9, 1001)
    output = np.interp(time, [0, 20e-9, 40e-9, 100e-9], [levels[0], levels[0], levels[1], levels[1]])
    assert measure.slew(time, output, 0, 100e-9) == pytest.approx(15.0, rel=5e-3)


# saturated range

MARGINS = {"xm5": np.minimum(VIN - 0.5005, 1.6005 - VIN), "xm1": np.minimum(VIN - 0.3005, 1.4005 - VIN)}


@pytest.mark.parametrize("margins", [MARGINS, dict(reversed(MARGINS.items()))])
def test_saturated_range_ends_at_the_first_device_out(margins):
    assert measure.saturated_range(VIN, margins, VCM) == (VIN[501], VIN[1400], "xm5", "xm1")


# inside a range

@pytest.mark.parametrize("value, expected", [
    (0.499, False),
    (0.5, False),
    (0.501, True),
    (0.999, True),
    (1.0, False),
    (1.001, False),
])
def test_inside_is_strict_at_both_ends(value, expected):
    assert measure.inside((0.5, 1.0, "xm5", "xm7c"), value) is expected


@pytest.mark.parametrize("limits", [(0.7, 0.7), (1.0, 0.5)])
def test_inside_an_empty_or_reversed_range_fails(limits):
    with pytest.raises(SizingError, match=f"the range {limits[0]:g} to {limits[1]:g} is empty"):
        measure.inside(limits, 0.6)
