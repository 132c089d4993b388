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
sys.path.insert(1, str(ROOT / "benches"))

import loop_deck as deck                # noqa: E402
from model import lock, spur            # noqa: E402

LOCK_CYCLES  = 40
LOCKED_REFS  = 10           # reference cycles of the lock run
SETTLE_REFS  = 480          # reference cycles of the settling run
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


def netlist_files(setting, behavioural, extra=()):
    """Every file that the decks include."""
    files = [Path(setting["netlist"])]
    text = files[0].read_text()
    for name in re.findall(r'(?im)^\s*\.include\s+"?([^"\s]+)"?', text):
        path = Path(name) if Path(name).is_absolute() else files[0].parent / name
        files.append(path)
    files += [ROOT / parent for block, parent in deck.PARENTS.items() if block not in behavioural]
    files += [ROOT / "spice/behavioural" / f"{block}_behav.sp" for block in sorted(behavioural)]
    files += [ROOT / path for path in extra]
    files.append(ROOT / "spice/pll.sp")
    for path in files:
        if not path.is_file():
            raise BenchError(f"netlist {path} does not exist")
    return files


def print_netlists(files):
    for path in files:
        cells = re.findall(r"(?im)^\s*\.subckt\s+(\S+)", path.read_text())
        print(f"netlist: {path} ({' '.join(cells) or 'no subcircuit'})")


def cell_library(files):
    try:
        return deck.subcircuits("\n".join(path.read_text() for path in files))
    except ValueError as error:
        raise BenchError(str(error)) from None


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
# Preset band, tap and trim
# ----------------------------------------------------------------------------

def ring_frequencies(setting, behavioural, points, name, slowest, modulus):
    text = deck.scan_deck(ROOT, setting["header"], setting["netlist"], behavioural,
                          points, setting["vdd"], slowest, modulus)
    log_text = simulate(setting, name, text)
    values = {key: float(value) for key, value in VALUE.findall(log_text)}
    try:
        return deck.scan_frequencies(values, points)
    except ValueError as error:
        raise BenchError(str(error)) from None


def preset_codes(setting, behavioural, target, modulus):
    """Band by successive approximation at the middle tap, then the window."""
    middle = (deck.TAPS - 1) // 2
    band = 0
    for step, bit in enumerate((16, 8, 4, 2, 1)):
        trial = band | bit
        frequency, = ring_frequencies(setting, behavioural, [(trial, middle)],
                                      f"scan_{step}", 0.4 * target, modulus)
        print(f"scan: band {trial:2d} at tap {middle}: {frequency / 1e9:.4f} GHz")
        if frequency >= target:
            band = trial

    bands = [code for code in (band, band + 1) if code < 32]
    taps = (0, middle, deck.TAPS - 1)
    points = [(code, tap) for code in bands for tap in taps]
    frequencies = ring_frequencies(setting, behavioural, points, "scan_window",
                                   0.8 * target, modulus)
    windows = {code: frequencies[3 * index:3 * index + 3] for index, code in enumerate(bands)}
    for code, window in windows.items():
        print(f"scan: band {code:2d} at taps {taps}: "
              + " ".join(f"{f / 1e9:.4f}" for f in window) + " GHz")

    voltages = [deck.tap_voltage(t, setting["vdd"]) for t in taps]
    try:
        band, voltage = deck.choose_band(windows, setting["vdd"], target)
        kvf = deck.secant_kvf(voltages, windows[band])
        trim = deck.choose_trim(kvf)
    except ValueError as error:
        raise BenchError(str(error)) from None
    tap = deck.nearest_tap(voltage, setting["vdd"])
    fit = deck.fit_ring(voltages, windows[band])
    return {"band": band, "tap": tap, "voltage": voltage, "fit": fit,
            "kvf": kvf, "trim": trim}


# ----------------------------------------------------------------------------
# Divider at the lock voltage
# ----------------------------------------------------------------------------

