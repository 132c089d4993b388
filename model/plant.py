# ============================================================================
# plant.py                  sampled loop driven by the logic, cycle by cycle
# ============================================================================

from types import SimpleNamespace

from .params import load
from .sampled import COUNT_MODULUS, Loop


class Plant:
    """The analog loop around the logic, one reference period a call."""

    def __init__(self, params, counts, seed=1):
        self.params = load(params)
        self.counts = counts
        self.seed = seed
        self.loop = Loop(self.params, counts)
        self.taps = self.params["taps"]

    def drift(self, fraction):
        """Every ring frequency times (1 + fraction), as after a temperature move."""
        self.loop.ring.drift = float(fraction)

    def cycle(self, band, trim, tap, preset, pump_en, pfd_rst, div_rst, count_mode, modulus):
        """Advance one reference period with the logic's outputs held over it."""
        if not 0 <= band < len(self.params["ring"]["freq"]):
            raise ValueError(f"band {band} is out of range")
        if not 0 <= trim < len(self.params["pump"]["icp"]):
            raise ValueError(f"trim {trim} is out of range")
        if not 0 <= tap < len(self.taps):
            raise ValueError(f"tap {tap} is out of range")
        if count_mode:
            modulus = COUNT_MODULUS
        elif not 16 <= modulus <= 63:
            raise ValueError(f"modulus {modulus} is outside the divider's range")

        result = self.loop.period(band, trim, self.taps[tap], preset=bool(preset),
                                  pump_en=bool(pump_en), pfd_rst=bool(pfd_rst),
                                  div_rst=bool(div_rst), count_mode=bool(count_mode),
                                  modulus=int(modulus))
        return SimpleNamespace(cnt8=result.cnt8, div=result.div,
                               vctrl=result.vctrl, frequency=result.frequency)
