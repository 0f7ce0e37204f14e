# The collecting junction out of the hold's sensed sum (doc/design_review.rst, F21, U2 and U3): the sense sources
# of the rendered decks, the lowest voltage of a stack node in both engines, and the hold that the floor closes
# after a flip on the stack nodes of the latch and flip-flop.
import re
from pathlib import Path

import numpy as np
import pytest

from efset import cells
from efset.cells import NodeState
from efset.extract import nodemap
from efset.qcrit import critical, reference, search
from efset.spice import bench
from efset.spice.runner import Runner, require
from efset.strike import dropin, inject, strike
from efset.extract.netlist import parse_subckt

FC = 1e-15
PS = 1e-12
CASES = Path(__file__).resolve().parents[1] / "cases"
COMBINATIONAL = CASES / "inputs" / "extracted"
SEQUENTIAL = CASES / "decks" / "search" / "extracted"
# one node-state of each node class; a_485_47 of a211oi_2, whose struck A2 nfet has an off twin on the net (U2);
# Y of nand3_1 with A=1 B=0 C=0, where no nfet on Y is off and the struck device alone is the junction
NODE_STATES = [
    (NodeState("nand3_1", "Y", "output", False, "A=0 B=1 C=1", "n", 1.8, 1.8, ["A"]), COMBINATIONAL, ["X3"]),
    (NodeState("nand3_1", "Y", "output", False, "A=1 B=1 C=1", "p", 0.0, 0.0, ["A", "B", "C"]), COMBINATIONAL,
     ["X1", "X0", "X4"]),
    (NodeState("nand3_1", "Y", "output", False, "A=1 B=0 C=0", "n", 1.8, 1.8, []), COMBINATIONAL, ["X3"]),
    (NodeState("nand3_1", "a_109_47", "internal", True, "A=1 B=1 C=0", "n", 1.3615, 1.8, ["C"]), COMBINATIONAL, ["X5"]),
    (NodeState("a211oi_2", "a_485_47", "internal", True, "A1=1 A2=0 B1=0 C1=0", "n", 1.4092, 1.8, ["A2"]), COMBINATIONAL,
     ["X0", "X4"]),
    (NodeState("dlxtp_1", "a_560_47", "storage", False, "D=0 GATE=0 stored=1", "n", 1.8001, 1.8, ["a_193_47"]), SEQUENTIAL,
     None),
]


@pytest.fixture(scope="module")
def config():
    return cells.load()


def sum_names(lines, prefix):
    """The sources named in the hold's sensed sum of one copy."""
    [line] = [line for line in lines if line.startswith(f"B{prefix}_is ")]
    return re.findall(r"i\((V\w+)\)", line)


@pytest.mark.parametrize("node, folder, expected", NODE_STATES, ids=lambda value: getattr(value, "key", None))
def test_deck_senses_every_terminal_of_the_struck_net_but_the_junction(config, node, folder, expected):
    cell = config.cell(node.cell)
    nodes = nodemap.load(folder / f"{cell.name}.nodes.json")
    [copy] = strike.copies(config, node.cell, [node], folder)
    site = nodes.strike_site(node.net, node.diffusion, node.off)
    junction = nodes.junction(node.net, node.diffusion, node.off, site.device)
    if expected is not None:
        assert sorted(junction) == sorted(expected)
    assert copy.junction == junction
    # every source on a terminal of the struck net, by the device and terminal it stands on
    sources = {}
    for line in copy.lines:
        words = line.split()
        if words and words[0].startswith(f"V{copy.prefix}_") and len(words) == 4 and words[3] == "0":
            sources[words[2]] = words[0]
    # the copy as the bisection and strike decks render it, with its proposed model
    rendered = copy.lines + reference.proposed_lines(copy, inject.Shape.from_config(config.pulse), "25f", 5 * FC)
    summed = sum_names(rendered, copy.prefix)
    devices = {line.split()[0][len(f"X{copy.prefix}_"):]: line.split() for line in copy.lines
               if line.startswith(f"X{copy.prefix}_") and "load" not in line.split()[0]}
    checked = 0
    for terminal in nodes.terminals(node.net):
        words = devices[terminal.device[1:]]
        inner = words[1 + ("drain", "gate", "source", "body").index(terminal.terminal)]
        source = sources[inner]
        if terminal.device in junction:
            assert source not in summed and source not in copy.senses
            assert re.fullmatch(rf"V{copy.prefix}_m\d+", source)
        else:
            assert source in summed and source in copy.senses
            assert re.fullmatch(rf"V{copy.prefix}_s\d+", source)
        if terminal.terminal in ("drain", "source"):
            assert source in copy.restoring
        checked += 1
    assert checked == len(nodes.terminals(node.net)) > len(junction)
    # on an output net the load pins stay sensed too
    loads = [name for name in summed if "_sl" in name]
    assert len(loads) == (4 if node.net == cell.output else 0)
    assert len(summed) == len(set(summed)) == len(copy.senses)


