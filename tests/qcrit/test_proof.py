import csv
import math
from pathlib import Path

import numpy as np
import pytest

from efset import cells
from efset.qcrit import critical, proof, reference, search
from efset.errors import BadInput, EfsetError

FC = 1e-15
PS = 1e-12


@pytest.fixture(scope="module")
def config():
    return cells.load()


def test_training_and_test_charges():
    training, held = proof.charges(10 * FC, 100 * FC)
    assert len(training) == 12 and len(held) == 6
    assert training[0] == pytest.approx(10 * FC) and training[-1] == pytest.approx(100 * FC)
    steps = np.diff(np.log(training))
    assert np.allclose(steps, steps[0])
    # each test charge lies midway in log between two training charges and is none of them
    for number, charge in enumerate(held):
        low, high = training[2 * number], training[2 * number + 1]
        assert math.log(charge) == pytest.approx((math.log(low) + math.log(high)) / 2)
        assert not np.any(np.isclose(training, charge, rtol=1e-9, atol=0.0))


def test_fit_off_the_points_and_in_the_last_interval():
    # widths that all differ, on uneven log steps
    charges = [5 * FC, 7 * FC, 12 * FC, 30 * FC, 100 * FC]
    widths = [2 * PS, 20 * PS, 60 * PS, 150 * PS, 420 * PS]
    model = proof.fit(charges, widths)
    for charge, width in zip(charges, widths):
        assert proof.predict(model, charge) == pytest.approx(width, rel=1e-9)
    # off the points: between its neighbours, a monotone cubic keeps to the data's order
    middle = proof.predict(model, 9 * FC)
    assert 20 * PS < middle < 60 * PS
    last = proof.predict(model, 60 * FC)
    assert 150 * PS < last < 420 * PS
    assert proof.predict(model, 200 * FC) is None


def test_fit_of_two_points_by_hand():
    # through two points PCHIP is the straight line in log(Qcoll), with p = 1 of the width itself: at 10 fC between
    # 7 fC (20 ps) and 12 fC (60 ps), t = ln(10/7) / ln(12/7) = 0.66172 and the width is 20 + 0.66172 * 40 = 46.469 ps;
    # with p = 1/2 the line is of the squared width, sqrt(400 + 0.66172 * 3200) = 50.175 ps
    assert proof.predict(proof.fit([7 * FC, 12 * FC], [20 * PS, 60 * PS]), 10 * FC) == pytest.approx(46.469 * PS, rel=1e-4)
    model = proof.fit([7 * FC, 12 * FC], [20 * PS, 60 * PS], exponent=0.5)
    assert proof.predict(model, 10 * FC) == pytest.approx(50.175 * PS, rel=1e-4)


@pytest.mark.parametrize("third, exponent", [
    # w2 = 60 ps * ((20 - 7) / (12 - 7))^p in closed form: p = 0.5 gives 96.747 ps, p = 0.75 122.852 ps, p = 1 156 ps
    (96.747, 0.5), (122.852, 0.75), (156.0, 1.0),
    # just past each end of the range, and far past it, the exponent is held at the end
    (60 * 2.6 ** 0.49, 0.5), (60 * 2.6 ** 1.01, 1.0), (60 * 2.6 ** 0.2, 0.5), (60 * 2.6 ** 1.5, 1.0),
])
def test_exponent_of_the_width_above_the_threshold(third, exponent):
    found = proof.power([7 * FC, 12 * FC, 20 * FC], [1 * PS, 60 * PS, third * PS])
    assert found == pytest.approx(exponent, abs=1e-4)


@pytest.mark.parametrize("widths", [[1, None, 90], [1, 60, None], [1, 60, 50], [1, 60, 60]])
def test_exponent_without_two_rising_widths_is_one(widths):
    assert proof.power([7 * FC, 12 * FC, 20 * FC], [None if w is None else w * PS for w in widths]) == 1.0


