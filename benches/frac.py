#!/usr/bin/env python3
# ============================================================================
# frac.py                   closed-loop lock on a fractional channel
# ============================================================================

import argparse
import json
import re
import sys
from collections import Counter
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(1, str(ROOT))
sys.path.insert(1, str(ROOT / "benches"))

import loop                             # noqa: E402
import loop_deck as deck                # noqa: E402
from model import lock                  # noqa: E402
from simulation import (BenchError, corner_setting, print_netlists, read_waves,   # noqa: E402
                        report_cpu, simulate)

N_INT          = 26
FRACTION       = 0x5A5A     # 23130, presents every modulus from 25 to 28 within 200 cycles
FRACTION_STEPS = 65536
MODULUS_LOW    = N_INT - 1
MODULUS_HIGH   = N_INT + 2
SETTLE_REFS    = 300        # reference cycles after release, before the lock window
WINDOW_REFS    = 100        # reference cycles of the lock window
MODULATOR_REF  = 2          # reference edge whose flop releases the modulator
SYNC_EDGES     = 2          # divider edges through the modulator's reset synchroniser
LEAD_EDGES     = 4          # divider edges from the modulator's own release to the hold
PIPELINE_HOLD  = 2          # periods after release that repeat the word held in rst
PHASE_LIMIT    = 1.0        # ppm, ring phase from the moduli against the integrated law
PINS           = ("p4", "p3", "p2", "p1", "p0", "ext")
MODULATOR      = "spice/mash11_cosim.sp"
IMAGE          = "build/rtl/mash11.vvp"
LOCKED_REFS    = 10         # compared cycles of the transistor run in lock
PRECLOCK_FIRST = 0.3e-9     # s, first pre-clock edge, while the modulator is in reset
PRECLOCK_STEP  = 0.45e-9    # s, between pre-clock edges
PRECLOCK_HIGH  = 0.2e-9     # s, high time of each pre-clock pulse
MASH_RELEASE   = 0.5e-9     # s, modulator reset released after the first pre-clock edge
WORD_DELAY     = 2e-9       # s, divider edge to the reading of the word that it clocked out
MAX_EDGES      = 7          # pre-clock edges whose words settle before the release
FREQUENCY      = "v(xpll.xvco_mmd.freq)"
MODULUS        = "v(xpll.xvco_mmd.modulus)"
EXCESS         = "v(xpll.xvco_mmd.excess)"
PSI            = "v(xpll.xvco_mmd.psi)"
EDGE_FOCUS     = 20         # width of the step limiter ahead of each edge of div
SETTLE_STEP    = 20e-12     # s, largest step of the settling run, as 50 ps stopped at tt

# The sampled model of the centred loop at the typical corner, started half a
# tap from the lock voltage, holds the mean over the last 100 cycles within
# the fractional row's 100 ppm from cycle 259, and within 10 ppm from cycle
# 402, where the modulator's own wander is counted in full. SETTLE_REFS and
# WINDOW_REFS add up to 400 cycles.


def channel_n():
    return N_INT + FRACTION / FRACTION_STEPS


# ----------------------------------------------------------------------------
# Modulator
# ----------------------------------------------------------------------------

def mash_sequence(n_int, fraction, count):
    """Moduli of the MASH 1-1 from reset, as the logic presents them."""
    if not 0 <= fraction < FRACTION_STEPS:
        raise ValueError(f"fraction {fraction} is outside 0 to {FRACTION_STEPS - 1}")
    first, second, carry_last = 0, 0, 0
    moduli = []
    for _ in range(count):
        first += fraction
        carry_first, first = divmod(first, FRACTION_STEPS)
        second += first
        carry_second, second = divmod(second, FRACTION_STEPS)
        moduli.append(n_int + carry_first + carry_second - carry_last)
        carry_last = carry_second
    return moduli


def sequence_mismatches(moduli, reference):
    """Least count of differences from any slice of reference, and its offset."""
    moduli = list(moduli)
    if not moduli or len(reference) < len(moduli):
        raise ValueError("reference sequence is shorter than the moduli")
    best = None
    for offset in range(len(reference) - len(moduli) + 1):
        wrong = sum(a != b for a, b in zip(moduli, reference[offset:]))
        if best is None or wrong < best[0]:
            best = (wrong, offset)
    return best


