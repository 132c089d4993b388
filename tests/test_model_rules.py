# ============================================================================
# test_model_rules.py       band choice, trim rule and lock tap on hand cases
# ============================================================================

import pytest

from model.logic_rules import (CalibrationError, calibrate, check_counts, choose_band, choose_trim,
                               lookup_band, nearest_tap, predicted_tap, target_count)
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


# The split keeps the faster band 24 (400) against band 25 (390) only from a
# target of 396.25 up, 5/8 of the spacing above band 25.

@pytest.mark.parametrize("n, band", [
    (24.65, 25),        # target 394.4
    (24.70, 25),        # target 395.2: nearer band 24, but below the split
    (24.765625, 24),    # target 396.25: on the split, kept by the faster band
    (24.80, 24),        # target 396.8
])
def test_neighbour_step(counts, n, band):
    assert choose_band(falling, n, counts) == band


def test_no_fast_band_gives_band_zero(counts):
    assert choose_band(falling, 45.0, counts) == 0


def test_band_zero_against_band_one(counts):
    # target 633 lies between band 1 (630) and band 0 (640), below the split at 636.25
    assert choose_band(falling, 39.5625, counts) == 1
    assert choose_band(falling, 39.8125, counts) == 0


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
# Lookup
# ----------------------------------------------------------------------------

def stored(*bands):
    return {band: falling(band) for band in bands}


def test_lookup_takes_the_search_band(counts):
    for n in (24.65, 24.70, 24.765625, 24.80, 25.0):
        assert lookup_band(stored(23, 24, 25, 26), n, counts) == choose_band(falling, n, counts)


def test_lookup_needs_both_counts_of_the_bracket(counts):
    assert lookup_band(stored(24), 24.80, counts) is None
    assert lookup_band(stored(23, 24), 24.80, counts) is None
    assert lookup_band(stored(24, 25), 24.80, counts) == 24


def test_lookup_at_the_end_bands(counts):
    assert lookup_band(stored(0, 1), 45.0, counts) == 0
    assert lookup_band(stored(0), 45.0, counts) is None
    assert lookup_band(stored(0, 1), 39.5625, counts) == 1
    top = {band: 1000 + falling(band) for band in (30, 31)}
    assert lookup_band(top, 20.0, counts) == 31
    assert lookup_band({31: top[31]}, 20.0, counts) is None


# ----------------------------------------------------------------------------
# Trim
# ----------------------------------------------------------------------------
# The register 2560 is a target of 10.0. With centre 300 the goal is 3000. At
# tap 4 the test package weighs both halves alike, so the span is the Kv count
# difference: 100 wants 24 + trim = 30 (trim 6), 120 wants 25 (trim 1), and 97
# wants 30.93, where trim 7 (3007) beats trim 6 (2910). Below tap 4 the span
# is twice the lower half, above it twice the upper half.

@pytest.mark.parametrize("kv, trim", [
    ((1000, 1050, 1100), 6),
    ((1000, 1060, 1120), 1),
    ((1000, 1050, 1097), 7),
    ((1000, 1040, 1080), 13),   # 37.5 wanted, trim 13 (3000) exactly
])
def test_trim_rule(counts, kv, trim):
    assert choose_trim(kv, 300, 4, counts, register=2560) == trim


def test_trim_follows_the_gain_at_the_tap(counts):
    kv = (1000, 1060, 1100)
    assert choose_trim(kv, 300, 2, counts, register=2560) == 1     # span 120
    assert choose_trim(kv, 300, 4, counts, register=2560) == 6     # span 100
    assert choose_trim(kv, 300, 6, counts, register=2560) == 13    # span 80


def test_trim_follows_the_target(counts):
    low = choose_trim((1000, 1050, 1100), 300, 4, counts, register=2400)
    high = choose_trim((1000, 1050, 1100), 300, 4, counts, register=2720)
    assert (low, high) == (4, 8)


def test_trim_saturates_at_both_ends(counts):
    assert choose_trim((1000, 1100, 1200), 300, 4, counts, register=2560) == 0
    assert choose_trim((1000, 1025, 1050), 300, 4, counts, register=2560) == 15


def test_falling_counts_fail_calibration(counts):
    for kv in ((1100, 1050, 1000), (1000, 1000, 1100), (1000, 990, 1100)):
        with pytest.raises(CalibrationError):
            check_counts(kv, 300, counts, minimum=0)


def test_small_gain_fails_calibration(counts):
    # minimum 35 / 256 of the centre count: 41.0 with centre 300
    with pytest.raises(CalibrationError):
        check_counts((1000, 1020, 1041), 300, counts, minimum=35)
    check_counts((1000, 1020, 1042), 300, counts, minimum=35)


# ----------------------------------------------------------------------------
# Lock tap
# ----------------------------------------------------------------------------
# Kv counts over 128 cycles are 32 N, so N = 30 gives 960, taken linearly
# between the count at the middle tap and the one on the side that holds it.

@pytest.mark.parametrize("kv, tap, nearest", [
    ((920, 960, 1000), 4.0, 4),
    ((930, 970, 1010), 3.0, 3),
    ((935, 975, 1015), 2.5, 3),       # halves round up
    ((925, 965, 1005), 3.5, 4),
    ((900, 950, 970), 6.0, 6),
    ((958, 998, 1040), 0.2, 0),
])
def test_lock_tap(counts, kv, tap, nearest):
    assert predicted_tap(kv, 30.0, counts) == pytest.approx(tap)
    assert nearest_tap(kv, 30.0, counts) == nearest


def test_lock_tap_outside_the_window_fails(counts):
    with pytest.raises(ValueError):
        nearest_tap((970, 1000, 1050), 30.0, counts)
    with pytest.raises(CalibrationError):
        predicted_tap((1000, 960, 920), 30.0, counts)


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
