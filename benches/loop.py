#!/usr/bin/env python3
# ============================================================================
# loop.py                   closed-loop lock bench at one corner
# ============================================================================

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(1, str(ROOT))
sys.path.insert(1, str(ROOT / "benches"))

import loop_deck as deck                # noqa: E402
import model_bench                      # noqa: E402
from model import lock, logic_rules, params, sampled, spur   # noqa: E402
from simulation import (BenchError, corner_setting, print_netlists, read_waves,   # noqa: E402
                        report_cpu, simulate, values_of)

LOCK_CYCLES    = 40
LOCKED_REFS    = 10          # comparisons of the transistor run in lock
STEP_REFS      = 10          # comparisons after the reference step
RELEASE_EDGE   = 1           # reference source edge that the transistor run's release follows
REFERENCE_STEP = 20e-12      # s, reference source made earlier after the cycles in lock
PLACE_LIMIT    = 30e-12      # s, first compared phase error of the transistor run
LOCK_BOUND     = 30e-12      # s, phase error of the transistor run in lock
FIND_MARGIN    = 3           # ring periods of the first-edge run past the predicted edge
FIND_CLEAR     = 0.1e-9      # s, reference edge after the end of the first-edge run
STOP_MARGIN    = 0.25        # reference periods after the last source edge
SPUR_OFFSET    = 250e6       # Hz
SPUR_TREND     = 4           # order of the trend removed before the spur fit
SPUR_MARGIN    = 20e-12      # s, samples beyond the spur window
LOCK_SEARCH    = 3e-3        # V, lock voltage sought about v0 from the cycles in lock
KNOWN_SPUR     = -70.0       # dBc, known ripple of the spur floor run
KNOWN_LIMIT    = 1.0         # dB, known ripple read back by either reading
SPREAD_LIMIT   = 0.1e-12     # s, stand-in period spread
OFFSET_LIMIT   = 1.0         # ppm, stand-in offset read back
RESPONSE_SHOW  = (0, 1, 2, 5, 10, 20, 50, 100)   # cycles printed of the phase-step comparison
PLATE          = "v(xpll.xlpf.plate)"


# ----------------------------------------------------------------------------
# Netlists and edges
# ----------------------------------------------------------------------------

def rising(waves, name, vdd):
    try:
        return lock.rising_edges(waves["time"], waves[name], 0.5 * vdd)
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from None


def falling(waves, name, vdd):
    try:
        return lock.rising_edges(waves["time"], -waves[name], -0.5 * vdd)
    except ValueError as error:
        raise BenchError(f"{name} never falls: {error}") from None


# ----------------------------------------------------------------------------
# Preset band, tap and trim
# ----------------------------------------------------------------------------

def ring_frequencies(setting, behavioural, points, name, slowest, edges=deck.SCAN_EDGES):
    """Ring frequency at each (band, tap) or (band, vctrl) point."""
    voltages = [(band, deck.tap_voltage(level, setting["vdd"]) if isinstance(level, int) else level)
                for band, level in points]
    text = deck.scan_deck(ROOT, setting["header"], setting["netlist"], behavioural,
                          voltages, setting["vdd"], slowest, edges)
    log_text = simulate(setting, name, text)
    values = values_of(log_text)
    try:
        return deck.scan_frequencies(values, points, edges)
    except ValueError as error:
        raise BenchError(str(error)) from None


def preset_codes(setting, behavioural, target):
    """Band and trim by the logic's rules, from ring counts at the taps it counts."""
    middle, top = deck.LOGIC["MIDDLE_TAP"], deck.LOGIC["TAPS"] - 1
    if deck.LOGIC["TAPS"] != deck.TAPS:
        raise BenchError(f"the logic has {deck.LOGIC['TAPS']} taps, the ladder {deck.TAPS}")
    measured = {}

    def count_of(band):
        if band not in measured:
            # The first step has no estimate yet. Later ones run only as long
            # as the band law of the first measurement, with a margin, requires.
            first = next(iter(measured.items()), None)
            slowest = 0.4 * target if first is None else 0.75 * deck.band_estimate(*first, band)
            frequency, = ring_frequencies(setting, behavioural, [(band, middle)],
                                          f"scan_{len(measured)}", slowest)
            measured[band] = frequency
            print(f"scan: band {band:2d} at tap {middle}: {frequency / 1e9:.4f} GHz, "
                  f"count {deck.search_count(frequency)}")
        return deck.search_count(measured[band])

    n = target / deck.F_REF
    band = logic_rules.choose_band(count_of, n, deck.LOGIC)
    count_of(band)
    print(f"scan: band {band} chosen for a count of "
          f"{logic_rules.target_count(n, deck.LOGIC):.2f}")

    low, high = ring_frequencies(setting, behavioural, [(band, 0), (band, top)],
                                 "scan_window", 0.8 * target)
    window = [low, measured[band], high]
    taps = (0, middle, top)
    print(f"scan: band {band:2d} at taps {taps}: "
          + " ".join(f"{f / 1e9:.4f}" for f in window) + " GHz")

    voltages = [deck.tap_voltage(t, setting["vdd"]) for t in taps]
    try:
        trim, counts = deck.choose_trim(window, n)
        voltage = deck.lock_voltage(voltages, window, target)
    except ValueError as error:
        raise BenchError(f"band {band} at {target / 1e9:.4f} GHz: {error}") from None
    if voltage is None:
        raise BenchError(f"band {band} does not hold {target / 1e9:.4f} GHz between taps 0 "
                         f"and {top} (predicted tap {counts['predicted']:.2f})")
    return {"band": band, "tap": deck.nearest_tap(voltage, setting["vdd"]),
            "voltage": voltage, "trim": trim, "counts": counts, "predicted_tap": counts["predicted"]}


def trim_line(codes):
    counts = codes["counts"]
    return (f"pump trim: {codes['trim']} by the logic's rule from Kv counts {counts['low']}, "
            f"{counts['middle']} and {counts['high']} and centre count {counts['centre']}, trim "
            f"target {deck.LOGIC['TRIM_TARGET_DEFAULT']}, predicted lock tap "
            f"{codes['predicted_tap']:.2f}, the logic's tap {counts['tap']}")