def modulator_netlist(setting):
    """Copy of the modulator with the image path written out, as signoff would."""
    image = ROOT / IMAGE
    source = ROOT / MODULATOR
    if not image.is_file():
        raise BenchError(f"{image} does not exist (make rtl)")
    if image.stat().st_mtime < (ROOT / "rtl/mash11.sv").stat().st_mtime:
        raise BenchError(f"{image} is older than rtl/mash11.sv (make rtl)")

    # ngspice hands the path to Icarus in lower case
    if str(image) != str(image).lower():
        raise BenchError(f"{image} has upper-case letters, which d_cosim loses")
    text, count = re.subn(r'sim_args=\["\$ROOT/', f'sim_args=["{ROOT}/', source.read_text())
    if count != 1:
        raise BenchError(f"{source} has {count} image paths under $ROOT, one expected")
    path = setting["dir"] / "mash11_cosim.sp"
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def moduli_at(times, modulus, instants):
    """Whole moduli read from the stand-in's modulus node at each instant."""
    times, modulus = lock.checked_waveform(times, modulus)
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0 or instants.min() < times[0] or instants.max() > times[-1]:
        raise ValueError("modulus instants fall outside the waveform")
    values = np.interp(instants, times, modulus)
    whole = np.rint(values)
    if (np.abs(values - whole) > 0.05).any():
        raise ValueError("the modulus node lies between whole values at a divider edge")
    return whole.astype(int)


def mean_frequency(times, frequency, start, stop):
    """Mean of a frequency waveform over start to stop, the phase gained over the time."""
    times, frequency = lock.checked_waveform(times, frequency)
    if not (times[0] <= start < stop <= times[-1]):
        raise ValueError("frequency window falls outside the waveform")
    inside = (times > start) & (times < stop)
    points = np.concatenate(([start], times[inside], [stop]))
    values = np.interp(points, times, frequency)
    return float(np.trapezoid(values, points) / (stop - start))


def count_edges(times, excess, after):
    """Times after an instant where the stand-in's ring phase reaches the sum of its moduli."""
    times, excess = lock.checked_waveform(times, excess)
    keep = times > after
    return lock.rising_edges(times[keep], excess[keep], 0.0)


def count_edges_before(count_edges, out_edges):
    """The stand-in's count edge that launched each output edge."""
    index = np.searchsorted(count_edges, out_edges) - 1
    if (index < 0).any():
        raise ValueError("an output edge has no count edge before it")
    found = count_edges[index]
    lag = out_edges - found
    if (lag > 0.5 / deck.F_REF).any():
        raise ValueError(f"an output edge lags its count edge by {lag.max() * 1e12:.0f} ps")
    return found


def error_ppm(measured, target):
    """Frequency error, positive when fast."""
    if not (np.isfinite(measured) and np.isfinite(target) and target > 0):
        raise ValueError("frequencies must be finite and the target positive")
    return (measured / target - 1.0) * 1e6


# ----------------------------------------------------------------------------
# Ring law and divider at the channel
# ----------------------------------------------------------------------------

def ring_law(setting, codes, target):
    """Stand-in law about the channel's lock voltage, scaled to the divider's load."""
    law, divider, voltages, frequencies = loop.ring_law(setting, set(), codes, target, N_INT)
    for voltage, frequency in zip(voltages, frequencies):
        print(f"law: ring {frequency / 1e9:.5f} GHz at {voltage:.4f} V")
    print(f"divider: ring {divider['frequency'] / 1e9:.5f} GHz at {codes['voltage']:.4f} V "
          f"with the whole divider at N = {N_INT}")
    print(f"divider: counts {divider['counts']}, delay {divider['delay'] * 1e12:.1f} ps")
    if any(count != N_INT for count in divider["counts"]):
        raise BenchError(f"the divider counts {divider['counts']}, not {N_INT}")
    return law


