# ============================================================================
# area.py                   block areas and net loads from the netlists
# ============================================================================

import math
import re
import sys
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
LEAVES   = ROOT / "build" / "xschem"
PARENTS  = (ROOT / "spice" / "vco.sp", ROOT / "spice" / "mmd.sp", ROOT / "spice" / "pll.sp")
TOP      = "pll"
SUPPLIES = {"vdd", "vss", "0"}

# ----------------------------------------------------------------------------
# Basis
# ----------------------------------------------------------------------------
# Lengths in um, areas in um2, capacitances in fF.

FIN_PITCH    = 0.027        # kit
GATE_PITCH   = 0.054        # kit, contacted gate pitch at the least length
LEAST_LENGTH = 0.020
ROW_FINS     = 12           # fins of one finger, the height of a device row
ROW_SPARE    = 4            # fin pitches of a row for gate contact, gate cut and well edge
BREAK_GATES  = 2            # gate pitches of the diffusion break at each device
ROUTING      = 2.0          # block area over the sum of its device areas
CAP_DENSITY  = 2.0          # fF/um2, finger capacitor in the lower metals
RES_SHEET    = 400.0        # ohm per square
RES_WIDTH    = 0.10
RES_PITCH    = 0.20
WIRE_FF_UM   = 0.19         # M2 to M4, 18 to 24 nm wide at 36 to 48 nm pitch

# Contact and local wire per fin, which the models leave out (cfs = cfd = 0).
# The figures are those of the kit's extracted INVx13 (low threshold, 78
# fins): 1.29 fF from the input to the rails, 0.372 fF from the output, and
# 0.91 fF between them.
GATE_LOCAL   = 1.29 / 78
DRAIN_LOCAL  = 0.372 / 78
GATE_DRAIN   = 0.91 / 78

# Nets that matter, by their names in the flattened loop
NETS = [
    # net          parameter     what it is
    ("xvco.ring1", "wire_ring",  "ring node 1"),
    ("xvco.ring2", "wire_ring",  "ring node 2"),
    ("xvco.ring3", "wire_ring",  "ring node 3"),
    ("ring",       "wire_out",   "ring output to the buffer and the first divider cell"),
    ("xmmd.f1",    "wire_cml",   "first divider cell output, true"),
    ("xmmd.f1b",   "wire_cml",   "first divider cell output, complement"),
    ("vctrl",      "wire_vctrl", "pump output, filter and ring control"),
]

BLOCKS = [
    # instance  name
    ("xvco",  "ring with bank and drive"),
    ("xmmd",  "divider"),
    ("xbuf",  "output buffer"),
    ("xpfd",  "phase detector"),
    ("xcp",   "charge pump"),
    ("xbias", "bias"),
    ("xlpf",  "loop filter"),
]

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?\d+(?:\.\d*)?(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

@dataclass
class Device:
    name: str
    kind: str                   # "n", "r" or "c"
    nodes: list
    length: float = 0.0         # um
    fins: int = 0
    value: float = 0.0          # ohm or F
    wire: bool = False          # a wire load of the schematic, {cwire}


@dataclass
class Cell:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)   # (name, nodes, cell)


