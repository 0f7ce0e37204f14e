import re
import tomllib
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from spicelib import RawRead

from efset import cells
from efset.extract.netlist import parse_subckt
from efset.timing import delay
from efset.timing.delay import Arc, ArcError, Thresholds
from efset.spice.runner import Runner, SpiceError

CASES = Path(__file__).parents[1] / "cases" / "delay"
EXPECTED = tomllib.loads((CASES / "arcs.toml").read_text())
PS = 1e-12


@pytest.fixture(scope="module")
def config():
    return cells.load()


@pytest.mark.parametrize("short", ["nand3_1", "inv_8", "mux2_1", "a211oi_2"])
def test_arcs_and_their_sense(config, short):
    found = {arc.name: arc.sense for arc in delay.arcs(config.cell(short))}
    expected = {name: sense for sense, names in EXPECTED[short].items() for name in names}
    assert found == expected
    assert len(found) == len(delay.arcs(config.cell(short)))


def test_input_edge_follows_the_sense(config):
    edges = {arc.name: arc.input_edge for arc in delay.arcs(config.cell("mux2_1"))}
    assert edges["S_X_rise_A00A11"] == "rise"
    assert edges["S_X_rise_A01A10"] == "fall"
    assert {arc.input_edge for arc in delay.arcs(config.cell("nand3_1")) if arc.edge == "fall"} == {"rise"}


def test_function_precedence_and_errors():
    tree = delay.parse_function("A | B & !C", ["A", "B", "C"], "cell t")
    assert [delay.evaluate(tree, dict(A=a, B=b, C=c)) for a, b, c in [(0, 1, 0), (0, 1, 1), (1, 0, 1), (0, 0, 0)]] == [1, 0, 1, 0]
    assert delay.evaluate(delay.parse_function("!(A & B)", ["A", "B"], "cell t"), dict(A=1, B=1)) == 0
    with pytest.raises(ArcError, match="cell t: .*'D'"):
        delay.parse_function("A & D", ["A", "B"], "cell t")
    with pytest.raises(ArcError, match="cell t: cannot read"):
        delay.parse_function("A + B", ["A", "B"], "cell t")
    with pytest.raises(ArcError, match="cell t: .*'\\)' belongs"):
        delay.parse_function("(A & B", ["A", "B"], "cell t")


def test_sequential_cell_is_refused(config):
    with pytest.raises(ArcError, match="dlxtp_1"):
        delay.arcs(config.cell("dlxtp_1"))


def test_slowest_side_vector(config):
    arcs = [arc for arc in delay.arcs(config.cell("mux2_1")) if arc.pin == "A0"]
    rise, fall = "A0_X_rise_", "A0_X_fall_"
    first = {rise + "A10S0": 150 * PS, rise + "A11S0": 140 * PS, fall + "A10S0": 260 * PS, fall + "A11S0": 300 * PS}
    picked = delay.slowest(arcs, first)
    assert picked[("A0", "rise")].name == rise + "A10S0"
    assert picked[("A0", "fall")].name == fall + "A11S0"
    level = {name: 200 * PS for name in first}
    assert {key: arc.name for key, arc in delay.slowest(arcs, level).items()} == {("A0", "rise"): rise + "A10S0",
                                                                                  ("A0", "fall"): fall + "A10S0"}
    with pytest.raises(ArcError, match="A0_X_rise_A11S0"):
        delay.slowest(arcs, {name: value for name, value in first.items() if name != rise + "A11S0"})


def test_thresholds_from_liberty_and_dict():
    header = {f"{kind}_threshold_pct_{edge}": 0.5 for kind in ("input", "output") for edge in ("rise", "fall")}
    header |= {f"slew_{side}_threshold_pct_{edge}": value for side, value in (("lower", 0.2), ("upper", 0.8))
               for edge in ("rise", "fall")}
    assert Thresholds.of(SimpleNamespace(thresholds=header, slew_derate_from_library=1.0)) == delay.TT
    assert Thresholds.of(vars(delay.TT)) == delay.TT
    with pytest.raises(ArcError, match="slew_derate"):
        Thresholds.of({key: value for key, value in vars(delay.TT).items() if key != "slew_derate"})
    with pytest.raises(ArcError, match="fall"):
        Thresholds.of(vars(delay.TT) | {"slew_lower_fall": 0.9})


def test_testbench_holds_only_solver_elements(config):
    cell = config.cell("mux2_1")
    subckt = parse_subckt((Path("build/extracted") / f"{cell.name}.spice").read_text(), cell.name)
    arc = next(arc for arc in delay.arcs(cell) if arc.name == "S_X_fall_A01A10")
    bench = delay.testbench(config, cell, subckt, arc, 3, 100 * PS)
    assert (bench.input, bench.output, bench.input_edge, bench.output_edge) == ("c3_S", "c3_X", "rise", "fall")
    assert bench.lines[:3] == ["Vc3_S c3_S 0 PWL(0 0 1e-10 0 2e-10 1.8)", "Vc3_A0 c3_A0 0 1.8", "Vc3_A1 c3_A1 0 0"]
    loads = [line for line in bench.lines if line.startswith("Xc3_load")]
    assert len(loads) == 4 and all(line.split()[1] == "c3_X" and line.endswith(cell.name) for line in loads)
    devices = [line for line in bench.lines if line.startswith("X") and line not in loads]
    assert len(devices) == len(subckt.devices)
    assert all(re.search(r" sky130_fd_pr__\w+ ", line) for line in devices)
    assert all(line[0] in "XRCV" and "{" not in line for line in bench.lines)
    assert all(line.split()[2] == "0" for line in bench.lines if line[0] == "V")


