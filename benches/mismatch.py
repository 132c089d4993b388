#!/usr/bin/env python3
# ============================================================================
# mismatch.py               threshold mismatch over fixed seeds
# ============================================================================

import argparse
import os
import re
import resource
import sys
import zlib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(1, str(ROOT))
sys.path.insert(1, str(ROOT / "benches"))

import loop                             # noqa: E402
import loop_deck as deck                # noqa: E402
from loop import BenchError             # noqa: E402
from model import lock                  # noqa: E402

SEEDS         = 20
SEED_BASE     = 7100                    # seed k draws from SEED_BASE + k at every corner
SIGMA         = 15e-3                   # V, threshold offset of every IP transistor
WORKERS       = 4                       # seeds simulated at once
PARTS         = ("bias", "pfd", "div")

F_IN          = 7.5e9                   # Hz, divider input
SEQUENCE      = (19, 32, 20, 31, 22, 30, 21, 29, 23, 28, 24, 27, 25, 26)
RELEASE       = 1.5e-9                  # s, divider release
TOLERANCE     = 0.25                    # input periods, a period's error before it counts
DIV_STEPS     = 50                      # time steps an input period

BIAS_STOP     = 320e-9                  # s, bias run
BIAS_EVENTS   = (40e-9, 120e-9, 160e-9, 200e-9, 240e-9, 280e-9)   # s, en, tap and switch changes
BIAS_GRID     = (20e-12, 20e-9)         # s, step bound after each event and its span
BIAS_WINDOWS  = {"icp": (100e-9, 120e-9), "vset4": (100e-9, 120e-9),
                 "vset0": (150e-9, 160e-9), "vset8": (190e-9, 200e-9),
                 "up": (230e-9, 240e-9), "dn": (270e-9, 280e-9)}
SETTLED       = 2e-3                    # share by which the two halves of the icp window may differ
RIPPLE        = 1e-3                    # V, largest swing of vset within its window

PFD_FIRST     = 1e-9                    # s, first reference edge
PFD_PERIOD    = 4e-9                    # s
PFD_LOW       = 267e-12                 # s, divider low time, two ring periods
PFD_STEP      = 10e-12                  # s
PFD_OFFSETS   = (0.0, -PFD_STEP, PFD_STEP, 0.0, -PFD_STEP)   # s, divider edge after the reference's
PFD_SETTLED   = (3e-18, 0.05)           # C and share, agreement of the repeated comparisons
PFD_EDGE      = 20e-12                  # s

# The pump reference sets the loop bandwidth directly, because the trim
# follows the counted Kv and never sees the current. The model's least and
# greatest bandwidths after trim, 3.469 and 4.074 MHz at tt, 3.538 and
# 4.086 MHz at ss, 3.900 and 4.184 MHz at ff (runs k1-model-tt, -ss and -ff),
# leave -13.5% (tt) and +19.5% (ff) to the 3 and 5 MHz limits, with the
# bandwidth in proportion to the pump current.
BANDWIDTH_WINDOW = (-0.13, 0.19)

# The Kv count reads the ring between vset's taps, so a half span of the
# window that is off by some share moves the chosen pump current, and the
# bandwidth, by the same share the other way. Each half span counts together
# with the pump reference in the bandwidth window.
#
# The band search centres the lock points on the middle tap. With the least
# band overlap that the rows allow (20%) they stay two thirds of a tap step
# inside the window's ends, and the pump's compliance is held over that
# window. The middle tap therefore stays within half a tap step of its
# nominal voltage.
SHIFT_WINDOW  = 0.5                     # tap steps
STATE_CELLS   = (("xbias", "bias"), ("xcp", "cp"), ("xcml", "div23_cml"))
START_SHARE   = 0.1                     # least share of VDD/(2R) that counts as a start
START_R       = 15e3                    # ohm, R of the pump reference at rfactor 1

THRESHOLD_CURRENT   = 2e-6              # A, drain current that marks the threshold
THRESHOLD_AGREEMENT = 0.5e-3            # V, a 15 mV offset must move it by 15 mV within this

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# ----------------------------------------------------------------------------
# Devices and offsets
# ----------------------------------------------------------------------------