@pytest.mark.parametrize("width", [
    # the form of a crossing about an extremum near VDD/2
    lambda charge: 100 * PS * math.sqrt(charge / (6 * FC) - 1),
    # the form of an output held past VDD/2 while the excess charge is delivered
    lambda charge: 100 * PS * (charge / (6 * FC) - 1),
])
def test_fit_follows_a_width_that_rises_as_a_power_above_the_threshold(width):
    # on the training and test charges of a 6 fC threshold the test widths come within 2%, the first
    # interval included
    training, held = proof.charges(6 * FC, 100 * FC)
    model = proof.fit(training, [width(charge) for charge in training])
    for charge in held:
        assert proof.predict(model, charge) == pytest.approx(width(charge), rel=0.02)


def test_fit_leaves_out_the_charges_where_the_output_did_not_return():
    model = proof.fit([5 * FC, 7 * FC, 12 * FC], [None, 20 * PS, 60 * PS])
    assert proof.predict(model, 5 * FC) is None
    assert proof.predict(model, 10 * FC) == pytest.approx(46.469 * PS, rel=1e-4)
    assert proof.fit([5 * FC, 7 * FC], [None, 20 * PS]) is None


@pytest.mark.parametrize("ngspice, solver, inside", [
    (4.0, 4.299, True), (4.0, 4.301, False), (4.0, 3.701, True), (4.0, 3.699, False),
    (20.0, 20.99, True), (20.0, 21.01, False), (20.0, 19.01, True), (20.0, 18.99, False),
])
def test_critical_charge_bound_floor_and_share(ngspice, solver, inside):
    line = proof.Line("c", "k", 4, "qcrit_fc", math.nan, solver, ngspice, True)
    assert line.ok is inside


@pytest.mark.parametrize("ngspice, solver, inside", [(30.0, 31.99, True), (30.0, 32.01, False), (100.0, 104.9, True),
                                                     (100.0, 105.1, False)])
def test_width_bound_floor_and_share(ngspice, solver, inside):
    assert proof.Line("c", "k", 4, "width_ps", 10.0, solver, ngspice, True).ok is inside


@pytest.mark.parametrize("solver, ngspice", [(None, 5.0), (5.0, None)])
def test_a_missing_figure_agrees_only_with_a_missing_one(solver, ngspice):
    assert not proof.Line("c", "k", 4, "qcrit_fc", math.nan, solver, ngspice, True).ok
    assert proof.Line("c", "k", 4, "qcrit_fc", math.nan, None, None, True).ok


SOLVER_FAILED = "the solver failed: no convergence at 1.7e-10 s"
NGSPICE_FAILED = "ngspice failed: deck proof_qcrit_nand3_1_fo4_0: no value printed for t_x0"


@pytest.mark.parametrize("figure", ["qcrit_fc", "width_ps"])
@pytest.mark.parametrize("solver, ngspice, note", [
    # a failure against a completed run with no figure, either engine failing
    (None, None, SOLVER_FAILED), (None, None, NGSPICE_FAILED),
    # a value against a failure, in both orders
    (None, 5.0, SOLVER_FAILED), (5.0, None, NGSPICE_FAILED),
    (5.0, 5.0, SOLVER_FAILED),
])
def test_a_failed_run_is_a_miss(figure, solver, ngspice, note):
    assert not proof.Line("c", "k", 4, figure, 10.0, solver, ngspice, True, note).ok


@pytest.mark.parametrize("figure", ["qcrit_fc", "width_ps"])
def test_two_completed_runs_without_a_figure_agree(figure):
    assert proof.Line("c", "k", 4, figure, 10.0, None, None, True).ok


def bisected(qcrit_fc):
    """ngspice's critical charge of one node-state, no flip up to 100 fC where qcrit_fc is None."""
    if qcrit_fc is None:
        return reference.Critical(math.nan, 100 * FC, False, math.nan, math.nan, math.nan, 1 * FC)
    return reference.Critical(qcrit_fc * FC, (qcrit_fc - 0.05) * FC, True, 20 * PS, 2 * FC, 3 * FC, 4 * FC)


def solved(qcrit_fc):
    if qcrit_fc is None:
        return search.Critical(math.nan, 100 * FC, False, math.nan, math.nan, math.nan, 1 * FC)
    return search.Critical(qcrit_fc * FC, (qcrit_fc - 0.05) * FC, True, 20 * PS, 2 * FC, 3 * FC, 4 * FC)


