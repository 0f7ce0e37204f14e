from pathlib import Path

import pytest

from efset.kit import Kit
from efset.timing.liberty import LibertyError, read

CASES = Path(__file__).parents[1] / "cases" / "liberty"
GRID = CASES / "grid.lib"
CELLS = ("nand3_1", "a211oi_2", "mux2_1", "inv_8")
NS, PF = 1e-9, 1e-12

# slew index 0.1 0.3 0.7 ns, load index 0.001 0.002 0.004 0.008 pF, values in ns
#   1  2  4  7
#   3  5  8 12
#   6  9 13 19
POINTS = {
    "inside both": (0.15, 0.003, 0.75 * (0.5 * 2 + 0.5 * 4) + 0.25 * (0.5 * 5 + 0.5 * 8)),
    "inside slew only": (0.5, 0.002, 0.5 * 5 + 0.5 * 9),
    "inside load only": (0.3, 0.005, 0.75 * 8 + 0.25 * 12),
    "last intervals": (0.6, 0.007, 0.25 * (0.25 * 8 + 0.75 * 12) + 0.75 * (0.25 * 13 + 0.75 * 19)),
    "on a knot": (0.3, 0.004, 8.0),
    "last knot": (0.7, 0.008, 19.0),
    "below slew": (0.0, 0.002, 1.5 * 2 - 0.5 * 5),
    "above slew": (0.9, 0.001, -0.5 * 3 + 1.5 * 6),
    "below load": (0.7, 0.0005, 1.5 * 6 - 0.5 * 9),
    "above load": (0.3, 0.012, -1.0 * 8 + 2.0 * 12),
    "above both": (0.9, 0.012, -0.5 * (-1.0 * 8 + 2.0 * 12) + 1.5 * (-1.0 * 13 + 2.0 * 19)),
}


@pytest.fixture(scope="module")
def grid():
    library = read(GRID, ["grid_slew_load", "grid_load_slew"])
    return {name: cell.arcs("A", "rise")[0].delay for name, cell in library.cells.items()}


@pytest.fixture(scope="module")
def kit():
    return read(Kit().liberty(), [Kit().cell(short) for short in CELLS])


@pytest.mark.parametrize("slew, load, expected", POINTS.values(), ids=POINTS.keys())
def test_lookup_on_grid(grid, slew, load, expected):
    assert grid["grid_slew_load"].lookup(slew * NS, load * PF) == pytest.approx(expected * NS, rel=1e-12)


@pytest.mark.parametrize("slew, load, expected", POINTS.values(), ids=POINTS.keys())
def test_load_first_template_gives_same_lookup(grid, slew, load, expected):
    swapped = grid["grid_load_slew"]
    assert (swapped.slew_axis, swapped.load_axis) == (1, 0)
    assert swapped.lookup(slew * NS, load * PF) == pytest.approx(expected * NS, rel=1e-12)


def test_kit_nand3_cell_fall_by_hand(kit):
    [arc] = kit.cells["sky130_fd_sc_hd__nand3_1"].arcs("A", "fall")
    assert arc.delay.kind == "cell_fall"

    # slew 0.1 ns between index_1 0.0531329 and 0.122474; load 4 x 0.002301 pF between index_2 0.0085584600
    # and 0.0220565; corners 0.1021642 0.1958182 (slew low) and 0.1237350 0.2182345 (slew high), in ns
    slew_weight = (0.1 - 0.0531329) / (0.122474 - 0.0531329)
    load_weight = (4 * 0.002301 - 0.00855846) / (0.0220565 - 0.00855846)
    expected = ((1 - slew_weight) * ((1 - load_weight) * 0.1021642 + load_weight * 0.1958182)
                + slew_weight * ((1 - load_weight) * 0.1237350 + load_weight * 0.2182345))
    assert arc.delay.lookup(0.1 * NS, 4 * 0.002301 * PF) == pytest.approx(expected * NS, rel=1e-9)


