# ============================================================================
# test_mismatch.py          measurements of the mismatch bench
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import mismatch                                 # noqa: E402
from simulation import BenchError               # noqa: E402

PERIOD = 1 / 7.5e9
RELEASE = 1.5e-9
DELAY = 85e-12
VDD = 0.7


# ----------------------------------------------------------------------------
# Divider periods
# ----------------------------------------------------------------------------

def divider_edges(moduli, late=None, period=PERIOD):
    """Output edges of a divider that counts moduli after the release.

    late = (index, periods) moves one edge later by that many input periods.
    """
    edges = [0.2e-9, RELEASE + moduli[0] * period + DELAY]
    for modulus in moduli:
        edges.append(edges[-1] + modulus * period)
    edges = np.array(edges)
    if late is not None:
        edges[late[0]] += late[1] * period
    return edges


def sequence_word(edges, words):
    """Word on the pins: the first until the first edge after release, then one a step."""
    after = edges[edges > RELEASE]

    def word(t):
        return words[min(int(np.count_nonzero(after < t)), len(words) - 1)]
    return word


def whole_check(edges, words, needed=None):
    return mismatch.division_check(edges, RELEASE, PERIOD, sequence_word(edges, words),
                                   range(19, 33), needed or len(mismatch.SEQUENCE) + 1)


def test_division_check_counts_right_sequence():
    words = list(mismatch.SEQUENCE)
    periods = [words[0], *words]
    check = whole_check(divider_edges(periods), words)
    assert check["errors"] == 0
    assert [expected for expected, _, _ in check["periods"]] == periods
    assert all(abs(measured - expected) < 1e-6 for expected, measured, _ in check["periods"])


def test_division_check_counts_both_periods_of_a_late_edge():
    words = list(mismatch.SEQUENCE)
    check = whole_check(divider_edges([words[0], *words], late=(6, 1.0)), words)
    assert check["wrong"] == 2
    assert check["errors"] == 2


def test_division_check_reads_a_quarter_period_as_wrong_either_way():
    words = list(mismatch.SEQUENCE)
    for shift in (0.3, -0.3):
        check = whole_check(divider_edges([words[0], *words], late=(9, shift)), words)
        assert check["wrong"] == 2
    check = whole_check(divider_edges([words[0], *words], late=(9, 0.2)), words)
    assert check["wrong"] == 0


def test_division_check_counts_a_missing_modulus_and_short_run():
    words = list(mismatch.SEQUENCE)[:-3]
    check = whole_check(divider_edges([words[0], *words]), words)
    assert check["wrong"] == 0
    assert check["missing"] == sorted(set(mismatch.SEQUENCE[-3:]))
    assert check["short"] == 3
    assert check["errors"] == 6


def test_division_check_at_twice_the_modulus():
    edges = divider_edges([38, 38, 38, 38])
    check = mismatch.division_check(edges, RELEASE, PERIOD, sequence_word(edges, [19] * 4),
                                    [19], 4)
    assert check["wrong"] == 4


def test_division_check_stops_at_the_periods_needed():
    edges = divider_edges([5] * 12)
    check = mismatch.division_check(edges, RELEASE, PERIOD, lambda t: 5, [5], 6)
    assert len(check["periods"]) == 6
    assert check["errors"] == 0


def test_division_check_fails_on_garbled_edges():
    word = lambda t: 19                                         # noqa: E731
    with pytest.raises(ValueError):
        mismatch.division_check([1e-9, float("nan"), 3e-9], RELEASE, PERIOD, word, [19], 1)
    with pytest.raises(ValueError):
        mismatch.division_check([3e-9, 2e-9, 4e-9], RELEASE, PERIOD, word, [19], 1)
    with pytest.raises(ValueError):
        mismatch.division_check([2e-9, 3e-9], RELEASE, 0.0, word, [19], 1)


def test_no_output_counts_every_period():
    check = mismatch.division_check([], RELEASE, PERIOD, lambda t: 19, range(19, 33), 15)
    assert check["errors"] == 14 + 15


