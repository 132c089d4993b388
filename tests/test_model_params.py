# ============================================================================
# test_model_params.py      parameter set and cycle counts, missing or garbled
# ============================================================================

import copy
import json
import math

import pytest

from model.params import load
from model.timing import cycle_counts

from test_model_loop import ideal_set

PACKAGE = "tests/cases/model_pll_pkg.sv"

# ----------------------------------------------------------------------------
# Parameter set
# ----------------------------------------------------------------------------

def test_good_set_loads(tmp_path):
    path = tmp_path / "set.json"
    path.write_text(json.dumps(ideal_set()))
    assert load(path)["filter"]["r1"] == 1e3
    assert load(ideal_set())["f_ref"] == 250e6


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        load(tmp_path / "none.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "set.json"
    path.write_text(json.dumps(ideal_set())[:-40])
    with pytest.raises(ValueError, match="not JSON"):
        load(path)


def edited(change):
    data = copy.deepcopy(ideal_set())
    change(data)
    return data


@pytest.mark.parametrize("change, message", [
    (lambda d: d.pop("pump"),                             "pump is missing"),
    (lambda d: d["filter"].pop("c2"),                     "filter.c2 is missing"),
    (lambda d: d["ring"]["freq"].pop(),                   "32 bands"),
    (lambda d: d["ring"]["freq"][5].pop(),                "ring.freq\\[5\\] has 8"),
    (lambda d: d["pump"]["icp"].append(1e-6),             "pump.icp has 17"),
    (lambda d: d["ring"]["freq"][3].__setitem__(2, math.nan), "not finite"),
    (lambda d: d["filter"].__setitem__("r1", "6.4k"),     "not a number"),
    (lambda d: d["filter"].__setitem__("c1", -1e-12),     "positive"),
    (lambda d: d["taps"].reverse(),                       "increasing"),
    (lambda d: d["noise"]["sources"].append({"name": "x", "kind": "thermal",
                                             "freq": [1.0], "psd": [1.0]}), "kind"),
    (lambda d: d["pump"].__setitem__("mismatch", 1.5),    "mismatch"),
])
def test_bad_set_fails(change, message):
    with pytest.raises(ValueError, match=message):
        load(edited(change))


# ----------------------------------------------------------------------------
# Cycle counts
# ----------------------------------------------------------------------------

def test_counts_read():
    counts = cycle_counts(PACKAGE)
    assert counts["PRESET_CYCLES"] == 16
    assert counts["KV_COUNT_CYCLES"] == 128
    assert counts["SPAN_HIGH_WEIGHTS"] == (0, 0, 0, 0, 16, 32, 32, 32, 32)
    assert counts["TAPS"] == 9


def test_missing_package_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        cycle_counts(tmp_path / "pll_pkg.sv")


def test_missing_count_fails(tmp_path):
    text = open(PACKAGE).read().replace("PRESET_CYCLES", "PRESET_CYCLE")
    path = tmp_path / "pll_pkg.sv"
    path.write_text(text)
    with pytest.raises(ValueError, match="PRESET_CYCLES"):
        cycle_counts(path)


def test_default_is_the_logic_package():
    from model import timing
    assert timing.PACKAGE.parts[-2:] == ("rtl", "pll_pkg.sv")


def test_figures_need_noise_sources():
    from model.figures import evaluate
    with pytest.raises(ValueError, match="noise sources"):
        evaluate(ideal_set(), cycle_counts(PACKAGE))
