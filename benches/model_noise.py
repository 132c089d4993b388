#!/usr/bin/env python3
# ============================================================================
# model_noise.py            noise sources of the jitter estimate
# ============================================================================

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(1, str(ROOT))
sys.path.insert(1, str(ROOT / "benches"))

import loop_deck as deck                # noqa: E402
from simulation import (BenchError, corner_setting, print_netlists, read_waves,   # noqa: E402
                        report_cpu, simulate)

GRID          = np.logspace(3, 9, 31)   # Hz, grid of every source, 5 points a decade
NOISE_SWEEP   = "dec 5 1k 10G"          # .noise sweep, past the ring frequency
AC_FREQUENCY  = 1e9                     # Hz, node capacitance from Im(Y) / omega
STAGES        = 3                       # alike ring stages
MECHANISMS    = {"1overf", "id", "igs", "igd", "igb", "igbs", "igbd", "rd", "rs", "rg", "corl"}

KICKS         = 24                      # charge kicks of the ISF run
NULL_WINDOWS  = (8, 17)                 # windows with no kick, for the numerical floor
KICK_CHARGE   = 1e-15                   # C, under 1% of the node's charge swing
KICK_WIDTH    = 2e-12                   # s, triangular current pulse
KICK_GAP      = 2                       # ring periods from kick to kick
START_PERIODS = 4                       # ring periods left to the start
REF_PERIODS   = 4                       # undisturbed periods that set the period
SETTLE        = 1.0                     # ring periods after a kick before its phase is read
ISF_STEP      = 1e-12                   # s, 133 points a period at 7.5 GHz
FLOOR_SHARE   = 0.1                     # null-window shift allowed, share of the largest
BIAS_POINTS   = 24                      # bias points of a stage over the cycle

EDGE_NODES = [
    # name,         cell,  held nodes,                                         sensed,    rises
    ("div out",     "mmd", {"modout2": 0},                                     "out",     True),
    ("pfd up_n",    "pfd", {"ref": 1, "ref_arm": 1, "dn_n": 1},                "up_n",    False),
    ("pfd up_inv",  "pfd", {"up_n": 0, "dn_n": 1},                             "up_inv",  True),
    ("pfd upb",     "pfd", {"up_inv": 1, "up_n": 0, "dn_n": 1},                "upb",     False),
    ("pfd dn_n",    "pfd", {"div": 1, "div_arm": 1, "up_n": 1},                "dn_n",    False),
    ("pfd dn_pass", "pfd", {"dn_n": 0, "up_n": 1},                             "dn_pass", False),
    ("pfd dn",      "pfd", {"dn_pass": 0, "dn_n": 0, "up_n": 1},               "dn",      True),
]


# ----------------------------------------------------------------------------
# Waveforms and the impulse sensitivity
# ----------------------------------------------------------------------------

