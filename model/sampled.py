# ============================================================================
# sampled.py                sampled loop in the time domain
# ============================================================================

import math
from types import SimpleNamespace

import numpy as np

from .blocks import Filter, Pump, Ring
from .lock import phase_error_s

COUNT_MODULUS = 32          # every divider cell by 2
CNT8_CYCLES   = 4           # ring cycles between cnt8 toggles
RELEASE_LAG   = 0.2e-9      # s, reference edge to the logic's release
GRID          = 17          # points a count-mode interval for cnt8 times
NEWTON_STEPS  = 30
FRACTION_BITS = 16

# ----------------------------------------------------------------------------
# Modulator
# ----------------------------------------------------------------------------

def mash11(n_int, fraction, start=0):
    """Moduli of a 16-bit MASH 1-1, one a divider cycle, from reset or a first accumulator value."""
    size = 1 << FRACTION_BITS
    acc1, acc2 = start, 0
    carry2_last = 0
    while True:
        sum1 = acc1 + fraction
        carry1, acc1 = divmod(sum1, size)
        sum2 = acc2 + acc1
        carry2, acc2 = divmod(sum2, size)
        yield n_int + carry1 + carry2 - carry2_last
        carry2_last = carry2


def split_channel(n):
    word = round(n * (1 << FRACTION_BITS))
    return word >> FRACTION_BITS, word & ((1 << FRACTION_BITS) - 1)


# ----------------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------------