def test_word_readers_decode_pins():
    times = np.linspace(0, 1e-9, 11)
    high, low = np.full(11, VDD), np.zeros(11)
    word = mismatch.whole_word_reader(times, [low, high, low, low, high, high], VDD)
    assert word(0.5e-9) == 16 + 16 + 2 + 1
    word = mismatch.whole_word_reader(times, [high, low, low, low, low, low], VDD)
    assert word(0.5e-9) == 32
    with pytest.raises(ValueError):
        word(2e-9)
    with pytest.raises(ValueError):
        mismatch.whole_word_reader(times, [low] * 5, VDD)
    front = mismatch.word_reader(times, [low, high], VDD, 4, (2, 1))
    assert front(0.5e-9) == 5
    front = mismatch.word_reader(times, [high, low], VDD, 4, (2, 1))
    assert front(0.5e-9) == 6


# ----------------------------------------------------------------------------
# Front timing and the pins
# ----------------------------------------------------------------------------

def front_pins(frequency):
    """Pin waveform of p0 and the expected edges of a front run."""
    release, schedule, edges, stop = mismatch.front_timing(frequency)
    points = mismatch.front_points(schedule)
    times = np.array([time for time, _ in points] + [stop])
    levels = np.array([VDD * bit for _, bit in points] + [VDD * points[-1][1]])
    return release, times, levels, np.array(edges), stop


@pytest.mark.parametrize("frequency", [7.5e9, 11.06e9, 13.8e9])
def test_front_sequence_on_the_expected_edges(frequency):
    release, times, levels, edges, stop = front_pins(frequency)
    word = mismatch.word_reader(times, [np.zeros(times.size), levels], VDD, 4, (2, 1))
    check = mismatch.division_check(edges, release, 1 / frequency, word, mismatch.FRONT_MODULI,
                                    len(mismatch.P0_SEQUENCE))
    assert check["errors"] == 0
    assert [expected for expected, _, _ in check["periods"]] == \
        [4 + bit for bit in mismatch.P0_SEQUENCE]
    assert stop > edges[-1]


@pytest.mark.parametrize("frequency", [7.5e9, 13.8e9])
def test_front_pins_change_halfway_between_edges(frequency):
    release, schedule, edges, _ = mismatch.front_timing(frequency)
    changes = [time for time, _ in schedule[1:]]
    marks = [release, *edges]
    for index, time in enumerate(changes):
        assert marks[index] < time < marks[index + 1]
        assert min(time - marks[index], marks[index + 1] - time) >= 1.5 / frequency


def test_front_catches_a_cell_that_never_swallows():
    frequency = 7.5e9
    release, times, levels, edges, _ = front_pins(frequency)
    periods = np.full(len(mismatch.P0_SEQUENCE), 4)
    wrong = np.concatenate(([edges[0]], edges[0] + np.cumsum(periods) / frequency))
    word = mismatch.word_reader(times, [np.zeros(times.size), levels], VDD, 4, (2, 1))
    check = mismatch.division_check(wrong, release, 1 / frequency, word, mismatch.FRONT_MODULI,
                                    len(mismatch.P0_SEQUENCE))
    # the edges come early, so the register takes some words late, and every
    # period that was set to 5 and read at 4 counts
    bad = [(expected, measured) for expected, measured, wrong in check["periods"] if wrong]
    assert len(bad) >= 3
    assert all(expected == 5 and measured == pytest.approx(4.0) for expected, measured in bad)


def test_register_state_holds_the_bits():
    state = mismatch.register_state({0: 1, 1: 0}, VDD)
    assert state["xmmd.p0reg"] == VDD and state["xmmd.xr0.sstore"] == 0.0
    assert state["xmmd.p1reg"] == 0.0 and state["xmmd.xr1.sstore"] == VDD
    assert state["xmmd.xr0.mstore"] == VDD and state["xmmd.xr1.mout"] == VDD


def test_logic_source_levels():
    assert mismatch.logic_source("en", [(0.0, 0)]) == "ven src_en 0 0"
    line = mismatch.logic_source("tap2", [(0.0, 1), (20e-9, 0), (28e-9, 0)])
    assert line == "vtap2 src_tap2 0 pwl(0 0 5e-09 {vdd} 2e-08 {vdd} 2.002e-08 0)"


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def test_window_average_and_swing():
    times = np.linspace(0, 10e-9, 1001)
    ramp = times / 10e-9
    assert mismatch.window_average(times, ramp, 2e-9, 4e-9) == pytest.approx(0.3, rel=1e-9)
    wave = 0.3 + 0.1 * np.sin(2 * np.pi * times / 2e-9)
    assert mismatch.window_swing(times, wave, 2e-9, 6e-9) == pytest.approx(0.2, rel=1e-3)
    assert mismatch.window_swing(times, np.full(1001, 0.3), 2e-9, 6e-9) == 0.0
    with pytest.raises(ValueError):
        mismatch.window_average(times, ramp, 9e-9, 11e-9)
    with pytest.raises(ValueError):
        mismatch.window_average(times, ramp, 4e-9, 2e-9)
    with pytest.raises(ValueError):
        mismatch.window_swing(times, wave, 9e-9, 12e-9)
    garbled = ramp.copy()
    garbled[500] = float("nan")
    with pytest.raises(ValueError):
        mismatch.window_average(times, garbled, 2e-9, 4e-9)


