# ============================================================================
# centre.py                 pump scale and filter choice
# ============================================================================

import argparse
import copy
import itertools
import json
import math
import time
from pathlib import Path

import numpy as np

from . import logic_rules
from .blocks import Pump, Ring
from .figures import channel_list, relock
from .figures import small_signal as channel_rows
from .params import load
from .timing import cycle_counts

# A set's corner spread is read as its filter over the values of the circuit
# that the set was measured on, so these must follow xschem/lpf.sch.
PRESENT    = {"scale": 1.0, "r1": 8e3, "c1": 35e-12, "c2": 2.25e-12}
BW_LOW     = 3.0        # MHz, the specification's bandwidth window
BW_HIGH    = 5.0
PM_LEAST   = 56.0       # degrees, 6 degrees over the specification's 50
R1_GRID    = np.arange(6.4e3, 16.01e3, 1.6e3)
C1_GRID    = np.arange(15e-12, 45.1e-12, 5e-12)
C2_GRID    = np.arange(1.0e-12, 3.01e-12, 0.25e-12)
BW_ROOM    = 1.05       # least ratio of the bandwidth extremes to the window's ends
PROBE_LIST = 24         # candidates probed for relock
FREQUENCY  = np.logspace(5, 8, 300)
SHORTLIST  = 5

# ----------------------------------------------------------------------------
# Lock points and trims
# ----------------------------------------------------------------------------

def corner_points(params, counts):
    """Band, counts, lock tap and gains of every channel and every band that the logic can choose."""
    ring = Ring(params)
    pump = Pump(params)
    points = []
    for n in channel_list():
        for band in logic_rules.choosable_bands(ring, n, counts, params["f_ref"]):
            centre, kv = logic_rules.ring_counts(ring, band, counts, params["f_ref"])
            voltage = ring.lock_voltage(band, n * params["f_ref"])
            points.append({"n": n, "band": band, "kv_counts": kv, "centre": centre,
                           "tap": logic_rules.nearest_tap(kv, n, counts),
                           "vctrl": voltage, "kv": ring.gain(band, voltage),
                           "scale": pump.scale(voltage)})
    return points


def trims_at(points, counts, register):
    return np.array([logic_rules.choose_trim(p["kv_counts"], p["centre"], p["tap"], counts, register)
                     for p in points])


# ----------------------------------------------------------------------------
# Small-signal loop of every channel at once
# ----------------------------------------------------------------------------

def at_corner(params, r1, c1, c2):
    """Filter values scaled by the set's corner spread."""
    rf = params["filter"]["r1"] / PRESENT["r1"]
    cf = params["filter"]["c1"] / PRESENT["c1"]
    return r1 * rf, c1 * cf, c2 * cf


def loop_arrays(params, points, trims, scale, r1, c1, c2):
    """Loop gain of every channel (rows) over FREQUENCY (columns)."""
    r1, c1, c2 = at_corner(params, r1, c1, c2)
    icp = np.array([params["pump"]["icp"][t] * p["scale"] for p, t in zip(points, trims)]) * scale
    kv = np.array([p["kv"] for p in points])
    n = np.array([p["n"] for p in points])

    s = 2j * np.pi * FREQUENCY
    series = c1 * c2 / (c1 + c2)
    z = (1.0 + s * r1 * c1) / (s * (c1 + c2) * (1.0 + s * r1 * series))
    delay = np.exp(-s * 0.5 / params["f_ref"])
    return (icp * kv / n)[:, None] * (z * delay / s)[None, :]


def loop_arrays_at(params, points, trims, scale, r1, c1, c2, frequency):
    """Loop gain of each channel at its own frequency."""
    r1, c1, c2 = at_corner(params, r1, c1, c2)
    icp = np.array([params["pump"]["icp"][t] * p["scale"] for p, t in zip(points, trims)]) * scale
    kv = np.array([p["kv"] for p in points])
    n = np.array([p["n"] for p in points])
    s = 2j * np.pi * frequency
    series = c1 * c2 / (c1 + c2)
    z = (1.0 + s * r1 * c1) / (s * (c1 + c2) * (1.0 + s * r1 * series))
    return icp * kv / n * z * np.exp(-s * 0.5 / params["f_ref"]) / s


