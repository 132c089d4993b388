#!/usr/bin/env python3
# ============================================================================
# model_bench.py            block runs at one corner, then the loop model
# ============================================================================

import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(1, str(ROOT))
sys.path.insert(1, str(ROOT / "benches"))

import loop_deck as deck                # noqa: E402
from model import figures, lock, logic_rules, timing   # noqa: E402
from model.blocks import Pump, Ring     # noqa: E402
from model.noise import plot_phase_noise   # noqa: E402
from simulation import (BenchError, corner_setting, needed, print_netlists,   # noqa: E402
                        read_waves, report_cpu, simulate, values_of)

F_MIN          = 20.0 * deck.F_REF      # Hz, lowest channel
F_MAX          = 30.0 * deck.F_REF      # Hz, highest channel
NOISE_CHANNEL  = 30                     # integer channel whose lock point sets the noise runs
MIDDLE         = (deck.TAPS - 1) // 2
BANDS          = 32
SOURCE_R       = 100                    # ohm, vset buffer output resistance into vctrl

PROBE_BAND     = 16
PROBE_EDGES    = 12                     # ring edges of the probe run
PROBE_SKIP     = 3                      # edges left to the start
PROBE_AGREEMENT = 5e-3                  # the probe only places the band sweep
SLOT_BITS      = 3                      # counter bits below the band code
SLOT_EDGES     = 2 ** SLOT_BITS         # ring edges at each band of the band sweep
SLOT_SKIP      = 4                      # edges after a band change left out
SWEEP_MARGIN   = 0.04                   # share beyond the channel span still swept
CLEAR_MARGIN   = 0.03                   # share by which the sweep ends must clear the span
EXTEND_BANDS   = 2                      # bands of each sweep beyond an end too near
EXTENSIONS     = 2
TAP_DWELL      = 4.6                    # estimated ring periods at each tap, 3.2 timed
TAP_SKIP       = 1.4                    # estimated periods after a tap change left out
TAP_LEAD       = 8.0                    # extra periods at the first tap, while the ring starts
KVF_BOUND      = 0.8                    # 1/V, largest Kv/f that the tap dwell allows for
AGREEMENT      = 5e-4                   # least agreement of the periods within a slot
RUN_AGREEMENT  = 2e-3                   # band sweep against tap sweep at the middle tap

PUMP_TRIM      = 8                      # trim of the pump's vctrl sweep and mismatch
TEST_CURRENT   = 1e-6                   # A, injected for the preset resistances
DIVIDER_N      = 19                     # least modulus, the shortest run at the top frequency
DIVIDER_EDGES  = 2                      # divider edges timed, after any from the start
DIVIDER_SKIP   = 0.5e-9                 # s, start of the free-running divider left out
DIVIDER_STEP   = 4e-12                  # s, 33 points an input period
DIVIDER_STOP   = 15e-9                  # s, end of the divider run if it never halts
PFD_OFFSETS    = (0.0, 60e-12, -60e-12)  # s, divider edge after the reference edge
PFD_PERIOD     = 1e-9                   # s, far longer than any pulse
PFD_FIRST      = 1e-9
PFD_TOLERANCE  = 15e-12                 # s, pulse width difference against the offset


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def slot_periods(edges, starts, ends, needed=2, agreement=AGREEMENT):
    """Mean ring period in each slot, from its rising edges between start and end.

    Every full period inside a slot is used, and they must agree within
    agreement, which shows that the ring had settled after the change.
    """
    edges = lock.checked_edges(edges, "ring", needed + 1)
    periods = []
    for index, (start, end) in enumerate(zip(starts, ends)):
        if not end > start:
            raise ValueError(f"slot {index} ends before it starts")
        inside = edges[(edges >= start) & (edges <= end)]
        if inside.size < needed + 1:
            raise ValueError(f"slot {index} holds {max(inside.size - 1, 0)} ring periods, "
                             f"{needed} needed")
        spans = np.diff(inside)
        spread = (spans.max() - spans.min()) / spans.mean()
        if spread > agreement:
            raise ValueError(f"slot {index} periods spread by {spread:.2e}, so the ring "
                             f"had not settled")
        periods.append(float(spans.mean()))
    return periods


def band_slots(edges, bands, per_slot=SLOT_EDGES, skip=SLOT_SKIP):
    """(start, end) of the measured edges in each band slot of a counter sweep.

    The counter moves the band just after every per_slot-th rising edge, so
    slot k runs from edge k * per_slot - 1 to edge (k + 1) * per_slot - 1,
    counted from 0. The period that holds the change and the skip - 1 after
    it are left out.
    """
    edges = lock.checked_edges(edges, "ring", bands * per_slot)
    starts, ends = [], []
    for slot in range(bands):
        starts.append(edges[slot * per_slot + skip - 1] - 1e-15)
        ends.append(edges[(slot + 1) * per_slot - 1] + 1e-15)
    return starts, ends


def bank_fit(bands, frequencies):
    """Linear fit of the period against the band code, as the binary bank gives."""
    bands = np.asarray(bands, dtype=float)
    periods = 1.0 / np.asarray(frequencies, dtype=float)
    if bands.size < 3 or not np.all(np.isfinite(periods)) or not np.all(periods > 0):
        raise ValueError("the bank fit needs three finite frequencies")
    slope, offset = np.polyfit(bands, periods, 1)
    if not slope > 0:
        raise ValueError("the ring does not slow as the band code rises")
    residual = float(np.max(np.abs(offset + slope * bands - periods) / periods))
    return (lambda band: 1.0 / (offset + slope * band)), residual


def relative_laws(laws, middle=MIDDLE):
    """Frequency at each tap over that at the middle tap, for each measured band."""
    out = {}
    for band, row in laws.items():
        row = np.asarray(row, dtype=float)
        if not np.all(np.isfinite(row)) or not np.all(np.diff(row) > 0):
            raise ValueError(f"band {band} does not rise across the taps")
        out[band] = row / row[middle]
    return out


def interpolated_law(relative, band):
    """Relative law of any band, linear in band code between the measured bands."""
    measured = sorted(relative)
    if band <= measured[0]:
        return relative[measured[0]]
    if band >= measured[-1]:
        return relative[measured[-1]]
    for low, high in zip(measured, measured[1:]):
        if low <= band <= high:
            share = (band - low) / (high - low)
            return (1 - share) * relative[low] + share * relative[high]
    raise ValueError(f"band {band} lies outside the measured bands")


