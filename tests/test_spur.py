# ============================================================================
# test_spur.py              spur measurement against known FM cases
# ============================================================================

import math

import numpy as np
import pytest

from model.spur import (carrier_crossings, control_spur_dbc, fm_spur_dbc, phase_spur_dbc,
                        spur_dbc, worst_spur_dbc)

KV        = 10e6        # Hz/V
F_CARRIER = 100e6       # Hz
START     = 1e-6        # s
POINTS    = 50          # samples per carrier cycle
TOLERANCE = 0.5         # dB

# Problem 4 of "High Speed Communication Circuits and Systems, Homework 5:
# Voltage Controlled Oscillators" (MIT 6.976, Spring 2003)
CASES = [
    # amplitude   f_spur    level
    (100e-6,      1e6,      -66.0),
    (100e-6,      100e3,    -46.0),
    (10e-3,       1e6,      -26.0),
]

# ----------------------------------------------------------------------------
# Signals
# ----------------------------------------------------------------------------

def uniform_times(duration):
    step = 1.0 / (F_CARRIER * POINTS)
    return START + step * np.arange(int(duration / step))


def jittered_times(duration, seed=7):
    step = 1.0 / (F_CARRIER * POINTS)
    scale = np.random.default_rng(seed).uniform(0.3, 1.7, int(duration / step))
    return START + np.cumsum(step * scale)


def fm_carrier(times, tones, kv=KV):
    # phase of f_carrier + kv * A sin(2 pi f t), integrated exactly
    phase = 2.0 * math.pi * F_CARRIER * times
    for amplitude, f_spur in tones:
        beta = kv * amplitude / f_spur
        phase += beta * (1.0 - np.cos(2.0 * math.pi * f_spur * times))
    return 0.35 + 0.35 * np.cos(phase)


def ripple(times, amplitude, f_spur, bias=0.3):
    return bias + amplitude * np.sin(2.0 * math.pi * f_spur * times)


def crowded_times(f_spur, periods=5):
    # 200 points in the first tenth of each period and 20 in the rest, as
    # ngspice places them around the pump pulses
    dense = np.linspace(0.0, 0.1, 200, endpoint=False)
    sparse = np.linspace(0.1, 1.0, 20, endpoint=False)
    one = np.concatenate([dense, sparse])
    return START + np.concatenate([k + one for k in range(periods)]) / f_spur


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("amplitude, f_spur, level", CASES)
def test_relation(amplitude, f_spur, level):
    assert abs(fm_spur_dbc(KV, amplitude, f_spur) - level) < TOLERANCE


@pytest.mark.parametrize("amplitude, f_spur, level", CASES)
def test_waveform(amplitude, f_spur, level):
    times = uniform_times(2.5 / f_spur)
    measured = spur_dbc(times, fm_carrier(times, [(amplitude, f_spur)]), f_spur)
    assert abs(measured - level) < TOLERANCE


@pytest.mark.parametrize("amplitude, f_spur, level", CASES)
def test_waveform_non_uniform(amplitude, f_spur, level):
    times = jittered_times(2.5 / f_spur)
    measured = spur_dbc(times, fm_carrier(times, [(amplitude, f_spur)]), f_spur)
    assert abs(measured - level) < TOLERANCE


@pytest.mark.parametrize("amplitude, f_spur, level", CASES)
def test_control_ripple(amplitude, f_spur, level):
    times = jittered_times(2.5 / f_spur)
    measured = control_spur_dbc(times, ripple(times, amplitude, f_spur), KV, f_spur)
    assert abs(measured - level) < TOLERANCE


def test_control_crowded_samples():
    times = crowded_times(1e6)
    values = ripple(times, 100e-6, 1e6) + 300e-6 * np.cos(4.0 * math.pi * 1e6 * times)
    assert abs(control_spur_dbc(times, values, KV, 1e6) - (-66.0)) < TOLERANCE


def test_drifting_carrier():
    # A control ramp of 1 mV a period beside a 100 uV tone, as in acquisition:
    # the ramp bends the phase into a parabola, which the second-order trend
    # removes, while the first-order trend leaves it in the tone fit.
    f_spur = 1e6
    slope = 1e-3 * f_spur
    times = uniform_times(5.0 / f_spur)
    phase = 2.0 * math.pi * (F_CARRIER * times + KV * slope * times ** 2 / 2.0)
    phase += KV * 100e-6 / f_spur * (1.0 - np.cos(2.0 * math.pi * f_spur * times))
    carrier = 0.35 + 0.35 * np.cos(phase)
    control = ripple(times, 100e-6, f_spur) + slope * times

    crossings = carrier_crossings(times, carrier)
    assert abs(phase_spur_dbc(crossings, f_spur, order=2) - (-66.0)) < TOLERANCE
    assert abs(control_spur_dbc(times, control, KV, f_spur) - (-66.0)) < TOLERANCE
    assert phase_spur_dbc(crossings, f_spur) > -66.0 + 3.0


# ----------------------------------------------------------------------------
# Scaling and sign
# ----------------------------------------------------------------------------

