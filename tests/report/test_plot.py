import math
import shutil
from pathlib import Path

import pytest
from matplotlib.text import Text

from efset import cells
from efset.report import plot
from efset.errors import BadInput, MissingInput
from efset.spice.runner import Runner

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "inputs"
WIDTHS = ROOT / "tests" / "cases" / "report"


@pytest.fixture(scope="module")
def config():
    return cells.load(ROOT / "cells.toml")


@pytest.fixture
def results(tmp_path):
    shutil.copytree(CASES / "results", tmp_path / "results")
    return tmp_path / "results"


def words(figure):
    """Every text of a figure, its whitespace made single spaces."""
    return " ".join(" ".join(text.get_text() for text in figure.findobj(Text)).split())


# --charge
def test_no_charge_is_the_playback_charge(config):
    assert plot.charge_option(config, None) == config.pulse["playback_fc"]


@pytest.mark.parametrize("charge", [1e-9, 100.0])
def test_charge_just_inside_its_range(config, charge):
    assert config.pulse["qmax_fc"] == 100.0
    assert plot.charge_option(config, charge) == charge


@pytest.mark.parametrize("charge", [0.0, -5.0, 100.0 * 1.0001, math.nan, math.inf, -math.inf])
def test_charge_outside_its_range(config, charge):
    with pytest.raises(BadInput) as raised:
        plot.charge_option(config, charge)
    message = str(raised.value)
    assert message.startswith(f"--charge {charge:g} fC") and "(0, 100] fC" in message and "qmax_fc" in message


def test_strike_figure_at_zero_charge_runs_nothing(config, tmp_path, monkeypatch):
    def simulate(*args, **kwargs):
        raise AssertionError("ngspice ran at a charge out of range")

    monkeypatch.setattr(Runner, "_simulate", simulate)
    with pytest.raises(BadInput, match="--charge 0 fC"):
        plot.strike_figure(config, "nand3_1", "a_109_47_A1B1C0", tmp_path / "strike.png", 0.0)
    assert not (tmp_path / "strike.png").exists()


# --out
@pytest.mark.parametrize("name, kind", [("strike.png", "png"), ("strike", "png"), ("strike.PDF", "pdf")])
def test_figure_format_from_the_suffix(name, kind):
    assert plot.figure_format("--out", name) == kind


def test_unknown_figure_format():
    with pytest.raises(BadInput, match=r"--out strike\.pgn: \.pgn is not a figure format"):
        plot.figure_format("--out", "strike.pgn")


# results/CELL.pw.csv
def garble(path, number, column, text):
    """The file with one column of its row on line number (from 1) set to text."""
    from efset.qcrit import proof

    lines = path.read_text().splitlines()
    fields = lines[number - 1].split(",")
    fields[proof.WIDTH_COLUMNS.index(column)] = text
    lines[number - 1] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")


def test_widths_read(results):
    rows = plot.read_widths(results / "inv_8.pw.csv")
    assert len(rows) == 72
    assert {row["set"] for row in rows} == {"training", "test"} and {row["fanout"] for row in rows} == {1, 2, 4}


@pytest.mark.parametrize("column, text, reason", [("width_ps", "1.2.3", "width_ps '1.2.3' is not a number"),
                                                  ("charge_fc", "", "charge_fc '' is not a number"),
                                                  ("charge_fc", "-1", "charge_fc '-1' is not a finite figure of zero or more"),
                                                  ("width_ps", "inf", "width_ps 'inf' is not a finite figure"),
                                                  ("set", "tested", "set 'tested' is neither training nor test"),
                                                  ("set", "held_out", "set 'held_out' is the former name of set test"),
                                                  ("fanout", "four", "fanout 'four' is not a whole number")])
def test_a_garbled_width_row_fails(results, column, text, reason):
    path = results / "inv_8.pw.csv"
    garble(path, 5, column, text)
    with pytest.raises(BadInput) as raised:
        plot.read_widths(path)
    message = str(raised.value)
    assert message.startswith(f"{path}: row Y_A0 (fanout {'four' if column == 'fanout' else 1}, ") and reason in message
    assert message.endswith(", line 5; efset prove inv_8 writes it")