def joined_lines(text):
    """Netlist lines with their continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(texts):
    """Bodies of every subcircuit in the texts, by lower-case name."""
    cells = {}
    for text in texts:
        name, body = None, []
        for line in joined_lines(text):
            words = line.split()
            if not words:
                continue
            head = words[0].lower()
            if head == ".subckt":
                if len(words) < 2:
                    raise ValueError("a .subckt line has no name")
                name, body = words[1].lower(), []
            elif head == ".ends":
                if name is None:
                    raise ValueError(".ends without .subckt")
                cells[name] = body
                name = None
            elif name is not None:
                body.append(line)
        if name is not None:
            raise ValueError(f"subcircuit {name} has no .ends")
    return cells


def instance_cell(words):
    """Subcircuit name of an instance line: its last word that is not a parameter."""
    names = [word for word in words[1:] if "=" not in word]
    if len(names) < 2:
        raise ValueError(f"instance {words[0]} names no subcircuit")
    return names[-1].lower()


def ip_devices(text, cells, prefix=""):
    """Flattened names of the transistors inside instances of the given cells.

    A transistor at the top of text is a bench driver and gets no offset.
    """
    names = []
    for line in joined_lines(text):
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        cell = instance_cell(words)
        if cell not in cells:
            continue
        path = f"{prefix}{words[0].lower()}"
        for inner in cells[cell]:
            parts = inner.split()
            if not parts:
                continue
            if parts[0][0] in "nN":
                names.append(f"n.{path}.{parts[0].lower()}")
        names += ip_devices("\n".join(cells[cell]), cells, prefix=f"{path}.")
    if len(set(names)) != len(names):
        raise ValueError("two transistors share a flattened name")
    return names


def offsets(seed, names, sigma=SIGMA):
    """Threshold offset of each named device at the seed.

    Each device draws from its own stream of the seed, keyed by its name, so
    a device has the same offset in every deck of the seed and at every
    corner.
    """
    values = {}
    for name in names:
        stream = np.random.default_rng([SEED_BASE + seed, zlib.crc32(name.encode())])
        values[name] = float(stream.normal(0.0, sigma))
    return values


def alter_lines(values):
    return [f"alter @{name}[delvtrand] = {value:.6e}" for name, value in sorted(values.items())]


def readback_names(values):
    names = sorted(values)
    return sorted({names[0], names[len(names) // 2], names[-1]}) if names else []


def readback_lines(values):
    lines = []
    for name in readback_names(values):
        lines += [f"let check = @{name}[delvtrand]", f'echo "readback {name} $&check"']
    return lines


def check_readback(log, values):
    """The simulator must hold the offsets that the deck set."""
    found = dict(re.findall(rf"^readback (\S+) ({NUMBER})\s*$", log, re.M))
    for name in readback_names(values):
        if name not in found:
            raise BenchError(f"no read-back of {name}")
        if abs(float(found[name]) - values[name]) > 1e-6:
            raise BenchError(f"{name} holds {found[name]} V of offset, {values[name]:.6e} set")


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def window_average(times, values, start, stop):
    """Time average of a waveform between start and stop."""
    times, values = lock.checked_waveform(times, values)
    if not stop > start:
        raise ValueError("the window ends before it starts")
    if times[0] > start or times[-1] < stop:
        raise ValueError(f"the waveform does not cover {start:.4g} to {stop:.4g} s")
    inside = (times > start) & (times < stop)
    t = np.concatenate(([start], times[inside], [stop]))
    v = np.interp(t, times, values)
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (stop - start))


def window_swing(times, values, start, stop):
    """Peak-to-peak swing of a waveform between start and stop."""
    times, values = lock.checked_waveform(times, values)
    if times[0] > start or times[-1] < stop or not stop > start:
        raise ValueError(f"the waveform does not cover {start:.4g} to {stop:.4g} s")
    inside = (times >= start) & (times <= stop)
    v = np.concatenate((np.interp([start, stop], times, values), values[inside]))
    return float(np.ptp(v))


def window_charge(times, current, start, stop):
    return window_average(times, current, start, stop) * (stop - start)


def word_reader(times, pins, vdd):
    """Modulus on the pins (ext, p4 to p0) at a time, from their waveforms."""
    times = np.asarray(times, dtype=float)
    if len(pins) != 6:
        raise ValueError("six pin waveforms expected: ext and p4 to p0")
    pins = [lock.checked_waveform(times, pin)[1] for pin in pins]

    def word(t):
        if not times[0] <= t <= times[-1]:
            raise ValueError(f"no pin levels at {t:.4g} s")
        bits = [int(np.interp(t, times, pin) > 0.5 * vdd) for pin in pins]
        return 16 + 16 * bits[0] + sum(bit << (4 - index) for index, bit in enumerate(bits[1:]))
    return word


def division_check(edges, release, period, word, moduli, needed, tolerance=TOLERANCE):
    """Wrong, missing and uncovered periods of the divider after its release.

    Each period counts the word that the register took one edge earlier, or
    at the release for the first period. A modulus of moduli that no checked
    period carried, and each period short of needed, counts as an error.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("edges must be finite and rising")
    if not period > 0:
        raise ValueError("the input period must be positive")
    after = edges[edges > release]
    periods = []
    for index in range(after.size - 1):
        expected = word(release if index == 0 else after[index - 1])
        measured = (after[index + 1] - after[index]) / period
        periods.append((expected, measured, abs(measured - expected) >= tolerance))
    wrong = sum(1 for _, _, bad in periods if bad)
    missing = sorted(set(moduli) - {expected for expected, _, _ in periods})
    short = max(0, needed - len(periods))
    return {"periods": periods, "wrong": wrong, "missing": missing, "short": short,
            "errors": wrong + len(missing) + short}


