#!/usr/bin/env python3
# ============================================================================
# flow.py                   routed logic: violations, slack, area and power
# ============================================================================

import math
import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(1, str(ROOT / "benches"))

from simulation import BenchError, report_cpu, run_command   # noqa: E402

DESIGN  = "asap7/pll_ctrl/base"
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}

ROUTE_VIOLATIONS = re.compile(r"Number of violations = (\d+)\.")
ANTENNA_NETS     = re.compile(r"\[INFO ANT-\d+\] Found (\d+) net violations\.")
SLACK            = re.compile(r"^(setup|hold)_ps = (-?\d+(?:\.\d+)?)\s*$", re.M)
DESIGN_AREA      = re.compile(r"^Design area ([\d.]+) um\^2 ([\d.]+)% utilization\.", re.M)
CELL_TYPE        = re.compile(r"^\s+(.+?)\s{2,}(\d+)\s+([\d.]+)\s*$")
POWER_TOTAL      = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%", re.M)

# Cells that hold no logic: fill, tap and the tie cells' neighbours are kept
# out of the cell count, and only the rows below add up to it.
LOGIC_TYPES = ["Buffer", "Clock buffer", "Timing Repair Buffer", "Inverter", "Clock inverter",
               "Timing Repair inverter", "Sequential cell", "Multi-Input combinational cell",
               "Tie cell", "Antenna cell"]


# ----------------------------------------------------------------------------
# Report parsing
# ----------------------------------------------------------------------------

def last_count(pattern, text, what):
    found = pattern.findall(text)
    if not found:
        raise BenchError(f"no {what} in the flow's log")
    return int(found[-1])


def violations(route_log):
    """Router DRC count after the last iteration, and nets that break the antenna rule."""
    return (last_count(ROUTE_VIOLATIONS, route_log, "routing violation count"),
            last_count(ANTENNA_NETS, route_log, "antenna check"))


def slack_ps(text):
    found = dict(SLACK.findall(text))
    missing = {"setup", "hold"} - found.keys()
    if missing:
        raise BenchError(f"the timing run printed no {' or '.join(sorted(missing))} slack")
    return float(found["setup"]), float(found["hold"])


def area_um2(text):
    found = DESIGN_AREA.findall(text)
    if not found:
        raise BenchError("no design area in the flow's report")
    return float(found[-1][0]), float(found[-1][1])


def cell_count(text):
    """Logic cells of the last report_cell_usage, fill and tap cells left out."""
    start = text.rfind("Cell type report:")
    if start < 0:
        raise BenchError("no cell usage in the flow's report")
    counts = {}
    for line in text[start:].splitlines()[1:]:
        match = CELL_TYPE.match(line)
        if not match:
            if counts:
                break
            continue
        counts[match.group(1)] = int(match.group(2))
    if "Total" not in counts:
        raise BenchError("the cell usage has no total")
    logic = sum(count for kind, count in counts.items() if kind in LOGIC_TYPES)
    if logic == 0:
        raise BenchError("the cell usage lists no logic cell")
    return logic


def power_w(text, corner):
    """Total power of one corner in the flow's final report."""
    start = text.find(f"Corner: {corner}")
    if start < 0:
        raise BenchError(f"no power at the {corner} corner in the flow's report")
    end = text.find("Corner:", start + 1)
    found = POWER_TOTAL.search(text[start:end if end > 0 else len(text)])
    if not found:
        raise BenchError(f"no total power at the {corner} corner in the flow's report")
    try:
        watts = float(found.group(4))
    except ValueError:
        watts = math.nan
    if not math.isfinite(watts) or watts <= 0:
        raise BenchError(f"power at the {corner} corner is not a positive number: {found.group(4)}")
    return watts


# ----------------------------------------------------------------------------
# Flow and timing runs
# ----------------------------------------------------------------------------

def flow_variable(setting, work, name):
    text = run_command(setting, f"print-{name}", [ROOT / "flow/run.sh", work, f"print-{name}"],
                       work / f"print-{name}.log")
    found = re.search(rf"^{name}[:=] (.*)$", text, re.M)
    if not found or not found.group(1).split():
        raise BenchError(f"the flow gave no {name}")
    return found.group(1).split()


def corner_slack(setting, work, results, corner):
    environment = dict(os.environ, FLOW_RESULTS=str(results), FLOW_RING_CORNER=corner,
                       FLOW_LIBS=" ".join(flow_variable(setting, work, CORNERS[corner])),
                       FLOW_REPORT=str(work / f"timing_{corner}.rpt"))
    text = run_command(setting, f"timing_{corner}",
                       ["openroad", "-no_init", "-no_splash", "-threads", "2", "-exit",
                        ROOT / "flow/timing.tcl"], work / f"timing_{corner}.log", env=environment)
    return slack_ps(text)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve() / "orfs"
    work.mkdir(parents=True, exist_ok=True)
    setting, wall = {"dir": work, "cpu": {}}, time.monotonic()

    try:
        run_command(setting, "flow", [ROOT / "flow/run.sh", work], work / "flow.log")
        results, logs, reports = (work / kind / DESIGN for kind in ("results", "logs", "reports"))
        route, antennas = violations((logs / "5_2_route.log").read_text())
        final = (logs / "6_report.log").read_text()
        area, utilisation = area_um2(final)
        cells = cell_count(final)
        finish = (reports / "6_finish.rpt").read_text()
        power = {corner: power_w(finish, corner) for corner in CORNERS}
        slack = {corner: corner_slack(setting, work, results, corner) for corner in CORNERS}
    except (BenchError, OSError, ValueError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1

    print(f"flow: routed design {results / '6_final.odb'}, parasitics {results / '6_final.spef'}")
    print("flow: slack from OpenSTA with one corner loaded at a time, 5% derate, ring clocks of that corner")
    print("flow: power from the flow's report at the slow ring's clocks, OpenSTA's default activity "
          "(inputs 0.1 a clock period, propagated)")
    print(f"routing_violations = {route}")
    print(f"antenna_violations = {antennas}")
    print(f"violations = {route + antennas}")
    for corner, (setup, hold) in slack.items():
        print(f"setup_{corner}_ns = {setup / 1000:.4f}")
        print(f"hold_{corner}_ns = {hold / 1000:.4f}")
        print(f"slack_{corner}_ns = {min(setup, hold) / 1000:.4f}")
    print(f"area_um2 = {area:.1f}")
    print(f"utilisation_pct = {utilisation:.1f}")
    print(f"cells = {cells}")
    for corner, watts in power.items():
        print(f"power_{corner}_mw = {watts * 1e3:.3f}")
    print(f"wall_s = {time.monotonic() - wall:.0f}")
    report_cpu(setting)
    return 0


if __name__ == "__main__":
    sys.exit(main())