def test_window_ripple_about_the_trend():
    times = np.linspace(0, 4e-9, 4001)
    ramp = 0.25 + 0.5e6 * times
    assert mismatch.window_ripple(times, ramp, 2e-9, 3.5e-9) == pytest.approx(0.0, abs=1e-9)
    swinging = ramp + 0.05 * np.sin(2 * np.pi * times / 0.4e-9)
    assert mismatch.window_ripple(times, swinging, 2e-9, 3.5e-9) == pytest.approx(0.1, rel=0.15)
    assert mismatch.window_swing(times, ramp, 2e-9, 3.5e-9) == pytest.approx(0.75e-3, rel=1e-6)
    with pytest.raises(ValueError):
        mismatch.window_ripple(times, ramp, 3e-9, 5e-9)
    with pytest.raises(ValueError):
        mismatch.window_ripple(times, ramp[:-1], 2e-9, 3e-9)


def test_rising_finds_crossings_or_none():
    times = np.linspace(0, 1e-9, 1001)
    wave = np.where((times % 0.25e-9) < 0.125e-9, 0.0, VDD)
    edges = mismatch.rising(times, wave, 0.5 * VDD)
    assert edges.size == 4
    assert edges[1] - edges[0] == pytest.approx(0.25e-9, rel=1e-2)
    assert mismatch.rising(times, np.full(1001, VDD), 0.5 * VDD).size == 0
    with pytest.raises(ValueError):
        mismatch.rising(times, wave[:-1], 0.5 * VDD)


def test_half_swing_of_a_latch_pair():
    times = np.linspace(0, 2e-9, 2001)
    plus = 0.55 + 0.15 * np.sin(2 * np.pi * times / 0.27e-9)
    minus = 0.55 - 0.15 * np.sin(2 * np.pi * times / 0.27e-9)
    assert mismatch.half_swing(times, plus, minus, 0.5e-9, 2e-9) == pytest.approx(0.3, rel=1e-3)
    assert mismatch.half_swing(times, minus, plus, 0.5e-9, 2e-9) == pytest.approx(0.3, rel=1e-3)
    stuck = np.full(2001, 0.4)
    assert mismatch.half_swing(times, stuck, stuck + 0.1, 0.5e-9, 2e-9) == 0.0
    with pytest.raises(ValueError):
        mismatch.half_swing(times, plus[:-5], minus, 0.5e-9, 2e-9)


def test_ring_frequency_known_answer():
    times = np.linspace(0, 1.2e-9, 12001)
    frequency = 11.06e9
    wave = VDD * (np.sin(2 * np.pi * frequency * times) > 0)
    assert mismatch.ring_frequency(times, wave, 0.5 * VDD) == pytest.approx(frequency, rel=2e-3)
    with pytest.raises(ValueError):
        mismatch.ring_frequency(times, wave, 0.5 * VDD, skip=1.0e-9)


# ----------------------------------------------------------------------------
# Bias windows
# ----------------------------------------------------------------------------

TAPS = [0.252 + 0.0245 * tap for tap in range(9)]
NOMINAL = {"icp": 15e-6, "kick": 0.01, "drift": 0.0, "ripple": 0.0, "taps": TAPS,
           "compliance": 0.7}
SETTING = {"vdd": VDD, "corner": "tt", "rfactor": 1.0}


def seed(**changes):
    return dict(NOMINAL, **changes)


def faults(result, setting=SETTING):
    return mismatch.bias_windows(result, NOMINAL, setting)[1]


def test_bias_nominal_passes():
    assert faults(seed()) == []