def side(criticals, runs, notes):
    """solver_side's answer for the given critical charges (fC or None), widths and notes."""
    qmax = 100 * FC
    plans = [proof.charges(figure.qcrit, qmax) if figure.flips else (np.zeros(0), np.zeros(0)) for figure in criticals]
    return [None] * len(criticals), criticals, plans, runs, notes


@pytest.fixture
def pair(config):
    return config.node_states("nand3_1")[:2]


def test_a_failed_solver_batch_misses_on_every_node_state_with_its_note(pair):
    # against an ngspice run without a flip and one with a flip
    notes = [SOLVER_FAILED] * 2
    lines = proof.lines_of("nand3_1", pair, 2, (None, None, None, None, notes), [bisected(None), bisected(6.0)], None)
    assert [(line.key, line.figure, line.ok, line.note) for line in lines] == [
        (pair[0].key, "qcrit_fc", False, SOLVER_FAILED), (pair[1].key, "qcrit_fc", False, SOLVER_FAILED)]


@pytest.mark.parametrize("mine, theirs, ok", [(None, None, True), (None, 6.0, False), (6.0, None, False)])
def test_a_critical_charge_without_a_flip_agrees_only_with_one_without(pair, mine, theirs, ok):
    figure = solved(mine)
    held = proof.HELD_OUT if figure.flips else 0
    answer = side([figure], [[50 * PS] * (proof.TRAINING + held)], [""])
    lines = proof.lines_of("nand3_1", pair[:1], 4, answer, [bisected(theirs)], [[50 * PS] * held])
    assert lines[0].figure == "qcrit_fc" and lines[0].ok is ok and lines[0].note == ""


def test_widths_the_solver_failed_on_miss_at_every_test_charge(pair):
    note = "the solver failed on the widths: no convergence at 1.7e-10 s"
    # ngspice gives no width at the first three test charges; each row is still written, and misses
    answer = side([solved(6.0), solved(6.0)], [None, [50 * PS] * (proof.TRAINING + proof.HELD_OUT)], [note, ""])
    measured = [[None] * 3 + [50 * PS] * 3, [50 * PS] * proof.HELD_OUT]
    lines = proof.lines_of("nand3_1", pair, 1, answer, [bisected(6.0), bisected(6.0)], measured)
    first = [line for line in lines if line.key == pair[0].key]
    assert [line.figure for line in first] == ["qcrit_fc"] + ["width_ps"] * proof.HELD_OUT
    assert first[0].ok and first[0].note == ""
    assert all(not line.ok and line.note == note and line.solver is None for line in first[1:])
    second = [line for line in lines if line.key == pair[1].key]
    assert len(second) == 1 + proof.HELD_OUT and all(line.ok and line.note == "" for line in second)


@pytest.mark.parametrize("other, rows", [(None, 0), (50 * PS, proof.HELD_OUT)])
def test_no_fit_is_a_completed_run_with_no_width(pair, other, rows):
    # no training width came back (the output did not return within the window): no row beside no width in
    # ngspice, a miss without a note beside a width
    answer = side([solved(6.0)], [[None] * (proof.TRAINING + proof.HELD_OUT)], [""])
    lines = proof.lines_of("nand3_1", pair[:1], 4, answer, [bisected(6.0)], [[other] * proof.HELD_OUT])
    widths = [line for line in lines if line.figure == "width_ps"]
    assert len(widths) == rows and all(not line.ok and line.note == "" for line in widths)


class Batch:
    def __init__(self, node_states):
        self.node_states = node_states


def test_a_solver_failure_is_noted_on_the_node_states_it_took_down(monkeypatch, config, pair):
    def broken(*arguments, **options):
        raise EfsetError("no convergence\nat 1.7e-10 s")

    monkeypatch.setattr(search, "batch", broken)
    _, critical, plans, runs, notes = proof.solver_side(config, "nand3_1", pair, 1)
    assert critical is plans is runs is None
    assert notes == ["the solver failed: no convergence at 1.7e-10 s"] * 2