def standin_check(setting, law):
    """Two stand-ins at N_INT and the lock voltage, the second moved by CHECK_PPM."""
    moved = dict(law, f0=law["f0"] * (1 + deck.CHECK_PPM * 1e-6))
    waves_path = setting["dir"] / "standin_waves.txt"
    waves_path.unlink(missing_ok=True)
    text = deck.standin_deck(ROOT, setting["header"], [law, moved], law["v0"],
                             law["fit_band"], waves_path.name, modulus=N_INT)
    simulate(setting, "standin", text)
    stop = deck.CHECK_FREE + (deck.CHECK_TIMED + 1.5) / deck.F_REF
    waves = read_waves(waves_path, stop)

    errors, spread = [], None
    for index, stand_in in enumerate((law, moved)):
        edges = loop.rising(waves, f"v(div{index})", setting["vdd"])
        edges = edges[edges > deck.CHECK_FREE]
        if edges.size < deck.CHECK_TIMED + 1:
            raise BenchError(f"stand-in {index} gave {edges.size} edges, "
                             f"{deck.CHECK_TIMED + 1} needed")
        if spread is None:
            spread = lock.period_spread_s(edges)
            first = edges[0] - deck.CHECK_FREE
        measured = deck.CHECK_TIMED / (edges[deck.CHECK_TIMED] - edges[0])
        errors.append(error_ppm(measured, stand_in["f0"] / N_INT))
    expected = N_INT / law["f0"] + law["delay"]
    return {"spread": spread, "offset_error": max(abs(value) for value in errors),
            "first": first, "first_error": first - expected}


def fitted_codes(setting, target):
    codes = loop.preset_codes(setting, set(), target)
    print(f"preset: band {codes['band']}, lock voltage {codes['voltage']:.4f} V "
          f"predicted by the window")
    print(loop.trim_line(codes))

    law = ring_law(setting, codes, target)
    codes["tap"] = deck.nearest_tap(law["v0"], setting["vdd"])
    print("ring law: " + ", ".join(f"{key} {value:.6g}" for key, value in law.items()))
    print(f"preset: band {codes['band']}, tap {codes['tap']} "
          f"({deck.tap_voltage(codes['tap'], setting['vdd']):.4f} V), "
          f"measured lock voltage {law['v0']:.4f} V")

    check = standin_check(setting, law)
    print(f"stand-in: {deck.CHECK_TIMED} periods at N = {N_INT} and {law['v0']:.4f} V, "
          f"law moved by {deck.CHECK_PPM:.0f} ppm in the second")
    print(f"stand-in: first edge {check['first'] * 1e9:.5f} ns after release, "
          f"{check['first_error'] * 1e12:+.3f} ps from N ring periods and the delay")
    print(f"standin_spread_ps = {check['spread'] * 1e12:.4f}")
    print(f"standin_offset_err_ppm = {check['offset_error']:.4f}")
    if check["spread"] > loop.SPREAD_LIMIT or check["offset_error"] > loop.OFFSET_LIMIT:
        raise BenchError("the phase-domain stand-in fails its own check, so the settling "
                         "run would not stand")
    return codes, law


# ----------------------------------------------------------------------------
# Settling run
# ----------------------------------------------------------------------------

def settling_deck(setting, codes, law, stop, release, modulator):
    """Loop deck with the modulator, its reset source given a name of its own."""
    try:
        pll = deck.phase_netlist(ROOT, set(), dict(law, **deck.EDGE_LIMIT))
    except ValueError as error:
        raise BenchError(str(error)) from None
    pll_path = setting["dir"] / "settling_pll.sp"
    pll_path.write_text(pll)
    text = deck.loop_deck(ROOT, setting["header"], setting["netlist"], set(), pll_path,
                          codes["band"], codes["tap"], stop, "settling_waves.txt",
                          release=release, reset_start=release - deck.RESET_REFS / deck.F_REF,
                          trim=codes["trim"], step=SETTLE_STEP, phase=True,
                          modulator=modulator,
                          saved_extra=[FREQUENCY, MODULUS, EXCESS, "v(rst_n)"])

    text, count = re.subn(r"(?m)^\.options", "\n".join(output_limiter()) + "\n.options", text)
    if count != 1:
        raise BenchError(f"the loop deck has {count} options lines, one expected")
    return text


def output_limiter():
    """Step limiter across every edge of the modulator's bridges and drivers.

    Steps of 10 or 20 ps that cross a 25 ps bridge edge stop the drivers'
    transistors with a time step too small. The charge on climit_mod is of no
    use to the circuit, and its truncation error holds the step to a few
    picoseconds while any of these nodes passes mid-rail.
    """
    nodes = [f"xmash.{bit}_logic" for bit in PINS] + list(PINS)
    terms = [f"exp(-80 * (V({node}) / {{vdd}} - 0.5)^2)" for node in nodes]

    # The stand-in's own limiter rises within a step of 50 ps before an edge
    # of div, and at tt one such step took the detector into a falling edge
    # that no smaller step could then pass. This wider term shortens the
    # steps about 100 ps ahead of every edge of div.
    terms.append(f"exp({EDGE_FOCUS} * (cos(4*pi*{PSI}) - 1))")
    lines = ["* step limiter on the modulator outputs",
             f"blimit_mod limit_mod 0 V = {terms[0]}"]
    lines += [f"+                            + {term}" for term in terms[1:]]
    return lines + ["climit_mod limit_mod 0 {1p*cfactor}", ""]