def static_offset(minus, zero, plus, step=PFD_STEP):
    """Offset (s) at which the net charge crosses zero, from charges at -step, 0 and +step.

    Beyond the reset overlap the charge follows the current of the longer
    pulse, up on the late side and down on the early side, so the crossing
    lies on the line through zero and the point on its own side. The charge
    must rise with the offset, as a later divider edge lengthens the up
    pulse.
    """
    charges = np.array([minus, zero, plus], dtype=float)
    if not np.all(np.isfinite(charges)) or not step > 0:
        raise ValueError("charges must be finite and the step positive")
    if not (plus > zero > minus):
        raise ValueError("the net charge does not rise as the divider edge comes later")
    slope = (plus - zero) / step if zero <= 0 else (zero - minus) / step
    return float(-zero / slope)


def updn_offset_pct(up, down):
    """Up against down current, in percent of their mean."""
    if not (np.isfinite(up) and np.isfinite(down)) or up <= 0 or down <= 0:
        raise ValueError(f"pump currents {up} and {down} A are not both positive")
    return float(200.0 * (up - down) / (up + down))


def worst_and_sigma(values):
    """Value of largest magnitude and the sample sigma."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("two or more finite values needed")
    return float(values[np.argmax(np.abs(values))]), float(np.std(values, ddof=1))


def start_faults(seed, vdd, rfactor):
    """Reasons why a bias run failed to start and settle, judged on its own."""
    least = START_SHARE * vdd / (2 * START_R * rfactor)
    if not seed["icp"] > least:
        return [f"no start (pump reference {seed['icp'] * 1e6:.3f} uA)"]
    faults = []
    if seed["kick"] > 0.5 * vdd:
        faults.append("start-up device still on")
    if abs(seed["drift"]) > SETTLED:
        faults.append(f"pump reference still moving by {100 * seed['drift']:+.2f}%")
    if seed["ripple"] > RIPPLE:
        faults.append(f"vset swings by {1e3 * seed['ripple']:.1f} mV")
    return faults


def bias_faults(seed, nominal, vdd, rfactor):
    """Reasons why a seed's bias fails, against the nominal run at the corner.

    The windows are judged only against a nominal run that started itself.
    """
    faults = start_faults(seed, vdd, rfactor)
    if (faults and faults[0].startswith("no start")) or start_faults(nominal, vdd, rfactor):
        return faults
    icp = seed["icp"] / nominal["icp"]
    if not BANDWIDTH_WINDOW[0] <= icp - 1 <= BANDWIDTH_WINDOW[1]:
        faults.append(f"pump reference {100 * (icp - 1):+.1f}%")
    for low, high in (("vset0", "vset4"), ("vset4", "vset8")):
        span = (seed[high] - seed[low]) / (nominal[high] - nominal[low])
        if not span > 0:
            faults.append(f"{high} does not lie above {low}")
        elif not BANDWIDTH_WINDOW[0] <= icp / span - 1 <= BANDWIDTH_WINDOW[1]:
            faults.append(f"bandwidth {100 * (icp / span - 1):+.1f}% from the {low} to {high} span")
    shift = seed["vset4"] - nominal["vset4"]
    if abs(shift) > SHIFT_WINDOW * deck.TAP_STEP * vdd:
        faults.append(f"vset4 {1e3 * shift:+.1f} mV")
    return faults


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def includes(setting, harness, parents=()):
    return [f'.include "{setting["header"]}"', f'.include "{setting["netlist"]}"',
            *[f'.include "{ROOT / parent}"' for parent in parents],
            f'.include "{ROOT / "benches" / harness}"']


def start_lines(start):
    return [f".ic v({node})={value:.6f}" for node, value in sorted(start.items())]


def step_grid():
    """Corners every 20 ps for 20 ns after each event of the bias run."""
    step, span = BIAS_GRID
    corners = []
    for event in BIAS_EVENTS:
        corners += [event + step * k for k in range(int(round(span / step)) + 1)]
    return " ".join(f"{corner * 1e9:.2f}n 0" for corner in corners)


def bias_deck(setting, values, tag, ceiling="0.1n"):
    report = []
    for node in setting["state_nodes"]:
        report += [f"let value = v({node})[length(time) - 1]", f'echo "start {node} $&value"']
    lines = [f"mismatch bias {tag}", *includes(setting, "mismatch_bias.sp"),

             # Newton failed within a nanosecond of the bias starting, and
             # up to 5 ns after a tap change, at some seeds with steps of
             # 100 ps and more. The corners of vgrid hold the step to 20 ps
             # for 20 ns after each event, and its node drives nothing.
             f"vgrid grid 0 pwl(0 0 {step_grid()})",
             "rgrid grid 0 1meg",
             ".options method=gear rshunt=1e12 klu",
             ".control", "set norefvalue",
             "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
             *alter_lines(values), *readback_lines(values),
             f"tran 0.1n {BIAS_STOP:.6g} 0 {ceiling}",
             "let icp = i(vicp)", "let ipump = i(vpump)", "let vset = v(vset)",
             "let kick = v(xbias.kick)",
             f"wrdata bias_{tag}.txt icp ipump vset kick",
             *report, "rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bias_run(setting, values, tag):
    name = f"bias_{tag}"

    # At ff vset oscillated at one seed after a tap change, and the run
    # stopped when the step grew, so a run that stops is made again with
    # the step held to 20 ps throughout.
    try:
        log = loop.simulate(setting, name, bias_deck(setting, values, tag))
    except BenchError as error:
        print(f"bias run {tag} stopped ({error}), made again with a 20 ps ceiling")
        log = loop.simulate(setting, name, bias_deck(setting, values, tag, ceiling="20p"))
    check_readback(log, values)
    waves = loop.read_waves(setting["dir"] / f"{name}.txt", BIAS_STOP)
    try:
        figures = {key: window_average(waves["time"], waves[column], *BIAS_WINDOWS[key])
                   for key, column in (("icp", "icp"), ("vset4", "vset"), ("vset0", "vset"),
                                       ("vset8", "vset"), ("up", "ipump"), ("dn", "ipump"))}
        figures["dn"] = -figures["dn"]
        figures["kick"] = window_average(waves["time"], waves["kick"], *BIAS_WINDOWS["icp"])
        start, stop = BIAS_WINDOWS["icp"]
        middle = 0.5 * (start + stop)
        halves = [window_average(waves["time"], waves["icp"], *span)
                  for span in ((start, middle), (middle, stop))]
        figures["drift"] = halves[1] / halves[0] - 1 if halves[0] > 0 else float("inf")
        figures["ripple"] = max(window_swing(waves["time"], waves["vset"], *BIAS_WINDOWS[tap])
                                for tap in ("vset0", "vset4", "vset8"))
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from None
    start = {node: float(value) for node, value in
             re.findall(rf"^start (\S+) ({NUMBER})\s*$", log, re.M)}
    if sorted(start) != sorted(setting["state_nodes"]):
        raise BenchError(f"{name}: the bias state was not read back whole")
    return figures, start


def sequence_file(path):
    """State file of the modulus sequencer: one word a state, stepping on out."""
    lines = ["* mismatch run modulus sequence"]
    for index, modulus in enumerate(SEQUENCE):
        p, ext = deck.modulus_bits(modulus)
        bits = " ".join(f"{bit}s" for bit in (ext, *p))
        following = min(index + 1, len(SEQUENCE) - 1)
        lines += [f"{index} {bits} 0 -> {following}", f"{index} {bits} 1 -> {following}"]
    path.write_text("\n".join(lines) + "\n")


def divider_stop():
    return RELEASE + (2 * SEQUENCE[0] + 2 + sum(SEQUENCE)) / F_IN + 0.3e-9


def divider_deck(setting, values, start, tag):
    vdd = setting["vdd"]
    ncml = start["ncml"]
    step = 1 / F_IN / DIV_STEPS
    lines = [f"mismatch divider {tag}",
             *includes(setting, "mismatch_div.sp", parents=["spice/mmd.sp"]),
             *start_lines({key: value for key, value in start.items()
                           if key.startswith("xbias.")}),
             f".ic v(ncml)={ncml:.6f} v(xmmd.x1.tailbias)={ncml:.6f}",
             f".ic v(xmmd.x1.vref)={vdd - 0.15:.4f} v(xmmd.x1.vmid)={0.48 * vdd:.4f}",
             *deck.register_start("xmmd", set(), SEQUENCE[0]),
             ".options method=trap rshunt=1e12 klu",
             ".control", "set norefvalue",
             # The XSPICE parts would cut trtol to 1, while the step ceiling
             # already sets the accuracy.
             "set xtrtol=7",
             "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
             *alter_lines(values), *readback_lines(values),
             "save v(out) v(ext) v(p4) v(p3) v(p2) v(p1) v(p0)",
             f"tran {step:.4g} {divider_stop():.6g} 0 {step:.4g} uic",
             f"wrdata divider_{tag}.txt v(out) v(ext) v(p4) v(p3) v(p2) v(p1) v(p0)",
             "rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def divider_run(setting, values, start, tag):
    name = f"divider_{tag}"
    log = loop.simulate(setting, name, divider_deck(setting, values, start, tag))
    check_readback(log, values)
    waves = loop.read_waves(setting["dir"] / f"divider_{tag}.txt", divider_stop())
    vdd = setting["vdd"]
    try:
        edges = lock.rising_edges(waves["time"], waves["v(out)"], 0.5 * vdd)
        word = word_reader(waves["time"], [waves[f"v({pin})"] for pin in
                                           ("ext", "p4", "p3", "p2", "p1", "p0")], vdd)
        return division_check(edges, RELEASE, 1 / F_IN, word, range(19, 33), len(SEQUENCE) + 1)
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from None


def pfd_source():
    """Divider edges at the offsets, low for two ring periods before each rise."""
    points = ["0 {vdd}"]
    for index, offset in enumerate(PFD_OFFSETS):
        rise = PFD_FIRST + index * PFD_PERIOD + offset
        points += [f"{rise - PFD_LOW - PFD_EDGE:.6g} {{vdd}}", f"{rise - PFD_LOW:.6g} 0",
                   f"{rise:.6g} 0", f"{rise + PFD_EDGE:.6g} {{vdd}}"]
    return f"vdiv div_src 0 pwl({' '.join(points)})"


def pfd_stop():
    return PFD_FIRST + len(PFD_OFFSETS) * PFD_PERIOD - 0.9e-9


def pfd_deck(setting, values, start, tag):
    lines = [f"mismatch detector {tag}", *includes(setting, "mismatch_pfd.sp"), pfd_source(),
             # The operating point failed at some seeds, so the run starts
             # from the bias run's last state, with the detector reset.
             *start_lines(start),
             ".ic v(xpfd.up_n)={vdd} v(xpfd.dn_n)={vdd}",
             # The net charges near the static offset are a few aC, far below
             # the default chgtol, so the truncation error sets the step.
             ".options method=trap rshunt=1e12 klu chgtol=1e-20 reltol=1e-4",
             ".control", "set norefvalue",
             "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
             *alter_lines(values), *readback_lines(values),
             f"tran 0.5p {pfd_stop():.6g} 0 10p uic",
             "let icharge = i(vctrl)",
             f"wrdata pfd_{tag}.txt icharge",
             "rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pfd_run(setting, values, start, tag):
    name = f"pfd_{tag}"
    log = loop.simulate(setting, name, pfd_deck(setting, values, start, tag))
    check_readback(log, values)
    waves = loop.read_waves(setting["dir"] / f"pfd_{tag}.txt", pfd_stop())
    try:
        charges = []
        for index in range(1, len(PFD_OFFSETS)):
            edge = PFD_FIRST + index * PFD_PERIOD
            charges.append(window_charge(waves["time"], waves["icharge"],
                                         edge - 1e-9, edge + PFD_PERIOD - 1e-9))
        return pfd_figures(charges)
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from None


def pfd_figures(charges, tolerance=PFD_SETTLED):
    """Static offset from the comparisons at -10, +10, 0 and -10 ps after the first.

    The comparison after the reset is left out, because its pulses differ,
    and the two at -10 ps must agree to show that the run has settled.
    """
    if len(charges) != 4:
        raise ValueError(f"{len(charges)} charges, four expected")
    minus, plus, zero, again = charges
    if abs(again - minus) > tolerance[0] + tolerance[1] * abs(minus):
        raise ValueError(f"comparisons at one offset differ by {abs(again - minus) * 1e18:.1f} aC")
    return {"charges": list(charges), "static": static_offset(again, zero, plus)}


def threshold_deck(setting):
    """One device of each type with and one without a 15 mV offset, against the gate voltage."""
    lines = ["mismatch threshold check", f'.include "{setting["header"]}"',
             "vg g 0 0", "vgp gp 0 {vdd}", "vsp sp 0 {vdd}",
             *[f"vd{index} d{index} 0 {{vdd}}" for index in range(2)],
             *[f"vp{index} p{index} 0 0" for index in range(2)],
             *[f"Nn{index} d{index} g 0 0 nmos_lvt l=20n nfin=2     $ two fins as in the cells"
               for index in range(2)],
             *[f"Np{index} p{index} gp sp sp pmos_lvt l=20n nfin=2     $ two fins as in the cells"
               for index in range(2)],
             ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
             f"alter @nn1[delvtrand] = {SIGMA}", f"alter @np1[delvtrand] = {SIGMA}",
             "dc vg 0 {vdd} 0.5m",
             "let in0 = -i(vd0)", "let in1 = -i(vd1)",
             "wrdata threshold_n.txt in0 in1",
             "dc vgp {vdd} 0 -0.5m",
             "let ip0 = i(vp0)", "let ip1 = i(vp1)",
             "wrdata threshold_p.txt ip0 ip1",
             "rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def gate_at(gate, current, level):
    """Gate voltage at which a monotonic current first reaches level."""
    gate, current = np.asarray(gate, dtype=float), np.asarray(current, dtype=float)
    above = np.flatnonzero(current >= level)
    if not above.size or above[0] == 0:
        raise ValueError(f"the current never crosses {level:.3g} A")
    k = above[0]
    return float(gate[k - 1] + (level - current[k - 1]) * (gate[k] - gate[k - 1])
                 / (current[k] - current[k - 1]))


def threshold_check(setting):
    """Shift of each type's threshold under the offset, from the gate voltage at 2 uA."""
    deck_text = threshold_deck(setting).replace("{vdd}", f"{setting['vdd']}")
    loop.simulate(setting, "threshold", deck_text)
    shifts = {}
    for kind, sign in (("n", 1), ("p", -1)):
        path = setting["dir"] / f"threshold_{kind}.txt"
        data = np.loadtxt(path, skiprows=1)
        gate = data[:, 0] if sign > 0 else setting["vdd"] - data[:, 0]
        order = np.argsort(gate)
        at = [gate_at(gate[order], data[order, column], THRESHOLD_CURRENT)
              for column in (1, 2)]
        shifts[kind] = at[0] - at[1]
    for kind, shift in shifts.items():
        if abs(shift - SIGMA) > THRESHOLD_AGREEMENT:
            raise BenchError(f"{SIGMA * 1e3:.0f} mV of DELVTRAND moved the {kind}-type "
                             f"threshold by {shift * 1e3:.2f} mV")
    return shifts