def divider_run(setting, behavioural, band, voltage, target, cells, modulus):
    """Count, delay, gain and start state of the divider near the lock voltage."""
    voltages = (voltage, voltage - NEAR_STEP)
    waves_path = setting["dir"] / "divider_waves.txt"
    waves_path.unlink(missing_ok=True)
    state = deck.state_nodes(cells) if cells else ()
    text = deck.divider_deck(ROOT, setting["header"], setting["netlist"], behavioural,
                             band, voltages, waves_path.name, setting["vdd"], state, modulus)
    log_text = simulate(setting, "divider", text)
    waves = read_waves(waves_path, (deck.DIV_PERIODS + 0.5) / deck.F_REF)

    counts, frequencies, delays = [], [], []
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

    # lock voltage, interpolated between the two rings
    gain = (frequencies[0] - frequencies[1]) / NEAR_STEP
    if not gain > 0:
        raise BenchError(f"ring frequency falls with vctrl near {voltage:.4f} V")
    share = (target - frequencies[0]) / (frequencies[1] - frequencies[0])
    result = {"counts": counts, "frequency": frequencies[0], "gain": gain,
              "delay": float(np.mean(delays)), "voltage": voltage - share * NEAR_STEP}
    if state:
        values = {key: float(value) for key, value in VALUE.findall(log_text)}
        try:
            result["state"] = deck.start_state(values, state)
        except ValueError as error:
            raise BenchError(str(error)) from None
    return result


# ----------------------------------------------------------------------------
# Loop runs
# ----------------------------------------------------------------------------

def loop_run(setting, name, behavioural, band, tap, cycles, pll=None, **options):
    folder = setting["dir"]
    if pll is None:
        pll = ROOT / "spice/pll.sp"
    else:
        text, pll = pll, folder / f"{name}_pll.sp"
        pll.write_text(text)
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


def phase_ring(divider, fit, band, target):
    """Stand-in law centred on the measured lock point, with the scan's curvature."""
    return {"f0": target, "v0": divider["voltage"], "kvf": divider["gain"] / target,
            "kq": fit["kq"] * fit["f0"] / target, "fit_band": band,
            "delay": divider["delay"]}


def settling_run(setting, behavioural, codes, divider, cycles, target, **options):
    """Loop from the preset with the ring and divider as one phase-domain stand-in."""
    ring = phase_ring(divider, codes["fit"], codes["band"], target)
    print("settling stand-in: " + ", ".join(f"{key} {value:.5g}" for key, value in ring.items()))
    try:
        pll = deck.phase_netlist(ROOT, behavioural, ring)
    except ValueError as error:
        raise BenchError(str(error)) from None
    return loop_run(setting, "settling", behavioural, codes["band"], codes["tap"], cycles,
                    pll=pll, trim=codes["trim"], step=deck.SETTLE_STEP, phase=True, **options)


def chain_delay_of(waves, vdd):
    """Delay from the reference source edge to ref, from a run with a preset."""
    ref_edges = rising(waves, "v(ref)", vdd)
    source_edges = deck.REF_DELAY + deck.EDGE / 2 + np.arange(ref_edges.size) / deck.F_REF
    return float(np.mean(ref_edges - source_edges))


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


def settling_figures(setting, waves, cycles, title):
    """Lock error over the last LOCK_CYCLES, and over the LOCK_CYCLES before."""
    vdd = setting["vdd"]
    ref_edges = rising(waves, "v(ref)", vdd)
    div_edges = rising(waves, "v(div)", vdd)
    try:
        error_ppm = lock.lock_error_ppm(ref_edges, div_edges, LOCK_CYCLES)
        earlier = div_edges[div_edges < div_edges[-1] - (LOCK_CYCLES - 0.5) / deck.F_REF]
        earlier_ppm = lock.lock_error_ppm(ref_edges, earlier, LOCK_CYCLES)
    except ValueError as error:
        raise BenchError(str(error)) from None

    plot_lock(setting["dir"] / "loop_lock.png", waves, ref_edges, div_edges, title)
    np.savetxt(setting["dir"] / "loop_phase.csv",
               np.column_stack([div_edges, lock.phase_error_s(ref_edges, div_edges)]),
               delimiter=",", header="div_edge_s,phase_error_s", comments="")
    return error_ppm, earlier_ppm


