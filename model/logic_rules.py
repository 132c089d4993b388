# ============================================================================
# logic_rules.py            band choice, trim and lock tap of the logic
# ============================================================================

import math

FRACTION_BITS = 16      # channel word fraction
BANDS         = 32
SAR_BITS      = (16, 8, 4, 2, 1)


class CalibrationError(ValueError):
    """The Kv counts have the wrong sign or are too small, so no trim is written."""


# ----------------------------------------------------------------------------
# Counts
# ----------------------------------------------------------------------------

def channel_word(n):
    """Channel word N * 2^16, as the logic holds it."""
    word = round(n * (1 << FRACTION_BITS))
    if word <= 0:
        raise ValueError("channel must be positive")
    return word


def both_edge_count(frequency, cycles, f_ref):
    """Both-edge count of cnt8 (f/8) over cycles reference periods."""
    return math.floor(frequency * cycles / (4.0 * f_ref))


def target_count(n, counts):
    """Search count of channel n, N * SEARCH_COUNT_CYCLES / 4."""
    return channel_word(n) * counts["SEARCH_COUNT_CYCLES"] / 4.0 / (1 << FRACTION_BITS)


def trim_target(counts, register=None):
    value = counts["TRIM_TARGET_DEFAULT"] if register is None else register
    return value / (1 << counts["TRIM_TARGET_FRAC_BITS"])


# ----------------------------------------------------------------------------
# Band search
# ----------------------------------------------------------------------------

def choose_band(count_of, n, counts):
    """Band from the SAR and the neighbour step; count_of(band) gives the search count."""
    target = target_count(n, counts)
    band = 0
    band_count = None

    # SAR, a higher code runs slower
    for bit in SAR_BITS:
        trial = band | bit
        count = count_of(trial)
        if count >= target:
            band, band_count = trial, count

    # neighbour on the slow side, or band 0 when no trial was fast
    if band_count is None:
        return 0

    neighbour = min(band + 1, BANDS - 1)
    count = count_of(neighbour)
    if abs(count - target) < abs(band_count - target):
        return neighbour
    return band


# ----------------------------------------------------------------------------
# Trim
# ----------------------------------------------------------------------------

def choose_trim(count_low, count_high, centre, counts, register=None, minimum=None):
    """Trim (0 to 15) that brings (TRIM_BASE + trim) delta nearest target * centre."""
    frac = 1 << counts["TRIM_TARGET_FRAC_BITS"]
    target = counts["TRIM_TARGET_DEFAULT"] if register is None else register
    minimum = counts.get("KV_MIN_DEFAULT", 0) if minimum is None else minimum

    delta = count_high - count_low
    if delta <= 0:
        raise CalibrationError(f"Kv count difference {delta} is not positive")
    if delta * frac < minimum * centre:
        raise CalibrationError(f"Kv count difference {delta} is below "
                               f"{minimum / frac:.3f} of the centre count {centre}")

    goal = target * centre
    distances = [abs((counts["TRIM_BASE"] + trim) * delta * frac - goal)
                 for trim in range(16)]
    return distances.index(min(distances))


# ----------------------------------------------------------------------------
# Lock tap
# ----------------------------------------------------------------------------

def predicted_tap(count_low, count_high, n, counts):
    """Predicted lock voltage in taps, from the two Kv counts by linear interpolation."""
    kv_target = n * counts["KV_COUNT_CYCLES"] / 4.0
    if count_high <= count_low:
        raise CalibrationError("Kv counts do not rise from tap 0 to the top tap")
    return (counts["TAPS"] - 1) * (kv_target - count_low) / (count_high - count_low)


def in_window(count_low, count_high, n, counts):
    return 0.0 <= predicted_tap(count_low, count_high, n, counts) <= counts["TAPS"] - 1


def nearest_tap(count_low, count_high, n, counts):
    """Tap nearest the predicted lock voltage, halves rounded up."""
    tap = predicted_tap(count_low, count_high, n, counts)
    top = counts["TAPS"] - 1
    if not 0.0 <= tap <= top:
        raise ValueError(f"channel {n} lies outside the window of this band")
    return min(int(math.floor(tap + 0.5)), top)


# ----------------------------------------------------------------------------
# Calibration of one channel
# ----------------------------------------------------------------------------

def calibrate(ring, n, counts, f_ref, register=None, minimum=None):
    """Band, trim, tap and predicted lock tap that the logic reaches for channel n."""
    top = counts["TAPS"] - 1
    middle = ring.taps[counts["MIDDLE_TAP"]]

    def count_of(band):
        return both_edge_count(ring.frequency(band, middle),
                               counts["SEARCH_COUNT_CYCLES"], f_ref)

    band = choose_band(count_of, n, counts)
    low = both_edge_count(ring.frequency(band, ring.taps[0]), counts["KV_COUNT_CYCLES"], f_ref)
    high = both_edge_count(ring.frequency(band, ring.taps[top]), counts["KV_COUNT_CYCLES"], f_ref)
    trim = choose_trim(low, high, count_of(band), counts, register, minimum)
    return {"band": band, "trim": trim, "low": low, "high": high, "centre": count_of(band),
            "predicted": predicted_tap(low, high, n, counts),
            "tap": nearest_tap(low, high, n, counts)}