def test_factor_of_two():
    # twice the first case, 6 dB up
    times = uniform_times(2.5e-6)
    carrier = fm_carrier(times, [(200e-6, 1e6)])
    control = ripple(times, 200e-6, 1e6)
    expected = -66.0 + 20.0 * math.log10(2.0)

    assert abs(fm_spur_dbc(KV, 200e-6, 1e6) - expected) < TOLERANCE
    assert abs(spur_dbc(times, carrier, 1e6) - expected) < TOLERANCE
    assert abs(control_spur_dbc(times, control, KV, 1e6) - expected) < TOLERANCE


def test_sign_of_modulation():
    times = uniform_times(2.5e-6)
    positive = spur_dbc(times, fm_carrier(times, [(10e-3, 1e6)]), 1e6)
    negative = spur_dbc(times, fm_carrier(times, [(-10e-3, 1e6)]), 1e6)
    assert abs(positive - negative) < 0.05
    assert abs(fm_spur_dbc(-KV, 10e-3, 1e6) - (-26.0)) < TOLERANCE


def test_level_follows_kv_a_over_f_spur():
    # An inverted ratio would give the same steps with the opposite sign.
    measured = []
    for amplitude, f_spur, _ in CASES:
        times = uniform_times(2.5 / f_spur)
        carrier = fm_carrier(times, [(amplitude, f_spur)])
        measured.append(spur_dbc(times, carrier, f_spur))
    assert abs((measured[1] - measured[0]) - 20.0) < TOLERANCE
    assert abs((measured[2] - measured[0]) - 40.0) < TOLERANCE
    assert all(level < 0 for level in measured)


# ----------------------------------------------------------------------------
# Worst of a list
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("tones, worst", [
    ([(1e-3, 1e6), (10e-3, 3e6)], 3e6),
    ([(10e-3, 1e6), (1e-3, 3e6)], 1e6),
])
@pytest.mark.parametrize("order", [[1e6, 3e6], [3e6, 1e6]])
def test_worst_of_list(tones, worst, order):
    times = uniform_times(4.3e-6)
    frequency, level = worst_spur_dbc(times, fm_carrier(times, tones), order)
    amplitude = {f: a for a, f in tones}[worst]
    assert frequency == worst
    assert abs(level - fm_spur_dbc(KV, amplitude, worst)) < TOLERANCE


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------

def garbled_carriers():
    times = uniform_times(2.5e-6)
    values = fm_carrier(times, [(1e-3, 1e6)])
    flat = np.full_like(times, 0.35)
    noise = np.random.default_rng(3).normal(0.35, 0.05, times.size)

    swapped = times.copy()
    swapped[[100, 101]] = swapped[[101, 100]]
    repeated = times.copy()
    repeated[200] = repeated[199]
    with_nan = values.copy()
    with_nan[300] = np.nan
    with_inf = times.copy()
    with_inf[-1] = np.inf
    short = times < START + 1.5e-6
    few = times < START + 100e-9

    cases = [
        # name        times          values         f_spur  message
        ("swapped",   swapped,       values,        1e6,    "strictly increasing"),
        ("repeated",  repeated,      values,        1e6,    "strictly increasing"),
        ("nan",       times,         with_nan,      1e6,    "NaN or inf"),
        ("inf",       with_inf,      values,        1e6,    "NaN or inf"),
        ("flat",      times,         flat,          1e6,    "flat"),
        ("noise",     times,         noise,         1e6,    "irregular"),
        ("few",       times[few],    values[few],   1e6,    "carrier crossings"),
        ("short",     times[short],  values[short], 1e6,    "shorter"),
        ("missing",   None,          values,        1e6,    "missing"),
        ("unequal",   times[:-1],    values,        1e6,    "equal length"),
        ("too fast",  times,         values,        60e6,   "half the carrier"),
        ("no spur",   times,         values,        0.0,    "positive"),
    ]
    return [pytest.param(*case[1:], id=case[0]) for case in cases]


@pytest.mark.parametrize("times, values, f_spur, message", garbled_carriers())
def test_garbled_carrier(times, values, f_spur, message):
    with pytest.raises(ValueError, match=message):
        spur_dbc(times, values, f_spur)


def test_garbled_control():
    times = uniform_times(2.5e-6)
    values = ripple(times, 1e-3, 1e6)
    with_nan = values.copy()
    with_nan[10] = np.nan
    coarse = np.linspace(START, START + 2.5e-6, 8)

    with pytest.raises(ValueError, match="NaN or inf"):
        control_spur_dbc(times, with_nan, KV, 1e6)
    with pytest.raises(ValueError, match="shorter"):
        control_spur_dbc(times, values, KV, 0.5e6)
    with pytest.raises(ValueError, match="samples per period"):
        control_spur_dbc(coarse, ripple(coarse, 1e-3, 1e6), KV, 1e6)


def test_worst_of_empty_list():
    times = uniform_times(2.5e-6)
    with pytest.raises(ValueError, match="empty"):
        worst_spur_dbc(times, fm_carrier(times, [(1e-3, 1e6)]), [])
