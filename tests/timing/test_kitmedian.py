from pathlib import Path

import numpy as np
import pytest

from efset import cli, cells
from efset.errors import EfsetError, MissingInput
from efset.extract import layout
from efset.extract.netlist import parse_subckt
from efset.timing import delay, kitmedian, liberty
from efset.timing.kitmedian import KitMedianError, Point, Row
from efset.spice.runner import Runner, values

ROOT = Path(__file__).resolve().parents[2]
CASES = Path(__file__).parents[1] / "cases" / "kitmedian"
PS, FF, NS = 1e-12, 1e-15, 1e-9


@pytest.fixture(autouse=True)
def in_root(monkeypatch):
    monkeypatch.chdir(ROOT)


@pytest.fixture(scope="module")
def config():
    return cells.load(ROOT / "cells.toml")


@pytest.fixture(scope="module")
def kit(config):
    return liberty.read(config.kit.liberty(kitmedian.CORNER), [config.cell(short).name for short in kitmedian.CELLS])


def case(config, short):
    return liberty.read(CASES / "arcs.lib", config.cell(short).name)


def one_line(raised, *words):
    message = str(raised.value)
    assert "\n" not in message
    for word in words:
        assert word in message, message


@pytest.mark.parametrize("count, expected", [(7, [0, 3, 6]), (4, [0, 1, 3]), (2, [0, 1]), (1, [0])])
def test_first_middle_and_last_position(count, expected):
    assert kitmedian.positions(count) == expected


def test_kit_value_at_a_grid_point_as_read_from_the_liberty_text(config, kit):
    # nand3_1, timing group from A at line 91706 of the kit's tt Liberty; index_1 is the input transition
    # (0.01 ... 1.5 ns) and index_2 the load (0.0005 ... 0.146494 pF)
    group = next(timing for timing in kit.cells[config.cell("nand3_1").name].pins["Y"].timing if timing.related_pin == "A")
    assert kitmedian.grid_value(group.tables["cell_fall"], 3, 3) == pytest.approx(0.1237350 * NS, rel=1e-9)
    assert kitmedian.grid_value(group.tables["cell_rise"], 6, 6) == pytest.approx(1.6669134 * NS, rel=1e-9)
    # the last input transition with the first load, and the other way round
    assert kitmedian.grid_value(group.tables["rise_transition"], 6, 0) == pytest.approx(0.1997629 * NS, rel=1e-9)
    assert kitmedian.grid_value(group.tables["rise_transition"], 0, 6) == pytest.approx(1.3990794 * NS, rel=1e-9)


def test_points_of_a_table_with_the_load_first(config):
    [found] = kitmedian.kit_arcs(config, case(config, "inv_8"), "inv_8")
    assert found.arc.name == "A_Y_rise" and found.kind == "combinational" and found.input_edge == "fall"
    by_position = {(point.slew_position, point.load_position): point for point in found.points}
    assert sorted(by_position) == [(i, j) for i in (0, 1, 2) for j in (0, 1, 3)]
    point = by_position[2, 0]
    assert (point.input_transition, point.load) == (pytest.approx(0.7 * NS), pytest.approx(0.001e-12))
    assert (point.kit_delay, point.kit_transition) == (pytest.approx(6 * NS), pytest.approx(16 * NS))
    assert by_position[0, 3].kit_delay == pytest.approx(7 * NS)
    assert by_position[1, 1].kit_delay == pytest.approx(5 * NS)