def pulse_widths(times, values, level):
    """(rise, width) of each high pulse that starts and ends inside the waveform."""
    rises = lock.rising_edges(times, values, level)
    falls = lock.rising_edges(times, -np.asarray(values, dtype=float), -level)
    pulses = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            pulses.append((float(rise), float(later[0] - rise)))
    if not pulses:
        raise ValueError("no complete pulse")
    return pulses


def reset_pulse(ref_edges, div_edges, up_pulses, dn_pulses, offsets, tolerance=PFD_TOLERANCE):
    """Reset pulse of the detector, the shorter pulse of each comparison.

    Each comparison must also give a longer pulse that exceeds the shorter
    one by the measured input offset, so a swapped output or a missing
    reset fails.
    """
    widths = []
    for index, offset in enumerate(offsets):
        ref, div = ref_edges[index], div_edges[index]
        if abs((div - ref) - offset) > tolerance:
            raise ValueError(f"comparison {index}: inputs {(div - ref) * 1e12:.1f} ps apart, "
                             f"{offset * 1e12:.1f} ps set")
        up = [w for t, w in up_pulses if abs(t - ref) < 0.5 * PFD_PERIOD and t > ref - tolerance]
        dn = [w for t, w in dn_pulses if abs(t - div) < 0.5 * PFD_PERIOD and t > div - tolerance]
        if len(up) != 1 or len(dn) != 1:
            raise ValueError(f"comparison {index}: {len(up)} up and {len(dn)} down pulses")
        if abs((up[0] - dn[0]) - (div - ref)) > tolerance:
            raise ValueError(f"comparison {index}: up {up[0] * 1e12:.1f} ps and down "
                             f"{dn[0] * 1e12:.1f} ps for inputs {(div - ref) * 1e12:.1f} ps apart")
        widths.append(min(up[0], dn[0]))
    return float(np.mean(widths)), widths


def divider_delay(input_edges, output_edges, modulus):
    """Output edge after the input edge that launched it, with the count checked."""
    input_edges = lock.checked_edges(input_edges, "divider input", modulus + 2)
    output_edges = lock.checked_edges(output_edges, "divider output", 2)
    delays, counts = [], []
    for edge in output_edges:
        before = input_edges[input_edges < edge]
        if before.size:
            delays.append(float(edge - before[-1]))
    for first, second in zip(output_edges[:-1], output_edges[1:]):
        counts.append(int(np.count_nonzero((input_edges > first) & (input_edges <= second))))
    if any(count != modulus for count in counts):
        raise ValueError(f"the divider counts {counts}, not {modulus}")
    if not delays or max(delays) - min(delays) > 2e-12:
        raise ValueError(f"divider delays {[round(d * 1e12, 2) for d in delays]} ps disagree")
    return float(np.mean(delays)), counts


def switch_resistances(base, at_vctrl, at_plate, current, r1):
    """Preset switch and buffer resistances from two injections.

    Each argument is a dict of vset, vctrl and plate. The switch current is
    the injected current less what R1 carries to the other node.
    """
    def drop(point, node):
        return point[node] - base[node]

    buffer = drop(at_plate, "vset") / current
    vctrl_current = current - (drop(at_vctrl, "vctrl") - drop(at_vctrl, "plate")) / r1
    plate_current = current - (drop(at_plate, "plate") - drop(at_plate, "vctrl")) / r1
    values = {
        "r_vctrl":  (drop(at_vctrl, "vctrl") - drop(at_vctrl, "vset")) / vctrl_current,
        "r_plate":  (drop(at_plate, "plate") - drop(at_plate, "vset")) / plate_current,
        "r_buffer": buffer,
    }
    for name, value in values.items():
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"preset {name} of {value} ohm is not a resistance")
    return values


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

def header(setting, title):
    return [title, *deck.includes(ROOT, setting["header"], setting["netlist"], set())]


def held_bits(names, values):
    """Logic levels from sources through their output resistance, which alter can change."""
    lines = []
    for name, value in zip(names, values):
        lines += [f"v_{name:<8} s_{name:<8} 0 {{{value}*vdd}}",
                  f"rc_{name:<7} s_{name:<8} {name:<8} {{1k*rfactor}}     $ logic output resistance"]
    return lines


def bias_nodes(netlist):
    """Inner nodes of the bias cell, from its netlist."""
    text = Path(netlist).read_text()
    body = re.search(r"(?ims)^\.subckt\s+bias\s+(.*?)$(.*?)^\.ends", text)
    if body is None:
        raise BenchError(f"{netlist} has no bias cell")
    ports = set(body.group(1).split())
    nodes = set()
    for line in body.group(2).splitlines():
        words = line.split()
        if not words or words[0][0] in "*.+":
            continue
        count = 4 if words[0][0] in "Nn" else 2
        nodes.update(words[1:1 + count])
    return sorted(nodes - ports - {"0"})


def bias_lines(tap=MIDDLE):
    return ["* bias, enabled at the middle tap",
            *deck.driven_bits(["en", "tap3", "tap2", "tap1", "tap0"], [1, *deck.bits(tap, 4)]),
            "xbias en tap3 tap2 tap1 tap0 icp_ref ncml vset vdd 0 bias",
            "cicp icp_ref 0 {cwire}     $ wire load",
            "cncml ncml 0 {cwire}     $ wire load",
            "cvset vset 0 {cwire}     $ wire load"]


def bias_start(start):
    """Bias nodes from the operating point of the block run, so no run waits for them."""
    return [f".ic v({node})={value:.6f}" for node, value in sorted(start.items())]


def run_control(stop, step, saved, waves, halt=(), uic=True):
    lines = [".options method=trap rshunt=1e12 klu",
             ".control",
             "set norefvalue",
             # XSPICE counters would cut trtol to 1. They act only between
             # the timed edges, so the analog default of 7 is kept.
             "set xtrtol=7",
             *["save " + " ".join(saved[index:index + 8]) for index in range(0, len(saved), 8)]]
    watched = sorted({name for rule in halt for name in re.findall(r"v\(\w+\)", rule)})
    if watched:
        lines.append("save " + " ".join(watched))
    if halt:
        lines.append("stop " + " ".join(f"when {rule}" for rule in halt))
    lines += [f"tran {step:.3g} {stop:.6g} 0 {step:.3g}" + " uic" * uic,
              "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
              f"wrdata {waves} " + " ".join(saved),
              ".endc", ".end"]
    return lines


# ----------------------------------------------------------------------------
# Bias, filter and pump at DC
# ----------------------------------------------------------------------------

