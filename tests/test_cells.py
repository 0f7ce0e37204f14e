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
    # [models] left_out, empty in the committed file, is the only empty left_out list
    path = variant(tmp_path, r'^left_out = \[\]$', f'left_out = ["{entry}"]')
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


def once(tmp_path, pattern, replacement):
    """The committed file with the first match of pattern replaced, written under tmp_path."""
    text, made = re.subn(pattern, replacement, COMMITTED.read_text(), count=1, flags=re.M)
    assert made == 1, f"{pattern!r} did not match"
    path = tmp_path / "cells.toml"
    path.write_text(text)
    return path


def test_file_not_utf8_names_the_file_and_offset(tmp_path):
    data = COMMITTED.read_bytes()
    at = data.index(b"of EFSET")
    path = tmp_path / "cells.toml"
    path.write_bytes(data[:at] + b"\xe9" + data[at:])
    with pytest.raises(ConfigError, match=re.escape(f"{path}: not UTF-8: byte 0xe9 at offset {at} (line 1)")):
        cells.load(path)


@pytest.mark.parametrize("pattern, replacement, words", [
    (r"^volts = 1\.8$", 'volts = "high"', "bad node table 1 (nand3_1 Y): volts is not a number: 'high'"),
    (r"^output_volts = 1\.8$", "output_volts = true", "bad node table 1 (nand3_1 Y): output_volts is not a number"),
    (r"^stack = false$", 'stack = "false"', "bad node table 1 (nand3_1 Y): stack must be true or false"),
    (r'^off = \["A"\]$', 'off = "A"', "bad node table 1 (nand3_1 Y): off must be a list"),
    (r'^state = "A=0 B=0 C=0"$', "state = 0", "bad node table 1 (nand3_1 Y): state must be a string"),
    (r'^state = "A=0 B=0 C=0"$', 'state = "A0 B0 C0"', "bad node table 1 (nand3_1 Y): state 'A0 B0 C0'"),
    (r'^state = "A=0 B=0 C=0"$', 'state = "A=0 B=0"', "bad node table 1 (nand3_1 Y): state 'A=0 B=0'"),
    (r'^state = "A=0 B=0 C=0"$', 'state = "A=0 B=0 C=2"', "bad node table 1 (nand3_1 Y): state 'A=0 B=0 C=2'"),
    (r'^state = "A=0 B=0 C=0"$', 'state = "A=0 B=0 C=1"', "node-state Y_A0B0C1 of nand3_1 stands twice"),
    (r'^state = "CLK=0 D=1 stored=0"$', 'state = "CLK=0 D=1"', "state 'CLK=0 D=1' must give CLK=0|1 D=0|1 stored=0|1"),
    (r'^diffusion = "n"$', 'diffusion = "x"', "bad node table 1 (nand3_1 Y): diffusion must be 'n' or 'p'"),
    (r'^kind = "output"$', "kind = 1", "bad node table 1 (nand3_1 Y): kind must be one of"),
    (r'^cell = "nand3_1"$', "cell = 3", "bad node table 1: cell must be a string"),
    (r"(?s)^(default = [^\n]*\n)(.*)^# begin nodes.*", r"\1node = 1\n\2", "node must be [[node]] tables"),
    (r'^nand3_1 = \["Y_A0B1C1", "a_109_47_A1B1C0"\]$', 'nand3_1 = "Y_A0B1C1"', "[sample] nand3_1 must be a list of strings"),
    (r'^nand3_1 = \["Y_A0B1C1", "a_109_47_A1B1C0"\]$', "nand3_1 = 3", "[sample] nand3_1 must be a list of strings"),
    (r'^nand3_1 = \["Y_A0B1C1", "a_109_47_A1B1C0"\]$', 'nand3_1 = ["Y_A9"]', "[sample] nand3_1 names 'Y_A9', no node-state"),
    (r"(?s)^(default = [^\n]*\n)(.*)^\[sample\]$", r"\1sample = 1\n\2[spare]", "[sample] must be a table"),
    (r'^inputs = \["A", "B", "C"\]$', 'inputs = "ABC"', "[cell.nand3_1] inputs must be a list of strings, not 'ABC'"),
    (r'^inputs = \["A", "B", "C"\]$', "inputs = 3", "[cell.nand3_1] inputs must be a list of strings"),
    (r'^inputs = \["A", "B", "C"\]$', "inputs = []", "[cell.nand3_1] inputs must name at least one input"),
    (r'^output = "Y"$', "output = 1", "[cell.nand3_1] output must be a string"),
    (r"^load_side = \{ B = 1, C = 1 \}$", "load_side = 1", "[cell.nand3_1] load_side must be a table"),
    (r"^load_side = \{ B = 1, C = 1 \}$", 'load_side = { B = "1", C = 1 }', "[cell.nand3_1] load_side B must be 0 or 1"),
    (r"^clock_active = 1$", 'clock_active = "1"', "[cell.dlxtp_1] clock_active must be 0 or 1"),
    (r"^edge = true$", 'edge = "yes"', "[cell.dfxtp_1] edge must be true or false"),
    (r"^edge = true$", "edje = true", "[cell.dfxtp_1] has unknown key 'edje'"),
    (r"^\[cell\.inv_8\]$", "[cell]\ninv_8 = 1\n[spare]", "[cell.inv_8] must be a table"),
    (r"^default = .*$", 'default = "nand3_1"', "default must be a list of strings"),
    (r"^library = .*$", 'library = ["sky130_fd_sc_hd"]', "library must be a string"),
    (r"^temp = 25$", "temp = { a = 1 }", "temp is not a number"),
    (r'^left_out = \[\]$', "left_out = [3]", "[models] left_out must be a list of strings"),
    (r'^left_out = \["a_505_21_A01A10S0@1",.*$', "left_out = [1]", "[proof] left_out must be a list of strings"),
    (r'^cells = \["nand3_1", "a211oi_2", "mux2_1", "inv_8"\]$', 'cells = "inv_8"', "[proof] cells must be a list of strings"),
    (r"^\[fo4\.left_out\]$", "left_out = 1", "[fo4.left_out] must be a table"),
    (r"^inv_8 = \[\"A_Y_fall\"\]$", 'inv_8 = "A_Y_fall"', "[fo4.left_out] inv_8 must be a list of strings"),
])
def test_value_of_the_wrong_type_names_the_file_and_key(tmp_path, pattern, replacement, words):
    path = once(tmp_path, pattern, replacement)
    with pytest.raises(ConfigError, match=re.escape(f"{path}: ")) as error:
        cells.load(path)
    assert words in str(error.value)
    assert "\n" not in str(error.value)