# ----------------------------------------------------------------------------
# Ring law and divider about the lock voltage
# ----------------------------------------------------------------------------

def law_run(setting, behavioural, band, voltage, target):
    """Ring frequency at three control voltages about the predicted lock voltage."""
    voltages = deck.law_voltages(voltage, setting["vdd"])
    frequencies = ring_frequencies(setting, behavioural, [(band, v) for v in voltages],
                                   "law", 0.9 * target, deck.LAW_EDGES)
    return voltages, frequencies


def divider_run(setting, behavioural, band, voltage, modulus=deck.TARGET_N):
    """Count, delay, first edge and ring frequency with the whole divider at one vctrl."""
    vdd = setting["vdd"]
    waves_path = setting["dir"] / "divider_waves.txt"
    waves_path.unlink(missing_ok=True)
    text = deck.divider_deck(ROOT, setting["header"], setting["netlist"], behavioural,
                             band, voltage, waves_path.name, modulus=modulus)
    simulate(setting, "divider", text)
    waves = read_waves(waves_path, deck.divider_stop())

    ring_edges = rising(waves, "v(ring_lock)", vdd)
    release = falling(waves, "v(rst_lock)", vdd)[-1]
    div_edges = rising(waves, "v(div_lock)", vdd)
    div_edges = div_edges[div_edges > release]
    if div_edges.size < deck.DIV_EDGES:
        raise BenchError(f"the divider gave {div_edges.size} edges after release, "
                         f"{deck.DIV_EDGES} needed")
    counts = [int(np.count_nonzero((ring_edges > first) & (ring_edges <= second)))
              for first, second in zip(div_edges[:-1], div_edges[1:])]
    later = ring_edges[ring_edges > release]
    frequency = (later.size - 1) / (later[-1] - later[0])
    delay = float(np.mean([edge - ring_edges[ring_edges < edge][-1] for edge in div_edges]))

    # first edge after release against N ring periods and the delay, in ring periods
    lateness = (div_edges[0] - release - delay) * frequency - modulus
    return {"counts": counts, "frequency": frequency, "delay": delay, "lateness": lateness}


def law_and_divider(setting, behavioural, band, voltage, target, modulus=deck.TARGET_N):
    """Law run, then divider run, and the whole divider's load on the ring.

    The divider run's ring sits at the law run's middle voltage, so the ratio
    of its frequency to the middle point's is the load of the whole divider.
    """
    voltages, frequencies = law_run(setting, behavioural, band, voltage, target)
    divider = divider_run(setting, behavioural, band, voltage, modulus)
    divider["load"] = divider["frequency"] / frequencies[1]
    return voltages, frequencies, divider


def ring_law(setting, behavioural, codes, target, modulus=deck.TARGET_N):
    """Stand-in law from the law run, scaled to the whole divider's load."""
    voltages, frequencies, divider = law_and_divider(setting, behavioural, codes["band"],
                                                     codes["voltage"], target, modulus)
    try:
        law = deck.ring_law(voltages, frequencies, target, codes["band"], load=divider["load"])
    except ValueError as error:
        raise BenchError(str(error)) from None
    law["delay"] = divider["delay"]
    return law, divider, voltages, frequencies


# ----------------------------------------------------------------------------
# Stand-in alone
# ----------------------------------------------------------------------------

def standin_figures(waves, vdd, release):
    """Period spread of the first stand-in and the offset error of both."""
    edges = [rising(waves, f"v(div{index})", vdd) for index in range(2)]
    edges = [found[found > release] for found in edges]
    try:
        spread = lock.period_spread_s(edges[0])
        errors = []
        for found, expected in zip(edges, (0.0, deck.CHECK_PPM)):
            reference = found[-1] - np.arange(found.size)[::-1] / deck.F_REF
            errors.append(lock.lock_error_ppm(reference, found, LOCK_CYCLES) - expected)
    except ValueError as error:
        raise BenchError(f"stand-in check: {error}") from None
    first = edges[0][0] - release
    return spread, max(abs(value) for value in errors), first


def standin_check(setting, law):
    """Two stand-ins at the lock voltage, the second with its law moved by CHECK_PPM."""
    law = dict(law, **deck.EDGE_LIMIT)
    moved = dict(law, f0=law["f0"] * (1 + deck.CHECK_PPM * 1e-6))
    waves_path = setting["dir"] / "standin_waves.txt"
    waves_path.unlink(missing_ok=True)
    text = deck.standin_deck(ROOT, setting["header"], [law, moved], law["v0"],
                             law["fit_band"], waves_path.name, step=deck.LOOP_STEP)
    simulate(setting, "standin", text)
    stop = deck.CHECK_FREE + (deck.CHECK_TIMED + 1.5) / deck.F_REF
    waves = read_waves(waves_path, stop)
    spread, offset_error, first = standin_figures(waves, setting["vdd"], deck.CHECK_FREE)
    expected = deck.TARGET_N / law["f0"] + law["delay"]
    return {"spread": spread, "offset_error": offset_error, "first": first,
            "first_error": first - expected}


# ----------------------------------------------------------------------------
# Loop runs
# ----------------------------------------------------------------------------

def loop_run(setting, name, behavioural, codes, stop, pll=None, **options):
    folder = setting["dir"]
    if pll is None:
        pll = ROOT / "spice/pll.sp"
    else:
        text, pll = pll, folder / f"{name}_pll.sp"
        pll.write_text(text)
    waves_path = folder / f"{name}_waves.txt"
    waves_path.unlink(missing_ok=True)
    text = deck.loop_deck(ROOT, setting["header"], setting["netlist"], behavioural, pll,
                          codes["band"], codes["tap"], stop, waves_path.name,
                          trim=codes["trim"], **options)
    simulate(setting, name, text)
    return read_waves(waves_path, stop)


def window_of(waves, start, stop):
    return (waves["time"] >= start) & (waves["time"] <= stop)


