# ============================================================================
# loop_deck.py              ngspice decks of the closed-loop bench
# ============================================================================

import math
import re
from pathlib import Path

import numpy as np

BLOCKS      = ("bias", "lpf", "pfd", "cp", "vco", "mmd", "buf")
PARENTS     = {"vco": "spice/vco.sp", "mmd": "spice/mmd.sp"}
F_REF       = 250e6         # Hz
TARGET_N    = 30
TAP_LOW     = 0.36          # share of VDD at tap 0
TAP_STEP    = 0.035         # share of VDD per tap
TAPS        = 9
TRIM        = 8
TRIMS       = 16
TRIM_BASE   = 24            # Icp = I(icp_ref) (TRIM_BASE + trim) / TRIM_SCALE
TRIM_SCALE  = 32
KVF_TARGET  = 0.45          # 1/V, Kv/f that trim 8 was sized for
PRESET_REFS = 16            # reference cycles with preset high
REF_DELAY   = 50e-12        # s, phase error of the first reference edge
EDGE        = 20e-12        # s, reference source rise and fall
MAX_STEP    = 2.5e-12       # s, 53 points a cycle at 7.5 GHz
SETTLE_STEP = 10e-12        # s, settling run, where no ring waveform is simulated
TILE_LOAD   = 50e-15        # F, tile clock load on clk_out
SCAN_FIRST  = 6             # ring edges skipped while it starts
SCAN_EDGES  = 12            # ring periods timed in the scan
DIV_PERIODS = 6             # reference periods in the divider run
DIV_SETTLE  = 2             # of them left out while the divider starts
SNAP_LEAD   = 0.3e-9        # s, state taken this long before a divider edge
PHASE_MODEL = "spice/behavioural/vco_mmd_behav.sp"

# ----------------------------------------------------------------------------
# Codes and voltages
# ----------------------------------------------------------------------------

def tap_voltage(tap, vdd):
    return (TAP_LOW + TAP_STEP * tap) * vdd


def nearest_tap(voltage, vdd):
    tap = round((voltage / vdd - TAP_LOW) / TAP_STEP)
    return min(max(tap, 0), TAPS - 1)


def bits(value, width):
    """Most significant bit first."""
    return [(value >> shift) & 1 for shift in range(width - 1, -1, -1)]


def modulus_bits(n):
    """(p4..p0, ext) of the divider's modulus encoding."""
    if 16 <= n <= 31:
        return bits(n - 16, 5), 0
    if 32 <= n <= 63:
        return bits(n - 32, 5), 1
    raise ValueError(f"modulus {n} is outside 16 to 63")


def modulus_of(p, ext):
    """Modulus from (p4..p0, ext), the inverse of modulus_bits."""
    if len(p) != 5 or any(bit not in (0, 1) for bit in [*p, ext]):
        raise ValueError(f"modulus word {p}, {ext} is not five bits and ext")
    value = sum(bit << (4 - index) for index, bit in enumerate(p))
    if not ext:
        if p[0]:
            raise ValueError("p4 is set with ext low")
        return 16 + value
    return 32 + value


# ----------------------------------------------------------------------------
# Pump trim
# ----------------------------------------------------------------------------

def secant_kvf(voltages, frequencies):
    """Kv/f (1/V) over the window, from taps 0 and 8 and the middle frequency."""
    (v_low, _, v_high), (f_low, f_middle, f_high) = voltages, frequencies
    values = [v_low, v_high, f_low, f_middle, f_high]
    if not all(math.isfinite(value) for value in values):
        raise ValueError("window points must be finite")
    if not v_high > v_low or not f_middle > 0:
        raise ValueError("window voltages or frequencies are garbled")
    kvf = (f_high - f_low) / (v_high - v_low) / f_middle
    if not kvf > 0:
        raise ValueError(f"ring frequency falls across the window (Kv/f {kvf:.3g} /V)")
    return kvf