@pytest.mark.parametrize("failing", [0, 1])
def test_a_widths_failure_is_noted_on_its_node_state_alone(monkeypatch, config, pair, failing):
    monkeypatch.setattr(search, "batch", lambda config, short, node_states, folder, fanout: Batch(node_states))
    monkeypatch.setattr(search, "qsat", lambda config, batch: [None] * len(batch.node_states))
    monkeypatch.setattr(search, "qcrit", lambda config, batch, qsats: [solved(6.0) for _ in batch.node_states])

    def widths(config, batch, qsats, charges):
        if len(batch.node_states) > 1 or batch.node_states[0] == pair[failing]:
            raise EfsetError("no convergence at 1.7e-10 s")
        return [[50 * PS] * len(charges[0])]

    monkeypatch.setattr(search, "widths", widths)
    _, critical, plans, runs, notes = proof.solver_side(config, "nand3_1", pair, 1)
    assert runs[failing] is None and runs[1 - failing] == [50 * PS] * (proof.TRAINING + proof.HELD_OUT)
    assert notes[failing] == "the solver failed on the widths: no convergence at 1.7e-10 s" and notes[1 - failing] == ""


def test_proof_file_carries_the_note_on_one_line(tmp_path):
    lines = [proof.Line("nand3_1", "Y_A0B1C1", 1, "qcrit_fc", math.nan, None, None, True, "the solver failed: a, b\nc"),
             proof.Line("nand3_1", "Y_A0B1C1", 1, "qcrit_fc", math.nan, None, None, True)]
    path = tmp_path / "proof.csv"
    proof.write(path, lines, "efset prove")
    rows = list(csv.DictReader([line for line in path.read_text().splitlines() if not line.startswith("#")]))
    assert [(row["ok"], row["note"]) for row in rows] == [("no", "the solver failed: a, b c"), ("yes", "")]


def test_written_proof_and_width_files_end_lines_in_lf(tmp_path, config):
    proof.write(tmp_path / "proof.csv", [proof.Line("nand3_1", "Y_A0B1C1", 1, "qcrit_fc", math.nan, 6.0, 6.0, True)],
                "efset prove")
    node = config.node_states("inv_8")[0]
    plans = [(np.array([10 * FC]), np.array([12 * FC]))]
    proof.write_widths(tmp_path / "inv_8.pw.csv", config, "inv_8", [node], {1: (plans, [[40 * PS, 45 * PS]]), 2: (None, None)},
                       "efset prove")
    for name in ("proof.csv", "inv_8.pw.csv"):
        data = (tmp_path / name).read_bytes()
        assert b"\r" not in data and data.count(b"\n") >= 3, name


def test_replay_of_a_committed_flip_without_a_critical_charge_fails(tmp_path, monkeypatch, config):
    node = config.node_states("nand3_1")[0]
    row = ["nand3_1", node.key, node.net, node.kind, "yes" if node.stack else "no", node.state, node.diffusion, f"{node.volts:g}", "ngspice", "4",
           "20.0000", "", "", "yes", "", "", "", ""]
    (tmp_path / "results").mkdir()
    (tmp_path / "results" / "nand3_1.qcrit.csv").write_text("# test\n" + ",".join(critical.COLUMNS) + "\n" + ",".join(row) + "\n")
    monkeypatch.chdir(tmp_path)
    with pytest.raises(BadInput, match=f"nand3_1.qcrit.csv: row {node.key} \\(engine ngspice, fanout 4\\) records a flip"):
        proof.prove(config, "nand3_1", [node], runner=None, replay=True)


def test_proof_file_round_trip(tmp_path):
    lines = [proof.Line("nand3_1", "Y_A0B1C1", 1, "qcrit_fc", math.nan, 6.08, 6.031, True),
             proof.Line("nand3_1", "Y_A0B1C1", 1, "width_ps", 6.905, 8.669, 8.745, False)]
    path = tmp_path / "proof.csv"
    proof.write(path, lines, "efset prove")
    text = path.read_text().splitlines()
    assert text[0].startswith("# proof of the own solver") and "efset prove" in text[0]
    assert text[1].split(",") == proof.PROOF_COLUMNS
    assert text[3].endswith(",yes,no,")