def settling_run(setting, codes, law, cycles, netlist):
    """Loop from the preset with the modulator on the phase-domain stand-in."""
    release = deck.release_time(deck.PRESET_REFS)
    stop = deck.REF_DELAY + (deck.PRESET_REFS + cycles + 0.5) / deck.F_REF
    modulator = {"netlist": str(netlist), "n_int": N_INT,
                 "fraction": FRACTION, "release": deck.release_time(MODULATOR_REF)}
    waves_path = setting["dir"] / "settling_waves.txt"
    waves_path.unlink(missing_ok=True)
    simulate(setting, "settling", settling_deck(setting, codes, law, stop, release, modulator))
    return read_waves(waves_path, stop), release


def modulator_timing(waves, vdd, release):
    """Divider edges before the modulator's release, and from it to the hold."""
    div_edges = loop.rising(waves, "v(div)", vdd)
    modulator_up = loop.rising(waves, "v(rst_n)", vdd)
    hold = loop.rising(waves, "v(rst)", vdd)
    hold = hold[hold < release]
    if modulator_up.size != 1 or hold.size != 1:
        raise BenchError(f"rst_n rises {modulator_up.size} times and rst {hold.size} times "
                         f"before release, once each expected")
    return {"in_reset": int(np.count_nonzero(div_edges < modulator_up[0])),
            "before_hold": int(np.count_nonzero((div_edges > modulator_up[0])
                                                & (div_edges < hold[0])))}


def modulus_figures(waves, vdd, release):
    """Moduli in use after release, their slice of the MASH, and the window mean."""
    times = waves["time"]
    div_edges = loop.rising(waves, "v(div)", vdd)
    div_edges = div_edges[div_edges > release]
    if div_edges.size < 2 * PIPELINE_HOLD + 2:
        raise BenchError(f"the settling run gave {div_edges.size} divider edges after release")
    try:
        # The modulus in use for the period that starts at an output edge is
        # set at the count edge a divider delay before it.
        moduli = moduli_at(times, waves[MODULUS], np.concatenate(([release], div_edges[:-1])))
    except ValueError as error:
        raise BenchError(str(error)) from None
    outside = int(np.count_nonzero((moduli < MODULUS_LOW) | (moduli > MODULUS_HIGH)))

    # The stand-in's registers load the pins during the hold, so the word at
    # the hold serves the first periods after release as well.
    reference = mash_sequence(N_INT, FRACTION, moduli.size + 64)
    mismatches, offset = sequence_mismatches(moduli[PIPELINE_HOLD:], reference)
    return {"moduli": moduli, "div_edges": div_edges, "outside": outside,
            "mismatches": mismatches, "offset": offset}


def lock_figures(waves, vdd, moduli, div_edges, cycles):
    """Mean ring frequency over the last WINDOW_REFS reference cycles and before."""
    times = waves["time"]
    ref_edges = loop.rising(waves, "v(ref)", vdd)
    if ref_edges.size < 2 * WINDOW_REFS + 1 or div_edges.size < WINDOW_REFS + 1:
        raise BenchError("the settling run is too short for the lock window")
    frequency = waves[FREQUENCY] * 1e9

    # The output frequency is the stand-in's ring law integrated over whole
    # reference periods. The divided edges move by up to a ring period with
    # the modulator's phase, which over 100 cycles of 4 ns reads as several
    # hundred ppm, and no whole number of modulator periods fits the window.
    figures = {}
    try:
        for name, last in (("error_ppm", -1), ("earlier_ppm", -1 - WINDOW_REFS)):
            start, stop = ref_edges[last - WINDOW_REFS], ref_edges[last]
            target = channel_n() * WINDOW_REFS / (stop - start)
            figures[name] = error_ppm(mean_frequency(times, frequency, start, stop), target)

        # ring phase against the moduli
        # The window runs between count edges, where the ring phase reaches
        # the sum of the moduli, and not between the output edges a divider
        # delay later. The pump's ripple on vctrl gives the ring a different
        # frequency at the two output edges, and that difference times the
        # delay reads as about 2 ppm over the window.
        start, stop = count_edges_before(count_edges(times, waves[EXCESS], div_edges[0] - 1e-9),
                                         div_edges[[-1 - WINDOW_REFS, -1]])
        window = moduli[-WINDOW_REFS:]
        from_moduli = window.sum() / (stop - start)
        figures["phase_check_ppm"] = error_ppm(from_moduli,
                                               mean_frequency(times, frequency, start, stop))
        figures["divided_ppm"] = lock.lock_error_ppm(ref_edges, div_edges, WINDOW_REFS)
    except ValueError as error:
        raise BenchError(str(error)) from None
    figures["window_mean"] = float(window.mean())
    return figures