def average(waves, name, start, stop):
    chosen = window_of(waves, start, stop)
    return np.trapezoid(waves[name][chosen], waves["time"][chosen]) / (stop - start)


def release_lag(waves, vdd, release):
    """Time from the reference edge before release to rst falling through VDD/2."""
    ref_edges = rising(waves, "v(ref)", vdd)
    rst_edges = falling(waves, "v(rst)", vdd)
    rst_edge = rst_edges[np.argmin(np.abs(rst_edges - release))]
    before = ref_edges[ref_edges < rst_edge]
    if before.size == 0:
        raise BenchError("no reference edge comes before the release")
    return rst_edge - before[-1], rst_edge


def plot_lock(path, waves, ref_edges, div_edges, release, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    phase = lock.phase_error_s(ref_edges, div_edges)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    upper.plot(waves["time"] * 1e6, waves["v(vctrl)"] * 1e3, linewidth=0.6)
    upper.set_ylabel("vctrl (mV)")
    lower.plot(div_edges * 1e6, phase * 1e12, linewidth=0.8)
    lower.set_ylabel("phase error (ps)")
    lower.set_xlabel("time (us)")
    upper.set_title(title, fontsize=9)
    for axis in (upper, lower):
        axis.axvline(release * 1e6, color="grey", linewidth=0.5)
        axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def settling_figures(setting, waves, release, kv, title):
    """Lock error over the last LOCK_CYCLES and before, and the spur of vctrl there."""
    vdd = setting["vdd"]
    ref_edges = rising(waves, "v(ref)", vdd)
    div_edges = rising(waves, "v(div)", vdd)
    div_edges = div_edges[div_edges > release]
    try:
        error_ppm = lock.lock_error_ppm(ref_edges, div_edges, LOCK_CYCLES)
        earlier = div_edges[div_edges < div_edges[-1] - (LOCK_CYCLES - 0.5) / deck.F_REF]
        earlier_ppm = lock.lock_error_ppm(ref_edges, earlier, LOCK_CYCLES)
    except ValueError as error:
        raise BenchError(str(error)) from None

    spur_dbc = None
    if kv is not None:
        chosen = window_of(waves, div_edges[-1 - LOCK_CYCLES], div_edges[-1])
        try:
            spur_dbc = spur.control_spur_dbc(waves["time"][chosen], waves["v(vctrl)"][chosen],
                                             kv, SPUR_OFFSET)
        except ValueError as error:
            raise BenchError(f"spur on vctrl: {error}") from None

    plot_lock(setting["dir"] / "loop_lock.png", waves, ref_edges, div_edges, release, title)
    np.savetxt(setting["dir"] / "loop_phase.csv",
               np.column_stack([div_edges, lock.phase_error_s(ref_edges, div_edges)]),
               delimiter=",", header="div_edge_s,phase_error_s", comments="")
    return {"error_ppm": error_ppm, "earlier_ppm": earlier_ppm, "spur_dbc": spur_dbc,
            "first_phase": lock.phase_error_s(ref_edges, div_edges[:1])[0]}


def settling_run(setting, behavioural, codes, law, cycles):
    """Loop from the preset with the ring and divider as one phase-domain stand-in."""
    try:
        pll = deck.phase_netlist(ROOT, behavioural, dict(law, **deck.EDGE_LIMIT))
    except ValueError as error:
        raise BenchError(str(error)) from None
    release = deck.release_time(deck.PRESET_REFS)
    stop = deck.REF_DELAY + (deck.PRESET_REFS + cycles + 0.5) / deck.F_REF
    waves = loop_run(setting, "settling", behavioural, codes, stop, pll=pll, release=release,
                     reset_start=release - deck.RESET_REFS / deck.F_REF,
                     step=deck.LOOP_STEP, phase=True,
                     saved_extra=[] if "lpf" in behavioural else [PLATE])
    lag, rst_edge = release_lag(waves, setting["vdd"], release)
    kv = law["kvf"] * law["f0"]
    result = settling_figures(
        setting, waves, release, kv,
        f"settling at {setting['corner']}, N = {deck.TARGET_N}, trim {codes['trim']}, "
        f"phase-domain ring and divider")
    result["lag"] = lag

    # The stand-in counts from the release at the law's frequency.
    ref_edges, phase = compared_edges(waves, setting["vdd"], rst_edge)
    average_v = average(waves, "v(vctrl)", rst_edge, ref_edges[0])
    remaining = deck.TARGET_N - law_frequency(law, average_v) * (ref_edges[0] - rst_edge)
    result["start"] = response_start(waves, ref_edges[0], law, remaining)
    result["phase_sequence"] = phase
    return result


def transistor_edges(shift, step=0.0, locked=LOCKED_REFS, stepped=STEP_REFS):
    """Reference source edges of the transistor run.

    Every edge after the release moves by shift, and every edge after the
    cycles in lock comes step earlier.
    """
    return deck.reference_edges(RELEASE_EDGE + locked + stepped + 1,
                                [(RELEASE_EDGE + 1, shift), (RELEASE_EDGE + 1 + locked, -step)])


def transistor_deck_run(setting, name, behavioural, codes, law, reference, stop, saved=(),
                        **options):
    """Every block as transistors, vctrl and C1 at the lock voltage, rst held to the release."""
    return loop_run(setting, name, behavioural, codes, stop,
                    pll=deck.pll_netlist(ROOT, behavioural) if behavioural else None,
                    release=deck.release_time(RELEASE_EDGE), preset=False,
                    start_voltage=law["v0"], reference=reference, uic=True,
                    saved_extra=["v(xpll.ring)", PLATE, *saved], **options)


def first_edge(setting, behavioural, codes, law, modulus=deck.TARGET_N, **options):
    """First run of the transistor deck, to just past the first divider edge.

    The reference edges after the release lie beyond the run's end, so that
    no pump current moves vctrl before the divider edge. The shift returned
    places the first compared reference edge on it.
    """
    vdd = setting["vdd"]
    release = deck.release_time(RELEASE_EDGE)
    stop = release + (modulus + FIND_MARGIN) / law["f0"] + law["delay"]
    unshifted = transistor_edges(0.0)[RELEASE_EDGE + 1]
    waves = transistor_deck_run(setting, "first_edge", behavioural, codes, law,
                                transistor_edges(stop - unshifted + FIND_CLEAR), stop,
                                modulus=modulus, **options)
    _, rst_edge = release_lag(waves, vdd, release)
    shift, divider_edge = placement(rising(waves, "v(ref)", vdd), rising(waves, "v(div)", vdd),
                                    rst_edge)
    return {"shift": shift, "divider_edge": divider_edge - rst_edge,
            "vctrl_mv": (np.interp(rst_edge, waves["time"], waves["v(vctrl)"]) - law["v0"]) * 1e3}


def placement(ref_edges, div_edges, rst_edge):
    """Shift of the reference edges after the release that meets the first divider edge."""
    ref_edges, div_edges = np.asarray(ref_edges, float), np.asarray(div_edges, float)
    before, after = ref_edges[ref_edges < rst_edge], div_edges[div_edges > rst_edge]
    if before.size == 0 or after.size == 0:
        raise BenchError("no reference edge before the release or no divider edge after it")
    return float(after[0] - (before[-1] + 1 / deck.F_REF)), float(after[0])


def ring_cycles_left(ring_edges, ref_edge, div_edge):
    """Ring cycles from a reference edge to the count edge that a divider edge follows."""
    count_edge = ring_edges[ring_edges < div_edge][-1]
    index = np.searchsorted(ring_edges, ref_edge) - 1
    if index < 1:
        raise BenchError("the ring gave no two edges before a compared reference edge")
    before = ring_edges[index - 1:index + 1]
    return (np.count_nonzero((ring_edges > before[-1]) & (ring_edges <= count_edge))
            - (ref_edge - before[-1]) / (before[-1] - before[0]))


def window_spurs(times, vctrl, crossings, start, kv):
    """Spur from the ring's crossings and from the vctrl ripple, LOCKED_REFS periods from start.

    A few samples on either side make the record a little longer than the
    periods, so that the fit keeps all of them.
    """
    stop = start + LOCKED_REFS / deck.F_REF
    if times[0] > start - SPUR_MARGIN or times[-1] < stop + SPUR_MARGIN:
        raise BenchError(f"spur: the record does not cover {LOCKED_REFS} reference periods")
    if crossings.size < 2 or crossings[0] > start or crossings[-1] < stop:
        raise BenchError(f"spur: the ring edges do not cover {LOCKED_REFS} reference periods")
    chosen = (times >= start - SPUR_MARGIN) & (times <= stop + SPUR_MARGIN)
    edges = crossings[(crossings >= start - SPUR_MARGIN) & (crossings <= stop + SPUR_MARGIN)]
    try:
        return (spur.phase_spur_dbc(edges, SPUR_OFFSET, order=SPUR_TREND),
                spur.control_spur_dbc(times[chosen], vctrl[chosen], kv, SPUR_OFFSET,
                                      order=SPUR_TREND))
    except ValueError as error:
        raise BenchError(f"spur: {error}") from None


def compared_periods(waves, vdd, release, compared):
    """Edges of the transistor run after the release, its compared phase errors and ring counts.

    The first count runs from the release to the first divider edge.
    """
    lag, rst_edge = release_lag(waves, vdd, release)
    ref_edges = rising(waves, "v(ref)", vdd)
    div_edges = rising(waves, "v(div)", vdd)
    ring_edges = rising(waves, "v(xpll.ring)", vdd)
    ref_edges = ref_edges[ref_edges > rst_edge]
    div_edges = div_edges[div_edges > rst_edge]
    if ref_edges.size < compared or div_edges.size < compared:
        raise BenchError(f"the transistor run gave {ref_edges.size} reference and "
                         f"{div_edges.size} divider edges after release, {compared} needed")
    ref_edges, div_edges = ref_edges[:compared], div_edges[:compared]
    starts = np.concatenate(([rst_edge], div_edges[:-1]))
    counts = [int(np.count_nonzero((ring_edges > a) & (ring_edges <= b)))
              for a, b in zip(starts, div_edges)]
    return {"lag": lag, "rst_edge": rst_edge, "ref": ref_edges, "div": div_edges,
            "ring": ring_edges, "counts": counts,
            "phase": lock.phase_error_s(ref_edges, div_edges)}


def transistor_figures(setting, waves, law, release):
    """Counts, phase, power and spur of the ten cycles in lock, and the step after them."""
    vdd = setting["vdd"]
    period = 1 / deck.F_REF
    edges = compared_periods(waves, vdd, release, LOCKED_REFS + STEP_REFS)
    ref_edges, div_edges, ring_edges = edges["ref"], edges["div"], edges["ring"]
    lag, counts, phase = edges["lag"], edges["counts"], edges["phase"]

    # ten cycles in lock
    start = ref_edges[0] - period / 2
    in_lock = window_of(waves, start, start + LOCKED_REFS * period)
    power_mw = -average(waves, "i(vsup)", start, start + LOCKED_REFS * period) * vdd * 1e3
    kv = law["kvf"] * law["f0"]
    spur_edges, spur_ripple = window_spurs(waves["time"], waves["v(vctrl)"], ring_edges,
                                           start, kv)

    # ten cycles after the reference step
    stepped = ref_edges[LOCKED_REFS]
    before = average(waves, "v(vctrl)", ref_edges[LOCKED_REFS - 1], stepped)
    after = average(waves, "v(vctrl)", ref_edges[-2], ref_edges[-1])
    remaining = ring_cycles_left(ring_edges, stepped, div_edges[LOCKED_REFS])
    placed = ring_cycles_left(ring_edges, ref_edges[0], div_edges[0])
    return {"counts": counts, "phase": phase, "lag": lag, "power_mw": power_mw,
            "lock_start": response_start(waves, ref_edges[0], law, placed),
            "spur_edges": spur_edges, "spur_ripple": spur_ripple,
            "vctrl_ripple_mv": np.ptp(waves["v(vctrl)"][in_lock]) * 1e3,
            "correction_mv": (after - before) * 1e3,
            "start": response_start(waves, stepped, law, remaining)}


def transistor_run(setting, behavioural, codes, law):
    """First edge found, then ten cycles in lock and ten after a reference step."""
    found = first_edge(setting, behavioural, codes, law)
    reference = transistor_edges(found["shift"], REFERENCE_STEP)
    stop = reference[-1] + STOP_MARGIN / deck.F_REF
    release = deck.release_time(RELEASE_EDGE)
    waves = transistor_deck_run(setting, "transistor", behavioural, codes, law, reference, stop)
    result = transistor_figures(setting, waves, law, release)
    result.update(found=found, cycles=stop * deck.F_REF)
    plot_transistor(setting["dir"] / "transistor_lock.png", waves, release, result["phase"],
                    f"transistor loop at {setting['corner']}, N = {deck.TARGET_N}, "
                    f"{REFERENCE_STEP * 1e12:.0f} ps step after {LOCKED_REFS} cycles")
    return result


def plot_transistor(path, waves, release, phase, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.2))
    shown = waves["time"] >= release
    time = waves["time"][shown] * 1e9
    upper.plot(time, waves["v(vctrl)"][shown] * 1e3, linewidth=0.3, label="vctrl")
    upper.plot(time, waves[PLATE][shown] * 1e3, linewidth=0.8, label="C1 plate")
    upper.set_ylabel("voltage (mV)")
    upper.set_xlabel("time from the start (ns)")
    upper.legend(fontsize=8)
    lower.plot(np.arange(phase.size), phase * 1e12, marker=".", linewidth=0.8)
    lower.axvline(LOCKED_REFS - 0.5, color="grey", linewidth=0.5)
    lower.set_ylabel("phase error (ps)")
    lower.set_xlabel("compared reference edge after release")
    upper.set_title(title, fontsize=9)
    for axis in (upper, lower):
        axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Spur floor
