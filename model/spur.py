# ============================================================================
# spur.py                   reference spur from oscillator or control line
# ============================================================================

import math

import numpy as np

from .lock import checked_waveform, rising_edges

MIN_CROSSINGS    = 16       # carrier edges for a phase record
MIN_SPUR_PERIODS = 2        # record length, periods of f_spur
MIN_SAMPLES      = 4        # control samples per period of f_spur
PERIOD_SPREAD    = 0.25     # largest period deviation, share of median

# ----------------------------------------------------------------------------
# Narrowband FM
# ----------------------------------------------------------------------------

def fm_spur_dbc(kv, amplitude, f_spur):
    """Sideband (dBc) of ripple amplitude (V) at f_spur (Hz) on gain kv (Hz/V)."""
    if not (np.isfinite(kv) and np.isfinite(amplitude)):
        raise ValueError("kv and amplitude must be finite")
    checked_frequency(f_spur)

    ratio = abs(kv * amplitude) / (2.0 * f_spur)
    return 20.0 * math.log10(ratio) if ratio > 0 else -math.inf


def sideband_dbc(beta):
    """First sideband (dBc) of a phase modulation of peak beta (rad)."""
    # narrowband FM, J1/J0 = beta/2
    ratio = beta / 2.0
    return 20.0 * math.log10(ratio) if ratio > 0 else -math.inf


# ----------------------------------------------------------------------------
# Tone fit
# ----------------------------------------------------------------------------

def checked_frequency(frequency):
    if not (np.isfinite(frequency) and frequency > 0):
        raise ValueError("spur frequency must be positive and finite")
    return float(frequency)


def tone_amplitude(times, values, frequency, weights=None, order=1):
    """Peak amplitude of the component at frequency, offset and trend removed."""
    periods = math.floor((times[-1] - times[0]) * frequency)
    if periods < MIN_SPUR_PERIODS:
        raise ValueError(f"record is shorter than {MIN_SPUR_PERIODS} periods "
                         f"of the spur frequency")

    # last whole periods
    keep = times >= times[-1] - periods / frequency
    t = times[keep]
    v = values[keep]

    cycles = (t - t.mean()) * frequency
    angle = 2.0 * math.pi * cycles
    trend = [cycles ** power for power in range(order + 1)]
    basis = np.column_stack(trend + [np.sin(angle), np.cos(angle)])

    if weights is not None:
        root = np.sqrt(weights[keep])
        basis = basis * root[:, None]
        v = v * root

    coeffs = np.linalg.lstsq(basis, v, rcond=None)[0]
    return math.hypot(coeffs[-2], coeffs[-1])


def time_weights(times):
    # Weight each sample by its share of the time axis, because ngspice
    # crowds its points around edges and would otherwise bias the fit.
    steps = np.diff(times)
    return 0.5 * (np.append(steps, 0.0) + np.insert(steps, 0, 0.0))


# ----------------------------------------------------------------------------
# Carrier phase
# ----------------------------------------------------------------------------

def carrier_crossings(times, values):
    """Rising crossings (s) of the waveform mid level."""
    times, values = checked_waveform(times, values)

    high = values.max()
    low = values.min()
    if not high > low:
        raise ValueError("waveform is flat, no carrier found")

    try:
        crossings = rising_edges(times, values, 0.5 * (high + low))
    except ValueError:
        raise ValueError("waveform never rises through its mid level, "
                         "no carrier found") from None
    if crossings.size < MIN_CROSSINGS:
        raise ValueError(f"waveform has {crossings.size} carrier crossings, "
                         f"{MIN_CROSSINGS} needed")

    # irregular periods mean noise rather than a carrier
    periods = np.diff(crossings)
    median = np.median(periods)
    if (np.abs(periods - median) > PERIOD_SPREAD * median).any():
        raise ValueError("carrier periods are irregular, no carrier found")

    return crossings


def excess_phase(crossings):
    """Carrier phase (rad) at each crossing, less its straight-line fit."""
    cycle = np.arange(crossings.size, dtype=float)
    offset = crossings - crossings.mean()
    slope, intercept = np.polyfit(offset, cycle, 1)
    return 2.0 * math.pi * (cycle - (intercept + slope * offset))


def phase_spur_dbc(crossings, f_spur, order=1):
    f_spur = checked_frequency(f_spur)

    carrier = 1.0 / np.median(np.diff(crossings))
    if f_spur >= 0.5 * carrier:
        raise ValueError("spur frequency must be below half the carrier")

    beta = tone_amplitude(crossings, excess_phase(crossings), f_spur, order=order)
    return sideband_dbc(beta)


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def spur_dbc(times, values, f_spur):
    """Sideband (dBc) at f_spur from a sampled oscillator output."""
    return phase_spur_dbc(carrier_crossings(times, values), f_spur)


def worst_spur_dbc(times, values, f_spurs):
    """Highest sideband over f_spurs, as (f_spur in Hz, level in dBc)."""
    if f_spurs is None or len(f_spurs) == 0:
        raise ValueError("spur frequency list is empty")

    crossings = carrier_crossings(times, values)
    levels = [(phase_spur_dbc(crossings, f), float(f)) for f in f_spurs]
    level, frequency = max(levels)
    return frequency, level


def control_spur_dbc(times, vctrl, kv, f_spur, order=1):
    """Sideband (dBc) at f_spur from the control-line ripple and gain kv (Hz/V)."""
    times, vctrl = checked_waveform(times, vctrl)
    f_spur = checked_frequency(f_spur)

    if times.size < MIN_SAMPLES * (times[-1] - times[0]) * f_spur:
        raise ValueError(f"control record has fewer than {MIN_SAMPLES} samples "
                         f"per period of the spur frequency")

    amplitude = tone_amplitude(times, vctrl, f_spur, time_weights(times), order=order)
    return fm_spur_dbc(kv, amplitude, f_spur)
