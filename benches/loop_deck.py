# ============================================================================
# loop_deck.py              ngspice decks of the closed-loop bench
# ============================================================================

import math
import re
from pathlib import Path

from model import logic_rules
from model.timing import cycle_counts
from simulation import BenchError, simulate, values_of

ROOT        = Path(__file__).resolve().parent.parent

LOGIC       = cycle_counts()    # counts and trim constants of the logic package
BLOCKS      = ("bias", "lpf", "pfd", "cp", "vco", "mmd", "buf")
PARENTS     = {"vco": "spice/vco.sp", "mmd": "spice/mmd.sp"}
F_REF       = 250e6         # Hz
TARGET_N    = 30
TAP_LOW     = 0.36          # share of VDD at tap 0
TAP_STEP    = 0.035         # share of VDD per tap
TAPS        = 9
BANK0       = 15            # fixed load of the bank, in unit steps
TRIM        = 8
TRIMS       = 16
TRIM_BASE   = LOGIC["TRIM_BASE"]    # Icp = I(icp_ref) (TRIM_BASE + trim) / TRIM_SCALE
TRIM_SCALE  = LOGIC["TRIM_SCALE"]
PRESET_REFS = 16            # reference cycles with preset high
SETTLE_REFS = {"tt": 500, "ss": 600, "ff": 350}    # reference cycles of the settling run after release
RESET_REFS  = 4             # last preset cycles with rst high
REF_DELAY   = 0.5e-9        # s, first reference source edge, once the ring runs
RELEASE_LAG = 200e-12       # s, reference source edge to release
EDGE        = 20e-12        # s, reference and logic source rise and fall
MAX_STEP    = 2e-12         # s, 67 points a cycle at 7.5 GHz, as 2.5 ps stopped at ff
SETTLE_STEP = 20e-12        # s, stand-in alone with modulus changes, where no ring is simulated
LOOP_STEP   = 50e-12        # s, stand-in in the loop runs and their check, as 80 ps stopped at tt
EDGE_LIMIT  = {"count_limit": 0}    # stand-in step limiter on the output edges alone
SETTLE_TOL  = 1e-16         # C, charge tolerance of the stand-in runs, so that edges set the step
TILE_LOAD   = 50e-15        # F, tile clock load on clk_out
SCAN_FIRST  = 6             # ring edges skipped while it starts
SCAN_EDGES  = 8             # ring periods timed in the scan
LAW_SPAN    = 0.5           # taps either side of the lock voltage in the law run
LAW_EDGES   = 24            # ring periods timed in the law run
DIV_RUN     = 0.3e-9        # s, divider run out of rst at power-on
DIV_HOLD    = 2.5e-9        # s, and held again, once the bias has started
DIV_RELEASE = 4.5e-9        # s, and released after 2 ns held
DIV_EDGES   = 3             # divider edges timed in the divider run
FLOOR_SKIP  = 4e-9          # s, start of the spur floor run left out
FLOOR_REFS  = 10            # reference periods of the spur floor run, as in lock
CHECK_FREE  = 2e-9          # s, stand-in check held in rst
CHECK_TIMED = 44            # divided periods timed in the stand-in check
CHECK_PPM   = 40.0          # ppm, law offset of the second stand-in in the check
PHASE_MODEL = "spice/behavioural/vco_mmd_behav.sp"
ICP_REF_NODESET = 0.22      # V, replaced by the bias block's DC run at the corner

# The sampled model of the centred loop, started half a tap from the lock
# voltage with the release lag, holds the last 40 cycles within 10 ppm from
# cycle 338 at tt, 452 at ss and 214 at ff. Each corner's SETTLE_REFS adds
# about 150 cycles to that point, more than half a decade of the slow tail.
# The settling run is on CI's critical path, so the corners are not given
# one count.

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


# ----------------------------------------------------------------------------
# Logic counts and pump trim
# ----------------------------------------------------------------------------

def band_estimate(band, frequency, trial):
    """Frequency of band trial from a measured band, by the law of the binary bank."""
    return frequency * (BANK0 + band) / (BANK0 + trial)


