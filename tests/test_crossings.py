# ============================================================================
# test_crossings.py         results page of the corner crossing runs
# ============================================================================

import pytest

from benches import crossings

SS_COLD    = crossings.CROSSINGS[0]
FF_HOT_LOW = crossings.CROSSINGS[1]

ROWS = {"lowest frequency (schematic)":  ("range_low", "ring.fmin_ghz"),
        "highest frequency (schematic)": ("range_high", "ring.fmax_ghz"),
        "divisions (schematic)":         ("divider", "div.errors")}

HEAD = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
        "|---|---|---|---|---|---|---|---|\n")


def deck(process="ss", vdd=0.665, temp=-40.0, factor=1.2, cwire="1.5e-16"):
    return (f"* run at {process}, {vdd} V, {temp:g} C\n"
            f".include /opt/pdk/asap7/models/ngspice/7nm_{process.upper()}.pm\n"
            f".option seed=1\n.temp {temp}\n.param vdd={vdd}\n"
            f".param rfactor={factor}\n.param cfactor={factor}\n.param cwire={cwire}\n"
            ".include cells.spice\n.param vdd=0.7\n")


def ring_folder(tmp_path, lines, runs=("ss_temp_-40.0",), cpu=(134.7,), **corner):
    folder = tmp_path / "cross-ring-ss-cold"
    for run, seconds in zip(runs, cpu):
        path = folder / "spec" / "ring" / run
        path.mkdir(parents=True)
        (path / "run.sp").write_text(deck(**corner))
        (path / "run.log").write_text(f"fmin_ghz = 3.56\ncpu_s = 1.0\ncpu_s = {seconds}\n")
    (folder / "spec" / "table.md").write_text(HEAD + "".join(line + "\n" for line in lines))
    return folder


MET_LOW   = ("| lowest frequency (schematic) | at most 5 | 3.5602 | GHz | ss temp=-40.0 "
             "| 3.5602 | 3.5602 | met on the schematic |")
MISS_HIGH = ("| highest frequency (schematic) | at least 7.5 | 7.2 | GHz | ss temp=-40.0 "
             "| 7.2 | 7.2 | missed on the schematic |")


# ----------------------------------------------------------------------------
# Rows and their status
# ----------------------------------------------------------------------------

def test_rows_keep_their_status_and_run(tmp_path):
    folder = ring_folder(tmp_path, [MET_LOW, MISS_HIGH])
    results = crossings.crossing_results(folder, "ring", SS_COLD, ROWS)
    assert [r["row"] for r in results] == ["range_low", "range_high"]
    assert results[0]["value"] == "3.5602 GHz"
    assert results[0]["limit"] == "at most 5 GHz"
    assert results[1]["status"] == "missed on the schematic"
    assert results[0]["run"] == "cross-ring-ss-cold/ss_temp_-40.0"
    assert results[0]["cpu"] == pytest.approx(134.7)


@pytest.mark.parametrize("lines", [[MET_LOW, MISS_HIGH], [MISS_HIGH, MET_LOW]])
def test_a_miss_is_listed_in_either_order(tmp_path, lines):
    folder = ring_folder(tmp_path, lines)
    results = crossings.crossing_results(folder, "ring", SS_COLD, ROWS)
    assert [r["row"] for r in crossings.missed(results)] == ["range_high"]


def test_a_row_not_measured_is_listed(tmp_path):
    line = "| highest frequency (schematic) | at least 7.5 |  |  |  |  |  | not measured |"
    folder = ring_folder(tmp_path, [MET_LOW, line])
    results = crossings.crossing_results(folder, "ring", SS_COLD, ROWS)
    assert results[1]["value"] == "none"
    assert [r["row"] for r in crossings.missed(results)] == ["range_high"]


def test_doubled_load_run_is_found(tmp_path):
    line = ("| highest frequency (schematic) | at least 7.5 | 10.245 | GHz "
            "| ss cwire=3e-16 temp=-40.0 | 10.245 | 10.245 | met on the schematic |")
    folder = ring_folder(tmp_path, [MET_LOW, line],
                         runs=("ss_temp_-40.0", "ss_cwire_3e-16_temp_-40.0"), cpu=(100.0, 200.0))
    results = crossings.crossing_results(folder, "ring", SS_COLD, ROWS)
    assert [r["cpu"] for r in results] == [100.0, 200.0]


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_unknown_row_fails(tmp_path):
    line = MET_LOW.replace("lowest frequency", "least frequency")
    folder = ring_folder(tmp_path, [line])
    with pytest.raises(crossings.CrossingError, match="no row"):
        crossings.crossing_results(folder, "ring", SS_COLD, ROWS)