def lock_run(setting, behavioural, codes, divider, chain_delay, name="locked",
             modulus=deck.TARGET_N, **options):
    """Transistor loop started in the copied state, reference 50 ps behind."""
    vdd = setting["vdd"]
    period = 1 / deck.F_REF

    # reference source edge placed so that ref lags the divider's first edge
    source_edge = deck.SNAP_LEAD + deck.REF_DELAY - chain_delay - deck.EDGE / 2
    if source_edge < 0:
        raise BenchError(f"the reference chain delay of {chain_delay * 1e12:.0f} ps is "
                         f"too long to place the reference behind the divider")
    cycles = int(np.ceil((source_edge + (LOCKED_REFS + 0.5) * period) / period))
    waves = loop_run(setting, name, behavioural, codes["band"], codes["tap"], cycles,
                     preset_cycles=0, ref_delay=source_edge, trim=codes["trim"],
                     start_voltage=divider["voltage"], state=divider["state"],
                     modulus=modulus, saved_extra=["v(xpll.ring)", *options.pop("saved", [])],
                     **options)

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

    chosen = window_of(waves, first, waves["time"][-1])
    try:
        spur_dbc = spur.spur_dbc(waves["time"][chosen], waves["v(clk_out)"][chosen], SPUR_OFFSET)
    except ValueError as error:
        raise BenchError(f"spur on clk_out: {error}") from None
    return {"counts": counts, "phase": phase, "correction_mv": (late - early) * 1e3,
            "power_mw": power_mw, "spur_dbc": spur_dbc, "cycles": cycles,
            "waves": waves, "div_edges": div_edges}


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
    parser.add_argument("--cycles", type=int, default=SETTLE_REFS,
                        help="reference cycles of the settling run")
    parser.add_argument("--trim", type=int, help="pump trim, 0 to 15, in place of the chosen one")
    parser.add_argument("--band", type=int, help="preset band, skipping the ring scan (with --whole)")
    parser.add_argument("--tap", type=int, help="preset ladder tap, with --band")
    return parser.parse_args()


def report_cpu(setting, cycles):
    for name, seconds in setting["cpu"].items():
        print(f"cpu: {name} run {seconds:.1f} s")
    print(f"cpu_s = {sum(setting['cpu'].values()):.1f}")
    print(f"ref_cycles = {cycles}")


def whole_run(setting, behavioural, codes, cycles):
    """One settling run of the loop with the blocks as chosen."""
    waves = loop_run(setting, "loop", behavioural, codes["band"], codes["tap"], cycles,
                     pll=deck.pll_netlist(ROOT, behavioural) if behavioural else None,
                     trim=codes["trim"])
    where = ("every block as transistors" if not behavioural else
             "stand-ins for " + ", ".join(b for b in deck.BLOCKS if b in behavioural))
    print(f"settling run: {where}, {cycles} reference cycles")
    report_cpu(setting, cycles)
    if cycles < deck.PRESET_REFS + 2 * LOCK_CYCLES:
        print(f"short run of {cycles} cycles: lock figures not formed")
        return 0
    error_ppm, earlier_ppm = settling_figures(
        setting, waves, cycles, f"loop at {setting['corner']}, N = {deck.TARGET_N}, {where}")
    print(f"settling run: {earlier_ppm:+.3f} ppm over the {LOCK_CYCLES} cycles before")
    print(f"lock_err_ppm = {abs(error_ppm):.3f}")
    return 0