def crossings(time, wave, level, rising=True):
    """Times at which wave crosses level, by linear interpolation."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 3:
        raise ValueError("time and waveform must be one-dimensional and of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise ValueError("waveform holds non-finite values")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    side = wave - level if rising else level - wave
    found = np.nonzero((side[:-1] < 0) & (side[1:] >= 0))[0]
    share = -side[found] / (side[found + 1] - side[found])
    return time[found] + share * (time[found + 1] - time[found])


def kick_plan(period, kicks=KICKS, nulls=NULL_WINDOWS, charge=KICK_CHARGE):
    """(start time, charge) of each window, each kick a step further through the cycle."""
    plan, real = [], 0
    first = (START_PERIODS + REF_PERIODS) * period
    for window in range(kicks + len(nulls)):
        start = first + window * KICK_GAP * period
        if window in nulls:
            plan.append((start, 0.0))
            continue
        plan.append((start + real / kicks * period, charge))
        real += 1
    return plan


def isf_samples(time, waves, level, plan, width=KICK_WIDTH, settle=SETTLE):
    """Phase shift per charge at each kick's phase, from the edges of every ring node.

    waves lists the ring nodes, the kicked node first. plan lists each
    window's (start, charge). The undisturbed period and edge offsets come
    from the edges before the first window. Returns the kick phases (rad,
    from a rising edge of the kicked node), the phase shift per charge
    (rad/C, positive for an earlier edge), the period and the largest shift
    of a window without a kick (s).
    """
    if not waves or len(plan) < 2:
        raise ValueError("the ISF needs ring waveforms and at least two windows")
    starts = np.array([start for start, _ in plan], float)
    charges = np.array([charge for _, charge in plan], float)
    if np.any(np.diff(starts) <= 0) or not np.all(np.isfinite(charges)):
        raise ValueError("the kick windows are not in order")

    # undisturbed period and offsets
    series = []
    for wave in waves:
        for rising in (True, False):
            series.append(crossings(time, wave, level, rising))
    reference = [edges[edges < starts[0]] for edges in series]
    if any(edges.size < 3 for edges in reference):
        raise ValueError("fewer than three edges come before the first kick")
    reference = [edges[-REF_PERIODS - 1:] for edges in reference]
    period = float(np.mean([np.polyfit(np.arange(edges.size), edges, 1)[0]
                            for edges in reference]))
    if not period > 0:
        raise ValueError("the ring does not run before the first kick")
    anchors = [float(np.mean(edges - np.arange(edges.size) * period)) for edges in reference]

    # edge offset in each window
    ends = np.append(starts[1:], time[-1])
    offsets = []
    for start, end in zip(starts, ends):
        window = []
        for edges, anchor in zip(series, anchors):
            chosen = edges[(edges > start + width + settle * period) & (edges < end)]
            window += list(chosen - anchor - np.round((chosen - anchor) / period) * period)
        if not window:
            raise ValueError(f"no ring edge falls in the window from {start:.4g} s")
        offsets.append(float(np.mean(window)))
    shifts = np.diff(np.concatenate([[0.0], offsets]))

    # kick phase against the last undisturbed rising edge of the kicked node
    before = np.concatenate([[0.0], offsets[:-1]])
    centres = starts + width / 2
    phases = 2 * np.pi * np.mod((centres - anchors[0] - before) / period, 1.0)

    kicked = charges != 0
    if np.count_nonzero(kicked) < 2 or kicked.all():
        raise ValueError("the ISF needs kicked windows and a window without a kick")
    sensitivity = -2 * np.pi * shifts[kicked] / period / charges[kicked]
    floor = float(np.max(np.abs(shifts[~kicked])))
    return {"phase": phases[kicked], "sensitivity": sensitivity, "period": period,
            "floor": floor, "largest": float(np.max(np.abs(shifts[kicked])))}


def periodic(phases, values, grid):
    """Values at phases (rad) interpolated onto grid, over one period."""
    phases, values = np.asarray(phases, float), np.asarray(values, float)
    order = np.argsort(phases)
    return np.interp(grid, phases[order], values[order], period=2 * np.pi)


def isf_coverage(phases, kicks):
    """Fails if the kicks leave a gap in the cycle wider than three kick steps."""
    ordered = np.sort(np.mod(phases, 2 * np.pi))
    gaps = np.diff(np.append(ordered, ordered[0] + 2 * np.pi))
    if gaps.max() > 3 * 2 * np.pi / kicks:
        raise ValueError(f"the kicks leave a gap of {gaps.max() / (2 * np.pi):.2f} of a cycle")


# ----------------------------------------------------------------------------
# Phase noise
# ----------------------------------------------------------------------------

def hajimiri_ssb(gamma_rms, q_max, current_psd, offset):
    """L (1/Hz) of one white source in the 1/f^2 region: Gamma_rms^2 S_i / (2 q_max^2 dw^2)."""
    return gamma_rms ** 2 * current_psd / (2 * q_max ** 2 * (2 * np.pi * offset) ** 2)


def ring_phase_psd(frequency, isf_phase, sensitivity, bias_phase, white, flicker,
                   stages=STAGES, points=512):
    """Single-sided phase PSD (rad^2/Hz) of the free-running ring.

    sensitivity is the phase shift per injected charge (rad/C) at isf_phase.
    white[d][k] is device d's white noise current PSD (A^2/Hz) at bias_phase[k],
    flicker[d][k][j] its flicker part at frequency[j]. Each device's noise is
    taken as one stationary source shaped by its bias over the cycle: its white
    part adds as the mean of sensitivity^2 times PSD, its flicker part through
    the square of the mean of sensitivity times the root PSD. The stages are
    alike and independent.
    """
    frequency = np.asarray(frequency, float)
    white, flicker = np.asarray(white, float), np.asarray(flicker, float)
    if white.ndim != 2 or flicker.shape != white.shape + frequency.shape:
        raise ValueError("noise arrays do not match the devices, bias points and grid")
    if np.any(white < 0) or np.any(flicker < 0) or np.any(frequency <= 0):
        raise ValueError("noise densities and frequencies must be positive")
    for values in (isf_phase, sensitivity, bias_phase, white, flicker, frequency):
        if not np.all(np.isfinite(values)):
            raise ValueError("phase noise inputs hold non-finite values")
    grid = np.linspace(0, 2 * np.pi, points, endpoint=False)
    h = periodic(isf_phase, sensitivity, grid)

    rate = np.zeros_like(frequency)
    for device in range(white.shape[0]):
        w = periodic(bias_phase, white[device], grid)
        rate += np.mean(h ** 2 * w)
        for index in range(frequency.size):
            f = periodic(bias_phase, np.sqrt(flicker[device, :, index]), grid)
            rate[index] += np.mean(h * f) ** 2
    return stages * rate / (2 * np.pi * frequency) ** 2


def corner_frequency(frequency, total, white_only):
    """Offset below which the phase PSD rises a factor 2 over its 1/f^2 part."""
    above = np.nonzero(total > 2 * white_only)[0]
    if above.size == 0:
        return None
    last = above[-1]
    if last + 1 >= frequency.size:
        return float(frequency[-1])
    ratio = np.log(total / white_only)
    share = (ratio[last] - math.log(2)) / (ratio[last] - ratio[last + 1])
    low, high = math.log(frequency[last]), math.log(frequency[last + 1])
    return float(math.exp(low + share * (high - low)))


# ----------------------------------------------------------------------------
# Edge jitter of the divider output and the PFD
# ----------------------------------------------------------------------------

def edge_timing_psd(frequency, current, capacitance, swing, white, flicker, f_ref):
    """Timing PSD (s^2/Hz, single-sided, below f_ref / 2) of one switching node.

    The node is charged by current through half its swing while the noise
    current integrates on it. White noise (A^2/Hz) gives each edge a variance
    of white tau / (2 current^2), sampled once a reference period, and the
    flicker part (A^2/Hz on frequency) moves the edge by tau / current per
    ampere.
    """
    frequency, flicker = np.asarray(frequency, float), np.asarray(flicker, float)
    values = [current, capacitance, swing, white, f_ref]
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise ValueError("edge current, capacitance, swing, noise and f_ref must be positive")
    if flicker.shape != frequency.shape or np.any(flicker < 0) or not np.all(np.isfinite(flicker)):
        raise ValueError("the flicker part does not match the grid")
    tau = capacitance * swing / 2 / current
    variance = white * tau / (2 * current ** 2)
    return 2 * variance / f_ref + tau ** 2 * flicker / current ** 2, math.sqrt(variance)


def input_phase_psd(timing_psd, f_ref):
    """Phase PSD at the PFD input (rad^2/Hz) of a timing PSD (s^2/Hz)."""
    return (2 * np.pi * f_ref) ** 2 * np.asarray(timing_psd, float)


# ----------------------------------------------------------------------------
# ngspice results
# ----------------------------------------------------------------------------

def read_raw(path):
    """Vectors of an ASCII raw file of one plot, by lower-case name."""
    if not Path(path).is_file():
        raise BenchError(f"{path} was not written")
    lines = Path(path).read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        complex_values = "complex" in next(line for line in lines if line.startswith("Flags:"))
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1].lower() for index in range(count)]
        tokens = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{path} is not an ASCII raw file") from None
    if len(tokens) != points * (count + 1):
        raise BenchError(f"{path} holds {len(tokens)} values, {points * (count + 1)} expected")
    table = np.array(tokens, dtype=object).reshape(points, count + 1)[:, 1:]

    def number(text):
        if complex_values:
            real, imaginary = text.split(",")
            return complex(float(real), float(imaginary))
        return float(text)

    values = np.vectorize(number, otypes=[complex if complex_values else float])(table)
    return {name: values[:, index] for index, name in enumerate(names)}


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def isf_deck(setting, lock_point, period):
    """Loaded ring at the lock voltage with charge kicks into its first node."""
    plan = kick_plan(period)
    lines = ["noise bench ring impulse sensitivity",
             *deck.includes(ROOT, setting["header"], setting["netlist"], set()), ""]
    lines += deck.supplies() + deck.shared_bias(set())
    lines += [f"* band {lock_point['band']} at {lock_point['vctrl']:.5f} V",
              *deck.loaded_ring("isf", lock_point["band"], f"{lock_point['vctrl']:.6f}", set()), ""]

    points = ["0 0"]
    for start, charge in plan:
        if charge:
            peak = 2 * charge / KICK_WIDTH
            points.append(f"{start:.6g} 0 {start + KICK_WIDTH / 2:.6g} {peak:.6g} "
                          f"{start + KICK_WIDTH:.6g} 0")
    # The source reaches the node inside the ring by its flattened name.
    lines += ["* charge kicks into the first ring node",
              f"ikick 0 xvco_isf.ring1 pwl({' '.join(points)})", ""]

    stop = plan[-1][0] + (KICK_GAP + 0.5) * period
    saved = [f"v(xvco_isf.ring{index})" for index in (1, 2, 3)]
    lines += deck.transient(stop, saved, "isf_waves.txt", uic=True, step=ISF_STEP)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", plan, stop


def held_node(name, node, voltage):
    """A node held by a source, with the current into it on v(sense_name)."""
    return [f"vhold_{name} hold_{name} 0 dc {voltage:.6f} ac 1",
            f"vs_{name} hold_{name} {node} 0",
            f"hs_{name} sense_{name} 0 vs_{name} 1"]


def pump_lines(name, trim, reference):
    """Pump with both switches on and a noiseless reference current."""
    levels = [1, 0, 1, 0]
    pins = [f"{pin}_{name}" for pin in ("up", "upb", "dn", "dnb")]
    trims = [f"trim{3 - bit}_{name}" for bit in range(4)]
    return [*deck.driven_bits(pins, levels),
            *deck.driven_bits(trims + [f"en_{name}"], deck.bits(trim, 4) + [1]),
            f"iref_{name} vdd icp_{name} {reference:.6g}",
            f"cicp_{name} icp_{name} 0 {{cwire}}     $ wire load",
            f"xcp_{name} {' '.join(pins)} out_{name} icp_{name} {' '.join(trims)} en_{name}"
            f" vdd 0 cp",
            f"cout_{name} out_{name} 0 {{cwire}}     $ wire load"]


def edge_lines(name, cell, held, node, vdd, trim, reference):
    """A divider output or PFD node held halfway, its driver on and its real load."""
    lines = []
    if cell == "mmd":
        ports = ["modout2", "p0reg", "modout5", "extreg", "fout3", "rst"]
        lines += deck.driven_bits([f"{port}_{name}" for port in ports if port not in held],
                                  [0] * sum(port not in held for port in ports))
        lines += [f"vh_{name}_{port} {port}_{name} 0 {level * vdd:.6f}"
                  for port, level in held.items()]
        outputs = ["rstd", "swallow", "swallowb", "modin4", "out", "cnt8"]
        pins = " ".join(f"{pin}_{name}" for pin in ports + outputs)
        lines += [f"xmmd_{name} {pins} vdd 0 mmd_ctrl",
                  *[f"c{pin}_{name} {pin}_{name} 0 {{cwire}}     $ wire load"
                    for pin in outputs if pin != "out"],
                  *deck.driven_bits([f"pref_{name}", f"prst_{name}"], [0, 0]),
                  f"xpfd_{name} pref_{name} out_{name} prst_{name} up_{name} upb_{name} "
                  f"dn_{name} dnb_{name} vdd 0 pfd",
                  *[f"c{pin}_{name} {pin}_{name} 0 {{cwire}}     $ wire load"
                    for pin in ("up", "upb", "dn", "dnb")]]
        sensed = f"out_{name}"
        # The load's dynamic nodes are held, because they float at DC.
        lines += [f"vh_{name}_{pin} xpfd_{name}.{pin} 0 {vdd:.6f}" for pin in ("up_n", "dn_n")]
    else:
        ports = ["ref", "div", "rst"]
        lines += deck.driven_bits([f"{port}_{name}" for port in ports if port not in held],
                                  [0] * sum(port not in held for port in ports))
        # Dynamic nodes float at DC, so each is held at its level during the
        # edge, through its flattened name inside the cell.
        for pin, level in held.items():
            net = f"{pin}_{name}" if pin in ports else f"xpfd_{name}.{pin}"
            lines.append(f"vh_{name}_{pin} {net} 0 {level * vdd:.6f}")
        outputs = ["up", "upb", "dn", "dnb"]
        lines += [f"xpfd_{name} {' '.join(f'{pin}_{name}' for pin in ports + outputs)} vdd 0 pfd",
                  *[f"c{pin}_{name} {pin}_{name} 0 {{cwire}}     $ wire load" for pin in outputs]]

        # Only an output node sees the pump's switches as its load.
        if node in outputs:
            lines += [*deck.driven_bits([f"t{3 - bit}_{name}" for bit in range(4)] + [f"en_{name}"],
                                        deck.bits(trim, 4) + [1]),
                      f"iref_{name} vdd icp_{name} {reference:.6g}",
                      f"xcp_{name} {' '.join(f'{pin}_{name}' for pin in outputs)} vctrl icp_{name} "
                      f"{' '.join(f't{3 - bit}_{name}' for bit in range(4))} en_{name} vdd 0 cp",
                      f".nodeset v(icp_{name})=0.27"]
        sensed = f"{node}_{name}" if node in outputs else f"xpfd_{name}.{node}"
    return lines + held_node(name, sensed, vdd / 2)


def noise_control(group, runs):
    """Operating point, node admittances and one .noise run for each held node."""
    lines = [".options rshunt=1e12",
             ".control",
             "set filetype=ascii",
             "op",
             f"write {group}_op.raw",
             f"ac lin 1 {AC_FREQUENCY:.6g} {AC_FREQUENCY:.6g}",
             f"write {group}_ac.raw"]
    for number, (name, source) in enumerate(runs):
        lines += [f"noise v(sense_{name}) {source} {NOISE_SWEEP} 1",
                  f"setplot noise{2 * number + 1}",
                  f"write noise_{name}.raw"]
    return lines + [".endc", ".end"]


def deck_head(setting, title):
    return [title, f'.include "{setting["header"]}"', f'.include "{setting["netlist"]}"', "",
            *deck.supplies()]


def ring_noise_deck(setting, lock_point, bias):
    """First stage and its load, moved through the bias points of the cycle."""
    band, vctrl = lock_point["band"], lock_point["vctrl"]
    plates = ["pp4", "pp3", "pp2", "pp1", "pp0", "np4", "np3", "np2", "np1", "np0"]
    v_in, v_out, v_next = bias[0]
    lines = deck_head(setting, "noise bench ring stage at bias points")
    lines += ["* control voltage and band plates",
              f"vctl vctrl 0 {vctrl:.6f}",
              *deck.driven_bits([f"b{4 - bit}" for bit in range(5)], deck.bits(band, 5)),
              f"xdrive b4 b3 b2 b1 b0 {' '.join(plates)} vdd 0 vco_drive",
              *[f"c{plate} {plate} 0 {{cwire}}     $ wire load" for plate in plates], "",
              "* stage, its load and the node's bank",
              f"vin in 0 {v_in:.6f}",
              *held_node("ring", "node", v_out),
              f"vnext next 0 {v_next:.6f}",
              "xstage in node tap vctrl vdd 0 vco_stage",
              "xload node next tapn vctrl vdd 0 vco_stage",
              f"xbank node {' '.join(plates)} vdd 0 vco_bank",
              "cnode node 0 {cwire}     $ wire load",
              "ctap tap 0 {cwire}     $ wire load",
              "ctapn tapn 0 {cwire}     $ wire load", ""]

    # The bank's MOS capacitors leave singular nodes that gmin stepping
    # resolves at every operating point, so one circuit is moved through the
    # points with alter rather than copied for each.
    lines += [".options rshunt=1e12", ".control", "set filetype=ascii"]
    for index, (v_in, v_out, v_next) in enumerate(bias):
        lines += [f"alter vin = {v_in:.6f}",
                  f"alter vhold_ring = {v_out:.6f}",
                  f"alter vnext = {v_next:.6f}",
                  f"ac lin 1 {AC_FREQUENCY:.6g} {AC_FREQUENCY:.6g}",
                  f"write noise_ring_ac{index}.raw",
                  f"noise v(sense_ring) vhold_ring {NOISE_SWEEP} 1",
                  f"setplot noise{2 * index + 1}",
                  f"write noise_ring{index}.raw"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", [f"ring{index}" for index in range(len(bias))]


def pump_noise_deck(setting, lock_point):
    """Pump conducting into the held control voltage, and the bias into a pump's input."""
    vdd = setting["vdd"]
    vctrl, trim = lock_point["vctrl"], lock_point["trim"]
    reference = lock_point["icp"] * deck.TRIM_SCALE / (deck.TRIM_BASE + trim)
    lines = deck_head(setting, "noise bench pump and bias")
    lines += [f"vctl vctrl 0 {vctrl:.6f}", "",
              "* pump conducting, up and down on",
              *pump_lines("pump", trim, reference),
              *held_node("pump", "out_pump", vctrl),
              ".nodeset v(icp_pump)=0.27", ""]

    lines += ["* bias into a pump's reference input",
              *deck.driven_bits(["en_bias", "t3_bias", "t2_bias", "t1_bias", "t0_bias"],
                                [1, *deck.bits(deck.nearest_tap(vctrl, vdd), 4)]),
              "xbias en_bias t3_bias t2_bias t1_bias t0_bias icp_bias ncml_bias vset_bias",
              "+ vdd 0 bias",
              "cncml_bias ncml_bias 0 {cwire}     $ wire load",
              "cvset_bias vset_bias 0 {cwire}     $ wire load",
              "vs_bias icp_bias icpin_bias dc 0 ac 1",
              "hs_bias sense_bias 0 vs_bias 1",
              *deck.driven_bits(["bup", "bupb", "bdn", "bdnb"], [0, 1, 0, 1]),
              *deck.driven_bits(["bt3", "bt2", "bt1", "bt0", "ben"], deck.bits(trim, 4) + [1]),
              "cicpin_bias icpin_bias 0 {cwire}     $ wire load",
              "xcpload_bias bup bupb bdn bdnb vctrl icpin_bias bt3 bt2 bt1 bt0 ben vdd 0 cp",
              ".nodeset v(icp_bias)=0.27", ""]
    runs = [("pump", "vhold_pump"), ("bias", "vs_bias")]
    return "\n".join(lines + noise_control("noise_pump", runs)) + "\n", [name for name, _ in runs]