def spice_value(text):
    """Number of a SPICE value, with the corner factors taken as one."""
    body = text.strip().strip("{}").lower()
    body = re.sub(r"\s*\*\s*(rfactor|cfactor)$", "", body)
    match = NUMBER.match(body)
    if match is None:
        raise ValueError(f"value {text!r} is not a number")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation without a line: {raw!r}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def settings(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def device(words, where):
    name = words[0]
    kind = name[0].lower()
    if kind == "n":
        if len(words) < 6:
            raise ValueError(f"{where}: transistor {name} has too few nodes")
        given = settings(words[6:])
        if "l" not in given or "nfin" not in given:
            raise ValueError(f"{where}: transistor {name} has no l or nfin")
        return Device(name, "n", words[1:5], length=spice_value(given["l"]) * 1e6,
                      fins=int(spice_value(given["nfin"])))
    if kind in "rc":
        if len(words) < 4:
            raise ValueError(f"{where}: {name} has no value")
        if kind == "c" and words[3].strip("{}").lower() == "cwire":
            return Device(name, kind, words[1:3], wire=True)
        return Device(name, kind, words[1:3], value=spice_value(words[3]))
    raise ValueError(f"{where}: element {name} is not read")


def read_cells(paths):
    """Every subcircuit of the files, leaves and parents alike."""
    cells = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise ValueError(f"netlist {path} is missing")
        current = None
        for line in logical_lines(path.read_text()):
            words = line.split()
            first = words[0].lower()
            if first == ".subckt":
                current = Cell(words[1], [w for w in words[2:] if "=" not in w])
                cells[current.name] = current
            elif first == ".ends":
                current = None
            elif first.startswith("."):
                continue
            elif current is None:
                raise ValueError(f"{path}: {words[0]} stands outside a subcircuit")
            elif first[0] == "x":
                nodes = [w for w in words[1:] if "=" not in w]
                current.instances.append((words[0], nodes[:-1], nodes[-1]))
            else:
                current.devices.append(device(words, path.name))
    return cells


def default_paths():
    return sorted(LEAVES.glob("*.spice")) + list(PARENTS)


# ----------------------------------------------------------------------------
# Flattening
# ----------------------------------------------------------------------------

@dataclass
class Placed:
    path: str                   # instance path of the leaf that holds it
    device: Device
    nodes: list                 # flattened net names


def flatten(cells, name, prefix="", mapping=None):
    """Devices of a cell with flattened net names, leaf instance paths kept."""
    if name not in cells:
        raise ValueError(f"subcircuit {name} is not in the netlists")
    cell = cells[name]
    mapping = mapping or {port: port for port in cell.ports}

    def net(node):
        if node in mapping:
            return mapping[node]
        if node.lower() in SUPPLIES:
            return node.lower()
        return f"{prefix}{node}" if prefix else node

    placed = [Placed(prefix.rstrip(".") or name, dev, [net(n) for n in dev.nodes])
              for dev in cell.devices]
    for instance, nodes, child in cell.instances:
        if child not in cells:
            raise ValueError(f"subcircuit {child} of {instance} is not in the netlists")
        ports = cells[child].ports
        if len(nodes) != len(ports):
            raise ValueError(f"{instance} has {len(nodes)} nodes, {child} has {len(ports)} ports")
        inner = f"{prefix}{instance.lower()}."
        placed += flatten(cells, child, inner, dict(zip(ports, (net(n) for n in nodes))))
    return placed


# ----------------------------------------------------------------------------
# Area
# ----------------------------------------------------------------------------

def gate_pitch(length):
    return GATE_PITCH + (length - LEAST_LENGTH)


def fingers(dev):
    return math.ceil(dev.fins / ROW_FINS)


def device_width(dev):
    return (fingers(dev) + BREAK_GATES) * gate_pitch(dev.length)


def device_area(dev):
    finger_fins = math.ceil(dev.fins / fingers(dev))
    return device_width(dev) * (finger_fins + ROW_SPARE) * FIN_PITCH


def passive_area(dev):
    if dev.kind == "r":
        return dev.value / RES_SHEET * RES_WIDTH * RES_PITCH
    if dev.kind == "c":
        return dev.value * 1e15 / CAP_DENSITY
    return 0.0


@dataclass
class Area:
    devices: int = 0
    fins: int = 0
    active: float = 0.0
    passive: float = 0.0

    @property
    def total(self):
        return ROUTING * self.active + self.passive

    def add(self, dev):
        if dev.kind == "n":
            self.devices += 1
            self.fins += dev.fins
            self.active += device_area(dev)
        else:
            self.passive += passive_area(dev)
        return self


def area_of(placed):
    total = Area()
    for item in placed:
        total.add(item.device)
    return total


def leaf_areas(placed):
    """Area of every leaf instance, by its path."""
    areas = {}
    for item in placed:
        areas.setdefault(item.path, Area()).add(item.device)
    return areas


def under(placed, prefix):
    return [item for item in placed if item.path == prefix or item.path.startswith(prefix + ".")]


# ----------------------------------------------------------------------------
# Net loads
# ----------------------------------------------------------------------------

@dataclass
class Load:
    gate_fins: int = 0
    drain_fins: int = 0
    source_fins: int = 0
    strap: float = 0.0          # um along the devices' rows
    spine: float = 0.0          # um across the leaf instances touched
    leaves: tuple = ()

    @property
    def length(self):
        return self.strap + self.spine

    @property
    def routed(self):
        return WIRE_FF_UM * self.length

    @property
    def local(self):
        # Each gate-to-drain coupling counts as ground on both of its nets.
        return ((GATE_LOCAL + GATE_DRAIN) * self.gate_fins
                + (DRAIN_LOCAL + GATE_DRAIN) * self.drain_fins
                + DRAIN_LOCAL * self.source_fins)

    @property
    def total(self):
        return self.routed + self.local


def net_load(placed, net, areas=None):
    """Routed and local capacitance of one net of the flattened netlist."""
    areas = areas or leaf_areas(placed)
    load, touched = Load(), set()
    for item in placed:
        if net not in item.nodes:
            continue
        touched.add(item.path)
        dev = item.device
        if dev.kind != "n":
            continue
        drain, gate, source, _ = item.nodes
        terminals = [drain == net, gate == net, source == net]
        load.drain_fins += dev.fins * terminals[0]
        load.gate_fins += dev.fins * terminals[1]
        load.source_fins += dev.fins * terminals[2] * (not terminals[0])
        load.strap += device_width(dev)
    if not touched:
        raise ValueError(f"net {net} touches no device")
    load.spine = math.sqrt(sum(areas[path].total for path in touched))
    load.leaves = tuple(sorted(touched))
    return load


def local_nets(placed, path):
    """Internal nets of one leaf instance, those that leave it excluded."""
    inside = [item for item in placed if item.path == path]
    outside = {net for item in placed if item.path != path for net in item.nodes}
    nets = {net for item in inside for net in item.nodes if item.device.kind == "n"}
    return sorted(net for net in nets if net not in outside and net not in SUPPLIES)


def mean_local_load(placed, path, areas):
    nets = local_nets(placed, path)
    if not nets:
        return 0.0, 0
    inside = [item for item in placed if item.path == path]
    return sum(net_load(inside, net, areas).total for net in nets) / len(nets), len(nets)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "| " + " | ".join("---" for _ in header) + " |"]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def paragraph(*sentences):
    return textwrap.wrap(" ".join(sentences), 78) + [""]


