import csv
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from . import critical, reference, sample, search
from .. import cells, stop
from ..errors import EfsetError
from ..extract.netlist import parse_subckt
from ..files import commit, replacing, write_text
from ..spice import render
from ..spice.runner import require
from ..strike import dropin, inject, pulse, strike

FC = 1e-15
PS = 1e-12
TRAINING = 12
HELD_OUT = 6
# bounds: the larger of a share of ngspice's figure and a floor
QCRIT_SHARE, QCRIT_FLOOR = 0.05, 0.3 * FC
WIDTH_SHARE, WIDTH_FLOOR = 0.05, 2 * PS


class ProofError(EfsetError, RuntimeError):
    pass


def charges(qcrit, qmax):
    """Twelve training charges evenly in log(Qcoll) from the critical charge to the largest charge, and six test
    charges midway in log between the first and second, third and fourth, and so on."""
    training = np.geomspace(qcrit, qmax, TRAINING)
    held = np.sqrt(training[0:2 * HELD_OUT:2] * training[1:2 * HELD_OUT:2])
    return training, held


def power(training, widths):
    """The exponent p of w ~ (Qcoll - Q0)^p from the second and third training points, kept between 1/2 and 1;
    1 where either of them did not return."""
    if len(training) < 3 or widths[1] is None or widths[2] is None or not 0 < widths[1] < widths[2]:
        return 1.0
    found = math.log(widths[2] / widths[1]) / math.log((training[2] - training[0]) / (training[1] - training[0]))
    return min(1.0, max(0.5, found))


def fit(training, widths, exponent=None):
    """A monotone cubic (PCHIP) of the width to the power 1/p against log(Qcoll) through the training points where
    the output returned, or None where fewer than two returned; p from power() unless given."""
    exponent = power(training, widths) if exponent is None else exponent
    points = [(math.log(charge), width ** (1.0 / exponent)) for charge, width in zip(training, widths) if width is not None]
    if len(points) < 2:
        return None
    x, y = zip(*points)
    return PchipInterpolator(np.array(x), np.array(y), extrapolate=False), exponent


def predict(model, charge):
    if model is None:
        return None
    curve, exponent = model
    value = float(curve(math.log(charge)))
    return None if math.isnan(value) else max(value, 0.0) ** exponent


def bound(reference_value, share, floor):
    return max(share * abs(reference_value), floor)


def agrees(solver_value, ngspice_value, share, floor, failed=False):
    """Whether two figures agree within the bound; a missing figure agrees only with a missing one, and a row where
    either engine failed is a miss."""
    if failed:
        return False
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
    # the error of an engine that failed on this row, which makes the row a miss
    note: str = ""

    @property
    def limit(self):
        if self.ngspice is None:
            return None
        share, floor = (QCRIT_SHARE, QCRIT_FLOOR / FC) if self.figure == "qcrit_fc" else (WIDTH_SHARE, WIDTH_FLOOR / PS)
        return bound(self.ngspice, share, floor)

    @property
    def ok(self):
        share, floor = (QCRIT_SHARE, QCRIT_FLOOR / FC) if self.figure == "qcrit_fc" else (WIDTH_SHARE, WIDTH_FLOOR / PS)
        return agrees(self.solver, self.ngspice, share, floor, failed=bool(self.note))


def one_line(error):
    return " ".join(str(error).split())


