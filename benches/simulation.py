# ============================================================================
# simulation.py             ngspice runs, printed values and CPU account
# ============================================================================

import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OSDI = "/opt/pdk/asap7/models/osdi/bsimcmg.osdi"
INIT = f"set num_threads=1\nosdi {OSDI}\n"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE  = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$", re.M)

LOG_ERROR = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|error:|simulation\(s\) aborted|interrupted due to error"
    r"|timestep too small|no such command|is not a valid .* line|undefined parameter"
    r"|unable to open|too (few|many) parameters|unknown subckt|could not find"
    r"|no such vector|cannot open|failed!", re.I | re.M)


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Corner
# ----------------------------------------------------------------------------

def corner_setting(names=("CORNER", "VDD", "TEMP", "DIR", "HEADER", "NETLIST")):
    """Corner and files of a command bench, from the sign-off environment."""
    missing = [f"SIGNOFF_{name}" for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    setting = {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}
    for name in ("header", "netlist"):
        if name in setting and not Path(setting[name]).is_file():
            raise BenchError(f"{setting[name]} does not exist")
    if "vdd" in setting:
        setting["vdd"] = float(setting["vdd"])
    setting["dir"] = Path(setting["dir"]).resolve()
    setting["dir"].mkdir(parents=True, exist_ok=True)
    setting["cpu"] = {}
    return setting


def print_netlists(files):
    """Each netlist file that the decks include, with its subcircuits."""
    for path in files:
        cells = re.findall(r"(?im)^\s*\.subckt\s+(\S+)", Path(path).read_text())
        print(f"netlist: {path} ({' '.join(cells) or 'no subcircuit'})")


# ----------------------------------------------------------------------------
# Simulator and tool runs
# ----------------------------------------------------------------------------

def child_cpu(command, cwd, stdout, stderr, env=None):
    """Run a command to its end and return its exit code and CPU seconds.

    The CPU time is the kernel's user and system time of the waited child,
    because ngspice's own analysis time is wall time where it runs with
    OpenMP.
    """
    process = subprocess.Popen(command, cwd=cwd, stdout=stdout, stderr=stderr,
                               stdin=subprocess.DEVNULL, env=env)
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def simulate(setting, name, text):
    """Run one deck in batch mode, one at a time, and return its log, or raise."""
    folder = Path(setting["dir"])
    init = folder / ".spiceinit"
    if not init.is_file() or init.read_text() != INIT:
        init.write_text(INIT)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(text)

    # ngspice buffers stdout but not stderr, so one shared file can take a
    # note from stderr in the middle of a printed value. The two streams are
    # caught apart and the log holds stderr after stdout.
    error_path = folder / f"{name}.stderr"
    with open(log_path, "w") as log, open(error_path, "w") as errors:
        code, seconds = child_cpu(["ngspice", "-b", deck_path.name], folder, log, errors)
    with open(log_path, "a") as log:
        log.write(error_path.read_text(errors="replace"))
    error_path.unlink()
    log_text = log_path.read_text(errors="replace")
    setting["cpu"][name] = setting["cpu"].get(name, 0.0) + seconds

    # ASAP7 can abort with exit code 0, so the log is read as well
    if code != 0:
        raise BenchError(f"ngspice exited with {code} on {deck_path}")
    faults = [line.strip() for line in log_text.splitlines() if LOG_ERROR.search(line)]
    if faults:
        raise BenchError(f"{log_path}: {faults[0]}")
    return log_text


def run_command(setting, name, command, log, cwd=ROOT, env=None):
    """Run a tool other than ngspice into one log, and return the log, or raise."""
    with open(log, "w") as out:
        code, seconds = child_cpu(command, cwd, out, subprocess.STDOUT, env)
    setting["cpu"][name] = setting["cpu"].get(name, 0.0) + seconds
    if code != 0:
        raise BenchError(f"{' '.join(map(str, command))} failed, see {log}")
    return Path(log).read_text(errors="replace")


# ----------------------------------------------------------------------------
# Printed values and waveforms
# ----------------------------------------------------------------------------

def values_of(log_text):
    """Every 'name = number' line of a log, the last one of each name."""
    return {key: float(value) for key, value in VALUE.findall(log_text)}


def needed(values, names, run):
    """The named values of a run, or raise for the first one missing."""
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{run} run printed no {missing[0]}")
    return [values[name] for name in names]


def read_waves(path, stop):
    """Columns of a wrdata file with a header row, which must reach stop."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names) or data.shape[0] < 100:
        raise BenchError(f"{path} holds no usable waveforms")
    if data[-1, 0] < stop * (1 - 1e-6):
        raise BenchError(f"{path} stops at {data[-1, 0]:.4g} s of {stop:.4g} s")
    return {name: data[:, index] for index, name in enumerate(names)}


# ----------------------------------------------------------------------------
# CPU account of the bench
# ----------------------------------------------------------------------------

def children_cpu():
    """User and system time of every child that this process waited for."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return children.ru_utime + children.ru_stime


def bench_cpu():
    """User and system time of this process and of every child it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    return own.ru_utime + own.ru_stime + children_cpu()


def report_cpu(setting, say=print):
    """Each run's CPU time, then the bench's whole account as cpu_s."""
    for name, seconds in setting["cpu"].items():
        say(f"cpu: {name} run {seconds:.1f} s")
    say(f"cpu: rest of the bench {bench_cpu() - sum(setting['cpu'].values()):.1f} s")
    say(f"cpu_s = {bench_cpu():.1f}")

