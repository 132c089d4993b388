#!/usr/bin/env python3
# ============================================================================
# mismatch.py               threshold mismatch over fixed seeds
# ============================================================================

import argparse
import re
import sys
import zlib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(1, str(ROOT))
sys.path.insert(1, str(ROOT / "benches"))

import loop_deck as deck                # noqa: E402
import simulation as sim                # noqa: E402
from model import lock                  # noqa: E402
from simulation import BenchError       # noqa: E402

SEEDS         = 20
SEED_BASE     = 7100                    # seed k draws from SEED_BASE + k at every corner
SIGMA         = 15e-3                   # V, threshold offset of every IP transistor
NUMBER        = sim.NUMBER

# ----------------------------------------------------------------------------
# Bias run
# ----------------------------------------------------------------------------
# The supply ramps with en low, en rises at tap 4, and the tap then goes to
# 0, up one step at a time to 8, and back to 4, with the pump off. Each tap
# is read over the end of its dwell.

BIAS_RAMP     = 5e-9                    # s, supply ramp
BIAS_EN       = 6e-9                    # s, en rises
BIAS_TAPS     = ((0.0, 4), (18e-9, 0), *[(20e-9 + 4e-9 * tap, tap) for tap in range(1, 9)],
                 (56e-9, 4))            # s, tap from each time
BIAS_STOP     = 62e-9                   # s
START_WINDOW  = (12e-9, 18e-9)          # s, pump reference and start-up device at tap 4
TAP_WINDOW    = 1.5e-9                  # s, end of each tap's dwell that is read
SETTLED       = 2e-3                    # share that the start window's halves may differ by
RIPPLE        = 1e-3                    # V, largest swing of vset about its trend in a window
START_SHARE   = 0.1                     # least share of VDD/(2R) that counts as a start
START_R       = 15e3                    # ohm, R of the pump reference at rfactor 1

# ----------------------------------------------------------------------------
# Bias windows
# ----------------------------------------------------------------------------
# The model's least and greatest bandwidth after trim at each corner (runs
# k1-model-tt, -ss and -ff), against the rows' 3 and 5 MHz.

BANDWIDTH     = {"tt": (3.469e6, 4.074e6), "ss": (3.538e6, 4.086e6), "ff": (3.900e6, 4.184e6)}
BANDWIDTH_RUN = "k1-model"
ROW_LIMITS    = (3e6, 5e6)              # Hz
HALF_TAP      = 0.5                     # tap steps, preset error that the relock budget allows
COMPLIANCE    = 2.0                     # %, pump current change over the window, as the pump's row
TRIM_NOMINAL  = 8                       # trim without offsets
TRIMS         = 16
COUNTED_TAPS  = (0, 4, 8)
PUMP_DWELL    = 4e-9                    # s, each pump current settles for this
PUMP_WINDOW   = 1e-9                    # s, end of each dwell that is read

# ----------------------------------------------------------------------------
# Detector run
# ----------------------------------------------------------------------------
# Reference and divider edges come together three times, and the pulse
# widths of the last two give the net charge at no offset with the pump's
# currents.

PFD_FIRST     = 1e-9                    # s, first reference edge
PFD_PERIOD    = 4e-9                    # s
PFD_EDGES     = 3                       # comparisons, the first left out
PFD_LOW       = 267e-12                 # s, divider low time, two ring periods
PFD_EDGE      = 20e-12                  # s
PFD_SETTLED   = (3e-18, 0.05)           # C and share, agreement of the repeated comparisons

# ----------------------------------------------------------------------------
# Divider front
# ----------------------------------------------------------------------------
# The front divides by 4 + p0 with p1 low. p0 holds each value for several
# periods, and while it is high the first cell's swallow changes at every
# one of its periods.

F_SLOW        = 7.5e9                   # Hz
STEPS         = 50                      # time steps an input period
HOLD          = 3                       # input periods held in rst before the release
P0_SEQUENCE   = (1, 1, 0, 0, 1, 1)      # p0 of each checked output period
FRONT_MODULI  = (4, 5)
TOLERANCE     = 0.25                    # input periods, a period's error before it counts
FIRST_DELAY   = 0.5                     # input periods, expected delay of the first edge after N
REFERENCE_PERIODS = 40                  # input periods of the nominal start, held in rst
FRONT_RETRIES = (("", None), ("cshunt=1e-17", 2e-12), ("cshunt=1e-17", 1e-12))
LATCHES       = (("clock", "clk", "clkb"), ("f master", "fmaster", "fmasterb"),
                 ("f slave", "f1", "f1b"), ("x master", "xmaster", "xmasterb"),
                 ("x slave", "x", "xb"))
BIAS_SHARED   = ("ncml", "vset", "xmmd.x1.tailbias", "xmmd.x1.vref", "xmmd.x1.vmid")
RING_STOP     = 1.2e-9                  # s, ring run
RING_SKIP     = 0.5e-9                  # s, ring start left out
RING_EDGES    = 4                       # ring periods timed

# ----------------------------------------------------------------------------
# Whole divider
# ----------------------------------------------------------------------------

SEQUENCE      = (19, 32, 20, 31, 22, 30, 21, 29, 23, 28, 24, 27, 25, 26)
RELEASE       = 1.5e-9                  # s, divider release

THRESHOLD_CURRENT   = 2e-6              # A, drain current that marks the threshold
THRESHOLD_AGREEMENT = 0.5e-3            # V, a 15 mV offset must move it by 15 mV within this


# ----------------------------------------------------------------------------
# Netlists, devices and offsets
# ----------------------------------------------------------------------------

def joined_lines(text):
    """Netlist lines with their continuations joined and inline comments cut."""
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def active_lines(text, params):
    """Lines of a netlist outside the .if branches that params turn off."""
    lines, stack = [], []
    for line in joined_lines(text):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".if":
            condition = line.split(None, 1)[1]
            stack.append(bool(eval(condition, {"__builtins__": {}}, dict(params))))
        elif head == ".else":
            if not stack:
                raise ValueError(".else without .if")
            stack[-1] = not stack[-1]
        elif head == ".endif":
            if not stack:
                raise ValueError(".endif without .if")
            stack.pop()
        elif all(stack):
            lines.append(line)
    if stack:
        raise ValueError(".if without .endif")
    return lines


def subcircuits(texts, params=None):
    """Bodies of every subcircuit in the texts, and their ports, by lower-case name."""
    cells = {}
    for text in texts:
        name, body = None, []
        for line in active_lines(text, params or {}):
            words = line.split()
            if not words:
                continue
            head = words[0].lower()
            if head == ".subckt":
                if len(words) < 2:
                    raise ValueError("a .subckt line has no name")
                name, ports, body = words[1].lower(), [word.lower() for word in words[2:]], []
            elif head == ".ends":
                if name is None:
                    raise ValueError(".ends without .subckt")
                cells[name] = (ports, body)
                name = None
            elif name is not None:
                body.append(line)
        if name is not None:
            raise ValueError(f"subcircuit {name} has no .ends")
    return cells


def top_lines(text, params=None):
    """Lines of a netlist outside its subcircuits."""
    lines, inside = [], False
    for line in active_lines(text, params or {}):
        head = line.split()[0].lower() if line.split() else ""
        if head == ".subckt":
            inside = True
        elif head == ".ends":
            inside = False
        elif not inside:
            lines.append(line)
    return lines


