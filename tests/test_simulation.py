# ============================================================================
# test_simulation.py        ngspice runs, printed values and CPU account
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(1, str(Path(__file__).resolve().parent.parent / "benches"))

import simulation                               # noqa: E402
from simulation import BenchError               # noqa: E402

SPIN  = "import time\nend = time.process_time() + 0.5\nwhile time.process_time() < end:\n    pass\n"
SLEEP = "import time\ntime.sleep(0.5)\n"

LOG = """\
Circuit: model bench bias and preset at DC
r1 = 1.000000e+03
c1 = 2.50e-12
  vset = .35
r1 = 1.25e3
tap_0 = 0.2500Note: no compatibility mode selected!
icp_ref_v = 0.22.1
Total analysis time (seconds) = 0.123
"""

DIVIDER = """\
tiny divider
v1 a 0 dc 1
r1 a b 1k
r2 b 0 3k
.control
op
let half = v(b)
echo "divided = $&half"
.endc
.end
"""

BROKEN = """\
tiny deck with a missing subcircuit
v1 a 0 dc 1
x1 a 0 nowhere
.control
op
.endc
.end
"""


def setting_in(folder):
    return {"dir": folder, "cpu": {}}


# ----------------------------------------------------------------------------
# Printed values
# ----------------------------------------------------------------------------

def test_values_of_a_known_log():
    values = simulation.values_of(LOG)
    assert values["r1"] == pytest.approx(1250.0)
    assert values["c1"] == pytest.approx(2.5e-12)
    assert values["vset"] == pytest.approx(0.35)
    assert "tap_0" not in values
    assert "icp_ref_v" not in values
    assert "Total" not in values


def test_needed_fails_on_a_garbled_or_missing_value():
    values = simulation.values_of(LOG)
    assert simulation.needed(values, ["c1", "r1"], "bias") == [2.5e-12, 1250.0]
    with pytest.raises(BenchError, match="tap_0"):
        simulation.needed(values, ["r1", "tap_0"], "bias")
    with pytest.raises(BenchError, match="tap_1"):
        simulation.needed(values, ["tap_1"], "bias")


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def write_waves(path, rows, stop):
    time = np.linspace(0.0, stop, rows)
    np.savetxt(path, np.column_stack([time, np.sin(time * 1e9)]), header="time v(out)",
               comments="")


def test_read_waves_known_columns(tmp_path):
    write_waves(tmp_path / "waves.txt", 200, 2e-9)
    waves = simulation.read_waves(tmp_path / "waves.txt", 2e-9)
    assert waves["time"][-1] == pytest.approx(2e-9)
    assert waves["v(out)"][100] == pytest.approx(np.sin(100 * 2e-9 / 199 * 1e9))


def test_read_waves_fails_on_a_short_or_missing_file(tmp_path):
    write_waves(tmp_path / "short.txt", 20, 2e-9)
    with pytest.raises(BenchError, match="no usable"):
        simulation.read_waves(tmp_path / "short.txt", 2e-9)
    write_waves(tmp_path / "early.txt", 200, 1e-9)
    with pytest.raises(BenchError, match="stops at"):
        simulation.read_waves(tmp_path / "early.txt", 2e-9)
    with pytest.raises(BenchError, match="not written"):
        simulation.read_waves(tmp_path / "none.txt", 2e-9)


# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------

def test_simulate_reads_a_printed_value(tmp_path):
    setting = setting_in(tmp_path)
    log = simulation.simulate(setting, "divider", DIVIDER)
    assert simulation.values_of(log)["divided"] == pytest.approx(0.75, rel=1e-6)
    assert (tmp_path / "divider.log").read_text() == log
    assert 0.0 <= setting["cpu"]["divider"] < 5.0


def test_simulate_raises_on_an_error(tmp_path):
    setting = setting_in(tmp_path)
    with pytest.raises(BenchError):
        simulation.simulate(setting, "broken", BROKEN)
    assert "broken" in setting["cpu"]


def test_corner_setting_needs_the_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(BenchError, match="SIGNOFF_CORNER"):
        simulation.corner_setting()


# ----------------------------------------------------------------------------
# CPU account
# ----------------------------------------------------------------------------

def test_child_cpu_counts_a_spinning_child_and_not_a_sleeping_one(tmp_path):
    with open(tmp_path / "spin.log", "w") as log:
        code, spun = simulation.child_cpu([sys.executable, "-c", SPIN], tmp_path, log, log)
    assert code == 0
    assert 0.3 <= spun < 2.0
    with open(tmp_path / "sleep.log", "w") as log:
        code, slept = simulation.child_cpu([sys.executable, "-c", SLEEP], tmp_path, log, log)
    assert code == 0
    assert slept < 0.15


def test_bench_account_holds_each_run(tmp_path):
    setting = setting_in(tmp_path)
    before = simulation.bench_cpu()
    simulation.run_command(setting, "spin", [sys.executable, "-c", SPIN], tmp_path / "spin.log")
    simulation.run_command(setting, "sleep", [sys.executable, "-c", SLEEP], tmp_path / "sleep.log")
    assert simulation.bench_cpu() - before >= 0.3
    assert setting["cpu"]["spin"] >= 0.3
    assert setting["cpu"]["sleep"] < 0.15

    lines = []
    simulation.report_cpu(setting, lines.append)
    assert lines[0].startswith("cpu: spin run ")
    assert lines[-1].startswith("cpu_s = ")
    assert float(lines[-1].split("=")[1]) >= setting["cpu"]["spin"]


def test_run_command_raises_on_a_failing_tool(tmp_path):
    setting = setting_in(tmp_path)
    with pytest.raises(BenchError, match="failed"):
        simulation.run_command(setting, "exit", [sys.executable, "-c", "raise SystemExit(3)"],
                               tmp_path / "exit.log")
