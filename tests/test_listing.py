import re
from pathlib import Path

import pytest

from efset import cells, listing
from efset.errors import EfsetError, UnknownName

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "nodes"
CONFIG = cells.load(ROOT / "cells.toml")


def rows(shorts, folder):
    found = listing.lines(CONFIG, shorts, folder)
    header = next(line for line in found if line.startswith("cell "))
    body = found[found.index(header) + 1:]
    return header, {line.split()[1]: line for line in body}


def offsets(header):
    """Where each column of the header starts; columns stand two spaces or more apart."""
    found = {match.group(): match.start() for match in re.finditer(r"\S+(?: \S+)*", header)}
    assert list(found) == list(listing.HEADER), header
    return found


def cut(line, header, column):
    starts = offsets(header)
    later = [start for start in starts.values() if start > starts[column]]
    return line[starts[column]:min(later, default=len(line))].strip()


@pytest.mark.parametrize("short, key, state, kind, diffusion", [
    ("a211oi_2", "Y_A10A20B10C10", "A1=0 A2=0 B1=0 C1=0", "output", "n"),
    ("dlxtp_1", "a_560_47_D0GATE0S1", "D=0 GATE=0 stored=1", "storage", "n"),
    ("mux2_1", "X_A00A10S0", "A0=0 A1=0 S=0", "output", "p"),
    ("mux2_1", "a_76_199_A01A10S1", "A0=1 A1=0 S=1", "internal", "n"),
])
def test_state_spelled_out(tmp_path, short, key, state, kind, diffusion):
    header, found = rows([short], tmp_path)
    line = found[key]
    assert (cut(line, header, "state"), cut(line, header, "class"), cut(line, header, "diffusion")) == (state, kind, diffusion)
    assert cut(line, header, "net") == key.rsplit("_", 1)[0]


def test_stored_value_is_no_pin_s(tmp_path):
    # both cells' keys end in S0 or S1: the pin S of mux2_1, the stored value of dlxtp_1
    for short, pin in (("mux2_1", True), ("dlxtp_1", False)):
        header, found = rows([short], tmp_path)
        assert found and all(key.endswith(("S0", "S1")) for key in found)
        for key, line in found.items():
            words = cut(line, header, "state").split()
            assert (f"S={key[-1]}" in words) == pin and (f"stored={key[-1]}" in words) != pin, line


def test_every_node_state_of_the_default_cells_once(tmp_path):
    _, found = rows([], tmp_path)
    assert len(found) == sum(len(CONFIG.node_states(short)) for short in CONFIG.default)


def test_columns_aligned_under_one_header(tmp_path):
    found = listing.lines(CONFIG, ["nand3_1", "dfxtp_1"], tmp_path)
    header = found[1]
    for line in found[2:]:
        for start in offsets(header).values():
            assert line[start] != " " and (start == 0 or line[start - 2:start] == "  "), line


def test_struck_device_from_the_node_map():
    header, found = rows(["inv_8"], CASES)
    assert not header.startswith("#")
    # the larger n-type diffusion is a source; the p-type ones tie and the first listed wins
    assert cut(found["Y_A0"], header, "struck device") == "X2 source"
    assert cut(found["Y_A1"], header, "struck device") == "X1 drain"


def test_struck_device_without_a_node_map(tmp_path):
    found = listing.lines(CONFIG, ["inv_8"], tmp_path)
    assert found[0].startswith("# ") and "efset extract" in found[0] and "inv_8" in found[0]
    assert all(line.endswith(" -") for line in found[2:])


def test_garbled_node_map_fails(tmp_path):
    (tmp_path / "sky130_fd_sc_hd__inv_8.nodes.json").write_text("{")
    with pytest.raises(EfsetError, match="sky130_fd_sc_hd__inv_8.nodes.json"):
        listing.lines(CONFIG, ["inv_8"], tmp_path)


def test_unknown_cell_fails(capsys):
    with pytest.raises(UnknownName, match="nand2_1"):
        listing.main(CONFIG, ["inv_8", "nand2_1"])
    assert capsys.readouterr().out == ""


def test_main_prints_the_lines(capsys, tmp_path):
    assert listing.main(CONFIG, ["inv_8"], tmp_path) == 0
    assert capsys.readouterr().out.splitlines() == listing.lines(CONFIG, ["inv_8"], tmp_path)


def test_junction_from_the_node_map():
    # the two fingers of the off A2 nfet on a_485_47 of a211oi_2; on nand3_1 Y with A=1 B=0 C=0 no nfet on Y is off,
    # so the struck device alone; on Y with A=B=C=1 the three off pfets
    extracted = ROOT / "tests" / "cases" / "inputs" / "extracted"
    header, found = rows(["a211oi_2"], extracted)
    assert cut(found["a_485_47_A11A20B10C10"], header, "left out of the sensed sum") == "X0 X4"
    header, found = rows(["nand3_1"], extracted)
    assert cut(found["Y_A1B0C0"], header, "left out of the sensed sum") == "X3"
    assert cut(found["Y_A1B0C0"], header, "struck device").split()[0] == "X3"
    assert cut(found["Y_A1B1C1"], header, "left out of the sensed sum") == "X0 X1 X4"