def solver_side(config, short, node_states, fanout, folder=Path("build")):
    """The solver's Q_sat, critical charge and widths at the training and test charges of each node-state, and
    per node-state the solver's error where it could not find them, or ''."""
    try:
        batch = search.batch(config, short, node_states, folder, fanout)
        qsats = search.qsat(config, batch)
        critical = search.qcrit(config, batch, qsats)
    except EfsetError as error:
        # one batch holds every node-state of the load, so each of them failed
        return None, None, None, None, [f"the solver failed: {one_line(error)}"] * len(node_states)
    qmax = search.coulombs(config.pulse["qmax_fc"])
    # no widths where the solver finds no flip up to the largest charge; its critical-charge line stands against
    # ngspice's there
    plans = [charges(figure.qcrit, qmax) if figure.flips else (np.zeros(0), np.zeros(0)) for figure in critical]
    wanted = [list(training) + list(held) for training, held in plans]
    try:
        return qsats, critical, plans, search.widths(config, batch, qsats, wanted), [""] * len(node_states)
    except EfsetError:
        pass
    # a failure takes the whole batch down, so each node-state is run alone and only those that fail lose their widths
    runs, notes = [], []
    for number, node in enumerate(node_states):
        try:
            alone = search.batch(config, short, [node], folder, fanout)
            runs += search.widths(config, alone, [qsats[number]], [wanted[number]])
            notes.append("")
        except EfsetError as error:
            runs.append(None)
            notes.append(f"the solver failed on the widths: {one_line(error)}")
    return qsats, critical, plans, runs, notes


def _width_deck(config, short, node_states, fanout, charges_fc, folder, model_folder):
    """The written drop-in cells struck at the given charges (fC), with the two VDD/2 crossings of each output."""
    cell = config.cell(short)
    text, nodes = strike.extracted(cell, folder / "extracted")
    subckt = parse_subckt(text, cell.name)
    keys = dict.fromkeys(node.key for node in node_states)
    includes = [dict(path=(Path(model_folder) / f"{key}.spice").resolve()) for key in keys]
    placed = []
    for index, (node, charge) in enumerate(zip(node_states, charges_fc)):
        placed.append(dropin.place(config, cell, subckt, nodes, node, index, "proposed", pulse.model_name(short, node), charge,
                                   fanout))
    observe = config.pulse["observe_ns"] * 1e-9
    stop = max(copy.t0 for copy in placed) + observe + inject.TAIL
    # a crossing that is not there would fail its measure, so each is taken only where it exists
    widths = []
    for copy in placed:
        fields = dict(prefix=copy.prefix, output=copy.output, start=inject.seconds(copy.t0),
                      end=inject.seconds(copy.t0 + observe), half=f"{config.vdd / 2:g}")
        widths.append(dict(prefix=copy.prefix, falling=[fields] if copy.output_high else [],
                           rising=[] if copy.output_high else [fields]))
    deck = render.render("width", cell=cell.name, fanout=fanout, **reference.kit_fields(config), pulse_models=includes,
                         copies=[dict(lines="\n".join(copy.lines)) for copy in placed], stop=inject.seconds(stop), widths=widths)
    return deck, placed


def ngspice_widths(config, short, node_states, fanout, charges_fc, runner, model_folder, folder=Path("build"), per_deck=6):
    """Widths (s) of the pulse models in model_folder played back in ngspice at each node-state's charges (fC)."""
    flat = [(number, step) for number, charges_ in enumerate(charges_fc) for step in range(len(charges_))]
    found = [[None] * len(charges_) for charges_ in charges_fc]
    decks = []
    for part_number, start in enumerate(range(0, len(flat), per_deck)):
        part = flat[start:start + per_deck]
        deck, placed = _width_deck(config, short, [node_states[number] for number, _ in part], fanout,
                                   [charges_fc[number][step] for number, step in part], folder, model_folder)
        decks.append((f"widths_{short}_fo{fanout}_{part_number}", deck, part, placed))
    outputs = runner.run_all([(name, deck) for name, deck, _, _ in decks])
    for (name, _, part, placed), output in zip(decks, outputs):
        values = require(output.text, [f"{kind}_{copy.prefix}" for copy in placed for kind in ("wf", "wr")], name)
        for (number, step), copy in zip(part, placed):
            p = copy.prefix
            if values[f"wf_{p}"] > 0.5 and values[f"wr_{p}"] > 0.5:
                times = require(output.text, [f"w1_{p}", f"w2_{p}"], name)
                found[number][step] = times[f"w2_{p}"] - times[f"w1_{p}"]
    return found


