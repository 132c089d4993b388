#!/usr/bin/env python3
# ============================================================================
# loop.py                   closed-loop lock bench at one corner
# ============================================================================

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(1, str(ROOT))

import loop_deck as deck                # noqa: E402
from model import lock, spur            # noqa: E402

LOCK_CYCLES  = 40
LOCKED_REFS  = 10           # reference cycles of the lock run
NEAR_STEP    = 0.008        # V, second ring of the divider run
SPUR_OFFSET  = 250e6        # Hz
OSDI         = "/opt/pdk/asap7/models/osdi/bsimcmg.osdi"

LOG_ERROR = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|error:|simulation\(s\) aborted|interrupted due to error"
    r"|timestep too small|no such command|is not a valid .* line|undefined parameter"
    r"|unable to open|too (few|many) parameters|unknown subckt|could not find"
    r"|no such vector|cannot open|failed!", re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)\s*$", re.M)
CPU   = re.compile(r"^\s*Total analysis time \(seconds\)\s*=\s*([\d.eE+-]+)", re.M)


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Corner and simulator
# ----------------------------------------------------------------------------

def corner_setting():
    names = ("CORNER", "VDD", "TEMP", "DIR", "HEADER", "NETLIST")
    missing = [f"SIGNOFF_{name}" for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    setting = {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}
    for name in ("header", "netlist"):
        if not Path(setting[name]).is_file():
            raise BenchError(f"{setting[name]} does not exist")
    setting["vdd"] = float(setting["vdd"])
    setting["dir"] = Path(setting["dir"]).resolve()
    setting["dir"].mkdir(parents=True, exist_ok=True)
    setting["cpu"] = {}
    return setting


def netlists_read(setting, behavioural):
    """Every file that the decks include, with the subcircuits each defines."""
    files = [Path(setting["netlist"])]
    text = files[0].read_text()
    for name in re.findall(r'(?im)^\s*\.include\s+"?([^"\s]+)"?', text):
        path = Path(name) if Path(name).is_absolute() else files[0].parent / name
        files.append(path)
    files += [ROOT / parent for block, parent in deck.PARENTS.items() if block not in behavioural]
    files += [ROOT / "spice/behavioural" / f"{block}_behav.sp" for block in sorted(behavioural)]
    files.append(ROOT / "spice/pll.sp")

    listing = []
    for path in files:
        if not path.is_file():
            raise BenchError(f"netlist {path} does not exist")
        cells = re.findall(r"(?im)^\s*\.subckt\s+(\S+)", path.read_text())
        listing.append((path, cells))
    return listing


def simulate(setting, name, text):
    """Run one deck in batch mode and return its log, or raise."""
    folder = setting["dir"]
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(text)

    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder,
                              stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    log_text = log_path.read_text(errors="replace")

    # ASAP7 can abort with exit code 0, so the log is read as well
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} on {deck_path}")
    faults = [line.strip() for line in log_text.splitlines() if LOG_ERROR.search(line)]
    if faults:
        raise BenchError(f"{log_path}: {faults[0]}")

    times = CPU.findall(log_text)
    if not times:
        raise BenchError(f"{log_path} has no CPU time")
    setting["cpu"][name] = float(times[-1])
    return log_text


def read_waves(path, stop):
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names) or data.shape[0] < 100:
        raise BenchError(f"{path} holds no usable waveforms")
    if data[-1, 0] < stop * (1 - 1e-6):
        raise BenchError(f"{path} stops at {data[-1, 0]:.4g} s of {stop:.4g} s")
    return {name: data[:, index] for index, name in enumerate(names)}


def rising(waves, name, vdd):
    try:
        return lock.rising_edges(waves["time"], waves[name], 0.5 * vdd)
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from None


# ----------------------------------------------------------------------------
# Preset band and tap
# ----------------------------------------------------------------------------

def ring_frequencies(setting, behavioural, points, name, slowest):
    text = deck.scan_deck(ROOT, setting["header"], setting["netlist"], behavioural,
                          points, setting["vdd"], slowest)
    log_text = simulate(setting, name, text)
    values = {key: float(value) for key, value in VALUE.findall(log_text)}
    try:
        return deck.scan_frequencies(values, points)
    except ValueError as error:
        raise BenchError(str(error)) from None