def code_bits(code_node, names, width):
    """Logic levels of a swept code, most significant bit first, through their output resistance."""
    lines = []
    for shift, name in zip(range(width - 1, -1, -1), names):
        weight = 2 ** shift
        lines += [f"b_{name:<8} s_{name:<8} 0 v={{vdd}}*(floor(v({code_node})/{weight}+0.01)"
                  f"-2*floor(v({code_node})/{2 * weight}+0.01))",
                  f"rc_{name:<7} s_{name:<8} {name:<8} {{1k*rfactor}}     $ logic output resistance"]
    return lines


def report(names):
    lines = []
    for label, vector in names:
        lines += [f"let value = {vector}", f'echo "{label} = $&value"']
    return lines


def bias_deck(setting, nodes):
    """Operating points of the bias at every tap, and of the filter in preset."""
    lines = header(setting, "model bench bias and preset at DC") + [""]
    lines += deck.supplies()
    lines += ["* bias with its tap code from held sources",
              *held_bits(["en", "tap3", "tap2", "tap1", "tap0"], [1, *deck.bits(MIDDLE, 4)]),
              "xbias en tap3 tap2 tap1 tap0 icp_ref ncml vset vdd 0 bias",
              "cicp icp_ref 0 {cwire}     $ wire load",
              "vicp icp_ref icp_diode 0",
              "Nicp icp_diode icp_diode 0 0 nmos_lvt l=160n nfin=128     $ the pump's reference device",
              "", "* filter in preset, with test currents into vctrl and C1's plate",
              *held_bits(["preset"], [1]),
              "xlpf vctrl preset vset vdd 0 lpf",
              "iv 0 vctrl dc 0",
              "ip 0 xlpf.plate dc 0", ""]

    def tap_code(tap):
        return [f"alter v_{name} dc={bit * setting['vdd']:.6f}"
                for name, bit in zip(("tap3", "tap2", "tap1", "tap0"), deck.bits(tap, 4))]

    control = [".options rshunt=1e12", ".control", "set norefvalue"]

    # filter values as the corner sets them, and the bias nodes
    control += ["op", *report([("r1", "@r.xlpf.r1[resistance]"),
                               ("c1", "@c.xlpf.c1[capacitance]"),
                               ("c2", "@c.xlpf.c2[capacitance]"),
                               ("icp_ref_a", "i(vicp)")])]
    control += report([(f"bias_{index}", f"v(xbias.{node})") for index, node in enumerate(nodes)])
    control += report([("bias_icp_ref", "v(icp_ref)"), ("bias_ncml", "v(ncml)"),
                       ("bias_vset", "v(vset)")])

    # preset resistances at the middle tap
    nodes_at = [("vset", "v(vset)"), ("vctrl", "v(vctrl)"), ("plate", "v(xlpf.plate)")]
    control += [f"dc iv 0 {TEST_CURRENT:.3g} {TEST_CURRENT:.3g}",
                *report([(f"base_{name}", f"{vector}[0]") for name, vector in nodes_at]),
                *report([(f"at_vctrl_{name}", f"{vector}[1]") for name, vector in nodes_at]),
                f"dc ip 0 {TEST_CURRENT:.3g} {TEST_CURRENT:.3g}",
                *report([(f"at_plate_{name}", f"{vector}[1]") for name, vector in nodes_at])]

    # vset at every tap
    for tap in range(deck.TAPS):
        control += [*tap_code(tap), "op", *report([(f"tap_{tap}", "v(vset)")])]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def pump_deck(setting, taps):
    """Pump from the bias with up or down held, against trim and control voltage."""
    lines = header(setting, "model bench pump at DC") + [""]
    lines += deck.supplies()

    # en is held by a source of its own, with no output resistance. Through
    # the resistance, operating points failed on node en at some corners
    # and codes, and a resistance carries no DC current into gates anyway.
    lines += [line for line in bias_lines(MIDDLE) if not line.startswith("rc_en ")]
    lines.append("ven en 0 {vdd}")
    lines += ["", "* pump into a held control voltage, its trim and state from code sources",
              f"vtrim_code trim_code 0 {PUMP_TRIM}",
              "vstate state 0 0",
              *code_bits("trim_code", ["trim3", "trim2", "trim1", "trim0"], 4),
              *code_bits("state", ["dn"], 1),
              "b_up   s_up   0 v={vdd}*(1-v(state))",
              "b_upb  s_upb  0 v={vdd}*v(state)",
              "b_dnb  s_dnb  0 v={vdd}*(1-v(state))",
              *[f"rc_{name:<7} s_{name:<8} {name:<8} {{1k*rfactor}}     $ logic output resistance"
                for name in ("up", "upb", "dnb")],
              "xcp up upb dn dnb vpump icp_ref trim3 trim2 trim1 trim0 en vdd 0 cp",
              f"vpump vpump 0 {taps[MIDDLE]:.6f}", ""]

    # Up is held at state 0 and down at state 1. Each trim, state and control
    # voltage has its own operating point, since DC sweeps across the codes,
    # and across vctrl with down held at ff, lost their way.
    # The pump reference starts from its own DC voltage, since operating
    # points from far off it failed at ff with the centred current. KLU
    # solves every point here, where Sparse lost up at trim 6 at ff after
    # the reference cascode grew to 272 fins; both agree within 1e-5.
    control = [f".nodeset v(icp_ref)={deck.ICP_REF_NODESET:.4f}",
               ".options rshunt=1e12 klu", ".control", "set norefvalue"]
    for trim in range(deck.TRIMS):
        for state, name in ((0, "up"), (1, "dn")):
            control += [f"alter vtrim_code dc={trim}", f"alter vstate dc={state}", "op",
                        *report([(f"{name}_trim_{trim}", f"{'-' if state else ''}i(vpump)")])]
    control.append(f"alter vtrim_code dc={PUMP_TRIM}")
    for state, name in ((0, "up"), (1, "dn")):
        for index, voltage in enumerate(taps):
            control += [f"alter vstate dc={state}", f"alter vpump dc={voltage:.6f}", "op",
                        *report([(f"{name}_volt_{index}", f"{'-' if state else ''}i(vpump)")])]
    control.append(f"alter vpump dc={taps[MIDDLE]:.6f}")
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


# ----------------------------------------------------------------------------
# Ring runs
# ----------------------------------------------------------------------------