def edge_noise_deck(setting, lock_point):
    """Divider output and PFD nodes held halfway with their drivers on."""
    vdd, trim = setting["vdd"], lock_point["trim"]
    reference = lock_point["icp"] * deck.TRIM_SCALE / (deck.TRIM_BASE + trim)
    lines = deck_head(setting, "noise bench divider output and PFD edges")
    lines += [f"vctl vctrl 0 {lock_point['vctrl']:.6f}", ""]
    runs = []
    for index, (label, cell, held, node, rises) in enumerate(EDGE_NODES):
        name = f"edge{index}"
        runs.append((name, f"vhold_{name}"))
        lines += [f"* {label} {'rising' if rises else 'falling'}",
                  *edge_lines(name, cell, held, node, vdd, trim, reference), ""]
    return "\n".join(lines + noise_control("noise_edges", runs)) + "\n", [name for name, _ in runs]


# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------

def nearest(sweep, frequency):
    return int(np.argmin(np.abs(np.log(sweep / frequency))))


def on_grid(sweep, values):
    """Values of the .noise sweep at the points of GRID."""
    indices = [nearest(sweep, frequency) for frequency in GRID]
    if np.max(np.abs(np.log(sweep[indices] / GRID))) > 1e-3:
        raise BenchError("the .noise sweep does not hold the points of the grid")
    return np.asarray(values)[..., indices]


