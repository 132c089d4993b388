#!/usr/bin/env python3
# ============================================================================
# crossings.py              results page of the corner crossing runs
# ============================================================================

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "pll.toml"

# name, title, process, supply (V), temperature (C), passive factor
CROSSINGS = [
    ("ss-cold",    "slow and cold",                        "ss", 0.665, -40, 1.2),
    ("ff-hot-low", "fast and hot at low supply",           "ff", 0.665, 125, 0.8),
    ("ff-rc-high", "passives 20% high on fast transistors", "ff", 0.735, -40, 1.2),
    ("ss-rc-low",  "passives 20% low on slow transistors",  "ss", 0.665, 125, 0.8),
]

# bench, block
BLOCKS = [
    ("ring",       "Ring oscillator"),
    ("div",        "Divider"),
    ("buf",        "Output buffer"),
    ("pump",       "Charge pump"),
    ("pfd",        "Phase detector"),
    ("mash_cosim", "Modulator co-simulation"),
    ("bias",       "Bias"),
]

WIRE_LOADS = (0.15e-15, 0.30e-15)
STATUSES   = ("met", "missed", "not measured")

FIGURE  = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)\s*$", re.M)
HEADER  = re.compile(r"^\* run at (\w+), ([\d.]+) V, (-?[\d.]+) C$")
PARAM   = re.compile(r"^\.param (\w+)=(\S+)$", re.M)
TEMP    = re.compile(r"^\.temp (\S+)$", re.M)
MODELS  = re.compile(r"^\.include \S*7nm_(\w+)\.pm$", re.M)


class CrossingError(Exception):
    pass


# ----------------------------------------------------------------------------
# Rows of the configuration
# ----------------------------------------------------------------------------

def config_rows(path=CONFIG):
    """Row name and figure for each row's description, over the included files.

    The runs' tables name a row by its description alone, and a row's figure
    can move to another bench between a run and this page, so only the name
    is taken from here.
    """
    rows = {}
    todo = [Path(path)]
    while todo:
        current = todo.pop()
        with open(current, "rb") as handle:
            data = tomllib.load(handle)
        if "include" in data:
            todo.append(current.parent.parent / data["include"])
        for row in data.get("spec", []):
            about = row.get("about", row["name"])
            if about in rows:
                raise CrossingError(f"two rows share the description {about!r}")
            rows[about] = (row["name"], row["figure"])
    return rows


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------

def read_table(path):
    """Rows of the sign-off command's table.md, as dictionaries."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2 or not lines[0].startswith("| Row | Limit | Worst |"):
        raise CrossingError(f"{path} is not a row table")
    heads = [cell.strip() for cell in lines[0].strip("|").split("|")]
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(heads):
            raise CrossingError(f"{path}: row of {len(cells)} cells, {len(heads)} expected: {line}")
        row = dict(zip(heads, cells))
        status = row["Status"]
        if not any(status.startswith(word) for word in STATUSES):
            raise CrossingError(f"{path}: unknown status {status!r}")
        rows.append(row)
    return rows


def run_folder(where):
    """Folder name of one run under spec/BENCH, from the table's place."""
    if not where:
        raise CrossingError("a row without a place has no run")
    return where.replace("=", "_").replace(" ", "_")