# ----------------------------------------------------------------------------
# Transistor run
# ----------------------------------------------------------------------------

def held_start(n_int, fraction):
    """Pre-clock edges after the modulator's release, and the word held in the divider.

    The divider counts the word of its register for two periods after the
    release and the words that the modulator presents from then on. The
    modulator's first word follows its third clock edge after its release,
    so with E edges the words before the hold are the E-5th and E-4th of its
    sequence. The least E at which these two are equal makes the divider
    count the sequence unbroken, with the held word in both first periods.
    """
    sequence = mash_sequence(n_int, fraction, MAX_EDGES)
    for edges in range(SYNC_EDGES + 3, MAX_EDGES + 1):
        if sequence[edges - 5] == sequence[edges - 4]:
            return edges, sequence[edges - 5]
    raise ValueError(f"no two equal moduli of the sequence fit {MAX_EDGES} pre-clock edges")


def preclock_lines(edges):
    """Bench clock of the modulator before the release, and after it the divider output.

    The transistor run starts with the divider held, so no divider edge
    takes the modulator out of reset as the preset cycles do in use. A
    pulse source gives those edges while div is held high, and the bench's
    AND of the two then passes div alone.
    """
    points = [(0.0, 0)]
    for index in range(edges + 1):
        rise = PRECLOCK_FIRST + index * PRECLOCK_STEP
        points += [(rise, 0), (rise + deck.EDGE, 1)]
        if index < edges:
            points += [(rise + PRECLOCK_HIGH, 1), (rise + PRECLOCK_HIGH + deck.EDGE, 0)]
    text = " ".join(f"{time:.6g} {{{level}*vdd}}" for time, level in points)
    return ["* modulator clock: pre-clock, then div",
            f"vpreclock preclock 0 pwl({text})",
            "bmash_clk mash_clk 0 V = min(V(div), V(preclock))"]


def decoded_modulus(levels, vdd):
    """Modulus from the levels of p4 to p0 and ext."""
    bits = [int(level > 0.5 * vdd) for level in levels]
    if any(abs(level - 0.5 * vdd) < 0.3 * vdd for level in levels):
        raise ValueError("a modulus pin lies between the rails")
    word = int("".join(str(bit) for bit in bits[:5]), 2)
    return word + (32 if bits[5] else 16)


def expected_counts(held, words):
    """Modulus of each period after release: the held word twice, then the words in turn."""
    return [held, held] + list(words)