def copy_spectra(vectors, copy, white_at):
    """White (A^2/Hz at white_at) and flicker (A^2/Hz on GRID) of each device of one copy.

    With no copy named, every transistor of the run is taken.
    """
    sweep = np.real(vectors["frequency"])
    devices = {}
    for name, values in vectors.items():
        if not name.startswith("onoise_n.") or copy and f"_{copy}." not in name:
            continue
        path = name[len("onoise_n."):].replace(f"_{copy}", "") if copy else name[len("onoise_n."):]
        key, _, part = path.rpartition("_")
        if part not in MECHANISMS:
            key, part = path, "total"
        entry = devices.setdefault(key, {})
        entry[part] = np.real(values) ** 2
    if not devices:
        raise BenchError(f"the noise run of {copy} names no device noise")
    white, flicker = {}, {}
    index = nearest(sweep, white_at)
    for key, parts in devices.items():
        if "total" not in parts:
            raise BenchError(f"device {key} of {copy} has no total noise")
        low = parts.get("1overf", np.zeros_like(sweep))
        white[key] = max(parts["total"][index] - low[index], 0.0)
        flicker[key] = on_grid(sweep, low)
    return white, flicker


def spectrum(vectors):
    sweep = np.real(vectors["frequency"])
    return sweep, np.real(vectors["onoise_spectrum"]) ** 2


