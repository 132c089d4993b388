# ============================================================================
# test_lock.py              lock error, trim counts and phase-step comparison
# ============================================================================

import math

import numpy as np
import pytest

from benches import loop
from benches import loop_deck as deck
from model import logic_rules, sampled
from model.lock import lock_error_ppm, period_spread_s, phase_error_s, rising_edges

REF_PERIOD = 4e-9       # s, 250 MHz
EDGES      = 200
SKEW       = 37e-12     # s, divider behind reference
TOLERANCE  = 0.2        # ppm
VDD        = 0.7        # V
RAMP       = 20e-12     # s

# ----------------------------------------------------------------------------
# Signals
# ----------------------------------------------------------------------------

def reference_edges(count=EDGES):
    return REF_PERIOD * np.arange(count)


def divider_edges(ppm, count=EDGES):
    return SKEW + REF_PERIOD / (1.0 + ppm * 1e-6) * np.arange(count)


def pulse_train(rising, high_time, times):
    # linear ramps centred on each edge, sampled at the given times
    corners = []
    for edge in rising:
        corners += [edge - RAMP / 2, edge + RAMP / 2,
                    edge + high_time - RAMP / 2, edge + high_time + RAMP / 2]
    levels = np.tile([0.0, VDD, VDD, 0.0], len(rising))
    return np.interp(times, corners, levels)


# ----------------------------------------------------------------------------
# Lock error
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ppm", [5.0, -5.0])
def test_known_offset(ppm):
    measured = lock_error_ppm(reference_edges(), divider_edges(ppm))
    assert abs(measured - ppm) < TOLERANCE


def test_factor_of_two():
    single = lock_error_ppm(reference_edges(), divider_edges(5.0))
    double = lock_error_ppm(reference_edges(), divider_edges(10.0))
    assert abs(double - 10.0) < TOLERANCE
    assert abs(double - 2.0 * single) < TOLERANCE


def test_last_cycles_only():
    # 300 ppm early, 5 ppm over the last 60 divider periods
    periods = np.full(EDGES - 1, REF_PERIOD / (1.0 + 5e-6))
    periods[:EDGES - 61] = REF_PERIOD / (1.0 + 300e-6)
    div = SKEW + np.concatenate([[0.0], np.cumsum(periods)])
    assert abs(lock_error_ppm(reference_edges(), div) - 5.0) < TOLERANCE
    assert lock_error_ppm(reference_edges(), div, cycles=150) > 50.0


def test_longer_window():
    measured = lock_error_ppm(reference_edges(), divider_edges(-5.0), cycles=100)
    assert abs(measured - (-5.0)) < TOLERANCE


def test_from_waveforms():
    rng = np.random.default_rng(11)
    times = np.cumsum(rng.uniform(1e-12, 5e-12, 200000))
    ref = reference_edges(140)[1:]
    div = divider_edges(5.0, 140)[1:]
    ref_wave = pulse_train(ref, 2e-9, times)
    div_wave = pulse_train(div, 1e-9, times)

    measured = lock_error_ppm(rising_edges(times, ref_wave, VDD / 2),
                              rising_edges(times, div_wave, VDD / 2))
    assert abs(measured - 5.0) < TOLERANCE


# ----------------------------------------------------------------------------
# Edges and phase
# ----------------------------------------------------------------------------

def test_rising_edges_known_times():
    # 25% duty, so a falling edge taken for a rising one is 1 ns off
    rising = 1e-9 + REF_PERIOD * np.arange(20)
    times = np.cumsum(np.random.default_rng(5).uniform(0.5e-12, 3e-12, 50000))
    found = rising_edges(times, pulse_train(rising, 1e-9, times), VDD / 2)
    assert found.size == rising.size
    assert np.max(np.abs(found - rising)) < 1e-15


@pytest.mark.parametrize("skew", [30e-12, -30e-12])
def test_phase_error(skew):
    ref = reference_edges()
    errors = phase_error_s(ref, ref[5:-5] + skew)
    assert np.allclose(errors, skew, rtol=0.0, atol=1e-16)


def test_period_spread():
    # one period 0.3 ps long and another 0.1 ps short, in either order
    edges = divider_edges(0.0, 50)
    longer = edges.copy()
    longer[20:] += 0.3e-12
    longer[31:] -= 0.1e-12
    assert abs(period_spread_s(longer) - 0.4e-12) < 1e-16
    assert abs(period_spread_s(-longer[::-1]) - 0.4e-12) < 1e-16
    assert period_spread_s(edges) < 1e-16


# ----------------------------------------------------------------------------
# Trim counts of the loop bench
# ----------------------------------------------------------------------------

def test_counts_by_hand():
    # f/8 counted on both edges: 192 cycles at 7.2156 GHz give 1385.4 edges
    trim, counts = deck.choose_trim([7.2156e9, 7.5403e9, 8.0113e9])
    assert counts == {"low": 1385, "high": 1538, "centre": 482}
    assert trim == logic_rules.choose_trim(1385, 1538, 482, deck.LOGIC)


def test_trim_follows_the_gain():
    # a steeper ring takes less pump current
    shallow, _ = deck.choose_trim([7.30e9, 7.5e9, 7.80e9])
    steep, _ = deck.choose_trim([7.15e9, 7.5e9, 7.95e9])
    assert steep < shallow


def test_trim_fails_on_a_falling_ring():
    with pytest.raises(logic_rules.CalibrationError):
        deck.choose_trim([8.0e9, 7.5e9, 7.2e9])
    with pytest.raises(ValueError, match="finite"):
        deck.choose_trim([7.2e9, math.nan, 8.0e9])