def test_bias_without_start_fails_alone():
    found = faults(seed(icp=0.1e-6))
    assert len(found) == 1 and "no start" in found[0]


def test_bias_start_is_judged_against_the_reference_law():
    # a tenth of VDD/(2R) with R = 15 kOhm at rfactor 1.2 is 1.85 uA at 0.665 V
    assert mismatch.start_faults(seed(icp=1.8e-6), 0.665, 1.2)[0].startswith("no start")
    assert mismatch.start_faults(seed(icp=1.9e-6), 0.665, 1.2) == []


def test_bias_start_faults():
    assert mismatch.start_faults(seed(kick=0.6), VDD, 1.0) == ["start-up device still on"]
    for drift, fails in ((0.003, True), (-0.003, True), (0.001, False)):
        assert bool(mismatch.start_faults(seed(drift=drift), VDD, 1.0)) == fails
    assert mismatch.start_faults(seed(ripple=1.2e-3), VDD, 1.0)
    assert mismatch.start_faults(seed(ripple=0.8e-3), VDD, 1.0) == []


def test_loop_gain_of_reference_and_spans():
    assert mismatch.loop_gain(seed(icp=16.5e-6), NOMINAL) == pytest.approx([1.1, 1.1])
    long_low = TAPS[:4] + [TAPS[0] + 1.2 * (TAPS[4] - TAPS[0]) + 0.0245 * k for k in range(5)]
    gains = mismatch.loop_gain(seed(taps=long_low), NOMINAL)
    assert gains == pytest.approx([1 / 1.2, 1.0], rel=1e-9)
    flipped = [TAPS[8] - TAPS[tap] + TAPS[0] for tap in range(9)]
    assert mismatch.loop_gain(seed(taps=flipped), NOMINAL) == [float("inf"), float("inf")]


def test_bandwidth_room_at_each_corner():
    assert mismatch.bandwidth_range([0.9, 1.1], "tt") == pytest.approx((3.469e6 * 0.9,
                                                                        4.074e6 * 1.1))
    assert mismatch.bandwidth_range([1.1, 0.9], "tt") == pytest.approx((3.469e6 * 0.9,
                                                                        4.074e6 * 1.1))
    # the pump reference 14% low leaves tt under 3 MHz and ff inside
    low = seed(icp=15e-6 * 0.86)
    assert any("bandwidth" in fault for fault in faults(low))
    assert faults(low, dict(SETTING, corner="ff")) == []
    assert faults(seed(icp=15e-6 * 0.87)) == []
    # and 23% high passes tt but not ff
    high = seed(icp=15e-6 * 1.21)
    assert faults(high) == []
    assert any("bandwidth" in fault for fault in faults(high, dict(SETTING, corner="ff")))
    assert faults(seed(icp=30e-6)) and faults(seed(icp=7.5e-6))


def test_bandwidth_from_a_span_against_the_reference():
    # a half span 20% long reads Kv 20% high, so the trim lowers the current
    long_high = TAPS[:5] + [TAPS[4] + 1.2 * 0.0245 * k for k in range(1, 5)]
    assert any("bandwidth" in fault for fault in faults(seed(taps=long_high)))
    short_high = TAPS[:5] + [TAPS[4] + 0.9 * 0.0245 * k for k in range(1, 5)]
    assert faults(seed(taps=short_high)) == []
    assert any("bandwidth" in fault for fault in faults(seed(taps=short_high, icp=18e-6)))


def test_tap_errors_against_the_counted_line():
    assert mismatch.tap_errors(TAPS) == pytest.approx([0.0] * 9, abs=1e-12)
    shifted = [voltage + 0.030 for voltage in TAPS]
    assert mismatch.tap_errors(shifted) == pytest.approx([0.0] * 9, abs=1e-12)
    bowed = list(TAPS)
    bowed[6] += 0.010
    errors = mismatch.tap_errors(bowed)
    assert errors[6] == pytest.approx(0.010) and errors[5] == 0.0 and errors[7] == 0.0
    # one pair serves the upper taps: its offset is seen at 5 to 7 but cancels at 8
    upper = [voltage + (0.020 if tap > 4 else 0.0) for tap, voltage in enumerate(TAPS)]
    assert mismatch.tap_errors(upper)[5] == pytest.approx(0.015)
    with pytest.raises(ValueError):
        mismatch.tap_errors(TAPS[:8])
    with pytest.raises(ValueError):
        mismatch.tap_errors(TAPS[:8] + [float("nan")])


