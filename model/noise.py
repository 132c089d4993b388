# ============================================================================
# noise.py                  phase noise by source and integrated jitter
# ============================================================================

import math

import numpy as np

BOLTZMANN = 1.380649e-23
F_LOW     = 10e3        # Hz, integration band
F_HIGH    = 100e6
POINTS    = 400


def offsets(low=F_LOW, high=F_HIGH, points=POINTS):
    return np.logspace(math.log10(low), math.log10(high), points)


def source_psd(source, f):
    """Source PSD at f, log-log interpolated and held flat beyond its ends."""
    freq = np.log(np.asarray(source["freq"], dtype=float))
    psd = np.asarray(source["psd"], dtype=float)
    if (psd <= 0).any():
        return np.interp(np.log(f), freq, psd)
    return np.exp(np.interp(np.log(f), freq, np.log(psd)))


def integrate(f, psd):
    """Integral of a single-sided PSD over f by trapezoids."""
    return float(np.trapezoid(psd, f))


def jitter_s(f, phase_psd, carrier):
    """rms jitter (s) of a single-sided phase PSD (rad^2/Hz) at the carrier."""
    return math.sqrt(integrate(f, phase_psd)) / (2.0 * math.pi * carrier)


# ----------------------------------------------------------------------------
# Output phase noise by source
# ----------------------------------------------------------------------------

def output_noise(params, loop, f, share):
    """Output phase PSD (rad^2/Hz at the ring) of each source through its transfer.

    share is the pump's conduction time per reference period over the period.
    """
    n = loop.n
    h = np.abs(loop.closed_loop(f)) ** 2
    e = np.abs(loop.error(f)) ** 2
    out = {}

    for source in params["noise"]["sources"]:
        psd = source_psd(source, f)
        if source["kind"] == "vco":
            contribution = psd * e
        elif source["kind"] == "input":
            contribution = psd * n * n * h
        else:
            # current noise referred to the PFD input through 2 pi / Icp
            contribution = psd * share * (2.0 * math.pi / loop.icp) ** 2 * n * n * h
        out[source["name"]] = out.get(source["name"], 0.0) + contribution

    # R1 thermal noise onto vctrl, then through the ring's gain and 1 - H
    lpf = params["filter"]
    series = lpf["c1"] * lpf["c2"] / (lpf["c1"] + lpf["c2"])
    divider = lpf["c1"] / (lpf["c1"] + lpf["c2"]) / np.abs(1.0 + 2j * np.pi * f * lpf["r1"] * series)
    thermal = 4.0 * BOLTZMANN * (params["temp"] + 273.15) * lpf["r1"]
    out["filter R1"] = thermal * divider ** 2 * (loop.kv / f) ** 2 * e
    return out


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def plot_phase_noise(path, f, breakdown, carrier, title):
    """PNG of the output phase noise (dBc/Hz) by source and in total."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    total = sum(breakdown.values())
    for name, psd in breakdown.items():
        axes.semilogx(f, 10.0 * np.log10(psd / 2.0), label=name)
    axes.semilogx(f, 10.0 * np.log10(total / 2.0), "k", linewidth=2.0,
                  label=f"total, {jitter_s(f, total, carrier) * 1e12:.2f} ps rms")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_evaluation(path, result, title="output phase noise by source (model estimate)"):
    """Phase-noise PNG of the worst integer channel from model.figures.evaluate."""
    details = result["details"]
    plot_phase_noise(path, details["noise_offsets"], details["noise_by_source"],
                     details["rj_carrier_hz"], title)
