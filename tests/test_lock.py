# ============================================================================
# test_lock.py              lock error, trim counts and phase-step comparison
# ============================================================================

import math

import numpy as np
import pytest

from benches import loop
from benches import loop_deck as deck
from model import logic_rules, params, sampled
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
    # f/8 counted on both edges: 128 cycles at 7.2156 GHz give 923.6 edges, and
    # N = 30 asks for 960, tap 3.52 between the low and middle counts
    trim, counts = deck.choose_trim([7.2156e9, 7.5403e9, 8.0113e9], 30.0)
    assert (counts["low"], counts["middle"], counts["high"], counts["centre"]) == (923, 965, 1025, 482)
    assert counts["tap"] == 4
    assert trim == logic_rules.choose_trim((923, 965, 1025), 482, 4, deck.LOGIC)


def test_trim_follows_the_gain():
    # a steeper ring takes less pump current
    shallow, _ = deck.choose_trim([7.30e9, 7.5e9, 7.80e9], 30.0)
    steep, _ = deck.choose_trim([7.15e9, 7.5e9, 7.95e9], 30.0)
    assert steep < shallow


def test_trim_fails_on_a_falling_ring():
    with pytest.raises(logic_rules.CalibrationError):
        deck.choose_trim([8.0e9, 7.5e9, 7.2e9], 30.0)
    with pytest.raises(ValueError, match="finite"):
        deck.choose_trim([7.2e9, math.nan, 8.0e9], 30.0)


# ----------------------------------------------------------------------------
# Phase-step comparison of the loop bench
# ----------------------------------------------------------------------------

LAW   = {"f0": 7.5e9, "v0": 0.35, "kvf": 0.6, "kq": 1.0, "fit_band": 7, "delay": 74e-12}
TAPS  = [deck.tap_voltage(tap, VDD) for tap in range(deck.TAPS)]
STEP  = 20e-12      # s, the transistor run's reference step


def law_set(icp_scale=1.0):
    """Loop set with the law in every band, 14 uA at trim 7, R1 8 kohm, C1 35 pF, C2 2.25 pF."""
    row = [loop.law_frequency(LAW, voltage) for voltage in TAPS]
    per_trim = 14.0e-6 * icp_scale / (deck.TRIM_BASE + 7)
    return params.load({
        "corner": "tt", "vdd": VDD, "temp": 25.0, "run": "test", "source": "test",
        "f_ref": 250e6, "taps": TAPS,
        "ring": {"freq": [row] * 32, "measured": []},
        "pump": {"icp": [per_trim * (deck.TRIM_BASE + code) for code in range(deck.TRIMS)],
                 "vctrl": [TAPS[0], TAPS[-1]], "factor": [1.0, 1.0], "mismatch": 0.0},
        "filter": {"r1": 8e3, "c1": 35e-12, "c2": 2.25e-12},
        "preset": {"r_on": 1e3},
        "delays": {"divider": LAW["delay"], "pfd_reset": 25e-12},
        "noise": {"sources": []}})


def start_at(step, vctrl=LAW["v0"], plate=LAW["v0"]):
    return {"step": step, "vctrl": vctrl, "plate": plate, "remaining": 1.0}


def test_model_against_itself():
    start = start_at(250e-12, vctrl=0.345, plate=0.346)
    response = sampled.phase_step_response(law_set(), 7, 7, deck.TARGET_N, start["step"], 60,
                                           vctrl_offset=-0.005, plate_offset=-0.004)
    assert response[0] == pytest.approx(start["step"], abs=30e-12)
    assert loop.response_error(law_set(), 7, 7, response, start, LAW["v0"])["pct"] < 1e-6


def test_plate_moves_the_response():
    # C1's plate 1 mV high against vctrl gives a response of its own
    level = sampled.phase_step_response(law_set(), 7, 7, deck.TARGET_N, STEP, 10)
    raised = sampled.phase_step_response(law_set(), 7, 7, deck.TARGET_N, STEP, 10,
                                         plate_offset=1e-3)
    assert np.max(np.abs(raised - level)) > 5e-12


def test_known_difference_of_the_step():
    start = start_at(250e-12)
    response = sampled.phase_step_response(law_set(), 7, 7, deck.TARGET_N, start["step"], 60)
    moved = response.copy()
    moved[12] += 25e-12
    compared = loop.response_error(law_set(), 7, 7, moved, start, LAW["v0"])
    assert compared["worst"] == 12
    assert compared["pct"] == pytest.approx(10.0, rel=1e-6)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_known_difference_of_the_correction(sign):
    start = start_at(STEP)
    response = sampled.phase_step_response(law_set(), 7, 7, deck.TARGET_N, STEP, 10)
    moved = response.copy()
    moved[4] += sign * 0.5e-12
    compared = loop.response_error(law_set(), 7, 7, moved, start, LAW["v0"], "correction")
    assert compared["worst"] == 4
    assert compared["size"] == pytest.approx(abs(response[0] - response[-1]))
    assert compared["pct"] == pytest.approx(50.0 / compared["size"] * 1e-12, rel=1e-6)