def transistor_run(setting, codes, law, netlist):
    """Every block as transistors with the modulator, ten cycles in lock."""
    vdd = setting["vdd"]
    edges, held = held_start(N_INT, FRACTION)
    modulator = {"netlist": str(netlist), "n_int": N_INT, "fraction": FRACTION,
                 "release": MASH_RELEASE, "clock": "mash_clk", "lines": preclock_lines(edges)}
    options = {"modulus": held, "modulator": modulator,
               "saved": ["v(mash_clk)"] + [f"v({pin})" for pin in PINS]}
    found = loop.first_edge(setting, set(), codes, law, **options)

    reference = loop.transistor_edges(found["shift"], 0.0, LOCKED_REFS, 0)
    stop = reference[-1] + loop.STOP_MARGIN / deck.F_REF
    release = deck.release_time(loop.RELEASE_EDGE)
    waves = loop.transistor_deck_run(setting, "transistor", set(), codes, law, reference, stop,
                                     **options)
    periods = loop.compared_periods(waves, vdd, release, LOCKED_REFS)
    rst_edge, div_edges, counts = periods["rst_edge"], periods["div"], periods["counts"]
    clocks = loop.rising(waves, "v(mash_clk)", vdd)

    # words that the modulator clocked out
    instants = np.concatenate(([rst_edge], div_edges[:LOCKED_REFS - 3] + WORD_DELAY))
    try:
        words = [decoded_modulus([np.interp(t, waves["time"], waves[f"v({pin})"])
                                  for pin in PINS], vdd) for t in instants]
    except ValueError as error:
        raise BenchError(f"transistor run: {error}") from None
    expected = expected_counts(held, words)
    sequence = mash_sequence(N_INT, FRACTION, edges + LOCKED_REFS)[edges - 5:]
    phase = periods["phase"]
    steps = np.cumsum(np.array(counts[1:]) - channel_n()) / law["f0"]
    return {"found": found, "edges": edges, "held": held, "counts": counts,
            "expected": expected, "sequence": sequence[:LOCKED_REFS],
            "clocks_before": int(np.count_nonzero(clocks < rst_edge)),
            "phase": phase, "quantised": np.concatenate(([0.0], steps)) + phase[0],
            "cycles": stop * deck.F_REF}


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def arguments():
    parser = argparse.ArgumentParser(description="Closed-loop lock on a fractional channel.")
    parser.add_argument("--cycles", type=int, default=SETTLE_REFS + WINDOW_REFS,
                        help="reference cycles of settling after release")
    parser.add_argument("--law", type=Path,
                        help="codes and law of an earlier run (frac_law.json), skipping "
                             "its scan, law, divider and stand-in runs")
    return parser.parse_args()