# ----------------------------------------------------------------------------
# Seeds
# ----------------------------------------------------------------------------

def drawn(result, names):
    """Offsets of the named devices at the result's seed, none for the nominal run."""
    seed = result["seed"]
    values = {name: 0.0 for name in names} if seed is None else offsets(seed, names)
    result["drawn"].update(values)
    return values


def block_runs(setting, seed, parts):
    """Bias and detector runs of one seed, or of the nominal run if seed is None."""
    tag = "nominal" if seed is None else f"s{seed:02d}"
    result = {"seed": seed, "tag": tag, "drawn": {}}
    bias, result["start"] = bias_run(setting, drawn(result, setting["devices"]["bias"]), tag)
    result["bias"] = bias
    result["pump"] = updn_offset_pct(bias["up"], bias["dn"])
    if "pfd" in parts:
        result["pfd"] = pfd_run(setting, drawn(result, setting["devices"]["pfd"]),
                                result["start"], tag)
    return result


def whole_divider(setting, result):
    result["div"] = divider_run(setting, drawn(result, setting["devices"]["div"]),
                                result["start"], result["tag"])
    return result


def run_all(tasks, workers):
    """Results of the calls in order; the first failure stops every call not yet started."""
    pool = ThreadPoolExecutor(max_workers=workers)
    futures = [pool.submit(*task) for task in tasks]
    try:
        return [future.result() for future in futures]
    except BaseException:
        pool.shutdown(wait=False, cancel_futures=True)
        raise
    finally:
        pool.shutdown(wait=True)