def bias_points(waves, vdd, plan, period, count=BIAS_POINTS):
    """(input, output, next output) of the first stage over the last undisturbed period."""
    time = waves["time"]
    rising = crossings(time, waves["v(xvco_isf.ring1)"], vdd / 2)
    rising = rising[rising < plan[0][0]]
    if rising.size < 2:
        raise BenchError("the ISF run has no whole period before the first kick")
    start = rising[-1] - period
    phases = 2 * np.pi * np.arange(count) / count
    moments = start + phases / (2 * np.pi) * period
    points = [tuple(float(np.interp(moment, time, waves[f"v(xvco_isf.ring{node})"]))
                    for node in (3, 1, 2)) for moment in moments]
    return phases, points


def charge_swing(outputs, capacitances):
    """Charge moved on the node over a cycle's half, from C(V) along the trajectory."""
    outputs = np.append(outputs, outputs[0])
    capacitances = np.append(capacitances, capacitances[0])
    steps = np.abs(np.diff(outputs)) * 0.5 * (capacitances[1:] + capacitances[:-1])
    return 0.5 * float(np.sum(steps))


def ring_source(lock_point, isf, phases, points, folder):
    """Ring phase PSD from the ISF and the device noise at the bias points."""
    f_run = 1 / isf["period"]
    capacitances = []
    whites, flickers = [], []
    for index in range(len(points)):
        admittance = read_raw(folder / f"noise_ring_ac{index}.raw").get("i(vs_ring)")
        if admittance is None:
            raise BenchError(f"the ac run has no current into ring point {index}")
        capacitances.append(float(np.imag(admittance[0])) / (2 * np.pi * AC_FREQUENCY))
        vectors = read_raw(folder / f"noise_ring{index}.raw")
        white, flicker = copy_spectra(vectors, "", f_run)
        whites.append(white)
        flickers.append(flicker)
    keys = sorted(set().union(*whites))
    white = np.array([[point.get(key, 0.0) for point in whites] for key in keys])
    flicker = np.array([[point.get(key, np.zeros(GRID.size)) for point in flickers]
                        for key in keys])
    if min(capacitances) <= 0:
        raise BenchError("a ring point reads a capacitance that is not positive")

    total = ring_phase_psd(GRID, isf["phase"], isf["sensitivity"], phases, white, flicker)
    thermal = ring_phase_psd(GRID, isf["phase"], isf["sensitivity"], phases, white,
                             np.zeros_like(flicker))

    # The ISF run loads the ring with the first divider cell alone, so it runs a
    # little off the lock frequency, and the PSD is scaled to that.
    scale = (lock_point["frequency"] / f_run) ** 2
    total, thermal = total * scale, thermal * scale

    q_max = charge_swing([point[1] for point in points], capacitances)
    grid = np.linspace(0, 2 * np.pi, 512, endpoint=False)
    h = periodic(isf["phase"], isf["sensitivity"], grid)
    gamma_rms = float(np.sqrt(np.mean(h ** 2))) * q_max
    gamma_dc = float(np.mean(h)) * q_max
    at_1mhz = 10 ** np.interp(6.0, np.log10(GRID), np.log10(total))
    ssb = 10 * math.log10(at_1mhz / 2)
    corner = corner_frequency(GRID, total, thermal)

    # Hajimiri's stationary form with the cycle's mean white noise, for comparison
    mean_white = float(np.sum(np.mean(white, axis=1)))
    stationary = STAGES * hajimiri_ssb(gamma_rms, q_max, mean_white, 1e6) * scale
    shares = {key: float(np.mean(periodic(phases, white[index], grid) * h ** 2))
              for index, key in enumerate(keys)}
    leading = sorted(shares, key=shares.get, reverse=True)[:3]
    return {"psd": total, "ssb_1mhz": ssb, "gamma_rms": gamma_rms, "gamma_dc": gamma_dc,
            "q_max": q_max, "corner": corner, "stationary": 10 * math.log10(stationary),
            "f_run": f_run, "leading": leading, "capacitance": float(np.mean(capacitances))}


