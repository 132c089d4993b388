#!/usr/bin/env python3
# ============================================================================
# logic.py                  logic bench around the model and reset test
# ============================================================================

import json
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(1, str(ROOT / "benches"))

from simulation import BenchError, children_cpu, report_cpu, run_command   # noqa: E402

SOURCES = ["rtl/pll_pkg.sv", "rtl/mash11.sv", "rtl/freq_counter.sv", "rtl/lock_detect.sv",
           "rtl/band_search.sv", "rtl/kv_cal.sv", "rtl/code_table.sv", "rtl/pll_seq.sv",
           "rtl/pll_ctrl.sv"]
RESET_TEST   = "tests/logic/reset_tb.sv"
BENCH_MODULE = "logic_bench"
UNKNOWN      = re.compile(r"^reset_unknown = (\d+)\s*$", re.M)


# ----------------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------------

def reset_test(setting, work):
    image = work / "reset_tb.vvp"
    run_command(setting, "reset_build",
                ["iverilog", "-g2012", "-Wall", "-s", "reset_tb", "-o", image, *SOURCES, RESET_TEST],
                work / "reset_build.log")
    text = run_command(setting, "reset_test", ["vvp", "-n", image], work / "reset_tb.log")
    found = UNKNOWN.findall(text)
    if len(found) != 1:
        raise BenchError(f"reset test printed no single reset_unknown, see {work / 'reset_tb.log'}")
    return int(found[0])


# ----------------------------------------------------------------------------
# cocotb bench
# ----------------------------------------------------------------------------
# cocotb's runner is given the project's sources and the bench module. The
# bench writes one result a case into a summary, which must exist and list
# every case, so a bench that stops early fails here.

def logic_bench(work):
    from cocotb_tools.runner import get_runner

    summary = work / "logic_summary.json"
    summary.unlink(missing_ok=True)

    runner = get_runner("icarus")
    runner.build(sources=[ROOT / s for s in SOURCES], hdl_toplevel="pll_ctrl",
                 build_dir=work / "sim_build", always=True, timescale=("1ps", "1ps"),
                 log_file=work / "logic_build.log")

    # The runner hands its own sys.path to the simulator's Python.
    sys.path.insert(0, str(ROOT / "tests" / "logic"))
    environment = {"LOGIC_ROOT": str(ROOT), "LOGIC_SUMMARY": str(summary)}
    if os.environ.get("LOGIC_ONLY"):
        environment["LOGIC_ONLY"] = os.environ["LOGIC_ONLY"]
    runner.test(test_module=BENCH_MODULE, hdl_toplevel="pll_ctrl", build_dir=work / "sim_build",
                test_dir=work, extra_env=environment, log_file=work / "logic_bench.log")

    if not summary.is_file():
        raise BenchError(f"the bench wrote no summary, see {work / 'logic_bench.log'}")
    results = json.loads(summary.read_text())
    if not results:
        raise BenchError("the bench ran no case")
    return results


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    setting = {"dir": work, "cpu": {}}

    # The runner starts the compiler and the simulator itself, so the bench's
    # run is counted as the CPU of the children waited for during it.
    try:
        unknown = reset_test(setting, work)
        before = children_cpu()
        results = logic_bench(work)
        setting["cpu"]["logic_bench"] = children_cpu() - before
    except (BenchError, OSError, ValueError, RuntimeError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    failed = [result for result in results if not result["passed"]]

    for result in results:
        verdict = "pass" if result["passed"] else "FAIL"
        print(f"case {result['case']}: {verdict}, {result['cycles']} reference cycles")
    for result in failed:
        print(f"failed case {result['case']}: {result['reason'].strip()}")

    report_cpu(setting)
    print(f"reset_unknown = {unknown}")
    print(f"failures = {len(failed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
