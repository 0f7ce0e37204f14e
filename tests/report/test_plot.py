import math
import shutil
from pathlib import Path

import pytest

from efset import cells
from efset.report import plot
from efset.errors import BadInput, MissingInput
from efset.spice.runner import Runner

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "inputs"


@pytest.fixture(scope="module")
def config():
    return cells.load(ROOT / "cells.toml")


@pytest.fixture
def results(tmp_path):
    shutil.copytree(CASES / "results", tmp_path / "results")
    return tmp_path / "results"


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
    assert {row["set"] for row in rows} == {"training", "held_out"} and {row["fanout"] for row in rows} == {1, 2, 4}


@pytest.mark.parametrize("column, text, reason", [("width_ps", "1.2.3", "width_ps '1.2.3' is not a number"),
                                                  ("charge_fc", "", "charge_fc '' is not a number"),
                                                  ("charge_fc", "-1", "charge_fc '-1' is not a finite figure of zero or more"),
                                                  ("width_ps", "inf", "width_ps 'inf' is not a finite figure"),
                                                  ("set", "test", "set 'test' is neither training nor held_out"),
                                                  ("fanout", "four", "fanout 'four' is not a whole number")])
def test_a_garbled_width_row_fails(results, column, text, reason):
    path = results / "inv_8.pw.csv"
    garble(path, 5, column, text)
    with pytest.raises(BadInput) as raised:
        plot.read_widths(path)
    message = str(raised.value)
    assert message.startswith(f"{path}: row Y_A0 (fanout {'four' if column == 'fanout' else 1}, ") and reason in message
    assert message.endswith(", line 5; efset prove inv_8 writes it")


def test_a_repeated_width_row_fails(results):
    path = results / "inv_8.pw.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines + [lines[4]]) + "\n")
    with pytest.raises(BadInput, match=f"repeats the row of line 5, line {len(lines) + 1};"):
        plot.read_widths(path)


def test_missing_widths_name_efset_prove(tmp_path):
    with pytest.raises(MissingInput, match="inv_8.pw.csv not found; run efset prove inv_8"):
        plot.read_widths(tmp_path / "inv_8.pw.csv")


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
