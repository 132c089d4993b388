# ============================================================================
# test_model_noise.py       ISF extraction and phase noise estimate
# ============================================================================

import math

import numpy as np
import pytest

from benches import model_noise as noise

PERIOD  = 133e-12       # s
LEVEL   = 0.35          # V
CHARGE  = 1e-15         # C
STEP    = 0.2e-12       # s

# ----------------------------------------------------------------------------
# Synthetic ring
# ----------------------------------------------------------------------------


def synthetic_ring(plan, sensitivity, stop):
    """Three-phase sine ring whose phase jumps by sensitivity(phase) * charge at each kick."""
    time = np.arange(0.0, stop, STEP)
    phase = 2 * np.pi * time / PERIOD
    for start, charge in plan:
        if charge:
            centre = start + noise.KICK_WIDTH / 2
            at_kick = np.mod(np.interp(centre, time, phase), 2 * np.pi)
            phase = phase + np.where(time > centre, sensitivity(at_kick) * charge, 0.0)
    return time, [LEVEL + LEVEL * np.sin(phase - np.pi * (index * 2 / 3)) for index in range(3)]


def plan_and_stop():
    plan = noise.kick_plan(PERIOD)
    return plan, plan[-1][0] + (noise.KICK_GAP + 0.5) * PERIOD


def shape(x):
    return 3e12 * np.cos(x) + 1e12


# ----------------------------------------------------------------------------
# ISF extraction
# ----------------------------------------------------------------------------

def test_known_shift_is_read_back():
    plan, stop = plan_and_stop()
    time, waves = synthetic_ring(plan, shape, stop)
    isf = noise.isf_samples(time, waves, LEVEL, plan)
    assert isf["period"] == pytest.approx(PERIOD, rel=1e-6)

    # The first node crosses upward at phase zero of the sine.
    expected = shape(isf["phase"])
    assert np.max(np.abs(isf["sensitivity"] - expected)) < 0.02 * 3e12
    assert isf["floor"] < 0.01 * isf["largest"]
    noise.isf_coverage(isf["phase"], noise.KICKS)


def test_sign_of_an_earlier_edge():
    plan, stop = plan_and_stop()
    time, waves = synthetic_ring(plan, lambda x: np.full_like(x, 2e12), stop)
    isf = noise.isf_samples(time, waves, LEVEL, plan)
    assert np.all(isf["sensitivity"] > 0)
    assert np.median(isf["sensitivity"]) == pytest.approx(2e12, rel=0.02)


def test_kick_phases_step_through_the_cycle():
    plan, stop = plan_and_stop()
    time, waves = synthetic_ring(plan, lambda x: np.zeros_like(x), stop)
    isf = noise.isf_samples(time, waves, LEVEL, plan)
    steps = np.diff(np.unwrap(isf["phase"]))
    assert np.allclose(steps, 2 * np.pi / noise.KICKS, atol=0.02)


def test_garbled_waveform_fails():
    plan, stop = plan_and_stop()
    time, waves = synthetic_ring(plan, shape, stop)
    with pytest.raises(ValueError):
        noise.isf_samples(time, [waves[0][:-5]] + waves[1:], LEVEL, plan)
    broken = waves[0].copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        noise.isf_samples(time, [broken] + waves[1:], LEVEL, plan)
    with pytest.raises(ValueError):
        noise.isf_samples(time, [np.full_like(time, LEVEL / 2)] * 3, LEVEL, plan)
    with pytest.raises(ValueError):
        noise.isf_samples(time, waves, LEVEL, plan[::-1])


def test_kicks_without_a_null_window_fail():
    plan, stop = plan_and_stop()
    time, waves = synthetic_ring(plan, shape, stop)
    kicked = [(start, CHARGE) for start, _ in plan]
    with pytest.raises(ValueError):
        noise.isf_samples(time, waves, LEVEL, kicked)


def test_coverage_gap_fails():
    phases = np.linspace(0, np.pi, noise.KICKS)
    with pytest.raises(ValueError):
        noise.isf_coverage(phases, noise.KICKS)


# ----------------------------------------------------------------------------
# Phase noise
# ----------------------------------------------------------------------------

def test_hajimiri_hand_value():
    # Gamma_rms 0.5, q_max 100 fC, 1e-22 A^2/Hz, 1 MHz:
    # 0.25e-22 / (2 * 1e-26 * 3.948e13) = 3.166e-11, or -105.0 dBc/Hz
    ssb = noise.hajimiri_ssb(0.5, 100e-15, 1e-22, 1e6)
    assert ssb == pytest.approx(3.166e-11, rel=1e-3)
    assert 10 * math.log10(ssb) == pytest.approx(-105.0, abs=0.05)


