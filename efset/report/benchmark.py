import csv
import os
import time
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from .. import cells, stop
from ..errors import BadInput, EfsetError, UnknownName
from ..files import commit, replacing, write_text
from ..progress import say
from ..qcrit import critical, proof, search
from ..solver import transient
from ..spice.runner import Runner
from ..strike import inject, pulse, strike

FC = 1e-15
COLUMNS = ["cell", "node_states", "solver_s", "ngspice_s", "ratio"]


class BenchmarkError(EfsetError, RuntimeError):
    pass


def check(config, shorts):
    """Each cell one that the own solver serves, with node-states, before any work starts."""
    for short in shorts:
        if short not in config.solved:
            raise UnknownName(f"efset benchmark: the own solver does not serve {short}; [proof] cells of cells.toml lists"
                              f" {', '.join(config.solved)}")
        if not config.node_states(short):
            raise BadInput(f"cells.toml lists no struck node of {short}; run efset nodes")


@contextmanager
def one_core(core=None):
    """This thread, the threads it starts and their ngspice runs held to one core (default: the first the process
    may use); the solver's compiled kernels are serial, so this also holds the solver to one core."""
    allowed = os.sched_getaffinity(0)
    core = min(allowed) if core is None else core
    os.sched_setaffinity(0, {core})
    try:
        yield core
    finally:
        os.sched_setaffinity(0, allowed)


def solver_seconds(config, short, node_states, folder=Path("build")):
    """Wall time of the solver's part of the map on one cell with four loads, as efset prove runs it
    (proof.solver_side, with the netlist and table loads): Q_sat, the critical charge of every node-state, and the
    widths at the training and test charges of each that flips; with the charges (C) of each node-state, empty
    where the solver finds no flip, and the number of node-states whose widths the solver failed on."""
    started = time.perf_counter()
    _, found, plans, _, notes = proof.solver_side(config, short, node_states, cells.MODEL_LOAD, folder)
    seconds = time.perf_counter() - started
    if found is None:
        raise BenchmarkError(f"efset benchmark {short}: {notes[0]}")
    return seconds, [list(training) + list(held) for training, held in plans], sum(bool(note) for note in notes)


def ngspice_seconds(config, short, node_states, charges, folder=Path("build"), work=Path("build/runs/benchmark")):
    """Wall time of the same work in ngspice with one worker and no cache, from the netlist read on: Q_sat and the
    critical charge of every node-state by the bisection decks of efset qcrit, then the widths: the pulse model of
    each node-state with charges, with ngspice's Q_sat, written to work/models and struck on the extracted netlist
    with four loads at each of its charges (C) by the width decks of efset prove."""
    started = time.perf_counter()
    runner = Runner(folder=work, cache=None, workers=1)
    cell = config.cell(short)
    copies = strike.copies(config, short, node_states, folder / "extracted")
    qsats = critical.search_qsat(config, short, copies, runner)
    critical.search_qcrit(config, short, copies, qsats, runner)
    shape = inject.Shape.from_config(config.pulse)
    netlist = strike.extracted(cell, folder / "extracted")
    models = work / "models"
    for copy, wanted in zip(copies, charges):
        if wanted:
            write_text(models / f"{copy.node.key}.spice", pulse.model_text(config, short, copy.node, qsats[copy.prefix], shape,
                                                                           netlist, writer="efset benchmark"))
    proof.ngspice_widths(config, short, node_states, cells.MODEL_LOAD, [[charge / FC for charge in wanted] for wanted in charges],
                         runner, models, folder)
    return time.perf_counter() - started


def measure(config, shorts, folder=Path("build"), work=Path("build/runs/benchmark"), jobs=1):
    """(cell, node-states, solver s, ngspice s) of each cell: its solver work, then the same node-states and charges
    in ngspice, one after the other on one core. With jobs above one, the cells are dealt in turn to that many
    processes, each held to a core of its own. The first cell of a process has the load of the solver's compiled
    kernels from numba's cache in its solver time."""
    allowed = sorted(os.sched_getaffinity(0))
    if jobs < 1 or jobs > len(allowed):
        raise BadInput(f"efset benchmark --jobs {jobs}: from 1 to the {len(allowed)} cores this process may use")
    if jobs == 1:
        return measure_on(config, shorts, allowed[0], folder, work)
    dealt = [shorts[number::jobs] for number in range(jobs)]
    with stop.process_pool(jobs) as pool:
        parts = [pool.submit(measure_on, config, part, core, folder, work) for part, core in zip(dealt, allowed) if part]
        found = {row[0]: row for part in parts for row in part.result()}
    return [found[short] for short in shorts]