# ----------------------------------------------------------------------------

def floor_run(setting, behavioural, codes, law):
    """Spur readings of a ring at a held vctrl, without ripple and with a known ripple."""
    kv = law["kvf"] * law["f0"]
    amplitude = 2 * SPUR_OFFSET * 10 ** (KNOWN_SPUR / 20) / kv
    waves_path = setting["dir"] / "floor_waves.txt"
    waves_path.unlink(missing_ok=True)
    text = deck.spur_floor_deck(ROOT, setting["header"], setting["netlist"], behavioural,
                                codes["band"], law["v0"], amplitude, waves_path.name)
    values = values_of(simulate(setting, "floor", text))
    waves = read_waves(waves_path, deck.floor_stop())
    if "ripple_r" not in values or "ripple_c" not in values:
        raise BenchError("the spur floor run printed no source resistance or shunt")

    # The ripple reaches vctrl through the source resistance and C2.
    corner = 2 * math.pi * SPUR_OFFSET * values["ripple_r"] * values["ripple_c"]
    reaching = amplitude / math.hypot(1.0, corner)
    readings = {}
    for name in ("still", "ripple"):
        crossings = rising(waves, f"v(ring_{name})", setting["vdd"])
        readings[name] = window_spurs(waves["time"], waves[f"v(vctrl_{name})"], crossings,
                                      deck.FLOOR_SKIP, kv)
    return {"amplitude": reaching, "known": spur.fm_spur_dbc(kv, reaching, SPUR_OFFSET),
            **readings}