class Loop:
    """PFD, pump, filter, ring and divider, advanced one reference period at a time.

    The ring phase is kept in cycles since the last divider edge, so that long
    runs keep their resolution.
    """

    def __init__(self, params, counts=None, vctrl=None, release_lag=None):
        self.params = params
        self.counts = counts
        self.ring = Ring(params)
        self.pump = Pump(params)
        self.filter = Filter(params)

        self.period_s = 1.0 / params["f_ref"]
        self.vdd = params["vdd"]
        self.divider_delay = params["delays"]["divider"]
        self.reset_delay = params["delays"]["pfd_reset"]
        self.release_lag = params["delays"].get("release", RELEASE_LAG) \
            if release_lag is None else release_lag

        middle = 0.5 * (params["taps"][0] + params["taps"][-1])
        self.v1 = self.v2 = middle if vctrl is None else vctrl
        self.ring_fraction = 0.0
        self.div_phase = 0.0
        self.div_count = COUNT_MODULUS
        self.div_held = True
        self.pfd_held = True
        self.up = self.dn = False
        self.reset_at = None
        self.pending = []
        self.modulator = None
        self.periods = 0

    # ------------------------------------------------------------------------
    # Interval of constant pump current
    # ------------------------------------------------------------------------

    def advance(self, band, current, preset, vset, dt):
        """(v1, v2, ring cycles) after dt, without committing."""
        if dt <= 0.0:
            return self.v1, self.v2, 0.0
        if preset:
            v1, v2, area = self.filter.preset(self.v1, self.v2, vset, current, dt)
        else:
            v1, v2, area = self.filter.run(self.v1, self.v2, current, dt)
        return v1, v2, self.ring.law(band, area / dt)[0] * dt

    def crossing(self, band, current, preset, vset, remaining, limit):
        """Time within limit at which the ring advances by remaining cycles."""
        t = min(remaining / self.ring.law(band, self.v2)[0], limit)
        for _ in range(NEWTON_STEPS):
            v1, v2, cycles = self.advance(band, current, preset, vset, t)
            rate = self.ring.law(band, v2)[0]
            step = (cycles - remaining) / rate
            t = min(max(t - step, 0.0), limit)
            if abs(step) < 1e-17:
                break
        return t

    def commit(self, v1, v2, cycles):
        self.v1 = min(max(v1, 0.0), self.vdd)
        self.v2 = min(max(v2, 0.0), self.vdd)
        self.ring_fraction = (self.ring_fraction + cycles) % 1.0
        if not self.div_held:
            self.div_phase += cycles

    def toggles(self, band, current, preset, vset, dt):
        """cnt8 toggle times over an interval, from its start."""
        start = self.div_phase
        first = math.floor(start / CNT8_CYCLES) + 1
        grid = np.linspace(0.0, dt, GRID)
        if preset:
            v2, area = self.filter.preset_array(self.v1, self.v2, vset, current, grid[1:])
        else:
            v2, area = self.filter.run_array(self.v1, self.v2, current, grid[1:])
        law = self.ring.law
        cycles = np.concatenate([[0.0], [law(band, a / t)[0] * t for a, t in zip(area, grid[1:])]])
        last = math.floor((start + cycles[-1]) / CNT8_CYCLES + 1e-12)
        if last < first:
            return []
        wanted = CNT8_CYCLES * np.arange(first, last + 1) - start
        return list(np.interp(wanted, cycles, grid))

    # ------------------------------------------------------------------------
    # One reference period
    # ------------------------------------------------------------------------

    def pump_current(self, trim, pump_en):
        if not pump_en or not (self.up or self.dn):
            return 0.0
        up, down = self.pump.up_down(trim, self.v2)
        return (up if self.up else 0.0) - (down if self.dn else 0.0)

    def next_modulus(self, modulus, count_mode):
        if count_mode:
            return COUNT_MODULUS
        if self.modulator is not None:
            return next(self.modulator)
        if modulus is None:
            raise ValueError("divider runs with no modulus")
        return modulus

    def period(self, band, trim, vset, preset=False, pump_en=True, pfd_rst=False,
               div_rst=False, count_mode=False, modulus=None):
        """Advance one reference period with the logic's outputs held over it."""
        T = self.period_s
        cnt8 = []
        div = []
        cycles_total = 0.0

        # PFD hold and release; the release edge itself is never compared
        ref_edge = not pfd_rst and not self.pfd_held
        self.pfd_held = pfd_rst
        if pfd_rst:
            self.up = self.dn = False
            self.reset_at = None

        # divider hold and release
        release = None
        if div_rst:
            self.div_held = True
            self.pending = []
        elif self.div_held:
            release = self.release_lag

        if ref_edge:
            self.up = True
            if self.dn and self.reset_at is None:
                self.reset_at = self.reset_delay

        t = 0.0
        while True:
            events = [e for e in self.pending if e < T]
            if self.reset_at is not None:
                events.append(self.reset_at)
            if release is not None:
                events.append(release)
            t_next = min(events + [T])

            current = self.pump_current(trim, pump_en)
            dt = t_next - t
            v1, v2, cycles = self.advance(band, current, preset, vset, dt)

            if not self.div_held and self.div_phase + cycles >= self.div_count:
                dt = self.crossing(band, current, preset, vset,
                                   self.div_count - self.div_phase, dt)
                v1, v2, cycles = self.advance(band, current, preset, vset, dt)
                if count_mode:
                    cnt8 += [t + x for x in self.toggles(band, current, preset, vset, dt)]
                self.commit(v1, v2, cycles)
                cycles_total += cycles
                t += dt

                # divider edge, snapped to a whole ring cycle
                self.ring_fraction = round(self.ring_fraction) % 1.0
                self.div_phase = 0.0
                self.div_count = self.next_modulus(modulus, count_mode)
                self.pending.append(t + self.divider_delay)
                continue

            if count_mode and not self.div_held:
                cnt8 += [t + x for x in self.toggles(band, current, preset, vset, dt)]
            self.commit(v1, v2, cycles)
            cycles_total += cycles
            t = t_next
            if t >= T:
                break

            # events at t
            if release is not None and t >= release:
                release = None
                self.div_held = False
                self.div_phase = self.ring_fraction
                self.div_count = self.next_modulus(modulus, count_mode)
            if self.reset_at is not None and t >= self.reset_at:
                self.reset_at = None
                self.up = self.dn = False
            for edge in [e for e in self.pending if e <= t]:
                self.pending.remove(edge)
                div.append(edge)
                if not self.pfd_held:
                    self.dn = True
                    if self.up and self.reset_at is None:
                        self.reset_at = t + self.reset_delay

        # carry the reset and late divider edges into the next period
        self.pending = [e - T for e in self.pending]
        if self.reset_at is not None:
            self.reset_at -= T
        self.periods += 1

        return SimpleNamespace(cnt8=cnt8, div=div, vctrl=self.v2,
                               frequency=self.ring.law(band, self.v2)[0],
                               cycles=cycles_total)

    # ------------------------------------------------------------------------
    # Locked start
    # ------------------------------------------------------------------------

    def start_locked(self, band, n, error_s=0.0, vctrl=None, plate=None):
        """Loop in lock on channel n, with the next divider edge error_s after the next reference edge.

        The present reference edge is treated as a release edge, so the PFD
        compares from the next one. C1's plate starts at vctrl unless given.
        """
        if vctrl is None:
            vctrl = self.ring.lock_voltage(band, n * self.params["f_ref"])
        self.v1 = vctrl if plate is None else plate
        self.v2 = vctrl
        n_int, fraction = split_channel(n)
        self.modulator = mash11(n_int, fraction) if fraction else None
        first = next(self.modulator) if self.modulator is not None else n_int

        frequency = self.ring.law(band, vctrl)[0]
        lead = self.period_s + error_s - self.divider_delay
        if lead <= 0.0:
            raise ValueError("phase step is too early for a locked start")
        self.div_held = False
        self.pfd_held = True
        self.up = self.dn = False
        self.reset_at = None
        self.pending = []
        self.div_count = first
        self.div_phase = first - frequency * lead
        self.ring_fraction = self.div_phase % 1.0
        return n_int


# ----------------------------------------------------------------------------
# Phase step
# ----------------------------------------------------------------------------

def phase_step_response(params, band, trim, n, step_s, cycles, vctrl_offset=0.0,
                        plate_offset=None):
    """PFD phase error (s) per reference cycle after a phase step from lock.

    vctrl and C1's plate start at the offsets from the band's lock voltage,
    the plate at vctrl's unless given.
    """
    loop = Loop(params)
    lock = loop.ring.lock_voltage(band, n * params["f_ref"])
    plate = None if plate_offset is None else lock + plate_offset
    n_int = loop.start_locked(band, n, step_s, lock + vctrl_offset, plate)

    T = loop.period_s
    ref = []
    div = []
    for k in range(cycles + 1):
        result = loop.period(band, trim, 0.0, modulus=n_int)
        if k > 0:
            ref.append(k * T)
        div += [k * T + t for t in result.div]

    div = np.array([t for t in div if t > 0.5 * T])[:cycles]
    if div.size < cycles:
        raise ValueError("divider lost edges during the phase step")
    return phase_error_s(np.array(ref), div)