def device_lists(setting):
    texts = [Path(setting["netlist"]).read_text(), (ROOT / "spice/mmd.sp").read_text()]
    cells = subcircuits(texts)
    lists = {}
    for part, harness in (("bias", "mismatch_bias.sp"), ("pfd", "mismatch_pfd.sp"),
                          ("div", "mismatch_div.sp")):
        names = ip_devices((ROOT / "benches" / harness).read_text(), cells)
        if not names:
            raise BenchError(f"{harness} holds no IP transistor")
        lists[part] = names
    return lists


def arguments():
    parser = argparse.ArgumentParser(description="Threshold mismatch over fixed seeds.")
    parser.add_argument("--seeds", type=int, default=SEEDS,
                        help="seeds run, from the first; figures only for all of them")
    parser.add_argument("--workers", type=int, default=WORKERS, help="seeds at once")
    parser.add_argument("--parts", default=",".join(PARTS),
                        help="parts run, from bias, pfd and div (bias always runs)")
    return parser.parse_args()


def main():
    args = arguments()
    parts = set(args.parts.split(",")) | {"bias"}
    if parts - set(PARTS) or not 1 <= args.seeds <= SEEDS or not 1 <= args.workers <= WORKERS:
        raise BenchError("unknown part, or seeds or workers out of range")
    setting = loop.corner_setting()
    if not os.environ.get("SIGNOFF_RFACTOR"):
        raise BenchError("SIGNOFF_RFACTOR not set")
    setting["rfactor"] = float(os.environ["SIGNOFF_RFACTOR"])
    vdd = setting["vdd"]
    print(f"corner: {setting['corner']}, {vdd:.3f} V, {setting['temp']} C")
    print(f"header: {setting['header']}")
    loop.print_netlists([Path(setting["netlist"]), ROOT / "spice/mmd.sp",
                         *[ROOT / "benches" / f"mismatch_{part}.sp" for part in PARTS]])
    setting["state_nodes"] = [f"{instance}.{node}" for instance, cell in STATE_CELLS
                              for node in inner_nodes(setting["netlist"], cell)]
    setting["state_nodes"] += ["icp_ref", "ncml"]
    setting["devices"] = device_lists(setting)
    for part in PARTS:
        print(f"devices: {len(setting['devices'][part])} IP transistors in the {part} run")
    sequence_file(setting["dir"] / "mismatch_sequence.txt")

    # A positive DELVTRAND lowers the threshold's magnitude on these models
    shifts = threshold_check(setting)
    print(f"threshold check: {SIGMA * 1e3:.0f} mV of DELVTRAND lowers the gate voltage at "
          f"{THRESHOLD_CURRENT * 1e6:.0f} uA by {shifts['n'] * 1e3:.2f} mV (n-type) and "
          f"{shifts['p'] * 1e3:.2f} mV (p-type)")

    # Every bias and detector run comes first, so that a run that fails
    # stops the bench before the long divider runs.
    seeds = [None, *range(args.seeds)]
    results = run_all([(block_runs, setting, seed, parts) for seed in seeds], args.workers)
    nominal, results = results[0], results[1:]
    if "div" in parts:
        results = run_all([(whole_divider, setting, result) for result in results], args.workers)
    report(setting, nominal, results, parts, args.seeds == SEEDS)
    return 0


