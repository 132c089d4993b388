# ============================================================================
# blocks.py                 ring, pump and filter laws of the loop
# ============================================================================

import math

import numpy as np
from scipy.interpolate import CubicSpline

FLOOR = 0.05        # least ring frequency outside the window, share of tap 0

# ----------------------------------------------------------------------------
# Ring
# ----------------------------------------------------------------------------

class Ring:
    """Frequency f(band, vctrl) through the nine taps of each band."""

    def __init__(self, params):
        self.taps = [float(v) for v in params["taps"]]
        self.drift = 0.0
        self.segments = []

        for row in params["ring"]["freq"]:
            spline = CubicSpline(self.taps, row, bc_type="not-a-knot")
            self.segments.append([tuple(float(c) for c in spline.c[:, i])
                                  for i in range(len(self.taps) - 1)])

    def law(self, band, v):
        """Ring frequency (Hz) and gain (Hz/V) at vctrl v."""
        taps = self.taps
        segments = self.segments[band]
        scale = 1.0 + self.drift

        if v <= taps[0]:
            a, b, c, d = segments[0]
            slope = c
            f = d + slope * (v - taps[0])
        elif v >= taps[-1]:
            a, b, c, d = segments[-1]
            x = taps[-1] - taps[-2]
            slope = (3.0 * a * x + 2.0 * b) * x + c
            f = ((a * x + b) * x + c) * x + d + slope * (v - taps[-1])
        else:
            i = min(int((v - taps[0]) / (taps[1] - taps[0])), len(segments) - 1)
            while i > 0 and v < taps[i]:
                i -= 1
            while i < len(segments) - 1 and v >= taps[i + 1]:
                i += 1
            a, b, c, d = segments[i]
            x = v - taps[i]
            return (((a * x + b) * x + c) * x + d) * scale, \
                   ((3.0 * a * x + 2.0 * b) * x + c) * scale

        floor = FLOOR * segments[0][3]
        if f < floor:
            return floor * scale, 0.0
        return f * scale, slope * scale

    def frequency(self, band, v):
        return self.law(band, v)[0]

    def gain(self, band, v):
        return self.law(band, v)[1]

    def lock_voltage(self, band, f_target):
        """vctrl (V) at which the band runs at f_target, by Newton from the window centre."""
        v = 0.5 * (self.taps[0] + self.taps[-1])
        for _ in range(60):
            f, k = self.law(band, v)
            if k == 0.0:
                break
            step = (f - f_target) / k
            v -= step
            if abs(step) < 1e-9:
                return v
        raise ValueError(f"band {band} does not reach {f_target / 1e9:.4f} GHz")


# ----------------------------------------------------------------------------
# Pump
# ----------------------------------------------------------------------------

class Pump:
    """Up and down currents against trim and vctrl."""

    def __init__(self, params):
        pump = params["pump"]
        self.icp = [float(i) for i in pump["icp"]]
        self.vctrl = [float(v) for v in pump["vctrl"]]
        self.factor = [float(f) for f in pump["factor"]]
        self.mismatch = float(pump["mismatch"])

    def scale(self, v):
        return float(np.interp(v, self.vctrl, self.factor))

    def current(self, trim, v):
        """Mean pump current (A) at trim and vctrl."""
        return self.icp[trim] * self.scale(v)

    def up_down(self, trim, v):
        mean = self.current(trim, v)
        return mean * (1.0 + 0.5 * self.mismatch), mean * (1.0 - 0.5 * self.mismatch)


# ----------------------------------------------------------------------------
# Filter
# ----------------------------------------------------------------------------

