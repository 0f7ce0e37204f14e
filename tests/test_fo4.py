from pathlib import Path

import pytest

from efset import cells, delay, fo4, liberty
from efset.delay import Arc
from efset.fo4 import Fo4Error, Row
from efset.spice.runner import Runner

CASES = Path(__file__).parent / "cases" / "fo4"
PS, NS = 1e-12, 1e-9


@pytest.fixture(scope="module")
def config():
    return cells.load()


def row(kit_error, written=True, arc="A_Y_rise", gap=0.0):
    """An arc at 100 ps in ngspice and the kit; the solver is off the kit by kit_error % and off ngspice by gap ps."""
    solved = 100 * PS * (1 + kit_error / 100)
    return Row("t", arc, "A", "rise", "", 60 * PS, solved, solved - gap * PS, 100 * PS, solved, solved, 100 * PS, written)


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


def test_results_round_trip(tmp_path):
    rows = [row(4.5, arc="A_Y_rise", gap=0.25), row(-7.0, written=False, arc="A_Y_fall")]
    fo4.write(tmp_path / "fo4.csv", rows, "efset fo4")
    back = fo4.read(tmp_path / "fo4.csv")
    assert [(found.arc, found.written) for found in back] == [("A_Y_rise", True), ("A_Y_fall", False)]
    assert back[0].ngspice_delay == pytest.approx(rows[0].ngspice_delay, abs=0.001 * PS)
    assert back[1].kit_error("slew") == pytest.approx(-7.0, abs=0.01)


# absent.csv is not among the cases
@pytest.mark.parametrize("name, words", [("absent.csv", "not found"), ("garbled.csv", "line 4: solver_delay_ps '119.4x0'"),
                                         ("columns.csv", "columns")])
def test_bad_results_file_fails_in_one_line(config, capsys, name, words):
    path = CASES / name
    assert fo4.main(config, fo4.CELLS, "efset fo4 --reread", reread=True, path=path) == 1
    printed = capsys.readouterr().out
    assert printed.count("\n") == 1 and str(path) in printed and words in printed


def test_missing_liberty_fails_in_one_line(config, tmp_path):
    with pytest.raises(liberty.LibertyError) as raised:
        fo4.run(config, ["inv_8"], liberty_path=tmp_path / "absent.lib")
    assert str(tmp_path / "absent.lib") in str(raised.value) and "\n" not in str(raised.value)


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
