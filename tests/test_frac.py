# ============================================================================
# test_frac.py              modulus and frequency measures of the frac bench
# ============================================================================

import numpy as np
import pytest

from benches.frac import (decoded_modulus, error_ppm, expected_counts, held_start,
                          mash_sequence, mean_frequency, moduli_at, sequence_mismatches)

N_INT  = 26
STEPS  = 65536
PERIOD = 4e-9           # s, one divided period

# ----------------------------------------------------------------------------
# MASH reference
# ----------------------------------------------------------------------------

def test_half_fraction_by_hand():
    # first accumulator 32768, 0, 32768, 0 and second 32768, 32768, 0, 0
    assert mash_sequence(N_INT, 32768, 8) == [26, 27, 27, 26] * 2


def test_zero_fraction_is_integer():
    assert mash_sequence(N_INT, 0, 50) == [N_INT] * 50


@pytest.mark.parametrize("fraction", [1, 12345, 23130, 65535])
def test_mean_and_range(fraction):
    count = 4000
    moduli = mash_sequence(N_INT, fraction, count)
    assert min(moduli) >= N_INT - 1 and max(moduli) <= N_INT + 2
    assert abs(sum(moduli) - count * (N_INT + fraction / STEPS)) < 2


def test_fraction_outside_fails():
    with pytest.raises(ValueError):
        mash_sequence(N_INT, STEPS, 4)
    with pytest.raises(ValueError):
        mash_sequence(N_INT, -1, 4)


# ----------------------------------------------------------------------------
# Slice of the reference
# ----------------------------------------------------------------------------

def test_slice_found():
    reference = mash_sequence(N_INT, 23130, 300)
    wrong, offset = sequence_mismatches(reference[137:237], reference)
    assert wrong == 0
    assert reference[offset:offset + 100] == reference[137:237]


def test_slice_differences_counted():
    reference = mash_sequence(N_INT, 23130, 300)
    moduli = list(reference[137:237])
    moduli[5] += 1
    moduli[60] -= 1
    assert sequence_mismatches(moduli, reference)[0] == 2


def test_slice_longer_than_reference_fails():
    with pytest.raises(ValueError):
        sequence_mismatches([N_INT] * 10, [N_INT] * 5)
    with pytest.raises(ValueError):
        sequence_mismatches([], [N_INT] * 5)


# ----------------------------------------------------------------------------
# Moduli read back
# ----------------------------------------------------------------------------

def stepped(values, rise=1e-12):
    """Modulus node stepping to each value at the start of its period."""
    times, levels = [0.0], [values[0]]
    for index, value in enumerate(values[1:], start=1):
        times += [index * PERIOD, index * PERIOD + rise]
        levels += [values[index - 1], value]
    times.append(len(values) * PERIOD)
    levels.append(values[-1])
    return np.array(times), np.array(levels, dtype=float)


def test_moduli_read_in_order():
    values = [27, 25, 28, 26]
    times, levels = stepped(values)
    instants = PERIOD * np.arange(len(values)) + 70e-12
    assert moduli_at(times, levels, instants).tolist() == values
    assert moduli_at(times, levels, instants[::-1]).tolist() == values[::-1]


def test_modulus_between_values_fails():
    times, levels = stepped([27, 28], rise=200e-12)
    with pytest.raises(ValueError):
        moduli_at(times, levels, [PERIOD + 100e-12])


def test_modulus_outside_waveform_fails():
    times, levels = stepped([27, 25])
    with pytest.raises(ValueError):
        moduli_at(times, levels, [3 * PERIOD])
    with pytest.raises(ValueError):
        moduli_at(times, levels, [])


def test_garbled_modulus_fails():
    times, levels = stepped([27, 25])
    levels[2] = np.nan
    with pytest.raises(ValueError):
        moduli_at(times, levels, [PERIOD / 2])


# ----------------------------------------------------------------------------
# Mean frequency
# ----------------------------------------------------------------------------

def test_constant_frequency():
    times = np.linspace(0, 400e-9, 1001)
    frequency = np.full(times.size, 6.5e9)
    assert mean_frequency(times, frequency, 13.3e-9, 377.7e-9) == pytest.approx(6.5e9, rel=1e-12)


def test_ramp_mean_between_points():
    times = np.linspace(0, 400e-9, 41)
    frequency = 6e9 + 1e15 * times
    start, stop = 15e-9, 215e-9
    expected = 6e9 + 1e15 * (start + stop) / 2
    assert mean_frequency(times, frequency, start, stop) == pytest.approx(expected, rel=1e-12)


def test_window_outside_fails():
    times = np.linspace(0, 400e-9, 41)
    frequency = np.full(times.size, 6.5e9)
    with pytest.raises(ValueError):
        mean_frequency(times, frequency, 100e-9, 500e-9)
    with pytest.raises(ValueError):
        mean_frequency(times, frequency, 200e-9, 100e-9)


def test_garbled_frequency_fails():
    times = np.linspace(0, 400e-9, 41)
    frequency = np.full(times.size, 6.5e9)
    frequency[7] = np.inf
    with pytest.raises(ValueError):
        mean_frequency(times, frequency, 0, 400e-9)
    with pytest.raises(ValueError):
        mean_frequency(times[::-1], frequency, 0, 400e-9)


def test_error_sign_and_size():
    assert error_ppm(1.0001e9, 1e9) == pytest.approx(100.0)
    assert error_ppm(0.9999e9, 1e9) == pytest.approx(-100.0)
    assert error_ppm(2e9, 1e9) == pytest.approx(1e6)
    with pytest.raises(ValueError):
        error_ppm(1e9, 0.0)


# ----------------------------------------------------------------------------
# Transistor run: held word and modulus pins
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("fraction, edges, held", [
    (0x5A5A, 7, 26),        # 26 27 26 26: the third and fourth are equal
    (0x8000, 6, 27),        # 26 27 27 26: the second and third
    (0x5555, 5, 26),        # 26 26 27 27: the first two
])
def test_held_start(fraction, edges, held):
    assert held_start(N_INT, fraction) == (edges, held)
    sequence = mash_sequence(N_INT, fraction, edges)
    assert sequence[edges - 5] == sequence[edges - 4] == held


def test_held_start_fails_without_a_pair():
    # 26 27 26 27 has no two equal neighbours within the pre-clock edges
    with pytest.raises(ValueError, match="no two equal"):
        held_start(N_INT, 0x6927)


@pytest.mark.parametrize("modulus", [19, 26, 31, 32, 45])
def test_decoded_modulus(modulus):
    vdd = 0.7
    if modulus < 32:
        word, ext = modulus - 16, 0
    else:
        word, ext = modulus - 32, 1
    levels = [vdd * ((word >> shift) & 1) for shift in range(4, -1, -1)] + [vdd * ext]
    assert decoded_modulus(levels, vdd) == modulus


def test_decoded_modulus_fails_between_rails():
    with pytest.raises(ValueError, match="between the rails"):
        decoded_modulus([0.7, 0.0, 0.35, 0.7, 0.0, 0.0], 0.7)


def test_expected_counts():
    assert expected_counts(26, [27, 26, 25]) == [26, 26, 27, 26, 25]
