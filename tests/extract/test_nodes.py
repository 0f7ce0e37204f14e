import dataclasses
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from efset import cells
from efset.errors import BadInput
from efset.extract import nodes
from efset.extract.netlist import net_name, parse_subckt
from efset.extract.nodes import topology
from efset.kit import Kit
from efset.spice import bench, operating

COMMITTED = Path(__file__).resolve().parents[2] / "cells.toml"
CONFIG = cells.load(COMMITTED)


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


def test_a_diffusion_is_struck_past_half_vdd_of_reverse_bias():
    # m sits at VDD/2, y just above it and Q just below it, in both states
    cell = cells.Cell("pair", "pair", ["A"], "Q", "!A", "A", {})
    config = SimpleNamespace(vdd=1.8, cell=lambda short: cell)
    levels = {"m": 0.9, "y": 0.9001, "Q": 0.8999}
    rows = nodes.classify(config, "pair", parse_subckt(pair_netlist(False), "pair"),
                          lambda index, net: levels.get(net, 1.8 * index))
    found = [(row["state"], row["net"], row["diffusion"], row["off"], row["output_volts"]) for row in rows]
    assert found == [("A=0", "y", "n", [], 0.8999), ("A=0", "Q", "p", ["y"], 0.8999),
                     ("A=1", "y", "n", [], 0.8999), ("A=1", "Q", "p", ["y"], 0.8999)]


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
    states = nodes.sequential_states(cell)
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


# the rewrite of the node tables
CASES = Path(__file__).resolve().parents[1] / "cases" / "nodes"
TWO = CASES / "two_cells.toml"


def rows_of(config, short, **changes):
    return [dict(dataclasses.asdict(node), **changes) for node in config.node_states(short)]


def tables_of(text, short):
    _, tables, _ = nodes.blocks(text, "x.toml")
    return ["".join(body + after) for cell, body, after in tables if cell == short]


def test_rewrite_of_every_cell_with_its_own_rows_is_the_file():
    text = COMMITTED.read_text()
    for shorts in (["nand3_1"], ["dfxtp_1"], ["mux2_1", "inv_8"], CONFIG.default):
        rows = [row for short in shorts for row in rows_of(CONFIG, short)]
        assert nodes.rewrite(text, COMMITTED, shorts, rows) == text, shorts


@pytest.mark.parametrize("named, other", [("inv_8", "nand3_1"), ("nand3_1", "inv_8")])
def test_rewrite_of_one_cell_keeps_the_other_byte_for_byte(named, other):
    text = TWO.read_text()
    config = cells.load(TWO)
    new = nodes.rewrite(text, TWO, [named], rows_of(config, named, volts=0.9))
    assert tables_of(new, other) == tables_of(text, other)
    assert new.count("# the inverter in both states\n") == 1
    head, _, tail = text.partition(nodes.BEGIN)
    assert new.startswith(head + nodes.BEGIN) and new.endswith(nodes.END + "\n")
    written = cells.parse(new, TWO)
    assert [node.volts for node in written.node_states(named)] == [0.9] * len(config.node_states(named))
    assert [node.volts for node in written.node_states(other)] == [node.volts for node in config.node_states(other)]
    assert [node.cell for node in written.nodes] == [node.cell for node in config.nodes]


def test_rewrite_of_a_cell_new_to_the_section_goes_at_its_end():
    config = cells.load(TWO)
    text = nodes.rewrite(TWO.read_text(), TWO, ["inv_8"], [])
    assert "inv_8" not in text.partition(nodes.BEGIN)[2]
    new = nodes.rewrite(text, TWO, ["inv_8"], rows_of(config, "inv_8"))
    assert [node.key for node in cells.parse(new, TWO).nodes] == ["Y_A0B1C1", "a_109_47_A1B1C0", "Y_A0", "Y_A1"]
    assert "\n\n[[node]]\ncell = \"inv_8\"" in new


@pytest.mark.parametrize("old, new", [
    (nodes.BEGIN + "\n", ""),
    (nodes.END + "\n", ""),
    (nodes.BEGIN, "# begin nodes"),
    (nodes.END, "# end node"),
    (nodes.END, nodes.END + " "),
    (nodes.BEGIN + "\n", nodes.BEGIN + "\n" + nodes.BEGIN + "\n"),
    ("[cell.inv_8]", "[[node]]\ncell = \"inv_8\"\n\n[cell.inv_8]"),
    (nodes.BEGIN + "\n", nodes.BEGIN + "\nvolts = 1\n"),
])
def test_garbled_node_section_names_the_file(old, new):
    text = TWO.read_text()
    assert old in text
    with pytest.raises(BadInput, match=re.escape(str(TWO))):
        nodes.rewrite(text.replace(old, new, 1), TWO, ["inv_8"], [])


def test_markers_in_the_wrong_order_name_the_file():
    text = TWO.read_text().replace(nodes.BEGIN, "@").replace(nodes.END, nodes.BEGIN).replace("@", nodes.END)
    with pytest.raises(BadInput, match=re.escape(str(TWO))):
        nodes.rewrite(text, TWO, ["inv_8"], [])


@pytest.mark.parametrize("named, gone, entry", [
    ("inv_8", "A=0", "[sample] inv_8 names 'Y_A0'"),
    ("inv_8", "A=1", "[proof] left_out 'Y_A1@4'"),
    ("nand3_1", "A=1 B=1 C=0", "[models] left_out 'nand3_1/a_109_47_A1B1C0'"),
])
def test_a_node_state_named_elsewhere_and_gone_leaves_the_file(tmp_path, named, gone, entry):
    path = tmp_path / "cells.toml"
    path.write_bytes(TWO.read_bytes())
    rows = [row for row in rows_of(cells.load(path), named) if row["state"] != gone]
    with pytest.raises(BadInput, match=re.escape(entry)) as error:
        nodes.write(path, [named], rows)
    assert str(path) in str(error.value) and "\n" not in str(error.value)
    assert path.read_bytes() == TWO.read_bytes()
    assert [item.name for item in tmp_path.iterdir()] == ["cells.toml"]


def test_run_writes_the_named_cell_only_in_lf(tmp_path, monkeypatch):
    path = tmp_path / "cells.toml"
    path.write_bytes(TWO.read_bytes())
    config = cells.load(path)
    monkeypatch.setattr(operating, "derive", lambda config, short, runner: rows_of(config, short, output_volts=0.5))
    operating.run(config, ["nand3_1", "nand3_1"], runner=object())
    data = path.read_bytes()
    assert b"\r" not in data
    assert tables_of(data.decode(), "inv_8") == tables_of(TWO.read_text(), "inv_8")
    assert {node.output_volts for node in cells.load(path).node_states("nand3_1")} == {0.5}


def test_not_utf8_file_is_not_rewritten(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_bytes(TWO.read_bytes().replace(b"Two cells", b"Two \xe9 cells"))
    with pytest.raises(cells.ConfigError, match=re.escape(str(path))):
        nodes.write(path, ["inv_8"], [])