def counter_lines(vdd, low_bits, first_band, drive_band):
    """Ripple counter of ring edges; the top five bits start at first_band.

    With drive_band the top bits drive the band lines, 20 ps edges through
    1 kohm. Every bit also drives an analog copy, cnt<k>, for the stop rule.
    """
    start = deck.bits(first_band, 5)[::-1]
    lines = ["acount [ring] [edge] sense", "aone one pullup"]
    previous, outputs = "edge", []
    for index in range(low_bits + 5):
        model = "low_bit" if index < low_bits else f"band_bit{index - low_bits}"
        lines.append(f"acnt{index} one {previous} NULL NULL q{index} qb{index} {model}")
        previous = f"qb{index}"
        outputs.append(f"q{index}")
    lines += [f"adrive [{' '.join(outputs)}] [{' '.join(f'cnt{i}' for i in range(len(outputs)))}] drive",
              *[f"rcnt{index} cnt{index} 0 1meg     $ light load on the counter's analog copy"
                for index in range(len(outputs))],
              f".model sense adc_bridge(in_low={0.45 * vdd:.4f} in_high={0.55 * vdd:.4f} "
              f"rise_delay=1p fall_delay=1p)",
              ".model pullup d_pullup(load=1f)",
              ".model low_bit d_tff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p "
              "fall_delay=1p ic=0)",
              *[f".model band_bit{bit} d_tff(clk_delay=1p set_delay=1p reset_delay=1p "
                f"rise_delay=1p fall_delay=1p ic={start[bit]})" for bit in range(5)],
              ".model drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} "
              "t_rise=20p t_fall=20p)"]
    if drive_band:
        for bit in range(5):
            lines += [f"rband{bit} cnt{low_bits + bit} b{bit} {{1k*rfactor}}     "
                      f"$ logic output resistance",
                      f"cband{bit} b{bit} 0 {{cwire}}     $ wire load"]
        lines.append(".ic " + " ".join(f"v(b{bit})={{{start[bit]}*vdd}}" for bit in range(5)))
    return lines


def loaded_ring(vctrl_source):
    """Ring on b4..b0 from a control source, loaded by the first divider cell and the buffer.

    The first cell divides by 2, which loads the ring as the whole divider
    does at a fraction of its cost.
    """
    return ["* ring, its control through the vset buffer's output resistance",
            vctrl_source,
            f"rctl vctl vctrl {{{SOURCE_R}*rfactor}}     $ vset buffer output resistance",
            "xvco vctrl b4 b3 b2 b1 b0 ring vdd 0 vco",
            *deck.ring_start("xvco", set()),
            "", "* first divider cell and the buffer as loads",
            *deck.driven_bits(["swallow", "swallowb", "rstdiv"], [0, 1, 0]),
            "xcml ring swallow swallowb rstdiv ncml f1 f1b vdd 0 div23_cml",
            "xconv f1 f1b clk2 vdd 0 cml2cmos",
            "cclk2 clk2 0 {1f*cfactor}     $ clock input of the second cell",
            "xbuf ring clk vdd 0 buf",
            f"cload clk 0 {{{deck.TILE_LOAD:.3g}*cfactor}}     $ tile clock load"]


def wire_load(name):
    """Estimated layout load in F that the wire-load sweep sets, zero by default."""
    text = os.environ.get(f"SIGNOFF_{name.upper()}", "0")
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"{name} is {text!r}, not a capacitance") from None


def layout_loads():
    """Capacitors of the wire-load sweep, none when it sets no load."""
    nets = [("ring1", "xvco.ring1", "wire_ring"), ("ring2", "xvco.ring2", "wire_ring"),
            ("ring3", "xvco.ring3", "wire_ring"), ("out", "ring", "wire_out"),
            ("f1", "f1", "wire_cml"), ("f1b", "f1b", "wire_cml")]
    lines = [f"cwire_{name} {net} 0 {wire_load(parameter):.6g}     $ estimated layout load"
             for name, net, parameter in nets if wire_load(parameter) > 0]
    return lines + [""] if lines else []


def ring_deck(setting, title, start, vctrl_source, band_lines, stop, halt=(), saved=("v(ring)",)):
    lines = header(setting, title) + [""]
    lines += deck.supplies() + bias_lines(MIDDLE) + bias_start(start) + [""]
    lines += loaded_ring(vctrl_source) + [""] + band_lines + [""]
    lines += layout_loads()
    lines += run_control(stop, deck.MAX_STEP, list(saved), "ring_waves.txt", halt)
    return "\n".join(lines) + "\n"


def ring_edges(setting, name, text):
    path = setting["dir"] / "ring_waves.txt"
    path.unlink(missing_ok=True)
    simulate(setting, name, text)
    waves = read_waves(path, 0.0)
    try:
        edges = lock.rising_edges(waves["time"], waves["v(ring)"], 0.5 * setting["vdd"])
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from None
    (setting["dir"] / f"{name}_waves.txt").write_bytes(path.read_bytes())
    return edges, waves


def probe_run(setting, start, taps):
    """Period of one band at the middle tap, to place the band sweep."""
    vdd = setting["vdd"]
    halt_bits = deck.bits(PROBE_EDGES, 4)[::-1]
    halt = [f"v(cnt{index}) > {0.5 * vdd:.4f}" for index in range(4) if halt_bits[index]]
    band_lines = [*deck.driven_bits(["b4", "b3", "b2", "b1", "b0"], deck.bits(PROBE_BAND, 5)),
                  *counter_lines(vdd, 4, 0, drive_band=False)]
    text = ring_deck(setting, "model bench ring probe", start, f"vctl vctl 0 {taps[MIDDLE]:.6f}",
                     band_lines, 15e-9, halt)
    edges, _ = ring_edges(setting, "ring_probe", text)
    try:
        period, = slot_periods(edges, [edges[PROBE_SKIP] - 1e-15],
                               [edges[min(PROBE_EDGES, edges.size - 1)] + 1e-15], needed=6,
                               agreement=PROBE_AGREEMENT)
    except ValueError as error:
        raise BenchError(f"ring probe: {error}") from None
    return 1.0 / period


def sweep_range(probe_frequency):
    """Bands whose middle-tap frequency, by the bank law from the probe, may serve a channel."""
    chosen = [band for band in range(BANDS)
              if F_MIN / (1 + SWEEP_MARGIN) <= deck.band_estimate(PROBE_BAND, probe_frequency, band)
              <= F_MAX / (1 - SWEEP_MARGIN)]
    if not chosen:
        raise BenchError("no band reaches the channels by the bank law")
    return max(chosen[0] - 1, 0), min(chosen[-1] + 1, BANDS - 1)


