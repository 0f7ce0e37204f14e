import csv
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from spicelib import RawRead

from . import bench, dropin, inject, models, reference, search, strike
from .netlist import parse_subckt
from .spice.runner import Runner
from .waves import crossing

FC = 1e-15
PS = 1e-12
LOADS = models.LOADS
TRAINING = 12
HELD_OUT = 6
# bounds: the larger of a share of ngspice's figure and a floor
QCRIT_SHARE, QCRIT_FLOOR = 0.05, 0.3 * FC
WIDTH_SHARE, WIDTH_FLOOR = 0.05, 2 * PS


class ProofError(RuntimeError):
    pass


def charges(qcrit, qmax):
    """Twelve training charges evenly in log(Qcoll) from the critical charge to the largest charge, and six held-out
    charges midway (in log) between the first and second, third and fourth, and so on."""
    training = np.geomspace(qcrit, qmax, TRAINING)
    held = np.sqrt(training[0:2 * HELD_OUT:2] * training[1:2 * HELD_OUT:2])
    return training, held


def fit(training, widths):
    """A monotone cubic (PCHIP) of width against log(Qcoll) through the training points where the output returned,
    or None where fewer than two returned."""
    points = [(math.log(charge), width) for charge, width in zip(training, widths) if width is not None]
    if len(points) < 2:
        return None
    x, y = zip(*points)
    return PchipInterpolator(np.array(x), np.array(y), extrapolate=False)


def predict(model, charge):
    if model is None:
        return None
    value = float(model(math.log(charge)))
    return None if math.isnan(value) else value


def bound(reference_value, share, floor):
    return max(share * abs(reference_value), floor)


def agrees(solver_value, ngspice_value, share, floor):
    """Whether two figures agree within the bound; a missing figure agrees only with a missing one."""
    if solver_value is None or ngspice_value is None:
        return solver_value is None and ngspice_value is None
    return abs(solver_value - ngspice_value) <= bound(ngspice_value, share, floor) * (1 + 1e-9)


@dataclass
class Line:
    cell: str
    key: str
    fanout: int
    figure: str
    charge_fc: float
    solver: float
    ngspice: float
    written: bool

    @property
    def limit(self):
        if self.ngspice is None:
            return None
        share, floor = (QCRIT_SHARE, QCRIT_FLOOR / FC) if self.figure == "qcrit_fc" else (WIDTH_SHARE, WIDTH_FLOOR / PS)
        return bound(self.ngspice, share, floor)

    @property
    def ok(self):
        share, floor = (QCRIT_SHARE, QCRIT_FLOOR / FC) if self.figure == "qcrit_fc" else (WIDTH_SHARE, WIDTH_FLOOR / PS)
        return agrees(self.solver, self.ngspice, share, floor)


def solver_side(config, short, node_states, fanout, folder=Path("build")):
    """The solver's Q_sat, critical charge, and widths at the training and held-out charges of each node-state."""
    batch = search.batch(config, short, node_states, folder, fanout)
    qsats = search.qsat(config, batch)
    critical = search.qcrit(config, batch, qsats)
    qmax = search.coulombs(config.pulse["qmax_fc"])
    plans = []
    for figure in critical:
        if figure.flips:
            plans.append(charges(figure.qcrit, qmax))
        else:
            plans.append((np.full(TRAINING, qmax), np.full(HELD_OUT, qmax)))
    runs = search.widths(config, batch, qsats, [list(training) + list(held) for training, held in plans])
    return batch, qsats, critical, plans, runs


def _width_deck(config, short, node_states, fanout, charges_fc, folder, name):
    """The written drop-in cells struck at the given charges (fC), the outputs written to a raw file."""
    cell = config.cell(short)
    text, nodes = strike.extracted(cell, folder / "extracted")
    subckt = parse_subckt(text, cell.name)
    lines = bench.header(config, f"pulse widths of {cell.name} with {fanout} loads")
    placed = []
    for key in dict.fromkeys(node.key for node in node_states):
        lines.append(f".include {(folder / 'models' / short / f'{key}.spice').resolve()}")
    index = 0
    for node, charges_ in zip(node_states, charges_fc):
        for charge in charges_:
            copy = dropin.place(config, cell, subckt, nodes, node, index, "proposed", models.model_name(short, node), charge, fanout)
            placed.append(copy)
            lines += copy.lines
            index += 1
    stop = max(copy.t0 for copy in placed) + config.pulse["observe_ns"] * 1e-9 + reference.TAIL
    control = [".control", f"tran 1p {inject.seconds(stop)} 0 1p", f"write {name}.raw " + " ".join(f"v({copy.output})" for copy in placed),
               ".endc", ".end"]
    return "\n".join(lines + control) + "\n", placed