def test_tap_window_is_half_a_tap_either_way():
    step = 0.035 * VDD
    for share, fails in ((0.52, True), (-0.52, True), (0.48, False), (-0.48, False)):
        taps = list(TAPS)
        taps[2] += share * step
        assert bool(faults(seed(taps=taps))) == fails, share
    common = [voltage - 0.060 for voltage in TAPS]
    assert faults(seed(taps=common)) == []


def test_compliance_change_worst_of_either_side_and_end():
    middle = (15e-6, 15e-6)
    cases = [((14.4e-6, 15e-6), middle, (15e-6, 15e-6)),
             ((15e-6, 15e-6), middle, (15e-6, 15.6e-6))]
    for currents in cases:
        assert mismatch.compliance_change(currents) == pytest.approx(4.0)
    assert mismatch.compliance_change([middle, middle, (15.15e-6, 14.85e-6)]) == \
        pytest.approx(1.0)
    with pytest.raises(ValueError):
        mismatch.compliance_change([middle, (0.0, 15e-6), middle])
    with pytest.raises(ValueError):
        mismatch.compliance_change([middle, (float("nan"), 15e-6), middle])
    assert any("pump current" in fault for fault in faults(seed(compliance=2.5)))
    assert faults(seed(compliance=1.9)) == []


def test_seed_trim_follows_the_counted_span():
    assert mismatch.seed_trim(seed(), NOMINAL) == 8
    long = [TAPS[0] + 1.1 * (voltage - TAPS[0]) for voltage in TAPS]
    assert mismatch.seed_trim(seed(taps=long), NOMINAL) == 5
    short = [TAPS[0] + 0.8 * (voltage - TAPS[0]) for voltage in TAPS]
    assert mismatch.seed_trim(seed(taps=short), NOMINAL) == 15
    flipped = [TAPS[8] - TAPS[tap] + TAPS[0] for tap in range(9)]
    assert mismatch.seed_trim(seed(taps=flipped), NOMINAL) == 15


# ----------------------------------------------------------------------------
# Pump and detector
# ----------------------------------------------------------------------------

def test_updn_offset_sign_and_size():
    assert mismatch.updn_offset_pct(15.3e-6, 15.0e-6) == pytest.approx(200 * 0.3 / 30.3)
    assert mismatch.updn_offset_pct(15.0e-6, 15.3e-6) == pytest.approx(-200 * 0.3 / 30.3)
    with pytest.raises(ValueError):
        mismatch.updn_offset_pct(15e-6, -15e-6)
    with pytest.raises(ValueError):
        mismatch.updn_offset_pct(float("nan"), 15e-6)


def pulses(up_width, down_width, up_late=0.0):
    """Gate pairs of the pump with pulses at each reference edge of the detector run."""
    times = np.arange(0, mismatch.pfd_stop(), 0.5e-12)
    up = np.zeros(times.size)
    down = np.zeros(times.size)
    for index in range(mismatch.PFD_EDGES):
        edge = mismatch.PFD_FIRST + index * mismatch.PFD_PERIOD + 10e-12
        up[(times >= edge + up_late) & (times < edge + up_late + up_width)] = VDD
        down[(times >= edge) & (times < edge + down_width)] = VDD
    return times, up, VDD - up, down, VDD - down


def test_pulse_widths_known_answer():
    widths = mismatch.pulse_widths(*pulses(60e-12, 50e-12))
    assert len(widths) == mismatch.PFD_EDGES - 1
    for up, down in widths:
        assert up == pytest.approx(60e-12, abs=1e-12)
        assert down == pytest.approx(50e-12, abs=1e-12)
    times, up, upb, down, downb = pulses(60e-12, 50e-12)
    with pytest.raises(ValueError):
        mismatch.pulse_widths(times, up * 0, upb * 0 + VDD, down, downb)