def test_every_delay_arc_of_the_six_cells(config, kit):
    names = {short: sorted(found.arc.name for found in kitmedian.kit_arcs(config, kit, short)) for short in kitmedian.CELLS}
    assert names["nand3_1"] == sorted(f"{pin}_Y_{edge}_{side}" for pin, side in (("A", "B1C1"), ("B", "A1C1"), ("C", "A1B1"))
                                      for edge in ("rise", "fall"))
    assert len(names["a211oi_2"]) == 8 and "B1_Y_rise_A10A20C10" in names["a211oi_2"]
    # S of mux2_1 has a positive and a negative group, each with its own first side vector
    assert [name for name in names["mux2_1"] if name.startswith("S_")] == ["S_X_fall_A00A11", "S_X_fall_A01A10",
                                                                          "S_X_rise_A00A11", "S_X_rise_A01A10"]
    assert names["inv_8"] == ["A_Y_fall", "A_Y_rise"]
    assert names["dlxtp_1"] == ["D_Q_fall_GATE1", "D_Q_rise_GATE1", "GATE_Q_fall_D0", "GATE_Q_rise_D1"]
    assert names["dfxtp_1"] == ["CLK_Q_fall_D0", "CLK_Q_rise_D1"]
    for short in kitmedian.CELLS:
        assert all(len(found.points) == 9 for found in kitmedian.kit_arcs(config, kit, short))
    kinds = {found.arc.name: (found.kind, found.input_edge) for found in kitmedian.kit_arcs(config, kit, "dlxtp_1")}
    assert kinds["GATE_Q_fall_D0"] == ("clock", "rise") and kinds["D_Q_fall_GATE1"] == ("transparent", "fall")


@pytest.mark.parametrize("short, words", [
    ("dlxtp_1", ["line", "falling_edge arc from GATE to Q", "rising_edge"]),
    ("nand3_1", ["line", "cell_rise but no rise_transition"]),
    ("mux2_1", ["line", "follow S as a combinational non_unate arc"]),
    ("a211oi_2", ["line", "cell_fall", "is 0 at input transition 1.5 and load 0.0005"]),
])
def test_an_arc_that_cannot_be_measured_is_an_error(config, short, words):
    with pytest.raises(KitMedianError) as raised:
        kitmedian.kit_arcs(config, case(config, short), short)
    one_line(raised, str(CASES / "arcs.lib"), config.cell(short).name, *words)


def test_garbled_and_missing_liberty(config, tmp_path):
    with pytest.raises(liberty.LibertyError) as raised:
        kitmedian.run(config, ["inv_8"], {}, None, liberty_path=CASES / "garbled.lib")
    one_line(raised, str(CASES / "garbled.lib"), "'5x'")
    with pytest.raises(liberty.LibertyError) as raised:
        kitmedian.run(config, ["inv_8"], {}, None, liberty_path=tmp_path / "absent.lib")
    one_line(raised, str(tmp_path / "absent.lib"))


def test_ramp_of_the_index_transition():
    # 122.474 ps between 20% and 80% is 204.123 ps from rail to rail
    assert kitmedian.ramp_time(122.474 * PS, delay.TT, "rise") == pytest.approx(204.1233 * PS, rel=1e-6)
    derated = delay.Thresholds.of(vars(delay.TT) | {"slew_derate": 0.5, "slew_lower_fall": 0.1, "slew_upper_fall": 0.9})
    assert kitmedian.ramp_time(100 * PS, derated, "fall") == pytest.approx(62.5 * PS)
    assert kitmedian.ramp_time(100 * PS, derated, "rise") == pytest.approx(83.3333 * PS, rel=1e-6)


@pytest.mark.parametrize("measured, index, inside", [
    (100.099, 100, True), (100.101, 100, False), (99.901, 100, True), (99.899, 100, False),
    (10.049, 10, True), (10.051, 10, False), (9.951, 10, True), (9.949, 10, False),
])
def test_input_transition_bound(measured, index, inside):
    assert kitmedian.input_matches(measured * PS, index * PS) is inside


def kit_point(kit_delay, kit_transition):
    return Point(0, 0, 10 * PS, 1 * FF, kit_delay * NS, kit_transition * NS)


