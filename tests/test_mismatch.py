# ============================================================================
# test_mismatch.py          measurements of the mismatch bench
# ============================================================================

import math
import sys
import time
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import mismatch                                 # noqa: E402
from loop import BenchError                     # noqa: E402

PERIOD = 1 / 7.5e9
RELEASE = 1.5e-9
DELAY = 85e-12


# ----------------------------------------------------------------------------
# Divider periods
# ----------------------------------------------------------------------------

def divider_edges(moduli, late=None):
    """Output edges of a divider that counts moduli after the release.

    late = (index, periods) moves one edge later by that many input periods.
    """
    edges = [0.2e-9, RELEASE + moduli[0] * PERIOD + DELAY]
    for modulus in moduli:
        edges.append(edges[-1] + modulus * PERIOD)
    edges = np.array(edges)
    if late is not None:
        edges[late[0]] += late[1] * PERIOD
    return edges


def sequence_word(edges, words):
    """Word on the pins: the first until the first edge after release, then one a step."""
    after = edges[edges > RELEASE]

    def word(t):
        return words[min(int(np.count_nonzero(after < t)), len(words) - 1)]
    return word


def test_division_check_counts_right_sequence():
    words = list(mismatch.SEQUENCE)
    periods = [words[0], *words]
    edges = divider_edges(periods)
    check = mismatch.division_check(edges, RELEASE, PERIOD, sequence_word(edges, words),
                                    range(19, 33), len(words) + 1)
    assert check["errors"] == 0
    assert [expected for expected, _, _ in check["periods"]] == periods
    assert all(abs(measured - expected) < 1e-6 for expected, measured, _ in check["periods"])


def test_division_check_counts_both_periods_of_a_late_edge():
    words = list(mismatch.SEQUENCE)
    edges = divider_edges([words[0], *words], late=(6, 1.0))
    check = mismatch.division_check(edges, RELEASE, PERIOD, sequence_word(edges, words),
                                    range(19, 33), len(words) + 1)
    assert check["wrong"] == 2
    assert check["errors"] == 2


def test_division_check_reads_half_a_period_as_wrong_either_way():
    words = list(mismatch.SEQUENCE)
    for shift in (0.3, -0.3):
        edges = divider_edges([words[0], *words], late=(9, shift))
        check = mismatch.division_check(edges, RELEASE, PERIOD, sequence_word(edges, words),
                                        range(19, 33), len(words) + 1)
        assert check["wrong"] == 2


def test_division_check_counts_a_missing_modulus_and_short_run():
    words = list(mismatch.SEQUENCE)[:-3]
    edges = divider_edges([words[0], *words])
    check = mismatch.division_check(edges, RELEASE, PERIOD, sequence_word(edges, words),
                                    range(19, 33), len(mismatch.SEQUENCE) + 1)
    assert check["wrong"] == 0
    assert check["missing"] == sorted(set(mismatch.SEQUENCE[-3:]))
    assert check["short"] == 3
    assert check["errors"] == 6


def test_division_check_at_twice_the_modulus():
    words = [19, 19, 19, 19]
    edges = divider_edges([38, 38, 38, 38])
    check = mismatch.division_check(edges, RELEASE, PERIOD, sequence_word(edges, words),
                                    [19], 4)
    assert check["wrong"] == 4
    assert check["errors"] == 4


def test_division_check_fails_on_garbled_edges():
    word = lambda t: 19                                         # noqa: E731
    with pytest.raises(ValueError):
        mismatch.division_check([1e-9, float("nan"), 3e-9], RELEASE, PERIOD, word, [19], 1)
    with pytest.raises(ValueError):
        mismatch.division_check([3e-9, 2e-9, 4e-9], RELEASE, PERIOD, word, [19], 1)
    with pytest.raises(ValueError):
        mismatch.division_check([2e-9, 3e-9], RELEASE, 0.0, word, [19], 1)


def test_no_output_counts_every_period():
    check = mismatch.division_check([0.2e-9], RELEASE, PERIOD, lambda t: 19, range(19, 33), 15)
    assert check["errors"] == 14 + 15


def test_word_reader_decodes_pins():
    times = np.linspace(0, 1e-9, 11)
    vdd = 0.7
    high, low = np.full(11, vdd), np.zeros(11)
    word = mismatch.word_reader(times, [low, high, low, low, high, high], vdd)
    assert word(0.5e-9) == 16 + 16 + 2 + 1
    word = mismatch.word_reader(times, [high, low, low, low, low, low], vdd)
    assert word(0.5e-9) == 32
    with pytest.raises(ValueError):
        word(2e-9)
    with pytest.raises(ValueError):
        mismatch.word_reader(times, [low] * 5, vdd)