def check_deck(path, crossing):
    """Raise unless the deck ran at the crossing's process, supply, temperature and passives."""
    _, _, process, vdd, temp, factor = crossing
    text = Path(path).read_text()
    first = text.splitlines()[0] if text else ""
    header = HEADER.match(first)
    models = MODELS.search(text)
    temps = TEMP.findall(text)
    params = {}
    for name, value in PARAM.findall(text):
        if name in ("vdd", "rfactor", "cfactor", "cwire"):
            params.setdefault(name, value)
    if header is None or models is None or not temps or len(params) != 4:
        raise CrossingError(f"{path} does not state its corner")
    found = {"process": models.group(1).lower(), "header": header.group(1),
             "temp": float(temps[0]), "vdd": float(params["vdd"]),
             "rfactor": float(params["rfactor"]), "cfactor": float(params["cfactor"]),
             "cwire": float(params["cwire"])}
    wrong = []
    if found["process"] != process or found["header"] != process:
        wrong.append(f"process {found['process']}")
    if abs(found["temp"] - temp) > 1e-6:
        wrong.append(f"temperature {found['temp']:g} C")
    if abs(found["vdd"] - vdd) > 1e-6:
        wrong.append(f"supply {found['vdd']:g} V")
    for name in ("rfactor", "cfactor"):
        if abs(found[name] - factor) > 1e-6:
            wrong.append(f"{name} {found[name]:g}")
    if not any(abs(found["cwire"] - load) < 1e-20 for load in WIRE_LOADS):
        wrong.append(f"cwire {found['cwire']:g} F")
    if wrong:
        raise CrossingError(f"{path} ran at " + ", ".join(wrong) + f", not at {crossing[0]}")
    return found


def read_figures(path):
    """Figures that a run printed, the last value of each name."""
    text = Path(path).read_text(errors="replace")
    return {name: float(value) for name, value in FIGURE.findall(text)}


# ----------------------------------------------------------------------------
# Results of one bench at one crossing
# ----------------------------------------------------------------------------

def crossing_results(folder, bench, crossing, rows):
    """Rows of one bench at one crossing, or the printed figures where no row holds them."""
    folder = Path(folder)
    spec = folder / "spec"
    runs = sorted(path for path in (spec / bench).glob("*") if path.is_dir()) \
        if (spec / bench).is_dir() else []
    if not runs:
        raise CrossingError(f"{folder} holds no run of {bench}")

    # every run at the crossing, with its CPU time
    cpu, figures = {}, {}
    for run in runs:
        check_deck(run / "run.sp", crossing)
        figures[run.name] = read_figures(run / "run.log")
        cpu[run.name] = figures[run.name].get("cpu_s")

    results = []
    for row in read_table(spec / "table.md"):
        if row["Row"] not in rows:
            raise CrossingError(f"{spec / 'table.md'}: no row of the configuration reads "
                                f"{row['Row']!r}")
        name, figure = rows[row["Row"]]
        status = row["Status"]
        run = run_folder(row["Where"]) if row["Where"] else None
        if run is not None and run not in cpu:
            raise CrossingError(f"{spec / 'table.md'}: row {name} names run {run}, "
                                f"which is not in {spec / bench}")
        value = f"{row['Worst']} {row['Unit']}".strip() if row["Worst"] else "none"
        results.append({"row": name, "value": value,
                        "limit": f"{row['Limit']} {row['Unit']}".strip(),
                        "status": status, "run": f"{folder.name}/{run}" if run else folder.name,
                        "cpu": cpu.get(run)})

    # a bench that no row reads is shown by its printed figures
    if not results:
        for run in runs:
            for name, value in figures[run.name].items():
                if name == "cpu_s":
                    continue
                results.append({"row": "no row", "value": f"{bench}.{name} = {value:g}",
                                "limit": "none", "status": "no row",
                                "run": f"{folder.name}/{run.name}", "cpu": cpu[run.name]})
        if not results:
            raise CrossingError(f"{folder} printed no figure")
    return results


def missed(results):
    return [result for result in results
            if not result["status"].startswith("met") and result["status"] != "no row"]


# ----------------------------------------------------------------------------
# Page
# ----------------------------------------------------------------------------

def crossing_table():
    lines = ["| crossing | name | process | supply (V) | temperature (C) | rfactor and cfactor |",
             "| --- | --- | --- | --- | --- | --- |"]
    for name, title, process, vdd, temp, factor in CROSSINGS:
        lines.append(f"| {title} | {name} | {process} | {vdd:.3f} | {temp} | {factor:.1f} |")
    return lines