def preset_codes(setting, behavioural, target):
    """Band by successive approximation at the middle tap, then the window."""
    middle = (deck.TAPS - 1) // 2
    band = 0
    for step, bit in enumerate((16, 8, 4, 2, 1)):
        trial = band | bit
        frequency, = ring_frequencies(setting, behavioural, [(trial, middle)],
                                      f"scan_{step}", 0.4 * target)
        print(f"scan: band {trial:2d} at tap {middle}: {frequency / 1e9:.4f} GHz")
        if frequency >= target:
            band = trial

    bands = [code for code in (band, band + 1) if code < 32]
    taps = (0, middle, deck.TAPS - 1)
    points = [(code, tap) for code in bands for tap in taps]
    frequencies = ring_frequencies(setting, behavioural, points, "scan_window", 0.8 * target)
    windows = {code: frequencies[3 * index:3 * index + 3] for index, code in enumerate(bands)}
    for code, window in windows.items():
        print(f"scan: band {code:2d} at taps {taps}: "
              + " ".join(f"{f / 1e9:.4f}" for f in window) + " GHz")

    try:
        band, voltage = deck.choose_band(windows, setting["vdd"], target)
    except ValueError as error:
        raise BenchError(str(error)) from None
    tap = deck.nearest_tap(voltage, setting["vdd"])
    fit = deck.fit_ring([deck.tap_voltage(t, setting["vdd"]) for t in taps], windows[band])
    fit["fit_band"] = band
    return band, tap, voltage, fit


# ----------------------------------------------------------------------------
# Divider at the lock voltage
# ----------------------------------------------------------------------------

def divider_run(setting, behavioural, band, voltage, target):
    """Count, delay, gain and first edge of the divider near the lock voltage."""
    voltages = (voltage, voltage - NEAR_STEP)
    waves_path = setting["dir"] / "divider_waves.txt"
    waves_path.unlink(missing_ok=True)
    text = deck.divider_deck(ROOT, setting["header"], setting["netlist"], behavioural,
                             band, voltages, waves_path.name)
    simulate(setting, "divider", text)
    waves = read_waves(waves_path, (deck.DIV_PERIODS + 0.5) / deck.F_REF)

    counts, frequencies, delays, firsts = [], [], [], []
    for index in range(len(voltages)):
        ring_edges = rising(waves, f"v(ring_near{index})", setting["vdd"])
        div_edges = rising(waves, f"v(div_near{index})", setting["vdd"])

        # a divider started with uic needs a few periods to reach its states
        div_edges = div_edges[div_edges > deck.DIV_SETTLE / deck.F_REF]
        if div_edges.size < 3:
            raise BenchError(f"the divider gave {div_edges.size} edges in "
                             f"{deck.DIV_PERIODS} reference periods")
        counts += [int(np.count_nonzero((ring_edges > first) & (ring_edges <= second)))
                   for first, second in zip(div_edges[:-1], div_edges[1:])]
        later = ring_edges[ring_edges > div_edges[0]]
        frequencies.append((later.size - 1) / (later[-1] - later[0]))
        delays += [edge - ring_edges[ring_edges < edge][-1] for edge in div_edges[1:]]
        firsts.append(div_edges[0])

    # lock voltage and first edge, interpolated between the two rings
    gain = (frequencies[0] - frequencies[1]) / NEAR_STEP
    if not gain > 0:
        raise BenchError(f"ring frequency falls with vctrl near {voltage:.4f} V")
    share = (target - frequencies[0]) / (frequencies[1] - frequencies[0])
    return {"counts": counts, "frequency": frequencies[0], "gain": gain,
            "delay": float(np.mean(delays)),
            "first_edge": firsts[0] + share * (firsts[1] - firsts[0]),
            "voltage": voltage - share * NEAR_STEP}


# ----------------------------------------------------------------------------
# Loop runs
# ----------------------------------------------------------------------------

def loop_run(setting, name, behavioural, fits, band, tap, cycles, **options):
    options.setdefault("trim", setting["trim"])
    folder = setting["dir"]
    pll = ROOT / "spice/pll.sp"
    if behavioural:
        pll = folder / f"{name}_pll.sp"
        pll.write_text(deck.pll_netlist(ROOT, behavioural, fits))
    waves_path = folder / f"{name}_waves.txt"
    waves_path.unlink(missing_ok=True)
    text = deck.loop_deck(ROOT, setting["header"], setting["netlist"], behavioural, pll,
                          band, tap, cycles, waves_path.name, **options)
    simulate(setting, name, text)
    return read_waves(waves_path, cycles / deck.F_REF)


def window_of(waves, start, stop):
    return (waves["time"] >= start) & (waves["time"] <= stop)


def average(waves, name, start, stop):
    chosen = window_of(waves, start, stop)
    return np.trapezoid(waves[name][chosen], waves["time"][chosen]) / (stop - start)


