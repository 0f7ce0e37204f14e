from pathlib import Path

import pytest

from efset import bench, cells
from efset.kit import Kit
from efset.netlist import net_name, parse_subckt
from efset.nodes import topology

CONFIG = cells.load(Path(__file__).resolve().parents[1] / "cells.toml")


@pytest.fixture(scope="module")
def kit_text():
    return Kit().spice.read_text()


def classes(kit_text, short):
    cell = CONFIG.cell(short)
    return topology(parse_subckt(kit_text, cell.name), cell)


def test_nand3_nodes(kit_text):
    nets = classes(kit_text, "nand3_1")
    assert nets == {
        "Y": ("output", False, {"n", "p"}),
        "a_109_47": ("internal", True, {"n"}),
        "a_193_47": ("internal", True, {"n"}),
    }


def test_mux2_inverter_input_is_internal_not_stack(kit_text):
    nets = classes(kit_text, "mux2_1")
    assert nets["a_76_199"] == ("internal", False, {"n", "p"})
    assert nets["X"][0] == "output"
    assert not {"A0", "A1", "S"} & set(nets)
    assert not [net for net, (kind, _, _) in nets.items() if kind == "storage"]


@pytest.mark.parametrize("short, storage", [
    ("dlxtp_1", {"a_560_47", "a_713_21"}),
    ("dfxtp_1", {"a_466_413", "a_634_159", "a_891_413", "a_1059_315"}),
])
def test_storage_nets(kit_text, short, storage):
    nets = classes(kit_text, short)
    assert {net for net, (kind, _, _) in nets.items() if kind == "storage"} == storage
    assert nets["Q"][0] == "output"
    assert not set(CONFIG.cell(short).inputs) & set(nets)


def pair_netlist(feedback):
    devices = ["X0 m A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u",
               "X1 m A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u",
               "X2 y m VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u",
               "X3 y m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u",
               "X4 Q y VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u",
               "X5 Q y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u"]
    if feedback:
        devices += ["X6 m y VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u",
                    "X7 m y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u"]
    return "\n".join([".subckt pair A VGND VNB VPB VPWR Q", *devices, ".ends"]) + "\n"


@pytest.mark.parametrize("feedback, kind", [(False, "internal"), (True, "storage")])
def test_loop_makes_storage(feedback, kind):
    cell = cells.Cell("pair", "pair", ["A"], "Q", "!A", "A", {})
    nets = topology(parse_subckt(pair_netlist(feedback), "pair"), cell)
    assert nets == {"m": (kind, False, {"n", "p"}), "y": (kind, False, {"n", "p"}), "Q": ("output", False, {"n", "p"})}


def test_nand3_stack_node_struck_in_one_state():
    rows = [node for node in CONFIG.node_states("nand3_1") if node.net == "a_109_47"]
    found = [(node.state, node.diffusion, node.kind, node.stack) for node in rows]
    assert found == [("A=1 B=1 C=0", "n", "internal", True)]
    assert 1.30 < rows[0].volts < 1.40
    assert rows[0].output_volts == pytest.approx(1.8)


def test_nand3_output_struck_on_p_only_when_low():
    rows = [node for node in CONFIG.node_states("nand3_1") if node.net == "Y"]
    assert [node.state for node in rows if node.diffusion == "p"] == ["A=1 B=1 C=1"]
    assert len([node for node in rows if node.diffusion == "n"]) == 7
    assert not [node for node in rows if node.diffusion == "n" and node.state == "A=1 B=1 C=1"]


def test_nand3_off_lists_name_gates_of_struck_devices_held_off(kit_text):
    cell = CONFIG.cell("nand3_1")
    subckt = parse_subckt(kit_text, cell.name)
    rows = CONFIG.node_states("nand3_1")
    assert rows
    for node in rows:
        assert node.off == sorted(node.off)
        on_net = [device for device in subckt.devices if device.polarity == node.diffusion
                  and node.net in (net_name(device.drain), net_name(device.source))]
        # every gate of nand3_1 is an input port, so off follows from the state alone
        held_off = 0 if node.diffusion == "n" else 1
        expected = {net_name(device.gate) for device in on_net if node.inputs()[net_name(device.gate)] == held_off}
        assert node.off == sorted(expected), (node.net, node.state, node.diffusion)

    found = {(node.net, node.state, node.diffusion): node.off for node in rows}
    assert found["Y", "A=0 B=1 C=1", "n"] == ["A"]
    assert found["a_109_47", "A=1 B=1 C=0", "n"] == ["C"]
    assert found["Y", "A=1 B=1 C=1", "p"] == ["A", "B", "C"]


def points(wave):
    assert wave.startswith("PWL(") and wave.endswith(")"), wave
    numbers = [float(word) for word in wave[4:-1].split()]
    assert len(numbers) % 2 == 0 and numbers, wave
    pairs = list(zip(numbers[::2], numbers[1::2]))
    assert [time for time, _ in pairs] == sorted(set(time for time, _ in pairs)), wave
    return pairs


def edges(pairs):
    """(start, end, new value) of every ramp of a PWL wave."""
    return [(start, end, value) for (start, before), (end, value) in zip(pairs, pairs[1:]) if value != before]


@pytest.mark.parametrize("short", ["dlxtp_1", "dfxtp_1"])
def test_write_sequence(short):
    cell = CONFIG.cell(short)
    vdd = CONFIG.vdd
    states = bench.sequential_states(cell)
    assert sorted((stored, inputs[cell.clock]) for inputs, stored in states) == [(0, 0), (0, 1), (1, 0), (1, 1)]
    for inputs, stored in states:
        waves, strike = bench.write_sequence(cell, inputs, stored, vdd)
        assert set(waves) == set(cell.inputs)
        shapes = {name: points(wave) for name, wave in waves.items()}
        last = max(end for pairs in shapes.values() for _, end, _ in edges(pairs))
        assert strike == pytest.approx(last * 1e9 + 1.0, abs=1e-9)

        for name, pairs in shapes.items():
            assert pairs[-1][1] == pytest.approx(inputs[name] * vdd)
        clock, data = shapes[cell.clock], shapes[cell.data]
        assert data[0][1] == pytest.approx(stored * vdd)

        transparent = inputs[cell.clock] == cell.clock_active and not cell.edge
        assert transparent == (short == "dlxtp_1" and inputs[cell.clock] == 1)
        if transparent:
            assert inputs[cell.data] == stored
            assert not edges(data)
        else:
            assert inputs[cell.data] == 1 - stored
            # the data input holds the stored value until the clock has latched it
            latch_level = cell.clock_active * vdd if cell.edge else (1 - cell.clock_active) * vdd
            latched = [end for _, end, value in edges(clock) if value == pytest.approx(latch_level)]
            assert latched
            assert min(start for start, _, _ in edges(data)) > latched[0]