def ngspice_widths(config, short, node_states, fanout, charges_fc, runner, folder=Path("build"), per_deck=4):
    """Widths (s) of the written models played back in ngspice at each node-state's charges (fC), the decks in
    parallel on the runner's workers, each in a folder of its own for its raw file."""
    flat = [(number, step) for number, charges_ in enumerate(charges_fc) for step in range(len(charges_))]
    found = [[None] * len(charges_) for charges_ in charges_fc]
    half, observe = config.vdd / 2, config.pulse["observe_ns"] * 1e-9
    parts = [flat[start:start + per_deck] for start in range(0, len(flat), per_deck)]

    def one(numbered):
        part_number, part = numbered
        name = f"widths_{short}_fo{fanout}_{part_number}"
        deck, placed = _width_deck(config, short, [node_states[number] for number, _ in part], fanout,
                                   [[charges_fc[number][step]] for number, step in part], folder, name)
        run = Runner(folder=runner.folder / name, cache=None, workers=1, timeout=runner.timeout)
        run.run(name, deck)
        path = run.folder / "worker0" / f"{name}.raw"
        raw = RawRead(path, dialect="ngspice", verbose=False)
        names = {trace.lower(): trace for trace in raw.get_trace_names()}
        time = np.abs(np.real(raw.get_trace("time").get_wave()))
        for (number, step), copy in zip(part, placed):
            key = f"v({copy.output})".lower()
            if key not in names:
                raise ProofError(f"deck {name}: no trace {key}")
            wave = np.real(raw.get_trace(names[key]).get_wave())
            first = crossing(time, wave, half, copy.t0, copy.output_high)
            back = None if first is None else crossing(time, wave, half, first, not copy.output_high)
            if back is not None and back <= copy.t0 + observe:
                found[number][step] = back - first
        path.unlink()

    with ThreadPoolExecutor(max(1, min(len(parts), runner.workers))) as pool:
        list(pool.map(one, enumerate(parts)))
    return found


def prove(config, short, node_states, runner, folder=Path("build"), left_out=()):
    """Lines of the proof of one cell at one, two and four loads: the solver's critical charge against ngspice
    bisection, and the solver's fitted width at each held-out charge against the written model played back in
    ngspice. Also returns, per fan-out, the solver's training and held-out widths for results/CELL.pw.csv. The
    fan-outs run side by side."""
    cell = config.cell(short)
    shape = inject.Shape.from_config(config.pulse)
    size = models.CHUNK[cell.sequential]

    def one(fanout):
        batch, qsats, critical, plans, runs = solver_side(config, short, node_states, fanout, folder)
        copies = strike.copies(config, short, node_states, folder / "extracted", fanout)
        ngspice_qsats = models.in_chunks(lambda part, index: reference.qsat(
            config, cell, part, shape, runner, f"proof_qsat_{short}_fo{fanout}_{index}"), copies, size)
        ngspice_critical = models.in_chunks(lambda part, index: reference.qcrit(
            config, cell, part, shape, ngspice_qsats, runner, f"proof_qcrit_{short}_fo{fanout}_{index}"), copies, size)
        measured = ngspice_widths(config, short, node_states, fanout, [[charge / FC for charge in plan[1]] for plan in plans],
                                  runner, folder)
        lines = []
        for number, (node, copy) in enumerate(zip(node_states, copies)):
            mine, theirs = critical[number], ngspice_critical[copy.prefix]
            keep = f"{node.key}@{fanout}" not in left_out
            lines.append(Line(short, node.key, fanout, "qcrit_fc", math.nan, mine.qcrit / FC if mine.flips else None,
                              theirs.qcrit / FC if theirs.flips else None, keep))
            training, held = plans[number]
            model = fit(training, runs[number][:TRAINING])
            for step, charge in enumerate(held):
                predicted = predict(model, charge)
                other = measured[number][step]
                if predicted is None and other is None:
                    continue
                lines.append(Line(short, node.key, fanout, "width_ps", charge / FC, None if predicted is None else predicted / PS,
                                  None if other is None else other / PS, keep))
        return lines, (plans, runs)

    with ThreadPoolExecutor(len(LOADS)) as pool:
        done = list(pool.map(one, LOADS))
    return [line for lines, _ in done for line in lines], {fanout: found for fanout, (_, found) in zip(LOADS, done)}


PROOF_COLUMNS = ["cell", "key", "fanout", "figure", "charge_fc", "solver", "ngspice", "allowed", "ok", "written"]


def write(path, lines, command):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.tmp")
    with temporary.open("w", newline="") as handle:
        handle.write(f"# proof of the own solver against ngspice on the extracted netlists, written by `{command}` at commit"
                     f" {models.commit()}; qcrit_fc within 5% or 0.3 fC, width_ps (the PCHIP fit of the solver's training widths"
                     f" at the held-out charges, against the written model played back in ngspice) within 5% or 2 ps\n")
        writer = csv.writer(handle)
        writer.writerow(PROOF_COLUMNS)
        for line in lines:
            show = lambda value: "" if value is None else f"{value:.4f}"
            writer.writerow([line.cell, line.key, line.fanout, line.figure, "" if math.isnan(line.charge_fc) else f"{line.charge_fc:.4f}",
                             show(line.solver), show(line.ngspice), show(line.limit), "yes" if line.ok else "no",
                             "yes" if line.written else "no"])
    temporary.replace(path)


WIDTH_COLUMNS = ["cell", "key", "fanout", "set", "charge_fc", "width_ps"]


def write_widths(path, config, short, node_states, widths, command):
    path = Path(path)
    temporary = path.with_name(f".{path.name}.tmp")
    with temporary.open("w", newline="") as handle:
        handle.write(f"# pulse widths of {config.cell(short).name} from the own solver, written by `{command}` at commit"
                     f" {models.commit()}: {TRAINING} training charges evenly in log(Qcoll) from the critical charge to"
                     f" {config.pulse['qmax_fc']:g} fC and {HELD_OUT} held-out charges midway, which the PCHIP fit never sees;"
                     f" empty where the output does not return\n")
        writer = csv.writer(handle)
        writer.writerow(WIDTH_COLUMNS)
        for fanout, (plans, runs) in sorted(widths.items()):
            for node, (training, held), found in zip(node_states, plans, runs):
                for kind, charges_, values in (("training", training, found[:TRAINING]), ("held_out", held, found[TRAINING:])):
                    for charge, width in zip(charges_, values):
                        writer.writerow([short, node.key, fanout, kind, f"{charge / FC:.4f}", "" if width is None else f"{width / PS:.3f}"])
    temporary.replace(path)
