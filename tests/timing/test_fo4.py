from pathlib import Path

import pytest

from efset import cli, cells
from efset.timing import delay, fo4, liberty
from efset.timing.delay import Arc
from efset.timing.fo4 import Fo4Error, Row
from efset.spice.runner import Runner, values

ROOT = Path(__file__).resolve().parents[2]
CASES = Path(__file__).parents[1] / "cases" / "fo4"
PS, NS = 1e-12, 1e-9


@pytest.fixture(scope="module")
def config():
    return cells.load()


def row(kit_error, written=True, arc="A_Y_rise", gap=0.0, ngspice_error=None, lumped_error=0.0):
    """An arc whose kit figures are 100 ps; the solver is off the kit by kit_error % and off ngspice by gap ps, or
    ngspice off the kit by ngspice_error %; the lumped load is off the kit by lumped_error %."""
    solved = 100 * PS * (1 + kit_error / 100)
    reference = solved - gap * PS if ngspice_error is None else 100 * PS * (1 + ngspice_error / 100)
    lumped = 100 * PS * (1 + lumped_error / 100)
    return Row("t", arc, "A", "rise", "", 60 * PS, solved, reference, 100 * PS, solved, reference, 100 * PS, written,
               lumped, lumped)


@pytest.mark.parametrize("ngspice, solver, inside", [
    (20, 21.99, True), (20, 22.01, False), (20, 18.01, True), (20, 17.99, False),
    (100, 104.99, True), (100, 105.01, False), (100, 95.01, True), (100, 94.99, False),
])
def test_bound_floor_and_percentage(ngspice, solver, inside):
    assert fo4.within(solver * PS, ngspice * PS) is inside


@pytest.mark.parametrize("order", [1, -1])
def test_gate_names_the_worst_arc_left_out_ones_included(order):
    # the solver's own bound holds on every arc, whether the kit comparison left it out or not
    rows = [row(0, arc="A_Y_rise"), row(0, arc="A_Y_fall", gap=6.0), row(0, arc="B_Y_fall", written=False, gap=9.0)][::order]
    failure = fo4.ngspice_gate(rows, "delay").failure
    assert "t B_Y_fall" in failure and "\n" not in failure and "1 more arcs" in failure
    assert fo4.ngspice_gate([row(0, arc="A_Y_rise")], "delay").failure is None


def test_left_out_arc_must_be_an_arc_of_its_cell(config):
    assert fo4.leave_out_names(config, ["mux2_1"], {"mux2_1": ["S_X_rise_A00A11"], "nand3_1": ["Z"]}) == {("mux2_1", "S_X_rise_A00A11")}
    with pytest.raises(Fo4Error, match="arc S_X_rise is not an arc of cell mux2_1"):
        fo4.leave_out_names(config, ["mux2_1"], {"mux2_1": ["S_X_rise"]})


@pytest.mark.parametrize("errors, expected", [([3, -8, 1], 3), ([2, -6, 10, -4], 5)], ids=["odd", "even"])
def test_median_over_written_arcs(errors, expected):
    for ordered in (errors, errors[::-1]):
        rows = [row(error) for error in ordered] + [row(50, written=False), row(-0.5, written=False)]
        assert fo4.median_kit_error(rows, "delay") == pytest.approx(expected)
        assert fo4.median_kit_error(rows, "slew") == pytest.approx(expected)


def test_medians_over_every_arc_written_or_not():
    # solver, ngspice and lumped errors in percent; the left-out arcs count too
    errors = [(3, -1, 20), (-8, 4, -12), (1, -6, 15), (12, 2, -30)]
    for order in (1, -1):
        rows = [row(solver, written=number % 2 == 0, ngspice_error=ngspice, lumped_error=lumped)
                for number, (solver, ngspice, lumped) in enumerate(errors)][::order]
        for name in fo4.FIGURES:
            assert fo4.median_all(rows, name, "solver") == pytest.approx(5.5)
            assert fo4.median_all(rows, name, "ngspice") == pytest.approx(3)
            assert fo4.median_all(rows, name, "lumped") == pytest.approx(17.5)
        assert fo4.median_kit_error(rows, "delay") == pytest.approx(2)
    assert fo4.median_all(rows[:3], "delay", "lumped") == pytest.approx(15)
    assert fo4.median_lines(rows)[0] == ("median |error| of the delay against the kit over all 4 arcs, written and left out: "
                                         "copies (solver) 5.50%, copies (ngspice) 3.00%, lumped load (ngspice) 17.50%")


def test_median_without_a_figure_is_none():
    rows = [row(3), row(5)]
    rows[1].lumped_slew = float("nan")
    assert fo4.median_all(rows, "slew", "lumped") != fo4.median_all(rows, "slew", "lumped")
    assert "lumped load (ngspice) none%" in fo4.median_lines(rows)[1]


