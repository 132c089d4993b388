# ============================================================================
# test_standin.py           phase-domain ring and divider stand-in in ngspice
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

from benches import loop_deck as deck
from model.lock import lock_error_ppm, period_spread_s, rising_edges

sys.path.insert(1, str(Path(__file__).resolve().parent.parent / "benches"))

from simulation import read_waves, simulate     # noqa: E402

ROOT     = Path(__file__).resolve().parent.parent
VDD      = 0.7          # V
BAND     = 7
RELEASE  = 2e-9         # s
LAW      = {"f0": 7.5e9, "v0": 0.35, "kvf": 0.6, "kq": 1.0, "fit_band": BAND, "delay": 70e-12}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(folder, laws, control=LAW["v0"], changes=(), periods=deck.CHECK_TIMED, reset=None):
    """Divided edges of each stand-in after release, from one ngspice run."""
    header = folder / "header.sp"
    header.write_text(f".param vdd={VDD} rfactor=1.0 cfactor=1.0 cwire=0.15f\n")
    stop = RELEASE + (periods + 1.5) / deck.F_REF
    text = deck.standin_deck(ROOT, header, laws, control, BAND, "waves.txt",
                             changes=changes, release=RELEASE, stop=stop, reset=reset)
    simulate({"dir": folder, "cpu": {}}, "standin", text)

    waves = read_waves(folder / "waves.txt", stop)
    edges = []
    for index in range(len(laws)):
        found = rising_edges(waves["time"], waves[f"v(div{index})"], VDD / 2)
        edges.append(found[found > RELEASE])
    return edges


def offset_ppm(edges):
    reference = edges[-1] - np.arange(edges.size)[::-1] / deck.F_REF
    return lock_error_ppm(reference, edges)


def moved(ppm):
    return dict(LAW, f0=LAW["f0"] * (1 + ppm * 1e-6))


# ----------------------------------------------------------------------------
# Held vctrl
# ----------------------------------------------------------------------------

def test_spread_and_offsets(tmp_path):
    edges = run(tmp_path, [LAW, moved(40.0), moved(-40.0)])
    assert period_spread_s(edges[0]) < 0.1e-12
    for found, ppm in zip(edges, (0.0, 40.0, -40.0)):
        assert found.size == deck.CHECK_TIMED + 1
        assert abs(offset_ppm(found) - ppm) < 1.0


def test_law_in_vctrl(tmp_path):
    step = 0.01
    edges, = run(tmp_path, [LAW], control=LAW["v0"] + step)
    expected = (LAW["kvf"] * step + LAW["kq"] * step ** 2) * 1e6
    assert abs(offset_ppm(edges) - expected) < 1.0


def test_first_edge_after_release(tmp_path):
    edges, = run(tmp_path, [LAW], periods=4)
    expected = RELEASE + deck.TARGET_N / LAW["f0"] + LAW["delay"]
    assert abs(edges[0] - expected) < 0.5e-12


def test_hold_in_running(tmp_path):
    # rst rises with out low, which raises out once, and falls after 6 ns
    period = deck.TARGET_N / LAW["f0"]
    first = RELEASE + period + LAW["delay"]
    hold, again = first + 2 * period + 2.5e-9, first + 2 * period + 8.5e-9
    reset = [(0.0, 1), (RELEASE, 0), (hold, 1), (again, 0)]
    edges, = run(tmp_path, [LAW], periods=6, reset=reset)

    held = edges[(edges > hold - 0.1e-9) & (edges < again + 0.1e-9)]
    assert held.size == 1 and held[0] - hold < 20e-12
    later = edges[edges > again]
    assert abs(later[0] - (again + period + LAW["delay"])) < 0.5e-12
    assert np.allclose(np.diff(later), period, rtol=0, atol=0.1e-12)


# ----------------------------------------------------------------------------
# Modulus registers
# ----------------------------------------------------------------------------

def test_modulus_pipeline(tmp_path):
    # words change 0.9 ns after edges 3 and 7, as the modulator's do, and
    # each sets the period from two edges later
    period = deck.TARGET_N / LAW["f0"]
    first = RELEASE + period + LAW["delay"]
    changes = [(first + 2 * period + 0.9e-9, 31), (first + 6 * period + 1.2e-9, 33)]
    edges, = run(tmp_path, [LAW], changes=changes, periods=10)

    moduli = np.diff(edges)[:9] * LAW["f0"]
    assert np.allclose(moduli, [30, 30, 30, 30, 31, 31, 31, 31, 33], rtol=0, atol=4e-3)


def test_garbled_modulus():
    with pytest.raises(ValueError, match="outside 16 to 63"):
        deck.standin_deck(ROOT, "header.sp", [LAW], LAW["v0"], BAND, "waves.txt",
                          changes=[(10e-9, 64)])