def lines_of(short, node_states, fanout, solved, bisected, measured, left_out=()):
    """Lines of one load: the solver's side (from solver_side) against ngspice's critical charge of each node-state
    (reference.Critical) and its widths (s) at the test charges."""
    _, critical, plans, runs, notes = solved
    lines = []
    for number, (node, theirs) in enumerate(zip(node_states, bisected)):
        keep = f"{node.key}@{fanout}" not in left_out
        mine = None if critical is None else critical[number]
        lines.append(Line(short, node.key, fanout, "qcrit_fc", math.nan, mine.qcrit / FC if mine is not None and mine.flips else None,
                          theirs.qcrit / FC if theirs.flips else None, keep, notes[number] if mine is None else ""))
        if plans is None:
            continue
        training, held = plans[number]
        lost = runs is None or runs[number] is None
        model = None if lost else fit(training, runs[number][:TRAINING])
        for step, charge in enumerate(held):
            predicted = predict(model, charge)
            other = measured[number][step]
            # no fit, or a charge past the training widths that came back, is a completed run with no width
            if predicted is None and other is None and not lost:
                continue
            lines.append(Line(short, node.key, fanout, "width_ps", charge / FC, None if predicted is None else predicted / PS,
                              None if other is None else other / PS, keep, notes[number] if lost else ""))
    return lines


def prove(config, short, node_states, runner, folder=Path("build"), left_out=(), replay=False):
    """Lines of the proof of one cell at each load of cells.toml, and per fan-out the solver's training and test
    widths for results/CELL.pw.csv."""
    cell = config.cell(short)
    shape = inject.Shape.from_config(config.pulse)
    size = critical.CHUNK[cell.sequential]
    path = Path("results") / f"{short}.qcrit.csv"
    committed = critical.read_results(path, fanout=cells.MODEL_LOAD) if path.is_file() else {}
    if committed and any(node.key not in committed for node in node_states):
        committed = {}
    upper = {node.key: sample.upper_end(path, node.key, committed[node.key], config.pulse["qmax_fc"])
             for node in node_states} if replay and committed else {}
    netlist = strike.extracted(cell, folder / "extracted")

    # the solver's side in processes, as its step loop is Python between compiled kernels
    loads = config.loads
    with stop.process_pool(min(len(loads), runner.workers)) as pool:
        solved = dict(zip(loads, pool.map(solver_side, *zip(*[(config, short, node_states, fanout, folder) for fanout in loads]))))

    def one(fanout):
        qsats, _, plans, runs, _ = solved[fanout]
        copies = strike.copies(config, short, node_states, folder / "extracted", fanout)
        ngspice_qsats = critical.in_chunks(lambda part, index: reference.qsat(
            config, cell, part, shape, runner, f"proof_qsat_{short}_fo{fanout}_{index}"), copies, size,
            f"{short} ngspice Q_sat with {fanout} loads")
        # with four loads the decks are those of efset sample (replay, which plays the committed upper end again)
        # or of efset qcrit, so that the runner's cache serves them
        at = None
        if fanout == cells.MODEL_LOAD and upper:
            at = {copy.prefix: upper[copy.node.key] * FC for copy in copies}
        ngspice_critical = critical.in_chunks(lambda part, index: reference.qcrit(
            config, cell, part, shape, ngspice_qsats, runner, f"proof_qcrit_{short}_fo{fanout}_{index}", at=at), copies, size,
            f"{short} ngspice critical charge with {fanout} loads")
        measured = None
        if plans is not None:
            # the pulse models with the solver's Q_sat at this load, so that both engines play the same model
            model_folder = folder / "proof" / "models" / f"fo{fanout}" / short
            for node, qsat in zip(node_states, qsats):
                write_text(model_folder / f"{node.key}.spice",
                           pulse.model_text(config, short, node, qsat, shape, netlist, fanout=fanout, writer="efset prove"))
            measured = ngspice_widths(config, short, node_states, fanout, [[charge / FC for charge in plan[1]] for plan in plans],
                                      runner, model_folder, folder)
        lines = lines_of(short, node_states, fanout, solved[fanout], [ngspice_critical[copy.prefix] for copy in copies],
                         measured, left_out)
        return lines, (plans, runs)

    with ThreadPoolExecutor(len(loads)) as pool:
        done = list(pool.map(one, loads))
    return [line for lines, _ in done for line in lines], {fanout: found for fanout, (_, found) in zip(loads, done)}