# ----------------------------------------------------------------------------
# Averages, charges and offsets
# ----------------------------------------------------------------------------

def test_window_average_and_charge():
    times = np.linspace(0, 10e-9, 1001)
    ramp = times / 10e-9
    assert mismatch.window_average(times, ramp, 2e-9, 4e-9) == pytest.approx(0.3, rel=1e-9)
    assert mismatch.window_charge(times, np.full(1001, 2e-6), 1e-9, 5e-9) == \
        pytest.approx(8e-15, rel=1e-9)
    with pytest.raises(ValueError):
        mismatch.window_average(times, ramp, 9e-9, 11e-9)
    with pytest.raises(ValueError):
        mismatch.window_average(times, ramp, 4e-9, 2e-9)
    garbled = ramp.copy()
    garbled[500] = float("nan")
    with pytest.raises(ValueError):
        mismatch.window_average(times, garbled, 2e-9, 4e-9)


def charge(offset, zero=-1.5e-12, up=15e-18, down=15e-18):
    """Net charge of a pump whose up and down sides have their own slope (C a ps)."""
    distance = (offset - zero) * 1e12
    return (up if distance > 0 else down) * distance


def test_static_offset_known_line():
    minus, zero, plus = (charge(x) for x in (-10e-12, 0.0, 10e-12))
    assert mismatch.static_offset(minus, zero, plus) == pytest.approx(-1.5e-12, rel=1e-9)
    minus, zero, plus = (charge(x, zero=2.5e-12) for x in (-10e-12, 0.0, 10e-12))
    assert mismatch.static_offset(minus, zero, plus) == pytest.approx(2.5e-12, rel=1e-9)


def test_static_offset_uses_the_side_of_the_crossing():
    # up 8 aC a ps, down 20 aC a ps: a secant through both ends would miss
    for zero_at in (30e-12, -30e-12):
        minus, zero, plus = (charge(x, zero=zero_at, up=8e-18, down=20e-18)
                             for x in (-10e-12, 0.0, 10e-12))
        assert mismatch.static_offset(minus, zero, plus) == pytest.approx(zero_at, rel=1e-9)


def test_static_offset_refuses_a_swapped_sign():
    minus, zero, plus = (-charge(x) for x in (-10e-12, 0.0, 10e-12))
    with pytest.raises(ValueError):
        mismatch.static_offset(minus, zero, plus)


def test_static_offset_refuses_garbled_points():
    with pytest.raises(ValueError):
        mismatch.static_offset(-1e-16, float("nan"), 1e-16)
    with pytest.raises(ValueError):
        mismatch.static_offset(-1e-16, 0.0, 1e-16, step=0.0)
    with pytest.raises(ValueError):
        mismatch.static_offset(-1e-16, 2e-16, 1e-16)


def test_pfd_figures_need_settled_comparisons():
    minus, plus, zero = (charge(x, zero=-2e-12) for x in (-10e-12, 10e-12, 0.0))
    assert mismatch.pfd_figures([minus, plus, zero, minus])["static"] == \
        pytest.approx(-2e-12, rel=1e-9)
    with pytest.raises(ValueError):
        mismatch.pfd_figures([minus, plus, zero, minus + 12e-18])
    with pytest.raises(ValueError):
        mismatch.pfd_figures([minus, plus, zero])
    # a large charge may differ by its share
    big = [charge(x, zero=40e-12) for x in (-10e-12, 10e-12, 0.0)]
    assert mismatch.pfd_figures([*big, big[0] * 1.008])["static"] == \
        pytest.approx(40e-12, rel=1e-2)


def test_updn_offset_sign_and_size():
    assert mismatch.updn_offset_pct(15.3e-6, 15.0e-6) == pytest.approx(200 * 0.3 / 30.3)
    assert mismatch.updn_offset_pct(15.0e-6, 15.3e-6) == pytest.approx(-200 * 0.3 / 30.3)
    with pytest.raises(ValueError):
        mismatch.updn_offset_pct(15e-6, -15e-6)
    with pytest.raises(ValueError):
        mismatch.updn_offset_pct(float("nan"), 15e-6)