@pytest.fixture(scope="module")
def mux2():
    return liberty.read(CASES / "mux2.lib", "sky130_fd_sc_hd__mux2_1").cells["sky130_fd_sc_hd__mux2_1"]


@pytest.mark.parametrize("sense, rise, fall", [("positive_unate", 0.21, 0.31), ("negative_unate", 0.42, 0.52)])
def test_group_of_a_non_unate_pin_by_sense(mux2, sense, rise, fall):
    for edge, value in (("rise", rise), ("fall", fall)):
        group = fo4.kit_group(mux2, Arc("mux2_1", "S", "X", edge, (("A0", 0), ("A1", 1)), sense))
        assert group.timing.timing_sense == sense
        assert group.delay.lookup(60 * PS, 10e-15) == pytest.approx(value * NS)


def test_group_of_a_unate_pin(mux2):
    group = fo4.kit_group(mux2, Arc("mux2_1", "A0", "X", "fall", (("A1", 0), ("S", 0)), "positive_unate"))
    assert group.delay.lookup(60 * PS, 10e-15) == pytest.approx(0.25 * NS)
    assert group.transition.lookup(60 * PS, 10e-15) == pytest.approx(0.06 * NS)
    with pytest.raises(Fo4Error, match="A0_X_fall_A10S0") as raised:
        fo4.kit_group(mux2, Arc("mux2_1", "A0", "X", "fall", (("A1", 0), ("S", 0)), "negative_unate"))
    assert "\n" not in str(raised.value)


def test_load_in_farads(config):
    library = fo4.kit_library(config, ["nand3_1"])
    assert config.cell("nand3_1").load_pin == "A"
    assert fo4.load(library, config.cell("nand3_1")) == pytest.approx(4 * 0.002301e-12, rel=1e-9)


def test_results_round_trip(tmp_path, config, capsys):
    rows = [row(4.5, arc="A_Y_rise", gap=0.25, lumped_error=13.25), row(-7.0, written=False, arc="A_Y_fall", lumped_error=-2.5)]
    fo4.write(tmp_path / "fo4.csv", rows, "efset fo4")
    lines = (tmp_path / "fo4.csv").read_text().splitlines()
    assert lines[-2:] == [f"# {line}" for line in fo4.median_lines(rows)]
    entry = dict(zip(fo4.COLUMNS, lines[2].split(",")))
    assert (entry["lumped_delay_ps"], entry["lumped_kit_delay_error_pct"]) == ("113.250", "13.25")
    assert (entry["lumped_slew_ps"], entry["lumped_kit_slew_error_pct"]) == ("113.250", "13.25")
    back = fo4.read(tmp_path / "fo4.csv")
    assert [(found.arc, found.written) for found in back] == [("A_Y_rise", True), ("A_Y_fall", False)]
    assert back[0].ngspice_delay == pytest.approx(rows[0].ngspice_delay, abs=0.001 * PS)
    assert back[1].kit_error("slew") == pytest.approx(-7.0, abs=0.01)
    assert back[1].kit_error("delay", "lumped") == pytest.approx(-2.5, abs=0.01)

    fo4.main(config, fo4.CELLS, "efset fo4 --reread", reread=True, path=tmp_path / "fo4.csv")
    printed = capsys.readouterr().out.splitlines()
    assert all(line in printed for line in fo4.median_lines(back))


# absent.csv is not among the cases; columns.csv is a file of the columns before the lumped load
@pytest.mark.parametrize("name, words", [
    ("absent.csv", ["not found"]),
    ("garbled.csv", ["line 4: solver_delay_ps '119.4x0'"]),
    ("lumped_garbled.csv", ["line 3: lumped_slew_ps '108.9.1'"]),
    ("columns.csv", ["line 2: columns lack lumped_delay_ps, lumped_kit_delay_error_pct, lumped_slew_ps, "
                     "lumped_kit_slew_error_pct"]),
    ("unknown.csv", ["line 2: unknown columns lumped_fanout"]),
])
def test_bad_results_file_fails_in_one_line(capsys, monkeypatch, name, words):
    path = CASES / name
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(fo4, "RESULTS", path)
    assert cli.main(["fo4", "--reread"]) == 1
    captured = capsys.readouterr()
    assert captured.err.startswith("efset: ") and captured.err.count("\n") == 1 and "Traceback" not in captured.err
    for word in [str(path), *words]:
        assert word in captured.err


def test_missing_liberty_fails_in_one_line(config, tmp_path):
    with pytest.raises(liberty.LibertyError) as raised:
        fo4.run(config, ["inv_8"], liberty_path=tmp_path / "absent.lib")
    assert str(tmp_path / "absent.lib") in str(raised.value) and "\n" not in str(raised.value)


