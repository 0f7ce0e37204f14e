import pytest

from efset.qcrit import moves
from efset.qcrit.critical import COLUMNS

HEAD = "# a comment line\n" + ",".join(COLUMNS) + "\n"


def line(net="Y", state="A=0", engine="ngspice", fanout=4, qsat="20.0", qcrit="4.0"):
    values = dict.fromkeys(COLUMNS, "")
    values.update(cell="nand3_1", net=net, kind="output", stack="no", state=state, diffusion="n", volts="1.8",
                  engine=engine, fanout=str(fanout), qsat_fc=qsat, qcrit_fc=qcrit, flips="yes" if qcrit else "no")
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
    assert [(move.key, move.moved) for move in found] == [("N_A=0", ("critical charge",)), ("Y_A=0", ("critical charge",))]
    assert found[0].before == {"qsat_fc": 3.0, "qcrit_fc": 21.0} and found[0].after == {"qsat_fc": 3.1, "qcrit_fc": None}
    assert still == 4
    rst = moves.table(found)
    assert rst[-8:] == ["   * - nand3_1", "     - Y_A=0", "     - ngspice, 4", "     - 20.00", "     - 20.00", "     - 4.00",
                        "     - 4.50", "     - critical charge"]
    assert "     - none" in rst


@pytest.mark.parametrize("new, message", [
    (HEAD + line(qcrit="4.o"), "qcrit_fc '4.o' of Y A=0 is not a number"),
    (HEAD + line(qcrit="nan"), "is not finite"),
    (HEAD + line(fanout=2), "rows differ from old"),
    (HEAD + line() + line(), "listed twice"),
    ("cell,net\nnand3_1,Y\n", "columns"),
    (HEAD + "nand3_1,Y\n", "not a whole row")])
def test_garbled_or_missing_rows_fail(new, message):
    with pytest.raises(moves.MovesError, match=message):
        moves.compare("nand3_1", HEAD + line(), new, "old", "new")


def test_unknown_revision_fails(tmp_path):
    with pytest.raises(moves.MovesError, match="at nokit"):
        moves.committed("nokit", "results/nand3_1.qcrit.csv")