def last_crossing(values, level):
    """Frequency at the last fall of each row through level, interpolated in log f."""
    logf = np.log(FREQUENCY)
    rows = np.arange(values.shape[0])
    above = values >= level
    if not above[:, 0].all() or above[:, -1].any():
        raise ValueError("a loop has no crossing inside the frequency grid")
    k = values.shape[1] - 1 - np.argmax(above[:, ::-1], axis=1)
    fraction = (values[rows, k] - level) / (values[rows, k] - values[rows, k + 1])
    return np.exp(logf[k] + fraction * (logf[k + 1] - logf[k]))


def small_signal(corners, sets, trims, scale, r1, c1, c2):
    bw, pm = [], []
    for name, points in corners.items():
        gain = loop_arrays(sets[name], points, trims[name], scale, r1, c1, c2)
        bw.append(last_crossing(np.abs(gain / (1.0 + gain)), 1.0 / math.sqrt(2.0)))
        crossover = last_crossing(np.abs(gain), 1.0)
        angle = np.angle(loop_arrays_at(sets[name], points, trims[name], scale, r1, c1, c2, crossover))
        pm.append(180.0 + np.degrees(angle))
    bw = np.concatenate(bw) / 1e6
    pm = np.concatenate(pm)
    return bw.min(), bw.max(), pm.min()


def centred_scale(corners, sets, trims, r1, c1, c2):
    """Pump scale that puts the bandwidth extremes at equal ratios inside the window."""
    low, high = 0.3, 3.0
    for _ in range(14):
        scale = math.sqrt(low * high)
        bw_min, bw_max, _ = small_signal(corners, sets, trims, scale, r1, c1, c2)
        if bw_min * bw_max > BW_LOW * BW_HIGH:
            high = scale
        else:
            low = scale
    return math.sqrt(low * high)


# ----------------------------------------------------------------------------
# Candidate sets
# ----------------------------------------------------------------------------

def adjusted(params, counts, scale, r1, c1, c2):
    """Copy of a parameter set with a new pump scale and filter, the corner's spread kept."""
    out = copy.deepcopy(params)
    out["pump"]["icp"] = [i * scale for i in params["pump"]["icp"]]
    r1, c1, c2 = at_corner(params, r1, c1, c2)
    out["filter"] = {"r1": r1, "c1": c1, "c2": c2}
    return out


def relock_figures(sets, counts, scale, r1, c1, c2, taps):
    out = {}
    for name, params in sets.items():
        candidate = adjusted(params, counts, scale, r1, c1, c2)
        rows = channel_rows(candidate, counts)
        out[name] = relock(candidate, counts, rows, taps)[0] * 1e6
    return out


def probe_relock(params, counts, scale, r1, c1, c2):
    """Worst relock (us) from the register write over the integer and half channels."""
    candidate = adjusted(params, counts, scale, r1, c1, c2)
    rows = channel_rows(candidate, counts)
    halves = {r["n"] for r in rows if 2 * r["n"] == int(2 * r["n"])}
    return relock(candidate, counts, rows, counts["TAPS"], halves)[0] * 1e6


def describe(name, value):
    print(f"{name:<34} {value}")