PROOF_COLUMNS = ["cell", "key", "fanout", "figure", "charge_fc", "solver", "ngspice", "allowed", "ok", "written", "note"]


def write(path, lines, command):
    with replacing(path, newline="") as handle:
        handle.write(f"# proof of the own solver against ngspice on the extracted netlists, written by `{command}` at commit"
                     f" {commit()}; qcrit_fc within 5% or 0.3 fC, width_ps (the PCHIP fit of the solver's training widths"
                     f" at the test charges, against the written model played back in ngspice) within 5% or 2 ps; the form of the fit"
                     f" was chosen after the ngspice widths of the sample had been seen (Own transient solver, Pulse width); a figure missing from"
                     f" both engines agrees where both ran to the end of the window, and a row whose note carries an engine's error"
                     f" is a miss\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(PROOF_COLUMNS)
        for line in lines:
            show = lambda value: "" if value is None else f"{value:.4f}"
            writer.writerow([line.cell, line.key, line.fanout, line.figure, "" if math.isnan(line.charge_fc) else f"{line.charge_fc:.4f}",
                             show(line.solver), show(line.ngspice), show(line.limit), "yes" if line.ok else "no",
                             "yes" if line.written else "no", one_line(line.note)])


WIDTH_COLUMNS = ["cell", "key", "fanout", "set", "charge_fc", "width_ps"]


def write_widths(path, config, short, node_states, widths, command):
    with replacing(path, newline="") as handle:
        handle.write(f"# pulse widths of {config.cell(short).name} from the own solver, written by `{command}` at commit"
                     f" {commit()}: {TRAINING} training charges (set training) evenly in log(Qcoll) from the critical charge to"
                     f" {config.pulse['qmax_fc']:g} fC and {HELD_OUT} test charges (set test) midway, which the fit does not take (its form"
                     f" was chosen after the ngspice widths of the sample had been seen, Own transient solver, Pulse width);"
                     f" 0 where the output did not pass VDD/2, empty where it passed and did not return; a load or node-state"
                     f" without widths is named with its reason on a line of its own at the end\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(WIDTH_COLUMNS)
        failed = "the solver failed on them (efset prove prints its error)"
        gaps = []
        for fanout, (plans, runs) in sorted(widths.items()):
            if plans is None or runs is None:
                # the proof's lines of this load carry no solver figure, and so miss
                gaps.append((f"{fanout} loads", failed))
                continue
            for node, (training, held), found in zip(node_states, plans, runs):
                if found is None:
                    gaps.append((f"{fanout} loads of {node.key}", failed))
                    continue
                if len(training) == 0:
                    gaps.append((f"{fanout} loads of {node.key}", f"the solver finds no flip up to {config.pulse['qmax_fc']:g} fC"))
                for kind, charges_, values in (("training", training, found[:TRAINING]), ("test", held, found[TRAINING:])):
                    for charge, width in zip(charges_, values):
                        writer.writerow([short, node.key, fanout, kind, f"{charge / FC:.4f}", "" if width is None else f"{width / PS:.3f}"])
        for where, reason in gaps:
            handle.write(f"# no widths with {where}: {reason}\n")