def main():
    args = arguments()
    if args.cycles < 1:
        raise BenchError("--cycles takes a positive count")

    setting = corner_setting()
    print(f"corner: {setting['corner']}, {setting['vdd']:.3f} V, {setting['temp']} C")
    print(f"header: {setting['header']}")
    print_netlists(deck.netlist_files(setting, set(), (deck.PHASE_MODEL, MODULATOR)))
    target = channel_n() * deck.F_REF
    print(f"channel: N = {N_INT} + {FRACTION}/{FRACTION_STEPS} = {channel_n():.6f}, "
          f"{target / 1e9:.6f} GHz")

    # preset codes, ring law and stand-in
    if args.law is not None:
        saved = json.loads(args.law.read_text())
        codes, law = saved["codes"], saved["law"]
        print(f"preset and law: read from {args.law}")
        print("ring law: " + ", ".join(f"{key} {value:.6g}" for key, value in law.items()))
    else:
        codes, law = fitted_codes(setting, target)
        (setting["dir"] / "frac_law.json").write_text(
            json.dumps({"codes": codes, "law": law}, indent=1))
    print(f"preset: band {codes['band']}, tap {codes['tap']}, trim {codes['trim']}")

    # settling run, then transistor run
    deck.reference_voltage(setting)
    netlist = modulator_netlist(setting)
    waves, release = settling_run(setting, codes, law, args.cycles, netlist)
    locked = transistor_run(setting, codes, law, netlist)
    vdd = setting["vdd"]
    timing = modulator_timing(waves, vdd, release)
    lag, _ = loop.release_lag(waves, vdd, release)
    found = modulus_figures(waves, vdd, release)
    moduli = found["moduli"]
    settle_refs = deck.PRESET_REFS + args.cycles
    print("settling run: ring and divider as one phase-domain stand-in, bias lpf pfd cp as "
          "transistors, MASH 1-1 in d_cosim on div")
    print(f"settling run: modulator released after {timing['in_reset']} divider edges in "
          f"reset, {timing['before_hold']} divider edges before the hold")
    print(f"settling run: {deck.PRESET_REFS} preset cycles, rst for the last "
          f"{deck.RESET_REFS}, released {lag * 1e12:.1f} ps after a reference edge, "
          f"then {args.cycles} cycles")
    print(f"settling run: moduli after release " + ", ".join(
        f"{value} x{count}" for value, count in sorted(Counter(moduli.tolist()).items())))
    print(f"settling run: first moduli after release {moduli[:8].tolist()}")
    print(f"settling run: moduli from the third period match the MASH from its cycle "
          f"{found['offset'] + 1} with {found['mismatches']} differences")
    print(f"settle_cpu_per_ref_s = {setting['cpu']['settling'] / settle_refs:.3f}")

    # transistor run
    first = locked["found"]
    wrong = sum(a != b for a, b in zip(locked["counts"], locked["expected"]))
    unbroken = sum(a != b for a, b in zip(locked["expected"], locked["sequence"]))
    print(f"transistor run: every block as transistors, MASH 1-1 in d_cosim, vctrl and C1 from "
          f"{law['v0']:.4f} V, rst held from the start")
    print(f"transistor run: modulator clocked {locked['edges']} times after its release by the "
          f"bench's pre-clock while div is held, {locked['clocks_before']} clock edges before "
          f"the release in all, divider register holding {locked['held']}")
    print(f"transistor run: first run found the first divider edge "
          f"{first['divider_edge'] * 1e9:.4f} ns after release, vctrl {first['vctrl_mv']:+.3f} mV "
          f"from the lock voltage; reference edges after release moved by "
          f"{first['shift'] * 1e12:+.1f} ps")
    print(f"transistor run: counts   {locked['counts']}")
    print(f"transistor run: moduli   {locked['expected']} (held word twice, then the words "
          f"that the modulator clocked out)")
    print(f"transistor run: sequence {locked['sequence']} (the MASH from reset)")
    print("transistor run: phase error " + " ".join(f"{v * 1e12:.1f}" for v in locked["phase"])
          + " ps")
    print("transistor run: from the counts " + " ".join(f"{v * 1e12:.1f}" for v in
                                                        locked["quantised"]) + " ps")
    print(f"whole_cpu_per_ref_s = {setting['cpu']['transistor'] / locked['cycles']:.3f}")
    report_cpu(setting)
    errors = found["outside"] + found["mismatches"]
    print(f"modulus_errors = {errors}")
    print(f"transistor_count_errors = {wrong}")
    print(f"transistor_sequence_errors = {unbroken}")

    failures = []
    if timing["in_reset"] < 1:
        failures.append("the modulator saw no divider edge in reset")
    if timing["before_hold"] < SYNC_EDGES + LEAD_EDGES:
        failures.append(f"the modulator saw {timing['before_hold']} divider edges between "
                        f"its release and the hold, {SYNC_EDGES + LEAD_EDGES} needed")
    if errors:
        failures.append(f"{found['outside']} moduli lie outside {MODULUS_LOW} to "
                        f"{MODULUS_HIGH} and {found['mismatches']} differ from the MASH")
    if wrong or unbroken:
        failures.append(f"in the transistor run {wrong} divider periods do not count their "
                        f"modulus and {unbroken} moduli break the MASH sequence")
    if locked["clocks_before"] != locked["edges"] + 1:
        failures.append(f"the modulator saw {locked['clocks_before']} clock edges before the "
                        f"transistor run's release, {locked['edges'] + 1} planned")

    if args.cycles < 2 * WINDOW_REFS:
        print(f"short run of {args.cycles} cycles: lock figures not formed")
    else:
        figures = lock_figures(waves, vdd, moduli, found["div_edges"], args.cycles)
        quantum = 2 / WINDOW_REFS
        print(f"settling run: mean modulus {figures['window_mean']:.4f} over the last "
              f"{WINDOW_REFS} divider periods, {figures['window_mean'] - channel_n():+.4f} "
              f"from N, within {quantum:.2f} expected")
        print(f"settling run: ring phase from the moduli {figures['phase_check_ppm']:+.3f} ppm "
              f"from the integrated law between the same count edges")
        print(f"settling run: divided edges alone read {figures['divided_ppm']:+.1f} ppm")
        print(f"settling run: {figures['earlier_ppm']:+.3f} ppm over the {WINDOW_REFS} "
              f"cycles before, {figures['error_ppm']:+.3f} ppm over the last {WINDOW_REFS}")
        print(f"lock_err_ppm = {abs(figures['error_ppm']):.3f}")
        if abs(figures["window_mean"] - channel_n()) >= quantum:
            failures.append("the mean modulus over the window is not the channel's")
        if abs(figures["phase_check_ppm"]) > PHASE_LIMIT:
            failures.append("the ring phase from the moduli disagrees with the integrated law")

    if failures:
        raise BenchError("; ".join(failures))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError) as error:
        print(f"frac bench failed: {error}", file=sys.stderr)
        sys.exit(1)