@pytest.mark.parametrize("figures, expected", [
    ([(1.0, 0.5), (0.2, 0.1)], 3.0),
    ([(0.5, 0.255), (0.1, 0.1)], 1.51),
    ([(0.5, 0.245), (0.1, 0.1)], 1.5),
    ([(-0.5, 1.0), (0.2, 0.3)], 2.0),
])
def test_settle_time_follows_the_slowest_point(figures, expected):
    for order in (1, -1):
        assert kitmedian.settle_time([kit_point(*pair) for pair in figures[::order]]) == pytest.approx(expected * NS)


def row(delay_errors, transition_errors, cell="t"):
    """A point whose kit figures are 100 ps and whose errors on the two netlists are given in percent."""
    measured = {name: delay.Timing(100 * PS * (1 + d / 100), 100 * PS * (1 + t / 100), 50 * PS)
                for name, d, t in zip(kitmedian.NETLISTS, delay_errors, transition_errors)}
    return Row(cell, "A_Y_rise", "A", "rise", 50 * PS, 5 * FF, 100 * PS, 100 * PS, measured)


def test_signed_error_against_the_kit():
    found = row((12, -3), (-7, 4))
    assert found.error("delay", "contacts") == pytest.approx(12)
    assert found.error("delay", "nocontacts") == pytest.approx(-3)
    assert found.error("transition", "contacts") == pytest.approx(-7)


@pytest.mark.parametrize("delays, transitions, expected", [
    ([(3, 1), (-8, -2), (1, 6)], [(20, 0), (-2, 5), (4, -9)], {"delay": (3, 2), "transition": (4, 5), "both": (3.5, 3.5)}),
    ([(2, 1), (-6, -3), (10, 4), (-4, 8)], [(1, 2), (7, 9), (-5, 3), (3, 1)],
     {"delay": (5, 3.5), "transition": (4, 2.5), "both": (4.5, 3)}),
], ids=["odd", "even"])
def test_medians_over_every_point(delays, transitions, expected):
    for order in (1, -1):
        rows = [row(d, t) for d, t in zip(delays, transitions)][::order]
        for label, kinds in (("delay", ("delay",)), ("transition", ("transition",)), ("both", kitmedian.KINDS)):
            found = tuple(kitmedian.median_error(rows, name, kinds) for name in kitmedian.NETLISTS)
            assert found == pytest.approx(expected[label]), label


def test_no_points_is_an_error():
    with pytest.raises(KitMedianError, match="no grid points"):
        kitmedian.median_error([], "contacts")


def test_results_file(tmp_path):
    rows = [row((3, 1), (20, 0)), row((-8, -2), (-2, 5)), row((1, 6), (4, -9))]
    folders = {"contacts": Path("build/extracted"), "nocontacts": Path("build/extracted_nocontacts")}
    kitmedian.write(tmp_path / "kit_median.csv", rows, "efset kitmedian", folders)
    lines = (tmp_path / "kit_median.csv").read_text().splitlines()
    assert lines[0].startswith("# written by `efset kitmedian` at commit ")
    assert lines[1].split(",") == kitmedian.COLUMNS
    entry = dict(zip(kitmedian.COLUMNS, lines[2].split(",")))
    assert entry["delay_contacts_ps"] == "103.000" and entry["delay_nocontacts_ps"] == "101.000"
    assert entry["transition_contacts_ps"] == "120.000" and entry["transition_contacts_error_pct"] == "20.00"
    assert entry["input_transition_ps"] == "50.0000" and entry["load_ff"] == "5.00000"
    assert lines[5:] == [
        "# median |error| against the kit over all 3 points, contacts (build/extracted): delay 3.00%, transition 4.00%, both 3.50%",
        "# median |error| against the kit over all 3 points, nocontacts (build/extracted_nocontacts): delay 2.00%, "
        "transition 5.00%, both 3.50%"]