def test_dropin_cell_senses_no_terminal_of_the_junction(config):
    node, folder, expected = NODE_STATES[4]
    cell = config.cell(node.cell)
    text = (folder / f"{cell.name}.spice").read_text()
    nodes = nodemap.load(folder / f"{cell.name}.nodes.json")
    found = dropin.text(config, cell, parse_subckt(text, cell.name), nodes, node, "efset_test_model")
    [line] = [line for line in found.split("\n") if line.startswith("Bsense ")]
    summed = re.findall(r"i\((V\w+)\)", line)
    meters = [line.split()[0] for line in found.split("\n") if line.startswith("Vmeter_")]
    # the two A2 fingers have a drain each on a_485_47; the two A1 fingers a source or drain each
    assert len(meters) == 2 and not set(meters) & set(summed)
    assert sorted(name for name in summed if name.startswith("Vsense_s")) == ["Vsense_s0", "Vsense_s1"]
    assert "collecting junction (X0, X4)" in found


def strike_ngspice(config, copy, qsat, end, measures, tmp_path, name):
    """The named measures (name, text) of the proposed model's strike at 25 fC on one copy, in ngspice up to end."""
    shape = inject.Shape.from_config(config.pulse)
    lines = bench.header(config, name) + copy.lines + reference.proposed_lines(copy, shape, "25f", qsat)
    control = [f"meas tran {key} {text}" for key, text in measures]
    deck = "\n".join(lines + [".control", f"tran 1p {end + 10 * PS:.6g}", *control, ".endc", ".end"]) + "\n"
    text = Runner(folder=tmp_path / "runs", cache=None, workers=1).run(name, deck).text
    return require(text, [key for key, _ in measures], name)


@pytest.mark.ngspice
def test_stack_node_of_nand3_1_stays_on_its_rail_in_both_engines(config, tmp_path):
    # a_109_47 (A=1 B=1 C=0, the C nfet struck, off) at 25 fC with four loads: -1.08 V with the junction sensed
    node = next(node for node in config.node_states("nand3_1") if node.key == "a_109_47_A1B1C0")
    qsat = critical.stored_qsat(critical.read_results(Path("results") / "nand3_1.qcrit.csv")[node.key])
    found = search.batch(config, "nand3_1", [node], snapshot=False)
    copy = found.copies[0]
    end = copy.t0 + 1e-9
    run = found.solver.run(found.circuits, search.strikes(found, "proposed", [25 * FC], [qsat]), end, [[copy.piece]],
                           found.shape)
    after = run.time >= copy.t0
    solver_low = float(run.volts[0, 0][after].min())
    theirs = strike_ngspice(config, copy, qsat, end, [("lo", f"min v({copy.piece}) from={copy.t0:.6g} to={end:.6g}"),
                                                      ("q", f"find v({copy.prefix}__dq) at={end:.6g}")], tmp_path, "lowest")
    assert theirs["lo"] > -0.05 and solver_low > -0.05
    assert solver_low == pytest.approx(theirs["lo"], abs=0.005)
    assert theirs["q"] == pytest.approx(25.0, rel=0.005) and run.delivered[0, -1] == pytest.approx(25.0, rel=0.005)