def measure_on(config, shorts, core, folder=Path("build"), work=Path("build/runs/benchmark")):
    rows = []
    with one_core(core):
        for short in shorts:
            node_states = config.node_states(short)
            say(f"benchmark of {short}: the solver on core {core}")
            solver_s, charges, failed = solver_seconds(config, short, node_states, folder)
            if failed:
                say(f"benchmark of {short}: the solver failed on the widths of {failed} node-states, as in efset prove;"
                    f" its time up to each failure is counted")
            say(f"benchmark of {short}: ngspice on core {core}")
            ngspice_s = ngspice_seconds(config, short, node_states, charges, folder, Path(work) / short)
            rows.append((short, len(node_states), solver_s, ngspice_s))
    return rows


def with_ratios(rows):
    """The rows with ngspice_s / solver_s, and a last row `map` with the sums and the ratio of the sums."""
    total = ("map", sum(row[1] for row in rows), sum(row[2] for row in rows), sum(row[3] for row in rows))
    found = []
    for short, count, solver_s, ngspice_s in [*rows, total]:
        if not solver_s > 0:
            raise BenchmarkError(f"efset benchmark: the solver time of {short} is {solver_s:g} s, which gives no ratio")
        found.append((short, count, solver_s, ngspice_s, ngspice_s / solver_s))
    return found


def write(path, rows, config, command):
    """results/benchmark.csv from the rows of measure(); the rows with ratios."""
    found = with_ratios(rows)
    settings = config.pulse
    with replacing(path, newline="") as handle:
        handle.write(f"# written by `{command}` at commit {commit()}: wall seconds of the map's own work on each cell in the"
                     f" own solver and in ngspice, one after the other on one core each, with the netlist, model and table"
                     f" loads: Q_sat and the critical charge of every node-state by bisection to"
                     f" {settings['qcrit_resolution_fc']:g} fC, and the pulse widths at the {proof.TRAINING} training and"
                     f" {proof.HELD_OUT} test charges of each node-state the solver finds a flip of, all with"
                     f" {cells.MODEL_LOAD} loads; ngspice without its cache; ratio is ngspice_s / solver_s, and map holds the"
                     f" sums\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for short, count, solver_s, ngspice_s, ratio in found:
            writer.writerow([short, count, f"{solver_s:.2f}", f"{ngspice_s:.2f}", f"{ratio:.2f}"])
    return found


def table(found):
    lines = [f"{'cell':10} {'node-states':>11} {'solver s':>9} {'ngspice s':>10} {'ngspice/solver':>15}"]
    lines += [f"{short:10} {count:11d} {solver_s:9.2f} {ngspice_s:10.2f} {ratio:15.2f}"
              for short, count, solver_s, ngspice_s, ratio in found]
    return "\n".join(lines)


def main(config, shorts, command, out=Path("results/benchmark.csv"), folder=Path("build"), work=Path("build/runs/benchmark"),
         jobs=1):
    check(config, shorts)
    started = time.perf_counter()
    found = write(out, measure(config, shorts, folder, work, jobs), config, command)
    print(table(found))
    print(f"{out} written; {time.perf_counter() - started:.0f} s for {', '.join(shorts)}")
    print(f"{'cell':10} {'unknowns':>8} {'dense us':>9} {'pattern us':>11}")
    for short, (size, dense, pattern) in crossover(config, shorts, folder).items():
        print(f"{short:10} {size:8d} {dense * 1e6:9.1f} {pattern * 1e6:11.1f}")
    return 0


def crossover(config, shorts, folder=Path("build"), repeats=200):
    """Time per solve of the dense and of the pattern elimination on each cell's Jacobian pattern:
    {cell: (unknowns, dense s, pattern s)}."""
    found = {}
    random = np.random.default_rng(11)
    for short in shorts:
        batch = search.batch(config, short, config.node_states(short)[:1], folder, snapshot=False)
        circuit = batch.circuits[0]
        size = circuit.unknowns + 1
        matrix = np.zeros((size, size))
        edges = []
        pairs = [(a, b) for a, b, _ in circuit.resistors + circuit.capacitors]
        pairs += [(a, b) for device in circuit.devices for a in device.terminals for b in device.terminals]
        for a, b in pairs:
            if a < size - 1 and b < size - 1 and a != b:
                matrix[a, b] -= random.uniform(0, 1e-4)
                edges.append((a, b))
        # diagonally dominant, as the charge terms make it in a transient step
        matrix[np.arange(size), np.arange(size)] = np.abs(matrix).sum(axis=1) + 1e-3
        rhs = random.normal(size=size)
        order, starts, reached = transient.elimination(size, edges)
        times = []
        for solve in (lambda m, r: transient._lu_solve(m, r, size),
                      lambda m, r: transient._pattern_solve(m, r, order, starts, reached, starts, reached)):
            work, vector = matrix.copy(), rhs.copy()
            solve(work, vector)
            began = time.perf_counter()
            for _ in range(repeats):
                work[:] = matrix
                vector[:] = rhs
                solve(work, vector)
            times.append((time.perf_counter() - began) / repeats)
        found[short] = (size, times[0], times[1])
    return found