def test_white_source_matches_hajimiri():
    q_max, psd, stages = 100e-15, 1e-22, 3
    phases = np.linspace(0, 2 * np.pi, 40, endpoint=False)
    gamma = 0.8 * np.cos(phases) + 0.3 * np.sin(2 * phases)
    gamma_rms = math.sqrt(0.8 ** 2 / 2 + 0.3 ** 2 / 2)
    frequency = np.array([1e5, 1e6, 1e7])
    white = np.full((1, phases.size), psd)
    flicker = np.zeros((1, phases.size, frequency.size))
    result = noise.ring_phase_psd(frequency, phases, gamma / q_max, phases, white, flicker,
                                  stages=stages, points=4000)
    expected = stages * 2 * noise.hajimiri_ssb(gamma_rms, q_max, psd, frequency)
    assert np.allclose(result, expected, rtol=0.01)


def test_flicker_goes_through_the_mean_of_the_isf():
    q_max = 100e-15
    phases = np.linspace(0, 2 * np.pi, 40, endpoint=False)
    frequency = np.array([1e4, 1e5])
    white = np.zeros((1, phases.size))
    flicker = np.ones((1, phases.size, frequency.size)) * (1e-18 * 1e3 / frequency)
    balanced = noise.ring_phase_psd(frequency, phases, np.cos(phases) / q_max, phases,
                                    white, flicker, stages=1)
    offset = noise.ring_phase_psd(frequency, phases, (np.cos(phases) + 0.2) / q_max, phases,
                                  white, flicker, stages=1)
    expected = (0.2 / q_max) ** 2 * 1e-18 * 1e3 / frequency / (2 * np.pi * frequency) ** 2
    assert np.all(balanced < 1e-3 * offset)
    assert np.allclose(offset, expected, rtol=1e-3)


def test_flicker_corner():
    frequency = np.logspace(3, 9, 61)
    thermal = 1e-4 / frequency ** 2
    total = thermal * (1 + 1e5 / frequency)
    assert noise.corner_frequency(frequency, total, thermal) == pytest.approx(1e5, rel=0.02)
    assert noise.corner_frequency(frequency, thermal, thermal) is None


def test_garbled_noise_fails():
    phases = np.linspace(0, 2 * np.pi, 8, endpoint=False)
    frequency = np.array([1e6])
    white = np.ones((1, 8)) * 1e-22
    flicker = np.zeros((1, 8, 1))
    with pytest.raises(ValueError):
        noise.ring_phase_psd(frequency, phases, np.ones(8), phases, white, np.zeros((1, 7, 1)))
    with pytest.raises(ValueError):
        noise.ring_phase_psd(frequency, phases, np.ones(8), phases, -white, flicker)
    with pytest.raises(ValueError):
        noise.ring_phase_psd(frequency, phases, np.full(8, np.nan), phases, white, flicker)


# ----------------------------------------------------------------------------
# Edge jitter
# ----------------------------------------------------------------------------

def test_edge_jitter_hand_value():
    # 100 uA into 2 fF over half of 0.7 V takes 7 ps; 4e-24 A^2/Hz then gives
    # 4e-24 * 7e-12 / (2 * 1e-8) = 1.4e-27 s^2, or 37.4 fs rms.
    frequency = np.array([1e3, 1e6])
    flicker = np.array([4e-21, 4e-24])
    timing, sigma = noise.edge_timing_psd(frequency, 100e-6, 2e-15, 0.7, 4e-24, flicker, 250e6)
    assert sigma == pytest.approx(math.sqrt(1.4e-27), rel=1e-6)
    white = 2 * 1.4e-27 / 250e6
    assert timing[1] == pytest.approx(white + 49e-24 * 4e-24 / 1e-8, rel=1e-6)
    phase = noise.input_phase_psd(timing, 250e6)
    assert phase[1] == pytest.approx((2 * np.pi * 250e6) ** 2 * timing[1], rel=1e-9)


def test_garbled_edge_fails():
    frequency = np.array([1e3, 1e6])
    with pytest.raises(ValueError):
        noise.edge_timing_psd(frequency, -1e-6, 2e-15, 0.7, 4e-24, np.zeros(2), 250e6)
    with pytest.raises(ValueError):
        noise.edge_timing_psd(frequency, 1e-4, 2e-15, 0.7, 4e-24, np.zeros(3), 250e6)
    with pytest.raises(ValueError):
        noise.edge_timing_psd(frequency, 1e-4, 2e-15, 0.7, math.nan, np.zeros(2), 250e6)


# ----------------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------------

RAW = """Title: test
Date: today
Plotname: AC Analysis
Flags: complex
No. Variables: 2
No. Points: 1
Variables:
\t0\tfrequency\tfrequency
\t1\ti(vs_ring)\tcurrent
Values:
 0\t1.0e9,0.0
\t1.0e-3,6.283185e-6
"""


def test_raw_file_is_read(tmp_path):
    path = tmp_path / "ac.raw"
    path.write_text(RAW)
    vectors = noise.read_raw(path)
    assert vectors["i(vs_ring)"][0] == pytest.approx(complex(1e-3, 6.283185e-6))


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "ac.raw"
    path.write_text(RAW.replace("\t1.0e-3,6.283185e-6\n", ""))
    with pytest.raises(noise.BenchError):
        noise.read_raw(path)
    with pytest.raises(noise.BenchError):
        noise.read_raw(tmp_path / "missing.raw")