def band_sweep(setting, start, taps, first, last, probe_frequency, name):
    """Every band from first to last at the middle tap, in one run stepped by a counter."""
    vdd = setting["vdd"]

    # A lead band runs first and is not measured, because the ring and its
    # bias still drift by 0.1% over the first ten periods. The counter wraps
    # from 31 to 0, so band 31 leads band 0.
    lead = (first - 1) % BANDS
    swept = [lead, *range(first, last + 1)]
    estimate = sum(1 / deck.band_estimate(PROBE_BAND, probe_frequency, band) for band in swept)
    stop = 1.25 * SLOT_EDGES * estimate + 0.2e-9

    # the run stops as the counter reaches the band after the last
    halt = []
    if last + 1 not in (BANDS, lead):
        code = deck.bits(last + 1, 5)[::-1]
        halt = [f"v(cnt{SLOT_BITS + bit}) {'>' if code[bit] else '<'} {0.5 * vdd:.4f}"
                for bit in range(5)]
    band_lines = counter_lines(vdd, SLOT_BITS, lead, drive_band=True)
    text = ring_deck(setting, "model bench ring band sweep", start,
                     f"vctl vctl 0 {taps[MIDDLE]:.6f}", band_lines, stop, halt)
    edges, _ = ring_edges(setting, name, text)
    try:
        starts, ends = band_slots(edges, len(swept))
        periods = slot_periods(edges, starts[1:], ends[1:])
    except ValueError as error:
        raise BenchError(f"band sweep: {error}") from None
    return {band: 1.0 / period for band, period in zip(range(first, last + 1), periods)}


def tap_plan(bands, middle_frequencies, taps):
    """(start, band, tap, period estimate) of each slot of the tap sweep.

    The first band runs up the taps and the next one down, so the control
    voltage never jumps across the window.
    """
    slots, time_now = [], 0.0
    for order, band in enumerate(bands):
        sequence = range(deck.TAPS) if order % 2 == 0 else range(deck.TAPS - 1, -1, -1)
        for tap in sequence:
            slow = 1 + KVF_BOUND * min(taps[tap] - taps[MIDDLE], 0.0)
            period = 1 / (middle_frequencies[band] * slow)
            dwell = (TAP_DWELL + (TAP_LEAD if not slots else 0.0)) * period
            slots.append((time_now, band, tap, period, dwell))
            time_now += dwell
    return slots, time_now


def tap_sweep(setting, start, taps, bands, middle_frequencies):
    """Every tap at each of bands, in one run with the control and band codes stepped."""
    slots, stop = tap_plan(bands, middle_frequencies, taps)
    control = [(0.0, taps[slots[0][2]])]
    levels = {f"b{bit}": [] for bit in range(5)}
    for begin, band, tap, _, _ in slots:
        if taps[tap] != control[-1][1]:
            control += [(begin - deck.EDGE / 2, control[-1][1]), (begin + deck.EDGE / 2, taps[tap])]
        for bit, name in zip(range(4, -1, -1), ("b4", "b3", "b2", "b1", "b0")):
            levels[name].append((begin, (band >> bit) & 1))
    source = "vctl vctl 0 pwl(" + " ".join(f"{t:.6g} {v:.6f}" for t, v in control) + ")"
    band_lines = []
    for name in ("b4", "b3", "b2", "b1", "b0"):
        band_lines += [*deck.logic_source(name, levels[name]),
                       f"c{name} {name} 0 {{cwire}}     $ wire load"]
    text = ring_deck(setting, "model bench ring tap sweep", start, source, band_lines, stop)
    edges, _ = ring_edges(setting, "ring_taps", text)

    laws = {band: [0.0] * deck.TAPS for band in bands}
    try:
        starts = [begin + TAP_SKIP * period + (TAP_LEAD * period if index == 0 else 0.0)
                  for index, (begin, _, _, period, _) in enumerate(slots)]
        ends = [begin + dwell for begin, _, _, _, dwell in slots]
        periods = slot_periods(edges, starts, ends)
    except ValueError as error:
        raise BenchError(f"tap sweep: {error}") from None
    for (_, band, tap, _, _), period in zip(slots, periods):
        laws[band][tap] = 1.0 / period
    return laws


# ----------------------------------------------------------------------------
# Divider and detector runs
# ----------------------------------------------------------------------------

def clock_source(name, node, frequency, edge, delay=0.0):
    """Clock through a source resistance and two inverters, as a driving stage would give."""
    period = 1.0 / frequency
    return [f"v_{name} {name}_src 0 pulse(0 {{vdd}} {delay:.6g} {edge:.3g} {edge:.3g} "
            f"{period / 2 - edge:.6g} {period:.6g})",
            f"r_{name} {name}_src {name}_in {{200*rfactor}}     $ source impedance",
            f"c_{name} {name}_in 0 {{cwire}}     $ wire load",
            *deck.inverter(f"{name}1", f"{name}_in", f"{name}_mid", 4),
            *deck.inverter(f"{name}2", f"{name}_mid", node, 16)]


def divider_deck(setting, start, modulus=DIVIDER_N, step=DIVIDER_STEP):
    """Whole divider from a clock source at the highest channel's frequency, into the detector."""
    frequency = F_MAX
    p, ext = deck.modulus_bits(modulus)
    lines = header(setting, "model bench divider delay") + [""]
    lines += deck.supplies() + bias_lines(MIDDLE) + bias_start(start) + [""]
    lines += ["* input clock at the channel frequency",
              *clock_source("clock", "in", frequency, 0.25 / frequency), "",
              "* divider, its register holding the modulus",
              *deck.driven_bits(["p4", "p3", "p2", "p1", "p0", "ext", "rst"], [*p, ext, 0]),
              "xmmd in p4 p3 p2 p1 p0 ext rst ncml div cnt8 vdd 0 mmd",
              *deck.register_start("xmmd", set(), modulus),
              "ccnt8 cnt8 0 {1f*cfactor}     $ counter input of the logic",
              "cdiv div 0 {cwire}     $ wire load", "",
              "* detector as the divider's load, held clear",
              *deck.driven_bits(["refq", "pfdrst"], [0, 1]),
              "xpfd refq div pfdrst up upb dn dnb vdd 0 pfd",
              *[f"c{name} {name} 0 {{cwire}}     $ wire load" for name in ("up", "upb", "dn", "dnb")],
              ""]

    # The free-running divider can rise once as it starts, so the run halts
    # at the edge after the timed ones.
    vdd = setting["vdd"]
    count = DIVIDER_EDGES + 1
    lines += ["* divider edge counter for the halt",
              "adivcount [div] [divedge] sense", "aone one pullup",
              "adiv0 one divedge NULL NULL d0 db0 tff",
              "adiv1 one db0 NULL NULL d1 db1 tff",
              "adiv2 one db1 NULL NULL d2 db2 tff",
              "adivdrive [d0 d1 d2] [cnt0 cnt1 cnt2] drive",
              *[f"rcnt{index} cnt{index} 0 1meg" for index in range(3)],
              f".model sense adc_bridge(in_low={0.45 * vdd:.4f} in_high={0.55 * vdd:.4f} "
              f"rise_delay=1p fall_delay=1p)",
              ".model pullup d_pullup(load=1f)",
              ".model tff d_tff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p "
              "fall_delay=1p ic=0)",
              ".model drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} "
              "t_rise=20p t_fall=20p)", ""]
    halt = [f"v(cnt{bit}) {'>' if (count >> bit) & 1 else '<'} {0.5 * vdd:.4f}" for bit in range(3)]
    lines += run_control(DIVIDER_STOP, step, ["v(in)", "v(div)"], "divider_waves.txt", halt)
    return "\n".join(lines) + "\n", 0.0


