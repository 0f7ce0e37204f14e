import math
from pathlib import Path

import numpy as np
import pytest

from efset import cells, models, proof, search

FC = 1e-15
PS = 1e-12


@pytest.fixture(scope="module")
def config():
    return cells.load()


def test_training_and_held_out_charges():
    training, held = proof.charges(10 * FC, 100 * FC)
    assert len(training) == 12 and len(held) == 6
    assert training[0] == pytest.approx(10 * FC) and training[-1] == pytest.approx(100 * FC)
    steps = np.diff(np.log(training))
    assert np.allclose(steps, steps[0])
    # each held-out charge lies midway in log between two training charges and is none of them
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
    # a hand value: halfway in log on the last interval, PCHIP gives the mean of its ends plus a cubic term that
    # the end slopes fix; it lies within the interval and away from the straight line by less than a tenth
    straight = (150 + 420) / 2 * PS
    assert proof.predict(model, math.sqrt(30 * 100) * FC) == pytest.approx(straight, rel=0.1)
    assert proof.predict(model, 200 * FC) is None


def test_fit_leaves_out_the_charges_where_the_output_did_not_return():
    model = proof.fit([5 * FC, 7 * FC, 12 * FC], [None, 20 * PS, 60 * PS])
    assert proof.predict(model, 5 * FC) is None
    assert proof.predict(model, 10 * FC) == pytest.approx(float(np.interp(math.log(10), np.log([7, 12]), [20, 60])) * PS,
                                                         rel=0.1)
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


def test_proof_file_round_trip(tmp_path):
    lines = [proof.Line("nand3_1", "Y_A0B1C1", 1, "qcrit_fc", math.nan, 6.08, 6.031, True),
             proof.Line("nand3_1", "Y_A0B1C1", 1, "width_ps", 6.905, 8.669, 8.745, False)]
    path = tmp_path / "proof.csv"
    proof.write(path, lines, "efset prove")
    text = path.read_text().splitlines()
    assert text[0].startswith("# proof of the own solver") and "efset prove" in text[0]
    assert text[1].split(",") == proof.PROOF_COLUMNS
    assert text[3].endswith(",yes,no")


def test_results_with_a_bad_engine_fail(tmp_path):
    path = tmp_path / "nand3_1.qcrit.csv"
    row = ["nand3_1", "Y", "output", "no", "A=0 B=1 C=1", "n", "1.8", "spice", "4"] + [""] * 8
    path.write_text("# test\n" + ",".join(models.COLUMNS) + "\n" + ",".join(row) + "\n")
    with pytest.raises(ValueError, match="engine 'spice'"):
        models.read_results(path)


def test_critical_charge_of_a211oi_2_y_high_within_two_picoseconds_of_restoring_current(config):
    # design review R13: near its threshold a pulse width moves by the critical-charge error over the restoring
    # current, so the 2 ps width bound asks for the critical charge within 2 ps times that current
    path = Path("results") / "a211oi_2.qcrit.csv"
    solved, bisected = models.read_results(path, "solver", 4), models.read_results(path, "ngspice", 4)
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