def test_kit_header(kit):
    assert kit.thresholds == {
        "input_threshold_pct_rise": 0.5, "input_threshold_pct_fall": 0.5,
        "output_threshold_pct_rise": 0.5, "output_threshold_pct_fall": 0.5,
        "slew_lower_threshold_pct_rise": 0.2, "slew_lower_threshold_pct_fall": 0.2,
        "slew_upper_threshold_pct_rise": 0.8, "slew_upper_threshold_pct_fall": 0.8,
    }
    assert kit.time_unit == pytest.approx(1e-9, rel=1e-12)
    assert kit.capacitance_unit == pytest.approx(1e-12, rel=1e-12)
    assert kit.voltage_unit == 1.0
    assert kit.nom_voltage == pytest.approx(1.8)
    assert kit.slew_derate_from_library == 1.0


def test_kit_nand3_pins(kit):
    pins = kit.cells["sky130_fd_sc_hd__nand3_1"].pins
    assert pins["A"].direction == "input"
    assert pins["A"].capacitance == pytest.approx(0.002301, rel=1e-9)
    assert (pins["A"].rise_capacitance, pins["A"].fall_capacitance) == pytest.approx((0.00235, 0.002253), rel=1e-9)
    assert pins["Y"].direction == "output"
    assert pins["Y"].function == "(!A) | (!B) | (!C)"


def test_kit_arcs(kit):
    senses = {arc.timing.timing_sense for arc in kit.cells["sky130_fd_sc_hd__mux2_1"].arcs("S", "rise")}
    assert senses == {"positive_unate", "negative_unate"}

    [arc] = kit.cells["sky130_fd_sc_hd__inv_8"].arcs("A", "fall")
    assert (arc.pin, arc.delay.kind, arc.transition.kind) == ("Y", "cell_fall", "fall_transition")
    assert (arc.delay.slew_axis, arc.delay.load_axis) == (0, 1)
    assert arc.timing.timing_type == "combinational"

    for short, inputs in (("nand3_1", ("A", "B", "C")), ("a211oi_2", ("A1", "A2", "B1", "C1"))):
        cell = kit.cells[Kit().cell(short)]
        for name in inputs:
            for edge in ("rise", "fall"):
                assert len(cell.arcs(name, edge)) == 1


def test_defaults_when_absent():
    library = read(GRID, ["grid_slew_load"])
    timing = library.cells["grid_slew_load"].pins["Y"].timing[0]
    assert library.slew_derate_from_library == 1.0
    assert (timing.timing_type, timing.when) == ("combinational", None)
    assert library.templates["load_slew"].variable_1 == "total_output_net_capacitance"


ERRORS = {
    "missing file": ("absent.lib", "grid_slew_load", "{path}: cannot read Liberty file: No such file or directory"),
    "cell absent": ("grid.lib", "sky130_fd_sc_hd__nand3_1", "{path}: cell sky130_fd_sc_hd__nand3_1 not found"),
    "unterminated": ("unterminated.lib", "grid_slew_load",
                     "{path}, cell grid_slew_load, line 42: group timing () opened at line 34 is not closed"),
    "brace missing": ("brace_missing.lib", "grid_slew_load",
                      "{path}, cell grid_slew_load, line 45: cell group inside cell (grid_slew_load); "
                      "a closing brace is missing above"),
    "short row": ("short_row.lib", "grid_slew_load",
                  "{path}, cell grid_slew_load, line 40: cell_rise (slew_load) values row 2 has 3 numbers for 4 index points"),
    "not a number": ("not_a_number.lib", "grid_slew_load",
                     "{path}, cell grid_slew_load, line 41: cell_rise (slew_load) values: '1O' is not a number"),
    "threshold missing": ("no_threshold.lib", "grid_slew_load",
                          "{path}: library header lacks slew_upper_threshold_pct_fall"),
}


@pytest.mark.parametrize("name, cell, message", ERRORS.values(), ids=ERRORS.keys())
def test_bad_input(name, cell, message):
    path = CASES / name
    with pytest.raises(LibertyError) as error:
        read(path, [cell])
    assert str(error.value) == message.format(path=path)