def pfd_deck(setting, start, taps):
    """Detector and pump on three comparisons, the divider edge shifted by each offset."""
    period = PFD_PERIOD
    stop = PFD_FIRST + len(PFD_OFFSETS) * period + period / 2
    lines = header(setting, "model bench detector reset pulse") + [""]
    lines += deck.supplies() + bias_lines(MIDDLE) + bias_start(start) + [""]

    # reference as a clock; the divider edges as single pulses at the offsets
    lines += ["* reference and divider edges through a source resistance and two inverters",
              *clock_source("ref", "ref", 1 / period, deck.EDGE, PFD_FIRST)]
    points = ["0 0"]
    for index, offset in enumerate(PFD_OFFSETS):
        rise = PFD_FIRST + index * period + offset
        points += [f"{rise:.6g} 0", f"{rise + deck.EDGE:.6g} {{vdd}}",
                   f"{rise + period / 2:.6g} {{vdd}}", f"{rise + period / 2 + deck.EDGE:.6g} 0"]
    lines += [f"v_div div_src 0 pwl({' '.join(points)})",
              "r_div div_src div_in {200*rfactor}     $ source impedance",
              "c_div div_in 0 {cwire}     $ wire load",
              *deck.inverter("div1", "div_in", "div_mid", 4),
              *deck.inverter("div2", "div_mid", "div", 16), ""]
    lines += ["* detector, out of reset, into the pump at the middle tap",
              *deck.driven_bits(["rst"], [0]),
              "xpfd ref div rst up upb dn dnb vdd 0 pfd",
              *[f"c{name} {name} 0 {{cwire}}     $ wire load" for name in ("up", "upb", "dn", "dnb")],
              *deck.driven_bits(["trim3", "trim2", "trim1", "trim0"], deck.bits(PUMP_TRIM, 4)),
              "xcp up upb dn dnb vpump icp_ref trim3 trim2 trim1 trim0 en vdd 0 cp",
              f"vpump vpump 0 {taps[MIDDLE]:.6f}",
              ".ic v(xpfd.up_n)={vdd} v(xpfd.dn_n)={vdd}", ""]
    lines += run_control(stop, 5e-12, ["v(ref)", "v(div)", "v(up)", "v(dn)"], "pfd_waves.txt",
                         uic=False)
    return "\n".join(lines) + "\n", stop


# ----------------------------------------------------------------------------
# Parameter set
# ----------------------------------------------------------------------------

def pump_set(values, taps):
    """Pump part of the parameter set from the DC run."""
    up = needed(values, [f"up_trim_{trim}" for trim in range(deck.TRIMS)], "pump")
    down = needed(values, [f"dn_trim_{trim}" for trim in range(deck.TRIMS)], "pump")
    up_v = needed(values, [f"up_volt_{index}" for index in range(deck.TAPS)], "pump")
    down_v = needed(values, [f"dn_volt_{index}" for index in range(deck.TAPS)], "pump")
    if min(up + down + up_v + down_v) <= 0:
        raise BenchError("a pump current is missing or has the wrong sign")
    icp = [0.5 * (a + b) for a, b in zip(up, down)]
    voltages = list(np.linspace(taps[0], taps[-1], deck.TAPS))
    mean_v = [0.5 * (a + b) for a, b in zip(up_v, down_v)]
    middle = float(np.interp(taps[MIDDLE], voltages, mean_v))
    return {"icp": icp, "vctrl": voltages, "factor": [value / middle for value in mean_v],
            "mismatch": (up[PUMP_TRIM] - down[PUMP_TRIM]) / icp[PUMP_TRIM],
            "up": up, "down": down}


def ring_table(middle, laws):
    """Frequency of every band at every tap, and how each row was obtained.

    middle holds the band sweep at the middle tap, laws the tap sweeps. Swept
    bands take the middle-tap frequency times the relative law interpolated
    in band code; the other bands take the bank fit of the sweep instead.
    """
    relative = relative_laws(laws)
    fit, residual = bank_fit(list(middle), list(middle.values()))
    table, rows = [], []
    for band in range(BANDS):
        if band in laws:
            table.append([float(f) for f in laws[band]])
            rows.append("tap sweep")
        elif band in middle:
            table.append([float(middle[band] * g) for g in interpolated_law(relative, band)])
            rows.append("band sweep and relative law")
        else:
            table.append([float(fit(band) * g) for g in interpolated_law(relative, band)])
            rows.append("bank fit and relative law")
    return table, rows, residual


def chosen_bands(frequency_of, counts):
    """Band that the search picks for every channel, from middle-tap frequencies."""
    def count_of(band):
        return logic_rules.both_edge_count(frequency_of(band), counts["SEARCH_COUNT_CYCLES"],
                                           deck.F_REF)
    return {n: logic_rules.choose_band(count_of, n, counts) for n in figures.channel_list()}


def noise_lock_point(params, counts):
    """Band, lock voltage, trim and pump current of the channel whose noise is measured."""
    ring, pump = Ring(params), Pump(params)
    calibration = logic_rules.calibrate(ring, NOISE_CHANNEL, counts, params["f_ref"])
    frequency = NOISE_CHANNEL * params["f_ref"]
    voltage = ring.lock_voltage(calibration["band"], frequency)
    return {"band": calibration["band"], "vctrl": voltage, "frequency": frequency,
            "trim": calibration["trim"], "icp": pump.current(calibration["trim"], voltage)}


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def pump_stage(setting, taps):
    """Pump current against trim and vctrl, with its printed lines."""
    values = values_of(simulate(setting, "pump", pump_deck(setting, taps)))
    pump = pump_set(values, taps)
    lines = ["pump: icp by trim " + " ".join(f"{i * 1e6:.2f}" for i in pump["icp"]) + " uA",
             "pump: factor over the window " + " ".join(f"{f:.4f}" for f in pump["factor"])]
    spread = [(u - d) / (0.5 * (u + d)) for u, d in zip(pump["up"], pump["down"])]
    lines.append(f"pump: mismatch {pump['mismatch'] * 100:+.3f}% at trim {PUMP_TRIM}, "
                 f"{min(spread) * 100:+.3f}% to {max(spread) * 100:+.3f}% over the trims")
    if min(np.diff(pump["icp"])) <= 0:
        lines.append("pump: current does not rise with every trim step")
    return pump, lines