def test_static_offset_on_the_side_of_its_crossing():
    # equal currents: a 10 ps longer up pulse is met by the divider 10 ps early
    assert mismatch.static_offset([(60e-12, 50e-12)] * 2, 15e-6, 15e-6) == \
        pytest.approx(-10e-12)
    assert mismatch.static_offset([(50e-12, 60e-12)] * 2, 15e-6, 15e-6) == \
        pytest.approx(10e-12)
    # up 30 uA, down 15 uA over equal pulses: the excess charge is taken up on the down side
    assert mismatch.static_offset([(50e-12, 50e-12)] * 2, 30e-6, 15e-6) == \
        pytest.approx(-50e-12)
    # up 10 uA, down 20 uA: the divider comes late, on the up side
    assert mismatch.static_offset([(50e-12, 50e-12)] * 2, 10e-6, 20e-6) == \
        pytest.approx(50e-12)


def test_static_offset_needs_settled_comparisons_and_currents():
    with pytest.raises(ValueError):
        mismatch.static_offset([(60e-12, 50e-12), (61e-12, 50e-12)], 15e-6, 15e-6)
    with pytest.raises(ValueError):
        mismatch.static_offset([(60e-12, 50e-12)], 15e-6, 15e-6)
    with pytest.raises(ValueError):
        mismatch.static_offset([(60e-12, 50e-12)] * 2, 15e-6, 0.0)
    with pytest.raises(ValueError):
        mismatch.static_offset([(60e-12, float("nan"))] * 2, 15e-6, 15e-6)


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
# Devices, nodes and offsets
# ----------------------------------------------------------------------------

CELLS = """
.subckt inner a b vss
Nq a b mid vss nmos_lvt l=20n nfin=2
+ asej=1e-16
Rr mid vss 1k
.ends
.subckt outer a b vdd vss
X1 a b vss inner
Xtwo b a vss inner
Np a b vdd vdd pmos_lvt l=20n nfin=1   $ a comment with $ signs
.ends
"""

DECK = """vsup vdd 0 {vdd}
Ndrv a in 0 0 nmos_lvt l=20n nfin=4
xdut a b vdd 0 outer
rload a 0 1k
.if (pick < 0.5)
vin in 0 0
.else
xring in b vdd 0 outer
.endif
"""


def test_ip_devices_flattens_the_hierarchy():
    cells = mismatch.subcircuits([CELLS])
    lines = mismatch.top_lines(DECK, {"pick": 0})
    assert sorted(mismatch.ip_devices(lines, cells)) == \
        ["n.xdut.np", "n.xdut.x1.nq", "n.xdut.xtwo.nq"]
    lines = mismatch.top_lines(DECK, {"pick": 1})
    assert len(mismatch.ip_devices(lines, cells)) == 6


def test_deck_nodes_map_ports_and_leave_out_driven_nodes():
    cells = mismatch.subcircuits([CELLS])
    nodes, driven = mismatch.deck_nodes(mismatch.top_lines(DECK, {"pick": 0}), cells)
    assert nodes == {"a", "b", "xdut.x1.mid", "xdut.xtwo.mid"}
    assert driven == {"vdd", "in"}


def test_netlist_parsing_refuses_broken_text():
    with pytest.raises(ValueError):
        mismatch.subcircuits([".subckt open a b\nNq a b 0 0 nmos_lvt\n"])
    with pytest.raises(ValueError):
        mismatch.active_lines(".if (pick < 0.5)\nr1 a 0 1k\n", {"pick": 0})
    with pytest.raises(ValueError):
        mismatch.deck_nodes(["xdut a b outer"], mismatch.subcircuits([CELLS]))


def stub_cells():
    """Leaf cells with one transistor each, under the names of the kit's netlists."""
    ports = {"div23_cml": "in swallow swallowb rst ncml outp outn vdd vss",
             "cml2cmos": "inp inn out vdd vss",
             "div23_tspc": "clk modin p enable rst fout modout vdd vss",
             "mmd_ctrl": "modout2 p0reg modout5 extreg fout3 rst rstd swallow swallowb modin4 "
                         "out cnt8 vdd vss",
             "mmd_dff": "d clk q vdd vss",
             "bias": "en tap3 tap2 tap1 tap0 icp_ref ncml vset vdd vss",
             "cp": "up upb dn dnb vctrl icp_ref trim3 trim2 trim1 trim0 en vdd vss",
             "pfd": "ref div rst up upb dn dnb vdd vss",
             "vco": "vctrl band4 band3 band2 band1 band0 out vdd vss",
             "buf": "in out vdd vss"}
    return "\n".join(f".subckt {cell} {pins}\nNone {pins.split()[0]} vdd vss vss nmos_lvt\n.ends"
                     for cell, pins in ports.items())