def test_worst_and_sigma_in_both_orders():
    for values in ([0.5, -2.0, 1.0], [1.0, -2.0, 0.5], [-2.0, 1.0, 0.5]):
        worst, sigma = mismatch.worst_and_sigma(values)
        assert worst == -2.0
        assert sigma == pytest.approx(np.std(values, ddof=1))
    with pytest.raises(ValueError):
        mismatch.worst_and_sigma([1.0])
    with pytest.raises(ValueError):
        mismatch.worst_and_sigma([1.0, float("nan")])


# ----------------------------------------------------------------------------
# Bias windows
# ----------------------------------------------------------------------------

NOMINAL = {"icp": 15e-6, "kick": 0.0, "drift": 0.0, "ripple": 0.0, "vset0": 0.252,
           "vset4": 0.350, "vset8": 0.448}


def test_bias_nominal_passes():
    assert mismatch.bias_faults(dict(NOMINAL), NOMINAL, 0.7, 1.0) == []


def test_bias_without_start_fails():
    seed = dict(NOMINAL, icp=0.1e-6)
    faults = mismatch.bias_faults(seed, NOMINAL, 0.7, 1.0)
    assert faults and "no start" in faults[0]


def test_bias_current_window_both_ways():
    for share, fails in ((0.86, True), (0.88, False), (1.18, False), (1.20, True)):
        seed = dict(NOMINAL, icp=15e-6 * share)
        assert bool(mismatch.bias_faults(seed, NOMINAL, 0.7, 1.0)) == fails, share


def test_bias_span_moves_bandwidth_against_current():
    # a half span 20% wide reads Kv 20% high, so the trim lowers the current
    seed = dict(NOMINAL, vset8=NOMINAL["vset4"] + 1.2 * 0.098)
    faults = mismatch.bias_faults(seed, NOMINAL, 0.7, 1.0)
    assert any("vset4 to vset8" in fault for fault in faults)
    seed = dict(NOMINAL, vset8=NOMINAL["vset4"] + 1.05 * 0.098)
    assert not any("span" in fault for fault in mismatch.bias_faults(seed, NOMINAL, 0.7, 1.0))


def test_bias_shift_window_at_the_middle_tap():
    step = 0.035 * 0.7
    for share, fails in ((0.6, True), (-0.6, True), (0.4, False), (-0.4, False)):
        shifted = {tap: NOMINAL[tap] + share * step for tap in ("vset0", "vset4", "vset8")}
        assert bool(mismatch.bias_faults(dict(NOMINAL, **shifted), NOMINAL, 0.7, 1.0)) == fails


def test_bias_start_is_judged_against_the_reference_law():
    # a tenth of VDD/(2R) with R = 15 kOhm at rfactor 1.2 is 1.85 uA at 0.665 V
    nominal = dict(NOMINAL, icp=1.8e-6)
    assert "no start" in mismatch.bias_faults(dict(nominal), nominal, 0.665, 1.2)[0]
    nominal = dict(NOMINAL, icp=1.9e-6)
    assert mismatch.bias_faults(dict(nominal), nominal, 0.665, 1.2) == []


def test_bias_taps_out_of_order_fail():
    seed = dict(NOMINAL, vset4=0.26, vset0=0.27)
    faults = mismatch.bias_faults(seed, NOMINAL, 0.7, 1.0)
    assert any("does not lie above" in fault for fault in faults)


def test_bias_against_a_nominal_that_did_not_start():
    stuck = dict(NOMINAL, kick=0.6)
    assert mismatch.bias_faults(dict(NOMINAL, icp=30e-6), stuck, 0.7, 1.0) == []
    assert mismatch.bias_faults(stuck, stuck, 0.7, 1.0) == ["start-up device still on"]


def test_bias_with_vset_swinging_fails():
    assert mismatch.bias_faults(dict(NOMINAL, ripple=0.2), NOMINAL, 0.7, 1.0)
    assert mismatch.bias_faults(dict(NOMINAL, ripple=0.5e-3), NOMINAL, 0.7, 1.0) == []


def test_window_swing():
    times = np.linspace(0, 10e-9, 1001)
    wave = 0.3 + 0.1 * np.sin(2 * np.pi * times / 2e-9)
    assert mismatch.window_swing(times, wave, 2e-9, 6e-9) == pytest.approx(0.2, rel=1e-3)
    assert mismatch.window_swing(times, np.full(1001, 0.3), 2e-9, 6e-9) == 0.0
    with pytest.raises(ValueError):
        mismatch.window_swing(times, wave, 9e-9, 12e-9)