def search_count(frequency):
    """Both-edge count of cnt8 over the band search's count window."""
    return logic_rules.both_edge_count(frequency, LOGIC["SEARCH_COUNT_CYCLES"], F_REF)


def kv_count(frequency):
    """Both-edge count of cnt8 over one Kv count window."""
    return logic_rules.both_edge_count(frequency, LOGIC["KV_COUNT_CYCLES"], F_REF)


def choose_trim(frequencies, n):
    """Trim and predicted lock tap by the logic's rules from the ring at taps 0, middle and top."""
    low, middle, high = frequencies
    if not all(math.isfinite(value) and value > 0 for value in frequencies):
        raise ValueError("window frequencies must be finite and positive")
    kv = (kv_count(low), kv_count(middle), kv_count(high))
    centre = search_count(middle)
    logic_rules.check_counts(kv, centre, LOGIC)
    predicted = logic_rules.predicted_tap(kv, n, LOGIC)
    tap = logic_rules.nearest_tap(kv, n, LOGIC)
    trim = logic_rules.choose_trim(kv, centre, tap, LOGIC)
    counts = {"low": kv[0], "middle": kv[1], "high": kv[2], "centre": centre,
              "predicted": predicted, "tap": tap}
    return trim, counts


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
    return "".join(f" {key}={value:.10g}" for key, value in (values or {}).items())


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


def phase_netlist(root, behavioural, law):
    """The pll subcircuit with ring, divider and buffer in one phase-domain stand-in."""
    text = pll_netlist(root, behavioural - {"vco", "mmd", "buf"})
    for block in ("vco", "mmd", "buf"):
        text, count = re.subn(rf"(?m)^x\w+\s.*\s{block}[ \t]*\n", "", text)
        if count != 1:
            raise ValueError(f"spice/pll.sp has {count} instances of {block}, one expected")
    text, count = re.subn(r"(?m)^c\w+\s+ring\s.*\n", "", text)
    if count != 1:
        raise ValueError(f"spice/pll.sp has {count} wire loads on ring, one expected")

    stand_in = ("xvco_mmd vctrl band4 band3 band2 band1 band0 p4 p3 p2 p1 p0 ext rst\n"
                "+ div cnt8 vdd vss vco_mmd_behav" + parameters(law) + "\n")
    text, count = re.subn(r"(?m)^\.ends", stand_in + ".ends", text)
    if count != 1:
        raise ValueError("spice/pll.sp has no single .ends")
    return text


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


def logic_source(name, levels):
    """A logic output through its resistance, levels as (time, bit) from t = 0."""
    points = [(0.0, levels[0][1])]
    for (time, bit), (_, before) in zip(levels[1:], levels[:-1]):
        if bit != before:
            points += [(time - EDGE / 2, before), (time + EDGE / 2, bit)]
    text = " ".join(f"{time:.6g} {{{bit}*vdd}}" for time, bit in points)
    return [f"v_{name} src_{name} 0 pwl({text})",
            f"rc_{name:<10} src_{name} {name} {{1k*rfactor}}     $ logic output resistance"]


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
        # The loop's operating point fails from a nodeset some tens of
        # millivolts off the pump reference's own voltage, which moves with the
        # corner and the reference current, so the value comes from a DC run
        # of the bias block (reference_voltage below).
        lines.append(f".nodeset v({instance}.icp_ref)={ICP_REF_NODESET:.4f}")
    return lines


def reference_deck(root, header, netlist):
    """DC run of the bias block into the pump's reference device."""
    return "\n".join([
        "pump reference voltage at DC",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "vsup  vdd  0  {vdd}",
        "ven   en   0  {vdd}",
        "vtap3 tap3 0  0",
        "vtap2 tap2 0  {vdd}",
        "vtap1 tap1 0  0",
        "vtap0 tap0 0  0",
        "xbias en tap3 tap2 tap1 tap0 icp_ref ncml vset vdd 0 bias",
        "vicp  icp_ref icp_diode 0",
        "Nicp  icp_diode icp_diode 0 0 nmos_lvt l=160n nfin=128     $ the pump's reference device",
        ".options rshunt=1e12",
        ".control",
        "op",
        "let reference = v(icp_ref)",
        'echo "icp_ref_v = $&reference"',
        ".endc",
        ".end", ""])


