# ============================================================================
# gain_shape.py             span weights and trim target from the ring's law
# ============================================================================

import argparse
import json
import math
from pathlib import Path

import numpy as np

from . import logic_rules
from .blocks import Ring
from .figures import channel_list, small_signal
from .params import load
from .timing import cycle_counts

BW_LOW      = 3.0       # MHz, the specification's bandwidth window
BW_HIGH     = 5.0
LEAST_FIT   = 8         # lock points a tap needs for a fit of its own
TARGET_LOW  = 1200      # register values scanned for the target
TARGET_HIGH = 2400

# ----------------------------------------------------------------------------
# Lock points by tap
# ----------------------------------------------------------------------------

def lock_points(sets, counts):
    """Count halves and the true window gain in counts of every reachable state, by tap."""
    points = {tap: [] for tap in range(counts["TAPS"])}
    for params in sets:
        ring = Ring(params)
        f_ref = params["f_ref"]
        width = ring.taps[-1] - ring.taps[0]
        for n in channel_list():
            for band in logic_rules.choosable_bands(ring, n, counts, f_ref):
                centre, kv = logic_rules.ring_counts(ring, band, counts, f_ref)
                tap = logic_rules.nearest_tap(kv, n, counts)
                gain = ring.gain(band, ring.lock_voltage(band, n * f_ref))
                window = gain * width * counts["KV_COUNT_CYCLES"] / (4.0 * f_ref)
                points[tap].append((kv[1] - kv[0], kv[2] - kv[1], window))
    return points


# ----------------------------------------------------------------------------
# Weights
# ----------------------------------------------------------------------------

def secant_weights(tap, counts):
    """Secant of the half of the window that holds the tap, for taps with few lock points."""
    half = counts["MIDDLE_TAP"]
    if tap < half:
        return 2.0, 0.0
    if tap > half:
        return 0.0, 2.0
    return 1.0, 1.0


def fit_weights(points, counts):
    """Per tap, the pair that brings the weighted halves nearest the true gain in relative terms."""
    scale = counts["SPAN_WEIGHT_SCALE"]
    weights = {}
    for tap, rows in points.items():
        if len(rows) >= LEAST_FIT:
            halves = np.array([[low, high] for low, high, _ in rows], dtype=float)
            truth = np.array([window for _, _, window in rows])
            pair = np.linalg.lstsq(halves / truth[:, None], np.ones(len(rows)), rcond=None)[0]
        else:
            pair = secant_weights(tap, counts)
        weights[tap] = tuple(int(round(w * scale)) for w in pair)
    return weights


# ----------------------------------------------------------------------------
# Target
# ----------------------------------------------------------------------------

def bandwidths(params, counts, register):
    """Least and greatest bandwidth (MHz) of every state with the target register."""
    rows = small_signal(params, dict(counts, TRIM_TARGET_DEFAULT=register))
    return min(r["bw_mhz"] for r in rows), max(r["bw_mhz"] for r in rows)


def choose_target(sets, counts, step=25):
    """Register value whose worst bandwidth sits furthest inside the window in log terms."""
    best = None
    for register in range(TARGET_LOW, TARGET_HIGH + 1, step):
        spans = [bandwidths(params, counts, register) for params in sets]
        low = min(s[0] for s in spans)
        high = max(s[1] for s in spans)
        room = min(math.log(low / BW_LOW), math.log(BW_HIGH / high))
        if best is None or room > best[0]:
            best = (room, register, low, high)
    return best


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def package_lines(weights, counts):
    lines = []
    for side, index in (("LOW", 0), ("HIGH", 1)):
        for tap in range(counts["TAPS"]):
            name = f"SPAN_{side}_WEIGHT_{tap}"
            lines.append(f"    localparam int {name:<21}= {weights[tap][index]};")
    return lines


def main():
    parser = argparse.ArgumentParser(description="fits the logic's span weights and trim target")
    parser.add_argument("sets", nargs="+", help="parameter sets of the model bench, one a corner")
    parser.add_argument("--package", default=None, help="logic package for the other counts")
    args = parser.parse_args()

    counts = dict(cycle_counts(args.package))
    sets = [load(json.loads(Path(path).read_text())) for path in args.sets]

    points = lock_points(sets, counts)
    weights = fit_weights(points, counts)
    for tap in range(counts["TAPS"]):
        counts[f"SPAN_LOW_WEIGHT_{tap}"], counts[f"SPAN_HIGH_WEIGHT_{tap}"] = weights[tap]
    counts["SPAN_LOW_WEIGHTS"] = tuple(weights[t][0] for t in range(counts["TAPS"]))
    counts["SPAN_HIGH_WEIGHTS"] = tuple(weights[t][1] for t in range(counts["TAPS"]))

    room, register, low, high = choose_target(sets, counts)
    for tap in range(counts["TAPS"]):
        print(f"tap {tap}: {len(points[tap])} lock points, weights {weights[tap]}")
    print("\n".join(package_lines(weights, counts)))
    print(f"    localparam int TRIM_TARGET_DEFAULT  = {register};")
    print(f"bandwidth {low:.3f} to {high:.3f} MHz over the sets, room {room:.3f} in log terms")


if __name__ == "__main__":
    main()