def ring_stage(setting, start, taps, counts):
    """Probe, band sweep at the middle tap and tap sweeps at the end bands."""
    probe = probe_run(setting, start, taps)
    first, last = sweep_range(probe)
    lines = [f"ring probe: band {PROBE_BAND} at tap {MIDDLE}: {probe / 1e9:.4f} GHz, "
             f"band sweep from {first} to {last}"]
    middle = band_sweep(setting, start, taps, first, last, probe, "ring_bands")

    # The bank law from one band can miss by a band or two, so a sweep end
    # that lies too near the channels gets a short sweep beyond it.
    for extension in range(EXTENSIONS):
        low, high = min(middle), max(middle)
        if low > 0 and not middle[low] > F_MAX * (1 + CLEAR_MARGIN):
            middle.update(band_sweep(setting, start, taps, max(low - EXTEND_BANDS, 0), low - 1,
                                     probe, f"ring_bands_{extension + 1}"))
        elif high < BANDS - 1 and not middle[high] < F_MIN * (1 - CLEAR_MARGIN):
            middle.update(band_sweep(setting, start, taps, high + 1,
                                     min(high + EXTEND_BANDS, BANDS - 1), probe,
                                     f"ring_bands_{extension + 1}"))
    middle = dict(sorted(middle.items()))
    first, last = min(middle), max(middle)
    for band, frequency in middle.items():
        lines.append(f"ring: band {band:2d} at tap {MIDDLE}: {frequency / 1e9:.5f} GHz")
    if first > 0 and not middle[first] > F_MAX * (1 + CLEAR_MARGIN):
        raise BenchError(f"band {first} at {middle[first] / 1e9:.4f} GHz is too near the "
                         f"channels to end the sweep")
    if last < BANDS - 1 and not middle[last] < F_MIN * (1 - CLEAR_MARGIN):
        raise BenchError(f"band {last} at {middle[last] / 1e9:.4f} GHz is too near the "
                         f"channels to end the sweep")
    fit, residual = bank_fit(list(middle), list(middle.values()))
    chosen = chosen_bands(lambda band: middle.get(band, fit(band)), counts)
    lowest, highest = min(chosen.values()), max(chosen.values())
    if lowest < first or highest + 1 > last:
        raise BenchError(f"channels choose bands {lowest} to {highest}, outside the sweep")
    lines.append(f"ring: channels choose bands {lowest} to {highest}")

    laws = tap_sweep(setting, start, taps, [lowest, highest], middle)
    for band, row in laws.items():
        lines.append(f"ring: band {band:2d} at taps 0 to {deck.TAPS - 1}: "
                     + " ".join(f"{f / 1e9:.5f}" for f in row) + " GHz")
        difference = row[MIDDLE] / middle[band] - 1
        lines.append(f"ring: band {band:2d} tap sweep against band sweep at tap {MIDDLE}: "
                     f"{difference * 1e6:+.0f} ppm")
        if abs(difference) > RUN_AGREEMENT:
            raise BenchError(f"the two ring runs disagree by {difference * 100:.3f}% at band {band}")
    try:
        table, rows, residual = ring_table(middle, laws)
    except ValueError as error:
        raise BenchError(f"ring table: {error}") from None
    kvf = {band: (row[-1] - row[0]) / (taps[-1] - taps[0]) / row[MIDDLE] for band, row in laws.items()}
    lines.append("ring: Kv/f over the window "
                 + ", ".join(f"band {b} {k:.4f} /V" for b, k in kvf.items()))
    lines.append(f"ring: bank fit residual {residual * 100:.3f}% over the swept bands")
    ring = {"middle": middle, "first": first, "last": last, "lowest": lowest,
            "highest": highest, "laws": laws, "table": table, "residual": residual}
    return ring, lines


def edge_stage(setting, start, taps):
    """Divider delay from a clock source and the detector's reset pulse."""
    vdd = setting["vdd"]
    text, stop = divider_deck(setting, start)
    simulate(setting, "divider", text)
    waves = read_waves(setting["dir"] / "divider_waves.txt", stop)
    try:
        inputs = lock.rising_edges(waves["time"], waves["v(in)"], 0.5 * vdd)
        outputs = lock.rising_edges(waves["time"], waves["v(div)"], 0.5 * vdd)
        delay, divided = divider_delay(inputs, outputs[outputs > DIVIDER_SKIP], DIVIDER_N)
    except ValueError as error:
        raise BenchError(f"divider run: {error}") from None
    lines = [f"divider: N = {DIVIDER_N} at {F_MAX / 1e9:.2f} GHz from a clock source, "
             f"counts {divided}, delay {delay * 1e12:.2f} ps"]

    text, stop = pfd_deck(setting, start, taps)
    simulate(setting, "pfd", text)
    waves = read_waves(setting["dir"] / "pfd_waves.txt", stop)
    try:
        level = 0.5 * vdd
        reset, widths = reset_pulse(lock.rising_edges(waves["time"], waves["v(ref)"], level),
                                    lock.rising_edges(waves["time"], waves["v(div)"], level),
                                    pulse_widths(waves["time"], waves["v(up)"], level),
                                    pulse_widths(waves["time"], waves["v(dn)"], level),
                                    PFD_OFFSETS)
    except ValueError as error:
        raise BenchError(f"detector run: {error}") from None
    lines.append("detector: reset pulse " + " ".join(f"{w * 1e12:.2f}" for w in widths)
                 + " ps at offsets " + " ".join(f"{o * 1e12:+.0f}" for o in PFD_OFFSETS) + " ps")
    return {"divider": delay, "pfd_reset": reset}, lines