def test_a_file_with_the_former_set_name_fails_on_its_first_such_row(results):
    path = results / "inv_8.pw.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line.replace(",test,", ",held_out,") for line in lines) + "\n")
    number = next(number for number, line in enumerate(lines, 1) if ",test," in line)
    with pytest.raises(BadInput) as raised:
        plot.read_widths(path)
    message = str(raised.value)
    assert "\n" not in message and message.startswith(f"{path}: row Y_A0 (fanout 1, held_out charge ")
    assert f"set 'held_out' is the former name of set test, line {number};" in message


@pytest.mark.parametrize("line, fanout", [("# no widths with 1 loads of Y_A1: the solver finds no flip up to 100 fC", 1),
                                          ("# no widths with 4 loads: the solver failed on them", 4)])
def test_a_line_of_no_widths_is_read(results, line, fanout):
    path = results / "inv_8.pw.csv"
    path.write_text(path.read_text() + line + "\n")
    _, gaps = plot.read_width_file(path)
    assert gaps == [dict(key="Y_A1" if "Y_A1" in line else None, fanout=fanout, reason=line.split(": ", 1)[1])]


@pytest.mark.parametrize("line", ["# no widths with 0 loads of Y_A1: the solver failed on them",
                                  "# no widths with four loads of Y_A1: the solver failed on them",
                                  "# no widths with 4 loads of Y_A1"])
def test_a_garbled_line_of_no_widths_fails(results, line):
    path = results / "inv_8.pw.csv"
    text = path.read_text()
    path.write_text(text + line + "\n")
    with pytest.raises(BadInput, match=rf"{path}, line {len(text.splitlines()) + 1}: .* is not '# no widths with N loads"):
        plot.read_widths(path)


def test_a_repeated_width_row_fails(results):
    path = results / "inv_8.pw.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines + [lines[4]]) + "\n")
    with pytest.raises(BadInput, match=f"repeats the row of line 5, line {len(lines) + 1};"):
        plot.read_widths(path)


def test_missing_widths_name_efset_prove(tmp_path):
    with pytest.raises(MissingInput, match="inv_8.pw.csv not found; run efset prove inv_8"):
        plot.read_widths(tmp_path / "inv_8.pw.csv")


# what the figures leave out
def test_width_figure_names_the_node_states_the_solver_failed_on(config):
    text = words(plot.width_plot(config, "nand3_1", WIDTHS))
    keys = ["a_193_47_A1B0C0", "a_193_47_A1B0C1", "a_109_47_A1B1C0", "a_193_47_A1B1C0"]
    assert f"left out, the solver failed on them (efset prove prints its error): {', '.join(key + '@4' for key in keys)}" in text
    assert "Y_A0B0C0@4" not in text and "drawn, though" not in text


def test_width_figure_names_missing_rows_lost_points_and_the_proof_left_out(config):
    text = words(plot.width_plot(config, "mux2_1", WIDTHS))
    assert "left out, the solver failed on them (efset prove prints its error): a_218_47_A00A11S0@4" in text
    # node-states the solver finds no flip of have no rows in a file of the former writer
    assert "left out, no rows with 4 loads in mux2_1.pw.csv: a_505_21_A00A10S0@4," in text
    assert "a_439_47_A01A10S1@4 (5 of 18 charges)" in text and "a_76_199_A00A10S0@4 (5 of 18 charges)" in text
    assert ("drawn, though the proof leaves them out ([proof] left_out in cells.toml): a_76_199_A01A10S0@4, a_76_199_A01A11S0@4"
            in text)
    assert "X_A00A10S0@4" not in text


def test_width_figure_names_every_node_state_of_a_failed_load(config, results):
    path = results / "inv_8.pw.csv"
    lines = [line for line in path.read_text().splitlines() if ",4," not in line]
    path.write_text("\n".join(lines + ["# no widths with 4 loads: the solver failed on them (efset prove prints its error)"]) + "\n")
    text = words(plot.width_plot(config, "inv_8", results))
    assert "left out, the solver failed on them (efset prove prints its error): every node-state@4" in text
    assert "no rows" not in text


