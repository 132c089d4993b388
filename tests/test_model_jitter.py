# ============================================================================
# test_model_jitter.py      integrated jitter and noise transfers, known answers
# ============================================================================

import math

import numpy as np
import pytest

from model.linear import LinearLoop
from model.noise import integrate, jitter_s, offsets, output_noise

from test_model_loop import ideal_set

# ----------------------------------------------------------------------------
# Flat floor
# ----------------------------------------------------------------------------
# A flat -120 dBc/Hz floor is S = 2e-12 rad^2/Hz single-sided. From 10 kHz to
# 100 MHz it integrates to 2e-12 (1e8 - 1e4) = 1.9998e-4 rad^2, 14.141 mrad rms,
# which at 5 GHz is 14.141e-3 / (2 pi 5e9) = 450.13 fs.

def test_flat_floor():
    f = offsets()
    psd = np.full(f.size, 2e-12)
    assert integrate(f, psd) == pytest.approx(1.9998e-4, rel=1e-6)
    assert jitter_s(f, psd, 5e9) == pytest.approx(450.13e-15, rel=1e-4)


def test_one_over_f_squared():
    # S = a / f^2 integrates to a (1 / 1e4 - 1 / 1e8)
    f = offsets()
    a = 1e-2
    assert integrate(f, a / f ** 2) == pytest.approx(a * (1e-4 - 1e-8), rel=2e-3)


# ----------------------------------------------------------------------------
# Transfers
# ----------------------------------------------------------------------------
# Well inside the loop an input source appears times N^2 and the ring is
# suppressed; far outside it the ring passes and the input is filtered.

def noise_set(kind, psd):
    params = ideal_set()
    params["noise"]["sources"] = [{"name": kind, "kind": kind, "freq": [1e3, 1e9],
                                   "psd": [psd, psd]}]
    return params


def hand_loop():
    return LinearLoop(20e-6, 1.5e9, 30, 1e3, 1e-9, 1e-15, 250e6)


def test_input_source_inside_the_loop():
    f = np.array([1e3, 1e9])
    out = output_noise(noise_set("input", 1e-14), hand_loop(), f, 0.01)["input"]
    assert out[0] == pytest.approx(900 * 1e-14, rel=0.01)
    assert out[1] < 1e-6 * 900 * 1e-14


def test_ring_source_outside_the_loop():
    f = np.array([1e3, 1e9])
    out = output_noise(noise_set("vco", 1e-10), hand_loop(), f, 0.01)["vco"]
    assert out[1] == pytest.approx(1e-10, rel=0.01)
    assert out[0] < 1e-4 * 1e-10


def test_pump_current_referred_to_input():
    # (2 pi / Icp)^2 share N^2 i^2: (2 pi / 20 uA)^2 0.01 900 1e-24 = 8.883e-13
    f = np.array([1e3])
    out = output_noise(noise_set("pump_current", 1e-24), hand_loop(), f, 0.01)["pump_current"]
    assert out[0] == pytest.approx((2 * math.pi / 20e-6) ** 2 * 0.01 * 900 * 1e-24, rel=0.01)


def test_resistor_noise_in_band():
    # at 1 MHz, far below R1 C2 but near the loop, 4kTR through Kv / f and 1 - H
    f = np.array([1e6])
    loop = hand_loop()
    out = output_noise(noise_set("input", 0.0), loop, f, 0.01)["filter R1"]
    thermal = 4 * 1.380649e-23 * 298.15 * 1e3
    expected = thermal * (1.5e9 / 1e6) ** 2 * abs(loop.error(1e6)) ** 2
    assert out[0] == pytest.approx(expected, rel=0.01)
