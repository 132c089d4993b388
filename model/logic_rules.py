# ============================================================================
# logic_rules.py            band choice, trim and lock tap of the logic
# ============================================================================

import math

FRACTION_BITS = 16      # channel word fraction
BANDS         = 32
SAR_BITS      = (16, 8, 4, 2, 1)
COUNT_ERRORS  = (-1, 0, 1)


class CalibrationError(ValueError):
    """The Kv counts have the wrong sign or are too small, so no entry is written."""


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


def kv_target(n, counts):
    """Kv count of channel n, N * KV_COUNT_CYCLES / 4."""
    return channel_word(n) * counts["KV_COUNT_CYCLES"] / 4.0 / (1 << FRACTION_BITS)


def trim_target(counts, register=None):
    value = counts["TRIM_TARGET_DEFAULT"] if register is None else register
    return value / (1 << counts["TRIM_TARGET_FRAC_BITS"])


def kv_taps(counts):
    """Taps of the three Kv counts: the window's ends and its middle."""
    return 0, counts["MIDDLE_TAP"], counts["TAPS"] - 1


# ----------------------------------------------------------------------------
# Band search
# ----------------------------------------------------------------------------

def keep_faster(faster, slower, target, counts):
    """Whether the split between two bands' search counts keeps the faster (lower) band.

    The faster band is kept while the target lies within (scale - split) / scale
    of the spacing from its count, ties included, since the ring's gain is
    weaker below the middle tap than above it.
    """
    split, scale = counts["BAND_SPLIT"], counts["BAND_SPLIT_SCALE"]
    return (faster - target) * split <= (target - slower) * (scale - split)


def choose_band(count_of, n, counts):
    """Band from the SAR and the neighbour step; count_of(band) gives the search count."""
    target = target_count(n, counts)
    band, band_count = 0, None

    # SAR, a higher code runs slower
    for bit in SAR_BITS:
        trial = band | bit
        count = count_of(trial)
        if count >= target:
            band, band_count = trial, count

    # no trial fast: band 0 against band 1, the last trial
    if band_count is None:
        return 0 if keep_faster(count_of(0), count_of(1), target, counts) else 1

    # neighbour on the slow side
    if band == BANDS - 1:
        return band
    return band if keep_faster(band_count, count_of(band + 1), target, counts) else band + 1


def lookup_band(centres, n, counts):
    """Stored band that a channel change may use, or None where it must search.

    centres maps each band with a valid centre count to that count. The lookup
    needs the two valid counts that bracket the target and splits between
    them as the search does; past band 0 or band 31 it needs that band and its
    one neighbour.
    """
    target = target_count(n, counts)
    if 0 in centres and 1 in centres and target > centres[0]:
        return 0
    for band in range(BANDS - 1):
        if band in centres and band + 1 in centres and \
                centres[band] >= target > centres[band + 1]:
            faster = keep_faster(centres[band], centres[band + 1], target, counts)
            return band if faster else band + 1
    last = BANDS - 1
    if last in centres and last - 1 in centres and centres[last] >= target:
        return last
    return None


# ----------------------------------------------------------------------------
# Calibration checks
# ----------------------------------------------------------------------------

def check_counts(kv, centre, counts, minimum=None):
    """Raise CalibrationError unless the three Kv counts rise and span enough."""
    low, middle, high = kv
    frac = 1 << counts["TRIM_TARGET_FRAC_BITS"]
    minimum = counts.get("KV_MIN_DEFAULT", 0) if minimum is None else minimum
    if not low < middle < high:
        raise CalibrationError(f"Kv counts {low}, {middle}, {high} do not rise over the window")
    if (high - low) * frac < minimum * centre:
        raise CalibrationError(f"Kv count difference {high - low} is below "
                               f"{minimum / frac:.3f} of the centre count {centre}")


# ----------------------------------------------------------------------------
# Lock tap
# ----------------------------------------------------------------------------

