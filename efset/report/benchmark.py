import time
from pathlib import Path

import numpy as np

from ..qcrit import critical, reference, search
from ..solver import transient
from ..spice import render
from ..spice.runner import Runner, require
from ..strike import inject
from ..strike.inject import seconds

FC = 1e-15


def ngspice_deck(config, cell, copies, charge_fc, qsats, shape):
    """The proposed model at one charge on every copy, as the bisection decks strike them."""
    observe = config.pulse["observe_ns"] * 1e-9
    rows = [dict(lines="\n".join(copy.lines),
                 proposed="\n".join(reference.proposed_lines(copy, shape, f"{charge_fc:g}f", qsats[copy.prefix])))
            for copy in copies]
    stop = max(copy.t0 for copy in copies) + observe + inject.TAIL
    measures = [dict(prefix=copy.prefix, piece=copy.piece, start=seconds(copy.t0), end=seconds(copy.t0 + observe))
                for copy in copies]
    return render.render("benchmark", cell=cell.name, charge=f"{charge_fc:g}", **reference.kit_fields(config), copies=rows,
                         stop=seconds(stop), measures=measures)


def run(config, short, charge_fc=None, folder=Path("build"), results=Path("results"), work=Path("build/runs/benchmark")):
    """The same strikes in the own solver and in ngspice, each on one core with its set-up included: the wall times
    and the largest differences in delivered charge (fC) and in the struck piece's extremes (V)."""
    from ..strike import strike

    charge_fc = charge_fc or config.pulse["playback_fc"]
    cell = config.cell(short)
    node_states = config.node_states(short)
    table = critical.read_results(Path(results) / f"{short}.qcrit.csv")
    qsats = [critical.stored_qsat(table[node.key]) for node in node_states]
    shape = inject.Shape.from_config(config.pulse)

    started = time.perf_counter()
    found = search.batch(config, short, node_states, folder, snapshot=False)
    strikes = search.strikes(found, "proposed", [search.coulombs(charge_fc)] * len(node_states), qsats)
    stop = max(copy.t0 for copy in found.copies) + config.pulse["observe_ns"] * 1e-9
    run = found.solver.run(found.circuits, strikes, stop, [[copy.piece] for copy in found.copies], found.shape)
    solver_wall = time.perf_counter() - started

    started = time.perf_counter()
    copies = strike.copies(config, short, node_states, folder / "extracted")
    by_prefix = {copy.prefix: qsat for copy, qsat in zip(copies, qsats)}
    runner = Runner(folder=work, cache=None, workers=1)
    size = critical.CHUNK[cell.sequential]
    spice = {}
    for number, part in enumerate(critical.chunks(copies, size)):
        name = f"benchmark_{short}_{number}"
        text = runner.run(name, ngspice_deck(config, cell, part, charge_fc, by_prefix, shape)).text
        spice |= require(text, [f"{kind}_{copy.prefix}" for copy in part for kind in ("dq", "lo", "hi")], name)
    ngspice_wall = time.perf_counter() - started

    charge = extreme = 0.0
    for row, copy in enumerate(copies):
        inside = run.time >= copy.t0
        wave = run.volts[row, 0][inside]
        charge = max(charge, abs(run.delivered[row, -1] - spice[f"dq_{copy.prefix}"]))
        extreme = max(extreme, abs(wave.min() - spice[f"lo_{copy.prefix}"]), abs(wave.max() - spice[f"hi_{copy.prefix}"]))
    return dict(samples=len(copies), solver_s=solver_wall, ngspice_s=ngspice_wall, ratio=ngspice_wall / solver_wall,
                steps=run.steps, charge_fc=charge, extreme_v=extreme)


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