def block_rows(cells, placed, areas):
    rows, whole = [], Area()
    for prefix, name in BLOCKS:
        block = area_of(under(placed, prefix))
        for item in under(placed, prefix):
            whole.add(item.device)
        rows.append([name, block.devices, block.fins, f"{block.active:.1f}",
                     f"{block.passive:.1f}", f"{block.total:.1f}"])
    rows.append(["all analog blocks", whole.devices, whole.fins, f"{whole.active:.1f}",
                 f"{whole.passive:.1f}", f"{whole.total:.1f}"])
    return rows


def cell_rows(cells, areas):
    rows = []
    for prefix in ("xvco", "xmmd"):
        kinds = {}
        for instance, _, child in cells[cell_of(cells, prefix)].instances:
            kinds.setdefault(child, []).append(f"{prefix}.{instance.lower()}")
        for child, paths in kinds.items():
            one = areas[paths[0]]
            rows.append([child, len(paths), one.devices, one.fins, f"{one.total:.2f}",
                         f"{one.total * len(paths):.1f}"])
    return rows


def net_rows(placed, areas):
    rows = []
    for net, parameter, what in NETS:
        load = net_load(placed, net, areas)
        rows.append([f"`{net}`", what, load.gate_fins, load.drain_fins + load.source_fins,
                     f"{load.length:.1f}", f"{load.routed:.2f}", f"{load.local:.2f}",
                     f"{load.total:.2f}", f"`{parameter}`"])
    return rows


def local_rows(cells, placed, areas):
    rows, seen = [], set()
    for path in sorted(areas):
        child = cell_of(cells, path)
        if child in seen:
            continue
        seen.add(child)
        mean, count = mean_local_load(placed, path, areas)
        if count:
            rows.append([child, count, f"{mean:.2f}"])
    return rows


