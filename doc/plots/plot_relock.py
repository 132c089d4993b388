# ============================================================================
# plot_relock.py            model relock transient of the worst channel step
# ============================================================================

import io
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image
from PIL.PngImagePlugin import PngInfo

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import figures                                      # noqa: E402
from model.params import load                                  # noqa: E402
from model.timing import change_release_cycles, cycle_counts, lock_flag_cycles   # noqa: E402

CASE   = Path("tests/cases/logic_tt.json")
OUTPUT = Path("doc/plots/relock_transient.png")
LIMIT  = 1.5e-6             # relock row, s from the register write

# ----------------------------------------------------------------------------
# Worst relock of the parameter set
# ----------------------------------------------------------------------------
# figures.relock names the worst state but not its preset voltages, so the
# twelve starts of that state are run again and the slowest is kept.

params = load(ROOT / CASE)
counts = cycle_counts()
period = 1.0 / params["f_ref"]
taps   = counts["TAPS"]

rows = figures.small_signal(params, counts)
worst_s, case = figures.relock(params, counts, rows, taps)
if not np.isfinite(worst_s) or case is None or case[-1] == "unreachable":
    sys.exit(f"plot_relock: no finite relock in {CASE}: {case}")

n, band = case[0], case[1]
point = next(r for r in rows if r["n"] == n and r["band"] == band and "error" not in r)
half = 0.5 * figures.ladder_step(params, taps)
before = change_release_cycles(counts)

trials = []
for v_start in (params["taps"][0], params["taps"][-1]):
    for label, vset in figures.preset_voltages(params, point, half):
        for phase in (-1.0, 1.0):
            cycles, _ = figures.settle(params, counts, n, band, point["trim"], v_start, vset, phase)
            trials.append(((before + cycles) * period, v_start, label, vset, phase))
relock_s, v_start, label, vset, phase = max(trials, key=lambda trial: trial[0])
if abs(relock_s - worst_s) > 0.5 * period:
    sys.exit(f"plot_relock: rerun gives {relock_s * 1e6:.3f} us against {worst_s * 1e6:.3f} us")

# ----------------------------------------------------------------------------
# Error in each reference period from the final preset on
# ----------------------------------------------------------------------------

preset_start = before - counts["PRESET_CYCLES"]
release_s = before * period
flag_s = (before + lock_flag_cycles(counts)) * period
end_s = max(LIMIT, relock_s) + 0.1e-6

starts, errors = [], []
k = preset_start
for released, cycles, reference, _ in figures.settling_periods(
        params, counts, n, band, point["trim"], v_start, vset, phase):
    starts.append(k * period)
    errors.append((cycles - reference) / n * 1e6)
    k += 1
    if k * period >= end_s:
        break
starts = np.array(starts)
errors = np.array(errors)

# ----------------------------------------------------------------------------
# Figure
# ----------------------------------------------------------------------------

if isinstance(label, str):
    preset_text = f"the logic's own tap, {vset:.3f} V"
else:
    preset_text = f"{'above' if label > 0 else 'below'} the lock voltage by half a tap, {vset:.3f} V"

figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
axes.axvspan(0.0, preset_start * period * 1e6, color="grey", alpha=0.25,
             label="go, lookup and trim (not modelled)")
axes.axvspan(preset_start * period * 1e6, release_s * 1e6, color="tab:orange", alpha=0.2,
             label="final preset")
axes.axhspan(-figures.SETTLE_PPM, figures.SETTLE_PPM, color="tab:green", alpha=0.15,
             label=f"settled, within {figures.SETTLE_PPM:.0f} ppm")
axes.step(starts * 1e6, errors, where="post", color="tab:blue", lw=1.0,
          label="ring cycles in each reference period")
axes.axvline(relock_s * 1e6, color="tab:blue", ls="--", lw=0.9,
             label=f"relock {relock_s * 1e6:.3f} us")
axes.axvline(flag_s * 1e6, color="black", ls=":", lw=0.9,
             label=f"lock flag {flag_s * 1e6:.3f} us")
axes.axvline(LIMIT * 1e6, color="tab:red", lw=0.9, label=f"limit {LIMIT * 1e6:.1f} us")

axes.set_yscale("symlog", linthresh=figures.SETTLE_PPM)
axes.set_xlim(0.0, end_s * 1e6)
axes.set_xlabel("time from the register write (us)")
axes.set_ylabel("frequency error (ppm)")
axes.set_title(f"Model relock, N = {n:g} in band {band} ({params['corner']})", fontsize=10)
axes.grid(True, lw=0.3)
axes.legend(fontsize=7, loc="upper right")
figure.text(0.01, 0.01,
            f"Loop model, parameter set {CASE} (run {Path(params['run']).parts[1]}, "
            f"{params['source']}). Preset from {v_start:.3f} V, {preset_text}.\n"
            f"Worst of every channel and band from either end of the window. "
            f"Generated by doc/plots/plot_relock.py.",
            fontsize=6.5, va="bottom")
figure.tight_layout(rect=(0.0, 0.06, 1.0, 1.0))

# A 64-colour palette keeps the file small.
buffer = io.BytesIO()
figure.savefig(buffer, format="png")
buffer.seek(0)
info = PngInfo()
info.add_text("Description", f"generated by doc/plots/plot_relock.py from the loop model "
                             f"and {CASE}")
Image.open(buffer).convert("RGB").quantize(64).save(OUTPUT, optimize=True, pnginfo=info)
print(f"plot_relock: N = {n:g}, band {band}, preset from {v_start:.3f} V to {vset:.3f} V, "
      f"phase {phase:+.0f}, relock {relock_s * 1e6:.3f} us")
print(f"plot_relock: wrote {OUTPUT}")