def edge_sources(setting, folder):
    """Timing PSD of each divider output and PFD node on the grid."""
    vdd = setting["vdd"]
    op = read_raw(folder / "noise_edges_op.raw")
    ac = read_raw(folder / "noise_edges_ac.raw")
    results = []
    for index, (label, _, _, _, rises) in enumerate(EDGE_NODES):
        name = f"edge{index}"
        current = op.get(f"i(vs_{name})")
        admittance = ac.get(f"i(vs_{name})")
        if current is None or admittance is None:
            raise BenchError(f"no current into {label} in the op or ac run")
        # The driver of a rising node pushes current out into the holding source.
        current = float(np.real(current[0]))
        if (current < 0) != rises or abs(current) < 1e-6:
            raise BenchError(f"{label} draws {current * 1e6:.3g} uA held halfway, "
                             f"so its driver is not on")
        capacitance = float(np.imag(admittance[0])) / (2 * np.pi * AC_FREQUENCY)
        vectors = read_raw(folder / f"noise_{name}.raw")
        white, flicker = copy_spectra(vectors, name, 1e9)
        timing, sigma = edge_timing_psd(GRID, abs(current), capacitance, vdd,
                                        sum(white.values()), sum(flicker.values()), deck.F_REF)
        results.append({"label": label, "current": abs(current), "capacitance": capacitance,
                        "sigma": sigma, "timing": timing})
    return results