def inner_nodes(netlist, cell):
    """Inner nodes of a cell, from its netlist."""
    text = Path(netlist).read_text()
    cells = subcircuits([text])
    ports = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", text)
    if cell not in cells or ports is None:
        raise BenchError(f"{netlist} has no {cell} cell")
    nodes = set()
    for line in cells[cell]:
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        count = 4 if words[0][0] in "Nn" else 2
        nodes.update(word.lower() for word in words[1:1 + count])
    return sorted(nodes - set(ports.group(1).lower().split()) - {"0"})


def report(setting, nominal, results, parts, whole):
    vdd = setting["vdd"]
    print(f"seeds: {len(results)} from base {SEED_BASE}, threshold offsets of {SIGMA * 1e3:.0f} mV "
          f"sigma on every IP transistor (DELVTRAND)")
    everything = np.concatenate([list(result["drawn"].values()) for result in results])
    print(f"offsets: {everything.size} drawn, mean {everything.mean() * 1e3:+.3f} mV, "
          f"sample sigma {everything.std(ddof=1) * 1e3:.3f} mV")

    print("pump: up against down current at trim 8 into 0.5 VDD at tap 4, from the bias run")
    print("detector: static offset at tap 4 from the net charge at -10, 0 and +10 ps, along "
          "the slope on the side of the crossing")
    base = nominal["bias"]
    faults = start_faults(base, vdd, setting["rfactor"])
    if faults:
        print("nominal: the bias fails, " + "; ".join(faults) + ", so the seeds are judged "
              "on their own start alone")
    print(f"nominal: pump reference {base['icp'] * 1e6:.3f} uA, vset at taps 0, 4 and 8 "
          f"{base['vset0']:.4f} {base['vset4']:.4f} {base['vset8']:.4f} V, "
          f"pump offset {nominal['pump']:+.3f}% at trim 8"
          + (f", static offset {nominal['pfd']['static'] * 1e12:+.2f} ps"
             if "pfd" in parts else ""))

    failures = 0
    errors = 0
    for result in results:
        bias = result["bias"]
        faults = bias_faults(bias, base, vdd, setting["rfactor"])
        failures += bool(faults)
        line = (f"seed {result['seed']:2d}: pump reference {bias['icp'] * 1e6:.3f} uA "
                f"({100 * (bias['icp'] / base['icp'] - 1):+.1f}%), vset shift "
                + " ".join(f"{1e3 * (bias[tap] - base[tap]):+.1f}"
                           for tap in ("vset0", "vset4", "vset8"))
                + f" mV, pump offset {result['pump']:+.3f}%")
        if "pfd" in result:
            line += f", static offset {result['pfd']['static'] * 1e12:+.2f} ps"
        if "div" in result:
            check = result["div"]
            errors += check["errors"]
            line += (f", divider {len(check['periods'])} periods, {check['wrong']} wrong"
                     + (f", moduli {check['missing']} unseen" if check["missing"] else "")
                     + (f", {check['short']} short" if check["short"] else ""))
            for expected, measured, bad in check["periods"]:
                if bad:
                    print(f"seed {result['seed']:2d}: period of {measured:.3f} input periods "
                          f"where {expected} was set")
        print(line + (": bias fails, " + "; ".join(faults) if faults else ""))

    for name, seconds in sorted(setting["cpu"].items()):
        print(f"cpu: {name} run {seconds:.1f} s")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    if not whole:
        print(f"partial run of {len(results)} of {SEEDS} seeds: no figures")
        print(f"cpu: {usage.ru_utime + usage.ru_stime:.1f} s of every simulator process")
        return

    print(f"sigma_mv = {SIGMA * 1e3:.0f}")
    print(f"sample_sigma_mv = {everything.std(ddof=1) * 1e3:.3f}")
    worst, sigma = worst_and_sigma([result["pump"] for result in results])
    print(f"pump_offset_worst_pct = {worst:.3f}")
    print(f"pump_offset_sigma_pct = {sigma:.3f}")
    if "pfd" in parts:
        worst, sigma = worst_and_sigma([result["pfd"]["static"] * 1e12 for result in results])
        print(f"pfd_offset_worst_ps = {worst:.3f}")
        print(f"pfd_offset_sigma_ps = {sigma:.3f}")
    print(f"bias_failures = {failures}")
    if "div" in parts:
        print(f"div_errors = {errors}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError) as error:
        print(f"Error: {error}")
        sys.exit(1)
