# ============================================================================
# test_area.py              area and net-load estimate on written netlists
# ============================================================================

import math

import pytest

from model import area

# Two inverters in a chain under a parent, the second twice as wide
CHAIN = """\
.subckt inv in out vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=24
Nn out in vss vss nmos_lvt l=20n
+ nfin=24
Cw_out out vss {cwire}
.ends
.subckt inv2 in out vdd vss
Np out in vdd vdd pmos_lvt l=40n nfin=48
Nn out in vss vss nmos_lvt l=40n nfin=48
R1 out vdd {10k*rfactor}
C1 out vss {2p*cfactor}
.ends
.subckt chain a y vdd vss
x1 a mid vdd vss inv
x2 mid y vdd vss inv2
.ends
"""


def written(tmp_path, text=CHAIN):
    path = tmp_path / "chain.spice"
    path.write_text(text)
    return area.read_cells([path])


# ----------------------------------------------------------------------------
# Values and device areas
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("{20k*rfactor}", 20e3),
    ("2.25p", 2.25e-12),
    ("{50f*cfactor}", 50e-15),
    ("1meg", 1e6),
    ("150n", 150e-9),
])
def test_spice_values(text, value):
    assert area.spice_value(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["{cwire}", "{2*vdd}", "abc", ""])
def test_garbled_value_fails(text):
    with pytest.raises(ValueError, match="not a number"):
        area.spice_value(text)


def test_device_areas():
    # 24 fins: 2 fingers of 12, 4 gate pitches of 54 nm, 16 fin pitches tall
    wide = area.Device("n1", "n", [], length=0.020, fins=24)
    assert area.device_area(wide) == pytest.approx(4 * 0.054 * 16 * 0.027)

    # 1 fin at 150 nm: 3 pitches of 184 nm, 5 fin pitches tall
    long = area.Device("n2", "n", [], length=0.150, fins=1)
    assert area.device_area(long) == pytest.approx(3 * 0.184 * 5 * 0.027)


def test_passive_areas():
    resistor = area.Device("r1", "r", [], value=10e3)
    capacitor = area.Device("c1", "c", [], value=2e-12)
    wire = area.Device("cw", "c", [], wire=True)
    assert area.passive_area(resistor) == pytest.approx(25 * 0.1 * 0.2)
    assert area.passive_area(capacitor) == pytest.approx(1000.0)
    assert area.passive_area(wire) == 0.0


# ----------------------------------------------------------------------------
# Flattening and net loads
# ----------------------------------------------------------------------------

def test_flatten_names_nets(tmp_path):
    placed = area.flatten(written(tmp_path), "chain")
    paths = {item.path for item in placed}
    assert paths == {"x1", "x2"}
    nets = {net for item in placed for net in item.nodes}
    assert nets == {"a", "mid", "y", "vdd", "vss"}


def test_net_load_of_the_middle_net(tmp_path):
    placed = area.flatten(written(tmp_path), "chain")
    areas = area.leaf_areas(placed)
    load = area.net_load(placed, "mid", areas)

    # drains of the first inverter, gates of the second
    assert load.drain_fins == 48
    assert load.gate_fins == 96
    assert load.source_fins == 0

    first = 2 * area.device_area(area.Device("", "n", [], length=0.020, fins=24))
    second = 2 * area.device_area(area.Device("", "n", [], length=0.040, fins=48))
    passives = 10e3 / 400 * 0.1 * 0.2 + 2e-12 * 1e15 / 2.0
    assert areas["x1"].total == pytest.approx(2.0 * first)
    assert areas["x2"].total == pytest.approx(2.0 * second + passives)
    assert load.spine == pytest.approx(math.sqrt(2.0 * first + 2.0 * second + passives))

    strap = 2 * 4 * 0.054 + 2 * 6 * 0.074
    assert load.strap == pytest.approx(strap)
    assert load.routed == pytest.approx(0.19 * (strap + load.spine))


def test_kit_inverter_loads():
    # the extracted INVx13 itself: 78 fins on each side
    gate = area.Load(gate_fins=78)
    drain = area.Load(drain_fins=78)
    assert gate.local == pytest.approx(1.29 + 0.91)
    assert drain.local == pytest.approx(0.372 + 0.91)


def test_input_and_output_are_told_apart(tmp_path):
    placed = area.flatten(written(tmp_path), "chain")
    areas = area.leaf_areas(placed)
    into = area.net_load(placed, "a", areas)
    out = area.net_load(placed, "y", areas)
    assert (into.gate_fins, into.drain_fins) == (48, 0)
    assert (out.gate_fins, out.drain_fins) == (0, 96)
    assert into.local > out.local * 48 / 96


def test_largest_net_sets_the_parameter(tmp_path, monkeypatch):
    cells = written(tmp_path)
    monkeypatch.setattr(area, "TOP", "chain")
    for order in (["a", "y"], ["y", "a"]):
        monkeypatch.setattr(area, "NETS", [(net, "wire_test", "") for net in order])
        loads = area.parameter_loads(cells, 2.0)
        placed = area.flatten(cells, "chain")
        largest = max(area.net_load(placed, net).total for net in order)
        assert loads["wire_test"] == pytest.approx(2.0 * largest * 1e-15)


# ----------------------------------------------------------------------------
# Missing and garbled netlists
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        area.read_cells([tmp_path / "none.spice"])


@pytest.mark.parametrize("text, message", [
    ("+ nfin=2\n", "continuation"),
    (".subckt a x vss\nNn x x vss vss nmos_lvt l=20n\n.ends\n", "no l or nfin"),
    (".subckt a x vss\nNn x x vss\n.ends\n", "too few nodes"),
    (".subckt a x vss\nLx x vss 1n\n.ends\n", "not read"),
    ("Nn x x vss vss nmos_lvt l=20n nfin=1\n", "outside a subcircuit"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        written(tmp_path, text)


def test_unknown_subcircuit_fails(tmp_path):
    cells = written(tmp_path, CHAIN.replace("x2 mid y vdd vss inv2", "x2 mid y vdd vss inv3"))
    with pytest.raises(ValueError, match="not in the netlists"):
        area.flatten(cells, "chain")


def test_port_count_mismatch_fails(tmp_path):
    cells = written(tmp_path, CHAIN.replace("x2 mid y vdd vss inv2", "x2 mid y vdd inv2"))
    with pytest.raises(ValueError, match="ports"):
        area.flatten(cells, "chain")


def test_net_without_devices_fails(tmp_path):
    placed = area.flatten(written(tmp_path), "chain")
    with pytest.raises(ValueError, match="touches no device"):
        area.net_load(placed, "nowhere")