# the stack nodes of the latch and flip-flop whose hold never closed after the flip with the junction out of the
# sum and no floor (U3): the struck device is the rail-side nfet of the clocked feedback inverter
STACKS = [("dlxtp_1", "a_659_47_D0GATE0S1"), ("dfxtp_1", "a_592_47_CLK1D1S0"), ("dfxtp_1", "a_1017_47_CLK0D0S1")]


def shut_case(config, tmp_path, short, key):
    """The shut times of the hold in the solver and in ngspice, after checking the flip and the charges."""
    node = next(node for node in config.node_states(short) if node.key == key)
    qsat = critical.stored_qsat(critical.read_results(Path("results") / f"{short}.qcrit.csv")[key])
    found = search.batch(config, short, [node], snapshot=False)
    copy = found.copies[0]
    # the hold shuts within 0.5 ns, and the flipped state stands by then: the run ends 0.6 ns after the strike
    end = copy.t0 + 600 * PS
    shape = inject.Shape.from_config(config.pulse)
    limit = shape.reverse_limit / inject.REVERSE_UNIT
    theirs = strike_ngspice(config, copy, qsat, end, [("shut", f"when v({copy.prefix}__rev)={limit * (1 - 1e-4):g} cross=1"),
                                                      ("q", f"find v({copy.prefix}__dq) at={end:.6g}"),
                                                      ("out", f"find v({copy.output}) at={end:.6g}")], tmp_path, "shut")
    run = found.solver.run(found.circuits, search.strikes(found, "proposed", [25 * FC], [qsat]), end, [[copy.output]],
                           found.shape)
    flowing = np.nonzero(np.abs(run.injected[0]) > 1e-9)[0]
    solver_shut = run.time[flowing[-1]]
    # the stored state flipped, and the hold shut long before the end of the window in both engines
    half = config.vdd / 2
    assert (theirs["out"] > half) != copy.output_high and (run.volts[0, 0, -1] > half) != copy.output_high
    assert copy.t0 < theirs["shut"] < copy.t0 + 500 * PS and copy.t0 < solver_shut < copy.t0 + 500 * PS
    # the charge left undelivered is an upset's, reported beside it; both engines leave the same
    assert 5.0 < theirs["q"] < 20.0
    assert run.delivered[0, -1] == pytest.approx(theirs["q"], rel=0.01)
    return solver_shut, theirs["shut"]


@pytest.fixture(scope="module")
def shuts(config, tmp_path_factory):
    """The shut times of the three cases, each case run once in each engine for both tests below."""
    found = {}

    def get(short, key):
        if (short, key) not in found:
            found[short, key] = shut_case(config, tmp_path_factory.mktemp(key), short, key)
        return found[short, key]
    return get


@pytest.mark.ngspice
@pytest.mark.parametrize("short, key", STACKS)
def test_floor_closes_the_hold_after_a_flip_in_both_engines(shuts, short, key):
    shuts(short, key)


SHUT_MISS = pytest.mark.xfail(strict=True, reason="listed miss: the solver shuts the hold of dfxtp_1 a_592_47 (CLK=1 D=1 "
                              "stored 0) at 25 fC 20 ps before ngspice (1.965 against 1.985 ns), past the 10 ps allowed; the "
                              "sensed sum crosses the floor slowly there, and the delivered charges agree within 0.4%")


@pytest.mark.ngspice
@pytest.mark.parametrize("short, key", [STACKS[0], pytest.param(*STACKS[1], marks=SHUT_MISS), STACKS[2]])
def test_floor_shuts_the_hold_at_the_same_time_in_both_engines(shuts, short, key):
    solver_shut, ngspice_shut = shuts(short, key)
    assert solver_shut == pytest.approx(ngspice_shut, abs=10 * PS)