def instance_cell(words):
    """Subcircuit name of an instance line: its last word that is not a parameter."""
    names = [word for word in words[1:] if "=" not in word]
    if len(names) < 2:
        raise ValueError(f"instance {words[0]} names no subcircuit")
    return names[-1].lower()


def ip_devices(lines, cells, prefix=""):
    """Flattened names of the transistors inside instances of the given cells.

    A transistor at the top of the lines is a bench driver and gets no offset.
    """
    names = []
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        cell = instance_cell(words)
        if cell not in cells:
            continue
        path = f"{prefix}{words[0].lower()}"
        for inner in cells[cell][1]:
            parts = inner.split()
            if parts and parts[0][0] in "nN":
                names.append(f"n.{path}.{parts[0].lower()}")
        names += ip_devices(cells[cell][1], cells, prefix=f"{path}.")
    if len(set(names)) != len(names):
        raise ValueError("two transistors share a flattened name")
    return names


TERMINALS = {"n": 4, "r": 2, "c": 2, "v": 2, "i": 2, "b": 2, "l": 2}


def deck_nodes(lines, cells, prefix="", ports=None):
    """Flattened names of every node that the lines connect, ground left out.

    Nodes driven by a voltage source at the top are left out too, as an
    initial condition there would fight the source.
    """
    ports = ports or {}
    nodes, driven = set(), set()

    def name(node):
        node = node.lower()
        if node in ("0", "gnd"):
            return None
        return ports.get(node, f"{prefix}{node}")

    for line in lines:
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        kind = words[0][0].lower()
        if kind == "x":
            cell = instance_cell(words)
            if cell not in cells:
                raise ValueError(f"unknown subcircuit {cell}")
            actual = [word for word in words[1:] if "=" not in word][:-1]
            inner_ports, body = cells[cell]
            if len(actual) != len(inner_ports):
                raise ValueError(f"{words[0]} connects {len(actual)} of {len(inner_ports)} ports")
            mapping = {port: name(node) for port, node in zip(inner_ports, actual)}
            path = f"{prefix}{words[0].lower()}."
            inner, _ = deck_nodes(body, cells, path, mapping)
            nodes |= inner
            nodes |= {node for node in mapping.values() if node}
        elif kind in TERMINALS:
            terminal = [name(node) for node in words[1:1 + TERMINALS[kind]]]
            nodes |= {node for node in terminal if node}
            if kind in "vb" and not prefix and terminal[0]:
                driven.add(terminal[0])
    nodes.discard(None)
    return nodes - driven, driven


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
# Waveform measurements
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


def window_ripple(times, values, start, stop, points=400):
    """Peak-to-peak swing about the straight line that fits a waveform between start and stop.

    A tap still settling moves along the line, while an oscillation swings
    about it.
    """
    times, values = lock.checked_waveform(times, values)
    if times[0] > start or times[-1] < stop or not stop > start:
        raise ValueError(f"the waveform does not cover {start:.4g} to {stop:.4g} s")
    grid = np.linspace(start, stop, points)
    wave = np.interp(grid, times, values)
    return float(np.ptp(wave - np.polyval(np.polyfit(grid - start, wave, 1), grid - start)))


def rising(times, values, level):
    """Times at which a waveform rises through level, none if it never does."""
    times, values = lock.checked_waveform(times, values)
    k = np.flatnonzero((values[:-1] < level) & (values[1:] >= level))
    return times[k] + (level - values[k]) / (values[k + 1] - values[k]) * (times[k + 1] - times[k])


def word_reader(times, pins, vdd, base, weights):
    """Modulus on the pins at a time: base plus the weights of the pins that are high."""
    times = np.asarray(times, dtype=float)
    if len(pins) != len(weights):
        raise ValueError(f"{len(weights)} pin waveforms expected, {len(pins)} given")
    pins = [lock.checked_waveform(times, pin)[1] for pin in pins]

    def word(t):
        if not times[0] <= t <= times[-1]:
            raise ValueError(f"no pin levels at {t:.4g} s")
        return base + sum(weight for pin, weight in zip(pins, weights)
                          if np.interp(t, times, pin) > 0.5 * vdd)
    return word


def whole_word_reader(times, pins, vdd):
    """Modulus of the whole divider on its pins (ext, p4 to p0)."""
    return word_reader(times, pins, vdd, 16, (16, 16, 8, 4, 2, 1))


