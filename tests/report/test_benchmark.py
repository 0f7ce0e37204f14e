import os

import pytest

from efset import cells
from efset.errors import BadInput, UnknownName
from efset.report import benchmark

COMMAND = "efset benchmark inv_8 nand3_1"


@pytest.fixture(scope="module")
def config():
    return cells.load()


def test_rows_and_the_map_row(config, tmp_path):
    path = tmp_path / "benchmark.csv"
    benchmark.write(path, [("inv_8", 2, 1.5, 6.0), ("nand3_1", 12, 4.0, 10.0)], config, COMMAND)
    data = path.read_bytes()
    assert b"\r" not in data
    lines = data.decode().splitlines()
    assert lines[0].startswith(f"# written by `{COMMAND}` at commit ") and "one core each" in lines[0]
    assert lines[1:] == ["cell,node_states,solver_s,ngspice_s,ratio", "inv_8,2,1.50,6.00,4.00", "nand3_1,12,4.00,10.00,2.50",
                         "map,14,5.50,16.00,2.91"]


@pytest.mark.parametrize("rows", [[("inv_8", 2, 0.0, 6.0), ("nand3_1", 12, 4.0, 10.0)],
                                  [("nand3_1", 12, 4.0, 10.0), ("inv_8", 2, 0.0, 6.0)]])
def test_a_zero_solver_time_names_its_cell(config, tmp_path, rows):
    path = tmp_path / "benchmark.csv"
    with pytest.raises(benchmark.BenchmarkError, match="solver time of inv_8 is 0 s"):
        benchmark.write(path, rows, config, COMMAND)
    assert not path.exists()


def stand_ins(monkeypatch, seconds):
    """The two engines' work as fixed times; what each was given, and the cores it could run on."""
    given = []

    def solver(config, short, node_states, folder):
        given.append(("solver", short, [node.key for node in node_states], os.sched_getaffinity(0)))
        return seconds[short][0], [[float(number)] for number in range(len(node_states))], 0

    def ngspice(config, short, node_states, charges, folder, work):
        given.append(("ngspice", short, [node.key for node in node_states], os.sched_getaffinity(0), charges))
        return seconds[short][1]

    monkeypatch.setattr(benchmark, "solver_seconds", solver)
    monkeypatch.setattr(benchmark, "ngspice_seconds", ngspice)
    monkeypatch.setattr(benchmark, "crossover", lambda config, shorts, folder: {})
    return given


def test_both_engines_get_the_same_work_on_one_core(config, tmp_path, monkeypatch, capsys):
    given = stand_ins(monkeypatch, {"inv_8": (3.0, 7.5), "nand3_1": (8.0, 2.0)})
    allowed = os.sched_getaffinity(0)
    path = tmp_path / "benchmark.csv"
    assert benchmark.main(config, ["inv_8", "nand3_1"], COMMAND, path) == 0
    assert os.sched_getaffinity(0) == allowed
    assert [(engine, short) for engine, short, *_ in given] == [("solver", "inv_8"), ("ngspice", "inv_8"),
                                                                ("solver", "nand3_1"), ("ngspice", "nand3_1")]
    for solver, ngspice in (given[0:2], given[2:4]):
        assert solver[2] == ngspice[2] and ngspice[4] == [[float(number)] for number in range(len(solver[2]))]
        assert solver[3] == ngspice[3] == {min(allowed)}
    assert path.read_text().splitlines()[2:] == ["inv_8,2,3.00,7.50,2.50", "nand3_1,12,8.00,2.00,0.25", "map,14,11.00,9.50,0.86"]
    assert "map                 14     11.00       9.50            0.86" in capsys.readouterr().out


def test_a_cell_the_solver_does_not_serve_fails_before_any_work(config, tmp_path, monkeypatch):
    given = stand_ins(monkeypatch, {"inv_8": (3.0, 7.5)})
    with pytest.raises(UnknownName, match="does not serve dlxtp_1"):
        benchmark.main(config, ["inv_8", "dlxtp_1"], COMMAND, tmp_path / "benchmark.csv")
    assert given == [] and not (tmp_path / "benchmark.csv").exists()


@pytest.mark.parametrize("jobs", [0, len(os.sched_getaffinity(0)) + 1])
def test_jobs_past_the_cores_are_refused_before_any_work(config, tmp_path, monkeypatch, jobs):
    given = stand_ins(monkeypatch, {"inv_8": (3.0, 7.5)})
    with pytest.raises(BadInput, match=rf"--jobs {jobs}: from 1 to the"):
        benchmark.main(config, ["inv_8"], COMMAND, tmp_path / "benchmark.csv", jobs=jobs)
    assert given == [] and not (tmp_path / "benchmark.csv").exists()


def test_a_process_of_the_jobs_holds_its_cells_to_its_own_core(config, monkeypatch):
    given = stand_ins(monkeypatch, {"inv_8": (3.0, 7.5), "nand3_1": (8.0, 2.0)})
    core = max(os.sched_getaffinity(0))
    rows = benchmark.measure_on(config, ["nand3_1", "inv_8"], core)
    assert [row[0] for row in rows] == ["nand3_1", "inv_8"]
    assert {entry[3] == {core} for entry in given} == {True}