def settling_figures(setting, waves, cycles, title):
    vdd = setting["vdd"]
    stop = cycles / deck.F_REF
    start = stop - LOCK_CYCLES / deck.F_REF

    ref_edges = rising(waves, "v(ref)", vdd)
    div_edges = rising(waves, "v(div)", vdd)
    chosen = window_of(waves, start, stop)
    try:
        error_ppm = lock.lock_error_ppm(ref_edges, div_edges, LOCK_CYCLES)
        spur_dbc = spur.spur_dbc(waves["time"][chosen], waves["v(clk_out)"][chosen], SPUR_OFFSET)
    except ValueError as error:
        raise BenchError(str(error)) from None
    power_mw = -average(waves, "i(vsup)", start, stop) * vdd * 1e3

    plot_lock(setting["dir"] / "loop_lock.png", waves, ref_edges, div_edges, title)
    np.savetxt(setting["dir"] / "loop_phase.csv",
               np.column_stack([div_edges, lock.phase_error_s(ref_edges, div_edges)]),
               delimiter=",", header="div_edge_s,phase_error_s", comments="")
    return error_ppm, power_mw, spur_dbc, ref_edges


def plot_lock(path, waves, ref_edges, div_edges, title):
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
        axis.axvline(deck.PRESET_REFS / deck.F_REF * 1e6, color="grey", linewidth=0.5)
        axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def lock_run(setting, behavioural, band, tap, divider, chain_delay):
    """Transistor loop started at the lock voltage, reference 50 ps behind."""
    vdd = setting["vdd"]
    period = 1 / deck.F_REF

    # reference source edge placed so that ref lags the divider's first edge
    source_edge = divider["first_edge"] + deck.REF_DELAY - chain_delay - deck.EDGE / 2
    if source_edge < 0:
        raise BenchError(f"the reference chain delay of {chain_delay * 1e12:.0f} ps is "
                         f"too long to place the reference behind the divider")
    cycles = int(np.ceil((source_edge + (LOCKED_REFS + 0.5) * period) / period))
    waves = loop_run(setting, "locked", behavioural, None, band, tap, cycles,
                     preset_cycles=0, ref_delay=source_edge,
                     start_voltage=divider["voltage"])

    ref_edges = rising(waves, "v(ref)", vdd)
    div_edges = rising(waves, "v(div)", vdd)
    ring_edges = rising(waves, "v(xpll.ring)", vdd)
    if ref_edges.size < LOCKED_REFS + 1 or div_edges.size < LOCKED_REFS + 1:
        raise BenchError(f"the lock run gave {ref_edges.size} reference and "
                         f"{div_edges.size} divider edges, {LOCKED_REFS + 1} needed")

    counts = [int(np.count_nonzero((ring_edges > first) & (ring_edges <= second)))
              for first, second in zip(div_edges[:LOCKED_REFS], div_edges[1:LOCKED_REFS + 1])]
    phase = lock.phase_error_s(ref_edges, div_edges)[:LOCKED_REFS + 1]

    first, last = ref_edges[0], ref_edges[LOCKED_REFS]
    early = average(waves, "v(vctrl)", first, first + period)
    late = average(waves, "v(vctrl)", last - period, last)
    power_mw = -average(waves, "i(vsup)", first, last) * vdd * 1e3
    return counts, phase, (late - early) * 1e3, power_mw, cycles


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
                        help="settle the whole loop in one run, in place of the two runs")
    parser.add_argument("--behavioural", default="",
                        help="blocks run as stand-ins, comma-separated, or 'all'")
    parser.add_argument("--cycles", type=int, default=280, help="reference cycles of the settling run")
    parser.add_argument("--trim", type=int, default=deck.TRIM, help="pump trim, 0 to 15")
    parser.add_argument("--band", type=int, help="preset band, skipping the ring scan (with --whole)")
    parser.add_argument("--tap", type=int, help="preset ladder tap, with --band")
    return parser.parse_args()


def report_cpu(setting, cycles):
    for name, seconds in setting["cpu"].items():
        print(f"cpu: {name} run {seconds:.1f} s")
    print(f"cpu_s = {sum(setting['cpu'].values()):.1f}")
    print(f"ref_cycles = {cycles}")