def test_results_with_a_bad_engine_fail(tmp_path):
    path = tmp_path / "nand3_1.qcrit.csv"
    row = ["nand3_1", "Y_A0B1C1", "Y", "output", "no", "A=0 B=1 C=1", "n", "1.8", "spice", "4"] + [""] * 8
    path.write_text("# test\n" + ",".join(critical.COLUMNS) + "\n" + ",".join(row) + "\n")
    with pytest.raises(ValueError, match="engine 'spice'"):
        critical.read_results(path)


def test_critical_charge_of_a211oi_2_y_high_within_two_picoseconds_of_restoring_current(config):
    # design review R13: near its threshold a pulse width moves by the critical-charge error over the restoring
    # current, so the 2 ps width bound asks for the critical charge within 2 ps times that current
    path = Path("results") / "a211oi_2.qcrit.csv"
    solved, bisected = critical.read_results(path, "solver", 4), critical.read_results(path, "ngspice", 4)
    nodes = [node for node in config.node_states("a211oi_2") if node.net == "Y" and node.output_volts > config.vdd / 2]
    node = min(nodes, key=lambda node: float(bisected[node.key]["qcrit_fc"]))
    assert node.key == "Y_A10A20B10C10"
    mine, theirs = float(solved[node.key]["qcrit_fc"]) * FC, float(bisected[node.key]["qcrit_fc"]) * FC
    # the restoring current of Y as the output crosses VDD/2 in a solver run at the ngspice critical charge
    batch = search.batch(config, "a211oi_2", [node])
    qsats = search.qsat(config, batch)
    copy = batch.copies[0]
    members, start = batch.groups[0]
    run = batch.solver.run(batch.circuits, search.strikes(batch, "proposed", [theirs], qsats), copy.t0 + 2e-9,
                           [[copy.output]], batch.shape, start=start)
    when = search.crossing(run.time, run.volts[0, 0], config.vdd / 2, copy.t0, True)
    assert when is not None
    restoring = float(np.interp(when, run.time, run.restoring[0]))
    assert 50e-6 < restoring < 400e-6
    assert abs(mine - theirs) <= 2 * PS * restoring


class Copy:
    def __init__(self, t0, output_high):
        self.t0, self.output_high = t0, output_high


@pytest.mark.parametrize("high", [True, False])
def test_settled_needs_a_strict_pass_inside_the_window(config, high):
    half = config.vdd / 2
    end = config.pulse["observe_ns"] * 1e-9
    far = half - 0.01 if high else half + 0.01
    near = half + 0.01 if high else half - 0.01
    flips = search.Settled(config, [Copy(0.0, high)], back=False)
    assert not flips(-1e-12, np.array([[far]])).any()           # before the strike
    assert not flips(1e-12, np.array([[half]])).any()           # on VDD/2 is no pass
    assert not flips(end + 1e-12, np.array([[far]])).any()      # after the window
    assert flips(1e-12, np.array([[far]])).all()
    back = search.Settled(config, [Copy(0.0, high)], back=True)
    assert not back(1e-12, np.array([[far]])).any()
    assert not back(2e-12, np.array([[half]])).any()
    assert back(3e-12, np.array([[near]])).all()


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_settled_decides_each_sample(config, order):
    half = config.vdd / 2
    copies = [Copy(0.0, True), Copy(0.0, False)]
    copies = [copies[k] for k in order]
    rows = {True: half - 0.1, False: half + 0.1}
    settled = search.Settled(config, copies, back=False)
    first = np.array([[rows[copy.output_high] if k == 0 else half] for k, copy in enumerate(copies)])
    assert list(settled(1e-12, first)) == [True, False]
    both = np.array([[rows[copy.output_high]] for copy in copies])
    assert settled(2e-12, both).all()


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_quiet_sample_is_decided_only_once_its_injection_is_over(config, order):
    # two samples that never pass VDD/2: one back within REST_V of where the run began, one 11 mV away
    half = config.vdd / 2
    copies = [Copy(0.0, True), Copy(0.0, True)]
    settled = search.Settled(config, copies, back=False)
    rest = np.array([[1.8, 0.0], [1.8, 0.0]])
    away = [search.REST_V * 0.9, search.REST_V * 1.1]
    away = [away[k] for k in order]
    volts = rest - np.array([[0.0, away[0]], [0.0, away[1]]])
    probes = np.array([[half + 0.5], [half + 0.5]])
    assert not settled(1e-12, probes, volts, rest, np.array([False, False])).any()
    assert list(settled(2e-12, probes, volts, rest, np.array([True, True]))) == [away[0] < search.REST_V, away[1] < search.REST_V]


