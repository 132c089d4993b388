# ============================================================================
# test_model_loop.py        loop bandwidth, margin and settling, known answers
# ============================================================================

import math

import numpy as np
import pytest

from model.linear import LinearLoop
from model.sampled import phase_step_response

# ----------------------------------------------------------------------------
# Bandwidth and phase margin by hand
# ----------------------------------------------------------------------------
# With C2 negligible the loop gain is L(s) = K (1 + s tz) / s^2, where
# K = Icp Kv / (N C1) and tz = R1 C1. For Icp = 100 uA, Kv = 1 GHz/V, N = 10
# and C1 = 1 nF, K = 1e13 s^-2, so wn = 3.1623e6 rad/s (fn = 503.29 kHz).
# R1 = 447.21 ohm gives tz = 4.4721e-7 s and zeta = tz wn / 2 = 0.70711.
#
# Closed loop H = K (1 + s tz) / (s^2 + K tz s + K). Its -3 dB point is
#   w3 = wn sqrt(1 + 2 zeta^2 + sqrt((1 + 2 zeta^2)^2 + 1)) = wn sqrt(2 + sqrt 5)
#      = 2.05817 wn, so f3 = 1.03585 MHz.
# The crossover solves K sqrt(1 + w^2 tz^2) / w^2 = 1. With x = w / wn this is
# x^4 = 1 + 2 x^2, so x^2 = 1 + sqrt 2, x = 1.55377 and fc = 781.99 kHz. The
# phase of L is -180 + atan(w tz), so the margin is atan(x sqrt 2) = 65.530 deg.
# The sampling delay of half a reference period takes 180 fc / f_ref degrees
# more, 1.4076 deg at f_ref = 100 MHz.

ICP = 100e-6
KV  = 1e9
N   = 10
C1  = 1e-9
R1  = 447.2136
C2  = 1e-18
F3  = 1.03585e6
FC  = 781.99e3
PM  = 65.530


def hand_loop(f_ref):
    return LinearLoop(ICP, KV, N, R1, C1, C2, f_ref)


def test_bandwidth_by_hand():
    assert hand_loop(1e15).bandwidth() == pytest.approx(F3, rel=2e-3)


def test_crossover_and_margin_by_hand():
    loop = hand_loop(1e15)
    assert loop.crossover() == pytest.approx(FC, rel=2e-3)
    assert loop.phase_margin() == pytest.approx(PM, abs=0.05)


def test_margin_with_sampling_delay():
    assert hand_loop(100e6).phase_margin() == pytest.approx(PM - 180.0 * FC / 100e6, abs=0.05)


def test_bandwidth_is_not_the_crossover():
    loop = hand_loop(1e15)
    assert loop.bandwidth() / loop.crossover() == pytest.approx(F3 / FC, rel=3e-3)


# ----------------------------------------------------------------------------
# Settling of a second-order loop against its closed form
# ----------------------------------------------------------------------------
# The same type-2 loop, with wn = 1e6 rad/s and zeta = 0.5 (Icp = 20 uA,
# Kv = 1.5 GHz/V, N = 30, C1 = 1 nF, R1 = 1 kohm), answers a phase step p at the
# divider with the error p e^(-zeta wn t) (cos wd t - zeta / sqrt(1 - zeta^2) sin wd t),
# wd = wn sqrt(1 - zeta^2), at each reference edge.

STEP_ICP   = 20e-6
STEP_KV    = 1.5e9
STEP_N     = 30
STEP_C1    = 1e-9
STEP_R1    = 1e3
STEP_C2    = 1e-15
STEP       = 20e-12     # s
STEP_CYCLES = 3000
ZETA       = 0.5
WN         = 1e6


def ideal_set():
    taps = [0.252 + 0.0245 * k for k in range(9)]
    f_lock = STEP_N * 250e6
    row = [f_lock + STEP_KV * (v - taps[4]) for v in taps]
    return {
        "corner": "tt", "vdd": 0.7, "temp": 25, "run": "test", "source": "derived",
        "f_ref": 250e6, "taps": taps,
        "ring": {"freq": [list(row) for _ in range(32)], "measured": [[0, 0]], "note": "linear law"},
        "pump": {"icp": [STEP_ICP] * 16, "vctrl": [0.0, 0.7], "factor": [1.0, 1.0],
                 "mismatch": 0.0},
        "filter": {"r1": STEP_R1, "c1": STEP_C1, "c2": STEP_C2},
        "preset": {"r_on": 1e3},
        "delays": {"divider": 70e-12, "pfd_reset": 1e-12},
        "noise": {"sources": []},
    }


def closed_form(t):
    wd = WN * math.sqrt(1.0 - ZETA ** 2)
    return STEP * np.exp(-ZETA * WN * t) * (np.cos(wd * t) - ZETA / math.sqrt(1.0 - ZETA ** 2)
                                            * np.sin(wd * t))


def settling_time(errors, times, share):
    outside = np.flatnonzero(np.abs(errors) > share * STEP)
    return times[outside[-1] + 1]


@pytest.fixture(scope="module")
def step_response():
    return phase_step_response(ideal_set(), 0, 8, float(STEP_N), STEP, STEP_CYCLES)


def test_step_waveform(step_response):
    t = 4e-9 * np.arange(STEP_CYCLES)
    assert step_response[0] == pytest.approx(STEP, rel=1e-3)
    assert np.abs(step_response - closed_form(t)).max() < 0.03 * STEP


def test_settling_time(step_response):
    t = 4e-9 * np.arange(STEP_CYCLES)
    expected = settling_time(closed_form(t), t, 0.02)
    assert settling_time(step_response, t, 0.02) == pytest.approx(expected, rel=0.05)
    # the envelope bound ln(1 / 0.02) / (zeta wn) holds too
    assert settling_time(step_response, t, 0.02) < math.log(1.0 / 0.02) / (ZETA * WN)