def main():
    args = arguments()
    setting = corner_setting()
    behavioural = block_list(args.behavioural)
    if args.trim is not None and not 0 <= args.trim < deck.TRIMS:
        raise BenchError("--trim takes 0 to 15")
    if not args.whole and behavioural & {"vco", "mmd", "buf"}:
        raise BenchError("the two runs fit their own ring and divider stand-in to the "
                         "transistor blocks, so --behavioural vco, mmd or buf needs --whole")
    if args.band is not None and (args.tap is None or not args.whole):
        raise BenchError("--band needs --tap and --whole")

    print(f"corner: {setting['corner']}, {setting['vdd']:.3f} V, {setting['temp']} C")
    print(f"header: {setting['header']}")
    files = netlist_files(setting, behavioural, () if args.whole else (deck.PHASE_MODEL,))
    print_netlists(files)
    print("transistor blocks: " + (" ".join(b for b in deck.BLOCKS if b not in behavioural) or "none"))
    print("behavioural blocks: " + (" ".join(b for b in deck.BLOCKS if b in behavioural) or "none"))

    # preset codes and pump trim
    target = deck.TARGET_N * deck.F_REF
    if args.band is not None:
        codes = {"band": args.band, "tap": args.tap, "trim": deck.TRIM}
        print(f"preset: band {args.band}, tap {args.tap} as given")
    else:
        codes = preset_codes(setting, behavioural, target, deck.TARGET_N)
        print(f"preset: band {codes['band']}, tap {codes['tap']} "
              f"({deck.tap_voltage(codes['tap'], setting['vdd']):.4f} V), "
              f"lock voltage {codes['voltage']:.4f} V")
        print("ring fit: " + ", ".join(f"{key} {value:.5g}" for key, value in codes["fit"].items()))
        print(f"pump trim: {codes['trim']} chosen from Kv/f of {codes['kvf']:.4f} /V "
              f"(secant over taps 0 and {deck.TAPS - 1})")
    if args.trim is not None:
        codes["trim"] = args.trim
        print(f"pump trim: {args.trim} as given")

    if args.whole:
        return whole_run(setting, behavioural, codes, args.cycles)

    # divider on transistors near the lock voltage, start state and preset tap
    divider = divider_run(setting, behavioural, codes["band"], codes["voltage"], target,
                          cell_library(files), deck.TARGET_N)
    print(f"divider: ring {divider['frequency'] / 1e9:.4f} GHz at {codes['voltage']:.4f} V, "
          f"gain {divider['gain'] / 1e9:.3f} GHz/V, counts {divider['counts']}, "
          f"delay {divider['delay'] * 1e12:.1f} ps, {len(divider['state'])} nets copied")
    if any(count != deck.TARGET_N for count in divider["counts"]):
        raise BenchError(f"the divider counts {divider['counts']}, not {deck.TARGET_N}")
    codes["tap"] = deck.nearest_tap(divider["voltage"], setting["vdd"])
    print(f"preset: band {codes['band']}, tap {codes['tap']} "
          f"({deck.tap_voltage(codes['tap'], setting['vdd']):.4f} V), "
          f"measured lock voltage {divider['voltage']:.4f} V")

    # settling run
    waves = settling_run(setting, behavioural, codes, divider, args.cycles, target)
    rest = " ".join(b for b in deck.BLOCKS if b not in behavioural | {"vco", "mmd", "buf"})
    print(f"settling run: ring and divider as one phase-domain stand-in fitted at this "
          f"corner, no buffer, {rest} as transistors, {args.cycles} reference cycles")
    error_ppm, earlier_ppm = settling_figures(
        setting, waves, args.cycles,
        f"settling at {setting['corner']}, N = {deck.TARGET_N}, trim {codes['trim']}, "
        f"phase-domain ring and divider")
    print(f"settling run: {earlier_ppm:+.3f} ppm over the {LOCK_CYCLES} cycles before, "
          f"{error_ppm:+.3f} ppm over the last {LOCK_CYCLES}")
    chain_delay = chain_delay_of(waves, setting["vdd"])

    # lock run on transistors
    locked = lock_run(setting, behavioural, codes, divider, chain_delay)
    print(f"lock run: every block as transistors from {divider['voltage']:.4f} V, reference "
          f"{deck.REF_DELAY * 1e12:.0f} ps behind, {LOCKED_REFS} reference cycles")
    print(f"lock run: counts {locked['counts']}")
    print("lock run: phase error " + " ".join(f"{value * 1e12:.1f}" for value in locked["phase"])
          + " ps")
    print(f"lock run: vctrl moved {locked['correction_mv']:+.3f} mV over {LOCKED_REFS} cycles")
    print("lock run: spur from the phase of clk_out")

    report_cpu(setting, args.cycles + locked["cycles"])
    print(f"lock_err_ppm = {abs(error_ppm):.3f}")
    print(f"spur_dbc = {locked['spur_dbc']:.2f}")
    print(f"power_mw = {locked['power_mw']:.3f}")
    wrong = sum(count != deck.TARGET_N for count in locked["counts"])
    print(f"count_errors = {wrong}")
    print(f"correction_mv = {locked['correction_mv']:.4f}")

    # the divider leads, so the pump must lower vctrl
    if wrong or not locked["correction_mv"] < 0:
        raise BenchError("the transistor loop does not show the right count and a "
                         "correction of the right sign, so the settling run does not stand")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