def test_folder_without_contacts(config, tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(layout, "extract_all", lambda kit, shorts, folder, contacts=True: calls.append((shorts, folder, contacts)))
    monkeypatch.setattr(kitmedian, "NOCONTACTS", tmp_path / "nocontacts")
    (tmp_path / "nocontacts").mkdir()
    (tmp_path / "nocontacts" / f"{config.cell('inv_8').name}.spice").write_text("")
    assert kitmedian.nocontacts_folder(config, ["inv_8", "nand3_1"]) == tmp_path / "nocontacts"
    assert calls == [(["inv_8", "nand3_1"], tmp_path / "nocontacts", False)]

    calls.clear()
    assert kitmedian.nocontacts_folder(config, ["inv_8"], tmp_path / "nocontacts") == tmp_path / "nocontacts"
    assert calls == []
    with pytest.raises(MissingInput) as raised:
        kitmedian.nocontacts_folder(config, ["inv_8", "nand3_1"], tmp_path)
    one_line(raised, str(tmp_path), "nand3_1")
    assert calls == []


def test_unknown_cell_on_the_command_line(capsys):
    assert cli.main(["kitmedian", "nokit_cell"]) == 1
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("efset: ") and "nokit_cell" in lines[0]


def test_missing_netlist_is_named(config, tmp_path):
    arcs = {"inv_8": kitmedian.kit_arcs(config, case(config, "inv_8"), "inv_8")}
    with pytest.raises(MissingInput) as raised:
        kitmedian.jobs(config, ["inv_8"], arcs, {"contacts": tmp_path, "nocontacts": tmp_path}, delay.TT)
    one_line(raised, str(tmp_path / f"{config.cell('inv_8').name}.spice"))
    assert isinstance(raised.value, EfsetError)


def flip_flop_bench(config, kit, wait):
    cell = config.cell("dfxtp_1")
    subckt = parse_subckt((ROOT / "build/extracted" / f"{cell.name}.spice").read_text(), cell.name)
    found = next(arc for arc in kitmedian.kit_arcs(config, kit, "dfxtp_1") if arc.arc.name == "CLK_Q_rise_D1")
    return kitmedian.sequential_bench(config, cell, subckt, found, 0, 20 * PS, 0.5 * FF, wait)


def test_flip_flop_bench_writes_then_clocks(config, kit):
    bench = flip_flop_bench(config, kit, 1.5 * NS)
    sources = {line.split()[0]: line for line in bench.lines if line.startswith("V")}
    # D is written low by the first clock pulse and set high 1 ns before the wait, then the clock ramps once
    assert sources["Vc0_D"] == "Vc0_D c0_D 0 PWL(0 0 9e-10 0 9.2e-10 1.8)"
    assert sources["Vc0_CLK"] == ("Vc0_CLK c0_CLK 0 PWL(0 0 3e-10 0 3.2e-10 1.8 7e-10 1.8 7.2e-10 0 "
                                  "3.42e-09 0 3.44e-09 1.8)")
    assert (bench.start, bench.after, bench.input_edge, bench.output_edge) == (pytest.approx(3.42 * NS),
                                                                               pytest.approx(3.42 * NS), "rise", "rise")
    assert "Cc0_load c0_Q 0 5e-16" in bench.lines
    measures = delay.measures(bench, delay.TT, config.vdd, 6 * NS)
    crossings = [line for line in measures if " trig " in line]
    assert len(crossings) == 3 and all(line.count("td=3.42e-09") == 2 for line in crossings)


def hand_deck(config, title, netlist, lines, measures, stop):
    """A deck written apart from the project's deck builder: the kit's models, the extracted cell as a subcircuit."""
    return "\n".join([f"* {title}", *config.kit.fet_models("tt"), f".temp {config.temp:g}",
                      f".include {ROOT / 'build/extracted' / netlist}", "vdd vdd 0 1.8", *lines, ".control",
                      f"tran 1p {stop} 0 1p", *measures, ".endc", ".end"]) + "\n"


@pytest.mark.ngspice
def test_nand3_1_grid_point_against_a_deck_by_hand(config, kit, tmp_path):
    found = next(arc for arc in kitmedian.kit_arcs(config, kit, "nand3_1") if arc.arc.name == "A_Y_fall_B1C1")
    point = next(point for point in found.points if (point.slew_position, point.load_position) == (3, 3))
    assert (point.input_transition, point.load) == (pytest.approx(122.474 * PS), pytest.approx(8.55846 * FF))
    cell = config.cell("nand3_1")
    subckt = kitmedian.netlist(cell, "build/extracted")
    job = kitmedian.make_job(config, cell, subckt, "contacts", 0, [(found, point)], delay.TT)
    runner = Runner(folder=tmp_path / "runs", cache=None, workers=1)
    [timing] = kitmedian.simulate(runner, [job], delay.TT).values()

    # 122.474 ps from 20% to 80% is a ramp of 204.123 ps from 0 to 1.8 V
    deck = hand_deck(config, "nand3_1 A to Y falling, 122.474 ps, 8.55846 fF", f"{cell.name}.spice",
                     ["va a 0 PWL(0 0 100p 0 304.123p 1.8)", "vb b 0 1.8", "vc c 0 1.8",
                      f"x1 a b c 0 0 vdd vdd y {cell.name}", "cy y 0 8.55846f"],
                     ["meas tran tpd trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1",
                      "meas tran tf trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1",
                      "meas tran ta trig v(a) val=0.36 rise=1 targ v(a) val=1.44 rise=1"], "2n")
    by_hand = values(runner.run("by_hand", deck).text)
    assert timing.input_slew == pytest.approx(122.474 * PS, abs=0.01 * PS)
    assert by_hand["ta"] == pytest.approx(122.474 * PS, abs=0.01 * PS)
    assert timing.delay == pytest.approx(by_hand["tpd"], abs=0.3 * PS)
    assert timing.slew == pytest.approx(by_hand["tf"], abs=0.3 * PS)


@pytest.mark.ngspice
def test_flip_flop_clock_to_q_against_a_deck_by_hand(config, kit, tmp_path):
    found = next(arc for arc in kitmedian.kit_arcs(config, kit, "dfxtp_1") if arc.arc.name == "CLK_Q_rise_D1")
    point = next(point for point in found.points if (point.slew_position, point.load_position) == (0, 0))
    cell = config.cell("dfxtp_1")
    job = kitmedian.make_job(config, cell, kitmedian.netlist(cell, "build/extracted"), "contacts", 0, [(found, point)], delay.TT)
    runner = Runner(folder=tmp_path / "runs", cache=None, workers=1)
    [timing] = kitmedian.simulate(runner, [job], delay.TT).values()

    # a write of its own: D low through a clock pulse at 0.2 ns, D high at 1 ns, the clock edge of 10 ps at 2 ns
    deck = hand_deck(config, "dfxtp_1 CLK to Q rising, 10 ps, 0.5 fF", f"{cell.name}.spice",
                     ["vclk clk 0 PWL(0 0 200p 0 220p 1.8 500p 1.8 520p 0 2n 0 2.0166667n 1.8)",
                      "vd d 0 PWL(0 0 1n 0 1.02n 1.8)", f"x1 clk d 0 0 vdd vdd q {cell.name}", "cq q 0 0.5f"],
                     ["meas tran tpd trig v(clk) val=0.9 td=1.5n rise=1 targ v(q) val=0.9 td=1.5n rise=1",
                      "meas tran tr trig v(q) val=0.36 td=1.5n rise=1 targ v(q) val=1.44 td=1.5n rise=1"], "3n")
    by_hand = values(runner.run("by_hand", deck).text)
    assert timing.input_slew == pytest.approx(10 * PS, abs=0.01 * PS)
    assert timing.delay == pytest.approx(by_hand["tpd"], abs=0.3 * PS)
    assert timing.slew == pytest.approx(by_hand["tr"], abs=0.3 * PS)
    assert 100 * PS < timing.delay < 1 * NS