def block_table(results):
    lines = ["| crossing | row | value | limit | status | run | CPU (s) |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    for title, result in results:
        cpu = "not printed" if result["cpu"] is None else f"{result['cpu']:.1f}"
        if result["status"].startswith("not"):
            cpu = "none"
        lines.append(f"| {title} | {result['row']} | {result['value']} | {result['limit']} | "
                     f"{result['status']} | {result['run']} | {cpu} |")
    return lines


def page(prefix, rows):
    """Text of the results page and the list of rows that were not met or not run."""
    text = ["<!-- Generated by benches/crossings.py from the crossing run folders "
            f"({prefix}BENCH-CROSSING). Do not edit; run `make crossings`. -->",
            "",
            "# Corner crossings",
            "",
            "## 1 Crossings",
            "",
            "Each block's shortest testbench runs once at four crossings of process, supply,",
            "temperature and passives that the specification's ranges allow, outside CI.",
            "`make crossings` runs them as corners of a configuration that includes the",
            "sign-off configuration and adds the bias testbench. The wire load is 0.15 fF,",
            "and the rows with doubled wire loads run at 0.30 fF. The following table gives",
            "the crossings.",
            "",
            *crossing_table(),
            "",
            "## 2 Results",
            "",
            "Every figure comes from the schematic, as its status says. A run is named by its",
            "output folder and the run inside it, and its CPU time is the one that the",
            "testbench printed. A bench that no row reads is listed with its printed figures.",
            ""]
    open_items = []
    for section, (bench, block) in enumerate(BLOCKS, start=1):
        results = []
        for crossing in CROSSINGS:
            folder = Path(f"{prefix}{bench}-{crossing[0]}")
            if not folder.is_dir():
                open_items.append(f"{block} at {crossing[1]}: not run ({folder.name})")
                results.append((crossing[1], {"row": "not run", "value": "none",
                                              "limit": "none", "status": "not run",
                                              "run": folder.name, "cpu": None}))
                continue
            found = crossing_results(folder, bench, crossing, rows)
            silent = sorted({result["run"] for result in found
                             if result["cpu"] is None and not result["status"].startswith("not")})
            open_items += [f"{block} at {crossing[1]}: {run} printed no CPU time" for run in silent]
            if any(result["status"] == "no row" for result in found):
                open_items.append(f"{block} at {crossing[1]}: no row reads the {bench} testbench, "
                                  f"so its figures stand unjudged ({folder.name})")
            for result in missed(found):
                open_items.append(f"{block} at {crossing[1]}: {result['row']} {result['status']}, "
                                  f"{result['value']} against {result['limit']} "
                                  f"({result['run']})")
            results += [(crossing[1], result) for result in found]
        text += [f"### 2.{section} {block}", "",
                 f"The following table gives the {bench} testbench at each crossing.", "",
                 *block_table(results), ""]

    text += ["## 3 Rows not met", ""]
    if open_items:
        text += ["The following rows were not met, or their runs are missing or incomplete.",
                 "The failure notes of these blocks at their crossings give the causes and",
                 "the mends studied.", ""]
        text += [f"- {item}" for item in open_items]
    else:
        text += ["Every row was met at every crossing."]
    return "\n".join(text) + "\n", open_items


def main(argv=None):
    parser = argparse.ArgumentParser(description="results page of the corner crossing runs")
    parser.add_argument("--prefix", default="build/cross-",
                        help="start of each run folder's path, before BENCH-CROSSING")
    parser.add_argument("--config", default=str(CONFIG),
                        help="sign-off configuration that the runs were made with")
    parser.add_argument("--out", default="doc/corner_crossings.md")
    args = parser.parse_args(argv)
    try:
        text, open_items = page(args.prefix, config_rows(args.config))
    except (CrossingError, OSError, ValueError, KeyError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"crossings: wrote {args.out}")
    for item in open_items:
        print(f"crossings: {item}")
    return 1 if open_items else 0


if __name__ == "__main__":
    sys.exit(main())