def choose_trim(kvf):
    """Trim whose (24 + trim) Kv/f is nearest 32 x 0.45 /V, within 0 to 15."""
    if not (math.isfinite(kvf) and kvf > 0):
        raise ValueError(f"Kv/f of {kvf} /V cannot set a trim")
    goal = TRIM_SCALE * KVF_TARGET
    return min(range(TRIMS), key=lambda trim: abs((TRIM_BASE + trim) * kvf - goal))


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def includes(root, header, netlist, behavioural, pll=None, extra=()):
    """Include lines: corner header, leaf cells, parents, stand-ins, top."""
    lines = [f'.include "{header}"', f'.include "{netlist}"']
    for block, parent in PARENTS.items():
        if block not in behavioural and PHASE_MODEL not in extra:
            lines.append(f'.include "{Path(root) / parent}"')
    for block in BLOCKS:
        if block in behavioural:
            lines.append(f'.include "{Path(root) / "spice/behavioural" / (block + "_behav.sp")}"')
    lines += [f'.include "{Path(root) / path}"' for path in extra]
    if pll is not None:
        lines.append(f'.include "{pll}"')
    return lines


def parameters(values):
    return "".join(f" {key}={value:.6g}" for key, value in (values or {}).items())


def block_name(block, behavioural, fits=None):
    if block not in behavioural:
        return block
    return f"{block}_behav" + parameters((fits or {}).get(block))


def pll_netlist(root, behavioural, fits=None):
    """The pll subcircuit with the chosen blocks swapped for their stand-ins."""
    text = (Path(root) / "spice/pll.sp").read_text()
    for block in behavioural:
        text, count = re.subn(rf"(?m)^(x\w+\s.*\s){block}[ \t]*$",
                              rf"\g<1>{block_name(block, behavioural, fits)}", text)
        if count != 1:
            raise ValueError(f"spice/pll.sp has {count} instances of {block}, one expected")
    return text


def phase_netlist(root, behavioural, ring):
    """The pll subcircuit with ring, divider and buffer in one phase-domain stand-in."""
    text = pll_netlist(root, behavioural - {"vco", "mmd", "buf"})
    for block in ("vco", "mmd", "buf"):
        text, count = re.subn(rf"(?m)^x\w+\s.*\s{block}[ \t]*\n", "", text)
        if count != 1:
            raise ValueError(f"spice/pll.sp has {count} instances of {block}, one expected")
    text, count = re.subn(r"(?m)^c\w+\s+ring\s.*\n", "", text)
    if count != 1:
        raise ValueError(f"spice/pll.sp has {count} wire loads on ring, one expected")

    stand_in = ("xvco_mmd vctrl band4 band3 band2 band1 band0 p4 p3 p2 p1 p0 ext div cnt8 "
                "vdd vss vco_mmd_behav" + parameters(ring) + "\n")
    text, count = re.subn(r"(?m)^\.ends", stand_in + ".ends", text)
    if count != 1:
        raise ValueError("spice/pll.sp has no single .ends")
    return text


def subcircuits(text):
    """Ports and element lines of every subcircuit in a netlist text."""
    lines = []
    for line in text.lower().splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())

    cells, name = {}, None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            name = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            cells[name] = {"ports": ports, "elements": []}
        elif words[0] == ".ends":
            name = None
        elif name is not None and not words[0].startswith("."):
            cells[name]["elements"].append(words)
    return cells


TERMINALS = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "b": 2,
             "e": 4, "g": 4, "m": 4, "n": 4}


def element_nodes(words, cells):
    """Nets of one element line, and the cell of an instance (or None)."""
    kind = words[0][0]
    if kind == "x":
        fields = [word for word in words[1:] if "=" not in word]
        if not fields or fields[-1] not in cells:
            raise ValueError(f"instance {words[0]} names no known subcircuit")
        return fields[:-1], fields[-1]
    if kind not in TERMINALS:
        raise ValueError(f"element {words[0]} is of a kind that the state copy does not know")
    return words[1:1 + TERMINALS[kind]], None


def internal_nodes(cells, cell):
    """Every net inside one instance of cell, as paths below the instance."""
    if cell not in cells:
        raise ValueError(f"subcircuit {cell} is not in the netlists")
    ports = set(cells[cell]["ports"])
    nets, below = [], []
    for words in cells[cell]["elements"]:
        nodes, child = element_nodes(words, cells)
        nets += [node for node in nodes if node not in ports and node != "0" and node not in nets]
        if child is not None:
            if len(nodes) != len(cells[child]["ports"]):
                raise ValueError(f"instance {words[0]} has {len(nodes)} nets, "
                                 f"{child} has {len(cells[child]['ports'])} ports")
            below += [f"{words[0]}.{node}" for node in internal_nodes(cells, child)]
    return nets + below