def test_half_the_pump_current_is_caught():
    # Ten cycles after a 20 ps step differ by a small share of the step at
    # half the current, but by most of the correction that they make.
    start = start_at(STEP)
    halved = sampled.phase_step_response(law_set(0.5), 7, 7, deck.TARGET_N, STEP, 10)
    of_correction = loop.response_error(law_set(), 7, 7, halved, start, LAW["v0"], "correction")
    of_step = loop.response_error(law_set(), 7, 7, halved, start, LAW["v0"])
    assert of_correction["pct"] > 40.0
    assert of_step["pct"] < of_correction["pct"] / 2


def transistor_like(model, lock_voltage):
    """Ten cycles in lock from a start 0.3 mV fast, and ten after a 20 ps step."""
    lock_start = start_at(0.5e-12, vctrl=lock_voltage + 0.3e-3, plate=lock_voltage)
    in_lock = sampled.phase_step_response(model, 7, 7, deck.TARGET_N, lock_start["step"], 10,
                                          vctrl_offset=0.3e-3, plate_offset=0.0)
    start = start_at(STEP, vctrl=lock_voltage + 0.1e-3, plate=lock_voltage + 0.05e-3)
    after = sampled.phase_step_response(model, 7, 7, deck.TARGET_N, STEP, 10,
                                        vctrl_offset=0.1e-3, plate_offset=0.05e-3)
    return lock_start, in_lock, start, after


@pytest.mark.parametrize("moved", [0.2e-3, -0.2e-3])
def test_lock_offset_found(moved):
    # the measured loop locks 0.2 mV from the v0 that the bench is given
    lock_start, in_lock, start, after = transistor_like(law_set(), LAW["v0"])
    v0 = LAW["v0"] - moved
    offset, misfit = loop.lock_offset(law_set(), 7, 7, in_lock, lock_start, v0)
    assert offset == pytest.approx(moved, abs=2e-6)
    assert misfit < 0.01e-12
    compared = loop.response_error(law_set(), 7, 7, after, start, v0 + offset, "correction")
    assert compared["pct"] < 1.0


def test_lock_offset_and_half_the_current():
    lock_start, in_lock, start, after = transistor_like(law_set(0.5), LAW["v0"])
    offset, _ = loop.lock_offset(law_set(), 7, 7, in_lock, lock_start, LAW["v0"])
    compared = loop.response_error(law_set(), 7, 7, after, start, LAW["v0"] + offset,
                                   "correction")
    assert compared["pct"] > 20.0


def test_lock_offset_out_of_reach():
    lock_start, in_lock, _, _ = transistor_like(law_set(), LAW["v0"])
    with pytest.raises(loop.BenchError, match="no lock voltage"):
        loop.lock_offset(law_set(), 7, 7, in_lock + 100e-12 * np.arange(10), lock_start,
                         LAW["v0"])


def test_response_errors_fail_on_garbled_input():
    start = start_at(STEP)
    response = sampled.phase_step_response(law_set(), 7, 7, deck.TARGET_N, STEP, 10)
    with_nan = response.copy()
    with_nan[3] = np.nan
    with pytest.raises(loop.BenchError, match="garbled"):
        loop.response_error(law_set(), 7, 7, with_nan, start, LAW["v0"])
    with pytest.raises(loop.BenchError, match="garbled"):
        loop.response_error(law_set(), 7, 7, response[:1], start, LAW["v0"])
    with pytest.raises(loop.BenchError, match="no correction"):
        loop.response_error(law_set(), 7, 7, np.full(10, 5e-12), start, LAW["v0"], "correction")
    with pytest.raises(ValueError, match="unknown scale"):
        loop.response_error(law_set(), 7, 7, response, start, LAW["v0"], "period")


def test_step_from_the_remaining_cycles():
    times = np.array([0.0, 10e-9])
    waves = {"time": times, "v(vctrl)": np.array([0.35, 0.35]),
             loop.PLATE: np.array([0.351, 0.353])}
    start = loop.response_start(waves, 4e-9, LAW, 2.0)
    assert start["step"] == pytest.approx(LAW["delay"] + 2.0 / LAW["f0"])
    assert start["plate"] == pytest.approx(0.3518)
    assert loop.law_frequency(LAW, 0.36) == pytest.approx(7.5e9 * (1 + 0.006 + 1e-4))


