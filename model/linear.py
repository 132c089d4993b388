# ============================================================================
# linear.py                 loop gain, bandwidth and phase margin
# ============================================================================

import math

import numpy as np

GRID_LOW  = 1e3         # Hz
GRID_HIGH = 1e9         # Hz
GRID_SIZE = 2000
BISECTION = 60


class LinearLoop:
    """Charge-pump loop linearised at one lock point.

    The PFD is taken as a continuous phase detector followed by a delay of
    half a reference period, which stands for the sampling.
    """

    def __init__(self, icp, kv, n, r1, c1, c2, f_ref):
        self.icp, self.kv, self.n = icp, kv, n
        self.r1, self.c1, self.c2 = r1, c1, c2
        self.delay = 0.5 / f_ref

    def impedance(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        series = self.c1 * self.c2 / (self.c1 + self.c2)
        return (1.0 + s * self.r1 * self.c1) / (s * (self.c1 + self.c2) * (1.0 + s * self.r1 * series))

    def open_loop(self, f):
        """Loop gain Icp Z(s) Kv / (s N) with the sampling delay."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return self.icp * self.impedance(f) * self.kv / (s * self.n) * np.exp(-s * self.delay)

    def closed_loop(self, f):
        """Reference to output phase, divided by N (1 at DC)."""
        gain = self.open_loop(f)
        return gain / (1.0 + gain)

    def error(self, f):
        """Ring to output phase, 1 - H."""
        return 1.0 / (1.0 + self.open_loop(f))

    # ------------------------------------------------------------------------
    # Figures
    # ------------------------------------------------------------------------

    def last_crossing(self, level_of, level):
        """Highest grid frequency where level_of falls through level, refined by bisection."""
        grid = np.logspace(math.log10(GRID_LOW), math.log10(GRID_HIGH), GRID_SIZE)
        above = level_of(grid) >= level
        if not above[0] or above[-1]:
            raise ValueError("loop gain has no crossing inside the grid")
        i = np.flatnonzero(above)[-1]
        low, high = grid[i], grid[i + 1]
        for _ in range(BISECTION):
            middle = math.sqrt(low * high)
            if level_of(middle) >= level:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    def bandwidth(self):
        """Closed-loop -3 dB frequency (Hz), above any peaking."""
        return self.last_crossing(lambda f: np.abs(self.closed_loop(f)), 1.0 / math.sqrt(2.0))

    def crossover(self):
        return self.last_crossing(lambda f: np.abs(self.open_loop(f)), 1.0)

    def phase_margin(self):
        """Phase margin (degrees) at the crossover, sampling delay included."""
        gain = self.open_loop(self.crossover())
        return 180.0 + math.degrees(np.angle(gain))

    def peaking_db(self):
        grid = np.logspace(4, 9, 1000)
        return 20.0 * math.log10(np.abs(self.closed_loop(grid)).max())


def loop_at(params, icp, kv, n):
    lpf = params["filter"]
    return LinearLoop(icp, kv, n, lpf["r1"], lpf["c1"], lpf["c2"], params["f_ref"])