def division_check(edges, release, period, word, moduli, needed, tolerance=TOLERANCE, lag=1):
    """Wrong, missing and uncovered periods of a divider after its release.

    Each period counts the word on the pins lag edges before its own first
    edge, or at the release where there is none. A modulus of moduli that no
    checked period carried, and each period short of needed, counts as an
    error.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("edges must be finite and rising")
    if not period > 0:
        raise ValueError("the input period must be positive")
    after = edges[edges > release]
    periods = []
    for index in range(min(after.size - 1, needed)):
        expected = word(release if index < lag else after[index - lag])
        measured = (after[index + 1] - after[index]) / period
        periods.append((expected, measured, abs(measured - expected) >= tolerance))
    wrong = sum(1 for _, _, bad in periods if bad)
    missing = sorted(set(moduli) - {expected for expected, _, _ in periods})
    short = max(0, needed - len(periods))
    return {"periods": periods, "wrong": wrong, "missing": missing, "short": short,
            "errors": wrong + len(missing) + short}


def half_swing(times, plus, minus, start, stop):
    """Half the peak-to-peak differential voltage of a latch between start and stop."""
    times, plus = lock.checked_waveform(times, plus)
    return 0.5 * window_swing(times, plus - np.asarray(minus, dtype=float), start, stop)


def ring_frequency(times, values, level, skip=RING_SKIP, count=RING_EDGES):
    """Mean frequency over count periods after skip."""
    edges = rising(times, values, level)
    edges = edges[edges > skip]
    if edges.size < count + 1:
        raise ValueError(f"the ring gave {edges.size} edges after {skip:.3g} s, "
                         f"{count + 1} needed")
    return count / (edges[count] - edges[0])


# ----------------------------------------------------------------------------
# Bias windows
# ----------------------------------------------------------------------------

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


def loop_gain(seed, nominal):
    """Loop gain against nominal on each half span between the counted taps.

    The trim reads a span that is long by some share as gain, and lowers the
    pump current by that share, while the pump reference moves the gain
    directly.
    """
    icp = seed["icp"] / nominal["icp"]
    gains = []
    for low, high in zip(COUNTED_TAPS[:-1], COUNTED_TAPS[1:]):
        span = ((seed["taps"][high] - seed["taps"][low])
                / (nominal["taps"][high] - nominal["taps"][low]))
        gains.append(icp / span if span > 0 else float("inf"))
    return gains


def bandwidth_range(gains, corner):
    """Least and greatest bandwidth after trim, taken in proportion to the loop gain.

    The closed-loop bandwidth rises more slowly than the loop gain, so this
    overstates its move.
    """
    least, greatest = BANDWIDTH[corner]
    return least * min(gains), greatest * max(gains)


def tap_errors(taps):
    """Error of each tap against the line through the counted taps on either side."""
    taps = np.asarray(taps, dtype=float)
    if taps.shape != (deck.TAPS,) or not np.all(np.isfinite(taps)):
        raise ValueError(f"{deck.TAPS} finite tap voltages expected")
    errors = []
    for tap, voltage in enumerate(taps):
        low = max(counted for counted in COUNTED_TAPS if counted <= tap)
        high = min(counted for counted in COUNTED_TAPS if counted >= tap)
        if low == high:
            errors.append(0.0)
            continue
        share = (tap - low) / (high - low)
        errors.append(float(voltage - (taps[low] + share * (taps[high] - taps[low]))))
    return errors


def compliance_change(currents):
    """Largest change in % of the up or down current at the window's ends against its middle.

    currents holds (up, down) at the lowest, middle and highest tap.
    """
    changes = []
    for side in (0, 1):
        middle = currents[1][side]
        if not (np.isfinite(middle) and middle > 0):
            raise ValueError(f"pump current {middle} A at the middle tap")
        for end in (0, 2):
            changes.append(100.0 * abs(currents[end][side] / middle - 1))
    return max(changes)


def seed_trim(seed, nominal):
    """Trim that the Kv count gives the seed, from the nominal code and its counted span."""
    span = ((seed["taps"][COUNTED_TAPS[-1]] - seed["taps"][COUNTED_TAPS[0]])
            / (nominal["taps"][COUNTED_TAPS[-1]] - nominal["taps"][COUNTED_TAPS[0]]))
    if not span > 0:
        return TRIMS - 1
    code = round((deck.TRIM_BASE + TRIM_NOMINAL) / span - deck.TRIM_BASE)
    return min(max(code, 0), TRIMS - 1)


def bias_windows(seed, nominal, setting):
    """The four windows' figures of a seed and the reasons it fails them."""
    vdd, corner = setting["vdd"], setting["corner"]
    figures = {"start": start_faults(seed, vdd, setting["rfactor"])}
    if figures["start"] and figures["start"][0].startswith("no start"):
        return figures, list(figures["start"])
    faults = list(figures["start"])

    gains = loop_gain(seed, nominal)
    figures["gains"] = gains
    figures["bandwidth"] = bandwidth_range(gains, corner)
    if not (figures["bandwidth"][0] >= ROW_LIMITS[0] and figures["bandwidth"][1] <= ROW_LIMITS[1]):
        faults.append(f"bandwidth {figures['bandwidth'][0] / 1e6:.2f} to "
                      f"{figures['bandwidth'][1] / 1e6:.2f} MHz")

    errors = tap_errors(seed["taps"])
    worst = max(range(len(errors)), key=lambda tap: abs(errors[tap]))
    figures["tap_error"] = (worst, errors[worst])
    if abs(errors[worst]) > HALF_TAP * deck.TAP_STEP * vdd:
        faults.append(f"tap {worst} {1e3 * errors[worst]:+.1f} mV off the counted line")

    figures["compliance"] = seed["compliance"]
    if seed["compliance"] > COMPLIANCE:
        faults.append(f"pump current moves {seed['compliance']:.2f}% over the window")
    return figures, faults


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

def includes(setting, *harnesses, parents=()):
    return [f'.include "{setting["header"]}"', f'.include "{setting["netlist"]}"',
            *[f'.include "{ROOT / parent}"' for parent in parents],
            *[f'.include "{ROOT / "benches" / harness}"' for harness in harnesses]]


def state_lines(kind, state):
    """.ic or .nodeset lines, a few nodes a line."""
    items = [f"v({node})={value:.6f}" for node, value in sorted(state.items())]
    return [f".{kind} " + " ".join(items[k:k + 4]) for k in range(0, len(items), 4)]


def state_report(nodes):
    """Control lines that print each node's last value."""
    lines = []
    for node in sorted(nodes):
        lines += [f"let value = v({node})[length(time) - 1]", f'echo "state {node} $&value"']
    return lines


def read_state(log, nodes, run):
    state = {node: float(value) for node, value in
             re.findall(rf"^state (\S+) ({NUMBER})\s*$", log, re.M)}
    if sorted(state) != sorted(nodes):
        raise BenchError(f"{run}: the state was not read back whole")
    return state


def logic_source(name, levels, edge=20e-12):
    """A logic output's source from (time, bit) pairs. A bit high at zero rises with the supply."""
    first = levels[0][1]
    points = ["0 0", f"{BIAS_RAMP:.6g} {{vdd}}"] if first else ["0 0"]
    previous = first
    for time, bit in levels[1:]:
        if bit != previous:
            points += [f"{time:.6g} {'{vdd}' if previous else '0'}",
                       f"{time + edge:.6g} {'{vdd}' if bit else '0'}"]
            previous = bit
    if len(points) == 1:
        return f"v{name} src_{name} 0 0"
    return f"v{name} src_{name} 0 pwl({' '.join(points)})"


def dc_source(name, bit):
    return f"v{name} src_{name} 0 {'{vdd}' if bit else '0'}"


def tap_bits(tap):
    return deck.bits(tap, 4)


def trim_bits(trim):
    return deck.bits(trim, 4)


def vdd_text(text, vdd):
    return text.replace("{vdd}", f"{vdd}")


# ----------------------------------------------------------------------------
# Bias runs
# ----------------------------------------------------------------------------

def bias_sources():
    lines = ["vsup vdd 0 pwl(0 0 {:.6g} {{vdd}})".format(BIAS_RAMP),
             logic_source("en", [(0.0, 0), (BIAS_EN, 1)])]
    for bit in range(4):
        lines.append(logic_source(f"tap{3 - bit}",
                                  [(time, tap_bits(tap)[bit]) for time, tap in BIAS_TAPS]))
    for name, bit in (("up", 0), ("upb", 1), ("dn", 0), ("dnb", 1)):
        lines.append(logic_source(name, [(0.0, bit)]))
    for bit, level in enumerate(trim_bits(TRIM_NOMINAL)):
        lines.append(logic_source(f"trim{3 - bit}", [(0.0, level)]))
    lines.append("vctrl vctrl 0 {0.5*vdd}")
    return lines


def tap_windows():
    """Each dwell's tap and the window at its end, in time order."""
    ends = [time for time, _ in BIAS_TAPS[1:]] + [BIAS_STOP]
    return [(tap, (end - TAP_WINDOW, end)) for (_, tap), end in zip(BIAS_TAPS, ends)]


