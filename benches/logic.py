#!/usr/bin/env python3
# ============================================================================
# logic.py                  logic bench around the model and reset test
# ============================================================================

import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

SOURCES = ["rtl/pll_pkg.sv", "rtl/mash11.sv", "rtl/freq_counter.sv", "rtl/lock_detect.sv",
           "rtl/band_search.sv", "rtl/kv_cal.sv", "rtl/code_table.sv", "rtl/pll_seq.sv",
           "rtl/pll_ctrl.sv"]
RESET_TEST   = "tests/logic/reset_tb.sv"
BENCH_MODULE = "logic_bench"
UNKNOWN      = re.compile(r"^reset_unknown = (\d+)\s*$", re.M)


class BenchError(Exception):
    pass


def run(command, log, env=None):
    with open(log, "w") as out:
        status = subprocess.run(command, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT,
                                env=env).returncode
    if status != 0:
        raise BenchError(f"{' '.join(map(str, command))} failed, see {log}")
    return Path(log).read_text()


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ----------------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------------

def reset_test(work):
    image = work / "reset_tb.vvp"
    run(["iverilog", "-g2012", "-Wall", "-s", "reset_tb", "-o", image, *SOURCES, RESET_TEST],
        work / "reset_build.log")
    text = run(["vvp", "-n", image], work / "reset_tb.log")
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
    started = time.process_time()

    try:
        unknown = reset_test(work)
        reset_cpu = child_cpu()
        results = logic_bench(work)
    except (BenchError, OSError, ValueError, RuntimeError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    bench_cpu = child_cpu() - reset_cpu + time.process_time() - started
    failed = [result for result in results if not result["passed"]]

    for result in results:
        verdict = "pass" if result["passed"] else "FAIL"
        print(f"case {result['case']}: {verdict}, {result['cycles']} reference cycles")
    for result in failed:
        print(f"failed case {result['case']}: {result['reason'].strip()}")

    print(f"cpu: reset test {reset_cpu:.1f} s")
    print(f"cpu: logic bench {bench_cpu:.1f} s")
    print(f"reset_unknown = {unknown}")
    print(f"failures = {len(failed)}")
    print(f"cpu_s = {reset_cpu + bench_cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
