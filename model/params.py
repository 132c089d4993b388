# ============================================================================
# params.py                 parameter set of the loop at one corner
# ============================================================================

import json
import math
from pathlib import Path

BANDS = 32
TRIMS = 16
KINDS = ("vco", "pump_current", "input")


def fail(message):
    raise ValueError(f"parameter set: {message}")


def number(value, name, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        fail(f"{name} is not a number")
    if not math.isfinite(value):
        fail(f"{name} is not finite")
    if positive and value <= 0:
        fail(f"{name} must be positive")
    return float(value)


def numbers(values, name, length=None, positive=False):
    if not isinstance(values, list):
        fail(f"{name} is not a list")
    if length is not None and len(values) != length:
        fail(f"{name} has {len(values)} entries, {length} needed")
    return [number(v, f"{name}[{i}]", positive) for i, v in enumerate(values)]


def section(data, name, keys):
    if not isinstance(data, dict) or name not in data:
        fail(f"{name} is missing")
    part = data[name]
    if not isinstance(part, dict):
        fail(f"{name} is not an object")
    for key in keys:
        if key not in part:
            fail(f"{name}.{key} is missing")
    return part


def increasing(values, name):
    if any(b <= a for a, b in zip(values, values[1:])):
        fail(f"{name} is not strictly increasing")


# ----------------------------------------------------------------------------
# Loading
# ----------------------------------------------------------------------------

def load(source):
    """Checked parameter set from a JSON path or a dict."""
    if isinstance(source, dict):
        data = json.loads(json.dumps(source))
    else:
        path = Path(source)
        if not path.is_file():
            fail(f"{path} is missing")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            fail(f"{path} is not JSON ({error})")
    if not isinstance(data, dict):
        fail("top level is not an object")

    for key in ("corner", "vdd", "temp", "run", "source", "f_ref", "taps",
                "ring", "pump", "filter", "preset", "delays", "noise"):
        if key not in data:
            fail(f"{key} is missing")

    data["vdd"] = number(data["vdd"], "vdd", positive=True)
    data["temp"] = number(data["temp"], "temp")
    data["f_ref"] = number(data["f_ref"], "f_ref", positive=True)
    data["taps"] = numbers(data["taps"], "taps")
    if len(data["taps"]) < 2:
        fail("taps has fewer than two voltages")
    increasing(data["taps"], "taps")

    taps = len(data["taps"])
    ring = section(data, "ring", ("freq", "measured"))
    if not isinstance(ring["freq"], list) or len(ring["freq"]) != BANDS:
        fail(f"ring.freq must hold {BANDS} bands")
    ring["freq"] = [numbers(row, f"ring.freq[{band}]", taps, positive=True)
                    for band, row in enumerate(ring["freq"])]

    pump = section(data, "pump", ("icp", "vctrl", "factor", "mismatch"))
    pump["icp"] = numbers(pump["icp"], "pump.icp", TRIMS, positive=True)
    pump["vctrl"] = numbers(pump["vctrl"], "pump.vctrl")
    pump["factor"] = numbers(pump["factor"], "pump.factor", len(pump["vctrl"]))
    if not pump["vctrl"]:
        fail("pump.vctrl is empty")
    increasing(pump["vctrl"], "pump.vctrl")
    pump["mismatch"] = number(pump["mismatch"], "pump.mismatch")
    if abs(pump["mismatch"]) >= 1:
        fail("pump.mismatch must lie between -1 and 1")

    lpf = section(data, "filter", ("r1", "c1", "c2"))
    preset = section(data, "preset", ("r_on",))
    delays = section(data, "delays", ("divider", "pfd_reset"))
    for part, name in ((lpf, "filter"), (preset, "preset")):
        for key in part:
            part[key] = number(part[key], f"{name}.{key}", positive=True)
    for key in delays:
        delays[key] = number(delays[key], f"delays.{key}")
        if delays[key] < 0:
            fail(f"delays.{key} is negative")

    noise = section(data, "noise", ("sources",))
    if not isinstance(noise["sources"], list):
        fail("noise.sources is not a list")
    for i, source in enumerate(noise["sources"]):
        name = f"noise.sources[{i}]"
        for key in ("name", "kind", "freq", "psd"):
            if not isinstance(source, dict) or key not in source:
                fail(f"{name}.{key} is missing")
        if source["kind"] not in KINDS:
            fail(f"{name}.kind {source['kind']!r} is not one of {', '.join(KINDS)}")
        source["freq"] = numbers(source["freq"], f"{name}.freq", positive=True)
        source["psd"] = numbers(source["psd"], f"{name}.psd", len(source["freq"]))
        if not source["freq"]:
            fail(f"{name} is empty")
        increasing(source["freq"], f"{name}.freq")
        if any(p < 0 for p in source["psd"]):
            fail(f"{name}.psd is negative")

    return data