def register_start(instance, behavioural, modulus=TARGET_N):
    """Modulus register of the transistor divider holding the channel's word."""
    if "mmd" in behavioural:
        return []
    p, ext = modulus_bits(modulus)
    cells = [(f"xr{index}", f"p{index}reg", p[4 - index]) for index in range(5)]
    cells += [("xr5", "extmid", ext), ("xr6", "extreg", ext)]

    # The register starts with the word in it, as after the edges before a
    # hold, so that the first periods after a start from set nodes count N.
    lines = []
    for cell, output, bit in cells:
        high, low = ("{vdd}", "0") if bit else ("0", "{vdd}")
        lines += [f".ic v({instance}.{output})={high} v({instance}.{cell}.sstore)={low} "
                  f"v({instance}.{cell}.sfb)={low}",
                  f".ic v({instance}.{cell}.mstore)={high} v({instance}.{cell}.mout)={low} "
                  f"v({instance}.{cell}.mfb)={high}"]
    return lines


def shared_bias(behavioural):
    return ["* bias for the CML tail",
            *driven_bits(["en", "tap3", "tap2", "tap1", "tap0"], [1, 0, 0, 0, 0]),
            f"xbias en tap3 tap2 tap1 tap0 icp_ref ncml vset vdd 0 "
            f"{block_name('bias', behavioural)}",
            "rpump icp_ref 0 {10k*rfactor}     $ stands in for the pump input", ""]


def filter_shunt(netlist):
    """Value of the filter's shunt capacitor from vctrl to ground, as the leaf netlist gives it."""
    text = Path(netlist).read_text()
    body = re.search(r"(?ims)^\.subckt\s+lpf\s.*?^\.ends", text)
    found = re.findall(r"(?im)^c\w*\s+vctrl\s+vss\s+(\S+)", body.group(0)) if body else []
    if len(found) != 1:
        raise ValueError(f"{netlist} has {len(found)} shunt capacitors on the filter's vctrl, "
                         f"one expected")
    return found[0]


def loaded_ring(suffix, band, control, behavioural, modulus=TARGET_N, reset=None, shunt=None,
                start=None):
    """Ring from a control voltage, loaded by the divider and the buffer.

    With reset, as (time, level) steps of rst, the whole divider runs, its
    register holding the word. Without, only its first cell and converter
    load the ring, dividing by 2, which loads the ring as the divider does at
    a fraction of the cost. With shunt, vctrl also carries the filter's
    shunt capacitor and starts at start.
    """
    band_names = [f"b{4 - bit}_{suffix}" for bit in range(5)]
    lines = [*driven_bits(band_names, bits(band, 5)),
             f"vctl_{suffix} vctl_{suffix} 0 {control}",
             f"rctl_{suffix} vctl_{suffix} vctrl_{suffix} {{100*rfactor}}"
             f"     $ vset buffer output resistance"]
    if shunt is not None:
        # The ring's kickback through its footer gates leaves 5 mV of ripple
        # at its own frequency on vctrl behind 100 ohm, which runs it 330 ppm
        # faster than on the filter's C2 in the loop (tt), so the lock
        # voltage is measured with C2 in place.
        lines += [f"cctl_{suffix} vctrl_{suffix} 0 {shunt}     $ the filter's C2",
                  f".ic v(vctrl_{suffix})={start:.6f}"]
    lines += [f"xvco_{suffix} vctrl_{suffix} {' '.join(band_names)} ring_{suffix} vdd 0 "
              f"{block_name('vco', behavioural)}",
              *ring_start(f"xvco_{suffix}", behavioural)]

    if reset is None and "mmd" not in behavioural:
        lines += [*driven_bits([f"swl_{suffix}", f"swlb_{suffix}", f"rst_{suffix}"], [0, 1, 0]),
                  f"xcml_{suffix} ring_{suffix} swl_{suffix} swlb_{suffix} rst_{suffix} ncml "
                  f"f1_{suffix} f1b_{suffix} vdd 0 div23_cml",
                  f"xconv_{suffix} f1_{suffix} f1b_{suffix} clk2_{suffix} vdd 0 cml2cmos",
                  f"cclk2_{suffix} clk2_{suffix} 0 {{1f*cfactor}}     $ clock input of the second cell"]
    else:
        p, ext = modulus_bits(modulus)
        p_names = [f"p{4 - index}_{suffix}" for index in range(5)]
        lines += [*driven_bits(p_names + [f"ext_{suffix}"], p + [ext]),
                  *(logic_source(f"rst_{suffix}", reset) if reset
                    else driven_bits([f"rst_{suffix}"], [0])),
                  f"xmmd_{suffix} ring_{suffix} {' '.join(p_names)} ext_{suffix} rst_{suffix} "
                  f"ncml div_{suffix} cnt8_{suffix} vdd 0 {block_name('mmd', behavioural)}",
                  f"cdiv_{suffix} div_{suffix} 0 {{cwire}}     $ wire load",
                  *register_start(f"xmmd_{suffix}", behavioural, modulus)]
    return lines + [
        f"xbuf_{suffix} ring_{suffix} clk_{suffix} vdd 0 {block_name('buf', behavioural)}",
        f"cload_{suffix} clk_{suffix} 0 {{{TILE_LOAD:.3g}*cfactor}}     $ tile clock load"]