@pytest.mark.ngspice
def test_nand3_1_lumped_load_against_a_deck_by_hand(config, tmp_path):
    # four times the 0.002301 pF of pin A of nand3_1 in the kit's tt Liberty
    library = fo4.kit_library(config, ["nand3_1"])
    assert fo4.load(library, config.cell("nand3_1")) == pytest.approx(9.204e-15, rel=1e-9)
    [arc] = [arc for arc in delay.arcs(config.cell("nand3_1")) if arc.name == "C_Y_rise_A1B1"]
    runner = Runner(folder=tmp_path / "runs", cache=None, workers=1)
    lumped = delay.measure(config, [arc], fo4.RAMP, delay.TT, runner, loads={"nand3_1": 9.204e-15}, stem="lumped")[arc]

    cell = config.cell("nand3_1")
    deck = "\n".join(["* nand3_1 C to Y rising into 9.204 fF, a deck written apart from the project's deck builder", *config.kit.fet_models("tt"),
                      f".temp {config.temp:g}", f".include {ROOT / 'build/extracted' / cell.name}.spice", "vdd vdd 0 1.8",
                      "va a 0 1.8", "vb b 0 1.8", "vc c 0 PWL(0 1.8 100p 1.8 200p 0)",
                      f"x1 a b c 0 0 vdd vdd y {cell.name}", "cy y 0 9.204f", ".control", "tran 1p 1.5n 0 1p",
                      "meas tran tpd trig v(c) val=0.9 fall=1 targ v(y) val=0.9 rise=1",
                      "meas tran tr trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1", ".endc", ".end"]) + "\n"
    by_hand = values(runner.run("by_hand", deck).text)
    assert lumped.delay == pytest.approx(by_hand["tpd"], abs=0.3 * PS)
    assert lumped.slew == pytest.approx(by_hand["tr"], abs=0.3 * PS)
    assert lumped.input_slew == pytest.approx(60 * PS, abs=0.1 * PS)


@pytest.mark.ngspice
def test_inv_8_falling_arc_end_to_end(config, tmp_path):
    [arc] = [arc for arc in delay.arcs(config.cell("inv_8")) if arc.name == "A_Y_fall"]
    thresholds = delay.Thresholds.of(fo4.kit_library(config, ["inv_8"]))
    solved = fo4.solver_timings(config, "inv_8", [arc], thresholds=thresholds)[arc]
    runner = Runner(folder=tmp_path / "runs", cache=None, workers=1)
    reference = delay.measure(config, [arc], fo4.RAMP, thresholds, runner)[arc]
    assert solved.input_slew == pytest.approx(60 * PS, abs=0.1 * PS)
    assert reference.input_slew == pytest.approx(60 * PS, abs=0.1 * PS)
    assert fo4.within(solved.delay, reference.delay)
    assert fo4.within(solved.slew, reference.slew)


# the last line of efset fo4
def test_last_line_with_no_miss():
    rows = [row(1, arc="A_Y_rise"), row(-2, arc="A_Y_fall"), row(50, arc="B_Y_fall", written=False)]
    line, status = fo4.summary(rows, fo4.gates(rows))
    assert status == 0
    assert line == ("fo4 passed: 3 arcs within the ngspice bound, none past it, 1 left out of the kit medians (0 of them past"
                    " the ngspice bound); kit medians of 2 written arcs within 10%")


@pytest.mark.parametrize("order", [1, -1])
def test_last_line_with_a_written_miss(order):
    rows = [row(1, arc="A_Y_rise"), row(1, arc="A_Y_fall", gap=6.0), row(50, arc="B_Y_fall", written=False)][::order]
    line, status = fo4.summary(rows, fo4.gates(rows))
    assert status == 1
    assert line.startswith("fo4 failed: 2 arcs within the ngspice bound, 1 past it, 1 left out of the kit medians (0 of them"
                           " past the ngspice bound); t A_Y_fall: solver delay")


def test_last_line_with_a_left_out_miss_fails_as_before():
    # a left-out arc is out of the kit medians only, and the ngspice bound still holds on it
    rows = [row(1, arc="A_Y_rise"), row(-1, arc="A_Y_fall"), row(50, arc="B_Y_fall", written=False, gap=9.0)]
    line, status = fo4.summary(rows, fo4.gates(rows))
    assert status == 1
    assert line.startswith("fo4 failed: 2 arcs within the ngspice bound, 1 past it, 1 left out of the kit medians (1 of them"
                           " past the ngspice bound); t B_Y_fall")


def test_last_line_with_the_kit_median_past_its_limit():
    rows = [row(12, arc="A_Y_rise"), row(-11, arc="A_Y_fall")]
    line, status = fo4.summary(rows, fo4.gates(rows))
    assert status == 1
    assert line.startswith("fo4 failed: 2 arcs within the ngspice bound, none past it, none left out of the kit medians;"
                           " median |solver - kit| delay error is 11.50%")