def main():
    args = arguments()
    setting = corner_setting()
    setting["trim"] = args.trim
    behavioural = block_list(args.behavioural)
    if not 0 <= args.trim <= 15:
        raise BenchError("--trim takes 0 to 15")
    if not args.whole and "vco" in behavioural:
        raise BenchError("the two runs fit their own ring stand-in to the transistor "
                         "ring, so --behavioural vco needs --whole")
    if args.band is not None and (args.tap is None or not args.whole):
        raise BenchError("--band needs --tap and --whole")

    print(f"corner: {setting['corner']}, {setting['vdd']:.3f} V, {setting['temp']} C")
    print(f"header: {setting['header']}")
    for path, cells in netlists_read(setting, behavioural):
        print(f"netlist: {path} ({' '.join(cells) or 'no subcircuit'})")
    print("transistor blocks: " + (" ".join(b for b in deck.BLOCKS if b not in behavioural) or "none"))
    print("behavioural blocks: " + (" ".join(b for b in deck.BLOCKS if b in behavioural) or "none"))
    print(f"pump trim: {args.trim}")

    # preset codes
    target = deck.TARGET_N * deck.F_REF
    if args.band is not None:
        band, tap, fit = args.band, args.tap, None
        print(f"preset: band {band}, tap {tap} as given")
    else:
        band, tap, voltage, fit = preset_codes(setting, behavioural, target)
        print(f"preset: band {band}, tap {tap} ({deck.tap_voltage(tap, setting['vdd']):.4f} V), "
              f"lock voltage {voltage:.4f} V")
        print("ring fit: " + ", ".join(f"{key} {value:.5g}" for key, value in fit.items()))

    # divider on transistors near the lock voltage, and the preset tap
    if "vco" not in behavioural and args.band is None:
        divider = divider_run(setting, behavioural, band, voltage, target)
        print(f"divider: ring {divider['frequency'] / 1e9:.4f} GHz at {voltage:.4f} V, "
              f"gain {divider['gain'] / 1e9:.3f} GHz/V, counts {divider['counts']}, "
              f"delay {divider['delay'] * 1e12:.1f} ps")
        if any(count != deck.TARGET_N for count in divider["counts"]):
            raise BenchError(f"the divider counts {divider['counts']}, not {deck.TARGET_N}")
        tap = deck.nearest_tap(divider["voltage"], setting["vdd"])
        print(f"preset: band {band}, tap {tap} ({deck.tap_voltage(tap, setting['vdd']):.4f} V), "
              f"measured lock voltage {divider['voltage']:.4f} V")

    # one settling run of the loop as it stands
    if args.whole:
        waves = loop_run(setting, "loop", behavioural, None, band, tap, args.cycles)
        where = ("every block as transistors" if not behavioural else
                 "stand-ins for " + ", ".join(b for b in deck.BLOCKS if b in behavioural))
        print(f"settling run: {where}, {args.cycles} reference cycles")
        report_cpu(setting, args.cycles)
        if args.cycles < deck.PRESET_REFS + 2 * LOCK_CYCLES:
            print(f"short run of {args.cycles} cycles: lock figures not formed")
            return 0
        error_ppm, power_mw, spur_dbc, _ = settling_figures(
            setting, waves, args.cycles, f"loop at {setting['corner']}, N = {deck.TARGET_N}, {where}")
        print(f"lock_err_ppm = {abs(error_ppm):.3f}")
        print(f"power_mw = {power_mw:.3f}")
        print(f"spur_dbc = {spur_dbc:.2f}")
        return 0

    # settling run, ring law centred on the measured lock point
    ring = {"f0": target, "v0": divider["voltage"], "kvf": divider["gain"] / target,
            "kq": fit["kq"] * fit["f0"] / target, "fit_band": band}
    print("ring fit at lock: " + ", ".join(f"{key} {value:.5g}" for key, value in ring.items()))
    fits = {"vco": ring, "mmd": {"delay": divider["delay"]}}
    settling = behavioural | {"vco", "mmd"}
    waves = loop_run(setting, "settling", settling, fits, band, tap, args.cycles)
    rest = " ".join(b for b in deck.BLOCKS if b not in settling)
    print(f"settling run: ring and divider stand-ins fitted at this corner, "
          f"{rest} as transistors, {args.cycles} reference cycles")
    error_ppm, _, spur_dbc, ref_edges = settling_figures(
        setting, waves, args.cycles,
        f"settling at {setting['corner']}, N = {deck.TARGET_N}, fitted ring and divider")
    source_edges = deck.REF_DELAY + deck.EDGE / 2 + np.arange(ref_edges.size) / deck.F_REF
    chain_delay = float(np.mean(ref_edges - source_edges))

    # lock run on transistors
    counts, phase, correction_mv, power_mw, locked_cycles = lock_run(
        setting, behavioural, band, tap, divider, chain_delay)
    print(f"lock run: transistors from {divider['voltage']:.4f} V, reference "
          f"{deck.REF_DELAY * 1e12:.0f} ps behind, {LOCKED_REFS} reference cycles")
    print(f"lock run: counts {counts}")
    print("lock run: phase error " + " ".join(f"{value * 1e12:.1f}" for value in phase) + " ps")
    print(f"lock run: vctrl moved {correction_mv:+.3f} mV over {LOCKED_REFS} cycles")

    report_cpu(setting, args.cycles + locked_cycles)
    print(f"lock_err_ppm = {abs(error_ppm):.3f}")
    print(f"spur_dbc = {spur_dbc:.2f}")
    print(f"power_mw = {power_mw:.3f}")
    wrong = sum(count != deck.TARGET_N for count in counts)
    print(f"count_errors = {wrong}")
    print(f"correction_mv = {correction_mv:.4f}")

    # the divider leads, so the pump must lower vctrl
    if wrong or not correction_mv < 0:
        raise BenchError("the transistor loop does not show the right count and a "
                         "correction of the right sign, so the settling run does not stand")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
