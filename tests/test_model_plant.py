# ============================================================================
# test_model_plant.py       plant for the logic bench, counts and lock
# ============================================================================

import numpy as np
import pytest

from model.plant import Plant
from model.timing import cycle_counts

from test_model_loop import ideal_set

PACKAGE = "tests/cases/model_pll_pkg.sv"


def plant_set():
    # the loop of the design, so that presets and lock take tens of cycles
    params = ideal_set()
    params["filter"] = {"r1": 6.4e3, "c1": 40e-12, "c2": 2.7e-12}
    params["preset"]["r_on"] = 300.0
    return params


@pytest.fixture
def plant():
    return Plant(plant_set(), cycle_counts(PACKAGE))


def count(plant, cycles, tap=4):
    toggles = 0
    for _ in range(cycles):
        toggles += len(plant.cycle(0, 8, tap, True, False, True, False, True, 32).cnt8)
    return toggles


def test_count_mode_counts_both_edges_of_f8(plant):
    count(plant, 16)
    # 7.5 GHz at the middle tap: f / 4 toggles a second, 480 in 64 cycles
    assert abs(count(plant, 64) - 480) <= 1


def test_count_follows_the_tap(plant):
    count(plant, 16, tap=8)
    # tap 8 is 98 mV up, 147 MHz faster at 1.5 GHz/V
    assert abs(count(plant, 64, tap=8) - (7.5e9 + 1.5e9 * 0.098) * 64 / 4 / 250e6) <= 1


def test_drift_moves_the_count(plant):
    count(plant, 16)
    plant.drift(0.05)
    count(plant, 16)
    assert abs(count(plant, 64) - 504) <= 1


def test_lock_from_preset(plant):
    for k in range(16):
        plant.cycle(0, 8, 3, True, False, k >= 12, k >= 12, False, 30)
    for _ in range(1500):
        result = plant.cycle(0, 8, 3, False, True, False, False, False, 30)
    assert result.frequency == pytest.approx(7.5e9, rel=1e-6)
    assert result.vctrl == pytest.approx(0.35, abs=1e-4)
    # the divider edge sits on a reference edge, at the start or end of the period
    assert len(result.div) == 1
    assert min(result.div[0], 4e-9 - result.div[0]) < 5e-12


def test_divider_edges_every_n_ring_periods(plant):
    for k in range(16):
        plant.cycle(0, 8, 4, True, False, True, k >= 12, False, 30)
    edges = []
    for k in range(10):
        result = plant.cycle(0, 8, 4, True, False, True, False, False, 30)
        edges += [4e-9 * k + t for t in result.div]
    assert np.diff(edges) == pytest.approx(30 / 7.5e9, rel=1e-9)


def test_bad_inputs_fail(plant):
    with pytest.raises(ValueError):
        plant.cycle(32, 8, 4, True, False, True, False, False, 30)
    with pytest.raises(ValueError):
        plant.cycle(0, 8, 9, True, False, True, False, False, 30)
    with pytest.raises(ValueError):
        plant.cycle(0, 8, 4, False, True, False, False, False, 70)