def test_a_sample_that_passed_is_not_decided_by_being_quiet(config):
    half = config.vdd / 2
    settled = search.Settled(config, [Copy(0.0, True)], back=True)
    rest = np.array([[1.8]])
    assert not settled(1e-12, np.array([[half - 0.1]]), rest, rest, np.array([True])).any()
    assert settled(2e-12, np.array([[half + 0.1]]), rest, rest, np.array([True])).all()


def test_runs_that_end_when_settled_give_the_whole_runs_figures(config):
    """Widths of two nand3_1 node-states from a run whose samples leave once decided, against the same run to the
    end of the window (no Q_sat, so the prompt carries the charge): within a tenth of the proof's width bound."""
    node_states = [node for node in config.node_states("nand3_1") if node.key in ("Y_A0B1C1", "a_109_47_A1B1C0")]
    batch = search.batch(config, "nand3_1", node_states)
    members, start = batch.groups[0]
    qsats = [None] * len(members)
    charges = [search.coulombs(12.0), search.coulombs(30.0)]
    whole = search._strike_runs(config, batch, members, start, charges, qsats)
    ended = search._strike_runs(config, batch, members, start, charges, qsats,
                                search.Settled(config, [batch.copies[n] for n in members], back=True))
    assert ended.time[-1] < whole.time[-1] - 1e-9
    for row, number in enumerate(members):
        copy = batch.copies[number]
        widths = []
        for run in (whole, ended):
            first = search.crossing(run.time, run.volts[row, 0], config.vdd / 2, copy.t0, copy.output_high)
            widths.append(search.crossing(run.time, run.volts[row, 0], config.vdd / 2, first, not copy.output_high) - first)
        assert widths[0] > 0
        assert abs(widths[1] - widths[0]) <= 0.1 * proof.bound(widths[0], proof.WIDTH_SHARE, proof.WIDTH_FLOOR)


def test_no_pulse_is_a_width_of_zero_and_the_fit_starts_there(config):
    # a strike far below the critical charge of nand3_1 Y (A=0 B=1 C=1, about 10 fC) leaves no pulse
    chosen = [node for node in config.node_states("nand3_1") if node.key == "Y_A0B1C1"]
    found = search.batch(config, "nand3_1", chosen)
    assert search.widths(config, found, search.qsat(config, found), [[2 * FC]]) == [[0.0]]
    # with p = 1/2 from the next two widths, the squared width rises from zero along a line in log(Qcoll)
    model = proof.fit([7 * FC, 12 * FC, 20 * FC], [0.0, 60 * PS, 96.747 * PS])
    assert proof.predict(model, 7 * FC) == 0.0
    assert 0.0 < proof.predict(model, 9 * FC) < 60 * PS


def test_committed_proof_of_every_node_state_holds_on_what_is_written(config):
    path = Path("results") / "proof.csv"
    if not path.is_file():
        pytest.fail(f"{path} is missing; make run writes it")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    assert lines[0].split(",") == proof.PROOF_COLUMNS
    proved = {(row["key"], int(row["fanout"])) for row in rows if row["figure"] == "qcrit_fc"}
    for short in config.solved:
        for node in config.node_states(short):
            assert {(node.key, fanout) for fanout in config.loads} <= proved, f"{short} {node.key} not proved at every load"
    for row in rows:
        left_out = f"{row['key']}@{row['fanout']}" in config.proof_left_out
        assert row["written"] == ("no" if left_out else "yes"), row
        assert row["ok"] == "yes" or left_out, row
        # a row that carries an engine's error is a miss
        assert not row["note"] or row["ok"] == "no", row


