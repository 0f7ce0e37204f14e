import pytest

from efset import cells
from efset.solver import circuit
from efset.solver.circuit import CircuitError
from efset.strike import strike


@pytest.fixture(scope="module")
def config():
    return cells.load()


def read(config, text):
    return circuit.read(text, config.kit.spice, "case")


def test_a_strike_copy_folds_its_ammeters(config):
    node = next(node for node in config.node_states("nand3_1") if node.key == "a_109_47_A1B1C0")
    copy = strike.copies(config, "nand3_1", [node])[0]
    found = read(config, "\n".join(["vdd vdd 0 1.8", *copy.lines]))
    # 6 devices of the cell and 6 in each of the four kit loads
    assert len(found.devices) == 30
    assert set(found.ammeters) == {name.lower() for name in copy.senses + copy.restoring}
    assert not any("__s" in name or "__m" in name for name in found.names)
    # the struck device's terminal on a_109_47 is the one the strike rule picked; its meter is the first of the
    # collecting junction, out of the sensed sum and in the restoring current
    struck = f"V{copy.prefix}_m0"
    assert struck not in copy.senses and struck in copy.restoring
    device, slot = found.ammeters[struck.lower()][0]
    assert found.devices[device].name == f"x{copy.prefix}_{copy.struck[0][1:]}".lower()
    assert slot == (0 if copy.struck[1] == "drain" else 2)


def test_sources_drive_their_nodes(config):
    found = read(config, "vdd vdd 0 1.8\nva a 0 PWL(0 0 10p 1.8)\nr1 a b 1k\nc1 b 0 1f")
    assert found.unknowns == 1
    assert found.wave("a").at(5e-12) == pytest.approx(0.9)
    assert found.wave("a").at(1e-9) == pytest.approx(1.8)
    assert found.wave("vdd").at(0.0) == pytest.approx(1.8)


@pytest.mark.parametrize("text, message", [
    ("b1 a 0 V = 1", "element kind B"),
    ("v1 a b 0.5\nr1 a 0 1k\nr2 b 0 1k", "against ground"),
    ("v1 a 0 1\nv2 a 0 2\nr1 a 0 1k", "driven twice"),
    ("v1 a 0 PWL(0 0 1p)\nr1 a 0 1k", "time and value pairs"),
    ("v1 a 0 PWL(1p 0 0 1)\nr1 a 0 1k", "must not fall"),
    ("v1 a 0 ten\nr1 a 0 1k", "cannot read the source value"),
    ("r1 a 0 lots", "not a number"),
    ("vm a b 0\nr1 b 0 1k\nr2 a 0 1k", "resistor or capacitor on its inner node"),
    ("x1 a b sky130_fd_sc_hd__inv_8", "2 nodes for the 6 ports"),
    ("x1 d g s b sky130_fd_pr__nfet_01v8 w=0.65", "no w or l"),
])
def test_garbled_lines_fail_with_one_line(config, text, message):
    with pytest.raises(CircuitError, match=message) as caught:
        read(config, "vdd vdd 0 1.8\n" + text)
    assert "\n" not in str(caught.value)


def test_control_blocks_and_dot_lines_are_left_out(config):
    found = read(config, "* title\n.temp 25\nvdd vdd 0 1.8\nr1 vdd a 1k\nc1 a 0 1f\n.control\ntran 1p 1n\n.endc\n.end")
    assert found.unknowns == 1 and len(found.resistors) == 1


def test_geometries_hold_the_gate_edge_junction_of_a_plain_device(config):
    found = read(config, "vdd vdd 0 1.8\nva a 0 0\nx1 a vdd vdd 0 0 vdd vdd y sky130_fd_sc_hd__nand3_1")
    channels, junctions = found.geometries()
    assert ("sky130_fd_pr__nfet_01v8", 0.65, 0.15) in channels
    # the kit netlist gives no junction area, so every terminal has the junction along the gate edge alone
    assert {junction[3:] for junction in junctions} == {(0.0, 0.0)}