def transient(stop, saved, waves=None, uic=False, step=MAX_STEP):
    # With steps longer than the ring's, the step follows the truncation
    # error at the edges, which the default charge tolerance would not see
    # on these small nodes.
    tolerance = f" chgtol={SETTLE_TOL:.3g}" if step > MAX_STEP else ""

    # KLU takes about a sixth less CPU time than the default solver on the
    # transistor ring, with the same time points. The phase-domain runs gain
    # nothing from it and keep the default.
    solver = " klu" if step <= MAX_STEP else ""
    lines = [f".options method=trap rshunt=1e12{tolerance}{solver}",
             ".control",
             "set norefvalue",
             *["save " + " ".join(saved[index:index + 8]) for index in range(0, len(saved), 8)],
             f"tran {step:.3g} {stop:.6g} 0 {step:.3g}" + " uic" * uic]
    if waves:
        lines += ["set wr_singlescale", "set wr_vecnames", "set numdgt=12",
                  f"wrdata {waves} " + " ".join(saved)]
    return lines


# ----------------------------------------------------------------------------
# Ring scan
# ----------------------------------------------------------------------------

def scan_deck(root, header, netlist, behavioural, points, vdd, slowest, edges=SCAN_EDGES):
    """One loaded ring for each (band, vctrl), timed over edges periods."""
    lines = ["loop bench ring scan", *includes(root, header, netlist, behavioural), ""]
    lines += supplies() + shared_bias(behavioural)
    shunt = filter_shunt(netlist)
    for index, (band, voltage) in enumerate(points):
        lines += [f"* band {band} at {voltage:.5f} V",
                  *loaded_ring(index, band, f"{voltage:.6f}", behavioural, shunt=shunt,
                               start=voltage), ""]

    # No operating point is found with the transistor divider cell, so the
    # ring runs start from the set ring nodes with every other node at zero.
    stop = (SCAN_FIRST + edges + 2) / slowest + 0.3e-9
    lines += transient(stop, [f"v(ring_{index})" for index in range(len(points))],
                       uic="mmd" not in behavioural)
    for index in range(len(points)):
        lines += [f"meas tran start_{index} when v(ring_{index})={0.5 * vdd:.4f} rise={SCAN_FIRST}",
                  f"meas tran stop_{index} when v(ring_{index})={0.5 * vdd:.4f} "
                  f"rise={SCAN_FIRST + edges}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def scan_frequencies(values, points, edges=SCAN_EDGES):
    """Ring frequency (Hz) for each scanned point, from the measured edges."""
    frequencies = []
    for index in range(len(points)):
        start = values.get(f"start_{index}")
        stop = values.get(f"stop_{index}")
        if start is None or stop is None or not stop > start:
            raise ValueError(f"ring scan point {points[index]} has no period measure")
        frequencies.append(edges / (stop - start))
    return frequencies


# ----------------------------------------------------------------------------
# Band, tap and ring law
# ----------------------------------------------------------------------------

def quadratic(voltages, frequencies):
    """Ring law through three points, as a function of vctrl."""
    (v0, v1, v2), (f0, f1, f2) = voltages, frequencies

    def curve(v):
        return (f0 * (v - v1) * (v - v2) / ((v0 - v1) * (v0 - v2))
                + f1 * (v - v0) * (v - v2) / ((v1 - v0) * (v1 - v2))
                + f2 * (v - v0) * (v - v1) / ((v2 - v0) * (v2 - v1)))
    return curve


def solve_law(voltages, frequencies, target):
    """vctrl where the quadratic through three points meets target, by Newton."""
    curve = quadratic(voltages, frequencies)
    v0, v2 = voltages[0], voltages[2]
    f0, f2 = frequencies[0], frequencies[2]
    v = v0 + (target - f0) * (v2 - v0) / (f2 - f0)
    for _ in range(20):
        slope = (curve(v + 1e-4) - curve(v - 1e-4)) / 2e-4
        v -= (curve(v) - target) / slope
    return v


def lock_voltage(voltages, frequencies, target):
    """Control voltage where the quadratic through three points meets target."""
    if not all(math.isfinite(value) for value in [*voltages, *frequencies, target]):
        raise ValueError("window points and target must be finite")
    f0, f1, f2 = frequencies
    if not f0 < f1 < f2:
        raise ValueError("ring frequency does not rise with vctrl across the window")
    if not f0 <= target <= f2:
        return None
    return min(max(solve_law(voltages, frequencies, target), voltages[0]), voltages[2])


def law_voltages(voltage, vdd):
    """Three control voltages of the law run, half a tap apart."""
    step = LAW_SPAN * TAP_STEP * vdd
    return (voltage - step, voltage, voltage + step)


def ring_law(voltages, frequencies, target, band, load=1.0):
    """Stand-in law centred where the measured ring meets target.

    The quadratic through the three points of the law run, scaled by load,
    the ratio that the whole divider's load gives the ring, is written as
    f0 (1 + kvf (v - v0) + kq (v - v0)^2) with f0 the target.
    """
    if not all(math.isfinite(value) for value in [*voltages, *frequencies, target, load]):
        raise ValueError("law run points must be finite")
    if not (voltages[0] < voltages[1] < voltages[2]):
        raise ValueError("law run voltages are not in order")
    if not frequencies[0] < frequencies[1] < frequencies[2]:
        raise ValueError("ring frequency does not rise with vctrl in the law run")
    if not 0.9 < load < 1.1:
        raise ValueError(f"the divider changes the ring frequency by a ratio of {load:.4f}")
    scaled = [load * frequency for frequency in frequencies]
    v0 = solve_law(voltages, scaled, target)
    span = voltages[2] - voltages[0]
    if not voltages[0] - span <= v0 <= voltages[2] + span:
        raise ValueError(f"the law run puts the lock voltage at {v0:.4f} V, "
                         f"far outside its points")
    curve = quadratic(voltages, scaled)
    h = 1e-3
    slope = (curve(v0 + h) - curve(v0 - h)) / (2 * h)
    curvature = (curve(v0 + h) - 2 * curve(v0) + curve(v0 - h)) / (2 * h * h)
    return {"f0": target, "v0": v0, "kvf": slope / target, "kq": curvature / target,
            "fit_band": band}


# ----------------------------------------------------------------------------
# Divider run
# ----------------------------------------------------------------------------

def divider_stop():
    return DIV_RELEASE + (DIV_EDGES + 0.25) / F_REF


def divider_deck(root, header, netlist, behavioural, band, voltage, waves, modulus=TARGET_N):
    """Loaded ring at the lock voltage, its divider held and then released."""
    lines = ["loop bench divider at lock", *includes(root, header, netlist, behavioural), ""]
    lines += supplies() + shared_bias(behavioural)
    lines += [f"* band {band} at {voltage:.5f} V",
              *loaded_ring("lock", band, f"{voltage:.6f}", behavioural, modulus=modulus,
                           shunt=filter_shunt(netlist), start=voltage,
                           reset=[(0.0, 1), (DIV_RUN, 0), (DIV_HOLD, 1), (DIV_RELEASE, 0)]),
              ""]
    # No operating point is found at the fast corner with the whole divider
    # held, so this run starts from the set nodes too. A divider held from
    # that start does not reach its held state, so it runs first.
    saved = ["v(ring_lock)", "v(div_lock)", "v(rst_lock)"]
    lines += transient(divider_stop(), saved, waves, uic="mmd" not in behavioural)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Spur floor run
# ----------------------------------------------------------------------------

def floor_stop():
    return FLOOR_SKIP + (FLOOR_REFS + 0.25) / F_REF


def spur_floor_deck(root, header, netlist, behavioural, band, voltage, amplitude, waves):
    """Two loaded rings at the lock voltage, the second with a known ripple on vctrl."""
    lines = ["loop bench spur floor", *includes(root, header, netlist, behavioural), ""]
    lines += supplies() + shared_bias(behavioural)
    lines += [f"* band {band} at {voltage:.5f} V",
              *loaded_ring("still", band, f"{voltage:.6f}", behavioural,
                           shunt=filter_shunt(netlist), start=voltage), "",
              f"* the same with {amplitude * 1e6:.3f} uV of ripple at {F_REF / 1e6:.0f} MHz",
              *loaded_ring("ripple", band, f"sin({voltage:.6f} {amplitude:.6g} {F_REF:.6g})",
                           behavioural, shunt=filter_shunt(netlist), start=voltage), ""]
    saved = ["v(ring_still)", "v(vctrl_still)", "v(ring_ripple)", "v(vctrl_ripple)"]
    lines += transient(floor_stop(), saved, waves, uic="mmd" not in behavioural)
    lines += ["let ripple_r = @rctl_ripple[resistance]",
              "let ripple_c = @cctl_ripple[capacitance]",
              'echo "ripple_r = $&ripple_r"',
              'echo "ripple_c = $&ripple_c"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Stand-in check
# ----------------------------------------------------------------------------

def standin_deck(root, header, laws, control, band, waves, modulus=TARGET_N,
                 changes=(), release=CHECK_FREE, stop=None, reset=None, step=SETTLE_STEP):
    """Phase-domain stand-ins at a held vctrl, each into a detector input.

    changes lists (time, modulus) steps of the modulus pins after the start.
    rst is high until release, or follows reset as (time, level) steps.
    """
    lines = ["loop bench stand-in check",
             f'.include "{header}"', f'.include "{Path(root) / PHASE_MODEL}"', ""]
    lines += supplies()
    words = [(0.0, modulus), *changes]
    pins = ["p4", "p3", "p2", "p1", "p0", "ext"]
    levels = {pin: [] for pin in pins}
    for time, value in words:
        p, ext = modulus_bits(value)
        for pin, bit in zip(pins, p + [ext]):
            levels[pin].append((time, bit))
    lines += ["* control bits and reset",
              *driven_bits([f"band{4 - index}" for index in range(5)], bits(band, 5))]
    for pin in pins:
        lines += logic_source(pin, levels[pin])
    lines += logic_source("rst", reset or [(0.0, 1), (release, 0)])
    lines += [f"vctl vctl 0 {control:.9g}",
              "rctl vctl vctrl {100*rfactor}     $ vset buffer output resistance", ""]

    saved = []
    for index, law in enumerate(laws):
        lines += [f"xphase{index} vctrl band4 band3 band2 band1 band0 p4 p3 p2 p1 p0 ext rst",
                  f"+ div{index} cnt8_{index} vdd 0 vco_mmd_behav" + parameters(law),
                  f"cdet{index} div{index} 0 {{1f*cfactor}}     $ detector input and its wire"]
        saved.append(f"v(div{index})")
    if stop is None:
        stop = release + (CHECK_TIMED + 1.5) / F_REF
    lines += [""] + transient(stop, saved, waves, step=step)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Loop run
# ----------------------------------------------------------------------------

def release_time(reference_edge):
    """Release of preset and rst after a reference source edge, as a flop on ref would."""
    return REF_DELAY + EDGE / 2 + reference_edge / F_REF + RELEASE_LAG


def reference_edges(count, shifts=()):
    """Start of each rising edge of the reference source, shifted as (first edge, shift) lists."""
    edges = [REF_DELAY + index / F_REF for index in range(count)]
    for first, shift in shifts:
        edges = [edge + (shift if index >= first else 0.0) for index, edge in enumerate(edges)]
    return edges


def reference_source(edges):
    """Reference source with 20 ps edges, high for half a period after each rising edge."""
    if any(b - a < 0.5 / F_REF + 2 * EDGE for a, b in zip(edges, edges[1:])):
        raise ValueError("reference edges closer than half a period and two edges")
    points = [(0.0, 0)]
    for edge in edges:
        fall = edge + 0.5 / F_REF
        points += [(edge, 0), (edge + EDGE, 1), (fall, 1), (fall + EDGE, 0)]
    text = " ".join(f"{time:.6g} {{{level}*vdd}}" for time, level in points)
    return f"vref refsrc 0 pwl({text})"


def modulator_lines(n_int, fraction, release, clock="div"):
    """MASH 1-1 in d_cosim on clk div, or on clock, driving the modulus pins."""
    return ["* modulator, out of reset after release",
            f"vrst rstsrc 0 pwl(0 0 {release:.6g} 0 {release + EDGE:.6g} {{vdd}})",
            "rc_rst_n rstsrc rst_n {1k*rfactor}     $ logic output resistance",
            "crst_n rst_n 0 {cwire}     $ wire load",
            *driven_bits([f"n{4 - index}" for index in range(5)], bits(n_int, 5)),
            *driven_bits([f"f{15 - index}" for index in range(16)], bits(fraction, 16)),
            f"xmash {clock} rst_n n4 n3 n2 n1 n0",
            "+ f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0",
            "+ p4 p3 p2 p1 p0 ext vdd 0 mash11_cosim"]


def loop_deck(root, header, netlist, behavioural, pll, band, tap, stop, waves, release,
              preset=True, reset_start=None, start_voltage=None, trim=TRIM,
              modulus=TARGET_N, modulator=None, step=MAX_STEP, saved_extra=(), phase=False,
              uic=False, reference=None):
    """Whole loop from preset codes, out of reset at release.

    rst is high from the start, as after power-on. With reset_start, it is
    released after the first reference edge and asserted again from
    reset_start. preset is high from the start. Both fall at release. With
    phase set, pll holds the phase-domain stand-in in place of the ring, the
    divider and the buffer. With uic, the run starts from the set nodes and
    every other node at zero. With reference, a list of rising-edge starts,
    the reference source follows it in place of the periodic pulse.
    """
    period = 1 / F_REF
    extra = [PHASE_MODEL] if phase else []
    extra += [modulator["netlist"]] if modulator else []

    lines = ["loop bench closed loop",
             *includes(root, header, netlist, behavioural, pll, extra), ""]
    lines += supplies()

    lines += ["* reference through a source resistance and two inverters",
              (reference_source(reference) if reference is not None else
               f"vref refsrc 0 pulse(0 {{vdd}} {REF_DELAY:.6g} {EDGE:.3g} {EDGE:.3g} "
               f"{period / 2 - EDGE:.6g} {period:.6g})"),
              "rref refsrc refin {200*rfactor}     $ pattern source impedance",
              "cref refin 0 {cwire}     $ wire load",
              *inverter("ref1", "refin", "refmid", 2),
              *inverter("ref2", "refmid", "ref", 4), ""]

    reset = [(0.0, 1)]
    if reset_start is not None:
        reset += [(release_time(0), 0), (reset_start, 1)]
    reset += [(release, 0)]
    lines += ["* preset and reset from the logic",
              *(logic_source("preset", [(0.0, 1), (release, 0)]) if preset
                else driven_bits(["preset"], [0])),
              *logic_source("rst", reset), ""]

    names = ["en", "band4", "band3", "band2", "band1", "band0",
             "trim3", "trim2", "trim1", "trim0", "tap3", "tap2", "tap1", "tap0"]
    values = [1, *bits(band, 5), *bits(trim, 4), *bits(tap, 4)]
    if modulator is None:
        p, ext = modulus_bits(modulus)
        names += ["p4", "p3", "p2", "p1", "p0", "ext"]
        values += [*p, ext]
    lines += ["* control bits", *driven_bits(names, values), ""]
    if modulator is not None:
        lines += modulator_lines(modulator["n_int"], modulator["fraction"],
                                 modulator["release"], modulator.get("clock", "div"))
        lines += modulator.get("lines", []) + [""]

    lines += ["* loop",
              "xpll ref en preset rst band4 band3 band2 band1 band0 trim3 trim2 trim1 trim0",
              "+ tap3 tap2 tap1 tap0 p4 p3 p2 p1 p0 ext clk_out div cnt8 vctrl vdd 0 pll",
              f"cload clk_out 0 {{{TILE_LOAD:.3g}*cfactor}}     $ tile clock load",
              "ccnt8 cnt8 0 {1f*cfactor}     $ counter input of the logic",
              *pfd_start("xpll", behavioural)]
    if not phase:
        lines += ring_start("xpll.xvco", behavioural)
        lines += register_start("xpll.xmmd", behavioural, modulus)
    if start_voltage is not None:
        # Both plates of the filter start at the lock voltage, and the preset
        # switches start open.
        lines.append(f".ic v(vctrl)={start_voltage:.6f} v(xpll.xlpf.plate)={start_voltage:.6f} "
                     f"v(xpll.xlpf.presetb)={{vdd}}")
    lines.append("")

    saved = ["v(ref)", "v(div)", "v(vctrl)", "v(rst)", "i(vsup)", *saved_extra]
    lines += transient(stop, saved, waves, step=step, uic=uic)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Netlists and the bias block's DC run
# ----------------------------------------------------------------------------

def netlist_files(setting, behavioural, extra=()):
    """Every file that the decks include."""
    files = [Path(setting["netlist"])]
    text = files[0].read_text()
    for name in re.findall(r'(?im)^\s*\.include\s+"?([^"\s]+)"?', text):
        path = Path(name) if Path(name).is_absolute() else files[0].parent / name
        files.append(path)
    files += [ROOT / parent for block, parent in PARENTS.items() if block not in behavioural]
    files += [ROOT / "spice/behavioural" / f"{block}_behav.sp" for block in sorted(behavioural)]
    files += [ROOT / path for path in extra]
    files.append(ROOT / "spice/pll.sp")
    for path in files:
        if not path.is_file():
            raise BenchError(f"netlist {path} does not exist")
    return files


def reference_voltage(setting, say=print):
    """Pump reference voltage from a DC run, for the loop decks' nodeset."""
    text = reference_deck(ROOT, setting["header"], setting["netlist"])
    values = values_of(simulate(setting, "reference", text))
    if "icp_ref_v" not in values or not 0.05 < values["icp_ref_v"] < setting["vdd"]:
        raise BenchError("the bias block's DC run gave no pump reference voltage")
    global ICP_REF_NODESET
    ICP_REF_NODESET = values["icp_ref_v"]
    say(f"pump reference: {values['icp_ref_v']:.4f} V at DC, the loop decks' nodeset")
