# ============================================================================
# figures.py                loop figures over channels from a parameter set
# ============================================================================

import math
import time

import numpy as np
from scipy.signal import welch

from . import logic_rules
from .blocks import Pump, Ring
from .linear import loop_at
from .noise import F_HIGH, F_LOW, integrate, jitter_s, offsets, output_noise
from .params import load
from .sampled import Loop, mash11, split_channel
from .timing import (change_release_cycles, cold_release_cycles, cycle_counts,
                     lock_flag_cycles)

SETTLE_PPM      = 100.0
SETTLED_PERIODS = 150       # periods in tolerance that end a settling run
MIN_PERIODS     = 400
MAX_PERIODS     = 2500
FINE_TAPS       = 17        # finer ladder over the same span
NOISE_PERIODS   = 100000    # time-domain run, 10 kHz bins need 25000
NOISE_SEGMENT   = 25000
NOISE_SKIP      = 3000      # periods dropped while the start settles
NOISE_SEED      = 1
FRACTIONAL      = (20.371, 29.613)
COLD_CHANNELS   = (20.0, 22.5, 25.0, 27.5, 30.0)
EDGE_MARGIN     = 0.01      # ring cycles between the release and the nearest ring edge

# ----------------------------------------------------------------------------
# Channels
# ----------------------------------------------------------------------------

def channel_list():
    """Every integer from 20 to 30, every half, and 240 fractions between."""
    fractions = 20.0 + 10.0 * (np.arange(240) + 0.37) / 240.0
    halves = 20.0 + 0.5 * np.arange(21)
    return sorted(set(float(n) for n in halves) | set(float(n) for n in fractions))


def lock_point(params, counts, ring, pump, n, band):
    """Trim and tap from the logic's rules in a band, and the gain at the lock voltage."""
    cal = logic_rules.calibrate_band(ring, band, n, counts, params["f_ref"])
    target = n * params["f_ref"]
    voltage = ring.lock_voltage(band, target)
    cal.update(n=n, vctrl=voltage, kv=ring.gain(band, voltage),
               icp=pump.current(cal["trim"], voltage))
    return cal


# ----------------------------------------------------------------------------
# Bandwidth and margin
# ----------------------------------------------------------------------------

def small_signal(params, counts):
    """Every channel with every band that the search or the lookup can choose for it."""
    ring = Ring(params)
    pump = Pump(params)
    rows = []
    for n in channel_list():
        for band in logic_rules.choosable_bands(ring, n, counts, params["f_ref"]):
            try:
                point = lock_point(params, counts, ring, pump, n, band)
            except ValueError as error:
                rows.append({"n": n, "band": band, "error": str(error), "bw_mhz": 0.0,
                             "pm_deg": 0.0})
                continue
            loop = loop_at(params, point["icp"], point["kv"], n)
            point.update(bw_mhz=loop.bandwidth() / 1e6, pm_deg=loop.phase_margin())
            rows.append(point)
    return rows


# ----------------------------------------------------------------------------
# Relock and acquisition
# ----------------------------------------------------------------------------

def settling_periods(params, counts, n, band, trim, v_start, vset, phase=1.0):
    """Ring cycles of each reference period of a relock, from the final preset on.

    Yields (released, cycles, reference, vctrl) a period. The final preset
    runs first from v_start, and its periods take N as their reference. The
    release falls EDGE_MARGIN ring cycles after a ring edge (phase +1) or
    before one (phase -1). From then on the reference is the cycle count of a
    locked run on the same channel with the same modulus sequence. The
    generator stops after MAX_PERIODS periods from the release.
    """
    preset_cycles = counts["PRESET_CYCLES"]
    reset_cycles = counts["RESET_CYCLES"]
    n_int, fraction = split_channel(n)

    loop = Loop(params)
    loop.v1 = loop.v2 = v_start
    for k in range(preset_cycles):
        held = k >= preset_cycles - reset_cycles
        result = loop.period(band, trim, vset, preset=True, pump_en=False,
                             pfd_rst=held, div_rst=held, modulus=n_int)
        yield False, result.cycles, n, loop.v2
    loop.modulator = mash11(n_int, fraction) if fraction else None

    # release phase against the ring's edges
    lag_cycles = loop.ring.frequency(band, loop.v2) * loop.release_lag
    loop.ring_fraction = (phase * EDGE_MARGIN - lag_cycles) % 1.0

    locked = Loop(params)
    locked.start_locked(band, n)

    for _ in range(MAX_PERIODS):
        cycles = loop.period(band, trim, vset, modulus=n_int).cycles
        reference = locked.period(band, trim, vset, modulus=n_int).cycles
        yield True, cycles, reference, loop.v2