def test_front_and_bias_devices_carry_the_whole_dividers_names():
    texts = [stub_cells(), (ROOT / "spice/mmd.sp").read_text()]
    names = {}
    for part, harness in (("bias", "mismatch_bias.sp"), ("front", "mismatch_div.sp"),
                          ("whole", "mismatch_whole.sp")):
        text = (ROOT / "benches" / harness).read_text()
        cells = mismatch.subcircuits([*texts, text], {"pick": 0})
        names[part] = mismatch.ip_devices(mismatch.top_lines(text, {"pick": 0}), cells)
    front = [name for name in names["front"] if name.startswith("n.xmmd.")]
    assert sorted(front) == ["n.xmmd.x1.none", "n.xmmd.x2.none", "n.xmmd.x3.none",
                             "n.xmmd.x7.none", "n.xmmd.xr0.none", "n.xmmd.xr1.none"]
    assert set(front) <= set(names["whole"])
    assert [name for name in names["bias"] if name.startswith("n.xmmd.")] == ["n.xmmd.x1.none"]
    assert "n.xbias.none" in names["front"] and "n.xbias.none" in names["whole"]


def test_offsets_are_fixed_keyed_by_name_and_of_the_right_sigma():
    names = [f"n.xdut.n{index}" for index in range(4000)]
    first = mismatch.offsets(3, names)
    assert first == mismatch.offsets(3, names)
    assert first["n.xdut.n7"] == mismatch.offsets(3, ["n.xdut.n7"])["n.xdut.n7"]
    assert first != mismatch.offsets(4, names)
    values = np.array(list(first.values()))
    assert np.std(values) == pytest.approx(15e-3, rel=0.05)
    assert abs(np.mean(values)) < 1e-3


def test_seed_list():
    assert mismatch.seed_list("0-19") == list(range(20))
    assert mismatch.seed_list("2,3,7-9") == [2, 3, 7, 8, 9]
    for text in ("20", "3,3", "5-4x", ""):
        with pytest.raises((BenchError, ValueError)):
            mismatch.seed_list(text)


def test_readback_must_match():
    values = {"n.xdut.na": 0.0123456, "n.xdut.nb": -0.004, "n.xdut.nc": 0.02}
    log = "\n".join(f"readback {name} {value:.6g}" for name, value in values.items())
    mismatch.check_readback(log, values)
    with pytest.raises(BenchError):
        mismatch.check_readback(log.replace("0.0123456", "0"), values)
    with pytest.raises(BenchError):
        mismatch.check_readback("", values)
    assert len(mismatch.alter_lines(values)) == 3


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


def test_state_lines_and_readback():
    lines = mismatch.state_lines("ic", {"b": 0.2, "a": 0.1, "c": 0.3, "d": 0.4, "e": 0.5})
    assert lines == [".ic v(a)=0.100000 v(b)=0.200000 v(c)=0.300000 v(d)=0.400000",
                     ".ic v(e)=0.500000"]
    log = "state a 0.1\nstate b 0.25\n"
    assert mismatch.read_state(log, ["a", "b"], "run") == {"a": 0.1, "b": 0.25}
    with pytest.raises(BenchError):
        mismatch.read_state(log, ["a", "b", "c"], "run")


# ----------------------------------------------------------------------------
# Bias and pump schedules
# ----------------------------------------------------------------------------

def test_tap_windows_read_every_tap_at_the_end_of_its_dwell():
    windows = mismatch.tap_windows()
    assert [tap for tap, _ in windows] == [4, 0, 1, 2, 3, 4, 5, 6, 7, 8, 4]
    starts = [time for time, _ in mismatch.BIAS_TAPS] + [mismatch.BIAS_STOP]
    for (tap, (start, stop)), begin, end in zip(windows, starts, starts[1:]):
        assert stop == pytest.approx(end) and start > begin + 2e-9


def test_pump_schedule_and_sources():
    taps = [0.25 + 0.025 * tap for tap in range(9)]
    dwells = mismatch.pump_schedule(taps)
    assert [(tap, side) for _, tap, side in dwells] == \
        [(0, "up"), (0, "dn"), (4, "up"), (4, "dn"), (8, "up"), (8, "dn")]
    lines = mismatch.pump_sources(taps, 5)
    control = next(line for line in lines if line.startswith("vctrl"))
    assert "0.250000" in control and "0.350000" in control and "0.450000" in control
    assert "vtrim2 src_trim2 0 {vdd}" in lines and "vtrim0 src_trim0 0 {vdd}" in lines
    assert "vtrim3 src_trim3 0 0" in lines
    up = next(line for line in lines if line.startswith("vup "))
    assert up.startswith("vup src_up 0 pwl(0 {vdd}")