class Filter:
    """R1 in series with C1, C2 shunt, and the preset switches to vset.

    Each update is exact for a constant pump current over the interval.
    """

    def __init__(self, params):
        lpf = params["filter"]
        self.r1 = float(lpf["r1"])
        self.c1 = float(lpf["c1"])
        self.c2 = float(lpf["c2"])
        self.r_on = float(params["preset"]["r_on"])
        self.r_plate = float(params["preset"].get("r_plate", self.r_on))

        self.total = self.c1 + self.c2
        self.tau = self.r1 * self.c1 * self.c2 / self.total

        # preset: vctrl tied to vset through r_on, C1's plate through r_plate
        g1 = 1.0 / self.r1
        g_on = 1.0 / self.r_on
        g_plate = 1.0 / self.r_plate
        a = np.array([[-(g1 + g_plate) / self.c1, g1 / self.c1],
                      [g1 / self.c2, -(g1 + g_on) / self.c2]])
        rates, vectors = np.linalg.eig(a)
        self.preset_matrix = a
        self.preset_rates = [float(r) for r in rates.real]
        self.preset_vectors = [[float(x) for x in row] for row in vectors.real]
        self.preset_inverse = [[float(x) for x in row]
                               for row in np.linalg.inv(vectors.real)]

    # pump only

    def run(self, v1, v2, current, t):
        """(v1, v2, integral of v2) after t seconds of constant current."""
        c1, c2, total, tau = self.c1, self.c2, self.total, self.tau
        mean = (c1 * v1 + c2 * v2) / total
        d0 = v2 - v1
        d_end = current * self.r1 * c1 / total

        decay = math.exp(-t / tau)
        d = d_end + (d0 - d_end) * decay
        mean_t = mean + current * t / total

        area = mean * t + current * t * t / (2.0 * total) \
            + (c1 / total) * (d_end * t + (d0 - d_end) * tau * (1.0 - decay))
        return mean_t - (c2 / total) * d, mean_t + (c1 / total) * d, area

    def run_array(self, v1, v2, current, t):
        c1, c2, total, tau = self.c1, self.c2, self.total, self.tau
        mean = (c1 * v1 + c2 * v2) / total
        d0 = v2 - v1
        d_end = current * self.r1 * c1 / total
        decay = np.exp(-t / tau)
        d = d_end + (d0 - d_end) * decay
        return mean + current * t / total + (c1 / total) * d, \
            mean * t + current * t * t / (2.0 * total) \
            + (c1 / total) * (d_end * t + (d0 - d_end) * tau * (1.0 - decay))

    # preset

    def preset_end(self, vset, current):
        """Steady (v1, v2) with the switches closed."""
        g1 = 1.0 / self.r1
        g_on = 1.0 / self.r_on
        g_plate = 1.0 / self.r_plate

        # node equations: C1 plate and vctrl
        det = (g1 + g_plate) * (g1 + g_on) - g1 * g1
        b1 = g_plate * vset
        b2 = g_on * vset + current
        v1 = ((g1 + g_on) * b1 + g1 * b2) / det
        v2 = (g1 * b1 + (g1 + g_plate) * b2) / det
        return v1, v2

    def preset(self, v1, v2, vset, current, t):
        e1, e2 = self.preset_end(vset, current)
        w = self.preset_vectors
        u = self.preset_inverse
        k0 = u[0][0] * (v1 - e1) + u[0][1] * (v2 - e2)
        k1 = u[1][0] * (v1 - e1) + u[1][1] * (v2 - e2)
        r0, r1 = self.preset_rates
        x0 = math.exp(r0 * t)
        x1 = math.exp(r1 * t)
        v1_t = e1 + w[0][0] * k0 * x0 + w[0][1] * k1 * x1
        v2_t = e2 + w[1][0] * k0 * x0 + w[1][1] * k1 * x1
        area = e2 * t + w[1][0] * k0 * (x0 - 1.0) / r0 + w[1][1] * k1 * (x1 - 1.0) / r1
        return v1_t, v2_t, area

    def preset_array(self, v1, v2, vset, current, t):
        e1, e2 = self.preset_end(vset, current)
        w = self.preset_vectors
        u = self.preset_inverse
        k0 = u[0][0] * (v1 - e1) + u[0][1] * (v2 - e2)
        k1 = u[1][0] * (v1 - e1) + u[1][1] * (v2 - e2)
        r0, r1 = self.preset_rates
        x0 = np.exp(r0 * t)
        x1 = np.exp(r1 * t)
        return e2 + w[1][0] * k0 * x0 + w[1][1] * k1 * x1, \
            e2 * t + w[1][0] * k0 * (x0 - 1.0) / r0 + w[1][1] * k1 * (x1 - 1.0) / r1
