# ============================================================================
# timing.py                 cycle counts of the logic's sequence
# ============================================================================

import re
from pathlib import Path

PACKAGE = Path(__file__).resolve().parent.parent / "rtl" / "pll_pkg.sv"
PATTERN = re.compile(r"localparam\s+int\s+([A-Z_][A-Z0-9_]*)\s*=\s*(-?\d+)\s*;")

NEEDED = (
    "BIAS_WAIT_CYCLES", "PRESET_CYCLES", "RESET_CYCLES",
    "SEARCH_SETTLE_CYCLES", "SEARCH_COUNT_CYCLES", "SEARCH_STEPS",
    "KV_SETTLE_CYCLES", "KV_COUNT_CYCLES",
    "LOCK_WINDOW_CYCLES", "LOCK_WINDOWS", "MODULATOR_LEAD_EDGES",
    "TRIM_BASE", "TRIM_SCALE", "TRIM_TARGET_DEFAULT", "TRIM_TARGET_FRAC_BITS",
    "TAPS", "MIDDLE_TAP", "BAND_SPLIT", "BAND_SPLIT_SCALE", "SPAN_WEIGHT_SCALE",
    "KV_POINTS", "GO_CYCLES", "LOOKUP_CYCLES", "MEASURE_EXTRA_CYCLES", "SEARCH_START_CYCLES",
    "TRIM_SEARCH_CYCLES", "LOCK_LATENCY_CYCLES",
)


def cycle_counts(path=None):
    """Every cycle count of rtl/pll_pkg.sv, by name."""
    path = Path(path) if path is not None else PACKAGE
    if not path.is_file():
        raise FileNotFoundError(f"logic package {path} is missing")

    counts = {name: int(value) for name, value in PATTERN.findall(path.read_text())}

    missing = [name for name in NEEDED if name not in counts]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    if counts["TAPS"] < 2 or not 0 <= counts["MIDDLE_TAP"] < counts["TAPS"]:
        raise ValueError(f"{path} has an impossible tap count")
    if not 0 < counts["BAND_SPLIT"] < counts["BAND_SPLIT_SCALE"]:
        raise ValueError(f"{path} has an impossible band split")

    # span weights, one pair a tap
    for side in ("LOW", "HIGH"):
        names = [f"SPAN_{side}_WEIGHT_{tap}" for tap in range(counts["TAPS"])]
        absent = [name for name in names if name not in counts]
        if absent:
            raise ValueError(f"{path} lacks {', '.join(absent)}")
        counts[f"SPAN_{side}_WEIGHTS"] = tuple(counts[name] for name in names)

    return counts


# ----------------------------------------------------------------------------
# Sequence lengths
# ----------------------------------------------------------------------------
# Reference cycles from the register write that starts a sequence to the
# release of preset, PFD and divider, summed from the package's counts. The
# logic bench checks each sum against the logic's own timing.

def measure_cycles(counts, settle, window):
    return counts[settle] + counts[window] + counts["MEASURE_EXTRA_CYCLES"]


def change_release_cycles(counts):
    """Write of go to release, for a change that uses a stored code."""
    return (counts["GO_CYCLES"] + counts["LOOKUP_CYCLES"] + counts["TRIM_SEARCH_CYCLES"]
            + counts["PRESET_CYCLES"])


def search_release_cycles(counts):
    """Write of go to release, for a change that searches with the bias already on."""
    return (counts["GO_CYCLES"] + counts["LOOKUP_CYCLES"] + counts["PRESET_CYCLES"]
            + counts["SEARCH_START_CYCLES"]
            + counts["SEARCH_STEPS"] * measure_cycles(counts, "SEARCH_SETTLE_CYCLES", "SEARCH_COUNT_CYCLES")
            + counts["KV_POINTS"] * measure_cycles(counts, "KV_SETTLE_CYCLES", "KV_COUNT_CYCLES")
            + counts["TRIM_SEARCH_CYCLES"] + counts["PRESET_CYCLES"])


def cold_release_cycles(counts):
    """Write of the first go to release, bias wait included."""
    return counts["BIAS_WAIT_CYCLES"] + search_release_cycles(counts)


def lock_flag_cycles(counts):
    """Release to the lock flag, for a loop that slips no cycle."""
    return counts["LOCK_LATENCY_CYCLES"] + counts["LOCK_WINDOWS"] * counts["LOCK_WINDOW_CYCLES"]