# ----------------------------------------------------------------------------
# Phase-step comparison of the loop bench
# ----------------------------------------------------------------------------

LAW  = {"f0": 7.5e9, "v0": 0.35, "kvf": 0.6, "kq": 1.0, "fit_band": 7, "delay": 74e-12}
PUMP = {"pump_up": 14.1e-6, "pump_dn": 13.9e-6,
        "filter_r1": 9.6e3, "filter_c1": 20e-12, "filter_c2": 1e-12}


@pytest.fixture(scope="module")
def model_set(tmp_path_factory):
    setting = {"corner": "tt", "vdd": 0.7, "temp": "25", "dir": tmp_path_factory.mktemp("step")}
    return loop.model_set(setting, LAW, PUMP, 7)


def test_model_set_holds_the_bench_figures(model_set):
    assert model_set["pump"]["icp"][7] == pytest.approx(14.0e-6)
    assert model_set["pump"]["mismatch"] == pytest.approx(0.2 / 14.0)
    ring = sampled.Loop(model_set).ring
    assert ring.lock_voltage(7, 7.5e9) == pytest.approx(LAW["v0"], abs=1e-9)
    assert ring.gain(7, LAW["v0"]) == pytest.approx(LAW["kvf"] * LAW["f0"], rel=1e-6)


def test_model_against_itself(model_set):
    start = {"step": 250e-12, "vctrl": 0.345, "remaining": 1.0}
    offset = start["vctrl"] - LAW["v0"]
    response = sampled.phase_step_response(model_set, 7, 7, deck.TARGET_N, start["step"], 60,
                                           vctrl_offset=offset)
    assert response[0] == pytest.approx(start["step"], abs=30e-12)
    assert loop.step_error(model_set, 7, 7, response, start)["pct"] < 1e-6


def test_known_difference(model_set):
    start = {"step": 250e-12, "vctrl": 0.35, "remaining": 1.0}
    response = sampled.phase_step_response(model_set, 7, 7, deck.TARGET_N, start["step"], 60)
    moved = response.copy()
    moved[12] += 25e-12
    compared = loop.step_error(model_set, 7, 7, moved, start)
    assert compared["worst"] == 12
    assert compared["pct"] == pytest.approx(10.0, rel=1e-6)


def test_step_from_the_remaining_cycles():
    times = np.array([0.0, 10e-9])
    waves = {"time": times, "v(vctrl)": np.array([0.35, 0.35])}
    start = loop.response_start(waves, 4e-9, LAW, 2.0)
    assert start["step"] == pytest.approx(LAW["delay"] + 2.0 / LAW["f0"])
    assert loop.law_frequency(LAW, 0.36) == pytest.approx(7.5e9 * (1 + 0.006 + 1e-4))


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------

def garbled_edges():
    ref = reference_edges()
    div = divider_edges(5.0)
    unsorted = div.copy()
    unsorted[[150, 151]] = unsorted[[151, 150]]
    with_nan = div.copy()
    with_nan[-3] = np.nan
    late = reference_edges(EDGES + 60)[170:]

    cases = [
        # name              ref          div           message
        ("missing ref",     None,        div,          "missing"),
        ("missing div",     ref,         None,         "missing"),
        ("empty div",       ref,         [],           "edges, 41 needed"),
        ("few div",         ref,         div[:30],     "edges, 41 needed"),
        ("few ref",         ref[:30],    div,          "edges, 41 needed"),
        ("ref ends early",  ref[:60],    div,          "do not reach"),
        ("ref starts late", late,        div,          "up to the last"),
        ("unsorted div",    ref,         unsorted,     "strictly increasing"),
        ("unsorted ref",    ref[::-1],   div,          "strictly increasing"),
        ("nan div",         ref,         with_nan,     "NaN or inf"),
    ]
    return [pytest.param(*case[1:], id=case[0]) for case in cases]


@pytest.mark.parametrize("ref, div, message", garbled_edges())
def test_garbled_edges(ref, div, message):
    with pytest.raises(ValueError, match=message):
        lock_error_ppm(ref, div)


def test_garbled_spread_inputs():
    with pytest.raises(ValueError, match="2 edges, 3 needed"):
        period_spread_s(reference_edges(2))
    with pytest.raises(ValueError, match="NaN or inf"):
        period_spread_s([0.0, 4e-9, np.nan, 12e-9])
    with pytest.raises(ValueError, match="missing"):
        period_spread_s(None)


def test_garbled_phase_inputs():
    with pytest.raises(ValueError, match="missing"):
        phase_error_s(None, reference_edges())
    with pytest.raises(ValueError, match="strictly increasing"):
        phase_error_s(reference_edges(), reference_edges()[::-1])


def test_garbled_waveform():
    times = np.linspace(0.0, 10e-9, 1001)
    wave = pulse_train([2e-9, 6e-9], 1e-9, times)
    with_nan = wave.copy()
    with_nan[40] = np.nan
    backwards = times.copy()
    backwards[[500, 501]] = backwards[[501, 500]]

    with pytest.raises(ValueError, match="NaN or inf"):
        rising_edges(times, with_nan, VDD / 2)
    with pytest.raises(ValueError, match="strictly increasing"):
        rising_edges(backwards, wave, VDD / 2)
    with pytest.raises(ValueError, match="no rising edge"):
        rising_edges(times, np.zeros_like(times), VDD / 2)
    with pytest.raises(ValueError, match="missing"):
        rising_edges(None, wave, VDD / 2)