# ----------------------------------------------------------------------------
# Bench pieces
# ----------------------------------------------------------------------------

def supplies():
    return ["* supplies",
            "vsup   vdd   0  {vdd}",
            "vbench vddb  0  {vdd}", ""]


def driven_bits(names, values, rail_high="vddb", rail_low="0"):
    """Control bits tied to a rail through a resistor, as a logic output."""
    lines = []
    for name, value in zip(names, values):
        rail = rail_high if value else rail_low
        lines.append(f"rc_{name:<10} {rail:<5} {name:<10} {{1k*rfactor}}"
                     f"     $ logic output resistance")
    return lines


def inverter(name, node_in, node_out, fins, supply="vddb"):
    return [f"N{name}p {node_out} {node_in} {supply} {supply} pmos_lvt l=20n nfin={fins}"
            f"     $ {fins} fins drive the next stage",
            f"N{name}n {node_out} {node_in} 0 0 nmos_lvt l=20n nfin={fins}"
            f"     $ {fins} fins drive the next stage",
            f"c{name} {node_out} 0 {{cwire}}     $ wire load"]


def ring_start(instance, behavioural):
    """Ring nodes held apart during the operating point, if the ring is transistors."""
    if "vco" in behavioural:
        return []
    # The balanced operating point of a ring can hold for the whole run, so the
    # three stage outputs of spice/vco.sp start from a set state instead.
    return [f".ic v({instance}.ring1)=0 v({instance}.ring2)={{vdd}} v({instance}.ring3)=0"]


def pfd_start(instance, behavioural):
    """PFD in its reset state and pump reference near its bias at the start."""
    lines = []
    if "pfd" not in behavioural:
        # Both TSPC flops start reset, since the operating point otherwise
        # fails or picks a state with a pump switch held on.
        lines.append(f".ic v({instance}.xpfd.up_n)={{vdd}} v({instance}.xpfd.dn_n)={{vdd}}")
    if "cp" not in behavioural:
        lines.append(f".nodeset v({instance}.icp_ref)=0.27")
    return lines


def shared_bias(behavioural):
    return ["* bias for the CML tail",
            *driven_bits(["en", "tap3", "tap2", "tap1", "tap0"], [1, 0, 0, 0, 0]),
            f"xbias en tap3 tap2 tap1 tap0 icp_ref ncml vset vdd 0 "
            f"{block_name('bias', behavioural)}",
            "rpump icp_ref 0 {10k*rfactor}     $ stands in for the pump input", ""]


def loaded_ring(suffix, band, control, behavioural, fits=None, modulus=TARGET_N):
    """Ring from a control voltage, loaded by the divider and the buffer."""
    band_names = [f"b{4 - bit}_{suffix}" for bit in range(5)]
    p, ext = modulus_bits(modulus)
    p_names = [f"p{4 - index}_{suffix}" for index in range(5)]
    return [*driven_bits(band_names, bits(band, 5)),
            f"vctl_{suffix} vctl_{suffix} 0 {control}",
            f"rctl_{suffix} vctl_{suffix} vctrl_{suffix} {{100*rfactor}}"
            f"     $ vset buffer output resistance",
            f"xvco_{suffix} vctrl_{suffix} {' '.join(band_names)} ring_{suffix} vdd 0 "
            f"{block_name('vco', behavioural, fits)}",
            *ring_start(f"xvco_{suffix}", behavioural),
            *driven_bits(p_names + [f"ext_{suffix}", f"rst_{suffix}"], p + [ext, 0]),
            f"xmmd_{suffix} ring_{suffix} {' '.join(p_names)} ext_{suffix} rst_{suffix} ncml "
            f"div_{suffix} cnt8_{suffix} vdd 0 {block_name('mmd', behavioural, fits)}",
            f"cdiv_{suffix} div_{suffix} 0 {{cwire}}     $ wire load",
            f"xbuf_{suffix} ring_{suffix} clk_{suffix} vdd 0 {block_name('buf', behavioural)}",
            f"cload_{suffix} clk_{suffix} 0 {{{TILE_LOAD:.3g}*cfactor}}     $ tile clock load"]


