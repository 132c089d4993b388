# ============================================================================
# test_model_rules.py       band choice, trim rule and lock tap on hand cases
# ============================================================================

import pytest

from model.logic_rules import (CalibrationError, calibrate, choose_band, choose_trim, nearest_tap,
                               predicted_tap, target_count)
from model.timing import cycle_counts

PACKAGE = "tests/cases/model_pll_pkg.sv"


@pytest.fixture(scope="module")
def counts():
    return cycle_counts(PACKAGE)


# ----------------------------------------------------------------------------
# Band choice
# ----------------------------------------------------------------------------
# Search counts fall by 10 a band from 640 at band 0. A channel's target count
# is 16 N, so N = 25 asks for 400, exactly band 24.

def falling(band):
    return 640 - 10 * band


def test_target_count(counts):
    assert target_count(25.0, counts) == 400.0
    assert target_count(20.5, counts) == 328.0


def test_exact_count_keeps_the_band(counts):
    assert choose_band(falling, 25.0, counts) == 24


@pytest.mark.parametrize("n, band", [
    (24.65, 25),        # target 394.4: band 25 (390) is nearer than band 24 (400)
    (24.70, 24),        # target 395.2: band 24 (400) is nearer than band 25 (390)
    (24.6875, 24),      # target 395.0: a tie keeps the SAR's band
])
def test_neighbour_step(counts, n, band):
    assert choose_band(falling, n, counts) == band


def test_no_fast_band_gives_band_zero(counts):
    assert choose_band(falling, 45.0, counts) == 0


def test_every_band_fast_gives_the_top_code(counts):
    assert choose_band(lambda band: 1000 + falling(band), 20.0, counts) == 31


def test_search_visits_only_sar_codes_and_a_neighbour(counts):
    visited = []

    def recorded(band):
        visited.append(band)
        return falling(band)

    choose_band(recorded, 25.0, counts)
    assert visited == [16, 24, 28, 26, 25, 25]


# ----------------------------------------------------------------------------
# Trim
# ----------------------------------------------------------------------------
# The register 2560 is a target of 10.0. With centre 300 the goal is 3000, so
# delta 100 wants 24 + trim = 30 (trim 6), delta 120 wants 25 (trim 1), and
# delta 97 wants 30.93, where trim 7 (3007) beats trim 6 (2910).

@pytest.mark.parametrize("low, high, trim", [
    (1000, 1100, 6),
    (1000, 1120, 1),
    (1000, 1097, 7),
    (1000, 1080, 13),   # 37.5 wanted, trim 13 (3000) exactly
])
def test_trim_rule(counts, low, high, trim):
    assert choose_trim(low, high, 300, counts, register=2560, minimum=0) == trim


def test_trim_follows_the_target(counts):
    low = choose_trim(1000, 1100, 300, counts, register=2400, minimum=0)
    high = choose_trim(1000, 1100, 300, counts, register=2720, minimum=0)
    assert (low, high) == (4, 8)


def test_trim_saturates_at_both_ends(counts):
    assert choose_trim(1000, 1200, 300, counts, register=2560, minimum=0) == 0
    assert choose_trim(1000, 1050, 300, counts, register=2560, minimum=0) == 15


def test_reversed_gain_fails_calibration(counts):
    with pytest.raises(CalibrationError):
        choose_trim(1100, 1000, 300, counts, register=2560, minimum=0)
    with pytest.raises(CalibrationError):
        choose_trim(1000, 1000, 300, counts, register=2560, minimum=0)


def test_small_gain_fails_calibration(counts):
    # minimum 35 / 256 of the centre count: 41.0 with centre 300
    with pytest.raises(CalibrationError):
        choose_trim(1000, 1041, 300, counts, register=2560, minimum=35)
    assert choose_trim(1000, 1042, 300, counts, register=2560, minimum=35) == 15


# ----------------------------------------------------------------------------
# Lock tap
# ----------------------------------------------------------------------------
# Kv counts over 192 cycles are 48 N, so N = 30 gives 1440. Between counts of
# 1400 and 1480 that is tap 4.0; 1410 and 1490 give tap 3.0.

@pytest.mark.parametrize("low, high, tap, nearest", [
    (1400, 1480, 4.0, 4),
    (1410, 1490, 3.0, 3),
    (1395, 1475, 4.5, 5),       # halves round up
    (1405, 1485, 3.5, 4),
    (1418, 1498, 2.2, 2),
])
def test_lock_tap(counts, low, high, tap, nearest):
    assert predicted_tap(low, high, 30.0, counts) == pytest.approx(tap)
    assert nearest_tap(low, high, 30.0, counts) == nearest


def test_lock_tap_outside_the_window_fails(counts):
    with pytest.raises(ValueError):
        nearest_tap(1450, 1530, 30.0, counts)
    with pytest.raises(CalibrationError):
        predicted_tap(1480, 1400, 30.0, counts)


# ----------------------------------------------------------------------------
# Calibration of a ring
# ----------------------------------------------------------------------------

def ring_of(gain):
    from model.blocks import Ring
    from test_model_loop import ideal_set

    params = ideal_set()
    taps = params["taps"]
    params["ring"]["freq"] = [[7.5e9 * (1.0 - 0.05 * band) + gain * (v - taps[4]) for v in taps]
                              for band in range(32)]
    return Ring(params)


def test_ring_calibrates(counts):
    # band 0 runs at 7.5 GHz at the middle tap, so N = 30 is tap 4 of band 0
    cal = calibrate(ring_of(3.5e9), 30.0, counts, 250e6)
    assert (cal["band"], cal["tap"]) == (0, 4)
    assert cal["predicted"] == pytest.approx(4.0, abs=0.05)


def test_reversed_ring_fails_calibration(counts):
    with pytest.raises(CalibrationError):
        calibrate(ring_of(-3.5e9), 30.0, counts, 250e6)


def test_weak_ring_fails_calibration(counts):
    # 0.2 GHz/V over the 196 mV window is a Kv/f of 0.027 /V, far below the minimum
    with pytest.raises(CalibrationError):
        calibrate(ring_of(0.2e9), 30.0, counts, 250e6)