# ----------------------------------------------------------------------------
# Front start and report
# ----------------------------------------------------------------------------

def test_front_start_takes_the_seeds_bias_nodes():
    setting = {"front_state": {"xbias.vp": 0.30, "ncml": 0.46, "xmmd.f1": 0.7}}
    state = mismatch.front_start(setting, {"xbias.vp": 0.25, "ncml": 0.40, "vctrl": 0.35})
    assert state == {"xbias.vp": 0.25, "ncml": 0.40, "xmmd.f1": 0.7}
    assert setting["front_state"]["ncml"] == 0.46
    with pytest.raises(BenchError):
        mismatch.front_start(setting, {"xbias.kick": 0.1})


def front_check(errors):
    periods = [(4, 4.0, False)] * (6 - errors) + [(5, 4.0, True)] * errors
    return {"periods": periods, "wrong": errors, "missing": [], "short": 0, "errors": errors,
            "swings": {"clock": 0.25}, "ncml": 0.46}


def report_setting():
    return {"vdd": VDD, "corner": "tt", "rfactor": 1.0, "top": 11.06e9, "cpu": {},
            "devices": {"front": ["n.xmmd.x1.na", "n.xmmd.x1.nb"]}}


def report_results(count):
    results = []
    for index in range(count):
        faults = ["bandwidth"] if index % 4 == 1 else []
        front = {"top": front_check(0), "slow": front_check(1 if index == 2 else 0)}
        results.append({"seed": index, "drawn": {"n.xbias.na": 0.01 * (index % 3 - 1)},
                        "faults": faults, "pump": 0.5 * index - 3, "pfd": {"static": 1e-12},
                        "front": front})
    return results


def test_report_prints_the_rows_figures_for_all_seeds(capsys):
    nominal = dict(NOMINAL, pump=0.1, pfd={"static": 0.5e-12},
                   front={"top": front_check(0), "slow": front_check(0)})
    mismatch.report(report_setting(), nominal, report_results(mismatch.SEEDS), False, True)
    printed = capsys.readouterr().out
    assert "15 mV sigma on every IP transistor instance (DELVTRAND)" in printed
    assert "sigma_mv = 15\n" in printed
    assert "bias_failures = 5\n" in printed
    assert "div_errors_top = 0\n" in printed and "div_errors_slow = 1\n" in printed
    assert "div_failing_seeds = 1\n" in printed and "div_errors = 1\n" in printed
    assert "pump_offset_worst_pct = 6.500\n" in printed
    assert "cpu_s = " in printed


def test_report_of_some_seeds_prints_no_figure(capsys):
    nominal = dict(NOMINAL, pump=0.1, pfd={"static": 0.5e-12},
                   front={"top": front_check(0), "slow": front_check(0)})
    mismatch.report(report_setting(), nominal, report_results(3), False, False)
    printed = capsys.readouterr().out
    assert "no figures" in printed and "cpu_s = " in printed
    assert "div_errors =" not in printed and "bias_failures =" not in printed


def test_seed_line_prints_every_windows_figures(capsys):
    result = seed(icp=16e-6, kick=0.005, drift=1e-4, ripple=0.2e-3, trim=7, pump=1.5,
                  pfd={"static": -2e-12}, front={"top": front_check(0), "slow": front_check(2)})
    result.update(seed=4)
    result["figures"], result["faults"] = mismatch.bias_windows(result, NOMINAL, SETTING)
    mismatch.report_seed(report_setting(), result, NOMINAL)
    line = capsys.readouterr().out.splitlines()[0]
    for text in ("pump reference 16.000 uA (+6.7%)", "start-up device 5 mV", "settling +0.01%",
                 "vset ripple 0.20 mV", "loop gain +6.7% +6.7%", "bandwidth 3.70 to 4.35 MHz",
                 "worst tap", "compliance 0.70%", "trim 7", "pump offset +1.50%",
                 "static offset -2.0 ps", "bias passes"):
        assert text in line