def test_width_figure_names_a_node_state_without_rows_then_with_its_written_reason(config, results):
    path = results / "inv_8.pw.csv"
    text = words(plot.width_plot(config, "inv_8", results))
    assert "left out, no rows with 4 loads in inv_8.pw.csv: Y_A1@4" in text
    path.write_text(path.read_text() + "# no widths with 4 loads of Y_A1: the solver finds no flip up to 100 fC\n")
    text = words(plot.width_plot(config, "inv_8", results))
    assert "left out, the solver finds no flip up to 100 fC: Y_A1@4" in text and "no rows" not in text


def solver_rows(flips):
    """A table of the solver's rows as read_results gives it, from {(key, fanout): flips}."""
    table = {fanout: {} for fanout in (1, 2, 4)}
    for (key, fanout), flip in flips.items():
        table[fanout][key] = {"flips": flip, "qcrit_fc": "5.0" if flip == "yes" else ""}
    return table


@pytest.mark.parametrize("order", [("Y_A0", "Y_A1"), ("Y_A1", "Y_A0")])
def test_load_notes_name_what_does_not_flip(config, order):
    flips = {(order[0], 1): "yes", (order[0], 2): "no", (order[0], 4): "yes",
             (order[1], 1): "yes", (order[1], 2): "yes", (order[1], 4): "no"}
    notes = plot.load_notes(config, "inv_8", Path("inv_8.qcrit.csv"), solver_rows(flips))
    assert notes == [f"left out, no flip with 4 loads in the solver rows of inv_8.qcrit.csv: {order[1]}",
                     f"left out, no flip in the solver rows of inv_8.qcrit.csv: {order[0]}@2"]


def test_load_notes_name_a_missing_row_and_nothing_where_all_flip(config):
    flips = {("Y_A0", 1): "yes", ("Y_A0", 4): "yes"}
    assert plot.load_notes(config, "inv_8", Path("inv_8.qcrit.csv"), solver_rows(flips)) == [
        "left out, no solver row in inv_8.qcrit.csv: Y_A0@2"]
    flips[("Y_A0", 2)] = "yes"
    assert plot.load_notes(config, "inv_8", Path("inv_8.qcrit.csv"), solver_rows(flips)) == []


# efset report
def test_report_writes_every_figure(config, results, tmp_path):
    out = tmp_path / "report"
    written = plot.report(config, ["inv_8"], out, results, stamp="efset report inv_8 at commit test")
    assert written == [out / "width_inv_8.png", out / "load_inv_8.png"]
    assert sorted(path.name for path in out.iterdir()) == ["load_inv_8.png", "width_inv_8.png"]
    for path in written:
        assert path.read_bytes().startswith(b"\x89PNG")


@pytest.mark.parametrize("fault", ["garbled", "repeated"])
def test_report_writes_no_figure_where_a_later_one_fails(config, results, tmp_path, fault):
    # the width figure is drawn first, and the load figure reads the critical charges
    out = tmp_path / "report"
    out.mkdir()
    (out / "width_inv_8.png").write_bytes(b"earlier")
    path = results / "inv_8.qcrit.csv"
    lines = path.read_text().splitlines()
    if fault == "garbled":
        lines[9] = lines[9].replace(",64.5934,", ",6.4.5934,", 1)
    else:
        lines.append(lines[9])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BadInput, match="row Y_A0 \\(engine solver, fanout 4\\)"):
        plot.report(config, ["inv_8"], out, results)
    assert [item.name for item in out.iterdir()] == ["width_inv_8.png"]
    assert (out / "width_inv_8.png").read_bytes() == b"earlier"


def test_report_of_a_second_cell_without_widths_writes_nothing(config, results, tmp_path):
    out = tmp_path / "report"
    with pytest.raises(MissingInput, match="nand3_1.pw.csv not found; run efset prove nand3_1"):
        plot.report(config, ["inv_8", "nand3_1"], out, results)
    assert not out.exists() or not list(out.iterdir())