def test_bias_start_up_left_on_fails():
    seed = dict(NOMINAL, kick=0.6)
    assert mismatch.bias_faults(seed, NOMINAL, 0.7, 1.0)


def test_bias_still_moving_fails_either_way():
    for drift, fails in ((0.003, True), (-0.003, True), (0.001, False)):
        assert bool(mismatch.bias_faults(dict(NOMINAL, drift=drift), NOMINAL, 0.7, 1.0)) == fails


def test_step_grid_covers_each_event():
    corners = [float(word[:-1]) * 1e-9 for word in mismatch.step_grid().split()[::2]]
    assert corners == sorted(corners)
    for event in mismatch.BIAS_EVENTS:
        assert any(abs(corner - event) < 1e-15 for corner in corners)
        assert any(abs(corner - event - 20e-9) < 1e-15 for corner in corners)


# ----------------------------------------------------------------------------
# Devices and offsets
# ----------------------------------------------------------------------------

CELLS = """
.subckt inner a b vss
Nq a b vss vss nmos_lvt l=20n nfin=2
+ asej=1e-16
Rr a b 1k
.ends
.subckt outer a b vdd vss
X1 a b vss inner
Xtwo b a vss inner
Np a b vdd vdd pmos_lvt l=20n nfin=1
.ends
"""


def test_ip_devices_flattens_the_hierarchy():
    cells = mismatch.subcircuits([CELLS])
    deck = "Ndrv a in 0 0 nmos_lvt l=20n nfin=4\nxdut a b vdd 0 outer\nrload a 0 1k\n"
    assert sorted(mismatch.ip_devices(deck, cells)) == \
        ["n.xdut.np", "n.xdut.x1.nq", "n.xdut.xtwo.nq"]


def test_subcircuits_refuse_an_open_cell():
    with pytest.raises(ValueError):
        mismatch.subcircuits([".subckt open a b\nNq a b 0 0 nmos_lvt\n"])


def test_offsets_are_fixed_and_of_the_right_sigma():
    names = [f"n.xdut.n{index}" for index in range(4000)]
    first = mismatch.offsets(3, names)
    assert first == mismatch.offsets(3, names)
    assert first["n.xdut.n7"] == mismatch.offsets(3, ["n.xdut.n7"])["n.xdut.n7"]
    assert first != mismatch.offsets(4, names)
    values = np.array(list(first.values()))
    assert np.std(values) == pytest.approx(15e-3, rel=0.05)
    assert abs(np.mean(values)) < 1e-3


def test_run_all_stops_at_the_first_failure():
    started = []

    def task(index):
        started.append(index)
        if index == 1:
            raise BenchError("run 1 failed")
        time.sleep(0.2)
        return index

    with pytest.raises(BenchError):
        mismatch.run_all([(task, index) for index in range(4)], 1)
    assert 3 not in started
    started.clear()
    assert mismatch.run_all([(task, index) for index in (0, 2, 3)], 2) == [0, 2, 3]


def test_gate_at_known_answer_and_missing_crossing():
    gate = np.linspace(0, 0.7, 701)
    current = 1e-6 * np.exp((gate - 0.25) / 0.05)
    assert mismatch.gate_at(gate, current, 1e-6) == pytest.approx(0.25, abs=1e-4)
    assert mismatch.gate_at(gate, 1e-6 * np.exp((gate - 0.235) / 0.05), 1e-6) == \
        pytest.approx(0.235, abs=1e-4)
    with pytest.raises(ValueError):
        mismatch.gate_at(gate, np.zeros(701), 1e-6)
    with pytest.raises(ValueError):
        mismatch.gate_at(gate, np.full(701, 1e-3), 1e-6)


def test_readback_must_match():
    values = {"n.xdut.na": 0.0123456, "n.xdut.nb": -0.004, "n.xdut.nc": 0.02}
    log = "\n".join(f"readback {name} {value:.6g}" for name, value in values.items())
    mismatch.check_readback(log, values)
    with pytest.raises(BenchError):
        mismatch.check_readback(log.replace("0.0123456", "0"), values)
    with pytest.raises(BenchError):
        mismatch.check_readback("", values)
    assert math.isclose(len(mismatch.alter_lines(values)), 3)