def crossing(time, wave, level, rising):
    past = wave > level if rising else wave < level
    k = int(np.argmax(past))
    assert past[k] and k > 0
    return time[k - 1] + (level - wave[k - 1]) * (time[k] - time[k - 1]) / (wave[k] - wave[k - 1])


@pytest.mark.ngspice
def test_inv_8_against_its_raw_waveforms(config, tmp_path):
    arcs = delay.arcs(config.cell("inv_8"))
    (batch,) = delay.batches(config, arcs, 100 * PS)
    runner = Runner(folder=tmp_path / "runs", cache=None, workers=1)
    text = runner.run(batch.name, delay.deck(config, "inv_8 with waveforms", batch.benches, delay.TT, raw="inv_8.raw")).text
    timings = delay.read(text, batch.name, batch.benches, delay.TT)

    raw = RawRead(runner.folder / "worker0" / "inv_8.raw", dialect="ngspice", verbose=False)
    names = {name.lower(): name for name in raw.get_trace_names()}
    time = np.abs(np.real(raw.get_trace("time").get_wave()))

    def wave(node):
        return np.real(raw.get_trace(names[f"v({node})".lower()]).get_wave())

    vdd = config.vdd
    # output edge of each arc as the inverter makes it: a rising input gives a falling output
    for bench, output_rises in zip(batch.benches, (True, False)):
        assert bench.arc.name == ("A_Y_rise" if output_rises else "A_Y_fall")
        a, y = wave(bench.input), wave(bench.output)
        delay_seen = crossing(time, y, vdd / 2, output_rises) - crossing(time, a, vdd / 2, not output_rises)
        levels = (0.2 * vdd, 0.8 * vdd) if output_rises else (0.8 * vdd, 0.2 * vdd)
        slew_seen = crossing(time, y, levels[1], output_rises) - crossing(time, y, levels[0], output_rises)
        input_seen = abs(crossing(time, a, 0.8 * vdd, not output_rises) - crossing(time, a, 0.2 * vdd, not output_rises))
        timing = timings[bench.arc]
        assert timing.delay == pytest.approx(delay_seen, abs=0.5 * PS)
        assert timing.slew == pytest.approx(slew_seen, abs=0.5 * PS)
        assert timing.input_slew == pytest.approx(input_seen, abs=0.5 * PS)
        assert input_seen == pytest.approx(60 * PS, abs=0.5 * PS)
        assert 20 * PS < timing.delay < 300 * PS


@pytest.mark.ngspice
def test_stuck_output_names_deck_and_arc(config, tmp_path):
    # B held at 0 keeps Y of nand3_1 high whatever A does
    stuck = Arc("nand3_1", "A", "Y", "fall", (("B", 0), ("C", 1)), "negative_unate")
    sound = delay.arcs(config.cell("nand3_1"))[0]
    runner = Runner(folder=tmp_path / "runs", cache=None, workers=1)
    with pytest.raises(SpiceError) as raised:
        delay.measure(config, [sound, stuck], 100 * PS, runner=runner)
    message = str(raised.value)
    assert "\n" not in message
    assert "deck delay_nand3_1_0" in message and "A_Y_fall_B0C1" in message and sound.name not in message


def test_lumped_load_takes_the_place_of_the_copies(config):
    cell = config.cell("nand3_1")
    subckt = parse_subckt((Path("build/extracted") / f"{cell.name}.spice").read_text(), cell.name)
    arc = next(arc for arc in delay.arcs(cell) if arc.name == "B_Y_fall_A1C1")
    copies = delay.testbench(config, cell, subckt, arc, 2, 100 * PS)
    lumped = delay.testbench(config, cell, subckt, arc, 2, 100 * PS, lumped=9.204e-15)
    assert [line for line in lumped.lines if line[0] == "C" and line.startswith("Cc2_load")] == ["Cc2_load c2_Y 0 9.204e-15"]
    assert not any(line.startswith("Xc2_load") for line in lumped.lines)
    assert [line for line in copies.lines if not line.startswith("Xc2_load")] == lumped.lines[:-1]


def test_batches_with_lumped_loads_per_cell(config):
    arcs = [*delay.arcs(config.cell("inv_8")), *delay.arcs(config.cell("nand3_1"))[:2]]
    found = delay.batches(config, arcs, 100 * PS, loads={"inv_8": 1e-14, "nand3_1": 2e-14}, stem="lumped")
    assert [batch.name for batch in found] == ["lumped_inv_8_0", "lumped_nand3_1_0"]
    capacitors = [[line.split()[-1] for bench in batch.benches for line in bench.lines if "_load " in line] for batch in found]
    assert capacitors == [["1e-14", "1e-14"], ["2e-14", "2e-14"]]


def test_crossings_after_a_time_only_when_asked(config):
    cell = config.cell("inv_8")
    subckt = parse_subckt((Path("build/extracted") / f"{cell.name}.spice").read_text(), cell.name)
    bench = delay.testbench(config, cell, subckt, delay.arcs(cell)[0], 0, 100 * PS)
    plain = delay.measures(bench, delay.TT, config.vdd, 2e-9)
    assert not any("td=" in line for line in plain)
    bench.after = 1.92e-9
    late = delay.measures(bench, delay.TT, config.vdd, 2e-9)
    crossings = [line for line in late if " trig " in line]
    assert len(crossings) == 3 and all(line.count(" td=1.92e-09 ") == 2 for line in crossings)
    assert [line.replace(" td=1.92e-09", "") for line in late] == plain