# ----------------------------------------------------------------------------
# Model bench parameter set
# ----------------------------------------------------------------------------

def model_blocks(setting):
    """The model bench's block runs at this corner, in a folder of their own, without noise."""
    own = dict(setting, dir=setting["dir"] / "model", cpu={})
    own["dir"].mkdir(exist_ok=True)
    lines = []
    data = model_bench.block_set(own, deck.LOGIC, lines.append)
    setting["cpu"].update({f"model_{name}": seconds for name, seconds in own["cpu"].items()})
    (own["dir"] / "params.json").write_text(json.dumps(data, indent=1) + "\n")
    try:
        return params.load(data), lines
    except ValueError as error:
        raise BenchError(str(error)) from None


# ----------------------------------------------------------------------------
# Model agreement
# ----------------------------------------------------------------------------

def law_frequency(law, voltage):
    offset = voltage - law["v0"]
    return law["f0"] * (1 + law["kvf"] * offset + law["kq"] * offset ** 2)


def compared_edges(waves, vdd, rst_edge):
    """Reference edges after release, and the phase error of each divider edge."""
    ref_edges = rising(waves, "v(ref)", vdd)
    div_edges = rising(waves, "v(div)", vdd)
    ref_edges = ref_edges[ref_edges > rst_edge]
    div_edges = div_edges[div_edges > rst_edge]
    if ref_edges.size < 2 or div_edges.size < 2:
        raise BenchError("too few edges after release for the phase-step comparison")
    return ref_edges, lock.phase_error_s(ref_edges, div_edges)


def response_start(waves, ref_edge, law, remaining):
    """Phase step, vctrl and C1's plate at a compared reference edge.

    The model holds the ring at the start voltage until that edge, so the
    step is the divider delay and the time that the remaining ring cycles
    take at that voltage.
    """
    voltage = float(np.interp(ref_edge, waves["time"], waves["v(vctrl)"]))
    plate = float(np.interp(ref_edge, waves["time"], waves[PLATE])) if PLATE in waves else voltage
    return {"step": law["delay"] + remaining / law_frequency(law, voltage),
            "vctrl": voltage, "plate": plate, "remaining": remaining}


def model_response(model, band, trim, cycles, start, v0):
    """Model's phase errors from a measured state, vctrl and C1's plate taken against v0."""
    try:
        return sampled.phase_step_response(model, band, trim, deck.TARGET_N, start["step"],
                                           cycles, vctrl_offset=start["vctrl"] - v0,
                                           plate_offset=start["plate"] - v0)
    except ValueError as error:
        raise BenchError(f"model: {error}") from None


def checked_response(measured):
    measured = np.asarray(measured, dtype=float)
    if measured.ndim != 1 or measured.size < 2 or not np.isfinite(measured).all():
        raise BenchError("the measured phase-step response is missing or garbled")
    return measured