def measure_noise(setting, lock_point):
    """Noise sources of the jitter estimate at the lock point, in the parameter set's form."""
    for key in ("band", "vctrl", "frequency", "trim", "icp"):
        value = lock_point.get(key)
        if value is None or not math.isfinite(value):
            raise BenchError(f"lock point {key} is missing or not finite")
    if not (0 <= lock_point["band"] < 32 and 0 <= lock_point["trim"] < deck.TRIMS
            and lock_point["frequency"] > 0 and lock_point["icp"] > 0
            and 0 < lock_point["vctrl"] < setting["vdd"]):
        raise BenchError(f"lock point {lock_point} is out of range")
    vdd, folder = setting["vdd"], setting["dir"]

    # ring impulse sensitivity, then the pump and edge runs
    period = 1 / lock_point["frequency"]
    text, plan, stop = isf_deck(setting, lock_point, period)
    (folder / "isf_waves.txt").unlink(missing_ok=True)
    for stale in folder.glob("noise_*.raw"):
        stale.unlink()
    pump_text, _ = pump_noise_deck(setting, lock_point)
    edge_text, _ = edge_noise_deck(setting, lock_point)
    simulate(setting, "noise_isf", text)
    simulate(setting, "noise_pump", pump_text)
    simulate(setting, "noise_edges", edge_text)
    waves = read_waves(folder / "isf_waves.txt", stop)
    nodes = [waves[f"v(xvco_isf.ring{index})"] for index in (1, 2, 3)]
    try:
        isf = isf_samples(waves["time"], nodes, vdd / 2, plan)
        isf_coverage(isf["phase"], KICKS)
    except ValueError as error:
        raise BenchError(f"ISF run: {error}") from None
    if isf["floor"] > FLOOR_SHARE * isf["largest"]:
        raise BenchError(f"ISF run: a window without a kick moves {isf['floor'] * 1e15:.2f} fs "
                         f"against {isf['largest'] * 1e15:.2f} fs for the largest kick")

    # device noise at the bias points
    phases, points = bias_points(waves, vdd, plan, isf["period"])
    text, _ = ring_noise_deck(setting, lock_point, points)
    simulate(setting, "noise_ring", text)

    ring = ring_source(lock_point, isf, phases, points, folder)
    ratio = (deck.TRIM_BASE + lock_point["trim"]) / deck.TRIM_SCALE
    sweep, pump = spectrum(read_raw(folder / "noise_pump.raw"))
    pump = on_grid(sweep, pump)
    sweep, bias = spectrum(read_raw(folder / "noise_bias.raw"))
    bias = on_grid(sweep, bias) * ratio ** 2
    edges = edge_sources(setting, folder)
    edge_psd = input_phase_psd(sum(edge["timing"] for edge in edges), deck.F_REF)

    # report
    print(f"noise: ISF run {len(isf['phase'])} kicks of {KICK_CHARGE * 1e15:.2f} fC into ring1, "
          f"ring at {ring['f_run'] / 1e9:.4f} GHz, window without a kick moves "
          f"{isf['floor'] * 1e15:.2f} fs against {isf['largest'] * 1e15:.2f} fs")
    print(f"noise: node charge swing {ring['q_max'] * 1e15:.1f} fC "
          f"(mean node capacitance {ring['capacitance'] * 1e15:.1f} fF), ISF rms "
          f"{ring['gamma_rms']:.4f}, mean {ring['gamma_dc']:+.4f}")
    print(f"noise: ring phase noise {ring['ssb_1mhz']:.1f} dBc/Hz at 1 MHz at "
          f"{lock_point['frequency'] / 1e9:.3f} GHz, 1/f^3 corner "
          + (f"{ring['corner'] / 1e3:.0f} kHz" if ring["corner"] else "below 1 kHz")
          + ", leading white sources " + ", ".join(ring["leading"]))
    print(f"noise: Hajimiri's 1/f^2 form with the ISF rms and the cycle's mean white noise "
          f"gives {ring['stationary']:.1f} dBc/Hz at 1 MHz")
    print(f"noise: pump conducting {math.sqrt(pump[0]) * 1e12:.2f} pA/rtHz at 1 kHz and "
          f"{math.sqrt(pump[-1]) * 1e12:.2f} pA/rtHz at 1 GHz, bias at the pump output "
          f"{math.sqrt(bias[0]) * 1e12:.2f} and {math.sqrt(bias[-1]) * 1e12:.2f} pA/rtHz")
    edge_sigma = math.sqrt(sum(edge["sigma"] ** 2 for edge in edges))
    print(f"noise: divider and PFD {edge_sigma * 1e15:.1f} fs rms white jitter per reference edge, "
          f"{10 * math.log10(edge_psd[GRID.size // 2] / 2):.1f} dBc/Hz at the PFD input at 1 MHz")
    for edge in edges:
        print(f"noise: {edge['label']:<12} {edge['current'] * 1e6:7.1f} uA into "
              f"{edge['capacitance'] * 1e15:6.2f} fF, white edge jitter "
              f"{edge['sigma'] * 1e15:.2f} fs rms")
    print(f"ring_pn_1mhz_dbc = {ring['ssb_1mhz']:.2f}")
    print(f"isf_rms = {ring['gamma_rms']:.4f}")

    grid = [float(value) for value in GRID]
    method = "estimate, ngspice has no periodic noise analysis"
    return [
        {"name": "ring", "kind": "vco", "freq": grid, "psd": [float(v) for v in ring["psd"]],
         "note": f"{method}: ISF from {len(isf['phase'])} charge kicks in one transient of the "
                 f"loaded ring at {lock_point['vctrl']:.4f} V, band {lock_point['band']}, "
                 f"device noise from .noise of a stage held at {BIAS_POINTS} points of the "
                 f"cycle, combined per device as cyclostationary white and flicker noise, three "
                 f"alike stages; flicker from the model's default coefficients (schematic)"},
        {"name": "pump", "kind": "pump_current", "freq": grid, "psd": [float(v) for v in pump],
         "note": f"{method}: .noise of the pump with up and down held on, output held at "
                 f"{lock_point['vctrl']:.4f} V, trim {lock_point['trim']}, noiseless reference "
                 f"current (schematic)"},
        {"name": "bias", "kind": "pump_current", "freq": grid, "psd": [float(v) for v in bias],
         "note": f"{method}: .noise of the icp_ref current into a pump's reference input, "
                 f"times ({deck.TRIM_BASE} + trim) / {deck.TRIM_SCALE} squared (schematic)"},
        {"name": "divider and PFD", "kind": "input", "freq": grid,
         "psd": [float(v) for v in edge_psd],
         "note": f"{method}: edge jitter of the divider output and the PFD's up and down "
                 f"paths from the noise current, charging current and capacitance of each "
                 f"switching node held halfway with its driver on; the CML and TSPC cells of "
                 f"the divider are not included (schematic)"},
    ]


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def arguments():
    parser = argparse.ArgumentParser(
        description="Noise sources of the jitter estimate at one corner.")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vctrl", type=float, required=True, help="lock voltage (V)")
    parser.add_argument("--frequency", type=float, default=deck.TARGET_N * deck.F_REF)
    parser.add_argument("--trim", type=int, required=True)
    parser.add_argument("--icp", type=float, required=True, help="pump current (A)")
    return parser.parse_args()


def main():
    args = arguments()
    setting = corner_setting()
    print(f"corner: {setting['corner']}, {setting['vdd']:.3f} V, {setting['temp']} C")
    print(f"header: {setting['header']}")
    print_netlists([Path(setting["netlist"]), ROOT / "spice/vco.sp", ROOT / "spice/mmd.sp"])
    lock_point = {"band": args.band, "vctrl": args.vctrl, "frequency": args.frequency,
                  "trim": args.trim, "icp": args.icp}
    sources = measure_noise(setting, lock_point)
    (setting["dir"] / "noise_sources.json").write_text(json.dumps(sources, indent=1) + "\n")
    for source in sources:
        print(f"source: {source['name']}, {source['kind']}, {source['psd'][0]:.3g} at 1 kHz, "
              f"{source['psd'][GRID.size // 2]:.3g} at 1 MHz, {source['psd'][-1]:.3g} at 1 GHz")
    report_cpu(setting)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
