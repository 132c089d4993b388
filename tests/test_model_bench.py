# ============================================================================
# test_model_bench.py       measurements of the model bench
# ============================================================================

import numpy as np
import pytest

from benches import model_bench as bench

# ----------------------------------------------------------------------------
# Ring slots
# ----------------------------------------------------------------------------

def counter_edges(periods, per_slot=bench.SLOT_EDGES):
    """Edges of a ring whose band moves just after every per_slot-th edge.

    The period that holds the change is the mean of the two bands, as a
    change in mid-period gives.
    """
    edges, time = [], 0.0
    for slot, period in enumerate(periods):
        for k in range(per_slot):
            edges.append(time)
            step = period
            if k == per_slot - 1 and slot + 1 < len(periods):
                step = 0.5 * (period + periods[slot + 1])
            time += step
    edges.append(time)
    return np.array(edges)


def test_band_sweep_reads_each_band():
    periods = [100e-12, 140e-12, 120e-12, 200e-12]
    edges = counter_edges(periods)
    starts, ends = bench.band_slots(edges, len(periods))
    measured = bench.slot_periods(edges, starts, ends)
    assert measured == pytest.approx(periods, rel=1e-9)


def test_band_sweep_leaves_out_the_change():
    # a slot read one edge late would take in the mixed period
    periods = [100e-12, 200e-12, 100e-12]
    edges = counter_edges(periods)
    starts, ends = bench.band_slots(edges, len(periods))
    late = [start + 100e-12 for start in starts]
    later = [end + 150e-12 for end in ends]
    with pytest.raises(ValueError, match="not settled"):
        bench.slot_periods(edges, late, later)


def test_unsettled_slot_fails():
    edges = np.cumsum([0.0, 100e-12, 100.2e-12, 100e-12])
    with pytest.raises(ValueError, match="not settled"):
        bench.slot_periods(edges, [0.0], [edges[-1]])


def test_short_or_garbled_slot_fails():
    edges = np.cumsum([0.0, 100e-12, 100e-12, 100e-12])
    with pytest.raises(ValueError, match="periods"):
        bench.slot_periods(edges, [150e-12], [edges[-1]])
    with pytest.raises(ValueError):
        bench.slot_periods(edges[::-1], [0.0], [1e-9])
    with pytest.raises(ValueError):
        bench.slot_periods([0.0, np.nan, 2e-10, 3e-10], [0.0], [1e-9])


# ----------------------------------------------------------------------------
# Bank fit and relative law
# ----------------------------------------------------------------------------

def test_bank_fit_extends_a_linear_period():
    bands = [6, 7, 8, 9]
    frequencies = [1 / (90e-12 + 6e-12 * b) for b in bands]
    fit, residual = bench.bank_fit(bands, frequencies)
    assert residual < 1e-12
    assert fit(31) == pytest.approx(1 / (90e-12 + 186e-12), rel=1e-9)
    assert fit(0) == pytest.approx(1 / 90e-12, rel=1e-9)


def test_bank_fit_needs_a_slowing_bank():
    with pytest.raises(ValueError):
        bench.bank_fit([1, 2, 3], [5e9, 6e9, 7e9])
    with pytest.raises(ValueError):
        bench.bank_fit([1, 2], [7e9, 6e9])


def test_relative_law_interpolates_in_band_code():
    taps = np.arange(9)
    laws = {4: list(7e9 * (1 + 0.010 * (taps - 4))),
            12: list(5e9 * (1 + 0.014 * (taps - 4)))}
    relative = bench.relative_laws(laws)
    middle = bench.interpolated_law(relative, 8)
    assert middle[4] == pytest.approx(1.0)
    assert middle[8] == pytest.approx(1 + 0.012 * 4)
    assert middle[0] == pytest.approx(1 - 0.012 * 4)
    # outside the measured bands the nearest law holds
    assert bench.interpolated_law(relative, 2)[8] == pytest.approx(1.04)
    assert bench.interpolated_law(relative, 20)[8] == pytest.approx(1.056)


def test_falling_law_fails():
    with pytest.raises(ValueError, match="does not rise"):
        bench.relative_laws({3: [7e9 - 1e8 * k for k in range(9)]})


# ----------------------------------------------------------------------------
# Divider, detector and preset
# ----------------------------------------------------------------------------