def lock_offset(model, band, trim, in_lock, start, v0):
    """The loop's own lock voltage less v0, from its cycles in lock.

    The model runs from the state at the first compared edge in lock, and
    the lock voltage is the one whose phase errors come nearest the
    measured ones (least squares).
    """
    from scipy.optimize import minimize_scalar

    in_lock = checked_response(in_lock)

    def misfit(offset):
        predicted = model_response(model, band, trim, in_lock.size, start, v0 + offset)
        return float(np.sqrt(np.mean((predicted - in_lock) ** 2)))

    found = minimize_scalar(misfit, bounds=(-LOCK_SEARCH, LOCK_SEARCH), method="bounded",
                            options={"xatol": 1e-7})
    if not found.success or abs(found.x) > 0.95 * LOCK_SEARCH:
        raise BenchError(f"no lock voltage within {LOCK_SEARCH * 1e3:.0f} mV of v0 fits the "
                         f"cycles in lock")
    return float(found.x), float(found.fun)


def response_error(model, band, trim, measured, start, v0, scale="step"):
    """Largest difference of the model's phase-step response from the measured one.

    The model starts from the measured state, its vctrl and C1's plate at
    the measured offsets from v0, the loop's lock voltage. The difference is
    a share of the step, or of the correction that the measured cycles make
    (first less last phase error).
    """
    measured = checked_response(measured)
    if scale == "step":
        size = abs(start["step"])
    elif scale == "correction":
        size = abs(measured[0] - measured[-1])
    else:
        raise ValueError(f"unknown scale {scale}")
    if not size > 0:
        raise BenchError(f"the measured response makes no {scale} to compare with")
    predicted = model_response(model, band, trim, measured.size, start, v0)
    difference = measured - predicted
    worst = int(np.argmax(np.abs(difference)))
    return {"pct": 100 * abs(difference[worst]) / size, "worst": worst, "size": size,
            "predicted": predicted, "difference": difference}


def plot_step(path, measured, compared, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 3.2))
    cycles = np.arange(measured.size)
    axis.plot(cycles, measured * 1e12, linewidth=0.8, label="settling run")
    axis.plot(cycles, compared["predicted"] * 1e12, linewidth=0.8, linestyle="--",
              label="sampled model")
    axis.set_xlabel("reference cycle after release")
    axis.set_ylabel("phase error (ps)")
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def block_list(text):
    if not text:
        return set()
    chosen = set(deck.BLOCKS) if text == "all" else set(text.split(","))
    unknown = chosen - set(deck.BLOCKS)
    if unknown:
        raise BenchError(f"unknown blocks {', '.join(sorted(unknown))}")
    return chosen


def arguments():
    parser = argparse.ArgumentParser(description="Closed-loop lock bench at one corner.")
    parser.add_argument("--whole", action="store_true",
                        help="settle the loop in one run of the blocks as chosen")
    parser.add_argument("--behavioural", default="",
                        help="blocks run as stand-ins, comma-separated, or 'all'")
    parser.add_argument("--cycles", type=int,
                        help="reference cycles of settling after release, in place of the corner's")
    parser.add_argument("--trim", type=int, help="pump trim, 0 to 15, in place of the chosen one")
    parser.add_argument("--band", type=int, help="preset band, skipping the ring scan")
    parser.add_argument("--tap", type=int, help="preset ladder tap, with --band")
    return parser.parse_args()


def whole_run(setting, behavioural, codes, cycles):
    """One settling run of the loop with the blocks as chosen."""
    release = deck.release_time(deck.PRESET_REFS)
    stop = deck.REF_DELAY + (deck.PRESET_REFS + cycles + 0.5) / deck.F_REF
    waves = loop_run(setting, "loop", behavioural, codes, stop,
                     pll=deck.pll_netlist(ROOT, behavioural) if behavioural else None,
                     release=release, reset_start=release - deck.RESET_REFS / deck.F_REF)
    where = ("every block as transistors" if not behavioural else
             "stand-ins for " + ", ".join(b for b in deck.BLOCKS if b in behavioural))
    print(f"settling run: {where}, {deck.PRESET_REFS} preset and {cycles} settling cycles")
    seconds = setting["cpu"]["loop"]
    print(f"settling run: {seconds / (stop * deck.F_REF):.2f} s of CPU per reference cycle")
    report_cpu(setting)
    if cycles <= 2 * LOCK_CYCLES:
        print(f"short run of {cycles} cycles: lock figures not formed")
        return 0
    figures = settling_figures(setting, waves, release, None,
                               f"loop at {setting['corner']}, N = {deck.TARGET_N}, {where}")
    print(f"settling run: {figures['earlier_ppm']:+.3f} ppm over the {LOCK_CYCLES} cycles before")
    print(f"lock_err_ppm = {abs(figures['error_ppm']):.3f}")
    return 0