def test_widths_of_a_load_where_the_solver_failed_are_named_not_written(tmp_path):
    config = cells.load()
    node = config.node_states("inv_8")[0]
    plans = [(np.array([10 * FC]), np.array([12 * FC]))]
    runs = [[40 * PS, 45 * PS]]
    path = tmp_path / "inv_8.pw.csv"
    proof.write_widths(path, config, "inv_8", [node], {1: (plans, runs), 2: (plans, None), 4: (None, None)}, "efset prove")
    lines = path.read_text().splitlines()
    assert len(lines) == 5 and lines[2].startswith(f"inv_8,{node.key},1,training,10.0000,40.000")
    assert lines[-2:] == ["# no widths with 2 loads: the solver failed on them (efset prove prints its error)",
                          "# no widths with 4 loads: the solver failed on them (efset prove prints its error)"]


def test_widths_of_one_node_state_where_the_solver_failed_are_named(tmp_path):
    config = cells.load()
    first, second = config.node_states("nand3_1")[:2]
    plans = [(np.array([10 * FC]), np.array([12 * FC]))] * 2
    path = tmp_path / "nand3_1.pw.csv"
    proof.write_widths(path, config, "nand3_1", [first, second], {4: (plans, [None, [40 * PS]])}, "efset prove")
    lines = path.read_text().splitlines()
    assert lines[2].startswith(f"nand3_1,{second.key},4,training") and len(lines) == 4
    assert lines[-1] == f"# no widths with 4 loads of {first.key}: the solver failed on them (efset prove prints its error)"


def test_a_node_state_without_a_flip_is_named_with_its_reason(tmp_path):
    config = cells.load()
    first, second = config.node_states("nand3_1")[:2]
    plans = [(np.zeros(0), np.zeros(0)), proof.charges(10 * FC, 100 * FC)]
    runs = [[], [40 * PS] * (proof.TRAINING + proof.HELD_OUT)]
    path = tmp_path / "nand3_1.pw.csv"
    proof.write_widths(path, config, "nand3_1", [first, second], {4: (plans, runs)}, "efset prove")
    lines = path.read_text().splitlines()
    assert len(lines) == 3 + proof.TRAINING + proof.HELD_OUT
    assert lines[-1] == f"# no widths with 4 loads of {first.key}: the solver finds no flip up to 100 fC"


def test_widths_written_are_read_with_their_sets_and_gaps(tmp_path):
    from efset.report import plot

    config = cells.load()
    first, second = config.node_states("nand3_1")[:2]
    plans = [proof.charges(10 * FC, 100 * FC), (np.zeros(0), np.zeros(0))]
    widths = [float(number) * PS for number in range(proof.TRAINING + proof.HELD_OUT)]
    widths[proof.TRAINING] = None
    path = tmp_path / "nand3_1.pw.csv"
    proof.write_widths(path, config, "nand3_1", [first, second], {1: (plans, [widths, []]), 2: (plans, [None, []]), 4: (None, None)},
                       "efset prove")
    rows, gaps = plot.read_width_file(path)
    assert [row["set"] for row in rows] == ["training"] * proof.TRAINING + ["test"] * proof.HELD_OUT
    assert [row["width_ps"] for row in rows] == [None if width is None else round(width / PS, 3) for width in widths]
    assert [row["charge_fc"] for row in rows] == [round(charge / FC, 4) for charge in np.concatenate(plans[0])]
    assert {(row["key"], row["fanout"]) for row in rows} == {(first.key, 1)}
    failed = "the solver failed on them (efset prove prints its error)"
    assert gaps == [dict(key=second.key, fanout=1, reason="the solver finds no flip up to 100 fC"),
                    dict(key=first.key, fanout=2, reason=failed),
                    dict(key=second.key, fanout=2, reason="the solver finds no flip up to 100 fC"),
                    dict(key=None, fanout=4, reason=failed)]
