# ============================================================================
# timing.py                 cycle counts of the logic's sequence
# ============================================================================

import re
from pathlib import Path

PACKAGE = Path(__file__).resolve().parent.parent / "rtl" / "pll_pkg.sv"
PATTERN = re.compile(r"localparam\s+int\s+([A-Z_]+)\s*=\s*(\d+)\s*;")

NEEDED = (
    "BIAS_WAIT_CYCLES", "PRESET_CYCLES", "RESET_CYCLES",
    "SEARCH_SETTLE_CYCLES", "SEARCH_COUNT_CYCLES", "SEARCH_STEPS",
    "KV_SETTLE_CYCLES", "KV_COUNT_CYCLES",
    "LOCK_WINDOW_CYCLES", "LOCK_WINDOWS", "MODULATOR_LEAD_EDGES",
    "TRIM_BASE", "TRIM_SCALE", "TRIM_TARGET_DEFAULT", "TRIM_TARGET_FRAC_BITS",
    "TAPS", "MIDDLE_TAP",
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

    return counts