def block_set(setting, counts, say=print):
    """Parameter set of the loop model from the block runs at the corner, without noise."""
    vdd = setting["vdd"]

    # bias taps, filter and preset switches
    nodes = bias_nodes(setting["netlist"])
    values = values_of(simulate(setting, "bias", bias_deck(setting, nodes)))
    taps = needed(values, [f"tap_{tap}" for tap in range(deck.TAPS)], "bias")
    if any(b <= a for a, b in zip(taps, taps[1:])):
        raise BenchError(f"vset does not rise with the tap code: {taps}")
    start = dict(zip((f"xbias.{node}" for node in nodes),
                     needed(values, [f"bias_{index}" for index in range(len(nodes))], "bias")))
    start.update(zip(("icp_ref", "ncml", "vset"),
                     needed(values, ["bias_icp_ref", "bias_ncml", "bias_vset"], "bias")))
    r1, c1, c2, icp_ref = needed(values, ["r1", "c1", "c2", "icp_ref_a"], "bias")
    c2 += wire_load("wire_vctrl")
    points = {case: dict(zip(("vset", "vctrl", "plate"),
                             needed(values, [f"{case}_{node}" for node in ("vset", "vctrl", "plate")],
                                    "bias")))
              for case in ("base", "at_vctrl", "at_plate")}
    try:
        switches = switch_resistances(points["base"], points["at_vctrl"], points["at_plate"],
                                      TEST_CURRENT, r1)
    except ValueError as error:
        raise BenchError(str(error)) from None
    say("taps: " + " ".join(f"{v:.4f}" for v in taps) + " V (vset from the bias)")
    say(f"bias: icp_ref {icp_ref * 1e6:.3f} uA into the pump's reference device")
    say(f"filter: R1 {r1:.1f} ohm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF")
    say(f"preset: vset buffer {switches['r_buffer']:.1f} ohm, switch to vctrl "
        f"{switches['r_vctrl']:.1f} ohm, switch to C1's plate {switches['r_plate']:.1f} ohm")

    # pump, ring and edge runs
    deck.reference_voltage(setting, say)
    pump, pump_lines = pump_stage(setting, taps)
    ring, ring_lines = ring_stage(setting, start, taps, counts)
    delays, edge_lines = edge_stage(setting, start, taps)
    for line in pump_lines + ring_lines + edge_lines:
        say(line)
    middle, laws = ring["middle"], ring["laws"]
    first, last, lowest, highest = ring["first"], ring["last"], ring["lowest"], ring["highest"]
    table, residual = ring["table"], ring["residual"]

    # parameter set
    sweeps = sum(name.startswith("ring_bands") for name in setting["cpu"])
    measured = sorted({(band, MIDDLE) for band in middle}
                      | {(band, tap) for band in laws for tap in range(deck.TAPS)})
    return {
        "corner": setting["corner"], "vdd": vdd, "temp": float(setting["temp"]),
        "run": str(setting["dir"].relative_to(ROOT)) if setting["dir"].is_relative_to(ROOT)
               else str(setting["dir"]),
        "source": "schematic",
        "f_ref": deck.F_REF,
        "taps": taps,
        "ring": {
            "freq": table,
            "measured": [list(point) for point in measured],
            "note": (f"Ring with the first divider cell and the buffer as loads, vctrl through "
                     f"{SOURCE_R} ohm. Bands {first} to {last} were swept at tap {MIDDLE} in "
                     f"{sweeps} run(s) stepped by a counter, and bands {lowest} and {highest} at all nine taps "
                     f"in one run. The other taps of the swept bands are the middle-tap "
                     f"frequency times the ratio to the middle tap, interpolated in band code "
                     f"between bands {lowest} and {highest}. Bands outside the sweep, which no "
                     f"channel chooses, take a linear fit of the period against the band code "
                     f"(residual {residual * 100:.2f}%) and the same ratios."),
        },
        "pump": {key: pump[key] for key in ("icp", "vctrl", "factor", "mismatch")},
        "filter": {"r1": r1, "c1": c1, "c2": c2},
        "preset": {"r_on": switches["r_vctrl"] + switches["r_buffer"],
                   "r_plate": switches["r_plate"] + switches["r_buffer"],
                   "r_buffer": switches["r_buffer"]},
        "delays": delays,
        "noise": {"sources": [], "note": ""},
    }


def main():
    setting = corner_setting()
    print(f"corner: {setting['corner']}, {setting['vdd']:.3f} V, {setting['temp']} C")
    print(f"header: {setting['header']}")
    print_netlists(deck.netlist_files(setting, set()))
    print("transistor blocks: " + " ".join(deck.BLOCKS))
    print("layout loads: " + ", ".join(f"{name} {wire_load(name) * 1e15:.2f} fF" for name in
                                       ("wire_ring", "wire_out", "wire_cml", "wire_vctrl")))

    counts = timing.cycle_counts()
    params = block_set(setting, counts)
    path = setting["dir"] / "params.json"

    # noise sources at the lock point of the noise channel
    point = noise_lock_point(params, counts)
    print(f"noise: channel {NOISE_CHANNEL}, band {point['band']}, {point['vctrl']:.4f} V, "
          f"trim {point['trim']}, icp {point['icp'] * 1e6:.2f} uA")
    try:
        import model_noise
        sources = model_noise.measure_noise(setting, point)
    except Exception as error:
        params["noise"]["note"] = f"noise runs failed: {error}"
        path.write_text(json.dumps(params, indent=1) + "\n")
        report_cpu(setting)
        raise BenchError(f"noise sources: {error}") from None
    params["noise"]["sources"] = sources
    params["noise"]["note"] = " ".join(source.get("note", "") for source in sources).strip() \
        or "noise sources from benches/model_noise.py"
    path.write_text(json.dumps(params, indent=1) + "\n")
    print(f"parameter set: {path}")

    # loop model
    result = figures.evaluate(params, counts)
    details = result["details"]
    print(f"model: trims {details['trims']}, unreachable channels {details['unreachable']}")
    print(f"model: bandwidth least at N = {details['bw_min_channel']}, greatest at "
          f"N = {details['bw_max_channel']}, margin least at N = {details['pm_min_channel']}")
    print(f"model: {details['states']} states of channel and band, release "
          f"{details['release_cycles']['change']} cycles after the write on a stored change and "
          f"{details['release_cycles']['cold']} on a cold lock")
    print(f"model: relock case {details['relock_case']}, by ladder {details['relock_us_by_taps']} us")
    print(f"model: relock {result['relock_us']:.3f} us from the write, lock flag "
          f"{result['relock_flag_us']:.3f} us; cold lock {result['cold_lock_us']:.3f} us, lock flag "
          f"{result['cold_flag_us']:.3f} us")
    print(f"model: {details['sampling']}")
    for name, value in details["noise_jitter_ps"].items():
        print(f"model: jitter from {name} {value:.3f} ps rms on N = {details['rj_channel']} (estimate)")
    carrier = details["rj_channel"] * deck.F_REF
    plot_phase_noise(setting["dir"] / "model_phase_noise.png", details["noise_offsets"],
                     details["noise_by_source"], carrier,
                     f"{setting['corner']}, N = {details['rj_channel']}, estimate from ISF and .noise")

    report_cpu(setting)
    for name in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "relock_us", "cold_lock_us",
                 "rj_int_ps", "jitter_frac_ps"):
        print(f"{name} = {result[name]:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