def test_garbled_table_fails(tmp_path):
    folder = ring_folder(tmp_path, [MET_LOW[:40]])
    with pytest.raises(crossings.CrossingError, match="cells"):
        crossings.crossing_results(folder, "ring", SS_COLD, ROWS)


def test_unknown_status_fails(tmp_path):
    folder = ring_folder(tmp_path, [MET_LOW.replace("met on", "passed on")])
    with pytest.raises(crossings.CrossingError, match="status"):
        crossings.crossing_results(folder, "ring", SS_COLD, ROWS)


def test_missing_cpu_is_listed(tmp_path):
    folder = ring_folder(tmp_path, [MET_LOW])
    (folder / "spec" / "ring" / "ss_temp_-40.0" / "run.log").write_text("fmin_ghz = 3.56\n")
    text, open_items = crossings.page(str(tmp_path / "cross-"), ROWS)
    assert "cross-ring-ss-cold/ss_temp_-40.0 printed no CPU time" in "\n".join(open_items)
    assert "| not printed |" in text


def test_missing_table_fails(tmp_path):
    folder = ring_folder(tmp_path, [MET_LOW])
    (folder / "spec" / "table.md").unlink()
    with pytest.raises(OSError):
        crossings.crossing_results(folder, "ring", SS_COLD, ROWS)


# ----------------------------------------------------------------------------
# Corner of each run
# ----------------------------------------------------------------------------

def test_run_at_the_crossing_passes(tmp_path):
    path = tmp_path / "run.sp"
    path.write_text(deck())
    found = crossings.check_deck(path, SS_COLD)
    assert (found["temp"], found["vdd"], found["rfactor"]) == (-40.0, 0.665, 1.2)


@pytest.mark.parametrize("corner, word", [
    ({"temp": 125.0}, "temperature"),
    ({"process": "ff"}, "process"),
    ({"vdd": 0.735}, "supply"),
    ({"factor": 0.8}, "rfactor"),
    ({"cwire": "4.5e-16"}, "cwire"),
])
def test_run_off_the_crossing_fails(tmp_path, corner, word):
    path = tmp_path / "run.sp"
    path.write_text(deck(**corner))
    with pytest.raises(crossings.CrossingError, match=word):
        crossings.check_deck(path, SS_COLD)


def test_hot_run_passes_only_the_hot_crossing(tmp_path):
    path = tmp_path / "run.sp"
    path.write_text(deck(process="ff", temp=125.0, factor=0.8))
    crossings.check_deck(path, FF_HOT_LOW)
    with pytest.raises(crossings.CrossingError):
        crossings.check_deck(path, SS_COLD)


def test_deck_without_corner_fails(tmp_path):
    path = tmp_path / "run.sp"
    path.write_text("* divider\n.include cells.spice\n")
    with pytest.raises(crossings.CrossingError, match="corner"):
        crossings.check_deck(path, SS_COLD)


# ----------------------------------------------------------------------------
# Page
# ----------------------------------------------------------------------------

def test_page_lists_runs_that_are_missing(tmp_path):
    ring_folder(tmp_path, [MET_LOW, MISS_HIGH])
    text, open_items = crossings.page(str(tmp_path / "cross-"), ROWS)
    assert text.startswith("<!-- Generated by benches/crossings.py")
    assert any("range_high missed" in item for item in open_items)
    assert any("Divider at slow and cold: not run" in item for item in open_items)
    assert "| slow and cold | range_low | 3.5602 GHz | at most 5 GHz | met on the schematic |" in text


def test_configuration_rows_are_read():
    rows = crossings.config_rows()
    assert rows["lowest frequency over bands and control window (schematic)"] == \
        ("range_low", "ring.fmin_ghz")
    assert any(name == "pfd_reset" for name, _ in rows.values())


def test_bench_without_rows_is_listed_unjudged(tmp_path):
    folder = ring_folder(tmp_path, [])
    results = crossings.crossing_results(folder, "ring", SS_COLD, ROWS)
    assert [r["value"] for r in results] == ["ring.fmin_ghz = 3.56"]
    text, open_items = crossings.page(str(tmp_path / "cross-"), ROWS)
    assert any("figures stand unjudged" in item for item in open_items)