def settle(params, counts, n, band, trim, v_start, vset, phase=1.0):
    """Reference periods from the release until the ring stays within 100 ppm.

    The error in each period after the release is the ring's cycle count less
    that of a locked run on the same channel with the same modulus sequence,
    over N (settling_periods). Settling ends at the end of the first period
    from which every error stays within SETTLE_PPM.
    """
    tolerance = SETTLE_PPM * 1e-6
    last_bad = -1
    k = -1
    vctrl = v_start
    for released, cycles, reference, vctrl in settling_periods(params, counts, n, band, trim,
                                                               v_start, vset, phase):
        if not released:
            continue
        k += 1
        if abs(cycles - reference) > tolerance * n:
            last_bad = k
        if k >= MIN_PERIODS and k - last_bad >= SETTLED_PERIODS:
            return last_bad + 1, vctrl
    return math.inf, vctrl


def ladder_step(params, taps):
    span = params["taps"][-1] - params["taps"][0]
    return span / (taps - 1)


def preset_voltages(params, point, half):
    """Preset ends: half a tap either side of the lock voltage, and the logic's own tap.

    The logic predicts the lock voltage from the three Kv counts, which can
    miss the curved ring law, so its own tap is tried as well.
    """
    starts = [(-1.0, point["vctrl"] - half), (1.0, point["vctrl"] + half)]
    if half == ladder_step(params, len(params["taps"])) / 2 and "tap" in point:
        starts.append(("logic tap", params["taps"][point["tap"]]))
    return starts


def relock(params, counts, rows, taps, channels=None):
    """Worst relock (s) from the register write, over every reachable state.

    Each state is entered from either end of the window, with a preset error
    of half a tap either way and the logic's own tap, and with the release
    phase set both ways. channels, where given, limits the states.
    """
    half = 0.5 * ladder_step(params, taps)
    period = 1.0 / params["f_ref"]
    before = change_release_cycles(counts)
    ends = (params["taps"][0], params["taps"][-1])
    worst = (0.0, None)
    for point in rows:
        if channels is not None and point["n"] not in channels:
            continue
        if "error" in point:
            return math.inf, (point["n"], point["band"], "unreachable")
        for start in ends:
            for label, vset in preset_voltages(params, point, half):
                for phase in (-1.0, 1.0):
                    cycles, _ = settle(params, counts, point["n"], point["band"], point["trim"],
                                       start, vset, phase)
                    if (before + cycles) * period > worst[0]:
                        worst = ((before + cycles) * period,
                                 (point["n"], point["band"], f"from {start:.3f} V", label, phase))
    return worst


def cold_lock(params, counts, rows):
    """Worst cold lock (s) from the first write: the logic's sequence, then settling from the top tap."""
    half = 0.5 * ladder_step(params, counts["TAPS"])
    period = 1.0 / params["f_ref"]
    before = cold_release_cycles(counts)
    worst = (0.0, None)
    for row in rows:
        if row["n"] not in COLD_CHANNELS:
            continue
        if "error" in row:
            return math.inf, row["n"]
        for label, vset in preset_voltages(params, row, half):
            for phase in (-1.0, 1.0):
                cycles, _ = settle(params, counts, row["n"], row["band"], row["trim"],
                                   params["taps"][-1], vset, phase)
                if (before + cycles) * period > worst[0]:
                    worst = ((before + cycles) * period, (row["n"], row["band"], label, phase))
    return worst


# ----------------------------------------------------------------------------
# Jitter
# ----------------------------------------------------------------------------

def random_jitter(params, point, fraction_share=0.0):
    """Output phase noise by source at a lock point, and its rms jitter (s)."""
    loop = loop_at(params, point["icp"], point["kv"], point["n"])
    share = params["delays"]["pfd_reset"] * params["f_ref"] + fraction_share
    f = offsets()
    breakdown = output_noise(params, loop, f, share)
    carrier = point["n"] * params["f_ref"]
    return f, breakdown, jitter_s(f, sum(breakdown.values()), carrier)


def modulator_jitter(params, point, periods=NOISE_PERIODS, seed=NOISE_SEED):
    """Jitter (s) of a noiseless sampled run on a fractional channel, and the pump's conduction share.

    The modulator starts from a seeded accumulator state, and the ring phase
    at each reference edge is taken through Welch's estimate with 10 kHz bins.
    """
    n = point["n"]
    loop = Loop(params)
    n_int = loop.start_locked(point["band"], n)
    rng = np.random.default_rng(seed)
    _, fraction = split_channel(n)
    loop.modulator = mash11(n_int, fraction, int(rng.integers(0, 1 << 16)))

    excess = np.empty(periods)
    phase = 0.0
    conduction = 0.0
    for k in range(NOISE_SKIP + periods):
        result = loop.period(point["band"], point["trim"], 0.0, modulus=n_int)
        if k >= NOISE_SKIP:
            phase += result.cycles - n
            excess[k - NOISE_SKIP] = phase
            for edge in result.div:
                conduction += abs(edge - round(edge * params["f_ref"]) / params["f_ref"])

    radians = 2.0 * math.pi * (excess - excess.mean())
    f, psd = welch(radians, fs=params["f_ref"], nperseg=NOISE_SEGMENT, detrend="linear")
    band = (f >= F_LOW) & (f <= F_HIGH)
    carrier = n * params["f_ref"]
    share = conduction / (periods / params["f_ref"])
    return math.sqrt(integrate(f[band], psd[band])) / (2.0 * math.pi * carrier), share


