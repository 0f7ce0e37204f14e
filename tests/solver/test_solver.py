import math
from pathlib import Path

import numpy as np
import pytest

from efset import cells
from efset.qcrit import critical, reference, search
from efset.solver import circuit, transient
from efset.spice import bench
from efset.strike import inject
from efset.strike.inject import exp_area, exp_charge
from efset.tables import tables
from efset.spice.runner import Runner, require

PS = 1e-12
FC = 1e-15
CASES = Path(__file__).parents[1] / "cases" / "solver"
NFET = ("sky130_fd_pr__nfet_01v8", 0.65, 0.15)
PFET = ("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15)


@pytest.fixture(scope="module")
def config():
    return cells.load()


@pytest.fixture(scope="module")
def shape(config):
    return transient.Shape.of(inject.Shape.from_config(config.pulse))


def read(config, text):
    return circuit.read(text, config.kit.spice, "case")


def bare_solver(config):
    # a solver needs one channel table for its knots, even where the circuit has no transistor
    channel = tables.Channel(*NFET)
    return transient.Solver({NFET: tables.load(channel)}, {}, {NFET: tables.load_overlap(channel)}, config.vdd)


def test_rc_step_against_its_exponential(config, shape):
    # 10 kohm into 10 fF: a time constant of 100 ps after a 0.01 ps step at 20 ps
    found = read(config, "vdd vdd 0 1.8\nva a 0 PWL(0 0 20p 0 20.01p 1)\nr1 a b 10k\nc1 b 0 10f")
    run = bare_solver(config).run([found], [None], 600e-12, [["b"]], shape)
    for after in (50e-12, 100e-12, 400e-12):
        volts = np.interp(20.01e-12 + after, run.time, run.volts[0, 0])
        assert volts == pytest.approx(1 - math.exp(-after / 100e-12), abs=2e-3)


@pytest.mark.parametrize("kind, area, rise, fall", [("prompt", "prompt", "rise", "edge"),
                                                    ("messenger", "messenger", "messenger_rise", "messenger_fall")])
def test_source_charge_against_its_closed_form(config, shape, kind, area, rise, fall):
    found = read(config, "vdd vdd 0 1.8\nr1 vdd hit 1k\nc1 hit 0 50f")
    t0 = 100 * PS
    strike_ = transient.Strike(kind, "hit", "0", "n", 5 * FC, t0)
    run = bare_solver(config).run([found], [strike_], t0 + 200 * PS, [["hit"]], shape)
    width = shape.width if kind == "prompt" else 0.0
    amplitude = 5 * FC / exp_area(width, getattr(shape, rise), getattr(shape, fall))
    for at in (t0 + 3 * PS, t0 + 150 * PS):
        expected = exp_charge(amplitude, t0, getattr(shape, rise), t0 + width, getattr(shape, fall), at)
        assert np.interp(at, run.time, run.delivered[0]) * FC == pytest.approx(expected, rel=3e-3)
    assert run.delivered[0, -1] == pytest.approx(5.0, rel=3e-3)


def test_black_hold_charge_against_its_closed_form(config, shape):
    found = read(config, "vdd vdd 0 1.8\nr1 vdd hit 1k\nc1 hit 0 50f")
    t0 = 100 * PS
    strike_ = transient.Strike("black", "hit", "0", "n", 25 * FC, t0, 5 * FC, black=(12 * FC, 60 * PS))
    run = bare_solver(config).run([found], [strike_], t0 + 300 * PS, [["hit"]], shape)
    assert run.delivered[0, -1] == pytest.approx(17.0, rel=3e-3)
    assert np.interp(t0 + shape.width + shape.edge, run.time, run.delivered[0]) == pytest.approx(5.0, rel=5e-3)


@pytest.mark.ngspice
@pytest.mark.parametrize("model, gate, geometry", [
    ("sky130_fd_pr__nfet_01v8", "0", "ad=0 as=0 pd=0 ps=0"),
    ("sky130_fd_pr__nfet_01v8", "1.8", "ad=0.169 pd=1.82 as=0.10725 ps=0.98"),
    ("sky130_fd_pr__pfet_01v8_hvt", "0", "ad=0.26 pd=2.52 as=0.165 ps=1.33"),
])
def test_device_charge_against_ngspice(config, shape, tmp_path, model, gate, geometry):
    # a drain fed through 20 kohm: the swing follows the drain's capacitance to every other terminal, the
    # overlap and the junction along the gate edge included
    body = "0" if "nfet" in model else "vdd"
    width = 0.65 if "nfet" in model else 1.0
    lines = ["vin in 0 PWL(0 0 100p 0 110p 1.8)", "r1 in d 20k", f"x1 d g 0 {body} {model} w={width:g} l=0.15 {geometry}",
             f"vg g 0 {gate}"]
    found = read(config, "\n".join(["vdd vdd 0 1.8", *lines]))
    run = transient.for_circuits([found], config.vdd).run([found], [None], 300e-12, [["d"]], shape)
    times = (105e-12, 110e-12, 120e-12)
    deck = "\n".join(bench.header(config, "drain swing") + lines + [".control", "tran 1p 300p 0 1p",
                     *(f"meas tran d{k} find v(d) at={at:.6g}" for k, at in enumerate(times)), ".endc", ".end"]) + "\n"
    text = Runner(folder=tmp_path / "runs", cache=None, workers=1).run("swing", deck).text
    found_ngspice = require(text, [f"d{k}" for k in range(len(times))], "swing")
    for k, at in enumerate(times):
        assert np.interp(at, run.time, run.volts[0, 0]) == pytest.approx(found_ngspice[f"d{k}"], abs=0.03)


@pytest.mark.ngspice
def test_strike_on_a_stack_node_against_ngspice(config, tmp_path):
    # a_109_47 of nand3_1 (A=1 B=1 C=0) at 25 fC: the prompt takes it to its rail, the live hold keeps it there;
    # a listed miss while the collecting junction was sensed (0.368 V in the solver against 0.407 V, F20)
    node = next(node for node in config.node_states("nand3_1") if node.key == "a_109_47_A1B1C0")
    qsat = critical.stored_qsat(critical.read_results(Path("results") / "nand3_1.qcrit.csv")[node.key])
    found = search.batch(config, "nand3_1", [node], snapshot=False)
    copy = found.copies[0]
    times = [copy.t0 + offset for offset in (10e-12, 30e-12, 100e-12)]
    run = found.solver.run(found.circuits, search.strikes(found, "proposed", [25 * FC], [qsat]), copy.t0 + 200e-12,
                           [[copy.piece, copy.output]], found.shape)
    sh = inject.Shape.from_config(config.pulse)
    lines = bench.header(config, "strike") + copy.lines + reference.proposed_lines(copy, sh, "25f", qsat)
    measures = [f"meas tran p{k} find v({copy.piece}) at={at:.6g}" for k, at in enumerate(times)]
    measures += [f"meas tran y{k} find v({copy.output}) at={at:.6g}" for k, at in enumerate(times)]
    measures += [f"meas tran q{k} find v({copy.prefix}__dq) at={at:.6g}" for k, at in enumerate(times)]
    deck = "\n".join(lines + [".control", f"tran 1p {copy.t0 + 200e-12:.6g} 0 1p", *measures, ".endc", ".end"]) + "\n"
    text = Runner(folder=tmp_path / "runs", cache=None, workers=1).run("strike", deck).text
    found_ngspice = require(text, [f"{kind}{k}" for kind in "pyq" for k in range(len(times))], "strike")
    for k, at in enumerate(times):
        assert np.interp(at, run.time, run.volts[0, 0]) == pytest.approx(found_ngspice[f"p{k}"], abs=0.01)
        assert np.interp(at, run.time, run.volts[0, 1]) == pytest.approx(found_ngspice[f"y{k}"], abs=0.01)
        assert np.interp(at, run.time, run.delivered[0]) == pytest.approx(found_ngspice[f"q{k}"], rel=0.01)


def test_qsat_of_two_node_states_against_the_ngspice_bisection(config):
    chosen = [node for node in config.node_states("nand3_1") if node.key in ("Y_A0B1C1", "a_109_47_A1B1C0")]
    table = critical.read_results(Path("results") / "nand3_1.qcrit.csv")
    found = search.batch(config, "nand3_1", chosen)
    for node, qsat in zip(chosen, search.qsat(config, found)):
        assert qsat / FC == pytest.approx(float(table[node.key]["qsat_fc"]), abs=0.3)


def test_run_from_a_snapshot_equals_the_whole_run(config):
    chosen = [node for node in config.node_states("dlxtp_1") if node.key == "a_560_47_D0GATE0S1"]
    found = search.batch(config, "dlxtp_1", chosen)
    members, start = found.groups[0]
    copy = found.copies[0]
    strikes = search.strikes(found, "prompt", [5 * FC])
    stop = copy.t0 + 60e-12
    probes = [[copy.piece]]
    whole = found.solver.run(found.circuits, strikes, stop, probes, found.shape)
    later = found.solver.run(found.circuits, strikes, stop, probes, found.shape, start=start)
    inside = whole.time >= copy.t0
    assert later.volts[0, 0].min() == pytest.approx(whole.volts[0, 0][inside].min(), abs=1e-3)


def test_a_strike_before_the_snapshot_fails(config):
    chosen = [node for node in config.node_states("nand3_1") if node.key == "Y_A0B1C1"]
    found = search.batch(config, "nand3_1", chosen)
    _, start = found.groups[0]
    early = transient.Strike("prompt", found.copies[0].piece, "0", "n", 5 * FC, start.time - 1e-12)
    with pytest.raises(transient.SolverError, match="before the snapshot"):
        found.solver.run(found.circuits, [early], start.time + 10e-12, [[found.copies[0].piece]], found.shape, start=start)


def test_a_device_off_its_table_names_itself(config, shape):
    # a drain 3.5 V above the body is past the table's VDD + 1.2 V
    found = read(config, "vdd vdd 0 1.8\nva a 0 PWL(0 0 10p 0 20p 3.5)\nr1 a d 10\nvg g 0 0\nx1 d g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15")
    with pytest.raises(transient.SolverError, match="x1 left its table"):
        transient.for_circuits([found], config.vdd).run([found], [None], 40e-12, [["d"]], shape)


def test_a_circuit_with_nothing_to_solve_fails(config, shape):
    found = read(config, "vdd vdd 0 1.8\nvg g 0 0\nx1 vdd g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15")
    with pytest.raises(transient.SolverError, match="no node to solve for"):
        transient.for_circuits([found], config.vdd).run([found], [None], 10e-12, [["g"]], shape)


def test_missing_tables_fail_with_the_command_that_builds_them(config, tmp_path):
    found = read(config, "vdd vdd 0 1.8\nx1 vdd vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15")
    with pytest.raises(tables.TableError, match="run efset tables"):
        transient.for_circuits([found], config.vdd, tmp_path)


def test_pattern_elimination_against_the_dense_one():
    random = np.random.default_rng(3)
    size = 12
    edges = [(k, k + 1) for k in range(size - 1)] + [(0, 7), (3, 11), (5, 9)]
    matrix = np.zeros((size, size))
    for a, b in edges:
        matrix[a, b] = matrix[b, a] = -random.uniform(0.1, 1.0)
    matrix[np.arange(size), np.arange(size)] = np.abs(matrix).sum(axis=1) + 0.5
    rhs = random.normal(size=size)
    order, starts, reached = transient.elimination(size, edges)
    assert sorted(order) == list(range(size))
    dense, sparse = rhs.copy(), rhs.copy()
    assert transient._lu_solve(matrix.copy(), dense, size)
    assert transient._pattern_solve(matrix.copy(), sparse, order, starts, reached, starts, reached)
    assert np.allclose(sparse, np.linalg.solve(matrix, rhs), atol=1e-12)
    assert np.allclose(dense, sparse, atol=1e-12)


def test_a_vanishing_pivot_is_reported():
    matrix = np.array([[0.0, 1.0], [1.0, 1.0]])
    order, starts, reached = transient.elimination(2, [(0, 1)])
    assert not transient._pattern_solve(matrix.copy(), np.ones(2), order, starts, reached, starts, reached)
    rhs = np.ones(2)
    assert transient._lu_solve(matrix.copy(), rhs, 2)
    assert rhs == pytest.approx([0.0, 1.0])


def test_driven_waves_between_and_past_their_corners():
    times = np.array([[[0.0, 10e-12, 30e-12]]])
    volts = np.array([[[0.0, 1.0, 0.5]]])
    counts = np.array([[3]])
    out = np.empty((1, 1))
    for at, expected in ((-1e-12, 0.0), (5e-12, 0.5), (20e-12, 0.75), (29e-12, 0.525), (1e-9, 0.5)):
        transient._driven(at, times, volts, counts, out)
        assert out[0, 0] == pytest.approx(expected)


def test_charges_are_read_in_femtocoulombs():
    assert search.coulombs(25) == pytest.approx(25e-15)
    assert search.coulombs("0.05") == pytest.approx(5e-17)


@pytest.mark.xfail(strict=True, reason="listed miss: a pfet stack node held by leakage alone settles at 1.51 V in the "
                                       "solver and at 1.80 V in ngspice; the tables hold currents to 0.2% of the "
                                       "on-current, far coarser than the leakage that sets this node")
def test_operating_point_of_a_node_held_by_leakage(config, shape):
    found = read(config, (CASES / "a211oi_2_leakage_node.sp").read_text())
    run = transient.for_circuits([found], config.vdd).run([found], [None], 1e-12, [["x1.a_37_297#"]], shape)
    # ngspice's operating point of the same deck
    assert run.volts[0, 0, -1] == pytest.approx(1.79915, abs=0.01)


def test_a_hold_on_the_corner_of_its_pieces_converges(config):
    # the first bisection run of mux2_1 with one load (A0=0 A1=0 S=0): near 1 ns the hold of a_505_21, whose charge
    # was all but delivered, called for another piece after each converged solution, and the step failed after
    # ten halvings
    chosen = [node for node in config.node_states("mux2_1") if node.state == "A0=0 A1=0 S=0"]
    found = search.batch(config, "mux2_1", chosen, fanout=1)
    qsats = search.qsat(config, found)
    members, start = found.groups[0]
    assert [found.copies[number].node.key for number in members] == ["a_76_199_A00A10S0", "a_505_21_A00A10S0", "X_A00A10S0"]
    charges = [0.4144005 * FC, 0.2806515 * FC, 0.2645235 * FC]
    run = search._strike_runs(config, found, members, start, charges, qsats)
    assert run.time[-1] == pytest.approx(max(copy.t0 for copy in found.copies) + config.pulse["observe_ns"] * 1e-9)
    assert run.rejected < 100


def test_a_flip_by_a_hair_at_the_upper_end_stands(config):
    # nand3_1 a_109_47 (A=1 B=1 C=0) with one load: before the capacitance repair the bisection flipped the output
    # at 12.075 fC, and the last run at that charge, with the other copies of the state at their own upper ends,
    # stayed short of VDD/2; on the repaired netlist, with the collecting junction out of the sensed sum, the same
    # batch gives the figures below (8.725 fC while the junction was sensed). The second definition comes from the
    # bisection run that flipped, whose steps follow only the copies not yet decided
    chosen = [node for node in config.node_states("nand3_1") if node.state == "A=1 B=1 C=0"]
    found = search.batch(config, "nand3_1", chosen, fanout=1)
    figures = dict(zip([node.key for node in chosen], search.qcrit(config, found, search.qsat(config, found))))
    stack = figures["a_109_47_A1B1C0"]
    assert stack.flips and stack.qcrit / FC == pytest.approx(10.45, abs=0.03)
    assert stack.second / FC == pytest.approx(10.43, abs=0.05) and 30 * PS < stack.crossing < 70 * PS


def test_no_flip_up_to_the_largest_charge_has_it_as_the_lower_end(config):
    # inv_8 Y with A=1 and four loads does not flip up to 100 fC, in ngspice either
    chosen = [node for node in config.node_states("inv_8") if node.key == "Y_A1"]
    found = search.batch(config, "inv_8", chosen)
    figure = search.qcrit(config, found, search.qsat(config, found))[0]
    assert not figure.flips and math.isnan(figure.qcrit)
    assert figure.low / FC == pytest.approx(config.pulse["qmax_fc"])


def test_a_solver_failure_names_its_cell_and_load():
    with pytest.raises(transient.SolverError, match=r"^mux2_1 with 1 loads: no convergence at 1e-09 s$"):
        with critical._naming("mux2_1", 1):
            raise transient.SolverError("no convergence at 1e-09 s")


def test_the_qsat_bracket_widens_by_a_quarter_up_to_the_largest_charge():
    assert list(search.widened([4 * FC, 85 * FC, 100 * FC], 100 * FC) / FC) == pytest.approx([5.0, 100.0, 100.0])
    assert search.QSAT_GROWTH < 2


@pytest.mark.parametrize("short, key", [("a211oi_2", "Y_A11A21B11C10"), ("mux2_1", "a_505_21_A00A10S1")])
def test_qsat_search_with_one_load_stays_inside_the_tables(config, short, key):
    # with the bracket doubled, the ungated prompt took these pieces past VDD + 1.2 V and the search failed
    node_states = [node for node in config.node_states(short) if node.key == key]
    found = search.batch(config, short, node_states, Path("build"), fanout=1)
    [qsat] = search.qsat(config, found)
    assert qsat is not None and 1 * FC < qsat < 100 * FC


def test_playback_of_mux2_1_a_218_47_at_25_fc_converges(config):
    # a listed miss while the collecting junction was sensed: the playback stopped at 157 ps, where the hold on
    # gave a sensed sum below zero and the hold off one of 25 uA (F20)
    node_states = [node for node in config.node_states("mux2_1") if node.key == "a_218_47_A00A11S0"]
    found = search.batch(config, "mux2_1", node_states, Path("build"))
    [(hold, window)] = search.fit(config, found, search.qsat(config, found))
    assert 0 < hold < 25 * FC and window > 0
