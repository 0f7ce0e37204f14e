import re
from pathlib import Path

import pytest

from efset import cells
from efset.cells import PULSE_KEYS, ConfigError
from efset.kit import KitError

COMMITTED = Path(__file__).resolve().parents[1] / "cells.toml"


def variant(tmp_path, pattern, replacement, count=1):
    """The committed file with one change, written under tmp_path."""
    text, made = re.subn(pattern, replacement, COMMITTED.read_text(), flags=re.M)
    assert made == count, f"{pattern!r} matched {made} times"
    path = tmp_path / "cells.toml"
    path.write_text(text)
    return path


def nodes_of(short):
    return [node for node in cells.load(COMMITTED).nodes if node.cell == short]


def test_committed_file_loads():
    config = cells.load(COMMITTED)
    assert config.library == "sky130_fd_sc_hd"
    assert set(config.pulse) == set(PULSE_KEYS)
    assert set(config.default) <= set(config.cells)
    assert config.cell("nand3_1").name == "sky130_fd_sc_hd__nand3_1"
    assert {node.cell for node in config.nodes} <= set(config.cells)


def test_unchanged_copy_loads(tmp_path):
    config = cells.load(variant(tmp_path, r"^vdd = 1\.8$", "vdd = 1.8"))
    assert config.vdd == 1.8
    assert len(config.nodes) == len(cells.load(COMMITTED).nodes)


def test_missing_file_raises(tmp_path):
    with pytest.raises(ConfigError, match="absent.toml not found"):
        cells.load(tmp_path / "absent.toml")


@pytest.mark.parametrize("pattern, replacement", [
    (r"^vdd = 1\.8$", "vdd = = 1.8"),
    (r"^\[pulse\]$", "[pulse"),
    (r'^library = "sky130_fd_sc_hd"$', 'library = "sky130_fd_sc_hd'),
])
def test_garbled_toml_raises(tmp_path, pattern, replacement):
    path = variant(tmp_path, pattern, replacement)
    with pytest.raises(ConfigError, match=re.escape(str(path))):
        cells.load(path)


def test_empty_file_raises(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text("")
    with pytest.raises(ConfigError, match="missing key"):
        cells.load(path)


@pytest.mark.parametrize("key", PULSE_KEYS)
def test_missing_pulse_key_raises(tmp_path, key):
    path = variant(tmp_path, rf"^{key} = .*\n", "")
    with pytest.raises(ConfigError, match=f"missing key '{key}'"):
        cells.load(path)


def test_missing_pulse_table_raises(tmp_path):
    path = variant(tmp_path, r"^\[pulse\]$", "[spare]")
    with pytest.raises(ConfigError, match="missing key 'pulse'"):
        cells.load(path)


def test_pulse_value_not_a_number_raises(tmp_path):
    path = variant(tmp_path, r"^edge_ps = 0\.01$", 'edge_ps = "short"')
    with pytest.raises(ConfigError, match="edge_ps"):
        cells.load(path)


def test_unknown_library_raises(tmp_path):
    path = variant(tmp_path, r'^library = "sky130_fd_sc_hd"$', 'library = "nokit"')
    with pytest.raises(KitError, match="nokit"):
        cells.load(path)


def test_node_table_naming_unknown_cell_raises(tmp_path):
    path = variant(tmp_path, r'^cell = "inv_8"$', 'cell = "inv_4"', count=len(nodes_of("inv_8")))
    with pytest.raises(ConfigError, match="'inv_4' is not in"):
        cells.load(path)


def test_node_table_for_dropped_cell_raises(tmp_path):
    path = variant(tmp_path, r"^\[cell\.inv_8\]$", "[spare.inv_8]")
    text = path.read_text().replace('"mux2_1", "inv_8", ', '"mux2_1", ')
    path.write_text(text)
    with pytest.raises(ConfigError, match="'inv_8' is not in"):
        cells.load(path)


def test_default_naming_unknown_cell_raises(tmp_path):
    path = variant(tmp_path, r'^default = \["nand3_1",', 'default = ["nand2_1",')
    with pytest.raises(ConfigError, match="'nand2_1' is not in"):
        cells.load(path)


@pytest.mark.parametrize("pattern, replacement", [
    (r'^output_volts = (.*)\n# end nodes', r'output_volts = \1\nshade = 1\n# end nodes'),
    (r'^output_volts = (.*)\n# end nodes', r'# end nodes'),
])
def test_bad_node_table_raises(tmp_path, pattern, replacement):
    with pytest.raises(ConfigError, match="bad node table"):
        cells.load(variant(tmp_path, pattern, replacement))


@pytest.mark.parametrize("entry", ["a_76_199_A00A10S0@3", "a_76_199_A00A10S0", "nonode_A0@1", "a_560_47_D0GATE0S1@4"])
def test_proof_left_out_naming_no_solved_node_state_and_load_raises(tmp_path, entry):
    # a load the proof does not run, no load, an unknown node-state, and a node-state of a cell the solver does not write
    path = variant(tmp_path, r'^left_out = \["[^"/]*@\d"', f'left_out = ["{entry}"')
    with pytest.raises(ConfigError, match=re.escape(f"[proof] left_out '{entry}'")):
        cells.load(path)


def test_models_left_out_are_not_written():
    config = cells.load(COMMITTED)
    for entry in config.models_left_out:
        short, _, key = entry.partition("/")
        assert key in {node.key for node in config.node_states(short)}
        assert key not in {node.key for node in config.written(short)}
    assert len(config.written("nand3_1")) == len(config.node_states("nand3_1"))


@pytest.mark.parametrize("entry", ["mux2_1/nonode_A0", "nand3_1/a_218_47_A00A11S0", "a_218_47_A00A11S0", "nokit/Y_A0"])
def test_models_left_out_naming_no_node_state_raises(tmp_path, entry):
    path = variant(tmp_path, r'^left_out = \["mux2_1/a_218_47_A00A11S0"\]', f'left_out = ["{entry}"]')
    with pytest.raises(ConfigError, match=re.escape(f"[models] left_out '{entry}'")):
        cells.load(path)


def test_loads_come_from_the_file(tmp_path):
    assert cells.load(COMMITTED).loads == (1, 2, 4)
    assert cells.load(variant(tmp_path, r"^loads = \[1, 2, 4\]$", "loads = [4, 1, 2]")).loads == (1, 2, 4)


@pytest.mark.parametrize("replacement, message", [
    ("loads = [0, 2, 4]", "a load count is a whole number of at least one"),
    ("loads = [-1, 4]", "a load count is a whole number of at least one"),
    ("loads = [1.5, 4]", "a load count is a whole number of at least one"),
    ('loads = ["2", 4]', "a load count is a whole number of at least one"),
    ("loads = []", "one or more load counts"),
    ("loads = 4", "one or more load counts"),
    ("loads = [4, 2, 4]", "names a load count twice"),
    ("loads = [1, 2]", "must hold 4"),
    ("spare = 1", r"missing key \[proof\] loads"),
])
def test_bad_loads_raise(tmp_path, replacement, message):
    # a load count of zero was once planted in the code and passed the sample's proof
    with pytest.raises(ConfigError, match=message):
        cells.load(variant(tmp_path, r"^loads = \[1, 2, 4\]$", replacement))


def test_proof_left_out_at_a_load_not_proved_raises(tmp_path):
    path = variant(tmp_path, r"^loads = \[1, 2, 4\]$", "loads = [2, 4]")
    with pytest.raises(ConfigError, match=r"at one of the loads \[2, 4\]"):
        cells.load(path)