def main():
    parser = argparse.ArgumentParser(description="pump scale and filter")
    parser.add_argument("sets", nargs="+", help="parameter sets, one a corner")
    parser.add_argument("--package", default=None, help="logic package with the cycle counts")
    parser.add_argument("--write", default=None, help="folder for the centred parameter sets")
    args = parser.parse_args()
    started = time.process_time()

    counts = dict(cycle_counts(args.package))
    sets = {}
    for path in args.sets:
        params = load(path)
        sets[params["corner"]] = params
        describe(f"set {params['corner']}", f"{path} ({params['source']}, {params['run']})")

    corners = {name: corner_points(params, counts) for name, params in sets.items()}

    # trim target of the package, chosen with the span weights by model/gain_shape.py
    register = counts["TRIM_TARGET_DEFAULT"]
    trims = {name: trims_at(points, counts, register) for name, points in corners.items()}
    describe("trim target register", f"{register} ({register / (1 << counts['TRIM_TARGET_FRAC_BITS']):.4f})")
    for name in corners:
        describe(f"trims at {name}", f"{trims[name].min()} to {trims[name].max()}, "
                 f"median {np.median(trims[name]):.1f}")

    # present loop with the new target
    base = PRESENT
    bw_min, bw_max, pm_min = small_signal(corners, sets, trims, base["scale"], base["r1"], base["c1"], base["c2"])
    describe("present loop, new target", f"bw {bw_min:.2f} to {bw_max:.2f} MHz, pm {pm_min:.1f} deg")

    # filter grid, each with the pump scale that centres the bandwidth
    ranked = []
    for r1, c1, c2 in itertools.product(R1_GRID, C1_GRID, C2_GRID):
        scale = centred_scale(corners, sets, trims, r1, c1, c2)
        bw_min, bw_max, pm_min = small_signal(corners, sets, trims, scale, r1, c1, c2)
        room = min(bw_min / BW_LOW, BW_HIGH / bw_max)
        if pm_min >= PM_LEAST and room >= BW_ROOM:
            ranked.append((r1 * c1, room, pm_min, scale, r1, c1, c2, bw_min, bw_max))
    if not ranked:
        raise SystemExit(f"no filter in the grid keeps {PM_LEAST} degrees and the bandwidth room")
    describe("filters with margin and room", f"{len(ranked)} of "
             f"{len(R1_GRID) * len(C1_GRID) * len(C2_GRID)}")

    # the fastest zeros first, then a relock probe at the slowest corner
    ranked.sort()
    slow = sets.get("ss", next(iter(sets.values())))
    probed = []
    for _, room, pm_min, scale, r1, c1, c2, bw_min, bw_max in ranked[:PROBE_LIST]:
        probed.append((probe_relock(slow, counts, scale, r1, c1, c2),
                       room, pm_min, scale, r1, c1, c2, bw_min, bw_max))
    probed.sort()
    describe("probed for relock", f"{len(probed)}, at {slow['corner']}")

    # relock of the best few decides
    print()
    print(f"{'scale':>6} {'R1 kohm':>8} {'C1 pF':>6} {'C2 pF':>6} {'bw MHz':>12} {'pm deg':>7} "
          + " ".join(f"{'relock ' + n:>10}" for n in sets))
    best = None
    for _, room, pm_min, scale, r1, c1, c2, bw_min, bw_max in probed[:SHORTLIST]:
        times = relock_figures(sets, counts, scale, r1, c1, c2, counts["TAPS"])
        worst = max(times.values())
        print(f"{scale:6.3f} {r1 / 1e3:8.2f} {c1 * 1e12:6.1f} {c2 * 1e12:6.2f} "
              f"{bw_min:5.2f} {bw_max:5.2f} {pm_min:7.1f} "
              + " ".join(f"{times[n]:10.3f}" for n in sets))
        if best is None or worst < best[0]:
            best = (worst, scale, r1, c1, c2, bw_min, bw_max, pm_min, times)

    worst, scale, r1, c1, c2, bw_min, bw_max, pm_min, times = best
    tt = sets.get("tt", next(iter(sets.values())))
    icp8 = tt["pump"]["icp"][8] * scale
    print()
    describe("choice: pump reference scale", f"{scale:.3f} ({icp8 * 1e6:.2f} uA at trim 8 at {tt['corner']})")
    describe("choice: R1, C1, C2", f"{r1 / 1e3:.2f} kohm, {c1 * 1e12:.1f} pF, {c2 * 1e12:.2f} pF")
    describe("choice: trim target register", register)
    describe("bandwidth over channels and corners", f"{bw_min:.2f} to {bw_max:.2f} MHz")
    describe("phase margin, least", f"{pm_min:.1f} deg")
    for name, value in times.items():
        describe(f"relock at {name}, {counts['TAPS']} taps", f"{value:.3f} us")
    fine = relock_figures(sets, counts, scale, r1, c1, c2, 17)
    for name, value in fine.items():
        describe(f"relock at {name}, 17 taps", f"{value:.3f} us")
    if args.write:
        folder = Path(args.write)
        folder.mkdir(parents=True, exist_ok=True)
        for name, params in sets.items():
            centred = adjusted(params, counts, scale, r1, c1, c2)
            centred["run"] = f"{params['run']}, centred by model/centre.py"
            (folder / f"{name}.json").write_text(json.dumps(centred, indent=1))
        describe("centred sets", folder)
    describe("cpu_s", f"{time.process_time() - started:.1f}")


if __name__ == "__main__":
    main()