def predicted_tap(kv, n, counts):
    """Predicted lock voltage in taps, linear between the three Kv counts."""
    low, middle, high = kv
    half = counts["MIDDLE_TAP"]
    target = kv_target(n, counts)
    if not low < middle < high:
        raise CalibrationError("Kv counts do not rise over the window")
    if target <= middle:
        return half * (target - low) / (middle - low)
    return half + half * (target - middle) / (high - middle)


def in_window(kv, n, counts):
    return 0.0 <= predicted_tap(kv, n, counts) <= counts["TAPS"] - 1


def nearest_tap(kv, n, counts):
    """Tap nearest the predicted lock voltage, halves rounded up."""
    tap = predicted_tap(kv, n, counts)
    top = counts["TAPS"] - 1
    if not 0.0 <= tap <= top:
        raise ValueError(f"channel {n} lies outside the window of this band")
    return min(int(math.floor(tap + 0.5)), top)


# ----------------------------------------------------------------------------
# Trim
# ----------------------------------------------------------------------------

def local_span(kv, tap, counts):
    """Kv count difference over the window at the gain of the tap, times SPAN_WEIGHT_SCALE.

    Each tap weighs the lower and upper halves of the three counts by its own
    pair, fitted to the ring's law (model/gain_shape.py).
    """
    low, middle, high = kv
    return (counts["SPAN_LOW_WEIGHTS"][tap] * (middle - low)
            + counts["SPAN_HIGH_WEIGHTS"][tap] * (high - middle))


def choose_trim(kv, centre, tap, counts, register=None):
    """Trim (0 to 15) that brings (TRIM_BASE + trim) times the local span nearest target * centre.

    Ties go to the lower trim, and a span of zero or less takes the top trim.
    """
    frac = 1 << counts["TRIM_TARGET_FRAC_BITS"]
    target = counts["TRIM_TARGET_DEFAULT"] if register is None else register
    span = local_span(kv, tap, counts)
    if span <= 0:
        return 15

    goal = target * centre
    scaled = span * frac // counts["SPAN_WEIGHT_SCALE"]
    distances = [abs((counts["TRIM_BASE"] + trim) * scaled - goal) for trim in range(16)]
    return distances.index(min(distances))


# ----------------------------------------------------------------------------
# Calibration of one channel
# ----------------------------------------------------------------------------

def ring_counts(ring, band, counts, f_ref):
    """Search count and the three Kv counts of one band."""
    centre = both_edge_count(ring.frequency(band, ring.taps[counts["MIDDLE_TAP"]]),
                             counts["SEARCH_COUNT_CYCLES"], f_ref)
    kv = tuple(both_edge_count(ring.frequency(band, ring.taps[tap]), counts["KV_COUNT_CYCLES"], f_ref)
               for tap in kv_taps(counts))
    return centre, kv


def calibrate_band(ring, band, n, counts, f_ref, register=None, minimum=None):
    """Trim, tap and predicted lock tap that the logic reaches for channel n in a given band."""
    centre, kv = ring_counts(ring, band, counts, f_ref)
    check_counts(kv, centre, counts, minimum)
    tap = nearest_tap(kv, n, counts)
    return {"band": band, "trim": choose_trim(kv, centre, tap, counts, register),
            "kv": kv, "centre": centre, "predicted": predicted_tap(kv, n, counts), "tap": tap}


def search_band(ring, n, counts, f_ref, error=0):
    middle = ring.taps[counts["MIDDLE_TAP"]]

    def count_of(band):
        return both_edge_count(ring.frequency(band, middle), counts["SEARCH_COUNT_CYCLES"], f_ref) \
            + error

    return choose_band(count_of, n, counts)


def calibrate(ring, n, counts, f_ref, register=None, minimum=None):
    """Band, trim, tap and predicted lock tap that the search reaches for channel n."""
    band = search_band(ring, n, counts, f_ref)
    return calibrate_band(ring, band, n, counts, f_ref, register, minimum)


def choosable_bands(ring, n, counts, f_ref):
    """Every band that the search or the lookup can choose with its counts one off either way."""
    return sorted({search_band(ring, n, counts, f_ref, error) for error in COUNT_ERRORS})