def transient(stop, saved, waves=None, uic=False, step=MAX_STEP):
    lines = [".options method=trap rshunt=1e12",
             ".control",
             "set norefvalue",
             *["save " + " ".join(saved[index:index + 8]) for index in range(0, len(saved), 8)],
             f"tran {step:.3g} {stop:.6g} 0 {step:.3g}" + " uic" * uic,
             "rusage time"]
    if waves:
        lines += ["set wr_singlescale", "set wr_vecnames", "set numdgt=12",
                  f"wrdata {waves} " + " ".join(saved)]
    return lines


# ----------------------------------------------------------------------------
# Ring scan
# ----------------------------------------------------------------------------

def scan_deck(root, header, netlist, behavioural, points, vdd, slowest, modulus=TARGET_N):
    """One loaded ring for each (band, tap), timed over SCAN_EDGES periods."""
    lines = ["loop bench ring scan", *includes(root, header, netlist, behavioural), ""]
    lines += supplies() + shared_bias(behavioural)
    for index, (band, tap) in enumerate(points):
        lines += [f"* band {band}, tap {tap}",
                  *loaded_ring(index, band, f"{{{tap_voltage(tap, 1):.4f}*vdd}}", behavioural,
                               modulus=modulus), ""]

    # No operating point is found with the transistor divider, so the ring
    # runs start from the set ring nodes with every other node at zero.
    stop = (SCAN_FIRST + SCAN_EDGES + 2) / slowest + 0.3e-9
    lines += transient(stop, [f"v(ring_{index})" for index in range(len(points))],
                       uic="mmd" not in behavioural)
    for index in range(len(points)):
        lines += [f"meas tran start_{index} when v(ring_{index})={0.5 * vdd:.4f} rise={SCAN_FIRST}",
                  f"meas tran stop_{index} when v(ring_{index})={0.5 * vdd:.4f} "
                  f"rise={SCAN_FIRST + SCAN_EDGES}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def scan_frequencies(values, points):
    """Ring frequency (Hz) for each scanned point, from the measured edges."""
    frequencies = []
    for index in range(len(points)):
        start = values.get(f"start_{index}")
        stop = values.get(f"stop_{index}")
        if start is None or stop is None or not stop > start:
            raise ValueError(f"ring scan point {points[index]} has no period measure")
        frequencies.append(SCAN_EDGES / (stop - start))
    return frequencies


# ----------------------------------------------------------------------------
# Band, tap and ring fit
# ----------------------------------------------------------------------------

def quadratic(voltages, frequencies):
    """Ring law through three points, as a function of vctrl."""
    (v0, v1, v2), (f0, f1, f2) = voltages, frequencies

    def curve(v):
        return (f0 * (v - v1) * (v - v2) / ((v0 - v1) * (v0 - v2))
                + f1 * (v - v0) * (v - v2) / ((v1 - v0) * (v1 - v2))
                + f2 * (v - v0) * (v - v1) / ((v2 - v0) * (v2 - v1)))
    return curve


def lock_voltage(voltages, frequencies, target):
    """Control voltage where the quadratic through three points meets target."""
    if not all(math.isfinite(value) for value in [*voltages, *frequencies, target]):
        raise ValueError("window points and target must be finite")
    f0, f1, f2 = frequencies
    if not f0 < f1 < f2:
        raise ValueError("ring frequency does not rise with vctrl across the window")
    if not f0 <= target <= f2:
        return None

    curve = quadratic(voltages, frequencies)
    v0, v2 = voltages[0], voltages[2]
    v = v0 + (target - f0) * (v2 - v0) / (f2 - f0)
    for _ in range(20):
        slope = (curve(v + 1e-4) - curve(v - 1e-4)) / 2e-4
        v -= (curve(v) - target) / slope
    return min(max(v, v0), v2)


def choose_band(windows, vdd, target):
    """Band whose window holds target nearest its middle, with lock voltage.

    windows maps band to the frequencies at taps 0, middle and top.
    """
    voltages = [tap_voltage(0, vdd), tap_voltage((TAPS - 1) / 2, vdd), tap_voltage(TAPS - 1, vdd)]
    middle = voltages[1]
    best = None
    for band, frequencies in sorted(windows.items()):
        voltage = lock_voltage(voltages, frequencies, target)
        if voltage is None:
            continue
        if best is None or abs(voltage - middle) < abs(best[1] - middle):
            best = (band, voltage)
    if best is None:
        raise ValueError(f"no scanned band holds {target / 1e9:.3f} GHz in its window")
    return best


def fit_ring(voltages, frequencies):
    """vco_behav parameters through three measured points of one band."""
    (v0, v1, v2), (f0, f1, f2) = voltages, frequencies
    slope_low = (f1 - f0) / (v1 - v0)
    slope_high = (f2 - f1) / (v2 - v1)
    curvature = (slope_high - slope_low) / (v2 - v0)
    slope = slope_low + curvature * (v1 - v0)
    return {"f0": f1, "v0": v1, "kvf": slope / f1, "kq": curvature / f1}


# ----------------------------------------------------------------------------
# Divider run
# ----------------------------------------------------------------------------

STATE_NETS = {"ring_near0": "xpll.ring", "div_near0": "div",
              "cnt8_near0": "cnt8", "clk_near0": "clk_out"}
STATE_CELLS = {"xvco_near0": ("vco", "xpll.xvco"), "xmmd_near0": ("mmd", "xpll.xmmd"),
               "xbuf_near0": ("buf", "xpll.xbuf")}


def state_nodes(cells):
    """Nets of the first ring, divider and buffer, with their names in the loop."""
    pairs = list(STATE_NETS.items())
    for instance, (cell, loop_name) in STATE_CELLS.items():
        pairs += [(f"{instance}.{node}", f"{loop_name}.{node}")
                  for node in internal_nodes(cells, cell)]
    return pairs


def divider_deck(root, header, netlist, behavioural, band, voltages, waves, vdd,
                 state=(), modulus=TARGET_N):
    """Loaded rings near the lock voltage, for count, delay, gain and the start state."""
    lines = ["loop bench divider near lock", *includes(root, header, netlist, behavioural), ""]
    lines += supplies() + shared_bias(behavioural)
    for index, voltage in enumerate(voltages):
        lines += [f"* band {band} at {voltage:.5f} V",
                  *loaded_ring(f"near{index}", band, f"{voltage:.6f}", behavioural,
                               modulus=modulus), ""]
    saved = [f"v({kind}_near{index})" for index in range(len(voltages)) for kind in ("ring", "div")]
    lines += transient((DIV_PERIODS + 0.5) / F_REF, saved + [f"v({node})" for node, _ in state],
                       uic="mmd" not in behavioural)
    lines += ["set wr_singlescale", "set wr_vecnames", "set numdgt=12",
              f"wrdata {waves} " + " ".join(saved)]

    # every net of the first ring, divider and buffer, shortly before a late edge
    if state:
        lines += [f"meas tran state_edge when v(div_near0)={0.5 * vdd:.4f} rise=1 "
                  f"td={(DIV_PERIODS - 2) / F_REF:.6g}",
                  f"let state_time = state_edge - {SNAP_LEAD:.4g}",
                  "echo \"state_time = $&state_time\""]
        lines += [f"meas tran state_{index} find v({node}) at=$&state_time"
                  for index, (node, _) in enumerate(state)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def start_state(values, state):
    """.ic values for the loop from the measured state of the divider run."""
    missing = [node for index, (node, _) in enumerate(state) if f"state_{index}" not in values]
    if missing or "state_time" not in values:
        raise ValueError(f"the divider run lacks the state of {len(missing)} nets, "
                         f"for example {missing[:1]}")
    return {loop_name: values[f"state_{index}"] for index, (_, loop_name) in enumerate(state)}


# ----------------------------------------------------------------------------
# Loop run
# ----------------------------------------------------------------------------

def modulator_lines(n_int, fraction, release):
    """MASH 1-1 in d_cosim on clk div, driving the modulus pins."""
    return ["* modulator, out of reset after release",
            f"vrst rstsrc 0 pwl(0 0 {release:.6g} 0 {release + EDGE:.6g} {{vdd}})",
            "rc_rst rstsrc rst_n {1k*rfactor}     $ logic output resistance",
            "crst rst_n 0 {cwire}     $ wire load",
            *driven_bits([f"n{4 - index}" for index in range(5)], bits(n_int, 5)),
            *driven_bits([f"f{15 - index}" for index in range(16)], bits(fraction, 16)),
            "xmash div rst_n n4 n3 n2 n1 n0",
            "+ f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0",
            "+ p4 p3 p2 p1 p0 ext vdd 0 mash11_cosim"]


def loop_deck(root, header, netlist, behavioural, pll, band, tap, cycles, waves,
              preset_cycles=PRESET_REFS, ref_delay=REF_DELAY, start_voltage=None,
              trim=TRIM, state=None, modulus=TARGET_N, modulator=None, step=MAX_STEP,
              saved_extra=(), phase=False):
    """Whole loop from preset codes and voltages, or from a copied start state.

    With phase set, pll holds the phase-domain stand-in in place of the ring,
    the divider and the buffer.
    """
    period = 1 / F_REF
    extra = [PHASE_MODEL] if phase else []
    extra += [modulator["netlist"]] if modulator else []

    lines = ["loop bench closed loop",
             *includes(root, header, netlist, behavioural, pll, extra), ""]
    lines += supplies()

    lines += ["* reference through a source resistance and two inverters",
              f"vref refsrc 0 pulse(0 {{vdd}} {ref_delay:.6g} {EDGE:.3g} {EDGE:.3g} "
              f"{period / 2 - EDGE:.6g} {period:.6g})",
              "rref refsrc refin {200*rfactor}     $ pattern source impedance",
              "cref refin 0 {cwire}     $ wire load",
              *inverter("ref1", "refin", "refmid", 2),
              *inverter("ref2", "refmid", "ref", 4), ""]

    if preset_cycles:
        release = preset_cycles * period
        lines += ["* preset, released after the preset cycles",
                  f"vpre presetsrc 0 pwl(0 {{vdd}} {release:.6g} {{vdd}} "
                  f"{release + EDGE:.6g} 0)",
                  "rc_preset presetsrc preset {1k*rfactor}     $ logic output resistance", ""]
    else:
        lines += ["* no preset", *driven_bits(["preset"], [0]), ""]

    names = ["en", "rst", "band4", "band3", "band2", "band1", "band0",
             "trim3", "trim2", "trim1", "trim0", "tap3", "tap2", "tap1", "tap0"]
    values = [1, 0, *bits(band, 5), *bits(trim, 4), *bits(tap, 4)]
    if modulator is None:
        p, ext = modulus_bits(modulus)
        names += ["p4", "p3", "p2", "p1", "p0", "ext"]
        values += [*p, ext]
    lines += ["* control bits", *driven_bits(names, values), ""]
    if modulator is not None:
        lines += modulator_lines(modulator["n_int"], modulator["fraction"],
                                 modulator["release"]) + [""]

    lines += ["* loop",
              "xpll ref en preset rst band4 band3 band2 band1 band0 trim3 trim2 trim1 trim0",
              "+ tap3 tap2 tap1 tap0 p4 p3 p2 p1 p0 ext clk_out div cnt8 vctrl vdd 0 pll",
              f"cload clk_out 0 {{{TILE_LOAD:.3g}*cfactor}}     $ tile clock load",
              "ccnt8 cnt8 0 {1f*cfactor}     $ counter input of the logic",
              *pfd_start("xpll", behavioural)]
    if state:
        # Every net of the ring, divider and buffer is held at its copied
        # value while the operating point is found, because the transistor
        # divider has no operating point of its own.
        lines += [f".ic v({node})={value:.6g}" for node, value in state.items()]
    elif not phase:
        lines += ring_start("xpll.xvco", behavioural)
    if start_voltage is not None:
        # Only vctrl is set. With preset low no current flows in R1 at the
        # operating point, so C1 starts at the same voltage.
        lines.append(f".ic v(vctrl)={start_voltage:.6f}")
    lines.append("")

    saved = ["v(ref)", "v(div)", "v(vctrl)", "v(clk_out)", "i(vsup)", *saved_extra]
    lines += transient(cycles * period, saved, waves, step=step)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"