def test_divider_delay_and_count():
    period = 1 / 7.5e9
    inputs = np.arange(200) * period
    outputs = inputs[[10, 40, 70, 100]] + 73e-12
    delay, counts = bench.divider_delay(inputs, outputs, 30)
    assert delay == pytest.approx(73e-12, abs=1e-15)
    assert counts == [30, 30, 30]


def test_divider_wrong_count_fails():
    period = 1 / 7.5e9
    inputs = np.arange(200) * period
    outputs = inputs[[10, 40, 69, 100]] + 50e-12
    with pytest.raises(ValueError, match="counts"):
        bench.divider_delay(inputs, outputs, 30)


def detector_waves(offsets, reset):
    """up and dn pulses of an ideal detector with a reset delay."""
    times = np.linspace(0, len(offsets) * bench.PFD_PERIOD + 2e-9, 200001)
    up = np.zeros_like(times)
    dn = np.zeros_like(times)
    refs, divs = [], []
    for index, offset in enumerate(offsets):
        ref = bench.PFD_FIRST + index * bench.PFD_PERIOD
        div = ref + offset
        clear = max(ref, div) + reset
        up[(times >= ref) & (times < clear)] = 1.0
        dn[(times >= div) & (times < clear)] = 1.0
        refs.append(ref)
        divs.append(div)
    return times, up, dn, np.array(refs), np.array(divs)


def test_reset_pulse_of_an_ideal_detector():
    times, up, dn, refs, divs = detector_waves(bench.PFD_OFFSETS, 25e-12)
    reset, widths = bench.reset_pulse(refs, divs, bench.pulse_widths(times, up, 0.5),
                                      bench.pulse_widths(times, dn, 0.5), bench.PFD_OFFSETS)
    assert reset == pytest.approx(25e-12, abs=0.2e-12)
    assert len(widths) == 3


def test_swapped_detector_outputs_fail():
    times, up, dn, refs, divs = detector_waves(bench.PFD_OFFSETS, 25e-12)
    with pytest.raises(ValueError):
        bench.reset_pulse(refs, divs, bench.pulse_widths(times, dn, 0.5),
                          bench.pulse_widths(times, up, 0.5), bench.PFD_OFFSETS)


def test_missing_pulse_fails():
    with pytest.raises(ValueError):
        bench.pulse_widths(np.linspace(0, 1e-9, 11), np.zeros(11), 0.5)


def network(r_vctrl, r_plate, r_buffer, r1, current, node):
    """Node voltages of the preset network with current into one node, vset's source at 0."""
    g = np.array([[1 / r_buffer + 1 / r_vctrl + 1 / r_plate, -1 / r_vctrl, -1 / r_plate],
                  [-1 / r_vctrl, 1 / r_vctrl + 1 / r1, -1 / r1],
                  [-1 / r_plate, -1 / r1, 1 / r_plate + 1 / r1]])
    drive = np.zeros(3)
    drive[{"vctrl": 1, "plate": 2}[node]] = current
    return dict(zip(("vset", "vctrl", "plate"), np.linalg.solve(g, drive) + 0.35))


def test_switch_resistances_of_a_known_network():
    args = (460.0, 66.0, 13.0, 6400.0)
    base = dict(vset=0.35, vctrl=0.35, plate=0.35)
    found = bench.switch_resistances(base, network(*args, 1e-6, "vctrl"),
                                     network(*args, 1e-6, "plate"), 1e-6, 6400.0)
    assert found["r_vctrl"] == pytest.approx(460.0, rel=0.01)
    assert found["r_plate"] == pytest.approx(66.0, rel=0.01)
    assert found["r_buffer"] == pytest.approx(13.0, rel=0.03)


def test_switch_resistances_with_swapped_nodes_fail():
    args = (460.0, 66.0, 13.0, 6400.0)
    base = dict(vset=0.35, vctrl=0.35, plate=0.35)
    at_vctrl = network(*args, 1e-6, "vctrl")
    garbled = dict(at_vctrl, vset=at_vctrl["vctrl"], vctrl=at_vctrl["vset"])
    with pytest.raises(ValueError):
        bench.switch_resistances(base, garbled, network(*args, 1e-6, "plate"), 1e-6, 6400.0)
