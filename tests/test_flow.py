# ============================================================================
# test_flow.py              report parsing of the stock-flow bench
# ============================================================================

import pytest

from benches import flow

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 412.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0198] Complete detail routing.
[INFO ANT-0002] Found 2 net violations.
[INFO DRT-0199]   Number of violations = 0.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 1 pin violations.
"""

FINAL_LOG = """\
Design area 3564 um^2 46% utilization.
Cell type report:                       Count       Area
  Tap cell                                192      11.20
  Buffer                                  210      22.96
  Clock buffer                             58      10.53
  Timing Repair Buffer                    640      52.10
  Inverter                               5400     236.10
  Sequential cell                        2171     822.98
  Multi-Input combinational cell        21800    2310.40
  Total                                 30471    3466.27
Design area 3611 um^2 47% utilization.
"""

FINISH_REPORT = """\
==========================================================================
finish report_power
--------------------------------------------------------------------------
Corner: slow
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             3.10e-04   2.00e-05   1.00e-06   3.31e-04  40.0%
Combinational          3.00e-04   1.90e-04   6.00e-06   4.96e-04  60.0%
----------------------------------------------------------------
Total                  6.10e-04   2.10e-04   7.00e-06   8.27e-04 100.0%
                          73.8%      25.4%       0.8%
Corner: fast
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Total                  9.00e-04   3.00e-04   3.00e-05   1.23e-03 100.0%
"""


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_violations_take_the_last_pass():
    assert flow.violations(ROUTE_LOG) == (0, 1)


def test_slack_lines():
    text = "corner = slow\nsetup_ps = 212.40\nhold_ps = -3.5\n"
    assert flow.slack_ps(text) == (212.4, -3.5)


def test_area_takes_the_last_report():
    assert flow.area_um2(FINAL_LOG) == (3611.0, 47.0)


def test_cell_count_leaves_out_taps():
    assert flow.cell_count(FINAL_LOG) == 30471 - 192


def test_power_by_corner():
    assert flow.power_w(FINISH_REPORT, "slow") == pytest.approx(8.27e-4)
    assert flow.power_w(FINISH_REPORT, "fast") == pytest.approx(1.23e-3)


# ----------------------------------------------------------------------------
# Garbled reports
# ----------------------------------------------------------------------------

def test_route_log_without_antenna_check_fails():
    with pytest.raises(flow.BenchError, match="antenna"):
        flow.violations("[INFO DRT-0199]   Number of violations = 0.\n")


def test_route_log_without_count_fails():
    with pytest.raises(flow.BenchError, match="routing violation"):
        flow.violations("[INFO ANT-0002] Found 0 net violations.\n")


@pytest.mark.parametrize("text", ["setup_ps = 10.0\n", "setup_ps = nan\nhold_ps = 2\n", ""])
def test_missing_slack_fails(text):
    with pytest.raises(flow.BenchError, match="slack"):
        flow.slack_ps(text)


def test_garbled_cell_report_fails():
    with pytest.raises(flow.BenchError, match="total"):
        flow.cell_count("Cell type report:  Count  Area\n  Tap cell   12   1.0\n  Inverter   4\n")


def test_missing_area_fails():
    with pytest.raises(flow.BenchError, match="design area"):
        flow.area_um2("Design area unknown\n")


def test_garbled_power_fails():
    with pytest.raises(flow.BenchError, match="power"):
        flow.power_w(FINISH_REPORT.replace("8.27e-04", "-nan"), "slow")
    with pytest.raises(flow.BenchError, match="fast"):
        flow.power_w(FINISH_REPORT.split("Corner: fast")[0], "fast")
