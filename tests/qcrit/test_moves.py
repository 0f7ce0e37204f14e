from pathlib import Path

import pytest

from efset import cells
from efset.qcrit import moves
from efset.qcrit.critical import COLUMNS

CASES = Path(__file__).resolve().parents[1] / "cases" / "qcrit"
HEAD = "# a comment line\n" + ",".join(COLUMNS) + "\n"


def line(net="Y", state="A=0", engine="ngspice", fanout=4, qsat="20.0", qcrit="4.0", key=None):
    values = dict.fromkeys(COLUMNS, "")
    values.update(cell="nand3_1", net=net, kind="output", stack="no", state=state, diffusion="n", volts="1.8",
                  engine=engine, fanout=str(fanout), qsat_fc=qsat, qcrit_fc=qcrit, flips="yes" if qcrit else "no")
    values["key"] = f"{net}_{cells.state_tag(state)}" if key is None else key
    return ",".join(values[column] for column in COLUMNS) + "\n"


@pytest.mark.parametrize("before, after, expected", [
    (4.0, 4.29, False), (4.0, 4.31, True), (4.0, 3.71, False), (4.0, 3.69, True),
    (20.0, 20.99, False), (20.0, 21.01, True), (20.0, 19.01, False), (20.0, 18.99, True),
    (None, None, False), (None, 4.0, True), (4.0, None, True)])
def test_moved_past_the_larger_of_five_percent_and_three_tenths(before, after, expected):
    assert moves.moved(before, after) is expected


def test_compare_lists_the_moves_and_counts_the_rest():
    old = HEAD + line(qcrit="4.0") + line(net="N", qsat="3.0", qcrit="21.0") + line(net="M", qsat="9.0")
    new = HEAD + line(qcrit="4.5") + line(net="N", qsat="3.1", qcrit="") + line(net="M", qsat="9.0")
    found, still = moves.compare("nand3_1", old, new, "old", "new")
    assert [(move.key, move.moved) for move in found] == [("N_A0", ("critical charge",)), ("Y_A0", ("critical charge",))]
    assert found[0].before == {"qsat_fc": 3.0, "qcrit_fc": 21.0} and found[0].after == {"qsat_fc": 3.1, "qcrit_fc": None}
    assert still == 4
    rst = moves.table(found)
    assert rst[-8:] == ["   * - nand3_1", "     - Y_A0", "     - ngspice, 4", "     - 20.00", "     - 20.00", "     - 4.00",
                        "     - 4.50", "     - critical charge"]
    assert "     - none" in rst


@pytest.mark.parametrize("new, message", [
    (HEAD + line(qcrit="4.o"), "qcrit_fc '4.o' of Y A=0 is not a number"),
    (HEAD + line(qcrit="nan"), "is not finite"),
    (HEAD + line(fanout=2), "rows differ from old"),
    (HEAD + line() + line(), "listed twice"),
    ("cell,net\nnand3_1,Y\n", "columns"),
    (HEAD + line(key="Y_A1"), "row 2: key 'Y_A1' is not Y_A0, the key of net Y and state A=0"),
    (HEAD + "nand3_1,Y\n", "not a whole row")])
def test_garbled_or_missing_rows_fail(new, message):
    with pytest.raises(moves.MovesError, match=message):
        moves.compare("nand3_1", HEAD + line(), new, "old", "new")


def test_unknown_revision_fails(tmp_path):
    with pytest.raises(moves.MovesError, match="at nokit"):
        moves.committed("nokit", "results/nand3_1.qcrit.csv")


def older(text):
    """A table as written before the key column: the same rows without it."""
    index = COLUMNS.index("key")
    lines = [line if line.startswith("#") else ",".join(field for k, field in enumerate(line.split(",")) if k != index)
             for line in text.splitlines()]
    return "\n".join(lines) + "\n"


def test_an_older_table_without_the_key_column_compares_by_net_and_state():
    old = (CASES / "older" / "inv_8.qcrit.csv").read_text()
    new = (CASES.parent / "inputs" / "results" / "inv_8.qcrit.csv").read_text()
    assert "key" not in old.splitlines()[2].split(",")
    found, still = moves.compare("inv_8", old, new, "old", "new")
    assert found == [] and still == 16
    moved = new.replace(",solver,2,58.0067,41.8967,", ",solver,2,58.0067,44.0000,", 1)
    found, still = moves.compare("inv_8", old, moved, "old", "new")
    assert [(move.key, move.engine, move.fanout, move.moved) for move in found] == [("Y_A0", "solver", 2, ("critical charge",))]
    assert still == 15


@pytest.mark.parametrize("which", ["old", "new"])
def test_either_side_may_be_of_the_older_format(which):
    text = HEAD + line(qcrit="4.0")
    old, new = (older(text), text) if which == "old" else (text, older(text))
    assert moves.compare("nand3_1", old, new, "old", "new") == ([], 2)


def test_an_older_table_with_a_garbled_header_fails():
    text = older(HEAD + line()).replace("cell,net", "cell,nett", 1)
    with pytest.raises(moves.MovesError, match="old: columns"):
        moves.compare("nand3_1", text, HEAD + line(), "old", "new")


def test_moves_against_a_commit_of_the_older_format(tmp_path, monkeypatch, capsys):
    (tmp_path / "inv_8.qcrit.csv").write_text((CASES.parent / "inputs" / "results" / "inv_8.qcrit.csv").read_text())
    asked = []

    def committed(revision, path):
        asked.append((revision, path))
        return (CASES / "older" / "inv_8.qcrit.csv").read_text()

    monkeypatch.setattr(moves, "committed", committed)
    assert moves.main(["inv_8"], "5320ac8", results=tmp_path) == 0
    assert asked == [("5320ac8", (tmp_path / "inv_8.qcrit.csv").as_posix())]
    assert "0 figures of 0 node-states, engines and loads moved" in capsys.readouterr().out