# ----------------------------------------------------------------------------
# Transistor run: reference edges, placement, ring cycles and spur window
# ----------------------------------------------------------------------------

def test_transistor_edges():
    edges = np.array(loop.transistor_edges(0.3e-9, STEP))
    plain = np.array(deck.reference_edges(edges.size))
    moved = edges - plain
    first_step = loop.RELEASE_EDGE + 1 + loop.LOCKED_REFS
    assert np.all(moved[:loop.RELEASE_EDGE + 1] == 0.0)
    assert np.allclose(moved[loop.RELEASE_EDGE + 1:first_step], 0.3e-9, rtol=0, atol=1e-18)
    assert np.allclose(moved[first_step:], 0.3e-9 - STEP, rtol=0, atol=1e-18)
    assert edges.size == loop.RELEASE_EDGE + loop.LOCKED_REFS + loop.STEP_REFS + 1


def test_reference_source_refuses_crowded_edges():
    with pytest.raises(ValueError, match="closer"):
        deck.reference_source([1e-9, 2.5e-9])


@pytest.mark.parametrize("late", [0.27e-9, -0.1e-9])
def test_placement(late):
    ref = 0.5e-9 + REF_PERIOD * np.arange(3)
    rst_edge = ref[1] + 0.2e-9
    div = np.array([0.01e-9, ref[2] + late, ref[2] + late + REF_PERIOD])
    shift, edge = loop.placement(ref, div, rst_edge)
    assert shift == pytest.approx(late)
    assert edge == pytest.approx(ref[2] + late)


def test_placement_needs_both_edges():
    ref = 0.5e-9 + REF_PERIOD * np.arange(3)
    with pytest.raises(loop.BenchError, match="no divider edge"):
        loop.placement(ref, [0.1e-9], 5e-9)
    with pytest.raises(loop.BenchError, match="no reference edge"):
        loop.placement(ref, [9e-9], 0.1e-9)


def test_ring_cycles_left():
    ring = 1e-9 + np.arange(100) / 7.5e9
    ref_edge = ring[10] + 0.25 / 7.5e9
    div_edge = ring[40] + 74e-12
    assert loop.ring_cycles_left(ring, ref_edge, div_edge) == pytest.approx(29.75)


def test_window_spurs_read_a_known_ripple():
    # 100 uV at 250 MHz on a ring of 4.5 GHz/V, -60.9 dBc, read both ways
    kv, amplitude, carrier = 4.5e9, 100e-6, 7.5e9
    expected = 20 * math.log10(kv * amplitude / (2 * 250e6))
    times = np.arange(0.0, 50e-9, 1e-12)
    vctrl = 0.35 + amplitude * np.sin(2 * math.pi * 250e6 * times) + 2e-3 * times / 50e-9
    phase = carrier * times - kv * amplitude / (2 * math.pi * 250e6) * np.cos(
        2 * math.pi * 250e6 * times)
    crossings = np.interp(np.arange(1, int(phase[-1])), phase, times)
    edges, ripple = loop.window_spurs(times, vctrl, crossings, 4e-9, kv)
    assert edges == pytest.approx(expected, abs=0.1)
    assert ripple == pytest.approx(expected, abs=0.1)
    _, doubled = loop.window_spurs(times, 0.35 + 2 * (vctrl - 0.35), crossings, 4e-9, kv)
    assert doubled == pytest.approx(expected + 6.02, abs=0.1)


def test_window_spurs_fail_on_a_short_record():
    times = np.arange(0.0, 20e-9, 1e-12)
    with pytest.raises(loop.BenchError, match="spur"):
        loop.window_spurs(times, np.full(times.size, 0.35), times[::133], 4e-9, 4.5e9)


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


# ----------------------------------------------------------------------------
# Filter shunt on the ring runs
# ----------------------------------------------------------------------------

LPF = """.subckt lpf vctrl preset vset vdd vss
R1 vctrl plate {8k*rfactor}
C1 plate vss {35p*cfactor}
C2 vctrl vss {2.25p*cfactor}
.ends
.subckt other vctrl vss
C9 vctrl vss 1p
.ends
"""


def test_filter_shunt(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(LPF)
    assert deck.filter_shunt(path) == "{2.25p*cfactor}"


@pytest.mark.parametrize("text", [LPF.replace("C2 vctrl", "C2 plate"),
                                  LPF.replace("C1 plate", "C3 vctrl"),
                                  LPF.replace("lpf", "filter")])
def test_filter_shunt_fails(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(ValueError, match="shunt"):
        deck.filter_shunt(path)