def bias_deck(setting, values, name, nodes, ceiling="50p"):
    lines = [f"mismatch {name}", *includes(setting, "mismatch_bias.sp"), *bias_sources(),
             ".options method=gear rshunt=1e12 klu",
             ".control", "set norefvalue",
             "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
             *alter_lines(values), *readback_lines(values),
             f"tran 0.1n {BIAS_STOP:.6g} 0 {ceiling}",
             "let icp = i(vicp)", "let vset = v(vset)", "let kick = v(xbias.kick)",
             f"wrdata {name}.txt icp vset kick",
             *state_report(nodes), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bias_nodes(setting):
    """Nodes of the bias run whose last state the later runs start from."""
    text = "\n".join(bias_sources() + [(ROOT / "benches/mismatch_bias.sp").read_text()])
    cells = subcircuits([Path(setting["netlist"]).read_text(), text])
    nodes, _ = deck_nodes(top_lines(text), cells)
    return sorted(nodes)


def bias_run(setting, values, tag):
    """Start from zero at tap 4, then every tap from 0 to 8, and tap 4 again."""
    name = f"bias_{tag}"
    nodes = setting["bias_nodes"]

    # Newton failed just after en rose at some seeds, and at ff after a tap
    # change where vset oscillated, so a run that stops is made again with
    # the step held to 20 ps throughout.
    try:
        log = sim.simulate(setting, name, bias_deck(setting, values, name, nodes))
    except BenchError as error:
        print(f"bias run {tag} stopped ({error}), made again with a 20 ps ceiling")
        name = f"bias_{tag}_fine"
        log = sim.simulate(setting, name, bias_deck(setting, values, name, nodes, ceiling="20p"))
    check_readback(log, values)
    waves = sim.read_waves(setting["dir"] / f"{name}.txt", BIAS_STOP)
    try:
        times = waves["time"]
        start, stop = START_WINDOW
        middle = 0.5 * (start + stop)
        figures = {"icp": window_average(times, waves["icp"], start, stop),
                   "kick": window_average(times, waves["kick"], start, stop)}
        halves = [window_average(times, waves["icp"], *span)
                  for span in ((start, middle), (middle, stop))]
        figures["drift"] = halves[1] / halves[0] - 1 if halves[0] > 0 else float("inf")
        dwells = tap_windows()
        figures["ripple"] = max(window_ripple(times, waves["vset"], *window)
                                for _, window in dwells)
        taps = {tap: window_average(times, waves["vset"], *window) for tap, window in dwells[1:-1]}
        figures["taps"] = [taps[tap] for tap in range(deck.TAPS)]
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from None
    return figures, read_state(log, nodes, name)


def pump_schedule(taps):
    """(start, tap, side) of each dwell of the pump run: up then down into taps 0, 4 and 8."""
    dwells = []
    for tap in COUNTED_TAPS:
        for side in ("up", "dn"):
            dwells.append((len(dwells) * PUMP_DWELL, tap, side))
    return dwells


def pump_sources(taps, trim, edge=20e-12):
    """Fixed bias inputs at the seed's trim, and vctrl and the switches by the schedule."""
    dwells = pump_schedule(taps)
    levels = {"up": [], "upb": [], "dn": [], "dnb": []}
    control = []
    for start, tap, side in dwells:
        bits = {"up": side == "up", "upb": side != "up", "dn": side == "dn", "dnb": side != "dn"}
        for pin, bit in bits.items():
            levels[pin].append((start, bit))
        control.append((start, taps[tap]))
    lines = ["vsup vdd 0 {vdd}", dc_source("en", 1),
             *[dc_source(f"tap{3 - bit}", level) for bit, level in enumerate(tap_bits(4))],
             *[dc_source(f"trim{3 - bit}", level) for bit, level in enumerate(trim_bits(trim))]]
    for pin, steps in levels.items():
        points = [f"0 {'{vdd}' if steps[0][1] else '0'}"]
        for (time, bit), (_, previous) in zip(steps[1:], steps):
            points += [f"{time:.6g} {'{vdd}' if previous else '0'}",
                       f"{time + edge:.6g} {'{vdd}' if bit else '0'}"]
        lines.append(f"v{pin} src_{pin} 0 pwl({' '.join(points)})")
    points = [f"0 {control[0][1]:.6f}"]
    for (time, level), (_, previous) in zip(control[1:], control):
        points += [f"{time:.6g} {previous:.6f}", f"{time + edge:.6g} {level:.6f}"]
    lines.append(f"vctrl vctrl 0 pwl({' '.join(points)})")
    return lines


def pump_run(setting, values, tag, state, taps, trim):
    """Up and down currents at trim into the seed's lowest, middle and highest tap.

    Operating points with the pump on failed at some seeds, so the run starts
    from the bias run's last state, held while its operating point is found,
    and each current settles for a dwell.
    """
    name = f"pump_{tag}"
    stop = len(pump_schedule(taps)) * PUMP_DWELL
    lines = [f"mismatch {name}", *includes(setting, "mismatch_bias.sp"),
             *pump_sources(taps, trim), *state_lines("ic", state),
             ".options method=gear rshunt=1e12 klu",
             ".control", "set norefvalue",
             "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
             *alter_lines(values), *readback_lines(values),
             f"tran 0.1n {stop:.6g} 0 50p", "let ipump = i(vctrl)",
             f"wrdata {name}.txt ipump", ".endc", ".end"]
    log = sim.simulate(setting, name, vdd_text("\n".join(lines) + "\n", setting["vdd"]))
    check_readback(log, values)
    waves = sim.read_waves(setting["dir"] / f"{name}.txt", stop)
    found = {}
    try:
        for start, tap, side in pump_schedule(taps):
            end = start + PUMP_DWELL
            found[tap, side] = window_average(waves["time"], waves["ipump"], end - PUMP_WINDOW, end)
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from None
    return [(found[tap, "up"], -found[tap, "dn"]) for tap in COUNTED_TAPS]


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


def bias_block(setting, seed, nominal=None):
    """Every bias figure of one seed, or of the nominal run if seed is None."""
    tag = "nominal" if seed is None else f"s{seed:02d}"
    values = (offsets(seed, setting["devices"]["bias"]) if seed is not None
              else {name: 0.0 for name in setting["devices"]["bias"]})
    result = {"seed": seed, "tag": tag, "drawn": values}
    transient, result["state"] = bias_run(setting, values, tag)
    result.update(transient)
    if result["icp"] <= START_SHARE * setting["vdd"] / (2 * START_R * setting["rfactor"]):
        return result
    result["trim"] = TRIM_NOMINAL if nominal is None else seed_trim(result, nominal)
    currents = pump_run(setting, values, tag, result["state"], result["taps"], result["trim"])
    try:
        result["currents"] = currents
        result["compliance"] = compliance_change(currents)
        result["pump"] = updn_offset_pct(*currents[1])
    except ValueError as error:
        raise BenchError(f"pump {tag}: {error}") from None
    values = (offsets(seed, setting["devices"]["pfd"]) if seed is not None
              else {name: 0.0 for name in setting["devices"]["pfd"]})
    result["drawn"].update(values)
    result["pfd"] = pfd_run(setting, values, tag, currents[1])
    return result


# ----------------------------------------------------------------------------
# Detector runs
# ----------------------------------------------------------------------------

def pfd_stop():
    return PFD_FIRST + PFD_EDGES * PFD_PERIOD - 0.9e-9


def pfd_sources():
    """Reference and divider edges together, the divider low for two ring periods before each."""
    points = ["0 {vdd}"]
    for index in range(PFD_EDGES):
        rise = PFD_FIRST + index * PFD_PERIOD
        points += [f"{rise - PFD_LOW - PFD_EDGE:.6g} {{vdd}}", f"{rise - PFD_LOW:.6g} 0",
                   f"{rise:.6g} 0", f"{rise + PFD_EDGE:.6g} {{vdd}}"]
    return [dc_source("rst", 0),
            f"vref src_ref 0 pulse(0 {{vdd}} {PFD_FIRST:.6g} {PFD_EDGE:.6g} "
            f"{PFD_EDGE:.6g} {0.5 * PFD_PERIOD - PFD_EDGE:.6g} {PFD_PERIOD:.6g})",
            f"vdiv src_div 0 pwl({' '.join(points)})"]


def pfd_deck(setting, values, name, options):
    lines = [f"mismatch {name}", *includes(setting, "mismatch_pfd.sp"), *pfd_sources(),
             ".ic v(xpfd.up_n)={vdd} v(xpfd.dn_n)={vdd}",
             f".options method=trap rshunt=1e12 klu {options}",
             ".control", "set norefvalue",
             "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
             *alter_lines(values), *readback_lines(values),
             f"tran 0.5p {pfd_stop():.6g} 0 50p uic",
             f"wrdata {name}.txt v(up) v(upb) v(dn) v(dnb)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pulse_widths(times, up, upb, down, downb):
    """Time that the pump steers its up and its down current into vctrl at each edge.

    The pump steers each current between vctrl and its dump node by a pair
    of switches on complementary gates, so a pulse lasts while its gate
    pair is crossed. The reference edge that starts the run is left out.
    """
    times = np.asarray(times, dtype=float)
    widths = []
    for index in range(1, PFD_EDGES):
        start = PFD_FIRST + index * PFD_PERIOD - 0.5e-9
        inside = (times >= start) & (times <= start + 0.5 * PFD_PERIOD)
        pair = []
        for plus, minus in ((up, upb), (down, downb)):
            difference = (np.asarray(plus, dtype=float) - np.asarray(minus, dtype=float))[inside]
            on = rising(times[inside], difference, 0.0)
            off = rising(times[inside], -difference, 0.0)
            if on.size != 1 or off.size != 1 or not off[0] > on[0]:
                raise ValueError(f"no single pulse at reference edge {index + 1}")
            pair.append(float(off[0] - on[0]))
        widths.append(tuple(pair))
    return widths


def static_offset(widths, up, down, tolerance=PFD_SETTLED):
    """Divider edge offset (s) at which the net charge crosses zero.

    At no offset the pulses carry up times its width less down times its
    own. Beyond the reset overlap the charge follows the current of the
    longer pulse, up on the late side and down on the early side, so the
    crossing lies on the line with the slope of its own side. The repeated
    comparisons must agree to show that the run has settled.
    """
    if not (up > 0 and down > 0):
        raise ValueError(f"pump currents {up} and {down} A are not both positive")
    charges = np.array([up * width_up - down * width_down for width_up, width_down in widths])
    if charges.size < 2 or not np.all(np.isfinite(charges)):
        raise ValueError("two or more finite charges needed")
    spread = np.ptp(charges)
    if spread > tolerance[0] + tolerance[1] * np.max(np.abs(charges)):
        raise ValueError(f"repeated comparisons differ by {spread * 1e18:.1f} aC")
    charge = float(np.mean(charges))
    return -charge / (down if charge > 0 else up)


def pfd_run(setting, values, tag, currents):
    """Static offset of the seed's detector with its pump's currents."""
    name = f"pfd_{tag}"

    # With the default charge tolerance the step collapsed at the first
    # reference edge, so the run takes a smaller one, and a run that still
    # stops is made again with the tolerances of the detector testbench.
    try:
        log = sim.simulate(setting, name, vdd_text(pfd_deck(setting, values, name, "chgtol=1e-18"),
                                                   setting["vdd"]))
    except BenchError as error:
        print(f"detector run {tag} stopped ({error}), made again with finer tolerances")
        name = f"pfd_{tag}_fine"
        log = sim.simulate(setting, name, vdd_text(
            pfd_deck(setting, values, name, "chgtol=1e-20 reltol=1e-4"), setting["vdd"]))
    check_readback(log, values)
    waves = sim.read_waves(setting["dir"] / f"{name}.txt", pfd_stop())
    try:
        widths = pulse_widths(waves["time"],
                              *[waves[f"v({pin})"] for pin in ("up", "upb", "dn", "dnb")])
        return {"widths": widths, "static": static_offset(widths, *currents)}
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from None


# ----------------------------------------------------------------------------
# Divider front runs
# ----------------------------------------------------------------------------

def front_sources(schedule, release):
    """p1 low, p0 by schedule as (time, bit), and rst released at release."""
    return [dc_source("p1", 0),
            "vp0 src_p0 0 pwl(" + " ".join(
                f"{time:.6g} {'{vdd}' if bit else '0'}" for time, bit in front_points(schedule))
            + ")",
            f"vrst src_rst 0 pwl(0 {{vdd}} {release:.6g} {{vdd}} {release + 20e-12:.6g} 0)"]


def front_points(schedule, edge=20e-12):
    points = [(0.0, schedule[0][1])]
    for time, bit in schedule[1:]:
        points += [(time, points[-1][1]), (time + edge, bit)]
    return points


def front_timing(frequency):
    """Release, p0 schedule, expected output edges and stop of a front run.

    The register takes p0 on each output edge, and the word it takes acts on
    the period after the one that the edge starts, as in the whole divider.
    The register starts holding the first word, and the pins change halfway
    between the expected edges.
    """
    period = 1 / frequency
    release = (HOLD + 0.25) * period
    moduli = [FRONT_MODULI[0] + bit for bit in P0_SEQUENCE]
    edges = [release + (moduli[0] + FIRST_DELAY) * period]
    for modulus in moduli:
        edges.append(edges[-1] + modulus * period)
    changes = [release, *edges]
    schedule = [(0.0, P0_SEQUENCE[0])]
    for index in range(1, len(P0_SEQUENCE)):
        schedule.append((0.5 * (changes[index - 1] + changes[index]), P0_SEQUENCE[index]))
    return release, schedule, edges, edges[-1] + 1.5 * period


def register_state(bits, vdd):
    """Nodes of the register bits p0 and p1 holding the given levels."""
    state = {}
    for index, bit in bits.items():
        high, low = (vdd, 0.0) if bit else (0.0, vdd)
        cell = f"xmmd.xr{index}"
        state.update({f"xmmd.p{index}reg": high, f"{cell}.sstore": low, f"{cell}.sfb": low,
                      f"{cell}.mstore": high, f"{cell}.mout": low, f"{cell}.mfb": high})
    return state


def front_deck(setting, values, name, frequency, state, reference=False, options="", step=None):
    """The front at frequency from a held state, or the nominal start that gives it."""
    period = 1 / frequency
    step = min(step or period, period / STEPS)
    release, schedule, _, stop = front_timing(frequency)
    if reference:
        schedule = schedule[:1]
        release = stop = REFERENCE_PERIODS * period
    saved = ["v(out)", "v(p0)", "v(p1)", "v(ncml)",
             *[f"v({front_node(node)})" for _, plus, minus in LATCHES for node in (plus, minus)]]
    lines = [f"mismatch {name}", f".param fin = {frequency:.6g}", ".param pick = 0",
             *includes(setting, "mismatch_div.sp", parents=["spice/vco.sp"]),
             *front_sources(schedule, release),
             *state_lines("ic", state),
             f".options method=trap rshunt=1e12 klu {options}".rstrip(),
             ".control", "set norefvalue",
             "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
             *alter_lines(values), *readback_lines(values)]
    if reference:

        # The nominal start has no operating point, as the TSPC cells have
        # none that is unique, so it starts from the bias state alone and
        # runs held until every node has settled.
        lines += [f"tran {step:.4g} {stop:.6g} 0 {step:.4g} uic",
                  *state_report(setting["front_nodes"])]
    else:

        # Every node is held at its start while the operating point is
        # found, and released from there. With uic the models would start
        # every device charge from zero, and a node held only by gate
        # charge would lose its start at the first step.
        lines += ["save " + " ".join(saved),
                  f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
                  f"wrdata {name}.txt " + " ".join(saved)]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def front_node(node):
    return f"xmmd.{node}" if node in ("f1", "f1b") else f"xmmd.x1.{node}"


def front_nodes(setting):
    text = "\n".join(front_sources([(0.0, 0)], 1e-9) +
                     [(ROOT / "benches/mismatch_div.sp").read_text()])
    cells = subcircuits([Path(setting["netlist"]).read_text(), text], {"pick": 0})
    nodes, _ = deck_nodes(top_lines(text, {"pick": 0}), cells)
    return sorted(nodes)


def front_start(setting, bias_state):
    """Start of a front run: the nominal front's held state with the seed's own bias."""
    state = dict(setting["front_state"])
    for node, value in bias_state.items():
        if node.startswith("xbias.") or node in BIAS_SHARED:
            if node not in state:
                raise BenchError(f"the front has no node {node} of the bias run")
            state[node] = value
    return state


def front_run(setting, values, tag, frequency, bias_state):
    name = f"front_{tag}"
    vdd = setting["vdd"]
    release, _, _, stop = front_timing(frequency)
    state = front_start(setting, bias_state)
    state.update(register_state({0: P0_SEQUENCE[0], 1: 0}, vdd))

    # At ff some runs at 7.5 GHz stopped with the step collapsed on a bias
    # input held at a rail, at a time that neither that input's driver nor
    # the start moved. Steps of 2 ps with a shunt of 10 aF on every node,
    # under a tenth of the least wire load, ran each of them, so a run that
    # stops is made again so, and then with steps of 1 ps.
    log = None
    for retry, (options, step) in enumerate(FRONT_RETRIES):
        try:
            log = sim.simulate(setting, name, front_deck(setting, values, name, frequency, state,
                                                         options=options, step=step))
            break
        except BenchError as error:
            if retry == len(FRONT_RETRIES) - 1:
                raise
            name = f"front_{tag}_retry{retry + 1}"
            print(f"front run {tag} stopped ({error}), made again with "
                  f"{FRONT_RETRIES[retry + 1][1] * 1e12:.0f} ps steps and 10 aF on every node")
    check_readback(log, values)
    waves = sim.read_waves(setting["dir"] / f"{name}.txt", stop)
    try:
        times = waves["time"]
        edges = rising(times, waves["v(out)"], 0.5 * vdd)
        word = word_reader(times, [waves["v(p1)"], waves["v(p0)"]], vdd, FRONT_MODULI[0], (2, 1))
        check = division_check(edges, release, 1 / frequency, word, FRONT_MODULI,
                               len(P0_SEQUENCE))
        check["swings"] = {label: half_swing(times, waves[f"v({front_node(plus)})"],
                                             waves[f"v({front_node(minus)})"], release, stop)
                           for label, plus, minus in LATCHES}
        check["ncml"] = window_average(times, waves["v(ncml)"], release, stop)
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from None
    return check


def reference_run(setting, bias_state):
    """Held state of the nominal front at 7.5 GHz, taken at a rising input phase."""
    name = "front_reference"
    state = {node: value for node, value in bias_state.items()
             if node.startswith("xbias.") or node in BIAS_SHARED}
    state.update(register_state({0: P0_SEQUENCE[0], 1: 0}, setting["vdd"]))
    values = {name: 0.0 for name in setting["devices"]["front"]}
    log = sim.simulate(setting, name, front_deck(setting, values, name, F_SLOW, state,
                                                 reference=True))
    return read_state(log, setting["front_nodes"], name)


def ring_run(setting):
    """Ring's top at band 0 and tap 8, loaded by the nominal front held in rst."""
    name = "ring_top"
    stop = RING_STOP
    lines = ["mismatch ring top", f".param fin = {F_SLOW:.6g}", ".param pick = 1",
             *includes(setting, "mismatch_div.sp", parents=["spice/vco.sp"]),
             *front_sources([(0.0, 0)], stop),
             *state_lines("ic", {node: value for node, value in setting["nominal_state"].items()
                                 if node.startswith("xbias.") or node in BIAS_SHARED}),
             ".options method=trap rshunt=1e12 klu",
             ".control", "set norefvalue", "set wr_singlescale", "set wr_vecnames",
             "set numdgt=12", "save v(in)", "tran 2p {:.6g} 0 2p uic".format(stop),
             "wrdata ring_top.txt v(in)", ".endc", ".end"]
    sim.simulate(setting, name, "\n".join(lines) + "\n")
    waves = sim.read_waves(setting["dir"] / "ring_top.txt", stop)
    try:
        return ring_frequency(waves["time"], waves["v(in)"], 0.5 * setting["vdd"])
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from None


# ----------------------------------------------------------------------------
# Whole divider runs
# ----------------------------------------------------------------------------

def sequence_file(path):
    """State file of the modulus sequencer: one word a state, stepping on out."""
    lines = ["* mismatch run modulus sequence"]
    for index, modulus in enumerate(SEQUENCE):
        p, ext = deck.modulus_bits(modulus)
        bits = " ".join(f"{bit}s" for bit in (ext, *p))
        following = min(index + 1, len(SEQUENCE) - 1)
        lines += [f"{index} {bits} 0 -> {following}", f"{index} {bits} 1 -> {following}"]
    path.write_text("\n".join(lines) + "\n")


def whole_stop():
    return RELEASE + (2 * SEQUENCE[0] + 2 + sum(SEQUENCE)) / F_SLOW + 0.3e-9


def whole_deck(setting, values, bias_state, tag):
    vdd = setting["vdd"]
    ncml = bias_state["ncml"]
    step = 1 / F_SLOW / STEPS
    lines = [f"mismatch divider {tag}",
             *includes(setting, "mismatch_whole.sp", parents=["spice/mmd.sp"]),
             *state_lines("ic", {node: value for node, value in bias_state.items()
                                 if node.startswith("xbias.")}),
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
             f"tran {step:.4g} {whole_stop():.6g} 0 {step:.4g} uic",
             f"wrdata divider_{tag}.txt v(out) v(ext) v(p4) v(p3) v(p2) v(p1) v(p0)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def whole_run(setting, values, tag, bias_state):
    """Every modulus from 19 to 32 at 7.5 GHz on the whole divider."""
    name = f"divider_{tag}"
    log = sim.simulate(setting, name, whole_deck(setting, values, bias_state, tag))
    check_readback(log, values)
    waves = sim.read_waves(setting["dir"] / f"{name}.txt", whole_stop())
    vdd = setting["vdd"]
    try:
        edges = rising(waves["time"], waves["v(out)"], 0.5 * vdd)
        word = whole_word_reader(waves["time"], [waves[f"v({pin})"] for pin in
                                                 ("ext", "p4", "p3", "p2", "p1", "p0")], vdd)
        return division_check(edges, RELEASE, 1 / F_SLOW, word, range(19, 33), len(SEQUENCE) + 1)
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from None


# ----------------------------------------------------------------------------
# Threshold check
# ----------------------------------------------------------------------------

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
             ".endc", ".end"]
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
    sim.simulate(setting, "threshold", vdd_text(threshold_deck(setting), setting["vdd"]))
    shifts = {}
    for kind, sign in (("n", 1), ("p", -1)):
        path = setting["dir"] / f"threshold_{kind}.txt"
        if not path.is_file():
            raise BenchError(f"{path} was not written")
        data = np.loadtxt(path, skiprows=1)
        gate = data[:, 0] if sign > 0 else setting["vdd"] - data[:, 0]
        order = np.argsort(gate)
        try:
            at = [gate_at(gate[order], data[order, column], THRESHOLD_CURRENT)
                  for column in (1, 2)]
        except ValueError as error:
            raise BenchError(f"threshold check: {error}") from None
        shifts[kind] = at[0] - at[1]
    for kind, shift in shifts.items():
        if abs(shift - SIGMA) > THRESHOLD_AGREEMENT:
            raise BenchError(f"{SIGMA * 1e3:.0f} mV of DELVTRAND moved the {kind}-type "
                             f"threshold by {shift * 1e3:.2f} mV")
    return shifts


# ----------------------------------------------------------------------------
# Seeds
# ----------------------------------------------------------------------------

HARNESSES = {"bias": ("mismatch_bias.sp", ()), "pfd": ("mismatch_pfd.sp", ()),
             "front": ("mismatch_div.sp", ()),
             "whole": ("mismatch_whole.sp", ("spice/mmd.sp",))}


def device_lists(setting):
    """IP transistors of each run, and a check that the front's carry the whole divider's names."""
    netlist = Path(setting["netlist"]).read_text()
    lists = {}
    for part, (harness, parents) in HARNESSES.items():
        text = (ROOT / "benches" / harness).read_text()
        cells = subcircuits([netlist, *[(ROOT / parent).read_text() for parent in parents], text],
                            {"pick": 0})
        names = ip_devices(top_lines(text, {"pick": 0}), cells)
        if not names:
            raise BenchError(f"{harness} holds no IP transistor")
        lists[part] = names
    whole = set(lists["whole"])
    shared = []
    for part in ("bias", "front"):
        divider = [name for name in lists[part] if name.startswith("n.xmmd.")]
        stray = [name for name in divider if name not in whole]
        if stray:
            raise BenchError(f"{stray[0]} of the {part} run has no namesake in the whole divider")
        shared.append(len(divider))
    print(f"devices: {len(lists['bias'])} IP transistors in the bias run, {len(lists['pfd'])} in "
          f"the detector run, {len(lists['front'])} in the front run and {len(lists['whole'])} "
          f"in the whole divider run")
    print(f"devices: the front's {shared[1]} and the bias run's {shared[0]} divider transistors "
          f"carry the names that they have in the whole divider")
    return lists


def arguments():
    parser = argparse.ArgumentParser(description="Threshold mismatch over fixed seeds.")
    parser.add_argument("--seeds", default=f"0-{SEEDS - 1}",
                        help="seeds run, as a list or a range; figures only for all of them")
    parser.add_argument("--whole", action="store_true",
                        help="the whole divider over every modulus in place of the front")
    return parser.parse_args()


def seed_list(text):
    seeds = []
    for part in text.split(","):
        low, _, high = part.partition("-")
        seeds += list(range(int(low), int(high or low) + 1))
    if not seeds or len(set(seeds)) != len(seeds) or not all(0 <= s < SEEDS for s in seeds):
        raise BenchError(f"seeds {text}: each of 0 to {SEEDS - 1} at most once")
    return seeds


def main():
    args = arguments()
    seeds = seed_list(args.seeds)
    setting = sim.corner_setting(names=("CORNER", "VDD", "TEMP", "DIR", "HEADER", "NETLIST",
                                        "RFACTOR"))
    setting["rfactor"] = float(setting["rfactor"])
    if setting["corner"] not in BANDWIDTH:
        raise BenchError(f"no bandwidth room known at corner {setting['corner']}")
    vdd = setting["vdd"]
    print(f"corner: {setting['corner']}, {vdd:.3f} V, {setting['temp']} C, "
          f"rfactor {setting['rfactor']}")
    print(f"header: {setting['header']}")
    sim.print_netlists([Path(setting["netlist"]), ROOT / "spice/mmd.sp", ROOT / "spice/vco.sp",
                        *[ROOT / "benches" / harness for harness, _ in HARNESSES.values()]])
    setting["devices"] = device_lists(setting)
    setting["bias_nodes"] = bias_nodes(setting)
    setting["front_nodes"] = front_nodes(setting)

    # A positive DELVTRAND lowers the threshold's magnitude on these models
    shifts = threshold_check(setting)
    print(f"threshold check: {SIGMA * 1e3:.0f} mV of DELVTRAND lowers the gate voltage at "
          f"{THRESHOLD_CURRENT * 1e6:.0f} uA by {shifts['n'] * 1e3:.2f} mV (n-type) and "
          f"{shifts['p'] * 1e3:.2f} mV (p-type)")

    nominal = bias_block(setting, None)
    setting["nominal_state"] = nominal["state"]
    if start_faults(nominal, vdd, setting["rfactor"]):
        raise BenchError("the bias does not start without offsets: "
                         + "; ".join(start_faults(nominal, vdd, setting["rfactor"])))
    # Corner's top frequency and the front's held start
    if args.whole:
        sequence_file(setting["dir"] / "mismatch_sequence.txt")
        frequencies = []
    else:
        setting["top"] = ring_run(setting)
        setting["front_state"] = reference_run(setting, nominal["state"])
        frequencies = [("top", setting["top"]), ("slow", F_SLOW)]
        zero = {name: 0.0 for name in setting["devices"]["front"]}
        nominal["front"] = {label: front_run(setting, zero, f"nominal_{label}", frequency,
                                             nominal["state"])
                            for label, frequency in frequencies}
        for label, check in nominal["front"].items():
            if check["errors"]:
                raise BenchError(f"the front divides wrongly without offsets at the {label} "
                                 f"frequency ({check['errors']} errors)")

    results = []
    for seed in seeds:
        result = bias_block(setting, seed, nominal)
        if args.whole:
            values = offsets(seed, setting["devices"]["whole"])
            result["whole"] = whole_run(setting, values, result["tag"], result["state"])
        else:
            values = offsets(seed, setting["devices"]["front"])
            result["front"] = {label: front_run(setting, values, f"{result['tag']}_{label}",
                                                frequency, result["state"])
                               for label, frequency in frequencies}
        result["figures"], result["faults"] = bias_windows(result, nominal, setting)
        report_seed(setting, result, nominal)
        results.append(result)
    report(setting, nominal, results, args.whole, len(seeds) == SEEDS)
    return 0


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def percent(ratio):
    return f"{100 * (ratio - 1):+.1f}%"


def report_seed(setting, result, nominal):
    seed = result["seed"]
    figures, faults = result["figures"], result["faults"]
    line = (f"seed {seed:2d}: pump reference {result['icp'] * 1e6:.3f} uA "
            f"({percent(result['icp'] / nominal['icp'])}), start-up device "
            f"{result['kick'] * 1e3:.0f} mV, settling {100 * result['drift']:+.2f}%, "
            f"vset ripple {result['ripple'] * 1e3:.2f} mV")
    if "gains" in figures:
        spans = [(result["taps"][high] - result["taps"][low])
                 / (nominal["taps"][high] - nominal["taps"][low])
                 for low, high in zip(COUNTED_TAPS[:-1], COUNTED_TAPS[1:])]
        tap, error = figures["tap_error"]
        line += (f", spans 0-4 {percent(spans[0])} 4-8 {percent(spans[1])}"
                 f", loop gain {percent(figures['gains'][0])} {percent(figures['gains'][1])}"
                 f", bandwidth {figures['bandwidth'][0] / 1e6:.2f} to "
                 f"{figures['bandwidth'][1] / 1e6:.2f} MHz"
                 f", worst tap {tap} {1e3 * error:+.1f} mV"
                 f", compliance {figures['compliance']:.2f}%"
                 f", trim {result['trim']}, pump offset {result['pump']:+.2f}%"
                 f", static offset {result['pfd']['static'] * 1e12:+.1f} ps")
    print(line + (": bias fails, " + "; ".join(faults) if faults else ": bias passes"))

    checks = [("whole", "whole divider at 7.50 GHz", result["whole"])] if "whole" in result else \
        [(label, f"front at {frequency / 1e9:.2f} GHz", result["front"][label])
         for label, frequency in (("top", setting.get("top", 0.0)), ("slow", F_SLOW))]
    for _, title, check in checks:
        line = (f"seed {seed:2d}: {title}, {len(check['periods'])} periods, "
                f"{check['wrong']} wrong"
                + (f", moduli {check['missing']} unseen" if check["missing"] else "")
                + (f", {check['short']} short" if check["short"] else ""))
        if "swings" in check:
            line += (", half swings " + ", ".join(f"{label} {1e3 * swing:.0f}"
                                                   for label, swing in check["swings"].items())
                     + f" mV, ncml {check['ncml']:.3f} V")
        print(line)
        for expected, measured, bad in check["periods"]:
            if bad:
                print(f"seed {seed:2d}: {title}, a period of {measured:.3f} input periods "
                      f"where {expected} was set")


def report(setting, nominal, results, whole, complete):
    vdd, corner = setting["vdd"], setting["corner"]
    print(f"seeds: {len(results)} from base {SEED_BASE}, threshold offsets of "
          f"{SIGMA * 1e3:.0f} mV sigma on every IP transistor instance (DELVTRAND)")
    drawn = []
    for result in results:
        values = dict(result["drawn"])
        values.update(offsets(result["seed"], setting["devices"]["whole" if whole else "front"]))
        drawn += list(values.values())
    drawn = np.array(drawn)
    print(f"offsets: {drawn.size} drawn, mean {drawn.mean() * 1e3:+.3f} mV, "
          f"sample sigma {drawn.std(ddof=1) * 1e3:.3f} mV")
    least, greatest = BANDWIDTH[corner]
    print(f"windows: (1) start from zero at tap 4, and vset steady at every tap; (2) bandwidth "
          f"after trim {least / 1e6:.3f} to {greatest / 1e6:.3f} MHz without offsets (runs "
          f"{BANDWIDTH_RUN}-{corner}, model), moved in proportion to the loop gain of the pump "
          f"reference and each counted half span, inside {ROW_LIMITS[0] / 1e6:.0f} to "
          f"{ROW_LIMITS[1] / 1e6:.0f} MHz; (3) every tap within half a tap "
          f"({1e3 * HALF_TAP * deck.TAP_STEP * vdd:.2f} mV) of the line through taps 0, 4 "
          f"and 8; (4) up and down current within {COMPLIANCE:.0f}% of their middle value at "
          f"the seed's taps 0 and 8")
    print("pump: up against down current at the seed's trim into its tap 4, each settled from "
          "the bias run's last state. The trim is the code that the Kv count gives for the "
          "counted span, 8 without offsets.")
    print("detector: static offset from the seed's pulse widths at equal edges and its pump's "
          "currents, which leaves out the switches' own charge")
    print(f"nominal: pump reference {nominal['icp'] * 1e6:.3f} uA, vset at taps 0 to 8 "
          + " ".join(f"{voltage:.4f}" for voltage in nominal["taps"]) + " V, "
          f"worst tap error {1e3 * max(tap_errors(nominal['taps']), key=abs):+.2f} mV, "
          f"compliance {nominal['compliance']:.2f}%, pump offset {nominal['pump']:+.3f}% "
          f"at trim {TRIM_NOMINAL}, static offset {nominal['pfd']['static'] * 1e12:+.2f} ps")
    if not whole:
        print(f"front: ring's top at band 0 and tap 8 {setting['top'] / 1e9:.3f} GHz "
              f"(nominal front held as its load), and {F_SLOW / 1e9:.2f} GHz; p1 low and p0 "
              f"{' '.join(map(str, P0_SEQUENCE))} over the checked periods, released after "
              f"{HOLD} input periods held from the nominal front's state with the seed's bias")
        for label, check in nominal["front"].items():
            print(f"nominal: front at the {label} frequency, {len(check['periods'])} periods, "
                  f"{check['wrong']} wrong, half swings "
                  + ", ".join(f"{name} {1e3 * swing:.0f}"
                              for name, swing in check["swings"].items())
                  + f" mV, ncml {check['ncml']:.3f} V")

    failures = [result["seed"] for result in results if result["faults"]]
    counted = ["whole"] if whole else ["top", "slow"]
    errors = {label: sum((result["whole"] if whole else result["front"][label])["errors"]
                         for result in results) for label in counted}
    failing = [result["seed"] for result in results
               if any((result["whole"] if whole else result["front"][label])["errors"]
                      for label in counted)]
    print(f"bias fails at seeds {failures or 'none'}; divider fails at seeds {failing or 'none'}")
    if not complete:
        print(f"partial run of {len(results)} of {SEEDS} seeds: no figures")
        sim.report_cpu(setting)
        return

    print(f"sigma_mv = {SIGMA * 1e3:.0f}")
    print(f"sample_sigma_mv = {drawn.std(ddof=1) * 1e3:.3f}")
    if not whole:
        print(f"ftop_ghz = {setting['top'] / 1e9:.3f}")
    worst, sigma = worst_and_sigma([result["pump"] for result in results if "pump" in result])
    print(f"pump_offset_worst_pct = {worst:.3f}")
    print(f"pump_offset_sigma_pct = {sigma:.3f}")
    worst, sigma = worst_and_sigma([result["pfd"]["static"] * 1e12 for result in results
                                    if "pfd" in result])
    print(f"pfd_offset_worst_ps = {worst:.3f}")
    print(f"pfd_offset_sigma_ps = {sigma:.3f}")
    print(f"bias_failures = {len(failures)}")
    for label in counted if not whole else []:
        print(f"div_errors_{label} = {errors[label]}")
    print(f"div_failing_seeds = {len(failing)}")
    print(f"div_errors = {sum(errors.values())}")
    sim.report_cpu(setting)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError) as error:
        print(f"Error: {error}")
        sys.exit(1)