def main():
    args = arguments()
    setting = corner_setting()
    if args.cycles is None:
        args.cycles = deck.SETTLE_REFS[setting["corner"]]
    behavioural = block_list(args.behavioural)
    if args.trim is not None and not 0 <= args.trim < deck.TRIMS:
        raise BenchError("--trim takes 0 to 15")
    if not args.whole and behavioural & {"vco", "buf"}:
        raise BenchError("the two runs fit their own ring stand-in to the transistor ring, "
                         "so --behavioural vco or buf needs --whole")
    if (args.band is None) != (args.tap is None):
        raise BenchError("--band and --tap go together")
    if not args.whole and args.cycles <= 2 * LOCK_CYCLES:
        raise BenchError(f"--cycles takes at least {2 * LOCK_CYCLES + 1} without --whole")

    print(f"corner: {setting['corner']}, {setting['vdd']:.3f} V, {setting['temp']} C")
    print(f"header: {setting['header']}")
    files = deck.netlist_files(setting, behavioural, () if args.whole else (deck.PHASE_MODEL,))
    print_netlists(files)
    print("transistor blocks: " + (" ".join(b for b in deck.BLOCKS if b not in behavioural) or "none"))
    print("behavioural blocks: " + (" ".join(b for b in deck.BLOCKS if b in behavioural) or "none"))

    # preset codes and pump trim
    target = deck.TARGET_N * deck.F_REF
    if args.band is not None:
        codes = {"band": args.band, "tap": args.tap, "trim": deck.TRIM,
                 "voltage": deck.tap_voltage(args.tap, setting["vdd"])}
        print(f"preset: band {args.band}, tap {args.tap} as given")
    else:
        codes = preset_codes(setting, behavioural, target)
        print(f"preset: band {codes['band']}, lock voltage {codes['voltage']:.4f} V "
              f"predicted by the window")
        print(trim_line(codes))
    if args.trim is not None:
        codes["trim"] = args.trim
        print(f"pump trim: {args.trim} as given")

    if args.whole:
        deck.reference_voltage(setting)
        return whole_run(setting, behavioural, codes, args.cycles)

    # ring law about the lock voltage, and the divider there
    law, divider, voltages, frequencies = ring_law(setting, behavioural, codes, target)
    for voltage, frequency in zip(voltages, frequencies):
        print(f"law: ring {frequency / 1e9:.5f} GHz at {voltage:.4f} V")
    print(f"divider: ring {divider['frequency'] / 1e9:.5f} GHz at {codes['voltage']:.4f} V "
          f"with the whole divider")
    print(f"divider: counts {divider['counts']}, delay {law['delay'] * 1e12:.1f} ps, first edge "
          f"after release {divider['lateness']:+.2f} ring periods from N periods and the delay")
    if any(count != deck.TARGET_N for count in divider["counts"]):
        raise BenchError(f"the divider counts {divider['counts']}, not {deck.TARGET_N}")
    codes["tap"] = deck.nearest_tap(law["v0"], setting["vdd"])
    print("ring law: " + ", ".join(f"{key} {value:.6g}" for key, value in law.items()))
    print(f"preset: band {codes['band']}, tap {codes['tap']} "
          f"({deck.tap_voltage(codes['tap'], setting['vdd']):.4f} V), "
          f"measured lock voltage {law['v0']:.4f} V")

    # stand-in alone at the lock voltage
    check = standin_check(setting, law)
    print(f"stand-in: {deck.CHECK_TIMED} periods at {law['v0']:.4f} V, "
          f"law moved by {deck.CHECK_PPM:.0f} ppm in the second")
    print(f"stand-in: first edge {check['first'] * 1e9:.5f} ns after release, "
          f"{check['first_error'] * 1e12:+.3f} ps from N ring periods and the delay")
    print(f"standin_spread_ps = {check['spread'] * 1e12:.4f}")
    print(f"standin_offset_err_ppm = {check['offset_error']:.4f}")
    if check["spread"] > SPREAD_LIMIT or check["offset_error"] > OFFSET_LIMIT:
        raise BenchError("the phase-domain stand-in fails its own check, so the settling "
                         "run would not stand")

    # settling run, transistor run, spur floor and model blocks
    deck.reference_voltage(setting)
    settled = settling_run(setting, behavioural, codes, law, args.cycles)
    locked = transistor_run(setting, behavioural, codes, law)
    floor = floor_run(setting, behavioural, codes, law)
    model, model_lines = model_blocks(setting)
    for line in model_lines:
        print("model bench: " + line)

    # settling run
    settle_refs = deck.PRESET_REFS + args.cycles
    rest = " ".join(b for b in deck.BLOCKS if b not in behavioural | {"vco", "mmd", "buf"})
    print(f"settling run: ring and divider as one phase-domain stand-in fitted at this "
          f"corner, no buffer, {rest} as transistors")
    print(f"settling run: {deck.PRESET_REFS} preset cycles, rst for the last "
          f"{deck.RESET_REFS}, released {settled['lag'] * 1e12:.1f} ps after a reference "
          f"edge, then {args.cycles} cycles")
    print(f"settling run: first phase error {settled['first_phase'] * 1e12:+.1f} ps, "
          f"{settled['earlier_ppm']:+.3f} ppm over the {LOCK_CYCLES} cycles before, "
          f"{settled['error_ppm']:+.3f} ppm over the last {LOCK_CYCLES}")
    print("settling run: spur from the vctrl ripple over the last "
          f"{LOCK_CYCLES} cycles and the measured gain")
    print(f"settle_cpu_per_ref_s = {setting['cpu']['settling'] / settle_refs:.3f}")

    # transistor run
    found, phase, counts = locked["found"], locked["phase"], locked["counts"]
    in_lock, after = phase[:LOCKED_REFS], phase[LOCKED_REFS:]
    print("transistor run: " + ("every block as transistors" if not behavioural else
                               "stand-ins for " + ", ".join(sorted(behavioural)))
          + f", vctrl and C1 from {law['v0']:.4f} V, rst held from the start and released "
          f"{locked['lag'] * 1e12:.1f} ps after a reference edge")
    print(f"transistor run: first run to {found['divider_edge'] * 1e9:.4f} ns after release "
          f"found the first divider edge, vctrl {found['vctrl_mv']:+.3f} mV from the lock "
          f"voltage at release; reference edges after release moved by "
          f"{found['shift'] * 1e12:+.1f} ps")
    print(f"transistor run: {LOCKED_REFS} cycles in lock, then the reference "
          f"{REFERENCE_STEP * 1e12:.0f} ps earlier for {STEP_REFS} cycles")
    print(f"transistor run: counts {counts}")
    print("transistor run: phase error in lock " + " ".join(f"{v * 1e12:.2f}" for v in in_lock)
          + " ps")
    print("transistor run: phase error after the step " + " ".join(f"{v * 1e12:.2f}" for v in after)
          + " ps")
    print(f"transistor run: vctrl peak to peak {locked['vctrl_ripple_mv']:.3f} mV in lock, "
          f"moved {locked['correction_mv']:+.4f} mV by the last cycle after the step")
    print(f"transistor run: spur {locked['spur_ripple']:.2f} dBc from the vctrl ripple and the "
          f"measured gain, {locked['spur_edges']:.2f} dBc from the ring edges, over the "
          f"{LOCKED_REFS} cycles in lock")
    print(f"spur floor: a ring at {law['v0']:.4f} V reads {floor['still'][1]:.2f} dBc from its "
          f"vctrl and {floor['still'][0]:.2f} dBc from its edges without ripple")
    print(f"spur floor: {floor['amplitude'] * 1e6:.3f} uV of ripple ({floor['known']:.2f} dBc) "
          f"reads {floor['ripple'][1]:.2f} dBc from vctrl and {floor['ripple'][0]:.2f} dBc from "
          f"the edges")
    whole_cpu = setting["cpu"]["transistor"] / locked["cycles"]
    print(f"whole_cpu_per_ref_s = {whole_cpu:.3f}")
    print(f"whole_settling_min = {whole_cpu * settle_refs / 60:.1f}")

    # model against the transistor run after the step, and against the settling run
    v0 = law["v0"]
    offset, misfit = lock_offset(model, codes["band"], codes["trim"], in_lock,
                                 locked["lock_start"], v0)
    transistor = response_error(model, codes["band"], codes["trim"], after, locked["start"],
                                v0 + offset, "correction")
    measured = settled["phase_sequence"]
    whole = response_error(model, codes["band"], codes["trim"], measured, settled["start"], v0)
    start = locked["start"]
    print(f"model: parameter set of the model bench's block runs at this corner, trim "
          f"{codes['trim']}, band {codes['band']}")
    print(f"model: the transistor loop's lock voltage lies {offset * 1e3:+.4f} mV "
          f"({offset * law['kvf'] * 1e6:+.0f} ppm of the ring) from v0 by the {LOCKED_REFS} "
          f"cycles in lock, which the model then follows within {misfit * 1e12:.3f} ps rms")
    print(f"model: transistor run from the first edge after the step, "
          f"{start['step'] * 1e12:+.2f} ps, "
          f"vctrl {(start['vctrl'] - v0 - offset) * 1e3:+.3f} mV and C1 "
          f"{(start['plate'] - v0 - offset) * 1e3:+.3f} mV from that lock voltage")
    print("model: transistor and model phase error (ps): " + ", ".join(
        f"{a * 1e12:+.2f} {b * 1e12:+.2f}" for a, b in zip(after, transistor["predicted"])))
    print(f"model: largest difference {transistor['difference'][transistor['worst']] * 1e12:+.3f} "
          f"ps at cycle {transistor['worst']}, against a correction of "
          f"{transistor['size'] * 1e12:.3f} ps")
    start = settled["start"]
    print(f"model: settling run from {start['step'] * 1e12:+.1f} ps, vctrl "
          f"{(start['vctrl'] - v0) * 1e3:+.3f} mV from the lock voltage, {measured.size} cycles")
    print("model: cycle, settling run and model phase error (ps): " + ", ".join(
        f"{k} {measured[k] * 1e12:+.1f} {whole['predicted'][k] * 1e12:+.1f}"
        for k in RESPONSE_SHOW if k < measured.size))
    print(f"model: largest difference {whole['difference'][whole['worst']] * 1e12:+.2f} ps "
          f"at cycle {whole['worst']}")
    plot_step(setting["dir"] / "model_step.png", measured, whole,
              f"phase step at {setting['corner']}, settling run and sampled model")

    report_cpu(setting)
    print(f"lock_err_ppm = {abs(settled['error_ppm']):.3f}")
    print(f"spur_dbc = {locked['spur_ripple']:.2f}")
    print(f"settling_spur_dbc = {settled['spur_dbc']:.2f}")
    print(f"spur_lock_edges_dbc = {locked['spur_edges']:.2f}")
    print(f"spur_cross_db = {abs(locked['spur_edges'] - locked['spur_ripple']):.2f}")
    print(f"spur_floor_ripple_dbc = {floor['still'][1]:.2f}")
    print(f"spur_floor_edges_dbc = {floor['still'][0]:.2f}")
    print(f"spur_known_ripple_err_db = {floor['ripple'][1] - floor['known']:.3f}")
    print(f"spur_known_edges_err_db = {floor['ripple'][0] - floor['known']:.3f}")
    print(f"power_mw = {locked['power_mw']:.3f}")
    wrong = sum(count != deck.TARGET_N for count in counts)
    print(f"count_errors = {wrong}")
    print(f"first_phase_ps = {phase[0] * 1e12:.3f}")
    print(f"first_phase_abs_ps = {abs(phase[0]) * 1e12:.3f}")
    print(f"lock_phase_ps = {np.max(np.abs(in_lock)) * 1e12:.3f}")
    print(f"step_correction_ps = {(after[0] - after[-1]) * 1e12:.3f}")
    print(f"correction_mv = {locked['correction_mv']:.4f}")
    print(f"step_err_transistor_pct = {transistor['pct']:.2f}")
    print(f"step_err_settling_pct = {whole['pct']:.2f}")
    print(f"step_err_pct = {max(transistor['pct'], whole['pct']):.2f}")

    failures = []
    if wrong:
        failures.append(f"{wrong} divider periods do not count {deck.TARGET_N}")
    if abs(phase[0]) > PLACE_LIMIT:
        failures.append(f"the first compared phase error is {phase[0] * 1e12:+.1f} ps, beyond "
                        f"{PLACE_LIMIT * 1e12:.0f} ps")
    if np.max(np.abs(in_lock)) > LOCK_BOUND:
        failures.append(f"the phase error in lock leaves {LOCK_BOUND * 1e12:.0f} ps")
    if not (after[0] - after[-1] > 0 and locked["correction_mv"] > 0):
        failures.append("the loop does not correct the reference step with the right sign")
    for name, reading in (("vctrl", floor["ripple"][1]), ("edges", floor["ripple"][0])):
        if abs(reading - floor["known"]) > KNOWN_LIMIT:
            failures.append(f"the spur from the {name} misreads a known ripple by "
                            f"{reading - floor['known']:+.2f} dB")
    if failures:
        raise BenchError("; ".join(failures))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