def report(cells):
    placed = flatten(cells, TOP)
    areas = leaf_areas(placed)
    lines = ["<!-- Generated by make area from the netlists. Edit the generator, not this file. -->",
             "", "# Area and wire-load estimate", "", "## 1 Basis", ""]
    lines += paragraph(
        "Every figure here is an estimate from the schematic netlists, since no layout has been "
        "drawn.",
        f"Each transistor is drawn as fingers of at most {ROW_FINS} fins, side by side in one row.",
        f"A finger takes one gate pitch, which is {GATE_PITCH * 1e3:.0f} nm at the least length "
        f"and grows by the length above it.",
        f"Each device adds {BREAK_GATES} gate pitches of diffusion break, and a row is as tall as "
        f"its fins plus {ROW_SPARE} fin pitches of {FIN_PITCH * 1e3:.0f} nm for the gate contact, "
        f"the gate cut and the well edge.")
    lines += paragraph(
        f"A block takes {ROUTING:g} times the sum of its device areas, for routing, wells and "
        f"taps, and adds its resistors and capacitors.",
        f"The kit has neither, so a resistor is taken as a strip of {RES_SHEET:.0f} ohm per "
        f"square, {RES_WIDTH * 1e3:.0f} nm wide at a {RES_PITCH * 1e3:.0f} nm pitch, and a "
        f"capacitor as a finger capacitor in the lower metals at {CAP_DENSITY:g} fF/um2.")
    lines += paragraph(
        f"Routed wire is taken at {WIRE_FF_UM:g} fF/um, the largest value of M2 to M4 in the "
        f"layer parasitics of the OpenROAD flow's ASAP7 platform (0.154 to 0.189 fF/um).",
        "The kit's design rule manual draws those layers 18 nm wide on a 36 nm pitch (M1 to M3) "
        "and 24 nm wide on a 48 nm pitch (M4 and M5).",
        "A net runs along the row of every device that it touches, and once across a square "
        "that holds every leaf instance that it touches.")
    lines += paragraph(
        "The transistor models leave out the gate's fringe to the contacts (cfs and cfd are "
        "zero), which the kit's extracted cells hold.",
        f"The extracted INVx13 of the low-threshold library gives {GATE_LOCAL:.4f} fF per gate "
        f"fin to the rails, {DRAIN_LOCAL:.4f} fF per drain fin, and {GATE_DRAIN:.4f} fF per fin "
        f"from gate to drain.",
        "The local load of a net counts these for every fin that it touches, and counts each "
        "gate-to-drain coupling as a load to ground on both of its nets.")

    lines += ["## 2 Blocks", ""]
    lines += paragraph("The estimated area of each analog block is listed in the following table.")
    lines += table(["block", "transistors", "fins", "device area (um2)",
                    "resistors and capacitors (um2)", "area (um2)"],
                   block_rows(cells, placed, areas))
    lines += [""]
    lines += paragraph("The ring and the divider are listed by leaf cell in the following table, "
                       "with the area of one instance and of all of them.")
    lines += table(["cell", "instances", "transistors", "fins", "area (um2)",
                    "all instances (um2)"], cell_rows(cells, areas))

    lines += ["", "## 3 Nets that matter", ""]
    lines += paragraph(
        "The estimated load of each net that the wire-load sweep varies is listed in the "
        "following table.",
        "The benches add it through the parameter named, on top of the 0.15 fF that every local "
        "net carries already.")
    lines += table(["net", "function", "gate fins", "drain and source fins", "length (um)",
                    "routed (fF)", "local (fF)", "estimate (fF)", "parameter"],
                   net_rows(placed, areas))

    lines += ["", "## 4 Local nets", ""]
    lines += paragraph(
        "Every local net of the schematic carries 0.15 fF.",
        "The mean estimate over the internal nets of each leaf cell, routed and local together, "
        "is listed in the following table.")
    lines += table(["cell", "internal nets", "mean estimate (fF)"],
                   local_rows(cells, placed, areas))
    return "\n".join(lines) + "\n"


def cell_of(cells, path):
    """Cell name of a leaf instance path such as xmmd.x3."""
    name = TOP
    if path == TOP:
        return name
    for part in path.split("."):
        match = [c for i, _, c in cells[name].instances if i.lower() == part]
        if not match:
            raise ValueError(f"instance path {path} is not in {name}")
        name = match[0]
    return name


def parameter_loads(cells, scale):
    """Each parameter's load in F at a multiple of the estimate, the largest of its nets."""
    placed = flatten(cells, TOP)
    areas = leaf_areas(placed)
    loads = {}
    for net, parameter, _ in NETS:
        value = scale * net_load(placed, net, areas).total * 1e-15
        loads[parameter] = max(loads.get(parameter, 0.0), value)
    return loads


def main(argv):
    usage = "usage: python3 -m model.area OUTPUT, or --loads SCALE PARAMETER..."
    if len(argv) == 2 and not argv[1].startswith("-"):
        Path(argv[1]).write_text(report(read_cells(default_paths())))
        return
    if len(argv) < 4 or argv[1] != "--loads":
        raise SystemExit(usage)
    loads = parameter_loads(read_cells(default_paths()), float(argv[2]))
    unknown = [name for name in argv[3:] if name not in loads]
    if unknown:
        raise SystemExit(f"no net takes {', '.join(unknown)}; {usage}")
    print(" ".join(f"--at {name}={loads[name]:.4g}" for name in argv[3:]))


if __name__ == "__main__":
    main(sys.argv)
