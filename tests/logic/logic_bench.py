# ============================================================================
# logic_bench.py            logic's loops closed around the loop model
# ============================================================================

import json
import os
import sys
import tomllib
import traceback
from collections import deque
from itertools import product
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

ROOT = Path(os.environ.get("LOGIC_ROOT", Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(ROOT))

from model import logic_rules                      # noqa: E402
from model import timing                           # noqa: E402
from model.plant import Plant                      # noqa: E402
from model.timing import cycle_counts              # noqa: E402

CASES_DIR  = ROOT / "tests" / "cases"
SUMMARY    = Path(os.environ.get("LOGIC_SUMMARY", "logic_summary.json"))
ONLY       = os.environ.get("LOGIC_ONLY", "")
TRACE      = os.environ.get("LOGIC_TRACE", "")
REF_PS     = 4000
F_REF      = 250e6
LAST_EDGE  = REF_PS - 5
DIV_HIGH   = 1000

# ----------------------------------------------------------------------------
# Registers
# ----------------------------------------------------------------------------

CONTROL, CHANNEL_INT, CHANNEL_FRAC, STATUS, STATE, CODE = 0x00, 0x01, 0x02, 0x03, 0x04, 0x05
TRIM_TARGET, KV_MIN, SEARCH_TAP, TABLE_INDEX = 0x06, 0x07, 0x08, 0x09
TABLE_CODE, TABLE_CENTRE, TABLE_LOW, TABLE_HIGH, LAST_COUNT = 0x0a, 0x0b, 0x0c, 0x0d, 0x0e
TABLE_MIDDLE = 0x0f

GO, FILL = 0x1, 0x2

LOCKED, BUSY, FILLING, FAILED = 1 << 0, 1 << 1, 1 << 2, 1 << 3
LOCK_DONE, FILL_DONE          = 1 << 4, 1 << 5
CAL_SIGN, CAL_SMALL           = 1 << 6, 1 << 7
UNREACHABLE, BAD_VALUE        = 1 << 8, 1 << 9
MODULUS_ERROR, DIVIDER_STALL  = 1 << 10, 1 << 11
FALLBACK, LOCK_LOST           = 1 << 12, 1 << 13
LOCK_TIMEOUT                  = 1 << 14
ERRORS = (CAL_SIGN | CAL_SMALL | UNREACHABLE | BAD_VALUE | MODULUS_ERROR |
          DIVIDER_STALL | FALLBACK | LOCK_LOST | LOCK_TIMEOUT)

STATE_SEARCH = 4

# ----------------------------------------------------------------------------
# Limits of the checks
# ----------------------------------------------------------------------------
# The cold-lock and relock limits are the specification's rows in reference
# cycles, from the write of go to the lock flag.

LIMITS = tomllib.loads((ROOT / "signoff" / "pll.limits.toml").read_text())


def row_cycles(name):
    rows = [row for row in LIMITS["spec"] if row["name"] == name]
    if len(rows) != 1 or rows[0].get("unit") != "us":
        raise RuntimeError(f"limits file has no single row {name} in us")
    return int(round(rows[0]["max"] * 1e-6 * F_REF))


COLD_LIMIT      = row_cycles("cold_lock")     # 1500
RELOCK_LIMIT    = row_cycles("relock")        # 375
FILL_LIMIT      = 25000    # 100 us
SETTLED_PPM     = 100
SETTLE_CYCLES   = 300      # after lock, before the frequency check
AVERAGE_CYCLES  = 256      # divider cycles of the frequency average
MODULI_CHECKED  = 8        # divider cycles after release
SPAN_ERROR      = 0.08     # span weights against the ring's local gain, model sets


def decode(p, ext):
    return 32 + p if ext else 16 + (p & 15)


def split(n):
    word = logic_rules.channel_word(n)
    return word >> 16, word & 0xFFFF


def params_of(name):
    return json.loads((CASES_DIR / f"logic_{name}.json").read_text())


class CaseFailure(Exception):
    pass


class Moduli:
    """The logic's moduli, one a divider edge, in the order that mash11 gave them.

    The plant takes one modulus a reference period, which gives two divider
    edges in one period the same modulus. The plant's divider draws from this
    queue instead. The queue keeps three values at release, of which the
    release takes one, so the divider runs two cycles behind the modulator
    and every value has been driven before the plant needs it. The lag shifts
    the sequence and leaves its sum as it is.
    """

    def __init__(self):
        self.queue = deque()
        self.used = []
        self.last = 32
        self.underruns = 0

    def push(self, modulus):
        self.queue.append(modulus)
        self.last = modulus

    def release(self):
        while len(self.queue) > 3:
            self.queue.popleft()
        self.used = []

    def __iter__(self):
        return self

    def __next__(self):
        if self.queue:
            value = self.queue.popleft()
        else:
            self.underruns += 1
            value = self.last
        self.used.append(value)
        return value


def check(condition, message):
    if not condition:
        raise CaseFailure(message)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

class Bench:

    def __init__(self, dut):
        self.dut = dut
        self.counts = cycle_counts()
        self.plant = None
        self.cycle = 0
        self.locked_seen = False
        self.states = set()
        self.edge_times = []
        self.released = None
        self.lock_cycle = None
        self.go_cycle = None
        self.moduli = Moduli()
        self.plant_error = None
        self.trace = []

    # ------------------------------------------------------------------------
    # Plant, one reference period a call
    # ------------------------------------------------------------------------

    async def drive(self):
        dut = self.dut
        cnt8 = 0
        div_rst_last = 0
        carried = []

        while True:
            await RisingEdge(dut.ref_clk)
            await ReadOnly()
            self.cycle += 1
            if self.plant is None:
                continue

            band, trim, tap = int(dut.band.value), int(dut.trim.value), int(dut.tap.value)
            preset, pump_en = int(dut.preset.value), int(dut.pump_en.value)
            pfd_rst, div_rst = int(dut.pfd_rst.value), int(dut.div_rst.value)
            count_mode = int(dut.count_mode.value)
            modulus = decode(int(dut.p.value), int(dut.ext.value))

            if int(dut.locked.value):
                self.locked_seen = True
                if self.lock_cycle is None and self.released is not None:
                    self.lock_cycle = self.cycle
            self.states.add(int(dut.sequencer.state.value))

            if div_rst_last and not div_rst:
                self.released = self.cycle
                self.lock_cycle = None
                self.moduli.release()
                self.edge_times = []
            div_rst_last = div_rst

            try:
                result = self.plant.cycle(band, trim, tap, preset, pump_en, pfd_rst,
                                          div_rst, count_mode, modulus)
            except ValueError as error:
                self.plant_error = f"plant refused the logic's outputs: {error}"
                self.plant = None
                continue

            if self.released is not None:
                self.edge_times += [self.cycle * REF_PS * 1e-12 + t for t in result.div]
            if TRACE:
                self.trace.append(f"{self.cycle} {int(dut.sequencer.state.value)} {band} {trim} "
                                  f"{tap} {preset}{pump_en}{pfd_rst}{div_rst}{count_mode} "
                                  f"{modulus} {len(result.cnt8)} {len(result.div)} "
                                  f"{result.vctrl:.4f} {result.frequency / 1e9:.5f}")
            if self.moduli.underruns:
                self.plant_error = "the divider needed a modulus before the logic gave it"

            # A divider fall that misses this period comes early in the next
            events = [(round(t * 1e12), "cnt8") for t in result.cnt8]
            events += [(t, "div_fall") for t in carried]
            carried = []
            for t in result.div:
                rise = min(round(t * 1e12), LAST_EDGE)
                events.append((rise, "div_rise"))
                if rise + DIV_HIGH < LAST_EDGE:
                    events.append((rise + DIV_HIGH, "div_fall"))
                else:
                    carried.append(rise + DIV_HIGH - REF_PS)
            events.sort()

            now = 0
            for time_ps, kind in events:
                time_ps = min(max(time_ps, 1), LAST_EDGE)
                if time_ps > now:
                    await Timer(time_ps - now, "ps")
                    now = time_ps
                if kind == "cnt8":
                    cnt8 ^= 1
                    dut.cnt8.value = cnt8
                elif kind == "div_rise":
                    dut.div_clk.value = 1
                    await Timer(1, "ps")
                    now += 1
                    self.moduli.push(decode(int(dut.p.value), int(dut.ext.value)))
                else:
                    dut.div_clk.value = 0

    # ------------------------------------------------------------------------
    # Register bus
    # ------------------------------------------------------------------------

    async def write(self, address, data):
        """Bus write; returns the cycle of the edge that takes it."""
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.bus_addr.value = address
        dut.bus_wdata.value = data
        dut.bus_we.value = 1
        await FallingEdge(dut.ref_clk)
        dut.bus_we.value = 0
        return self.cycle

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.bus_addr.value = address
        dut.bus_we.value = 0
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        value = int(dut.bus_rdata.value)
        await FallingEdge(dut.ref_clk)
        return value

    async def entry(self, band):
        await self.write(TABLE_INDEX, band)
        code = await self.read(TABLE_CODE)
        return {"valid": bool(code >> 15), "centre_valid": bool((code >> 14) & 1),
                "centre": await self.read(TABLE_CENTRE), "low": await self.read(TABLE_LOW),
                "middle": await self.read(TABLE_MIDDLE), "high": await self.read(TABLE_HIGH)}

    # ------------------------------------------------------------------------
    # Steps
    # ------------------------------------------------------------------------

    async def restart(self, set_name, drift=0.0):
        dut = self.dut
        self.plant = None
        dut.rst_n.value = 0
        for _ in range(4):
            await RisingEdge(dut.ref_clk)
        self.params = params_of(set_name)
        self.plant = Plant(self.params, self.counts, seed=1)
        self.moduli = Moduli()
        self.plant.loop.modulator = self.moduli
        if drift:
            self.plant.drift(drift)
        self.plant_error = None
        self.locked_seen = False
        self.states = set()
        self.edge_times = []
        self.released = None
        self.lock_cycle = None
        self.go_cycle = None
        await FallingEdge(dut.ref_clk)
        dut.rst_n.value = 1
        for _ in range(4):
            await RisingEdge(dut.ref_clk)

    async def wait_for(self, condition, limit):
        start = self.cycle
        while self.cycle - start < limit:
            await RisingEdge(self.dut.ref_clk)
            await ReadOnly()
            done = condition()
            await FallingEdge(self.dut.ref_clk)
            if self.plant_error:
                raise CaseFailure(self.plant_error)
            if done:
                return self.cycle - start
        return None

    def locked(self):
        return int(self.dut.locked.value) == 1

    def stopped(self):
        return int(self.dut.locked.value) == 1 or int(self.dut.sequencer.failed.value) == 1

    async def change(self, n, limit, fill=False):
        """Channel change; cycles from the write of go to lock or failure, or None."""
        n_int, frac = split(n)
        await self.write(CHANNEL_INT, n_int)
        await self.write(CHANNEL_FRAC, frac)
        self.states = set()
        self.released = None
        self.go_cycle = await self.write(CONTROL, GO | (FILL if fill else 0))
        await self.wait_for(lambda: not self.locked(), 8)
        if await self.wait_for(self.stopped, limit) is None:
            return None
        return self.cycle - self.go_cycle

    async def fill_and_relock(self):
        self.states = set()
        await self.write(CONTROL, FILL)
        await self.wait_for(lambda: not self.locked(), 8)
        return await self.wait_for(self.locked, FILL_LIMIT + RELOCK_LIMIT)

    async def settled_error_ppm(self, n):
        for _ in range(SETTLE_CYCLES):
            await RisingEdge(self.dut.ref_clk)
        # Ring cycles between two divider edges over the time between them
        last = len(self.edge_times) - 1
        first = last - AVERAGE_CYCLES
        if first < 0 or len(self.moduli.used) <= last:
            raise CaseFailure(f"{len(self.edge_times)} divider edges after release")
        cycles = sum(self.moduli.used[first + 1:last + 1])
        average = cycles / (self.edge_times[last] - self.edge_times[first])
        return (average / (n * F_REF) - 1) * 1e6

    async def status(self):
        return await self.read(STATUS)

    def expected(self, n):
        """Band, trim and tap triples that the rules give with every count one off either way."""
        ring = self.plant.loop.ring
        counts = self.counts
        codes = set()
        for band in logic_rules.choosable_bands(ring, n, counts, F_REF):
            centre, kv = logic_rules.ring_counts(ring, band, counts, F_REF)
            for errors in product((-1, 0, 1), repeat=4):
                shifted = tuple(k + e for k, e in zip(kv, errors[1:]))
                try:
                    tap = logic_rules.nearest_tap(shifted, n, counts)
                except ValueError:
                    continue
                trim = logic_rules.choose_trim(shifted, centre + errors[0], tap, counts)
                codes.add((band, trim, tap))
        return codes

    async def check_codes(self, n, what):
        """Band, trim and preset tap in use against the model's rules."""
        code = await self.read(CODE)
        used = (code & 31, (code >> 5) & 15, (code >> 9) & 15)
        codes = self.expected(n)
        check(used in codes, f"{what}: band, trim and tap {used}, the rules give {sorted(codes)}")
        return used

    def check_timing(self, release, what):
        """Release and lock flag against the package's cycle counts."""
        check(self.released is not None and self.go_cycle is not None, f"{what}: no release seen")
        taken = self.released - self.go_cycle
        check(taken == release, f"{what}: release {taken} cycles after the write, "
                                f"the package's counts give {release}")
        flag = timing.lock_flag_cycles(self.counts)
        check(self.lock_cycle is not None, f"{what}: no lock flag after the release")
        seen = self.lock_cycle - self.released
        check(abs(seen - flag) <= 1, f"{what}: lock flag {seen} cycles after the release, "
                                     f"the package's counts give {flag}")

    async def expect_lock(self, n, cycles, limit, what):
        check(cycles is not None, f"{what}: neither lock nor failure within {limit} cycles")
        check(self.locked(), f"{what}: sequence stopped in failure, status "
                             f"{await self.status():#06x}")
        check(cycles <= limit, f"{what}: lock flag {cycles} cycles after the write, limit {limit}")
        error = await self.settled_error_ppm(n)
        cocotb.log.info(f"{what}: locked {cycles} cycles after the write, settled {error:+.1f} ppm")
        check(abs(error) <= SETTLED_PPM, f"{what}: frequency {error:+.0f} ppm from N f_ref")
        status = await self.status()
        check(status & LOCKED, f"{what}: lock lost while settling, status {status:#06x}")
        await self.check_codes(n, what)
        return status

    def check_moduli(self, n, what):
        n_int, frac = split(n)
        first = self.moduli.used[:MODULI_CHECKED]
        check(len(first) == MODULI_CHECKED,
              f"{what}: {len(first)} divider cycles seen after release")
        allowed = {n_int} if frac == 0 else set(range(n_int - 1, n_int + 3))
        wrong = [m for m in first if m not in allowed]
        check(not wrong, f"{what}: moduli {first} after release, channel {n}")


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def release_of(bench):
    """Package count of the write-to-release cycles of the sequence that just ran."""
    if STATE_SEARCH in bench.states:
        return timing.search_release_cycles(bench.counts)
    return timing.change_release_cycles(bench.counts)


async def case_cold_lock(bench, set_name, n):
    await bench.restart(set_name)
    cycles = await bench.change(n, COLD_LIMIT)
    status = await bench.expect_lock(n, cycles, COLD_LIMIT, f"{set_name} N {n}")
    check(not status & ERRORS, f"status {status:#06x} carries an error")
    bench.check_timing(timing.cold_release_cycles(bench.counts), f"{set_name} N {n}")
    bench.check_moduli(n, f"{set_name} N {n}")
    cocotb.log.info(f"cold lock {set_name} N {n}: lock flag {cycles} cycles after the write")


async def case_stored_changes(bench):
    await bench.restart("tt")
    cycles = await bench.change(25.0, COLD_LIMIT)
    await bench.expect_lock(25.0, cycles, COLD_LIMIT, "start")

    cycles = await bench.fill_and_relock()
    check(cycles is not None, "table fill and relock did not end")
    status = await bench.status()
    check(status & FILL_DONE, f"no fill_done, status {status:#06x}")
    check(STATE_SEARCH not in bench.states, "relock after the fill searched")
    for band in range(32):
        entry = await bench.entry(band)
        check(entry["valid"] and entry["centre_valid"], f"band {band} left invalid by the fill")

    for n in (30.0, 20.5, 27.3, 22.7, 25.0):
        await bench.write(STATUS, 0xFFFF)
        cycles = await bench.change(n, RELOCK_LIMIT)
        status = await bench.expect_lock(n, cycles, RELOCK_LIMIT, f"change to {n}")
        check(STATE_SEARCH not in bench.states, f"change to {n} searched despite a stored code")
        check(not status & ERRORS, f"change to {n}: status {status:#06x}")
        bench.check_timing(timing.change_release_cycles(bench.counts), f"change to {n}")
        bench.check_moduli(n, f"change to {n}")
        cocotb.log.info(f"stored change to {n}: lock flag {cycles} cycles after the write")


async def case_stored_band(bench, set_name, first, second):
    """A change after a cold lock takes the band that the search would choose."""
    await bench.restart(set_name)
    cycles = await bench.change(first, COLD_LIMIT)
    await bench.expect_lock(first, cycles, COLD_LIMIT, f"{set_name} N {first}")
    await bench.write(STATUS, 0xFFFF)
    cycles = await bench.change(second, COLD_LIMIT)
    status = await bench.expect_lock(second, cycles, COLD_LIMIT, f"{set_name} {first} to {second}")
    check(not status & ERRORS, f"{first} to {second}: status {status:#06x}")
    bench.check_timing(release_of(bench), f"{set_name} {first} to {second}")
    how = "searched" if STATE_SEARCH in bench.states else "stored code"
    cocotb.log.info(f"{set_name} {first} to {second}: {how}, lock flag {cycles} cycles after the write")


async def case_end_band(bench, set_name, steps):
    """Channels next to an end band: each step gives a channel from the centre counts, its band
    and whether the change may use a stored code."""
    await bench.restart(set_name)
    ring = bench.plant.loop.ring
    middle = ring.taps[bench.counts["MIDDLE_TAP"]]
    centre = [logic_rules.both_edge_count(ring.frequency(b, middle),
                                          bench.counts["SEARCH_COUNT_CYCLES"], F_REF) / 16.0
              for b in range(32)]

    for index, (channel_of, band, stored) in enumerate(steps):
        n = round(channel_of(centre) * 65536) / 65536
        what = f"{set_name} N {n:.4f}"
        check(20.0 <= n <= 30.0, f"{what} outside the range")
        await bench.write(STATUS, 0xFFFF)
        limit = RELOCK_LIMIT if stored else COLD_LIMIT
        cycles = await bench.change(n, limit)
        await bench.expect_lock(n, cycles, limit, what)
        chosen = (await bench.read(CODE)) & 31
        check(chosen == band, f"{what}: band {chosen}, band {band} expected")
        searched = STATE_SEARCH in bench.states
        check(searched == (not stored) or index == 0,
              f"{what}: {'searched' if searched else 'used a stored code'}")
        bench.check_timing(timing.cold_release_cycles(bench.counts) if index == 0
                           else release_of(bench), what)


async def case_slip(bench):
    await bench.restart("tt")
    cycles = await bench.change(25.0, COLD_LIMIT)
    await bench.expect_lock(25.0, cycles, COLD_LIMIT, "lock")
    await bench.write(STATUS, 0xFFFF)
    bench.plant.drift(0.12)
    window = bench.counts["LOCK_WINDOW_CYCLES"]
    lost = await bench.wait_for(lambda: not bench.locked(), 2 * window)
    check(lost is not None, f"no loss of lock within {2 * window} cycles of a 12% step")
    status = await bench.status()
    check(status & LOCK_LOST, f"no lock_lost status, status {status:#06x}")


async def case_search_tap(bench):
    await bench.restart("tt")
    cycles = await bench.change(25.0, COLD_LIMIT)
    await bench.expect_lock(25.0, cycles, COLD_LIMIT, "lock")
    band = (await bench.read(CODE)) & 31
    check((await bench.entry(band))["centre_valid"], f"band {band} has no valid centre count")
    await bench.write(SEARCH_TAP, bench.counts["MIDDLE_TAP"])
    entry = await bench.entry(band)
    check(not entry["centre_valid"], f"band {band} kept its centre count after a search-tap write")
    check(entry["valid"], f"band {band} lost its Kv counts after a search-tap write")


async def case_modulator_lead(bench):
    await bench.restart("ss")
    cycles = await bench.change(30.0, COLD_LIMIT)
    await bench.expect_lock(30.0, cycles, COLD_LIMIT, "lock at 30.0")
    cycles = await bench.fill_and_relock()
    check(cycles is not None, "table fill and relock did not end")
    await bench.write(STATUS, 0xFFFF)
    cycles = await bench.change(20.5, RELOCK_LIMIT)
    status = await bench.expect_lock(20.5, cycles, RELOCK_LIMIT, "30.0 to 20.5")
    check(not status & MODULUS_ERROR, "modulus error at release")
    bench.check_timing(timing.change_release_cycles(bench.counts), "30.0 to 20.5")
    bench.check_moduli(20.5, "30.0 to 20.5")


async def case_change_before_fill(bench):
    await bench.restart("tt")
    cycles = await bench.change(21.0, COLD_LIMIT)
    await bench.expect_lock(21.0, cycles, COLD_LIMIT, "first channel")
    cycles = await bench.change(29.0, COLD_LIMIT)
    await bench.expect_lock(29.0, cycles, COLD_LIMIT, "change with an empty table")
    check(STATE_SEARCH in bench.states, "change to a band not in the table ran no search")

    # A change asked for during the fill waits for its end
    await bench.write(CONTROL, FILL)
    await bench.wait_for(lambda: int(bench.dut.sequencer.filling.value) == 1, 100)
    n_int, frac = split(23.5)
    await bench.write(CHANNEL_INT, n_int)
    await bench.write(CHANNEL_FRAC, frac)
    await bench.write(CONTROL, GO)
    check(int(bench.dut.sequencer.filling.value) == 1, "fill stopped by the change")
    cycles = await bench.wait_for(lambda: bench.locked(), FILL_LIMIT + RELOCK_LIMIT)
    check(cycles is not None, "no lock after the fill")
    status = await bench.status()
    check(status & FILL_DONE, "lock came before the fill ended")
    await bench.expect_lock(23.5, cycles, FILL_LIMIT, "change held during the fill")


async def case_drift_fallback(bench):
    await bench.restart("tt")
    n = 25.0
    cycles = await bench.change(n, COLD_LIMIT)
    await bench.expect_lock(n, cycles, COLD_LIMIT, "first lock")
    stale = (await bench.read(CODE)) & 31

    # Drift past the stored band's reach, even with vctrl at a rail
    cycles = await bench.change(21.0, COLD_LIMIT)
    await bench.expect_lock(21.0, cycles, COLD_LIMIT, "second channel")
    bench.plant.drift(-0.20)
    await bench.write(STATUS, 0xFFFF)
    cycles = await bench.change(n, 2 * COLD_LIMIT)
    await bench.expect_lock(n, cycles, 2 * COLD_LIMIT, "relock after the drift")
    status = await bench.status()
    check(status & FALLBACK, f"no fallback to the search, status {status:#06x}")
    check(STATE_SEARCH in bench.states, "no search after the failed relock")
    band = (await bench.read(CODE)) & 31
    check(band != stale, f"band {band} kept after the drift")
    entry = await bench.entry(band)
    centre = logic_rules.both_edge_count(
        bench.plant.loop.ring.frequency(band, bench.plant.loop.ring.taps[4]),
        bench.counts["SEARCH_COUNT_CYCLES"], F_REF)
    check(entry["valid"] and abs(entry["centre"] - centre) <= 2,
          f"entry of band {band} not rewritten ({entry}, centre {centre})")
    old = await bench.entry(stale)
    check(not old["valid"], f"stale band {stale} still valid")


async def case_neighbour_step(bench):
    await bench.restart("ss")
    ring = bench.plant.loop.ring
    middle = ring.taps[bench.counts["MIDDLE_TAP"]]

    # Band whose centre sits just under 7.5 GHz, target 0.3% above it
    band = min(b for b in range(32) if ring.frequency(b, middle) * 1.003 <= 7.5e9)
    n = round(ring.frequency(band, middle) * 1.003 / F_REF * 65536) / 65536
    cycles = await bench.change(n, COLD_LIMIT)
    await bench.expect_lock(n, cycles, COLD_LIMIT, f"N {n:.4f}")
    chosen = (await bench.read(CODE)) & 31
    check(chosen == band, f"band {chosen}, nearer centre is band {band}")


async def case_unreachable(bench):
    await bench.restart("gap")
    ring = bench.plant.loop.ring
    n = None
    for band in range(31):
        top = ring.frequency(band + 1, ring.taps[-1])
        bottom = ring.frequency(band, ring.taps[0])
        centre = 0.5 * (top + bottom)
        if bottom > top and 5.0e9 <= centre <= 7.5e9:
            n = round(centre / F_REF * 65536) / 65536
            break
    check(n is not None, "gap set has no gap between bands inside the range")
    cycles = await bench.change(n, COLD_LIMIT)
    check(cycles is not None, "sequence neither locked nor failed")
    status = await bench.status()
    check(status & UNREACHABLE, f"no unreachable status, status {status:#06x}")
    check(status & FAILED, "sequence not stopped")
    await bench.wait_for(lambda: False, 200)
    check(not bench.locked_seen, "lock declared on an unreachable channel")


async def case_calibration(bench, set_name, bit):
    await bench.restart(set_name)
    cycles = await bench.change(25.0, COLD_LIMIT)
    check(cycles is not None, "sequence neither locked nor failed")
    status = await bench.status()
    check(status & bit, f"no calibration failure, status {status:#06x}")
    check(status & FAILED, "sequence not stopped")
    await bench.wait_for(lambda: False, 200)
    check(not bench.locked_seen, "lock declared after a failed calibration")
    band = (await bench.read(CODE)) & 31
    entry = await bench.entry(band)
    check(not entry["valid"], f"band {band} written despite the failure")


async def case_gain_per_channel(bench):
    """Local gain times pump current over N at both ends of the range, within the rule's reach."""
    products = {}
    for n in (20.0, 30.0):
        await bench.restart("tt")
        cycles = await bench.change(n, COLD_LIMIT)
        await bench.expect_lock(n, cycles, COLD_LIMIT, f"N {n}")
        code = await bench.read(CODE)
        band, trim = code & 31, (code >> 5) & 15
        ring = bench.plant.loop.ring
        kv = ring.gain(band, ring.lock_voltage(band, n * F_REF))
        products[n] = (kv * bench.params["pump"]["icp"][trim] / n, trim)
    (low_product, low_trim), (high_product, high_trim) = products[20.0], products[30.0]
    reach = SPAN_ERROR + 1.0 / (24 + min(low_trim, high_trim))
    ratio = low_product / high_product
    check(abs(ratio - 1) <= reach, f"Kv Icp / N at N 20 over N 30 is {ratio:.4f}, "
                                   f"the span weights and one trim step reach {reach:.4f}")


async def case_bad_values(bench):
    await bench.restart("tt")
    cycles = await bench.change(25.0, COLD_LIMIT)
    await bench.expect_lock(25.0, cycles, COLD_LIMIT, "lock")
    writes = [(CHANNEL_INT, 19, CHANNEL_INT), (CHANNEL_INT, 31, CHANNEL_INT),
              (SEARCH_TAP, 9, SEARCH_TAP), (TRIM_TARGET, 0, TRIM_TARGET),
              (KV_MIN, 0, KV_MIN), (TABLE_INDEX, 32, TABLE_INDEX), (0x3F, 1, None),
              (CONTROL, 0x4, None)]
    for address, value, readback in writes:
        before = await bench.read(readback) if readback is not None else None
        await bench.write(STATUS, 0xFFFF)
        await bench.write(address, value)
        status = await bench.status()
        check(status & BAD_VALUE, f"write of {value} to {address:#04x} not refused")
        if readback is not None:
            check(await bench.read(readback) == before, f"register {address:#04x} changed")
    await bench.write(CHANNEL_INT, 30)
    await bench.write(CHANNEL_FRAC, 1)
    await bench.write(STATUS, 0xFFFF)
    await bench.write(CONTROL, GO)
    status = await bench.status()
    check(status & BAD_VALUE, "go with N above 30.0 not refused")
    await bench.wait_for(lambda: False, 100)
    check(status & LOCKED and bench.locked(), "refused writes broke the lock")


def cases():
    listed = []
    for set_name in ("tt", "ss", "ff"):
        for n in (20.0, 25.0, 30.0):
            listed.append((f"cold_lock_{set_name}_{n:g}",
                           lambda b, s=set_name, n=n: case_cold_lock(b, s, n)))
    listed += [
        ("stored_changes",       case_stored_changes),
        ("stored_band_ss",       lambda b: case_stored_band(b, "ss", 30.0, 29.3125)),
        ("stored_band_ff",       lambda b: case_stored_band(b, "ff", 21.0, 20.1797)),
        ("end_band_zero",        lambda b: case_end_band(b, "slow", [
            (lambda c: c[0] + 0.3,                      0, False),
            (lambda c: c[0] - 0.1 * (c[0] - c[1]),      0, True),
            (lambda c: 0.5 * (c[0] + c[1]),             1, False)])),
        ("end_band_top",         lambda b: case_end_band(b, "fast", [
            (lambda c: c[31] - 0.3,                     31, False),
            (lambda c: c[31] + 0.1 * (c[30] - c[31]),   31, True),
            (lambda c: c[30] - 0.1 * (c[30] - c[31]),   30, False)])),
        ("modulator_lead",       case_modulator_lead),
        ("change_before_fill",   case_change_before_fill),
        ("drift_fallback",       case_drift_fallback),
        ("neighbour_step",       case_neighbour_step),
        ("unreachable_band",     case_unreachable),
        ("calibration_reversed", lambda b: case_calibration(b, "reversed", CAL_SIGN)),
        ("calibration_weak",     lambda b: case_calibration(b, "weak", CAL_SMALL)),
        ("gain_per_channel",     case_gain_per_channel),
        ("lock_loss_on_slip",    case_slip),
        ("search_tap_clears",    case_search_tap),
        ("bad_values",           case_bad_values),
    ]
    return [case for case in listed if not ONLY or case[0] in ONLY.split(",")]


@cocotb.test()
async def logic_bench(dut):
    dut.rst_n.value = 0
    dut.cnt8.value = 0
    dut.div_clk.value = 0
    dut.bus_addr.value = 0
    dut.bus_wdata.value = 0
    dut.bus_we.value = 0
    cocotb.start_soon(Clock(dut.ref_clk, REF_PS, unit="ps").start())

    bench = Bench(dut)
    cocotb.start_soon(bench.drive())

    results = []
    for name, run in cases():
        start = bench.cycle
        try:
            await run(bench)
            results.append({"case": name, "passed": True, "cycles": bench.cycle - start})
        except CaseFailure as failure:
            results.append({"case": name, "passed": False, "reason": str(failure),
                            "cycles": bench.cycle - start})
        except Exception:
            results.append({"case": name, "passed": False,
                            "reason": traceback.format_exc(limit=3), "cycles": bench.cycle - start})
        cocotb.log.info(f"case {name}: {'pass' if results[-1]['passed'] else 'FAIL'} "
                        f"{results[-1].get('reason', '')}")

    SUMMARY.write_text(json.dumps(results, indent=1) + "\n")
    if TRACE:
        Path(TRACE).write_text("\n".join(bench.trace) + "\n")