# ----------------------------------------------------------------------------
# All figures
# ----------------------------------------------------------------------------

def evaluate(params, counts=None, noise_periods=NOISE_PERIODS, fine_taps=FINE_TAPS):
    """Model figures of the loop at one corner, from a parameter set and the logic's counts."""
    started = time.process_time()
    params = load(params)
    counts = cycle_counts() if counts is None else counts
    if not params["noise"]["sources"]:
        raise ValueError("parameter set has no noise sources")

    rows = small_signal(params, counts)
    good = [r for r in rows if "error" not in r]
    bw = [r["bw_mhz"] for r in rows]
    pm = [r["pm_deg"] for r in rows]
    period = 1.0 / params["f_ref"]

    relock_s, relock_case = relock(params, counts, rows, counts["TAPS"])
    halves = {r["n"] for r in rows if 2 * r["n"] == int(2 * r["n"])}
    fine_s, fine_case = relock(params, counts, rows, fine_taps, halves)
    cold_s, cold_case = cold_lock(params, counts, rows)
    flag = lock_flag_cycles(counts)

    # random jitter, worst integer channel
    integers = [r for r in good if r["n"] == int(r["n"])]
    noise = [(random_jitter(params, r), r) for r in integers]
    (f, breakdown, rj), worst_integer = max(noise, key=lambda item: item[0][2])

    # fractional channels: modulator run plus random noise with the wider conduction
    frac = []
    for n in FRACTIONAL:
        point = next(r for r in good if abs(r["n"] - n) < 0.03)
        point = dict(point, n=n, vctrl=Ring(params).lock_voltage(point["band"], n * params["f_ref"]))
        deterministic, share = modulator_jitter(params, point, noise_periods)
        random_part = random_jitter(params, point, share)[2]
        frac.append((math.hypot(deterministic, random_part), n, deterministic, random_part))
    jitter_frac = max(frac)

    return {
        "bw_min_mhz":     min(bw),
        "bw_max_mhz":     max(bw),
        "pm_min_deg":     min(pm),
        "relock_us":      relock_s * 1e6,
        "cold_lock_us":   cold_s * 1e6,
        "rj_int_ps":      rj * 1e12,
        "jitter_frac_ps": jitter_frac[0] * 1e12,
        "relock_flag_us": (change_release_cycles(counts) + flag) * period * 1e6,
        "cold_flag_us":   (cold_release_cycles(counts) + flag) * period * 1e6,
        "details": {
            "channels":          rows,
            "states":            len(rows),
            "unreachable":       [r["n"] for r in rows if "error" in r],
            "bw_min_channel":    (rows[int(np.argmin(bw))]["n"], rows[int(np.argmin(bw))]["band"]),
            "bw_max_channel":    (rows[int(np.argmax(bw))]["n"], rows[int(np.argmax(bw))]["band"]),
            "pm_min_channel":    (rows[int(np.argmin(pm))]["n"], rows[int(np.argmin(pm))]["band"]),
            "release_cycles":    {"change": change_release_cycles(counts),
                                  "cold": cold_release_cycles(counts), "lock flag": flag},
            "trims":             sorted({r["trim"] for r in good}),
            "relock_case":       relock_case,
            "relock_us_by_taps": {counts["TAPS"]: relock_s * 1e6,
                                  f"{fine_taps} (integer and half channels)": fine_s * 1e6},
            "relock_fine_case":  fine_case,
            "cold_lock_case":    cold_case,
            "rj_channel":        worst_integer["n"],
            "rj_carrier_hz":     worst_integer["n"] * params["f_ref"],
            "noise_offsets":     f,
            "noise_by_source":   breakdown,
            "noise_jitter_ps":   {k: jitter_s(f, v, worst_integer["n"] * params["f_ref"]) * 1e12
                                  for k, v in breakdown.items()},
            "fractional":        [{"n": n, "total_ps": t * 1e12, "modulator_ps": d * 1e12,
                                   "random_ps": r * 1e12} for t, n, d, r in frac],
            "sampling":          "continuous loop with a delay of half a reference period",
            "settling":          "ring cycles per reference period less those of a locked run "
                                 "with the same moduli, within 100 ppm of N from then on",
            "cpu_s":             time.process_time() - started,
        },
    }
